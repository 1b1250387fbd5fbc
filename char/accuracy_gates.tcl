namespace eval ::twindle::char::accuracy {
    variable unseen_pct 5.0
    variable unseen_ps 2.0
    variable kit_median_pct 25.0
}

# TABLE LOOKUP
# The calculator's lookup. The gate refuses an axis of one point, which the calculator
# would take as constant, because the tables it judges were all written with full axes.
proc ::twindle::char::accuracy::lookup {table transition load} {
    set variables [dict get $table variables]
    if {[llength $variables] != 2} {
        error "table has [llength $variables] axes, two expected"
    }
    foreach key {index_1 index_2} {
        set count [llength [dict get $table $key]]
        if {$count < 2} {
            error "an index needs two values to interpolate, found $count"
        }
    }
    return [::twindle::lookup $table $transition $load]
}

proc ::twindle::char::accuracy::liberty_arc {path cell pin related {kinds {cell_rise cell_fall rise_transition fall_transition}}} {
    set library [::twindle::read_liberty $path]
    set result {}
    foreach kind $kinds {
        dict set result $kind [::twindle::table $cell $related $pin $kind -library $library]
    }
    return $result
}

# UNSEEN POINTS
# Each row: a direct ngspice result at a point the tables never saw (seconds and farads).
# Returns one entry per row and kind of the tables, with the error of the table lookup.
proc ::twindle::char::accuracy::unseen_errors {tables rows timeScale capScale} {
    variable unseen_pct
    variable unseen_ps
    set result {}
    foreach row $rows {
        foreach kind [dict keys $tables] {
            foreach key [list slew load $kind] {
                if {![string is double -strict [dict get $row $key]]} {
                    error "unseen point: $key '[dict get $row $key]' is not a number"
                }
            }
            set measured [dict get $row $kind]
            set predicted [expr {[lookup [dict get $tables $kind] [expr {[dict get $row slew] / $timeScale}] [expr {[dict get $row load] / $capScale}]] * $timeScale}]
            set error [expr {$predicted - $measured}]
            set allowed [expr {max($unseen_pct / 100.0 * abs($measured), $unseen_ps * 1e-12)}]
            lappend result [dict create kind $kind slew [dict get $row slew] load [dict get $row load] \
                measured $measured predicted $predicted error $error allowed $allowed \
                percent [expr {100.0 * $error / $measured}] pass [expr {abs($error) <= $allowed}]]
        }
    }
    return $result
}

# SLOWEST SIDE STATE
# Direct runs of one arc to the slowest state at each point, as the written table holds
# it. Every state must be there at every point, or the slowest could be missing.
proc ::twindle::char::accuracy::slowest_points {rows cell arcName states what
        {kinds {cell_rise cell_fall rise_transition fall_transition}}} {
    set arcRows [lmap row $rows {expr {[dict get $row arc] eq $arcName ? $row : [continue]}}]
    if {$arcRows eq ""} {
        error "$cell $arcName has no $what"
    }
    set found [lsort -unique [lmap row $arcRows {dict get $row state}]]
    if {$found ne [lsort $states]} {
        error "$cell $arcName has $what for the states '$found', not for every state"
    }
    set perPoint {}
    foreach row $arcRows {
        dict lappend perPoint [list [dict get $row slew] [dict get $row load]] [dict get $row state]
    }
    dict for {point pointStates} $perPoint {
        if {[lsort $pointStates] ne $found} {
            error "$cell $arcName point $point has the states '[lsort $pointStates]', not every state once"
        }
    }
    return [::twindle::char::method::slowest $arcRows $kinds]
}

# The entry whose error uses most of its allowance.
proc ::twindle::char::accuracy::worst {entries} {
    if {[llength $entries] == 0} {
        error "no entries to judge"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {abs([dict get $entry error]) / [dict get $entry allowed] > abs([dict get $best error]) / [dict get $best allowed]} {
            set best $entry
        }
    }
    return $best
}

# KIT MEDIAN
proc ::twindle::char::accuracy::median {values} {
    if {[llength $values] == 0} {
        error "median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# Counts of signed percentage errors in bins of width %, keyed by the bin's number
# (bin n holds n * width up to (n + 1) * width).
proc ::twindle::char::accuracy::bins {values {width 5.0}} {
    set bins {}
    foreach value $values {
        set bin [expr {int(floor($value / $width))}]
        dict incr bins $bin
    }
    return $bins
}

# A text histogram of signed percentage errors in 5 % bins.
proc ::twindle::char::accuracy::histogram {values {width 5.0}} {
    set bins [bins $values $width]
    set lines {}
    foreach bin [lsort -integer [dict keys $bins]] {
        set low [expr {$bin * $width}]
        lappend lines [format "%+6.0f to %+4.0f %% | %s %d" $low [expr {$low + $width}] [string repeat # [dict get $bins $bin]] [dict get $bins $bin]]
    }
    return $lines
}

# Counts of every class in the same bins, one row per bin from the lowest to the highest
# that any class reaches, for a plot. The first column is the bin's lower edge, in %
# unless another label is given.
proc ::twindle::char::accuracy::histogram_table {classes {width 5.0} {label low_pct}} {
    if {[dict size $classes] == 0} {
        error "no classes to count"
    }
    set counts {}
    set every {}
    dict for {class errors} $classes {
        dict set counts $class [bins $errors $width]
        lappend every {*}[dict keys [dict get $counts $class]]
    }
    set every [lsort -integer $every]
    set rows [list [list $label {*}[dict keys $classes]]]
    for {set bin [lindex $every 0]} {$bin <= [lindex $every end]} {incr bin} {
        set row [list [format %g [expr {$bin * $width}]]]
        dict for {class binCounts} $counts {
            lappend row [expr {[dict exists $binCounts $bin] ? [dict get $binCounts $bin] : 0}]
        }
        lappend rows $row
    }
    return $rows
}

# KIT COMPARISON
# Rows of signoff's reference CSV: cell, arc, timing_type, table, index, own_ps, kit_ps,
# of one family. Delay and transition rows must have a positive kit value. Constraint
# rows (setup, hold, recovery, removal, width) may have any sign, since the kit's own
# setup and hold change sign inside one table.
proc ::twindle::char::accuracy::kit_rows {path {family delay}} {
    if {$family ni {delay constraint}} {
        error "family '$family' is not delay or constraint"
    }
    set lines [split [string trimright [::twindle::read_text $path "reference CSV"] "\n"] "\n"]
    set expected {cell arc timing_type table index own_ps kit_ps}
    if {[split [lindex $lines 0] ,] ne $expected} {
        error "$path: header is '[lindex $lines 0]', expected '[join $expected ,]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $expected]} {
            error "$path:$number: [llength $fields] fields, expected [llength $expected]"
        }
        set row {}
        foreach key $expected field $fields {
            dict set row $key $field
        }
        foreach key {own_ps kit_ps} {
            if {![string is double -strict [dict get $row $key]]} {
                error "$path:$number: $key '[dict get $row $key]' is not a number"
            }
        }
        set type [dict get $row timing_type]
        if {$type in $::twindle::constraint_types} {
            set rowFamily constraint
        } elseif {$type in $::twindle::delay_types} {
            set rowFamily delay
        } else {
            error "$path:$number: timing_type '$type' is neither a delay nor a constraint type"
        }
        if {$rowFamily ne $family} {
            continue
        }
        if {$family eq "delay" && !([dict get $row kit_ps] > 0)} {
            error "$path:$number: kit value [dict get $row kit_ps] is not positive"
        }
        lappend rows $row
    }
    if {$rows eq ""} {
        error "$path: no [expr {$family eq "delay" ? "delay or transition" : "constraint"}] rows"
    }
    return $rows
}

# Constraint classes are one timing_type with one table kind, and their errors are the
# differences in ps, because a relative error has no meaning where the kit's value
# crosses zero.
proc ::twindle::char::accuracy::constraint_classes {rows} {
    set classes {}
    foreach row $rows {
        dict lappend classes "[dict get $row timing_type] [dict get $row table]" \
            [expr {[dict get $row own_ps] - [dict get $row kit_ps]}]
    }
    return $classes
}

# A class is one arc kind with one table kind, so that no arc hides behind the others.
proc ::twindle::char::accuracy::kit_classes {rows} {
    set classes {}
    foreach row $rows {
        set class "[dict get $row arc] [dict get $row table]"
        dict lappend classes $class [expr {100.0 * ([dict get $row own_ps] - [dict get $row kit_ps]) / [dict get $row kit_ps]}]
    }
    return $classes
}

# Median absolute error of each class against the bar, worst class first.
proc ::twindle::char::accuracy::kit_verdicts {classes} {
    variable kit_median_pct
    set result {}
    dict for {class errors} $classes {
        set absolute [median [lmap error $errors {expr {abs($error)}}]]
        lappend result [dict create class $class count [llength $errors] median $absolute \
            signed [median $errors] pass [expr {$absolute <= $kit_median_pct}]]
    }
    # the median is the sixth element of each entry
    return [lsort -real -decreasing -index 5 $result]
}
