library ("twindle_checks_delays") {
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
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0015;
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
                    values ("0.320, 0.420", \
                        "0.360, 0.480");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.1");
                    values ("0.340, 0.450", \
                        "0.380, 0.500");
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
}
