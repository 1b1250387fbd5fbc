Bench report
============

The bench writes CLK to Q of dfxtp_1, dfrtp_4, sdfxtp_1 and edfxtp_1, D to Q and GATE to Q of dlxtp_1, and CLK to GCLK of dlclkp_1, from the netlists that ``signoff extract`` gives. The figures below come from runs on 2026-12-20 on a machine of 8 cores:

* ``make`` and ``signoff run signoff/twindle.toml`` for the signed library,
* ``make study-ss study-plain study-reference-full JOBS=7`` for the ss_n40C_1v28 study and the whole plain study,
* ``bash .ci/run`` in clean clones with an empty HOME, once with 8 cores and once pinned to 2 cores (``taskset -c 0,1``) for two cells, which gave the chunk times.

Signed library
--------------

The signed library is tt_025C_1v80 with all six cells. ``signoff run signoff/twindle.toml`` of 2026-12-21, on the library with the RESET_B to Q clear arc of dfrtp_4 and the constraints of the four flip-flops, gave logic 6 of 6, arcs 106 of 106 and reference passed, and the only open item of liberty is the ss_n40C_1v28 corner, which stands in ``signoff/pending``. signoff notes that the library leaves out the setup and hold of D of dlxtp_1 and of GATE of dlclkp_1, which this release does not characterise. It no longer notes the flip-flops' setup, hold, recovery, removal or the clear arc. The constraints and their run are described in the note Constraints.

The kit median at tt_025C_1v80 is 4.6 % over 1092 entries (bar 10 %) in the run of 2026-12-21, and edfxtp_1 is the furthest cell at 6.4 %. It was 4.7 % over 1008 entries before the clear arc added its 84. Our own gate takes the median of the absolute error in each class of arc kind and table kind, with a bar of 25 %.

.. list-table:: Kit median per class at tt_025C_1v80 (signed error in brackets)
   :header-rows: 1

   * - Arc
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - CLK to Q (147 points)
     - 3.1 % (+2.7)
     - 4.6 % (+4.6)
     - 10.9 % (+10.9)
     - 4.1 % (+1.8)
   * - D to Q (35 points)
     - 6.1 % (+6.1)
     - 6.6 % (+6.6)
     - 13.6 % (+13.6)
     - 3.7 % (-1.8)
   * - GATE to Q (35 points)
     - 4.4 % (+4.4)
     - 4.3 % (+4.3)
     - 13.6 % (+13.6)
     - 3.9 % (-1.8)
   * - CLK to GCLK (35 points)
     - 3.3 % (+3.3)
     - 0.8 % (+0.2)
     - 8.6 % (+8.6)
     - 2.6 % (-2.6)
   * - RESET_B to Q (42 points)
     - none
     - 1.0 % (+0.8)
     - none
     - 5.1 % (+3.0)

The rise transition is the largest class at every arc, and always slower than the kit.

.. list-table:: Worst error off the grid at tt_025C_1v80 (bar 5 % or 2 ps)
   :header-rows: 1

   * - Cell
     - Arc
     - Worst
   * - dfxtp_1
     - CLK to Q
     - cell_fall -1.62 % (-8.1 ps)
   * - dfrtp_4
     - CLK to Q
     - cell_fall -1.43 % (-12.5 ps)
   * - sdfxtp_1
     - CLK to Q
     - cell_fall -1.63 % (-8.1 ps)
   * - edfxtp_1
     - CLK to Q
     - fall_transition -2.24 % (-3.4 ps)
   * - dlxtp_1
     - D to Q
     - cell_fall -1.36 % (-7.4 ps)
   * - dlxtp_1
     - GATE to Q
     - cell_fall -1.66 % (-7.2 ps)
   * - dlclkp_1
     - CLK to GCLK
     - cell_rise -2.77 % (-7.7 ps)

Each arc is run directly at four points the tables never saw (the middle of an inner interval on both axes, and of the last interval of either axis and of both), and its slowest side state is compared with a bilinear lookup in the written table. No grid point was added.

The slowest side state of sdfxtp_1 is not the same everywhere. The rise_fall_swap fault uses sdfxtp_1, whose edges differ most at the points signoff samples (fall transition 0.952 ns against a rise transition of 2.361 ns, and fall delay 1.103 ns against 2.006 ns, at 282 ps and 223.6 fF).

The ss_n40C_1v28 study
----------------------

The plan expected ss_n40C_1v28 to miss the kit median, and with six cells it does: 13.2 % over 1008 entries against 10 %. With dfxtp_1 and dfrtp_4 alone it had passed at 7.8 %, because dfrtp_4 lies at 4.9 %. The corner is a study and stands in ``signoff/pending`` by name.

.. list-table:: Kit median per cell at ss_n40C_1v28
   :header-rows: 1

   * - dfxtp_1
     - dfrtp_4
     - sdfxtp_1
     - edfxtp_1
     - dlxtp_1
     - dlclkp_1
   * - 15.8 %
     - 4.9 %
     - 16.0 %
     - 17.7 %
     - 11.1 %
     - 14.5 %

The transitions carry the error. The rise transition is 22.5 to 25.6 % slower than the kit in every arc kind (CLK to GCLK 25.6 %, over the 25 % class bar), and the fall transition 14.0 to 19.0 % faster. The delay classes lie between 5.9 and 10.7 %. The points off the grid stay within 5 % at ss too, the worst being edfxtp_1 fall_transition at -4.56 %.

Plain study
-----------

The kit's plain netlists carry no diffusion areas and no wiring. Their delays come out 20 to 40 % faster than the kit's tables, as the missing parasitic capacitance would make them.

.. list-table:: Kit comparison of the plain view, six cells
   :header-rows: 1

   * - Corner
     - Pooled median (bar 25 %)
     - Classes over 25 %
   * - tt_025C_1v80
     - 20.7 %
     - CLK to Q cell_rise 32.6 %, cell_fall 31.7 %; GATE to Q cell_fall 34.3 %, cell_rise 25.6 %
   * - ss_n40C_1v28
     - 32.1 %
     - 11 of 16 classes, up to 40.8 % (CLK to Q cell_fall)

Control cells
-------------

inv_1, nand2_1 (A to Y with B at 1, B to Y with A at 1) and buf_2 were run on the combinational deck at both corners with ``make study-comb JOBS=2`` and compared with the kit by ``make study-comb-reference`` on 2026-12-20. They are a study and are not signed. ``signoff run signoff/twindle_comb.toml --only reference`` gave a kit median of 8.3 % over 588 entries at tt_025C_1v80 (nand2_1 furthest at 8.8 %) and 23.2 % over 560 entries at ss_n40C_1v28 (inv_1 furthest at 32.5 %), against the 10 % bar of a signed corner.

.. list-table:: Kit median per class of the control cells (signed error in brackets, classes over 25 % marked)
   :header-rows: 1

   * - Class
     - tt_025C_1v80
     - ss_n40C_1v28
   * - A to Y cell_rise (inv_1 and nand2_1)
     - 19.4 % (+19.4)
     - 27.8 % (+27.8), over
   * - A to Y cell_fall
     - 5.1 % (-2.8)
     - 25.4 % (-25.4), over
   * - A to Y rise_transition
     - 19.9 % (+19.9)
     - 35.4 % (+35.4), over
   * - A to Y fall_transition
     - 4.4 % (+3.5)
     - 29.1 % (-29.1), over
   * - B to Y cell_rise (nand2_1)
     - 17.8 % (+17.8)
     - 26.4 % (+26.4), over
   * - B to Y cell_fall
     - 2.5 % (+1.5)
     - 24.6 % (-24.6)
   * - B to Y rise_transition
     - 20.9 % (+20.9)
     - 30.0 % (+30.0), over
   * - B to Y fall_transition
     - 7.1 % (+7.1)
     - 28.5 % (-28.5), over
   * - A to X cell_rise (buf_2)
     - 3.9 % (+1.5)
     - 6.6 % (-2.5)
   * - A to X cell_fall
     - 9.2 % (+9.2)
     - 7.1 % (+7.1)
   * - A to X rise_transition
     - 10.1 % (+10.1)
     - 16.6 % (+16.6)
   * - A to X fall_transition
     - 3.4 % (+3.4)
     - 16.1 % (+6.5)

At tt the output rise of inv_1 and nand2_1 is 18 to 21 % slower than the kit in delay and transition, while their fall lies within 8 %. At ss the classes of inv_1 and nand2_1 miss the 25 % class bar in seven of eight, with rises slower and falls faster than the kit. buf_2, whose output is driven by a second stage, stays within 17 % at both corners. The class A to Y pools inv_1 and nand2_1, as the classes of the registers pool the four flip-flops.

.. list-table:: Worst error off the grid of the control cells (a study, bar 5 % or 2 ps)
   :header-rows: 1

   * - Cell
     - Arc
     - tt_025C_1v80
     - ss_n40C_1v28
   * - inv_1
     - A to Y
     - cell_fall -8.66 % (-10.8 ps), miss
     - rise_transition +6.27 % (+37.8 ps), miss
   * - nand2_1
     - A to Y
     - cell_fall -6.83 % (-12.0 ps), miss
     - rise_transition +6.40 % (+39.5 ps), miss
   * - nand2_1
     - B to Y
     - cell_fall -6.61 % (-11.6 ps), miss
     - rise_transition +6.41 % (+39.7 ps), miss
   * - buf_2
     - A to X
     - cell_rise -3.41 % (-8.6 ps)
     - fall_transition +2.63 % (+3.6 ps)

Every miss lies at the middle of the last input-transition interval (1075 ps at tt, 3387 ps at ss), where the delay of a single-stage cell bends with the input slope. Six of the seven are at 5.83 fF, and the seventh is the fall transition of inv_1 at ss at 149.7 fF. No grid point was added, because the cells are a study here. At tt, 1.5 ns and 1 fF, the output of inv_1 passes its midpoint 3.4 ps before its input does, so a combinational deck keeps a negative delay. The first bench run failed that chunk under the register rule of positive delays, and the rerun after the change wrote it.

The bench ran 70 chunks in 296 s with 2 workers while other bench runs shared the machine, 595 chunk-seconds in all (264 at tt and 331 at ss, the failed chunk and its rerun included). ``make dcalc-check`` compared the calculator with ``report_dcalc`` on both comb libraries (528 values each, no failure), and ``make library-in-use`` found the shipped value on all 11 combinational instances of the three path designs at both corners (135 values at each, largest difference 0.002 ps at tt and 0.016 ps at ss).

Run time
--------

A chunk is one ngspice process. It loads the models once and runs six loads and a halving rerun of its fastest point. Its cost is set by the step rule, because at the first input-transition index (10 ps) the step limit is 0.5 ps over the whole transient.

.. list-table:: Chunk-seconds of the extracted view
   :header-rows: 1

   * - Cell
     - tt_025C_1v80
     - ss_n40C_1v28
   * - dfxtp_1
     - 235
     - 434
   * - dfrtp_4
     - 225
     - 498
   * - sdfxtp_1 (four side states)
     - 1110
     - 2426
   * - edfxtp_1
     - 274
     - 636
   * - dlxtp_1 (two arcs)
     - 330
     - 645
   * - dlclkp_1
     - 151
     - 274

dfxtp_1 and dfrtp_4 were timed with 2 workers on 2 cores, the other cells with 6 workers on 6 cores. The model library takes 7.1 s to load at tt and 7.5 s at ss, and one transient of the extracted view took 2.3 s at tt and 6.7 s at ss (mean of 113 each, 8 chunks at once). The two smallest input transitions make 55 % of the ss time.

The six cells at both corners add up to about 7240 chunk-seconds, about 60 minutes on 2 cores, which does not fit CI's 60 minutes with the tests. CI therefore builds the signed library whole (2325 chunk-seconds at tt) and fixed samples of the two studies (dfrtp_4 and dlclkp_1 at ss, 772 chunk-seconds, and the plain dfxtp_1 at tt, 210). The whole ``.ci/run`` with two cells took 15 min 15 s on 2 cores. With six cells, both study samples and the timed paths it took 27 min 6 s on 2 cores (``taskset -c 0,1``, 50 min of processor time, at the commit that added the path tests' ngspice output as a fixture). After the bench was split by concern and moved onto the calculator's Liberty reader, the whole ``.ci/run`` took 19 min 13 s on 2 cores (``taskset -c 0,1``, 36 min of processor time, at commit 3d7271b, 2026-12-20), and ``make check`` alone on a fresh clone took 7 min 24 s on 4 cores. Generating all 344 decks of both views and corners without simulating them took 2.7 s, against 17 s with the old header parser (both timed on 2026-12-20 on the same build).

The users' corner study added fixed samples to CI: dfxtp_1 joined the ss sample for the timed paths at ss, and the control cells at both corners, the users' points of dfxtp_1, dfrtp_4 and dlclkp_1 at ss and of dlclkp_1 at tt, and the paths reset_launch and gated_clock at ss run on every landing. The whole ``.ci/run`` then took 34 min 26 s on 2 cores (``taskset -c 0,1``, at commit 5db701f on 2026-12-21, 725 tests passed) while other runs used the remaining cores of the machine.

The SPEF loads added the 24 ngspice decks of the SPEF cases (74.7 s on 2 workers in CI), the timed paths with wires (41.6 s), the study of the long gate nets with the shipped and the bench's own gate tables (25.5 s and 24.7 s), OpenSTA's figures on the cases and 164 more tests. The whole ``.ci/run`` then took 35 min 47 s on 2 cores (``taskset -c 0,1``, at commit 2d0b015 on 2026-12-21, 891 tests passed, SIGNOFF OPEN) while other runs used the remaining cores of the machine.

.. list-table:: Parts of that run on 2 workers
   :header-rows: 1

   * - Part
     - Chunks
     - Time
   * - ss sample, dfxtp_1, dfrtp_4 and dlclkp_1
     - 27
     - 431 s
   * - plain sample, dfxtp_1 at tt
     - 9
     - 72 s
   * - control cells at both corners
     - 70
     - 274 s
   * - signed library, six cells at tt
     - 86
     - 684 s
   * - users' points, three cells at ss and dlclkp_1 at tt
     - 4
     - 249 s
   * - timed paths at ss, two designs, twice
     - 8 decks
     - 54 s of ngspice

The rest, about 5 minutes, is extraction, the tests, the ``report_dcalc`` comparison, the timed paths at tt, signoff and the study reports. The whole study outside CI took about 17 000 chunk-seconds in the runs of 2026-12-20 and 2026-12-21, on a machine shared with other runs: the ss library of six cells 6234, the trend registers at five supplies 4593 (1112 at 1.35 V down to 625 at 1.76 V), the control cells at seven corners 2225 and the users' points 1866, with the tt library and the probe besides.
