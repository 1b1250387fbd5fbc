set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require twindle
source [file join $root flow sta spef_tables.tcl]

# SETTINGS
proc setting {name default} {
    expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default}
}
set corner [setting SPEF_CORNER tt_025C_1v80]
set build [setting SPEF_BUILD [file join $root build]]
set cases [setting SPEF_CASES [file join $root tests cases spef]]
set folder [file join $build spef $corner]
set parts [file join $folder opensta]
set reports [file join $build reports]

set drivers {
    dfxtp_1 {cell sky130_fd_sc_hd__dfxtp_1 from CLK to Q clocked 1 library twindle held {}}
    dfrtp_4 {cell sky130_fd_sc_hd__dfrtp_4 from CLK to Q clocked 1 library twindle held {rst_n 1}}
    inv_1   {cell sky130_fd_sc_hd__inv_1 from A to Y clocked 0 library twindle_comb held {}}
}
set loads {pi 1 pi5k 1 line 1 tree 3}
set transitions {0.04 0.5}
set calculators {opensta_dmp dmp_ceff_elmore opensta_arnoldi arnoldi}

# Times read back from a report printed at six digits agree within this (ns).
set printed 2e-6

proc input_edge {clocked edge} {
    expr {$clocked ? "rise" : [dict get {rise fall fall rise} $edge]}
}

# ONE CASE AND DRIVER
# Runs in a sta of its own, so that the modules of one name in the case netlists never
# meet and a crash of sta is charged to its case.
proc run_case {case driverName} {
    global root corner build cases parts drivers loads transitions calculators printed
    set driver [dict get $drivers $driverName]
    dict with driver {}

    # LIBRARIES
    # The written library must come after the shipped one and the bench's own
    # combinational file last, so that sta and the calculator time dfxtp_1 with the
    # written tables and inv_1 with the bench's.
    ::twindle::sta::read_libraries [list [::twindle::kit_path liberty $corner] \
        [file join $build lib twindle__$corner.lib] [file join $build lib twindle_comb__$corner.lib]]
    foreach {name expected} [list $cell ${library}__$corner sky130_fd_sc_hd__inv_1 twindle_comb__$corner] {
        if {[::twindle::library_of $name] ne $expected} {
            error "$name is timed from [::twindle::library_of $name], not $expected"
        }
    }

    # DESIGN AND PARASITICS
    set verilog [file join $cases $case.$driverName.v]
    set spef [file join $cases $case.$driverName.spef]
    foreach path [list $verilog $spef] {
        if {![file readable $path]} {
            error "$path is missing"
        }
    }
    sta::redirect_string_begin
    set code [catch {
        read_verilog $verilog
        link_design spef_$case
        read_spef $spef
    } message]
    set said [string trim [sta::redirect_string_end]]
    if {$code} {
        error "reading $case.$driverName: $message"
    }
    if {$said ne ""} {
        error "reading $case.$driverName, sta said: $said"
    }
    if {$clocked} {
        create_clock -name clock -period 10 [get_ports in]
        set_propagated_clock [all_clocks]
    }

    # a held input (RESET_B of dfrtp_4) is set by case analysis, so that no path from
    # its port competes with the one from in
    foreach {port level} $held {
        set_case_analysis $level [get_ports $port]
    }
    set handle [::twindle::spef::read $spef]

    set tables {}
    set models {}
    foreach {source calculator} $calculators {
        set_delay_calculator $calculator
        set rows {}
        foreach transition $transitions {
            set_input_transition $transition [get_ports in]
            foreach edge {rise fall} {
                set inputEdge [input_edge $clocked $edge]
                set driverRow {}
                set loadRows {}

                # PATHS TO THE LOADS
                # Both edges of Q come out of the non-unate CLK to Q arc on the one
                # clock edge, so D needs no constraint.
                for {set load 1} {$load <= [dict get $loads $case]} {incr load} {
                    set text [Report report_checks -unconstrained -path_delay max -format full_clock_expanded \
                        -fields {slew cap input_pins} -digits 6 -${edge}_through [get_pins load$load/A]]
                    if {[catch {::twindle::spef_tables::parse_path $text} pins]} {
                        error "$case $driverName $calculator $transition $edge load$load: $pins"
                    }
                    set input [::twindle::spef_tables::path_pin $pins in $inputEdge]
                    set drive [::twindle::spef_tables::path_pin $pins driver/$to $edge]
                    set sink [::twindle::spef_tables::path_pin $pins load$load/A $edge]
                    if {abs([dict get $input slew] - $transition) > $printed} {
                        error "$case $driverName: slew at in is [dict get $input slew], not $transition"
                    }
                    if {![dict exists $drive cap]} {
                        error "$case $driverName: report_checks printed no capacitance at driver/$to"
                    }
                    set wire [expr {[dict get $sink time] - [dict get $drive time]}]
                    if {abs($wire - [dict get $sink delay]) > $printed} {
                        error "$case $driverName: load$load/A arrives $wire after the driver, but its delay is [dict get $sink delay]"
                    }

                    # DRIVER PIN
                    # Every path through the net crosses the same driver pin, whose figures must agree.
                    set figures [dict create delay [expr {[dict get $drive time] - [dict get $input time]}] \
                        transition [dict get $drive slew] total [dict get $drive cap] gate [dict get $drive delay]]
                    if {$driverRow eq ""} {
                        set driverRow $figures
                    }
                    dict for {key value} $figures {
                        if {abs($value - [dict get $driverRow $key]) > $printed} {
                            error "$case $driverName: driver/$to $key differs between the paths to the loads"
                        }
                    }
                    dict set loadRows [::twindle::spef_tables::key $case $driverName $transition $edge load$load:A delay] \
                        [expr {[dict get $sink time] - [dict get $input time]}]
                    dict set loadRows [::twindle::spef_tables::key $case $driverName $transition $edge load$load:A transition] \
                        [dict get $sink slew]
                }
                foreach kind {delay transition} {
                    dict set rows [::twindle::spef_tables::key $case $driverName $transition $edge driver:$to $kind] \
                        [dict get $driverRow $kind]
                }
                set rows [dict merge $rows $loadRows]

                # PI MODEL AND EFFECTIVE CAPACITANCE
                # Only dmp prints them. arnoldi prints the tables at the total capacitance,
                # which is not the delay it annotates, so its figures come from the paths alone.
                if {$calculator eq "dmp_ceff_elmore"} {
                    set model [DmpModel $driverName $cell $from $to $inputEdge $edge $transition $driverRow]
                    foreach quantity {total ceff pi_near pi_r pi_far} {
                        lappend models [list $case $driverName $transition $edge $source $quantity [dict get $model $quantity]]
                    }
                    set ours [Ours $cell $from $to $inputEdge $edge $transition $handle]
                    foreach quantity {total ceff ceff_transition pi_near pi_r pi_far} {
                        lappend models [list $case $driverName $transition $edge calculator $quantity [dict get $ours $quantity]]
                    }
                }
            }
        }
        dict set tables $source $rows
    }

    # PARTS
    file mkdir $parts
    dict for {source rows} $tables {
        ::twindle::spef_tables::write_rows [file join $parts $case.$driverName.$source.tsv] $rows
    }
    set channel [open [file join $parts $case.$driverName.ceff.tsv] w]
    foreach model $models {
        puts $channel [join [lreplace $model end end [format %.6g [lindex $model end]]] \t]
    }
    close $channel
    puts "spef-opensta: $case $driverName, [dict size [dict get $tables opensta_dmp]] figures per calculator"
}

# Text of one report, or an error that names the command.
proc Report {args} {
    sta::redirect_string_begin
    set code [catch {{*}$args} message]
    set text [sta::redirect_string_end]
    if {$code} {
        error "[lindex $args 0]: $message"
    }
    return $text
}

# The dmp figures of the driver arc, checked against the driver row of the paths. The
# delay is looked up again at the printed Ceff, to show that sta and the calculator
# read the same table, within the bound of the report_dcalc comparison.
proc DmpModel {driverName cell from to inputEdge edge transition driverRow} {
    global printed
    set text [Report report_dcalc -from driver/$from -to driver/$to -digits 6 -max]
    if {[catch {::twindle::spef_tables::dmp_arc $text $inputEdge $edge} found]} {
        error "$driverName: $found"
    }
    if {abs([dict get $found delay] - [dict get $driverRow gate]) > $printed} {
        error "$driverName: report_dcalc delay [dict get $found delay] differs from the path's [dict get $driverRow gate]"
    }
    if {abs([dict get $found waveform_slew] - [dict get $driverRow transition]) > $printed} {
        error "$driverName: report_dcalc driver waveform slew [dict get $found waveform_slew] differs from the path's [dict get $driverRow transition]"
    }
    foreach result [::twindle::arc_delay $cell $from $to -edge $inputEdge -transition $transition -load [dict get $found ceff]] {
        if {[dict get $result to_edge] eq $edge} {
            set table [dict get $result delay]
        }
    }
    if {abs($table - [dict get $found delay]) > max(0.005 * abs($table), 1e-4)} {
        error "$driverName: report_dcalc delay [dict get $found delay] at Ceff [dict get $found ceff] is not the table's $table"
    }
    return [dict create total [dict get $driverRow total] ceff [dict get $found ceff] \
        pi_near [dict get $found pi near] pi_r [dict get $found pi r] pi_far [dict get $found pi far]]
}

proc Ours {cell from to inputEdge edge transition handle} {
    foreach result [::twindle::drive $cell $from $to -edge $inputEdge -transition $transition -spef $handle -net rc] {
        if {[dict get $result to_edge] eq $edge} {
            return [dict create total [dict get $result total] ceff [dict get $result ceff] \
                ceff_transition [dict get $result ceff_transition] pi_near [dict get $result pi c1] \
                pi_r [dict get $result pi r] pi_far [dict get $result pi c2]]
        }
    }
    error "the calculator gives no $edge edge of $cell $from $to"
}

# ALL CASES
# Each case runs in a sta of its own. The tables of an earlier run are removed first, so
# a failed run leaves none behind.
proc run_all {} {
    global folder parts reports corner loads drivers calculators
    set sta [auto_execok [setting SPEF_STA sta]]
    if {$sta eq ""} {
        error "no sta on the PATH"
    }
    set outputs [list [file join $folder opensta_ceff.tsv]]
    foreach {source calculator} $calculators {
        lappend outputs [file join $folder $source.tsv]
    }
    file delete -force $parts {*}$outputs

    set failed {}
    foreach case [dict keys $loads] {
        foreach driverName [dict keys $drivers] {
            set ::env(SPEF_CASE) $case
            set ::env(SPEF_DRIVER) $driverName
            if {[catch {exec {*}$sta -no_init -no_splash -exit [info script] >@ stdout 2>@ stderr} message options]} {
                set code [dict get $options -errorcode]
                switch -- [lindex $code 0] {
                    CHILDKILLED {set message "sta died on [lindex $code 2]"}
                    CHILDSTATUS {set message "sta exited with status [lindex $code 2]"}
                }
                lappend failed "$case $driverName: $message"
            }
        }
    }
    unset ::env(SPEF_CASE) ::env(SPEF_DRIVER)
    if {$failed ne ""} {
        error "[llength $failed] runs failed:\n  [join $failed "\n  "]"
    }

    # MERGE
    foreach {source calculator} $calculators {
        set rows {}
        foreach case [dict keys $loads] {
            foreach driverName [dict keys $drivers] {
                set rows [dict merge $rows [::twindle::spef_tables::read_rows [file join $parts $case.$driverName.$source.tsv]]]
            }
        }
        ::twindle::spef_tables::write_rows [file join $folder $source.tsv] $rows
        puts "spef-opensta: [dict size $rows] figures in [file join $folder $source.tsv]"
    }
    set lines [list [join {case driver transition output_edge source quantity value} \t]]
    foreach case [dict keys $loads] {
        foreach driverName [dict keys $drivers] {
            set text [::twindle::read_text [file join $parts $case.$driverName.ceff.tsv] "pi models"]
            lappend lines {*}[split [string trimright $text \n] \n]
        }
    }
    set channel [open [file join $folder opensta_ceff.tsv] w]
    puts $channel [join $lines \n]
    close $channel
    puts "spef-opensta: [expr {[llength $lines] - 1}] pi model figures in [file join $folder opensta_ceff.tsv]"

    # PI MODEL REPORT
    set report [file join $reports spef_ceff.$corner.txt]
    set text [join [ceff_lines [lrange $lines 1 end]] \n]
    file mkdir $reports
    set channel [open $report w]
    puts $channel $text
    close $channel
    puts $text
}

# Side by side, OpenSTA's dmp and the calculator on each arc, in pF and kohm.
proc ceff_lines {rows} {
    global corner
    set values {}
    set arcs {}
    foreach row $rows {
        lassign [split $row \t] case driver transition edge source quantity value
        set arc [list $case $driver $transition $edge]
        if {$arc ni $arcs} {
            lappend arcs $arc
        }
        dict set values $arc $source $quantity $value
    }
    set format "%-5s %-8s %-5s %-5s %9s %9s %9s %9s %8s %8s %9s %9s %9s %9s %9s"
    set lines [list "Pi models and effective capacitances at $corner, OpenSTA dmp_ceff_elmore (sta) and the calculator (ours)" \
        "Ours: pi from the driving-point moments, Ceff of equal delay-threshold crossing behind the first Thevenin driver, Ceff tr the lumped load of the same transition behind the second" "" \
        [format $format case driver tr edge "total sta" ours "near sta" ours "R sta" ours "far sta" ours "Ceff dmp" ours "Ceff tr"]]
    foreach arc $arcs {
        set row $arc
        foreach quantity {total pi_near pi_r pi_far ceff} {
            foreach source {opensta_dmp calculator} {
                lappend row [format %.5f [dict get $values $arc $source $quantity]]
            }
        }
        lappend row [format %.5f [dict get $values $arc calculator ceff_transition]]
        lappend lines [format $format {*}$row]
    }
    return $lines
}

# A plain run starts one sta per case, which comes back here with the case set. The
# written cells lack constraint groups and some internal pins, for which linking warns.
if {[setting SPEF_CASE ""] ne ""} {
    suppress_msg 1110 1111
    if {[catch {run_case $env(SPEF_CASE) [setting SPEF_DRIVER ""]} message]} {
        puts "spef-opensta: FAILED $env(SPEF_CASE) [setting SPEF_DRIVER ""]: $message"
        exit 1
    }
    exit 0
}
if {[catch run_all message]} {
    puts "spef-opensta: FAILED: $message"
    exit 1
}
