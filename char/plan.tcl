namespace eval ::twindle::char::plan {
    variable inner_interval 2    ;# of either axis, between the third and fourth index values
}

# CHUNKS OF A CELL
# The grid run takes every input-transition index, the points off the grid and the pin
# capacitance. The users' run takes one chunk of users' points per side state.
proc ::twindle::char::plan::chunks {points cell corner view build} {
    if {$points ni {grid users}} {
        error "unknown points '$points', expected grid or users"
    }
    set description [::twindle::char::cells::load $cell]
    set chunks {}
    dict for {arcName arc} [dict get $description arcs] {
        set count [llength [::twindle::char::corner::transition_index $corner $cell [dict get $arc pin] [dict get $arc related]]]
        foreach stateName [dict keys [dict get $arc states]] {
            if {$points eq "users"} {
                lappend chunks [users $cell $corner $view $arcName $stateName $build]
                continue
            }
            for {set index 0} {$index < $count} {incr index} {
                lappend chunks [register $cell $corner $view $arcName $stateName $index $build]
            }
            lappend chunks [unseen $cell $corner $view $arcName $stateName $build]
        }
    }
    if {$points eq "grid"} {
        lappend chunks [capacitance $cell $corner $view $build]
    }
    return $chunks
}

# Assembled result files of a cell, each with the pattern of the chunk results it gathers.
proc ::twindle::char::plan::assembled {points cell cornerName view build} {
    set folder [file join $build char $view $cornerName]
    switch -- $points {
        grid  {return [list [file join $folder $cell.tsv] {*.s[0-9]*.tsv} [file join $folder $cell.unseen.tsv] *.unseen.tsv]}
        users {return [list [file join $folder $cell.users.tsv] *.users.tsv]}
    }
    error "unknown points '$points', expected grid or users"
}

# REGISTER CHUNKS
# One chunk: a cell, corner, view, arc, side state and input transition, over every load.
proc ::twindle::char::plan::register {cell corner view arcName stateName index build} {
    set context [ArcContext $cell $corner $arcName]
    set timeScale [dict get $corner header time_scale]
    set slew [expr {[lindex [dict get $context slews] $index] * $timeScale}]
    set pairs {}
    foreach load [::twindle::char::grid::loads] {
        lappend pairs $slew $load
    }
    set result [file join $build char $view [dict get $corner name] $cell "$arcName.$stateName.s$index.tsv"]
    return [Points $context $cell $corner $view $arcName $stateName $pairs $result \
        "input transition [format %.6g [lindex [dict get $context slews] $index]] ns"]
}

# UNSEEN POINTS
# Points between the grid lines, which the tables never saw: the middle of an inner
# interval on both axes, and of the last interval on either axis and on both.
proc ::twindle::char::plan::unseen_pairs {slews loads} {
    variable inner_interval
    set pairs {}
    foreach {slewInterval loadInterval} [list $inner_interval $inner_interval end 1 1 end end end] {
        foreach {axis interval name} [list $slews $slewInterval slew $loads $loadInterval load] {
            if {$interval eq "end"} {
                set interval [expr {[llength $axis] - 2}]
            }
            set $name [expr {([lindex $axis $interval] + [lindex $axis [expr {$interval + 1}]]) / 2.0}]
        }
        lappend pairs $slew $load
    }
    return $pairs
}

proc ::twindle::char::plan::unseen {cell corner view arcName stateName build} {
    return [Direct unseen "points off the grid" $cell $corner $view $arcName $stateName $build]
}

# A chunk of direct runs of one kind, whose pairs come from the proc KIND_pairs.
proc ::twindle::char::plan::Direct {kind title cell corner view arcName stateName build} {
    set context [ArcContext $cell $corner $arcName]
    set timeScale [dict get $corner header time_scale]
    set slews [lmap slew [dict get $context slews] {expr {$slew * $timeScale}}]
    set result [file join $build char $view [dict get $corner name] $cell "$arcName.$stateName.$kind.tsv"]
    return [Points $context $cell $corner $view $arcName $stateName \
        [${kind}_pairs $slews [::twindle::char::grid::loads]] $result $title]
}

# USERS' POINTS
# Every load of the sweep at the first and last input-transition index and at the
# middle of the inner interval that the points off the grid use.
proc ::twindle::char::plan::users_pairs {slews loads} {
    variable inner_interval
    set need [expr {$inner_interval + 2}]
    if {[llength $slews] < $need} {
        error "an input-transition index of [llength $slews] values has no interval between its values [expr {$inner_interval + 1}] and $need"
    }
    set middle [expr {([lindex $slews $inner_interval] + [lindex $slews [expr {$inner_interval + 1}]]) / 2.0}]
    set pairs {}
    foreach slew [list [lindex $slews 0] $middle [lindex $slews end]] {
        foreach load $loads {
            lappend pairs $slew $load
        }
    }
    return $pairs
}

proc ::twindle::char::plan::users {cell corner view arcName stateName build} {
    return [Direct users "users' points" $cell $corner $view $arcName $stateName $build]
}

proc ::twindle::char::plan::ArcContext {cell corner arcName} {
    set arc [dict get [::twindle::char::cells::load $cell] arcs $arcName]
    set pin [dict get $arc pin]
    set related [dict get $arc related]
    return [dict create arc $arc \
        tables [::twindle::char::corner::arc_tables $corner $cell $pin $related [::twindle::char::cells::table_kinds $arc]] \
        slews [::twindle::char::corner::transition_index $corner $cell $pin $related]]
}

# STIMULUS
# Timeline and step limit of every point, sized from the shipped tables as a first
# estimate. The settle check rejects any point whose estimate proved too short.
proc ::twindle::char::plan::Points {context cell corner view arcName stateName pairs result title} {
    set method ::twindle::char::method
    set header [dict get $corner header]
    set timeScale [dict get $header time_scale]
    set capScale [dict get $header cap_scale]
    set tables [dict get $context tables]
    set slews [dict get $context slews]
    set kinds [dict keys $tables]
    set delays [lsearch -all -inline -glob $kinds cell_*]
    set transitions [lsearch -all -inline -glob $kinds *_transition]
    set dataRamp [expr {[${method}::full_ramp [lindex $slews 0] $header rise] * $timeScale}]
    set intrinsic [Estimate $tables $delays [lindex $slews 0] [expr {1e-15 / $capScale}] max]
    set intrinsic [expr {$intrinsic * $timeScale}]

    # The clock of a clear deck loads a one at the first input transition, and the
    # shipped clock arc of the same output sizes its phases.
    set deck [dict get $context arc deck]
    if {$deck eq "clear"} {
        set clock [dict get [::twindle::char::cells::side_state [dict get $context arc] $stateName] clock]
        set clockTables [::twindle::char::corner::arc_tables $corner $cell [dict get $context arc pin] $clock]
        set intrinsic [expr {[Estimate $clockTables {cell_rise cell_fall} [lindex $slews 0] [expr {1e-15 / $capScale}] max] * $timeScale}]
    }

    set points {}
    foreach {slew load} $pairs {
        set librarySlew [expr {$slew / $timeScale}]
        set libraryLoad [expr {$load / $capScale}]
        set ramp [expr {[${method}::full_ramp $librarySlew $header rise] * $timeScale}]
        set delay [expr {[Estimate $tables $delays $librarySlew $libraryLoad max] * $timeScale}]
        set slowest [expr {[Estimate $tables $transitions $librarySlew $libraryLoad max] * $timeScale}]
        set fastest [expr {[Estimate $tables $transitions $librarySlew $libraryLoad min] * $timeScale}]
        set edge [expr {min($librarySlew * $timeScale, $fastest)}]
        set step [${method}::step_limit $edge]
        switch -- $deck {
            clk_to_q {set timeline [${method}::register_timeline $ramp $dataRamp $delay $slowest $intrinsic]}
            follow   {set timeline [${method}::follow_timeline $ramp $delay $slowest]}
            combinational {set timeline [${method}::follow_timeline $ramp $delay $slowest {edge0 edge1 edge2}]}
            clear {
                set clockSlew [lindex $slews 0]
                set clockDelay [expr {[Estimate $clockTables cell_rise $clockSlew $libraryLoad max] * $timeScale}]
                set clockTransition [expr {[Estimate $clockTables rise_transition $clockSlew $libraryLoad max] * $timeScale}]
                set timeline [${method}::clear_timeline $ramp $dataRamp $delay $slowest $clockDelay $clockTransition $intrinsic]
            }
            default  {error "$cell $arcName: unknown deck '$deck'"}
        }
        ${method}::point_count [dict get $timeline stop] $step
        lappend points [dict create slew $slew load $load ramp $ramp step $step timeline $timeline]
    }
    return [dict create kind register cell $cell corner [dict get $corner name] view $view arc $arcName \
        state $stateName title $title data_ramp $dataRamp points $points result $result]
}

proc ::twindle::char::plan::Estimate {tables kinds slew load pick} {
    set values {}
    foreach kind $kinds {
        lappend values [::twindle::lookup [dict get $tables $kind] $slew $load]
    }
    return [tcl::mathfunc::$pick {*}$values]
}

# PIN CAPACITANCE
proc ::twindle::char::plan::capacitance {cell corner view build} {
    set description [::twindle::char::cells::load $cell]
    set header [dict get $corner header]
    set timeScale [dict get $header time_scale]
    set arc [lindex [dict values [dict get $description arcs]] 0]
    set pin [dict get $arc pin]
    set related [dict get $arc related]
    set slews [::twindle::char::corner::transition_index $corner $cell $pin $related]
    set tables [::twindle::char::corner::arc_tables $corner $cell $pin $related]
    set index [expr {[llength $slews] / 2}]
    set slew [lindex $slews $index]
    set ramp [expr {[::twindle::char::method::full_ramp $slew $header rise] * $timeScale}]
    set intrinsic [expr {[Estimate $tables {cell_rise cell_fall} $slew [expr {1e-15 / [dict get $header cap_scale]}] max] * $timeScale}]

    # Each edge is followed by ten intrinsic delays of the cell before the charge is
    # summed up, so that the current of the internal nodes it switches has died away.
    set window [expr {$ramp + 10.0 * $intrinsic}]
    set step [::twindle::char::method::step_limit [expr {$slew * $timeScale}]]
    set points {}
    foreach pin [dict keys [dict get $description capacitance]] {
        lappend points [dict create pin $pin levels [dict get $description capacitance $pin] \
            rise $window fall [expr {2 * $window}] stop [expr {3 * $window}] step $step]
    }
    return [dict create kind capacitance cell $cell corner [dict get $corner name] view $view \
        slew [expr {$slew * $timeScale}] index $index ramp $ramp points $points \
        result [file join $build char $view [dict get $corner name] $cell capacitance.tsv]]
}

# COST AND ORDER
proc ::twindle::char::plan::fastest_point {points} {
    foreach point $points {
        if {![string is double -strict [dict get $point step]] || !([dict get $point step] > 0)} {
            error "step limit '[dict get $point step]' is not a positive number"
        }
    }
    set best 0
    for {set number 1} {$number < [llength $points]} {incr number} {
        if {[dict get [lindex $points $number] step] < [dict get [lindex $points $best] step]} {
            set best $number
        }
    }
    return $best
}

proc ::twindle::char::plan::cost {chunk} {
    set total 0
    foreach point [dict get $chunk points] {
        if {[dict exists $point timeline]} {
            set stop [dict get $point timeline stop]
        } else {
            set stop [dict get $point stop]
        }
        set total [expr {$total + $stop / [dict get $point step]}]
    }
    return $total
}
