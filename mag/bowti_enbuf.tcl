# bowti_enbuf: the enable buffer with its deglitch on en's falling edge, drawn with the kit's device
# generators and hand-placed wires.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, the NMOS rings' tops on y = 0, the PMOS rings' bottoms on y = yp):
#   the NMOS row below, gate contacts on top; the PMOS row above in one n-well, gate contacts below.
#   On the left the deglitch: MPd (0.42/8, 9.4 um long) over MNd and the capacitor MCd. Then five
#   columns, each an NMOS under a PMOS on one gate line: the Schmitt trigger's lower pair (MNs1, MPs1)
#   and upper pair (MNs2, MPs2) on x, its feedback pair (MNf, MPf) and the first inverter (MN1, MP1)
#   on y, the second inverter (MN2, MP2) on enb. Between the rows one metal1 line joins a column's
#   drains to the next gate lines: x (MNd, MPd, MCd, the Schmitt's gates), y, then enb. The Schmitt's
#   inner nets n and p run on metal3 over their own row; MNf's drain (vdd) and MPf's (vss) cross the
#   gap on metal2 beside their column to the other row's supply bar.

source [file join [file dirname [info script]] lib paint.tcl]
begin bowti_enbuf

# --- rows and columns ---
# The gap between the rows (0.8) holds one metal1 line at ymid, 0.3 clear of every ring's side metal.
# Strip vias sit at one height a row (yns, yps), inside the narrowest strips (W 0.42), so one metal3
# line reaches n (or p) on every device that carries it.
set yn 0.0
set yp 0.8
set ymid 0.4
set yns -0.995
set yps [expr {$yp + 1.045}]
# rings 0.5 apart (0.4 breaks diff/tap.3 between the tap rings); a gap holds a metal2 line
set gap 0.5
set pitch [expr {[ring_w 0.35 1] + $gap}]
# the columns start right of MPd's ring
set xcol0 [expr {[ring_w 8 1] + $gap + 0.89}]
proc xc {k} { return [expr {$::xcol0 + $::pitch * $k}] }

# an NMOS (ring top on yn) or PMOS (ring bottom on yp) at ring corner x0; its strip spans
proc nmos {name x0 w l} { device $name $x0 [expr {$::yn - [ring_h $w nfet_01v8]}] nfet_01v8 w $w l $l nf 1 topc 1 botc 0 guard 1 viagl 100 viagr 100 }
proc pmos {name x0 w l} { device $name $x0 $::yp pfet_01v8 w $w l $l nf 1 topc 0 botc 1 guard 1 viagl 100 viagr 100 }
# a strip tied to the ring side beside it (a source on the row's supply)
proc ntie {xs xr w} { rect m1 [expr {min($xs, $xr) - 0.115}] [expr {$::yn - 0.785 - $w}] [expr {max($xs, $xr) + 0.115}] [expr {$::yn - 0.785}] }
proc ptie {xs xr w} { rect m1 [expr {min($xs, $xr) - 0.115}] [expr {$::yp + 0.835}] [expr {max($xs, $xr) + 0.115}] [expr {$::yp + 0.835 + $w}] }
# a column's gate line from the NMOS pad to the PMOS pad, as wide as the pads (each alone is under
# met1.6's area at L 0.35)
proc gateline {x} { rect m1 [expr {$x - 0.155}] [expr {$::yn - 0.625}] [expr {$x + 0.155}] [expr {$::yp + 0.63}] }
# via1 and via2 on a strip: a strip onto a metal3 line
proc stack {x y} { via1 $x $y v h; via2 $x $y h }

# --- the deglitch: MPd over MNd and MCd ---
# MPd's gate pad spans its 8 um finger, so MNd sits under its left end and en's gate line is MNd's.
pmos mpd 0 0.42 8
nmos mnd 0 1 0.35
set xmcd [expr {$pitch}]
nmos mcd $xmcd 2 2
set xen 0.89
gateline $xen
ptie [strip 0 8 0] 0 0.42
ntie [strip 0 0.35 0] 0 1
# MCd: both strips on its ring (vss), its gate up to the x line
ntie [strip $xmcd 2 0] $xmcd 2
ntie [strip $xmcd 2 1] [expr {$xmcd + [ring_w 2 1]}] 2
vwire m1 [finger $xmcd 2 0] [expr {$yn - 0.625}] [expr {$ymid + 0.13}] 0.31

# x: MNd's drain up on metal2, into the line through a via right of en's gate line (as the first
# buffer's enb); MPd's drain, at the far end of its finger, down on metal2 onto the line
set xnd [strip 0 0.35 1]
via1 $xnd $yns
vwire m2 $xnd [expr {$yns - 0.16}] $ymid 0.26
hwire m2 $ymid [expr {$xnd - 0.13}] [expr {$xen + 0.76}] 0.26
via1 [expr {$xen + 0.6}] $ymid h h
set xpd [strip 0 8 1]
via1 $xpd $yps
vwire m2 $xpd $ymid [expr {$yps + 0.16}] 0.26
via1 $xpd $ymid h h
hwire m1 $ymid [expr {$xen + 0.44}] [expr {[xc 1] + 0.155}] 0.26

# --- the five columns: rings centred on xc(k), each device one finger at the schematic's W ---
foreach k {0 1 2 3 4} n {mns1 mns2 mnf mn1 mn2} wn {0.84 0.84 0.42 1 1} p {mps1 mps2 mpf mp1 mp2} wp {2 2 0.42 3 3} {
    set x0 [expr {[xc $k] - 0.89}]
    nmos $n $x0 $wn 0.35
    pmos $p $x0 $wp 0.35
    gateline [xc $k]
    set wnof($k) $wn
    set wpof($k) $wp
}
# sources on the rows' supplies: MNs1, MN1, MN2 (vss); MPs1, MP1, MP2 (vdd)
foreach k {0 3 4} {
    ntie [expr {[xc $k] - 0.32}] [expr {[xc $k] - 0.89}] $wnof($k)
    ptie [expr {[xc $k] - 0.32}] [expr {[xc $k] - 0.89}] $wpof($k)
}
# drains joined on metal2 over the right strips: y (MNs2, MPs2), enb (MN1, MP1), ena (MN2, MP2); then
# y and enb onto the line into the next gate lines, each through a via right of its own gate line
foreach k {1 3 4} {
    set x [expr {[xc $k] + 0.32}]
    via1 $x $yns
    via1 $x $yps
    vwire m2 $x [expr {$yns - 0.16}] [expr {$yps + 0.16}] 0.26
}
foreach k {1 3} last {3 4} {
    set x [expr {[xc $k] + 0.6}]
    via1 $x $ymid h h
    hwire m1 $ymid [expr {$x - 0.16}] [expr {[xc $last] + 0.155}] 0.26
}
# n: MNs1's drain, MNs2's source, MNf's source on metal3 over the NMOS row; p: the same over the PMOS
# row (MPs1, MPs2, MPf)
foreach x [list [expr {[xc 0] + 0.32}] [expr {[xc 1] - 0.32}] [expr {[xc 2] - 0.32}]] {
    stack $x $yns
}
hwire m3 $yns [expr {[xc 0] + 0.32 - 0.17}] [expr {[xc 2] - 0.32 + 0.17}] 0.34
foreach x [list [expr {[xc 0] + 0.32}] [expr {[xc 1] - 0.32}] [expr {[xc 2] + 0.32}]] {
    stack $x $yps
}
hwire m3 $yps [expr {[xc 0] + 0.32 - 0.17}] [expr {[xc 2] + 0.32 + 0.17}] 0.34

# --- supplies: the rings of each row joined by bars (vss at ynbar, vdd at ypbar) in every gap ---
set ynbar [expr {$yn - 0.84}]
set ypbar [expr {$yp + 0.865}]
set nrings [list 0 [ring_w 0.35 1] $xmcd [expr {$xmcd + [ring_w 2 1]}]]
set prings [list 0 [ring_w 8 1]]
foreach k {0 1 2 3 4} {
    lappend nrings [expr {[xc $k] - 0.89}] [expr {[xc $k] + 0.89}]
    lappend prings [expr {[xc $k] - 0.89}] [expr {[xc $k] + 0.89}]
}
foreach {a b} [lrange $nrings 1 end-1] { hwire m1 $ynbar $a $b 0.26 }
foreach {a b} [lrange $prings 1 end-1] { hwire m1 $ypbar $a $b 0.26 }
# MNf's drain (vdd, its right strip) and MPf's (vss, its left strip): along their row on metal2 to
# the gap beside the column, across to the other row's bar
set xg [expr {[xc 2] + $pitch / 2}]
via1 [expr {[xc 2] + 0.32}] $yns
hwire m2 $yns [expr {[xc 2] + 0.19}] [expr {$xg + 0.13}] 0.26
vwire m2 $xg [expr {$yns - 0.13}] [expr {$ypbar + 0.16}] 0.26
via1 $xg $ypbar h h
set xg [expr {[xc 2] - $pitch / 2}]
via1 [expr {[xc 2] - 0.32}] $yps
hwire m2 $yps [expr {$xg - 0.13}] [expr {[xc 2] - 0.19}] 0.26
vwire m2 $xg [expr {$ynbar - 0.16}] [expr {$yps + 0.13}] 0.26
via1 $xg $ynbar h h

# one n-well under every PMOS
set hp [ring_h 3 pfet_01v8]
rect nwell -0.265 [expr {$yp - 0.265}] [expr {[xc 4] + 0.89 + 0.265}] [expr {$yp + $hp + 0.265}]

# --- labels: inner nets, then the ports in the schematic's order ---
tag x metal1 [expr {[xc 0] - 0.1}] [expr {$ymid - 0.13}] [expr {[xc 0] + 0.1}] [expr {$ymid + 0.13}]
tag y metal1 [expr {[xc 2] - 0.1}] [expr {$ymid - 0.13}] [expr {[xc 2] + 0.1}] [expr {$ymid + 0.13}]
tag n metal3 [expr {[xc 1] - 0.1}] [expr {$yns - 0.17}] [expr {[xc 1] + 0.1}] [expr {$yns + 0.17}]
tag p metal3 [expr {[xc 1] - 0.1}] [expr {$yps - 0.17}] [expr {[xc 1] + 0.1}] [expr {$yps + 0.17}]
set xj [expr {[xc 0] - $pitch / 2}]
ports [list \
    vdd metal1 [expr {$xj - 0.1}] [expr {$ypbar - 0.13}] [expr {$xj + 0.1}] [expr {$ypbar + 0.13}] \
    vss metal1 [expr {$xj - 0.1}] [expr {$ynbar - 0.13}] [expr {$xj + 0.1}] [expr {$ynbar + 0.13}] \
    en metal1 [expr {$xen - 0.1}] [expr {$ymid - 0.13}] [expr {$xen + 0.1}] [expr {$ymid + 0.13}] \
    ena metal1 [expr {[xc 4] + 0.22}] [expr {$yns - 0.1}] [expr {[xc 4] + 0.42}] [expr {$yns + 0.1}] \
    enb metal1 [expr {[xc 4] - $pitch / 2 - 0.1}] [expr {$ymid - 0.13}] [expr {[xc 4] - $pitch / 2 + 0.1}] [expr {$ymid + 0.13}]]

# --- check and write ---
check_and_write
