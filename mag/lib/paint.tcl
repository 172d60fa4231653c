# Paint helpers shared by the leaf scripts: microns to Magic's internal units (5 nm), rectangles,
# wires and the two via stacks, each drawn directly (the kit's via helpers paint nothing under
# `units microns`). Sourced by every mag/bowti_*.tcl; run under `units internal`.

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
