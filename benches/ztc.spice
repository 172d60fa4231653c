* BOWTI ztc: ZTC points of the MNz and MPz geometries, the Widlar branch at -40, 27 and 85 C, and the
* temperature slope of vg, the ZTC level of bowti_ztc

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells

* --- sources ---
Vn vn 0 0
Vp vp 0 0
Vw vw 0 0
Vwd wd 0 0.45
* the triode's gate level: MNg at its 9.4 uA loop copy
Ig 0 vgw 9.4u
* vg: the leaf bowti_ztc itself with its copy MPg off (vbp at vdd) and awake (enb low), its MNg array
* fed the current MPg gives it as the loop runs at tt (9.4 uA, from a probe of the op bench)
.param ig=9.4u
Vzd zd 0 DC {vdd}
Vzn zn 0 DC 0
Izg 0 vg DC {ig}
Xztc zd 0 zd zn vg zn bowti_ztc

* --- devices under test ---
* MNz geometry as a diode; MPz geometry as a diode with its source on the swept node
Xn vn vn 0 0 sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xp 0 0 vp vp sky130_fd_pr__pfet_01v8 W=41 L=1 nf=1 ad=11.89 as=11.89 pd=82.58 ps=82.58
* Widlar branch: MNw over MR, MR gated from MNg, drain held where MNw's cascode holds it
Xw wd vw sw 0 sky130_fd_pr__nfet_01v8 W=326 L=2 nf=1 ad=94.54 as=94.54 pd=652.58 ps=652.58
* MR as drawn: two in series of two 1.2/4 units in parallel
Xr1 sw vgw sr 0 sky130_fd_pr__nfet_01v8 W=1.2 L=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=2 m=2
Xr2 sr vgw 0 0 sky130_fd_pr__nfet_01v8 W=1.2 L=4 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 mult=2 m=2
* MNg as drawn: four in series of four 0.57/0.5 units in parallel
Xg1 vgw vgw g1 0 sky130_fd_pr__nfet_01v8 W=0.57 L=0.5 nf=1 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 mult=4 m=4
Xg2 g1 vgw g2 0 sky130_fd_pr__nfet_01v8 W=0.57 L=0.5 nf=1 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 mult=4 m=4
Xg3 g2 vgw g3 0 sky130_fd_pr__nfet_01v8 W=0.57 L=0.5 nf=1 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 mult=4 m=4
Xg4 g3 vgw 0 0 sky130_fd_pr__nfet_01v8 W=0.57 L=0.5 nf=1 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 mult=4 m=4

.control
set wr_singlescale
set wr_vecnames

* the PMOS sweep runs past vdd: its ZTC |Vgs| lies above the supply in this kit
foreach t -40 27 85
  option temp=$t
  dc Vn 0 2.6 5m
  let in = -i(Vn)
  wrdata ztc_n_{$t}.txt in
  dc Vp 0 2.6 5m
  let ip = -i(Vp)
  wrdata ztc_p_{$t}.txt ip
  dc Vw 0 1.2 5m
  let iw = -i(Vwd)
  wrdata ztc_w_{$t}.txt iw
end
* vg from -40 to 85 C at its design current
dc temp -40 85 5
let vg = v(vg)
wrdata ztc_g.txt vg
.endc
.end
