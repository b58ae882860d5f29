# Drawing helpers shared by the leaf layout scripts, sourced inside Magic

source [file join [file dirname [info script]] gds.tcl]

namespace eval draw {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# the other end of a resistor
proc draw::other {side} {
    if {$side eq "top"} {return bottom}
    return top
}

proc draw::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc draw::set_box {x1 y1 x2 y2} {
    set coordinates {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coordinates [draw::snap $value]um
    }
    box values {*}$coordinates
}

proc draw::rect {layer x1 y1 x2 y2} {
    draw::set_box $x1 $y1 $x2 $y2
    paint $layer
}

# a square contact area of one type, centred on x y
proc draw::via {type x y size} {
    set half [expr {$size / 2.0}]
    draw::rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a labelled port on metal; ports are numbered in the order drawn
proc draw::pin {name layer x1 y1 x2 y2} {
    draw::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# One cell definition from a kit generator. The kit's check clamps a size
# that it refuses and only warns, so a clamped w or l stops the script here.
proc draw::device {type args} {
    set asked [dict create {*}$args]
    set parameters [magic::gencell_defaults $type sg13g2 $asked]
    set checked [sg13g2::${type}_check $parameters]
    foreach key {w l} {
        if {[dict exists $asked $key]
                && [dict get $checked $key] != [dict get $asked $key]} {
            error "$type: the generator refused $key = [dict get $asked $key]"
        }
    }
    return [magic::gencell_makecell sg13g2::$type {*}$checked]
}

# width and height of a cell definition, in um
proc draw::size {cell} {
    box values 0 0 0 0
    set instance [getcell $cell]
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    delete
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# An instance of cell centred on x y. getcell does not put a FET cell's
# drawn extent where asked, so the instance is moved by what is left over.
proc draw::place {cell name x y} {
    box values 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [draw::snap [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [draw::snap [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx != 0} {
        move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um
    }
    if {$dy != 0} {
        move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um
    }
    select clear
}

# An instance of cell with its own origin on x y, for FET fingers whose
# contacts are placed from the generator's coordinates
proc draw::place_origin {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [draw::snap $x]um [draw::snap $y]um
    identify $name
    select clear
}

# Pads of every metal from one layer to another, with the contact areas
# between them, centred on x y
proc draw::stack {x y from to pad cut} {
    set metals {m1 m2 m3 m4 m5 m6}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    for {set index $first} {$index <= $last} {incr index} {
        draw::via [lindex $metals $index] $x $y $pad
    }
    for {set index $first} {$index < $last} {incr index} {
        draw::via via[expr {$index + 1}] $x $y $cut
    }
}

# Magic's own rules, for the log only; the kit's KLayout deck judges
proc draw::magic_drc {} {
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "magic drc: [llength $boxes] x $why, first at [lindex $boxes 0]"
        incr count [llength $boxes]
    }
    select clear
    return $count
}

# write the top cell and mark its resistors, then leave Magic
proc draw::finish {cell} {
    global env
    if {[info exists env(LAYOUT_GDS)]} {
        set path $env(LAYOUT_GDS)
    } else {
        set path [file join $draw::root build layout $cell.gds]
    }
    file mkdir [file dirname $path]
    load $cell
    select top cell
    gds write $path
    set marked [gds::mark_file $path]
    puts "draw: wrote $path, $marked resistor marker shapes added"
}

# Run a layout script body. Magic ends a batch script that fails with exit
# status 0, so any error here leaves with status 1 instead.
proc draw::run {cell body} {
    if {[catch {
        load $cell -silent
        units microns
        uplevel #0 $body
        draw::finish $cell
    } message options]} {
        puts stderr "draw: $cell failed: $message"
        puts stderr [dict get $options -errorinfo]
        exit 1
    }
    exit 0
}
