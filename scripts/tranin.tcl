#!/usr/bin/env tclsh
# Input pin voltages of the tran deck, as .param lines

source [file join [file dirname [file normalize [info script]]] lib tranin.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tranin.tcl VDD VIN_FS"
    exit 1
}
if {[catch {tranin::pins {*}$argv} pins]} {
    puts stderr "tranin: $pins"
    exit 1
}
lassign $pins inp inn
puts [format ".param vinp = %.9g" $inp]
puts [format ".param vinn = %.9g" $inn]
