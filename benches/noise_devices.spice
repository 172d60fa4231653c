* BOWTI noise by device: each device's share of output 0's current noise at 100 kHz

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
wrdata noise_devices_op.txt i0 i1 i2 i3
* one point at 100 kHz; the spectrum plot holds every device's contribution in V/rtHz at p0,
* which is A/rtHz of output 0; they add in quadrature to onoise_spectrum
noise v(p0) vdd dec 1 100k 100k 1
* the deck's only .noise run: noise1 is its spectrum plot
setplot noise1
print all > noise_devices.txt
.endc
.end
