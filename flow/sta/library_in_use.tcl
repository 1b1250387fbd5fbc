source [file join [file dirname [file normalize [info script]]] prologue.tcl]

# The written cells carry no setup, hold or width groups, and linking them against the
# shipped cells warns once for each of those arcs.
suppress_msg 1111

# SETTINGS
set corner [expr {[info exists env(DCALC_CORNER)] ? $env(DCALC_CORNER) : ""}]
set written [expr {[info exists env(DCALC_LIBRARY)] ? $env(DCALC_LIBRARY) : ""}]
set build [expr {[info exists env(DCALC_BUILD)] ? $env(DCALC_BUILD) : [file join $root build]}]
set compared 0
set failed 0

# REGISTERS
proc register_cells {cells} {
    set result {}
    foreach cell $cells {
        foreach arc [::twindle::arcs $cell] {
            if {[dict get $arc timing_type] in {rising_edge falling_edge}} {
                lappend result [list $cell [dict get $arc from] [dict get $arc to] [dict get $arc timing_type]]
                break
            }
        }
    }
    return $result
}

proc run {} {
    global corner written build compared failed
    if {$corner eq "" || $written eq ""} {
        error "DCALC_CORNER and DCALC_LIBRARY must be set"
    }

    # LIBRARIES
    # The shipped library is read first, so the instances link to it and would be timed
    # with its tables if the written one were not in use.
    lassign [::twindle::sta::read_libraries [list [::twindle::kit_path liberty $corner] $written]] shippedName library
    set cells [lmap cell [get_lib_cells -quiet $library/*] {get_name $cell}]
    set registers [register_cells $cells]
    if {$registers eq ""} {
        error "no register cells in $library"
    }

    set netlist [build_netlist [file join $build dcalc in_use.$library.v] $cells]
    read_verilog [dict get $netlist path]
    link_design [dict get $netlist top]
    foreach port [dict get $netlist clocks] {
        create_clock -name $port -period 10 [get_ports $port]
    }
    set_propagated_clock [all_clocks]

    # ONE GRID POINT PER REGISTER
    foreach register $registers {
        lassign $register cell from to type
        set edge [expr {$type eq "rising_edge" ? "rise" : "fall"}]
        set name u[lsearch -exact $cells $cell]
        lassign [axes $cell $from $to] transitions loads
        set transition [lindex $transitions [expr {min(2, [llength $transitions] - 1)}]]
        set load [lindex $loads [expr {min(2, [llength $loads] - 1)}]]
        set_input_transition $transition [get_ports ${name}_$from]
        set_load $load [get_ports ${name}_$to]

        set blocks [::twindle::sta::merge_blocks [::twindle::sta::report $name $from $to] late]
        foreach toEdge {rise fall} {
            set pair [list $edge $toEdge]
            foreach {key kind} [list delay cell_$toEdge slew ${toEdge}_transition] {
                incr compared
                set label "$library $cell $from->$to $toEdge $key at $transition ns, $load pF"
                if {![dict exists $blocks $pair]} {
                    incr failed
                    puts "library in use: FAILED $label: no report_dcalc block"
                    continue
                }
                set reported [dict get $blocks $pair $key]
                set own [table_value $cell $from $to $kind $library $transition $load]
                set kit [table_value $cell $from $to $kind $shippedName $transition $load]
                set bound [expr {max(0.005 * abs($own), 1e-4)}]
                set verdict ok
                if {abs($reported - $own) > $bound} {
                    set verdict "FAILED, not the written value"
                } elseif {abs($reported - $kit) <= $bound} {
                    set verdict "FAILED, the shipped value is the same"
                }
                puts [format "library in use: %s: sta %.6f written %.6f shipped %.6f %s" $label $reported $own $kit $verdict]
                if {$verdict ne "ok"} {
                    incr failed
                }
            }
        }
    }
}

if {[catch run message]} {
    incr failed
    puts "library in use: FAILED $message"
}
puts "library in use: $compared compared, $failed failed"
exit [expr {$failed > 0}]
