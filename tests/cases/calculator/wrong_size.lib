library ("twindle_wrong_size") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_3x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.2, 0.6");
        index_2 ("0.005, 0.015, 0.04, 0.12");
    }
    lu_table_template ("transition_3") {
        variable_1 : "input_net_transition";
        index_1 ("0.05, 0.2, 0.6");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x4") {
                    values ("0.120, 0.150, 0.210, 0.420", \
                        "0.140, 0.175, 0.245", \
                        "0.200, 0.240, 0.330, 0.590");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_2") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x4") {
                    values ("0.120, 0.150, 0.210, 0.420", \
                        "0.140, 0.175, 0.245, 0.470, 0.520", \
                        "0.200, 0.240, 0.330, 0.590");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x4") {
                    values ("0.120, 0.150, 0.210, 0.420", \
                        "0.140, 0.175, 0.245, 0.470");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_2") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x4") {
                    values ("0.120, 0.150, 0.210, 0.420", \
                        "0.140, 0.175, 0.245, 0.470", \
                        "0.200, 0.240, 0.330, 0.590", \
                        "0.260, 0.310, 0.420, 0.720");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__xor2_1") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                rise_transition ("transition_3") {
                    values ("0.03, 0.045, 0.085, 0.12");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("scalar") {
                    values ("0.31, 0.32");
                }
            }
        }
    }
}
