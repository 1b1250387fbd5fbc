set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root tcl]
package require twindle

# INPUTS
# sta times a cell with the last library that holds it, so the registers take the
# written tables and the gates and clock buffers the shipped ones.
set libraries [list [::twindle::kit_path liberty tt_025C_1v80] \
                   [file join $root build lib twindle__tt_025C_1v80.lib]]
set netlist [file join $here routed.v]
set constraints [file join $here routed.sdc]
set parasitics [file join $here routed.spef]
foreach path [concat $libraries [list $netlist $constraints $parasitics]] {
  if {![file readable $path]} {
    error "routed check: $path is missing"
  }
}

# The written cells carry no setup, hold or width groups, and linking them against
# the shipped cells warns once for each of those arcs.
suppress_msg 1111

# DESIGN
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design long_nets
read_sdc $constraints
read_spef $parasitics

# PATHS
report_checks
report_parasitic_annotation
foreach net {fanout_q single_q relay_x} {
  report_checks -through [get_nets $net] -fields {capacitance slew} -digits 3
}
