#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] load.tcl]

namespace eval ::twindle::char::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable load 8.705e-15 ;# third point of the load sweep (F)
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
}

proc usage {} {
    puts stderr "usage: datasheet.tcl -corners LIST -cells LIST \[-build DIR\] \[-output FILE\]"
    exit 2
}

# LIBRARY HEADER
# Delay and transition thresholds of one library, which must be the same for rise and fall.
proc ::twindle::char::datasheet::thresholds {header} {
    set result {}
    foreach {name rise fall} {
        input input_threshold_pct_rise input_threshold_pct_fall
        output output_threshold_pct_rise output_threshold_pct_fall
        lower slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        upper slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    } {
        if {[dict get $header $rise] != [dict get $header $fall]} {
            error "[dict get $header source]: $rise is [dict get $header $rise] but $fall is [dict get $header $fall]"
        }
        dict set result $name [dict get $header $rise]
    }
    return $result
}

# SIGNED CORNERS
# The corners of the signoff configuration. Every other corner is a study.
proc ::twindle::char::datasheet::signed_corners {} {
    variable root
    set path [file join $root signoff twindle.toml]
    set lines [split [::twindle::read_text $path "signoff configuration"] "\n"]
    set corners {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[\[corner\]\]"}]
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend corners $name
        }
    }
    return $corners
}

# GRID
proc ::twindle::char::datasheet::axis {table variable} {
    set position [lsearch -exact [dict get $table variables] $variable]
    if {$position < 0} {
        error "no $variable axis"
    }
    return [dict get $table index_[expr {$position + 1}]]
}

# A reference point that falls between two index values would be interpolated, and the
# row would no longer be the table's own, so it is refused.
proc ::twindle::char::datasheet::on_grid {table variable value} {
    set index [axis $table $variable]
    foreach point $index {
        if {abs($point - $value) <= 1e-6 * abs($value)} {
            return $point
        }
    }
    error "$variable [format %.6g $value] is not on the grid ([join $index {, }])"
}

proc ::twindle::char::datasheet::drive {cell} {
    if {![regexp {^sky130_fd_sc_hd__(\w+)_(\d+)$} $cell -> base strength]} {
        error "$cell: no drive strength in the name"
    }
    return [list $base $strength]
}

# ROWS
# One row per arc of the cell description, in ps, read from the per-cell library.
proc ::twindle::char::datasheet::cell_rows {build corner cell} {
    variable load
    variable kinds
    set path [file join $build lib extracted $corner $cell.lib]
    if {![file isfile $path]} {
        error "$path: no library for $cell at $corner"
    }
    set description [::twindle::char::cells::load $cell]
    lassign [drive $cell] base strength

    set library [::twindle::read_liberty $path]
    set header [::twindle::header $library]
    set units [::twindle::units $library]
    set timeScale [dict get $units time_scale]
    set libraryLoad [expr {$load / [dict get $units cap_scale]}]
    set arcs [::twindle::arcs $cell -library $library]

    set rows {}
    dict for {arcName arc} [dict get $description arcs] {
        set pin [dict get $arc pin]
        set related [dict get $arc related]
        set label "$cell $related to $pin"

        # timing group
        set found [lmap entry $arcs {
            if {[dict get $entry from] ne $related || [dict get $entry to] ne $pin} continue
            set entry
        }]
        if {[llength $found] == 0} {
            error "$path: $cell has no timing arc from $related to $pin"
        }
        foreach entry $found {
            foreach key {timing_type timing_sense} {
                if {[dict get $entry $key] ne [dict get $arc $key]} {
                    error "$path: $label has $key [dict get $entry $key], the cell description gives [dict get $arc $key]"
                }
            }
        }

        # reference point
        set arcKinds [::twindle::char::cells::table_kinds $arc]
        set transition [lindex [axis [::twindle::table $cell $related $pin [lindex $arcKinds 0] -library $library] \
            input_net_transition] 0]
        set row [dict create cell $cell base $base drive $strength from $related to $pin \
            transition [expr {$transition * $timeScale / 1e-12}]]
        foreach kind $kinds {
            if {$kind ni $arcKinds} {
                dict set row $kind none
                continue
            }
            set table [::twindle::table $cell $related $pin $kind -library $library]
            if {[catch {
                set x [on_grid $table input_net_transition $transition]
                set y [on_grid $table total_output_net_capacitance $libraryLoad]
            } problem]} {
                error "$path: $label $kind: $problem"
            }
            dict set row $kind [expr {[::twindle::lookup $table $x $y] * $timeScale / 1e-12}]
        }
        lappend rows $row
    }
    return [dict create path $path thresholds [thresholds $header] rows $rows \
        constraints [constraint_rows $library $description $timeScale] \
        conditions [dict create nom_voltage [dict get $header nom_voltage] nom_temperature [dict get $header nom_temperature]]]
}

# SETUP AND HOLD OF D
# At the first related and constrained transition of each table, both grid points. A
# cell whose description has constraints of D but whose library has none at this
# corner gives a row without figures, which the document marks as not characterised.
proc ::twindle::char::datasheet::constraint_rows {library description timeScale} {
    set cell [dict get $description name]
    if {![dict exists $description constraints D]} {
        return {}
    }
    lassign [drive $cell] base strength
    set related [dict get $description constraints D related]
    set row [dict create base $base drive $strength related $related]
    set written [lmap arc [::twindle::arcs $cell -library $library] {
        if {[dict get $arc to] ne "D" || [dict get $arc from] ne $related} continue
        dict get $arc timing_type
    }]
    if {"setup_rising" ni $written && "hold_rising" ni $written} {
        return [list $row]
    }
    foreach type {setup_rising hold_rising} {
        foreach edge {rise fall} {
            # The first index of both axes is the first value whichever order they come in.
            set table [::twindle::table $cell $related D ${edge}_constraint -library $library -timing_type $type]
            dict set row transitions [lmap variable {related_pin_transition constrained_pin_transition} {
                expr {[lindex [axis $table $variable] 0] * $timeScale / 1e-12}
            }]
            dict set row ${type}_$edge [expr {[lindex [dict get $table values] 0 0] * $timeScale / 1e-12}]
        }
    }
    return [list $row]
}

# RST
proc ::twindle::char::datasheet::percent {value} {
    return "[format %g $value] %"
}

proc ::twindle::char::datasheet::Figure {value} {
    if {$value eq "none"} {
        return $value
    }
    return [format %.1f $value]
}

proc ::twindle::char::datasheet::simple_table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set border [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $border]
    foreach row [concat [list $header] $rows] {
        lappend lines [string trimright [join [lmap width $widths cell $row {format %-*s $width $cell}] "  "]]
        if {[llength $lines] == 2} {
            lappend lines $border
        }
    }
    lappend lines $border
    return [join $lines "\n"]
}

proc ::twindle::char::datasheet::command_line {arguments} {
    set words [list tclsh $::argv0]
    foreach argument $arguments {
        if {$argument eq "" || [regexp {\s} $argument]} {
            set argument "\"$argument\""
        }
        lappend words $argument
    }
    return [join $words " "]
}

proc ::twindle::char::datasheet::join_words {words} {
    if {[llength $words] < 2} {
        return [lindex $words 0]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc ::twindle::char::datasheet::document {corners sheets arguments} {
    variable load
    variable kinds
    set signed [signed_corners]
    set first [dict get [lindex [dict values $sheets] 0] thresholds]
    set transitions {}
    foreach sheet [dict values $sheets] {
        foreach row [dict get $sheet rows] {
            set value [format %.1f [dict get $row transition]]
            if {$value ni $transitions} {
                lappend transitions $value
            }
        }
    }

    # introduction
    set text "Datasheet\n=========\n\n"
    set paragraph "This file is generated by ``char/datasheet.tcl`` from the per-cell Liberty files in\
        ``build/lib/extracted/`` and should not be edited by hand."
    set signedHere {}
    set studyHere {}
    foreach corner $corners {
        if {$corner in $signed} {
            lappend signedHere $corner
        } else {
            lappend studyHere $corner
        }
    }
    if {[llength $signedHere] == 1} {
        append paragraph " The $signedHere figures are those of the signed library ``build/lib/twindle__$signedHere.lib``."
    } elseif {[llength $signedHere] > 1} {
        append paragraph " The [join_words $signedHere] corners are signed."
    }
    if {[llength $studyHere] == 1} {
        append paragraph " The $studyHere corner is a study outside the signed library (``signoff/pending``)."
    } elseif {[llength $studyHere] > 1} {
        append paragraph " The [join_words $studyHere] corners are studies outside the signed library (``signoff/pending``)."
    }
    append text $paragraph "\n\n"

    append text "Each row gives one delay arc of a cell at a single point of its tables, the first input-transition\
        index of the arc ([join_words $transitions] ps) and a load of [format %g [expr {$load * 1e15}]] fF, which is\
        the third point of the load sweep. Both are grid points, so the figures are the tables' own values and\
        nothing is interpolated. Delays are measured from [percent [dict get $first input]] of the input to\
        [percent [dict get $first output]] of the output and transitions from [format %g [dict get $first lower]] to\
        [percent [dict get $first upper]] of the supply, as in the library header. Cells are listed by their\
        sky130_fd_sc_hd base name and drive strength, and every figure is in ps.\n\n"

    # arcs without rise tables
    set fallOnly {}
    foreach sheet [dict values $sheets] {
        foreach row [dict get $sheet rows] {
            set label "[dict get $row from] to [dict get $row to] of [dict get $row base]_[dict get $row drive]"
            if {[dict get $row cell_rise] eq "none" && $label ni $fallOnly} {
                lappend fallOnly $label
            }
        }
    }
    if {[llength $fallOnly] > 0} {
        append text "A clear arc ([join_words $fallOnly]) only pulls its output low and has no rise tables,\
            so its rise figures read none.\n\n"
    }

    append text "The file was written on [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1] by::\n\n"
    append text "    [command_line $arguments]\n"

    # one table per corner
    foreach corner $corners {
        set sheet [dict get $sheets $corner]
        set conditions [dict get $sheet conditions]
        append text "\n$corner\n[string repeat - [string length $corner]]\n\n"
        set kind [expr {$corner in $signed ? "Signed corner" : "Study corner"}]
        append text "$kind at [format %g [dict get $conditions nom_voltage]] V and\
            [format %g [dict get $conditions nom_temperature]] \u00b0C.\n\n"
        set rows [lmap row [dict get $sheet rows] {
            list [dict get $row base] [dict get $row drive] "[dict get $row from] to [dict get $row to]" \
                {*}[lmap kind $kinds {Figure [dict get $row $kind]}]
        }]
        append text [simple_table {Cell Drive Arc {Rise delay} {Fall delay} {Rise transition} {Fall transition}} $rows] "\n"

        # setup and hold
        set constraintRows {}
        set points {}
        foreach row [dict get $sheet constraints] {
            if {![dict exists $row transitions]} {
                lappend constraintRows [list [dict get $row base] [dict get $row drive] "D against [dict get $row related]" \
                    {not characterised} {} {} {}]
                continue
            }
            lappend points [join [lmap value [dict get $row transitions] {format %.1f $value}] " and "]
            lappend constraintRows [list [dict get $row base] [dict get $row drive] "D against [dict get $row related]" \
                {*}[lmap key {setup_rising_rise setup_rising_fall hold_rising_rise hold_rising_fall} {format %.1f [dict get $row $key]}]]
        }
        if {$constraintRows ne ""} {
            set at [expr {$points eq "" ? "" : " ([join_words [lsort -unique $points]] ps)"}]
            append text "\nSetup and hold of D at the first related and constrained transitions$at, in ps.\
                Rise and fall name the edge of D.\n\n"
            append text [simple_table {Cell Drive Check {Setup rise} {Setup fall} {Hold rise} {Hold fall}} $constraintRows] "\n"
        }
    }
    return $text
}

# MAIN
if {[catch {::twindle::options $argv [dict create -corners {} -cells {} -build build -output ""] {-corners -cells}} options]} {
    puts stderr "datasheet.tcl: $options"
    usage
}

# Every library is read before the failures are counted, so that one run names them all.
set failures 0
set sheets {}
set thresholds ""
foreach corner [dict get $options -corners] {
    set sheet {}
    foreach cell [dict get $options -cells] {
        if {[catch {::twindle::char::datasheet::cell_rows [dict get $options -build] $corner $cell} result]} {
            puts stderr "datasheet: FAILED $corner $cell: $result"
            incr failures
            continue
        }
        if {$thresholds eq ""} {
            set thresholds [dict get $result thresholds]
            set thresholdSource [dict get $result path]
        } elseif {[dict get $result thresholds] ne $thresholds} {
            puts stderr "datasheet: FAILED $corner $cell: thresholds of [dict get $result path] differ from $thresholdSource"
            incr failures
        }
        dict set sheet thresholds [dict get $result thresholds]
        dict set sheet conditions [dict get $result conditions]
        dict lappend sheet rows {*}[dict get $result rows]
        dict lappend sheet constraints {*}[dict get $result constraints]
    }
    dict set sheets $corner $sheet
}
if {$failures > 0} {
    puts stderr "datasheet: $failures failures, nothing written"
    exit 1
}

if {[catch {::twindle::char::datasheet::document [dict get $options -corners] $sheets $argv} text]} {
    puts stderr "datasheet: FAILED: $text"
    exit 1
}
set output [dict get $options -output]
if {$output eq ""} {
    fconfigure stdout -encoding utf-8
    puts -nonewline $text
} else {
    file mkdir [file dirname $output]
    set channel [open $output.tmp w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.tmp $output
    puts "datasheet: $output"
}
