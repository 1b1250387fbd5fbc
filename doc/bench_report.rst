Bench report: CLK to Q of dfxtp_1 and dfrtp_4
=============================================

The figures below come from two runs on 2026-12-20, on a machine of 8 cores:

* ``bash .ci/run`` in a clean clone with an empty HOME (extracted view at both corners, the plain sample, tests, signoff and the accuracy gates), 4 min 24 s of wall time.
* ``make study-plain JOBS=8`` followed by ``make study-reference-full`` for the whole plain study.

Sign-off
--------

``signoff run signoff/twindle.toml`` gave SIGNOFF PASS with both corners in the signed library. The liberty, logic, arcs and reference checks passed (42 of 42 arcs items), and signoff notes that the library leaves out setup and hold of D and the RESET_B to Q arc of dfrtp_4, which this release does not characterise.

The plan expected ss_n40C_1v28 to miss the kit median, from a measurement of dfxtp_1 alone. dfxtp_1 is still the furthest cell there (15.8 %), but signoff's median pools both cells and comes to 7.8 %, so the corner is signed.

.. list-table:: Kit median, extracted view (signoff, bar 10 %)
   :header-rows: 1

   * - Corner
     - Pooled median
     - Furthest cell
   * - tt_025C_1v80
     - 3.9 %
     - dfxtp_1, 5.0 %
   * - ss_n40C_1v28
     - 7.8 %
     - dfxtp_1, 15.8 %

Our own gate takes the median of the absolute error in each class of arc kind and table kind, with a bar of 25 %. The signed error is own minus kit over kit, at the kit's index points, 77 points per class.

.. list-table:: Kit median per class, extracted view
   :header-rows: 1

   * - Class
     - tt_025C_1v80
     - ss_n40C_1v28
   * - CLK to Q cell_rise
     - 2.6 % (median +1.7 %)
     - 9.6 % (median -9.6 %)
   * - CLK to Q cell_fall
     - 5.5 % (median +5.5 %)
     - 3.3 % (median -1.2 %)
   * - CLK to Q rise_transition
     - 4.2 % (median +4.2 %)
     - 2.8 % (median -1.6 %)
   * - CLK to Q fall_transition
     - 4.8 % (median +1.8 %)
     - 7.9 % (median -7.9 %)

``make accuracy`` writes the histograms of each class to ``build/reports/kit.CORNER.txt``.

Plain study
-----------

The kit's plain netlists carry no diffusion areas and no wiring, and their CLK to Q delays come out 30 to 40 % faster than the kit's tables. The plain library is therefore a study and stands in ``signoff/pending`` as ``study:plain_library``.

.. list-table:: Kit comparison, plain view (both cells)
   :header-rows: 1

   * - Corner
     - Pooled median (signoff, bar 25 %)
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - tt_025C_1v80
     - 24.8 %
     - 32.5 %
     - 31.8 %
     - 13.4 %
     - 15.5 %
   * - ss_n40C_1v28
     - 32.5 %
     - 39.9 %
     - 39.8 %
     - 21.3 %
     - 31.3 %

Every class is biased low (median error -32.5 % and -39.9 % for cell_rise), as the missing parasitic capacitance would make them.

Points off the grid
-------------------

Each arc is run directly in ngspice at four points the tables never saw: the middle of an inner interval on both axes, and of the last interval of the transition axis, the load axis and both. The written table is looked up bilinearly at the same point.

.. list-table:: Worst error off the grid (bar 5 % or 2 ps)
   :header-rows: 1

   * - Corner
     - dfxtp_1
     - dfrtp_4
   * - tt_025C_1v80
     - cell_fall -1.62 % (-8.1 ps)
     - cell_fall -1.43 % (-12.5 ps)
   * - ss_n40C_1v28
     - cell_fall -1.00 % (-34.4 ps)
     - cell_fall -0.99 % (-52.2 ps)

The largest errors lie in the last transition interval, where delay is slightly convex in the input transition. No grid point was added.

Run time
--------

A chunk is one ngspice process. It loads the models once, runs six loads and a halving rerun of its fastest point. The times below were taken with 8 chunks running at once, so they include the slowdown of a loaded machine.

.. list-table::
   :header-rows: 1

   * - Item
     - Measured
   * - Model load (one process, ``op`` only)
     - 7.1 s at tt, 7.5 s at ss
   * - One transient, extracted view
     - 2.3 s at tt, 6.7 s at ss (mean over 113 transients each)
   * - Extracted view, 2 cells at 2 corners
     - 36 chunks, 1277 chunk-seconds, 198 s of wall time on 8 cores
   * - Plain sample (dfxtp_1 at tt)
     - 9 chunks, 144 chunk-seconds, 29 s on 8 cores
   * - Whole plain study (2 cells at 2 corners)
     - 36 chunks, 193 s on 8 cores
   * - signoff run
     - 12 s on 8 cores
   * - ``.ci/run`` as a whole
     - 4 min 24 s on 8 cores, 24 min of processor time

On 2 cores the same CI should take about 13 minutes, from its processor time. The step rule sets the cost: at the first input-transition index (10 ps) the step limit is 0.5 ps over the whole transient, and at ss the chunk of that index holds 740,000 time points. The plan's budget of 25 minutes for six cells at two corners on 2 cores does not hold at this rate. Two cells took 1277 chunk-seconds, so six would take about 32 minutes on 2 cores, and the remaining cells need their own decks before the figure is known.
