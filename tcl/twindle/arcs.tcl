namespace eval ::twindle {
    variable delay_types {combinational combinational_rise combinational_fall rising_edge falling_edge preset clear}
    variable constraint_types {setup_rising setup_falling hold_rising hold_falling recovery_rising recovery_falling
        removal_rising removal_falling non_seq_setup_rising non_seq_setup_falling non_seq_hold_rising
        non_seq_hold_falling min_pulse_width minimum_period}
    variable timing_types [list {*}$delay_types {*}$constraint_types three_state_enable three_state_disable \
        three_state_enable_rise three_state_enable_fall three_state_disable_rise three_state_disable_fall \
        skew_rising skew_falling max_clock_tree_path min_clock_tree_path \
        nochange_high_high nochange_high_low nochange_low_high nochange_low_low]
}

# ARCS
proc ::twindle::arcs {cell args} {
    set options [options $args {-library ""}]
    return [lmap arc [dict get [Cell $cell [dict get $options -library]] arcs] {
        dict remove $arc tables line
    }]
}

# TABLE OF AN ARC
proc ::twindle::table {cell from to kind args} {
    set options [options $args {-library "" -when "" -timing_type ""}]
    set type [dict get $options -timing_type]
    if {$type ne "" && $type ni $::twindle::timing_types} {
        error "timing_type '$type' is not a Liberty timing_type"
    }
    set library [dict get $options -library]
    if {$library eq ""} {
        set library [arc_library $cell $from $to [expr {$type eq "" ? "" : [list $type]}]]
    }
    set entry [Cell $cell $library]
    set where "[dict get $entry path]:[dict get $entry line]"

    # MATCHING GROUPS
    set found {}
    foreach arc [dict get $entry arcs] {
        if {[dict get $arc from] eq $from && [dict get $arc to] eq $to && $kind in [dict get $arc kinds]
                && ($type eq "" || [dict get $arc timing_type] eq $type)} {
            lappend found $arc
        }
    }
    set label "$kind from $from to $to"
    if {$type ne ""} {
        append label " of timing_type $type"
    }
    if {[dict exists $args -when]} {
        set when [string trim [dict get $options -when]]
        set found [lmap arc $found {
            if {[string trim [dict get $arc when]] ne $when} continue
            set arc
        }]
        append label " when '$when'"
    } else {
        set plain [lmap arc $found {
            if {[dict get $arc when] ne ""} continue
            set arc
        }]
        if {[llength $plain] == 1} {
            set found $plain
        }
    }

    # A SINGLE TABLE
    if {[llength $found] == 0} {
        error "$where: $cell has no $label"
    }
    if {[llength $found] > 1} {
        set conditions [lmap arc $found {format "%s '%s'" [dict get $arc timing_type] [dict get $arc when]}]
        error "$where: $cell has [llength $found] tables $label ([join $conditions {, }])"
    }
    return [dict get [lindex $found 0] tables $kind]
}

# LIBRARY OF AN ARC
# TYPES names the timing types that make the arc, the delay types when empty.
proc ::twindle::arc_library {cell from to {types ""}} {
    if {$types eq ""} {
        set types $::twindle::delay_types
    }
    set last [library_of $cell]
    if {[HasArc $cell $from $to $last $types]} {
        return $last
    }

    # An arc missing from the last library read (RESET_B to Q of a written dfrtp_4) is
    # timed from the first library that holds the cell, because OpenSTA 3.1 keeps the
    # tables of the library the instance was linked to.
    foreach library [libraries] {
        if {![catch {arcs $cell -library $library}]} {
            if {[HasArc $cell $from $to $library $types]} {
                return $library
            }
            break
        }
    }
    return $last
}

# LIBRARY HAS AN ARC
proc ::twindle::HasArc {cell from to library types} {
    foreach arc [arcs $cell -library $library] {
        if {[dict get $arc from] eq $from && [dict get $arc to] eq $to
            && [dict get $arc timing_type] in $types} {
            return 1
        }
    }
    return 0
}

# DELAY
proc ::twindle::arc_delay {cell from to args} {
    # OPTION CHECKS
    set options [options $args {-edge "" -transition "" -load "" -analysis late -state {} -library ""} \
        {-edge -transition -load}]
    set edge [dict get $options -edge]
    if {$edge ni {rise fall}} {
        error "-edge '$edge' is not rise or fall"
    }
    set transition [check_quantity -transition [dict get $options -transition]]
    set load [check_quantity -load [dict get $options -load]]
    set analysis [dict get $options -analysis]
    if {$analysis ni {late early}} {
        error "-analysis '$analysis' is not late or early"
    }
    set state [CheckState [dict get $options -state]]

    # LIBRARY UNITS
    set library [dict get $options -library]
    if {$library eq ""} {
        set library [arc_library $cell $from $to]
    }
    set entry [Cell $cell $library]
    set path [dict get $entry path]
    set timeScale [dict get $entry time_scale]
    set transition [expr {$transition * 1e-9 / $timeScale}]
    set load [expr {$load * 1e-12 / [dict get $entry cap_scale]}]

    # CANDIDATES
    set any 0
    set candidates {}
    foreach arc [dict get $entry arcs] {
        if {[dict get $arc from] ne $from || [dict get $arc to] ne $to} {
            continue
        }
        set any 1
        set where "$path:[dict get $arc line]"
        set when [dict get $arc when]
        if {$when ne ""} {
            if {[catch {when_value $when $state} value]} {
                error "$where: $value"
            }
            if {$value eq "0"} {
                continue
            }
        }
        set tables [dict get $arc tables]
        foreach output [OutputEdges [dict get $arc timing_type] [dict get $arc timing_sense] $edge] {
            if {![dict exists $tables cell_$output]} {
                continue
            }
            if {![dict exists $tables ${output}_transition]} {
                error "$where: arc from $from to $to has cell_$output but no ${output}_transition"
            }
            set result [dict create to_edge $output]
            foreach key {delay transition} kind [list cell_$output ${output}_transition] {
                if {[catch {lookup [dict get $tables $kind] $transition $load} value]} {
                    error "$where: $kind: $value"
                }
                dict set result $key [expr {$value * $timeScale / 1e-9}]
            }
            foreach key {timing_type timing_sense when} {
                dict set result $key [dict get $arc $key]
            }
            dict lappend candidates $output $result
        }
    }
    if {!$any} {
        error "$path:[dict get $entry line]: $cell has no arc from $from to $to"
    }

    # WORST OR LEAST
    set results {}
    foreach output {rise fall} {
        if {![dict exists $candidates $output]} {
            continue
        }

        # The delay and the transition are picked apart, and the other fields follow the delay.
        set edgeCandidates [dict get $candidates $output]
        set chosen [lindex $edgeCandidates 0]
        set slew [dict get $chosen transition]
        foreach candidate [lrange $edgeCandidates 1 end] {
            if {[Beyond $analysis [dict get $candidate delay] [dict get $chosen delay]]} {
                set chosen $candidate
            }
            if {[Beyond $analysis [dict get $candidate transition] $slew]} {
                set slew [dict get $candidate transition]
            }
        }
        dict set chosen transition $slew
        lappend results $chosen
    }
    return $results
}

# STATE OPTION
proc ::twindle::CheckState {state} {
    if {[llength $state] % 2} {
        error "-state '$state' is not a list of pins and values"
    }
    foreach {pin value} $state {
        if {$value ni {0 1}} {
            error "-state value '$value' of pin $pin is not 0 or 1"
        }
    }
    return $state
}

# CONSTRAINT
proc ::twindle::constraint {cell from to type args} {
    # OPTION CHECKS
    set options [options $args {-edge "" -related_transition "" -constrained_transition "" \
        -when "" -state {} -library ""} {-edge}]
    if {$type ni $::twindle::constraint_types} {
        error "timing_type '$type' is not a constraint type, expected one of [join $::twindle::constraint_types {, }]"
    }
    set edge [dict get $options -edge]
    if {$edge ni {rise fall}} {
        error "-edge '$edge' is not rise or fall"
    }
    set kind ${edge}_constraint
    set given {}
    foreach option {-related_transition -constrained_transition} variable {related_pin_transition constrained_pin_transition} {
        if {[dict get $options $option] ne ""} {
            dict set given $variable [check_quantity $option [dict get $options $option]]
        }
    }
    set state [CheckState [dict get $options -state]]

    # LIBRARY UNITS
    set library [dict get $options -library]
    if {$library eq ""} {
        set library [arc_library $cell $from $to [list $type]]
    }
    set entry [Cell $cell $library]
    set path [dict get $entry path]
    set timeScale [dict get $entry time_scale]
    set point [dict map {variable value} $given {expr {$value * 1e-9 / $timeScale}}]
    set needs {related_pin_transition -related_transition constrained_pin_transition -constrained_transition}

    # CANDIDATES
    set label "$kind from $from to $to of timing_type $type"
    if {[dict exists $args -when]} {
        append label " when '[string trim [dict get $options -when]]'"
    }
    set any 0
    set candidates {}
    foreach arc [dict get $entry arcs] {
        if {[dict get $arc from] ne $from || [dict get $arc to] ne $to || [dict get $arc timing_type] ne $type
                || $kind ni [dict get $arc kinds]} {
            continue
        }
        set when [dict get $arc when]
        if {[dict exists $args -when] && [string trim $when] ne [string trim [dict get $options -when]]} {
            continue
        }
        set any 1
        set where "$path:[dict get $arc line]"
        if {$when ne ""} {
            if {[catch {when_value $when $state} value]} {
                error "$where: $value"
            }
            if {$value eq "0"} {
                continue
            }
        }

        # An axis of the table must have its option, and an option without an axis is not read.
        set table [dict get $arc tables $kind]
        foreach variable [dict get $table variables] {
            if {[dict exists $needs $variable] && ![dict exists $point $variable]} {
                error "$where: $cell $label has a $variable axis, which needs [dict get $needs $variable]"
            }
        }
        if {[catch {Interpolate $table {related_pin_transition constrained_pin_transition} $point} value]} {
            error "$where: $kind: $value"
        }
        lappend candidates [dict create value [expr {$value * $timeScale / 1e-9}] when $when line [dict get $arc line]]
    }
    if {!$any} {
        error "$path:[dict get $entry line]: $cell has no $label"
    }
    if {[llength $candidates] == 0} {
        error "$path:[dict get $entry line]: -state '$state' rules out every $label"
    }

    # Where several groups stay possible the largest value is taken, whatever the check,
    # because a larger setup, hold, recovery, removal, pulse width or period is always
    # the more pessimistic one.
    set chosen [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        if {[dict get $candidate value] > [dict get $chosen value]} {
            set chosen $candidate
        }
    }
    return [dict create value [dict get $chosen value] when [dict get $chosen when] library $library \
        timing_type $type kind $kind line [dict get $chosen line]]
}

# LATE OR EARLY COMPARISON
proc ::twindle::Beyond {analysis value reference} {
    if {$analysis eq "late"} {
        return [expr {$value > $reference}]
    }
    return [expr {$value < $reference}]
}

# OUTPUT EDGES
proc ::twindle::OutputEdges {type sense edge} {
    set opposite [dict get {rise fall fall rise} $edge]
    switch -glob -- $type {
        rising_edge {
            return [expr {$edge eq "rise" ? {rise fall} : {}}]
        }
        falling_edge {
            return [expr {$edge eq "fall" ? {rise fall} : {}}]
        }
        clear - *_fall {
            set allowed fall
        }
        preset - *_rise {
            set allowed rise
        }
        default {
            set allowed {rise fall}
        }
    }

    switch -- $sense {
        positive_unate {set caused [list $edge]}
        negative_unate {set caused [list $opposite]}
        default        {set caused {rise fall}}
    }

    return [lmap output {rise fall} {
        if {$output ni $allowed || $output ni $caused} continue
        set output
    }]
}

# WHEN
proc ::twindle::when_value {expression state} {
    # SPLIT INTO TOKENS
    set tokens {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_.\[\]]*|[0-9]+|[!'&*|+^()]|\s+|.} $expression] {
        if {[string is space $token]} {
            continue
        }
        if {![regexp {^([A-Za-z_]|[01]$|[!'&*|+^()]$)} $token]} {
            error "when '$expression' is not understood at '$token'"
        }
        lappend tokens $token
    }

    # PARSE AND EVALUATE
    set position 0
    set value [WhenOr $tokens position $state $expression]
    if {$position < [llength $tokens]} {
        error "when '$expression' is not understood at '[lindex $tokens $position]'"
    }
    return [expr {$value eq "x" ? "unknown" : $value}]
}

# OR, AND, XOR AND NOT
proc ::twindle::WhenOr {tokens positionVar state expression} {
    upvar 1 $positionVar position
    set value [WhenAnd $tokens position $state $expression]
    while {[lindex $tokens $position] in {| +}} {
        incr position
        set right [WhenAnd $tokens position $state $expression]
        if {$value eq "1" || $right eq "1"} {
            set value 1
        } elseif {$value eq "0" && $right eq "0"} {
            set value 0
        } else {
            set value x
        }
    }
    return $value
}

proc ::twindle::WhenAnd {tokens positionVar state expression} {
    upvar 1 $positionVar position
    set value [WhenXor $tokens position $state $expression]
    while 1 {
        # Two operands side by side are ANDed, as Liberty allows.
        set token [lindex $tokens $position]
        if {$token in {& *}} {
            incr position
        } elseif {$token eq "" || $token in {| + ) ^ '}} {
            break
        }
        set right [WhenXor $tokens position $state $expression]
        if {$value eq "0" || $right eq "0"} {
            set value 0
        } elseif {$value eq "1" && $right eq "1"} {
            set value 1
        } else {
            set value x
        }
    }
    return $value
}

proc ::twindle::WhenXor {tokens positionVar state expression} {
    upvar 1 $positionVar position
    set value [WhenUnary $tokens position $state $expression]
    while {[lindex $tokens $position] eq "^"} {
        incr position
        set right [WhenUnary $tokens position $state $expression]
        if {$value eq "x" || $right eq "x"} {
            set value x
        } else {
            set value [expr {$value ^ $right}]
        }
    }
    return $value
}

proc ::twindle::WhenUnary {tokens positionVar state expression} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        set value [Invert [WhenUnary $tokens position $state $expression]]
    } elseif {$token eq "("} {
        set value [WhenOr $tokens position $state $expression]
        if {[lindex $tokens $position] ne ")"} {
            error "when '$expression' is not understood, ')' is missing"
        }
        incr position
    } elseif {$token in {0 1}} {
        set value $token
    } elseif {[regexp {^[A-Za-z_]} $token]} {
        # A pin missing from the state is unknown (x), and so is every result that depends
        # on it. A when condition then rules out an arc only when it is false for certain.
        set value [expr {[dict exists $state $token] ? [dict get $state $token] : "x"}]
    } elseif {$token eq ""} {
        error "when '$expression' is not understood, it ends early"
    } else {
        error "when '$expression' is not understood at '$token'"
    }
    while {[lindex $tokens $position] eq "'"} {
        incr position
        set value [Invert $value]
    }
    return $value
}

proc ::twindle::Invert {value} {
    return [dict get {0 1 1 0 x x} $value]
}
