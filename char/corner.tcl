namespace eval ::twindle::char::corner {
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
    variable loaded {}    ;# corner and path to the corner dict
}

# CORNERS
# A corner is read from the shipped Liberty of the same name, whose header sets the
# thresholds, units and conditions that the bench measures with and writes back.
proc ::twindle::char::corner::load {name {path ""}} {
    if {![regexp {^(tt|ss|ff|sf|fs)_} $name -> section]} {
        error "corner $name has no process section"
    }
    variable loaded
    if {$path eq ""} {
        set path [::twindle::kit_path liberty $name]
    }
    if {[dict exists $loaded [list $name $path]]} {
        return [dict get $loaded [list $name $path]]
    }
    set library [::twindle::read_liberty $path]
    set header [::twindle::header $library]
    set corner [dict create name $name section $section header $header library $library source $path \
        vdd [dict get $header voltage] temp [dict get $header temperature]]
    dict set loaded [list $name $path] $corner
    return $corner
}

# SHIPPED ARCS
# Every delay and transition table of one arc of the shipped cell, in library units,
# or those of the kinds given.
proc ::twindle::char::corner::arc_tables {corner cell pin related {kinds ""}} {
    if {$kinds eq ""} {
        set kinds $::twindle::char::corner::kinds
    }
    set result {}
    foreach kind $kinds {
        dict set result $kind [::twindle::table $cell $related $pin $kind -library [dict get $corner library]]
    }
    return $result
}

# The input-transition index of one shipped arc, in library time units. A clear arc
# has no cell_rise, so its cell_fall gives the index.
proc ::twindle::char::corner::transition_index {corner cell pin related} {
    set library [dict get $corner library]
    set kinds {}
    foreach arc [::twindle::arcs $cell -library $library] {
        if {[dict get $arc from] eq $related && [dict get $arc to] eq $pin} {
            lappend kinds {*}[dict get $arc kinds]
        }
    }
    set kind [expr {"cell_rise" ni $kinds && "cell_fall" in $kinds ? "cell_fall" : "cell_rise"}]
    set table [::twindle::table $cell $related $pin $kind -library $library]
    set axis [lsearch -exact [dict get $table variables] input_net_transition]
    if {$axis < 0} {
        error "[dict get $corner source]: $cell $related to $pin has no input_net_transition axis"
    }
    return [dict get $table index_[expr {$axis + 1}]]
}

# THRESHOLD VOLTAGES
proc ::twindle::char::corner::thresholds {header vdd} {
    set result {}
    foreach {name key} {
        in_rise input_threshold_pct_rise in_fall input_threshold_pct_fall
        out_rise output_threshold_pct_rise out_fall output_threshold_pct_fall
        lower_rise slew_lower_threshold_pct_rise upper_rise slew_upper_threshold_pct_rise
        lower_fall slew_lower_threshold_pct_fall upper_fall slew_upper_threshold_pct_fall
    } {
        dict set result $name [format %.6g [expr {[dict get $header $key] / 100.0 * $vdd}]]
    }
    return $result
}
