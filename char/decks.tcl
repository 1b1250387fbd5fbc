namespace eval ::twindle::char::decks {
    variable root [file join [file dirname [file normalize [info script]]] decks]
}

# TEMPLATES
# A template field left unfilled and a field that the template lacks are both errors.
# A template with a fixed value in place of a field (.temp 27 for {{TEMP}}) then fails.
proc ::twindle::char::decks::fill {template fields} {
    variable root
    set path [file join $root $template.sp]
    set text [::twindle::read_text $path "deck template"]
    set map {}
    dict for {key value} $fields {
        if {[string first "{{$key}}" $text] < 0} {
            error "$path: no field {{$key}}, which the bench fills"
        }
        lappend map "{{$key}}" $value
    }
    set text [string map $map $text]
    if {[regexp {\{\{([A-Z_]+)\}\}} $text -> missing]} {
        error "$path: field $missing not filled"
    }
    return $text
}

proc ::twindle::char::decks::number {value} {
    return [format %.6e $value]
}

proc ::twindle::char::decks::chunk_deck {chunk corner build} {
    switch -- [dict get $chunk kind] {
        register    {return [register $chunk $corner $build]}
        capacitance {return [capacitance $chunk $corner $build]}
        constraint - confirm {return [::twindle::char::constraint::deck $chunk $corner $build]}
    }
    error "unknown chunk kind '[dict get $chunk kind]'"
}

# Files that a deck reads, whose content its stamp covers.
proc ::twindle::char::decks::inputs {chunk build} {
    return [dict create \
        netlist [file normalize [::twindle::char::netlists::path [dict get $chunk view] [dict get $chunk cell] $build]] \
        cell [::twindle::char::cells::path [dict get $chunk cell]] \
        models [::twindle::kit_path models]]
}

# REGISTER AND COMBINATIONAL DECKS
proc ::twindle::char::decks::register {chunk corner build} {
    set arc [dict get [::twindle::char::cells::load [dict get $chunk cell]] arcs [dict get $chunk arc]]
    set vdd [dict get $corner vdd]
    set netlist [file normalize [::twindle::char::netlists::path [dict get $chunk view] [dict get $chunk cell] $build]]
    set nodes [::twindle::char::netlists::connections [::twindle::char::netlists::ports $netlist [dict get $chunk cell]]]
    set related [dict get $arc related]
    set state [::twindle::char::cells::side_state $arc [dict get $chunk state]]
    set data [dict get $state data]
    set pin [dict get $arc pin]
    set deck [dict get $arc deck]
    set kinds [::twindle::char::cells::table_kinds $arc]

    set held {}
    foreach {heldPin level} [dict get $state hold] {
        lappend held "V$heldPin [string tolower $heldPin] 0 [expr {$level ? "{vdd}" : 0}]"
    }
    if {$held eq ""} {
        set held [list "* none"]
    }

    # The clock rises for both measured edges of a register, and a clear input falls for
    # its one. A positive-unate input falls for the falling output and rises for the
    # rising one, a negative-unate input the other way round.
    set thresholds [::twindle::char::corner::thresholds [dict get $corner header] $vdd]
    set q "v([string tolower $pin])"
    set input "v([string tolower $related])"
    set rising "val=[dict get $thresholds in_rise] rise=1"
    set falling "val=[dict get $thresholds in_fall] fall=1"
    switch -- $deck {
        clk_to_q {
            set keys {rise0 rise1 rise2 fall0 fall1 data0 data1}
            set fallTrigger $rising
            set riseTrigger $rising
        }
        follow {
            set keys {rise0 fall1 rise2}
            set fallTrigger $falling
            set riseTrigger $rising
        }
        combinational {
            set keys {edge0 edge1 edge2}
            switch -- [dict get $arc timing_sense] {
                positive_unate {
                    set fallTrigger $falling
                    set riseTrigger $rising
                    set first 0
                    set second "{vdd}"
                    set edges "rising then falling then rising"
                }
                negative_unate {
                    set fallTrigger $rising
                    set riseTrigger $falling
                    set first "{vdd}"
                    set second 0
                    set edges "falling then rising then falling"
                }
                default {
                    error "[dict get $chunk cell] [dict get $chunk arc]: a combinational deck needs a unate arc, not [dict get $arc timing_sense]"
                }
            }
        }
        clear {
            set keys {rise0 fall0 clear0 release0 rise1 fall1 clear1}
            set fallTrigger $falling
        }
        default {
            error "[dict get $chunk cell] [dict get $chunk arc]: unknown deck '$deck'"
        }
    }

    # points, then the fastest again at half its step limit
    set points [dict get $chunk points]
    set fastest [::twindle::char::plan::fastest_point $points]
    set runs {}
    set number 0
    foreach point $points {
        lappend runs p$number $point [dict get $point step]
        incr number
    }
    lappend runs h$fastest [lindex $points $fastest] [expr {[dict get [lindex $points $fastest] step] / 2.0}]

    set lines {}
    foreach {prefix point step} $runs {
        set timeline [dict get $point timeline]
        set stop [dict get $timeline stop]
        lappend lines "" "* $prefix: [format %.4g [expr {[dict get $point slew] * 1e12}]] ps, [format %.4g [expr {[dict get $point load] * 1e15}]] fF, step limit [format %.3g [expr {$step * 1e12}]] ps"
        lappend lines "alterparam ramp=[number [dict get $point ramp]]"
        lappend lines "alterparam cload=[number [dict get $point load]]"
        foreach key $keys {
            lappend lines "alterparam $key=[number [dict get $timeline $key]]"
        }
        lappend lines "reset"
        lappend lines "tran [number $step] [number [expr {$stop * 1.01}]] 0 [number $step]"
        set fallOpen [number [dict get $timeline fall_open]]
        lappend lines "meas tran ${prefix}_q_set find $q at=$fallOpen"
        if {[dict exists $timeline cleared]} {
            lappend lines "meas tran ${prefix}_q_cleared find $q at=[number [dict get $timeline cleared]]"
        }
        lappend lines "meas tran ${prefix}_cell_fall trig $input $fallTrigger td=$fallOpen targ $q val=[dict get $thresholds out_fall] fall=1 td=$fallOpen"
        lappend lines "meas tran ${prefix}_fall_transition trig $q val=[dict get $thresholds upper_fall] fall=1 td=$fallOpen targ $q val=[dict get $thresholds lower_fall] fall=1 td=$fallOpen"
        lappend lines "meas tran ${prefix}_q_low find $q at=[number [dict get $timeline fall_close]]"
        if {"cell_rise" ni $kinds} {
            continue
        }
        set riseOpen [number [dict get $timeline rise_open]]
        lappend lines "meas tran ${prefix}_cell_rise trig $input $riseTrigger td=$riseOpen targ $q val=[dict get $thresholds out_rise] rise=1 td=$riseOpen"
        lappend lines "meas tran ${prefix}_rise_transition trig $q val=[dict get $thresholds lower_rise] rise=1 td=$riseOpen targ $q val=[dict get $thresholds upper_rise] rise=1 td=$riseOpen"
        lappend lines "meas tran ${prefix}_q_high find $q at=[number [dict get $timeline rise_close]]"
    }

    set fields [dict create \
        CELL [dict get $chunk cell] RELATED $related PIN $pin STATE [dict get $chunk state] \
        CORNER [dict get $corner name] VIEW [dict get $chunk view] \
        TITLE [dict get $chunk title] \
        MODELS [::twindle::kit_path models] SECTION [dict get $corner section] NETLIST $netlist TEMP [dict get $corner temp] \
        VDD $vdd RAMP [number [dict get [lindex $points 0] ramp]] \
        RELATED_NODE [string tolower $related] \
        HELD [join $held "\n"] CONNECTIONS [join $nodes " "] PIN_NODE [string tolower $pin] \
        POINTS [join $lines "\n"]]
    if {$deck eq "clk_to_q"} {
        dict set fields DATA_RAMP [number [dict get $chunk data_ramp]]
        dict set fields DATA [string toupper $data]
        dict set fields DATA_NODE [string tolower $data]
    }
    if {$deck eq "clear"} {
        dict set fields CLOCK_RAMP [number [dict get $chunk data_ramp]]
        dict set fields CLOCK [dict get $state clock]
        dict set fields CLOCK_NODE [string tolower [dict get $state clock]]
    }
    if {$deck eq "combinational"} {
        dict set fields FIRST_LEVEL $first
        dict set fields SECOND_LEVEL $second
        dict set fields EDGES $edges
    }
    return [fill $deck $fields]
}

# PIN CAPACITANCE DECK
proc ::twindle::char::decks::capacitance {chunk corner build} {
    set description [::twindle::char::cells::load [dict get $chunk cell]]
    set netlist [file normalize [::twindle::char::netlists::path [dict get $chunk view] [dict get $chunk cell] $build]]
    set ports [::twindle::char::netlists::ports $netlist [dict get $chunk cell]]
    set inputs {}
    set outputs {}
    dict for {pin attributes} [dict get $description pins] {
        if {[dict get $attributes direction] eq "input"} {
            lappend inputs $pin
        } else {
            lappend outputs $pin
        }
    }
    set levels {}
    set sources {}
    foreach pin $inputs {
        set node [string tolower $pin]
        lappend levels ".param low_$node=0 high_$node=0"
        lappend sources "V$pin $node 0 pwl(0 {low_$node} {rise} {low_$node} {rise+ramp} {high_$node} {fall} {high_$node} {fall+ramp} {low_$node})"
    }
    set loads {}
    foreach pin $outputs {
        lappend loads "Cload_[string tolower $pin] [string tolower $pin] 0 1e-15"
    }

    set vdd [dict get $corner vdd]
    set lines {}
    foreach point [dict get $chunk points] {
        set driven [dict get $point pin]
        lappend lines "" "* $driven"
        foreach pin $inputs {
            set node [string tolower $pin]
            if {$pin eq $driven} {
                lappend lines "alterparam low_$node=0" "alterparam high_$node=$vdd"
            } else {
                set level [expr {[dict exists $point levels $pin] && [dict get $point levels $pin] ? $vdd : 0}]
                lappend lines "alterparam low_$node=$level" "alterparam high_$node=$level"
            }
        }
        lappend lines "alterparam rise=[number [dict get $point rise]]" "alterparam fall=[number [dict get $point fall]]"
        lappend lines "reset"
        lappend lines "tran [number [dict get $point step]] [number [dict get $point stop]] 0 [number [dict get $point step]]"
        set node [string tolower $driven]
        lappend lines "meas tran c_${node}_rise integ i(v$node) from=[number [dict get $point rise]] to=[number [dict get $point fall]]"
        lappend lines "meas tran c_${node}_fall integ i(v$node) from=[number [dict get $point fall]] to=[number [dict get $point stop]]"
    }

    return [fill pin_capacitance [dict create \
        CELL [dict get $chunk cell] CORNER [dict get $corner name] VIEW [dict get $chunk view] \
        INDEX [format %.6g [expr {[dict get $chunk slew] / [dict get $corner header time_scale]}]] \
        MODELS [::twindle::kit_path models] SECTION [dict get $corner section] NETLIST $netlist TEMP [dict get $corner temp] \
        VDD $vdd RAMP [number [dict get $chunk ramp]] LEVELS [join $levels "\n"] SOURCES [join $sources "\n"] \
        CONNECTIONS [join [::twindle::char::netlists::connections $ports] " "] LOADS [join $loads "\n"] POINTS [join $lines "\n"]]]
}
