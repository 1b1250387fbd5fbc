namespace eval ::twindle::char::cells {
    variable root [file join [file dirname [file normalize [info script]]] cells]
    variable decks {clk_to_q follow combinational clear}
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
        if {($deck eq "clear") != ([dict get $arc timing_type] eq "clear")} {
            error "arc $arcName has the timing_type '[dict get $arc timing_type]' on the deck '$deck', and only the clear deck measures a clear arc"
        }
        if {$deck eq "clear"} {
            Clears $description $arcName $arc $inputs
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

# A clear arc needs an ff whose clear is asserted by the related pin going low, and
# side states whose held levels let the clock load a one, so that Q is high before
# each clear.
proc ::twindle::char::cells::Clears {description arcName arc inputs} {
    set related [dict get $arc related]
    if {[dict get $arc timing_sense] ne "positive_unate"} {
        error "arc $arcName has the sense '[dict get $arc timing_sense]', but a clear arc is positive_unate"
    }
    if {[catch {dict get $description ff_attributes} attributes] || ![dict exists $attributes clear]
            || ![dict exists $attributes clocked_on] || ![dict exists $attributes next_state]} {
        error "arc $arcName clears a cell whose ff has no clear, clocked_on and next_state"
    }
    foreach stateName [dict keys [dict get $arc states]] {
        set state [side_state $arc $stateName]
        set clock [dict get $state clock]
        set held [dict get $state hold]
        if {$clock ne [dict get $attributes clocked_on]} {
            error "side state '$stateName' clocks $clock, but the ff is clocked on [dict get $attributes clocked_on]"
        }
        foreach pin $inputs {
            if {$pin ni [list $related $clock] && ![dict exists $held $pin]} {
                error "side state '$stateName' leaves $pin free"
            }
        }
        set values {}
        foreach level {0 1} {
            if {[catch {::twindle::when_value [dict get $attributes clear] [dict merge $held [list $related $level]]} value]} {
                error "clear '[dict get $attributes clear]' is not understood"
            }
            lappend values $value
        }
        if {$values ne {1 0}} {
            error "clear '[dict get $attributes clear]' gives $values for $related at 0 and 1, not 1 0"
        }
        if {[catch {::twindle::when_value [dict get $attributes next_state] [dict merge $held [list $related 1]]} value]} {
            error "next_state '[dict get $attributes next_state]' is not understood"
        }
        if {$value ne "1"} {
            error "side state '$stateName' loads $value through next_state '[dict get $attributes next_state]', not the one that the clear pulls low"
        }
    }
}

# SIDE STATES
# The pins an arc's state holds and the pin whose edges load the new value. A clear
# arc names the clock that loads a one before each clear.
proc ::twindle::char::cells::side_state {arc stateName} {
    if {![dict exists $arc states $stateName]} {
        error "no side state '$stateName'"
    }
    set state [dict get $arc states $stateName]
    set hold [expr {[dict exists $state hold] ? [dict get $state hold] : {}}]
    set data [expr {[dict exists $state data] ? [dict get $state data] : ([dict exists $arc data] ? [dict get $arc data] : "")}]
    set clock [expr {[dict exists $state clock] ? [dict get $state clock] : ([dict exists $arc clock] ? [dict get $arc clock] : "")}]
    foreach {pin level} $hold {
        if {$level ni {0 1}} {
            error "side state '$stateName' holds $pin at '$level', not 0 or 1"
        }
        if {$pin eq $data || $pin eq $clock || $pin eq [dict get $arc related]} {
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
        clear {
            if {$data ne ""} {
                error "side state '$stateName' has the data pin $data, which a clear deck does not drive"
            }
            if {$clock eq ""} {
                error "side state '$stateName' has no clock pin"
            }
            return [dict create hold $hold data $data clock $clock]
        }
    }
    return [dict create hold $hold data $data]
}

# TABLE KINDS
# A clear arc only pulls its output low, so it has no rise tables.
proc ::twindle::char::cells::table_kinds {arc} {
    if {[dict exists $arc timing_type] && [dict get $arc timing_type] eq "clear"} {
        return {cell_fall fall_transition}
    }
    return {cell_rise cell_fall rise_transition fall_transition}
}
