#!/usr/bin/env tclsh
# Spectrum figures of transients, bit files or the ideal discrete-time loop

source [file join [file dirname [file normalize [info script]]] lib spectrum.tcl]

proc usage {} {
    return "usage: spectrum.tcl wave FILE ?FILE ...? -vdd VDD ?OPTIONS?
       spectrum.tcl bits FILE ?FILE ...? ?OPTIONS?
       spectrum.tcl reference ?-amplitude A? ?-phases K? ?OPTIONS?
       spectrum.tcl table BITS_FILE OUTPUT ?-settle CLOCKS? ?-points N? ?-rate HZ?
options: -settle CLOCKS -points N -osr OSR -bin K -rate HZ -low HZ
Several files, or K phases over half a tone period, give power means."
}

proc report {results} {
    if {[llength $results] == 1} {
        set result [lindex $results 0]
        set extra {}
    } else {
        set result [spectrum::ensemble $results]
        set extra {sndr_sigma_db sndr_min_db sndr_max_db}
    }
    foreach name [concat {sndr_db snr_db hd2_dbc hd3_dbc sfdr_db signal_dbfs} $extra] {
        puts [format "%s = %.2f" $name [dict get $result $name]]
    }
    puts [format "density = %.6f" [dict get $result density]]
    if {[llength $results] > 1} {
        puts "records = [llength $results]"
    }
}

# Leading file names, then the options with the command's own split off
proc parse {arguments names} {
    set files {}
    while {[llength $arguments] && ![string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments path]
        lappend files $path
    }
    if {[llength $arguments] % 2} {
        error "options come in pairs\n[usage]"
    }
    set own {}
    set rest {}
    foreach {key value} $arguments {
        if {$key in $names} {
            dict set own $key $value
        } else {
            lappend rest $key $value
        }
    }
    return [list $files $own $rest]
}

proc main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        wave {
            lassign [parse $arguments -vdd] files own options
            if {![llength $files]} {
                error [usage]
            }
            if {![dict exists $own -vdd]} {
                error "-vdd is required\n[usage]"
            }
            set results {}
            foreach path $files {
                set bits [spectrum::wave_bits $path [dict get $own -vdd] {*}$options]
                lappend results [spectrum::bits $bits {*}$options]
            }
            report $results
        }
        bits {
            lassign [parse $arguments {}] files own options
            if {![llength $files]} {
                error [usage]
            }
            set results {}
            foreach path $files {
                lappend results [spectrum::bits [spectrum::read_bits $path] {*}$options]
            }
            report $results
        }
        table {
            lassign [parse $arguments {}] files own options
            if {[llength $files] != 2} {
                error [usage]
            }
            lassign $files path output
            set options [dict merge {-settle 512 -points 65536 -rate 2.56e6} $options]
            dict for {key value} $options {
                if {$key ni {-settle -points -rate}} {
                    error "unknown option '$key'\n[usage]"
                }
            }
            set bits [spectrum::read_bits $path]
            set settle [dict get $options -settle]
            set points [dict get $options -points]
            if {[llength $bits] < $settle + $points} {
                error "$path holds [llength $bits] bits, needs [expr {$settle + $points}]"
            }
            set samples [lmap bit [lrange $bits $settle [expr {$settle + $points - 1}]] {expr {2 * $bit - 1}}]
            set channel [open $output w]
            puts $channel "# generator: scripts/spectrum.tcl table, from [file tail $path]"
            puts $channel "# frequency_hz dbfs"
            foreach row [spectrum::table $samples -rate [dict get $options -rate]] {
                puts $channel [format "%.6g %.3f" {*}$row]
            }
            close $channel
        }
        reference {
            lassign [parse $arguments {-amplitude -phases}] files own options
            if {[llength $files]} {
                error [usage]
            }
            set own [dict merge {-amplitude 0.5 -phases 1} $own]
            set count [dict get $own -phases]
            if {![string is integer -strict $count] || $count < 1} {
                error "-phases '$count' is not a positive integer"
            }

            # A tone half a period on gives the mirrored bitstream, apart from
            # the start, so the phases span half a period.
            set results {}
            for {set k 0} {$k < $count} {incr k} {
                set bits [spectrum::reference [dict get $own -amplitude] [expr {180.0 * $k / $count}] {*}$options]
                lappend results [spectrum::bits $bits {*}$options]
            }
            report $results
        }
        default {
            error [usage]
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "spectrum: $message"
    exit 1
}
