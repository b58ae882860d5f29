# Readers of the decimator's bench output and flow reports

namespace eval decim {}

proc decim::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    return $text
}

proc decim::lines {text} {
    return [split [string map [list \r ""] $text] \n]
}

proc decim::count {value} {
    if {![regexp {^\d+$} $value]} {
        error "'$value' is not a count"
    }
    scan $value %d number
    return $number
}

# failures and unknown_outputs from the testbench's output, each printed once.
# An error of the simulator voids the run, whatever the bench printed.
proc decim::bench_figures {text} {
    set figures {}
    foreach line [lines $text] {
        if {[regexp {^(VVP ERROR|ERROR|FATAL|Error)\M} $line]} {
            error "simulator error: $line"
        }
        if {[regexp {^(failures|unknown_outputs) = (.*)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "'$name' is printed twice"
            }
            dict set figures $name [count [string trim $value]]
        }
    }
    foreach name {failures unknown_outputs} {
        if {![dict exists $figures $name]} {
            error "the testbench printed no '$name = N'"
        }
    }
    return $figures
}

# Worst slack of an OpenSTA report_checks report, in the report's time unit
proc decim::worst_slack {text} {
    set worst ""
    foreach line [lines $text] {
        if {[string first "slack" $line] < 0} {
            continue
        }
        if {![regexp {^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
            error "unread slack line '[string trim $line]'"
        }
        # A violation that rounds to zero in the report would read as met.
        if {$verdict eq "VIOLATED" && $value >= 0} {
            error "slack $value is marked VIOLATED"
        }
        if {$verdict eq "MET" && $value < 0} {
            error "slack $value is marked MET"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "no slack in the report"
    }
    return $worst
}

# Violations left by the detailed router: its last count, which must come
# before the line that closes the routing.
proc decim::route_violations {text} {
    set violations ""
    set complete 0
    foreach line [lines $text] {
        if {[string first "Number of violations" $line] >= 0} {
            if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$} $line -> value]} {
                error "unread violation line '[string trim $line]'"
            }
            set violations [count $value]
            set complete 0
        } elseif {[string match {\[INFO DRT-0198\] Complete detail routing.*} $line]} {
            set complete 1
        }
    }
    if {$violations eq ""} {
        error "the router's log has no violation count"
    }
    if {!$complete} {
        error "the router's log ends before detail routing completes"
    }
    return $violations
}

# Cells other than fillers, and their area in um2, from the flow's final
# report. The cell type table runs from its title to the first other line.
proc decim::design_size {text} {
    set table 0
    set counts {}
    set area ""
    foreach line [lines $text] {
        if {[string match "Cell type report:*" $line]} {
            set table 1
            continue
        }
        if {$table} {
            if {[regexp {^\s+(\S.*?)\s+(\d+)\s+\d+(?:\.\d+)?\s*$} $line -> name value]} {
                dict set counts $name [count $value]
                continue
            }
            set table 0
        }
        if {[string match "Design area *" $line]} {
            if {![regexp {^Design area (\d+(?:\.\d+)?) um\^2 \d+(?:\.\d+)?% utilization\.\s*$} $line -> area]} {
                error "unread area line '[string trim $line]'"
            }
        }
    }
    if {![dict exists $counts Total]} {
        error "the final report has no cell type table with a total"
    }
    if {$area eq ""} {
        error "the final report has no design area"
    }
    set fill [expr {[dict exists $counts "Fill cell"] ? [dict get $counts "Fill cell"] : 0}]
    return [dict create cells [expr {[dict get $counts Total] - $fill}] area_um2 $area]
}
