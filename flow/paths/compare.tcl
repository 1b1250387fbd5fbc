namespace eval ::twindle::paths {
    variable bound_pct 10.0            ;# percent, on every timed-path arrival
}

# MEASURED ARRIVAL
# The launch register and the capture pin must both sit at the opposite rail when the
# measures open and reach the path's rail before they close, and the launch output must
# cross before the capture pin does.
proc ::twindle::paths::measured_arrival {measures deck vdd} {
    set method ::twindle::char::method
    foreach {prefix pin edge} [list launch [dict get $deck start] [dict get $deck start_edge] \
        capture [dict get $deck end] [dict get $deck end_edge]] {
        set final [expr {$edge eq "rise" ? $vdd : 0.0}]
        set initial [expr {$vdd - $final}]
        ${method}::check_settled "$pin before the measured edge" \
            [dict get [${method}::measure $measures ${prefix}_before] value] $initial $vdd
        ${method}::check_settled "$pin after the measured edge" \
            [dict get [${method}::measure $measures ${prefix}_after] value] $final $vdd
    }
    set launch [${method}::measure $measures launch]
    set arrival [${method}::measure $measures arrival]
    foreach {name entry} [list launch $launch arrival $arrival] {
        if {!([dict get $entry value] > 0)} {
            error "measure $name is [dict get $entry value] s, not after the clock edge"
        }
    }
    if {[dict get $launch targ] >= [dict get $arrival targ]} {
        error "[dict get $deck start] switches at [dict get $launch targ] s, after the capture pin"
    }
    return [expr {[dict get $arrival value] * 1e9}]
}

# COMPARISON
proc ::twindle::paths::judge {ngspice calculator {bound ""}} {
    variable bound_pct
    if {$bound eq ""} {
        set bound $bound_pct
    }
    foreach {name value} [list ngspice $ngspice calculator $calculator] {
        if {![string is double -strict $value]} {
            error "$name arrival '$value' is not a number"
        }
    }
    if {!($ngspice > 0)} {
        error "ngspice arrival $ngspice ns is not positive"
    }
    set error [expr {($calculator - $ngspice) / $ngspice * 100.0}]
    return [dict create error $error pass [expr {abs($error) <= $bound}]]
}

# LIBRARY OF EACH ARC
# A register must be timed from the written file and every gate between the registers
# from one other library, the shipped one or, in the study's second run, the bench's own
# combinational file. Any third library, or a gate timed from the registers' file, fails.
proc ::twindle::paths::check_libraries {paths written gates registers} {
    foreach path $paths {
        foreach arc [dict get $path arcs] {
            set library [dict get $arc library]
            set cell [dict get $arc cell]
            set expected [expr {$cell in $registers ? $written : $gates}]
            if {$library ne $expected} {
                error "[dict get $arc instance] ($cell) [dict get $arc from] to [dict get $arc to] is timed from $library, not from $expected"
            }
        }
    }
}
