#!/usr/bin/env python3
"""Figures of one BOWTI bench from the files its ngspice deck wrote."""

import argparse
import math
import re
import os
import sys

import numpy as np

OUTPUTS = ("i0", "i1", "i2", "i3")
STATES = ("vdd", "vss", "zero")
BAND = (5e-6, 20e-6)
UA = US = 1e-6
NS = 1e-9
NA = 1e-9
PA = 1e-12
SETTLE = 0.01
CODES = (0, 1, 2, 3)


class DataError(Exception):
    """The data cannot give a figure."""


# Reading wrdata tables

def parse(path):
    """Header names and rows of numbers of one wrdata file."""
    name = os.path.basename(path)
    if not os.path.isfile(path):
        raise DataError(f"{name}: missing file")
    header, rows = None, []
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if header is None:
                header = [field.lower() for field in fields]
                if all(is_number(field) for field in header):
                    raise DataError(f"{name}: no header line (is wr_vecnames set?)")
                continue
            if not any(is_number(field) for field in fields):
                # a run appended to the file (set appendwrite) repeats the header
                if [field.lower() for field in fields] != header:
                    raise DataError(f"{name}:{number}: header {' '.join(fields)} differs from the first")
                continue
            if len(fields) != len(header):
                raise DataError(f"{name}:{number}: {len(fields)} fields where the header names {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise DataError(f"{name}:{number}: not a number in {line.strip()[:80]!r}") from None
    if header is None:
        raise DataError(f"{name}: empty file")
    data = np.array(rows, dtype=float).reshape(len(rows), len(header))
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise DataError(f"{name}: NaN or infinite value in data row {int(np.argmax(bad)) + 1}")
    return header, data


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def columns(path, header, data, names):
    """Columns by header name; two adjacent columns of one name are a complex vector."""
    found = {}
    for name in names:
        places = [k for k, label in enumerate(header) if label == name]
        if not places:
            raise DataError(f"{os.path.basename(path)}: missing column {name!r} (header: {' '.join(header)})")
        if len(places) == 1:
            found[name] = data[:, places[0]]
        elif len(places) == 2 and places[1] == places[0] + 1:
            found[name] = data[:, places[0]] + 1j * data[:, places[1]]
        else:
            raise DataError(f"{os.path.basename(path)}: column {name!r} appears {len(places)} times "
                            "(is wr_singlescale set?)")
    return found


def read_table(path, names, scale):
    """Scale (ascending) and named columns of a swept table."""
    header, data = parse(path)
    name = os.path.basename(path)
    if header[0] != scale:
        raise DataError(f"{name}: scale is {header[0]!r}, expected {scale!r}")
    found = columns(path, header, data, names)
    if len(data) < 2:
        raise DataError(f"{name}: {len(data)} data rows, needs at least 2")
    x = data[:, 0]
    steps = np.diff(x)
    if scale != "time" and np.all(steps <= 0) and x[-1] < x[0]:
        x = x[::-1]
        found = {key: value[::-1] for key, value in found.items()}
    elif not (np.all(steps >= 0) and x[-1] > x[0]):
        raise DataError(f"{name}: scale {scale!r} is not monotonic (row {int(np.argmax(steps < 0)) + 2})")
    return x, found


def read_point(path, names):
    """Named values of the last row of an operating-point table."""
    header, data = parse(path)
    if len(data) < 1:
        raise DataError(f"{os.path.basename(path)}: no data rows")
    found = columns(path, header, data, names)
    return [float(np.real(found[name][-1])) for name in names]


# Arithmetic on traces

def covers(x, low, high, what):
    """Fail unless the scale spans low..high."""
    slack = 1e-9 * (x[-1] - x[0])
    if x[0] > low + slack or x[-1] < high - slack:
        raise DataError(f"{what} runs {x[0]:g}..{x[-1]:g}, must cover {low:g}..{high:g}")


def at(x, y, point, what):
    """Linear interpolation inside the scale."""
    covers(x, point, point, what)
    return float(np.interp(point, x, y))


def loglog_at(x, y, point, what):
    """Magnitude at point, interpolated on log-log axes between the two nearest samples."""
    covers(x, point, point, what)
    if x[0] <= 0:
        raise DataError(f"{what}: frequency {x[0]:g} is not positive")
    high = min(max(int(np.searchsorted(x, point)), 1), len(x) - 1)
    low = high - 1
    magnitude = np.abs(y[[low, high]])
    if np.any(magnitude <= 0):
        raise DataError(f"{what}: zero magnitude beside {point:g}")
    if x[high] == x[low]:
        return float(magnitude[1])
    share = (math.log(point) - math.log(x[low])) / (math.log(x[high]) - math.log(x[low]))
    share = min(max(share, 0.0), 1.0)
    return float(math.exp((1 - share) * math.log(magnitude[0]) + share * math.log(magnitude[1])))


def segment(x, y, low, high):
    """Samples strictly inside low..high with interpolated end points."""
    inside = (x > low) & (x < high)
    xs = np.concatenate(([low], x[inside], [high]))
    ys = np.concatenate(([np.interp(low, x, y)], y[inside], [np.interp(high, x, y)]))
    return xs, ys


def mean_over(x, y, low, high):
    """Time-weighted (trapezoid) mean over low..high."""
    xs, ys = segment(x, y, low, high)
    return float(np.sum(np.diff(xs) * (ys[1:] + ys[:-1])) / 2 / (high - low))


def deviation(x, y, low, high, centre):
    """Largest distance from centre over low..high."""
    return float(np.max(np.abs(segment(x, y, low, high)[1] - centre)))


def last(t, span, what):
    """Start of the trace's last span; fail if the trace is shorter."""
    if t[-1] - t[0] < span:
        raise DataError(f"{what} lasts {(t[-1] - t[0]) / US:g} us, needs {span / US:g} us")
    return t[-1] - span


def crossing(t, v, level, rising):
    """First time after t = 0 where v crosses level in the given direction, or None."""
    before, after = v[:-1], v[1:]
    if rising:
        places = np.nonzero((before < level) & (after >= level))[0]
    else:
        places = np.nonzero((before > level) & (after <= level))[0]
    for k in places:
        time = t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
        if time > 0:
            return float(time)
    return None


def settling(t, y, start, final):
    """Time from start to the last exit from the band final*(1 +- 1%)."""
    xs, ys = segment(t, y, start, t[-1])
    band = SETTLE * abs(final)
    outside = np.nonzero(np.abs(ys - final) > band)[0]
    if not len(outside):
        return 0.0
    k = int(outside[-1])
    # Still outside at the end of the trace: the whole trace counts, a failure.
    if k == len(xs) - 1:
        return float(xs[-1] - start)
    edge = final + math.copysign(band, ys[k] - final)
    share = (edge - ys[k]) / (ys[k + 1] - ys[k])
    return float(xs[k] + share * (xs[k + 1] - xs[k]) - start)


def supply():
    """Supply volts from SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(text)
    except ValueError:
        raise DataError(f"SIGNOFF_VDD is {text!r}, not a voltage") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise DataError(f"SIGNOFF_VDD is {text!r}, not a positive voltage")
    return vdd


# The filter's bypass

def bypass_opened(t, fast, start, vdd):
    """Time of fast's last fall through vdd/2 after start, or None where it ends high or never fell."""
    if fast[-1] > 0.5 * vdd:
        return None
    xs, ys = segment(t, fast, start, t[-1])
    high = np.nonzero(ys > 0.5 * vdd)[0]
    if not len(high):
        # low all along: open since start
        return float(start)
    k = int(high[-1])
    share = (ys[k] - 0.5 * vdd) / (ys[k] - ys[k + 1])
    return float(xs[k] + share * (xs[k + 1] - xs[k]))


def bypass_lines(t, fast, start, vdd, name="fast_fell_us"):
    """The figure for when the bypass opened, and the status: a run that ends awake with fast = 1 fails."""
    opened = bypass_opened(t, fast, start, vdd)
    if opened is None:
        return ["note: ends awake with fast = 1 (the bypass never opened)"], 1
    return figures(name, [opened - start], US), 0


# Running-state guard

def scale(code):
    """An output's current at this code against its receive current (code 1): (3 + code) quarters."""
    if code not in CODES:
        raise DataError(f"code {code!r} is not one of {CODES}")
    return (3 + code) / 4


def outside(values, where, codes=(1, 1, 1, 1)):
    """Reason why an output lies outside its running band (5..20 uA at code 1, scaled with the
    output's code), or None."""
    for name, value, code in zip(OUTPUTS, values, codes):
        low, high = BAND[0] * scale(code), BAND[1] * scale(code)
        if not low <= value <= high:
            return f"{name} = {value / UA:.4g} uA {where}, outside {low / UA:.4g}..{high / UA:.4g} uA"
    return None


def outside_sweep(x, found, unit):
    """Reason why an output leaves 5..20 uA somewhere on the sweep, or None."""
    for k, point in enumerate(x):
        reason = outside([found[name][k] for name in OUTPUTS], f"at {point:g} {unit}")
        if reason:
            return reason
    return None


def figures(name, values, unit=1.0):
    return [f"{name} = {value / unit:.6g}" for value in values]


def halted(lines, reason):
    return lines + [f"guard: not running ({reason})"], 1


# Benches

HEADROOM = (
    ("output", ("hr_mpm0", "hr_mpc0", "hr_mpmin", "hr_mpcin")),
    ("iref", ("hr_mno", "hr_mnoc")),
    ("corr", ("hr_mnc", "hr_mncc")),
    ("core", ("hr_mnw", "hr_mnwc", "hr_mpz", "hr_mpg")),
    ("sooch", ("hr_mnsk",)),
)


def bench_op(folder):
    vdd = supply()
    t, found = read_table(os.path.join(folder, "op.txt"), OUTPUTS + ("idd", "fast"), "time")
    start = last(t, 1 * US, "op.txt")
    iout = [mean_over(t, found[name], start, t[-1]) for name in OUTPUTS]
    lines = figures("iout_ua", iout, UA)
    reason = outside(iout, "over the last 1 us")
    if reason:
        return halted(lines, reason)
    idd = mean_over(t, found["idd"], start, t[-1])
    if idd <= 0:
        raise DataError(f"op.txt: idd = {idd / UA:g} uA; the supply current drawn is positive as named")
    lines += figures("idd_ua", [idd], UA)
    extra, status = bypass_lines(t, found["fast"], t[0], vdd)
    return lines + extra, status


def branch_errors(iout, idio):
    """Each output's error against the diode's current, in percent, and the worst by magnitude."""
    if not idio > 0:
        raise DataError(f"diode current {idio / UA:g} uA: the diode must carry a positive current")
    errors = [100.0 * (value - idio) / idio for value in iout]
    return errors, max(errors, key=abs)


SEL_CODES = ("c0", "c1", "c2", "c3")


def code_ratios(rows):
    """Each output's current at each code against (3 + code)/4 times its current with every output at
    code 1, in percent: [(output, code, error)], in code then output order, and the reference row.

    rows: (codes, currents) a run. The reference is the run with every output at code 1; a code-1 value
    comes from a run where the other outputs hold other codes, where there is one."""
    for codes, _ in rows:
        for value in codes:
            if not (abs(value - round(value)) < 0.01 and 0 <= round(value) <= 3):
                raise DataError(f"code {value:g} read back from the sel levels, not 0..3")
    rows = [([int(round(value)) for value in codes], currents) for codes, currents in rows]
    reference = next((row for row in rows if row[0] == [1, 1, 1, 1]), None)
    if reference is None:
        raise DataError("no run with every output at code 1 (the reference)")
    for k, value in enumerate(reference[1]):
        if not value > 0:
            raise DataError(f"output {k} carries {value / UA:g} uA at code 1: it must carry a positive current")
    found = []
    for code in range(4):
        for k in range(4):
            runs = [row for row in rows if row is not reference and row[0][k] == code] or \
                   ([reference] if code == 1 else [])
            if not runs:
                raise DataError(f"no run puts output {k} at code {code}")
            ideal = (3 + code) / 4 * reference[1][k]
            found += [(k, code, 100.0 * (row[1][k] - ideal) / ideal) for row in runs]
    return found, reference


def compliance_edge(v, current):
    """Highest v with the current within 1 % of its value at the sweep's start, or None when it stays."""
    reference = current[0]
    out = np.nonzero(np.abs(current - reference) > SETTLE * abs(reference))[0]
    if not len(out):
        return None
    k = int(out[0])
    edge = reference + math.copysign(SETTLE * abs(reference), current[k] - reference)
    share = (edge - current[k - 1]) / (current[k] - current[k - 1])
    return float(v[k - 1] + share * (v[k] - v[k - 1]))


def bench_leaf_outmir(folder):
    """The distribution mirror alone: each output against the diode after the bypass opened, each
    output's current at every code against (3 + code)/4 of its code-1 current, the leaf's supply current
    over the codes, and output 3's compliance at code 3."""
    vdd = supply()
    t, found = read_table(os.path.join(folder, "leaf_outmir.txt"), OUTPUTS + ("idio", "fast"), "time")
    start = last(t, 5 * US, "leaf_outmir.txt")
    opened = bypass_opened(t, found["fast"], t[0], vdd)
    if opened is None or opened > start:
        return ["note: the bypass was still closed when the outputs were read"], 1
    iout = [mean_over(t, found[name], start, t[-1]) for name in OUTPUTS]
    idio = mean_over(t, found["idio"], start, t[-1])
    errors, worst = branch_errors(iout, idio)
    lines = figures("iout_ua", iout, UA) + figures("idio_ua", [idio], UA)
    lines += [f"note: errors against the diode {' '.join(f'{e:+.3f}' for e in errors)} %"]
    lines += figures("err_pct", [abs(worst)])
    lines += figures("fast_fell_us", [opened - t[0]], US)

    # the code points: one DC run a row, bypass open
    path = os.path.join(folder, "leaf_outmir_codes.txt")
    header, data = parse(path)
    if len(data) < 2:
        raise DataError(f"leaf_outmir_codes.txt: {len(data)} data rows, needs the code-1 run and the rotations")
    cols = columns(path, header, data, SEL_CODES + OUTPUTS + ("idd",))
    rows = [([cols[c][r] for c in SEL_CODES], [cols[i][r] for i in OUTPUTS]) for r in range(len(data))]
    ratios, reference = code_ratios(rows)
    for code in range(4):
        values = [error for _, c, error in ratios if c == code]
        lines += [f"note: code {code} ({3 + code}/4): errors {' '.join(f'{e:+.3f}' for e in values)} %"]
    lines += [f"ratio_err_pct = {error:.6g}" for _, _, error in ratios]
    idd = np.real(cols["idd"])
    if not np.all(idd > 0):
        raise DataError("leaf_outmir_codes.txt: the leaf's supply current must be positive in every run")
    spread = 100.0 * (idd.max() - idd.min()) / idd.min()
    lines += [f"note: supply current {idd.min() / UA:.4f} to {idd.max() / UA:.4f} uA over the runs "
              f"({spread:.3g} % spread)"]
    lines += figures("idd_spread_pct", [spread])

    # compliance: output 3 at code 3 lifted above its load
    v, sweep = read_table(os.path.join(folder, "leaf_outmir_compliance.txt"), ("vout", "i3", "c3"), "v-sweep")
    if not np.all(np.abs(sweep["c3"] - 3) < 0.01):
        raise DataError("leaf_outmir_compliance.txt: output 3 is not at code 3 throughout the sweep")
    vout, current = sweep["vout"], sweep["i3"]
    # the output follows the sweep until the current is gone; then it stays at the supply
    if not (np.all(np.diff(vout) > -1e-6) and vout[-1] > vout[0] and current[0] > 0):
        raise DataError("leaf_outmir_compliance.txt: the output voltage must rise along the sweep from a "
                        "positive current")
    edge = compliance_edge(vout, current)
    if edge is None:
        return lines + ["note: within 1 % up to the end of the sweep"] + figures("compliance_v", [vout[-1]]), 0
    return lines + figures("compliance_v", [edge]), 0


def corner_value(name, what, low, high, unit=""):
    """A corner parameter from SIGNOFF_<NAME> (signoff/bowti_leaf.corners.toml), inside low..high."""
    key = f"SIGNOFF_{name}"
    text = os.environ.get(key, "")
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{key} is {text!r}, not {what}") from None
    if not (math.isfinite(value) and low < value < high):
        raise DataError(f"{key} is {text!r}, outside {low:g}..{high:g}{unit}")
    return value


def sink_error(isink, irun):
    """The leaf's sink current against the macro's running value, in percent, signed."""
    if not isink > 0:
        raise DataError(f"sink current {isink / UA:g} uA: the stage must sink a positive current from iref")
    return 100.0 * (isink - irun) / irun


def bench_leaf_corr(folder):
    """The correction stage alone at the macro's bias voltages: its iref sink against the running macro."""
    vdd = supply()
    # the current the stage sinks from iref in the running macro, within the running band
    irun = corner_value("IREF", "a current", BAND[0], BAND[1], " A")
    names = ("isink", "viref", "vpc", "vnd")
    isink, viref, vpc, vnd = read_point(os.path.join(folder, "leaf_corr.txt"), names)
    for name, value in (("viref", viref), ("vpc", vpc), ("vnd", vnd)):
        if not 0 < value < vdd:
            raise DataError(f"leaf_corr.txt: {name} = {value:g} V, outside the supply 0..{vdd:g} V")
    error = sink_error(isink, irun)
    lines = figures("isink_ua", [isink], UA) + figures("irun_ua", [irun], UA)
    lines += [f"note: sink against the running macro {error:+.3f} %, iref at {viref:.4g} V"]
    lines += figures("err_pct", [abs(error)])
    return lines, 0


def bench_leaf_widlar(folder):
    """The loop alone, closed on itself: its supply current against its value in the running macro."""
    # the loop's supply current in the running macro
    irun = corner_value("ILOOP", "a current", 0.0, math.inf, " A")
    t, found = read_table(os.path.join(folder, "leaf_widlar.txt"), ("idd",), "time")
    start = last(t, 5 * US, "leaf_widlar.txt")
    idd = mean_over(t, found["idd"], t[-1] - 2 * US, t[-1])
    lines = figures("idd_ua", [idd], UA) + figures("irun_ua", [irun], UA)
    # running: near the macro's current, and settled over the last 5 us
    held = deviation(t, found["idd"], start, t[-1], idd) <= SETTLE * abs(idd)
    started = held and 0.5 * irun < idd < 2 * irun
    lines.append(f"started = {int(started)}")
    if not started:
        return lines + ["note: the loop is not running at a steady current"], 1
    return lines + figures("err_pct", [100.0 * (idd - irun) / irun]), 0


# vcp counts as settled when it stays within this of its final value over the last 5 us
VCP_HELD = 0.5e-3


def bench_leaf_casbias(folder):
    """The cascode bias alone at the macro's v1 and vbp: vcp after a wake against the running macro's."""
    vdd = supply()
    # the macro's vcp at this corner, inside the supply
    vrun = corner_value("VCP", "a voltage", 0.0, vdd, " V")
    t, found = read_table(os.path.join(folder, "leaf_casbias.txt"), ("vcp", "iinj"), "time")
    start = last(t, 5 * US, "leaf_casbias.txt")
    vcp = mean_over(t, found["vcp"], t[-1] - 1 * US, t[-1])
    iinj = mean_over(t, found["iinj"], t[-1] - 1 * US, t[-1])
    lines = figures("vcp_v", [vcp]) + figures("vcp_run_v", [vrun])
    lines.append(f"note: injector current after start {iinj / UA:.3g} uA")
    if not 0 < vcp < vdd:
        return lines + [f"note: vcp = {vcp:g} V, outside the supply"], 1
    if deviation(t, found["vcp"], start, t[-1], vcp) > VCP_HELD:
        return lines + ["note: vcp has not settled over the last 5 us"], 1
    return lines + figures("dvcp_mv", [vcp - vrun], 1e-3), 0


def bench_probes(folder):
    t, found = read_table(os.path.join(folder, "probes.txt"), OUTPUTS + ("iinj",), "time")
    start = last(t, 1 * US, "probes.txt")
    iout = [mean_over(t, found[name], start, t[-1]) for name in OUTPUTS]
    lines = figures("iout_ua", iout, UA)
    reason = outside(iout, "over the last 1 us")
    if reason:
        return halted(lines, reason)
    iinj = abs(mean_over(t, found["iinj"], start, t[-1]))
    lines += figures("iinj_ua", [iinj], UA)
    # read only once running: a dead macro has no headroom to report
    names = tuple(name for _, stack in HEADROOM for name in stack)
    t, margins = read_table(os.path.join(folder, "probes.txt"), names, "time")
    for stack, members in HEADROOM:
        worst = min(mean_over(t, margins[name], start, t[-1]) for name in members)
        lines += figures(f"headroom_{stack}_v", [worst])
    return lines, 0


def sweep(folder, stem, scale, low, high, typical, unit):
    """A DC sweep of the four outputs, their values at the typical point, and the running guard."""
    x, found = read_table(os.path.join(folder, f"{stem}.txt"), OUTPUTS, scale)
    covers(x, low, high, f"{stem}.txt sweep")
    iout = [at(x, found[name], typical, f"{stem}.txt") for name in OUTPUTS]
    return x, found, iout, figures("iout_ua", iout, UA), outside_sweep(x, found, unit)


def bench_drift(folder):
    x, found, iout, lines, reason = sweep(folder, "drift", "temp-sweep", -40.0, 85.0, 27.0, "C")
    if reason:
        return halted(lines, reason)
    drift = []
    for name, typical in zip(OUTPUTS, iout):
        # The box spans -40..85 C even where the sweep runs wider.
        span = segment(x, found[name], -40.0, 85.0)[1]
        drift.append(1e6 * (span.max() - span.min()) / (typical * 125.0))
    return lines + figures("tc_ppm", drift), 0


# the wake bench's runs: receive (code 1, the datasheet's curve) first, then every output at code 0
# and at code 3 (the steered quarters' gates on gp at both ends of the ladder)
WAKE_RUNS = (("wake", 1), ("wake_c0", 0), ("wake_c3", 3))


def bench_wake(folder):
    lines, status = [], 0
    for stem, code in WAKE_RUNS:
        extra, failed = wake_run(folder, stem, code)
        lines += extra
        if failed:
            return lines, failed
    return lines, status


def operating_point(folder, stem, where):
    """The deck's DC operating point (stem_op.txt): the currents, their iout_ua lines, and why they
    lie outside the output row (None when inside)."""
    dc = read_point(os.path.join(folder, f"{stem}_op.txt"), OUTPUTS)
    return dc, figures("iout_ua", dc, UA), outside(dc, where)


def wake_run(folder, stem, code):
    vdd = supply()
    dc = read_point(os.path.join(folder, f"{stem}_op.txt"), OUTPUTS)
    # the receive run's currents are the bench's iout_ua; the other codes' go into a note
    if code == 1:
        lines = figures("iout_ua", dc, UA)
    else:
        lines = [f"note: {stem}: every output at code {code}, " + " ".join(f"{i / UA:.4g}" for i in dc) + " uA"]
    reason = outside(dc, "at the DC operating point with en high", (code,) * 4)
    if reason:
        return halted(lines, reason)
    t, found = read_table(os.path.join(folder, f"{stem}.txt"), ("ven",) + OUTPUTS + ("fast",), "time")
    edge = crossing(t, found["ven"], 0.5 * vdd, rising=True)
    if edge is None:
        raise DataError(f"{stem}.txt: ven never rises through {0.5 * vdd:g} V")
    if t[-1] < edge + 20 * US:
        raise DataError(f"{stem}.txt ends {(t[-1] - edge) / US:g} us after the enable edge, needs 20 us")
    # against the DC current: an error frozen by an early opening never settles
    wake = [settling(t, found[name], edge, value) for name, value in zip(OUTPUTS, dc)]
    extra, status = bypass_lines(t, found["fast"], edge, vdd, "t_open_us")
    return lines + figures("t_wake_us", wake, US) + extra, status


def bench_brownout(folder):
    vdd = supply()
    dc, lines, reason = operating_point(folder, "brownout", "at the DC operating point")
    if reason:
        return halted(lines, reason)
    t, found = read_table(os.path.join(folder, "brownout.txt"), ("supply",) + OUTPUTS + ("fast",), "time")
    supply_trace = found["supply"]
    low = float(np.min(supply_trace[t > t[-1] / 10]))
    if low > vdd - 0.2:
        raise DataError(f"brownout.txt: the supply never dips (lowest {low:g} V)")
    middle = 0.5 * (low + vdd)
    dip = crossing(t, supply_trace, middle, rising=False)
    if dip is None:
        raise DataError(f"brownout.txt: the supply never falls through {middle:g} V")
    back = crossing(t[t > dip], supply_trace[t > dip], middle, rising=True)
    if back is None:
        raise DataError(f"brownout.txt: the supply never returns through {middle:g} V")
    if t[-1] < back + 20 * US:
        raise DataError(f"brownout.txt ends {(t[-1] - back) / US:g} us after the supply returns, needs 20 us")
    before = [mean_over(t, found[name], dip - 1 * US, dip) for name in OUTPUTS]
    reason = outside(before, "over the 1 us before the dip")
    if reason:
        return halted(lines, reason)
    recover = [settling(t, found[name], back, value) for name, value in zip(OUTPUTS, dc)]
    extra, status = bypass_lines(t, found["fast"], back, vdd)
    return lines + figures("t_recover_us", recover, US) + extra, status


def bench_sleep(folder):
    vdd = supply()
    t, found = read_table(os.path.join(folder, "sleep.txt"), ("ven",) + OUTPUTS + ("idd", "fast"), "time")
    fall = crossing(t, found["ven"], 0.5 * vdd, rising=False)
    if fall is None:
        raise DataError(f"sleep.txt: ven never falls through {0.5 * vdd:g} V")
    if fall - t[0] < 1 * US:
        raise DataError("sleep.txt: less than 1 us awake before ven falls")
    if t[-1] - fall < 2 * US:
        raise DataError(f"sleep.txt ends {(t[-1] - fall) / US:g} us after ven falls, needs 2 us")
    awake = [mean_over(t, found[name], fall - 1 * US, fall) for name in OUTPUTS]
    lines = figures("iout_ua", awake, UA)
    reason = outside(awake, "over the 1 us before ven falls")
    if reason:
        return halted(lines, reason)
    idd = mean_over(t, found["idd"], t[-1] - 2 * US, t[-1])
    # a pA below zero is solver noise; more is a sign error in the deck
    if idd < -PA:
        raise DataError(f"sleep.txt: idd = {idd / NA:g} nA; the supply current drawn is positive as named")
    # awake until en falls: the bypass must have opened by then
    awake_t, awake_fast = segment(t, found["fast"], t[0], fall)
    extra, status = bypass_lines(awake_t, awake_fast, t[0], vdd)
    return lines + figures("idd_na", [idd], NA) + extra, status


# the supply below which an output's local slope first passes this, in %/V: the headroom knee
KNEE_SLOPE = 4.0


def supply_sweep(folder, stem):
    """A DC sweep of the outputs against the supply that covers 1.62 to 1.98 V: the running guard
    judges that span only, as the current may collapse below it."""
    x, found = read_table(os.path.join(folder, f"{stem}.txt"), OUTPUTS, "v-sweep")
    covers(x, 1.62, 1.98, f"{stem}.txt sweep")
    iout = [at(x, found[name], 1.8, f"{stem}.txt") for name in OUTPUTS]
    inside = (x >= 1.62 - 1e-9) & (x <= 1.98 + 1e-9)
    return x, found, iout, figures("iout_ua", iout, UA), \
        outside_sweep(x[inside], {name: found[name][inside] for name in OUTPUTS}, "V")


def bench_psens(folder):
    """Sensitivity to the supply over the specification's 1.62 to 1.98 V: the average, and the
    steepest local slope."""
    x, found, iout, lines, reason = supply_sweep(folder, "psens")
    if reason:
        return halted(lines, reason)
    sensitivity = []
    for name, typical in zip(OUTPUTS, iout):
        change = at(x, found[name], 1.98, "psens.txt") - at(x, found[name], 1.62, "psens.txt")
        sensitivity.append(100 * abs(change) / (typical * 0.36))
    lines += figures("pct_per_v", sensitivity)
    return lines + figures("slope_max", [local_slope(x, found[name], typical) for name, typical
                                         in zip(OUTPUTS, iout)]), 0


def bench_knee(folder):
    """Where the headroom knee lies: the sweep runs down to 1.40 V."""
    x, found, iout, lines, reason = supply_sweep(folder, "knee")
    if reason:
        return halted(lines, reason)
    return lines + figures("knee_v", [knee(x, found[name], typical) for name, typical
                                      in zip(OUTPUTS, iout)]), 0


def knee(v, current, typical, limit=KNEE_SLOPE):
    """The highest supply at which the current's local slope (over one step of supply) exceeds
    limit %/V of the typical current, searched from 1.98 V down to the sweep's lowest point; the
    lowest point itself when the slope stays within limit all the way down."""
    if not typical > 0:
        raise DataError(f"typical current {typical / UA:g} uA: must be positive")
    step = SLOPE_STEP
    points = np.arange(1.98, v.min() - step / 2, -step)
    values = np.interp(points, v, current)
    for k in range(len(points) - 1):
        if abs(values[k] - values[k + 1]) / step / typical * 100 > limit:
            return float(points[k])
    return float(points[-1])


# the local slope is taken over steps of this much supply: finer, the sweep's own solver noise shows
SLOPE_STEP = 0.02


def local_slope(v, current, typical, low=1.62, high=1.98, step=SLOPE_STEP):
    """Steepest magnitude of the current's slope against the supply over low..high, in %/V of the
    typical current, each slope over one step of supply."""
    if not typical > 0:
        raise DataError(f"typical current {typical / UA:g} uA: must be positive")
    points = np.arange(low, high + step / 2, step)
    values = np.interp(points, v, current)
    return float(np.max(np.abs(np.diff(values))) / step / typical * 100)


def spectrum(folder, stem, names):
    """Output currents at the operating point, and a frequency table, of a small-signal bench."""
    iout = read_point(os.path.join(folder, f"{stem}_op.txt"), OUTPUTS)
    f, found = read_table(os.path.join(folder, f"{stem}.txt"), names, "frequency")
    return iout, f, found, figures("iout_ua", iout, UA), outside(iout, f"at the {stem} operating point")


def bench_noise(folder):
    densities = ("n0", "n1", "n2", "n3")
    iout, f, found, lines, reason = spectrum(folder, "noise", densities)
    if reason:
        return halted(lines, reason)
    noise = [loglog_at(f, found[name], 1e5, "noise.txt") for name in densities]
    return lines + figures("in_pa", noise, PA), 0


def bench_compliance(folder):
    """Highest voltage on output 0 with its current within 1 % of its value at the load's own voltage."""
    point = read_point(os.path.join(folder, "compliance_op.txt"), OUTPUTS + ("vload",))
    iout, vload = point[:4], point[4]
    lines = figures("iout_ua", iout, UA)
    reason = outside(iout, "at the compliance operating point")
    if reason:
        return halted(lines, reason)
    v, found = read_table(os.path.join(folder, "compliance.txt"), ("i0",), "v-sweep")
    current = found["i0"]
    reference = at(v, current, vload, "compliance.txt")
    lines += figures("iload_ua", [reference], UA)
    xs, ys = segment(v, current, vload, v[-1])
    out = np.nonzero(np.abs(ys - reference) > SETTLE * abs(reference))[0]
    if not len(out):
        return lines + ["note: within 1 % up to the end of the sweep"] + figures("compliance_v", [xs[-1]]), 0
    k = int(out[0])
    edge = reference + math.copysign(SETTLE * abs(reference), ys[k] - reference)
    share = (edge - ys[k - 1]) / (ys[k] - ys[k - 1])
    return lines + figures("compliance_v", [xs[k - 1] + share * (xs[k] - xs[k - 1])]), 0


DEVICE_NOISE = re.compile(r"onoise\.m\.xdut\.(\S+)\.msky130_fd_pr__[np]fet_01v8")
SHOWN = 10


def read_device_noise(path):
    """Each device's output noise and the total from ngspice's `print all` of a one-point .noise plot."""
    if not os.path.isfile(path):
        raise DataError(f"{os.path.basename(path)}: missing")
    values = {}
    for line in open(path, encoding="utf-8", errors="replace"):
        if "=" not in line:
            continue
        name, _, text = line.partition("=")
        name, text = name.strip(), text.strip()
        if not is_number(text) or not math.isfinite(float(text)):
            raise DataError(f"{os.path.basename(path)}: {name} = {text!r} is not a number")
        values[name] = float(text)
    if "onoise_spectrum" not in values:
        raise DataError(f"{os.path.basename(path)}: no onoise_spectrum")
    # the device's own total only: its parts (.id, .1overf, ...) carry a suffix after the model name
    devices = {match.group(1): value for name, value in values.items()
               if (match := DEVICE_NOISE.fullmatch(name))}
    if not devices:
        raise DataError(f"{os.path.basename(path)}: no device contributions")
    return values["onoise_spectrum"], devices


def bench_noise_devices(folder):
    iout = read_point(os.path.join(folder, "noise_devices_op.txt"), OUTPUTS)
    lines = figures("iout_ua", iout, UA)
    reason = outside(iout, "at the noise operating point")
    if reason:
        return halted(lines, reason)
    total, devices = read_device_noise(os.path.join(folder, "noise_devices.txt"))
    # contributions are uncorrelated densities: they add in quadrature to the total
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed - total) > 0.01 * total:
        raise DataError(f"noise_devices.txt: the devices add to {summed / PA:g} pA/rtHz, the total is {total / PA:g}")
    lines += figures("in_pa", [total], PA)
    ranked = sorted(devices.items(), key=lambda item: -item[1])[:SHOWN]
    lines += [f"note: {name} {value / PA:.3f} pA/rtHz ({100 * value ** 2 / total ** 2:.1f} % of the power)"
              for name, value in ranked]
    return lines, 0


def bench_psrr(folder):
    responses = ("a0", "a1", "a2", "a3")
    iout, f, found, lines, reason = spectrum(folder, "psrr", responses)
    if reason:
        return halted(lines, reason)
    rejection = [-20 * math.log10(loglog_at(f, found[name], 1e6, "psrr.txt") / typical)
                 for name, typical in zip(responses, iout)]
    band = [band_rejection(f, found[name], typical) for name, typical in zip(responses, iout)]
    return lines + figures("psrr_db", rejection) + figures("band_db", band), 0


# the band judged by psrr_band: the worst rejection from 10 kHz to 300 kHz
BAND_HZ = (1e4, 3e5)


def band_rejection(f, response, typical, band=BAND_HZ):
    """Worst (least) rejection over the band, in dB against the output's DC current, from the sweep's
    points inside it and its two ends."""
    covers(f, band[0], band[1], "psrr.txt band")
    inside = (f > band[0]) & (f < band[1])
    worst = max([loglog_at(f, response, band[0], "psrr.txt"), loglog_at(f, response, band[1], "psrr.txt")]
                + [float(v) for v in np.abs(response[inside])])
    return -20 * math.log10(worst / typical)


def return_ratio(tv, ti):
    """Middlebrook's combination of the voltage and current return ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def gain_margins(f, ratio):
    """(frequency, -20 log10 |T|) at each point where T is real and negative."""
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    level = np.log10(np.abs(ratio))
    found = []
    # a positive-feedback loop starts at T(0) = -T0
    if abs(abs(math.degrees(np.angle(ratio[0]))) - 180) <= 2:
        found.append((float(f[0]), -20 * float(level[0])))
    for k in range(len(f) - 1):
        a, b = phase[k], phase[k + 1]
        if a == b:
            continue
        low, high = min(a, b), max(a, b)
        for turn in range(math.ceil((low - 180) / 360), math.floor((high - 180) / 360) + 1):
            share = (180 + 360 * turn - a) / (b - a)
            if 0 < share <= 1:
                frequency = 10 ** ((1 - share) * math.log10(f[k]) + share * math.log10(f[k + 1]))
                found.append((float(frequency), -20 * float((1 - share) * level[k] + share * level[k + 1])))
    return found


def phase_margins(f, ratio):
    """(frequency, 180 + arg T) at each point where |T| falls through 1."""
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    level = np.log10(np.abs(ratio))
    found = []
    for k in np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]:
        share = -level[k] / (level[k + 1] - level[k])
        frequency = 10 ** ((1 - share) * math.log10(f[k]) + share * math.log10(f[k + 1]))
        found.append((float(frequency), 180 + float((1 - share) * phase[k] + share * phase[k + 1])))
    return found


def bench_stab(folder):
    iout = read_point(os.path.join(folder, "stab_op.txt"), OUTPUTS)
    f, found = read_table(os.path.join(folder, "stab.txt"), ("tv", "ti"), "frequency")
    if f[0] <= 0:
        raise DataError(f"stab.txt: frequency {f[0]:g} is not positive")
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = return_ratio(np.asarray(found["tv"], complex), np.asarray(found["ti"], complex))
    bad = ~np.isfinite(ratio) | (ratio == 0)
    if bad.any():
        raise DataError(f"stab.txt: return ratio is zero or not finite at {f[int(np.argmax(bad))]:g} Hz")
    lines = figures("iout_ua", iout, UA)
    reason = outside(iout, "at the stability operating point")
    if reason:
        return halted(lines, reason)
    gains = gain_margins(f, ratio)
    phases = phase_margins(f, ratio)
    if gains:
        lines += figures("gain_margin_db", [min(margin for _, margin in gains)])
    if phases:
        lines += figures("pm_deg", [min(margin for _, margin in phases)])
    if not gains:
        return lines + ["note: no phase crossover"], 1
    return lines, 0


def final_state(t, found, settle, what):
    """Mean over the last 1 us and whether every output held within 1% of it over the last settle."""
    start = last(t, max(settle, 1 * US), what)
    final = [mean_over(t, found[name], t[-1] - 1 * US, t[-1]) for name in OUTPUTS]
    held = all(deviation(t, found[name], start, t[-1], value) <= SETTLE * abs(value)
               for name, value in zip(OUTPUTS, final))
    return final, held


def bench_startup(folder):
    vdd = supply()
    runs, opened = {}, {}
    for state in STATES:
        path = os.path.join(folder, f"su_{state}.txt")
        t, found = read_table(path, OUTPUTS + ("fast",), "time")
        runs[state] = final_state(t, found, 5 * US, os.path.basename(path))
        opened[state] = bypass_opened(t, found["fast"], t[0], vdd)
    mean = np.mean([runs[state][0] for state in STATES], axis=0)
    lines = figures("iout_ua", runs["zero"][0], UA)
    status = 0
    for state in STATES:
        final, held = runs[state]
        agree = all(mean[k] > 0 and abs(final[k] - runs[other][0][k]) <= SETTLE * mean[k]
                    for other in STATES if other != state for k in range(len(OUTPUTS)))
        started = held and agree and outside(final, "") is None and opened[state] is not None
        lines.append(f"started = {int(started)}")
        if opened[state] is None:
            lines.append(f"note: run {state} ends awake with fast = 1 (the bypass never opened)")
            status = 1
        else:
            lines += figures("fast_fell_us", [opened[state] - t[0]], US)
    return lines, status


# the mismatch bench's codes, in the order its transient applies them, each from a rise of hold; a
# segment is read up to 20 ns before the next rise, ahead of the bypass's closing
MISMATCH_CODES = (1, 3, 0)
BEFORE_HOLD = 20 * NS


def hold_rises(t, hold, vdd):
    """Every rise of hold through vdd/2, in order."""
    rises, start = [], t[0]
    while True:
        after = t > start
        edge = crossing(t[after], hold[after], 0.5 * vdd, rising=True)
        if edge is None:
            return rises
        rises.append(edge)
        start = edge


def code_state(t, found, end, vdd, what):
    """Each output's mean over the last 1 us before end, whether every output held within 1 % of it
    over the last 2 us, and whether the bypass was open at end."""
    if end - t[0] < 2 * US:
        raise DataError(f"{what} lasts {(end - t[0]) / US:g} us, needs 2 us")
    final = [mean_over(t, found[name], end - 1 * US, end) for name in OUTPUTS]
    held = all(deviation(t, found[name], end - 2 * US, end, value) <= SETTLE * abs(value)
               for name, value in zip(OUTPUTS, final))
    return final, held, at(t, found["fast"], end, what) < 0.5 * vdd


def bench_mismatch(folder):
    """One sample: code 1 after the wake, then codes 3 and 0, each applied under hold (a rise of hold
    starts the next code's segment); each code's currents from the last 1 us of its segment."""
    vdd = supply()
    t, found = read_table(os.path.join(folder, "mismatch.txt"), ("hold",) + OUTPUTS + ("fast",), "time")
    rises = hold_rises(t, found["hold"], vdd)
    if len(rises) != len(MISMATCH_CODES) - 1:
        raise DataError(f"mismatch.txt: hold rises {len(rises)} times, the bench applies "
                        f"{len(MISMATCH_CODES) - 1} codes after code 1")
    ends = [rise - BEFORE_HOLD for rise in rises] + [float(t[-1])]
    # code 1: the sample's wake, as every receive bench
    final, held, _ = code_state(t, found, ends[0], vdd, "mismatch.txt before the first hold")
    window = (t <= ends[0])
    opened = bypass_opened(t[window], found["fast"][window], t[0], vdd)
    started = held and outside(final, "") is None and opened is not None
    lines = figures("iout_ua", final, UA) + [f"started = {int(started)}"]
    if opened is None:
        return lines + ["note: ends awake with fast = 1 (the bypass never opened before the first hold)"], 1
    lines += figures("fast_fell_us", [opened - t[0]], US)
    if not started:
        return lines, 0
    i0, i1, i2, i3 = final
    lines += figures("d01_pct", [200 * (i0 - i1) / (i0 + i1)])
    lines += figures("d23_pct", [200 * (i2 - i3) / (i2 + i3)])
    # the sample's absolute current, one value a sample for the spread's statistic
    lines += figures("iavg_ua", [(i0 + i1 + i2 + i3) / 4], UA)
    points = {1: final}
    for code, start, end in zip(MISMATCH_CODES[1:], ends[:-1], ends[1:]):
        where = f"at code {code}"
        if end - start < 4 * US:
            raise DataError(f"mismatch.txt: the code-{code} segment lasts {(end - start) / US:g} us, needs 4 us")
        value, held, open_ = code_state(t, found, end, vdd, f"mismatch.txt {where}")
        if not open_:
            return halted(lines, f"the bypass is closed at the end of the code-{code} segment")
        if not held:
            return halted(lines, f"an output moves more than 1 % over the last 2 us {where}")
        reason = outside(value, where, (code,) * 4)
        if reason:
            return halted(lines, reason)
        points[code] = value
    # the code-3 to code-1 ratio of each output, both from the same sample's transient
    for k, (low, high) in enumerate(zip(points[1], points[3])):
        lines += figures(f"ratio3_{k}_pct", [ratio_error(high, low, 3)])
    # the absolute currents at the two ends of the range, for the crossings' range rows
    lines += figures("iout_c0_ua", points[0], UA) + figures("iout_c3_ua", points[3], UA)
    return lines, 0


def ratio_error(current, receive, code):
    """An output's current at a code against (3 + code)/4 times its code-1 current, in percent, signed."""
    if not receive > 0:
        raise DataError(f"code-1 current {receive / UA:g} uA: must be positive")
    return 100.0 * (current / (scale(code) * receive) - 1)


def bench_ratio(folder):
    """Every code on every output: the currents, each against (3 + code)/4 times the output's
    code-1 current, and the supply current at code 0 and code 3."""
    names = OUTPUTS + ("idd",)
    points = {code: read_point(os.path.join(folder, f"ratio_{code}.txt"), names) for code in CODES}
    lines, status = [], 0
    for code in CODES:
        iout = points[code][:4]
        lines += [f"note: every output at code {code}"] + figures("iout_ua", iout, UA)
        reason = outside(iout, f"at code {code}", (code,) * 4)
        if reason:
            return halted(lines, reason)
    receive = points[1][:4]
    for code in (0, 2, 3):
        lines += figures("error_pct", [ratio_error(value, base, code)
                                       for value, base in zip(points[code][:4], receive)])
    for code in (0, 3):
        idd = points[code][4]
        if idd <= 0:
            raise DataError(f"ratio_{code}.txt: idd = {idd / UA:g} uA; the supply current drawn is positive as named")
        lines += figures("idd_ua", [idd], UA)
    return lines, status


def pulse(t, v, vdd, what):
    """Start and end (through vdd/2) of the first low pulse of a driver that starts high."""
    fall = crossing(t, v, 0.5 * vdd, rising=False)
    if fall is None:
        raise DataError(f"{what}: the driver never falls through {0.5 * vdd:g} V")
    rise = crossing(t[t > fall], v[t > fall], 0.5 * vdd, rising=True)
    if rise is None:
        raise DataError(f"{what}: the driver never rises again after its fall")
    return fall, rise


# a glitch bench's pulse: 10 ns at half the supply, within the driver's own 1 ns edges
GLITCH = (9.5 * NS, 10.5 * NS)


def bench_glitch(folder):
    """A 10 ns low pulse on en, awake: each output's largest excursion from its current before it."""
    vdd = supply()
    t, found = read_table(os.path.join(folder, "glitch.txt"), ("ven",) + OUTPUTS + ("fast",), "time")
    fall, rise = pulse(t, found["ven"], vdd, "glitch.txt")
    if not GLITCH[0] <= rise - fall <= GLITCH[1]:
        raise DataError(f"glitch.txt: the pulse lasts {(rise - fall) / NS:g} ns, not 10 ns")
    if fall - t[0] < 1 * US or t[-1] - rise < 3 * US:
        raise DataError("glitch.txt: needs 1 us before the pulse and 3 us after it")
    before = [mean_over(t, found[name], fall - 1 * US, fall) for name in OUTPUTS]
    lines = figures("iout_ua", before, UA)
    reason = outside(before, "over the 1 us before the pulse")
    if reason:
        return halted(lines, reason)
    excursion = [100 * deviation(t, found[name], fall, t[-1], value) / value
                 for name, value in zip(OUTPUTS, before)]
    lines += figures("dev_pct", excursion)
    slept = segment(t, found["fast"], fall, t[-1])[1].max() > 0.5 * vdd
    lines.append(f"note: the bypass {'closed' if slept else 'stayed open'} after the pulse")
    return lines, 0


# the short lows on en: (file stem, width in ns); each from the settled, awake macro, from below the
# deglitch's delay to a sleep of 1 us
SHORT_LOWS = tuple((f"shortlow_{width}", width) for width in (40, 55, 70, 85, 100, 150, 300, 1000))
# a run must last this long after the rising edge, so an error the filter holds is seen
SHORT_AFTER = 12 * US


def bench_shortlow(folder):
    """A low on en of 40 ns to 1 us, then high again: each output's wake from the rising edge to
    within 1 % of the DC current, judged by the wake row."""
    vdd = supply()
    dc, lines, reason = operating_point(folder, "shortlow", "at the DC operating point with en high")
    if reason:
        return halted(lines, reason)
    status = 0
    for stem, width in SHORT_LOWS:
        t, found = read_table(os.path.join(folder, f"{stem}.txt"), ("ven",) + OUTPUTS + ("fast",), "time")
        fall, rise = pulse(t, found["ven"], vdd, f"{stem}.txt")
        if abs(rise - fall - width * NS) > 0.5 * NS:
            raise DataError(f"{stem}.txt: the low lasts {(rise - fall) / NS:g} ns, not {width} ns")
        if fall - t[0] < 0.5 * US:
            raise DataError(f"{stem}.txt: less than 0.5 us awake before the low")
        if t[-1] < rise + SHORT_AFTER:
            raise DataError(f"{stem}.txt ends {(t[-1] - rise) / US:g} us after the rising edge, "
                            f"needs {SHORT_AFTER / US:g} us")
        wake = [settling(t, found[name], rise, value) for name, value in zip(OUTPUTS, dc)]
        lines += figures("t_wake_us", wake, US)
        # the worst output's error 2 us after the edge and at the run's end, in % of the DC current
        errors = [[100 * (float(np.interp(when, t, found[name])) - value) / value
                   for name, value in zip(OUTPUTS, dc)] for when in (rise + 2 * US, t[-1])]
        worst = [max(row, key=abs) for row in errors]
        opened = bypass_opened(t, found["fast"], rise, vdd)
        closed = segment(t, found["fast"], fall, t[-1])[1].max() > 0.5 * vdd
        if opened is None:
            where = "never opened"
        elif not closed:
            where = "stayed open (the low did not get through the deglitch)"
        else:
            where = f"opened {(opened - rise) / US:.3g} us after the edge"
        lines.append(f"note: {width} ns low: worst output {worst[0]:+.3g} % at 2 us, {worst[1]:+.3g} % "
                     f"{(t[-1] - rise) / US:.3g} us after the edge; the bypass {where}")
        if opened is None:
            lines.append(f"note: {width} ns low ends awake with fast = 1 (the bypass never opened)")
            status = 1
    return lines, status


# the supply steps: (name, the supply before, after); en high throughout
STEPS = (("step_dn", 1.8, 1.62), ("step_up", 1.62, 1.98))


def bench_supplystep(folder):
    """10 ns supply steps with en high: each output's time from the step to within 1 % of its DC
    current at the new supply."""
    lines, status = [], 0
    for stem, before, after in STEPS:
        dc, point, reason = operating_point(folder, stem, f"at the DC operating point at {after:g} V")
        lines += [f"note: {stem}: {before:g} to {after:g} V"] + point
        if reason:
            return halted(lines, reason)
        t, found = read_table(os.path.join(folder, f"{stem}.txt"), ("supply",) + OUTPUTS + ("fast",), "time")
        supply_trace = found["supply"]
        if abs(supply_trace[0] - before) > 1e-3 or abs(supply_trace[-1] - after) > 1e-3:
            raise DataError(f"{stem}.txt: the supply runs {supply_trace[0]:g} to {supply_trace[-1]:g} V, "
                            f"not {before:g} to {after:g} V")
        edge = crossing(t, supply_trace, 0.5 * (before + after), rising=after > before)
        if edge is None:
            raise DataError(f"{stem}.txt: the supply never steps")
        if t[-1] < edge + 10 * US:
            raise DataError(f"{stem}.txt ends {(t[-1] - edge) / US:g} us after the step, needs 10 us")
        lines += figures("t_step_us", [settling(t, found[name], edge, value)
                                       for name, value in zip(OUTPUTS, dc)], US)
        extra, failed = bypass_lines(t, found["fast"], edge, after)
        lines += extra
        status = status or failed
    return lines, status


# the mode changes: (run, codes before, codes after), each at 8 MHz and at 50 MHz; one output, three
# with one unchanged, all four, between code 1 and code 3 in both directions
MODE_CASES = (
    ("one_up", (1, 1, 1, 1), (3, 1, 1, 1)),
    ("one_dn", (3, 1, 1, 1), (1, 1, 1, 1)),
    ("three_up", (1, 1, 1, 1), (3, 3, 3, 1)),
    ("three_dn", (3, 3, 3, 1), (1, 1, 1, 1)),
    ("four_up", (1, 1, 1, 1), (3, 3, 3, 3)),
    ("four_dn", (3, 3, 3, 3), (1, 1, 1, 1)),
)
MODE_CLOCKS = (("8m", 8e6), ("50m", 50e6))
# the operating points the runs end at, by their codes
MODE_POINTS = {(1, 1, 1, 1): "mode_1111", (3, 1, 1, 1): "mode_3111", (3, 3, 3, 1): "mode_3331",
               (3, 3, 3, 3): "mode_3333"}


def mode_sequence(t, vtx, hold, vdd, period, what):
    """The tx-equivalent edge, and a check that hold rose three cycles after it and fell later."""
    edge = crossing(t, vtx, 0.5 * vdd, rising=True)
    if edge is None:
        raise DataError(f"{what}: the tx-equivalent edge never rises")
    up = crossing(t, hold, 0.5 * vdd, rising=True)
    if up is None or abs(up - edge - 3 * period) > 0.25 * period:
        raise DataError(f"{what}: hold does not rise three cycles after the tx edge")
    down = crossing(t[t > up], hold[t > up], 0.5 * vdd, rising=False)
    if down is None:
        raise DataError(f"{what}: hold never falls")
    return edge


def bench_modechange(folder):
    """Codes changed under hold with the control logic's sequence: the changed outputs' time to 1 % of
    their new current, the unchanged outputs' largest excursion and their time back within 1 %, and
    the bypass's opening, each from the tx-equivalent edge."""
    vdd = supply()
    points = {}
    for codes, stem in MODE_POINTS.items():
        points[codes] = read_point(os.path.join(folder, f"{stem}.txt"), OUTPUTS)
        reason = outside(points[codes], f"at the operating point of codes {codes}", codes)
        if reason:
            return halted(figures("iout_ua", points[codes], UA), reason)
    lines, status = figures("iout_ua", points[(1, 1, 1, 1)], UA), 0
    for clock, frequency in MODE_CLOCKS:
        for case, before, after in MODE_CASES:
            stem = f"mode_{case}_{clock}"
            t, found = read_table(os.path.join(folder, f"{stem}.txt"), ("vtx", "vhold") + OUTPUTS + ("fast",), "time")
            edge = mode_sequence(t, found["vtx"], found["vhold"], vdd, 1 / frequency, f"{stem}.txt")
            if t[-1] < edge + 5 * US:
                raise DataError(f"{stem}.txt ends {(t[-1] - edge) / US:g} us after the tx edge, needs 5 us")
            final = points[after]
            changed = [k for k in range(4) if before[k] != after[k]]
            kept = [k for k in range(4) if before[k] == after[k]]
            lines.append(f"note: {stem}: codes {before} to {after}")
            lines += figures("t_change_us", [settling(t, found[OUTPUTS[k]], edge, final[k]) for k in changed], US)
            lines += figures("dev_pct", [100 * deviation(t, found[OUTPUTS[k]], edge, t[-1], final[k]) / final[k]
                                         for k in kept])
            lines += figures("t_kept_us", [settling(t, found[OUTPUTS[k]], edge, final[k]) for k in kept], US)
            extra, failed = bypass_lines(t, found["fast"], edge, vdd, "t_open_us")
            lines += extra
            status = status or failed
    return lines, status


def bench_caps(folder):
    """Each output's capacitance at its operating voltage with the load removed, from the current an
    AC drive of that output alone draws, and gp's share off vdd when the supply moves."""
    vdd = supply()
    iout = read_point(os.path.join(folder, "caps_op.txt"), OUTPUTS)
    lines = figures("iout_ua", iout, UA)
    reason = outside(iout, "at the loaded operating point")
    if reason:
        return halted(lines, reason)
    cout = []
    for k in range(4):
        f, found = read_table(os.path.join(folder, f"caps_{k}.txt"), ("y",), "frequency")
        y = np.asarray(found["y"], complex)
        if not np.iscomplexobj(found["y"]):
            raise DataError(f"caps_{k}.txt: the admittance is not complex")
        omega = 2 * np.pi * f[-1]
        if y[-1].imag <= 0:
            raise DataError(f"caps_{k}.txt: the output is not capacitive ({y[-1].imag:g} S imaginary)")
        cout.append(y[-1].imag / omega)
    lines += figures("cout_ff", cout, 1e-15)
    f, found = read_table(os.path.join(folder, "caps_gp.txt"), ("gp",), "frequency")
    gain = loglog_at(f, 1 - np.asarray(found["gp"], complex), 1e5, "caps_gp.txt")
    lines += figures("gp_off_pct", [100 * gain])
    return lines, 0


ZTC_TEMPS = ("-40", "27", "85")


def ztc_point(folder, kind):
    """Gate voltage where the -40 C and 85 C diode curves cross going up, and the 27 C current there."""
    curves = {}
    for temp in ZTC_TEMPS:
        name = f"ztc_{kind}_{temp}.txt"
        x, found = read_table(os.path.join(folder, name), ("i" + kind,), "v-sweep")
        curves[temp] = (x, np.asarray(found["i" + kind]))
    x = curves["-40"][0]
    for temp in ZTC_TEMPS[1:]:
        if len(curves[temp][0]) != len(x) or not np.allclose(curves[temp][0], x):
            raise DataError(f"ztc_{kind}_{temp}.txt: sweep differs from ztc_{kind}_-40.txt")
    cold, hot = curves["-40"][1], curves["85"][1]
    # below the ZTC point the hot device conducts more; above it, less
    excess = hot - cold
    conducting = cold > 1e-9
    for k in range(len(x) - 1):
        if conducting[k] and excess[k] > 0 and excess[k + 1] <= 0:
            share = excess[k] / (excess[k] - excess[k + 1])
            voltage = x[k] + share * (x[k + 1] - x[k])
            return voltage, float(np.interp(voltage, x, curves["27"][1]))
    return None


def bench_ztc(folder):
    lines, status = [], 0
    points = {}
    for kind, label in (("n", "MNz"), ("p", "MPz")):
        points[kind] = ztc_point(folder, kind)
        if points[kind] is None:
            lines.append(f"note: no ZTC point of {label} in the sweep")
            status = 1
            continue
        lines += figures(f"vztc_{kind}", [points[kind][0]]) + figures(f"iztc_{kind}_ua", [points[kind][1]], UA)
    # the Widlar branch's current with its gate at V_ZTC,n, at each temperature
    widlar = []
    for temp in ZTC_TEMPS:
        x, found = read_table(os.path.join(folder, f"ztc_w_{temp}.txt"), ("iw",), "v-sweep")
        if points["n"] is not None:
            widlar.append(at(x, found["iw"], points["n"][0], f"ztc_w_{temp}.txt"))
    if widlar:
        lines += figures("iw_at_vztc_ua", widlar, UA)
    lines += figures("vg_slope_mv_per_k", [vg_slope(folder)], 1e-3)
    return lines, status


VG_RANGE = (0.3, 1.5)


def vg_slope(folder, name="ztc_g.txt"):
    """Steepest slope of vg from -40 to 85 C between sweep points, signed, in V/K."""
    t, found = read_table(os.path.join(folder, name), ("vg",), "temp-sweep")
    covers(t, -40.0, 85.0, f"{name} sweep")
    temps, vg = segment(t, np.asarray(found["vg"]), -40.0, 85.0)
    # a diode at its design current sits well inside the supply; 0 V or the rail is a dead array
    if vg.min() < VG_RANGE[0] or vg.max() > VG_RANGE[1]:
        raise DataError(f"{name}: vg spans {vg.min():.3g}..{vg.max():.3g} V, outside {VG_RANGE[0]}..{VG_RANGE[1]} V")
    slopes = np.diff(vg) / np.diff(temps)
    return float(slopes[int(np.argmax(np.abs(slopes)))])


def bench_leaf_ztc(folder):
    """The ZTC level alone: vg's steepest temperature slope at the forced design current."""
    return figures("vg_slope_mv_per_k", [vg_slope(folder, "leaf_ztc.txt")], 1e-3), 0


def driver_edges(t, ven, vdd):
    """Times of ven's crossings of vdd/2, each with its direction (True rising)."""
    level = 0.5 * vdd
    above = ven >= level
    edges = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        time = t[k] + (level - ven[k]) / (ven[k + 1] - ven[k]) * (t[k + 1] - t[k])
        edges.append((float(time), bool(above[k + 1])))
    return edges


def enable_delays(t, ven, ena, enb, vdd):
    """Delays from the driver's rising edge to ena rising and enb falling, each through vdd/2; None where
    the buffer is not awake (ena above 90 %, enb below 10 % of vdd) by the end of t."""
    edge = crossing(t, ven, 0.5 * vdd, rising=True)
    if edge is None:
        raise DataError(f"leaf_enbuf.txt: ven never rises through {0.5 * vdd:g} V")
    asleep = t < edge
    if not (asleep.any() and ena[asleep].max() < 0.1 * vdd and enb[asleep].min() > 0.9 * vdd):
        raise DataError("leaf_enbuf.txt: the buffer is not asleep (ena low, enb high) before the edge")
    if ena[-1] < 0.9 * vdd or enb[-1] > 0.1 * vdd:
        return None
    after = t >= edge
    rise = crossing(t[after], ena[after], 0.5 * vdd, rising=True)
    fall = crossing(t[after], enb[after], 0.5 * vdd, rising=False)
    return rise - edge, fall - edge


def entered(x, v, level, below):
    """Where v last enters the side of level it ends on (below or above), or None if it ends outside."""
    outside = v > level if below else v < level
    places = np.nonzero(outside)[0]
    if not len(places):
        return float(x[0])
    k = int(places[-1])
    if k == len(v) - 1:
        return None
    return float(x[k] + (level - v[k]) / (v[k + 1] - v[k]) * (x[k + 1] - x[k]))


def sleep_times(t, ena, enb, start, vdd):
    """After the driver's falling edge at start: the later of ena falling and enb rising through vdd/2, and
    the time after which ena stays below 10 % and enb above 90 % of vdd; None where the run ends awake."""
    xs, a = segment(t, ena, start, t[-1])
    b = segment(t, enb, start, t[-1])[1]
    low, high = entered(xs, a, 0.1 * vdd, below=True), entered(xs, b, 0.9 * vdd, below=False)
    if low is None or high is None:
        return None
    fall = crossing(xs - start, a, 0.5 * vdd, rising=False)
    rise = crossing(xs - start, b, 0.5 * vdd, rising=True)
    if fall is None or rise is None:
        raise DataError("leaf_enbuf.txt: ena and enb are not awake when en falls for sleep")
    return max(fall, rise), max(low, high) - start


def bench_leaf_enbuf(folder):
    """The enable buffer alone: the wake edge's delay to ena and enb, and the later of the two; the largest
    move of ena or enb (% of vdd) under the low pulse that follows; after the long low at the end, the
    fall delay (later of ena and enb through vdd/2) and the time to full sleep."""
    vdd = supply()
    t, found = read_table(os.path.join(folder, "leaf_enbuf.txt"), ("ven", "ena", "enb"), "time")
    ven, ena, enb = found["ven"], found["ena"], found["enb"]
    edges = driver_edges(t, ven, vdd)
    if [rising for _, rising in edges] != [True, False, True, False]:
        raise DataError("leaf_enbuf.txt: ven must rise (wake), fall and rise (the low pulse) and fall (sleep) "
                        f"through {0.5 * vdd:g} V; it crosses {len(edges)} times")
    (wake, _), (low, _), (high, _), (sleep, _) = edges
    before = t < low
    delays = enable_delays(t[before], ven[before], ena[before], enb[before], vdd)
    if delays is None:
        return ["note: ena or enb did not reach its awake level before the low pulse"], 1
    lines = figures("t_ena_ns", [delays[0]], NS) + figures("t_enb_ns", [delays[1]], NS)
    lines += figures("delay_ns", [max(delays)], NS)
    # the pulse and all that follows it up to the sleep edge; ena rests at vdd and enb at vss
    xs, a = segment(t, ena, low, sleep)
    b = segment(t, enb, low, sleep)[1]
    moved = max(float(np.max(np.abs(vdd - a))), float(np.max(np.abs(b))))
    lines += figures("pulse_ns", [high - low], NS) + figures("glitch_dev_pct", [100 * moved / vdd])
    times = sleep_times(t, ena, enb, sleep, vdd)
    if times is None:
        return lines + ["note: ena or enb did not reach its sleep level by the end of the run"], 1
    return lines + figures("fall_delay_ns", [times[0]], NS) + figures("sleep_ns", [times[1]], NS), 0


INBUF = ("holdi", "sel0_0", "sel0_1", "sel1_0", "sel1_1", "sel2_0", "sel2_1", "sel3_0", "sel3_1")
STATIC = 20 * NS


def buffer_delay(t, vout, rise, fall, vdd, name):
    """The later of the output's delays after the input's rising and falling edges, each through vdd/2;
    None where the output does not reach 90 % of vdd before the fall or 10 % by the end."""
    high = (t >= rise) & (t <= fall)
    if vout[t < rise].max() > 0.1 * vdd:
        raise DataError(f"leaf_inbuf.txt: {name} is not low before the input rises")
    if vout[high][-1] < 0.9 * vdd or vout[-1] > 0.1 * vdd:
        return None
    up = crossing(t[high] - rise, vout[high], 0.5 * vdd, rising=True)
    low = t >= fall
    down = crossing(t[low] - fall, vout[low], 0.5 * vdd, rising=False)
    if up is None or down is None:
        raise DataError(f"leaf_inbuf.txt: {name} does not follow its input through {0.5 * vdd:g} V")
    return max(up, down)


def bench_leaf_inbuf(folder):
    """The input buffers alone: each output's delay after its input (the later of the two edges), in port
    order; the supply current over the last 20 ns with the inputs high (0.36 V below vdd) and low."""
    vdd = supply()
    t, found = read_table(os.path.join(folder, "leaf_inbuf.txt"), ("vin",) + INBUF + ("idd",), "time")
    vin = found["vin"]
    # the driver swings from 0 to the logic's high level, below vdd: its own middle
    edges = driver_edges(t, vin, float(np.max(vin)))
    if [rising for _, rising in edges] != [True, False]:
        raise DataError(f"leaf_inbuf.txt: vin must rise and then fall once; it crosses its middle {len(edges)} times")
    (rise, _), (fall, _) = edges
    if fall - rise < 2 * STATIC or t[-1] - fall < 2 * STATIC:
        raise DataError(f"leaf_inbuf.txt: each level must last {2 * STATIC / NS:g} ns")
    lines, status = [], 0
    for name in INBUF:
        delay = buffer_delay(t, found[name], rise, fall, vdd, name)
        if delay is None:
            lines.append(f"note: {name} does not reach its level")
            status = 1
        else:
            lines += figures("delay_ns", [delay], NS)
    idd = found["idd"]
    # up to 1 ns before the driver leaves its high level, ahead of the falling edge's own current
    held = np.nonzero((t < fall) & (vin >= 0.99 * np.max(vin)))[0]
    leaves = float(t[int(held[-1])]) - NS
    if leaves - rise < 2 * STATIC:
        raise DataError(f"leaf_inbuf.txt: the high level must last {2 * STATIC / NS:g} ns")
    lines += figures("idd_na", [mean_over(t, idd, leaves - STATIC, leaves)], NA)
    lines += figures("idd_low_na", [mean_over(t, idd, t[-1] - STATIC, t[-1])], NA)
    return lines, status


def settle_delay(t, ena, inw, fast, vdd):
    """Window entry (inw's last rise through vdd/2 before the bypass opened) and the bypass opening
    (fast's last fall through vdd/2), each after the wake (ena's rise through vdd/2); None where the
    run ends with fast high."""
    wake = crossing(t, ena, 0.5 * vdd, rising=True)
    if wake is None:
        raise DataError(f"leaf_settle.txt: ena never rises through {0.5 * vdd:g} V")
    asleep = t < wake
    if not (asleep.any() and fast[asleep].min() > 0.9 * vdd and inw[asleep].max() < 0.1 * vdd):
        raise DataError("leaf_settle.txt: not asleep before the wake (fast high, inw low)")
    opened = bypass_opened(t, fast, wake, vdd)
    if opened is None:
        return None
    before = (t >= wake) & (t <= opened)
    rises = np.nonzero((inw[before][:-1] < 0.5 * vdd) & (inw[before][1:] >= 0.5 * vdd))[0]
    if not len(rises):
        raise DataError("leaf_settle.txt: the bypass opened with no window entry before it")
    tb, vb = t[before], inw[before]
    k = int(rises[-1])
    entry = tb[k] + (0.5 * vdd - vb[k]) / (vb[k + 1] - vb[k]) * (tb[k + 1] - tb[k])
    if inw[(t >= entry) & (t <= opened)].min() < 0.5 * vdd:
        raise DataError("leaf_settle.txt: inw fell between the entry and the opening")
    return entry - wake, opened - wake


def hold_pulse(t, hold, vdd):
    """Hold's rise and fall through vdd/2: one pulse, low before it and after it."""
    rise = crossing(t, hold, 0.5 * vdd, rising=True)
    if rise is None:
        raise DataError(f"leaf_settle.txt: hold never rises through {0.5 * vdd:g} V")
    after = t >= rise
    fall = crossing(t[after], hold[after], 0.5 * vdd, rising=False)
    if fall is None:
        raise DataError(f"leaf_settle.txt: hold never falls through {0.5 * vdd:g} V after its rise")
    # low outside its edges (10 ns either side of the crossings)
    before, after = t < rise - 10 * NS, t > fall + 10 * NS
    if not (before.any() and after.any()) or max(hold[before].max(), hold[after].max()) > 0.1 * vdd:
        raise DataError("leaf_settle.txt: hold is not one pulse from low (low before its rise and after its fall)")
    return rise, fall


def hold_response(t, fast, rise, fall, vdd):
    """fast under a hold pulse: its rise through vdd/2 after hold's rise (None where it never rose, or
    fell again before hold did), and the bypass opening after hold's fall (None where it ends high)."""
    during = (t >= rise) & (t <= fall)
    up = crossing(t[during], fast[during], 0.5 * vdd, rising=True)
    if up is None or fast[(t >= up) & (t <= fall)].min() < 0.5 * vdd:
        return None, None
    return up, bypass_opened(t, fast, fall, vdd)


def restart_delay(t, ena, edb, vdd):
    """The restart delay: from the wake (ena's rise through vdd/2) to edb's first fall through vdd/2
    after it, or None where edb stays high; edb must be high at the wake."""
    wake = crossing(t, ena, 0.5 * vdd, rising=True)
    if wake is None:
        raise DataError(f"leaf_settle.txt: ena never rises through {0.5 * vdd:g} V")
    if np.interp(wake, t, edb) < 0.5 * vdd:
        raise DataError("leaf_settle.txt: edb is low at the wake (the restart delay did not restart)")
    after = t >= wake
    fall = crossing(t[after], edb[after], 0.5 * vdd, rising=False)
    return None if fall is None else fall - wake


def bench_leaf_settle(folder):
    """The bypass hold alone: from the window's entry to fast's fall after a wake (hold low), the
    restart delay (the wake to edb's fall), then fast under a hold pulse once the bypass is open, and
    from hold's fall to the bypass opening."""
    vdd = supply()
    t, found = read_table(os.path.join(folder, "leaf_settle.txt"), ("ena", "inw", "fast", "hold", "edb"), "time")
    rise, fall = hold_pulse(t, found["hold"], vdd)
    # the wake: everything before hold rises
    edge = crossing(t, found["ena"], 0.5 * vdd, rising=True)
    if edge is not None and rise <= edge:
        raise DataError("leaf_settle.txt: hold rises before the wake")
    wake = t < rise
    times = settle_delay(t[wake], found["ena"][wake], found["inw"][wake], found["fast"][wake], vdd)
    if times is None:
        return ["note: fast = 1 from the wake to hold's rise (the bypass never opened)"], 1
    entry, opened = times
    lines = figures("t_entry_us", [entry], US) + figures("t_open_us", [opened], US)
    lines += figures("delay_us", [opened - entry], US)
    restart = restart_delay(t[wake], found["ena"][wake], found["edb"][wake], vdd)
    if restart is None:
        return lines + ["note: edb = 1 from the wake to hold's rise (the restart delay never ran out)"], 1
    lines += figures("t_restart_us", [restart], US)
    # the hold pulse, with the bypass open before it
    up, reopened = hold_response(t, found["fast"], rise, fall, vdd)
    if up is None:
        return lines + ["hold_closes = 0", "note: fast did not rise and stay high while hold = 1"], 1
    lines += ["hold_closes = 1"] + figures("hold_rise_ns", [up - rise], NS)
    if reopened is None:
        return lines + ["note: ends with fast = 1 after hold fell (the bypass never opened)"], 1
    return lines + figures("hold_delay_us", [reopened - fall], US), 0


BENCHES = {
    "op": bench_op,
    "noise_devices": bench_noise_devices,
    "compliance": bench_compliance,
    "leaf_outmir": bench_leaf_outmir,
    "leaf_ztc": bench_leaf_ztc,
    "leaf_corr": bench_leaf_corr,
    "leaf_widlar": bench_leaf_widlar,
    "leaf_enbuf": bench_leaf_enbuf,
    "leaf_inbuf": bench_leaf_inbuf,
    "leaf_casbias": bench_leaf_casbias,
    "leaf_settle": bench_leaf_settle,
    "probes": bench_probes,
    "brownout": bench_brownout,
    "drift": bench_drift,
    "wake": bench_wake,
    "sleep": bench_sleep,
    "psens": bench_psens,
    "knee": bench_knee,
    "noise": bench_noise,
    "psrr": bench_psrr,
    "stab": bench_stab,
    "startup": bench_startup,
    "mismatch": bench_mismatch,
    "ztc": bench_ztc,
    "ratio": bench_ratio,
    "glitch": bench_glitch,
    "shortlow": bench_shortlow,
    "supplystep": bench_supplystep,
    "modechange": bench_modechange,
    "caps": bench_caps,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of one BOWTI bench.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", help="run folder, instead of SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise DataError("no run folder: set SIGNOFF_DIR or pass --dir")
        lines, status = BENCHES[args.bench](folder)
    except DataError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
