Users' corner study
===================

The study asks how the shipped ss_n40C_1v28 tables interpolate and extrapolate at the light and heavy loads that users give the registers, and how far they sit from transistor-level runs at that supply. The tt_025C_1v80 tables are measured the same way, as the reference.

Shipped tables at the users' points
-----------------------------------

Every written arc is run directly in ngspice on the extracted netlist, at each side state, at the six loads of the sweep (1 to 223.6 fF) and three input transitions: the first shipped index (10 ps), the middle of the third interval (151.5 ps at ss, 87.8 ps at tt) and the last shipped index (5 ns at ss, 1.5 ns at tt). The slowest state is kept at each point, as in the written tables. Both the shipped table of the same corner and the written table are looked up by the calculator, and the error is (table - ngspice) / ngspice. A positive error is a table slower than ngspice, which is pessimistic for setup. The shipped tables of the _1 cells end at 90.8 to 99.96 fF at ss and 152.9 to 171.2 fF at tt, so 223.6 fF is extrapolated from their last interval. dfrtp_4 ends at 289.2 fF (ss) and 551.2 fF (tt), and all its points are inside.

The figures below come from ``make study-users JOBS=3`` at commit 4294147, run on 2026-12-20 on a shared machine of 8 cores. The 20 chunks had been run before with ``char/run.tcl -points users -j 2`` on the same code, so ``make study-users`` found them finished and wrote the reports ``build/reports/users.CORNER.txt`` and ``.tsv``. The chunks took 471 chunk-seconds at tt and 1900 at ss, and they hold 180 points at each corner, with every side state of sdfxtp_1 and both arcs of dlxtp_1 counted apart.

At ss the shipped tables are off by far more than the interpolation, and the sign of the delay error changes with the load. The figures are at the middle transition, 151.5 ps, as in the table below:

- The rise delay of the _1 flip-flops and latches is pessimistic at 1 fF (+13.5 to +33.4 %) and optimistic at 223.6 fF (-12.6 to -13.1 %). Between 75.79 fF, the last load inside the grid, and 223.6 fF the extrapolation adds 6 to 10 points of optimism (dfxtp_1 -3.7 % to -13.1 %). edfxtp_1 is optimistic at both ends (-14.5 and -23.2 %), and dlclkp_1 goes from +5.2 to -18.0 %.
- The fall delay of the same arcs runs the other way, optimistic at 1 fF (-7.9 to -12.8 %) and pessimistic at 223.6 fF (+12.0 to +17.8 %). edfxtp_1 (+21.2 and +28.8 %) and dlclkp_1 (+10.1 and +33.3 %) are pessimistic at both ends.
- The rise transition of every _1 arc is optimistic at every load, by 16 to 26 %, and no worse beyond the grid than inside it.
- The fall transition of dfxtp_1, sdfxtp_1, dlxtp_1 and dlclkp_1 is pessimistic by 42.7 to 45.3 % at 75.79 and 223.6 fF, and within -7 to +6 % at 1 fF. The error is there inside the grid already, so it lies in the shipped table and not in the extrapolation. edfxtp_1 and dfrtp_4 reach about +29 % at 223.6 fF.
- dfrtp_4 is pessimistic at every point, by at most 11.6 % apart from that fall transition.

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

At tt the medians inside the grid lie between -12.9 and +2.5 % (at ss between -24.4 and +23.4 %). The shipped rise delay extrapolated to 223.6 fF is optimistic by 6.6 to 15.5 % over the three transitions, up to 5 points more than at 75.79 fF, and the largest error at tt is the rise transition of edfxtp_1 at -17.5 %, inside the grid. The reports give every transition and the written tables for both corners.

The written tables
~~~~~~~~~~~~~~~~~~

At the first and last transitions every users' point is also a grid point, simulated with the same timeline and step, so the written table's error there is zero (below 1e-13 %) and is no independent check. At the middle transition it measures the written table's interpolation, which is at most 0.10 % at ss and 0.35 % at tt.

Checks of the reported figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One point, dlclkp_1 CLK to GCLK at ss with 151.5 ps and 223.6 fF, is run again in a hand-written deck with a fixed 1 ps step. Its four values agree with the users' points within 0.03 % (rise delay 11.289 ns, fall delay 2.227 ns, rise transition 14.900 ns, fall transition 1.972 ns), and the test holds them to 2 %. The rise delay is five times the fall delay there, so a swapped edge or a factor of 2 cannot pass. The shipped value at that point is worked out in the test from the kit file, as the mean of the 79.37 and 223.6 ps rows extended from the last load interval, and compared with the report, together with the signed error recomputed from the two.

Run time in CI
~~~~~~~~~~~~~~

CI runs ``make study-users-sample``: dlclkp_1 and dfrtp_4 at ss, the cells whose ss library CI builds, and dlclkp_1 at tt. On a build whose grid chunks were finished, ``make study-users-sample JOBS=2`` took 4 min 3 s (dfrtp_4 213 s and dlclkp_1 94 s at ss, run side by side, then dlclkp_1 20 s at tt), on the same shared machine and not pinned to 2 cores.
