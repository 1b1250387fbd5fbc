name sky130_fd_sc_hd__nand2_1
pins {
    A {direction input}
    B {direction input}
    Y {direction output function "!(A&B)"}
}
arcs {
    A_Y {
        deck combinational
        pin Y
        related A
        timing_type combinational
        timing_sense negative_unate
        states {b_high {hold {B 1}}}
    }
    B_Y {
        deck combinational
        pin Y
        related B
        timing_type combinational
        timing_sense negative_unate
        states {a_high {hold {A 1}}}
    }
}
capacitance {
    A {B 1}
    B {A 1}
}
