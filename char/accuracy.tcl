#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] load.tcl]

proc usage {} {
    puts stderr "usage: accuracy.tcl kit -corner NAME -csv FILE -report FILE \[-gate 1\]"
    puts stderr "       accuracy.tcl unseen -view VIEW -corner NAME -cells LIST -report FILE \[-gate 1\] \[-build DIR\]"
    puts stderr "       accuracy.tcl split -view VIEW -corner NAME -cells LIST -report FILE -table FILE.tsv \[-build DIR\] \[-kit FILE\]"
    puts stderr "       accuracy.tcl trend -pairs \"CORNER=CSV ...\" -report FILE -table FILE.tsv -data FILE.dat \[-cell-data PREFIX\] \[-cells LIST\] \[-line ss\]"
    puts stderr "       accuracy.tcl histogram -corner NAME -csv FILE -data FILE.dat"
    puts stderr "       accuracy.tcl constraints -corner NAME -csv FILE -report FILE.txt -data FILE.dat"
    puts stderr "       accuracy.tcl users -view VIEW -corner NAME -cells LIST -report FILE -table FILE \[-build DIR\]"
    exit 2
}

proc options {defaults arguments required} {
    if {[catch {::twindle::options $arguments $defaults $required} result]} {
        puts stderr "accuracy.tcl: $result"
        usage
    }
    return $result
}

proc save {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# KIT MEDIAN PER ARC CLASS
proc kit {arguments} {
    set options [options {-corner "" -csv "" -report "" -gate 0} $arguments {-corner -csv -report}]
    set rows [::twindle::char::accuracy::kit_rows [dict get $options -csv]]
    set verdicts [::twindle::char::accuracy::kit_verdicts [::twindle::char::accuracy::kit_classes $rows]]
    set corner [dict get $options -corner]
    set bar $::twindle::char::accuracy::kit_median_pct
    set lines [list "Kit comparison at $corner, written by char/accuracy.tcl from [dict get $options -csv]" \
        "Error is (own - kit) / kit at the kit's index points. Bar: median absolute error of each class at most $bar %." ""]
    set misses 0
    foreach verdict $verdicts {
        set word [expr {[dict get $verdict pass] ? "pass" : "MISS"}]
        if {![dict get $verdict pass]} {
            incr misses
        }
        set line [format "kit %s %-28s %3d points, median |error| %5.1f %%, median error %+5.1f %%, %s" \
            $corner [dict get $verdict class] [dict get $verdict count] [dict get $verdict median] [dict get $verdict signed] $word]
        puts $line
        lappend lines $line
    }
    dict for {class errors} [::twindle::char::accuracy::kit_classes $rows] {
        lappend lines "" "$class" {*}[::twindle::char::accuracy::histogram $errors]
    }
    save [dict get $options -report] $lines
    if {$misses && [dict get $options -gate]} {
        puts stderr "kit: $misses classes at $corner miss the $bar % median"
        exit 1
    }
}

# UNSEEN POINTS
proc unseen {arguments} {
    set options [options {-view "" -corner "" -cells "" -report "" -gate 0 -build build} $arguments {-view -corner -cells -report}]
    set view [dict get $options -view]
    set build [dict get $options -build]
    set cornerName [dict get $options -corner]
    set corner [::twindle::char::corner::load $cornerName]
    set timeScale [dict get $corner header time_scale]
    set capScale [dict get $corner header cap_scale]
    set lines [list "Points off the grid at $cornerName, $view view, written by char/accuracy.tcl" \
        "Direct ngspice result against a bilinear lookup in the written table. Bar: 5 % or 2 ps, whichever is larger." ""]
    set misses 0
    foreach cell [dict get $options -cells] {
        set description [::twindle::char::cells::load $cell]
        set rows [::twindle::char::rows::read [file join $build char $view $cornerName $cell.unseen.tsv]]
        set library [::twindle::char::writer::cell_path $view $cornerName $cell $build]
        dict for {arcName arc} [dict get $description arcs] {
            set kinds [::twindle::char::cells::table_kinds $arc]
            set tables [::twindle::char::accuracy::liberty_arc $library $cell [dict get $arc pin] [dict get $arc related] $kinds]
            set arcRows [::twindle::char::accuracy::slowest_points $rows $cell $arcName \
                [dict keys [dict get $arc states]] "points off the grid" $kinds]
            set entries [::twindle::char::accuracy::unseen_errors $tables $arcRows $timeScale $capScale]
            foreach entry $entries {
                set word [expr {[dict get $entry pass] ? "pass" : "MISS"}]
                if {![dict get $entry pass]} {
                    incr misses
                }
                lappend lines [format "unseen %s %s %s %-16s slew %7.1f ps load %6.2f fF ngspice %8.2f ps table %8.2f ps error %+6.2f %% %s" \
                    $cornerName $cell $arcName [dict get $entry kind] [expr {[dict get $entry slew] * 1e12}] \
                    [expr {[dict get $entry load] * 1e15}] [expr {[dict get $entry measured] * 1e12}] \
                    [expr {[dict get $entry predicted] * 1e12}] [dict get $entry percent] $word]
            }
            set worst [::twindle::char::accuracy::worst $entries]
            set line [format "unseen %s %s %s worst %s %+.2f %% (%+.2f ps) at slew %.1f ps, load %.2f fF, %s" \
                $cornerName $cell $arcName [dict get $worst kind] [dict get $worst percent] \
                [expr {[dict get $worst error] * 1e12}] [expr {[dict get $worst slew] * 1e12}] \
                [expr {[dict get $worst load] * 1e15}] [expr {[dict get $worst pass] ? "pass" : "MISS"}]]
            puts $line
            lappend lines "" $line ""
        }
    }
    save [dict get $options -report] $lines
    if {$misses && [dict get $options -gate]} {
        puts stderr "unseen: $misses values at $cornerName miss 5 % or 2 ps"
        exit 1
    }
}

# DRIVE AND PARASITIC SPLIT
# Named apart from its subcommand, because a global proc split would replace Tcl's own.
proc drive_split {arguments} {
    set options [options {-view "" -corner "" -cells "" -report "" -table "" -build build -kit ""} $arguments {-view -corner -cells -report -table}]
    set view [dict get $options -view]
    set cornerName [dict get $options -corner]
    set corner [::twindle::char::corner::load $cornerName [dict get $options -kit]]
    set kitUnits [dict filter [dict get $corner header] key time_scale cap_scale]
    set lines [list "Drive and parasitic split at $cornerName, $view view, written by char/accuracy.tcl" \
        "Least-squares line of each table against load over the last three loads of our sweep inside both grids," \
        "at the first and last shipped input transition, both tables looked up by the calculator." \
        "Slope in ps/fF (kohm) is the drive resistance, intercept in ps the intrinsic part." \
        "Differences are (own - kit) / |kit|. Own tables from [file join [dict get $options -build] lib $view $cornerName], kit tables from [dict get $corner source]." \
        "Each line: cell, arc, table kind, input transition, the three loads, then own and kit figures." ""]
    set rows [list [join [::twindle::char::split::columns] \t]]
    foreach cell [dict get $options -cells] {
        set description [::twindle::char::cells::load $cell]
        set library [::twindle::char::writer::cell_path $view $cornerName $cell [dict get $options -build]]
        set ownUnits [::twindle::units [::twindle::read_liberty $library]]
        dict for {arcName arc} [dict get $description arcs] {
            set pin [dict get $arc pin]
            set related [dict get $arc related]
            set kinds [::twindle::char::cells::table_kinds $arc]
            set ownTables [::twindle::char::accuracy::liberty_arc $library $cell $pin $related $kinds]
            set kitTables [::twindle::char::corner::arc_tables $corner $cell $pin $related $kinds]
            set index [::twindle::char::corner::transition_index $corner $cell $pin $related]
            set transitions [lmap value [list [lindex $index 0] [lindex $index end]] {expr {$value * [dict get $kitUnits time_scale]}}]
            if {[catch {::twindle::char::split::arc $ownTables $ownUnits $kitTables $kitUnits $transitions} entries]} {
                error "$cell $arcName: $entries"
            }
            foreach entry $entries {
                set line [::twindle::char::split::line $cornerName $cell $arcName $entry]
                puts $line
                lappend lines $line
                lappend rows [join [::twindle::char::split::row $cornerName $cell $arcName $entry] \t]
            }
        }
    }
    save [dict get $options -report] $lines
    save [dict get $options -table] $rows
}

# SUPPLY TREND
proc trend {arguments} {
    set options [options {-pairs "" -report "" -table "" -data "" -cell-data "" -cells "" -line ss} $arguments {-pairs -report -table -data}]
    set pairs [::twindle::char::trend::pairs [dict get $options -pairs]]
    set line [dict get $options -line]
    set entries [::twindle::char::trend::collect $pairs [dict get $options -cells] $line]
    set lines [::twindle::char::trend::text $entries $line]
    puts [join $lines "\n"]
    save [dict get $options -report] $lines
    save [dict get $options -table] [::twindle::char::trend::table $entries]
    set sources [join [lmap pair $pairs {join $pair =}] " "]
    save [dict get $options -data] [::twindle::char::trend::plot_data $entries $sources]

    # one file per cell, named by the cell without the library prefix
    if {[dict get $options -cell-data] ne ""} {
        set cells [lsort -unique [concat {*}[lmap entry $entries {dict keys [dict get $entry cells]}]]]
        foreach cell $cells {
            set name [regsub {^sky130_fd_sc_hd__} $cell ""]
            save [dict get $options -cell-data].$name.dat [::twindle::char::trend::plot_data $entries $sources $cell]
        }
    }
}

# HISTOGRAM DATA
proc histogram {arguments} {
    set options [options {-corner "" -csv "" -data ""} $arguments {-corner -csv -data}]
    set classes [::twindle::char::accuracy::kit_classes [::twindle::char::accuracy::kit_rows [dict get $options -csv]]]
    set ordered {}
    foreach class [::twindle::char::trend::classes [list $classes]] {
        dict set ordered $class [dict get $classes $class]
    }
    set rows [::twindle::char::accuracy::histogram_table $ordered]
    set lines [list "# written by char/accuracy.tcl histogram from [dict get $options -csv] at [dict get $options -corner], signed kit error in 5 % bins"]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    save [dict get $options -data] $lines
    puts "histogram: [dict size $classes] classes at [dict get $options -corner] in [dict get $options -data]"
}

# CONSTRAINTS AGAINST THE KIT
# A study figure, with no bar: per class the points, the median difference and the
# median absolute difference in ps, and the median relative error over the points
# whose kit value is at least 20 ps from zero. The histogram counts the differences in
# 10 ps bins.
proc constraints {arguments} {
    set options [options {-corner "" -csv "" -report "" -data ""} $arguments {-corner -csv -report -data}]
    set rows [::twindle::char::accuracy::kit_rows [dict get $options -csv] constraint]
    set classes [::twindle::char::accuracy::constraint_classes $rows]
    set corner [dict get $options -corner]
    set lines [list "Constraints against the kit at $corner, written by char/accuracy.tcl from [dict get $options -csv]" \
        "Difference is own - kit in ps at the kit's index points. The relative error leaves out points within 20 ps of zero." ""]
    set relative {}
    foreach row $rows {
        if {abs([dict get $row kit_ps]) >= 20.0} {
            dict lappend relative "[dict get $row timing_type] [dict get $row table]" \
                [expr {100.0 * abs([dict get $row own_ps] - [dict get $row kit_ps]) / abs([dict get $row kit_ps])}]
        }
    }
    dict for {class differences} $classes {
        set share [expr {[dict exists $relative $class] ? [format "%5.1f %%" [::twindle::char::accuracy::median [dict get $relative $class]]] : "none"}]
        set line [format "constraint %s %-32s %3d points, median difference %+7.1f ps, median |difference| %6.1f ps, median |error| %s" \
            $corner $class [llength $differences] [::twindle::char::accuracy::median $differences] \
            [::twindle::char::accuracy::median [lmap value $differences {expr {abs($value)}}]] $share]
        puts $line
        lappend lines $line
    }
    save [dict get $options -report] $lines
    set table [list "# written by char/accuracy.tcl constraints from [dict get $options -csv] at $corner, own - kit in 10 ps bins"]
    foreach row [::twindle::char::accuracy::histogram_table $classes 10.0 low_ps] {
        lappend table [join $row \t]
    }
    save [dict get $options -data] $table
}

# USERS' POINTS
# Study figures, with no bar and no gate.
proc users {arguments} {
    set options [options {-view "" -corner "" -cells "" -report "" -table "" -build build} $arguments \
        {-view -corner -cells -report -table}]
    set view [dict get $options -view]
    set build [dict get $options -build]
    set cornerName [dict get $options -corner]
    set corner [::twindle::char::corner::load $cornerName]
    file delete [dict get $options -report] [dict get $options -table]

    set entries {}
    set inputs {}
    set transients 0
    foreach cell [dict get $options -cells] {
        set usersPath [::twindle::char::users::path $view $cornerName $cell $build]
        set library [::twindle::char::writer::cell_path $view $cornerName $cell $build]
        lappend entries {*}[::twindle::char::users::cell_entries $corner $cell $usersPath $library]
        set rows [::twindle::char::rows::read $usersPath]
        incr transients [llength $rows]
        lappend inputs "  $cell: $usersPath ([llength $rows] rows), $library"
    }
    set slews [lsort -real -unique [lmap entry $entries {dict get $entry slew}]]
    set loads [lsort -real -unique [lmap entry $entries {dict get $entry load}]]

    set lines [list "Shipped tables at the users' points, $cornerName, $view view, written by char/accuracy.tcl" "" \
        "Shipped library: [dict get $corner source]" \
        "Users' points and written library of each cell:" {*}$inputs "" \
        "The points are $transients direct ngspice transients of the $view netlists, run by char/run.tcl -points users" \
        "for every side state at the input transitions [join [lmap slew $slews {format %.4g [expr {$slew * 1e12}]}] {, }] ps" \
        "and the loads [join [lmap load $loads {format %.4g [expr {$load * 1e15}]}] {, }] fF. The slowest state is kept at each point." \
        "Both tables are looked up by the calculator. Error is (table - ngspice) / ngspice, so a positive error" \
        "is a table slower than ngspice. Points beyond the shipped table's last load index are extrapolated" \
        "from its last interval and kept apart from those inside it."]
    lappend lines {*}[::twindle::char::users::report_lines [::twindle::char::users::summary $entries]]
    save [dict get $options -report] $lines
    ::twindle::char::users::write_table [dict get $options -table] $entries
    puts "users: $cornerName, [llength [dict get $options -cells]] cells, $transients transients, [dict get $options -report]"
}

set commands {kit kit unseen unseen split drive_split trend trend histogram histogram users users constraints constraints}
set command [lindex $argv 0]
if {![dict exists $commands $command]} {
    usage
}
if {[catch {[dict get $commands $command] [lrange $argv 1 end]} problem]} {
    puts stderr "$command: FAILED: $problem"
    exit 1
}
