# Tests of the loop gain and OTA gain readers

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib loopgain.tcl]
source [file join $root tests cases make_cases.tcl]

set scratch [cases::scratch]

# Integrator loop gain: A0 = 40 (32 dB), bench inductor zero against a pole
# at 100 kHz, OTA pole at 1 MHz and a second pole at 150 MHz. |T| crosses
# unity rising near 2.5 kHz and falling near 39 MHz.
set integrator {-a0 40 -f1 100e3 -f2 1e6 -f3 150e6}

proc magnitude {f parameters} {
    set a0 [dict get $parameters -a0]
    set m $a0
    foreach pole {f1 f2 f3} {
        set x [expr {$f / [dict get $parameters -$pole]}]
        set m [expr {$m / sqrt(1 + $x * $x)}]
    }
    return [expr {$m * $f / [dict get $parameters -f1]}]
}

proc phase {f parameters} {
    set p 90.0
    foreach pole {f1 f2 f3} {
        set p [expr {$p - atan($f / [dict get $parameters -$pole]) * 180 / acos(-1)}]
    }
    if {[dict exists $parameters -delay]} {
        set p [expr {$p - 360.0 * $f * [dict get $parameters -delay]}]
    }
    return $p
}

# Falling unity crossing by bisection between 1 MHz and 1 GHz
proc unity {parameters} {
    set low 1e6
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[magnitude $middle $parameters] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

# crossings
test loopgain-1.1 {one rising and one falling crossing} -body {
    set path [cases::loop_gain [file join $scratch integrator.dat] $integrator]
    lassign [loopgain::Load $path t] frequencies real imaginary
    lmap crossing [loopgain::crossings $frequencies [loopgain::magnitudes $real $imaginary]] {
        list [format %.2g [lindex $crossing 0]] [lindex $crossing 1]
    }
} -result {{2.5e+03 rising} {3.9e+07 falling}}

test loopgain-1.2 {GBW at the falling crossing} -body {
    set result [loopgain::read_margin [cases::loop_gain [file join $scratch gbw.dat] $integrator]]
    within [dict get $result gbw_mhz] [expr {[unity $integrator] / 1e6}] 0.01
} -result ok

test loopgain-1.3 {phase margin at the falling crossing} -body {
    set result [loopgain::read_margin [cases::loop_gain [file join $scratch pm.dat] $integrator]]
    within [dict get $result pm_deg] [expr {180 + [phase [unity $integrator] $integrator]}] 0.05
} -result ok

test loopgain-1.4 {phase unwrapped past -180 degrees} -body {
    set delayed [dict merge $integrator {-delay 8e-9}]
    set path [cases::loop_gain [file join $scratch delayed.dat] $delayed -to 200e6]
    set result [loopgain::read_margin $path]
    set expected [expr {180 + [phase [unity $delayed] $delayed]}]
    list [within [dict get $result pm_deg] $expected 0.1] [expr {$expected < 0}]
} -result {ok 1}

# crossings that cannot be used
test loopgain-2.1 {two falling crossings above 1 MHz} -body {
    set peaking [dict merge $integrator {-resonance {100e6 20}}]
    loopgain::read_margin [cases::loop_gain [file join $scratch peaking.dat] $peaking]
} -returnCodes error -match glob -result {*peaking.dat: found 2 falling unity crossings of the loop gain above 1e+06 Hz (at *), expected exactly one}

test loopgain-2.2 {falling crossing below 1 MHz only} -body {
    set slow {-a0 40 -f1 10e3 -f2 20e3 -f3 150e6}
    loopgain::read_margin [cases::loop_gain [file join $scratch slow.dat] $slow]
} -returnCodes error -match glob -result {*slow.dat: found 0 falling unity crossings of the loop gain above 1e+06 Hz, expected exactly one}

test loopgain-2.3 {no crossing at all} -body {
    set weak {-a0 0.5 -f1 100e3 -f2 1e6 -f3 150e6}
    loopgain::read_margin [cases::loop_gain [file join $scratch weak.dat] $weak]
} -returnCodes error -match glob -result {*weak.dat: found 0 falling*}

test loopgain-2.4 {loop gain given as a real vector} -body {
    set path [cases::write [file join $scratch real.dat] {frequency t} {{1e6 2.0} {1e7 0.5}}]
    loopgain::read_margin $path t
} -returnCodes error -match glob -result {*real.dat: vector 't' is real, expected complex*}

# OTA gain
test loopgain-3.1 {gain between 100 Hz and 1 kHz} -body {
    within [loopgain::read_gain [cases::ota_gain [file join $scratch ota.dat] 50.0 1e6]] [expr {20 * log10(50)}] 1e-3
} -result ok

test loopgain-3.2 {no point between 100 Hz and 1 kHz} -body {
    loopgain::read_gain [cases::ota_gain [file join $scratch high.dat] 50.0 1e6 10e3]
} -returnCodes error -match glob -result {*high.dat: no point between 100 and 1000 Hz}

file delete -force $scratch
cleanupTests
