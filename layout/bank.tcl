# Tuning banks

# Vertical plan of the bank band, offsets from its base in um
namespace eval bank {
    variable track_m 0.4
    variable track_x 0.4
    variable track_local 1.0
    variable track_vg 1.6
    variable dnwell_bottom 3.0
    variable nfet_bottom 4.4
    variable pwell_top 7.8
    variable gate_tracks {t0 t1 t2 t3 t4 a0 a1 a2 a3}
    variable gate_first 8.3
    variable pitch 0.6
    variable pfet_bottom 16.5
    variable ptrack_local 17.5
    variable ptrack_x 18.1
    variable ptrack_m 18.1
    variable ptrack_vdd 19.3
    variable unit_c 2.645
    variable unit_e 1.42
    variable mim_space 0.845
    variable rows_c 12
    variable rows_e 18
    variable strap_inner 45.9
    variable strap_outer 50.4
    variable generators {n sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8}
}

# Track height of a gate net in the band
proc bank::gate_y {base net} {
    variable gate_tracks
    variable gate_first
    variable pitch
    return [expr {$base + $gate_first + [lsearch $gate_tracks $net] * $pitch}]
}

# Place a switch-row transistor. nfets sit on the row's bottom edge with their
# gates on top, pfets hang from the pfet row with their gates below.
proc bank::transistor {name kind x base width fingers} {
    variable nfet_bottom
    variable pfet_bottom
    variable generators
    set generator [dict get $generators $kind]
    set common [list w $width l 0.15 nf $fingers guard 0 min_effl 0.26 min_allc 0 gate_to_polycont 0.4]
    if {$kind eq "p"} {
        set made [draw::make $generator {*}$common topc 0 botc 1]
        set y [expr {$base + $pfet_bottom + 0.06 - [lindex [draw::contact_span $made] 0]}]
    } else {
        set made [draw::make $generator {*}$common topc 1 botc 0]
        set y [expr {$base + $nfet_bottom + 0.06 - [lindex [draw::contact_span $made] 0]}]
    }
    return [draw::place $name $made $x $y]
}

# Join the gate contacts of a device and take them to a gate track
proc bank::gate {device track_y} {
    set gates [dict get $device gate]
    set x1 [lindex [lindex $gates 0] 0]
    set x2 [lindex [lindex $gates end] 2]
    set low [expr {[lindex [lindex $gates 0] 1] - 0.03}]
    set high [expr {[lindex [lindex $gates 0] 3] + 0.03}]
    draw::rect m1 [expr {$x1 - 0.06}] $low [expr {$x2 + 0.06}] $high
    set stub [expr {([lindex [lindex $gates 0] 0] + [lindex [lindex $gates 0] 2]) / 2.0}]
    draw::wire m1 0.23 $stub [expr {($low + $high) / 2.0}] $stub $track_y
    draw::via via1 $stub $track_y
    return $stub
}

# Run a diffusion column to a track and drop a via on it
proc bank::column {device index track_y} {
    lassign [lindex [dict get $device sd] $index] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    if {$track_y < $y1} {
        draw::wire m1 0.23 $x $y2 $x $track_y
    } else {
        draw::wire m1 0.23 $x $y1 $x $track_y
    }
    draw::via via1 $x $track_y
    return $x
}

# Columns of a device alternate between two tracks
proc bank::columns {device even_y odd_y} {
    set xs {}
    set count [llength [dict get $device sd]]
    for {set index 0} {$index < $count} {incr index} {
        lappend xs [column $device $index [expr {$index % 2 ? $odd_y : $even_y}]]
    }
    return $xs
}

# Width of a switch-row transistor, 0.55 um a finger
proc bank::width {fingers} {
    return [expr {$fingers * 0.55 + 0.41}]
}

# Devices and capacitor units of every slot of one bank. A slot holds the
# switch of one bit with its precharge pfet, and the dummy of a C bit.
proc bank::slots {bank} {
    set mult [expr {$bank eq "a" ? 1 : 2}]
    set slots {}
    foreach bit {0 1 2 3 4} switch {1.5 3 6 12 24} dummy {0.42 0.56 1.12 2.24 4.48} {
        set finger [expr {$bit == 0 ? 1.5 : 3.0}]
        set dummy_fingers [expr {$bit == 4 ? 2 : 1}]
        lappend slots [dict create name c$bit$bank gate t$bit type c units [expr {(1 << $bit) * $mult}] \
            switch [list $finger [expr {round($switch * $mult / $finger)}]] \
            dummy [list [expr {$dummy / $dummy_fingers}] [expr {$dummy_fingers * $mult}]] \
            pfet [list 0.42 $mult]]
    }
    foreach bit {0 1 2 3} switch {0.48 0.95 1.9 3.8} {
        set fingers [expr {$bit == 3 ? 2 : 1}]
        lappend slots [dict create name e$bit$bank gate a$bit type e units [expr {(1 << $bit) * $mult}] \
            switch [list [expr {$switch / $fingers}] [expr {$fingers * $mult}]] \
            dummy {} pfet [list 0.42 $mult]]
    }
    return $slots
}

# Width of a slot in um
proc bank::slot_width {slot} {
    variable unit_c
    variable unit_e
    variable mim_space
    variable rows_c
    variable rows_e
    lassign [dict get $slot switch] - fingers
    set front [width $fingers]
    if {[dict get $slot dummy] ne {}} {
        lassign [dict get $slot dummy] - dummy_fingers
        set front [expr {$front + 0.4 + [width $dummy_fingers]}]
    }
    if {[dict get $slot type] eq "c"} {
        set columns [expr {int(ceil([dict get $slot units] / double($rows_c)))}]
        set mim [expr {$columns * ($unit_c + $mim_space) - $mim_space}]
    } else {
        set columns [expr {int(ceil([dict get $slot units] / double($rows_e)))}]
        set mim [expr {$columns * ($unit_e + $mim_space) - $mim_space}]
    }
    return [expr {max($front + 0.5, $mim + 1.6)}]
}

# One capacitor unit: the plate and a narrow top contact down its middle, or
# the given length of it below the top edge. A full-size contact would add
# the metal4 over the plate to the extracted capacitance between the plates,
# which the kit's capacitor model already holds.
proc bank::unit {x y width {height ""} {contact ""}} {
    if {$height eq ""} {
        set height $width
    }
    if {$contact eq ""} {
        set contact [expr {$height - 0.4}]
    }
    set cx [expr {$x + $width / 2.0}]
    set top [expr {$y + $height - 0.2}]
    draw::rect mimcap $x $y [expr {$x + $width}] [expr {$y + $height}]
    draw::rect mimcapcontact [expr {$cx - 0.2}] [expr {$top - $contact}] [expr {$cx + 0.2}] $top
    draw::rect m4 [expr {$cx - 0.205}] [expr {$top - $contact - 0.005}] [expr {$cx + 0.205}] [expr {$top + 0.005}]
}

# Unit size, rows and bottom edge of a bit's (c) or an MSB slice's (e)
# array of capacitor units
proc bank::array_shape {type base} {
    variable unit_c
    variable unit_e
    variable rows_c
    variable rows_e
    if {$type eq "c"} {
        return [list $unit_c $rows_c [expr {$base + 3.96}]]
    }
    return [list $unit_e $rows_e [expr {$base + 2.0675}]]
}

# Draw one slot between x1 and x2. Returns the x extent of its bottom plate.
proc bank::slot {slot x1 x2 base side tracks strap_top} {
    variable unit_c
    variable unit_e
    variable mim_space
    variable rows_c
    variable rows_e
    variable track_local
    variable track_vg
    variable ptrack_local
    dict with tracks {}
    set name [dict get $slot name]
    set gate_y [gate_y $base [dict get $slot gate]]

    # Switch and dummy, switch towards the axis
    lassign [dict get $slot switch] finger fingers
    set switch_width [width $fingers]
    set dummy [dict get $slot dummy]
    if {$dummy ne {}} {
        lassign $dummy dummy_finger dummy_fingers
        set dummy_width [width $dummy_fingers]
    } else {
        set dummy_width 0
    }
    set inner [expr {$side < 0 ? $x2 : $x1}]
    set switch_x [expr {$inner + $side * (0.25 + $switch_width / 2.0)}]
    set switch [transistor ms_$name$side n $switch_x $base $finger $fingers]
    columns $switch [expr {$base + $track_local}] [expr {$base + $track_vg}]
    set stub [gate $switch $gate_y]
    set local [list [lindex [lindex [dict get $switch sd] 0] 0] [lindex [lindex [dict get $switch sd] end] 2]]
    if {$dummy ne {}} {
        set dummy_x [expr {$switch_x + $side * ($switch_width / 2.0 + 0.4 + $dummy_width / 2.0)}]
        set device [transistor md_$name$side n $dummy_x $base $dummy_finger $dummy_fingers]
        set count [llength [dict get $device sd]]
        for {set index 0} {$index < $count} {incr index} {
            column $device $index $top_net_y
        }
        set ends [dict get $device sd]
        draw::rect m1 [lindex [lindex $ends 0] 0] [expr {$top_net_y - 0.13}] [lindex [lindex $ends end] 2] [expr {$top_net_y + 0.13}]
        gate $device $gate_y
    }

    # Precharge pfet, first gate over the switch's first gate
    lassign [dict get $slot pfet] pwidth pfingers
    set pfet_x [expr {$stub + ($pfingers - 1) * 0.275}]
    set pfet [transistor mp_$name$side p $pfet_x $base $pwidth $pfingers]
    set count [llength [dict get $pfet sd]]
    for {set index 0} {$index < $count} {incr index} {
        column $pfet $index [expr {$index % 2 ? $base + $ptrack_local : $ptop_net_y}]
    }
    gate $pfet $gate_y
    set plocal [list [lindex [lindex [dict get $pfet sd] 0] 0] [lindex [lindex [dict get $pfet sd] end] 2]]

    lassign $local lx1 lx2
    lassign $plocal px1 px2

    # Capacitor units in columns, filled from the bottom
    # Rows leave a gap at the pfet track for its via to the plate
    set type [dict get $slot type]
    lassign [array_shape $type $base] size rows bottom
    if {$type eq "c" && [string match c3* $name]} {
        set size 2.63
    }
    set step [expr {$size + $mim_space}]
    set units [dict get $slot units]
    set columns [expr {int(ceil($units / double($rows)))}]
    set left [expr {($x1 + $x2) / 2.0 - ($columns * $step - $mim_space) / 2.0}]
    for {set unit 0} {$unit < $units} {incr unit} {
        set column [expr {$unit / $rows}]
        set row [expr {$unit % $rows}]
        unit [expr {$left + $column * $step}] [expr {$bottom + $row * $step}] $size
    }
    # Metal4 strip down each column over the top contacts, up to the strap
    # above the bank that joins them
    for {set column 0} {$column < $columns} {incr column} {
        set cx [expr {$left + $column * $step + $size / 2.0}]
        draw::rect m4 [expr {$cx - 0.205}] [expr {$bottom + 0.2}] [expr {$cx + 0.205}] [expr {$base + $strap_top}]
    }
    set used_rows [expr {min($units, $rows)}]
    set plate_top [expr {max($bottom + $used_rows * $step - $mim_space + 0.2, $base + $ptrack_local + 0.4)}]
    set plate_left [expr {$left - 0.2}]
    set plate_right [expr {$left + $columns * $step - $mim_space + 0.2}]
    draw::rect m3 $plate_left [expr {$base + 0.7}] $plate_right $plate_top

    # Local switch nodes run in metal2 to a via under the nearest column
    foreach {span y} [list [list $lx1 $lx2] $track_local [list $px1 $px2] $ptrack_local] {
        lassign $span sx1 sx2
        set centre [expr {($sx1 + $sx2) / 2.0}]
        set via_x [expr {$left + $size / 2.0}]
        for {set column 1} {$column < $columns} {incr column} {
            set candidate [expr {$left + $column * $step + $size / 2.0}]
            if {abs($candidate - $centre) < abs($via_x - $centre)} {
                set via_x $candidate
            }
        }
        draw::wire m2 0.36 [expr {min($sx1, $via_x)}] [expr {$base + $y}] [expr {max($sx2, $via_x)}] [expr {$base + $y}]
        draw::via via2 $via_x [expr {$base + $y}]
    }
    return [list $plate_left $plate_right]
}

# A dummy column of capacitor units at an end of the array, its plates
# shorted by a via from the top strip down to the bottom plate and tied to
# the virtual-ground track below, since a floating plate leaves the
# extracted netlist without an operating point. Returns its width.
proc bank::dummy {x base side type} {
    variable track_vg
    variable unit_c
    variable unit_e
    variable mim_space
    variable rows_c
    variable rows_e
    lassign [array_shape $type $base] size rows bottom
    set step [expr {$size + $mim_space}]
    set width [expr {$size + 0.4 + 1.2}]
    set left [expr {min($x, $x + $side * $width) + 0.8}]
    for {set row 0} {$row < $rows} {incr row} {
        unit $left [expr {$bottom + $row * $step}] $size
    }
    set top [expr {$bottom + $rows * $step - $mim_space}]
    draw::rect m3 [expr {$left - 0.2}] [expr {$base + 0.7}] [expr {$left + $size + 0.2}] [expr {$top + 0.2}]
    set cx [expr {$left + $size / 2.0}]
    draw::rect m4 [expr {$cx - 0.205}] [expr {$base + 1.3}] [expr {$cx + 0.205}] [expr {$top - 0.2}]
    draw::via via3 $cx [expr {$base + 1.5}]
    draw::via via2 [expr {$cx - 0.8}] [expr {$base + $track_vg}]
    return $width
}

# Well taps across the band: a p-tap on the virtual ground in the switch row
# and an n-tap on vdd in the pfet row
proc bank::taps {x base} {
    variable track_vg
    variable nfet_bottom
    variable pfet_bottom
    variable ptrack_vdd
    draw::rect psubdiff [expr {$x - 0.25}] [expr {$base + $nfet_bottom}] [expr {$x + 0.25}] [expr {$base + $nfet_bottom + 1.5}]
    draw::rect psubdiffcont [expr {$x - 0.085}] [expr {$base + $nfet_bottom + 0.15}] [expr {$x + 0.085}] [expr {$base + $nfet_bottom + 1.35}]
    draw::rect li [expr {$x - 0.085}] [expr {$base + $nfet_bottom + 0.07}] [expr {$x + 0.085}] [expr {$base + $nfet_bottom + 1.43}]
    draw::rect mcon [expr {$x - 0.085}] [expr {$base + $nfet_bottom + 0.2}] [expr {$x + 0.085}] [expr {$base + $nfet_bottom + 1.3}]
    draw::wire m1 0.23 $x [expr {$base + $nfet_bottom + 1.36}] $x [expr {$base + $track_vg}]
    draw::via via1 $x [expr {$base + $track_vg}]
    set y [expr {$base + $pfet_bottom}]
    draw::rect nsubdiff [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + 0.8}]
    draw::rect nsubdiffcont [expr {$x - 0.085}] [expr {$y + 0.15}] [expr {$x + 0.085}] [expr {$y + 0.65}]
    draw::rect li [expr {$x - 0.085}] [expr {$y + 0.07}] [expr {$x + 0.085}] [expr {$y + 0.73}]
    draw::rect mcon [expr {$x - 0.085}] [expr {$y + 0.31}] [expr {$x + 0.085}] [expr {$y + 0.48}]
    draw::wire m1 0.23 $x [expr {$y + 0.3}] $x [expr {$base + $ptrack_vdd}]
    draw::via via1 $x [expr {$base + $ptrack_vdd}]
}

# One half of the bank band, from inner (next to the corridor) outwards.
# Bank c (C2, top plates on m) sits inner, so that the m node stays short,
# and bank a (C1, top plates on the crossed output) outer. Returns the x of
# the outer edge.
proc bank::half {side base inner} {
    variable track_m
    variable track_x
    variable track_vg
    variable ptrack_x
    variable ptrack_m
    variable ptrack_vdd
    variable dnwell_bottom
    variable pwell_top
    variable pfet_bottom
    variable nfet_bottom
    variable strap_inner
    variable strap_outer

    # Dummy column at the inner end of the array, then a tap slot, then one
    # at most every 20 um. The switch well starts at the first tap.
    set x [expr {$inner + $side * 0.4}]
    set x [expr {$x + $side * [dummy $x $base $side c]}]
    set x [expr {$x + $side * 1.6}]
    set well_inner [expr {$x - $side * 1.6}]
    taps $x $base
    set x [expr {$x + $side * 0.4}]
    set last_tap $x
    set edges [dict create]
    foreach bank {c a} top_net {m x} place {inner outer} {
        set tracks [dict create top_net_y [expr {$base + [set track_$top_net]}] ptop_net_y [expr {$base + [set ptrack_$top_net]}]]
        set first $x
        foreach slot [slots $bank] {
            set width [slot_width $slot]
            if {abs($x + $side * $width - $last_tap) > 20} {
                taps [expr {$x + $side * 0.45}] $base
                set x [expr {$x + $side * 0.9}]
                set last_tap $x
            }
            set next [expr {$x + $side * $width}]
            slot $slot [expr {min($x, $next)}] [expr {max($x, $next)}] $base $side $tracks [expr {[set strap_$place] + 0.3}]
            set x $next
        }

        # Dummy column at the outer end of the array, outside the well
        if {$place eq "outer"} {
            set well_outer [expr {$x + $side * 1.2}]
            set x [expr {$x + $side * [dummy $x $base $side e]}]
        }
        dict set edges $bank [list $first $x]

        # Gap for the stack from the top-plate tracks to metal4
        set stack_x [expr {$x + $side * 1.5}]
        foreach y [list [set track_$top_net] [set ptrack_$top_net]] {
            set y [expr {$base + $y}]
            draw::via via2 $stack_x $y
            draw::via via3 $stack_x $y
            draw::rect m3 [expr {$stack_x - 0.4}] [expr {$y - 0.4}] [expr {$stack_x + 0.4}] [expr {$y + 0.4}]
        }
        set x [expr {$x + $side * 3.0}]

        # Top-plate tracks of this bank only, and the strap above the bank
        # joining its column strips. The outer bank's strap runs on above the
        # inner bank's to the corridor.
        set start [expr {$place eq "inner" ? $inner : $first}]
        foreach y [list [set track_$top_net] [set ptrack_$top_net]] {
            draw::wire m2 0.36 $start [expr {$base + $y}] $stack_x [expr {$base + $y}]
        }
        if {$place eq "inner"} {
            draw::wire m4 0.6 $stack_x [expr {$base + [set track_$top_net]}] $stack_x [expr {$base + $strap_inner}]
            draw::rect m4 $first [expr {$base + $strap_inner - 0.3}] [expr {$stack_x + $side * 0.3}] [expr {$base + $strap_inner + 0.3}]
        } else {
            draw::wire m4 0.6 $stack_x [expr {$base + [set track_$top_net]}] $stack_x [expr {$base + $strap_outer}]
            draw::rect m4 $inner [expr {$base + $strap_outer - 0.3}] [expr {$stack_x + $side * 0.3}] [expr {$base + $strap_outer + 0.3}]
        }
    }
    set outer $x

    # Tracks of the half
    foreach y [list $track_vg $ptrack_vdd] {
        draw::wire m2 0.36 $inner [expr {$base + $y}] $outer [expr {$base + $y}]
    }

    # Isolated well of the switches, its ring, and the pfet well
    set lo [expr {min($well_inner, $well_outer)}]
    set hi [expr {max($well_inner, $well_outer)}]
    draw::rect dnwell $lo [expr {$base + $dnwell_bottom}] $hi [expr {$base + $pwell_top + 1.03}]
    draw::rect nwell [expr {$lo - 0.4}] [expr {$base + $dnwell_bottom - 0.4}] [expr {$hi + 0.4}] [expr {$base + $dnwell_bottom + 1.03}]
    draw::rect nwell [expr {$lo - 0.4}] [expr {$base + $dnwell_bottom - 0.4}] [expr {$lo + 1.03}] [expr {$base + $pwell_top}]
    draw::rect nwell [expr {$hi - 1.03}] [expr {$base + $dnwell_bottom - 0.4}] [expr {$hi + 0.4}] [expr {$base + $pwell_top}]
    draw::rect nwell [expr {$lo - 0.4}] [expr {$base + $pwell_top}] [expr {$hi + 0.4}] [expr {$base + $pfet_bottom + 1.2}]
    return $outer
}
