* BOWTI compliance: output 0 swept by a voltage source, the other three into their loads

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells
.include spice/bowti.spice
.include benches/load.spice
.include benches/rx.spice
.include benches/running.spice

* --- sources ---
Vdd vdd 0 DC {vdd}
* en held high by its driver on the supply
Ren vdd en 2k
* output 0's voltage
Vx x 0 DC 0.6

* --- device under test ---
Xdut vdd 0 en hold code0[0] code0[1] code1[0] code1[1] code2[0] code2[1] code3[0] code3[1]
+ out0 out1 out2 out3 bowti

* output sense; output 0 into the source, the others into their loads
Vs0 out0 x 0
Vs1 out1 ld1 0
Vs2 out2 ld2 0
Vs3 out3 ld3 0
Xl1 ld1 vdd 0 load
Xl2 ld2 vdd 0 load
Xl3 ld3 vdd 0 load

.control
op
* the load's own voltage, from output 1's identical load
let i0 = i(vs1)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let vload = v(ld1)
let vsup = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata compliance_op.txt i0 i1 i2 i3 vload
* output 0 from 0 V to the supply: the running state carries from point to point
dc Vx 0 $&vsup 5m
let i0 = i(vs0)
wrdata compliance.txt i0
.endc
.end
