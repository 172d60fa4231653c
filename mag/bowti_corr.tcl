# bowti_corr: the correction stage and iref sink, drawn with the kit's device generators and
# hand-placed wires.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, MNc's guard ring at the origin):
#   bottom left:  MNc 104/8 as 4 fingers of 26/8 (wide fingers: 13/8 ones sank 1.1 % less than one
#                 104/8 at tt and 2.1 % at ss_cold), a shorted dummy finger at each end;
#   bottom right: the NMOS cascode MNcc (gates on vg), the sleep switches MNsw and MNsw2 and the vgo
#                 diode MNb along the bottom; above them, in one n-well, MPsw, the MPcd/MPcm/MPcb row
#                 (fingers of 10/1: dummy, cd cd cm cm cm cm cd cd, MPcb, a dummy on vgo) and MPcmc;
#   top left:     MNd and MNo 60/4, 8 fingers of 15/4 in one ring, pairs sharing a drain d o o d (one
#                 centroid), a shorted dummy finger at each end;
#   top right:    the iref sink's cascode MNoc and its diode's MNdc, 100/0.5 each as two units of
#                 4 x 12.5/0.5, each unit in its own ring with a shorted dummy finger at each end, in
#                 one orientation, A B B A (one centroid), gates on vgo.
# Metal2 runs along, metal3 climbs: xo and xd run on metal2 from the top row straight into the
# cascode units beside it, vpc climbs from MNcc up to MPcd, vnd from MNsw and MPcmc up to the top
# row's gate bar and MNdc's drains (in the gap between the top row and the units), vgo from MNb and
# MNsw2 up to MPcb and the cascodes' gate line; xc runs on metal2 from MNc straight into MNcc.

source [file join [file dirname [info script]] lib paint.tcl]
begin bowti_corr

# --- helpers of this leaf (mag/lib/paint.tcl has the shared ones) ---
# a strip's metal1 stretched from y1 to y2 (onto a gate bar or the ring's top side)
proc stretch {x y1 y2} { rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
# a row of nf fingers with gate contacts below (pad centre yp above the ring): one bar over the
# active fingers' pads (1 .. nf-2), and the two end fingers' pads (the dummies) to the ring's sides
proc gatebars {x0 y0 l nf width yp} {
    set y1 [expr {$y0 + $yp - 0.115}]
    set y2 [expr {$y0 + $yp + 0.115}]
    rect m1 [expr {[strip $x0 $l 1] + 0.165}] $y1 [expr {[strip $x0 $l [expr {$nf - 1}]] - 0.165}] $y2
    rect m1 [expr {$x0 - 0.115}] $y1 [expr {[strip $x0 $l 1] - 0.165}] $y2
    rect m1 [expr {[strip $x0 $l [expr {$nf - 1}]] + 0.165}] $y1 [expr {$x0 + $width + 0.115}] $y2
    # up the ring's sides, where their metal1 stops short of the corners
    rect m1 [expr {$x0 - 0.115}] $y1 [expr {$x0 + 0.115}] [expr {$y0 + 3.0}]
    rect m1 [expr {$x0 + $width - 0.115}] $y1 [expr {$x0 + $width + 0.115}] [expr {$y0 + 3.0}]
}

# a cascode unit's gate contacts on top (gate length l, ring height h), its ring's corner at (x0, y0):
# one bar over the four active fingers' pads, each end finger's pad on its outer strip, which is on
# the unit's source, so a dummy has gate, drain and source on one net and LVS drops it
proc unitbars {x0 y0 l h} {
    set yp [expr {$y0 + $h - 0.51}]
    set y1 [expr {$yp - 0.115}]
    set y2 [expr {$yp + 0.115}]
    rect m1 [expr {[strip $x0 $l 1] + 0.165}] $y1 [expr {[strip $x0 $l 5] - 0.165}] $y2
    rect m1 [expr {[strip $x0 $l 0] - 0.115}] $y1 [expr {[strip $x0 $l 1] - 0.165}] $y2
    rect m1 [expr {[strip $x0 $l 5] + 0.165}] $y1 [expr {[strip $x0 $l 6] + 0.115}] $y2
    foreach s {0 6} { stretch [strip $x0 $l $s] [expr {$y0 + $h - 1.0}] $yp }
}

# Rows with metal1 on the ring's top side keep it on the sides at 90 %: at 100 % the generator's own
# top corners fail mcon.1 and mcon.2. gatebars joins the dummies' pads to the sides below that.

# --- left: MNc, 6 fingers of 26/8 (4 active: W = 104), gate contacts below ---
# strips 1 3 5 and both ends on vss (up to the ring's top side), 2 4 on xc
set wc [expr {6 * 8.29 + 1.14}]
set hc [expr {26 + 1.26}]
device mnc 0 0 nfet_01v8 w 26 l 8 nf 6 topc 0 botc 1 guard 1 viagl 90 viagr 90 viagt 100
gatebars 0 0 8 6 $wc 0.51
foreach s {0 1 3 5 6} { stretch [strip 0 8 $s] [expr {$hc - 0.5}] $hc }
set yl2 2.0
foreach s {2 4} { via1 [strip 0 8 $s] $yl2 }

# --- middle, bottom: MNcc (6 x 10/0.5), gate contacts on top (vg) ---
# even strips on the source (xc) at yl2, odd strips on the drain (vpc)
set xcc 52.0
set ytop 10.75
set yvpc 5.0
device mncc $xcc 0 nfet_01v8 w 10 l 0.5 nf 6 topc 1 botc 0 guard 1 viagb 100
rect m1 [expr {[strip $xcc 0.5 0] + 0.165}] [expr {$ytop - 0.115}] [expr {[strip $xcc 0.5 6] - 0.165}] [expr {$ytop + 0.115}]
for {set s 0} {$s <= 6} {incr s 2} { via1 [strip $xcc 0.5 $s] $yl2 }
# xc: MNc's drains straight into MNcc's sources
hwire m2 $yl2 [expr {[strip 0 8 2] - 0.16}] [expr {[strip $xcc 0.5 6] + 0.16}]
foreach s {1 3 5} { via1 [strip $xcc 0.5 $s] $yvpc }
hwire m2 $yvpc [expr {[strip $xcc 0.5 1] - 0.16}] [expr {[strip $xcc 0.5 5] + 0.16}]
# vg: the gate bar out on metal2
set xvg 55.0
via1 $xvg $ytop h
hwire m2 $ytop [expr {$xvg - 0.16}] 58.5

# metal3 columns of this part: vnd (over MNc's right dummy, up the gap between the top row and the
# cascode units) and vgo (over MPcmc, up past the last cascode unit)
set xvnd 44.54
set xvgo 72.2
# MNsw 1/0.15 (vnd), MNsw2 1/0.15 (vgo) and MNb 1.1/1 (the vgo diode), one ring each, sources on
# their rings; drains on one height, vnd out to the left, vgo out to the right; both switches' gates
# on the enb line
set xsw1 61.0
set xsw2 64.0
set xnb 67.5
set ysd 0.975
rowdevice mnsw $xsw1 0 nfet_01v8 1 0.15 1
rowdevice mnsw2 $xsw2 0 nfet_01v8 1 0.15 1
rowdevice mnb $xnb 0 nfet_01v8 1.1 1 1
strip_to_ring [strip $xsw1 0.15 0] $xsw1 0 1
strip_to_ring [strip $xsw2 0.15 0] $xsw2 0 1
strip_to_ring [strip $xnb 1 0] $xnb 0 1.1
foreach x [list [strip $xsw1 0.15 1] [strip $xsw2 0.15 1] [strip $xnb 1 1]] { via1 $x $ysd }
hwire m2 $ysd [expr {$xvnd - 0.185}] [expr {[strip $xsw1 0.15 1] + 0.16}]
via2 $xvnd $ysd
hwire m2 $ysd [expr {[strip $xsw2 0.15 1] - 0.16}] [expr {$xvgo + 0.185}]
via2 $xvgo $ysd
set yenb [gate_y 0 1 nfet_01v8]
gvia [finger $xsw1 0.15 0] $yenb 0.145
gvia [finger $xsw2 0.15 0] $yenb 0.145
hwire m2 $yenb [finger $xsw1 0.15 0] [finger $xsw2 0.15 0] 0.26
# MNb's gate to its drain
set ygb [gate_y 0 1.1 nfet_01v8]
gvia [finger $xnb 1 0] $ygb 0.48
vwire m2 [strip $xnb 1 1] $ysd [expr {$ygb + 0.13}] 0.26
hwire m2 $ygb [finger $xnb 1 0] [strip $xnb 1 1] 0.26

# --- middle, above: one n-well with MPsw, the MPcd/MPcm/MPcb row and MPcmc ---
set y3 13.26
set hp 11.31
set yvpc3 [expr {$y3 + 5.0}]
# MPsw 1/0.15: drain (strip 0) on the vpc line, source to its ring, gate up to ena
set xsw 52.3
set ysw [expr {$yvpc3 - 0.975}]
device mpsw $xsw $ysw pfet_01v8 w 1 l 0.15 topc 1 botc 0 guard 1 viagr 100
via1 [expr {$xsw + 0.57}] $yvpc3
rect m1 [expr {$xsw + 0.895}] [expr {$ysw + 0.475}] [expr {$xsw + 1.695}] [expr {$ysw + 1.475}]
set yena [expr {$y3 + 8.5}]
vwire m1 [expr {$xsw + 0.79}] [expr {$ysw + 1.68}] [expr {$yena + 0.16}] 0.26
via1 [expr {$xsw + 0.79}] $yena
hwire m2 $yena [expr {$xsw + 0.63}] [expr {$xsw + 2.0}]
# the row: 11 fingers of 10/1, gates below on one bar (vpc): a dummy, MPcd and MPcm in pairs
# cd cm cm cd (drain strips 2 4 6 8), MPcb (finger 9, drain strip 10) and a dummy whose strips are
# both on vgo
set xp [expr {$xsw + 3.0}]
set wp [expr {11 * 1.29 + 1.14}]
device mpcdm $xp $y3 pfet_01v8 w 10 l 1 nf 11 topc 0 botc 1 guard 1 viagl 90 viagr 90 viagt 100
# gate bar over fingers 1 to 9 (vpc); the left dummy's pad to the ring's side (vdd), the right
# dummy's pad onto its outer strip 11 (vgo), so that dummy has gate, drain and source on vgo
set yb1 [expr {$y3 + 0.4}]
set yb2 [expr {$y3 + 0.63}]
rect m1 [expr {[strip $xp 1 1] + 0.165}] $yb1 [expr {[strip $xp 1 10] - 0.165}] $yb2
rect m1 [expr {$xp - 0.115}] $yb1 [expr {[strip $xp 1 1] - 0.165}] $yb2
rect m1 [expr {$xp - 0.115}] $yb1 [expr {$xp + 0.115}] [expr {$y3 + 3.0}]
rect m1 [expr {[strip $xp 1 10] + 0.165}] $yb1 [expr {[strip $xp 1 11] + 0.115}] $yb2
stretch [strip $xp 1 11] [expr {$y3 + 0.5}] [expr {$y3 + 1.0}]
foreach s {0 1 3 5 7 9} { stretch [strip $xp 1 $s] [expr {$y3 + $hp - 0.5}] [expr {$y3 + $hp}] }
# MPcd's drains (strips 2 and 8) onto the gate bar: the diode vpc, reached by the vpc line at strip 2
foreach s {2 8} { stretch [strip $xp 1 $s] [expr {$y3 + 0.5}] [expr {$y3 + 1.0}] }
via1 [strip $xp 1 2] $yvpc3
hwire m2 $yvpc3 [expr {$xsw + 0.41}] [expr {[strip $xp 1 2] + 0.16}]
# vpc climbs on metal3 from MNcc's drains
set xvpc 55.7
via2 $xvpc $yvpc
vwire m3 $xvpc $yvpc $yvpc3 0.34
via2 $xvpc $yvpc3
# MPsw's ring to the row's ring (vdd)
rect m1 [expr {$xsw + 1.6}] [expr {$yvpc3 - 0.1}] [expr {$xp + 0.115}] [expr {$yvpc3 + 0.1}]
# vgo: MPcb's drain and the dummy's strips out to vgo's column
set yvgo3 [expr {$y3 + 8.0}]
foreach s {10 11} { via1 [strip $xp 1 $s] $yvgo3 }
hwire m2 $yvgo3 [expr {[strip $xp 1 10] - 0.16}] [expr {$xvgo + 0.185}]
via2 $xvgo $yvgo3
# MPcmc 20/0.5 as 2 fingers of 10: strips 0 and 2 on xm, strip 1 on vnd, gates on top (vcp)
set xcm [expr {$xp + $wp + 1.0}]
device mpcmc $xcm $y3 pfet_01v8 w 10 l 0.5 nf 2 topc 1 botc 0 guard 1 viagl 100 viagr 100
rect m1 [expr {$xp + $wp - 0.1}] [expr {$y3 + 1.0}] [expr {$xcm + 0.115}] [expr {$y3 + 1.2}]
# xm: MPcm's drains (strips 4 and 6) to MPcmc's sources
set yxm [expr {$y3 + 6.0}]
foreach x [list [strip $xp 1 4] [strip $xp 1 6] [strip $xcm 0.5 0] [strip $xcm 0.5 2]] { via1 $x $yxm }
hwire m2 $yxm [expr {[strip $xp 1 4] - 0.16}] [expr {[strip $xcm 0.5 2] + 0.16}]
# vcp: MPcmc's gate bar
set yvcp [expr {$y3 + 10.795}]
rect m1 [expr {[strip $xcm 0.5 0] + 0.165}] [expr {$yvcp - 0.115}] [expr {[strip $xcm 0.5 2] - 0.165}] [expr {$yvcp + 0.115}]
via1 [strip $xcm 0.5 1] $yvcp h
hwire m2 $yvcp [expr {[strip $xcm 0.5 1] - 0.16}] [expr {[strip $xcm 0.5 1] + 1.5}]
rect nwell [expr {$xsw - 0.265}] [expr {$y3 - 0.265}] [expr {$xcm + 2.72 + 0.265}] [expr {$y3 + $hp + 0.265}]
# vnd: MPcmc's drain out to the left, to vnd's column
set yvnd [expr {$y3 + 3.0}]
via1 [strip $xcm 0.5 1] $yvnd
hwire m2 $yvnd [expr {$xvnd - 0.185}] [expr {[strip $xcm 0.5 1] + 0.16}]
via2 $xvnd $yvnd

# vss: the bottom rings' bottom sides on one metal1 line, on to MNc's right side
set xbe [expr {$xnb + [ring_w 1 1]}]
rect m1 [expr {$wc - 0.115}] -0.115 [expr {$wc + 0.115}] 0.63
hwire m1 0 [expr {$wc - 0.115}] [expr {$xbe + 0.115}] 0.23

# --- top left: MNd and MNo, 10 fingers of 15/4, pairs d o o d (drain strips 2 4 6 8) ---
set y4 [expr {$hc + 1.0}]
set h4 [ring_h 15 nfet_01v8]
set wrow [expr {10 * 4.29 + 1.14}]
device mndo 0 $y4 nfet_01v8 w 15 l 4 nf 10 topc 0 botc 1 guard 1 viagl 90 viagr 90 viagt 100
gatebars 0 $y4 4 10 $wrow 0.51
foreach s {0 1 3 5 7 9 10} { stretch [strip 0 4 $s] [expr {$y4 + $h4 - 0.5}] [expr {$y4 + $h4}] }
# vss: MNc's ring top side to MNd/MNo's ring sides
rect m1 -0.115 [expr {$hc - 0.06}] 0.3 [expr {$y4 + 0.5}]

# --- top right: MNoc and MNdc, units of 4 x 12.5/0.5 with a dummy finger at each end, A B B A ---
# strips 0 1 3 5 6 on the unit's source (xo or xd), 2 and 4 on its drain (iref or vnd); gate contacts
# on top, one bar a unit, on one metal2 line (vgo); tracks through the top row and every unit at
# yxo, yxd, and through the units at yir, yvndc
set xa [expr {$wrow + 1.0}]
set wu [ring_w 0.5 6]
set hu [ring_h 12.5 nfet_01v8]
set yxo [expr {$y4 + 2.0}]
set yxd [expr {$y4 + 4.5}]
set yir [expr {$y4 + 7.0}]
set yvndc [expr {$y4 + 9.5}]
set yga [gate_y $y4 12.5 nfet_01v8]
set k 0
foreach kind {o d d o} {
    set x0 [expr {$xa + $k * ($wu + 1.0)}]
    device mn${kind}c$k $x0 $y4 nfet_01v8 w 12.5 l 0.5 nf 6 topc 1 botc 0 guard 1 viagl 90 viagr 90 viagb 100
    unitbars $x0 $y4 0.5 $hu
    set ys [expr {$kind eq "o" ? $yxo : $yxd}]
    set yd [expr {$kind eq "o" ? $yir : $yvndc}]
    foreach s {0 1 3 5 6} { via1 [strip $x0 0.5 $s] $ys }
    foreach s {2 4} { via1 [strip $x0 0.5 $s] $yd }
    via1 [finger $x0 0.5 2] $yga h
    incr k
}
set xae [expr {$xa + 4 * $wu + 3.0}]
# xd (MNd's drains, strips 2 and 8) and xo (MNo's, strips 4 and 6) straight into the units' sources
foreach s {2 8} { via1 [strip 0 4 $s] $yxd }
foreach s {4 6} { via1 [strip 0 4 $s] $yxo }
hwire m2 $yxd [expr {[strip 0 4 2] - 0.16}] [expr {$xae - 0.41}]
hwire m2 $yxo [expr {[strip 0 4 4] - 0.16}] [expr {$xae - 0.41}]
hwire m2 $yir [expr {$xa + 0.41}] [expr {$xae - 0.41}]
# vnd: MNdc's drains, the top row's gate bar (on metal2 under the row's right end) and the column
hwire m2 $yvndc [expr {$xvnd - 0.185}] [expr {$xae - 0.41}]
via2 $xvnd $yvndc
set ybar4 [expr {$y4 + 0.51}]
set xbar4 [expr {[strip 0 4 9] - 1.0}]
via1 $xbar4 $ybar4 h
hwire m2 $ybar4 [expr {$xbar4 - 0.16}] [expr {$xvnd + 0.185}]
via2 $xvnd $ybar4
vwire m3 $xvnd $ysd $yvndc 0.34
# vgo: the units' gate line to its column
hwire m2 $yga [expr {[finger $xa 0.5 2] - 0.16}] [expr {$xvgo + 0.185}]
via2 $xvgo $yga
vwire m3 $xvgo $ysd $yga 0.34
# vss: the units' bottom sides on one metal1 line, on to the top row's right side
hwire m1 $y4 [expr {$wrow - 0.115}] [expr {$xae + 0.115}] 0.23
rect m1 [expr {$wrow - 0.115}] [expr {$y4 - 0.115}] [expr {$wrow + 0.115}] [expr {$y4 + 0.5}]

# --- net names the benches probe, and the inner nets ---
tag vpc metal2 54.0 [expr {$yvpc3 - 0.16}] 54.3 [expr {$yvpc3 + 0.16}]
tag vnd metal2 66.0 [expr {$yvnd - 0.16}] 66.3 [expr {$yvnd + 0.16}]
tag xc metal2 45 [expr {$yl2 - 0.16}] 45.3 [expr {$yl2 + 0.16}]
tag xo metal2 40 [expr {$yxo - 0.16}] 40.3 [expr {$yxo + 0.16}]
tag xd metal2 40 [expr {$yxd - 0.16}] 40.3 [expr {$yxd + 0.16}]
tag xm metal2 67 [expr {$yxm - 0.16}] 67.3 [expr {$yxm + 0.16}]
tag vgo metal2 [expr {$xvgo - 0.9}] [expr {$yga - 0.16}] [expr {$xvgo - 0.6}] [expr {$yga + 0.16}]

# --- ports, in the schematic's order ---
ports [list \
    vdd metal1 62 [expr {$y3 + $hp - 0.115}] 62.3 [expr {$y3 + $hp + 0.115}] \
    vss metal1 58.6 -0.115 58.9 0.115 \
    v1 metal1 20 0.395 20.3 0.625 \
    vg metal2 57.6 [expr {$ytop - 0.16}] 57.9 [expr {$ytop + 0.16}] \
    vcp metal2 [expr {$xcm + 2.2}] [expr {$yvcp - 0.16}] [expr {$xcm + 2.5}] [expr {$yvcp + 0.16}] \
    iref metal2 [expr {$xa + 4.0}] [expr {$yir - 0.16}] [expr {$xa + 4.3}] [expr {$yir + 0.16}] \
    ena metal2 [expr {$xsw + 1.5}] [expr {$yena - 0.16}] [expr {$xsw + 1.8}] [expr {$yena + 0.16}] \
    enb metal2 [expr {$xsw1 + 1.5}] [expr {$yenb - 0.13}] [expr {$xsw1 + 1.8}] [expr {$yenb + 0.13}]]

# --- check and write ---
check_and_write
