set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require twindle
source [file join $root tcl twindle sta.tcl]
source [file join $root tcl twindle paths.tcl]

# The written cells carry no setup, hold or width groups, and linking them against the
# shipped cells warns for each.
suppress_msg 1110 1111

proc run {} {
    global root
    set corner tt_025C_1v80
    set here [file join $root designs routed]
    set names [::twindle::sta::read_libraries [list [::twindle::kit_path liberty $corner] \
        [file join $root build lib twindle__$corner.lib]]]
    read_verilog [file join $here routed.v]
    link_design long_nets
    read_sdc [file join $here routed.sdc]
    set spef [file join $here routed.spef]
    read_spef $spef

    # report_checks first, because a property query as the first timing update after
    # read_spef crashed sta 3.1
    report_checks > /dev/null
    set started [clock milliseconds]
    set paths [::twindle::sta::register_paths -written [lindex $names 1] -spef $spef]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$paths eq ""} {
        error "the routed design has no register path"
    }

    # CALCULATOR AGAINST STA
    set worst 0.0
    set where ""
    foreach path $paths {
        set error [expr {([dict get $path arrival] - [dict get $path sta_arrival]) / [dict get $path sta_arrival] * 100}]
        if {abs($error) > abs($worst)} {
            set worst $error
            set where "[dict get $path capture] [dict get $path edge] [dict get $path analysis]"
        }
    }
    puts [::twindle::sta::report_paths [::twindle::sta::extremes $paths]]
    puts [format "routed: %d paths in %.1f s, largest difference from sta's dmp_ceff_elmore %+.2f %% (%s)" \
        [llength $paths] $seconds $worst $where]
}

if {[catch run message]} {
    puts "routed: $message"
    exit 1
}
