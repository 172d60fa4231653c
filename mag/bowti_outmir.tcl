# bowti_outmir: the distribution mirror, drawn with the kit's device generators and hand-placed wires.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, the mirror's guard ring at the origin):
#   cascodes MPc_* and the sleep switches above the mirror, in the mirror's n-well;
#   the mirror row: dummy | 0 1 2 3 in | in 3 2 1 0 | dummy, pairs of 7.5/5 fingers sharing a drain;
#   gp runs along the mirror's gate contacts inside the n-well, on to MPcap and MPs_gp beside it;
#   the filter chain (24 x 0.42/16, stacked, a snake) and its bypass column below, on the right
#   (switches at r[4], r[8], ... r[20] and gp).

source [file join [file dirname [info script]] lib paint.tcl]
begin bowti_outmir

# --- the mirror row: 22 fingers of 7.5/5 (W = 4 x 7.5 = 30 per device, L = 5 as drawn) ---
# strip s at xs(s), finger f's gate contact (bottom) centred at xg(f); drains on even strips 2..20
proc xs {s} { return [expr {0.57 + 5.29 * $s}] }
proc xg {f} { return [expr {3.215 + 5.29 * $f}] }
device mir 0 0 pfet_01v8 w 7.5 l 5 nf 22 topc 0 botc 1 guard 1 viagl 100 viagr 100
set ring_r 117.52
# pair p (fingers 2p-1, 2p, drain strip 2p): one orientation, common centroid, diode in the middle
set pairs {- 0 1 2 3 in in 3 2 1 0}
# each drain net's line inside the row
array set xline {in 1.4 0 2.2 1 3.0 2 3.8 3 4.6}
foreach unit {in 0 1 2 3} {
    set ps {}
    for {set p 1} {$p <= 10} {incr p} { if {[lindex $pairs $p] eq $unit} { lappend ps $p } }
    set y $xline($unit)
    hwire m2 $y [expr {[xs [expr {2 * [lindex $ps 0]}]] - 0.16}] [expr {[xs [expr {2 * [lindex $ps 1]}]] + 0.16}]
    foreach p $ps { via1 [xs [expr {2 * $p}]] $y }
}
# vdd: every odd strip and both end strips, to a line inside the row and the ring's sides
set yvdd 7.6
hwire m2 $yvdd -0.3 [expr {$ring_r + 0.3}]
via1 0 $yvdd
via1 $ring_r $yvdd
foreach s {0 1 3 5 7 9 11 13 15 17 19 21 22} { via1 [xs $s] $yvdd }
# dummy gates (fingers 0 and 21) to the ring's vdd sides
rect m1 -0.115 0.40 0.735 0.63
rect m1 [expr {[xg 21] + 2.48}] 0.40 [expr {$ring_r + 0.115}] 0.63
# gp: a line over the gate contacts, inside the n-well, for the output fingers
set ygp 0.515
set xsg 141.5
hwire m2 $ygp [expr {[xg 1] - 0.3}] [expr {$xsg + 0.73}]
# iref: the diode's fingers (pairs 5 and 6) down to a line below the row
set yir -1.0
for {set p 1} {$p <= 10} {incr p} {
    foreach f [list [expr {2 * $p - 1}] [expr {2 * $p}]] {
        if {[lindex $pairs $p] eq "in"} {
            vwire m1 [xg $f] [expr {$yir - 0.16}] 0.5 0.26
            via1 [xg $f] $yir
        } else {
            via1 [xg $f] $ygp h
        }
    }
}
hwire m2 $yir [expr {[xg 9] - 0.2}] [expr {[xg 12] + 0.2}]

# --- the cascodes above: 80/0.5 as 4 fingers of 20, source strip 2 straight above its mirror drain ---
# (everything above them sits dy higher than for 10 um fingers)
set yc 10.0
set wc 20
set dy [expr {$wc - 10}]
set casx {}
foreach unit {0 1 2 3 in} p {1 2 3 4 5} {
    set xm [xs [expr {2 * $p}]]
    set x0 [expr {$xm - 2.15}]
    lappend casx $x0
    device cas_$unit $x0 $yc pfet_01v8 w $wc l 0.5 nf 4 topc 1 botc 0 guard 1 viagl 100 viagr 100
    # the mirror's drain strip runs up into the cascode's middle source strip
    vwire m1 $xm 8.3 [expr {$yc + 0.5}] 0.23
    # sources (strips 0, 2, 4) and drains (strips 1, 3)
    hwire m2 [expr {$yc + 1.5}] [expr {$x0 + 0.41}] [expr {$x0 + 3.89}]
    foreach s {0 2 4} { via1 [expr {$x0 + 0.57 + 0.79 * $s}] [expr {$yc + 1.5}] }
    foreach s {1 3} { via1 [expr {$x0 + 0.57 + 0.79 * $s}] [expr {$yc + 8.5}] }
    # gates to the vcp line over their contacts
    foreach f {0 1 2 3} { via1 [expr {$x0 + 0.965 + 0.79 * $f}] [expr {$yc + $dy + 10.795}] h }
    # the ring's vdd side down to the mirror's vdd line
    rect m1 [expr {$x0 - 0.115}] [expr {$yvdd - 0.16}] [expr {$x0 + 0.115}] [expr {$yc + 0.1}]
    via1 $x0 $yvdd
}
set yvcp [expr {$yc + $dy + 10.795}]
set ydrn [expr {$yc + 8.5}]
hwire m2 $yvcp [expr {[lindex $casx 0] + 0.7}] 62.2
# output drains out to the right, up on metal3 to the sleep switches
foreach k {0 1 2 3} {
    set x0 [lindex $casx $k]
    set xr [expr {$x0 + 4.8}]
    hwire m2 $ydrn [expr {$x0 + 1.2}] [expr {$xr + 0.2}]
    via2 $xr $ydrn
    vwire m3 $xr $ydrn [expr {$dy + 26.8}] 0.34
    via2 $xr [expr {$dy + 26.8}] v
    vwire m2 $xr [expr {$dy + 26.8}] [expr {$dy + 27.685}] 0.28
    # MNs_k: next stage's diode gate to vss in sleep
    set xs0 [expr {$x0 + 4.23}]
    device mns_$k $xs0 [expr {$dy + 27.0}] nfet_01v8 w 0.42 l 1 topc 1 botc 0 guard 1 viagb 100 viagt 100
    via1 $xr [expr {$dy + 27.685}]
    rect m1 [expr {$xs0 + 1.745}] [expr {$dy + 27.0}] [expr {$xs0 + 1.975}] [expr {$dy + 27.895}]
    via1 [expr {$xs0 + 1.215}] [expr {$dy + 28.17}] h
}
hwire m2 [expr {$dy + 28.17}] [expr {[lindex $casx 0] + 4.23 + 1.0}] [expr {[lindex $casx 3] + 4.23 + 1.43}]
# vss: the sleep switches' rings up to a metal3 line that runs round the right to the chain's ring
set yvss [expr {$dy + 29.2}]
foreach x0 $casx {
    set xm [expr {$x0 + 4.23 + 1.215}]
    if {$x0 == [lindex $casx 4]} { break }
    via1 $xm [expr {$dy + 28.68}] h
    vwire m2 $xm [expr {$dy + 28.68}] $yvss 0.28
    via2 $xm $yvss v
}
set xvss 150.0
hwire m3 $yvss [expr {[lindex $casx 0] + 5.275}] [expr {$xvss + 0.17}] 0.34

# the diode's cascode drain is iref: out right, down on metal3 to the diode's gate line
set x0 [lindex $casx 4]
set xir 57.5
hwire m2 $ydrn [expr {$x0 + 1.2}] 59.1
via2 $xir $ydrn
vwire m3 $xir -2.17 $ydrn 0.34
via2 $xir $yir

# --- sleep switches in the n-well: MPs_vpm (iref), MPs_vcp (vcp), MPs_gp (gp), gates on ena ---
set yena [expr {$dy + 24.0}]
# 1/0.5: contacts at 0.57 and 1.36, gate contact at (0.965, 1.795) from the ring's corner
foreach {name x net_y} [list mps_vpm 58.4 $ydrn mps_vcp 61.5 $yvcp] {
    set y [expr {$net_y - 0.975}]
    device $name $x $y pfet_01v8 w 1 l 0.5 topc 1 botc 0 guard 1 viagr 100
    via1 [expr {$x + 0.57}] $net_y
    rect m1 [expr {$x + 1.245}] [expr {$y + 0.475}] [expr {$x + 1.93}] [expr {$y + 1.475}]
    vwire m1 [expr {$x + 0.965}] [expr {$y + 1.7}] [expr {$yena + 0.16}] 0.26
    via1 [expr {$x + 0.965}] $yena
}
# 0.42/1 beside MPcap on the gp line: contacts at 0.57 and 1.86, gate contact at (1.215, 1.215)
set x $xsg
device mps_gp $x 0 pfet_01v8 w 0.42 l 1 topc 1 botc 0 guard 1 viagr 100
via1 [expr {$x + 0.57}] 0.685
rect m2 [expr {$x + 0.41}] $ygp [expr {$x + 0.73}] 0.815
rect m1 [expr {$x + 1.745}] 0.475 [expr {$x + 2.43}] 0.895
vwire m1 [expr {$x + 1.215}] 1.15 [expr {$yena + 0.16}] 0.26
via1 [expr {$x + 1.215}] $yena
hwire m2 $yena 47.33 [expr {$x + 1.4}]

# --- MPcap beside the mirror: 20/10 as 2 fingers of 10, all but the gate on vdd ---
set xcap [expr {$ring_r + 1.0}]
device mpcap $xcap 0 pfet_01v8 w 10 l 10 nf 2 topc 0 botc 1 guard 1 viagl 100 viagr 100
foreach f {0 1} { via1 [expr {$xcap + 5.715 + 10.29 * $f}] $ygp h }
hwire m2 9.5 [expr {$ring_r - 0.16}] [expr {$xsg + 2.59}]
foreach dx {0 0.57 10.86 21.15 21.72} { via1 [expr {$xcap + $dx}] 9.5 }
# joined to the mirror's vdd line by metal, and MPs_gp's ring up to it
vwire m2 $ring_r [expr {$yvdd - 0.16}] 9.66
vwire m1 [expr {$xsg + 2.43}] 1.6 9.66 0.23
via1 [expr {$xsg + 2.43}] 9.5
# MPs_vpm's and MPs_vcp's rings down to the mirror's vdd line
foreach {xt ytop} [list 60.33 19.9 63.43 [expr {$dy + 19.9}]] {
    vwire m1 $xt [expr {$yvdd - 0.16}] $ytop 0.23
    via1 $xt $yvdd
}

# one n-well under every PMOS and under gp's line
rect nwell -0.265 -0.265 [expr {$xsg + 2.7}] [expr {$dy + 22.5}]

# --- the filter chain below, right: 24 copies of 0.42/16 stacked at 1.2 um, wired as a snake ---
# copy j joins r(j) and r(j+1), r(0) = iref, r(24) = gp; even copies have r(j) on the right
set xc 80.0
set yc0 -34.28
set xl [expr {$xc + 0.57}]
set xr [expr {$xc + 16.86}]
device chain $xc $yc0 nfet_01v8 w 0.42 l 16 m 24 topc 1 botc 0 guard 1 viagate 20 viagt 100 viagb 100
# the bypass column, copy j level with node r(j+1): 23 copies of 0.42/0.15; every fourth node has a
# switch, the copies between are shorted dummies that keep the column and the fast line regular
set xb [expr {$xc + 17.93}]
set yb0 [expr {$yc0 + 0.6}]
device bypass $xb $yb0 nfet_01v8 w 0.42 l 0.15 m 23 topc 1 botc 0 guard 1 viagt 100 viagb 100
set xfast [expr {$xb + 2.215}]
set xiref [expr {$xb + 3.03}]
for {set j 0} {$j < 23} {incr j} {
    set k [expr {$j + 1}]
    set side [expr {$j % 2 == 0 ? $xl : $xr}]
    set y [expr {$yc0 + 1.285 + 1.2 * $j}]
    vwire m1 $side [expr {$y - 0.39}] [expr {$y + 0.39}] 0.23
    box values [u [expr {$side - 0.115}]] [u [expr {$y - 0.1}]] [u [expr {$side + 0.115}]] [u [expr {$y + 0.1}]]
    label "r\[$k\]" c metal1
    via1 $side $y
    via1 [expr {$xb + 0.57}] $y v v
    via1 [expr {$xb + 1.01}] $y v v
    if {$k % 4 == 0} {
        # a bypass switch (r4, r8, ... r20): left contact r(j+1), right contact iref, gate on fast
        hwire m2 $y $side [expr {$xb + 0.70}]
        hwire m2 $y [expr {$xb + 0.88}] [expr {$xiref + 0.16}]
    } else {
        # a dummy: both contacts on iref, so the column stays regular and netgen drops it
        hwire m2 $y [expr {$xb + 0.41}] [expr {$xiref + 0.16}]
    }
    set yg [expr {$yb0 + 1.055 + 1.2 * $j}]
    rect m1 [expr {$xb + 0.645}] $yg [expr {$xfast + 0.115}] [expr {$yg + 0.23}]
}
# the chain's gates: one line through the gate contacts, out at the top on metal2
set xe [expr {$xc + 8.715}]
set ytop [expr {$yc0 + 28.77}]
vwire m1 $xe [expr {$yc0 + 1.055}] [expr {$ytop + 0.115}] 0.26
via1 $xe $ytop
hwire m2 $ytop 47.33 [expr {$xe + 0.16}]
via2 47.5 $ytop
vwire m3 47.5 $ytop $yena 0.34
via2 47.5 $yena
# iref: the chain's first copy and the bypass sources
set yi [expr {$yc0 + 0.685}]
via1 $xr $yi
hwire m2 $yi $xr [expr {$xiref + 0.16}]
vwire m2 $xiref [expr {$yi - 0.16}] [expr {$yc0 + 1.285 + 1.2 * 22 + 0.16}]
# fast: one line beside the bypass column
vwire m1 $xfast [expr {$yb0 + 1.055}] [expr {$yc0 + 28.885}] 0.23

# MNb_gp: gp to iref while fast = 1, beside the top of the chain
set xg0 101.8
set yg0 [expr {$yc0 + 27.6}]
device bypass_gp $xg0 $yg0 nfet_01v8 w 0.42 l 0.15 topc 1 botc 0 guard 1 viagt 100
set ygp2 [expr {$yc0 + 28.285}]
via1 $xr $ygp2
via1 [expr {$xg0 + 0.57}] $ygp2 v v
hwire m2 $ygp2 $xr [expr {$xg0 + 0.70}]
via1 [expr {$xg0 + 1.01}] $ygp2 v v
hwire m2 $ygp2 [expr {$xg0 + 0.88}] [expr {$xg0 + 1.985}]
via2 [expr {$xg0 + 1.8}] $ygp2
rect m1 [expr {$xfast - 0.115}] [expr {$yg0 + 1.055}] [expr {$xg0 + 0.935}] [expr {$yg0 + 1.285}]
# gp up to the gate line, iref on metal3 to the diode's line
vwire m2 $xr $ygp2 [expr {$ygp + 0.16}]
set ym3 -2.0
hwire m3 $ym3 [expr {$xir - 0.17}] [expr {$xg0 + 1.97}] 0.34
vwire m3 [expr {$xg0 + 1.8}] $ygp2 $ym3 0.34
vwire m3 $xiref [expr {$yc0 + 1.285 + 1.2 * 22}] $ym3 0.34
via2 $xiref [expr {$yc0 + 1.285 + 1.2 * 22}] v
# vss: the three guard rings joined at the top and bottom
rect m1 97.2 [expr {$yc0 + 28.565}] 98.1 [expr {$yc0 + 29.395}]
rect m1 97.2 [expr {$yc0 + 29.165}] [expr {$xg0 + 0.1}] [expr {$yc0 + 29.395}]
rect m1 97.2 [expr {$yc0 - 0.115}] 98.1 [expr {$yc0 + 0.715}]
# vss from the sleep switches: down the right side on metal3, under the chain to its ring
set yvb [expr {$yc0 - 1.8}]
vwire m3 $xvss $yvb $yvss 0.34
hwire m3 $yvb 89.83 [expr {$xvss + 0.17}] 0.34
via2 90.0 $yvb v
vwire m2 90.0 $yvb $yc0 0.28
via1 90.0 $yc0 h

# --- ports, in the schematic's order ---
ports [list \
    vdd metal2 60 [expr {$yvdd - 0.16}] 60.3 [expr {$yvdd + 0.16}] \
    vss metal1 85 [expr {$yc0 + 29.165}] 85.3 [expr {$yc0 + 29.395}] \
    iref metal2 60 [expr {$yir - 0.16}] 60.3 [expr {$yir + 0.16}] \
    vcp metal2 30 [expr {$yvcp - 0.16}] 30.3 [expr {$yvcp + 0.16}] \
    ena metal2 100 [expr {$yena - 0.16}] 100.3 [expr {$yena + 0.16}] \
    enb metal2 20 [expr {$dy + 28.01}] 20.3 [expr {$dy + 28.33}] \
    fast metal1 [expr {$xfast - 0.115}] -20 [expr {$xfast + 0.115}] -19.7 \
    gp metal2 100 [expr {$ygp - 0.16}] 100.3 [expr {$ygp + 0.16}] \
    iout0 metal3 [expr {[lindex $casx 0] + 4.63}] [expr {$dy + 22}] [expr {[lindex $casx 0] + 4.97}] [expr {$dy + 22.34}] \
    iout1 metal3 [expr {[lindex $casx 1] + 4.63}] [expr {$dy + 22}] [expr {[lindex $casx 1] + 4.97}] [expr {$dy + 22.34}] \
    iout2 metal3 [expr {[lindex $casx 2] + 4.63}] [expr {$dy + 22}] [expr {[lindex $casx 2] + 4.97}] [expr {$dy + 22.34}] \
    iout3 metal3 [expr {[lindex $casx 3] + 4.63}] [expr {$dy + 22}] [expr {[lindex $casx 3] + 4.97}] [expr {$dy + 22.34}]]

# --- check and write ---
check_and_write
