"""The model at one corner: the block benches, the loop's crossing, the outputs, the transistors.

    blocks(runner)            pside and branch benches -> the loop's block curves
    predict(runner, blocks)   the crossing, then the corr and outmir benches at its levels
    transistors(runner)       the whole macro's outputs against temperature (macro bench)"""

import numpy as np

from . import equations as eq
from .tables import TableError, grid, read_wrdata


# the branch bench's first, coarse window: centred on mid-range levels, with steps of 32 mV of v1w
# and 50 mV of vg (+-192 mV and +-250 mV), wide enough for every corner's crossing
COARSE = {"v1_centre": 0.60, "vg_centre": 0.94, "v1_scale": 8.0, "vg_scale": 2.5}


def blocks(runner):
    """The loop's curves: the pside bench, then the branch bench on a coarse window, the crossing
    found there, and the branch bench again on a fine window centred on it."""
    (pside,) = runner.simulate("pside.spice", ["pside.txt"])
    columns = read_wrdata(pside, ("v1", "vg", "vbp", "vcp"))
    shape = (len(eq.TEMPS), len(eq.IW))
    _check_sweep(columns["scale"], eq.IW, shape, pside)
    curves = {name: grid(columns[name], shape, pside) for name in ("v1", "vg", "vbp", "vcp")}
    flat = np.ones(len(eq.TEMPS))
    coarse = branch(runner, curves, COARSE["v1_centre"] * flat, COARSE["vg_centre"] * flat,
                    COARSE["v1_scale"], COARSE["vg_scale"])
    levels = [eq.crossing(coarse, t) for t in range(len(eq.TEMPS))]
    v1_centre = np.array([level[1][0] for level in levels])
    vg_centre = np.array([level[2][0] for level in levels])
    return branch(runner, curves, v1_centre, vg_centre, 1.0, 1.0)


def branch(runner, curves, v1_centre, vg_centre, v1_scale, vg_scale):
    runner.write_levels({"v1c_t": (eq.TEMPS, v1_centre), "vgc_t": (eq.TEMPS, vg_centre)},
                        {"v1_scale": v1_scale, "vg_scale": vg_scale})
    (path,) = runner.simulate("branch.spice", ["branch.txt"])
    table = read_wrdata(path, ("iw", "dvgs"))
    shape3 = (len(eq.VG), len(eq.TEMPS), len(eq.V1W))
    _check_sweep(table["scale"], eq.V1W, shape3, path)
    steps = grid(table["dvgs"], shape3, path)[:, 0, 0]
    if not np.allclose(steps, eq.VG, atol=1e-9):
        raise TableError(f"{path}: vg steps {steps} are not the model's {eq.VG}")
    current = grid(table["iw"], shape3, path)
    if np.any(current <= 0):
        raise TableError(f"{path}: a branch current that is not positive")
    return eq.Blocks(ln_iw=np.log(current), v1_centre=np.asarray(v1_centre, dtype=float),
                     vg_centre=np.asarray(vg_centre, dtype=float), v1_scale=v1_scale,
                     vg_scale=vg_scale, **curves)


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
