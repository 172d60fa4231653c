* BOWTI leaf bench: the self-biased loop alone, closed on itself, against its current in the macro

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf (extracted where drawn)

* --- options ---
.option method=gear

* --- parameters ---
* vg and vcp (from the corner, signoff/bowti_leaf.corners.toml): the ZTC level and the cascode bias at
* their running values in the macro; iloop, the leaf's supply current there, is read by the measurement
* tpull: the start-up pull on vbp, as the injector gives it, ends here
.param tpull=0.3u tedge=10n

* --- sources ---
Vdd vdd 0 DC {vdd}
* the leaf's supply, sensed; Vdd also feeds the next stage
Vsdd vdd vdut 0
Vvg vg 0 DC {vg}
Vvcp vcp 0 DC {vcp}
Vena ena 0 DC {vdd}
Venb enb 0 DC 0
Vpull pull 0 PWL(0 {vdd} {tpull} {vdd} {tpull+tedge} 0)

* --- device under test ---
* v1w joined to v1, as in the top
Xdut vdut 0 v1 v1 vbp vcp vg ena enb bowti_widlar

* start-up pull: the injector's device (2/0.5) from vbp to vss
Xpull vbp pull 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* next stage: the gates the loop drives in the macro, at their sizes, drains at fixed levels
* vbp: MPg (ztc, 2 x 2 of 41/1) and MPssc (casbias, 2 x 2 of 21/1), each as two in parallel over two
Xmpg1 mpg1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=82 L=1 nf=1 ad=23.78 as=23.78 pd=164.58 ps=164.58 m=1
Xmpg2 0 vbp mpg1 vdd sky130_fd_pr__pfet_01v8 W=82 L=1 nf=1 ad=23.78 as=23.78 pd=164.58 ps=164.58 m=1
Xmps1 mps1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=42 L=1 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 m=1
Xmps2 0 vbp mps1 vdd sky130_fd_pr__pfet_01v8 W=42 L=1 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 m=1
* v1: MNc (corr, 104/8) and MNsen (casbias, 9/1)
Xmnc vdd v1 0 0 sky130_fd_pr__nfet_01v8 W=104 L=8 nf=1 ad=30.16 as=30.16 pd=208.58 ps=208.58 m=1
Xmns vdd v1 0 0 sky130_fd_pr__nfet_01v8 W=9 L=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 m=1

* --- saved ---
.save i(vsdd) v(vbp) v(v1)

.control
tran 10n 20u 0 20n
let idd = i(vsdd)
let vbp = v(vbp)
let v1 = v(v1)
set wr_singlescale
set wr_vecnames
wrdata leaf_widlar.txt idd vbp v1
.endc
.end
