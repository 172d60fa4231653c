* BOWTI leaf bench: the enable buffer alone into every leaf's switch gates: en's wake edge, a short low
* pulse on en that must change nothing, and a long low that must put the macro to sleep

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf (extracted where drawn)

* --- options ---
.option method=gear

* --- parameters ---
.param ton=5n tedge=1n
* the low pulse (tglitch wide through half the supply) from tpulse, the long low from toff
.param tpulse=60n tglitch=10n toff=150n

* --- sources ---
* en through the macro's 2 kOhm source with 1 ns edges: asleep, the wake edge, awake, the low pulse,
* awake again, then low to the end of the run (150 ns, half again the 100 ns in which it must be asleep)
Vdd vdd 0 DC {vdd}
Ven en_drv 0 PWL(0 0 {ton} 0 {ton+tedge} {vdd} {tpulse} {vdd} {tpulse+tedge} 0 {tpulse+tglitch} 0
+ {tpulse+tglitch+tedge} {vdd} {toff} {vdd} {toff+tedge} 0)
Ren en_drv en 2k

* --- device under test ---
Xdut vdd 0 en ena enb bowti_enbuf

* --- next stage: every leaf's gates on ena and enb, and the top's wires ---
* Each switch has its drain and source where sleep leaves them (ena's PMOS and enb's NMOS at their own
* rail, the filter chain and MNlag between iref, gp and ird, all pulled to vdd), so each gate
* presents the charge it takes during the wake edge. Junction areas as the kit's symbols fill them.
* Against the whole macro on its schematics at tt, ena's edge comes 3.04 ns after the driver's here and
* 2.95 ns there.
* the top's wires on ena and enb: 60 fF each, above what the drawn top's extraction adds (43.6 fF on
* ena, 51.2 fF on enb)
Cw_ena ena 0 60f
Cw_enb enb 0 60f
* ena: the filter chain (24 x 0.42/16) and MNlag in bowti_settle
xchain vdd ena vdd 0 sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=25
* ena: MPs_vpm, MPs_vcp (outmir)
xmps vdd ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* ena: MPs_gp (outmir)
xmpsgp vdd ena vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* ena: MPsw in bowti_casbias, bowti_corr and bowti_widlar
xmpsw vdd ena vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
* ena: MPrz, MPlz (settle)
xmpz vdd ena vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
* enb: MNsw in bowti_casbias, bowti_corr, bowti_widlar and bowti_ztc
xmnsw 0 enb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
* enb: MNs_0..3 (outmir)
xmns 0 enb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
* enb: MNsoff (casbias), MNdz, MNhz, MNn3 (settle)
xmnz 0 enb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
* enb: MPpu1..3 (casbias)
xmppu vdd enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3
* enb: MPn3 (settle)
xmpn3 vdd enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* --- saved ---
.save v(en_drv) v(ena) v(enb)

.control
tran 5p 300n 0 20p
let ven = v(en_drv)
let ena = v(ena)
let enb = v(enb)
set wr_singlescale
set wr_vecnames
wrdata leaf_enbuf.txt ven ena enb
.endc
.end
