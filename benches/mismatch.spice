* BOWTI mismatch: output currents of one mismatch sample after power-up and enable

* --- includes ---
* signoff adds the models (mismatch on), .temp, .option seed, .param vdd and the leaf cells
.include spice/bowti.spice
.include benches/load.spice
.include benches/rx.spice
.include benches/running.spice

* --- options ---
.option method=gear

* --- parameters ---
.param tramp=1u ton=5u tedge=1n

* --- sources ---
* the DC values (supply up, en high) serve the operating points after the transient; the transient
* starts from the waveforms' values at time 0
Vdd vdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})
* en driver: low through the supply ramp, rises at ton
Ven en_drv 0 DC {vdd} PWL(0 0 {ton} 0 {ton+tedge} {vdd})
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
tran 10n 25u 0 20n
let ven = v(en_drv)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
set wr_singlescale
set wr_vecnames
wrdata mismatch.txt ven i0 i1 i2 i3 fast

* the code-3 to code-1 ratio of the same sample, from two operating points (running.spice's start
* guesses), every output at the code; and code 0, the least current, for the absolute range
foreach code 1 3 0
  alterparam code0=$code
  alterparam code1=$code
  alterparam code2=$code
  alterparam code3=$code
  reset
  op
  let i0 = i(vs0)
  let i1 = i(vs1)
  let i2 = i(vs2)
  let i3 = i(vs3)
  wrdata mismatch_c{$code}.txt i0 i1 i2 i3
end
.endc
.end
