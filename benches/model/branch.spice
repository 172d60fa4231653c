* BOWTI model block bench: the Widlar branch, MNw (gate v1w) over the triode MR (gate vg) under its
* cascode, into its own PMOS diode MPb; its current on a window of v1w and vg around a centre that
* follows temperature

* --- includes ---
* levels.spice, written by the model: the window's centre, v1c_t and vgc_t (functions of
* temperature), and its step scales, v1_scale and vg_scale (1 for 4 mV and 20 mV steps; the model
* first runs a coarse window to find the crossing, then a fine one around it)
.include header.spice
.include cells.spice
.include levels.spice

* --- sources ---
Vdd vdd 0 DC {vdd}
* the leaf's ground, sensed: it carries the branch current alone (MNz is off with v1 held at 0)
Vss vss 0 DC 0
Vv1 v1 0 DC 0
* v1w and vg: the centre plus the swept offsets (dv1, dvg: 1 V of offset source is 1 V of step)
Vdv1 dv1 0 DC 0
Vdvg dvg 0 DC 0
Bv1w v1w 0 V = v1c_t(temper) + v1_scale * v(dv1)
Bvg vg 0 V = vgc_t(temper) + vg_scale * v(dvg)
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
* vg offsets of -100 to 100 mV in 20 mV steps, v1w offsets of -24 to 24 mV in 4 mV steps (times the
* scales), -40 to 85 C in the drift bench's steps
foreach dvg -0.10 -0.08 -0.06 -0.04 -0.02 0 0.02 0.04 0.06 0.08 0.10
  alter vdvg dc = $dvg
  dc Vdv1 -0.024 0.024 0.004 temp -40 85 5
  let iw = i(vss)
  let dvgs = iw * 0 + $dvg
  wrdata branch.txt iw dvgs
end
.endc
.end
