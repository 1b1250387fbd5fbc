Design review
=============

Each row below is a fault found in the plan with its failing case, its severity, the fix and the test or run that covers it. The faults were found before any design work by reviewers who had only the specification and the plan, and the figures of DR-1 to DR-9 come from their short runs as their findings record them. Where a fix belongs to a part that is not built yet, the row says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A ``write_path_spice`` deck ties dlclkp_1's GATE and dfrtp_4's RESET_B low, holds the launch D at Q's final value and uses 1e-4 ohm net resistors, so the clock never reaches the register and ngspice stops with "Timestep too small".
     - high
     - The path flow drives GATE and RESET_B to VDD, sets the opposite launch state on an earlier edge, windows the measures on the later edge and makes the resistors 1 ohm.
     - ``make timed-paths``, which repairs every deck (``flow/paths/repair.tcl``) and accepts an arrival only from a deck whose launch register switched on the measured edge. ``tests/paths.test`` checks each repair and the switching check on a canned deck.
   * - DR-2
     - With a propagated clock, OpenSTA 3.1 ignores ``set_clock_transition`` and times dlclkp_1 CLK to GCLK from a zero slew (113.8 ps against 142.3 ps at 0.1 ns).
     - high
     - The clock slew is set with ``set_input_transition`` on the clock port and read there by the calculator.
     - ``make dcalc-check`` compares every CLK to Q arc with ``report_dcalc`` in ideal mode (``set_clock_transition``) and in propagated mode (``set_input_transition`` on the clock port, with a wrong clock transition set to show it is ignored).
   * - DR-3
     - OpenSTA 3.1 links an instance to the first library read but times it with the last one, with no warning, so a register can be timed with the kit's tables.
     - high
     - Scripts read the shipped library first and the written one last, and a check confirms the written value for every register.
     - ``make library-in-use`` for every register of every written library, and ``twindle::library_of`` and ``twindle::arc_library`` in the calculator, which also keep OpenSTA's fallback to the linked library for an arc the written cell lacks.
   * - DR-4
     - A step limit set once per chunk from its slowest edge puts the fast corner of a table off by a factor of 2 to 3 (73.7 ps against 30.2 ps on the extracted dfxtp_1).
     - high
     - The step limit is set per point at one twentieth of its fastest edge, input ramp or output transition, and each chunk reruns its fastest point at half the limit, failing on a change over 0.5 % or 0.2 ps.
     - Step rule and halving tests in ``tests/method.test``, and the halving rerun in every chunk of every bench run.
   * - DR-5
     - At ss with a 5 ns ramp and 223.6 fF, Q settles 35.8 ns after the clock, so a fixed 40 ns window leaves the measure empty or catches the wrong edge.
     - high
     - The clock period is sized per point from a first estimate, and a point whose output is more than 2 % from its rail before the next edge is an error.
     - Settle tests in ``tests/method.test`` and ``tests/bench.test`` with a case just past 2 %, and the settle checks of every point.
   * - DR-6
     - The CI lines of the plan added up to 75 minutes against 60.
     - medium
     - The plain study runs a fixed sample in CI, chunks are scheduled longest first, and the budget is measured.
     - The measured budget in the Bench report.
   * - DR-7
     - signoff allows no missed median in its pending list, so the plain library cannot stand there as a signoff item.
     - medium
     - The plain view is a study outside the signed configuration, listed under the project key ``study:plain_library`` with its measured error.
     - ``signoff/pending``, printed by CI.
   * - DR-8
     - A corner dropped from the signed configuration gets no ``reference.CORNER.csv``, so the users' own corner would have no kit comparison.
     - medium
     - Study configurations run with ``--only reference`` for every view and corner outside the signed library.
     - ``signoff/twindle_plain.toml``, run by CI. Both extracted corners passed and are signed, so no extracted corner needs a study configuration today.
   * - DR-9
     - The lab report's 10 ps edge runs from 0 to 100 %, which is 6 ps from 20 to 80 %, and 223.6 fF lies beyond the kit's last load index.
     - low
     - The datasheet point is stated as the first shipped input-transition index, and the kit comparison keeps points beyond the kit's grid apart.
     - signoff compares at the kit's own index points, so 223.6 fF never enters the kit median. The Datasheet states its point as the first shipped input-transition index (0.01 ns) and 8.705 fF, and ``tests/datasheet.test`` compares the dfxtp_1 row with a separate 1 ps deck.

Second review
-------------

Two cases came from a second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - The kit median pooled over table kinds lets a bad arc pass. With seven arcs of 42 points in cell_rise at tt, the four CLK to Q arcs hold 168 of 294 points, so CLK to GCLK and latch D to Q can each be 40 % off while the pooled median stays under 10 %.
     - high
     - A class is one arc kind (CLK to Q, D to Q, GATE to Q, CLK to GCLK) with one table kind, and the median absolute error is gated in each class.
     - The per-class gate (``char/accuracy.tcl kit``, run by ``make accuracy``) and ``tests/accuracy.test``. With all six cells there are 16 classes. At ss_n40C_1v28 the class CLK to GCLK rise_transition stood at 25.6 % in ``make study-reference-full`` (2026-12-20), which the gate would catch on its own.
   * - SR-2
     - A pin capacitance with the charge divided by half the swing would be written twice too large, and no check compares capacitance with an independent value.
     - medium
     - The CLK pin of dfxtp_1 at tt is driven through a 50 kohm resistor in a second deck, and its charge is taken from the resistor's voltage. The suggested 50 % delay through the resistor gave 1.71 fF rising and 1.56 fF falling against 2.03 fF of charge (``tests/cases/pin_capacitance_rc.sp`` in ngspice, 2026-12-20), because the pin's charge is not linear in its voltage, so it cannot hold 10 %.
     - ``tests/capacitance.test``, within 2 % for rise and fall.

Review of the next parts
------------------------

A later review worked through the parts on the users' corner, combinational cells, SPEF loads and constraints. DR-10 and DR-13 are covered by the users' corner study and the constraints of the flip-flops, and DR-12 by the constraints of the flip-flops. DR-11 and DR-14 belong to the constraints of the latch, the clock gate and pulse width, which are not built yet and stand in ``signoff/pending`` under ``next:constraints``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - The CI measured at 27 min on 2 cores, with constraints (4752 transients at about 1.2 s and 132 model loads) and SPEF on top, came to about 84 min against 60.
     - high
     - Whatever runs too long for CI runs outside it, with a fixed sample in CI, and each issue measures the whole ``.ci/run`` on 2 cores. The users' corner study runs whole with ``make study`` and samples in CI the ss bench of three cells, the control cells at both corners, the users' points of four cell and corner pairs and two timed paths at ss. The constraints of the flip-flops run whole with ``make constraints`` and are committed with their stamps. CI checks every stamp, runs the committed brackets of one pin of each timing type again and reruns one chunk of each timing type whole (note Constraints).
     - The whole ``.ci/run`` on 2 cores (``taskset -c 0,1``) took 34 min 26 s at commit 5db701f on 2026-12-21, with 725 tests passed, and 35 min 47 s at commit 2d0b015 with the SPEF checks, with 891 tests passed (Bench report, Run time). CI_TIME_CONSTRAINTS
   * - DR-12
     - The kit's dfxtp_1 setup runs from -0.097 to +0.621 ns at tt within one table, so a bracket of 0 to 1 ns holds no failure at four points, and a bisection that assumes one returns a value one step above 0.
     - medium
     - Both ends of a long bracket (both full ramps and two intrinsic delays on either side of the clock) are run first, and exactly the fail end must fail. A bracket with no failure, two failures or its verdicts the wrong way round is an error for the point. Q must hold its old value at the clock edge.
     - ``tests/constraint_bench.test`` replay-2.1 (no failure), replay-2.2 (two failures) and replay-2.3 (the wrong way round), each of which stops the point, and the ends of the long bracket run in every point of ``make constraints`` and of CI's rerun.
   * - DR-13
     - Once inv_1 is written it would sit in ``twindle__tt_025C_1v80.lib``, which the path flow reads last, so OpenSTA and the calculator would time the combinational cells of the gated paths with our tables, where the specification keeps the shipped ones.
     - medium
     - Combinational cells are merged into ``twindle_comb__CORNER.lib``, which only the control-cell study and ``make dcalc-check`` read. The family comes from the cell description, and a bench or merge given both families fails.
     - ``make library-in-use``, which reads each design of ``designs/paths/`` as the path flow does and requires the shipped table value from ``report_dcalc`` and the calculator on every instance that is not a register of the written file. ``tests/in_use.test`` shows it failing with the comb file read last and with an inverter inside the registers' file, and ``tests/comb.test`` covers the families.

Review of the CI scope
----------------------

Measured chunk times put the extracted view of six cells at both corners at about 7240 chunk-seconds, about 60 minutes on 2 cores (the runs of the bench report, 2026-12-20). A change was put to one reviewer, given only the specification, the plan and the change: CI would build a fixed sample of four cells at both corners under a second configuration. The plan was fixed as below, and CI now builds and signs the whole signed library, which is all six cells at tt_025C_1v80.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - ss_n40C_1v28 in the signed sample fails the kit median on every run (the full six cells gave 13.2 % against 10 % in ``make study-ss study-reference-full`` on 2026-12-20), and a missed median cannot be pending.
     - high
     - Sign tt_025C_1v80 only, with all six cells (2325 chunk-seconds, about 19 minutes on 2 cores), list the ss corner by name with its measured error, and run a sample of the ss study (dfrtp_4 and dlclkp_1) in CI with ``--only reference``.
     - ``signoff/twindle.toml``, ``signoff/twindle_study.toml`` and the timed CI run in the Bench report.
   * - CR-2
     - A second configuration that includes ``twindle.limits.toml`` under another name would fail the lock check, and its pending rows would need its own name.
     - high
     - None needed. ``signoff run`` of a configuration named ``twindle_sample`` that includes the locked limits passed the lock check, and the change that removed the second signed configuration removes the pending question.
     - The lock check of every ``.ci/run``.
   * - CR-3
     - The rise and fall swap fault can target sdfxtp_1, which the proposed sample did not build, so the fault would change nothing in CI.
     - medium
     - Removed with CR-1, because sdfxtp_1 is built and signed in CI. The fault targets sdfxtp_1.
     - The ``rise_fall_swap`` fault of ``signoff/twindle.toml``.
   * - CR-4
     - With one side state per sampled cell, CI would never exercise the slowest-state merge or the scan and enable flip-flops.
     - medium
     - Removed with CR-1. The merge also has unit tests with unequal values in both orders.
     - ``tests/writer.test``, ``tests/cells.test`` and signoff on sdfxtp_1 in CI.
   * - CR-5
     - Nothing forces the full run outside CI, so a changed cell description could leave a committed verdict stale.
     - medium
     - Only the ss study runs outside CI now. CI reruns its sample on every landing, and the pending row names the run that gave its figures. No digest check was added.
     - The ss sample of every ``.ci/run``.
   * - CR-6
     - The CI total on 2 cores was neither stated nor measured for six cells.
     - low
     - The whole ``.ci/run`` is timed on 2 cores and the figure is in the bench report. A time-out in seconds was not added, because limits are counts.
     - The timed run in the Bench report.

Review of the constraint method
-------------------------------

The constraint method as built (note Constraints) was put to one reviewer, given only the specification, the plan and the method note, with short ngspice runs on the extracted netlists. Nine faults were shown. The method was fixed before the full run that is committed, and the runs that the table names were made after the fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CM-1
     - The note let RESET_B fall while the clock was high, so the clock fell and rose again while reset was held. dfrtp_4 at tt, CLK 10 ps, RESET_B 500 ps, D high: removal 345 to 350 ps with that history, against 420 to 430 ps with RESET_B falling while the clock is low and 436 ps in the kit, 19 % on the optimistic side.
     - high
     - Inputs that move after the load move once the clock has fallen, so reset is asserted while the clock is low and the clock does not toggle while it is held.
     - ``tests/constraint_bench.test`` timeline-1.5 (every grid point at both corners moves its inputs after the falling clock ramp) and the committed removal at CLK 10 ps and RESET_B 500 ps, 427.8 ps against the kit's 436.0 ps (``make constraints``, 2026-12-21).
   * - CM-2
     - The note did not say where the earliest constrained edge starts. Placed after the first clock edge plus one high phase only, a D ramp of 1.5 ns at tt (long offset 3.06 ns) starts before the first clock edge, Q is loaded wrong and the point stops as a bracket error.
     - high
     - None needed in the timeline, which starts the earliest constrained ramp two intrinsic delays after the first clock ramp, or after the ramp of the inputs that move after the load. The note now says so. A wrong load is caught by the check that Q is at its old rail at the measured clock edge, in every run.
     - timeline-1.1 and timeline-1.5 over every grid point of both corners.
   * - CM-3
     - Every ss transient prints ``Warning: Eta0 = -0.0286127 is negative.`` (5 times a transient for dfxtp_1, 8 for dfrtp_4, 11 for edfxtp_1 and 9 for sdfxtp_1), so the rule that any warning stops a constraint chunk stops every ss chunk.
     - high
     - That exact text with a negative value is tolerated and counted. Every other warning still stops the chunk, the PWL warning among them.
     - messages-1.1 to 1.3 and ``make constraints-study`` of 2026-12-21, whose 30 chunks of dfxtp_1 and dfrtp_4 at ss ran with no failure.
   * - CM-4
     - A check judged on Q holding its level (removal, DE falling before or rising after the clock) has no reference delay, yet the half-step check and CI's confirmation compared one.
     - medium
     - Such a check has no reference. The half-step check and the confirmation judge its widened bracket's verdicts alone, and the note says so.
     - check-2.1, and the removal table of the CI sample.
   * - CM-5
     - With ``char/results/extracted/tt_025C_1v80`` deleted, ``make liberty`` wrote a library without constraints and the stamp check passed on no files.
     - medium
     - ``make liberty`` requires the constraints of every flip-flop at the signed corner, and the stamp check requires them at the signed corner and the study cells at ss and refuses a folder of any other corner.
     - committed-3.1 and committed-3.2.
   * - CM-6
     - The note left out the latch, the clock gate, min_pulse_width and the fine sweep of the plan without saying so. At tt, dlclkp_1 passes a full GCLK pulse of 157.9 ps with GATE falling 100 ps before CLK, so a pushout verdict alone would pass it.
     - medium
     - The note names what is not written, which stands in ``signoff/pending`` under ``next:constraints``. The fine sweeps of one point of each timing type are hand-written decks.
     - ``tests/constraint_sweep.test`` and the ``next:constraints`` row printed by CI.
   * - CM-7
     - ngspice substitutes a vector with six significant digits, so an edge moved by an absolute time near 12 ns moves in steps of 0.01 ps and near 40 ns in 0.1 ps.
     - low
     - None. The offset is a parameter rounded to six digits of its own value, and only the sampling time passes through the substitution, at most 0.01 ps under 10 ns. The note says so.
     - The half-step check of every chunk.
   * - CM-8
     - For a negative shipped value (dfxtp_1 setup at ss, -1.589 ns) the note's "10 % of the shipped value" and "0.25 % of its pass end" could be read as a bracket of 20 ps or of 159 ps, and a deck and a parser that read them differently would disagree.
     - low
     - The note speaks of magnitudes and of a half-width on either side of the estimate, as the deck and the parser compute them.
     - resolution-1.4 and replay-1.2 with a negative boundary.
   * - CM-9
     - The plan's budget of 55 core-minutes at tt is low by about 3 times, and ss has no row although CI checks its stamps.
     - low
     - The full runs were timed and the figures are in the Bench report.
     - ``make constraints`` took 4487 s on 7 workers at tt (30 881 chunk-seconds) and ``make constraints-study`` 5411 s on 5 workers for two cells at ss (26 656 chunk-seconds), on a machine shared with other runs on 2026-12-21. CI's part is timed in the Bench report (Run time).

Review of the SPEF method
-------------------------

The effective capacitance of the plan (a charge match of a ramp of the table's transition) missed 34 of the first 128 figures of the SPEF cases against ngspice, so the method was changed to two Thevenin drivers (note Calculator, SPEF loads). One reviewer was given only the specification and the plan with the changed method, after the first version of the change was built. The reviewer built the method again in short runs on the kit's plain inv_1 and inv_4 netlists, each with a 31-point table of its own, on pi nets of 2 and 5 kohm, and checked a coupling case in ``sta``. The figures of R-1 to R-8 come from those runs. The rows give the fix that was made and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - An inv_4 driving the 2 kohm pi at 0.04 ns, output falling. The wire takes 82.7 ps in ngspice against an Elmore delay of 100 ps, so the load-pin arrival is 17.4 % late (30.5 % on a 5 kohm pi). The judged drivers had 1x output stages only.
     - high
     - Each load pin is taken behind one pole of its Elmore delay on the second driver's waveform, and the clock-port net behind one pole on an ideal ramp. dfrtp_4, whose output stage is that of inv_4, drives every case.
     - ``make spef-cases``: the load arrivals of dfrtp_4 on the pi and the 5 kohm pi lie within the bound, and the worst load arrival of all 240 figures is -6.54 %. ``tests/spef.test`` ``ceff-1.3``, ``ceff-1.4`` (against a second computation) and ``thevenin-1.7`` (the port by hand).
   * - R-2
     - The root sum of squares for the load-pin transition gave inv_1 at 0.04 ns falling 278.8 ps against 296.6 ps (-6.0 %), and 12 of 24 cases beyond 5 %.
     - medium
     - The load-pin transition is the 20 to 80 % time of the waveform of R-1. The remaining misses are listed.
     - ``make spef-cases``: the misses on load-pin transitions stand under ``spef:cases`` (worst +12.24 % on the 5 kohm pi, +8.7 % for dfrtp_4 on the line).
   * - R-3
     - A table made from an ideal driver (80 ps behind 3 kohm): the first driver recovers it and the delay, while the second driver's resistance (ln 2 times the delay slope) gives a driver-pin transition 40.6 % short on the 2 kohm pi.
     - medium
     - None found. None of the reviewer's alternatives (the slope over ln 2, the transition slope over ln 4, the first driver) passed on real cells. The rule stays a measured correction, and the miss is listed.
     - ``tests/spef.test`` ``thevenin-2.2`` (-40.7 %), listed under ``spef:ideal_thevenin``, and the driver-pin rows of the 5 kohm pi in ``make spef-cases``.
   * - R-4
     - Under strong shielding the first driver is pessimistic: inv_1 at 0.04 ns falling on a 5 kohm pi, 59.9 ps against 48.2 ps at the driver pin (+24 %).
     - medium
     - The 5 kohm pi is a case of its own, judged at the driver pin and at the load pin apart.
     - ``make spef-cases``: the driver delay of inv_1 there is -9.45 % in our calculator (ngspice 52.1 ps), listed under ``spef:cases``.
   * - R-5
     - A table whose transition falls with the load (xor3_1 C to X fall_transition at tt and 1.5 ns, 102.20 ps at 0.5 fF and 101.31 ps at 1.295 fF) leaves no driver of non-negative resistance, and a flat delay table gives a resistance of 0.
     - low
     - Such a net takes its total capacitance, the table's transition there and the Elmore delay to its load pins.
     - ``tests/spef.test`` ``thevenin-1.6`` with a falling and a flat table.
   * - R-6
     - With 10 fF of coupling listed only in net a's section, ``report_net`` in sta gives 15 fF on a and 5 fF on b, where grounding at both ends would give b 15 fF and stop the capacitance check.
     - low
     - None needed in the reader, which parses each net's own section and so grounds a coupling at the node of the net that lists it, as sta does. The note Calculator now says so.
     - ``tests/spef.test`` ``spef-read-1.15`` and ``sta-1.4`` (the same wire capacitance in sta and the calculator with the coupling listed once), and ``spef-read-1.3`` with it listed twice.
   * - R-7
     - The own cases are held to 5 % or 2 ps as listed misses, so a 17 % error never fails CI, while the specification holds direct runs to that bound.
     - medium
     - None. The issue of the SPEF loads makes the timed paths with wires the gate and the own cases a listed comparison, with every miss in ``signoff/pending``.
     - ``make timed-paths-spef`` in ``make check`` and the ``spef:cases`` row printed by CI.
   * - R-8
     - The Budgets table of the plan gives 50 min on 2 cores for CI after constraints and SPEF, where its own lines add up to 58 min.
     - low
     - The plan is not ours to edit. Each issue measures the whole ``.ci/run`` on 2 cores.
     - The CI time in the Bench report and in the closing note.
