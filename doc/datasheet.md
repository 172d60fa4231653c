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
| en | input | vdd CMOS | 1 runs, 0 sleeps; a low pulse of 10 ns or less changes nothing, a low of 100 ns or more sleeps fully; driven by SoC logic (the benches drive it through 2 kOhm with 1 ns edges) |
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
| output voltage | from vss up to the compliance: 1.37 V at ss, 1.62 V, -40 C, 1.53 V at tt, the highest output voltage that keeps the current within 1 % of its value into the load (`signoff sim signoff/bowti_probes.toml compliance --corner C`, schematic leaves) |
| process corners signed off | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V, 85 C); the skewed corners and fast process at low supply in doc/crossings.md |

## Results

The limits are the specification's, with the project's own rows marked. Extracted: `signoff run
signoff/bowti.toml`, every bench on the extraction of the drawn top (every leaf and the wires
between them from layout). Schematic: `signoff sim signoff/bowti.toml BENCH --corner
tt,ss_cold,ff_hot --schematic`, every leaf from xschem, run before the top was drawn with the
inter-block wire estimates the top then carried. Model: model/ (doc/model.md), from the model
bench in the extracted run and from `make model`. Each cell gives tt, then the worst corner.

| row | limit | schematic | extracted | model |
|---|---|---|---|---|
| output current at tt | 9.5 to 10.5 uA | 9.87 | 9.73 | 9.71 (model bench, tt, 27 C; its own macro deck's DC: 9.71) |
| output current, every corner | 5 to 20 uA | 8.92 (ff_hot) to 11.09 (ss_cold) | 8.79 (ff_hot) to 10.93 (ss_cold) | 8.79 (ff_hot) to 10.92 (ss_cold), at each corner's temperature |
| drift, box, -40 to 85 C | 600 ppm/C | 108; 238 (ff_hot) | 123; 253 (ff_hot) | 130; 262 (ff_hot) |
| model against transistors, worst error of I(T) | 1 % | | 0.070; 0.112 (ff_hot) | |
| wake to 1 % of the DC current | 2 us | 1.38; 1.54 (ff_hot) | 1.47; 1.62 (ff_hot) | |
| bypass open after the en edge, t_open (project row) | 2.5 us | 1.90; 2.00 (ff_hot) | 2.30; 2.39 (ff_hot) | |
| recovery from a 20 us dip to 1.2 V (project row) | 2 us | 1.10; 1.13 (ff_hot) | 1.13; 1.13 (tt) | |
| branch mismatch 3 sigma, iout0/iout1 and iout2/iout3, ss_cold | 3 % | 1.72, 1.91 (50 samples) | 2.14, 1.98 (50 samples) | 1.87, 1.90 (10,000 samples) |
| every mismatch sample within 5 to 20 uA (project row) | 5 to 20 uA | 9.50 to 12.31 | 8.91 to 12.53 | |
| supply sensitivity, 1.62 to 1.98 V | 4 %/V | 1.34; 2.67 (ss_cold) | 1.32; 2.46 (ss_cold) | |
| output noise at 100 kHz, tt | 5 pA/rtHz | 1.98 | 1.95 | 2.01 |
| supply current, enabled, tt | 150 uA | 104.6 | 103.0 | |
| supply current, asleep, ff_hot | 250 nA | 3.6 | 4.5 | |
| start-up from either rail and from the zero-current state | all start | every run | every run | |
| loop gain margin | 3 dB | 8.36; 7.81 (ss_cold) | 8.41; 7.87 (ss_cold) | 8.38; 7.92 (ss_cold) (T0 = 0.381, 0.402) |
| drift at tt (stretch) | 100 ppm/C | 108 | 123 (missed) | 130 |
| supply rejection at 1 MHz (stretch) | 40 dB | 25.3; 20.4 (ss_cold) | 21.6; 18.2 (ss_cold) (missed) | |

The model's T0 is the loop's return ratio at MNw's gate from the block curves, and 20 log(1 / T0)
its gain margin; the stab bench breaks the loop at the same gate.

## Curves

Every plot is drawn by `make datasheet` (benches/plots.py) from the runs its title names; the
model's curves come from `make model`.

![Output current against temperature](img/iout_temp.png)

Output current iout0 against temperature at tt, ss_cold and ff_hot (`signoff sim signoff/bowti.toml
drift --corner tt,ss_cold,ff_hot`, extracted), with the model's I(T) dashed.

![Output noise](img/noise.png)

Output noise current density of iout0 from 100 Hz to 10 MHz at tt (`signoff sim signoff/bowti.toml
noise --corner tt`, extracted), with the model's spectrum dashed. Below the filter's pole near
1 kHz the loop's flicker noise passes (158 pA/rtHz at 100 Hz); above it the output device's own
noise sets the floor, 1.1 pA/rtHz.

![Wake](img/wake.png)

The wake at tt (`signoff sim signoff/bowti.toml wake --corner tt`, extracted): iout0 after the en
edge, the bypass signal fast, the +-1 % band around the DC current and the instant the bypass
opens (t_open 2.30 us).

![Supply rejection](img/psrr.png)

Supply rejection of iout0 against frequency at tt (`signoff sim signoff/bowti.toml psrr --corner
tt`, extracted): 37.2 dB at 100 Hz, 24.5 dB at 1 kHz, 21.6 dB at 1 MHz, 12.2 dB at 10 MHz; its
least below 10 MHz is 12.4 dB near 25 kHz, and above 45 MHz it falls below 0 dB (-6.9 dB at
100 MHz).

![Monte Carlo](img/mc.png)

Each sample's average output over 200 mismatch samples at ss, 1.62 V, -40 C (`signoff sim
crossings/bowti_mc.toml mismatch`, schematic leaves): mean 11.09 uA, sigma 0.68 uA (6.12 %), 9.28 to
13.47 uA.

![Layout](img/layout.png)

The drawn top (`make layout`, mag/bowti.tcl over the seven leaves), drawn by KLayout from Magic's GDS.

## Spread, wake, supply current and area

- Absolute spread across process: 8.79 uA (ff_hot) to 10.93 uA (ss_cold) at the signed-off corners
  (extracted), and 7.98 uA (sf, 1.62 V, -40 C) to 11.11 uA (fs, 1.8 V, 27 C) at the skewed corners
  (`make crossings`, on the drawn top; doc/crossings.md). Across mismatch: sigma/mean
  6.12 % in 200 samples at ss, 1.62 V, -40 C (design target 5 %, open), every output 9.23 to
  13.52 uA; 100 samples at sf, 1.62 V, -40 C put every output within 5.76 to 9.57 uA. Together the
  outputs stay well inside the downstream stages' 5 to 20 uA, but they are not a precision current:
  a user that needs 10 uA within a few percent must trim.
- Branch matching: 3 sigma of iout0/iout1 2.14 % and of iout2/iout3 1.98 % in 50 samples at
  ss_cold (extracted); 2.00 % and 1.96 % in 200 (make mc); the model's 10,000 samples give 1.87 %
  and 1.90 %.
- The model's estimates (`make model`, doc/model.md): over 10,000 mismatch samples at ss, 1.62 V,
  -40 C, sigma/mean 5.93 % (make mc, 200 samples of the transistors: 6.12 %), every average output
  within 8.46 to 13.50 uA; MPb, the MNg array and the fold's MPcd/MPcm carry most of the spread.
  Its noise spectrum at tt lies within 0.4 dB of the macro's .noise from 100 Hz to 10 MHz (153
  against 158 pA/rtHz at 100 Hz, 2.01 against 1.95 at 100 kHz).
- Output compliance: 1.37 V at ss, 1.62 V, -40 C (0.25 V below the supply), 1.53 V at tt.
- Overshoot at wake: the outputs overshoot while the loop starts. At tt, iout0 peaks at 15.0 uA
  0.43 us after the en edge, 55 % above its DC value of 9.71 uA, and is within 1 % from 1.47 us.
  In the first 0.15 us the output current briefly reverses, to -3.5 uA into the macro, before it
  rises. When the bypass opens the outputs step by
  +0.45 % and relax to +0.24 % by 5 us (within the 1 % band; the architecture's target for the
  opening step is 0.3 %). From the wake bench's waveform at tt (extracted), read by benches/plots.py.
- Supply current: 103.0 uA enabled at tt (of which 40 uA are the outputs); 4.5 nA asleep at ff,
  1.98 V, 85 C.
- Area: 164.45 x 197.07 um, 32,408 um2 (`signoff run signoff/bowti_top.toml`); the seven leaves
  alone 25,463 um2.

## Not met

signoff/pending lists every figure not met, each with its reason and attempts: the two stretch rows
above (drift at tt 123 against 100 ppm/C; supply rejection 21.6 dB against 40 dB at 1 MHz), and the
design targets that the specification does not set (t_open 2.30 to 2.39 us against a 2 us target,
the 6.12 % spread against 5 %, gp's capacitance to vss, the bypass's +0.45 % opening step against
0.3 %, two misses at the skewed corners in doc/crossings.md).
