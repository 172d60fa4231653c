# Crossings

These are runs of the receive-only macro; `make crossings` was not run on the transmit-mode
revision (signoff/pending lists its expected misses at codes 0 and 3).

The skewed corners (R8), fast process at low supply and the mismatch spread at sf, 1.62 V, -40 C
are run outside CI with `make crossings`, which runs `signoff run crossings/bowti_crossings.toml`
(the extraction of the drawn top: every leaf and the wires between them from layout) and `signoff run
crossings/bowti_crossings_probes.toml` (the device probes, on the schematic leaves). The
configurations carry their own rows with the specification's limits (output current, drift,
start-up, wake) and the project's rows (t_open, brownout recovery, the mismatch samples, the
injector, the headroom of every stack, the ZTC point and vg's slope). The last run gave:

| corner | iout (uA) | drift (ppm/C) | start-up | wake (us) | t_open (us) | brownout (us) | vg slope (mV/K) | V_ZTC,n |
|---|---|---|---|---|---|---|---|---|
| sf, 1.8 V, 27 C | 8.27 | 510 | 1 | 1.77 | 2.49 | 1.38 | -0.116 | 0.882 V |
| fs, 1.8 V, 27 C | 11.11 | 276 | 1 | 1.30 | 2.20 | 0.97 | -0.118 | 0.932 V |
| ff, 1.62 V, 85 C | 8.77 | 263 | **0** | 1.72 | 2.18 | 1.11 | -0.148 | 0.893 V |
| sf, 1.62 V, -40 C | 7.98 | 524 | 1 | 1.82 | **2.59** | 1.09 | -0.116 | 0.882 V |

Mismatch at sf, 1.62 V, -40 C: every output of 100 samples lies within 5.76 to 9.57 uA (row 5 to
20 uA; 6.19 to 9.91 uA before the top was drawn), and every sample opened its bypass. The probes: injector after start at most 8e-6 uA;
the tightest stack keeps 0.100 V (the loop) at sf, 1.62 V, -40 C, every other 0.103 V or more.

Two rows miss at the crossings, both outside the specification's three corners, and both stay in
signoff/pending:

- t_open at sf, 1.62 V, -40 C: 2.59 us against 2.5 us (2.55 us before the top was drawn). The
  drawn settle leaf's wiring adds about 0.2 us everywhere (doc/failures.md), the top's wires about
  30 ns more, and the loop settles slowest at slow NMOS and low supply.
  (Before the settle leaf was drawn, t_open there was 2.30 us and the wake 2.37 us against 2 us,
  because the bypass opened before the loop had settled; with the later opening the wake is met.)
- Start-up at ff, 1.62 V, 85 C: the run from every internal net at vdd opens the bypass while the
  loop is still about 4 % high (it overshoots to 3.6 times its current from that state), and the
  chain then holds the error for tens of microseconds, so the three runs disagree by more than
  1 %. The window compares the output copy with a copy of the diode's current lagged by about
  0.15 us; at 3 times the current the lag shows only 7 % and the window lets the delay start,
  and the delay's timer, charged by a copy of the same current, runs three times fast.
  doc/failures.md has the entry and the attempts.

The drift at the skewed corners (510 and 524 ppm/C with slow NMOS) is within the 600 ppm/C limit
but twice the figure before the loop's devices became arrays (256 ppm/C at sf); the crossing's
balance is set at tt.
