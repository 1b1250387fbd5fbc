if {[info commands ::twindle::char::spef_net::read_figures] eq ""} {
    source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] char spef_net.tcl]
}

namespace eval ::twindle::spef_tables {
    variable columns {case driver transition output_edge pin kind value}
    variable kinds {delay transition}
    variable sources {ngspice calculator opensta_dmp opensta_arnoldi calculator_lumped}
    variable reference ngspice
}

# EXCHANGE TABLES
# One row per figure, keyed by case, driver, transition, output edge, pin and kind, in ns.
proc ::twindle::spef_tables::Number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc ::twindle::spef_tables::key {case driver transition edge pin kind} {
    if {![Number $transition]} {
        error "transition '$transition' is not a number"
    }
    return [list $case $driver [format %.6g [expr {double($transition)}]] $edge $pin $kind]
}

# The bench's reader and writer of the exchange format, with the rows keyed here.
proc ::twindle::spef_tables::read_rows {path} {
    set rows {}
    foreach row [::twindle::char::spef_net::read_figures $path] {
        dict set rows [key {*}[lmap column {case driver transition output_edge pin kind} {dict get $row $column}]] \
            [expr {double([dict get $row value])}]
    }
    return $rows
}

proc ::twindle::spef_tables::write_rows {path rows} {
    variable columns
    set figures {}
    dict for {key value} $rows {
        set row {}
        foreach column $columns field [concat $key [list $value]] {
            dict set row $column $field
        }
        lappend figures $row
    }
    ::twindle::char::spef_net::write_figures $path $figures
}

# REPORT_CHECKS PATH
# One path of report_checks -fields {slew cap input_pins}. Every number is placed in its
# column by the right edge of the column's title, so that a row without a capacitance
# is read the same as one with it. Returns one dict per pin (pin, edge, cell, slew,
# delay, time and cap where printed).
proc ::twindle::spef_tables::parse_path {text} {
    set lines [split $text \n]
    set columns {}
    set pins {}
    set starts 0
    set inside 0
    set separators 0
    set number 0
    foreach line $lines {
        incr number
        set trimmed [string trim $line]
        if {[string match Startpoint:* $trimmed]} {
            incr starts
            continue
        }
        if {[regexp {^\s+Cap\s+Slew\s+Delay\s+Time\s+Description\s*$} $line]} {
            foreach title {Cap Slew Delay Time} {
                set first [string first $title $line]
                dict set columns [expr {$first + [string length $title]}] [string tolower $title]
            }
            continue
        }
        if {[regexp {^-{10,}$} $trimmed]} {
            incr separators
            set inside [expr {$separators % 2}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$columns eq ""} {
            error "report_checks line $number: path rows before the column titles"
        }

        # PATH ROWS
        if {[regexp {^(.*?)\s([\^v]) (\S+) \((\S+)\)$} $line -> numbers symbol pin cell]} {
            set row [dict create pin $pin edge [dict get {^ rise v fall} $symbol] cell $cell line $number]
            foreach {range} [regexp -all -indices -inline {\S+} $numbers] {
                lassign $range first last
                set value [string range $numbers $first $last]
                set end [expr {$last + 1}]
                if {![dict exists $columns $end]} {
                    error "report_checks line $number: '$value' is under no column"
                }
                if {![Number $value]} {
                    error "report_checks line $number: garbled [dict get $columns $end] '$value'"
                }
                dict set row [dict get $columns $end] [expr {double($value)}]
            }
            foreach key {slew delay time} {
                if {![dict exists $row $key]} {
                    error "report_checks line $number: $pin has no $key"
                }
            }
            lappend pins $row
            continue
        }
        if {[regexp {^(\S+\s+)*(input external delay|data arrival time|clock \S+ \((rise|fall) edge\)|clock network delay \(\S+\)|clock source latency)$} $trimmed]} {
            continue
        }
        error "report_checks line $number: garbled path row '$trimmed'"
    }
    if {$starts != 1} {
        error "report_checks printed $starts paths, one is needed"
    }
    if {$pins eq ""} {
        error "report_checks printed a path without pin rows"
    }
    return $pins
}

# One pin of a parsed path, with its edge checked.
proc ::twindle::spef_tables::path_pin {pins pin edge} {
    foreach row $pins {
        if {[dict get $row pin] eq $pin} {
            if {[dict get $row edge] ne $edge} {
                error "report_checks: $pin is on a [dict get $row edge] edge, $edge is needed"
            }
            return $row
        }
    }
    error "report_checks: no row of $pin in the path"
}

# PI MODELS OF REPORT_DCALC
# The dmp calculators print the driver's pi model and its effective capacitance, and
# the slew of the driver's waveform, which parse_dcalc does not read. OpenSTA names the
# capacitance at the driver C2 and the far one C1.
proc ::twindle::spef_tables::parse_pi {text} {
    set blocks {}
    set block {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> from fromSymbol to toSymbol]} {
            if {$block ne ""} {
                lappend blocks $block
            }
            set block [dict create from $from from_edge [dict get {^ rise v fall} $fromSymbol] \
                to $to to_edge [dict get {^ rise v fall} $toSymbol] line $number]
            continue
        }
        if {[string match {Pi model*} $line]} {
            if {$block eq ""} {
                error "report_dcalc line $number: pi model outside an arc"
            }
            if {![regexp {^Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=(\S+)$} $line -> near resistance far ceff]} {
                error "report_dcalc line $number: garbled pi model '$line'"
            }
            foreach value [list $near $resistance $far $ceff] {
                if {![Number $value]} {
                    error "report_dcalc line $number: garbled pi model value '$value'"
                }
            }
            dict set block pi [dict create near [expr {double($near)}] r [expr {double($resistance)}] \
                far [expr {double($far)}]]
            dict set block ceff [expr {double($ceff)}]
            continue
        }
        if {[regexp {^Driver waveform slew\s*=\s*(.*)$} $line -> value]} {
            if {$block eq "" || ![Number $value]} {
                error "report_dcalc line $number: garbled driver waveform slew '$line'"
            }
            dict set block waveform_slew [expr {double($value)}]
        }
    }
    if {$block ne ""} {
        lappend blocks $block
    }
    return $blocks
}

# One arc of a dmp report_dcalc, with its delay and slew from parse_dcalc and its pi
# model, Ceff and driver waveform slew, all of which must be printed.
proc ::twindle::spef_tables::dmp_arc {text inputEdge edge} {
    set delays [::twindle::sta::parse_dcalc $text]
    set models [parse_pi $text]
    if {[llength $delays] != [llength $models]} {
        error "report_dcalc: [llength $delays] arcs with delays, [llength $models] arcs in all"
    }
    set found {}
    foreach block $delays model $models {
        if {[dict get $block from_edge] eq $inputEdge && [dict get $block to_edge] eq $edge} {
            if {$found ne ""} {
                error "report_dcalc: two $inputEdge -> $edge arcs"
            }
            set found [dict merge $block $model]
        }
    }
    if {$found eq ""} {
        error "report_dcalc printed no $inputEdge -> $edge arc"
    }
    foreach key {pi ceff waveform_slew} name {{pi model} Ceff {driver waveform slew}} {
        if {![dict exists $found $key]} {
            error "report_dcalc printed no $name for the $inputEdge -> $edge arc"
        }
    }
    return $found
}

# JOIN
# Every source must hold exactly the rows of the reference, so a missing or an extra
# row fails.
proc ::twindle::spef_tables::join_sources {tables} {
    variable sources
    variable reference
    foreach source $sources {
        if {![dict exists $tables $source]} {
            error "no $source table"
        }
    }
    set keys [lsort [dict keys [dict get $tables $reference]]]
    foreach source $sources {
        set rows [dict get $tables $source]
        foreach key $keys {
            if {![dict exists $rows $key]} {
                error "$source has no row [join $key { }]"
            }
        }
        foreach key [dict keys $rows] {
            if {![dict exists [dict get $tables $reference] $key]} {
                error "$source has a row [join $key { }] that $reference has not"
            }
        }
    }

    set entries {}
    foreach key $keys {
        set measured [dict get $tables $reference $key]
        if {$measured == 0} {
            error "$reference row [join $key { }] is zero, no error can be given against it"
        }
        set values {}
        set errors {}
        foreach source $sources {
            set value [dict get $tables $source $key]
            dict set values $source $value
            dict set errors $source [expr {100.0 * ($value - $measured) / abs($measured)}]
        }
        lappend entries [dict create key $key values $values errors $errors]
    }
    return $entries
}

# CLOSER TO NGSPICE
# A figure counts for the calculator only when its distance to ngspice is strictly
# smaller than the other source's, so a tie is listed as not closer.
proc ::twindle::spef_tables::closer {entries kind other} {
    variable reference
    set closer 0
    set total 0
    set not {}
    foreach entry $entries {
        if {[lindex [dict get $entry key] end] ne $kind} {
            continue
        }
        incr total
        set measured [dict get $entry values $reference]
        set ours [expr {abs([dict get $entry values calculator] - $measured)}]
        set theirs [expr {abs([dict get $entry values $other] - $measured)}]
        if {$ours < $theirs} {
            incr closer
        } else {
            lappend not [lrange [dict get $entry key] 0 end-1]
        }
    }
    return [dict create closer $closer total $total not $not]
}

# REPORT
proc ::twindle::spef_tables::report_lines {entries} {
    variable kinds
    set header [list case driver transition edge pin kind ngspice ours % dmp % arnoldi % lumped %]
    set widths {5 8 10 5 9 11 8 8 7 8 7 8 7 8 7}
    set lines [list [Row $header $widths] [string repeat - [expr {[tcl::mathop::+ {*}$widths] + [llength $widths] - 1}]]]
    foreach entry $entries {
        set row [dict get $entry key]
        foreach source {ngspice calculator opensta_dmp opensta_arnoldi calculator_lumped} {
            lappend row [format %.4f [dict get $entry values $source]]
            if {$source ne "ngspice"} {
                lappend row [format %+.1f [dict get $entry errors $source]]
            }
        }
        lappend lines [Row $row $widths]
    }

    lappend lines ""
    foreach kind $kinds {
        foreach other {opensta_dmp opensta_arnoldi} {
            set result [closer $entries $kind $other]
            lappend lines "$kind, ours against $other: closer to ngspice on [dict get $result closer] of [dict get $result total] figures"
            foreach key [dict get $result not] {
                lappend lines "  not closer: [join $key { }]"
            }
        }
    }
    return $lines
}

proc ::twindle::spef_tables::Row {fields widths} {
    set cells {}
    foreach field $fields width $widths {
        lappend cells [format %-${width}s $field]
    }
    return [string trimright [join $cells " "]]
}
