source [file join [file dirname [file dirname [file normalize [info script]]]] tcl twindle parse.tcl]

namespace eval ::twindle::char::lib {
    namespace export parse cell_text
}

foreach name {attr children numbers cell_text} {
    interp alias {} ::twindle::char::lib::$name {} ::twindle::$name
}

# The calculator names the file of a stray character, and the bench's callers expect the older wording.
proc ::twindle::char::lib::parse {text {source text}} {
    try {
        return [::twindle::parse_text $text $source]
    } trap {TWINDLE LIBERTY CHARACTER} {message options} {
        lassign [lrange [dict get $options -errorcode] 3 4] line character
        error "liberty line $line: unexpected character '$character'"
    }
}
