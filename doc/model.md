# BOWTI model

model/ is a Python model of the macro's output current against temperature, its mismatch and its
noise, built from the blocks' own curves. Its parameters come from block benches
(benches/model/*.spice) that its command simulates at the corner signoff gives it, on the same leaf
netlists as every other bench (extracted from layout where drawn). Nothing is cached: each run
simulates its blocks and the whole macro again.

## Equations

The loop settles where the Widlar branch carries the current that sets its own gate (model/equations.py):

    I = Iw(V1(I), Vg(I))

| curve | what it is | bench |
|---|---|---|
| V1(I) | MNz's diode voltage at the copy MPz gives of the branch current I | pside: the loop cut at MNw's gate, a current sink for the branch on vbp, with bowti_ztc and bowti_casbias |
| Vg(I) | the MNg array's voltage at MPg's copy of I | pside |
| Iw(v1, vg) | MNw gated by v1 over the triode MR gated by vg, into its own diode MPb | branch: bowti_widlar with v1 held at 0 (MNz off), its ground sensed |
| Ic(v1) | the current the correction stage sinks from iref, at the crossing's vg and vcp, iref held at the mirror diode's level | corr |
| M | the distribution mirror's ratio, mean output over iref, into the next stages | outmir |

    iout(T) = M(T) * Ic(v1*(T))

The crossing is found by bisection on ln I at each temperature of the drift bench (-40 to 85 C in
5 C steps). The loop has two paths, through v1 (a_v1) and through vg (a_vg), each d ln Iw / d ln I:
a change that moves the branch by x moves the loop by x / (1 - a_v1 - a_vg). Cut at MNw's gate, as
the stab bench cuts it, the return ratio is T0 = a_v1 / (1 - a_vg). At tt the block curves give
T0 = 0.381, and the .ac of the cut loop (noise_loop bench) gives 0.380 at 100 Hz.

Noise (model/noise.py): the open loop's noise at v1 (the noise_loop bench: MNz, the branch, the
copies and MNg all inside), closed through 1/|1 - T0(f)|, times the correction stage's gc = dIc/dv1;
the correction stage's own noise; both through the mirror's transfer H(f) (its filter), and the
mirror's own noise added:

    S_out(f) = |H(f)|^2 (gc^2 S_v1(f) / |1 - T0(f)|^2 + S_corr(f)) + S_mirror(f)

Mismatch (model/mismatch.py): each device's gate-source offset at fixed current, with the sigma of
its Pelgrom coefficient A / sqrt(W L), moves the same curves: MNz's offset adds to v1, MNg's to vg,
MNw's and MR's take from their gates, and a copy's ratio moves by gm/I (d_diode - d_copy) (MPz and
MPg against MPb, the fold MPcd/MPcm and MNd/MNo, each output MPm against the diode). The pairs bench
gives the coefficients: each geometry as drawn (series stacks and multipliers) as two diodes at its
running current, one Monte Carlo sample a run.

## Runs and results

`signoff run signoff/bowti.toml` runs the model's command bench (`python3 -m model bench`) at tt,
ss_cold and ff_hot, on the extracted top and leaves, and judges err_pct, the worst
|model - transistors| / transistors of the mean output from -40 to 85 C, against model_agree (1 %).
`make model` (`signoff sim signoff/bowti.toml model --corner tt,ss_cold,ff_hot`, then 200 samples of
its pairs at ss_cold, then `python3 -m model report`; run `make mc` first) gave on this revision:

| corner | err_pct | drift, model | drift, transistors (model bench's macro deck) |
|---|---|---|---|
| tt | 0.072 % | 89 ppm/C | 89 ppm/C |
| ss_cold | 0.041 % | 186 ppm/C | 190 ppm/C |
| ff_hot | 0.112 % | 183 ppm/C | 175 ppm/C |

Pelgrom coefficients from 200 samples of the pairs bench at ss, 1.62 V, -40 C (one device's sigma
times the square root of its drawn area):

| device | geometry | A (mV um) | gm/I (1/V) | sigma/mean of the output, this device alone |
|---|---|---|---|---|
| MNz | 2 x 2 of 30/1 | 3.59 | 23.4 | 1.13 % |
| MNw | 326/2 | 3.18 | 31.1 | 0.17 % |
| MR | 2 x 2 of 1.2/4 | 3.96 | 8.2 | 0.72 % |
| MNg | 4 x 4 of 0.57/0.5 | 6.87 | 7.3 | 2.56 % |
| MNc | 104/8 | 3.27 | 21.6 | 0.23 % |
| MNd, MNo | 60/4 | 3.10 | 12.6 | 0.35 % |
| MPb | 2 x 2 of 10/1 | 5.72 | 17.5 | 4.14 % |
| MPz, MPg | 2 x 2 of 41/1 | 6.61 | 17.6 | 1.66 % |
| MPcd, MPcm | 40/1 | 6.06 | 18.7 | 2.53 % |
| MPm | 30/5 | 5.60 | 9.8 | 0.50 % |

The 10,000-sample estimate at ss, 1.62 V, -40 C, against `make mc` (200 samples of the whole macro
on the schematic leaves, crossings/bowti_mc.toml):

| figure | model, 10,000 samples | transistors, 200 samples |
|---|---|---|
| iout0/iout1, 3 sigma | 1.87 % | 2.01 % |
| iout2/iout3, 3 sigma | 1.90 % | 2.05 % |
| sigma/mean of the average output | 5.93 % | 6.21 % |
| average output, range | 8.62 to 13.75 uA (mean 11.11) | 9.58 to 13.44 uA (mean 11.25) |

The estimate is linear in the coefficients (5.93 %, 2.96 % and 0.59 % at one, one half and one
tenth of them, on the receive-only revision's run). The absolute spread is the loop's and the fold's: MPb (the branch's small diode,
40 um2) sets the most, then the MNg array (short 0.57/0.5 units, A = 6.9 mV um, the worst
coefficient of the macro) and the fold's PMOS pair MPcd/MPcm. With the same coefficients the model
gave, on the receive-only revision, 5.16 % with MPb at twice its area, 4.83 % with MPcd and MPcm at twice theirs as well, and
4.48 % with the MNg array doubled too: the 5 % design target (open, signoff/pending) wants area in
those three places, and a larger vbp mirror has already cost the wake once (doc/failures.md).

Noise at iout0, tt, 27 C (pA/rtHz), the model against the macro's .noise (the model bench's
noise_macro deck, the same analysis as the noise bench):

| frequency | 100 Hz | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|---|---|
| model | 157 | 59.8 | 12.2 | 1.74 | 1.15 | 1.11 |
| transistors | 160 | 60.7 | 12.0 | 1.76 | 1.18 | 1.12 |

`make model` checks each figure: the spread and the branch mismatch within 30 % of make mc's, the
noise within 1.5 dB at every point from 100 Hz to 10 MHz; it exits non-zero where one disagrees or
where make mc has not been run. In this run every figure agreed, and no sample's crossing fell
outside the branch bench's window (the report counts those it would have to hold at the edge).

## Limits of the model

- The vg noise that reaches iref through the correction stage's cascode gates, and not through the
  loop, is left out (a cascode gate's share is under 1 % of its gm).
- The mismatch of the cascodes is left out, and an array's offset is taken as its area's (the pairs
  bench draws each array whole, so its own arrangement is in the coefficient).
- The pairs run at each device's design current, not at every corner's.
- The model's drift differs from the transistors' by up to 9 ppm/C: err_pct judges the current,
  and 0.11 % over 125 C is 9 ppm/C of slope.
