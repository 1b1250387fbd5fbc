package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set char [file normalize [file join $here .. char]]
set cases [file join $here cases writer]
source [file join $char load.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-writer-[pid]]
set dfxtp sky130_fd_sc_hd__dfxtp_1
set dfrtp sky130_fd_sc_hd__dfrtp_4
set tt [::twindle::char::corner::load tt_025C_1v80]

# A missing sta is a failure of writer-8.0, and the tests that need it are skipped.
testConstraint sta [expr {[auto_execok sta] ne ""}]

# HELPERS
proc ReadText {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc WriteText {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc Fresh {name} {
    set build [file join $::scratch $name]
    file delete -force $build
    file mkdir $build
    return $build
}

# Copies a case into the bench results of a build. Timing rows, where given, replace
# the case file under a stamp of their own.
proc Stage {build cell {timing ""} {view extracted} {corner tt_025C_1v80}} {
    set folder [file join $build char $view $corner]
    file mkdir $folder
    if {$timing eq ""} {
        file copy -force [file join $::cases $cell.tsv] [file join $folder $cell.tsv]
    } else {
        Stamped [file join $folder $cell.tsv] $timing
    }
    file copy -force [file join $::cases $cell.capacitance.tsv] [file join $folder $cell.capacitance.tsv]
}

proc Stamped {path text} {
    WriteText $path "[::twindle::char::rows::stamp_line [list rows [::twindle::char::rows::digest $text]]]\n$text"
}

# The rows of a case, without its stamp line.
proc CaseText {name} {
    set text [ReadText [file join $::cases $name.tsv]]
    return [string range $text [string first "\n" $text]+1 end]
}

proc CellGroup {path cell} {
    set library [::twindle::parse_text [ReadText $path] $path]
    return [lindex [::twindle::children $library cell $cell] 0]
}

proc PinGroup {path cell pin} {
    return [lindex [::twindle::children [CellGroup $path $cell] pin $pin] 0]
}

# Kind to its index_1, index_2 and values, from the first timing group of a pin.
proc Tables {path cell pin} {
    set timing [lindex [::twindle::children [PinGroup $path $cell $pin] timing] 0]
    set result {}
    foreach kind {cell_rise cell_fall rise_transition fall_transition} {
        set table [lindex [::twindle::children $timing $kind] 0]
        foreach key {index_1 index_2} {
            dict set result $kind $key [::twindle::numbers [lindex [::twindle::attribute $table $key] 0] $path]
        }
        dict set result $kind values [lmap row [::twindle::attribute $table values] {
            ::twindle::numbers $row $path
        }]
    }
    return $result
}

proc Close {first second} {
    return [expr {abs($first - $second) <= 1e-6 * max(abs($first), abs($second))}]
}

proc Find {index value} {
    set position 0
    foreach item $index {
        if {[Close $item $value]} {
            return $position
        }
        incr position
    }
    return -1
}

proc CloseLists {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {![Close $a $b]} {
            return 0
        }
    }
    return 1
}

proc Winners {path} {
    set result {}
    foreach row [::twindle::char::rows::read $path] {
        set point [list [dict get $row slew] [dict get $row load]]
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            dict set result $kind $point [dict get $row $kind]
        }
    }
    return $result
}

proc Run {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::char write.tcl] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

proc Sta {path} {
    set script [file join $::scratch sta.tcl]
    WriteText $script "read_liberty {$path}\nputs \"lib cells \[llength \[get_lib_cells */*\]\]\"\n"
    catch {exec sta -no_init -exit $script 2>@1} output
    return $output
}

proc TwoStates {} {
    return [dict create name sky130_fd_sc_hd__dfxtp_1 ff {IQ IQ_N} \
        ff_attributes {clocked_on CLK next_state D} \
        pins {CLK {direction input clock true} D {direction input} Q {direction output function IQ}} \
        arcs {CLK_Q {pin Q related CLK timing_type rising_edge timing_sense non_unate states {early {} late {}}}} \
        capacitance {CLK {D 0} D {CLK 0}}]
}

# The dfxtp_1 case rewritten as a latch on node M0, open while CLK is low.
proc StateTable {{rows {{L L - L} {L H - H} {H - - N}}}} {
    return [dict create name sky130_fd_sc_hd__dfxtp_1 \
        statetable [dict create inputs {CLK D} node M0 rows $rows] \
        pins {CLK {direction input clock true} D {direction input} Q {direction output state_function CLK&M0}} \
        arcs {CLK_Q {pin Q related CLK timing_type combinational timing_sense positive_unate states {plain {}}}} \
        capacitance {CLK {D 0} D {CLK 0}}]
}

# Rows of a TSV text in reverse order.
proc Reversed {text} {
    set lines [split [string trim $text] "\n"]
    return "[join [list [lindex $lines 0] {*}[lreverse [lrange $lines 1 end]]] "\n"]\n"
}

# READ BACK
test writer-1.1 {tables read back equal the TSV in ns and pF} -setup {
    set build [Fresh readback]
    Stage $build $dfxtp
} -body {
    set path [::twindle::char::writer::write_cell extracted $tt $dfxtp $build]
    set tables [Tables $path $dfxtp Q]
    set bad {}
    foreach row [::twindle::char::rows::read [file join $cases $dfxtp.tsv]] {
        set slew [expr {[dict get $row slew] / 1e-9}]
        set load [expr {[dict get $row load] / 1e-12}]
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set i [Find [dict get $tables $kind index_1] $slew]
            set j [Find [dict get $tables $kind index_2] $load]
            if {$i < 0 || $j < 0 || ![Close [lindex [dict get $tables $kind values] $i $j] [expr {[dict get $row $kind] / 1e-9}]]} {
                lappend bad [list $kind $slew $load]
            }
        }
    }
    list [llength [dict get $tables cell_rise index_1]] [llength [dict get $tables cell_rise index_2]] $bad
} -result {7 6 {}}

test writer-1.2 {header is the shipped header of the corner} -setup {
    set build [Fresh header]
    Stage $build $dfxtp
} -body {
    set path [::twindle::char::writer::write_cell extracted $tt $dfxtp $build]
    set written [::twindle::header [::twindle::read_liberty $path]]
    set differ {}
    dict for {key value} [dict get $tt header] {
        if {$key ne "source" && [dict get $written $key] ne $value} {
            lappend differ $key
        }
    }
    set library [::twindle::parse_text [ReadText $path] $path]
    list $differ [::twindle::attribute $library delay_model] \
        [llength [::twindle::children $library operating_conditions]] \
        [regexp -all {voltage_map \("(VPWR|VGND|VPB|VNB)"} [ReadText $path]]
} -result {{} table_lookup 1 4}

test writer-1.3 {cell area, power pins, ff group and pin attributes} -setup {
    set build [Fresh cell]
    Stage $build $dfxtp
} -body {
    set path [::twindle::char::writer::write_cell extracted $tt $dfxtp $build]
    set cell [CellGroup $path $dfxtp]
    set power {}
    foreach pin [::twindle::children $cell pg_pin] {
        lappend power [lindex [dict get $pin args] 0] [::twindle::attribute $pin pg_type]
    }
    set ff [lindex [::twindle::children $cell ff] 0]
    set clock [PinGroup $path $dfxtp CLK]
    set q [PinGroup $path $dfxtp Q]
    list [::twindle::attribute $cell area] $power [dict get $ff args] [dict get $ff attrs] \
        [::twindle::attribute $clock clock] [::twindle::attribute $clock capacitance] \
        [::twindle::attribute $clock max_transition] [::twindle::attribute $clock related_power_pin] \
        [::twindle::attribute $q function] [::twindle::attribute $q max_capacitance] \
        [::twindle::attribute $q related_ground_pin]
} -result {20.0192 {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {IQ IQ_N} {clocked_on CLK next_state D} true 0.002032225 1.5 VPWR IQ 0.2236 VGND}

test writer-1.4 {ff of a cell with a reset carries clear} -setup {
    set build [Fresh clear]
    Stage $build $dfrtp
} -body {
    set path [::twindle::char::writer::write_cell extracted $tt $dfrtp $build]
    set ff [lindex [::twindle::children [CellGroup $path $dfrtp] ff] 0]
    set reset [PinGroup $path $dfrtp RESET_B]
    list [dict get $ff attrs] [::twindle::attribute $reset rise_capacitance] [::twindle::attribute $reset fall_capacitance]
} -result {{clear !RESET_B clocked_on CLK next_state D} 0.00359 0.003402}

# BROKEN INPUTS
test writer-2.1 {a missing TSV fails and writes nothing} -setup {
    set build [Fresh missing]
} -body {
    set failed [catch {::twindle::char::writer::write_cell extracted $tt $dfxtp $build} message]
    list $failed [string match "*$dfxtp.tsv: cannot read the result file" $message] \
        [file exists [::twindle::char::writer::cell_path extracted tt_025C_1v80 $dfxtp $build]]
} -result {1 1 0}

test writer-2.2 {a missing capacitance TSV fails} -setup {
    set build [Fresh nocap]
    Stage $build $dfxtp
    file delete [::twindle::char::writer::capacitance_path extracted tt_025C_1v80 $dfxtp $build]
} -body {
    catch {::twindle::char::writer::write_cell extracted $tt $dfxtp $build} message
    string match "*$dfxtp.capacitance.tsv: cannot read the result file" $message
} -result 1

test writer-2.3 {a missing point fails and names the cell, arc and point} -setup {
    set build [Fresh hole]
    set lines [split [CaseText $dfxtp] "\n"]
    Stage $build $dfxtp [join [lreplace $lines 15 15] "\n"]
} -body {
    list [catch {::twindle::char::writer::write_cell extracted $tt $dfxtp $build} message] $message
} -result {1 {sky130_fd_sc_hd__dfxtp_1 CLK_Q: state plain has no row at input transition 5.31329e-11 s, load 8.705e-15 F}}

test writer-2.4 {a load missing at one transition leaves the grid short and fails} -setup {
    set build [Fresh short]
    set lines [lmap line [split [CaseText $dfxtp] "\n"] {
        if {[string match "*\t1.500000e-09\t2.236000e-13\t*" $line]} continue
        set line
    }]
    Stage $build $dfxtp [join $lines "\n"]
} -body {
    list [catch {::twindle::char::writer::write_cell extracted $tt $dfxtp $build} message] $message
} -result {1 {sky130_fd_sc_hd__dfxtp_1 CLK_Q: state plain has no row at input transition 1.5e-09 s, load 2.236e-13 F}}

test writer-2.5 {a garbled number fails} -setup {
    set build [Fresh garbled]
    Stage $build $dfxtp [string map {2.922430e-10 2.92243o-10} [CaseText $dfxtp]]
} -body {
    list [catch {::twindle::char::writer::write_cell extracted $tt $dfxtp $build} message] [lrange [split $message :] 1 end]
} -result {1 {{ row 2, cell_rise} { '2.92243o-10' is not a number}}}

test writer-2.6 {nan is not a number} -setup {
    set build [Fresh nan]
    Stage $build $dfxtp [string map {3.018933e-11 nan} [CaseText $dfxtp]]
} -body {
    catch {::twindle::char::writer::write_cell extracted $tt $dfxtp $build} message
    string match "*rise_transition: 'nan' is not a number" $message
} -result 1

test writer-2.7 {a failed cell deletes its stale library and sidecar} -setup {
    set build [Fresh stale]
    Stage $build $dfxtp
    ::twindle::char::writer::write_cell extracted $tt $dfxtp $build
} -body {
    set before [file exists [::twindle::char::writer::cell_path extracted tt_025C_1v80 $dfxtp $build]]
    Stage $build $dfxtp [string map {3.018933e-11 x} [CaseText $dfxtp]]
    set failed [catch {::twindle::char::writer::write_cell extracted $tt $dfxtp $build}]
    list $before $failed [file exists [::twindle::char::writer::cell_path extracted tt_025C_1v80 $dfxtp $build]] \
        [file exists [::twindle::char::writer::states_path extracted tt_025C_1v80 $dfxtp $build]]
} -result {1 1 0 0}

test writer-2.8 {rows of a state the arc does not have fail} -setup {
    set build [Fresh unknown]
    Stage $build $dfxtp [string map {"\tplain\t" "\tother\t"} [CaseText $dfxtp]]
} -body {
    list [catch {::twindle::char::writer::write_cell extracted $tt $dfxtp $build} message] $message
} -result {1 {sky130_fd_sc_hd__dfxtp_1 CLK_Q: rows of state other, which the arc does not have}}

test writer-2.9 {two rows at one point fail} -setup {
    set build [Fresh twice]
    set lines [split [string trimright [CaseText $dfxtp] "\n"] "\n"]
    Stage $build $dfxtp [join [linsert $lines 3 [lindex $lines 1]] "\n"]
} -body {
    list [catch {::twindle::char::writer::write_cell extracted $tt $dfxtp $build} message] $message
} -result {1 {sky130_fd_sc_hd__dfxtp_1 CLK_Q: state plain has two rows at input transition 1e-11 s, load 1e-15 F}}

# EDITED RESULTS
# A value changed by hand after the bench wrote the file, with the stamp left as it was.
foreach {number value} {10 9.173195e-10 11 -3.173195e-10} {
    test writer-2.$number "a cell TSV edited from 3.173195e-10 to $value fails and deletes the library" -setup {
        set build [Fresh edited$number]
        Stage $build $dfxtp
        ::twindle::char::writer::write_cell extracted $tt $dfxtp $build
        set path [::twindle::char::writer::timing_path extracted tt_025C_1v80 $dfxtp $build]
        set text [ReadText $path]
        WriteText $path [string map [list "\t3.173195e-10\t" "\t$value\t"] $text]
    } -body {
        set before [file exists [::twindle::char::writer::cell_path extracted tt_025C_1v80 $dfxtp $build]]
        set failed [catch {::twindle::char::writer::write_cell extracted $tt $dfxtp $build} message]
        list $before [expr {[ReadText $path] ne $text}] $failed $message \
            [file exists [::twindle::char::writer::cell_path extracted tt_025C_1v80 $dfxtp $build]] \
            [file exists [::twindle::char::writer::states_path extracted tt_025C_1v80 $dfxtp $build]]
    } -result [list 1 1 1 "[file join $scratch edited$number char extracted tt_025C_1v80 $dfxtp.tsv]: rows do not match their stamp, the file was edited or cut" 0 0]
}

test writer-2.12 {an edited capacitance TSV fails} -setup {
    set build [Fresh edited_capacitance]
    Stage $build $dfxtp
    set path [::twindle::char::writer::capacitance_path extracted tt_025C_1v80 $dfxtp $build]
    WriteText $path [string map {2.031317e-15 2.131317e-15} [ReadText $path]]
} -body {
    list [catch {::twindle::char::writer::write_cell extracted $tt $dfxtp $build} message] $message
} -result [list 1 "[file join $scratch edited_capacitance char extracted tt_025C_1v80 $dfxtp.capacitance.tsv]: rows do not match their stamp, the file was edited or cut"]

test writer-2.13 {a cell TSV without its stamp line fails} -setup {
    set build [Fresh unstamped]
    Stage $build $dfxtp
    WriteText [::twindle::char::writer::timing_path extracted tt_025C_1v80 $dfxtp $build] [CaseText $dfxtp]
} -body {
    list [catch {::twindle::char::writer::write_cell extracted $tt $dfxtp $build} message] $message
} -result [list 1 "[file join $scratch unstamped char extracted tt_025C_1v80 $dfxtp.tsv]: no stamp line"]

test writer-2.14 {the same rows stamped again are written} -setup {
    set build [Fresh restamped]
    Stage $build $dfxtp [CaseText $dfxtp]
} -body {
    file exists [::twindle::char::writer::write_cell extracted $tt $dfxtp $build]
} -result 1

# INPUTS SINCE THE BENCH
# The timing rows carry the digest of a netlist, which is then written with the same or
# with other text.
proc StageNetlist {build netlist stamped} {
    set path [file join $build extracted $::dfxtp.spice]
    WriteText $path $netlist
    set text [CaseText $::dfxtp]
    set stamp [list netlist [::twindle::char::rows::digest $stamped] rows [::twindle::char::rows::digest $text]]
    WriteText [::twindle::char::writer::timing_path extracted tt_025C_1v80 $::dfxtp $build] \
        "[::twindle::char::rows::stamp_line $stamp]\n$text"
    set ::twindle::char::stamp::digests {}
}

test writer-2.15 {a netlist changed since the bench ran is refused and nothing is written} -setup {
    set build [Fresh netlist_changed]
    Stage $build $dfxtp
    StageNetlist $build "* changed\n" "* as simulated\n"
} -body {
    list [catch {::twindle::char::writer::write_cell extracted $tt $dfxtp $build} message] $message \
        [file exists [::twindle::char::writer::cell_path extracted tt_025C_1v80 $dfxtp $build]]
} -result [list 1 "[file join $scratch netlist_changed char extracted tt_025C_1v80 $dfxtp.tsv]: netlist changed since the bench ran" 0]

test writer-2.16 {the netlist the bench ran is accepted} -setup {
    set build [Fresh netlist_same]
    Stage $build $dfxtp
    StageNetlist $build "* as simulated\n" "* as simulated\n"
} -body {
    file exists [::twindle::char::writer::write_cell extracted $tt $dfxtp $build]
} -result 1

# SIDE STATES
foreach {number order} {1 file 2 reversed} {
    test writer-3.$number "the slowest of two side states wins, rows in $order order" -setup {
        set build [Fresh states$number]
        set text [CaseText two_states]
        if {$order eq "reversed"} {
            set text [Reversed $text]
        }
        Stage $build $dfxtp $text
    } -body {
        set path [::twindle::char::writer::write_cell extracted $tt $dfxtp $build [TwoStates]]
        set tables [Tables $path $dfxtp Q]
        set winners [Winners [::twindle::char::writer::states_path extracted tt_025C_1v80 $dfxtp $build]]
        set result {}
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            lappend result $kind [dict get $tables $kind values] [dict values [dict get $winners $kind]]
        }
        set result
    } -result {cell_rise {{0.3 0.5} {0.7 0.9}} {early late early late} cell_fall {{0.3 0.6} {0.6 0.9}} {late early late early} rise_transition {{0.052 0.55} {0.063 0.5}} {late late late early} fall_transition {{0.045 0.3} {0.04 0.31}} {late early early late}}
}

# UNITS
test writer-4.1 {a femtofarad and picosecond header writes its own units} -setup {
    set build [Fresh femto]
    Stage $build $dfxtp
    set path [file join $cases femtofarad.lib]
    set header [::twindle::header [::twindle::read_liberty $path]]
    set corner [dict create name tt_025C_1v80 header $header vdd [dict get $header voltage]]
} -body {
    set path [::twindle::char::writer::write_cell extracted $corner $dfxtp $build]
    set tables [Tables $path $dfxtp Q]
    set clock [PinGroup $path $dfxtp CLK]
    list [dict get $tables cell_rise index_2] [dict get $tables cell_rise index_1] \
        [lindex [dict get $tables cell_rise values] 0 0] \
        [::twindle::attribute $clock rise_capacitance] [::twindle::attribute $clock max_transition] \
        [::twindle::attribute [PinGroup $path $dfxtp Q] max_capacitance] \
        [regexp {capacitive_load_unit \(1.0000000000, "ff"\);} [ReadText $path]] \
        [regexp {time_unit : "1ps";} [ReadText $path]]
} -result {{1.0 2.951 8.705 25.69 75.79 223.6} {10.0 23.0506 53.1329 122.474 282.311 650.743 1500.0} 276.2177 2.031317 1500 223.6 1 1}

test writer-4.2 {numbers round-trip within 1e-6} -body {
    set bad {}
    foreach value {2.762177e-10 1.0e-15 0.1224740 3.3333333333e-7 123456789.123 -4.56789012345e-3} {
        if {![Close [::twindle::char::writer::number $value] $value]} {
            lappend bad $value
        }
    }
    set bad
} -result {}

# MERGE
test writer-5.1 {merged library holds every cell asked for} -setup {
    set build [Fresh merge]
    Stage $build $dfxtp
    Stage $build $dfrtp
    ::twindle::char::writer::write_cell extracted $tt $dfxtp $build
    ::twindle::char::writer::write_cell extracted $tt $dfrtp $build
} -body {
    set path [::twindle::char::writer::merge extracted $tt [list $dfxtp $dfrtp] $build]
    set library [::twindle::parse_text [ReadText $path] $path]
    list [file tail $path] [dict get $library args] \
        [lmap cell [::twindle::children $library cell] {dict get $cell args}] \
        [lmap template [::twindle::children $library lu_table_template] {dict get $template args}] \
        [CloseLists [concat {*}[dict get [Tables $path $dfxtp Q] cell_fall values]] \
            [concat {*}[dict get [Tables [::twindle::char::writer::cell_path extracted tt_025C_1v80 $dfxtp $build] $dfxtp Q] cell_fall values]]]
} -result {twindle__tt_025C_1v80.lib twindle__tt_025C_1v80 {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4} {delay_2x2 delay_7x6} 1}

test writer-5.2 {a missing cell library stops the merge and deletes the stale merged file} -setup {
    set build [Fresh hole_merge]
    Stage $build $dfxtp
    Stage $build $dfrtp
    ::twindle::char::writer::write_cell extracted $tt $dfxtp $build
    ::twindle::char::writer::write_cell extracted $tt $dfrtp $build
    ::twindle::char::writer::merge extracted $tt [list $dfxtp $dfrtp] $build
    file delete [::twindle::char::writer::cell_path extracted tt_025C_1v80 $dfrtp $build]
} -body {
    set failed [catch {::twindle::char::writer::merge extracted $tt [list $dfxtp $dfrtp] $build} message]
    list $failed [string match "*no library of $dfrtp" $message] \
        [file exists [::twindle::char::writer::merged_path extracted tt_025C_1v80 $build]]
} -result {1 1 0}

test writer-5.3 {plain view paths and library names} -setup {
    set build [Fresh plain]
    Stage $build $dfxtp "" plain
} -body {
    set cell [::twindle::char::writer::write_cell plain $tt $dfxtp $build]
    set merged [::twindle::char::writer::merge plain $tt [list $dfxtp] $build]
    list [file split [string range $cell [string length $build]+1 end]] \
        [file split [string range $merged [string length $build]+1 end]] \
        [dict get [::twindle::parse_text [ReadText $merged] $merged] args]
} -result {{lib plain tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1.lib} {lib plain twindle_plain__tt_025C_1v80.lib} twindle_plain__tt_025C_1v80}

# COMMAND LINE
test writer-6.1 {write.tcl writes what it can and fails for a missing cell} -setup {
    set build [Fresh command]
    Stage $build $dfxtp
} -body {
    lassign [Run -results [file join $scratch no_results] -view extracted -corners tt_025C_1v80 -cells [list $dfxtp $dfrtp] -build $build] status output
    list $status [regexp "FAILED tt_025C_1v80 $dfrtp: \[^\n\]*$dfrtp.tsv: cannot read the result file" $output] \
        [file exists [::twindle::char::writer::cell_path extracted tt_025C_1v80 $dfxtp $build]] \
        [file exists [::twindle::char::writer::merged_path extracted tt_025C_1v80 $build]]
} -result {1 1 1 0}

test writer-6.2 {write.tcl succeeds when every cell is there} -setup {
    set build [Fresh command_good]
    Stage $build $dfxtp
    Stage $build $dfrtp
} -body {
    lassign [Run -results [file join $scratch no_results] -view extracted -corners tt_025C_1v80 -cells [list $dfxtp $dfrtp] -build $build] status output
    list $status [file exists [::twindle::char::writer::merged_path extracted tt_025C_1v80 $build]]
} -result {0 1}

test writer-6.3 {write.tcl refuses an unknown view} -body {
    lindex [Run -view nokit -corners tt_025C_1v80 -cells $dfxtp] 0
} -result 2

# CELL AREA
test writer-7.1 {area is the LEF size} -body {
    ::twindle::char::writer::area $dfrtp
} -result [expr {10.58 * 2.72}]

test writer-7.2 {a cell of another kit has no area} -body {
    list [catch {::twindle::char::writer::area nokit_fd_sc_hd__dfxtp_1} message] [string match "*no MACRO nokit_fd_sc_hd__dfxtp_1" $message]
} -result {1 1}

# OPENSTA
test writer-8.0 {sta is on the path} -body {
    expr {[auto_execok sta] ne ""}
} -result 1

test writer-8.1 {sta reads every written library without a warning or an error} -constraints sta -setup {
    set build [Fresh sta]
    Stage $build $dfxtp
    Stage $build $dfrtp
    set paths {}
    foreach cell [list $dfxtp $dfrtp] {
        lappend paths [::twindle::char::writer::write_cell extracted $tt $cell $build] 1
    }
    lappend paths [::twindle::char::writer::merge extracted $tt [list $dfxtp $dfrtp] $build] 2
    set header [::twindle::header [::twindle::read_liberty [file join $cases femtofarad.lib]]]
    set femto [dict create name tt_025C_1v80 header $header vdd [dict get $header voltage]]
    set femtoBuild [Fresh sta_femto]
    Stage $femtoBuild $dfxtp
    lappend paths [::twindle::char::writer::write_cell extracted $femto $dfxtp $femtoBuild] 1
} -body {
    set problems {}
    foreach {path count} $paths {
        set output [Sta $path]
        if {[regexp -nocase {warning|error} $output] || ![string match "*lib cells $count*" $output]} {
            lappend problems $path $output
        }
    }
    set problems
} -result {}

# STATETABLE
test writer-9.1 {a statetable is written with the internal pin of its node} -setup {
    set build [Fresh statetable]
    Stage $build $dfxtp
} -body {
    set path [::twindle::char::writer::write_cell extracted $tt $dfxtp $build [StateTable]]
    set cell [CellGroup $path $dfxtp]
    set table [lindex [::twindle::children $cell statetable] 0]
    set node [PinGroup $path $dfxtp M0]
    list [dict get $table args] [::twindle::attribute $table table] \
        [::twindle::attribute $node direction] [::twindle::attribute $node internal_node] \
        [::twindle::attribute [PinGroup $path $dfxtp Q] state_function]
} -result {{{CLK D} M0} {L L : - : L, L H : - : H, H - : - : N} internal M0 CLK&M0}

test writer-9.2 {sta reads a written statetable without a warning} -constraints sta -setup {
    set build [Fresh statetable_sta]
    Stage $build $dfxtp
    set path [::twindle::char::writer::write_cell extracted $tt $dfxtp $build [StateTable]]
} -body {
    set output [Sta $path]
    list [regexp -nocase {warning|error} $output] [string match "*lib cells 1*" $output]
} -result {0 1}

foreach {number rows problem} {
    3 {{L L - L} {L H -} {H - - N}} {a row one entry short}
    4 {{L L - L} {L H - H H} {H - - N}} {a row one entry long}
    5 {{L L - L} {L Q - H} {H - - N}} {an input level that is no symbol}
    6 {{L L - L} {L H R H} {H - - N}} {an edge as the present state}
    7 {{L L - L} {L H - H} {H - - R}} {an edge as the next state}
    8 {} {no rows}
} {
    test writer-9.$number "$problem fails and writes nothing" -setup {
        set build [Fresh statetable_$number]
        Stage $build $dfxtp
    } -body {
        set failed [catch {::twindle::char::writer::write_cell extracted $tt $dfxtp $build [StateTable $rows]} message]
        list $failed [string match "sky130_fd_sc_hd__dfxtp_1: statetable *" $message] \
            [file exists [::twindle::char::writer::cell_path extracted tt_025C_1v80 $dfxtp $build]]
    } -result {1 1 0}
}

test writer-9.9 {a statetable without a node fails} -setup {
    set build [Fresh statetable_node]
    Stage $build $dfxtp
} -body {
    set description [StateTable]
    dict unset description statetable node
    list [catch {::twindle::char::writer::write_cell extracted $tt $dfxtp $build $description} message] $message
} -result {1 {sky130_fd_sc_hd__dfxtp_1: statetable has no node}}

# CLEAR ARC
# RESET_B_Q of the dfrtp_4 case has only cell_fall and fall_transition, with its rise
# columns absent.
proc TimingGroups {path cell pin} {
    set result {}
    foreach timing [::twindle::children [PinGroup $path $cell $pin] timing] {
        set kinds [lmap child [dict get $timing groups] {dict get $child type}]
        lappend result [list [::twindle::attribute $timing related_pin] [::twindle::attribute $timing timing_type] \
            [::twindle::attribute $timing timing_sense] $kinds]
    }
    return $result
}

proc ClearTables {path} {
    foreach timing [::twindle::children [PinGroup $path $::dfrtp Q] timing] {
        if {[::twindle::attribute $timing related_pin] eq "RESET_B"} {
            return [lmap kind {cell_fall fall_transition} {
                lmap row [::twindle::attribute [lindex [::twindle::children $timing $kind] 0] values] {
                    ::twindle::numbers $row $path
                }
            }]
        }
    }
    error "$path: no timing group from RESET_B"
}

test writer-10.1 {a clear arc is written with only its two falling tables} -setup {
    set build [Fresh clear_arc]
    Stage $build $dfrtp
} -body {
    set path [::twindle::char::writer::write_cell extracted $tt $dfrtp $build]
    list [TimingGroups $path $dfrtp Q] [ClearTables $path]
} -result {{{CLK rising_edge non_unate {cell_rise cell_fall rise_transition fall_transition}} {RESET_B clear positive_unate {cell_fall fall_transition}}} {{{0.278 0.55} {0.912 1.19}} {{0.0567 0.264} {0.08 0.27}}}}

test writer-10.2 {the states sidecar leaves the rise of the clear arc absent} -setup {
    set build [Fresh clear_states]
    Stage $build $dfrtp
    ::twindle::char::writer::write_cell extracted $tt $dfrtp $build
} -body {
    set rows [::twindle::char::rows::read [::twindle::char::writer::states_path extracted tt_025C_1v80 $dfrtp $build]]
    lsort -unique [lmap row $rows {list [dict get $row arc] [dict get $row cell_rise] [dict get $row cell_fall] [dict get $row rise_transition]}]
} -result {{CLK_Q reset_released reset_released reset_released} {RESET_B_Q - data_high -}}

# The fall columns of the clear row at 1.5 ns and 1 fF, and its rise columns.
foreach {number problem from to expected} {
    1 {an absent fall delay} "\t-\t9.120000e-10\t" "\t-\t-\t"
      {*sky130_fd_sc_hd__dfrtp_4.tsv: row 7, RESET_B_Q has no cell_fall}
    2 {an absent fall transition} "\t8.000000e-11\t4.000000e-12" "\t-\t4.000000e-12"
      {*sky130_fd_sc_hd__dfrtp_4.tsv: row 7, RESET_B_Q has no fall_transition}
    3 {an empty fall delay} "\t-\t9.120000e-10\t" "\t-\t\t"
      {*sky130_fd_sc_hd__dfrtp_4.tsv: row 7, cell_fall: '' is not a number}
    4 {a rise delay of the clear arc} "\t1.000000e-15\t-\t9.120000e-10\t" "\t1.000000e-15\t5.0e-10\t9.120000e-10\t"
      {*sky130_fd_sc_hd__dfrtp_4.tsv: row 7, cell_rise of RESET_B_Q is '5.0e-10', but a clear arc has no cell_rise table}
    5 {an absent rise delay of the clock arc} "\t1.000000e-15\t5.730000e-10\t" "\t1.000000e-15\t-\t"
      {*sky130_fd_sc_hd__dfrtp_4.tsv: row 3, CLK_Q has no cell_rise}
} {
    test writer-10.[expr {$number + 2}] "$problem fails and writes nothing" -setup {
        set build [Fresh clear_broken_$number]
        set text [CaseText $dfrtp]
        if {[string first $from $text] < 0} {
            error "the dfrtp_4 case has no '$from'"
        }
        Stage $build $dfrtp [string map [list $from $to] $text]
    } -body {
        set failed [catch {::twindle::char::writer::write_cell extracted $tt $dfrtp $build} message]
        list $failed [expr {[string match $expected $message] ? "named" : $message}] \
            [file exists [::twindle::char::writer::cell_path extracted tt_025C_1v80 $dfrtp $build]]
    } -result {1 named 0}
}

# CLEANUP
file delete -force $scratch
set failures $::tcltest::numTests(Failed)
cleanupTests
if {$::tcltest::testSingleFile && $failures > 0} {
    exit 1
}
