* BOWTI caps: each output's capacitance at its operating voltage with the load removed, and how far gp
* moves off vdd when the supply moves (its capacitance to other nodes against its capacitance to vdd)

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells
.include spice/bowti.spice
.include benches/load.spice
.include benches/rx.spice
.include benches/running.spice

* --- parameters ---
* rl: the loads' series resistance (joined, then removed); rd: each output driver's (removed, then
* joined); vo{k}: output k's operating voltage; ac{k}: output k's AC drive; acs: the supply's
.param rl=1m rd=1e15 vo0=0.7 vo1=0.7 vo2=0.7 vo3=0.7 ac0=0 ac1=0 ac2=0 ac3=0 acs=0

* --- sources ---
Vdd vdd 0 DC {vdd} AC {acs}
Ren vdd en 2k

* --- device under test ---
Xdut vdd 0 en hold code0[0] code0[1] code1[0] code1[1] code2[0] code2[1] code3[0] code3[1]
+ out0 out1 out2 out3 bowti

* output sense and loads, each through rl
Vs0 out0 ls0 0
Vs1 out1 ls1 0
Vs2 out2 ls2 0
Vs3 out3 ls3 0
Rl0 ls0 ld0 {rl}
Rl1 ls1 ld1 {rl}
Rl2 ls2 ld2 {rl}
Rl3 ls3 ld3 {rl}
Xl0 ld0 vdd 0 load
Xl1 ld1 vdd 0 load
Xl2 ld2 vdd 0 load
Xl3 ld3 vdd 0 load
* each output's driver at its operating voltage, through rd
Vd0 dr0 0 DC {vo0} AC {ac0}
Vd1 dr1 0 DC {vo1} AC {ac1}
Vd2 dr2 0 DC {vo2} AC {ac2}
Vd3 dr3 0 DC {vo3} AC {ac3}
Rd0 dr0 ls0 {rd}
Rd1 dr1 ls1 {rd}
Rd2 dr2 ls2 {rd}
Rd3 dr3 ls3 {rd}

.control
set wr_singlescale
set wr_vecnames
* loaded: the operating voltages
op
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
wrdata caps_op.txt i0 i1 i2 i3
* kept as control variables: the op plot's vectors are out of reach once the next analysis runs
let v0 = v(out0)
let v1 = v(out1)
let v2 = v(out2)
let v3 = v(out3)
set vo0 = $&v0
set vo1 = $&v1
set vo2 = $&v2
set vo3 = $&v3
* gp against the supply, loaded as in the psrr bench
alterparam acs=1
reset
ac dec 10 1k 1meg
let gp = v(xdut.gp)/v(vdd)
wrdata caps_gp.txt gp
* the loads removed, each output held at its operating voltage by its driver, one driven at a time;
* the admittance's imaginary part at 10 MHz is the output's capacitance
alterparam acs=0
alterparam rl=1e15
alterparam rd=1m
alterparam vo0 = $vo0
alterparam vo1 = $vo1
alterparam vo2 = $vo2
alterparam vo3 = $vo3
alterparam ac0=1
reset
ac dec 10 1meg 10meg
let y = -i(vd0)
wrdata caps_0.txt y
alterparam ac0=0
alterparam ac1=1
reset
ac dec 10 1meg 10meg
let y = -i(vd1)
wrdata caps_1.txt y
alterparam ac1=0
alterparam ac2=1
reset
ac dec 10 1meg 10meg
let y = -i(vd2)
wrdata caps_2.txt y
alterparam ac2=0
alterparam ac3=1
reset
ac dec 10 1meg 10meg
let y = -i(vd3)
wrdata caps_3.txt y
.endc
.end
