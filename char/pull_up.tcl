namespace eval ::twindle::char::pull_up {}

# OUTPUT PULL-UP
# Line numbers of the p-channel devices between an output pin and VPWR, in a netlist
# joined as netlists::joined gives it. Device lines are X NAME D G S B MODEL ...
proc ::twindle::char::pull_up::devices {lines cell pin} {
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
        if {![string match *pfet* $model]} {
            continue
        }
        if {($drain eq $pin && $source eq "VPWR") || ($source eq $pin && $drain eq "VPWR")} {
            lappend result $number
        }
    }
    if {$result eq ""} {
        error "$cell: no p-channel device between $pin and VPWR"
    }
    return $result
}

# A copy of the netlist with every pull-up of the pin changed: its width scaled by a
# factor, or its model replaced.
proc ::twindle::char::pull_up::vary {lines cell pin change value} {
    foreach number [devices $lines $cell $pin] {
        set line [lindex $lines $number]
        switch -- $change {
            width {
                if {![string is double -strict $value] || !($value > 0)} {
                    error "width factor '$value' is not a positive number"
                }
                if {![regexp -nocase {\mw=([0-9.eE+-]+)} $line -> width] || ![string is double -strict $width]} {
                    error "$cell: pull-up line '$line' has no width"
                }
                set scaled [format %.6g [expr {$width * $value}]]
                regsub -nocase {\mw=[0-9.eE+-]+} $line "w=$scaled" line
            }
            model {
                if {![regexp {^sky130_fd_pr__pfet_\w+$} $value]} {
                    error "model '$value' is not a p-channel device of the kit"
                }
                set fields [regexp -all -inline {\S+} $line]
                set line [join [lreplace $fields 5 5 $value] " "]
            }
            default {
                error "unknown change '$change', width or model expected"
            }
        }
        lset lines $number $line
    }
    return $lines
}
