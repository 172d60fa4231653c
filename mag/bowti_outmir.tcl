# bowti_outmir: the distribution mirror, drawn with the kit's device generators and hand-placed wires.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, the mirror array's guard ring at the origin):
#   the mirror array (54 x 46): one 7.5/5 unit a site, 9 rows x 4 units in one n-well, a ring a row; the
#     top and bottom rows and a finger at each row's ends are dummies on vdd, the 7 x 4 sites between
#     hold the 24 output quarters and the diode's 4 in a 2-D common centroid (table `sites`); each unit
#     is two 3.75/5 fingers, source drain source, so every unit has the same shape and orientation;
#   inside each row on metal2: vdd, each unit's drain line (out to the right, the diode's to the left),
#     gp above the gate contacts; gp's column on metal3 runs down over a vdd strip into MPcap;
#   right of the array a channel of metal3 columns takes each drain line to its cascode, and beyond it
#     a column of four output blocks (0 at the bottom): six 2/0.25 cascodes stacked (three to the
#     output, one for code bit 0, two for bit 1), the two switch pairs beside them (their output-side
#     drains on two strips), the select inverters below them and the sleep switch MNs on the right;
#   left of the array: the diode's four cascodes and the sleep switches MPs_vpm, MPs_vcp and MPs_gp;
#   below the array: the filter chain (24 x 0.42/16, a snake) in its isolated p-well (deep n-well at
#     vdd, n-well ring with its own tap; the chain's ring is the p-well's tap, wired to iref), the
#     bypass column and MNb_gp outside it on the substrate, MPcap under the array's right half, MPcv under it.

source [file join [file dirname [info script]] lib paint.tcl]
begin bowti_outmir

# a via1 and a via2 stacked, metal1 to metal3
proc via12 {x y {m1dir v}} {
    via1 $x $y $m1dir
    via2 $x $y
}

# ============================================================================================
# --- the mirror array: 9 rows x 10 fingers of 3.75/5, top contacts; row k's diffusion from yd(k) ---
# each row is its own device, the rings of neighbouring rows on one line, so that every row sees the
# same surroundings and every p-diffusion lies within 2.5 um of an n-tap (LU.3)
# strip s at xs(s); finger f's gate pad from xp0(f) to xp1(f) at yd(k) + 4.07; unit c (0..3) of a row
# is fingers 2c+1 and 2c+2 around its drain strip 2c+2; fingers 0 and 9 are the row's dummies
proc xs {s} { return [expr {0.57 + 5.29 * $s}] }
proc xp0 {f} { return [expr {0.735 + 5.29 * $f}] }
proc xp1 {f} { return [expr {5.695 + 5.29 * $f}] }
set rp 5.06
proc yd {k} { return [expr {0.475 + $::rp * $k}] }
for {set k 0} {$k < 9} {incr k} {
    device mir_$k 0 [expr {$rp * $k}] pfet_01v8 w 3.75 l 5 nf 10 topc 1 botc 0 guard 1 viagl 0 viagr 0
}
set ring_r 54.04
set ring_t [expr {8 * $rp + 5.06}]
# the rings' sides: one contact and one metal1 line each side, the whole array's height (vdd)
foreach x [list 0 $ring_r] {
    rect viali [expr {$x - 0.085}] 0.085 [expr {$x + 0.085}] [expr {$ring_t - 0.085}]
    rect m1 [expr {$x - 0.115}] 0.025 [expr {$x + 0.115}] [expr {$ring_t - 0.025}]
}
# metal2 inside a row: vdd at yd + 0.22, unit c's drain line at yd + 0.64 + 0.84 c (0.42 clear of a
# line between two of them); gp at yd + 4.675, above the gate pads (yd + 4.07), over the ring's tap
# and away from the drain lines
proc yvdd {k} { return [expr {[yd $k] + 0.22}] }
proc ytrack {k c} { return [expr {[yd $k] + 0.64 + 0.84 * $c}] }

# the sites, rows 1..7 from the bottom, units 0..3 from the left: output k's cascode row j as "kj"
# (j 3..5 always on, 2 code bit 0, 0 and 1 code bit 1), I the diode. Each output's six and the
# diode's four are point-symmetric about the centre; code 1 (rows 2..5) and code 3 are exactly so.
set sites {
    {03 13 23 33}
    {20 30 00 10}
    {05 I 15 25}
    {35 I I 32}
    {22 12 I 02}
    {11 01 31 21}
    {34 24 14 04}
}

# dummy rows: every strip and gate on vdd
foreach k {0 8} {
    rect m1 -0.115 [expr {[yd $k] + 3.94}] [expr {$ring_r + 0.115}] [expr {[yd $k] + 4.20}]
    set y [yvdd $k]
    hwire m2 $y -0.16 [expr {$ring_r + 0.16}] 0.26
    via1 0 $y
    via1 $ring_r $y
    for {set s 0} {$s <= 10} {incr s} { via1 [xs $s] $y }
}
# active rows: vdd, gates, drain lines
set xtracks {}
set diode_pads {}
for {set r 0} {$r < 7} {incr r} {
    set k [expr {$r + 1}]
    set y [yvdd $k]
    hwire m2 $y -0.16 [expr {$ring_r + 0.16}] 0.26
    via1 0 $y
    via1 $ring_r $y
    foreach s {0 1 3 5 7 9 10} { via1 [xs $s] $y }
    # dummy fingers' gates to the ring's sides
    set yg [expr {[yd $k] + 4.07}]
    rect m1 -0.115 [expr {$yg - 0.13}] [xp1 0] [expr {$yg + 0.13}]
    rect m1 [xp0 9] [expr {$yg - 0.13}] [expr {$ring_r + 0.115}] [expr {$yg + 0.13}]
    # gp: a line above the gate pads, a tooth down to each output unit's pad bar
    set ygp [expr {[yd $k] + 4.675}]
    # (row 1's runs on left to MPs_gp)
    hwire m2 $ygp [expr {$k == 1 ? -4.09 : 0.6}] [expr {$ring_r - 0.6}] 0.28
    for {set c 0} {$c < 4} {incr c} {
        set site [lindex $sites $r $c]
        set xd [xs [expr {2 * $c + 2}]]
        rect m1 [xp0 [expr {2 * $c + 1}]] [expr {$yg - 0.13}] [xp1 [expr {2 * $c + 2}]] [expr {$yg + 0.13}]
        set yt [ytrack $k $c]
        via1 $xd $yt
        if {$site eq "I"} {
            # the diode: gate to iref on metal3, drain line to the left
            via12 $xd $yg h
            lappend diode_pads $xd $yg
            hwire m2 $yt -1.185 [expr {$xd + 0.16}] 0.26
            via2 -1.0 $yt
            lappend xtracks [list I $yt]
        } else {
            via1 $xd $yg h
            rect m2 [expr {$xd - 0.16}] [expr {$yg - 0.13}] [expr {$xd + 0.16}] [expr {$ygp + 0.14}]
            lappend xtracks [list $site $yt $xd]
        }
    }
}

# the diode's gates: two metal3 columns joined in row 4, down out of the array to iref
set xi1 [xs 4]
set xi2 [xs 6]
set yi4 [expr {[yd 4] + 4.07}]
vwire m3 $xi1 -1.67 [expr {$yi4 + 0.17}] 0.34
vwire m3 $xi2 [expr {$yi4 - 0.17}] [expr {[yd 5] + 4.07 + 0.17}] 0.34
hwire m3 $yi4 $xi1 $xi2 0.34

# gp's column: metal3 over source strip 7 (vdd below it in every row), down into MPcap's gate bar
set xgp [xs 7]
set ymc 1.115
for {set k 1} {$k <= 7} {incr k} { via2 $xgp [expr {[yd $k] + 4.675}] }
vwire m3 $xgp [expr {-$ymc - 0.17}] [expr {[yd 7] + 4.675 + 0.17}] 0.34

# ============================================================================================
# --- the output blocks, stacked right of the channel ---
# a block from its cascode ring's corner (bx, by):
#   CAS: 6 x 2/0.25 (one finger each, one per row, pitch 2.825), source strip bx+0.57 (from the
#     channel), drain strip bx+1.11; gates to the vcp line (metal1, bx+2.1) through the bands;
#   drains: rows 3..5 to the output's riser (metal1, bx+3.6) and row 4 straight on at the switches'
#     output level, row 2 to y0's riser (bx+3.1), rows 0 and 1 to y1's (bx+2.6);
#   SWb (2 x 2/0.15: vss y1 iout) and SWa (4 x 2/0.15: vss y1 iout y0 vss) beside rows 4 and 5:
#     MPd_1 and MPo_1 a finger in each, MPo_0 and MPd_0 in SWa; the output drains on one strip of each;
#     metal2 levels inside them, 0.5 apart: y1, iout, y0, vss from the bottom; gates at the bands
#     below and above;
#   the select inverters below the switches: IP1 (MPsb), IP2 (MPgo, MPgd; L = 2), in the n-well;
#     INa (MNsb) and INb (MNgo, MNgd) level with them outside it; each P row and its N row are one
#     inverter, joined by metal2; metal3 columns: go1, gd1 left of IP2, go0 gd0 sb0 sb1 between the
#     P and N columns, sel0 sel1 right of the N column;
#   MNs (0.42/1) right of SWa at the output's level; vss on the N rings' left sides, a metal1 column.
set bh 18.5
proc sw {x i} { return [expr {$x + 0.57 + 0.48 * $i}] }
proc ydc {by j} { return [expr {$by + 0.475 + 2.825 * $j}] }
proc block {k bx by} {
    # cascodes
    device cas_$k $bx $by pfet_01v8 w 2 l 0.25 nf 1 m 6 topc 1 botc 0 guard 1 viagl 100 viagr 100
    set xdr [expr {$bx + 1.11}]
    set yl1 [expr {$by + 12.575}]
    set ylo [expr {$by + 13.075}]
    set yl0 [expr {$by + 13.575}]
    set ylv [expr {$by + 14.075}]
    foreach j {0 1 2 3 4 5} {
        set y [expr {[ydc $by $j] + ($j == 3 || $j == 4 ? 1.3 : 1.0)}]
        via1 $xdr $y
        # vcp through the band above the row
        set yb [expr {[ydc $by $j] + 2.32}]
        via1 [expr {$bx + 0.84}] $yb h
        hwire m2 $yb [expr {$bx + 0.68}] [expr {$bx + 2.26}] 0.26
        via1 [expr {$bx + 2.1}] $yb
    }
    # drains: the output's rows 3 and 5 to its riser, row 4 at the output level; y0's and y1's risers
    foreach {j dy} {3 1.3 5 1.0} {
        hwire m2 [expr {[ydc $by $j] + $dy}] [expr {$xdr - 0.16}] [expr {$bx + 3.76}] 0.26
        via1 [expr {$bx + 3.6}] [expr {[ydc $by $j] + $dy}]
    }
    hwire m2 [expr {[ydc $by 2] + 1.0}] [expr {$xdr - 0.16}] [expr {$bx + 3.26}] 0.26
    via1 [expr {$bx + 3.1}] [expr {[ydc $by 2] + 1.0}]
    foreach j {0 1} {
        hwire m2 [expr {[ydc $by $j] + 1.0}] [expr {$xdr - 0.16}] [expr {$bx + 2.76}] 0.26
        via1 [expr {$bx + 2.6}] [expr {[ydc $by $j] + 1.0}]
    }
    vwire m1 [expr {$bx + 3.6}] [expr {[ydc $by 3] + 1.14}] [expr {[ydc $by 5] + 1.16}] 0.26
    vwire m1 [expr {$bx + 3.1}] [expr {[ydc $by 2] + 0.84}] [expr {$yl0 + 0.16}] 0.26
    vwire m1 [expr {$bx + 2.6}] [expr {[ydc $by 0] + 0.84}] [expr {$yl1 + 0.16}] 0.26
    via1 [expr {$bx + 3.6}] $ylo
    via1 [expr {$bx + 3.1}] $yl0
    via1 [expr {$bx + 2.6}] $yl1

    # switches
    set sy [expr {$by + 11.545}]
    set sxb [expr {$bx + 4.2}]
    set sxa [expr {$bx + 6.8}]
    device swb_$k $sxb $sy pfet_01v8 w 2 l 0.15 nf 2 topc 1 botc 0 guard 1 viagl 100 viagr 100
    device swa_$k $sxa $sy pfet_01v8 w 2 l 0.15 nf 4 topc 1 botc 0 guard 1 viagl 100 viagr 100
    set mx [expr {$bx + 10.6}]
    set my [expr {$ylo - 0.685}]
    device mns_$k $mx $my nfet_01v8 w 0.42 l 1 nf 1 topc 1 botc 0 guard 1 viagl 100 viagr 100
    hwire m2 $yl1 [expr {$bx + 2.44}] [expr {[sw $sxa 1] + 0.16}] 0.26
    foreach x [list [sw $sxb 1] [sw $sxa 1]] { via1 $x $yl1 }
    hwire m2 $ylo [expr {$xdr - 0.16}] [expr {$mx + 0.73}] 0.26
    foreach x [list [sw $sxb 2] [sw $sxa 2] [expr {$mx + 0.57}]] { via1 $x $ylo }
    hwire m2 $yl0 [expr {$bx + 2.94}] [expr {[sw $sxa 3] + 0.16}] 0.26
    via1 [sw $sxa 3] $yl0
    hwire m2 $ylv [expr {[sw $sxb 0] - 0.16}] [expr {$mx + 0.16}] 0.26
    foreach x [list [sw $sxb 0] [sw $sxa 0] [sw $sxa 4] $mx] { via1 $x $ylv }
    # switch gates: even fingers below (y bb), odd above (y tb); finger f's pad at x + 0.81 + 0.48 f
    set ybb [expr {$sy + 0.51}]
    set ytb [expr {$sy + 3.15}]
    # gd1: MPd_1 (SWb f0, SWa f0), to its column left of IP2
    foreach x [list [expr {$sxb + 0.81}] [expr {$sxa + 0.81}]] { via1 $x $ybb h }
    hwire m2 $ybb [expr {$bx + 3.665}] [expr {$sxa + 0.97}] 0.26
    via2 [expr {$bx + 3.85}] $ybb
    # go1: MPo_1 (SWb f1, SWa f1)
    foreach x [list [expr {$sxb + 1.29}] [expr {$sxa + 1.29}]] { via1 $x $ytb h }
    hwire m2 $ytb [expr {$bx + 3.015}] [expr {$sxa + 1.45}] 0.26
    via2 [expr {$bx + 3.2}] $ytb
    # go0: MPo_0 (SWa f2)
    via1 [expr {$sxa + 1.77}] $ybb h
    hwire m2 $ybb [expr {$bx + 8.015}] [expr {$sxa + 1.93}] 0.26
    via2 [expr {$bx + 8.2}] $ybb
    # gd0: MPd_0 (SWa f3)
    via1 [expr {$sxa + 2.25}] $ytb h
    hwire m2 $ytb [expr {$bx + 8.665}] [expr {$sxa + 2.41}] 0.26
    via2 [expr {$bx + 8.85}] $ytb
    # MNs: source to its ring, gate (enb) out to the right
    strip_to_ring [expr {$mx + 1.86}] [expr {$mx + 2.43}] $my 0.42
    via1 [expr {$mx + 1.215}] [expr {$my + 1.17}] h
    hwire m2 [expr {$my + 1.17}] [expr {$mx + 1.055}] [expr {$bx + 13.985}] 0.26
    via2 [expr {$bx + 13.8}] [expr {$my + 1.17}]

    # select inverters
    set px [expr {$bx + 4.2}]
    set py1 [expr {$by + 1.8}]
    set py2 [expr {$by + 5.3}]
    device ip1_$k $px $py1 pfet_01v8 w 0.42 l 0.15 nf 1 m 2 topc 1 botc 0 guard 1 viagl 100 viagr 100
    device ip2_$k $px $py2 pfet_01v8 w 0.42 l 2 nf 1 m 4 topc 1 botc 0 guard 1 viagl 100 viagr 100
    device ina_$k $mx $py1 nfet_01v8 w 0.42 l 0.15 nf 1 m 2 topc 1 botc 0 guard 1 viagl 100 viagr 100
    device inb_$k $mx $py2 nfet_01v8 w 0.42 l 0.15 nf 1 m 4 topc 1 botc 0 guard 1 viagl 100 viagr 100
    # each inverter: P row (device, y0, row, pad x offset, source strip offset, ring width), N row,
    # its output's column x (or "L" x for a column on the left), its input's column x
    set xsel0 [expr {$bx + 12.5}]
    set xsel1 [expr {$bx + 13.15}]
    set inverters [list \
        [list $py1 0 0.79 1.01 1.58 $py1 0 [expr {$bx + 9.5}] $xsel0] \
        [list $py1 1 0.79 1.01 1.58 $py1 1 [expr {$bx + 10.15}] $xsel1] \
        [list $py2 0 1.715 2.86 3.43 $py2 0 [expr {$bx + 8.2}] $xsel0] \
        [list $py2 1 1.715 2.86 3.43 $py2 1 [expr {$bx + 8.85}] [expr {$bx + 9.5}]] \
        [list $py2 2 1.715 2.86 3.43 $py2 2 L[expr {$bx + 3.2}] $xsel1] \
        [list $py2 3 1.715 2.86 3.43 $py2 3 L[expr {$bx + 3.85}] [expr {$bx + 10.15}]]]
    set xm [expr {$bx + 7.9}]
    set n 0
    foreach inv $inverters {
        lassign $inv pyy pj pgx psx pw nyy nj xout xin
        set ypd [expr {$pyy + 0.685 + 1.245 * $pj}]
        set ypg [expr {$pyy + 1.215 + 1.245 * $pj}]
        set ynd [expr {$nyy + 0.685 + 1.2 * $nj}]
        set yng [expr {$nyy + 1.17 + 1.2 * $nj}]
        strip_to_ring [expr {$px + $psx}] [expr {$px + $pw}] [expr {$pyy + 1.245 * $pj}] 0.42
        strip_to_ring [expr {$mx + 1.01}] [expr {$mx + 1.58}] [expr {$nyy + 1.2 * $nj}] 0.42
        # output: drains joined, on to its column (one line at their mean height)
        set yo [expr {($ypd + $ynd) / 2}]
        via1 [expr {$px + 0.57}] $ypd
        via1 [expr {$mx + 0.57}] $ynd
        set x0 [expr {$px + 0.41}]
        set x1 [expr {$mx + 0.73}]
        if {[string index $xout 0] eq "L"} {
            set xo [string range $xout 1 end]
            set x0 [expr {$xo - 0.185}]
        } else {
            set xo $xout
        }
        hwire m2 $yo $x0 $x1 0.26
        via2 $xo $yo
        # input: gates joined, on to its column
        set yi [expr {($ypg + $yng) / 2}]
        via1 [expr {$px + $pgx}] $ypg h
        via1 [expr {$mx + 0.79}] $yng h
        hwire m2 $yi [expr {$px + $pgx - 0.16}] [expr {max($mx + 0.95, $xin + 0.185)}] 0.26
        via2 $xin $yi
        set out($n) $yo
        set in($n) $yi
        incr n
    }
    # the columns: go0 and gd0 from the switch gates down to their inverters, sb0 and sb1 from
    # MPsb/MNsb up to MPgd/MNgd's gates, go1 and gd1 left of IP2, sel0 and sel1 on the right
    foreach {x y1 y2} [list 8.2 $out(2) $ybb 8.85 $out(3) $ytb 9.5 $out(0) $in(3) 10.15 $out(1) $in(5) \
            3.2 $out(4) $ytb 3.85 $out(5) $ybb 12.5 $in(0) $in(2) 13.15 $in(1) $in(4)] {
        vwire m3 [expr {$bx + $x}] [expr {$y1 - 0.17}] [expr {$y2 + 0.17}] 0.34
    }

    # vdd: IP1's and IP2's left ring sides joined, and down to a metal2 bar to the cascodes' ring
    vwire m1 $px [expr {$by + 0.455}] [expr {$py2 + 0.5}] 0.23
    via1 $px [expr {$by + 0.615}]
    via1 [expr {$bx + 1.68}] [expr {$by + 0.615}]
    hwire m2 [expr {$by + 0.615}] [expr {$bx + 1.52}] [expr {$px + 0.16}] 0.26
    # vss: the N rings' left sides joined (the column runs on through every block)
    vwire m1 $mx $py1 $my 0.23
    # n-well: cascodes, risers, switches and the P inverters; the N column stays outside
    rect nwell [expr {$bx - 0.265}] [expr {$by - 0.265}] [expr {$bx + 7.9}] [expr {$by + $::bh - 0.265}]
    rect nwell [expr {$bx + 6.5}] [expr {$sy - 0.265}] [expr {$sxa + 3.325}] [expr {$sy + 3.925}]
    # names
    tag y${k}_0 metal2 [expr {$bx + 3.4}] [expr {$yl0 - 0.13}] [expr {$bx + 3.7}] [expr {$yl0 + 0.13}]
    tag y${k}_1 metal2 [expr {$bx + 1.5}] [expr {$yl1 - 0.13}] [expr {$bx + 1.8}] [expr {$yl1 + 0.13}]
    return [list $xsel0 $xsel1 [expr {$bx + 13.8}]]
}

# the blocks, and the channel between the array and them: each output unit's drain line runs on to a
# metal3 column, which takes it to the height of its cascode's row; the columns are packed greedily
set by0 -27.1
set xcas {}
for {set k 0} {$k < 4} {incr k} { lappend bys [expr {$by0 + $bh * $k}] }
# a row's line into its cascode: inside the row's source strip, 0.42 or more from every drain line
set ytracks {}
foreach t $xtracks { lappend ytracks [lindex $t 1] }
# rows 2 and 7's vdd lines run on over the channel to the blocks' cascode rings
set vddlinks [list [yvdd 2] [yvdd 7]]
lappend ytracks {*}$vddlinks
proc clear_of {y ys} {
    foreach t $ys { if {abs($y - $t) < 0.4199} { return 0 } }
    return 1
}
set nets {}
foreach t $xtracks {
    lassign $t site yt xd
    if {$site eq "I"} { continue }
    set k [string index $site 0]
    set j [string index $site 1]
    set y0 [ydc [lindex $bys $k] $j]
    set best {}
    for {set i 0} {$i <= 300} {incr i} {
        set d [expr {($i % 2 ? 1 : -1) * 0.005 * (($i + 1) / 2)}]
        set y [expr {$y0 + 1.0 + $d}]
        if {[clear_of $y $ytracks]} { set best $y; break }
    }
    lappend nets [list $site $yt $xd $best [expr {min($yt, $best)}] [expr {max($yt, $best)}]]
}
set nets [lsort -real -index 4 $nets]
set colend {}
set routes {}
foreach n $nets {
    lassign $n site yt xd ys lo hi
    set col 0
    while {$col < [llength $colend] && [lindex $colend $col] > $lo - 0.65} { incr col }
    if {$col == [llength $colend]} { lappend colend $hi } else { lset colend $col $hi }
    lappend routes [list $site $yt $xd $ys $lo $hi $col]
}
set ncol [llength $colend]
proc xcol {i} { return [expr {54.9 + 0.65 * $i}] }
set bx [expr {[xcol [expr {$ncol - 1}]] + 0.8}]
puts "channel: $ncol columns, blocks at x = $bx"
foreach r $routes {
    lassign $r site yt xd ys lo hi col
    set xc [xcol $col]
    hwire m2 $yt [expr {$xd - 0.16}] [expr {$xc + 0.185}] 0.26
    via2 $xc $yt
    vwire m3 $xc [expr {$lo - 0.17}] [expr {$hi + 0.17}] 0.34
    via2 $xc $ys
    hwire m2 $ys [expr {$xc - 0.185}] [expr {$bx + 0.73}] 0.26
    via1 [expr {$bx + 0.57}] $ys
}
for {set k 0} {$k < 4} {incr k} { set cols($k) [block $k $bx [lindex $bys $k]] }
set by3 [lindex $bys 3]
# the column's rails: vcp (metal1), the cascodes' ring sides (vdd), the N rings' sides (vss), enb
vwire m1 [expr {$bx + 2.1}] [expr {$by0 + 2.635}] [expr {$by3 + 17.08}] 0.26
vwire m1 $bx $by0 [expr {$by3 + 17.435}] 0.23
vwire m1 [expr {$bx + 10.6}] -38.66 [expr {$by3 + 14.17}] 0.23
vwire m3 [expr {$bx + 13.8}] [expr {$by0 + 13.49}] [expr {$by3 + 13.83}] 0.34
# one n-well from the array over the channel to the blocks
rect nwell 54.0 [expr {$by0 - 0.265}] $bx [expr {$ring_t + 0.265}]
foreach y $vddlinks {
    hwire m2 $y $ring_r [expr {$bx + 0.16}] 0.26
    via1 $bx $y
}

# ============================================================================================
# --- left of the array: the diode's cascodes (4 x 2/0.25, as the outputs'), the sleep switches ---
set xdc -4.5
set byd 13.0
device cas_in $xdc $byd pfet_01v8 w 2 l 0.25 nf 1 m 4 topc 1 botc 0 guard 1 viagl 100 viagr 100
set xvcp -4.92
set xin -1.0
set xir -1.7
set xena -2.4
set yins {}
foreach t $xtracks { if {[lindex $t 0] eq "I"} { lappend yins [lindex $t 1] } }
foreach j {0 1 2 3} {
    set y0 [ydc $byd $j]
    # source from x_in's column (clear of the diode units' lines), drain to iref's, gate to vcp's line
    for {set i 0} {$i <= 150} {incr i} {
        set ys [expr {$y0 + 0.25 + 0.005 * $i}]
        if {[clear_of $ys $yins]} { break }
    }
    lappend ysin $ys
    via1 [expr {$xdc + 0.57}] $ys
    hwire m2 $ys [expr {$xdc + 0.41}] [expr {$xin + 0.185}] 0.26
    via2 $xin $ys
    set yd [expr {$y0 + 1.5}]
    via1 [expr {$xdc + 1.11}] $yd
    hwire m2 $yd [expr {$xdc + 0.95}] [expr {$xir + 0.185}] 0.26
    via2 $xir $yd
    set yb [expr {$y0 + 2.32}]
    via1 [expr {$xdc + 0.84}] $yb h
    hwire m2 $yb [expr {$xvcp - 0.16}] [expr {$xdc + 1.0}] 0.26
    via1 $xvcp $yb
}
# x_in's column joins the diode units' drain lines
lappend yins {*}$ysin
vwire m3 $xin [expr {[tcl::mathfunc::min {*}$yins] - 0.17}] [expr {[tcl::mathfunc::max {*}$yins] + 0.17}] 0.34
# the sleep switches: MPs_vpm (iref), MPs_vcp (vcp), MPs_gp (gp, level with row 1's gp line)
set yvpm 1.0
set yvc 4.0
set ysg [expr {[yd 1] + 4.675 - 0.685}]
device mps_vpm $xdc $yvpm pfet_01v8 w 1 l 0.5 topc 1 botc 0 guard 1 viagl 100 viagr 100
device mps_vcp $xdc $yvc pfet_01v8 w 1 l 0.5 topc 1 botc 0 guard 1 viagl 100 viagr 100
device mps_gp $xdc $ysg pfet_01v8 w 0.42 l 1 topc 1 botc 0 guard 1 viagl 100 viagr 100
foreach {y w sx rw} [list $yvpm 1 1.36 1.93 $yvc 1 1.36 1.93 $ysg 0.42 1.86 2.43] {
    strip_to_ring [expr {$xdc + $sx}] [expr {$xdc + $rw}] $y $w
    # the ring to the array's ring (vdd)
    rect m1 [expr {$xdc + $rw - 0.115}] [expr {$y + 0.2}] 0.115 [expr {$y + 0.43}]
}
set y [expr {$yvpm + 0.975}]
via1 [expr {$xdc + 0.57}] $y
hwire m2 $y [expr {$xdc + 0.41}] [expr {$xir + 0.185}] 0.26
via2 $xir $y
set y [expr {$yvc + 0.975}]
via1 [expr {$xdc + 0.57}] $y
hwire m2 $y [expr {$xvcp - 0.16}] [expr {$xdc + 0.73}] 0.26
via1 $xvcp $y
via1 [expr {$xdc + 0.57}] [expr {$ysg + 0.685}]
foreach {x y} [list 0.965 [expr {$yvpm + 1.795}] 0.965 [expr {$yvc + 1.795}] 1.215 [expr {$ysg + 1.215}]] {
    via1 [expr {$xdc + $x}] $y h
    hwire m2 $y [expr {$xdc + $x - 0.16}] [expr {$xena + 0.185}] 0.26
    via2 $xena $y
}
# vcp: a metal1 line left of the cascodes, up to a metal2 crossing over the array's top dummy row to
# the blocks' vcp line (level with block 3's row-4 band)
set yvx [expr {[ydc $by3 4] + 2.32}]
vwire m1 $xvcp [expr {$yvc + 0.815}] [expr {$yvx + 0.16}] 0.26
via1 $xvcp $yvx
hwire m2 $yvx [expr {$xvcp - 0.16}] [expr {$bx + 2.26}] 0.26
# iref's column down to the line below the array
vwire m3 $xir -1.67 [expr {[ydc $byd 3] + 1.67}] 0.34
# n-well of the left column, joined to the array's
rect nwell -5.35 -0.265 0 [expr {$ring_t + 0.265}]

# ============================================================================================
# --- below the array: the filter chain in its isolated p-well, the bypass column, MPcap ---
# the chain: 24 copies of 0.42/16 stacked at 1.2 um, wired as a snake; copy j joins r(j) and r(j+1),
# r(0) = iref, r(24) = gp; even copies have r(j) on the right
set xc 0.0
set yc0 -35.6
set xl [expr {$xc + 0.57}]
set xr [expr {$xc + 16.86}]
device chain $xc $yc0 nfet_01v8 w 0.42 l 16 m 24 topc 1 botc 0 guard 1 viagate 20 viagt 100 viagb 100
# the isolated p-well: deep n-well 1.5 um beyond the chain's ring, an n-well ring over its edge (0.4 um
# outside, 1.1 inside) with its own tap on vdd; the chain's ring taps the p-well and is wired to iref
set dn [list [expr {$xc - 1.5}] [expr {$yc0 - 1.5}] [expr {$xc + 17.43 + 1.5}] [expr {$yc0 + 29.28 + 1.5}]]
lassign $dn dx1 dy1 dx2 dy2
rect dnwell $dx1 $dy1 $dx2 $dy2
rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx1 + 1.1}] [expr {$dy2 + 0.4}]
rect nwell [expr {$dx2 - 1.1}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
rect nwell [expr {$dx1 - 0.4}] [expr {$dy1 - 0.4}] [expr {$dx2 + 0.4}] [expr {$dy1 + 1.1}]
rect nwell [expr {$dx1 - 0.4}] [expr {$dy2 - 1.1}] [expr {$dx2 + 0.4}] [expr {$dy2 + 0.4}]
# the ring's tap: n+ tap, local interconnect and metal1 along the top of the n-well ring
set ytap [expr {$dy2 - 0.35}]
proc ntap {x1 x2 y} {
    rect nsubdiff [expr {$x1 - 0.12}] [expr {$y - 0.205}] [expr {$x2 + 0.12}] [expr {$y + 0.205}]
    rect nsubdiffcont $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}
ntap 0.5 16.0 $ytap

# the bypass column, copy j level with node r(j+1): 23 copies of 0.42/0.15; every fourth node has a
# switch, the copies between are shorted dummies (MNbd) that keep the column and the fast line regular
set xb [expr {$dx2 + 1.07}]
set yb0 [expr {$yc0 + 0.6}]
device bypass $xb $yb0 nfet_01v8 w 0.42 l 0.15 m 23 topc 1 botc 0 guard 1 viagt 100 viagb 100
set xfast [expr {$xb + 2.215}]
set xiref [expr {$xb + 3.03}]
for {set j 0} {$j < 23} {incr j} {
    set k [expr {$j + 1}]
    set side [expr {$j % 2 == 0 ? $xl : $xr}]
    set y [expr {$yc0 + 1.285 + 1.2 * $j}]
    vwire m1 $side [expr {$y - 0.39}] [expr {$y + 0.39}] 0.23
    tag "r\[$k\]" metal1 [expr {$side - 0.115}] [expr {$y - 0.1}] [expr {$side + 0.115}] [expr {$y + 0.1}]
    via1 $side $y
    via1 [expr {$xb + 0.57}] $y v v
    via1 [expr {$xb + 1.01}] $y v v
    if {$k % 4 == 0} {
        # a bypass switch (r4, r8, ... r20): left contact r(j+1), right contact iref, gate on fast
        hwire m2 $y $side [expr {$xb + 0.70}]
        hwire m2 $y [expr {$xb + 0.88}] [expr {$xiref + 0.16}]
    } else {
        # a dummy: both contacts on iref
        hwire m2 $y [expr {$xb + 0.41}] [expr {$xiref + 0.16}]
    }
    set yg [expr {$yb0 + 1.055 + 1.2 * $j}]
    rect m1 [expr {$xb + 0.645}] $yg [expr {$xfast + 0.115}] [expr {$yg + 0.23}]
}
# fast: one line beside the bypass column
vwire m1 $xfast [expr {$yb0 + 1.055}] [expr {$yc0 + 28.885}] 0.23
# iref: the chain's first copy and the bypass sources, a line up to the iref line below the array
set yi [expr {$yc0 + 0.685}]
via1 $xr $yi
hwire m2 $yi $xr [expr {$xiref + 0.16}]
set yirl -1.5
vwire m2 $xiref [expr {$yi - 0.16}] [expr {$yc0 + 1.285 + 1.2 * 22 + 0.16}]
# MNb_gp: gp to iref while fast = 1, beside the top of the chain
set xg0 [expr {$xiref + 0.84}]
set yg0 [expr {$yc0 + 27.6}]
device bypass_gp $xg0 $yg0 nfet_01v8 w 0.42 l 0.15 topc 1 botc 0 guard 1 viagt 100
set ygp2 [expr {$yc0 + 28.285}]
via1 $xr $ygp2
via1 [expr {$xg0 + 0.57}] $ygp2 v v
hwire m2 $ygp2 $xr [expr {$xg0 + 0.70}]
via1 [expr {$xg0 + 1.01}] $ygp2 v v
hwire m2 $ygp2 [expr {$xg0 + 0.88}] [expr {$xg0 + 1.985}]
rect m1 [expr {$xfast - 0.115}] [expr {$yg0 + 1.055}] [expr {$xg0 + 0.935}] [expr {$yg0 + 1.285}]
# MNb_gp's source up to the iref line, the bypass column's iref line under gp's to it on metal3
set yih [expr {$yc0 + 27.5}]
via2 $xiref $yih v
hwire m3 $yih [expr {$xiref - 0.17}] [expr {$xg0 + 1.97}] 0.34
via2 [expr {$xg0 + 1.8}] $yih v
vwire m2 [expr {$xg0 + 1.8}] [expr {$yih - 0.185}] $yirl 0.28
via2 [expr {$xg0 + 1.8}] $yirl v
# vss: the bypass column's and MNb_gp's rings joined at the top; the column's bottom to the blocks' vss
rect m1 [expr {$xb - 0.115}] [expr {$yb0 + 28.08 - 0.115}] [expr {$xb + 0.3}] [expr {$yg0 + 1.795}]
rect m1 [expr {$xb - 0.115}] [expr {$yg0 + 1.565}] [expr {$xg0 + 0.3}] [expr {$yg0 + 1.795}]
set yvb -38.5
vwire m1 [expr {$xb + 0.8}] [expr {$yvb - 0.16}] $yb0 0.23
via1 [expr {$xb + 0.8}] $yvb
via2 [expr {$xb + 0.8}] $yvb
hwire m3 $yvb [expr {$xb + 0.63}] [expr {$bx + 10.77}] 0.34
via2 [expr {$bx + 10.6}] $yvb v
via1 [expr {$bx + 10.6}] $yvb

# iref: a metal3 line below the array from the diode's cascodes and gates to the chain's ring and the
# bypass sources
hwire m3 $yirl [expr {$xir - 0.17}] [expr {$xg0 + 1.97}] 0.34
set xrg 12.0
via1 $xrg [expr {$yc0 + 29.28}] h
vwire m2 $xrg [expr {$yc0 + 29.15}] $yirl 0.26
via2 $xrg $yirl v
# ena: the chain's gates, a line through the gate contacts, up to a metal3 line to the sleep switches
set xe [expr {$xc + 8.715}]
set ytop [expr {$yc0 + 28.77}]
set yena -3.5
vwire m1 $xe [expr {$yc0 + 1.055}] [expr {$ytop + 0.115}] 0.26
via1 $xe $ytop
vwire m2 $xe [expr {$ytop - 0.13}] $yena 0.26
via2 $xe $yena v
hwire m3 $yena [expr {$xena - 0.17}] [expr {$xe + 0.17}] 0.34
vwire m3 $xena [expr {$yena - 0.17}] [expr {$ysg + 1.385}] 0.34
# gp: the chain's end up, then on metal3 to MPcap's gate bar
set ygl -2.5
vwire m2 $xr [expr {$ygp2 - 0.13}] $ygl 0.26
via2 $xr $ygl v
set xcap 26.5
set ycap -11.91
hwire m3 $ygl [expr {$xr - 0.17}] [expr {$xcap + 1.27}] 0.34
vwire m3 [expr {$xcap + 1.1}] $ygl [expr {-$ymc + 0.17}] 0.34
via12 [expr {$xcap + 1.1}] [expr {-$ymc}] h
# vdd to the n-well ring's tap: from the array's left ring side down
set xvt 1.0
via1 $xvt $ytap h
vwire m2 $xvt $ytap [yvdd 0] 0.26

# MPcap under the array's right half: 20/10 as 2 fingers of 10, all but the gate on vdd; its gate bar
# takes gp's column from the array
device mpcap $xcap $ycap pfet_01v8 w 10 l 10 nf 2 topc 1 botc 0 guard 1 viagl 100 viagr 100
rect m1 [expr {$xcap + 0.735}] [expr {-$ymc - 0.13}] [expr {$xcap + 20.985}] [expr {-$ymc + 0.13}]
via12 $xgp [expr {-$ymc}] h
set yv [expr {$ycap + 5.0}]
hwire m2 $yv [expr {$xcap - 0.16}] [expr {$xcap + 21.88}] 0.26
foreach dx {0 0.57 10.86 21.15 21.72} { via1 [expr {$xcap + $dx}] $yv }
# its ring's right side up to the array's bottom dummy row (strip 9, vdd)
rect m1 [expr {$xcap + 21.605}] [expr {$ycap + 11.0}] [expr {$xcap + 21.835}] 1.0
rect m1 [expr {[xs 9] - 0.115}] 0.475 [expr {$xcap + 21.835}] 1.0
rect nwell [expr {$xcap - 0.265}] [expr {$ycap - 0.265}] [expr {$xcap + 21.985}] 0

# MPcv under MPcap: 12/10 as 2 fingers of 6, all but the gate on vdd, in its own n-well; its gate bar
# level with block 0's row-3 vcp band, so one metal2 line runs straight across the channel to it
set ycv [expr {[ydc $by0 3] + 2.32 - 6.795}]
device mpcv $xcap $ycv pfet_01v8 w 6 l 10 nf 2 topc 1 botc 0 guard 1 viagl 100 viagr 100
set ycg [expr {$ycv + 6.795}]
rect m1 [expr {$xcap + 0.735}] [expr {$ycg - 0.13}] [expr {$xcap + 20.985}] [expr {$ycg + 0.13}]
via1 [expr {$xcap + 20.8}] $ycg h
hwire m2 $ycg [expr {$xcap + 20.64}] [expr {$bx + 0.84}] 0.26
set yv [expr {$ycv + 3.0}]
hwire m2 $yv [expr {$xcap - 0.16}] [expr {$xcap + 21.88}] 0.26
foreach dx {0 0.57 10.86 21.15 21.72} { via1 [expr {$xcap + $dx}] $yv }
# its ring's right side up to MPcap's (vdd)
rect m1 [expr {$xcap + 21.605}] [expr {$ycv + 6.8}] [expr {$xcap + 21.835}] [expr {$ycap + 0.5}]

# ============================================================================================
# --- names and ports ---
set yt0 [yvdd 8]
ports [list \
    vdd metal2 10.0 [expr {$yt0 - 0.13}] 10.3 [expr {$yt0 + 0.13}] \
    vss metal1 [expr {$bx + 10.485}] -37.0 [expr {$bx + 10.715}] -36.7 \
    iref metal3 5.0 [expr {$yirl - 0.17}] 5.3 [expr {$yirl + 0.17}] \
    vcp metal2 10.0 [expr {$yvx - 0.13}] 10.3 [expr {$yvx + 0.13}] \
    ena metal3 4.0 [expr {$yena - 0.17}] 4.3 [expr {$yena + 0.17}] \
    enb metal3 [expr {$bx + 13.63}] [expr {$by3 + 12.0}] [expr {$bx + 13.97}] [expr {$by3 + 12.3}] \
    fast metal1 [expr {$xfast - 0.115}] -20.0 [expr {$xfast + 0.115}] -19.7 \
    gp metal3 [expr {$xgp - 0.17}] 0.3 [expr {$xgp + 0.17}] 0.6 \
    iout0 metal2 [expr {$bx + 9.6}] [expr {[lindex $bys 0] + 12.975}] [expr {$bx + 9.9}] [expr {[lindex $bys 0] + 13.175}] \
    iout1 metal2 [expr {$bx + 9.6}] [expr {[lindex $bys 1] + 12.975}] [expr {$bx + 9.9}] [expr {[lindex $bys 1] + 13.175}] \
    iout2 metal2 [expr {$bx + 9.6}] [expr {[lindex $bys 2] + 12.975}] [expr {$bx + 9.9}] [expr {[lindex $bys 2] + 13.175}] \
    iout3 metal2 [expr {$bx + 9.6}] [expr {[lindex $bys 3] + 12.975}] [expr {$bx + 9.9}] [expr {[lindex $bys 3] + 13.175}] \
    sel0_0 metal3 [expr {$bx + 12.33}] [expr {[lindex $bys 0] + 3.5}] [expr {$bx + 12.67}] [expr {[lindex $bys 0] + 3.8}] \
    sel0_1 metal3 [expr {$bx + 12.98}] [expr {[lindex $bys 0] + 5.0}] [expr {$bx + 13.32}] [expr {[lindex $bys 0] + 5.3}] \
    sel1_0 metal3 [expr {$bx + 12.33}] [expr {[lindex $bys 1] + 3.5}] [expr {$bx + 12.67}] [expr {[lindex $bys 1] + 3.8}] \
    sel1_1 metal3 [expr {$bx + 12.98}] [expr {[lindex $bys 1] + 5.0}] [expr {$bx + 13.32}] [expr {[lindex $bys 1] + 5.3}] \
    sel2_0 metal3 [expr {$bx + 12.33}] [expr {[lindex $bys 2] + 3.5}] [expr {$bx + 12.67}] [expr {[lindex $bys 2] + 3.8}] \
    sel2_1 metal3 [expr {$bx + 12.98}] [expr {[lindex $bys 2] + 5.0}] [expr {$bx + 13.32}] [expr {[lindex $bys 2] + 5.3}] \
    sel3_0 metal3 [expr {$bx + 12.33}] [expr {[lindex $bys 3] + 3.5}] [expr {$bx + 12.67}] [expr {[lindex $bys 3] + 3.8}] \
    sel3_1 metal3 [expr {$bx + 12.98}] [expr {[lindex $bys 3] + 5.0}] [expr {$bx + 13.32}] [expr {[lindex $bys 3] + 5.3}]]

# --- check and write ---
check_and_write
