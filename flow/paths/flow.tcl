#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root char load.tcl]
source [file join $here repair.tcl]
source [file join $here compare.tcl]

set defaults {-corner {} -designs {reset_launch gated_clock latch_cone} -build build -j 2 -combinational {} -study 0 -spef 0}
if {[catch {::twindle::options $argv $defaults -corner} options]} {
    puts stderr "flow.tcl: $options"
    puts stderr "usage: flow.tcl -corner NAME \[-designs LIST\] \[-build DIR\] \[-j N\] \[-combinational LIBRARY\] \[-study 1\] \[-spef 1|long_gate_nets\]"
    exit 2
}

set cornerName [dict get $options -corner]
set study [dict get $options -study]
set wires [dict get $options -spef]
if {$study ni {0 1}} {
    puts stderr "flow.tcl: -study is 0 or 1, not '$study'"
    exit 2
}
# -spef 1 reads designs/paths/DESIGN.spef, and -spef long_gate_nets the study's set
if {$wires ni {0 1 long_gate_nets}} {
    puts stderr "flow.tcl: -spef is 0, 1 or long_gate_nets, not '$wires'"
    exit 2
}
set build [file normalize [dict get $options -build]]
set combinational [dict get $options -combinational]
set out [file join $build paths $cornerName]
if {$combinational ne ""} {
    set combinational [file normalize $combinational]
    set out [file join $build paths $cornerName.combinational]
}
if {$wires eq "1"} {
    set out $out.spef
} elseif {$wires ne "0"} {
    set out $out.spef.$wires
}
set failures {}
set results {}

proc fail {what message} {
    global failures
    lappend failures [list $what $message]
    puts "paths: FAILED $what: $message"
}

# TOOLS AND INPUTS
foreach tool {sta ngspice} {
    if {[auto_execok $tool] eq ""} {
        puts "paths: FAILED $tool is not on the PATH"
        exit 1
    }
}
if {[catch {::twindle::char::corner::load $cornerName} corner]} {
    puts "paths: FAILED $corner"
    exit 1
}
set vdd [dict get $corner vdd]
set thresholds [::twindle::char::corner::thresholds [dict get $corner header] $vdd]
set written [file join $build lib twindle__$cornerName.lib]
set netlists [file join $build extracted]

file mkdir $out
set models [file join $out models.spice]
set channel [open $models w]
puts $channel ".lib \"[::twindle::kit_path models]\" [dict get $corner section]"
puts $channel ".temp [dict get $corner temp]"
close $channel

# EXPORT AND REPAIR
set jobs {}
set plans {}
foreach design [dict get $options -designs] {
    set folder [file join $out $design]
    file delete -force $folder
    set spef ""
    if {$wires eq "1"} {
        set spef [file join $root designs paths $design.spef]
    } elseif {$wires ne "0"} {
        set spef [file join $root designs paths $design.$wires.spef]
    }
    set environment [list PATHS_DESIGN=$design PATHS_CORNER=$cornerName PATHS_LIBRARY=$written \
        PATHS_OUT=$folder PATHS_MODELS=$models PATHS_NETLISTS=$netlists PATHS_COMBINATIONAL=$combinational \
        PATHS_SPEF=$spef]
    if {[catch {exec env {*}$environment sta -no_init -no_splash -exit [file join $here export.tcl] 2>@1} output]} {
        fail $design "export: [string trim $output]"
        continue
    }
    puts [string trim $output]

    set channel [open [file join $folder plans.tcl] r]
    set designPlans [read $channel]
    close $channel
    foreach plan $designPlans {
        set name [dict get $plan name]
        dict set plan vdd $vdd
        dict set plan thresholds $thresholds
        dict set plan step [::twindle::char::method::step_limit [dict get $plan fastest]]
        dict set plan netlists $netlists
        dict set plan cells [file join $folder $name.cells.spice]
        set id $design/$name
        if {[catch {
            set channel [open [dict get $plan deck] r]
            set text [read $channel]
            close $channel
            set deck [::twindle::paths::repair $text $plan]
        } message]} {
            fail $id "repair: $message"
            continue
        }
        foreach {suffix key} {.sp text .cells.spice cells} {
            set channel [open [file join $folder $name$suffix] w]
            puts -nonewline $channel [dict get $deck $key]
            close $channel
        }
        dict set plans $id [dict create plan $plan deck $deck]
        set stop [dict get $deck window stop]
        lappend jobs [dict create id [string map {/ .} $id] cost [expr {$stop / [dict get $plan step]}] \
            deck [dict get $deck text] finish [list finish $id]]
    }
}

# SIMULATION
proc finish {id output status} {
    global plans vdd
    ::twindle::char::results::check_run $output $status
    set deck [dict get $plans $id deck]
    set measures [::twindle::char::method::parse_measures $output]
    dict set plans $id measures $measures
    dict set plans $id arrival [::twindle::paths::measured_arrival $measures $deck $vdd]
}

set started [clock milliseconds]
foreach failed [::twindle::char::schedule::run $jobs [dict get $options -j] [file join $out run]] {
    lassign $failed id message
    fail $id "ngspice: $message"
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# COMPARISON
set compared 0
set missed 0
set unmeasured 0
set largest {}
set table [list [join {design capture edge bound ngspice_ns calculator_ns error_pct sta_ns deck} \t]]
dict for {id entry} $plans {
    set plan [dict get $entry plan]
    set design [dict get $plan design]

    # pin arrivals, for the record
    if {[dict exists $entry measures]} {
        set lines [list [format "%-16s %12s %12s" pin ngspice calculator]]
        set calculated [dict get $plan pin_arrivals]
        dict for {name pin} [dict get $entry deck pin_measures] {
            set value -
            if {![catch {::twindle::char::method::measure [dict get $entry measures] $name} measure]} {
                set value [format %.4f [expr {[dict get $measure value] * 1e9}]]
            }
            set own -
            if {[dict exists $calculated $pin]} {
                set own [format %.4f [dict get $calculated $pin]]
            }
            lappend lines [format "%-16s %12s %12s" $pin $value $own]
        }
        set channel [open [file join $out $design [dict get $plan name].pins.txt] w]
        puts $channel [join $lines \n]
        close $channel
    }

    foreach compare [dict get $plan compare] {
        incr compared
        set label "$design [dict get $compare capture] [dict get $compare edge] [dict get $compare bound]"
        set calculator [dict get $compare arrival]
        if {![dict exists $entry arrival]} {
            incr unmeasured
            puts [format "paths: %-36s ngspice       -    calculator %.4f ns  FAILED, no measured arrival" $label $calculator]
            continue
        }
        set ngspice [dict get $entry arrival]
        set verdict [::twindle::paths::judge $ngspice $calculator]
        set error [dict get $verdict error]
        if {$largest eq "" || abs($error) > abs([lindex $largest 0])} {
            set largest [list $error $label]
        }
        if {![dict get $verdict pass]} {
            incr missed
        }
        puts [format "paths: %-36s ngspice %.4f ns  calculator %.4f ns  error %+6.2f %%  %s  (sta %.4f ns)" $label $ngspice \
            $calculator $error [expr {[dict get $verdict pass] ? "ok" : "[expr {$study ? "MISS" : "FAILED"}], over $::twindle::paths::bound_pct %"}] \
            [dict get $compare sta]]
        lappend table [join [list $design [dict get $compare capture] [dict get $compare edge] [dict get $compare bound] \
            [format %.4f $ngspice] [format %.4f $calculator] [format %+.2f $error] [format %.4f [dict get $compare sta]] \
            [dict get $plan name]] \t]
    }
}
set channel [open [file join $out arrivals.tsv] w]
puts $channel [join $table \n]
close $channel

# SUMMARY
set worst [expr {$largest eq "" ? "none" : [format "%+.2f %% (%s)" {*}$largest]}]
puts [format "paths: %d arrivals compared, %d missed, %d unmeasured, %d failed steps, largest error %s, %d decks in %.1f s" \
    $compared $missed $unmeasured [llength $failures] $worst [llength $jobs] $seconds]

# A study corner reports its misses and gates nothing, but a step that failed or an
# arrival that was not measured fails it as well.
exit [expr {($missed > 0 && !$study) || $unmeasured > 0 || [llength $failures] > 0 || $compared == 0}]
