name sky130_fd_sc_hd__inv_1
pins {
    A {direction input}
    Y {direction output function "!A"}
}
arcs {
    A_Y {
        deck combinational
        pin Y
        related A
        timing_type combinational
        timing_sense negative_unate
        states {plain {hold {}}}
    }
}
capacitance {
    A {}
}
