name sky130_fd_sc_hd__dfxtp_1
ff {IQ IQ_N}
ff_attributes {clocked_on CLK next_state D}
pins {
    CLK {direction input clock true}
    D {direction input}
    Q {direction output function IQ}
}
arcs {
    CLK_Q {
        deck clk_to_q
        pin Q
        related CLK
        data D
        timing_type rising_edge
        timing_sense non_unate
        states {plain {hold {}}}
    }
}
capacitance {
    CLK {D 0}
    D {CLK 0}
}
constraints {
    D {related CLK types {setup_rising hold_rising} states {plain {}}}
}
