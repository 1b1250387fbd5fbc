#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] load.tcl]

proc usage {problem} {
    puts stderr "run.tcl: $problem"
    puts stderr "usage: run.tcl -view extracted|plain -corners LIST -cells LIST \[-points grid|users|constraints\] \[-j N\] \[-build DIR\]"
    puts stderr "       \[-results DIR\] \[-match PATTERN\]"
    exit 2
}

proc processor_count {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# OPTIONS
if {[catch {::twindle::options $argv [dict create -view extracted -corners {} -cells {} -points grid \
        -j [processor_count] -build build -results char/results -match *] {-corners -cells}} options]} {
    usage $options
}
set view [dict get $options -view]
if {$view ni {extracted plain}} {
    usage "unknown view '$view'"
}
set points [dict get $options -points]
if {$points ni {grid users constraints}} {
    usage "unknown points '$points'"
}
set build [dict get $options -build]
set cells [dict get $options -cells]
set cornerNames [dict get $options -corners]

# CHUNKS
# A deck or plan that cannot be built fails the run before anything is simulated. So
# does a list that mixes registers and combinational cells, which are merged apart.
# The users' points write no library, so their run leaves every library in place.
proc remove_libraries {points view cornerNames cells build} {
    if {$points ne "grid"} {
        return
    }
    foreach cornerName $cornerNames {
        foreach cell $cells {
            file delete [::twindle::char::writer::cell_path $view $cornerName $cell $build] \
                [::twindle::char::writer::states_path $view $cornerName $cell $build]
        }
        file delete {*}[::twindle::char::writer::merged_paths $view $cornerName $cells $build]
    }
}

set jobs {}
set finished 0
if {[catch {
    # one family, and one that the view writes
    ::twindle::char::writer::library_name $view "" [::twindle::char::cells::family_of $cells]

    if {$view eq "plain"} {
        foreach cell $cells {
            ::twindle::char::netlists::write_plain $cell [::twindle::kit_path spice] [::twindle::char::netlists::path plain $cell $build]
        }
    }

    foreach cornerName $cornerNames {
        set corner [::twindle::char::corner::load $cornerName]
        foreach cell $cells {
            if {$points eq "constraints"} {
                set planned [::twindle::char::constraint::chunks $cell $corner $view [dict get $options -results]]
            } else {
                set planned [::twindle::char::plan::chunks $points $cell $corner $view $build]
            }
            foreach chunk $planned {
                set id "$view.$cornerName.$cell.[file rootname [file tail [dict get $chunk result]]]"
                set wanted 0
                foreach pattern [dict get $options -match] {
                    set wanted [expr {$wanted || [string match $pattern $id]}]
                }
                if {!$wanted} {
                    continue
                }
                set deck [::twindle::char::decks::chunk_deck $chunk $corner $build]
                if {$points eq "constraints"} {
                    set stamp [::twindle::char::constraint::stamp $chunk $corner $build $deck]
                } else {
                    set stamp [::twindle::char::stamp::make $deck $build [::twindle::char::decks::inputs $chunk $build]]
                }
                set reason [::twindle::char::stamp::stale [dict get $chunk result] $stamp]
                if {$reason eq ""} {
                    incr finished
                    continue
                }
                if {$reason ne "not run"} {
                    puts "bench: $id runs again, $reason"
                }
                set finish [expr {$points eq "constraints" ? "::twindle::char::constraint::finish" : "::twindle::char::results::finish"}]
                lappend jobs [dict create id $id cost [::twindle::char::plan::cost $chunk] deck $deck \
                    finish [list $finish $chunk $corner $stamp]]
            }
        }
    }
} problem]} {
    puts stderr "bench: FAILED before running: $problem"
    remove_libraries $points $view $cornerNames $cells $build
    exit 1
}

# RUN
set started [clock milliseconds]
puts "bench: $view view, [expr {$points eq "users" ? "users' points, " : ""}][llength $jobs] chunks to run, $finished finished before, [dict get $options -j] workers"
set failed [::twindle::char::schedule::run $jobs [dict get $options -j] [file join $build run $view]]
puts "bench: ran [llength $jobs] chunks in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"

# ASSEMBLY
# A cell is assembled only when all of its chunks finished, to leave no hole in a table.
# Constraint results stay one file a chunk, where the writer reads them.
if {$points eq "constraints"} {
    foreach item $failed {
        puts stderr "bench: FAILED [join $item {: }]"
    }
    if {[llength $failed] > 0} {
        puts stderr "bench: [llength $failed] chunks failed"
        exit 1
    }
    exit 0
}
set broken {}
foreach item $failed {
    lassign $item id problem
    puts stderr "bench: FAILED $id: $problem"
    lassign [split $id .] -> cornerName cell
    dict set broken "$cornerName $cell" 1
}
foreach cornerName $cornerNames {
    foreach cell $cells {
        set folder [file join $build char $view $cornerName $cell]
        set gathered [::twindle::char::plan::assembled $points $cell $cornerName $view $build]
        set capacitance [file join $build char $view $cornerName $cell.capacitance.tsv]
        file delete {*}[dict keys $gathered]
        if {$points eq "grid"} {
            file delete $capacitance
        }
        if {[dict exists $broken "$cornerName $cell"]} {
            continue
        }
        set inputs [::twindle::char::decks::inputs [dict create view $view cell $cell] $build]
        dict for {path pattern} $gathered {
            set rows {}
            foreach chunkPath [lsort [glob -nocomplain -directory $folder $pattern]] {
                lappend rows {*}[::twindle::char::rows::read $chunkPath]
            }
            ::twindle::char::rows::write $path $::twindle::char::results::columns $rows \
                [::twindle::char::stamp::digests $inputs]
        }
        if {$points eq "grid"} {
            file copy -force [file join $folder capacitance.tsv] $capacitance
        }
    }
}

# FAILURES
# A failed grid run removes the libraries it would have rewritten. Later steps then find
# no library rather than a stale one.
if {[llength $failed] > 0} {
    dict for {key -} $broken {
        remove_libraries $points $view {*}$key $build
    }
    puts stderr "bench: [llength $failed] chunks failed"
    exit 1
}
