# bowti_casbias: the Sooch cascode bias and the start-up injector, drawn with the kit's device
# generators and hand-placed wires.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, guard-ring corners; the PMOS row's rings sit on y = 0):
#   PMOS row in one n-well: dummy | S1 S2 S2 S1 | dummy, each a 21/1 unit of the sink mirror MPssc in
#   its own ring, one orientation, both series halves on one centroid; then MPs 4.5/4 and MPsw.
#   Above the row: the pull-ups MPpu1..3, one 3-finger 0.42/8 device whose fingers are the series chain.
#   NMOS row below: dummy | MNsk | MNsd | dummy, 20/1 each in its own ring; right of it a column of
#   MNsen 9/1, Minj 2/0.5, MNsoff and MNsw, their sources on their rings.
#   Metal2 runs along the rows, metal3 climbs between them: nsd, vcp, sen, vbp and enb.

source [file join [file dirname [info script]] lib paint.tcl]
begin bowti_casbias

# a one-finger dummy: its gate to both ring sides in metal1
proc gate_to_ring {x0 y0 type w l} {
    set y [gate_y $y0 $w $type]
    rect m1 [expr {$x0 - 0.115}] [expr {$y - 0.115}] [expr {$x0 + [ring_w $l 1] + 0.115}] [expr {$y + 0.115}]
}

# metal3 columns between the rows (x)
set xnsd 10.0
set xsen 17.5
set xvbp 19.3
set xenb 21.1
set xvcp 26.5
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

# MPs 4.5/4: the Sooch diode, source vdd, gate and drain vcp
set xs0 [expr {6 * $pitch}]
rowdevice mps $xs0 0 pfet_01v8 4.5 4 1
set xsd [strip $xs0 4 1]
set ygs [gate_y 0 4.5 pfet_01v8]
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
hwire m2 $yenp [expr {[finger 0 8 0] - 0.16}] [expr {[finger 0 8 2] + 0.16}] 0.26
via2 $xenb $yenp
set ysenp [expr {$ypu + 0.685}]
via1 [strip 0 8 3] $ysenp
hwire m2 $ysenp [expr {$xsen - 0.185}] [expr {[strip 0 8 3] + 0.16}]
via2 $xsen $ysenp

# one n-well under every PMOS
rect nwell -0.265 -0.265 [expr {$xw0 + [ring_w 0.15 1] + 0.265}] [expr {$ypu + [ring_h 0.42 pfet_01v8] + 0.265}]

# --- NMOS row: dummy | MNsk | MNsd | dummy, 20/1 units ---
set yn -26.0
set yvss [expr {$yn + 1.5}]
set yvcpn [expr {$yn + 3.0}]
set ygn [gate_y $yn 20 nfet_01v8]
set k 0
foreach kind {D sk sd D} {
    set x0 [expr {$k * $pitch}]
    rowdevice mn$kind$k $x0 $yn nfet_01v8 20 1 1
    set xs [strip $x0 1 0]
    set xd [strip $x0 1 1]
    via1 $x0 $yvss
    via1 [expr {$x0 + [ring_w 1 1]}] $yvss
    via1 $xs $yvss
    switch -- $kind {
        D { via1 $xd $yvss; gate_to_ring $x0 $yn nfet_01v8 20 1 }
        sk { via1 $xd $yvcpn }
        sd {
            # the diode: drain up to the gate line
            via1 $xd [expr {$ygn - 0.85}]
            vwire m2 $xd [expr {$ygn - 0.85}] $ygn 0.26
        }
    }
    if {$kind ne "D"} { gvia [finger $x0 1 0] $ygn 0.48 }
    incr k
}

# --- right of the row: MNsen, Minj, MNsoff and MNsw, one above the other, sources on their rings ---
set xr0 [expr {4 * $pitch}]
set ysen0 $yn
set yinj0 [expr {$yn + 12.0}]
set yoff0 [expr {$yn + 16.0}]
set ysw0 [expr {$ygn - 0.975}]
rowdevice mnsen $xr0 $ysen0 nfet_01v8 9 1 1
rowdevice minj $xr0 $yinj0 nfet_01v8 2 0.5 1
rowdevice mnsoff $xr0 $yoff0 nfet_01v8 0.42 0.5 1
rowdevice mnsw $xr0 $ysw0 nfet_01v8 1 0.15 1
strip_to_ring [strip $xr0 1 0] $xr0 $ysen0 9
strip_to_ring [strip $xr0 0.5 0] $xr0 $yinj0 2
strip_to_ring [strip $xr0 0.5 0] $xr0 $yoff0 0.42
strip_to_ring [strip $xr0 0.15 0] $xr0 $ysw0 1
# the four rings joined on their left sides, and to the vss track
vwire m1 $xr0 [expr {$yn + 0.3}] [expr {$ysw0 + [ring_h 1 nfet_01v8] - 0.3}] 0.23
via1 $xr0 $yvss
hwire m2 $yvss -0.3 [expr {$xr0 + 0.16}]
# MNsen: drain sen, gate v1 (out to the right on metal2)
set yv1 [gate_y $ysen0 9 nfet_01v8]
gvia [finger $xr0 1 0] $yv1 0.48
hwire m2 $yv1 [finger $xr0 1 0] [expr {$xr0 + 3.2}] 0.26
set ysn [expr {$yn + 5.0}]
via1 [strip $xr0 1 1] $ysn
hwire m2 $ysn [strip $xr0 1 1] [expr {$xsen + 0.185}]
via2 $xsen $ysn
# Minj: drain vbp, gate sen
set yij [expr {$yinj0 + 1.475}]
via1 [strip $xr0 0.5 1] $yij
hwire m2 $yij [strip $xr0 0.5 1] [expr {$xvbp + 0.185}]
via2 $xvbp $yij
set ygij [gate_y $yinj0 2 nfet_01v8]
gvia [finger $xr0 0.5 0] $ygij 0.16
hwire m2 $ygij [finger $xr0 0.5 0] [expr {$xsen + 0.185}] 0.26
via2 $xsen $ygij
# MNsoff: drain sen, gate enb
set yof [expr {$yoff0 + 0.685}]
via1 [strip $xr0 0.5 1] $yof
hwire m2 $yof [strip $xr0 0.5 1] [expr {$xsen + 0.185}]
via2 $xsen $yof
set ygof [gate_y $yoff0 0.42 nfet_01v8]
gvia [finger $xr0 0.5 0] $ygof 0.16
hwire m2 $ygof [finger $xr0 0.5 0] [expr {$xenb + 0.185}] 0.26
via2 $xenb $ygof
# MNsw: drain nsd on the row's gate line, gate enb
via1 [strip $xr0 0.15 1] $ygn
hwire m2 $ygn [expr {[finger $pitch 1 0] - 0.16}] [expr {[strip $xr0 0.15 1] + 0.16}] 0.26
via2 $xnsd $ygn
set ygsw [gate_y $ysw0 1 nfet_01v8]
gvia [finger $xr0 0.15 0] $ygsw 0.145
hwire m2 $ygsw [finger $xr0 0.15 0] [expr {$xenb + 0.185}] 0.26
via2 $xenb $ygsw
# vcp: MNsk's drain out along the row to its column
hwire m2 $yvcpn [expr {[strip $pitch 1 1] - 0.16}] [expr {$xvcp + 0.185}]
via2 $xvcp $yvcpn

# metal3 columns
vwire m3 $xnsd $ygn $ynsdp 0.34
vwire m3 $xvcp $yvcpn $yvcp 0.34
vwire m3 $xsen $ysn $ysenp 0.34
vwire m3 $xvbp $yij $ygp 0.34
vwire m3 $xenb $ygof $yenp 0.34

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
    vss metal2 1.0 [expr {$yvss - 0.16}] 1.3 [expr {$yvss + 0.16}] \
    v1 metal2 [expr {$xr0 + 2.8}] [expr {$yv1 - 0.13}] [expr {$xr0 + 3.1}] [expr {$yv1 + 0.13}] \
    vbp metal2 [expr {$xvbp - 1.0}] [expr {$ygp - 0.13}] [expr {$xvbp - 0.7}] [expr {$ygp + 0.13}] \
    vcp metal2 [expr {$xvcp + 0.5}] [expr {$yvcp - 0.16}] [expr {$xvcp + 0.8}] [expr {$yvcp + 0.16}] \
    ena metal2 [expr {[finger $xw0 0.15 0] - 0.16}] [expr {$yena - 0.13}] [expr {[finger $xw0 0.15 0] + 0.16}] [expr {$yena + 0.13}] \
    enb metal2 [expr {$xenb - 1.0}] [expr {$yenp - 0.13}] [expr {$xenb - 0.7}] [expr {$yenp + 0.13}]]

# --- check and write ---
check_and_write
