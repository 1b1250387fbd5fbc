library ("users_shipped") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    nom_process : 1;
    nom_voltage : 1.28;
    nom_temperature : -40;
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    slew_derate_from_library : 1;
    default_operating_conditions : "ss_n40C_1v28";
    operating_conditions ("ss_n40C_1v28") {
        voltage : 1.28;
        process : 1;
        temperature : -40;
        tree_type : "balanced_tree";
    }
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0018;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_3x3") {
                    index_1 ("0.1, 0.3, 0.7");
                    index_2 ("0.01, 0.02, 0.05");
                    values ("0.30, 0.35, 0.44", \
                        "0.32, 0.39, 0.50", \
                        "0.40, 0.46, 0.64");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.1, 0.3, 0.7");
                    index_2 ("0.01, 0.02, 0.05");
                    values ("0.31, 0.34, 0.41", \
                        "0.33, 0.37, 0.45", \
                        "0.38, 0.43, 0.53");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.1, 0.3, 0.7");
                    index_2 ("0.01, 0.02, 0.05");
                    values ("0.05, 0.09, 0.21", \
                        "0.06, 0.10, 0.22", \
                        "0.08, 0.12, 0.23");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.1, 0.3, 0.7");
                    index_2 ("0.01, 0.02, 0.05");
                    values ("0.04, 0.06, 0.12", \
                        "0.05, 0.07, 0.13", \
                        "0.06, 0.08, 0.14");
                }
            }
        }
    }
}
