source [file join [file dirname [file normalize [info script]]] prologue.tcl]

# The written cells carry no setup, hold or width groups, and linking them against the
# shipped cells warns once for each of those arcs.
suppress_msg 1111

# SETTINGS
set corner [expr {[info exists env(DCALC_CORNER)] ? $env(DCALC_CORNER) : ""}]
set written [expr {[info exists env(DCALC_LIBRARY)] ? $env(DCALC_LIBRARY) : ""}]
set cells [expr {[info exists env(DCALC_CELLS)] ? $env(DCALC_CELLS) : ""}]
set build [expr {[info exists env(DCALC_BUILD)] ? $env(DCALC_BUILD) : [file join $root build]}]

# RESULTS
set compared 0
set failed 0
set worst {}
set context ""

proc fail {message} {
    global failed context
    incr failed
    puts "dcalc: FAILED $context: $message"
}

# Times are held to 0.5 % or 0.1 ps and capacitances to 0.5 % or the 1 aF that
# report_dcalc prints at six digits.
proc compare {what reported calculated} {
    global compared worst
    incr compared
    set floor [expr {$what eq "load" ? 1e-6 : 1e-4}]
    set difference [expr {abs($reported - $calculated)}]
    set bound [expr {max(0.005 * abs($calculated), $floor)}]
    set relative [expr {$calculated == 0 ? 0.0 : $difference / abs($calculated)}]
    if {![dict exists $worst $what] || $difference > [lindex [dict get $worst $what] 0]} {
        dict set worst $what [list $difference $relative]
    }
    if {$difference > $bound} {
        fail "$what report_dcalc [format %.6f $reported] calculator [format %.6f $calculated]"
    }
}

proc summary {} {
    global compared failed worst
    foreach what {transition load delay slew} {
        if {[dict exists $worst $what]} {
            lassign [dict get $worst $what] difference relative
            set unit [expr {$what eq "load" ? "fF" : "ps"}]
            puts [format "dcalc: worst %s error %.4f %s (%.4f %%)" $what [expr {$difference * 1e3}] $unit [expr {$relative * 100}]]
        }
    }
    puts "dcalc: $compared compared, $failed failed"
}

# CHECK
proc check_arc {instance from to net clockPort points} {
    global context
    set cell [dict get $instance cell]
    set name [dict get $instance name]
    set fromPort [dict get $instance ports $from]
    set modes [expr {$clockPort ? {ideal propagated} : {ideal}}]

    foreach mode $modes {
        set_clock_mode $mode
        foreach point $points {
            lassign $point label transition target
            if {![set_point $fromPort $transition $net $target $clockPort $mode]} {
                continue
            }
            foreach analysis {late early} {
                set context "$cell $name $from->$to $label $mode $analysis"
                set loads [dict create rise [::twindle::sta::net_load $net rise] fall [::twindle::sta::net_load $net fall]]

                set calculated {}
                foreach fromEdge {rise fall} {
                    foreach toEdge {rise fall} {
                        set results [::twindle::sta::arc $name $from $to $fromEdge \
                            -transition $transition -load [dict get $loads $toEdge] -analysis $analysis]
                        foreach result $results {
                            if {[dict get $result to_edge] eq $toEdge} {
                                dict set calculated [list $fromEdge $toEdge] $result
                            }
                        }
                    }
                }

                if {[catch {::twindle::sta::report $name $from $to $analysis} blocks]} {
                    fail $blocks
                    continue
                }
                set reported [::twindle::sta::merge_blocks $blocks $analysis]

                foreach pair [lsort -unique [concat [dict keys $calculated] [dict keys $reported]]] {
                    set context "$cell $name $from [lindex $pair 0] -> $to [lindex $pair 1] $label $mode $analysis"
                    if {![dict exists $reported $pair]} {
                        incr ::compared
                        fail "edge pair missing from report_dcalc"
                        continue
                    }
                    if {![dict exists $calculated $pair]} {
                        incr ::compared
                        fail "edge pair missing from the calculator"
                        continue
                    }
                    set block [dict get $reported $pair]
                    set result [dict get $calculated $pair]
                    foreach key {transition load} {
                        if {![dict exists $block $key]} {
                            incr ::compared
                            fail "report_dcalc block has no $key"
                        }
                    }
                    if {[dict exists $block transition]} {
                        compare transition [dict get $block transition] $transition
                    }
                    if {[dict exists $block load]} {
                        compare load [dict get $block load] [dict get $loads [lindex $pair 1]]
                    }
                    compare delay [dict get $block delay] [dict get $result delay]
                    compare slew [dict get $block slew] [dict get $result transition]
                }
            }
        }
    }
}

proc run {} {
    global corner written cells build context
    set context setup
    if {$corner eq ""} {
        error "DCALC_CORNER is not set"
    }

    # LIBRARIES
    set library [lindex [::twindle::sta::read_libraries [list [::twindle::kit_path liberty $corner] {*}[expr {$written eq "" ? {} : [list $written]}]]] end]
    if {$written ne ""} {
        set cells [lmap cell [get_lib_cells -quiet $library/*] {get_name $cell}]
    }
    if {$cells eq ""} {
        error "no cells to check in $library"
    }
    foreach cell $cells {
        if {[::twindle::library_of $cell] ne $library} {
            error "$cell is not taken from $library"
        }
    }

    # NETLIST
    set netlist [build_netlist [file join $build dcalc $library.v] $cells]
    read_verilog [dict get $netlist path]
    link_design [dict get $netlist top]
    foreach port [dict get $netlist clocks] {
        create_clock -name $port -period 10 [get_ports $port]
    }
    set_input_transition 0.05 [all_inputs]
    set_load 0.01 [all_outputs]

    # ARCS
    foreach instance [dict get $netlist instances] {
        set cell [dict get $instance cell]
        if {[dict exists $instance sink]} {
            continue
        }
        foreach arc [instance_arcs [dict get $instance name]] {
            lassign $arc from to
            set context "$cell [dict get $instance name] $from->$to"
            set net [dict get $instance nets $to]
            if {[catch {
                check_arc $instance $from $to $net [IsClock [::twindle::cell_pins $cell] $from] [points $cell $from $to]
            } message]} {
                fail $message
            }
        }
    }
    puts "dcalc: $library at $corner, [llength $cells] cells, netlist [dict get $netlist path]"
}

if {[catch run message]} {
    fail $message
}
summary
exit [expr {$failed > 0}]
