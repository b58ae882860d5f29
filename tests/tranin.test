# Tests of the tran input pins

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib tranin.tcl]

proc rounded {values} {
    lmap value $values {format %.6f $value}
}

# FS = 0.75 VDD, half of vin_fs FS on each pin
test tranin-1.1 {half scale at 1.2 V} -body {
    rounded [tranin::pins 1.2 0.5]
} -result {0.825000 0.375000}

test tranin-1.2 {negative half scale at 1.08 V} -body {
    rounded [tranin::pins 1.08 -0.5]
} -result {0.337500 0.742500}

test tranin-1.3 {full scale at 1.32 V, differential equals FS} -body {
    lassign [tranin::pins 1.32 1] inp inn
    rounded [list $inp $inn [expr {$inp - $inn}]]
} -result {1.155000 0.165000 0.990000}

test tranin-2.1 {input beyond full scale} -body {
    tranin::pins 1.2 1.01
} -returnCodes error -result {vin_fs 1.01 lies outside full scale (-1 to +1)}

test tranin-2.2 {input not a number} -body {
    tranin::pins 1.2 half
} -returnCodes error -result {vin_fs 'half' is not a number}

test tranin-2.3 {supply below the range} -body {
    tranin::pins 1.0 0.5
} -returnCodes error -match glob -result {vdd 1.0 V lies outside*1.08 to 1.32 V}

test tranin-2.4 {supply above the range} -body {
    tranin::pins 1.33 0.5
} -returnCodes error -match glob -result {vdd 1.33 V lies outside*}

cleanupTests
