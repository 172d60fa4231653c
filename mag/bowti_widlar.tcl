# bowti_widlar: the self-biased loop, drawn with the kit's device generators and hand-placed wires.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, guard-ring centre lines; the PMOS row's rings sit on y = 0):
#   PMOS row in one n-well: dummy | Z1 B1 Z2 B2 | B2 Z2 B1 Z1 | dummy, then MPzc and MPsw. Each unit of
#   the vbp mirror is one finger in its own ring, all in one orientation; MPb's units (B, 10/1) and
#   MPz's (Z, 41/1) share one centroid, and so does each series half.
#   Right of the well: MNwc, MR (its four 1.2/4 units in one row) and MNsw above it.
#   NMOS row below: MNz (8 x 15/1, end fingers shorted to vss) | dummy | MNw (20 x 16.3/2) | dummy.
#   Nets run as metal2 tracks through each row and metal3 columns between the rows.

source [file join [file dirname [info script]] lib paint.tcl]
begin bowti_widlar

# every gate of a device shorted to both ring sides in metal1 (a dummy)
proc gates_to_ring {x0 y0 type w l nf} {
    set y [gate_y $y0 $w $type]
    rect m1 [expr {$x0 - 0.115}] [expr {$y - 0.115}] [expr {$x0 + [ring_w $l $nf] + 0.115}] [expr {$y + 0.115}]
}

# --- PMOS row: the vbp mirror, interleaved, with dummies; cascode and sleep switch beyond ---
# B: MPb unit 10/1 and Z: MPz unit 41/1, each one finger: the models' width dependence moves a 41/1
# split into fingers of 10.25 by 6 % (see doc/failures.md). D: dummy of Z, everything on vdd.
# B sits at Z's middle height, so both share one centroid in y too; the tracks run where both reach.
set gap 1.0
set yb 15.5
set ypv 16.8
set ypb1 18.0
set ypz1 19.2
set yxz 20.4
set yv1 21.6
set yvbp 22.8
set row {D Z1 B1 Z2 B2 B2 Z2 B1 Z1 D}
set x 0.0
set units {}
foreach kind $row {
    if {[string index $kind 0] eq "B"} {
        set w 10
        set y0 $yb
    } else {
        set w 41
        set y0 0
    }
    rowdevice p[llength $units] $x $y0 pfet_01v8 $w 1 1
    lappend units [list $kind $x $y0 $w]
    # the ring's sides on vdd
    via1 $x $ypv
    via1 [expr {$x + [ring_w 1 1]}] $ypv
    set x [expr {$x + [ring_w 1 1] + $gap}]
}
set ygate [gate_y 0 41 pfet_01v8]
foreach unit $units {
    lassign $unit kind x0 y0 w
    set xs [strip $x0 1 0]
    set xd [strip $x0 1 1]
    set xf [finger $x0 1 0]
    switch -- $kind {
        D {
            via1 $xs $ypv
            via1 $xd $ypv
            gates_to_ring $x0 $y0 pfet_01v8 $w 1 1
            continue
        }
        B1 { via1 $xs $ypv; via1 $xd $ypb1 }
        B2 {
            via1 $xs $ypb1
            via1 $xd $yvbp
            vwire m2 $xd $yvbp $ygate 0.26
        }
        Z1 { via1 $xs $ypv; via1 $xd $ypz1 }
        Z2 { via1 $xs $ypz1; via1 $xd $yxz }
    }
    set yg [gate_y $y0 $w pfet_01v8]
    gvia $xf $yg 0.48
    if {$yg < $ygate} { vwire m2 $xf $yg $ygate 0.26 }
}
# vbp: the gate line over the units' gates, B's joined from below
set first [lindex $units 1 1]
set last [lindex $units 8 1]
hwire m2 $ygate [expr {[finger $first 1 0] - 0.16}] [expr {[finger $last 1 0] + 0.16}]
# tracks through the row
set xb1 [lindex $units 2 1]
set xb2 [lindex $units 4 1]
set xz2 [lindex $units 3 1]
hwire m2 $ypb1 [expr {[strip $xb1 1 1] - 0.16}] [expr {[strip [lindex $units 7 1] 1 1] + 0.16}]
hwire m2 $ypz1 [expr {[strip $first 1 1] - 0.16}] [expr {[strip $last 1 1] + 0.16}]

# MPzc 20/0.5 (2 x 10): sources xz on the outer strips, drain v1 in the middle, gates on vcp
set xzc $x
rowdevice mpzc $xzc $yb pfet_01v8 10 0.5 2
via1 $xzc $ypv
via1 [expr {$xzc + [ring_w 0.5 2]}] $ypv
foreach s {0 2} { via1 [strip $xzc 0.5 $s] $yxz }
via1 [strip $xzc 0.5 1] $yv1
set ygc [gate_y $yb 10 pfet_01v8]
foreach f {0 1} { gvia [finger $xzc 0.5 $f] $ygc 0.23 }
hwire m2 $ygc [finger $xzc 0.5 0] [finger $xzc 0.5 1] 0.26
hwire m2 $yxz [expr {[strip $xz2 1 1] - 0.16}] [expr {[strip $xzc 0.5 2] + 0.16}]

# MPsw 1/0.15: vbp to vdd in sleep, its source on the ring, beside MPzc at the vbp track's height
set xsw [expr {$xzc + [ring_w 0.5 2] + $gap}]
set ypsw [expr {$yvbp - 0.975}]
rowdevice mpsw $xsw $ypsw pfet_01v8 1 0.15 1
strip_to_ring [strip $xsw 0.15 0] $xsw $ypsw 1
via1 [strip $xsw 0.15 1] $yvbp v v
set yena [gate_y $ypsw 1 pfet_01v8]
gvia [finger $xsw 0.15 0] $yena 0.145
# its ring down to the vdd track
vwire m1 $xsw [expr {$ypv - 0.16}] [expr {$ypsw + 0.1}] 0.23
via1 $xsw $ypv
hwire m2 $ypv -0.3 [expr {$xsw + 0.16}]

# one n-well under the row
set xwell [expr {$xsw + [ring_w 0.15 1]}]
rect nwell -0.265 -0.265 [expr {$xwell + 0.265}] [expr {[ring_h 41 pfet_01v8] + 0.265}]

# --- right of the well: MNwc, MR and MNsw, at B's height ---
# MNwc 20/0.5 (2 x 10): drain vbp in the middle, sources xw outside, gates on vg
set yxwt [expr {$yb + 3.0}]
set xwc [expr {$xwell + 1.6}]
rowdevice mnwc $xwc $yb nfet_01v8 10 0.5 2
via1 [strip $xwc 0.5 1] $yvbp
foreach s {0 2} { via1 [strip $xwc 0.5 $s] $yxwt }
set ygw [gate_y $yb 10 nfet_01v8]
foreach f {0 1} { gvia [finger $xwc 0.5 $f] $ygw 0.23 }
hwire m2 $yvbp [expr {[strip $xb2 1 1] - 0.16}] [expr {[strip $xwc 0.5 1] + 0.16}]
set xxw [expr {$xwc - 0.8}]
hwire m2 $yxwt [expr {$xxw - 0.185}] [expr {[strip $xwc 0.5 2] + 0.16}]
via2 $xxw $yxwt

# MR: 2 x 2 of 1.2/4 as four fingers, strips vss mr1 sw mr1 vss, gates on vg
set xmr [expr {$xwc + [ring_w 0.5 2] + $gap}]
rowdevice mr $xmr $yb nfet_01v8 1.2 4 4
strip_to_ring [strip $xmr 4 0] $xmr $yb 1.2
strip_to_ring [strip $xmr 4 4] [expr {$xmr + [ring_w 4 4]}] $yb 1.2
set ymr1 [expr {$yb + 0.8}]
set ysw [expr {$yb + 1.35}]
foreach s {1 3} { via1 [strip $xmr 4 $s] $ymr1 }
hwire m2 $ymr1 [expr {[strip $xmr 4 1] - 0.16}] [expr {[strip $xmr 4 3] + 0.16}]
set xsw_col [expr {[strip $xmr 4 2] + 0.8}]
via1 [strip $xmr 4 2] $ysw
hwire m2 $ysw [expr {[strip $xmr 4 2] - 0.16}] [expr {$xsw_col + 0.185}] 0.28
via2 $xsw_col $ysw
set ygr [gate_y $yb 1.2 nfet_01v8]
for {set f 0} {$f < 4} {incr f} { gvia [finger $xmr 4 $f] $ygr 1.98 }
# vg: MR's gate line, up the right side and over to MNwc's gates
set xvg [expr {$xmr + [ring_w 4 4] + 1.0}]
hwire m2 $ygr [expr {[finger $xmr 4 0] - 0.16}] [expr {$xvg + 0.16}]
vwire m2 $xvg [expr {$ygr - 0.16}] [expr {$ygw + 0.16}]
hwire m2 $ygw [expr {[finger $xwc 0.5 0] - 0.16}] [expr {$xvg + 0.16}]
# vss: MNwc's and MR's rings joined, down to the NMOS row on metal3 between them
set xvss [expr {$xwc + [ring_w 0.5 2] + $gap / 2}]
rect m1 [expr {$xwc + [ring_w 0.5 2] - 0.115}] [expr {$yb + 0.1}] [expr {$xmr + 0.115}] [expr {$yb + 0.6}]
via1 $xvss [expr {$yb + 0.35}]
vwire m2 $xvss [expr {$yb - 1.2}] [expr {$yb + 0.51}] 0.28
via2 $xvss [expr {$yb - 1.0}] v

# MNsw 1/0.15 above MR's left end: v1 to vss in sleep, its drain on the v1 track
set yns [expr {$yv1 - 0.975}]
rowdevice mnsw $xmr $yns nfet_01v8 1 0.15 1
strip_to_ring [strip $xmr 0.15 1] [expr {$xmr + [ring_w 0.15 1]}] $yns 1
via1 [strip $xmr 0.15 0] $yv1 v v
set yenb [gate_y $yns 1 nfet_01v8]
gvia [finger $xmr 0.15 0] $yenb 0.145
# its ring on MR's ring
vwire m1 $xmr [expr {$yb + 2.4}] [expr {$yns + 0.1}] 0.23
# v1 from MNsw's drain and MPzc's drain back over the row to the column down to MNz
set xv1 9.6
hwire m2 $yv1 [expr {$xv1 - 0.185}] [expr {[strip $xmr 0.15 0] + 0.13}]
via2 $xv1 $yv1

# --- NMOS row: MNz | dummy | MNw | dummy ---
set yn -22.0
set ysw_t [expr {$yn + 1.5}]
set yxw_t [expr {$yn + 3.0}]
set yvss [expr {$yn + 4.5}]
set ymnz1 [expr {$yn + 6.0}]
set yv1s [expr {$yn + 7.5}]
set x 0.0
set nrow {}
foreach {name w l nf} {mnz 15 1 10 dw0 16.3 2 2 mnw 16.3 2 20 dw1 16.3 2 2} {
    rowdevice $name $x $yn nfet_01v8 $w $l $nf
    lappend nrow [list $name $x $w $l $nf]
    via1 $x $yvss
    via1 [expr {$x + [ring_w $l $nf]}] $yvss
    set x [expr {$x + [ring_w $l $nf] + $gap}]
}
foreach dev $nrow {
    lassign $dev name x0 w l nf
    set yg [gate_y $yn $w nfet_01v8]
    switch -- $name {
        dw0 - dw1 {
            for {set s 0} {$s <= $nf} {incr s} { via1 [strip $x0 $l $s] $yvss }
            gates_to_ring $x0 $yn nfet_01v8 $w $l $nf
        }
        mnw {
            # sources sw on even strips, drains xw on odd ones, gates on v1w
            for {set s 0} {$s <= $nf} {incr s} { via1 [strip $x0 $l $s] [expr {$s % 2 ? $yxw_t : $ysw_t}] }
            for {set f 0} {$f < $nf} {incr f} { gvia [finger $x0 $l $f] $yg 0.98 }
            hwire m2 $yg [expr {[finger $x0 $l 0] - 0.16}] [expr {[finger $x0 $l 19] + 0.16}]
            set xmnw $x0
        }
        mnz {
            # strips vss vss mnz1 v1 mnz1 vss mnz1 v1 mnz1 vss vss: MNz2 on fingers 1 4 5 8, MNz1 on
            # 2 3 6 7, the end fingers shorted dummies; gates on v1
            strip_to_ring [strip $x0 $l 0] $x0 $yn $w
            strip_to_ring [strip $x0 $l 10] [expr {$x0 + [ring_w $l $nf]}] $yn $w
            foreach s {1 5 9} { via1 [strip $x0 $l $s] $yvss }
            foreach s {2 4 6 8} { via1 [strip $x0 $l $s] $ymnz1 }
            hwire m2 $ymnz1 [expr {[strip $x0 $l 2] - 0.16}] [expr {[strip $x0 $l 8] + 0.16}]
            foreach s {3 7} {
                via1 [strip $x0 $l $s] $yv1s
                vwire m2 [strip $x0 $l $s] $yv1s $yg 0.26
            }
            for {set f 1} {$f < 9} {incr f} { gvia [finger $x0 $l $f] $yg 0.48 }
            hwire m2 $yg [expr {[finger $x0 $l 1] - 0.16}] [expr {[finger $x0 $l 8] + 0.16}]
            foreach f {0 9} {
                set xf [finger $x0 $l $f]
                set xr [expr {$f == 0 ? $x0 : $x0 + [ring_w $l $nf]}]
                rect m1 [expr {min($xf, $xr) - 0.48}] [expr {$yg - 0.115}] [expr {max($xf, $xr) + 0.48}] [expr {$yg + 0.115}]
            }
            set xmnz $x0
            set ygz $yg
        }
    }
}
set xend [expr {$x - $gap}]
# tracks: sw and xw from MNw out to their columns, vss through the whole row
hwire m2 $ysw_t [expr {[strip $xmnw 2 0] - 0.16}] [expr {[strip $xmnw 2 20] + 0.16}]
hwire m2 $yxw_t [expr {[strip $xmnw 2 1] - 0.16}] [expr {[strip $xmnw 2 19] + 0.16}]
hwire m2 $yvss -0.3 [expr {$xend + 0.3}]
# metal3 columns: xw, sw, vss and v1
via2 $xxw $yxw_t
vwire m3 $xxw $yxw_t $yxwt 0.34
via2 $xsw_col $ysw_t
vwire m3 $xsw_col $ysw_t $ysw 0.34
via2 $xvss $yvss
vwire m3 $xvss $yvss [expr {$yb - 1.0}] 0.34
via2 $xv1 $ygz
vwire m3 $xv1 $ygz $yv1 0.34

# --- labels of inner nets, then ports in the schematic's order ---
foreach {name layer x1 y1 x2 y2} [list \
    mpb1 metal2 [expr {$xb2 + 1.0}] [expr {$ypb1 - 0.16}] [expr {$xb2 + 1.3}] [expr {$ypb1 + 0.16}] \
    mpz1 metal2 [expr {$xb2 + 1.0}] [expr {$ypz1 - 0.16}] [expr {$xb2 + 1.3}] [expr {$ypz1 + 0.16}] \
    xz metal2 [expr {$xb2 + 1.0}] [expr {$yxz - 0.16}] [expr {$xb2 + 1.3}] [expr {$yxz + 0.16}] \
    xw metal2 30 [expr {$yxw_t - 0.16}] 30.3 [expr {$yxw_t + 0.16}] \
    sw metal2 30 [expr {$ysw_t - 0.16}] 30.3 [expr {$ysw_t + 0.16}] \
    mr1 metal2 [expr {$xmr + 6}] [expr {$ymr1 - 0.16}] [expr {$xmr + 6.3}] [expr {$ymr1 + 0.16}] \
    mnz1 metal2 [expr {$xmnz + 5}] [expr {$ymnz1 - 0.16}] [expr {$xmnz + 5.3}] [expr {$ymnz1 + 0.16}]] {
    tag $name $layer $x1 $y1 $x2 $y2
}
ports [list \
    vdd metal2 20 [expr {$ypv - 0.16}] 20.3 [expr {$ypv + 0.16}] \
    vss metal2 20 [expr {$yvss - 0.16}] 20.3 [expr {$yvss + 0.16}] \
    v1w metal2 30 [expr {$yn + 16.89}] 30.3 [expr {$yn + 17.21}] \
    v1 metal2 [expr {$xwc - 0.3}] [expr {$yv1 - 0.16}] $xwc [expr {$yv1 + 0.16}] \
    vbp metal2 [expr {$xwc - 0.3}] [expr {$yvbp - 0.16}] $xwc [expr {$yvbp + 0.16}] \
    vcp metal2 [expr {[finger $xzc 0.5 0] + 0.2}] [expr {$ygc - 0.13}] [expr {[finger $xzc 0.5 0] + 0.5}] [expr {$ygc + 0.13}] \
    vg metal2 [expr {$xvg - 0.16}] [expr {$yb + 5}] [expr {$xvg + 0.16}] [expr {$yb + 5.3}] \
    ena metal2 [expr {[finger $xsw 0.15 0] - 0.16}] [expr {$yena - 0.13}] [expr {[finger $xsw 0.15 0] + 0.16}] [expr {$yena + 0.13}] \
    enb metal2 [expr {[finger $xmr 0.15 0] - 0.16}] [expr {$yenb - 0.13}] [expr {[finger $xmr 0.15 0] + 0.16}] [expr {$yenb + 0.13}]]

# --- check and write ---
check_and_write
