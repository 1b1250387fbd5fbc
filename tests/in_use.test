package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow sta prologue.tcl]

set cases [file join $root tests cases in_use]
set script [file join $root flow sta combinational_in_use.tcl]
set written [file join $root build lib twindle__tt_025C_1v80.lib]
set comb [file join $cases twindle_comb__tt_025C_1v80.lib]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-in-use-[pid]]
file delete -force $scratch
file mkdir $scratch

# A missing sta is a failure of in_use-2.0, and the tests that need it are skipped.
testConstraint sta [expr {[auto_execok sta] ne ""}]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The check in sta, with the environment given and the rest of the check's unset.
proc check {environment} {
    set command [list env -u IN_USE_CORNER -u IN_USE_LIBRARIES -u IN_USE_DESIGNS {*}$environment \
        sta -no_init -no_splash -exit $::script]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
    }
    return [dict create status $status output $output]
}

proc summary {run} {
    regexp -line {^combinational in use: (\d+) compared, (\d+) failed$} [dict get $run output] -> compared failed
    list [dict get $run status] $compared $failed
}

# Instances and reasons of the failed lines.
proc failures {run} {
    set result {}
    foreach {all instance reason} [regexp -all -inline -line {^combinational in use: FAILED (\S+ \(\S+\)) \S+: (the calculator|.*: sta )} [dict get $run output]] {
        dict set result $instance [string trimright [lindex [split $reason :] end]]
    }
    lsort -stride 2 [dict keys $result]
}

# BOUND
# 0.5 % of the table value or 0.1 ps, whichever is larger, on either side.
foreach {number reported table verdict} {
    1 1.00499   1.0  1
    2 1.00501   1.0  0
    3 0.99501   1.0  1
    4 0.99499   1.0  0
    5 0.010099  0.01 1
    6 0.010101  0.01 0
    7 0.009901  0.01 1
    8 0.009899  0.01 0
} {
    test bound-1.$number "sta $reported against the table $table" -body {
        same_value $reported $table
    } -result $verdict
}

test bound-1.9 {a garbled value fails} -body {
    same_value 1.0O 1.0
} -returnCodes error -result {'1.0O' is not a number}

# PATH DESIGNS
test in_use-2.0 {sta is on the path} -body {
    expr {[auto_execok sta] ne ""}
} -result 1

test in_use-2.1 {read as the path flow reads them, every combinational instance keeps the shipped tables} -constraints sta -body {
    set run [check [list IN_USE_CORNER=tt_025C_1v80 IN_USE_LIBRARIES=$written]]
    list [summary $run] [regexp -all -line {^combinational in use: \w+ at tt_025C_1v80, \d+ instances} [dict get $run output]]
} -result {{0 135 0} 3}

# The case file holds made-up tables of the three combinational cells. Read after the
# registers' file, it times every combinational instance, in sta and in the calculator.
test in_use-2.2 {the comb file read last fails every combinational instance} -constraints sta -body {
    set run [check [list IN_USE_CORNER=tt_025C_1v80 IN_USE_LIBRARIES=[list $written $comb]]]
    list [summary $run] \
        [regexp -all -line {^combinational in use: FAILED \S+ \(\S+\) \S+: the calculator takes it from twindle_comb__tt_025C_1v80$} [dict get $run output]] \
        [regexp -all -line {^combinational in use: FAILED .*: sta \S+, shipped \S+$} [dict get $run output]]
} -result {{1 135 135} 15 120}

# The registers' file with inv_1 merged into it, as the review finding describes.
test in_use-2.3 {an inverter inside the registers' file fails its own instances only} -constraints sta -setup {
    ::twindle::read_liberty $comb
    regexp {\n    lu_table_template \("delay_2x2"\) \{.*?\n    \}\n} [read_text $comb] template
    set text [read_text $written]
    set end [string last "\}" $text]
    set inverter [::twindle::cell_source sky130_fd_sc_hd__inv_1 twindle_comb__tt_025C_1v80]
    set mixed [write_text [file join $scratch twindle__tt_025C_1v80.lib] \
        "[string range $text 0 $end-1]$template    $inverter\n\}\n"]
} -body {
    set run [check [list IN_USE_CORNER=tt_025C_1v80 IN_USE_LIBRARIES=$mixed IN_USE_DESIGNS=gated_clock]]
    list [dict get $run status] [failures $run]
} -result {1 {{u1 (sky130_fd_sc_hd__inv_1)} {u3 (sky130_fd_sc_hd__inv_1)}}}

test in_use-2.4 {one design alone is checked} -constraints sta -body {
    set run [check [list IN_USE_CORNER=tt_025C_1v80 IN_USE_LIBRARIES=$written IN_USE_DESIGNS=latch_cone]]
    list [summary $run] [regexp -line {^combinational in use: latch_cone at tt_025C_1v80, 5 instances \(u1, u2, u3, u4, u5\)$} [dict get $run output]]
} -result {{0 63 0} 1}

# MISSING INPUTS
foreach {number problem environment expected} [list \
    1 {a missing registers' file} [list IN_USE_CORNER=tt_025C_1v80 IN_USE_LIBRARIES=[file join $scratch nokit.lib]] \
        "combinational in use: FAILED library [file join $scratch nokit.lib] is missing" \
    2 {no libraries} [list IN_USE_CORNER=tt_025C_1v80] \
        "combinational in use: FAILED IN_USE_CORNER and IN_USE_LIBRARIES must be set" \
    3 {an unknown corner} [list IN_USE_CORNER=nokit_025C_1v80 IN_USE_LIBRARIES=$written] \
        "combinational in use: FAILED *nokit_025C_1v80*" \
    4 {an unknown design} [list IN_USE_CORNER=tt_025C_1v80 IN_USE_LIBRARIES=$written IN_USE_DESIGNS=nokit] \
        "combinational in use: FAILED *nokit*" \
    5 {a registers' file without a register} [list IN_USE_CORNER=tt_025C_1v80 IN_USE_LIBRARIES=$comb] \
        "combinational in use: FAILED no register in $comb" \
] {
    test in_use-3.$number "$problem fails" -constraints sta -body {
        set run [check $environment]
        list [dict get $run status] [string match $expected [lindex [regexp -inline -line {^combinational in use: FAILED .*$} [dict get $run output]] 0]] \
            [regexp -line {^combinational in use: \d+ compared, [1-9]\d* failed$} [dict get $run output]]
    } -result {1 1 1}
}

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
if {$failures > 0} {
    exit 1
}
