namespace eval ::twindle {
    variable store {}  ;# library name -> path, units, header, templates, cell offsets
    variable order {}  ;# library names in read order
    variable parsed {} ;# library and cell -> pins and arcs
}

# READ
proc ::twindle::read_liberty {path} {
    variable store
    variable order
    variable parsed

    if {![file isfile $path] || ![file readable $path]} {
        error "$path: cannot read the Liberty file"
    }

    # The file is read as iso8859-1 so that a character offset equals a byte offset,
    # which seek needs when a cell is read back later.
    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1 -translation lf
    set text [read $channel]
    close $channel

    # HEADER AND CELL OFFSETS
    lassign [Index $text $path] header cells
    set group [parse_text $header $path]
    if {[dict get $group type] ne "library"} {
        error "$path:[dict get $group line]: expected a library group, found '[dict get $group type]'"
    }
    set name [lindex [dict get $group args] 0]
    set library [Header $group $path]
    dict set library name $name
    dict set library cells $cells

    # REPLACE AN EARLIER READ
    set order [lsearch -all -inline -exact -not $order $name]
    lappend order $name
    dict set store $name $library
    foreach key [dict keys $parsed] {
        if {[lindex $key 0] eq $name} {
            dict unset parsed $key
        }
    }
    return $name
}

# INDEX
proc ::twindle::Index {text path} {
    set matches [regexp -all -indices -inline {"(?:[^"\\]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|[{}]} $text]
    set depth 0
    set previous 0
    set groupStart -1
    set groupName ""
    set libraryStart -1
    set counted 0
    set line 1
    set cells {}
    set pieces {}
    set kept 0
    foreach range $matches {
        set position [lindex $range 0]
        set character [string index $text $position]
        if {$character eq "\"" || $character eq "/"} {
            continue
        }
        set previousEnd $previous
        set previous [expr {$position + 1}]

        # GROUP OPENS
        if {$character eq "\{"} {
            incr depth
            if {$depth == 1} {
                set libraryStart $position
            } elseif {$depth == 2} {
                set groupStart -1
                set head [string range $text $previousEnd [expr {$position - 1}]]
                if {[regexp -indices {(?:^|[\s;\}])(cell\s*\(\s*"?([^"\s)]+)"?\s*\))\s*$} $head -> span nameSpan]} {
                    set groupStart [expr {$previousEnd + [lindex $span 0]}]
                    set groupName [string range $head {*}$nameSpan]
                    incr line [Newlines $text $counted [expr {$groupStart - 1}]]
                    set counted $groupStart
                    set groupLine $line
                }
            }
            continue
        }

        # GROUP CLOSES
        if {$depth == 0} {
            error "$path:[LineAt $text $position]: '\}' without a group"
        }
        if {$depth == 2 && $groupStart >= 0} {
            if {[dict exists $cells $groupName]} {
                error "$path:$groupLine: cell $groupName is defined twice"
            }
            dict set cells $groupName [list $groupStart $position $groupLine]
            set lines [Newlines $text $groupStart $position]
            incr line $lines
            set counted [expr {$position + 1}]

            # The cell's text is replaced by its newlines so that header lines keep their numbers.
            lappend pieces [string range $text $kept [expr {$groupStart - 1}]] [string repeat "\n" $lines]
            set kept [expr {$position + 1}]
            set groupStart -1
        }
        incr depth -1
    }

    # END OF FILE
    if {$libraryStart < 0} {
        error "$path:1: no library group"
    }
    if {$depth >= 2 && $groupStart >= 0} {
        error "$path:$groupLine: truncated, cell $groupName is not closed"
    }
    if {$depth > 0} {
        error "$path:[LineAt $text $libraryStart]: truncated, the library group is not closed"
    }
    lappend pieces [string range $text $kept end]
    return [list [join $pieces ""] $cells]
}

# LINE NUMBERS
proc ::twindle::Newlines {text first last} {
    set piece [string range $text $first $last]
    return [expr {[string length $piece] - [string length [string map {"\n" ""} $piece]]}]
}

proc ::twindle::LineAt {text position} {
    return [expr {[Newlines $text 0 [expr {$position - 1}]] + 1}]
}

# HEADER
proc ::twindle::Header {group path} {
    set where "$path:[dict get $group line]"
    set library [dict create path $path attributes [dict get $group attrs]]

    # TIME UNIT
    set unit [attribute $group time_unit 1ns]
    if {![regexp {^\s*([0-9.eE+-]*)\s*(fs|ps|ns|us|ms|s)\s*$} $unit -> number suffix] ||
            ($number ne "" && ![string is double -strict $number])} {
        error "$where: time_unit '$unit' is not understood"
    }
    if {$number eq ""} {
        set number 1
    }
    dict set library time_scale [expr {$number * [dict get {fs 1e-15 ps 1e-12 ns 1e-9 us 1e-6 ms 1e-3 s 1.0} $suffix]}]

    # CAPACITANCE UNIT
    set unit [attribute $group capacitive_load_unit {1 pf}]
    lassign $unit number suffix
    set suffix [string tolower $suffix]
    if {[llength $unit] != 2 || ![string is double -strict $number] || ![dict exists {ff 1e-15 pf 1e-12 nf 1e-9} $suffix]} {
        error "$where: capacitive_load_unit '[join $unit {, }]' is not understood"
    }
    dict set library cap_scale [expr {$number * [dict get {ff 1e-15 pf 1e-12 nf 1e-9} $suffix]}]

    # TABLE TEMPLATES
    set templates {}
    foreach template [children $group lu_table_template] {
        set source "$path:[dict get $template line]"
        set entry [dict create variables {}]
        foreach key {variable_1 variable_2 variable_3} index {index_1 index_2 index_3} {
            set variable [attribute $template $key]
            if {$variable ne ""} {
                dict lappend entry variables $variable
            }
            set values [attribute $template $index]
            if {$values ne ""} {
                dict set entry $index [numbers [join $values ", "] $source]
            }
        }
        dict set templates [lindex [dict get $template args] 0] $entry
    }
    dict set library templates $templates

    # OPERATING CONDITIONS
    set conditions {}
    foreach condition [children $group operating_conditions] {
        dict set conditions [lindex [dict get $condition args] 0] [dict get $condition attrs]
    }
    dict set library operating_conditions $conditions
    return $library
}

# LIBRARIES
proc ::twindle::libraries {} {
    variable order
    return $order
}

proc ::twindle::forget {} {
    variable store
    variable order
    variable parsed
    set store {}
    set order {}
    set parsed {}
}

proc ::twindle::library_of {cell} {
    variable store
    variable order
    foreach name [lreverse $order] {
        if {[dict exists $store $name cells $cell]} {
            return $name
        }
    }
    error "no library read holds cell $cell"
}

proc ::twindle::units {library} {
    set entry [Library $library]
    return [dict create time_scale [dict get $entry time_scale] cap_scale [dict get $entry cap_scale]]
}

proc ::twindle::Library {name} {
    variable store
    if {![dict exists $store $name]} {
        error "library $name is not read"
    }
    return [dict get $store $name]
}

# CELLS
proc ::twindle::Cell {cell library} {
    variable parsed
    if {$library eq ""} {
        set library [library_of $cell]
    }
    set cached [list $library $cell]
    if {[dict exists $parsed $cached]} {
        return [dict get $parsed $cached]
    }
    set entry [Library $library]
    set path [dict get $entry path]
    if {![dict exists $entry cells $cell]} {
        error "$path: library $library has no cell $cell"
    }
    set line [lindex [dict get $entry cells $cell] 2]
    set group [parse_text [cell_source $cell $library] $path $line]
    if {[dict get $group type] ne "cell" || [lindex [dict get $group args] 0] ne $cell} {
        error "$path:$line: cell $cell has moved since the file was read"
    }

    # PINS AND ARCS
    set scale [expr {[dict get $entry cap_scale] / 1e-12}]
    set pins {}
    set arcs {}
    foreach pinGroup [children $group pin] {
        set where "$path:[dict get $pinGroup line]"
        set pin [dict create direction [attribute $pinGroup direction]]
        foreach key {capacitance rise_capacitance fall_capacitance} {
            set value [attribute $pinGroup $key]
            if {$value eq ""} {
                continue
            }
            if {![string is double -strict $value]} {
                error "$where: $key '$value' is not a number"
            }
            dict set pin $key [expr {$value * $scale}]
        }
        foreach key {function clock} {
            set value [attribute $pinGroup $key]
            if {$value ne ""} {
                dict set pin $key $value
            }
        }
        foreach name [dict get $pinGroup args] {
            dict set pins $name $pin
            foreach timing [children $pinGroup timing] {
                foreach arc [Arcs $timing $name $entry] {
                    lappend arcs $arc
                }
            }
        }
    }

    # STORAGE
    set kind combinational
    if {[attribute $group clock_gating_integrated_cell] ne ""} {
        set kind clock_gate
    } elseif {[children $group ff] ne "" || [children $group ff_bank] ne ""} {
        set kind flip_flop
    } elseif {[children $group latch] ne "" || [children $group latch_bank] ne ""} {
        set kind latch
    } elseif {[children $group statetable] ne ""} {
        set kind statetable
    }

    set result [dict create library $library path $path line $line pins $pins arcs $arcs kind $kind \
        time_scale [dict get $entry time_scale] cap_scale [dict get $entry cap_scale]]
    dict set parsed $cached $result
    return $result
}

# ARCS OF A TIMING GROUP
proc ::twindle::Arcs {timing pin library} {
    set path [dict get $library path]
    set line [dict get $timing line]
    set related [attribute $timing related_pin]
    if {[llength $related] == 0} {
        error "$path:$line: timing group of pin $pin has no related_pin"
    }
    set kinds {}
    set tables {}
    foreach child [dict get $timing groups] {
        if {![dict exists [dict get $child attrs] values]} {
            continue
        }
        set kind [dict get $child type]
        if {$kind ni $kinds} {
            lappend kinds $kind
        }
        dict set tables $kind [Table $child $library]
    }

    set result {}
    foreach from $related {
        lappend result [dict create from $from to $pin \
            timing_type [attribute $timing timing_type combinational] \
            timing_sense [attribute $timing timing_sense non_unate] \
            when [attribute $timing when] sdf_cond [attribute $timing sdf_cond] \
            kinds $kinds tables $tables line $line]
    }
    return $result
}

# TABLES
proc ::twindle::Table {group library} {
    set path [dict get $library path]
    set where "$path:[dict get $group line]"
    set kind [dict get $group type]
    set template [lindex [dict get $group args] 0]
    if {$template eq "scalar"} {
        set variables {}
        set defaults {}
    } elseif {[dict exists $library templates $template]} {
        set defaults [dict get $library templates $template]
        set variables [dict get $defaults variables]
    } else {
        error "$where: $kind uses template $template, which is not defined"
    }
    if {[llength $variables] > 2} {
        error "$where: $kind has [llength $variables] axes, at most two are read"
    }

    # INDEX LISTS
    set table [dict create variables $variables]
    set sizes {}
    foreach key [lrange {index_1 index_2} 0 [llength $variables]-1] {
        set index [attribute $group $key]
        if {$index ne ""} {
            set index [numbers [join $index ", "] $where]
        } elseif {[dict exists $defaults $key]} {
            set index [dict get $defaults $key]
        } else {
            error "$where: $kind has no $key"
        }
        dict set table $key $index
        lappend sizes [llength $index]
    }

    # TABLE VALUES
    set rows [lmap row [attribute $group values] {numbers $row $where}]
    switch -- [llength $variables] {
        0 {
            set values [concat {*}$rows]
            if {[llength $values] != 1} {
                error "$where: $kind has [llength $values] values, a scalar has one"
            }
        }
        1 {
            set values [list [concat {*}$rows]]
            if {[llength [lindex $values 0]] != [lindex $sizes 0]} {
                error "$where: $kind has [llength [lindex $values 0]] values for [lindex $sizes 0] index_1 values"
            }
        }
        2 {
            set values $rows
            if {[llength $values] != [lindex $sizes 0]} {
                error "$where: $kind has [llength $values] rows for [lindex $sizes 0] index_1 values"
            }
            set number 0
            foreach row $values {
                incr number
                if {[llength $row] != [lindex $sizes 1]} {
                    error "$where: $kind row $number has [llength $row] values for [lindex $sizes 1] index_2 values"
                }
            }
        }
    }
    dict set table values $values
    return $table
}

# KIND OF CELL
proc ::twindle::cell_kind {cell args} {
    set options [options $args {-library ""}]
    return [dict get [Cell $cell [dict get $options -library]] kind]
}

# PINS
proc ::twindle::cell_pins {cell args} {
    set options [options $args {-library ""}]
    return [dict get [Cell $cell [dict get $options -library]] pins]
}

proc ::twindle::pin_capacitance {cell pin edge args} {
    set options [options $args {-library ""}]
    set entry [Cell $cell [dict get $options -library]]
    if {![dict exists $entry pins $pin]} {
        error "[dict get $entry path]:[dict get $entry line]: cell $cell has no pin $pin"
    }
    if {$edge ni {rise fall}} {
        error "edge '$edge' is not rise or fall"
    }
    set data [dict get $entry pins $pin]
    foreach key [list ${edge}_capacitance capacitance] {
        if {[dict exists $data $key]} {
            return [dict get $data $key]
        }
    }
    error "[dict get $entry path]:[dict get $entry line]: pin $pin of $cell has no capacitance"
}
