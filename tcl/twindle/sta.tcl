namespace eval ::twindle::sta {
    namespace export net_load arc arc_library report parse_dcalc
}

# LIBRARIES IN ORDER
# Every file is read by sta and by the calculator in the order given, so that both time
# a cell with the last file that holds it. All files are checked before any is read.
# Returns the library names in the same order.
proc ::twindle::sta::read_libraries {paths} {
    foreach path $paths {
        if {![file readable $path]} {
            error "library $path is missing"
        }
    }
    set names {}
    foreach path $paths {
        read_liberty $path
        lappend names [::twindle::read_liberty $path]
    }
    return $names
}

# REPORT PARSER
proc ::twindle::sta::parse_dcalc {text} {
    set blocks {}
    set header {}
    set block {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]

        # HEADER, EDGE PAIR AND SEPARATOR
        if {[regexp {^(Library|Cell|Arc sense|Arc type):\s*(.*)$} $line -> key value]} {
            Close block blocks
            dict set header [string map {"arc " ""} [string tolower $key]] $value
            continue
        }
        if {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> from fromEdge to toEdge]} {
            Close block blocks
            set block [dict merge $header [dict create line $number from $from to $to \
                from_edge [Edge $fromEdge] to_edge [Edge $toEdge]]]
            continue
        }
        if {[regexp {^\.{5,}$} $line]} {
            Close block blocks
            continue
        }
        if {$block eq ""} {
            continue
        }

        # AXES, DELAY AND SLEW
        if {[regexp {^[-|]+\s*(input_net_transition|total_output_net_capacitance)\s*=\s*(.*)$} $line -> variable value]} {
            set key [dict get {input_net_transition transition total_output_net_capacitance load} $variable]
            Store block $key $value $number $variable 1
        } elseif {[regexp {^(Delay|Slew)\s*=\s*(.*)$} $line -> name value]} {
            Store block [string tolower $name] $value $number $name 0
        }
    }
    Close block blocks
    return $blocks
}

# EDGES AND BLOCKS
proc ::twindle::sta::Edge {symbol} {
    return [dict get {^ rise v fall} $symbol]
}

proc ::twindle::sta::Store {blockVar key value number name repeatable} {
    upvar 1 $blockVar block
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "report_dcalc line $number: garbled $name value '$value'"
    }

    # The delay and the slew sections repeat the axis values, which must then agree.
    if {[dict exists $block $key]} {
        if {!$repeatable || [dict get $block $key] != $value} {
            error "report_dcalc line $number: second $name in [Name $block]"
        }
    }
    dict set block $key [expr {double($value)}]
}

proc ::twindle::sta::Close {blockVar blocksVar} {
    upvar 1 $blockVar block $blocksVar blocks
    if {$block eq ""} {
        return
    }
    foreach key {delay slew} name {Delay Slew} {
        if {![dict exists $block $key]} {
            error "report_dcalc line [dict get $block line]: [Name $block] has no $name line"
        }
    }
    lappend blocks $block
    set block {}
}

proc ::twindle::sta::Name {block} {
    set symbol {rise ^ fall v}
    return "[dict get $block from] [dict get $symbol [dict get $block from_edge]] ->\
        [dict get $block to] [dict get $symbol [dict get $block to_edge]]"
}

# MERGED BLOCKS
proc ::twindle::sta::merge_blocks {blocks analysis} {
    set result {}
    foreach block $blocks {
        set pair [list [dict get $block from_edge] [dict get $block to_edge]]
        if {![dict exists $result $pair]} {
            dict set result $pair $block
            continue
        }

        # Blocks of one edge pair come from timing groups that differ in their when
        # condition. They are merged to the worst or least value, as the timing graph does.
        foreach key {delay slew} {
            set kept [dict get $result $pair $key]
            set value [dict get $block $key]
            dict set result $pair $key [expr {$analysis eq "late" ? max($kept, $value) : min($kept, $value)}]
        }
    }
    return $result
}

# Plain tclsh stops here, because the rest needs the commands of sta.
if {[info commands ::report_dcalc] eq ""} {
    return
}

# REPORT_DCALC
proc ::twindle::sta::report {instance from to {analysis late}} {
    set flag [dict get {late -max early -min} $analysis]
    sta::redirect_string_begin
    set code [catch {report_dcalc -from $instance/$from -to $instance/$to -digits 6 $flag} message]
    set text [sta::redirect_string_end]
    if {$code} {
        error "report_dcalc $instance/$from $instance/$to: $message"
    }
    return [parse_dcalc $text]
}

# LOAD
proc ::twindle::sta::net_load {netName edge {setLoad ""}} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not '$edge'"
    }
    if {$setLoad ne ""} {
        set setLoad [::twindle::check_quantity set_load $setLoad]
    }
    set net [get_nets -quiet $netName]
    if {$net eq ""} {
        error "no net $netName"
    }

    # OpenSTA 3.1 reads back only the larger of the rise and fall set_load of a port, so a
    # set_load that differs per edge must be given as the argument.
    if {$setLoad eq ""} {
        set scene [sta::cmd_scene]
        set farads [$net wire_capacitance $scene max]
        foreach port [get_ports -quiet -of_objects $net] {
            set farads [expr {$farads + [sta::port_ext_pin_cap $port max] + [sta::port_ext_wire_cap $port max]}]
        }
        set setLoad [expr {$farads * 1e12}]
    }

    # PIN CAPACITANCES
    set load $setLoad
    foreach pin [get_pins -quiet -of_objects $net] {
        if {![$pin is_load]} {
            continue
        }
        set cell [get_property [$pin instance] ref_name]
        set load [expr {$load + [::twindle::pin_capacitance $cell [get_property $pin lib_pin_name] $edge]}]
    }
    return $load
}

# ARCS
proc ::twindle::sta::arc_library {cell from to} {
    return [::twindle::arc_library $cell $from $to]
}

proc ::twindle::sta::arc {instance from to edge args} {
    set options [::twindle::options $args {-transition "" -load "" -analysis late} {-transition -load}]
    foreach key {-transition -load} {
        ::twindle::check_quantity $key [dict get $options $key]
    }
    set cells [get_cells -quiet $instance]
    if {$cells eq ""} {
        error "no instance $instance"
    }
    set cell [get_property $cells ref_name]
    return [::twindle::arc_delay $cell $from $to -edge $edge \
        -transition [dict get $options -transition] -load [dict get $options -load] \
        -analysis [dict get $options -analysis] -library [arc_library $cell $from $to]]
}
