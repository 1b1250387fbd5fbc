# Combinational cases

| File | Content |
| --- | --- |
| nand2_1_b_tt_s0.out | ngspice output of the nand2_1 B to Y deck at tt_025C_1v80, first input transition, cut to the circuit line, the data-row counts and the measures (run 2026-12-20) |
| inv_1_tt_s6.out | the same for the inv_1 A to Y deck at the last input transition (1.5 ns), whose first point has a negative fall delay |
| sky130_fd_sc_hd__nand2_1.tsv | made-up 2 by 2 grids of both arcs for the writer tests, not simulated |
| sky130_fd_sc_hd__nand2_1.capacitance.tsv | made-up pin capacitances, not simulated |
