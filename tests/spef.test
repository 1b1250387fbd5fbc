package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require twindle

set cases [file join $root tests cases spef]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twindle-spef-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS
proc near {value expected {relative 1e-6}} {
    expr {abs($value - $expected) <= $relative * abs($expected) + 1e-12}
}

proc case_text {name} {
    ::twindle::read_text [file join $::cases $name] "case"
}

proc variant {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Error of reading a variant of a case, with the scratch folder cut from the message.
proc read_error {name text {net ""}} {
    set path [variant $name $text]
    set code [catch {
        ::twindle::spef::read $path
        if {$net ne ""} {
            ::twindle::spef::net $path $net
        }
    } message]
    list $code [string map [list $::scratch/ ""] $message]
}

# Two-segment and three-load trees written out, for the hand calculations.
set handHeader "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"hand\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER \[ \]\n*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 KOHM\n\n"
set twoSegments [variant two_segments.spef "$handHeader*D_NET n 0.04\n*CONN\n*I u0:Y O\n*I u1:A I\n*CAP\n1 n:1 0.01\n2 u1:A 0.03\n*RES\n1 u0:Y n:1 1\n2 n:1 u1:A 2\n*END\n"]
set threeLoads [variant three_loads.spef "$handHeader*D_NET n 0.06\n*CONN\n*I u0:Y O\n*I u1:A I\n*I u2:A I\n*I u3:A I\n*CAP\n1 n:1 0.01\n2 u1:A 0.02\n3 u2:A 0.005\n4 u3:A 0.025\n*RES\n1 u0:Y n:1 0.5\n2 n:1 u1:A 3\n3 n:1 u2:A 1\n4 u0:Y u3:A 4\n*END\n"]

# READER
test spef-read-1.1 {the pi case reads in pF and kohm with its driver, load and elements} -body {
    set path [::twindle::spef::read [file join $cases pi.inv_1.spef]]
    set net [::twindle::spef::net $path rc]
    list [::twindle::spef::nets $path] [dict get $net driver] [dict get $net loads] [dict get $net caps] \
        [dict get $net resistors] [dict get $net total] [dict get $net pins load1:A cell]
} -result {rc driver:Y load1:A {driver:Y 0.005 load1:A 0.05} {{driver:Y load1:A 2.0}} 0.055 sky130_fd_sc_hd__inv_1}

test spef-read-1.2 {fF and ohm are converted to pF and kohm} -body {
    set path [::twindle::spef::read [file join $cases line.inv_1.spef]]
    set net [::twindle::spef::net $path rc]
    set sum 0.0
    dict for {node value} [dict get $net caps] {
        set sum [expr {$sum + $value}]
    }
    list [near [dict get $net caps driver:Y] 0.004309375 1e-5] [near [lindex [dict get $net resistors] 0 2] 0.044645] \
        [llength [dict get $net resistors]] [near $sum 0.172375 1e-5] [near [dict get $net total] 0.172375 1e-5]
} -result {1 1 20 1 1}

test spef-read-1.3 {a coupling capacitance goes to ground at its node in each net} -body {
    set path [::twindle::spef::read [file join $cases path.spef]]
    set launch [::twindle::spef::net $path launch_q]
    set inner [::twindle::spef::net $path n1]
    set clock [::twindle::spef::net $path clk]
    list [lsort [::twindle::spef::nets $path]] [near [dict get $launch caps launch_q:2] 0.0192375] \
        [near [dict get $inner caps n1:1] 0.0192375] [dict get $clock driver] [dict get $clock pins clk kind] \
        [lsort [dict get $clock loads]]
} -result {{clk launch_q n1} 1 1 clk P {capture:CLK launch:CLK}}

test spef-read-1.4 {a net is parsed when it is asked for, so a garbled net fails only then} -body {
    set text [string map {"7 *1:2 *2:1 2.0" "7 *1:2 *2:1 2.0x"} [case_text path.spef]]
    set path [variant lazy.spef $text]
    ::twindle::spef::read $path
    list [dict get [::twindle::spef::net $path n1] driver] \
        [catch {::twindle::spef::net $path launch_q} message] [string map [list $scratch/ ""] $message]
} -result {u1:Y 1 {lazy.spef:41: garbled capacitance '2.0x'}}

test spef-read-1.5 {a file that ends inside a net fails on its line} -body {
    read_error truncated.spef [string range [case_text pi.inv_1.spef] 0 end-6]
} -result {1 {truncated.spef:34: the file ends inside net rc opened at line 26}}

test spef-read-1.6 {an unknown name map index fails} -body {
    read_error unknown_index.spef [string map {"*I *3:A I" "*I *9:A I"} [case_text pi.inv_1.spef]] rc
} -result {1 {unknown_index.spef:29: unknown name map index *9}}

test spef-read-1.7 {a resistor to a node outside the net fails} -body {
    read_error stray.spef [string map {"1 *2:Y *3:A 2" "1 *2:Y other:1 2"} [case_text pi.inv_1.spef]] rc
} -result {1 {stray.spef:34: net rc: resistor to node other:1, which is not in the net}}

test spef-read-1.8 {a loop of resistors fails on the resistor that closes it} -body {
    read_error loop.spef [string map {"1 *2:Y *3:A 2\n" "1 *2:Y *3:A 2\n2 *3:A *1:1 1\n3 *1:1 *2:Y 1\n"} \
        [case_text pi.inv_1.spef]] rc
} -result {1 {loop.spef:36: net rc: resistor from rc:1 to driver:Y closes a loop}}

test spef-read-1.9 {a node that no resistor joins to the driver fails} -body {
    read_error island.spef [string map {"2 *3:A 0.05\n" "2 *3:A 0.05\n3 *1:4 0.01\n"} [case_text pi.inv_1.spef]] rc
} -result {1 {island.spef:26: net rc: node rc:4 is not connected to the driver driver:Y}}

test spef-read-1.10 {a load pin that no resistor reaches fails} -body {
    read_error cut.spef [string map {"1 *2:Y *3:A 2" "1 *2:Y *1:1 2"} [case_text pi.inv_1.spef]] rc
} -result {1 {cut.spef:26: net rc: node load1:A is not connected to the driver driver:Y}}

test spef-read-1.11 {units that the reader does not know fail, and each unit must be given} -body {
    list [read_error unit.spef [string map {"*C_UNIT 1 PF" "*C_UNIT 1 XF"} [case_text pi.inv_1.spef]]] \
        [read_error scale.spef [string map {"*R_UNIT 1 KOHM" "*R_UNIT 0 KOHM"} [case_text pi.inv_1.spef]]] \
        [read_error no_unit.spef [string map {"*T_UNIT 1 NS\n" ""} [case_text pi.inv_1.spef]]]
} -result {{1 {unit.spef:13: unknown *C_UNIT unit 'XF', expected one of FF, PF, NF, UF}} {1 {scale.spef:14: garbled *R_UNIT line '*R_UNIT 0 KOHM'}} {1 {no_unit.spef: no *T_UNIT in the header}}}

test spef-read-1.12 {a missing file, a garbled value and a net of two drivers or none fail} -body {
    list [catch {::twindle::spef::read [file join $scratch missing.spef]} message] [string map [list $scratch/ ""] $message] \
        [read_error value.spef [string map {"2 *3:A 0.05" "2 *3:A 5e-2e"} [case_text pi.inv_1.spef]] rc] \
        [read_error two.spef [string map {"*I *3:A I" "*I *3:A O"} [case_text pi.inv_1.spef]] rc] \
        [read_error none.spef [string map {"*I *2:Y O" "*I *2:Y I"} [case_text pi.inv_1.spef]] rc]
} -result {1 {missing.spef: cannot read the SPEF file} {1 {value.spef:32: garbled capacitance '5e-2e'}} {1 {two.spef:26: net rc has 2 drivers in *CONN, one is needed}} {1 {none.spef:26: net rc has 0 drivers in *CONN, one is needed}}}

test spef-read-1.13 {block comments, reduced nets and a second net of one name fail} -body {
    set pi [case_text pi.inv_1.spef]
    list [read_error block.spef [string map {"*PORTS" "/* ports */\n*PORTS"} $pi]] \
        [read_error reduced.spef [string map {"*D_NET" "*R_NET"} $pi]] \
        [read_error twice.spef "$pi\n[string range $pi [string first *D_NET $pi] end]"]
} -result {{1 {block.spef:22: block comments are not read}} {1 {reduced.spef:26: reduced nets (*R_NET) are not read}} {1 {twice.spef:37: second *D_NET of net rc}}}

test spef-read-1.14 {a net without resistors is one node at the driver} -body {
    set path [variant lumped.spef "$handHeader*D_NET n 0.03\n*CONN\n*I u0:Y O\n*I u1:A I\n*CAP\n1 n:1 0.01\n2 u1:A 0.02\n*END\n"]
    ::twindle::spef::read $path
    set tree [::twindle::rc::tree [::twindle::spef::net $path n] {u1:A 0.002}]
    list [dict get $tree caps] [::twindle::rc::moments $tree] [::twindle::rc::elmore $tree]
} -result {{u0:Y 0.032} {0.032 0.0 0.0} {u0:Y 0.0 u1:A 0.0}}

# MOMENTS AND PI MODEL
test rc-1.1 {the pi case's moments and pi model, by hand} -body {
    # With 2 fF of pin at the far end, C2 = 0.052 pF and R = 2 kohm:
    # y1 = 0.005 + 0.052 = 0.057, y2 = -R C2^2 = -0.005408, y3 = R^2 C2^3 = 0.000562432.
    set path [::twindle::spef::read [file join $cases pi.inv_1.spef]]
    set moments [::twindle::rc::moments [::twindle::rc::tree [::twindle::spef::net $path rc] {load1:A 0.002}]]
    set pi [::twindle::rc::pi $moments]
    list [near [lindex $moments 0] 0.057] [near [lindex $moments 1] -0.005408] [near [lindex $moments 2] 0.000562432] \
        [near [dict get $pi c1] 0.005] [near [dict get $pi r] 2.0] [near [dict get $pi c2] 0.052]
} -result {1 1 1 1 1 1}

test rc-1.2 {two segments in series, by hand} -body {
    # R1 = 1, R2 = 2 kohm, Ca = 0.01, Cb = 0.03 pF. Through R2: y2 = -0.0018, y3 = 1.08e-4.
    # Through R1: y2 = -0.0018 - 0.04^2 = -0.0034, y3 = 1.08e-4 + 2 * 0.04 * 0.0018 + 0.04^3 = 3.16e-4.
    # Elmore: a = 1 * 0.04 = 0.04 ns, b = 0.04 + 2 * 0.03 = 0.1 ns.
    ::twindle::spef::read $twoSegments
    set tree [::twindle::rc::tree [::twindle::spef::net $twoSegments n]]
    set moments [::twindle::rc::moments $tree]
    set delays [::twindle::rc::elmore $tree]
    list [near [lindex $moments 0] 0.04] [near [lindex $moments 1] -0.0034] [near [lindex $moments 2] 3.16e-4] \
        [near [dict get $delays n:1] 0.04] [near [dict get $delays u1:A] 0.1]
} -result {1 1 1 1 1}

test rc-1.3 {Elmore delay to three loads at unequal distances, by hand} -body {
    # u1: 0.5 * (0.01 + 0.02 + 0.005) + 3 * 0.02 = 0.0775, u2: 0.0175 + 1 * 0.005 = 0.0225, u3: 4 * 0.025 = 0.1.
    ::twindle::spef::read $threeLoads
    set delays [::twindle::rc::elmore [::twindle::rc::tree [::twindle::spef::net $threeLoads n]]]
    list [near [dict get $delays u1:A] 0.0775] [near [dict get $delays u2:A] 0.0225] [near [dict get $delays u3:A] 0.1]
} -result {1 1 1}

test rc-1.4 {Elmore delay at the end of the 1 mm line is R (C / 2 + Cpin), by hand} -body {
    # 0.8929 kohm * (0.172375 / 2 + 0.0022) pF = 0.078921 ns for the 20 pi segments.
    set path [::twindle::spef::read [file join $cases line.inv_1.spef]]
    set delays [::twindle::rc::elmore [::twindle::rc::tree [::twindle::spef::net $path rc] {load1:A 0.0022}]]
    near [dict get $delays load1:A] [expr {0.8929 * (0.172375 / 2 + 0.0022)}] 1e-5
} -result 1

test rc-1.5 {an extra capacitance on a node that the tree lacks fails} -body {
    set path [::twindle::spef::read [file join $cases pi.inv_1.spef]]
    list [catch {::twindle::rc::tree [::twindle::spef::net $path rc] {load9:A 0.002}} message] $message
} -result {1 {net rc: no node load9:A}}

# EFFECTIVE CAPACITANCE
test ceff-1.1 {the charge match of a ramp into a pi model, by hand} -body {
    # C1 = 0.005, R = 2, C2 = 0.05, ramp 0.2 ns matched at 50 %: t = 0.1 ns = R C2, so
    # Ceff = C1 + C2 (1 - (1 - e^-1)) = 0.005 + 0.05 e^-1 = 0.0233939721.
    set pi {c1 0.005 r 2.0 c2 0.05}
    list [near [::twindle::rc::match $pi 0.2 0.5] 0.0233939721] [near [::twindle::rc::match $pi 0.0 0.5] 0.005] \
        [near [::twindle::rc::match {c1 0.005 r 0.0 c2 0.05} 0.2 0.5] 0.055] \
        [expr {[::twindle::rc::match $pi 0.2 0.8] > [::twindle::rc::match $pi 0.2 0.5]}]
} -result {1 1 1 1}

test ceff-1.2 {the iteration stops with the net's name one iteration short of convergence} -body {
    set slew [list apply {{load} {expr {0.02 + 5.0 * $load}}}]
    set pi {c1 0.005 r 2.0 c2 0.05}
    lassign [::twindle::rc::effective $pi $slew 0.6 0.5 rc] ceff count
    set saved $::twindle::rc::iterations
    set ::twindle::rc::iterations $count
    set atLimit [::twindle::rc::effective $pi $slew 0.6 0.5 rc]
    set ::twindle::rc::iterations [expr {$count - 1}]
    set code [catch {::twindle::rc::effective $pi $slew 0.6 0.5 rc} message]
    set ::twindle::rc::iterations $saved
    # the fixed point, by hand: the ramp of the slew at Ceff gives Ceff back
    set ramp [expr {(0.02 + 5.0 * $ceff) / 0.6}]
    set x [expr {0.5 * $ramp / 0.1}]
    list [expr {$count > 2}] [near [lindex $atLimit 0] $ceff] $code [string match "net rc: effective capacitance does not converge within * iterations" $message] \
        [near $ceff [expr {0.005 + 0.05 * (1 - (1 - exp(-$x)) / $x)}] 1e-4]
} -result {1 1 1 1 1}

# THEVENIN DRIVER
test thevenin-1.1 {the responses of a ramp behind a resistance, by hand} -body {
    # One pole, tau = 0.1 ns: a step gives 1 - e^-1 at 0.1 ns, a 0.2 ns ramp (0.1 - 0.1 (1 - e^-1)) / 0.2.
    # rd = c1 = r = c2 = 1: H(s) = (1 + s) / (s^2 + 3 s + 1), poles (3 -+ sqrt 5) / 2, and the step
    # response at 1 ns is 1 - 0.7236068 e^-0.3819660 - 0.2763932 e^-2.6180340 = 0.4859633.
    set lumped [::twindle::rc::Lumped 1.0 0.1]
    set pi [::twindle::rc::response 1.0 {c1 1.0 r 1.0 c2 1.0}]
    list [near [::twindle::rc::level $lumped 0.0 0.1] [expr {1 - exp(-1)}]] \
        [near [::twindle::rc::level $lumped 0.2 0.1] [expr {(0.1 - 0.1 * (1 - exp(-1))) / 0.2}]] \
        [near [lindex [dict get $pi poles] 0] [expr {(3 - sqrt(5)) / 2}]] [near [lindex [dict get $pi residues] 0] -0.7236068 1e-6] \
        [near [::twindle::rc::level $pi 0.0 1.0] 0.4859633 1e-6] \
        [near [::twindle::rc::crossing $lumped 0.0 0.5] [expr {0.1 * log(2)}] 1e-7] \
        [near [::twindle::rc::slew $lumped 0.0 0.2 0.8] [expr {0.1 * log(4)}] 1e-7]
} -result {1 1 1 1 1 1 1}

test thevenin-1.2 {the fitted driver gives the table's transition at both loads} -body {
    lassign [::twindle::rc::fit 0.03 0.2 0.06 0.35 0.2 0.8] rd dt fit
    list [near [::twindle::rc::slew [::twindle::rc::Lumped $rd 0.03] $dt 0.2 0.8] 0.2 1e-5] \
        [near [::twindle::rc::slew [::twindle::rc::Lumped $rd 0.06] $dt 0.2 0.8] 0.35 1e-5] [expr {$rd > 0 && $dt > 0}] $fit
} -result {1 1 1 ramp}

test thevenin-1.3 {a transition that more than doubles with the load is met by a step at the heavier load} -body {
    # A step behind rd gives a transition in proportion to the load, so at half the load
    # it gives 0.175 ns for 0.35 ns. Just above, a ramp is fitted, and just below, the step.
    lassign [::twindle::rc::fit 0.03 0.1751 0.06 0.35 0.2 0.8] rd dt above
    lassign [::twindle::rc::fit 0.03 0.1749 0.06 0.35 0.2 0.8] rd dt below
    list $above $below [near $rd [expr {0.35 / (log(4) * 0.06)}]] $dt \
        [near [::twindle::rc::slew [::twindle::rc::Lumped $rd 0.06] $dt 0.2 0.8] 0.35 1e-6]
} -result {ramp step 1 0.0 1}

test thevenin-1.4 {the equivalent load stops at its limit and a step that is already slower needs no ramp} -body {
    # A 1 kohm driver into 0.1 pF crosses 50 % at 0.0693 ns, so 0.08 ns lies past the limit.
    set measure [list ::twindle::rc::crossing_of 0.5]
    list [near [::twindle::rc::equivalent 1.0 0.0 0.05 0.1 $measure] [expr {0.05 / log(2)}] 1e-6] \
        [::twindle::rc::equivalent 1.0 0.0 0.08 0.1 $measure] \
        [::twindle::rc::RampFor [::twindle::rc::Lumped 1.0 0.1] 0.1 0.2 0.8]
} -result {1 0.1 0.0}

test thevenin-1.5 {the solver stops one step short of convergence, refuses a bracket without a root, and drive names the net} -body {
    set cubic [list apply {{x} {expr {$x * $x * $x - 0.3}}}]
    set saved $::twindle::rc::steps
    set needed 0
    for {set count 1} {$count <= $saved} {incr count} {
        set ::twindle::rc::steps $count
        if {![catch {::twindle::rc::Solve $cubic 0.0 1.0} found]} {
            set needed $count
            break
        }
    }
    set ::twindle::rc::steps [expr {$needed - 1}]
    set short [catch {::twindle::rc::Solve $cubic 0.0 1.0} message]
    set ::twindle::rc::steps $saved
    set results [list [expr {$needed > 3}] [near $found [expr {pow(0.3, 1.0 / 3)}] 1e-8] $short \
        [string match "no convergence between * within [expr {$needed - 1}] steps" $message] \
        [catch {::twindle::rc::Solve $cubic 0.7 1.0} message] $message]

    ::twindle::forget
    ::twindle::read_liberty [file join $cases driver.lib]
    set path [::twindle::spef::read [file join $cases pi.inv_1.spef]]
    set ::twindle::rc::steps 2
    set code [catch {::twindle::drive sky130_fd_sc_hd__inv_1 A Y -edge rise -transition 0.3 -spef $path -net rc} message]
    set ::twindle::rc::steps $saved
    lappend results $code [string match "net rc: no convergence between * within 2 steps" $message]
} -result {1 1 1 1 1 {no root between 0.7 and 1.0} 1 1}

test thevenin-1.7 {the wire of an input port, by hand} -body {
    # Behind a step a pole of 0.1 ns puts 50 % at 0.1 ln 2 and the 20 to 80 % time at
    # 0.1 ln 4. Behind a ramp ten times slower than the pole the lag tends to the pole.
    set step [::twindle::rc::port_wire 0.0 0.1 0.5 0.2 0.8]
    set slow [::twindle::rc::port_wire 6.0 0.1 0.5 0.2 0.8]
    list [near [dict get $step delay] [expr {0.1 * log(2)}] 1e-7] [near [dict get $step transition] [expr {0.1 * log(4)}] 1e-7] \
        [near [dict get $slow delay] 0.1 1e-6] [near [dict get $slow transition] 6.0 1e-3] \
        [::twindle::rc::port_wire 0.2 0.0 0.5 0.2 0.8]
} -result {1 1 1 1 {delay 0.0 transition 0.2}}

# DRIVE ON A TABLE WHOSE CORNERS ALL DIFFER
# driver.lib indexes 0.01, 0.1, 0.5 ns by 0.005, 0.02, 0.06, 0.1 pF. The expected values
# come from a second computation of the same method, which steps the circuit's state
# equations in time in place of the closed-form responses (numpy, 3000 steps a waveform,
# the load pin as one more state behind its Elmore delay), and agree with it within 1e-5.
proc drive_case {name transition {method thevenin}} {
    ::twindle::forget
    ::twindle::read_liberty [file join $::cases driver.lib]
    set path [::twindle::spef::read [file join $::cases $name.inv_1.spef]]
    set saved $::twindle::effective_method
    set ::twindle::effective_method $method
    set result [lindex [::twindle::drive sky130_fd_sc_hd__inv_1 A Y -edge rise -transition $transition -spef $path -net rc] 0]
    set ::twindle::effective_method $saved
    return $result
}

test ceff-1.3 {the pi case off the grid in both axes: 0.3 ns and a Ceff inside 0.02 to 0.06 pF} -body {
    set result [drive_case pi 0.3]
    list [dict get $result to_edge] [near [dict get $result ceff] 0.039777 1e-4] \
        [near [dict get $result delay] 0.254760 1e-4] [near [dict get $result transition] 0.322250 1e-4] \
        [near [dict get $result pins load1:A wire] 0.097880 1e-4] [near [dict get $result pins load1:A transition] 0.376062 1e-4] \
        [near [dict get $result pins load1:A elmore] 0.104400 1e-4] [near [dict get $result driver rd] 4.49802 1e-4] [near [dict get $result driver transition_rd] 2.14212 1e-4]
} -result {fall 1 1 1 1 1 1 1 1}

test ceff-1.4 {the long line in the last interval of both axes: 0.7 ns and a Ceff beyond 0.1 pF} -body {
    # At the total of 0.174575 pF the delay would be 0.916315 ns, 2.6 % above.
    set result [drive_case line 0.7]
    list [near [dict get $result ceff] 0.168237 1e-4] [near [dict get $result delay] 0.892676 1e-4] \
        [near [dict get $result transition] 1.124435 1e-4] [near [dict get $result pins load1:A wire] 0.078337 1e-4] \
        [near [dict get $result pins load1:A transition] 1.133272 1e-4] [near [dict get $result total] 0.174575 1e-4]
} -result {1 1 1 1 1 1}

test ceff-1.5 {the long line at 0.3 ns draws less than its total capacitance} -body {
    # At the total the delay would be 0.675870 ns, 3.3 % above.
    set result [drive_case line 0.3]
    list [near [dict get $result ceff] 0.167685 1e-4] [near [dict get $result delay] 0.654305 1e-4] \
        [expr {[dict get $result ceff] < [dict get $result total]}]
} -result {1 1 1}

test thevenin-2.1 {ngspice puts the two drivers' crossings and transition where the calculator does} -body {
    # Second simulation of the pi case at 0.3 ns: the first driver into the pi model and into
    # Ceff must cross 50 % together, and the second driver's pi waveform must have the
    # transition that drive reports.
    set result [drive_case pi 0.3]
    set driver [dict get $result driver]
    set pi [dict get $result pi]
    set map [list @RD@ [expr {[dict get $driver rd] * 1e3}] @DT@ [expr {[dict get $driver ramp] * 1e-9}] \
        @RD2@ [expr {[dict get $driver transition_rd] * 1e3}] @DT2@ [expr {[dict get $driver transition_ramp] * 1e-9}] \
        @C1@ [expr {[dict get $pi c1] * 1e-12}] @R@ [expr {[dict get $pi r] * 1e3}] @C2@ [expr {[dict get $pi c2] * 1e-12}] \
        @CEFF@ [expr {[dict get $result ceff] * 1e-12}]]
    set deck [variant thevenin.sp [string map $map {* thevenin drivers into the pi model and into the effective capacitance
vs1 s1 0 pwl(0 0 0.1n 0 {0.1n+@DT@} 1)
rd1 s1 a @RD@
c11 a 0 @C1@
r1 a b @R@
c21 b 0 @C2@
rd2 s1 l @RD@
cl l 0 @CEFF@
vs3 s3 0 pwl(0 0 0.1n 0 {0.1n+@DT2@} 1)
rd3 s3 t @RD2@
c13 t 0 @C1@
r3 t u @R@
c23 u 0 @C2@
.tran 0.2p 6n
.meas tran pi50 when v(a)=0.5 rise=1
.meas tran lumped50 when v(l)=0.5 rise=1
.meas tran low when v(t)=0.2 rise=1
.meas tran high when v(t)=0.8 rise=1
.end
}]]
    set output [exec ngspice -b $deck 2>@1]
    foreach name {pi50 lumped50 low high} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $output -> $name]} {
            error "ngspice gave no $name"
        }
    }
    list [near [expr {$lumped50 - 0.1e-9}] [expr {$pi50 - 0.1e-9}] 2e-3] \
        [near [expr {($high - $low) * 1e9}] [dict get $result transition] 2e-3]
} -result {1 1}

test thevenin-1.6 {a transition that does not grow with the load or a flat delay takes the total capacitance} -body {
    set text [case_text driver.lib]
    set path [::twindle::spef::read [file join $cases pi.inv_1.spef]]
    set results {}
    foreach {name old new} {
        falling {"0.0535, 0.1329, 0.3451, 0.5580"} {"0.5580, 0.3451, 0.1329, 0.0535"}
        flat {"0.0784, 0.1198, 0.2314, 0.3446"} {"0.1198, 0.1198, 0.1198, 0.1198"}
    } {
        set table [string map [list $old $new] $text]
        if {$table eq $text} {
            error "driver.lib has no row $old"
        }
        ::twindle::forget
        ::twindle::read_liberty [variant $name.lib $table]
        set result [lindex [::twindle::drive sky130_fd_sc_hd__inv_1 A Y -edge rise -transition 0.1 -spef $path -net rc] 0]
        set total [dict get $result total]
        set lumped [lindex [::twindle::arc_delay sky130_fd_sc_hd__inv_1 A Y -edge rise -transition 0.1 -load $total] 0]
        lappend results [dict get $result driver fit] [expr {[dict get $result ceff] == $total}] \
            [near [dict get $result delay] [dict get $lumped delay]] [near [dict get $result transition] [dict get $lumped transition]]
    }
    set results
} -result {none 1 1 1 none 1 1 1}

test spef-read-1.15 {a coupling capacitance listed in one net's section goes to ground in that net alone, as in sta} -body {
    set text [string map {"4 *2:1 *1:2 2.0\n" ""} [case_text path.spef]]
    set path [variant coupled_once.spef [string map {"*D_NET *2 36.475" "*D_NET *2 34.475"} $text]]
    ::twindle::spef::read $path
    list [near [dict get [::twindle::spef::net $path launch_q] caps launch_q:2] 0.0192375] \
        [near [dict get [::twindle::spef::net $path n1] caps n1:1] 0.0172375]
} -result {1 1}

# IDEAL THEVENIN CELL
# A table made from a driver that is exactly a 80 ps ramp behind 3 kohm. On the pi case
# the first driver recovers it and the delay, while the second driver's resistance rule
# puts the transition at the driver pin 40 % short. The miss is listed in
# signoff/pending under spef:ideal_thevenin, and the test fails when the row and the
# miss no longer go together.
test thevenin-2.2 {an ideal Thevenin cell on the pi case, its transition a listed miss} -body {
    set loads {0.005 0.02 0.04 0.06 0.08 0.1 0.15 0.2}
    set delays {}
    set slews {}
    foreach load $loads {
        set lumped [::twindle::rc::Lumped 3.0 $load]
        lappend delays [format %.6f [expr {0.05 + [::twindle::rc::crossing $lumped 0.08 0.5]}]]
        lappend slews [format %.6f [::twindle::rc::slew $lumped 0.08 0.2 0.8]]
    }
    set rows [list]
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        set values [expr {[string match cell_* $table] ? $delays : $slews}]
        set row "\"[join $values {, }]\""
        lappend rows "                $table (\"ideal\") {\n                    values ($row, \\\n                        $row);\n                }"
    }
    set text [case_text driver.lib]
    set start [string first "                cell_rise" $text]
    set end [string first "            \}\n        \}\n    \}" $text]
    set ideal [string range $text 0 [expr {$start - 1}]][join $rows \n]\n[string range $text $end end]
    set template "    lu_table_template (\"ideal\") {\n        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n        index_1 (\"0.01, 0.5\");\n        index_2 (\"[join $loads {, }]\");\n    }\n"
    set ideal [string map [list "    cell (\"sky130_fd_sc_hd__inv_1\")" "$template    cell (\"sky130_fd_sc_hd__inv_1\")"] $ideal]
    ::twindle::forget
    ::twindle::read_liberty [variant ideal.lib $ideal]
    set path [::twindle::spef::read [file join $cases pi.inv_1.spef]]
    set result [lindex [::twindle::drive sky130_fd_sc_hd__inv_1 A Y -edge rise -transition 0.1 -spef $path -net rc] 0]

    # the exact waveform of the ideal cell into the pi model
    set exact [::twindle::rc::response 3.0 [dict get $result pi]]
    set exactDelay [expr {0.05 + [::twindle::rc::crossing $exact 0.08 0.5]}]
    set exactSlew [::twindle::rc::slew $exact 0.08 0.2 0.8]
    set error [expr {([dict get $result transition] - $exactSlew) / $exactSlew * 100}]
    set listed [regexp -line {^spef:ideal_thevenin\s} [::twindle::read_text [file join $root signoff pending] pending]]
    if {abs($error) > 5} {
        puts "listed miss: ideal Thevenin cell on the pi case, driver-pin transition [format %.4f [dict get $result transition]] ns against [format %.4f $exactSlew] ns, [format %+.1f $error] %"
    }
    list [near [dict get $result driver rd] 3.0 1e-3] [near [dict get $result delay] $exactDelay 0.01] \
        [expr {abs($error) > 5 ? ($listed ? "listed" : "unlisted miss") : ($listed ? "row without a miss" : "within")}]
} -result {1 1 listed}

# fall_transition at 0.3 ns, for the hand check of the charge method
proc fall_transition {load} {
    ::twindle::forget
    ::twindle::read_liberty [file join $::cases driver.lib]
    set table [::twindle::table sky130_fd_sc_hd__inv_1 A Y fall_transition]
    ::twindle::lookup $table 0.3 $load
}

test ceff-1.8 {the charge method on the pi and the line cases, the fixed point by hand} -body {
    # Expected values from a separate implementation of the charge match.
    set pi [drive_case pi 0.3 charge]
    set line [drive_case line 0.7 charge]
    set ceff [dict get $pi ceff]
    set ramp [expr {[fall_transition $ceff] / 0.6}]
    set x [expr {0.5 * $ramp / (2.0 * 0.0522)}]
    list [near $ceff 0.033667 1e-4] [near [dict get $pi ceff_transition] 0.043405 1e-4] \
        [near [dict get $pi delay] 0.235880 1e-4] [near [dict get $pi transition] 0.288875 1e-4] \
        [near $ceff [expr {0.005 + 0.0522 * (1 - (1 - exp(-$x)) / $x)}] 1e-4] \
        [near [dict get $line ceff] 0.164184 1e-4] [near [dict get $line delay] 0.877557 1e-4] \
        [near [dict get $line transition] 1.083955 1e-4]
} -result {1 1 1 1 1 1 1 1}

test ceff-1.6 {the load-pin transition, by hand, with the factor of the slew thresholds} -body {
    # sqrt(0.3^2 + (ln 4 * 0.1)^2) = 0.3304818 for 20 to 80 %, and ln 9 for 10 to 90 %.
    list [near [::twindle::rc::pin_transition 0.3 0.1 0.2 0.8] 0.3304818 1e-6] \
        [near [::twindle::rc::pin_transition 0.3 0.1 0.1 0.9] [expr {sqrt(0.09 + pow(log(9) * 0.1, 2))}]] \
        [near [::twindle::rc::pin_transition 0.3 0.0 0.2 0.8] 0.3]
} -result {1 1 1}

test ceff-1.7 {drive refuses a net the SPEF lacks, a missing option and a library slew derate other than 1} -body {
    ::twindle::forget
    ::twindle::read_liberty [file join $cases driver.lib]
    set path [::twindle::spef::read [file join $cases pi.inv_1.spef]]
    set derated [variant derated.lib [string map {"slew_derate_from_library : 1.0" "slew_derate_from_library : 0.6"} \
        [case_text driver.lib]]]
    set results {}
    lappend results [catch {::twindle::drive sky130_fd_sc_hd__inv_1 A Y -edge rise -transition 0.3 -spef $path -net other} message] \
        [string match "*no *D_NET of net other" $message]
    lappend results [catch {::twindle::drive sky130_fd_sc_hd__inv_1 A Y -edge rise -transition 0.3 -net rc} message] $message
    ::twindle::forget
    ::twindle::read_liberty $derated
    lappend results [catch {::twindle::drive sky130_fd_sc_hd__inv_1 A Y -edge rise -transition 0.3 -spef $path -net rc} message] $message
} -result {1 1 1 {option -spef is required} 1 {twindle_spef_driver: slew_derate_from_library 0.6 is not read, only 1.0}}

# CASE FILES
test cases-1.1 {the committed cases equal a fresh run of their generator} -body {
    set fresh [file join $scratch generated]
    file mkdir $fresh
    exec [info nameofexecutable] [file join $cases generate.tcl] $fresh
    set differ {}
    foreach path [lsort [glob -directory $fresh *]] {
        if {[::twindle::read_text $path fresh] ne [case_text [file tail $path]]} {
            lappend differ [file tail $path]
        }
    }
    list [llength [glob -directory $fresh *]] $differ
} -result {24 {}}

# STA
proc sta_paths {body} {
    set script [variant paths.tcl [string map [list @ROOT@ $::root @CASES@ $::cases] {
        lappend auto_path @ROOT@/tcl
        package require twindle
        source @ROOT@/tcl/twindle/sta.tcl
        source @ROOT@/tcl/twindle/paths.tcl
        suppress_msg 1110 1111
        ::twindle::sta::read_libraries [list @CASES@/driver.lib @CASES@/register.lib]
        read_verilog @CASES@/path.v
        link_design spef_path
        read_sdc @CASES@/path.sdc
    }][string map [list @CASES@ $::cases] $body]]
    exec sta -no_init -no_splash -exit $script 2>@1
}

test sta-1.1 {register_paths with -spef adds the wires and agrees with sta's own report on the arrival} -body {
    set output [sta_paths {
        read_spef @CASES@/path.spef
        report_checks -path_delay max -digits 6
        set paths [::twindle::sta::register_paths -spef @CASES@/path.spef]
        foreach path $paths {
            if {[dict get $path analysis] ne "late"} continue
            set sum 0.0
            foreach arc [dict get $path arcs] {
                set sum [expr {$sum + [dict get $arc delay] + [dict get $arc wire]}]
                puts [list arc [dict get $arc from] [dict get $arc to_edge] [expr {[dict get $arc ceff] < [dict get $arc load]}] \
                    [expr {[dict get $arc wire] > 0}] [expr {[dict get $arc pin_transition] > [dict get $arc transition]}]]
            }
            puts [list path [dict get $path edge] [format %.6f [dict get $path arrival]] [format %.6f [dict get $path sta_arrival]] \
                [expr {[dict get $path arrival] > $sum}]]
        }
    }]
    set lines [lmap line [split $output \n] {expr {[lindex $line 0] in {arc path} ? $line : [continue]}}]
    set near {}
    foreach line $lines {
        if {[lindex $line 0] eq "path"} {
            # The calculator and dmp_ceff_elmore differ in their method, so 1 % only
            # shows that both annotate the same network.
            lappend near [expr {abs([lindex $line 2] - [lindex $line 3]) <= 0.01 * [lindex $line 3]}]
        }
    }
    list [lmap line $lines {expr {[lindex $line 0] eq "path" ? [lreplace $line 2 3] : $line}}] $near
} -result {{{arc CLK rise 1 1 1} {arc A fall 1 1 1} {path fall 1} {arc CLK fall 1 1 1} {arc A rise 1 1 1} {path rise 1}} {1 1}}

test sta-1.2 {the calculator refuses a SPEF that sta does not hold, or whose net a set_load replaced} -body {
    set output [sta_paths {
        foreach step {none set_load} {
            if {$step eq "set_load"} {
                read_spef @CASES@/path.spef
                set_load 0.01 [get_nets n1]
            }
            catch {::twindle::sta::register_paths -spef @CASES@/path.spef} message
            puts [list $step $message]
        }
    }]
    lmap line [split $output \n] {expr {[lindex $line 0] in {none set_load} ? $line : [continue]}}
} -result {{none {net clk: sta holds 0 pF of wire, the SPEF 0.0214962 pF}} {set_load {net n1: sta holds 0.01 pF of wire, the SPEF 0.036475 pF}}}

test sta-1.3 {without -spef every net stays lumped} -body {
    set output [sta_paths {
        foreach path [::twindle::sta::register_paths] {
            foreach arc [dict get $path arcs] {
                puts [list arc [expr {[dict get $arc ceff] == [dict get $arc load]}] [dict get $arc wire] \
                    [expr {[dict get $arc pin_transition] == [dict get $arc transition]}]]
            }
        }
    }]
    lsort -unique [lmap line [split $output \n] {expr {[lindex $line 0] eq "arc" ? $line : [continue]}}]
} -result {{arc 1 0.0 1}}

test sta-1.4 {sta holds the same wire capacitance when a coupling is listed in one section only} -body {
    set text [string map {"4 *2:1 *1:2 2.0\n" ""} [case_text path.spef]]
    set once [variant coupled_once.spef [string map {"*D_NET *2 36.475" "*D_NET *2 34.475"} $text]]
    set output [sta_paths [string map [list @ONCE@ $once] {
        read_spef @ONCE@
        report_checks -path_delay max
        set code [catch {llength [::twindle::sta::register_paths -spef @ONCE@]} message]
        puts [list result $code $message [format %.4f [expr {[[get_nets n1] wire_capacitance [sta::cmd_scene] max] * 1e15}]]]
    }]]
    lmap line [split $output \n] {expr {[lindex $line 0] eq "result" ? $line : [continue]}}
} -result {{result 0 4 34.4750}}

set failures $::tcltest::numTests(Failed)
file delete -force $scratch
cleanupTests
if {$failures > 0} {
    exit 1
}
