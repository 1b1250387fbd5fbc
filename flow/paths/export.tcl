set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require twindle
if {[info commands ::twindle::sta::net_load] eq ""} {
    source [file join $root tcl twindle sta.tcl]
}
if {[info commands ::twindle::sta::register_paths] eq ""} {
    source [file join $root tcl twindle paths.tcl]
}
source [file join $root char netlists.tcl]
source [file join $root flow paths repair.tcl]
source [file join $root flow paths compare.tcl]

# The written cells carry no setup, hold or width groups and fewer internal pins than
# the shipped ones, and linking them against the shipped cells warns for each.
suppress_msg 1110 1111

# SETTINGS
foreach {name key} {design PATHS_DESIGN corner PATHS_CORNER written PATHS_LIBRARY out PATHS_OUT
    models PATHS_MODELS netlists PATHS_NETLISTS} {
    if {![info exists env($key)] || $env($key) eq ""} {
        puts "paths: $key is not set"
        exit 1
    }
    set $name $env($key)
}
set combinational [expr {[info exists env(PATHS_COMBINATIONAL)] ? $env(PATHS_COMBINATIONAL) : ""}]
set spef [expr {[info exists env(PATHS_SPEF)] ? $env(PATHS_SPEF) : ""}]

# write_path_spice options for one path
proc path_args {path} {
    set delay [dict get {late max early min} [dict get $path analysis]]
    set launch [dict get $path launch]
    set arguments [list -from $launch]
    set launched 0
    foreach arc [dict get $path arcs] {
        if {$launched} {
            lappend arguments -through [dict get $arc instance]/[dict get $arc to]
        }
        if {[dict get $arc instance] eq $launch} {
            set launched 1
        }
    }
    lappend arguments -[dict get $path edge]_to [dict get $path capture] -path_delay $delay
    return $arguments
}

# calculator's arrival at each driver pin and at the pin after its wire
proc PinArrivals {path} {
    set pins [lmap pin [dict get $path pins] {lindex $pin 0}]
    set arrivals {}
    foreach arc [dict get $path arcs] {
        set driver [dict get $arc instance]/[dict get $arc to]
        dict set arrivals $driver [dict get $arc arrival]
        set index [lsearch -exact $pins $driver]
        if {$index < 0 || $index + 1 >= [llength $pins]} {
            error "driver pin $driver has no next pin on the path to [dict get $path capture]"
        }
        dict set arrivals [lindex $pins [expr {$index + 1}]] [dict get $arc pin_arrival]
    }
    return $arrivals
}

proc run {} {
    global root design corner written out models netlists combinational spef

    # LIBRARIES
    # The shipped library is read first and the written one after it, so sta and the
    # calculator both time every written cell with the written tables. The study's
    # second run reads the bench's own combinational file last, so that it times the
    # gates between the registers instead of the shipped tables.
    if {![file readable $models]} {
        error "$models is missing"
    }
    set names [::twindle::sta::read_libraries [list [::twindle::kit_path liberty $corner] $written {*}$combinational]]
    set library [lindex $names 1]
    set gates [lindex $names [expr {$combinational eq "" ? 0 : 2}]]

    # DESIGN
    set source [file join $root designs paths $design]
    read_verilog $source.v
    link_design $design
    # A corner whose paths outlast the design's period has constraints of its own, and
    # so does each set of wires (DESIGN.spef.sdc for DESIGN.spef, DESIGN.SET.sdc for
    # DESIGN.SET.spef), because a set_load on a net replaces its parasitics in sta.
    set constraints $source.sdc
    set wired [expr {[file tail $spef] eq "$design.spef" ? "$source.spef.sdc" : "[file rootname $spef].sdc"}]
    if {$spef ne "" && [file exists $wired]} {
        set constraints $wired
    } elseif {[file exists $source.$corner.sdc]} {
        set constraints $source.$corner.sdc
    }
    read_sdc $constraints

    # set_load of each net, taken before the SPEF because sta reads back the SPEF
    # capacitance as the wire capacitance of every annotated net without a set_load
    set setLoads {}
    foreach net [get_nets *] {
        set name [get_full_name $net]
        set extra [expr {[::twindle::sta::net_load $name rise] - [::twindle::sta::net_load $name rise 0.0]}]
        if {$extra > 0} {
            dict set setLoads $name $extra
        }
    }

    # PARASITICS
    if {$spef ne ""} {
        if {![file readable $spef]} {
            error "$spef is missing"
        }
        sta::redirect_string_begin
        set code [catch {read_spef $spef} message]
        set said [string trim [sta::redirect_string_end]]
        if {$code} {
            error "read_spef $spef: $message"
        }
        if {$said ne ""} {
            error "read_spef $spef: $said"
        }

        # With both libraries read and a SPEF annotated, sta 3.1 ends with a segmentation
        # fault when a property query such as arrival_max_rise is the first timing update,
        # so report_checks updates the timing first.
        sta::redirect_string_begin
        set code [catch {report_checks} message]
        sta::redirect_string_end
        if {$code} {
            error "report_checks after read_spef: $message"
        }
    }
    foreach clock [all_clocks] {
        if {![get_property $clock is_propagated]} {
            error "clock [get_name $clock] is ideal, the calculator walks propagated clocks only"
        }
    }

    # CALCULATOR
    set paths [::twindle::sta::register_paths -written $library -spef $spef]
    if {$paths eq ""} {
        error "$design has no register-to-register path"
    }
    set registers [lmap cell [get_lib_cells -quiet $library/*] {get_name $cell}]
    ::twindle::paths::check_libraries $paths $library $gates $registers
    set arrivals [::twindle::sta::extremes $paths]
    file mkdir $out
    set channel [open [file join $out calculator.txt] w]
    puts $channel [::twindle::sta::report_paths $arrivals]
    close $channel

    # fastest edge, for the step limit
    set fastest Inf
    foreach path $paths {
        set fastest [expr {min($fastest, [dict get [lindex [dict get $path arcs] 0] input_transition])}]
        foreach arc [dict get $path arcs] {
            set fastest [expr {min($fastest, [dict get $arc transition], [dict get $arc pin_transition])}]
        }
    }

    # SHELLS
    set cells [lsort -unique [lmap instance [get_cells *] {get_property $instance ref_name}]]
    set shells [file join $out shells.spice]
    set channel [open $shells w]
    puts -nonewline $channel [::twindle::paths::shells $cells $netlists]
    close $channel

    # DECKS
    # One deck per distinct path. The worst and least path of an edge are often the same
    # path, and then one deck answers both.
    set decks {}
    dict for {capture byEdge} $arrivals {
        dict for {edge byBound} $byEdge {
            dict for {bound path} $byBound {
                set key [dict get $path pins]
                if {![dict exists $decks $key]} {
                    dict set decks $key [dict create name ${edge}_$bound path $path compare {}]
                }
                set compare [dict get $decks $key compare]
                lappend compare [dict create capture $capture edge $edge bound $bound \
                    arrival [dict get [lindex [dict get $path arcs] end] pin_arrival] sta [dict get $path sta_arrival]]
                dict set decks $key compare $compare
            }
        }
    }

    set plans {}
    foreach {key deck} $decks {
        set path [dict get $deck path]
        set base [file join $out [dict get $deck name]]
        foreach stale [glob -nocomplain $base\_*.sp $base\_*.subckt] {
            file delete $stale
        }
        write_path_spice -path_args [path_args $path] -spice_file $base -lib_subckt_file $shells \
            -model_file $models -power VPWR -ground VGND -simulator ngspice
        set files [glob -nocomplain $base\_*.sp]
        if {[llength $files] != 1 || [file size [lindex $files 0]] == 0} {
            error "write_path_spice wrote [llength $files] decks for [dict get $deck name], one is needed"
        }

        # set_load of each net, at its driver
        set loads {}
        foreach arc [dict get $path arcs] {
            set pin [get_pins [dict get $arc instance]/[dict get $arc to]]
            set net [get_full_name [$pin net]]
            if {[dict exists $setLoads $net]} {
                lappend loads [get_full_name $pin] [expr {[dict get $setLoads $net] * 1e-12}]
            }
        }

        set captureInstance [get_cells -of_objects [get_pins [dict get $path capture]]]
        set captureCell [get_property $captureInstance ref_name]
        set outputs {}
        dict for {pin attributes} [::twindle::cell_pins $captureCell] {
            if {[dict get $attributes direction] eq "output"} {
                lappend outputs $pin
            }
        }
        set launchPins [::twindle::cell_pins [dict get $path launch_cell]]
        if {![dict exists $launchPins D]} {
            error "launch register [dict get $path launch] ([dict get $path launch_cell]) has no D pin"
        }

        lappend plans [dict create design $design name [dict get $deck name] \
            deck [file normalize [lindex $files 0]] subckt [file normalize [file rootname [lindex $files 0]].subckt] \
            clock [dict create port [dict get $path clock] edge [dict get $path clock_edge]] \
            launch [dict create instance [dict get $path launch] data [dict get $path launch]/D] \
            capture [dict create instance [get_full_name $captureInstance] cell $captureCell \
                pin [get_property [get_pins [dict get $path capture]] lib_pin_name] outputs $outputs] \
            loads $loads pins [dict get $path pins] \
            pin_arrivals [PinArrivals $path] fastest [expr {$fastest * 1e-9}] \
            compare [dict get $deck compare]]
    }

    set channel [open [file join $out plans.tcl] w]
    puts $channel $plans
    close $channel
    puts "paths: $design, [llength $paths] paths timed with [file tail $constraints], [llength $plans] decks written to $out"
}

if {[catch run message]} {
    puts "paths: $design: $message"
    exit 1
}
exit 0
