library ("users_written") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    capacitive_load_unit (1, "ff");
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
    lu_table_template ("delay_3x4") {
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
            capacitance : 2.0;
        }
        pin ("D") {
            direction : "input";
            capacitance : 1.8;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("delay_3x4") {
                    index_1 ("100, 300, 700");
                    index_2 ("10, 20, 50, 100");
                    values ("310, 360, 450, 610", \
                        "330, 400, 520, 740", \
                        "410, 470, 660, 920");
                }
                cell_fall ("delay_3x4") {
                    index_1 ("100, 300, 700");
                    index_2 ("10, 20, 50, 100");
                    values ("320, 350, 420, 530", \
                        "340, 380, 460, 590", \
                        "390, 440, 540, 700");
                }
                rise_transition ("delay_3x4") {
                    index_1 ("100, 300, 700");
                    index_2 ("10, 20, 50, 100");
                    values ("60, 100, 220, 430", \
                        "70, 110, 230, 440", \
                        "90, 130, 240, 450");
                }
                fall_transition ("delay_3x4") {
                    index_1 ("100, 300, 700");
                    index_2 ("10, 20, 50, 100");
                    values ("50, 70, 130, 240", \
                        "60, 80, 140, 250", \
                        "70, 90, 150, 260");
                }
            }
        }
    }
}
