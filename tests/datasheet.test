# Tests of the datasheet's readers: rows, report items and records

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases make_cases.tcl]
source [file join $root scripts lib datasheet.tcl]

set scratch [cases::scratch]

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test datasheet-1.1 {a row with its limit, unit and place} -body {
    datasheet::item "0.1332 %FS (at most 2) at tt vin_fs=0.5; 2 values from 0.0606 to 0.1332"
} -result {value 0.1332 unit %FS bound most limit 2 where {tt vin_fs=0.5}}

test datasheet-1.2 {a negative figure without a unit} -body {
    datasheet::item "-1.5e-3 (at least 0) at ff temp=70 vdd=1.08; 4 values"
} -result {value -1.5e-3 unit {} bound least limit 0 where {ff temp=70 vdd=1.08}}

test datasheet-1.3 {an item that carries no figure} -body {
    datasheet::item "there is no \[\[bench\]\] named agree yet"
} -result {}

test datasheet-2.1 {margin of a lower bound in dB} -body {
    datasheet::margin 33.2 least 30 dB
} -result {3.2 dB}

test datasheet-2.2 {margin of an upper bound in percent} -body {
    datasheet::margin 88.4 most 95 uW
} -result {6.6 (7%)}

test datasheet-2.3 {a missed upper bound has a negative margin} -body {
    datasheet::margin 105 most 95 uW
} -result {-10 (-11%)}

test datasheet-3.1 {rows in their order, stretch marked} -body {
    set path [write rows.toml "kind = \"models\"\n\n\[\[corner\]\]\nname = \"tt\"\n\n\[\[spec\]\]\nname = \"sndr\"\nfigure = \"sndr.sndr_db\"\nmin = 66\nunit = \"dB\"\nabout = \"SNDR (model)\"\n\n\[\[spec\]\]\nname = \"sfdr\"\nfigure = \"sndr.sfdr_db\"\nstretch = true\n\n\[\[bench\]\]\nname = \"x\"\n"]
    datasheet::rows $path
} -result {{about {SNDR (model)} unit dB stretch false name sndr figure sndr.sndr_db} {about {} unit {} stretch true name sfdr figure sndr.sfdr_db}}

test datasheet-3.2 {a row without a figure} -body {
    datasheet::rows [write bad.toml "\[\[spec\]\]\nname = \"sndr\"\nmin = 66\n"]
} -returnCodes error -match glob -result {a \[\[spec\]\] row in * has no figure}

test datasheet-4.1 {a record} -body {
    datasheet::record [write sndr.txt "# command: make sndr CORNER=ss\n# source: model\nsndr_db = 70.5\ndr_db = 80.25\n"]
} -result {header {command {make sndr CORNER=ss} source model} figures {sndr_db 70.5 dr_db 80.25}}

test datasheet-4.2 {a record without its command} -body {
    datasheet::record [write nocommand.txt "# source: model\nsndr_db = 70.5\n"]
} -returnCodes error -match glob -result {* has no '# command:' line}

test datasheet-4.3 {a garbled figure in a record} -body {
    datasheet::record [write garbled.txt "# command: make sndr\n# source: model\nsndr_db = 7O.5\n"]
} -returnCodes error -match glob -result {*figure sndr_db has the value '7O.5', which is not a number}

test datasheet-5.1 {a report without a spec check} -body {
    datasheet::report [write report.json {{"verdict": "PASS", "checks": {"lock": {"items": []}}}}]
} -returnCodes error -match glob -result {* has no spec check}

test datasheet-5.2 {a file that is not a report} -body {
    datasheet::report [write broken.json "\x7b\"verdict\": "]
} -returnCodes error -match glob -result {* is not a signoff report*}

test datasheet-5.3 {items of a report by row name} -body {
    dict get [datasheet::report [write good.json {{"verdict": "OPEN", "checks": {"spec": {"items": [{"name": "power", "status": "pass", "text": "88.4 uW (at most 95) at tt"}]}}}}]] items power status
} -result {pass}

test datasheet-5.4 {a stretch row judged in a note becomes an item} -body {
    set items [dict get [datasheet::report [write stretch.json {{"verdict": "OPEN", "checks": {"spec": {"items": [], "notes": ["note: other", "stretch row sfdr, met on the schematic: 80.7205 dB (at least 80) at ss"]}}}}]] items]
    list [dict get $items sfdr status] [dict get $items sfdr text]
} -result {{stretch met} {80.7205 dB (at least 80) at ss}}

test datasheet-5.5 {a missed stretch row} -body {
    dict get [datasheet::report [write missed.json {{"verdict": "OPEN", "checks": {"spec": {"items": [], "notes": ["stretch row sfdr, missed: 78.1 dB (at least 80) at ss"]}}}}]] items sfdr status
} -result {stretch missed}

test datasheet-5.6 {a garbled stretch note} -body {
    datasheet::report [write garbled.json {{"verdict": "OPEN", "checks": {"spec": {"items": [], "notes": ["stretch row sfdr 80.7 dB"]}}}}]
} -returnCodes error -match glob -result {*stretch note 'stretch row sfdr 80.7 dB' is not of the form*}

# SHA-256 of "abc" is ba7816bf...15ad
test datasheet-5.7 {input files against their hashes} -body {
    set folder [file join $::scratch inputs]
    file mkdir $folder
    write inputs/same.txt abc
    write inputs/other.txt abd
    datasheet::changed_inputs [dict create same.txt BA7816BF8F01CFEA414140DE5DAE2223B00361A396177A9CB410FF61F20015AD \
        other.txt ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad \
        gone.txt ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad] $folder
} -result {other.txt gone.txt}

test datasheet-5.8 {inputs that are no table} -body {
    datasheet::report [write badinputs.json {{"verdict": "OPEN", "inputs": ["a", "b", "c"], "checks": {"spec": {"items": []}}}}]
} -returnCodes error -match glob -result {*its inputs are not a table of files and hashes}

test datasheet-6.1 {sources of the figures} -body {
    list [datasheet::source tran dialoop] [datasheet::source sndr dialoop] [datasheet::source integ1_ac core] [datasheet::source decim_tb dialoop]
} -result {{extracted core} model extracted RTL}

cleanupTests
