package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char load.tcl]

set fixtures [file join $root tests fixtures]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-run-[pid]]
file delete -force $scratch
file mkdir $scratch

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

# STUB SIMULATOR
# The bench is run with a stub in place of ngspice, so that a failure that is not
# caught before the run costs no simulation and shows in the output.
set stubs [file join $scratch bin]
write_text [file join $stubs ngspice] "#!/bin/sh\necho 'stub ngspice, nothing simulated'\nexit 1\n"
file attributes [file join $stubs ngspice] -permissions 0755

# PROJECT COPIES
# The bench of this worktree, and a copy of it whose deck templates a test can edit.
proc project {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy [file join $::root char] [file join $::root tcl] $folder
    return $folder
}

# A build with the libraries of an earlier run, which a failed bench must remove.
proc earlier_build {name cell} {
    set build [file join $::scratch $name]
    set writer ::twindle::char::writer
    foreach path [list [${writer}::merged_path extracted tt_025C_1v80 $build] \
            [${writer}::cell_path extracted tt_025C_1v80 $cell $build] \
            [${writer}::states_path extracted tt_025C_1v80 $cell $build]] {
        write_text $path "library (\"earlier\") {\n}\n"
    }
    return $build
}

proc libraries {build cell} {
    set writer ::twindle::char::writer
    lmap path [list [${writer}::merged_path extracted tt_025C_1v80 $build] \
            [${writer}::cell_path extracted tt_025C_1v80 $cell $build] \
            [${writer}::states_path extracted tt_025C_1v80 $cell $build]] {
        file exists $path
    }
}

proc bench {project args} {
    set out [file join $::scratch stdout]
    set err [file join $::scratch stderr]
    set status 0
    set command [list env PATH=$::stubs:$::env(PATH) [info nameofexecutable] [file join $project char run.tcl] {*}$args]
    if {[catch {exec {*}$command >$out 2>$err} problem options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $problem
        }
        set status [lindex $code 2]
    }
    return [dict create status $status stdout [read_text $out] stderr [string trim [read_text $err]]]
}

# MISSING CELL DESCRIPTION
set nokit sky130_fd_sc_hd__nokit_1

test run-1.1 {a cell without a description fails before running and removes the libraries} -setup {
    set build [earlier_build nokit $nokit]
} -body {
    set before [libraries $build $nokit]
    set run [bench $root -view extracted -corners tt_025C_1v80 -cells $nokit -j 1 -build $build]
    list $before [dict get $run status] [dict get $run stderr] [string match "*chunks to run*" [dict get $run stdout]] \
        [libraries $build $nokit]
} -result [list {1 1 1} 1 "bench: FAILED before running: [file join $root char cells $nokit.tcl]: cannot read the cell description" 0 {0 0 0}]

# DECK TEMPLATE
# dfxtp_1 is planned on the kit excerpt, whose ports are those of the kit's netlist.
set dfxtp sky130_fd_sc_hd__dfxtp_1

proc template_build {name} {
    set build [earlier_build $name $::dfxtp]
    file mkdir [file join $build extracted]
    file copy [file join $::fixtures kit_excerpt.spice] [file join $build extracted $::dfxtp.spice]
    return $build
}

test run-2.1 {a template with a fixed temperature fails before running and removes the libraries} -setup {
    set copy [project fixed_temp]
    set template [file join $copy char decks clk_to_q.sp]
    set text [read_text $template]
    write_text $template [string map {".temp {{TEMP}}" ".temp 27"} $text]
    set build [template_build fixed_temp_build]
} -body {
    set run [bench $copy -view extracted -corners tt_025C_1v80 -cells $dfxtp -j 1 -build $build]
    list [expr {[read_text $template] ne $text}] [dict get $run status] [dict get $run stderr] \
        [string match "*chunks to run*" [dict get $run stdout]] [libraries $build $dfxtp]
} -result [list 1 1 "bench: FAILED before running: [file join $scratch fixed_temp char decks clk_to_q.sp]: no field {{TEMP}}, which the bench fills" 0 {0 0 0}]

# With the template as shipped, every chunk is planned and reaches the stub, whose
# failure removes the libraries too.
test run-2.2 {the same copy with its template as shipped runs every chunk} -setup {
    set copy [project same_temp]
    set build [template_build same_temp_build]
} -body {
    set run [bench $copy -view extracted -corners tt_025C_1v80 -cells $dfxtp -j 1 -build $build]
    set failures [regexp -all -line {^bench: FAILED extracted\.tt_025C_1v80\.sky130_fd_sc_hd__dfxtp_1\.\S+: ngspice exited with status 1: stub ngspice, nothing simulated$} [dict get $run stderr]]
    list [dict get $run status] [regexp -line {^bench: extracted view, 9 chunks to run, 0 finished before} [dict get $run stdout]] \
        $failures [regexp -line {^bench: 9 chunks failed$} [dict get $run stderr]] [libraries $build $dfxtp]
} -result {1 1 9 1 {0 0 0}}

# COMMAND LINE
test run-3.1 {a missing -cells gives the usage} -body {
    set run [bench $root -view extracted -corners tt_025C_1v80 -build [file join $scratch usage]]
    list [dict get $run status] [string match "run.tcl: option -cells is required\nusage: run.tcl *" [dict get $run stderr]]
} -result {2 1}

test run-3.2 {an unknown view gives the usage} -body {
    set run [bench $root -view nokit -corners tt_025C_1v80 -cells $dfxtp -build [file join $scratch usage]]
    list [dict get $run status] [string match "run.tcl: unknown view 'nokit'\nusage: run.tcl *" [dict get $run stderr]]
} -result {2 1}

test run-3.3 {unknown points give the usage} -body {
    set run [bench $root -points nokit -view extracted -corners tt_025C_1v80 -cells $dfxtp -build [file join $scratch usage]]
    list [dict get $run status] [string match "run.tcl: unknown points 'nokit'\nusage: run.tcl *" [dict get $run stderr]]
} -result {2 1}

# USERS' POINTS
# A users' run plans one chunk per side state and leaves every library in place,
# whether it fails before running or in ngspice.
test run-4.1 {a failed users' run keeps the libraries} -setup {
    set build [template_build users_build]
} -body {
    set run [bench $root -points users -view extracted -corners tt_025C_1v80 -cells $dfxtp -j 1 -build $build]
    list [dict get $run status] [regexp -line {^bench: extracted view, users' points, 1 chunks to run, 0 finished before} [dict get $run stdout]] \
        [regexp -line {^bench: FAILED extracted\.tt_025C_1v80\.sky130_fd_sc_hd__dfxtp_1\.CLK_Q\.plain\.users: ngspice exited with status 1: stub ngspice, nothing simulated$} [dict get $run stderr]] \
        [libraries $build $dfxtp] [file exists [file join $build char extracted tt_025C_1v80 $dfxtp.users.tsv]] \
        [file exists [file join $build char extracted tt_025C_1v80 $dfxtp.tsv]]
} -result {1 1 1 {1 1 1} 0 0}

test run-4.2 {a users' run that fails before running keeps the libraries} -setup {
    set build [earlier_build users_nokit $nokit]
} -body {
    set run [bench $root -points users -view extracted -corners tt_025C_1v80 -cells $nokit -j 1 -build $build]
    list [dict get $run status] [string match "bench: FAILED before running: *" [dict get $run stderr]] [libraries $build $nokit]
} -result {1 1 {1 1 1}}

test run-4.3 {a users' run leaves the grid results alone} -setup {
    set build [template_build users_grid]
    set grid [write_text [file join $build char extracted tt_025C_1v80 $dfxtp.tsv] "earlier grid rows\n"]
    set unseen [write_text [file join $build char extracted tt_025C_1v80 $dfxtp.unseen.tsv] "earlier unseen rows\n"]
} -body {
    bench $root -points users -view extracted -corners tt_025C_1v80 -cells $dfxtp -j 1 -build $build
    list [read_text $grid] [read_text $unseen]
} -result [list "earlier grid rows\n" "earlier unseen rows\n"]

set failures $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
if {$failures > 0} {
    exit 1
}
