"""Runs the model's block benches (benches/model/*.spice) in one folder with ngspice.

Each deck includes header.spice (the corner's models, from $SIGNOFF_HEADER), cells.spice (the
leaves, extracted where drawn, from $SIGNOFF_NETLIST) and whatever project file it names; the
runner links or copies them beside it. Nothing is cached: every call simulates."""

import os
import re
import shutil
import subprocess

from .tables import TableError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
# an ngspice error line, or an analysis it gave up
FAILED = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|no convergence", re.I | re.M)
# a start guess on a net inside a leaf, v(xdut.INSTANCE.NET)=VALUE: the flat extraction of the top
# names such a net differently from build to build (INSTANCE_NET, the leaf's label, or by position)
LEAF_NODESET = re.compile(r"\s*v\(xdut\.\w+\.\w+\)=\S+")
# project files the decks include by their bare names
PROJECT_FILES = {
    "load.spice": os.path.join(ROOT, "benches", "load.spice"),
    "running.spice": os.path.join(ROOT, "benches", "running.spice"),
    "rx.spice": os.path.join(ROOT, "benches", "rx.spice"),
}


class Runner:
    """One folder, one corner: the header and netlist signoff gave, the corner's supply."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.vdd = float(vdd)
        for path, what in ((header, "header (SIGNOFF_HEADER)"), (netlist, "netlist (SIGNOFF_NETLIST)")):
            if not path or not os.path.isfile(path):
                raise TableError(f"no {what}: {path!r}")
        os.makedirs(folder, exist_ok=True)
        self._place(header, "header.spice")
        self._place(netlist, "cells.spice")
        for name, path in PROJECT_FILES.items():
            self._place(path, name)
        self._drop_leaf_nodesets("running.spice")

    def _place(self, source, name):
        target = os.path.join(self.folder, name)
        if os.path.abspath(source) != os.path.abspath(target):
            shutil.copyfile(source, target)

    def _drop_leaf_nodesets(self, name):
        """The running state's start guesses on the top's own nets only (LEAF_NODESET): the macro
        reaches its running state without the others, and the noise deck checks that it did."""
        path = os.path.join(self.folder, name)
        text = LEAF_NODESET.sub("", open(path).read())
        with open(path, "w") as handle:
            handle.write(text)

    def write_levels(self, functions, params=None):
        """levels.spice: one .func NAME(t) = pwl(t, ...) a level over temperature, and .param lines
        for levels at the corner's own temperature."""
        lines = ["* the model's levels, written for the block benches"]
        for name, (temps, values) in functions.items():
            points = ", ".join(f"{t:g}, {v:.9g}" for t, v in zip(temps, values))
            lines.append(f".func {name}(t) = pwl(t, {points})")
        for name, value in (params or {}).items():
            lines.append(f".param {name} = {value:.9g}")
        with open(os.path.join(self.folder, "levels.spice"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def simulate(self, deck, outputs):
        """Run benches/model/DECK; fail on an ngspice error or a data file it did not write."""
        source = os.path.join(DECKS, deck)
        shutil.copyfile(source, os.path.join(self.folder, deck))
        for output in outputs:
            path = os.path.join(self.folder, output)
            if os.path.exists(path):
                os.remove(path)
        log = os.path.join(self.folder, deck.replace(".spice", ".log"))
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT, check=False).returncode
        text = open(log).read()
        if status != 0 or FAILED.search(text):
            raise TableError(f"ngspice failed on {deck} (status {status}); see {log}")
        return [os.path.join(self.folder, output) for output in outputs]
