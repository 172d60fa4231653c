* BOWTI leaf bench: the ZTC level alone, vg's temperature slope at its design current

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf (extracted where drawn)

* --- parameters ---
* ig: the current MPg gives MNg as the loop runs at tt (9.4 uA, as benches/ztc.spice forces it)
.param ig=9.4u

* --- sources ---
Vdd vdd 0 DC {vdd}
* MPg off (vbp at vdd), its cascode's gate low, awake (enb low); MNg fed by an ideal source instead
Vbp vbp 0 DC {vdd}
Vcp vcp 0 DC 0
Venb enb 0 DC 0
Ig 0 vg DC {ig}

* --- device under test ---
Xdut vdd 0 vbp vcp vg enb bowti_ztc

* next stage: the gates vg drives in bowti_widlar (MNwc; MR1 and MR2, two units each) and bowti_corr
* (MNcc, MNoc), channel, source and body on vss
XLwc 0 vg 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLr1a 0 vg 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XLr1b 0 vg 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XLr2a 0 vg 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XLr2b 0 vg 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XLcc 0 vg 0 0 sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XLoc 0 vg 0 0 sky130_fd_pr__nfet_01v8 W=100 L=0.5 nf=1 ad=29 as=29 pd=200.58 ps=200.58

.control
* vg from -40 to 85 C
dc temp -40 85 5
let vg = v(vg)
set wr_singlescale
set wr_vecnames
wrdata leaf_ztc.txt vg
.endc
.end
