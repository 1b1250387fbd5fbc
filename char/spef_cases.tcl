#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here load.tcl]

set defaults [dict create -corner tt_025C_1v80 -cases {pi pi5k line tree} -drivers {dfxtp_1 dfrtp_4 inv_1} -transitions {0.04 0.5} \
    -j 2 -build build -spef [file join [file dirname $here] tests cases spef] -report ""]
if {[catch {::twindle::options $argv $defaults} options]} {
    puts stderr "spef_cases.tcl: $options"
    puts stderr "usage: spef_cases.tcl \[-corner NAME\] \[-cases LIST\] \[-drivers LIST\] \[-transitions NS\] \[-j N\] \[-build DIR\] \[-spef DIR\] \[-report FILE\]"
    exit 2
}
set cornerName [dict get $options -corner]
set build [file normalize [dict get $options -build]]
set out [file join $build spef $cornerName]
set report [dict get $options -report]
if {$report eq ""} {
    set report [file join $build reports spef_cases.$cornerName.txt]
}
set spef ::twindle::char::spef_net

proc failed {message} {
    global report out
    puts "spef: FAILED $message"
    file delete $report {*}[lmap name {ngspice calculator calculator_lumped} {file join $out $name.tsv}]
    exit 1
}

# TOOLS AND LIBRARIES
# The shipped library comes first, so that the driver register is timed with the written
# tables and inv_1, driver and loads, with the bench's own.
if {[auto_execok ngspice] eq ""} {
    failed "ngspice is not on the PATH"
}
if {[catch {
    set corner [::twindle::char::corner::load $cornerName]
    set registers [::twindle::read_liberty [file join $build lib twindle__$cornerName.lib]]
    set gates [::twindle::read_liberty [file join $build lib twindle_comb__$cornerName.lib]]
} problem]} {
    failed $problem
}

# CALCULATOR AND DECKS
set points {}
set estimates {}
set calculated {}
set lumped {}
set second {}
set charges {}
if {[catch {
    foreach caseName [dict get $options -cases] {
        foreach driver [dict get $options -drivers] {
            set handle [::twindle::spef::read [file join [dict get $options -spef] $caseName.$driver.spef]]
            set net [::twindle::spef::net $handle rc]
            set driverNode [dict get $net driver]
            set driving [${spef}::driver_arc $net [dict get [::twindle::spef::units $handle] delimiter]]
            set cell [dict get $driving cell]
            set pin [dict get $driving pin]
            set arc [dict get $driving arc]
            set description [::twindle::char::cells::load $cell]
            set related [dict get $arc related]
            set inputEdges [expr {[dict get $arc deck] eq "clk_to_q" ? {rise} : {rise fall}}]
            set expected [dict get [list register $registers combinational $gates] [::twindle::char::cells::family $description]]
            foreach {name library} [list $cell $expected {*}[concat {*}[lmap node [dict get $net loads] {
                list [dict get $net pins $node cell] $gates
            }]]] {
                if {[::twindle::library_of $name] ne $library} {
                    error "$name is timed from [::twindle::library_of $name], not from $library"
                }
            }

            foreach transition [dict get $options -transitions] {
                set results {}
                set matched {thevenin {} charge {}}
                set flat {}
                foreach edge $inputEdges {
                    set arguments [list $cell $related $pin -edge $edge -transition $transition -spef $handle -net rc]
                    set these [::twindle::drive {*}$arguments]
                    lappend results {*}$these

                    # both effective capacitance methods, the package's setting put back after
                    set method $::twindle::effective_method
                    foreach name {thevenin charge} {
                        set ::twindle::effective_method $name
                        dict lappend matched $name {*}[::twindle::drive {*}$arguments]
                    }
                    set ::twindle::effective_method $method

                    foreach result $these {
                        foreach candidate [::twindle::arc_delay $cell $related $pin -edge $edge -transition $transition \
                            -load [dict get $result total]] {
                            if {[dict get $candidate to_edge] eq [dict get $result to_edge]} {
                                lappend flat $candidate
                            }
                        }
                    }
                }
                set rc [${spef}::calculator_rows $caseName $driver $transition $driverNode $results]
                set flatRows [${spef}::lumped_rows $caseName $driver $transition $driverNode [dict get $net loads] $flat]
                lappend calculated {*}$rc
                lappend lumped {*}$flatRows
                foreach name {thevenin charge} {
                    dict lappend second $name {*}[${spef}::calculator_rows $caseName $driver $transition $driverNode \
                        [dict get $matched $name]]
                }
                foreach result $results {
                    dict set charges [list $caseName $driver [expr {double($transition)}] [dict get $result to_edge]] \
                        [dict filter $result key ceff ceff_transition total]
                }
                set estimate [${spef}::estimates [concat $rc $flatRows] $results]
                lappend points [${spef}::point $caseName $handle rc $transition $corner $build $estimate]
                lappend estimates $estimate
            }
        }
    }
    foreach index [${spef}::halving_points $points $estimates] {
        set point [lindex $points $index]
        dict set point halving 1
        lset points $index $point
    }
} problem]} {
    failed $problem
}

# SIMULATION
set decks [file join $out decks]
file delete -force $decks [file join $out run]
file mkdir $decks
set jobs {}
set index 0
foreach point $points {
    set id [dict get $point case].[dict get $point driver].[dict get $point transition]
    if {[catch {${spef}::deck $point} text]} {
        failed "$id: $text"
    }
    set channel [open [file join $decks $id.sp] w]
    puts -nonewline $channel $text
    close $channel
    set step [dict get $point step]
    set cost [expr {[dict get $point timeline stop] / $step * ([dict get $point halving] ? 3 : 1)}]
    lappend jobs [dict create id $id cost $cost deck $text finish [list finish $index]]
    incr index
}

set measured {}
set halvings {}
proc finish {index output status} {
    global points measured halvings
    ::twindle::char::results::check_run $output $status
    set point [lindex $points $index]
    set result [::twindle::char::spef_net::figures $point $output]
    dict set measured $index [dict get $result rows]
    if {[dict get $point halving]} {
        lassign [dict get $result change] change key
        lappend halvings [list "[dict get $point case] [dict get $point driver] [dict get $point transition] ns" \
            [dict get $point step] $change $key]
    }
}

set started [clock milliseconds]
puts "spef: $cornerName, [llength $jobs] decks, [dict get $options -j] workers"
set failures [::twindle::char::schedule::run $jobs [dict get $options -j] [file join $out run]]
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
foreach item $failures {
    lassign $item id problem
    puts "spef: FAILED $id: $problem"
}
if {[llength $failures] > 0} {
    failed "[llength $failures] of [llength $jobs] decks"
}

# COMPARISON
set rows {}
foreach index [lsort -integer [dict keys $measured]] {
    lappend rows {*}[dict get $measured $index]
}
if {[catch {
    ${spef}::write_figures [file join $out ngspice.tsv] $rows
    ${spef}::write_figures [file join $out calculator.tsv] $calculated
    ${spef}::write_figures [file join $out calculator_lumped.tsv] $lumped
    set ngspice [${spef}::read_figures [file join $out ngspice.tsv]]
    set entries [${spef}::compare $ngspice [${spef}::read_figures [file join $out calculator.tsv]]]
    set contrast [${spef}::compare $ngspice [${spef}::read_figures [file join $out calculator_lumped.tsv]]]
    set matches [dict map {name rows} $second {${spef}::compare $ngspice $rows}]
    set header [dict get $corner header]
    set slew {}
    foreach name {lower upper} {
        if {[dict get $header slew_${name}_threshold_pct_rise] != [dict get $header slew_${name}_threshold_pct_fall]} {
            error "the $name slew threshold differs between rise and fall"
        }
        lappend slew [expr {[dict get $header slew_${name}_threshold_pct_rise] / 100.0}]
    }
    set text [${spef}::report $cornerName $entries $contrast $matches $charges [lsort -index 0 $halvings] $slew]
} problem]} {
    failed $problem
}
file mkdir [file dirname $report]
set channel [open $report w]
puts -nonewline $channel $text
close $channel

foreach entry $entries {
    if {[dict get $entry miss]} {
        puts [format "spef: MISS %s %s %s %s %s %s: ngspice %.4f ns, ours %.4f ns, %+.2f %%" [dict get $entry case] \
            [dict get $entry driver] [dict get $entry transition] [dict get $entry output_edge] [dict get $entry pin] \
            [dict get $entry kind] [dict get $entry ngspice] [dict get $entry ours] [dict get $entry error_pct]]
    }
}
puts "spef: [${spef}::summary $entries]"
puts [format "spef: %d decks in %.1f s, report %s" [llength $jobs] $seconds $report]
