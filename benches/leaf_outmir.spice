* BOWTI leaf bench: the distribution mirror alone, each output against the diode's current, and
* each output's current at every code against (3 + code)/4 times its current at code 1

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf (extracted where drawn)
.include benches/load.spice

* --- options ---
.option method=gear

* --- parameters ---
* iref and vcp (from the corner, signoff/bowti_leaf.corners.toml): the correction stage's sink, here
* ideal, and the cascode bias, each at its running value in the macro
* tfast: the bypass opens here; the chain (about 6 MOhm at tt, bodies on iref, on about 7 pF) settles its
* injection with a time constant near 40 us, so the run lasts over nine of them and the outputs are read
* over its last 5 us
* fastlvl: 1 closes the bypass until tfast (the transient), 0 keeps it open (the code points)
* mix, rot: mix = 0 puts every output at code 1; mix = 1 puts output k at code (k + rot) mod 4, so each
* run holds four different codes and four runs give every output every code
.param tfast=10u tedge=10n fastlvl=1 mix=0 rot=0
.param code0 = {1 + mix*((0+rot) - 4*floor((0+rot)/4) - 1)}
.param code1 = {1 + mix*((1+rot) - 4*floor((1+rot)/4) - 1)}
.param code2 = {1 + mix*((2+rot) - 4*floor((2+rot)/4) - 1)}
.param code3 = {1 + mix*((3+rot) - 4*floor((3+rot)/4) - 1)}

* --- sources ---
Vdd vdd 0 DC {vdd}
Vcp vcp 0 DC {vcp}
Vena ena 0 DC {vdd}
Venb enb 0 DC 0
Vfast fast 0 PWL(0 {fastlvl*vdd} {tfast} {fastlvl*vdd} {tfast+tedge} 0)
* the diode's current: sunk through a sense source
Vsi iref isk 0
Iref isk 0 DC {iref}
* the code bits as the input buffer gives them: rail to rail on vdd, 1 = vdd
Vc00 sel0_0 0 DC {vdd*(code0 - 2*floor(code0/2))}
Vc01 sel0_1 0 DC {vdd*floor(code0/2)}
Vc10 sel1_0 0 DC {vdd*(code1 - 2*floor(code1/2))}
Vc11 sel1_1 0 DC {vdd*floor(code1/2)}
Vc20 sel2_0 0 DC {vdd*(code2 - 2*floor(code2/2))}
Vc21 sel2_1 0 DC {vdd*floor(code2/2)}
Vc30 sel3_0 0 DC {vdd*(code3 - 2*floor(code3/2))}
Vc31 sel3_1 0 DC {vdd*floor(code3/2)}

* --- device under test ---
* the leaf's own supply current through Vsdd (the loads' copies draw theirs from vdd directly)
Vsdd vdd vdut 0
Xdut vdut 0 iref vcp ena enb fast gp out0 out1 out2 out3
+ sel0_0 sel0_1 sel1_0 sel1_1 sel2_0 sel2_1 sel3_0 sel3_1 bowti_outmir

* output sense and loads (the next stage's diode, its copy and 2 pF); Vs3 also lifts output 3 above
* its load for the compliance sweep
Vs0 out0 ld0 0
Vs1 out1 ld1 0
Vs2 out2 ld2 0
Vs3 out3 ld3 0
Xl0 ld0 vdd 0 load
Xl1 ld1 vdd 0 load
Xl2 ld2 vdd 0 load
Xl3 ld3 vdd 0 load

* --- saved ---
.save i(vs0) i(vs1) i(vs2) i(vs3) i(vsi) i(vsdd) v(fast) v(out3) v(vdd)
+ v(sel0_0) v(sel0_1) v(sel1_0) v(sel1_1) v(sel2_0) v(sel2_1) v(sel3_0) v(sel3_1)

.control
set wr_singlescale
set wr_vecnames
* every output at code 1, the bypass opening at tfast: the branch error against the diode
tran 50n 400u 0 200n
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
let idio = i(vsi)
let fast = v(fast)
wrdata leaf_outmir.txt i0 i1 i2 i3 idio fast
* the code points, bypass open, DC: every output at code 1 (run -1), then the four rotations; each
* row gives the codes read back from the sel levels and the supply current
alterparam fastlvl=0
foreach run -1 0 1 2 3
  if $run ge 0
    alterparam mix=1
    alterparam rot=$run
  end
  reset
  op
  let vsup = v(vdd)
  let c0 = floor(v(sel0_0)/vsup + 0.5) + 2*floor(v(sel0_1)/vsup + 0.5)
  let c1 = floor(v(sel1_0)/vsup + 0.5) + 2*floor(v(sel1_1)/vsup + 0.5)
  let c2 = floor(v(sel2_0)/vsup + 0.5) + 2*floor(v(sel2_1)/vsup + 0.5)
  let c3 = floor(v(sel3_0)/vsup + 0.5) + 2*floor(v(sel3_1)/vsup + 0.5)
  let i0 = i(vs0)
  let i1 = i(vs1)
  let i2 = i(vs2)
  let i3 = i(vs3)
  let idio = i(vsi)
  let idd = i(vsdd)
  wrdata leaf_outmir_codes.txt c0 c1 c2 c3 i0 i1 i2 i3 idio idd
  set appendwrite
end
unset appendwrite
* compliance at code 3: output 3 lifted above its load by Vs3 (rotation 0 puts it at code 3)
set vmax = "$&vsup"
alterparam rot=0
reset
dc vs3 0 $vmax 10m
let vsup = v(vdd)
let i3 = i(vs3)
let vout = v(out3)
let c3 = floor(v(sel3_0)/vsup + 0.5) + 2*floor(v(sel3_1)/vsup + 0.5)
wrdata leaf_outmir_compliance.txt vout i3 c3
.endc
.end
