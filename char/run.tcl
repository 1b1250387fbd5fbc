#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
foreach file {libparse header method grid bench schedule} {
    source [file join $here $file.tcl]
}

proc usage {} {
    puts stderr "usage: run.tcl -view extracted|plain -corners LIST -cells LIST \[-j N\] \[-build DIR\]"
    exit 2
}

proc processor_count {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# OPTIONS
set options [::twindle::char::bench::options \
    [dict create -view extracted -corners {} -cells {} -j [processor_count] -build build] $argv {-corners -cells}]
if {$options eq "" || [dict get $options -view] ni {extracted plain}} {
    usage
}
set view [dict get $options -view]
set build [dict get $options -build]

# NETLISTS
if {$view eq "plain"} {
    set kitSpice [file join $env(PDK_ROOT) [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}] \
        libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    foreach cell [dict get $options -cells] {
        ::twindle::char::bench::write_plain $cell $kitSpice [::twindle::char::bench::netlist_path plain $cell $build]
    }
}

# CHUNKS
set jobs {}
set corners {}
set skipped 0
foreach cornerName [dict get $options -corners] {
    set corner [::twindle::char::bench::corner $cornerName]
    dict set corners $cornerName $corner
    foreach cell [dict get $options -cells] {
        set description [::twindle::char::bench::load_cell $cell]
        set chunks {}
        dict for {arcName arc} [dict get $description arcs] {
            set count [llength [::twindle::char::header::transition_index [dict get $corner text] $cell \
                [dict get $arc pin] [dict get $arc related] [dict get $corner source]]]
            foreach stateName [dict keys [dict get $arc states]] {
                for {set index 0} {$index < $count} {incr index} {
                    lappend chunks [::twindle::char::bench::plan_register $cell $corner $view $arcName $stateName $index $build]
                }
                lappend chunks [::twindle::char::bench::plan_unseen $cell $corner $view $arcName $stateName $build]
            }
        }
        lappend chunks [::twindle::char::bench::plan_capacitance $cell $corner $view $build]
        foreach chunk $chunks {
            set deck [::twindle::char::bench::chunk_deck $chunk $corner $build]
            set stamp [::twindle::char::bench::stamp $deck $build]
            if {[::twindle::char::bench::finished [dict get $chunk result] $stamp]} {
                incr skipped
                continue
            }
            set id [string map {/ _} [file rootname [file tail [dict get $chunk result]]]]
            set id "$view.$cornerName.$cell.$id"
            set cost [::twindle::char::bench::cost $chunk]
            lappend jobs [dict create id $id cost $cost deck $deck \
                finish [list ::twindle::char::bench::finish_chunk $chunk $corner $stamp]]
        }
    }
}

# RUN
set started [clock milliseconds]
puts "bench: $view view, [llength $jobs] chunks to run, $skipped finished before, [dict get $options -j] workers"
set failed [::twindle::char::schedule::run $jobs [dict get $options -j] [file join $build run $view]]
puts "bench: ran [llength $jobs] chunks in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

# ASSEMBLY
# A cell is assembled only when every one of its chunks finished, so no table has a hole.
set broken {}
foreach item $failed {
    lassign $item id problem
    puts stderr "bench: FAILED $id: $problem"
    lassign [split $id .] -> cornerName cell
    dict set broken "$cornerName $cell" 1
}
foreach cornerName [dict get $options -corners] {
    foreach cell [dict get $options -cells] {
        set folder [file join $build char $view $cornerName $cell]
        set target [file join $build char $view $cornerName $cell.tsv]
        file delete $target [file join $build char $view $cornerName $cell.unseen.tsv]
        if {[dict exists $broken "$cornerName $cell"]} {
            continue
        }
        set columns {arc state slew load cell_rise cell_fall rise_transition fall_transition step}
        foreach {pattern path} [list {*.s[0-9]*.tsv} $target *.unseen.tsv [file join $build char $view $cornerName $cell.unseen.tsv]] {
            set rows {}
            foreach chunkPath [lsort [glob -nocomplain -directory $folder $pattern]] {
                lappend rows {*}[::twindle::char::bench::read_rows $chunkPath]
            }
            ::twindle::char::bench::write_rows $path $columns $rows
        }
        file copy -force [file join $folder capacitance.tsv] [file join $build char $view $cornerName $cell.capacitance.tsv]
    }
}
if {[llength $failed] > 0} {
    puts stderr "bench: [llength $failed] chunks failed"
    exit 1
}
