namespace eval ::twindle::paths {
    # side inputs to hold high
    variable held {
        sky130_fd_sc_hd__dfrtp_4  {RESET_B 1}
        sky130_fd_sc_hd__dlclkp_1 {GATE 1}
        sky130_fd_sc_hd__edfxtp_1 {DE 1}
    }
    variable net_resistance 1.0        ;# ohm, in place of a short
    variable short_resistance 1.000e-04 ;# ohm, as write_path_spice prints it
}

# SHELLS
# Port lines only. The reader of write_path_spice takes the token after each X statement
# from the next line, so a real netlist stops it with error 1605.
proc ::twindle::paths::shells {cells folder} {
    set lines {}
    foreach cell $cells {
        lappend lines ".subckt $cell [join [Ports $cell $folder] { }]" .ends
    }
    return "[join $lines \n]\n"
}

proc ::twindle::paths::Netlist {cell folder} {
    set path [file join $folder $cell.spice]
    if {![file readable $path]} {
        error "no extracted netlist for $cell ($path)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::twindle::paths::Ports {cell folder} {
    return [::twindle::char::netlists::ports [file join $folder $cell.spice] $cell]
}

# DECK
proc ::twindle::paths::parse_deck {text} {
    set lines [split [string trimright $text \n] \n]
    if {![regexp {^\* Path from (\S+) ([\^v]) to (\S+) ([\^v])} [lindex $lines 0] -> start startEdge end endEdge]} {
        error "deck has no path title line"
    }
    set edges {^ rise v fall}
    set deck [dict create lines $lines start $start start_edge [dict get $edges $startEdge] \
        end $end end_edge [dict get $edges $endEdge] nodes {} stages {}]
    set stage ""
    set number 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {[regexp {^xstage\d+$} $first]} {
            foreach node [lrange $fields 1 end-1] {
                if {$node ni [dict get $deck nodes]} {
                    dict lappend deck nodes $node
                }
            }
        } elseif {$first eq ".subckt"} {
            set stage [lindex $fields 1]
            dict set deck stages $stage [list $number $number]
        } elseif {$first eq ".ends" && $stage ne ""} {
            dict set deck stages $stage [list [lindex [dict get $deck stages $stage] 0] $number]
            set stage ""
        }
        incr number
    }
    if {[dict get $deck nodes] eq ""} {
        error "deck has no stage instances"
    }
    return $deck
}

# clock edges as {edge time ramp}
proc ::twindle::paths::clock_edges {deck port vdd threshold} {
    set lines [dict get $deck lines]
    set start [lsearch -regexp $lines "^\[vV\]\\S*\\s+[Quote $port]\\s+0\\s+pwl\\("]
    if {$start < 0} {
        error "deck has no pwl source on the clock port $port"
    }
    set points {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp {^\+\s*\)} $line]} {
            break
        }
        if {![regexp {^\+\s*(\S+)\s+(\S+)\s*$} $line -> time value]
            || ![string is double -strict $time] || ![string is double -strict $value]} {
            error "garbled pwl line '$line' on the clock port $port"
        }
        lappend points $time $value
    }
    set level [expr {$vdd * $threshold}]
    set edges {}
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {($v0 - $level) * ($v1 - $level) < 0} {
            set time [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            lappend edges [list [expr {$v1 > $v0 ? "rise" : "fall"}] $time [expr {$t1 - $t0}]]
        }
    }
    return $edges
}

# WINDOW
# The launch register takes the opposite state on the first clock edge of the path's
# direction and switches on the second. The launch D flips and the measures open halfway
# between the opposite edge and the second one.
proc ::twindle::paths::window {edges direction} {
    set times [lmap edge $edges {
        if {[lindex $edge 0] ne $direction} continue
        lindex $edge 1
    }]
    if {[llength $times] < 2} {
        error "the clock source has [llength $times] $direction edges, two are needed"
    }
    lassign $times first second
    set between [lmap edge $edges {
        if {[lindex $edge 0] eq $direction || [lindex $edge 1] <= $first || [lindex $edge 1] >= $second} continue
        lindex $edge 1
    }]
    if {[llength $between] != 1} {
        error "no single opposite clock edge between the $direction edges at $first and $second s"
    }
    set period [expr {$second - $first}]
    set open [expr {([lindex $between 0] + $second) / 2.0}]
    set ramp [lindex [lsearch -inline -index 0 $edges $direction] 2]
    return [dict create first $first measured $second open $open close [expr {$second + 0.45 * $period}] \
        stop [expr {$second + 0.5 * $period}] ramp $ramp]
}

# REPAIRS
# extracted netlists for the shells
proc ::twindle::paths::repair_netlists {deck plan} {
    set lines [dict get $deck lines]
    set subckt [file tail [dict get $plan subckt]]
    set index [lsearch -regexp $lines "^\\.include\\s+\"?(\\S*/)?[Quote $subckt]\"?\\s*$"]
    if {$index < 0} {
        error "deck does not include the shell file $subckt"
    }
    set cells {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $fields 0]] && ![regexp -nocase {^xstage\d+$} [lindex $fields 0]]} {
            lappend cells [lindex $fields end]
        }
    }
    if {[dict exists $plan capture cell]} {
        lappend cells [dict get $plan capture cell]
    }
    set text ""
    foreach cell [lsort -unique $cells] {
        append text [string trimright [Netlist $cell [dict get $plan netlists]] \n] \n
    }
    dict set deck cells $text
    dict set deck lines [lreplace $lines $index $index \
        "* extracted netlists in place of the port shells" ".include \"[dict get $plan cells]\""]
    return $deck
}

# side inputs to VDD
proc ::twindle::paths::repair_side_inputs {deck plan} {
    variable held
    set lines [dict get $deck lines]
    set vdd [dict get $plan vdd]
    dict for {stage range} [dict get $deck stages] {
        lassign $range first last
        for {set index $first} {$index <= $last} {incr index} {
            set fields [regexp -all -inline {\S+} [lindex $lines $index]]
            set cell [lindex $fields end]
            if {![string match -nocase x* [lindex $fields 0]] || ![dict exists $held $cell]} {
                continue
            }
            set instance [lindex [split [lindex $fields 1] /] 0]
            dict for {pin value} [dict get $held $cell] {
                set node $instance/$pin
                set found [SourceLine $lines $first $last $node]
                if {$found < 0} {
                    error "$stage: no source holds $node of $cell"
                }
                set source [lindex [regexp -all -inline {\S+} [lindex $lines $found]] 0]
                set lines [lreplace $lines $found $found \
                    "$source $node 0 [format %.3f [expr {$value * $vdd}]] ; held [expr {$value ? {high} : {low}}]"]
            }
        }
    }
    dict set deck lines $lines
    return $deck
}

# launch D as a PWL
proc ::twindle::paths::repair_launch_data {deck plan window} {
    set lines [dict get $deck lines]
    set node [dict get $plan launch data]
    set found [SourceLine $lines 0 [llength $lines] $node]
    if {$found < 0} {
        error "no source ties the launch input $node"
    }
    lassign [regexp -all -inline {\S+} [lindex $lines $found]] source - - final
    set vdd [dict get $plan vdd]
    if {![string is double -strict $final] || (abs($final) > 1e-6 && abs($final - $vdd) > 1e-6)} {
        error "the launch input $node is tied to '$final', not to a rail"
    }
    set rising [expr {$final > $vdd / 2.0}]
    if {$rising != ([dict get $deck start_edge] eq "rise")} {
        error "the launch input $node is tied to $final V but [dict get $deck start] [dict get $deck start_edge]s"
    }
    set initial [expr {$rising ? 0.0 : $vdd}]
    set open [dict get $window open]
    set ramp [dict get $window ramp]
    set pwl [format "0 %.3f %.6e %.3f %.6e %.3f" $initial [expr {$open - $ramp / 2.0}] $initial \
        [expr {$open + $ramp / 2.0}] $final]
    dict set deck lines [lreplace $lines $found $found "$source $node 0 pwl($pwl) ; opposite state on the first edge"]
    return $deck
}

# shorts to 1 ohm
# write_path_spice puts a resistor of exactly 1.000e-04 ohm from the driver pin to each
# load pin that no parasitic network reaches (a net without parasitics, or a load that
# its network misses). Only those are raised, because their timestep stops ngspice.
# Every resistor of an annotated network is kept, whatever its value.
proc ::twindle::paths::repair_resistors {deck plan} {
    variable net_resistance
    variable short_resistance
    set shorts 0
    set wires 0
    set driver ""
    set lines {}
    foreach line [dict get $deck lines] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set driver [lindex $fields end-1]
        } elseif {$first eq ".ends"} {
            set driver ""
        } elseif {[string match r* $first]} {
            if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]]} {
                error "garbled resistor line '$line'"
            }
            lassign $fields name from to value
            if {$value eq $short_resistance && $from eq $driver && [string first : $to] < 0} {
                set line "$name $from $to $net_resistance ; short of write_path_spice"
                incr shorts
            } else {
                incr wires
            }
        }
        lappend lines $line
    }
    dict set deck lines [Before $lines "* shorts raised to $net_resistance ohm: $shorts, parasitic resistors kept: $wires" {}]
    dict set deck shorts $shorts
    dict set deck wires $wires
    return $deck
}

# load capacitors and capture cell
proc ::twindle::paths::repair_loads {deck plan} {
    variable held
    set nodes [dict get $deck nodes]
    set added {}
    set index 0
    foreach {node farads} [dict get $plan loads] {
        if {$node ni $nodes} {
            error "set_load node $node is not on the path of the deck"
        }
        lappend added [format "cload%d %s 0 %.6e" [incr index] $node $farads]
    }

    if {[dict exists $plan capture]} {
        set capture [dict get $plan capture]
        set cell [dict get $capture cell]
        set instance [dict get $capture instance]
        set node $instance/[dict get $capture pin]
        if {$node ne [dict get $deck end] || $node ni $nodes} {
            error "capture pin $node is not the end of the deck's path"
        }
        set cellHeld {}
        if {[dict exists $held $cell]} {
            set cellHeld [dict get $held $cell]
        }
        set connections {}
        foreach port [Ports $cell [dict get $plan netlists]] {
            if {$port in {VPWR VPB}} {
                lappend connections supply
            } elseif {$port in {VGND VNB}} {
                lappend connections 0
            } elseif {$port eq [dict get $capture pin]} {
                lappend connections $node
            } elseif {$port in [dict get $capture outputs]} {
                lappend connections $instance/$port
            } elseif {[dict exists $cellHeld $port] && [dict get $cellHeld $port]} {
                lappend connections supply
            } else {
                lappend connections 0
            }
        }
        lappend added "x$instance [join $connections { }] $cell" \
            [format "vsupply supply 0 %.3f" [dict get $plan vdd]]
    }
    dict set deck lines [Before [dict get $deck lines] "* set_load capacitors and the capture cell" $added]
    return $deck
}

# transient and measures
proc ::twindle::paths::repair_measures {deck plan window} {
    set lines [dict get $deck lines]
    set tran [lsearch -regexp $lines {^\.tran\s}]
    if {$tran < 0} {
        error "deck has no .tran line"
    }
    set lines [lreplace $lines $tran $tran]
    set lines [lsearch -all -inline -not -regexp $lines {^\.print\s}]

    set thresholds [dict get $plan thresholds]
    set clock [dict get $plan clock port]
    set direction [dict get $plan clock edge]
    set open [Number [dict get $window open]]
    set trigger "trig v($clock) val=[dict get $thresholds in_$direction] $direction=1 td=$open"
    set step [dict get $plan step]

    set control [list .control "set num_threads=1" "tran [Number $step] [Number [dict get $window stop]] 0 [Number $step]"]
    set pinMeasures {}
    foreach {pin edge} [concat {*}[dict get $plan pins]] {
        if {$pin ni [dict get $deck nodes] || $pin eq $clock} {
            continue
        }
        set name pin[expr {[dict size $pinMeasures] + 1}]
        dict set pinMeasures $name $pin
        lappend control "meas tran $name $trigger targ v($pin) val=[dict get $thresholds out_$edge] $edge=1 td=$open"
    }
    dict set deck pin_measures $pinMeasures
    set start [dict get $deck start]
    set startEdge [dict get $deck start_edge]
    set end [dict get $deck end]
    set endEdge [dict get $deck end_edge]
    set close [Number [dict get $window close]]
    lappend control \
        "meas tran arrival $trigger targ v($end) val=[dict get $thresholds out_$endEdge] $endEdge=1 td=$open" \
        "meas tran launch $trigger targ v($start) val=[dict get $thresholds out_$startEdge] $startEdge=1 td=$open" \
        "meas tran launch_before find v($start) at=$open" \
        "meas tran launch_after find v($start) at=$close" \
        "meas tran capture_before find v($end) at=$open" \
        "meas tran capture_after find v($end) at=$close" \
        .endc
    dict set deck lines [Before $lines "* measures on the second edge" $control]
    return $deck
}

# all repairs in order
proc ::twindle::paths::repair {text plan} {
    set deck [parse_deck $text]
    set expected [lmap pin [dict get $plan pins] {lindex $pin 0}]
    if {[dict get $deck nodes] ne $expected} {
        error "deck path [dict get $deck nodes] is not the calculator's path $expected"
    }
    set thresholds [dict get $plan thresholds]
    set direction [dict get $plan clock edge]
    set edges [clock_edges $deck [dict get $plan clock port] [dict get $plan vdd] \
        [expr {[dict get $thresholds in_$direction] / [dict get $plan vdd]}]]
    set window [window $edges $direction]

    set deck [repair_netlists $deck $plan]
    set deck [repair_side_inputs $deck $plan]
    set deck [repair_launch_data $deck $plan $window]
    set deck [repair_resistors $deck $plan]
    set deck [repair_loads $deck $plan]
    set deck [repair_measures $deck $plan $window]
    dict set deck window $window
    dict set deck text "[join [dict get $deck lines] \n]\n"
    return $deck
}

# HELPERS
proc ::twindle::paths::SourceLine {lines first last node} {
    for {set index $first} {$index <= $last && $index < [llength $lines]} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[string match -nocase v* [lindex $fields 0]] && [lindex $fields 1] eq $node && [lindex $fields 2] eq "0"} {
            return $index
        }
    }
    return -1
}

proc ::twindle::paths::Before {lines comment added} {
    set end [lsearch -regexp $lines {^\.end\s*$}]
    if {$end < 0} {
        error "deck has no .end line"
    }
    return [linsert $lines $end "" $comment {*}$added]
}

proc ::twindle::paths::Quote {text} {
    return [regsub -all {[][\\.*+?(){}^$|]} $text {\\&}]
}

proc ::twindle::paths::Number {value} {
    return [format %.6e $value]
}
