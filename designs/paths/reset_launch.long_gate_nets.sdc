create_clock -name clk -period 6 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.08 [get_ports clk]
set_input_transition 0.1 [get_ports {rst_n d enable}]
