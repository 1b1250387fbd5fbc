#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
foreach file {libparse header method grid bench liberty} {
    source [file join $here $file.tcl]
}

proc usage {} {
    puts stderr "usage: write.tcl -view extracted|plain -corners LIST -cells LIST \[-build DIR\]"
    exit 2
}

# OPTIONS
set options [::twindle::char::bench::options [dict create -view extracted -corners {} -cells {} -build build] $argv {-corners -cells}]
if {$options eq "" || [dict get $options -view] ni {extracted plain}} {
    usage
}
set view [dict get $options -view]
set build [dict get $options -build]

# LIBRARIES
# Every cell that can be written is written before the failures are counted.
set failures 0
foreach cornerName [dict get $options -corners] {
    if {[catch {::twindle::char::bench::corner $cornerName} corner]} {
        puts stderr "write: FAILED $cornerName: $corner"
        incr failures
        foreach cell [dict get $options -cells] {
            file delete [::twindle::char::liberty::cell_path $view $cornerName $cell $build] \
                [::twindle::char::liberty::states_path $view $cornerName $cell $build]
        }
        file delete [::twindle::char::liberty::merged_path $view $cornerName $build]
        continue
    }
    foreach cell [dict get $options -cells] {
        if {[catch {::twindle::char::liberty::write_cell $view $corner $cell $build} result]} {
            puts stderr "write: FAILED $cornerName $cell: $result"
            incr failures
        } else {
            puts "write: $result"
        }
    }
    if {[catch {::twindle::char::liberty::merge $view $corner [dict get $options -cells] $build} result]} {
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
