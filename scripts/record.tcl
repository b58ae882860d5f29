#!/usr/bin/env tclsh
# Records a long run's figures and tables in doc/records/, failures too

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib files.tcl]
source [file join $here lib runs.tcl]

proc usage {} {
    return "usage: record.tcl NAME STATUS RUN_FOLDER SOURCE COMMAND ?TABLE ...?
Writes doc/records/NAME.txt from the command.log or post.log of a run
folder, or the one under RUN_FOLDER/spec, and copies each TABLE found in the run's folder to
doc/records/NAME_TABLE. STATUS is the run's exit status."
}

proc git {args} {
    if {[catch {exec git -C $::root {*}$args} output]} {
        error "git $args failed: $output"
    }
    return $output
}

proc main {arguments} {
    set tables [lassign $arguments name status folder source command]
    if {$command eq ""} {
        error [usage]
    }
    if {![regexp {^[a-z0-9_]+$} $name]} {
        error "record name '$name' is not lower case letters, digits and underscores"
    }
    if {![string is integer -strict $status]} {
        error "status '$status' is not a whole number"
    }
    if {$source ni {model schematic extracted "extracted core"}} {
        error "source '$source' is none of model, schematic, extracted, 'extracted core'"
    }

    # the run's log: a command bench's, or a deck's post script
    set logs [glob -nocomplain -directory $folder command.log post.log]
    if {![llength $logs]} {
        set logs [glob -nocomplain -directory $folder spec/*/*/command.log spec/*/*/post.log]
    }
    if {[llength $logs] != 1} {
        error "expected one run log in $folder or under its spec folder, found [llength $logs]"
    }
    set log [lindex $logs 0]
    set text [files::read $log]
    set figures [runs::figures $text]
    if {$status == 0 && ![dict size $figures]} {
        error "$log holds no figure"
    }

    set lines [list "# generator: scripts/record.tcl, from $log"]
    lappend lines "# command: $command" "# source: $source"
    set date [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
    lappend lines "# recorded: at commit [git rev-parse --short HEAD], $date"
    if {$status != 0} {
        set last [lrange [split [string trimright $text] \n] end-2 end]
        lappend lines "# note: the run failed (exit status $status); its log ends: [join $last { / }]"
    }
    dict for {figure value} $figures {
        lappend lines "$figure = $value"
    }
    file mkdir [file join $::root doc records]
    set channel [open [file join $::root doc records $name.txt] w]
    puts $channel [join $lines \n]
    close $channel

    # A failed run's tables are left out, as they may be partial.
    if {$status != 0} {
        set tables {}
    }
    foreach table $tables {
        set found [concat [glob -nocomplain [file join [file dirname $log] $table]] [glob -nocomplain [file join [file dirname $log] * $table]]]
        if {[llength $found] != 1} {
            error "expected one $table in [file dirname $log], found [llength $found]"
        }
        set copy [open [file join $::root doc records ${name}_$table] w]
        puts $copy "# generator: scripts/record.tcl, copied from [lindex $found 0]"
        puts -nonewline $copy [files::read [lindex $found 0]]
        close $copy
    }
    if {$status != 0} {
        puts stderr "record: the run failed; recorded as such in doc/records/$name.txt"
        exit $status
    }
}

if {[catch {main $argv} message]} {
    puts stderr "record: $message"
    exit 1
}
