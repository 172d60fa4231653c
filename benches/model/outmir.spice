* BOWTI model block bench: the distribution mirror alone, bypass open, against temperature; its
* diode sunk by the current the correction stage gives, its four outputs into their next stages

* --- includes ---
* levels.spice, written by the model: iref_t (the current sunk, from the corr bench) and vcp_t
* (the cascode bias, from the pside bench), functions of temperature
.include header.spice
.include cells.spice
.include levels.spice
.include load.spice

* --- sources ---
Vdd vdd 0 DC {vdd}
Vena ena 0 DC {vdd}
Venb enb 0 DC 0
Vfast fast 0 DC 0
Bvcp vcp 0 V = vcp_t(temper)
Bref iref 0 I = iref_t(temper)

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

.control
set num_threads=1
dc temp -40 85 5
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let viref = v(iref)
set wr_singlescale
set wr_vecnames
wrdata outmir.txt i0 i1 i2 i3 viref
.endc
.end
