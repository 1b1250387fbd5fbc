namespace eval ::twindle::char::bench {
    variable root [file dirname [file normalize [info script]]]
}

# COMMAND LINES
# Options as -key value pairs over the defaults. Returns "" for anything the caller
# should answer with its usage line, so that each command keeps its own.
proc ::twindle::char::bench::options {defaults arguments {required {}}} {
    if {[llength $arguments] % 2} {
        return ""
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            return ""
        }
        dict set defaults $key $value
    }
    foreach key $required {
        if {[dict get $defaults $key] eq ""} {
            return ""
        }
    }
    return $defaults
}

# CELL DESCRIPTIONS
proc ::twindle::char::bench::load_cell {name} {
    variable root
    set path [file join $root cells $name.tcl]
    if {![file readable $path]} {
        error "no cell description $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {dict size $text}]} {
        error "$path: not a list of keys and values"
    }
    foreach key {name pins arcs capacitance} {
        if {![dict exists $text $key]} {
            error "$path: no $key"
        }
    }
    if {[dict get $text name] ne $name} {
        error "$path: describes [dict get $text name], not $name"
    }
    return $text
}

# NETLISTS
proc ::twindle::char::bench::models_path {} {
    global env
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    return [file join $env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice]
}

proc ::twindle::char::bench::netlist_path {view cell build} {
    switch -- $view {
        extracted {return [file join $build extracted $cell.spice]}
        plain     {return [file join $build plain $cell.spice]}
    }
    error "unknown view '$view'"
}

# Port order of a subcircuit, with continuation lines joined first.
proc ::twindle::char::bench::subckt_ports {path cell} {
    if {![file readable $path]} {
        error "$path: netlist missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt] && [lindex $fields 1] eq $cell} {
            return [lrange $fields 2 end]
        }
    }
    error "$path: no .subckt $cell"
}

# The plain netlist of one cell from the kit's SPICE, continuation lines joined.
proc ::twindle::char::bench::write_plain {cell kitSpice path} {
    set channel [open $kitSpice r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set lines {}
    set inside 0
    foreach line [split $text "\n"] {
        set first [lindex [regexp -all -inline {\S+} $line] 0]
        if {!$inside && [string equal -nocase $first .subckt] && [lindex [regexp -all -inline {\S+} $line] 1] eq $cell} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[string equal -nocase $first .ends]} {
                break
            }
        }
    }
    if {!$inside || ![string match -nocase .ends* [string trim [lindex $lines end]]]} {
        error "$kitSpice: no complete .subckt $cell"
    }
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts $channel "* $cell, the kit's plain netlist with continuation lines joined"
    puts $channel [join $lines "\n"]
    close $channel
    file rename -force $path.tmp $path
}

proc ::twindle::char::bench::connections {ports} {
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB {lappend nodes vpwr}
            VGND - VNB {lappend nodes vgnd}
            default    {lappend nodes [string tolower $port]}
        }
    }
    return $nodes
}

# CORNERS
proc ::twindle::char::bench::corner {name} {
    set path [::twindle::char::header::shipped_path $name]
    set text [::twindle::char::header::read_file $path]
    set header [::twindle::char::header::parse $text $path]
    if {![regexp {^(tt|ss|ff|sf|fs)_} $name -> section]} {
        error "corner $name has no process section"
    }
    return [dict create name $name section $section header $header text $text \
        vdd [dict get $header voltage] temp [dict get $header temperature] source $path]
}

proc ::twindle::char::bench::fill {template fields} {
    variable root
    set path [file join $root decks $template.sp]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set map {}
    dict for {key value} $fields {
        lappend map "{{$key}}" $value
    }
    set text [string map $map $text]
    if {[regexp {\{\{([A-Z_]+)\}\}} $text -> missing]} {
        error "$path: field $missing not filled"
    }
    return $text
}

proc ::twindle::char::bench::number {value} {
    return [format %.6e $value]
}

# REGISTER CHUNKS
# One chunk: a cell, corner, view, arc, side state and input transition, over every load.
proc ::twindle::char::bench::plan_register {cell corner view arcName stateName index build} {
    set context [ArcContext $cell $corner $arcName]
    set timeScale [dict get $corner header time_scale]
    set slew [expr {[lindex [dict get $context slews] $index] * $timeScale}]
    set pairs {}
    foreach load [::twindle::char::grid::loads] {
        lappend pairs $slew $load
    }
    set result [file join $build char $view [dict get $corner name] $cell "$arcName.$stateName.s$index.tsv"]
    return [PlanPoints $context $cell $corner $view $arcName $stateName $pairs $result \
        "input transition [format %.6g [lindex [dict get $context slews] $index]] ns"]
}

# Points between the grid lines, which the tables never saw: the middle of an inner
# interval on both axes, and of the last interval on either axis and on both.
proc ::twindle::char::bench::unseen_pairs {slews loads} {
    set pairs {}
    foreach {slewInterval loadInterval} {2 2 end 1 1 end end end} {
        foreach {axis interval name} [list $slews $slewInterval slew $loads $loadInterval load] {
            if {$interval eq "end"} {
                set interval [expr {[llength $axis] - 2}]
            }
            set $name [expr {([lindex $axis $interval] + [lindex $axis [expr {$interval + 1}]]) / 2.0}]
        }
        lappend pairs $slew $load
    }
    return $pairs
}

proc ::twindle::char::bench::plan_unseen {cell corner view arcName stateName build} {
    set context [ArcContext $cell $corner $arcName]
    set timeScale [dict get $corner header time_scale]
    set slews [lmap slew [dict get $context slews] {expr {$slew * $timeScale}}]
    set result [file join $build char $view [dict get $corner name] $cell "$arcName.$stateName.unseen.tsv"]
    return [PlanPoints $context $cell $corner $view $arcName $stateName \
        [unseen_pairs $slews [::twindle::char::grid::loads]] $result "points off the grid"]
}

proc ::twindle::char::bench::ArcContext {cell corner arcName} {
    set description [load_cell $cell]
    set arc [dict get $description arcs $arcName]
    set source [dict get $corner source]
    set text [dict get $corner text]
    set tables [::twindle::char::header::arc_tables $text $cell [dict get $arc pin] [dict get $arc related] $source]
    set slews [::twindle::char::header::transition_index $text $cell [dict get $arc pin] [dict get $arc related] $source]
    return [dict create arc $arc tables $tables slews $slews]
}

# Stimulus and step limit of every point, sized from the shipped tables as a first
# estimate. The settle check rejects any point whose estimate proved too short.
proc ::twindle::char::bench::PlanPoints {context cell corner view arcName stateName pairs result title} {
    set header [dict get $corner header]
    set timeScale [dict get $header time_scale]
    set capScale [dict get $header cap_scale]
    set tables [dict get $context tables]
    set slews [dict get $context slews]
    set dataRamp [expr {[::twindle::char::method::full_ramp [lindex $slews 0] $header rise] * $timeScale}]
    set intrinsic [Estimate $tables {cell_rise cell_fall} [lindex $slews 0] [expr {1e-15 / $capScale}] max]
    set intrinsic [expr {$intrinsic * $timeScale}]

    set points {}
    foreach {slew load} $pairs {
        set librarySlew [expr {$slew / $timeScale}]
        set libraryLoad [expr {$load / $capScale}]
        set ramp [expr {[::twindle::char::method::full_ramp $librarySlew $header rise] * $timeScale}]
        set delay [expr {[Estimate $tables {cell_rise cell_fall} $librarySlew $libraryLoad max] * $timeScale}]
        set slowest [expr {[Estimate $tables {rise_transition fall_transition} $librarySlew $libraryLoad max] * $timeScale}]
        set fastest [expr {[Estimate $tables {rise_transition fall_transition} $librarySlew $libraryLoad min] * $timeScale}]
        set edge [expr {min($librarySlew * $timeScale, $fastest)}]
        set step [::twindle::char::method::step_limit $edge]
        switch -- [dict get $context arc deck] {
            clk_to_q {set timeline [::twindle::char::method::register_timeline $ramp $dataRamp $delay $slowest $intrinsic]}
            follow   {set timeline [::twindle::char::method::follow_timeline $ramp $delay $slowest]}
            default  {error "$cell $arcName: unknown deck '[dict get $context arc deck]'"}
        }
        ::twindle::char::method::point_count [dict get $timeline stop] $step
        lappend points [dict create slew $slew load $load ramp $ramp step $step timeline $timeline]
    }
    return [dict create kind register cell $cell corner [dict get $corner name] view $view arc $arcName \
        state $stateName title $title data_ramp $dataRamp points $points result $result]
}

proc ::twindle::char::bench::Estimate {tables kinds slew load pick} {
    set values {}
    foreach kind $kinds {
        lappend values [::twindle::char::header::estimate [dict get $tables $kind] $slew $load]
    }
    return [tcl::mathfunc::$pick {*}$values]
}

# The fastest point is the one with the smallest step limit.
proc ::twindle::char::bench::fastest_point {points} {
    foreach point $points {
        if {![string is double -strict [dict get $point step]] || !([dict get $point step] > 0)} {
            error "step limit '[dict get $point step]' is not a positive number"
        }
    }
    set best 0
    for {set number 1} {$number < [llength $points]} {incr number} {
        if {[dict get [lindex $points $number] step] < [dict get [lindex $points $best] step]} {
            set best $number
        }
    }
    return $best
}

proc ::twindle::char::bench::cost {chunk} {
    set total 0
    foreach point [dict get $chunk points] {
        if {[dict exists $point timeline]} {
            set stop [dict get $point timeline stop]
        } else {
            set stop [dict get $point stop]
        }
        set total [expr {$total + $stop / [dict get $point step]}]
    }
    return $total
}

# The side state of an arc: the pins held and the pin whose edges load the new value.
proc ::twindle::char::bench::side_state {arc stateName} {
    if {![dict exists $arc states $stateName]} {
        error "no side state '$stateName'"
    }
    set state [dict get $arc states $stateName]
    set hold [expr {[dict exists $state hold] ? [dict get $state hold] : {}}]
    set data [expr {[dict exists $state data] ? [dict get $state data] : ([dict exists $arc data] ? [dict get $arc data] : "")}]
    foreach {pin level} $hold {
        if {$level ni {0 1}} {
            error "side state '$stateName' holds $pin at '$level', not 0 or 1"
        }
        if {$pin eq $data || $pin eq [dict get $arc related]} {
            error "side state '$stateName' holds $pin, which the stimulus drives"
        }
    }
    if {[dict get $arc deck] eq "clk_to_q" && $data eq ""} {
        error "side state '$stateName' has no data pin"
    }
    return [dict create hold $hold data $data]
}

proc ::twindle::char::bench::register_deck {chunk corner build} {
    set description [load_cell [dict get $chunk cell]]
    set arc [dict get $description arcs [dict get $chunk arc]]
    set header [dict get $corner header]
    set vdd [dict get $corner vdd]
    set netlist [file normalize [netlist_path [dict get $chunk view] [dict get $chunk cell] $build]]
    set ports [subckt_ports $netlist [dict get $chunk cell]]
    set nodes [connections $ports]
    set related [dict get $arc related]
    set state [side_state $arc [dict get $chunk state]]
    set data [dict get $state data]
    set pin [dict get $arc pin]
    set deck [dict get $arc deck]

    set held {}
    foreach {heldPin level} [dict get $state hold] {
        lappend held "V$heldPin [string tolower $heldPin] 0 [expr {$level ? "{vdd}" : 0}]"
    }
    if {$held eq ""} {
        set held [list "* none"]
    }

    # The clock rises for both measured edges of a register; a positive-unate input
    # falls for the falling output and rises for the rising one.
    set thresholds [Thresholds $header $vdd]
    set q "v([string tolower $pin])"
    set input "v([string tolower $related])"
    if {$deck eq "clk_to_q"} {
        set keys {rise0 rise1 rise2 fall0 fall1 data0 data1}
        set fallTrigger "val=[dict get $thresholds in_rise] rise=1"
    } else {
        set keys {rise0 fall1 rise2}
        set fallTrigger "val=[dict get $thresholds in_fall] fall=1"
    }
    set riseTrigger "val=[dict get $thresholds in_rise] rise=1"

    set lines {}
    set points [dict get $chunk points]
    set fastest [fastest_point $points]
    set runs {}
    set number 0
    foreach point $points {
        lappend runs p$number $point [dict get $point step]
        incr number
    }
    lappend runs h$fastest [lindex $points $fastest] [expr {[dict get [lindex $points $fastest] step] / 2.0}]
    foreach {prefix point step} $runs {
        set timeline [dict get $point timeline]
        set stop [dict get $timeline stop]
        lappend lines "" "* $prefix: [format %.4g [expr {[dict get $point slew] * 1e12}]] ps, [format %.4g [expr {[dict get $point load] * 1e15}]] fF, step limit [format %.3g [expr {$step * 1e12}]] ps"
        lappend lines "alterparam ramp=[number [dict get $point ramp]]"
        lappend lines "alterparam cload=[number [dict get $point load]]"
        foreach key $keys {
            lappend lines "alterparam $key=[number [dict get $timeline $key]]"
        }
        lappend lines "reset"
        lappend lines "tran [number $step] [number [expr {$stop * 1.01}]] 0 [number $step]"
        set fallOpen [number [dict get $timeline fall_open]]
        set riseOpen [number [dict get $timeline rise_open]]
        lappend lines "meas tran ${prefix}_q_set find $q at=$fallOpen"
        lappend lines "meas tran ${prefix}_cell_fall trig $input $fallTrigger td=$fallOpen targ $q val=[dict get $thresholds out_fall] fall=1 td=$fallOpen"
        lappend lines "meas tran ${prefix}_fall_transition trig $q val=[dict get $thresholds upper_fall] fall=1 td=$fallOpen targ $q val=[dict get $thresholds lower_fall] fall=1 td=$fallOpen"
        lappend lines "meas tran ${prefix}_q_low find $q at=[number [dict get $timeline fall_close]]"
        lappend lines "meas tran ${prefix}_cell_rise trig $input $riseTrigger td=$riseOpen targ $q val=[dict get $thresholds out_rise] rise=1 td=$riseOpen"
        lappend lines "meas tran ${prefix}_rise_transition trig $q val=[dict get $thresholds lower_rise] rise=1 td=$riseOpen targ $q val=[dict get $thresholds upper_rise] rise=1 td=$riseOpen"
        lappend lines "meas tran ${prefix}_q_high find $q at=[number [dict get $timeline rise_close]]"
    }

    set fields [dict create \
        CELL [dict get $chunk cell] RELATED $related PIN $pin STATE [dict get $chunk state] \
        CORNER [dict get $corner name] VIEW [dict get $chunk view] \
        TITLE [dict get $chunk title] \
        MODELS [models_path] SECTION [dict get $corner section] NETLIST $netlist TEMP [dict get $corner temp] \
        VDD $vdd RAMP [number [dict get [lindex $points 0] ramp]] \
        RELATED_NODE [string tolower $related] \
        HELD [join $held "\n"] CONNECTIONS [join $nodes " "] PIN_NODE [string tolower $pin] \
        POINTS [join $lines "\n"]]
    if {$deck eq "clk_to_q"} {
        dict set fields DATA_RAMP [number [dict get $chunk data_ramp]]
        dict set fields DATA [string toupper $data]
        dict set fields DATA_NODE [string tolower $data]
    }
    return [fill $deck $fields]
}

proc ::twindle::char::bench::Thresholds {header vdd} {
    set result {}
    foreach {name key} {
        in_rise input_threshold_pct_rise in_fall input_threshold_pct_fall
        out_rise output_threshold_pct_rise out_fall output_threshold_pct_fall
        lower_rise slew_lower_threshold_pct_rise upper_rise slew_upper_threshold_pct_rise
        lower_fall slew_lower_threshold_pct_fall upper_fall slew_upper_threshold_pct_fall
    } {
        dict set result $name [format %.6g [expr {[dict get $header $key] / 100.0 * $vdd}]]
    }
    return $result
}

# Results of one register chunk from its ngspice output.
proc ::twindle::char::bench::register_results {chunk corner output} {
    set measures [::twindle::char::method::parse_measures $output]
    set vdd [dict get $corner vdd]
    set derate [dict get $corner header slew_derate_from_library]
    set rows {}
    set points [dict get $chunk points]
    set number -1
    foreach point $points {
        incr number
        set timeline [dict get $point timeline]
        if {[catch {PointValues p$number $measures $timeline $vdd $derate} values]} {
            error "point [format %.4g [expr {[dict get $point slew] * 1e12}]] ps, [format %.4g [expr {[dict get $point load] * 1e15}]] fF: $values"
        }
        lappend rows [dict merge $values [dict create slew [dict get $point slew] load [dict get $point load] step [dict get $point step]]]
    }
    set fastest [fastest_point $points]
    set timeline [dict get [lindex $points $fastest] timeline]
    if {[catch {PointValues h$fastest $measures $timeline $vdd $derate} halved]} {
        error "halving rerun: $halved"
    }
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        ::twindle::char::method::check_halving $name [dict get [lindex $rows $fastest] $name] [dict get $halved $name]
    }
    return $rows
}

proc ::twindle::char::bench::PointValues {prefix measures timeline vdd derate} {
    set method ::twindle::char::method
    set values {}
    ${method}::check_settled "Q before the falling edge" [dict get [${method}::measure $measures ${prefix}_q_set] value] $vdd $vdd
    ${method}::check_settled "Q after the falling edge" [dict get [${method}::measure $measures ${prefix}_q_low] value] 0.0 $vdd
    ${method}::check_settled "Q after the rising edge" [dict get [${method}::measure $measures ${prefix}_q_high] value] $vdd $vdd
    foreach {name open close scale} [list \
        cell_fall fall_open fall_close 1.0 fall_transition fall_open fall_close $derate \
        cell_rise rise_open rise_close 1.0 rise_transition rise_open rise_close $derate] {
        set entry [${method}::measure $measures ${prefix}_$name]
        ${method}::check_window $name $entry [dict get $timeline $open] [dict get $timeline $close]
        set value [dict get $entry value]
        if {!($value > 0)} {
            error "measure ${prefix}_$name is [format %.4g $value] s, not positive"
        }
        dict set values $name [expr {$value / $scale}]
    }
    return $values
}

# PIN CAPACITANCE
proc ::twindle::char::bench::plan_capacitance {cell corner view build} {
    set description [load_cell $cell]
    set header [dict get $corner header]
    set timeScale [dict get $header time_scale]
    set arc [lindex [dict values [dict get $description arcs]] 0]
    set slews [::twindle::char::header::transition_index [dict get $corner text] $cell [dict get $arc pin] [dict get $arc related] [dict get $corner source]]
    set tables [::twindle::char::header::arc_tables [dict get $corner text] $cell [dict get $arc pin] [dict get $arc related] [dict get $corner source]]
    set index [expr {[llength $slews] / 2}]
    set slew [lindex $slews $index]
    set ramp [expr {[::twindle::char::method::full_ramp $slew $header rise] * $timeScale}]
    set intrinsic [expr {[Estimate $tables {cell_rise cell_fall} $slew [expr {1e-15 / [dict get $header cap_scale]}] max] * $timeScale}]
    set window [expr {$ramp + 10.0 * $intrinsic}]
    set step [::twindle::char::method::step_limit [expr {$slew * $timeScale}]]
    set points {}
    foreach pin [dict keys [dict get $description capacitance]] {
        lappend points [dict create pin $pin levels [dict get $description capacitance $pin] \
            rise $window fall [expr {2 * $window}] stop [expr {3 * $window}] step $step]
    }
    return [dict create kind capacitance cell $cell corner [dict get $corner name] view $view \
        slew [expr {$slew * $timeScale}] index $index ramp $ramp points $points \
        result [file join $build char $view [dict get $corner name] $cell capacitance.tsv]]
}

proc ::twindle::char::bench::capacitance_deck {chunk corner build} {
    set description [load_cell [dict get $chunk cell]]
    set netlist [file normalize [netlist_path [dict get $chunk view] [dict get $chunk cell] $build]]
    set ports [subckt_ports $netlist [dict get $chunk cell]]
    set inputs {}
    set outputs {}
    dict for {pin attributes} [dict get $description pins] {
        if {[dict get $attributes direction] eq "input"} {
            lappend inputs $pin
        } else {
            lappend outputs $pin
        }
    }
    set levels {}
    set sources {}
    foreach pin $inputs {
        set node [string tolower $pin]
        lappend levels ".param low_$node=0 high_$node=0"
        lappend sources "V$pin $node 0 pwl(0 {low_$node} {rise} {low_$node} {rise+ramp} {high_$node} {fall} {high_$node} {fall+ramp} {low_$node})"
    }
    set loads {}
    foreach pin $outputs {
        lappend loads "Cload_[string tolower $pin] [string tolower $pin] 0 1e-15"
    }
    set vdd [dict get $corner vdd]
    set lines {}
    foreach point [dict get $chunk points] {
        set driven [dict get $point pin]
        lappend lines "" "* $driven"
        foreach pin $inputs {
            set node [string tolower $pin]
            if {$pin eq $driven} {
                lappend lines "alterparam low_$node=0" "alterparam high_$node=$vdd"
            } else {
                set level [expr {[dict exists $point levels $pin] && [dict get $point levels $pin] ? $vdd : 0}]
                lappend lines "alterparam low_$node=$level" "alterparam high_$node=$level"
            }
        }
        lappend lines "alterparam rise=[number [dict get $point rise]]" "alterparam fall=[number [dict get $point fall]]"
        lappend lines "reset"
        lappend lines "tran [number [dict get $point step]] [number [dict get $point stop]] 0 [number [dict get $point step]]"
        set node [string tolower $driven]
        lappend lines "meas tran c_${node}_rise integ i(v$node) from=[number [dict get $point rise]] to=[number [dict get $point fall]]"
        lappend lines "meas tran c_${node}_fall integ i(v$node) from=[number [dict get $point fall]] to=[number [dict get $point stop]]"
    }
    set header [dict get $corner header]
    return [fill pin_capacitance [dict create \
        CELL [dict get $chunk cell] CORNER [dict get $corner name] VIEW [dict get $chunk view] \
        INDEX [format %.6g [expr {[dict get $chunk slew] / [dict get $header time_scale]}]] \
        MODELS [models_path] SECTION [dict get $corner section] NETLIST $netlist TEMP [dict get $corner temp] \
        VDD $vdd RAMP [number [dict get $chunk ramp]] LEVELS [join $levels "\n"] SOURCES [join $sources "\n"] \
        CONNECTIONS [join [connections $ports] " "] LOADS [join $loads "\n"] POINTS [join $lines "\n"]]]
}

# Charge into the pin over the swing. The source current is negative while it charges the pin.
proc ::twindle::char::bench::capacitance_results {chunk corner output} {
    set measures [::twindle::char::method::parse_measures $output]
    set vdd [dict get $corner vdd]
    set rows {}
    foreach point [dict get $chunk points] {
        set node [string tolower [dict get $point pin]]
        set rise [expr {-[dict get [::twindle::char::method::measure $measures c_${node}_rise] value] / $vdd}]
        set fall [expr {[dict get [::twindle::char::method::measure $measures c_${node}_fall] value] / $vdd}]
        foreach {name value} [list rise $rise fall $fall] {
            if {!($value > 0)} {
                error "pin [dict get $point pin]: $name capacitance [format %.4g $value] F is not positive"
            }
        }
        lappend rows [dict create pin [dict get $point pin] rise $rise fall $fall]
    }
    return $rows
}

# RESULT FILES
proc ::twindle::char::bench::write_rows {path columns rows {stamp ""}} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    if {$stamp ne ""} {
        puts $channel "# $stamp"
    }
    puts $channel [join $columns "\t"]
    foreach row $rows {
        set fields {}
        foreach column $columns {
            set value [dict get $row $column]
            if {[string is double -strict $value]} {
                set value [format %.6e $value]
            }
            lappend fields $value
        }
        puts $channel [join $fields "\t"]
    }
    close $channel
    file rename -force $path.tmp $path
}

proc ::twindle::char::bench::read_rows {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    set lines {}
    foreach line [split [string trimright [read $channel] "\n"] "\n"] {
        if {[string index $line 0] ne "#"} {
            lappend lines $line
        }
    }
    close $channel
    set columns [split [lindex $lines 0] "\t"]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line "\t"]
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: [llength $fields] fields, expected [llength $columns]"
        }
        set row {}
        foreach column $columns field $fields {
            dict set row $column $field
        }
        lappend rows $row
    }
    if {$rows eq ""} {
        error "$path: no rows"
    }
    return $rows
}

# CHUNK EXECUTION
proc ::twindle::char::bench::chunk_deck {chunk corner build} {
    switch -- [dict get $chunk kind] {
        register    {return [register_deck $chunk $corner $build]}
        capacitance {return [capacitance_deck $chunk $corner $build]}
    }
}

# Checks of a finished run that apply to every chunk.
proc ::twindle::char::bench::check_run {output status} {
    if {$status != 0} {
        error "ngspice exited with status $status"
    }
    foreach pattern {{Timestep too small} {simulation\(s\) aborted} {doAnalyses:} {could not find a valid modelname} {Error on line} {unknown subckt}} {
        if {[regexp -- $pattern $output]} {
            error "ngspice: [lindex [regexp -inline -line -- ".*$pattern.*" $output] 0]"
        }
    }
    if {![regexp {Note: Simulation executed from \.control section} $output] && ![regexp {No. of Data Rows} $output]} {
        error "ngspice ran no transient"
    }
}

proc ::twindle::char::bench::finish_chunk {chunk corner stamp output status} {
    check_run $output $status
    switch -- [dict get $chunk kind] {
        register {
            set rows {}
            foreach row [register_results $chunk $corner $output] {
                lappend rows [dict merge $row [dict create arc [dict get $chunk arc] state [dict get $chunk state]]]
            }
            write_rows [dict get $chunk result] {arc state slew load cell_rise cell_fall rise_transition fall_transition step} $rows $stamp
        }
        capacitance {
            set rows {}
            foreach row [capacitance_results $chunk $corner $output] {
                lappend rows [dict merge $row [dict create slew [dict get $chunk slew]]]
            }
            write_rows [dict get $chunk result] {pin rise fall slew} $rows $stamp
        }
    }
}

# The stamp of a finished chunk names its deck, so a changed deck runs again.
# The build folder is taken out first, so that a copy of the project in another
# folder keeps its finished chunks.
proc ::twindle::char::bench::stamp {deck build} {
    package require md5
    set deck [string map [list [file normalize $build] BUILD] $deck]
    return "deck [string tolower [md5::md5 -hex $deck]]"
}

proc ::twindle::char::bench::finished {path stamp} {
    if {![file readable $path]} {
        return 0
    }
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    return [expr {$first eq "# $stamp"}]
}
