# Drawing helpers for the core

namespace eval draw {
    variable cells [dict create]
}

# Round a length in um to the 5 nm grid
proc draw::grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Paint one rectangle, corners in um
proc draw::rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Paint a straight wire of the given width between two points
proc draw::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "wire on $layer is neither horizontal nor vertical"
    }
}

# Vias centred on a point, with the kit's enclosures
proc draw::via {kind x y} {
    switch $kind {
        mcon {
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
            rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
        }
        via1 {
            box values [grid [expr {$x - 0.13}]]um [grid [expr {$y - 0.13}]]um [grid [expr {$x + 0.13}]]um [grid [expr {$y + 0.13}]]um
            sky130::via1_draw
        }
        via2 {
            box values [grid [expr {$x - 0.14}]]um [grid [expr {$y - 0.14}]]um [grid [expr {$x + 0.14}]]um [grid [expr {$y + 0.14}]]um
            sky130::via2_draw
        }
        via3 {
            box values [grid [expr {$x - 0.16}]]um [grid [expr {$y - 0.16}]]um [grid [expr {$x + 0.16}]]um [grid [expr {$y + 0.16}]]um
            sky130::via3_draw
        }
        via4 {
            box values [grid [expr {$x - 0.59}]]um [grid [expr {$y - 0.59}]]um [grid [expr {$x + 0.59}]]um [grid [expr {$y + 0.59}]]um
            sky130::via4_draw
        }
        default { error "unknown via $kind" }
    }
}

# Read the contacts of a generated cell from its saved view. Returns a dict
# of layer name to a list of rectangles in um, in the cell's own frame.
proc draw::contacts {cell} {
    writeall force $cell
    set handle [open $cell.mag r]
    set layer ""
    set found [dict create]

    # A view written without a magscale line is in 10 nm units
    set unit 0.01
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line all numerator denominator]} {
            set unit [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>} $line all name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line all x1 y1 x2 y2]} {
            dict lappend found $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $handle
    return $found
}

# Generate a kit device once for each set of parameters. Returns the cell
# name and its contacts in its own frame.
proc draw::make {generator args} {
    variable cells
    set key [list $generator {*}$args]
    if {![dict exists $cells $key]} {
        set cell [magic::gencell_makecell sky130::$generator {*}$args]
        dict set cells $key [list $cell [contacts $cell]]
    }
    return [dict get $cells $key]
}

# Extent in y of the diffusion contacts of a generated device
proc draw::contact_span {made} {
    lassign $made cellname found
    set low 1e9
    set high -1e9
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $found $layer]} {
            foreach r [dict get $found $layer] {
                set low [expr {min($low, [lindex $r 1])}]
                set high [expr {max($high, [lindex $r 3])}]
            }
        }
    }
    return [list $low $high]
}

# Place a generated device with its origin at (x, y). Returns a dict with
# the absolute rectangles of its contacts: sd (diffusion contacts, left to
# right), gate (poly contacts), head (resistor ends), taps, mim, and bbox.
proc draw::place {name made x y} {
    lassign $made cellname found
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cellname child 0 0
    identify $name
    set result [dict create cell $cellname]
    foreach {group layers} {sd {ndiffc pdiffc} gate {polycont} head {xpolycontact} taps {psubdiffcont nsubdiffcont} mim {mimcap}} {
        set rects {}
        foreach layer $layers {
            if {[dict exists $found $layer]} {
                foreach r [dict get $found $layer] {
                    lassign $r x1 y1 x2 y2
                    lappend rects [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
                }
            }
        }
        dict set result $group [lsort -real -index 0 $rects]
    }
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    dict set result bbox [list [expr {$bx1 * 0.005}] [expr {$by1 * 0.005}] [expr {$bx2 * 0.005}] [expr {$by2 * 0.005}]]
    select clear
    return $result
}

