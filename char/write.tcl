#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] load.tcl]

proc usage {problem} {
    puts stderr "write.tcl: $problem"
    puts stderr "usage: write.tcl -view extracted|plain -corners LIST -cells LIST \[-build DIR\] \[-results DIR\]"
    puts stderr "       \[-require-constraints CORNERS\]"
    exit 2
}

# OPTIONS
if {[catch {::twindle::options $argv [dict create -view extracted -corners {} -cells {} -build build \
        -results $::twindle::char::constraint::root -require-constraints {}] {-corners -cells}} options]} {
    usage $options
}
set view [dict get $options -view]
if {$view ni {extracted plain}} {
    usage "unknown view '$view'"
}
set build [dict get $options -build]
set writer ::twindle::char::writer

proc remove_libraries {view cornerName cells build} {
    set writer ::twindle::char::writer
    foreach cell $cells {
        file delete [${writer}::cell_path $view $cornerName $cell $build] [${writer}::states_path $view $cornerName $cell $build]
    }
    file delete {*}[${writer}::merged_paths $view $cornerName $cells $build]
}

# FAMILY
# Registers and combinational cells are merged into separate libraries, so a list that
# mixes them writes nothing. A cell without a description fails later, on its own.
set described [lmap cell [dict get $options -cells] {
    expr {[catch {::twindle::char::cells::load $cell}] ? [continue] : $cell}
}]
if {[llength $described] > 0 && [catch {::twindle::char::cells::family_of $described} problem]} {
    puts stderr "write: FAILED: $problem"
    foreach cornerName [dict get $options -corners] {
        remove_libraries $view $cornerName [dict get $options -cells] $build
    }
    exit 1
}

# LIBRARIES
# Every cell that can be written is written before the failures are counted.
set failures 0
foreach cornerName [dict get $options -corners] {
    if {[catch {::twindle::char::corner::load $cornerName} corner]} {
        puts stderr "write: FAILED $cornerName: $corner"
        incr failures
        remove_libraries $view $cornerName [dict get $options -cells] $build
        continue
    }
    foreach cell [dict get $options -cells] {
        set required [expr {$cornerName in [dict get $options -require-constraints]}]
        if {[catch {${writer}::write_cell $view $corner $cell $build "" [dict get $options -results] $required} result]} {
            puts stderr "write: FAILED $cornerName $cell: $result"
            incr failures
        } else {
            puts "write: $result"
        }
    }
    if {[catch {${writer}::merge $view $corner [dict get $options -cells] $build} result]} {
        puts stderr "write: FAILED $cornerName merge: $result"
        incr failures
    } else {
        puts "write: $result"
    }
}
if {$failures > 0} {
    puts stderr "write: $failures failures"
    exit 1
}
