# bowti_ztc: the ZTC level, drawn with the kit's device generators and hand-placed wires.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, MNg's guard ring at the origin):
#   the MNg row: dummy | the 16 units of 0.57/0.5 as 4 1 2 3 ... | dummy, one diffusion, one orientation,
#     stage k = MNgk; the strip order vss 3 2 1 vg 1 2 3 vss 3 2 1 vg 1 2 3 vss puts every stage's
#     four units in common centroid; gates on top, the stage nodes down to metal2 lines below;
#   MNsw beside it on the right;
#   MPg above: dummy | 1 2 2 1 1 2 2 1 | dummy, fingers of 20.5/1 (two a 41/1 unit), MPg1 = vdd-mpg1,
#     MPg2 = mpg1-xg, both in common centroid; MPgc (20/0.5, two fingers) on its right, over MNsw,
#     in the same n-well; vg runs down from MPgc's drain to MNsw's drain and MNg's gate line.

# start from nothing: a cell left from an earlier run would be loaded and painted over
file delete -force bowti_ztc.mag
load bowti_ztc
catch {cellname delete (UNNAMED)}
units internal

# --- helpers: microns to internal units (5 nm), rectangles and vias ---
proc u {x} { return [expr {int(round($x * 200))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# via1 at (x, y): 0.26 cut area; m1 and m2 each 0.03 longer in the direction given (h or v)
proc via1 {x y {m1dir v} {m2dir h}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$m1dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    if {$m2dir eq "v"} {
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}
proc hwire {layer y x1 x2 {w 0.32}} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc vwire {layer x y1 y2 {w 0.32}} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
# a kit device with its guard ring's lower-left corner at (x, y)
proc device {name x y type args} {
    box values [u $x] [u $y] [u $x] [u $y]
    eval magic::gencell sky130::sky130_fd_pr__$type $name $args
}
proc label_at {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
}

# --- MNg: 18 fingers of 0.57/0.5, pitch 0.79; strip s at xn(s), finger f's gate pad centred at xn(f) + 0.395 ---
proc xn {s} { return [expr {0.57 + 0.79 * $s}] }
device mng 0 0 nfet_01v8 w 0.57 l 0.5 nf 18 topc 1 botc 0 guard 1 viagl 100 viagr 100
set ring_n 15.36
set nets {vss vss mng3 mng2 mng1 vg mng1 mng2 mng3 vss mng3 mng2 mng1 vg mng1 mng2 mng3 vss vss}
# strips: 0.475..1.045; gate pads: 1.205..1.435
set pad0 1.205
set pad1 1.435
# the stage nodes and vss on metal2 lines below the ring
array set yline {mng1 -0.55 mng2 -1.15 mng3 -1.75 vss -2.35}
array set xlo {}
array set xhi {}
for {set s 1} {$s <= 17} {incr s} {
    set net [lindex $nets $s]
    if {$net eq "vg"} {
        # the diode's drain up to the gate line
        rect m1 [expr {[xn $s] - 0.115}] 1.045 [expr {[xn $s] + 0.115}] $pad0
        continue
    }
    set y $yline($net)
    vwire m1 [xn $s] [expr {$y - 0.16}] 0.5 0.23
    via1 [xn $s] $y
    if {![info exists xlo($net)]} { set xlo($net) [xn $s] }
    set xhi($net) [xn $s]
}
foreach net {mng1 mng2 mng3 vss} {
    hwire m2 $yline($net) [expr {$xlo($net) - 0.16}] [expr {$xhi($net) + 0.16}]
}
# the active gates: one bar over the pads of fingers 1..16, as high as the pads
rect m1 1.525 $pad0 [expr {1.195 + 0.79 * 16}] $pad1
# dummies (fingers 0 and 17, strips 0, 1, 17, 18) to the ring's vss sides
rect m1 -0.115 0.475 [expr {[xn 1] + 0.115}] 1.045
rect m1 -0.115 $pad0 1.195 $pad1
rect m1 [expr {[xn 17] - 0.115}] 0.475 [expr {$ring_n + 0.115}] 1.045
rect m1 [expr {0.735 + 0.79 * 17}] $pad0 [expr {$ring_n + 0.115}] $pad1

# --- MNsw beside it: 1/0.15, strip 0 (drain, vg) at x = 16.93, strip 1 (source) to the ring's right side ---
set xw 16.36
set yw -0.2
device mnsw $xw $yw nfet_01v8 w 1 l 0.15 topc 1 botc 0 guard 1 viagl 100 viagr 100
set xvg [expr {$xw + 0.57}]
rect m1 [expr {$xw + 0.895}] [expr {$yw + 0.475}] [expr {$xw + 1.695}] [expr {$yw + 1.475}]
# the two rings joined at the height of MNg's strips
rect m1 $ring_n 0.475 [expr {$xw + 0.115}] 1.045
via1 $xvg [expr {$yw + 0.975}]
# enb: the gate pad up over the ring, then right to a via
set yenb 2.6
rect m1 [expr {$xw + 0.645}] [expr {$yw + 1.635}] [expr {$xw + 0.935}] [expr {$yenb + 0.13}]
rect m1 [expr {$xw + 0.645}] [expr {$yenb - 0.13}] [expr {$xw + 2.3}] [expr {$yenb + 0.13}]
via1 [expr {$xw + 2.2}] $yenb h
hwire m2 $yenb [expr {$xw + 2.04}] [expr {$xw + 3.0}]

# --- MPg above: 10 fingers of 20.5/1, pitch 1.29; strip s at xp(s) ---
proc xp {s} { return [expr {0.57 + 1.29 * $s}] }
set yp 4.0
device mpg 0 $yp pfet_01v8 w 20.5 l 1 nf 10 topc 1 botc 0 guard 1 viagl 100 viagr 100
set ring_p 14.04
set pnets {vdd vdd mpg1 xg mpg1 vdd mpg1 xg mpg1 vdd vdd}
array set ypl [list vdd [expr {$yp + 1.2}] mpg1 [expr {$yp + 2.0}] xg [expr {$yp + 2.8}]]
for {set s 0} {$s <= 10} {incr s} { via1 [xp $s] $ypl([lindex $pnets $s]) }
# gate pads: 21.18..21.41 above the ring's corner; fingers 1..8 on vbp, the dummies 0 and 9 to vdd
set gp0 [expr {$yp + 21.18}]
set gp1 [expr {$yp + 21.41}]
rect m1 2.025 $gp0 [expr {1.695 + 1.29 * 8}] $gp1
rect m1 -0.115 $gp0 1.695 $gp1
rect m1 [expr {0.735 + 1.29 * 9}] $gp0 [expr {$ring_p + 0.115}] $gp1

# --- MPgc on its right, over MNsw: 2 fingers of 10/0.5, strips xg vg xg; vg's strip above MNsw's drain ---
set xc [expr {$xvg - 1.36}]
device mpgc $xc $yp pfet_01v8 w 10 l 0.5 nf 2 topc 1 botc 0 guard 1 viagl 100
rect m1 [expr {$xc + 0.735}] [expr {$yp + 10.68}] [expr {$xc + 1.985}] [expr {$yp + 10.91}]
foreach dx {0.57 2.15} { via1 [expr {$xc + $dx}] $ypl(xg) }
set yvg [expr {$yp + 1.0}]
via1 $xvg $yvg
# vdd: the strips, both of MPg's ring sides and MPgc's left side
hwire m2 $ypl(vdd) -0.16 [expr {$xc + 0.16}]
foreach x [list 0 $ring_p $xc] { via1 $x $ypl(vdd) }
hwire m2 $ypl(mpg1) [expr {[xp 2] - 0.16}] [expr {[xp 8] + 0.16}]
hwire m2 $ypl(xg) [expr {[xp 3] - 0.16}] [expr {$xc + 2.31}]
# one n-well under both
rect nwell -0.265 [expr {$yp - 0.265}] [expr {$xc + 2.985}] [expr {$yp + 22.075}]

# --- vg: MPgc's drain down to MNsw's drain, and left to MNg's gate line ---
vwire m2 $xvg [expr {$yw + 0.815}] [expr {$yvg + 0.16}]
set ygl [expr {($pad0 + $pad1) / 2}]
hwire m2 $ygl 13.0 [expr {$xvg + 0.16}]
via1 13.2 $ygl h

# --- labels: internal nets by their schematic names, then the ports in the schematic's order ---
label_at mng1 metal2 7.0 [expr {$yline(mng1) - 0.16}] 7.3 [expr {$yline(mng1) + 0.16}]
label_at mng2 metal2 7.0 [expr {$yline(mng2) - 0.16}] 7.3 [expr {$yline(mng2) + 0.16}]
label_at mng3 metal2 7.0 [expr {$yline(mng3) - 0.16}] 7.3 [expr {$yline(mng3) + 0.16}]
label_at mpg1 metal2 6.0 [expr {$ypl(mpg1) - 0.16}] 6.3 [expr {$ypl(mpg1) + 0.16}]
label_at xg metal2 12.0 [expr {$ypl(xg) - 0.16}] 12.3 [expr {$ypl(xg) + 0.16}]
set n 0
foreach {name layer x1 y1 x2 y2} [list \
    vdd metal2 6.0 [expr {$ypl(vdd) - 0.16}] 6.3 [expr {$ypl(vdd) + 0.16}] \
    vss metal2 7.0 [expr {$yline(vss) - 0.16}] 7.3 [expr {$yline(vss) + 0.16}] \
    vbp metal1 7.0 $gp0 7.3 $gp1 \
    vcp metal1 [expr {$xc + 1.2}] [expr {$yp + 10.68}] [expr {$xc + 1.5}] [expr {$yp + 10.91}] \
    vg metal2 [expr {$xvg - 0.16}] 2.5 [expr {$xvg + 0.16}] 2.8 \
    enb metal2 [expr {$xw + 2.7}] [expr {$yenb - 0.16}] [expr {$xw + 3.0}] [expr {$yenb + 0.16}]] {
    label_at $name $layer $x1 $y1 $x2 $y2
    port make [incr n]
}

# --- check and write ---
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "DRC errors: $errors"
if {$errors > 0} { foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] ([lindex $boxes 0])" } }
writeall force
quit -noprompt
