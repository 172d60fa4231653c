#!/usr/bin/env python3
"""The datasheet's plots of BOWTI (doc/img/*.png), from the runs that `make datasheet` leaves.

make datasheet runs, each into its own folder under build/datasheet:
    drift   signoff sim signoff/bowti.toml drift --corner tt,ss_cold,ff_hot
    tt      signoff sim signoff/bowti.toml wake noise psrr --corner tt
    mc      signoff sim crossings/bowti_mc.toml mismatch   (make mc's 200 samples)
    layout  Magic writes the top cell's GDS (bowti when drawn, else bowti_outmir), and
            benches/layout_png.py draws it with KLayout
then this script. Each run folder holds spec/BENCH/CORNER/ with the deck (run.sp), its cells
(cells.spice), the data files the deck wrote and the bench's figures (post.log).

The readers come first and need NumPy alone (tests/test_plots.py runs them without matplotlib);
matplotlib is imported by main() only.
"""

import argparse
import csv
import json
import math
import os
import re
import sys

import numpy as np

import measure
from measure import DataError

CORNERS = ("tt", "ss_cold", "ff_hot")
DRIFT_BOX = (-40.0, 85.0)
NOISE_BAND = (100.0, 10e6)
PSRR_BAND = (100.0, 100e6)
# the project row psrr_band: its worst from 10 to 300 kHz, as the psrr bench reads it
ROW_BAND = measure.BAND_HZ
MC_ROW = "mismatch_abs"
MODEL_KEYS = ("temp_c", "iout_ua", "noise_f_hz", "noise_pa")
UA, PA, US = 1e-6, 1e-12, 1e-6


# Readers: what one run left, checked, in SI units

def folder_of(runs, run, bench, corner):
    """The folder of one bench at one corner (or sample) of a run."""
    return os.path.join(runs, run, "spec", bench, corner)


def read_run(folder):
    """Where a run was made and on what netlist, from its deck's first line and its cells' headers.

    Returns {"where": "tt, 1.8 V, 27 C", "vdd": 1.8, "netlist": "extracted leaves"}.
    """
    deck = os.path.join(folder, "run.sp")
    cells = os.path.join(folder, "cells.spice")
    for path in (deck, cells):
        if not os.path.isfile(path):
            raise DataError(f"{path}: missing file")
    lines = open(deck, encoding="utf-8", errors="replace").read().splitlines()
    head = re.fullmatch(r"\*\s*run at\s+(.+?)\s*", lines[0]) if lines else None
    if not head:
        raise DataError(f"{deck}: the first line does not say where the run was made")
    vdd = None
    for line in lines:
        match = re.fullmatch(r"\.param\s+vdd\s*=\s*(\S+)\s*", line, re.IGNORECASE)
        if match:
            vdd = float(match.group(1)) if measure.is_number(match.group(1)) else None
            break
    if vdd is None or not math.isfinite(vdd) or vdd <= 0:
        raise DataError(f"{deck}: no .param vdd with a positive voltage")
    leaves, extracted = 0, 0
    for line in open(cells, encoding="utf-8", errors="replace"):
        if line.lower().startswith(".subckt"):
            leaves += 1
        elif line.startswith("*") and "extracted by magic" in line.lower():
            extracted += 1
    if not leaves:
        raise DataError(f"{cells}: no .subckt")
    if extracted == leaves:
        netlist = "extracted leaves"
    elif extracted == 0:
        netlist = "schematic leaves"
    else:
        netlist = f"{extracted} of {leaves} leaves extracted"
    return {"where": head.group(1), "vdd": vdd, "netlist": netlist}


def read_figures(folder):
    """The figures a bench printed (post.log), each name with its values in printed order."""
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise DataError(f"{path}: missing file")
    found = {}
    for line in open(path, encoding="utf-8", errors="replace"):
        name, sign, text = line.partition("=")
        if not sign or name.strip().startswith(("note", "guard")) or " " in name.strip():
            continue
        if not measure.is_number(text.strip()) or not math.isfinite(float(text)):
            raise DataError(f"{path}: {name.strip()} = {text.strip()!r} is not a number")
        found.setdefault(name.strip(), []).append(float(text))
    if not found:
        raise DataError(f"{path}: no figures")
    return found


def read_drift(folder):
    """Temperature (C) and iout0 (A) of the drift bench, covering -40..85 C."""
    path = os.path.join(folder, "drift.txt")
    temp, found = measure.read_table(path, ("i0",), "temp-sweep")
    measure.covers(temp, *DRIFT_BOX, f"{path} sweep")
    return temp, np.real(found["i0"])


def read_noise(folder):
    """Frequency (Hz) and iout0's noise density (A/rtHz), covering 100 Hz..10 MHz."""
    path = os.path.join(folder, "noise.txt")
    f, found = measure.read_table(path, ("n0",), "frequency")
    measure.covers(f, *NOISE_BAND, f"{path} sweep")
    density = np.abs(found["n0"])
    if f[0] <= 0 or np.any(density <= 0):
        raise DataError(f"{path}: frequency or density not positive")
    return f, density


def read_psrr(folder):
    """Frequency (Hz) and iout0's supply rejection (dB): -20 log10 of the current's relative
    change per volt of supply, covering 100 Hz..100 MHz."""
    path = os.path.join(folder, "psrr.txt")
    iout = measure.read_point(os.path.join(folder, "psrr_op.txt"), ("i0",))[0]
    if not iout > 0:
        raise DataError(f"psrr_op.txt: i0 = {iout:g} A, not a running output")
    f, found = measure.read_table(path, ("a0",), "frequency")
    measure.covers(f, *PSRR_BAND, f"{path} sweep")
    response = np.abs(found["a0"])
    if f[0] <= 0 or np.any(response <= 0):
        raise DataError(f"{path}: frequency or response not positive")
    return f, -20 * np.log10(response / iout)


def read_wake(folder, vdd):
    """The wake transient: time from the enable edge (s), iout0 (A), fast (V), iout0's DC value,
    the settling time to 1 % and the bypass opening t_open, as the wake bench computes them."""
    dc = measure.read_point(os.path.join(folder, "wake_op.txt"), ("i0",))[0]
    if not dc > 0:
        raise DataError(f"wake_op.txt: i0 = {dc:g} A, not a running output")
    path = os.path.join(folder, "wake.txt")
    t, found = measure.read_table(path, ("ven", "i0", "fast"), "time")
    edge = measure.crossing(t, found["ven"], 0.5 * vdd, rising=True)
    if edge is None:
        raise DataError(f"{path}: ven never rises through {0.5 * vdd:g} V")
    opened = measure.bypass_opened(t, found["fast"], edge, vdd)
    if opened is None:
        raise DataError(f"{path}: ends with fast = 1 (the bypass never opened)")
    return {"t": t - edge, "i0": found["i0"], "fast": found["fast"], "dc": dc,
            "t_wake": measure.settling(t, found["i0"], edge, dc), "t_open": opened - edge}


def read_values(path, row):
    """A sampled row's values (A) in a spec/values.csv, by corner and sample number."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: missing file")
    with open(path, newline="", encoding="utf-8", errors="replace") as handle:
        table = list(csv.reader(handle))
    if not table or [cell.strip() for cell in table[0][:3]] != ["row", "where", "value"]:
        raise DataError(f"{path}: no header row,where,value")
    found = {}
    for number, line in enumerate(table[1:], 2):
        if not line or line[0] != row:
            continue
        if len(line) < 3:
            raise DataError(f"{path}:{number}: {len(line)} fields")
        match = re.fullmatch(r"(\S+) sample (\d+)", line[1].strip())
        if not match:
            raise DataError(f"{path}:{number}: {line[1]!r} names no sample")
        if not measure.is_number(line[2]) or not math.isfinite(float(line[2])):
            raise DataError(f"{path}:{number}: {line[2]!r} is not a number")
        found.setdefault((match.group(1), int(match.group(2))), []).append(float(line[2]) * UA)
    if not found:
        raise DataError(f"{path}: no per-sample values of row {row}")
    return found


def read_mc(spec, bench="mismatch", row=MC_ROW):
    """Each mismatch sample's four output currents (A), from the bench's figures in each sample's
    folder (spec/BENCH/CORNER_sample_N/post.log), checked against the row's values in spec/values.csv.

    values.csv lists a sample's distinct values only (two outputs equal to the printed digits give
    one line), so it cannot give each sample's four outputs by itself. Returns (corner, samples,
    iout): the sample numbers in order and an array of one line a sample, one column an output.
    """
    listed = read_values(os.path.join(spec, "values.csv"), row)
    corners = {corner for corner, _ in listed}
    if len(corners) != 1:
        raise DataError(f"{spec}/values.csv: row {row} spans corners {sorted(corners)}")
    corner = corners.pop()
    samples = sorted(sample for _, sample in listed)
    folders = os.listdir(os.path.join(spec, bench)) if os.path.isdir(os.path.join(spec, bench)) else []
    ran = sorted(int(match.group(1)) for name in folders
                 if (match := re.fullmatch(re.escape(corner) + r"_sample_(\d+)", name)))
    if ran != samples:
        raise DataError(f"{spec}: values.csv lists {len(samples)} samples of row {row}, "
                        f"{bench}/ holds {len(ran)} at {corner}")
    iout = []
    for sample in samples:
        folder = os.path.join(spec, bench, f"{corner}_sample_{sample}")
        values = read_figures(folder).get("iout_ua", [])
        if len(values) != len(measure.OUTPUTS):
            raise DataError(f"{folder}/post.log: {len(values)} values of iout_ua, expected {len(measure.OUTPUTS)}")
        values = [value * UA for value in values]
        for value in listed[(corner, sample)]:
            if not any(math.isclose(value, printed, rel_tol=1e-5) for printed in values):
                raise DataError(f"{spec}/values.csv: sample {sample}'s {value / UA:g} uA is not in its post.log")
        iout.append(values)
    return corner, samples, np.array(iout)


def mc_figures(iout):
    """Mean, sigma, sigma/mean, least and greatest of each sample's average output (A)."""
    average = iout.mean(axis=1)
    if len(average) < 2:
        raise DataError(f"{len(average)} sample: a spread needs at least 2")
    mean, sigma = float(average.mean()), float(average.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "spread": sigma / mean,
            "min": float(average.min()), "max": float(average.max()), "average": average}


def read_model(path):
    """The model's curves from build/model/model.json, or None where the file does not exist."""
    if not os.path.exists(path):
        return None
    try:
        model = json.load(open(path, encoding="utf-8"))
    except (OSError, ValueError) as error:
        raise DataError(f"{path}: not JSON ({error})") from None
    if not isinstance(model, dict) or any(key not in model for key in MODEL_KEYS):
        raise DataError(f"{path}: needs the keys {', '.join(MODEL_KEYS)}")

    def vector(value, what):
        try:
            array = np.array(value, dtype=float)
        except (TypeError, ValueError):
            raise DataError(f"{path}: {what} is not a list of numbers") from None
        if array.ndim != 1 or len(array) < 2 or not np.isfinite(array).all():
            raise DataError(f"{path}: {what} is not a list of at least 2 finite numbers")
        return array

    temp = vector(model["temp_c"], "temp_c")
    if not isinstance(model["iout_ua"], dict) or not model["iout_ua"]:
        raise DataError(f"{path}: iout_ua is not a dict of corner to list")
    iout = {}
    for corner, values in model["iout_ua"].items():
        if corner not in CORNERS:
            raise DataError(f"{path}: iout_ua names corner {corner!r}, not one of {', '.join(CORNERS)}")
        iout[corner] = vector(values, f"iout_ua[{corner!r}]") * UA
        if len(iout[corner]) != len(temp):
            raise DataError(f"{path}: iout_ua[{corner!r}] has {len(iout[corner])} values, temp_c {len(temp)}")
    f = vector(model["noise_f_hz"], "noise_f_hz")
    noise = vector(model["noise_pa"], "noise_pa") * PA
    if len(f) != len(noise):
        raise DataError(f"{path}: noise_f_hz has {len(f)} values, noise_pa {len(noise)}")
    if np.any(f <= 0) or np.any(noise <= 0):
        raise DataError(f"{path}: noise_f_hz and noise_pa must be positive")
    return {"temp_c": temp, "iout": iout, "noise_f_hz": f, "noise": noise}


def read_layout(path):
    """The layout picture's description (benches/layout_png.py): cell, drawn size, picture box (um)."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: missing file")
    try:
        info = json.load(open(path, encoding="utf-8"))
        cell = str(info["cell"])
        width, height = float(info["width_um"]), float(info["height_um"])
        box = [float(value) for value in info["picture_um"]]
    except (ValueError, KeyError, TypeError) as error:
        raise DataError(f"{path}: not a layout description ({error})") from None
    if len(box) != 4 or not (width > 0 and height > 0 and box[2] > box[0] and box[3] > box[1]):
        raise DataError(f"{path}: empty cell or picture box")
    return {"cell": cell, "width_um": width, "height_um": height, "box": box}


# Plots

SIZE = (6, 3.5)
DPI = 100
SOFTWARE = "benches/plots.py (make datasheet)"
COLOURS = 96
LAYOUT_RAW = "layout_raw.png"


def headline(name, text):
    print(f"{name}: {text}")


def save(plt, figure, path):
    """The figure as a PNG of at most COLOURS colours (a third of the size), named as generated."""
    import io

    from PIL import Image, PngImagePlugin

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    picture = Image.open(buffer).convert("RGB").quantize(colors=COLOURS)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", SOFTWARE)
    picture.save(path, optimize=True, pnginfo=info)
    headline(os.path.basename(path), f"{os.path.getsize(path) / 1000:.0f} kB")


def supply(run):
    """A run's process and supply, without its temperature: "ss, 1.62 V"."""
    return ", ".join(run["where"].split(", ")[:2])


def spectrum_axes(axes, band, ylabel):
    """Log frequency axes over BAND with a grid and the legend."""
    axes.set_xlim(*band)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)


def title(axes, what, run):
    axes.set_title(f"{what}\n{run}", fontsize=8.5, loc="left")


def plot_drift(plt, runs, out, model):
    figure, axes = plt.subplots(figsize=(SIZE[0], SIZE[1] + 0.5))
    netlists = set()
    for corner, colour in zip(CORNERS, ("C0", "C1", "C3")):
        folder = folder_of(runs, "drift", "drift", corner)
        run = read_run(folder)
        netlists.add(run["netlist"])
        temp, iout = read_drift(folder)
        drift = read_figures(folder)["tc_ppm"][0]
        axes.plot(temp, iout / UA, color=colour, label=f"{corner} ({supply(run)}): {drift:.0f} ppm/C")
        headline("iout_temp", f"{corner}: iout0 {np.interp(27, temp, iout) / UA:.3f} uA at 27 C, "
                 f"{iout.min() / UA:.3f}..{iout.max() / UA:.3f} uA, drift {drift:.1f} ppm/C")
        if model and corner in model["iout"]:
            axes.plot(model["temp_c"], model["iout"][corner] / UA, color=colour, linestyle="--")
    axes.set_xlim(*DRIFT_BOX)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("iout0 (uA)")
    axes.grid(alpha=0.3)
    if model:
        axes.plot([], [], color="0.3", linestyle="--", label="model (make model), each corner")
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.17), ncol=2, frameon=False)
    title(axes, "Output current iout0 against temperature; the drift is the box method's, -40 to 85 C",
          f"signoff sim signoff/bowti.toml drift --corner {','.join(CORNERS)}; {', '.join(sorted(netlists))}")
    figure.tight_layout()
    save(plt, figure, os.path.join(out, "iout_temp.png"))


def plot_noise(plt, runs, out, model):
    folder = folder_of(runs, "tt", "noise", "tt")
    run = read_run(folder)
    f, density = read_noise(folder)
    points = (100.0, 1e5, 10e6)
    values = [measure.loglog_at(f, density, point, "noise.txt") for point in points]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(f, density / PA, label="iout0, .noise")
    if model:
        axes.loglog(model["noise_f_hz"], model["noise"] / PA, linestyle="--", color="C0",
                    label="model (make model)")
    axes.plot(points, np.array(values) / PA, "o", color="C0", markersize=4)
    for point, value in zip(points, values):
        axes.annotate(f"{value / PA:.3g}", (point, value / PA), textcoords="offset points",
                      xytext=(5, -10) if point < 1e7 else (-5, 6), ha="left" if point < 1e7 else "right",
                      fontsize=7)
    axes.plot([1e5], [5], "v", color="C3", label="row: at most 5 pA/rtHz at 100 kHz")
    spectrum_axes(axes, NOISE_BAND, "output noise (pA/rtHz)")
    title(axes, "Output current noise density of iout0 (the filter's pole near 1 kHz)",
          f"signoff sim signoff/bowti.toml noise --corner tt ({run['where']}); {run['netlist']}")
    figure.tight_layout()
    save(plt, figure, os.path.join(out, "noise.png"))
    headline("noise", ", ".join(f"{value / PA:.3g} pA/rtHz at {point:g} Hz" for point, value in zip(points, values)))


def plot_wake(plt, runs, out):
    folder = folder_of(runs, "tt", "wake", "tt")
    run = read_run(folder)
    wake = read_wake(folder, run["vdd"])
    t, i0, dc = wake["t"] / US, wake["i0"], wake["dc"]
    shown = (t >= -0.5) & (t <= 5.0)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.axhspan(0.99 * dc / UA, 1.01 * dc / UA, color="C2", alpha=0.3, label="+-1 % of the DC current")
    top.plot(t[shown], i0[shown] / UA, color="C0", label="iout0")
    top.set_ylabel("iout0 (uA)")
    fast = top.twinx()
    fast.plot(t[shown], wake["fast"][shown], color="0.5", linewidth=0.8, label="fast (bypass closed)")
    fast.set_ylabel("fast (V)", color="0.4")
    fast.set_ylim(-0.1 * run["vdd"], 1.6 * run["vdd"])
    error = 100 * (i0 / dc - 1)
    bottom.axhspan(-1, 1, color="C2", alpha=0.3)
    bottom.plot(t[shown], error[shown], color="C0")
    bottom.set_ylim(-5, 5)
    bottom.set_ylabel("iout0 error (%)")
    bottom.set_xlabel("time after the enable edge (us)")
    for axes in (top, bottom):
        axes.axvline(0, color="k", linewidth=0.6)
        axes.axvline(wake["t_wake"] / US, color="C2", linestyle=":", linewidth=1)
        axes.axvline(wake["t_open"] / US, color="C3", linestyle="--", linewidth=1)
        axes.grid(alpha=0.3)
    bottom.annotate(f"within 1 %: {wake['t_wake'] / US:.2f} us", (wake["t_wake"] / US, -4.5),
                    xytext=(-4, 0), textcoords="offset points", ha="right", fontsize=7, color="C2")
    bottom.annotate(f"t_open {wake['t_open'] / US:.2f} us", (wake["t_open"] / US, -4.5),
                    xytext=(4, 0), textcoords="offset points", fontsize=7, color="C3")
    lines = top.get_legend_handles_labels()
    more = fast.get_legend_handles_labels()
    top.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="center right")
    title(top, "Wake from sleep: iout0 after the enable edge, the bypass (fast) and its opening",
          f"signoff sim signoff/bowti.toml wake --corner tt ({run['where']}); {run['netlist']}")
    figure.tight_layout()
    save(plt, figure, os.path.join(out, "wake.png"))
    headline("wake", f"DC {dc / UA:.3f} uA, within 1 % after {wake['t_wake'] / US:.3f} us, "
             f"t_open {wake['t_open'] / US:.3f} us")


def band_worst(f, rejection):
    """The least rejection from 10 to 300 kHz (the psrr_band row's band), from the sweep's points
    inside it and its two ends, interpolated on a log axis as the psrr bench reads them."""
    measure.covers(f, ROW_BAND[0], ROW_BAND[1], "psrr sweep")
    inside = (f > ROW_BAND[0]) & (f < ROW_BAND[1])
    ends = [float(np.interp(math.log(point), np.log(f), rejection)) for point in ROW_BAND]
    return min(ends + [float(value) for value in rejection[inside]])


def plot_psrr(plt, runs, out):
    folder = folder_of(runs, "tt", "psrr", "tt")
    run = read_run(folder)
    f, rejection = read_psrr(folder)
    points = (1e3, 1e5, 1e6)
    values = [float(np.interp(math.log(point), np.log(f), rejection)) for point in points]
    worst = band_worst(f, rejection)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(f, rejection, label="iout0")
    axes.plot(points, values, "o", color="C0", markersize=4)
    for point, value in zip(points, values):
        axes.annotate(f"{value:.1f} dB", (point, value), textcoords="offset points", xytext=(4, 4), fontsize=7)
    axes.plot(ROW_BAND, (40, 40), color="C1", linewidth=2, label="psrr_band row: at least 40 dB, 10 to 300 kHz")
    axes.plot([1e6], [40], "^", color="C3", label="stretch row: at least 40 dB at 1 MHz")
    spectrum_axes(axes, PSRR_BAND, "supply rejection (dB)")
    title(axes, "Supply rejection of iout0: -20 log10((diout/iout) per V of supply)",
          f"signoff sim signoff/bowti.toml psrr --corner tt ({run['where']}); {run['netlist']}")
    figure.tight_layout()
    save(plt, figure, os.path.join(out, "psrr.png"))
    headline("psrr", ", ".join(f"{value:.1f} dB at {point:g} Hz" for point, value in zip(points, values))
             + f"; least from 10 to 300 kHz {worst:.1f} dB"
             + f"; {rejection.min():.1f}..{rejection.max():.1f} dB over the sweep")


def plot_mc(plt, runs, out):
    corner, samples, iout = read_mc(os.path.join(runs, "mc", "spec"))
    run = read_run(folder_of(runs, "mc", "mismatch", f"{corner}_sample_{samples[0]}"))
    spread = mc_figures(iout)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(spread["average"] / UA, bins=25, color="C0", alpha=0.8)
    axes.axvline(spread["mean"] / UA, color="k", linewidth=1)
    inside = bool(np.all((iout >= measure.BAND[0]) & (iout <= measure.BAND[1])))
    axes.text(0.98, 0.95, f"{len(samples)} samples\nmean {spread['mean'] / UA:.2f} uA\n"
              f"sigma {spread['sigma'] / UA:.2f} uA ({100 * spread['spread']:.1f} %)\n"
              f"min {spread['min'] / UA:.2f}, max {spread['max'] / UA:.2f} uA\n"
              + ("every output in 5..20 uA" if inside else "outputs outside 5..20 uA"),
              transform=axes.transAxes, ha="right", va="top", fontsize=7.5)
    axes.set_xlabel("output current, the average of iout0..iout3 in each sample (uA)")
    axes.set_ylabel("samples")
    axes.grid(alpha=0.3)
    title(axes, f"Output current under local mismatch, {len(samples)} samples at {corner} ({supply(run)}, "
          f"{run['where'].split(', ')[2]})",
          f"signoff sim crossings/bowti_mc.toml mismatch (make mc's samples); {run['netlist']}")
    figure.tight_layout()
    save(plt, figure, os.path.join(out, "mc.png"))
    headline("mc", f"{len(samples)} samples at {corner}: mean {spread['mean'] / UA:.3f} uA, "
             f"sigma {spread['sigma'] / UA:.3f} uA ({100 * spread['spread']:.2f} %), "
             f"min {spread['min'] / UA:.3f}, max {spread['max'] / UA:.3f} uA; "
             f"single outputs {iout.min() / UA:.3f}..{iout.max() / UA:.3f} uA")


def plot_layout(plt, runs, out):
    info = read_layout(os.path.join(runs, LAYOUT_RAW.replace(".png", ".json")))
    picture = plt.imread(os.path.join(runs, LAYOUT_RAW))
    left, bottom, right, top = info["box"]
    height = SIZE[0] * (top - bottom) / (right - left) + 0.9
    figure, axes = plt.subplots(figsize=(SIZE[0], min(max(height, 2.5), 6)))
    axes.imshow(picture, extent=(left, right, bottom, top), interpolation="antialiased")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.tick_params(labelsize=7)
    what = "the macro" if info["cell"] == "bowti" else "the largest drawn leaf (the top is not drawn)"
    title(axes, f"Layout of {info['cell']}, {info['width_um']:.1f} x {info['height_um']:.1f} um: {what}",
          f"make layout (mag/{info['cell']}.tcl); Magic's GDS drawn by KLayout")
    figure.tight_layout()
    save(plt, figure, os.path.join(out, "layout.png"))
    headline("layout", f"{info['cell']} {info['width_um']:.2f} x {info['height_um']:.2f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from make datasheet's runs.")
    parser.add_argument("--runs", default="build/datasheet", help="the folder of the runs")
    parser.add_argument("--out", default="doc/img", help="the folder of the PNGs")
    parser.add_argument("--model", default="build/model/model.json", help="model curves, drawn where the file exists")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        model = read_model(args.model)
        os.makedirs(args.out, exist_ok=True)
        plot_drift(plt, args.runs, args.out, model)
        plot_noise(plt, args.runs, args.out, model)
        plot_wake(plt, args.runs, args.out)
        plot_psrr(plt, args.runs, args.out)
        plot_mc(plt, args.runs, args.out)
        plot_layout(plt, args.runs, args.out)
    except DataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
