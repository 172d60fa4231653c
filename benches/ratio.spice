* BOWTI ratio: every output at each code 0 to 3, operating points, with the supply current

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells
.include spice/bowti.spice
.include benches/load.spice
.include benches/rx.spice
.include benches/running.spice

* --- sources ---
Vdd vdd 0 DC {vdd}
* dut supply sense; Vdd also feeds the loads' copy devices and the pins' drivers
Vsdd vdd vdut 0
Ren vdd en 2k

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
.save i(vs0) i(vs1) i(vs2) i(vs3) i(vsdd)

.control
set wr_singlescale
set wr_vecnames
* code 1 (the receive current) first, then 0, 2, 3, every output at the same code
foreach code 1 0 2 3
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
  let idd = i(vsdd)
  wrdata ratio_{$code}.txt i0 i1 i2 i3 idd
end
.endc
.end
