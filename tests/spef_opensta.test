package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require twindle
source [file join $root flow sta spef_tables.tcl]
set cases [file join $root tests cases spef_opensta]
set compare [file join $root tests cases spef_compare]
set built [file join $root build spef tt_025C_1v80]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-spef-opensta-[pid]]

proc read_case {name} {
    ::twindle::read_text [file join $::cases $name] "test case"
}

# Copy of the comparison cases with one file replaced by text.
proc variant {source text} {
    global compare scratch
    file delete -force $scratch
    file mkdir $scratch
    foreach path [glob -directory $compare *.tsv] {
        file copy $path $scratch
    }
    if {$text eq ""} {
        file delete [file join $scratch $source.tsv]
    } else {
        set channel [open [file join $scratch $source.tsv] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $scratch
}

proc tables {folder} {
    set tables {}
    foreach source $::twindle::spef_tables::sources {
        dict set tables $source [::twindle::spef_tables::read_rows [file join $folder $source.tsv]]
    }
    return $tables
}

proc pick {pins pin keys} {
    foreach row $pins {
        if {[dict get $row pin] eq $pin} {
            return [lmap key $keys {dict get $row $key}]
        }
    }
    error "no row of $pin"
}

# REPORT_CHECKS PATH
test path-1.1 {the driver pin of a dmp path with its capacitance} -body {
    pick [::twindle::spef_tables::parse_path [read_case path_dmp.txt]] driver/Q {edge cap slew delay time}
} -result {rise 0.057424 0.621349 0.630458 0.630458}

test path-1.2 {a load pin without a capacitance keeps its slew in the slew column} -body {
    set row [pick [::twindle::spef_tables::parse_path [read_case path_dmp.txt]] load1/A {slew delay time}]
    list $row [dict exists [lindex [::twindle::spef_tables::parse_path [read_case path_dmp.txt]] 3] cap]
} -result {{0.648149 0.101244 0.731702} 0}

test path-1.3 {the input external delay row of a port path is passed over} -body {
    set pins [::twindle::spef_tables::parse_path [read_case path_arnoldi.txt]]
    list [lmap row $pins {dict get $row pin}] [pick $pins load3/A {edge time}]
} -result {{in driver/A driver/Y load3/A load3/Y out3} {fall 0.657413}}

test path-1.4 {a garbled time fails} -body {
    ::twindle::spef_tables::parse_path [string map {0.731702 0.73l702} [read_case path_dmp.txt]]
} -returnCodes error -result {report_checks line 11: garbled time '0.73l702'}

test path-1.5 {a pin row without its slew fails} -body {
    ::twindle::spef_tables::parse_path [string map {"   0.648149    0.101244" "               0.101244"} [read_case path_dmp.txt]]
} -returnCodes error -result {report_checks line 11: load1/A has no slew}

test path-1.6 {a number out of its column fails} -body {
    ::twindle::spef_tables::parse_path [string map {"   0.648149    0.101244" "  0.648149     0.101244"} [read_case path_dmp.txt]]
} -returnCodes error -result {report_checks line 11: '0.648149' is under no column}

test path-1.7 {an unknown row in the path fails} -body {
    ::twindle::spef_tables::parse_path [string map {"data arrival time" "data arrival tine"} [read_case path_dmp.txt]]
} -returnCodes error -result {report_checks line 14: garbled path row '0.752161   data arrival tine'}

test path-1.8 {no path fails} -body {
    ::twindle::spef_tables::parse_path "No paths found.\n"
} -returnCodes error -result {report_checks printed 0 paths, one is needed}

test path-1.9 {two paths fail} -body {
    ::twindle::spef_tables::parse_path [read_case path_dmp.txt][read_case path_dmp.txt]
} -returnCodes error -result {report_checks printed 2 paths, one is needed}

test path-1.10 {a pin on the other edge fails} -body {
    ::twindle::spef_tables::path_pin [::twindle::spef_tables::parse_path [read_case path_dmp.txt]] driver/Q fall
} -returnCodes error -result {report_checks: driver/Q is on a rise edge, fall is needed}

test path-1.11 {a pin missing from the path fails} -body {
    ::twindle::spef_tables::path_pin [::twindle::spef_tables::parse_path [read_case path_dmp.txt]] load2/A rise
} -returnCodes error -result {report_checks: no row of load2/A in the path}

# REPORT_DCALC PI MODEL
test pi-1.1 {pi model, Ceff and driver waveform slew of the falling Q} -body {
    set arc [::twindle::spef_tables::dmp_arc [read_case dcalc_dmp.txt] rise fall]
    lmap key {pi ceff waveform_slew delay slew} {dict get $arc $key}
} -result {{near 0.005 r 2.0 far 0.052422} 0.03135 0.258401 0.411457 0.142401}

test pi-1.2 {a garbled pi model value fails} -body {
    ::twindle::spef_tables::dmp_arc [string map {Rpi=2.000000 Rpi=2.0OO000} [read_case dcalc_dmp.txt]] rise rise
} -returnCodes error -result {report_dcalc line 6: garbled pi model value '2.0OO000'}

test pi-1.3 {an arc without its pi model fails} -body {
    set text [regsub -line {^Pi model C2=0.005000 Rpi=2.000000 C1=0.052422.*$} [read_case dcalc_dmp.txt] {}]
    ::twindle::spef_tables::dmp_arc $text rise fall
} -returnCodes error -result {report_dcalc printed no pi model for the rise -> fall arc}

test pi-1.4 {an arc without its driver waveform slew fails} -body {
    set text [regsub -line {^Driver waveform slew = 0.621349$} [read_case dcalc_dmp.txt] {}]
    ::twindle::spef_tables::dmp_arc $text rise rise
} -returnCodes error -result {report_dcalc printed no driver waveform slew for the rise -> rise arc}

test pi-1.5 {an edge pair that was not printed fails} -body {
    ::twindle::spef_tables::dmp_arc [read_case dcalc_dmp.txt] fall fall
} -returnCodes error -result {report_dcalc printed no fall -> fall arc}

# EXCHANGE TABLES
test rows-1.1 {the rows of a table, keyed with the transition as a number} -body {
    set rows [::twindle::spef_tables::read_rows [file join $compare calculator.tsv]]
    list [dict size $rows] [dict get $rows {pi inv_1 0.04 rise load1:A delay}]
} -result {4 0.625}

test rows-1.2 {a transition written another way joins the same row} -body {
    ::twindle::spef_tables::key pi inv_1 0.040 rise driver:Y delay
} -result {pi inv_1 0.04 rise driver:Y delay}

test rows-1.3 {a garbled value fails} -body {
    set folder [variant calculator [string map {0.625000 0.62S000} [read_case ../spef_compare/calculator.tsv]]]
    ::twindle::spef_tables::read_rows [file join $folder calculator.tsv]
} -returnCodes error -match glob -result {*calculator.tsv:4: value '0.62S000' is not a number}

test rows-1.4 {a line with a missing field fails} -body {
    set folder [variant calculator [string map {"delay\t0.625000" "0.625000"} [read_case ../spef_compare/calculator.tsv]]]
    ::twindle::spef_tables::read_rows [file join $folder calculator.tsv]
} -returnCodes error -match glob -result {*calculator.tsv:4: 6 fields, 7 expected}

test rows-1.5 {a second row of one key fails} -body {
    set text [read_case ../spef_compare/calculator.tsv]
    set folder [variant calculator $text[lindex [split $text \n] 1]\n]
    ::twindle::spef_tables::read_rows [file join $folder calculator.tsv]
} -returnCodes error -match glob -result {*calculator.tsv:6: second row of pi inv_1 0.04 rise driver:Y delay, the first is on line 2}

test rows-1.6 {a wrong header fails} -body {
    set folder [variant calculator [string map {output_edge edge} [read_case ../spef_compare/calculator.tsv]]]
    ::twindle::spef_tables::read_rows [file join $folder calculator.tsv]
} -returnCodes error -match glob -result {*calculator.tsv: the header is not *}

test rows-1.7 {a table with no rows fails} -body {
    set folder [variant calculator "case\tdriver\ttransition\toutput_edge\tpin\tkind\tvalue\n"]
    ::twindle::spef_tables::read_rows [file join $folder calculator.tsv]
} -returnCodes error -match glob -result {*calculator.tsv: no figures}

test rows-1.8 {a missing table fails} -body {
    ::twindle::spef_tables::read_rows [file join [variant opensta_dmp ""] opensta_dmp.tsv]
} -returnCodes error -match glob -result {*opensta_dmp.tsv: cannot read the figure table}

test rows-1.9 {an unknown kind fails} -body {
    set folder [variant calculator [string map {"load1:A\ttransition" "load1:A\tslew"} [read_case ../spef_compare/calculator.tsv]]]
    ::twindle::spef_tables::read_rows [file join $folder calculator.tsv]
} -returnCodes error -match glob -result {*calculator.tsv:5: kind 'slew' is not delay or transition}

test rows-1.10 {a transition of zero and a pin without its instance fail, a small positive transition passes} -body {
    set text [read_case ../spef_compare/calculator.tsv]
    set results {}
    foreach {from to} {"\t0.04\t" "\t0\t" "\t0.04\t" "\t1e-6\t" load1:A load1A} {
        set folder [variant calculator [string map [list $from $to] $text]]
        lappend results [catch {dict size [::twindle::spef_tables::read_rows [file join $folder calculator.tsv]]} message] \
            [regsub {^.*calculator.tsv:\d+: } $message {}]
    }
    set results
} -result {1 {transition '0' is not positive} 0 4 1 {pin 'load1A' is not INSTANCE:PIN}}

# JOIN
test join-1.1 {errors against ngspice of one figure} -body {
    set entries [::twindle::spef_tables::join_sources [tables $compare]]
    set entry [lindex $entries [lsearch -index 1 -exact $entries {pi inv_1 0.04 rise driver:Y delay}]]
    list [llength $entries] [dict get $entry errors]
} -result {4 {ngspice 0.0 calculator 25.0 opensta_dmp 100.0 opensta_arnoldi -25.0 calculator_lumped 25.0}}

test join-1.2 {a row missing from one source fails} -body {
    set text [read_case ../spef_compare/opensta_arnoldi.tsv]
    set folder [variant opensta_arnoldi [join [lreplace [split $text \n] 3 3] \n]]
    ::twindle::spef_tables::join_sources [tables $folder]
} -returnCodes error -result {opensta_arnoldi has no row pi inv_1 0.04 rise load1:A delay}

test join-1.3 {a row that ngspice has not fails} -body {
    set text [read_case ../spef_compare/opensta_dmp.tsv]
    set folder [variant opensta_dmp $text[string map {0.04 0.5} [lindex [split $text \n] 1]]\n]
    ::twindle::spef_tables::join_sources [tables $folder]
} -returnCodes error -result {opensta_dmp has a row pi inv_1 0.5 rise driver:Y delay that ngspice has not}

test join-1.4 {a zero ngspice figure fails} -body {
    set folder [variant ngspice [string map {0.500000 0.000000} [read_case ../spef_compare/ngspice.tsv]]]
    ::twindle::spef_tables::join_sources [tables $folder]
} -returnCodes error -result {ngspice row pi inv_1 0.04 rise load1:A delay is zero, no error can be given against it}

# CLOSER TO NGSPICE
# The driver delay is closer on our side and the load delay on dmp's, the driver delay
# ties with arnoldi, as does the load transition.
test closer-1.1 {ours closer on one delay and dmp on the other} -body {
    ::twindle::spef_tables::closer [::twindle::spef_tables::join_sources [tables $compare]] delay opensta_dmp
} -result {closer 1 total 2 not {{pi inv_1 0.04 rise load1:A}}}

test closer-1.2 {a tie is not closer} -body {
    ::twindle::spef_tables::closer [::twindle::spef_tables::join_sources [tables $compare]] delay opensta_arnoldi
} -result {closer 1 total 2 not {{pi inv_1 0.04 rise driver:Y}}}

test closer-1.3 {ours closer on every transition against dmp} -body {
    ::twindle::spef_tables::closer [::twindle::spef_tables::join_sources [tables $compare]] transition opensta_dmp
} -result {closer 2 total 2 not {}}

test closer-1.4 {the summary lines of the report} -body {
    lrange [::twindle::spef_tables::report_lines [::twindle::spef_tables::join_sources [tables $compare]]] end-6 end
} -result {{delay, ours against opensta_dmp: closer to ngspice on 1 of 2 figures} {  not closer: pi inv_1 0.04 rise load1:A} {delay, ours against opensta_arnoldi: closer to ngspice on 1 of 2 figures} {  not closer: pi inv_1 0.04 rise driver:Y} {transition, ours against opensta_dmp: closer to ngspice on 2 of 2 figures} {transition, ours against opensta_arnoldi: closer to ngspice on 1 of 2 figures} {  not closer: pi inv_1 0.04 rise load1:A}}

test compare-1.1 {the comparison script writes its report} -body {
    set folder [variant calculator [read_case ../spef_compare/calculator.tsv]]
    set report [file join $folder report.txt]
    set output [exec [info nameofexecutable] [file join $root flow sta spef_compare.tcl] -folder $compare -report $report]
    set rows [lsearch -all -inline -regexp [split [::twindle::read_text $report report] \n] {^pi +inv_1 }]
    list $output [llength $rows] [regexp -all {\S+} [lindex $rows 0]] [lrange [lindex $rows 0] 6 end]
} -match glob -result {{spef-compare: 4 figures, *report.txt} 4 15 {0.2500 0.3125 +25.0 0.5000 +100.0 0.1875 -25.0 0.3125 +25.0}}

test compare-1.2 {the comparison script fails on a missing table} -body {
    set folder [variant calculator_lumped ""]
    catch {exec [info nameofexecutable] [file join $root flow sta spef_compare.tcl] -folder $folder \
        -report [file join $folder report.txt] 2>@1} output
    set output
} -match glob -result {spef-compare: FAILED: *calculator_lumped.tsv: cannot read the figure table*}

# A CRASH OF STA
# The cases run one sta each, so a stand-in that dies on a signal must fail the run.
test crash-1.1 {a case whose sta dies fails the run and leaves no table} -constraints unix -body {
    file delete -force $scratch
    file mkdir $scratch
    set stand [file join $scratch sta]
    set channel [open $stand w]
    puts $channel "#!/bin/sh\nkill -SEGV \$\$"
    close $channel
    file attributes $stand -permissions 0755
    set code [catch {exec env SPEF_STA=$stand SPEF_BUILD=$scratch [info nameofexecutable] \
        [file join $root flow sta spef_cases.tcl] 2>@1} output]
    list $code [regexp {pi dfxtp_1: sta died on SIGSEGV} $output] [glob -nocomplain [file join $scratch spef * *.tsv]]
} -result {1 1 {}}

# BUILT RUN
# make spef-opensta writes the tables before the tests. A missing table fails.
set figures {}
foreach {case loads} {pi 1 pi5k 1 line 1 tree 3} {
    foreach {driver pin} {dfxtp_1 driver:Q dfrtp_4 driver:Q inv_1 driver:Y} {
        foreach transition {0.04 0.5} {
            foreach edge {rise fall} {
                set pins [list $pin]
                for {set load 1} {$load <= $loads} {incr load} {
                    lappend pins load$load:A
                }
                foreach name $pins {
                    foreach kind {delay transition} {
                        lappend figures [list $case $driver $transition $edge $name $kind]
                    }
                }
            }
        }
    }
}

foreach source {opensta_dmp opensta_arnoldi} {
    test built-$source-1.1 "$source has every figure of the cases and no other" -body {
        set rows [::twindle::spef_tables::read_rows [file join $built $source.tsv]]
        list [llength $figures] [expr {[lsort [dict keys $rows]] eq [lsort $figures]}]
    } -result {240 1}

    test built-$source-1.2 "$source: every load pin is reached after the driver pin, with a slew no faster" -body {
        set rows [::twindle::spef_tables::read_rows [file join $built $source.tsv]]
        set wrong {}
        dict for {key value} $rows {
            lassign $key case driver transition edge pin kind
            if {[string match driver:* $pin]} {
                continue
            }
            set driverPin [expr {$driver eq "inv_1" ? "driver:Y" : "driver:Q"}]
            set at [dict get $rows [list $case $driver $transition $edge $driverPin $kind]]
            if {($kind eq "delay" && $value <= $at) || ($kind eq "transition" && $value < $at)} {
                lappend wrong [list $key $value $at]
            }
        }
        set wrong
    } -result {}
}

# The lag of one pole behind its input lies between ln 2 (a step) and 1 (a slow ramp)
# times its time constant. dmp_ceff_elmore drives the Elmore delay of the pi case with
# the driver's ramp, so its wire delay must lie between the two.
test built-dmp-1.3 {dmp wire delay of the pi case against the hand Elmore delay} -body {
    ::twindle::read_liberty [file join $root build lib twindle_comb__tt_025C_1v80.lib]
    set rows [::twindle::spef_tables::read_rows [file join $built opensta_dmp.tsv]]
    set result {}
    foreach edge {rise fall} {
        set elmore [expr {2.0 * (0.050 + [::twindle::pin_capacitance sky130_fd_sc_hd__inv_1 A $edge])}]
        set wire [expr {[dict get $rows [list pi dfxtp_1 0.5 $edge load1:A delay]] - [dict get $rows [list pi dfxtp_1 0.5 $edge driver:Q delay]]}]
        lappend result [expr {$wire >= log(2) * $elmore && $wire <= $elmore}]
    }
    set result
} -result {1 1}

# Both reduce the driving-point moments of the same net, so their pi models agree to
# the printed digits.
test built-dmp-1.4 {dmp pi models against the calculator's} -body {
    set lines [split [string trim [::twindle::read_text [file join $built opensta_ceff.tsv] "pi models"]] \n]
    set values {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line \t] case driver transition edge source quantity value
        dict set values [list $case $driver $transition $edge $quantity] $source $value
    }
    set compared 0
    set wrong {}
    dict for {key pair} $values {
        if {[lindex $key end] ni {total pi_near pi_r pi_far}} {
            continue
        }
        incr compared
        set ours [dict get $pair calculator]
        if {abs([dict get $pair opensta_dmp] - $ours) > max(0.005 * abs($ours), 2e-6)} {
            lappend wrong [list $key $pair]
        }
    }
    list $compared $wrong
} -result {192 {}}

file delete -force $scratch
cleanupTests
