# Figures of the datasheet: rows, signoff reports and recorded long runs

package require json
package require sha256
source [file join [file dirname [info script]] files.tcl]

namespace eval datasheet {
    # Benches whose figures come from the model alone, and the benches
    # of the logic
    variable modelBenches {sndr pulse linearity twotone}
    variable rtlBenches {decim_tb}
    variable routedBenches {decim_flow}
}

# The [[spec]] rows of a limits or configuration file, in their order, as
# dicts of name, figure, about, unit and stretch
proc datasheet::rows {path} {
    set text [files::read $path]
    set result {}
    set parts [split [regsub -all {(?n)^\[\[?} $text "\x01&"] "\x01"]
    foreach part $parts {
        if {![regexp {^\[\[spec\]\]} $part]} {
            continue
        }
        set row [dict create about "" unit "" stretch false]
        foreach key {name figure about unit} {
            if {[regexp -line "^$key\\s*=\\s*\"(\[^\"\]*)\"" $part -> value]} {
                dict set row $key $value
            }
        }
        if {[regexp -line {^stretch\s*=\s*true} $part]} {
            dict set row stretch true
        }
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "a \[\[spec\]\] row in $path has no $key"
            }
        }
        lappend result $row
    }
    return $result
}

# Verdict and the spec check's items of a signoff report
proc datasheet::report {path} {
    if {[catch {json::json2dict [files::read $path]} report]} {
        error "$path is not a signoff report: $report"
    }
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }
    if {![dict exists $report checks spec items]} {
        error "$path has no spec check"
    }
    set items {}
    foreach item [dict get $report checks spec items] {
        dict set items [dict get $item name] $item
    }
    # A stretch row is judged in a note, "stretch row sfdr, met on the
    # schematic: 80.7 dB (at least 80) at ss", and becomes an item of
    # status "stretch met" or "stretch missed".
    if {[dict exists $report checks spec notes]} {
        foreach note [dict get $report checks spec notes] {
            if {![string match "stretch row *" $note]} {
                continue
            }
            if {![regexp {^stretch row ([A-Za-z_][A-Za-z0-9_]*), (met|missed)[^:]*: (.+)$} $note -> name verdict text]} {
                error "$path: stretch note '$note' is not of the form 'stretch row NAME, met|missed ...: FIGURE'"
            }
            if {[dict exists $items $name]} {
                error "$path: stretch row $name is also an item of the spec check"
            }
            dict set items $name [dict create name $name status "stretch $verdict" text $text]
        }
    }
    set inputs {}
    if {[dict exists $report inputs]} {
        set inputs [dict get $report inputs]
        if {[catch {dict size $inputs}] || [llength $inputs] % 2} {
            error "$path: its inputs are not a table of files and hashes"
        }
    }
    return [dict create verdict [dict get $report verdict] items $items inputs $inputs]
}

# Input files of a report whose SHA-256 differs from the file under root,
# or that root lacks, in their order
proc datasheet::changed_inputs {inputs root} {
    set result {}
    dict for {name hash} $inputs {
        set path [file join $root $name]
        if {![file isfile $path] || [sha2::sha256 -hex -filename $path] ne [string tolower $hash]} {
            lappend result $name
        }
    }
    return $result
}

# A row item's text, "0.1332 %FS (at most 2) at tt vin_fs=0.5; 2 values ...",
# as value, unit, bound (least or most), limit and where. An item that
# carries no figure (a bench that is not built) returns an empty dict.
proc datasheet::item {text} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "^($number) ?(\\S*) \\(at (least|most) ($number)\\)(?: at (\[^;\]*))?" $text -> value unit bound limit where]} {
        return {}
    }
    return [dict create value $value unit $unit bound $bound limit $limit where [string trim $where]]
}

# Margin to the limit: in dB for dB, degrees for deg, percent of the limit
# otherwise. Positive is inside.
proc datasheet::margin {value bound limit unit} {
    if {$bound eq "least"} {
        set margin [expr {$value - $limit}]
    } else {
        set margin [expr {$limit - $value}]
    }
    if {$unit in {dB deg}} {
        return [format "%.3g %s" $margin $unit]
    }
    if {$limit == 0} {
        return [format "%.3g" $margin]
    }
    return [format "%.3g (%.0f%%)" $margin [expr {100.0 * $margin / abs($limit)}]]
}

# Where a figure comes from
proc datasheet::source {bench config} {
    variable modelBenches
    variable rtlBenches
    variable routedBenches
    if {$config eq "core"} {
        return extracted
    }
    if {$bench in $modelBenches} {
        return model
    }
    if {$bench eq "agree"} {
        return "model and extracted core"
    }
    if {$bench in $rtlBenches} {
        return "RTL"
    }
    if {$bench in $routedBenches} {
        return "routed layout"
    }
    return "extracted core"
}

# A recorded long run: "# key: value" header lines, then figures
proc datasheet::record {path} {
    set header {}
    set figures {}
    foreach line [split [files::read $path] \n] {
        if {[regexp {^#\s*([a-z]+):\s*(.*)$} $line -> key value]} {
            dict set header $key [string trim $value]
        } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$path: figure $name has the value '$value', which is not a number"
            }
            dict set figures $name $value
        }
    }
    foreach key {command source} {
        if {![dict exists $header $key]} {
            error "$path has no '# $key:' line"
        }
    }
    return [dict create header $header figures $figures]
}

proc datasheet::escape {text} {
    return [string map {| \\|} $text]
}
