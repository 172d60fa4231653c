* BOWTI model block bench: the distribution mirror, bypass open, its diode sunk by a noiseless
* source at the correction stage's current: the filter's transfer iout0 / iref and its own noise
* (the chain, the output and diode devices) at iout0

* --- includes ---
* levels.spice, written by the model: iref_run and vcp_run at the corner's temperature
.include header.spice
.include cells.spice
.include levels.spice
.include load.spice

* --- options ---
.option sparse

* --- sources ---
Vdd vdd 0 DC {vdd}
Vena ena 0 DC {vdd}
Venb enb 0 DC 0
Vfast fast 0 DC 0
Vvcp vcp 0 DC {vcp_run}
Iref iref 0 DC {iref_run} AC 1

* --- block and its loads ---
* every output at code 1 (the receive current): bit 0 high, bit 1 low
Xout vdd 0 iref vcp ena enb fast gp out0 out1 out2 out3
+ vdd 0 vdd 0 vdd 0 vdd 0 bowti_outmir
Vs0 out0 ld0 0
Vs1 out1 ld1 0
Vs2 out2 ld2 0
Vs3 out3 ld3 0
Xl0 ld0 vdd 0 load
Xl1 ld1 vdd 0 load
Xl2 ld2 vdd 0 load
Xl3 ld3 vdd 0 load
* current probe: 1 V per A of iout0
H0 p0 0 Vs0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 100 10meg
let hre = real(v(p0))
let him = imag(v(p0))
wrdata noise_outmir_h.txt hre him
noise v(p0) Iref dec 10 100 10meg
setplot previous
let in = onoise_spectrum
wrdata noise_outmir.txt in
.endc
.end
