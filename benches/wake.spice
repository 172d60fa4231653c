* BOWTI wake: output currents after the enable edge, against the DC current of the same deck; every
* output at code 1 (receive), then at code 0 and at code 3

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells
.include spice/bowti.spice
.include benches/load.spice
.include benches/rx.spice
.include benches/running.spice

* --- options ---
.option method=gear

* --- parameters ---
* asleep = 1: en low until ton; asleep = 0: en high throughout (the DC reference)
.param ton=10u tedge=1n asleep=0

* --- sources ---
Vdd vdd 0 DC {vdd}
Ven en_drv 0 PWL(0 {(1-asleep)*vdd} {ton} {(1-asleep)*vdd} {ton+tedge} {vdd})
Ren en_drv en 2k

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
.save v(en_drv) i(vs0) i(vs1) i(vs2) i(vs3) v(xdut.fast)

.control
set wr_singlescale
set wr_vecnames

* DC reference: en high, the loop at its running state
op
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata wake_op.txt i0 i1 i2 i3 fast

* wake from sleep
alterparam asleep=1
reset
tran 10n 40u 0 10n
* ven is the driver's edge ahead of the 2k: the en pin's own RC delay counts as wake time
let ven = v(en_drv)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata wake.txt ven i0 i1 i2 i3 fast

* the same at code 0 and at code 3 on every output: the steered quarters load gp alike at every code
foreach code 0 3
  alterparam code0=$code
  alterparam code1=$code
  alterparam code2=$code
  alterparam code3=$code
  alterparam asleep=0
  reset
  op
  let i0 = i(vs0)
  let i1 = i(vs1)
  let i2 = i(vs2)
  let i3 = i(vs3)
  let fast = v(xdut.fast)
  wrdata wake_c{$code}_op.txt i0 i1 i2 i3 fast
  alterparam asleep=1
  reset
  tran 10n 40u 0 10n
  let ven = v(en_drv)
  let i0 = i(vs0)
  let i1 = i(vs1)
  let i2 = i(vs2)
  let i3 = i(vs3)
  let fast = v(xdut.fast)
  wrdata wake_c{$code}.txt ven i0 i1 i2 i3 fast
end
.endc
.end
