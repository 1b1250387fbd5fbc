Timed paths
===========

Three register-to-register designs in ``designs/paths/`` are timed by the calculator and exported with OpenSTA's ``write_path_spice``. Each exported path runs in ngspice, and its arrival at the capture pin must lie within 10 % of the calculator's arrival for the same edge. The registers and the clock gate are timed from the written library, and the kit's inv_1, nand2_1 and buf_2 between them from the shipped tables.

Designs
-------

Every design has one clock port ``clk`` with ``set_propagated_clock`` and a ``set_input_transition`` between points of the written CLK and GATE index. Side inputs come from ports without input delays, so the only timed paths start at a register.

.. list-table::
   :header-rows: 1

   * - Design
     - Launch
     - Clock path
     - Logic to ``capture/D`` (dfxtp_1)
     - set_load
     - Clock
   * - ``reset_launch``
     - dfrtp_4, RESET_B from a port
     - none
     - inv_1, nand2_1, buf_2
     - 0.02 pF on ``n3``
     - 3 ns, 0.08 ns transition
   * - ``gated_clock``
     - dfxtp_1
     - dlclkp_1, which clocks both registers
     - inv_1, nand2_1 (pin B), inv_1
     - 0.005 pF on ``n3``
     - 2.5 ns, 0.1 ns transition
   * - ``latch_cone``
     - dlxtp_1 (GATE on ``clk``) and a dfxtp_1 ``side``
     - none
     - from the latch: inv_1, nand2_1, inv_1, nand2_1, buf_2. From ``side``: nand2_1 (pin B), buf_2
     - 0.01 pF on ``n5``
     - 2.5 ns, 0.15 ns transition

The two launch registers of ``latch_cone`` meet at ``u4``, so its worst and least arrivals come from different paths. In the other two designs the worst and the least path of an edge are the same path.

Calculator
----------

``tcl/twindle/paths.tcl`` adds these commands to ``::twindle::sta``. They exist only inside ``sta``, except ``extremes``, which needs no design.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Command
     - Returns
   * - ``register_paths ?-written LIBRARY? ?-count N? ?-spef FILE?``
     - one dict per register-to-register path that ``find_timing_paths`` gives in max and min analysis (up to N per group and endpoint, 1000 by default), timed again by the calculator. The dict holds analysis (late or early), capture, edge, arrival, launch, launch_cell, clock, clock_edge, sta_arrival, the pins with their edges, for every cell arc its input transition, load, delay, transition, arrival and library, and the setup or hold check at the capture register (note Calculator, section Slack).
   * - ``extremes PATHS``
     - capture pin, edge and ``worst`` or ``least`` to a path. The worst is the largest late arrival and the least the smallest early one.
   * - ``path_arrivals ?options?``
     - ``extremes`` of ``register_paths``
   * - ``report_paths ARRIVALS``
     - a text table of every arc of the worst and least path of each capture pin and edge

The walk starts at the clock port at time 0 with sta's slew there, which in propagated mode is the ``set_input_transition`` of the port. OpenSTA 3.1 ignores ``set_clock_transition`` on a propagated clock (DR-2), and the path flow refuses a design with an ideal clock. sta gives the edges of the data pins only. The clock pins take theirs from the launch edge of the register (rising_edge or falling_edge), back through the sense of every clock-path arc. Every cell arc is timed with ``twindle::arc_delay`` from the transition that reached its input and the load from ``twindle::sta::net_load``. Wires add no delay, except on the nets of a SPEF given with ``-spef`` (section Wires, and the note Calculator under SPEF loads).

With ``-written``, the launch register, the capture register and every clocked cell on the clock path (a cell with a ``clock : true`` pin) must be timed from that library, or the command stops. A copy of the written library without dlclkp_1 stops the export of ``gated_clock`` (test ``library-1.1``). The scripts read the shipped library first and the written one last, in sta and in the calculator (DR-3).

Decks
-----

``flow/paths/export.tcl`` runs in ``sta -no_init -exit`` for each design. It writes the calculator report and calls ``write_path_spice`` once for each distinct worst or least path of each capture edge, with ``-from``, one ``-through`` per cell output and ``-rise_to`` or ``-fall_to``, so that the deck holds exactly the path that the calculator walked. The repair checks this against the stage nodes of the deck. ``flow/paths/repair.tcl`` then makes four repairs, and each shows in the repaired deck:

* The kit's netlists and the extracted ones stop the reader of ``write_path_spice`` with error 1605, because it takes the token after each ``X`` statement from the next line. We pass shells with the ports of the extracted netlists, and the ``.include`` of the shell file becomes an ``.include`` of the extracted netlists of every cell in the deck.
* ``write_path_spice`` ties side inputs low. GATE of dlclkp_1 and RESET_B of dfrtp_4 are held at VDD wherever the cell is placed, load cells included. The launch D is tied to the final value, so its source becomes a PWL that sets the opposite state for the first clock edge and flips halfway through the low phase before the second.
* For a net without parasitics ``write_path_spice`` writes a resistor of exactly ``1.000e-04`` ohm from the driver pin to each load pin, and the same for a load pin that an annotated network does not reach. These shorts stop the transient with a timestep error and become 1 ohm. Every other resistor is kept, and the repaired deck notes both counts.
* The ``set_load`` of each net on the path is placed as a capacitor at the pin that drives it. A copy of the capture register is placed on the capture pin with its other inputs low, as ``write_path_spice`` places its own load cells. The ``.tran`` and ``.print`` lines give way to a ``.control`` block with the measures.

The repaired deck runs one transient up to half a period past the second clock edge, single-threaded (``OMP_NUM_THREADS=1`` and ``set num_threads=1``). The step limit is one twentieth of the fastest transition of the design or the clock transition, whichever is smaller, which is the bench's rule. Every measure opens where the launch D flips. The arrival runs from the 50 % crossing of ``clk`` on the second edge to the 50 % crossing of the capture pin in the direction of the path. Each pin of the path is measured the same way for the record. Halving the step limit on the ``latch_cone`` fall worst deck moved its arrival by less than 0.01 ps.

A deck counts only when its launch register switched on the measured edge (DR-1). The launch output and the capture pin must be within 2 % of the opposite rail when the measures open and within 2 % of the path's rail 0.45 periods after the edge, and the launch output must cross before the capture pin.

Results
-------

The figures come from ``make timed-paths JOBS=2`` on 2026-12-20 at tt_025C_1v80. The flow took 57 s, of which 50 s were the eight ngspice runs on two workers. The error is that of the calculator against ngspice.

.. list-table::
   :header-rows: 1

   * - Design
     - Edge at ``capture/D``
     - Bound
     - ngspice (ns)
     - Calculator (ns)
     - Error
   * - reset_launch
     - fall
     - worst and least
     - 0.7697
     - 0.7321
     - -4.89 %
   * - reset_launch
     - rise
     - worst and least
     - 0.6463
     - 0.6257
     - -3.18 %
   * - gated_clock
     - fall
     - worst and least
     - 0.5954
     - 0.5818
     - -2.28 %
   * - gated_clock
     - rise
     - worst and least
     - 0.6430
     - 0.6068
     - -5.62 %
   * - latch_cone
     - fall
     - worst
     - 0.6477
     - 0.5877
     - -9.26 %
   * - latch_cone
     - fall
     - least
     - 0.5301
     - 0.5070
     - -4.36 %
   * - latch_cone
     - rise
     - worst
     - 0.6288
     - 0.5992
     - -4.71 %
   * - latch_cone
     - rise
     - least
     - 0.5311
     - 0.5116
     - -3.68 %

All twelve arrivals are within the bound, and the calculator is early on every one. The pin measures show where the difference comes from:

* The written register arcs agree with ngspice to 1.3 ps or better at the launch output (0.3143 ns against 0.3141 ns for the latch, 0.4980 ns against 0.4987 ns for dfrtp_4).
* dlclkp_1 CLK to GCLK is 5.2 ps later in the calculator (0.1479 ns against 0.1427 ns).
* The shipped tables of the combinational cells are faster than the extracted netlists. The last stage, a buf_2 into 11.8 fF, takes 0.1517 ns in ngspice and 0.1286 ns in the calculator on the ``latch_cone`` fall worst path. The same buf_2 driven alone by a linear ramp gives 0.1436 ns from the extracted netlist and 0.1179 ns from the kit's plain netlist, so the shipped table lies between the two views.

The error therefore grows with the number of combinational cells on a path, and ``latch_cone``, with five of them, is the closest to the bound.

Wires
-----

``make timed-paths-spef`` runs the same designs with a met1 line on every net that a written register or the clock gate drives. ``designs/paths/spef.tcl`` writes the SPEF of each design to ``designs/paths/DESIGN.spef`` (IEEE 1481, in ns, fF and ohm, with a name map). Every line is uniform at 0.8929 ohm/um and 0.172375 fF/um, the met1 values of the OpenROAD flow's sky130hd platform, and is cut into ten pi segments. ``gclk`` has two loads, so it runs 100 um to a branch point and from there 100 um to ``launch/CLK`` and 200 um to ``capture/CLK``. The nets that the shipped gates drive keep the lumped loads of the design.

.. list-table::
   :header-rows: 1

   * - Design
     - Net
     - Driver
     - Length (um)
     - R (ohm)
     - C (fF)
   * - reset_launch
     - ``launch_q``
     - dfrtp_4 Q
     - 800
     - 714.32
     - 137.90
   * - gated_clock
     - ``gclk``
     - dlclkp_1 GCLK
     - 100, then 100 and 200
     - 357.16
     - 68.95
   * - gated_clock
     - ``launch_q``
     - dfxtp_1 Q
     - 500
     - 446.45
     - 86.19
   * - latch_cone
     - ``latch_q``
     - dlxtp_1 Q
     - 300
     - 267.87
     - 51.71
   * - latch_cone
     - ``side_q``
     - dfxtp_1 Q
     - 700
     - 625.03
     - 120.66

The wires make the paths slower than the lumped ones, and at the lumped periods the capture pin would not settle before the measures close. Each design therefore has constraints of its own, ``DESIGN.spef.sdc``, with a period of 6 ns (``reset_launch``), 8 ns (``gated_clock``) or 9 ns (``latch_cone``) and the ``set_load`` of the lumped design on a net without a SPEF section. A net with a SPEF section must have no ``set_load``, because OpenSTA 3.1 then drops its parasitics. With the SPEF read and a ``set_load`` on ``n3`` of ``reset_launch`` wired, ``report_checks`` gave ``n3`` 0.0218 pF (its ``set_load`` and the capture D pin) and no wire delay, and the calculator stops on such a net.

``flow.tcl -spef 1`` reads the SPEF in ``sta`` right after the constraints, fails on any message of ``read_spef``, and passes the same file to ``register_paths -spef``. It writes to ``build/paths/CORNER.spef/`` and ``make`` keeps its output in ``build/logs/paths.CORNER.spef.log``. Each log line also gives sta's own arrival, from its default delay calculator. A ``set_load`` capacitor is placed at the driver pin in both runs.

With the SPEF annotated, ``write_path_spice`` writes the whole network of each stage's net into that stage: every resistor and every grounded capacitor, with the pins as nodes and the inner nodes named ``NET:INDEX``. It prints values to four digits (1.72375 fF becomes ``1.724e-15``). A net without a SPEF section gets a resistor of exactly 1e-4 ohm from its driver to each load, and only those are raised to 1 ohm. The deck notes both counts (4 shorts and 40 parasitic resistors in the ``gated_clock`` decks). The arrival is measured at the capture pin, after the last wire, and the calculator's arrival is the ``pin_arrival`` of the last arc. The pin files give both at every driver and load pin.

Two hazards of OpenSTA 3.1 with a SPEF are known, and the scripts depend on neither:

* With both libraries and the SPEF of any of the three designs read, ``get_property [get_pins capture/D] arrival_max_rise`` as the first timing update ended ``sta`` with exit status 139. On ``reset_launch`` a ``find_timing_paths`` first avoided it. The export runs ``report_checks`` right after ``read_spef``, and a crash of the export fails the flow.
* ``dmp_ceff_two_pole`` has been seen to report no wire delay. On ``reset_launch`` with a SPEF on all its nets it did give one (50.7 ps on ``launch_q``, against 48.4 ps from ``dmp_ceff_elmore`` and 54.9 ps from ``arnoldi``), but sta's arrivals in the log come from its default, ``dmp_ceff_elmore``.

The figures come from the ``.ci/run`` on 2 cores (``taskset -c 0,1``) on 2026-12-21 at commit 2d0b015, at tt_025C_1v80, where the eight ngspice runs took 41.6 s on two workers. The error is that of the calculator against ngspice.

.. list-table::
   :header-rows: 1

   * - Design
     - Edge at ``capture/D``
     - Bound
     - ngspice (ns)
     - Calculator (ns)
     - Error
     - sta (ns)
   * - reset_launch
     - fall
     - worst and least
     - 1.0667
     - 1.0159
     - -4.76 %
     - 1.0165 and 1.0159
   * - reset_launch
     - rise
     - worst and least
     - 1.0136
     - 1.0078
     - -0.57 %
     - 1.0051 and 1.0015
   * - gated_clock
     - fall
     - worst and least
     - 1.9705
     - 1.9917
     - +1.08 %
     - 1.9849 and 1.9822
   * - gated_clock
     - rise
     - worst and least
     - 1.7270
     - 1.6684
     - -3.39 %
     - 1.6640 and 1.6617
   * - latch_cone
     - fall
     - worst
     - 1.5351
     - 1.5295
     - -0.37 %
     - 1.5221
   * - latch_cone
     - fall
     - least
     - 0.9186
     - 0.8459
     - -7.92 %
     - 0.8444
   * - latch_cone
     - rise
     - worst
     - 1.1361
     - 1.1055
     - -2.70 %
     - 1.0982
   * - latch_cone
     - rise
     - least
     - 1.0781
     - 1.0677
     - -0.96 %
     - 1.0657

All twelve arrivals are within the bound. The written registers and the wires agree with ngspice. dfrtp_4 reaches ``launch/Q`` of ``reset_launch`` at 0.6691 ns in ngspice and 0.6756 ns in the calculator on the rising path, and the 800 um line to ``u1/A`` takes 52.1 ps and 49.9 ps. On ``gated_clock`` the clock gate reaches ``GCLK`` at 0.6520 ns against 0.6573 ns, and the branches of ``gclk`` take 6.8 ps and 6.7 ps to ``launch/CLK``. The largest error, on ``latch_cone`` fall least, comes from the five shipped gates of the latch path, as without wires.

Long gate nets
~~~~~~~~~~~~~~

The set ``long_gate_nets`` of the same generator (``designs/paths/DESIGN.long_gate_nets.spef`` with ``DESIGN.long_gate_nets.sdc``) gives the nets of the shipped gates 100 to 400 um of met1 as well: ``n1`` to ``n3`` of ``reset_launch`` 100, 200 and 300 um, of ``gated_clock`` 200, 150 and 100 um, and ``n1`` to ``n5`` of ``latch_cone`` 100, 150, 200, 250 and 400 um. ``make study-paths-spef-long`` times it with the shipped gate tables and again with the bench's own (``-combinational``), and ``.ci/run`` runs it as a study. Its misses gate nothing and stand in ``signoff/pending`` under ``study:paths_long_gate_nets``.

In the same run, eleven of the twelve arrivals were within 10 % with the shipped gate tables. ``latch_cone`` fall least missed at -15.23 % (ngspice 2.3419 ns, calculator 1.9853 ns). On that path the registers and the wires agree with ngspice as on the set ``paths``, and each of the five gates is 12 to 27 % faster in the shipped tables than in the extracted netlists at these loads. The largest is ``u3`` (inv_1 rising into 37 fF), which takes 0.4251 ns in ngspice and 0.3111 ns in the calculator. With the bench's own gate tables the same twelve arrivals lie between -1.03 and -5.12 %. The miss therefore lies in the shipped gate tables at these loads and not in the wires.

An earlier set of ours gave the gates' nets 30 to 50 um of met1 and kept the registers' lines. There ``latch_cone`` fall least missed too, at -11.12 % (``make timed-paths-spef JOBS=4`` on 2026-12-21 before commit aaafa19), with its gates 12 to 27 % fast in the same way, so the set ``paths`` leaves the gates' nets lumped. The gate thus holds the calculator's wires to 10 % on the nets of the written cells, and the study shows what the shipped gate tables do on long nets.

Files
-----

``make timed-paths`` writes to ``build/paths/CORNER/`` and ``make timed-paths-spef`` to ``build/paths/CORNER.spef/``: ``arrivals.tsv`` with the table above, and for each design ``calculator.txt`` (every arc of the calculator's paths), the written decks ``EDGE_BOUND_1.sp`` with their shell files, the repaired decks ``EDGE_BOUND.sp`` with their ``.cells.spice``, and ``EDGE_BOUND.pins.txt`` with the arrival at every pin in both. The ngspice logs are in ``run/wNN/``.

Tests
-----

``tests/paths.test`` repairs a canned deck of a dlclkp_1, dfrtp_4, inv_1 and dfxtp_1 path (``tests/cases/paths/``) and checks each repair and each missing piece. It checks the switching test on the ngspice output of that deck, the 10 % bound just inside and just past it in both signs, and the worst and least pick in both orders. It compares the early arrivals of ``reset_launch`` with sta's own and runs the export against a written library without dlclkp_1. ``make check`` runs ``make timed-paths`` before the tests and keeps its output in ``build/logs/timed-paths.log``, and the test ``flow-1.1`` fails unless the summary line there reports no missed arrival and no failed step. ``tests/wires.test`` checks the resistor repair on the canned deck with one net given a network (a 1e-4 ohm short raised, a 0.5 ohm resistor kept, a value just above the short, the short value to an inner node, a garbled line and a line without its value). It checks a 100 um line of the generator against the hand figures, nine segments and a garbled, zero or negative length, the branches of ``gclk``, that the committed SPEF files of both sets equal a fresh run of the generator and that ``sta`` reads them with no message. From the run with wires it checks the summary line of the log (``flow-2.1``), the ``reset_launch`` arrivals against the 10 % bound (``flow-2.2``), that the wire of ``reset_launch`` adds more than 0.9 of its Elmore delay of 51.0 ps (``flow-2.3``), and the ngspice delay of its 800 um line against that Elmore delay within 20 % (``flow-2.4``). From the study it checks that both runs compared all twelve arrivals with none unmeasured (``study-2.1``) and that the run with the bench's own gate tables is within 10 % (``study-2.2``). A missing log or pin file fails these tests.
