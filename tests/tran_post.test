# Tests of the tran bench's post script and of the make targets' condition check

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases make_cases.tcl]

set scratch [cases::scratch]
set pattern {}
for {set n 0} {$n < 288} {incr n} {
    lappend pattern [expr {$n % 4 != 3}]
}
set names {time v(clk) v(bit) v(inp_src) v(inn_src) v(xdut.dacp) v(xdut.dacn)}

# One run folder as signoff leaves it, with the pins the deck applied
proc folder {name pins} {
    set path [file join $::scratch $name]
    file mkdir $path
    cases::tran [file join $path tran.txt] $::pattern -names $::names -pins $pins -dac 20e-9
    return $path
}

# Exit code and output of a script under a given environment
proc run {script environment args} {
    set names {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VIN_FS}
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $environment {
        set ::env($name) $value
    }
    set command [list [info nameofexecutable] [file join $::root scripts $script] {*}$args]
    set status [catch {exec {*}$command 2>@1} output options]

    # Unset one by one: after 'array unset env' Tcl stops passing changes on.
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list 0 $output]
}

set right [folder right {0.825 0.375}]
set halved [folder halved {0.7125 0.4875}]
set swapped [folder swapped {0.375 0.825}]

test tran_post-1.1 {known density at the right pins} -body {
    run tran_post.tcl [list SIGNOFF_DIR $right SIGNOFF_VDD 1.2 SIGNOFF_VIN_FS 0.5]
} -result {0 {density = 0.750000
density_ideal = 0.750000
density_error_pct = 0.0000
dac_delay_ns = 20.0000
dac_delay_sigma_ps = 0.00
dac_transitions = 128}}

test tran_post-1.2 {the same bits against the opposite input} -body {
    run tran_post.tcl [list SIGNOFF_DIR $right SIGNOFF_VDD 1.2 SIGNOFF_VIN_FS -0.5]
} -match glob -result {1 {tran_post: v(inp_src) is 0.82500 V in the deck, the input wrapper gives 0.37500 V}}

test tran_post-1.3 {pins set as a differential half scale are off by a factor of 2} -body {
    run tran_post.tcl [list SIGNOFF_DIR $halved SIGNOFF_VDD 1.2 SIGNOFF_VIN_FS 0.5]
} -match glob -result {1 {tran_post: v(inp_src) is 0.71250 V*0.82500 V}}

test tran_post-1.4 {swapped pins} -body {
    run tran_post.tcl [list SIGNOFF_DIR $swapped SIGNOFF_VDD 1.2 SIGNOFF_VIN_FS 0.5]
} -match glob -result {1 {tran_post: v(inp_src)*}}

test tran_post-1.5 {no run folder given} -body {
    run tran_post.tcl [list SIGNOFF_VDD 1.2 SIGNOFF_VIN_FS 0.5]
} -match glob -result {1 {tran_post: SIGNOFF_DIR is not set*}}

test tran_post-1.6 {run folder without a waveform} -body {
    file mkdir [file join $scratch empty]
    run tran_post.tcl [list SIGNOFF_DIR [file join $scratch empty] SIGNOFF_VDD 1.2 SIGNOFF_VIN_FS 0.5]
} -match glob -result {1 {tran_post: *tran.txt*}}

test tran_post-1.7 {truncated waveform} -body {
    set path [folder truncated {0.825 0.375}]
    set channel [open [file join $path tran.txt] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $path tran.txt] w]
    puts -nonewline $channel [string range $text 0 end-20]
    close $channel
    run tran_post.tcl [list SIGNOFF_DIR $path SIGNOFF_VDD 1.2 SIGNOFF_VIN_FS 0.5]
} -match glob -result {1 {tran_post: *}}

set limits [file join $root signoff dialoop.limits.toml]

test conditions-1.1 {a corner of the specification} -body {
    run conditions.tcl {} $limits ss 1.08 0
} -result {0 {}}

test conditions-1.2 {an unknown corner} -body {
    run conditions.tcl {} $limits nokit 1.2 27
} -result {1 {conditions: unknown corner 'nokit'; the specification has tt, ss, ff}}

test conditions-1.3 {supply above the range} -body {
    run conditions.tcl {} $limits tt 1.5 27
} -match glob -result {1 {conditions: VDD '1.5' lies outside*}}

test conditions-1.4 {temperature below the range} -body {
    run conditions.tcl {} $limits tt 1.2 -40
} -match glob -result {1 {conditions: TEMP '-40' lies outside*}}

test conditions-1.5 {garbled supply} -body {
    run conditions.tcl {} $limits tt 1.2V 27
} -match glob -result {1 {conditions: VDD '1.2V' lies outside*}}

test conditions-1.6 {missing limits file} -body {
    run conditions.tcl {} [file join $scratch none.toml] tt 1.2 27
} -match glob -result {1 {conditions: cannot read*}}

file delete -force $scratch
cleanupTests
