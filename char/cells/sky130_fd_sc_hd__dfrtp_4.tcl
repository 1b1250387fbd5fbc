name sky130_fd_sc_hd__dfrtp_4
ff {IQ IQ_N}
ff_attributes {clear !RESET_B clocked_on CLK next_state D}
pins {
    CLK {direction input clock true}
    D {direction input}
    RESET_B {direction input}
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
        states {reset_released {hold {RESET_B 1}}}
    }
    RESET_B_Q {
        deck clear
        pin Q
        related RESET_B
        clock CLK
        timing_type clear
        timing_sense positive_unate
        states {data_high {hold {D 1}}}
    }
}
capacitance {
    CLK {D 0 RESET_B 1}
    D {CLK 0 RESET_B 1}
    RESET_B {CLK 0 D 0}
}
constraints {
    D {related CLK types {setup_rising hold_rising} states {reset_released {RESET_B 1}}}
    RESET_B {related CLK types {recovery_rising removal_rising} edges rise states {d_high {D 1}}}
}
