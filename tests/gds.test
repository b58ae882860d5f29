# Tests of the GDS marker fix for Magic's resistors

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib gds.tcl]

proc record {type datatype body} {
    return [binary format Sucuc [expr {[string length $body] + 4}] $type $datatype]$body
}

proc name {text} {
    if {[string length $text] % 2} {
        append text "\0"
    }
    return $text
}

proc box {layer datatype x1 y1 x2 y2} {
    set xy [binary format I* [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
    return [record 0x08 0 ""][record 0x0D 2 [binary format S $layer]][record 0x0E 2 [binary format S $datatype]][record 0x10 3 $xy][record 0x11 0 ""]
}

proc cell {cellname shapes} {
    return [record 0x05 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]][record 0x06 6 [name $cellname]][join $shapes ""][record 0x07 0 ""]
}

proc stream {cells} {
    set head [record 0x00 2 [binary format S 600]][record 0x01 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]][record 0x02 6 [name test]]
    append head [record 0x03 5 [binary format Q2 {0 0}]]
    return $head[join $cells ""][record 0x04 0 ""]
}

# shapes of one cell as {layer datatype x1 y1}
proc shapes {data cellname} {
    set found {}
    set current ""
    set layer ""
    set datatype ""
    foreach item [gds::records $data] {
        lassign $item type - body
        switch -- [format %d $type] {
            6 {set current [string trimright $body "\0"]}
            13 {binary scan $body S layer}
            14 {binary scan $body S datatype}
            16 {
                binary scan $body II x y
                if {$current eq $cellname} {
                    lappend found [list $layer $datatype $x $y]
                }
            }
        }
    }
    return [lsort $found]
}

set plain [stream [list \
    [cell rppd_ABC [list [box 14 0 -180 -180 1180 1040] [box 5 0 0 0 1000 860]]] \
    [cell rhigh_XYZ [list [box 14 0 -200 -300 700 900]]] \
    [cell top [list [box 14 0 5000 5000 6000 6000] [box 8 0 0 0 100 100]]]]]

# marking
test gds-1.1 {an rppd cell gets EXTBlock on its pSD and nothing else} -body {
    lassign [gds::mark_resistors $plain] marked added
    list $added [shapes $marked rppd_ABC]
} -result {3 {{111 0 -180 -180} {14 0 -180 -180} {5 0 0 0}}}

test gds-1.2 {an rhigh cell gets EXTBlock and nSD} -body {
    shapes [lindex [gds::mark_resistors $plain] 0] rhigh_XYZ
} -result {{111 0 -200 -300} {14 0 -200 -300} {7 0 -200 -300}}

test gds-1.3 {the pSD of any other cell is left alone} -body {
    shapes [lindex [gds::mark_resistors $plain] 0] top
} -result {{14 0 5000 5000} {8 0 0 0}}

test gds-1.4 {a stream without resistors comes back byte for byte} -body {
    set other [stream [list [cell top [list [box 14 0 0 0 10 10]]]]]
    lassign [gds::mark_resistors $other] marked added
    list $added [string equal $marked $other]
} -result {0 1}

# bad streams
test gds-2.1 {a stream cut short has no ENDLIB} -body {
    gds::mark_resistors [string range $plain 0 end-4]
} -returnCodes error -result {GDS stream has no ENDLIB record}

test gds-2.2 {a record longer than the stream} -body {
    gds::mark_resistors [string range $plain 0 end-30]
} -returnCodes error -match glob -result {GDS record at byte * has a bad length *}

test gds-2.3 {a stream cut inside a record header} -body {
    gds::mark_resistors [string range $plain 0 end-6]
} -returnCodes error -match glob -result {GDS stream ends inside a record header at byte *}

test gds-2.4 {text is not a GDS stream} -body {
    gds::mark_resistors "not a layout file at all\n"
} -returnCodes error -result {not a GDS stream}

test gds-2.5 {an empty file} -body {
    gds::mark_resistors ""
} -returnCodes error -result {not a GDS stream}

cleanupTests
