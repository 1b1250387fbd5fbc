namespace eval ::twindle::rc {
    variable iterations 50     ;# effective capacitance iterations before a net fails
    variable tolerance 1e-6    ;# pF between two iterations
    variable steps 200         ;# steps of a root search before it fails
}

# TREE
# Orders the nodes from the driver out. Extra capacitances (pin and set_load, in pF) are
# added at their nodes, and a node missing from a net without resistors is the driver.
proc ::twindle::rc::tree {net {extra {}}} {
    set driver [dict get $net driver]
    set caps [dict get $net caps]
    set resistors [dict get $net resistors]
    set alias {}
    dict for {node value} $extra {
        if {![dict exists $caps $node]} {
            if {$resistors ne ""} {
                error "net [dict get $net name]: no node $node"
            }
            dict set alias $node $driver
            set node $driver
        }
        dict set caps $node [expr {[dict get $caps $node] + $value}]
    }

    set neighbours {}
    foreach resistor $resistors {
        lassign $resistor a b value
        dict lappend neighbours $a [list $b $value]
        dict lappend neighbours $b [list $a $value]
    }
    set order [list $driver]
    set parent [dict create $driver {}]
    for {set index 0} {$index < [llength $order]} {incr index} {
        set node [lindex $order $index]
        if {![dict exists $neighbours $node]} {
            continue
        }
        foreach pair [dict get $neighbours $node] {
            lassign $pair next value
            if {![dict exists $parent $next]} {
                dict set parent $next [list $node $value]
                lappend order $next
            }
        }
    }
    return [dict create name [dict get $net name] driver $driver order $order parent $parent caps $caps alias $alias]
}

# DRIVING-POINT MOMENTS
# y1, y2 and y3 of Y(s) = y1 s + y2 s^2 + y3 s^3 seen from the driver, in pF, pF.ns
# and pF.ns^2, from one walk from the far ends back to the driver.
proc ::twindle::rc::moments {tree} {
    set moments {}
    foreach node [dict get $tree order] {
        dict set moments $node [list [dict get $tree caps $node] 0.0 0.0]
    }
    foreach node [lreverse [dict get $tree order]] {
        set up [dict get $tree parent $node]
        if {$up eq ""} {
            continue
        }
        lassign $up above resistance
        lassign [dict get $moments $node] y1 y2 y3
        set through [list $y1 [expr {$y2 - $resistance * $y1 * $y1}] \
            [expr {$y3 - 2 * $resistance * $y1 * $y2 + $resistance * $resistance * $y1 * $y1 * $y1}]]
        lassign [dict get $moments $above] a1 a2 a3
        dict set moments $above [list [expr {$a1 + [lindex $through 0]}] [expr {$a2 + [lindex $through 1]}] \
            [expr {$a3 + [lindex $through 2]}]]
    }
    return [dict get $moments [dict get $tree driver]]
}

# PI MODEL
# C1 at the driver, R, and C2 at the far end. A net without resistance is C1 alone.
proc ::twindle::rc::pi {moments} {
    lassign $moments y1 y2 y3
    if {$y2 == 0 || $y3 <= 0} {
        return [dict create c1 $y1 r 0.0 c2 0.0]
    }
    set c2 [expr {$y2 * $y2 / $y3}]
    set r [expr {-$y3 * $y3 / ($y2 * $y2 * $y2)}]
    return [dict create c1 [expr {$y1 - $c2}] r $r c2 $c2]
}

# ELMORE DELAY
# Delay of every node in ns, the sum over the path from the driver of each
# resistance times the capacitance downstream of it.
proc ::twindle::rc::elmore {tree} {
    set downstream {}
    foreach node [dict get $tree order] {
        dict set downstream $node [dict get $tree caps $node]
    }
    foreach node [lreverse [dict get $tree order]] {
        set up [dict get $tree parent $node]
        if {$up ne ""} {
            dict set downstream [lindex $up 0] [expr {[dict get $downstream [lindex $up 0]] + [dict get $downstream $node]}]
        }
    }
    set delays {}
    foreach node [dict get $tree order] {
        set up [dict get $tree parent $node]
        if {$up eq ""} {
            dict set delays $node 0.0
            continue
        }
        lassign $up above resistance
        dict set delays $node [expr {[dict get $delays $above] + $resistance * [dict get $downstream $node]}]
    }
    dict for {node target} [dict get $tree alias] {
        dict set delays $node [dict get $delays $target]
    }
    return $delays
}

# CHARGE MATCH
# Effective capacitance of a pi model driven by a ramp of full time ramp (ns), matched
# on the charge drawn up to the time at which the ramp reaches fraction of its swing.
proc ::twindle::rc::match {pi ramp fraction} {
    set c1 [dict get $pi c1]
    set c2 [dict get $pi c2]
    set tau [expr {[dict get $pi r] * $c2}]
    set time [expr {$fraction * $ramp}]
    if {$c2 == 0 || $tau == 0} {
        return [expr {$c1 + $c2}]
    }
    if {$time <= 0} {
        return $c1
    }
    set x [expr {$time / $tau}]
    return [expr {$c1 + $c2 * (1 - (1 - exp(-$x)) / $x)}]
}

# EFFECTIVE CAPACITANCE
# Iterates capacitance -> transition -> ramp -> capacitance from the total. slew is a
# command prefix that returns the driver's transition (ns) for a load (pF). The ramp's
# full time is the transition over the span of the slew thresholds.
proc ::twindle::rc::effective {pi slew span fraction name} {
    variable iterations
    variable tolerance
    set load [expr {[dict get $pi c1] + [dict get $pi c2]}]
    for {set count 1} {$count <= $iterations} {incr count} {
        set ramp [expr {[{*}$slew $load] / $span}]
        set next [match $pi $ramp $fraction]
        if {abs($next - $load) <= $tolerance} {
            return [list $next $count]
        }
        set load $next
    }
    error "net $name: effective capacitance does not converge within $iterations iterations"
}

# LOAD-PIN TRANSITION
# Root of the sum of squares of the driver's transition and the wire's step-response
# transition, which for one pole is ln((1 - lower) / (1 - upper)) times the Elmore delay.
proc ::twindle::rc::pin_transition {transition delay lower upper} {
    set factor [expr {log((1.0 - $lower) / (1.0 - $upper))}]
    return [expr {sqrt($transition * $transition + $factor * $factor * $delay * $delay)}]
}

# THEVENIN DRIVER
# The driver is a saturated ramp of full time dt behind a resistance rd. A response is
# a dict of the step-response terms: g(t) = 1 + sum of k e^(-p t). With tau, it is the
# response at a node behind one more pole of that time constant, the node's Elmore delay.
proc ::twindle::rc::response {rd pi {tau 0.0}} {
    set c1 [dict get $pi c1]
    set r [dict get $pi r]
    set c2 [dict get $pi c2]
    if {$rd * ($c1 + $c2) == 0} {
        error "a driver of [expr {$rd * 1e3}] ohm into [expr {($c1 + $c2) * 1e3}] fF has no time constant"
    }

    # H(s) = (1 + s z) / (a s^2 + b s + 1), whose poles are real and distinct, or
    # 1 / (1 + s rd C) for a load without resistance
    if {$r == 0 || $c2 == 0} {
        set zero 0.0
        set lead [expr {$rd * ($c1 + $c2)}]
        set poles [list [expr {1.0 / $lead}]]
    } else {
        set zero [expr {$r * $c2}]
        set lead [expr {$rd * $r * $c1 * $c2}]
        set b [expr {$r * $c2 + $rd * ($c1 + $c2)}]
        set root [expr {sqrt($b * $b - 4 * $lead)}]
        set poles [list [expr {($b - $root) / (2 * $lead)}] [expr {($b + $root) / (2 * $lead)}]]
    }
    if {$tau > 0} {
        set pole [expr {1.0 / $tau}]

        # a pole that meets one of the driver's is moved by a part in a million
        foreach other $poles {
            if {abs($pole - $other) <= 1e-6 * $other} {
                set pole [expr {$pole * (1 + 1e-6)}]
            }
        }
        lappend poles $pole
        set lead [expr {$lead * $tau}]
    }
    return [Residues $zero $lead $poles]
}

# Step-response residues of (1 + s zero) / (lead x product of (s + p)).
proc ::twindle::rc::Residues {zero lead poles} {
    set residues {}
    foreach p $poles {
        set denominator [expr {$lead * -$p}]
        foreach other $poles {
            if {$other != $p} {
                set denominator [expr {$denominator * ($other - $p)}]
            }
        }
        lappend residues [expr {(1 - $p * $zero) / $denominator}]
    }
    return [dict create poles $poles residues $residues]
}

proc ::twindle::rc::Lumped {rd c} {
    if {$rd * $c == 0} {
        return [dict create poles {} residues {}]
    }
    return [dict create poles [list [expr {1.0 / ($rd * $c)}]] residues [list -1.0]]
}

# A ramp of full time dt through one pole of time constant tau (a node whose Elmore
# delay is tau behind an ideal source).
proc ::twindle::rc::Behind {tau} {
    if {$tau <= 0} {
        return [dict create poles {} residues {}]
    }
    return [dict create poles [list [expr {1.0 / $tau}]] residues [list -1.0]]
}

# Fraction of the swing at time t for a ramp of full time dt that starts at 0.
proc ::twindle::rc::level {response dt t} {
    if {$t <= 0} {
        return 0.0
    }
    if {$dt == 0} {
        set value 1.0
        foreach p [dict get $response poles] k [dict get $response residues] {
            set value [expr {$value + $k * exp(-$p * $t)}]
        }
        return $value
    }
    set value [expr {min($t, $dt)}]
    foreach p [dict get $response poles] k [dict get $response residues] {
        set integral [expr {(1 - exp(-$p * $t)) * $k / $p}]
        if {$t > $dt} {
            set integral [expr {$integral - (1 - exp(-$p * ($t - $dt))) * $k / $p}]
        }
        set value [expr {$value + $integral}]
    }
    return [expr {$value / $dt}]
}

# ROOT IN A BRACKET
# Illinois form of regula falsi on a command prefix that rises through zero between low
# and high. Stops at a relative width of tolerance (and 1e-15 absolute), or with an
# error after the given number of steps.
proc ::twindle::rc::Solve {function low high {tolerance 1e-9}} {
    variable steps
    set fLow [{*}$function $low]
    set fHigh [{*}$function $high]
    if {$fLow > 0 || $fHigh < 0} {
        error "no root between $low and $high"
    }
    set side 0
    for {set count 1} {$count <= $steps} {incr count} {
        if {$fHigh == $fLow} {
            return [expr {($low + $high) / 2}]
        }
        set x [expr {($low * $fHigh - $high * $fLow) / ($fHigh - $fLow)}]
        set fx [{*}$function $x]
        if {$fx == 0} {
            return $x
        }
        if {$fx < 0} {
            set low $x
            set fLow $fx
            if {$side == -1} {
                set fHigh [expr {$fHigh / 2}]
            }
            set side -1
        } else {
            set high $x
            set fHigh $fx
            if {$side == 1} {
                set fLow [expr {$fLow / 2}]
            }
            set side 1
        }
        if {$high - $low <= $tolerance * abs($high) + 1e-15} {
            return [expr {($low + $high) / 2}]
        }
    }
    error "no convergence between $low and $high within $steps steps"
}

# Time at which the response reaches a fraction of the swing.
proc ::twindle::rc::crossing {response dt fraction} {
    set span [expr {$dt + 1e-6}]
    foreach p [dict get $response poles] {
        set span [expr {$span + 1.0 / $p}]
    }
    set high $span
    while {[level $response $dt $high] < $fraction} {
        set high [expr {2 * $high}]
        if {$high > 1e3 * $span} {
            error "the response does not reach [expr {$fraction * 100}] % of its swing"
        }
    }
    return [Solve [list ::twindle::rc::Above $response $dt $fraction] 0.0 $high]
}

proc ::twindle::rc::Above {response dt fraction t} {
    expr {[level $response $dt $t] - $fraction}
}

proc ::twindle::rc::slew {response dt lower upper} {
    expr {[crossing $response $dt $upper] - [crossing $response $dt $lower]}
}

# SOURCE FIT
# Ramp time and resistance of the driver such that a lumped load at a and at b has the
# table's transition at each. The ramp time comes from the heavier load for each trial
# resistance, and the resistance is solved on the lighter load, whose transition falls
# as the resistance rises and the ramp shortens.
proc ::twindle::rc::fit {a slewA b slewB lower upper} {
    set factor [expr {log((1.0 - $lower) / (1.0 - $upper))}]
    set high [expr {$slewB / ($factor * $b)}]

    # A step behind high gives transitions in proportion to the load. A table whose
    # transition grows faster than that from a to b is met at b alone, by that step.
    if {$slewA * $b <= $slewB * $a} {
        return [list $high 0.0 step]
    }
    set rd [Solve [list ::twindle::rc::FitError $a $slewA $b $slewB $lower $upper] [expr {1e-9 * $high}] $high 1e-7]
    return [list $rd [RampFor [Lumped $rd $b] $slewB $lower $upper] ramp]
}

proc ::twindle::rc::FitError {a slewA b slewB lower upper rd} {
    set dt [RampFor [Lumped $rd $b] $slewB $lower $upper]
    expr {$slewA - [slew [Lumped $rd $a] $dt $lower $upper]}
}

# Ramp time that gives a transition behind a response, 0 where even a step is slower.
# A ramp that ends before the lower crossing leaves the transition of a step, so the
# transition is flat in the ramp time up to there, and a target within 1e-9 of the
# step's is taken as met by the step.
proc ::twindle::rc::RampFor {response target lower upper} {
    if {[slew $response 0.0 $lower $upper] >= $target * (1 - 1e-9)} {
        return 0.0
    }
    set high [expr {$target / ($upper - $lower)}]
    while {[slew $response $high $lower $upper] < $target} {
        set high [expr {2 * $high}]
    }
    return [Solve [list ::twindle::rc::SlewError $response $target $lower $upper] 0.0 $high]
}

proc ::twindle::rc::SlewError {response target lower upper dt} {
    expr {[slew $response $dt $lower $upper] - $target}
}

# LUMPED EQUIVALENT
# The capacitance behind the same driver whose waveform gives the target value of
# measure (a crossing time or a transition, both rising with the load), searched up to
# limit, which is returned when even the limit falls short.
proc ::twindle::rc::equivalent {rd dt target limit measure} {
    if {[{*}$measure [Lumped $rd $limit] $dt] < $target} {
        return $limit
    }
    return [Solve [list ::twindle::rc::EquivalentError $rd $dt $target $measure] 0.0 $limit]
}

proc ::twindle::rc::EquivalentError {rd dt target measure c} {
    expr {[{*}$measure [Lumped $rd $c] $dt] - $target}
}

proc ::twindle::rc::crossing_of {fraction response dt} {
    crossing $response $dt $fraction
}

proc ::twindle::rc::slew_of {lower upper response dt} {
    slew $response $dt $lower $upper
}

# Slope of a table value against load (ns/pF), over 5 % either side of the load.
proc ::twindle::rc::slope {value load} {
    set step [expr {0.05 * $load}]
    expr {([{*}$value [expr {$load + $step}]] - [{*}$value [expr {$load - $step}]]) / (2 * $step)}
}

# PORT WIRE
# Wire delay and transition at a node of Elmore delay elmore behind an ideal ramp whose
# slew-threshold transition is transition.
proc ::twindle::rc::port_wire {transition elmore threshold lower upper} {
    if {$elmore <= 0} {
        return [dict create delay 0.0 transition $transition]
    }
    set dt [expr {$transition / ($upper - $lower)}]
    set behind [Behind $elmore]
    return [dict create delay [expr {[crossing $behind $dt $threshold] - $threshold * $dt}] \
        transition [slew $behind $dt $lower $upper]]
}
