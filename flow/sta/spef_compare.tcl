#!/usr/bin/env tclsh
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require twindle
source [file join $root flow sta spef_tables.tcl]

proc usage {} {
    puts stderr "usage: spef_compare.tcl -folder DIR -report FILE"
    exit 2
}

proc run {arguments} {
    if {[catch {::twindle::options $arguments {-folder "" -report ""} {-folder -report}} options]} {
        puts stderr "spef_compare.tcl: $options"
        usage
    }
    set folder [dict get $options -folder]

    # SOURCES
    set tables {}
    set inputs {}
    foreach source $::twindle::spef_tables::sources {
        set path [file join $folder $source.tsv]
        dict set tables $source [::twindle::spef_tables::read_rows $path]
        lappend inputs "  $source: $path ([dict size [dict get $tables $source]] rows)"
    }
    set entries [::twindle::spef_tables::join_sources $tables]

    # REPORT
    set lines [list "SPEF cases against ngspice, written by flow/sta/spef_compare.tcl" "" "Inputs:" {*}$inputs "" \
        "Times in ns. Each error is (source - ngspice) / ngspice in percent. Ours is the calculator on the SPEF," \
        "dmp and arnoldi are OpenSTA's dmp_ceff_elmore and arnoldi, and lumped is the calculator at the total" \
        "capacitance with no wire delay. A delay at a load pin is its arrival from the 50 % crossing of the input." ""]
    lappend lines {*}[::twindle::spef_tables::report_lines $entries]
    set report [dict get $options -report]
    file mkdir [file dirname $report]
    set channel [open $report w]
    puts $channel [join $lines \n]
    close $channel
    puts "spef-compare: [llength $entries] figures, $report"
}

if {[catch {run $argv} message]} {
    puts stderr "spef-compare: FAILED: $message"
    exit 1
}
