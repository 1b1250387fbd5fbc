namespace eval ::twindle::char::split {
    variable count 3  ;# loads in each fit
}

# STRAIGHT LINE
# Least squares through points {x y}. The residual is the signed one of largest size.
proc ::twindle::char::split::fit {points} {
    if {[llength $points] < 3} {
        error "a fit needs three loads, found [llength $points]"
    }
    set seen {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "point '$point' is not a load and a value"
        }
        foreach value $point {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "'$value' is not a number"
            }
        }
        set x [expr {double([lindex $point 0])}]
        if {$x in $seen} {
            error "load [lindex $point 0] appears twice"
        }
        lappend seen $x
    }

    set count [llength $points]
    set sumX 0.0
    set sumY 0.0
    foreach point $points {
        lassign $point x y
        set sumX [expr {$sumX + $x}]
        set sumY [expr {$sumY + $y}]
    }
    set meanX [expr {$sumX / $count}]
    set meanY [expr {$sumY / $count}]
    set spread 0.0
    set product 0.0
    foreach point $points {
        lassign $point x y
        set spread [expr {$spread + ($x - $meanX) ** 2}]
        set product [expr {$product + ($x - $meanX) * ($y - $meanY)}]
    }
    set slope [expr {$product / $spread}]
    set intercept [expr {$meanY - $slope * $meanX}]

    set residual 0.0
    foreach point $points {
        lassign $point x y
        set difference [expr {$y - ($intercept + $slope * $x)}]
        if {abs($difference) > abs($residual)} {
            set residual $difference
        }
    }
    return [dict create slope $slope intercept $intercept residual $residual]
}

# LOADS OF THE FIT
# Loads are compared in farads. A load equal to the kit's last index is inside its grid,
# so the comparison allows for the rounding of the two unit conversions.
proc ::twindle::char::split::axis {table variable} {
    set position [lsearch -exact [dict get $table variables] $variable]
    if {$position < 0} {
        error "table has no $variable axis"
    }
    return [dict get $table index_[expr {$position + 1}]]
}

proc ::twindle::char::split::loads {ownTable ownCapScale kitTable kitCapScale} {
    variable count
    set ownLoads [lmap load [axis $ownTable total_output_net_capacitance] {expr {$load * $ownCapScale}}]
    set kitLast [expr {[lindex [axis $kitTable total_output_net_capacitance] end] * $kitCapScale}]
    set ownLast [lindex $ownLoads end]
    set limit [expr {min($ownLast, $kitLast) * (1 + 1e-9)}]
    set inside [lmap load $ownLoads {expr {$load <= $limit ? $load : [continue]}}]
    if {[llength $inside] < $count} {
        set shown [lmap load $ownLoads {format %.4g [expr {$load * 1e15}]}]
        error "only [llength $inside] of the loads $shown fF lie inside the kit's grid, which ends at [format %.4g [expr {$kitLast * 1e15}]] fF"
    }
    return [lrange $inside end-[expr {$count - 1}] end]
}

# DIFFERENCE
proc ::twindle::char::split::percent {own kit} {
    if {$kit == 0} {
        error "kit value is zero, so no difference in % exists"
    }
    return [expr {100.0 * ($own - $kit) / abs($kit)}]
}

# ONE ARC
# Tables in their library units, units as {time_scale cap_scale}, transitions in seconds.
# Returns one entry per kind of the own tables and transition, with slopes in ps/fF and
# intercepts in ps.
proc ::twindle::char::split::arc {ownTables ownUnits kitTables kitUnits transitions} {
    set result {}
    foreach kind [dict keys $ownTables] {
        set ownTable [dict get $ownTables $kind]
        set kitTable [dict get $kitTables $kind]
        set chosen [loads $ownTable [dict get $ownUnits cap_scale] $kitTable [dict get $kitUnits cap_scale]]
        foreach transition $transitions {
            set entry [dict create kind $kind transition $transition loads $chosen]
            foreach side {own kit} table [list $ownTable $kitTable] units [list $ownUnits $kitUnits] {
                set timeScale [dict get $units time_scale]
                set capScale [dict get $units cap_scale]
                set points {}
                foreach load $chosen {
                    set value [::twindle::char::accuracy::lookup $table [expr {$transition / $timeScale}] [expr {$load / $capScale}]]
                    lappend points [list [expr {$load * 1e15}] [expr {$value * $timeScale * 1e12}]]
                }
                if {[catch {fit $points} line]} {
                    error "$kind at [format %.4g [expr {$transition * 1e12}]] ps, $side table: $line"
                }
                dict set entry $side $line
            }
            dict set entry slope_pct [percent [dict get $entry own slope] [dict get $entry kit slope]]
            dict set entry intercept_pct [percent [dict get $entry own intercept] [dict get $entry kit intercept]]
            lappend result $entry
        }
    }
    return $result
}

# REPORT LINES
proc ::twindle::char::split::columns {} {
    return {corner cell arc kind transition_ps loads_ff own_slope_kohm kit_slope_kohm slope_pct
        own_intercept_ps kit_intercept_ps intercept_pct own_residual_ps kit_residual_ps}
}

proc ::twindle::char::split::row {corner cell arcName entry} {
    set loads [join [lmap load [dict get $entry loads] {format %.4g [expr {$load * 1e15}]}] " "]
    return [list $corner $cell $arcName [dict get $entry kind] [format %.4g [expr {[dict get $entry transition] * 1e12}]] $loads \
        [format %.4f [dict get $entry own slope]] [format %.4f [dict get $entry kit slope]] [format %+.2f [dict get $entry slope_pct]] \
        [format %.2f [dict get $entry own intercept]] [format %.2f [dict get $entry kit intercept]] [format %+.2f [dict get $entry intercept_pct]] \
        [format %+.3f [dict get $entry own residual]] [format %+.3f [dict get $entry kit residual]]]
}

proc ::twindle::char::split::line {corner cell arcName entry} {
    lassign [row $corner $cell $arcName $entry] corner cell arcName kind transition loads \
        ownSlope kitSlope slopePct ownIntercept kitIntercept interceptPct ownResidual kitResidual
    return [format "split %s %s %s %-15s at %6s ps, loads %s fF: slope own %s kit %s kohm (%s %%), intercept own %s kit %s ps (%s %%), largest residual own %s kit %s ps" \
        $corner $cell $arcName $kind $transition $loads $ownSlope $kitSlope $slopePct $ownIntercept $kitIntercept $interceptPct $ownResidual $kitResidual]
}
