name sky130_fd_sc_hd__buf_2
pins {
    A {direction input}
    X {direction output function A}
}
arcs {
    A_X {
        deck combinational
        pin X
        related A
        timing_type combinational
        timing_sense positive_unate
        states {plain {hold {}}}
    }
}
capacitance {
    A {}
}
