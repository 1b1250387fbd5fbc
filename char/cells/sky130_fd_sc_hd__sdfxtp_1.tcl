name sky130_fd_sc_hd__sdfxtp_1
ff {IQ IQ_N}
ff_attributes {clocked_on CLK next_state "(D&!SCE) | (SCD&SCE)"}
pins {
    CLK {direction input clock true}
    D {direction input}
    SCD {direction input}
    SCE {direction input}
    Q {direction output function IQ}
}
arcs {
    CLK_Q {
        deck clk_to_q
        pin Q
        related CLK
        timing_type rising_edge
        timing_sense non_unate
        states {
            d_scd_low {data D hold {SCE 0 SCD 0}}
            d_scd_high {data D hold {SCE 0 SCD 1}}
            scd_d_low {data SCD hold {SCE 1 D 0}}
            scd_d_high {data SCD hold {SCE 1 D 1}}
        }
    }
}
capacitance {
    CLK {D 0 SCD 0 SCE 0}
    D {CLK 0 SCD 0 SCE 0}
    SCD {CLK 0 D 0 SCE 1}
    SCE {CLK 0 D 0 SCD 0}
}
constraints {
    D {related CLK types {setup_rising hold_rising} states {scd_low {SCE 0 SCD 0} scd_high {SCE 0 SCD 1}}}
    SCD {related CLK types {setup_rising hold_rising} states {d_low {SCE 1 D 0} d_high {SCE 1 D 1}}}
    SCE {related CLK types {setup_rising hold_rising} states {d_low {D 0 SCD 1} d_high {D 1 SCD 0}}}
}
