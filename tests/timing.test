# Tests of the clock-to-DAC delay measurement

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases make_cases.tcl]
source [file join $root scripts lib timing.tcl]

set scratch [cases::scratch]
set names {time v(clk) v(bit) v(xdut.dacp) v(xdut.dacn)}
set pattern {}
for {set n 0} {$n < 288} {incr n} {
    lappend pattern [expr {$n % 4 != 3}]
}

# Delays in ns and their statistics from a generated run
proc measure {name bits delays args} {
    set path [file join $::scratch $name.dat]
    cases::tran $path $bits -names $::names -dac $delays
    set wave [wave::read $path time [lrange $::names 1 end]]
    set result [timing::dac_delays $wave $path 1.2 {*}$args]
    lassign [timing::statistics $result] mean sigma
    return [format "%d %.4f %.4f" [llength $result] [expr {$mean * 1e9}] [expr {$sigma * 1e9}]]
}

test timing-1.1 {constant delay from the rising edge} -body {
    measure constant $pattern 20e-9
} -result {128 20.0000 0.0000}

test timing-1.2 {two delays in turn: mean and population sigma} -body {
    measure alternating $pattern {2e-9 3e-9}
} -result {128 2.5000 0.5000}

test timing-1.3 {the same delays in the other order} -body {
    measure reversed $pattern {3e-9 2e-9}
} -result {128 2.5000 0.5000}

test timing-1.4 {a shorter window counts only its own clocks} -body {
    measure window $pattern 20e-9 -clocks 64
} -result {32 20.0000 0.0000}

test timing-1.5 {a DAC edge later than half a period follows no clock} -body {
    measure late $pattern 250e-9
} -returnCodes error -match glob -result {*not within half a period}

test timing-1.6 {a bit that never changes gives no transitions} -body {
    measure still [lrepeat 288 1] 20e-9
} -returnCodes error -match glob -result {*0 DAC transitions in the last 256 clocks*}

test timing-1.7 {a run too short for the window} -body {
    measure short [lrange $pattern 0 99] 20e-9
} -returnCodes error -match glob -result {*found 100 rising clock edges, need 256}

test timing-1.8 {a glitch crosses twice after one edge} -body {
    set path [file join $scratch glitch.dat]
    cases::write $path $names {
        {0 0 0 0 1.2} {1e-9 1.2 0 0 1.2} {20e-9 1.2 0 0 1.2} {21e-9 1.2 0 1.2 0}
        {30e-9 1.2 0 1.2 0} {31e-9 1.2 0 0 1.2} {195e-9 1.2 0 0 1.2} {196e-9 0 0 0 1.2}
        {390e-9 0 0 0 1.2} {391e-9 1.2 0 0 1.2} {500e-9 1.2 0 0 1.2}
    }
    set wave [wave::read $path time [lrange $names 1 end]]
    timing::dac_delays $wave $path 1.2 -clocks 2
} -returnCodes error -match glob -result {*two DAC crossings after the clock edge at 5e-10 s}

test timing-1.9 {garbled waveform} -body {
    set good [file join $scratch good.dat]
    cases::tran $good $pattern -names $names -dac 20e-9
    cases::damage $good [file join $scratch garbled.dat] garbled
    wave::read [file join $scratch garbled.dat] time [lrange $names 1 end]
} -returnCodes error -match glob -result {*is not a number*}

test timing-1.10 {missing DAC columns} -body {
    set path [file join $scratch nodac.dat]
    cases::tran $path $pattern
    wave::read $path time [lrange $names 1 end]
} -returnCodes error -match glob -result {*no column 'v(xdut.dacp)'*}

test timing-1.11 {statistics of an empty list} -body {
    timing::statistics {}
} -returnCodes error -result {no values}

file delete -force $scratch
cleanupTests
