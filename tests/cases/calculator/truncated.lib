library ("twindle_truncated") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("sky130_fd_sc_hd__buf_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
    }
    cell ("sky130_fd_sc_hd__buf_2") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
