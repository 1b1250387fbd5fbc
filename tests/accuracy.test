package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char load.tcl]
namespace path ::twindle::char::accuracy

set cases [file join $root tests cases accuracy]
set script [file join $root char accuracy.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-accuracy-[pid]]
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

# Run char/accuracy.tcl in its own tclsh and keep the exit status and both streams.
proc accuracy {args} {
    set out [file join $::scratch stdout]
    set err [file join $::scratch stderr]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args >$out 2>$err} problem options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $problem
        }
        set status [lindex $code 2]
    }
    return [dict create status $status stdout [read_text $out] stderr [read_text $err]]
}

# The blocks of a report that are separated by blank lines.
proc blocks {text} {
    set result {}
    foreach block [split [string map [list "\n\n" \x00] [string trimright $text "\n"]] \x00] {
        lappend result [split $block "\n"]
    }
    return $result
}

# KIT ROWS
test rows-1.1 {a good file reads every row} -body {
    set rows [kit_rows [case good.csv]]
    list [llength $rows] [lindex $rows 0] [dict get [lindex $rows end] cell]
} -result {8 {cell sky130_fd_sc_hd__dfrtp_4 arc CLK-Q timing_type rising_edge table cell_rise index {0 0} own_ps 420 kit_ps 400} sky130_fd_sc_hd__dfxtp_1}

test rows-1.2 {delay rows and constraint rows are read apart, and a negative kit setup is kept} -body {
    list [llength [kit_rows [case constraints.csv]]] [llength [kit_rows [case constraints.csv] constraint]] \
        [dict get [lindex [kit_rows [case constraints.csv] constraint] 2] kit_ps]
} -result {1 4 -28.5}

test rows-1.3 {a file without constraint rows fails when they are asked for} -body {
    kit_rows [case good.csv] constraint
} -returnCodes error -result "[case good.csv]: no constraint rows"

test rows-1.4 {an unknown family fails} -body {
    kit_rows [case good.csv] power
} -returnCodes error -result {family 'power' is not delay or constraint}

test rows-1.5 {a timing_type that is neither a delay nor a constraint fails} -setup {
    set path [file join $scratch unknown_type.csv]
    set channel [open $path w]
    puts $channel "cell,arc,timing_type,table,index,own_ps,kit_ps\nnokit_dff,CLK-D,skew_rising,rise_constraint,0 0,1,2"
    close $channel
} -body {
    kit_rows $path constraint
} -returnCodes error -result "$scratch/unknown_type.csv:2: timing_type 'skew_rising' is neither a delay nor a constraint type"

test rows-1.6 {constraint classes hold own - kit in ps, in both signs} -body {
    set classes [constraint_classes [kit_rows [case constraints.csv] constraint]]
    list [dict keys $classes] [lmap value [dict get $classes {setup_rising rise_constraint}] {format %.1f $value}]
} -result {{{setup_rising rise_constraint} {hold_rising rise_constraint} {removal_rising rise_constraint}} {16.9 -14.0}}

test rows-2.1 {a missing file fails} -body {
    kit_rows [case absent.csv]
} -returnCodes error -result "[case absent.csv]: cannot read the reference CSV"

test rows-2.2 {a wrong header fails} -body {
    kit_rows [case wrong_header.csv]
} -returnCodes error -result "[case wrong_header.csv]: header is 'cell,arc,timing_type,table,index,own,kit', expected 'cell,arc,timing_type,table,index,own_ps,kit_ps'"

test rows-2.3 {a row with too few fields fails} -body {
    kit_rows [case short_row.csv]
} -returnCodes error -result "[case short_row.csv]:3: 6 fields, expected 7"

test rows-2.4 {a garbled own value fails} -body {
    kit_rows [case garbled_own.csv]
} -returnCodes error -result "[case garbled_own.csv]:2: own_ps '42O' is not a number"

test rows-2.5 {a zero kit value fails} -body {
    kit_rows [case zero_kit.csv]
} -returnCodes error -result "[case zero_kit.csv]:4: kit value 0 is not positive"

test rows-2.6 {a header with no rows fails} -body {
    kit_rows [case header_only.csv]
} -returnCodes error -result "[case header_only.csv]: no delay or transition rows"

# KIT CLASSES
test classes-1.1 {arc and table kind make the class, whatever the cell} -body {
    dict keys [kit_classes [kit_rows [case good.csv]]]
} -result {{CLK-Q cell_rise} {CLK-Q cell_fall} {RESET_B-Q cell_fall}}

test classes-1.2 {signed percentage error against the kit} -body {
    # dfxtp_1 cell_rise at 0 0 is 100 * (318 - 300) / 300 = +6.0 %
    set classes [kit_classes [kit_rows [case good.csv]]]
    list [dict get $classes {CLK-Q cell_rise}] [dict get $classes {CLK-Q cell_fall}] \
        [dict get $classes {RESET_B-Q cell_fall}]
} -result {{5.0 -2.5 2.5 6.0} {10.0 -5.0} {5.0 4.0}}

# KIT VERDICTS
test verdicts-1.1 {just under the bar passes and just over misses} -body {
    lmap verdict [kit_verdicts [kit_classes [kit_rows [case margin.csv]]]] {
        list [dict get $verdict class] [near [dict get $verdict median] \
            [expr {[dict get $verdict class] eq "CLK-Q cell_fall" ? 25.01 : 24.99}]] [dict get $verdict pass]
    }
} -result {{{CLK-Q cell_fall} 1 0} {{CLK-Q cell_rise} 1 1}}

test verdicts-1.2 {errors of both signs are judged on their size} -body {
    # the signed median is +1 %, the absolute one 30 %
    kit_verdicts [kit_classes [kit_rows [case split.csv]]]
} -result {{class {CLK-Q cell_rise} count 7 median 30.0 signed 1.0 pass 0}}

test verdicts-1.3 {worst class first in either order} -body {
    # 150 sorts between 12 and 9 as text, so a text sort is caught too
    set classes {
        {CLK-Q rise_transition} {9.0 -9.0 2.0}
        {CLK-Q cell_rise} {-12.0 14.0 3.0}
        {RESET_B-Q fall_transition} {150.0 -160.0 140.0}
    }
    set reversed {}
    foreach class [lreverse [dict keys $classes]] {
        dict set reversed $class [dict get $classes $class]
    }
    lmap order [list $classes $reversed] {
        lmap verdict [kit_verdicts $order] {dict get $verdict class}
    }
} -result [lrepeat 2 {{RESET_B-Q fall_transition} {CLK-Q cell_rise} {CLK-Q rise_transition}}]

# COMMAND LINE
set report [file join $scratch kit.txt]

test command-1.1 {the gate fails on a class over the bar} -body {
    set run [accuracy kit -corner tt_025C_1v80 -csv [case margin.csv] -report $report -gate 1]
    list [dict get $run status] \
        [regexp -line {^kit tt_025C_1v80 CLK-Q cell_fall .* MISS$} [dict get $run stdout]] \
        [regexp -line {^kit tt_025C_1v80 CLK-Q cell_rise .* pass$} [dict get $run stdout]] \
        [string trim [dict get $run stderr]]
} -cleanup {
    file delete $report
} -result {1 1 1 {kit: 1 classes at tt_025C_1v80 miss the 25.0 % median}}

test command-1.2 {without the gate a miss is printed but passes} -body {
    set run [accuracy kit -corner tt_025C_1v80 -csv [case margin.csv] -report $report]
    list [dict get $run status] \
        [regexp -line {^kit tt_025C_1v80 CLK-Q cell_fall .* MISS$} [dict get $run stdout]] \
        [dict get $run stderr]
} -cleanup {
    file delete $report
} -result {0 1 {}}

test command-1.3 {a missing CSV fails without the gate} -body {
    set run [accuracy kit -corner tt_025C_1v80 -csv [case absent.csv] -report $report]
    list [dict get $run status] [string trim [dict get $run stderr]] [file exists $report]
} -cleanup {
    file delete $report
} -result [list 1 "kit: FAILED: [case absent.csv]: cannot read the reference CSV" 0]

test command-1.4 {an unknown option gives the usage} -body {
    set run [accuracy kit -corner tt_025C_1v80 -csv [case good.csv] -report $report -bar 30]
    list [dict get $run status] [string match "accuracy.tcl: unknown option -bar, *\nusage: accuracy.tcl kit *" [dict get $run stderr]] \
        [file exists $report]
} -cleanup {
    file delete $report
} -result {2 1 0}

test command-1.5 {the report has a histogram for every class} -body {
    set run [accuracy kit -corner tt_025C_1v80 -csv [case good.csv] -report $report -gate 1]
    set sections [lrange [blocks [read_text $report]] 2 end]
    list [dict get $run status] [lmap section $sections {lindex $section 0}] [lindex $sections 0]
} -cleanup {
    file delete $report
} -result {0 {{CLK-Q cell_rise} {CLK-Q cell_fall} {RESET_B-Q cell_fall}} {{CLK-Q cell_rise} {    -5 to   +0 % | # 1} {    +0 to   +5 % | # 1} {    +5 to  +10 % | ## 2}}}

test command-1.6 {the report lists the verdicts worst first} -body {
    accuracy kit -corner tt_025C_1v80 -csv [case good.csv] -report $report
    lmap line [lindex [blocks [read_text $report]] 1] {lrange $line 2 3}
} -cleanup {
    file delete $report
} -result {{CLK-Q cell_fall} {RESET_B-Q cell_fall} {CLK-Q cell_rise}}

# UNSEEN COMMAND
test command-2.1 {a missing unseen table fails without the gate} -setup {
    set build [file join $scratch empty]
    file mkdir $build
} -body {
    set run [accuracy unseen -view extracted -corner tt_025C_1v80 -cells sky130_fd_sc_hd__dfxtp_1 \
        -report [file join $scratch unseen.txt] -build $build]
    list [dict get $run status] [string trim [dict get $run stderr]] [file exists [file join $scratch unseen.txt]]
} -cleanup {
    file delete -force $build
} -result [list 1 "unseen: FAILED: [file join $scratch empty char extracted tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1.unseen.tsv]: cannot read the result file" 0]

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
if {$failures > 0} {
    exit 1
}
