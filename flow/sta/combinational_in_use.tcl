source [file join [file dirname [file normalize [info script]]] prologue.tcl]

# The written cells carry no setup, hold or width groups and fewer internal pins than
# the shipped ones, and linking them against the shipped cells warns for each.
suppress_msg 1110 1111

# SETTINGS
set corner [expr {[info exists env(IN_USE_CORNER)] ? $env(IN_USE_CORNER) : ""}]
set libraries [expr {[info exists env(IN_USE_LIBRARIES)] ? $env(IN_USE_LIBRARIES) : ""}]
set designs [expr {[info exists env(IN_USE_DESIGNS)] ? $env(IN_USE_DESIGNS) : "reset_launch gated_clock latch_cone"}]
set compared 0
set failed 0
set worst {}

proc fail {message} {
    global failed
    incr failed
    puts "combinational in use: FAILED $message"
}

# REGISTERS
# A cell of the written file is a register when it has an ff, latch or statetable group.
proc registers {library} {
    set result {}
    foreach cell [::twindle::library_cells $library] {
        set group [::twindle::parse_text [::twindle::cell_source $cell $library]]
        foreach kind {ff latch statetable} {
            if {[::twindle::children $group $kind] ne ""} {
                lappend result $cell
                break
            }
        }
    }
    return $result
}

# ONE INSTANCE
# Every arc of the instance, both output edges, delay and slew, against the shipped
# table at the transition and load that report_dcalc prints.
proc check_instance {name shipped} {
    global compared worst
    set cell [get_property [get_cells $name] ref_name]
    set arcs [instance_arcs $name]
    if {$arcs eq ""} {
        fail "$name ($cell) has no delay arc"
        return
    }
    foreach arc $arcs {
        lassign $arc from to
        set label "$name ($cell) $from->$to"
        incr compared
        set library [::twindle::arc_library $cell $from $to]
        if {$library ne $shipped} {
            fail "$label: the calculator takes it from $library"
        }
        foreach analysis {late early} {
            if {[catch {::twindle::sta::merge_blocks [::twindle::sta::report $name $from $to $analysis] $analysis} blocks]} {
                fail "$label $analysis: $blocks"
                continue
            }
            set edges [lsort -unique [lmap pair [dict keys $blocks] {lindex $pair 1}]]
            if {$edges ne {fall rise}} {
                fail "$label $analysis: report_dcalc has the output edges '$edges', not both"
            }
            dict for {pair block} $blocks {
                set toEdge [lindex $pair 1]
                if {![dict exists $block transition] || ![dict exists $block load]} {
                    fail "$label $analysis [join $pair ->]: report_dcalc prints no transition or load"
                    continue
                }
                set transition [dict get $block transition]
                set load [dict get $block load]
                foreach {key kind} [list delay cell_$toEdge slew ${toEdge}_transition] {
                    incr compared
                    set reported [dict get $block $key]
                    set kit [table_value $cell $from $to $kind $shipped $transition $load]
                    set difference [expr {abs($reported - $kit)}]
                    if {![dict exists $worst $key] || $difference > [dict get $worst $key]} {
                        dict set worst $key $difference
                    }
                    if {![same_value $reported $kit]} {
                        fail [format "%s %s %s %s at %.6f ns, %.6f pF: sta %.6f, shipped %.6f" \
                            $label $analysis [join $pair ->] $key $transition $load $reported $kit]
                    }
                }
            }
        }
    }
}

proc run {} {
    global root corner libraries designs
    if {$corner eq "" || $libraries eq ""} {
        error "IN_USE_CORNER and IN_USE_LIBRARIES must be set"
    }
    if {$designs eq ""} {
        error "IN_USE_DESIGNS is empty"
    }

    # LIBRARIES
    # As the path flow reads them: the shipped file first and the registers' file
    # after it. Any further file is read last, as a study run would.
    set names [lassign [::twindle::sta::read_libraries [list [::twindle::kit_path liberty $corner] {*}$libraries]] shipped]
    set registers [registers [lindex $names 0]]
    if {$registers eq ""} {
        error "no register in [lindex $libraries 0]"
    }

    # DESIGNS
    foreach design $designs {
        set source [file join $root designs paths $design]
        read_verilog $source.v
        link_design $design
        read_sdc $source.sdc
        set instances [lsort [lmap instance [get_cells *] {
            expr {[get_property $instance ref_name] in $registers ? [continue] : [get_full_name $instance]}
        }]]
        if {$instances eq ""} {
            error "$design has no combinational instance"
        }
        foreach name $instances {
            check_instance $name $shipped
        }
        puts "combinational in use: $design at $corner, [llength $instances] instances ([join $instances {, }])"
    }
}

if {[catch run message]} {
    fail $message
}
foreach key {delay slew} {
    if {[dict exists $worst $key]} {
        puts [format "combinational in use: largest %s difference from the shipped table %.4f ps" $key [expr {[dict get $worst $key] * 1e3}]]
    }
}
puts "combinational in use: $compared compared, $failed failed"
exit [expr {$failed > 0}]
