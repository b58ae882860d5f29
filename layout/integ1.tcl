# integ1: ota1 and cmfb1 under integ1_rc, read as cells from their GDS and wired on Metal3 and Metal4

source [file join [file dirname [info script]] lib draw.tcl]

set leaves {integ1_rc ota1 cmfb1}

# ota1 sits under the virtual-ground pins of integ1_rc, cmfb1 to its right,
# upside down so that its ports face the channel between them and integ1_rc
set ota_top -107.5
set gap 5.0

# Channel lines on Metal4, top down. The vdd line runs between the outputs so
# that they do not couple to each other. outn must be on top, because its tap
# rises through the others, and vss under outp, whose riser does the same;
# everything else reaches its line on Metal3.
set lines {outn -102.2 vdd -103.2 outp -104.2 vss -105.2 nwell -106.2}
set line_w 0.6

# integ1_rc's outp riser ends 85.8 um under its centre, its outn bus 89.3 um,
# and its substrate ring runs at 100.5 um
set rc_outp_end -85.8
set rc_outn_end -89.3
set rc_ring -100.5

# taps on ota1's well and vdd strips, clear of its risers; vss runs down its left
set nwell_x 89.2
set vdd_x 84.2
set vss_x 72.0

# a column of pads and contacts from one metal to another, centred on x y
proc stack {x y from to} {
    set metals {m1 m2 m3 m4}
    for {set index [expr {[lsearch $metals $from] + 1}]} {$index <= [lsearch $metals $to]} {incr index} {
        draw::via [lindex $metals $index] $x $y 0.5
        draw::via via$index $x $y 0.2
    }
}

proc vertical {layer x y1 y2 {width 0.4}} {
    draw::rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2)}] [expr {$x + $width / 2}] [expr {max($y1, $y2)}]
}

proc line {name x1 x2} {
    global line_y line_w
    draw::rect m4 [expr {min($x1, $x2) - 0.3}] [expr {$line_y($name) - $line_w / 2}] \
        [expr {max($x1, $x2) + 0.3}] [expr {$line_y($name) + $line_w / 2}]
}

# An instance of leaf with its own origin at x y, upside down when flip is
# set. getcell puts the lower left corner of the cell's extent on the box.
proc place_leaf {leaf name x y flip} {
    global bbox origin
    lassign $bbox($leaf) x1 y1 x2 y2
    set corner_y [expr {$flip ? $y - $y2 : $y + $y1}]
    draw::set_box [expr {$x + $x1}] $corner_y [expr {$x + $x1}] $corner_y
    getcell $leaf
    identify $name
    if {$flip} {
        select cell $name
        upsidedown
        select clear
    }
    set origin($leaf) [list $x $y $flip]
}

# centre of a leaf's port label in integ1
proc pin {leaf name} {
    global labels origin
    lassign $labels($leaf,$name) x1 y1 x2 y2
    lassign $origin($leaf) x y flip
    set xc [expr {$x + ($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    return [list $xc [expr {$flip ? $y - $yc : $y + $yc}]]
}

draw::run integ1 {
    # leaves, read as they are, with their extents and port labels
    gds readonly true
    foreach leaf $leaves {
        gds read [file join $draw::root build layout $leaf.gds]
    }
    set ports(integ1_rc) {vinp vinn dacp dacn outp outn vgp vgn vss}
    set ports(ota1) {inp inn outp outn nwell ibias vdd vss}
    set ports(cmfb1) {outp outn nwell ibias vdd vss}
    foreach leaf $leaves {
        load $leaf
        select top cell
        set bbox($leaf) [box values]
        foreach name $ports($leaf) {
            findlabel $name
            set labels($leaf,$name) [box values]
        }
    }
    load integ1
    dict for {name y} $lines {
        set line_y($name) $y
    }

    # integ1_rc in place, ota1 with its inn track under vgp, cmfb1 beside it
    place_leaf integ1_rc xrc 0 0 0
    lassign [pin integ1_rc vgp] vgp_x vgp_y
    lassign [pin integ1_rc vgn] vgn_x vgn_y
    set ota_x $vgp_x
    set ota_y [expr {$ota_top - [lindex $bbox(ota1) 3]}]
    place_leaf ota1 xota $ota_x $ota_y 0
    set cm_x [expr {$ota_x + [lindex $bbox(ota1) 2] + $gap - [lindex $bbox(cmfb1) 0]}]
    place_leaf cmfb1 xcm $cm_x [expr {$ota_top + [lindex $bbox(cmfb1) 1]}] 1

    # virtual grounds straight down on Metal3 onto the pair's input tracks:
    # vgp to inn, vgn to inp
    foreach {x y_rc track} [list $vgp_x $vgp_y inn $vgn_x $vgn_y inp] {
        set y_ota [lindex [pin ota1 $track] 1]
        draw::via via2 $x $y_rc 0.2
        draw::via via2 $x $y_ota 0.2
        vertical m3 $x [expr {$y_rc + 0.2}] [expr {$y_ota - 0.2}]
    }

    # Outputs: integ1_rc's outp riser and outn bus down to their lines, ota1's
    # risers up from their pins, the lines on to cmfb1's sense inputs. The outn
    # bus is tapped where the two paths from ota1 come out the same length.
    lassign [pin integ1_rc outp] rc_outp_x
    lassign [pin ota1 outp] ota_outp ota_outp_y
    lassign [pin ota1 outn] ota_outn ota_outn_y
    set outn_tap [expr {$ota_outn + ($ota_outp - $rc_outp_x)}]
    vertical m4 $rc_outp_x [expr {$line_y(outp) - 0.3}] [expr {$rc_outp_end + 0.7}] 1.0
    vertical m4 $outn_tap [expr {$line_y(outn) - 0.3}] [expr {$rc_outn_end + 1.0}] 1.0
    foreach {net x y} [list outp $ota_outp $ota_outp_y outn $ota_outn $ota_outn_y] {
        vertical m3 $x $y [expr {$line_y($net) + 0.2}]
        draw::via via3 $x $line_y($net) 0.2
    }
    line outp $rc_outp_x [lindex [pin cmfb1 outp] 0]
    line outn $ota_outn [lindex [pin cmfb1 outn] 0]

    # cmfb1's ports up to their lines
    foreach net {outp outn nwell vdd} {
        lassign [pin cmfb1 $net] x y
        vertical m3 $x $y [expr {$line_y($net) + 0.2}]
        draw::via via3 $x $line_y($net) 0.2
    }

    # well and supply from ota1's top strips
    foreach net {nwell vdd} offset [list $nwell_x $vdd_x] {
        set x [expr {$ota_x + $offset}]
        set y [lindex [pin ota1 $net] 1]
        stack $x $y m1 m3
        vertical m3 $x $y [expr {$line_y($net) + 0.2}]
        draw::via via3 $x $line_y($net) 0.2
        line $net $x [lindex [pin cmfb1 $net] 0]
        set tap($net) $x
    }

    # vss: integ1_rc's ring down the left of ota1 to its bottom rail, and
    # across the channel to cmfb1's ring
    lassign [pin ota1 vss] x y
    vertical m1 $vss_x [expr {$rc_ring + 0.1}] [expr {$y - 0.3}] 1.0
    draw::rect m1 $vss_x [expr {$y - 0.3}] $x [expr {$y + 0.3}]
    stack $vss_x $line_y(vss) m1 m4
    lassign [pin cmfb1 vss] x y
    stack $x $y m1 m3
    vertical m3 $x $y [expr {$line_y(vss) + 0.2}]
    draw::via via3 $x $line_y(vss) 0.2
    line vss $vss_x $x

    # bias inputs: ota1's ibias riser down past its bottom, cmfb1's pin up a little
    lassign [pin ota1 ibias] ibota_x y
    set ibota_y [expr {$ota_y + [lindex $bbox(ota1) 1] - 1.5}]
    vertical m3 $ibota_x $y $ibota_y
    lassign [pin cmfb1 ibias] ibcm_x y
    set ibcm_y [expr {$y + 1.2}]
    vertical m3 $ibcm_x $y $ibcm_y

    # ports, in the order of the schematic
    foreach net {vinp vinn dacp dacn} {
        lassign [pin integ1_rc $net] x y
        draw::pin $net m2 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    }
    foreach net {outp outn} x [list $rc_outp_x $outn_tap] {
        draw::pin $net m4 [expr {$x - 0.5}] [expr {$line_y($net) - 0.3}] [expr {$x + 0.5}] [expr {$line_y($net) + 0.3}]
    }
    draw::pin ibota m3 [expr {$ibota_x - 0.2}] $ibota_y [expr {$ibota_x + 0.2}] [expr {$ibota_y + 1.0}]
    draw::pin ibcm m3 [expr {$ibcm_x - 0.2}] [expr {$ibcm_y - 1.0}] [expr {$ibcm_x + 0.2}] $ibcm_y
    draw::pin vdd m4 [expr {$tap(vdd) - 0.5}] [expr {$line_y(vdd) - 0.3}] [expr {$tap(vdd) + 0.5}] [expr {$line_y(vdd) + 0.3}]
    set y [expr {($rc_ring + [lindex [pin ota1 vss] 1]) / 2}]
    draw::pin vss m1 [expr {$vss_x - 0.5}] [expr {$y - 0.5}] [expr {$vss_x + 0.5}] [expr {$y + 0.5}]

    puts "integ1: Magic's own rules find [draw::magic_drc] errors"
}
