source [file join [file dirname [file dirname [file normalize [info script]]]] tcl twindle lookup.tcl]

namespace eval ::twindle::char::header {}

proc ::twindle::char::header::shipped_path {corner} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set pdk sky130A
    if {[info exists env(PDK)]} {
        set pdk $env(PDK)
    }
    return [file join $env(PDK_ROOT) $pdk libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
}

proc ::twindle::char::header::read_file {path} {
    if {![file readable $path]} {
        error "$path: cannot read the Liberty file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# UNITS
# A unit string such as 1ns or 1ps, returned as its value in seconds.
proc ::twindle::char::header::time_scale {unit source} {
    if {![regexp {^\s*([0-9.eE+-]*)\s*(fs|ps|ns|us|ms|s)\s*$} $unit -> number suffix]} {
        error "$source: time_unit '$unit' is not understood"
    }
    if {$number eq ""} {
        set number 1
    }
    set scale [dict get {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1.0} $suffix]
    return [expr {$number * $scale}]
}

proc ::twindle::char::header::cap_scale {number unit source} {
    set key [string tolower $unit]
    if {![dict exists {ff 1e-15 pf 1e-12 nf 1e-9} $key] || ![string is double -strict $number]} {
        error "$source: capacitive_load_unit '$number $unit' is not understood"
    }
    return [expr {$number * [dict get {ff 1e-15 pf 1e-12 nf 1e-9} $key]}]
}

# HEADER
# Thresholds, derate, units and operating conditions of a library, in the library's own terms.
proc ::twindle::char::header::parse {text source} {
    set cut [string first "\n    cell (" $text]
    if {$cut < 0} {
        set cut [string first "cell (" $text]
    }
    if {$cut < 0} {
        set cut [string length $text]
    }
    set head [string range $text 0 $cut]
    set result [dict create source $source]

    foreach key {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_voltage nom_temperature nom_process
    } {
        if {![regexp "\\m$key\\s*:\\s*(\[^;\\s\]+)\\s*;" $head -> value]} {
            error "$source: header has no $key"
        }
        if {![string is double -strict $value]} {
            error "$source: $key '$value' is not a number"
        }
        dict set result $key [expr {double($value)}]
    }
    foreach key {time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit default_operating_conditions} {
        if {![regexp "\\m$key\\s*:\\s*\"?(\[^\";\]+)\"?\\s*;" $head -> value]} {
            error "$source: header has no $key"
        }
        dict set result $key [string trim $value]
    }
    if {![regexp {capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*"?([A-Za-z]+)"?\s*\)} $head -> number unit]} {
        error "$source: header has no capacitive_load_unit"
    }
    dict set result capacitive_load_unit [list $number $unit]
    dict set result time_scale [time_scale [dict get $result time_unit] $source]
    dict set result cap_scale [cap_scale $number $unit $source]

    set name [dict get $result default_operating_conditions]
    if {![regexp "operating_conditions\\s*\\(\\s*\"?$name\"?\\s*\\)\\s*\\{(\[^\}\]*)\\}" $head -> body]} {
        error "$source: operating_conditions $name not found"
    }
    foreach key {voltage process temperature} {
        if {![regexp "\\m$key\\s*:\\s*(\[^;\\s\]+)\\s*;" $body -> value] || ![string is double -strict $value]} {
            error "$source: operating_conditions $name has no $key"
        }
        dict set result $key [expr {double($value)}]
    }
    dict set result operating_conditions $name
    foreach key {tree_type} {
        if {[regexp "\\m$key\\s*:\\s*\"?(\[^\";\]+)\"?\\s*;" $body -> value]} {
            dict set result $key $value
        }
    }

    foreach edge {rise fall} {
        set lower [dict get $result slew_lower_threshold_pct_$edge]
        set upper [dict get $result slew_upper_threshold_pct_$edge]
        if {!($lower >= 0 && $lower < $upper && $upper <= 100)} {
            error "$source: slew thresholds $lower and $upper of $edge are out of order"
        }
    }
    if {[dict get $result slew_derate_from_library] <= 0} {
        error "$source: slew_derate_from_library must be positive"
    }
    return $result
}

proc ::twindle::char::header::load_corner {corner {path ""}} {
    if {$path eq ""} {
        set path [shipped_path $corner]
    }
    return [parse [read_file $path] $path]
}

# INDEX
# The input-transition index of one arc of the shipped cell, in library time units.
proc ::twindle::char::header::transition_index {text cell pin related source} {
    set cellGroup [::twindle::char::lib::parse [::twindle::char::lib::cell_text $text $cell $source] "$source ($cell)"]
    set templates [templates [string range $text 0 [string first "cell (" $text]] $source]
    foreach pinGroup [::twindle::char::lib::children $cellGroup pin $pin] {
        foreach timing [::twindle::char::lib::children $pinGroup timing] {
            if {[::twindle::char::lib::attr $timing related_pin] ne $related} {
                continue
            }
            foreach table [::twindle::char::lib::children $timing cell_rise] {
                set template [lindex [dict get $table args] 0]
                if {![dict exists $templates $template]} {
                    error "$source: template $template of $cell is not defined"
                }
                set variables [dict get $templates $template]
                set axis [lsearch -exact $variables input_net_transition]
                if {$axis < 0} {
                    error "$source: template $template has no input_net_transition"
                }
                set key index_[expr {$axis + 1}]
                set index [::twindle::char::lib::attr $table $key]
                if {$index eq ""} {
                    error "$source: $cell $related to $pin has no $key"
                }
                return [::twindle::char::lib::numbers [lindex $index 0] $source]
            }
        }
    }
    error "$source: $cell has no cell_rise from $related to $pin"
}

# Template name to its list of variables, in order.
proc ::twindle::char::header::templates {text source} {
    set result {}
    foreach {all name body} [regexp -all -inline {lu_table_template\s*\(\s*"?([^")]+)"?\s*\)\s*\{([^\}]*)\}} $text] {
        set variables {}
        foreach number {1 2 3} {
            if {[regexp "variable_$number\\s*:\\s*\"?(\[A-Za-z_\]+)\"?\\s*;" $body -> variable]} {
                lappend variables $variable
            }
        }
        dict set result $name $variables
    }
    if {[dict size $result] == 0} {
        error "$source: no lu_table_template"
    }
    return $result
}

# Every delay and transition table of one arc, with its axes named.
proc ::twindle::char::header::arc_tables {text cell pin related source} {
    set cellGroup [::twindle::char::lib::parse [::twindle::char::lib::cell_text $text $cell $source] "$source ($cell)"]
    set templates [templates [string range $text 0 [string first "cell (" $text]] $source]
    set result {}
    foreach pinGroup [::twindle::char::lib::children $cellGroup pin $pin] {
        foreach timing [::twindle::char::lib::children $pinGroup timing] {
            if {[::twindle::char::lib::attr $timing related_pin] ne $related} {
                continue
            }
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                foreach table [::twindle::char::lib::children $timing $kind] {
                    set variables [dict get $templates [lindex [dict get $table args] 0]]
                    set axes {}
                    foreach variable $variables number {1 2} {
                        lappend axes $variable [::twindle::char::lib::numbers [lindex [::twindle::char::lib::attr $table index_$number] 0] $source]
                    }
                    set values {}
                    foreach row [::twindle::char::lib::attr $table values] {
                        lappend values [::twindle::char::lib::numbers $row $source]
                    }
                    dict set result $kind [dict create axes $axes values $values]
                }
            }
        }
    }
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $result $kind]} {
            error "$source: $cell has no $kind from $related to $pin"
        }
    }
    return $result
}

# A rough value at one transition and load, with the calculator's lookup. It only sizes the stimulus.
proc ::twindle::char::header::estimate {table transition load} {
    set axes [dict get $table axes]
    set lookupTable [dict create variables [dict keys $axes] values [dict get $table values]]
    foreach key {index_1 index_2} index [dict values $axes] {
        dict set lookupTable $key $index
    }
    return [::twindle::lookup $lookupTable $transition $load]
}
