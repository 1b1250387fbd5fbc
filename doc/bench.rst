Bench
=====

The bench turns a cell description and a deck template into ngspice runs, and the runs into Liberty tables. The work is cut into chunks of one cell, corner, view, arc, side state and input transition. A chunk is one ngspice process that loops over the loads of the sweep in its ``.control`` block, so the model library is read once per chunk. ``char/run.tcl`` plans the chunks, runs those that are not finished and assembles the results of each cell, and ``char/write.tcl`` writes the Liberty from those results alone.

Every Liberty file, shipped or written, is read through the calculator's reader (``package require twindle``). The bench takes the header, the table templates, the shipped tables that size its first estimates and the input-transition index from there, and the writer merges its per-cell files with it.

Files
-----

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Holds
   * - ``char/cells.tcl``
     - cell descriptions (``char/cells/``), their field checks, families and side states
   * - ``char/netlists.tcl``
     - netlist paths, subcircuit ports and the plain view cut from the kit's SPICE
   * - ``char/corner.tcl``
     - a corner read from the shipped Liberty of the same name, its shipped tables and input-transition index, and the threshold voltages
   * - ``char/grid.tcl``
     - the load sweep
   * - ``char/method.tcl``
     - the measurement rules: input ramp, step limit, timelines, measure parsing, the settle, window and halving checks, and the slowest side state
   * - ``char/plan.tcl``
     - chunks of the grid and of the users' points, their points and first estimates, and their cost
   * - ``char/decks.tcl``
     - deck text from the templates in ``char/decks/`` (``clk_to_q``, ``follow``, ``combinational``, ``clear`` and ``pin_capacitance``)
   * - ``char/results.tcl``
     - ngspice output to result rows
   * - ``char/rows.tcl`` and ``char/stamp.tcl``
     - stamped result files, and the stamps of chunks
   * - ``char/schedule.tcl``
     - parallel ngspice runs, one thread and one run folder per worker
   * - ``char/liberty_writer.tcl``
     - the Liberty of one cell, and the merged library of a corner
   * - ``char/accuracy_gates.tcl``
     - the kit median per arc class, its histogram counts and the points off the grid
   * - ``char/split.tcl``
     - the straight line of each table against load at the heaviest loads, ours against the kit's
   * - ``char/trend.tcl``
     - the kit error per class and per cell against the supply of each corner
   * - ``char/users.tcl``
     - the shipped and written tables against ngspice at the users' points
   * - ``char/output_stage.tcl`` and ``char/probe.tcl``
     - one chunk run again with the output stage of a cell changed, for the users' corner study
   * - ``char/run.tcl``, ``write.tcl``, ``accuracy.tcl``, ``datasheet.tcl``
     - command lines, each loading the rest through ``char/load.tcl``

Combinational cells
-------------------

The control cells inv_1, nand2_1 (A to Y and B to Y) and buf_2 run on ``char/decks/combinational.sp``. One input is driven with the ramp, and every other input is held at the level that lets the output follow it, so nand2_1 holds B at 1 while A switches. The input makes three edges at the times of the follow deck, and the first only sets the output high. A positive-unate input rises, falls and rises, and a negative-unate input falls, rises and falls, so in both senses the output falls on the second edge and rises on the third. Each delay is triggered on the input edge that causes its output edge. The step rule, the settle checks, the windows and the halving rerun are those of the register decks. A combinational output can pass its midpoint before a slow input does (inv_1 at tt, 1.5 ns and 1 fF, by 3.4 ps), so a negative delay is kept on this deck. Transitions must still be positive, and the register decks still require positive delays.

A description is checked when it is loaded. Every arc needs a deck, pins that exist, a timing_type, a sense and its side states. An arc of a combinational cell must use the combinational deck with timing_type ``combinational`` and a unate sense, and its output must have a ``function``. That function is evaluated at the held levels with the driven input at 0 and at 1, and it must follow the input in the sense of the arc. A held level that blocks the output, an input left free or a sense that contradicts the function is therefore an error before anything runs.

A cell with an ``ff``, ``latch`` or ``statetable`` group is a register, and any other cell is combinational. The two families share the per-cell files but are merged apart:

.. list-table::
   :header-rows: 1

   * - Family
     - Per-cell file
     - Merged file
     - Library name
   * - register
     - ``build/lib/extracted/CORNER/CELL.lib``
     - ``build/lib/twindle__CORNER.lib``
     - ``twindle__CORNER``
   * - combinational
     - ``build/lib/extracted/CORNER/CELL.lib``
     - ``build/lib/twindle_comb__CORNER.lib``
     - ``twindle_comb__CORNER``

OpenSTA times an instance with the last library read that holds its cell, and the timed paths read the registers' file last. A combinational cell in that file would replace the shipped tables of the gated paths, which must keep them. ``make library-in-use`` therefore also reads each path design as the path flow does and fails unless ``report_dcalc`` and the calculator return the shipped table value for every instance that is not a register of the written file. The plain view writes registers only (``twindle_plain__CORNER``), and a combinational cell is refused there.

``make study-comb`` runs the three cells at both corners and writes the comb libraries. ``make study-comb-reference`` then runs ``signoff run signoff/twindle_comb.toml --only reference``, whose verdicts gate nothing, and writes the kit comparison and the points off the grid to ``build/reports/kit.comb.CORNER.txt`` and ``build/reports/unseen.comb.CORNER.txt``. ``make dcalc-check`` compares the calculator with ``report_dcalc`` on every comb library that is present.

Clear arc
---------

RESET_B to Q of dfrtp_4 is written as a ``clear`` arc (positive_unate, Q falling) and runs on ``char/decks/clear.sp``. D is held high, and the clock, ramped at the first input-transition index, loads a one. RESET_B then falls (Q falls) and rises, the clock loads a one again, and the second fall of RESET_B is the measured edge. The clock is low whenever RESET_B moves. The high phase of the clock is sized from the shipped CLK to Q tables and the low phase of RESET_B from the shipped clear tables, in the same way as the register deck. Four intrinsic delays of the clock arc follow each falling clock edge and each release of RESET_B, which leaves the recovery time before the next clock edge. Q must be within 2 % of its rail before the measured fall, before the release and at the end of the run. The step limit and the halving rerun are those of the register decks.

The arc has only ``cell_fall`` and ``fall_transition`` tables, and its input-transition index is that of the shipped clear group of the same corner. Its rows share the columns of the cell's result files, with ``-`` in the rise columns. The writer refuses a ``-`` or an empty field in a fall column, and a number in a rise column of a clear arc. A description is refused before anything runs when a clear deck carries another timing_type or sense, when the ff's clear is not asserted by the related pin going low, or when the held levels do not let the clock load a one. The points off the grid, the users' points and the split fit take the two falling kinds of the arc, and the datasheet writes none in its rise columns. A SPEF deck drives its net through the clock arc of the pin and never through the clear arc.

Constraint decks
----------------

Setup, hold, recovery and removal run on ``char/decks/constraint.sp``, one chunk for each constrained pin, timing type, edge, side state and related transition, over the three constrained transitions of the shipped table. The chunk searches each point by bisection inside its ``.control`` block, and ``char/run.tcl -points constraints`` writes its results to ``char/results/``, where they are committed. The stimulus, criterion, search and checks are described in the note Constraints.


Finished chunks
---------------

Every result file starts with one stamp line, for example::

    # stamp deck=... netlist=... cell=... models=... rows=...

The fields are the MD5 digests of the deck text (with the build folder taken out), of the netlist the deck includes, of the cell description, of the model library file named in ``.lib``, and of the lines below the stamp. A chunk is finished only when every field matches. Otherwise it runs again, and the bench prints which field changed, so a changed netlist, description or model file is simulated afresh and a chunk cut mid-row is simply rerun. A result edited by hand no longer matches its own digest and is rerun as well. The per-cell files that ``run.tcl`` assembles carry the digests of the netlist, the description and the model file as well as that of their rows. The writer refuses a file whose rows do not match, or whose inputs have changed since the bench ran, naming the file, and deletes the cell library it would have rewritten. ``make liberty`` always runs the bench first, so there a changed input is simulated again rather than refused.

Users' points
-------------

``run.tcl -points users`` runs the users' points in place of the grid. Each arc and side state is one chunk of 18 points, the six loads of the sweep at three input transitions: the first and the last shipped index, and the middle of the third interval, which the points off the grid use too. An index of fewer than four values has no third interval and is refused. Chunk results are named ``CELL/ARC.STATE.users.tsv`` and are gathered into ``CELL.users.tsv``, with the stamps, resume and failure reports of the grid run. A users' run writes no library and removes none, even when a chunk fails.

``accuracy.tcl users`` takes the slowest side state at each point, as the tables do, and looks up the shipped table of the same corner and the written per-cell table with the calculator. The error is (table - ngspice) / ngspice, so a positive error is a table slower than ngspice. Points beyond the last load index of the shipped table are extrapolated by the lookup from its last interval, and they are counted apart from the points inside it. The report gives, for each cell, arc, edge and table kind:

- the error of the shipped table at the lightest and heaviest load (1 and 223.6 fF) and at the last load of the sweep inside the shipped grid, at each of the three transitions,
- the error of the written table at 1 and 223.6 fF,
- the median error of both tables over the points inside the shipped grid and over those beyond it, with their counts.

The TSV beside the report holds one row per point and table kind with every figure, in ps, fF and %. ``make study-users`` runs both corners for the six cells, and ``make study-users-sample`` runs the cells of the ss sample and dlclkp_1 at tt, as CI does. The measured figures are in the note Users' corner study.

Failures
--------

- A chunk whose ngspice run exits with an error names the first line of the output that holds ``error``, because the log is left in a worker folder that the next chunk reuses.
- A deck template must hold every field that the bench fills, and every field must be filled. A template with ``.temp 27`` in place of ``{{TEMP}}`` is an error before anything runs.
- A failed bench deletes the per-cell libraries of the cells that failed and the merged library of their family and corner, and a bench that fails before running deletes those of every cell and corner it was asked for. Later steps (``make dcalc-check``, the datasheet, the Yosys mapping) then find no library rather than a stale one.
- A bench, ``write.tcl`` or merge given registers and combinational cells together fails before writing and names the cells of each family. It deletes the merged files of both families at the corners asked for, and a cell without a description counts for both.
