# Tests of the spectrum measurement and the discrete-time reference

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib spectrum.tcl]
source [file join $root tests cases make_cases.tcl]

set scratch [cases::scratch]
set pi [expr {acos(-1)}]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

proc figures {result names tolerance expected} {
    set answer {}
    foreach name $names value $expected {
        lappend answer [near [dict get $result $name] $value $tolerance]
    }
    return $answer
}

# A +/-1 square wave of period 512 puts its fundamental at bin 8 of 4096 and
# its third harmonic at bin 24, both in band; the fifth (bin 40) is out.
# Harmonic m of the sampled wave has amplitude 4 / (P sin(pi m / P)), so
# SNDR = -HD3 = 20 log10(sin(3 pi / P) / sin(pi / P)) = 9.542 dB and the
# fundamental sits at 2.098 dBFS. Power taken as amplitude would halve the
# decibels, and a lost window term would move the level.
set period 512
set hd3 [expr {20.0 * log10(sin($pi / $period) / sin(3 * $pi / $period))}]
set level [expr {20.0 * log10(4.0 / ($period * sin($pi / $period)))}]
set square [cases::square_bits 4096 $period 64]

# window
test spectrum-1.1 {periodic 4-term Blackman-Harris window} -body {
    set window [spectrum::window 4096]
    set sum 0.0
    foreach weight $window {
        set sum [expr {$sum + $weight}]
    }
    list [near [lindex $window 0] 6e-5 1e-12] [near [lindex $window 2048] 1.0 1e-12] \
        [near [expr {$sum / 4096}] 0.35875 1e-12]
} -result {ok ok ok}

test spectrum-1.2 {a coherent tone fills exactly seven bins} -body {
    set power [spectrum::power [cases::tones 4096 {{7 0.5}}]]
    set peak [lindex $power 7]
    list [expr {[lindex $power 4] / $peak > 1e-4}] [expr {[lindex $power 10] / $peak > 1e-4}] \
        [expr {[lindex $power 3] / $peak < 1e-20}] [expr {[lindex $power 11] / $peak < 1e-20}]
} -result {1 1 1 1}

# known answers
test spectrum-2.1 {square wave: SNDR, HD3 and level known exactly} -body {
    set result [spectrum::bits $square -bin 8]
    concat [figures $result {sndr_db hd3_dbc sfdr_db signal_dbfs} 0.005 \
        [list [expr {-$hd3}] $hd3 [expr {-$hd3}] $level]] \
        [expr {[dict get $result hd2_dbc] < -200}] [dict get $result density]
} -result {ok ok ok ok 1 0.5}

test spectrum-2.2 {settling bits are dropped, not analysed} -body {
    dict get [spectrum::bits [concat $square [lrepeat 64 1]] -bin 8] density
} -result 0.5

test spectrum-2.3 {a half-scale tone sits at -6.02 dBFS} -body {
    set result [spectrum::analyse [cases::tones 4096 {{7 0.5} {14 0.005}}]]
    list [near [dict get $result signal_dbfs] -6.0206 0.001] [near [dict get $result hd2_dbc] -40.0 0.001]
} -result {ok ok}

# picking the largest
test spectrum-3.1 {two tones, the larger first} -body {
    set result [spectrum::analyse [cases::tones 4096 {{10 0.5} {45 0.05}}] -osr 8 -bin any]
    list [dict get $result tone_bin] [dict get $result spur_bin] [near [dict get $result sfdr_db] 20.0 0.001] \
        [near [dict get $result sndr_db] 20.0 0.001]
} -result {10 45 ok ok}

test spectrum-3.2 {two tones, the larger second} -body {
    set result [spectrum::analyse [cases::tones 4096 {{10 0.05} {45 0.5}}] -osr 8 -bin any]
    list [dict get $result tone_bin] [dict get $result spur_bin] [near [dict get $result sfdr_db] 20.0 0.001]
} -result {45 10 ok}

test spectrum-3.3 {SFDR takes the larger harmonic, HD2 above HD3} -body {
    set result [spectrum::analyse [cases::tones 4096 {{7 0.5} {14 0.005} {21 0.0005}}]]
    list {*}[figures $result {hd2_dbc hd3_dbc sfdr_db} 0.001 {-40 -60 40}] [dict get $result spur_bin]
} -result {ok ok ok 14}

test spectrum-3.4 {SFDR takes the larger harmonic, HD3 above HD2} -body {
    set result [spectrum::analyse [cases::tones 4096 {{7 0.5} {14 0.0005} {21 0.005}}]]
    list {*}[figures $result {hd2_dbc hd3_dbc sfdr_db} 0.001 {-60 -40 40}] [dict get $result spur_bin]
} -result {ok ok ok 21}

# the ideal discrete-time loop
# Its in-band noise follows |1 - exp(-j 2 pi f / fs)|^4, so bins 25 to 32
# hold 12.59 dB more noise than bins 11 to 17 (a first-order loop: 6.3 dB).
# With a linear quantiser of step 2 the in-band noise would sit 73.2 dB
# under a -6.02 dBFS tone at OSR 64; a single-bit quantiser gives some of
# that away, so the power mean over phases must lie between 67 and 73.2 dB.
# The first state stays within +/-2, so the bits' sum over whole tone
# periods is within 4 of zero and the density within 0.001 of 0.5.
set phases {}
for {set k 0} {$k < 8} {incr k} {
    lappend phases [spectrum::bits [spectrum::reference 0.5 [expr {22.5 * $k}]]]
}

test spectrum-4.1 {reference loop: noise shaped as (1 - z^-1)^2} -body {
    set upper 0.0
    set lower 0.0
    for {set k 0} {$k < 8} {incr k} {
        set bits [lrange [spectrum::reference 0.5 [expr {22.5 * $k}]] 64 end]
        set power [spectrum::power [lmap bit $bits {expr {2 * $bit - 1}}]]
        foreach bin {25 26 27 28 29 30 31 32} {
            set upper [expr {$upper + [lindex $power $bin]}]
        }
        foreach bin {11 12 13 14 15 16 17} {
            set lower [expr {$lower + [lindex $power $bin]}]
        }
    }
    near [expr {10 * log10($upper / $lower)}] 12.59 1.0
} -result ok

test spectrum-4.2 {reference loop at -6.02 dBFS over eight phases} -body {
    set result [spectrum::ensemble $phases]
    list [expr {[dict get $result sndr_db] > 67 && [dict get $result sndr_db] < 73.2}] \
        [near [dict get $result density] 0.5 0.001] [near [dict get $result signal_dbfs] -6.02 0.05]
} -result {1 ok ok}

test spectrum-4.3 {reference loop follows a DC input} -body {
    set bits [spectrum::reference 0.0 0 -bin 7]
    set ones 0
    foreach bit [lrange $bits 64 end] {
        incr ones $bit
    }
    near [expr {double($ones) / 4096}] 0.5 0.001
} -result ok

# ensembles
test spectrum-4.5 {power mean and spread, the larger first} -body {
    set result [spectrum::ensemble {
        {sndr_db 60 snr_db 60 sfdr_db 60 hd2_dbc -60 hd3_dbc -70 signal_dbfs -6 density 0.5}
        {sndr_db 70 snr_db 70 sfdr_db 70 hd2_dbc -70 hd3_dbc -60 signal_dbfs -7 density 0.6}
    }]
    list {*}[figures $result {sndr_db hd2_dbc hd3_dbc sndr_sigma_db signal_dbfs density} 0.001 \
        {62.596 -62.596 -62.596 7.071 -6.5 0.55}] [dict get $result sndr_min_db] [dict get $result sndr_max_db]
} -result {ok ok ok ok ok ok 60 70}

test spectrum-4.6 {power mean and spread, the larger second} -body {
    set result [spectrum::ensemble {
        {sndr_db 70 snr_db 70 sfdr_db 70 hd2_dbc -70 hd3_dbc -60 signal_dbfs -7 density 0.6}
        {sndr_db 60 snr_db 60 sfdr_db 60 hd2_dbc -60 hd3_dbc -70 signal_dbfs -6 density 0.5}
    }]
    list {*}[figures $result {sndr_db hd2_dbc sndr_sigma_db} 0.001 {62.596 -62.596 7.071}] \
        [dict get $result sndr_min_db] [dict get $result sndr_max_db]
} -result {ok ok ok 60 70}

test spectrum-4.7 {an ensemble of one record} -body {
    spectrum::ensemble [lrange $phases 0 0]
} -returnCodes error -result {an ensemble needs two records or more, got 1}

# waveform and bit files
test spectrum-5.1 {square wave from a transient, sampled at the falling edge} -body {
    set path [cases::tran [file join $scratch square.dat] $square -style split]
    set bits [spectrum::wave_bits $path 1.2]
    set result [spectrum::bits $bits -bin 8]
    list {*}[figures $result {sndr_db signal_dbfs} 0.005 [list [expr {-$hd3}] $level]] [expr {$bits eq $square}]
} -result {ok ok 1}

test spectrum-5.2 {square wave from a bit file} -body {
    set path [cases::bit_file [file join $scratch square.bits] $square]
    near [dict get [spectrum::bits [spectrum::read_bits $path] -bin 8] hd3_dbc] $hd3 0.005
} -result ok

test spectrum-5.3 {truncated waveform} -body {
    set good [cases::tran [file join $scratch good.dat] $square]
    spectrum::wave_bits [cases::damage $good [file join $scratch truncated.dat] truncated] 1.2
} -returnCodes error -match glob -result {*truncated.dat line *: truncated file*}

test spectrum-5.4 {garbled waveform} -body {
    spectrum::wave_bits [cases::damage $good [file join $scratch garbled.dat] garbled] 1.2
} -returnCodes error -match glob -result {*garbled.dat line 11: field 2 * is not a number}

test spectrum-5.5 {garbled bit file} -body {
    set channel [open [file join $scratch garbled.bits] w]
    puts $channel "1\n0\n1.0\n1"
    close $channel
    spectrum::read_bits [file join $scratch garbled.bits]
} -returnCodes error -match glob -result {*garbled.bits line 3: '1.0' is neither 0 nor 1}

test spectrum-5.6 {truncated bit file} -body {
    set channel [open [file join $scratch cut.bits] w]
    puts -nonewline $channel "1\n0\n1"
    close $channel
    spectrum::read_bits [file join $scratch cut.bits]
} -returnCodes error -match glob -result {*cut.bits: truncated file*}

# records that cannot be analysed
test spectrum-6.1 {tone not at the expected bin} -body {
    spectrum::bits $square
} -returnCodes error -result {the largest tone is at bin 8, not at the expected bin 7}

test spectrum-6.2 {expected bin outside the band} -body {
    spectrum::bits $square -bin 40
} -returnCodes error -result {tone bin 40 lies outside the band, bins 4 to 32}

test spectrum-6.3 {HD3 out of band} -body {
    spectrum::analyse [cases::tones 4096 {{12 0.5}}] -bin 12
} -returnCodes error -match glob -result {HD3 of the tone at bin 12 falls at bin 36, outside the band*}

test spectrum-6.4 {record of bits too short} -body {
    spectrum::bits [lrange $square 0 3999] -bin 8
} -returnCodes error -result {record holds 4000 bits, needs 4160 (64 settling and 4096 analysed)}

test spectrum-6.5 {transient too short} -body {
    spectrum::wave_bits [cases::tran [file join $scratch short.dat] [lrange $square 0 2999]] 1.2
} -returnCodes error -match glob -result {*short.dat: found 3000 falling edges of v(clk), need 4160}

test spectrum-6.6 {record length not a power of 2} -body {
    spectrum::bits $square -points 4000
} -returnCodes error -result {-points 4000 is not a power of 2 of at least 64}

test spectrum-6.7 {a bit that is not 0 or 1} -body {
    spectrum::bits [lreplace $square 100 100 2] -bin 8
} -returnCodes error -result {bit '2' is neither 0 nor 1}

test spectrum-6.8 {a stuck loop gives no tone} -body {
    spectrum::bits [lrepeat 4160 1]
} -returnCodes error -match glob -result {no tone in band, the largest in-band component is at * dBFS}

# front end
proc run {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root scripts spectrum.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

test spectrum-7.1 {figures printed as name = number} -body {
    run bits [file join $scratch square.bits] -bin 8
} -match glob -result {0 {sndr_db = 9.54
snr_db = *
hd2_dbc = *
hd3_dbc = -9.54
sfdr_db = 9.54
signal_dbfs = 2.10
density = 0.500000}}

test spectrum-7.2 {wave without a supply} -body {
    run wave [file join $scratch square.dat] -bin 8
} -result {1 {spectrum: -vdd is required
usage: spectrum.tcl wave FILE ?FILE ...? -vdd VDD ?OPTIONS?
       spectrum.tcl bits FILE ?FILE ...? ?OPTIONS?
       spectrum.tcl reference ?-amplitude A? ?-phases K? ?OPTIONS?
       spectrum.tcl table BITS_FILE OUTPUT ?-settle CLOCKS? ?-points N? ?-rate HZ?
options: -settle CLOCKS -points N -osr OSR -bin K -rate HZ -low HZ
Several files, or K phases over half a tone period, give power means.}}

test spectrum-7.3 {missing waveform} -body {
    run wave [file join $scratch none.dat] -vdd 1.2
} -match glob -result {1 {spectrum: *none.dat: no such file}}

test spectrum-7.4 {reference figures over phases} -body {
    run reference -phases 4
} -match glob -result {0 {sndr_db = *
snr_db = *
hd2_dbc = *
hd3_dbc = *
sfdr_db = *
signal_dbfs = -6.02
sndr_sigma_db = *
sndr_min_db = *
sndr_max_db = *
density = 0.5*
records = 4}}

test spectrum-7.5 {two waveforms give their power mean} -body {
    run wave [file join $scratch square.dat] [file join $scratch good.dat] -vdd 1.2 -bin 8
} -match glob -result {0 {sndr_db = 9.54
*
sndr_sigma_db = 0.00
*
records = 2}}

test spectrum-7.6 {one bad waveform among several fails} -body {
    run wave [file join $scratch square.dat] [file join $scratch garbled.dat] -vdd 1.2 -bin 8
} -match glob -result {1 {spectrum: *garbled.dat line 11: *}}

# A -6.02 dBFS sine on bin 37 of 1024 reads -6.02 at its bin; one of a
# quarter of full scale on bin 100 reads -12.04 there.
test spectrum-8.1 {table level of a coherent sine} -body {
    set samples {}
    for {set n 0} {$n < 1024} {incr n} {
        lappend samples [expr {0.5 * sin(2 * acos(-1) * 37 * $n / 1024.0) + 0.25 * cos(2 * acos(-1) * 100 * $n / 1024.0)}]
    }
    set rows [spectrum::table $samples -rate 1024 -keep 512]
    list [format %.2f [lindex $rows 36 1]] [format %.2f [lindex $rows 99 1]] [lindex $rows 36 0] [llength $rows]
} -result {-6.02 -12.04 37.0 512}

test spectrum-8.2 {table bins above -keep are grouped} -body {
    set samples {}
    for {set n 0} {$n < 1024} {incr n} {
        lappend samples [expr {sin(2 * acos(-1) * 3 * $n / 1024.0)}]
    }
    set rows [spectrum::table $samples -rate 1024 -keep 64 -growth 1.5]
    expr {[llength $rows] < 100 && [lindex $rows end 0] <= 512}
} -result 1

test spectrum-8.3 {table of a record that is not a power of 2} -body {
    spectrum::table [lrepeat 100 0.5]
} -returnCodes error -result {record of 100 samples is not a power of 2 of at least 64}

test spectrum-8.4 {table with an unknown option} -body {
    spectrum::table [lrepeat 64 0.5] -points 64
} -returnCodes error -result {unknown option '-points', expected -rate, -keep or -growth}

file delete -force $scratch
cleanupTests
