* BOWTI supplystep: the supply steps 1.8 to 1.62 V and 1.62 to 1.98 V in 10 ns with en high; each
* output against its DC current at the new supply

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells
.include spice/bowti.spice
.include benches/load.spice
.include benches/rx.spice
.include benches/running.spice

* --- options ---
.option method=gear

* --- parameters ---
* the supply runs at vstart, steps at tstep to vend in tedge; the corner's own vdd is not used
.param vstart=1.8 vend=1.62 tstep=1u tedge=10n

* --- sources ---
Vdd vdd 0 PWL(0 {vstart} {tstep} {vstart} {tstep+tedge} {vend})
* en and the mode pins ride on the supply through their drivers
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
* down: the DC current at 1.62 V, then the step from 1.8 V
alterparam vstart=1.62
alterparam vend=1.62
reset
op
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
wrdata step_dn_op.txt i0 i1 i2 i3
alterparam vstart=1.8
reset
tran 10n 21u 0 20n
let supply = v(vdd)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata step_dn.txt supply i0 i1 i2 i3 fast
* up: the DC current at 1.98 V, then the step from 1.62 V
alterparam vstart=1.98
alterparam vend=1.98
reset
op
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
wrdata step_up_op.txt i0 i1 i2 i3
alterparam vstart=1.62
reset
tran 10n 21u 0 20n
let supply = v(vdd)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata step_up.txt supply i0 i1 i2 i3 fast
.endc
.end
