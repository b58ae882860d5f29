# Tests of the decimator's bench and flow readers

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib decim.tcl]
source [file join $root tests cases make_cases.tcl]

set scratch [cases::scratch]
set fixtures [file join $root tests fixtures]

proc fixture {name} {
    decim::read_text [file join $::fixtures $name]
}

# Paths of a report_checks report, each from its Startpoint to its slack
proc paths {text} {
    set found {}
    set path {}
    foreach line [split $text \n] {
        if {[string match "Startpoint:*" $line]} {
            set path {}
        }
        lappend path $line
        if {[string match "*slack (*" $line]} {
            lappend found [join $path \n]
        }
    }
    return $found
}

# testbench output

test decim-1.1 {figures of a bench run} -body {
    decim::bench_figures "decimator_tb: sinc3 by 32\nFAIL at 14453.162 ns: valid 1 data 5456, model valid 0 data 0\noutputs_checked = 192\nfailures = 388\nunknown_outputs = 7\n"
} -result {failures 388 unknown_outputs 7}

test decim-1.2 {the figures in the other order} -body {
    decim::bench_figures "unknown_outputs = 0\r\nfailures = 12\r\n"
} -result {unknown_outputs 0 failures 12}

test decim-1.3 {a count with a leading zero is decimal} -body {
    dict get [decim::bench_figures "failures = 010\nunknown_outputs = 0\n"] failures
} -result 10

test decim-1.4 {no unknown_outputs figure} -body {
    decim::bench_figures "failures = 0\n"
} -returnCodes error -result {the testbench printed no 'unknown_outputs = N'}

test decim-1.5 {a figure that is no count} -body {
    decim::bench_figures "failures = -1\nunknown_outputs = 0\n"
} -returnCodes error -result {'-1' is not a count}

test decim-1.6 {a figure printed twice} -body {
    decim::bench_figures "failures = 0\nunknown_outputs = 0\nfailures = 0\n"
} -returnCodes error -result {'failures' is printed twice}

test decim-1.7 {a simulator error voids the figures} -body {
    decim::bench_figures "VVP ERROR: %cmp/u operand width mismatch\nfailures = 0\nunknown_outputs = 0\n"
} -returnCodes error -match glob -result {simulator error: VVP ERROR*}

test decim-1.8 {empty output} -body {
    decim::bench_figures ""
} -returnCodes error -result {the testbench printed no 'failures = N'}

# slack

test decim-2.1 {worst setup slack of a real report, in its middle group} -body {
    decim::worst_slack [fixture decim_setup_slow.rpt]
} -result 19.076

test decim-2.2 {worst hold slack of a violating report keeps its sign} -body {
    decim::worst_slack [fixture decim_hold_violated.rpt]
} -result -0.258

test decim-2.3 {the same paths in reverse order} -body {
    decim::worst_slack [join [lreverse [paths [fixture decim_hold_violated.rpt]]] \n]
} -result -0.258

test decim-2.4 {two unequal paths, worst first} -body {
    decim::worst_slack "          -0.250   slack (VIOLATED)\n\n          169.568   slack (MET)\n"
} -result -0.250

test decim-2.5 {two unequal paths, worst last} -body {
    decim::worst_slack "          169.568   slack (MET)\n\n          -0.250   slack (VIOLATED)\n"
} -result -0.250

test decim-2.6 {a report without paths} -body {
    decim::worst_slack "No paths found.\n"
} -returnCodes error -result {no slack in the report}

test decim-2.7 {a garbled slack} -body {
    decim::worst_slack "          1.5e   slack (MET)\n"
} -returnCodes error -result {unread slack line '1.5e   slack (MET)'}

test decim-2.8 {a negative slack marked met} -body {
    decim::worst_slack "          -0.010   slack (MET)\n"
} -returnCodes error -result {slack -0.010 is marked MET}

test decim-2.9 {a violation that rounds to zero} -body {
    decim::worst_slack "          -0.000   slack (VIOLATED)\n"
} -returnCodes error -result {slack -0.000 is marked VIOLATED}

test decim-2.10 {a report cut off before its slack} -body {
    set text [fixture decim_setup_slow.rpt]
    decim::worst_slack [string range $text 0 [expr {[string first "slack (" $text] - 20}]]
} -returnCodes error -result {no slack in the report}

test decim-2.11 {a missing report} -body {
    decim::read_text [file join $scratch none.rpt]
} -returnCodes error -match glob -result {no file *none.rpt}

test decim-2.12 {an empty report} -body {
    set path [file join $scratch empty.rpt]
    close [open $path w]
    decim::read_text $path
} -returnCodes error -match glob -result {*empty.rpt is empty}

# route violations

test decim-3.1 {the router's last count, after larger ones} -body {
    decim::route_violations [fixture decim_route.log]
} -result 0

test decim-3.2 {a last count that is not zero} -body {
    set text [fixture decim_route.log]
    set last [string last "Number of violations = 0." $text]
    decim::route_violations [string replace $text $last [expr {$last + 24}] "Number of violations = 3."]
} -result 3

test decim-3.3 {a log that stops before routing completes} -body {
    set text [fixture decim_route.log]
    decim::route_violations [string range $text 0 [string first "Start 1st optimization" $text]]
} -returnCodes error -result {the router's log ends before detail routing completes}

test decim-3.4 {a log without counts} -body {
    decim::route_violations "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -result {the router's log has no violation count}

test decim-3.5 {a garbled count} -body {
    decim::route_violations "\[INFO DRT-0199\]   Number of violations = many.\n\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -result {unread violation line '[INFO DRT-0199]   Number of violations = many.'}

# cells and area

test decim-4.1 {cells without fillers and the area of a real report} -body {
    decim::design_size [fixture decim_final_report.log]
} -result {cells 1360 area_um2 20515}

test decim-4.2 {a report without its area} -body {
    set text [fixture decim_final_report.log]
    decim::design_size [string range $text 0 [string first "Design area" $text]-1]
} -returnCodes error -result {the final report has no design area}

test decim-4.3 {a report without the cell table} -body {
    decim::design_size "Design area 20515 um^2 47% utilization.\n"
} -returnCodes error -result {the final report has no cell type table with a total}

test decim-4.4 {a garbled area} -body {
    set text [fixture decim_final_report.log]
    decim::design_size [string map {"20515 um^2" "20515 mm^2"} $text]
} -returnCodes error -result {unread area line 'Design area 20515 mm^2 47% utilization.'}

file delete -force $scratch
cleanupTests
