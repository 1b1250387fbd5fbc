namespace eval ::twindle::char::spef_net {
    variable bound_pct 5.0
    variable bound_ps 2.0
    variable columns {case driver transition output_edge pin kind value}
    variable classes {{driver delay} {driver transition} {load delay} {load transition}}
    variable class_names {{driver delay} {driver delay} {driver transition} {driver transition}
        {load delay} {load arrival} {load transition} {load transition}}
}

# NODE NAMES
# SPEF names carry the delimiter and the divider, which a SPICE node name cannot hold.
# ngspice folds case, so two names that fold to one node are an error.
proc ::twindle::char::spef_net::node_name {node} {
    return n_[string tolower [regsub -all {[^A-Za-z0-9_]} $node _]]
}

proc ::twindle::char::spef_net::Real {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

# Instance and pin of a connection, split at the last delimiter.
proc ::twindle::char::spef_net::split_pin {node delimiter} {
    set cut [string last $delimiter $node]
    if {$cut <= 0 || $cut == [string length $node] - 1} {
        error "connection '$node' has no instance and pin around the delimiter '$delimiter'"
    }
    return [list [string range $node 0 [expr {$cut - 1}]] [string range $node [expr {$cut + 1}] end]]
}

# NETWORK
# One resistor per resistor of the parsed net and one grounded capacitor per node that
# has capacitance, converted from kohm and pF.
proc ::twindle::char::spef_net::network {net} {
    set name [dict get $net name]
    set endpoints {}
    foreach resistor [dict get $net resistors] {
        if {[llength $resistor] != 3} {
            error "net $name: resistor '$resistor' is not two nodes and a value"
        }
        lappend endpoints {*}[lrange $resistor 0 1]
    }
    set nodes {}
    set used {}
    foreach node [concat [dict keys [dict get $net pins]] [dict keys [dict get $net caps]] $endpoints] {
        if {[dict exists $nodes $node]} {
            continue
        }
        set spice [node_name $node]
        if {[dict exists $used $spice]} {
            error "net $name: nodes [dict get $used $spice] and $node are both $spice in the deck"
        }
        dict set used $spice $node
        dict set nodes $node $spice
    }

    set lines {}
    set resistors 0
    foreach resistor [dict get $net resistors] {
        lassign $resistor a b value
        incr resistors
        if {![Real $value] || !($value > 0)} {
            error "net $name: resistor $resistors from $a to $b has the value '$value', not a positive number of kohm"
        }
        lappend lines "R$resistors [dict get $nodes $a] [dict get $nodes $b] [::twindle::char::decks::number [expr {$value * 1e3}]]"
    }
    set capacitors 0
    dict for {node value} [dict get $net caps] {
        if {![Real $value] || $value < 0} {
            error "net $name: capacitance at node $node has the value '$value', not a number of pF"
        }
        if {$value == 0} {
            continue
        }
        incr capacitors
        lappend lines "C$capacitors [dict get $nodes $node] 0 [::twindle::char::decks::number [expr {$value * 1e-12}]]"
    }
    if {$resistors == 0 && $capacitors == 0} {
        error "net $name has neither resistance nor capacitance"
    }
    return [dict create nodes $nodes lines $lines resistors $resistors capacitors $capacitors]
}

# INSTANCES
# A subcircuit call with every signal port on the node given for it and the wells on
# their rails.
proc ::twindle::char::spef_net::Instance {name cell netlist pinNodes} {
    set nodes {}
    foreach port [::twindle::char::netlists::ports $netlist $cell] {
        switch -- $port {
            VPWR - VPB {lappend nodes vpwr}
            VGND - VNB {lappend nodes vgnd}
            default {
                if {![dict exists $pinNodes $port]} {
                    error "$cell $name: port $port has no node"
                }
                lappend nodes [dict get $pinNodes $port]
            }
        }
    }
    return "X[regsub -all {[^A-Za-z0-9_]} $name _] [join $nodes " "] $cell"
}

proc ::twindle::char::spef_net::Pin {net node what} {
    set pin [dict get $net pins $node]
    if {[dict get $pin kind] ne "I"} {
        error "net [dict get $net name]: $what $node is a port, the deck needs an instance pin"
    }
    if {[dict get $pin cell] eq ""} {
        error "net [dict get $net name]: $what $node names no cell"
    }
    return [dict get $pin cell]
}

# The cell, instance, pin and arc of the cell description that drive a net. A clear
# arc only pulls the pin low and has no SPEF deck, so the net is driven through the
# other arc of its pin.
proc ::twindle::char::spef_net::driver_arc {net delimiter} {
    set node [dict get $net driver]
    set cell [Pin $net $node driver]
    lassign [split_pin $node $delimiter] instance pin
    set arcs {}
    dict for {arcName arc} [dict get [::twindle::char::cells::load $cell] arcs] {
        if {[dict get $arc pin] eq $pin && [dict get $arc deck] ne "clear"} {
            lappend arcs $arc
        }
    }
    if {[llength $arcs] != 1} {
        error "$cell has [llength $arcs] arcs to $pin, the deck needs one"
    }
    return [dict create cell $cell instance $instance pin $pin arc [lindex $arcs 0]]
}

# POINT
# One case, driver and input transition. estimates holds the calculator's largest
# arrival and transition at any pin and least driver transition (ns), which size the
# timeline and the step limit. Times in the point are in seconds.
proc ::twindle::char::spef_net::point {caseName handle netName transition corner build estimates} {
    set method ::twindle::char::method
    set net [::twindle::spef::net $handle $netName]
    set delimiter [dict get [::twindle::spef::units $handle] delimiter]
    set header [dict get $corner header]
    set timeScale [dict get $header time_scale]
    foreach key {arrival transition driver_transition} {
        if {![dict exists $estimates $key] || ![Real [dict get $estimates $key]] || !([dict get $estimates $key] > 0)} {
            error "estimate $key is missing or not a positive number of ns"
        }
    }
    if {![Real $transition] || !($transition > 0)} {
        error "input transition '$transition' is not a positive number of ns"
    }

    # DRIVER ARC
    set driverNode [dict get $net driver]
    set driving [driver_arc $net $delimiter]
    set cell [dict get $driving cell]
    set driverInstance [dict get $driving instance]
    set driverPin [dict get $driving pin]
    set arc [dict get $driving arc]
    set related [dict get $arc related]
    set deck [dict get $arc deck]
    set states [dict keys [dict get $arc states]]
    if {[llength $states] != 1} {
        error "$cell $related to $driverPin has the side states '$states', the deck takes one"
    }
    set state [::twindle::char::cells::side_state $arc [lindex $states 0]]

    # STIMULUS AND STEP
    set librarySlew [expr {$transition * 1e-9 / $timeScale}]
    set ramp [expr {[${method}::full_ramp $librarySlew $header rise] * $timeScale}]
    set arrival [expr {[dict get $estimates arrival] * 1e-9}]
    set slowest [expr {[dict get $estimates transition] * 1e-9}]
    set fastest [expr {min($transition, [dict get $estimates driver_transition]) * 1e-9}]
    set step [${method}::step_limit $fastest]
    set vdd [dict get $corner vdd]
    set thresholds [::twindle::char::corner::thresholds $header $vdd]
    set rising "val=[dict get $thresholds in_rise] rise=1"
    set falling "val=[dict get $thresholds in_fall] fall=1"
    set inputs [dict create $related in]

    # held pins of the side state sit on a supply, as RESET_B of dfrtp_4 on vpwr
    foreach {pin level} [dict get $state hold] {
        dict set inputs $pin [expr {$level ? "vpwr" : "vgnd"}]
    }
    switch -- $deck {
        clk_to_q {
            # data ramp and intrinsic delay as the bench sizes them, from the shipped tables
            set data [dict get $state data]
            set slews [::twindle::char::corner::transition_index $corner $cell $driverPin $related]
            set tables [::twindle::char::corner::arc_tables $corner $cell $driverPin $related]
            set dataRamp [expr {[${method}::full_ramp [lindex $slews 0] $header rise] * $timeScale}]
            set intrinsic [expr {$timeScale * max(
                [::twindle::lookup [dict get $tables cell_rise] [lindex $slews 0] [expr {1e-15 / [dict get $header cap_scale]}]],
                [::twindle::lookup [dict get $tables cell_fall] [lindex $slews 0] [expr {1e-15 / [dict get $header cap_scale]}]])}]
            set timeline [${method}::register_timeline $ramp $dataRamp $arrival $slowest $intrinsic]
            set times {}
            foreach key {rise0 rise1 rise2 fall0 fall1 data0 data1} {
                lappend times "$key=[::twindle::char::decks::number [dict get $timeline $key]]"
            }
            lappend times "data_ramp=[::twindle::char::decks::number $dataRamp]"
            set stimulus [list \
                "V$related in 0 pwl(0 0 {rise0} 0 {rise0+ramp} {vdd} {fall0} {vdd} {fall0+ramp} 0" \
                "+ {rise1} 0 {rise1+ramp} {vdd} {fall1} {vdd} {fall1+ramp} 0 {rise2} 0 {rise2+ramp} {vdd})" \
                "V$data d 0 pwl(0 {vdd} {data0} {vdd} {data0+data_ramp} 0 {data1} 0 {data1+data_ramp} {vdd})"]
            set edges "$related rising three times, $data loading one, zero, one"
            dict set inputs $data d
            set triggers [dict create fall $rising rise $rising]
        }
        combinational {
            set timeline [${method}::follow_timeline $ramp $arrival $slowest {edge0 edge1 edge2}]
            set times [lmap key {edge0 edge1 edge2} {string cat $key = [::twindle::char::decks::number [dict get $timeline $key]]}]
            switch -- [dict get $arc timing_sense] {
                positive_unate {
                    lassign [list 0 "{vdd}" "rising then falling then rising"] first second edges
                    set triggers [dict create fall $falling rise $rising]
                }
                negative_unate {
                    lassign [list "{vdd}" 0 "falling then rising then falling"] first second edges
                    set triggers [dict create fall $rising rise $falling]
                }
                default {
                    error "$cell $related to $driverPin: the deck needs a unate arc, not [dict get $arc timing_sense]"
                }
            }
            set stimulus [list "V$related in 0 pwl(0 $first {edge0} $first {edge0+ramp} $second" \
                "+ {edge1} $second {edge1+ramp} $first {edge2} $first {edge2+ramp} $second)"]
            set edges "$related $edges"
        }
        default {
            error "$cell $related to $driverPin: no SPEF deck for the '$deck' deck"
        }
    }
    ${method}::point_count [dict get $timeline stop] [expr {$step / 2.0}]

    # NET AND INSTANCES
    set network [network $net]
    set nodes [dict get $network nodes]
    set netlists [list [file normalize [::twindle::char::netlists::path extracted $cell $build]]]
    set description [::twindle::char::cells::load $cell]
    set pinNodes $inputs
    dict for {pin attributes} [dict get $description pins] {
        if {$pin eq $driverPin} {
            dict set pinNodes $pin [dict get $nodes $driverNode]
        } elseif {![dict exists $pinNodes $pin]} {
            error "$cell $driverInstance: pin $pin is neither driven nor the net's driver"
        }
    }
    set driverLine [Instance $driverInstance $cell [lindex $netlists 0] $pinNodes]

    set pins [list $driverNode [dict get $nodes $driverNode]]
    set loads {}
    foreach node [dict get $net loads] {
        set loadCell [Pin $net $node load]
        lassign [split_pin $node $delimiter] instance pin
        set netlist [file normalize [::twindle::char::netlists::path extracted $loadCell $build]]
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
        set pinNodes {}
        dict for {name attributes} [dict get [::twindle::char::cells::load $loadCell] pins] {
            if {$name eq $pin} {
                if {[dict get $attributes direction] ne "input"} {
                    error "load $node is no input of $loadCell"
                }
                dict set pinNodes $name [dict get $nodes $node]
            } elseif {[dict get $attributes direction] eq "input"} {
                error "load $node: $loadCell has the input $name besides $pin, which the deck does not drive"
            } else {
                dict set pinNodes $name [string tolower o_[regsub -all {[^A-Za-z0-9_]} ${instance}_$name _]]
            }
        }
        lappend loads [Instance $instance $loadCell $netlist $pinNodes]
        lappend pins $node [dict get $nodes $node]
    }

    return [dict create case $caseName net $netName cell $cell driver [regsub {^sky130_fd_sc_hd__} $cell {}] \
        related $related pin $driverPin deck $deck transition $transition ramp $ramp step $step \
        fastest $fastest timeline $timeline times $times stimulus $stimulus edges $edges triggers $triggers \
        thresholds $thresholds vdd $vdd derate [dict get $header slew_derate_from_library] \
        signed [expr {$deck eq "combinational"}] netlists $netlists driver_line $driverLine loads $loads \
        network $network pins $pins halving 0 corner [dict get $corner name] models [::twindle::kit_path models] \
        section [dict get $corner section] temp [dict get $corner temp]]
}

# ESTIMATES
# The timeline is sized from the largest arrival and transition of the rows given, the
# wire's and the lumped ones, and the step limit from the least driver transition.
proc ::twindle::char::spef_net::estimates {rows results} {
    set arrival 0.0
    set slowest 0.0
    foreach row $rows {
        if {[dict get $row kind] eq "delay"} {
            set arrival [expr {max($arrival, [dict get $row value])}]
        } else {
            set slowest [expr {max($slowest, [dict get $row value])}]
        }
    }
    set fastest Inf
    foreach result $results {
        set fastest [expr {min($fastest, [dict get $result transition])}]
    }
    return [dict create arrival $arrival transition $slowest driver_transition $fastest]
}

# HALVING
# The point with the least step limit of each driver is run again at half of it. A tie
# goes to the faster driver edge, then to the earlier point.
proc ::twindle::char::spef_net::halving_points {points estimates} {
    set best {}
    set index -1
    foreach point $points {
        incr index
        set driver [dict get $point driver]
        set key [list [dict get $point step] [dict get [lindex $estimates $index] driver_transition]]
        if {![dict exists $best $driver]} {
            dict set best $driver [list $index $key]
            continue
        }
        lassign [dict get $best $driver] -> kept
        if {[lindex $key 0] < [lindex $kept 0] || ([lindex $key 0] == [lindex $kept 0] && [lindex $key 1] < [lindex $kept 1])} {
            dict set best $driver [list $index $key]
        }
    }
    return [lmap {driver entry} $best {lindex $entry 0}]
}

# DECK
proc ::twindle::char::spef_net::deck {point} {
    set number ::twindle::char::decks::number
    set timeline [dict get $point timeline]
    set thresholds [dict get $point thresholds]
    set windows [dict create fall [list [dict get $timeline fall_open] [dict get $timeline fall_close]] \
        rise [list [dict get $timeline rise_open] [dict get $timeline rise_close]]]
    set runs [list p [dict get $point step]]
    if {[dict get $point halving]} {
        lappend runs h [expr {[dict get $point step] / 2.0}]
    }

    set lines {}
    foreach {prefix step} $runs {
        lappend lines "" "* $prefix: step limit [format %.3g [expr {$step * 1e12}]] ps"
        if {$prefix ne "p"} {
            lappend lines reset
        }
        lappend lines "tran [$number $step] [$number [expr {[dict get $timeline stop] * 1.01}]] 0 [$number $step]"
        set index 0
        foreach {label node} [dict get $point pins] {
            set v "v($node)"
            lappend lines "meas tran ${prefix}_${index}_set find $v at=[$number [dict get $timeline fall_open]]"
            lappend lines "meas tran ${prefix}_${index}_low find $v at=[$number [dict get $timeline fall_close]]"
            lappend lines "meas tran ${prefix}_${index}_high find $v at=[$number [dict get $timeline rise_close]]"
            foreach edge {rise fall} {
                set open [$number [lindex [dict get $windows $edge] 0]]
                set trigger [dict get $point triggers $edge]
                set lower [dict get $thresholds lower_$edge]
                set upper [dict get $thresholds upper_$edge]
                lassign [expr {$edge eq "rise" ? [list $lower $upper] : [list $upper $lower]}] start end
                lappend lines "meas tran ${prefix}_${index}_${edge}_delay trig v(in) $trigger td=$open\
                    targ $v val=[dict get $thresholds out_$edge] $edge=1 td=$open"
                lappend lines "meas tran ${prefix}_${index}_${edge}_transition trig $v val=$start $edge=1 td=$open\
                    targ $v val=$end $edge=1 td=$open"
            }
            incr index
        }
    }

    set network [dict get $point network]
    return [::twindle::char::decks::fill spef_net [dict create \
        CASE [dict get $point case] NET [dict get $point net] CELL [dict get $point cell] \
        RELATED [dict get $point related] PIN [dict get $point pin] \
        INDEX [format %.6g [dict get $point transition]] CORNER [dict get $point corner] \
        MODELS [dict get $point models] SECTION [dict get $point section] TEMP [dict get $point temp] \
        NETLISTS [join [lmap path [dict get $point netlists] {string cat ".include \"" $path "\""}] "\n"] \
        VDD [dict get $point vdd] RAMP [$number [dict get $point ramp]] \
        TIMES ".param [join [dict get $point times] " "]" \
        EDGES [dict get $point edges] STIMULUS [join [dict get $point stimulus] "\n"] \
        DRIVER [dict get $point driver_line] \
        ELEMENTS "[dict get $network resistors] resistors and [dict get $network capacitors] capacitors" \
        NETWORK [join [dict get $network lines] "\n"] LOADS [join [dict get $point loads] "\n"] \
        RUNS [join $lines "\n"]]]
}

# MEASURED FIGURES
# Rows of the exchange format from the output of one point's deck. The run at half the
# step limit, where there is one, must agree with the first on every figure.
proc ::twindle::char::spef_net::figures {point output} {
    set measures [::twindle::char::method::parse_measures $output]
    set first [RunFigures p $point $measures]
    set change {}
    if {[dict get $point halving]} {
        set second [RunFigures h $point $measures]
        foreach {key value} $first {
            set other [dict get $second $key]
            ::twindle::char::method::check_halving [join $key] $value $other
            if {$change eq "" || abs($value - $other) > [lindex $change 0]} {
                set change [list [expr {abs($value - $other)}] $key]
            }
        }
    }
    set rows {}
    foreach {key value} $first {
        lassign $key edge pin kind
        lappend rows [dict create case [dict get $point case] driver [dict get $point driver] \
            transition [dict get $point transition] output_edge $edge pin $pin kind $kind value [expr {$value * 1e9}]]
    }
    return [dict create rows $rows change $change]
}

proc ::twindle::char::spef_net::RunFigures {prefix point measures} {
    set method ::twindle::char::method
    set timeline [dict get $point timeline]
    set vdd [dict get $point vdd]
    set values {}
    set index 0
    foreach {label node} [dict get $point pins] {
        ${method}::check_settled "$label before the falling edge" [dict get [${method}::measure $measures ${prefix}_${index}_set] value] $vdd $vdd
        ${method}::check_settled "$label after the falling edge" [dict get [${method}::measure $measures ${prefix}_${index}_low] value] 0.0 $vdd
        ${method}::check_settled "$label after the rising edge" [dict get [${method}::measure $measures ${prefix}_${index}_high] value] $vdd $vdd
        foreach edge {rise fall} {
            foreach kind {delay transition} {
                set name ${prefix}_${index}_${edge}_$kind
                set entry [${method}::measure $measures $name]
                ${method}::check_window $name $entry [dict get $timeline ${edge}_open] [dict get $timeline ${edge}_close]
                set value [dict get $entry value]
                if {!($value > 0) && ($kind eq "transition" || ![dict get $point signed])} {
                    error "measure $name is [format %.4g $value] s, not positive"
                }
                if {$kind eq "transition"} {
                    set value [expr {$value / [dict get $point derate]}]
                }
                dict set values [list $edge $label $kind] $value
            }
        }
        incr index
    }
    return $values
}

# CALCULATED FIGURES
# Rows from the results of ::twindle::drive, one per output edge. The arrival at a
# load pin is the driver's delay plus the wire's.
proc ::twindle::char::spef_net::calculator_rows {caseName driver transition driverPin results} {
    set rows {}
    foreach result [Edges $results] {
        set edge [dict get $result to_edge]
        set base [dict create case $caseName driver $driver transition $transition output_edge $edge]
        lappend rows [dict merge $base [dict create pin $driverPin kind delay value [dict get $result delay]]] \
            [dict merge $base [dict create pin $driverPin kind transition value [dict get $result transition]]]
        dict for {pin entry} [dict get $result pins] {
            lappend rows [dict merge $base [dict create pin $pin kind delay \
                value [expr {[dict get $result delay] + [dict get $entry wire]}]]] \
                [dict merge $base [dict create pin $pin kind transition value [dict get $entry transition]]]
        }
    }
    return $rows
}

# The tables at the total capacitance with no wire: every load pin sees the driver's
# delay and transition. lumped holds the arc_delay result of each output edge.
proc ::twindle::char::spef_net::lumped_rows {caseName driver transition driverPin loads lumped} {
    set rows {}
    foreach result [Edges $lumped] {
        set base [dict create case $caseName driver $driver transition $transition output_edge [dict get $result to_edge]]
        foreach pin [list $driverPin {*}$loads] {
            lappend rows [dict merge $base [dict create pin $pin kind delay value [dict get $result delay]]] \
                [dict merge $base [dict create pin $pin kind transition value [dict get $result transition]]]
        }
    }
    return $rows
}

# Exactly one result per output edge, rise first.
proc ::twindle::char::spef_net::Edges {results} {
    set ordered {}
    foreach edge {rise fall} {
        set found [lmap result $results {expr {[dict get $result to_edge] eq $edge ? $result : [continue]}}]
        if {[llength $found] != 1} {
            error "[llength $found] results for the $edge output edge, one is needed"
        }
        lappend ordered [lindex $found 0]
    }
    return $ordered
}

# EXCHANGE FILES
proc ::twindle::char::spef_net::write_figures {path rows} {
    variable columns
    set lines [list [join $columns \t]]
    foreach row $rows {
        set fields [lmap column $columns {dict get $row $column}]
        lset fields end [format %.6f [dict get $row value]]
        lappend lines [join $fields \t]
    }
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.tmp $path
}

proc ::twindle::char::spef_net::read_figures {path} {
    variable columns
    set lines [split [string trimright [::twindle::read_text $path "figure table"] \n] \n]
    if {[lindex $lines 0] ne [join $columns \t]} {
        error "$path: the header is not '[join $columns { }]'"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    set seen {}
    set line 1
    foreach text [lrange $lines 1 end] {
        incr line
        set fields [split $text \t]
        if {[llength $fields] != [llength $columns]} {
            error "$path:$line: [llength $fields] fields, [llength $columns] expected"
        }
        set row {}
        foreach column $columns field $fields {
            dict set row $column $field
        }
        foreach column {transition value} {
            if {![regexp $number [dict get $row $column]]} {
                error "$path:$line: $column '[dict get $row $column]' is not a number"
            }
        }
        if {!([dict get $row transition] > 0)} {
            error "$path:$line: transition '[dict get $row transition]' is not positive"
        }
        if {![regexp {^[^:\s]+:[^:\s]+$} [dict get $row pin]]} {
            error "$path:$line: pin '[dict get $row pin]' is not INSTANCE:PIN"
        }
        if {[dict get $row output_edge] ni {rise fall}} {
            error "$path:$line: output edge '[dict get $row output_edge]' is not rise or fall"
        }
        if {[dict get $row kind] ni {delay transition}} {
            error "$path:$line: kind '[dict get $row kind]' is not delay or transition"
        }
        foreach column {case driver pin} {
            if {![regexp {^\S+$} [dict get $row $column]]} {
                error "$path:$line: $column '[dict get $row $column]' is empty or holds a space"
            }
        }
        set key [Key $row]
        if {[dict exists $seen $key]} {
            error "$path:$line: second row of $key, the first is on line [dict get $seen $key]"
        }
        dict set seen $key $line
        lappend rows $row
    }
    if {$rows eq ""} {
        error "$path: no figures"
    }
    return $rows
}

proc ::twindle::char::spef_net::Key {row} {
    return [list [dict get $row case] [dict get $row driver] [expr {double([dict get $row transition])}] \
        [dict get $row output_edge] [dict get $row pin] [dict get $row kind]]
}

# COMPARISON
# Error of ours against ngspice, and a miss beyond 5 % of the ngspice figure or 2 ps,
# whichever is larger.
proc ::twindle::char::spef_net::judge {ngspice ours} {
    variable bound_pct
    variable bound_ps
    set error [expr {$ours - $ngspice}]
    set allowed [expr {max($bound_pct / 100.0 * abs($ngspice), $bound_ps * 1e-3)}]
    set pct [expr {$ngspice == 0 ? ($error == 0 ? 0.0 : Inf) : 100.0 * $error / abs($ngspice)}]
    return [dict create error $error error_pct $pct miss [expr {abs($error) > $allowed}]]
}

# Every figure of one source against ngspice, in the order of the calculated rows.
# A figure that either side lacks fails the comparison.
proc ::twindle::char::spef_net::compare {measured calculated} {
    set byKey {}
    foreach row $measured {
        dict set byKey [Key $row] [dict get $row value]
    }
    set entries {}
    set compared {}
    foreach row $calculated {
        set key [Key $row]
        if {![dict exists $byKey $key]} {
            error "no ngspice figure for [join $key]"
        }
        if {[dict exists $compared $key]} {
            error "second calculated figure for [join $key]"
        }
        dict set compared $key 1
        set ngspice [dict get $byKey $key]
        lappend entries [dict merge $row [dict create ngspice $ngspice ours [dict get $row value]] \
            [judge $ngspice [dict get $row value]]]
    }
    foreach key [dict keys $byKey] {
        if {![dict exists $compared $key]} {
            error "no calculated figure for [join $key]"
        }
    }
    return $entries
}

# A pin of the instance named driver is the driver pin, any other a load pin.
proc ::twindle::char::spef_net::class {entry} {
    set place [expr {[string match driver:* [dict get $entry pin]] ? "driver" : "load"}]
    return [list $place [dict get $entry kind]]
}

proc ::twindle::char::spef_net::class_name {class} {
    variable class_names
    return [dict get $class_names $class]
}

# Largest error in % of each class, the first one found on a tie.
proc ::twindle::char::spef_net::worst {entries} {
    set result {}
    foreach entry $entries {
        set class [class $entry]
        if {![dict exists $result $class] || abs([dict get $entry error_pct]) > abs([dict get $result $class error_pct])} {
            dict set result $class $entry
        }
    }
    return $result
}

# WIRE ALONE
# The wire's part of each load figure, taken apart from the driver's: the delay from the
# driver pin to the load pin in ngspice against the Elmore delay, and the load-pin
# transition in ngspice against the calculator's formula applied to ngspice's own
# driver transition.
proc ::twindle::char::spef_net::WireLines {entries lower upper} {
    set byKey [ByKey $entries]
    set format "%-5s %-8s %-5s %-5s %-9s %9s %9s %8s %10s %10s %8s"
    set lines [list "" "WIRE ALONE" \
        "The driver pin to the load pin in ngspice against the Elmore delay, and the load-pin transition in ngspice" \
        "against the calculator's formula fed with the ngspice driver transition." "" \
        [format $format case driver in_ns edge pin wire_ng elmore error_% tr_ngspice tr_formula error_%]]
    foreach entry $entries {
        if {[class $entry] ne {load delay}} {
            continue
        }
        set key [Key $entry]
        set driverKeys {}
        foreach {candidate other} $byKey {
            if {[lrange $candidate 0 3] eq [lrange $key 0 3] && [class $other] eq {driver delay}} {
                lappend driverKeys $candidate
            }
        }
        if {[llength $driverKeys] != 1} {
            error "[llength $driverKeys] driver delays for [join [lrange $key 0 3]], one is needed"
        }
        set driverDelay [dict get $byKey [lindex $driverKeys 0]]
        set driverTransition [dict get $byKey [lreplace [lindex $driverKeys 0] 5 5 transition]]
        set loadTransition [dict get $byKey [lreplace $key 5 5 transition]]
        set measured [expr {[dict get $entry ngspice] - [dict get $driverDelay ngspice]}]
        set elmore [expr {[dict get $entry ours] - [dict get $driverDelay ours]}]
        set formula [::twindle::rc::pin_transition [dict get $driverTransition ngspice] $elmore $lower $upper]
        lappend lines [format $format [dict get $entry case] [dict get $entry driver] [dict get $entry transition] \
            [dict get $entry output_edge] [dict get $entry pin] [format %.4f $measured] [format %.4f $elmore] \
            [format %+.2f [dict get [judge $measured $elmore] error_pct]] [format %.4f [dict get $loadTransition ngspice]] \
            [format %.4f $formula] [format %+.2f [dict get [judge [dict get $loadTransition ngspice] $formula] error_pct]]]
    }
    return $lines
}

# REPORT
proc ::twindle::char::spef_net::ByKey {entries} {
    set result {}
    foreach entry $entries {
        dict set result [Key $entry] $entry
    }
    return $result
}

proc ::twindle::char::spef_net::Label {entry} {
    return "[dict get $entry case] [dict get $entry driver] [dict get $entry transition] [dict get $entry output_edge] [dict get $entry pin]"
}

proc ::twindle::char::spef_net::summary {entries} {
    variable classes
    set misses 0
    foreach entry $entries {
        incr misses [dict get $entry miss]
    }
    set worst [worst $entries]
    set parts {}
    foreach class $classes {
        if {![dict exists $worst $class]} {
            lappend parts "[class_name $class] none"
            continue
        }
        set entry [dict get $worst $class]
        lappend parts [format "%s %+.2f %% (%s)" [class_name $class] [dict get $entry error_pct] [Label $entry]]
    }
    return "[llength $entries] figures, $misses misses; worst [join $parts {, }]"
}

# lumped holds the lumped entries and matches the entries of either effective
# capacitance method (thevenin, charge), each keyed like the main entries. charges holds ceff and
# ceff_transition of each point and edge, and halvings the halving runs as
# {label step change key}.
proc ::twindle::char::spef_net::report {cornerName entries lumped matches charges halvings slew} {
    variable bound_pct
    variable bound_ps
    set lumpedByKey [ByKey $lumped]
    set lines [list [format "SPEF cases at %s, ngspice against the calculator, a miss beyond %g %% or %g ps, whichever is larger" \
        $cornerName $bound_pct $bound_ps] ""]
    set format "%-5s %-8s %-5s %-5s %-9s %-17s %8s %8s %9s %8s %8s %8s  %s"
    lappend lines [format $format case driver in_ns edge pin kind ngspice ours error_ns error_% lumped lumped_% ""]
    set group ""
    foreach entry $entries {
        set key [Key $entry]
        if {$group ne "" && [lrange $key 0 3] ne $group} {
            lappend lines ""
        }
        set group [lrange $key 0 3]
        if {![dict exists $lumpedByKey $key]} {
            error "no lumped figure for [join $key]"
        }
        set contrast [dict get $lumpedByKey $key]
        lappend lines [format $format [dict get $entry case] [dict get $entry driver] [dict get $entry transition] \
            [dict get $entry output_edge] [dict get $entry pin] [class_name [class $entry]] \
            [format %.4f [dict get $entry ngspice]] [format %.4f [dict get $entry ours]] \
            [format %+.4f [dict get $entry error]] [format %+.2f [dict get $entry error_pct]] \
            [format %.4f [dict get $contrast ours]] [format %+.2f [dict get $contrast error_pct]] \
            [expr {[dict get $entry miss] ? "MISS" : ""}]]
    }

    # SECOND LOOK
    lappend lines "" "EITHER EFFECTIVE CAPACITANCE" \
        "thevenin: a ramp behind a resistance, fitted to the table's transitions at half the total and at the total," \
        "drives the pi model, and the lumped loads of equal 50 % crossing and equal transition are looked up." \
        "charge: a ramp of the table's transition is matched on charge to the delay threshold (delay) and to the upper" \
        "slew threshold (transition). The figures above use the method set in the package ($::twindle::effective_method)." ""
    set theveninByKey [ByKey [dict get $matches thevenin]]
    set chargeByKey [ByKey [dict get $matches charge]]
    set format "%-5s %-8s %-5s %-5s %-9s %-10s %9s %9s %9s %9s %8s %9s %8s"
    lappend lines [format $format case driver in_ns edge pin kind ceff_pF ceff_tr_pF ngspice thevenin thev_% charge charge_%]
    set closer {thevenin 0 charge 0 same 0}
    set pairs {}
    foreach entry $entries {
        set key [Key $entry]
        foreach name {thevenin charge} {
            if {![dict exists [set ${name}ByKey] $key]} {
                error "no figure of the $name method for [join $key]"
            }
        }
        set thevenin [dict get $theveninByKey $key]
        set charge [dict get $chargeByKey $key]
        if {![dict exists $charges [lrange $key 0 3]]} {
            error "no effective capacitance for [join [lrange $key 0 3]]"
        }
        set capacitances [dict get $charges [lrange $key 0 3]]
        lappend lines [format $format [dict get $entry case] [dict get $entry driver] [dict get $entry transition] \
            [dict get $entry output_edge] [dict get $entry pin] [dict get $entry kind] [format %.5f [dict get $capacitances ceff]] \
            [format %.5f [dict get $capacitances ceff_transition]] [format %.4f [dict get $entry ngspice]] \
            [format %.4f [dict get $thevenin ours]] [format %+.2f [dict get $thevenin error_pct]] \
            [format %.4f [dict get $charge ours]] [format %+.2f [dict get $charge error_pct]]]
        set a [expr {abs([dict get $thevenin error])}]
        set b [expr {abs([dict get $charge error])}]
        dict incr closer [expr {$a < $b ? "thevenin" : ($b < $a ? "charge" : "same")}]
        lappend pairs $thevenin $charge
    }
    lappend lines "" "Of [expr {[llength $pairs] / 2}] figures the thevenin method is closer to ngspice on\
        [dict get $closer thevenin], the charge method on [dict get $closer charge], and both are equal on [dict get $closer same]."
    foreach name {thevenin charge} chosen [list [lmap {thevenin charge} $pairs {set thevenin}] [lmap {thevenin charge} $pairs {set charge}]] {
        set misses 0
        foreach entry $chosen {
            incr misses [dict get $entry miss]
        }
        set worst [worst $chosen]
        set parts {}
        foreach class {{driver delay} {driver transition} {load delay} {load transition}} {
            if {[dict exists $worst $class]} {
                set entry [dict get $worst $class]
                lappend parts [format "%s %+.2f %% (%s)" [class_name $class] [dict get $entry error_pct] [Label $entry]]
            }
        }
        lappend lines "The $name method misses $misses, worst [join $parts {, }]."
    }

    lappend lines {*}[WireLines $entries {*}$slew]

    # HALVING
    lappend lines "" "HALVING"
    if {$halvings eq ""} {
        error "no halving run"
    }
    foreach item $halvings {
        lassign $item label step change key
        lappend lines [format "%s: step limit %.3g ps and %.3g ps, largest change %.4f ps (%s)" \
            $label [expr {$step * 1e12}] [expr {$step * 0.5e12}] [expr {$change * 1e12}] [join $key]]
    }
    lappend lines "" [summary $entries]
    return "[join $lines \n]\n"
}
