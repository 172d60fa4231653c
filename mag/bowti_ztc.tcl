# bowti_ztc: the ZTC level, drawn with the kit's device generators and hand-placed wires.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, MNg's guard ring at the origin):
#   the MNg row: dummy | the 16 units of 0.57/0.5 | dummy, one diffusion, one orientation;
#     the strips on vss 3 2 1 vg 1 2 3 vss 3 2 1 vg 1 2 3 vss (k: node mngk) put each of MNg1..4 in common
#     centroid; gates on top, the stage nodes down to metal2 lines below the ring;
#   MPg above: dummy | 1 2 2 1 | dummy, one 41/1 finger a unit (as MPb's), MPg1 = vdd-mpg1 and
#     MPg2 = mpg1-xg in common centroid; MPgc (20/0.5, two fingers) on its right in the same n-well,
#     MNsw beyond it; vg runs from MPgc's drain to MNsw's drain and down to MNg's gate line.

source [file join [file dirname [info script]] lib paint.tcl]
begin bowti_ztc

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

# --- MPg above: 6 fingers of 41/1 (one a unit, as MPb's), pitch 1.29; strip s at xp(s) ---
proc xp {s} { return [expr {0.57 + 1.29 * $s}] }
set yp 3.0
device mpg 0 $yp pfet_01v8 w 41 l 1 nf 6 topc 1 botc 0 guard 1 viagl 100 viagr 100
set ring_p 8.88
set pnets {vdd vdd mpg1 xg mpg1 vdd vdd}
array set ypl [list vdd [expr {$yp + 1.2}] mpg1 [expr {$yp + 2.0}] xg [expr {$yp + 2.8}]]
for {set s 0} {$s <= 6} {incr s} { via1 [xp $s] $ypl([lindex $pnets $s]) }
# gate pads: 41.68..41.91 above the ring's corner; fingers 1..4 on vbp, the dummies 0 and 5 to vdd
set gp0 [expr {$yp + 41.68}]
set gp1 [expr {$yp + 41.91}]
rect m1 2.025 $gp0 [expr {1.695 + 1.29 * 4}] $gp1
rect m1 -0.115 $gp0 1.695 $gp1
rect m1 [expr {0.735 + 1.29 * 5}] $gp0 [expr {$ring_p + 0.115}] $gp1

# --- MPgc on its right: 2 fingers of 10/0.5, strips xg vg xg ---
set xc [expr {$ring_p + 1.53}]
set xgc [expr {$xc + 1.36}]
device mpgc $xc $yp pfet_01v8 w 10 l 0.5 nf 2 topc 1 botc 0 guard 1 viagl 100
rect m1 [expr {$xc + 0.735}] [expr {$yp + 10.68}] [expr {$xc + 1.985}] [expr {$yp + 10.91}]
foreach dx {0.57 2.15} { via1 [expr {$xc + $dx}] $ypl(xg) }
set yvg [expr {$yp + 1.0}]
via1 $xgc $yvg
# vdd: the strips, both of MPg's ring sides and MPgc's left side
hwire m2 $ypl(vdd) -0.16 [expr {$xc + 0.16}]
foreach x [list 0 $ring_p $xc] { via1 $x $ypl(vdd) }
hwire m2 $ypl(mpg1) [expr {[xp 2] - 0.16}] [expr {[xp 4] + 0.16}]
hwire m2 $ypl(xg) [expr {[xp 3] - 0.16}] [expr {$xc + 2.31}]
# one n-well under both
rect nwell -0.265 [expr {$yp - 0.265}] [expr {$xc + 2.985}] [expr {$yp + 42.575}]

# --- MNsw right of MPgc: 1/0.15, strip 0 (drain) level with MPgc's vg via, strip 1 (source) to the
# ring's right side, which drops to MNg's ring ---
set xw [expr {$xc + 3.59}]
set yw [expr {$yp + 0.025}]
device mnsw $xw $yw nfet_01v8 w 1 l 0.15 topc 1 botc 0 guard 1 viagl 100 viagr 100
set xvg [expr {$xw + 0.57}]
rect m1 [expr {$xw + 0.895}] [expr {$yw + 0.475}] [expr {$xw + 1.695}] [expr {$yw + 1.475}]
rect m1 [expr {$ring_n - 0.115}] 1.0 [expr {$xw + 1.695}] [expr {$yw + 0.6}]
via1 $xvg $yvg
# enb: the gate pad up over the ring to a via, out to the right on metal2
set yenb [expr {$yw + 2.6}]
rect m1 [expr {$xw + 0.645}] [expr {$yw + 1.635}] [expr {$xw + 0.935}] [expr {$yenb + 0.16}]
via1 [expr {$xw + 0.79}] $yenb
hwire m2 $yenb [expr {$xw + 0.63}] [expr {$xw + 1.7}]

# --- vg: MPgc's drain to MNsw's drain, and down to MNg's gate line ---
set ygl [expr {($pad0 + $pad1) / 2}]
hwire m2 $yvg [expr {$xgc - 0.16}] [expr {$xvg + 0.16}]
vwire m2 $xgc $ygl [expr {$yvg + 0.16}]
via1 $xgc $ygl h

# --- labels: internal nets by their schematic names, then the ports in the schematic's order ---
tag mng1 metal2 7.0 [expr {$yline(mng1) - 0.16}] 7.3 [expr {$yline(mng1) + 0.16}]
tag mng2 metal2 7.0 [expr {$yline(mng2) - 0.16}] 7.3 [expr {$yline(mng2) + 0.16}]
tag mng3 metal2 7.0 [expr {$yline(mng3) - 0.16}] 7.3 [expr {$yline(mng3) + 0.16}]
tag mpg1 metal2 4.0 [expr {$ypl(mpg1) - 0.16}] 4.3 [expr {$ypl(mpg1) + 0.16}]
tag xg metal2 9.5 [expr {$ypl(xg) - 0.16}] 9.8 [expr {$ypl(xg) + 0.16}]
ports [list \
    vdd metal2 6.0 [expr {$ypl(vdd) - 0.16}] 6.3 [expr {$ypl(vdd) + 0.16}] \
    vss metal2 7.0 [expr {$yline(vss) - 0.16}] 7.3 [expr {$yline(vss) + 0.16}] \
    vbp metal1 4.0 $gp0 4.3 $gp1 \
    vcp metal1 [expr {$xc + 1.2}] [expr {$yp + 10.68}] [expr {$xc + 1.5}] [expr {$yp + 10.91}] \
    vg metal2 [expr {$xgc - 0.16}] 2.0 [expr {$xgc + 0.16}] 2.3 \
    enb metal2 [expr {$xw + 1.3}] [expr {$yenb - 0.16}] [expr {$xw + 1.6}] [expr {$yenb + 0.16}]]

# --- check and write ---
check_and_write
