# bowti_inbuf: the input buffers for hold and the eight code bits, drawn with the kit's device
# generators and hand-placed wires.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, the NMOS rings' tops on y = 0, the PMOS rings' bottoms on y = yp):
#   nine identical buffers side by side, in the schematic's order (hold, code0_0 .. code3_1), each
#   two columns as the first enable buffer's: the first inverter (MNa under MPa, the long PMOS) on
#   the input's gate line, the second (MNb under MPb) on the inner net's. The NMOS row below, gate
#   contacts on top; the PMOS row above in one n-well, gate contacts below. Between the rows a
#   buffer's one metal1 line takes the first inverter's drains (each up or down on metal2) into the
#   second gate line; the output is the second column's drains, joined on metal2. The rings of a row
#   are joined by metal1 bars: vss below, vdd above.

source [file join [file dirname [info script]] lib paint.tcl]
begin bowti_inbuf

# --- rows and pitches ---
# The gap between the rows (0.8) holds one metal1 line at ymid, 0.3 clear of every ring's side metal
# (the enable buffer's 1.185 was more than needed). The strip vias sit inside the 0.42 strips (yns, yps).
set yn 0.0
set yp 0.8
set ymid 0.4
set yns -0.995
set yps [expr {$yp + 1.045}]
# rings 0.5 apart (0.4 broke diff/tap.3 between the tap rings): MPa's ring (2.43, L 1) sets the first
# column's width
set gap 0.5
set wa [ring_w 1 1]
set wb [ring_w 0.35 1]
set dab [expr {$wa / 2 + $gap + $wb / 2}]
set pitch [expr {$wa + $wb + 2 * $gap}]

# one finger each at the schematic's W: NMOS rings' tops on yn, PMOS rings' bottoms on yp
proc nmos {name xc w l} { device $name [expr {$xc - [ring_w $l 1] / 2}] [expr {$::yn - [ring_h $w nfet_01v8]}] nfet_01v8 w $w l $l nf 1 topc 1 botc 0 guard 1 viagl 100 viagr 100 }
proc pmos {name xc w l} { device $name [expr {$xc - [ring_w $l 1] / 2}] $::yp pfet_01v8 w $w l $l nf 1 topc 0 botc 1 guard 1 viagl 100 viagr 100 }
# a source strip at xs tied to the ring's side at xr
proc ntie {xs xr w} { rect m1 [expr {min($xs, $xr) - 0.115}] [expr {$::yn - 0.785 - $w}] [expr {max($xs, $xr) + 0.115}] [expr {$::yn - 0.785}] }
proc ptie {xs xr w} { rect m1 [expr {min($xs, $xr) - 0.115}] [expr {$::yp + 0.835}] [expr {max($xs, $xr) + 0.115}] [expr {$::yp + 0.835 + $w}] }
# a column's gate line from the NMOS pad to the PMOS pad, as wide as the L 0.35 pads (each alone is
# under met1.6's area)
proc gateline {x} { rect m1 [expr {$x - 0.155}] [expr {$::yn - 0.625}] [expr {$x + 0.155}] [expr {$::yp + 0.63}] }

# --- the nine buffers ---
set inputs {hold code0_0 code0_1 code1_0 code1_1 code2_0 code2_1 code3_0 code3_1}
set outputs {holdi sel0_0 sel0_1 sel1_0 sel1_1 sel2_0 sel2_1 sel3_0 sel3_1}
set k 0
foreach in $inputs out $outputs {
    set xa [expr {$wa / 2 + $pitch * $k}]
    set xb [expr {$xa + $dab}]
    set xin($in) $xa
    set xout($out) $xb
    # first inverter: MNa 0.42/0.35 under MPa 0.42/1 (strips at -+0.32 and -+0.645 from the line)
    nmos mna_$in $xa 0.42 0.35
    pmos mpa_$in $xa 0.42 1
    gateline $xa
    ntie [expr {$xa - 0.32}] [expr {$xa - $wb / 2}] 0.42
    ptie [expr {$xa - 0.645}] [expr {$xa - $wa / 2}] 0.42
    # its drains: each on metal2 to a short metal2 bar at ymid, a via onto the line to MNb's and MPb's
    # gates (0.33 clear of the input's gate line)
    via1 [expr {$xa + 0.32}] $yns
    vwire m2 [expr {$xa + 0.32}] [expr {$yns - 0.16}] $ymid 0.26
    via1 [expr {$xa + 0.645}] $yps
    vwire m2 [expr {$xa + 0.645}] $ymid [expr {$yps + 0.16}] 0.26
    hwire m2 $ymid [expr {$xa + 0.19}] [expr {$xa + 0.805}] 0.26
    via1 [expr {$xa + 0.645}] $ymid h h
    hwire m1 $ymid [expr {$xa + 0.485}] [expr {$xb + 0.155}] 0.26
    # second inverter: MNb 0.42/0.35 under MPb 0.84/0.35, drains joined on metal2 over the right strips
    nmos mnb_$in $xb 0.42 0.35
    pmos mpb_$in $xb 0.84 0.35
    gateline $xb
    ntie [expr {$xb - 0.32}] [expr {$xb - $wb / 2}] 0.42
    ptie [expr {$xb - 0.32}] [expr {$xb - $wb / 2}] 0.84
    via1 [expr {$xb + 0.32}] $yns
    via1 [expr {$xb + 0.32}] $yps
    vwire m2 [expr {$xb + 0.32}] [expr {$yns - 0.16}] [expr {$yps + 0.16}] 0.26
    tag ${in}_b metal1 [expr {$xb - 1.0}] [expr {$ymid - 0.13}] [expr {$xb - 0.8}] [expr {$ymid + 0.13}]
    incr k
}
set xend [expr {$pitch * $k - $gap}]

# --- supplies: the rings of each row joined by bars in every gap (vss at ynbar, vdd at ypbar) ---
set ynbar [expr {$yn - 0.84}]
set ypbar [expr {$yp + 0.865}]
foreach in $inputs {
    set xa $xin($in)
    set xb [expr {$xa + $dab}]
    hwire m1 $ynbar [expr {$xa + $wb / 2}] [expr {$xb - $wb / 2}] 0.26
    hwire m1 $ypbar [expr {$xa + $wa / 2}] [expr {$xb - $wb / 2}] 0.26
    if {$in ne [lindex $inputs end]} {
        hwire m1 $ynbar [expr {$xb + $wb / 2}] [expr {$xa + $pitch - $wb / 2}] 0.26
        hwire m1 $ypbar [expr {$xb + $wb / 2}] [expr {$xa + $pitch - $wa / 2}] 0.26
    }
}

# one n-well under every PMOS
rect nwell -0.265 [expr {$yp - 0.265}] [expr {$xend + 0.265}] [expr {$yp + [ring_h 0.84 pfet_01v8] + 0.265}]

# --- ports in the schematic's order: the supplies on the first bars, each input on its gate line,
# each output on its drain via's metal1 ---
set xs [expr {$xin(hold) + $dab / 2}]
set list [list \
    vdd metal1 [expr {$xs - 0.1}] [expr {$ypbar - 0.13}] [expr {$xs + 0.1}] [expr {$ypbar + 0.13}] \
    vss metal1 [expr {$xs - 0.1}] [expr {$ynbar - 0.13}] [expr {$xs + 0.1}] [expr {$ynbar + 0.13}]]
foreach in $inputs {
    lappend list $in metal1 [expr {$xin($in) - 0.1}] [expr {$ymid - 0.13}] [expr {$xin($in) + 0.1}] [expr {$ymid + 0.13}]
}
foreach out $outputs {
    lappend list $out metal1 [expr {$xout($out) + 0.22}] [expr {$yns - 0.1}] [expr {$xout($out) + 0.42}] [expr {$yns + 0.1}]
}
ports $list

# --- check and write ---
check_and_write
