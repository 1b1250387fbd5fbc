package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char load.tcl]
namespace path ::twindle::char

set cases [file join $root tests cases constraint_bench]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-constraint-[pid]]
file delete -force $scratch
file mkdir $scratch
set tt [corner::load tt_025C_1v80]
set dfxtp sky130_fd_sc_hd__dfxtp_1
set dfrtp sky130_fd_sc_hd__dfrtp_4
set edfxtp sky130_fd_sc_hd__edfxtp_1
set sdfxtp sky130_fd_sc_hd__sdfxtp_1

# The committed results are checked against the netlists that make extracts.
testConstraint netlists [file exists [file join $root build extracted $dfxtp.spice]]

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
    expr {abs($value - $expected) <= $relative * abs($expected) + 1e-21}
}

# STIMULUS
proc Stimulus {cell pin type edge state} {
    set stimulus [constraint::stimulus [cells::load $cell] $pin $type $edge $state]
    return [list [dict get $stimulus verdict] [dict get $stimulus old_q] [dict get $stimulus final_q] [dict get $stimulus load]]
}

test stimulus-1.1 {setup of a rising D is a rising Q from zero} -body {
    Stimulus $dfxtp D setup_rising rise plain
} -result {transition 0 1 {D 0}}

test stimulus-1.2 {hold of a rising D loads a one, then D falls before the clock} -body {
    Stimulus $dfxtp D hold_rising rise plain
} -result {transition 1 0 {D 1}}

test stimulus-1.3 {an enable that falls before the clock must keep Q} -body {
    Stimulus $edfxtp DE setup_rising fall d_low
} -result {hold 1 1 {D 1 DE 1}}

test stimulus-1.4 {recovery of RESET_B is a rising Q out of a reset asserted after a one was loaded} -body {
    Stimulus $dfrtp RESET_B recovery_rising rise d_high
} -result {transition 0 1 {D 1 RESET_B 1}}

test stimulus-1.5 {removal of RESET_B keeps Q in a reset asserted after a one was loaded} -body {
    Stimulus $dfrtp RESET_B removal_rising rise d_high
} -result {hold 0 0 {D 1 RESET_B 1}}

test stimulus-1.6 {a scan select that rises loads SCD, so Q starts at D} -body {
    list [Stimulus $sdfxtp SCE setup_rising rise d_low] [Stimulus $sdfxtp SCE setup_rising rise d_high]
} -result {{transition 0 1 {D 0 SCD 1 SCE 0}} {transition 1 0 {D 1 SCD 0 SCE 0}}}

proc Described {constraints} {
    return [dict merge [cells::load $::sdfxtp] [dict create constraints $constraints]]
}

test stimulus-2.1 {a side state in which D does not reach Q fails} -body {
    constraint::stimulus [Described {D {related CLK types setup_rising states {selected {SCE 1 SCD 0}}}}] D setup_rising rise selected
} -returnCodes error -result {sky130_fd_sc_hd__sdfxtp_1 D setup_rising rise: side state 'selected' leaves Q the same on either side of the clock}

test stimulus-2.2 {a side state that leaves a data input free fails} -body {
    constraint::stimulus [Described {D {related CLK types setup_rising states {free {SCE 0}}}}] D setup_rising rise free
} -returnCodes error -result {sky130_fd_sc_hd__sdfxtp_1 D side state 'free' leaves SCD free}

test stimulus-2.3 {a side state that holds the constrained pin fails} -body {
    constraint::stimulus [Described {D {related CLK types setup_rising states {own {SCE 0 SCD 0 D 1}}}}] D setup_rising rise own
} -returnCodes error -match glob -result {*holds 'D' at '1', not another data input at 0 or 1}

test stimulus-2.4 {a level other than 0 or 1 fails} -body {
    constraint::stimulus [Described {D {related CLK types setup_rising states {bad {SCE 0 SCD x}}}}] D setup_rising rise bad
} -returnCodes error -match glob -result {*holds 'SCD' at 'x'*}

test stimulus-2.5 {an unknown timing_type fails} -body {
    constraint::stimulus [cells::load $dfxtp] D setup_falling rise plain
} -returnCodes error -result {timing_type 'setup_falling' is not one of setup_rising, recovery_rising, hold_rising, removal_rising}

test stimulus-2.6 {an edge other than rise or fall fails} -body {
    constraint::stimulus [cells::load $dfxtp] D setup_rising up plain
} -returnCodes error -result {edge 'up' is not rise or fall}

test stimulus-2.7 {a next_state that names an unknown pin fails} -body {
    constraint::next_q [dict create name nokit_dff ff {IQ IQ_N} ff_attributes {next_state "D&EN"}] {D 1} 0
} -returnCodes error -result {next_state of nokit_dff is unknown for D=1}

test stimulus-2.8 {an active clear wins over the clock} -body {
    set description [cells::load $dfrtp]
    list [constraint::next_q $description {D 1 RESET_B 0} 1] [constraint::next_q $description {D 1 RESET_B 1} 0]
} -result {0 1}

# TIMELINE
test timeline-1.1 {the earliest constrained edge starts no sooner than the inputs are ready} -body {
    set bad {}
    foreach switching {0 1} {
        foreach {ramp dataRamp} {1.7e-11 1.7e-11 1.7e-11 2.5e-9 2.5e-9 1.7e-11 2.5e-9 2.5e-9} {
            set timeline [constraint::timeline $ramp $dataRamp 3e-10 5e-11 2.8e-10 $switching]
            set start [expr {[dict get $timeline middle] - [dict get $timeline long] - $dataRamp / 2.0}]
            if {$start < [dict get $timeline ready] - 1e-18} {
                lappend bad [list $switching $ramp $dataRamp]
            }
        }
    }
    set bad
} -result {}

test timeline-1.2 {the long offset spans both ramps and two intrinsic delays} -body {
    dict get [constraint::timeline 1e-11 2e-11 3e-10 5e-11 2e-10 0] long
} -result 4.3e-10

test timeline-1.3 {the clock stays low four intrinsic delays before the measured edge} -body {
    set timeline [constraint::timeline 1e-11 1e-11 3e-10 5e-11 2e-10 0]
    near [expr {[dict get $timeline edge1] - [dict get $timeline fall0] - 1e-11}] 8e-10
} -result 1

test timeline-1.4 {inputs that switch after loading move once the clock has fallen} -body {
    set timeline [constraint::timeline 1e-11 2.5e-9 3e-10 5e-11 2e-10 1]
    list [expr {[dict get $timeline switch] >= [dict get $timeline fall0] + 1e-11}] \
        [near [dict get $timeline ready] [expr {[dict get $timeline switch] + 2.5e-9 + 4e-10}]]
} -result {1 1}

test timeline-1.5 {every shipped grid point of every constraint puts its edges in order at both corners} -body {
    set bad {}
    foreach cornerName {tt_025C_1v80 ss_n40C_1v28} {
        set corner [corner::load $cornerName]
        foreach cell [list $dfxtp $dfrtp $sdfxtp $edfxtp] {
            foreach chunk [constraint::chunks $cell $corner extracted [file join $scratch plan]] {
                foreach point [dict get $chunk points] {
                    set timeline [dict get $point timeline]
                    set start [expr {[dict get $timeline middle] - [dict get $timeline long] - [dict get $timeline data_ramp] / 2.0}]
                    set ok [expr {$start >= [dict get $timeline ready] - 1e-18
                        && [dict get $timeline edge1] >= [dict get $timeline fall0] + [dict get $timeline ramp]}]
                    if {[constraint::Switching [dict get $chunk stimulus]]} {
                        set ok [expr {$ok && [dict get $timeline switch] >= [dict get $timeline fall0] + [dict get $timeline ramp]}]
                    }
                    if {!$ok} {
                        lappend bad [list $cornerName [file tail [dict get $chunk result]] [dict get $point constrained]]
                    }
                }
            }
        }
    }
    set bad
} -result {}

# VERDICT
# dfxtp_1 setup of a rising D at tt: Q from 0 to 1, 1.8 V, settle limit 36 mV.
set rising [constraint::stimulus [cells::load $dfxtp] D setup_rising rise plain]
set held [constraint::stimulus [cells::load $edfxtp] DE setup_rising fall d_low]

foreach {number before middle end expected} {
    1 0.0359 0.9001 1.7641 1
    2 0.0361 0.9001 1.7641 0
    3 0.0359 0.8999 1.7641 0
    4 0.0359 0.9001 1.7639 0
} {
    test verdict-1.$number "transition just inside and just past each limit ($before, $middle, $end)" -body {
        constraint::verdict $rising 1.8 $before $middle $end 3e-10 0.9
    } -result $expected
}

test verdict-1.5 {a transition without a positive reference delay fails} -body {
    constraint::verdict $rising 1.8 0.0 1.7 1.79 0 0.9
} -returnCodes error -result {reference delay 0 s is not positive}

foreach {number extreme expected} {1 1.6201 1 2 1.6199 0} {
    test verdict-2.$number "a held one just inside and past the glitch limit ($extreme V)" -body {
        constraint::verdict $held 1.8 1.79 $extreme 1.79 0 0.9
    } -result $expected
}

# RESOLUTION
foreach {number value expected} {1 1e-11 1e-13 2 4e-11 1e-13 3 4.01e-11 1.0025e-13 4 -2e-9 5e-12} {
    test resolution-1.$number "resolution at $value s" -body {
        near [constraint::resolution $value] $expected
    } -result 1
}

# BISECTION REPLAY
# Printed runs of one point from a boundary: an offset passes at or above it. The
# search follows the deck's rule, so that the replay must find the same bracket.
proc Figures {pass} {
    expr {$pass ? "0.001 1.5 1.79 3e-10" : "0.001 0.01 0.001 3e-10"}
}

proc Printed {label boundary long {center 5e-11} {span 2e-11}} {
    set lines [list "cst $label ref $long 1 [Figures 1]" "cst $label end -$long 0 [Figures 0]"]
    set lo [expr {-$long}]
    set hi $long
    set nearLo [expr {$center - $span}]
    set nearHi [expr {$center + $span}]
    set passLo [expr {$nearLo >= $boundary}]
    set passHi [expr {$nearHi >= $boundary}]
    lappend lines "cst $label near [format %.6g $nearLo] $passLo [Figures $passLo]" \
        "cst $label near [format %.6g $nearHi] $passHi [Figures $passHi]"
    if {$passLo} {
        set hi $nearLo
    } elseif {$passHi} {
        set lo $nearLo
        set hi $nearHi
    } else {
        set lo $nearHi
    }
    set count 0
    while {$hi - $lo > [constraint::resolution $hi]} {
        set trial [format %.6g [expr {($lo + $hi) / 2.0}]]
        set pass [expr {$trial >= $boundary}]
        lappend lines "cst $label step $trial $pass [Figures $pass]"
        if {$pass} {set hi $trial} else {set lo $trial}
        incr count
    }
    lappend lines "cst $label result [format %.6g $lo] [format %.6g $hi] $count"
    return $lines
}

set point [dict create related 1e-11 constrained 1e-11 timeline [dict create long 5e-10]]

proc Replay {lines} {
    constraint::Replay p0 [constraint::Runs [join $lines "\n"]] $::point $::rising $::tt
}

test replay-1.1 {a search inside the first bracket ends within the resolution of the boundary} -body {
    set result [Replay [Printed p0 6.73e-11 5e-10]]
    set value [dict get $result constraint]
    list [expr {$value >= 6.73e-11 && $value - 6.73e-11 <= [constraint::resolution $value]}] \
        [expr {$value - [dict get $result bracket_low] <= [constraint::resolution $value]}]
} -result {1 1}

test replay-1.2 {a boundary outside the first bracket is found in the long one} -body {
    set result [Replay [Printed p0 -3.1e-10 5e-10]]
    expr {abs([dict get $result constraint] + 3.1e-10) <= [constraint::resolution -3.1e-10]}
} -result 1

test replay-2.1 {a bracket with no failure stops the point} -body {
    Replay [lreplace [Printed p0 6.73e-11 5e-10] 1 1 "cst p0 end -5e-10 1 [Figures 1]"]
} -returnCodes error -result {neither end of the bracket of 5e-10 s fails}

test replay-2.2 {a bracket with two failures stops the point} -body {
    Replay [lreplace [Printed p0 6.73e-11 5e-10] 0 0 "cst p0 ref 5e-10 0 [Figures 0]"]
} -returnCodes error -result {both ends of the bracket of 5e-10 s fail}

test replay-2.3 {a bracket that fails at its pass end and passes at its fail end stops the point} -body {
    Replay [lreplace [Printed p0 6.73e-11 5e-10] 0 1 "cst p0 ref 5e-10 0 [Figures 0]" "cst p0 end -5e-10 1 [Figures 1]"]
} -returnCodes error -result {the bracket of 5e-10 s fails at its pass end and passes at its fail end}

test replay-2.4 {a verdict of ngspice that the figures do not give stops the point} -body {
    Replay [lreplace [Printed p0 6.73e-11 5e-10] 0 0 "cst p0 ref 5e-10 0 [Figures 1]"]
} -returnCodes error -result {ref run at 5e-10 s: ngspice gave the verdict 0.0, the figures give 1}

test replay-2.5 {a step outside its bracket stops the point} -body {
    set lines [Printed p0 6.73e-11 5e-10]
    set index [lsearch -glob $lines "cst p0 step *"]
    Replay [lreplace $lines $index $index "cst p0 step 4e-10 1 [Figures 1]"]
} -returnCodes error -match glob -result {step at 4e-10 s lies outside the bracket *}

foreach {number high expected} {1 6.717e-11 1 2 6.7165e-11 0} {
    test replay-2.6.$number "a last bracket just [expr {$expected ? "wider than" : "within"}] the resolution of its pass end" -body {
        set lines [lrange [Printed p0 6.73e-11 5e-10] 0 1]
        lappend lines "cst p0 near 6.7e-11 0 [Figures 0]" "cst p0 near $high 1 [Figures 1]" "cst p0 result 6.7e-11 $high 0"
        list [catch {Replay $lines} message] [expr {$expected ? $message : ""}]
    } -result [list $expected [expr {$expected ? "last bracket 1.7e-13 s is wider than 1.679e-13 s after 0 steps" : ""}]]
}

test replay-2.7 {a printed result that the replay does not give stops the point} -body {
    set lines [Printed p0 6.73e-11 5e-10]
    Replay [lreplace $lines end end "cst p0 result 1e-11 1.01e-11 [lindex $lines end end]"]
} -returnCodes error -match glob -result {printed result 1e-11 to 1.01e-11 s after * steps, replayed *}

test replay-2.8 {a point with no runs fails} -body {
    constraint::Replay p1 [constraint::Runs [join [Printed p0 6.73e-11 5e-10] "\n"]] $point $rising $tt
} -returnCodes error -result {no runs printed}

test replay-2.9 {a point without its result line fails} -body {
    Replay [lrange [Printed p0 6.73e-11 5e-10] 0 end-1]
} -returnCodes error -result {no result printed}

test runs-1.1 {a figure that is not a plain decimal number fails} -body {
    constraint::Runs "cst p0 ref 5e-10 1 0.001 nan 1.79 3e-10"
} -returnCodes error -result {ngspice line 'cst p0 ref 5e-10 1 0.001 nan 1.79 3e-10' holds 'nan', which is not a number}

test runs-1.2 {a hexadecimal figure fails} -body {
    constraint::Runs "cst p0 ref 5e-10 1 0.001 0x10 1.79 3e-10"
} -returnCodes error -match glob -result {*holds '0x10', which is not a number}

test runs-1.3 {a line with a figure missing fails} -body {
    constraint::Runs "cst p0 ref 5e-10 1 0.001 1.79 3e-10"
} -returnCodes error -result {ngspice line 'cst p0 ref 5e-10 1 0.001 1.79 3e-10' has 5 figures, expected 6}

test runs-1.4 {a warning anywhere in the output stops the chunk} -body {
    set chunk [dict create stimulus $rising points [list $point]]
    constraint::results $chunk $tt "Reference value : 1e-9Warning: v1: no DC value, transient time 0 value used"
} -returnCodes error -result {ngspice: Reference value : 1e-9Warning: v1: no DC value, transient time 0 value used}

test messages-1.1 {the negative Eta0 warning of the ss models is tolerated and counted} -body {
    constraint::check_messages "Warning: Eta0 = -0.0286127 is negative.\ncst p0 ref 1 1 0 1 1 1\nWarning: Eta0 = -0.0286127 is negative."
} -result 2

test messages-1.2 {a warning of a PWL whose times do not increase stops the chunk} -body {
    constraint::check_messages "Warning : voltage source vclk has non-increasing PWL time points."
} -returnCodes error -result {ngspice: Warning : voltage source vclk has non-increasing PWL time points.}

test messages-1.3 {the Eta0 warning with a positive value is not the tolerated one} -body {
    constraint::check_messages "Warning: Eta0 = 0.0286127 is negative."
} -returnCodes error -result {ngspice: Warning: Eta0 = 0.0286127 is negative.}

# HALVING AND CONFIRMATION RUNS
proc Checked {reference low high {lowPass 0} {highPass 1}} {
    set lines [list "cst h0 ref 5e-10 1 0.001 1.5 1.79 $reference" \
        "cst h0 low $low $lowPass [Figures $lowPass]" "cst h0 high $high $highPass [Figures $highPass]"]
    constraint::Check h0 [constraint::Runs [join $lines "\n"]] $::rising $::tt \
        [dict create reference_delay 3e-10 bracket_low 6.7e-11 constraint 6.72e-11]
}

# The bracket 67.0 to 67.2 ps widened by the resolution of 67.2 ps, 0.168 ps, on either side.
test check-1.1 {a reference delay within the halving tolerance and both verdicts kept} -body {
    Checked 3.015e-10 6.6832e-11 6.7368e-11
} -result 3.015e-10

test check-1.2 {a reference delay just past the halving tolerance fails} -body {
    Checked 3.0151e-10 6.6832e-11 6.7368e-11
} -returnCodes error -match glob -result {reference delay changes from 3e-10 to 3.0151e-10 s at half the step limit}

test check-1.3 {a fail end that passes fails} -body {
    Checked 3e-10 6.6832e-11 6.7368e-11 1 1
} -returnCodes error -result {the fail end at 6.6832e-11 s passes}

test check-1.4 {a pass end that fails fails} -body {
    Checked 3e-10 6.6832e-11 6.7368e-11 0 0
} -returnCodes error -result {the pass end at 6.7368e-11 s fails}

test check-1.5 {ends that are the bracket itself, not widened, fail} -body {
    Checked 3e-10 6.7e-11 6.72e-11
} -returnCodes error -result {the ends run are not those of the last bracket widened by its resolution}

test check-2.1 {a held output has no reference delay, and only its verdicts are judged} -body {
    set removal [constraint::stimulus [cells::load $dfrtp] RESET_B removal_rising rise d_high]
    set lines [list "cst h0 ref 5e-10 1 0.001 0.001 0.001 0" "cst h0 low 3.48125e-10 0 0.001 1.7 1.79 0" \
        "cst h0 high 3.50875e-10 1 0.001 0.002 0.001 0"]
    constraint::Check h0 [constraint::Runs [join $lines "\n"]] $removal $tt \
        [dict create reference_delay - bracket_low 3.49e-10 constraint 3.5e-10]
} -result -

# TABLES
proc Row {state related constrained value} {
    dict create pin D timing_type setup_rising edge rise state $state related_transition $related \
        constrained_transition $constrained constraint $value
}

test tables-1.1 {the largest value over the side states is kept, whichever state gives it} -body {
    set rows [list [Row low 1e-11 1e-11 5e-11] [Row high 1e-11 1e-11 6e-11] \
        [Row low 1e-11 5e-10 2e-10] [Row high 1e-11 5e-10 1e-10]]
    set table [dict get [constraint::tables nokit_dff $rows] {D setup_rising rise}]
    list [dict get $table values] [dict get $table states]
} -result {{{6e-11 2e-10}} {{high low}}}

test tables-1.2 {a state without a row at a point fails} -body {
    constraint::tables nokit_dff [list [Row low 1e-11 1e-11 5e-11] [Row high 1e-11 5e-10 6e-11] [Row low 1e-11 5e-10 5e-11]]
} -returnCodes error -result {nokit_dff D setup_rising rise: state high has no row at 1e-11 s, 1e-11 s}

test tables-1.3 {two rows of one state at a point fail} -body {
    constraint::tables nokit_dff [list [Row low 1e-11 1e-11 5e-11] [Row low 1e-11 1e-11 6e-11]]
} -returnCodes error -result {nokit_dff D setup_rising rise: state low has two rows at 1e-11 1e-11 s}

# COMMITTED RESULTS
# A scratch build holds copies of the extracted netlist and the delay results of
# dfxtp_1, so that the deck stamps equal those of the project's build. Result files are
# written with synthetic values under the stamps that the bench would give them.
proc Staged {name} {
    set build [file join $::scratch $name build]
    set results [file join $::scratch $name results]
    file delete -force [file join $::scratch $name]
    file mkdir [file join $build extracted] [file join $build char extracted tt_025C_1v80]
    file copy [file join $::root build extracted $::dfxtp.spice] [file join $build extracted]
    foreach suffix {.tsv .capacitance.tsv} {
        file copy [file join $::root build char extracted tt_025C_1v80 $::dfxtp$suffix] [file join $build char extracted tt_025C_1v80]
    }
    set chunks [constraint::chunks $::dfxtp $::tt extracted $results]
    foreach chunk $chunks {
        set stamp [constraint::stamp $chunk $::tt $build]
        set stimulus [dict get $chunk stimulus]
        set rows {}
        set number 0
        foreach point [dict get $chunk points] {
            set value [expr {([dict get $stimulus type] eq "setup_rising" ? 1e-10 : -2e-11) + [dict get $chunk index] * 1e-11 + $number * 1e-12}]
            lappend rows [dict create pin D timing_type [dict get $stimulus type] edge [dict get $stimulus edge] \
                state [dict get $stimulus state] related_transition [dict get $point related] \
                constrained_transition [dict get $point constrained] constraint $value \
                bracket_low [expr {$value - 0.5 * [constraint::resolution $value]}] reference_delay 3e-10 \
                verdict transition steps 10 step [dict get $point step]]
            incr number
        }
        rows::write [dict get $chunk result] $::twindle::char::constraint::columns $rows $stamp
    }
    return [list $build $results [file join $results extracted tt_025C_1v80 $::dfxtp]]
}

test committed-1.1 {every planned chunk under its stamp reads back as rows} -constraints netlists -body {
    lassign [Staged fresh] build results
    set committed [constraint::committed $dfxtp $tt extracted $build $results]
    list [dict get $committed present] [llength [dict get $committed rows]]
} -result {1 36}

test committed-1.2 {a corner without a folder has no constraints} -constraints netlists -body {
    lassign [Staged absent] build results
    constraint::committed $dfxtp [corner::load ss_n40C_1v28] extracted $build $results
} -result {present 0 rows {}}

test committed-2.1 {a missing chunk fails} -constraints netlists -body {
    lassign [Staged missing] build results folder
    file delete [file join $folder D.hold_rising.fall.plain.r2.tsv]
    constraint::committed $dfxtp $tt extracted $build $results
} -returnCodes error -match glob -result {*D.hold_rising.fall.plain.r2.tsv: missing}

test committed-2.2 {a file that no chunk plans fails} -constraints netlists -body {
    lassign [Staged extra] build results folder
    file copy [file join $folder D.hold_rising.fall.plain.r2.tsv] [file join $folder D.hold_rising.fall.plain.r3.tsv]
    constraint::committed $dfxtp $tt extracted $build $results
} -returnCodes error -match glob -result {*D.hold_rising.fall.plain.r3.tsv: not a planned chunk}

test committed-2.3 {an edited row fails} -constraints netlists -body {
    lassign [Staged edited] build results folder
    set path [file join $folder D.setup_rising.rise.plain.r0.tsv]
    write_text $path [string map {1.000000e-10 0.900000e-10} [read_text $path]]
    constraint::committed $dfxtp $tt extracted $build $results
} -returnCodes error -match glob -result {*rows do not match their stamp, the file was edited or cut}

test committed-2.4 {a result under another deck's stamp is stale} -constraints netlists -body {
    lassign [Staged stale] build results folder
    set path [file join $folder D.setup_rising.rise.plain.r0.tsv]
    set text [read_text $path]
    regsub {deck=[0-9a-f]+} $text {deck=00000000000000000000000000000000} text
    write_text $path $text
    constraint::committed $dfxtp $tt extracted $build $results
} -returnCodes error -match glob -result {*D.setup_rising.rise.plain.r0.tsv: stale, deck changed}

test committed-2.5 {a changed netlist makes every result stale} -constraints netlists -body {
    lassign [Staged netlist] build results
    set netlist [file join $build extracted $dfxtp.spice]
    write_text $netlist "[read_text $netlist]* changed\n"
    stamp::forget
    constraint::committed $dfxtp $tt extracted $build $results
} -cleanup {
    stamp::forget
} -returnCodes error -match glob -result {*: stale, netlist changed}

proc Restamped {path change} {
    set stamp [rows::stamp $path]
    set rows [rows::read $path]
    set first [lindex $rows 0]
    {*}$change first
    rows::write $path $::twindle::char::constraint::columns [lreplace $rows 0 0 $first] [dict remove $stamp rows]
}

test committed-2.6 {a row at another transition than the plan fails} -constraints netlists -body {
    lassign [Staged moved] build results folder
    Restamped [file join $folder D.setup_rising.rise.plain.r0.tsv] {apply {{rowVar} {
        upvar 1 $rowVar row
        dict set row constrained_transition 2e-11
    }}}
    constraint::committed $dfxtp $tt extracted $build $results
} -returnCodes error -match glob -result {*row 1 is at a constrained transition of 2e-11 s, not 1e-11 s}

test committed-2.7 {a bracket just wider than its resolution fails} -constraints netlists -body {
    lassign [Staged wide] build results folder
    Restamped [file join $folder D.setup_rising.rise.plain.r0.tsv] {apply {{rowVar} {
        upvar 1 $rowVar row
        dict set row bracket_low [expr {[dict get $row constraint] - 1.002 * [::twindle::char::constraint::resolution [dict get $row constraint]]}]
    }}}
    constraint::committed $dfxtp $tt extracted $build $results
} -returnCodes error -match glob -result {*row 1 has the bracket * s, not one of the resolution}

test committed-2.8 {a garbled value fails} -constraints netlists -body {
    lassign [Staged garbled] build results folder
    set path [file join $folder D.setup_rising.rise.plain.r0.tsv]
    set text [read_text $path]
    set cut [string first "\n" $text]
    set body [string map {"\t1.000000e-10\t" "\t0x10\t"} [string range $text $cut+1 end]]
    regsub {rows=[0-9a-f]+} [string range $text 0 $cut-1] "rows=[rows::digest $body]" first
    write_text $path "$first\n$body"
    constraint::committed $dfxtp $tt extracted $build $results
} -returnCodes error -match glob -result {*row 1, constraint: '0x10' is not a number}

test committed-3.1 {a missing folder fails where the corner must carry constraints} -constraints netlists -body {
    lassign [Staged required] build results
    constraint::committed $dfxtp [corner::load ss_n40C_1v28] extracted $build $results 1
} -returnCodes error -match glob -result {*ss_n40C_1v28/sky130_fd_sc_hd__dfxtp_1: missing, and ss_n40C_1v28 must carry the constraints of sky130_fd_sc_hd__dfxtp_1}

test committed-3.2 {the stamp check fails on results of a corner that is neither signed nor a study} -body {
    set results [file join $scratch stray]
    file mkdir [file join $results extracted ff_100C_1v95]
    list [catch {exec [info nameofexecutable] [file join $root char check_constraints.tcl] stamps -corners tt_025C_1v80 \
        -results $results -all-corners "tt_025C_1v80 ss_n40C_1v28" 2>@1} output] [lindex [split $output "\n"] 0]
} -result [list 1 "constraints: FAILED [file join $scratch stray extracted ff_100C_1v95]: results of a corner that is neither signed nor a study"]

# WRITTEN TABLES
test written-1.1 {setup and hold of D are written in ns on the constraint template} -constraints netlists -body {
    lassign [Staged written] build results
    set path [writer::write_cell extracted $tt $dfxtp $build "" $results]
    set library [::twindle::read_liberty $path]
    set table [::twindle::table $dfxtp CLK D rise_constraint -library $library -timing_type setup_rising]
    set hold [::twindle::constraint $dfxtp CLK D hold_rising -edge fall -library $library \
        -related_transition 0.5 -constrained_transition 1.5]
    list [dict get $table variables] [dict get $table index_1] [lindex [dict get $table values] 0] \
        [format %.6g [dict get $hold value]]
} -result {{related_pin_transition constrained_pin_transition} {0.01 0.5 1.5} {0.1 0.101 0.102} -0.008}

test written-1.2 {a library written without a results folder has no constraint groups} -constraints netlists -body {
    lassign [Staged none] build results
    set path [writer::write_cell extracted $tt $dfxtp $build]
    lmap arc [::twindle::arcs $dfxtp -library [::twindle::read_liberty $path]] {dict get $arc timing_type}
} -result {rising_edge}

cleanupTests
