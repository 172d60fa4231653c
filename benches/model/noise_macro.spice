* BOWTI model's reference for noise: the whole macro's output noise at iout0, as the noise bench
* runs it, from 100 Hz to 10 MHz

* --- includes ---
.include header.spice
* cells.spice holds the top, bowti (its extraction where drawn), and the leaves
.include cells.spice
.include load.spice
.include rx.spice
.include running.spice

* --- options ---
.option sparse

* --- sources ---
Vdd vdd 0 DC {vdd} AC 1
Ren vdd en 2k

* --- device under test ---
Xdut vdd 0 en hold code0[0] code0[1] code1[0] code1[1] code2[0] code2[1] code3[0] code3[1]
+ out0 out1 out2 out3 bowti
Vs0 out0 ld0 0
Vs1 out1 ld1 0
Vs2 out2 ld2 0
Vs3 out3 ld3 0
Xl0 ld0 vdd 0 load
Xl1 ld1 vdd 0 load
Xl2 ld2 vdd 0 load
Xl3 ld3 vdd 0 load
H0 p0 0 Vs0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* the state the noise is taken in: the bypass must be open (fast low)
let fast = v(xdut.fast)
wrdata noise_macro_op.txt fast
noise v(p0) Vdd dec 10 100 10meg
setplot previous
let in = onoise_spectrum
wrdata noise_macro.txt in
.endc
.end
