package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char load.tcl]
namespace path ::twindle::char

set cases [file join $root tests cases comb]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-comb-[pid]]
file delete -force $scratch
file mkdir $scratch

set inv sky130_fd_sc_hd__inv_1
set nand sky130_fd_sc_hd__nand2_1
set buf sky130_fd_sc_hd__buf_2
set dfxtp sky130_fd_sc_hd__dfxtp_1
set tt [corner::load tt_025C_1v80]
set writer ::twindle::char::writer
testConstraint sta [expr {[auto_execok sta] ne ""}]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected {relative 1e-6}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# SUBCIRCUIT SHELLS
# Ports in the order of the extracted netlists. The decks only read the port list.
proc shells {build} {
    foreach {cell ports} [list $::inv {A VGND VNB VPB VPWR Y} $::nand {A B VGND VNB VPB VPWR Y} \
            $::buf {A VGND VNB VPB VPWR X} $::dfxtp {CLK D VGND VNB VPB VPWR Q}] {
        write_text [file join $build extracted $cell.spice] ".subckt $cell $ports\n.ends $cell\n"
    }
    return $build
}
shells $scratch

# DECK READERS
# The levels of a PWL source in time order, and the shape of each delay measure.
proc levels {deck pin} {
    regsub -all {\n\+} $deck { } deck
    if {![regexp -line "^V$pin \\S+ 0 pwl\\((.*)\\)\$" $deck -> points]} {
        error "no PWL source of $pin"
    }
    lmap {time level} $points {set level}
}

proc held {deck} {
    lmap {all pin level} [regexp -all -inline -line {^V(\S+) \S+ 0 (0|\{vdd\})$} $deck] {
        expr {[string tolower $pin] in {pwr gnd} ? [continue] : "$pin $level"}
    }
}

# Name, input, input edge, output and output edge of each delay measure, and any run
# whose measure does not open at the input edge that causes it.
proc triggers {deck} {
    set shapes {}
    set misplaced {}
    set times {}
    foreach line [split $deck "\n"] {
        if {[regexp {^\* ([ph]\d+):} $line -> prefix]} {
            set times [dict create]
        } elseif {[regexp {^alterparam (edge\d)=(\S+)$} $line -> name value]} {
            dict set times $name $value
        } elseif {[regexp {^meas tran ([ph]\d+)_(cell_fall|cell_rise) trig v\((\w+)\) val=\S+ (fall|rise)=1 td=(\S+) targ v\((\w+)\) val=\S+ (fall|rise)=1 td=(\S+)$} \
                $line -> prefix name input inputEdge trigger output outputEdge target]} {
            lappend shapes [list $name $input $inputEdge $output $outputEdge]
            set edge [dict get {cell_fall edge1 cell_rise edge2} $name]
            if {$trigger != [dict get $times $edge] || $target != [dict get $times $edge]} {
                lappend misplaced "$prefix $name"
            }
        }
    }
    list [lsort -unique $shapes] $misplaced
}

proc deck {cell arcName stateName {index 0}} {
    set chunk [plan::register $cell $::tt extracted $arcName $stateName $index $::scratch]
    decks::register $chunk $::tt $::scratch
}

# NEGATIVE-UNATE DECKS
# The input falls first to set the output high, then rises (output falls) and falls
# again (output rises).
test deck-1.1 {inv_1 starts A high and moves it down, up and down} -body {
    levels [deck $inv A_Y plain] A
} -result {vdd vdd 0 0 vdd vdd 0}

test deck-1.2 {inv_1 times its fall from A rising and its rise from A falling} -body {
    triggers [deck $inv A_Y plain]
} -result {{{cell_fall a rise y fall} {cell_rise a fall y rise}} {}}

test deck-1.3 {inv_1 holds no input} -body {
    held [deck $inv A_Y plain]
} -result {}

test deck-1.4 {nand2_1 A_Y holds B at 1, its non-controlling level, at every input transition} -body {
    set count [llength [corner::transition_index $tt $nand Y A]]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set text [deck $nand A_Y b_high $index]
        lappend result [list [held $text] [levels $text A] [triggers $text]]
    }
    list $count [lsort -unique $result]
} -result {7 {{{{B {vdd}}} {vdd vdd 0 0 vdd vdd 0} {{{cell_fall a rise y fall} {cell_rise a fall y rise}} {}}}}}

test deck-1.5 {nand2_1 B_Y drives B and holds A at 1} -body {
    set text [deck $nand B_Y a_high 3]
    list [held $text] [levels $text B] [triggers $text] [lindex [split $text "\n"] 0]
} -result {{{A {vdd}}} {vdd vdd 0 0 vdd vdd 0} {{{cell_fall b rise y fall} {cell_rise b fall y rise}} {}} {* sky130_fd_sc_hd__nand2_1 B to Y, a_high, tt_025C_1v80, extracted view, input transition 0.122474 ns}}

# POSITIVE-UNATE DECK
test deck-2.1 {buf_2 starts A low and moves it up, down and up} -body {
    levels [deck $buf A_X plain] A
} -result {0 0 vdd vdd 0 0 vdd}

test deck-2.2 {buf_2 times its fall from A falling and its rise from A rising} -body {
    triggers [deck $buf A_X plain 6]
} -result {{{cell_fall a fall x fall} {cell_rise a rise x rise}} {}}

test deck-2.3 {the transition measures follow the output edges} -body {
    set text [deck $buf A_X plain]
    lsort -unique [lmap {all name edge} [regexp -all -inline -line {^meas tran [ph]\d+_(\w+_transition) trig v\(x\) val=\S+ (fall|rise)=1} $text] {
        list $name $edge
    }]
} -result {{fall_transition fall} {rise_transition rise}}

# TIMELINE
test deck-3.1 {the edges of a combinational point fall where a follow point puts them} -body {
    set follow [method::follow_timeline 1e-10 2e-10 3e-10]
    set named [method::follow_timeline 1e-10 2e-10 3e-10 {edge0 edge1 edge2}]
    list [expr {[dict get $named edge0] == [dict get $follow rise0] && [dict get $named edge1] == [dict get $follow fall1] \
        && [dict get $named edge2] == [dict get $follow rise2]}] \
        [expr {[dict remove $named edge0 edge1 edge2] eq [dict remove $follow rise0 fall1 rise2]}]
} -result {1 1}

test deck-3.2 {a timeline with two edge names fails} -body {
    method::follow_timeline 1e-10 2e-10 3e-10 {edge0 edge1}
} -returnCodes error -result {a follow timeline has three edges, not the names 'edge0 edge1'}

# CANNED RUN
# The nand2_1 B_Y deck at index 0 of tt, run by ngspice. The halving rerun repeats the
# first point, where every load has the same step limit.
test results-1.1 {the canned negative-unate run gives six rows of positive values} -body {
    set chunk [plan::register $nand $tt extracted B_Y a_high 0 $scratch]
    set rows [results::register $chunk $tt [read_text [file join $cases nand2_1_b_tt_s0.out]]]
    set first [lindex $rows 0]
    list [llength $rows] [near [dict get $first cell_fall] 2.813495e-11] [near [dict get $first cell_rise] 4.166692e-11] \
        [near [dict get $first fall_transition] 2.082285e-11] [near [dict get $first rise_transition] 3.691467e-11]
} -result {6 1 1 1 1}

test results-1.2 {the canned run fails when the output is still low at the falling edge} -body {
    set chunk [plan::register $nand $tt extracted B_Y a_high 0 $scratch]
    set output [regsub -line {^p2_q_set\s+=.*$} [read_text [file join $cases nand2_1_b_tt_s0.out]] {p2_q_set = 1.200000e+00}]
    results::register $chunk $tt $output
} -returnCodes error -match glob -result {point * 8.705 fF: Q before the falling edge: output at 1.2 V has not settled*}

# The inv_1 deck at the last input transition of tt (1.5 ns), where the output passes
# its midpoint 3.4 ps before the input at 1 fF.
test results-1.3 {a negative delay of a combinational deck is kept} -body {
    set chunk [plan::register $inv $tt extracted A_Y plain 6 $scratch]
    set rows [results::register $chunk $tt [read_text [file join $cases inv_1_tt_s6.out]]]
    list [llength $rows] [near [dict get [lindex $rows 0] cell_fall] -3.376926e-12] [near [dict get [lindex $rows 1] cell_fall] 5.571735e-11]
} -result {6 1 1}

test results-1.4 {a negative transition of a combinational deck still fails} -body {
    set chunk [plan::register $inv $tt extracted A_Y plain 6 $scratch]
    set output [regsub -line {^p0_fall_transition\s+=\s+\S+} [read_text [file join $cases inv_1_tt_s6.out]] {p0_fall_transition = -1.538607e-10}]
    results::register $chunk $tt $output
} -returnCodes error -match glob -result {point * 1 fF: measure p0_fall_transition is -1.539e-10 s, not positive}

# DESCRIPTIONS
# Edited copies of a description in a folder of their own.
set shippedCells $::twindle::char::cells::root

proc describe {name cell description} {
    set folder [file join $::scratch descriptions $name]
    write_text [file join $folder $cell.tcl] $description
    return $folder
}

proc load_edited {name cell description} {
    set ::twindle::char::cells::root [describe $name $cell $description]
    try {
        cells::load $cell
    } finally {
        set ::twindle::char::cells::root $::shippedCells
    }
}

test describe-1.1 {the three control cells are combinational and the registers are not} -body {
    lmap cell [list $inv $nand $buf $dfxtp sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__dlxtp_1] {
        cells::family [cells::load $cell]
    }
} -result {combinational combinational combinational register register register}

set nandText [read_text [cells::path $nand]]

foreach {number problem from to expected} {
    1 {a sense that is no sense} {timing_sense negative_unate} {timing_sense nokit_unate}
      {*arc A_Y has the sense 'nokit_unate', not one of positive_unate, negative_unate, non_unate}
    2 {the opposite sense} {timing_sense negative_unate} {timing_sense positive_unate}
      {*side state 'b_high' gives 1 0 for A at 0 and 1, not 0 1 of a positive_unate arc of '!(A&B)'}
    3 {a non-unate combinational arc} {timing_sense negative_unate} {timing_sense non_unate}
      {*arc A_Y has the sense 'non_unate', not positive_unate or negative_unate}
    4 {B held at its controlling level} {hold {B 1}} {hold {B 0}}
      {*side state 'b_high' gives 1 1 for A at 0 and 1, not 1 0 of a negative_unate arc of '!(A&B)'}
    5 {B left free} {hold {B 1}} {hold {}}
      {*side state 'b_high' leaves B free}
    6 {a held level that is no level} {hold {B 1}} {hold {B high}}
      {*side state 'b_high' holds B at 'high', not 0 or 1}
    7 {no deck} {deck combinational} {}
      {*arc A_Y has no deck}
    8 {an unknown deck} {deck combinational} {deck nokit}
      {*arc A_Y has the deck 'nokit', not one of clk_to_q, follow, combinational, clear}
    9 {a register deck} {deck combinational} {deck clk_to_q}
      {*arc A_Y has the deck 'clk_to_q', which is not for a combinational cell}
    10 {a garbled function} {function "!(A&B)"} {function "!(A&&B)"}
      {*function '!(A&&B)' is not understood}
    11 {no function} {function "!(A&B)"} {}
      {*output Y has no function}
    12 {a timing_type of a register} {timing_type combinational} {timing_type rising_edge}
      {*arc A_Y has the timing_type 'rising_edge' on a combinational deck}
    13 {an arc from an output} {related A} {related Y}
      {*arc A_Y starts at 'Y', which is no input}
    14 {a capacitance level that is no level} {A {B 1}} {A {B 2}}
      {*capacitance of A holds 'B' at '2', not another input at 0 or 1}
    15 {a data pin} {states {b_high {hold {B 1}}}} {states {b_high {data B hold {}}}}
      {*side state 'b_high' has the data pin B, which a combinational deck does not drive}
} {
    test describe-2.$number "$problem fails" -body {
        if {[string first $from $nandText] < 0} {
            error "the nand2_1 description has no '$from'"
        }
        load_edited edit_$number $nand [string map [list $from $to] $nandText]
    } -returnCodes error -match glob -result $expected
}

test describe-2.16 {an unbalanced description fails} -body {
    load_edited unbalanced $nand [string range $nandText 0 end-3]
} -returnCodes error -match glob -result {*not a list of keys and values}

test describe-2.17 {the same copy unedited loads} -body {
    dict get [load_edited unedited $nand $nandText] arcs B_Y timing_sense
} -result negative_unate

# FAMILIES
test family-1.1 {a mix of the families fails and names the cells of each} -body {
    cells::family_of [list $inv $dfxtp $nand]
} -returnCodes error -result {registers (sky130_fd_sc_hd__dfxtp_1) and combinational cells (sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1) are written to separate libraries and cannot be given together}

test family-1.2 {the same mix in the other order fails as well} -body {
    cells::family_of [list $dfxtp $inv]
} -returnCodes error -match glob -result {registers (sky130_fd_sc_hd__dfxtp_1) and combinational cells (sky130_fd_sc_hd__inv_1) *}

test family-1.3 {merged files and library names per family and view} -body {
    set build [file join $scratch names]
    list [file tail [${writer}::merged_path extracted tt_025C_1v80 $build combinational]] \
        [file tail [${writer}::merged_path extracted tt_025C_1v80 $build register]] \
        [file tail [${writer}::merged_path plain tt_025C_1v80 $build register]] \
        [${writer}::library_name extracted tt_025C_1v80 combinational] \
        [lmap path [${writer}::merged_paths extracted tt_025C_1v80 [list $inv $buf] $build] {file tail $path}] \
        [lmap path [${writer}::merged_paths extracted tt_025C_1v80 [list $dfxtp] $build] {file tail $path}]
} -result {twindle_comb__tt_025C_1v80.lib twindle__tt_025C_1v80.lib twindle_plain__tt_025C_1v80.lib twindle_comb__tt_025C_1v80 twindle_comb__tt_025C_1v80.lib twindle__tt_025C_1v80.lib}

test family-1.4 {a plain combinational library is refused} -body {
    ${writer}::merged_path plain tt_025C_1v80 $scratch combinational
} -returnCodes error -result {combinational cells are not written in the plain view}

# WRITER
# Made-up results of nand2_1 on a 2 by 2 grid, and those of dfxtp_1 from the writer cases.
proc stage {build} {
    set folder [file join $build char extracted tt_025C_1v80]
    file mkdir $folder
    foreach cell [list $::nand] {
        file copy -force [file join $::cases $cell.tsv] [file join $::cases $cell.capacitance.tsv] $folder
    }
    set writerCases [file join $::root tests cases writer]
    file copy -force [file join $writerCases $::dfxtp.tsv] [file join $writerCases $::dfxtp.capacitance.tsv] $folder
    return $build
}

proc earlier {build} {
    foreach family {register combinational} {
        write_text [${::writer}::merged_path extracted tt_025C_1v80 $build $family] "library (\"earlier\") {\n}\n"
    }
}

proc merged {build} {
    lmap family {register combinational} {
        file exists [${::writer}::merged_path extracted tt_025C_1v80 $build $family]
    }
}

test writer-1.1 {nand2_1 is written to the comb library with its function and senses} -setup {
    set build [stage [file join $scratch write]]
    earlier $build
} -body {
    set cell [${writer}::write_cell extracted $tt $nand $build]
    set path [${writer}::merge extracted $tt [list $nand] $build]
    set library [::twindle::parse_text [read_text $path] $path]
    set group [lindex [::twindle::children $library cell $nand] 0]
    set output [lindex [::twindle::children $group pin Y] 0]
    list [file tail $path] [dict get $library args] [merged $build] \
        [::twindle::attribute $output function] \
        [lmap timing [::twindle::children $output timing] {
            list [::twindle::attribute $timing related_pin] [::twindle::attribute $timing timing_type] [::twindle::attribute $timing timing_sense]
        }] \
        [::twindle::children $group ff] [::twindle::children $group statetable] \
        [dict get [::twindle::parse_text [read_text $cell] $cell] args]
} -result {twindle_comb__tt_025C_1v80.lib twindle_comb__tt_025C_1v80 {1 1} !(A&B) {{A combinational negative_unate} {B combinational negative_unate}} {} {} twindle_comb__tt_025C_1v80__sky130_fd_sc_hd__nand2_1}

test writer-1.2 {a merge of both families fails, names the cells and deletes both merged files} -setup {
    set build [stage [file join $scratch mixed]]
    ${writer}::write_cell extracted $tt $nand $build
    ${writer}::write_cell extracted $tt $dfxtp $build
    earlier $build
} -body {
    set failed [catch {${writer}::merge extracted $tt [list $dfxtp $nand] $build} message]
    list $failed $message [merged $build]
} -result {1 {registers (sky130_fd_sc_hd__dfxtp_1) and combinational cells (sky130_fd_sc_hd__nand2_1) are written to separate libraries and cannot be given together} {0 0}}

test writer-1.3 {a failed comb merge deletes the comb file and keeps the registers' file} -setup {
    set build [stage [file join $scratch comb_hole]]
    earlier $build
} -body {
    set failed [catch {${writer}::merge extracted $tt [list $nand $inv] $build} message]
    list $failed [string match "*twindle_comb__tt_025C_1v80.lib not written, no library of $nand, $inv" $message] [merged $build]
} -result {1 1 {1 0}}

test writer-1.4 {a failed register merge deletes the registers' file and keeps the comb file} -setup {
    set build [stage [file join $scratch register_hole]]
    earlier $build
} -body {
    set failed [catch {${writer}::merge extracted $tt [list $dfxtp] $build} message]
    list $failed [string match "*twindle__tt_025C_1v80.lib not written, no library of $dfxtp" $message] [merged $build]
} -result {1 1 {0 1}}

test writer-1.5 {sta reads the written comb library without a warning} -constraints sta -setup {
    set build [stage [file join $scratch comb_sta]]
    ${writer}::write_cell extracted $tt $nand $build
    set path [${writer}::merge extracted $tt [list $nand] $build]
} -body {
    set script [write_text [file join $build read.tcl] "read_liberty $path\nputs \"lib cells \[llength \[get_lib_cells */*\]\]\"\n"]
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -nocase {warning|error} $output] [string trim $output]
} -result {0 {lib cells 1}}

# COMMAND LINES
# The bench runs with a stub in place of ngspice, which fails every chunk.
set stubs [file join $scratch bin]
write_text [file join $stubs ngspice] "#!/bin/sh\necho 'stub ngspice, nothing simulated'\nexit 1\n"
file attributes [file join $stubs ngspice] -permissions 0755

proc command {script args} {
    set out [file join $::scratch stdout]
    set err [file join $::scratch stderr]
    set status 0
    set command [list env PATH=$::stubs:$::env(PATH) [info nameofexecutable] [file join $::root char $script] {*}$args]
    if {[catch {exec {*}$command >$out 2>$err} problem options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $problem
        }
        set status [lindex $code 2]
    }
    return [dict create status $status stdout [read_text $out] stderr [string trim [read_text $err]]]
}

proc bench_build {name} {
    set build [shells [file join $::scratch $name]]
    earlier $build
    return $build
}

test bench-1.1 {the bench refuses a mix before running and names the cells} -setup {
    set build [bench_build bench_mixed]
} -body {
    set run [command run.tcl -view extracted -corners tt_025C_1v80 -cells [list $inv $dfxtp] -j 1 -build $build]
    list [dict get $run status] [dict get $run stderr] [string match "*chunks to run*" [dict get $run stdout]] [merged $build]
} -result {1 {bench: FAILED before running: registers (sky130_fd_sc_hd__dfxtp_1) and combinational cells (sky130_fd_sc_hd__inv_1) are written to separate libraries and cannot be given together} 0 {0 0}}

test bench-1.2 {a failed comb bench deletes the comb file and keeps the registers' file} -setup {
    set build [bench_build bench_comb]
} -body {
    set run [command run.tcl -view extracted -corners tt_025C_1v80 -cells $inv -j 1 -build $build]
    list [dict get $run status] [regexp -line {^bench: extracted view, 9 chunks to run} [dict get $run stdout]] \
        [regexp -line {^bench: 9 chunks failed$} [dict get $run stderr]] [merged $build]
} -result {1 1 1 {1 0}}

test bench-1.3 {a failed register bench deletes the registers' file and keeps the comb file} -setup {
    set build [bench_build bench_register]
} -body {
    set run [command run.tcl -view extracted -corners tt_025C_1v80 -cells $dfxtp -j 1 -build $build]
    list [dict get $run status] [regexp -line {^bench: 9 chunks failed$} [dict get $run stderr]] [merged $build]
} -result {1 1 {0 1}}

test bench-1.4 {the plain view refuses combinational cells before running} -setup {
    set build [bench_build bench_plain]
} -body {
    set run [command run.tcl -view plain -corners tt_025C_1v80 -cells $inv -j 1 -build $build]
    list [dict get $run status] [dict get $run stderr] [string match "*chunks to run*" [dict get $run stdout]]
} -result {1 {bench: FAILED before running: combinational cells are not written in the plain view} 0}

test write-1.1 {write.tcl refuses a mix, writes nothing and deletes both merged files} -setup {
    set build [stage [file join $scratch write_mixed]]
    earlier $build
} -body {
    set run [command write.tcl -view extracted -corners tt_025C_1v80 -cells [list $nand $dfxtp] -build $build]
    list [dict get $run status] [dict get $run stderr] [merged $build] \
        [file exists [${writer}::cell_path extracted tt_025C_1v80 $nand $build]]
} -result {1 {write: FAILED: registers (sky130_fd_sc_hd__dfxtp_1) and combinational cells (sky130_fd_sc_hd__nand2_1) are written to separate libraries and cannot be given together} {0 0} 0}

test write-1.2 {write.tcl writes the comb library and leaves the registers' file} -setup {
    set build [stage [file join $scratch write_comb]]
    earlier $build
} -body {
    set run [command write.tcl -view extracted -corners tt_025C_1v80 -cells $nand -build $build]
    list [dict get $run status] [merged $build] \
        [string match "library (\"twindle_comb__tt_025C_1v80\") *" [read_text [${writer}::merged_path extracted tt_025C_1v80 $build combinational]]]
} -result {0 {1 1} 1}

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
if {$failures > 0} {
    exit 1
}
