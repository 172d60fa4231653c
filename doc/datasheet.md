# BOWTI datasheet

BOWTI is a MOSFET-only bias macro for a SKY130 radio SoC. It sources four 10 uA currents, one each
for the LNA, the mixer, the VCO buffer and the baseband. Zero-temperature-coefficient (ZTC) biasing
holds them flat from -40 to 85 C: an NMOS diode array at its ZTC point sets the gate of the triode
degeneration in a self-biased MOS Widlar loop, and a long device below its ZTC point trims the slope
that remains. The outputs come from a cascoded mirror of quarter-units whose gate line is filtered;
a bypass keeps the filter out of the way until the outputs have settled after a wake. In transmit
mode a two-bit code an output steers one or two of its six quarters to the output or to a dump, for
0.75, 1, 1.25 or 1.5 times the receive current, while a hold input keeps the bypass closed. It
sleeps on a pin and wakes within 2 us. Only nfet_01v8 and pfet_01v8 are used: no resistor,
capacitor or bipolar device.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | the one supply |
| vss | ground | 0 V | the one ground (and the substrate) |
| en | input | vdd CMOS | 1 runs, 0 sleeps; a low shorter than the deglitch's delay (31.8 ns at ff_hot, 43.6 ns at tt, 67.5 ns at ss_cold) is ignored, though one within a few ns of it can get part way (40 ns at tt: the bypass closes and opens again 1.86 us later, the outputs within 0.1 %); any longer low is a sleep, and the wake from it meets the wake row, 1.79 us at worst, at every crossing of 1.62 and 1.98 V with -40 and 85 C at tt, ss and ff and at tt, ss_cold and ff_hot (run after lows of 40 ns to 1 us and from a long sleep; below); driven by SoC logic (the benches drive it through 2 kOhm with 1 ns edges) |
| hold | input | CMOS, a high down to 0.36 V below vdd | 1 keeps the filter's bypass closed; raise it before a code changes, lower it once the codes are set: the bypass opens about 0.4 us after it falls |
| code0[1:0] .. code3[1:0] | input | as hold | output k's code: (3 + code) quarter-units, 0.75 to 1.5 times the receive current; 1 is receive; change only while hold is 1 |
| iout0 | output, sourced | 10 uA at code 1 | LNA |
| iout1 | output, sourced | 10 uA at code 1 | mixer |
| iout2 | output, sourced | 10 uA at code 1 | VCO buffer |
| iout3 | output, sourced | 10 uA at code 1 | baseband |

A mode change, as the control logic drives it: hold up, two cycles of its clock (8 to 50 MHz), the
new codes, four more cycles, hold down. The changed outputs reach 1 % of their new current within
0.63 us of a tx edge three cycles before hold rises, the unchanged ones stay within 2 %, and the
bypass opens within 1.5 us (schematic; the results table gives the extracted figures).

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| load, each output | the next stage's NMOS diode (4/1, with one 4/1 copy in the benches) and 2 pF to vss |
| output voltage | from vss up to the compliance: at code 3, 1.34 V at ss, 1.62 V, -40 C and 1.50 V at tt, the highest output voltage that keeps the current within 1 % of its value into the load (`signoff run signoff/bowti_outmir.toml`, the drawn mirror) |
| process corners signed off | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V, 85 C); the skewed corners and fast process at low supply in doc/crossings.md |

## Results

The limits are the specification's, with the project's own rows marked. Extracted: the drawn top
(every leaf and the wires between them from layout), from `signoff run signoff/bowti.toml` as CI
runs it on this revision. Schematic: `signoff sim signoff/bowti.toml BENCH
--corner tt,ss_cold,ff_hot --schematic`. Each cell gives tt, then the worst corner.

| row | limit | schematic: tt; worst | extracted: tt; worst | status |
|---|---|---|---|---|
| output current, typical (tt only) | 9.5 to 10.5 uA | 9.98 | 9.84 | met |
| output current, every corner | 5 to 20 uA | 9.98; 9.00 (ff_hot), 11.28 (ss_cold) | 9.84; 8.87 (ff_hot), 11.12 (ss_cold) | met |
| drift, box, -40 to 85 C | 600 ppm/C | 98; 211 (ss_cold) | 89; 190 (ss_cold) | met |
| wake to 1 % of the DC current, codes 0, 1 and 3 | 2 us | 1.41; 1.60 (ff_hot) | 1.53; 1.71 (ff_hot) | met |
| mismatch 3 sigma, iout0/iout1, iout2/iout3 (50 samples, ss_cold) | 3 % | 2.22, 2.16 | 2.07, 1.72 | met |
| every mismatch sample starts (50, ss_cold) | all | all | all | met |
| supply sensitivity, 1.62 to 1.98 V | 4 %/V | 1.42; 1.99 (ss_cold) | 1.43; 1.98 (ss_cold) | met |
| output noise at 100 kHz (tt) | 5 pA/rtHz | 1.79 | 1.76 | met |
| supply current, enabled (tt) | 150 uA | 127.7 | 125.4 | met |
| supply current, asleep (ff_hot) | 250 nA | 18.4 | 19.8 | met |
| start-up from either rail and the zero-current state | all start | tt misses (below); ss_cold, ff_hot all | all, every corner | met |
| loop gain margin | 3 dB | 8.36; 7.81 (ss_cold) | 8.42; 7.87 (ss_cold) | met |
| model against transistors, I(T) worst error | 1 % | | 0.072; 0.112 (ff_hot) | met |
| drift at typical (stretch) | 100 ppm/C | 98 | 89 | met |
| supply rejection at 1 MHz (stretch) | 40 dB | 35.4; 29.1 (ss_cold) | 29.6; 25.0 (ss_cold) | missed, pending |
| bypass open after the enable edge, t_open (project row) | 2.5 us | 1.94; 1.94 | 2.44; 2.44 | met |
| wake after a low on en of 40 ns to 1 us, to 1 % of the DC current (project row) | 2 us | 1.41; 1.61 (ff_hot) | 1.53; 1.72 (ff_hot) | met |
| recovery from a 20 us dip to 1.2 V (project row) | 2 us | 1.11; 1.10 (ff_hot) | 1.19; 1.25 (ff_hot) | met |
| every mismatch sample within 5 to 20 uA (50, ss_cold; project row) | 5 to 20 uA | 9.58 to 13.50 | 9.43 to 12.79 | met |
| ZTC point of the MNz geometry (project row) | 0.6 to 1.2 V | 0.907; 0.893 to 0.922 | 0.907; 0.893 to 0.922 | met |
| vg's steepest slope (project row) | -0.183 to -0.051 mV/K | -0.117; -0.082 (ss_cold) | -0.118; -0.082 (ss_cold) | met |
| ratio error, each code against (3 + code)/4 times code 1 (project row) | +-1 % | 0.007; 0.020 (ss_cold) | 0.0065; 0.020 (ss_cold) | met |
| every output at every code (project row) | 5 to 20 uA | 7.47 to 14.93; 6.73 (ff_hot, code 0) to 16.89 (ss_cold, code 3) | 7.37 to 14.74; 6.64 (ff_hot, code 0) to 16.66 (ss_cold, code 3) | met |
| supply current at codes 0 and 3 (project row) | 150 uA | 127.6; 141.8 (ss_cold) | 125.3; 139.1 (ss_cold) | met |
| mode change: changed outputs within 1 % of the new current (project row) | 2 us | 0.63; 0.63 | 0.63; 0.63 (ss_cold) | met |
| mode change: unchanged outputs throughout (project row) | 2 % | 1.34; 1.60 (ff_hot) | 1.47; 1.95 (ff_hot) | met |
| mode change: unchanged outputs within 1 % (project row) | 2 us | 0.40; 0.41 (ff_hot) | 0.44; 0.45 (ff_hot) | met |
| mode change: bypass open after the tx edge (project row) | 2.5 us | 1.46; 1.49 (ff_hot) | 1.81; 1.84 (ff_hot) | met |
| a 10 ns low pulse on en, awake (project row) | 2 % | 0.009; 0.015 (ff_hot) | 0.011; 0.013 (ff_hot) | met |
| supply step of 10 %, outputs within 1 % (project row) | 5 us | 5.4 ns; 5.4 ns | 7.0 ns; 27.9 ns (ss_cold) | met |
| supply rejection 10 to 300 kHz, psrr_band (project row) | 40 dB | 39.5; 32.1 (ss_cold) | 33.9; 28.9 (ss_cold) | missed, pending |
| supply sensitivity, steepest local slope (project row) | 4 %/V | 1.80; 2.86 (ss_cold) | 1.79; 2.75 (ss_cold) | met |
| each output's capacitance, load removed (project row) | 16 fF | 6.94; 7.52 (ss_cold) | 14.1; 15.3 (ff_hot) | met |
| code-3 to code-1 ratio, 3 sigma (50 samples, ss_cold; project row) | 3 % | 0.93 | 0.91 | met |

On the schematics the startup row misses at tt: the settle timer is set for the drawn macro's
slower wiring, and the run from every net at vdd starts with the restart delay timed out
(signoff/pending, schematic_startup).

A low on en gets through the deglitch once it lasts about as long as bowti_enbuf's sleep delay, en's
driver edge to ena and enb at half the supply: 31.8 ns at ff_hot, 43.6 ns at tt and 67.5 ns at
ss_cold (`signoff run signoff/bowti_enbuf.toml`, extracted leaf). A shorter low is ignored: a 10 ns
low moves the outputs by 0.013 % at most (glitch bench); after a 40 ns low at ss_cold and a 55 ns
low at ss_cold the bypass stays open and the outputs are within 0.0001 % 2 us and 13 us after the
edge (shortlow bench). A 40 ns low at tt lies at the deglitch's edge: enb rises part way (to 1.58
V), the window's delay starts again and the bypass closes and opens 1.86 us after the edge, the
outputs within 0.1 %. Any low that gets through is a sleep.
One of 100 ns is not yet a full sleep: the filtered gate line gp keeps much of its charge, and the
loop restarts from there (doc/failures.md). After every such low the bypass stays closed until the
window's delay and bowti_settle's restart delay have both run. On the drawn macro every low of 55 ns
to 1 us that got through opens it 2.23 to 2.43 us after en's rising edge at tt, ss_cold and ff_hot,
and the outputs are within 1 % from 1.72 us at worst to the end of the run and within 0.37 % 13 us
after the edge (`signoff sim signoff/bowti.toml shortlow --corner tt,ss_cold,ff_hot`, extracted).
The same holds at every crossing of 1.62 and 1.98 V with -40 and 85 C at tt, ss and ff (`signoff run
signoff/bowti_wake_corners.toml`, extracted, SIGNOFF PASS): the bypass opens 2.16 to 2.76 us after
the edge (later after lows at the deglitch's edge: 2.95 us after 55 ns at tt, 1.62 V, 85 C and 3.5
us after 40 ns at ss, 1.98 V, 85 C), the wake to 1 % takes 1.79 us at worst (ff, 1.62 V, 85 C, after
a 70 to 100 ns low) and the outputs are within 0.44 % 13 us after the edge. The restart delay runs
on a copy of the loop's own current into an NMOS inversion capacitor, with an inverter whose
threshold follows the NMOS threshold, so it ends no earlier at 1.62 V than at 1.98 V and lasts
longest at fast process and 85 C, where the loop restarts slowest. The wake row itself is timed from
the DC sleep state (wake bench: 1.79 us at worst at the same twelve crossings), and the sleep bench
reads the asleep supply current 18 to 20 us after en falls; no run wakes the macro after a low
between 1 us and a long sleep.

## Curves

The curves below were drawn by `make datasheet` (benches/plots.py) at code 1, receive (hold 0), and
each title names its run; the model's curves come from `make model` (after `make mc`). The wake
curve and the layout are of this revision (benches/plots.py on this revision's wake run at tt and
its layout); the drift, noise, supply-rejection and Monte Carlo curves are from the revision before
bowti_settle's restart delay, which acts only in the 2.5 us after a wake: this revision's CI run
gives the same drift (88.7, 189.9 and 175.4 ppm/C) and noise (1.76 pA/rtHz), and psrr_band within
0.03 dB.

![Output current against temperature](img/iout_temp.png)

Output current iout0 against temperature at tt, ss_cold and ff_hot (`signoff sim signoff/bowti.toml
drift --corner tt,ss_cold,ff_hot`, extracted), with the model's I(T) dashed: 9.83 uA at 27 C at tt
(88.7 ppm/C), 10.87 at ss_cold (189.9 ppm/C), 8.77 at ff_hot (175.4 ppm/C).

![Output noise](img/noise.png)

Output noise current density of iout0 from 100 Hz to 10 MHz at tt (`signoff sim signoff/bowti.toml
noise --corner tt`, extracted), with the model's spectrum dashed. Below the filter's pole near
1 kHz the loop's flicker noise passes (160 pA/rtHz at 100 Hz); above it the output device's own
noise sets the floor, 1.1 pA/rtHz (1.76 pA/rtHz at 100 kHz).

![Wake](img/wake.png)

The wake at tt (`signoff sim signoff/bowti.toml wake --corner tt`, extracted): iout0 after the en
edge, the bypass signal fast, the +-1 % band around the DC current and the instant the bypass
opens (within 1 % after 1.53 us, t_open 2.43 us).

![Supply rejection](img/psrr.png)

Supply rejection of iout0 against frequency at tt (`signoff sim signoff/bowti.toml psrr --corner
tt`, extracted): 37.2 dB at 100 Hz, 37.0 dB at 1 kHz, 35.6 dB at 10 and 100 kHz, 33.9 dB at
300 kHz (the least of the psrr_band row's band, against its 40 dB), 29.8 dB at 1 MHz, 19.1 dB at
10 MHz and 0.9 dB at 100 MHz. The receive-only macro had 24.5 dB at 1 kHz and 21.6 dB at 1 MHz.

![Monte Carlo](img/mc.png)

Each sample's average output over 200 mismatch samples at ss, 1.62 V, -40 C (`signoff sim
crossings/bowti_mc.toml mismatch`, schematic leaves, code 1): mean 11.25 uA, sigma 0.70 uA
(6.21 %), 9.58 to 13.44 uA; single outputs 9.55 to 13.51 uA.

![Layout](img/layout.png)

The drawn top (`make layout`, mag/bowti.tcl over the eight leaves), drawn by KLayout from Magic's
GDS: 198.3 x 157.0 um.

## Spread, wake, supply current and area

- Across process: 8.87 uA (ff_hot) to 11.12 uA (ss_cold) at code 1 on the drawn macro; over codes,
  6.64 uA (code 0, ff_hot) to 16.66 uA (code 3, ss_cold). Across mismatch at ss, 1.62 V, -40 C
  (`signoff sim signoff/bowti.toml mismatch --corner ss_cold`, 50 samples, as CI runs it) every
  output lies within 9.43 to 12.79 uA at code 1, 7.08 to 9.62 uA at code 0 and 14.17 to 19.20 uA
  at code 3 (extracted); on the schematics 9.58 to 13.50, 7.21 to 10.14 and 14.38 to 20.21 uA,
  4 of the 200 code-3 outputs above 20 uA. `make mc` (200 samples, schematic leaves): sigma/mean
  6.21 % against the 5 % target (6.12 % on the receive-only macro), code 1 within 9.55 to 13.51 uA,
  code 3 up to 20.21 uA (8 of 800 outputs above 20 uA); `make model`'s 10,000-sample estimate
  5.93 %. `make crossings` at sf, 1.62 V, -40 C (100 samples, extracted): code 1 within 6.58
  to 9.59 uA, code 0 down to 4.91 uA (6 of 400 outputs below 5 uA). The outputs are not a
  precision current: a user that needs 10 uA within a few percent must trim.
- Branch matching: 3 sigma of iout0/iout1 2.07 % and of iout2/iout3 1.72 % in 50 samples at
  ss_cold (extracted); the code-3 to code-1 ratio within 0.91 % at 3 sigma.
- Output compliance at code 3: 1.34 V at ss, 1.62 V, -40 C, 1.50 V at tt (drawn mirror).
- Transmit mode: every code within 0.02 % of (3 + code)/4 times the output's code-1 current; a code
  change reaches 1 % of the new current within 0.63 us of the tx edge, the unchanged outputs stay
  within 1.95 % and are back within 1 % by 0.45 us, and the bypass opens within 1.84 us, at 8 and
  50 MHz of the control logic's clock (extracted, every corner).
- Supply current: 125.4 uA enabled at tt, the same at every code within 0.1 uA (139.1 at
  ss_cold); 19.8 nA asleep at ff, 1.98 V, 85 C.
- Supply: a 10 % step in 10 ns leaves every output within 1 % after 27.9 ns at worst (ss_cold); a
  10 ns low pulse on en moves them by 0.013 % at worst; the supply knee lies at 1.60 V at ss, -40 C
  (schematic, `signoff sim signoff/bowti_probes.toml knee --corner ss_cold`).
- Area: 198.3 x 157.0 um, 31,135 um2 (`signoff run signoff/bowti_top.toml`); the eight leaves alone
  23,474 um2.

## Not met

signoff/pending lists every figure not met, each with its reason and attempts: the five rows of the
control logic (not built yet), psrr_band (33.9 dB at tt, 28.9 at ss_cold against 40, extracted),
the stretch row at 1 MHz (29.6 dB), the iref sink's headroom (0.071 V against 0.1), the knee at
ss, -40 C (1.60 V against 1.50), the supply current at ss_cold (139.1 uA against a 130 uA target),
t_open against its 2 us target, gp's capacitance budget, the wake's shape (the margins step), the
spread under mismatch (6.21 % against 5 %), the crossing misses (transmit mode's codes 0 and 3, the
start from vdd at sf and at ff, 1.62 V, 85 C, t_open at sf at 1.62 V, -40 C and at 1.8 V, 27 C),
the schematics'
startup miss at tt and the bypass's opening step, which no bench prints yet.
