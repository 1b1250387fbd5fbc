set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require twindle

set receiverCell sky130_fd_sc_hd__inv_1
set delayRoles {combinational {Reg Clk to Q} {Reg Set/Clr} {Latch D to Q} {Latch En to Q}}

# NETLIST
# Every cell is placed once with a port on each pin. The first cell is placed again as
# the driver of an inv_1 and of a data input of a third copy, so the input capacitance
# of a shipped and of a written cell both enter its load.
proc build_netlist {path cells} {
    global receiverCell
    set first [lindex $cells 0]
    set instances {}
    set index 0
    foreach cell $cells {
        lappend instances [dict create name u$index cell $cell]
        incr index
    }
    lappend instances [dict create name driver cell $first]
    lappend instances [dict create name receiver cell $receiverCell sink [Sink $receiverCell]]
    lappend instances [dict create name capture cell $first sink [Sink $first]]

    set inputs {}
    set outputs {}
    set wires {}
    set clocks {}
    set result {}
    foreach instance $instances {
        set name [dict get $instance name]
        set pins [::twindle::cell_pins [dict get $instance cell]]
        set driven 0
        foreach pin [lsort [dict keys $pins]] {
            if {[dict get $pins $pin direction] eq "internal"} {
                continue
            }
            set net ${name}_$pin
            set input [expr {[dict get $pins $pin direction] eq "input"}]
            if {$name eq "driver" && !$input && !$driven} {
                lappend wires $net
                set driven 1
            } elseif {[dict exists $instance sink] && [dict get $instance sink] eq $pin} {
                set net [lindex $wires 0]
            } elseif {$input} {
                lappend inputs $net
                dict set instance ports $pin $net
                if {[IsClock $pins $pin]} {
                    lappend clocks $net
                }
            } else {
                lappend outputs $net
            }
            dict set instance nets $pin $net
        }
        lappend result $instance
    }

    set lines [list "module dcalc_top ([join [concat $inputs $outputs] {, }]);"]
    foreach port $inputs {
        lappend lines "  input $port;"
    }
    foreach port $outputs {
        lappend lines "  output $port;"
    }
    foreach wire $wires {
        lappend lines "  wire $wire;"
    }
    foreach instance $result {
        set connections [lmap {pin net} [dict get $instance nets] {string cat ".$pin\($net\)"}]
        lappend lines "  [dict get $instance cell] [dict get $instance name] ([join $connections {, }]);"
    }
    lappend lines endmodule

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [dict create path $path top dcalc_top instances $result clocks $clocks]
}

proc IsClock {pins pin} {
    expr {[dict exists $pins $pin clock] && [dict get $pins $pin clock] eq "true"}
}

proc Sink {cell} {
    set pins [::twindle::cell_pins $cell]
    foreach pin [lsort [dict keys $pins]] {
        if {[dict get $pins $pin direction] eq "input" && ![IsClock $pins $pin]} {
            return $pin
        }
    }
    error "$cell has no data input"
}

# ARCS
# The arcs of an instance are those the calculator knows and those sta times, so an arc
# missing on either side shows as a missing edge pair.
proc instance_arcs {name} {
    global delayRoles
    set cell [get_property [get_cells $name] ref_name]
    set result {}
    foreach arc [::twindle::arcs $cell] {
        if {[dict get $arc timing_type] in $::twindle::delay_types} {
            lappend result [list [dict get $arc from] [dict get $arc to]]
        }
    }
    foreach edge [concat {*}[get_timing_edges -of_objects [get_cells $name]]] {
        if {[$edge role] in $delayRoles} {
            lappend result [list [get_property [$edge from_pin] lib_pin_name] [get_property [$edge to_pin] lib_pin_name]]
        }
    }
    return [lsort -unique $result]
}

# TABLES
# A value that sta reports is taken as the table's when it lies within 0.5 % or 0.1 ps
# of the lookup, the bound of the report_dcalc comparison (ns).
proc same_value {reported table} {
    foreach value [list $reported $table] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    expr {abs($reported - $table) <= max(0.005 * abs($table), 1e-4)}
}

proc arc_table {cell from to kind library} {
    set options {}
    foreach arc [::twindle::arcs $cell -library $library] {
        if {[dict get $arc from] eq $from && [dict get $arc to] eq $to} {
            if {[dict get $arc when] ne ""} {
                set options [list -when [dict get $arc when]]
            }
            break
        }
    }
    return [::twindle::table $cell $from $to $kind -library $library {*}$options]
}

# library units to ns and pF
proc scales {library} {
    set units [::twindle::units $library]
    return [list [expr {[dict get $units time_scale] / 1e-9}] [expr {[dict get $units cap_scale] / 1e-12}]]
}

# arc index in ns and pF
proc axes {cell from to} {
    set library [::twindle::sta::arc_library $cell $from $to]
    set kind cell_fall
    foreach arc [::twindle::arcs $cell -library $library] {
        if {[dict get $arc from] eq $from && [dict get $arc to] eq $to && "cell_rise" in [dict get $arc kinds]} {
            set kind cell_rise
        }
    }
    set table [arc_table $cell $from $to $kind $library]
    lassign [scales $library] timeScale capScale
    set factors [dict create input_net_transition $timeScale total_output_net_capacitance $capScale]
    set result [dict create input_net_transition {} total_output_net_capacitance {}]
    set number 0
    foreach variable [dict get $table variables] {
        incr number
        if {[dict exists $factors $variable]} {
            set factor [dict get $factors $variable]
            dict set result $variable [lmap value [dict get $table index_$number] {expr {$value * $factor}}]
        }
    }
    return [list [dict get $result input_net_transition] [dict get $result total_output_net_capacitance]]
}

proc table_value {cell from to kind library transition load} {
    lassign [scales $library] timeScale capScale
    set table [arc_table $cell $from $to $kind $library]
    return [expr {[::twindle::lookup $table [expr {$transition / $timeScale}] [expr {$load / $capScale}]] * $timeScale}]
}

# POINTS
# A grid point, a point inside the grid, one in the last interval of both axes, and
# one below and one above each axis with the other axis inside the grid.
proc points {cell from to} {
    lassign [axes $cell $from $to] transitions loads
    set transitionInside [Between $transitions 1 0.37 0.05]
    set loadInside [Between $loads 1 0.37 0.01]
    return [list \
        [list grid [Between $transitions 1 0 0.05] [Between $loads 1 0 0.01]] \
        [list inside $transitionInside $loadInside] \
        [list last [Between $transitions end 0.63 0.05] [Between $loads end 0.63 0.01]] \
        [list below_transition [Beyond $transitions 0 0.5 0.05] $loadInside] \
        [list above_transition [Beyond $transitions end 1.25 0.05] $loadInside] \
        [list below_load $transitionInside [Beyond $loads 0 0.5 0.01]] \
        [list above_load $transitionInside [Beyond $loads end 1.25 0.01]]]
}

proc Between {index interval fraction fallback} {
    set count [llength $index]
    if {$count == 0} {
        return $fallback
    }
    if {$count == 1} {
        return [lindex $index 0]
    }
    set lower [expr {$interval eq "end" ? $count - 2 : min($interval, $count - 2)}]
    set low [lindex $index $lower]
    set high [lindex $index [expr {$lower + 1}]]
    return [expr {$low + $fraction * ($high - $low)}]
}

proc Beyond {index position factor fallback} {
    if {[llength $index] == 0} {
        return $fallback
    }
    return [expr {[lindex $index $position] * $factor}]
}

# SDC
proc set_clock_mode {mode} {
    if {[all_clocks] eq ""} {
        return
    }
    if {$mode eq "propagated"} {
        set_propagated_clock [all_clocks]
    } else {
        unset_propagated_clock [all_clocks]
    }
}

# In propagated mode the clock transition is set to a wrong value on purpose, so a
# report that still used it would show up in the transition comparison. A net without a
# port takes the rest of its load as wire capacitance, and a point below the pin
# capacitance of its receivers is left out.
proc set_point {port transition net load clockPort mode} {
    set_input_transition $transition [get_ports $port]
    if {$clockPort} {
        set clockTransition [expr {$mode eq "ideal" ? $transition : 2 * $transition + 0.1}]
        set_clock_transition $clockTransition [get_clocks $port]
    }

    set ports [get_ports -quiet -of_objects [get_nets $net]]
    if {$ports ne ""} {
        set_load $load $ports
        return 1
    }
    set wire [expr {$load - [::twindle::sta::net_load $net rise 0.0]}]
    if {$wire <= 0} {
        return 0
    }
    set_load $wire [get_nets $net]
    return 1
}
