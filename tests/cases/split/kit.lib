library ("twindle_split_kit") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, ff);
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    lu_table_template ("delay_2x5") {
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
            capacitance : 0.002;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_2x5") {
                    index_1 ("10, 1500");
                    index_2 ("0.5, 5, 20, 50, 162");
                    values ("253, 280, 370, 550, 1222", \
                        "583, 610, 700, 880, 1552");
                }
                cell_fall ("delay_2x5") {
                    index_1 ("10, 1500");
                    index_2 ("0.5, 5, 20, 50, 162");
                    values ("221.5, 235, 280, 370, 706", \
                        "481.5, 495, 540, 630, 966");
                }
                rise_transition ("delay_2x5") {
                    index_1 ("10, 1500");
                    index_2 ("0.5, 5, 20, 50, 162");
                    values ("19.5, 60, 195, 465, 1473", \
                        "44.5, 85, 220, 490, 1498");
                }
                fall_transition ("delay_2x5") {
                    index_1 ("10, 1500");
                    index_2 ("0.5, 5, 20, 50, 162");
                    values ("13.25, 24.5, 62, 137, 417", \
                        "51.25, 62.5, 100, 175, 455");
                }
            }
        }
    }
}
