# Top cell of the summer: input pair, degeneration, main tails, loads and the
# replica loop, around one instance of summer_taps.

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir summer_taps.tcl]
set gds_path [file join [file dirname $layout_dir] build layout summer.gds]

drc off
snap internal

# DRAWING HELPERS

proc f {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box [f $x0]um [f $y0]um [f $x1]um [f $y1]um
    paint $layer
}

# Wires: metal1 0.23, metal2 0.28, metal3 0.34, metal4 0.8 wide
proc hwire {layer y x0 x1} {
    set half [dict get {metal1 0.115 metal2 0.14 metal3 0.17 metal4 0.4} $layer]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1} {
    set half [dict get {metal1 0.115 metal2 0.14 metal3 0.17 metal4 0.4} $layer]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# The taps' vias with the wide pads: stretched sideways, they give the one-axis enclosure
# that both decks ask for.
proc via1 {x y} {summer_taps::via1 $x $y 1}
proc via2 {x y} {summer_taps::via2 $x $y 1}
proc via3 {x y} {summer_taps::via3 $x $y 1}

proc via12 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    via1 $x $y
    via2 $x $y
}

# DEVICES
# Every transistor row is one kit device with nf fingers in its own guard ring.
# Geometry is in um with the ring's lower-left centre line at (x, y).

proc mos {name device w l nf x y} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    magic::gencell sky130::$device $name w $w l $l nf $nf m 1 guard 1 topc 1 botc 0 full_metal 1
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    select clear
    set bw [expr {($bx1 - $bx0) * 0.005}]
    set bh [expr {($by1 - $by0) * 0.005}]
    set pitch [expr {($bw - 1.67) / $nf}]
    set ytop [expr {[string match *pfet* $device] ? 0.83 : 0.785}]
    set ybot [expr {$bh - 0.53 - $w - $ytop}]
    # short gates get their contacts alternately at the bottom and the top
    set alternate [expr {$ybot > 0.6}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [expr {$x + 0.57 + $k * $pitch}]}
    set gates {}
    set sides {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {[lindex $strips $k] + $pitch / 2.0}]
        lappend sides [expr {$alternate && $k % 2 == 0 ? "bottom" : "top"}]
    }
    set sy0 [expr {$y + $ybot}]
    set sy1 [expr {$sy0 + $w}]
    set top [expr {$sy1 + $ytop}]
    return [dict create x $x y $y right [expr {$x + $bw - 0.53}] top $top sy0 $sy0 sy1 $sy1 \
        strips $strips gates $gates sides $sides pitch $pitch half [expr {max(0.145, ($l - 0.04) / 2.0)}] \
        top0 [expr {$top - 0.625}] top1 [expr {$top - 0.395}] bottom0 [expr {$y + 0.395}] bottom1 [expr {$y + 0.625}]]
}

proc sx {g k} {return [lindex [dict get $g strips] $k]}
proc gx {g k} {return [lindex [dict get $g gates] $k]}

proc pad_rows {g side} {
    if {$side eq "top"} {return [list [dict get $g top0] [dict get $g top1]]}
    return [list [dict get $g bottom0] [dict get $g bottom1]]
}

# metal2 track with via1 on the listed strips
proc track {g strips y {left ""} {right ""}} {
    set xs {}
    foreach k $strips {
        via1 [sx $g $k] $y
        lappend xs [sx $g $k]
    }
    set x0 [expr {$left eq "" ? [tcl::mathfunc::min {*}$xs] : $left}]
    set x1 [expr {$right eq "" ? [tcl::mathfunc::max {*}$xs] : $right}]
    hwire metal2 $y $x0 $x1
}

# metal1 strap over the gate contacts of fingers k0 to k1 on one side
proc strap {g side k0 k1 {left ""} {right ""}} {
    lassign [pad_rows $g $side] y0 y1
    set half [dict get $g half]
    set x0 [expr {$left eq "" ? [gx $g $k0] - $half : $left}]
    set x1 [expr {$right eq "" ? [gx $g $k1] + $half : $right}]
    rect metal1 $x0 $y0 $x1 $y1
}

# via1 on a gate strap, pushed out of the row or into it; returns its centre
proc gate_via {g side x {push out}} {
    lassign [pad_rows $g $side] y0 y1
    if {($side eq "top") == ($push eq "out")} {
        set yc [expr {$y0 + 0.13}]
    } else {
        set yc [expr {$y1 - 0.13}]
    }
    via1 $x $yc
    return $yc
}

proc gate_stack {g side x {push out}} {
    set yc [gate_via $g $side $x $push]
    via2 $x $yc
    return $yc
}

# strip k's metal1 carried up or down to y
proc strip_to {g k y} {
    set x [sx $g $k]
    set edge [expr {$y > [dict get $g sy1] ? [dict get $g sy0] : [dict get $g sy1]}]
    rect metal1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y
}

# end dummy: gate, and both sides, on the net of the outer strip
proc dummy {g k outer} {
    set side [lindex [dict get $g sides] $k]
    lassign [pad_rows $g $side] y0 y1
    set x [sx $g $outer]
    set half [dict get $g half]
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.115}] [dict get $g sy0] [expr {$x + 0.115}] $y1
    } else {
        rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] [dict get $g sy1]
    }
    rect metal1 [expr {min($x - 0.115, [gx $g $k] - $half)}] $y0 [expr {max($x + 0.115, [gx $g $k] + $half)}] $y1
}

# mcon and metal1 on one side of the guard ring
proc ring_tie {g side {from ""} {to ""}} {
    set x0 [dict get $g x]
    set y0 [dict get $g y]
    set x1 [dict get $g right]
    set y1 [dict get $g top]
    switch $side {
        bottom {set line $y0; set a $x0; set b $x1; set horizontal 1}
        top {set line $y1; set a $x0; set b $x1; set horizontal 1}
        left {set line $x0; set a $y0; set b $y1; set horizontal 0}
        right {set line $x1; set a $y0; set b $y1; set horizontal 0}
    }
    set a [expr {$from eq "" ? $a + 0.395 : $from}]
    set b [expr {$to eq "" ? $b - 0.395 : $to}]
    if {$horizontal} {
        rect mcon $a [expr {$line - 0.085}] $b [expr {$line + 0.085}]
        rect metal1 [expr {$a - 0.06}] [expr {$line - 0.115}] [expr {$b + 0.06}] [expr {$line + 0.115}]
    } else {
        rect mcon [expr {$line - 0.085}] $a [expr {$line + 0.085}] $b
        rect metal1 [expr {$line - 0.115}] [expr {$a - 0.06}] [expr {$line + 0.115}] [expr {$b + 0.06}]
    }
}

# res_high_po array of nx bodies side by side in one guard ring
proc res {name device width length nx x y} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    magic::gencell sky130::$device $name l $length nx $nx guard 1
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    select clear
    set bw [expr {($bx1 - $bx0) * 0.005}]
    set bh [expr {($by1 - $by0) * 0.005}]
    set pitch [expr {$nx > 1 ? ($bw - 1.66 - $width) / ($nx - 1) : 0}]
    set heads {}
    for {set k 0} {$k < $nx} {incr k} {lappend heads [expr {$x + 0.565 + $k * $pitch + $width / 2.0}]}
    set top [expr {$y + $bh - 0.53}]
    return [dict create x $x y $y right [expr {$x + $bw - 0.53}] top $top heads $heads width $width \
        low [expr {$y + 1.65}] high [expr {$top - 1.65}]]
}

proc hx {r k} {return [lindex [dict get $r heads] $k]}

# metal1 bridge between the heads of bodies k0 and k1 at one end
proc bridge {r end k0 k1} {
    set yc [dict get $r $end]
    set half [expr {[dict get $r width] / 2.0 - 0.05}]
    rect metal1 [expr {[hx $r $k0] - $half}] [expr {$yc - 0.3}] [expr {[hx $r $k1] + $half}] [expr {$yc + 0.3}]
}

# a dummy body's head joined to the ring beside it
proc res_dummy {r k side} {
    set half [expr {[dict get $r width] / 2.0 - 0.05}]
    set ring [dict get $r [expr {$side eq "left" ? "x" : "right"}]]
    foreach end {low high} {
        set yc [dict get $r $end]
        rect metal1 [expr {min($ring - 0.115, [hx $r $k] - $half)}] [expr {$yc - 0.3}] \
            [expr {max($ring + 0.115, [hx $r $k] + $half)}] [expr {$yc + 0.3}]
        rect mcon [expr {$ring - 0.085}] [expr {$yc - 0.2}] [expr {$ring + 0.085}] [expr {$yc + 0.2}]
    }
}

proc port_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# TAPS AND FRAME

draw_summer_taps
load summer
box 0um 0um 0um 0um
getcell summer_taps
lassign [box values] tx0 ty0 tx1 ty1
set taps_width [expr {($tx1 - $tx0) * 0.005}]
set taps_height [expr {($ty1 - $ty0) * 0.005}]
set base $taps_height

proc pin {name index} {
    global taps_pin
    return [lindex $taps_pin($name) $index]
}

# ring centre line of the bottom rows, which sits on the vss rail
set row_y [expr {$base + 1.45}]
set vss_rail0 [expr {$base + 1.2}]
set vss_rail1 [expr {$base + 1.7}]
set left_edge -3.0

# vss rail, joined to the taps rail at its left end
rect metal1 $left_edge $vss_rail0 $taps_width $vss_rail1
rect metal1 $left_edge [pin vss 1] [expr {[pin vss 0] + 0.2}] [pin vss 3]

# level of the metal2 jog from the taps' vtail pin
set jog(vtail) [expr {$base + 0.7}]

# vdd stub on the top edge of the taps rail, lifted to metal2 at x
proc vdd_drop {x} {
    global base
    set rail_top [pin vdd 3]
    rect metal1 [expr {$x - 0.2}] [expr {$rail_top - 0.4}] [expr {$x + 0.2}] [expr {$base + 0.45}]
    via1 $x [expr {$base + 0.2}]
    return [expr {$base + 0.2}]
}

# top pin of the taps carried to metal3 and along its jog level to x
proc pin_jog {name x} {
    global base jog
    set x0 [pin $name 0]
    set x1 [pin $name 2]
    set xc [expr {($x0 + $x1) / 2.0}]
    if {$x1 - $x0 < 0.37} {set x0 [expr {$xc - 0.185}]; set x1 [expr {$xc + 0.185}]}
    rect metal2 $x0 [expr {[pin $name 3] - 0.3}] $x1 [expr {$base + 0.4}]
    via2 $xc [expr {$base + 0.2}]
    vwire metal3 $xc [expr {$base + 0.2}] $jog($name)
    via2 $xc $jog($name)
    hwire metal2 $jog($name) $xc $x
    via2 $x $jog($name)
}

# LEVELS
# Tracks of the bottom rows (metal2)
set t_ot [expr {$base + 2.4}]
set t_vdd [expr {$base + 2.65}]
set t_oa [expr {$base + 3.4}]
set t_rep [expr {$base + 3.9}]
set t_pg [expr {$base + 4.4}]
set t_rx [expr {$base + 4.9}]
set t_vtail [expr {$base + 5.4}]
set t_rx2 [expr {$base + 2.5}]
set t_sp [expr {$base + 2.5}]
set t_sn [expr {$base + 3.3}]

# Channel over the replica rows, under the MIM (metal2)
set c_shield0 [expr {$base + 7.2}]
set c_inp [expr {$base + 7.7}]
set c_shield [expr {$base + 8.2}]
set c_inn [expr {$base + 8.7}]
set c_shield2 [expr {$base + 9.2}]
set c_vref [expr {$base + 9.7}]
set c_rep [expr {$base + 10.2}]
set c_pg [expr {$base + 10.7}]

# REPLICA ROWS
# Left to right: cascode MRC, amplifier tail MOT, amplifier pair MOA/MOB, PMOS row
# (mirror MOPA/MOPB and MP), then MRT and MD beside the main tails so they share vtail.

set gap 1.2                            ;# ring to ring, clears the PMOS well
set mrc [mos mrc sky130_fd_pr__nfet_01v8 4 0.15 6 1.0 $row_y]
set mot [mos mot sky130_fd_pr__nfet_01v8 1 0.5 3 [expr {[dict get $mrc right] + $gap}] $row_y]
set moab [mos moab sky130_fd_pr__nfet_01v8 4 0.5 4 [expr {[dict get $mot right] + $gap}] $row_y]
set pf [mos pf sky130_fd_pr__pfet_01v8 4 0.25 10 [expr {[dict get $moab right] + $gap}] $row_y]
set rt [mos rt sky130_fd_pr__nfet_01v8 2 0.5 7 [expr {[dict get $pf right] + $gap}] $row_y]
set tails [mos tails sky130_fd_pr__nfet_01v8 2 0.5 64 [expr {[dict get $rt right] + 1.6}] $row_y] ;# vtail column between

set x_rx [expr {([dict get $pf right] + [dict get $rt x]) / 2.0}]
set x_vtail [expr {([dict get $rt right] + [dict get $tails x]) / 2.0}]
set vbn_y [expr {[dict get $mrc bottom0] + 0.13}]

# MRC: rep rep rx rep rx rep rep, two units of 8 um as four fingers, dummies at the ends
track $mrc {2 4} $t_rx "" $x_rx
track $mrc {0 1 3 5 6} $t_rep
dummy $mrc 0 0
dummy $mrc 5 6
strap $mrc top 1 3 [expr {[dict get $mrc x] - 0.16}]
set y [gate_via $mrc top [dict get $mrc x]]
vwire metal2 [dict get $mrc x] $vbn_y $y
strap $mrc bottom 2 4 "" [expr {[dict get $mrc right] + 0.16}]
gate_via $mrc bottom [dict get $mrc right] in
ring_tie $mrc bottom
via2 [sx $mrc 3] $t_rep
vwire metal3 [sx $mrc 3] $t_rep $c_rep
via2 [sx $mrc 3] $c_rep

# MOT: vss vss ot ot
foreach k {0 1} {strip_to $mot $k $row_y}
dummy $mot 0 0
dummy $mot 2 3
track $mot {2 3} $t_ot "" [sx $moab 2]
set x [expr {[gx $mot 1] - 0.09}]
set y [gate_via $mot top $x]
vwire metal2 $x $vbn_y $y
hwire metal2 $vbn_y $left_edge $x
ring_tie $mot bottom

# MOA/MOB: oa oa ot pg pg
track $moab {0 1} $t_oa "" [sx $pf 2]
via1 [sx $moab 2] $t_ot
track $moab {3 4} $t_pg "" [gx $pf 8]
dummy $moab 0 0
dummy $moab 3 4
set y [gate_stack $moab top [gx $moab 1]]
vwire metal3 [gx $moab 1] $y $c_vref
via2 [gx $moab 1] $c_vref
set y [gate_stack $moab top [gx $moab 2]]
vwire metal3 [gx $moab 2] $y $c_rep
via2 [gx $moab 2] $c_rep
ring_tie $moab bottom

# PMOS row: vdd vdd oa vdd pg vdd vtail vdd vtail vdd vdd
# MOPA is the diode: its drain strip runs into both oa straps.
track $pf {0 1 3 5 7 9 10} $t_vdd [dict get $pf x]
via1 [sx $pf 2] $t_oa
via1 [sx $pf 4] $t_pg
track $pf {6 8} $t_vtail "" $x_vtail
strap $pf top 1 3
strap $pf bottom 2 4 [expr {[sx $pf 2] - 0.115}]
strip_to $pf 2 [dict get $pf top1]
strip_to $pf 2 [dict get $pf bottom0]
strap $pf top 5 8
strap $pf bottom 6 8
set y0 [gate_stack $pf bottom [gx $pf 8] in]
set y1 [gate_stack $pf top [gx $pf 8]]
vwire metal3 [gx $pf 8] $y0 $c_pg
via2 [gx $pf 8] $t_pg
via2 [gx $pf 8] $c_pg
dummy $pf 0 0
dummy $pf 9 10
ring_tie $pf left [expr {[dict get $pf y] + 0.7}]
# down to the taps' vdd rail on metal3, which crosses the metal2 jogs of any pin
set x [dict get $pf x]
via1 $x $t_vdd
via2 $x $t_vdd
set y [vdd_drop $x]
via2 $x $y
vwire metal3 $x $y $t_vdd

# MRT and MD: rx rx vss rx vss vtail vss vss; MD's drain strip runs into the gate strap
vwire metal2 $x_rx $t_rx $t_rx2
track $rt {0 1 3} $t_rx2 $x_rx
foreach k {2 4 6 7} {strip_to $rt $k $row_y}
strip_to $rt 5 [dict get $rt top0]
strap $rt top 1 5
dummy $rt 0 0
dummy $rt 6 7
ring_tie $rt bottom

# MAIN TAILS
# 31 units each of M3 (sp) and M4 (sn). The drains alternate, so the two centroids
# lie 0.03 um apart; the end drains serve one finger each.
set sp_strips {0 1}
set sn_strips {63 64}
set vss_strips {}
for {set k 3} {$k <= 61} {incr k 2} {
    if {(($k - 3) / 2) % 2 == 0} {lappend sn_strips $k} else {lappend sp_strips $k}
}
for {set k 2} {$k <= 62} {incr k 2} {lappend vss_strips $k}
track $tails $sp_strips $t_sp
track $tails $sn_strips $t_sn
foreach k $vss_strips {strip_to $tails $k $row_y}
strap $tails top 1 62
dummy $tails 0 0
dummy $tails 63 64
ring_tie $tails bottom

# vtail: MRT/MD gate strap to the main tail strap, the MP drains and the taps' pin
set y [gate_via $rt top [gx $rt 5]]
gate_via $tails top [gx $tails 1]
hwire metal2 $y [gx $rt 5] [gx $tails 1]
via2 $x_vtail $y
via2 $x_vtail $t_vtail
pin_jog vtail $x_vtail
vwire metal3 $x_vtail $jog(vtail) $t_vtail

# INPUT PAIR AND DEGENERATION
# ABBA: M1 (inp, drain outn, source sp) as two halves around M2 (inn, outp, sn),
# with a dummy finger at each end; the three guard rings share their inner sides.

set centre [expr {([dict get $tails x] + [dict get $tails right]) / 2.0}]
set pair_y [expr {$base + 7.8}]       ;# room for the gate buses over the tails
set x3 [expr {$centre - (2 * 2.58 + 3.06) / 2.0}]
set a1 [mos pair_a1 sky130_fd_pr__nfet_01v8 4 0.15 3 $x3 $pair_y]
set b [mos pair_b sky130_fd_pr__nfet_01v8 4 0.15 4 [dict get $a1 right] $pair_y]
set a2 [mos pair_a2 sky130_fd_pr__nfet_01v8 4 0.15 3 [dict get $b right] $pair_y]
set rdeg [res rdeg sky130_fd_pr__res_high_po_2p85 2.85 1.6 1 [expr {$x3 - 4.98}] [expr {$pair_y - 0.9}]]

set p_sp [expr {$pair_y + 1.0}]
set p_outn [expr {$pair_y + 1.9}]
set p_outp [expr {$pair_y + 3.3}]
set p_sn [expr {$pair_y + 4.3}]
set x_sp [expr {[dict get $rdeg x] + 1.2}]
set x_sn [expr {[dict get $rdeg x] + 2.8}]
# The outputs rise on metal4 from the taps' pins, straight over the pair and the loads.
set x_outn [expr {([pin outn 0] + [pin outn 2]) / 2.0}]
set x_outp [expr {([pin outp 0] + [pin outp 2]) / 2.0}]

# sp and sn tracks run over RDEG, whose heads they take, to the columns down to the tails
foreach {g strips} [list $a1 {0 1 3} $a2 {0 2 3}] {foreach k $strips {via1 [sx $g $k] $p_sp}}
hwire metal2 $p_sp $x_sp [sx $a2 3]
foreach k {0 2 4} {via1 [sx $b $k] $p_sn}
hwire metal2 $p_sn [hx $rdeg 0] [sx $b 4]
via1 [hx $rdeg 0] $p_sp
via1 [hx $rdeg 0] $p_sn
foreach {x from to} [list $x_sp $p_sp $t_sp $x_sn $p_sn $t_sn] {
    via2 $x $from
    vwire metal3 $x $from $to
    via2 $x $to
}

via1 [sx $a1 2] $p_outn
via1 [sx $a2 1] $p_outn
hwire metal2 $p_outn [expr {min([sx $a1 2], $x_outn)}] [expr {max([sx $a2 1], $x_outn)}]
via1 [sx $b 1] $p_outp
via1 [sx $b 3] $p_outp
hwire metal2 $p_outp [expr {min([sx $b 1], $x_outp)}] $taps_width

dummy $a1 0 0
dummy $a2 2 3

# Gates: stacks on the contacts, metal3 to a bus above and a bus below the row
set x_inp [expr {[dict get $rdeg x] - 2.0}]
set x_inn [expr {[dict get $rdeg x] - 1.2}]
# inp's top bus lies nearer the outp line than inn's: outp follows inp in phase,
# so that coupling is not multiplied by the gain
set bus_inp_top [expr {$pair_y + 6.9}]
set bus_inn_top [expr {$pair_y + 6.0}]
set bus_inp_bottom [expr {$pair_y - 1.7}]
set bus_inn_bottom [expr {$pair_y - 0.7}]
strap $b top 1 3
strap $b bottom 0 2
foreach {g side x bus} [list $a1 top [gx $a1 1] $bus_inp_top $a1 bottom [gx $a1 2] $bus_inp_bottom \
        $a2 top [gx $a2 1] $bus_inp_top $a2 bottom [gx $a2 0] $bus_inp_bottom \
        $b top [gx $b 2] $bus_inn_top $b bottom [gx $b 1] $bus_inn_bottom] {
    strap $g $side 0 0 [expr {$x - 0.2}] [expr {$x + 0.2}]
    set y [gate_stack $g $side $x]
    vwire metal3 $x $y $bus
    via2 $x $bus
}
hwire metal2 $bus_inp_top $x_inp [gx $a2 1]
hwire metal2 $bus_inp_bottom $x_inp [gx $a2 0]
# inn's buses run as far as inp's, which balances the two inputs' capacitance
hwire metal2 $bus_inn_top $x_inn [gx $a2 1]
hwire metal2 $bus_inn_bottom $x_inn [gx $a2 0]
foreach {x bottom top channel} [list $x_inp $bus_inp_bottom $bus_inp_top $c_inp $x_inn $bus_inn_bottom $bus_inn_top $c_inn] {
    via2 $x $bottom
    via2 $x $top
    via2 $x $channel
    vwire metal3 $x $bottom $top
    hwire metal2 $channel $left_edge $x
}

# vss lines on both sides of each input
foreach {y end} [list $c_shield0 [expr {$x_inp - 0.5}] $c_shield $x_inn $c_shield2 $x_inn] {
    hwire metal2 $y [expr {$left_edge + 0.75}] $end
    via1 [expr {$left_edge + 0.75}] $y
}

# LOADS AND REPLICA LOAD
# One array: dummy, RR4 RR3 RR2 RR1, loads P N N P P N, dummy. The replica
# load sits in the loads' array so that its poly tracks theirs.
set load_y [expr {$pair_y + 7.6}]     ;# inp's top bus 0.7 um under the ring
set loads [res loads sky130_fd_pr__res_high_po_1p41 1.41 4.5 12 [expr {$centre - 15.445}] $load_y]
set l_outp [expr {$load_y + 0.85}]
set l_outn [expr {$load_y + 2.45}]
res_dummy $loads 0 left
res_dummy $loads 11 right
bridge $loads low 1 2
bridge $loads low 3 4
bridge $loads high 2 3
bridge $loads high 4 10
foreach k {5 8 9} {via1 [hx $loads $k] $l_outp}
foreach k {6 7 10} {via1 [hx $loads $k] $l_outn}
# outp leaves at the level of the pair's outp track, outn at the loads, so that the
# two exits to the slicers lie 6.75 um apart.
set right_edge $taps_width
hwire metal2 $l_outp [expr {min([hx $loads 5], $x_outp)}] [expr {max([hx $loads 9], $x_outp)}]
hwire metal2 $l_outn [expr {min([hx $loads 6], $x_outn)}] $right_edge

# Output columns: taps pins, pair drains and loads
foreach {x track line} [list $x_outp $p_outp $l_outp $x_outn $p_outn $l_outn] {
    rect metal4 [expr {$x - 0.17}] [expr {$base - 0.5}] [expr {$x + 0.17}] $line
    foreach y [list $track $line] {
        via2 $x $y
        via3 $x $y
    }
}

# Rings of the pair, RDEG and the loads tied together and to the vss shield
foreach g [list $a1 $b $a2 $rdeg] {ring_tie $g top}
ring_tie $loads bottom
ring_tie $loads left [expr {$load_y + 0.3}] [expr {$load_y + 1.5}]
foreach g [list $a1 $rdeg] {
    set x [expr {[dict get $g x] + 1.1}]
    rect metal1 [expr {$x - 0.15}] [expr {[dict get $g top] - 0.1}] [expr {$x + 0.15}] [expr {$load_y + 0.1}]
}
vwire metal1 [dict get $loads x] $c_shield2 [expr {$load_y + 1.0}]
via1 [dict get $loads x] $c_shield2

# rep: RR4's top head down to the channel
set x [hx $loads 1]
set y [dict get $loads high]
rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
via12 $x $y
vwire metal3 $x $c_rep $y
via2 $x $c_rep
hwire metal2 $c_rep [sx $mrc 3] $x

# DIVIDER AND COMPENSATION CAPACITOR
# The divider's poly lies under the MIM, which takes only metal3 and up.
set cap_y [expr {$base + 12.2}]
set divider [res divider sky130_fd_pr__res_high_po_0p69 0.69 25 11 1.0 [expr {$base + 11.9}]]
res_dummy $divider 0 left
res_dummy $divider 10 right
foreach k {1 3 5 7} {bridge $divider low $k [expr {$k + 1}]}
foreach k {2 4 6 8} {bridge $divider high $k [expr {$k + 1}]}
bridge $divider low 9 10

# divider ring and RD9 to the vss trunk
set y [dict get $divider low]
rect metal1 $left_edge [expr {$y - 0.3}] [dict get $divider x] [expr {$y + 0.3}]
rect metal1 $left_edge [pin vss 1] [expr {$left_edge + 1.5}] [expr {$y + 0.3}]

# vref from the RD2/RD3 bridge down beside the divider to the channel
set x_vref [expr {[dict get $divider right] + 0.6}]
set x [expr {([hx $divider 2] + [hx $divider 3]) / 2.0}]
set y [dict get $divider high]
via1 $x $y
hwire metal2 $y $x $x_vref
via1 $x_vref $y
vwire metal1 $x_vref $y $c_vref
via1 $x_vref $c_vref
hwire metal2 $c_vref $x_vref [gx $moab 1]

box 0.5um [f $cap_y]um 0.5um [f $cap_y]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc w 30 l 30
set cap_top [expr {$cap_y + 30.4}]

# pg: bottom plate, beside the capm edge, down to the channel
set x [expr {0.5 + 30.75}]
set y [expr {$cap_y + 0.5}]
via2 $x $y
vwire metal2 $x $y $c_pg
hwire metal2 $c_pg [gx $pf 8] $x

# VDD
# A metal4 spine beside the MIM joins the taps rail, the top rail over the MIM
# and divider, and the rail over the loads.
set x_spine 33.4
set vdd_top [expr {$cap_top + 1.8}]
set vdd_loads [expr {[dict get $loads top] + 1.1}]
rect metal1 0 [expr {$vdd_top - 0.4}] [expr {$x_spine + 0.4}] [expr {$vdd_top + 0.4}]
rect metal1 [expr {$x_spine - 0.4}] [expr {$vdd_loads - 0.4}] $taps_width [expr {$vdd_loads + 0.4}]
set y [vdd_drop $x_spine]
foreach y [list $y $vdd_top $vdd_loads] {
    via12 $x_spine $y
    via3 $x_spine $y
}
vwire metal4 $x_spine [expr {$base + 0.2}] $vdd_top

# MIM top plate up to the top rail
set x 15.0
rect metal4 [expr {$x - 2.0}] [expr {$cap_top - 1.0}] [expr {$x + 2.0}] [expr {$vdd_top + 0.4}]
via12 $x $vdd_top
via3 $x $vdd_top

# RD1 to the top rail, the loads' top bridge to the loads rail
set x [hx $divider 1]
rect metal1 [expr {$x - 0.25}] [dict get $divider high] [expr {$x + 0.25}] $vdd_top
set x [hx $loads 7]
rect metal1 [expr {$x - 0.5}] [dict get $loads high] [expr {$x + 0.5}] $vdd_loads

# PORTS
foreach {name y} [list vbn $vbn_y inp $c_inp inn $c_inn] {
    port_label $name metal2 $left_edge [expr {$y - 0.14}] [expr {$left_edge + 0.6}] [expr {$y + 0.14}]
}
foreach {name y} [list outp $p_outp outn $l_outn] {
    port_label $name metal2 [expr {$right_edge - 0.6}] [expr {$y - 0.14}] $right_edge [expr {$y + 0.14}]
}
foreach name {h2_d hs_d h2_s h2_m0 h2_m1 h2_m2 h2_m3 h2_m4 hs_s hs_m0 hs_m1 hs_m2 hs_m3 hs_m4} {
    port_label $name [pin $name 4] [pin $name 0] [pin $name 1] [pin $name 2] [pin $name 3]
}
port_label vss metal1 $left_edge $vss_rail0 [expr {$left_edge + 1.5}] $vss_rail1
port_label vdd metal1 0 [expr {$vdd_top - 0.4}] 1.5 [expr {$vdd_top + 0.4}]

# The taps' vtail pin rises on metal3 through the jog level: warn where it would meet a
# vdd riser (LVS then reports the short).
set xc [expr {([pin vtail 0] + [pin vtail 2]) / 2.0}]
foreach x [list [dict get $pf x] $x_spine] {
    if {abs($xc - $x) < 0.8} {
        puts "summer.tcl: taps pin vtail at x = $xc meets the vdd riser at x = $x"
    }
}

# OUTPUT
file mkdir [file dirname $gds_path]
select top cell
puts "summer: [box values]"
gds write $gds_path
quit -noprompt
