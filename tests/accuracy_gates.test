package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char load.tcl]
namespace path ::twindle::char::accuracy

set cases [file join $root tests cases accuracy_gates]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-accuracy-gates-[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {value expected {absolute 1e-12}} {
    expr {abs($value - $expected) <= $absolute}
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc variant {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# TABLES
# Transition in ns by load in pF. The corners all differ and the rows are not a plane.
set delay {
    variables {input_net_transition total_output_net_capacitance}
    index_1 {0.1 0.3 0.7}
    index_2 {0.01 0.02 0.05 0.1}
    values {{0.30 0.35 0.44 0.60} {0.32 0.39 0.50 0.72} {0.40 0.46 0.64 0.90}}
}
set transposed {
    variables {total_output_net_capacitance input_net_transition}
    index_1 {0.01 0.02 0.05 0.1}
    index_2 {0.1 0.3 0.7}
    values {{0.30 0.32 0.40} {0.35 0.39 0.46} {0.44 0.50 0.64} {0.60 0.72 0.90}}
}

# transition, load, value worked by hand
set points {
    0.15 0.035 0.4075
    0.5  0.08  0.714
    0.05 0.02  0.34
    0.9  0.02  0.495
    0.3  0.005 0.285
    0.3  0.12  0.808
    0.7  0.01  0.40
}

# INTERVAL
test interval-1.1 {inside, below and above the index} -body {
    set result {}
    foreach {value lower fraction} {0.5 1 0.5 0.05 0 -0.25 0.9 1 1.5 0.3 0 1.0} {
        lassign [::twindle::interval {0.1 0.3 0.7} $value] foundLower foundFraction
        lappend result [expr {$foundLower == $lower && [near $foundFraction $fraction]}]
    }
    set result
} -result {1 1 1 1}

test interval-1.2 {one value is not an index} -body {
    ::twindle::interval {0.1} 0.2
} -returnCodes error -result {an index needs two values to interpolate, found 1}

# LOOKUP
test lookup-1.1 {off the grid in both axes} -body {
    # rows 0.1 and 0.3 at half way from 0.02 to 0.05 pF are 0.395 and 0.445,
    # and a quarter of the way from 0.1 to 0.3 ns gives 0.395 + 0.25 * 0.05 = 0.4075
    near [lookup $delay 0.15 0.035] 0.4075
} -result 1

test lookup-1.2 {last interval of both axes} -body {
    # rows 0.3 and 0.7 at 0.6 of 0.05 to 0.1 pF are 0.632 and 0.796, and half way is 0.714
    near [lookup $delay 0.5 0.08] 0.714
} -result 1

test lookup-1.3 {below the first and above the last transition} -body {
    # 0.35 - 0.25 * 0.04 and 0.39 + 1.5 * 0.07 on the 0.02 pF column
    list [near [lookup $delay 0.05 0.02] 0.34] [near [lookup $delay 0.9 0.02] 0.495]
} -result {1 1}

test lookup-1.4 {below the first and above the last load} -body {
    # 0.32 - 0.5 * 0.07 and 0.50 + 1.4 * 0.22 on the 0.3 ns row
    list [near [lookup $delay 0.3 0.005] 0.285] [near [lookup $delay 0.3 0.12] 0.808]
} -result {1 1}

test lookup-1.5 {a grid point gives its own value} -body {
    list [near [lookup $delay 0.7 0.01] 0.40] [near [lookup $delay 0.3 0.05] 0.50]
} -result {1 1}

test lookup-1.6 {load as variable_1 gives the same values} -body {
    set result {}
    foreach {transition load value} $points {
        lappend result [near [lookup $transposed $transition $load] $value]
    }
    set result
} -result {1 1 1 1 1 1 1}

# BROKEN TABLES
test lookup-2.1 {a short row fails} -body {
    lookup [dict replace $delay values {{0.30 0.35 0.44 0.60} {0.32 0.39 0.50} {0.40 0.46 0.64 0.90}}] 0.15 0.035
} -returnCodes error -result {table row has 3 values for 4 index_2 values}

test lookup-2.2 {an index with one value fails} -body {
    lookup [dict replace $delay index_1 {0.1} values {{0.30 0.35 0.44 0.60}}] 0.15 0.035
} -returnCodes error -result {an index needs two values to interpolate, found 1}

test lookup-2.3 {a falling index fails in the falling interval} -body {
    lookup [dict replace $delay index_1 {0.1 0.7 0.3}] 0.9 0.035
} -returnCodes error -result {index is not increasing at 0.7, 0.3}

test lookup-2.4 {a falling index fails away from the falling interval} -body {
    lookup [dict replace $delay index_2 {0.01 0.05 0.02 0.1}] 0.15 0.035
} -returnCodes error -match glob -result {index is not increasing*}

test lookup-2.5 {an unknown axis fails} -body {
    lookup [dict replace $delay variables {input_net_transition related_pin_transition}] 0.15 0.035
} -returnCodes error -result {table axis related_pin_transition is not input_net_transition or total_output_net_capacitance}

# LIBERTY ARC
set arcPath [file join $cases arc.lib]
set arcText [read_text $arcPath]
set dfxtp sky130_fd_sc_hd__dfxtp_1

test arc-1.1 {the four tables of CLK to Q} -body {
    set tables [liberty_arc $arcPath $dfxtp Q CLK]
    list [dict keys $tables] [dict get $tables cell_rise]
} -result {{cell_rise cell_fall rise_transition fall_transition} {variables {input_net_transition total_output_net_capacitance} index_1 {0.1 0.3 0.7} index_2 {0.01 0.02 0.05 0.1} values {{0.3 0.35 0.44 0.6} {0.32 0.39 0.5 0.72} {0.4 0.46 0.64 0.9}}}}

test arc-1.2 {each kind comes from its own group} -body {
    set tables [liberty_arc $arcPath $dfxtp Q CLK]
    lmap kind {cell_rise cell_fall rise_transition fall_transition} {
        lindex [dict get $tables $kind values] end end
    }
} -result {0.9 0.69 0.44 0.25}

test arc-1.3 {a read table looks up like the one written here} -body {
    near [lookup [dict get [liberty_arc $arcPath $dfxtp Q CLK] cell_rise] 0.15 0.035] 0.4075
} -result 1

test arc-2.1 {a missing cell fails} -body {
    liberty_arc $arcPath sky130_fd_sc_hd__dfxtp_4 Q CLK
} -returnCodes error -match glob -result {*arc.lib: library twindle_gates has no cell sky130_fd_sc_hd__dfxtp_4}

test arc-2.2 {a missing table kind fails} -body {
    regsub {\s*fall_transition \([^\}]*\}} $arcText {} text
    liberty_arc [variant no_fall_transition.lib $text] $dfxtp Q CLK
} -returnCodes error -match glob -result {*: sky130_fd_sc_hd__dfxtp_1 has no fall_transition from CLK to Q}

test arc-2.3 {an undefined template fails} -body {
    set text [string map {{cell_fall ("delay_3x4")} {cell_fall ("delay_7x6")}} $arcText]
    liberty_arc [variant undefined_template.lib $text] $dfxtp Q CLK
} -returnCodes error -match glob -result {*undefined_template.lib:39: cell_fall uses template delay_7x6, which is not defined}

test arc-2.4 {a truncated file fails} -body {
    set text [string range $arcText 0 [string first "rise_transition" $arcText]]
    liberty_arc [variant truncated.lib $text] $dfxtp Q CLK
} -returnCodes error -match glob -result {*truncated*}

# UNSEEN POINTS
# The library is in ns and pF, and the rows are in seconds and farads.
proc scaled {table factor} {
    dict set table values [lmap row [dict get $table values] {lmap value $row {expr {$value * $factor}}}]
    return $table
}

proc every {table} {
    dict create cell_rise $table cell_fall $table rise_transition $table fall_transition $table
}

set slow [every $delay]
set fast [every [scaled $delay 0.04]]

test unseen-1.1 {just inside and just past 5 % of 500 ps} -body {
    set row {slew 0.3e-9 load 0.05e-12 cell_rise 0.477e-9 cell_fall 0.476e-9 rise_transition 0.526e-9 fall_transition 0.527e-9}
    set entries [unseen_errors $slow [list $row] 1e-9 1e-12]
    list [lmap entry $entries {dict get $entry pass}] \
        [near [dict get [lindex $entries 0] allowed] [expr {0.05 * 0.477e-9}] 1e-18]
} -result {{1 0 1 0} 1}

test unseen-1.2 {just inside and just past 2 ps of 20 ps} -body {
    set row {slew 0.3e-9 load 0.05e-12 cell_rise 18.1e-12 cell_fall 17.9e-12 rise_transition 21.9e-12 fall_transition 22.1e-12}
    set entries [unseen_errors $fast [list $row] 1e-9 1e-12]
    list [lmap entry $entries {dict get $entry pass}] \
        [lmap entry $entries {near [dict get $entry allowed] 2e-12 1e-18}]
} -result {{1 0 1 0} {1 1 1 1}}

test unseen-1.3 {the lookup is made in library units} -body {
    set row {slew 0.15e-9 load 0.035e-12 cell_rise 0.4e-9 cell_fall 0.4e-9 rise_transition 0.4e-9 fall_transition 0.4e-9}
    set entry [lindex [unseen_errors $slow [list $row] 1e-9 1e-12] 0]
    list [dict get $entry kind] [dict get $entry slew] [dict get $entry load] \
        [near [dict get $entry predicted] 0.4075e-9 1e-18] [near [dict get $entry error] 0.0075e-9 1e-18] \
        [near [dict get $entry percent] 1.875 1e-9] [dict get $entry pass]
} -result {cell_rise 0.15e-9 0.035e-12 1 1 1 1}

test unseen-1.4 {a garbled number fails} -body {
    set row {slew 0.3e-9 load 0.05e-12 cell_rise 0.477e-9 cell_fall 0.47O6e-9 rise_transition 0.526e-9 fall_transition 0.527e-9}
    unseen_errors $slow [list $row] 1e-9 1e-12
} -returnCodes error -result {unseen point: cell_fall '0.47O6e-9' is not a number}

# A clear arc has only its falling tables, and its rows hold no rise values.
test unseen-2.1 {the falling tables of a clear arc are judged alone} -body {
    set row {slew 0.3e-9 load 0.05e-12 cell_rise - cell_fall 0.477e-9 rise_transition - fall_transition 0.527e-9}
    set entries [unseen_errors [dict create cell_fall $delay fall_transition $delay] [list $row] 1e-9 1e-12]
    list [lmap entry $entries {dict get $entry kind}] [lmap entry $entries {dict get $entry pass}]
} -result {{cell_fall fall_transition} {1 0}}

test unseen-2.2 {the slowest state of a clear arc is taken on its falling kinds} -body {
    set rows [list \
        {arc RESET_B_Q state early slew 1e-10 load 2e-15 cell_rise - cell_fall 3.1e-10 rise_transition - fall_transition 5e-11} \
        {arc RESET_B_Q state late slew 1e-10 load 2e-15 cell_rise - cell_fall 3.0e-10 rise_transition - fall_transition 6e-11}]
    set entry [lindex [slowest_points $rows dfrtp_4 RESET_B_Q {early late} "points off the grid" {cell_fall fall_transition}] 0]
    list [dict get $entry cell_fall_state] [dict get $entry fall_transition_state] [dict exists $entry cell_rise]
} -result {early late 0}

test unseen-2.3 {the same rows judged on all four kinds fail on the absent rise} -body {
    set rows [list {arc RESET_B_Q state early slew 1e-10 load 2e-15 cell_rise - cell_fall 3.1e-10 rise_transition - fall_transition 5e-11}]
    slowest_points $rows dfrtp_4 RESET_B_Q early "points off the grid"
} -returnCodes error -result {cell_rise '-' of state early is not a number}

# WORST
set loose {kind cell_rise error 4e-11 allowed 1e-10}
set tight {kind fall_transition error -1.8e-12 allowed 2e-12}

test worst-1.1 {the larger share of the allowance wins in either order} -body {
    list [dict get [worst [list $loose $tight]] kind] [dict get [worst [list $tight $loose]] kind]
} -result {fall_transition fall_transition}

test worst-1.2 {no entries fail} -body {
    worst {}
} -returnCodes error -result {no entries to judge}

# MEDIAN
test median-1.1 {odd count, unsorted} -body {
    median {12.0 -3.5 9.0 2.0 100.0}
} -result 9.0

test median-1.2 {even count, unsorted} -body {
    median {10 -2 9 3}
} -result 6.0

test median-1.3 {no values fail} -body {
    median {}
} -returnCodes error -result {median of no values}

# HISTOGRAM
test histogram-1.1 {5 % bins, negative values below zero} -body {
    histogram {1.2 3.9 -0.4 -5.0 7.5 -12.0}
} -result {{   -15 to  -10 % | # 1} {    -5 to   +0 % | ## 2} {    +0 to   +5 % | ## 2} {    +5 to  +10 % | # 1}}

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
if {$failures > 0} {
    exit 1
}
