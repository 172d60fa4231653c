* BOWTI mismatch: output currents of one mismatch sample after power-up and enable at code 1, then
* at code 3 and at code 0, each code applied under hold as the control logic applies it

* --- includes ---
* signoff adds the models (mismatch on), .temp, .option seed, .param vdd and the leaf cells
.include spice/bowti.spice
.include benches/load.spice

* --- options ---
.option method=gear

* --- parameters ---
* the supply ramp, en's edge; then two code changes, each from a hold edge at tseq1 and tseq2, with
* the control logic's sequence at 8 MHz: the code two cycles after hold rises, hold falls four cycles
* after the code. Each segment lasts 5 us: the bypass opens about 0.3 us after hold falls, so every
* output holds its new current for the last 2 us of the segment, which the post reads
.param tramp=1u ton=5u tedge=1n per=125n tseq1=25u tseq2=30u

* --- sources ---
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
* en driver: low through the supply ramp, rises at ton
Ven en_drv 0 PWL(0 0 {ton} 0 {ton+tedge} {vdd})
Ren en_drv en 2k
* hold and the code bits, each a 0/1 pattern times the supply, through the 2 kOhm of a driver on vdd
* (the receive benches' drivers, benches/rx.spice); every output gets the same code: 1, 3, then 0
Vhsel hsel 0 PWL(0 0 {tseq1} 0 {tseq1+tedge} 1 {tseq1+6*per} 1 {tseq1+6*per+tedge} 0
+ {tseq2} 0 {tseq2+tedge} 1 {tseq2+6*per} 1 {tseq2+6*per+tedge} 0)
* bit 0: 1 at codes 1 and 3, 0 at code 0
Vb0sel b0sel 0 PWL(0 1 {tseq2+2*per} 1 {tseq2+2*per+tedge} 0)
* bit 1: 0 at code 1, 1 at code 3, 0 at code 0
Vb1sel b1sel 0 PWL(0 0 {tseq1+2*per} 0 {tseq1+2*per+tedge} 1 {tseq2+2*per} 1 {tseq2+2*per+tedge} 0)
Bhold hold_d 0 V=v(vdd)*v(hsel)
Rhold hold_d hold 2k
Bc0_0 c0_0d 0 V=v(vdd)*v(b0sel)
Rc0_0 c0_0d code0[0] 2k
Bc0_1 c0_1d 0 V=v(vdd)*v(b1sel)
Rc0_1 c0_1d code0[1] 2k
Bc1_0 c1_0d 0 V=v(vdd)*v(b0sel)
Rc1_0 c1_0d code1[0] 2k
Bc1_1 c1_1d 0 V=v(vdd)*v(b1sel)
Rc1_1 c1_1d code1[1] 2k
Bc2_0 c2_0d 0 V=v(vdd)*v(b0sel)
Rc2_0 c2_0d code2[0] 2k
Bc2_1 c2_1d 0 V=v(vdd)*v(b1sel)
Rc2_1 c2_1d code2[1] 2k
Bc3_0 c3_0d 0 V=v(vdd)*v(b0sel)
Rc3_0 c3_0d code3[0] 2k
Bc3_1 c3_1d 0 V=v(vdd)*v(b1sel)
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
.save v(en_drv) v(hold) i(vs0) i(vs1) i(vs2) i(vs3) v(xdut.fast)

.control
* one transient through the three codes, 5 us after tseq2: no operating point to converge on a
* sample's own state
tran 10n 35u 0 20n
let ven = v(en_drv)
let hold = v(hold)
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let fast = v(xdut.fast)
set wr_singlescale
set wr_vecnames
wrdata mismatch.txt ven hold i0 i1 i2 i3 fast
.endc
.end
