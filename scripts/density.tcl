#!/usr/bin/env tclsh
# Ones-density figures of the tran and agree benches

source [file join [file dirname [file normalize [info script]]] lib density.tcl]

proc usage {} {
    return "usage: density.tcl measure FILE -vdd VDD -vin VIN_FS ?-clk NAME? ?-bit NAME? ?-clocks N? ?-period SECONDS?
       density.tcl diff DENSITY_MODEL DENSITY_TRANSISTOR
       density.tcl worst ?-name FIGURE? VIN_FS VALUE ?VIN_FS VALUE ...?"
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        measure {
            set arguments [lassign $arguments path]
            if {$path eq "" || [llength $arguments] % 2} {
                error [usage]
            }
            set options {}
            foreach {key value} $arguments {
                switch -- $key {
                    -vdd { set vdd $value }
                    -vin { set vin $value }
                    -clk - -bit - -clocks - -period { dict set options $key $value }
                    default { error "unknown option '$key'\n[usage]" }
                }
            }
            if {![info exists vdd] || ![info exists vin]} {
                error "-vdd and -vin are required\n[usage]"
            }
            density::CheckNumber vin_fs $vin
            set result [density::measure $path $vdd {*}$options]
            set density [dict get $result density]
            figure density $density
            figure density_error_pct [density::error_pct $density $vin]
        }
        diff {
            if {[llength $arguments] != 2} {
                error [usage]
            }
            figure density_diff_pct [density::diff_pct {*}$arguments]
        }
        worst {
            set name density_error_pct
            if {[lindex $arguments 0] eq "-name"} {
                set arguments [lassign $arguments - name]
            }
            lassign [density::worst $arguments] vin value
            figure $name $value
            figure vin_fs $vin
        }
        default {
            error [usage]
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "density: $message"
    exit 1
}
