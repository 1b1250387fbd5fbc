package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases paths]
source [file join $root char load.tcl]
source [file join $root tcl twindle paths.tcl]
source [file join $root flow paths repair.tcl]
source [file join $root flow paths compare.tcl]
source [file join $root designs paths spef.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# RESISTOR REPAIR
# The canned deck of the path tests, with the net n1 of stage4 given a parasitic network
# of two resistors in place of its 1e-4 ohm short.
proc plan {} {
    global cases
    set plan [read_text [file join $cases plan.tcl]]
    dict set plan netlists [file join $cases netlists]
    dict set plan cells /tmp/cells.spice
    return $plan
}

proc wired {{network ""}} {
    global cases
    if {$network eq ""} {
        set network "R1 u1/Y n1:1 5.000e-01\nR2 n1:1 capture/D 8.929e+00\nC1 n1:1 0 1.724e-15"
    }
    set text [read_text [file join $cases path_1.sp]]
    set short "* Net n1\n* Net has no parasitics.\nR1 u1/Y capture/D 1.000e-04"
    if {[string first $short $text] < 0} {
        error "the canned deck has no short on n1"
    }
    string map [list $short "* Net n1\n$network"] $text
}

proc resistors {deck} {
    lsearch -all -inline -regexp [split [dict get $deck text] \n] {^R\d+ }
}

test resistors-2.1 {the shorts of write_path_spice become 1 ohm and the network is kept} -body {
    set deck [::twindle::paths::repair [wired] [plan]]
    list [dict get $deck shorts] [dict get $deck wires] [resistors $deck]
} -result {4 2 {{R1 clk icg/CLK 1.0 ; short of write_path_spice} {R2 clk capture/CLK 1.0 ; short of write_path_spice} {R1 icg/GCLK launch/CLK 1.0 ; short of write_path_spice} {R1 launch/Q u1/A 1.0 ; short of write_path_spice} {R1 u1/Y n1:1 5.000e-01} {R2 n1:1 capture/D 8.929e+00}}}

test resistors-2.2 {the deck notes both counts} -body {
    set deck [::twindle::paths::repair [wired] [plan]]
    lsearch -all -inline [split [dict get $deck text] \n] {\* shorts*}
} -result {{* shorts raised to 1.0 ohm: 4, parasitic resistors kept: 2}}

test resistors-2.3 {a resistor just above the short value is kept} -body {
    set deck [::twindle::paths::repair [wired "R1 u1/Y capture/D 1.001e-04"] [plan]]
    list [dict get $deck shorts] [dict get $deck wires] [lindex [resistors $deck] end]
} -result {4 1 {R1 u1/Y capture/D 1.001e-04}}

test resistors-2.4 {a resistor of the short value to an inner node is part of a network} -body {
    set deck [::twindle::paths::repair [wired "R1 u1/Y n1:1 1.000e-04\nR2 n1:1 capture/D 8.929e+00"] [plan]]
    list [dict get $deck shorts] [dict get $deck wires] [lrange [resistors $deck] end-1 end]
} -result {4 2 {{R1 u1/Y n1:1 1.000e-04} {R2 n1:1 capture/D 8.929e+00}}}

test resistors-2.5 {a resistor of the short value that does not start at the driver is kept} -body {
    set deck [::twindle::paths::repair [wired "R1 capture/D u1/Y 1.000e-04"] [plan]]
    list [dict get $deck shorts] [dict get $deck wires]
} -result {4 1}

test resistors-2.6 {a garbled resistor value fails} -body {
    ::twindle::paths::repair [wired "R1 u1/Y capture/D 1.000e-O4"] [plan]
} -returnCodes error -result {garbled resistor line 'R1 u1/Y capture/D 1.000e-O4'}

test resistors-2.7 {a resistor line without its value fails} -body {
    ::twindle::paths::repair [wired "R1 u1/Y capture/D"] [plan]
} -returnCodes error -result {garbled resistor line 'R1 u1/Y capture/D'}

# GENERATOR
proc wire {length {count ""}} {
    ::twindle::wires::line n1 u1/Y u2/A $length 1 $count
}

proc sum {values} {
    ::tcl::mathop::+ {*}$values
}

# 100 um of met1 at 0.8929 ohm/um and 0.172375 fF/um is 89.29 ohm and 17.2375 fF, in
# ten segments of 8.929 ohm and 1.72375 fF, half of it at each end.
test line-1.1 {a 100 um line against the hand figures} -body {
    set line [wire 100]
    set caps [dict get $line caps]
    list [llength [dict get $line resistors]] [dict size $caps] \
        [format %.4f [sum [lmap resistor [dict get $line resistors] {lindex $resistor 2}]]] \
        [format %.4f [sum [dict values $caps]]] [format %.6f [dict get $caps u1/Y]] \
        [format %.6f [dict get $caps n1:5]] [format %.6f [dict get $caps u2/A]] [lindex [dict get $line resistors] 0]
} -result {10 11 89.2900 17.2375 0.861875 1.723750 0.861875 {u1/Y n1:1 8.929}}

test line-1.2 {ten segments are accepted and nine fail} -body {
    list [llength [dict get [wire 100 10] resistors]] [catch {wire 100 9} message] $message
} -result {10 1 {n1: 9 segments, at least 10 are needed}}

test line-1.3 {a garbled, zero or negative length fails} -body {
    lmap length {1OO 0 -100 {}} {
        catch {wire $length} message
        set message
    }
} -result {{n1: length '1OO' is not a positive number of um} {n1: length '0' is not a positive number of um} {n1: length '-100' is not a positive number of um} {n1: length '' is not a positive number of um}}

proc connections {design} {
    global root
    set library [::twindle::read_liberty [::twindle::kit_path liberty tt_025C_1v80]]
    ::twindle::wires::connections [read_text [file join $root designs paths $design.v]] $library
}

# gclk of gated_clock runs 100 um to the branch point and 100 um and 200 um on to the
# two registers, 400 um of met1 or 68.95 fF in all.
test branch-1.1 {a net with two loads has a trunk and a branch per load} -body {
    set net [::twindle::wires::net_parasitics gclk [dict get [connections gated_clock] gclk] \
        {100 launch/CLK 100 capture/CLK 200}]
    list [dict get $net driver] [lsort [dict get $net loads]] [llength [dict get $net resistors]] \
        [format %.4f [sum [dict values [dict get $net caps]]]] [format %.4f [dict get $net caps gclk:0]] \
        [llength [lsearch -all -index 0 [dict get $net resistors] gclk:0]]
} -result {icg/GCLK {capture/CLK launch/CLK} 30 68.9500 3.4475 2}

test branch-1.2 {a net with two loads and one length fails} -body {
    ::twindle::wires::net_parasitics gclk [dict get [connections gated_clock] gclk] 400
} -returnCodes error -result {gclk has 2 loads and one length, it needs a branch per load}

test branch-1.3 {branches for other pins than the loads fail} -body {
    ::twindle::wires::net_parasitics gclk [dict get [connections gated_clock] gclk] {100 launch/CLK 100 u1/A 200}
} -returnCodes error -result {gclk has the loads capture/CLK launch/CLK, its branches are for launch/CLK u1/A}

test branch-1.4 {a net driven by a port fails} -body {
    ::twindle::wires::net_parasitics clk [dict get [connections gated_clock] clk] 100
} -returnCodes error -result {clk is not driven by a cell output alone}

test spef-1.1 {a design without wires fails} -body {
    ::twindle::wires::spef counter "module counter (clk); input clk; endmodule" {}
} -returnCodes error -result {no wires are given for the design counter in the set paths}

# The committed files must be exactly what the generator writes now.
test spef-1.2 {the committed SPEF files equal a fresh run of the generator} -setup {
    set folder [makeDirectory wires_spef]
} -body {
    exec [info nameofexecutable] [file join $root designs paths spef.tcl] -out $folder
    lmap design {reset_launch gated_clock latch_cone} {
        expr {[read_text [file join $root designs paths $design.spef]] eq [read_text [file join $folder $design.spef]]}
    }
} -cleanup {
    removeDirectory wires_spef
} -result {1 1 1}

test spef-1.3 {every committed SPEF names its generator in its first line} -body {
    lmap design {reset_launch gated_clock latch_cone} {
        string match "// Generated by designs/paths/spef.tcl *" \
            [lindex [split [read_text [file join $root designs paths $design.spef]] \n] 0]
    }
} -result {1 1 1}

# sta must read each file with the libraries and the constraints of the path flow and
# say nothing, and hold the SPEF capacitance on every net of the file.
test spef-1.4 {sta reads the committed SPEF files of both sets with no message} -setup {
    set script [makeFile [string map [list @ROOT@ $root] {
        lappend auto_path @ROOT@/tcl
        package require twindle
        source @ROOT@/designs/paths/spef.tcl
        suppress_msg 1110 1111
        read_liberty [::twindle::kit_path liberty tt_025C_1v80]
        read_liberty @ROOT@/build/lib/twindle__tt_025C_1v80.lib
        set design $env(WIRES_DESIGN)
        set set $env(WIRES_SET)
        set base @ROOT@/designs/paths/$design
        read_verilog $base.v
        link_design $design
        if {$set eq "paths"} {
            read_sdc $base.spef.sdc
            set spef $base.spef
        } else {
            read_sdc $base.$set.sdc
            set spef $base.$set.spef
        }
        sta::redirect_string_begin
        read_spef $spef
        set said [sta::redirect_string_end]
        set held 0.0
        foreach {net spec} [dict get $::twindle::wires::sets $set $design] {
            set held [expr {$held + [[get_nets $net] wire_capacitance [sta::cmd_scene] max]}]
        }
        puts [format "<%s> %.4f" $said [expr {$held * 1e15}]]
    }] wires_read.tcl]
} -body {
    lmap set {paths long_gate_nets} {
        lmap design {reset_launch gated_clock latch_cone} {
            string trim [exec env WIRES_DESIGN=$design WIRES_SET=$set sta -no_init -no_splash -exit $script 2>@1]
        }
    }
} -cleanup {
    removeFile wires_read.tcl
} -result {{{<> 137.9000} {<> 155.1375} {<> 172.3750}} {{<> 241.3250} {<> 232.7062} {<> 361.9875}}}

# RUN WITH WIRES
# make check runs make timed-paths-spef first and keeps its log. A missing log fails, and
# so does a flow that stopped before its summary.
proc spef_log {} {
    global root
    read_text [file join $root build logs paths.tt_025C_1v80.spef.log]
}

proc arrivals {text design} {
    set result {}
    foreach {all edge ngspice calculator} [regexp -all -inline -line \
        "^paths: $design capture/D (rise|fall) worst +ngspice (\\S+) ns  calculator (\\S+) ns" $text] {
        dict set result $edge [list $ngspice $calculator]
    }
    if {[dict size $result] != 2} {
        error "$design has [dict size $result] worst arrivals in the log, two are needed"
    }
    return $result
}

test flow-2.1 {the timed paths with wires of make check are all within the bound} -body {
    regexp -all -inline -line {^paths: \d+ arrivals compared, \d+ missed, \d+ unmeasured, \d+ failed steps} [spef_log]
} -match regexp -result {^\{paths: [1-9]\d* arrivals compared, 0 missed, 0 unmeasured, 0 failed steps\}$}

test flow-2.2 {reset_launch with wires, ngspice within 10 % of the calculator on both edges} -body {
    set arrivals [arrivals [spef_log] reset_launch]
    lmap edge {rise fall} {
        lassign [dict get $arrivals $edge] ngspice calculator
        dict get [::twindle::paths::judge $ngspice $calculator] pass
    }
} -result {1 1}

# The 800 um line on launch_q of reset_launch is 714.32 ohm and 137.9 fF into the inv_1
# A pin (2.39 fF rising), an Elmore delay of 51.0 ps, and the other nets keep their
# lumped loads. The wired path must be later than the lumped one by more than 0.9 of it.
test flow-2.3 {reset_launch with wires is later than without by nearly the Elmore delay of its line} -body {
    global root
    set lumped [arrivals [read_text [file join $root build logs timed-paths.log]] reset_launch]
    set wired [arrivals [spef_log] reset_launch]
    lmap edge {rise fall} {
        expr {[lindex [dict get $wired $edge] 0] - [lindex [dict get $lumped $edge] 0] > 0.9 * 0.0510}
    }
} -result {1 1}

# The 800 um launch_q of reset_launch is 714.32 ohm and 137.9 fF into the inv_1 A pin
# (2.39 fF rising), an Elmore delay of 51.0 ps. With the slow edge of the launch output
# the 50 % delay of the line in ngspice must lie within 20 % of it.
test flow-2.4 {the ngspice delay of the launch_q line of reset_launch is near its Elmore delay} -body {
    global root
    lmap name {rise_worst fall_worst} {
        set text [read_text [file join $root build paths tt_025C_1v80.spef reset_launch $name.pins.txt]]
        if {![regexp -line {^launch/Q\s+(\S+)} $text -> driver] || ![regexp -line {^u1/A\s+(\S+)} $text -> load]} {
            error "$name.pins.txt has no launch/Q or u1/A line"
        }
        expr {abs(($load - $driver) * 1e3 - 51.0) <= 0.2 * 51.0}
    }
} -result {1 1}

# STUDY OF THE SHIPPED GATE TABLES
# make study-paths-spef-long runs the set long_gate_nets with the shipped and with the
# bench's own gate tables. Its misses gate nothing and stand in signoff/pending, but each
# run must compare all twelve arrivals, with none unmeasured and no failed step.
proc study_summary {name} {
    global root
    set text [read_text [file join $root build logs paths.tt_025C_1v80.$name.log]]
    if {![regexp -line {^paths: (\d+) arrivals compared, (\d+) missed, (\d+) unmeasured, (\d+) failed steps, largest error (\S+) %} \
        $text -> compared missed unmeasured failed largest]} {
        error "paths.tt_025C_1v80.$name.log has no summary line"
    }
    return [list $compared $missed $unmeasured $failed $largest]
}

test study-2.1 {the long gate nets run whole with the shipped and with the bench's own gate tables} -body {
    lmap name {spef.long_gate_nets combinational.spef.long_gate_nets} {
        lassign [study_summary $name] compared missed unmeasured failed
        list $compared $unmeasured $failed
    }
} -result {{12 0 0} {12 0 0}}

test study-2.2 {with the bench's own gate tables the long gate nets are within 10 %} -body {
    lassign [study_summary combinational.spef.long_gate_nets] compared missed unmeasured failed largest
    list $missed [expr {abs($largest) <= 10.0}]
} -result {0 1}

set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures > 0} {
    exit 1
}
