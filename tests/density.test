# Tests of the ones-density measurement

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib density.tcl]
source [file join $root tests cases make_cases.tcl]

set scratch [cases::scratch]

# 1110 repeated has a windowed density of exactly 0.75 over 256 bits
set pattern {}
for {set n 0} {$n < 288} {incr n} {
    lappend pattern [expr {$n % 4 != 3}]
}

proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

# window and figures
test density-1.1 {1110 pattern through the window} -body {
    density::window [lrange $pattern 32 end]
} -result 0.75

test density-1.2 {window is triangular, not flat} -body {
    set bits [concat [lrepeat 64 1] [lrepeat 192 0]]
    near [density::window $bits] [expr {2080.0 / 16512}]
} -result ok

test density-1.3 {error at the expected density is zero} -body {
    density::error_pct 0.75 0.5
} -result 0.0

test density-1.4 {error of a swapped input sign} -body {
    density::error_pct 0.75 -0.5
} -result 100.0

test density-1.5 {error is referred to full scale} -body {
    list [near [density::error_pct 0.76 0.5] 2.0] [near [density::error_pct 0.24 -0.5] 2.0]
} -result {ok ok}

test density-1.6 {model against transistors} -body {
    near [density::diff_pct 0.755 0.75] 1.0
} -result ok

# full measurement
test density-2.1 {known density from a transient} -body {
    set result [density::measure [cases::tran [file join $scratch known.dat] $pattern] 1.2]
    list [dict get $result density] [llength [dict get $result bits]] \
        [density::error_pct [dict get $result density] 0.5]
} -result {0.75 256 0.0}

test density-2.2 {only the last 256 clocks count} -body {
    set bits [concat [lrepeat 32 0] [lrange $pattern 32 end]]
    dict get [density::measure [cases::tran [file join $scratch settle.dat] $bits] 1.2] density
} -result 0.75

test density-2.3 {sampled on the falling edge} -body {
    set path [cases::tran [file join $scratch split.dat] $pattern -style split]
    dict get [density::measure $path 1.2] density
} -result 0.75

test density-2.4 {falling edge at mid-supply, interpolated} -body {
    density::falling_edges {0 1 2 3 4 5} {0 1.2 1.2 0 0 1.2} 0.6
} -result 2.5

test density-2.5 {low supply corner} -body {
    set path [cases::tran [file join $scratch low.dat] $pattern -vdd 1.08]
    dict get [density::measure $path 1.08] density
} -result 0.75

test density-2.6 {names given by the caller} -body {
    set path [cases::tran [file join $scratch named.dat] $pattern -names {time v(xdut.clk) v(q)}]
    dict get [density::measure $path 1.2 -clk v(xdut.clk) -bit v(q)] density
} -result 0.75

# clocks that cannot be used
test density-3.1 {too few clocks} -body {
    density::measure [cases::tran [file join $scratch short.dat] [lrange $pattern 0 199]] 1.2
} -returnCodes error -match glob -result {*short.dat: found 200 falling edges of v(clk), need 256}

test density-3.2 {a missing clock pulse} -body {
    density::measure [cases::tran [file join $scratch gap.dat] $pattern -skip 100] 1.2
} -returnCodes error -match glob -result {*gap.dat: v(clk) falls at * 781.25 ns after the edge before, expected 390.625 ns}

test density-3.3 {clock at the wrong rate} -body {
    set path [cases::tran [file join $scratch slow.dat] $pattern -period 450e-9]
    density::measure $path 1.2
} -returnCodes error -match glob -result {*slow.dat: v(clk) falls at * 450 ns after *}

test density-3.4 {no bit column} -body {
    density::measure [cases::tran [file join $scratch plain.dat] $pattern] 1.2 -bit v(out)
} -returnCodes error -match glob -result {*plain.dat line 2: no column 'v(out)'*}

# worst of the two DC inputs
test density-4.1 {worst is the second} -body {
    density::worst {0.5 0.3 -0.5 1.2}
} -result {-0.5 1.2}

test density-4.2 {worst is the first} -body {
    density::worst {0.5 1.2 -0.5 0.3}
} -result {0.5 1.2}

test density-4.3 {figure that is not a number} -body {
    density::worst {0.5 1.2 -0.5 failed}
} -returnCodes error -result {figure 'failed' is not a number}

test density-4.4 {odd list} -body {
    density::worst {0.5 1.2 -0.5}
} -returnCodes error -match glob -result {expected vin_fs and figure pairs*}

file delete -force $scratch
cleanupTests
