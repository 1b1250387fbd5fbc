package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char load.tcl]
namespace path ::twindle::char

set cases [file join $root tests cases users]
set script [file join $root char accuracy.tcl]
set deck [file join $root tests cases users_dlclkp_1_ss.sp]
set build [file join $root build]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-users-[pid]]
file delete -force $scratch
file mkdir $scratch

set kinds {cell_rise cell_fall rise_transition fall_transition}
set dfxtp sky130_fd_sc_hd__dfxtp_1
set dlclkp sky130_fd_sc_hd__dlclkp_1

proc near {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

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

# PAIRS
# The kit's tt index of dlclkp_1 in ns, and the load sweep in fF.
set ttSlews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
set sweep {1 2.951 8.705 25.69 75.79 223.6}

test pairs-1.1 {three transitions by the six loads, the middle one inside the third interval} -body {
    set pairs [plan::users_pairs $ttSlews $sweep]
    set slews [lsort -unique -real [lmap {slew load} $pairs {set slew}]]
    list [expr {[llength $pairs] / 2}] $slews [near [lindex $slews 1] [expr {(0.0531329 + 0.122474) / 2}]] \
        [lmap {slew load} [lrange $pairs 0 11] {set load}] [lmap {slew load} [lrange $pairs 24 end] {set slew}]
} -result {18 {0.01 0.08780345 1.5} 1 {1 2.951 8.705 25.69 75.79 223.6} {1.5 1.5 1.5 1.5 1.5 1.5}}

test pairs-1.2 {the middle transition is the inner one of the points off the grid} -body {
    set unseen [plan::unseen_pairs $ttSlews $sweep]
    set users [plan::users_pairs $ttSlews $sweep]
    expr {[lindex $unseen 0] == [lindex $users 12]}
} -result 1

test pairs-1.3 {four index values are enough} -body {
    lsort -unique -real [lmap {slew load} [plan::users_pairs {0.1 0.2 0.4 0.8} {1 2}] {set slew}]
} -result {0.1 0.6000000000000001 0.8}

test pairs-1.4 {three index values are refused} -body {
    plan::users_pairs {0.1 0.2 0.4} $sweep
} -returnCodes error -result {an input-transition index of 3 values has no interval between its values 3 and 4}

test pairs-1.5 {two index values are refused} -body {
    plan::users_pairs {0.1 0.2} $sweep
} -returnCodes error -result {an input-transition index of 2 values has no interval between its values 3 and 4}

# CHUNKS
set tt [corner::load tt_025C_1v80]

test chunks-1.1 {one chunk of users' points per side state} -body {
    set chunks [plan::chunks users sky130_fd_sc_hd__sdfxtp_1 $tt extracted $scratch]
    list [llength $chunks] [lmap chunk $chunks {file tail [dict get $chunk result]}] \
        [lsort -unique [lmap chunk $chunks {llength [dict get $chunk points]}]] [dict get [lindex $chunks 0] title]
} -result {4 {CLK_Q.d_scd_low.users.tsv CLK_Q.d_scd_high.users.tsv CLK_Q.scd_d_low.users.tsv CLK_Q.scd_d_high.users.tsv} 18 {users' points}}

test chunks-1.2 {the first and last transitions are those of the grid chunks} -body {
    set users [dict get [lindex [plan::chunks users $dlclkp $tt extracted $scratch] 0] points]
    set first [dict get [plan::register $dlclkp $tt extracted CLK_GCLK gate_latched_high 0 $scratch] points]
    set last [dict get [plan::register $dlclkp $tt extracted CLK_GCLK gate_latched_high 6 $scratch] points]
    list [expr {[lmap point [lrange $users 0 5] {dict get $point slew}] eq [lmap point $first {dict get $point slew}]}] \
        [expr {[lmap point [lrange $users 12 end] {dict get $point slew}] eq [lmap point $last {dict get $point slew}]}] \
        [expr {[lmap point $users {dict get $point load}] eq [concat {*}[lrepeat 3 [grid::loads]]]}]
} -result {1 1 1}

test chunks-1.3 {the grid run keeps its chunks} -body {
    llength [plan::chunks grid $dlclkp $tt extracted $scratch]
} -result 9

test chunks-1.4 {unknown points fail} -body {
    plan::chunks nokit $dlclkp $tt extracted $scratch
} -returnCodes error -result {unknown points 'nokit', expected grid or users}

test chunks-1.5 {the users' run gathers its own files only} -body {
    set gathered [plan::assembled users $dlclkp tt_025C_1v80 extracted $scratch]
    list [file tail [lindex $gathered 0]] [lindex $gathered 1] [string match {*.s[0-9]*.tsv} CLK_GCLK.gate_latched_high.users.tsv]
} -result [list $dlclkp.users.tsv *.users.tsv 0]

# SMALL CASE
# Shipped tables in ns and pF up to 50 fF, written tables in ps and fF up to 100 fF,
# every corner of each table different. Two states, low and high, at 200 and 700 ps
# and 10, 35, 49.99, 50.01 and 80 fF. On cell_rise low is slower at 200 ps, where it
# comes first in the file, and high at 700 ps, where it comes second. On cell_fall it
# is the other way round.
set shippedPath [file join $cases shipped.lib]
set writtenPath [file join $cases written.lib]
set usersPath [file join $cases users.tsv]
set ss [corner::load ss_n40C_1v28 $shippedPath]
set description {arcs {CLK_Q {pin Q related CLK states {low {} high {}}}}}

proc entries {{path ""} {written ""} {arcs ""}} {
    if {$path eq ""} {
        set path $::usersPath
    }
    if {$written eq ""} {
        set written $::writtenPath
    }
    if {$arcs eq ""} {
        set arcs $::description
    }
    users::cell_entries $::ss $::dfxtp $path $written $arcs
}

proc entry {entries kind slew load} {
    foreach entry $entries {
        if {[dict get $entry kind] eq $kind && [near [dict get $entry slew] $slew] && [near [dict get $entry load] $load]} {
            return $entry
        }
    }
    error "no $kind entry at $slew s, $load F"
}

# Shipped cell_rise by hand. At 200 ps the rows 100 and 300 ps average to 0.31, 0.37
# and 0.47 ns at 10, 20 and 50 fF, and the 700 ps row is 0.40, 0.46 and 0.64 ns. Past
# 50 fF the last interval (20 to 50 fF) is extended.
set shippedRise {
    2e-10 1e-14    0.31
    2e-10 3.5e-14  0.42
    2e-10 4.999e-14 0.4699666666666667
    2e-10 5.001e-14 0.4700333333333333
    2e-10 8e-14    0.57
    7e-10 1e-14    0.40
    7e-10 3.5e-14  0.55
    7e-10 4.999e-14 0.63994
    7e-10 5.001e-14 0.64006
    7e-10 8e-14    0.82
}
# slowest cell_rise of the case file, ns
set ngspiceRise {0.30 0.44 0.45 0.50 0.60 0.41 0.50 0.62 0.66 0.80}

test compare-1.1 {shipped cell_rise by hand at every point} -body {
    set found [entries]
    lmap {slew load value} $shippedRise {
        near [dict get [entry $found cell_rise $slew $load] shipped] [expr {$value * 1e-9}]
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test compare-1.2 {signed errors of both signs, from the slowest state} -body {
    set found [entries]
    set result {}
    foreach {slew load value} $shippedRise measured $ngspiceRise {
        set entry [entry $found cell_rise $slew $load]
        lappend result [expr {[near [dict get $entry ngspice] [expr {$measured * 1e-9}]] &&
            [near [dict get $entry shipped_error] [expr {100.0 * ($value - $measured) / $measured}] 1e-6]}] \
            [expr {[dict get $entry shipped_error] > 0 ? "+" : "-"}]
    }
    set result
} -result {1 + 1 - 1 + 1 - 1 - 1 - 1 + 1 + 1 - 1 +}

test compare-1.3 {inside and beyond split just either side of the last load index} -body {
    lmap load {1e-14 3.5e-14 4.999e-14 5.001e-14 8e-14} {
        dict get [entry [entries] cell_rise 2e-10 $load] region
    }
} -result {inside inside inside beyond beyond}

test compare-1.4 {a point at the last load index is inside it, one a part in 1e6 past it is not} -body {
    list [users::region 5.000000e-14 0.05 1e-12] [users::region 5.000005e-14 0.05 1e-12] \
        [users::region 4.999995e-14 0.05 1e-12]
} -result {inside beyond inside}

test compare-1.5 {the written table in ps and fF, inside its grid and at its last load} -body {
    # 700 ps is its last row: 470 and 660 ps at 20 and 50 fF, 920 ps at 100 fF
    set found [entries]
    set heavy [entry $found cell_rise 7e-10 8e-14]
    set middle [entry $found cell_rise 7e-10 3.5e-14]
    list [near [dict get $heavy written] 816e-12] [near [dict get $heavy written_error] 2.0 1e-9] \
        [near [dict get $middle written] 565e-12] [near [dict get $middle written_error] 13.0 1e-9]
} -result {1 1 1 1}

test compare-1.6 {each kind from its own table} -body {
    # 700 ps and 80 fF, extended from the 20 to 50 fF interval (shipped) and inside 50 to 100 fF (written)
    set found [entries]
    lmap kind $kinds shipped {0.82 0.63 0.34 0.20} written {816 636 366 216} {
        set entry [entry $found $kind 7e-10 8e-14]
        expr {[near [dict get $entry shipped] [expr {$shipped * 1e-9}]] && [near [dict get $entry written] [expr {$written * 1e-12}]]}
    }
} -result {1 1 1 1}

test compare-1.7 {the slowest state wins, whether it comes first or second} -body {
    set found [entries]
    lmap {kind slew} {cell_rise 2e-10 cell_rise 7e-10 cell_fall 2e-10 cell_fall 7e-10} {
        set entry [entry $found $kind $slew 3.5e-14]
        list [dict get $entry state] [format %.4g [expr {[dict get $entry ngspice] * 1e9}]]
    }
} -result {{low 0.44} {high 0.5} {high 0.475} {low 0.525}}

test compare-1.8 {edge and table kind of every entry} -body {
    lsort -unique [lmap entry [entries] {list [dict get $entry kind] [dict get $entry edge] [dict get $entry table]}]
} -result {{cell_fall fall delay} {cell_rise rise delay} {fall_transition fall transition} {rise_transition rise transition}}

# SUMMARY
# cell_rise inside: +3.33, -4.55, +4.44, -2.44, +10.0 and +3.22 %, median the mean of
# +3.22 and +3.33. Beyond: -5.99, -5.00, -3.02 and +2.50 %, median the mean of -5.00
# and -3.02.
proc shipped_error {slew load} {
    foreach {pointSlew pointLoad value} $::shippedRise measured $::ngspiceRise {
        if {$pointSlew == $slew && $pointLoad == $load} {
            return [expr {100.0 * ($value - $measured) / $measured}]
        }
    }
}

proc rise_summary {} {
    foreach summary [users::summary [entries]] {
        if {[dict get $summary kind] eq "cell_rise"} {
            return $summary
        }
    }
}

test summary-1.1 {medians and counts inside and beyond} -body {
    set summary [rise_summary]
    list [dict get $summary inside count] [dict get $summary beyond count] \
        [near [dict get $summary inside shipped] [expr {([shipped_error 7e-10 4.999e-14] + [shipped_error 2e-10 1e-14]) / 2}]] \
        [near [dict get $summary beyond shipped] [expr {([shipped_error 2e-10 8e-14] + [shipped_error 7e-10 5.001e-14]) / 2}]]
} -result {6 4 1 1}

test summary-1.2 {light, heavy and last inside loads, and the last load index} -body {
    set summary [rise_summary]
    list [dict get $summary light] [dict get $summary heavy] [dict get $summary last_inside] \
        [near [dict get $summary last_load] 5e-14] [dict get $summary slews]
} -result {1.000000e-14 8.000000e-14 4.999000e-14 1 {2.000000e-10 7.000000e-10}}

test summary-1.3 {a report line for each transition and the two medians} -body {
    set lines [users::report_lines [users::summary [entries]]]
    list [lindex $lines 1] \
        [lsearch -inline $lines "  rise delay          700.0*"] \
        [lsearch -inline $lines "  rise delay      median beyond*"]
} -result [list "$dfxtp CLK_Q, shipped load index up to 50 fF, last load inside it 49.99 fF" \
    "  rise delay          700.0     -2.4 %    +3.2 %    +2.5 %      +0.0 %    +2.0 %" \
    "  rise delay      median beyond  4 points, shipped   -4.0 %, written   -0.1 %"]

test summary-1.4 {no load inside the shipped grid leaves its median empty} -body {
    set beyond [lmap entry [entries] {dict replace $entry region beyond}]
    set summary [lindex [users::summary $beyond] 0]
    list [dict get $summary inside count] [dict get $summary inside shipped] [dict get $summary last_inside]
} -result {0 {} {}}

test summary-1.5 {a point missing from the grid of transitions and loads fails the report} -body {
    set entries [lrange [entries] 4 end]
    users::report_lines [users::summary $entries]
} -returnCodes error -match glob -result "$dfxtp CLK_Q cell_rise has no point at 2.000000e-10 s, 1.000000e-14 F"

test table-1.1 {one row per point and kind in ps, fF and %} -body {
    set path [file join $scratch table.tsv]
    users::write_table $path [entries]
    set rows [rows::read $path]
    foreach candidate $rows {
        if {[dict get $candidate kind] eq "cell_rise" && [dict get $candidate slew_ps] == 700 && [dict get $candidate load_ff] == 80} {
            set row $candidate
        }
    }
    list [llength $rows] [dict get $row region] [dict get $row state] [dict get $row ngspice_ps] \
        [dict get $row shipped_ps] [dict get $row written_ps] [dict get $row shipped_error_pct] [dict get $row last_load_ff]
} -result {40 beyond high 8.000000e+02 8.200000e+02 8.160000e+02 2.500000e+00 5.000000e+01}

# LAST LOAD INDEX
test last-1.1 {load as the first variable} -body {
    users::last_load {variables {total_output_net_capacitance input_net_transition} index_1 {0.01 0.09} index_2 {0.1 0.2}}
} -result 0.09

test last-1.2 {a table without a load axis fails} -body {
    users::last_load {variables {input_net_transition related_pin_transition} index_1 {0.01 0.09} index_2 {0.1 0.2}}
} -returnCodes error -result {table has no total_output_net_capacitance axis}

# CLEAR ARC
# The same case taken as a clear arc, with its rise columns absent, is compared on its
# two falling kinds only, at the same values as before.
test clear-1.1 {a clear arc is compared on its falling kinds} -body {
    set lines [lmap line [split [string trimright [string range [read_text $usersPath] [string first "\n" [read_text $usersPath]]+1 end] "\n"] "\n"] {
        set fields [split $line \t]
        if {[lindex $fields 0] eq "CLK_Q"} {
            lset fields 4 -
            lset fields 6 -
        }
        join $fields \t
    }]
    set text "[join $lines "\n"]\n"
    set path [file join $scratch clear.users.tsv]
    write_text $path "[rows::stamp_line [list rows [rows::digest $text]]]\n$text"
    set clear {arcs {CLK_Q {pin Q related CLK timing_type clear states {low {} high {}}}}}
    set found [entries $path "" $clear]
    set before [entries]
    list [lsort -unique [lmap entry $found {dict get $entry kind}]] [llength $found] \
        [expr {[lmap entry $found {dict get $entry shipped_error}] eq
            [lmap entry $before {expr {[dict get $entry kind] in {cell_fall fall_transition} ? [dict get $entry shipped_error] : [continue]}}]}]
} -result {{cell_fall fall_transition} 20 1}

# BROKEN INPUTS
proc variant {name lines} {
    set text "[join $lines "\n"]\n"
    write_text [file join $::scratch $name] "[rows::stamp_line [list rows [rows::digest $text]]]\n$text"
}

proc case_lines {} {
    set text [read_text $::usersPath]
    split [string trimright [string range $text [string first "\n" $text]+1 end] "\n"] "\n"
}

test broken-1.1 {a missing users' file fails with its name} -body {
    entries [file join $scratch nothing.users.tsv]
} -returnCodes error -result "[file join $scratch nothing.users.tsv]: cannot read the result file"

test broken-1.2 {a missing written library fails with the cell and file} -body {
    entries "" [file join $scratch nothing.lib]
} -returnCodes error -result "$dfxtp has no written library at ss_n40C_1v28, [file join $scratch nothing.lib] is missing"

test broken-1.3 {a state missing from the file fails} -body {
    entries [variant no_high.tsv [lsearch -all -inline -not -regexp [case_lines] {\thigh\t}]]
} -returnCodes error -result "[file join $scratch no_high.tsv]: $dfxtp CLK_Q has users' points for the states 'low', not for every state"

test broken-1.4 {a point that lacks one state fails} -body {
    set lines [case_lines]
    entries [variant point_short.tsv [lreplace $lines 4 4]]
} -returnCodes error -match glob -result "*: $dfxtp CLK_Q point * has the states 'low', not every state once"

test broken-1.5 {a garbled value fails with its name} -body {
    set lines [case_lines]
    set line [lindex $lines 3]
    entries [variant garbled.tsv [lreplace $lines 3 3 [string map {4.400000e-10 4.4OOOOOe-10} $line]]]
} -returnCodes error -result "[file join $scratch garbled.tsv]: cell_rise '4.4OOOOOe-10' of state low is not a number"

test broken-1.6 {a cell description with an arc the file lacks fails} -body {
    entries "" "" {arcs {CLK_Q {pin Q related CLK states {low {} high {}}} D_Q {pin Q related CLK states {open {}}}}}
} -returnCodes error -result "$usersPath: $dfxtp D_Q has no users' points"

# COMMAND
proc accuracy {args} {
    set out [file join $::scratch stdout]
    set err [file join $::scratch stderr]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script users {*}$args >$out 2>$err} problem options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $problem
        }
        set status [lindex $code 2]
    }
    return [dict create status $status stderr [string trim [read_text $err]]]
}

test command-1.1 {a missing users' file fails with its name and leaves no report} -setup {
    set folder [file join $scratch no_points]
    write_text [writer::cell_path extracted tt_025C_1v80 $dlclkp $folder] "library (\"x\") {\n}\n"
    write_text [file join $folder users.txt] "an earlier report\n"
} -body {
    set run [accuracy -view extracted -corner tt_025C_1v80 -cells $dlclkp -build $folder \
        -report [file join $folder users.txt] -table [file join $folder users.tsv]]
    list [dict get $run status] [dict get $run stderr] [file exists [file join $folder users.txt]]
} -result [list 1 "users: FAILED: [file join $scratch no_points char extracted tt_025C_1v80 $dlclkp.users.tsv]: cannot read the result file" 0]

test command-1.2 {a cell with no written library fails with its name} -body {
    set folder [file join $scratch no_library]
    set run [accuracy -view extracted -corner tt_025C_1v80 -cells $dlclkp -build $folder \
        -report [file join $folder users.txt] -table [file join $folder users.tsv]]
    list [dict get $run status] [dict get $run stderr]
} -result [list 1 "users: FAILED: $dlclkp has no written library at tt_025C_1v80, [file join $scratch no_library lib extracted tt_025C_1v80 $dlclkp.lib] is missing"]

test command-1.3 {a missing -table gives the usage} -body {
    set run [accuracy -view extracted -corner tt_025C_1v80 -cells $dlclkp -report [file join $scratch users.txt]]
    list [dict get $run status] [string match "accuracy.tcl: option -table is required\nusage:*" [dict get $run stderr]]
} -result {2 1}

# REPORTED FIGURE
# dlclkp_1 CLK to GCLK at ss_n40C_1v28, 151.5 ps and 223.6 fF, from the build that
# make study-users-sample leaves. The middle transition lies half way between the
# third and fourth index values and 223.6 fF is past the shipped 91.56 fF.
set middle [expr {(0.0793701 + 0.223607) / 2 * 1e-9}]
set heavy 223.6e-15
set usersTable [file join $build char extracted ss_n40C_1v28 $dlclkp.users.tsv]
set reportTable [file join $build reports users.ss_n40C_1v28.tsv]

proc users_row {} {
    if {![file readable $::usersTable]} {
        error "$::usersTable is missing, run make study-users-sample first"
    }
    set found [lmap row [rows::read $::usersTable] {
        expr {[near [dict get $row slew] $::middle 1e-6] && [near [dict get $row load] $::heavy 1e-6] ? $row : [continue]}
    }]
    if {[llength $found] != 1} {
        error "$::usersTable has [llength $found] rows at the point, expected one"
    }
    return [lindex $found 0]
}

proc report_row {kind} {
    if {![file readable $::reportTable]} {
        error "$::reportTable is missing, run make study-users-sample first"
    }
    set found {}
    foreach row [rows::read $::reportTable] {
        if {[dict get $row cell] eq $::dlclkp && [dict get $row kind] eq $kind &&
                [near [dict get $row slew_ps] [expr {$::middle * 1e12}] 1e-6] && [near [dict get $row load_ff] 223.6 1e-6]} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "$::reportTable has [llength $found] $kind rows at the point, expected one"
    }
    return [lindex $found 0]
}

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
    # ngspice leaves a model log in its working folder
    set here [pwd]
    cd $::scratch
    set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b $::deck 2>@1} output]
    cd $here
    if {$failed} {
        error "ngspice failed: $output"
    }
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

test figure-1.1 {GCLK is set by the first edge and settles after the others} -body {
    set values [direct]
    list [expr {[dict get $values q_set] > 1.2544}] [expr {abs([dict get $values q_low]) < 0.0256}] \
        [expr {[dict get $values q_high] > 1.2544}]
} -result {1 1 1}

# At this point the rise delay is about 5 times the fall delay and the rise transition
# about 7 times the fall transition, so a swapped edge or a factor of 2 lands far
# outside 2 %.
test figure-1.2 {rise and fall are far enough apart to show a swapped edge} -body {
    set row [users_row]
    list [expr {[dict get $row cell_rise] / [dict get $row cell_fall] > 2.5}] \
        [expr {[dict get $row rise_transition] / [dict get $row fall_transition] > 2.5}]
} -result {1 1}

foreach {number kind} {3 cell_rise 4 cell_fall 5 rise_transition 6 fall_transition} {
    test figure-1.$number "$kind of the users' points within 2 % of the 1 ps deck" -body {
        set expected [dict get [users_row] $kind]
        set deviation [expr {abs([dict get [direct] $kind] - $expected) / $expected}]
        expr {$deviation <= 0.02 ? "ok" : "off by [format %.2f [expr {100 * $deviation}]] %"}
    } -result ok
}

test figure-1.7 {the report carries the users' value as its ngspice value} -body {
    lmap kind $kinds {near [dict get [report_row $kind] ngspice_ps] [expr {[dict get [users_row] $kind] * 1e12}] 1e-6}
} -result {1 1 1 1}

# The shipped table by hand, from the kit file read here. Each of the last two load
# columns is the mean of the 79.37 and 223.6 ps rows, and the line through them is
# extended to 223.6 fF.
proc shipped_by_hand {kind} {
    set library [::twindle::read_liberty [::twindle::kit_path liberty ss_n40C_1v28]]
    set table [::twindle::table $::dlclkp CLK GCLK $kind -library $library]
    if {[dict get $table variables] ne {input_net_transition total_output_net_capacitance}} {
        error "$kind of the kit is not transition by load"
    }
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    if {[lindex $slews 2] != 0.0793701 || [lindex $slews 3] != 0.223607 || [llength $loads] != 7} {
        error "$kind of the kit is not on the index this test was written for"
    }
    set values [dict get $table values]
    set below [expr {([lindex $values 2 5] + [lindex $values 3 5]) / 2.0}]
    set last [expr {([lindex $values 2 6] + [lindex $values 3 6]) / 2.0}]
    set fraction [expr {(0.2236 - [lindex $loads 5]) / ([lindex $loads 6] - [lindex $loads 5])}]
    return [expr {($below + $fraction * ($last - $below)) * 1e3}]
}

foreach {number kind} {8 cell_rise 9 cell_fall 10 rise_transition 11 fall_transition} {
    test figure-1.$number "$kind of the shipped table by hand, and its signed error" -body {
        set row [report_row $kind]
        set shipped [shipped_by_hand $kind]
        set error [expr {100.0 * ($shipped - [dict get $row ngspice_ps]) / [dict get $row ngspice_ps]}]
        list [near [dict get $row shipped_ps] $shipped 1e-6] [expr {abs([dict get $row shipped_error_pct] - $error) < 1e-4}] \
            [dict get $row region]
    } -result {1 1 beyond}
}

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
if {$failures > 0} {
    exit 1
}
