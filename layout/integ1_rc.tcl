# integ1_rc: Rin, Rdac and the pull-downs as one rppd row beside the two C1 arrays

source [file join [file dirname [info script]] lib draw.tcl]

# C1 plates a side, each 74.1 x 74.1 um (8.2 pF)
set plates 6
set plate 74.1

# rppd units of 45 k, and the 900 k pull-downs cut into equal units
set unit_w 1
set unit_l 174
set pulldown_w 0.5
set pulldown_l 1751
set pulldown_units 10

# zero resistors, one unit of 20 um a side, in series with C1
set zero_l 20

# Rin and Rdac units along the row, one chain name a unit. The Rdac
# centroids fall on the row's centre and the Rin ones a sixth of a pitch off.
set order {rdacp rinp rdacn rinn rdacn rdacp rinp rinn rdacp rdacn rinn rdacn rinp rdacp}

# chains: the end that starts at the top or bottom heads, then the nets in series
set chains {
    rinp  {top    {vinp rinp1 rinp2 vgp}}
    rinn  {top    {vinn rinn1 rinn2 vgn}}
    rdacp {bottom {dacn rdacp1 rdacp2 rdacp3 vgp}}
    rdacn {bottom {dacp rdacn1 rdacn2 rdacn3 vgn}}
    rzp   {bottom {vgp ztopp}}
    rzn   {bottom {vgn ztopn}}
}

# row and track pitches, um
set pitch 2.0
set track_pitch 1.0
set first_track 90.0
set stub 0.4
set track 0.4
set cut 0.2

# Head contacts of the generated rppd sit 0.15 um in from each poly end.
set head 0.15

draw::run integ1_rc {
    # unit cells
    set unit [draw::device rppd w $unit_w l $unit_l bar 0 guard 0 vias 0 doports 0]
    set pulldown_l_unit [expr {double($pulldown_l) / $pulldown_units}]
    set pulldown [draw::device rppd w $pulldown_w l $pulldown_l_unit bar 0 guard 0 vias 0 doports 0]
    set zero [draw::device rppd w $unit_w l $zero_l bar 0 guard 0 vias 0 doports 0]
    set zero_head [expr {[lindex [draw::size $zero] 1] / 2.0 - $head}]
    set unit_head [expr {[lindex [draw::size $unit] 1] / 2.0 - $head}]
    set pulldown_head [expr {[lindex [draw::size $pulldown] 1] / 2.0 - $head}]

    # Slots along the row: pull-down dummy, pull-downs of vgp, Rin/Rdac dummy,
    # the units of order, dummy, pull-downs of vgn, pull-down dummy.
    set slot 0
    set slots {}
    lappend slots [list $pulldown dummy]
    for {set i $pulldown_units} {$i >= 1} {incr i -1} {
        lappend slots [list $pulldown pulldownp$i]
    }
    lappend slots [list $unit dummy]
    array set used {}
    foreach chain $order {
        set index [incr used($chain)]
        lappend slots [list $unit $chain$index]
    }
    lappend slots [list $unit dummy]
    for {set i 1} {$i <= $pulldown_units} {incr i} {
        lappend slots [list $pulldown pulldownn$i]
    }
    lappend slots [list $pulldown dummy]
    lappend slots [list $zero rzp1] [list $zero rzn1] [list $zero dummy]

    # place the row; x of each unit by name
    set dummies 0
    foreach item $slots {
        lassign $item cell name
        if {$name eq "dummy"} {
            set name dummy[incr dummies]
        }
        set x [expr {$slot * $pitch}]
        draw::place $cell $name $x 0
        set xof($name) $x
        set headof($name) [expr {$cell eq $unit ? $unit_head : ($cell eq $zero ? $zero_head : $pulldown_head)}]
        incr slot
    }
    set row_right [expr {($slot - 1) * $pitch}]

    # head connections: {x side net head}
    set ends {}
    dict for {chain spec} $chains {
        lassign $spec start nets
        set side $start
        for {set k 0} {$k < [llength $nets] - 1} {incr k} {
            set name $chain[expr {$k + 1}]
            lappend ends [list $xof($name) $side [lindex $nets $k] $headof($name)]
            lappend ends [list $xof($name) [draw::other $side] [lindex $nets [expr {$k + 1}]] $headof($name)]
            set side [draw::other $side]
        }
    }

    # pull-down chains: the first unit's bottom head on the virtual ground,
    # neighbours joined at alternate heads, the last unit's free head on vss
    foreach half {p n} {
        lappend ends [list $xof(pulldown${half}1) bottom vg$half $pulldown_head]
        set side top
        for {set i 1} {$i < $pulldown_units} {incr i} {
            set xa $xof(pulldown$half$i)
            set xb $xof(pulldown$half[expr {$i + 1}])
            set y [expr {$side eq "top" ? $pulldown_head : -$pulldown_head}]
            draw::rect m1 [expr {min($xa, $xb) - 0.2}] [expr {$y - 0.15}] [expr {max($xa, $xb) + 0.2}] [expr {$y + 0.15}]
            set side [draw::other $side]
        }
        lappend ends [list $xof(pulldown$half$pulldown_units) $side vss $pulldown_head]
    }
    for {set i 1} {$i <= $dummies} {incr i} {
        foreach side {top bottom} {
            lappend ends [list $xof(dummy$i) $side vss $headof(dummy$i)]
        }
    }

    # Tracks on each side, nearest first: virtual grounds, inner nodes, ports.
    # The ports run out past the ring on the left.
    set ports {vinp vinn dacp dacn}
    foreach side {top bottom} {
        set nets {}
        foreach end $ends {
            lassign $end x end_side net
            if {$end_side eq $side && $net ne "vss" && $net ni $nets} {
                lappend nets $net
            }
        }
        set ranked {}
        foreach net $nets {
            if {$net in {vgp vgn}} {
                set rank 0
            } elseif {$net in $ports} {
                set rank 2
            } else {
                set rank 1
            }
            lappend ranked [list $rank $net]
        }
        set index 0
        foreach item [lsort -index 0 -integer $ranked] {
            set net [lindex $item 1]
            set trackof($side,$net) [expr {$first_track + $index * $track_pitch}]
            incr index
        }
        set tracks($side) $index
    }
    set ring_y [expr {$first_track + (max($tracks(top), $tracks(bottom)) - 1) * $track_pitch + 1.5}]
    set ring_left -3.0
    set ring_right [expr {$row_right + 3.0}]

    # stubs from the heads to their tracks, or out to the ring
    foreach end $ends {
        lassign $end x side net head_y
        set sign [expr {$side eq "top" ? 1 : -1}]
        if {$net eq "vss"} {
            set y $ring_y
        } else {
            set y $trackof($side,$net)
            lappend span($side,$net) $x
            draw::via via1 $x [expr {$sign * $y}] $cut
        }
        set y1 [expr {$sign * ($head_y - 0.08)}]
        set y2 [expr {$sign * ($y + 0.25)}]
        draw::rect m1 [expr {$x - $stub / 2}] [expr {min($y1, $y2)}] [expr {$x + $stub / 2}] [expr {max($y1, $y2)}]
    }

    # substrate ring, the vss tie of the resistors and dummies
    set half_ring 0.3
    foreach {x1 y1 x2 y2} [list \
            $ring_left -$ring_y $ring_right -$ring_y \
            $ring_left $ring_y $ring_right $ring_y \
            $ring_left -$ring_y $ring_left $ring_y \
            $ring_right -$ring_y $ring_right $ring_y] {
        draw::rect psd [expr {$x1 - $half_ring}] [expr {$y1 - $half_ring}] [expr {$x2 + $half_ring}] [expr {$y2 + $half_ring}]
        draw::rect psc [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
        draw::rect m1 [expr {$x1 - $half_ring}] [expr {$y1 - $half_ring}] [expr {$x2 + $half_ring}] [expr {$y2 + $half_ring}]
    }

    # Cap columns start right of the virtual-ground risers (x_vgp, x_vgn)
    # and the outp riser.
    set x_vgp [expr {$ring_right + 4.0}]
    set x_vgn [expr {$x_vgp + 4.0}]
    set x_outp [expr {$x_vgn + 4.0}]
    set cap_left [expr {$x_outp + 3.0}]

    # tracks, with the ports out to the left and the virtual grounds out to their risers
    set port_end [expr {$ring_left - 1.5}]
    foreach name [array names trackof] {
        lassign [split $name ,] side net
        set sign [expr {$side eq "top" ? 1 : -1}]
        set y [expr {$sign * $trackof($name)}]
        set x1 [expr {[tcl::mathfunc::min {*}$span($name)] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$span($name)] + 0.3}]
        if {$net in $ports} {
            set x1 $port_end
        }
        if {$net eq "ztopp"} {
            set x2 [expr {$x_vgp + 0.5}]
        } elseif {$net eq "ztopn"} {
            set x2 [expr {$x_vgn + 0.5}]
        }
        draw::rect m2 $x1 [expr {$y - $track / 2}] $x2 [expr {$y + $track / 2}]
        set trackend($side,$net) [list $x1 $y $x2]
    }

    # C1 plates, A (vgp over outp) and B (vgn over outn) in rows A B B A / B A A B
    set cap [draw::device cap_cmim w $plate l $plate wmax 75 lmax 75 doports 0]
    lassign [draw::size $cap] cap_w cap_h
    set column_pitch [expr {$cap_w + 2.0}]
    set channel 6.5
    set plate_inset 0.8
    set row_y [list [expr {$channel + $cap_h / 2}] [expr {-$channel - $cap_h / 2}]]
    set top_edge [expr {$channel + $cap_h}]

    # channel levels, um from the centre line
    set vgp_bus {1.0 4.0}
    set vgn_bus {-4.0 -1.0}
    set inner_bus [list [expr {$top_edge + 2.0}] [expr {$top_edge + 4.0}]]
    set outer_bus [list [expr {$top_edge + 5.5}] [expr {$top_edge + 7.5}]]

    set last_p ""
    set first_n ""
    for {set column 0} {$column < $plates} {incr column} {
        set xc [expr {$cap_left + $column * $column_pitch + $cap_w / 2}]
        foreach row {0 1} {
            set yc [lindex $row_y $row]
            set is_p [expr {($column % 4 == 0 || $column % 4 == 3) == ($row == 0)}]
            set half [expr {$is_p ? "p" : "n"}]
            draw::place $cap c1${half}_${column}_$row $xc $yc
            if {$is_p} {
                set last_p $xc
            } elseif {$first_n eq ""} {
                set first_n $xc
            }

            # bottom plate tab out to its bus in the outer channel, via4 on the bus
            set sign [expr {$row == 0 ? 1 : -1}]
            set bus [expr {$is_p ? $inner_bus : $outer_bus}]
            set plate_edge [expr {$sign * ($top_edge - 0.5)}]
            set bus_far [expr {$sign * [lindex $bus 1]}]
            draw::rect m5 [expr {$xc - 1.0}] [expr {min($plate_edge, $bus_far)}] [expr {$xc + 1.0}] [expr {max($plate_edge, $bus_far)}]
            draw::via via4 $xc [expr {$sign * ([lindex $bus 0] + [lindex $bus 1]) / 2}] 1.0

            # top plate: via6 near the plate's inner edge, a TopMetal2 tab to its bus
            set xt [expr {$xc - $sign * 6.0}]
            set yv [expr {$sign * ($channel + $plate_inset + 1.9)}]
            draw::via via6 $xt $yv 2.4
            set bus [expr {$is_p ? $vgp_bus : $vgn_bus}]
            set yb [expr {([lindex $bus 0] + [lindex $bus 1]) / 2}]
            draw::via via6 $xt $yb 2.4
            draw::rect m7 [expr {$xt - 1.5}] [expr {min($yv, $yb) - 1.5}] [expr {$xt + 1.5}] [expr {max($yv, $yb) + 1.5}]
            lappend tabs($half) $xt
        }
    }
    set cap_right [expr {$cap_left + ($plates - 1) * $column_pitch + $cap_w}]
    set x_outn [expr {$cap_right + 3.0}]

    # bottom plate buses: outp inner, joined on the left; outn outer, joined on the right
    foreach sign {1 -1} {
        set y1 [expr {$sign * [lindex $inner_bus 0]}]
        set y2 [expr {$sign * [lindex $inner_bus 1]}]
        draw::rect m4 [expr {$x_outp - 1.0}] [expr {min($y1, $y2)}] [expr {$last_p + 1.0}] [expr {max($y1, $y2)}]
        set y1 [expr {$sign * [lindex $outer_bus 0]}]
        set y2 [expr {$sign * [lindex $outer_bus 1]}]
        draw::rect m4 [expr {$first_n - 1.0}] [expr {min($y1, $y2)}] [expr {$x_outn + 1.0}] [expr {max($y1, $y2)}]
    }
    draw::rect m4 [expr {$x_outp - 1.0}] [expr {-[lindex $inner_bus 1]}] [expr {$x_outp + 1.0}] [lindex $inner_bus 1]
    draw::rect m4 [expr {$x_outn - 1.0}] [expr {-[lindex $outer_bus 1]}] [expr {$x_outn + 1.0}] [lindex $outer_bus 1]

    # top plate buses in TopMetal1, fed through the zero resistors
    foreach {net x bus} [list ztopp $x_vgp $vgp_bus ztopn $x_vgn $vgn_bus] {
        lassign $bus y1 y2
        set yc [expr {($y1 + $y2) / 2}]
        lassign $trackend(top,$net) - ytrack
        draw::via via2 $x $ytrack 0.4
        draw::rect m3 [expr {$x - 0.5}] $yc [expr {$x + 0.5}] [expr {$ytrack + 0.5}]
        foreach type {m3 m4 m5} {
            draw::via $type $x $yc 2.0
        }
        foreach type {via3 via4 via5} {
            draw::via $type $x $yc 1.6
        }
        draw::rect m6 [expr {$x - 1.5}] $y1 [expr {[tcl::mathfunc::max {*}$tabs([string index $net end])] + 1.5}] $y2
    }

    # ports, in the order of the schematic
    foreach {net side} {vinp top vinn top dacp bottom dacn bottom} {
        lassign $trackend($side,$net) x y
        draw::pin $net m2 $x [expr {$y - $track / 2}] [expr {$x + 1.0}] [expr {$y + $track / 2}]
    }
    draw::pin outp m4 [expr {$x_outp - 1.0}] -1.0 [expr {$x_outp + 1.0}] 1.0
    draw::pin outn m4 [expr {$x_outn - 1.0}] -1.0 [expr {$x_outn + 1.0}] 1.0
    foreach net {vgp vgn} {
        lassign $trackend(bottom,$net) - y x2
        draw::pin $net m2 [expr {$x2 - 1.0}] [expr {$y - $track / 2}] $x2 [expr {$y + $track / 2}]
    }
    draw::pin vss m1 [expr {$ring_left - $half_ring}] [expr {$ring_y - $half_ring}] [expr {$ring_left + 2.0}] [expr {$ring_y + $half_ring}]

    puts "integ1_rc: Magic's own rules find [draw::magic_drc] errors"
}
