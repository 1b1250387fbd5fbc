#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] load.tcl]
source [file join [file dirname [file normalize [info script]]] output_stage.tcl]

proc usage {problem} {
    puts stderr "probe.tcl: $problem"
    puts stderr "usage: probe.tcl -corners LIST -cell CELL -report FILE \[-arc NAME\] \[-index N\] \[-variants LIST\] \[-j N\] \[-build DIR\]"
    exit 2
}

# OPTIONS
# A variant is a name, the side of the output stage (up or down), a change (none, width,
# model or stress) and its value. The stress distances are about the drain diffusion of
# a single-finger device (0.26 um2 over 1 um).
set defaults [dict create -corners {} -cell {} -report {} -arc CLK_Q -index 0 -j 2 -build build -variants {
    extracted up none {}
    pull_up_wider up width 1.15
    pull_up_standard_vt up model sky130_fd_pr__pfet_01v8
    pull_up_stress up stress {0.27 0.27}
    pull_down_stress down stress {0.27 0.27}
}]
if {[catch {::twindle::options $argv $defaults {-corners -cell -report}} options]} {
    usage $options
}
set build [dict get $options -build]
set cell [dict get $options -cell]
set arcName [dict get $options -arc]
set index [dict get $options -index]
set kinds {rise_transition fall_transition cell_rise cell_fall}

# DECKS
# The bench's own chunk of one input transition over the six loads, with the netlist
# swapped for a copy whose output stage is changed.
set jobs {}
set results {}
set runs {}
if {[catch {
    set description [::twindle::char::cells::load $cell]
    set arc [dict get $description arcs $arcName]
    set state [lindex [dict keys [dict get $arc states]] 0]
    set netlist [file normalize [::twindle::char::netlists::path extracted $cell $build]]
    set lines [::twindle::char::netlists::joined $netlist]
    foreach cornerName [dict get $options -corners] {
        set corner [::twindle::char::corner::load $cornerName]
        set chunk [::twindle::char::plan::register $cell $corner extracted $arcName $state $index $build]
        set deck [::twindle::char::decks::chunk_deck $chunk $corner $build]
        foreach {name side change value} [dict get $options -variants] {
            set copy [file normalize [file join $build probe $cornerName $cell.$name.spice]]
            file mkdir [file dirname $copy]
            set text [expr {$change eq "none" ? $lines : [::twindle::char::output_stage::vary $lines $cell [dict get $arc pin] $side $change $value]}]
            set channel [open $copy w]
            puts $channel [join $text "\n"]
            close $channel
            set id $cornerName.$name
            dict set runs $id [dict create corner $corner chunk $chunk variant $name side $side change $change value $value]
            lappend jobs [dict create id $id cost [::twindle::char::plan::cost $chunk] \
                deck [string map [list $netlist $copy] $deck] finish [list finish $id]]
        }
    }
} problem]} {
    puts stderr "probe: FAILED before running: $problem"
    exit 1
}

proc finish {id output status} {
    global runs results
    ::twindle::char::results::check_run $output $status
    set run [dict get $runs $id]
    dict set results $id [::twindle::char::results::register [dict get $run chunk] [dict get $run corner] $output]
}

# RUN
set failed [::twindle::char::schedule::run $jobs [dict get $options -j] [file join $build run probe]]
foreach item $failed {
    puts stderr "probe: FAILED [lindex $item 0]: [lindex $item 1]"
}
if {[llength $failed] > 0} {
    exit 1
}

# REPORT
# Each value against the shipped table of the same corner, looked up at the same point.
set report [list "Output-stage probe of $cell $arcName, written by char/probe.tcl" \
    "Direct ngspice runs of the bench's chunk at input-transition index $index, state $state, with the output stage of [dict get $arc pin] as extracted and changed:" \
    {*}[lmap {name side change value} [dict get $options -variants] {format "  %-20s %-4s %-6s %s" $name $side $change $value}] \
    "Error is (ngspice - shipped) / shipped, in %." ""]
foreach cornerName [dict get $options -corners] {
    set corner [::twindle::char::corner::load $cornerName]
    set timeScale [dict get $corner header time_scale]
    set capScale [dict get $corner header cap_scale]
    set shipped [::twindle::char::corner::arc_tables $corner $cell [dict get $arc pin] [dict get $arc related]]
    foreach kind $kinds {
        lappend report "$cornerName $kind"
        set heading [format "  %-20s %10s" variant "slew ps"]
        foreach row [dict get $results $cornerName.extracted] {
            append heading [format " %14s" "[format %.4g [expr {[dict get $row load] * 1e15}]] fF"]
        }
        lappend report $heading
        set line [format "  %-20s %10.1f" shipped [expr {[dict get [lindex [dict get $results $cornerName.extracted] 0] slew] * 1e12}]]
        foreach row [dict get $results $cornerName.extracted] {
            set value [expr {[::twindle::lookup [dict get $shipped $kind] [expr {[dict get $row slew] / $timeScale}] \
                [expr {[dict get $row load] / $capScale}]] * $timeScale}]
            append line [format " %14s" [format "%.1f ps" [expr {$value * 1e12}]]]
        }
        lappend report $line
        foreach {name side change value} [dict get $options -variants] {
            set line [format "  %-20s %10s" $name ""]
            foreach row [dict get $results $cornerName.$name] {
                set kit [expr {[::twindle::lookup [dict get $shipped $kind] [expr {[dict get $row slew] / $timeScale}] \
                    [expr {[dict get $row load] / $capScale}]] * $timeScale}]
                set own [dict get $row $kind]
                append line [format " %14s" [format "%.1f %+.1f%%" [expr {$own * 1e12}] [expr {100.0 * ($own - $kit) / $kit}]]]
            }
            lappend report $line
        }
        lappend report ""
    }
}
file mkdir [file dirname [dict get $options -report]]
set channel [open [dict get $options -report] w]
puts $channel [join $report "\n"]
close $channel
puts [join $report "\n"]
