namespace eval ::twindle::char::output_stage {
    variable rails {up VPWR down VGND}
    variable flavours {up pfet down nfet}
}

# OUTPUT DEVICES
# Line numbers of the devices between an output pin and its rail, the p-channel pull-up
# (side up) or the n-channel pull-down (side down), in a netlist joined as
# netlists::joined gives it. Device lines are X NAME D G S B MODEL ...
proc ::twindle::char::output_stage::devices {lines cell pin side} {
    variable rails
    variable flavours
    if {![dict exists $rails $side]} {
        error "unknown side '$side', up or down expected"
    }
    set rail [dict get $rails $side]
    set flavour [dict get $flavours $side]
    set result {}
    set inside 0
    set number -1
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $cell}]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first] || [llength $fields] < 6} {
            continue
        }
        lassign [lrange $fields 1 5] drain gate source body model
        if {![string match *${flavour}* $model]} {
            continue
        }
        if {($drain eq $pin && $source eq $rail) || ($source eq $pin && $drain eq $rail)} {
            lappend result $number
        }
    }
    if {$result eq ""} {
        error "$cell: no $flavour between $pin and $rail"
    }
    return $result
}

# A copy of the netlist with every device of one side of the pin changed: its width
# scaled by a factor, its model replaced, or its gate's distances to the diffusion
# edges (sa and sb, in the netlist's length unit) set for the layout stress terms of
# the models, which the extracted netlist leaves at zero and so switches off.
proc ::twindle::char::output_stage::vary {lines cell pin side change value} {
    variable flavours
    foreach number [devices $lines $cell $pin $side] {
        set line [lindex $lines $number]
        switch -- $change {
            width {
                if {![string is double -strict $value] || !($value > 0)} {
                    error "width factor '$value' is not a positive number"
                }
                if {![regexp -nocase {\mw=([0-9.eE+-]+)} $line -> width] || ![string is double -strict $width]} {
                    error "$cell: output device line '$line' has no width"
                }
                set scaled [format %.6g [expr {$width * $value}]]
                regsub -nocase {\mw=[0-9.eE+-]+} $line "w=$scaled" line
            }
            model {
                if {![regexp "^sky130_fd_pr__[dict get $flavours $side]_\\w+\$" $value]} {
                    error "model '$value' is not a [dict get $flavours $side] of the kit"
                }
                set fields [regexp -all -inline {\S+} $line]
                set line [join [lreplace $fields 5 5 $value] " "]
            }
            stress {
                if {[llength $value] != 2 || [lsearch -not -regexp $value {^[0-9]*\.?[0-9]+$}] >= 0
                    || !([lindex $value 0] > 0) || !([lindex $value 1] > 0)} {
                    error "stress '$value' is not two positive distances sa and sb"
                }
                if {[regexp -nocase {\ms[ab]=} $line]} {
                    error "$cell: output device line '$line' has sa or sb already"
                }
                append line " sa=[lindex $value 0] sb=[lindex $value 1]"
            }
            default {
                error "unknown change '$change', width, model or stress expected"
            }
        }
        lset lines $number $line
    }
    return $lines
}
