# cmfb1: OTA1's CM error amplifier with its sense and reference dividers, capacitors and well resistor

source [file join [file dirname [info script]] lib draw.tcl]

# One rhigh unit makes every divider resistor: 4 units a side for the sense,
# 14 for its pull-down, 18 over 14 for the reference. The schematic's 338,
# 1184 and 1522 um are these sums within 0.1%.
set unit_w 0.5
set unit_l 84.575
set res_pitch 1.5

# Units along the row: sensep (p), sensen (n), the sense pull-down (d) and
# the reference top (t) and bottom (b). The right half mirrors the left, so
# every chain has its centroid on the row's centre.
set half {d t b t d p n t b d t b t d b t d p n t b d t b d t b}
set order [concat $half [lreverse $half]]

# chains: the side of the first head, the nets in series, and whether the
# units are taken from the right
proc series {first prefix count last} {
    set nets [list $first]
    for {set index 1} {$index < $count} {incr index} {
        lappend nets $prefix$index
    }
    return [lappend nets $last]
}
set chains [list \
    p [list bottom [series outp sensep 4 sense] 0] \
    n [list bottom [series outn sensen 4 sense] 0] \
    d [list bottom [series sense down 14 vss] 1] \
    t [list bottom [series vdd reftop 18 ref] 0] \
    b [list bottom [series ref refbottom 14 vss] 1]]

# well resistor in four rppd units, and the zero resistor
set well_w 1
set well_l 49.5
set zero_l 44

# capacitors, um a side
set bypass 8.1
set comp 30

# Channel columns on Metal3 right of the rows, left to right. Every net
# that leaves a block has one, and quiet nets keep sense away from ref.
set columns {outp sense outn vdd ref ibias pbias nwell stage1 mirror mirrorbase tail2}
set ports {outp outn nwell ibias vdd}

# FET fingers, one generator cell each: type w l pitch
set fingers {
    n84 {sg13_lv_nmos 8 4 5.4}
    n44 {sg13_lv_nmos 4 4 5.4}
    n24 {sg13_lv_nmos 2 4 5.4}
    n81 {sg13_lv_nmos 8 1 2.6}
    p84 {sg13_lv_pmos 8 4 5.4}
    p44 {sg13_lv_pmos 4 4 5.4}
}

# Transistor rows, bottom to top. Each group is a tap net, a finger type and
# its fingers as gate, left and right nets; a finger with every net on the
# tap is a dummy. Tracks are the Metal2 nets over the fingers (channels) and
# above them (gates).
set rows {
    bias {
        groups {
            {vss n84 {{vss vss vss}
                      {ibias vss tail2} {ibias vss tail2} {ibias vss tail2} {ibias vss tail2}
                      {ibias vss ibias} {ibias vss pbias} {ibias ibias vss}
                      {ibias tail2 vss} {ibias tail2 vss} {ibias tail2 vss} {ibias tail2 vss}
                      {vss vss vss}}}
        }
        gap 1.0
        channels {tail2 pbias}
        gates {ibias}
    }
    mirror {
        groups {
            {vss n44 {{vss vss vss} {mirror mirrorbase mirror} {mirror stage1low stage1}
                      {mirror stage1 stage1low} {mirror mirror mirrorbase} {vss vss vss}}}
            {vss n24 {{vss vss vss} {mirrorbase vss mirrorbase} {mirrorbase vss stage1low}
                      {mirrorbase stage1low vss} {mirrorbase mirrorbase vss} {vss vss vss}}}
            {vss n81 {{vss vss vss} {mirror tail2 vdd} {stage1 tail2 nwell}
                      {stage1 nwell tail2} {mirror vdd tail2} {vss vss vss}}}
        }
        gap 1.0
        channels {stage1low mirrorbase stage1 tail2 vdd nwell}
        gates {mirror mirrorbase stage1}
    }
    pair {
        groups {
            {tail1 p84 {{tail1 tail1 tail1} {sense tail1 stage1} {ref tail1 mirror}
                        {ref mirror tail1} {sense stage1 tail1} {tail1 tail1 tail1}}}
            {vdd p44 {{vdd vdd vdd} {pbias vdd pbias} {pbias tail1 vdd} {vdd vdd vdd}}}
        }
        gap 5.0
        channels {tail1 stage1 mirror}
        gates {pbias sense ref}
    }
}

# Row pitch, and track levels from each row's Activ bottom, um. A row's tap
# strip lies 1.3 um under its Activ.
set row_step 11.8
set pair_step 13.7
set track_pitch 0.8
set first_channel 0.6
set first_gate 9.0
set track 0.4

# resistor head tracks, um
set res_track_pitch 1.0
set res_track 0.4

# Head contacts of rhigh and rppd sit 0.28 um past each end of the body.
set head 0.28

# a column arrival: net, y, and the layer that arrives
proc arrive {net y layer} {
    global arrivals
    lappend arrivals($net) [list $y $layer]
}

# a substrate or well tap strip
proc tap {diffusion x1 x2 y} {
    set contact [expr {$diffusion eq "psd" ? "psc" : "nsc"}]
    draw::rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    draw::rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.12}] [expr {$x2 - 0.2}] [expr {$y + 0.12}]
}

# One finger at x, Activ bottom at base. Its strips go to the tap below, to
# the gate (a diode), or to their Metal2 track; the gate rises to its track.
proc finger {cell w l x base tap gate left right} {
    global track_y via_x
    set y [expr {$base + $w / 2.0 + 0.095}]
    draw::place_origin $cell [string map {. _} f[format %.1f_%.1f $x $base]] $x $y
    set strip [expr {$l / 2.0 + 0.19}]
    set strip_bottom [expr {$base + 0.07}]
    set strip_top [expr {$y + $w / 2.0 - 0.165}]
    set gate_top [expr {$y + $w / 2.0 + 0.205}]
    set tap_top [expr {$base - 1.0}]

    if {$gate eq $tap && $left eq $tap && $right eq $tap} {
        draw::rect m1 [expr {$x - $strip - 0.13}] [expr {$strip_top - 0.3}] [expr {$x + $strip + 0.13}] $gate_top
        foreach sign {-1 1} {
            set xs [expr {$x + $sign * $strip}]
            draw::rect m1 [expr {$xs - 0.13}] $tap_top [expr {$xs + 0.13}] [expr {$strip_bottom + 0.2}]
        }
        return
    }

    set yg $track_y(gate,$gate)
    draw::rect m1 [expr {$x - 0.15}] [expr {$gate_top - 0.16}] [expr {$x + 0.15}] [expr {$yg + 0.25}]
    draw::via via1 $x $yg 0.2
    lappend via_x(gate,$gate) $x

    foreach sign {-1 1} net [list $left $right] {
        set xs [expr {$x + $sign * $strip}]
        if {$net eq $tap} {
            draw::rect m1 [expr {$xs - 0.13}] $tap_top [expr {$xs + 0.13}] [expr {$strip_bottom + 0.2}]
        } elseif {$net eq $gate} {
            set inner [expr {$x + $sign * ($l / 2.0 - 0.3)}]
            draw::rect m1 [expr {min($inner, $xs - 0.13)}] [expr {$strip_top - 0.3}] [expr {max($inner, $xs + 0.13)}] $gate_top
            continue
        }
        if {[info exists track_y(channel,$net)]} {
            draw::via via1 $xs $track_y(channel,$net) 0.2
            lappend via_x(channel,$net) $xs
        }
    }
}

# A top plate leaves through a TopMetal1 tab and TopVia1 on a pad left of
# the plate, then Metal4 to its column.
proc top_plate {net x y size pad_x} {
    global column_x
    draw::rect m6 $pad_x [expr {$y - 1.0}] [expr {$x - $size / 2.0 + 1.5}] [expr {$y + 1.0}]
    draw::via m6 $pad_x $y 2.6
    draw::stack $pad_x $y m4 m5 2.0 1.6
    draw::via via5 $pad_x $y 1.6
    draw::rect m4 [expr {$column_x($net) - 0.3}] [expr {$y - 0.3}] $pad_x [expr {$y + 0.3}]
    arrive $net $y m4
}

draw::run cmfb1 {
    # resistor row: dummy, the 54 divider units, dummy
    set unit [draw::device rhigh w $unit_w l $unit_l bar 0 guard 0 vias 0 doports 0]
    set unit_head [expr {$unit_l / 2.0 + $head}]
    set slots [concat dummy $order dummy]
    for {set slot 0} {$slot < [llength $slots]} {incr slot} {
        draw::place $unit r$slot [expr {$slot * $res_pitch}] 0
        lappend slotsof([lindex $slots $slot]) $slot
    }
    set res_right [expr {([llength $slots] - 1) * $res_pitch}]

    # head connections: {x side net}
    set ends {}
    dict for {chain spec} $chains {
        lassign $spec side nets reversed
        set units $slotsof($chain)
        if {$reversed} {
            set units [lreverse $units]
        }
        foreach slot $units a [lrange $nets 0 end-1] b [lrange $nets 1 end] {
            set x [expr {$slot * $res_pitch}]
            lappend ends [list $x $side $a] [list $x [draw::other $side] $b]
            set side [draw::other $side]
        }
    }
    foreach slot $slotsof(dummy) {
        foreach side {top bottom} {
            lappend ends [list [expr {$slot * $res_pitch}] $side vss]
        }
    }

    # transistor rows above the resistor row come later; the channel sits
    # right of both
    set rows_right 0
    dict for {row spec} $rows {
        set x 0
        foreach group [dict get $spec groups] {
            lassign $group - type list
            set x [expr {$x + [llength $list] * [lindex [dict get $fingers $type] 3] + [dict get $spec gap]}]
        }
        set rows_right [expr {max($rows_right, $x)}]
    }
    set column_left [expr {max($res_right, $rows_right) + 3.0}]
    set index 0
    foreach net $columns {
        set column_x($net) [expr {$column_left + $index}]
        incr index
    }
    set column_right [expr {$column_left + $index - 1}]

    # Head tracks on each side, packed: a net's span is its heads, out to its
    # column when it leaves the row. Nearest track first.
    set res_first [expr {round(($unit_head + 1.4) * 10) / 10.0}]
    foreach side {top bottom} {
        set sign [expr {$side eq "top" ? 1 : -1}]
        set spans {}
        foreach net [lsort -unique [lmap end $ends {
                if {[lindex $end 1] eq $side && [lindex $end 2] ne "vss"} {lindex $end 2} else continue}]] {
            set xs [lmap end $ends {
                if {[lindex $end 1] eq $side && [lindex $end 2] eq $net} {lindex $end 0} else continue}]
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            if {[info exists column_x($net)]} {
                set x2 $column_x($net)
            }
            lappend spans [list $x1 $x2 $net]
        }
        set last {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span x1 x2 net
            set index 0
            while {$index < [llength $last] && [lindex $last $index] > $x1 - 1.2} {
                incr index
            }
            if {$index == [llength $last]} {
                lappend last $x2
            } else {
                lset last $index $x2
            }
            set y [expr {$sign * ($res_first + $index * $res_track_pitch)}]
            set res_y($side,$net) $y
            draw::rect m2 [expr {$x1 - 0.3}] [expr {$y - $res_track / 2}] [expr {$x2 + 0.3}] [expr {$y + $res_track / 2}]
        }
        set res_last($side) [expr {$res_first + ([llength $last] - 1) * $res_track_pitch}]
    }
    foreach name [array names res_y] {
        set net [lindex [split $name ,] 1]
        if {[info exists column_x($net)]} {
            arrive $net $res_y($name) m2
        }
    }
    set ring_bottom [expr {-$res_last(bottom) - 1.5}]
    set bias_tap [expr {$res_last(top) + 1.5}]

    # stubs from the heads to their tracks; vss goes down to the ring and up
    # to the bias row's tap strip
    foreach end $ends {
        lassign $end x side net
        set sign [expr {$side eq "top" ? 1 : -1}]
        if {$net eq "vss"} {
            set y [expr {$side eq "top" ? $bias_tap : $ring_bottom}]
        } else {
            set y $res_y($side,$net)
            draw::via via1 $x $y 0.2
        }
        set y1 [expr {$sign * ($unit_head - 0.08)}]
        set y2 [expr {$y + $sign * 0.25}]
        draw::rect m1 [expr {$x - 0.2}] [expr {min($y1, $y2)}] [expr {$x + 0.2}] [expr {max($y1, $y2)}]
    }

    # transistor rows, bottom to top
    set cells {}
    dict for {type spec} $fingers {
        lassign $spec kind w l
        dict set cells $type [draw::device $kind w $w l $l nf 1 guard 0 topc 1 botc 0 doports 0 viasrc 0 viadrn 0 viagate 0]
    }
    set ring_left -3.0
    set base [expr {$bias_tap + 1.3}]
    dict for {row spec} $rows {
        if {$row eq "mirror"} {
            set base [expr {$base + $row_step}]
        } elseif {$row eq "pair"} {
            set base [expr {$base + $pair_step}]
        }
        set bases($row) $base
        array unset track_y
        array unset via_x
        set index 0
        foreach net [dict get $spec channels] {
            set track_y(channel,$net) [expr {$base + $first_channel + $index * $track_pitch}]
            incr index
        }
        set index 0
        foreach net [dict get $spec gates] {
            set track_y(gate,$net) [expr {$base + $first_gate + $index * $track_pitch}]
            incr index
        }
        set top [expr {$base + $first_gate + ($index - 1) * $track_pitch}]

        set x 0.0
        foreach group [dict get $spec groups] {
            lassign $group net type list
            lassign [dict get $fingers $type] kind w l pitch
            set x1 $x
            foreach item $list {
                finger [dict get $cells $type] $w $l [expr {$x + $pitch / 2.0}] $base $net {*}$item
                set x [expr {$x + $pitch}]
            }
            set x2 $x

            # Tap strip under the group. vss reaches the ring on Metal1, vdd
            # its column; a pMOS group has a well of its own.
            set y [expr {$base - 1.3}]
            set m1_left [expr {$x1 + 0.3}]
            set m1_right [expr {$x2 - 0.3}]
            if {$kind eq "sg13_lv_pmos"} {
                draw::rect nwell [expr {$x1 - 0.6}] [expr {$y - 0.8}] [expr {$x2 + 0.6}] [expr {$base + $w + 0.5}]
                tap nsd $m1_left $m1_right $y
            } else {
                tap psd $m1_left $m1_right $y
            }
            if {$net eq "vss"} {
                set m1_left $ring_left
            } elseif {[info exists column_x($net)]} {
                set m1_right [expr {$column_x($net) + 0.3}]
                draw::stack $column_x($net) $y m1 m2 0.6 0.4
                arrive $net $y m2
            }
            draw::rect m1 $m1_left [expr {$y - 0.3}] $m1_right [expr {$y + 0.3}]
            set x [expr {$x + [dict get $spec gap]}]
        }

        # tracks, out to the columns
        foreach name [array names via_x] {
            set net [lindex [split $name ,] 1]
            set y $track_y($name)
            set x1 [expr {[tcl::mathfunc::min {*}$via_x($name)] - 0.3}]
            set x2 [expr {[tcl::mathfunc::max {*}$via_x($name)] + 0.3}]
            if {[info exists column_x($net)]} {
                set x2 [expr {$column_x($net) + 0.3}]
                arrive $net $y m2
            }
            draw::rect m2 $x1 [expr {$y - $track / 2}] $x2 [expr {$y + $track / 2}]
        }
    }
    set ring_top [expr {$top + 1.5}]

    # The bias row's tap strip runs on over the resistor row, where the
    # dummies' top heads reach it.
    tap psd 0.3 [expr {$res_right + 0.6}] $bias_tap
    draw::rect m1 $ring_left [expr {$bias_tap - 0.3}] [expr {$res_right + 0.6}] [expr {$bias_tap + 0.3}]

    # compensation capacitor at the top right of the channel
    set pad_x [expr {$column_right + 2.5}]
    set comp_cell [draw::device cap_cmim w $comp l $comp doports 0]
    lassign [draw::size $comp_cell] comp_size
    set comp_x [expr {$pad_x + 3.0 + $comp_size / 2.0}]
    set comp_y [expr {$ring_top - 2.5 - $comp_size / 2.0}]
    draw::place $comp_cell ccomp $comp_x $comp_y
    top_plate stage1 $comp_x $comp_y $comp_size $pad_x
    set ring_right [expr {$comp_x + $comp_size / 2.0 + 2.0}]

    # Its bottom plate goes down to the zero resistor, whose other head goes
    # to a substrate strip joined to the ring.
    set zero [draw::device rhigh w $unit_w l $zero_l bar 0 guard 0 vias 0 doports 0]
    set zero_head [expr {$zero_l / 2.0 + $head}]
    set zero_x [expr {$comp_x + 4.0}]
    set tab_y [expr {$comp_y - $comp_size / 2.0 - 2.0}]
    draw::rect m5 [expr {$zero_x - 1.0}] $tab_y [expr {$zero_x + 1.0}] [expr {$comp_y - $comp_size / 2.0 + 0.5}]
    draw::stack $zero_x $tab_y m1 m5 2.0 1.6
    set zero_y [expr {$tab_y - 1.5 - $zero_head}]
    draw::place $zero rzero $zero_x $zero_y
    draw::rect m1 [expr {$zero_x - 0.3}] [expr {$zero_y + $zero_head - 0.08}] [expr {$zero_x + 0.3}] $tab_y
    set strip_y [expr {$zero_y - $zero_head - 1.5}]
    draw::rect m1 [expr {$zero_x - 0.3}] $strip_y [expr {$zero_x + 0.3}] [expr {$zero_y - $zero_head + 0.08}]
    tap psd [expr {$zero_x - 1.0}] [expr {$ring_right - 1.0}] $strip_y
    draw::rect m1 [expr {$zero_x - 1.0}] [expr {$strip_y - 0.3}] $ring_right [expr {$strip_y + 0.3}]

    # Well resistor under the compensation pad: vdd on the first unit's top
    # head, nwell on the last one's, the units joined at alternate heads.
    set well [draw::device rppd w $well_w l $well_l bar 0 guard 0 vias 0 doports 0]
    set well_head [expr {$well_l / 2.0 + $head}]
    set well_y [expr {$comp_y - $comp_size / 2.0 - 3.0 - $well_head}]
    set well_x [expr {$pad_x - 1.0}]
    for {set index 0} {$index < 4} {incr index} {
        draw::place $well rw$index [expr {$well_x + 2.0 * $index}] $well_y
    }
    foreach index {0 1 2} sign {-1 1 -1} {
        set x [expr {$well_x + 2.0 * $index}]
        set y [expr {$well_y + $sign * $well_head}]
        draw::rect m1 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 2.3}] [expr {$y + 0.15}]
    }
    foreach index {0 3} net {vdd nwell} rise {1.2 2.2} {
        set x [expr {$well_x + 2.0 * $index}]
        set y [expr {$well_y + $well_head + $rise}]
        draw::rect m1 [expr {$x - 0.3}] [expr {$well_y + $well_head - 0.08}] [expr {$x + 0.3}] [expr {$y + 0.25}]
        draw::via via1 $x $y 0.2
        draw::rect m2 [expr {$column_x($net) - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
        arrive $net $y m2
    }

    # bypass capacitors in the bottom right corner, bypassn lowest, bottom
    # plates joined on Metal5 and out to sense
    set bypass_cell [draw::device cap_cmim w $bypass l $bypass doports 0]
    lassign [draw::size $bypass_cell] bypass_size
    set bypass_gap 5.0
    set bypass_x [expr {$pad_x + 3.0 + $bypass_size / 2.0}]
    set bypassn_y [expr {$ring_bottom + 2.5 + $bypass_size / 2.0}]
    set bypassp_y [expr {$bypassn_y + $bypass_size + $bypass_gap}]
    draw::place $bypass_cell cbypassp $bypass_x $bypassp_y
    draw::place $bypass_cell cbypassn $bypass_x $bypassn_y
    top_plate outp $bypass_x $bypassp_y $bypass_size $pad_x
    top_plate outn $bypass_x $bypassn_y $bypass_size $pad_x

    set bridge_x [expr {$bypass_x + $bypass_size / 2.0 - 1.5}]
    set sense_y [expr {($bypassp_y + $bypassn_y) / 2.0}]
    draw::rect m5 [expr {$bridge_x - 1.0}] $bypassn_y [expr {$bridge_x + 1.0}] $bypassp_y
    draw::stack $bridge_x $sense_y m4 m5 2.0 1.6
    draw::rect m4 [expr {$column_x(sense) - 0.3}] [expr {$sense_y - 0.3}] $bridge_x [expr {$sense_y + 0.3}]
    arrive sense $sense_y m4

    # substrate ring
    set half_ring 0.3
    foreach {x1 y1 x2 y2} [list \
            $ring_left $ring_bottom $ring_right $ring_bottom \
            $ring_left $ring_top $ring_right $ring_top \
            $ring_left $ring_bottom $ring_left $ring_top \
            $ring_right $ring_bottom $ring_right $ring_top] {
        draw::rect psd [expr {$x1 - $half_ring}] [expr {$y1 - $half_ring}] [expr {$x2 + $half_ring}] [expr {$y2 + $half_ring}]
        draw::rect psc [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
        draw::rect m1 [expr {$x1 - $half_ring}] [expr {$y1 - $half_ring}] [expr {$x2 + $half_ring}] [expr {$y2 + $half_ring}]
    }

    # columns, the ports down past the ring
    set pin_y [expr {$ring_bottom - 3.0}]
    foreach net $columns {
        set x $column_x($net)
        set ys {}
        foreach arrival $arrivals($net) {
            lassign $arrival y layer
            lappend ys $y
            draw::via [expr {$layer eq "m2" ? "via2" : "via3"}] $x $y 0.4
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        if {$net in $ports} {
            set y1 $pin_y
        }
        draw::rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }

    # ports, in the order of the schematic
    foreach net $ports {
        set x $column_x($net)
        draw::pin $net m3 [expr {$x - 0.2}] $pin_y [expr {$x + 0.2}] [expr {$pin_y + 1.0}]
    }
    draw::pin vss m1 [expr {$ring_left - $half_ring}] [expr {$ring_bottom - $half_ring}] [expr {$ring_left + 2.0}] [expr {$ring_bottom + $half_ring}]

    puts "cmfb1: Magic's own rules find [draw::magic_drc] errors"
}
