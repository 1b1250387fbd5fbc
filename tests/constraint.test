package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require twindle

set cases [file join $root tests cases constraint]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-constraint-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
proc near {value expected {absolute 1e-9}} {
    expr {abs($value - $expected) <= $absolute}
}

proc fresh {args} {
    twindle::forget
    foreach name $args {
        twindle::read_liberty [file join $::cases $name]
    }
}

proc setup_value {cell type edge related constrained args} {
    dict get [twindle::constraint $cell CLK D $type -edge $edge -related_transition $related \
        -constrained_transition $constrained {*}$args] value
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs a script in sta after reading the case library and returns its lines without warnings.
proc run_sta {name body} {
    set script [write_file $name.tcl [string map [list @ROOT@ $::root @CASES@ $::cases] \
        "lappend auto_path @ROOT@/tcl\npackage require twindle\n$body"]]
    set lines {}
    foreach line [split [string trim [exec sta -no_init -no_splash -exit $script 2>@1]] \n] {
        if {![string match {Warning*} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

set crprDesign {
    ::twindle::sta::read_libraries [list @CASES@/checks.lib]
    read_verilog @CASES@/crpr.v
    link_design crpr
    create_clock -name clk -period 2 [get_ports clk]
    set_propagated_clock [all_clocks]
    set_input_transition 0.05 [all_inputs]
    set_load 0.01 [get_ports q]
}

# Each check as type, edge, status, crpr and whether required time and slack agree with
# sta's own for the same path end.
set printChecks {
    foreach path [::twindle::sta::register_paths] {
        set check [dict get $path check]
        if {[dict get $check status] ne "checked"} {
            puts [list [dict get $check type] [dict get $path edge] [dict get $check reason]]
            continue
        }
        set agree {}
        foreach key {required slack} {
            lappend agree [dict get [::twindle::sta::check_judge [dict get $check sta_$key] [dict get $check $key]] pass]
        }
        puts [list [dict get $check type] [dict get $path edge] [format %.6f [dict get $check crpr]] {*}$agree]
    }
}

fresh checks.lib

# TABLES BY TIMING TYPE
test table-1.1 {two rise_constraint tables between CLK and D fail without a timing_type} -body {
    twindle::table flop CLK D rise_constraint
} -returnCodes error -match glob -result {*checks.lib:34: flop has 2 tables rise_constraint from CLK to D (setup_rising '', hold_rising '')}

test table-1.2 {-timing_type tells setup from hold} -body {
    list [lindex [dict get [twindle::table flop CLK D rise_constraint -timing_type setup_rising] values] 0] \
        [lindex [dict get [twindle::table flop CLK D rise_constraint -timing_type hold_rising] values] 0]
} -result {{0.1 0.13 0.19} {-0.03 -0.06 -0.11}}

test table-1.3 {a choice that is already unique is the same with and without -timing_type} -body {
    list [expr {[twindle::table flop CLK CLK rise_constraint] eq [twindle::table flop CLK CLK rise_constraint -timing_type min_pulse_width]}] \
        [expr {[twindle::table flop CLK Q cell_rise] eq [twindle::table flop CLK Q cell_rise -timing_type rising_edge]}]
} -result {1 1}

test table-1.4 {an unknown timing_type fails with its name} -body {
    twindle::table flop CLK D rise_constraint -timing_type setup_rissing
} -returnCodes error -result {timing_type 'setup_rissing' is not a Liberty timing_type}

test table-1.5 {a timing_type without a table fails} -body {
    twindle::table flop CLK D rise_constraint -timing_type recovery_rising
} -returnCodes error -match glob -result {*checks.lib:34: flop has no rise_constraint from CLK to D of timing_type recovery_rising}

# LOOKUP
# Setup rise has rows 0.02, 0.1 and 0.4 ns of related transition and columns 0.01, 0.05
# and 0.2 ns of constrained transition, with corners 0.100, 0.190, 0.040 and 0.150.
test constraint-1.1 {off the grid in both axes, against values worked by hand} -body {
    # u = 0.25 and v = 0.75. Setup rows give 0.100 + 0.75 * 0.030 = 0.1225 and
    # 0.080 + 0.75 * 0.035 = 0.10625, and 0.1225 - 0.25 * 0.01625 = 0.1184375. Hold rows
    # give -0.0525 and -0.03625, and -0.0525 + 0.25 * 0.01625 = -0.0484375.
    list [near [setup_value flop setup_rising rise 0.04 0.04] 0.1184375] \
        [near [setup_value flop hold_rising rise 0.04 0.04] -0.0484375]
} -result {1 1}

test constraint-1.2 {last interval of both axes} -body {
    # u = 0.75 and v = 0.25. Rise rows 0.12875 and 0.10125 give 0.108125, fall rows 0.1775
    # and 0.14 give 0.149375.
    list [near [setup_value flop setup_rising rise 0.325 0.0875] 0.108125] \
        [near [setup_value flop setup_rising fall 0.325 0.0875] 0.149375]
} -result {1 1}

test constraint-1.3 {past the last and below the first index of each axis} -body {
    # related 0.55 (u = 1.5 on the last interval) at v = 0.5: 0.1425 - 1.5 * 0.025 = 0.105
    # related 0 (u = -0.25) at v = 0.5: 0.115 + 0.25 * 0.0175 = 0.119375
    # constrained 0.35 (v = 2 on the last interval) at u = 0.5: 0.2375
    # constrained 0 (v = -0.25) at u = 0.5: 0.081875
    list [near [setup_value flop setup_rising rise 0.55 0.125] 0.105] \
        [near [setup_value flop setup_rising rise 0 0.03] 0.119375] \
        [near [setup_value flop setup_rising rise 0.06 0.35] 0.2375] \
        [near [setup_value flop setup_rising rise 0.06 0] 0.081875]
} -result {1 1 1 1}

test constraint-1.4 {a grid point gives its own value} -body {
    lmap point {{0.02 0.01} {0.4 0.2} {0.1 0.05} {0.4 0.01} {0.02 0.2}} {
        format %.3f [setup_value flop setup_rising rise {*}$point]
    }
} -result {0.100 0.150 0.115 0.040 0.190}

test constraint-1.5 {the constrained transition as variable_1 gives the same values} -body {
    set result {}
    foreach {type related constrained expected} {
        setup_rising 0.04 0.04 0.1184375   setup_rising 0.325 0.0875 0.108125
        setup_rising 0.55 0.125 0.105      setup_rising 0.06 0.35 0.2375
        hold_rising 0.04 0.04 -0.0484375   setup_rising 0.4 0.01 0.040
    } {
        lappend result [near [setup_value flop_reversed $type rise $related $constrained] $expected]
    }
    set result
} -result {1 1 1 1 1 1}

test constraint-1.6 {a table of one related_pin_transition axis} -body {
    # Rise 0.20, 0.24 and 0.36 at 0.02, 0.1 and 0.4 ns: 0.21 at u = 0.25, 0.33 at u = 0.75
    # of the last interval and 0.42 at u = 1.5. Fall 0.22 + 0.75 * 0.08 = 0.28.
    set values {}
    foreach {edge related} {rise 0.04 rise 0.325 rise 0.55 fall 0.325} {
        lappend values [dict get [twindle::constraint flop CLK CLK min_pulse_width -edge $edge -related_transition $related] value]
    }
    list [near [lindex $values 0] 0.21] [near [lindex $values 1] 0.33] [near [lindex $values 2] 0.42] [near [lindex $values 3] 0.28]
} -result {1 1 1 1}

test constraint-1.7 {an axis whose transition is not given fails} -body {
    twindle::constraint flop CLK D setup_rising -edge rise -related_transition 0.1
} -returnCodes error -match glob -result {*checks.lib:*: flop rise_constraint from CLK to D of timing_type setup_rising has a constrained_pin_transition axis, which needs -constrained_transition}

test constraint-1.8 {an unknown timing_type and a delay type fail with their names} -body {
    list [catch {setup_value flop setup_rissing rise 0.1 0.1} message] $message \
        [catch {setup_value flop rising_edge rise 0.1 0.1} message] [string match {timing_type 'rising_edge' is not a constraint type, *} $message]
} -result {1 {timing_type 'setup_rissing' is not a constraint type, expected one of setup_rising, setup_falling, hold_rising, hold_falling, recovery_rising, recovery_falling, removal_rising, removal_falling, non_seq_setup_rising, non_seq_setup_falling, non_seq_hold_rising, non_seq_hold_falling, min_pulse_width, minimum_period} 1 1}

test constraint-1.9 {a missing table fails} -body {
    list [catch {setup_value flop recovery_rising rise 0.1 0.1} message] [file tail $message] \
        [catch {setup_value flop_reversed setup_rising fall 0.1 0.1} message] [file tail $message]
} -result {1 {checks.lib:34: flop has no rise_constraint from CLK to D of timing_type recovery_rising} 1 {checks.lib:129: flop_reversed has no fall_constraint from CLK to D of timing_type setup_rising}}

test constraint-1.10 {a garbled value fails with the line of its table} -body {
    fresh garbled.lib
    setup_value flop_garbled setup_rising rise 0.1 0.1
} -cleanup {
    fresh checks.lib
} -returnCodes error -match glob -result {*garbled.lib:37: '0.1l5' is not a number}

# Setup when SE and when !SE cross: at 0.02 and 0.01 ns the second group is larger
# (0.140 against 0.100), at 0.4 and 0.01 ns the first (0.040 against 0.020). Hold goes the
# other way: the first at 0.02 (-0.030 against -0.050), the second at 0.4 (0.045 against 0.025).
test constraint-2.1 {setup takes the largest of the possible groups, in both orders} -body {
    lmap point {{0.02 0.01} {0.4 0.01}} {
        set result [twindle::constraint flop_when CLK D setup_rising -edge rise -related_transition [lindex $point 0] \
            -constrained_transition [lindex $point 1]]
        list [format %.3f [dict get $result value]] [dict get $result when]
    }
} -result {{0.140 !SE} {0.040 SE}}

test constraint-2.2 {hold takes the largest of the possible groups, in both orders} -body {
    lmap point {{0.02 0.01} {0.4 0.01}} {
        set result [twindle::constraint flop_when CLK D hold_rising -edge rise -related_transition [lindex $point 0] \
            -constrained_transition [lindex $point 1]]
        list [format %.3f [dict get $result value]] [dict get $result when]
    }
} -result {{-0.030 SE} {0.045 !SE}}

test constraint-2.3 {-state rules out a group and -when names one} -body {
    list [format %.3f [setup_value flop_when setup_rising rise 0.02 0.01 -state {SE 1}]] \
        [format %.3f [setup_value flop_when setup_rising rise 0.02 0.01 -state {SE 0}]] \
        [format %.3f [setup_value flop_when setup_rising rise 0.4 0.01 -when !SE]] \
        [format %.3f [setup_value flop_when setup_rising rise 0.02 0.01 -when SE]]
} -result {0.100 0.140 0.020 0.100}

test constraint-2.4 {a -when that matches no group fails} -body {
    setup_value flop_when setup_rising rise 0.02 0.01 -when SE&D
} -returnCodes error -match glob -result {*: flop_when has no rise_constraint from CLK to D of timing_type setup_rising when 'SE&D'}

test constraint-3.1 {garbled options fail} -body {
    set result {}
    foreach options {
        {-edge up -related_transition 0.1 -constrained_transition 0.1}
        {-related_transition 0.1 -constrained_transition 0.1}
        {-edge rise -related_transition -0.1 -constrained_transition 0.1}
        {-edge rise -related_transition 0.1 -constrained_transition 0x10}
        {-edge rise -related_transition 0.1 -constrained_transition 0.1 -state {SE}}
        {-edge rise -related_transition 0.1 -constrained_transition 0.1 -load 0.1}
    } {
        catch {twindle::constraint flop_when CLK D setup_rising {*}$options} message
        lappend result $message
    }
    set result
} -result {{-edge 'up' is not rise or fall} {option -edge is required} {-related_transition '-0.1' is not a non-negative decimal number} {-constrained_transition '0x10' is not a non-negative decimal number} {-state 'SE' is not a list of pins and values} {unknown option -load, expected one of -edge, -related_transition, -constrained_transition, -when, -state, -library}}

test constraint-3.2 {a library in ps reads in ns} -setup {
    # Every number of an index or values group is scaled, the delay tables too, which
    # these lookups do not read. Hold rows at u = 0.75 and v = 0.25 of the last
    # intervals are -0.0575 and -0.02875, which give -0.0359375.
    set lines {}
    foreach line [split [read [set channel [open [file join $cases checks.lib] r]]] \n] {
        if {[regexp {index_\d|values|^\s*"} $line]} {
            set line [regsub -all {(-?[0-9]+\.[0-9]+)} $line {[expr {\1 * 1000}]}]
            set line [subst -nobackslashes -novariables $line]
        }
        lappend lines $line
    }
    close $channel
    set text [string map {{time_unit : "1ns"} {time_unit : "1ps"} twindle_checks twindle_checks_ps} [join $lines \n]]
    twindle::forget
    twindle::read_liberty [write_file checks_ps.lib $text]
} -body {
    list [dict get [twindle::table flop CLK D rise_constraint -timing_type setup_rising] index_1] \
        [near [setup_value flop setup_rising rise 0.04 0.04] 0.1184375] \
        [near [setup_value flop hold_rising rise 0.325 0.0875] -0.0359375]
} -cleanup {
    fresh checks.lib
} -result {{20.0 100.0 400.0} 1 1}

# JUDGE
test judge-1.1 {just inside 0.5 % passes in both signs} -body {
    lmap calculated {2.0099 1.9901} {dict get [::twindle::sta::check_judge 2.0 $calculated] pass}
} -result {1 1}

test judge-1.2 {just past 0.5 % fails in both signs} -body {
    lmap calculated {2.0101 1.9899} {dict get [::twindle::sta::check_judge 2.0 $calculated] pass}
} -result {0 0}

test judge-1.3 {below 20 ps the bound is 0.1 ps, just inside and just past in both signs} -body {
    lmap calculated {0.00509 0.00491 0.00511 0.00489} {dict get [::twindle::sta::check_judge 0.005 $calculated] pass}
} -result {1 1 0 0}

test judge-1.4 {a negative value is held to 0.5 % of its size} -body {
    lmap calculated {-0.0301 -0.0299 -0.0302 -0.0298} {dict get [::twindle::sta::check_judge -0.03 $calculated] pass}
} -result {1 1 0 0}

test judge-1.5 {a garbled, empty or NaN value fails} -body {
    lmap pair {{2.0x 2.0} {2.0 {}} {NaN 2.0}} {
        catch {::twindle::sta::check_judge {*}$pair} message
        set message
    }
} -result {{reported value '2.0x' is not a number} {calculated value '' is not a number} {reported value 'NaN' is not a number}}

# REPORT PARSER
# The report is made afresh by sta from the case design, so it is not committed.
set reportText ""
catch {
    set reportText [join [run_sta report [string cat $crprDesign {
        sta::redirect_string_begin
        report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap} -digits 6
        puts [sta::redirect_string_end]
    }]] \n]
}

test parse-1.1 {hold and setup paths of the case design} -body {
    lmap path [::twindle::sta::parse_checks $reportText] {
        list [dict get $path type] [dict get $path check] [dict get $path edge_time] [dict get $path crpr] \
            [dict get $path constraint] [dict get $path required] [dict get $path slack] \
            [dict get $path clock_pin pin] [dict get $path clock_pin slew] [lindex [dict get $path pins] end]
    }
} -result {{min hold 0.0 0.03 -0.042522 0.032376 0.344959 capture/CLK 0.036085 {pin capture/D edge rise slew 0.031343 time 0.377335}} {max setup 2.0 0.03 0.15779 1.947108 1.519522 capture/CLK 0.033605 {pin capture/D edge fall slew 0.026267 time 0.427586}}}

test parse-1.2 {the data pins keep their order and edges} -body {
    lmap pin [dict get [lindex [::twindle::sta::parse_checks $reportText] 1] pins] {
        list [dict get $pin pin] [dict get $pin edge]
    }
} -result {{clk rise} {buffer/X rise} {launch/CLK rise} {launch/Q fall} {capture/D fall}}

test parse-1.3 {a garbled number fails with its line} -body {
    ::twindle::sta::parse_checks [string map {-0.042522 -0.04252x} $reportText]
} -returnCodes error -match regexp -result {^report_checks line \d+: garbled delay '-0.04252x'$}

test parse-1.4 {an unknown line fails with its line} -body {
    ::twindle::sta::parse_checks [string map {"clock reconvergence pessimism" "clock skew adjustment"} $reportText]
} -returnCodes error -match regexp -result {^report_checks line \d+: 'clock skew adjustment' is not understood$}

test parse-1.5 {a path cut before its slack fails} -body {
    set cut [string first "slack (MET)" $reportText]
    ::twindle::sta::parse_checks [string range $reportText 0 [expr {$cut - 45}]]
} -returnCodes error -result {report_checks line 1: the path from launch has no slack}

test parse-1.6 {a report without paths gives none} -body {
    ::twindle::sta::parse_checks "No paths found.\n"
} -result {}

# CHECKS IN STA
test sta-1.1 {required time and slack of every path agree with sta, with the clock buffer's spread as credit} -body {
    lsort [run_sta crpr [string cat $crprDesign $printChecks]]
} -result {{hold fall 0.030000 1 1} {hold rise 0.030000 1 1} {setup fall 0.030000 1 1} {setup rise 0.030000 1 1}}

test sta-1.2 {an ideal clock takes its own transition and no credit} -body {
    lsort [run_sta ideal [string cat $crprDesign {
        unset_propagated_clock [all_clocks]
        set_clock_transition 0.04 [all_clocks]
    } $printChecks]]
} -result {{hold fall 0.000000 1 1} {hold rise 0.000000 1 1} {setup fall 0.000000 1 1} {setup rise 0.000000 1 1}}

test sta-1.3 {a clock uncertainty leaves every path not checked} -body {
    lsort -unique [lmap line [run_sta uncertainty [string cat $crprDesign {
        set_clock_uncertainty 0.02 [all_clocks]
    } $printChecks]] {lindex $line 2}]
} -result {{the SDC sets set_clock_uncertainty, which the calculator does not apply}}

test sta-1.4 {a written library without constraints leaves every path not checked} -body {
    lsort -unique [lmap line [run_sta written [string map {{checks.lib]} {checks.lib @CASES@/delays_only.lib]}} \
        [string cat $crprDesign [string map {register_paths {register_paths -written twindle_checks_delays}} $printChecks]]]] {
        lindex $line 2
    }]
} -result {{the written library twindle_checks_delays has no hold_rising group from CLK to D of flop, which sta takes from twindle_checks} {the written library twindle_checks_delays has no setup_rising group from CLK to D of flop, which sta takes from twindle_checks}}

test sta-1.5 {captures that are no flip-flop are reported as not checked} -body {
    lsort -unique [run_sta unchecked {
        set shipped [::twindle::kit_path liberty tt_025C_1v80]
        ::twindle::sta::read_libraries [list $shipped]
        read_verilog @CASES@/unchecked.v
        link_design unchecked
        create_clock -name clk -period 4 [get_ports clk]
        set_propagated_clock [all_clocks]
        set_input_transition 0.1 [all_inputs]
        foreach path [::twindle::sta::register_paths] {
            set check [dict get $path check]
            puts [list [dict get $path capture] [dict get $check type] [dict get $check status] [dict get $check reason]]
        }
    }]
} -result {{gate/B hold {not checked} {clock-gating check at gate/B, which is not timed}} {gate/B setup {not checked} {clock-gating check at gate/B, which is not timed}} {icg/GATE hold {not checked} {capture icg (sky130_fd_sc_hd__dlclkp_1) is a clock gate, not a flip-flop}} {icg/GATE setup {not checked} {capture icg (sky130_fd_sc_hd__dlclkp_1) is a clock gate, not a flip-flop}} {latch/D hold {not checked} {capture latch (sky130_fd_sc_hd__dlxtp_1) is a latch, not a flip-flop}} {latch/D setup {not checked} {capture latch (sky130_fd_sc_hd__dlxtp_1) is a latch, not a flip-flop}}}

# COMPARISON FLOW
test flow-1.1 {the comparison on the shipped library finds every path within the bound} -body {
    set code [catch {exec env CHECKS_CORNER=tt_025C_1v80 sta -no_init -no_splash -exit \
        [file join $root flow sta checks_compare.tcl] 2>@1} output]
    list $code [lindex [split [string trim $output] \n] end]
} -match glob -result {0 {checks: * compared, 0 failed}}

test flow-1.2 {a missing library fails the comparison} -body {
    set code [catch {exec env CHECKS_CORNER=tt_025C_1v80 CHECKS_LIBRARIES=[file join $cases nokit.lib] \
        sta -no_init -no_splash -exit [file join $root flow sta checks_compare.tcl] 2>@1} output]
    list $code [lsearch -all -inline -glob [split $output \n] checks:*]
} -result "1 {{checks: FAILED setup: library [file join $cases nokit.lib] is missing} {checks: 0 compared, 1 failed}}"

set failures $::tcltest::numTests(Failed)
# CHECKS AGAINST REPORT_CHECKS
# make check runs make checks-compare on the written library first and keeps its log. A
# missing log or a summary that is not the last line fails.
test checks-log-1.1 {every setup and hold check of the timed-path designs agrees with report_checks} -body {
    set log [file join $root build logs checks-compare.log]
    if {![file exists $log]} {
        error "$log: missing, make check runs make checks-compare first"
    }
    set channel [open $log r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set last [lindex $lines end]
    list [regexp {^checks: ([0-9]+) compared, 0 failed$} $last -> count] [expr {[info exists count] && $count > 0}]
} -result {1 1}

cleanupTests
file delete -force $scratch
if {$failures > 0} {
    exit 1
}
