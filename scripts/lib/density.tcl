# Ones-density of the modulator bitstream from a transient run

source [file join [file dirname [info script]] wave.tcl]

namespace eval density {}

# Times where values cross threshold going down, linearly interpolated
proc density::falling_edges {times values threshold} {
    set edges {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 >= $threshold && $v1 < $threshold} {
            lappend edges [expr {$t0 + ($threshold - $v0) / double($v1 - $v0) * ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $edges
}

# Linear interpolation of a waveform at increasing instants
proc density::interpolate {times values instants} {
    set result {}
    set last [expr {[llength $times] - 1}]
    set index 0
    foreach instant $instants {
        if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
            error "instant $instant lies outside the waveform"
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $instant} {
            incr index
        }
        set ta [lindex $times $index]
        set tb [lindex $times [expr {$index + 1}]]
        set va [lindex $values $index]
        set vb [lindex $values [expr {$index + 1}]]
        lappend result [expr {$va + ($vb - $va) * ($instant - $ta) / double($tb - $ta)}]
    }
    return $result
}

# Triangular window, w(k) = min(k + 1, N - k)
proc density::window {bits} {
    set count [llength $bits]
    if {$count == 0} {
        error "no bits to window"
    }
    set weighted 0
    set total 0
    set k 0
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "bit '$bit' is neither 0 nor 1"
        }
        set weight [expr {min($k + 1, $count - $k)}]
        incr weighted [expr {$weight * $bit}]
        incr total $weight
        incr k
    }
    return [expr {double($weighted) / $total}]
}

# Error referred to full scale. The input u spans -1 to +1 while the
# density spans 0 to 1, so the raw difference is doubled.
proc density::error_pct {density vin_fs} {
    density::CheckNumber density $density
    density::CheckNumber vin_fs $vin_fs
    return [expr {100.0 * abs(2.0 * $density - 1.0 - $vin_fs)}]
}

proc density::diff_pct {model transistor} {
    density::CheckNumber "model density" $model
    density::CheckNumber "transistor density" $transistor
    return [expr {200.0 * abs($model - $transistor)}]
}

proc density::CheckNumber {name value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$name '$value' is not a number"
    }
}

# Worst of the figures taken at several DC inputs, given as a list of
# vin_fs and figure pairs. Returns {vin_fs figure} of the largest figure.
proc density::worst {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "expected vin_fs and figure pairs, got '$pairs'"
    }
    set worst {}
    foreach {vin figure} $pairs {
        density::CheckNumber vin_fs $vin
        density::CheckNumber figure $figure
        if {$worst eq "" || $figure > [lindex $worst 1]} {
            set worst [list $vin $figure]
        }
    }
    return $worst
}

# Ones-density from a wrdata file. The bit is sampled on the falling clock
# edge, half a period after the comparator decides on the rising edge,
# which is where the decimator samples it.
proc density::measure {path vdd args} {
    set options [density::Options $vdd $args]
    set wave [wave::read $path time [list [dict get $options -clk] [dict get $options -bit]]]
    return [density::measure_wave $wave $path $vdd {*}$args]
}

# The same from a waveform already read; path only names it in messages
proc density::measure_wave {wave path vdd args} {
    set options [density::Options $vdd $args]
    set clk [dict get $options -clk]
    set bit [dict get $options -bit]
    set clocks [dict get $options -clocks]
    set period [dict get $options -period]
    set times [wave::scale $wave]
    set threshold [expr {$vdd / 2.0}]

    # clock edges
    set edges [density::falling_edges $times [wave::values $wave $clk] $threshold]
    if {[llength $edges] < $clocks} {
        error "$path: found [llength $edges] falling edges of $clk, need $clocks"
    }
    set previous [lindex $edges 0]
    foreach edge [lrange $edges 1 end] {
        set interval [expr {$edge - $previous}]
        if {abs($interval - $period) > 0.1 * $period} {
            error [format "%s: %s falls at %.6g s, %.6g ns after the edge before, expected %.6g ns" \
                $path $clk $edge [expr {$interval * 1e9}] [expr {$period * 1e9}]]
        }
        set previous $edge
    }

    # bit samples
    set used [lrange $edges end-[expr {$clocks - 1}] end]
    set bits {}
    foreach level [density::interpolate $times [wave::values $wave $bit] $used] {
        lappend bits [expr {$level > $threshold ? 1 : 0}]
    }
    return [dict create density [density::window $bits] bits $bits edges $used]
}

# Options of a density measurement with their defaults, checked
proc density::Options {vdd arguments} {
    set options [dict merge {
        -clk v(clk) -bit v(bit) -clocks 256 -period 390.625e-9
    } $arguments]
    dict for {key value} $options {
        if {$key ni {-clk -bit -clocks -period}} {
            error "unknown option '$key', expected -clk, -bit, -clocks or -period"
        }
    }
    set clocks [dict get $options -clocks]
    set period [dict get $options -period]
    density::CheckNumber vdd $vdd
    density::CheckNumber period $period
    if {![string is integer -strict $clocks] || $clocks < 1} {
        error "clock count '$clocks' is not a positive integer"
    }
    if {$vdd <= 0 || $period <= 0} {
        error "vdd and period must be positive"
    }
    return $options
}
