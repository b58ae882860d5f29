# Reader for ngspice wrdata files (wr_singlescale, wr_vecnames)

namespace eval wave {}

proc wave::Fail {path line message} {
    if {$line > 0} {
        error "$path line $line: $message"
    }
    error "$path: $message"
}

# Load a table. scale is the expected first column (time or frequency) and
# names lists the vectors the caller needs. Returns a dict with the scale
# values, each vector's kind (real or complex) and its columns.
proc wave::read {path scale names} {
    if {![file exists $path]} {
        wave::Fail $path 0 "no such file"
    }
    if {![file isfile $path] || ![file readable $path]} {
        wave::Fail $path 0 "not a readable file"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        wave::Fail $path 0 "file is empty"
    }

    # ngspice ends every row with a newline, so a missing one means the
    # writer was stopped partway through the last row.
    set lines [split $text "\n"]
    set complete [expr {[string index $text end] eq "\n"}]
    if {$complete} {
        set lines [lrange $lines 0 end-1]
    }
    set lastLine [llength $lines]

    # header
    set number 0
    set header {}
    foreach line $lines {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        set header $trimmed
        break
    }
    if {$header eq ""} {
        wave::Fail $path 0 "file is empty"
    }
    set headerLine $number
    if {[catch {llength $header}]} {
        wave::Fail $path $headerLine "unreadable header"
    }
    set columns [string tolower $header]
    foreach name $columns {
        if {[string is double -strict $name]} {
            wave::Fail $path $headerLine "no header of vector names (was wr_vecnames set?)"
        }
    }
    if {[lindex $columns 0] ne [string tolower $scale]} {
        wave::Fail $path $headerLine "first column is '[lindex $columns 0]', expected '$scale'"
    }

    # group repeated names: one column is real, two are real and imaginary
    set groups {}
    set index 0
    set width [llength $columns]
    while {$index < $width} {
        set name [lindex $columns $index]
        if {[dict exists $groups $name]} {
            wave::Fail $path $headerLine "vector '$name' appears twice"
        }
        set count 1
        while {$index + $count < $width && [lindex $columns [expr {$index + $count}]] eq $name} {
            incr count
        }
        if {$count > 2} {
            wave::Fail $path $headerLine "vector '$name' has $count columns"
        }
        dict set groups $name [list $index $count]
        incr index $count
    }
    foreach name $names {
        if {![dict exists $groups [string tolower $name]]} {
            wave::Fail $path $headerLine "no column '$name' (found: [join [dict keys $groups] {, }])"
        }
    }

    # rows
    for {set column 0} {$column < $width} {incr column} {
        set data($column) {}
    }
    set previous {}
    set rows 0
    foreach line [lrange $lines $headerLine end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {!$complete && $number == $lastLine} {
            wave::Fail $path $number "truncated file, the last row has no line end"
        }
        if {[catch {llength $line} count]} {
            wave::Fail $path $number "garbled row"
        }
        if {$count != $width} {
            wave::Fail $path $number "expected $width fields, found $count"
        }
        set column 0
        foreach field $line {
            # string is double accepts nan and inf, which ngspice never
            # writes for a converged point
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                wave::Fail $path $number "field [expr {$column + 1}] '$field' is not a number"
            }
            lappend data($column) $field
            incr column
        }
        set x [lindex $line 0]
        if {$previous ne "" && $x <= $previous} {
            wave::Fail $path $number "$scale does not increase ($x after $previous)"
        }
        set previous $x
        incr rows
    }
    if {$rows == 0} {
        wave::Fail $path 0 "no data rows"
    }

    # result
    set result [dict create path $path rows $rows scale $data(0)]
    dict for {name group} $groups {
        lassign $group first count
        if {$first == 0} {
            continue
        }
        if {$count == 1} {
            dict set result vectors $name [list real $data($first)]
        } else {
            dict set result vectors $name [list complex $data($first) $data([expr {$first + 1}])]
        }
    }
    return $result
}

proc wave::scale {wave} {
    return [dict get $wave scale]
}

proc wave::names {wave} {
    if {![dict exists $wave vectors]} {
        return {}
    }
    return [dict keys [dict get $wave vectors]]
}

proc wave::kind {wave name} {
    return [lindex [wave::Vector $wave $name] 0]
}

proc wave::Vector {wave name} {
    set key [string tolower $name]
    if {![dict exists $wave vectors $key]} {
        error "[dict get $wave path]: no vector '$name'"
    }
    return [dict get $wave vectors $key]
}

proc wave::values {wave name} {
    set vector [wave::Vector $wave $name]
    if {[lindex $vector 0] ne "real"} {
        error "[dict get $wave path]: vector '$name' is complex, expected real"
    }
    return [lindex $vector 1]
}

# Real and imaginary parts as two lists
proc wave::complex {wave name} {
    set vector [wave::Vector $wave $name]
    if {[lindex $vector 0] ne "complex"} {
        error "[dict get $wave path]: vector '$name' is real, expected complex (real and imaginary columns)"
    }
    return [lrange $vector 1 2]
}
