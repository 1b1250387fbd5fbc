library ("twindle_unknown_template") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.2, 0.6");
        index_2 ("0.005, 0.04, 0.12");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    values ("0.12, 0.21, 0.42", \
                        "0.14, 0.245, 0.47", \
                        "0.20, 0.33, 0.59");
                }
                cell_fall ("delay_7x6") {
                    values ("0.09, 0.16, 0.33", \
                        "0.105, 0.185, 0.37", \
                        "0.15, 0.25, 0.46");
                }
            }
        }
    }
}
