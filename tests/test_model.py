"""The model's equations, readers and report arithmetic, on inputs with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from model import equations as eq, mismatch, noise
from model.__main__ import read_pairs
from model.run import LEAF_NODESET, Runner
from model.tables import TableError, grid, read_wrdata

CASES = Path(__file__).resolve().parent / "cases" / "model"


def synthetic_blocks(slope_v1=0.03, slope_vg=0.02, branch_v1=0.06, branch_vg=0.1, scale=1.5e-6):
    """Curves with a crossing by hand: v1 = 0.5 + slope_v1 x, vg = 0.9 + slope_vg x (x = ln(I / 1 uA)),
    ln Iw = ln(scale) + (v1 - 0.5) / branch_v1 + (vg - 0.9) / branch_vg."""
    x = np.log(eq.IW / 1e-6)
    v1 = np.tile(0.5 + slope_v1 * x, (len(eq.TEMPS), 1))
    vg = np.tile(0.9 + slope_vg * x, (len(eq.TEMPS), 1))
    # the branch window: centred at 0.53 V and 0.92 V, steps four times the fine ones
    v1_centre, vg_centre, scale_v1, scale_vg = 0.53, 0.92, 4.0, 4.0
    gate, level = np.meshgrid(v1_centre + scale_v1 * eq.V1W, vg_centre + scale_vg * eq.VG)   # [vg, v1w]
    ln_iw = np.log(scale) + (gate - 0.5) / branch_v1 + (level - 0.9) / branch_vg
    ln_iw = np.repeat(ln_iw[:, None, :], len(eq.TEMPS), axis=1)
    flat = np.zeros_like(v1)
    ones = np.ones(len(eq.TEMPS))
    return eq.Blocks(v1=v1, vg=vg, vbp=flat, vcp=flat, ln_iw=ln_iw, v1_centre=v1_centre * ones,
                     vg_centre=vg_centre * ones, v1_scale=scale_v1, vg_scale=scale_vg)


# the known crossing: x = ln 1.5 + 0.5 x + 0.2 x, so x = ln 1.5 / 0.3
KNOWN_CURRENT = 1e-6 * math.exp(math.log(1.5) / 0.3)


def test_crossing_known_answer():
    current, v1, vg = eq.crossing(synthetic_blocks(), 0)
    assert current[0] == pytest.approx(KNOWN_CURRENT, rel=5e-4)
    x = math.log(KNOWN_CURRENT / 1e-6)
    assert v1[0] == pytest.approx(0.5 + 0.03 * x, abs=2e-5)
    assert vg[0] == pytest.approx(0.9 + 0.02 * x, abs=2e-5)


def test_loop_gains_known_answer():
    a_v1, a_vg, t0 = eq.loop_gains(synthetic_blocks(), 0, KNOWN_CURRENT)
    assert a_v1 == pytest.approx(0.5, abs=0.01)
    assert a_vg == pytest.approx(0.2, abs=0.01)
    assert t0 == pytest.approx(0.5 / 0.8, abs=0.01)


def test_crossing_moves_with_mnz_offset_in_the_right_direction():
    # MNz 3 mV stronger: 0.3 x = ln 1.5 + 0.003 / 0.06
    shifts = eq.Shifts(d_mnz=np.array([3e-3]))
    current, _, _ = eq.crossing(synthetic_blocks(), 0, shifts)
    assert current[0] == pytest.approx(1e-6 * math.exp((math.log(1.5) + 0.05) / 0.3), rel=5e-4)
    # MNw's offset acts the other way on its gate
    shifts = eq.Shifts(d_mnw=np.array([3e-3]))
    current, _, _ = eq.crossing(synthetic_blocks(), 0, shifts)
    assert current[0] == pytest.approx(1e-6 * math.exp((math.log(1.5) - 0.05) / 0.3), rel=5e-4)


def test_no_crossing_fails():
    # a loop gain above 1 has no stable crossing
    with pytest.raises(eq.ModelError, match="no crossing"):
        eq.crossing(synthetic_blocks(slope_v1=0.07), 0)


def test_worst_error_picks_the_worst_in_either_order():
    assert eq.worst_error_pct([1.0, 0.97], [1.02, 1.0]) == pytest.approx(3.0)
    assert eq.worst_error_pct([0.97, 1.0], [1.0, 1.02]) == pytest.approx(3.0)
    with pytest.raises(eq.ModelError):
        eq.worst_error_pct([1.0], [1.0, 1.0])
    with pytest.raises(eq.ModelError):
        eq.worst_error_pct([1.0], [0.0])


def test_drift_known_answer():
    current = 1.0 + 0.0125 * (eq.TEMPS + 40) / 125
    typical = 1.0 + 0.0125 * 67 / 125
    assert eq.drift_ppm(eq.TEMPS, current) == pytest.approx(0.0125 / (typical * 125) * 1e6)
    assert eq.drift_ppm(eq.TEMPS, current[::-1]) == pytest.approx(0.0125 / ((1.0125 - 0.0125 * 67 / 125) * 125) * 1e6)


def test_output_current_follows_v1_and_the_ratio():
    corr = np.exp(np.log(10e-6) + 20.0 * eq.DV1)[None, :].repeat(len(eq.TEMPS), axis=0)
    ratio = np.full(len(eq.TEMPS), 1.01)
    assert eq.output_current(corr, ratio, 0)[0] == pytest.approx(10.1e-6)
    assert eq.output_current(corr, ratio, 0, 2e-3)[0] == pytest.approx(10.1e-6 * math.exp(0.04), rel=1e-9)
    shifts = eq.Shifts(d_mnc=1e-3, e_out=[0.01, 0.0, 0.0, -0.01])
    found = eq.output_current(corr, ratio, 0, 0.0, shifts)
    assert found[0] == pytest.approx(10.1e-6 * math.exp(-0.02) * 1.01, rel=1e-9)
    assert found[3] == pytest.approx(10.1e-6 * math.exp(-0.02) * 0.99, rel=1e-9)
    # beyond the corr bench's sweep the current is not held at its edge: it fails
    with pytest.raises(eq.ModelError, match="beyond"):
        eq.output_current(corr, ratio, 0, eq.DV1[-1] + 1e-3)


def test_noise_known_answer():
    # the loop's share is gc * v1 / (1 - T0): 1e-4 * 1e-6 / 0.5; a sign slip on T0 gives a third less
    assert noise.output_density(1.0, 1e-4, [1e-6], [0.5], [0.0], [0.0])[0] == pytest.approx(2e-10)
    assert noise.output_density(0.5, 1e-4, [1e-6], [0.5], [0.0], [3e-11])[0] == pytest.approx(math.hypot(1e-10, 3e-11))
    assert noise.at([1e2, 1e4], [1e-9, 1e-11], 1e3) == pytest.approx(1e-10)
    with pytest.raises(ValueError):
        noise.at([1e2, 1e4], [1e-9, 1e-11], 1e5)


def test_mismatch_summary_known_answer():
    # iout0 / iout1 alternates +-1 %: 3 sigma is 3 %; iout2 = iout3: 0
    base = np.full(1000, 10e-6)
    sign = np.where(np.arange(1000) % 2, 1.0, -1.0)
    currents = np.array([base * (1 + 0.01 * sign), base, base * 1.1, base * 1.1])
    found = mismatch.summary(currents)
    assert found["d01_3sigma_pct"] == pytest.approx(3.0, rel=1e-6)
    assert found["d23_3sigma_pct"] == pytest.approx(0.0, abs=1e-12)
    assert found["mean_ua"] == pytest.approx(10.5, rel=1e-6)


def test_pelgrom_known_answer():
    # a pair's 2 mV is sqrt(2) mV a device; over 4 um2 that is 2.83 mV um
    assert mismatch.pelgrom(2e-3, 4.0) == pytest.approx(2e-3 / math.sqrt(2) * 2)
    assert mismatch.device_sigma(mismatch.pelgrom(2e-3, 4.0), 4.0) == pytest.approx(2e-3 / math.sqrt(2))


def test_mismatch_draw_spreads_the_branches_as_the_mirror_devices_say():
    sigmas = {name: 0.0 for name in mismatch.GEOMETRIES}
    sigmas["mpm"] = 1e-3
    gm = {name: 20.0 for name in mismatch.GEOMETRIES}
    shifts = mismatch.draw(sigmas, gm, 20000, seed=3)
    d01 = np.asarray(shifts.e_out[0]) - np.asarray(shifts.e_out[1])
    # each output against the common diode: iout0 - iout1 = gm/I (d1 - d0), sigma sqrt(2) * 20 mV
    assert np.std(d01) == pytest.approx(math.sqrt(2) * 0.02, rel=0.03)
    assert np.all(np.asarray(shifts.d_mnz) == 0)


def write_pairs(path, gm=10.0):
    names = list(mismatch.GEOMETRIES)
    lines = [" v-sweep " + " ".join(f"{name}_a {name}_b" for name in names)]
    for scale in (1.0, 1.01):
        fields = [f"{scale:.8e}"]
        for index, name in enumerate(names):
            step = math.log(1.01) / (gm + index) if scale > 1 else 0.0
            fields += [f"{0.5 + (index + 1) * 1e-3 + step:.10e}", f"{0.5 + step:.10e}"]
        lines.append(" " + " ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def test_read_pairs_known_answer(tmp_path):
    write_pairs(tmp_path / "pairs.txt")
    offsets, gm_over_i = read_pairs(str(tmp_path / "pairs.txt"))
    assert offsets["mnz"] == pytest.approx(1e-3, abs=1e-9)
    assert offsets["mpm"] == pytest.approx(10e-3, abs=1e-9)
    assert gm_over_i["mnz"] == pytest.approx(10.0, rel=1e-6)
    assert gm_over_i["mpm"] == pytest.approx(19.0, rel=1e-6)


def test_read_pairs_garbled_fails(tmp_path):
    write_pairs(tmp_path / "pairs.txt")
    text = (tmp_path / "pairs.txt").read_text().replace("mpm_b", "mpx_b")
    (tmp_path / "pairs.txt").write_text(text)
    with pytest.raises(TableError, match="missing column .mpm_b."):
        read_pairs(str(tmp_path / "pairs.txt"))


def test_read_wrdata_appended_runs():
    table = read_wrdata(str(CASES / "appended.txt"), ("iw", "vgs"))
    assert list(table["iw"]) == [1e-6, 2e-6, 3e-6, 4e-6]
    assert grid(table["vgs"], (2, 2))[:, 0].tolist() == [0.8, 0.82]


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "missing"), ("garbled.txt", "not a number"),
    ("other_header.txt", "differs"), ("short_row.txt", "fields"), ("nan.txt", "NaN")])
def test_read_wrdata_bad_input_fails(case, message):
    with pytest.raises(TableError, match=message):
        read_wrdata(str(CASES / case), ("iw", "vgs"))


def test_grid_wrong_count_fails():
    with pytest.raises(TableError, match="points"):
        grid(np.zeros(5), (2, 3))


def test_leaf_nodesets_are_dropped():
    line = ".nodeset v(xdut.fast)=0 v(xdut.xset.tim)={vdd} v(xdut.vbp)=0.740"
    assert LEAF_NODESET.sub("", line) == ".nodeset v(xdut.fast)=0 v(xdut.vbp)=0.740"


def test_runner_without_header_fails(tmp_path):
    present = tmp_path / "present.spice"
    present.write_text("* a file\n")
    with pytest.raises(TableError, match="no header"):
        Runner(str(tmp_path / "run"), None, str(present), "1.8")
    with pytest.raises(TableError, match="no netlist"):
        Runner(str(tmp_path / "run"), str(present), str(tmp_path / "nothing.spice"), "1.8")
