library ("twindle_split_own") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    lu_table_template ("delay_2x6") {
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
                cell_rise ("delay_2x6") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.002951, 0.008705, 0.02569, 0.07579, 0.2236");
                    values ("0.255, 0.265, 0.310, 0.420, 0.800, 1.900", \
                        "0.600, 0.610, 0.650, 0.760, 1.150, 2.250");
                }
                cell_fall ("delay_2x6") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.002951, 0.008705, 0.02569, 0.07579, 0.2236");
                    values ("0.228, 0.232, 0.240, 0.300, 0.440, 0.900", \
                        "0.500, 0.505, 0.515, 0.575, 0.715, 1.170");
                }
                rise_transition ("delay_2x6") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.002951, 0.008705, 0.02569, 0.07579, 0.2236");
                    values ("0.020, 0.030, 0.100, 0.260, 0.770, 2.250", \
                        "0.060, 0.070, 0.140, 0.300, 0.810, 2.290");
                }
                fall_transition ("delay_2x6") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.002951, 0.008705, 0.02569, 0.07579, 0.2236");
                    values ("0.010, 0.015, 0.028, 0.075, 0.210, 0.620", \
                        "0.050, 0.055, 0.068, 0.115, 0.250, 0.660");
                }
            }
        }
    }
}
