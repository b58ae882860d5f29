#!/usr/bin/env tclsh
# Runs the real-number model in Icarus and prints its figures

source [file join [file dirname [file normalize [info script]]] lib model.tcl]

proc usage {} {
    return "usage: tclsh scripts/model.tcl COMMAND -parameters FILE -dir DIR ?OPTIONS?
commands:
  density -vin_fs X      ones-density at a DC input, 288 clocks, window over the last 256
  sndr                   -6.02 dBFS tone at bin 137 of 65536 with noise, then the DR sweep
  pulse                  loop opened after the comparator, taps against (1 - z^-1)^2
  linearity              DC sweep from -1 to +1 of full scale, 41 points
  twotone                tones at bins 461 and 485 of 65536, -12 dBFS each, with noise
  integrator             one clock of DAC pulse into the first integrator, its step weight
  steps                  the -6.02 dBFS tone at the sub-step and at half of it, over 4 seeds
options of every command: -substeps N (32), and of the closed-loop ones
  -noise on|off, -seed N (1); the noise is on for sndr and twotone only
example: tclsh scripts/model.tcl sndr -parameters tests/cases/parameters_nominal.txt -dir build/model
Figures go to stdout as name = number, notes to stderr, tables and bits to DIR."
}

proc figure {name value} {
    if {[string is integer -strict $value]} {
        puts "$name = $value"
    } else {
        puts [format "%s = %.6g" $name $value]
    }
}

proc main {arguments} {
    set arguments [lassign $arguments command]
    if {$command ni {density sndr pulse integrator linearity twotone steps}} {
        error [usage]
    }
    if {[llength $arguments] % 2} {
        error "options come in pairs\n[usage]"
    }
    set options {}
    foreach {key value} $arguments {
        switch -- $key {
            -parameters { set path $value }
            -dir { set folder $value }
            -vin_fs { set vin $value }
            default { dict set options $key $value }
        }
    }
    if {![info exists path] || ![info exists folder]} {
        error "-parameters and -dir are required\n[usage]"
    }
    if {$command eq "density" && ![info exists vin]} {
        error "density needs -vin_fs\n[usage]"
    }
    if {$command ne "density" && [info exists vin]} {
        error "-vin_fs belongs to density only"
    }

    set parameters [model::read_parameters $path]
    set fit [model::fit_ota1 $parameters]
    set margin [model::PhaseMargin [model::ota1_loop_gain $parameters \
        [dict get $fit gm1_s] [dict get $fit co1_f] [dict get $parameters gbw1_hz]]]
    model::Note [format "OTA1 fitted to integ1_step and gbw1_hz: gm %.4g S, output capacitance %.4g F, phase margin %.1f degrees (pm1_deg %.1f)" \
        [dict get $fit gm1_s] [dict get $fit co1_f] $margin [dict get $parameters pm1_deg]]
    set started [clock milliseconds]
    set program [model::compile $folder]

    switch -- $command {
        density {
            set result [model::density_figures $program $parameters $folder $vin {*}$options]
            foreach name {density_model density_error_pct} {
                figure $name [dict get $result $name]
            }
        }
        sndr {
            set result [model::sndr_figures $program $parameters $folder {*}$options]
            foreach name {sndr_db snr_db sfdr_db hd2_dbc hd3_dbc signal_dbfs dr_db} {
                figure $name [dict get $result $name]
            }
            if {[dict get $result dr_extrapolated]} {
                model::Note "dr_db is extrapolated along 1 dB/dB below the lowest level of the sweep"
            }
            model::Note "sweep in [file join $folder sndr_sweep.txt]"
            model::Note [format "peaks at the tone: |y1| %.4g V, |y2| %.4g V" \
                [dict get $result y1_peak_v] [dict get $result y2_peak_v]]
        }
        pulse {
            set result [model::pulse_figures $program $parameters $folder {*}$options]
            set n 1
            while {[dict exists $result tap_$n]} {
                figure tap_$n [dict get $result tap_$n]
                incr n
            }
            figure tap_error_pct [dict get $result tap_error_pct]
            model::Note "largest error at tap [dict get $result worst_tap]; taps scaled by least squares over the first six"
        }
        integrator {
            set weight [model::integrator_step $program $parameters [file join $folder integrator.txt]]
            figure integ1_step_model $weight
            figure integ1_step_error_pct [expr {100.0 * ($weight / [dict get $parameters integ1_step] - 1.0)}]
        }
        linearity {
            set result [model::linearity_figures $program $parameters $folder {*}$options]
            figure linearity_error_pct [dict get $result linearity_error_pct]
            figure linearity_vin_fs [dict get $result linearity_vin_fs]
            figure inl_pct [dict get $result inl_pct]
            if {[dict exists $result overload_error_pct]} {
                model::Note [format "beyond the range: largest error %.4g %%FS at vin_fs %.4g" \
                    [dict get $result overload_error_pct] [dict get $result overload_vin_fs]]
            }
            model::Note "table in [file join $folder linearity.txt]"
        }
        twotone {
            set result [model::twotone_figures $program $parameters $folder {*}$options]
            foreach name {tone1_dbfs tone2_dbfs im2_dbc im3_dbc} {
                figure $name [dict get $result $name]
            }
            foreach order {2 3} {
                if {[dict exists $result im${order}_floor_dbc]} {
                    model::Note [format "IM%d at bin %d, noise floor beside it %.1f dBc" $order \
                        [dict get $result im${order}_bin] [dict get $result im${order}_floor_dbc]]
                }
            }
        }
        steps {
            set result [model::step_figures $program $parameters $folder {*}$options]
            dict for {name value} $result {
                figure $name $value
            }
        }
    }
    model::Note [format "%s took %.1f s" $command [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[catch {main $argv} message]} {
    puts stderr "model: $message"
    exit 1
}
