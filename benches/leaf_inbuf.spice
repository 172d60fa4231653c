* BOWTI leaf bench: the input buffers alone, hold and the eight code bits from a logic supply 0.36 V below
* vdd: each input's delay to its output, and the supply current with the inputs high and low

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf (extracted where drawn)

* --- options ---
.option method=gear

* --- parameters ---
* the logic's supply (vccd, 1.62 to 1.98 V) may lie 0.36 V below vdd: the inputs' high level, the worst
* case for the first inverters' PMOS leakage and for their NMOS pulling down
.param drop=0.36 vhigh={vdd-drop}
* edges 1 ns; up at ton, down at toff, and the run ends at 105 ns: each level held 50 ns, the supply
* current read over the last 20 ns of each
.param ton=5n toff=55n tedge=1n

* --- sources ---
Vdd vdd 0 DC {vdd}
Vin in_drv 0 PWL(0 0 {ton} 0 {ton+tedge} {vhigh} {toff} {vhigh} {toff+tedge} 0)
* every input through the macro's 2 kOhm source, as en
Rhold in_drv hold 2k
Rc00 in_drv code0_0 2k
Rc01 in_drv code0_1 2k
Rc10 in_drv code1_0 2k
Rc11 in_drv code1_1 2k
Rc20 in_drv code2_0 2k
Rc21 in_drv code2_1 2k
Rc30 in_drv code3_0 2k
Rc31 in_drv code3_1 2k

* --- device under test ---
Xdut vdd 0 hold code0_0 code0_1 code1_0 code1_1 code2_0 code2_1 code3_0 code3_1
+ holdi sel0_0 sel0_1 sel1_0 sel1_1 sel2_0 sel2_1 sel3_0 sel3_1 bowti_inbuf

* --- next stage ---
* each sel drives one pair of complementary steering inverters in the distribution mirror, holdi one gate
* in the bypass hold: about 5 fF of gate each, and the wire the drawn top's extraction gives between the
* leaves (holdi 38.6 fF, which runs beside ena, enb and fast; the sels 16.3 to 23.2 fF)
Choldi holdi 0 44f
Cs00 sel0_0 0 28f
Cs01 sel0_1 0 28f
Cs10 sel1_0 0 28f
Cs11 sel1_1 0 28f
Cs20 sel2_0 0 28f
Cs21 sel2_1 0 28f
Cs30 sel3_0 0 28f
Cs31 sel3_1 0 28f

* --- saved ---
.save v(in_drv) v(holdi) v(sel0_0) v(sel0_1) v(sel1_0) v(sel1_1) v(sel2_0) v(sel2_1) v(sel3_0) v(sel3_1) i(Vdd)

.control
tran 5p 105n 0 20p
let vin = v(in_drv)
let holdi = v(holdi)
let sel0_0 = v(sel0_0)
let sel0_1 = v(sel0_1)
let sel1_0 = v(sel1_0)
let sel1_1 = v(sel1_1)
let sel2_0 = v(sel2_0)
let sel2_1 = v(sel2_1)
let sel3_0 = v(sel3_0)
let sel3_1 = v(sel3_1)
* the supply current into the leaf
let idd = -i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata leaf_inbuf.txt vin holdi sel0_0 sel0_1 sel1_0 sel1_1 sel2_0 sel2_1 sel3_0 sel3_1 idd
.endc
.end
