"""Mismatch through the model (doc/model.md).

Each device's gate-source offset at fixed current, d ~ N(0, sigma), with sigma = A / sqrt(W L) from
the Pelgrom coefficient A that the block Monte Carlo (pairs bench) gives for its geometry. The
offsets move the loop's curves (Shifts) and the copies' ratios by gm/I * (d_diode - d_copy):

    e_mpz = g_p  (d_mpb - d_mpz)        MPz's copy of the branch current into MNz
    e_mpg = g_p  (d_mpb - d_mpg)        MPg's copy into the MNg array
    e_fold = g_pc (d_mpcd - d_mpcm) + g_nd (d_mnd - d_mno)
    e_out[k] = g_pm (d_mpm_in - d_mpm_k)

then the loop is solved sample by sample (equations.crossing), and the outputs follow."""

import numpy as np

from . import equations as eq

# the pairs bench's geometries: name -> (drawn area of one side in um2, what it stands for)
GEOMETRIES = {
    "mnz": (4 * 30 * 1, "MNz, 2 x 2 of 30/1"),
    "mnw": (326 * 2, "MNw, 326/2"),
    "mr": (4 * 1.2 * 4, "MR, 2 x 2 of 1.2/4"),
    "mng": (16 * 0.57 * 0.5, "MNg, 4 x 4 of 0.57/0.5"),
    "mnc": (104 * 8, "MNc, 104/8"),
    "mnd": (60 * 4, "MNd and MNo, 60/4"),
    "mpb": (4 * 10 * 1, "MPb, 2 x 2 of 10/1"),
    "mpz": (4 * 41 * 1, "MPz and MPg, 2 x 2 of 41/1"),
    "mpc": (40 * 1, "MPcd and MPcm, 40/1"),
    "mpm": (30 * 5, "MPm, 30/5"),
}


def pelgrom(sigma_pair, area):
    """A (V um) from the pair's offset sigma: one device is sigma_pair / sqrt(2)."""
    return sigma_pair / np.sqrt(2.0) * np.sqrt(area)


def device_sigma(coefficient, area):
    """sigma (V) of one device of AREA (um2) with Pelgrom coefficient A (V um)."""
    return coefficient / np.sqrt(area)


def draw(sigmas, gm_over_i, samples, seed):
    """Shifts for SAMPLES circuits: SIGMAS and GM_OVER_I by geometry name (V, 1/V)."""
    rng = np.random.default_rng(seed)

    def offset(name):
        return rng.normal(0.0, sigmas[name], samples)

    d_mpb, d_mpz, d_mpg = offset("mpb"), offset("mpz"), offset("mpz")
    g_p = gm_over_i["mpz"]
    fold = (gm_over_i["mpc"] * (offset("mpc") - offset("mpc"))
            + gm_over_i["mnd"] * (offset("mnd") - offset("mnd")))
    d_in = offset("mpm")
    outputs = [gm_over_i["mpm"] * (d_in - offset("mpm")) for _ in range(4)]
    return eq.Shifts(d_mnz=offset("mnz"), d_mng=offset("mng"), d_mnw=offset("mnw"), d_mr=offset("mr"),
                     e_mpz=g_p * (d_mpb - d_mpz), e_mpg=g_p * (d_mpb - d_mpg), d_mnc=offset("mnc"),
                     e_fold=fold, e_out=outputs)


def outputs(blocks, corr, ratio, t, shifts, samples):
    """The four output currents of every sample at temperature index t, and how many samples'
    crossings fell outside the branch bench's window (their branch current is extrapolated)."""
    nominal_v1 = eq.crossing(blocks, t)[1][0]
    _, v1, vg = eq.crossing(blocks, t, shifts, samples)
    v1_low, v1_high, vg_low, vg_high = blocks.window(t)
    branch_v1 = v1 - shifts.d_mnw
    branch_vg = vg - shifts.d_mr
    outside = int(np.count_nonzero((branch_v1 < v1_low) | (branch_v1 > v1_high)
                                   | (branch_vg < vg_low) | (branch_vg > vg_high)))
    return np.array(eq.output_current(corr, ratio, t, v1 - nominal_v1, shifts)), outside


def summary(currents):
    """Branch mismatch 3 sigma (%) of iout0/iout1 and iout2/iout3, and the absolute spread of each
    sample's average output: mean, sigma/mean, min, max."""
    d01 = (currents[0] / currents[1] - 1) * 100
    d23 = (currents[2] / currents[3] - 1) * 100
    average = currents.mean(axis=0)
    return {"d01_3sigma_pct": 3 * float(np.std(d01)), "d23_3sigma_pct": 3 * float(np.std(d23)),
            "mean_ua": float(average.mean() * 1e6), "sigma_over_mean": float(average.std() / average.mean()),
            "min_ua": float(average.min() * 1e6), "max_ua": float(average.max() * 1e6)}
