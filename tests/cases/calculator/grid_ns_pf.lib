library ("twindle_grid_ns") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    /* A lone " and braces { in a comment } must not open a group */
    lu_table_template ("delay_3x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    lu_table_template ("load_4x3") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
    }
    lu_table_template ("transition_3") {
        variable_1 : "input_net_transition";
    }
    lu_table_template ("load_4") {
        variable_1 : "total_output_net_capacitance";
    }
    lu_table_template ("square_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.04, 0.08");
        index_2 ("0.02, 0.05, 0.09");
    }
    lu_table_template ("constraint_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.5, 1.5");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
            rise_capacitance : 0.0024;
            fall_capacitance : 0.0022;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x4") {
                    index_1 ("0.05, 0.2, 0.6");
                    index_2 ("0.005, 0.015, 0.04, 0.12");
                    values ("0.120, 0.150, 0.210, 0.420", \
                        "0.140, 0.175, 0.245, 0.470", \
                        "0.200, 0.240, 0.330, 0.590");
                }
                cell_fall ("delay_3x4") {
                    index_1 ("0.05, 0.2, 0.6");
                    index_2 ("0.005, 0.015, 0.04, 0.12");
                    values ("0.090, 0.110, 0.160, 0.330", \
                        "0.105, 0.130, 0.185, 0.370", \
                        "0.150, 0.180, 0.250, 0.460");
                }
                rise_transition ("load_4") {
                    index_1 ("0.005, 0.015, 0.04, 0.12");
                    values ("0.02, 0.05, 0.11, 0.33");
                }
                fall_transition ("transition_3") {
                    index_1 ("0.05, 0.2, 0.6");
                    values ("0.03, 0.045, 0.085");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_2") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0041;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("load_4x3") {
                    index_1 ("0.005, 0.015, 0.04, 0.12");
                    index_2 ("0.05, 0.2, 0.6");
                    values ("0.120, 0.140, 0.200", \
                        "0.150, 0.175, 0.240", \
                        "0.210, 0.245, 0.330", \
                        "0.420, 0.470, 0.590");
                }
                cell_fall ("scalar") {
                    values ("0.1");
                }
                rise_transition ("scalar") {
                    values ("0.05");
                }
                fall_transition ("scalar") {
                    values ("0.04");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("square_3x3") {
                    values ("0.10, 0.14, 0.22", \
                        "0.13, 0.18, 0.27", \
                        "0.19, 0.25, 0.37");
                }
                cell_fall ("scalar") {
                    values ("0.12");
                }
                rise_transition ("scalar") {
                    values ("0.06");
                }
                fall_transition ("scalar") {
                    values ("0.05");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__xor2_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0045;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0043;
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "non_unate";
                cell_rise ("scalar") {
                    values ("0.21");
                }
                cell_fall ("scalar") {
                    values ("0.23");
                }
                rise_transition ("scalar") {
                    values ("0.07");
                }
                fall_transition ("scalar") {
                    values ("0.08");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0018;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3") {
                    values ("0.08, 0.12, 0.2");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("scalar") {
                    values ("0.31");
                }
                cell_fall ("scalar") {
                    values ("0.33");
                }
                rise_transition ("scalar") {
                    values ("0.05");
                }
                fall_transition ("scalar") {
                    values ("0.04");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfbbn_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "!CLK_N";
            next_state : "D";
            clear : "!RESET_B";
            preset : "!SET_B";
        }
        pin ("CLK_N") {
            direction : "input";
            clock : "true";
            capacitance : 0.0018;
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.0031;
        }
        pin ("SET_B") {
            direction : "input";
            capacitance : 0.0033;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK_N";
                timing_type : "falling_edge";
                timing_sense : "non_unate";
                cell_rise ("scalar") {
                    values ("0.41");
                }
                cell_fall ("scalar") {
                    values ("0.43");
                }
                rise_transition ("scalar") {
                    values ("0.06");
                }
                fall_transition ("scalar") {
                    values ("0.05");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall ("scalar") {
                    values ("0.25");
                }
                fall_transition ("scalar") {
                    values ("0.045");
                }
            }
            timing () {
                related_pin : "SET_B";
                timing_type : "preset";
                timing_sense : "negative_unate";
                cell_rise ("scalar") {
                    values ("0.27");
                }
                rise_transition ("scalar") {
                    values ("0.055");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__mux2_1") {
        pin ("A0") {
            direction : "input";
            capacitance : 0.0016;
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0034;
        }
        pin ("X") {
            direction : "output";
            function : "(A0&!S) | (A1&S)";
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                when : "A0&!A1";
                sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
                cell_rise ("scalar") {
                    values ("0.40");
                }
                cell_fall ("scalar") {
                    values ("0.38");
                }
                rise_transition ("scalar") {
                    values ("0.06");
                }
                fall_transition ("scalar") {
                    values ("0.05");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                when : "!A0&A1";
                cell_rise ("scalar") {
                    values ("0.35");
                }
                cell_fall ("scalar") {
                    values ("0.36");
                }
                rise_transition ("scalar") {
                    values ("0.09");
                }
                fall_transition ("scalar") {
                    values ("0.07");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__mux2i_1") {
        pin ("A0") {
            direction : "input";
            capacitance : 0.0031;
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0032;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0052;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                when : "!A0&A1";
                cell_rise ("scalar") {
                    values ("0.35");
                }
                cell_fall ("scalar") {
                    values ("0.36");
                }
                rise_transition ("scalar") {
                    values ("0.09");
                }
                fall_transition ("scalar") {
                    values ("0.07");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "non_unate";
                when : "A0&!A1";
                cell_rise ("scalar") {
                    values ("0.40");
                }
                cell_fall ("scalar") {
                    values ("0.38");
                }
                rise_transition ("scalar") {
                    values ("0.06");
                }
                fall_transition ("scalar") {
                    values ("0.05");
                }
            }
        }
    }
}
