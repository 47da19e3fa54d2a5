# chaband resonator core

set here [file dirname [file normalize [info script]]]
foreach part {draw rows bank opamp network} {
    source [file join $here $part.tcl]
}

cellname create core
load core
snap internal

# Spines of the nets that run from the op-amp to the banks, in the free
# corridor between the bank halves, with a static net between any two of
# the resonator's nodes. Only m runs beside its virtual ground, since that
# coupling adds to C2, while a static neighbour would load m.
set corridor {outn -10.2 t0 -8.7 vip -7.2 mp -5.7 t1 -4.2 t2 -2.7 vdd -1.8 t3 -0.9 t4 0 a0 0.9 a1 1.8 a2 2.7 a3 4.2 mn 5.7 vin 7.2 outp 10.2}
set inner 11.5

# Op-amp rows from y = 0
puts "core: op-amp and decoder rows"
lassign [opamp::draw 0 {6.4 6 5 4 6 8}] channels top_opamp

# Resistor row between two channels, the halves outside the corridor
puts "core: resistors and capacitors"
set resistor_bottom [expr {$top_opamp + 7.0}]
lassign [network::resistors] left right
lassign [network::measure $left] width_left height_left
lassign [network::measure $right] width_right height_right
network::place_resistors $left [expr {-$inner - $width_left}] $resistor_bottom chr chr2
network::place_resistors $right $inner $resistor_bottom chr chr2
set chr2_bottom [expr {$resistor_bottom + max($height_left, $height_right) + 0.6}]
set chr2_top [expr {$chr2_bottom + 8.0}]
lappend channels chr $top_opamp $resistor_bottom chr2 $chr2_bottom $chr2_top

# Capacitors of both halves above it, from the corridor outwards, C2 first
# to keep the m node short. C1 takes short top contacts, since any plate
# coupling on it adds to the negative feedback and damps the resonator.
set mim_y [expr {$chr2_top + 1.4}]
set fixed 16.865
set small 2.3
set left_caps [list \
    [list $fixed $fixed 1 1 vip mp] \
    [list $fixed $fixed 1 1 vip mp] \
    [list $fixed $fixed 1 1 vip outn 2.0] \
    [list $small $small 3 3 vip outp] \
    [list 4.5 4.5 1 1 outn cms] \
    [list 5 2 1 1 cms vcm]]
set right_caps [list \
    [list $fixed $fixed 1 1 vin mn] \
    [list $fixed $fixed 1 1 vin mn] \
    [list $fixed $fixed 1 1 vin outp 2.0] \
    [list $small $small 3 3 vin outn] \
    [list 4.5 4.5 1 1 outp cms]]
set x [expr {-$inner - 0.8}]
foreach cap $left_caps {
    lassign $cap w h count columns top bottom contact
    set x [expr {$x - [network::capacitor_width $w $count $columns]}]
    network::capacitor $x $mim_y $w $h $count $columns $top $bottom chr2 $contact
}
set x [expr {$inner + 0.8}]
foreach cap $right_caps {
    lassign $cap w h count columns top bottom contact
    set x [network::capacitor $x $mim_y $w $h $count $columns $top $bottom chr2 $contact]
}
set base [expr {$mim_y + $fixed + 0.4 + 3.2}]

# Miller capacitors beside the input pair, over the free ends of its row.
# No spine may pass under them.
set row2 [lindex [opamp::specs] 1]
set half_row [expr {[rows::width $row2 0.6] / 2.0}]
set ch2_bottom [lindex $channels [expr {[lsearch $channels ch2] + 1}]]
set miller_width [network::capacitor_width $small 22 5]
set miller_y [expr {$ch2_bottom + 1.4}]
foreach {x top bottom} [list [expr {-$half_row - 1.5 - $miller_width}] o1p zn [expr {$half_row + 1.5}] o1n zp] {
    network::capacitor $x $miller_y $small $small 22 5 $top $bottom ch2
    rows::block $x [expr {$miller_y - 1.0}] [expr {$x + $miller_width}] [expr {$miller_y + 18.0}]
}

# Sense resistors of the CMFB under the capacitors. Their inner heads sit in
# the corridor and their outer heads beyond the resistor row, so that no
# head meets a resistor's pin in the channel between them.
network::snake rc2 [expr {-$inner - 43.0}] [expr {$chr2_top + 0.4}] o1c o1p chr2
network::snake rc1 [expr {$inner + 43.0}] [expr {$chr2_top + 0.4}] o1c o1n chr2

# Spines through the corridor, then the op-amp's own
puts "core: spines and channels"
foreach {net x} $corridor {
    set from [expr {$net in {vip vin mp mn} ? $top_opamp : 0}]
    rows::spine $net $x $from [expr {$base + $bank::ptrack_vdd + 0.3}]
}
rows::spines $channels
foreach {channel y1 y2} $channels {
    rows::route $channel $y1 $y2
}

# Bank halves and their gate tracks across the band
puts "core: tuning banks"
set outer [bank::half -1 $base -$inner]
bank::half 1 $base $inner
foreach net $bank::gate_tracks {
    set y [bank::gate_y $base $net]
    draw::wire m2 0.36 $outer $y [expr {-$outer}] $y
    draw::via via2 [dict get $corridor $net] $y
}

# Bank tracks into the corridor
foreach {net y side} [list vip $bank::track_vg -1 mp $bank::track_m -1 mp $bank::ptrack_m -1 \
        vin $bank::track_vg 1 mn $bank::track_m 1 mn $bank::ptrack_m 1] {
    set x [dict get $corridor $net]
    draw::wire m2 0.36 [expr {$side * $inner}] [expr {$base + $y}] $x [expr {$base + $y}]
    draw::via via2 $x [expr {$base + $y}]
}

# Straps of the outer banks down into the corridor
foreach {net side} {outn -1 outp 1} {
    set x [dict get $corridor $net]
    set y [expr {$base + $bank::strap_outer}]
    draw::rect m4 [expr {$side * $inner}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    draw::wire m3 0.4 $x [expr {$base + $bank::ptrack_vdd}] $x $y
    draw::via via3 $x $y
}
set y [expr {$base + $bank::ptrack_vdd}]
draw::wire m2 0.36 -$inner $y $inner $y
draw::via via2 [dict get $corridor vdd] $y

# Ports, labelled on the spines
set ports {vdd vdd vss vss vip vip vin vin vop outp von outn vcm vcm ibias ibias t0 t0 t1 t1 t2 t2 t3 t3 t4 t4}
set index 1
foreach {port net} $ports {
    lassign [lindex [dict get $rows::spines $net] 0] x y1 y2
    box values [draw::grid [expr {$x - 0.2}]]um [draw::grid $y1]um [draw::grid [expr {$x + 0.2}]]um [draw::grid [expr {$y1 + 0.4}]]um
    label $port c metal3
    port make $index
    incr index
}

# Save the core, and its GDS for the picture
puts "core: writing build/layout/core.mag"
select clear
writeall force
save core
gds write core.gds
quit -noprompt
