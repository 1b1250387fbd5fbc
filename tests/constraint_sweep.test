package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char load.tcl]
set decks [file join $root tests cases constraint_bench]
set results [expr {[info exists env(CONSTRAINT_RESULTS)] ? $env(CONSTRAINT_RESULTS) : [file join $root char results]}]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-sweep-[pid]]
file delete -force $scratch
file mkdir $scratch
set vdd 1.8

# One point of each timing_type, at 0.01 ns on both pins, the first row of its table.
set points {
    setup {deck setup_dfxtp_1_tt.sp cell sky130_fd_sc_hd__dfxtp_1 file D.setup_rising.rise.plain.r0.tsv
        kind delay old_q 0 final_q 1}
    hold {deck hold_dfxtp_1_tt.sp cell sky130_fd_sc_hd__dfxtp_1 file D.hold_rising.rise.plain.r0.tsv
        kind delay old_q 1 final_q 0}
    recovery {deck recovery_dfrtp_4_tt.sp cell sky130_fd_sc_hd__dfrtp_4 file RESET_B.recovery_rising.rise.d_high.r0.tsv
        kind delay old_q 0 final_q 1}
    removal {deck removal_dfrtp_4_tt.sp cell sky130_fd_sc_hd__dfrtp_4 file RESET_B.removal_rising.rise.d_high.r0.tsv
        kind peak old_q 0 final_q 0}
}

proc number {text what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$what '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc ps {value} {
    return [format %.4f [expr {$value * 1e12}]]
}

# CROSSING
# The offset at which the sweep, in the order given, first crosses the limit, by linear
# interpolation between the two offsets that straddle it. A value at the limit is on
# the pass side.
proc crossing {offsets values limit} {
    if {[llength $offsets] != [llength $values]} {
        error "[llength $offsets] offsets for [llength $values] values"
    }
    if {[llength $offsets] < 2} {
        error "a sweep of [llength $offsets] offsets"
    }
    set limit [number $limit limit]
    set offsets [lmap offset $offsets {number $offset offset}]
    set values [lmap value $values {number $value value}]
    for {set index 1} {$index < [llength $values]} {incr index} {
        set first [lindex $values $index-1]
        set second [lindex $values $index]
        if {($first > $limit) != ($second > $limit)} {
            set start [lindex $offsets $index-1]
            set end [lindex $offsets $index]
            return [expr {$start + ($limit - $first) / ($second - $first) * ($end - $start)}]
        }
    }
    error "the sweep from [format %.6g [lindex $offsets 0]] to [format %.6g [lindex $offsets end]] s\
        does not cross [format %.6g $limit]"
}

# A crossing within the committed bracket, each end moved out by the sweep's step.
proc within {crossing low high step} {
    if {$crossing < $low - $step || $crossing > $high + $step} {
        return "crossing at [ps $crossing] ps lies outside [ps $low] to [ps $high] ps widened by [ps $step] ps"
    }
    return ok
}

proc at_level {value level} {
    set settle [expr {$::twindle::char::method::settle_fraction * $::vdd}]
    return [expr {$level ? $value > $::vdd - $settle : $value < $settle}]
}

# COMMITTED POINT
proc committed {path} {
    if {![file isfile $path]} {
        error "$path: no committed result"
    }
    set row [lindex [::twindle::char::rows::read $path] 0]
    set values {}
    foreach column {related_transition constrained_transition constraint bracket_low} {
        if {![dict exists $row $column]} {
            error "$path: no column $column"
        }
        dict set values $column [number [dict get $row $column] "$path: $column"]
    }
    foreach column {related_transition constrained_transition} {
        if {abs([dict get $values $column] - 1e-11) > 1e-17} {
            error "$path: first row at a $column of [dict get $values $column] s, not 1e-11 s"
        }
    }
    if {!([dict get $values constraint] > [dict get $values bracket_low])} {
        error "$path: bracket [dict get $values bracket_low] to [dict get $values constraint] s is empty"
    }
    return $values
}

# NGSPICE OUTPUT
# Any error or warning stops the sweep, because a failed meas, an include that is not
# found or a time that does not increase is only reported and the run goes on.
proc check_output {output} {
    foreach line [split $output "\n"] {
        if {[regexp -nocase {error|warning|failed} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
}

# The reference and the runs, each from its marker line to the next. A print repeats the
# figures of the meas lines before it at more digits, so the last value of a name wins.
proc records {output names} {
    set records {}
    set current ""
    foreach line [split $output "\n"] {
        if {[regexp {^sweep reference$} $line]} {
            set current reference
            dict set records reference {}
            continue
        }
        if {[regexp {^sweep run (\d+)$} $line -> index]} {
            set current run$index
            if {$index != [dict size [dict filter $records key run*]]} {
                error "run $index printed out of order"
            }
            dict set records $current {}
            continue
        }
        if {$current ne "" && [regexp {^(?:\w+\.)?(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set records $current $name $value
        }
    }
    if {![dict exists $records reference]} {
        error "no reference printed"
    }
    set result {}
    dict for {label record} $records {
        set values {}
        foreach name [dict get $names [expr {$label eq "reference" ? "reference" : "run"}]] {
            if {![dict exists $record $name]} {
                error "$label has no $name"
            }
            dict set values $name [number [dict get $record $name] "$label $name"]
        }
        dict set result $label $values
    }
    if {[dict size $result] < 3} {
        error "[expr {[dict size $result] - 1}] runs printed"
    }
    return $result
}

proc names {kind} {
    set value [expr {$kind eq "delay" ? "delay" : "q_peak"}]
    return [dict create reference [list offset_run $value q_before q_end] run [list shift offset_run $value q_before q_end]]
}

# One ngspice run in its own folder, which holds the centre file that the deck includes.
proc run_deck {deck centre} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $::scratch [file rootname [file tail $deck]]]
    file mkdir $folder
    set channel [open [file join $folder centre.inc] w]
    puts $channel ".param centre=[format %.9e $centre]"
    close $channel
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} output]
    } finally {
        cd $here
    }
    check_output $output
    if {$status} {
        error "ngspice on [file tail $deck]: [lindex [split [string trim $output] "\n"] end]"
    }
    return $output
}

# The four decks run two at a time through the bench's scheduler before the tests, so
# that they take half the time on the two cores of CI. Each deck's text is given the
# centre of its committed bracket and the absolute path of its netlist, because the
# scheduler runs it as deck.sp in a worker folder of its own.
proc deck_text {name} {
    set point [dict get $::points $name]
    set values [committed [file join $::results extracted tt_025C_1v80 [dict get $point cell] [dict get $point file]]]
    set centre [expr {([dict get $values constraint] + [dict get $values bracket_low]) / 2.0}]
    set text [::twindle::read_text [file join $::decks [dict get $point deck]] "sweep deck"]
    set netlist [file join $::root build extracted [dict get $point cell].spice]
    foreach {old new} [list ".include centre.inc" ".param centre=[format %.9e $centre]" \
            ".include ../../../build/extracted/[dict get $point cell].spice" ".include $netlist"] {
        if {[string first $old $text] < 0} {
            error "[dict get $point deck] has no line '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

proc deck_output {name} {
    global outputs
    if {![info exists outputs]} {
        if {[auto_execok ngspice] eq ""} {
            error "ngspice not found"
        }
        set jobs {}
        foreach deck [dict keys $::points] {
            if {[catch {deck_text $deck} text]} {
                set outputs($deck) [list 1 $text]
                continue
            }
            lappend jobs [dict create id $deck cost 1 deck $text finish [list apply {{deck output status} {
                set ::outputs($deck) [list 0 [list $output $status]]
            }} $deck]]
        }
        foreach item [::twindle::char::schedule::run $jobs 2 [file join $::scratch run]] {
            set outputs([lindex $item 0]) [list 1 [lindex $item 1]]
        }
    }
    if {![info exists outputs($name)]} {
        error "no ngspice output of $name"
    }
    lassign $outputs($name) failed result
    if {$failed} {
        error $result
    }
    lassign $result output status
    check_output $output
    if {$status} {
        error "ngspice on $name: [lindex [split [string trim $output] "\n"] end]"
    }
    return $output
}

# SWEEP OF ONE POINT
# The runs in order from the pass side, their step, the limit and the crossing. Every
# run must start from the old level of Q, and every run on the pass side of the limit
# must end at the new level, as the bench's verdict asks.
proc judge {point records} {
    set kind [dict get $point kind]
    set value [expr {$kind eq "delay" ? "delay" : "q_peak"}]
    set reference [dict get $records reference]
    set oldQ [dict get $point old_q]
    set finalQ [dict get $point final_q]
    if {![at_level [dict get $reference q_before] $oldQ] || ![at_level [dict get $reference q_end] $finalQ]} {
        error "reference: Q from [dict get $reference q_before] to [dict get $reference q_end] V, not $oldQ to $finalQ"
    }
    if {$kind eq "delay"} {
        if {!([dict get $reference delay] > 0)} {
            error "reference delay [dict get $reference delay] s is not positive"
        }
        set limit [expr {(1.0 + $::twindle::char::constraint::pushout) * [dict get $reference delay]}]
    } else {
        set limit [expr {$::twindle::char::constraint::glitch * $::vdd}]
        if {!([dict get $reference q_peak] < $limit)} {
            error "reference: Q reaches [dict get $reference q_peak] V"
        }
    }

    set runs [lsort -real -decreasing -index 0 [lmap {label run} [dict remove $records reference] {
        if {abs([dict get $run offset_run] - [dict get $run shift]) > 1e-5 * abs([dict get $run shift]) + 1e-16} {
            error "$label: offset [ps [dict get $run offset_run]] ps in the waveforms, [ps [dict get $run shift]] ps asked for"
        }
        if {![at_level [dict get $run q_before] $oldQ]} {
            error "$label: Q starts at [dict get $run q_before] V"
        }
        list [dict get $run offset_run] [dict get $run $value] [dict get $run q_end] [dict get $run shift]
    }]]
    set step [expr {[lindex $runs 0 3] - [lindex $runs 1 3]}]
    for {set index 1} {$index < [llength $runs]} {incr index} {
        set gap [expr {[lindex $runs $index-1 3] - [lindex $runs $index 3]}]
        if {abs($gap - $step) > 1e-6 * $step} {
            error "uneven sweep, [ps $gap] ps after [ps $step] ps"
        }
    }
    foreach run $runs {
        lassign $run offset figure end
        if {$figure <= $limit && ![at_level $end $finalQ]} {
            error "run at [ps $offset] ps passes at [format %.6g $figure] but Q ends at $end V"
        }
    }
    set offsets [lmap run $runs {lindex $run 0}]
    return [dict create step $step limit $limit reference $reference first [lindex $offsets 0] last [lindex $offsets end] \
        crossing [crossing $offsets [lmap run $runs {lindex $run 1}] $limit]]
}

# The committed point, the deck run around the middle of its bracket and the crossing.
# The result or the error is kept after the first call, so that a failed deck runs once.
proc sweep {name} {
    global sweeps
    if {![info exists sweeps($name)]} {
        set sweeps($name) [list [catch {Sweep $name} result] $result]
    }
    lassign $sweeps($name) status result
    if {$status} {
        error $result
    }
    return $result
}

proc Sweep {name} {
    set point [dict get $::points $name]
    set values [committed [file join $::results extracted tt_025C_1v80 [dict get $point cell] [dict get $point file]]]
    set output [deck_output $name]
    set result [dict merge $values [judge $point [records $output [names [dict get $point kind]]]]]
    puts "$name: committed [ps [dict get $result constraint]] ps, bracket [ps [dict get $result bracket_low]]\
        to [ps [dict get $result constraint]] ps, sweep crossing [ps [dict get $result crossing]] ps\
        in steps of [ps [dict get $result step]] ps"
    return $result
}

# CROSSING FINDER
proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected) + 1e-21}
}

test sweep-1.1 {a delay just past the limit is crossed between the last two offsets} -body {
    near [crossing {3e-12 2e-12 1e-12} {1.0 1.05 1.1001} 1.1] [expr {2e-12 - 0.05 / 0.0501 * 1e-12}]
} -result 1

test sweep-1.2 {a delay just short of the limit does not straddle it} -body {
    crossing {3e-12 2e-12 1e-12} {1.0 1.05 1.0999} 1.1
} -returnCodes error -result {the sweep from 3e-12 to 1e-12 s does not cross 1.1}

test sweep-1.3 {a value exactly at the limit is on the pass side} -body {
    near [crossing {3e-12 2e-12 1e-12} {1.1 1.1 1.3} 1.1] 2e-12
} -result 1

test sweep-1.4 {a rising sweep and a falling one cross at the same point} -body {
    list [near [crossing {4e-12 3e-12 2e-12} {1.0 1.2 1.4} 1.1] 3.5e-12] \
        [near [crossing {2e-12 3e-12 4e-12} {1.4 1.2 1.0} 1.1] 3.5e-12]
} -result {1 1}

test sweep-1.5 {of two crossings the first in sweep order is taken, in both orders} -body {
    list [near [crossing {5e-12 4e-12 3e-12 2e-12} {1.0 1.3 1.0 1.3} 1.1] [expr {5e-12 - 1e-12 / 3.0}]] \
        [near [crossing {2e-12 3e-12 4e-12 5e-12} {1.3 1.0 1.3 1.0} 1.1] [expr {2e-12 + 2e-12 / 3.0}]]
} -result {1 1}

test sweep-1.6 {a garbled value fails} -body {
    crossing {3e-12 2e-12 1e-12} {1.0 1.05x 1.2} 1.1
} -returnCodes error -result {value '1.05x' is not a number}

test sweep-1.7 {a value that is not finite fails} -body {
    crossing {3e-12 2e-12 1e-12} {1.0 NaN 1.2} 1.1
} -returnCodes error -result {value 'NaN' is not a number}

test sweep-1.8 {offsets and values of unequal length fail} -body {
    crossing {3e-12 2e-12} {1.0 1.05 1.2} 1.1
} -returnCodes error -result {2 offsets for 3 values}

test sweep-1.9 {a single offset fails} -body {
    crossing {3e-12} {1.2} 1.1
} -returnCodes error -result {a sweep of 1 offsets}

# TOLERANCE
foreach {number crossing expected} {
    1 66.9749e-12 0
    2 66.9751e-12 1
    3 67.1999e-12 1
    4 67.2001e-12 0
} {
    test sweep-2.$number "a crossing at [ps $crossing] ps against 67.0 to 67.175 ps widened by 0.025 ps" -body {
        expr {[within $crossing 67.0e-12 67.175e-12 0.025e-12] eq "ok"}
    } -result $expected
}

foreach {number value level expected} {1 1.7641 1 1 2 1.7639 1 0 3 0.0359 0 1 4 0.0361 0 0} {
    test sweep-2.[expr {$number + 4}] "Q at $value V against level $level" -body {
        at_level $value $level
    } -result $expected
}

# OUTPUT PARSER
proc Lines {} {
    set lines [list "sweep reference" "offset_run = 4.0e-10" "delay = 3.3e-10" "q_before = 1e-6" "q_end = 1.7999"]
    foreach index {0 1} shift {1e-12 0.9e-12} {
        lappend lines "sweep run $index" "delay               =  3.6e-10 targ=  2.3e-09 trig=  1.9e-09" \
            "const.shift = $shift" "tran1.offset_run = $shift" "tran1.delay = 3.6${index}e-10" "tran1.q_before = 1e-6" \
            "tran1.q_end = 1.7999"
    }
    return $lines
}

test sweep-3.1 {records of the reference and two runs, the print after a meas winning} -body {
    set records [records [join [Lines] "\n"] [names delay]]
    list [dict keys $records] [dict get $records run0 delay] [dict get $records run1 delay] [dict get $records run1 shift]
} -result {{reference run0 run1} 3.6e-10 3.61e-10 9e-13}

test sweep-3.2 {a run without its delay fails} -body {
    records [join [lreplace [lreplace [Lines] end-2 end-2] end-4 end-4] "\n"] [names delay]
} -returnCodes error -result {run1 has no delay}

test sweep-3.3 {a garbled figure fails} -body {
    records [join [lreplace [Lines] 10 10 "tran1.q_before = 1e-6z"] "\n"] [names delay]
} -returnCodes error -result {run0 q_before '1e-6z' is not a number}

test sweep-3.4 {a reference alone fails} -body {
    records [join [lrange [Lines] 0 4] "\n"] [names delay]
} -returnCodes error -result {0 runs printed}

test sweep-3.5 {a meas that failed stops the sweep} -body {
    check_output "tran1.delay = 3.6e-10\n meas tran delay trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1 failed!"
} -returnCodes error -result {ngspice: meas tran delay trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 rise=1 failed!}

test sweep-3.6 {an include that is not found stops the sweep} -body {
    check_output "Error: Could not find include file centre.inc"
} -returnCodes error -result {ngspice: Error: Could not find include file centre.inc}

# JUDGE
# A setup sweep from Q = 0 to 1 whose delays pass 1.1 times the 300 ps reference between
# its second and third offsets.
proc Records {args} {
    set records [dict create reference {offset_run 4e-10 delay 3e-10 q_before 1e-6 q_end 1.7999}]
    foreach index {0 1 2 3} shift {68e-12 67.9e-12 67.8e-12 67.7e-12} delay {3.28e-10 3.29e-10 3.31e-10 3.32e-10} {
        dict set records run$index [dict create shift $shift offset_run $shift delay $delay q_before 1e-6 q_end 1.7999]
    }
    foreach {key value} $args {
        dict set records {*}$key $value
    }
    return $records
}

set setupPoint [dict get $points setup]

test sweep-4.1 {a setup sweep crosses 330 ps halfway between its second and third offsets} -body {
    set result [judge $setupPoint [Records]]
    list [near [dict get $result crossing] 67.85e-12] [near [dict get $result step] 0.1e-12] [near [dict get $result limit] 3.3e-10]
} -result {1 1 1}

test sweep-4.2 {runs printed out of offset order are sorted from the pass side} -body {
    set records [Records run0 [dict get [Records] run3] run3 [dict get [Records] run0]]
    near [dict get [judge $setupPoint $records] crossing] 67.85e-12
} -result 1

test sweep-4.3 {a reference that does not reach the new level fails} -body {
    judge $setupPoint [Records {reference q_end} 1.7639]
} -returnCodes error -result {reference: Q from 1e-6 to 1.7639 V, not 0 to 1}

test sweep-4.4 {a run on the pass side that does not end at the new level fails} -body {
    judge $setupPoint [Records {run1 q_end} 1.7639]
} -returnCodes error -result {run at 67.9000 ps passes at 3.29e-10 but Q ends at 1.7639 V}

test sweep-4.5 {a run on the fail side may end short of the new level} -body {
    near [dict get [judge $setupPoint [Records {run2 q_end} 1.7639]] crossing] 67.85e-12
} -result 1

test sweep-4.6 {a run that starts away from the old level fails} -body {
    judge $setupPoint [Records {run2 q_before} 0.0361]
} -returnCodes error -result {run2: Q starts at 0.0361 V}

test sweep-4.7 {an offset in the waveforms other than the one asked for fails} -body {
    judge $setupPoint [Records {run2 offset_run} 67.801e-12]
} -returnCodes error -result {run2: offset 67.8010 ps in the waveforms, 67.8000 ps asked for}

test sweep-4.8 {an uneven sweep fails} -body {
    judge $setupPoint [Records {run3 shift} 67.6e-12 {run3 offset_run} 67.6e-12]
} -returnCodes error -result {uneven sweep, 0.2000 ps after 0.1000 ps}

test sweep-4.9 {a removal reference whose Q passes the glitch limit fails} -body {
    set records [dict create reference {offset_run 5e-10 q_peak 0.18 q_before 1e-6 q_end 1e-6}]
    foreach index {0 1} shift {213e-12 212e-12} peak {0.005 1.8} {
        dict set records run$index [dict create shift $shift offset_run $shift q_peak $peak q_before 1e-6 q_end 1e-6]
    }
    list [near [dict get [judge [dict get $points removal] [dict set records reference q_peak 0.1799]] crossing] \
        [expr {213e-12 - 0.175 / 1.795 * 1e-12}]] [catch {judge [dict get $points removal] [dict set records reference q_peak 0.1801]} message] $message
} -result {1 1 {reference: Q reaches 0.1801 V}}

# COMMITTED READER
proc Committed {columns row} {
    set path [file join $::scratch committed [incr ::committedCount].tsv]
    ::twindle::char::rows::write $path $columns [list $row]
    return $path
}

test sweep-5.1 {the first row gives the constraint and the low end of its bracket} -body {
    set path [Committed {related_transition constrained_transition constraint bracket_low} \
        {related_transition 1e-11 constrained_transition 1e-11 constraint 6.72e-11 bracket_low 6.7e-11}]
    committed $path
} -result {related_transition 1e-11 constrained_transition 1e-11 constraint 6.72e-11 bracket_low 6.7e-11}

test sweep-5.2 {a missing file fails} -body {
    committed [file join $scratch committed none.tsv]
} -returnCodes error -match glob -result {*none.tsv: no committed result}

test sweep-5.3 {a file without bracket_low fails} -body {
    committed [Committed {related_transition constrained_transition constraint} \
        {related_transition 1e-11 constrained_transition 1e-11 constraint 6.72e-11}]
} -returnCodes error -match glob -result {*: no column bracket_low}

test sweep-5.4 {a first row at another transition fails} -body {
    committed [Committed {related_transition constrained_transition constraint bracket_low} \
        {related_transition 1e-11 constrained_transition 5e-10 constraint 6.72e-11 bracket_low 6.7e-11}]
} -returnCodes error -match glob -result {*: first row at a constrained_transition of 5e-10 s, not 1e-11 s}

test sweep-5.5 {a garbled constraint fails} -body {
    committed [Committed {related_transition constrained_transition constraint bracket_low} \
        {related_transition 1e-11 constrained_transition 1e-11 constraint 6.72e-11x bracket_low 6.7e-11}]
} -returnCodes error -match glob -result {*: constraint '6.72e-11x' is not a number}

# SWEEPS IN NGSPICE
test sweep-6.0 {a centre outside the timeline of a deck stops ngspice with an error} -body {
    run_deck [file join $decks setup_dfxtp_1_tt.sp] 5e-10
} -returnCodes error -result {ngspice: Error: centre 5E-10 s lies outside -350 to 350 ps}

set number 0
foreach name {setup hold recovery removal} {
    incr number
    test sweep-6.$number.1 "$name: the sweep's step is no coarser than a quarter of the resolution" -body {
        set sweep [sweep $name]
        set resolution [::twindle::char::constraint::resolution [dict get $sweep constraint]]
        expr {[dict get $sweep step] <= $resolution / 4.0 * 1.000001 ? "ok" : "step [ps [dict get $sweep step]] ps, resolution [ps $resolution] ps"}
    } -result ok

    test sweep-6.$number.2 "$name: the sweep covers the committed bracket widened by its step" -body {
        set sweep [sweep $name]
        set step [dict get $sweep step]
        expr {[dict get $sweep first] >= [dict get $sweep constraint] + $step && [dict get $sweep last] <= [dict get $sweep bracket_low] - $step
            ? "ok" : "sweep [ps [dict get $sweep first]] to [ps [dict get $sweep last]] ps"}
    } -result ok

    test sweep-6.$number.3 "$name: the crossing lies within the committed bracket widened by the step" -body {
        set sweep [sweep $name]
        within [dict get $sweep crossing] [dict get $sweep bracket_low] [dict get $sweep constraint] [dict get $sweep step]
    } -result ok
}

file delete -force $scratch
set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures > 0} {
    exit 1
}
