package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require twindle

set driver [file join $root designs mapping map.tcl]
set registers [file join $root tests cases mapping registers.v]
set counter [file join $root designs mapping counter.v]
set written [file join $root build lib twindle__tt_025C_1v80.lib]
set log [file join $root build logs yosys-mapping.log]

# Only the signed corner is mapped, as in the Makefile. The study corners hold samples.
set corners tt_025C_1v80
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-mapping-[pid]]
file mkdir $scratch

set shipped ""
catch {set shipped [::twindle::kit_path liberty tt_025C_1v80]}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Exit status and failures of the driver at tt_025C_1v80, with instance numbers dropped.
proc map {name design top library args} {
    set netlist [file join $::scratch $name tt_025C_1v80.v]
    set status [catch {
        exec [info nameofexecutable] $::driver -corner tt_025C_1v80 -design $design -top $top \
            -written $library -netlist $netlist {*}$args 2>@1
    } output]
    set failures [regexp -all -inline -line {FAILED .*$} $output]
    list $status [lmap failure $failures {regsub -all {_[0-9]+_} $failure _N_}]
}

# register cells of a netlist by count
proc netlist_registers {netlist library} {
    set cells [::twindle::library_cells [::twindle::read_liberty $library]]
    set counts {}
    foreach {match cell} [regexp -all -inline -line {^\s*(\S+)\s+\S+\s*\($} [read_text $netlist]] {
        if {$cell in $cells} {
            dict incr counts $cell
        }
    }
    lsort -stride 2 -index 0 $counts
}

test kit-1.0 {PDK_ROOT is set} -body {
    expr {$shipped ne ""}
} -result 1

# FLOW
# make check runs make yosys-mapping first and keeps its log. A missing log fails.
test target-1.1 {the mapping passed at every corner} -body {
    lmap {line corner} [regexp -all -inline -line {^mapping (\S+): PASS} [read_text $log]] {set corner}
} -result $corners

test target-1.2 {each netlist holds the counter, scan register and latch on written cells} -body {
    lmap corner $corners {
        netlist_registers [file join $root build mapping $corner.v] [file join $root build lib twindle__$corner.lib]
    }
} -result [lrepeat [llength $corners] {sky130_fd_sc_hd__dfrtp_4 4 sky130_fd_sc_hd__dfxtp_1 1 sky130_fd_sc_hd__dlxtp_1 1}]

test target-1.3 {each netlist is fully mapped} -body {
    lmap corner $corners {
        regexp {\$_|\$dff|\$dlatch|\malways\M} [read_text [file join $root build mapping $corner.v]]
    }
} -result [lrepeat [llength $corners] 0]

# MISSING FILES
test missing-1.1 {the driver fails in a build without written libraries} -body {
    set build [file join $scratch empty]
    file mkdir [file join $build lib]
    set status [catch {
        exec [info nameofexecutable] $driver -corner tt_025C_1v80 -design $counter -top counter \
            -written [file join $build lib twindle__tt_025C_1v80.lib] -netlist [file join $build mapping tt_025C_1v80.v] 2>@1
    } output]
    list $status [lindex [split $output \n] 0]
} -result [list 1 "mapping tt_025C_1v80: FAILED no written library [file join $scratch empty lib twindle__tt_025C_1v80.lib]"]

test missing-1.2 {a missing written library fails} -body {
    map missing $counter counter [file join $scratch none twindle__tt_025C_1v80.lib]
} -result [list 1 [list "FAILED no written library [file join $scratch none twindle__tt_025C_1v80.lib]"]]

test missing-1.3 {a wrong kit fails} -setup {
    set kit [array get env PDK]
    set env(PDK) nokit
} -body {
    map kit $counter counter $written
} -cleanup {
    unset env(PDK)
    array set env $kit
} -match glob -result {1 {{FAILED no shipped library */nokit/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib}}}

test missing-1.4 {a command line without the corner fails} -body {
    exec [info nameofexecutable] $driver -design $counter -top counter -written $written \
        -netlist [file join $scratch nocorner tt_025C_1v80.v] 2>@1
} -returnCodes error -match glob -result "map.tcl: option -corner is required\nusage: *"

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
    puts -nonewline $channel [regsub -all {lu_table_template\s*\([^)]*\)\s*\{[^\}]*\}} [read_text $written] {}]
    close $channel
    lassign [map templates $registers rising $library -expect {sky130_fd_sc_hd__dfxtp_1 1}] status failures
    list $status [lsort -unique [lmap failure $failures {regsub {line \d+} $failure {line N}}]]
} -result [list 1 [list \
    "FAILED sta: Warning 1253: [file join $scratch templates twindle__tt_025C_1v80.lib] line N, table template constraint_3x3 not found." \
    "FAILED sta: Warning 1253: [file join $scratch templates twindle__tt_025C_1v80.lib] line N, table template delay_7x6 not found." \
    "FAILED sta: Warning 1311: [file join $scratch templates twindle__tt_025C_1v80.lib] line N, no table models found in timing group."]]

# CLEANUP
file delete -force $scratch
set failures $::tcltest::numTests(Failed)
cleanupTests
if {$failures > 0} {
    exit 1
}
