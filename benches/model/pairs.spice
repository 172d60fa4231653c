* BOWTI model block bench: matched pairs of the loop's, the correction stage's and the distribution
* mirror's devices, as the leaves draw them (series stacks and multipliers), each side a diode at
* its running current. A multiplied device carries mult as well as m, as xschem writes it: the kit
* scales its mismatch by 1/sqrt(w l mult), so m alone would give the copies one shared offset.
* One run is one Monte Carlo sample (signoff's seed): the gate-source offset of each pair at its
* current, and gm/I from a 1 % step of every current

* --- includes ---
.include header.spice
* the leaves, unused by the pairs themselves: the same netlist as the nominal run
.include cells.spice

* --- sources ---
Vdd vdd 0 DC {vdd}
* every pair's current scales with v(k): 1 V is the running current
Vk k 0 DC 1

* NMOS diodes: a current pushed from vdd into each side (G: k * I from vdd into the node)
* MNz: 2 x 2 of 30/1, the loop's copy (4.1 x 2.4 uA)
Gza vdd za k 0 9.8u
Gzb vdd zb k 0 9.8u
Xza1 za za za2 0 sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1 mult=2 m=2
Xza2 za2 za 0 0 sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1 mult=2 m=2
Xzb1 zb zb zb2 0 sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1 mult=2 m=2
Xzb2 zb2 zb 0 0 sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1 mult=2 m=2
* MNw: 326/2 at the Widlar branch's 2.4 uA
Gwa vdd wa k 0 2.4u
Gwb vdd wb k 0 2.4u
Xwa wa wa 0 0 sky130_fd_pr__nfet_01v8 W=326 L=2 nf=1 m=1
Xwb wb wb 0 0 sky130_fd_pr__nfet_01v8 W=326 L=2 nf=1 m=1
* MR: 2 x 2 of 1.2/4 at 2.4 uA
Gra vdd ra k 0 2.4u
Grb vdd rb k 0 2.4u
Xra1 ra ra ra2 0 sky130_fd_pr__nfet_01v8 W=1.2 L=4 nf=1 mult=2 m=2
Xra2 ra2 ra 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=4 nf=1 mult=2 m=2
Xrb1 rb rb rb2 0 sky130_fd_pr__nfet_01v8 W=1.2 L=4 nf=1 mult=2 m=2
Xrb2 rb2 rb 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=4 nf=1 mult=2 m=2
* MNg: 4 x 4 of 0.57/0.5 at the ZTC copy's 9.8 uA
Gga vdd ga k 0 9.8u
Ggb vdd gb k 0 9.8u
Xga1 ga ga ga2 0 sky130_fd_pr__nfet_01v8 W=0.57 L=0.5 nf=1 mult=4 m=4
Xga2 ga2 ga ga3 0 sky130_fd_pr__nfet_01v8 W=0.57 L=0.5 nf=1 mult=4 m=4
Xga3 ga3 ga ga4 0 sky130_fd_pr__nfet_01v8 W=0.57 L=0.5 nf=1 mult=4 m=4
Xga4 ga4 ga 0 0 sky130_fd_pr__nfet_01v8 W=0.57 L=0.5 nf=1 mult=4 m=4
Xgb1 gb gb gb2 0 sky130_fd_pr__nfet_01v8 W=0.57 L=0.5 nf=1 mult=4 m=4
Xgb2 gb2 gb gb3 0 sky130_fd_pr__nfet_01v8 W=0.57 L=0.5 nf=1 mult=4 m=4
Xgb3 gb3 gb gb4 0 sky130_fd_pr__nfet_01v8 W=0.57 L=0.5 nf=1 mult=4 m=4
Xgb4 gb4 gb 0 0 sky130_fd_pr__nfet_01v8 W=0.57 L=0.5 nf=1 mult=4 m=4
* MNc: 104/8 at the correction's 10 uA
Gca vdd ca k 0 10u
Gcb vdd cb k 0 10u
Xca ca ca 0 0 sky130_fd_pr__nfet_01v8 W=104 L=8 nf=1 m=1
Xcb cb cb 0 0 sky130_fd_pr__nfet_01v8 W=104 L=8 nf=1 m=1
* MNd and MNo: 60/4, the sink's mirror, at 10 uA
Gda vdd da k 0 10u
Gdb vdd db k 0 10u
Xda da da 0 0 sky130_fd_pr__nfet_01v8 W=60 L=4 nf=1 m=1
Xdb db db 0 0 sky130_fd_pr__nfet_01v8 W=60 L=4 nf=1 m=1

* PMOS diodes: a current pulled from each side to ground
* MPb: 2 x 2 of 10/1 at 2.4 uA
Gba ba 0 k 0 2.4u
Gbb bb 0 k 0 2.4u
Xba1 ba2 ba vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 mult=2 m=2
Xba2 ba ba ba2 vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 mult=2 m=2
Xbb1 bb2 bb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 mult=2 m=2
Xbb2 bb bb bb2 vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 mult=2 m=2
* MPz and MPg: 2 x 2 of 41/1 at 9.8 uA
Gpa pa 0 k 0 9.8u
Gpb pb 0 k 0 9.8u
Xpa1 pa2 pa vdd vdd sky130_fd_pr__pfet_01v8 W=41 L=1 nf=1 mult=2 m=2
Xpa2 pa pa pa2 vdd sky130_fd_pr__pfet_01v8 W=41 L=1 nf=1 mult=2 m=2
Xpb1 pb2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=41 L=1 nf=1 mult=2 m=2
Xpb2 pb pb pb2 vdd sky130_fd_pr__pfet_01v8 W=41 L=1 nf=1 mult=2 m=2
* MPcd and MPcm: 40/1, the fold, at 10 uA
Gfa fa 0 k 0 10u
Gfb fb 0 k 0 10u
Xfa fa fa vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=1 m=1
Xfb fb fb vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=1 m=1
* MPm: 30/5, the distribution mirror, at 10 uA
Gma ma 0 k 0 10u
Gmb mb 0 k 0 10u
Xma ma ma vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=5 nf=1 m=1
Xmb mb mb vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=5 nf=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vk 1 1.01 0.01
* gate-source voltages of side a and side b, PMOS as vdd - v
let mnz_a = v(za)
let mnz_b = v(zb)
let mnw_a = v(wa)
let mnw_b = v(wb)
let mr_a = v(ra)
let mr_b = v(rb)
let mng_a = v(ga)
let mng_b = v(gb)
let mnc_a = v(ca)
let mnc_b = v(cb)
let mnd_a = v(da)
let mnd_b = v(db)
let mpb_a = v(vdd) - v(ba)
let mpb_b = v(vdd) - v(bb)
let mpz_a = v(vdd) - v(pa)
let mpz_b = v(vdd) - v(pb)
let mpc_a = v(vdd) - v(fa)
let mpc_b = v(vdd) - v(fb)
let mpm_a = v(vdd) - v(ma)
let mpm_b = v(vdd) - v(mb)
wrdata pairs.txt mnz_a mnz_b mnw_a mnw_b mr_a mr_b mng_a mng_b mnc_a mnc_b mnd_a mnd_b mpb_a mpb_b mpz_a mpz_b mpc_a mpc_b mpm_a mpm_b
.endc
.end
