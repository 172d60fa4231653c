# bowti_enbuf: the enable buffer, drawn with the kit's device generators and hand-placed wires.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, MN1's guard ring at the origin):
#   two columns, one an inverter: MN1 and MP1 (en to enb) on the left, MN2 and MP2 (enb to ena) on
#   the right; the NMOS row below, the PMOS row above in one n-well, gate contacts facing each other
#   across the gap. Each gate is one metal1 line from pad to pad; the drains join on metal2 over the
#   right strips; the sources are the left strips, bridged to their own tap ring, and the two rings
#   of a row are joined by a bar (vss below, vdd above). enb crosses the gap on metal1 into MP2's
#   and MN2's gate line.

source [file join [file dirname [info script]] lib paint.tcl]
begin bowti_enbuf

# --- devices: one finger each at the schematic's W; rings 1.78 wide, 2.26 (nfet) and 4.31 (pfet) high ---
# column k's centre line xc(k); the NMOS centre at yn, the PMOS centre at yp. The rows stand 4.47
# apart so the enb wire clears both rings' side metal in the gap.
set pitch 2.6
set yn 1.13
set yp 5.6
proc xc {k} { return [expr {0.89 + $::pitch * $k}] }
foreach k {0 1} n {1 2} {
    set x0 [expr {[xc $k] - 0.89}]
    device mn$n $x0 0 nfet_01v8 w 1 l 0.35 nf 1 topc 1 botc 0 guard 1 viagl 100 viagr 100
    device mp$n $x0 [expr {$yp - 2.155}] pfet_01v8 w 3 l 0.35 nf 1 topc 0 botc 1 guard 1 viagl 100 viagr 100
}

# strips (0.23 wide at xc -+ 0.32): NMOS yn-0.655..yn+0.345, PMOS yp-1.32..yp+1.68; gate pads 0.31 wide,
# the NMOS's at yn+0.505..0.735, the PMOS's at yp-1.755..-1.525
set ndrain [expr {$yn - 0.155}]
set pdrain [expr {$yp + 0.18}]
set ymid 2.85
foreach k {0 1} {
    set x [xc $k]
    # sources: the left strips bridged to the ring's left side
    rect m1 [expr {$x - 1.005}] [expr {$yn - 0.655}] [expr {$x - 0.205}] [expr {$yn + 0.345}]
    rect m1 [expr {$x - 1.005}] [expr {$yp - 1.32}] [expr {$x - 0.205}] [expr {$yp + 1.68}]
    # the gate line from pad to pad, as wide as the pads (each pad alone is under met1.6's area)
    rect m1 [expr {$x - 0.155}] [expr {$yn + 0.505}] [expr {$x + 0.155}] [expr {$yp - 1.525}]
    # drains: the right strips joined on metal2
    via1 [expr {$x + 0.32}] $ndrain
    via1 [expr {$x + 0.32}] $pdrain
    vwire m2 [expr {$x + 0.32}] [expr {$ndrain - 0.16}] [expr {$pdrain + 0.16}] 0.26
}

# enb: from MN1's and MP1's drains across the gap into the second column's gate line
set xv [expr {[xc 0] + 0.6}]
via1 $xv $ymid h h
hwire m1 $ymid $xv [expr {[xc 1] + 0.155}] 0.26

# supplies: the two rings of each row joined between the columns
rect m1 [expr {[xc 0] + 0.775}] [expr {$yn - 0.115}] [expr {[xc 1] - 0.775}] [expr {$yn + 0.115}]
rect m1 [expr {[xc 0] + 0.775}] [expr {$yp - 0.115}] [expr {[xc 1] - 0.775}] [expr {$yp + 0.115}]

# one n-well under both PMOS
rect nwell [expr {[xc 0] - 1.155}] [expr {$yp - 2.42}] [expr {[xc 1] + 1.155}] [expr {$yp + 2.42}]

# --- ports, in the schematic's order ---
set xj [expr {([xc 0] + [xc 1]) / 2}]
ports [list \
    vdd metal1 [expr {$xj - 0.1}] [expr {$yp - 0.115}] [expr {$xj + 0.1}] [expr {$yp + 0.115}] \
    vss metal1 [expr {$xj - 0.1}] [expr {$yn - 0.115}] [expr {$xj + 0.1}] [expr {$yn + 0.115}] \
    en metal1 [expr {[xc 0] - 0.155}] [expr {$ymid - 0.13}] [expr {[xc 0] + 0.155}] [expr {$ymid + 0.13}] \
    ena metal2 [expr {[xc 1] + 0.19}] [expr {$ymid - 0.13}] [expr {[xc 1] + 0.45}] [expr {$ymid + 0.13}] \
    enb metal1 [expr {$xj - 0.1}] [expr {$ymid - 0.13}] [expr {$xj + 0.1}] [expr {$ymid + 0.13}]]

# --- check and write ---
check_and_write
