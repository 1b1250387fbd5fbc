namespace eval ::twindle::char::writer {
    variable kinds {cell_rise cell_fall rise_transition fall_transition}
    variable columns {arc state slew load cell_rise cell_fall rise_transition fall_transition}
    variable storage {ff latch}    ;# state groups, in the order written
    variable lef {}                ;# LEF path to its text
}

# PATHS
# Registers and combinational cells go to separate libraries, because sta times an
# instance with the last library read that holds its cell, and the timed paths read
# the registers' library last but must keep the shipped combinational tables.
proc ::twindle::char::writer::library_name {view corner {family register}} {
    switch -- $view/$family {
        extracted/register      {return twindle__$corner}
        extracted/combinational {return twindle_comb__$corner}
        plain/register          {return twindle_plain__$corner}
        plain/combinational     {error "combinational cells are not written in the plain view"}
    }
    error "unknown view '$view' or family '$family'"
}

proc ::twindle::char::writer::merged_path {view corner build {family register}} {
    set name [library_name $view $corner $family]
    if {$view eq "extracted"} {
        return [file join $build lib $name.lib]
    }
    return [file join $build lib $view $name.lib]
}

# The merged file of a cell's own family. A cell without a readable description may
# belong to either, so both are returned.
proc ::twindle::char::writer::merged_paths {view corner cells build} {
    set families {}
    foreach cell $cells {
        if {[catch {::twindle::char::cells::family [::twindle::char::cells::load $cell]} family]} {
            lappend families register combinational
        } else {
            lappend families $family
        }
    }
    set paths {}
    foreach family [lsort -unique $families] {
        if {![catch {merged_path $view $corner $build $family} path]} {
            lappend paths $path
        }
    }
    return $paths
}

proc ::twindle::char::writer::cell_path {view corner cell build} {
    return [file join $build lib $view $corner $cell.lib]
}

proc ::twindle::char::writer::states_path {view corner cell build} {
    return [file join $build lib $view $corner $cell.states.tsv]
}

proc ::twindle::char::writer::constraint_states_path {view corner cell build} {
    return [file join $build lib $view $corner $cell.constraint_states.tsv]
}

proc ::twindle::char::writer::timing_path {view corner cell build} {
    return [file join $build char $view $corner $cell.tsv]
}

proc ::twindle::char::writer::capacitance_path {view corner cell build} {
    return [file join $build char $view $corner $cell.capacitance.tsv]
}

# NUMBERS
# Nine significant digits keep every value well inside 1e-6 of the TSV value.
proc ::twindle::char::writer::number {value} {
    return [format %.9g $value]
}

# Plain decimal numbers only, because Tcl also takes nan, inf and hexadecimal as doubles.
proc ::twindle::char::writer::checked {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what: '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc ::twindle::char::writer::number_list {values scale} {
    return [join [lmap value $values {number [expr {$value / $scale}]}] ", "]
}

# CELL AREA
proc ::twindle::char::writer::area {cell {path ""}} {
    variable lef
    if {$path eq ""} {
        set path [::twindle::kit_path lef]
    }
    if {![dict exists $lef $path]} {
        dict set lef $path [::twindle::read_text $path LEF]
    }
    set text [dict get $lef $path]
    set start [regexp -inline -indices -line "^\\s*MACRO\\s+[string map {. \\.} $cell]\\s*$" $text]
    if {$start eq ""} {
        error "$path: no MACRO $cell"
    }
    set end [string first "END $cell" $text [lindex $start 0 1]]
    set body [string range $text [lindex $start 0 1] $end]
    if {![regexp {\mSIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} {
        error "$path: MACRO $cell has no SIZE"
    }
    set width [checked $width "$path: width of $cell"]
    set height [checked $height "$path: height of $cell"]
    return [expr {$width * $height}]
}

# TSV INPUT
proc ::twindle::char::writer::Rows {path columns} {
    set rows [::twindle::char::rows::read $path]
    foreach column $columns {
        if {![dict exists [lindex $rows 0] $column]} {
            error "$path: no column $column"
        }
    }
    return $rows
}

# With a description, a kind that an arc has no table of must be absent and is left
# out, and an absent kind that the arc has is refused.
proc ::twindle::char::writer::read_timing {path {description ""}} {
    variable columns
    variable kinds
    set absent $::twindle::char::results::absent
    set rows {}
    set number 0
    foreach row [Rows $path $columns] {
        incr number
        set arcName [dict get $row arc]
        set arcKinds $kinds
        if {$description ne "" && [dict exists $description arcs $arcName]} {
            set arc [dict get $description arcs $arcName]
            set arcKinds [::twindle::char::cells::table_kinds $arc]
        }
        set clean [dict create arc $arcName state [dict get $row state]]
        foreach column [lrange $columns 2 end] {
            set value [dict get $row $column]
            if {$column in $kinds && $column ni $arcKinds} {
                if {$value ne $absent} {
                    error "$path: row $number, $column of $arcName is '$value', but a [dict get $arc timing_type] arc has no $column table"
                }
                continue
            }
            if {$value eq $absent} {
                error "$path: row $number, $arcName has no $column"
            }
            dict set clean $column [checked $value "$path: row $number, $column"]
        }
        lappend rows $clean
    }
    return $rows
}

proc ::twindle::char::writer::read_capacitance {path} {
    set result {}
    set number 0
    foreach row [Rows $path {pin rise fall}] {
        incr number
        set pin [dict get $row pin]
        if {[dict exists $result $pin]} {
            error "$path: pin $pin appears twice"
        }
        foreach column {rise fall} {
            set value [checked [dict get $row $column] "$path: row $number, $column"]
            if {!($value > 0)} {
                error "$path: row $number, $column capacitance of $pin is not positive"
            }
            dict set result $pin $column $value
        }
    }
    return $result
}

# TABLES
# Arc name to its axes (seconds and farads), its table kinds, and per kind the slowest
# value and its state at every point. Every state of an arc must cover the full grid
# exactly once.
proc ::twindle::char::writer::arc_tables {cell description rows} {
    set arcs [dict get $description arcs]
    set byArc {}
    foreach row $rows {
        set arcName [dict get $row arc]
        if {![dict exists $arcs $arcName]} {
            error "$cell: rows of arc $arcName, which the description does not have"
        }
        if {![dict exists $arcs $arcName states [dict get $row state]]} {
            error "$cell $arcName: rows of state [dict get $row state], which the arc does not have"
        }
        dict lappend byArc $arcName $row
    }

    set result {}
    dict for {arcName arc} $arcs {
        if {![dict exists $byArc $arcName]} {
            error "$cell $arcName: no rows"
        }
        set arcKinds [::twindle::char::cells::table_kinds $arc]
        set arcRows [dict get $byArc $arcName]
        set slews [lsort -real -unique [lmap row $arcRows {dict get $row slew}]]
        set loads [lsort -real -unique [lmap row $arcRows {dict get $row load}]]
        foreach value [concat $slews $loads] {
            if {!($value > 0)} {
                error "$cell $arcName: index value [number $value] is not positive"
            }
        }

        # grid check
        set seen {}
        foreach row $arcRows {
            set key [list [dict get $row state] [dict get $row slew] [dict get $row load]]
            if {[dict exists $seen $key]} {
                error "$cell $arcName: state [dict get $row state] has two rows at [Point [dict get $row slew] [dict get $row load]]"
            }
            dict set seen $key 1
        }
        foreach state [dict keys [dict get $arc states]] {
            foreach slew $slews {
                foreach load $loads {
                    if {![dict exists $seen [list $state $slew $load]]} {
                        error "$cell $arcName: state $state has no row at [Point $slew $load]"
                    }
                }
            }
        }

        set slowest {}
        foreach entry [::twindle::char::method::slowest $arcRows $arcKinds] {
            dict set slowest [list [dict get $entry slew] [dict get $entry load]] $entry
        }
        set table [dict create slews $slews loads $loads kinds $arcKinds]
        foreach kind $arcKinds {
            set values {}
            set states {}
            foreach slew $slews {
                set valueRow {}
                set stateRow {}
                foreach load $loads {
                    set entry [dict get $slowest [list $slew $load]]
                    lappend valueRow [dict get $entry $kind]
                    lappend stateRow [dict get $entry ${kind}_state]
                }
                lappend values $valueRow
                lappend states $stateRow
            }
            dict set table values $kind $values
            dict set table states $kind $states
        }
        dict set result $arcName $table
    }
    return $result
}

proc ::twindle::char::writer::Point {slew load} {
    return "input transition [format %.6g $slew] s, load [format %.6g $load] F"
}

proc ::twindle::char::writer::template_name {table} {
    return delay_[llength [dict get $table slews]]x[llength [dict get $table loads]]
}

# TEXT HELPERS
proc ::twindle::char::writer::Quote {value} {
    if {[regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]} {
        return $value
    }
    return "\"$value\""
}

proc ::twindle::char::writer::Simple {linesVar indent name value} {
    upvar 1 $linesVar lines
    lappend lines "[string repeat { } $indent]$name : [Quote $value];"
}

# CELL GROUP
# The text of one cell group at an indent of four, and the names of its templates.
proc ::twindle::char::writer::cell_group {description corner tables capacitance area {constraints {}}} {
    variable storage
    set header [dict get $corner header]
    set timeScale [dict get $header time_scale]
    set capScale [dict get $header cap_scale]
    set cell [dict get $description name]
    set lines [list "cell (\"$cell\") \{"]
    Simple lines 8 area [number $area]
    if {[dict exists $description attributes]} {
        dict for {name value} [dict get $description attributes] {
            Simple lines 8 $name $value
        }
    }

    # power pins
    foreach {pin type bias} {
        VGND primary_ground VNB
        VNB pwell {}
        VPB nwell {}
        VPWR primary_power VPB
    } {
        lappend lines "        pg_pin (\"$pin\") \{"
        Simple lines 12 pg_type $type
        if {$bias ne ""} {
            Simple lines 12 related_bias_pin $bias
        } else {
            Simple lines 12 physical_connection device_layer
        }
        Simple lines 12 voltage_name $pin
        lappend lines "        \}"
    }

    # state groups
    foreach kind $storage {
        if {![dict exists $description $kind]} {
            continue
        }
        set names [dict get $description $kind]
        if {[llength $names] != 2} {
            error "$cell: $kind needs two state names, not '$names'"
        }
        lappend lines "        $kind (\"[lindex $names 0]\", \"[lindex $names 1]\") \{"
        if {[dict exists $description ${kind}_attributes]} {
            dict for {name value} [dict get $description ${kind}_attributes] {
                Simple lines 12 $name $value
            }
        }
        lappend lines "        \}"
    }
    if {[dict exists $description statetable]} {
        StateTable lines $cell [dict get $description statetable]
    }

    # axes of the whole cell
    set maxSlew 0.0
    dict for {arcName table} $tables {
        set maxSlew [expr {max($maxSlew, [lindex [dict get $table slews] end])}]
    }
    set templates [lsort -unique [lmap table [dict values $tables] {template_name $table}]]
    dict for {arcName arc} [dict get $description arcs] {
        set pin [dict get $arc pin]
        if {![dict exists $description pins $pin] || [dict get $description pins $pin direction] ne "output"} {
            error "$cell $arcName: pin $pin is not an output of the description"
        }
    }

    # signal pins
    dict for {pin attributes} [dict get $description pins] {
        set direction [dict get $attributes direction]
        lappend lines "        pin (\"$pin\") \{"
        Simple lines 12 direction $direction
        dict for {name value} [dict remove $attributes direction] {
            Simple lines 12 $name $value
        }
        Simple lines 12 related_power_pin VPWR
        Simple lines 12 related_ground_pin VGND
        switch -- $direction {
            input {
                if {![dict exists $capacitance $pin]} {
                    error "$cell: no capacitance of input pin $pin"
                }
                set rise [dict get $capacitance $pin rise]
                set fall [dict get $capacitance $pin fall]
                Simple lines 12 capacitance [number [expr {($rise + $fall) / 2.0 / $capScale}]]
                Simple lines 12 rise_capacitance [number [expr {$rise / $capScale}]]
                Simple lines 12 fall_capacitance [number [expr {$fall / $capScale}]]
                Simple lines 12 max_transition [number [expr {$maxSlew / $timeScale}]]
                lappend templates {*}[ConstraintGroups lines $description $pin $constraints $timeScale]
            }
            output {
                Simple lines 12 max_capacitance [number [expr {[MaxLoad $description $tables $pin] / $capScale}]]
                dict for {arcName arc} [dict get $description arcs] {
                    if {[dict get $arc pin] ne $pin} {
                        continue
                    }
                    set table [dict get $tables $arcName]
                    lappend lines "            timing () \{"
                    Simple lines 16 related_pin [dict get $arc related]
                    Simple lines 16 timing_type [dict get $arc timing_type]
                    Simple lines 16 timing_sense [dict get $arc timing_sense]
                    foreach kind [dict get $table kinds] {
                        lappend lines "                $kind (\"[template_name $table]\") \{"
                        lappend lines "                    index_1 (\"[number_list [dict get $table slews] $timeScale]\");"
                        lappend lines "                    index_2 (\"[number_list [dict get $table loads] $capScale]\");"
                        set rows [lmap row [dict get $table values $kind] {
                            string cat "\"" [number_list $row $timeScale] "\""
                        }]
                        lappend lines "                    values ([join $rows ", \\\n                        "]);"
                        lappend lines "                \}"
                    }
                    lappend lines "            \}"
                }
            }
            default {
                error "$cell: pin $pin has direction '$direction', which is not written"
            }
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [list [join $lines "\n"] [lsort -unique $templates]]
}

# CONSTRAINT GROUPS
# One timing group of each timing_type of an input pin, with the rise and fall tables
# that were measured, in the order of the cell description. The names of the templates
# used are returned.
proc ::twindle::char::writer::ConstraintGroups {linesVar description pin constraints timeScale} {
    upvar 1 $linesVar lines
    if {![dict exists $description constraints $pin]} {
        return {}
    }
    set entry [dict get $description constraints $pin]
    set templates {}
    foreach type [dict get $entry types] {
        set kinds {}
        foreach edge {rise fall} {
            if {[dict exists $constraints [list $pin $type $edge]]} {
                lappend kinds $edge [dict get $constraints [list $pin $type $edge]]
            }
        }
        if {$kinds eq ""} {
            continue
        }
        lappend lines "            timing () \{"
        Simple lines 16 related_pin [dict get $entry related]
        Simple lines 16 timing_type $type
        foreach {edge table} $kinds {
            set template constraint_[llength [dict get $table related]]x[llength [dict get $table constrained]]
            lappend templates $template
            lappend lines "                ${edge}_constraint (\"$template\") \{"
            lappend lines "                    index_1 (\"[number_list [dict get $table related] $timeScale]\");"
            lappend lines "                    index_2 (\"[number_list [dict get $table constrained] $timeScale]\");"
            set rows [lmap row [dict get $table values] {
                string cat "\"" [number_list $row $timeScale] "\""
            }]
            lappend lines "                    values ([join $rows ", \\\n                        "]);"
            lappend lines "                \}"
        }
        lappend lines "            \}"
    }
    return $templates
}

# A statetable of one node and the internal pin of that node. Each row holds the
# levels of the inputs, then the present and the next state of the node.
proc ::twindle::char::writer::StateTable {linesVar cell table} {
    upvar 1 $linesVar lines
    foreach key {inputs node rows} {
        if {![dict exists $table $key]} {
            error "$cell: statetable has no $key"
        }
    }
    set inputs [dict get $table inputs]
    set node [dict get $table node]
    if {[llength $node] != 1 || [llength $inputs] == 0 || [llength [dict get $table rows]] == 0} {
        error "$cell: statetable needs inputs, one node and rows"
    }
    set entries {}
    foreach row [dict get $table rows] {
        set levels [lrange $row 0 end-2]
        lassign [lrange $row end-1 end] present next
        if {[llength $row] != [llength $inputs] + 2
            || [lsearch -not -regexp $levels {^(L|H|-|L/H|H/L|R|F|~R|~F)$}] >= 0
            || ![regexp {^(L|H|-|L/H|H/L)$} $present] || ![regexp {^(L|H|-|L/H|H/L|X|N)$} $next]} {
            error "$cell: statetable row '$row' is not [llength $inputs] input levels, a state and a next state"
        }
        lappend entries "[join $levels] : $present : $next"
    }
    lappend lines "        statetable (\"[join $inputs]\", \"$node\") \{"
    Simple lines 12 table [join $entries ", "]
    lappend lines "        \}"
    lappend lines "        pin (\"$node\") \{"
    Simple lines 12 direction internal
    Simple lines 12 internal_node $node
    Simple lines 12 related_power_pin VPWR
    Simple lines 12 related_ground_pin VGND
    lappend lines "        \}"
}

# The largest load over the arcs of an output, or of the whole cell where the pin has none.
proc ::twindle::char::writer::MaxLoad {description tables pin} {
    set own 0.0
    set any 0.0
    dict for {arcName arc} [dict get $description arcs] {
        set load [lindex [dict get $tables $arcName loads] end]
        set any [expr {max($any, $load)}]
        if {[dict get $arc pin] eq $pin} {
            set own [expr {max($own, $load)}]
        }
    }
    return [expr {$own > 0 ? $own : $any}]
}

# LIBRARY TEXT
proc ::twindle::char::writer::template_text {name {variables ""}} {
    if {$variables eq ""} {
        set variables [expr {[string match constraint_* $name] ? {related_pin_transition constrained_pin_transition}
            : {input_net_transition total_output_net_capacitance}}]
    }
    set lines [list "lu_table_template (\"$name\") \{"]
    set number 0
    foreach variable $variables {
        lappend lines "        variable_[incr number] : \"$variable\";"
    }
    lappend lines "    \}"
    return [join $lines "\n"]
}

proc ::twindle::char::writer::library_text {name corner templates cells} {
    set header [dict get $corner header]
    set vdd [dict get $corner vdd]
    set lines [list "library (\"$name\") \{"]
    lappend lines "    technology (\"cmos\");"
    Simple lines 4 delay_model table_lookup

    # units
    foreach key {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        Simple lines 4 $key [dict get $header $key]
    }
    lassign [dict get $header capacitive_load_unit] scale unit
    lappend lines "    capacitive_load_unit ($scale, \"$unit\");"

    # thresholds
    foreach key {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    } {
        Simple lines 4 $key [number [dict get $header $key]]
    }

    # operating conditions
    foreach key {nom_process nom_voltage nom_temperature} {
        Simple lines 4 $key [number [dict get $header $key]]
    }
    set conditions [dict get $header operating_conditions]
    lappend lines "    operating_conditions (\"$conditions\") \{"
    foreach key {process voltage temperature} {
        Simple lines 8 $key [number [dict get $header $key]]
    }
    if {[dict exists $header tree_type]} {
        Simple lines 8 tree_type [dict get $header tree_type]
    }
    lappend lines "    \}"
    Simple lines 4 default_operating_conditions $conditions
    foreach {rail level} [list VPWR $vdd VGND 0 VPB $vdd VNB 0] {
        lappend lines "    voltage_map (\"$rail\", [number $level]);"
    }

    # templates and cells
    foreach template [lsort [dict keys $templates]] {
        lappend lines "    [dict get $templates $template]"
    }
    foreach cell $cells {
        lappend lines "    $cell"
    }
    lappend lines "\}"
    return "[join $lines "\n"]\n"
}

proc ::twindle::char::writer::Save {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

# ONE CELL
# Writes the library of one cell and its states sidecar, with the constraint tables of
# the committed results under the folder given, where there are any, and which must be
# there where they are required. On any problem both are
# deleted, to keep a stale file from standing in for a cell that failed. The description
# is read from the cells folder unless one is given.
proc ::twindle::char::writer::write_cell {view corner cell build {description ""} {results ""} {required 0}} {
    variable kinds
    set cornerName [dict get $corner name]
    set target [cell_path $view $cornerName $cell $build]
    set sidecar [states_path $view $cornerName $cell $build]
    set constraintSidecar [constraint_states_path $view $cornerName $cell $build]
    file delete $constraintSidecar
    if {[catch {
        if {$description eq ""} {
            set description [::twindle::char::cells::load $cell]
        }
        set timingPath [timing_path $view $cornerName $cell $build]
        set capacitancePath [capacitance_path $view $cornerName $cell $build]
        set rows [read_timing $timingPath $description]
        set capacitance [read_capacitance $capacitancePath]

        # A netlist, description or model file changed after the bench ran is refused,
        # so that the written tables always belong to the inputs as they are.
        set inputs [::twindle::char::decks::inputs [dict create view $view cell $cell] $build]
        foreach path [list $timingPath $capacitancePath] {
            set changed [::twindle::char::stamp::changed_inputs $path $inputs]
            if {$changed ne ""} {
                error "$path: [join $changed {, }] changed since the bench ran"
            }
        }
        set tables [arc_tables $cell $description $rows]
        set constraints {}
        if {$results ne ""} {
            set committed [::twindle::char::constraint::committed $cell $corner $view $build $results $required]
            set constraints [::twindle::char::constraint::tables $cell [dict get $committed rows]]
        }
        lassign [cell_group $description $corner $tables $capacitance [area $cell] $constraints] text names
        set templates {}
        foreach name $names {
            dict set templates $name [template_text $name]
        }
        set family [::twindle::char::cells::family $description]
        set library [library_text [library_name $view $cornerName $family]__$cell $corner $templates [list $text]]
    } problem options]} {
        file delete $target $sidecar
        return -options $options $problem
    }

    set winners {}
    dict for {arcName table} $tables {
        set i 0
        foreach slew [dict get $table slews] {
            set j 0
            foreach load [dict get $table loads] {
                set row [dict create arc $arcName slew $slew load $load]
                foreach kind $kinds {
                    if {$kind in [dict get $table kinds]} {
                        dict set row $kind [lindex [dict get $table states $kind] $i $j]
                    } else {
                        dict set row $kind $::twindle::char::results::absent
                    }
                }
                lappend winners $row
                incr j
            }
            incr i
        }
    }
    Save $target $library
    ::twindle::char::rows::write $sidecar [list arc slew load {*}$kinds] $winners

    # winning side state of every constraint point
    set winners {}
    dict for {key table} $constraints {
        lassign $key pin type edge
        foreach related [dict get $table related] stateRow [dict get $table states] {
            foreach constrained [dict get $table constrained] state $stateRow {
                lappend winners [dict create pin $pin timing_type $type edge $edge \
                    related_transition $related constrained_transition $constrained state $state]
            }
        }
    }
    if {$winners ne ""} {
        ::twindle::char::rows::write $constraintSidecar \
            {pin timing_type edge related_transition constrained_transition state} $winners
    }
    return $target
}

# MERGE
# One library of the per-cell files of the cells given, all of one family. Where any
# is missing the merged file is deleted, to leave no library with a hole behind.
proc ::twindle::char::writer::merge {view corner cells build} {
    set cornerName [dict get $corner name]
    set header [dict get $corner header]
    set stale [merged_paths $view $cornerName $cells $build]
    if {[catch {
        set family [::twindle::char::cells::family_of $cells]
        set target [merged_path $view $cornerName $build $family]
        set missing {}
        foreach cell $cells {
            if {![file exists [cell_path $view $cornerName $cell $build]]} {
                lappend missing $cell
            }
        }
        if {[llength $missing] > 0} {
            error "$target not written, no library of [join $missing {, }]"
        }
        set templates {}
        set shapes {}
        set groups {}
        foreach cell $cells {
            set path [cell_path $view $cornerName $cell $build]
            set library [::twindle::read_liberty $path]
            set own [::twindle::header $library]
            foreach key {time_scale cap_scale operating_conditions} {
                if {[dict get $own $key] ne [dict get $header $key]} {
                    error "$path: $key [dict get $own $key] differs from [dict get $header $key] of $cornerName"
                }
            }
            dict for {name shape} [::twindle::templates $library] {
                if {[dict exists $shapes $name] && [dict get $shapes $name] ne $shape} {
                    error "$path: template $name differs from the one of an earlier cell"
                }
                dict set shapes $name $shape
                dict set templates $name [template_text $name [dict get $shape variables]]
            }
            lappend groups [::twindle::cell_source $cell $library]
        }
        Save $target [library_text [library_name $view $cornerName $family] $corner $templates $groups]
    } problem options]} {
        file delete {*}$stale
        return -options $options $problem
    }
    return $target
}
