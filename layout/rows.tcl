# Rows of transistors with their wiring channels

namespace eval rows {
    variable pitch 0.6
    variable spines [dict create]
    variable pins [dict create]
    variable blocked {}

    # Resonator nets whose coupling adds to C1 or damps the m node
    variable apart {{mp outn} {mn outp} {vip outn} {vin outp}}
}

# Keep spines out of a rectangle, such as the area under a capacitor
proc rows::block {x1 y1 x2 y2} {
    variable blocked
    for {set x $x1} {$x <= $x2 + 0.8} {set x [expr {$x + 0.8}]} {
        lappend blocked [list $x $y1 $y2]
    }
}

# Net names for the columns of a device whose columns alternate
proc rows::alternate {first second fingers} {
    set columns {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend columns [expr {$index % 2 ? $second : $first}]
    }
    return $columns
}

# Width of a row of specs
proc rows::width {specs gap} {
    set total 0
    foreach spec $specs {
        lassign $spec name generator w l fingers
        if {$generator eq "tap"} {
            set total [expr {$total + 0.5 + $gap}]
            continue
        }
        set total [expr {$total + $fingers * (max($l, 0.26) + 0.29) + 0.29 + $gap}]
    }
    return [expr {$total - $gap}]
}

# Record a pin: a point of a net that must reach a track of a channel
proc rows::pin {channel net x y {layer m1}} {
    variable pins
    dict lappend pins $channel [list $net $x $y $layer]
}

# Place a row of transistors from x, diffusion bottom at y. An nfet row has its
# gates above and its diffusion columns below, a pfet row the reverse. Each
# spec is: name generator w l fingers gates columns, where gates gives a net
# per finger and columns a net per diffusion column ("-" for none). The
# columns become pins of channel sd, the gate runs pins of channel gate.
proc rows::place {kind x y gap specs sd gate} {
    foreach spec $specs {
        lassign $spec name generator w l fingers gates columns

        # Well tap: vss in an nfet row, vdd in a pfet row
        if {$generator eq "tap"} {
            set cx [expr {$x + 0.25}]
            if {$kind eq "n"} {
                set diff psubdiff
                set cont psubdiffcont
                set net vss
            } else {
                set diff nsubdiff
                set cont nsubdiffcont
                set net vdd
            }
            set top [expr {$y + $w}]
            draw::rect $diff $x $y [expr {$x + 0.5}] $top
            draw::rect $cont [expr {$cx - 0.085}] [expr {$y + 0.15}] [expr {$cx + 0.085}] [expr {$top - 0.15}]
            draw::rect li [expr {$cx - 0.085}] [expr {$y + 0.07}] [expr {$cx + 0.085}] [expr {$top - 0.07}]
            draw::rect mcon [expr {$cx - 0.085}] [expr {$y + 0.2}] [expr {$cx + 0.085}] [expr {$top - 0.2}]
            draw::rect m1 [expr {$cx - 0.115}] [expr {$y + 0.14}] [expr {$cx + 0.115}] [expr {$top - 0.14}]
            pin $sd $net $cx [expr {$kind eq "n" ? $top - 0.2 : $y + 0.2}]
            set x [expr {$x + 0.5 + $gap}]
            continue
        }
        if {[llength $gates] == 1} {
            set gates [lrepeat $fingers $gates]
        }
        set common [list w $w l $l nf $fingers guard 0 gate_to_polycont 0.4]
        if {$l < 0.26} {
            lappend common min_effl 0.26 min_allc 0
        }
        if {$kind eq "n"} {
            set made [draw::make $generator {*}$common topc 1 botc 0]
        } else {
            set made [draw::make $generator {*}$common topc 0 botc 1]
        }
        lassign [draw::contact_span $made] low high
        set width [expr {$fingers * (max($l, 0.26) + 0.29) + 0.29}]
        set dy [expr {$y + 0.06 - $low}]
        set device [draw::place $name $made [expr {$x + $width / 2.0}] $dy]

        # Diffusion columns
        foreach column [dict get $device sd] net $columns {
            if {$net eq "-"} {
                continue
            }
            lassign $column x1 y1 x2 y2
            pin $sd $net [expr {($x1 + $x2) / 2.0}] [expr {$kind eq "n" ? $y2 : $y1}]
        }

        # Gate contacts in runs of one net, each run joined by a strap
        set contacts [dict get $device gate]
        set start 0
        set count [llength $contacts]
        for {set index 1} {$index <= $count} {incr index} {
            if {$index == $count || [lindex $gates $index] ne [lindex $gates $start]} {
                set first [lindex $contacts $start]
                set last [lindex $contacts [expr {$index - 1}]]
                set low [expr {[lindex $first 1] - 0.03}]
                set high [expr {[lindex $first 3] + 0.03}]
                draw::rect m1 [expr {[lindex $first 0] - 0.06}] $low [expr {[lindex $last 2] + 0.06}] $high
                pin $gate [lindex $gates $start] [expr {([lindex $first 0] + [lindex $last 2]) / 2.0}] [expr {($low + $high) / 2.0}]
                set start $index
            }
        }
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# A spine is a metal3 line in y that joins a net's tracks in several
# channels. Its vias are dropped by the channels.
proc rows::spine {net x y1 y2} {
    variable spines
    dict lappend spines $net [list $x $y1 $y2]
    draw::wire m3 0.4 $x $y1 $x $y2
}

# A track slot fits a net from left on when it is free and no net that must
# stay apart from this one runs on a track beside it
proc rows::fits {ends owners slot net left} {
    variable apart
    if {$slot < [llength $ends] && [lindex $ends $slot] >= $left - 1.0} {
        return 0
    }
    foreach side [list [expr {$slot - 1}] [expr {$slot + 1}]] {
        if {$side < 0 || $side >= [llength $ends] || [lindex $ends $side] < $left - 1.0} {
            continue
        }
        set other [lindex $owners $side]
        if {[list $net $other] in $apart || [list $other $net] in $apart} {
            return 0
        }
    }
    return 1
}

# Wire a channel between y1 and y2: each net gets a track, nets whose spans
# do not overlap share one, pins run to their track in metal1, and tracks
# run to the spines of their nets that cross the channel. Returns the y of
# every net's track.
proc rows::route {channel y1 y2} {
    variable pins
    variable spines
    variable pitch
    set spans [dict create]
    foreach pin [dict get $pins $channel] {
        lassign $pin net x
        dict lappend spans $net $x
    }
    dict for {net xs} $spans {
        if {[dict exists $spines $net]} {
            foreach spine [dict get $spines $net] {
                lassign $spine sx sy1 sy2
                if {$sy1 <= $y1 + 0.01 && $sy2 >= $y2 - 0.01} {
                    dict lappend spans $net $sx
                }
            }
        }
    }

    # Left-edge packing of the spans into tracks
    set order {}
    dict for {net xs} [dict get $spans] {
        lappend order [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set order [lsort -real -index 1 $order]
    set ends {}
    set owners {}
    set tracks [dict create]
    foreach item $order {
        lassign $item net left right
        set slot 0
        while {![fits $ends $owners $slot $net $left]} {
            incr slot
        }
        while {[llength $ends] <= $slot} {
            lappend ends -1e9
            lappend owners {}
        }
        lset ends $slot $right
        lset owners $slot $net
        dict set tracks $net [expr {$y1 + 0.4 + $slot * $pitch}]
    }
    if {[llength $ends] > 0 && $y1 + 0.4 + ([llength $ends] - 1) * $pitch > $y2 - 0.4} {
        error "channel $channel needs [llength $ends] tracks"
    }

    # Pins, tracks and spine vias
    foreach pin [dict get $pins $channel] {
        lassign $pin net x y layer
        set ty [dict get $tracks $net]
        if {$layer eq "m3"} {
            draw::wire m3 0.4 $x $y $x $ty
            draw::via via2 $x $ty
        } else {
            draw::wire m1 0.23 $x $y $x $ty
            draw::via via1 $x $ty
        }
    }
    foreach item $order {
        lassign $item net left right
        set ty [dict get $tracks $net]
        draw::wire m2 0.36 [expr {$left - 0.13}] $ty [expr {$right + 0.13}] $ty
        if {[dict exists $spines $net]} {
            foreach spine [dict get $spines $net] {
                lassign $spine sx sy1 sy2
                if {$sy1 <= $ty && $sy2 >= $ty} {
                    draw::via via2 $sx $ty
                }
            }
        }
    }
    return $tracks
}

# Join the pins of nets that have one spine, in the order of the channels
proc rows::spines {channels} {
    variable pins
    variable spines
    set reach [dict create]
    foreach {channel y1 y2} $channels {
        if {![dict exists $pins $channel]} {
            continue
        }
        foreach pin [dict get $pins $channel] {
            lassign $pin net x
            dict lappend reach $net [list $x $y1 $y2]
        }
    }
    variable blocked
    set taken $blocked
    dict for {net list} $spines {
        foreach spine $list {
            lappend taken $spine
        }
    }
    foreach {channel y1 y2} $channels {
        if {![dict exists $pins $channel]} {
            continue
        }
        foreach pin [dict get $pins $channel] {
            lassign $pin net x y layer
            if {$layer eq "m3"} {
                lappend taken [list $x $y1 [expr {max($y, $y2)}]]
            }
        }
    }
    dict for {net items} $reach {
        set low 1e9
        set high -1e9
        set xs {}
        foreach item $items {
            lassign $item x y1 y2
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
            lappend xs $x
        }
        if {[llength [lsort -unique [lmap item $items {lindex $item 1}]]] < 2 && ![dict exists $spines $net]} {
            continue
        }
        if {[dict exists $spines $net]} {
            continue
        }
        set xs [lsort -real $xs]
        set x [draw::grid [lindex $xs [expr {[llength $xs] / 2}]]]
        for {set step 0} {$step < 400} {incr step} {
            set candidate [expr {$x + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.9}]
            set clear 1
            foreach other $taken {
                lassign $other ox olow ohigh
                if {abs($ox - $candidate) < 0.85 && $olow < $high + 1.0 && $ohigh > $low - 1.0} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                break
            }
        }
        lappend taken [list $candidate $low $high]
        spine $net $candidate $low $high
    }
}
