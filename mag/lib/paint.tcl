# Helpers shared by the layout scripts: the cell's start, the kit's device generator, microns to
# Magic's internal units (5 nm), rectangles, wires and the two via stacks, each drawn directly (the
# kit's via helpers paint nothing under `units microns`); the geometry of single-finger rows; and
# the closing DRC and write. Sourced by every mag/bowti*.tcl.

# start CELL from nothing (a cell left from an earlier run would be loaded and painted over), in
# internal units: the generator's guard ring collapses under `units microns`
proc begin {cell} {
    file delete -force $cell.mag
    load $cell
    catch {cellname delete (UNNAMED)}
    units internal
}
# a kit device with its guard ring's lower-left corner at (x, y)
proc device {name x y type args} {
    box values [u $x] [u $y] [u $x] [u $y]
    eval magic::gencell sky130::sky130_fd_pr__$type $name $args
}
# a net name on a piece of metal
proc tag {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
}
# the cell's ports, each a name, a layer and a box, numbered in the schematic's .subckt order
proc ports {list} {
    set n 0
    foreach {name layer x1 y1 x2 y2} $list {
        tag $name $layer $x1 $y1 $x2 $y2
        port make [incr n]
    }
}
# a device of a row: gate contacts on top, metal1 on the ring's left and right sides
proc rowdevice {name x y type w l nf} {
    device $name $x $y $type w $w l $l nf $nf topc 1 botc 0 guard 1 viagl 100 viagr 100
}

proc u {x} { return [expr {int(round($x * 200))}] }
proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# via1 at (x, y): 0.26 cut area; m1 and m2 each 0.03 longer in the direction given (h or v)
proc via1 {x y {m1dir v} {m2dir h}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$m1dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    if {$m2dir eq "v"} {
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}
# via2 at (x, y): 0.28 cut area, m2 0.045 longer each way along m2dir, m3 0.025 all round
proc via2 {x y {m2dir h}} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    if {$m2dir eq "v"} {
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    } else {
        rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    }
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}
# horizontal and vertical wires of a given width, centred on a line
proc hwire {layer y x1 x2 {w 0.32}} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc vwire {layer x y1 y2 {w 0.32}} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }

# --- single-finger rows (a ring a device): contacts, gate heights and ring sizes ---
# via1 on a gate contact: metal1 over the whole contact, at least 0.32 wide
proc gvia {x y half} {
    if {$half < 0.16} { set half 0.16 }
    rect m1 [expr {$x - $half}] [expr {$y - 0.13}] [expr {$x + $half}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
# from a device's ring corner x0: strip s, finger f's centre, the gate contact's height over y0 and
# the ring's width
proc strip {x0 l s} { return [expr {$x0 + 0.57 + ($l + 0.29) * $s}] }
proc finger {x0 l f} { return [expr {$x0 + 0.57 + ($l + 0.29) * ($f + 0.5)}] }
proc gate_y {y0 w type} { return [expr {$y0 + 0.475 + $w + ($type eq "pfet_01v8" ? 0.32 : 0.275)}] }
proc ring_w {l nf} { return [expr {1.14 + ($l + 0.29) * $nf}] }
proc ring_h {w type} { return [expr {$w + ($type eq "pfet_01v8" ? 1.31 : 1.26)}] }
# a strip joined to the ring side beside it in metal1 (a source on the body's net)
proc strip_to_ring {xs xr y0 w} {
    set x1 [expr {min($xs, $xr) - 0.115}]
    set x2 [expr {max($xs, $xr) + 0.115}]
    rect m1 $x1 [expr {$y0 + 0.475}] $x2 [expr {$y0 + 0.475 + $w}]
}

# Magic's full DRC on the top cell, its count printed for the Makefile to check, then every cell
# written (the generated device cells too) and Magic closed
proc check_and_write {} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "DRC errors: $errors"
    if {$errors > 0} { foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] ([lindex $boxes 0])" } }
    writeall force
    quit -noprompt
}
