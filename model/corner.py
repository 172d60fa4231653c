"""The model at one corner: the block benches, the loop's crossing, the outputs, the transistors.

    blocks(runner)            pside and branch benches -> the loop's block curves
    predict(runner, blocks)   the crossing, then the corr and outmir benches at its levels
    transistors(runner)       the whole macro's outputs against temperature (macro bench)"""

import numpy as np

from . import equations as eq
from .tables import TableError, grid, read_wrdata


def blocks(runner):
    (pside,) = runner.simulate("pside.spice", ["pside.txt"])
    columns = read_wrdata(pside, ("v1", "vg", "vbp", "vcp"))
    shape = (len(eq.TEMPS), len(eq.IW))
    _check_sweep(columns["scale"], eq.IW, shape, pside)
    (branch,) = runner.simulate("branch.spice", ["branch.txt"])
    table = read_wrdata(branch, ("iw", "vgs"))
    shape3 = (len(eq.VG), len(eq.TEMPS), len(eq.V1W))
    _check_sweep(table["scale"], eq.V1W, shape3, branch)
    vgs = grid(table["vgs"], shape3, branch)[:, 0, 0]
    if not np.allclose(vgs, eq.VG, atol=1e-6):
        raise TableError(f"{branch}: vg steps {vgs} are not the model's {eq.VG}")
    current = grid(table["iw"], shape3, branch)
    if np.any(current <= 0):
        raise TableError(f"{branch}: a branch current that is not positive")
    return eq.Blocks(v1=grid(columns["v1"], shape, pside), vg=grid(columns["vg"], shape, pside),
                     vbp=grid(columns["vbp"], shape, pside), vcp=grid(columns["vcp"], shape, pside),
                     ln_iw=np.log(current))


def _check_sweep(scale, inner, shape, path):
    values = grid(scale, shape, path)
    if not np.allclose(values, np.broadcast_to(inner, shape), rtol=1e-6, atol=1e-12):
        raise TableError(f"{path}: the sweep is not the model's grid")


def correction(runner, levels, viref):
    runner.write_levels({"v1_t": (eq.TEMPS, levels["v1"]), "vg_t": (eq.TEMPS, levels["vg"]),
                         "vcp_t": (eq.TEMPS, levels["vcp"]), "viref_t": (eq.TEMPS, viref)})
    (path,) = runner.simulate("corr.spice", ["corr.txt"])
    table = read_wrdata(path, ("iref",))
    shape = (len(eq.TEMPS), len(eq.DV1))
    _check_sweep(table["scale"], eq.DV1, shape, path)
    current = grid(table["iref"], shape, path)
    if np.any(current <= 0):
        raise TableError(f"{path}: a sunk current that is not positive")
    return current


def mirror(runner, levels, iref):
    runner.write_levels({"vcp_t": (eq.TEMPS, levels["vcp"]), "iref_t": (eq.TEMPS, iref)})
    (path,) = runner.simulate("outmir.spice", ["outmir.txt"])
    table = read_wrdata(path, ("i0", "i1", "i2", "i3", "viref"))
    if not np.allclose(table["scale"], eq.TEMPS):
        raise TableError(f"{path}: the temperatures are not the model's")
    outputs = np.array([table[name] for name in ("i0", "i1", "i2", "i3")])
    return outputs.mean(axis=0) / iref, table["viref"]


def predict(runner, curves):
    """The model's output current at every temperature, with the levels it passed through."""
    levels = eq.loop_levels(curves)
    # the corr bench holds iref at the diode's level: first a guess, then the outmir bench's
    guess = np.full(len(eq.TEMPS), runner.vdd - 1.2)
    first = correction(runner, levels, guess)
    ratio, viref = mirror(runner, levels, first[:, len(eq.DV1) // 2])
    corr = correction(runner, levels, viref)
    iout = np.array([eq.output_current(corr, ratio, t)[0] for t in range(len(eq.TEMPS))])
    levels.update(ratio=ratio, viref=viref, ic=corr[:, len(eq.DV1) // 2], iout=iout)
    return levels, corr


def transistors(runner):
    (path,) = runner.simulate("macro.spice", ["macro.txt"])
    table = read_wrdata(path, ("i0", "i1", "i2", "i3"))
    if not np.allclose(table["scale"], eq.TEMPS):
        raise TableError(f"{path}: the temperatures are not the model's")
    outputs = np.array([table[name] for name in ("i0", "i1", "i2", "i3")])
    if np.any(outputs <= 0):
        raise TableError(f"{path}: an output current that is not positive")
    return outputs.mean(axis=0)
