"""Known answers and failures of benches/measure.py."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

RUN = (10.0e-6, 10.2e-6, 9.8e-6, 10.1e-6)
DEAD = (1e-12, 0.0, -1e-12, 2e-12)
US = 1e-6


def write(path, names, columns):
    """A table in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    head, body = [], []
    for name, column in zip(names, columns):
        column = np.asarray(column)
        head += [name, name] if np.iscomplexobj(column) else [name]
        body += [column.real, column.imag] if np.iscomplexobj(column) else [column]
    lines = ["".join(f" {name:<15}" for name in head)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in np.column_stack(body)]
    Path(path).write_text("\n".join(lines) + "\n")


def run(bench, folder, vdd="1.8", **more):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_VDD"] = vdd
    environment.update({f"SIGNOFF_{key.upper()}": value for key, value in more.items()})
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), bench, "--dir", str(folder)],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    return result


def figures(result, name):
    return [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.split("=")[0].strip() == name]


def settle(t, edge, final, tau, overshoot=False):
    """Exponential approach to final from zero (or from 5% above) after edge."""
    gap = np.exp(-np.clip(t - edge, 0, None) / tau)
    if overshoot:
        return np.where(t < edge, 0.0, final * (1 + 0.05 * gap))
    return np.where(t < edge, 0.0, final * (1 - gap))


def bypass(t, fall, vdd=1.8):
    """fast: high until fall, then down in 10 ns; fall=None keeps it high (the bypass never opens)."""
    if fall is None:
        return np.full_like(t, vdd)
    return vdd * np.clip(1 - (t - fall) / 10e-9, 0, 1)


# Case writers: each makes a running case unless told otherwise

MARGINS = {"hr_mpm0": 0.03, "hr_mpc0": 0.3, "hr_mpmin": 0.12, "hr_mpcin": 0.25, "hr_mno": 0.1, "hr_mnoc": 0.14, "hr_mnc": 0.2, "hr_mncc": 0.05,
           "hr_mnw": 0.17, "hr_mnwc": 0.4, "hr_mpz": 0.21, "hr_mpg": 0.09, "hr_mnsk": -0.02}


def op_outputs(t, currents):
    # a 10% tilt over the last 1 us tells the mean from the last sample
    tilt = 0.2 * (np.clip(t, 9 * US, None) - 9.5 * US) / US
    return [i * (1 - np.exp(-t / (0.3 * US)) + tilt) for i in currents]


def case_op(folder, currents=RUN, fall=2.0 * US):
    t = np.linspace(0, 10 * US, 401)
    write(folder / "op.txt", ("time", "i0", "i1", "i2", "i3", "idd", "fast"),
          [t, *op_outputs(t, currents), np.full_like(t, 100e-6), bypass(t, fall)])


def case_probes(folder, currents=RUN, margins=MARGINS):
    t = np.linspace(0, 10 * US, 401)
    # headroom settles from 0.5 V to its final margin
    headroom = [value + (0.5 - value) * np.exp(-t / (0.2 * US)) for value in margins.values()]
    write(folder / "probes.txt", ("time", "i0", "i1", "i2", "i3", "iinj", *margins),
          [t, *op_outputs(t, currents), -0.5e-6 - 3e-6 * np.exp(-t / (0.2 * US)), *headroom])


def case_drift(folder, currents=RUN, slopes=(50e-6, -100e-6, 200e-6, -400e-6)):
    x = np.arange(-40.0, 86.0, 1.0)
    write(folder / "drift.txt", ("temp-sweep", "i0", "i1", "i2", "i3"),
          [x] + [i * (1 + a * (x - 27)) for i, a in zip(currents, slopes)])


TAUS = (0.1 * US, 0.2 * US, 0.3 * US, 0.4 * US)
EDGE = 1.005 * US


def case_wake(folder, currents=RUN, edge=EDGE, stop=25 * US, opens=1.5 * US, dc=None):
    """Settles to currents; the DC reference is dc (currents unless told); fast falls opens after the edge."""
    t = np.arange(0, stop + 1e-12, 5e-9)
    ven = np.clip((t - (edge - 5e-9)) / 10e-9, 0, 1) * 1.8
    outputs = [settle(t, edge, i, tau, overshoot=k == 3) for k, (i, tau) in enumerate(zip(currents, TAUS))]
    fast = np.where(t < edge, 1.8, bypass(t, None if opens is None else edge + opens))
    # the receive run, then every output at code 0 and at code 3: the same shapes, scaled
    for stem, factor in (("wake", 1.0), ("wake_c0", 0.75), ("wake_c3", 1.5)):
        case_point(folder / f"{stem}_op.txt", [factor * i for i in (currents if dc is None else dc)])
        write(folder / f"{stem}.txt", ("time", "ven", "i0", "i1", "i2", "i3", "fast"),
              [t, ven, *[factor * i for i in outputs], fast])


SHORT_WIDTHS = (40, 55, 70, 85, 100, 150, 300, 1000)
SHORT_TAUS = (0.2, 0.3, 0.4, 0.5, 0.6, 0.25, 0.35, 0.45)


def case_shortlow(folder, currents=RUN, taus=SHORT_TAUS, kicks=(0.5, 0.5, 0.5, 0.5),
                  frozen=(0.0, 0.0, 0.0, 0.0), widths=SHORT_WIDTHS, after=13 * US, opens=2.2 * US, closes=True):
    """From the settled state en's driver falls at 1 us for each width (1 ns edges); after its rise
    output k is its DC current times (1 + kicks[k] exp(-t / tau) + frozen[k]), tau in us a width; fast
    up with the fall (when closes) and down opens after the rise; the run lasts after the rise."""
    case_point(folder / "shortlow_op.txt", currents)
    for width, tau in zip(widths, taus):
        # the driver's edges start at fall and at rise, 1 ns each: half the supply at +0.5 ns
        fall, rise = 1 * US, 1 * US + width * 1e-9
        corners = [0, fall, fall + 1e-9, rise, rise + 1e-9, rise + after]
        t = np.unique(np.concatenate((np.arange(0, rise + after, 5e-9), corners)))
        ven = np.interp(t, corners, [1.8, 1.8, 0, 0, 1.8, 1.8])
        rise += 0.5e-9
        gap = np.exp(-np.clip(t - rise, 0, None) / (tau * US))
        outputs = [np.where(t < rise, i, i * (1 + k * gap + f)) for i, k, f in zip(currents, kicks, frozen)]
        up = np.clip((t - fall) / 1e-9, 0, 1) if closes else np.zeros_like(t)
        fast = 1.8 * np.minimum(up, np.clip(1 - (t - rise - opens) / 10e-9, 0, 1))
        write(folder / f"shortlow_{width}.txt", ("time", "ven", "i0", "i1", "i2", "i3", "fast"),
              [t, ven, *outputs, fast])


def case_sleep(folder, currents=RUN, stop=10 * US, fall=2 * US):
    quiet = stop - 2 * US
    # the last 2 us are sampled densely near the end and ramp 20..60 nA: the time-weighted mean is 40 nA
    t = np.concatenate((np.linspace(0, quiet, 161), quiet + 2 * US * np.sqrt(np.linspace(0, 1, 50))[1:]))
    ven = np.clip(1.8 - (t - 5 * US) / 10e-9 * 1.8, 0, 1.8)
    outputs = [np.where(t < 5.5 * US, i, i * 1e-4) for i in currents]
    idd = np.where(t < 5 * US, 100e-6, np.where(t < quiet, 1e-6, 20e-9 + 40e-9 * (t - quiet) / (2 * US)))
    # open while awake, closed again in sleep
    fast = np.where(t < 5.5 * US, bypass(t, fall), 1.8)
    write(folder / "sleep.txt", ("time", "ven", "i0", "i1", "i2", "i3", "idd", "fast"), [t, ven, *outputs, idd, fast])


def case_psens(folder, currents=RUN, slopes=(0.01, -0.02, 0.03, -0.04), low=1.5):
    v = np.linspace(low, 2.1, 61)
    write(folder / "psens.txt", ("v-sweep", "i0", "i1", "i2", "i3"),
          [v] + [i * (1 + s * (v - 1.8)) for i, s in zip(currents, slopes)])


def case_point(path, currents):
    write(path, ("v-sweep", "i0", "i1", "i2", "i3"), [[0.0, 1.8], *[[0.0, i] for i in currents]])


NOISE = (1e-12, 2e-12, 3e-12, 4e-12)


def case_noise(folder, currents=RUN):
    case_point(folder / "noise_op.txt", currents)
    f = np.logspace(1.05, 7.05, 61)  # 100 kHz lies between samples
    write(folder / "noise.txt", ("frequency", "n0", "n1", "n2", "n3"), [f] + [n * np.sqrt(1e5 / f) for n in NOISE])


REJECTION = (1e-2, 1e-3, 3e-3, 1e-1)


def case_psrr(folder, currents=RUN):
    case_point(folder / "psrr_op.txt", currents)
    f = np.logspace(3.03, 9.03, 61)
    write(folder / "psrr.txt", ("frequency", "a0", "a1", "a2", "a3"),
          [f] + [i * g * 1j * f / 1e6 for i, g in zip(currents, REJECTION)])


def case_stab(folder, ratio=None, currents=RUN):
    """stab.txt from a return ratio T, written as tv = ti = 2T + 1 (which the combination maps back to T)."""
    f = np.logspace(0, 8, 401)
    if ratio is None:
        ratio = poles(-0.5, (1e4, 1e6))
    t = ratio(f)
    case_point(folder / "stab_op.txt", currents)
    write(folder / "stab.txt", ("frequency", "tv", "ti"), [f, 2 * t + 1, 2 * t + 1])


def poles(gain, corners):
    return lambda f: gain / np.prod([1 + 1j * f / p for p in corners], axis=0)


def case_startup(folder, currents=RUN, bad=None, dead=(), stuck=()):
    t = np.linspace(0, 20 * US, 801)
    for state, tau in zip(measure.STATES, (1 * US, 2 * US, 0.5 * US)):
        if state in dead:
            outputs = [np.full_like(t, 1e-12) for _ in currents]
        else:
            outputs = [settle(t, 0.0, i, tau) for i in currents]
        if state == bad:
            # rings 3% at 15 us and is quiet over the last 1 us: final fine, not held over 5 us
            outputs = [o * (1 + 0.03 * np.exp(-((t - 15 * US) / (0.5 * US)) ** 2)) for o in outputs]
        fast = bypass(t, None if state in stuck else 2 * US)
        write(folder / f"su_{state}.txt", ("time", "i0", "i1", "i2", "i3", "fast"), [t, *outputs, fast])


def case_mismatch(folder, currents=(10.1e-6, 9.9e-6, 9.8e-6, 10.2e-6), ring=None, fall=7 * US, holds=2,
                  reopen=True):
    """en at 5 us, code 1 to 25 us, then hold pulses at 25 and 30 us, each with a new code 0.25 us after
    it: output k at code 3 is 1.5 (1 + k %) times its code-1 current, at code 0 0.75 (1 - k %) times.
    ring: a 3 % bump on output 2 at that time; reopen=False keeps the bypass closed after the last hold."""
    t = np.linspace(0, 35 * US, 1401)
    ven = np.where(t < 5 * US, 0.0, 1.62)
    starts = [25 * US, 30 * US][:holds]
    hold = sum((np.where((t >= start) & (t < start + 0.75 * US), 1.8, 0.0) for start in starts), np.zeros_like(t))
    three = [1.5 * i * (1 + 0.01 * k) for k, i in enumerate(currents)]
    zero = [0.75 * i * (1 - 0.01 * k) for k, i in enumerate(currents)]
    outputs = []
    for i, i3, i0 in zip(currents, three, zero):
        level = settle(t, 5 * US, i, 0.5 * US)
        for start, (before, after) in zip(starts, ((i, i3), (i3, i0))):
            level = np.where(t < start + 0.25 * US, level,
                             after + (before - after) * np.exp(-(t - start - 0.25 * US) / (0.2 * US)))
        outputs.append(level)
    if ring is not None:
        outputs[2] = outputs[2] * (1 + 0.03 * np.exp(-((t - ring) / (0.2 * US)) ** 2))
    fast = bypass(t, fall)
    for n, start in enumerate(starts):
        last = n == len(starts) - 1
        fast = np.where(t < start, fast, 1.8 if last and not reopen else bypass(t, start + 1.05 * US))
    write(folder / "mismatch.txt", ("time", "ven", "hold", "i0", "i1", "i2", "i3", "fast"),
          [t, ven, hold, *outputs, fast])


def case_brownout(folder, currents=RUN, dc=None, stop=80 * US, fall=1.2 * US):
    """Supply 1.8 V, 1.2 V from 20 to 40 us; outputs collapse in the dip and settle back with 0.2 us."""
    t = np.arange(0, stop + 1e-12, 5e-9)
    supply = np.interp(t, [0, 20 * US, 20.001 * US, 40 * US, 40.001 * US, stop], [1.8, 1.8, 1.2, 1.2, 1.8, 1.8])
    outputs = [np.where(t < 20 * US, i, np.where(t < 40 * US, 0.1 * i, settle(t, 40.0005 * US, i, 0.2 * US)))
               for i in currents]
    fast = np.where(t < 20 * US, bypass(t, 2 * US), np.where(t < 40 * US, 1.8, bypass(t, None if fall is None else 40.0005 * US + fall)))
    case_point(folder / "brownout_op.txt", currents if dc is None else dc)
    write(folder / "brownout.txt", ("time", "supply", "i0", "i1", "i2", "i3", "fast"), [t, supply, *outputs, fast])


def case_compliance(folder, currents=RUN, knee=1.2, slope=-1.0, vload=0.6):
    """Output 0 flat at its current up to knee, then changing by slope (per unit, per volt)."""
    write(folder / "compliance_op.txt", ("v-sweep", "i0", "i1", "i2", "i3", "vload"),
          [[0.0, 1.8], *[[0.0, i] for i in currents], [vload, vload]])
    v = np.linspace(0, 1.8, 361)
    i0 = currents[0] * (1 + slope * np.clip(v - knee, 0, None))
    write(folder / "compliance.txt", ("v-sweep", "i0"), [v, i0])


BENCHES = {
    "op": (case_op, "op.txt", "i2", "idd_ua"),
    "probes": (case_probes, "probes.txt", "i2", "iinj_ua"),
    "drift": (case_drift, "drift.txt", "i2", "tc_ppm"),
    "wake": (case_wake, "wake.txt", "ven", "t_wake_us"),
    "sleep": (case_sleep, "sleep.txt", "idd", "idd_na"),
    "psens": (case_psens, "psens.txt", "i2", "pct_per_v"),
    "noise": (case_noise, "noise.txt", "n2", "in_pa"),
    "psrr": (case_psrr, "psrr.txt", "a2", "psrr_db"),
    "stab": (case_stab, "stab.txt", "ti", "gain_margin_db"),
    "startup": (case_startup, "su_vss.txt", "i2", "started"),
    "mismatch": (case_mismatch, "mismatch.txt", "i2", "started"),
    "brownout": (case_brownout, "brownout.txt", "supply", "t_recover_us"),
    "compliance": (case_compliance, "compliance.txt", "i0", "compliance_v"),
    "shortlow": (case_shortlow, "shortlow_55.txt", "fast", "t_wake_us"),
}


def drop(path, name):
    rows = [line.split() for line in path.read_text().splitlines()]
    keep = [k for k, label in enumerate(rows[0]) if label != name]
    path.write_text("\n".join(" ".join(row[k] for k in keep) for row in rows) + "\n")


def spoil(path, text):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = text(lines[len(lines) // 2])
    path.write_text("\n".join(lines) + "\n")


# Every bench: running, dead, broken

@pytest.mark.parametrize("bench", BENCHES)
def test_running_prints_four_currents(bench, tmp_path):
    BENCHES[bench][0](tmp_path)
    result = run(bench, tmp_path)
    assert result.returncode == 0, result.stderr
    assert len(figures(result, "iout_ua")) == 4
    assert figures(result, BENCHES[bench][3])
    assert "guard" not in result.stdout


@pytest.mark.parametrize("bench", ["op", "probes", "drift", "wake", "psens", "noise", "psrr", "stab", "sleep",
                                   "brownout", "compliance"])
def test_dead_fails_guard(bench, tmp_path):
    BENCHES[bench][0](tmp_path, currents=DEAD)
    result = run(bench, tmp_path)
    assert result.returncode == 1, result.stderr
    assert "guard: not running" in result.stdout
    lines = result.stdout.splitlines()
    assert [line.split("=")[0].strip() for line in lines[:-1]] == ["iout_ua"] * 4
    assert lines[-1].startswith("guard: not running")


@pytest.mark.parametrize("bench", ["startup", "mismatch"])
def test_dead_does_not_start(bench, tmp_path):
    BENCHES[bench][0](tmp_path, currents=DEAD)
    result = run(bench, tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result, "started") == ([0.0] * 3 if bench == "startup" else [0.0])
    assert not figures(result, "d01_pct")


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("damage", ["missing file", "missing column", "garbled", "short line", "nan"])
def test_broken_data_fails(bench, damage, tmp_path):
    write_case, main, column, _ = BENCHES[bench]
    write_case(tmp_path)
    path = tmp_path / main
    if damage == "missing file":
        path.unlink()
    elif damage == "missing column":
        drop(path, column)
    elif damage == "garbled":
        spoil(path, lambda line: line.replace("e", "x", 1))
    elif damage == "short line":
        spoil(path, lambda line: line.rsplit(None, 1)[0])
    else:
        spoil(path, lambda line: " ".join(line.split()[:-1] + ["nan"]))
    result = run(bench, tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.strip()


# Reading

def test_reader_takes_complex_pairs_and_names(tmp_path):
    write(tmp_path / "t.txt", ("frequency", "a0", "i0"), [[1.0, 2.0], [1 + 2j, 3 - 4j], [5.0, 6.0]])
    header, data = measure.parse(tmp_path / "t.txt")
    found = measure.columns("t.txt", header, data, ("i0", "a0"))
    assert header == ["frequency", "a0", "a0", "i0"]
    assert list(found["a0"]) == [1 + 2j, 3 - 4j] and list(found["i0"]) == [5.0, 6.0]


def test_reader_skips_an_appended_runs_header(tmp_path):
    text = " v-sweep  iw\n 0.4  1e-06\n v-sweep  iw\n 0.4  3e-06\n"
    (tmp_path / "t.txt").write_text(text)
    header, data = measure.parse(tmp_path / "t.txt")
    assert header == ["v-sweep", "iw"] and list(data[:, 1]) == [1e-06, 3e-06]
    (tmp_path / "t.txt").write_text(text.replace(" v-sweep  iw\n 0.4  3e-06", " v-sweep  vg\n 0.4  3e-06"))
    with pytest.raises(measure.DataError, match="differs from the first"):
        measure.parse(tmp_path / "t.txt")


def test_committed_ngspice_layout():
    result = run("psrr", CASES / "psrr_tt")
    assert result.returncode == 0, result.stderr
    assert figures(result, "iout_ua") == pytest.approx([10.0, 10.5, 9.5, 10.0])
    assert figures(result, "psrr_db") == pytest.approx([40.0, 60.0, 20.0, 46.0206], abs=1e-3)


def test_committed_dead_op():
    result = run("op", CASES / "op_dead")
    assert result.returncode == 1 and "guard: not running" in result.stdout


def test_scale_must_be_monotonic(tmp_path):
    case_op(tmp_path)
    lines = (tmp_path / "op.txt").read_text().splitlines()
    lines[100], lines[101] = lines[101], lines[100]
    (tmp_path / "op.txt").write_text("\n".join(lines) + "\n")
    result = run("op", tmp_path)
    assert result.returncode == 2 and "monotonic" in result.stderr


def test_too_few_rows(tmp_path):
    case_op(tmp_path)
    lines = (tmp_path / "op.txt").read_text().splitlines()
    (tmp_path / "op.txt").write_text("\n".join(lines[:2]) + "\n")
    assert run("op", tmp_path).returncode == 2


def test_run_folder_from_environment(tmp_path):
    case_op(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "benches/measure.py", "op"], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode == 0 and len(figures(result, "iout_ua")) == 4


# Known answers

def test_op_means_the_last_microsecond(tmp_path):
    case_op(tmp_path)
    result = run("op", tmp_path)
    assert figures(result, "iout_ua") == pytest.approx([i / US for i in RUN], rel=1e-6)
    assert figures(result, "idd_ua") == pytest.approx([100.0], rel=1e-6)
    assert figures(result, "fast_fell_us") == pytest.approx([2.005], abs=0.01)


def test_probes_injector_mean(tmp_path):
    case_probes(tmp_path)
    assert figures(run("probes", tmp_path), "iinj_ua") == pytest.approx([0.5], rel=1e-6)


def test_drift_box_of_linear_and_parabolic(tmp_path):
    case_drift(tmp_path)
    result = run("drift", tmp_path)
    assert figures(result, "tc_ppm") == pytest.approx([50, 100, 200, 400], rel=1e-6)
    x = np.arange(-40.0, 86.0, 1.0)
    write(tmp_path / "drift.txt", ("temp-sweep", "i0", "i1", "i2", "i3"),
          [x[::-1]] + [i * (1 + 1e-6 * (x[::-1] - 27) ** 2) for i in RUN])
    assert figures(run("drift", tmp_path), "tc_ppm") == pytest.approx([1e6 * 1e-6 * 67 ** 2 / 125] * 4, rel=1e-6)


def test_drift_needs_full_range(tmp_path):
    x = np.arange(-40.0, 81.0, 1.0)
    write(tmp_path / "drift.txt", ("temp-sweep", "i0", "i1", "i2", "i3"), [x] + [np.full_like(x, i) for i in RUN])
    assert run("drift", tmp_path).returncode == 2


def test_drift_guard_holds_at_every_point(tmp_path):
    case_drift(tmp_path, slopes=(0, 0, 0, 0.01))
    result = run("drift", tmp_path)
    assert result.returncode == 1 and "at -40 C" in result.stdout


def test_wake_exponential_settling(tmp_path):
    case_wake(tmp_path)
    wake = figures(run("wake", tmp_path), "t_wake_us")
    expected = [tau * math.log(100) / US for tau in TAUS[:3]] + [TAUS[3] * math.log(5) / US]
    assert wake == pytest.approx(expected * 3, rel=2e-3)


def test_wake_counts_from_the_rising_edge(tmp_path):
    case_wake(tmp_path, edge=3.005 * US, stop=30 * US)
    assert figures(run("wake", tmp_path), "t_wake_us")[0] == pytest.approx(0.1 * math.log(100), rel=2e-3)


def test_wake_errors(tmp_path):
    case_wake(tmp_path, stop=15 * US)
    assert run("wake", tmp_path).returncode == 2
    t = np.linspace(0, 25 * US, 101)
    write(tmp_path / "wake.txt", ("time", "ven", "i0", "i1", "i2", "i3", "fast"),
          [t, 1.8 - t / t[-1] * 1.8] + [np.full_like(t, i) for i in RUN] + [np.zeros_like(t)])
    result = run("wake", tmp_path)
    assert result.returncode == 2 and "never rises" in result.stderr
    case_wake(tmp_path)
    assert run("wake", tmp_path, vdd="").returncode == 2


def test_shortlow_known_wakes(tmp_path):
    # each width's outputs 50 % high at the rising edge, decaying with its own tau: tau ln(50) each
    case_shortlow(tmp_path)
    result = run("shortlow", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = [tau * math.log(50) for tau in SHORT_TAUS for _ in range(4)]
    assert figures(result, "t_wake_us") == pytest.approx(expected, rel=2e-3)
    assert "opened 2.2 us after the edge" in result.stdout


def test_shortlow_frozen_error_never_settles(tmp_path):
    # an error held after the opening: outside 1 % to the run's end, 13 us after the rising edge
    case_shortlow(tmp_path, frozen=(0.0, 0.015, 0.0, 0.0))
    result = run("shortlow", tmp_path)
    wake = figures(result, "t_wake_us")
    count = 4 * len(SHORT_WIDTHS)
    assert [wake[k] for k in range(1, count, 4)] == pytest.approx([13.0] * len(SHORT_WIDTHS), rel=1e-3)
    assert max(wake[k] for k in range(count) if k % 4 != 1) < 3


@pytest.mark.parametrize("frozen", [(0.005, -0.008, 0.0, 0.0), (-0.008, 0.005, 0.0, 0.0)])
def test_shortlow_worst_output_either_order(frozen, tmp_path):
    # +0.5 % and -0.8 % held: the note names the larger, with its sign, whichever output carries it
    case_shortlow(tmp_path, frozen=frozen)
    notes = [line for line in run("shortlow", tmp_path).stdout.splitlines() if line.startswith("note: 40 ns")]
    assert "-0.8 % 13 us after the edge" in notes[0]


def test_shortlow_low_that_passes_nothing(tmp_path):
    # fast never rose: the bypass stayed open, which is not an opening at the edge
    case_shortlow(tmp_path, closes=False, kicks=(0, 0, 0, 0))
    result = run("shortlow", tmp_path)
    assert result.returncode == 0
    assert figures(result, "t_wake_us") == [0.0] * (4 * len(SHORT_WIDTHS))
    assert result.stdout.count("stayed open") == len(SHORT_WIDTHS)


def test_shortlow_bypass_never_opened_fails(tmp_path):
    case_shortlow(tmp_path, opens=20 * US)
    result = run("shortlow", tmp_path)
    assert result.returncode == 1
    assert "never opened" in result.stdout


def test_shortlow_errors(tmp_path):
    # a low of the wrong width, a run too short after the edge, a missing width
    case_shortlow(tmp_path, widths=(40, 55, 70, 85, 90, 150, 300, 1000))
    (tmp_path / "shortlow_90.txt").rename(tmp_path / "shortlow_100.txt")
    result = run("shortlow", tmp_path)
    assert result.returncode == 2 and "not 100 ns" in result.stderr
    case_shortlow(tmp_path, after=11.5 * US)
    assert run("shortlow", tmp_path).returncode == 2
    case_shortlow(tmp_path)
    (tmp_path / "shortlow_85.txt").unlink()
    assert run("shortlow", tmp_path).returncode == 2
    case_shortlow(tmp_path)
    assert run("shortlow", tmp_path, vdd="").returncode == 2


def test_settling_is_zero_when_always_inside():
    t = np.linspace(0, 1, 11)
    assert measure.settling(t, np.full_like(t, 10.0), 0.2, 10.0) == 0.0


def test_sleep_time_weighted_mean(tmp_path):
    case_sleep(tmp_path)
    result = run("sleep", tmp_path)
    assert figures(result, "iout_ua") == pytest.approx([i / US for i in RUN], rel=1e-6)
    assert figures(result, "idd_na") == pytest.approx([40.0], rel=1e-6)


def test_sleep_needs_two_microseconds_asleep(tmp_path):
    case_sleep(tmp_path, stop=6.5 * US)
    assert run("sleep", tmp_path).returncode == 2


def test_psens_slopes(tmp_path):
    case_psens(tmp_path)
    assert figures(run("psens", tmp_path), "pct_per_v") == pytest.approx([1, 2, 3, 4], rel=1e-6)
    case_psens(tmp_path, low=1.7)
    assert run("psens", tmp_path).returncode == 2


def test_noise_loglog_at_100k(tmp_path):
    case_noise(tmp_path)
    assert figures(run("noise", tmp_path), "in_pa") == pytest.approx([1, 2, 3, 4], rel=1e-5)


def test_psrr_of_known_magnitude(tmp_path):
    case_psrr(tmp_path)
    expected = [-20 * math.log10(g) for g in REJECTION]
    assert figures(run("psrr", tmp_path), "psrr_db") == pytest.approx(expected, abs=1e-4)


def test_stab_self_biased_dc_margin(tmp_path):
    case_stab(tmp_path)
    result = run("stab", tmp_path)
    assert figures(result, "gain_margin_db") == pytest.approx([20 * math.log10(2)], abs=1e-3)
    assert not figures(result, "pm_deg")


def test_stab_three_equal_poles(tmp_path):
    case_stab(tmp_path, poles(2.0, (1e5,) * 3))
    result = run("stab", tmp_path)
    assert figures(result, "gain_margin_db") == pytest.approx([20 * math.log10(4)], abs=0.01)
    w = math.sqrt(2 ** (2 / 3) - 1)
    assert figures(result, "pm_deg") == pytest.approx([180 - 3 * math.degrees(math.atan(w))], abs=0.05)


def shaped(phases, levels):
    """T with piecewise-linear phase (deg) and log10 |T| against log10 f."""
    def ratio(f):
        x = np.log10(f)
        phase = np.interp(x, *zip(*phases))
        return 10 ** np.interp(x, *zip(*levels)) * np.exp(1j * np.radians(phase))
    return ratio


@pytest.mark.parametrize("first, second", [(0.5, 0.1), (0.1, 0.5)])
def test_stab_worst_of_two_crossovers(first, second, tmp_path):
    phases = [(0, -90), (3, -160), (5, -200), (7, -160), (8, -150)]
    case_stab(tmp_path, shaped(phases, [(0, math.log10(first)), (4, math.log10(first)),
                                        (6, math.log10(second)), (8, math.log10(second))]))
    assert figures(run("stab", tmp_path), "gain_margin_db") == pytest.approx([20 * math.log10(2)], abs=1e-6)


@pytest.mark.parametrize("start, crossing", [(0.2, 0.5), (0.5, 0.2)])
def test_stab_worst_of_dc_and_crossover(start, crossing, tmp_path):
    phases = [(0, 179), (3, 90), (5, -90), (7, -270), (8, -300)]
    case_stab(tmp_path, shaped(phases, [(0, math.log10(start)), (1, math.log10(start)),
                                        (6, math.log10(crossing)), (8, math.log10(crossing))]))
    assert figures(run("stab", tmp_path), "gain_margin_db") == pytest.approx([20 * math.log10(2)], abs=1e-6)


def test_stab_without_crossover_is_undecided(tmp_path):
    case_stab(tmp_path, poles(2.0, (1e5,)))
    result = run("stab", tmp_path)
    assert result.returncode == 1 and "note: no phase crossover" in result.stdout
    assert not figures(result, "gain_margin_db")


def test_double_injection_recovers_the_loop(tmp_path):
    """Amplifier -A with source impedance Zs into a load Zl that it senses: T = A Zl/(Zs + Zl)."""
    f = np.logspace(0, 8, 401)
    s = 2j * np.pi * f
    gain = 4.0 / (1 + s / (2 * np.pi * 1e5)) ** 2
    source, load = 1e3, 1e3 / (1 + s * 1e3 * 2 / (2 * np.pi * 1e5 * 1e3))
    tv, ti = np.empty_like(s), np.empty_like(s)
    for k in range(len(f)):
        # 1 V in series between driver (vy) and load (vx): vx - vy = 1, vy = -A vx - Zs vx/Zl
        vx, vy = np.linalg.solve([[1, -1], [gain[k] + source / load[k], 1]], [1, 0])
        tv[k] = -vy / vx
        # 1 A into the joined node: iy (driver into node) + 1 = ix (into load)
        v = 1 / (1 / load[k] + (1 + gain[k]) / source)
        ix, iy = v / load[k], -(1 + gain[k]) * v / source
        ti[k] = -iy / ix
    loop = gain * load / (source + load)
    assert measure.return_ratio(tv, ti) == pytest.approx(loop, rel=1e-9)
    assert not np.allclose(tv, loop) and not np.allclose(ti, loop)
    case_point(tmp_path / "stab_op.txt", RUN)
    write(tmp_path / "stab.txt", ("frequency", "tv", "ti"), [f, tv, ti])
    assert figures(run("stab", tmp_path), "gain_margin_db") == pytest.approx([20 * math.log10(4)], abs=0.01)


def test_startup_all_states(tmp_path):
    case_startup(tmp_path)
    result = run("startup", tmp_path)
    assert figures(result, "started") == [1, 1, 1]
    assert figures(result, "iout_ua") == pytest.approx([i / US for i in RUN], rel=1e-6)


@pytest.mark.parametrize("bad, expected", [("vss", [1, 0, 1]), ("zero", [1, 1, 0]), ("vdd", [0, 1, 1])])
def test_startup_order_of_a_ringing_run(bad, expected, tmp_path):
    case_startup(tmp_path, bad=bad)
    result = run("startup", tmp_path)
    assert result.returncode == 0 and figures(result, "started") == expected


def test_startup_dead_run_breaks_agreement(tmp_path):
    case_startup(tmp_path, dead=("vss",))
    assert figures(run("startup", tmp_path), "started") == [0, 0, 0]


def test_mismatch_signed(tmp_path):
    case_mismatch(tmp_path)
    result = run("mismatch", tmp_path)
    assert result.returncode == 0, result.stdout
    assert figures(result, "started") == [1]
    assert figures(result, "iout_ua") == pytest.approx([10.1, 9.9, 9.8, 10.2], rel=1e-5)
    assert figures(result, "d01_pct") == pytest.approx([2.0], rel=1e-5)
    assert figures(result, "d23_pct") == pytest.approx([-4.0], rel=1e-5)
    assert figures(result, "iavg_ua") == pytest.approx([10.0], rel=1e-5)
    for k in range(4):
        assert figures(result, f"ratio3_{k}_pct") == pytest.approx([k], abs=1e-4)
    currents = (10.1, 9.9, 9.8, 10.2)
    # code 3 from the second segment, code 0 from the third: not swapped
    assert figures(result, "iout_c3_ua") == pytest.approx([1.5 * i * (1 + 0.01 * k) for k, i in enumerate(currents)], rel=1e-5)
    assert figures(result, "iout_c0_ua") == pytest.approx([0.75 * i * (1 - 0.01 * k) for k, i in enumerate(currents)], rel=1e-5)


def test_mismatch_one_hold_fails(tmp_path):
    # the code-0 segment is missing: hold rose once
    case_mismatch(tmp_path, holds=1)
    result = run("mismatch", tmp_path)
    assert result.returncode == 2 and "hold rises 1 times" in result.stderr


def test_mismatch_no_hold_column_fails(tmp_path):
    case_mismatch(tmp_path)
    drop(tmp_path / "mismatch.txt", "hold")
    assert run("mismatch", tmp_path).returncode == 2


def test_mismatch_unsettled_sample(tmp_path):
    case_mismatch(tmp_path, ring=23.5 * US)
    result = run("mismatch", tmp_path)
    assert result.returncode == 0 and figures(result, "started") == [0] and not figures(result, "d01_pct")


def test_mismatch_unsettled_code(tmp_path):
    # a bump in the code-3 segment's last 2 us: no ratio from it, and the run fails
    case_mismatch(tmp_path, ring=28.5 * US)
    result = run("mismatch", tmp_path)
    assert result.returncode == 1 and "over the last 2 us at code 3" in result.stdout
    assert figures(result, "started") == [1] and not figures(result, "ratio3_0_pct")


def test_mismatch_bypass_closed_after_hold(tmp_path):
    case_mismatch(tmp_path, reopen=False)
    result = run("mismatch", tmp_path)
    assert result.returncode == 1 and "bypass is closed at the end of the code-0 segment" in result.stdout
    assert not figures(result, "iout_c0_ua")


# ztc: square-law diodes whose mobility falls and threshold drops with temperature

def widlar_curves(folder, slopes=(10e-6, 20e-6, 30e-6)):
    v = np.linspace(0, 1.2, 241)
    for temp, slope in zip(("-40", "27", "85"), slopes):
        write(folder / f"ztc_w_{temp}.txt", ("v-sweep", "iw"), [v, slope * v])


def ztc_curves(folder, kind, order=("-40", "27", "85")):
    v = np.linspace(0, 2.6, 521)
    for temp, label in zip((-40.0, 27.0, 85.0), order):
        kelvin = temp + 273.15
        k = 100e-6 * (kelvin / 300.15) ** -1.5
        vt = 0.5 - 1e-3 * (temp - 27)
        current = np.where(v > vt, k * (v - vt) ** 2, 0.0) + 1e-12
        write(folder / f"ztc_{kind}_{label}.txt", ("v-sweep", "i" + kind), [v, current])


def vg_curve(folder, slope=-0.117e-3, bow=0.0, low=-40.0, high=85.0, step=5.0):
    """vg of the MNg array against temperature: a line of the given slope (V/K), bent by bow (V/K^2)."""
    t = np.arange(low, high + step / 2, step)
    write(folder / "ztc_g.txt", ("temp-sweep", "vg"), [t, 0.92 + slope * (t - 27) + bow * (t - 85) ** 2])


def known_ztc():
    # the -40 C and 85 C curves cross where sqrt(k(-40)) (v - vt(-40)) = sqrt(k(85)) (v - vt(85))
    a = (233.15 / 300.15) ** -0.75
    b = (358.15 / 300.15) ** -0.75
    return (a * 0.567 - b * 0.442) / (a - b)


def test_ztc_known_crossing(tmp_path):
    ztc_curves(tmp_path, "n")
    ztc_curves(tmp_path, "p")
    widlar_curves(tmp_path)
    vg_curve(tmp_path)
    result = run("ztc", tmp_path)
    assert result.returncode == 0
    assert figures(result, "vztc_n") == pytest.approx([known_ztc()], abs=2e-3)
    expected = 100e-6 * (known_ztc() - 0.5) ** 2 / 1e-6
    assert figures(result, "iztc_n_ua") == pytest.approx([expected], rel=0.01)
    # -40, 27 and 85 C in that order
    assert figures(result, "iw_at_vztc_ua") == pytest.approx([s * known_ztc() for s in (10, 20, 30)], rel=1e-3)


def test_ztc_swapped_temperatures_find_no_point(tmp_path):
    ztc_curves(tmp_path, "n", order=("85", "27", "-40"))
    ztc_curves(tmp_path, "p")
    widlar_curves(tmp_path)
    vg_curve(tmp_path)
    result = run("ztc", tmp_path)
    assert result.returncode == 1 and "no ZTC point of MNz" in result.stdout
    assert not figures(result, "vztc_n")


def test_ztc_missing_file_fails(tmp_path):
    ztc_curves(tmp_path, "n")
    result = run("ztc", tmp_path)
    assert result.returncode == 2


def test_ztc_missing_widlar_sweep_fails(tmp_path):
    ztc_curves(tmp_path, "n")
    ztc_curves(tmp_path, "p")
    assert run("ztc", tmp_path).returncode == 2


def ztc_case(folder):
    ztc_curves(folder, "n")
    ztc_curves(folder, "p")
    widlar_curves(folder)


def test_vg_slope_of_a_line(tmp_path):
    ztc_case(tmp_path)
    vg_curve(tmp_path, slope=-0.117e-3)
    result = run("ztc", tmp_path)
    # a factor of 2 or a swapped sign lies far outside 1 %
    assert result.returncode == 0
    assert figures(result, "vg_slope_mv_per_k") == pytest.approx([-0.117], rel=0.01)


def test_vg_slope_is_the_steepest_with_its_sign(tmp_path):
    ztc_case(tmp_path)
    # d vg/dT = 0.05 mV/K + 2 bow (T - 85): steepest at -40 C, where the first 5 K step gives
    # 0.05e-3 + bow (2 (-40 - 85) + 5) = 0.05e-3 - 245 bow
    bow = 2e-6
    vg_curve(tmp_path, slope=0.05e-3, bow=bow)
    result = run("ztc", tmp_path)
    assert figures(result, "vg_slope_mv_per_k") == pytest.approx([1e3 * (0.05e-3 - 245 * bow)], rel=1e-3)


def test_vg_slope_needs_the_whole_range(tmp_path):
    ztc_case(tmp_path)
    vg_curve(tmp_path, low=-20.0)
    result = run("ztc", tmp_path)
    assert result.returncode == 2 and not figures(result, "vg_slope_mv_per_k")


def test_vg_slope_missing_file_fails(tmp_path):
    ztc_case(tmp_path)
    result = run("ztc", tmp_path)
    assert result.returncode == 2 and "ztc_g.txt" in result.stderr


def test_vg_slope_garbled_file_fails(tmp_path):
    ztc_case(tmp_path)
    vg_curve(tmp_path)
    text = (tmp_path / "ztc_g.txt").read_text().splitlines()
    text[5] = text[5].replace("e-01", "e-0x")
    (tmp_path / "ztc_g.txt").write_text("\n".join(text) + "\n")
    result = run("ztc", tmp_path)
    assert result.returncode == 2 and not figures(result, "vg_slope_mv_per_k")


def test_vg_slope_dead_array_fails(tmp_path):
    ztc_case(tmp_path)
    write(tmp_path / "ztc_g.txt", ("temp-sweep", "vg"), [np.arange(-40.0, 86.0, 5.0), np.zeros(26)])
    result = run("ztc", tmp_path)
    assert result.returncode == 2 and "outside" in result.stderr


# op headroom: the tightest device of each stack

def test_op_headroom_known_answer(tmp_path):
    case_probes(tmp_path)
    result = run("probes", tmp_path)
    assert result.returncode == 0
    assert figures(result, "headroom_output_v") == pytest.approx([0.03], abs=1e-4)
    assert figures(result, "headroom_iref_v") == pytest.approx([0.1], abs=1e-4)
    assert figures(result, "headroom_corr_v") == pytest.approx([0.05], abs=1e-4)
    assert figures(result, "headroom_core_v") == pytest.approx([0.09], abs=1e-4)
    assert figures(result, "headroom_sooch_v") == pytest.approx([-0.02], abs=1e-4)


@pytest.mark.parametrize("first, second", [(0.2, 0.05), (0.05, 0.2)])
def test_op_headroom_picks_the_tighter_device_in_either_order(first, second, tmp_path):
    case_probes(tmp_path, margins={**MARGINS, "hr_mnc": first, "hr_mncc": second})
    assert figures(run("probes", tmp_path), "headroom_corr_v") == pytest.approx([0.05], abs=1e-4)


def test_op_headroom_missing_column_fails(tmp_path):
    case_probes(tmp_path, margins={name: value for name, value in MARGINS.items() if name != "hr_mnsk"})
    assert run("probes", tmp_path).returncode == 2


# The filter's bypass: when it opens, and runs that end with it still closed

def test_wake_opening_known_answer(tmp_path):
    case_wake(tmp_path, opens=1.5 * US)
    result = run("wake", tmp_path)
    assert result.returncode == 0
    assert figures(result, "t_open_us") == pytest.approx([1.505] * 3, abs=2e-3)


def test_wake_frozen_error_never_settles(tmp_path):
    """The outputs settle 1.5 % off the DC current (an error frozen by an early opening): never within 1 %."""
    case_wake(tmp_path, dc=[i * 1.015 for i in RUN])
    result = run("wake", tmp_path)
    assert result.returncode == 0
    assert all(value > 20 for value in figures(result, "t_wake_us"))


@pytest.mark.parametrize("bench, write_case", [
    ("op", lambda folder: case_op(folder, fall=None)),
    ("wake", lambda folder: case_wake(folder, opens=None)),
    ("sleep", lambda folder: case_sleep(folder, fall=None)),
    ("mismatch", lambda folder: case_mismatch(folder, fall=None)),
    ("brownout", lambda folder: case_brownout(folder, fall=None)),
    ("startup", lambda folder: case_startup(folder, stuck=("zero",))),
])
def test_ends_awake_with_the_bypass_closed_fails(bench, write_case, tmp_path):
    write_case(tmp_path)
    result = run(bench, tmp_path)
    assert result.returncode == 1
    assert "ends awake with fast = 1" in result.stdout


def test_brownout_recovery_known_answer(tmp_path):
    case_brownout(tmp_path)
    result = run("brownout", tmp_path)
    assert result.returncode == 0
    assert figures(result, "t_recover_us") == pytest.approx([0.2 * math.log(100)] * 4, rel=5e-3)
    assert figures(result, "fast_fell_us") == pytest.approx([1.205], abs=5e-3)


def test_brownout_frozen_error_never_settles(tmp_path):
    case_brownout(tmp_path, dc=[i * 0.98 for i in RUN])
    assert all(value > 20 for value in figures(run("brownout", tmp_path), "t_recover_us"))


def test_brownout_without_a_dip_fails(tmp_path):
    case_brownout(tmp_path)
    path = tmp_path / "brownout.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    rows[1:] = [row[:1] + ["1.80000000e+00"] + row[2:] for row in rows[1:]]
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    result = run("brownout", tmp_path)
    assert result.returncode == 2 and "never dips" in result.stderr


# Noise by device: ngspice's `print all` of a one-point .noise spectrum plot

def case_noise_devices(folder, devices=(("xout.xmpm_0", 3e-12), ("xwid.xmng", 4e-12)), total=5e-12, currents=RUN):
    case_point(folder / "noise_devices_op.txt", currents)
    lines = ["frequency = 1.0000000000e+05", f"onoise_spectrum = {total:.10e}", "inoise_spectrum = 1.0e-06"]
    for name, value in devices:
        stem = f"onoise.m.xdut.{name}.msky130_fd_pr__pfet_01v8"
        # the parts carry a suffix and must not count again
        lines += [f"{stem} = {value:.10e}", f"{stem}.id = {0.9 * value:.10e}", f"{stem}.1overf = {0.4 * value:.10e}"]
    (folder / "noise_devices.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_noise_devices_ranked_in_quadrature(order, tmp_path):
    case_noise_devices(tmp_path, devices=(("xout.xmpm_0", 3e-12), ("xwid.xmng", 4e-12))[::order])
    result = run("noise_devices", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result, "in_pa") == pytest.approx([5.0])
    notes = [line for line in result.stdout.splitlines() if line.startswith("note:")]
    assert notes == ["note: xwid.xmng 4.000 pA/rtHz (64.0 % of the power)",
                     "note: xout.xmpm_0 3.000 pA/rtHz (36.0 % of the power)"]


def test_noise_devices_that_do_not_add_up_fail(tmp_path):
    # 3 and 4 add to 5 in quadrature, not to 7
    case_noise_devices(tmp_path, total=7e-12)
    assert run("noise_devices", tmp_path).returncode == 2


@pytest.mark.parametrize("damage", ["missing", "garbled", "no total", "dead"])
def test_noise_devices_broken_input(damage, tmp_path):
    case_noise_devices(tmp_path, currents=DEAD if damage == "dead" else RUN)
    path = tmp_path / "noise_devices.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("e-12", "x-12", 1))
    elif damage == "no total":
        path.write_text("\n".join(line for line in path.read_text().splitlines()
                                  if not line.startswith("onoise_spectrum")) + "\n")
    result = run("noise_devices", tmp_path)
    assert result.returncode == (1 if damage == "dead" else 2)


# Output compliance

@pytest.mark.parametrize("slope", [-1.0, 1.0])
def test_compliance_knee_either_sign(slope, tmp_path):
    # 1 % of 100 %/V past a 1.2 V knee is 10 mV: 1.21 V, whether the current falls or rises
    case_compliance(tmp_path, slope=slope)
    result = run("compliance", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result, "compliance_v") == pytest.approx([1.21], abs=1e-3)
    assert figures(result, "iload_ua") == pytest.approx([10.0])


def test_compliance_counts_from_the_load_voltage(tmp_path):
    # a current that is already 5 % off below the load's voltage does not count
    case_compliance(tmp_path, knee=1.0, vload=0.6)
    path = tmp_path / "compliance.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    for row in rows[1:]:
        if float(row[0]) < 0.5:
            row[1] = f"{9.5e-6:.8e}"
    path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    assert figures(run("compliance", tmp_path), "compliance_v") == pytest.approx([1.01], abs=1e-3)


def test_compliance_flat_to_the_supply(tmp_path):
    case_compliance(tmp_path, knee=2.0)
    result = run("compliance", tmp_path)
    assert figures(result, "compliance_v") == pytest.approx([1.8])
    assert "note: within 1 % up to the end of the sweep" in result.stdout

# The distribution mirror alone: outputs against the diode

LEAF = ("i0", "i1", "i2", "i3", "idio", "fast")


def case_leaf(folder, iout=(10.1e-6, 9.95e-6, 10.0e-6, 10.02e-6), idio=10e-6, fall=10e-6, stop=40e-6):
    """Outputs and diode flat after a 1 us start, fast falling at fall; the code points and the
    compliance sweep of a leaf that matches its ladder exactly."""
    t = np.linspace(0, stop, 4001)
    start = np.clip(t / 1e-6, 0, 1)
    write(Path(folder) / "leaf_outmir.txt", ("time",) + LEAF,
          [t] + [value * start for value in iout] + [idio * start, bypass(t, fall)])
    write_codes(folder, code_rows())
    write_compliance(folder)


REFERENCE = (10.0e-6, 10.2e-6, 9.8e-6, 10.1e-6)
CODE_COLUMNS = ("c0", "c1", "c2", "c3", "i0", "i1", "i2", "i3", "idio", "idd")


def code_rows(error=lambda k, code: 0.0, idd=(69e-6,) * 5):
    """The code-1 run, then output k at code (k + r) mod 4 for r = 0..3, each output's current off its
    ideal (3 + code)/4 share by error(k, code) percent."""
    rows = [((1, 1, 1, 1), REFERENCE)]
    for r in range(4):
        codes = tuple((k + r) % 4 for k in range(4))
        rows.append((codes, tuple((3 + c) / 4 * ref * (1 + error(k, c) / 100)
                                  for k, (c, ref) in enumerate(zip(codes, REFERENCE)))))
    return [(codes, currents, supply) for (codes, currents), supply in zip(rows, idd)]


def write_codes(folder, rows):
    """One op a row, appended as ngspice's wrdata does: the header repeated, the plot's first vector as the scale."""
    lines = []
    for codes, currents, supply in rows:
        lines.append("".join(f" {name:<15}" for name in ("vs0#branch",) + CODE_COLUMNS))
        values = (currents[0],) + tuple(codes) + tuple(currents) + (10e-6, supply)
        lines.append("".join(f"{value: .10e} " for value in values))
    (Path(folder) / "leaf_outmir_codes.txt").write_text("\n".join(lines) + "\n")


def write_compliance(folder, knee=1.3, code=3, vdd=1.8):
    """Output 3 lifted from its load's 0.75 V: 15 uA flat up to knee, then 10 % less a 0.1 V; the output
    stops at the supply once the current is gone."""
    sweep = np.arange(0, 1.2001, 0.01)
    vout = np.minimum(0.75 + sweep, vdd)
    current = 15e-6 * np.clip(1 - np.clip(vout - knee, 0, None), 0, None)
    write(Path(folder) / "leaf_outmir_compliance.txt", ("v-sweep", "vout", "i3", "c3"),
          [sweep, vout, current, np.full_like(sweep, code)])


def test_leaf_known_answer(tmp_path):
    case_leaf(tmp_path)
    result = run("leaf_outmir", tmp_path)
    assert result.returncode == 0
    assert figures(result, "iout_ua") == pytest.approx([10.1, 9.95, 10.0, 10.02], rel=1e-9)
    assert figures(result, "idio_ua") == pytest.approx([10.0], rel=1e-9)
    # +1 % against the diode: a factor of 2 or the output as the reference (0.990 %) would miss
    assert figures(result, "err_pct") == pytest.approx([1.0], abs=1e-6)
    assert figures(result, "fast_fell_us") == pytest.approx([10.005], abs=0.01)


def test_leaf_errors_keep_their_sign():
    errors, worst = measure.branch_errors([10.1e-6, 9.95e-6], 10e-6)
    assert errors == pytest.approx([1.0, -0.5], abs=1e-9)
    assert worst == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("iout", [(10.05e-6, 9.9e-6, 10e-6, 10e-6), (9.9e-6, 10.05e-6, 10e-6, 10e-6),
                                  (10e-6, 10e-6, 10.05e-6, 9.9e-6), (10e-6, 10e-6, 9.9e-6, 10.05e-6)])
def test_leaf_picks_the_worst_output_in_any_order(iout, tmp_path):
    case_leaf(tmp_path, iout=iout)
    assert figures(run("leaf_outmir", tmp_path), "err_pct") == pytest.approx([1.0], abs=1e-6)
    assert measure.branch_errors(iout, 10e-6)[1] == pytest.approx(-1.0, abs=1e-9)


def test_leaf_bypass_still_closed_fails(tmp_path):
    case_leaf(tmp_path, fall=None)
    result = run("leaf_outmir", tmp_path)
    assert result.returncode == 1
    assert not figures(result, "err_pct")


def test_leaf_bypass_opening_inside_the_read_window_fails(tmp_path):
    case_leaf(tmp_path, fall=38e-6)
    assert run("leaf_outmir", tmp_path).returncode == 1


@pytest.mark.parametrize("idio", [0.0, -10e-6])
def test_leaf_dead_diode_fails(idio, tmp_path):
    case_leaf(tmp_path, idio=idio)
    assert run("leaf_outmir", tmp_path).returncode == 2


def test_leaf_missing_file_column_or_number_fails(tmp_path):
    assert run("leaf_outmir", tmp_path).returncode == 2
    t = np.linspace(0, 40e-6, 401)
    write(tmp_path / "leaf_outmir.txt", ("time", "i0", "i1", "i2", "i3", "fast"),
          [t] + [np.full_like(t, 10e-6)] * 4 + [bypass(t, 10e-6)])
    assert run("leaf_outmir", tmp_path).returncode == 2
    case_leaf(tmp_path)
    path = tmp_path / "leaf_outmir.txt"
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    fields[2] = "1.0e-05x"
    lines[200] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run("leaf_outmir", tmp_path).returncode == 2


def test_leaf_short_run_fails(tmp_path):
    case_leaf(tmp_path, fall=1e-6, stop=4e-6)
    assert run("leaf_outmir", tmp_path).returncode == 2


def leaf_ratio(k, code):
    return 0.1 * (k + 1) * (code - 1) + (0.05 if code == 1 else 0.0)


def test_leaf_code_ratios_known_answer(tmp_path):
    case_leaf(tmp_path)
    write_codes(tmp_path, code_rows(error=leaf_ratio, idd=(69.0e-6, 69.0e-6, 69.069e-6, 69.0e-6, 69.0e-6)))
    result = run("leaf_outmir", tmp_path)
    assert result.returncode == 0, result.stderr
    # code then output order; code 1 from the rotation where the others hold other codes, against the
    # all-code-1 run: a reference taken from code/4 or from the rotation's own code-1 row would miss
    expected = [leaf_ratio(k, code) for code in range(4) for k in range(4)]
    assert figures(result, "ratio_err_pct") == pytest.approx(expected, abs=1e-6)
    assert figures(result, "idd_spread_pct") == pytest.approx([0.1], abs=1e-6)
    assert figures(result, "compliance_v") == pytest.approx([1.31], abs=1e-6)
    # the branch figure keeps its meaning beside the new ones
    assert figures(result, "err_pct") == pytest.approx([1.0], abs=1e-6)


def test_leaf_compliance_within_to_the_end(tmp_path):
    case_leaf(tmp_path)
    write_compliance(tmp_path, knee=2.5)
    result = run("leaf_outmir", tmp_path)
    assert figures(result, "compliance_v") == pytest.approx([1.8])
    assert "note: within 1 % up to the end of the sweep" in result.stdout


def test_leaf_codes_missing_or_garbled_fail(tmp_path):
    case_leaf(tmp_path)
    (tmp_path / "leaf_outmir_codes.txt").unlink()
    assert run("leaf_outmir", tmp_path).returncode == 2
    # no all-code-1 reference run
    write_codes(tmp_path, code_rows()[1:])
    assert run("leaf_outmir", tmp_path).returncode == 2
    # the last rotation left out: an output never at some code
    write_codes(tmp_path, code_rows()[:4])
    assert run("leaf_outmir", tmp_path).returncode == 2
    # a sel level read back between the rails
    rows = code_rows()
    rows[2] = ((0.5,) + rows[2][0][1:], rows[2][1], rows[2][2])
    write_codes(tmp_path, rows)
    assert run("leaf_outmir", tmp_path).returncode == 2
    # a dead output in the reference run
    rows = code_rows()
    rows[0] = (rows[0][0], (0.0,) + rows[0][1][1:], rows[0][2])
    write_codes(tmp_path, rows)
    assert run("leaf_outmir", tmp_path).returncode == 2
    # a number cut short
    write_codes(tmp_path, code_rows())
    path = tmp_path / "leaf_outmir_codes.txt"
    path.write_text(path.read_text().replace("e-05", "e-0x", 1))
    assert run("leaf_outmir", tmp_path).returncode == 2


def test_leaf_compliance_missing_or_garbled_fail(tmp_path):
    case_leaf(tmp_path)
    (tmp_path / "leaf_outmir_compliance.txt").unlink()
    assert run("leaf_outmir", tmp_path).returncode == 2
    # swept at the wrong code
    write_compliance(tmp_path, code=1)
    assert run("leaf_outmir", tmp_path).returncode == 2
    # an output voltage that falls back along the sweep
    write_compliance(tmp_path)
    path = tmp_path / "leaf_outmir_compliance.txt"
    lines = path.read_text().splitlines()
    fields = lines[30].split()
    fields[1] = "0.5"
    lines[30] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run("leaf_outmir", tmp_path).returncode == 2


# leaf_ztc: the ZTC level alone, vg's steepest slope

def leaf_vg(folder, steps, low=-40.0, step=5.0, start=0.95):
    """leaf_ztc.txt from one slope (V/K) for each 5 K step of the sweep."""
    t = low + step * np.arange(len(steps) + 1)
    vg = start + np.concatenate(([0.0], np.cumsum(np.asarray(steps) * step)))
    write(Path(folder) / "leaf_ztc.txt", ("temp-sweep", "vg"), [t, vg])


def test_leaf_ztc_known_slope(tmp_path):
    leaf_vg(tmp_path, [-0.117e-3] * 25)
    result = run("leaf_ztc", tmp_path)
    # a factor of 2 or a swapped sign lies far outside 1 %
    assert result.returncode == 0
    assert figures(result, "vg_slope_mv_per_k") == pytest.approx([-0.117], rel=0.01)


@pytest.mark.parametrize("cold, hot, expected", [(-0.3e-3, 0.2e-3, -0.3), (-0.2e-3, 0.3e-3, 0.3)])
def test_leaf_ztc_steepest_step_with_its_sign_in_either_order(cold, hot, expected, tmp_path):
    leaf_vg(tmp_path, [cold] + [-0.1e-3] * 23 + [hot])
    assert figures(run("leaf_ztc", tmp_path), "vg_slope_mv_per_k") == pytest.approx([expected], rel=1e-6)


def test_leaf_ztc_short_sweep_fails(tmp_path):
    leaf_vg(tmp_path, [-0.117e-3] * 20, low=-15.0)
    result = run("leaf_ztc", tmp_path)
    assert result.returncode == 2 and not figures(result, "vg_slope_mv_per_k")


def test_leaf_ztc_missing_or_garbled_file_fails(tmp_path):
    result = run("leaf_ztc", tmp_path)
    assert result.returncode == 2 and "leaf_ztc.txt" in result.stderr
    leaf_vg(tmp_path, [-0.117e-3] * 25)
    path = tmp_path / "leaf_ztc.txt"
    lines = path.read_text().splitlines()
    lines[6] = lines[6].replace("e-01", "e-0x")
    path.write_text("\n".join(lines) + "\n")
    result = run("leaf_ztc", tmp_path)
    assert result.returncode == 2 and not figures(result, "vg_slope_mv_per_k")


def test_leaf_ztc_dead_array_fails(tmp_path):
    leaf_vg(tmp_path, [0.0] * 25, start=0.0)
    result = run("leaf_ztc", tmp_path)
    assert result.returncode == 2 and "outside" in result.stderr

# The correction stage alone: its iref sink against the running macro

CORR = ("isink", "viref", "vpc", "vnd")


def case_corr(folder, isink=10.1e-6, viref=0.54, vpc=0.73, vnd=0.71):
    """One operating point as ngspice writes it after op (the first column is a branch current)."""
    write(Path(folder) / "leaf_corr.txt", ("vsi#branch",) + CORR, [[isink], [isink], [viref], [vpc], [vnd]])


def test_corr_known_answer(tmp_path):
    case_corr(tmp_path)
    result = run("leaf_corr", tmp_path, iref="10e-6")
    assert result.returncode == 0
    assert figures(result, "isink_ua") == pytest.approx([10.1], rel=1e-9)
    assert figures(result, "irun_ua") == pytest.approx([10.0], rel=1e-9)
    # +1 % against the running value: a factor of 2, or the sink as the reference (0.990 %), would miss
    assert figures(result, "err_pct") == pytest.approx([1.0], abs=1e-6)
    assert "+1.000 %" in result.stdout


@pytest.mark.parametrize("isink, irun, signed", [(9.9e-6, 10e-6, -1.0), (10e-6, 9.9e-6, 1.0101)])
def test_corr_error_keeps_its_sign_in_both_orders(isink, irun, signed, tmp_path):
    assert measure.sink_error(isink, irun) == pytest.approx(signed, abs=1e-4)
    case_corr(tmp_path, isink=isink)
    result = run("leaf_corr", tmp_path, iref=repr(irun))
    assert figures(result, "err_pct") == pytest.approx([abs(signed)], abs=1e-4)


@pytest.mark.parametrize("isink", [0.0, -10e-6])
def test_corr_dead_or_reversed_sink_fails(isink, tmp_path):
    case_corr(tmp_path, isink=isink)
    assert run("leaf_corr", tmp_path, iref="10e-6").returncode == 2


def test_corr_node_outside_the_supply_fails(tmp_path):
    case_corr(tmp_path, vnd=2.5)
    assert run("leaf_corr", tmp_path, iref="10e-6").returncode == 2


@pytest.mark.parametrize("irun", ["", "ten", "10", "nan", "-10e-6"])
def test_corr_missing_or_garbled_running_value_fails(irun, tmp_path):
    case_corr(tmp_path)
    more = {"iref": irun} if irun else {}
    assert run("leaf_corr", tmp_path, **more).returncode == 2


def test_corr_missing_file_column_or_number_fails(tmp_path):
    assert run("leaf_corr", tmp_path, iref="10e-6").returncode == 2
    write(tmp_path / "leaf_corr.txt", ("vsi#branch", "isink", "viref", "vpc"), [[10e-6], [10e-6], [0.54], [0.73]])
    assert run("leaf_corr", tmp_path, iref="10e-6").returncode == 2
    case_corr(tmp_path)
    path = tmp_path / "leaf_corr.txt"
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[1] = "1.0e-05x"
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run("leaf_corr", tmp_path, iref="10e-6").returncode == 2

# The loop alone: its supply current against its value in the running macro


def case_loop(folder, idd=12.0e-6, stop=20e-6, ring=0.0):
    """The loop's supply current, started by a pull at 0.3 us, then flat; ring adds a decaying wobble."""
    t = np.linspace(0, stop, 2001)
    start = np.clip((t - 0.3e-6) / 1e-6, 0, 1)
    wobble = ring * np.sin(2 * np.pi * t / 1e-6) * np.exp(-t / 50e-6)
    # a 0.2 % tilt over the last 2 us tells the mean from the last sample
    tilt = 0.002 * np.clip(t - (stop - 1e-6), -1e-6, 1e-6) / 1e-6
    write(Path(folder) / "leaf_widlar.txt", ("time", "idd", "vbp", "v1"),
          [t, idd * (start + wobble + tilt), np.full_like(t, 0.74), np.full_like(t, 0.59)])


def run_loop(folder, irun="11.9e-6"):
    return run("leaf_widlar", folder, iloop=irun)


@pytest.mark.parametrize("idd, error", [(12.0e-6, 0.840336), (11.8e-6, -0.840336)])
def test_loop_known_answer_keeps_its_sign(idd, error, tmp_path):
    case_loop(tmp_path, idd=idd)
    result = run_loop(tmp_path)
    assert result.returncode == 0
    # the mean of the last 2 us, not the last sample (0.2 % above)
    assert figures(result, "idd_ua") == pytest.approx([idd / 1e-6], rel=1e-6)
    assert figures(result, "irun_ua") == pytest.approx([11.9], rel=1e-9)
    assert figures(result, "started") == [1]
    # against the macro's value: a factor of 2, the leaf as the reference (0.833 %) or a swapped sign miss
    assert figures(result, "err_pct") == pytest.approx([error], abs=1e-4)


def test_loop_dead_or_runaway_fails(tmp_path):
    for idd in (1e-12, 30e-6):
        case_loop(tmp_path, idd=idd)
        result = run_loop(tmp_path)
        assert result.returncode == 1
        assert figures(result, "started") == [0]
        assert not figures(result, "err_pct")


def test_loop_still_moving_fails(tmp_path):
    case_loop(tmp_path, ring=0.05)
    result = run_loop(tmp_path)
    assert result.returncode == 1
    assert not figures(result, "err_pct")


@pytest.mark.parametrize("irun", ["", "11.9x", "0", "-11.9", "nan"])
def test_loop_needs_the_running_current(irun, tmp_path):
    case_loop(tmp_path)
    assert run_loop(tmp_path, irun=irun).returncode == 2


def test_loop_missing_file_column_or_number_fails(tmp_path):
    assert run_loop(tmp_path).returncode == 2
    t = np.linspace(0, 20e-6, 401)
    write(tmp_path / "leaf_widlar.txt", ("time", "vbp"), [t, np.full_like(t, 0.74)])
    assert run_loop(tmp_path).returncode == 2
    case_loop(tmp_path)
    path = tmp_path / "leaf_widlar.txt"
    lines = path.read_text().splitlines()
    fields = lines[1500].split()
    fields[1] = "1.2e-05x"
    lines[1500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run_loop(tmp_path).returncode == 2


def test_loop_short_run_fails(tmp_path):
    case_loop(tmp_path, stop=4e-6)
    assert run_loop(tmp_path).returncode == 2


# leaf_enbuf: the enable buffer alone, the wake edge's delay, the low pulse and the sleep edge

def ramp(t, centre, width, rising):
    """0 to 1 (or 1 to 0) linearly over width, centred at centre."""
    up = np.clip((t - centre) / width + 0.5, 0, 1)
    return up if rising else 1 - up


def case_enbuf(folder, t_ena=3e-9, t_enb=0.7e-9, fall_a=30e-9, fall_b=28e-9, bump=0.05, vdd=1.8,
               awake=True, asleep=True, stop=300e-9):
    """ven: 1 ns edges centred at 5.5 ns (wake), 60.5 and 70.5 ns (the 10 ns low pulse) and 150.5 ns
    (sleep). ena and enb: 0.2 ns ramps at their wake delays, a triangular bump of bump x vdd on enb
    over 65..75 ns, then 2 ns ramps at their fall delays after 150.5 ns."""
    t = np.linspace(0, stop, 30001)
    ven = vdd * (ramp(t, 5.5e-9, 1e-9, True) - ramp(t, 60.5e-9, 1e-9, True) + ramp(t, 70.5e-9, 1e-9, True)
                 - ramp(t, 150.5e-9, 1e-9, True))
    ena = vdd * (ramp(t, 5.5e-9 + t_ena, 0.2e-9, True) - ramp(t, 150.5e-9 + fall_a, 2e-9, True))
    enb = vdd * (ramp(t, 5.5e-9 + t_enb, 0.2e-9, False) + ramp(t, 150.5e-9 + fall_b, 2e-9, True))
    enb += bump * vdd * np.clip(1 - np.abs(t - 70e-9) / 5e-9, 0, 1)
    if not awake:
        ena = np.where(t < 100e-9, np.minimum(ena, 0.8 * vdd), ena)
    if not asleep:
        ena = np.where(t > 150e-9, np.maximum(ena, 0.2 * vdd), ena)
    write(Path(folder) / "leaf_enbuf.txt", ("time", "ven", "ena", "enb"), [t, ven, ena, enb])


def test_enbuf_known_figures(tmp_path):
    case_enbuf(tmp_path)
    result = run("leaf_enbuf", tmp_path)
    assert result.returncode == 0
    # from the driver's edge at vdd/2: a factor of 2, the other edge or the wrong level would miss
    assert figures(result, "t_ena_ns") == pytest.approx([3.0], abs=0.01)
    assert figures(result, "t_enb_ns") == pytest.approx([0.7], abs=0.01)
    assert figures(result, "delay_ns") == pytest.approx([3.0], abs=0.01)
    assert figures(result, "pulse_ns") == pytest.approx([10.0], abs=0.01)
    assert figures(result, "glitch_dev_pct") == pytest.approx([5.0], abs=0.01)
    assert figures(result, "fall_delay_ns") == pytest.approx([30.0], abs=0.01)
    # ena's 2 ns ramp passes 10 % of vdd 0.8 ns after its middle
    assert figures(result, "sleep_ns") == pytest.approx([30.8], abs=0.01)


@pytest.mark.parametrize("t_ena, t_enb, fall_a, fall_b", [(3e-9, 0.7e-9, 30e-9, 28e-9), (0.7e-9, 3e-9, 28e-9, 30e-9)])
def test_enbuf_later_output_in_either_order(t_ena, t_enb, fall_a, fall_b, tmp_path):
    case_enbuf(tmp_path, t_ena=t_ena, t_enb=t_enb, fall_a=fall_a, fall_b=fall_b)
    result = run("leaf_enbuf", tmp_path)
    assert figures(result, "delay_ns") == pytest.approx([3.0], abs=0.01)
    assert figures(result, "fall_delay_ns") == pytest.approx([30.0], abs=0.01)
    assert figures(result, "sleep_ns") == pytest.approx([30.8], abs=0.01)


def test_enbuf_reads_its_own_supply(tmp_path):
    case_enbuf(tmp_path, vdd=1.62)
    result = run("leaf_enbuf", tmp_path, vdd="1.62")
    assert figures(result, "delay_ns") == pytest.approx([3.0], abs=0.01)
    assert figures(result, "glitch_dev_pct") == pytest.approx([5.0], abs=0.01)


def test_enbuf_pulse_passed_through_reads_as_a_full_move(tmp_path):
    # no deglitch: ena falls and recovers with the pulse
    case_enbuf(tmp_path, bump=0.0, fall_a=2e-9, fall_b=1e-9)
    path = tmp_path / "leaf_enbuf.txt"
    header, data = measure.parse(str(path))
    t = data[:, 0]
    ena = data[:, 2] * (1 - ramp(t, 62e-9, 0.2e-9, True) + ramp(t, 72e-9, 0.2e-9, True))
    write(path, ("time", "ven", "ena", "enb"), [t, data[:, 1], ena, data[:, 3]])
    result = run("leaf_enbuf", tmp_path)
    assert result.returncode == 0
    assert figures(result, "glitch_dev_pct") == pytest.approx([100.0], abs=0.01)
    assert figures(result, "fall_delay_ns") == pytest.approx([2.0], abs=0.01)


def test_enbuf_output_short_of_its_level_fails(tmp_path):
    case_enbuf(tmp_path, awake=False)
    result = run("leaf_enbuf", tmp_path)
    assert result.returncode == 1
    assert not figures(result, "delay_ns")


def test_enbuf_not_asleep_by_the_end_fails(tmp_path):
    case_enbuf(tmp_path, asleep=False)
    result = run("leaf_enbuf", tmp_path)
    assert result.returncode == 1
    assert figures(result, "delay_ns") == pytest.approx([3.0], abs=0.01)
    assert not figures(result, "sleep_ns") and not figures(result, "fall_delay_ns")


def test_enbuf_awake_before_the_edge_fails(tmp_path):
    # ena and enb swapped: the buffer reads awake before en rises
    case_enbuf(tmp_path)
    path = tmp_path / "leaf_enbuf.txt"
    header, data = measure.parse(str(path))
    write(path, ("time", "ven", "ena", "enb"), [data[:, 0], data[:, 1], data[:, 3], data[:, 2]])
    assert run("leaf_enbuf", tmp_path).returncode == 2


def test_enbuf_other_en_sequence_fails(tmp_path):
    # the wake edge alone, as the bench once ran: no pulse and no sleep edge to judge
    t = np.linspace(0, 60e-9, 601)
    ven = 1.8 * np.clip((t - 5e-9) / 1e-9, 0, 1)
    write(tmp_path / "leaf_enbuf.txt", ("time", "ven", "ena", "enb"), [t, ven, ven, 1.8 - ven])
    result = run("leaf_enbuf", tmp_path)
    assert result.returncode == 2 and "crosses 1 times" in result.stderr


def test_enbuf_missing_or_garbled_input_fails(tmp_path):
    result = run("leaf_enbuf", tmp_path)
    assert result.returncode == 2 and "leaf_enbuf.txt" in result.stderr
    t = np.linspace(0, 60e-9, 601)
    write(tmp_path / "leaf_enbuf.txt", ("time", "ena", "enb"), [t, t, t])
    assert run("leaf_enbuf", tmp_path).returncode == 2
    write(tmp_path / "leaf_enbuf.txt", ("time", "ven", "ena", "enb"), [t, np.zeros_like(t), t, t])
    assert run("leaf_enbuf", tmp_path).returncode == 2
    case_enbuf(tmp_path)
    path = tmp_path / "leaf_enbuf.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run("leaf_enbuf", tmp_path).returncode == 2

# leaf_inbuf: the input buffers alone, each input's delay and the supply current

INBUF = ("holdi", "sel0_0", "sel0_1", "sel1_0", "sel1_1", "sel2_0", "sel2_1", "sel3_0", "sel3_1")


def case_inbuf(folder, vdd=1.8, drop=0.36, short=None, edges=2):
    """vin: 0 to vdd - drop with 1 ns edges from 5 and 55 ns (middles 5.5 and 55.5 ns), to 105 ns.
    Output k: 0.2 ns ramps (1 + 0.1 k) ns after the rising middle and (1.5 + 0.1 k) ns after the falling
    one, so its delay is (1.5 + 0.1 k) ns. idd: 0.5 nA high, 0.1 nA low, 10 uA in the ns after each
    driver edge starts. short names an output that stops at 80 % of vdd."""
    t = np.linspace(0, 105e-9, 10501)
    vin = (vdd - drop) * (ramp(t, 5.5e-9, 1e-9, True) - ramp(t, 55.5e-9, 1e-9, True))
    if edges == 4:
        vin += (vdd - drop) * (ramp(t, 80.5e-9, 1e-9, True) - ramp(t, 90.5e-9, 1e-9, True))
    outputs = []
    for k, name in enumerate(INBUF):
        out = vdd * (ramp(t, 5.5e-9 + (1 + 0.1 * k) * 1e-9, 0.2e-9, True)
                     - ramp(t, 55.5e-9 + (1.5 + 0.1 * k) * 1e-9, 0.2e-9, True))
        if name == short:
            out = np.minimum(out, 0.8 * vdd)
        outputs.append(out)
    idd = np.where((t > 6e-9) & (t < 55e-9), 0.5e-9, 0.1e-9)
    idd = np.where(((t >= 5e-9) & (t < 6e-9)) | ((t >= 55e-9) & (t < 56e-9)), 10e-6, idd)
    write(Path(folder) / "leaf_inbuf.txt", ("time", "vin") + INBUF + ("idd",), [t, vin] + outputs + [idd])


def test_inbuf_known_figures(tmp_path):
    case_inbuf(tmp_path)
    result = run("leaf_inbuf", tmp_path)
    assert result.returncode == 0
    # the later edge of each, in port order; the input's middle, not vdd/2, starts each delay
    assert figures(result, "delay_ns") == pytest.approx([1.5 + 0.1 * k for k in range(9)], abs=0.01)
    # the edges' own current stays outside both windows
    assert figures(result, "idd_na") == pytest.approx([0.5], abs=0.001)
    assert figures(result, "idd_low_na") == pytest.approx([0.1], abs=0.001)


def test_inbuf_reads_its_own_supply(tmp_path):
    case_inbuf(tmp_path, vdd=1.62)
    result = run("leaf_inbuf", tmp_path, vdd="1.62")
    assert figures(result, "delay_ns") == pytest.approx([1.5 + 0.1 * k for k in range(9)], abs=0.01)


def test_inbuf_output_short_of_its_level_fails(tmp_path):
    case_inbuf(tmp_path, short="sel2_1")
    result = run("leaf_inbuf", tmp_path)
    assert result.returncode == 1
    assert "sel2_1" in result.stdout
    assert len(figures(result, "delay_ns")) == 8


def test_inbuf_output_high_before_the_edge_fails(tmp_path):
    case_inbuf(tmp_path)
    path = tmp_path / "leaf_inbuf.txt"
    header, data = measure.parse(str(path))
    data[:, 3] = 1.8 - data[:, 3]
    write(path, ("time", "vin") + INBUF + ("idd",), list(data.T))
    assert run("leaf_inbuf", tmp_path).returncode == 2


def test_inbuf_other_input_sequence_fails(tmp_path):
    case_inbuf(tmp_path, edges=4)
    result = run("leaf_inbuf", tmp_path)
    assert result.returncode == 2 and "4 times" in result.stderr


def test_inbuf_missing_input_fails(tmp_path):
    result = run("leaf_inbuf", tmp_path)
    assert result.returncode == 2 and "leaf_inbuf.txt" in result.stderr
    t = np.linspace(0, 105e-9, 1051)
    write(tmp_path / "leaf_inbuf.txt", ("time", "vin", "holdi", "idd"), [t, t, t, t])
    assert run("leaf_inbuf", tmp_path).returncode == 2

# The cascode bias alone: vcp after a wake against its value in the running macro


def case_cascode(folder, vcp=0.425, stop=30e-6, ring=0.0, iinj=2e-13):
    """vcp from vdd in sleep, down after the wake at 1 us; ring adds a slow wobble that never settles."""
    t = np.linspace(0, stop, 3001)
    wake = np.exp(-np.clip(t - 1e-6, 0, None) / 0.5e-6)
    wobble = ring * np.sin(2 * np.pi * t / 2e-6)
    # a tilt of +-0.1 mV over the last 1 us: its mean there is zero, the last sample 0.1 mV high
    tilt = 0.1e-3 * np.clip(t - (stop - 0.5e-6), -0.5e-6, 0.5e-6) / 0.5e-6
    write(Path(folder) / "leaf_casbias.txt", ("time", "vcp", "iinj"),
          [t, vcp + (1.8 - vcp) * wake + wobble + tilt, np.full_like(t, iinj)])


@pytest.mark.parametrize("vcp, error", [(0.425, 5.0), (0.415, -5.0)])
def test_cascode_known_answer_keeps_its_sign(vcp, error, tmp_path):
    case_cascode(tmp_path, vcp=vcp)
    result = run("leaf_casbias", tmp_path, vcp="0.42")
    assert result.returncode == 0
    # the mean of the last 1 us, not the last sample (0.1 mV high)
    assert figures(result, "vcp_v") == pytest.approx([vcp], abs=1e-6)
    assert figures(result, "vcp_run_v") == pytest.approx([0.42], abs=1e-9)
    # in mV, leaf minus macro: a factor of 2, volts for millivolts or a swapped sign all miss
    assert figures(result, "dvcp_mv") == pytest.approx([error], abs=1e-3)
    assert "injector current after start 2e-07 uA" in result.stdout


def test_cascode_unsettled_vcp_fails(tmp_path):
    case_cascode(tmp_path, ring=2e-3)
    result = run("leaf_casbias", tmp_path, vcp="0.42")
    assert result.returncode == 1
    assert not figures(result, "dvcp_mv")


@pytest.mark.parametrize("vrun", ["", "low", "nan", "0", "-0.4", "1.9"])
def test_cascode_missing_or_garbled_running_value_fails(vrun, tmp_path):
    case_cascode(tmp_path)
    more = {"vcp": vrun} if vrun else {}
    assert run("leaf_casbias", tmp_path, **more).returncode == 2


def test_cascode_missing_file_column_number_or_short_run_fails(tmp_path):
    assert run("leaf_casbias", tmp_path, vcp="0.42").returncode == 2
    t = np.linspace(0, 30e-6, 301)
    write(tmp_path / "leaf_casbias.txt", ("time", "vcp"), [t, np.full_like(t, 0.42)])
    assert run("leaf_casbias", tmp_path, vcp="0.42").returncode == 2
    case_cascode(tmp_path)
    path = tmp_path / "leaf_casbias.txt"
    lines = path.read_text().splitlines()
    fields = lines[2000].split()
    fields[1] = "4.2e-01x"
    lines[2000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run("leaf_casbias", tmp_path, vcp="0.42").returncode == 2
    case_cascode(tmp_path, stop=4e-6)
    assert run("leaf_casbias", tmp_path, vcp="0.42").returncode == 2


# The bypass hold alone: window entry to the bypass opening after a wake, then a hold pulse

def hold_trace(t, rise=5e-6, fall=6e-6, vdd=1.8):
    """hold: one pulse, up at rise and down at fall (1 ns edges, through vdd/2 at each)."""
    return vdd * (np.clip((t - rise) / 1e-9 + 0.5, 0, 1) - np.clip((t - fall) / 1e-9 + 0.5, 0, 1))


def case_settle(folder, entries=(1.45e-6,), leaves=(), fall=2.95e-6, vdd=1.8, stop=8e-6,
                closes=20e-9, reopen=0.3e-6, restart=2.4e-6, edb_at_wake=True):
    """ena up at 1 us; inw up at each entry and down at each leave (10 ns edges); fast down at fall;
    edb high from the start (low before 1 us where edb_at_wake is false) and down at restart (20 ns
    edge, None: never); hold up from 5 to 6 us, fast up again closes after hold's rise (2 ns edge,
    None: never) and down reopen after hold's fall (10 ns edge, None: never; negative: before hold
    falls)."""
    t = np.linspace(0, stop, 8001)
    ena = vdd * np.clip((t - 1e-6) / 1e-9 + 0.5, 0, 1)
    inw = np.zeros_like(t)
    for edge in entries:
        inw += vdd * np.clip((t - edge) / 10e-9 + 0.5, 0, 1)
    for edge in leaves:
        inw -= vdd * np.clip((t - edge) / 10e-9 + 0.5, 0, 1)
    fast = bypass(t, fall, vdd)
    if closes is not None:
        down = np.inf if reopen is None else 6e-6 + reopen
        under = vdd * np.clip((t - 5e-6 - closes) / 2e-9, 0, 1) * np.clip(1 - (t - down) / 10e-9, 0, 1)
        fast = np.maximum(fast, under)
    edb = np.full_like(t, vdd) if restart is None else vdd * np.clip(1 - (t - restart) / 20e-9 - 0.5, 0, 1)
    if not edb_at_wake:
        edb = np.where(t < 1.2e-6, 0.0, edb)
    write(Path(folder) / "leaf_settle.txt", ("time", "ena", "inw", "fast", "tim", "hold", "edb"),
          [t, ena, inw, fast, np.zeros_like(t), hold_trace(t, vdd=vdd), edb])


def test_settle_known_delay(tmp_path):
    case_settle(tmp_path)
    result = run("leaf_settle", tmp_path)
    assert result.returncode == 0
    # each through vdd/2, counted from ena's rise; a factor of 2 or a swapped sign would miss
    assert figures(result, "t_entry_us") == pytest.approx([0.45], abs=0.002)
    assert figures(result, "t_open_us") == pytest.approx([1.955], abs=0.002)
    assert figures(result, "delay_us") == pytest.approx([1.505], abs=0.002)
    # edb through vdd/2 at 2.4 us, 1.4 us after the wake
    assert figures(result, "t_restart_us") == pytest.approx([1.4], abs=0.002)
    # the hold pulse: fast through vdd/2 1 ns into its 2 ns edge, and 5 ns into its 10 ns fall
    assert figures(result, "hold_closes") == [1]
    assert figures(result, "hold_rise_ns") == pytest.approx([21.0], abs=0.5)
    assert figures(result, "hold_delay_us") == pytest.approx([0.305], abs=0.002)


@pytest.mark.parametrize("entries, leaves", [((1.2e-6, 1.6e-6), (1.4e-6,)), ((1.6e-6, 2.0e-6), (1.8e-6,))])
def test_settle_counts_from_the_last_entry(entries, leaves, tmp_path):
    # the window entered, left and entered again: the delay runs from the later entry
    case_settle(tmp_path, entries=entries, leaves=leaves)
    result = run("leaf_settle", tmp_path)
    assert figures(result, "delay_us") == pytest.approx([2.955 - entries[-1] * 1e6], abs=0.002)


def test_settle_reads_its_own_supply(tmp_path):
    case_settle(tmp_path, vdd=1.62)
    result = run("leaf_settle", tmp_path, vdd="1.62")
    assert figures(result, "delay_us") == pytest.approx([1.505], abs=0.002)
    assert figures(result, "hold_delay_us") == pytest.approx([0.305], abs=0.002)


def test_settle_bypass_never_opened_fails(tmp_path):
    case_settle(tmp_path, fall=None)
    result = run("leaf_settle", tmp_path)
    assert result.returncode == 1
    assert not figures(result, "delay_us")
    assert not figures(result, "hold_delay_us")


@pytest.mark.parametrize("restart", [1.9e-6, 3.3e-6])
def test_settle_restart_delay_known(restart, tmp_path):
    # shorter or longer than the window's delay: read from the wake, whichever opens the bypass
    case_settle(tmp_path, restart=restart)
    assert figures(run("leaf_settle", tmp_path), "t_restart_us") == pytest.approx([restart * 1e6 - 1.0], abs=0.002)


def test_settle_restart_delay_that_never_ends_fails(tmp_path):
    case_settle(tmp_path, restart=None)
    result = run("leaf_settle", tmp_path)
    assert result.returncode == 1
    assert not figures(result, "t_restart_us")
    assert figures(result, "delay_us") == pytest.approx([1.505], abs=0.002)


def test_settle_restart_delay_low_at_the_wake_fails(tmp_path):
    # edb low at the wake: the delay did not restart, no figure can be read
    case_settle(tmp_path, edb_at_wake=False)
    assert run("leaf_settle", tmp_path).returncode == 2


def test_settle_opening_without_entry_fails(tmp_path):
    case_settle(tmp_path, entries=())
    assert run("leaf_settle", tmp_path).returncode == 2


@pytest.mark.parametrize("reopen", [0.3e-6, -0.5e-6])
def test_settle_hold_that_does_not_close_fails(reopen, tmp_path):
    # fast never rises under hold, or rises and falls again while hold is still high
    case_settle(tmp_path, closes=None if reopen > 0 else 20e-9, reopen=reopen)
    result = run("leaf_settle", tmp_path)
    assert result.returncode == 1
    assert figures(result, "hold_closes") == [0]
    assert not figures(result, "hold_delay_us")
    # the wake's figure stands on its own
    assert figures(result, "delay_us") == pytest.approx([1.505], abs=0.002)


def test_settle_bypass_never_opened_after_hold_fails(tmp_path):
    case_settle(tmp_path, reopen=None)
    result = run("leaf_settle", tmp_path)
    assert result.returncode == 1
    assert figures(result, "hold_closes") == [1]
    assert not figures(result, "hold_delay_us")


def test_settle_missing_or_garbled_input_fails(tmp_path):
    result = run("leaf_settle", tmp_path)
    assert result.returncode == 2 and "leaf_settle.txt" in result.stderr
    t = np.linspace(0, 8e-6, 801)
    write(tmp_path / "leaf_settle.txt", ("time", "ena", "fast"), [t, t, t])
    assert run("leaf_settle", tmp_path).returncode == 2
    # ena never rises
    write(tmp_path / "leaf_settle.txt", ("time", "ena", "inw", "fast", "hold"),
          [t, np.zeros_like(t), np.zeros_like(t), bypass(t, 3e-6), hold_trace(t)])
    assert run("leaf_settle", tmp_path).returncode == 2
    # awake before the wake: fast already low
    write(tmp_path / "leaf_settle.txt", ("time", "ena", "inw", "fast", "hold"),
          [t, 1.8 * (t > 1e-6), np.zeros_like(t), np.zeros_like(t), hold_trace(t)])
    assert run("leaf_settle", tmp_path).returncode == 2
    # no hold column, hold never rises, hold never falls, hold high from the start
    wake = (t, 1.8 * (t > 1e-6), 1.8 * (t > 1.5e-6), bypass(t, 3e-6))
    write(tmp_path / "leaf_settle.txt", ("time", "ena", "inw", "fast"), wake)
    assert run("leaf_settle", tmp_path).returncode == 2
    for hold in (np.zeros_like(t), 1.8 * (t > 5e-6), hold_trace(t, rise=0.5e-6), 1.8 - hold_trace(t)):
        write(tmp_path / "leaf_settle.txt", ("time", "ena", "inw", "fast", "hold"), wake + (hold,))
        result = run("leaf_settle", tmp_path)
        assert result.returncode == 2 and "hold" in result.stderr
    case_settle(tmp_path)
    path = tmp_path / "leaf_settle.txt"
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run("leaf_settle", tmp_path).returncode == 2


# Transmit mode and supply rejection through the band

def case_ratio(folder, currents=RUN, errors=(0.0, 0.0, 0.0, 0.0), idd=(120e-6, 121e-6)):
    """Every output at each code: (3 + code)/4 of its code-1 current, code 3 off by errors[k] percent."""
    for code in range(4):
        factor = (3 + code) / 4 * (1 + (0.01 * np.array(errors) if code == 3 else np.zeros(4)))
        supply_current = {0: idd[0], 3: idd[1]}.get(code, 120e-6)
        write(folder / f"ratio_{code}.txt", ("v-sweep", "i0", "i1", "i2", "i3", "idd"),
              [[0.0, 1.8], *[[0.0, f * i] for f, i in zip(factor, currents)], [0.0, supply_current]])


def test_ratio_known_errors(tmp_path):
    case_ratio(tmp_path, errors=(0.5, -0.8, 0.0, 2.0))
    result = run("ratio", tmp_path)
    assert result.returncode == 0
    errors = figures(result, "error_pct")
    assert errors[:8] == pytest.approx([0.0] * 8, abs=1e-6)
    assert errors[8:] == pytest.approx([0.5, -0.8, 0.0, 2.0], abs=1e-6)
    assert figures(result, "idd_ua") == pytest.approx([120.0, 121.0], rel=1e-6)
    assert figures(result, "iout_ua")[:4] == pytest.approx([0.75 * i / US for i in RUN], rel=1e-6)


def test_ratio_guard_scales_with_the_code(tmp_path):
    # 16 uA at code 3 is 1.5 x 10.67: inside the code-3 band, but outside 5..20 only at code 3 x 1.34
    case_ratio(tmp_path, currents=(13.4e-6, 10e-6, 10e-6, 10e-6))
    result = run("ratio", tmp_path)
    assert result.returncode == 0 and max(figures(result, "iout_ua")) == pytest.approx(20.1, rel=1e-6)
    case_ratio(tmp_path, currents=(DEAD[0], 10e-6, 10e-6, 10e-6))
    result = run("ratio", tmp_path)
    assert result.returncode == 1 and "guard" in result.stdout and not figures(result, "error_pct")


def test_ratio_missing_code_fails(tmp_path):
    case_ratio(tmp_path)
    (tmp_path / "ratio_2.txt").unlink()
    assert run("ratio", tmp_path).returncode == 2


def case_glitch(folder, width=10e-9, dips=(0.0, 0.01, 0.0, -0.03)):
    """Awake 2 us, en's driver low for width, output k dips by dips[k] for 0.2 us after the pulse."""
    t = np.sort(np.concatenate((np.linspace(0, 6 * US, 601), 2 * US + np.linspace(0, 0.3 * US, 301))))
    ven = 1.8 * np.clip(np.abs(t - (2 * US + width / 2)) / 1e-9 - width / 2e-9 + 0.5, 0, 1)
    bump = np.where((t > 2 * US) & (t < 2.2 * US), 1.0, 0.0)
    outputs = [i * (1 + d * bump) for i, d in zip(RUN, dips)]
    write(folder / "glitch.txt", ("time", "ven", "i0", "i1", "i2", "i3", "fast"), [t, ven, *outputs, np.zeros_like(t)])


def test_glitch_known_excursions(tmp_path):
    case_glitch(tmp_path)
    result = run("glitch", tmp_path)
    assert result.returncode == 0
    assert figures(result, "dev_pct") == pytest.approx([0.0, 1.0, 0.0, 3.0], abs=1e-6)


def test_glitch_wrong_pulse_fails(tmp_path):
    case_glitch(tmp_path, width=20e-9)
    result = run("glitch", tmp_path)
    assert result.returncode == 2 and "not 10 ns" in result.stderr


def case_step(folder, stem, before, after, taus=(0.1, 0.2, 0.3, 0.4), dc=RUN, stop=21 * US, opens=1 * US):
    """The supply steps at 1 us; outputs start 5 % off dc and approach it with taus (us)."""
    t = np.arange(0, stop + 1e-12, 5e-9)
    supply_trace = np.interp(t, [0, 1 * US, 1.01 * US, stop], [before, before, after, after])
    outputs = [np.where(t < 1.005 * US, 1.05 * i, i * (1 + 0.05 * np.exp(-(t - 1.005 * US) / (tau * US))))
               for i, tau in zip(dc, taus)]
    fast = np.where(t < 1.005 * US, 0.0, bypass(t, None if opens is None else 1.005 * US + opens, after))
    case_point(folder / f"{stem}_op.txt", dc)
    write(folder / f"{stem}.txt", ("time", "supply", "i0", "i1", "i2", "i3", "fast"), [t, supply_trace, *outputs, fast])


def test_supplystep_known_settling(tmp_path):
    case_step(tmp_path, "step_dn", 1.8, 1.62)
    case_step(tmp_path, "step_up", 1.62, 1.98, taus=(0.5, 0.6, 0.7, 0.8))
    result = run("supplystep", tmp_path)
    assert result.returncode == 0
    expected = [tau * math.log(5) for tau in (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)]
    assert figures(result, "t_step_us") == pytest.approx(expected, rel=2e-2)


def test_supplystep_swapped_direction_fails(tmp_path):
    case_step(tmp_path, "step_dn", 1.62, 1.8)
    case_step(tmp_path, "step_up", 1.62, 1.98)
    assert run("supplystep", tmp_path).returncode == 2


def test_supplystep_bypass_never_reopening_fails(tmp_path):
    case_step(tmp_path, "step_dn", 1.8, 1.62)
    case_step(tmp_path, "step_up", 1.62, 1.98, opens=None)
    assert run("supplystep", tmp_path).returncode == 1


MODE_CASES = measure.MODE_CASES


def case_mode(folder, tau_changed=0.3, dip=0.015, period_scale=1.0, opens=1.6 * US):
    """Each run: tx at 1 us, hold three cycles later, the changed outputs move to their new current
    with tau_changed (us) from the code's edge, the unchanged ones dip by dip for 0.1 us."""
    for codes, stem in measure.MODE_POINTS.items():
        case_point(folder / f"{stem}.txt", [(3 + c) / 4 * i for c, i in zip(codes, RUN)])
    for clock, frequency in measure.MODE_CLOCKS:
        period = period_scale / frequency
        t = np.sort(np.concatenate((np.arange(0, 7 * US + 1e-12, 5e-9), 1 * US + np.arange(1, 40) * period / 4)))
        tx = 1 * US
        vtx = 1.8 * np.clip((t - tx) / 1e-9, 0, 1)
        up, code_edge, down = tx + 3 * period, tx + 5 * period, tx + 9 * period
        vhold = 1.8 * np.clip((t - up) / 1e-9, 0, 1) * np.clip((down - t) / 1e-9 + 1, 0, 1)
        for case, before, after in MODE_CASES:
            outputs = []
            for k, i in enumerate(RUN):
                old, new = (3 + before[k]) / 4 * i, (3 + after[k]) / 4 * i
                if before[k] != after[k]:
                    outputs.append(np.where(t < code_edge, old,
                                            new + (old - new) * np.exp(-(t - code_edge) / (tau_changed * US))))
                else:
                    outputs.append(old * (1 - dip * ((t > code_edge) & (t < code_edge + 0.1 * US))))
            fast = np.where(t < up, 0.0, bypass(t, tx + opens))
            write(folder / f"mode_{case}_{clock}.txt", ("time", "vtx", "vhold", "i0", "i1", "i2", "i3", "fast"),
                  [t, vtx, vhold, *outputs, fast])


def test_modechange_known_answers(tmp_path):
    case_mode(tmp_path)
    result = run("modechange", tmp_path)
    assert result.returncode == 0
    changes = figures(result, "t_change_us")
    # per clock: 1 + 1 + 3 + 3 + 4 + 4 changed outputs
    assert len(changes) == 32
    for clock_index, frequency in enumerate((8e6, 50e6)):
        # the code's edge is five cycles after tx; from there ln(100 x |step| / new) time constants
        for value in changes[16 * clock_index:16 * (clock_index + 1)]:
            assert 5 / frequency / US < value < 5 / frequency / US + 0.3 * math.log(100 * 0.5 / 0.75) + 0.01
    deviations = figures(result, "dev_pct")
    # unchanged outputs: three in each one_* run, one in each three_* run, none in four_*
    assert len(deviations) == 16 and deviations == pytest.approx([1.5] * 16, abs=1e-6)
    # back within 1 % when the 1.5 % dip ends, 0.1 us after the code's edge
    kept = figures(result, "t_kept_us")
    assert kept == pytest.approx([5 / 8e6 / US + 0.1] * 8 + [5 / 50e6 / US + 0.1] * 8, abs=0.01)
    assert figures(result, "t_open_us") == pytest.approx([1.605] * 12, abs=5e-3)


def test_modechange_hold_at_the_wrong_cycle_fails(tmp_path):
    case_mode(tmp_path, period_scale=2.0)
    result = run("modechange", tmp_path)
    assert result.returncode == 2 and "three cycles" in result.stderr


def test_modechange_missing_run_fails(tmp_path):
    case_mode(tmp_path)
    (tmp_path / "mode_three_dn_50m.txt").unlink()
    assert run("modechange", tmp_path).returncode == 2


def case_caps(folder, caps=(10e-15, 12e-15, 14e-15, 16e-15), conductance=1e-9, gp_share=0.002):
    case_point(folder / "caps_op.txt", RUN)
    f = np.logspace(6, 7, 11)
    for k, c in enumerate(caps):
        write(folder / f"caps_{k}.txt", ("frequency", "y"), [f, conductance + 2j * np.pi * f * c])
    f = np.logspace(3, 6, 31)
    write(folder / "caps_gp.txt", ("frequency", "gp"), [f, (1 - gp_share) * np.ones_like(f) + 0j])


def test_caps_known_answers(tmp_path):
    case_caps(tmp_path)
    result = run("caps", tmp_path)
    assert result.returncode == 0
    assert figures(result, "cout_ff") == pytest.approx([10, 12, 14, 16], rel=1e-6)
    assert figures(result, "gp_off_pct") == pytest.approx([0.2], rel=1e-6)


def test_caps_inductive_output_fails(tmp_path):
    case_caps(tmp_path, caps=(10e-15, -12e-15, 14e-15, 16e-15))
    assert run("caps", tmp_path).returncode == 2


def test_psrr_band_is_the_worst_point(tmp_path):
    case_psrr(tmp_path)
    # the responses rise with frequency (f / 1 MHz): the band's worst point is its top, 300 kHz
    expected = [-20 * math.log10(g * 0.3) for g in REJECTION]
    assert figures(run("psrr", tmp_path), "band_db") == pytest.approx(expected, abs=1e-3)


def test_psens_local_slope_finds_a_knee(tmp_path):
    v = np.linspace(1.5, 2.1, 601)
    # output 0 flat but for a knee: +10 %/V below 1.70 V; the others straight, slopes of 1..3 %/V
    knee = np.where(v < 1.70, 0.10 * (v - 1.70), 0.0)
    columns = [RUN[0] * (1 + knee)] + [i * (1 + s * (v - 1.8)) for i, s in zip(RUN[1:], (0.01, -0.02, 0.03))]
    write(tmp_path / "psens.txt", ("v-sweep", "i0", "i1", "i2", "i3"), [v] + columns)
    result = run("psens", tmp_path)
    assert figures(result, "slope_max") == pytest.approx([10.0, 1.0, 2.0, 3.0], rel=1e-3)
    assert figures(result, "pct_per_v")[0] == pytest.approx(10 * 0.08 / 0.36, rel=1e-3)
    # the same sweep as the knee bench's: output 0's slope passes 4 %/V just below 1.70 V; the
    # others stay within it down to the sweep's lowest point
    (tmp_path / "psens.txt").rename(tmp_path / "knee.txt")
    assert figures(run("knee", tmp_path), "knee_v") == pytest.approx([1.70, 1.5, 1.5, 1.5], abs=0.011)


def test_knee_and_guard_below_the_range(tmp_path):
    """Below 1.62 V the current may collapse out of 5..20 uA: the guard judges 1.62 to 1.98 V only,
    and the knee lies where the collapse starts, 1.56 V."""
    v = np.linspace(1.4, 2.0, 61)
    collapse = np.where(v < 1.56, 2.0 * (v - 1.56), 0.0)
    columns = [i * (1 + collapse + 0.01 * (v - 1.8)) for i in RUN]
    write(tmp_path / "knee.txt", ("v-sweep", "i0", "i1", "i2", "i3"), [v] + columns)
    result = run("knee", tmp_path)
    assert result.returncode == 0
    assert figures(result, "knee_v") == pytest.approx([1.56] * 4, abs=0.011)
    # the psens bench reads the same sweep with the same guard
    (tmp_path / "knee.txt").rename(tmp_path / "psens.txt")
    assert figures(run("psens", tmp_path), "pct_per_v") == pytest.approx([1.0] * 4, rel=1e-3)


def test_knee_missing_sweep_fails(tmp_path):
    assert run("knee", tmp_path).returncode == 2


def test_psens_guard_inside_the_range(tmp_path):
    v = np.linspace(1.4, 2.0, 61)
    columns = [i * (1 + 0.01 * (v - 1.8)) for i in RUN]
    columns[1] = np.where(v > 1.9, 25e-6, columns[1])
    write(tmp_path / "psens.txt", ("v-sweep", "i0", "i1", "i2", "i3"), [v] + columns)
    assert run("psens", tmp_path).returncode == 1
