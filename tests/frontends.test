# Tests of the command-line front ends

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases make_cases.tcl]

set scratch [cases::scratch]
set pattern {}
for {set n 0} {$n < 288} {incr n} {
    lappend pattern [expr {$n % 4 != 3}]
}
set tran [cases::tran [file join $scratch tran.dat] $pattern]
set loop [cases::loop_gain [file join $scratch loop.dat] {-a0 40 -f1 100e3 -f2 1e6 -f3 150e6}]
set ota [cases::ota_gain [file join $scratch ota.dat] 50.0 1e6]

# Exit code and both streams of one front end
proc run {script args} {
    set command [list [info nameofexecutable] [file join $::root scripts $script] {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

test frontends-1.1 {density figures} -body {
    run density.tcl measure $tran -vdd 1.2 -vin 0.5
} -result {0 {density = 0.75
density_error_pct = 0}}

test frontends-1.2 {density error with the input sign swapped} -body {
    run density.tcl measure $tran -vdd 1.2 -vin -0.5
} -result {0 {density = 0.75
density_error_pct = 100}}

test frontends-1.3 {density agreement} -body {
    run density.tcl diff 0.755 0.75
} -result {0 {density_diff_pct = 1}}

test frontends-1.4 {worst of two inputs} -body {
    list [run density.tcl worst 0.5 0.4 -0.5 1.3] [run density.tcl worst 0.5 1.3 -0.5 0.4]
} -result {{0 {density_error_pct = 1.3
vin_fs = -0.5}} {0 {density_error_pct = 1.3
vin_fs = 0.5}}}

test frontends-1.5 {density of a missing file} -body {
    run density.tcl measure [file join $scratch nothere.dat] -vdd 1.2 -vin 0.5
} -match glob -result {1 {density: *nothere.dat: no such file}}

test frontends-1.6 {density without its input} -body {
    run density.tcl measure $tran -vdd 1.2
} -match glob -result {1 {density: -vdd and -vin are required*}}

test frontends-2.1 {GBW and phase margin} -body {
    run loopgain.tcl margin $loop
} -result {0 {gbw_mhz = 38.7158
pm_deg = 77.1507}}

test frontends-2.2 {OTA gain} -body {
    run loopgain.tcl gain $ota -vector v(out)
} -result {0 {gain_db = 33.9794}}

test frontends-2.3 {loop gain of a garbled file} -body {
    run loopgain.tcl margin [cases::damage $loop [file join $scratch garbled.dat] garbled]
} -match glob -result {1 {loopgain: *garbled.dat line 11: field * is not a number}}

test frontends-3.1 {deck parameters} -body {
    run tranin.tcl 1.2 -0.5
} -result {0 {.param vinp = 0.375
.param vinn = 0.825}}

test frontends-3.2 {supply outside the range} -body {
    run tranin.tcl 1.4 0.5
} -match glob -result {1 {tranin: vdd 1.4 V lies outside*}}

file delete -force $scratch
cleanupTests
