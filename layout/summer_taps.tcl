namespace eval summer_taps {
    # Device rows are wired by vertical metal2 stubs to horizontal metal3 tracks in the
    # channel under each row. Nets that reach more than one channel, and the supplies,
    # are joined by vertical metal4 columns.
    variable pitch 0.68         ;# metal3 track pitch: 0.38 um tracks, 0.3 um apart
    variable column_pitch 0.8   ;# metal4 column pitch
    variable gap 0.5            ;# between devices, keeps stubs and diffusions apart
    variable rail 1.0           ;# supply rail width
    # Each steering gate keeps to one channel, so neither needs a column and the two never
    # share a channel: gp above the switch row, gn below it. Strips on gp are contacted at
    # their top end, and devices gated by gn have their gate contact at the bottom.
    variable top_strips {h2_gp hs_gp}
    variable bottom_gates {h2_gn hs_gn}
}

# GEOMETRY
proc summer_taps::snap {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc summer_taps::rect {layer x0 y0 x1 y1} {
    box [format %.3fum [snap $x0]] [format %.3fum [snap $y0]] [format %.3fum [snap $x1]] [format %.3fum [snap $y1]]
    paint $layer
}

# Sizes of a generated nf-finger device, relative to the lower-left of its bounding box:
# width height diffusion_x diffusion_y gate_pad_y.
proc summer_taps::shape {item} {
    lassign $item name type w l nf
    set flipped [flipped $item]
    switch $type {
        n {
            set dx 0.0; set h [expr {$w + 0.57}]
            if {$flipped} { set dy 0.44; set gate 0.165 } else { set dy 0.13; set gate [expr {0.13 + $w + 0.275}] }
        }
        p {
            set dx 0.18; set h [expr {$w + 0.81}]
            if {$flipped} { set dy 0.5; set gate 0.18 } else { set dy 0.31; set gate [expr {0.31 + $w + 0.32}] }
        }
        ntap { return [list 0.77 1.62 0.18 0.31 0] }
        ptap { return [list 0.41 1.26 0.0 0.13 0] }
    }
    set width [expr {$nf * ($l + 0.29) + 0.29 + 2 * $dx}]
    return [list $width $h $dx $dy $gate]
}

# Whether a device has its gate contact below its diffusion.
proc summer_taps::flipped {item} {
    variable bottom_gates
    return [expr {[llength $item] > 6 && [lindex $item 6] in $bottom_gates}]
}

# End of strip i that is contacted, and the sideways step of its stub. A stub that passes
# the gate contact leaves sideways, out of the device, to clear the gate's via.
proc summer_taps::strip_contact {item i} {
    variable top_strips
    set step [expr {$i == 0 ? -0.2 : 0.2}]
    set flipped [flipped $item]
    if {[lindex $item 5 $i] in $top_strips} {
        return [list top [expr {$flipped ? 0 : $step}]]
    }
    return [list bottom [expr {$flipped ? $step : 0}]]
}

# TAPS
proc summer_taps::draw_tap {type x y} {
    if {$type eq "ntap"} {
        set dx 0.18; set dy 0.31; set diff nsubdiff; set cont nsubdiffcont
    } else {
        set dx 0.0; set dy 0.13; set diff psubdiff; set cont psubdiffcont
    }
    set x0 [expr {$x + $dx}]
    set y0 [expr {$y + $dy}]
    rect $diff $x0 $y0 [expr {$x0 + 0.41}] [expr {$y0 + 1.0}]
    rect locali [expr {$x0 + 0.12}] [expr {$y0 + 0.04}] [expr {$x0 + 0.29}] [expr {$y0 + 0.96}]
    rect $cont [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x0 + 0.29}] [expr {$y0 + 0.88}]
    rect metal1 [expr {$x0 + 0.09}] [expr {$y0 + 0.06}] [expr {$x0 + 0.32}] [expr {$y0 + 0.94}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x0 + 0.29}] [expr {$y0 + 0.88}]
}

# VIAS
proc summer_taps::via1 {x y {wide_x 0}} {
    # The extra 0.03 um of metal lies along y for a strip pad and along x for a gate pad.
    if {$wide_x} { set hx 0.16; set hy 0.13 } else { set hx 0.13; set hy 0.16 }
    rect metal1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect metal2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# A wide via2 has its metal2 pad stretched along x, for a metal2 track, and a larger metal3 pad.
proc summer_taps::via2 {x y {wide 0}} {
    if {$wide} { set hx 0.185; set hy 0.14; set h3 0.17 } else { set hx 0.14; set hy 0.185; set h3 0.165 }
    rect metal2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect metal3 [expr {$x - $h3}] [expr {$y - $h3}] [expr {$x + $h3}] [expr {$y + $h3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# A wide via3 lands on a 0.6 um metal3 pad.
proc summer_taps::via3 {x y {wide 0}} {
    if {$wide} { set h3 0.3; set h4 0.17 } else { set h3 0.19; set h4 0.165 }
    rect metal3 [expr {$x - $h3}] [expr {$y - $h3}] [expr {$x + $h3}] [expr {$y + $h3}]
    rect metal4 [expr {$x - $h4}] [expr {$y - $h4}] [expr {$x + $h4}] [expr {$y + $h4}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Metal4 down to a metal1 rail.
proc summer_taps::stack {x y} {
    via3 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.185}] [expr {$x + 0.16}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    via1 $x $y
}

# ROWS
# An item is {name type w l nf strip_nets gate_net} or {name ntap|ptap net}.
# Logic of one DAC in small clusters, nfets then pfets in their own well, so that every
# inverter output stays local to its cluster.
proc summer_taps::dac_logic {p o} {
    foreach k {0 1 2 3 4} first {24 29 34 39 44} {
        set inv_p($k) [list M[expr {$first + $o}] p 0.84 0.15 1 [list vdd ${p}_mb$k] ${p}_m$k]
        set inv_n($k) [list M[expr {$first + 1 + $o}] n 0.42 0.15 1 [list vss ${p}_mb$k] ${p}_m$k]
    }
    set well [list T${p}w ntap vdd]
    set items [list [list T${p}n ptap vss]]
    lappend items $inv_n(0) $inv_n(1) $well $inv_p(0) $inv_p(1)
    lappend items $inv_n(2) $inv_n(3) $well $inv_p(2) $inv_p(3)
    lappend items $inv_n(4) [list M[expr {47 + $o}] n 0.42 0.15 1 [list vss ${p}_sb] ${p}_s]
    lappend items $well $inv_p(4) [list M[expr {46 + $o}] p 0.84 0.15 1 [list vdd ${p}_sb] ${p}_s]
    # cascode gate pull-downs, their pull-ups sit on vcas in the bias row
    lappend items [list M[expr {49 + $o}] n 0.42 0.15 1 [list vss ${p}_ca] ${p}_s]
    lappend items [list M[expr {51 + $o}] n 0.42 0.15 1 [list vss ${p}_cb] ${p}_sb]
    return $items
}

# Inverter and cross-coupled NAND driver of one DAC, placed in the switch row next to the
# sign cascodes. The pfets on gp and gn sit nearest the quad and the cross-coupled nfets next
# to them, so both steering gates end within a few devices of the quad. The lower halves of
# the NAND stacks and the inverter sit furthest out.
# Devices wider than 3 um are split into parallel halves that face each other on their
# drains, which keeps the switch row low and so every stub across it short.
proc summer_taps::dac_driver {p o} {
    set items [split_device M[expr {53 + $o}] n 2.8 [list vss ${p}_db] ${p}_d]
    lappend items {*}[split_device M[expr {52 + $o}] p 4.2 [list vdd ${p}_db] ${p}_d]
    lappend items [list M[expr {61 + $o}] n 3 0.15 1 [list vss ${p}_nn] ${p}_d]
    lappend items [list M[expr {57 + $o}] n 3 0.15 1 [list vss ${p}_np] ${p}_db]
    lappend items [list M[expr {60 + $o}] n 3 0.15 1 [list ${p}_nn ${p}_gn] ${p}_gp]
    lappend items [list M[expr {56 + $o}] n 3 0.15 1 [list ${p}_np ${p}_gp] ${p}_gn]
    lappend items {*}[split_device M[expr {58 + $o}] p 6 [list vdd ${p}_gn] ${p}_d]
    lappend items {*}[split_device M[expr {54 + $o}] p 6 [list vdd ${p}_gp] ${p}_db]
    lappend items [list M[expr {59 + $o}] p 1 0.15 1 [list vdd ${p}_gn] ${p}_gp]
    lappend items [list M[expr {55 + $o}] p 1 0.15 1 [list vdd ${p}_gp] ${p}_gn]
    return $items
}

# Two parallel halves of one device, the second mirrored so that the drains sit side by side.
proc summer_taps::split_device {name type w strips gate} {
    set half [expr {$w / 2.0}]
    return [list [list ${name}a $type $half 0.15 1 $strips $gate] \
        [list ${name}b $type $half 0.15 1 [lreverse $strips] $gate]]
}

# Binary current sources of one DAC, two fingers per item. The two rows hold the two halves of
# a common-centroid sequence, so each bit is spread over both rows and both ends.
proc summer_taps::dac_sources {p o half} {
    set bias nbias_$p
    set name(0) M[expr {23 + $o}]; set name(1) M[expr {28 + $o}]; set name(2) M[expr {33 + $o}]
    set name(3) M[expr {38 + $o}]; set name(4) M[expr {43 + $o}]
    if {$half == 0} { set order {4 3 4 2 4 3 4 1} } else { set order {0 4 3 4 2 4 3 4} }
    # a shorted dummy at each end of the half row
    set items [list [list T${p}c${half}a ptap vss] [list D${p}c${half}a n 2 2 1 {vss vss} vss]]
    foreach bit $order {
        if {$bit == 0} {
            lappend items [list $name(0) n 2 2 1 [list vss ${p}_x0] $bias]
        } else {
            lappend items [list $name($bit)_${half}_[incr count($bit)] n 2 2 2 [list vss ${p}_x$bit vss] $bias]
        }
    }
    lappend items [list D${p}c${half}b n 2 2 1 {vss vss} vss] [list T${p}c${half}b ptap vss]
    return $items
}

# Enable and dump switches, the driver and the sign cascodes of one DAC.
proc summer_taps::dac_switches {p o driver} {
    set items {}
    foreach k {0 1 2 3 4} w {0.42 0.42 0.42 0.84 1.68} first {21 26 31 36 41} {
        set on [expr {$first + $o}]
        set off [expr {$first + 1 + $o}]
        lappend items [list M$off n $w 0.15 1 [list dump ${p}_x$k] ${p}_mb$k]
        lappend items [list M$on n $w 0.15 1 [list ${p}_x$k ${p}_tail] ${p}_m$k]
    }
    lappend items {*}$driver
    if {$p eq "h2"} {
        lappend items {*}[split_device M[expr {19 + $o}] n 4 [list ${p}_tail ${p}_ta] ${p}_ca]
        lappend items {*}[split_device M[expr {20 + $o}] n 4 [list ${p}_tail ${p}_tb] ${p}_cb]
    } else {
        lappend items [list M[expr {19 + $o}] n 2 0.15 1 [list ${p}_tail ${p}_ta] ${p}_ca]
        lappend items [list M[expr {20 + $o}] n 2 0.15 1 [list ${p}_tail ${p}_tb] ${p}_cb]
    }
    return $items
}

# Steering quad of one DAC. Both quads keep this order, unmirrored, so that outp and outn
# each take one drain strip in every pair of strips and their tracks come out equally long.
proc summer_taps::dac_quad {p o} {
    if {$p eq "h2"} { set w 2 } else { set w 1 }
    return [list \
        [list M[expr {15 + $o}] n $w 0.15 1 [list ${p}_ta outp] ${p}_gp] \
        [list M[expr {16 + $o}] n $w 0.15 1 [list outn ${p}_ta] ${p}_gn] \
        [list M[expr {18 + $o}] n $w 0.15 1 [list ${p}_tb outp] ${p}_gn] \
        [list M[expr {17 + $o}] n $w 0.15 1 [list outn ${p}_tb] ${p}_gp]]
}

# The same items in reverse order, each with its strips swapped.
proc summer_taps::mirror {items} {
    set out {}
    foreach item [lreverse $items] {
        if {[llength $item] > 3} {
            lset item 5 [lreverse [lindex $item 5]]
        }
        lappend out $item
    }
    return $out
}

# Rows from the bottom up, each a list of blocks {alignment items}.
proc summer_taps::rows {} {
    # logic of each DAC on either side of the MIM, inputs from the pins below
    set logic [list [list left_of_mim [dac_logic h2 0]] [list right_of_mim [dac_logic hs 47]]]

    # local bias: pfet mirror units interleaved between dummies, then the nfet diodes
    set bias [list [list Tpb0 ntap vdd] [list Dpb0 p 1 0.5 1 {vdd vdd} vdd]]
    lappend bias [list M48 p 0.84 0.15 1 {vcas h2_ca} h2_s] [list M50 p 0.84 0.15 1 {vcas h2_cb} h2_sb]
    set drain(8) pbias; set drain(9) nbias_h2; set drain(10) nbias_hs; set drain(13) vcas
    foreach m {9 10 8 9 13 10 9 8 10 9 13 10 9 8 13 10 9} {
        lappend bias [list M${m}_[incr count($m)] p 1 0.5 1 [list vdd $drain($m)] pbias]
    }
    lappend bias [list M95 p 0.84 0.15 1 {vcas hs_ca} hs_s] [list M97 p 0.84 0.15 1 {vcas hs_cb} hs_sb]
    lappend bias [list Dpb1 p 1 0.5 1 {vdd vdd} vdd] GAP
    # vtail mirror and vcas diode next to the pfets they feed and the MIM under them
    lappend bias [list Tnb0 ptap vss] [list M7 n 2 0.5 1 {pbias vss} vtail] [list M14 n 0.42 1.5 1 {vcas vss} vcas]
    lappend bias [list Dnb0 n 2 2 1 {vss vss} vss]
    lappend bias [list M11 n 2 2 8 {vss nbias_h2 vss nbias_h2 vss nbias_h2 vss nbias_h2 vss} nbias_h2]
    lappend bias [list M12 n 2 2 12 {vss nbias_hs vss nbias_hs vss nbias_hs vss nbias_hs vss nbias_hs vss nbias_hs vss} nbias_hs]
    lappend bias [list Dnb1 n 2 2 1 {vss vss} vss]

    # switches and steering, the dump pair in the middle under the outputs
    set switch [concat [list [list Tsw0 ptap vss]] [dac_switches h2 0 [dac_driver h2 0]] [dac_quad h2 0] \
        [list [list M5 n 2 0.3 1 {dump outp} vdd] [list M6 n 2 0.3 1 {outn dump} vdd]] \
        [dac_quad hs 47] [mirror [dac_switches hs 47 [dac_driver hs 47]]] [list [list Tsw1 ptap vss]]]

    set sources {}
    foreach half {0 1} {
        lappend sources [list [list left_of_center [dac_sources h2 0 $half]] \
            [list right_of_center [dac_sources hs 47 $half]]]
    }
    return [list $logic [list [list center $bias]] {*}$sources [list [list center $switch]]]
}

# Nets that take the tracks nearest their row first, in this order, so that their stubs
# stay short: the steering gates and the NAND stacks, the outputs, the DAC's cell nodes,
# then the driver's input.
proc summer_taps::rank {net} {
    set i 0
    foreach pattern {*_gp *_gn *_np *_nn outp outn *_tail *_ta *_tb *_x4 *_x3 *_x2 *_x1 *_x0 *_d *_db} {
        if {[string match $pattern $net]} { return $i }
        incr i
    }
    return $i
}

# Whether track k is taken for a segment of net, where it overlaps another segment. Two
# segments never share a track. Pairs of nets that never take neighbouring tracks: the
# DAC tails beside the busy dump line, and the two cascode gates of a DAC. The steering
# gates have no neighbour at all and keep two empty tracks between them, because they
# switch in opposite directions.
proc summer_taps::taken {tracks net x0 x1 k} {
    set apart {h2_tail dump hs_tail dump h2_ca h2_cb hs_ca hs_cb outp outn}
    set alone {h2_gp h2_gn hs_gp hs_gn}
    foreach t $tracks {
        lassign $t other a b j
        if {$b + 0.75 < $x0 || $a > $x1 + 0.75} { continue }
        set distance [expr {abs($j - $k)}]
        if {$distance == 0} { return 1 }
        if {$distance == 1 && ($net in $alone || $other in $alone)} { return 1 }
        if {$distance <= 2 && $net in $alone && $other in $alone} { return 1 }
        foreach {n1 n2} $apart {
            if {$distance == 1 && (($net eq $n1 && $other eq $n2) || ($net eq $n2 && $other eq $n1))} { return 1 }
        }
    }
    return 0
}

# Substrate and well taps every 14 um or less along a block (latch-up rule LU.2 and LU.3).
proc summer_taps::add_taps {items} {
    variable gap
    set out {}
    set x 0
    set last(n) -100
    set last(p) -100
    foreach item $items {
        if {$item eq "GAP"} { lappend out GAP; set x [expr {$x + 2.0}]; continue }
        set type [lindex $item 1]
        set w [lindex [shape $item] 0]
        if {$type in {n p} && $x + $w - $last($type) > 14.0} {
            if {$type eq "n"} { set tap [list T[incr count] ptap vss] } else { set tap [list T[incr count] ntap vdd] }
            lappend out $tap
            set last($type) $x
            set x [expr {$x + [lindex [shape $tap] 0] + $gap}]
        }
        if {$type eq "ptap"} { set last(n) $x }
        if {$type eq "ntap"} { set last(p) $x }
        lappend out $item
        set x [expr {$x + $w + $gap}]
    }
    return [list $out [expr {$x - $gap}]]
}

# DRAWING
proc draw_summer_taps {} {
    global taps_pin
    namespace upvar summer_taps pitch pitch column_pitch column_pitch gap gap rail rail
    set rows [summer_taps::rows]
    set nrows [llength $rows]

    set mim_w 11.86
    set mim_h 10.4

    # block widths set the centre line: the MIM sits on it, between the two logic blocks
    set half 0
    for {set r 0} {$r < $nrows} {incr r} {
        set blocks($r) {}
        foreach block [lindex $rows $r] {
            lassign $block align items
            lassign [summer_taps::add_taps $items] items w
            lappend blocks($r) [list $align $items $w]
            switch $align {
                center { set need [expr {$w / 2.0}] }
                left_of_mim - right_of_mim { set need [expr {$w + $mim_w / 2.0 + 1.5}] }
                default { set need [expr {$w + 1.0}] }
            }
            set half [expr {max($half, $need)}]
        }
    }
    set middle [summer_taps::snap [expr {$half + 1.0}]]
    set width [summer_taps::snap [expr {2 * $middle}]]
    set mim_x [summer_taps::snap [expr {$middle - $mim_w / 2.0}]]
    set mim_y [expr {$rail + 0.8}]

    # place items along x, collect terminals per channel: channel c lies under row c
    for {set c 0} {$c <= $nrows} {incr c} { set low($c) {}; set high($c) {} }
    for {set r 0} {$r < $nrows} {incr r} {
        set height($r) 0
        set placed($r) {}
        foreach block $blocks($r) {
            lassign $block align items w
            switch $align {
                center { set x [expr {$middle - $w / 2.0}] }
                left_of_mim { set x [expr {$mim_x - 1.5 - $w}] }
                right_of_mim { set x [expr {$mim_x + $mim_w + 1.5}] }
                left_of_center { set x [expr {$middle - 1.0 - $w}] }
                right_of_center { set x [expr {$middle + 1.0}] }
            }
            set x [summer_taps::snap $x]
            foreach item $items {
                if {$item eq "GAP"} { set x [expr {$x + 2.0}]; continue }
                lassign [summer_taps::shape $item] w h dx dy gy
                lappend placed($r) [list $item $x]
                if {$h > $height($r)} { set height($r) $h }
                if {[llength $item] == 3} {
                    lappend high($r) [list [lindex $item 2] [expr {$x + $dx + 0.205}] $r [expr {$dy + 0.06}]]
                } else {
                    lassign $item name type wd l nf strips gate
                    set i 0
                    foreach net $strips {
                        lassign [summer_taps::strip_contact $item $i] end step
                        set xt [expr {$x + $dx + 0.145 + $i * ($l + 0.29) + $step}]
                        if {$end eq "top"} {
                            lappend low([expr {$r + 1}]) [list $net $xt $r [expr {$dy + $wd - 0.16}]]
                        } else {
                            lappend high($r) [list $net $xt $r $dy]
                        }
                        incr i
                    }
                    set j [expr {$nf / 2}]
                    set xg [expr {$x + $dx + 0.29 + $j * ($l + 0.29) + $l / 2.0}]
                    if {[summer_taps::flipped $item]} {
                        lappend high($r) [list $gate $xg $r [expr {$gy - 0.16}]]
                    } else {
                        lappend low([expr {$r + 1}]) [list $gate $xg $r $gy]
                    }
                }
                set x [expr {$x + $w + $gap}]
            }
        }
    }

    # Pins: digital inputs under their inverters, vtail over the h2 quad. The outputs leave
    # on metal4 columns that rise from their track under the switch row to the top edge.
    set bottom_pins {}
    foreach item_x $placed(0) {
        lassign $item_x item x
        lassign $item name
        foreach {p o} {h2 0 hs 47} {
            foreach k {0 1 2 3 4} first {25 30 35 40 45} {
                if {$name eq "M[expr {$first + $o}]"} { lappend bottom_pins ${p}_m$k [expr {$x + 0.365}] }
            }
            if {$name eq "M[expr {47 + $o}]"} { lappend bottom_pins ${p}_s [expr {$x + 0.365}] }
        }
    }
    # d enters below its driver, moved outwards clear of the code pins
    foreach item_x $placed([expr {$nrows - 1}]) {
        lassign $item_x item x
        foreach {p o} {h2 0 hs 47} step {-0.8 0.8} {
            if {[lindex $item 0] ne "M[expr {53 + $o}]a"} { continue }
            set xd [expr {$x + 0.365}]
            while {[llength [lmap {n xp} $bottom_pins {expr {abs($xp - $xd) < 1.0 ? 1 : [continue]}}]]} {
                set xd [expr {$xd + $step}]
            }
            lappend bottom_pins ${p}_d $xd
        }
    }
    set top_pins {}
    foreach item_x $placed([expr {$nrows - 1}]) {
        lassign $item_x item x
        if {[lindex $item 0] eq "M5"} { set x5 $x }
    }
    set axis [expr {$x5 + 1.13}]
    lappend top_pins vtail [expr {$axis - 6.0}]
    foreach {net x} $bottom_pins { lappend low(0) [list $net $x -1 0] }
    foreach {net x} $top_pins { lappend high($nrows) [list $net $x $nrows 0] }

    # Supply terminals far apart along a channel get their own tracks and columns down
    # to the rails, so no supply track runs the whole width.
    for {set c 0} {$c <= $nrows} {incr c} {
        foreach group {low high} {
            set terms {}
            set others {}
            foreach t [set ${group}($c)] {
                if {[lindex $t 0] in {vss vdd}} { lappend terms $t } else { lappend others $t }
            }
            foreach net {vss vdd} {
                set last -100
                set n 0
                foreach t [lsort -real -index 1 $terms] {
                    if {[lindex $t 0] ne $net} { continue }
                    if {[lindex $t 1] - $last > 6.0} { incr n }
                    set last [lindex $t 1]
                    lset t 0 "$net:$c:$group:$n"
                    lappend others $t
                }
            }
            set ${group}($c) $others
        }
    }

    # columns: every net seen in more than one channel group, and the supplies
    for {set c 0} {$c <= $nrows} {incr c} {
        foreach group {low high} {
            foreach t [set ${group}($c)] {
                lassign $t net x
                dict lappend seen $net "$group$c"
                dict lappend xs $net $x
                set lo($net) [expr {[info exists lo($net)] ? min($lo($net), $c) : $c}]
                set hi($net) [expr {[info exists hi($net)] ? max($hi($net), $c) : $c}]
            }
        }
    }
    set nets [lsort [dict keys $seen]]
    foreach net $nets {
        if {[string match vss:* $net]} { set lo($net) -1 }
        if {[string match vdd:* $net]} { set hi($net) [expr {$nrows + 1}] }
    }
    foreach net {outp outn} { set hi($net) [expr {$nrows + 1}] }
    # vcas first, so that it takes the column that drops onto the MIM's top plate
    set nets [concat vcas [lsearch -all -inline -not $nets vcas]]
    # Columns of the switching nets keep an empty column pitch on each side.
    set switching {h2_d hs_d h2_db hs_db h2_gp h2_gn hs_gp hs_gn outp outn}
    set used {}
    foreach net $nets {
        set supply [regexp {^(vss|vdd):} $net]
        set output [expr {$net in {outp outn}}]
        if {[llength [lsort -unique [dict get $seen $net]]] < 2 && !$supply && $net ne "vcas" && !$output} { continue }
        set list [lsort -real [dict get $xs $net]]
        set want [lindex $list [expr {[llength $list] / 2}]]
        if {$net eq "vcas"} { set want $middle; set lo(vcas) 0 }
        # outn rises over the input pair's outn drains, outp over the pair's outp drains
        if {$net eq "outn"} { set want [expr {$axis - 1.5}] }
        if {$net eq "outp"} { set want [expr {$axis + 1.5}] }
        set best ""
        for {set k 0} {$k < 400} {incr k} {
            # the first and last 2 um of the rails stay free for the straps of the top cell
            set cx [expr {2.6 + $k * $column_pitch}]
            if {$cx > $width - 2.6} { break }
            set free 1
            foreach u $used {
                lassign $u ux ulo uhi unet
                set space 0.01
                if {$net in $switching || $unet in $switching} { set space [expr {2 * $column_pitch - 0.01}] }
                if {$net in {h2_d hs_d} || $unet in {h2_d hs_d}} { set space [expr {3 * $column_pitch - 0.01}] }
                if {[lsort [list $net $unet]] in {{h2_ca h2_cb} {hs_ca hs_cb}}} { set space [expr {2 * $column_pitch - 0.01}] }
                if {[lsort [list $net $unet]] eq {outn outp}} { set space [expr {3 * $column_pitch - 0.01}] }
                if {abs($ux - $cx) < $space && !($hi($net) < $ulo - 1 || $lo($net) > $uhi + 1)} { set free 0 }
            }
            # Only vcas may cross the MIM. Other columns keep 1.8 um from it, so that a track
            # ending at one keeps the spacing between the MIM and unrelated metal3.
            if {$net ne "vcas" && $lo($net) <= 1 && $cx > $mim_x - 1.8 && $cx < $mim_x + $mim_w + 1.8} { set free 0 }
            if {$net eq "vcas" && ($cx < $mim_x + 1.0 || $cx > $mim_x + 9.5)} { set free 0 }
            # keep rail stacks clear of the pins crossing the rails
            if {[string match vss:* $net]} { foreach {pn px} $bottom_pins { if {abs($px - $cx) < 0.8} { set free 0 } } }
            if {[string match vdd:* $net]} { foreach {pn px} $top_pins { if {abs($px - $cx) < 0.8} { set free 0 } } }
            if {$free && ($best eq "" || abs($cx - $want) < abs($best - $want))} { set best $cx }
        }
        if {$best eq ""} { error "no column for $net" }
        set column($net) $best
        lappend used [list $best $lo($net) $hi($net) $net]
    }

    # tracks: left-edge packing per channel group, lower group for stubs rising from below
    for {set c 0} {$c <= $nrows} {incr c} {
        foreach group {low high} {
            set segs {}
            foreach net [lsort -unique [lmap t [set ${group}($c)] {lindex $t 0}]] {
                set list [lmap t [set ${group}($c)] {expr {[lindex $t 0] eq $net ? [lindex $t 1] : [continue]}}]
                if {[info exists column($net)]} { lappend list $column($net) }
                set x0 [tcl::mathfunc::min {*}$list]
                set x1 [tcl::mathfunc::max {*}$list]
                # metal3 minimum area
                if {$x1 - $x0 < 0.5} { set x1 [expr {$x0 + 0.5}] }
                lappend segs [list $net $x0 $x1]
            }
            # Rank 0 is the track nearest the row whose terminals the group holds. The sort
            # is stable, so segments of equal rank keep their order along x.
            set order [lsort -real -index 1 $segs]
            set order [lsort -command {apply {{a b} {
                expr {[summer_taps::rank [lindex $a 0]] - [summer_taps::rank [lindex $b 0]]}
            }}} $order]
            set track($c,$group) {}
            set count($c,$group) 0
            foreach seg $order {
                lassign $seg net x0 x1
                set k 0
                while {[summer_taps::taken $track($c,$group) $net $x0 $x1 $k]} { incr k }
                lappend track($c,$group) [list $net $x0 $x1 $k]
                set count($c,$group) [expr {max($count($c,$group), $k + 1)}]
            }
            if {$group eq "high"} {
                set n $count($c,$group)
                set track($c,$group) [lmap t $track($c,$group) {lset t 3 [expr {$n - 1 - [lindex $t 3]}]}]
            }
        }
    }

    # y of channels and rows, the row above the MIM starts clear of it
    set y $rail
    for {set c 0} {$c <= $nrows} {incr c} {
        set floor($c) [expr {$y + 0.3}]
        set split($c) [expr {$floor($c) + $count($c,low) * $pitch}]
        set y [expr {$split($c) + $count($c,high) * $pitch + 0.1}]
        if {$c == 0} { set y [expr {max($y, $mim_y + $mim_h + 0.2 - $height(0))}] }
        if {$c < $nrows} {
            set row_y($c) [summer_taps::snap $y]
            set y [expr {$row_y($c) + $height($c)}]
        }
    }
    set height_all [summer_taps::snap [expr {$y + 0.4 + $rail}]]

    if {$floor(1) < $mim_y + $mim_h + 0.5} { error "channel 1 overlaps the MIM" }

    load summer_taps -silent
    select top cell
    select area
    delete

    # RAILS
    summer_taps::rect metal1 0 0 $width $rail
    summer_taps::rect metal1 0 [expr {$height_all - $rail}] $width $height_all

    # DEVICES
    for {set r 0} {$r < $nrows} {incr r} {
        set run {}
        foreach item_x $placed($r) {
            lassign $item_x item x
            lassign [summer_taps::shape $item] w h dx dy gy
            set y0 $row_y($r)
            lassign $item name type
            if {$type in {p ntap}} {
                if {$run eq ""} { set run [list $x $h] }
                lset run 1 [expr {max([lindex $run 1], $h)}]
                set run_end [expr {$x + $w}]
            } elseif {$run ne ""} {
                summer_taps::rect nwell [lindex $run 0] $y0 $run_end [expr {$y0 + [lindex $run 1]}]
                set run ""
            }
            if {$type in {ntap ptap}} {
                summer_taps::draw_tap $type $x $y0
                summer_taps::via1 [expr {$x + $dx + 0.205}] [expr {$y0 + $dy + 0.06 + 0.16}]
                continue
            }
            lassign $item name type wd l nf strips gate
            box [format %.3fum $x] [format %.3fum $y0] [format %.3fum $x] [format %.3fum $y0]
            set flipped [summer_taps::flipped $item]
            magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 $name w $wd l $l nf $nf m 1 \
                guard 0 topc [expr {!$flipped}] botc $flipped full_metal 1
            set g0 [expr {$x + $dx + 0.29 + $l / 2.0}]
            set g1 [expr {$g0 + ($nf - 1) * ($l + 0.29)}]
            set gx [expr {$g0 + ($nf / 2) * ($l + 0.29)}]
            if {$nf > 1} {
                summer_taps::rect metal1 [expr {$g0 - $l / 2.0 + 0.02}] [expr {$y0 + $gy - 0.115}] \
                    [expr {$g1 + $l / 2.0 - 0.02}] [expr {$y0 + $gy + 0.115}]
            }
            summer_taps::via1 $gx [expr {$y0 + $gy}] 1
            for {set i 0} {$i <= $nf} {incr i} {
                lassign [summer_taps::strip_contact $item $i] end step
                set xstrip [expr {$x + $dx + 0.145 + $i * ($l + 0.29)}]
                set yv [expr {$end eq "top" ? $y0 + $dy + $wd - 0.16 : $y0 + $dy + 0.16}]
                summer_taps::via1 $xstrip $yv
                if {$step != 0} {
                    summer_taps::rect metal2 [expr {min($xstrip, $xstrip + $step) - 0.07}] [expr {$yv - 0.07}] \
                        [expr {max($xstrip, $xstrip + $step) + 0.07}] [expr {$yv + 0.07}]
                }
            }
        }
        if {$run ne ""} {
            summer_taps::rect nwell [lindex $run 0] $row_y($r) $run_end [expr {$row_y($r) + [lindex $run 1]}]
        }
    }

    # TRACKS AND STUBS
    for {set c 0} {$c <= $nrows} {incr c} {
        foreach group {low high} {
            foreach t $track($c,$group) {
                lassign $t net x0 x1 k
                set ty($c,$group,$net) [expr {($group eq "low" ? $floor($c) : $split($c)) + ($k + 0.5) * $pitch}]
                set yt $ty($c,$group,$net)
                summer_taps::rect metal3 [expr {$x0 - 0.2}] [expr {$yt - 0.19}] [expr {$x1 + 0.2}] [expr {$yt + 0.19}]
                if {[info exists column($net)]} { summer_taps::via3 $column($net) $yt }
                dict lappend levels $net $yt
            }
            foreach t [set ${group}($c)] {
                lassign $t net x r yoff
                set yt $ty($c,$group,$net)
                if {$r < 0} {
                    set yp 0
                } elseif {$r >= $nrows} {
                    set yp $height_all
                } else {
                    set yp [expr {$row_y($r) + $yoff + 0.16}]
                    if {$group eq "low"} { set yp [expr {$row_y($r) + $yoff}] }
                }
                if {$r < 0 || $r >= $nrows} {
                    summer_taps::rect metal2 [expr {$x - 0.15}] [expr {min($yp, $yt)}] [expr {$x + 0.15}] [expr {max($yp, $yt)}]
                } else {
                    summer_taps::rect metal2 [expr {$x - 0.07}] [expr {min($yp, $yt)}] [expr {$x + 0.07}] [expr {max($yp, $yt)}]
                }
                summer_taps::via2 $x $yt
            }
        }
    }

    # COLUMNS
    set rail_vss [expr {$rail / 2.0}]
    set rail_vdd [expr {$height_all - $rail / 2.0}]
    set landing [expr {$mim_y + $mim_h / 2.0}]
    foreach net [array names column] {
        set list [dict get $levels $net]
        if {[string match vss:* $net]} { lappend list $rail_vss; summer_taps::stack $column($net) $rail_vss }
        if {[string match vdd:* $net]} { lappend list $rail_vdd; summer_taps::stack $column($net) $rail_vdd }
        if {$net eq "vcas"} { lappend list $landing }
        if {$net in {outp outn}} { lappend list [expr {$height_all - 0.165}] }
        set y0 [tcl::mathfunc::min {*}$list]
        set y1 [tcl::mathfunc::max {*}$list]
        if {$y1 - $y0 < 0.8} { set y1 [expr {$y0 + 0.8}] }
        summer_taps::rect metal4 [expr {$column($net) - 0.165}] [expr {$y0 - 0.165}] \
            [expr {$column($net) + 0.165}] [expr {$y1 + 0.165}]
    }

    # MIM: the vcas column lands on the top plate, the bottom plate drops to the vss rail
    box [format %.3fum $mim_x] [format %.3fum $mim_y] [format %.3fum $mim_x] [format %.3fum $mim_y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C3 w 10 l 10 nx 1 ny 1
    summer_taps::rect metal3 [expr {$mim_x + 2.0}] 0.2 [expr {$mim_x + 6.0}] [expr {$mim_y + 0.1}]
    foreach dx {2.5 3.5 4.5 5.5} {
        summer_taps::rect metal2 [expr {$mim_x + $dx - 0.16}] [expr {$rail_vss - 0.185}] [expr {$mim_x + $dx + 0.16}] [expr {$rail_vss + 0.185}]
        summer_taps::rect via2 [expr {$mim_x + $dx - 0.14}] [expr {$rail_vss - 0.14}] [expr {$mim_x + $dx + 0.14}] [expr {$rail_vss + 0.14}]
        summer_taps::via1 [expr {$mim_x + $dx}] $rail_vss
    }

    # PINS
    array unset taps_pin
    set top [expr {$height_all - $rail}]
    set taps_pin(vss) [list 0 0 $width $rail metal1]
    set taps_pin(vdd) [list 0 $top $width $height_all metal1]
    foreach {net x} $bottom_pins {
        set taps_pin($net) [list [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 1.0 metal2]
    }
    foreach {net x} $top_pins {
        set taps_pin($net) [list [expr {$x - 0.15}] $top [expr {$x + 0.15}] $height_all metal2]
    }
    foreach net {outp outn} {
        set taps_pin($net) [list [expr {$column($net) - 0.165}] $top [expr {$column($net) + 0.165}] $height_all metal4]
    }
    foreach net [array names taps_pin] {
        set taps_pin($net) [lmap v $taps_pin($net) {
            expr {[string is double $v] ? [format %.3f [summer_taps::snap $v]] : $v}
        }]
    }
    foreach net [array names taps_pin] {
        lassign $taps_pin($net) x0 y0 x1 y1 layer
        box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
        label $net c $layer
        port make
    }
    select top cell
}
