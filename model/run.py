"""Runs the model's block benches (benches/model/*.spice) in one folder with ngspice.

Each deck includes header.spice (the corner's models, from $SIGNOFF_HEADER), cells.spice (the
leaves, extracted where drawn, from $SIGNOFF_NETLIST) and whatever project file it names; the
runner links or copies them beside it. Nothing is cached: every call simulates."""

import os
import shutil
import subprocess

import re

from .tables import TableError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
# an ngspice error line, or an analysis it gave up
FAILED = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|no convergence", re.I | re.M)
# project files the decks include by their bare names
PROJECT_FILES = {
    "load.spice": os.path.join(ROOT, "benches", "load.spice"),
    "running.spice": os.path.join(ROOT, "benches", "running.spice"),
}


def top_nets(netlist):
    """The nets of the top, bowti, where it is one flat extracted cell; None where it joins leaf
    instances (a schematic top)."""
    inside, nets, leaves = False, set(), 0
    for line in open(netlist):
        words = line.lower().split()
        if words[:2] == [".subckt", "bowti"]:
            inside = True
            nets.update(words[2:])
        elif inside and words[:1] == [".ends"]:
            return None if leaves else nets
        elif inside and words and words[0].startswith("x"):
            if words[-1].startswith("bowti_"):
                leaves += 1
            nets.update(word for word in words[1:] if "=" not in word)
    raise TableError(f"{netlist}: no .subckt bowti (list the top in the model bench's cells)")


def flat_top(netlist):
    """True where the netlist's top, bowti, is one flat extracted cell (no leaf instances)."""
    return top_nets(netlist) is not None


def flat_name(nets, instance, net):
    """A leaf's inner net in a flat extraction: INSTANCE_NET, or NET where Magic kept the leaf's
    own label; None where Magic named it by position only."""
    for name in (f"{instance}_{net}", net):
        if name.lower() in nets:
            return name
    return None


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
        nets = top_nets(netlist)
        if nets is not None:
            self._flatten_names("running.spice", nets)

    def _place(self, source, name):
        target = os.path.join(self.folder, name)
        if os.path.abspath(source) != os.path.abspath(target):
            shutil.copyfile(source, target)

    def _flatten_names(self, name, nets):
        """Node sets inside a leaf, v(xdut.INSTANCE.NET)=VALUE, as the flat extraction of the top
        names the net (flat_name); one it named by position only is dropped (a start guess, not a
        level: the noise deck checks the state it reached)."""
        path = os.path.join(self.folder, name)
        text = open(path).read()

        def rename(found):
            flat = flat_name(nets, found.group(1), found.group(2))
            return f"v(xdut.{flat})={found.group(3)}" if flat else ""

        with open(path, "w") as handle:
            handle.write(re.sub(r"v\(xdut\.(\w+)\.(\w+)\)=(\S+)", rename, text))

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
