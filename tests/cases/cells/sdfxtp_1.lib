library ("twindle__tt_025C_1v80__sky130_fd_sc_hd__sdfxtp_1") {
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2236");
                    values ("0.303, 0.7482", \
                        "0.452, 0.8972");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2236");
                    values ("0.2823, 0.6162", \
                        "0.4015, 0.7354");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2236");
                    values ("0.0402, 2.2662", \
                        "0.07, 2.296");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2236");
                    values ("0.0241, 0.9145", \
                        "0.039, 0.9294");
                }
            }
        }
    }
}
