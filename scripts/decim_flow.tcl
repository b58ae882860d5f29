#!/usr/bin/env tclsh
# Decimator through the stock ORFS flow, then its timing at each corner alone

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib decim.tcl]

# Liberty of each corner, from the platform
set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

proc inside {path folder} {
    set path [file split $path]
    set folder [file split [file normalize $folder]]
    return [expr {[lrange $path 0 [llength $folder]-1] eq $folder}]
}

proc figure {name value} {
    puts [format "%s = %s" $name $value]
}

proc main {arguments} {
    global root env corners
    if {[llength $arguments] > 1} {
        error "usage: decim_flow.tcl ?RUN_FOLDER?"
    }
    if {[llength $arguments] == 1} {
        set run [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set run $env(SIGNOFF_DIR)
    } else {
        error "give a run folder, or set SIGNOFF_DIR"
    }
    if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not hold the ORFS flow"
    }
    # The flow may write only in the run folder, which in the project's tree
    # must lie under build/, as signoff's run folders do.
    set run [file normalize $run]
    if {[inside $run $env(FLOW_HOME)]} {
        error "the run folder $run is inside FLOW_HOME"
    }
    if {[inside $run $root] && ![inside $run [file join $root build]]} {
        error "the run folder $run is inside the project but not under build/"
    }
    file mkdir $run
    cd $run

    # Yosys's abc hangs with a long TMPDIR.
    set env(TMPDIR) /tmp
    set started [clock seconds]
    set config [file join $root flow decimator config.mk]
    set log [file join $run flow.log]
    if {[catch {exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
                    WORK_HOME=$run NUM_CORES=2 finish >$log 2>@1} message]} {
        catch {puts stderr [join [lrange [decim::lines [decim::read_text $log]] end-20 end] \n]}
        error "the flow failed ($message), see $log"
    }
    set seconds [expr {[clock seconds] - $started}]

    set results [file join $run results ihp-sg13g2 decimator base]
    set logs [file join $run logs ihp-sg13g2 decimator base]
    set env(DECIMATOR_RESULTS) $results
    set env(DECIMATOR_SDC) [file join $root flow decimator decimator.sdc]
    set figures {}
    foreach {corner liberty} $corners {
        set env(DECIMATOR_LIBERTY) [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib $liberty]
        set env(DECIMATOR_REPORT) [file join $run timing_$corner]
        set log [file join $run timing_$corner.log]
        if {[catch {exec openroad -exit -no_init -no_splash [file join $root flow decimator sta.tcl] >$log 2>@1} message]} {
            error "timing at the $corner corner failed ($message), see $log"
        }
        dict set figures setup_slack_${corner}_ns [decim::worst_slack [decim::read_text $env(DECIMATOR_REPORT)_setup.rpt]]
        dict set figures hold_slack_${corner}_ns [decim::worst_slack [decim::read_text $env(DECIMATOR_REPORT)_hold.rpt]]
    }
    dict set figures route_violations [decim::route_violations [decim::read_text [file join $logs 5_2_route.log]]]
    set size [decim::design_size [decim::read_text [file join $logs 6_report.log]]]

    foreach name {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns route_violations} {
        figure $name [dict get $figures $name]
    }
    figure cells [dict get $size cells]
    figure area_um2 [dict get $size area_um2]
    figure flow_seconds $seconds
}

if {[catch {main $argv} message]} {
    puts stderr "decim_flow: $message"
    exit 1
}
