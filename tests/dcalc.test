package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl twindle sta.tcl]
set cases [file join $root tests cases dcalc]
set log [file join $root build logs dcalc-check.log]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc pairs {blocks} {
    lmap block $blocks {list [dict get $block from_edge] [dict get $block to_edge]}
}

proc values {blocks keys} {
    lmap block $blocks {lmap key $keys {dict get $block $key}}
}

# PARSING
test parse-1.1 {a register block gives both edge pairs} -body {
    pairs [::twindle::sta::parse_dcalc [read_text [file join $cases register.txt]]]
} -result {{rise rise} {rise fall}}

test parse-1.2 {the values of each register block} -body {
    values [::twindle::sta::parse_dcalc [read_text [file join $cases register.txt]]] {transition load delay slew}
} -result {{0.05 0.01 0.420461 0.067304} {0.05 0.01 0.514361 0.072307}}

test parse-1.3 {pins and header of a block} -body {
    set block [lindex [::twindle::sta::parse_dcalc [read_text [file join $cases register.txt]]] 0]
    list [dict get $block from] [dict get $block to] [dict get $block cell] [dict get $block type]
} -result {CLK Q sky130_fd_sc_hd__dfrtp_4 {Reg Clk to Q}}

test parse-1.4 {an inverter block gives both input edges} -body {
    pairs [::twindle::sta::parse_dcalc [read_text [file join $cases inverter.txt]]]
} -result {{rise fall} {fall rise}}

test parse-1.5 {a garbled delay stops the parse} -body {
    ::twindle::sta::parse_dcalc [read_text [file join $cases garbled.txt]]
} -returnCodes error -result {report_dcalc line 15: garbled Delay value '0.42O461'}

test parse-1.6 {a block without its Delay line stops the parse} -body {
    ::twindle::sta::parse_dcalc [read_text [file join $cases missing_delay.txt]]
} -returnCodes error -result {report_dcalc line 30: CLK ^ -> Q v has no Delay line}

test parse-1.7 {no blocks in text without an edge pair} -body {
    ::twindle::sta::parse_dcalc "Library: sky130_fd_sc_hd__tt_025C_1v80\n"
} -result {}

test parse-1.8 {blocks of the same edge pair merge to the larger value late} -body {
    set text [read_text [file join $cases register.txt]]
    set blocks [::twindle::sta::parse_dcalc $text$text]
    set slower [dict replace [lindex $blocks 2] delay 0.5]
    set merged [::twindle::sta::merge_blocks [lreplace $blocks 2 2 $slower] late]
    list [dict keys $merged] [dict get $merged {rise rise} delay]
} -result {{{rise rise} {rise fall}} 0.5}

# OPENSTA
# make check runs make dcalc-check first and keeps its log. A missing log fails, and so
# does a run of sta that stopped before its summary.
# LIBRARIES IN ORDER
# Every file is checked before sta reads any, so a missing one fails in plain tclsh too.
test libraries-1.1 {a missing library fails before any is read} -body {
    ::twindle::sta::read_libraries [list [file join $root tests cases nokit.lib]]
} -returnCodes error -result "library [file join $root tests cases nokit.lib] is missing"

test libraries-1.2 {a missing library after a present one fails before the first is read} -body {
    ::twindle::sta::read_libraries [list [info script] [file join $root tests cases nokit.lib]]
} -returnCodes error -result "library [file join $root tests cases nokit.lib] is missing"

test sta-1.1 {every run of dcalc-check compared its arcs without a failure} -body {
    set text [read_text $log]
    set last [lindex [split [string trimright $text \n] \n] end]
    set clean [regexp -all -line {^dcalc: [1-9]\d* compared, 0 failed$} $text]
    list $last [expr {$clean > 0 && $last eq "dcalc-check: $clean runs, 0 failed"}]
} -match glob -result {{dcalc-check: * runs, 0 failed} 1}

set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures > 0} {
    exit 1
}
