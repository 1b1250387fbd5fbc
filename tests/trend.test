package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char load.tcl]
namespace path ::twindle::char::trend

set cases [file join $root tests cases trend]
set corners [file join $root tests cases corner]
set script [file join $root char accuracy.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-trend-[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {value expected {absolute 1e-9}} {
    expr {abs($value - $expected) <= $absolute}
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc case {name} {
    file join $::cases $name
}

# Headers for the corners, so that no test reads the shipped files. The 1v35 case
# states 1.37 V, apart from its name.
set liberties [dict create \
    ss_n40C_1v28 [file join $corners ps_ff.lib] \
    ss_n40C_1v35 [case ss_n40C_1v35.lib] \
    tt_025C_1v80 [file join $corners ns_pf.lib]]

proc pick {summary} {
    list [dict get $summary count] [format %.1f [dict get $summary signed]] [format %.1f [dict get $summary absolute]]
}

# PAIRS
test pairs-1.1 {corner and path, a corner may come twice} -body {
    pairs [list ss_n40C_1v28=[case registers_1v28.csv] ss_n40C_1v28=[case reset_1v28.csv]]
} -result [list [list ss_n40C_1v28 [case registers_1v28.csv]] [list ss_n40C_1v28 [case reset_1v28.csv]]]

test pairs-2.1 {a word without a corner fails} -body {
    pairs [list [case registers_1v28.csv]]
} -returnCodes error -result "'[case registers_1v28.csv]' is not corner=reference.csv"

test pairs-2.2 {the same pair twice fails} -body {
    pairs [list ss_n40C_1v28=a.csv ss_n40C_1v28=a.csv]
} -returnCodes error -result {ss_n40C_1v28=a.csv is given twice}

test pairs-2.3 {no pairs fail} -body {
    pairs {}
} -returnCodes error -result {no corner=reference.csv pairs}

# MEDIANS
# CLK-Q cell_rise errors +10, -20, +30 % and rise_transition +25, -5 %.
test median-1.1 {signed and absolute median of each class} -body {
    set summaries [summaries [::twindle::char::accuracy::kit_rows [case registers_1v28.csv]]]
    list [pick [dict get $summaries {CLK-Q cell_rise}]] [pick [dict get $summaries {CLK-Q rise_transition}]]
} -result {{3 10.0 20.0} {2 10.0 15.0}}

test median-1.2 {the same rows in the other order give the same medians} -body {
    set summaries [summaries [::twindle::char::accuracy::kit_rows [case reversed_1v35.csv]]]
    list [pick [dict get $summaries {CLK-Q cell_rise}]] [pick [dict get $summaries {CLK-Q rise_transition}]]
} -result {{3 10.0 20.0} {2 10.0 15.0}}

test median-1.3 {two CSVs of one corner are pooled, and each cell kept apart} -body {
    set entry [lindex [collect [list [list ss_n40C_1v28 [case registers_1v28.csv]] [list ss_n40C_1v28 [case reset_1v28.csv]]] {} ss $liberties] 0]
    # pooled cell_rise: -20, +4, +10, +30, so a median of +7 and of |error| 15
    list [pick [dict get $entry classes {CLK-Q cell_rise}]] \
        [pick [dict get $entry cells sky130_fd_sc_hd__dfrtp_4 {CLK-Q cell_rise}]] \
        [pick [dict get $entry cells sky130_fd_sc_hd__dfxtp_1 {CLK-Q cell_rise}]] [dict get $entry count]
} -result {{4 7.0 15.0} {1 4.0 4.0} {3 10.0 20.0} 6}

test median-1.4 {cells can be chosen} -body {
    set entry [lindex [collect [list [list ss_n40C_1v28 [case registers_1v28.csv]] [list ss_n40C_1v28 [case reset_1v28.csv]]] \
        sky130_fd_sc_hd__dfrtp_4 ss $liberties] 0]
    list [dict keys [dict get $entry cells]] [pick [dict get $entry classes {CLK-Q cell_rise}]]
} -result {sky130_fd_sc_hd__dfrtp_4 {1 4.0 4.0}}

# SUPPLY AND ORDER
set three [list [list tt_025C_1v80 [case gate_tt.csv]] [list ss_n40C_1v35 [case reversed_1v35.csv]] [list ss_n40C_1v28 [case registers_1v28.csv]]]

test supply-1.1 {supply and temperature come from the header, not the name} -body {
    lmap entry [collect $three {} ss $liberties] {
        list [dict get $entry corner] [dict get $entry supply] [dict get $entry temperature] [dict get $entry line]
    }
} -result {{ss_n40C_1v28 1.28 -40.0 1} {ss_n40C_1v35 1.37 -40.0 1} {tt_025C_1v80 1.8 25.0 0}}

test supply-1.2 {the line is sorted by supply whatever the order given} -body {
    lmap entry [collect [lreverse $three] {} ss $liberties] {dict get $entry corner}
} -result {ss_n40C_1v28 ss_n40C_1v35 tt_025C_1v80}

test supply-1.3 {the report says that tt sits apart} -body {
    lindex [text [collect $three {} ss $liberties] ss] 3
} -result {The ss corners at -40 C form the line. tt_025C_1v80 (tt, 25 C) is of another process or temperature and sits apart from it.}

test supply-2.1 {line corners at two temperatures fail} -body {
    collect $three {} ss [dict replace $liberties ss_n40C_1v35 [case ss_hot.lib]]
} -returnCodes error -result {the ss corners are at -40.0, 100.0 C, not at one temperature}

test supply-2.2 {no corner of the line fails} -body {
    collect [list [list tt_025C_1v80 [case gate_tt.csv]]] {} ss $liberties
} -returnCodes error -result {no corner of process ss to draw the line}

test supply-2.3 {a missing corner file fails} -body {
    collect $three {} ss [dict replace $liberties ss_n40C_1v35 [case absent.lib]]
} -returnCodes error -result "[case absent.lib]: cannot read the Liberty file"

# BROKEN INPUT
test input-2.1 {a missing CSV fails} -body {
    collect [list [list ss_n40C_1v28 [case absent.csv]]] {} ss $liberties
} -returnCodes error -result "[case absent.csv]: cannot read the reference CSV"

test input-2.2 {a garbled row fails} -body {
    collect [list [list ss_n40C_1v28 [case garbled_1v28.csv]]] {} ss $liberties
} -returnCodes error -result "[case garbled_1v28.csv]:3: own_ps '8O' is not a number"

test input-2.3 {a cell in two CSVs of one corner fails} -body {
    collect [list [list tt_025C_1v80 [case gate_tt.csv]] [list tt_025C_1v80 [case registers_1v28.csv]] \
        [list ss_n40C_1v28 [case registers_1v28.csv]]] {} ss $liberties
} -returnCodes error -result "sky130_fd_sc_hd__dfxtp_1 is in both [case gate_tt.csv] and [case registers_1v28.csv]"

test input-2.4 {an asked cell that no CSV holds fails} -body {
    collect [list [list ss_n40C_1v28 [case registers_1v28.csv]]] {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlclkp_1} ss $liberties
} -returnCodes error -result "no row of sky130_fd_sc_hd__dlclkp_1 in [case registers_1v28.csv]"

# TABLES
test table-1.1 {classes by arc, then by table kind} -body {
    classes [list {{CLK-Q fall_transition} {} {D-Q cell_rise} {} {CLK-Q cell_rise} {}} {{CLK-GCLK rise_transition} {}}]
} -result {{CLK-GCLK rise_transition} {CLK-Q cell_rise} {CLK-Q fall_transition} {D-Q cell_rise}}

test table-1.2 {the TSV has a row for every corner, cell and class} -body {
    set rows [table [collect $three {} ss $liberties]]
    list [llength $rows] [lindex $rows 0] [lindex $rows 1]
} -result [list 13 [join {corner process temperature_c supply_v on_line cell class count signed_median_pct absolute_median_pct} \t] \
    [join {ss_n40C_1v28 ss -40 1.28 1 every {CLK-Q cell_rise} 3 10.00 20.00} \t]]

test table-1.3 {the plot data has NaN for a class a corner lacks} -body {
    lrange [plot_data [collect $three {} ss $liberties] {the three cases}] 0 end
} -result [list {# written by char/accuracy.tcl trend from the three cases} \
    [join {corner supply_v on_line {CLK-GCLK cell_rise} {CLK-Q cell_rise} {CLK-Q rise_transition}} \t] \
    [join {ss_n40C_1v28 1.28 1 NaN 10.00 10.00} \t] \
    [join {ss_n40C_1v35 1.37 1 NaN 10.00 10.00} \t] \
    [join {tt_025C_1v80 1.8 0 -5.00 3.00 NaN} \t]]

test table-1.4 {the plot data of one cell, from the corners that hold it} -body {
    lrange [plot_data [collect $three {} ss $liberties] {the three cases} sky130_fd_sc_hd__dlclkp_1] 0 end
} -result [list {# written by char/accuracy.tcl trend from the three cases, sky130_fd_sc_hd__dlclkp_1 only} \
    [join {corner supply_v on_line {CLK-GCLK cell_rise}} \t] \
    [join {tt_025C_1v80 1.8 0 -5.00} \t]]

test table-1.5 {the plot data of a cell that no corner holds fails} -body {
    plot_data [collect $three {} ss $liberties] {the three cases} sky130_fd_sc_hd__nocell
} -returnCodes error -result {no corner holds sky130_fd_sc_hd__nocell}

# COMMAND
# The command reads the supply from the shipped Liberty of each corner.
test command-1.1 {the trend command writes its report, TSV and plot data} -body {
    set report [file join $scratch trend.txt]
    set tsv [file join $scratch trend.tsv]
    set data [file join $scratch trend.dat]
    exec [info nameofexecutable] $script trend -pairs [list ss_n40C_1v28=[case registers_1v28.csv] tt_025C_1v80=[case gate_tt.csv]] \
        -report $report -table $tsv -data $data
    list [lindex [split [read_text $report] "\n"] 3] [llength [split [string trim [read_text $tsv]] "\n"]] \
        [lindex [split [read_text $data] "\n"] 2]
} -result [list {The ss corners at -40 C form the line. tt_025C_1v80 (tt, 25 C) is of another process or temperature and sits apart from it.} \
    9 [join {ss_n40C_1v28 1.28 1 NaN 10.00 10.00} \t]]

test command-2.1 {a missing CSV fails the command} -body {
    exec [info nameofexecutable] $script trend -pairs [list ss_n40C_1v28=[case absent.csv]] \
        -report [file join $scratch t.txt] -table [file join $scratch t.tsv] -data [file join $scratch t.dat]
} -returnCodes error -match glob -result "*absent.csv: cannot read the reference CSV*"

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
if {$failures > 0} {
    exit 1
}
