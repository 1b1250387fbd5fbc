source [file join [file dirname [file normalize [info script]]] prologue.tcl]
if {[info commands ::twindle::sta::register_paths] eq ""} {
    source [file join $root tcl twindle paths.tcl]
}

# A written library lacks setup, hold and width groups and some internal pins of the
# shipped cells, and linking one against the other warns for each.
suppress_msg 1110 1111

# SETTINGS
# CHECKS_LIBRARIES are read after the shipped file, and the first of them must then
# hold every capture register and its constraints.
set corner [expr {[info exists env(CHECKS_CORNER)] ? $env(CHECKS_CORNER) : ""}]
set written [expr {[info exists env(CHECKS_LIBRARIES)] ? $env(CHECKS_LIBRARIES) : ""}]
set designs [expr {[info exists env(CHECKS_DESIGNS)] ? $env(CHECKS_DESIGNS) : ""}]
set reportFields {slew cap input_pins}

# RESULTS
set compared 0
set failed 0
set worst {}
set context ""

proc fail {message} {
    global failed context
    incr failed
    puts "checks: FAILED $context: $message"
}

proc judge {what reported calculated} {
    global worst
    set verdict [::twindle::sta::check_judge $reported $calculated]
    set difference [dict get $verdict difference]
    if {![dict exists $worst $what] || $difference > [dict get $worst $what]} {
        dict set worst $what $difference
    }
    if {![dict get $verdict pass]} {
        fail [format "%s report_checks %.6f calculator %.6f, off by %.4f ps" $what $reported $calculated [expr {$difference * 1e3}]]
    }
    return [dict get $verdict pass]
}

# Differences that the bound does not hold, printed to explain a miss.
proc note {what reported calculated} {
    global worst
    set difference [expr {abs($calculated - $reported)}]
    if {![dict exists $worst $what] || $difference > [dict get $worst $what]} {
        dict set worst $what $difference
    }
}

# PATH KEY
# report_checks lists the clock pins of the launch path only for a propagated clock.
proc calculator_key {path} {
    set pins [dict get $path pins]
    if {[dict get $path ideal]} {
        set pins [lrange $pins [expr {[dict get $path clock_pins] - 1}] end]
    }
    return [list [dict get {late max early min} [dict get $path analysis]] $pins]
}

proc reported_key {path} {
    return [list [dict get $path type] [lmap pin [dict get $path pins] {list [dict get $pin pin] [dict get $pin edge]}]]
}

# ONE DESIGN
proc check_design {design written} {
    global root corner reportFields context compared
    set context $design
    set source [file join $root designs paths $design]
    read_verilog $source.v
    link_design $design
    set constraints [expr {[file exists $source.$corner.sdc] ? "$source.$corner.sdc" : "$source.sdc"}]
    read_sdc $constraints

    set calculated {}
    foreach path [::twindle::sta::register_paths -written $written] {
        dict lappend calculated [calculator_key $path] $path
    }
    sta::redirect_string_begin
    set code [catch {report_checks -path_delay min_max -format full_clock_expanded -fields $reportFields -digits 6 \
        -group_path_count 1000 -endpoint_path_count 1000} message]
    set text [sta::redirect_string_end]
    if {$code} {
        error "report_checks: $message"
    }
    set reported [::twindle::sta::parse_checks $text]
    if {[llength $reported] == 0} {
        error "report_checks found no paths in $design"
    }

    # MATCHING
    set matched {}
    foreach entry $reported {
        set key [reported_key $entry]
        set context "$design [dict get $entry type] [dict get $entry startpoint] to [dict get $entry endpoint]\
            [dict get [lindex [dict get $entry pins] end] edge]"
        if {![dict exists $calculated $key]} {
            incr compared
            fail "path missing from the calculator"
            continue
        }
        if {[llength [dict get $calculated $key]] != 1 || $key in $matched} {
            incr compared
            fail "path matched twice"
            continue
        }
        lappend matched $key
        compare_path $entry [lindex [dict get $calculated $key] 0]
    }
    foreach key [dict keys $calculated] {
        if {$key ni $matched} {
            set path [lindex [dict get $calculated $key] 0]
            set context "$design [dict get $path analysis] [dict get $path launch] to [dict get $path capture] [dict get $path edge]"
            incr compared
            fail "path missing from report_checks"
        }
    }
    puts "checks: $design with $constraints, [llength $reported] paths reported, [llength $matched] matched"
}

# ONE PATH
proc compare_path {entry path} {
    global compared context
    incr compared
    set check [dict get $path check]
    if {[dict get $check status] ne "checked"} {
        fail "[dict get $check type] not checked: [dict get $check reason]"
        return
    }
    if {[dict get $check type] ne [dict get $entry check]} {
        fail "calculator has a [dict get $check type] check, report_checks a [dict get $entry check] check"
        return
    }

    # The constraint is also looked up at sta's own slews, which holds the table and its
    # choice apart from the slews of the walk.
    set clockPin [dict get $entry clock_pin]
    set dataPin [lindex [dict get $entry pins] end]
    if {[dict get $clockPin pin] ne [dict get $check clock_pin]} {
        fail "capture clock pin [dict get $check clock_pin], report_checks [dict get $clockPin pin]"
        return
    }
    set capture [[get_pins [dict get $dataPin pin]] instance]
    set atStaSlews [::twindle::constraint [get_property $capture ref_name] \
        [get_property [get_pins [dict get $clockPin pin]] lib_pin_name] [get_property [get_pins [dict get $dataPin pin]] lib_pin_name] \
        [dict get $check timing_type] -edge [dict get $dataPin edge] -related_transition [dict get $clockPin slew] \
        -constrained_transition [dict get $dataPin slew] -library [dict get $check library]]

    set passed 1
    foreach {what reported calculated} [list \
        edge_time [dict get $entry edge_time] [dict get $check edge_time] \
        crpr [dict get $entry crpr] [dict get $check crpr] \
        constraint [dict get $entry constraint] [dict get $atStaSlews value] \
        required [dict get $entry required] [dict get $check required] \
        slack [dict get $entry slack] [dict get $check slack]] {
        set passed [expr {[judge $what $reported $calculated] && $passed}]
    }
    foreach {what reported calculated} [list \
        walk_constraint [dict get $entry constraint] [dict get $check constraint] \
        data_arrival [dict get $entry arrival] [dict get $check data_arrival] \
        data_transition [dict get $dataPin slew] [dict get $check data_transition] \
        clock_arrival [expr {[dict get $clockPin time] - [dict get $entry edge_time]}] [dict get $check clock_arrival] \
        clock_transition [dict get $clockPin slew] [dict get $check clock_transition]] {
        note $what $reported $calculated
    }
    puts [format "checks: %-48s %-5s required %9.6f sta %9.6f  slack %9.6f sta %9.6f  %s %9.6f sta %9.6f  %s" $context \
        [dict get $check type] [dict get $check required] [dict get $entry required] [dict get $check slack] \
        [dict get $entry slack] [dict get $check type] [dict get $check constraint] [dict get $entry constraint] \
        [expr {$passed ? "ok" : "FAILED"}]]
}

proc run {} {
    global root corner written designs context
    set context setup
    if {$corner eq ""} {
        error "CHECKS_CORNER is not set"
    }

    # LIBRARIES
    set names [::twindle::sta::read_libraries [list [::twindle::kit_path liberty $corner] {*}$written]]
    set registers [expr {[llength $names] > 1 ? [lindex $names 1] : ""}]
    puts "checks: libraries [join $names {, }] at $corner[expr {$registers eq "" ? "" : ", registers from $registers"}]"

    # DESIGNS
    if {$designs eq ""} {
        set designs [lsort [lmap file [glob -directory [file join $root designs paths] *.v] {file rootname [file tail $file]}]]
    }
    foreach design $designs {
        if {[catch {check_design $design $registers} message]} {
            set context $design
            fail $message
        }
    }
}

if {[catch run message]} {
    fail $message
}

# SUMMARY
foreach what {edge_time crpr constraint required slack walk_constraint data_arrival data_transition clock_arrival clock_transition} {
    if {[dict exists $worst $what]} {
        puts [format "checks: worst %s difference %.4f ps" $what [expr {[dict get $worst $what] * 1e3}]]
    }
}
puts "checks: $compared compared, $failed failed"
exit [expr {$failed > 0 || $compared == 0}]
