"""The output noise from the blocks' own contributions (doc/model.md):

    S_out(f) = |H(f)|^2 * ( gc^2 * S_v1(f) / |1 - T0(f)|^2 + S_corr(f) ) + S_mirror(f)

S_v1    the loop's open-loop noise at v1, cut at MNw's gate (noise_loop bench: MNz, the branch, the
        copies and MNg's vg all inside), T0(f) the return ratio at that cut (same bench, .ac)
gc      dIc/dv1 of the correction stage (corr bench), S_corr its own output noise (noise_corr)
H(f)    the distribution mirror's transfer iout / iref, its filter included, and S_mirror its own
        output noise (noise_outmir: the chain, the diode and output devices)

The vg noise that reaches iref through the correction stage's cascode gates, and not through the
loop, is left out: a cascode gate moves its current by under 1 % of its gm."""

import numpy as np


def output_density(h, gc, v1_open, t0, corr, mirror):
    """Output noise current density (A/rtHz) at each frequency, from the terms above."""
    loop = gc * np.asarray(v1_open) / np.abs(1.0 - np.asarray(t0))
    return np.sqrt(np.abs(h) ** 2 * (loop ** 2 + np.asarray(corr) ** 2) + np.asarray(mirror) ** 2)


def shares(h, gc, v1_open, t0, corr, mirror):
    """Each term's density at the output (A/rtHz): loop, correction stage, mirror."""
    loop = np.abs(h) * gc * np.asarray(v1_open) / np.abs(1.0 - np.asarray(t0))
    return {"loop": loop, "corr": np.abs(h) * np.asarray(corr), "mirror": np.asarray(mirror)}


def at(frequency, spectrum, point):
    """A density at POINT (Hz), interpolated on log-log axes."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{point} Hz is outside the spectrum {frequency[0]:g}..{frequency[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(spectrum))))
