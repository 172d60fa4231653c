* BOWTI sleep: supply current after the enable falls

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells
.include spice/bowti.spice
.include benches/load.spice
.include benches/rx.spice

* --- options ---
.option method=gear

* --- parameters ---
.param tramp=1u toff=20u tedge=1n

* --- sources ---
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
* dut supply sense; Vdd also feeds the loads' copy devices
Vsdd vdd vdut 0
* en driver: high from power-up, falls at toff
Ven en_drv 0 PWL(0 0 {tramp} {vdd} {toff} {vdd} {toff+tedge} 0)
Ren en_drv en 2k

* --- device under test ---
Xdut vdut 0 en hold code0[0] code0[1] code1[0] code1[1] code2[0] code2[1] code3[0] code3[1]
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

* --- saved ---
.save v(en_drv) i(vs0) i(vs1) i(vs2) i(vs3) i(vsdd) v(xdut.fast)

.control
tran 10n 40u 0 20n
let ven = v(en_drv)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let idd = i(vsdd)
let fast = v(xdut.fast)
set wr_singlescale
set wr_vecnames
wrdata sleep.txt ven i0 i1 i2 i3 idd fast
.endc
.end
