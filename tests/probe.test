package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char load.tcl]
source [file join $root char pull_up.tcl]
set lines [::twindle::char::netlists::joined [file join $root tests cases probe two_cells.spice]]

proc pull_ups {lines} {
    lmap number [::twindle::char::pull_up::devices $lines out_cell Q] {lindex [regexp -all -inline {\S+} [lindex $lines $number]] 0}
}

# PULL-UP DEVICES
test devices-1.1 {both pull-ups of Q, in either orientation, and nothing of another cell} -body {
    pull_ups $lines
} -result {X1 X2}

test devices-1.2 {an output with no pull-up fails} -body {
    ::twindle::char::pull_up::devices $lines out_cell A
} -returnCodes error -result {out_cell: no p-channel device between A and VPWR}

test devices-1.3 {a cell that is not in the netlist fails} -body {
    ::twindle::char::pull_up::devices $lines nocell Q
} -returnCodes error -result {nocell: no p-channel device between Q and VPWR}

# CHANGES
test vary-1.1 {widths scaled, the inner stage and the pull-down untouched} -body {
    set changed [::twindle::char::pull_up::vary $lines out_cell Q width 1.15]
    set widths {}
    foreach line [lrange $changed 5 9] {
        lappend widths [lindex $line 0]:[regexp -inline {\mw=\S+} $line]
    }
    set widths
} -result {X0:w=0.65 X1:w=1.15 X2:w=0.966 X3:w=0.42 X4:w=0.42}

test vary-1.2 {the model replaced on the pull-ups only} -body {
    set changed [::twindle::char::pull_up::vary $lines out_cell Q model sky130_fd_pr__pfet_01v8]
    lmap line [lrange $changed 5 9] {lindex $line 5}
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__nfet_01v8}

test vary-1.3 {a factor of zero fails} -body {
    ::twindle::char::pull_up::vary $lines out_cell Q width 0
} -returnCodes error -result {width factor '0' is not a positive number}

test vary-1.4 {a garbled factor fails} -body {
    ::twindle::char::pull_up::vary $lines out_cell Q width 1.1x
} -returnCodes error -result {width factor '1.1x' is not a positive number}

test vary-1.5 {an n-channel model fails} -body {
    ::twindle::char::pull_up::vary $lines out_cell Q model sky130_fd_pr__nfet_01v8
} -returnCodes error -result {model 'sky130_fd_pr__nfet_01v8' is not a p-channel device of the kit}

test vary-1.6 {an unknown change fails} -body {
    ::twindle::char::pull_up::vary $lines out_cell Q length 2
} -returnCodes error -result {unknown change 'length', width or model expected}

test vary-1.7 {a pull-up without a width fails} -body {
    ::twindle::char::pull_up::vary [list ".subckt c Q VPWR" "X1 Q n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15" ".ends"] c Q width 2
} -returnCodes error -result {c: pull-up line 'X1 Q n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15' has no width}

set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures > 0} {
    exit 1
}
