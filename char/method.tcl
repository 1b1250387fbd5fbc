namespace eval ::twindle::char::method {
    variable settle_fraction 0.02      ;# of the supply
    variable halving_pct 0.5
    variable halving_ps 0.2
    variable step_divisor 20.0
    variable fast_edge_ps 30.0
    variable fast_step_ps 2.0
    variable max_points 2000000        ;# time points a single transient may need
}

# RAMP
# Full 0 to 100 % time of a linear ramp whose thresholds span the index value.
proc ::twindle::char::method::full_ramp {index header edge} {
    set lower [dict get $header slew_lower_threshold_pct_$edge]
    set upper [dict get $header slew_upper_threshold_pct_$edge]
    set derate [dict get $header slew_derate_from_library]
    if {$index <= 0} {
        error "input transition $index is not positive"
    }
    return [expr {$index * $derate * 100.0 / ($upper - $lower)}]
}

# STEP RULE
proc ::twindle::char::method::step_limit {fastest_edge} {
    variable step_divisor
    variable fast_edge_ps
    variable fast_step_ps
    if {!($fastest_edge > 0)} {
        error "fastest edge $fastest_edge is not positive"
    }
    set step [expr {$fastest_edge / $step_divisor}]
    if {$fastest_edge < $fast_edge_ps * 1e-12 && $step > $fast_step_ps * 1e-12} {
        set step [expr {$fast_step_ps * 1e-12}]
    }
    return $step
}

# TIMELINE
# Edge 0 loads a one, edge 1 a zero (Q falls) and edge 2 a one (Q rises). Times in seconds.
#
# The high phase runs from the start of the clock ramp through its 50 % point, the
# estimated delay and 2.3 estimated transitions, which take an exponential edge from
# its 50 % point to within 2 % of the rail, the settle limit. The sum is taken 1.3
# times to leave room for a netlist up to 30 % slower than the shipped tables, and the
# settle check rejects any point where that is not enough. One more ramp lets the
# clock's rising edge finish well before it falls. The low phase holds the falling
# clock ramp, the data ramp placed in its middle, and four intrinsic delays for the
# data to pass the master latch before the next rising edge. The first edge waits a
# tenth of the high phase for the operating point to settle.
proc ::twindle::char::method::register_timeline {ramp data_ramp delay transition intrinsic} {
    set high [expr {1.3 * ($ramp / 2.0 + $delay + 2.3 * $transition) + $ramp}]
    set low [expr {2.0 * $ramp + $data_ramp + 4.0 * $intrinsic}]
    set start [expr {0.1 * $high}]
    set period [expr {$high + $low}]
    set timeline [dict create ramp $ramp data_ramp $data_ramp high $high low $low]
    foreach edge {0 1 2} {
        set rise [expr {$start + $edge * $period}]
        dict set timeline rise$edge $rise
        dict set timeline fall$edge [expr {$rise + $high}]
        dict set timeline data$edge [expr {$rise + $high + ($low + $ramp - $data_ramp) / 2.0}]
    }
    dict set timeline stop [dict get $timeline fall2]
    dict set timeline fall_open [dict get $timeline rise1]
    dict set timeline fall_close [dict get $timeline fall1]
    dict set timeline rise_open [dict get $timeline rise2]
    dict set timeline rise_close [dict get $timeline stop]
    return $timeline
}

# A positive-unate input rises once to set the output high, falls (output falls) and
# rises again (output rises). Each phase is sized as the register's high phase. The
# three input edges take the names given, so that a negative-unate input, which falls,
# rises and falls at the same times, can name them after neither direction.
proc ::twindle::char::method::follow_timeline {ramp delay transition {names {rise0 fall1 rise2}}} {
    if {[llength $names] != 3} {
        error "a follow timeline has three edges, not the names '$names'"
    }
    lassign $names first second third
    set settle [expr {1.3 * ($ramp / 2.0 + $delay + 2.3 * $transition) + $ramp}]
    set start [expr {0.1 * $settle}]
    set timeline [dict create ramp $ramp high $settle $first $start]
    dict set timeline $second [expr {$start + $settle}]
    dict set timeline $third [expr {$start + 2 * $settle}]
    dict set timeline stop [expr {$start + 3 * $settle}]
    dict set timeline fall_open [dict get $timeline $second]
    dict set timeline fall_close [dict get $timeline $third]
    dict set timeline rise_open [dict get $timeline $third]
    dict set timeline rise_close [dict get $timeline stop]
    return $timeline
}

# The clock loads a one, the clear input falls (Q falls) and rises, the clock loads a
# one again, and the second fall of the clear input is measured. The clock is low
# while the clear input moves. Its high phase is sized as the register's from the
# clock arc's estimates, and the low phase of the clear input the same way from the
# clear arc's. Four intrinsic delays follow each falling clock, for the latches to
# settle, and each release, to leave the recovery time before the clock rises.
proc ::twindle::char::method::clear_timeline {ramp clock_ramp delay transition clock_delay clock_transition intrinsic} {
    set high [expr {1.3 * ($clock_ramp / 2.0 + $clock_delay + 2.3 * $clock_transition) + $clock_ramp}]
    set low [expr {1.3 * ($ramp / 2.0 + $delay + 2.3 * $transition) + $ramp}]
    set quiet [expr {4.0 * $intrinsic}]
    set timeline [dict create ramp $ramp clock_ramp $clock_ramp high $high low $low]
    set time [expr {0.1 * $high}]
    foreach {key length} [list rise0 $high fall0 [expr {$clock_ramp + $quiet}] clear0 $low \
            release0 [expr {$ramp + $quiet}] rise1 $high fall1 [expr {$clock_ramp + $quiet}] clear1 $low] {
        dict set timeline $key $time
        set time [expr {$time + $length}]
    }
    dict set timeline stop $time
    dict set timeline cleared [dict get $timeline release0]
    dict set timeline fall_open [dict get $timeline clear1]
    dict set timeline fall_close $time
    return $timeline
}

proc ::twindle::char::method::point_count {stop step} {
    variable max_points
    set count [expr {int(ceil($stop / $step))}]
    if {$count > $max_points} {
        error "a transient of [format %.3g $stop] s at a step of [format %.3g $step] s needs $count points, more than $max_points"
    }
    return $count
}

# MEASURE PARSER
# ngspice output to a dict of name -> {value targ trig}. A failed or garbled
# measure is kept as {error text} so that the point can name it.
proc ::twindle::char::method::parse_measures {output} {
    set result {}
    foreach line [split $output "\n"] {
        if {[regexp {^\s*meas\s+\S+\s+(\S+)\s.*failed!?\s*$} $line -> name]} {
            dict set result [string tolower $name] [list error "failed"]
            continue
        }
        if {[regexp {^\s*Error: measure\s+(\S+)\s+(.*)$} $line -> name text]} {
            set name [string tolower $name]
            if {![dict exists $result $name]} {
                dict set result $name [list error [string trim $text]]
            }
            continue
        }
        if {![regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)(.*)$} $line -> name value rest]} {
            continue
        }
        set name [string tolower $name]
        if {![string is double -strict $value]} {
            dict set result $name [list error "garbled value '$value'"]
            continue
        }
        set entry [dict create value [expr {double($value)}]]
        foreach key {targ trig} {
            if {[regexp "$key=\\s*(\\S+)" $rest -> time]} {
                if {![string is double -strict $time]} {
                    dict set result $name [list error "garbled $key '$time'"]
                    set entry ""
                    break
                }
                dict set entry $key [expr {double($time)}]
            }
        }
        if {$entry ne ""} {
            dict set result $name $entry
        }
    }
    return $result
}

proc ::twindle::char::method::measure {measures name} {
    set name [string tolower $name]
    if {![dict exists $measures $name]} {
        error "measure $name missing"
    }
    set entry [dict get $measures $name]
    if {[dict exists $entry error]} {
        error "measure $name [dict get $entry error]"
    }
    return $entry
}

# WINDOW AND SETTLE CHECKS
proc ::twindle::char::method::check_window {name entry open close} {
    foreach key {trig targ} {
        if {[dict exists $entry $key]} {
            set time [dict get $entry $key]
            if {![string is double -strict $time]} {
                error "measure $name: $key '$time' is not a number"
            }
            if {$time < $open || $time >= $close} {
                error "measure $name: $key at [format %.4g $time] s is outside its window [format %.4g $open] to [format %.4g $close] s"
            }
        }
    }
}

proc ::twindle::char::method::check_settled {name value rail supply} {
    variable settle_fraction
    set limit [expr {$settle_fraction * $supply}]
    if {abs($value - $rail) > $limit} {
        error "$name: output at [format %.4g $value] V has not settled within [expr {$settle_fraction * 100}] % of the [format %.4g $rail] V rail"
    }
}

# HALVING CHECK
# Two results of one point, at a step limit and at half of it (seconds).
proc ::twindle::char::method::check_halving {name first second} {
    variable halving_pct
    variable halving_ps
    set allowed [expr {max($halving_pct / 100.0 * max(abs($first), abs($second)), $halving_ps * 1e-12)}]
    if {abs($first - $second) > $allowed} {
        error "$name changes from [format %.5g $first] to [format %.5g $second] s at half the step limit"
    }
}

# SIDE STATES
# The slowest state at each point. Rows are dicts with state and the values named.
proc ::twindle::char::method::slowest {rows names} {
    set result {}
    foreach row $rows {
        foreach name [list slew load {*}$names] {
            if {![string is double -strict [dict get $row $name]]} {
                error "$name '[dict get $row $name]' of state [dict get $row state] is not a number"
            }
        }
        set key [list [dict get $row slew] [dict get $row load]]
        if {![dict exists $result $key]} {
            set entry [dict create slew [dict get $row slew] load [dict get $row load]]
            foreach name $names {
                dict set entry $name [dict get $row $name]
                dict set entry ${name}_state [dict get $row state]
            }
            dict set result $key $entry
            continue
        }
        set entry [dict get $result $key]
        foreach name $names {
            if {[dict get $row $name] > [dict get $entry $name]} {
                dict set entry $name [dict get $row $name]
                dict set entry ${name}_state [dict get $row state]
            }
        }
        dict set result $key $entry
    }
    return [dict values $result]
}
