SPEF loads
==========

The calculator times a net with a SPEF section as an RC tree. It reduces the tree seen from the driver to a pi model, finds an effective capacitance from the driver's NLDM tables, and takes each load pin behind one pole of its Elmore delay on the driver's waveform. The method is described in the note Calculator, under SPEF loads. Here we describe how it is judged: against ngspice on our own small nets, against OpenSTA on the same nets and on a routed design, and on the timed paths with wires (note Timed paths, section Wires).

Cases
-----

``tests/cases/spef/generate.tcl`` writes each case three times, driven by dfxtp_1 and by dfrtp_4 (CLK to Q, with D toggling and RESET_B held high) and by inv_1, as a SPEF file and a Verilog netlist. dfrtp_4 has the strong output stage (four fingers) that the _1 cells lack. The RC net is ``rc``, the driver instance is ``driver`` and the loads are inv_1 inputs. Wire values are those of met1 in the OpenROAD flow's sky130hd platform (``set_layer_rc -layer met1`` in its ``setRC.tcl``), 0.8929 ohm and 0.172375 fF per um.

.. list-table::
   :header-rows: 1

   * - Case
     - Network
     - Loads
   * - pi
     - 5 fF at the driver pin, 2 kohm, 50 fF at the load pin (SPEF in pF and kohm)
     - one inv_1
   * - pi5k
     - the same with 5 kohm
     - one inv_1
   * - line
     - 1 mm of met1 in 20 pi segments, 892.9 ohm and 172.4 fF
     - one inv_1 at the far end
   * - tree
     - a 100 um trunk and branches of 50, 200 and 400 um
     - three inv_1, one at the end of each branch

The two pi cases are far more resistive for their capacitance than a routed met1 net. Their far capacitor charges with a time constant of 105 ps and 260 ps, close to or above the driver's own transition, so they are where the reduction is tested hardest. The 5 kohm case and dfrtp_4 were added after the design review of the method (review R-1 and R-4 in the note Design review). ``tests/cases/spef/path.spef`` is a register-to-register path of our own with a coupling capacitance and a clock net, for the tests of ``register_paths``.

Judges
------

``make spef-cases`` (``char/spef_cases.tcl``) writes one ngspice deck per case, driver and input transition from ``char/decks/spef_net.sp``. The deck holds the driver's extracted netlist, one R and one C element per SPEF element, and an extracted inv_1 at every load pin with its output open. The driver's stimulus, the windows of the measures and the step limit follow the bench. The inputs are 0.04 and 0.5 ns, both off the shipped index, and every output edge is measured, 240 figures in all. dfxtp_1 and dfrtp_4 are timed from the written library and inv_1 from the bench's own control-cell library, so that the calculator, OpenSTA and ngspice share the tables and netlists and only the handling of the wire differs. For each driver the deck with the fastest edge is run again at half the step limit, and must not move by more than 0.5 % or 0.2 ps.

``make spef-opensta`` (``flow/sta/spef_cases.tcl``) times the same netlists in ``sta`` with ``read_spef`` of the same file, once with ``dmp_ceff_elmore`` and once with ``arnoldi``. The figures are read from ``report_checks``, because ``report_dcalc`` prints nothing for the wire from the driver pin to a load pin. ``make spef-compare`` joins the four sources in ``build/reports/spef_compare.tt_025C_1v80.txt``. ``make check`` runs both, and ``.ci/run`` runs ``make spef-cases`` before it.

A figure misses when it lies more than 5 % or 2 ps, whichever is larger, from ngspice, the specification's bound for direct runs. A miss is listed in ``signoff/pending`` under ``spef:cases`` and does not fail CI. A deck that fails or a figure that is not measured fails the target.

Results
-------

The figures below come from ``make spef-cases spef-opensta spef-compare JOBS=6`` on 2026-12-21 at commit 7cecf37. The ``.ci/run`` at commit 2d0b015 wrote the same exchange files to the last digit. The report of the run is ``build/reports/spef_compare.tt_025C_1v80.txt``. The farthest load pin is ``load1:A``, or ``load3:A`` of the tree.

.. list-table:: Figures beyond 5 % or 2 ps of ngspice, out of 240
   :header-rows: 1

   * - Source
     - pi
     - pi5k
     - line
     - tree
     - Worst driver delay
     - Worst driver transition
     - Worst load arrival
     - Worst load transition
   * - ours
     - 10
     - 25
     - 2
     - 0
     - -9.45 %
     - +30.38 %
     - -6.54 %
     - +12.24 %
   * - dmp_ceff_elmore
     - 12
     - 23
     - 2
     - 0
     - +13.48 %
     - +33.08 %
     - -5.57 %
     - +11.71 %
   * - arnoldi
     - 27
     - 33
     - 12
     - 8
     - +121.80 %
     - +118.08 %
     - +32.48 %
     - +26.45 %
   * - lumped (ours at the total, no wire)
     - 34
     - 48
     - 15
     - 0
     - +298.71 %
     - +75.97 %
     - -29.70 %
     - -68.35 %

Every worst figure of the first three rows lies on the 5 kohm pi, most of them on inv_1 at 0.04 ns. The line and the tree are within the bound in ours and in dmp_ceff_elmore, apart from the falling load-pin transition of dfrtp_4 on the line. The misses of ours stand in ``signoff/pending`` under ``spef:cases``.

.. list-table:: Figures on which ours is closer to ngspice
   :header-rows: 1

   * - Kind
     - Case
     - Than dmp_ceff_elmore
     - Than arnoldi
   * - delay and arrival
     - pi, pi5k, line, tree
     - 9, 8, 1 and 20 of 24, 24, 24 and 48
     - 14, 17, 15 and 42
   * - transition
     - pi, pi5k, line, tree
     - 16, 7, 18 and 42 of 24, 24, 24 and 48
     - 21, 22, 24 and 32

On delays dmp_ceff_elmore is the closer of the two, on 82 of 120. At the driver pin on the line ours lies between -1.2 and +2.6 % and dmp_ceff_elmore between -1.1 and +0.4 %, and ours takes an effective capacitance up to 2.9 % larger (0.1651 against 0.1604 pF for dfxtp_1 falling). On transitions ours is the closer on 83 of 120. On the line and the tree both lie within -4.6 and +8.7 %, the largest on the falling load pin of dfrtp_4 on the line (+8.7 % ours, +8.3 % dmp_ceff_elmore). On the 5 kohm pi dmp_ceff_elmore is closer on transitions (17 of 24), and neither is within the bound there. OpenSTA's figure that the issue names, a load-pin transition of one edge 20 % or more from ngspice, was not seen from dmp_ceff_elmore on these cases; its worst is +11.7 %, and arnoldi's +26.5 %.

The figures of every case at the driver pin and at the farthest load pin, from the same run:

.. csv-table:: ngspice in ns, then the error of ours, of dmp_ceff_elmore and of arnoldi in %
   :header: Case, Driver, Input (ns), Edge, Driver delay, Driver transition, Farthest load arrival, Farthest load transition

   pi, dfxtp_1, 0.04, rise, "0.6284: +3.3, +0.3, -2.2", "0.6770: -5.8, -8.2, +3.1", "0.7391: +1.5, -1.0, -1.0", "0.6874: -3.4, -5.7, +5.6"
   pi, dfxtp_1, 0.04, fall, "0.4098: -0.3, +0.4, +6.9", "0.2500: +2.9, +3.3, +29.0", "0.5183: -1.2, -0.8, +9.8", "0.3157: +2.3, +2.5, +23.0"
   pi, dfxtp_1, 0.5, rise, "0.7458: +2.2, -0.2, -2.4", "0.6771: -5.8, -7.7, +3.1", "0.8565: +0.8, -1.3, -1.4", "0.6874: -3.4, -5.2, +5.7"
   pi, dfxtp_1, 0.5, fall, "0.5235: -1.1, -0.5, +4.7", "0.2498: +3.3, +3.8, +29.2", "0.6321: -1.7, -1.3, +7.4", "0.3157: +2.5, +2.7, +23.0"
   pi, dfrtp_4, 0.04, rise, "0.4604: +1.0, +0.7, +1.0", "0.1878: -5.9, -7.5, +22.4", "0.5638: -0.8, -0.9, +1.3", "0.2661: -1.5, -2.2, +14.1"
   pi, dfrtp_4, 0.04, fall, "0.5480: +0.8, +0.1, +0.6", "0.1223: +2.1, +0.1, +39.5", "0.6350: +1.3, +0.7, +2.2", "0.2052: +11.7, +11.0, +26.2"
   pi, dfrtp_4, 0.5, rise, "0.5788: +0.0, -0.2, +0.0", "0.1879: -5.8, -7.4, +22.4", "0.6822: -1.3, -1.4, +0.5", "0.2662: -1.5, -2.2, +14.1"
   pi, dfrtp_4, 0.5, fall, "0.6626: +0.0, -0.5, -0.2", "0.1225: +2.1, +0.0, +39.4", "0.7496: +0.5, +0.1, +1.3", "0.2053: +11.7, +11.0, +26.3"
   pi, inv_1, 0.04, rise, "0.3808: +5.4, +0.7, -3.6", "0.6771: -6.0, -7.8, +3.0", "0.4915: +2.3, -1.3, -1.5", "0.6869: -3.5, -5.2, +5.6"
   pi, inv_1, 0.04, fall, "0.1211: +2.0, +0.6, +24.1", "0.2457: +3.6, +3.5, +30.0", "0.2306: -1.4, -2.1, +22.1", "0.3141: +2.2, +2.1, +22.8"
   pi, inv_1, 0.5, rise, "0.5938: +3.3, +1.1, -1.4", "0.6604: -1.8, -3.9, +7.9", "0.7046: +1.5, -0.4, -0.3", "0.6873: -1.9, -3.8, +7.3"
   pi, inv_1, 0.5, fall, "0.3095: -2.4, -4.1, +2.6", "0.2975: +14.8, +13.5, +27.4", "0.4038: -1.0, -2.2, +10.2", "0.3542: +10.3, +9.4, +23.3"
   pi5k, dfxtp_1, 0.04, rise, "0.5030: +0.5, +1.7, -6.5", "0.6666: -10.0, -9.9, +13.8", "0.7944: -4.5, -3.8, +0.9", "0.8224: -6.1, -6.0, +13.1"
   pi5k, dfxtp_1, 0.04, fall, "0.3432: +2.4, +1.4, +17.2", "0.1521: +29.5, +28.1, +105.2", "0.5831: +2.4, +2.1, +16.5", "0.4910: +8.0, +8.0, +22.5"
   pi5k, dfxtp_1, 0.5, rise, "0.6202: -0.3, +0.6, -5.9", "0.6665: -10.0, -9.8, +13.9", "0.9117: -4.4, -3.8, +0.3", "0.8224: -6.0, -5.9, +13.2"
   pi5k, dfxtp_1, 0.5, fall, "0.4571: +0.8, +0.1, +12.0", "0.1521: +30.4, +29.0, +105.4", "0.6967: +1.4, +1.2, +13.2", "0.4910: +8.2, +8.1, +22.5"
   pi5k, dfrtp_4, 0.04, rise, "0.4244: +2.2, +0.9, +1.3", "0.1200: -17.8, -24.0, +45.2", "0.6487: +0.8, +0.0, +2.9", "0.4564: +2.6, +2.6, +13.0"
   pi5k, dfrtp_4, 0.04, fall, "0.5214: +1.1, +0.1, +0.4", "0.0984: -5.8, -9.6, -2.2", "0.7179: +2.6, +1.9, +3.7", "0.4004: +9.3, +9.3, +17.6"
   pi5k, dfrtp_4, 0.5, rise, "0.5428: +0.9, -0.1, +0.2", "0.1200: -17.7, -24.0, +45.3", "0.7671: +0.1, -0.5, +1.9", "0.4564: +2.6, +2.6, +13.1"
   pi5k, dfrtp_4, 0.5, fall, "0.6359: +0.2, -0.5, -0.3", "0.0984: -5.8, -9.6, -2.1", "0.8325: +1.7, +1.1, +2.7", "0.4004: +9.3, +9.3, +17.6"
   pi5k, inv_1, 0.04, rise, "0.2551: +1.0, +3.2, -12.8", "0.6669: -10.2, -10.0, +13.6", "0.5469: -6.5, -5.6, +1.3", "0.8221: -6.1, -6.0, +13.1"
   pi5k, inv_1, 0.04, fall, "0.0521: -9.4, +13.5, +121.8", "0.1412: +30.3, +33.1, +118.1", "0.2955: +1.6, +4.6, +32.5", "0.4905: +7.9, +7.9, +22.1"
   pi5k, inv_1, 0.5, rise, "0.4684: +0.6, +5.0, -1.4", "0.6641: -7.5, -6.6, +17.1", "0.7574: -5.0, -2.5, +2.1", "0.8228: -4.9, -4.5, +13.2"
   pi5k, inv_1, 0.5, fall, "0.2366: +4.3, -3.0, +11.6", "0.2612: +19.9, +17.2, +47.7", "0.4511: +6.5, +3.2, +23.0", "0.5130: +12.2, +11.7, +26.4"
   line, dfxtp_1, 0.04, rise, "1.5302: +1.1, +0.1, -0.7", "1.8830: -0.7, -1.8, +0.9", "1.6129: +0.8, -0.2, -0.8", "1.8841: -0.5, -1.6, +1.0"
   line, dfxtp_1, 0.04, fall, "0.8245: +2.0, +0.2, +3.3", "0.7661: +0.4, +0.5, +5.8", "0.9041: +1.6, -0.0, +3.4", "0.7703: +1.5, +1.5, +6.5"
   line, dfxtp_1, 0.5, rise, "1.6483: +0.7, -0.2, -0.9", "1.8831: -0.8, -1.7, +0.9", "1.7310: +0.5, -0.4, -1.0", "1.8841: -0.6, -1.5, +1.0"
   line, dfxtp_1, 0.5, fall, "0.9395: +1.3, -0.3, +2.4", "0.7662: +0.5, +0.6, +5.8", "1.0190: +1.0, -0.5, +2.6", "0.7705: +1.5, +1.6, +6.5"
   line, dfrtp_4, 0.04, rise, "0.7026: +1.5, +0.3, -1.0", "0.5083: -2.9, -4.6, +3.9", "0.7842: +0.7, -0.3, -0.5", "0.5169: -0.8, -2.4, +4.6"
   line, dfrtp_4, 0.04, fall, "0.6815: -0.8, -0.7, -1.7", "0.2467: +4.7, +4.2, +21.9", "0.7584: -1.2, -1.0, -0.2", "0.2709: +8.6, +8.3, +19.5"
   line, dfrtp_4, 0.5, rise, "0.8211: +0.7, -0.2, -1.4", "0.5084: -2.9, -4.6, +3.9", "0.9027: +0.1, -0.8, -0.9", "0.5169: -0.8, -2.4, +4.7"
   line, dfrtp_4, 0.5, fall, "0.7963: -1.2, -1.1, -2.0", "0.2470: +4.7, +4.3, +22.0", "0.8733: -1.5, -1.4, -0.6", "0.2711: +8.7, +8.3, +19.6"
   line, inv_1, 0.04, rise, "1.2825: +1.2, +0.1, -0.8", "1.8826: -0.8, -1.8, +0.9", "1.3652: +0.9, -0.2, -0.9", "1.8836: -0.6, -1.6, +1.0"
   line, inv_1, 0.04, fall, "0.5371: +2.6, -0.1, +4.6", "0.7646: +0.4, +0.4, +5.8", "0.6167: +2.0, -0.4, +4.6", "0.7688: +1.4, +1.4, +6.5"
   line, inv_1, 0.5, rise, "1.4964: +1.1, +0.1, -0.7", "1.8826: -0.7, -1.7, +0.9", "1.5790: +0.8, -0.2, -0.8", "1.8836: -0.5, -1.5, +1.0"
   line, inv_1, 0.5, fall, "0.7128: +2.2, +0.4, +3.8", "0.7602: +2.6, +2.4, +8.0", "0.7924: +1.8, +0.1, +3.8", "0.7693: +2.9, +2.8, +8.0"
   tree, dfxtp_1, 0.04, rise, "1.2830: +0.0, -0.4, -0.6", "1.4635: -0.6, -1.3, -0.0", "1.3099: -0.2, -0.5, -0.8", "1.4635: -0.6, -1.2, +0.0"
   tree, dfxtp_1, 0.04, fall, "0.7314: +1.4, +0.6, +1.7", "0.5937: -0.2, +0.5, +2.0", "0.7560: +1.3, +0.6, +1.7", "0.5944: -0.0, +0.7, +2.1"
   tree, dfxtp_1, 0.5, rise, "1.4011: -0.3, -0.7, -0.9", "1.4636: -0.6, -1.3, -0.0", "1.4280: -0.5, -0.8, -1.0", "1.4635: -0.6, -1.2, +0.0"
   tree, dfxtp_1, 0.5, fall, "0.8463: +0.6, -0.0, +1.0", "0.5940: -0.2, +0.5, +2.0", "0.8709: +0.6, -0.0, +1.0", "0.5947: -0.0, +0.7, +2.1"
   tree, dfrtp_4, 0.04, rise, "0.6615: +0.6, +0.0, -0.3", "0.3927: -1.0, -2.9, +1.6", "0.6869: +0.4, -0.1, -0.3", "0.3934: -0.6, -2.5, +1.7"
   tree, dfrtp_4, 0.04, fall, "0.6716: -0.6, -0.5, -0.8", "0.2086: +0.6, -1.3, +9.0", "0.6959: -0.6, -0.5, -0.5", "0.2122: +0.9, -0.8, +8.2"
   tree, dfrtp_4, 0.5, rise, "0.7799: -0.1, -0.5, -0.8", "0.3928: -1.0, -3.0, +1.6", "0.8054: -0.2, -0.6, -0.8", "0.3935: -0.6, -2.5, +1.8"
   tree, dfrtp_4, 0.5, fall, "0.7864: -1.0, -0.9, -1.2", "0.2089: +0.6, -1.3, +9.0", "0.8107: -1.0, -0.9, -1.0", "0.2123: +1.0, -0.7, +8.3"
   tree, inv_1, 0.04, rise, "1.0353: +0.0, -0.5, -0.8", "1.4630: -0.6, -1.3, -0.0", "1.0622: -0.2, -0.7, -0.9", "1.4630: -0.6, -1.2, +0.0"
   tree, inv_1, 0.04, fall, "0.4442: +1.8, +0.6, +2.4", "0.5921: -0.2, +0.4, +2.0", "0.4688: +1.7, +0.5, +2.4", "0.5928: -0.1, +0.6, +2.1"
   tree, inv_1, 0.5, rise, "1.2492: +0.0, -0.4, -0.6", "1.4631: -0.6, -1.3, -0.0", "1.2760: -0.2, -0.6, -0.8", "1.4630: -0.6, -1.2, +0.0"
   tree, inv_1, 0.5, fall, "0.6202: +1.5, +0.7, +2.0", "0.5958: +2.6, +2.6, +4.8", "0.6448: +1.4, +0.7, +2.0", "0.5969: +2.6, +2.6, +4.8"

Choice of the method
--------------------

Three rules were run on the first twelve decks (pi, line and tree with dfxtp_1 and inv_1, 128 figures) in ``make spef-cases`` on 2026-12-21, in the working tree before commit 6488b95:

* a charge match of a ramp of the table's transition (Qian, Pullela and Pillage) missed 34 figures, with the driver transition on the pi up to -39 % short and the delay -27 %,
* one Thevenin driver fitted to the table's transitions, with the transition from the table at the lumped load of equal transition, missed 25, with falling driver transitions up to +29 % long,
* the two drivers of the note Calculator missed 8.

The first 128 figures are therefore not unseen for the method. The 112 figures of the 5 kohm pi and of dfrtp_4 were added after the choice, and the load-pin waveform of the note Calculator (step 5) after them, because the Elmore delay with the root-sum-square transition missed the load-pin transitions of the falling edges by 6 to 7 % on the pi. Both methods stay in the package (``::twindle::effective_method``), and the report of ``make spef-cases`` gives every figure by both. In the run above the charge method misses 100 of the 240 figures.

Routed design
-------------

``designs/routed/`` holds a design of 31 cells placed and routed with the OpenROAD flow, with three planned long nets of 411 to 779 um and the OpenRCX SPEF of the flow (its note gives the flow run). ``make routed-paths`` times its register paths with ``register_paths -spef``. In the run on 2026-12-21 at commit 2d0b015 the calculator timed 44 paths in 4.9 s, and its largest difference from sta's own arrival with ``dmp_ceff_elmore`` was +0.79 % (``fanout_launch/D`` fall). The routed design has no ngspice run.

Speed
-----

``make spef-benchmark`` reads the routed SPEF and computes every arc that drives a net of it, both edges at 0.1 ns, with the calculator and with OpenSTA's ``read_spef`` and ``report_dcalc``. Three runs on one core on 2026-12-21 at commit 2d0b015:

.. list-table::
   :header-rows: 1

   * - Step
     - Calculator (s)
     - OpenSTA (s)
   * - read the SPEF (530 kB, 53 nets)
     - 0.094 to 0.100
     - 0.018 to 0.026
   * - 47 driver arcs, 94 output edges
     - 1.28 to 1.34
     - 0.007 to 0.008

The calculator takes about 14 ms an output edge, most of it in the root searches of the two drivers, where OpenSTA takes under 0.1 ms. Twelve nets driven by input ports are left out of both.

Fault
-----

``tests/faults/total_capacitance.patch`` looks the driver's delay up at the total capacitance in place of the effective one. It is a ``[[fault]]`` of ``signoff/twindle.toml``, and ``tests/spef.test`` ``ceff-1.4`` fails on the delay of the 1 mm line at 0.7 ns, 2.6 % above the expected value.

Limits
------

* The driver-pin transition is the weakest figure. A table made from an ideal driver (an 80 ps ramp behind 3 kohm) gets its delay back on the 2 kohm pi, and its transition 40.7 % short, because the second driver's resistance rule is a correction measured on real cells and not a model (``tests/spef.test`` ``thevenin-2.2``, listed under ``spef:ideal_thevenin``).
* A net is reduced to one pi model, and each load pin sits behind one pole of its Elmore delay.
* Reduced nets (``*R_NET``), inductances and block comments are refused.
* The calculator takes about 14 ms an output edge of a SPEF net, against about 0.1 ms in OpenSTA.
