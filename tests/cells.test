package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char load.tcl]
namespace path ::twindle::char

set cases [file join $root tests cases cells]
set script [file join $root char accuracy.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-cells-[pid]]
file delete -force $scratch
file mkdir [file join $scratch extracted]

set sdfxtp sky130_fd_sc_hd__sdfxtp_1
set dlxtp sky130_fd_sc_hd__dlxtp_1
set dlclkp sky130_fd_sc_hd__dlclkp_1
set dfrtp sky130_fd_sc_hd__dfrtp_4
foreach cell [list $sdfxtp $dlxtp $dlclkp $dfrtp] {
    file copy [file join $root build extracted $cell.spice] [file join $scratch extracted]
}
set tt [corner::load tt_025C_1v80]
set decks {}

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

# The rows of a stamped file without its stamp line, and rows text under a stamp that matches it.
proc body {path} {
    set text [read_text $path]
    return [string range $text [string first "\n" $text]+1 end]
}

proc stamped {path text} {
    write_text $path "[rows::stamp_line [list rows [rows::digest $text]]]\n$text"
}

# DECK READERS
# Input sources of a deck by pin: clock, data, input and clear for the four stimulus
# shapes, 0 or 1 for a held level, the source text for anything else.
proc stimulus {deck} {
    set result {}
    regsub -all {\n\+} $deck { } deck
    foreach {all pin value} [regexp -all -inline -line {^V(\S+) \S+ 0 (.*)$} $deck] {
        if {[string tolower $pin] in {pwr gnd}} {
            continue
        }
        if {[dict exists $result $pin]} {
            error "$pin has two sources"
        }
        switch -glob -- $value {
            0          {set kind 0}
            "{vdd}"    {set kind 1}
            *{data0}*  {set kind data}
            *{fall0}*  {set kind clock}
            *{rise0}*  {set kind input}
            *{clear0}* {set kind clear}
            default    {set kind $value}
        }
        dict set result $pin $kind
    }
    return [lsort -stride 2 $result]
}

proc source_text {deck pin} {
    regsub -all {\n\+} $deck { } deck
    regexp -line "^V$pin \\S+ 0 (.*)\$" $deck -> text
    return $text
}

# The alterparam values of every run in a deck, with the run's prefix.
proc runs {deck} {
    set result {}
    set values {}
    foreach line [split $deck "\n"] {
        if {[regexp {^\* ([ph]\d+):} $line -> prefix]} {
            set values [dict create prefix $prefix]
        } elseif {[regexp {^alterparam (\w+)=(\S+)$} $line -> name value]} {
            dict set values $name $value
        } elseif {$line eq "reset"} {
            lappend result $values
        }
    }
    return $result
}

proc parameter {deck name} {
    regexp -line "^\\.param .*\\m$name=(\\S+)" $deck -> value
    return $value
}

# Every deck of one arc and state, one chunk per input transition, kept for the
# next test that asks.
proc decks {cell arcName stateName} {
    if {[dict exists $::decks $cell $arcName $stateName]} {
        return [dict get $::decks $cell $arcName $stateName]
    }
    set arc [dict get [cells::load $cell] arcs $arcName]
    set slews [corner::transition_index $::tt $cell [dict get $arc pin] [dict get $arc related]]
    set result {}
    for {set index 0} {$index < [llength $slews]} {incr index} {
        set chunk [plan::register $cell $::tt extracted $arcName $stateName $index $::scratch]
        lappend result [decks::register $chunk $::tt $::scratch]
    }
    dict set ::decks $cell $arcName $stateName $result
    return $result
}

# SIDE STATES
set register {deck clk_to_q pin Q related CLK data D}

test side-1.1 {a state's own data pin overrides the arc's} -body {
    cells::side_state [dict merge $register {states {scan {data SCD hold {SCE 1 D 0}}}}] scan
} -result {hold {SCE 1 D 0} data SCD}

test side-1.2 {a state without a data pin takes the arc's} -body {
    cells::side_state [dict merge $register {states {functional {hold {SCE 0}}}}] functional
} -result {hold {SCE 0} data D}

test side-1.3 {a follow arc needs no data pin} -body {
    cells::side_state {deck follow pin GCLK related CLK states {latched {hold {GATE 1}}}} latched
} -result {hold {GATE 1} data {}}

foreach {number level} {1 2 2 -1 3 high 4 1.0 5 {}} {
    test side-2.$number "a hold level of '$level' fails" -body {
        cells::side_state [dict merge $register [list states [list scan [list hold [list SCE $level]]]]] scan
    } -returnCodes error -result "side state 'scan' holds SCE at '$level', not 0 or 1"
}

test side-3.1 {holding the arc's data pin fails} -body {
    cells::side_state [dict merge $register {states {functional {hold {D 1}}}}] functional
} -returnCodes error -result {side state 'functional' holds D, which the stimulus drives}

test side-3.2 {holding the state's own data pin fails} -body {
    cells::side_state [dict merge $register {states {scan {data SCD hold {SCE 1 SCD 0}}}}] scan
} -returnCodes error -result {side state 'scan' holds SCD, which the stimulus drives}

test side-3.3 {holding the related pin fails} -body {
    cells::side_state [dict merge $register {states {stopped {hold {CLK 0}}}}] stopped
} -returnCodes error -result {side state 'stopped' holds CLK, which the stimulus drives}

test side-3.4 {holding the related pin of a follow arc fails} -body {
    cells::side_state {deck follow pin Q related D states {open {hold {GATE 1 D 1}}}} open
} -returnCodes error -result {side state 'open' holds D, which the stimulus drives}

test side-3.5 {a clk_to_q arc with no data pin fails} -body {
    cells::side_state {deck clk_to_q pin Q related CLK states {scan {hold {SCE 1}}}} scan
} -returnCodes error -result {side state 'scan' has no data pin}

test side-3.6 {an unknown state fails} -body {
    cells::side_state [dict merge $register {states {functional {hold {}}}}] nokit
} -returnCodes error -result {no side state 'nokit'}

# Held and data pins of every shipped description must be inputs of the cell.
foreach path [lsort [glob -directory [file join $root char cells] *.tcl]] {
    set cell [file rootname [file tail $path]]
    test side-4.[string map {sky130_fd_sc_hd__ {}} $cell] "every side state of $cell is accepted" -body {
        set description [cells::load $cell]
        set inputs [lmap {pin attributes} [dict get $description pins] {
            expr {[dict get $attributes direction] eq "input" ? $pin : [continue]}
        }]
        set problems {}
        dict for {arcName arc} [dict get $description arcs] {
            dict for {stateName body} [dict get $arc states] {
                set state [cells::side_state $arc $stateName]
                foreach pin [list {*}[dict keys [dict get $state hold]] {*}[dict get $state data]] {
                    if {$pin ni $inputs} {
                        lappend problems "$arcName $stateName $pin"
                    }
                }
            }
        }
        set problems
    } -result {}
}

# SIDE-STATE CHOICE
foreach {number stateName expected} {
    1 d_scd_low  {CLK clock D data SCD 0 SCE 0}
    2 d_scd_high {CLK clock D data SCD 1 SCE 0}
    3 scd_d_low  {CLK clock D 0 SCD data SCE 1}
    4 scd_d_high {CLK clock D 1 SCD data SCE 1}
} {
    test choice-1.$number "the $stateName deck of sdfxtp_1 clocks its own data pin" -body {
        set chunk [plan::register $sdfxtp $tt extracted CLK_Q $stateName 0 $scratch]
        set deck [decks::register $chunk $tt $scratch]
        list [stimulus $deck] [string match "* CLK to Q, $stateName, *" [lindex [split $deck "\n"] 0]]
    } -result [list $expected 1]
}

proc side {state slew load rise fall} {
    dict create arc CLK_Q state $state slew $slew load $load cell_rise $rise cell_fall $fall
}

# At the first point d_scd_low is slower on the rise and scd_d_high on the fall,
# at the second the other way round.
set sides [list \
    [side d_scd_low  1e-10 2e-15 4.2e-10 3.1e-10] \
    [side scd_d_high 1e-10 2e-15 4.0e-10 3.3e-10] \
    [side d_scd_low  5e-10 9e-15 6.1e-10 5.6e-10] \
    [side scd_d_high 5e-10 9e-15 6.4e-10 5.2e-10]]

foreach {number order} {1 listed 2 reversed} {
    test choice-2.$number "the slower state wins each value, rows $order" -body {
        set rows [expr {$order eq "listed" ? $sides : [lreverse $sides]}]
        set entries [lsort -real -index 1 [method::slowest $rows {cell_rise cell_fall}]]
        lmap entry $entries {
            dict map {name value} $entry {
                expr {[string match *_state $name] ? $value : [format %.3g $value]}
            }
        }
    } -result {{slew 1e-10 load 2e-15 cell_rise 4.2e-10 cell_rise_state d_scd_low cell_fall 3.3e-10 cell_fall_state scd_d_high} {slew 5e-10 load 9e-15 cell_rise 6.4e-10 cell_rise_state scd_d_high cell_fall 5.6e-10 cell_fall_state d_scd_low}}
}

# LATCH STIMULUS
test latch-1.1 {D_Q holds GATE at VDD and moves only D, at every input transition} -body {
    lsort -unique [lmap deck [decks $dlxtp D_Q gate_open] {stimulus $deck}]
} -result {{D input GATE 1}}

# The fall must be timed from D falling at fall1 and the rise from D rising at rise2.
test latch-1.2 {D_Q times its fall from D falling and its rise from D rising} -body {
    set shapes {}
    set misplaced {}
    foreach deck [decks $dlxtp D_Q gate_open] {
        set times {}
        foreach run [runs $deck] {
            dict set times [dict get $run prefix] [list fall [dict get $run fall1] rise [dict get $run rise2]]
        }
        foreach {all prefix name input threshold edge td output} [regexp -all -inline -line \
                {^meas tran ([ph]\d+)_cell_(fall|rise) trig v\((\w+)\) val=(\S+) (fall|rise)=1 td=(\S+) targ v\((\w+)\) val=\S+ (?:fall|rise)=1} $deck] {
            lappend shapes [list $name $input $threshold $edge $output]
            if {$td != [dict get $times $prefix $name]} {
                lappend misplaced "$prefix $name td=$td"
            }
        }
    }
    list [lsort -unique $shapes] $misplaced
} -result {{{fall d 0.9 fall q} {rise d 0.9 rise q}} {}}

test latch-2.1 {GATE_Q toggles GATE as the clock and D as the data} -body {
    lsort -unique [lmap deck [decks $dlxtp GATE_Q data_opposite] {stimulus $deck}]
} -result {{D data GATE clock}}

test latch-2.2 {GATE_Q changes D only while GATE is low, at every point} -body {
    set checked 0
    set problems {}
    set shapes {}
    foreach deck [decks $dlxtp GATE_Q data_opposite] {
        lappend shapes [source_text $deck D]
        set dataRamp [parameter $deck data_ramp]
        foreach run [runs $deck] {
            incr checked
            dict with run {
                foreach {edge start} [list data0 $data0 data1 $data1] \
                        {low end} [list $fall0 [expr {$fall0 + $ramp}] $fall1 [expr {$fall1 + $ramp}]] \
                        high [list $rise1 $rise2] {
                    if {!($start > $end && $start + $dataRamp < $high)} {
                        lappend problems "$prefix $edge from $start to [expr {$start + $dataRamp}], GATE low from $end to $high"
                    }
                }
            }
        }
    }
    set expected [expr {[llength [decks $dlxtp GATE_Q data_opposite]] * ([llength [::twindle::char::grid::loads]] + 1)}]
    list [expr {$checked == $expected}] [lsort -unique $shapes] $problems
} -result {1 {{pwl(0 {vdd} {data0} {vdd} {data0+data_ramp} 0 {data1} 0 {data1+data_ramp} {vdd})}} {}}

# CLOCK-GATE STIMULUS
test gate-1.1 {CLK_GCLK holds GATE at VDD and moves only CLK} -body {
    lsort -unique [lmap deck [decks $dlclkp CLK_GCLK gate_latched_high] {stimulus $deck}]
} -result {{CLK input GATE 1}}

# The operating point at time zero sees CLK low and GATE high, so the latch is
# transparent and holds a one before the first rising edge.
test gate-1.2 {CLK starts low and no initial condition is forced} -body {
    set starts {}
    set late {}
    set forced 0
    foreach deck [decks $dlclkp CLK_GCLK gate_latched_high] {
        lappend starts [string match "pwl(0 0 {rise0} 0 *" [source_text $deck CLK]]
        foreach run [runs $deck] {
            if {!([dict get $run rise0] > 0)} {
                lappend late [dict get $run prefix]
            }
        }
        incr forced [regexp -all -line -nocase {^tran .*\muic\M} $deck]
    }
    list [lsort -unique $starts] $late $forced
} -result {1 {} 0}

# FOLLOW TIMELINE
# Windows are half open, as check_window reads them, so fall_close may equal rise_open.
foreach {number ramp delay transition} {
    1 1.666667e-11 8.0e-11 3.0e-11
    2 2.5e-9       2.0e-9  2.4e-9
    3 2.5e-9       1.0e-12 1.0e-12
    4 1.0e-12      1.5e-9  3.0e-9
} {
    test follow-1.$number "timeline of ramp $ramp, delay $delay, transition $transition" -body {
        set timeline [method::follow_timeline $ramp $delay $transition]
        set need [expr {$ramp / 2.0 + $delay + 2.3 * $transition}]
        dict with timeline {
            list [expr {0 < $rise0 && $rise0 < $fall1 && $fall1 < $rise2 && $rise2 < $stop}] \
                [expr {$fall_open < $fall_close && $fall_close <= $rise_open && $rise_open < $rise_close}] \
                [expr {$fall_open >= $rise0 + $need && $fall_open <= $fall1 && $fall_close >= $fall1 + $need}] \
                [expr {$rise_open <= $rise2 && $rise_close >= $rise2 + $need && $rise_close <= $stop}]
        }
    } -result {1 1 1 1}
}

# ACCURACY ON UNSEEN POINTS
# The written table of sdfxtp_1 is a plane, so the lookup is exact. At every point
# and value one state matches the table and the other three are 20 % faster.
proc accuracy {build args} {
    set out [file join $::scratch stdout]
    set err [file join $::scratch stderr]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script unseen -view extracted -corner tt_025C_1v80 \
            -cells $::sdfxtp -report [file join $build unseen.txt] -build $build {*}$args >$out 2>$err} problem options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $problem
        }
        set status [lindex $code 2]
    }
    set report [file join $build unseen.txt]
    return [dict create status $status stderr [string trim [read_text $err]] \
        report [expr {[file exists $report] ? [read_text $report] : ""}]]
}

# A build with the written library and a table of unseen points: a case file as it
# stands, or rows text under a new stamp.
proc unseen_build {name {case ""} {table ""}} {
    set build [file join $::scratch $name]
    file mkdir [file join $build lib extracted tt_025C_1v80] [file join $build char extracted tt_025C_1v80]
    file copy -force [file join $::cases sdfxtp_1.lib] [file join $build lib extracted tt_025C_1v80 $::sdfxtp.lib]
    set path [file join $build char extracted tt_025C_1v80 $::sdfxtp.unseen.tsv]
    if {$case ne ""} {
        file copy -force [file join $::cases $case] $path
    } else {
        stamped $path $table
    }
    return $build
}

proc verdicts {report} {
    set result {}
    foreach {all kind word} [regexp -all -inline -line {^unseen \S+ \S+ CLK_Q (\w+) +slew .* (pass|MISS)$} $report] {
        dict incr result "$kind $word"
    }
    return [lsort -stride 2 $result]
}

test unseen-1.1 {the faster states cause no miss} -body {
    set run [accuracy [unseen_build slowest slowest.unseen.tsv] -gate 1]
    list [dict get $run status] [dict get $run stderr] [verdicts [dict get $run report]] \
        [regexp -line {^unseen tt_025C_1v80 sky130_fd_sc_hd__sdfxtp_1 CLK_Q worst .* pass$} [dict get $run report]]
} -result {0 {} {{cell_fall pass} 4 {cell_rise pass} 4 {fall_transition pass} 4 {rise_transition pass} 4} 1}

test unseen-1.2 {the slowest state is the one compared} -body {
    # scd_d_low is slowest for cell_fall at the third point and 10 % above the table there
    set run [accuracy [unseen_build slow_miss slow_miss.unseen.tsv] -gate 1]
    list [dict get $run status] [dict get $run stderr] [verdicts [dict get $run report]]
} -result {1 {unseen: 1 values at tt_025C_1v80 miss 5 % or 2 ps} {{cell_fall MISS} 1 {cell_fall pass} 3 {cell_rise pass} 4 {fall_transition pass} 4 {rise_transition pass} 4}}

test unseen-1.3 {a table missing one state fails and names the states it has} -body {
    set table [regsub -all -line {^CLK_Q\tscd_d_low\t.*\n} [body [file join $cases slowest.unseen.tsv]] {}]
    set run [accuracy [unseen_build three_states "" $table]]
    list [dict get $run status] [dict get $run stderr] [dict get $run report]
} -result {1 {unseen: FAILED: sky130_fd_sc_hd__sdfxtp_1 CLK_Q has points off the grid for the states 'd_scd_high d_scd_low scd_d_high', not for every state} {}}

test unseen-1.4 {a point that lacks one state fails, though every state is there elsewhere} -body {
    set lines [split [string trimright [body [file join $cases slowest.unseen.tsv]] "\n"] "\n"]
    set dropped [lsearch -regexp $lines {^CLK_Q\tscd_d_low\t}]
    set run [accuracy [unseen_build point_short "" [join [lreplace $lines $dropped $dropped] "\n"]\n]]
    list [dict get $run status] [string match "*point * has the states 'd_scd_high d_scd_low scd_d_high', not every state once" [dict get $run stderr]]
} -result {1 1}

# CLEAR ARC
# RESET_B to Q of dfrtp_4 takes its input-transition index from the shipped clear group,
# which has only falling tables.
test clear-1.1 {the index of the clear arc comes from the RESET_B to Q group} -body {
    set ss [corner::load ss_n40C_1v28]
    set groups {}
    foreach arc [::twindle::arcs $dfrtp -library [dict get $tt library]] {
        if {[dict get $arc from] eq "RESET_B" && [dict get $arc to] eq "Q"} {
            lappend groups [list [dict get $arc timing_type] [lsort [dict get $arc kinds]]]
        }
    }
    list $groups [corner::transition_index $tt $dfrtp Q RESET_B] [corner::transition_index $ss $dfrtp Q RESET_B]
} -result {{{clear {cell_fall fall_transition}}} {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5} {0.01 0.0281727 0.0793701 0.223607 0.629961 1.77477 5.0}}

test clear-1.2 {the clear arc has its own kinds and chunks} -body {
    set description [cells::load $dfrtp]
    set chunks [plan::chunks grid $dfrtp $tt extracted $scratch]
    list [cells::table_kinds [dict get $description arcs RESET_B_Q]] [cells::table_kinds [dict get $description arcs CLK_Q]] \
        [lmap chunk $chunks {expr {[dict get $chunk kind] eq "register" && [dict get $chunk arc] eq "RESET_B_Q" ?
            [file tail [dict get $chunk result]] : [continue]}}]
} -result {{cell_fall fall_transition} {cell_rise cell_fall rise_transition fall_transition} {RESET_B_Q.data_high.s0.tsv RESET_B_Q.data_high.s1.tsv RESET_B_Q.data_high.s2.tsv RESET_B_Q.data_high.s3.tsv RESET_B_Q.data_high.s4.tsv RESET_B_Q.data_high.s5.tsv RESET_B_Q.data_high.s6.tsv RESET_B_Q.data_high.unseen.tsv}}

test clear-2.1 {the clear deck clocks CLK, holds D high and moves RESET_B, at every input transition} -body {
    set titles [lmap deck [decks $dfrtp RESET_B_Q data_high] {
        regsub {input transition \S+ ns$} [lindex [split $deck "\n"] 0] {input transition X ns}
    }]
    list [lsort -unique [lmap deck [decks $dfrtp RESET_B_Q data_high] {stimulus $deck}]] [lsort -unique $titles] \
        [lsort -unique [lmap deck [decks $dfrtp RESET_B_Q data_high] {string first "\{\{" $deck}]]
} -result {{{CLK clock D 1 RESET_B clear}} {{* sky130_fd_sc_hd__dfrtp_4 RESET_B to Q, data_high, tt_025C_1v80, extracted view, input transition X ns}} -1}

test clear-2.2 {RESET_B falls twice, rises once and ramps at the index, CLK at the first index} -body {
    set deck [lindex [decks $dfrtp RESET_B_Q data_high] 3]
    list [regsub -all {\s+} [source_text $deck RESET_B] " "] [regsub -all {\s+} [source_text $deck CLK] " "] \
        [parameter $deck ramp] [parameter $deck clock_ramp]
} -result {{pwl(0 {vdd} {clear0} {vdd} {clear0+ramp} 0 {release0} 0 {release0+ramp} {vdd} {clear1} {vdd} {clear1+ramp} 0)} {pwl(0 0 {rise0} 0 {rise0+clock_ramp} {vdd} {fall0} {vdd} {fall0+clock_ramp} 0 {rise1} 0 {rise1+clock_ramp} {vdd} {fall1} {vdd} {fall1+clock_ramp} 0)} 2.041233e-10 1.666667e-11}

# Only the second fall of RESET_B is measured, Q must be high before it and low after
# the first, and no rise is measured at all.
test clear-2.3 {each run measures the second clear and the levels around it} -body {
    set shapes {}
    set misplaced {}
    foreach deck [decks $dfrtp RESET_B_Q data_high] {
        set times {}
        foreach run [runs $deck] {
            dict set times [dict get $run prefix] $run
        }
        foreach {all prefix name rest} [regexp -all -inline -line {^meas tran ([ph]\d+)_(\w+) (.*)$} $deck] {
            set run [dict get $times $prefix]
            set clear1 [dict get $run clear1]
            switch -- $name {
                q_set {set expected "find v(q) at=$clear1"}
                q_cleared {set expected "find v(q) at=[dict get $run release0]"}
                cell_fall {set expected "trig v(reset_b) val=0.9 fall=1 td=$clear1 targ v(q) val=0.9 fall=1 td=$clear1"}
                fall_transition {set expected "trig v(q) val=1.44 fall=1 td=$clear1 targ v(q) val=0.36 fall=1 td=$clear1"}
                q_low {set expected "*"}
                default {set expected ""}
            }
            lappend shapes $name
            if {![string match $expected $rest]} {
                lappend misplaced "$prefix $name $rest"
            }
        }
    }
    list [lsort -unique $shapes] $misplaced
} -result {{cell_fall fall_transition q_cleared q_low q_set} {}}

test clear-2.4 {CLK is low while RESET_B moves, and RESET_B is high while CLK rises, at every point} -body {
    set checked 0
    set problems {}
    foreach deck [decks $dfrtp RESET_B_Q data_high] {
        set clockRamp [parameter $deck clock_ramp]
        foreach run [runs $deck] {
            incr checked
            dict with run {
                set edges [list clear0 $clear0 [expr {$clear0 + $ramp}] release0 $release0 [expr {$release0 + $ramp}] \
                    clear1 $clear1 [expr {$clear1 + $ramp}]]
                set lows [list [expr {$fall0 + $clockRamp}] $rise1 [expr {$fall1 + $clockRamp}] Inf]
                foreach {edge start end} $edges {
                    set inside 0
                    foreach {low high} $lows {
                        if {$start >= $low && $end <= $high} {
                            set inside 1
                        }
                    }
                    if {!$inside} {
                        lappend problems "$prefix $edge from $start to $end"
                    }
                }
                if {!($rise1 > $release0 + $ramp && $rise0 < $clear0)} {
                    lappend problems "$prefix clock edge while RESET_B is low"
                }
            }
        }
    }
    set expected [expr {[llength [decks $dfrtp RESET_B_Q data_high]] * ([llength [::twindle::char::grid::loads]] + 1)}]
    list [expr {$checked == $expected}] $problems
} -result {1 {}}

test clear-2.5 {the fastest point runs again at half its step limit} -body {
    set result {}
    foreach deck [decks $dfrtp RESET_B_Q data_high] {
        set steps [lmap {all step} [regexp -all -inline -line {^tran (\S+) } $deck] {set step}]
        set prefixes [lmap run [runs $deck] {dict get $run prefix}]
        set fastest [lsearch -exact $steps [tcl::mathfunc::min {*}[lrange $steps 0 end-1]]]
        lappend result [expr {[lindex $prefixes end] eq "h$fastest" && abs([lindex $steps end] - [lindex $steps $fastest] / 2.0) <= 1e-6 * [lindex $steps end]}]
    }
    lsort -unique $result
} -result 1

# CLEAR TIMELINE
# Clock arc and clear arc estimates of tt at 10 ps and 1 fF, of ss at 5 ns and 223.6 fF,
# and two lopsided sets. The times are sums, so a gap is compared with its bound within
# a part in 1e9.
proc at_least {gap bound} {
    expr {$gap >= $bound * (1 - 1e-9)}
}

foreach {number ramp clockRamp delay transition clockDelay clockTransition intrinsic} {
    1 1.666667e-11 1.666667e-11 2.7e-10 5.3e-11 3.5e-10 3.0e-11 3.5e-10
    2 8.333333e-9  1.666667e-11 7.1e-9  1.06e-9 4.2e-9  1.5e-9  2.4e-9
    3 8.333333e-9  1.666667e-11 1.0e-12 1.0e-12 1.0e-12 1.0e-12 1.0e-12
    4 1.0e-12      1.0e-12      1.5e-9  3.0e-9  2.0e-9  4.0e-9  1.0e-9
} {
    test clear-3.$number "timeline of ramp $ramp, delay $delay, clock delay $clockDelay" -body {
        set timeline [method::clear_timeline $ramp $clockRamp $delay $transition $clockDelay $clockTransition $intrinsic]
        set clockNeed [expr {$clockRamp / 2.0 + $clockDelay + 2.3 * $clockTransition}]
        set clearNeed [expr {$ramp / 2.0 + $delay + 2.3 * $transition}]
        dict with timeline {
            list [expr {0 < $rise0 && $rise0 < $fall0 && $fall0 < $clear0 && $clear0 < $release0 && $release0 < $rise1
                    && $rise1 < $fall1 && $fall1 < $clear1 && $clear1 < $stop}] \
                [expr {[at_least [expr {$fall0 - $rise0}] $clockNeed] && [at_least [expr {$fall1 - $rise1}] $clockNeed]}] \
                [expr {[at_least [expr {$release0 - $clear0}] $clearNeed] && [at_least [expr {$stop - $clear1}] $clearNeed]}] \
                [expr {[at_least [expr {$clear0 - $fall0}] [expr {$clockRamp + 4 * $intrinsic}]]
                    && [at_least [expr {$clear1 - $fall1}] [expr {$clockRamp + 4 * $intrinsic}]]
                    && [at_least [expr {$rise1 - $release0}] [expr {$ramp + 4 * $intrinsic}]]}] \
                [expr {$fall_open == $clear1 && $fall_close == $stop && $cleared == $release0}] \
                [dict exists $timeline rise_open]
        }
    } -result {1 1 1 1 1 0}
}

# CLEAR RESULTS
# Index 0 of the tt corner. The canned output is the log of that chunk's deck, cut to
# its measures as the CLK to Q case is.
set clearChunk [plan::register $dfrtp $tt extracted RESET_B_Q data_high 0 $scratch]
set clearOutput [read_text [file join $root tests cases bench dfrtp_4_clear_tt_s0.out]]

proc clear_edited {name line} {
    regsub -line "^$name\\s+=.*\n" $::clearOutput [expr {$line eq "" ? "" : "$line\n"}]
}

proc clear_error {text} {
    catch {results::register $::clearChunk $::tt $text} message
    return $message
}

test clear-4.1 {values of the canned clear run, without rise values} -body {
    set rows [results::register $clearChunk $tt $clearOutput]
    set row [lindex $rows 0]
    list [llength $rows] [lsort [dict keys $row]] [dict get $row cell_fall] [dict get $row fall_transition] \
        [dict get [lindex $rows 5] cell_fall]
} -result {6 {cell_fall fall_transition load slew step} 2.785276e-10 5.669108e-11 5.559399e-10}

test clear-4.2 {a missing fall measure fails} -body {
    clear_error [clear_edited p2_cell_fall ""]
} -match glob -result {point * 8.705 fF: measure p2_cell_fall missing}

test clear-4.3 {a failed fall measure fails} -body {
    clear_error [clear_edited p3_fall_transition "Error: measure  p3_fall_transition  trig(TRIG) : out of interval\n meas tran p3_fall_transition trig v(q) val=1.44 fall=1 td=1.540706e-08 targ v(q) val=0.36 fall=1 td=1.540706e-08 failed!"]
} -match glob -result {point * 25.69 fF: measure p3_fall_transition failed}

test clear-4.4 {a garbled fall measure fails} -body {
    clear_error [clear_edited p1_cell_fall "p1_cell_fall        =  2.87680S-10 targ=  7.442559e-09 trig=  7.154878e-09"]
} -match glob -result {point * 2.951 fF: measure p1_cell_fall garbled value '2.87680S-10'}

test clear-4.5 {a fall before the second clear fails its window} -body {
    clear_error [clear_edited p0_cell_fall "p0_cell_fall        =  2.785276e-10 targ=  2.694669e-09 trig=  2.416141e-09"]
} -match glob -result {point * 1 fF: measure cell_fall: trig at 2.416e-09 s is outside its window*}

test clear-4.6 {a missing level after the first clear fails} -body {
    clear_error [clear_edited p4_q_cleared ""]
} -match glob -result {point * 75.79 fF: measure p4_q_cleared missing}

# Q must be within 36 mV of its rail, 2 % of 1.8 V.
foreach {number name value verdict} {
    1 p1_q_set     1.764500e+00 pass
    2 p1_q_set     1.763500e+00 fail
    3 p2_q_cleared 3.550000e-02 pass
    4 p2_q_cleared 3.650000e-02 fail
    5 p5_q_low     3.550000e-02 pass
    6 p5_q_low     3.650000e-02 fail
} {
    test clear-5.$number "$name at $value V must $verdict" -body {
        set code [catch {results::register $clearChunk $tt [clear_edited $name "$name = $value"]} message]
        list $code [string match "point * fF: Q * has not settled within 2.0 % of the *" $message]
    } -result [expr {$verdict eq "pass" ? {0 0} : {1 1}}]
}

# The halving rerun may move p0_cell_fall (278.5276 ps) by 0.5 % of the larger value.
foreach {number value verdict} {
    1 2.799200e-10 pass
    2 2.799400e-10 fail
    3 2.771400e-10 pass
    4 2.771300e-10 fail
} {
    test clear-6.$number "h0_cell_fall at $value s must $verdict" -body {
        set code [catch {results::register $clearChunk $tt [clear_edited h0_cell_fall "h0_cell_fall = $value targ=  7.339984e-09 trig=  7.061452e-09"]} message]
        list $code [string match "cell_fall changes from 2.7853e-10 to *" $message]
    } -result [expr {$verdict eq "pass" ? {0 0} : {1 1}}]
}

test clear-6.5 {a missing halving rerun fails} -body {
    clear_error [regsub -all -line {^h0_.*\n} $clearOutput {}]
} -result {halving rerun: measure h0_q_set missing}

test clear-7.1 {the finished chunk writes its rise columns as absent} -body {
    set chunk [dict replace $clearChunk result [file join $scratch finished RESET_B_Q.data_high.s0.tsv]]
    results::finish $chunk $tt {deck 0123} $clearOutput 0
    set rows [rows::read [dict get $chunk result]]
    list [llength $rows] [lsort -unique [lmap row $rows {list [dict get $row cell_rise] [dict get $row rise_transition]}]] \
        [dict get [lindex $rows 0] cell_fall] [dict get [lindex $rows 0] arc]
} -result {6 {{- -}} 2.785276e-10 RESET_B_Q}

# CLEAR DESCRIPTIONS
set shippedCells $::twindle::char::cells::root
set dfrtpText [read_text [cells::path $dfrtp]]

proc load_edited {name cell description} {
    set folder [file join $::scratch descriptions $name]
    write_text [file join $folder $cell.tcl] $description
    set ::twindle::char::cells::root $folder
    try {
        cells::load $cell
    } finally {
        set ::twindle::char::cells::root $::shippedCells
    }
}

foreach {number problem from to expected} {
    1 {a negative-unate clear} {timing_sense positive_unate} {timing_sense negative_unate}
      {*arc RESET_B_Q has the sense 'negative_unate', but a clear arc is positive_unate}
    2 {a clear deck of another timing_type} {timing_type clear} {timing_type rising_edge}
      {*arc RESET_B_Q has the timing_type 'rising_edge' on the deck 'clear', and only the clear deck measures a clear arc}
    3 {a clear timing_type on the clock deck} {timing_type rising_edge} {timing_type clear}
      {*arc CLK_Q has the timing_type 'clear' on the deck 'clk_to_q', and only the clear deck measures a clear arc}
    4 {D held low} {hold {D 1}} {hold {D 0}}
      {*side state 'data_high' loads 0 through next_state 'D', not the one that the clear pulls low}
    5 {D left free} {hold {D 1}} {hold {}}
      {*side state 'data_high' leaves D free}
    6 {no clock} {clock CLK} {}
      {*side state 'data_high' has no clock pin}
    7 {another clock} {clock CLK} {clock RESET_B}
      {*side state 'data_high' clocks RESET_B, but the ff is clocked on CLK}
    8 {a clear asserted high} {clear !RESET_B} {clear RESET_B}
      {*clear 'RESET_B' gives 0 1 for RESET_B at 0 and 1, not 1 0}
    9 {an ff without a clear} {clear !RESET_B clocked_on} {clocked_on}
      {*arc RESET_B_Q clears a cell whose ff has no clear, clocked_on and next_state}
    10 {a data pin} {states {data_high {hold {D 1}}}} {states {data_high {hold {D 1} data RESET_B}}}
      {*side state 'data_high' has the data pin RESET_B, which a clear deck does not drive}
    11 {the clock held} {hold {D 1}} {hold {D 1 CLK 0}}
      {*side state 'data_high' holds CLK, which the stimulus drives}
} {
    test clear-8.$number "$problem fails" -body {
        if {[string first $from $dfrtpText] < 0} {
            error "the dfrtp_4 description has no '$from'"
        }
        load_edited clear_$number $dfrtp [string map [list $from $to] $dfrtpText]
    } -returnCodes error -match glob -result $expected
}

test clear-8.12 {the same copy unedited loads} -body {
    dict get [load_edited clear_unedited $dfrtp $dfrtpText] arcs RESET_B_Q timing_type
} -result clear

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
if {$failures > 0} {
    exit 1
}
