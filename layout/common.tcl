# Drawing primitives shared by the block scripts (ptat_core.tcl, startup.tcl, out_mirror.tcl).
# Magic runs each block script in batch (make layout); the devices come from the kit's generators
# (sky130A.tcl), the vias and rings from the kit's own drawing procedures. Every coordinate is in um.
#
# Layer use in every block:
#   metal1  device strips, gate bars, guard rings (over their li)
#   metal2  horizontal tracks over and between the device rows
#   metal3  vertical straps at the sides of an array, joining a net's tracks
#   metal4  top plate of a MIM capacitor

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a via1, via2 or via3 cut centred on (x, y), drawn by the kit's procedure with its metal surrounds
proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}
proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}
proc via3 {x y} {
    box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

# one transistor from the kit's generator: a single finger, no ring of its own (the array has one),
# gate contact on top. Returns the cell's name; place it with `place`.
# Drawn origin is the device's centre: source strip at x - (l/2 + 0.145), drain at x + (l/2 + 0.145),
# each 0.23 wide and running from -w/2 - 0.18 to w/2 - 0.18; gate pad on metal1 at y = w/2 + 0.005 to w/2 + 0.255.
proc unit {type w l} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf 1 guard 0 \
                topc 1 botc 0 full_metal 1]
}
proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# strip x offset of a unit of length l: source at -sd, drain at +sd
proc sd {l} { return [expr {$l / 2.0 + 0.145}] }

# a metal track of width 0.36 from x1 to x2 at height y (metal2), or from y1 to y2 at x (metal3)
proc htrack {x1 x2 y} { rect metal2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}] }
proc vtrack {x y1 y2} { rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }

# guard ring on the centre line of the box x1 y1 x2 y2: kind n draws the n-well (grown 0.265 past the
# ring) with an n-tap ring, kind p a p-tap ring; both get mcon and metal1 over their li on all sides.
proc ring {kind x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "n"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
    ringmetal $x1 $y1 $x2 $y2
}

# mcon and metal1 over a tap ring that a kit procedure drew as li only
proc ringmetal {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
}

# a port: a label on metal at (x, y), made a port of the top cell
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# write the GDS to build/gds and leave magic
proc finish {cell} {
    select top cell
    gds write build/gds/$cell.gds
    quit -noprompt
}
