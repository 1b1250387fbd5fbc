namespace eval ::twindle::char::cells {
    variable root [file join [file dirname [file normalize [info script]]] cells]
    variable decks {clk_to_q follow combinational}
    variable senses {positive_unate negative_unate non_unate}
    variable storage {ff latch statetable}    ;# groups that make a cell a register
}

# CELL DESCRIPTIONS
proc ::twindle::char::cells::path {name} {
    variable root
    return [file join $root $name.tcl]
}

proc ::twindle::char::cells::load {name} {
    set path [path $name]
    set text [::twindle::read_text $path "cell description"]
    if {[catch {dict size $text}]} {
        error "$path: not a list of keys and values"
    }
    foreach key {name pins arcs capacitance} {
        if {![dict exists $text $key]} {
            error "$path: no $key"
        }
    }
    if {[dict get $text name] ne $name} {
        error "$path: describes [dict get $text name], not $name"
    }
    if {[catch {Check $text} problem]} {
        error "$path: $problem"
    }
    return $text
}

# FAMILY
# A cell with an ff, latch or statetable group is a register, any other cell is
# combinational. The two families are written to separate libraries.
proc ::twindle::char::cells::family {description} {
    variable storage
    foreach key $storage {
        if {[dict exists $description $key]} {
            return register
        }
    }
    return combinational
}

# The one family of a list of cells, and an error naming the cells of each where they mix.
proc ::twindle::char::cells::family_of {cells} {
    set byFamily {}
    foreach cell $cells {
        dict lappend byFamily [family [load $cell]] $cell
    }
    if {[dict size $byFamily] > 1} {
        error "registers ([join [dict get $byFamily register] {, }]) and combinational cells\
            ([join [dict get $byFamily combinational] {, }]) are written to separate libraries and cannot be given together"
    }
    if {[dict size $byFamily] == 0} {
        error "no cells given"
    }
    return [lindex [dict keys $byFamily] 0]
}

# FIELD CHECKS
proc ::twindle::char::cells::Check {description} {
    variable decks
    variable senses
    set pins [dict get $description pins]
    set inputs {}
    dict for {pin attributes} $pins {
        if {[catch {dict get $attributes direction} direction] || $direction ni {input output}} {
            error "pin $pin has no direction input or output"
        }
        if {$direction eq "input"} {
            lappend inputs $pin
        }
    }
    set combinational [expr {[family $description] eq "combinational"}]

    dict for {arcName arc} [dict get $description arcs] {
        foreach key {deck pin related timing_type timing_sense states} {
            if {[catch {dict exists $arc $key} present] || !$present} {
                error "arc $arcName has no $key"
            }
        }
        set deck [dict get $arc deck]
        set sense [dict get $arc timing_sense]
        if {$deck ni $decks} {
            error "arc $arcName has the deck '$deck', not one of [join $decks {, }]"
        }
        if {$sense ni $senses} {
            error "arc $arcName has the sense '$sense', not one of [join $senses {, }]"
        }
        if {[dict get $arc related] ni $inputs} {
            error "arc $arcName starts at '[dict get $arc related]', which is no input"
        }
        set output [dict get $arc pin]
        if {![dict exists $pins $output] || [dict get $pins $output direction] ne "output"} {
            error "arc $arcName ends at '$output', which is no output"
        }
        if {$combinational != ($deck eq "combinational")} {
            error "arc $arcName has the deck '$deck', which is not for a [family $description] cell"
        }
        if {$deck eq "combinational"} {
            if {[dict get $arc timing_type] ne "combinational"} {
                error "arc $arcName has the timing_type '[dict get $arc timing_type]' on a combinational deck"
            }
            if {$sense ni {positive_unate negative_unate}} {
                error "arc $arcName has the sense '$sense', not positive_unate or negative_unate"
            }
            if {![dict exists $pins $output function]} {
                error "output $output has no function"
            }
            foreach stateName [dict keys [dict get $arc states]] {
                Follows $arc $stateName [dict get $pins $output function] $inputs
            }
        }
    }

    dict for {pin levels} [dict get $description capacitance] {
        if {$pin ni $inputs} {
            error "capacitance of '$pin', which is no input"
        }
        if {[catch {dict size $levels}]} {
            error "capacitance of $pin holds '$levels', not pins and levels"
        }
        dict for {other level} $levels {
            if {$other ni $inputs || $other eq $pin || $level ni {0 1}} {
                error "capacitance of $pin holds '$other' at '$level', not another input at 0 or 1"
            }
        }
    }
}

# A combinational side state must hold every other input at a level that lets the
# output follow the driven input, in the sense that the arc states.
proc ::twindle::char::cells::Follows {arc stateName function inputs} {
    set state [side_state $arc $stateName]
    set related [dict get $arc related]
    set held [dict get $state hold]
    foreach pin $inputs {
        if {$pin ne $related && ![dict exists $held $pin]} {
            error "side state '$stateName' leaves $pin free"
        }
    }
    set values {}
    foreach level {0 1} {
        if {[catch {::twindle::when_value $function [dict merge $held [list $related $level]]} value]} {
            error "function '$function' is not understood"
        }
        lappend values $value
    }
    set expected [dict get {positive_unate {0 1} negative_unate {1 0}} [dict get $arc timing_sense]]
    if {$values ne $expected} {
        error "side state '$stateName' gives $values for $related at 0 and 1, not $expected of a\
            [dict get $arc timing_sense] arc of '$function'"
    }
}

# SIDE STATES
# The pins an arc's state holds and the pin whose edges load the new value.
proc ::twindle::char::cells::side_state {arc stateName} {
    if {![dict exists $arc states $stateName]} {
        error "no side state '$stateName'"
    }
    set state [dict get $arc states $stateName]
    set hold [expr {[dict exists $state hold] ? [dict get $state hold] : {}}]
    set data [expr {[dict exists $state data] ? [dict get $state data] : ([dict exists $arc data] ? [dict get $arc data] : "")}]
    foreach {pin level} $hold {
        if {$level ni {0 1}} {
            error "side state '$stateName' holds $pin at '$level', not 0 or 1"
        }
        if {$pin eq $data || $pin eq [dict get $arc related]} {
            error "side state '$stateName' holds $pin, which the stimulus drives"
        }
    }
    switch -- [dict get $arc deck] {
        clk_to_q {
            if {$data eq ""} {
                error "side state '$stateName' has no data pin"
            }
        }
        combinational {
            if {$data ne ""} {
                error "side state '$stateName' has the data pin $data, which a combinational deck does not drive"
            }
        }
    }
    return [dict create hold $hold data $data]
}
