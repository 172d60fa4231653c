# bowti: the top cell. Places the seven drawn leaves (build/mag, made first by `make layout`) and
# joins their pins by hand-placed paths and via stacks, as spice/bowti.spice connects them.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, bowti_outmir's origin at the origin):
#   bowti_settle under the mirror, bowti_enbuf in the free corner below the mirror's left half;
#   above the mirror bowti_widlar (left) and bowti_corr (right), bowti_ztc and bowti_casbias on
#   bowti_corr. The leaves use metal1 to metal3; the top adds metal3 columns and metal4 lines for
#   the signals (a net changes layer where it crosses another), and metal5 for the supplies: vss
#   from a strap on the left, vdd from one on the right, a branch to each leaf's supply line.
#   gp runs from the mirror to bowti_settle on metal4 over a metal3 plate on vdd, and no vss metal
#   crosses gp or the filter chain. Pins: en and iout0..iout3 on the left edge, vss and vdd on the
#   straps.

source [file join [file dirname [info script]] lib paint.tcl]
begin bowti

# --- microns to internal units and rectangles (mag/lib/paint.tcl); placing, via stacks, paths ---

# a leaf with its origin at (x, y), and a point of a leaf in the top's coordinates
proc place {cell inst x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $inst
    set ::origin($inst) [list $x $y]
}
proc at {inst x y} {
    lassign $::origin($inst) x0 y0
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}
# a via stack at (x, y) from metal a up to metal b (1..5), with a pad on each metal between;
# pads are 0.37 x 0.32 on metal2 and 0.38 x 0.66 on metal3 (dir v, or turned with dir h)
proc stack {x y a b {dir v}} {
    if {$a <= 1 && $b >= 2} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    if {$a <= 2 && $b >= 3} {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    if {$a <= 2 && $b >= 2} {
        rect m2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    }
    if {$a <= 2 && $b >= 3} {
        if {$dir eq "v"} { set hx 0.19; set hy 0.33 } else { set hx 0.33; set hy 0.19 }
        rect m3 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    }
    if {$a <= 3 && $b >= 4} {
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    if {$b >= 5} {
        rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
        rect m4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
        rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    }
}
# a stack on a leaf's pin: leaf, point in the leaf, metal of the pin, metal reached
proc pin {inst x y a b {dir v}} {
    lassign [at $inst $x $y] gx gy
    stack $gx $gy $a $b $dir
}
# a Manhattan path through the points x1 y1 x2 y2 ..., w wide, each segment run on by w/2
proc path {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}
proc m3 {args} { eval path m3 0.4 $args }
proc m4 {args} { eval path m4 0.4 $args }
# a label on a net's top metal at (x, y)
proc name {net layer x y} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c $layer
}

# --- placement ---
place bowti_outmir xout 0 0
place bowti_settle xset 0 -54
place bowti_enbuf xbuf 20 -20
place bowti_widlar xwid 0.5 65
place bowti_corr xcor 79.5 43
place bowti_ztc xztc 80 83.5
place bowti_casbias xcas 98.5 107.5

# --- signals ---
# en: the pin on the left edge, on metal2 to the buffer's gate line (its via stands left of the line,
# which lies 0.06 um from the drains' metal2, on a metal1 bridge)
pin xbuf 0.6 2.85 1 2
rect m1 20.44 -17.31 21.045 -16.99
path m2 0.32 20.6 -17.15 -0.5 -17.15
name en metal2 -0.3 -17.15

# ena: the buffer's output down a metal3 column into bowti_settle's track; across on metal4, up a
# metal3 column to the mirror's line and on metal4 over the mirror's vss ring to bowti_widlar; from
# it a metal3 line over the gap and a metal3 column on the right to bowti_corr and bowti_casbias
pin xbuf 3.81 5.6 2 4
m3 23.81 -14.4 23.81 -45.0
m4 23.81 -14.4 50 -14.4
stack 50 -14.4 3 4
m3 50 -14.4 50 34.0
pin xout 50 34.0 2 4
m4 50 34.0 50 88.62 39.31 88.62
pin xwid 38.81 23.62 2 4
stack 50 41.4 3 4
m3 50 41.4 129.5 41.4 129.5 109.3
stack 129.5 64.76 3 4
m4 129.5 64.76 133.0 64.76
pin xcor 53.5 21.76 2 4
stack 129.5 109.3 3 4
m4 129.5 109.3 126.3 109.3
pin xcas 27.8 1.8 2 4
name ena metal3 70 41.4

# enb: the buffer's output on metal4 down into bowti_settle's track, up a metal3 column to the
# mirror's line and on metal4 over the mirror's vss ring to a metal3 line over the gap; from it up to
# bowti_widlar, right to bowti_corr, and up a column (metal4 across ena's line, then metal3) to
# bowti_ztc and bowti_casbias
pin xbuf 1.21 1.1 2 4
m4 21.21 -18.9 21.21 -21.5 30 -21.5 30 -47.1
pin xset 30 6.9 3 4
stack 30 -21.5 3 4
m3 30 -21.5 30 38.17
pin xout 30 38.17 2 4
m4 30 38.17 30 40.6
stack 30 40.6 3 4
m3 30 40.6 156.0 40.6
stack 46.21 40.6 3 4
m4 46.21 40.6 46.21 87.375
pin xwid 45.71 22.375 2 4
stack 156.0 40.6 3 4
m4 156.0 40.6 156.0 47.0
# (bowti_corr's enb stub lies under its vnd column: run on to the right on metal2)
rect m2 154.06 46.84 156.185 47.16
pin xcor 76.5 4.0 2 4
stack 97 40.6 3 4
m4 97 40.6 97 42.3
stack 97 42.3 3 4
m3 97 42.3 97 100
stack 97 89.125 3 4
m4 97 89.125 95.15 89.125
pin xztc 15.15 5.625 2 4
stack 97 100 3 4
m4 97 100 119.6 100
pin xcas 21.1 -7.5 3 4
name enb metal3 70 40.6

# iref: the mirror's diode line on metal4 to bowti_settle's track on the left; the diode's metal3
# line on metal4 round the right to bowti_corr's sink
pin xout 52 -1.0 2 4
m4 52 -1.0 6 -1.0 6 -52.7
pin xset 6 1.3 3 4
pin xout 103.6 -3.5 3 4
m4 103.6 -3.5 145.7 -3.5 145.7 51.0
pin xcor 66.2 8.0 2 4
name iref metal4 120 -3.5

# fast: bowti_settle's driver to the foot of the bypass gates' line, on metal4 under the mirror
pin xout 100.1 -32.51 1 4
m4 100.1 -32.51 100.1 -37.4 113.3 -37.4 113.3 -52.7
pin xset 113.3 1.3 3 4
name fast metal4 110 -37.4

# gp: the mirror's output gate line straight down to bowti_settle's track on metal4, over a metal3
# plate on vdd 16 um wide (Magic's fringe to the substrate reaches 8 um beside an edge), tapped to
# the vdd branch below the mirror
pin xout 62 0.515 2 4
m4 62 0.515 62 -44.3
pin xset 62 9.7 3 4
rect m3 54 -43.7 70 -2.6
stack 66 -41.0 3 5
name gp metal4 62 -20

# vcp: the mirror's cascode gate line up on metal4 to bowti_widlar's, on to a metal4 line over the
# top, down to bowti_ztc's, bowti_casbias's and bowti_corr's
pin xout 36.16 30.8 2 4
pin xwid 35.66 26.295 2 4
m4 36.16 30.8 36.16 95.0 151.8 95.0
m4 91.77 95.0 91.77 97.3
pin xztc 11.77 13.8 1 4 h
pin xcas 26.5 -12.5 3 4
m4 151.8 95.0 151.8 67.055
pin xcor 72.3 24.055 2 4
name vcp metal4 60 95.0

# vg: bowti_widlar's loop line, bowti_ztc's and bowti_corr's gate lines on one metal4 line over the
# gap above bowti_corr
pin xwid 64.22 19.0 2 4
m4 64.72 84.0 64.72 79.5 139.5 79.5 139.5 53.75
m4 91.77 79.5 91.77 85.65
pin xztc 11.77 2.15 2 4
pin xcor 60 10.75 2 4
name vg metal4 110 79.5

# v1: bowti_widlar's v1 column to its v1w line (MNw's gate joins v1 here), the line's other end on
# to bowti_corr's v1 line, and a metal3 column from it up to bowti_casbias
pin xwid 9.6 -4.95 3 4
m4 10.1 60.05 25 60.05
pin xwid 24.5 -4.95 2 4
pin xwid 66.5 -4.95 2 4
m4 67 60.05 90 60.05 90 43.51
pin xcor 10.5 0.51 1 4 h
pin xcor 34.2 0.51 1 3 h
m3 113.7 43.51 113.7 91.25
pin xcas 15.2 -16.25 2 3
name v1 metal4 80 60.05

# vbp: bowti_widlar's vbp line up on metal4 and across the top to bowti_ztc and bowti_casbias
pin xwid 19.5 22.8 2 4
m4 20 87.8 20 125 117.8 125
pin xcas 19.3 17.5 3 4
m4 84.4 125 84.4 128.3
pin xztc 4.4 44.8 1 4 h
name vbp metal4 60 125

# iout0..iout3: the output lines out to the left edge on metal4
foreach k {0 1 2 3} x {13.8 24.38 34.96 45.54} {
    set y [expr {20 + 2 * $k}]
    pin xout $x $y 3 4
    m4 $x $y -0.5 $y
}

# --- supplies: vss on metal5 from a strap on the left, vdd from a strap on the right ---
set xss 2.0
set xdd 162.0
rect m5 [expr {$xss - 1.5}] -49.3 [expr {$xss + 1.5}] 83.8
rect m5 [expr {$xdd - 1.5}] -41.8 [expr {$xdd + 1.5}] 112.6
# vss: bowti_settle's track
pin xset 137.5 5.5 3 5
rect m5 $xss -49.3 138.3 -47.7
# vss: the enable buffer's NMOS ring, out to the left on metal1
rect m1 16.5 -19.0 20.115 -18.74
stack 17.0 -18.87 1 5
rect m5 $xss -19.67 17.8 -18.07
# vss: the mirror's metal3 ring, bowti_widlar's vss line and bowti_corr's ring on one branch
pin xout 15 39.2 3 5
pin xwid 4.0 -17.5 2 5
pin xcor 60 0 1 5
rect m5 $xss 38.4 140.3 48.3
# vss: bowti_ztc's and bowti_casbias's vss lines
pin xztc 3.0 -2.35 2 5
pin xcas 3.0 -24.5 2 5
rect m5 $xss 80.4 102.3 83.8
# vdd: bowti_settle's track, up on metal4 to a branch that also taps gp's plate
pin xset 145 4.8 3 4
m4 145 -49.2 145 -41.0
stack 145 -41.0 4 5
rect m5 65.2 -41.8 $xdd -40.2
# vdd: the enable buffer's PMOS ring, out to the left and up a metal3 column to the mirror's vdd line
rect m1 18.3 -14.515 20.115 -14.285
stack 18.5 -14.4 1 3
m3 18.5 -14.4 18.5 7.6
pin xout 18.5 7.6 2 3
# vdd: the mirror's vdd line beside its filter capacitor
pin xout 140 9.5 2 5
rect m5 139.2 8.7 $xdd 10.3
# vdd: bowti_corr's ring
pin xcor 62.32 24.57 1 5 h
rect m5 141.0 66.77 $xdd 68.37
# vdd: bowti_ztc's vdd line
pin xztc 2.0 4.2 2 5
rect m5 81.2 86.9 $xdd 88.5
# vdd: bowti_widlar's (up on metal4) and bowti_casbias's vdd lines
pin xwid 4.0 16.8 2 4
m4 4.5 81.8 4.5 110.5
stack 4.5 110.5 4 5
pin xcas 3.0 1.5 2 5
rect m5 3.7 108.2 $xdd 112.6

# --- ports, in the .subckt order of spice/bowti.spice, and the probed nets ---
set n 0
foreach {net layer x y} [list vdd metal5 $xdd 50 vss metal5 $xss 0 en metal2 -0.3 -17.15 \
    iout0 metal4 -0.3 20 iout1 metal4 -0.3 22 iout2 metal4 -0.3 24 iout3 metal4 -0.3 26] {
    name $net $layer $x $y
    port make [incr n]
}

# --- check and write: the leaves and their devices are read only here (the top writes only itself) ---
select top cell
expand
foreach cell [cellname list allcells] {
    if {$cell ne "bowti"} { cellname writeable $cell false }
}
check_and_write
