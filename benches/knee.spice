* BOWTI knee: output currents against supply from 1.40 V, below the specified range, up to 1.98 V:
* where the headroom knee lies (the psens bench judges 1.62 to 1.98 V)

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells
.include spice/bowti.spice
.include benches/load.spice
.include benches/rx.spice
.include benches/running.spice

* --- sources ---
Vdd vdd 0 DC {vdd}
* en tied to the supply through its driver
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
.save i(vs0) i(vs1) i(vs2) i(vs3)

* more Newton iterations a point: a sweep point that needs ngspice's transient fallback can land
* on an unsettled state (seen at one temperature with the drawn settle leaf)
.option itl1=500 itl2=500
.control
dc vdd 1.40 1.98 10m
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
set wr_singlescale
set wr_vecnames
wrdata knee.txt i0 i1 i2 i3
.endc
.end
