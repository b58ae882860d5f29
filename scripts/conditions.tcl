#!/usr/bin/env tclsh
# Checks a corner, supply and temperature against the specification's limits
# usage: conditions.tcl LIMITS CORNER VDD TEMP

proc corners {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set names {}
    foreach part [lrange [split [regsub -all {\[\[corner\]\]} $text "\x01"] "\x01"] 1 end] {
        if {[regexp -line {^name\s*=\s*"([^"]+)"} $part -> name]} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "$path holds no corner"
    }
    return $names
}

proc check {limits corner vdd temp} {
    set known [corners $limits]
    if {$corner ni $known} {
        error "unknown corner '$corner'; the specification has [join $known {, }]"
    }
    if {![string is double -strict $vdd] || $vdd < 1.08 - 1e-9 || $vdd > 1.32 + 1e-9} {
        error "VDD '$vdd' lies outside the specification's 1.08 to 1.32 V"
    }
    if {![string is double -strict $temp] || $temp < 0 || $temp > 70} {
        error "TEMP '$temp' lies outside the specification's 0 to 70 C"
    }
}

if {[llength $argv] != 4} {
    puts stderr "usage: conditions.tcl LIMITS CORNER VDD TEMP"
    exit 2
}
if {[catch {check {*}$argv} message]} {
    puts stderr "conditions: $message"
    exit 1
}
