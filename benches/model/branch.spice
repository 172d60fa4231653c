* BOWTI model block bench: the Widlar branch, MNw (gate v1w) over the triode MR (gate vg) under its
* cascode, into its own PMOS diode MPb; its current against v1w, vg and temperature

* --- includes ---
.include header.spice
.include cells.spice

* --- sources ---
Vdd vdd 0 DC {vdd}
* the leaf's ground, sensed: it carries the branch current alone (MNz is off with v1 held at 0)
Vss vss 0 DC 0
Vv1 v1 0 DC 0
Vv1w v1w 0 DC 0.6
Vvg vg 0 DC 0.9
* the cascode gate of MPz only, whose drain is held: no effect on the branch
Vvcp vcp 0 DC {vdd/3}
Vena ena 0 DC {vdd}
Venb enb 0 DC 0

* --- block ---
Xwid vdd vss v1w v1 vbp vcp vg ena enb bowti_widlar

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
* vg in 20 mV steps from 0.80 to 1.06 V, v1w in 4 mV steps, -40 to 85 C (the model interpolates)
foreach vgv 0.80 0.82 0.84 0.86 0.88 0.90 0.92 0.94 0.96 0.98 1.00 1.02 1.04 1.06
  alter vvg dc = $vgv
  dc Vv1w 0.40 0.80 0.004 temp -40 85 5
  let iw = i(vss)
  let vgs = iw * 0 + $vgv
  wrdata branch.txt iw vgs
end
.endc
.end
