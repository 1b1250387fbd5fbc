package require md5

namespace eval ::twindle::char::stamp {
    variable digests {}    ;# file path to the digest of its content, read once a run
}

# CHUNK STAMPS
# A chunk's stamp names its deck and the content of each file the deck reads. The
# build folder is taken out of the deck first, because a copy of the project in
# another folder should keep its finished chunks.
proc ::twindle::char::stamp::make {deck build inputs} {
    set deck [string map [list [file normalize $build] BUILD] $deck]
    return [dict merge [dict create deck [string tolower [md5::md5 -hex $deck]]] [digests $inputs]]
}

proc ::twindle::char::stamp::digests {inputs} {
    set result {}
    dict for {name path} $inputs {
        dict set result $name [file_digest $path]
    }
    return $result
}

proc ::twindle::char::stamp::file_digest {path} {
    variable digests
    if {![dict exists $digests $path]} {
        if {![file readable $path]} {
            error "$path: missing, it is read by the deck"
        }
        dict set digests $path [string tolower [md5::md5 -hex -file $path]]
    }
    return [dict get $digests $path]
}

# A file changed during a run, as in the tests, is read again after this.
proc ::twindle::char::stamp::forget {} {
    variable digests
    set digests {}
}

# Why a chunk must run again, or "" when its result stands under the stamp given.
proc ::twindle::char::stamp::stale {path stamp} {
    if {![file exists $path]} {
        return "not run"
    }
    if {[catch {::twindle::char::rows::stamp $path} found]} {
        return [regsub {^.*?: } $found ""]
    }
    set changed {}
    dict for {key value} $stamp {
        if {![dict exists $found $key] || [dict get $found $key] ne $value} {
            lappend changed $key
        }
    }
    if {$changed ne ""} {
        return "[join $changed {, }] changed"
    }
    return ""
}

# INPUTS SINCE THE BENCH
# Names of the inputs whose digest in a result file no longer matches the file.
proc ::twindle::char::stamp::changed_inputs {path inputs} {
    set found [::twindle::char::rows::stamp $path]
    set changed {}
    dict for {name file} $inputs {
        if {[dict exists $found $name] && [dict get $found $name] ne [file_digest $file]} {
            lappend changed $name
        }
    }
    return $changed
}
