# bowti_settle: the bypass hold logic, drawn with the kit's device generators and hand-placed wires.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, the NMOS rings' tops on y = 0):
#   the NMOS row below, gate contacts on top: the window's sinks dummy | MNd MNh MNl | dummy (one
#   orientation), then MNfl, the hysteresis legs, the sleep pull-downs, the lag, and the logic in
#   signal order; MPct (a PMOS whose n-well is held at vss) sits in this row in a well of its own.
#   The PMOS row above in one n-well, gate contacts below: dummy | MPd MPh MPl | dummy, then MPlag,
#   the sleep pull-ups and the logic.
#   Between the rows a channel of metal3 tracks, one per net. Each source or drain strip goes to its
#   track on a metal2 stub; each gate leaves its pad on metal1, jogs into the gap right of its ring
#   and goes to its track on metal2. A strip on its own row's supply is bridged to the ring instead,
#   and the rings of a row are joined by metal1 bars across the gaps.

# start from nothing: a cell left from an earlier run would be loaded and painted over
file delete -force bowti_settle.mag
load bowti_settle
catch {cellname delete (UNNAMED)}
units internal

# --- helpers: microns to internal units (5 nm), rectangles and vias ---
source [file join [file dirname [info script]] lib paint.tcl]
# a kit device with its guard ring's lower-left corner at (x, y)
proc device {name x y type args} {
    box values [u $x] [u $y] [u $x] [u $y]
    eval magic::gencell sky130::sky130_fd_pr__$type $name $args
}

# --- devices: name, kind, W, L, left strip, gate, right strip (widths as the schematic's units) ---
# "-" is the row's own supply: the strip (or gate) is tied to the ring, and nothing goes to a track.
set nrow {
    mnhs  nfet 0.42 0.5  - fastb hx
    mnhx  nfet 0.42 12   hi nd hx
    dn0   nfet 3    6    - - -
    mnd   nfet 3    6    - nd nd
    mnh   nfet 3.38 6    - nd hi
    mnl   nfet 2.41 6    - nd lo
    dn1   nfet 3    6    - - -
    mnlx  nfet 0.42 12   lo nd lx
    mnls  nfet 0.42 0.5  - fast lx
    mnhz  nfet 0.42 0.5  - enb hi
    mnn1  nfet 0.42 0.5  - hi inw
    mnil  nfet 0.42 0.5  - lo lob
    mnn2  nfet 0.42 0.5  - lob inw
    mnn3  nfet 0.42 0.5  - enb inw
    mniw  nfet 0.42 0.5  - inw outw
    mnfi  nfet 0.42 0.5  - fast fastb
    mnf   nfet 0.42 0.5  fl schb fast
    mnfl  nfet 0.42 6    - nd fl
    mndz  nfet 0.42 0.5  - enb nd
    mnsi  nfet 0.42 0.5  - sch schb
    mnsf  nfet 0.42 0.5  sn sch vdd
    mns2  nfet 0.42 0.5  sn tim sch
    mns1  nfet 0.42 0.5  - tim sn
    mntd  nfet 1    0.15 - outw tim
    mpct  pfet 8    8    - tim -
    mnlag nfet 0.42 16   iref ena ird
}
set prow {
    mpn1  pfet 0.84 0.5  - hi n1
    mpil  pfet 0.42 0.5  - lo lob
    dp0   pfet 3    5    - - -
    mpd   pfet 3    5    - ird nd
    mph   pfet 3    5    - gp hi
    mpl   pfet 3    5    - gp lo
    dp1   pfet 3    5    - - -
    mplz  pfet 0.42 0.5  - ena lo
    mpn2  pfet 0.84 0.5  n1 lob n2
    mpn3  pfet 0.84 0.5  n2 enb inw
    mpiw  pfet 0.42 0.5  - inw outw
    mpfi  pfet 0.42 0.5  - fast fastb
    mpf   pfet 0.84 0.5  - schb fast
    mpsi  pfet 0.42 0.5  - sch schb
    mpsf  pfet 0.42 0.5  sp sch vss
    mps2  pfet 0.42 0.5  sp tim sch
    mps1  pfet 0.42 0.5  - tim sp
    mpts  pfet 0.42 0.5  tp outw tim
    mpt   pfet 1.5  10   - iref tp
    mprz  pfet 0.42 0.5  - ena ird
    mplag pfet 3    5    - ird -
}
# the channel's metal3 tracks, bottom to top, 0.7 apart
set nets {vss hi ena lo enb nd fl hx lx fastb iref fast gp ird lob inw outw tim sn sch schb sp tp n2 n1 vdd}
set gap 0.9
set gapwell 1.5
set pitch 0.7
set yn 0.0
set yt0 [expr {$yn + 1.3}]
set yp [expr {$yt0 + $pitch * ([llength $nets] - 1) + 1.3}]
set k 0
foreach net $nets { set track($net) [expr {$yt0 + $pitch * $k}]; incr k }

# every point where a net meets the channel: x of each metal2 stub, per net
proc reach {net x} { lappend ::reach($net) $x }

# one row: devices left to right from x = 0; side n (NMOS row, rings' tops on yn, gates up) or
# p (PMOS row, rings' bottoms on yp, gates down); a PMOS in the NMOS row gets a well gap each side.
# The PMOS row's stubs come down into the channel from above, the NMOS row's go up: a PMOS device
# moves right by steps of 0.1 until none of its stubs meets an NMOS stub that reaches as high.
proc clash {xs ys} {
    foreach x $xs y $ys {
        foreach {xn yt} $::nstubs {
            if {abs($x - $xn) < 0.45 && $yt + 0.5 > $y} { return 1 }
        }
    }
    return 0
}
proc row {list side} {
    set x 0.0
    set prev ""
    foreach {name kind w l left gate right} $list {
        set width [expr {1.43 + $l}]
        set inwell [expr {$side eq "n" && $kind eq "pfet"}]
        if {$kind eq "nfet"} { set h [expr {$w + 1.26}] } else { set h [expr {$w + 1.31}] }
        if {$side eq "n"} {
            set y0 [expr {$::yn - $h}]
            set contacts {topc 1 botc 0}
            # strips span ytop - w - (0.785 nfet, 0.835 pfet) .. ytop - (same)
            set off [expr {$kind eq "nfet" ? 0.785 : 0.835}]
            set s1 [expr {$::yn - $w - $off}]
            set s2 [expr {$::yn - $off}]
            set ypad [expr {$::yn - 0.5}]
            set yjog [expr {$::yn + 0.6}]
            set ybar [expr {$::yn - 0.5}]
        } else {
            set y0 $::yp
            set contacts {topc 0 botc 1}
            set s1 [expr {$::yp + 0.835}]
            set s2 [expr {$::yp + 0.835 + $w}]
            set ypad [expr {$::yp + 0.5}]
            set yjog [expr {$::yp - 0.6}]
            set ybar [expr {$::yp + 0.5}]
        }
        set gnext [expr {$inwell ? $::gapwell : $::gap}]
        if {$prev ne ""} {
            set g [expr {($inwell || $prev) ? $::gapwell : $::gap}]
        } else {
            set g 0.0
        }
        if {$side eq "p"} {
            # stubs at x + dx each, reaching down to their tracks; the first ring also takes vdd's tie
            while 1 {
                set xs {}
                set ys {}
                foreach net [list $left $right $gate] dx [list 0.57 [expr {0.86 + $l}] [expr {$width + $gnext / 2}]] {
                    if {$net ne "-"} {
                        lappend xs [expr {$x + $g + $dx}]
                        lappend ys $::track($net)
                    }
                }
                if {$prev eq ""} {
                    lappend xs [expr {$x + $g}]
                    lappend ys $::track(vdd)
                }
                if {![clash $xs $ys]} { break }
                set g [expr {$g + 0.1}]
            }
        }
        if {$prev ne ""} {
            # join the rings: a metal1 bar across the gap, inside every ring's side metal
            rect m1 [expr {$x - 0.115}] [expr {$ybar - 0.115}] [expr {$x + $g + 0.115}] [expr {$ybar + 0.115}]
        } else {
            set ::first($side) [expr {$x + $g}]
        }
        set x [expr {$x + $g}]
        set prev $inwell
        eval device $name $x $y0 ${kind}_01v8 w $w l $l nf 1 $contacts guard 1 viagl 100 viagr 100
        set xl [expr {$x + 0.57}]
        set xr [expr {$x + 0.86 + $l}]
        set ym [expr {($s1 + $s2) / 2}]
        # strips: to the ring (the row's supply) or a via and a metal2 stub to the net's track
        foreach net [list $left $right] xs [list $xl $xr] xring [list $x [expr {$x + $width}]] {
            if {$net eq "-"} {
                rect m1 [expr {min($xs, $xring) - 0.115}] $s1 [expr {max($xs, $xring) + 0.115}] $s2
            } else {
                via1 $xs $ym v v
                vwire m2 $xs $ym $::track($net) 0.28
                via2 $xs $::track($net) v
                reach $net $xs
                if {$side eq "n"} { lappend ::nstubs $xs $::track($net) }
            }
        }
        # gate: from the pad's middle to a jog beyond the channel-side ring, into the gap on the right
        set xpad [expr {$x + 0.715 + $l / 2}]
        if {$gate eq "-"} {
            # a dummy: the pad to the ring's left side
            set yp1 [expr {$side eq "n" ? $::yn - 0.625 : $::yp + 0.4}]
            rect m1 [expr {$x - 0.115}] $yp1 [expr {$xpad + 0.115}] [expr {$yp1 + 0.23}]
        } else {
            set xg [expr {$x + $width + $gnext / 2}]
            vwire m1 $xpad $ypad $yjog 0.23
            hwire m1 $yjog [expr {$xpad - 0.115}] [expr {$xg + 0.16}] 0.26
            via1 $xg $yjog h v
            vwire m2 $xg $yjog $::track($gate) 0.28
            via2 $xg $::track($gate) v
            reach $gate $xg
            if {$side eq "n"} { lappend ::nstubs $xg $::track($gate) }
        }
        set x [expr {$x + $width}]
    }
    return [list $::first($side) $x]
}
# the supply ties (first ring of each row) are stubs too: vss from the NMOS row, vdd from the PMOS row
set nstubs [list 0 $track(vss)]
lassign [row $nrow n] xn0 xnend
lassign [row $prow p] xp0 xpend

# the supplies' tracks: from the first ring of each row (vss from the NMOS row, vdd from the PMOS row)
via1 $xn0 [expr {$yn - 0.45}] v v
vwire m2 $xn0 [expr {$yn - 0.45}] $track(vss) 0.28
via2 $xn0 $track(vss) v
reach vss $xn0
via1 $xp0 [expr {$yp + 0.45}] v v
vwire m2 $xp0 [expr {$yp + 0.45}] $track(vdd) 0.28
via2 $xp0 $track(vdd) v
reach vdd $xp0

# the tracks: each from its first stub to its last
foreach net $nets {
    set xs [lsort -real $reach($net)]
    hwire m3 $track($net) [expr {[lindex $xs 0] - 0.17}] [expr {[lindex $xs end] + 0.17}] 0.34
}

# one n-well under the PMOS row (MPct has its own, from its generator, held at vss)
set hmax 0
foreach {name kind w l left gate right} $prow { set hmax [expr {max($hmax, $w + 1.31)}] }
rect nwell [expr {$xp0 - 0.265}] [expr {$yp - 0.265}] [expr {$xpend + 0.265}] [expr {$yp + $hmax + 0.265}]

# --- labels: ports in the schematic's order, then every inner net, each on its track ---
proc tracklabel {net} {
    set x [expr {[lindex [lsort -real $::reach($net)] 0] - 0.17}]
    box values [u $x] [u [expr {$::track($net) - 0.17}]] [u [expr {$x + 0.34}]] [u [expr {$::track($net) + 0.17}]]
    label $net c metal3
}
set ports {vdd vss iref gp ena enb fast}
set n 0
foreach net $ports {
    tracklabel $net
    port make [incr n]
}
foreach net $nets { if {$net ni $ports} { tracklabel $net } }

# --- check and write ---
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "DRC errors: $errors"
if {$errors > 0} { foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] ([lindex $boxes 0])" } }
writeall force
quit -noprompt
