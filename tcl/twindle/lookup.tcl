namespace eval ::twindle {}

# INPUT NUMBERS
proc ::twindle::check_quantity {name value} {
    # A value is matched as a plain decimal before Tcl reads it, because string is double
    # also takes 0x10, nan and inf, and expr reads 010 as octal.
    if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        regsub {^([-+]?)0+(?=[0-9])} $value {\1} decimal
        set number [expr {double($decimal)}]
        if {$number >= 0 && $number != Inf} {
            return $number
        }
    }
    error "$name '$value' is not a non-negative decimal number"
}

# INDEX SEARCH
proc ::twindle::interval {index value} {
    set count [llength $index]
    if {$count < 2} {
        error "an index needs two values to interpolate, found $count"
    }
    for {set number 1} {$number < $count} {incr number} {
        set x0 [lindex $index [expr {$number - 1}]]
        set x1 [lindex $index $number]
        if {!($x1 > $x0)} {
            error "index is not increasing at $x0, $x1"
        }
    }

    # A value off the grid takes the first or last interval and is extrapolated, not
    # clamped, because OpenSTA does the same.
    set lower 0
    while {$lower < $count - 2 && $value > [lindex $index [expr {$lower + 1}]]} {
        incr lower
    }
    set x0 [lindex $index $lower]
    set x1 [lindex $index [expr {$lower + 1}]]
    return [list $lower [expr {($value - $x0) / ($x1 - $x0)}]]
}

# An axis of one point is constant along that axis, as in OpenSTA.
proc ::twindle::Span {index value} {
    if {[llength $index] == 1} {
        return {0 0 0.0}
    }
    lassign [interval $index $value] lower fraction
    return [list $lower [expr {$lower + 1}] $fraction]
}

# TABLE LOOKUP
proc ::twindle::lookup {table transition load} {
    set point [dict create input_net_transition [check_quantity transition $transition] \
        total_output_net_capacitance [check_quantity load $load]]
    return [Interpolate $table [dict keys $point] $point]
}

# INTERPOLATION
# POINT maps each variable the caller can give to its value in library units, and
# AXES names the variables the caller reads, for the message on any other axis.
proc ::twindle::Interpolate {table axes point} {
    set variables [dict get $table variables]
    set values [dict get $table values]
    foreach variable $variables {
        if {$variable ni $axes} {
            error "table axis $variable is not [join $axes { or }]"
        }
        if {![dict exists $point $variable]} {
            error "table axis $variable has no value"
        }
    }

    # SCALAR AND ONE AXIS
    switch -- [llength $variables] {
        0 {
            if {[llength [concat {*}$values]] != 1} {
                error "scalar table has [llength [concat {*}$values]] values"
            }
            return [expr {double([lindex [concat {*}$values] 0])}]
        }
        1 {
            set index [dict get $table index_1]
            set row [lindex $values 0]
            if {[llength $values] != 1 || [llength $row] != [llength $index]} {
                error "table row has [llength $row] values for [llength $index] index_1 values"
            }
            lassign [Span $index [dict get $point [lindex $variables 0]]] lower upper u
            return [expr {(1 - $u) * [lindex $row $lower] + $u * [lindex $row $upper]}]
        }
        2 {}
        default {
            error "table has [llength $variables] axes, at most two are read"
        }
    }

    # TWO AXES
    lassign $variables first second
    if {$first eq $second} {
        error "table has $first on both axes"
    }
    set index1 [dict get $table index_1]
    set index2 [dict get $table index_2]
    if {[llength $values] != [llength $index1]} {
        error "table has [llength $values] rows for [llength $index1] index_1 values"
    }
    foreach row $values {
        if {[llength $row] != [llength $index2]} {
            error "table row has [llength $row] values for [llength $index2] index_2 values"
        }
    }

    # BILINEAR WEIGHTS
    lassign [Span $index1 [dict get $point $first]] i0 i1 u
    lassign [Span $index2 [dict get $point $second]] j0 j1 v
    set v00 [lindex $values $i0 $j0]
    set v01 [lindex $values $i0 $j1]
    set v10 [lindex $values $i1 $j0]
    set v11 [lindex $values $i1 $j1]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01 + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}
