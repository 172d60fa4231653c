"""BOWTI's model.

python3 -m model bench
    The model's command bench (signoff/bowti.toml, bench model), in $SIGNOFF_DIR at signoff's
    corner. A nominal run simulates the block benches, solves the model's I(T), simulates the whole
    macro's I(T) and prints err_pct, the worst |model - transistors| / transistors from -40 to
    85 C; it also records the pairs' gm/I and the noise spectrum, model against the macro's .noise.
    A Monte Carlo sample run (signoff's seed set) simulates the pairs bench alone: one sample of
    each pair's offset.
python3 -m model report NOMINAL SAMPLES MC_REPORT OUT
    What CI cannot run (make model): from NOMINAL, the folders of the nominal runs of
    `signoff sim signoff/bowti.toml model` (tt, ss_cold, ff_hot), and SAMPLES, those of its
    Monte Carlo samples at ss_cold, the Pelgrom coefficients, a 10,000-sample mismatch estimate at
    ss_cold, -40 C, and the noise spectrum from 100 Hz to 10 MHz at tt, each checked against the
    transistors (MC_REPORT: make mc's report.json; the macro's .noise). OUT: the model's curves for
    the datasheet (JSON)."""

import glob
import json
import os
import sys

import numpy as np

from . import corner, equations as eq, mismatch, noise
from .run import Runner
from .tables import TableError, read_wrdata

PAIRS = tuple(mismatch.GEOMETRIES)
SPECTRUM_POINTS = (1e2, 1e3, 1e4, 1e5, 1e6, 1e7)
# a model figure agrees with the transistors' within these (make model's check)
NOISE_TOLERANCE_DB = 1.5
SPREAD_TOLERANCE = 0.3


def read_pairs(path):
    """Per geometry: the offset side a - side b (V) and gm/I (1/V) from the 1 % current step."""
    names = tuple(f"{name}_{side}" for name in PAIRS for side in "ab")
    table = read_wrdata(path, names)
    if len(table["scale"]) != 2 or not np.allclose(table["scale"], [1.0, 1.01]):
        raise TableError(f"{path}: expected the two current steps 1 and 1.01")
    offsets = {name: float(table[f"{name}_a"][0] - table[f"{name}_b"][0]) for name in PAIRS}
    gm_over_i = {}
    for name in PAIRS:
        step = float(table[f"{name}_a"][1] - table[f"{name}_a"][0])
        if step <= 0:
            raise TableError(f"{path}: {name}'s gate voltage does not rise with its current")
        gm_over_i[name] = float(np.log(1.01) / step)
    return offsets, gm_over_i


def run_noise(runner, levels, temp):
    """The three noise block benches and the macro's .noise at the corner's temperature."""
    def level(name):
        return float(np.interp(temp, eq.TEMPS, levels[name]))

    runner.write_levels({}, {"v1_run": level("v1"), "vg_run": level("vg"), "vcp_run": level("vcp"),
                             "viref_run": level("viref"), "iref_run": level("ic")})
    loop_op, loop_t0, loop = runner.simulate(
        "noise_loop.spice", ["noise_loop_op.txt", "noise_loop_t0.txt", "noise_loop.txt"])
    (corr,) = runner.simulate("noise_corr.spice", ["noise_corr.txt"])
    mirror_h, mirror = runner.simulate("noise_outmir.spice", ["noise_outmir_h.txt", "noise_outmir.txt"])
    macro_op, macro = runner.simulate("noise_macro.spice", ["noise_macro_op.txt", "noise_macro.txt"])
    fast = read_wrdata(macro_op, ("fast",))["fast"][0]
    if fast > runner.vdd / 2:
        raise TableError(f"the macro's noise run sits with its bypass closed (fast = {fast:.3g} V)")
    t0 = read_wrdata(loop_t0, ("t0re", "t0im"))
    h = read_wrdata(mirror_h, ("hre", "him"))
    tables = {"v1": read_wrdata(loop, ("vn",)), "corr": read_wrdata(corr, ("in",)),
              "mirror": read_wrdata(mirror, ("in",)), "macro": read_wrdata(macro, ("in",))}
    frequency = t0["scale"]
    for name, table in list(tables.items()) + [("h", h)]:
        if not np.allclose(table["scale"], frequency, rtol=1e-6):
            raise TableError(f"the {name} noise table's frequencies differ from the loop's")
    v1_op = read_wrdata(loop_op, ("v1",))["v1"][0]
    if abs(v1_op - level("v1")) > 2e-3:
        raise TableError(f"the cut loop sits at v1 = {v1_op:.4f} V, not at the crossing's {level('v1'):.4f} V")
    return {"frequency": frequency, "t0": t0["t0re"] + 1j * t0["t0im"], "h": h["hre"] + 1j * h["him"],
            "v1": tables["v1"]["vn"], "corr": tables["corr"]["in"], "mirror": tables["mirror"]["in"],
            "macro": tables["macro"]["in"]}


def gc_at(corr, temp):
    """dIc/dv1 (S) at the crossing, interpolated to the corner's temperature."""
    middle = len(eq.DV1) // 2
    slope = (corr[:, middle + 1] - corr[:, middle - 1]) / (eq.DV1[middle + 1] - eq.DV1[middle - 1])
    return float(np.interp(temp, eq.TEMPS, slope))


def bench():
    env = os.environ
    folder = env.get("SIGNOFF_DIR") or os.getcwd()
    runner = Runner(folder, env.get("SIGNOFF_HEADER"), env.get("SIGNOFF_NETLIST"), env.get("SIGNOFF_VDD"))
    if env.get("SIGNOFF_SEED"):
        # one Monte Carlo sample: the pairs alone
        (path,) = runner.simulate("pairs.spice", ["pairs.txt"])
        offsets, _ = read_pairs(path)
        for name in PAIRS:
            print(f"pair_{name}_mv = {offsets[name] * 1e3:.4f}")
        return 0
    temp = float(env.get("SIGNOFF_TEMP", "27"))
    curves = corner.blocks(runner)
    levels, corr = corner.predict(runner, curves)
    macro = corner.transistors(runner)
    err = eq.worst_error_pct(levels["iout"], macro)
    (path,) = runner.simulate("pairs.spice", ["pairs.txt"])
    _, gm_over_i = read_pairs(path)
    spectra = run_noise(runner, levels, temp)
    gc = gc_at(corr, temp)
    model_noise = noise.output_density(spectra["h"], gc, spectra["v1"], spectra["t0"], spectra["corr"],
                                       spectra["mirror"])
    record = {name: np.asarray(value).tolist() for name, value in levels.items()}
    record.update(corner=env.get("SIGNOFF_CORNER"), temp=temp, temp_c=eq.TEMPS.tolist(),
                  iout_macro=macro.tolist(), err_pct=err, gm_over_i=gm_over_i, gc=gc,
                  noise_f_hz=spectra["frequency"].tolist(), noise_model=model_noise.tolist(),
                  noise_macro=spectra["macro"].tolist(),
                  noise_shares={key: value.tolist() for key, value in noise.shares(
                      spectra["h"], gc, spectra["v1"], spectra["t0"], spectra["corr"], spectra["mirror"]).items()},
                  t0_ac=float(np.real(spectra["t0"][0])))
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    np.savez(os.path.join(folder, "blocks.npz"), v1=curves.v1, vg=curves.vg, vbp=curves.vbp,
             vcp=curves.vcp, ln_iw=curves.ln_iw, v1_centre=curves.v1_centre,
             vg_centre=curves.vg_centre, corr=corr, ratio=levels["ratio"])
    at_temp = int(np.argmin(np.abs(eq.TEMPS - temp)))
    print(f"note: drift, model {eq.drift_ppm(eq.TEMPS, levels['iout']):.0f} ppm/C, transistors "
          f"{eq.drift_ppm(eq.TEMPS, macro):.0f} ppm/C; T0 at MNw's gate {levels['t0'][at_temp]:.3f} "
          f"(blocks' curves), {record['t0_ac']:.3f} (noise_loop bench, 100 Hz)")
    print("note: noise at iout0, model / transistors (pA/rtHz): " + ", ".join(
        f"{point:g} Hz {noise.at(spectra['frequency'], model_noise, point) * 1e12:.3g} / "
        f"{noise.at(spectra['frequency'], spectra['macro'], point) * 1e12:.3g}" for point in SPECTRUM_POINTS))
    print(f"err_pct = {err:.4f}")
    return 0


def load_blocks(folder):
    data = np.load(os.path.join(folder, "blocks.npz"))
    curves = eq.Blocks(v1=data["v1"], vg=data["vg"], vbp=data["vbp"], vcp=data["vcp"], ln_iw=data["ln_iw"],
                       v1_centre=data["v1_centre"], vg_centre=data["vg_centre"])
    return curves, data["corr"], data["ratio"]


def load_record(folder):
    path = os.path.join(folder, "model.json")
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing (run the model bench nominally at this corner)")
    with open(path) as handle:
        return json.load(handle)


def sample_offsets(runs, corner_name):
    folders = sorted(glob.glob(os.path.join(runs, f"{corner_name}_sample_*")))
    if len(folders) < 20:
        raise TableError(f"{runs}: {len(folders)} sample runs at {corner_name}, need at least 20")
    offsets = {name: [] for name in PAIRS}
    for folder in folders:
        values, _ = read_pairs(os.path.join(folder, "pairs.txt"))
        for name in PAIRS:
            offsets[name].append(values[name])
    return {name: np.array(values) for name, values in offsets.items()}, len(folders)


def mc_figures(path):
    """make mc's 200-sample figures, or None where it has not been run."""
    if not path or not os.path.isfile(path):
        return None
    with open(path) as handle:
        figures = json.load(handle).get("figures", {})
    return figures


def report(nominal, sample_runs, mc_report, out, samples=10000, seed=1):
    failed = []
    record = load_record(os.path.join(nominal, "ss_cold"))
    curves, corr, ratio = load_blocks(os.path.join(nominal, "ss_cold"))
    offsets, count = sample_offsets(sample_runs, "ss_cold")
    print(f"Pelgrom coefficients from {count} samples of the pairs bench (ss, 1.62 V, -40 C):")
    sigmas = {}
    for name, (area, what) in mismatch.GEOMETRIES.items():
        sigma_pair = float(np.std(offsets[name], ddof=1))
        coefficient = mismatch.pelgrom(sigma_pair, area)
        sigmas[name] = mismatch.device_sigma(coefficient, area)
        print(f"  {what:28s} sigma(pair) {sigma_pair * 1e3:6.3f} mV  A {coefficient * 1e3:5.2f} mV um  "
              f"gm/I {record['gm_over_i'][name]:5.1f} /V")
    t = int(np.argmin(np.abs(eq.TEMPS - record["temp"])))
    shifts = mismatch.draw(sigmas, record["gm_over_i"], samples, seed)
    currents, outside = mismatch.outputs(curves, corr, ratio, t, shifts, samples)
    figures = mismatch.summary(currents)
    figures["outside_window"] = outside
    print(f"Model, {samples} samples at ss, 1.62 V, {eq.TEMPS[t]:g} C: branch 3 sigma "
          f"{figures['d01_3sigma_pct']:.2f} % (iout0/iout1), {figures['d23_3sigma_pct']:.2f} % (iout2/iout3); "
          f"average output {figures['mean_ua']:.2f} uA, sigma/mean {figures['sigma_over_mean'] * 100:.2f} %, "
          f"{figures['min_ua']:.2f} to {figures['max_ua']:.2f} uA; {outside} samples' crossings beyond the "
          f"branch bench's window (held at its edge)")
    print("  sigma/mean with one geometry's mismatch alone (the others held):")
    shares = {}
    for name, (_, what) in mismatch.GEOMETRIES.items():
        alone = {key: (value if key == name else 0.0) for key, value in sigmas.items()}
        found = mismatch.summary(mismatch.outputs(curves, corr, ratio, t, mismatch.draw(
            alone, record["gm_over_i"], samples, seed), samples)[0])
        shares[name] = found["sigma_over_mean"]
        print(f"    {what:28s} {found['sigma_over_mean'] * 100:5.2f} %")
    transistors = mc_figures(mc_report)
    if transistors is None:
        print(f"make mc's report ({mc_report}) is missing: the spread is not checked")
        failed.append("mismatch: make mc not run")
    else:
        checks = (("sigma/mean", figures["sigma_over_mean"], transistors.get("spec.mismatch_spread")),
                  ("iout0/iout1 3 sigma (%)", figures["d01_3sigma_pct"], transistors.get("spec.mismatch_01")),
                  ("iout2/iout3 3 sigma (%)", figures["d23_3sigma_pct"], transistors.get("spec.mismatch_23")))
        for name, model_value, transistor_value in checks:
            if transistor_value is None:
                print(f"  {name}: make mc's report has no figure")
                failed.append(name)
                continue
            ratio_found = model_value / abs(transistor_value)
            verdict = "agrees" if abs(ratio_found - 1) <= SPREAD_TOLERANCE else "DISAGREES"
            print(f"  {name}: model {model_value:.4g}, transistors (make mc, 200 samples) "
                  f"{abs(transistor_value):.4g}: {verdict} (within {SPREAD_TOLERANCE:.0%})")
            if verdict != "agrees":
                failed.append(name)
    typical = load_record(os.path.join(nominal, "tt"))
    print(f"Noise at iout0, tt, 27 C, 100 Hz to 10 MHz (pA/rtHz): model (block contributions) against "
          f"the macro's .noise")
    frequency = np.array(typical["noise_f_hz"])
    for point in (1e2, 3e2, 1e3, 3e3, 1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7):
        model_value = noise.at(frequency, typical["noise_model"], point)
        macro_value = noise.at(frequency, typical["noise_macro"], point)
        off_db = 20 * np.log10(model_value / macro_value)
        verdict = "agrees" if abs(off_db) <= NOISE_TOLERANCE_DB else "DISAGREES"
        print(f"  {point:8.0f} Hz  model {model_value * 1e12:8.3f}  transistors {macro_value * 1e12:8.3f}  "
              f"{off_db:+5.2f} dB  {verdict}")
        if verdict != "agrees":
            failed.append(f"noise at {point:g} Hz")
    corners = {name: load_record(os.path.join(nominal, name)) for name in ("tt", "ss_cold", "ff_hot")}
    print("Output current against temperature, model against the transistors (worst error, drift):")
    for name, found in corners.items():
        print(f"  {name:8s} err {found['err_pct']:.3f} %  drift model {eq.drift_ppm(eq.TEMPS, found['iout']):.0f}, "
              f"transistors {eq.drift_ppm(eq.TEMPS, found['iout_macro']):.0f} ppm/C")
    summary = {"temp_c": eq.TEMPS.tolist(),
               "iout_ua": {name: (np.array(found["iout"]) * 1e6).tolist() for name, found in corners.items()},
               "noise_f_hz": typical["noise_f_hz"], "noise_pa": (np.array(typical["noise_model"]) * 1e12).tolist(),
               "mismatch": figures, "spread_alone": shares, "sigmas_v": sigmas, "samples": samples, "pair_samples": count,
               "failed": failed}
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as handle:
        json.dump(summary, handle, indent=1)
    if failed:
        print("model report: not checked or disagrees: " + "; ".join(failed))
        return 1
    print("model report: every figure agrees with the transistors")
    return 0


def main(argv):
    try:
        if argv[1:2] == ["bench"] and len(argv) == 2:
            return bench()
        if argv[1:2] == ["report"] and len(argv) == 6:
            return report(*argv[2:6])
    except (TableError, eq.ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
