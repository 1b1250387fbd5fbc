library ("twindle_garbled_cell") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
    }
    cell ("sky130_fd_sc_hd__buf_2") {
        /* A comment over
           two lines */
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, 0.02");
                    values ("0.10, 0.20", \
                        "0.30, 0.40");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, 0.02");
                    values ("0.11, 0.21", \
                        "0.31, 0.41") @;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_4") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1 ("0.1, 0.2");
                    index_2 ("0.01, 0.02");
                    values ("0.10, 0.2O", \
                        "0.30, 0.40");
                }
            }
        }
    }
}
