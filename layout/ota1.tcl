# OTA1: the loads and their reference, the input pair, the cross pair with its sinks and the bias row

source [file join [file dirname [info script]] lib draw.tcl]
source [file join [file dirname [info script]] lib fetrow.tcl]

# finger sizes, um
set load_l 6
set load_w 2
set pair_l 3
set pair_w 10
set unit_l 2
set unit_w 8

# Loads: 13 fingers a side over two rows, interdigitated in pairs with a
# dummy at each end, the rows swapped so that each side has one end of each.
set load_upper {outp outp vdd outn vdd outp vdd outn vdd outp vdd outn vdd outp vdd vdd}
set load_lower {outn outn vdd outp vdd outn vdd outp vdd outn vdd outp vdd outn vdd vdd}
set load_gates [list vdd {*}[lrepeat 13 pref] vdd]

# load reference, two fingers between dummies, in its own well
set reference {vdd vdd pref vdd vdd}
set reference_gates {vdd pref pref vdd}

# Input pair, common centroid along one row: A B B A A B, two dummies,
# B A A B B A (A = xinp, whose drain is outn), and a dummy at each end.
set pair {outn outn tail outp tail outn tail outp outp outp tail outn tail outp tail outn outn}
set pair_gates {vss inp inn inn inp inp inn vss vss inn inp inp inn inn inp vss}

# Cross pair, a dummy and one finger each, both the same way round
set cross_p {outp outp crossp}
set cross_p_gates {vss outn}
set cross_n {outn outn crossn}
set cross_n_gates {vss outp}

# Sinks of six unit fingers a side, placed as the pair (A = sinkp, drain crossp)
set sinks {crossp crossp vss crossn vss crossp vss crossn crossn crossn vss crossp vss crossn vss crossp crossp}
set sinks_gates {vss ibias ibias ibias ibias ibias ibias vss vss ibias ibias ibias ibias ibias ibias vss}

# Bias row of unit fingers: diode, 24 tail fingers, the two of the reference
# sink. The dummy beside the diode is tied to ibias at all three terminals.
set bias {ibias ibias vss}
for {set i 0} {$i < 12} {incr i} {
    lappend bias tail vss
}
lappend bias pref vss vss
set bias_gates [list {*}[lrepeat 28 ibias] vss]

# degeneration, 100 um of rhigh as ten units in series
set degen_units 10
set degen_l 10

# risers between the pair and the sinks, left to right
set risers {pref tail outp outn ibias}
set riser_pitch 0.8
set supply_x -1.0
set port_x -3.0

draw::run ota1 {
    # loads and their well tap at the top
    set y_tap 0.0
    set y_vdd -1.2
    set upper [fetrow::row load_upper pmos $load_l $load_w 0 $y_vdd $load_upper $load_gates \
        {pref} {outp outn} vdd vdd]
    set y_mid [dict get $upper rail_below]
    set lower [fetrow::row load_lower pmos $load_l $load_w 0 $y_mid $load_lower $load_gates \
        {pref} {outp outn} vdd vdd]
    set y_low [dict get $lower rail_below]
    set load_right [dict get $upper right]

    # reference beside the lower load row, its own well 3 um away
    set ref_x [expr {$load_right + 3.6}]
    set ref [fetrow::row reference pmos $load_l $load_w $ref_x $y_mid \
        $reference $reference_gates {pref} {pref {}} vdd vdd]
    set ref_right [dict get $ref right]

    # Pair, sinks and cross pair side by side on one grid of tracks, the risers
    # between the pair and the sinks. Slots that two rows share carry one net,
    # or tracks that stop short of each other.
    set y_pair [expr {$y_low - 2.6}]
    set pair_up {inp inn}
    set pair_down {outn outp tail}
    set sinks_up {ibias {} {}}
    set sinks_down {crossp {} {} crossn}
    set cross_up {outn outp}
    set cross_down {crossp outn outp crossn}
    set floor [expr {$y_pair - max([fetrow::depth $pair_w $pair_up $pair_down], \
        [fetrow::depth $unit_w $sinks_up $sinks_down], [fetrow::depth $unit_w $cross_up $cross_down])}]
    set pairrow [fetrow::row pair nmos $pair_l $pair_w 0 $y_pair $pair $pair_gates \
        $pair_up $pair_down vss vss $floor]
    set riser_left [expr {[dict get $pairrow right] + 1.2}]
    set sinks_x [expr {$riser_left + ([llength $risers] - 1) * $riser_pitch + 1.6}]
    set sinkrow [fetrow::row sinks nmos $unit_l $unit_w $sinks_x $y_pair $sinks $sinks_gates \
        $sinks_up $sinks_down vss vss $floor]
    set x [expr {[dict get $sinkrow right] + 1.4}]
    set crossrow_p [fetrow::row cross_p nmos $unit_l $unit_w $x $y_pair $cross_p $cross_p_gates \
        $cross_up $cross_down vss vss $floor]
    set x [expr {[dict get $crossrow_p right] + 1.4}]
    set crossrow_n [fetrow::row cross_n nmos $unit_l $unit_w $x $y_pair $cross_n $cross_n_gates \
        $cross_up $cross_down vss vss $floor]
    set middle_right [dict get $crossrow_n right]

    # bias row under the pair, with room under the sinks for the degeneration
    set bias_floor [expr {$floor - [fetrow::depth $unit_w {ibias} {ibias tail pref}] - 0.7}]
    set biasrow [fetrow::row bias nmos $unit_l $unit_w 0 $floor $bias $bias_gates \
        {ibias} {ibias tail pref} vss vss $bias_floor]
    set y_bottom [dict get $biasrow rail_below]
    set bias_right [dict get $biasrow right]

    # Degeneration units under the sinks, right of the bias row, on the sinks'
    # gate pitch so that the links from their top heads pass between the
    # sinks' own stubs. The chain ends on the top heads of the outer units,
    # which rise on Metal3 past the tap under the sinks.
    set degen [draw::device rhigh w 0.5 l $degen_l bar 0 guard 0 vias 0 doports 0]
    set degen_h [lindex [draw::size $degen] 1]
    set head [expr {$degen_h / 2.0 - 0.15}]
    set degen_pitch [expr {$unit_l + 0.38}]
    set first [expr {int(ceil(($bias_right + 3.0 - $sinks_x - 0.34 - $unit_l / 2.0) / $degen_pitch))}]
    set degen_x [expr {$sinks_x + 0.34 + $unit_l / 2.0 + $first * $degen_pitch}]
    set degen_y [expr {$floor - 1.5 - $degen_h / 2.0}]
    for {set i 0} {$i < $degen_units} {incr i} {
        set x [expr {$degen_x + $i * $degen_pitch}]
        draw::place $degen degen$i $x $degen_y
        if {$i < $degen_units - 1} {
            set y_join [expr {$i % 2 == 0 ? $degen_y - $head : $degen_y + $head}]
            draw::rect m1 [expr {$x - 0.2}] [expr {$y_join - 0.15}] [expr {$x + $degen_pitch + 0.2}] [expr {$y_join + 0.15}]
        }
    }
    foreach {net i} [list crossp 0 crossn [expr {$degen_units - 1}]] {
        set x [expr {$degen_x + $i * $degen_pitch}]
        set y_track [fetrow::track_y $net sinks]
        set y_via [expr {$degen_y + $head + 0.35}]
        fetrow::extend $net sinks $x
        draw::rect m1 [expr {$x - 0.2}] [expr {$degen_y + $head - 0.08}] [expr {$x + 0.2}] [expr {$y_via + 0.2}]
        draw::rect m2 [expr {$x - 0.25}] [expr {$y_via - 0.25}] [expr {$x + 0.25}] [expr {$y_via + 0.25}]
        draw::via via1 $x $y_via 0.2
        draw::via via2 $x $y_via 0.2
        draw::rect m3 [expr {$x - 0.2}] [expr {$y_via - 0.2}] [expr {$x + 0.2}] [expr {$y_track + 0.2}]
        draw::via via2 $x $y_track 0.2
    }
    set degen_right [expr {$degen_x + ($degen_units - 1) * $degen_pitch + 1.0}]

    # the sinks' crossp and crossn tracks run on to the cross pair's sources
    fetrow::extend crossp sinks [dict get $crossrow_p right]
    fetrow::extend crossn sinks [dict get $crossrow_n right]

    # reference drain up to its gate track past its right end; the loads'
    # gate track runs on to it
    set x [expr {$ref_right + 1.2}]
    set y_gate [expr {[dict get $ref top] + 0.9}]
    set y_drain [expr {[dict get $ref bottom] - 0.8}]
    fetrow::extend pref reference $x
    fetrow::extend pref load_lower $x
    draw::via via1 $x $y_gate 0.2
    draw::via via1 $x $y_drain 0.2
    draw::rect m1 [expr {$x - 0.15}] [expr {$y_drain - 0.2}] [expr {$x + 0.15}] [expr {$y_gate + 0.2}]

    # risers, the input tracks out to the left, then every track
    set x $riser_left
    foreach net $risers {
        if {$net eq "pref"} {
            set ends($net) [fetrow::riser $net $x {load_upper load_lower bias}]
        } else {
            set ends($net) [fetrow::riser $net $x]
        }
        set riser_x($net) $x
        set x [expr {$x + $riser_pitch}]
    }
    foreach net {inp inn} {
        fetrow::extend $net pair $port_x
    }
    fetrow::draw_tracks

    # vdd rails over the pMOS rows, with the reference's well taps
    set rail_right [expr {$ref_right + 2.0}]
    set tap1 [expr {$ref_x - 0.1}]
    set tap2 [expr {$ref_right + 0.1}]
    fetrow::rail $y_vdd $port_x $load_right
    fetrow::rail $y_mid [expr {$supply_x - 0.3}] $rail_right nsd $tap1 $tap2
    fetrow::rail $y_low [expr {$supply_x - 0.3}] $rail_right nsd $tap1 $tap2
    draw::rect m1 [expr {$supply_x - 0.3}] $y_low [expr {$supply_x + 0.3}] $y_vdd

    # substrate taps above, between and below the nMOS rows
    set middle_tap [expr {$middle_right + 0.5}]
    set bias_tap [expr {[dict get $sinkrow right] + 0.5}]
    set bottom_tap [expr {$degen_right + 0.5}]
    fetrow::rail $y_pair [expr {$supply_x - 0.3}] $middle_tap psd 0 $middle_tap
    fetrow::rail $floor [expr {$supply_x - 0.3}] $bias_tap psd 0 $bias_tap
    fetrow::rail $y_bottom $port_x $bottom_tap psd 0 $bottom_tap
    draw::rect m1 [expr {$supply_x - 0.3}] $y_bottom [expr {$supply_x + 0.3}] $y_pair

    # wells: the loads' own, tapped as nwell at the top, and the reference's at vdd
    fetrow::rail $y_tap $port_x $load_right nsd 0 $load_right
    draw::rect nwell -0.5 [expr {[dict get $lower bottom] - 0.6}] [expr {$load_right + 0.5}] [expr {$y_tap + 0.7}]
    draw::rect nwell [expr {$ref_x - 0.6}] [expr {$y_low - 0.7}] [expr {$ref_right + 0.6}] [expr {$y_mid + 0.7}]

    # ports, in the order of the schematic
    foreach net {inp inn} {
        set y [fetrow::track_y $net pair]
        draw::pin $net m2 $port_x [expr {$y - 0.2}] [expr {$port_x + 1.0}] [expr {$y + 0.2}]
    }
    foreach net {outp outn} {
        lassign $ends($net) y1 y2
        draw::pin $net m3 [expr {$riser_x($net) - 0.2}] $y1 [expr {$riser_x($net) + 0.2}] [expr {$y1 + 1.0}]
    }
    draw::pin nwell m1 $port_x [expr {$y_tap - 0.3}] [expr {$port_x + 1.0}] [expr {$y_tap + 0.3}]
    lassign $ends(ibias) y1 y2
    draw::pin ibias m3 [expr {$riser_x(ibias) - 0.2}] $y1 [expr {$riser_x(ibias) + 0.2}] [expr {$y1 + 1.0}]
    draw::pin vdd m1 $port_x [expr {$y_vdd - 0.3}] [expr {$port_x + 1.0}] [expr {$y_vdd + 0.3}]
    draw::pin vss m1 $port_x [expr {$y_bottom - 0.3}] [expr {$port_x + 1.0}] [expr {$y_bottom + 0.3}]

    puts "ota1: Magic's own rules find [draw::magic_drc] errors"
}
