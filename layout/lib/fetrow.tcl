# Rows of equal fingers from one FET generator call, wired finger by finger

namespace eval fetrow {
    # Metal2 tracks drawn so far, by net: {y x1 x2 row} each
    variable tracks {}
    variable track_pitch 0.8
    variable track 0.4
    variable stub 0.3
}

# One row, its left diffusion edge at x and the rail above it at rail.
# diffusions names the net of every source/drain strip from the left (nf + 1),
# gates the net of every finger. Each gate reaches a Metal2 track of up or the
# Metal1 rail above (net above), each strip a track of down or the rail below.
# An empty name in up or down keeps a track free. The tracks below count up
# from the rail below, which floor can put lower than the row needs, so that
# rows side by side share one grid of tracks.
#
# The generator puts the contact centres 0.19 um from each gate edge and
# leaves 0.15 um of diffusion outside the end contacts. Its drawn extent runs
# 0.18 um below the diffusion (poly), 0.37 um above it (the gate contacts),
# and for a pMOS 0.31 um around it (the well).
proc fetrow::row {name type l w x rail diffusions gates up down above below {floor ""}} {
    variable tracks
    variable track_pitch
    variable stub

    set nf [llength $gates]
    if {[llength $diffusions] != $nf + 1} {
        error "$name: $nf gates need [expr {$nf + 1}] diffusion nets"
    }
    set cell [draw::device sg13_lv_$type w $w l $l nf $nf guard 0 topc 1 botc 0 \
        doports 0 viasrc 0 viadrn 0 viagate 0]
    set pitch [expr {$l + 0.38}]
    set width [expr {$nf * $pitch + 0.3}]

    # vertical plan
    set top [expr {$rail - 1.0 - $track_pitch * [llength $up]}]
    set bottom [expr {$top - $w}]
    set rail_below [expr {$bottom - 0.9 - $track_pitch * [llength $down]}]
    if {$floor ne ""} {
        if {$floor > $rail_below + 1e-6} {
            error "$name: the rail below must be at $rail_below or lower"
        }
        set rail_below $floor
    }
    set nd [llength $down]
    set offset [expr {$type eq "nmos" ? 0.095 : 0.03}]
    draw::place $cell $name [expr {$x + $width / 2}] [expr {$bottom + $w / 2 + $offset}]

    # gates up to their tracks or the rail
    set spans {}
    for {set k 0} {$k < $nf} {incr k} {
        set net [lindex $gates $k]
        set gx [expr {$x + 0.34 + $l / 2.0 + $k * $pitch}]
        if {$net eq $above} {
            draw::rect m1 [expr {$gx - $stub / 2}] [expr {$top + 0.15}] [expr {$gx + $stub / 2}] $rail
            continue
        }
        set index [lsearch -exact $up $net]
        if {$index < 0} {
            error "$name: gate $k on $net has no track above"
        }
        set y [expr {$top + 0.9 + $index * $track_pitch}]
        draw::rect m1 [expr {$gx - $stub / 2}] [expr {$top + 0.15}] [expr {$gx + $stub / 2}] [expr {$y + 0.2}]
        draw::via via1 $gx $y 0.2
        dict lappend spans $net,$y $gx
    }

    # sources and drains down to their tracks or the rail
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $diffusions $k]
        set cx [expr {$x + 0.15 + $k * $pitch}]
        set from [expr {$bottom + min(0.3, $w / 2.0)}]
        if {$net eq $below} {
            draw::rect m1 [expr {$cx - $stub / 2}] $rail_below [expr {$cx + $stub / 2}] $from
            continue
        }
        set index [lsearch -exact $down $net]
        if {$index < 0} {
            error "$name: diffusion $k on $net has no track below"
        }
        set y [expr {$rail_below + 0.9 + ($nd - 1 - $index) * $track_pitch}]
        draw::rect m1 [expr {$cx - $stub / 2}] [expr {$y - 0.2}] [expr {$cx + $stub / 2}] $from
        draw::via via1 $cx $y 0.2
        dict lappend spans $net,$y $cx
    }

    dict for {key xs} $spans {
        lassign [split $key ,] net y
        dict lappend tracks $net [list $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $name]
    }
    return [dict create top $top bottom $bottom rail_below $rail_below right [expr {$x + $width}]]
}

# distance between the rails above and below a row of width w with these tracks
proc fetrow::depth {w up down} {
    variable track_pitch
    return [expr {1.9 + $w + $track_pitch * ([llength $up] + [llength $down])}]
}

# y of the track of net in row
proc fetrow::track_y {net row} {
    variable tracks
    foreach item [dict get $tracks $net] {
        lassign $item y x1 x2 name
        if {$name eq $row} {
            return $y
        }
    }
    error "no track of $net in $row"
}

# Stretch the track of net in row so that it reaches x.
proc fetrow::extend {net row x} {
    variable tracks
    set items {}
    foreach item [dict get $tracks $net] {
        lassign $item y x1 x2 name
        if {$name eq $row} {
            set item [list $y [expr {min($x1, $x - 0.2)}] [expr {max($x2, $x + 0.2)}] $name]
        }
        lappend items $item
    }
    dict set tracks $net $items
}

# A Metal3 riser at x through every track of net in rows (all rows when
# empty), with a Via2 on each. Returns the riser's ends.
proc fetrow::riser {net x {rows {}}} {
    variable tracks
    set ys {}
    foreach item [dict get $tracks $net] {
        lassign $item y - - name
        if {[llength $rows] == 0 || $name in $rows} {
            fetrow::extend $net $name $x
            draw::via via2 $x $y 0.2
            lappend ys $y
        }
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    draw::rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    return [list $y1 $y2]
}

proc fetrow::draw_tracks {} {
    variable tracks
    variable track
    dict for {net items} $tracks {
        foreach item $items {
            lassign $item y x1 x2
            draw::rect m2 $x1 [expr {$y - $track / 2}] $x2 [expr {$y + $track / 2}]
        }
    }
}

# A Metal1 rail at y from x1 to x2, over a tap strip of diffusion type tap
# (psd or nsd) from tap1 to tap2 when given.
proc fetrow::rail {y x1 x2 {tap ""} {tap1 0} {tap2 0}} {
    draw::rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    if {$tap ne ""} {
        set contact [expr {$tap eq "psd" ? "psc" : "nsc"}]
        draw::rect $tap $tap1 [expr {$y - 0.3}] $tap2 [expr {$y + 0.3}]
        draw::rect $contact [expr {$tap1 + 0.18}] [expr {$y - 0.12}] [expr {$tap2 - 0.18}] [expr {$y + 0.12}]
    }
}
