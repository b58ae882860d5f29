# Whole-file reads and writes shared by the project's scripts

namespace eval files {}

# The text of a file, or an error that names it
proc files::read {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Writes text as it is, with no newline added
proc files::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
