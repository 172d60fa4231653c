* BOWTI leaf bench: the bypass hold alone, window entry to the bypass opening after a wake, then a
* hold pulse: fast up under hold, and hold's fall to the bypass opening

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf (extracted where drawn)

* --- options ---
.option method=gear

* --- parameters ---
* iref (from the corner, signoff/bowti_leaf.corners.toml): the diode's current in the running macro
* at that corner; iref's and gp's diodes each carry it from the wake on, so the window is entered as
* soon as the lagged reference copy catches up, and the delay that follows is the leaf's own
.param ton=1u tedge=1n
* hold: low through the wake (the bypass opens 1.8 to 2.3 us after it at the three corners), then
* high for 1 us from thr, long after; from its fall at thf, 2 us are left for the short delay
.param thr=5u thf=6u

* --- sources ---
* the wake: ena rises and enb falls as the enable buffer drives them, both currents step with them
Vdd vdd 0 DC {vdd}
Vena ena 0 PWL(0 0 {ton} 0 {ton+tedge} {vdd})
Venb enb 0 PWL(0 {vdd} {ton} {vdd} {ton+tedge} 0)
Iiref iref 0 PWL(0 0 {ton} 0 {ton+tedge} {iref})
Igp gp 0 PWL(0 0 {ton} 0 {ton+tedge} {iref})
* vcp (from the corner): at vdd in sleep, at the running macro's level from the wake on, through
* about the Sooch diode's 1/gm (5/4 at 5 uA)
Vvcp vcp_drv 0 PWL(0 {vdd} {ton} {vdd} {ton+tedge} {vcp})
Rvcp vcp_drv vcp 40k
* hold as the input buffer drives it: a vdd-level edge of 1 ns through the buffer's output resistance
Vhold hold_drv 0 PWL(0 0 {thr} 0 {thr+tedge} {vdd} {thf} {vdd} {thf+tedge} 0)
Rhold hold_drv hold 2k
* the distribution mirror's input diode (30/5) on iref, and one of its 30/5 output devices as a
* diode on gp: the same currents at the same gate levels as in the macro with gp settled
xmpi iref iref vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=1
xmpg gp gp vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=1

* --- device under test ---
Xdut vdd 0 iref gp ena enb fast hold vcp bowti_settle

* --- next stage: the bypass column's gates in bowti_outmir ---
* 23 switches and dummies of 0.42/0.15 and MNb_gp, every gate on fast, contacts on the diode's node
xbyp iref fast iref 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=24

* --- saved ---
.save v(ena) v(fast) v(hold) v(xdut.inw) v(xdut.tim) v(xdut.tsh) v(xdut.edb)

.control
tran 2n 8u 0 2n
let ena = v(ena)
let fast = v(fast)
let inw = v(xdut.inw)
let tim = v(xdut.tim)
let hold = v(hold)
let tsh = v(xdut.tsh)
let edb = v(xdut.edb)
set wr_singlescale
set wr_vecnames
wrdata leaf_settle.txt ena inw fast tim tsh hold edb
.endc
.end
