"""BOWTI's model equations (doc/model.md).

The loop settles where the Widlar branch carries the current that sets its own gate:

    I  = Iw(V1(I), Vg(I))                 the crossing, solved for the branch current I
    V1(I)   MNz's diode voltage at the copy MPz gives of I           (pside bench)
    Vg(I)   the MNg array's voltage at the copy MPg gives of I        (pside bench)
    Iw(v1, vg)  MNw gated by v1 over the triode MR gated by vg         (branch bench)

and the outputs carry the correction stage's current through the distribution mirror:

    iout = M * Ic(v1*, vg*)               Ic: corr bench;  M: outmir bench

The loop has two paths, through v1 (a_v1) and through vg (a_vg), each d ln Iw / d ln I at the
crossing: a change that moves the branch's current by x moves the loop's by x / (1 - a_v1 - a_vg).
Cut at MNw's gate (as the stab bench cuts it) its return ratio is T0 = a_v1 / (1 - a_vg).

Mismatch enters as shifts of the same curves: a device's gate-source offset at fixed current (its
standard deviation from the Pelgrom coefficients of the block Monte Carlo) moves v1, vg, the
branch's inputs or a copy's ratio. Noise enters the same way, in the spectrum (noise.py)."""

from dataclasses import dataclass, field

import numpy as np

# the sweeps of the block benches (benches/model/*.spice); the temperatures are the drift bench's
TEMPS = np.arange(-40.0, 85.0 + 1e-9, 5.0)
IW = np.arange(0.8e-6, 6e-6 + 1e-12, 0.05e-6)
# the branch bench's window around its centre (times its scale): v1w offsets, vg offsets
V1W = np.arange(-0.024, 0.024 + 1e-9, 0.004)
VG = np.arange(-0.10, 0.10 + 1e-9, 0.02)
DV1 = np.arange(-0.03, 0.03 + 1e-9, 0.002)


class ModelError(Exception):
    """The loop has no crossing inside the benches' sweeps, or a curve is out of its range."""


@dataclass
class Blocks:
    """Block curves at one corner. pside arrays are [temperature, branch current] over TEMPS x IW;
    ln_iw is [vg, temperature, v1w] over the branch bench's window: v1w = v1_centre[t] +
    v1_scale * V1W, vg = vg_centre[t] + vg_scale * VG."""
    v1: np.ndarray
    vg: np.ndarray
    vbp: np.ndarray
    vcp: np.ndarray
    ln_iw: np.ndarray
    v1_centre: np.ndarray
    vg_centre: np.ndarray
    v1_scale: float = 1.0
    vg_scale: float = 1.0

    def window(self, t):
        """The branch window's v1w and vg bounds at temperature index t (one step inside)."""
        v1_step, vg_step = self.v1_scale * (V1W[1] - V1W[0]), self.vg_scale * (VG[1] - VG[0])
        return (self.v1_centre[t] + self.v1_scale * V1W[0] + v1_step,
                self.v1_centre[t] + self.v1_scale * V1W[-1] - v1_step,
                self.vg_centre[t] + self.vg_scale * VG[0] + vg_step,
                self.vg_centre[t] + self.vg_scale * VG[-1] - vg_step)


@dataclass
class Shifts:
    """Mismatch of one or many samples (arrays broadcast together; zero is the nominal circuit).
    d_*: a device's gate-source offset at fixed current (V); e_*: a copy's relative error."""
    d_mnz: np.ndarray = 0.0
    d_mng: np.ndarray = 0.0
    d_mnw: np.ndarray = 0.0
    d_mr: np.ndarray = 0.0
    e_mpz: np.ndarray = 0.0
    e_mpg: np.ndarray = 0.0
    d_mnc: np.ndarray = 0.0
    e_fold: np.ndarray = 0.0
    e_out: list = field(default_factory=lambda: [0.0, 0.0, 0.0, 0.0])


def interp_rows(x, xs, rows):
    """Linear interpolation of each row of ROWS (over XS) at X, X an array or a scalar."""
    x = np.asarray(x, dtype=float)
    step = xs[1] - xs[0]
    pos = np.clip((x - xs[0]) / step, 0.0, len(xs) - 1.000001)
    low = pos.astype(int)
    frac = pos - low
    return rows[..., low] * (1.0 - frac) + rows[..., low + 1] * frac


def quadratic(x, xs, values):
    """Three-point (Lagrange) interpolation of VALUES [len(xs), ...] over the even grid XS at X."""
    x = np.asarray(x, dtype=float)
    step = xs[1] - xs[0]
    mid = np.clip(np.rint((x - xs[0]) / step).astype(int), 1, len(xs) - 2)
    u = (x - xs[mid]) / step
    index = np.arange(values.shape[-1]) if values.ndim > 1 else None
    pick = (lambda k: values[k, index]) if index is not None else (lambda k: values[k])
    return (pick(mid - 1) * u * (u - 1) / 2 - pick(mid) * (u - 1) * (u + 1)
            + pick(mid + 1) * u * (u + 1) / 2)


def branch_ln_current(blocks, t, v1, vg):
    """ln Iw(v1, vg) at temperature index t: linear in v1 on the window's 4 mV steps (ln Iw is
    nearly linear there, MNw being in weak inversion), quadratic in vg on its 20 mV steps. Inputs
    beyond the window are held at its edge: crossing() keeps its answer inside."""
    x = (np.asarray(v1, dtype=float) - blocks.v1_centre[t]) / blocks.v1_scale
    y = (np.asarray(vg, dtype=float) - blocks.vg_centre[t]) / blocks.vg_scale
    rows = interp_rows(np.clip(x, V1W[0], V1W[-1]), V1W, blocks.ln_iw[:, t, :])   # [vg grid, samples]
    return quadratic(np.clip(y, VG[0], VG[-1]), VG, rows if rows.ndim > 1 else rows[:, None])


def loop_residual(blocks, t, ln_i, shifts):
    """ln Iw(V1(I), Vg(I)) - ln I: positive where the branch would carry more than I."""
    current = np.exp(ln_i)
    v1 = np.interp(current * (1 + shifts.e_mpz), IW, blocks.v1[t]) + shifts.d_mnz
    vg = np.interp(current * (1 + shifts.e_mpg), IW, blocks.vg[t]) + shifts.d_mng
    ln_iw = branch_ln_current(blocks, t, v1 - shifts.d_mnw, vg - shifts.d_mr)
    return np.ravel(ln_iw) - ln_i, v1, vg


def bracket(blocks, t):
    """The pside currents whose v1 and vg both lie inside the branch window (one step in)."""
    v1_low, v1_high, vg_low, vg_high = blocks.window(t)
    inside = ((blocks.v1[t] > v1_low) & (blocks.v1[t] < v1_high)
              & (blocks.vg[t] > vg_low) & (blocks.vg[t] < vg_high))
    if not np.any(inside):
        raise ModelError(f"no branch current keeps v1 and vg inside the branch window at {TEMPS[t]:g} C")
    index = np.flatnonzero(inside)
    if np.any(np.diff(index) != 1):
        raise ModelError(f"the pside curve leaves and re-enters the branch window at {TEMPS[t]:g} C")
    return IW[index[0]], IW[index[-1]]


def crossing(blocks, t, shifts=None, samples=1):
    """The loop's branch current I and its levels v1, vg at temperature index t, by bisection on
    ln I (the residual falls through zero where T0 < 1)."""
    shifts = shifts or Shifts()
    first, last = bracket(blocks, t)
    low = np.full(samples, np.log(first))
    high = np.full(samples, np.log(last))
    f_low = loop_residual(blocks, t, low, shifts)[0]
    f_high = loop_residual(blocks, t, high, shifts)[0]
    if np.any(f_low <= 0) or np.any(f_high >= 0):
        raise ModelError(f"no crossing inside {first:.3g}..{last:.3g} A at {TEMPS[t]:g} C")
    for _ in range(50):
        mid = 0.5 * (low + high)
        above = loop_residual(blocks, t, mid, shifts)[0] > 0
        low = np.where(above, mid, low)
        high = np.where(above, high, mid)
    ln_i = 0.5 * (low + high)
    _, v1, vg = loop_residual(blocks, t, ln_i, shifts)
    return np.exp(ln_i), v1, vg


def loop_gains(blocks, t, current):
    """The loop's two paths at its crossing: a_v1 (through MNz's v1 into MNw's gate) and a_vg
    (through MNg's vg into MR), each d ln Iw / d ln I; T0 at MNw's gate, where the stab bench and
    the noise_loop bench cut it, is a_v1 / (1 - a_vg) (the vg path stays closed there)."""
    step, dv = 0.005, 1e-3
    up, down = current * np.exp(step), current * np.exp(-step)
    dv1 = (np.interp(up, IW, blocks.v1[t]) - np.interp(down, IW, blocks.v1[t])) / (2 * step)
    dvg = (np.interp(up, IW, blocks.vg[t]) - np.interp(down, IW, blocks.vg[t])) / (2 * step)
    v1 = np.interp(current, IW, blocks.v1[t])
    vg = np.interp(current, IW, blocks.vg[t])
    by_v1 = (branch_ln_current(blocks, t, v1 + dv, vg) - branch_ln_current(blocks, t, v1 - dv, vg)) / (2 * dv)
    by_vg = (branch_ln_current(blocks, t, v1, vg + dv) - branch_ln_current(blocks, t, v1, vg - dv)) / (2 * dv)
    a_v1 = float(np.ravel(by_v1)[0] * dv1)
    a_vg = float(np.ravel(by_vg)[0] * dvg)
    return a_v1, a_vg, a_v1 / (1.0 - a_vg)


def loop_levels(blocks):
    """The crossing at every temperature: branch current, v1, vg, vbp, vcp and T0."""
    levels = {name: np.zeros(len(TEMPS)) for name in ("iw", "v1", "vg", "vbp", "vcp", "a_v1", "a_vg", "t0")}
    for t in range(len(TEMPS)):
        current, v1, vg = crossing(blocks, t)
        levels["iw"][t] = current[0]
        levels["v1"][t] = v1[0]
        levels["vg"][t] = vg[0]
        levels["vbp"][t] = np.interp(current[0], IW, blocks.vbp[t])
        levels["vcp"][t] = np.interp(current[0], IW, blocks.vcp[t])
        levels["a_v1"][t], levels["a_vg"][t], levels["t0"][t] = loop_gains(blocks, t, current[0])
    return levels


def correction_current(corr, t, v1_offset):
    """Ic at temperature index t for v1 moved by V1_OFFSET from the crossing (ln Ic linear in v1
    across the corr bench's 2 mV steps). CORR is [temperature, DV1]. An offset beyond the sweep
    raises: held at the edge it would flatten the spread."""
    v1_offset = np.asarray(v1_offset, dtype=float)
    if np.any(np.abs(v1_offset) > DV1[-1]):
        raise ModelError(f"v1 moved {np.max(np.abs(v1_offset)) * 1e3:.1f} mV from the crossing, beyond "
                         f"the corr bench's {DV1[-1] * 1e3:.0f} mV")
    return np.exp(np.interp(v1_offset, DV1, np.log(corr[t])))


def output_current(corr, ratio, t, v1_offset=0.0, shifts=None):
    """Each output: the mirror's ratio M times the correction stage's current, with mismatch."""
    shifts = shifts or Shifts()
    ic = correction_current(corr, t, v1_offset - shifts.d_mnc) * (1 + shifts.e_fold)
    return [ratio[t] * ic * (1 + error) for error in shifts.e_out]


def drift_ppm(temps, current):
    """Box drift (ppm/C) as the drift bench prints it: (max - min) / (value at 27 C * 125 C)."""
    current = np.asarray(current, dtype=float)
    typical = np.interp(27.0, temps, current)
    return float((current.max() - current.min()) / (typical * (temps[-1] - temps[0])) * 1e6)


def worst_error_pct(model, transistors):
    """The worst of |model - transistors| / transistors, in %."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise ModelError(f"model ({model.shape}) and transistors ({transistors.shape}) differ in length")
    if np.any(transistors <= 0):
        raise ModelError("a transistor-level current that is not positive")
    return float(np.max(np.abs(model - transistors) / transistors) * 100)
