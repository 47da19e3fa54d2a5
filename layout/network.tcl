# Resistors and capacitors of the op-amp and the RC network

namespace eval network {}

# Resistors left to right: name, generator, parameters, bottom net, top net.
# The two halves mostly mirror each other about x = 0. The R1 and R2 units of each
# half form one matched row with a shorted dummy unit at each end, whose top
# net is "-".
proc network::resistors {} {
    set high sky130_fd_pr__res_high_po_0p35
    set left [list \
        [list rs2 $high {l 14.72 nx 3 snake 1} cms outn] \
        [list rz2 sky130_fd_pr__res_high_po_1p41 {l 5} zn outn] \
        [list rg1 sky130_fd_pr__res_generic_po {w 4 l 0.5 lmin 0.5} gp vip] \
        [list rdpa $high {l 3.05} vip -] \
        [list r1p $high {l 3.05} vip outn] \
        [list r2pa $high {l 3.05} mp outp] \
        [list r2pb $high {l 3.05} mp outp] \
        [list rdpb $high {l 3.05} vip -] \
        [list rt $high {l 9.1} vcm cms]]
    set right [list \
        [list rcm sky130_fd_pr__res_generic_po {w 1 l 1 lmin 0.5} cmg cmc] \
        [list rdnb $high {l 3.05} vin -] \
        [list r2nb $high {l 3.05} mn outn] \
        [list r2na $high {l 3.05} mn outn] \
        [list r1n $high {l 3.05} vin outp] \
        [list rdna $high {l 3.05} vin -] \
        [list rg2 sky130_fd_pr__res_generic_po {w 4 l 0.5 lmin 0.5} gn vin] \
        [list rz1 sky130_fd_pr__res_high_po_1p41 {l 5} zp outp] \
        [list rs1 $high {l 14.72 nx 3 snake 1} cms outp]]
    return [list $left $right]
}

# The 1.6 mm CMFB sense resistors, snaked with an even count of segments so
# that both heads sit at the bottom. They lie under the capacitors.
proc network::snake {name x y first second below} {
    set made [draw::make sky130_fd_pr__res_high_po_0p35 l 15.0 nx 106 snake 1 guard 0]
    lassign $made cell found
    set low 1e9
    set left 1e9
    set right -1e9
    dict for {layer rects} $found {
        if {$layer in {checkpaint properties}} {
            continue
        }
        foreach r $rects {
            set low [expr {min($low, [lindex $r 1])}]
            set left [expr {min($left, [lindex $r 0])}]
            set right [expr {max($right, [lindex $r 2])}]
        }
    }
    set device [draw::place $name $made [expr {$x - ($left + $right) / 2.0}] [expr {$y - $low}]]
    foreach head [dict get $device head] net [list $first $second] {
        lassign $head x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        draw::rect li $x1 $y1 $x2 $y2
        draw::rect mcon [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
        draw::rect m1 [expr {$cx - 0.145}] [expr {$y1 + 0.14}] [expr {$cx + 0.145}] [expr {$y2 - 0.14}]
        rows::pin $below $net $cx [expr {($y1 + $y2) / 2.0}]
    }
}

# Size of a resistor group: total width and height from lower to upper head
proc network::measure {group} {
    set width 0
    set height 0
    foreach item $group {
        lassign $item name generator parameters
        lassign [draw::make $generator {*}$parameters guard 0] cell found
        set left 1e9
        set right -1e9
        set low 1e9
        set high -1e9
        foreach layer {xpolycontact polycont xpolyres ppolyres poly mrp1 xhrpoly} {
            if {[dict exists $found $layer]} {
                foreach r [dict get $found $layer] {
                    set left [expr {min($left, [lindex $r 0])}]
                    set right [expr {max($right, [lindex $r 2])}]
                    set low [expr {min($low, [lindex $r 1])}]
                    set high [expr {max($high, [lindex $r 3])}]
                }
            }
        }
        set width [expr {$width + $right - $left + 1.8}]
        set height [expr {max($height, $high - $low)}]
    }
    return [list $width $height]
}

# Width of a capacitor with its top-plate strap
proc network::capacitor_width {w count columns} {
    return [expr {min($count, $columns) * ($w + 0.845) - 0.845 + 0.4 + 3.4}]
}

# Place a group of resistors from x, lower heads at y, gap between them.
# The lower heads become pins of channel below, the upper of channel above.
proc network::place_resistors {group x y below above} {
    foreach item $group {
        lassign $item name generator parameters bottom top
        set made [draw::make $generator {*}$parameters guard 0]
        lassign $made cell found
        set heads {}
        foreach layer {xpolycontact polycont} {
            if {[dict exists $found $layer]} {
                set heads [concat $heads [dict get $found $layer]]
            }
        }
        set heads [lsort -real -index 1 $heads]
        set low [lindex [lindex $heads 0] 1]
        set left 1e9
        set right -1e9
        foreach layer {xpolycontact polycont xpolyres ppolyres poly mrp1 xhrpoly} {
            if {[dict exists $found $layer]} {
                foreach r [dict get $found $layer] {
                    set left [expr {min($left, [lindex $r 0])}]
                    set right [expr {max($right, [lindex $r 2])}]
                }
            }
        }
        set device [draw::place $name $made [expr {$x - $left + 0.3}] [expr {$y - $low}]]
        set heads [lsort -real -index 1 [concat [dict get $device head] [dict get $device gate]]]

        # Snake resistors come without metal on their heads
        if {[dict exists $found metal1]} {
            set bare {}
        } else {
            set bare [dict get $device head]
        }
        foreach head $bare {
            lassign $head x1 y1 x2 y2
            set cx [expr {($x1 + $x2) / 2.0}]
            draw::rect li $x1 $y1 $x2 $y2
            draw::rect mcon [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
            draw::rect m1 [expr {$cx - 0.145}] [expr {$y1 + 0.14}] [expr {$cx + 0.145}] [expr {$y2 - 0.14}]
        }
        lassign [lindex $heads 0] x1 y1 x2 y2
        set bottom_x [expr {($x1 + $x2) / 2.0}]
        set bottom_y [expr {($y1 + $y2) / 2.0}]
        lassign [lindex $heads end] x1 y1 x2 y2
        set top_x [expr {($x1 + $x2) / 2.0}]
        set top_y [expr {($y1 + $y2) / 2.0}]

        # A dummy's heads are shorted over its body and tied to its half's
        # virtual ground, so that no poly is left floating; the others go to
        # tracks
        if {$top eq "-"} {
            draw::wire m1 0.29 $bottom_x $bottom_y $top_x $top_y
            rows::pin $below $bottom $bottom_x $bottom_y
        } else {
            rows::pin $below $bottom $bottom_x $bottom_y
            rows::pin $above $top $top_x $top_y
        }
        set x [expr {$x + $right - $left + 0.6 + 1.2}]
    }
    return $x
}

# A capacitor: units of w by h in a grid of the given columns, one bottom
# plate and one metal4 sheet over the top contacts. Pins of both plates go
# down into channel below from y, the bottom plate at the left edge and the
# top plate at the right edge. With a contact length, a single row of units
# gets short top contacts at its top edge and no metal4 over the rest of the
# plate. Returns the x of the right edge.
proc network::capacitor {x y w h count columns top bottom below {contact ""}} {
    set space 0.845
    set rows [expr {int(ceil($count / double($columns)))}]
    for {set unit 0} {$unit < $count} {incr unit} {
        set ux [expr {$x + 0.2 + ($unit % $columns) * ($w + $space)}]
        set uy [expr {$y + 0.2 + ($unit / $columns) * ($h + $space)}]
        bank::unit $ux $uy $w $h $contact
    }
    set width [expr {min($count, $columns) * ($w + $space) - $space + 0.4}]
    set height [expr {$rows * ($h + $space) - $space + 0.4}]
    set x2 [expr {$x + $width}]
    set y2 [expr {$y + $height}]
    draw::rect m3 $x $y $x2 $y2
    rows::pin $below $bottom [expr {$x + 0.2}] [expr {$y + 0.2}] m3

    # Top contacts of each column joined by a strip, the strips joined above
    # the plate and taken down past its right edge
    set tx [expr {$x2 + 1.6}]
    for {set column 0} {$column < min($count, $columns)} {incr column} {
        set cx [expr {$x + 0.2 + $column * ($w + $space) + $w / 2.0}]
        set low [expr {$contact ne "" ? $y2 - 0.4 - $contact : $y + 0.4}]
        draw::rect m4 [expr {$cx - 0.205}] $low [expr {$cx + 0.205}] [expr {$y2 + 1.1}]
    }
    set first [expr {$x + 0.2 + $w / 2.0 - 0.205}]
    draw::rect m4 $first [expr {$y2 + 0.5}] [expr {$tx + 0.3}] [expr {$y2 + 1.1}]
    draw::wire m4 0.6 $tx [expr {$y2 + 0.8}] $tx [expr {$y - 0.6}]
    draw::via via3 $tx [expr {$y - 0.6}]
    draw::rect m3 [expr {$tx - 0.4}] [expr {$y - 1.0}] [expr {$tx + 0.4}] [expr {$y - 0.2}]
    rows::pin $below $top $tx [expr {$y - 0.6}] m3
    return [expr {$tx + 1.8}]
}
