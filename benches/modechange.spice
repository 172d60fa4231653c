* BOWTI modechange: codes changed under hold with the control logic's own sequence, from a
* tx-equivalent edge: hold rises three cycles after it (two synchroniser flops, one register), the new
* code two cycles after hold, hold falls four cycles (HOLD_CYCLES) after the code; at 8 and 50 MHz

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells
.include spice/bowti.spice
.include benches/load.spice
.include benches/running.spice

* --- options ---
.option method=gear

* --- parameters ---
* per: the clock's period; b{k}: output k's code before the change, a{k}: after it
.param per=125n ttx=1u tedge=1n
.param b0=1 b1=1 b2=1 b3=1 a0=3 a1=1 a2=1 a3=1
.param thold={ttx+3*per} tcode={ttx+5*per} trel={ttx+9*per}

* --- sources ---
Vdd vdd 0 DC {vdd}
Ren vdd en 2k
* the tx-equivalent edge: a marker, joined to nothing
Vtx vtx 0 PWL(0 0 {ttx} 0 {ttx+tedge} {vdd})
* hold and the code bits from vdd-referenced drivers through 2 kOhm, 1 ns edges
Vhold hold_d 0 PWL(0 0 {thold} 0 {thold+tedge} {vdd} {trel} {vdd} {trel+tedge} 0)
Rhold hold_d hold 2k
Vc0_0 c0_0d 0 PWL(0 {vdd*(b0-2*floor(b0/2))} {tcode} {vdd*(b0-2*floor(b0/2))} {tcode+tedge} {vdd*(a0-2*floor(a0/2))})
Rc0_0 c0_0d code0[0] 2k
Vc0_1 c0_1d 0 PWL(0 {vdd*(floor(b0/2))} {tcode} {vdd*(floor(b0/2))} {tcode+tedge} {vdd*(floor(a0/2))})
Rc0_1 c0_1d code0[1] 2k
Vc1_0 c1_0d 0 PWL(0 {vdd*(b1-2*floor(b1/2))} {tcode} {vdd*(b1-2*floor(b1/2))} {tcode+tedge} {vdd*(a1-2*floor(a1/2))})
Rc1_0 c1_0d code1[0] 2k
Vc1_1 c1_1d 0 PWL(0 {vdd*(floor(b1/2))} {tcode} {vdd*(floor(b1/2))} {tcode+tedge} {vdd*(floor(a1/2))})
Rc1_1 c1_1d code1[1] 2k
Vc2_0 c2_0d 0 PWL(0 {vdd*(b2-2*floor(b2/2))} {tcode} {vdd*(b2-2*floor(b2/2))} {tcode+tedge} {vdd*(a2-2*floor(a2/2))})
Rc2_0 c2_0d code2[0] 2k
Vc2_1 c2_1d 0 PWL(0 {vdd*(floor(b2/2))} {tcode} {vdd*(floor(b2/2))} {tcode+tedge} {vdd*(floor(a2/2))})
Rc2_1 c2_1d code2[1] 2k
Vc3_0 c3_0d 0 PWL(0 {vdd*(b3-2*floor(b3/2))} {tcode} {vdd*(b3-2*floor(b3/2))} {tcode+tedge} {vdd*(a3-2*floor(a3/2))})
Rc3_0 c3_0d code3[0] 2k
Vc3_1 c3_1d 0 PWL(0 {vdd*(floor(b3/2))} {tcode} {vdd*(floor(b3/2))} {tcode+tedge} {vdd*(floor(a3/2))})
Rc3_1 c3_1d code3[1] 2k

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
.save v(vtx) v(hold) i(vs0) i(vs1) i(vs2) i(vs3) v(xdut.fast)

.control
set wr_singlescale
set wr_vecnames
* the operating points the changes end at: codes before and after alike
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam a0=1
alterparam a1=1
alterparam a2=1
alterparam a3=1
reset
op
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
wrdata mode_1111.txt i0 i1 i2 i3
alterparam b0=3
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam a0=3
alterparam a1=1
alterparam a2=1
alterparam a3=1
reset
op
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
wrdata mode_3111.txt i0 i1 i2 i3
alterparam b0=3
alterparam b1=3
alterparam b2=3
alterparam b3=1
alterparam a0=3
alterparam a1=3
alterparam a2=3
alterparam a3=1
reset
op
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
wrdata mode_3331.txt i0 i1 i2 i3
alterparam b0=3
alterparam b1=3
alterparam b2=3
alterparam b3=3
alterparam a0=3
alterparam a1=3
alterparam a2=3
alterparam a3=3
reset
op
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
wrdata mode_3333.txt i0 i1 i2 i3
* the changes at 8 MHz
alterparam per=125n
* one_up: (1, 1, 1, 1) to (3, 1, 1, 1)
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam a0=3
alterparam a1=1
alterparam a2=1
alterparam a3=1
reset
tran 2n 7u 0 5n
let vtx = v(vtx)
let vhold = v(hold)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata mode_one_up_8m.txt vtx vhold i0 i1 i2 i3 fast
* one_dn: (3, 1, 1, 1) to (1, 1, 1, 1)
alterparam b0=3
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam a0=1
alterparam a1=1
alterparam a2=1
alterparam a3=1
reset
tran 2n 7u 0 5n
let vtx = v(vtx)
let vhold = v(hold)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata mode_one_dn_8m.txt vtx vhold i0 i1 i2 i3 fast
* three_up: (1, 1, 1, 1) to (3, 3, 3, 1)
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam a0=3
alterparam a1=3
alterparam a2=3
alterparam a3=1
reset
tran 2n 7u 0 5n
let vtx = v(vtx)
let vhold = v(hold)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata mode_three_up_8m.txt vtx vhold i0 i1 i2 i3 fast
* three_dn: (3, 3, 3, 1) to (1, 1, 1, 1)
alterparam b0=3
alterparam b1=3
alterparam b2=3
alterparam b3=1
alterparam a0=1
alterparam a1=1
alterparam a2=1
alterparam a3=1
reset
tran 2n 7u 0 5n
let vtx = v(vtx)
let vhold = v(hold)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata mode_three_dn_8m.txt vtx vhold i0 i1 i2 i3 fast
* four_up: (1, 1, 1, 1) to (3, 3, 3, 3)
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam a0=3
alterparam a1=3
alterparam a2=3
alterparam a3=3
reset
tran 2n 7u 0 5n
let vtx = v(vtx)
let vhold = v(hold)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata mode_four_up_8m.txt vtx vhold i0 i1 i2 i3 fast
* four_dn: (3, 3, 3, 3) to (1, 1, 1, 1)
alterparam b0=3
alterparam b1=3
alterparam b2=3
alterparam b3=3
alterparam a0=1
alterparam a1=1
alterparam a2=1
alterparam a3=1
reset
tran 2n 7u 0 5n
let vtx = v(vtx)
let vhold = v(hold)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata mode_four_dn_8m.txt vtx vhold i0 i1 i2 i3 fast
* the changes at 50 MHz
alterparam per=20n
* one_up: (1, 1, 1, 1) to (3, 1, 1, 1)
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam a0=3
alterparam a1=1
alterparam a2=1
alterparam a3=1
reset
tran 2n 7u 0 5n
let vtx = v(vtx)
let vhold = v(hold)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata mode_one_up_50m.txt vtx vhold i0 i1 i2 i3 fast
* one_dn: (3, 1, 1, 1) to (1, 1, 1, 1)
alterparam b0=3
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam a0=1
alterparam a1=1
alterparam a2=1
alterparam a3=1
reset
tran 2n 7u 0 5n
let vtx = v(vtx)
let vhold = v(hold)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata mode_one_dn_50m.txt vtx vhold i0 i1 i2 i3 fast
* three_up: (1, 1, 1, 1) to (3, 3, 3, 1)
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam a0=3
alterparam a1=3
alterparam a2=3
alterparam a3=1
reset
tran 2n 7u 0 5n
let vtx = v(vtx)
let vhold = v(hold)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata mode_three_up_50m.txt vtx vhold i0 i1 i2 i3 fast
* three_dn: (3, 3, 3, 1) to (1, 1, 1, 1)
alterparam b0=3
alterparam b1=3
alterparam b2=3
alterparam b3=1
alterparam a0=1
alterparam a1=1
alterparam a2=1
alterparam a3=1
reset
tran 2n 7u 0 5n
let vtx = v(vtx)
let vhold = v(hold)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata mode_three_dn_50m.txt vtx vhold i0 i1 i2 i3 fast
* four_up: (1, 1, 1, 1) to (3, 3, 3, 3)
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam a0=3
alterparam a1=3
alterparam a2=3
alterparam a3=3
reset
tran 2n 7u 0 5n
let vtx = v(vtx)
let vhold = v(hold)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata mode_four_up_50m.txt vtx vhold i0 i1 i2 i3 fast
* four_dn: (3, 3, 3, 3) to (1, 1, 1, 1)
alterparam b0=3
alterparam b1=3
alterparam b2=3
alterparam b3=3
alterparam a0=1
alterparam a1=1
alterparam a2=1
alterparam a3=1
reset
tran 2n 7u 0 5n
let vtx = v(vtx)
let vhold = v(hold)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
wrdata mode_four_dn_50m.txt vtx vhold i0 i1 i2 i3 fast
.endc
.end
