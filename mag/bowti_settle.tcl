# bowti_settle: the bypass hold logic, drawn with the kit's device generators and hand-placed wires.
# Run from build/mag: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#
# Floor plan (um, the NMOS rings' tops on y = 0):
#   the NMOS row below, gate contacts on top, in signal order so each slow net stays short: the lag
#   (MNlag), the hi side (MNhx, MNhz, MNn1), the window's sinks dummy | MNh MNd MNl | dummy (one
#   orientation), the lo side (MNil, MNlx), MNfl, the fast driver (MNfh in series under MNf), the
#   logic, the timer, the Schmitt trigger, the hold timer (MNthd, MNthz, MPcs, its two inverters),
#   and at the right end the restart delay's clear MNtez, its inverter's MNe1 and its capacitors
#   MNce and MPce; MPct, MPcs and MPce (PMOS whose n-wells are held at vss) sit in this row, each in
#   a well of its own. The PMOS row above in one n-well, gate contacts below, each group over its NMOS
#   partners ("to" starts a group no left of an NMOS device): MPt, the lag's MPrz and MPlag, the
#   NOR's series devices, dummy | MPh MPd MPl | dummy, the lo side, the restart delay's source MPte
#   (0.42/20, in the gap over MNlx and MNfl, its gate on vcp next to the mirror's vcp pin in the
#   top), the driver (MPf, MPfh), the timer, the Schmitt trigger, the hold timer (MPth, MPtsh, the
#   inverters), then MPe1. The restart delay's devices beyond the hold timer make the leaf 21.05 um
#   longer than the other leaves' extent in the top (mag/bowti.tcl widens the macro by that).
#   Between the rows a channel of metal3 tracks; nets that do not meet share a track end to end, and
#   the slow nets (hi, lo, fast, tim, ird, nd, tsh) have no neighbour beside them over their length.
#   Each source or drain strip goes to its track on a metal2 stub; each gate leaves its pad on metal1,
#   jogs into the gap right of its ring and goes to its track on metal2. A strip on its own row's
#   supply is bridged to the ring instead, and the rings of a row are joined by metal1 bars.
#   The hold timer sits near the right end, where the tracks are free: tsh (slow) follows tim on the
#   bottom track, and iref reaches MPth on a top track of its own. te (slow) has the track over the
#   bottom one, empty elsewhere; edb runs beyond vss's tie, vcp beside sch's left end. MPt stays on the left: moved
#   beside MPth (tp short, iref on tp's track) it saved 52 um2 but the leaf bench's bypass opened
#   75 ns later at tt (2.23 us against 2.15; 1.97 on the schematic).

source [file join [file dirname [info script]] lib paint.tcl]
begin bowti_settle

# --- devices: name, kind, W, L, left strip, gate, right strip (widths as the schematic's units) ---
# "-" is the row's own supply: the strip (or gate) is tied to the ring, and nothing goes to a track.
set nrow {
    mnlag nfet 0.42 16   iref ena ird
    mnhs  nfet 0.42 0.5  - fastb hx
    mnhx  nfet 0.42 12   hx nd hi
    mnhz  nfet 0.42 0.5  - enb hi
    mnn1  nfet 0.42 0.5  - hi inw
    dn0   nfet 3    6    - - -
    mnh   nfet 3.38 6    - nd hi
    mnd   nfet 3    6    - nd nd
    mnl   nfet 2.41 6    - nd lo
    dn1   nfet 3    6    - - -
    mnil  nfet 0.42 0.5  - lo lob
    mnlx  nfet 0.42 12   lo nd lx
    mnfl  nfet 0.42 6    - nd fl
    mndz  nfet 0.42 0.5  - enb nd
    mnls  nfet 0.42 0.5  - fast lx
    mnfh  nfet 0.42 0.5  fl hd fm
    mnf   nfet 0.42 0.5  fm schb fast
    mnfi  nfet 0.42 0.5  - fast fastb
    mnn2  nfet 0.42 0.5  - lob inw
    mnn3  nfet 0.42 0.5  - enb inw
    mniw  nfet 0.42 0.5  - inw outw
    mntd  nfet 1    0.15 - outw tim
    mns1  nfet 0.42 0.5  - tim sn
    mns2  nfet 0.42 0.5  sn tim sch
    mpct  pfet 8    8    - tim -
    mnsf  nfet 0.42 0.5  sn sch vdd
    mnsi  nfet 0.42 0.5  - sch schb
    mnthd nfet 1    0.15 - hold tsh
    mnthz nfet 0.42 0.5  - edb tsh
    mpcs  pfet 4.5  4    - tsh -
    mnq1  nfet 0.42 0.5  - tsh tshb
    mnq2  nfet 0.42 0.5  - tshb hd
    mntez nfet 2    0.15 - enb te
    mne1  nfet 8    0.5  - te edb
    mnce  nfet 8    9.4  - te -
    mpce  pfet 8    3.1  - te -
}
set prow {
    mpt   pfet 2.5  10   - iref tp
    mprz  pfet 0.42 0.5  - ena ird
    mplag pfet 3    5    - ird -
    to    mnhx - - - - -
    mpn3  pfet 0.84 0.5  inw enb n2
    mpn2  pfet 0.84 0.5  n2 lob n1
    mpn1  pfet 0.84 0.5  n1 hi -
    to    dn0 - - - - -
    dp0   pfet 3    5    - - -
    mph   pfet 3    5    - gp hi
    mpd   pfet 3    5    - ird nd
    mpl   pfet 3    5    - gp lo
    dp1   pfet 3    5    - - -
    mplz  pfet 0.42 0.5  - ena lo
    mpil  pfet 0.42 0.5  - lo lob
    mpte  pfet 0.42 20   - vcp te
    to    mnls - - - - -
    mpf   pfet 0.84 0.5  - schb fast
    mpfh  pfet 0.84 0.5  - hd fast
    mpfi  pfet 0.42 0.5  - fast fastb
    mpiw  pfet 0.42 0.5  - inw outw
    to    mntd - - - - -
    mpts  pfet 0.42 0.5  tp outw tim
    mps1  pfet 0.42 0.5  - tim sp
    mps2  pfet 0.42 0.5  sp tim sch
    mpsf  pfet 0.42 0.5  sp sch vss
    mpsi  pfet 0.42 0.5  - sch schb
    to    mnthd - - - - -
    mpth  pfet 1.5  10   - iref tq
    mptsh pfet 0.42 0.5  tq hold tsh
    mpq1  pfet 0.42 0.5  - tsh tshb
    mpq2  pfet 0.42 0.5  - tshb hd
    mpe1  pfet 0.42 0.5  - te edb
}
# the channel's metal3 tracks, bottom to top, 0.7 apart; nets on one track lie end to end. The
# slow nets come first, each with an empty track or a net that does not overlap it on either side;
# iref, which runs from MNlag on the left to MPth on the right, has the top track
set tracks {
    {hi lo fast tim hx n2 tsh}
    {te}
    {ird schb}
    {sch outw vcp}
    {nd sn n1}
    {fm vdd sp}
    {tp vss edb}
    {inw tq}
    {enb}
    {fastb hold}
    {lob tshb}
    {ena lx hd}
    {gp fl}
    {iref}
}
set gap 0.9
set gapwell 1.5
set pitch 0.7
set yn 0.0
set yt0 [expr {$yn + 1.3}]
set yp [expr {$yt0 + $pitch * ([llength $tracks] - 1) + 1.3}]
set nets {}
set k 0
foreach t $tracks {
    foreach net $t { set track($net) [expr {$yt0 + $pitch * $k}]; lappend nets $net }
    incr k
}

# every point where a net meets the channel: x of each metal2 stub, per net; and the first via's
# metal1 pad of each net, where a port's label goes
proc reach {net x} { lappend ::reach($net) $x }
proc pad {net x y} { if {![info exists ::pad($net)]} { set ::pad($net) [list $x $y] } }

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
    set xend 0.0
    set xbar 0.0
    set prev ""
    foreach {name kind w l left gate right} $list {
        # "to DEVICE": start the next device no left of that device of the NMOS row
        if {$name eq "to"} { set x [expr {max($x, $::pos($kind) - $::gap)}]; set xbar $xend; continue }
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
            # stubs at x + dx each, reaching down to their tracks; one ring also takes vdd's tie
            while 1 {
                set xs {}
                set ys {}
                foreach net [list $left $right $gate] dx [list 0.57 [expr {0.86 + $l}] [expr {$width + $gnext / 2}]] {
                    if {$net ne "-"} {
                        lappend xs [expr {$x + $g + $dx}]
                        lappend ys $::track($net)
                    }
                }
                if {$name eq $::tie(vdd)} {
                    lappend xs [expr {$x + $g}]
                    lappend ys $::track(vdd)
                }
                if {![clash $xs $ys]} { break }
                set g [expr {$g + 0.1}]
            }
        }
        if {$prev ne ""} {
            # join the rings: a metal1 bar across the gap, inside every ring's side metal
            rect m1 [expr {$xbar - 0.115}] [expr {$ybar - 0.115}] [expr {$x + $g + 0.115}] [expr {$ybar + 0.115}]
        } else {
            set ::first($side) [expr {$x + $g}]
        }
        set x [expr {$x + $g}]
        set ::pos($name) $x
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
                pad $net $xs $ym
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
            pad $gate $xg $yjog
            vwire m2 $xg $yjog $::track($gate) 0.28
            via2 $xg $::track($gate) v
            reach $gate $xg
            if {$side eq "n"} { lappend ::nstubs $xg $::track($gate) }
        }
        set x [expr {$x + $width}]
        set xend $x
        set xbar $x
    }
    return [list $::first($side) $x]
}
# the supplies reach the channel once each, where the other row needs them: vss from the left side
# of one NMOS ring (below MPsf), vdd from the left side of one PMOS ring (above MNsf); the ties are
# stubs like the others, the NMOS one placed before the PMOS row
array set tie {vss mpct vdd mpsi}
set nstubs {}
lassign [row $nrow n] xn0 xnend
lappend nstubs $pos($tie(vss)) $track(vss)
lassign [row $prow p] xp0 xpend
set xt $pos($tie(vss))
via1 $xt [expr {$yn - 0.45}] v v
pad vss $xt [expr {$yn - 0.45}]
vwire m2 $xt [expr {$yn - 0.45}] $track(vss) 0.28
via2 $xt $track(vss) v
reach vss $xt
set xt $pos($tie(vdd))
via1 $xt [expr {$yp + 0.45}] v v
pad vdd $xt [expr {$yp + 0.45}]
vwire m2 $xt [expr {$yp + 0.45}] $track(vdd) 0.28
via2 $xt $track(vdd) v
reach vdd $xt

# the tracks: each from its first stub to its last
foreach net $nets {
    set xs [lsort -real $reach($net)]
    # a net with one stub gets a track of metal3's least area (0.24 um2 at 0.34 wide)
    hwire m3 $track($net) [expr {[lindex $xs 0] - 0.17}] [expr {max([lindex $xs end] + 0.17, [lindex $xs 0] + 0.55)}] 0.34
    set span($net) [list [lindex $xs 0] [lindex $xs end]]
}
# nets that share a track must lie at least 1.2 apart, or they would short
foreach t $tracks {
    set spans [lsort -real -index 0 [lmap net $t {set span($net)}]]
    foreach a [lrange $spans 0 end-1] b [lrange $spans 1 end] {
        if {[lindex $b 0] - [lindex $a 1] < 1.2} { puts "DRC errors: tracks $t overlap"; quit -noprompt }
    }
}

# one n-well under the PMOS row (MPct has its own, from its generator, held at vss)
set hmax 0
foreach {name kind w l left gate right} $prow { if {$name eq "to"} continue; set hmax [expr {max($hmax, $w + 1.31)}] }
rect nwell [expr {$xp0 - 0.265}] [expr {$yp - 0.265}] [expr {$xpend + 0.265}] [expr {$yp + $hmax + 0.265}]

# --- labels: ports in the schematic's order, each on its first via's metal1 pad, then every inner
# net on its track ---
set ports {vdd vss iref gp ena enb fast hold vcp}
set list {}
foreach net $ports {
    lassign $pad($net) x y
    lappend list $net metal1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
ports $list
foreach net $nets {
    if {$net in $ports} continue
    set x [expr {[lindex [lsort -real $reach($net)] 0] - 0.17}]
    tag $net metal3 $x [expr {$track($net) - 0.17}] [expr {$x + 0.34}] [expr {$track($net) + 0.17}]
}

# --- check and write ---
check_and_write
