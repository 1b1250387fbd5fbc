namespace eval ::twindle::spef {
    variable files {}  ;# path -> units, delimiters, name map, ports, net offsets, lines
    variable parsed {} ;# path and net -> parsed net

    variable time_units {PS 1e-3 NS 1.0 US 1e3}
    variable cap_units {FF 1e-3 PF 1.0 NF 1e3 UF 1e6}
    variable res_units {OHM 1e-3 KOHM 1.0 MOHM 1e3}
}

# READ
# The file is indexed once. A net is parsed when it is first asked for. Values are kept
# in ns, pF and kohm.
proc ::twindle::spef::read {path} {
    variable files
    variable parsed
    set path [file normalize $path]
    set lines [split [::twindle::read_text $path "SPEF file"] \n]

    set header [dict create divider / delimiter : map {} ports {} nets {} lines $lines]
    set units {}
    set section header
    set open ""
    set number 0
    foreach line $lines {
        incr number
        set line [Strip $line $path $number]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]

        # NET BOUNDS
        if {$keyword in {*D_NET *R_NET}} {
            if {$keyword eq "*R_NET"} {
                error "$path:$number: reduced nets (*R_NET) are not read"
            }
            if {$open ne ""} {
                error "$path:$number: *D_NET before the *END of the net opened at line [lindex $open 1]"
            }
            if {[llength $words] < 3} {
                error "$path:$number: garbled *D_NET line '$line'"
            }
            set name [Name $header [lindex $words 1] $path $number]
            if {[dict exists $header nets $name]} {
                error "$path:$number: second *D_NET of net $name"
            }
            dict set header nets $name $number
            set open [list $name $number]
            set section net
            continue
        }
        if {$keyword eq "*END"} {
            if {$open eq ""} {
                error "$path:$number: *END outside a net"
            }
            set open ""
            continue
        }
        if {$section eq "net"} {
            continue
        }

        # HEADER
        switch -- $keyword {
            *NAME_MAP - *PORTS - *POWER_NETS - *GROUND_NETS - *DEFINE - *PDEFINE {
                set section $keyword
                continue
            }
            *DIVIDER - *DELIMITER {
                dict set header [string tolower [string range $keyword 1 end]] [lindex $words 1]
                continue
            }
            *T_UNIT - *C_UNIT - *R_UNIT - *L_UNIT {
                dict set units $keyword [Unit $keyword $words $path $number]
                continue
            }
        }
        switch -- $section {
            *NAME_MAP {
                if {[llength $words] != 2 || ![regexp {^\*[0-9]+$} $keyword]} {
                    error "$path:$number: garbled name map line '$line'"
                }
                dict set header map $keyword [lindex $words 1]
            }
            *PORTS {
                if {[llength $words] < 2 || [lindex $words 1] ni {I O B}} {
                    error "$path:$number: garbled port line '$line'"
                }
                dict set header ports [Name $header $keyword $path $number] [lindex $words 1]
            }
        }
    }
    if {$open ne ""} {
        error "$path:$number: the file ends inside net [lindex $open 0] opened at line [lindex $open 1]"
    }
    foreach keyword {*T_UNIT *C_UNIT *R_UNIT} {
        if {![dict exists $units $keyword]} {
            error "$path: no $keyword in the header"
        }
    }
    dict set header time [dict get $units *T_UNIT]
    dict set header cap [dict get $units *C_UNIT]
    dict set header res [dict get $units *R_UNIT]

    dict set files $path $header
    foreach key [dict keys $parsed] {
        if {[lindex $key 0] eq $path} {
            dict unset parsed $key
        }
    }
    return $path
}

# COMMENTS
proc ::twindle::spef::Strip {line path number} {
    if {[string first /* $line] >= 0} {
        error "$path:$number: block comments are not read"
    }
    set cut [string first // $line]
    if {$cut >= 0} {
        set line [string range $line 0 [expr {$cut - 1}]]
    }
    return [string trim $line]
}

# UNITS
proc ::twindle::spef::Unit {keyword words path number} {
    variable time_units
    variable cap_units
    variable res_units
    set table [dict get [list *T_UNIT $time_units *C_UNIT $cap_units *R_UNIT $res_units *L_UNIT {HENRY 1.0 MH 1e-3 UH 1e-6}] $keyword]
    lassign [lrange $words 1 end] scale unit
    set unit [string toupper $unit]
    if {[llength $words] != 3 || ![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $scale] || $scale == 0} {
        error "$path:$number: garbled $keyword line '[join $words]'"
    }
    if {![dict exists $table $unit]} {
        error "$path:$number: unknown $keyword unit '[lindex $words 2]', expected one of [join [dict keys $table] {, }]"
    }
    return [expr {$scale * [dict get $table $unit]}]
}

# NAMES
# A name map index is replaced by its name, also in front of a pin or node suffix.
proc ::twindle::spef::Name {header word path number} {
    if {![regexp {^(\*[0-9]+)(.*)$} $word -> index rest]} {
        return $word
    }
    if {![dict exists $header map $index]} {
        error "$path:$number: unknown name map index $index"
    }
    return [dict get $header map $index]$rest
}

# NETS
proc ::twindle::spef::nets {handle} {
    return [dict keys [dict get [File $handle] nets]]
}

proc ::twindle::spef::has_net {handle name} {
    return [dict exists [File $handle] nets $name]
}

proc ::twindle::spef::File {handle} {
    variable files
    set path [file normalize $handle]
    if {![dict exists $files $path]} {
        error "$handle: SPEF file not read"
    }
    return [dict get $files $path]
}

proc ::twindle::spef::units {handle} {
    set header [File $handle]
    return [dict create time [dict get $header time] cap [dict get $header cap] res [dict get $header res] \
        divider [dict get $header divider] delimiter [dict get $header delimiter]]
}

# PARSED NET
# Returns name, line, total, driver, pins (node -> direction, kind and cell), loads,
# caps (node -> pF, coupling taken to ground) and resistors ({a b kohm} each).
proc ::twindle::spef::net {handle name} {
    variable parsed
    set path [file normalize $handle]
    set header [File $path]
    if {![dict exists $header nets $name]} {
        error "$path: no *D_NET of net $name"
    }
    if {[dict exists $parsed [list $path $name]]} {
        return [dict get $parsed [list $path $name]]
    }

    set first [dict get $header nets $name]
    set lines [dict get $header lines]
    set capScale [dict get $header cap]
    set resScale [dict get $header res]
    set delimiter [dict get $header delimiter]
    set number [expr {$first - 1}]
    set words [regexp -all -inline {\S+} [Strip [lindex $lines $number] $path $first]]
    set total [Number [lindex $words 2] $path $first "total capacitance"]
    set net [dict create name $name line $first total [expr {$total * $capScale}] driver "" \
        pins {} loads {} caps {} resistors {}]

    set section ""
    set caps {}
    set couplings {}
    set resistors {}
    while 1 {
        set line [Strip [lindex $lines $number] $path [incr number]]
        if {$line eq "" || $number == $first} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {$keyword eq "*END"} {
            break
        }
        if {$keyword in {*CONN *CAP *RES *INDUC}} {
            if {$keyword eq "*INDUC"} {
                error "$path:$number: net $name: inductances are not read"
            }
            set section $keyword
            continue
        }

        switch -- $section {
            *CONN {
                if {$keyword ni {*P *I} || [llength $words] < 3 || [lindex $words 2] ni {I O B}} {
                    error "$path:$number: net $name: garbled connection '$line'"
                }
                set node [Name $header [lindex $words 1] $path $number]
                set cell ""
                set found [lsearch -exact $words *D]
                if {$found > 0} {
                    set cell [lindex $words [expr {$found + 1}]]
                }
                dict set net pins $node [dict create kind [string index $keyword 1] \
                    direction [lindex $words 2] cell $cell line $number]
            }
            *CAP {
                if {[llength $words] == 3} {
                    lappend caps [list [Name $header [lindex $words 1] $path $number] \
                        [Number [lindex $words 2] $path $number capacitance] $number]
                } elseif {[llength $words] == 4} {
                    lappend couplings [list [Name $header [lindex $words 1] $path $number] \
                        [Name $header [lindex $words 2] $path $number] \
                        [Number [lindex $words 3] $path $number capacitance] $number]
                } else {
                    error "$path:$number: net $name: garbled capacitance '$line'"
                }
            }
            *RES {
                if {[llength $words] != 4} {
                    error "$path:$number: net $name: garbled resistance '$line'"
                }
                lappend resistors [list [Name $header [lindex $words 1] $path $number] \
                    [Name $header [lindex $words 2] $path $number] \
                    [Number [lindex $words 3] $path $number resistance] $number]
            }
            default {
                error "$path:$number: net $name: line outside *CONN, *CAP or *RES '$line'"
            }
        }
    }

    # DRIVER AND LOADS
    # An instance output or an input port drives the net. A bidirectional pin is
    # taken as a load.
    set drivers {}
    dict for {node pin} [dict get $net pins] {
        set direction [dict get $pin direction]
        if {([dict get $pin kind] eq "I" && $direction eq "O") || ([dict get $pin kind] eq "P" && $direction eq "I")} {
            lappend drivers $node
        } else {
            dict lappend net loads $node
        }
    }
    if {[llength $drivers] != 1} {
        error "$path:$first: net $name has [llength $drivers] drivers in *CONN, one is needed"
    }
    set driver [lindex $drivers 0]
    dict set net driver $driver

    # NODES OF THIS NET
    set prefix $name$delimiter
    set owned [list apply {{pins prefix node} {
        expr {[dict exists $pins $node] || [string first $prefix $node] == 0}
    }} [dict get $net pins] $prefix]

    set nodeCaps {}
    foreach node [dict keys [dict get $net pins]] {
        dict set nodeCaps $node 0.0
    }
    foreach entry $caps {
        lassign $entry node value line
        if {![{*}$owned $node]} {
            error "$path:$line: net $name: capacitance on node $node, which is not in the net"
        }
        dict set nodeCaps $node [expr {([dict exists $nodeCaps $node] ? [dict get $nodeCaps $node] : 0.0) + $value * $capScale}]
    }
    foreach entry $couplings {
        lassign $entry a b value line
        set mine [lmap node [list $a $b] {expr {[{*}$owned $node] ? $node : [continue]}}]
        if {$mine eq ""} {
            error "$path:$line: net $name: coupling capacitance between $a and $b, neither of which is in the net"
        }
        foreach node $mine {
            dict set nodeCaps $node [expr {([dict exists $nodeCaps $node] ? [dict get $nodeCaps $node] : 0.0) + $value * $capScale}]
        }
    }

    # TREE
    set parent {}
    foreach node [dict keys $nodeCaps] {
        dict set parent $node $node
    }
    set kept {}
    foreach entry $resistors {
        lassign $entry a b value line
        foreach node [list $a $b] {
            if {![{*}$owned $node]} {
                error "$path:$line: net $name: resistor to node $node, which is not in the net"
            }
            if {![dict exists $parent $node]} {
                dict set parent $node $node
                dict set nodeCaps $node 0.0
            }
        }
        set rootA [Root parent $a]
        set rootB [Root parent $b]
        if {$rootA eq $rootB} {
            error "$path:$line: net $name: resistor from $a to $b closes a loop"
        }
        dict set parent $rootA $rootB
        lappend kept [list $a $b [expr {$value * $resScale}]]
    }

    # A net with no resistor is one node, and every capacitance sits at the driver.
    if {$kept eq ""} {
        set sum 0.0
        dict for {node value} $nodeCaps {
            set sum [expr {$sum + $value}]
        }
        set nodeCaps [dict create $driver $sum]
    } else {
        set root [Root parent $driver]
        foreach node [dict keys $nodeCaps] {
            if {[Root parent $node] ne $root} {
                error "$path:$first: net $name: node $node is not connected to the driver $driver"
            }
        }
    }
    dict set net caps $nodeCaps
    dict set net resistors $kept
    dict set parsed [list $path $name] $net
    return $net
}

proc ::twindle::spef::Root {parentVar node} {
    upvar 1 $parentVar parent
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

proc ::twindle::spef::Number {text path number what} {
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$path:$number: garbled $what '$text'"
    }
    return [expr {double([regsub {^0+(?=[0-9])} $text {}])}]
}
