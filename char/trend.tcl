namespace eval ::twindle::char::trend {
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
}

# CORNER AND CSV PAIRS
# A corner may come with several CSVs (registers and control cells), whose rows are pooled.
proc ::twindle::char::trend::pairs {words} {
    set result {}
    foreach word $words {
        if {![regexp {^([^=]+)=(.+)$} $word -> corner path]} {
            error "'$word' is not corner=reference.csv"
        }
        if {[list $corner $path] in $result} {
            error "$corner=$path is given twice"
        }
        lappend result [list $corner $path]
    }
    if {$result eq ""} {
        error "no corner=reference.csv pairs"
    }
    return $result
}

# ERRORS OF ONE CORNER
proc ::twindle::char::trend::summary {errors} {
    return [dict create count [llength $errors] signed [::twindle::char::accuracy::median $errors] \
        absolute [::twindle::char::accuracy::median [lmap error $errors {expr {abs($error)}}]]]
}

proc ::twindle::char::trend::summaries {rows} {
    set result {}
    dict for {class errors} [::twindle::char::accuracy::kit_classes $rows] {
        dict set result $class [summary $errors]
    }
    return $result
}

# Rows of one corner from all of its CSVs. A cell in two CSVs of one corner would be
# counted twice, so it is refused, and so is an asked cell that no CSV holds.
proc ::twindle::char::trend::corner_rows {paths cells} {
    set rows {}
    set owner {}
    foreach path $paths {
        set fileRows [::twindle::char::accuracy::kit_rows $path]
        foreach cell [lsort -unique [lmap row $fileRows {dict get $row cell}]] {
            if {[dict exists $owner $cell]} {
                error "$cell is in both [dict get $owner $cell] and $path"
            }
            dict set owner $cell $path
        }
        lappend rows {*}$fileRows
    }
    if {$cells eq ""} {
        return $rows
    }
    foreach cell $cells {
        if {![dict exists $owner $cell]} {
            error "no row of $cell in [join $paths {, }]"
        }
    }
    return [lmap row $rows {expr {[dict get $row cell] in $cells ? $row : [continue]}}]
}

# CORNERS
# Supply and temperature come from the operating conditions of the shipped Liberty, never
# from the corner's name. liberties maps a corner to another Liberty file, for tests.
proc ::twindle::char::trend::collect {pairs cells line {liberties {}}} {
    set paths {}
    foreach pair $pairs {
        dict lappend paths {*}$pair
    }
    set entries {}
    dict for {name cornerPaths} $paths {
        set liberty [expr {[dict exists $liberties $name] ? [dict get $liberties $name] : ""}]
        set corner [::twindle::char::corner::load $name $liberty]
        set rows [corner_rows $cornerPaths $cells]
        set perCell {}
        foreach cell [lsort -unique [lmap row $rows {dict get $row cell}]] {
            dict set perCell $cell [summaries [lmap row $rows {expr {[dict get $row cell] eq $cell ? $row : [continue]}}]]
        }
        lappend entries [dict create corner $name process [dict get $corner section] \
            temperature [dict get $corner temp] supply [dict get $corner vdd] sources $cornerPaths \
            line [expr {[dict get $corner section] eq $line}] count [llength $rows] \
            classes [summaries $rows] cells $perCell]
    }
    return [order $entries $line]
}

# The corners of the line by supply, then the others by name. A line must hold one
# temperature and one corner per supply, or the trend mixes two effects.
proc ::twindle::char::trend::order {entries line} {
    set onLine [lmap entry $entries {expr {[dict get $entry line] ? $entry : [continue]}}]
    set apart [lmap entry $entries {expr {[dict get $entry line] ? [continue] : $entry}}]
    if {$onLine eq ""} {
        error "no corner of process $line to draw the line"
    }
    set temperatures [lsort -unique -real [lmap entry $onLine {dict get $entry temperature}]]
    if {[llength $temperatures] > 1} {
        error "the $line corners are at [join $temperatures {, }] C, not at one temperature"
    }
    set supplies [lmap entry $onLine {dict get $entry supply}]
    if {[llength [lsort -unique -real $supplies]] != [llength $supplies]} {
        error "two $line corners have the same supply"
    }
    return [concat [lsort -real -command ::twindle::char::trend::BySupply $onLine] \
        [lsort -command ::twindle::char::trend::ByName $apart]]
}

proc ::twindle::char::trend::BySupply {first second} {
    return [expr {[dict get $first supply] < [dict get $second supply] ? -1 : [dict get $first supply] > [dict get $second supply]}]
}

proc ::twindle::char::trend::ByName {first second} {
    return [string compare [dict get $first corner] [dict get $second corner]]
}

# CLASSES
# Classes by arc, then in the usual order of the table kinds.
proc ::twindle::char::trend::classes {summaries} {
    variable kinds
    set keys {}
    foreach summary $summaries {
        foreach class [dict keys $summary] {
            if {$class ni $keys} {
                lappend keys $class
            }
        }
    }
    set decorated [lmap class $keys {
        set kind [lindex $class end]
        set rank [lsearch -exact $kinds $kind]
        list [lrange $class 0 end-1] [expr {$rank < 0 ? [llength $kinds] : $rank}] $kind $class
    }]
    return [lmap item [lsort -index 0 [lsort -integer -index 1 [lsort -index 2 $decorated]]] {lindex $item 3}]
}

# TEXT TABLE
proc ::twindle::char::trend::apart_note {entries line} {
    set first [lindex $entries 0]
    set apart [lmap entry $entries {
        expr {[dict get $entry line] ? [continue] : [format "%s (%s, %g C)" [dict get $entry corner] [dict get $entry process] [dict get $entry temperature]]}
    }]
    set note [format "The %s corners at %g C form the line." $line [dict get $first temperature]]
    if {$apart ne ""} {
        append note " [join $apart {, }] [expr {[llength $apart] > 1 ? "are of" : "is of"}] another process or temperature and [expr {[llength $apart] > 1 ? "sit" : "sits"}] apart from it."
    }
    return $note
}

proc ::twindle::char::trend::block {title entries key} {
    set summaries [lmap entry $entries {GetPath $entry $key}]
    set classes [classes $summaries]
    set widths [lmap class $classes {expr {max([string length $class], 13)}}]
    set head [format "%-14s %-7s %6s %7s" corner process temp supply]
    foreach class $classes width $widths {
        append head "  " [format "%-*s" $width $class]
    }
    set lines [list $title $head]
    foreach entry $entries summary $summaries {
        set text [format "%-14s %-7s %4g C %5.2f V" [dict get $entry corner] [dict get $entry process] [dict get $entry temperature] [dict get $entry supply]]
        foreach class $classes width $widths {
            if {[dict exists $summary $class]} {
                set cell [format "%+5.1f (%.1f)" [dict get $summary $class signed] [dict get $summary $class absolute]]
            } else {
                set cell "-"
            }
            append text "  " [format "%-*s" $width $cell]
        }
        lappend lines [string trimright $text]
    }
    return $lines
}

proc ::twindle::char::trend::GetPath {entry key} {
    return [expr {[dict exists $entry {*}$key] ? [dict get $entry {*}$key] : {}}]
}

proc ::twindle::char::trend::text {entries line} {
    set lines [list "Kit error against supply, written by char/accuracy.tcl trend" \
        "Error is (own - kit) / kit at the kit's index points. Each entry is the signed median with the median |error| in brackets, in %." \
        "Supply and temperature are the operating conditions of each corner's shipped Liberty." \
        [apart_note $entries $line] "" "Reference CSVs:"]
    foreach entry $entries {
        lappend lines "  [dict get $entry corner], [dict get $entry count] points: [join [dict get $entry sources] {, }]"
    }
    lappend lines "" {*}[block "Every cell" $entries classes]
    set cells [lsort -unique [concat {*}[lmap entry $entries {dict keys [dict get $entry cells]}]]]
    foreach cell $cells {
        set holding [lmap entry $entries {expr {[dict exists $entry cells $cell] ? $entry : [continue]}}]
        lappend lines "" {*}[block $cell $holding [list cells $cell]]
    }
    return $lines
}

# TSV
# One row per corner, cell and class. The cell "every" pools every cell of the corner.
proc ::twindle::char::trend::table {entries} {
    set rows [list [join {corner process temperature_c supply_v on_line cell class count signed_median_pct absolute_median_pct} \t]]
    foreach entry $entries {
        set groups [list every [dict get $entry classes]]
        dict for {cell summaries} [dict get $entry cells] {
            lappend groups $cell $summaries
        }
        foreach {cell summaries} $groups {
            foreach class [classes [list $summaries]] {
                set summary [dict get $summaries $class]
                lappend rows [join [list [dict get $entry corner] [dict get $entry process] [format %g [dict get $entry temperature]] \
                    [format %g [dict get $entry supply]] [dict get $entry line] $cell $class [dict get $summary count] \
                    [format %.2f [dict get $summary signed]] [format %.2f [dict get $summary absolute]]] \t]
            }
        }
    }
    return $rows
}

# PLOT DATA
# Supply down the rows and the signed median of every class across, for gnuplot, pooled
# over the cells or of one cell. A class that a corner does not hold is NaN, which
# gnuplot leaves out of the line.
proc ::twindle::char::trend::plot_data {entries sources {cell ""}} {
    set key [expr {$cell eq "" ? "classes" : [list cells $cell]}]
    set holding [lmap entry $entries {expr {[GetPath $entry $key] ne "" ? $entry : [continue]}}]
    if {$holding eq ""} {
        error "no corner holds $cell"
    }
    set classes [classes [lmap entry $holding {GetPath $entry $key}]]
    set which [expr {$cell eq "" ? "" : ", $cell only"}]
    set rows [list "# written by char/accuracy.tcl trend from $sources$which" \
        [join [list corner supply_v on_line {*}$classes] \t]]
    foreach entry $holding {
        set row [list [dict get $entry corner] [format %g [dict get $entry supply]] [dict get $entry line]]
        foreach class $classes {
            if {[dict exists [GetPath $entry $key] $class]} {
                lappend row [format %.2f [dict get [GetPath $entry $key] $class signed]]
            } else {
                lappend row NaN
            }
        }
        lappend rows [join $row \t]
    }
    return $rows
}
