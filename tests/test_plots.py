"""Known answers and failures of the readers in benches/plots.py; no matplotlib needed."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import plots  # noqa: E402
from measure import DataError  # noqa: E402


def copy(case, tmp_path):
    """A writable copy of a committed case folder."""
    target = tmp_path / case
    shutil.copytree(CASES / case, target)
    return target


def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_readers_import_without_matplotlib():
    code = "import sys; sys.path.insert(0, 'benches'); import plots; print('matplotlib' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "False"


# Where a run was made

def test_run_where_and_netlist():
    run = plots.read_run(CASES / "plots_drift")
    assert run == {"where": "tt, 1.8 V, 27 C", "vdd": 1.8, "netlist": "extracted leaves"}


def test_run_schematic_and_mixed(tmp_path):
    folder = copy("plots_drift", tmp_path)
    garble(folder / "cells.spice", "* bowti_ztc, extracted by Magic", "* bowti_ztc")
    assert plots.read_run(folder)["netlist"] == "1 of 2 leaves extracted"
    garble(folder / "cells.spice", "* bowti_enbuf, extracted by Magic", "* bowti_enbuf")
    assert plots.read_run(folder)["netlist"] == "schematic leaves"


@pytest.mark.parametrize("old, new", [("* run at tt, 1.8 V, 27 C", "* a deck"), (".param vdd=1.8", ".param vdd=x")])
def test_run_garbled(tmp_path, old, new):
    folder = copy("plots_drift", tmp_path)
    garble(folder / "run.sp", old, new)
    with pytest.raises(DataError):
        plots.read_run(folder)


def test_run_missing(tmp_path):
    with pytest.raises(DataError, match="missing"):
        plots.read_run(tmp_path)


def test_figures():
    found = plots.read_figures(CASES / "plots_drift")
    assert found["tc_ppm"] == [160.0] * 4 and found["iout_ua"] == [10.0] * 4


def test_figures_garbled(tmp_path):
    folder = copy("plots_drift", tmp_path)
    garble(folder / "post.log", "tc_ppm = 160", "tc_ppm = many")
    with pytest.raises(DataError, match="not a number"):
        plots.read_figures(folder)


# Drift

def test_drift():
    temp, iout = plots.read_drift(CASES / "plots_drift")
    assert list(temp) == [-40.0, 27.0, 85.0]
    assert iout == pytest.approx([9.9e-6, 10e-6, 10.1e-6])


def test_drift_short_sweep(tmp_path):
    folder = copy("plots_drift", tmp_path)
    garble(folder / "drift.txt", " 8.5000000000e+01", " 6.0000000000e+01")
    with pytest.raises(DataError, match="must cover"):
        plots.read_drift(folder)


def test_drift_missing(tmp_path):
    with pytest.raises(DataError, match="missing"):
        plots.read_drift(tmp_path)


# Noise

def test_noise():
    f, density = plots.read_noise(CASES / "plots_noise")
    assert list(f) == [1e2, 1e4, 1e5, 1e7]
    assert density == pytest.approx([1e-10, 1e-11, 2e-12, 1e-12])


def test_noise_from_1khz_is_too_short(tmp_path):
    folder = copy("plots_noise", tmp_path)
    garble(folder / "noise.txt", " 1.0000000000e+02", " 1.0000000000e+03")
    with pytest.raises(DataError, match="must cover"):
        plots.read_noise(folder)


def test_noise_garbled(tmp_path):
    folder = copy("plots_noise", tmp_path)
    garble(folder / "noise.txt", "2.0000000000e-12", "2.0000000000e-1x")
    with pytest.raises(DataError, match="not a number"):
        plots.read_noise(folder)


# Supply rejection

def test_psrr():
    f, rejection = plots.read_psrr(CASES / "plots_psrr")
    assert list(f) == [1e2, 1e3, 1e6, 1e8]
    assert rejection == pytest.approx([40.0, 60.0, 40.0, 0.0])


def test_band_worst():
    # the least inside 10 to 300 kHz, not the deeper points outside it, in either order of the dip
    f = np.array([1e3, 1e4, 3e4, 1e5, 3e5, 1e6])
    assert plots.band_worst(f, np.array([10.0, 45.0, 38.0, 42.0, 44.0, 5.0])) == 38.0
    assert plots.band_worst(f, np.array([10.0, 44.0, 42.0, 38.0, 45.0, 5.0])) == 38.0


def test_band_worst_interpolates_the_band_end():
    # 300 kHz lies between 100 kHz (45 dB) and 1 MHz (20 dB): 45 - 25 log10(3) on a log axis
    f = np.array([1e3, 1e5, 1e6])
    assert plots.band_worst(f, np.array([50.0, 45.0, 20.0])) == pytest.approx(45 - 25 * np.log10(3))


def test_band_worst_no_band():
    with pytest.raises(DataError, match="must cover"):
        plots.band_worst(np.array([2e4, 1e6]), np.array([40.0, 30.0]))


def test_psrr_dead_output(tmp_path):
    folder = copy("plots_psrr", tmp_path)
    (folder / "psrr_op.txt").write_text(" vs0#branch i0 i1 i2 i3\n 0 0 0 0 0\n")
    with pytest.raises(DataError, match="not a running output"):
        plots.read_psrr(folder)


def test_psrr_missing(tmp_path):
    folder = copy("plots_psrr", tmp_path)
    (folder / "psrr.txt").unlink()
    with pytest.raises(DataError, match="missing"):
        plots.read_psrr(folder)


# Wake

def test_wake():
    wake = plots.read_wake(CASES / "plots_wake", 1.8)
    assert wake["dc"] == pytest.approx(1e-5)
    # the enable edge is halfway up ven's 1 ns step at 1 us
    assert wake["t"][0] == pytest.approx(-1.0005e-6)
    # the last exit from 1 % is at 9.9 uA on the 5 -> 9.95 uA step from 2 to 3 us
    assert wake["t_wake"] == pytest.approx(2e-6 + 4.9 / 4.95 * 1e-6 - 1.0005e-6)
    # fast falls through 0.9 V halfway from 3 to 4 us
    assert wake["t_open"] == pytest.approx(3.5e-6 - 1.0005e-6)


def test_wake_never_opens(tmp_path):
    folder = copy("plots_wake", tmp_path)
    lines = (folder / "wake.txt").read_text().splitlines()
    lines = [line[:-len("0.0000000000e+00")] + "1.8000000000e+00" if k > 4 else line
             for k, line in enumerate(lines)]
    (folder / "wake.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="never opened"):
        plots.read_wake(folder, 1.8)


def test_wake_garbled(tmp_path):
    folder = copy("plots_wake", tmp_path)
    garble(folder / "wake.txt", " ven ", " en ")
    with pytest.raises(DataError, match="missing column"):
        plots.read_wake(folder, 1.8)


# Mismatch samples

def test_mc():
    corner, samples, iout = plots.read_mc(CASES / "plots_mc" / "spec")
    assert corner == "ss_cold" and samples == [1, 2, 3] and iout.shape == (3, 4)
    # sample 3 repeats 12 uA: values.csv lists it once, post.log twice
    assert iout[2] == pytest.approx([12e-6, 12.2e-6, 11.8e-6, 12e-6])
    spread = plots.mc_figures(iout)
    assert spread["mean"] == pytest.approx(11e-6) and spread["sigma"] == pytest.approx(1e-6)
    assert spread["spread"] == pytest.approx(1 / 11)
    assert (spread["min"], spread["max"]) == pytest.approx((10e-6, 12e-6))


def test_mc_missing_output(tmp_path):
    spec = copy("plots_mc", tmp_path) / "spec"
    garble(spec / "mismatch" / "ss_cold_sample_3" / "post.log", "iout_ua = 12.2\n", "")
    with pytest.raises(DataError, match="3 values of iout_ua"):
        plots.read_mc(spec)


def test_mc_disagrees_with_values(tmp_path):
    spec = copy("plots_mc", tmp_path) / "spec"
    garble(spec / "values.csv", "sample 2,11.0", "sample 2,11.5")
    with pytest.raises(DataError, match="not in its post.log"):
        plots.read_mc(spec)


def test_mc_sample_missing(tmp_path):
    spec = copy("plots_mc", tmp_path) / "spec"
    shutil.rmtree(spec / "mismatch" / "ss_cold_sample_2")
    with pytest.raises(DataError, match="holds 2"):
        plots.read_mc(spec)


@pytest.mark.parametrize("old, new", [("sample 2,11.0", "sample 2,eleven"), ("ss_cold sample 1,10.0", "ss_cold,10.0"),
                                      ("row,where,value", "a,b,c")])
def test_mc_garbled(tmp_path, old, new):
    spec = copy("plots_mc", tmp_path) / "spec"
    garble(spec / "values.csv", old, new)
    with pytest.raises(DataError):
        plots.read_mc(spec)


def test_mc_no_samples(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nnoise,tt,1.95,pA/rtHz,configured\n")
    with pytest.raises(DataError, match="no per-sample values"):
        plots.read_mc(tmp_path)
    with pytest.raises(DataError, match="missing"):
        plots.read_mc(tmp_path / "absent")


# Model curves

def test_model():
    model = plots.read_model(CASES / "plots_model" / "model.json")
    assert list(model["temp_c"]) == [-40, 27, 85]
    assert set(model["iout"]) == {"tt", "ss_cold"}
    assert model["iout"]["tt"] == pytest.approx([9.8e-6, 10e-6, 10.2e-6])
    assert model["noise"] == pytest.approx([150e-12, 2e-12, 1.1e-12])


def test_model_absent_draws_nothing(tmp_path):
    assert plots.read_model(tmp_path / "model.json") is None


@pytest.mark.parametrize("change", [
    lambda m: m.pop("noise_pa"),
    lambda m: m["iout_ua"].update(tt=[9.8, 10.0]),
    lambda m: m["iout_ua"].update(slow=[1, 2, 3]),
    lambda m: m.update(noise_f_hz=[100, "1k", 1e7]),
    lambda m: m.update(noise_pa=[150, 0, 1.1]),
])
def test_model_garbled(tmp_path, change):
    model = json.loads((CASES / "plots_model" / "model.json").read_text())
    change(model)
    (tmp_path / "model.json").write_text(json.dumps(model))
    with pytest.raises(DataError):
        plots.read_model(tmp_path / "model.json")


def test_model_not_json(tmp_path):
    (tmp_path / "model.json").write_text("{temp_c: [")
    with pytest.raises(DataError, match="not JSON"):
        plots.read_model(tmp_path / "model.json")


# Layout picture

def test_layout():
    info = plots.read_layout(CASES / "plots_layout" / "layout_raw.json")
    assert info == {"cell": "bowti_outmir", "width_um": 150.0, "height_um": 75.0, "box": [-3.0, -40.0, 153.0, 41.0]}


def test_layout_garbled(tmp_path):
    info = json.loads((CASES / "plots_layout" / "layout_raw.json").read_text())
    info["picture_um"] = [0, 0, 0, 0]
    (tmp_path / "layout_raw.json").write_text(json.dumps(info))
    with pytest.raises(DataError, match="empty"):
        plots.read_layout(tmp_path / "layout_raw.json")
    del info["cell"]
    (tmp_path / "layout_raw.json").write_text(json.dumps(info))
    with pytest.raises(DataError, match="not a layout description"):
        plots.read_layout(tmp_path / "layout_raw.json")
    with pytest.raises(DataError, match="missing"):
        plots.read_layout(tmp_path / "absent.json")

