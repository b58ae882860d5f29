# Decks and figures of the runs that a command bench makes itself

namespace eval runs {}

# Figures printed as "name = number" lines. Other lines are left alone, but
# a name printed twice or a value that is not a number is an error.
proc runs::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "figure $name has the value '$value', which is not a number"
        }
        if {[dict exists $result $name]} {
            error "figure $name is printed twice"
        }
        dict set result $name $value
    }
    return $result
}

proc runs::figure {figures name where} {
    if {![dict exists $figures $name]} {
        error "$where printed no figure $name"
    }
    return [dict get $figures $name]
}

# Lines of an ngspice log that void a run, as they void a signoff deck run
proc runs::log_errors {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted|doanalyses: .*fail} $line]} {
            lappend result [string trim $line]
        }
    }
    return $result
}
