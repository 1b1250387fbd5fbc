library ("twindle_spef_register") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    lu_table_template ("delay_3x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 0.5");
        index_2 ("0.005, 0.02, 0.06, 0.1");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.1, 0.5");
        index_2 ("0.01, 0.1, 0.5");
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
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0016;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    values ("0.10, 0.12, 0.20", "0.11, 0.13, 0.21", "0.15, 0.17, 0.25");
                }
                fall_constraint ("constraint_3x3") {
                    values ("0.14, 0.16, 0.26", "0.15, 0.17, 0.27", "0.19, 0.21, 0.31");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    values ("-0.03, -0.05, -0.10", "-0.02, -0.04, -0.09", "0.01, -0.01, -0.06");
                }
                fall_constraint ("constraint_3x3") {
                    values ("-0.06, -0.08, -0.14", "-0.05, -0.07, -0.13", "-0.02, -0.04, -0.10");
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
                cell_rise ("delay_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.005, 0.02, 0.06, 0.1");
                    values ("0.3286, 0.4114, 0.6338, 0.8580", \
                        "0.3380, 0.4222, 0.6482, 0.8760", \
                        "0.3800, 0.4702, 0.7122, 0.9560");
                }
                cell_fall ("delay_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.005, 0.02, 0.06, 0.1");
                    values ("0.3003, 0.3591, 0.5167, 0.6755", \
                        "0.3079, 0.3676, 0.5276, 0.6890", \
                        "0.3413, 0.4052, 0.5764, 0.7490");
                }
                rise_transition ("delay_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.005, 0.02, 0.06, 0.1");
                    values ("0.0752, 0.2104, 0.5712, 0.9327", \
                        "0.0773, 0.2131, 0.5757, 0.9390", \
                        "0.0863, 0.2251, 0.5957, 0.9670");
                }
                fall_transition ("delay_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.005, 0.02, 0.06, 0.1");
                    values ("0.0557, 0.1473, 0.3918, 0.6365", \
                        "0.0572, 0.1493, 0.3953, 0.6415", \
                        "0.0640, 0.1585, 0.4109, 0.6635");
                }
            }
        }
    }
}
