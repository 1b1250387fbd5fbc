#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] load.tcl]

proc usage {problem} {
    puts stderr "check_constraints.tcl: $problem"
    puts stderr "usage: check_constraints.tcl stamps -corners LIST -cells LIST \[-all-corners LIST\] \[-view V\] \[-results DIR\] \[-build DIR\]"
    puts stderr "       check_constraints.tcl confirm -corners LIST -tables LIST \[-j N\] ..."
    puts stderr "       check_constraints.tcl compare -corners LIST -cells LIST -fresh DIR ..."
    exit 2
}

# OPTIONS
set action [lindex $argv 0]
if {$action ni {stamps confirm compare}} {
    usage "unknown action '$action'"
}
if {[catch {::twindle::options [lrange $argv 1 end] [dict create -view extracted -corners {} -cells {} -tables {} \
        -fresh "" -j 2 -build build -results $::twindle::char::constraint::root -all-corners {}] {-corners}} options]} {
    usage $options
}
set view [dict get $options -view]
set build [dict get $options -build]
set results [dict get $options -results]
set jobs [dict get $options -j]
if {![regexp {^[1-9][0-9]*$} $jobs]} {
    usage "-j '$jobs' is not a whole number of at least 1"
}
set constraint ::twindle::char::constraint
set failures 0

proc fail {message} {
    puts stderr "constraints: FAILED $message"
    incr ::failures
}

# CORNER FOLDERS
# A folder of results at a corner that no configuration names would never be checked.
if {$action eq "stamps" && [dict get $options -all-corners] ne ""} {
    foreach folder [glob -nocomplain -types d -directory [file join $results $view] *] {
        if {[file tail $folder] ni [dict get $options -all-corners]} {
            fail "$folder: results of a corner that is neither signed nor a study"
        }
    }
}

foreach cornerName [dict get $options -corners] {
    if {[catch {::twindle::char::corner::load $cornerName} corner]} {
        fail "$cornerName: $corner"
        continue
    }
    switch -- $action {
        stamps {
            # STAMPS
            # Every cell that describes constraints must have all of them committed under
            # the stamp of the deck, description, netlist and models that would make them now.
            foreach cell [dict get $options -cells] {
                if {[catch {
                    set planned [${constraint}::chunks $cell $corner $view $results]
                    set committed [${constraint}::committed $cell $corner $view $build $results 1]
                    ${constraint}::tables $cell [dict get $committed rows]
                    puts "constraints: $cornerName $cell: [llength $planned] chunks, [llength [dict get $committed rows]] points under their stamps"
                } problem]} {
                    fail "$cornerName $cell: $problem"
                }
            }
        }
        confirm {
            # CONFIRMATION
            # Tables are given as CELL:PIN:TIMING_TYPE:EDGE:STATE.
            set byCell {}
            foreach table [dict get $options -tables] {
                set fields [split $table :]
                if {[llength $fields] != 5} {
                    fail "table '$table' is not CELL:PIN:TIMING_TYPE:EDGE:STATE"
                    continue
                }
                dict lappend byCell [lindex $fields 0] [lrange $fields 1 end]
            }
            set queue {}
            dict for {cell tables} $byCell {
                if {[catch {${constraint}::confirm_chunks $cell $corner $view $build $tables $results} chunks]} {
                    fail "$cornerName $cell: $chunks"
                    continue
                }
                foreach chunk $chunks {
                    set id "$view.$cornerName.$cell.confirm.[file rootname [file tail [dict get $chunk result]]]"
                    if {[catch {::twindle::char::decks::chunk_deck $chunk $corner $build} deck]} {
                        fail "$id: $deck"
                        continue
                    }
                    lappend queue [dict create id $id cost [::twindle::char::plan::cost $chunk] deck $deck \
                        finish [list ${constraint}::confirm_finish $chunk $corner]]
                }
            }
            set failed [::twindle::char::schedule::run $queue $jobs [file join $build run confirm]]
            foreach item $failed {
                fail [join $item ": "]
            }
            puts "constraints: $cornerName: [llength $queue] tables confirmed again, [llength $failed] failed"
        }
        compare {
            # FRESH RESULTS
            # Every result of a fresh bisection must lie within the halving tolerance of
            # the committed one, row by row.
            set fresh [dict get $options -fresh]
            set compared 0
            foreach cell [dict get $options -cells] {
                foreach path [lsort [glob -nocomplain -directory [file join $fresh $view $cornerName $cell] *.tsv]] {
                    set kept [file join $results $view $cornerName $cell [file tail $path]]
                    if {[catch {
                        set freshRows [::twindle::char::rows::read $path]
                        set keptRows [::twindle::char::rows::read $kept]
                        if {[llength $freshRows] != [llength $keptRows]} {
                            error "[llength $freshRows] rows against [llength $keptRows] committed"
                        }
                        foreach row $freshRows old $keptRows {
                            ::twindle::char::method::check_halving "constraint at [dict get $row related_transition] s,\
                                [dict get $row constrained_transition] s" [dict get $old constraint] [dict get $row constraint]
                            incr compared
                        }
                    } problem]} {
                        fail "$path: $problem"
                    }
                }
            }
            if {$compared == 0} {
                fail "$cornerName: no fresh results under $fresh"
            }
            puts "constraints: $cornerName: $compared fresh points compared with the committed ones"
        }
    }
}
if {$failures > 0} {
    puts stderr "constraints: $failures failures"
    exit 1
}
