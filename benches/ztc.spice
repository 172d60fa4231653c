* BOWTI ztc: ZTC points of the MNz and MPz geometries at -40, 27 and 85 C

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells

* --- sources ---
Vn vn 0 0
Vp vp 0 0

* --- devices under test ---
* MNz geometry as a diode; MPz geometry as a diode with its source on the swept node
Xn vn vn 0 0 sky130_fd_pr__nfet_01v8 W=30 L=1 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xp 0 0 vp vp sky130_fd_pr__pfet_01v8 W=41 L=1 nf=1 ad=11.89 as=11.89 pd=82.58 ps=82.58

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
end
.endc
.end
