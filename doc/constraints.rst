Constraints
===========

The bench measures setup, hold, recovery and removal of the four flip-flops by bisection on the offset between the constrained edge and the clock edge, inside one ngspice process per chunk. The results are committed under ``char/results/``, because the whole run takes hours of processor time, and ``make liberty`` writes them into the library as ``rise_constraint`` and ``fall_constraint`` tables on the shipped constraint template of each arc (related pin transition by constrained pin transition, 3 by 3).

.. list-table:: Constraints written
   :header-rows: 1

   * - Cell
     - Pin
     - timing_type
     - Edges
     - Side states
   * - dfxtp_1
     - D
     - setup_rising, hold_rising
     - rise, fall
     - none
   * - dfrtp_4
     - D
     - setup_rising, hold_rising
     - rise, fall
     - RESET_B high
   * - dfrtp_4
     - RESET_B
     - recovery_rising, removal_rising
     - rise
     - D high
   * - edfxtp_1
     - D
     - setup_rising, hold_rising
     - rise, fall
     - DE high
   * - edfxtp_1
     - DE
     - setup_rising, hold_rising
     - rise, fall
     - D low, D high
   * - sdfxtp_1
     - D
     - setup_rising, hold_rising
     - rise, fall
     - SCE low with SCD low or high
   * - sdfxtp_1
     - SCD
     - setup_rising, hold_rising
     - rise, fall
     - SCE high with D low or high
   * - sdfxtp_1
     - SCE
     - setup_rising, hold_rising
     - rise, fall
     - D and SCD opposite, either way

Where a pin has several side states, every state is simulated and the table holds the largest value at each point, which is the safe side of every one of these checks. The winning state of each point is written to ``build/lib/extracted/CORNER/CELL.constraint_states.tsv``.

Stimulus
--------

Each cell description names its constrained pins, their related clock, timing types and side states. The rest follows from the ``ff`` group of the description. For a rising constrained edge the pin is low before the edge and high after it. A setup or recovery check lets the clock see the level after the edge, a hold or removal check the level before it, and a constrained edge on the wrong side of the clock shows the other level to the clock.

* Q starts at the value that the wrong level would leave, so that a pass is a transition of Q whose delay is judged.
* Where no start value makes the two differ in that way (an enable that falls before the clock, which must keep Q), Q starts at the right value and must hold it.
* A side state in which the constrained pin makes no difference to Q is an error, as is one that leaves a data input free.

A first clock edge loads the start value with the levels closest to those before the constrained edge. Where other levels are needed for the load, the inputs move to their levels before the constrained edge once the clock has fallen. Where the clear holds Q before the constrained edge (recovery and removal of RESET_B), the first clock edge loads a one with RESET_B high, and RESET_B falls while the clock is low and stays low through the measured edge. We chose this history because a clock that toggles while reset is held leaves dfrtp_4 with a removal about 20 % shorter, which is the optimistic side. At CLK 10 ps and RESET_B 500 ps at tt the removal came out at 347 ps with the clock toggling during reset, and above 400 ps but at most 440 ps with reset asserted while the clock is low after a load or held from the operating point (direct sweeps of 2026-12-21, and the design review below).

The bench writes no constraint of dlxtp_1 (setup and hold of D at GATE falling), no clock-gating check of dlclkp_1 and no min_pulse_width yet. They stand in ``signoff/pending`` under ``next:constraints``.

The output carries 8.705 fF, the datasheet's reference load. Ramps are linear, and the full swing of each is its index divided by 0.6, as in the delay bench.

Timeline
--------

The offset is measured between the 50 % points of the clock edge and the constrained edge. A positive offset puts the constrained edge before the clock for setup and recovery and after it for hold and removal, so that every check passes at large offsets and the constraint is the smallest offset that passes.

* The intrinsic delay is the larger of the shipped CLK to Q rise and fall delays at the first transition index and 1 fF. The long offset is the sum of both full ramps and two intrinsic delays. The constrained edge can lie anywhere within the long offset on either side of the measured clock edge.
* Where no input moves after the load, the earliest constrained ramp starts two intrinsic delays after the end of the first clock ramp. Inputs that move after the load start two intrinsic delays after the end of the falling clock ramp, and the earliest constrained ramp then starts two intrinsic delays after their own ramp ends.
* The measured clock edge also waits four intrinsic delays after the clock has fallen.
* Each run lasts one high phase, sized as in the delay bench, past the later of the clock edge and the end of the constrained edge. A release of RESET_B just after the clock can let the captured value through late. At CLK 10 ps and RESET_B 500 ps, Q rose 0.9 ns after the clock, which a window ending at the clock's high phase missed.
* The step limit is the delay bench's rule applied to the fastest of the clock, the constrained edge and the output transition.

Criterion
---------

.. list-table::
   :header-rows: 1

   * - Verdict
     - Passes when
   * - transition
     - Q is within 2 % of the supply of its old rail at the clock edge, has crossed 50 % of the supply by 1.10 times the reference CLK to Q delay after the clock's 50 % point, and ends within 2 % of its new rail
   * - hold
     - Q is within 2 % of its rail at the clock edge, never moves more than 10 % of the supply from it, and ends within 2 % of it

The reference delay is measured at the pass end of the long bracket, which is the offset that the check treats as long. Sampling Q at 1.10 times the reference delay is the same test as a CLK to Q pushout of 10 % for a Q that crosses 50 % once, and it needs no measure that can fail. This matches the ``violation_delay_degrade_pct`` of 10 of the shipped library. A check judged on Q holding its level (removal of RESET_B, and DE falling before or rising after the clock of edfxtp_1) has no reference delay, and its halving and CI checks judge the bracket verdicts alone.

ngspice prints a vector with six significant digits, and the sampling time passes through that print, so it is rounded to 0.01 ps under 10 ns and 0.1 ps under 100 ns. The offset itself is set as a parameter and is rounded to six digits of its own value.

Bisection
---------

Every point is searched in one block of the ``.control`` loop:

1. Both ends of the long bracket are run, the pass end first, whose delay becomes the reference. Exactly the fail end must fail. A bracket with no failure, two failures or both verdicts the wrong way round is an error for the point, never a value, because the shipped setup changes sign inside one table.
2. A narrow bracket is run around a first estimate, reaching on either side 20 ps or 10 % of the shipped value's magnitude, whichever is wider. At the first point of a chunk the estimate is the shipped value, at the others the neighbour's result moved by the change in the shipped table between the two points. Where both ends of the narrow bracket pass or both fail, the search goes on in the part of the long bracket that they show.
3. The bracket is halved until it is no wider than 0.1 ps or 0.25 % of its pass end's magnitude, whichever is larger. That is half the halving tolerance of the bench.

The value written is the pass end of the last bracket. Each run prints its offset, the ngspice verdict and the figures behind it. The results parser judges every run again from those figures, replays the search and requires the same bracket and step count that ngspice printed. A figure printed within rounding of a threshold could make the two verdicts differ, which stops the chunk rather than giving a value. Any ngspice warning or error in a constraint deck stops the chunk, but for ``Warning: Eta0 = ... is negative``, which the ss section of the models prints on every transient (5 times a transient for dfxtp_1, 8 for dfrtp_4).

The fastest point of each chunk is run again at half its step limit. Its reference delay must agree within 0.5 % or 0.2 ps, and its last bracket, widened by one resolution on either side, must keep its verdicts (the lower end fails and the upper end passes). The boundary at half the step therefore lies within the halving tolerance of the one found.

Committed results and CI
------------------------

``make constraints`` runs every chunk at tt_025C_1v80 and writes one file a chunk under ``char/results/extracted/CORNER/CELL/``, named by pin, timing type, edge, side state and related transition. Each file starts with the stamp of its deck, cell description, netlist, model library and ngspice version. ``make liberty`` plans every chunk again, regenerates its deck and refuses the library when a planned file is missing, stale or edited, or when a file that no chunk plans lies in the folder. The signed corner must carry the constraints of every flip-flop. A study corner without a folder has none, and ``make constraints-study`` gives ss_n40C_1v28 those of dfxtp_1 and dfrtp_4.

CI runs ``make constraint-check``:

* The stamps of every committed file at tt_025C_1v80 and of the ss study files, as above, and no folder of another corner.
* The committed bracket of every point of one pin of each timing type, widened by one resolution on either side, is run again with a fresh reference: setup and hold of D of dfxtp_1, and recovery and removal of RESET_B of dfrtp_4, both edges where there are two. This is 54 points. The fail end must fail, the pass end must pass and the reference delay must agree within the halving tolerance.
* The first chunk of the setup of a rising D of dfxtp_1 is rerun whole, and its values must lie within the halving tolerance of the committed ones.

Results at tt_025C_1v80
-----------------------

``make constraints JOBS=7`` of 2026-12-21 ran all 138 chunks (414 points) in 4487 s on a machine of 8 cores shared with other runs, 30 881 chunk-seconds in all (sdfxtp_1 15 945, edfxtp_1 8904, dfrtp_4 4233, dfxtp_1 1799). A point took 12.7 transients on average, 11 where the first bracket held the boundary and up to 20 where it did not, with three more for the half-step check of each chunk. No chunk failed, and the committed results are those of that run.

signoff's ``arcs`` check passed all 106 items of the library built from these results (``signoff run signoff/twindle.toml``, 2026-12-21). At one grid point of every setup, hold, recovery and removal table it found the cell working at the written value and disturbed 30 % short of it.

signoff compares the constraints with the kit only roughly and judges no median. Its figure ``kit_median_error_tt_025C_1v80_constraints_pct`` is 11.1 % over 270 points (7.6 % for dfrtp_4, 10.9 % for dfxtp_1, 11.1 % for sdfxtp_1 and 15.2 % for edfxtp_1). ``char/accuracy.tcl constraints`` splits the same CSV by class. Because the kit's setup and hold change sign inside one table, the differences are in ps, and the relative error leaves out kit values within 20 ps of zero.

.. list-table:: Constraints against the kit at tt_025C_1v80 (own minus kit)
   :header-rows: 1

   * - Class
     - Points
     - Median difference
     - Median absolute difference
     - Median absolute error
   * - setup_rising fall_constraint
     - 63
     - +31.3 ps
     - 31.3 ps
     - 9.0 %
   * - setup_rising rise_constraint
     - 63
     - +24.5 ps
     - 24.5 ps
     - 16.6 %
   * - hold_rising fall_constraint
     - 63
     - -5.7 ps
     - 22.7 ps
     - 10.9 %
   * - hold_rising rise_constraint
     - 63
     - -9.4 ps
     - 13.9 ps
     - 10.9 %
   * - recovery_rising rise_constraint
     - 9
     - +6.5 ps
     - 7.2 ps
     - 3.2 %
   * - removal_rising rise_constraint
     - 9
     - -17.6 ps
     - 17.6 ps
     - 3.2 %

Our setups are longer than the kit's and our holds a little shorter, so the written window sits slightly later than the kit's. The histogram ``doc/plots/constraint_histogram.tt_025C_1v80.svg`` shows each class in 10 ps bins. It is drawn by ``make plots`` with ``doc/plots/kit_histogram.gp`` from the same CSV.

Second simulations
------------------

For one point of each timing type, at 10 ps on both pins, a hand-written deck in ``tests/cases/constraint_bench/`` sweeps the offset at a fixed 0.125 ps step and measures CLK to Q itself with ``trig`` and ``targ`` (the peak of Q for removal), around the middle of the committed bracket. ``tests/constraint_sweep.test`` finds the offset where the delay crosses 1.10 times the reference (or Q crosses 10 % of the supply) by linear interpolation and requires it inside the committed bracket, widened by the sweep's step. The runs of 2026-12-21:

.. list-table::
   :header-rows: 1

   * - Point
     - Committed
     - Last bracket
     - Sweep step
     - Sweep crossing
   * - dfxtp_1 D setup_rising rise
     - 67.547 ps
     - 67.391 to 67.547 ps
     - 0.025 ps
     - 67.509 ps
   * - dfxtp_1 D hold_rising rise
     - -31.721 ps
     - -31.799 to -31.721 ps
     - 0.025 ps
     - -31.802 ps
   * - dfrtp_4 RESET_B recovery_rising
     - -211.263 ps
     - -211.603 to -211.263 ps
     - 0.12 ps
     - -211.409 ps
   * - dfrtp_4 RESET_B removal_rising
     - 288.841 ps
     - 288.371 to 288.841 ps
     - 0.16 ps
     - 288.510 ps

The hold crossing lies 0.003 ps outside its bracket, within the sweep's step and well within the resolution of 0.1 ps. The sweeps' reference delays agree with the committed ones within 0.02 ps. The decks showed that a constraint depends on the clock's history at the picosecond level. With a low phase of 0.46 ns before the measured edge in place of 1.11 ns, the hold of dfxtp_1 came out at -23.5 ps, so the decks keep the bench's intervals.
