# Every instance keeps its cell as written, so the resizer can't swap a
# register or gate for another size. Every net outside the clock tree is
# kept as well, so the long nets are never buffered and stay one RC tree each.
# The clock nets are left to CTS.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
unset_dont_touch [get_nets {clk gated_clock}]
