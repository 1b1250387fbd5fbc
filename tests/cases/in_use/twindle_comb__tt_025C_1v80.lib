library ("twindle_comb__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
            rise_capacitance : 0.003;
            fall_capacitance : 0.003;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.00, 2.00", \
                        "1.50, 2.50");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.10, 2.10", \
                        "1.60, 2.60");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.20, 2.20", \
                        "1.70, 2.70");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.30, 2.30", \
                        "1.80, 2.80");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
            rise_capacitance : 0.003;
            fall_capacitance : 0.003;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003;
            rise_capacitance : 0.003;
            fall_capacitance : 0.003;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.20, 2.20", \
                        "1.70, 2.70");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.30, 2.30", \
                        "1.80, 2.80");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.40, 2.40", \
                        "1.90, 2.90");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.50, 2.50", \
                        "2.00, 3.00");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.20, 2.20", \
                        "1.70, 2.70");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.30, 2.30", \
                        "1.80, 2.80");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.40, 2.40", \
                        "1.90, 2.90");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.50, 2.50", \
                        "2.00, 3.00");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_2") {
        area : 5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
            rise_capacitance : 0.003;
            fall_capacitance : 0.003;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.40, 2.40", \
                        "1.90, 2.90");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.50, 2.50", \
                        "2.00, 3.00");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.60, 2.60", \
                        "2.10, 3.10");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.2");
                    values ("1.70, 2.70", \
                        "2.20, 3.20");
                }
            }
        }
    }
}
