# GBW, phase margin and DC gain from ngspice AC results

source [file join [file dirname [info script]] wave.tcl]

namespace eval loopgain {}

proc loopgain::magnitudes {real imaginary} {
    set result {}
    foreach re $real im $imaginary {
        lappend result [expr {hypot($re, $im)}]
    }
    return $result
}

# Phase in degrees, unwrapped in both directions from the point of largest
# magnitude, where it is taken in (-180, 180]
proc loopgain::phases {real imaginary} {
    set magnitudes [loopgain::magnitudes $real $imaginary]
    set peak 0
    set index 0
    foreach magnitude $magnitudes {
        if {$magnitude > [lindex $magnitudes $peak]} {
            set peak $index
        }
        incr index
    }
    set raw {}
    foreach re $real im $imaginary {
        set angle [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$angle <= -180.0} {
            set angle [expr {$angle + 360.0}]
        }
        lappend raw $angle
    }

    set unwrapped $raw
    foreach step {1 -1} {
        set previous [lindex $raw $peak]
        for {set i [expr {$peak + $step}]} {$i >= 0 && $i < [llength $raw]} {incr i $step} {
            set angle [lindex $raw $i]
            set angle [expr {$angle - 360.0 * round(($angle - $previous) / 360.0)}]
            lset unwrapped $i $angle
            set previous $angle
        }
    }
    return $unwrapped
}

# Every unity crossing of the magnitude, as {frequency direction fraction
# index}. The crossing lies between index and index + 1 and is
# interpolated linearly in log magnitude against log frequency.
proc loopgain::crossings {frequencies magnitudes} {
    set result {}
    set count [llength $frequencies]
    for {set i 0} {$i < $count - 1} {incr i} {
        set ma [lindex $magnitudes $i]
        set mb [lindex $magnitudes [expr {$i + 1}]]
        if {$ma >= 1.0 && $mb < 1.0} {
            set direction falling
        } elseif {$ma < 1.0 && $mb >= 1.0} {
            set direction rising
        } else {
            continue
        }
        set fa [lindex $frequencies $i]
        set fb [lindex $frequencies [expr {$i + 1}]]
        set ya [expr {log10(max($ma, 1e-300))}]
        set yb [expr {log10(max($mb, 1e-300))}]
        set fraction [expr {-$ya / ($yb - $ya)}]
        set frequency [expr {10 ** (log10($fa) + $fraction * (log10($fb) - log10($fa)))}]
        lappend result [list $frequency $direction $fraction $i]
    }
    return $result
}

# GBW and phase margin at the one falling crossing above minimum. An
# integrator with its DC-bias inductor also crosses unity rising at a few
# kHz, which must never be read as the GBW.
proc loopgain::margin {frequencies real imaginary {minimum 1e6}} {
    loopgain::CheckFrequencies $frequencies
    set magnitudes [loopgain::magnitudes $real $imaginary]
    set falling {}
    foreach crossing [loopgain::crossings $frequencies $magnitudes] {
        lassign $crossing frequency direction
        if {$direction eq "falling" && $frequency > $minimum} {
            lappend falling $crossing
        }
    }
    if {[llength $falling] != 1} {
        set listed {}
        foreach crossing $falling {
            lappend listed [format %.4g [lindex $crossing 0]]
        }
        set where [expr {[llength $listed] ? " (at [join $listed {, }] Hz)" : ""}]
        error [format "found %d falling unity crossings of the loop gain above %.4g Hz%s, expected exactly one" \
            [llength $falling] $minimum $where]
    }

    lassign [lindex $falling 0] frequency direction fraction index
    set phases [loopgain::phases $real $imaginary]
    set pa [lindex $phases $index]
    set pb [lindex $phases [expr {$index + 1}]]
    set phase [expr {$pa + $fraction * ($pb - $pa)}]
    return [dict create gbw_mhz [expr {$frequency / 1e6}] pm_deg [expr {180.0 + $phase}]]
}

# Mean of 20 log10 |A| over the points from low to high
proc loopgain::gain_db {frequencies real imaginary {low 100.0} {high 1000.0}} {
    set sum 0.0
    set count 0
    foreach frequency $frequencies magnitude [loopgain::magnitudes $real $imaginary] {
        if {$frequency >= $low && $frequency <= $high} {
            if {$magnitude <= 0.0} {
                error "gain is zero at $frequency Hz"
            }
            set sum [expr {$sum + 20.0 * log10($magnitude)}]
            incr count
        }
    }
    if {$count == 0} {
        error [format "no point between %g and %g Hz" $low $high]
    }
    return [expr {$sum / $count}]
}

proc loopgain::CheckFrequencies {frequencies} {
    if {[llength $frequencies] < 2} {
        error "need at least two frequency points"
    }
    if {[lindex $frequencies 0] <= 0} {
        error "frequency [lindex $frequencies 0] is not positive"
    }
}

# Complex vector to use: the one named, or the only one in the file
proc loopgain::Load {path vector} {
    set wave [wave::read $path frequency [expr {$vector eq "" ? {} : [list $vector]}]]
    if {$vector eq ""} {
        set found {}
        foreach name [wave::names $wave] {
            if {[wave::kind $wave $name] eq "complex"} {
                lappend found $name
            }
        }
        if {[llength $found] != 1} {
            error "$path: [llength $found] complex vectors ([join $found {, }]), name the one to use"
        }
        set vector [lindex $found 0]
    }
    lassign [wave::complex $wave $vector] real imaginary
    return [list [wave::scale $wave] $real $imaginary]
}

proc loopgain::read_margin {path {vector ""}} {
    lassign [loopgain::Load $path $vector] frequencies real imaginary
    if {[catch {loopgain::margin $frequencies $real $imaginary} result]} {
        error "$path: $result"
    }
    return $result
}

proc loopgain::read_gain {path {vector ""}} {
    lassign [loopgain::Load $path $vector] frequencies real imaginary
    if {[catch {loopgain::gain_db $frequencies $real $imaginary} result]} {
        error "$path: $result"
    }
    return $result
}
