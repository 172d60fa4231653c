# bowti_corr: the correction stage and iref sink, drawn with the kit's device generators and
# hand-placed wires.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, MNc's guard ring at the origin):
#   left:  MNc 104/8 as 4 fingers of 26/8 (wide fingers: 13/8 ones sank 1.1 % less than one 104/8
#          at tt and 2.1 % at ss_cold), a shorted dummy finger at each end;
#   right: the NMOS cascodes MNcc and MNoc (gates on vg) and MNsw along the bottom; above them, in
#          one n-well, MPsw, the MPcd/MPcm row (pairs of 10/1 fingers, cd cm cm cd, a dummy finger
#          at each end) and MPcmc;
#   top:   MNd and MNo 20/8, pairs of 5/8 fingers sharing a drain, d o o d (common centroid), a
#          shorted dummy finger at each end.
# Metal2 runs along, metal3 climbs: xo from MNo down to MNoc, vpc from MNcc up to MPcd, vnd from
# MPcmc and MNsw up to the sink diode; xc runs on metal2 from MNc straight into MNcc.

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

# --- right, bottom: MNcc (6 x 10/0.5) and MNoc (10 x 10/0.5), gate contacts on top (vg) ---
# even strips on the source (xc, xo) at yl2, odd strips on the drain (vpc, iref)
set xcc 52.0
set xoc 59.0
set ytop 10.75
set yvpc 5.0
set yir 8.0
foreach {name x0 nf} [list mncc $xcc 6 mnoc $xoc 10] {
    device $name $x0 0 nfet_01v8 w 10 l 0.5 nf $nf topc 1 botc 0 guard 1 viagb 100
    rect m1 [expr {[strip $x0 0.5 0] + 0.165}] [expr {$ytop - 0.115}] [expr {[strip $x0 0.5 $nf] - 0.165}] [expr {$ytop + 0.115}]
    for {set s 0} {$s <= $nf} {incr s 2} { via1 [strip $x0 0.5 $s] $yl2 }
}
# xc: MNc's drains straight into MNcc's sources
hwire m2 $yl2 [expr {[strip 0 8 2] - 0.16}] [expr {[strip $xcc 0.5 6] + 0.16}]
# xo along MNoc's sources
hwire m2 $yl2 [expr {[strip $xoc 0.5 0] - 0.16}] [expr {[strip $xoc 0.5 10] + 0.16}]
foreach s {1 3 5} { via1 [strip $xcc 0.5 $s] $yvpc }
hwire m2 $yvpc [expr {[strip $xcc 0.5 1] - 0.16}] [expr {[strip $xcc 0.5 5] + 0.16}]
foreach s {1 3 5 7 9} { via1 [strip $xoc 0.5 $s] $yir }
hwire m2 $yir [expr {[strip $xoc 0.5 1] - 0.16}] [expr {[strip $xoc 0.5 9] + 0.16}]
# vg: both gate bars on one metal2 line
set xvg1 55.0
set xvg2 61.5
via1 $xvg1 $ytop h
via1 $xvg2 $ytop h
hwire m2 $ytop [expr {$xvg1 - 0.16}] [expr {$xvg2 + 0.16}]

# MNsw 1/0.15: drain (strip 0) to vnd on metal3, source to its ring, gate up to enb
set xns 73.93
device mnsw $xns 0 nfet_01v8 w 1 l 0.15 topc 1 botc 0 guard 1 viagb 100
set xvnd 75.3
set yns 0.975
via1 [expr {$xns + 0.57}] $yns
hwire m2 $yns [expr {$xns + 0.41}] [expr {$xvnd + 0.185}]
via2 $xvnd $yns
stretch [expr {$xns + 1.01}] 0.05 0.6
set yenb 4.0
vwire m1 [expr {$xns + 0.79}] 1.635 [expr {$yenb + 0.16}] 0.26
via1 [expr {$xns + 0.79}] $yenb
hwire m2 $yenb [expr {$xns + 0.63}] [expr {$xns + 2.0}]

# vss: the rings' bottom sides on one metal1 line, on to MNc's right side
rect m1 [expr {$wc - 0.115}] -0.115 [expr {$wc + 0.115}] 0.63
hwire m1 0 [expr {$wc - 0.115}] [expr {$xns + 1.555}] 0.23

# --- right, above: one n-well with MPsw, the MPcd/MPcm row and MPcmc ---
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
# the MPcd/MPcm row: 10 fingers of 10/1, pairs cd cm cm cd (drain strips 2 4 6 8), gates below
set xp [expr {$xsw + 3.0}]
set wp [expr {10 * 1.29 + 1.14}]
device mpcdm $xp $y3 pfet_01v8 w 10 l 1 nf 10 topc 0 botc 1 guard 1 viagl 90 viagr 90 viagt 100
gatebars $xp $y3 1 10 $wp 0.515
foreach s {0 1 3 5 7 9 10} { stretch [strip $xp 1 $s] [expr {$y3 + $hp - 0.5}] [expr {$y3 + $hp}] }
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
# vnd: MPcmc's drain out to the metal3 line from MNsw
set yvnd [expr {$y3 + 3.0}]
via1 [strip $xcm 0.5 1] $yvnd
hwire m2 $yvnd [expr {[strip $xcm 0.5 1] - 0.16}] [expr {$xvnd + 0.185}]
via2 $xvnd $yvnd

# --- top: MNd and MNo, 10 fingers of 5/8, pairs d o o d (drain strips 2 4 6 8) ---
set y4 [expr {$hc + 1.0}]
set h4 6.26
set wrow [expr {10 * 8.29 + 1.14}]
device mndo 0 $y4 nfet_01v8 w 5 l 8 nf 10 topc 0 botc 1 guard 1 viagl 90 viagr 90 viagt 100
gatebars 0 $y4 8 10 $wrow 0.51
foreach s {0 1 3 5 7 9 10} { stretch [strip 0 8 $s] [expr {$y4 + $h4 - 0.5}] [expr {$y4 + $h4}] }
# MNd's drains (strips 2 and 8) onto the gate bar: the diode vnd, reached at strip 8
foreach s {2 8} { stretch [strip 0 8 $s] [expr {$y4 + 0.5}] [expr {$y4 + 1.0}] }
set yvnd4 [expr {$y4 + 2.0}]
via1 [strip 0 8 8] $yvnd4
hwire m2 $yvnd4 [expr {[strip 0 8 8] - 0.16}] [expr {$xvnd + 0.185}]
via2 $xvnd $yvnd4
vwire m3 $xvnd $yns $yvnd4 0.34
# MNo's drains (strips 4 and 6): xo, down on metal3 to MNoc's sources
set yxo [expr {$y4 + 4.0}]
set xxo [strip $xoc 0.5 5]
foreach s {4 6} { via1 [strip 0 8 $s] $yxo }
hwire m2 $yxo [expr {[strip 0 8 4] - 0.16}] [expr {$xxo + 0.185}]
via2 $xxo $yxo
via2 $xxo $yl2
vwire m3 $xxo $yl2 $yxo 0.34
# vss: MNc's ring top side to MNd/MNo's ring sides
rect m1 -0.115 [expr {$hc - 0.06}] 0.3 [expr {$y4 + 0.5}]

# --- net names the benches probe, and the inner nets ---
tag vpc metal2 54.0 [expr {$yvpc3 - 0.16}] 54.3 [expr {$yvpc3 + 0.16}]
tag vnd metal2 73.5 [expr {$yvnd - 0.16}] 73.8 [expr {$yvnd + 0.16}]
tag xc metal2 45 [expr {$yl2 - 0.16}] 45.3 [expr {$yl2 + 0.16}]
tag xo metal2 45 [expr {$yxo - 0.16}] 45.3 [expr {$yxo + 0.16}]
tag xm metal2 67 [expr {$yxm - 0.16}] 67.3 [expr {$yxm + 0.16}]

# --- ports, in the schematic's order ---
ports [list \
    vdd metal1 62 [expr {$y3 + $hp - 0.115}] 62.3 [expr {$y3 + $hp + 0.115}] \
    vss metal1 60 -0.115 60.3 0.115 \
    v1 metal1 20 0.395 20.3 0.625 \
    vg metal2 58 [expr {$ytop - 0.16}] 58.3 [expr {$ytop + 0.16}] \
    vcp metal2 [expr {$xcm + 2.2}] [expr {$yvcp - 0.16}] [expr {$xcm + 2.5}] [expr {$yvcp + 0.16}] \
    iref metal2 63 [expr {$yir - 0.16}] 63.3 [expr {$yir + 0.16}] \
    ena metal2 [expr {$xsw + 1.5}] [expr {$yena - 0.16}] [expr {$xsw + 1.8}] [expr {$yena + 0.16}] \
    enb metal2 [expr {$xns + 1.5}] [expr {$yenb - 0.16}] [expr {$xns + 1.8}] [expr {$yenb + 0.16}]]

# --- check and write ---
check_and_write
