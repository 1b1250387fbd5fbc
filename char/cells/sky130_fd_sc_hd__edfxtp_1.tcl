name sky130_fd_sc_hd__edfxtp_1
ff {IQ IQ_N}
ff_attributes {clocked_on CLK next_state "(D&DE) | (IQ&!DE)"}
pins {
    CLK {direction input clock true}
    D {direction input}
    DE {direction input}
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
        states {enabled {hold {DE 1}}}
    }
}
capacitance {
    CLK {D 0 DE 1}
    D {CLK 0 DE 1}
    DE {CLK 0 D 0}
}
constraints {
    D {related CLK types {setup_rising hold_rising} states {enabled {DE 1}}}
    DE {related CLK types {setup_rising hold_rising} states {d_low {D 0} d_high {D 1}}}
}
