library ("twindle_grid_ps") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    capacitive_load_unit (1, ff);
    lu_table_template ("delay_3x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    lu_table_template ("transition_3") {
        variable_1 : "input_net_transition";
    }
    lu_table_template ("load_4") {
        variable_1 : "total_output_net_capacitance";
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 2.3;
            rise_capacitance : 2.4;
            fall_capacitance : 2.2;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x4") {
                    index_1 ("50, 200, 600");
                    index_2 ("5, 15, 40, 120");
                    values ("120, 150, 210, 420", \
                        "140, 175, 245, 470", \
                        "200, 240, 330, 590");
                }
                cell_fall ("delay_3x4") {
                    index_1 ("50, 200, 600");
                    index_2 ("5, 15, 40, 120");
                    values ("90, 110, 160, 330", \
                        "105, 130, 185, 370", \
                        "150, 180, 250, 460");
                }
                rise_transition ("load_4") {
                    index_1 ("5, 15, 40, 120");
                    values ("20, 50, 110, 330");
                }
                fall_transition ("transition_3") {
                    index_1 ("50, 200, 600");
                    values ("30, 45, 85");
                }
            }
        }
    }
}
