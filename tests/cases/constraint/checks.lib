library ("twindle_checks") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    lu_table_template ("vio_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.02, 0.1, 0.4");
        index_2 ("0.01, 0.05, 0.2");
    }
    lu_table_template ("vio_reversed_3x3") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("0.01, 0.05, 0.2");
        index_2 ("0.02, 0.1, 0.4");
    }
    lu_table_template ("width_3") {
        variable_1 : "related_pin_transition";
        index_1 ("0.02, 0.1, 0.4");
    }
    cell ("flop") {
        area : 20.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0020;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_3") {
                    values ("0.20, 0.24, 0.36");
                }
                fall_constraint ("width_3") {
                    values ("0.18, 0.22, 0.30");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3x3") {
                    index_1 ("0.02, 0.1, 0.4");
                    index_2 ("0.01, 0.05, 0.2");
                    values ("0.100, 0.130, 0.190", \
                        "0.080, 0.115, 0.170", \
                        "0.040, 0.085, 0.150");
                }
                fall_constraint ("vio_3x3") {
                    index_1 ("0.02, 0.1, 0.4");
                    index_2 ("0.01, 0.05, 0.2");
                    values ("0.150, 0.180, 0.260", \
                        "0.120, 0.160, 0.230", \
                        "0.070, 0.120, 0.200");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3x3") {
                    index_1 ("0.02, 0.1, 0.4");
                    index_2 ("0.01, 0.05, 0.2");
                    values ("-0.030, -0.060, -0.110", \
                        "-0.010, -0.045, -0.095", \
                        "0.025, -0.015, -0.070");
                }
                fall_constraint ("vio_3x3") {
                    index_1 ("0.02, 0.1, 0.4");
                    index_2 ("0.01, 0.05, 0.2");
                    values ("-0.020, -0.050, -0.120", \
                        "0.005, -0.030, -0.100", \
                        "0.040, 0.000, -0.060");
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
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.300, 0.400", \
                        "0.340, 0.460");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.320, 0.430", \
                        "0.360, 0.480");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.030, 0.200", \
                        "0.040, 0.220");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.025, 0.170", \
                        "0.035, 0.190");
                }
            }
        }
    }
    cell ("flop_reversed") {
        area : 20.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0020;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_reversed_3x3") {
                    values ("0.100, 0.080, 0.040", \
                        "0.130, 0.115, 0.085", \
                        "0.190, 0.170, 0.150");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_reversed_3x3") {
                    values ("-0.030, -0.010, 0.025", \
                        "-0.060, -0.045, -0.015", \
                        "-0.110, -0.095, -0.070");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("flop_when") {
        area : 24.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0020;
        }
        pin ("SE") {
            direction : "input";
            capacitance : 0.0015;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "SE";
                rise_constraint ("vio_3x3") {
                    values ("0.100, 0.130, 0.190", \
                        "0.080, 0.115, 0.170", \
                        "0.040, 0.085, 0.150");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!SE";
                rise_constraint ("vio_3x3") {
                    values ("0.140, 0.170, 0.230", \
                        "0.090, 0.120, 0.175", \
                        "0.020, 0.060, 0.120");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "SE";
                rise_constraint ("vio_3x3") {
                    values ("-0.030, -0.060, -0.110", \
                        "-0.010, -0.045, -0.095", \
                        "0.025, -0.015, -0.070");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!SE";
                rise_constraint ("vio_3x3") {
                    values ("-0.050, -0.070, -0.120", \
                        "-0.005, -0.040, -0.090", \
                        "0.045, 0.000, -0.050");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("clock_buffer") {
        area : 6.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0010;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                when : "S";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.100, 0.180", \
                        "0.130, 0.220");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.090, 0.170", \
                        "0.120, 0.210");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.030, 0.150", \
                        "0.060, 0.180");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.025, 0.130", \
                        "0.050, 0.160");
                }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                when : "!S";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.070, 0.150", \
                        "0.100, 0.190");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.065, 0.140", \
                        "0.095, 0.180");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.028, 0.140", \
                        "0.055, 0.170");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.022, 0.120", \
                        "0.045, 0.150");
                }
            }
        }
    }
}
