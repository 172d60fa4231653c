# Output noise by device

The noise row (5 pA/rtHz at 100 kHz) is judged by the noise bench on every output; this page
says where the noise comes from.

Run: `signoff sim signoff/bowti_probes.toml noise_devices --corner tt` (benches/noise_devices.spice,
one .noise point at 100 kHz on output 0, every device's contribution printed by ngspice and ranked
by benches/measure.py; schematic netlists of every leaf). The devices add in quadrature to the
total, which the measurement checks to 1 %.

Output 0, tt (1.8 V, 27 C): 1.98 pA/rtHz.

| rank | device | pA/rtHz | share of the power |
|---|---|---|---|
| 1 | xout.xmpm_0 (output 0's mirror device, 30/5) | 1.161 | 34.3 % |
| 2 | xout.xmnr_gp (last chain device, next to gp) | 0.576 | 8.4 % |
| 3 | xout.xmnr[23] | 0.535 | 7.3 % |
| 4 | xout.xmnr[22] | 0.493 | 6.2 % |
| 5 | xout.xmnr[21] | 0.453 | 5.2 % |
| 6 | xout.xmnr[20] | 0.417 | 4.4 % |
| 7 | xout.xmnr[19] | 0.384 | 3.7 % |
| 8 | xout.xmnr[18] | 0.354 | 3.2 % |
| 9 | xout.xmnr[17] | 0.326 | 2.7 % |
| 10 | xout.xmnr[16] | 0.302 | 2.3 % |

Grouped from the same run's device list (a sum of squares over the run's noise_devices.txt):
the 24 chain devices 1.56 pA/rtHz, the output device 1.16, the loop and its bias leaves
(bowti_widlar, bowti_ztc, bowti_casbias, bowti_corr) 0.34, everything else 0.20. Before the
filtered line the loop alone gave 26.2 pA/rtHz (doc/failures.md); the chain's pole now passes
almost none of it. The chain's own thermal noise is largest at the gp end, where the least
capacitance lies between a device and the output gates; the output device's channel noise is the
floor that no filter removes (architecture budget: 1.1 pA/rtHz).
