# GDS stream fixes for Magic's IHP output

namespace eval gds {
    # record types
    variable HEADER   0x00
    variable ENDLIB   0x04
    variable BGNSTR   0x05
    variable STRNAME  0x06
    variable ENDSTR   0x07
    variable BOUNDARY 0x08
    variable LAYER    0x0D
    variable DATATYPE 0x0E
    variable ENDEL    0x11

    # Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without
    # nSD (7/0). Both must equal the resistor's own pSD (14/0), so every pSD
    # boundary of a generated resistor cell is copied onto them.
    variable marks {
        {^rppd_}  {111}
        {^rhigh_} {111 7}
    }
}

# split a stream into {type datatype body} records
proc gds::records {data} {
    set records {}
    set offset 0
    set size [string length $data]
    if {$size < 6 || [binary scan $data Sucuc length type datatype] != 3
            || $length != 6 || $type != $gds::HEADER} {
        error "not a GDS stream"
    }
    while {$offset < $size} {
        if {$size - $offset < 4} {
            error "GDS stream ends inside a record header at byte $offset"
        }
        binary scan $data @${offset}Sucuc length type datatype
        set length [expr {$length & 0xFFFF}]
        if {$length < 4 || $offset + $length > $size} {
            error "GDS record at byte $offset has a bad length $length"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        lappend records [list $type $datatype $body]
        incr offset $length
        if {$type == $gds::ENDLIB} {
            break
        }
    }
    if {[lindex $records end 0] != $gds::ENDLIB} {
        error "GDS stream has no ENDLIB record"
    }
    return $records
}

proc gds::pack {record} {
    lassign $record type datatype body
    return [binary format Sucuc [expr {[string length $body] + 4}] $type $datatype]$body
}

# layers to add for a cell, from its name
proc gds::extra_layers {cell} {
    foreach {pattern layers} $gds::marks {
        if {[regexp $pattern $cell]} {
            return $layers
        }
    }
    return {}
}

# copy the pSD boundaries of resistor cells onto their marker layers;
# returns the rewritten stream and the number of shapes added
proc gds::mark_resistors {data} {
    set out ""
    set added 0
    set cell ""
    set element {}
    foreach record [gds::records $data] {
        lassign $record type datatype body
        if {$type == $gds::STRNAME} {
            set cell [string trimright $body "\0"]
        }
        if {$type == $gds::BOUNDARY} {
            set element [list $record]
            continue
        }
        if {[llength $element] > 0} {
            lappend element $record
            if {$type != $gds::ENDEL} {
                continue
            }
            foreach item $element {
                append out [gds::pack $item]
            }
            if {[gds::layer_of $element] == {14 0}} {
                foreach layer [gds::extra_layers $cell] {
                    foreach item $element {
                        if {[lindex $item 0] == $gds::LAYER} {
                            set item [list $gds::LAYER 2 [binary format S $layer]]
                        }
                        append out [gds::pack $item]
                    }
                    incr added
                }
            }
            set element {}
            continue
        }
        append out [gds::pack $record]
    }
    return [list $out $added]
}

proc gds::layer_of {element} {
    set layer ""
    set datatype ""
    foreach item $element {
        lassign $item type - body
        if {$type == $gds::LAYER} {
            binary scan $body Su layer
        } elseif {$type == $gds::DATATYPE} {
            binary scan $body Su datatype
        }
    }
    return [list $layer $datatype]
}

proc gds::mark_file {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    lassign [gds::mark_resistors $data] out added
    set channel [open $path wb]
    puts -nonewline $channel $out
    close $channel
    return $added
}
