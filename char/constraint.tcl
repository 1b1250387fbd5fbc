namespace eval ::twindle::char::constraint {
    variable resolution_ps 0.1     ;# width of the last bracket, or its share below,
    variable resolution_pct 0.25   ;# half the halving tolerance of the bench
    variable max_steps 40          ;# bisection steps of one point at most
    variable pushout 0.10          ;# CLK to Q above its value at a long offset
    variable glitch 0.10           ;# of the supply, for an output that must hold its level
    variable load 8.705e-15        ;# the datasheet's reference load
    variable near_least 20e-12     ;# half width of the first bracket tried
    variable near_share 0.1        ;# of the shipped value, where that is wider
    variable columns {pin timing_type edge state related_transition constrained_transition constraint bracket_low reference_delay verdict steps step}
    variable root [file join [file dirname [file normalize [info script]]] results]    ;# committed results
    variable early {setup_rising 1 recovery_rising 1 hold_rising 0 removal_rising 0}
    # Model warnings that every ss transient prints (an nshort bin of the ss section
    # has a negative Eta0), allowed by their exact text. Every other warning stops a chunk.
    variable tolerated {{^\s*Warning: Eta0 = -[0-9.]+(e[-+]?[0-9]+)? is negative\.\s*$}}
}

# TIMING TYPES
# A setup or recovery check moves the constrained edge before the clock edge, a hold
# or removal check after it. Both grow towards the safe side, so the offset that is
# reported is the pass end of the last bracket.
proc ::twindle::char::constraint::early {type} {
    variable early
    if {![dict exists $early $type]} {
        error "timing_type '$type' is not one of [join [dict keys $early] {, }]"
    }
    return [dict get $early $type]
}

# NEXT STATE
# The value of the register after a clock edge that sees the levels given, from the ff
# group of the cell description. An active clear or preset wins over the clock.
proc ::twindle::char::constraint::next_q {description levels q} {
    if {![dict exists $description ff] || ![dict exists $description ff_attributes next_state]} {
        error "[dict get $description name] has no ff group with a next_state"
    }
    lassign [dict get $description ff] node inverted
    set state [dict merge $levels [dict create $node $q $inverted [expr {!$q}]]]
    set forced [Forced $description $levels]
    if {$forced ne ""} {
        return $forced
    }
    set value [::twindle::when_value [dict get $description ff_attributes next_state] $state]
    if {$value ni {0 1}} {
        error "next_state of [dict get $description name] is $value for [Levels $levels]"
    }
    return $value
}

# The level that an active clear or preset forces, or "" where neither is active.
proc ::twindle::char::constraint::Forced {description levels} {
    foreach {key level} {clear 0 preset 1} {
        if {![dict exists $description ff_attributes $key]} {
            continue
        }
        set value [::twindle::when_value [dict get $description ff_attributes $key] $levels]
        if {$value ni {0 1}} {
            error "$key of [dict get $description name] is $value for [Levels $levels]"
        }
        if {$value} {
            return $level
        }
    }
    return ""
}

proc ::twindle::char::constraint::Levels {levels} {
    return [join [lmap {pin level} $levels {string cat $pin = $level}] ", "]
}

# STIMULUS OF ONE TABLE
# The levels of every data input while the clock loads the old state (load), from then
# until the constrained edge (before) and after it (after), the old value of Q and the
# verdict. Q is set to the value that a constrained edge on the wrong side of the clock
# would leave, so that a pass is a transition whose delay is judged. Where that value
# cannot differ from the right one (an enable that falls keeps Q), Q starts at the right
# value and must hold it.
proc ::twindle::char::constraint::stimulus {description pin type edge stateName} {
    set cell [dict get $description name]
    if {![dict exists $description constraints $pin]} {
        error "$cell has no constraints of pin $pin"
    }
    set entry [dict get $description constraints $pin]
    if {![dict exists $entry states $stateName]} {
        error "$cell $pin has no side state '$stateName'"
    }
    if {$edge ni {rise fall}} {
        error "edge '$edge' is not rise or fall"
    }
    set related [dict get $entry related]
    set held [dict get $entry states $stateName]
    set inputs [Inputs $description $related]
    foreach {other level} $held {
        if {$other ni $inputs || $other eq $pin || $level ni {0 1}} {
            error "$cell $pin side state '$stateName' holds '$other' at '$level', not another data input at 0 or 1"
        }
    }
    foreach other $inputs {
        if {$other ne $pin && ![dict exists $held $other]} {
            error "$cell $pin side state '$stateName' leaves $other free"
        }
    }

    set old [expr {$edge eq "rise" ? 0 : 1}]
    set before [dict merge $held [dict create $pin $old]]
    set after [dict merge $held [dict create $pin [expr {!$old}]]]
    if {[early $type]} {
        set right $after
        set wrong $before
    } else {
        set right $before
        set wrong $after
    }

    # old state and verdict
    set forced [Forced $description $before]
    set choice ""
    foreach verdict {transition hold} {
        foreach q {0 1} {
            if {$forced ne "" && $q != $forced} {
                continue
            }
            set good [next_q $description $right $q]
            set bad [next_q $description $wrong $q]
            if {$good == $bad} {
                continue
            }
            if {($verdict eq "transition" && $q == $bad) || ($verdict eq "hold" && $q == $good)} {
                set choice [list $verdict $q $good]
                break
            }
        }
        if {$choice ne ""} {
            break
        }
    }
    if {$choice eq ""} {
        error "$cell $pin $type $edge: side state '$stateName' leaves Q the same on either side of the clock"
    }
    lassign $choice verdict q final
    return [dict create pin $pin related $related output [Output $cell] type $type edge $edge state $stateName \
        load [LoadLevels $description $inputs $before $q] before $before after $after \
        old_q $q final_q $final verdict $verdict]
}

# Data inputs are every input but the clock.
proc ::twindle::char::constraint::Inputs {description related} {
    set inputs {}
    dict for {name attributes} [dict get $description pins] {
        if {[dict get $attributes direction] eq "input" && $name ne $related} {
            lappend inputs $name
        }
    }
    if {$related ni [dict keys [dict get $description pins]]} {
        error "[dict get $description name] has no pin $related"
    }
    return $inputs
}

# Levels at the first clock edge that load Q whatever the register held, chosen as
# close to the levels before the constrained edge as possible, in a fixed order, with
# no clear or preset active. Where a clear or preset holds Q before the constrained
# edge, the clock loads the other value and the clear or preset is asserted later,
# while the clock is high. A clock that toggles while reset is held leaves dfrtp_4
# with a removal some 20 % shorter (347 against 420 to 440 ps at CLK 10 ps and RESET_B
# 500 ps at tt), so that history would be the optimistic one.
proc ::twindle::char::constraint::LoadLevels {description inputs before q} {
    set forced [Forced $description $before]
    set targets [expr {$forced ne "" ? [list [expr {!$forced}] $forced] : [list $q]}]
    set count [llength $inputs]
    set candidates {}
    for {set mask 0} {$mask < (1 << $count)} {incr mask} {
        set levels {}
        set flips 0
        for {set bit 0} {$bit < $count} {incr bit} {
            set name [lindex $inputs $bit]
            set level [dict get $before $name]
            if {$mask & (1 << $bit)} {
                set level [expr {!$level}]
                incr flips
            }
            dict set levels $name $level
        }
        lappend candidates [list $flips $mask $levels]
    }
    set candidates [lsort -integer -index 0 [lsort -integer -index 1 $candidates]]
    foreach target $targets {
        foreach candidate $candidates {
            set levels [lindex $candidate 2]
            if {[Forced $description $levels] ne ""} {
                continue
            }
            if {[next_q $description $levels 0] == $target && [next_q $description $levels 1] == $target} {
                return $levels
            }
        }
    }
    error "[dict get $description name]: no levels of [join $inputs {, }] load Q = [lindex $targets 0]"
}

# SHIPPED TABLES
# The related and constrained transitions of one shipped constraint table, in library
# units, whichever order the template gives its axes, and its values by related and
# then constrained transition. The values only place the first bracket of a search.
proc ::twindle::char::constraint::shipped_table {corner cell pin related type edge} {
    set library [dict get $corner library]
    set kind ${edge}_constraint
    set found {}
    foreach arc [dict get [::twindle::Cell $cell $library] arcs] {
        if {[dict get $arc from] eq $related && [dict get $arc to] eq $pin
            && [dict get $arc timing_type] eq $type && [dict exists $arc tables $kind]} {
            lappend found [dict get $arc tables $kind]
        }
    }
    if {[llength $found] != 1} {
        error "[dict get $corner source]: $cell has [llength $found] $kind tables of $type from $related to $pin, expected one"
    }
    set table [lindex $found 0]
    set axes {}
    foreach name {related_pin_transition constrained_pin_transition} {
        set axis [lsearch -exact [dict get $table variables] $name]
        if {$axis < 0} {
            error "[dict get $corner source]: $cell $pin $type $kind has no $name axis"
        }
        lappend axes $axis
    }
    set relatedIndex [dict get $table index_[expr {[lindex $axes 0] + 1}]]
    set constrainedIndex [dict get $table index_[expr {[lindex $axes 1] + 1}]]
    set values {}
    for {set i 0} {$i < [llength $relatedIndex]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength $constrainedIndex]} {incr j} {
            set position [expr {[lindex $axes 0] == 0 ? [list $i $j] : [list $j $i]}]
            lappend row [lindex [dict get $table values] {*}$position]
        }
        lappend values $row
    }
    return [dict create related $relatedIndex constrained $constrainedIndex values $values]
}

# CHUNKS
# One chunk: a constrained pin, timing_type, edge, side state and related transition,
# over every constrained transition of the shipped table.
proc ::twindle::char::constraint::chunks {cell corner view results} {
    set description [::twindle::char::cells::load $cell]
    if {![dict exists $description constraints]} {
        return {}
    }
    set chunks {}
    dict for {pin entry} [dict get $description constraints] {
        foreach key {related types states} {
            if {![dict exists $entry $key]} {
                error "$cell: constraints of $pin have no $key"
            }
        }
        set edges [expr {[dict exists $entry edges] ? [dict get $entry edges] : {rise fall}}]
        foreach type [dict get $entry types] {
            foreach edge $edges {
                set shipped [shipped_table $corner $cell $pin [dict get $entry related] $type $edge]
                foreach stateName [dict keys [dict get $entry states]] {
                    set stimulus [stimulus $description $pin $type $edge $stateName]
                    for {set index 0} {$index < [llength [dict get $shipped related]]} {incr index} {
                        lappend chunks [Chunk $cell $corner $view $results $stimulus $shipped $index]
                    }
                }
            }
        }
    }
    return $chunks
}

proc ::twindle::char::constraint::result_path {results view cornerName cell stimulus index} {
    return [file join $results $view $cornerName $cell \
        [join [list [dict get $stimulus pin] [dict get $stimulus type] [dict get $stimulus edge] [dict get $stimulus state] r$index] .].tsv]
}

# TIMELINE
# The first clock edge loads the old state. Where that needs other levels, the data
# inputs then move to their levels before the constrained edge once the clock has
# fallen, so that a reset is asserted while the clock is low and the clock does not
# toggle while it is held. Otherwise the constrained edge may start two intrinsic
# delays after the first clock ramp. It may lie anywhere within the long offset on
# either side of the second clock edge, which spans both ramps and two intrinsic
# delays. The second edge also waits four intrinsic delays after the clock falls. The
# high phase after it is sized as the delay bench sizes it. Times in seconds.
proc ::twindle::char::constraint::timeline {ramp dataRamp delay transition intrinsic switching} {
    set high [expr {1.3 * ($ramp / 2.0 + $delay + 2.3 * $transition) + $ramp}]
    set long [expr {$ramp + $dataRamp + 2.0 * $intrinsic}]
    set edge0 [expr {0.1 * $high}]
    set fall0 [expr {$edge0 + $high}]
    if {$switching} {
        set switch [expr {$fall0 + $ramp + 2.0 * $intrinsic}]
        set ready [expr {$switch + $dataRamp + 2.0 * $intrinsic}]
    } else {
        set switch [expr {$edge0 + $ramp + 2.0 * $intrinsic}]
        set ready $switch
    }
    set edge1 [expr {max($ready + $long + ($dataRamp - $ramp) / 2.0, $fall0 + $ramp + 4.0 * $intrinsic)}]
    set middle [expr {$edge1 + $ramp / 2.0}]
    return [dict create ramp $ramp data_ramp $dataRamp long $long high $high edge0 $edge0 fall0 $fall0 \
        switch $switch ready $ready edge1 $edge1 middle $middle stop [expr {$edge1 + $high}] \
        longest [expr {max($edge1, $middle + $long + $dataRamp / 2.0) + $high}]]
}

proc ::twindle::char::constraint::Chunk {cell corner view results stimulus shipped index} {
    variable load
    variable near_least
    variable near_share
    set method ::twindle::char::method
    set header [dict get $corner header]
    set timeScale [dict get $header time_scale]
    set capScale [dict get $header cap_scale]
    set clockPin [dict get $stimulus related]
    set related [lindex [dict get $shipped related] $index]
    set tables [::twindle::char::corner::arc_tables $corner $cell [Output $cell] $clockPin]
    set slews [::twindle::char::corner::transition_index $corner $cell [Output $cell] $clockPin]
    set intrinsic [expr {[::twindle::char::plan::Estimate $tables {cell_rise cell_fall} [lindex $slews 0] [expr {1e-15 / $capScale}] max] * $timeScale}]
    set libraryLoad [expr {$load / $capScale}]
    set ramp [expr {[${method}::full_ramp $related $header rise] * $timeScale}]
    set delay [expr {[::twindle::char::plan::Estimate $tables {cell_rise cell_fall} $related $libraryLoad max] * $timeScale}]
    set slowest [expr {[::twindle::char::plan::Estimate $tables {rise_transition fall_transition} $related $libraryLoad max] * $timeScale}]
    set fastest [expr {[::twindle::char::plan::Estimate $tables {rise_transition fall_transition} $related $libraryLoad min] * $timeScale}]

    # The first bracket tried lies around the shipped value at the first point and, at
    # every later point, around the neighbour's result moved by the change in the
    # shipped table between the two.
    set points {}
    set previousShipped ""
    foreach constrained [dict get $shipped constrained] shippedValue [lindex [dict get $shipped values] $index] {
        set dataRamp [expr {[${method}::full_ramp $constrained $header [dict get $stimulus edge]] * $timeScale}]
        set edge [expr {min($related * $timeScale, $constrained * $timeScale, $fastest)}]
        set step [${method}::step_limit $edge]
        set timeline [timeline $ramp $dataRamp $delay $slowest $intrinsic [Switching $stimulus]]
        ${method}::point_count [dict get $timeline longest] $step
        set shippedValue [expr {$shippedValue * $timeScale}]
        set span [expr {max($near_least, $near_share * abs($shippedValue))}]
        if {$previousShipped eq ""} {
            set center [dict create absolute $shippedValue]
        } else {
            set center [dict create shift [expr {$shippedValue - $previousShipped}]]
        }
        lappend points [dict create related [expr {$related * $timeScale}] constrained [expr {$constrained * $timeScale}] \
            step $step timeline $timeline span $span center $center]
        set previousShipped $shippedValue
    }
    set cornerName [dict get $corner name]
    return [dict create kind constraint cell $cell corner $cornerName view $view stimulus $stimulus \
        load $load points $points index $index result [result_path $results $view $cornerName $cell $stimulus $index] \
        title "related transition [format %.6g $related] ns"]
}

proc ::twindle::char::constraint::Switching {stimulus} {
    return [expr {[dict get $stimulus load] ne [dict get $stimulus before]}]
}

# The one output of a register, whose clock to output arc sizes the timeline.
proc ::twindle::char::constraint::Output {cell} {
    set outputs {}
    dict for {name attributes} [dict get [::twindle::char::cells::load $cell] pins] {
        if {[dict get $attributes direction] eq "output"} {
            lappend outputs $name
        }
    }
    if {[llength $outputs] != 1} {
        error "$cell has [llength $outputs] outputs, a constraint deck needs one"
    }
    return [lindex $outputs 0]
}

# DECK
proc ::twindle::char::constraint::deck {chunk corner build} {
    set number ::twindle::char::decks::number
    set cell [dict get $chunk cell]
    set stimulus [dict get $chunk stimulus]
    set vdd [dict get $corner vdd]
    set netlist [file normalize [::twindle::char::netlists::path [dict get $chunk view] $cell $build]]
    set nodes [::twindle::char::netlists::connections [::twindle::char::netlists::ports $netlist $cell]]
    set pin [dict get $stimulus pin]
    set output [Output $cell]
    set related [dict get $stimulus related]

    # sources of the data inputs
    set level [list 0 "{vdd}"]
    set load [dict get $stimulus load]
    set before [dict get $stimulus before]
    set after [dict get $stimulus after]
    set lines {}
    dict for {name -} $before {
        set first [lindex $level [dict get $load $name]]
        set second [lindex $level [dict get $before $name]]
        set source "V$name [string tolower $name] 0 pwl(0 $first"
        if {[Switching $stimulus]} {
            append source " {switch} $first {switch+data_ramp} $second"
        }
        if {$name eq $pin} {
            set sign [expr {[early [dict get $stimulus type]] ? "-" : "+"}]
            set start "{middle${sign}offset-data_ramp/2}"
            set end "{middle${sign}offset+data_ramp/2}"
            append source " $start $second $end [lindex $level [dict get $after $name]]"
            set constrained $source)
        } else {
            lappend lines $source)
        }
    }
    if {$lines eq ""} {
        set lines [list "* none"]
    }

    # points, then the halving rerun of the fastest
    set points [dict get $chunk points]
    set fastest [::twindle::char::plan::fastest_point $points]
    # Every vector is made before the first transient, in the constant plot, because a
    # vector first made after it belongs to that transient's plot and goes with it.
    set control {}
    foreach name {previous keep_lo keep_hi keep_reference margin stop_time tran_stop lo hi reference sample count pass pass_hi pass_near_lo
            bracketed near_lo near_hi inside width trial resolution check_low check_high} {
        lappend control "let $name = 0"
    }
    set count 0
    foreach point $points {
        if {[dict exists $point confirm]} {
            lassign [Widened [dict get $point confirm]] low high
            lappend control {*}[CheckLines c$count $point $stimulus $corner [dict get $point step] $low $high]
        } else {
            lappend control {*}[PointLines p$count $point $stimulus $corner [expr {$count == $fastest}]]
        }
        incr count
    }
    if {[dict get $chunk kind] eq "constraint"} {
        lappend control {*}[HalvingLines h$fastest [lindex $points $fastest] $stimulus $corner]
    }

    set timeline [dict get [lindex $points 0] timeline]
    return [::twindle::char::decks::fill constraint [dict create \
        CELL $cell PIN $pin TIMING_TYPE [dict get $stimulus type] EDGE [dict get $stimulus edge] \
        RELATED $related STATE [dict get $stimulus state] CORNER [dict get $corner name] VIEW [dict get $chunk view] \
        TITLE [dict get $chunk title] MODELS [::twindle::kit_path models] SECTION [dict get $corner section] \
        NETLIST $netlist TEMP [dict get $corner temp] VDD $vdd LOAD [$number [dict get $chunk load]] \
        RAMP [$number [dict get $timeline ramp]] DATA_RAMP [$number [dict get $timeline data_ramp]] \
        EDGE0 [$number [dict get $timeline edge0]] FALL0 [$number [dict get $timeline fall0]] \
        SWITCH [$number [dict get $timeline switch]] EDGE1 [$number [dict get $timeline edge1]] \
        MIDDLE [$number [dict get $timeline middle]] \
        RELATED_NODE [string tolower $related] CONSTRAINED $constrained INPUTS [join $lines "\n"] \
        CONNECTIONS [join $nodes " "] PIN_NODE [string tolower $output] \
        SAVED "v([string tolower $output]) v([string tolower $related])" POINTS [join $control "\n"]]]
}

# Timeline parameters of one point.
proc ::twindle::char::constraint::TimelineLines {timeline} {
    set number ::twindle::char::decks::number
    set lines {}
    foreach key {ramp data_ramp edge0 fall0 switch edge1 middle} {
        lappend lines "alterparam $key=[$number [dict get $timeline $key]]"
    }
    return $lines
}

# One transient at the offset held in a vector, its measures, its verdict in the vector
# pass, and a line that the results parser reads back. The verdict here only steers the
# bisection. The parser judges every run again from the figures printed.
proc ::twindle::char::constraint::RunLines {label kind offsetVector point step stimulus corner} {
    variable pushout
    variable glitch
    set number ::twindle::char::decks::number
    set timeline [dict get $point timeline]
    set vdd [dict get $corner vdd]
    set settle [expr {$::twindle::char::method::settle_fraction * $vdd}]
    set thresholds [::twindle::char::corner::thresholds [dict get $corner header] $vdd]
    set output "v([string tolower [dict get $stimulus output]])"
    set stop [dict get $timeline stop]
    set edge1 [$number [dict get $timeline edge1]]
    set oldQ [dict get $stimulus old_q]
    set finalQ [dict get $stimulus final_q]
    set rail [list [$number $settle] [$number [expr {$vdd - $settle}]]]
    set before [expr {$oldQ ? "(q_before gt [lindex $rail 1])" : "(q_before lt [lindex $rail 0])"}]
    set end [expr {$finalQ ? "(q_end gt [lindex $rail 1])" : "(q_end lt [lindex $rail 0])"}]

    # A constrained edge after the clock can still move Q once it has passed (a release
    # of RESET_B just after the clock lets the captured value through), so the run
    # lasts one high phase past the end of that edge.
    set sign [expr {[early [dict get $stimulus type]] ? "-" : "+"}]
    set after [$number [expr {[dict get $timeline data_ramp] / 2.0 + [dict get $timeline high]}]]
    set lines [list "alterparam offset = \$&$offsetVector" "reset" \
        "let stop_time = [$number [dict get $timeline middle]] $sign $offsetVector + $after" \
        "if stop_time lt [$number $stop]" "let stop_time = [$number $stop]" "end" "let tran_stop = 1.01 * stop_time" \
        "tran [$number $step] \$&tran_stop 0 [$number $step]" \
        "meas tran q_before find $output at=$edge1" \
        "meas tran q_end find $output at=\$&stop_time"]
    if {[dict get $stimulus verdict] eq "transition"} {
        set direction [expr {$finalQ ? "rise" : "fall"}]
        set threshold [dict get $thresholds out_$direction]
        set clock "v([string tolower [dict get $stimulus related]])"
        if {$kind eq "ref"} {
            lappend lines "meas tran q_delay trig $clock val=[dict get $thresholds in_rise] rise=1 td=$edge1\
                targ $output val=$threshold $direction=1 td=$edge1" \
                "let reference = q_delay" \
                "let sample = [$number [dict get $timeline middle]] + [expr {1.0 + $pushout}] * reference"
        }
        set passed [expr {$finalQ ? "(q_sample gt $threshold)" : "(q_sample lt $threshold)"}]
        lappend lines "meas tran q_sample find $output at=\$&sample" \
            "let pass = $before & $passed & $end" \
            "echo cst $label $kind \$&$offsetVector \$&pass \$&q_before \$&q_sample \$&q_end \$&reference"
    } else {
        set limit [expr {$oldQ ? $vdd * (1.0 - $glitch) : $vdd * $glitch}]
        set extreme [expr {$oldQ ? "min" : "max"}]
        set held [expr {$oldQ ? "(q_extreme gt [$number $limit])" : "(q_extreme lt [$number $limit])"}]
        lappend lines "meas tran q_extreme $extreme $output from=[$number [dict get $timeline ready]] to=\$&stop_time" \
            "let pass = $before & $held & $end" \
            "echo cst $label $kind \$&$offsetVector \$&pass \$&q_before \$&q_extreme \$&q_end 0"
    }
    lappend lines "destroy all"
    return $lines
}

# A bisection of one point. Both ends of the long bracket are run first, the pass end
# as the reference, and the search runs only when exactly the fail end fails. It then
# tries a narrow bracket around its first estimate and falls back on the side of the
# long bracket that the narrow one's ends show. It stops when the bracket is no wider
# than the resolution of the value at its pass end.
proc ::twindle::char::constraint::PointLines {label point stimulus corner keep} {
    variable max_steps
    variable resolution_ps
    variable resolution_pct
    set number ::twindle::char::decks::number
    set timeline [dict get $point timeline]
    set step [dict get $point step]
    set long [dict get $timeline long]
    set lines [list "" "* $label: related [format %.4g [expr {[dict get $point related] * 1e12}]] ps,\
        constrained [format %.4g [expr {[dict get $point constrained] * 1e12}]] ps, step limit [format %.3g [expr {$step * 1e12}]] ps"]
    lappend lines {*}[TimelineLines $timeline]
    lappend lines "let lo = [$number [expr {-$long}]]" "let hi = [$number $long]" "let reference = 0" "let sample = 0" \
        "let count = 0"
    lappend lines {*}[RunLines $label ref hi $point $step $stimulus $corner]
    lappend lines "let pass_hi = pass"
    lappend lines {*}[RunLines $label end lo $point $step $stimulus $corner]
    lappend lines "let bracketed = pass_hi & (not pass)"
    lappend lines "if bracketed"

    # first bracket
    set span [$number [dict get $point span]]
    set center [dict get $point center]
    if {[dict exists $center absolute]} {
        set middle [$number [dict get $center absolute]]
    } else {
        set middle "previous + [$number [dict get $center shift]]"
    }
    lappend lines "let near_lo = $middle - $span" "let near_hi = $middle + $span" \
        "let inside = (near_lo gt lo) & (near_hi lt hi)" "if inside"
    lappend lines {*}[RunLines $label near near_lo $point $step $stimulus $corner]
    lappend lines "let pass_near_lo = pass"
    lappend lines {*}[RunLines $label near near_hi $point $step $stimulus $corner]
    lappend lines "if pass_near_lo" "let hi = near_lo" "else" "if pass" "let lo = near_lo" "let hi = near_hi" \
        "else" "let lo = near_hi" "end" "end" "end"

    # bisection
    set least [$number [expr {$resolution_ps * 1e-12}]]
    set share [expr {$resolution_pct / 100.0}]
    set resolution [list "let resolution = $share * abs(hi)" "if resolution lt $least" "let resolution = $least" "end"]
    lappend lines "let width = hi - lo" {*}$resolution "while (width gt resolution) & (count lt $max_steps)" \
        "let trial = (lo + hi) / 2"
    lappend lines {*}[RunLines $label step trial $point $step $stimulus $corner]
    lappend lines "if pass" "let hi = trial" "else" "let lo = trial" "end" "let count = count + 1" "let width = hi - lo" \
        {*}$resolution "end"
    lappend lines "end" "let previous = hi" "echo cst $label result \$&lo \$&hi \$&count"
    if {$keep} {
        lappend lines "let keep_lo = lo" "let keep_hi = hi" "let keep_reference = reference"
    }
    return $lines
}

# The fastest point again at half its step limit. Its last bracket, widened by one
# resolution on either side, must keep its verdicts, which holds the boundary at half
# the step within the halving tolerance of the one found.
proc ::twindle::char::constraint::HalvingLines {label point stimulus corner} {
    variable resolution_ps
    variable resolution_pct
    set step [expr {[dict get $point step] / 2.0}]
    set least [::twindle::char::decks::number [expr {$resolution_ps * 1e-12}]]
    set lines [list "" "let margin = [expr {$resolution_pct / 100.0}] * abs(keep_hi)" "if margin lt $least" \
        "let margin = $least" "end" "let keep_lo = keep_lo - margin" "let keep_hi = keep_hi + margin"]
    return [list {*}$lines {*}[CheckLines $label $point $stimulus $corner $step keep_lo keep_hi]]
}

# The reference and two offsets, each given as a vector or a number.
proc ::twindle::char::constraint::CheckLines {label point stimulus corner step low high} {
    set number ::twindle::char::decks::number
    set long [dict get $point timeline long]
    set lines [list "" "* $label: related [format %.4g [expr {[dict get $point related] * 1e12}]] ps,\
        constrained [format %.4g [expr {[dict get $point constrained] * 1e12}]] ps, step limit [format %.3g [expr {$step * 1e12}]] ps"]
    lappend lines {*}[TimelineLines [dict get $point timeline]]
    lappend lines "let hi = [$number $long]" "let reference = 0" "let sample = 0"
    foreach {name value} [list low $low high $high] {
        if {[string is double -strict $value]} {
            lappend lines "let check_$name = [$number $value]"
        } else {
            lappend lines "let check_$name = $value"
        }
    }
    lappend lines {*}[RunLines $label ref hi $point $step $stimulus $corner]
    lappend lines {*}[RunLines $label low check_low $point $step $stimulus $corner]
    lappend lines {*}[RunLines $label high check_high $point $step $stimulus $corner]
    return $lines
}

# RESULTS
# Every run of a point is judged again from its printed figures, and the bisection is
# replayed from those verdicts. The ngspice verdict must agree, and any ngspice warning
# or error in a constraint deck but the tolerated ones stops the chunk, because ngspice
# only warns about a PWL whose times do not increase and then simulates another edge.
proc ::twindle::char::constraint::results {chunk corner output} {
    check_messages $output
    set runs [Runs $output]
    set stimulus [dict get $chunk stimulus]
    set points [dict get $chunk points]
    set rows {}
    set number 0
    set previous ""
    foreach point $points {
        set label p$number
        if {[catch {Replay $label $runs $point $stimulus $corner} replayed]} {
            error "point [Where $point]: $replayed"
        }
        lappend rows [dict merge $replayed [dict create related_transition [dict get $point related] \
            constrained_transition [dict get $point constrained] step [dict get $point step]]]
        incr number
    }

    # halving rerun
    set fastest [::twindle::char::plan::fastest_point $points]
    set point [lindex $points $fastest]
    set kept [lindex $rows $fastest]
    if {[catch {Check h$fastest $runs $stimulus $corner $kept} problem]} {
        error "halving rerun of point [Where $point]: $problem"
    }

    set result {}
    foreach row $rows {
        lappend result [dict merge $row [dict create pin [dict get $stimulus pin] timing_type [dict get $stimulus type] \
            edge [dict get $stimulus edge] state [dict get $stimulus state] verdict [dict get $stimulus verdict]]]
    }
    return $result
}

# Any line with a warning or an error stops the chunk, but for the tolerated model
# warnings, whose count is returned.
proc ::twindle::char::constraint::check_messages {output} {
    variable tolerated
    set count 0
    foreach line [split $output "\n"] {
        if {![regexp -nocase {warning|error} $line]} {
            continue
        }
        set known 0
        foreach pattern $tolerated {
            if {[regexp $pattern $line]} {
                set known 1
            }
        }
        if {!$known} {
            error "ngspice: [string trim $line]"
        }
        incr count
    }
    return $count
}

proc ::twindle::char::constraint::Where {point} {
    return "[format %.4g [expr {[dict get $point related] * 1e12}]] ps, [format %.4g [expr {[dict get $point constrained] * 1e12}]] ps"
}

# Printed runs, by label, in the order printed. A line that starts as ours but does not
# parse is an error, as is a figure that is not a plain number.
proc ::twindle::char::constraint::Runs {output} {
    set runs {}
    foreach line [split $output "\n"] {
        if {![regexp {^cst\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields - label kind
        set values [lrange $fields 3 end]
        set expected [expr {$kind eq "result" ? 3 : 6}]
        if {[llength $values] != $expected} {
            error "ngspice line '[string trim $line]' has [llength $values] figures, expected $expected"
        }
        foreach value $values {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "ngspice line '[string trim $line]' holds '$value', which is not a number"
            }
        }
        dict lappend runs $label [list $kind {*}[lmap value $values {expr {double($value)}}]]
    }
    return $runs
}

# VERDICT OF ONE RUN
# A transition passes when Q starts at its old level, has crossed the output threshold
# by the reference delay plus the pushout, and ends at its new level. A held output
# passes when Q starts and ends at its level and never moves past the glitch limit.
proc ::twindle::char::constraint::verdict {stimulus vdd before middle end reference threshold} {
    variable glitch
    set settle [expr {$::twindle::char::method::settle_fraction * $vdd}]
    set oldQ [dict get $stimulus old_q]
    set finalQ [dict get $stimulus final_q]
    set started [expr {$oldQ ? $before > $vdd - $settle : $before < $settle}]
    set ended [expr {$finalQ ? $end > $vdd - $settle : $end < $settle}]
    if {[dict get $stimulus verdict] eq "transition"} {
        if {!($reference > 0)} {
            error "reference delay [format %.4g $reference] s is not positive"
        }
        set crossed [expr {$finalQ ? $middle > $threshold : $middle < $threshold}]
    } else {
        set crossed [expr {$oldQ ? $middle > $vdd * (1.0 - $glitch) : $middle < $vdd * $glitch}]
    }
    return [expr {$started && $crossed && $ended}]
}

proc ::twindle::char::constraint::Judge {run stimulus corner reference} {
    lassign $run kind offset flag before middle end printed
    set vdd [dict get $corner vdd]
    set direction [expr {[dict get $stimulus final_q] ? "rise" : "fall"}]
    set threshold [dict get [::twindle::char::corner::thresholds [dict get $corner header] $vdd] out_$direction]
    set pass [verdict $stimulus $vdd $before $middle $end $reference $threshold]
    if {$pass != ($flag != 0)} {
        error "$kind run at [format %.6g $offset] s: ngspice gave the verdict $flag, the figures give $pass"
    }
    return $pass
}

# BISECTION REPLAY
proc ::twindle::char::constraint::Replay {label runs point stimulus corner} {
    if {![dict exists $runs $label]} {
        error "no runs printed"
    }
    set list [dict get $runs $label]
    set long [dict get $point timeline long]
    set transition [expr {[dict get $stimulus verdict] eq "transition"}]

    # ends of the long bracket
    lassign [lindex $list 0] kind offset - - - - reference
    if {$kind ne "ref" || ![Same $offset $long]} {
        error "the first run is not the reference at the long offset"
    }
    if {!$transition} {
        set reference 0.0
    }
    set passEnd [Judge [lindex $list 0] $stimulus $corner $reference]
    lassign [lindex $list 1] kind offset
    if {$kind ne "end" || ![Same $offset [expr {-$long}]]} {
        error "the second run is not the fail end at the long offset"
    }
    set failEnd [Judge [lindex $list 1] $stimulus $corner $reference]
    if {$passEnd && $failEnd} {
        error "neither end of the bracket of [format %.4g $long] s fails"
    }
    if {!$passEnd && !$failEnd} {
        error "both ends of the bracket of [format %.4g $long] s fail"
    }
    if {!$passEnd && $failEnd} {
        error "the bracket of [format %.4g $long] s fails at its pass end and passes at its fail end"
    }
    set lo [expr {-$long}]
    set hi $long
    set rest [lrange $list 2 end]

    # first bracket
    if {[lindex $rest 0 0] eq "near"} {
        if {[llength $rest] < 2 || [lindex $rest 1 0] ne "near"} {
            error "a first bracket with one end"
        }
        set nearLo [lindex $rest 0 1]
        set nearHi [lindex $rest 1 1]
        if {!($nearLo > $lo && $nearHi < $hi && $nearLo < $nearHi)} {
            error "first bracket [format %.6g $nearLo] to [format %.6g $nearHi] s lies outside the long one"
        }
        set passLo [Judge [lindex $rest 0] $stimulus $corner $reference]
        set passHi [Judge [lindex $rest 1] $stimulus $corner $reference]
        if {$passLo} {
            set hi $nearLo
        } elseif {$passHi} {
            set lo $nearLo
            set hi $nearHi
        } else {
            set lo $nearHi
        }
        set rest [lrange $rest 2 end]
    }

    # steps
    set steps 0
    foreach run $rest {
        lassign $run kind offset
        if {$kind eq "result"} {
            break
        }
        if {$kind ne "step"} {
            error "a $kind run in the middle of the bisection"
        }
        if {!($offset > $lo && $offset < $hi)} {
            error "step at [format %.6g $offset] s lies outside the bracket [format %.6g $lo] to [format %.6g $hi] s"
        }
        if {[Judge $run $stimulus $corner $reference]} {
            set hi $offset
        } else {
            set lo $offset
        }
        incr steps
    }
    set last [lindex $list end]
    if {[lindex $last 0] ne "result"} {
        error "no result printed"
    }
    lassign $last - printedLo printedHi count
    if {![Same $printedLo $lo] || ![Same $printedHi $hi] || $count != $steps} {
        error "printed result [format %.6g $printedLo] to [format %.6g $printedHi] s after $count steps,\
            replayed [format %.6g $lo] to [format %.6g $hi] s after $steps"
    }
    set resolution [resolution $hi]
    if {$hi - $lo > $resolution * 1.001} {
        error "last bracket [format %.4g [expr {$hi - $lo}]] s is wider than [format %.4g $resolution] s after $steps steps"
    }
    return [dict create constraint $hi bracket_low $lo reference_delay [expr {$transition ? $reference : "-"}] \
        steps [expr {[llength $list] - 1}]]
}

proc ::twindle::char::constraint::resolution {value} {
    variable resolution_ps
    variable resolution_pct
    return [expr {max($resolution_ps * 1e-12, $resolution_pct / 100.0 * abs($value))}]
}

# The ends of a bracket moved out by the resolution of its pass end.
proc ::twindle::char::constraint::Widened {kept} {
    set high [dict get $kept constraint]
    set margin [resolution $high]
    return [list [expr {[dict get $kept bracket_low] - $margin}] [expr {$high + $margin}]]
}

# Two printed offsets name the same time to the six digits that ngspice prints.
proc ::twindle::char::constraint::Same {first second} {
    return [expr {abs($first - $second) <= 1e-5 * max(abs($first), abs($second)) + 1e-18}]
}

# A reference and the two ends of a known bracket, run again. The reference delay must
# agree within the halving tolerance, the fail end must fail and the pass end pass.
# The reference delay of the new runs is returned.
proc ::twindle::char::constraint::Check {label runs stimulus corner kept} {
    if {![dict exists $runs $label] || [llength [dict get $runs $label]] != 3} {
        error "three runs expected"
    }
    lassign [dict get $runs $label] ref low high
    set transition [expr {[dict get $stimulus verdict] eq "transition"}]
    set reference [expr {$transition ? [lindex $ref 6] : 0.0}]
    if {$transition} {
        ::twindle::char::method::check_halving "reference delay" [dict get $kept reference_delay] $reference
    }
    if {![Judge $ref $stimulus $corner $reference]} {
        error "the reference fails"
    }
    lassign [Widened $kept] expectedLow expectedHigh
    if {![Same [lindex $low 1] $expectedLow] || ![Same [lindex $high 1] $expectedHigh]} {
        error "the ends run are not those of the last bracket widened by its resolution"
    }
    if {[Judge $low $stimulus $corner $reference]} {
        error "the fail end at [format %.6g [lindex $low 1]] s passes"
    }
    if {![Judge $high $stimulus $corner $reference]} {
        error "the pass end at [format %.6g [lindex $high 1]] s fails"
    }
    return [expr {$transition ? $reference : "-"}]
}

# FINISHED CHUNK
proc ::twindle::char::constraint::finish {chunk corner stamp output status} {
    variable columns
    ::twindle::char::results::check_run $output $status
    set rows [results $chunk $corner $output]
    ::twindle::char::rows::write [dict get $chunk result] $columns $rows $stamp
}

# STAMP
# The stamp of a constraint chunk also names the simulator, because a committed result
# outlives the run that made it.
proc ::twindle::char::constraint::stamp {chunk corner build {deck ""}} {
    variable simulator
    if {$deck eq ""} {
        set deck [deck $chunk $corner $build]
    }
    if {![info exists simulator]} {
        if {[catch {exec ngspice -v 2>@1} version] || ![regexp {ngspice-[0-9A-Za-z.+-]+} $version name]} {
            error "no ngspice version: $version"
        }
        set simulator [string tolower [md5::md5 -hex $name]]
    }
    return [dict merge [::twindle::char::stamp::make $deck $build [::twindle::char::decks::inputs $chunk $build]] \
        [dict create simulator $simulator]]
}

# COMMITTED RESULTS
# The result files of a cell at one corner, each checked against the deck and inputs
# that would make it now. A folder that does not exist means that the corner has no
# constraints. A folder that exists must hold every planned chunk under its present
# stamp and nothing else, so that a changed method, netlist or description cannot
# leave stale tables in a library.
proc ::twindle::char::constraint::committed {cell corner view build {results ""} {required 0}} {
    variable root
    variable columns
    if {$results eq ""} {
        set results $root
    }
    set folder [file join $results $view [dict get $corner name] $cell]
    set chunks [chunks $cell $corner $view $results]
    if {![file isdirectory $folder]} {
        if {$required && $chunks ne ""} {
            error "$folder: missing, and [dict get $corner name] must carry the constraints of $cell"
        }
        return [dict create present 0 rows {}]
    }
    if {$chunks eq ""} {
        error "$folder: constraint results of a cell that describes no constraints"
    }
    set planned {}
    set rows {}
    foreach chunk $chunks {
        set path [dict get $chunk result]
        dict set planned [file tail $path] 1
        set reason [::twindle::char::stamp::stale $path [stamp $chunk $corner $build]]
        if {$reason eq "not run"} {
            error "$path: missing"
        }
        if {$reason ne ""} {
            error "$path: stale, $reason"
        }
        set chunkRows [::twindle::char::rows::read $path]
        foreach column $columns {
            if {![dict exists [lindex $chunkRows 0] $column]} {
                error "$path: no column $column"
            }
        }
        set stimulus [dict get $chunk stimulus]
        set number 0
        foreach row $chunkRows point [dict get $chunk points] {
            incr number
            if {$row eq "" || $point eq ""} {
                error "$path: [llength $chunkRows] rows for [llength [dict get $chunk points]] points"
            }
            foreach key {pin timing_type edge state} name {pin type edge state} {
                if {[dict get $row $key] ne [dict get $stimulus $name]} {
                    error "$path: row $number has $key '[dict get $row $key]', not [dict get $stimulus $name]"
                }
            }
            foreach key {related_transition constrained_transition constraint bracket_low} {
                dict set row $key [::twindle::char::writer::checked [dict get $row $key] "$path: row $number, $key"]
            }
            foreach key {related constrained} {
                if {![Same [dict get $row ${key}_transition] [dict get $point $key]]} {
                    error "$path: row $number is at a $key transition of [format %.6g [dict get $row ${key}_transition]] s,\
                        not [format %.6g [dict get $point $key]] s"
                }
            }
            if {!([dict get $row constraint] > [dict get $row bracket_low])
                || [dict get $row constraint] - [dict get $row bracket_low] > 1.001 * [resolution [dict get $row constraint]]} {
                error "$path: row $number has the bracket [dict get $row bracket_low] to [dict get $row constraint] s, not one of the resolution"
            }
            lappend rows $row
        }
    }
    foreach path [glob -nocomplain -directory $folder *] {
        if {![dict exists $planned [file tail $path]]} {
            error "$path: not a planned chunk"
        }
    }
    return [dict create present 1 rows $rows]
}

# TABLES
# Pin, timing_type and edge to their axes (seconds) and, at every point, the largest
# value over the side states and its state. Both are the safe side of a check. Every
# state must cover the whole grid exactly once.
proc ::twindle::char::constraint::tables {cell rows} {
    set groups {}
    foreach row $rows {
        dict lappend groups [list [dict get $row pin] [dict get $row timing_type] [dict get $row edge]] $row
    }
    set result {}
    dict for {key groupRows} $groups {
        set relatedIndex [lsort -real -unique [lmap row $groupRows {dict get $row related_transition}]]
        set constrainedIndex [lsort -real -unique [lmap row $groupRows {dict get $row constrained_transition}]]
        set states [lsort -unique [lmap row $groupRows {dict get $row state}]]
        set seen {}
        foreach row $groupRows {
            set point [list [dict get $row state] [dict get $row related_transition] [dict get $row constrained_transition]]
            if {[dict exists $seen $point]} {
                error "$cell [join $key { }]: state [lindex $point 0] has two rows at [lrange $point 1 2] s"
            }
            dict set seen $point [dict get $row constraint]
        }
        set values {}
        set winners {}
        foreach related $relatedIndex {
            set valueRow {}
            set stateRow {}
            foreach constrained $constrainedIndex {
                set best ""
                foreach state $states {
                    if {![dict exists $seen [list $state $related $constrained]]} {
                        error "$cell [join $key { }]: state $state has no row at $related s, $constrained s"
                    }
                    set value [dict get $seen [list $state $related $constrained]]
                    if {$best eq "" || $value > [lindex $best 0]} {
                        set best [list $value $state]
                    }
                }
                lappend valueRow [lindex $best 0]
                lappend stateRow [lindex $best 1]
            }
            lappend values $valueRow
            lappend winners $stateRow
        }
        dict set result $key [dict create related $relatedIndex constrained $constrainedIndex values $values states $winners]
    }
    return $result
}

# CONFIRMATION
# The committed bracket of every point of the tables given ({pin timing_type edge state}
# each), run again with the reference. One chunk holds a whole table, so that the model
# library is read once for it.
proc ::twindle::char::constraint::confirm_chunks {cell corner view build tables {results ""}} {
    variable root
    if {$results eq ""} {
        set results $root
    }
    set committed [committed $cell $corner $view $build $results]
    if {![dict get $committed present]} {
        error "$cell has no committed constraints at [dict get $corner name]"
    }
    set byPoint {}
    foreach row [dict get $committed rows] {
        dict set byPoint [list [dict get $row pin] [dict get $row timing_type] [dict get $row edge] [dict get $row state] \
            [format %.6e [dict get $row related_transition]] [format %.6e [dict get $row constrained_transition]]] $row
    }
    set result {}
    foreach table $tables {
        lassign $table pin type edge state
        set points {}
        set stimulus ""
        foreach chunk [chunks $cell $corner $view $results] {
            set own [dict get $chunk stimulus]
            if {[list [dict get $own pin] [dict get $own type] [dict get $own edge] [dict get $own state]] ne $table} {
                continue
            }
            set stimulus $own
            foreach point [dict get $chunk points] {
                set key [list {*}$table [format %.6e [dict get $point related]] [format %.6e [dict get $point constrained]]]
                if {![dict exists $byPoint $key]} {
                    error "$cell [join $table { }]: no committed row at [Where $point]"
                }
                lappend points [dict merge $point [dict create confirm [dict get $byPoint $key]]]
            }
        }
        if {$stimulus eq ""} {
            error "$cell has no constraint table [join $table { }]"
        }
        lappend result [dict create kind confirm cell $cell corner [dict get $corner name] view $view stimulus $stimulus \
            load [dict get [lindex [chunks $cell $corner $view $results] 0] load] points $points \
            result [file join $build char $view [dict get $corner name] $cell confirm [join $table .].tsv] \
            title "committed brackets run again"]
    }
    return $result
}

proc ::twindle::char::constraint::confirm_finish {chunk corner output status} {
    ::twindle::char::results::check_run $output $status
    check_messages $output
    set runs [Runs $output]
    set stimulus [dict get $chunk stimulus]
    set rows {}
    set number 0
    foreach point [dict get $chunk points] {
        set kept [dict get $point confirm]
        if {[catch {Check c$number $runs $stimulus $corner $kept} reference]} {
            error "point [Where $point]: $reference"
        }
        lappend rows [dict create related_transition [dict get $point related] constrained_transition [dict get $point constrained] \
            bracket_low [dict get $kept bracket_low] constraint [dict get $kept constraint] \
            committed_delay [dict get $kept reference_delay] reference_delay $reference]
        incr number
    }
    ::twindle::char::rows::write [dict get $chunk result] \
        {related_transition constrained_transition bracket_low constraint committed_delay reference_delay} $rows
    return $rows
}
