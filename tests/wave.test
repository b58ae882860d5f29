# Tests of the wrdata reader

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib wave.tcl]
source [file join $root tests cases make_cases.tcl]

set scratch [cases::scratch]
set good [cases::tran [file join $scratch good.dat] {1 0 1 1}]
foreach fault {truncated garbled short decreasing headless empty} {
    set bad($fault) [cases::damage $good [file join $scratch $fault.dat] $fault]
}
set ac [cases::write [file join $scratch ac.dat] {frequency v(a) v(a) i(vb)} {
    {1e3 0.5 -0.25 1e-6} {2e3 0.25 -0.5 2e-6}
}]

# good files
test wave-1.1 {columns come back by name, case-insensitive} -body {
    set wave [wave::read $good time {v(clk) V(BIT)}]
    list [dict get $wave rows] [lrange [wave::scale $wave] 0 1] [lrange [wave::values $wave v(clk)] 0 1]
} -result {25 {0.00000000e+00 1.00000000e-09} {0.00000000e+00 1.20000000e+00}}

test wave-1.2 {a repeated name is a complex vector} -body {
    set wave [wave::read $ac frequency {v(a) i(vb)}]
    lassign [wave::complex $wave v(a)] real imaginary
    list [wave::kind $wave v(a)] [lmap x $real {expr {$x}}] [lmap x $imaginary {expr {$x}}] [wave::kind $wave i(vb)]
} -result {complex {0.5 0.25} {-0.25 -0.5} real}

test wave-1.3 {real asked of a complex vector} -body {
    wave::values [wave::read $ac frequency {}] v(a)
} -returnCodes error -match glob -result {*ac.dat: vector 'v(a)' is complex*}

test wave-1.4 {complex scale keeps its real part} -body {
    set path [cases::write [file join $scratch scale.dat] {frequency frequency v(a) v(a)} {
        {1e3 0 0.5 -0.25} {2e3 0 0.25 -0.5}
    }]
    set wave [wave::read $path frequency v(a)]
    list [lmap x [wave::scale $wave] {expr {$x}}] [wave::names $wave]
} -result {{1000.0 2000.0} v(a)}

# bad files
test wave-2.1 {missing file} -body {
    wave::read [file join $scratch nothere.dat] time {}
} -returnCodes error -match glob -result {*nothere.dat: no such file}

test wave-2.2 {empty file} -body {
    wave::read $bad(empty) time {}
} -returnCodes error -match glob -result {*empty.dat: file is empty}

test wave-2.3 {truncated file, last row cut} -body {
    wave::read $bad(truncated) time {v(clk) v(bit)}
} -returnCodes error -match glob -result {*truncated.dat line 27: truncated file*}

test wave-2.4 {garbled number} -body {
    wave::read $bad(garbled) time {v(clk) v(bit)}
} -returnCodes error -match glob -result {*garbled.dat line 11: field 2 * is not a number}

test wave-2.5 {row with a field missing} -body {
    wave::read $bad(short) time {v(clk) v(bit)}
} -returnCodes error -match glob -result {*short.dat line 11: expected 3 fields, found 2}

test wave-2.6 {scale going backwards} -body {
    wave::read $bad(decreasing) time {v(clk) v(bit)}
} -returnCodes error -match glob -result {*decreasing.dat line 12: time does not increase*}

test wave-2.7 {no header line} -body {
    wave::read $bad(headless) time {v(clk) v(bit)}
} -returnCodes error -match glob -result {*headless.dat line 2: no header of vector names*}

test wave-2.8 {header without the needed column} -body {
    wave::read $good time {v(clk) v(out)}
} -returnCodes error -match glob -result {*good.dat line 2: no column 'v(out)' (found: time, v(clk), v(bit))}

test wave-2.9 {wrong scale} -body {
    wave::read $good frequency {}
} -returnCodes error -match glob -result {*good.dat line 2: first column is 'time', expected 'frequency'}

test wave-2.10 {nan is not a number} -body {
    set channel [open [file join $scratch nan.dat] w]
    puts $channel "time v(a)\n0.0e+00 1.0e+00\n1.0e+00 nan"
    close $channel
    wave::read [file join $scratch nan.dat] time {}
} -returnCodes error -match glob -result {*nan.dat line 3: field 2 'nan' is not a number}

file delete -force $scratch
cleanupTests
