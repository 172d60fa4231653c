* BOWTI brownout: the supply dips to 1.2 V for 20 us with en high, and returns

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells
.include spice/bowti.spice
.include benches/load.spice
.include benches/rx.spice
.include benches/running.spice

* --- options ---
.option method=gear

* --- parameters ---
* dip = 1: the supply falls at tdip and returns at tback; dip = 0: the supply holds (the DC reference)
.param tramp=1u tdip=20u tback=40u tedge=1n vlow=1.2 dip=0

* --- sources ---
* the dip comes through the supply's own source, with 1 ns edges
Vdd vdd 0 PWL(0 {(1-dip)*vdd} {tramp} {vdd} {tdip} {vdd} {tdip+tedge} {vlow} {tback} {vlow} {tback+tedge} {vdd})
* en driver on the supply, so the pin dips with it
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

* --- saved ---
.save v(vdd) i(vs0) i(vs1) i(vs2) i(vs3) v(xdut.fast)

.control
set wr_singlescale
set wr_vecnames

* DC reference: the supply at its corner value, the loop at its running state
op
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata brownout_op.txt i0 i1 i2 i3 fast

* power-up, then the dip
alterparam dip=1
reset
tran 10n 80u 0 20n
let supply = v(vdd)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata brownout.txt supply i0 i1 i2 i3 fast
.endc
.end
