# bowti: the top cell. Places the eight drawn leaves (build/mag, made first by `make layout`) and joins
# their pins by hand-placed paths and via stacks, as spice/bowti.spice connects them.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, the macro's lower left corner at the origin; 198.3 x 157.0):
#   bowti_settle along the top, turned over so that its PMOS row (on vdd) faces the mirror, whose gate
#   line gp leaves its array at the top: gp runs straight up into bowti_settle's track over the array's
#   top dummy row and a metal3 plate on vdd, and no vss metal crosses gp or the filter chain.
#   bowti_outmir on the right under it, its outputs on the right edge; beside it a gap of metal3
#   columns takes the code selects up from bowti_inbuf, which sits under the mirror's empty lower
#   strip at the bottom edge with its inputs on that edge. bowti_casbias under the mirror's left half,
#   turned half round: its pins face the channel, and its NMOS row, not its n-well, lies under the
#   filter chain's deep n-well (n-well to deep n-well 4.5 um).
#   Left of a channel of metal3 columns: bowti_widlar under bowti_settle, bowti_corr under it, and
#   at the bottom bowti_ztc (turned a quarter, counter-clockwise) and bowti_enbuf, whose en is on the
#   bottom edge too.
#   The leaves use metal1 to metal3; the top runs the channel's nets up metal3 columns and across on
#   metal4 (over leaves), and the supplies on metal5: vss from a strap along the bottom edge and vdd
#   from one along the top, each with a column down (or up) to every leaf's supply line.
#   fast (the bypass gates' line, at the mirror's foot) climbs the channel into bowti_settle: the
#   mirror holds gp's exit at its top and fast at its bottom, so one of them runs round it.
#   bowti_settle's restart delay (its last devices, at its far end) reaches DW past the other
#   leaves' left edge: everything is drawn with the other leaves where they were, then moved right by
#   DW, and the supply straps laid over the whole width.

source [file join [file dirname [info script]] lib paint.tcl]
begin bowti

# --- microns to internal units and rectangles (mag/lib/paint.tcl); placing, via stacks, paths ---

# a leaf with its origin at (x, y), in an orientation of Magic's (0, 90 and 270 turn clockwise and
# counter-clockwise, 180 half a turn, h mirrors left and right), and a point of a leaf in the top's
# coordinates
proc place {cell inst x y {orient 0}} {
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orient child 0 0 parent [u $x] [u $y]
    }
    identify $inst
    set ::origin($inst) [list $x $y $orient]
}
proc at {inst x y} {
    lassign $::origin($inst) x0 y0 orient
    switch -- $orient {
        90 { return [list [expr {$x0 + $y}] [expr {$y0 - $x}]] }
        180 { return [list [expr {$x0 - $x}] [expr {$y0 - $y}]] }
        270 { return [list [expr {$x0 - $y}] [expr {$y0 + $x}]] }
        h { return [list [expr {$x0 - $x}] [expr {$y0 + $y}]] }
        default { return [list [expr {$x0 + $x}] [expr {$y0 + $y}]] }
    }
}
proc ax {inst x y} { return [lindex [at $inst $x $y] 0] }
proc ay {inst x y} { return [lindex [at $inst $x $y] 1] }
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
# a channel column at x: a metal3 column from y1 to y2 (metal4 reaches it through a via3 at each end)
proc column {x y1 y2} {
    m3 $x $y1 $x $y2
    stack $x $y1 3 4
    stack $x $y2 3 4
}
# from a channel column at x across on metal4 to a leaf's pin (leaf, point, metal of the pin)
# a net from a metal4 landing on one leaf down (or up) to y, across to the channel column at xc, up
# the column to yc and across to a landing on another leaf; labelled at its foot
proc channel_net {net src sx sy sa y xc yc dst dx dy da} {
    pin $src $sx $sy $sa 4
    lassign [at $src $sx $sy] x1 y1
    m4 $x1 $y1 $x1 $y $xc $y
    column $xc $y $yc
    lassign [at $dst $dx $dy] x3 y3
    m4 $xc $yc $x3 $yc $x3 $y3
    pin $dst $dx $dy $da 4
    name $net metal4 $x1 $y
}

proc tap {x inst px py a} {
    lassign [at $inst $px $py] gx gy
    stack $x $gy 3 4
    m4 $x $gy $gx $gy
    stack $gx $gy $a 4
}
# a metal5 column of vss up from the bottom strap (or of vdd down from the top one) at x to the
# furthest of the leaf points given (leaf, x, y, metal of the point ...), a stack on each
proc vss_column {x args} {
    set top 2.4
    foreach {inst px py a} $args {
        set gy [ay $inst $px $py]
        stack $x $gy $a 5
        set top [expr {max($top, $gy)}]
    }
    rect m5 [expr {$x - 0.8}] 1.0 [expr {$x + 0.8}] $top
}
proc vdd_column {x args} {
    set bot [expr {$::H - 2.4}]
    foreach {inst px py a} $args {
        set gy [ay $inst $px $py]
        stack $x $gy $a 5
        set bot [expr {min($bot, $gy)}]
    }
    rect m5 [expr {$x - 0.8}] $bot [expr {$x + 0.8}] [expr {$::H - 1.0}]
}

# --- placement ---
# W: the macro's width before the move right by DW (bowti_settle's restart delay, 21.05 um past its
# old end, on the left); the top edge H
set W 177.065
set DW 21.25
set H 157.0
place bowti_settle xset 176.8 [expr {$H - 9.575}] 180
place bowti_outmir xout 93.03 82.915
place bowti_widlar xwid 3.8 85.975
place bowti_corr xcor 2.265 17.825
place bowti_ztc xztc 46.075 0.715 270
place bowti_enbuf xbuf 52.0 4.025
place bowti_casbias xcas 127.765 26.365 180
place bowti_inbuf xin 129.665 3.2
# the channel's metal3 columns between the left leaves and the mirror (x), vcp's column beside it,
# and the levels of the jogs into bowti_settle (y, under its bottom edge at yset)
set xv1 79.3
set xiref 80.3
set xvbp 81.3
set xenb 82.3
set xhold 83.3
set xena 84.3
set xfast 86.6
set xvcp 76.0
set yset [ay xset 0 16.275]
set yhold [expr {$yset - 1.85}]
set yfast [expr {$yset - 0.65}]
set yena [expr {$yset + 0.55}]

# --- gp: the mirror's gate column up over its top dummy row into bowti_settle's track, over a metal3
# plate on vdd 25 um wide (Magic's fringe to the substrate reaches 8 um beside an edge), tied to the
# vdd column down to the mirror's top line ---
pin xout 37.6 40.3 3 4
lassign [at xout 37.6 40.3] x1 y1
set y2 [ay xout 0 44.3]
lassign [at xset 55.6 9.7] x3 y3
m4 $x1 $y1 $x1 $y2 $x3 $y2 $x3 $y3
pin xset 55.6 9.7 3 4
rect m3 [expr {$x3 - 8}] [ay xout 0 41.2] [expr {$x1 + 8}] $yset
name gp metal4 $x1 $y2

# --- fast: from the foot of the bypass gates' line under the mirror's filter chain and up the
# channel's right column into bowti_settle (158 um; its neighbours 2 um off or more) ---
channel_net fast xout 22.215 -32.515 1 [ay xout 0 -38.0] $xfast $yfast xset 113.1 1.3 3

# --- holdi: the input buffer's first output up beside bowti_casbias, left in the gap over it and up
# the channel to bowti_settle's hold input ---
channel_net holdi xin 4.14 -0.3 2 [expr {[ay xout 0 -38.685] - 0.8}] $xhold $yhold xset 164.8 7.6 3

# --- iref: the mirror's diode column, bowti_corr's sink, bowti_settle's track (the column runs into it) ---
lassign [at xcor 70.5 35.26] x1 y1
m3 $xiref $y1 $xiref [ay xset 0 10.4]
tap $xiref xcor 70.5 35.26 2
pin xout -1.7 23.2 3 4
lassign [at xout -1.7 23.2] x2 y2
stack $xiref $y2 3 4
m4 $xiref $y2 $x2 $y2
name iref metal3 $xiref [expr {$y2 + 2}]

# --- ena: the enable buffer up the channel to the mirror, bowti_widlar, bowti_corr, bowti_casbias and
# over to bowti_settle's track ---
lassign [at xbuf 20.26 -0.3] x1 y1
pin xbuf 20.26 -0.3 2 4
m4 $x1 $y1 $xena $y1
column $xena $y1 $yena
pin xout -2.4 10.4 3 4
lassign [at xout -2.4 10.4] x2 y2
stack $xena $y2 3 4
m4 $xena $y2 $x2 $y2
tap $xena xwid 38.81 23.62 2
tap $xena xcor 53.95 21.76 2
tap $xena xcas 27.8 1.795 2
lassign [at xset 79.8 9.0] x3 y3
m4 $xena $yena $x3 $yena $x3 $y3
pin xset 79.8 9.0 3 4
name ena metal3 $xena [expr {$y1 + 2}]

# --- enb: the enable buffer up the channel to bowti_widlar, bowti_corr, bowti_casbias, bowti_ztc and
# bowti_settle's track; the mirror's column from that track ---
lassign [at xbuf 18.16 1.0] x1 y1
pin xbuf 18.16 1.0 2 4
m4 $x1 $y1 $xenb $y1
set y2 [ay xset 0 11.4]
column $xenb $y1 $y2
lassign [at xset 95.0 6.9] x3 y3
m4 $xenb $y2 $xenb $y3
stack $xenb $y3 3 4
tap $xenb xwid 45.71 22.375 2
tap $xenb xcor 62.65 1.75 2
tap $xenb xcas 37.6 12.0 3
lassign [at xztc 15.45 5.625] x2 y2
set y3 12.0
stack $xenb $y3 3 4
m4 $xenb $y3 $x2 $y3 $x2 $y2
pin xztc 15.45 5.625 2 4 h
lassign [at xout 77.95 42.0] x1 y1
set y2 [ay xout 0 47.2]
rect m3 [expr {$x1 - 0.17}] $y1 [expr {$x1 + 0.17}] [expr {$y2 + 0.33}]
stack $x1 $y2 3 4
lassign [at xset 25.3 6.9] x3 y3
m4 $x1 $y2 $x3 $y2 $x3 $y3
pin xset 25.3 6.9 3 4
name enb metal3 $xenb [expr {$y1 + 2}]

# --- vcp: the mirror's line at its top left, across the channel, down a metal3 column between it and
# the left leaves to bowti_widlar, bowti_corr and bowti_casbias, and along under bowti_corr to bowti_ztc ---
pin xout -4.7 42.495 2 4
lassign [at xout -4.7 42.495] x1 y1
m4 $x1 $y1 $xvcp $y1
lassign [at xztc 11.76 13.795] x3 y3
set y2 16.9
stack $xvcp $y1 3 4
m3 $xvcp $y1 $xvcp $y2 $x3 $y2 $x3 $y3
pin xztc 11.76 13.795 1 3
tap $xvcp xwid 35.615 26.295 2
tap $xvcp xcor 73.98 24.055 2
lassign [at xcas 27.3 -5.0] x3 y3
stack $xvcp $y3 3 4
m4 $xvcp $y3 $x3 $y3
stack $x3 $y3 3 4
name vcp metal3 $xvcp [expr {$y1 - 2}]
# on to bowti_settle's restart delay source over the mirror's top left: from the mirror's pin up
# metal3 under the channel's jogs to bowti_settle's PMOS row, then metal4 left and up onto its
# vcp track (clear of holdi's and fast's jogs, which switch in a mode change)
set yv [ay xset 0 14.0]
lassign [at xset 105.5 3.4] x3 y3
m3 $x1 $y1 $x1 $yv
stack $x1 $yv 3 4
m4 $x1 $yv $x3 $yv $x3 $y3
pin xset 105.5 3.4 3 4

# --- vg: bowti_widlar's loop line over bowti_corr (its gate line) down to bowti_ztc's gate line ---
pin xwid 64.22 20.65 2 4
lassign [at xwid 64.22 20.65] x1 y1
lassign [at xcor 57.8 10.75] x2 y2
lassign [at xztc 14.4 4.0] x3 y3
set xg 52.0
m4 $x1 $y1 $xg $y1 $xg $y3 $x3 $y3
m4 $xg $y2 $x2 $y2
pin xcor 57.8 10.75 2 4
pin xztc 14.4 4.0 2 4
name vg metal4 $xg $y2

# --- vbp: bowti_widlar's line across to the channel and down to bowti_casbias; its top line out to
# the left edge and down to bowti_ztc ---
lassign [at xwid 25.25 30.0] x1 y1
pin xwid 25.25 30.0 2 4
m4 $x1 $y1 $xvbp $y1
lassign [at xcas 35.8 20.6] x2 y2
column $xvbp $y2 $y1
m4 $xvbp $y2 $x2 $y2
stack $x2 $y2 3 4
lassign [at xwid 5.0 41.8] x1 y1
lassign [at xztc 4.15 44.795] x2 y2
pin xwid 5.0 41.8 2 4
m4 $x1 $y1 1.3 $y1 1.3 $y2 $x2 $y2
pin xztc 4.15 44.795 1 4
name vbp metal4 1.3 60

# --- v1: bowti_widlar's v1 column to its v1w line (MNw's gate joins v1 here) and down to bowti_corr's
# gate line; bowti_widlar's v1 line across to the channel and down to bowti_casbias ---
pin xwid 9.6 -4.95 3 4
lassign [at xwid 9.6 -4.95] x1 y1
lassign [at xwid 24.0 -4.95] x2 y2
m4 $x1 $y1 $x2 $y2
pin xwid 24.0 -4.95 2 4
lassign [at xcor 11.135 0.51] x3 y3
m4 $x1 $y1 $x1 $y3
pin xcor 11.135 0.51 1 4
lassign [at xwid 41.05 21.6] x1 y1
lassign [at xcas 39.0 17.25] x2 y2
column $xv1 $y2 $y1
m4 $xv1 $y1 $x1 $y1
pin xwid 41.05 21.6 2 4
m4 $xv1 $y2 $x2 $y2
pin xcas 39.0 17.25 2 4
name v1 metal4 $x3 [expr {$y3 + 20}]

# --- sel0_0 .. sel3_1: from the input buffer up into the mirror's empty lower strip, a staircase to
# the right; block 0's straight up to its pins, the others up metal3 columns right of the mirror ---
set sels {sel0_0 sel0_1 sel1_0 sel1_1 sel2_0 sel2_1 sel3_0 sel3_1}
set pins {{76.65 -24.0} {77.3 -22.8} {76.65 -5.5} {77.3 -4.3} {76.65 13.0} {77.3 14.3} {76.65 31.5} {77.3 32.8}}
set R [ax xout 78.135 0]
foreach j {1 2 3 4 5 6 7 8} net $sels p $pins {
    pin xin [expr {4.14 + 5.21 * $j}] -0.3 2 4
    lassign [at xin [expr {4.14 + 5.21 * $j}] -0.3] x1 y1
    set yl [ay xout 0 [expr {-27.2 - 0.8 * $j}]]
    lassign [at xout {*}$p] xp yp
    if {$j <= 2} {
        m4 $x1 $y1 $x1 $yl $xp $yl
        path m4 0.3 $xp $yl $xp $yp
        stack $xp $yp 3 4
        name $net metal4 $xp $yl
    } else {
        set xc [expr {$R + 0.7 + 0.8 * ($j - 3)}]
        m4 $x1 $y1 $x1 $yl $xc $yl
        stack $xc $yl 3 4
        m3 $xc $yl $xc $yp
        stack $xc $yp 3 4
        m4 $xc $yp $xp $yp
        stack $xp $yp 3 4
        name $net metal3 $xc [expr {$yl + 2}]
    }
}

# --- iout0..iout3: each output line out to the right edge on metal4, 8.7 um, over the sel columns ---
foreach k {0 1 2 3} y {-14.025 4.475 22.975 41.475} {
    pin xout 75.3 $y 2 4
    lassign [at xout 75.3 $y] x1 y1
    m4 $x1 $y1 [expr {$W - 0.2}] $y1
}

# --- inputs: en, hold and the codes straight down to the bottom edge ---
set inputs {}
pin xbuf 3.0 1.315 1 4
lappend inputs en {*}[at xbuf 3.0 1.315]
foreach k {0 1 2 3 4 5 6 7 8} net {hold code0[0] code0[1] code1[0] code1[1] code2[0] code2[1] code3[0] code3[1]} {
    pin xin [expr {1.05 + 5.21 * $k}] 1.315 1 4
    lappend inputs $net {*}[at xin [expr {1.05 + 5.21 * $k}] 1.315]
}
foreach {net x1 y1} $inputs {
    m4 $x1 $y1 $x1 0.2
    set xpin($net) $x1
}

# --- supplies: vss on a metal5 strap along the bottom edge and vdd on one along the top (laid after
# the move, at the end); from each a column (up or down) to the leaves' supply lines. No vss metal over gp or the filter chain, no supply
# over the outputs ---
# vss: bowti_ztc's line; bowti_widlar's line and bowti_settle's pad; bowti_enbuf's and bowti_corr's
# rings; bowti_casbias's ring; bowti_inbuf's ring and the mirror's bottom line (just under its filter
# chain's well, never over it)
vss_column 48.425 xztc 2.085 -2.35 2
vss_column 36.5 xwid 32.7 -17.5 2 xset 140.3 5.5 3
vss_column 58.3 xbuf 6.3 -0.84 1 xcor 56.035 0.0 1
vss_column 87.265 xcas 40.5 13.6 1
vss_column 137.9 xin 8.235 -0.84 1 xout 44.87 -38.5 3
# vdd: bowti_settle's pad, bowti_widlar's line, bowti_corr's ring and bowti_enbuf's, bowti_ztc's line,
# bowti_casbias's line, bowti_inbuf's first ring, the mirror's top line (its metal3 pad is part of
# gp's plate)
vdd_column 29.6 xset 147.2 4.8 3
vdd_column 20.0 xwid 16.2 16.8 2
vdd_column 62.45 xcor 60.185 24.57 1 xbuf 10.45 3.735 1
vdd_column 41.875 xztc 6.0 4.2 2
vdd_column 125.0 xcas 2.765 1.5 2
vdd_column 132.365 xin 2.7 1.665 1
vdd_column 136.73 xout 43.7 41.175 2

# --- ports, in the .subckt order of spice/bowti.spice ---
set n 0
foreach {net layer x y} [list vdd metal5 100 [expr {$H - 1.3}] vss metal5 100 1.3] {
    name $net $layer $x $y
    port make [incr n]
}
foreach net {en hold code0[0] code0[1] code1[0] code1[1] code2[0] code2[1] code3[0] code3[1]} {
    name $net metal4 $xpin($net) 0.1
    port make [incr n]
}
foreach k {0 1 2 3} y {-14.025 4.475 22.975 41.475} {
    name iout$k metal4 [expr {$W - 0.1}] [ay xout 0 $y]
    port make [incr n]
}

# --- everything right by DW; then the supply straps over the new width ---
box values [u -30] [u -5] [u [expr {$W + 5}]] [u [expr {$H + 5}]]
select area
move e [u $DW]
select clear
set W [expr {$W + $DW}]
rect m5 0 0.2 $W 2.4
rect m5 0 [expr {$H - 2.4}] $W [expr {$H - 0.2}]

# --- check and write: the leaves and their devices are read only here (the top writes only itself) ---
select top cell
expand
foreach cell [cellname list allcells] {
    if {$cell ne "bowti"} { cellname writeable $cell false }
}
check_and_write
