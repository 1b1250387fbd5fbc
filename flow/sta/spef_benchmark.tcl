set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require twindle

# SETTINGS
proc setting {name default} {
    expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default}
}
set corner [setting BENCHMARK_CORNER tt_025C_1v80]
set build [setting BENCHMARK_BUILD [file join $root build]]
set transition [setting BENCHMARK_TRANSITION 0.1]
set top [setting BENCHMARK_TOP ""]
foreach {name key} {verilog BENCHMARK_VERILOG spef BENCHMARK_SPEF sdc BENCHMARK_SDC} {
    set $name [setting $key ""]
    if {[set $name] eq ""} {
        puts "spef-benchmark: $key is not set"
        exit 1
    }
}
set design [file rootname [file tail $spef]]
set report [file join $build reports spef_benchmark.$design.txt]

proc elapsed {script} {
    set start [clock microseconds]
    uplevel 1 $script
    return [expr {[clock microseconds] - $start}]
}

proc seconds {microseconds} {
    format %.4f [expr {$microseconds / 1e6}]
}

# The module of a netlist that holds a single one.
proc top_module {verilog} {
    set modules [regexp -all -inline -line {^\s*module\s+([A-Za-z_][A-Za-z0-9_$]*)} [::twindle::read_text $verilog netlist]]
    set names [lmap {all name} $modules {set name}]
    if {[llength $names] != 1} {
        error "$verilog has [llength $names] modules, name the top one with BENCHMARK_TOP"
    }
    return [lindex $names 0]
}

proc run {} {
    global corner build transition top verilog spef sdc design report

    # LIBRARIES AND DESIGN
    # Neither the libraries nor the netlist and constraints are timed. The calculator
    # parses a cell when it is first asked for, so every driver cell is parsed here too.
    ::twindle::sta::read_libraries [list [::twindle::kit_path liberty $corner] \
        [file join $build lib twindle__$corner.lib] [file join $build lib twindle_comb__$corner.lib]]
    foreach path [list $verilog $spef $sdc] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }
    if {$top eq ""} {
        set top [top_module $verilog]
    }
    read_verilog $verilog
    link_design $top
    read_sdc $sdc

    # DRIVER PINS
    # Every net of the SPEF driven by a cell output, with each input pin that has a
    # delay arc to that output. Load pins take their cell from the netlist, because a
    # SPEF need not carry the *D field.
    set header [::twindle::spef::read $spef]
    set delimiter [dict get [::twindle::spef::units $header] delimiter]
    set cells {}
    set loads {}
    foreach instance [get_cells *] {
        set name [get_full_name $instance]
        set cell [get_property $instance ref_name]
        dict set cells $name $cell
        foreach pin [get_pins -quiet -of_objects $instance] {
            if {[get_property $pin direction] eq "input"} {
                set pinName [get_property $pin lib_pin_name]
                dict set loads $name$delimiter$pinName [list $cell $pinName]
            }
        }
    }
    set requests {}
    set skipped {}
    set netCount 0
    foreach net [::twindle::spef::nets $header] {
        incr netCount
        set driver [Driver $spef $net]
        set parts [split $driver $delimiter]
        if {[llength $parts] == 1} {
            dict lappend skipped "driven by an input port" $net
            continue
        }
        if {[llength $parts] != 2 || ![dict exists $cells [lindex $parts 0]]} {
            error "net $net: driver $driver is not a pin of the netlist"
        }
        lassign $parts instance pin
        set cell [dict get $cells $instance]
        set froms {}
        foreach arc [::twindle::arcs $cell -library [::twindle::library_of $cell]] {
            if {[dict get $arc to] eq $pin && [dict get $arc timing_type] in $::twindle::delay_types} {
                lappend froms [dict get $arc from]
            }
        }
        if {$froms eq ""} {
            dict lappend skipped "no delay arc to the driver pin" $net
            continue
        }
        foreach from [lsort -unique $froms] {
            lappend requests [list $net $instance $cell $from $pin]
        }
    }
    if {$requests eq ""} {
        error "$spef has no net driven by a cell output"
    }

    # The SPEF is read once untimed, so that both readers start from the page cache.
    ::twindle::read_text $spef SPEF

    # CALCULATOR
    set failures {}
    set results 0
    set calculatorRead [elapsed {set handle [::twindle::spef::read $spef]}]
    set calculatorArcs [elapsed {
        foreach request $requests {
            lassign $request net instance cell from pin
            foreach edge {rise fall} {
                if {[catch {::twindle::drive $cell $from $pin -edge $edge -transition $transition \
                        -spef $handle -net $net -loads $loads} result]} {
                    lappend failures "calculator $instance $from $edge: $result"
                } else {
                    incr results [llength $result]
                }
            }
        }
    }]

    # OPENSTA
    # sta updates the whole timing graph at the first report_dcalc, which is taken into
    # the time of the arcs.
    set staRead [elapsed {read_spef $spef}]
    set texts {}
    set staArcs [elapsed {
        foreach request $requests {
            lassign $request net instance cell from pin
            sta::redirect_string_begin
            set code [catch {report_dcalc -from $instance/$from -to $instance/$pin -digits 6 -max} message]
            set text [sta::redirect_string_end]
            lappend texts [list $request $code $message $text]
        }
    }]
    set blocks 0
    foreach entry $texts {
        lassign $entry request code message text
        lassign $request net instance cell from pin
        if {$code} {
            lappend failures "report_dcalc $instance/$from $instance/$pin: $message"
            continue
        }
        if {[catch {llength [::twindle::sta::parse_dcalc $text]} count] || $count == 0} {
            lappend failures "report_dcalc $instance/$from $instance/$pin: no arc read ($count)"
            continue
        }
        incr blocks $count
    }

    # REPORT
    set lines [list "SPEF benchmark on $design, written by flow/sta/spef_benchmark.tcl" "" \
        "Netlist $verilog (top $top), SPEF $spef, SDC $sdc" \
        "Libraries: the shipped $corner file, then the written and the bench's combinational ones" \
        "Run on [clock format [clock seconds] -format %Y-%m-%d -gmt 1], [exec nproc] cores, wall-clock seconds of one run" "" \
        "Nets in the SPEF: $netCount" "Driver arcs (pin pairs) on the nets driven by a cell output: [llength $requests]"]
    dict for {reason nets} $skipped {
        lappend lines "Nets left out, $reason: [llength $nets] ([join [lrange $nets 0 9] {, }][expr {[llength $nets] > 10 ? ", ..." : ""}])"
    }
    lappend lines "" "The calculator drives both input edges of every arc at $transition ns, which gives $results output edges." \
        "OpenSTA runs report_dcalc -max on the same arcs with its default delay calculator, which prints $blocks arcs." \
        "The calculator indexes the SPEF on reading and parses a net when it is first driven, inside the second row." ""
    set format "%-28s %12s %12s"
    lappend lines [format $format Step Calculator OpenSTA] \
        [format $format "Read the SPEF" [seconds $calculatorRead] [seconds $staRead]] \
        [format $format "Delays of all driver arcs" [seconds $calculatorArcs] [seconds $staArcs]] \
        [format $format Total [seconds [expr {$calculatorRead + $calculatorArcs}]] [seconds [expr {$staRead + $staArcs}]]]
    if {$failures ne ""} {
        lappend lines "" "[llength $failures] failures:" {*}[lmap failure [lrange $failures 0 19] {string cat "  " $failure}]
    }
    file mkdir [file dirname $report]
    set channel [open $report w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    if {$failures ne ""} {
        error "[llength $failures] arcs failed"
    }
}

# Driver of a net, from a parse of the net that is not timed.
proc Driver {spef net} {
    dict get [::twindle::spef::net $spef $net] driver
}

# The written cells lack constraint groups and some internal pins, for which linking warns.
suppress_msg 1110 1111
if {[catch run message]} {
    puts "spef-benchmark: FAILED: $message"
    exit 1
}
