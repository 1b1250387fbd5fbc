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

# CHECK REPORT PARSER
# Reads report_checks -format full_clock_expanded with the slew and cap fields. Every
# line must be one that the parser knows, so a changed report stops it.
proc ::twindle::sta::parse_checks {text} {
    set paths {}
    set path {}
    set columns {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]

        # HEADER LINES
        if {$trimmed eq "" || [regexp {^-+$} $trimmed] || $trimmed eq "No paths found."} {
            continue
        }
        if {[regexp {^Startpoint: (\S+)} $trimmed -> start]} {
            CloseCheck path paths
            set path [dict create line $number startpoint $start section data pins {} target {}]
            continue
        }
        if {$path eq ""} {
            error "report_checks line $number: '$trimmed' before the first Startpoint"
        }
        if {[regexp {^Endpoint: (\S+)} $trimmed -> end]} {
            dict set path endpoint $end
            continue
        }
        if {[regexp {^Path Group: } $trimmed]} {
            continue
        }
        if {[regexp {^Path Type: (max|min)$} $trimmed -> type]} {
            dict set path type $type
            continue
        }
        if {[regexp {^Cap\s+Slew\s+Delay\s+Time\s+Description$} $trimmed]} {
            set columns {}
            set start 0
            foreach name {Cap Slew Delay Time} {
                regexp -start $start -indices "$name" $line span
                lappend columns $start [lindex $span 1]
                set start [expr {[lindex $span 1] + 1}]
            }
            dict set path description $start
            continue
        }
        if {![dict exists $path description]} {
            error "report_checks line $number: '$trimmed' before the column header"
        }

        # COLUMNS
        set fields {}
        foreach {first last} $columns name {cap slew delay time} {
            set field [string trim [string range $line $first $last]]
            if {$field ne "" && ![regexp {^-?[0-9]+\.[0-9]+$} $field]} {
                error "report_checks line $number: garbled $name '$field'"
            }
            dict set fields $name $field
        }
        set description [string trim [string range $line [dict get $path description] end]]
        ReadCheckLine path $description $fields $number
    }
    CloseCheck path paths
    return $paths
}

proc ::twindle::sta::ReadCheckLine {pathVar description fields number} {
    upvar 1 $pathVar path
    set section [dict get $path section]
    set time [dict get $fields time]
    set delay [dict get $fields delay]
    if {[regexp {^([\^v]) (\S+) \((.+)\)$} $description -> symbol pin owner]} {
        set entry [dict create pin $pin edge [Edge $symbol] slew [dict get $fields slew] time $time]
        dict lappend path [expr {$section eq "data" ? "pins" : "target"}] $entry
        return
    }
    if {[regexp {^clock (\S+) \((rise|fall) edge\)$} $description -> clock edge]} {
        if {$section eq "target"} {
            dict set path edge_time [Number $time $number "clock edge time"]
        }
        return
    }
    switch -regexp -matchvar match -- $description {
        {^clock source latency$} - {^clock network delay \((ideal|propagated)\)$} {
            return
        }
        {^clock reconvergence pessimism$} {
            dict set path crpr [Number $delay $number "clock reconvergence pessimism"]
            return
        }
        {^clock uncertainty$} {
            dict set path uncertainty [Number $delay $number "clock uncertainty"]
            return
        }
        {^library (setup|hold|recovery|removal) time$} {
            dict set path check [lindex $match 1]
            dict set path margin [Number $delay $number [lindex $match 0]]
            return
        }
        {^data arrival time$} {
            if {$section eq "data"} {
                dict set path arrival [Number $time $number "data arrival time"]
                dict set path section target
            }
            return
        }
        {^data required time$} {
            if {$section eq "target"} {
                dict set path required [Number $time $number "data required time"]
                dict set path section summary
            }
            return
        }
        {^slack \((MET|VIOLATED)\)$} {
            dict set path slack [Number $time $number slack]
            return
        }
    }
    error "report_checks line $number: '$description' is not understood"
}

proc ::twindle::sta::Number {value number name} {
    if {$value eq ""} {
        error "report_checks line $number: $name has no value"
    }
    return [expr {double($value)}]
}

proc ::twindle::sta::CloseCheck {pathVar pathsVar} {
    upvar 1 $pathVar path $pathsVar paths
    if {$path eq ""} {
        return
    }
    foreach key {endpoint type arrival edge_time check margin required slack} {
        if {![dict exists $path $key]} {
            error "report_checks line [dict get $path line]: the path from [dict get $path startpoint] has no $key"
        }
    }
    if {[llength [dict get $path target]] == 0} {
        error "report_checks line [dict get $path line]: the path from [dict get $path startpoint] has no capture clock pin"
    }
    if {![dict exists $path crpr]} {
        dict set path crpr 0.0
    }

    # sta prints a setup or recovery time and a hold or removal credit with the sign it
    # adds to the required time.
    set margin [dict get $path margin]
    set late [expr {[dict get $path check] in {setup recovery}}]
    dict set path constraint [expr {$late ? -$margin : $margin}]
    dict set path crpr [expr {$late ? [dict get $path crpr] : -[dict get $path crpr]}]
    dict set path clock_pin [lindex [dict get $path target] end]
    lappend paths [dict remove $path section description margin]
    set path {}
}

# CHECK COMPARISON
# A required time, slack or constraint is held to 0.5 % of sta's value or 0.1 ps,
# whichever is larger (ns).
proc ::twindle::sta::check_judge {reported calculated} {
    foreach {name value} [list reported $reported calculated $calculated] {
        if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf +inf}} {
            error "$name value '$value' is not a number"
        }
    }
    set difference [expr {abs($calculated - $reported)}]
    set bound [expr {max(0.005 * abs($reported), 1e-4)}]
    return [dict create difference $difference bound $bound pass [expr {$difference <= $bound}]]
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
