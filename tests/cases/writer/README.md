# Writer cases

The rows files are in the bench's format: a stamp line, then the column names and one row per line. Each stamp ends with the digest of the rows below it, so a case that a test edits must be stamped again by the test. The files were rewritten through `rows::write` when the stamp line came in, with their rows unchanged. The notes that stood above the rows before are kept here.

| File | Content |
| --- | --- |
| sky130_fd_sc_hd__dfxtp_1.tsv | bench rows of dfxtp_1 at tt_025C_1v80, seven input transitions by six loads |
| sky130_fd_sc_hd__dfxtp_1.capacitance.tsv | pin capacitance of dfxtp_1 at tt_025C_1v80 from the bench, whose stamp keeps the digest of the deck that measured it |
| sky130_fd_sc_hd__dfrtp_4.tsv | synthetic 2 by 2 grid for the merge tests, not simulated, with the clear arc RESET_B_Q absent (`-`) in its rise columns |
| sky130_fd_sc_hd__dfrtp_4.capacitance.tsv | synthetic values for the merge tests, not simulated |
| two_states.tsv | two side states, in which early wins cell_rise at the first load and late at the second, and the other way round for cell_fall |
| femtofarad.lib | a library header in ps and fF |
