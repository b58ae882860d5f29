# Line plots in ImageMagick's drawing language (MVG), for the datasheet's curves

namespace eval plot {
    variable width 640
    variable height 400
    variable left 70
    variable right 20
    variable top 36
    variable bottom 50
    variable font "DejaVu-Sans"
}

# Columns of a whitespace-separated table; # starts a comment
proc plot::read_table {path columns} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $columns} {
            error "$path line $number has [llength $fields] columns, expected $columns"
        }
        foreach field [lrange $fields 0 [expr {$columns - 1}]] {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lappend rows [lrange $fields 0 [expr {$columns - 1}]]
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two points"
    }
    return $rows
}

# Round tick positions covering low to high, about count of them
proc plot::ticks {low high {count 6}} {
    if {$high <= $low} {
        error "empty range $low to $high"
    }
    set raw [expr {($high - $low) / double($count)}]
    set magnitude [expr {10.0 ** floor(log10($raw))}]
    foreach step {1 2 5 10} {
        if {$step * $magnitude >= $raw} {
            break
        }
    }
    set step [expr {$step * $magnitude}]
    set result {}
    for {set tick [expr {ceil($low / $step - 1e-9) * $step}]} {$tick <= $high + 1e-9 * $step} {set tick [expr {$tick + $step}]} {
        lappend result [expr {abs($tick) < 1e-12 * $step ? 0.0 : $tick}]
    }
    return $result
}

# The range widened to the ticks just outside it
proc plot::snap {low high {count 6}} {
    set ticks [plot::ticks $low $high $count]
    set step [expr {[llength $ticks] > 1 ? [lindex $ticks 1] - [lindex $ticks 0] : ($high - $low)}]
    set snappedLow [lindex $ticks 0]
    set snappedHigh [lindex $ticks end]
    if {$snappedLow > $low + 1e-9 * $step} {
        set snappedLow [expr {$snappedLow - $step}]
    }
    if {$snappedHigh < $high - 1e-9 * $step} {
        set snappedHigh [expr {$snappedHigh + $step}]
    }
    return [list $snappedLow $snappedHigh]
}

# Powers of ten covering low to high
proc plot::decades {low high} {
    if {$low <= 0 || $high <= $low} {
        error "a logarithmic axis needs 0 < low < high, got $low to $high"
    }
    set result {}
    for {set power [expr {int(floor(log10($low)))}]} {$power <= int(ceil(log10($high)))} {incr power} {
        lappend result [expr {10.0 ** $power}]
    }
    return $result
}

proc plot::Label {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %d [expr {round($value)}]]
    }
    if {abs($value) >= 1e4 || abs($value) < 1e-2} {
        return [format %.0e $value]
    }
    return [format %g $value]
}

proc plot::Quote {text} {
    return "'[string map {' \\'} $text]'"
}

# One or more series as {x y} lists on common axes. Options: -title,
# -xlabel, -ylabel, -xlog (0 or 1), -xrange and -yrange as {low high}, and
# -styles, a list of stroke colours, one a series. Points outside the
# ranges are clamped to the frame.
proc plot::mvg {series args} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    variable font
    set options [dict merge {-title "" -xlabel "" -ylabel "" -xlog 0 -xrange {} -yrange {} -styles {#1f4e9c #b03030 #2e7d32}} $args]
    foreach key [dict keys $options] {
        if {$key ni {-title -xlabel -ylabel -xlog -xrange -yrange -styles}} {
            error "unknown option '$key'"
        }
    }

    # data range
    set xs {}
    set ys {}
    foreach points $series {
        foreach point $points {
            lassign $point x y
            lappend xs $x
            lappend ys $y
        }
    }
    if {![llength $xs]} {
        error "nothing to plot"
    }
    set xlog [dict get $options -xlog]
    lassign [dict get $options -xrange] xlow xhigh
    lassign [dict get $options -yrange] ylow yhigh
    if {$xlow eq ""} {
        set xlow [tcl::mathfunc::min {*}$xs]
        set xhigh [tcl::mathfunc::max {*}$xs]
    }
    if {$ylow eq ""} {
        set ylow [tcl::mathfunc::min {*}$ys]
        set yhigh [tcl::mathfunc::max {*}$ys]
        if {$yhigh == $ylow} {
            set yhigh [expr {$ylow + 1.0}]
        }
        lassign [plot::snap $ylow $yhigh] ylow yhigh
    }
    if {$xlog} {
        set xticks [plot::decades $xlow $xhigh]
        set xlow [lindex $xticks 0]
        set xhigh [lindex $xticks end]
    } else {
        set xticks [plot::ticks $xlow $xhigh]
    }
    set yticks [plot::ticks $ylow $yhigh]
    set plotWidth [expr {$width - $left - $right}]
    set plotHeight [expr {$height - $top - $bottom}]
    set frameRight [expr {$left + $plotWidth}]
    set frameBottom [expr {$top + $plotHeight}]

    # data to pixels
    set mapX [list apply {{xlog low high left span x} {
        if {$xlog} {
            set x [expr {max($x, $low)}]
            set position [expr {(log10($x) - log10($low)) / (log10($high) - log10($low))}]
        } else {
            set position [expr {($x - $low) / double($high - $low)}]
        }
        return [format %.1f [expr {$left + $span * min(1.0, max(0.0, $position))}]]
    }} $xlog $xlow $xhigh $left $plotWidth]
    set mapY [list apply {{low high top span y} {
        set position [expr {($high - $y) / double($high - $low)}]
        return [format %.1f [expr {$top + $span * min(1.0, max(0.0, $position))}]]
    }} $ylow $yhigh $top $plotHeight]

    set out {}
    lappend out "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height"
    lappend out "font [plot::Quote $font]" "font-size 12"

    # grid
    lappend out "stroke '#dddddd'" "stroke-width 1" "fill none"
    foreach tick $xticks {
        if {$tick >= $xlow && $tick <= $xhigh} {
            set x [{*}$mapX $tick]
            lappend out "line $x,$top $x,$frameBottom"
        }
    }
    foreach tick $yticks {
        if {$tick >= $ylow && $tick <= $yhigh} {
            set y [{*}$mapY $tick]
            lappend out "line $left,$y $frameRight,$y"
        }
    }
    lappend out "stroke black" "rectangle $left,$top $frameRight,$frameBottom"

    # series
    lappend out "stroke-width 1.5"
    foreach points $series style [lrange [dict get $options -styles] 0 [expr {[llength $series] - 1}]] {
        set coordinates {}
        foreach point $points {
            lassign $point x y
            lappend coordinates "[{*}$mapX $x],[{*}$mapY $y]"
        }
        lappend out "stroke [plot::Quote $style]" "polyline [join $coordinates { }]"
    }

    # tick labels and titles
    lappend out "stroke none" "fill black" "text-anchor middle"
    foreach tick $xticks {
        if {$tick >= $xlow && $tick <= $xhigh} {
            lappend out "text [{*}$mapX $tick],[expr {$frameBottom + 16}] [plot::Quote [plot::Label $tick]]"
        }
    }
    lappend out "text [expr {$left + $plotWidth / 2}],[expr {$height - 10}] [plot::Quote [dict get $options -xlabel]]"
    lappend out "font-size 14" "text [expr {$left + $plotWidth / 2}],22 [plot::Quote [dict get $options -title]]" "font-size 12"
    lappend out "text-anchor end"
    foreach tick $yticks {
        if {$tick >= $ylow && $tick <= $yhigh} {
            lappend out "text [expr {$left - 6}],[expr {[{*}$mapY $tick] + 4}] [plot::Quote [plot::Label $tick]]"
        }
    }
    set middle [expr {$top + $plotHeight / 2}]
    lappend out "push graphic-context" "translate 18,$middle" "rotate -90" "text-anchor middle"
    lappend out "text 0,0 [plot::Quote [dict get $options -ylabel]]" "pop graphic-context"
    return [join $out \n]
}
