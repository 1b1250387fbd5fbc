Yosys mapping check
===================

The mapping check synthesises a small design with Yosys onto each written library and reads the netlist back into OpenSTA. It shows that ``dfflibmap`` takes the ``ff`` and ``latch`` groups that Twindle writes as the registers they describe, and that ``sta`` links a netlist built from them next to the shipped library of the same corner.

Design
------

``designs/mapping/counter.v`` (top ``counter``) holds three kinds of storage. Clocks, enables and resets come straight from ports.

.. list-table::
   :header-rows: 1

   * - Register
     - Behaviour
     - Expected cell
   * - ``count[3:0]``
     - counts up while ``enable`` is high, asynchronous reset by ``reset_n`` low
     - sky130_fd_sc_hd__dfrtp_4, 4 instances
   * - ``data_out``
     - loads ``scan_in`` while ``scan_enable`` is asserted, ``data_in`` otherwise
     - sky130_fd_sc_hd__dfxtp_1, 1 instance
   * - ``latch_out``
     - follows ``latch_data`` while ``latch_enable`` is high
     - sky130_fd_sc_hd__dlxtp_1, 1 instance

The expected cells stand in ``MAPPING_CELLS`` in the Makefile, so a change in the mapping fails the check until the list is changed with it.

Flow
----

``make yosys-mapping`` runs ``designs/mapping/map.tcl`` once per written library. Only the libraries of the signed corners (``SIGNED``) are mapped, and a missing one fails. The study libraries at ss_n40C_1v28 are left out, because CI builds only a sample of cells there. For each corner the driver:

* runs ``read_verilog``, ``synth -top counter``, ``dfflibmap -liberty`` with the written library, ``abc -liberty`` with the shipped library of the corner, ``opt_clean``, ``stat -liberty`` with both and ``write_verilog -noattr`` to ``build/mapping/CORNER.v``
* reads the shipped library, the written library and the netlist into ``sta -no_init -exit`` and links the design
* prints the ``stat`` table and the sta warnings, and then the written cells used

Note that the sampled study library of ``make study-ss-sample`` holds dfxtp_1, dfrtp_4 and dlclkp_1 only, and dfflibmap would find no cell for ``$_DLATCH_P_`` in it.

The Yosys script, the logs and the sta script stay next to the netlist (``CORNER.ys``, ``CORNER.yosys.log``, ``CORNER.sta.tcl``, ``CORNER.sta.log``), so a failing corner can be rerun by hand. Yosys runs with ``TMPDIR=/tmp`` because abc hangs when TMPDIR is a long path.

Checks
------

A corner passes only if all of these hold:

* No internal Yosys cell (``$_DFF_*``, ``$_DLATCH_*``, ``$dff`` or logic) is left in the netlist.
* Every register that sta finds is a cell of the written library, and sta finds as many registers as there are written cells in the netlist.
* Every clock, gate and asynchronous pin of a register is driven by a port.
* The written cells and their counts equal ``MAPPING_CELLS``.
* sta prints no error, every instance links to a library cell, and no warning points at a line of the written file.

The pin rule is needed because dfflibmap does not leave a register unmapped when no written cell has its polarity. It inserts an inverter instead. A falling-edge register ends up on dfxtp_1 behind a clkinv_1 on CLK, and an active-high reset on dfrtp_4 behind a clkinv_1 on RESET_B. Both netlists are correct, but the written library does not hold the register type of the design, so we fail them. ``tests/mapping.test`` covers both cases with ``tests/cases/mapping/registers.v``.

A warning at a line of the written file means that sta dropped part of it (a table whose template is missing, for example) and still linked the design, so it fails the corner like an error.

What dfflibmap takes
--------------------

Yosys 0.69 reads the written cells as follows.

.. list-table::
   :header-rows: 1

   * - Written cell
     - dfflibmap match
     - In the design
   * - dfxtp_1
     - ``$_DFF_P_``
     - scan register, with the scan mux in a mux2_1 in front of D
   * - dfrtp_4
     - ``$_DFF_PN0_``
     - counter, with the enable in logic
   * - edfxtp_1
     - ``$_DFFE_PP_``
     - not used
   * - sdfxtp_1
     - none
     - not used
   * - dlxtp_1
     - ``$_DLATCH_P_``
     - latch
   * - dlclkp_1
     - none
     - not used

Note that neither the scan flop nor the enable flop is used:

* sdfxtp_1 is skipped without a message. Yosys has no internal scan flip-flop type, so dfflibmap has nothing to match the ``next_state`` ``(D&!SCE) | (SCD&SCE)`` with, and the scan mux stays in logic. Placing sdfxtp_1 is a DFT step (scan insertion), not a mapping one.
* edfxtp_1 is matched, but the counter needs an enable and a reset together and no written cell has both. dfflegalize keeps the reset and moves the enable into logic in front of dfrtp_4. A register with an enable and no reset is placed on edfxtp_1 (types-1.2 in ``tests/mapping.test``).

dlclkp_1 is a clock gate (``clock_gating_integrated_cell : "latch_posedge"``) whose output is GCLK, not the latch state. Its latch is written as a ``statetable`` rather than a ``latch`` group (see below), and dfflibmap does not offer it as a latch.

sta warnings
------------

The written cells carry the clock-to-output arcs and no constraints. When the written library is read after the shipped one, sta compares every written cell with the shipped cell of the same name and prints Warning 1111 for each group that is missing. These are setup and hold of every input checked against CLK or GATE, the pulse width of CLK or GATE, and for dfrtp_4 recovery, removal, RESET_B width and the RESET_B to Q arc, 28 groups per corner in all. Every warning is printed twice, once for min and once for max, and the driver prints it once with its count.

sta also maps the pins of each written cell to those of the shipped cell and prints Warning 1110 for a pin that has no match on the other side. sta turns the state variables of an ``ff`` or ``latch`` group into internal pins. The written flip-flops and the latch use IQ and IQ_N, as the shipped cells do, so their pins match. The shipped dlclkp_1 holds its state in a ``statetable`` on one internal pin M0. A ``latch`` group names two variables, the state and its inverse, so a written ``latch`` group leaves at least one internal pin without a match (IQ and IQ_N gave three warnings). With one variable, or an empty second one, sta reads the cell without a warning, but neither is a valid ``latch`` group, and ``read_liberty`` in Yosys without ``-lib`` stops on both. The written dlclkp_1 therefore carries a ``statetable ("CLK GATE", "M0")`` with the internal pin M0, and GCLK has ``state_function : "CLK&M0"``. The rows state that the latch is open while CLK is low and holds GATE while CLK is high (``char/cells/sky130_fd_sc_hd__dlclkp_1.tcl``). Only the name M0 is taken from the shipped cell.

The Warning 1111 lines stand in ``signoff/pending`` under ``sta:constraints_with_shipped`` until the constraints are characterised. ``tests/shipped.test`` reads the shipped and the written library of tt_025C_1v80 together and fails on any warning or error that this row does not cover, on any Warning 1110, and when no warning is left under the row.

Results
-------

``make yosys-mapping`` on the merged libraries of six cells (2026-12-20, both corners, before the ss corner became a study) gave the same netlist at both corners, and both corners passed. sta printed no error, the 28 Warning 1111 lines and the three Warning 1110 lines that the earlier ``latch`` group of dlclkp_1 gave.

With the ``statetable`` form of dlclkp_1, ``make yosys-mapping`` at tt_025C_1v80 (2026-12-20) passed with the same netlist as before, apart from instance numbers. sta printed no error, the 28 Warning 1111 lines and no Warning 1110.

.. list-table:: Cells of ``build/mapping/CORNER.v``
   :header-rows: 1

   * - Cell
     - Library
     - tt_025C_1v80
     - ss_n40C_1v28
   * - sky130_fd_sc_hd__dfrtp_4
     - written
     - 4
     - 4
   * - sky130_fd_sc_hd__dfxtp_1
     - written
     - 1
     - 1
   * - sky130_fd_sc_hd__dlxtp_1
     - written
     - 1
     - 1
   * - sky130_fd_sc_hd__mux2_1
     - shipped
     - 1
     - 1
   * - sky130_fd_sc_hd__xnor2_1
     - shipped
     - 2
     - 2
   * - sky130_fd_sc_hd__a31oi_1, nand2_1, nand4_1, xor2_1, lpflow_isobufsrc_1
     - shipped
     - 1 each
     - 1 each

The design comes to 14 cells and 210.2 µm², of which 135.1 µm² are the written registers. Note that abc uses lpflow_isobufsrc_1, an isolation cell, as an AND gate with one inverted input, because the shipped library does not mark the lpflow cells ``dont_use``. It has no bearing on the check.
