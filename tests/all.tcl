#!/usr/bin/env tclsh
# Runs every test file in its own interpreter and sums the results

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach path [lsort [glob -nocomplain -directory $folder *.test]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    puts $output

    # A file that dies before cleanupTests prints no totals and counts as
    # one failure. Skipped tests count as failed, because a check that did
    # not run has not passed.
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no totals, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$skip + $fail}]
    if {$status && $fail == 0} {
        puts "$name: exited with an error"
        incr failed
    }
}

if {$passed + $failed == 0} {
    puts "no test files in $folder"
    incr failed
}
puts "all: $passed passed, $failed failed"
exit [expr {$failed > 0}]
