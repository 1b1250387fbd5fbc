library ("twindle_spef_driver") {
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
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.005, 0.02, 0.06, 0.1");
                    values ("0.0566, 0.1097, 0.2531, 0.3990", \
                        "0.1043, 0.1601, 0.3107, 0.4638", \
                        "0.2879, 0.3557, 0.5382, 0.7234");
                }
                cell_fall ("delay_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.005, 0.02, 0.06, 0.1");
                    values ("0.0421, 0.0815, 0.1877, 0.2955", \
                        "0.0784, 0.1198, 0.2314, 0.3446", \
                        "0.2170, 0.2675, 0.4031, 0.5403");
                }
                rise_transition ("delay_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.005, 0.02, 0.06, 0.1");
                    values ("0.0566, 0.1619, 0.4433, 0.7257", \
                        "0.0706, 0.1775, 0.4633, 0.7500", \
                        "0.1330, 0.2471, 0.5521, 0.8580");
                }
                fall_transition ("delay_3x4") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.005, 0.02, 0.06, 0.1");
                    values ("0.0423, 0.1205, 0.3295, 0.5391", \
                        "0.0535, 0.1329, 0.3451, 0.5580", \
                        "0.1033, 0.1881, 0.4147, 0.6420");
                }
            }
        }
    }
}
