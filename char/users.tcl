namespace eval ::twindle::char::users {
    variable kinds {cell_rise rise delay cell_fall fall delay rise_transition rise transition fall_transition fall transition}
    variable columns {corner cell arc kind edge table state slew_ps load_ff region last_load_ff
        ngspice_ps shipped_ps written_ps shipped_error_pct written_error_pct}
}

proc ::twindle::char::users::path {view corner cell build} {
    return [file join $build char $view $corner $cell.users.tsv]
}

# LAST LOAD INDEX
# The last load of a table's own axis, in library units, whichever variable it is.
proc ::twindle::char::users::last_load {table} {
    set axis [lsearch -exact [dict get $table variables] total_output_net_capacitance]
    if {$axis < 0} {
        error "table has no total_output_net_capacitance axis"
    }
    return [lindex [dict get $table index_[expr {$axis + 1}]] end]
}

# A point at the last load index is still inside the grid. The index is read in pF and
# the point is stored in farads, so equality is taken within a part in 1e9 of the index.
proc ::twindle::char::users::region {load lastLoad capScale} {
    return [expr {$load <= $lastLoad * $capScale * (1 + 1e-9) ? "inside" : "beyond"}]
}

# POINTS OF ONE CELL
# Both tables of every arc at the slowest side state of each point. The shipped arc
# comes from the corner, the written one from the cell's own library.
proc ::twindle::char::users::cell_entries {corner cell usersPath writtenPath {description ""}} {
    variable kinds
    if {$description eq ""} {
        set description [::twindle::char::cells::load $cell]
    }
    if {![file exists $writtenPath]} {
        error "$cell has no written library at [dict get $corner name], $writtenPath is missing"
    }
    set rows [::twindle::char::rows::read $usersPath]
    set timeScale [dict get $corner header time_scale]
    set capScale [dict get $corner header cap_scale]
    set writtenUnits [::twindle::units [::twindle::read_liberty $writtenPath]]
    set writtenTime [dict get $writtenUnits time_scale]
    set writtenCap [dict get $writtenUnits cap_scale]

    set entries {}
    dict for {arcName arc} [dict get $description arcs] {
        set pin [dict get $arc pin]
        set related [dict get $arc related]
        set arcKinds [::twindle::char::cells::table_kinds $arc]
        set shipped [::twindle::char::corner::arc_tables $corner $cell $pin $related $arcKinds]
        set written [::twindle::char::accuracy::liberty_arc $writtenPath $cell $pin $related $arcKinds]
        if {[catch {::twindle::char::accuracy::slowest_points $rows $cell $arcName \
                [dict keys [dict get $arc states]] "users' points" $arcKinds} points]} {
            error "$usersPath: $points"
        }
        foreach point $points {
            foreach {kind edge table} $kinds {
                if {$kind ni $arcKinds} {
                    continue
                }
                set measured [dict get $point $kind]
                if {!($measured > 0)} {
                    error "$usersPath: $cell $arcName $kind is $measured s, not positive"
                }
                set slew [dict get $point slew]
                set load [dict get $point load]
                set shippedValue [expr {[::twindle::char::accuracy::lookup [dict get $shipped $kind] \
                    [expr {$slew / $timeScale}] [expr {$load / $capScale}]] * $timeScale}]
                set writtenValue [expr {[::twindle::char::accuracy::lookup [dict get $written $kind] \
                    [expr {$slew / $writtenTime}] [expr {$load / $writtenCap}]] * $writtenTime}]
                set lastLoad [last_load [dict get $shipped $kind]]
                lappend entries [dict create corner [dict get $corner name] cell $cell arc $arcName \
                    kind $kind edge $edge table $table state [dict get $point ${kind}_state] \
                    slew $slew load $load region [region $load $lastLoad $capScale] last_load [expr {$lastLoad * $capScale}] \
                    ngspice $measured shipped $shippedValue written $writtenValue \
                    shipped_error [expr {100.0 * ($shippedValue - $measured) / $measured}] \
                    written_error [expr {100.0 * ($writtenValue - $measured) / $measured}]]
            }
        }
    }
    return $entries
}

# SUMMARY
# One entry per cell, arc and table kind. Light and heavy are the least and greatest
# loads of the points, and inside is the greatest load within the shipped grid.
proc ::twindle::char::users::summary {entries} {
    set groups {}
    foreach entry $entries {
        dict lappend groups [list [dict get $entry cell] [dict get $entry arc] [dict get $entry kind]] $entry
    }
    set result {}
    dict for {key group} $groups {
        set loads [lsort -real -unique [lmap entry $group {dict get $entry load}]]
        set slews [lsort -real -unique [lmap entry $group {dict get $entry slew}]]
        set insideLoads {}
        foreach entry $group {
            if {[dict get $entry region] eq "inside"} {
                lappend insideLoads [dict get $entry load]
            }
        }
        set lastInside [lindex [lsort -real $insideLoads] end]
        set first [lindex $group 0]
        set summary [dict create cell [dict get $first cell] arc [dict get $first arc] kind [dict get $first kind] \
            edge [dict get $first edge] table [dict get $first table] last_load [dict get $first last_load] \
            light [lindex $loads 0] heavy [lindex $loads end] last_inside $lastInside slews $slews at {}]
        foreach entry $group {
            dict set summary at [list [dict get $entry slew] [dict get $entry load]] $entry
        }
        foreach region {inside beyond} {
            set chosen [lmap entry $group {expr {[dict get $entry region] eq $region ? $entry : [continue]}}]
            dict set summary $region count [llength $chosen]
            foreach source {shipped written} {
                set value ""
                if {$chosen ne ""} {
                    set value [::twindle::char::accuracy::median [lmap entry $chosen {dict get $entry ${source}_error}]]
                }
                dict set summary $region $source $value
            }
        }
        lappend result $summary
    }
    return $result
}

# The entry of a summary at one transition and load.
proc ::twindle::char::users::at {summary slew load} {
    set key [list $slew $load]
    if {![dict exists $summary at $key]} {
        error "[dict get $summary cell] [dict get $summary arc] [dict get $summary kind] has no point at $slew s, $load F"
    }
    return [dict get $summary at $key]
}

# REPORT
proc ::twindle::char::users::Percent {value} {
    if {$value eq ""} {
        return "    -  "
    }
    return [format "%+6.1f %%" $value]
}

proc ::twindle::char::users::Femto {load} {
    return [format %.4g [expr {$load * 1e15}]]
}

proc ::twindle::char::users::report_lines {summaries} {
    set lines {}
    set previous ""
    foreach summary $summaries {
        set light [dict get $summary light]
        set heavy [dict get $summary heavy]
        set inside [dict get $summary last_inside]
        set edge [dict get $summary edge]
        set table [dict get $summary table]
        set arc "[dict get $summary cell] [dict get $summary arc]"
        if {$arc ne $previous} {
            set previous $arc
            set insideText [expr {$inside eq "" ? "no load of the sweep is inside it" : "last load inside it [Femto $inside] fF"}]
            lappend lines "" "$arc, shipped load index up to [Femto [dict get $summary last_load]] fF, $insideText" \
                [string trimright [format "  %-4s %-10s %9s  %-29s   %-19s" edge table slew "shipped table at" "written table at"]] \
                [format "  %-4s %-10s %9s  %9s %9s %9s   %9s %9s" "" "" ps "[Femto $light] fF" \
                    [expr {$inside eq "" ? "-" : "[Femto $inside] fF"}] "[Femto $heavy] fF" "[Femto $light] fF" "[Femto $heavy] fF"]
        }
        foreach slew [dict get $summary slews] {
            set insideError ""
            if {$inside ne ""} {
                set insideError [dict get [at $summary $slew $inside] shipped_error]
            }
            lappend lines [format "  %-4s %-10s %9.1f  %9s %9s %9s   %9s %9s" $edge $table [expr {$slew * 1e12}] \
                [Percent [dict get [at $summary $slew $light] shipped_error]] [Percent $insideError] \
                [Percent [dict get [at $summary $slew $heavy] shipped_error]] \
                [Percent [dict get [at $summary $slew $light] written_error]] \
                [Percent [dict get [at $summary $slew $heavy] written_error]]]
        }
        foreach region {inside beyond} {
            lappend lines [string trimright [format "  %-4s %-10s median %-6s %2d points, shipped %s, written %s" $edge $table $region \
                [dict get $summary $region count] [Percent [dict get $summary $region shipped]] \
                [Percent [dict get $summary $region written]]]]
        }
    }
    return $lines
}

# TABLE
# One row per point and kind, in ps, fF and %.
proc ::twindle::char::users::write_table {path entries} {
    variable columns
    set rows {}
    foreach entry $entries {
        set row [dict create corner [dict get $entry corner] cell [dict get $entry cell] arc [dict get $entry arc] \
            kind [dict get $entry kind] edge [dict get $entry edge] table [dict get $entry table] state [dict get $entry state] \
            region [dict get $entry region] \
            shipped_error_pct [dict get $entry shipped_error] written_error_pct [dict get $entry written_error]]
        foreach {column key scale} {slew_ps slew 1e12 load_ff load 1e15 last_load_ff last_load 1e15
                ngspice_ps ngspice 1e12 shipped_ps shipped 1e12 written_ps written 1e12} {
            dict set row $column [expr {[dict get $entry $key] * $scale}]
        }
        lappend rows $row
    }
    ::twindle::char::rows::write $path $columns $rows
}
