* BOWTI stab: return ratio of the Widlar loop, broken at the Widlar device's gate

* --- includes ---
* signoff adds the models, .temp, .option seed, .param vdd and the leaf cells
.include benches/load.spice
.include benches/rx.spice

* --- sources ---
Vdd vdd 0 DC {vdd}
Ren vdd en 2k

* --- device under test ---
* the leaves of spice/bowti.spice, line for line, except MNw's gate: v1w, not v1
Vss vss 0 0
* enable buffer
Xbuf vdd vss en ena enb bowti_enbuf

* input buffers on vdd for hold and the eight code bits
Xin vdd vss hold code0[0] code0[1] code1[0] code1[1] code2[0] code2[1] code3[0] code3[1] holdi
+ sel0_0 sel0_1 sel1_0 sel1_1 sel2_0 sel2_1 sel3_0 sel3_1 bowti_inbuf

* ZTC level: MNg on a loop copy gives the triode gate level vg
Xztc vdd vss vbp vcp vg enb bowti_ztc

* self-biased loop: the Widlar branch sets vbp, the diode branch v1; MNw's gate (v1w) is the loop break
Xwid vdd vss v1w v1 vbp vcp vg ena enb bowti_widlar

* cascode bias and start-up injector
Xcas vdd vss v1 vbp vcp ena enb bowti_casbias

* correction stage, sinks iref from the distribution mirror
Xcor vdd vss v1 vg vcp iref ena enb bowti_corr

* distribution mirror
Xout vdd vss iref vcp ena enb fast gp iout0 iout1 iout2 iout3
+ sel0_0 sel0_1 sel1_0 sel1_1 sel2_0 sel2_1 sel3_0 sel3_1 bowti_outmir

* bypass of the filtered gate line
Xset vdd vss iref gp ena enb fast holdi vcp bowti_settle

* inter-block wires: the drawn top's extraction (mag/bowti.tcl, `signoff extract`), each net's added
* capacitance lumped to vss; this bench opens the loop, so it joins the leaves itself and cannot
* simulate the extracted top
Cw_vbp vbp vss 36.3f
Cw_v1 v1 vss 31.0f
Cw_vg vg vss 13.2f
Cw_vcp vcp vss 42.3f
Cw_iref iref vss 17.6f
Cw_ena ena vss 30.7f
Cw_enb enb vss 44.1f

* loop break: series voltage probe from the driver (v1) to the load (v1w), shunt current probe at v1w
Vinj v1w v1 DC 0 AC 1
Iinj 0 v1w DC 0 AC 0

* output sense and loads
Vs0 iout0 ld0 0
Vs1 iout1 ld1 0
Vs2 iout2 ld2 0
Vs3 iout3 ld3 0
Xl0 ld0 vdd 0 load
Xl1 ld1 vdd 0 load
Xl2 ld2 vdd 0 load
Xl3 ld3 vdd 0 load

* running state
.nodeset v(vbp)=0.740 v(v1)=0.592 v(vg)=0.918 v(vcp)=0.419

.control
op
let i0 = i(vs0)
let i1 = i(vs1)
let i2 = i(vs2)
let i3 = i(vs3)
set wr_singlescale
set wr_vecnames
wrdata stab_op.txt i0 i1 i2 i3

* voltage injection: tv = -vy/vx, x on the load side
ac dec 20 1 1g
let tv = -v(v1)/v(v1w)
let tvkeep = tv
set plotv = $curplot

* current injection: ti = -iy/ix, iy from the driver into the node
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 20 1 1g
let iy = -i(Vinj)
let ix = 1 + iy
let ti = -iy/ix
let tv = {$plotv}.tvkeep
wrdata stab.txt tv ti
.endc
.end
