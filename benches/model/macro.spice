* BOWTI model's reference: the whole macro's output currents against temperature, as the drift
* bench runs them, on the same corner's leaves

* --- includes ---
.include header.spice
* cells.spice holds the top, bowti (its extraction where drawn), and the leaves
.include cells.spice
.include load.spice
.include rx.spice
.include running.spice

* --- sources ---
Vdd vdd 0 DC {vdd}
Ren vdd en 2k

* --- device under test ---
Xdut vdd 0 en hold code0[0] code0[1] code1[0] code1[1] code2[0] code2[1] code3[0] code3[1]
+ out0 out1 out2 out3 bowti
Vs0 out0 ld0 0
Vs1 out1 ld1 0
Vs2 out2 ld2 0
Vs3 out3 ld3 0
Xl0 ld0 vdd 0 load
Xl1 ld1 vdd 0 load
Xl2 ld2 vdd 0 load
Xl3 ld3 vdd 0 load

* as the drift bench: more Newton iterations a point
.option itl1=500 itl2=500
.control
set num_threads=1
dc temp -40 85 5
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
set wr_singlescale
set wr_vecnames
wrdata macro.txt i0 i1 i2 i3
.endc
.end
