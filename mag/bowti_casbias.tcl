# bowti_casbias: the Sooch cascode bias and the start-up injector, drawn with the kit's device
# generators and hand-placed wires.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, guard-ring corners; the PMOS row's rings sit on y = 0):
#   PMOS row in one n-well: dummy | S1 S2 S2 S1 | dummy, each a 21/1 unit of the sink mirror MPssc in
#   its own ring, one orientation, both series halves on one centroid; then MPs 5/4 and MPsw.
#   Above the row: the pull-ups MPpu1..3, one 3-finger 0.42/8 device whose fingers are the series chain.
#   NMOS row below, under the mirror's units: MNsk and MNsd 40/2, one device of 10 fingers of 10/2
#   with a shorted dummy finger at each end, pairs sharing a drain d k k d (one centroid), one gate bar
#   (nsd) on top. Right of the PMOS row, beyond the metal3 columns: a column of MNsw, MNsoff 0.42/0.5,
#   Minj 2/0.5 and MNsen 9/1, their sources on their rings, the rings' right sides on one vss line
#   that runs down to the NMOS row's bottom side.
#   Metal2 runs along the rows, metal3 climbs between them: nsd, vcp, sen, vbp and enb.

source [file join [file dirname [info script]] lib paint.tcl]
begin bowti_casbias

# a strip's metal1 stretched from y1 to y2 (onto the gate bar or the ring's bottom side)
proc stretch {x y1 y2} { rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
# a row of nf fingers with gate contacts on top (ring height h): one bar over the active fingers'
# pads (1 .. nf-2), and the two end fingers' pads (the dummies) to the ring's sides
proc gatebars_top {x0 y0 l nf width h} {
    set yp [expr {$y0 + $h - 0.51}]
    set y1 [expr {$yp - 0.115}]
    set y2 [expr {$yp + 0.115}]
    rect m1 [expr {[strip $x0 $l 1] + 0.165}] $y1 [expr {[strip $x0 $l [expr {$nf - 1}]] - 0.165}] $y2
    rect m1 [expr {$x0 - 0.115}] $y1 [expr {[strip $x0 $l 1] - 0.165}] $y2
    rect m1 [expr {[strip $x0 $l [expr {$nf - 1}]] + 0.165}] $y1 [expr {$x0 + $width + 0.115}] $y2
    # down the ring's sides, where their metal1 stops short of the corners
    rect m1 [expr {$x0 - 0.115}] [expr {$y0 + $h - 3.0}] [expr {$x0 + 0.115}] $y2
    rect m1 [expr {$x0 + $width - 0.115}] [expr {$y0 + $h - 3.0}] [expr {$x0 + $width + 0.115}] $y2
}
# a one-finger dummy: its gate to both ring sides in metal1
proc gate_to_ring {x0 y0 type w l} {
    set y [gate_y $y0 $w $type]
    rect m1 [expr {$x0 - 0.115}] [expr {$y - 0.115}] [expr {$x0 + [ring_w $l 1] + 0.115}] [expr {$y + 0.115}]
}

# metal3 columns between the rows (x)
set xnsd 10.0
set xvcp 27.3
set xsen 34.0
set xvbp 35.8
set xenb 37.6
set pitch [expr {[ring_w 1 1] + 1.0}]

# --- PMOS row: the sink mirror MPssc, 21/1 units, dummies at both ends ---
# tracks through the row: vdd, ssc1 (between the series halves), nsd (the mirror's output)
set ypv 1.5
set yssc1 3.0
set ynsdp 4.5
set ygp [gate_y 0 21 pfet_01v8]
set k 0
foreach kind {D S1 S2 S2 S1 D} {
    set x0 [expr {$k * $pitch}]
    rowdevice mpssc$k $x0 0 pfet_01v8 21 1 1
    set xs [strip $x0 1 0]
    set xd [strip $x0 1 1]
    via1 $x0 $ypv
    via1 [expr {$x0 + [ring_w 1 1]}] $ypv
    switch -- $kind {
        D { via1 $xs $ypv; via1 $xd $ypv; gate_to_ring $x0 0 pfet_01v8 21 1 }
        S1 { via1 $xs $ypv; via1 $xd $yssc1 }
        S2 { via1 $xs $yssc1; via1 $xd $ynsdp }
    }
    if {$kind ne "D"} { gvia [finger $x0 1 0] $ygp 0.48 }
    incr k
}
# vbp: the gate line, out to its column
hwire m2 $ygp [expr {[finger $pitch 1 0] - 0.16}] [expr {$xvbp + 0.185}] 0.26
via2 $xvbp $ygp
hwire m2 $yssc1 [expr {[strip $pitch 1 1] - 0.16}] [expr {[strip [expr {4 * $pitch}] 1 1] + 0.16}]
hwire m2 $ynsdp [expr {[strip [expr {2 * $pitch}] 1 1] - 0.16}] [expr {[strip [expr {3 * $pitch}] 1 1] + 0.16}]
via2 $xnsd $ynsdp

# MPs 5/4: the Sooch diode, source vdd, gate and drain vcp
set xs0 [expr {6 * $pitch}]
rowdevice mps $xs0 0 pfet_01v8 5 4 1
set xsd [strip $xs0 4 1]
set ygs [gate_y 0 5 pfet_01v8]
via1 $xs0 $ypv
via1 [strip $xs0 4 0] $ypv
hwire m2 $ypv -0.3 [expr {[strip $xs0 4 0] + 0.16}]
gvia [finger $xs0 4 0] $ygs 1.98
hwire m2 $ygs [finger $xs0 4 0] [expr {$xsd + 0.13}] 0.26
set yvcp 0.975
via1 $xsd $yvcp v v
vwire m2 $xsd $yvcp $ygs 0.26

# MPsw 1/0.15: vcp to vdd in sleep, its source on its ring, the ring joined to MPs's
set xw0 [expr {$xs0 + [ring_w 4 1] + 1.0}]
rowdevice mpsw $xw0 0 pfet_01v8 1 0.15 1
strip_to_ring [strip $xw0 0.15 0] $xw0 0 1
via1 [strip $xw0 0.15 1] $yvcp v v
set yena [gate_y 0 1 pfet_01v8]
gvia [finger $xw0 0.15 0] $yena 0.145
rect m1 [expr {$xs0 + [ring_w 4 1]}] 0.8 $xw0 1.2
hwire m2 $yvcp [expr {$xsd - 0.13}] [expr {[strip $xw0 0.15 1] + 0.13}]
via2 $xvcp $yvcp

# MPpu1..3: one 0.42/8 device of three fingers, strips vdd pu1 pu2 sen, gates on enb
set ypu 24.0
rowdevice mppu 0 $ypu pfet_01v8 0.42 8 3
strip_to_ring [strip 0 8 0] 0 $ypu 0.42
# its ring down onto the first dummy's ring (vdd)
vwire m1 0 [expr {[ring_h 21 pfet_01v8] - 0.3}] [expr {$ypu + 0.3}] 0.23
set yenp [gate_y $ypu 0.42 pfet_01v8]
foreach f {0 1 2} { gvia [finger 0 8 $f] $yenp 0.48 }
hwire m2 $yenp [expr {[finger 0 8 0] - 0.16}] [expr {$xenb + 0.185}] 0.26
via2 $xenb $yenp
set ysenp [expr {$ypu + 0.685}]
via1 [strip 0 8 3] $ysenp
hwire m2 $ysenp [expr {[strip 0 8 3] - 0.16}] [expr {$xsen + 0.185}]
via2 $xsen $ysenp

# one n-well under every PMOS
rect nwell -0.265 -0.265 [expr {$xw0 + [ring_w 0.15 1] + 0.265}] [expr {$ypu + [ring_h 0.42 pfet_01v8] + 0.265}]

# --- NMOS row: MNsk and MNsd 40/2, one device of 10 fingers of 10/2, pairs d k k d ---
# drain strips 2 and 8 MNsd (nsd, up onto the gate bar), 4 and 6 MNsk (vcp); sources and both ends
# on vss down to the ring's bottom side; gate contacts on top, one bar over the eight active fingers,
# the two end fingers (dummies) to the ring's sides
set wn [expr {10 * 2.29 + 1.14}]
set hn [ring_h 10 nfet_01v8]
# the row's top 4.74 under the PMOS row's rings (the gap carries MNsw's drain line)
set yn [expr {-4.74 - $hn}]
set ygn [gate_y $yn 10 nfet_01v8]
device mnsksd 0 $yn nfet_01v8 w 10 l 2 nf 10 topc 1 botc 0 guard 1 viagl 90 viagr 90 viagb 100
gatebars_top 0 $yn 2 10 $wn $hn
foreach s {0 1 3 5 7 9 10} { stretch [strip 0 2 $s] $yn [expr {$yn + 0.5}] }
foreach s {2 8} { stretch [strip 0 2 $s] [expr {$yn + $hn - 1.0}] [expr {$yn + $hn - 0.5}] }
# vcp: MNsk's drains out along the row to its column
set yvcpn [expr {$yn + 5.0}]
foreach s {4 6} { via1 [strip 0 2 $s] $yvcpn }
hwire m2 $yvcpn [expr {[strip 0 2 4] - 0.16}] [expr {$xvcp + 0.185}]
via2 $xvcp $yvcpn
# nsd: the gate bar up to its column
via1 $xnsd $ygn h
via2 $xnsd $ygn

# --- right, beyond the metal3 columns: MNsw, MNsoff, Minj and MNsen, one above the other, right
# sides on one vss line, sources on their rings ---
set xr1 40.5
set ysw0 -3.2
set yoff0 0.0
set yinj0 3.0
set ysen0 7.5
set xsw0 [expr {$xr1 - [ring_w 0.15 1]}]
set xoff0 [expr {$xr1 - [ring_w 0.5 1]}]
set xinj0 [expr {$xr1 - [ring_w 0.5 1]}]
set xsen0 [expr {$xr1 - [ring_w 1 1]}]
rowdevice mnsw $xsw0 $ysw0 nfet_01v8 1 0.15 1
rowdevice mnsoff $xoff0 $yoff0 nfet_01v8 0.42 0.5 1
rowdevice minj $xinj0 $yinj0 nfet_01v8 2 0.5 1
rowdevice mnsen $xsen0 $ysen0 nfet_01v8 9 1 1
strip_to_ring [strip $xsw0 0.15 0] $xsw0 $ysw0 1
strip_to_ring [strip $xoff0 0.5 0] $xoff0 $yoff0 0.42
strip_to_ring [strip $xinj0 0.5 0] $xinj0 $yinj0 2
strip_to_ring [strip $xsen0 1 0] $xsen0 $ysen0 9
# vss: the four rings' right sides on one metal1 line, down to the row's bottom side
vwire m1 $xr1 [expr {$yn - 0.115}] [expr {$ysen0 + [ring_h 9 nfet_01v8] - 0.3}] 0.23
hwire m1 $yn [expr {$wn - 0.115}] [expr {$xr1 + 0.115}] 0.23
# MNsw: drain nsd, left along the gap between the rows to nsd's column; gate enb
set ynsw [expr {$ysw0 + 0.975}]
via1 [strip $xsw0 0.15 1] $ynsw
hwire m2 $ynsw [expr {$xnsd - 0.185}] [expr {[strip $xsw0 0.15 1] + 0.16}]
via2 $xnsd $ynsw
set ygsw [gate_y $ysw0 1 nfet_01v8]
gvia [finger $xsw0 0.15 0] $ygsw 0.145
hwire m2 $ygsw [expr {$xenb - 0.185}] [finger $xsw0 0.15 0] 0.26
via2 $xenb $ygsw
# MNsoff: drain sen, gate enb
set yof [expr {$yoff0 + 0.685}]
via1 [strip $xoff0 0.5 1] $yof
hwire m2 $yof [expr {$xsen - 0.185}] [strip $xoff0 0.5 1]
via2 $xsen $yof
set ygof [gate_y $yoff0 0.42 nfet_01v8]
gvia [finger $xoff0 0.5 0] $ygof 0.16
hwire m2 $ygof [expr {$xenb - 0.185}] [finger $xoff0 0.5 0] 0.26
via2 $xenb $ygof
# Minj: drain vbp, gate sen
set yij [expr {$yinj0 + 1.475}]
via1 [strip $xinj0 0.5 1] $yij
hwire m2 $yij [expr {$xvbp - 0.185}] [strip $xinj0 0.5 1]
via2 $xvbp $yij
set ygij [gate_y $yinj0 2 nfet_01v8]
gvia [finger $xinj0 0.5 0] $ygij 0.16
hwire m2 $ygij [expr {$xsen - 0.185}] [finger $xinj0 0.5 0] 0.26
via2 $xsen $ygij
# MNsen: drain sen, gate v1 (a metal2 stub to the left)
set ysn [expr {$ysen0 + 5.0}]
via1 [strip $xsen0 1 1] $ysn
hwire m2 $ysn [expr {$xsen - 0.185}] [strip $xsen0 1 1]
via2 $xsen $ysn
set yv1 [gate_y $ysen0 9 nfet_01v8]
gvia [finger $xsen0 1 0] $yv1 0.48
hwire m2 $yv1 [expr {$xsen0 - 1.0}] [finger $xsen0 1 0] 0.26

# metal3 columns
vwire m3 $xnsd $ygn $ynsdp 0.34
vwire m3 $xvcp $yvcpn $yvcp 0.34
vwire m3 $xsen $yof $ysenp 0.34
vwire m3 $xvbp $yij $ygp 0.34
vwire m3 $xenb $ygsw $yenp 0.34

# --- labels of inner nets, then ports in the schematic's order ---
foreach {name layer x1 y1 x2 y2} [list \
    nsd metal2 [expr {$xnsd + 0.5}] [expr {$ynsdp - 0.16}] [expr {$xnsd + 0.8}] [expr {$ynsdp + 0.16}] \
    ssc1 metal2 [expr {$xnsd + 0.5}] [expr {$yssc1 - 0.16}] [expr {$xnsd + 0.8}] [expr {$yssc1 + 0.16}] \
    sen metal2 [expr {$xsen - 1.0}] [expr {$ysenp - 0.16}] [expr {$xsen - 0.7}] [expr {$ysenp + 0.16}] \
    pu1 metal1 [expr {[strip 0 8 1] - 0.1}] [expr {$ypu + 0.6}] [expr {[strip 0 8 1] + 0.1}] [expr {$ypu + 0.77}] \
    pu2 metal1 [expr {[strip 0 8 2] - 0.1}] [expr {$ypu + 0.6}] [expr {[strip 0 8 2] + 0.1}] [expr {$ypu + 0.77}]] {
    tag $name $layer $x1 $y1 $x2 $y2
}
ports [list \
    vdd metal2 1.0 [expr {$ypv - 0.16}] 1.3 [expr {$ypv + 0.16}] \
    vss metal1 [expr {$xr1 - 0.1}] -4.1 [expr {$xr1 + 0.1}] -3.9 \
    v1 metal2 [expr {$xsen0 - 1.0}] [expr {$yv1 - 0.13}] [expr {$xsen0 - 0.7}] [expr {$yv1 + 0.13}] \
    vbp metal2 [expr {$xvbp - 1.0}] [expr {$ygp - 0.13}] [expr {$xvbp - 0.7}] [expr {$ygp + 0.13}] \
    vcp metal2 [expr {$xvcp + 0.5}] [expr {$yvcp - 0.16}] [expr {$xvcp + 0.8}] [expr {$yvcp + 0.16}] \
    ena metal2 [expr {[finger $xw0 0.15 0] - 0.16}] [expr {$yena - 0.13}] [expr {[finger $xw0 0.15 0] + 0.16}] [expr {$yena + 0.13}] \
    enb metal2 [expr {$xenb - 1.0}] [expr {$yenp - 0.13}] [expr {$xenb - 0.7}] [expr {$yenp + 0.13}]]

# --- check and write ---
check_and_write
