#!/usr/bin/env tclsh
# Figures of the tran bench read from its waveform file

set here [file dirname [file normalize [info script]]]
source [file join $here lib density.tcl]
source [file join $here lib tranin.tcl]
source [file join $here lib timing.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this after the tran deck under signoff"
    }
    return $::env($name)
}

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc main {} {
    set folder [environment SIGNOFF_DIR]
    set vdd [environment SIGNOFF_VDD]
    set vin [environment SIGNOFF_VIN_FS]
    set path [file join $folder tran.txt]

    # The deck sets the pins itself, so hold them to the wrapper's values.
    # A 0.1 mV tolerance still catches the differential-versus-per-pin
    # ambiguity, which is worth 25% of full scale.
    set wave [wave::read $path time {v(clk) v(bit) v(inp_src) v(inn_src) v(xdut.dacp) v(xdut.dacn)}]
    lassign [tranin::pins $vdd $vin] inp inn
    foreach {name expected} [list v(inp_src) $inp v(inn_src) $inn] {
        set applied [mean [wave::values $wave $name]]
        if {abs($applied - $expected) > 1e-4} {
            error "$name is [format %.5f $applied] V in the deck, the input wrapper gives [format %.5f $expected] V"
        }
    }

    set result [density::measure_wave $wave $path $vdd]
    set density [dict get $result density]
    puts [format "density = %.6f" $density]
    puts [format "density_ideal = %.6f" [expr {(1.0 + $vin) / 2.0}]]
    puts [format "density_error_pct = %.4f" [density::error_pct $density $vin]]

    # DAC edges against the clock, over the same window
    set delays [timing::dac_delays $wave $path $vdd]
    lassign [timing::statistics $delays] delay sigma
    puts [format "dac_delay_ns = %.4f" [expr {$delay * 1e9}]]
    puts [format "dac_delay_sigma_ps = %.2f" [expr {$sigma * 1e12}]]
    puts [format "dac_transitions = %d" [llength $delays]]
}

if {[catch main message]} {
    puts stderr "tran_post: $message"
    exit 1
}
