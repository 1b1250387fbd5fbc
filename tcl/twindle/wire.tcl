namespace eval ::twindle {
    variable effective_method thevenin ;# thevenin or charge
}

# DRIVER ON AN RC NET
# Delay and transition of the arc at its effective capacitance, with the wire delay and
# the transition at every load pin. -loads maps a load node to {cell pin} where the
# SPEF does not name the cell, and -extra adds capacitance (pF) at a node (set_load).
proc ::twindle::drive {cell from to args} {
    variable effective_method
    set options [options $args {-edge "" -transition "" -spef "" -net "" -loads {} -extra {} -analysis late
        -state {} -library ""} {-edge -transition -spef -net}]
    set library [dict get $options -library]
    if {$library eq ""} {
        set library [arc_library $cell $from $to]
    }
    set header [header $library]
    if {[dict get $header slew_derate_from_library] != 1.0} {
        error "$library: slew_derate_from_library [dict get $header slew_derate_from_library] is not read, only 1.0"
    }
    set net [spef::net [dict get $options -spef] [dict get $options -net]]
    set arguments [list -edge [dict get $options -edge] -transition [dict get $options -transition] \
        -analysis [dict get $options -analysis] -state [dict get $options -state] -library $library]

    set delimiter [dict get [spef::units [dict get $options -spef]] delimiter]
    set outputs [lmap result [arc_delay $cell $from $to {*}$arguments -load [dict get $net total]] {dict get $result to_edge}]

    set results {}
    foreach output $outputs {
        # PIN CAPACITANCES
        set extra [Loads $net $output [dict get $options -loads] [dict get $options -extra] $delimiter]
        set tree [rc::tree $net $extra]
        set moments [rc::moments $tree]
        set pi [rc::pi $moments]
        set name [dict get $net name]

        # EFFECTIVE CAPACITANCE
        set lower [expr {[dict get $header slew_lower_threshold_pct_$output] / 100.0}]
        set upper [expr {[dict get $header slew_upper_threshold_pct_$output] / 100.0}]
        set threshold [expr {[dict get $header output_threshold_pct_$output] / 100.0}]
        set slew [list ::twindle::EdgeValue $cell $from $to $output transition $arguments]
        set total [lindex $moments 0]
        if {$effective_method eq "charge"} {
            lassign [rc::effective $pi $slew [expr {$upper - $lower}] $threshold $name] ceff iterations
            lassign [rc::effective $pi $slew [expr {$upper - $lower}] $upper $name] ceffTransition
            set transition [EdgeValue $cell $from $to $output transition $arguments $ceffTransition]
            set driver {}
        } else {
            set delayAt [list ::twindle::EdgeValue $cell $from $to $output delay $arguments]
            if {[catch {Thevenin $pi $slew $delayAt $total $threshold $lower $upper} fitted]} {
                error "net $name: $fitted"
            }
            lassign $fitted ceff transition ceffTransition driver
            set iterations 0
        }
        set delay [EdgeValue $cell $from $to $output delay $arguments $ceff]

        # LOAD PINS
        set delays [rc::elmore $tree]
        set pins {}
        foreach node [dict get $net loads] {
            set elmore [dict get $delays $node]
            if {[dict exists $driver transition_rd]} {
                if {[catch {LoadPin $pi $driver $elmore $threshold $lower $upper} pin]} {
                    error "net $name: load $node: $pin"
                }
                dict set pins $node [dict merge $pin [dict create elmore $elmore]]
            } else {
                dict set pins $node [dict create wire $elmore elmore $elmore \
                    transition [rc::pin_transition $transition $elmore $lower $upper]]
            }
        }
        lappend results [dict create to_edge $output delay $delay transition $transition ceff $ceff \
            ceff_transition $ceffTransition total $total pi $pi driver $driver iterations $iterations pins $pins]
    }
    return $results
}

# THEVENIN DRIVERS
# Two ramps behind a resistance drive the pi model. For the delay, the driver is fitted
# to the table's transitions at half the total and at the total, and the effective
# capacitance is the lumped load whose waveform crosses the delay threshold at the same
# time. The transition at the driver pin is the pi waveform's own behind a second
# driver, whose resistance is ln(1 / threshold) times the delay slope at the total (the
# rule of OpenSTA's dmp_ceff_elmore) and whose ramp gives the table's transition into
# the effective capacitance. The first driver stretches the tail of a falling edge by
# 6 to 30 % against ngspice on the cases of tests/cases/spef.
proc ::twindle::Thevenin {pi slew delay total threshold lower upper} {
    if {[dict get $pi r] == 0 || [dict get $pi c2] == 0} {
        return [list $total [{*}$slew $total] $total {}]
    }

    # A table whose transition does not grow from half the total to the total, or whose
    # delay does not grow at the total, has no driver behind a resistance, and the net
    # is taken at its total capacitance.
    set half [expr {$total / 2}]
    set slewHalf [{*}$slew $half]
    set slewTotal [{*}$slew $total]
    set slope [rc::slope $delay $total]
    if {$slewTotal <= $slewHalf || $slope <= 0} {
        return [list $total $slewTotal $total [dict create fit none]]
    }

    lassign [rc::fit $half $slewHalf $total $slewTotal $lower $upper] rd dt fit
    set crossing [rc::crossing [rc::response $rd $pi] $dt $threshold]
    set ceff [rc::equivalent $rd $dt $crossing $total [list ::twindle::rc::crossing_of $threshold]]

    set edgeRd [expr {log(1.0 / $threshold) * $slope}]
    set edgeDt [rc::RampFor [rc::Lumped $edgeRd $ceff] [{*}$slew $ceff] $lower $upper]
    set transition [rc::slew [rc::response $edgeRd $pi] $edgeDt $lower $upper]
    set ceffTransition [rc::equivalent $edgeRd $edgeDt $transition [expr {10 * $total}] [list ::twindle::rc::slew_of $lower $upper]]
    return [list $ceff $transition $ceffTransition [dict create rd $rd ramp $dt fit $fit crossing $crossing \
        transition_rd $edgeRd transition_ramp $edgeDt]]
}

# LOAD PIN WAVEFORM
# The second driver's waveform behind one more pole of the node's Elmore delay. The wire
# delay is the time between the two crossings of the delay threshold, and the transition
# is that of the node's waveform.
proc ::twindle::LoadPin {pi driver elmore threshold lower upper} {
    set rd [dict get $driver transition_rd]
    set dt [dict get $driver transition_ramp]
    if {$elmore <= 0} {
        return [dict create wire 0.0 transition [rc::slew [rc::response $rd $pi] $dt $lower $upper]]
    }
    set at [rc::response $rd $pi $elmore]
    set wire [expr {[rc::crossing $at $dt $threshold] - [rc::crossing [rc::response $rd $pi] $dt $threshold]}]
    return [dict create wire $wire transition [rc::slew $at $dt $lower $upper]]
}

# One output edge of arc_delay at a load.
proc ::twindle::EdgeValue {cell from to output key arguments load} {
    foreach result [arc_delay $cell $from $to {*}$arguments -load $load] {
        if {[dict get $result to_edge] eq $output} {
            return [dict get $result $key]
        }
    }
    error "$cell has no $output output from $from to $to"
}

# LOAD PIN CAPACITANCES
# Each load pin adds its rise or fall capacitance for the edge on the net. The cell
# comes from -loads, or else from the *D field of the SPEF connection.
proc ::twindle::Loads {net edge loads extra delimiter} {
    set result $extra
    foreach node [dict get $net loads] {
        set pin [dict get $net pins $node]
        if {[dict get $pin kind] eq "P"} {
            continue
        }
        if {[dict exists $loads $node]} {
            lassign [dict get $loads $node] cell name
        } else {
            set cell [dict get $pin cell]
            set name [lindex [split $node $delimiter] end]
        }
        if {$cell eq ""} {
            error "net [dict get $net name]: load $node has no cell"
        }
        set value [pin_capacitance $cell $name $edge]
        dict set result $node [expr {([dict exists $result $node] ? [dict get $result $node] : 0.0) + $value}]
    }
    return $result
}
