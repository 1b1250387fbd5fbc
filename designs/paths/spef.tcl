#!/usr/bin/env tclsh
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require twindle

namespace eval ::twindle::wires {
    # met1 of the sky130hd platform, from its line
    #   set_layer_rc -layer met1 -capacitance 1.72375E-04 -resistance 8.929e-04
    # in $FLOW_HOME/platforms/sky130hd/setRC.tcl of the OpenROAD flow (pF/um and kohm/um there)
    variable ohm_per_um 0.8929
    variable ff_per_um 0.172375
    variable segments 10               ;# pi segments per line, also the least allowed

    # LINES PER NET
    # Length in um of each net after the launch register. A net with several loads is a
    # trunk from the driver followed by a branch per load pin, each with its own length.
    # The set paths puts lines on the nets that a written register or the clock gate
    # drives, and leaves the nets of the shipped gates to their lumped loads. The set
    # long_gate_nets gives the gates' nets 100 to 400 um as well, a study of the shipped
    # gate tables at those loads.
    variable sets {
        paths {
            reset_launch {
                launch_q 800
            }
            gated_clock {
                gclk     {100 launch/CLK 100 capture/CLK 200}
                launch_q 500
            }
            latch_cone {
                latch_q  300
                side_q   700
            }
        }
        long_gate_nets {
            reset_launch {
                launch_q 800
                n1       100
                n2       200
                n3       300
            }
            gated_clock {
                gclk     {100 launch/CLK 100 capture/CLK 200}
                launch_q 500
                n1       200
                n2       150
                n3       100
            }
            latch_cone {
                latch_q  300
                side_q   700
                n1       100
                n2       150
                n3       200
                n4       250
                n5       400
            }
        }
    }
}

# UNIFORM LINE
# Returns the ground capacitance per node (fF) and the resistors (ohm) of a line from
# node first to node last, with inner nodes NET:index counted on from index.
proc ::twindle::wires::line {net first last length index {count ""}} {
    variable ohm_per_um
    variable ff_per_um
    variable segments
    if {$count eq ""} {
        set count $segments
    }
    if {![string is double -strict $length] || !($length > 0)} {
        error "$net: length '$length' is not a positive number of um"
    }
    if {![string is integer -strict $count] || $count < $segments} {
        error "$net: $count segments, at least $segments are needed"
    }
    set resistance [expr {$ohm_per_um * $length / $count}]
    set capacitance [expr {$ff_per_um * $length / $count}]
    set nodes [list $first]
    for {set step 1} {$step < $count} {incr step} {
        lappend nodes $net:[expr {$index + $step - 1}]
    }
    lappend nodes $last

    set caps {}
    set resistors {}
    foreach from [lrange $nodes 0 end-1] to [lrange $nodes 1 end] {
        Add caps $from [expr {$capacitance / 2.0}]
        Add caps $to [expr {$capacitance / 2.0}]
        lappend resistors [list $from $to $resistance]
    }
    return [dict create caps $caps resistors $resistors next [expr {$index + $count - 1}]]
}

proc ::twindle::wires::Add {dictVar key value} {
    upvar 1 $dictVar entries
    if {[dict exists $entries $key]} {
        set value [expr {[dict get $entries $key] + $value}]
    }
    dict set entries $key $value
}

# CONNECTIONS
# Ports and the pins on each net of a flat netlist, with the pin directions of the
# kit's Liberty.
proc ::twindle::wires::connections {text library} {
    set text [regsub -all -line {//.*$} $text {}]
    set ports {}
    foreach {all direction names} [regexp -all -inline {\m(input|output)\s+([^;]+);} $text] {
        foreach name [split $names ,] {
            dict set ports [string trim $name] [dict get {input I output O} $direction]
        }
    }
    set nets {}
    dict for {port direction} $ports {
        dict set nets $port [dict create ports [list $port $direction] pins {}]
    }
    foreach {all cell instance pins} [regexp -all -inline {\m(sky130_\w+)\s+(\w+)\s*\(([^;]*)\)\s*;} $text] {
        set cellPins [::twindle::cell_pins $cell -library $library]
        foreach {all pin net} [regexp -all -inline {\.(\w+)\s*\(\s*(\w+)\s*\)} $pins] {
            if {![dict exists $cellPins $pin]} {
                error "$instance ($cell) has no pin $pin"
            }
            set direction [dict get {input I output O} [dict get $cellPins $pin direction]]
            if {![dict exists $nets $net]} {
                dict set nets $net [dict create ports {} pins {}]
            }
            dict set nets $net pins [linsert [dict get $nets $net pins] end [list $instance $pin $direction $cell]]
        }
    }
    if {[dict size $nets] == 0} {
        error "the netlist has no ports and no instances"
    }
    return $nets
}

# ONE NET
# The driver is the only output pin on the net. A line runs from it to the one load, or
# a trunk runs to NET:0 and a branch from there to each load.
proc ::twindle::wires::net_parasitics {net connections spec} {
    set driver ""
    set loads {}
    foreach entry [dict get $connections pins] {
        lassign $entry instance pin direction
        if {$direction eq "O"} {
            if {$driver ne ""} {
                error "$net has two drivers, $driver and $instance/$pin"
            }
            set driver $instance/$pin
        } else {
            lappend loads $instance/$pin
        }
    }
    if {$driver eq "" || [dict get $connections ports] ne ""} {
        error "$net is not driven by a cell output alone"
    }
    if {$loads eq ""} {
        error "$net has no load"
    }

    set caps {}
    set resistors {}
    set lines {}
    if {[llength $spec] == 1} {
        if {[llength $loads] != 1} {
            error "$net has [llength $loads] loads and one length, it needs a branch per load"
        }
        lappend lines [list $driver [lindex $loads 0] $spec]
    } else {
        set branches [lassign $spec trunk]
        if {[llength $branches] % 2 != 0 || [lsort [dict keys $branches]] ne [lsort $loads]} {
            error "$net has the loads [lsort $loads], its branches are for [lsort [dict keys $branches]]"
        }
        lappend lines [list $driver $net:0 $trunk]
        foreach load $loads {
            lappend lines [list $net:0 $load [dict get $branches $load]]
        }
    }
    set index 1
    set length 0.0
    foreach line $lines {
        lassign $line first last size
        set wire [line $net $first $last $size $index]
        dict for {node value} [dict get $wire caps] {
            Add caps $node $value
        }
        lappend resistors {*}[dict get $wire resistors]
        set index [dict get $wire next]
        set length [expr {$length + $size}]
    }
    return [dict create driver $driver loads $loads caps $caps resistors $resistors length $length]
}

# SPEF TEXT
proc ::twindle::wires::spef {design text library {set paths}} {
    variable sets
    if {![dict exists $sets $set $design]} {
        error "no wires are given for the design $design in the set $set"
    }
    set nets [dict get $sets $set]
    set connections [connections $text $library]

    # NAME MAP
    set map {}
    set instances {}
    foreach {net spec} [dict get $nets $design] {
        if {![dict exists $connections $net]} {
            error "$design has no net $net"
        }
        dict set map $net *[expr {[dict size $map] + 1}]
    }
    dict for {net entry} $connections {
        foreach pin [dict get $entry pins] {
            lassign $pin instance - - cell
            dict set instances $instance $cell
        }
    }
    foreach instance [lsort [dict keys $instances]] {
        dict set map $instance *[expr {[dict size $map] + 1}]
    }
    set Name [list apply {{map name} {
        if {[regexp {^([^/:]+)/(\w+)$} $name -> instance pin]} {
            return [dict get $map $instance]:$pin
        }
        if {[regexp {^([^:]+):(\d+)$} $name -> net index]} {
            return [dict get $map $net]:$index
        }
        return [dict get $map $name]
    }} $map]

    # HEADER
    set lines [list \
        "// Generated by designs/paths/spef.tcl from $design.v, wire set $set. Edit the generator, not this file." \
        {*SPEF "IEEE 1481-1998"} \
        "*DESIGN \"$design\"" \
        {*DATE "none"} \
        {*VENDOR "twindle"} \
        {*PROGRAM "designs/paths/spef.tcl"} \
        {*VERSION "1"} \
        {*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"} \
        {*DIVIDER /} \
        {*DELIMITER :} \
        {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 NS} \
        {*C_UNIT 1 FF} \
        {*R_UNIT 1 OHM} \
        {*L_UNIT 1 HENRY} \
        "" {*NAME_MAP}]
    dict for {name index} $map {
        lappend lines "$index $name"
    }
    lappend lines "" {*PORTS}
    dict for {net entry} $connections {
        dict for {port direction} [dict get $entry ports] {
            lappend lines "$port $direction"
        }
    }

    # NETS
    foreach {net spec} [dict get $nets $design] {
        set wire [net_parasitics $net [dict get $connections $net] $spec]
        set total [::tcl::mathop::+ {*}[dict values [dict get $wire caps]]]
        set ohms [::tcl::mathop::+ {*}[lmap resistor [dict get $wire resistors] {lindex $resistor 2}]]
        set described [format "%g um of met1" [lindex $spec 0]]
        if {[llength $spec] > 1} {
            append described " to the branch point, then " [join [lmap {load size} [lrange $spec 1 end] {
                format "%g um to %s" $size $load
            }] " and "]
        }
        lappend lines "" [format "// %s: %s, %.4f ohm and %.4f fF in all" $net $described $ohms $total] \
            [format "*D_NET %s %.8g" [{*}$Name $net] $total] {*CONN}
        foreach pin [dict get [dict get $connections $net] pins] {
            lassign $pin instance port direction cell
            lappend lines "*I [{*}$Name $instance/$port] $direction *D $cell"
        }
        lappend lines {*CAP}
        set number 0
        dict for {node value} [dict get $wire caps] {
            lappend lines [format "%d %s %.8g" [incr number] [{*}$Name $node] $value]
        }
        lappend lines {*RES}
        set number 0
        foreach resistor [dict get $wire resistors] {
            lassign $resistor from to value
            lappend lines [format "%d %s %s %.8g" [incr number] [{*}$Name $from] [{*}$Name $to] $value]
        }
        lappend lines {*END}
    }
    return "[join $lines \n]\n"
}

# Sourced by the tests, the script stops here.
if {![info exists ::argv0] || [file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

set defaults {-designs {reset_launch gated_clock latch_cone} -out {} -corner tt_025C_1v80}
if {[catch {::twindle::options $argv $defaults} options]} {
    puts stderr "spef.tcl: $options"
    puts stderr "usage: spef.tcl \[-designs LIST\] \[-out DIR\] \[-corner NAME\]"
    exit 2
}
# DESIGN.spef holds the set paths and DESIGN.long_gate_nets.spef the study set.
set folder [file join $root designs paths]
set out [dict get $options -out]
if {$out eq ""} {
    set out $folder
}
if {[catch {
    set library [::twindle::read_liberty [::twindle::kit_path liberty [dict get $options -corner]]]
    file mkdir $out
    foreach design [dict get $options -designs] {
        set text [::twindle::read_text [file join $folder $design.v] netlist]
        foreach {set suffix} {paths .spef long_gate_nets .long_gate_nets.spef} {
            set spef [::twindle::wires::spef $design $text $library $set]
            set channel [open [file join $out $design$suffix] w]
            puts -nonewline $channel $spef
            close $channel
            puts "spef: [file join $out $design$suffix]"
        }
    }
} message]} {
    puts stderr "spef.tcl: $message"
    exit 1
}
