package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char load.tcl]
namespace path ::twindle::char

set cases [file join $root tests cases spef]
set build [file join $root build]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-spef-[pid]]
file delete -force $scratch
file mkdir $scratch

set inv sky130_fd_sc_hd__inv_1
set dfxtp sky130_fd_sc_hd__dfxtp_1
set tt [corner::load tt_025C_1v80]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Ports in the order of the extracted netlists. The decks only read the port list.
foreach {cell ports} [list $inv {A VGND VNB VPB VPWR Y} $dfxtp {CLK D VGND VNB VPB VPWR Q}] {
    write_text [file join $scratch extracted $cell.spice] ".subckt $cell $ports\n.ends $cell\n"
}

proc net {case driver} {
    ::twindle::spef::net [::twindle::spef::read [file join $::cases $case.$driver.spef]] rc
}

proc point {case driver transition {estimates {arrival 1.0 transition 0.6 driver_transition 0.15}}} {
    set handle [::twindle::spef::read [file join $::cases $case.$driver.spef]]
    spef_net::point $case $handle rc $transition $::tt $::scratch $estimates
}

proc elements {deck} {
    regexp -all -inline -line {^[RC]\d+ .*$} $deck
}

# NETWORK
test network-1.1 {the pi case is one resistor and two capacitors, in ohm and F} -body {
    dict get [spef_net::network [net pi dfxtp_1]] lines
} -result {{R1 n_driver_q n_load1_a 2.000000e+03} {C1 n_driver_q 0 5.000000e-15} {C2 n_load1_a 0 5.000000e-14}}

test network-1.2 {the line case holds 1 mm of met1 in 20 resistors and 21 capacitors} -body {
    set network [spef_net::network [net line inv_1]]
    set ohms 0.0
    set farads 0.0
    foreach line [dict get $network lines] {
        set value [lindex $line end]
        if {[string index $line 0] eq "R"} {
            set ohms [expr {$ohms + $value}]
        } else {
            set farads [expr {$farads + $value}]
        }
    }
    list [dict get $network resistors] [dict get $network capacitors] [format %.4f $ohms] [format %.4f [expr {$farads * 1e15}]]
} -result {20 21 892.9000 172.3750}

test network-1.3 {a garbled resistance fails} -body {
    set net [net pi dfxtp_1]
    dict set net resistors {{driver:Q load1:A 2.O}}
    spef_net::network $net
} -returnCodes error -result {net rc: resistor 1 from driver:Q to load1:A has the value '2.O', not a positive number of kohm}

test network-1.4 {a garbled capacitance fails} -body {
    set net [net pi dfxtp_1]
    dict set net caps load1:A 0.05pF
    spef_net::network $net
} -returnCodes error -result {net rc: capacitance at node load1:A has the value '0.05pF', not a number of pF}

test network-1.5 {a resistance of zero and a negative capacitance fail} -body {
    set net [net pi dfxtp_1]
    set results {}
    foreach {key value} {resistors {{driver:Q load1:A 0}} caps {driver:Q -0.005 load1:A 0.05}} {
        set broken $net
        dict set broken $key $value
        lappend results [catch {spef_net::network $broken}]
    }
    set results
} -result {1 1}

test network-1.6 {a resistor that lacks its value fails} -body {
    set net [net pi dfxtp_1]
    dict set net resistors {{driver:Q load1:A}}
    spef_net::network $net
} -returnCodes error -result {net rc: resistor 'driver:Q load1:A' is not two nodes and a value}

test network-1.7 {two SPEF nodes that fold to one SPICE node fail} -body {
    set net [net pi dfxtp_1]
    dict set net resistors {{driver:Q rc:1 1.0} {rc:1 RC_1 0.5} {RC_1 load1:A 0.5}}
    spef_net::network $net
} -returnCodes error -result {net rc: nodes rc:1 and RC_1 are both n_rc_1 in the deck}

# DECKS
test driver-1.1 {a dfrtp_4 net is driven through the clock arc of Q, never the clear arc} -body {
    set handle [::twindle::spef::read [file join $cases pi.dfrtp_4.spef]]
    set driving [spef_net::driver_arc [::twindle::spef::net $handle rc] [dict get [::twindle::spef::units $handle] delimiter]]
    list [dict get $driving cell] [dict get $driving pin] [dict get $driving arc related] [dict get $driving arc deck] \
        [lsort [lmap {name arc} [dict get [cells::load sky130_fd_sc_hd__dfrtp_4] arcs] {
            expr {[dict get $arc pin] eq "Q" ? $name : [continue]}
        }]]
} -result {sky130_fd_sc_hd__dfrtp_4 Q CLK clk_to_q {CLK_Q RESET_B_Q}}

test deck-1.1 {the pi deck of dfxtp_1 starts with its title and holds the net as read} -body {
    set text [spef_net::deck [point pi dfxtp_1 0.04]]
    list [lindex [split $text \n] 0] [elements $text] [regexp -all -inline -line {^X.*$} $text]
} -result {{* SPEF case pi, net rc driven by sky130_fd_sc_hd__dfxtp_1 CLK to Q, input transition 0.04 ns, tt_025C_1v80, extracted view} {{R1 n_driver_q n_load1_a 2.000000e+03} {C1 n_driver_q 0 5.000000e-15} {C2 n_load1_a 0 5.000000e-14}} {{Xdriver in d vgnd vgnd vpwr vpwr n_driver_q sky130_fd_sc_hd__dfxtp_1} {Xload1 n_load1_a vgnd vgnd vpwr vpwr o_load1_y sky130_fd_sc_hd__inv_1}}}

test deck-1.2 {dfxtp_1 measures both Q edges on rising clock edges at every pin} -body {
    set text [spef_net::deck [point pi dfxtp_1 0.04]]
    lmap {all name input inputEdge output outputEdge} \
        [regexp -all -inline -line {^meas tran (p_\d_\w+_delay) trig v\((\w+)\) val=\S+ (rise|fall)=1 td=\S+ targ v\((\w+)\) val=\S+ (rise|fall)=1} $text] {
        list $name $input $inputEdge $output $outputEdge
    }
} -result {{p_0_rise_delay in rise n_driver_q rise} {p_0_fall_delay in rise n_driver_q fall} {p_1_rise_delay in rise n_load1_a rise} {p_1_fall_delay in rise n_load1_a fall}}

test deck-1.3 {inv_1 times its fall from A rising and its rise from A falling} -body {
    set text [spef_net::deck [point tree inv_1 0.5]]
    lsort -unique [lmap {all edge inputEdge} \
        [regexp -all -inline -line {^meas tran p_\d_(\w+)_delay trig v\(in\) val=\S+ (rise|fall)=1} $text] {list $edge $inputEdge}]
} -result {{fall rise} {rise fall}}

test deck-1.9 {inv_1 starts A at the supply and moves it down, up and down} -body {
    set text [spef_net::deck [point pi inv_1 0.04]]
    regsub -all {\n\+} $text { } text
    regexp -inline -line {^VA in 0 pwl\(.*\)$} $text
} -result {{VA in 0 pwl(0 {vdd} {edge0} {vdd} {edge0+ramp} 0  {edge1} 0 {edge1+ramp} {vdd} {edge2} {vdd} {edge2+ramp} 0)}}

test deck-1.4 {the tree deck measures the driver and three load pins} -body {
    set text [spef_net::deck [point tree inv_1 0.5]]
    list [llength [elements $text]] [llength [regexp -all -inline -line {^meas tran p_} $text]] \
        [dict get [point tree inv_1 0.5] pins]
} -result {33 28 {driver:Y n_driver_y load1:A n_load1_a load2:A n_load2_a load3:A n_load3_a}}

test deck-1.5 {the step limit follows the input at 0.04 ns and the driver when that is faster} -body {
    lmap point [list [point pi inv_1 0.04] [point pi inv_1 0.5] [point pi inv_1 0.5 {arrival 1.0 transition 0.6 driver_transition 0.02}]] {
        format %.3g [expr {[dict get $point step] * 1e12}]
    }
} -result {2 7.5 1}

test deck-1.6 {the deck of a halving point runs again at half the step limit} -body {
    set point [point pi inv_1 0.04]
    dict set point halving 1
    regexp -all -inline -line {^tran \S+} [spef_net::deck $point]
} -result {{tran 2.000000e-12} {tran 1.000000e-12}}

test deck-1.7 {a missing estimate fails} -body {
    point pi inv_1 0.04 {arrival 1.0 transition 0.6}
} -returnCodes error -result {estimate driver_transition is missing or not a positive number of ns}

test deck-1.8 {a load cell without an extracted netlist fails} -body {
    set handle [::twindle::spef::read [file join $cases pi.inv_1.spef]]
    file rename [file join $scratch extracted $inv.spice] [file join $scratch $inv.spice]
    spef_net::deck [spef_net::point pi $handle rc 0.04 $tt $scratch {arrival 1.0 transition 0.6 driver_transition 0.15}]
} -cleanup {
    file rename [file join $scratch $inv.spice] [file join $scratch extracted $inv.spice]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_1.spice: cannot read the netlist}

# HALVING POINTS
proc fake {driver step} {
    dict create driver $driver step $step
}

test halving-1.1 {the least step limit of each driver, in either order} -body {
    set points [list [fake inv_1 2e-12] [fake inv_1 1e-12] [fake dfxtp_1 3e-12] [fake dfxtp_1 4e-12]]
    set estimates [lrepeat 4 {driver_transition 0.1}]
    list [spef_net::halving_points $points $estimates] [spef_net::halving_points [lreverse $points] $estimates]
} -result {{1 2} {1 2}}

test halving-1.2 {a tie goes to the faster driver transition, in either order} -body {
    set points [lrepeat 2 [fake inv_1 2e-12]]
    list [spef_net::halving_points $points {{driver_transition 0.2} {driver_transition 0.1}}] \
        [spef_net::halving_points $points {{driver_transition 0.1} {driver_transition 0.2}}]
} -result {1 0}

# MEASURED FIGURES
# ngspice output of one point with every measure in its window, the driver at delay
# and transition and each load pin later by wire (s).
proc output {point {delay 0.5e-9} {transition 0.3e-9} {wire 0.1e-9} {overrides {}}} {
    set timeline [dict get $point timeline]
    set lines {}
    foreach prefix [expr {[dict get $point halving] ? {p h} : {p}}] {
        set index 0
        foreach {label node} [dict get $point pins] {
            lappend lines "${prefix}_${index}_set = 1.8" "${prefix}_${index}_low = 0.001" "${prefix}_${index}_high = 1.799"
            foreach edge {rise fall} {
                set open [dict get $timeline ${edge}_open]
                set arrival [expr {$delay + $index * $wire}]
                lappend lines [format "%s_%d_%s_delay = %e targ= %e trig= %e" $prefix $index $edge $arrival \
                    [expr {$open + 0.02e-9 + $arrival}] [expr {$open + 0.02e-9}]]
                lappend lines [format "%s_%d_%s_transition = %e targ= %e trig= %e" $prefix $index $edge $transition \
                    [expr {$open + 0.05e-9 + abs($arrival) + $transition}] [expr {$open + 0.05e-9 + abs($arrival)}]]
            }
            incr index
        }
    }
    set text [join $lines \n]
    foreach {pattern replacement} $overrides {
        regsub -line $pattern $text $replacement text
    }
    return $text
}

test figures-1.1 {eight figures of the pi case in ns, the load arrival later by the wire} -body {
    set point [point pi dfxtp_1 0.04]
    lmap row [dict get [spef_net::figures $point [output $point]] rows] {
        list [dict get $row output_edge] [dict get $row pin] [dict get $row kind] [format %.3f [dict get $row value]]
    }
} -result {{rise driver:Q delay 0.500} {rise driver:Q transition 0.300} {fall driver:Q delay 0.500} {fall driver:Q transition 0.300} {rise load1:A delay 0.600} {rise load1:A transition 0.300} {fall load1:A delay 0.600} {fall load1:A transition 0.300}}

test figures-1.2 {a failed measure fails the point} -body {
    set point [point pi dfxtp_1 0.04]
    spef_net::figures $point "[output $point {0.5e-9} {0.3e-9} {0.1e-9} {{^p_1_fall_transition = .*$} {meas tran p_1_fall_transition trig v(n_load1_a) failed!}}]"
} -returnCodes error -result {measure p_1_fall_transition failed}

test figures-1.3 {a missing measure fails the point} -body {
    set point [point pi dfxtp_1 0.04]
    spef_net::figures $point [output $point {0.5e-9} {0.3e-9} {0.1e-9} {{^p_1_rise_delay = .*$} {}}]
} -returnCodes error -result {measure p_1_rise_delay missing}

test figures-1.4 {a load pin that has not settled fails the point} -body {
    set point [point pi dfxtp_1 0.04]
    spef_net::figures $point [output $point {0.5e-9} {0.3e-9} {0.1e-9} {{^p_1_low = .*$} {p_1_low = 0.2}}]
} -returnCodes error -result {load1:A after the falling edge: output at 0.2 V has not settled within 2.0 % of the 0 V rail}

test figures-1.5 {a measure before its window opens fails the point} -body {
    set point [point pi dfxtp_1 0.04]
    spef_net::figures $point [output $point {0.5e-9} {0.3e-9} {0.1e-9} {{^(p_0_rise_delay = \S+ targ= \S+ trig= ).*$} {\11.0e-12}}]
} -returnCodes error -match glob -result {measure p_0_rise_delay: trig at 1e-12 s is outside its window *}

test figures-1.6 {a register delay that is not positive fails, an inverter's may be negative} -body {
    set register [point pi dfxtp_1 0.04]
    set inverter [point pi inv_1 0.5]
    list [catch {spef_net::figures $register [output $register -0.01e-9]} message] $message \
        [format %.3f [dict get [lindex [dict get [spef_net::figures $inverter [output $inverter -0.01e-9]] rows] 0] value]]
} -result {1 {measure p_0_rise_delay is -1e-11 s, not positive} -0.010}

# A change of a figure at half the step limit, in ps.
proc halved {point name change} {
    set text [output $point 0.02e-9 0.3e-9 0.01e-9]
    regexp -line "^$name = (\\S+)" $text -> value
    regsub -line "^$name = \\S+" $text "$name = [format %.6e [expr {$value + $change * 1e-12}]]"
}

test figures-1.7 {at half the step limit a 20 ps figure may move by 0.2 ps, a 300 ps one by 0.5 %} -body {
    set point [point pi inv_1 0.04]
    dict set point halving 1
    set results {}
    foreach {name change} {h_0_fall_delay 0.19 h_0_fall_delay 0.21 h_1_rise_transition 1.45 h_1_rise_transition 1.55} {
        if {[catch {spef_net::figures $point [halved $point $name $change]} result]} {
            lappend results $result
        } else {
            lappend results [format "%s %.2f" [lindex [dict get $result change] 1] [expr {[lindex [dict get $result change] 0] * 1e12}]]
        }
    }
    set results
} -result {{fall driver:Y delay 0.19} {fall driver:Y delay changes from 2e-11 to 2.021e-11 s at half the step limit} {rise load1:A transition 1.45} {rise load1:A transition changes from 3e-10 to 3.0155e-10 s at half the step limit}}

# COMPARISON
test judge-1.1 {just past 5 % is a miss and just inside is not, either way} -body {
    lmap ours {1.0501 1.0499 0.9499 0.9501} {dict get [spef_net::judge 1.0 $ours] miss}
} -result {1 0 1 0}

test judge-1.2 {below 40 ps the bound is 2 ps, either way} -body {
    lmap ours {0.01201 0.01199 0.00799 0.00801} {dict get [spef_net::judge 0.01 $ours] miss}
} -result {1 0 1 0}

test judge-1.3 {the error is ours less ngspice, in ns and in % of ngspice} -body {
    set verdict [spef_net::judge 0.5 0.45]
    list [format %.3f [dict get $verdict error]] [format %.2f [dict get $verdict error_pct]]
} -result {-0.050 -10.00}

proc row {pin kind value {edge rise} {case pi}} {
    dict create case $case driver inv_1 transition 0.04 output_edge $edge pin $pin kind $kind value $value
}

test compare-1.1 {a figure that ngspice lacks fails} -body {
    spef_net::compare [list [row driver:Y delay 0.1]] [list [row driver:Y delay 0.1] [row load1:A delay 0.2]]
} -returnCodes error -result {no ngspice figure for pi inv_1 0.04 rise load1:A delay}

test compare-1.2 {a figure that the calculator lacks fails} -body {
    spef_net::compare [list [row driver:Y delay 0.1] [row driver:Y transition 0.2]] [list [row driver:Y delay 0.1]]
} -returnCodes error -result {no calculated figure for pi inv_1 0.04 rise driver:Y transition}

test compare-1.3 {figures are matched on the transition's value} -body {
    set measured [row driver:Y delay 0.1]
    dict set measured transition 0.040
    set entry [lindex [spef_net::compare [list $measured] [list [row driver:Y delay 0.106]]] 0]
    list [dict get $entry ngspice] [dict get $entry ours] [dict get $entry miss]
} -result {0.1 0.106 1}

test worst-1.1 {the largest error of each class, in either order} -body {
    set entries [spef_net::compare \
        [list [row driver:Y delay 1.0] [row driver:Y delay 1.0 fall] [row load1:A delay 1.0] [row load1:A transition 1.0]] \
        [list [row driver:Y delay 1.02] [row driver:Y delay 0.97 fall] [row load1:A delay 1.01] [row load1:A transition 0.9]]]
    lmap order [list $entries [lreverse $entries]] {
        dict map {class entry} [spef_net::worst $order] {format %.1f [dict get $entry error_pct]}
    }
} -result {{{driver delay} -3.0 {load delay} 1.0 {load transition} -10.0} {{load transition} -10.0 {load delay} 1.0 {driver delay} -3.0}}

test summary-1.1 {the last line counts the figures and misses and names the worst of each class} -body {
    spef_net::summary [spef_net::compare [list [row driver:Y delay 1.0] [row load1:A delay 1.0]] \
        [list [row driver:Y delay 1.06] [row load1:A delay 0.99]]]
} -result {2 figures, 1 misses; worst driver delay +6.00 % (pi inv_1 0.04 rise driver:Y), driver transition none, load arrival -1.00 % (pi inv_1 0.04 rise load1:A), load transition none}

# EXCHANGE FILES
set header "case\tdriver\ttransition\toutput_edge\tpin\tkind\tvalue"

test tsv-1.1 {rows written are read back} -body {
    set path [file join $scratch round.tsv]
    spef_net::write_figures $path [list [row driver:Y delay 0.123456789] [row load1:A transition 0.5 fall]]
    lmap row [spef_net::read_figures $path] {dict get $row value}
} -result {0.123457 0.500000}

test tsv-1.2 {a line with a field too few fails} -body {
    spef_net::read_figures [write_text [file join $scratch short.tsv] "$header\npi\tinv_1\t0.04\trise\tdriver:Y\tdelay\n"]
} -returnCodes error -match glob -result {*short.tsv:2: 6 fields, 7 expected}

test tsv-1.3 {a garbled value fails} -body {
    spef_net::read_figures [write_text [file join $scratch garbled.tsv] "$header\npi\tinv_1\t0.04\trise\tdriver:Y\tdelay\t0.1x2\n"]
} -returnCodes error -match glob -result {*garbled.tsv:2: value '0.1x2' is not a number}

test tsv-1.4 {an unknown edge or kind fails} -body {
    set results {}
    foreach {edge kind} {up delay rise slew} {
        lappend results [catch {spef_net::read_figures [write_text [file join $scratch kind.tsv] \
            "$header\npi\tinv_1\t0.04\t$edge\tdriver:Y\t$kind\t0.1\n"]}]
    }
    set results
} -result {1 1}

test tsv-1.5 {a second row of one figure fails} -body {
    spef_net::read_figures [write_text [file join $scratch twice.tsv] \
        "$header\npi\tinv_1\t0.04\trise\tdriver:Y\tdelay\t0.1\npi\tinv_1\t0.040\trise\tdriver:Y\tdelay\t0.2\n"]
} -returnCodes error -match glob -result {*twice.tsv:3: second row of pi inv_1 0.04 rise driver:Y delay, the first is on line 2}

test tsv-1.6 {a missing file, a wrong header and a file without rows fail} -body {
    list [catch {spef_net::read_figures [file join $scratch none.tsv]}] \
        [catch {spef_net::read_figures [write_text [file join $scratch header.tsv] "case\tvalue\n"]}] \
        [catch {spef_net::read_figures [write_text [file join $scratch empty.tsv] "$header\n"]}]
} -result {1 1 1}

# RUNNER
# Exit status and last line of output of the runner.
proc runner {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root char spef_cases.tcl] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status [lindex [split [string trim $output] \n] end]
}

test runner-1.1 {a build without the written libraries fails before any deck runs} -body {
    runner -build [file join $scratch empty] -j 1
} -match glob -result {1 {spef: FAILED */empty/lib/twindle__tt_025C_1v80.lib: cannot read the Liberty file}}

test runner-1.2 {an unknown option fails} -body {
    lindex [runner -cells inv_1] 0
} -result 2

# BUILT RUN
# The report and exchange files that make spef-cases leaves in build. Four cases, three
# drivers and two input transitions make 24 decks, and each output edge has a delay
# and a transition at the driver pin and at each of the six load pins of a driver.
set spefOut [file join $build spef tt_025C_1v80]
set report [file join $build reports spef_cases.tt_025C_1v80.txt]

proc built {name} {
    set path [file join $::spefOut $name]
    if {![file readable $path]} {
        error "$path is missing, run make spef-cases first"
    }
    spef_net::read_figures $path
}

proc report_lines {} {
    if {![file readable $::report]} {
        error "$::report is missing, run make spef-cases first"
    }
    split [string trimright [read_text $::report] \n] \n
}

# Figure lines of the report as key -> ngspice ours error_ns error_pct mark.
proc report_figures {} {
    set result {}
    foreach line [report_lines] {
        if {[regexp {^(pi|pi5k|line|tree)\s+(\S+)\s+(\S+)\s+(rise|fall)\s+(\S+)\s+(driver|load) (delay|arrival|transition)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s*(MISS)?$} \
                $line -> case driver transition edge pin place kind ngspice ours error pct mark]} {
            set kind [expr {$kind eq "arrival" ? "delay" : $kind}]
            dict set result [list $case $driver [expr {double($transition)}] $edge $pin $kind] [list $ngspice $ours $error $pct $mark]
        }
    }
    return $result
}

test built-1.1 {every source holds the 240 figures of the same points} -body {
    set keys {}
    foreach name {ngspice.tsv calculator.tsv calculator_lumped.tsv} {
        lappend keys [lsort [lmap row [built $name] {spef_net::Key $row}]]
    }
    list [llength [lindex $keys 0]] [expr {[lindex $keys 0] eq [lindex $keys 1]}] [expr {[lindex $keys 0] eq [lindex $keys 2]}]
} -result {240 1 1}

test built-1.2 {the report lists every figure with the values of the exchange files} -body {
    set figures [report_figures]
    set differ {}
    foreach {name column} {ngspice.tsv 0 calculator.tsv 1} {
        foreach row [built $name] {
            set key [spef_net::Key $row]
            if {![dict exists $figures $key] || abs([lindex [dict get $figures $key] $column] - [dict get $row value]) > 0.00006} {
                lappend differ "$name [join $key]"
            }
        }
    }
    list [dict size $figures] $differ
} -result {240 {}}

test built-1.3 {each error and mark of the report follows from the figures of the exchange files} -body {
    set figures [report_figures]
    set ours {}
    foreach row [built calculator.tsv] {
        dict set ours [spef_net::Key $row] [dict get $row value]
    }
    set wrong {}
    foreach row [built ngspice.tsv] {
        set key [spef_net::Key $row]
        set verdict [spef_net::judge [dict get $row value] [dict get $ours $key]]
        lassign [dict get $figures $key] - - error pct mark
        if {abs($error - [dict get $verdict error]) > 0.000051 || abs($pct - [dict get $verdict error_pct]) > 0.0051
                || ($mark eq "MISS") != [dict get $verdict miss]} {
            lappend wrong [join $key]
        }
    }
    set wrong
} -result {}

test built-1.4 {the last line counts the figures and the marked misses} -body {
    set last [lindex [report_lines] end]
    if {![regexp {^(\d+) figures, (\d+) misses; worst driver delay \S+ %.*, driver transition \S+ %.*, load arrival \S+ %.*, load transition \S+ %} \
            $last -> count misses]} {
        error "last line '$last' is not the summary"
    }
    set marked 0
    dict for {key values} [report_figures] {
        incr marked [expr {[lindex $values 4] eq "MISS"}]
    }
    list $count [expr {$misses == $marked}]
} -result {240 1}

test built-1.5 {the halving runs of the three drivers are reported} -body {
    set lines [lmap line [report_lines] {
        expr {[regexp {^(\S+ \S+ \S+) ns: step limit (\S+) ps and (\S+) ps, largest change (\S+) ps} $line -> label first second change]
            ? [concat $label [list $first $second [string is double -strict $change]]] : [continue]}
    }]
    set lines
} -result {{pi5k dfrtp_4 0.04 2 1 1} {pi5k dfxtp_1 0.04 2 1 1} {pi5k inv_1 0.04 2 1 1}}

test built-1.6 {both effective capacitance methods and the wire alone are reported} -body {
    set lines [report_lines]
    list [expr {"EITHER EFFECTIVE CAPACITANCE" in $lines}] [expr {"WIRE ALONE" in $lines}] \
        [llength [lsearch -all -regexp $lines {^The (thevenin|charge) method misses \d+, worst }]]
} -result {1 1 2}

# Second figures of the calculator at one point, computed here from the built libraries,
# and every ngspice figure within a factor of 2 of ours, which a swapped edge of the
# register or a unit slip would break.
test built-2.1 {the calculator's figures of pi inv_1 at 0.04 ns are those of a fresh run} -body {
    foreach path [list [file join $build lib twindle__tt_025C_1v80.lib] [file join $build lib twindle_comb__tt_025C_1v80.lib]] {
        ::twindle::read_liberty $path
    }
    set handle [::twindle::spef::read [file join $cases pi.inv_1.spef]]
    set results {}
    foreach edge {rise fall} {
        lappend results {*}[::twindle::drive $inv A Y -edge $edge -transition 0.04 -spef $handle -net rc]
    }
    set rows [spef_net::calculator_rows pi inv_1 0.04 driver:Y $results]
    set fresh {}
    foreach row $rows {
        dict set fresh [spef_net::Key $row] [dict get $row value]
    }
    set differ {}
    set found 0
    foreach row [built calculator.tsv] {
        set key [spef_net::Key $row]
        if {[dict exists $fresh $key]} {
            incr found
            if {abs([dict get $fresh $key] - [dict get $row value]) > 1e-6} {
                lappend differ [join $key]
            }
        }
    }
    list $found $differ
} -result {8 {}}

test built-2.2 {every ngspice figure lies within a factor of 2 of ours} -body {
    set ours {}
    foreach row [built calculator.tsv] {
        dict set ours [spef_net::Key $row] [dict get $row value]
    }
    set far {}
    foreach row [built ngspice.tsv] {
        set ratio [expr {[dict get $row value] / [dict get $ours [spef_net::Key $row]]}]
        if {$ratio > 2.0 || $ratio < 0.5} {
            lappend far [join [spef_net::Key $row]]
        }
    }
    set far
} -result {}

file delete -force $scratch
cleanupTests
