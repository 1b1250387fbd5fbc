apply {{here} {
    lappend ::auto_path [file join [file dirname $here] tcl]
    package require twindle

    foreach file {grid method cells netlists corner plan decks constraint rows stamp results schedule liberty_writer accuracy_gates split trend users spef_net} {
        uplevel #0 [list source [file join $here $file.tcl]]
    }
}} [file dirname [file normalize [info script]]]
