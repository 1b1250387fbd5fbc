package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require twindle

set script [file join $root char datasheet.tcl]
set deck [file join $root tests cases datasheet_dfxtp_1_tt.sp]
set cases [file join $root tests cases datasheet]
set build [file join $root build]
set corner tt_025C_1v80
set cells {sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__sdfxtp_1
    sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_1}
set kinds {cell_rise cell_fall rise_transition fall_transition}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-datasheet-[pid]]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Run char/datasheet.tcl in its own tclsh and keep the exit status and both streams.
proc datasheet {args} {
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

# Table rows of a datasheet as corner, cell, drive, arc and the four figures.
proc rows {text} {
    set result {}
    set corner ""
    set previous ""
    foreach line [split $text "\n"] {
        if {[regexp {^-+$} $line] && [string length $line] == [string length $previous]} {
            set corner $previous
        }
        if {[regexp {^(\w+)\s+(\d+)\s+(\w+ to \w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> base drive arc \
                rise fall riseTransition fallTransition]} {
            lappend result [list $corner $base $drive $arc $rise $fall $riseTransition $fallTransition]
        }
        set previous $line
    }
    return $result
}

proc row {text corner base drive arc} {
    set found [lsearch -all -inline -exact -index 3 [lsearch -all -inline -exact -index 1 \
        [lsearch -all -inline -exact -index 0 [rows $text] $corner] $base] $arc]
    set found [lsearch -all -inline -exact -index 2 $found $drive]
    if {[llength $found] != 1} {
        error "[llength $found] rows of $base $drive $arc at $corner"
    }
    return [lrange [lindex $found 0] 4 end]
}

# The signed corner's datasheet, written once for the whole file.
proc signed {} {
    global signed
    if {![info exists signed]} {
        set run [datasheet -corners $::corner -cells $::cells -build $::build]
        if {[dict get $run status] != 0} {
            error "datasheet failed: [dict get $run stderr]"
        }
        set signed [dict get $run stdout]
    }
    return $signed
}

# Figures of one arc straight from its tables, at the first transition and third load
# index, and none for a kind that the arc has no table of.
proc table_figures {path cell from to} {
    set library [twindle::read_liberty $path]
    set scale [expr {[dict get [twindle::units $library] time_scale] / 1e-12}]
    set present {}
    foreach arc [twindle::arcs $cell -library $library] {
        if {[dict get $arc from] eq $from && [dict get $arc to] eq $to} {
            lappend present {*}[dict get $arc kinds]
        }
    }
    lmap kind $::kinds {
        if {$kind ni $present} {
            set figure none
        } else {
            set table [twindle::table $cell $from $to $kind -library $library]
            if {[dict get $table variables] ne {input_net_transition total_output_net_capacitance} ||
                    [lindex [dict get $table index_1] 0] != 0.01 || [lindex [dict get $table index_2] 2] != 0.008705} {
                error "$path: $kind from $from to $to is not on the 0.01 ns by 0.008705 pF grid"
            }
            set figure [format %.1f [expr {[lindex [dict get $table values] 0 2] * $scale}]]
        }
    }
}

# COMMAND
test datasheet-1.1 {one row per delay arc of the six cells} -body {
    lmap row [rows [signed]] {lrange $row 0 3}
} -result [list {tt_025C_1v80 dfxtp 1 {CLK to Q}} {tt_025C_1v80 dfrtp 4 {CLK to Q}} {tt_025C_1v80 dfrtp 4 {RESET_B to Q}} \
    {tt_025C_1v80 sdfxtp 1 {CLK to Q}} {tt_025C_1v80 edfxtp 1 {CLK to Q}} {tt_025C_1v80 dlxtp 1 {D to Q}} \
    {tt_025C_1v80 dlxtp 1 {GATE to Q}} {tt_025C_1v80 dlclkp 1 {CLK to GCLK}}]

foreach {number cell base drive from to} {
    2 sky130_fd_sc_hd__dfxtp_1 dfxtp 1 CLK Q
    3 sky130_fd_sc_hd__dlxtp_1 dlxtp 1 D Q
    4 sky130_fd_sc_hd__dlxtp_1 dlxtp 1 GATE Q
    5 sky130_fd_sc_hd__dlclkp_1 dlclkp 1 CLK GCLK
} {
    test datasheet-1.$number "$base $from to $to row equals its tables at the grid point" -body {
        set path [file join $build lib extracted $corner $cell.lib]
        expr {[row [signed] $corner $base $drive "$from to $to"] eq [table_figures $path $cell $from $to]}
    } -result 1
}

test datasheet-1.6 {every row equals the signed library} -body {
    set path [file join $build lib twindle__$corner.lib]
    set differ {}
    foreach row [rows [signed]] {
        lassign $row rowCorner base drive arc
        lassign $arc from - to
        set cell sky130_fd_sc_hd__${base}_$drive
        if {[lrange $row 4 end] ne [table_figures $path $cell $from $to]} {
            lappend differ "$base $drive $arc"
        }
    }
    set differ
} -result {}

# SETUP AND HOLD
# Rows of the setup and hold table: the figures in ps, or "not characterised".
proc constraint_rows {text} {
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+)\s+(\d+)\s+D against (\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> base drive related \
                setupRise setupFall holdRise holdFall]} {
            lappend result [list $base $drive $related $setupRise $setupFall $holdRise $holdFall]
        } elseif {[regexp {^(\w+)\s+(\d+)\s+D against (\w+)\s+not characterised$} $line -> base drive related]} {
            lappend result [list $base $drive $related {not characterised}]
        }
    }
    return $result
}

# Setup and hold of D straight from the tables at their first related and constrained index.
proc constraint_figures {path cell} {
    set library [twindle::read_liberty $path]
    set scale [expr {[dict get [twindle::units $library] time_scale] / 1e-12}]
    set figures {}
    foreach type {setup_rising hold_rising} {
        foreach edge {rise fall} {
            set table [twindle::table $cell CLK D ${edge}_constraint -library $library -timing_type $type]
            if {[dict get $table variables] ne {related_pin_transition constrained_pin_transition}
                    || [lindex [dict get $table index_1] 0] != 0.01 || [lindex [dict get $table index_2] 0] != 0.01} {
                error "$path: $type $edge is not on the 0.01 ns by 0.01 ns grid"
            }
            lappend figures [format %.1f [expr {[lindex [dict get $table values] 0 0] * $scale}]]
        }
    }
    return $figures
}

test datasheet-2.1 {setup and hold of D of the four flip-flops equal their tables at the first grid point} -body {
    set differ {}
    foreach row [constraint_rows [signed]] {
        lassign $row base drive related
        set cell sky130_fd_sc_hd__${base}_$drive
        set path [file join $build lib extracted $corner $cell.lib]
        if {[lrange $row 3 end] ne [constraint_figures $path $cell]} {
            lappend differ "$base $drive: [lrange $row 3 end] against [constraint_figures $path $cell]"
        }
    }
    list [lmap row [constraint_rows [signed]] {lrange $row 0 2}] $differ
} -result {{{dfxtp 1 CLK} {dfrtp 4 CLK} {sdfxtp 1 CLK} {edfxtp 1 CLK}} {}}

test datasheet-2.2 {a flip-flop whose library has no constraints is marked as not characterised} -setup {
    set caseBuild [file join $scratch no_constraints]
    set folder [file join $caseBuild lib extracted $corner]
    file mkdir $folder
    set lines [split [read_text [file join $build lib extracted $corner sky130_fd_sc_hd__dfxtp_1.lib]] "\n"]
    set kept {}
    for {set number 0} {$number < [llength $lines]} {incr number} {
        if {[lindex $lines $number] eq "            timing () \{"
                && [regexp {timing_type : "(setup|hold)_rising"} [lindex $lines $number+2]]} {
            while {[lindex $lines $number] ne "            \}"} {
                incr number
            }
            continue
        }
        lappend kept [lindex $lines $number]
    }
    set channel [open [file join $folder sky130_fd_sc_hd__dfxtp_1.lib] w]
    puts -nonewline $channel [join $kept "\n"]
    close $channel
} -body {
    set run [datasheet -corners $corner -cells sky130_fd_sc_hd__dfxtp_1 -build $caseBuild]
    list [dict get $run status] [constraint_rows [dict get $run stdout]]
} -result {0 {{dfxtp 1 CLK {not characterised}}}}

test datasheet-1.7 {the introduction gives the point, the thresholds and the run} -body {
    set text [signed]
    list [regexp {first input-transition index of the arc \(10\.0 ps\) and a load of 8\.705 fF} $text] \
        [regexp {from 50 % of the input to 50 % of the output and transitions from 20 to 80 %} $text] \
        [regexp {generated by ``char/datasheet\.tcl``} $text] \
        [regexp -line {^    tclsh \S+datasheet\.tcl -corners tt_025C_1v80 -cells } $text] \
        [regexp {written on \d{4}-\d\d-\d\d \d\d:\d\d UTC} $text]
} -result {1 1 1 1 1}

test datasheet-1.10 {the clear arc reads none for its rise figures and says why} -body {
    set path [file join $build lib extracted $corner sky130_fd_sc_hd__dfrtp_4.lib]
    set figures [row [signed] $corner dfrtp 4 {RESET_B to Q}]
    list [lindex $figures 0] [lindex $figures 2] [expr {$figures eq [table_figures $path sky130_fd_sc_hd__dfrtp_4 RESET_B Q]}] \
        [string is double -strict [lindex $figures 1]] \
        [regexp {A clear arc \(RESET_B to Q of dfrtp_4\) only pulls its output low and has no rise tables, so its rise figures read none\.} [signed]]
} -result {none none 1 1 1}

test datasheet-1.8 {a library in ps and fF gives the same figures in ps} -body {
    set run [datasheet -corners $corner -cells sky130_fd_sc_hd__dfxtp_1 -build [file join $cases ps_ff]]
    list [dict get $run status] [row [dict get $run stdout] $corner dfxtp 1 {CLK to Q}]
} -result {0 {336.0 325.0 108.0 51.0}}

test datasheet-1.9 {-output writes the file} -body {
    set output [file join $scratch sheet.rst]
    set run [datasheet -corners $corner -cells sky130_fd_sc_hd__dlclkp_1 -build $build -output $output]
    list [dict get $run status] [llength [rows [read_text $output]]]
} -result {0 1}

# FAILURES
test datasheet-2.1 {a missing library fails} -body {
    set output [file join $scratch missing.rst]
    set run [datasheet -corners $corner -cells sky130_fd_sc_hd__dfxtp_1 -build [file join $scratch nothing] -output $output]
    list [dict get $run status] [regexp {no library for sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80} [dict get $run stderr]] \
        [file exists $output]
} -result {1 1 0}

test datasheet-2.2 {a cell without the arc fails} -body {
    set run [datasheet -corners $corner -cells sky130_fd_sc_hd__dfxtp_1 -build [file join $cases no_arc]]
    list [dict get $run status] [regexp {has no timing arc from CLK to Q} [dict get $run stderr]]
} -result {1 1}

test datasheet-2.3 {an arc without one of its tables fails} -body {
    set run [datasheet -corners $corner -cells sky130_fd_sc_hd__dfxtp_1 -build [file join $cases no_table]]
    list [dict get $run status] [regexp {has no fall_transition from CLK to Q} [dict get $run stderr]]
} -result {1 1}

test datasheet-2.4 {a point off the grid fails} -body {
    set run [datasheet -corners $corner -cells sky130_fd_sc_hd__dfxtp_1 -build [file join $cases off_grid]]
    list [dict get $run status] [regexp {total_output_net_capacitance 0.008705 is not on the grid} [dict get $run stderr]]
} -result {1 1}

test datasheet-2.5 {a cell without a description fails} -body {
    set run [datasheet -corners $corner -cells nokit__dfxtp_1 -build $build]
    dict get $run status
} -result 1

test datasheet-2.6 {a missing -cells gives the usage line} -body {
    set run [datasheet -corners $corner]
    list [dict get $run status] [string match "datasheet.tcl: option -cells is required\nusage:*" [dict get $run stderr]]
} -result {2 1}

test datasheet-2.7 {a library header without its slew derate fails} -setup {
    set folder [file join $scratch no_derate lib extracted $corner]
    file mkdir $folder
    set text [read_text [file join $cases ps_ff lib extracted $corner sky130_fd_sc_hd__dfxtp_1.lib]]
    set channel [open [file join $folder sky130_fd_sc_hd__dfxtp_1.lib] w]
    puts -nonewline $channel [regsub -line {^\s*slew_derate_from_library : 1;\n} $text {}]
    close $channel
} -body {
    set run [datasheet -corners $corner -cells sky130_fd_sc_hd__dfxtp_1 -build [file join $scratch no_derate]]
    list [dict get $run status] [regexp {sky130_fd_sc_hd__dfxtp_1\.lib: header has no slew_derate_from_library} [dict get $run stderr]]
} -result {1 1}

# SECOND SIMULATION
# One ngspice run of the hand-written deck, kept after the first call.
proc direct {} {
    global direct
    if {[info exists direct]} {
        return $direct
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set output [exec env OMP_NUM_THREADS=1 ngspice -b $::deck 2>@1]
    set direct {}
    foreach line [split $output "\n"] {
        if {[regexp {^\s*meas\s+tran\s+(\S+)\s.*failed!?\s*$} $line -> name]} {
            error "measure $name failed"
        }
        if {[regexp {^([a-z_]+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set direct $name $value
        }
    }
    foreach name [list q_set q_low q_high {*}$::kinds] {
        if {![dict exists $direct $name]} {
            unset direct
            error "measure $name missing from the ngspice output"
        }
    }
    return $direct
}

proc datasheet_figure {kind} {
    set figures [row [signed] $::corner dfxtp 1 {CLK to Q}]
    lindex $figures [lsearch -exact $::kinds $kind]
}

proc deviation {kind} {
    set expected [expr {[datasheet_figure $kind] * 1e-12}]
    expr {abs([dict get [direct] $kind] - $expected) / $expected}
}

test datasheet-3.1 {Q is set by the first edge and settles after the others} -body {
    set values [direct]
    list [expr {[dict get $values q_set] > 1.764}] [expr {abs([dict get $values q_low]) < 0.036}] \
        [expr {[dict get $values q_high] > 1.764}]
} -result {1 1 1}

# At 10 ps and 8.705 fF the rise delay of dfxtp_1 is 3.5 % above its fall delay and the
# rise transition is 2.1 times the fall transition, so a swapped edge or a factor of 2
# lands outside 2 %. The row and the 1 ps run agree within 0.05 %.
test datasheet-3.2 {rise and fall are far enough apart to show a swapped edge} -body {
    list [expr {[datasheet_figure cell_rise] / [datasheet_figure cell_fall] > 1.03}] \
        [expr {[datasheet_figure rise_transition] / [datasheet_figure fall_transition] > 1.5}]
} -result {1 1}

foreach {number kind} {3 cell_rise 4 cell_fall 5 rise_transition 6 fall_transition} {
    test datasheet-3.$number "$kind within 2 % of the datasheet row" -body {
        expr {[deviation $kind] <= 0.02 ? "ok" : "off by [format %.2f [expr {100 * [deviation $kind]}]] %"}
    } -result ok
}

file delete -force $scratch
set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures > 0} {
    exit 1
}
