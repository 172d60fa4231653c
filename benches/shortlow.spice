* BOWTI short low on en: from the settled, awake macro en goes low for 40 ns to 1 us and high again;
* the output currents after the rising edge against the DC current of the same deck (the wake row)

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells
.include spice/bowti.spice
.include benches/load.spice
.include benches/rx.spice
.include benches/running.spice

* --- options ---
.option method=gear

* --- parameters ---
* the low: en's driver falls at tp and rises tw later (each edge 1 ns, tw between their midpoints)
.param tp=1u tw=40n tedge=1n

* --- sources ---
Vdd vdd 0 DC {vdd}
Ven en_drv 0 PWL(0 {vdd} {tp} {vdd} {tp+tedge} 0 {tp+tw} 0 {tp+tw+tedge} {vdd})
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
wrdata shortlow_op.txt i0 i1 i2 i3 fast

* each low from the settled state (the transient's own operating point), then at least 13 us after
* the rising edge, so that an error the filter holds is seen
foreach width 40 55 70 85 100 150 300 1000
  alterparam tw={$width}n
  reset
  tran 1n 15u 0 5n
  let ven = v(en_drv)
  let i0 = i(vs0)
  let i1 = i(vs1)
  let i2 = i(vs2)
  let i3 = i(vs3)
  let fast = v(xdut.fast)
  wrdata shortlow_{$width}.txt ven i0 i1 i2 i3 fast
end
.endc
.end
