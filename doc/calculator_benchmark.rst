Calculator benchmark
====================

The delay calculator reads Liberty in Tcl inside the same ``sta`` process that runs OpenSTA. Its reader indexes the file in one pass and parses a cell only when the cell is first asked for, whereas ``read_liberty`` in sta builds every cell of the file. We time both on the shipped tt_025C_1v80 file (13 MB) with dfxtp_1, dfrtp_4, inv_1, nand2_1 and buf_2.

The figures below come from ``make calculator-benchmark`` on 2026-12-20, on a machine of 8 cores. Every delay arc of the five cells is evaluated at a transition of 0.1 ns and a load of 0.01 pF, which gives 13 edge pairs in the calculator and 13 report_dcalc blocks in sta. The first pass of the calculator includes parsing the five cells. The file is read once before timing, so both readers start from the page cache.

.. list-table:: Wall time (ms)
   :header-rows: 1

   * - Step
     - Calculator
     - OpenSTA
   * - Read the Liberty file
     - 613.2
     - 457.8
   * - Read the netlist and link
     - (none)
     - 0.7
   * - All arcs, first pass
     - 33.2
     - 1.9
   * - All arcs, second pass
     - 0.7
     - 0.8
   * - Total, first pass
     - 646.4
     - 460.4
