namespace eval ::twindle::rc {
    variable iterations 50     ;# effective capacitance iterations before a net fails
    variable tolerance 1e-6    ;# pF between two iterations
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
