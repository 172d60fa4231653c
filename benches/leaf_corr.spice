* BOWTI leaf bench: the correction stage alone, the current it sinks from iref into the next stage

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf (extracted where drawn)

* --- parameters ---
* v1, vg, vcp and iref come from the corner (signoff/bowti_leaf.corners.toml): the leaf's bias
* inputs and the current it sinks from iref in the running macro at that corner. v1 sets the
* current through MNc near weak inversion, about 3 % per mV, so it is given to 10 uV.

* --- sources ---
Vdd vdd 0 DC {vdd}
Vv1 v1 0 DC {v1}
Vvg vg 0 DC {vg}
Vvcp vcp 0 DC {vcp}
Vena ena 0 DC {vdd}
Venb enb 0 DC 0

* --- device under test ---
Xdut vdd 0 v1 vg vcp isk ena enb bowti_corr
* the current sunk from iref, through a sense source
Vsi iref isk 0

* --- next stage: the distribution mirror's input, its 30/5 diode under the 80/0.5 cascode on vcp ---
xmpin xin iref vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=1
xmpcin iref vcp xin vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1

* --- saved ---
.save i(vsi) v(iref) v(xdut.vpc) v(xdut.vnd)

.control
op
let isink = i(vsi)
let viref = v(iref)
let vpc = v(xdut.vpc)
let vnd = v(xdut.vnd)
set wr_singlescale
set wr_vecnames
wrdata leaf_corr.txt isink viref vpc vnd
.endc
.end
