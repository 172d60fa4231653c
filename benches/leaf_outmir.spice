* BOWTI leaf bench: the distribution mirror alone, each output against the diode's current

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf (extracted where drawn)
.include benches/load.spice

* --- options ---
.option method=gear

* --- parameters ---
* iref and vcp (from the corner, signoff/bowti_leaf.corners.toml): the correction stage's sink, here
* ideal, and the cascode bias, each at its running value in the macro
* tfast: the bypass opens here; the chain (about 14 MOhm on about 5 pF) settles its injection with a time
* constant near 70 us, so the run lasts over five of them and the outputs are read over its last 5 us
.param tfast=10u tedge=10n

* --- sources ---
Vdd vdd 0 DC {vdd}
Vcp vcp 0 DC {vcp}
Vena ena 0 DC {vdd}
Venb enb 0 DC 0
Vfast fast 0 PWL(0 {vdd} {tfast} {vdd} {tfast+tedge} 0)
* the diode's current: sunk through a sense source
Vsi iref isk 0
Iref isk 0 DC {iref}

* --- device under test ---
Xdut vdd 0 iref vcp ena enb fast gp out0 out1 out2 out3 bowti_outmir

* output sense and loads (the next stage's diode, its copy and 2 pF)
Vs0 out0 ld0 0
Vs1 out1 ld1 0
Vs2 out2 ld2 0
Vs3 out3 ld3 0
Xl0 ld0 vdd 0 load
Xl1 ld1 vdd 0 load
Xl2 ld2 vdd 0 load
Xl3 ld3 vdd 0 load

* --- saved ---
.save i(vs0) i(vs1) i(vs2) i(vs3) i(vsi) v(fast)

.control
tran 50n 400u 0 200n
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let idio = i(vsi)
let fast = v(fast)
set wr_singlescale
set wr_vecnames
wrdata leaf_outmir.txt i0 i1 i2 i3 idio fast
.endc
.end
