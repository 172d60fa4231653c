* BOWTI noise: output current noise density, one .noise run per output

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells
.include spice/bowti.spice
.include benches/load.spice
.include benches/rx.spice
.include benches/running.spice

* --- options ---
* Sparse even where KLU is set: KLU breaks .noise
.option sparse

* --- sources ---
* AC 1: the input that .noise refers to
Vdd vdd 0 DC {vdd} AC 1
* en held high by its driver on the supply
Ren vdd en 2k

* --- device under test ---
Xdut vdd 0 en hold code0[0] code0[1] code1[0] code1[1] code2[0] code2[1] code3[0] code3[1]
+ out0 out1 out2 out3 bowti

* output sense and loads
Vs0 out0 ld0 0
Vs1 out1 ld1 0
Vs2 out2 ld2 0
Vs3 out3 ld3 0
Xl0 ld0 vdd 0 load
Xl1 ld1 vdd 0 load
Xl2 ld2 vdd 0 load
Xl3 ld3 vdd 0 load

* current probes: 1 V per A of each output
H0 p0 0 Vs0 1
H1 p1 0 Vs1 1
H2 p2 0 Vs2 1
H3 p3 0 Vs3 1

* --- saved ---
* all: any .save stops .noise

.control
op
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
set wr_singlescale
set wr_vecnames
wrdata noise_op.txt i0 i1 i2 i3
* each run leaves its spectrum plot just before its integrated one; from 100 Hz for the datasheet's
* spectrum (benches/plots.py), on the same points a decade as from 1 kHz, so 100 kHz is a point of both
noise v(p0) vdd dec 20 100 10meg
setplot previous
set spec0 = $curplot
noise v(p1) vdd dec 20 100 10meg
setplot previous
set spec1 = $curplot
noise v(p2) vdd dec 20 100 10meg
setplot previous
set spec2 = $curplot
noise v(p3) vdd dec 20 100 10meg
setplot previous
set spec3 = $curplot
setplot $spec0
* V/rtHz at p0..p3 is A/rtHz of the outputs
let n0 = onoise_spectrum
let n1 = {$spec1}.onoise_spectrum
let n2 = {$spec2}.onoise_spectrum
let n3 = {$spec3}.onoise_spectrum
wrdata noise.txt n0 n1 n2 n3
.endc
.end
