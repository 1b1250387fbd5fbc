package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char load.tcl]
source [file join $root char output_stage.tcl]
set lines [::twindle::char::netlists::joined [file join $root tests cases output_stage two_cells.spice]]

proc names {lines side} {
    lmap number [::twindle::char::output_stage::devices $lines out_cell Q $side] {lindex [regexp -all -inline {\S+} [lindex $lines $number]] 0}
}

proc changed {lines numbers pattern} {
    lmap line [lrange $lines {*}$numbers] {list [lindex $line 0] [regexp -all -inline $pattern $line]}
}

# OUTPUT DEVICES
test devices-1.1 {both pull-ups of Q, in either orientation, and nothing of another cell} -body {
    names $lines up
} -result {X1 X2}

test devices-1.2 {the pull-down of Q} -body {
    names $lines down
} -result {X0}

test devices-1.3 {an output with no pull-up fails} -body {
    ::twindle::char::output_stage::devices $lines out_cell A up
} -returnCodes error -result {out_cell: no pfet between A and VPWR}

test devices-1.4 {a cell that is not in the netlist fails} -body {
    ::twindle::char::output_stage::devices $lines nocell Q down
} -returnCodes error -result {nocell: no nfet between Q and VGND}

test devices-1.5 {an unknown side fails} -body {
    ::twindle::char::output_stage::devices $lines out_cell Q sideways
} -returnCodes error -result {unknown side 'sideways', up or down expected}

# CHANGES
test vary-1.1 {pull-up widths scaled, the inner stage and the pull-down untouched} -body {
    changed [::twindle::char::output_stage::vary $lines out_cell Q up width 1.15] {5 9} {\mw=\S+}
} -result {{X0 w=0.65} {X1 w=1.15} {X2 w=0.966} {X3 w=0.42} {X4 w=0.42}}

test vary-1.2 {the model replaced on the pull-ups only} -body {
    set changed [::twindle::char::output_stage::vary $lines out_cell Q up model sky130_fd_pr__pfet_01v8]
    lmap line [lrange $changed 5 9] {lindex $line 5}
} -result {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__nfet_01v8}

test vary-1.3 {stress distances on the pull-down only} -body {
    changed [::twindle::char::output_stage::vary $lines out_cell Q down stress {0.27 0.135}] {5 9} {\ms[ab]=\S+}
} -result {{X0 {sa=0.27 sb=0.135}} {X1 {}} {X2 {}} {X3 {}} {X4 {}}}

test vary-1.4 {a factor of zero fails} -body {
    ::twindle::char::output_stage::vary $lines out_cell Q up width 0
} -returnCodes error -result {width factor '0' is not a positive number}

test vary-1.5 {a garbled factor fails} -body {
    ::twindle::char::output_stage::vary $lines out_cell Q up width 1.1x
} -returnCodes error -result {width factor '1.1x' is not a positive number}

test vary-1.6 {an n-channel model on the pull-up fails} -body {
    ::twindle::char::output_stage::vary $lines out_cell Q up model sky130_fd_pr__nfet_01v8
} -returnCodes error -result {model 'sky130_fd_pr__nfet_01v8' is not a pfet of the kit}

test vary-1.7 {a p-channel model on the pull-down fails} -body {
    ::twindle::char::output_stage::vary $lines out_cell Q down model sky130_fd_pr__pfet_01v8
} -returnCodes error -result {model 'sky130_fd_pr__pfet_01v8' is not a nfet of the kit}

test vary-1.8 {an unknown change fails} -body {
    ::twindle::char::output_stage::vary $lines out_cell Q up length 2
} -returnCodes error -result {unknown change 'length', width, model or stress expected}

test vary-1.9 {a device without a width fails} -body {
    ::twindle::char::output_stage::vary [list ".subckt c Q VPWR" "X1 Q n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15" ".ends"] c Q up width 2
} -returnCodes error -result {c: output device line 'X1 Q n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15' has no width}

test vary-1.10 {one stress distance fails} -body {
    ::twindle::char::output_stage::vary $lines out_cell Q up stress 0.27
} -returnCodes error -result {stress '0.27' is not two positive distances sa and sb}

test vary-1.11 {a zero stress distance fails} -body {
    ::twindle::char::output_stage::vary $lines out_cell Q up stress {0.27 0}
} -returnCodes error -result {stress '0.27 0' is not two positive distances sa and sb}

test vary-1.12 {a device that has sa already fails} -body {
    set once [::twindle::char::output_stage::vary $lines out_cell Q down stress {0.27 0.27}]
    ::twindle::char::output_stage::vary $once out_cell Q down stress {0.5 0.5}
} -returnCodes error -match glob -result {out_cell: output device line 'X0 Q n1 VGND*' has sa or sb already}

set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures > 0} {
    exit 1
}
