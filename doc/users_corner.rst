Users' corner study
===================

The always-on logic runs at ss_n40C_1v28, the lowest supply among the kit's shipped hd corners. This note measures how the shipped tables of that corner interpolate and extrapolate at the users' light and heavy loads, and how far they sit from transistor-level runs. The tt_025C_1v80 tables are measured the same way, as the reference. Every figure comes from our own ngspice runs on the netlists that ``signoff extract`` gives, with the combined sky130 model library. Unless a paragraph names another run, the figures come from ``make study JOBS=6`` on 2026-12-21 at commit 5db701f, which found the chunks of earlier runs finished under unchanged stamps (the same decks, netlists, cell descriptions and models) and wrote the reports in ``build/reports/``, the logs in ``build/logs/`` and the plots in ``doc/plots/``.

What it means for margins at 1.28 V
-----------------------------------

A positive error below is a shipped table slower than ngspice, which is pessimistic for setup and optimistic for hold. The points are those of the table in the next section.

* CLK to Q rise of the _1 flip-flops (dfxtp_1, sdfxtp_1) is pessimistic by about 33 % at 1 fF and optimistic by about 13 % at 223.6 fF. A register that drives a long net at 1.28 V gets its rise arrival 13 % too early from the shipped table. Its fall delay runs the other way, optimistic by 13 % at 1 fF and pessimistic by 12 % at 223.6 fF.
* edfxtp_1 is optimistic on rise at every load (-14.5 % at 1 fF, -23.2 % at 223.6 fF) and pessimistic on fall (+21 and +29 %).
* dfrtp_4 is pessimistic everywhere, by at most 11.6 % on delay, so margins timed with its shipped tables hold.
* CLK to GCLK of dlclkp_1, the users' gated clock, is close at 1 fF (+5.2 % rise) but optimistic by 18 % on rise at 223.6 fF. A clock gate that drives many sinks at 1.28 V has its gated-clock rise arrival 18 % too early in the shipped table.
* Every _1 output rise transition is optimistic by 16 to 26 % at every load. The fall transition of dfxtp_1, sdfxtp_1, dlxtp_1 and dlclkp_1 is pessimistic by 42 to 46 % from 75.79 fF up (edfxtp_1 by 29 %). A downstream cell timed from these slews sees the rise too sharp and the fall too slow.
* The extrapolation beyond the shipped grid adds 6 to 10 points of optimism to the rise delay of the _1 cells (dfxtp_1 -3.7 % at 75.79 fF, -13.1 % at 223.6 fF). The transition errors are already there inside the grid, so they lie in the shipped tables and not in the extrapolation.
* The control cells tell the same story, and more strongly. Our inv_1 rise delay is 44 % slower than the shipped table at 1.28 V and its fall delay 25 % faster, in the medians of the kit comparison below. The timed paths at 1.28 V came out 2 to 10 % optimistic with the shipped gate tables, and within 1 % with the bench's own.

At tt the medians of the shipped tables' error inside the grid lie between -12.9 and +2.5 %, and the rise delay extrapolated to 223.6 fF is optimistic by 6.6 to 15.5 % over the three transitions.

Shipped tables at the users' points
-----------------------------------

Every written arc is run directly in ngspice on the extracted netlist, at each side state, at the six loads of the sweep (1 to 223.6 fF) and three input transitions: the first shipped index (10 ps), the middle of the third interval (151.5 ps at ss, 87.8 ps at tt) and the last shipped index (5 ns at ss, 1.5 ns at tt). The slowest state is kept at each point, as in the written tables. The shipped table of the same corner and the written table are both looked up by the calculator, and the error is (table - ngspice) / ngspice. The shipped tables of the _1 cells end at 90.8 to 99.96 fF at ss and 152.9 to 171.2 fF at tt, so 223.6 fF is extrapolated from their last interval, and points beyond the last load index are kept apart from those inside it. dfrtp_4 ends at 289.2 fF (ss) and 551.2 fF (tt), and all its points are inside.

The users' points are 20 chunks, 180 points at each corner with every side state of sdfxtp_1 and both arcs of dlxtp_1 counted apart, and the reports are ``build/reports/users.CORNER.txt`` and ``.tsv``. The reports give every transition, the error at the last load inside the grid and the written tables. The tables below are at the middle transition.

.. list-table:: Shipped table error at ss_n40C_1v28, 151.5 ps input transition (points counted in brackets)
   :header-rows: 1

   * - Cell and arc
     - Table
     - 1 fF
     - 75.79 fF
     - 223.6 fF
     - Median inside
     - Median beyond
   * - dfxtp_1 CLK to Q
     - rise delay
     - +33.4 %
     - -3.7 %
     - -13.1 %
     - +20.3 % (15)
     - -13.1 % (3)
   * - dfxtp_1 CLK to Q
     - fall delay
     - -12.8 %
     - -1.3 %
     - +12.1 %
     - -8.7 % (15)
     - +12.3 % (3)
   * - dfxtp_1 CLK to Q
     - rise transition
     - -19.1 %
     - -20.4 %
     - -20.3 %
     - -20.6 % (15)
     - -20.7 % (3)
   * - dfxtp_1 CLK to Q
     - fall transition
     - -6.3 %
     - +44.4 %
     - +44.7 %
     - +17.8 % (15)
     - +44.7 % (3)
   * - dfrtp_4 CLK to Q
     - rise delay
     - +10.8 %
     - +8.7 %
     - +6.3 %
     - +10.8 % (18)
     - none
   * - dfrtp_4 CLK to Q
     - fall delay
     - +1.0 %
     - +2.7 %
     - +5.1 %
     - +2.7 % (18)
     - none
   * - dfrtp_4 CLK to Q
     - rise transition
     - +3.2 %
     - +1.6 %
     - +2.0 %
     - +2.6 % (18)
     - none
   * - dfrtp_4 CLK to Q
     - fall transition
     - +5.0 %
     - +16.0 %
     - +29.8 %
     - +7.2 % (18)
     - none
   * - sdfxtp_1 CLK to Q
     - rise delay
     - +32.8 %
     - -3.4 %
     - -12.6 %
     - +20.0 % (15)
     - -12.6 % (3)
   * - sdfxtp_1 CLK to Q
     - fall delay
     - -12.6 %
     - -1.1 %
     - +12.0 %
     - -8.5 % (15)
     - +12.2 % (3)
   * - sdfxtp_1 CLK to Q
     - rise transition
     - -16.3 %
     - -20.0 %
     - -20.0 %
     - -19.6 % (15)
     - -20.0 % (3)
   * - sdfxtp_1 CLK to Q
     - fall transition
     - -3.8 %
     - +43.8 %
     - +43.7 %
     - +18.9 % (15)
     - +43.7 % (3)
   * - edfxtp_1 CLK to Q
     - rise delay
     - -14.5 %
     - -21.2 %
     - -23.2 %
     - -15.5 % (15)
     - -23.2 % (3)
   * - edfxtp_1 CLK to Q
     - fall delay
     - +21.2 %
     - +20.3 %
     - +28.8 %
     - +20.4 % (15)
     - +28.8 % (3)
   * - edfxtp_1 CLK to Q
     - rise transition
     - -21.4 %
     - -25.7 %
     - -26.0 %
     - -24.4 % (15)
     - -25.6 % (3)
   * - edfxtp_1 CLK to Q
     - fall transition
     - +16.3 %
     - +28.7 %
     - +28.9 %
     - +19.5 % (15)
     - +29.0 % (3)
   * - dlxtp_1 D to Q
     - rise delay
     - +13.5 %
     - -6.5 %
     - -12.7 %
     - +8.7 % (15)
     - -12.7 % (3)
   * - dlxtp_1 D to Q
     - fall delay
     - -7.9 %
     - +4.8 %
     - +17.8 %
     - -5.8 % (15)
     - +17.8 % (3)
   * - dlxtp_1 D to Q
     - rise transition
     - -17.6 %
     - -18.2 %
     - -18.2 %
     - -18.4 % (15)
     - -18.4 % (3)
   * - dlxtp_1 D to Q
     - fall transition
     - -4.4 %
     - +42.8 %
     - +43.1 %
     - +18.2 % (15)
     - +42.1 % (3)
   * - dlxtp_1 GATE to Q
     - rise delay
     - +15.7 %
     - -6.2 %
     - -12.7 %
     - +10.3 % (15)
     - -12.7 % (3)
   * - dlxtp_1 GATE to Q
     - fall delay
     - -9.9 %
     - +2.1 %
     - +15.1 %
     - -5.7 % (15)
     - +15.1 % (3)
   * - dlxtp_1 GATE to Q
     - rise transition
     - -17.7 %
     - -18.1 %
     - -17.9 %
     - -18.4 % (15)
     - -17.9 % (3)
   * - dlxtp_1 GATE to Q
     - fall transition
     - -6.5 %
     - +42.7 %
     - +42.8 %
     - +16.9 % (15)
     - +42.8 % (3)
   * - dlclkp_1 CLK to GCLK
     - rise delay
     - +5.2 %
     - -16.3 %
     - -18.0 %
     - -0.2 % (15)
     - -18.0 % (3)
   * - dlclkp_1 CLK to GCLK
     - fall delay
     - +10.1 %
     - +23.1 %
     - +33.3 %
     - +11.5 % (15)
     - +33.3 % (3)
   * - dlclkp_1 CLK to GCLK
     - rise transition
     - -21.2 %
     - -19.7 %
     - -20.0 %
     - -20.1 % (15)
     - -19.7 % (3)
   * - dlclkp_1 CLK to GCLK
     - fall transition
     - +6.1 %
     - +45.3 %
     - +44.8 %
     - +23.4 % (15)
     - +45.0 % (3)

.. list-table:: Shipped table error at tt_025C_1v80, 87.8 ps input transition (points counted in brackets)
   :header-rows: 1

   * - Cell and arc
     - Table
     - 1 fF
     - 75.79 fF
     - 223.6 fF
     - Median inside
     - Median beyond
   * - dfxtp_1 CLK to Q
     - rise delay
     - -0.9 %
     - -8.8 %
     - -11.1 %
     - -1.5 % (15)
     - -11.1 % (3)
   * - dfxtp_1 CLK to Q
     - fall delay
     - -6.7 %
     - -2.4 %
     - +0.6 %
     - -4.9 % (15)
     - +0.6 % (3)
   * - dfxtp_1 CLK to Q
     - rise transition
     - -9.2 %
     - -13.0 %
     - -12.7 %
     - -12.9 % (15)
     - -12.7 % (3)
   * - dfxtp_1 CLK to Q
     - fall transition
     - -5.5 %
     - +4.9 %
     - +5.8 %
     - +1.6 % (15)
     - +5.4 % (3)
   * - dfrtp_4 CLK to Q
     - rise delay
     - -3.2 %
     - -1.6 %
     - -0.3 %
     - -1.6 % (18)
     - none
   * - dfrtp_4 CLK to Q
     - fall delay
     - -7.5 %
     - -6.2 %
     - -3.9 %
     - -6.4 % (18)
     - none
   * - dfrtp_4 CLK to Q
     - rise transition
     - -3.8 %
     - +2.5 %
     - +2.5 %
     - -0.1 % (18)
     - none
   * - dfrtp_4 CLK to Q
     - fall transition
     - -11.0 %
     - +2.1 %
     - +8.7 %
     - -5.7 % (18)
     - none
   * - sdfxtp_1 CLK to Q
     - rise delay
     - -0.2 %
     - -8.6 %
     - -10.9 %
     - -0.8 % (15)
     - -10.8 % (3)
   * - sdfxtp_1 CLK to Q
     - fall delay
     - -6.3 %
     - -2.1 %
     - +0.7 %
     - -4.5 % (15)
     - +0.7 % (3)
   * - sdfxtp_1 CLK to Q
     - rise transition
     - -6.9 %
     - -13.0 %
     - -12.9 %
     - -12.3 % (15)
     - -12.9 % (3)
   * - sdfxtp_1 CLK to Q
     - fall transition
     - -2.8 %
     - +4.8 %
     - +5.3 %
     - +2.4 % (15)
     - +5.0 % (3)
   * - edfxtp_1 CLK to Q
     - rise delay
     - -7.4 %
     - -12.6 %
     - -15.2 %
     - -8.1 % (15)
     - -15.2 % (3)
   * - edfxtp_1 CLK to Q
     - fall delay
     - -4.4 %
     - -4.0 %
     - -1.9 %
     - -4.4 % (15)
     - -1.9 % (3)
   * - edfxtp_1 CLK to Q
     - rise transition
     - -6.0 %
     - -17.3 %
     - -17.3 %
     - -12.0 % (15)
     - -17.3 % (3)
   * - edfxtp_1 CLK to Q
     - fall transition
     - -8.9 %
     - +0.0 %
     - +1.0 %
     - -6.0 % (15)
     - +0.9 % (3)
   * - dlxtp_1 D to Q
     - rise delay
     - -5.1 %
     - -9.7 %
     - -10.9 %
     - -5.9 % (15)
     - -10.9 % (3)
   * - dlxtp_1 D to Q
     - fall delay
     - -6.1 %
     - -1.7 %
     - +1.0 %
     - -6.2 % (15)
     - +1.0 % (3)
   * - dlxtp_1 D to Q
     - rise transition
     - -8.2 %
     - -12.0 %
     - -11.5 %
     - -12.0 % (15)
     - -11.9 % (3)
   * - dlxtp_1 D to Q
     - fall transition
     - -4.6 %
     - +5.1 %
     - +5.4 %
     - +1.7 % (15)
     - +5.4 % (3)
   * - dlxtp_1 GATE to Q
     - rise delay
     - -3.6 %
     - -9.1 %
     - -10.6 %
     - -4.2 % (15)
     - -10.6 % (3)
   * - dlxtp_1 GATE to Q
     - fall delay
     - -6.3 %
     - -2.1 %
     - +0.7 %
     - -4.5 % (15)
     - +0.7 % (3)
   * - dlxtp_1 GATE to Q
     - rise transition
     - -9.0 %
     - -12.0 %
     - -11.8 %
     - -11.9 % (15)
     - -11.8 % (3)
   * - dlxtp_1 GATE to Q
     - fall transition
     - -4.6 %
     - +5.0 %
     - +5.9 %
     - +1.7 % (15)
     - +5.9 % (3)
   * - dlclkp_1 CLK to GCLK
     - rise delay
     - -1.7 %
     - -7.0 %
     - -7.4 %
     - -3.2 % (15)
     - -7.4 % (3)
   * - dlclkp_1 CLK to GCLK
     - fall delay
     - -1.1 %
     - +2.1 %
     - +3.7 %
     - -0.5 % (15)
     - +3.6 % (3)
   * - dlclkp_1 CLK to GCLK
     - rise transition
     - -8.1 %
     - -7.5 %
     - -7.4 %
     - -7.9 % (15)
     - -7.8 % (3)
   * - dlclkp_1 CLK to GCLK
     - fall transition
     - -1.9 %
     - +6.1 %
     - +6.0 %
     - +2.5 % (15)
     - +5.9 % (3)

The written tables
~~~~~~~~~~~~~~~~~~

At the first and last transitions every users' point is also a grid point, simulated with the same timeline and step, so the written table's error there is zero (below 1e-13 %) and is no independent check. At the middle transition it measures the written table's interpolation, which is at most 0.10 % at ss and 0.35 % at tt.

Checks of the reported figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each kind of figure in this note that signoff does not simulate again is compared once with a hand calculation or a second simulation, tightly enough to catch a factor of 2 or a swapped edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Test
   * - shipped-table error at a users' point
     - dlclkp_1 CLK to GCLK at ss, 151.5 ps and 223.6 fF, run again in a separate deck with a fixed 1 ps step (``tests/cases/users_dlclkp_1_ss.sp``). Its four values agree with the users' points within 0.03 % (rise delay 11.289 ns, fall delay 2.227 ns, rise transition 14.900 ns, fall transition 1.972 ns), held to 2 %. The shipped value at that point is worked out by hand from the kit file, as the mean of the 79.37 and 223.6 ps rows extended from the last load interval, and the signed error is recomputed from the two.
     - ``tests/users.test``
   * - slope and intercept of the split
     - cell_rise and rise_transition of one arc at 10 ps, fitted by hand from three table values in the test (ps/fF and ps). The four kinds of the kit case have different slopes, so a swapped edge or kind shows.
     - ``tests/split.test``, figure-1.1 to figure-1.3
   * - ss path arrival
     - the calculator's sum over the bench's own tables of every cell on the path, which come from separate runs of each cell: reset_launch at ss within 2 % on both edges, whose ngspice arrivals differ by 36 %
     - ``tests/paths.test``, study-1.1 and study-1.2

Control cells
-------------

inv_1, nand2_1 (A and B) and buf_2 are characterised from their extracted netlists by the combinational deck, with the step, settle and halving rules of the registers, and merged into ``twindle_comb__CORNER.lib`` apart from the registers (review finding DR-13). Their kit comparison is a study run with ``--only reference``. The figures are the signed median kit error per cell and class, (own - kit) / kit, with the median absolute error in brackets, from the trend's reference run (``signoff/twindle_trend.toml``, which holds the control cells at every corner of the trend).

.. list-table:: Kit error of the control cells
   :header-rows: 1

   * - Cell and arc
     - Corner
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - inv_1 A to Y
     - tt
     - +25.3 %
     - -4.2 %
     - +26.9 %
     - -1.3 % (3.1)
   * - nand2_1 A to Y
     - tt
     - +17.5 %
     - +5.7 % (5.8)
     - +19.6 %
     - +7.2 %
   * - nand2_1 B to Y
     - tt
     - +17.8 %
     - +1.5 % (2.5)
     - +20.9 %
     - +7.1 %
   * - buf_2 A to X
     - tt
     - +1.5 % (3.9)
     - +9.2 %
     - +10.1 %
     - +3.4 %
   * - inv_1 A to Y
     - ss
     - +43.8 %
     - -25.5 %
     - +61.2 %
     - -29.5 %
   * - nand2_1 A to Y
     - ss
     - +24.9 %
     - -24.6 %
     - +29.8 %
     - -28.7 %
   * - nand2_1 B to Y
     - ss
     - +26.4 %
     - -24.6 %
     - +30.0 %
     - -28.5 %
   * - buf_2 A to X
     - ss
     - -2.5 % (6.6)
     - +7.1 %
     - +16.6 %
     - +6.5 % (16.1)

Where the bracket is left out, the median absolute error equals the signed one. Pooled over the three cells, signoff's reference check gave 8.3 % at tt (588 entries) and 23.2 % at ss (560 entries) in ``make study-comb-reference``, against the 10 % bar of the extracted view. The control cells are not signed in this issue, and the points off the grid miss the 5 % bar on the slow last input-transition interval of inv_1 and nand2_1 (worst -8.66 % at tt and +6.40 % at ss, ``build/reports/unseen.comb.CORNER.txt``), so no grid point was added.

The histograms of the kit error per class are drawn by ``make plots`` from the same reference CSVs:

* `registers at tt <plots/kit_histogram.tt_025C_1v80.svg>`_ and `at ss <plots/kit_histogram.ss_n40C_1v28.svg>`_ (``signoff/twindle.toml`` and ``signoff/twindle_study_full.toml``),
* `control cells at tt <plots/kit_histogram.comb.tt_025C_1v80.svg>`_ and `at ss <plots/kit_histogram.comb.ss_n40C_1v28.svg>`_ (``signoff/twindle_comb.toml``).

The text histograms are in ``build/reports/kit.CORNER.txt`` and ``kit.comb.CORNER.txt``.

The cause
---------

The error sits in the drive of the output devices, and at tt it goes away when the layout stress terms of the device models are switched on.

* The drive and parasitic split (note Drive and parasitic split) fits delay and transition against load at the heavy end of the sweep. For dfxtp_1 the rise-transition slope is 14.9 % above the kit's at tt and 26.3 % at ss, while intercept over slope, the load that the cell's own output capacitance amounts to, is 1.56 against 1.52 fF at tt and 1.55 against 1.56 fF at ss. The miss is in the slope, so in the devices and not in the cell's capacitance. dfrtp_4 matches the kit's slope within 2.5 % at both corners.
* Every one of these output stages uses pfet_01v8_hvt W=1 and nfet_01v8 W=0.65, so the device type does not separate them. The number of fingers and how close they sit to the ends of their diffusion does. In the control cells the tt rise-transition error falls from +26.9 % for inv_1 (one pull-up finger with diffusion ending on both sides) through +19.6 % for nand2_1 and +14.8 % for dfxtp_1 (one finger, one side shared) to +10.1 % for buf_2 (two fingers) and about 0 % for dfrtp_4 (four fingers).
* The extracted netlists give no ``sa`` or ``sb`` on any device, and the model library's subcircuits default both to zero, which switches the models' layout stress terms off. ``make probe-output-stage`` reruns the bench's 10 ps chunk of dfxtp_1 over the six loads with the output stage changed (``build/reports/probe.dfxtp_1.txt``). The error is (ngspice - shipped) / shipped, as in the kit comparison, so a positive error is a run slower than the shipped table.

.. list-table:: dfxtp_1 rise and fall transition against the shipped table at 10 ps, at 1 fF and at 223.6 fF, output stage changed
   :header-rows: 1

   * - Output stage
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - as extracted
     - +10.1 / +14.4 %
     - +5.8 / -5.1 %
     - +23.7 / +26.5 %
     - +7.2 / -31.6 %
   * - pull-up 15 % wider
     - +0.9 / -1.0 %
     - +7.1 / -5.1 %
     - +10.2 / +9.6 %
     - +8.8 / -31.6 %
   * - pull-up standard threshold (pfet_01v8)
     - -2.2 / -10.9 %
     - +6.5 / -5.1 %
     - -37.0 / -44.3 %
     - +8.5 / -31.6 %
   * - pull-up with sa = sb = 0.27 um
     - +1.9 / +0.1 %
     - +6.6 / -5.1 %
     - -20.9 / -23.5 %
     - +7.6 / -31.6 %
   * - pull-down with sa = sb = 0.27 um
     - +9.9 / +14.4 %
     - +7.9 / +0.7 %
     - +23.6 / +26.5 %
     - +9.6 / -22.4 %

The distances of 0.27 um are about the drain diffusion of the single-finger devices (0.26 um2 over 1 um) and were not fitted. Each variant changes one side only, and the two stress variants were not run together. At tt the pull-up with its stress terms on puts the rise transition within 1.9 % and cell_rise within 0.6 % of the shipped table at every load, and the pull-down with its stress terms on puts the fall transition within 2.8 % from 8.705 fF up (+7.9 % at 1 fF). cell_fall stays 4 to 9 % slow in every variant. So the shipped dfxtp_1 output stage at tt behaves like the extracted layout with the models' stress terms on. dfrtp_4 was not probed. Its fingers share their diffusion, so its stress terms would be smaller, which fits its agreement with the kit but was not measured.

At ss no single change of the output stage fits. The wider pull-up leaves the rise transition 10 % slow, the stress terms make it 21 to 24 % fast, and the standard-threshold pull-up 37 to 44 % fast. The light-load delays are off by more than any of these moves. cell_rise at 1 fF is 26 to 31 % faster than the shipped table and cell_fall 16 to 17 % slower in every variant, so the shipped ss tables also hold internal stages that switch differently from our runs. The supply trend below shows how quickly this grows as the supply falls.

Supply trend
------------

dfxtp_1, dfrtp_4, dlclkp_1 and the three control cells are characterised at every shipped -40 C ss supply on the machine (1.28, 1.35, 1.40, 1.44, 1.60 and 1.76 V), each with the input-transition index of its own shipped file, and at tt. The corners of the trend are in the study configuration ``signoff/twindle_trend.toml`` and never in the locked limits. The figures are the signed median kit error per cell and class (``build/reports/trend.txt``, 1008 to 1176 entries a corner). tt is of another process and temperature and sits apart from the -40 C line.

.. list-table:: Signed median kit error of rise_transition against supply
   :header-rows: 1

   * - Corner
     - dfxtp_1
     - dfrtp_4
     - dlclkp_1
     - inv_1
     - nand2_1 (A)
     - buf_2
   * - ss_n40C_1v28 (1.28 V)
     - +26.0 %
     - -2.4 %
     - +25.6 %
     - +61.2 %
     - +29.8 %
     - +16.6 %
   * - ss_n40C_1v35 (1.35 V)
     - +15.4 %
     - -6.9 %
     - +13.6 %
     - +47.2 %
     - +18.6 %
     - +7.5 %
   * - ss_n40C_1v40 (1.4 V)
     - +10.4 %
     - -9.1 %
     - +8.2 %
     - +38.9 %
     - +13.6 %
     - +3.9 %
   * - ss_n40C_1v44 (1.44 V)
     - +7.4 %
     - -10.4 %
     - +5.6 %
     - +29.1 %
     - +11.1 %
     - +1.6 %
   * - ss_n40C_1v60 (1.6 V)
     - +1.2 %
     - -12.9 %
     - -2.0 %
     - +22.8 %
     - +4.2 %
     - -3.0 %
   * - ss_n40C_1v76 (1.76 V)
     - -0.7 %
     - -13.0 %
     - -3.4 %
     - +19.9 %
     - +3.5 %
     - -3.2 %
   * - tt_025C_1v80 (1.8 V)
     - +14.8 %
     - +0.1 %
     - +8.6 %
     - +26.9 %
     - +19.6 %
     - +10.1 %

.. list-table:: Signed median kit error of fall_transition against supply
   :header-rows: 1

   * - Corner
     - dfxtp_1
     - dfrtp_4
     - dlclkp_1
     - inv_1
     - nand2_1 (A)
     - buf_2
   * - ss_n40C_1v28 (1.28 V)
     - -15.1 %
     - -6.6 %
     - -19.0 %
     - -29.5 %
     - -28.7 %
     - +6.5 %
   * - ss_n40C_1v35 (1.35 V)
     - -20.4 %
     - -9.3 %
     - -17.8 %
     - -25.7 %
     - -23.7 %
     - -2.6 %
   * - ss_n40C_1v40 (1.4 V)
     - -19.5 %
     - -10.5 %
     - -17.2 %
     - -21.9 %
     - -19.7 %
     - -1.1 %
   * - ss_n40C_1v44 (1.44 V)
     - -16.1 %
     - -11.2 %
     - -16.3 %
     - -13.0 %
     - -18.4 %
     - -4.5 %
   * - ss_n40C_1v60 (1.6 V)
     - -15.3 %
     - -11.0 %
     - -12.6 %
     - -12.6 %
     - -11.5 %
     - -0.6 %
   * - ss_n40C_1v76 (1.76 V)
     - -11.6 %
     - -7.9 %
     - -9.1 %
     - -4.6 %
     - -6.5 %
     - +2.6 %
   * - tt_025C_1v80 (1.8 V)
     - -1.5 %
     - +6.0 %
     - -2.6 %
     - -1.3 %
     - +7.2 %
     - +3.4 %

.. list-table:: Signed median kit error of cell_rise against supply
   :header-rows: 1

   * - Corner
     - dfxtp_1
     - dfrtp_4
     - dlclkp_1
     - inv_1
     - nand2_1 (A)
     - buf_2
   * - ss_n40C_1v28 (1.28 V)
     - -17.1 %
     - -9.1 %
     - +3.4 %
     - +43.8 %
     - +24.9 %
     - -2.5 %
   * - ss_n40C_1v35 (1.35 V)
     - -14.5 %
     - -11.2 %
     - +0.1 %
     - +35.8 %
     - +15.7 %
     - -5.0 %
   * - ss_n40C_1v40 (1.4 V)
     - -15.2 %
     - -11.7 %
     - -2.2 %
     - +29.4 %
     - +12.8 %
     - -7.3 %
   * - ss_n40C_1v44 (1.44 V)
     - -17.3 %
     - -11.8 %
     - -4.5 %
     - +22.8 %
     - +10.4 %
     - -6.4 %
   * - ss_n40C_1v60 (1.6 V)
     - -15.2 %
     - -11.8 %
     - -6.3 %
     - +20.0 %
     - +5.5 %
     - -8.3 %
   * - ss_n40C_1v76 (1.76 V)
     - -13.6 %
     - -10.4 %
     - -7.1 %
     - +17.1 %
     - +4.2 %
     - -7.9 %
   * - tt_025C_1v80 (1.8 V)
     - +1.8 %
     - +1.7 %
     - +3.3 %
     - +25.3 %
     - +17.5 %
     - +1.5 %

.. list-table:: Signed median kit error of cell_fall against supply
   :header-rows: 1

   * - Corner
     - dfxtp_1
     - dfrtp_4
     - dlclkp_1
     - inv_1
     - nand2_1 (A)
     - buf_2
   * - ss_n40C_1v28 (1.28 V)
     - +10.0 %
     - -2.5 %
     - -10.7 %
     - -25.5 %
     - -24.6 %
     - +7.1 %
   * - ss_n40C_1v35 (1.35 V)
     - -2.2 %
     - -6.1 %
     - -11.2 %
     - -23.3 %
     - -23.8 %
     - +4.2 %
   * - ss_n40C_1v40 (1.4 V)
     - -3.7 %
     - -7.4 %
     - -10.5 %
     - -21.5 %
     - -22.4 %
     - +3.7 %
   * - ss_n40C_1v44 (1.44 V)
     - +0.3 %
     - -7.7 %
     - -9.7 %
     - -21.7 %
     - -20.4 %
     - +2.9 %
   * - ss_n40C_1v60 (1.6 V)
     - -4.8 %
     - -8.3 %
     - -8.3 %
     - -13.7 %
     - -16.3 %
     - +2.0 %
   * - ss_n40C_1v76 (1.76 V)
     - -1.4 %
     - -6.3 %
     - -6.1 %
     - -11.1 %
     - -11.8 %
     - +2.4 %
   * - tt_025C_1v80 (1.8 V)
     - +4.8 %
     - +6.4 %
     - +0.2 %
     - -4.2 %
     - +5.7 %
     - +9.2 %

* The rise-transition error of the single-finger pull-ups falls steeply with supply at -40 C. dfxtp_1 goes from +26.0 % at 1.28 V to -0.7 % at 1.76 V, and inv_1 from +61.2 % to +19.9 %. At tt (1.80 V, 25 C) dfxtp_1 is back at +14.8 %, so temperature and process move it as much as supply.
* dfrtp_4 drifts the other way, from -2.4 % at 1.28 V to -13.0 % at 1.76 V on rise transition, and its cell_rise is 9 to 12 % faster than the kit at every ss supply.
* cell_rise of dfxtp_1 is 13.6 to 17.3 % faster than the kit at every ss supply and 1.8 % slower at tt, so the internal-stage difference of the ss corners hardly depends on supply.
* At 1.60 and 1.76 V signoff's pooled kit median over the six cells passes its 10 % bar (``make study-trend-reference``: 3 of 7 corners passed, tt, 1.60 and 1.76 V, and 1.28, 1.35, 1.40 and 1.44 V missed at 17.2, 13.4, 11.2 and 10.5 %). No trend corner is signed, because the trend holds three of the six registers and a corner is signed only with all six. Building all six at a second corner in CI would cost about as much as the tt library (2325 chunk-seconds at tt), which the CI budget does not have.

The plots are drawn by gnuplot from the trend data: `all cells pooled per class <plots/trend.svg>`_, and one per cell, `dfxtp_1 <plots/trend.dfxtp_1.svg>`_, `dfrtp_4 <plots/trend.dfrtp_4.svg>`_, `dlclkp_1 <plots/trend.dlclkp_1.svg>`_, `inv_1 <plots/trend.inv_1.svg>`_, `nand2_1 <plots/trend.nand2_1.svg>`_ and `buf_2 <plots/trend.buf_2.svg>`_. The pooled plot mixes dfxtp_1 and dfrtp_4 in one CLK to Q class, whose medians hide their opposite trends, so the per-cell plots are the ones to read.

Timed paths at ss
-----------------

The three designs of ``designs/paths/`` run at ss_n40C_1v28 with the study tables of the registers, exported with ``write_path_spice`` and run in ngspice as the timed-path gate does at tt. The design's 2.5 to 3 ns period is shorter than the ss arrivals, so each design has an ss constraint file with a 12 ns period and otherwise the same clock and input transitions (0.08 to 0.15 ns) and loads (5 to 20 fF), all inside the ss index. The calculator runs twice, once with the shipped tables of inv_1, nand2_1 and buf_2 between the registers and once with the bench's own, read last from ``twindle_comb__ss_n40C_1v28.lib``. A check in the path flow fails any arc timed from another library than the one intended. The ngspice decks are the same in both runs. The logs are ``build/logs/paths.ss_n40C_1v28.log`` and ``paths.ss_n40C_1v28.combinational.log``, and this is a study of an unsigned corner whose misses gate nothing.

.. list-table:: Arrivals at the capture D at ss_n40C_1v28 (worst and least are the same path where only worst is listed)
   :header-rows: 1

   * - Design
     - Edge
     - ngspice
     - Calculator, shipped gates
     - Calculator, own gates
   * - reset_launch
     - fall, worst
     - 4.4713 ns
     - 4.2553 ns (-4.83 %)
     - 4.4443 ns (-0.60 %)
   * - reset_launch
     - rise, worst
     - 3.2938 ns
     - 3.1488 ns (-4.40 %)
     - 3.2708 ns (-0.70 %)
   * - gated_clock
     - fall, worst
     - 3.0476 ns
     - 2.9926 ns (-1.80 %)
     - 3.0515 ns (+0.13 %)
   * - gated_clock
     - rise, worst
     - 3.4226 ns
     - 3.1546 ns (-7.83 %)
     - 3.4126 ns (-0.29 %)
   * - latch_cone
     - fall, worst
     - 3.2165 ns
     - 2.8903 ns (-10.14 %)
     - 3.1839 ns (-1.01 %)
   * - latch_cone
     - fall, least
     - 2.6711 ns
     - 2.6119 ns (-2.22 %)
     - 2.6437 ns (-1.03 %)
   * - latch_cone
     - rise, worst
     - 3.4848 ns
     - 3.2979 ns (-5.36 %)
     - 3.4689 ns (-0.46 %)
   * - latch_cone
     - rise, least
     - 2.7670 ns
     - 2.6221 ns (-5.24 %)
     - 2.7659 ns (-0.04 %)

With the shipped gate tables the calculator is optimistic by 1.8 to 10.1 %, and latch_cone's worst fall arrival misses the 10 % that the gate holds at tt (-10.14 %). With the bench's own gate tables every arrival is within 1.03 %. The register tables are ours in both runs, so the optimism comes from the shipped tables of the gates, as the kit error of inv_1 and nand2_1 above says.

CI sample
---------

The whole study runs outside CI with ``make study``. CI runs a fixed sample on every landing:

* the ss bench of dfxtp_1, dfrtp_4 and dlclkp_1 (``make study-ss-sample``), and the users' points of the same cells at ss and of dlclkp_1 at tt (``make study-users-sample``),
* the control cells at both corners (``make study-comb``), their kit comparison and points off the grid (``make study-comb-reference``),
* the timed paths reset_launch and gated_clock at ss, with both sets of gate tables (``make study-paths-ss``),
* the split of all six cells at tt and of the sampled cells at ss (``make study-split-sample``),
* the gnuplot scripts on a small case (``tests/plots.test``).

The supply trend and the output-stage probe do not run in CI. With these samples the whole ``.ci/run`` took 34 min 26 s on 2 cores at commit 5db701f (Bench report, Run time).
