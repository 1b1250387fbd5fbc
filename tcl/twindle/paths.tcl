namespace eval ::twindle::sta {
    namespace export extremes register_paths path_arrivals report_paths
}

# WORST AND LEAST
proc ::twindle::sta::extremes {paths} {
    set result {}
    foreach path $paths {
        foreach key {capture edge analysis arrival} {
            if {![dict exists $path $key]} {
                error "path without $key: $path"
            }
        }
        set analysis [dict get $path analysis]
        if {$analysis ni {late early}} {
            error "path analysis '$analysis' is not late or early"
        }
        set edge [dict get $path edge]
        if {$edge ni {rise fall}} {
            error "path edge '$edge' is not rise or fall"
        }
        set arrival [dict get $path arrival]
        if {![string is double -strict $arrival]} {
            error "path arrival '$arrival' is not a number"
        }

        set bound [dict get {late worst early least} $analysis]
        set key [list [dict get $path capture] $edge $bound]
        if {[dict exists $result {*}$key]} {
            set kept [dict get $result {*}$key arrival]
            if {$analysis eq "late" ? $arrival <= $kept : $arrival >= $kept} {
                continue
            }
        }
        dict set result {*}$key $path
    }
    return $result
}

# Plain tclsh stops here, because the rest needs the commands of sta.
if {[info commands ::find_timing_paths] eq ""} {
    return
}

# PATHS
proc ::twindle::sta::register_paths {args} {
    set options [::twindle::options $args {-written "" -count 1000 -spef ""}]
    set text [dict get $options -count]
    set count [expr {[regexp {^[0-9]+$} $text] ? int([::twindle::check_quantity -count $text]) : 0}]
    if {$count < 1} {
        error "-count '$text' is not a whole number of at least 1"
    }

    # The calculator reads the SPEF given here, and sta must hold the same parasitics
    # (read_spef of the same file), which WireLoads checks net by net.
    set spef [dict get $options -spef]
    if {$spef ne ""} {
        set spef [::twindle::spef::read $spef]
    }

    set written [dict get $options -written]
    set refused [RefusedConstraints]
    set paths {}
    foreach analysis {late early} {
        set delay [dict get {late max early min} $analysis]
        foreach pathEnd [find_timing_paths -path_delay $delay -group_path_count $count -endpoint_path_count $count] {
            set walk [RegisterPath $pathEnd]
            if {$walk eq ""} {
                continue
            }
            set path [Walk $walk $analysis $written $spef]
            dict set path check [Check $walk $path $analysis $written $spef $refused]
            lappend paths $path
        }
    }
    return $paths
}

proc ::twindle::sta::path_arrivals {args} {
    return [extremes [register_paths {*}$args]]
}

# REGISTER PATH AND ITS EDGES
proc ::twindle::sta::RegisterPath {pathEnd} {
    # Latch and clock-gating ends are kept, so that their checks are reported as not
    # checked. Output delays and path delays end at no register and are left out.
    if {[$pathEnd is_gated_clock]} {
        set end clock_gating
    } elseif {[$pathEnd is_latch_check]} {
        set end latch
    } elseif {[$pathEnd is_data_check]} {
        set end data_check
    } elseif {[$pathEnd is_check]} {
        set end check
    } else {
        return ""
    }
    set path [$pathEnd path]
    set pins [lreverse [$path pins]]
    set points [get_property $pathEnd points]
    set start [get_property [lindex $points 0] pin]
    set split [lsearch -exact $pins $start]
    if {$split < 2 || ![[lindex $pins 0] is_top_level_port]} {
        return ""
    }
    set clockPins [lrange $pins 0 [expr {$split - 1}]]
    set launchClock [lindex $clockPins end]
    set launch [$start instance]
    if {[$launchClock instance] ne $launch} {
        return ""
    }

    # LAUNCH EDGE
    set cell [get_property $launch ref_name]
    set from [get_property $launchClock lib_pin_name]
    set to [get_property $start lib_pin_name]
    set type ""
    foreach arc [::twindle::arcs $cell -library [::twindle::arc_library $cell $from $to]] {
        if {[dict get $arc from] eq $from && [dict get $arc to] eq $to
            && [dict get $arc timing_type] in {rising_edge falling_edge}} {
            set type [dict get $arc timing_type]
        }
    }
    if {$type eq ""} {
        # sta starts a path that borrows time through a transparent latch at the latch's
        # D, which no clock edge launches, so the walker leaves it out.
        set pins [::twindle::cell_pins $cell]
        if {[dict exists $pins $from] && ![dict exists $pins $from clock]} {
            return ""
        }
        error "[get_full_name $launch] ($cell) has no rising_edge or falling_edge arc from $from to $to"
    }
    set edge [dict get {rising_edge rise falling_edge fall} $type]

    set steps [ClockSteps $clockPins $edge]

    # DATA PINS
    foreach point $points {
        lappend steps [list [get_property $point pin] [Edge [$point edge]]]
    }

    # CLOCKS
    # The capture clock path is the one sta chose, read from the port. Every clock
    # defined on the launch port is kept, because the check needs exactly one.
    set port [lindex $pins 0]
    set clocks {}
    foreach clock [all_clocks] {
        foreach source [$clock sources] {
            if {[get_full_name $source] eq [get_full_name $port]} {
                lappend clocks $clock
            }
        }
    }
    set clock [$pathEnd target_clk]
    set targetPath [$pathEnd target_clk_path]
    set targetPins [expr {$targetPath in {"" NULL} ? {} : [lreverse [$targetPath pins]]}]
    set ideal [expr {[llength $clocks] == 1 && ![[lindex $clocks 0] is_propagated]}]

    set capturePin [lindex $steps end 0]
    return [dict create steps $steps launch $launch clock_pins [llength $clockPins] \
        capture [$capturePin instance] sta_arrival [expr {[$path arrival] * 1e9}] end $end \
        clock $clock launch_clocks $clocks ideal $ideal target_pins $targetPins \
        sta_required [expr {[$pathEnd data_required_time] * 1e9}] sta_slack [expr {[$pathEnd slack] * 1e9}]]
}

# CLOCK PIN EDGES
# sta gives the edges of the data pins only, so the clock pins take theirs from the
# edge at the register, back through the senses of the clock-path arcs.
proc ::twindle::sta::ClockSteps {clockPins edge} {
    set steps [list [list [lindex $clockPins end] $edge]]
    for {set index [expr {[llength $clockPins] - 1}]} {$index > 0} {incr index -1} {
        set pin [lindex $clockPins $index]
        set previous [lindex $clockPins [expr {$index - 1}]]
        if {[IsCellArc $previous $pin]} {
            set edge [ClockInputEdge $previous $pin $edge]
        }
        set steps [linsert $steps 0 [list $previous $edge]]
    }
    return $steps
}

# CELL ARC TEST
proc ::twindle::sta::IsCellArc {from to} {
    return [expr {![$from is_top_level_port] && ![$to is_top_level_port]
        && [$from instance] eq [$to instance] && [get_property $to direction] eq "output"}]
}

# CLOCK EDGE AT ARC INPUT
proc ::twindle::sta::ClockInputEdge {from to edge} {
    set cell [get_property [$from instance] ref_name]
    set fromName [get_property $from lib_pin_name]
    set toName [get_property $to lib_pin_name]
    set senses {}
    foreach arc [::twindle::arcs $cell -library [::twindle::arc_library $cell $fromName $toName]] {
        if {[dict get $arc from] eq $fromName && [dict get $arc to] eq $toName
            && [dict get $arc timing_type] in $::twindle::delay_types} {
            lappend senses [dict get $arc timing_sense]
        }
    }

    set senses [lsort -unique $senses]
    switch -- $senses {
        positive_unate {return $edge}
        negative_unate {return [dict get {rise fall fall rise} $edge]}
    }
    error "clock-path arc $cell $fromName to $toName is not unate ($senses)"
}

# CLOCKED CELL
proc ::twindle::sta::IsClocked {cell} {
    dict for {pin attributes} [::twindle::cell_pins $cell] {
        if {[dict exists $attributes clock] && [dict get $attributes clock] eq "true"} {
            return 1
        }
    }
    return 0
}

# WALK
proc ::twindle::sta::Walk {walk analysis written {spef ""}} {
    set steps [dict get $walk steps]
    lassign [lindex $steps 0] port portEdge
    set bound [dict get {late max early min} $analysis]
    set transition [get_property $port slew_${bound}_$portEdge]
    set arrival 0.0
    set arcs {}

    # IDEAL CLOCK
    # An ideal clock reaches the register at the edge with the clock's own transition,
    # so the clock-path cells are not timed.
    set ideal [expr {[dict exists $walk ideal] && [dict get $walk ideal]}]
    set first 1
    if {$ideal} {
        set clockEdge [lindex $steps [expr {[dict get $walk clock_pins] - 1}] 1]
        set transition [expr {[[lindex [dict get $walk launch_clocks] 0] slew $clockEdge $bound] * 1e9}]
        set first [dict get $walk clock_pins]
    }

    # CLOCK PORT WIRE
    # An input port has no table, so its net adds the Elmore delay and the degraded
    # transition to the first pin.
    set wire [expr {$ideal ? "" : [PortWire $spef $port [lindex $steps 1 0] $portEdge $transition]}]
    if {$wire ne ""} {
        set arrival [dict get $wire delay]
        set transition [dict get $wire transition]
    }

    # EACH CELL ARC
    set checked [list [dict get $walk launch] [dict get $walk capture]]
    for {set index $first} {$index < [llength $steps]} {incr index} {
        lassign [lindex $steps [expr {$index - 1}]] from fromEdge
        lassign [lindex $steps $index] to toEdge
        if {![IsCellArc $from $to]} {
            continue
        }
        set instance [$from instance]
        set name [get_full_name $instance]
        set cell [get_property $instance ref_name]
        set fromName [get_property $from lib_pin_name]
        set toName [get_property $to lib_pin_name]
        set library [::twindle::arc_library $cell $fromName $toName]
        if {$index < [dict get $walk clock_pins] && [IsClocked $cell]} {
            lappend checked $instance
        }
        if {$written ne "" && $instance in $checked && $library ne $written} {
            error "$name ($cell) $fromName to $toName is timed from $library, not from the written library $written"
        }

        # DELAY AND TRANSITION
        set netName [get_full_name [$to net]]
        set next [expr {$index + 1 < [llength $steps] ? [lindex $steps [expr {$index + 1}] 0] : ""}]
        set wired [expr {$spef ne "" && [SpefNet $spef $netName] ne ""}]
        if {$wired} {
            set driver [dict get [::twindle::spef::net $spef [SpefNet $spef $netName]] driver]
            if {[SpefNode $spef $netName [get_full_name $to]] ne $driver} {
                error "net $netName: $name/$toName is not the driver $driver of its SPEF section"
            }
            set candidates [::twindle::drive $cell $fromName $toName -edge $fromEdge -transition $transition \
                -spef $spef -net [SpefNet $spef $netName] -loads [WireLoads $spef $netName] \
                -extra [PortLoads $spef $netName] -analysis $analysis -library $library]
        } else {
            set load [net_load $netName $toEdge]
            set candidates [arc $name $fromName $toName $fromEdge -transition $transition -load $load -analysis $analysis]
        }
        set result ""
        foreach candidate $candidates {
            if {[dict get $candidate to_edge] eq $toEdge} {
                set result $candidate
            }
        }
        if {$result eq ""} {
            error "$name ($cell) has no $fromEdge to $toEdge arc from $fromName to $toName in $library"
        }
        set delay [dict get $result delay]
        set outputTransition [dict get $result transition]
        set arrival [expr {$arrival + $delay}]

        # WIRE TO THE NEXT PIN
        set wire 0.0
        set pinTransition $outputTransition
        if {$wired} {
            set load [dict get $result total]
            set ceff [dict get $result ceff]
            if {$next ne ""} {
                set node [SpefNode $spef $netName [get_full_name $next]]
                set wire [dict get $result pins $node wire]
                set pinTransition [dict get $result pins $node transition]
            }
        } else {
            set ceff $load
        }
        lappend arcs [dict create instance $name cell $cell from $fromName to $toName \
            from_edge $fromEdge to_edge $toEdge input_transition $transition load $load ceff $ceff \
            delay $delay transition $outputTransition arrival $arrival wire $wire \
            pin_transition $pinTransition pin_arrival [expr {$arrival + $wire}] library $library]
        set arrival [expr {$arrival + $wire}]
        set transition $pinTransition
    }

    # CAPTURE REGISTER
    # The gate of an inferred clock-gating check is no register and may come from any library.
    set capture [dict get $walk capture]
    set captureCell [get_property $capture ref_name]
    if {$written ne "" && [::twindle::cell_kind $captureCell] ne "combinational"
            && [::twindle::library_of $captureCell] ne $written} {
        error "capture register [get_full_name $capture] ($captureCell) is not in the written library $written"
    }
    lassign [lindex $steps end] end edge
    return [dict create analysis $analysis capture [get_full_name $end] edge $edge arrival $arrival \
        transition $transition launch [get_full_name [dict get $walk launch]] \
        launch_cell [get_property [dict get $walk launch] ref_name] \
        clock [get_full_name $port] clock_edge $portEdge sta_arrival [dict get $walk sta_arrival] \
        clock_pins [dict get $walk clock_pins] ideal $ideal \
        pins [lmap step $steps {list [get_full_name [lindex $step 0]] [lindex $step 1]}] arcs $arcs]
}

# SDC THE CHECK DOES NOT APPLY
# sta gives no Tcl access to these, so they are found in the constraints it writes back.
proc ::twindle::sta::RefusedConstraints {} {
    set channel [file tempfile name]
    close $channel
    set code [catch {write_sdc $name} message]
    if {!$code} {
        set channel [open $name r]
        set text [read $channel]
        close $channel
    }
    file delete $name
    if {$code} {
        error "write_sdc: $message"
    }
    set pattern {^\s*(set_clock_uncertainty|set_clock_latency|set_multicycle_path|set_max_delay|set_min_delay|set_timing_derate|create_generated_clock)\M}
    return [lsort -unique [lmap {line command} [regexp -all -inline -line $pattern $text] {set command}]]
}

# SETUP OR HOLD CHECK
proc ::twindle::sta::Check {walk path analysis written spef refused} {
    set late [expr {$analysis eq "late"}]
    set steps [dict get $walk steps]
    lassign [lindex $steps end] endPin dataEdge
    set capture [$endPin instance]
    set name [get_full_name $capture]
    set cell [get_property $capture ref_name]
    set pinName [get_property $endPin lib_pin_name]
    set check [dict create type [expr {$late ? "setup" : "hold"}] status "not checked" \
        sta_required [dict get $walk sta_required] sta_slack [dict get $walk sta_slack]]

    # NOT CHECKED
    set kind [::twindle::cell_kind $cell]
    set clocks [dict get $walk launch_clocks]
    set targetPins [dict get $walk target_pins]
    if {[dict get $walk end] eq "clock_gating"} {
        set reason "clock-gating check at [get_full_name $endPin], which is not timed"
    } elseif {$kind ne "flip_flop"} {
        set reason "capture $name ($cell) is a [string map {_ " "} $kind], not a flip-flop"
    } elseif {[dict get $walk end] ne "check"} {
        set reason "sta ends the path at [get_full_name $endPin] with a [string map {_ " "} [dict get $walk end]]"
    } elseif {[llength $refused] > 0} {
        set reason "the SDC sets [join $refused {, }], which the calculator does not apply"
    } elseif {[llength $clocks] != 1} {
        set reason "[llength $clocks] clocks are defined on the launch port, the check needs one"
    } elseif {[dict get $walk clock] ne [lindex $clocks 0]} {
        set reason "the capture clock is not the launch clock"
    } elseif {[llength $targetPins] == 0 || ![[lindex $targetPins 0] is_top_level_port]
            || [get_full_name [lindex $targetPins 0]] ne [dict get $path clock]} {
        set reason "the capture clock path does not start at the launch port [dict get $path clock]"
    } else {
        set reason ""
    }
    if {$reason ne ""} {
        return [dict set check reason $reason]
    }

    # CONSTRAINT GROUP
    # The group is looked for in the last library that holds the cell and then in the
    # first, as arc_library does, and its related pin must end sta's capture clock path.
    set pattern [expr {$late ? {^(setup|recovery)_(rising|falling)$} : {^(hold|removal)_(rising|falling)$}}]
    set holding {}
    foreach library [::twindle::libraries] {
        if {![catch {::twindle::arcs $cell -library $library}]} {
            lappend holding $library
        }
    }
    set groups {}
    foreach library [lsort -unique [list [lindex $holding end] [lindex $holding 0]]] {
        foreach arc [::twindle::arcs $cell -library $library] {
            if {[dict get $arc to] eq $pinName && [regexp $pattern [dict get $arc timing_type]]} {
                lappend groups [list [dict get $arc from] [dict get $arc timing_type]]
            }
        }
    }
    set groups [lsort -unique $groups]
    if {[llength $groups] == 0} {
        return [dict set check reason "$cell has no [expr {$late ? "setup or recovery" : "hold or removal"}] group on $pinName"]
    }
    if {[llength $groups] > 1} {
        error "$name ($cell) has [llength $groups] kinds of check on $pinName ([join $groups {, }])"
    }
    lassign [lindex $groups 0] related type
    set clockPin [lindex $targetPins end]
    if {[$clockPin instance] ne $capture || [get_property $clockPin lib_pin_name] ne $related} {
        error "$name ($cell) checks $pinName against $related, but sta's capture clock path ends at [get_full_name $clockPin]"
    }
    set library [::twindle::arc_library $cell $related $pinName [list $type]]
    if {$written ne "" && $library ne $written} {
        return [dict set check reason "the written library $written has no $type group from $related to $pinName of $cell, which sta takes from $library"]
    }
    set clockEdge [expr {[string match *_rising $type] ? "rise" : "fall"}]
    set captureSteps [ClockSteps $targetPins $clockEdge]

    # EDGE TIMES
    # The capture edge is the first one after the launch edge for setup and one period
    # before it for hold, as sta's default single-cycle relation has it.
    set clock [dict get $walk clock]
    set period [expr {[$clock period] * 1e9}]
    set waveform [lmap time [$clock waveform] {expr {$time * 1e9}}]
    set launchTime [lindex $waveform [dict get {rise 0 fall 1} [dict get $path clock_edge]]]
    set base [lindex $waveform [dict get {rise 0 fall 1} [lindex $captureSteps 0 1]]]
    set edgeTime [expr {$base + (floor(($launchTime - $base) / $period + 1e-9) + 1) * $period}]
    if {!$late} {
        set edgeTime [expr {$edgeTime - $period}]
    }

    # CAPTURE CLOCK
    # Setup takes the early capture clock and hold the late one.
    set clockAnalysis [expr {$late ? "early" : "late"}]
    set clockBound [dict get {late max early min} $clockAnalysis]
    if {[dict get $walk ideal]} {
        set clockArrival 0.0
        set clockTransition [expr {[$clock slew $clockEdge $clockBound] * 1e9}]
    } else {
        set clockWalk [Walk [dict create steps $captureSteps launch $capture capture $capture \
            clock_pins [llength $captureSteps] sta_arrival 0.0] $clockAnalysis $written $spef]
        set clockArrival [dict get $clockWalk arrival]
        set clockTransition [dict get $clockWalk transition]
    }

    # PESSIMISM REMOVAL
    # The credit is the spread of late and early arrival at the last pin that the launch
    # and capture clock paths share, the smaller of the spreads of the two edges there,
    # as OpenSTA's CheckCrpr takes it. A shared port alone gives none.
    set crpr 0.0
    set crprPin ""
    if {![dict get $walk ideal] && [::sta::crpr_enabled]} {
        set launchSteps [lrange $steps 0 [expr {[dict get $walk clock_pins] - 1}]]
        set common 0
        foreach launchStep $launchSteps captureStep $captureSteps {
            if {$launchStep eq "" || $captureStep eq "" || [lindex $launchStep 0] ne [lindex $captureStep 0]} {
                break
            }
            incr common
        }
        set sameEdge [expr {[lindex $launchSteps $common-1 1] eq [lindex $captureSteps $common-1 1]}]
        if {$common > 1 && ($sameEdge || [::sta::crpr_mode] eq "same_pin")} {
            set spreads {}
            foreach shared [list [lrange $launchSteps 0 $common-1] [lrange $captureSteps 0 $common-1]] {
                set instance [[lindex $shared end 0] instance]
                set arrivals {}
                foreach bound {late early} {
                    lappend arrivals [dict get [Walk [dict create steps $shared launch $instance capture $instance \
                        clock_pins [llength $shared] sta_arrival 0.0] $bound "" $spef] arrival]
                }
                lappend spreads [expr {abs([lindex $arrivals 0] - [lindex $arrivals 1])}]
            }
            set crpr [expr {min([lindex $spreads 0], [lindex $spreads 1])}]
            set crprPin [get_full_name [lindex $launchSteps $common-1 0]]
        }
    }

    # CONSTRAINT, REQUIRED TIME AND SLACK
    set dataTransition [dict get $path transition]
    set constraint [::twindle::constraint $cell $related $pinName $type -edge $dataEdge \
        -related_transition $clockTransition -constrained_transition $dataTransition -library $library]
    set value [dict get $constraint value]
    set dataArrival [expr {$launchTime + [dict get $path arrival]}]
    if {$late} {
        set required [expr {$edgeTime + $clockArrival + $crpr - $value}]
        set slack [expr {$required - $dataArrival}]
    } else {
        set required [expr {$edgeTime + $clockArrival - $crpr + $value}]
        set slack [expr {$dataArrival - $required}]
    }
    return [dict merge $check [dict create status checked type [regsub {_.*} $type ""] timing_type $type \
        kind [dict get $constraint kind] when [dict get $constraint when] library $library \
        launch_time $launchTime data_arrival $dataArrival data_transition $dataTransition \
        clock_pin [get_full_name $clockPin] clock_edge $clockEdge edge_time $edgeTime \
        clock_arrival $clockArrival clock_transition $clockTransition crpr $crpr crpr_pin $crprPin \
        constraint $value required $required slack $slack]]
}

# SPEF NAMES
# SPEF escapes special characters with a backslash and names a pin inst:pin, so both
# sides are compared without escapes and with the pin after a /.
proc ::twindle::sta::SpefNet {spef netName} {
    variable spef_nets
    if {![info exists spef_nets] || ![dict exists $spef_nets $spef]} {
        set names {}
        foreach name [::twindle::spef::nets $spef] {
            dict set names [regsub -all {\\(.)} $name {\1}] $name
        }
        dict set spef_nets $spef $names
    }
    set key [regsub -all {\\(.)} $netName {\1}]
    if {[dict exists $spef_nets $spef $key]} {
        return [dict get $spef_nets $spef $key]
    }
    return ""
}

proc ::twindle::sta::SpefNode {spef netName pinName} {
    set net [::twindle::spef::net $spef [SpefNet $spef $netName]]
    set delimiter [dict get [::twindle::spef::units $spef] delimiter]
    set key [regsub -all {\\(.)} $pinName {\1}]
    dict for {node pin} [dict get $net pins] {
        set name $node
        if {[dict get $pin kind] eq "I"} {
            set cut [string last $delimiter $node]
            set name [string range $node 0 [expr {$cut - 1}]]/[string range $node [expr {$cut + 1}] end]
        }
        if {[regsub -all {\\(.)} $name {\1}] eq $key} {
            return $node
        }
    }
    error "net $netName: pin $pinName is not in its SPEF *CONN"
}

# LOAD CELLS
# Each instance pin of the SPEF net is named with its cell from the netlist. The wire
# capacitance that sta holds must be the SPEF's, because a set_load on the net or a
# second SPEF replaces the parasitics in OpenSTA 3.1.
proc ::twindle::sta::WireLoads {spef netName} {
    set net [::twindle::spef::net $spef [SpefNet $spef $netName]]
    set wire 0.0
    dict for {node value} [dict get $net caps] {
        set wire [expr {$wire + $value}]
    }
    set held [expr {[[get_nets $netName] wire_capacitance [sta::cmd_scene] max] * 1e12}]
    if {abs($held - $wire) > 1e-5 * $wire + 1e-9} {
        error "net $netName: sta holds [format %.6g $held] pF of wire, the SPEF [format %.6g $wire] pF"
    }

    set loads {}
    foreach node [dict get $net loads] {
        if {[dict get $net pins $node kind] ne "I"} {
            continue
        }
        set delimiter [dict get [::twindle::spef::units $spef] delimiter]
        set cut [string last $delimiter $node]
        set pinName [regsub -all {\\(.)} [string range $node 0 [expr {$cut - 1}]]/[string range $node [expr {$cut + 1}] end] {\1}]
        set pin [get_pins -quiet $pinName]
        if {$pin eq ""} {
            error "net $netName: SPEF load $node is not a pin of the design"
        }
        dict set loads $node [list [get_property [$pin instance] ref_name] [get_property $pin lib_pin_name]]
    }
    return $loads
}

# Output ports of a SPEF net add their set_load at their node.
proc ::twindle::sta::PortLoads {spef netName} {
    set net [::twindle::spef::net $spef [SpefNet $spef $netName]]
    set extra {}
    foreach node [dict get $net loads] {
        if {[dict get $net pins $node kind] ne "P"} {
            continue
        }
        set port [get_ports -quiet [regsub -all {\\(.)} $node {\1}]]
        if {$port eq ""} {
            error "net $netName: SPEF port $node is not a port of the design"
        }
        dict set extra $node [expr {([sta::port_ext_pin_cap $port max] + [sta::port_ext_wire_cap $port max]) * 1e12}]
    }
    return $extra
}

# INPUT PORT WIRE
# The port is an ideal ramp of its transition, and the pin sits behind one pole of its
# Elmore delay.
proc ::twindle::sta::PortWire {spef port first edge transition} {
    if {$spef eq "" || ![$port is_top_level_port]} {
        return ""
    }
    set netName [get_full_name [$first net]]
    set name [SpefNet $spef $netName]
    if {$name eq ""} {
        return ""
    }
    set net [::twindle::spef::net $spef $name]
    set delimiter [dict get [::twindle::spef::units $spef] delimiter]
    set extra [::twindle::Loads $net $edge [WireLoads $spef $netName] [PortLoads $spef $netName] $delimiter]
    set delays [::twindle::rc::elmore [::twindle::rc::tree $net $extra]]
    set delay [dict get $delays [SpefNode $spef $netName [get_full_name $first]]]

    set header [::twindle::header [::twindle::library_of [get_property [$first instance] ref_name]]]
    set lower [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
    set threshold [expr {[dict get $header input_threshold_pct_$edge] / 100.0}]
    return [::twindle::rc::port_wire $transition $delay $threshold $lower $upper]
}

# REPORT
proc ::twindle::sta::report_paths {arrivals} {
    set symbol {rise ^ fall v}
    set lines {}
    foreach capture [lsort [dict keys $arrivals]] {
        foreach edge {rise fall} {
            foreach bound {worst least} {
                if {![dict exists $arrivals $capture $edge $bound]} {
                    continue
                }
                set path [dict get $arrivals $capture $edge $bound]
                lappend lines [format "%s %s %s %.4f ns, launched by %s (%s), sta %.4f ns" $capture $edge $bound \
                    [dict get $path arrival] [dict get $path launch] [dict get $path launch_cell] [dict get $path sta_arrival]]
                lappend lines [format "  %-24s %-5s %9s %9s %9s %9s %9s %9s %9s %9s  %s" arc edges "in tran" load ceff \
                    delay "out tran" wire "pin tran" arrival library]
                foreach arc [dict get $path arcs] {
                    lappend lines [format "  %-24s %s %s   %9.4f %9.4f %9.4f %9.4f %9.4f %9.4f %9.4f %9.4f  %s" \
                        "[dict get $arc instance] [dict get $arc from] -> [dict get $arc to]" \
                        [dict get $symbol [dict get $arc from_edge]] [dict get $symbol [dict get $arc to_edge]] \
                        [dict get $arc input_transition] [dict get $arc load] [dict get $arc ceff] [dict get $arc delay] \
                        [dict get $arc transition] [dict get $arc wire] [dict get $arc pin_transition] \
                        [dict get $arc pin_arrival] [dict get $arc library]]
                }
                if {[dict exists $path check]} {
                    lappend lines [CheckLine [dict get $path check]]
                }
            }
        }
    }
    return [join $lines \n]
}

proc ::twindle::sta::CheckLine {check} {
    if {[dict get $check status] ne "checked"} {
        return "  [dict get $check type] not checked: [dict get $check reason]"
    }
    set symbol [dict get {rise ^ fall v} [dict get $check clock_edge]]
    return [format "  %s at %s %s: edge %.4f clock %.4f tran %.4f %s %.4f (%s %s) crpr %.4f required %.4f slack %.4f ns, sta %.4f %.4f" \
        [dict get $check type] [dict get $check clock_pin] $symbol [dict get $check edge_time] \
        [dict get $check clock_arrival] [dict get $check clock_transition] [dict get $check type] \
        [dict get $check constraint] [dict get $check timing_type] [dict get $check kind] [dict get $check crpr] \
        [dict get $check required] [dict get $check slack] [dict get $check sta_required] [dict get $check sta_slack]]
}
