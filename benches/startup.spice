* BOWTI startup: three transients from forced internal states, supply and en already up

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells
.include spice/bowti.spice
.include benches/load.spice
.include benches/rx.spice

* --- options ---
.option method=gear

* --- parameters ---
* run state: 1 puts a class of nets at vdd, 0 at vss
.param hi=1 lo=1

* --- sources ---
Vdd vdd 0 DC {vdd}
Ven en_drv 0 DC {vdd}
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

* --- initial states ---
* uic starts every node not listed at 0 V: the supply and en are listed, so they are up at t = 0
.ic v(vdd)={vdd} v(en_drv)={vdd} v(en)={vdd}
* INTERNAL NETS: every internal net of the top, once, by its level in the zero-current state
* (.if would pick one block per run, but breaks the sky130 models in ngspice)
* high: PMOS gate nets, cascode and mirror gates, the filtered line and its chain
.ic v(xdut.vbp)={hi*vdd} v(xdut.vcp)={hi*vdd} v(xdut.iref)={hi*vdd} v(xdut.xcor.vpc)={hi*vdd}
.ic v(xdut.gp)={hi*vdd} v(xdut.xset.lo)={hi*vdd} v(xdut.xset.tim)={hi*vdd} v(xdut.xset.tp)={hi*vdd} v(xdut.xset.ird)={hi*vdd}
.ic v(xdut.xset.te)={hi*vdd}
.ic v(xdut.xout.r[1])={hi*vdd} v(xdut.xout.r[2])={hi*vdd} v(xdut.xout.r[3])={hi*vdd} v(xdut.xout.r[4])={hi*vdd} v(xdut.xout.r[5])={hi*vdd} v(xdut.xout.r[6])={hi*vdd} v(xdut.xout.r[7])={hi*vdd} v(xdut.xout.r[8])={hi*vdd} v(xdut.xout.r[9])={hi*vdd} v(xdut.xout.r[10])={hi*vdd} v(xdut.xout.r[11])={hi*vdd} v(xdut.xout.r[12])={hi*vdd} v(xdut.xout.r[13])={hi*vdd} v(xdut.xout.r[14])={hi*vdd} v(xdut.xout.r[15])={hi*vdd} v(xdut.xout.r[16])={hi*vdd} v(xdut.xout.r[17])={hi*vdd} v(xdut.xout.r[18])={hi*vdd} v(xdut.xout.r[19])={hi*vdd} v(xdut.xout.r[20])={hi*vdd} v(xdut.xout.r[21])={hi*vdd} v(xdut.xout.r[22])={hi*vdd} v(xdut.xout.r[23])={hi*vdd}
* low: NMOS gate nets
.ic v(xdut.v1)={lo*vdd} v(xdut.vg)={lo*vdd} v(xdut.xcor.vnd)={lo*vdd} v(xdut.xcas.nsd)={lo*vdd}
* low: the bypass open (fast low) with the timer and the restart delay timed out (tim and te high)
* is the worst case
.ic v(xdut.fast)={lo*vdd} v(xdut.xset.nd)={lo*vdd} v(xdut.xset.hi)={lo*vdd} v(xdut.xset.fastb)={lo*vdd}
.ic v(xdut.xset.edb)={lo*vdd}

* --- saved ---
.save i(vs0) i(vs1) i(vs2) i(vs3) v(xdut.fast)

.control
set wr_singlescale
set wr_vecnames

* run vdd: every internal net at vdd
tran 10n 40u 0 20n uic
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata su_vdd.txt i0 i1 i2 i3 fast

* run vss: every internal net at vss
alterparam hi=0
alterparam lo=0
reset
tran 10n 40u 0 20n uic
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata su_vss.txt i0 i1 i2 i3 fast

* run zero: high nets at vdd, low nets at vss
alterparam hi=1
alterparam lo=0
reset
tran 10n 40u 0 20n uic
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata su_zero.txt i0 i1 i2 i3 fast
.endc
.end
