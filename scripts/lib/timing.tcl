# Clock-to-DAC delay of the modulator from a transient run

source [file join [file dirname [info script]] density.tcl]

namespace eval timing {}

proc timing::rising_edges {times values threshold} {
    set inverted [lmap value $values {expr {-$value}}]
    return [density::falling_edges $times $inverted [expr {-$threshold}]]
}

# Times where the difference of two waveforms changes sign
proc timing::crossings {times plus minus} {
    set result {}
    set t0 [lindex $times 0]
    set d0 [expr {[lindex $plus 0] - [lindex $minus 0]}]
    foreach t1 [lrange $times 1 end] p [lrange $plus 1 end] m [lrange $minus 1 end] {
        set d1 [expr {$p - $m}]
        if {($d0 < 0 && $d1 >= 0) || ($d0 > 0 && $d1 <= 0)} {
            lappend result [expr {$t0 - $d0 / double($d1 - $d0) * ($t1 - $t0)}]
        }
        set t0 $t1
        set d0 $d1
    }
    return $result
}

# Delay from each rising clock edge to the DAC's differential crossing that
# follows it within half a period, over the last clocks of the run. A clock
# without a DAC transition adds nothing; two crossings after one edge, or a
# crossing that follows no edge, is a glitch and an error.
proc timing::dac_delays {wave path vdd args} {
    set options [dict merge {
        -clk v(clk) -plus v(xdut.dacp) -minus v(xdut.dacn) -clocks 256 -period 390.625e-9
    } $args]
    dict for {key value} $options {
        if {$key ni {-clk -plus -minus -clocks -period}} {
            error "unknown option '$key', expected -clk, -plus, -minus, -clocks or -period"
        }
    }
    set period [dict get $options -period]
    set clocks [dict get $options -clocks]
    set times [wave::scale $wave]
    set edges [timing::rising_edges $times [wave::values $wave [dict get $options -clk]] [expr {$vdd / 2.0}]]
    if {[llength $edges] < $clocks} {
        error "$path: found [llength $edges] rising clock edges, need $clocks"
    }
    set edges [lrange $edges end-[expr {$clocks - 1}] end]
    set first [lindex $edges 0]
    set last [expr {[lindex $edges end] + $period}]
    set crossings {}
    foreach t [timing::crossings $times [wave::values $wave [dict get $options -plus]] \
            [wave::values $wave [dict get $options -minus]]] {
        if {$t >= $first && $t < $last} {
            lappend crossings $t
        }
    }

    set delays {}
    set index 0
    foreach t $crossings {
        while {$index + 1 < [llength $edges] && [lindex $edges [expr {$index + 1}]] <= $t} {
            incr index
        }
        set edge [lindex $edges $index]
        set delay [expr {$t - $edge}]
        if {$delay < 0 || $delay >= $period / 2.0} {
            error [format "%s: DAC crossing at %.6g s lies %.3g ns after the clock edge before it, not within half a period" \
                $path $t [expr {$delay * 1e9}]]
        }
        if {[info exists seen($index)]} {
            error [format "%s: two DAC crossings after the clock edge at %.6g s" $path $edge]
        }
        set seen($index) 1
        lappend delays $delay
    }
    if {[llength $delays] < 2} {
        error "$path: [llength $delays] DAC transitions in the last $clocks clocks, need at least 2"
    }
    return $delays
}

# Mean and population standard deviation
proc timing::statistics {values} {
    set count [llength $values]
    if {$count == 0} {
        error "no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / $count)}]]
}
