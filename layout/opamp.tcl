# Op-amp and decoder rows

namespace eval opamp {}

# Device rows of the op-amp, bottom to top: nfet row 1 (sinks and output
# stage), nfet row 2 (input pair, cascode, CMFB pair), pfet row (loads and
# output pfets). The decoder of the banks sits at the ends of rows 1 and 3.
# The rows are listed with the outp side first and then reversed, so that
# outn comes out on the left next to the banks that take it.
proc opamp::specs {} {
    set n sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8
    set pl sky130_fd_pr__pfet_01v8_lvt
    set a rows::alternate

    # Decoder nand and inverter of each bit
    set tap {tap tap 2}
    set ntap {tap tap 10}
    set ptap {tap tap 28}
    set ndecoder [list $tap]
    set pdecoder [list $tap]
    foreach bit {0 1 2 3} {
        lappend ndecoder [list mna$bit $n 0.42 0.15 2 [list t$bit t4] [list n$bit - vss]]
        lappend ndecoder [list min$bit $n 0.42 0.15 1 [list n$bit] [list a$bit vss]]
        lappend pdecoder [list mpa$bit $p 0.42 0.15 2 [list t$bit t4] [list n$bit vdd n$bit]]
        lappend pdecoder [list mip$bit $p 0.84 0.15 1 [list n$bit] [list a$bit vdd]]
    }
    lappend ndecoder $tap
    lappend pdecoder $tap

    set row1 [list $ntap \
        [list m7 $n 10 0.35 18 o1n [$a outp vss 18]] \
        $ntap \
        [list m5a $n 1.48 0.35 1 o1c {o1n vss}] \
        [list m5 $n 10 1 1 ibias {o1n vss}] \
        [list m15 $n 10 1 8 ibias [$a vss ctail 8]] \
        $ntap \
        [list mb $n 8 1 2 ibias {vss ibias vss}] \
        [list m0 $n 10 1 16 ibias [$a vss tailx 16]] \
        $ntap \
        [list mbp $n 9 1 4 ibias [$a vss vbp 4]] \
        [list mbc $n 8 1 1 ibias {vbc vss}] \
        [list m6 $n 10 1 1 ibias {vss o1p}] \
        [list m6a $n 1.48 0.35 1 o1c {vss o1p}] \
        $ntap \
        [list m8 $n 10 0.35 18 o1p [$a vss outn 18]] $ntap]

    # Input pair: ABBAABBA in finger pairs with a dummy finger at each end
    set gates {tail gp gp gn gn gn gn gp gp gp gp gn gn gn gn gp gp tail}
    set columns {tail tail o1n tail o1p tail o1p tail o1n tail o1n tail o1p tail o1p tail o1n tail tail}
    set row2 [list $ntap \
        [list m11 $nl 4 0.5 1 cms {cmc ctail}] \
        [list mbt $nl 2 1.5 1 vbt {vbt vss}] \
        [list m0ca $nl 10 0.5 10 vbt [$a tailx tail 10]] \
        $ntap \
        [list pair $nl 8 0.8 18 $gates $columns] \
        $ntap \
        [list m0cb $nl 10 0.5 10 vbt [$a tail tailx 10]] \
        [list m12 $nl 4 0.5 1 vcm {ctail cmr}] $ntap]

    set row3 [list $ptap \
        [list m9a $pl 28 1.4 10 vbp [$a vdd outp 10]] \
        $ptap \
        [list m9b $pl 28 1.4 10 vbp [$a outp vdd 10]] \
        $ptap \
        [list m3c $pl 4.2 0.35 2 vbc {o1n y1n o1n}] \
        [list m3 $pl 4 0.5 2 cmg {vdd y1n vdd}] \
        [list m13c $pl 3.5 0.35 1 vbc {cmc y13}] \
        [list m13 $pl 3.33 0.5 1 cmc {y13 vdd}] \
        [list mpd $pl 14 1.4 2 vbp {vdd vbp vdd}] \
        [list mpt $pl 7 1.4 1 vbp {vbt vdd}] \
        $ptap \
        [list mpc $pl 1 2 1 vbc {vbc vdd}] \
        [list m14 $pl 3.33 0.5 1 cmr {vdd y14}] \
        [list m14c $pl 3.5 0.35 1 vbc {y14 cmr}] \
        [list m4 $pl 4 0.5 2 cmg {vdd y1p vdd}] \
        [list m4c $pl 4.2 0.35 2 vbc {o1p y1p o1p}] \
        $ptap \
        [list m10a $pl 28 1.4 10 vbp [$a vdd outn 10]] \
        $ptap \
        [list m10b $pl 28 1.4 10 vbp [$a outn vdd 10]] $ptap]
    return [list [lreverse $row1] [lreverse $row2] [lreverse $row3] $ndecoder $pdecoder]
}

# Draw the three rows and their channels from y upwards, centred on x = 0.
# Returns the y of the top of the last channel.
proc opamp::draw {y heights} {
    lassign [specs] row1 row2 row3 ndecoder pdecoder
    lassign $heights h1 h1g h2 h2g h3g h3
    set gap 0.6

    # Row 1 with the decoder nfets at its left end
    set y1 [expr {$y + $h1}]
    set width [rows::width $row1 $gap]
    set x [expr {-$width / 2.0}]
    set dwidth [rows::width $ndecoder 0.9]
    rows::place n [expr {$x - $dwidth - 2.0}] $y1 0.9 $ndecoder ch1 ch1g
    rows::place n $x $y1 $gap $row1 ch1 ch1g
    set c1g [expr {$y1 + 10.6}]

    # Row 2, the input pair in the middle
    set y2 [expr {$c1g + $h1g + $h2}]
    set width [rows::width $row2 $gap]
    rows::place n [expr {-$width / 2.0}] $y2 $gap $row2 ch2 ch2g
    set c2g [expr {$y2 + 10.6}]

    # Row 3, pfets, gates below
    set y3 [expr {$c2g + $h2g + $h3g}]
    set width [rows::width $row3 $gap]
    set x [expr {-$width / 2.0}]
    set dwidth [rows::width $pdecoder 0.9]
    rows::place p [expr {$x - $dwidth - 2.0}] $y3 0.9 $pdecoder ch3 ch3g
    set right [rows::place p $x $y3 $gap $row3 ch3 ch3g]
    draw::rect nwell [expr {$x - $dwidth - 2.6}] [expr {$y3 - 0.6}] [expr {$right + 0.6}] [expr {$y3 + 28.6}]
    set c3 [expr {$y3 + 28.5}]

    set channels [list ch1 $y $y1 ch1g $c1g [expr {$c1g + $h1g}] ch2 [expr {$c1g + $h1g}] $y2 \
        ch2g $c2g [expr {$c2g + $h2g}] ch3g [expr {$c2g + $h2g}] $y3 ch3 $c3 [expr {$c3 + $h3}]]
    return [list $channels [expr {$c3 + $h3}] $y1 $y2 $y3]
}

