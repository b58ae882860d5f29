# Tests of the decks and figures of the model benches' own runs

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib runs.tcl]

test runs-1.1 {figures among other lines} -body {
    runs::figures "ngspice-45 done\ndensity = 0.7493\n  density_error_pct =  -0.1332 \nx = 1 = 2"
} -result {density 0.7493 density_error_pct -0.1332}

test runs-1.2 {a figure printed twice} -body {
    runs::figures "density = 0.75\ndensity = 0.25"
} -returnCodes error -result {figure density is printed twice}

test runs-1.3 {a figure that is not a number} -body {
    runs::figures "sndr_db = nan"
} -returnCodes error -result {figure sndr_db has the value 'nan', which is not a number}

test runs-1.4 {a missing figure} -body {
    runs::figure [runs::figures "density = 0.75"] density_model "the model"
} -returnCodes error -result {the model printed no figure density_model}

test runs-3.1 {errors in an ngspice log} -body {
    runs::log_errors "cm1_error_mv = 0.04\nError: no such vector v(x)\ndoAnalyses: TRAN:  Timestep too small; time = 5.2e-05\nngspice-45 done"
} -result {{Error: no such vector v(x)} {doAnalyses: TRAN:  Timestep too small; time = 5.2e-05}}

test runs-3.2 {a clean log} -body {
    runs::log_errors "cm1_error_mv = 0.04\nngspice-45 done"
} -result {}

cleanupTests
