name sky130_fd_sc_hd__dlxtp_1
latch {IQ IQ_N}
latch_attributes {data_in D enable GATE}
pins {
    D {direction input}
    GATE {direction input clock true}
    Q {direction output function IQ}
}
arcs {
    D_Q {
        deck follow
        pin Q
        related D
        timing_type combinational
        timing_sense positive_unate
        states {gate_open {hold {GATE 1}}}
    }
    GATE_Q {
        deck clk_to_q
        pin Q
        related GATE
        data D
        timing_type rising_edge
        timing_sense non_unate
        states {data_opposite {hold {}}}
    }
}
capacitance {
    D {GATE 1}
    GATE {D 0}
}
