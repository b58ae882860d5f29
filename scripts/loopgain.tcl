#!/usr/bin/env tclsh
# GBW, phase margin and gain figures of the AC benches

source [file join [file dirname [file normalize [info script]]] lib loopgain.tcl]

proc usage {} {
    return "usage: loopgain.tcl margin FILE ?-vector NAME?
       loopgain.tcl gain FILE ?-vector NAME?"
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc main {arguments} {
    set arguments [lassign $arguments command path]
    set vector ""
    if {$path eq ""} {
        error [usage]
    }
    foreach {key value} $arguments {
        if {$key ne "-vector" || $value eq ""} {
            error [usage]
        }
        set vector $value
    }
    switch -- $command {
        margin {
            set result [loopgain::read_margin $path $vector]
            figure gbw_mhz [dict get $result gbw_mhz]
            figure pm_deg [dict get $result pm_deg]
        }
        gain {
            figure gain_db [loopgain::read_gain $path $vector]
        }
        default {
            error [usage]
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "loopgain: $message"
    exit 1
}
