# Tests of the datasheet's line plots

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases make_cases.tcl]
source [file join $root scripts lib plot.tcl]

set scratch [cases::scratch]

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test plot-1.1 {round ticks} -body {
    plot::ticks 0 100
} -result {0.0 20.0 40.0 60.0 80.0 100.0}

test plot-1.2 {ticks of a negative range} -body {
    plot::ticks -103 -6
} -result {-100.0 -80.0 -60.0 -40.0 -20.0}

test plot-1.3 {a range widened to its outer ticks} -body {
    plot::snap -103 -6
} -result {-120.0 0.0}

test plot-1.4 {an empty range} -body {
    plot::ticks 5 5
} -returnCodes error -result {empty range 5 to 5}

test plot-1.5 {decades of a logarithmic axis} -body {
    plot::decades 20 20000
} -result {10.0 100.0 1000.0 10000.0 100000.0}

test plot-1.6 {a logarithmic axis through zero} -body {
    plot::decades 0 20000
} -returnCodes error -result {a logarithmic axis needs 0 < low < high, got 0 to 20000}

test plot-2.1 {a table with comments} -body {
    plot::read_table [write good.dat "# level sndr\n-60 18.5\n-6.02 70.1 extra\n"] 2
} -result {{-60 18.5} {-6.02 70.1}}

test plot-2.2 {a garbled value} -body {
    plot::read_table [write bad.dat "-60 18.5\n-6.02 7O.1\n"] 2
} -returnCodes error -match glob -result {*line 2: '7O.1' is not a number}

test plot-2.3 {a short row} -body {
    plot::read_table [write short.dat "-60 18.5\n-6.02\n"] 2
} -returnCodes error -match glob -result {*line 2 has 1 columns, expected 2}

test plot-3.1 {the first point sits at the frame's lower left, the last at its upper right} -body {
    set drawing [plot::mvg {{{0 0} {100 60}}}]
    regexp -line {^polyline (.*)$} $drawing -> points
    set points
} -result {70.0,350.0 620.0,36.0}

test plot-3.2 {an unknown option} -body {
    plot::mvg {{{0 0} {1 1}}} -colour red
} -returnCodes error -result {unknown option '-colour'}

cleanupTests
