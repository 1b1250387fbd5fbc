package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set driver [file join $root designs mapping map.tcl]
set registers [file join $root tests cases mapping registers.v]
set counter [file join $root designs mapping counter.v]
set written [file join $root build lib twindle__tt_025C_1v80.lib]
# Only the signed corner is mapped, as in the Makefile; the study corners hold samples.
set corners tt_025C_1v80
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-mapping-[pid]]
file mkdir $scratch

set shipped ""
if {[info exists env(PDK_ROOT)]} {
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set shipped [file join $env(PDK_ROOT) $pdk libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the driver at tt_025C_1v80 and gives its exit status and its failures, with instance numbers dropped.
proc map {name design top library args} {
    set netlist [file join $::scratch $name tt_025C_1v80.v]
    set status [catch {
        exec [info nameofexecutable] $::driver -design $design -top $top -written $library \
            -shipped $::shipped -netlist $netlist {*}$args 2>@1
    } output]
    set failures [regexp -all -inline -line {FAILED .*$} $output]
    list $status [lmap failure $failures {regsub -all {_[0-9]+_} $failure _N_}]
}

# Register cells of a netlist by count, taking every cell that the library of the same corner holds.
proc netlist_registers {netlist library} {
    set cells [lmap {match cell} [regexp -all -inline {\mcell\s*\(\s*"?([^"\s)]+)} [slurp $library]] {set cell}]
    set counts {}
    foreach {match cell} [regexp -all -inline -line {^\s*(\S+)\s+\S+\s*\($} [slurp $netlist]] {
        if {$cell in $cells} {
            dict incr counts $cell
        }
    }
    lsort -stride 2 -index 0 $counts
}

test kit-1.0 {PDK_ROOT is set} -body {
    expr {$shipped ne ""}
} -result 1

# TARGET
# A missing written library makes make fail, so these tests fail rather than skip.
test target-1.1 {make yosys-mapping passes at every corner} -body {
    set output [exec make -C $root --no-print-directory yosys-mapping 2>@1]
    lmap {line corner} [regexp -all -inline -line {^mapping (\S+): PASS} $output] {set corner}
} -result $corners

test target-1.2 {each netlist holds the counter, scan register and latch on written cells} -body {
    lmap corner $corners {
        netlist_registers [file join $root build mapping $corner.v] [file join $root build lib twindle__$corner.lib]
    }
} -result [lrepeat [llength $corners] {sky130_fd_sc_hd__dfrtp_4 4 sky130_fd_sc_hd__dfxtp_1 1 sky130_fd_sc_hd__dlxtp_1 1}]

test target-1.3 {each netlist is fully mapped} -body {
    lmap corner $corners {
        regexp {\$_|\$dff|\$dlatch|\malways\M} [slurp [file join $root build mapping $corner.v]]
    }
} -result [lrepeat [llength $corners] 0]

# MISSING FILES
test missing-1.1 {the target fails without written libraries} -body {
    file mkdir [file join $scratch empty lib]
    exec make -C $root --no-print-directory yosys-mapping BUILD=[file join $scratch empty] 2>@1
} -returnCodes error -match glob -result "*mapping tt_025C_1v80: FAILED no written library [file join $scratch empty lib twindle__tt_025C_1v80.lib]*"

test missing-1.2 {a missing written library fails} -body {
    map missing $counter counter [file join $scratch none twindle__tt_025C_1v80.lib]
} -result [list 1 [list "FAILED no written library [file join $scratch none twindle__tt_025C_1v80.lib]"]]

test missing-1.3 {a wrong kit fails} -body {
    set shipped [string map {sky130A nokit} $shipped]
    map kit $counter counter $written
} -cleanup {
    set shipped [string map {nokit sky130A} $shipped]
} -result [list 1 [list "FAILED no shipped library [string map {sky130A nokit} $shipped]"]]

# REGISTER TYPES
test types-1.1 {a rising-edge register passes on dfxtp_1} -body {
    map rising $registers rising $written -expect {sky130_fd_sc_hd__dfxtp_1 1}
} -result {0 {}}

test types-1.2 {an enable register without a reset passes on edfxtp_1} -body {
    map enabled $registers enabled $written -expect {sky130_fd_sc_hd__edfxtp_1 1}
} -result {0 {}}

test types-1.3 {a change of the expected cells fails} -body {
    map count $registers rising $written -expect {sky130_fd_sc_hd__dfxtp_1 2}
} -result {1 {{FAILED written cells sky130_fd_sc_hd__dfxtp_1 1, expected sky130_fd_sc_hd__dfxtp_1 2}}}

# dfflibmap maps both on written cells behind an inverter, so only the pin check sees them.
test types-1.4 {a falling-edge register fails on its clock pin} -body {
    map falling $registers falling $written -expect {sky130_fd_sc_hd__dfxtp_1 1}
} -result {1 {{FAILED _N_/CLK is driven by _N_ (sky130_fd_sc_hd__clkinv_1), not by a port, so twindle__tt_025C_1v80 lacks this register type}}}

test types-1.5 {an active-high reset fails on its reset pin} -body {
    map reset $registers reset_high $written -expect {sky130_fd_sc_hd__dfrtp_4 1}
} -result {1 {{FAILED _N_/RESET_B is driven by _N_ (sky130_fd_sc_hd__clkinv_1), not by a port, so twindle__tt_025C_1v80 lacks this register type}}}

# TIMER
test timer-1.1 {a written file whose tables sta drops fails on its warnings} -body {
    set library [file join $scratch templates twindle__tt_025C_1v80.lib]
    file mkdir [file dirname $library]
    set channel [open $library w]
    puts -nonewline $channel [regsub -all {lu_table_template\s*\([^)]*\)\s*\{[^\}]*\}} [slurp $written] {}]
    close $channel
    lassign [map templates $registers rising $library -expect {sky130_fd_sc_hd__dfxtp_1 1}] status failures
    list $status [lsort -unique [lmap failure $failures {regsub {line \d+} $failure {line N}}]]
} -result [list 1 [list \
    "FAILED sta: Warning 1253: [file join $scratch templates twindle__tt_025C_1v80.lib] line N, table template delay_7x6 not found." \
    "FAILED sta: Warning 1311: [file join $scratch templates twindle__tt_025C_1v80.lib] line N, no table models found in timing group."]]

# CLEANUP
file delete -force $scratch
set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures > 0} {
    exit 1
}
