package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char load.tcl]
namespace path ::twindle::char::split

set cases [file join $root tests cases split]
set script [file join $root char accuracy.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-split-[pid]]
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

# FIT
test fit-1.1 {points on a line give its slope and intercept} -body {
    set line [fit {{1 5} {3 9} {7 17}}]
    list [near [dict get $line slope] 2.0] [near [dict get $line intercept] 3.0] [near [dict get $line residual] 0.0]
} -result {1 1 1}

test fit-1.2 {points off a line give the least-squares line} -body {
    # x 0 1 3, y 1 2 7: means 4/3 and 10/3, Sxx = (16 + 1 + 25) / 9 = 14/3,
    # Sxy = (28 + 4 + 55) / 9 = 29/3, slope 29/14, intercept 10/3 - 29/14 * 4/3 = 4/7.
    # Residuals 3/7, -9/14 and 3/14, so the largest is -9/14 at x = 1.
    set line [fit {{0 1} {1 2} {3 7}}]
    list [near [dict get $line slope] [expr {29.0 / 14}]] [near [dict get $line intercept] [expr {4.0 / 7}]] \
        [near [dict get $line residual] [expr {-9.0 / 14}]]
} -result {1 1 1}

test fit-1.3 {the largest residual is found in either order} -body {
    lmap points {{{0 1} {1 2} {3 7}} {{3 7} {1 2} {0 1}}} {
        near [dict get [fit $points] residual] [expr {-9.0 / 14}]
    }
} -result {1 1}

test fit-2.1 {two loads fail} -body {
    fit {{8.705 310} {25.69 420}}
} -returnCodes error -result {a fit needs three loads, found 2}

test fit-2.2 {two equal loads fail} -body {
    fit {{8.705 310} {25.69 420} {25.69 800}}
} -returnCodes error -result {load 25.69 appears twice}

test fit-2.3 {a garbled value fails} -body {
    fit {{8.705 310} {25.69 42O} {75.79 800}}
} -returnCodes error -result {'42O' is not a number}

test fit-2.4 {a value that is not a number in Tcl's sense fails} -body {
    fit {{8.705 310} {25.69 nan} {75.79 800}}
} -returnCodes error -result {'nan' is not a number}

# LOADS
# Our sweep in pF against a kit grid in fF, as the shipped files and ours are written.
set ownTable {
    variables {input_net_transition total_output_net_capacitance}
    index_1 {0.01 1.5}
    index_2 {0.001 0.002951 0.008705 0.02569 0.07579 0.2236}
    values {{1 2 3 4 5 6} {1 2 3 4 5 6}}
}
proc kit_ending {last} {
    dict create variables {total_output_net_capacitance input_net_transition} \
        index_1 [list 0.5 5.0 20.0 $last] index_2 {10 1500} values {{1 1} {2 2} {3 3} {4 4}}
}
proc femtofarads {loads} {
    lmap load $loads {format %.4g [expr {$load * 1e15}]}
}

test loads-1.1 {a kit grid ending just above 75.79 fF takes 75.79} -body {
    femtofarads [loads $ownTable 1e-12 [kit_ending 75.80] 1e-15]
} -result {8.705 25.69 75.79}

test loads-1.2 {a kit grid ending just below 75.79 fF leaves it out} -body {
    femtofarads [loads $ownTable 1e-12 [kit_ending 75.78] 1e-15]
} -result {2.951 8.705 25.69}

test loads-1.3 {a kit grid ending at 75.79 fF takes it} -body {
    femtofarads [loads $ownTable 1e-12 [kit_ending 75.79] 1e-15]
} -result {8.705 25.69 75.79}

test loads-1.4 {a kit grid past our last load takes our last three} -body {
    femtofarads [loads $ownTable 1e-12 [kit_ending 551.2] 1e-15]
} -result {25.69 75.79 223.6}

test loads-2.1 {fewer than three loads inside the kit grid fail} -body {
    loads $ownTable 1e-12 [kit_ending 8.0] 1e-15
} -returnCodes error -result {only 2 of the loads 1 2.951 8.705 25.69 75.79 223.6 fF lie inside the kit's grid, which ends at 8 fF}

test loads-2.2 {a table with no load axis fails} -body {
    loads [dict replace $ownTable variables {input_net_transition related_pin_transition}] 1e-12 [kit_ending 75.80] 1e-15
} -returnCodes error -result {table has no total_output_net_capacitance axis}

# DIFFERENCE
test percent-1.1 {difference against the size of the kit value} -body {
    list [near [percent 7.5 6.0] 25.0] [near [percent -3.0 -4.0] 25.0]
} -result {1 1}

test percent-2.1 {a zero kit value fails} -body {
    percent 7.5 0.0
} -returnCodes error -result {kit value is zero, so no difference in % exists}

# REPORTED FIGURES
# tests/cases/split holds our dfxtp_1 table in ns and pF under tree/lib/extracted and a kit
# table in ps and fF whose rows are 250 + 6 C (cell_rise), 220 + 3 C (cell_fall),
# 15 + 9 C (rise_transition) and 12 + 2.5 C (fall_transition) at 10 ps.
proc split_run {args} {
    set report [file join $::scratch split.txt]
    set table [file join $::scratch split.tsv]
    exec [info nameofexecutable] $::script split -view extracted -corner tt_025C_1v80 -cells sky130_fd_sc_hd__dfxtp_1 \
        -build [file join $::cases tree] -kit [file join $::cases kit.lib] -report $report -table $table {*}$args
    set lines [split [string trimright [read_text $table] "\n"] "\n"]
    set header [split [lindex $lines 0] \t]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach key $header value [split $line \t] {
            dict set row $key $value
        }
        lappend rows $row
    }
    return $rows
}

proc row_of {rows kind transition} {
    foreach row $rows {
        if {[dict get $row kind] eq $kind && [dict get $row transition_ps] eq $transition} {
            return $row
        }
    }
    error "no row for $kind at $transition ps"
}

test figure-1.1 {cell_rise at 10 ps against a hand calculation} -body {
    # Our cell_rise at 10 ps is 0.310, 0.420 and 0.800 ns at 8.705, 25.69 and 75.79 fF.
    # Mean load 110.185 / 3 = 36.72833 fF and mean delay 1530 / 3 = 510 ps.
    # Deviations -28.02333, -11.03833, +39.06167 fF and -200, -90, +290 ps.
    # Sxx = 785.3072 + 121.8448 + 1525.8138 = 2432.9658 fF^2
    # Sxy = 5604.667 + 993.450 + 11327.883 = 17926.000 ps fF
    # slope 17926.000 / 2432.9658 = 7.36796 ps/fF, intercept 510 - 7.36796 * 36.72833 = 239.387 ps.
    # The kit lies on 250 + 6 C, so 6.0 ps/fF and 250 ps: +22.80 % and -4.245 %.
    set row [row_of [split_run] cell_rise 10]
    list [dict get $row loads_ff] \
        [near [dict get $row own_slope_kohm] 7.36796 1e-4] [near [dict get $row own_intercept_ps] 239.387 0.01] \
        [near [dict get $row kit_slope_kohm] 6.0 1e-4] [near [dict get $row kit_intercept_ps] 250.0 0.01] \
        [near [dict get $row slope_pct] 22.80 0.01] [near [dict get $row intercept_pct] -4.245 0.01] \
        [near [dict get $row own_residual_ps] -8.670 0.001]
} -result {{8.705 25.69 75.79} 1 1 1 1 1 1 1}

test figure-1.2 {rise_transition at 10 ps against a hand calculation} -body {
    # 0.100, 0.260, 0.770 ns: mean 376.667 ps, deviations -276.667, -116.667, +393.333 ps.
    # Sxy = 7753.12 + 1287.81 + 15364.26 = 24405.18, slope 24405.18 / 2432.9658 = 10.0310 ps/fF,
    # intercept 376.667 - 10.0310 * 36.72833 = 8.243 ps. Kit 9.0 ps/fF and 15 ps.
    set row [row_of [split_run] rise_transition 10]
    list [near [dict get $row own_slope_kohm] 10.0310 1e-4] [near [dict get $row own_intercept_ps] 8.243 0.01] \
        [near [dict get $row kit_slope_kohm] 9.0 1e-4] [near [dict get $row kit_intercept_ps] 15.0 0.01]
} -result {1 1 1 1}

test figure-1.3 {the first and last shipped transition, every kind} -body {
    lmap row [split_run] {list [dict get $row kind] [dict get $row transition_ps]}
} -result {{cell_rise 10} {cell_rise 1500} {cell_fall 10} {cell_fall 1500} {rise_transition 10} {rise_transition 1500} {fall_transition 10} {fall_transition 1500}}

test figure-2.1 {a cell with no library of ours fails} -body {
    split_run -cells sky130_fd_sc_hd__dfrtp_4
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__dfrtp_4.lib: cannot read the Liberty file*}

test figure-2.2 {a missing kit file fails} -body {
    split_run -kit [file join $cases absent.lib]
} -returnCodes error -match glob -result {*absent.lib: cannot read the Liberty file*}

test figure-2.3 {a table that does not reach three loads inside the kit grid fails} -setup {
    set tree [file join $scratch tree]
    file delete -force $tree
    file copy [file join $cases tree] $tree
    set path [file join $tree lib extracted tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1.lib]
    set text [string map {"0.008705, 0.02569, 0.07579, 0.2236" "0.18, 0.2, 0.3, 0.4"} [read_text $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    split_run -build $tree
} -returnCodes error -match glob -result {*CLK_Q: only 2 of the loads 1 2.951 180 200 300 400 fF lie inside the kit's grid, which ends at 162 fF}

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
if {$failures > 0} {
    exit 1
}
