# Crossings

The skewed corners (R8), fast process at low supply and the mismatch spread at sf, 1.62 V, -40 C
are run outside CI with `make crossings`, which runs `signoff run crossings/bowti_crossings.toml`
(the extraction of the drawn top: every leaf and the wires between them from layout) and `signoff run
crossings/bowti_crossings_probes.toml` (the device probes, on the schematic leaves). The
configurations carry their own rows with the specification's limits (output current, drift,
start-up, wake) and the project's rows (t_open, brownout recovery, the mismatch samples, the
injector, the headroom of every stack, the ZTC point and vg's slope). The last full run was of the
revision before bowti_settle's restart delay; on this revision the start-up, wake, t_open and
short-low columns were run again (`signoff sim crossings/bowti_crossings.toml shortlow wake startup
--corner sf,fs,ff_low,sf_cold`, extracted). The other columns, the mismatch samples and the probes
are that earlier run's: the restart delay acts only in the 2.5 us after a wake and moves no DC
current.

| corner | iout (uA) | drift (ppm/C) | start-up | wake (us) | wake after a short low (us) | t_open (us) | brownout (us) | vg slope (mV/K) | V_ZTC,n |
|---|---|---|---|---|---|---|---|---|---|
| sf, 1.8 V, 27 C | 8.38 | 423 | **0** | 1.82 | 1.83 | **2.58** | 1.43 | -0.116 | 0.882 V |
| fs, 1.8 V, 27 C | 11.23 | 355 | 1 | 1.34 | 1.37 | 2.35 | 1.03 | -0.118 | 0.932 V |
| ff, 1.62 V, 85 C | 8.85 | 190 | **0** | 1.79 | 1.79 | 2.29 | 1.17 | -0.148 | 0.893 V |
| sf, 1.62 V, -40 C | 8.13 | 437 | 1 | 1.83 | 1.82 | **2.71** | 1.13 | -0.116 | 0.882 V |

These are runs of the transmit-mode macro's drawn top (extracted). The wake and t_open columns are
the worst of the receive run and the runs at codes 0 and 3. The wake after a short low is the
shortlow bench's (row wake_short: lows on en of 40 ns to 1 us, each judged 12 us and more after the
rising edge): the bypass opens 2.21 to 2.65 us after the edge, and the outputs are within 0.44 %
13 us after it. At ff, 1.62 V, 85 C the same benches run in CI as one of the twelve corners of
signoff/bowti_wake_corners.toml, which meets the wake row at all of them (1.79 us at worst, this
corner).

t_open at sf, 1.8 V, 27 C is now over its 2.5 us (it was met with 4 ns to spare): bowti_settle's
restart delay ends no earlier at low supply and lasts longest where the loop restarts slowest, and
it tells this by the NMOS threshold (an NMOS inversion capacitor and an inverter whose threshold
follows the NMOS), which at sf (slow NMOS, fast PMOS) says short while the loop, slow with a fast
PMOS, restarts late; the fixed part of the delay then runs past the window's delay. The wake there
is met (1.82 us); listed in signoff/pending (crossing_t_open_sf).

Mismatch at sf, 1.62 V, -40 C, 100 samples (`signoff sim crossings/bowti_crossings.toml mismatch`,
extracted, with the mismatch bench that applies the codes in its transient): every output lies
within 6.58 to 9.59 uA at code 1 (row 5 to 20 uA) and every sample opened its bypass; at code 0 the
outputs lie within 4.91 to 7.19 uA, and 6 of the 400 fall below 5 uA (crossings row mismatch_abs_c0,
missed, signoff/pending). In the full `make crossings` run, before the bench changed, sample 8's
operating points failed to converge and both range rows had no figure (doc/failures.md).

The probes (schematic leaves): injector after start at most 8e-6 uA; the loop keeps 0.100 V and the
mirror's stacks 0.103 V at sf, 1.62 V, -40 C; the iref sink under the mirror's input keeps 0.062 V,
below its 0.1 V row there as at the specification's corners (bowti_probes:spec:headroom_iref).

Four rows miss at the crossings, all outside the specification's three corners, and all stay in
signoff/pending (t_open at sf, 1.8 V, 27 C is above; the others):

- t_open at sf, 1.62 V, -40 C: 2.71 us against 2.5 us (2.71 us before the restart delay's inversion
  capacitor, 2.69 us before the restart delay, 2.59 us on the receive-only macro). The drawn settle
  leaf's wiring adds about 0.2 us everywhere (doc/failures.md), the top's wires about 30 ns more,
  and the loop settles slowest at slow NMOS and low supply; the settle timer is now faster (MPt
  2.5/10) but starts later at this corner. - Start-up from every internal net at vdd, at ff, 1.62 V,
  85 C and at sf, 1.8 V, 27 C: the run opens the bypass while the loop is still high (it overshoots
  to about 3.6 times its current from that state), and the chain then holds the error for tens of
  microseconds: the run ends 3.26 % above the zero-current run at ff_low (fast fell 1.24 us after
  the start) and 1.15 % above at sf (1.51 us). In that run bowti_settle's restart delay starts timed
  out (te at vdd, as every net), so it does not hold the bypass; the other two runs agree within
  0.39 %. The window compares the output copy with a copy of the diode's current lagged by about
  0.15 us; at 3 times the current the lag shows only 7 % and the window lets the delay start, and
  the delay's timer, charged by a copy of the same current, runs three times fast. sf started on the
  receive-only macro, whose timer was slower (MPt 1.5/10); the faster timer (2.5/10, set so the
  drawn macro opens its bypass by 2.5 us) is the likely cause, not tried here. doc/failures.md has
  the entry and the attempts.

The drift at the skewed corners (423 and 437 ppm/C with slow NMOS; 510 and 524 on the receive-only
macro) is within the 600 ppm/C limit; the crossing's balance is set at tt.
