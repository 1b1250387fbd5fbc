Drive and parasitic split
=========================

We fit a straight line of delay and transition against load at the heavy end of the sweep, for our table and for the shipped table of the same corner. The slope in ps/fF is a resistance in kilo-ohms and is set by the output devices. The intercept in ps holds the cell's own capacitance on the output and its internal stages. A miss in the slope points at the devices, a miss in the intercept at the parasitics.

Method
------

* Every arc of the cell descriptions is fitted, for cell_rise, cell_fall, rise_transition and fall_transition, at the first and the last shipped input transition of the arc (10 ps and 1.5 ns at tt_025C_1v80, 10 ps and 5 ns at ss_n40C_1v28).
* The fit takes the last three loads of our sweep that lie inside both grids. For the _1 cells these are 8.705, 25.69 and 75.79 fF at both corners, because their shipped grids end between 152.9 and 171.2 fF at tt and between 90.8 and 100.0 fF at ss. The shipped grid of dfrtp_4 ends at 551.2 fF (tt) and 289.2 fF (ss), so its fit takes 25.69, 75.79 and 223.6 fF.
* Both tables are looked up by the calculator at those loads. The line is a least-squares fit, and its largest residual is reported with it.
* Fewer than three loads, two equal loads or a value that is not a number is an error.

``make study-split`` writes ``build/reports/split.CORNER.txt`` with one line per cell, arc, table kind and transition, and ``split.CORNER.tsv`` with the same figures. It reads the per-cell libraries, so ``make study-ss`` must have run for the ss corner.

Rise transition
---------------

The figures come from ``make study-split`` on 2026-12-20, on the tables of ``make liberty`` (tt) and ``make study-ss`` (ss) at commit 34d71b0, at the first input transition (10 ps).

.. list-table:: Rise transition against load, ours and the kit's
   :header-rows: 1

   * - Cell, arc
     - Corner
     - Slope own (kohm)
     - Slope kit (kohm)
     - Slope difference
     - Intercept own (ps)
     - Intercept kit (ps)
     - Intercept difference
   * - dfxtp_1
     - tt
     - 10.476
     - 9.119
     - +14.9 %
     - 16.38
     - 13.83
     - +18.4 %
   * - dfrtp_4
     - tt
     - 2.544
     - 2.609
     - -2.5 %
     - 37.97
     - 37.95
     - +0.1 %
   * - sdfxtp_1
     - tt
     - 10.477
     - 9.092
     - +15.2 %
     - 16.19
     - 14.83
     - +9.1 %
   * - edfxtp_1
     - tt
     - 10.394
     - 8.504
     - +22.2 %
     - 24.25
     - 26.26
     - -7.7 %
   * - dlxtp_1, D to Q
     - tt
     - 10.476
     - 9.218
     - +13.7 %
     - 16.16
     - 13.93
     - +16.0 %
   * - dlxtp_1, GATE to Q
     - tt
     - 10.475
     - 9.209
     - +13.8 %
     - 16.18
     - 14.30
     - +13.1 %
   * - dlclkp_1
     - tt
     - 10.470
     - 9.666
     - +8.3 %
     - 18.35
     - 16.22
     - +13.2 %
   * - dfxtp_1
     - ss
     - 66.105
     - 52.340
     - +26.3 %
     - 102.71
     - 81.72
     - +25.7 %
   * - dfrtp_4
     - ss
     - 16.496
     - 16.791
     - -1.8 %
     - 134.49
     - 139.57
     - -3.6 %
   * - sdfxtp_1
     - ss
     - 66.107
     - 53.139
     - +24.4 %
     - 101.52
     - 80.83
     - +25.6 %
   * - edfxtp_1
     - ss
     - 65.761
     - 49.011
     - +34.2 %
     - 141.45
     - 114.93
     - +23.1 %
   * - dlxtp_1, D to Q
     - ss
     - 66.100
     - 53.999
     - +22.4 %
     - 101.61
     - 83.74
     - +21.3 %
   * - dlxtp_1, GATE to Q
     - ss
     - 66.100
     - 54.179
     - +22.0 %
     - 101.59
     - 77.82
     - +30.6 %
   * - dlclkp_1
     - ss
     - 66.140
     - 53.087
     - +24.6 %
     - 111.02
     - 82.36
     - +34.8 %

At the last shipped transition the slope differences are within 1.1 points of those above.

* In every _1 cell the rise transition is slower than the kit's because of the slope, by 8 to 22 % at tt and 22 to 34 % at ss.
* The intercepts of the _1 cells differ too, but the intercept divided by the slope, which is the load that the cell's own capacitance amounts to, agrees with the kit's. For dfxtp_1 it is 1.56 against 1.52 fF at tt and 1.55 against 1.56 fF at ss.
* dfrtp_4 agrees in both parts, within 2.5 % on the slope and 3.6 % on the intercept at both corners (within 2.3 % and 4.9 % at the last transition).

Output stage
------------

The extracted netlists drive Q with the same device in every finger.

.. list-table:: Devices and capacitance on Q, from the extracted netlists
   :header-rows: 1

   * - Output stage
     - dfxtp_1
     - dfrtp_4
   * - Pull-up
     - 1 pfet_01v8_hvt, W=1, L=0.15
     - 4 pfet_01v8_hvt, W=1, L=0.15
   * - Pull-down
     - 1 nfet_01v8, W=0.65, L=0.15
     - 4 nfet_01v8, W=0.65, L=0.15
   * - p diffusion on Q (area, perimeter)
     - 0.26 um2, 2.52 um
     - 0.54 um2, 5.08 um
   * - n diffusion on Q (area, perimeter)
     - 0.169 um2, 1.82 um
     - 0.351 um2, 3.68 um
   * - Wiring capacitance from Q to other nets
     - 0.37 fF (6 capacitors)
     - 1.11 fF (7 capacitors)

The same pfet cannot be 15 to 26 % weaker in one cell and agree in the other, so we simulated each output stage alone. The decks in ``doc/split/`` hold the extracted output devices of each cell with their diffusion, drive the gate with a 10 ps step and load Q with the three loads of the fit. The rise slopes of the stage, and ours and the kit's against them, are:

.. list-table:: Rise transition slope of the output stage alone (kohm)
   :header-rows: 1

   * - Corner
     - dfxtp_1 stage
     - dfxtp_1 own
     - dfxtp_1 kit
     - dfrtp_4 stage
     - dfrtp_4 own
     - dfrtp_4 kit
   * - tt
     - 10.488
     - -0.1 %
     - -13.1 %
     - 2.622
     - -3.0 %
     - -0.5 %
   * - ss
     - 66.142
     - -0.1 %
     - -20.9 %
     - 16.536
     - -0.2 %
     - +1.5 %

Our rise slope is that of the output devices, within 0.2 % except for dfrtp_4 at tt (3.0 %). So is the kit's for dfrtp_4, within 1.5 %. The kit's _1 tables rise as if the pull-up were 13 % (tt) and 21 % (ss) stronger than one pfet_01v8_hvt of W=1 with the models of this PDK. The rise-transition miss of the _1 cells is therefore in the drive and not in the cell's own capacitance. The output-stage probe of the note Users' corner study (section The cause) finds that at tt the layout stress terms of the models, which the extracted netlists leave switched off, account for the difference, and that at ss no single change of the output stage does.

The fall edges behave differently. At ss the fall-transition slope is 29 to 35 % below the kit's in every cell, dfrtp_4 included, which is what a difference in the nfet would give. Our fall slopes also lie 2 to 15 % below the output stage alone (the most for dfrtp_4 at ss), which we have not explained.

Supply trend and plots
----------------------

``char/accuracy.tcl trend`` takes ``corner=reference.csv`` pairs, reads the supply and temperature of each corner from the operating conditions of its shipped Liberty, and writes the signed median and the median absolute kit error per class and per cell and class. The ss corners at -40 C form the line against supply, and tt_025C_1v80, of another process and temperature, is kept apart from it.

``make plots`` redraws the committed SVG files in ``doc/plots/`` with gnuplot from the reference CSVs in ``build/``, and writes the data file of each plot beside it. A missing CSV, data file or gnuplot fails the target. The committed plots hold all seven corners of the trend, from ``make study`` on 2026-12-21 at commit 5db701f, and their figures are given in the note Users' corner study.
