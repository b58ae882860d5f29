#!/usr/bin/env tclsh
# Command benches of the model: this corner's block parameters, then the model

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib files.tcl]
source [file join $here lib blocks.tcl]
source [file join $here lib runs.tcl]
source [file join $here lib density.tcl]

proc usage {} {
    return "usage: model_bench.tcl agree|sndr|pulse|linearity|twotone
Run by signoff as a command bench, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_VDD set (and SIGNOFF_VIN_FS for agree)."
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this as a signoff command bench\n[usage]"
    }
    return $::env($name)
}

# One step's command in its own log; stdout is returned
proc step {name log args} {
    set status [catch {exec {*}$args >$log 2>@1} message]
    set text [files::read $log]
    if {$status} {
        puts stderr [join [lrange [split [string trimright $text] \n] end-15 end] \n]
        error "$name failed, see $log"
    }
    return $text
}

# The block benches write parameters.txt into the run folder
proc parameters {folder} {
    step "the block benches" [file join $folder blocks.log] \
        [info nameofexecutable] [file join $::root scripts blocks.tcl]
    set path [file join $folder parameters.txt]
    if {![file exists $path]} {
        error "the block benches wrote no $path"
    }
    return $path
}

proc model {folder parameters command args} {
    set dir [file join $folder model]
    file mkdir $dir
    set text [step "the model ($command)" [file join $dir $command.log] \
        [info nameofexecutable] [file join $::root scripts model.tcl] $command \
        -parameters $parameters -dir $dir {*}$args]
    return [runs::figures $text]
}

# The transistors' tran deck, as the tran bench runs it, with its post script
proc transistors {folder vin} {
    set dir [file join $folder tran]
    file mkdir $dir
    set deck [files::read [file join $::root benches tran.sp]]
    files::write [file join $dir run.sp] \
        [blocks::compose $deck [environment SIGNOFF_HEADER] [environment SIGNOFF_NETLIST] -params [list vin_fs $vin]]
    set log [file join $dir run.log]
    set previous [pwd]
    cd $dir
    set status [catch {exec ngspice -b run.sp >$log 2>@1} message]
    cd $previous
    set errors [runs::log_errors [files::read $log]]
    if {$status || [llength $errors]} {
        puts stderr [join [lrange $errors 0 4] \n]
        error "the tran deck failed, see $log"
    }
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_VIN_FS) $vin
    set text [step "the tran post script" [file join $dir post.log] \
        [info nameofexecutable] [file join $::root scripts tran_post.tcl]]
    set ::env(SIGNOFF_DIR) $folder
    return [runs::figures $text]
}

proc print {figures names} {
    foreach name $names {
        puts [format "%s = %.6g" $name [runs::figure $figures $name "the model"]]
    }
}

proc main {arguments} {
    if {[llength $arguments] != 1} {
        error [usage]
    }
    set command [lindex $arguments 0]
    if {$command ni {agree sndr pulse linearity twotone}} {
        error "unknown bench '$command'\n[usage]"
    }
    set folder [environment SIGNOFF_DIR]
    environment SIGNOFF_HEADER
    environment SIGNOFF_NETLIST
    cd $::root
    set parameters [parameters $folder]

    switch -- $command {
        agree {
            set vin [environment SIGNOFF_VIN_FS]
            set model [model $folder $parameters density -vin_fs $vin]
            set density_model [runs::figure $model density_model "the model"]
            set density_transistor [runs::figure [transistors $folder $vin] density "the tran post script"]
            puts [format "density_model = %.6f" $density_model]
            puts [format "density_transistor = %.6f" $density_transistor]
            puts [format "density_diff_pct = %.4f" [density::diff_pct $density_model $density_transistor]]
        }
        sndr {
            print [model $folder $parameters sndr] {sndr_db snr_db sfdr_db hd2_dbc hd3_dbc dr_db}
        }
        pulse {
            print [model $folder $parameters pulse] {tap_error_pct}
        }
        linearity {
            set figures [model $folder $parameters linearity]
            dict for {name value} $figures {
                puts [format "%s = %.6g" $name $value]
            }
        }
        twotone {
            print [model $folder $parameters twotone] {im2_dbc im3_dbc}
        }
    }
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
