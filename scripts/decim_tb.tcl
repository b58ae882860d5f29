#!/usr/bin/env tclsh
# Decimator testbench in Icarus, in its own run folder

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib decim.tcl]

proc main {arguments} {
    global root env
    if {[llength $arguments] > 1} {
        error "usage: decim_tb.tcl ?RUN_FOLDER?"
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build decim_tb]
    }
    set folder [file normalize $folder]
    file mkdir $folder

    set sources {}
    foreach path {rtl/decimator.sv benches/decim/decimator_model.sv benches/decim/decimator_tb.sv} {
        lappend sources [file join $root $path]
    }
    set program [file join $folder decimator_tb.vvp]
    file delete $program
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
        error "compilation failed:\n$message"
    }

    set log [file join $folder decimator_tb.log]
    set status [catch {exec vvp -n $program >$log 2>@1} message]
    set output [decim::read_text $log]
    puts -nonewline $output
    if {$status} {
        error "simulation failed: $message"
    }
    decim::bench_figures $output
}

if {[catch {main $argv} message]} {
    puts stderr "decim_tb: $message"
    exit 1
}
