package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases paths]
source [file join $root char load.tcl]
source [file join $root tcl twindle paths.tcl]
source [file join $root flow paths repair.tcl]
source [file join $root flow paths compare.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc plan {} {
    global cases
    set plan [read_text [file join $cases plan.tcl]]
    dict set plan netlists [file join $cases netlists]
    dict set plan cells /tmp/cells.spice
    return $plan
}

proc written {} {
    global cases
    return [read_text [file join $cases path_1.sp]]
}

proc repaired {} {
    ::twindle::paths::repair [written] [plan]
}

proc matching {pattern {deck ""}} {
    if {$deck eq ""} {
        set deck [repaired]
    }
    lsearch -all -inline -regexp [split [dict get $deck text] \n] $pattern
}

proc window {} {
    set deck [::twindle::paths::parse_deck [written]]
    ::twindle::paths::window [::twindle::paths::clock_edges $deck clk 1.8 0.5] rise
}

# CLOCK WINDOW
# The canned source rises through 0.9 V at 0.2, 2.2 and 4.2 ns and falls at 1.2 ns between.
test window-1.1 {edges and the measure window of the canned clock source} -body {
    set window [window]
    lmap key {first measured open close stop ramp} {format %.4f [expr {[dict get $window $key] * 1e9}]}
} -result {0.2000 2.2000 1.7000 3.1000 3.2000 0.1666}

test window-1.2 {one rising edge is not enough} -body {
    ::twindle::paths::window {{rise 2e-10 1e-10} {fall 1.2e-9 1e-10}} rise
} -returnCodes error -result {the clock source has 1 rise edges, two are needed}

test window-1.3 {a deck without the clock source fails} -body {
    set deck [::twindle::paths::parse_deck [string map {"v1 clk 0 pwl(" "v1 clk 0 0.0"} [written]]]
    ::twindle::paths::clock_edges $deck clk 1.8 0.5
} -returnCodes error -result {deck has no pwl source on the clock port clk}

# SUBCIRCUITS
test netlists-1.1 {the deck includes the cell netlists and no longer the shells} -body {
    list [matching {^\.include}] [llength [matching {path_1\.subckt}]]
} -result {{{.include "models.spice"} {.include "/tmp/cells.spice"}} 0}

test netlists-1.2 {every placed cell has its netlist, the capture cell too} -body {
    regexp -all -inline -line {^\.subckt \S+} [dict get [repaired] cells]
} -result {{.subckt sky130_fd_sc_hd__dfrtp_4} {.subckt sky130_fd_sc_hd__dfxtp_1} {.subckt sky130_fd_sc_hd__dlclkp_1} {.subckt sky130_fd_sc_hd__inv_1}}

test netlists-1.3 {a missing netlist fails} -body {
    set plan [plan]
    dict set plan netlists [file join $cases nowhere]
    ::twindle::paths::repair [written] $plan
} -returnCodes error -match glob -result {no extracted netlist for sky130_fd_sc_hd__d*}

test netlists-1.4 {a deck without the shell include fails} -body {
    ::twindle::paths::repair [string map {{.include "path_1.subckt"} {}} [written]] [plan]
} -returnCodes error -result {deck does not include the shell file path_1.subckt}

test shells-1.1 {shells hold the ports only} -body {
    ::twindle::paths::shells {sky130_fd_sc_hd__inv_1} [file join $cases netlists]
} -result ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"

# SIDE INPUTS
test side-1.1 {GATE of dlclkp_1 and RESET_B of dfrtp_4 are held at VDD} -body {
    matching {^v\d+ (icg/GATE|launch/RESET_B) }
} -result {{v1 icg/GATE 0 1.800 ; held high} {v2 launch/RESET_B 0 1.800 ; held high}}

test side-1.2 {the written deck ties both low} -body {
    lsearch -all -inline -regexp [split [written] \n] {^v\d+ (icg/GATE|launch/RESET_B) }
} -result {{v1 icg/GATE 0 0.000} {v2 launch/RESET_B 0 0.000}}

test side-1.3 {a clock gate without a GATE source fails} -body {
    ::twindle::paths::repair [string map {"v1 icg/GATE 0 0.000\n" ""} [written]] [plan]
} -returnCodes error -result {stage2: no source holds icg/GATE of sky130_fd_sc_hd__dlclkp_1}

# LAUNCH DATA
# Q rises on the measured edge, so D is low for the first edge and rises around 1.7 ns.
test launch-1.1 {the launch D sets the opposite state on the first edge} -body {
    matching {^v\d+ launch/D }
} -result {{v1 launch/D 0 pwl(0 0.000 1.616700e-09 0.000 1.783300e-09 1.800) ; opposite state on the first edge}}

test launch-1.2 {a launch D without its source fails} -body {
    ::twindle::paths::repair [string map {"v1 launch/D 0 1.800\n" ""} [written]] [plan]
} -returnCodes error -result {no source ties the launch input launch/D}

test launch-1.3 {a launch D tied against the edge of Q fails} -body {
    ::twindle::paths::repair [string map {"v1 launch/D 0 1.800" "v1 launch/D 0 0.000"} [written]] [plan]
} -returnCodes error -result {the launch input launch/D is tied to 0.000 V but launch/Q rises}

# RESISTORS
test resistors-1.1 {every net resistor of the canned deck is a short and becomes 1 ohm} -body {
    set deck [repaired]
    list [dict get $deck shorts] [dict get $deck wires] [lsort -unique [lmap line [matching {^R\d+ } $deck] {lindex $line 3}]]
} -result {5 0 1.0}

test resistors-1.2 {the written deck has 1e-4 ohm} -body {
    lsort -unique [lmap line [lsearch -all -inline -regexp [split [written] \n] {^R\d+ }] {lindex $line end}]
} -result {1.000e-04}

# LOADS AND CAPTURE CELL
test loads-1.1 {the set_load capacitor sits on the driver of its net} -body {
    matching {^cload}
} -result {{cload1 u1/Y 0 4.000000e-15}}

test loads-1.2 {a dfxtp_1 is placed on the capture pin} -body {
    matching {^(xcapture|vsupply) }
} -result {{xcapture 0 capture/D 0 0 supply supply capture/Q sky130_fd_sc_hd__dfxtp_1} {vsupply supply 0 1.800}}

test loads-1.3 {a load on a node off the path fails} -body {
    set plan [plan]
    dict set plan loads {n9/Y 1e-15}
    ::twindle::paths::repair [written] $plan
} -returnCodes error -result {set_load node n9/Y is not on the path of the deck}

test loads-1.4 {a capture pin that is not the end of the path fails} -body {
    set plan [plan]
    dict set plan capture pin CLK
    ::twindle::paths::repair [written] $plan
} -returnCodes error -result {capture pin capture/CLK is not the end of the deck's path}

# MEASURES
test measures-1.1 {one transient at the step limit, no .tran and no .print left} -body {
    set deck [repaired]
    list [matching {^tran } $deck] [llength [matching {^\.(tran|print)} $deck]] [matching {^set num_threads} $deck]
} -result {{{tran 1.000000e-12 3.200000e-09 0 1.000000e-12}} 0 {{set num_threads=1}}}

test measures-1.2 {the arrival is taken on the second edge, from the clock port} -body {
    matching {^meas tran arrival }
} -result {{meas tran arrival trig v(clk) val=0.9 rise=1 td=1.700000e-09 targ v(capture/D) val=0.9 fall=1 td=1.700000e-09}}

test measures-1.3 {the launch register is read before and after the measured edge} -body {
    lmap line [matching {^meas tran (launch|capture)_}] {lrange $line 2 end}
} -result {{launch_before find v(launch/Q) at=1.700000e-09} {launch_after find v(launch/Q) at=3.100000e-09} {capture_before find v(capture/D) at=1.700000e-09} {capture_after find v(capture/D) at=3.100000e-09}}

test measures-1.4 {a deck without .tran fails} -body {
    ::twindle::paths::repair [string map {".tran 1e-13 6.2e-09" ""} [written]] [plan]
} -returnCodes error -result {deck has no .tran line}

test measures-1.5 {a deck of another path fails} -body {
    set plan [plan]
    dict set plan pins [lreplace [dict get $plan pins] 5 5 {u2/A rise}]
    ::twindle::paths::repair [written] $plan
} -returnCodes error -match glob -result {deck path * is not the calculator's path *}

# LAUNCH SWITCHING
# measures.out is the ngspice output of the canned deck repaired with the extracted netlists.
proc measured {{map {}}} {
    global cases
    set output [string map $map [read_text [file join $cases measures.out]]]
    set deck [::twindle::paths::parse_deck [written]]
    ::twindle::paths::measured_arrival [::twindle::char::method::parse_measures $output] $deck 1.8
}

test switch-1.1 {the arrival of a deck whose launch register switched} -body {
    format %.4f [measured]
} -result 0.5685

test switch-1.2 {a launch register already at its final state fails} -body {
    measured {"launch_before       =  9.343826e-06" "launch_before       =  1.799000e+00"}
} -returnCodes error -match glob -result {launch/Q before the measured edge: output at 1.799 V has not settled*}

test switch-1.3 {a launch register that never switches fails} -body {
    measured {"launch_after        =  1.799890e+00" "launch_after        =  4.000000e-03"}
} -returnCodes error -match glob -result {launch/Q after the measured edge: *}

test switch-1.4 {a capture pin that starts at its final state fails} -body {
    measured {"capture_before      =  1.799999e+00" "capture_before      =  1.000000e-03"}
} -returnCodes error -match glob -result {capture/D before the measured edge: *}

test switch-1.5 {a launch output that crosses after the capture pin fails} -body {
    measured {"launch              =  5.239491e-10 targ=  2.723949e-09" "launch              =  5.239491e-10 targ=  2.778949e-09"}
} -returnCodes error -match glob -result {launch/Q switches at * s, after the capture pin}

test switch-1.6 {a failed arrival measure fails} -body {
    measured {"arrival             =  5.684998e-10 targ=  2.768500e-09 trig=  2.200000e-09" "meas tran arrival failed!"}
} -returnCodes error -result {measure arrival failed}

# COMPARISON
test judge-1.1 {the error is taken against ngspice} -body {
    set verdict [::twindle::paths::judge 0.5 0.54]
    list [format %.2f [dict get $verdict error]] [dict get $verdict pass]
} -result {8.00 1}

test judge-1.2 {just inside 10 % passes in both signs} -body {
    list [dict get [::twindle::paths::judge 0.6 [expr {0.6 * 1.0999}]] pass] \
        [dict get [::twindle::paths::judge 0.6 [expr {0.6 * 0.9001}]] pass]
} -result {1 1}

test judge-1.3 {just past 10 % fails in both signs} -body {
    list [dict get [::twindle::paths::judge 0.6 [expr {0.6 * 1.1001}]] pass] \
        [dict get [::twindle::paths::judge 0.6 [expr {0.6 * 0.8999}]] pass]
} -result {0 0}

test judge-1.4 {a garbled or empty ngspice arrival fails} -body {
    list [catch {::twindle::paths::judge 0.6O 0.6} first] $first [catch {::twindle::paths::judge 0.0 0.6} second] $second
} -result {1 {ngspice arrival '0.6O' is not a number} 1 {ngspice arrival 0.0 ns is not positive}}

# WORST AND LEAST
proc path {analysis arrival {edge rise}} {
    dict create capture capture/D edge $edge analysis $analysis arrival $arrival
}

proc picked {paths} {
    set result [::twindle::sta::extremes $paths]
    lmap {edge bound} {rise worst rise least fall worst} {
        if {![dict exists $result capture/D $edge $bound]} {
            string cat -
        } else {
            dict get $result capture/D $edge $bound arrival
        }
    }
}

test extremes-1.1 {the worst is the largest late arrival, in both orders} -body {
    list [picked [list [path late 0.61] [path late 0.64]]] [picked [list [path late 0.64] [path late 0.61]]]
} -result {{0.64 - -} {0.64 - -}}

test extremes-1.2 {the least is the smallest early arrival, in both orders} -body {
    list [picked [list [path early 0.51] [path early 0.53]]] [picked [list [path early 0.53] [path early 0.51]]]
} -result {{- 0.51 -} {- 0.51 -}}

test extremes-1.3 {late and early paths and the two edges stay apart} -body {
    picked [list [path early 0.70] [path late 0.50] [path late 0.90 fall] [path early 0.40 fall]]
} -result {0.50 0.70 0.90}

test extremes-1.4 {an unknown analysis fails} -body {
    ::twindle::sta::extremes [list [path typical 0.5]]
} -returnCodes error -result {path analysis 'typical' is not late or early}

# WRITTEN LIBRARY
# A copy of the written library without dlclkp_1 leaves the clock gate to the shipped
# tables, which the path flow must refuse.
proc without_cell {text cell} {
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "no cell $cell"
    }
    set depth 0
    for {set index [string first "\{" $text $start]} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" {incr depth}
            "\}" {
                if {[incr depth -1] == 0} {
                    break
                }
            }
        }
    }
    return [string replace $text $start $index]
}

test library-1.1 {a clock gate missing from the written library stops the flow} -setup {
    set folder [makeDirectory paths_library]
    set library [file join $folder twindle__tt_025C_1v80.lib]
    set channel [open $library w]
    puts -nonewline $channel [without_cell [read_text [file join $root build lib twindle__tt_025C_1v80.lib]] sky130_fd_sc_hd__dlclkp_1]
    close $channel
    set models [file join $folder models.spice]
    set channel [open $models w]
    close $channel
} -body {
    list [catch {exec env PATHS_DESIGN=gated_clock PATHS_CORNER=tt_025C_1v80 PATHS_LIBRARY=$library \
        PATHS_OUT=[file join $folder out] PATHS_MODELS=$models PATHS_NETLISTS=[file join $root build extracted] \
        sta -no_init -no_splash -exit [file join $root flow paths export.tcl] 2>@1} output] $output
} -cleanup {
    removeDirectory paths_library
} -match glob -result {1 {*icg (sky130_fd_sc_hd__dlclkp_1) CLK to GCLK is timed from sky130_fd_sc_hd__tt_025C_1v80, not from the written library twindle__tt_025C_1v80*}}

# CALCULATOR IN STA
# On reset_launch no side input switches, so in early analysis sta propagates the same
# slews as the path walk and both arrivals must agree to report_dcalc's bound.
test walk-1.1 {early arrivals of reset_launch agree with sta} -setup {
    set script [makeFile [string map [list @ROOT@ $root] {
        lappend auto_path @ROOT@/tcl
        package require twindle
        suppress_msg 1110 1111
        set shipped [::twindle::kit_path liberty tt_025C_1v80]
        read_liberty $shipped
        ::twindle::read_liberty $shipped
        read_liberty @ROOT@/build/lib/twindle__tt_025C_1v80.lib
        set library [::twindle::read_liberty @ROOT@/build/lib/twindle__tt_025C_1v80.lib]
        read_verilog @ROOT@/designs/paths/reset_launch.v
        link_design reset_launch
        read_sdc @ROOT@/designs/paths/reset_launch.sdc
        foreach path [::twindle::sta::register_paths -written $library] {
            if {[dict get $path analysis] eq "early"} {
                puts [format "%s %s %d %.4f %.4f" [dict get $path capture] [dict get $path edge] \
                    [llength [dict get $path arcs]] [dict get $path arrival] [dict get $path sta_arrival]]
            }
        }
    }] walk.tcl]
} -body {
    set lines [split [string trim [exec sta -no_init -no_splash -exit $script 2>@1]] \n]
    lmap line [lsort $lines] {
        lassign $line capture edge arcs own reported
        list $capture $edge $arcs [expr {abs($own - $reported) <= max(0.005 * $reported, 1e-4)}]
    }
} -cleanup {
    removeFile walk.tcl
} -result {{capture/D fall 4 1} {capture/D rise 4 1}}

# LIBRARY OF EACH ARC
proc timed {gateLibrary registerLibrary} {
    list [dict create arcs [list \
        [dict create instance launch cell sky130_fd_sc_hd__dfxtp_1 from CLK to Q library $registerLibrary] \
        [dict create instance u1 cell sky130_fd_sc_hd__inv_1 from A to Y library $gateLibrary]]]
}
set registerCells {sky130_fd_sc_hd__dfxtp_1}

test libraries-1.1 {registers from the written file and gates from the shipped one} -body {
    ::twindle::paths::check_libraries [timed shipped written] written shipped $registerCells
} -result {}

test libraries-1.2 {a gate timed from the registers' file fails} -body {
    ::twindle::paths::check_libraries [timed written written] written shipped $registerCells
} -returnCodes error -result {u1 (sky130_fd_sc_hd__inv_1) A to Y is timed from written, not from shipped}

test libraries-1.3 {a register timed from the shipped file fails} -body {
    ::twindle::paths::check_libraries [timed shipped shipped] written shipped $registerCells
} -returnCodes error -result {launch (sky130_fd_sc_hd__dfxtp_1) CLK to Q is timed from shipped, not from written}

test libraries-1.4 {in the second run a gate from the shipped file fails} -body {
    ::twindle::paths::check_libraries [timed shipped written] written combinational $registerCells
} -returnCodes error -result {u1 (sky130_fd_sc_hd__inv_1) A to Y is timed from shipped, not from combinational}

test libraries-1.5 {in the second run gates from the combinational file pass} -body {
    ::twindle::paths::check_libraries [timed combinational written] written combinational $registerCells
} -result {}

# FLOW
# make check runs make timed-paths first and keeps its log. A missing log fails, and so
# does a flow that stopped before its summary.
test flow-1.1 {the timed paths of make check are all within the bound} -body {
    set text [read_text [file join $root build logs timed-paths.log]]
    regexp -all -inline -line {^paths: \d+ arrivals compared, \d+ missed, \d+ unmeasured, \d+ failed steps} $text
} -match regexp -result {^\{paths: [1-9]\d* arrivals compared, 0 missed, 0 unmeasured, 0 failed steps\}$}

# STUDY AT SS
# The ss arrivals of ngspice are checked once against a second, independent figure: the
# calculator's sum over the bench's own tables of every cell on the path, which come from
# separate runs of each cell. Rise and fall differ by a third there, so a swapped edge or
# a factor of 2 in the path measure cannot pass 2 %.
proc ss_arrivals {design} {
    global root
    set text [read_text [file join $root build logs paths.ss_n40C_1v28.combinational.log]]
    set result {}
    foreach {all edge ngspice calculator} [regexp -all -inline -line \
        "^paths: $design capture/D (rise|fall) worst +ngspice (\\S+) ns  calculator (\\S+) ns" $text] {
        dict set result $edge [list $ngspice $calculator]
    }
    return $result
}

test study-1.1 {reset_launch at ss, ngspice within 2 % of the bench's own tables on both edges} -body {
    set arrivals [ss_arrivals reset_launch]
    lmap edge {rise fall} {
        lassign [dict get $arrivals $edge] ngspice calculator
        expr {abs($calculator - $ngspice) <= 0.02 * $ngspice}
    }
} -result {1 1}

test study-1.2 {the two edges of reset_launch at ss differ by more than 20 %} -body {
    set arrivals [ss_arrivals reset_launch]
    set rise [lindex [dict get $arrivals rise] 0]
    set fall [lindex [dict get $arrivals fall] 0]
    expr {abs($fall - $rise) > 0.2 * min($rise, $fall)}
} -result 1

set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures > 0} {
    exit 1
}
