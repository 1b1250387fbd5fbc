namespace eval ::twindle::char::results {
    variable columns {arc state slew load cell_rise cell_fall rise_transition fall_transition step}
    variable absent -    ;# a table kind that the arc does not have, such as the rise of a clear arc
    variable failures {
        {Timestep too small} {simulation\(s\) aborted} {doAnalyses:} {could not find a valid modelname}
        {Error on line} {unknown subckt}
    }
}

# NGSPICE RUN
# A failed run names the first error line of its output, since the log stays behind
# in a worker folder that the next chunk reuses.
proc ::twindle::char::results::check_run {output status} {
    variable failures
    if {$status != 0} {
        set first [lindex [regexp -inline -line -nocase {^.*\merror\M.*$} $output] 0]
        if {$first eq ""} {
            set first [lindex [split [string trim $output] "\n"] end]
        }
        error "ngspice exited with status $status: [string trim $first]"
    }
    foreach pattern $failures {
        if {[regexp -- $pattern $output]} {
            error "ngspice: [lindex [regexp -inline -line -- ".*$pattern.*" $output] 0]"
        }
    }
    if {![regexp {Note: Simulation executed from \.control section} $output] && ![regexp {No. of Data Rows} $output]} {
        error "ngspice ran no transient"
    }
}

# REGISTER, FOLLOW AND COMBINATIONAL CHUNKS
proc ::twindle::char::results::register {chunk corner output} {
    set measures [::twindle::char::method::parse_measures $output]
    set vdd [dict get $corner vdd]
    set derate [dict get $corner header slew_derate_from_library]

    # A combinational output can pass its midpoint before a slow input does (inv_1 at
    # 1.5 ns and 1 fF), so its delays may be negative. The windows still hold both
    # ends of the measure after the input edge starts.
    set arc [dict get [::twindle::char::cells::load [dict get $chunk cell]] arcs [dict get $chunk arc]]
    set signed [expr {[dict get $arc deck] eq "combinational" ? {cell_fall cell_rise} : {}}]
    set kinds [::twindle::char::cells::table_kinds $arc]

    set rows {}
    set points [dict get $chunk points]
    set number -1
    foreach point $points {
        incr number
        set timeline [dict get $point timeline]
        if {[catch {PointValues p$number $measures $timeline $vdd $derate $signed $kinds} values]} {
            error "point [format %.4g [expr {[dict get $point slew] * 1e12}]] ps, [format %.4g [expr {[dict get $point load] * 1e15}]] fF: $values"
        }
        lappend rows [dict merge $values [dict create slew [dict get $point slew] load [dict get $point load] step [dict get $point step]]]
    }

    # halving rerun
    set fastest [::twindle::char::plan::fastest_point $points]
    set timeline [dict get [lindex $points $fastest] timeline]
    if {[catch {PointValues h$fastest $measures $timeline $vdd $derate $signed $kinds} halved]} {
        error "halving rerun: $halved"
    }
    foreach name $kinds {
        ::twindle::char::method::check_halving $name [dict get [lindex $rows $fastest] $name] [dict get $halved $name]
    }
    return $rows
}

proc ::twindle::char::results::PointValues {prefix measures timeline vdd derate {signed {}}
        {kinds {cell_rise cell_fall rise_transition fall_transition}}} {
    set method ::twindle::char::method
    set values {}
    ${method}::check_settled "Q before the falling edge" [dict get [${method}::measure $measures ${prefix}_q_set] value] $vdd $vdd
    if {[dict exists $timeline cleared]} {
        ${method}::check_settled "Q after the first clear" [dict get [${method}::measure $measures ${prefix}_q_cleared] value] 0.0 $vdd
    }
    ${method}::check_settled "Q after the falling edge" [dict get [${method}::measure $measures ${prefix}_q_low] value] 0.0 $vdd
    if {"cell_rise" in $kinds} {
        ${method}::check_settled "Q after the rising edge" [dict get [${method}::measure $measures ${prefix}_q_high] value] $vdd $vdd
    }
    foreach {name open close scale} [list \
        cell_fall fall_open fall_close 1.0 fall_transition fall_open fall_close $derate \
        cell_rise rise_open rise_close 1.0 rise_transition rise_open rise_close $derate] {
        if {$name ni $kinds} {
            continue
        }
        set entry [${method}::measure $measures ${prefix}_$name]
        ${method}::check_window $name $entry [dict get $timeline $open] [dict get $timeline $close]
        set value [dict get $entry value]
        if {!($value > 0) && $name ni $signed} {
            error "measure ${prefix}_$name is [format %.4g $value] s, not positive"
        }
        dict set values $name [expr {$value / $scale}]
    }
    return $values
}

# PIN CAPACITANCE
# Charge into the pin over the swing. The source current is negative while it charges the pin.
proc ::twindle::char::results::capacitance {chunk corner output} {
    set measures [::twindle::char::method::parse_measures $output]
    set vdd [dict get $corner vdd]
    set rows {}
    foreach point [dict get $chunk points] {
        set node [string tolower [dict get $point pin]]
        set rise [expr {-[dict get [::twindle::char::method::measure $measures c_${node}_rise] value] / $vdd}]
        set fall [expr {[dict get [::twindle::char::method::measure $measures c_${node}_fall] value] / $vdd}]
        foreach {name value} [list rise $rise fall $fall] {
            if {!($value > 0)} {
                error "pin [dict get $point pin]: $name capacitance [format %.4g $value] F is not positive"
            }
        }
        lappend rows [dict create pin [dict get $point pin] rise $rise fall $fall]
    }
    return $rows
}

# FINISHED CHUNK
# A kind that the arc has no table of is written as absent, so that every arc of a
# cell shares the columns of its result file.
proc ::twindle::char::results::finish {chunk corner stamp output status} {
    variable columns
    variable absent
    check_run $output $status
    switch -- [dict get $chunk kind] {
        register {
            set rows {}
            set arc [dict get [::twindle::char::cells::load [dict get $chunk cell]] arcs [dict get $chunk arc]]
            set kinds [::twindle::char::cells::table_kinds $arc]
            foreach row [register $chunk $corner $output] {
                set row [dict merge $row [dict create arc [dict get $chunk arc] state [dict get $chunk state]]]
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    if {$kind ni $kinds} {
                        dict set row $kind $absent
                    }
                }
                lappend rows $row
            }
            ::twindle::char::rows::write [dict get $chunk result] $columns $rows $stamp
        }
        capacitance {
            set rows {}
            foreach row [capacitance $chunk $corner $output] {
                lappend rows [dict merge $row [dict create slew [dict get $chunk slew]]]
            }
            ::twindle::char::rows::write [dict get $chunk result] {pin rise fall slew} $rows $stamp
        }
    }
}
