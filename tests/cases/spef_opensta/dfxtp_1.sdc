create_clock -name clock -period 10 [get_ports in]
set_propagated_clock [all_clocks]
set_input_transition 0.1 [all_inputs]
