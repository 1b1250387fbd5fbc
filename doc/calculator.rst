Delay calculator
================

The delay calculator is the Tcl package ``twindle`` in ``tcl/twindle/``. It reads NLDM Liberty, both the files that Twindle writes and the kit's shipped ones, and gives the delay and output transition of a timing arc for an input transition and a lumped load. It runs in plain ``tclsh`` and inside OpenSTA's ``sta``::

    lappend auto_path /path/to/twindle/tcl
    package require twindle

Every command lives in the namespace ``::twindle``. The package needs Tcl 8.6 and nothing else.

Reading a library
-----------------

A shipped file holds about 430 cells in 13 MB, and a timing run needs a handful of them. ``read_liberty`` therefore makes one pass over the braces, quoted strings and comments of the file and notes where every top-level ``cell`` group starts and ends, and on which line. The header (units, thresholds, ``lu_table_template`` and ``operating_conditions`` groups) is parsed at once. A cell is parsed the first time it is asked for, from its own bytes in the file, and its tables are checked and kept in memory from then on. Reading the shipped tt_025C_1v80 file took 0.6 to 0.8 s in the runs of ``tests/calculator.test`` on 2026-12-20, and the first use of a cell 5 to 30 ms.

Errors name the file and the line, as ``PATH:LINE: message``. A truncated file, a stray closing brace or a garbled header stops ``read_liberty``. A garbled cell, a table whose values do not match its indices, or a table whose template is not defined stops the first command that asks for that cell, with the line in the whole file. A file that cannot be read has no line, so its message carries the path alone.

A library is known by the name in its ``library`` group. Reading a file whose library is already known replaces that library and moves it to the end of the read order. When a cell is asked for without ``-library``, the last library read that holds it is used, because OpenSTA 3.1 times an instance with the last library read (DR-3 in the Design review). An arc that the last library's cell lacks is timed, as in OpenSTA, with the first library read that holds the cell, which is the one the instance is linked to. The RESET_B to Q arc of a written dfrtp_4 is such an arc today.

The bench reads every Liberty file through this reader, the shipped ones and its own. ``header`` gives a library's thresholds, slew derate, units and default operating conditions, ``templates`` its table templates and ``cell_source`` the text of one cell group as it stands in the file, which the bench uses to merge its per-cell files. The accuracy gates call the calculator's lookup.

Units
-----

At the commands every time is in ns and every capacitance in pF, which are sta's default user units. Each library is converted from its own ``time_unit`` (``1ns``, ``1ps``, ``10ps`` and so on) and ``capacitive_load_unit`` (``(1, pf)``, ``(1, ff)``, with a multiplier). A library without these attributes is taken as 1 ns and 1 pF. ``table`` and ``lookup`` work in library units, so that a table can be compared with the file it came from.

A load or transition given to a command must be a plain decimal number that is finite and not negative. Tcl's own test for a number also takes ``0x10``, ``nan`` and ``inf``, and reads ``010`` as octal, so we match the decimal form first and read a leading zero as decimal. A hexadecimal value, NaN, an infinity, an exponent that overflows (``1e999``) or a negative value stops the command with the option and the value named, as in ``-load '-0.005' is not a non-negative decimal number``. Zero is allowed, and a point off the table is extrapolated as described below. ``lookup`` applies the same check to its two arguments, and the commands inside ``sta`` apply it to the numbers they are given. The ``-count`` of ``register_paths`` must also be a whole number of at least 1. An option given an empty value is taken as missing.

Table lookup
------------

We follow OpenSTA's rule on each axis. For a value x, the interval is the one that holds x, the first interval if x lies below the first index and the last interval if x lies above the last index. With x0 and x1 the ends of that interval, the weight is u = (x - x0) / (x1 - x0), which lies outside 0 to 1 off the grid. A two-axis table gives::

    (1-u)(1-v) y00 + (1-u) v y01 + u (1-v) y10 + u v y11

where v is the weight on the second axis and y10 is the corner at the upper end of the first axis and the lower end of the second. The lookup is therefore bilinear inside the grid and linear from the edge interval outside it. A one-axis table uses the same weight on its one axis, and a scalar table gives its value everywhere. An axis of one point is constant along that axis, as in OpenSTA.

The axes are matched by the template's variable names, so a table with ``total_output_net_capacitance`` as ``variable_1`` reads the same as one with ``input_net_transition`` first. A table that gives no ``index_1`` or ``index_2`` takes the template's. Every index must rise strictly, and an axis other than these two variables is an error.

Arc selection
-------------

``arcs`` lists every timing group of a cell, one entry per related pin, including setup, hold and pulse width groups. ``arc_delay`` uses only the groups that have ``cell_rise`` or ``cell_fall`` tables, and an output edge is reported only where its delay table exists. A group with a delay table but without the matching transition table is an error.

.. list-table:: Output edges of one input edge
   :header-rows: 1

   * - timing_type
     - Input edge
     - Output edges
   * - rising_edge
     - rise only
     - rise and fall
   * - falling_edge
     - fall only
     - rise and fall
   * - combinational and others
     - rise or fall
     - from timing_sense
   * - clear
     - rise or fall
     - fall, where timing_sense allows it
   * - preset
     - rise or fall
     - rise, where timing_sense allows it
   * - combinational_rise, combinational_fall
     - rise or fall
     - rise or fall only, where timing_sense allows it

A positive_unate arc keeps the edge, a negative_unate arc inverts it and a non_unate arc gives both. A group without ``timing_type`` is combinational, and one without ``timing_sense`` is non_unate.

Several groups can join the same pins with different ``when`` conditions. Each condition is evaluated under ``-state`` in three-valued logic (1, 0 and unknown). A group whose condition is 0 is dropped, and every other group stays possible. A pin missing from ``-state`` is unknown, and so is every result that depends on it, which means that ``A&B`` with B at 0 is 0 and ``A|B`` with B at 1 is 1. Among the possible groups for one output edge, late analysis takes the largest delay and the largest transition, and early analysis the smallest of each. The two are chosen apart, and timing_type, timing_sense and when are those of the group that gave the delay.

Conditions use Liberty syntax:

* ``!A`` and ``A'`` for not
* ``A^B`` for exclusive or
* ``A&B``, ``A*B`` and ``A B`` for and
* ``A|B`` and ``A+B`` for or
* parentheses, ``1`` and ``0``

The list runs from the strongest binding to the weakest.

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - Returns
   * - ``twindle::read_liberty PATH``
     - the library's name, from its ``library ("NAME")`` group. The header is parsed at once and each cell when first asked for. A garbled or truncated file, an unknown template, or a table whose values do not match its index sizes stops with ``PATH:LINE: message``. Reading a library a second time replaces it and moves it last.
   * - ``twindle::libraries``
     - library names in read order
   * - ``twindle::forget``
     - forgets every library (tests)
   * - ``twindle::library_of CELL``
     - the last library read that holds CELL, an error if none does
   * - ``twindle::units LIBRARY``
     - dict of time_scale (seconds per library time unit) and cap_scale (farads per library capacitance unit)
   * - ``twindle::cell_pins CELL ?-library NAME?``
     - dict of pin to a dict with direction and, where present, capacitance, rise_capacitance, fall_capacitance (pF), function and clock
   * - ``twindle::pin_capacitance CELL PIN EDGE ?-library NAME?``
     - rise_capacitance for EDGE rise and fall_capacitance for fall, else capacitance (pF). An error if the pin has none or EDGE is neither rise nor fall.
   * - ``twindle::arcs CELL ?-library NAME?``
     - list of dicts with from (related_pin), to (the pin that holds the timing group), timing_type (combinational where absent), timing_sense (non_unate where absent), when (or ""), sdf_cond (or "") and kinds (the table groups present, such as cell_rise, cell_fall, rise_transition, fall_transition, rise_constraint)
   * - ``twindle::table CELL FROM TO KIND ?-library NAME? ?-when EXPR? ?-timing_type TYPE?``
     - the table as a dict of variables (in template order), index_1 and index_2 (as present) and values (a list of rows, one row for a one-axis table, one value for a scalar), in library units. ``-timing_type`` keeps the groups of that type only, and a name that is not a Liberty timing_type is an error. Without ``-when``, a table of several groups is the one without a condition, and an error lists the timing types and conditions if there is none.
   * - ``twindle::constraint CELL FROM TO TYPE -edge rise|fall ?-related_transition NS? ?-constrained_transition NS? ?-when EXPR? ?-state {PIN 0|1 ...}? ?-library NAME?``
     - dict of value (ns), timing_type, kind (rise_constraint or fall_constraint), when, library and line of the group that gave the value. FROM is the related pin and TO the constrained pin, as in ``table``, and ``-edge`` is the edge of TO.
   * - ``twindle::cell_kind CELL ?-library NAME?``
     - flip_flop (an ``ff`` or ``ff_bank`` group), latch, clock_gate (``clock_gating_integrated_cell``), statetable or combinational
   * - ``twindle::lookup TABLE X1 X2``
     - the value of a table dict at input_net_transition X1 and total_output_net_capacitance X2 (library units, non-negative decimals), whatever the order of the table's variables
   * - ``twindle::arc_delay CELL FROM TO -edge rise|fall -transition NS -load PF ?-analysis late|early? ?-state {PIN 0|1 ...}? ?-library NAME?``
     - list of dicts, one per output edge that the input edge can cause, with to_edge, delay (ns), transition (ns), timing_type, timing_sense and when. The list is empty when no group gives a delay (a pair with constraint tables only, an edge that the arc does not answer, or a state that rules out every group). An error if no timing group joins FROM to TO.
   * - ``twindle::check_quantity NAME VALUE``
     - VALUE as a double if it is a plain, finite, non-negative decimal, else an error that names NAME and VALUE
   * - ``twindle::when_value EXPR STATE``
     - 1, 0 or unknown, for a condition under a dict of pin values

Constraints
-----------

Setup, hold, recovery, removal and pulse width groups are read like the delay groups, as rise_constraint and fall_constraint tables. Between CLK and D a flip-flop has a setup_rising and a hold_rising group with tables of the same kind, so ``table`` takes ``-timing_type`` to choose one. Where pins, kind and ``-when`` already leave one table, the option changes nothing.

``constraint`` reads the rise_constraint table for a rising constrained pin and the fall_constraint table for a falling one. The axes are matched by their names, related_pin_transition and constrained_pin_transition, in either order, and each transition is given in ns. A one-axis table (min_pulse_width has related_pin_transition only) needs its own transition alone, and an axis whose transition is not given is an error. The interpolation is the delay lookup's, bilinear inside the grid and linear from the edge interval outside it.

A ``when`` condition is evaluated under ``-state`` as for a delay. Where several groups stay possible, the largest value is taken for every type: setup, recovery, hold, removal, pulse width and period. A larger setup or recovery moves the required time earlier and a larger hold or removal moves it later, so the largest is the pessimistic choice in both cases. An unknown timing_type, a delay type, a missing table and a garbled value are errors.

Paths
-----

``tcl/twindle/paths.tcl`` walks the register-to-register paths of a design inside ``sta`` and times every arc on them with ``arc_delay``, from the clock port to the capture pin. Its commands and the comparison with ngspice are described in Timed paths, under Calculator and Results.

Slack
~~~~~

``register_paths`` adds a ``check`` dict to every path: the setup check on a late path and the hold check on an early one (recovery and removal where the capture pin has those groups). We follow OpenSTA 3.1's single-cycle relation of one clock.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Key
     - Value
   * - status
     - ``checked`` or ``not checked``, with the reason in ``reason``
   * - type, timing_type, kind, when, library
     - the check and the group that gave the constraint
   * - edge_time
     - the capture edge (ns), the first active edge at the capture register after the launch edge for setup and one period earlier for hold
   * - clock_pin, clock_edge, clock_arrival, clock_transition
     - the capture register's clock pin with the arrival after the edge and the transition there
   * - crpr
     - the clock reconvergence pessimism credit
   * - data_arrival, data_transition, launch_time
     - the arrival at the capture pin including the launch edge, and the transition there
   * - constraint, required, slack
     - the constraint (ns) and the results
   * - sta_required, sta_slack
     - sta's own values for the same path end, for the record

The capture clock path is the one that sta reports for the path end, timed by the walk from the clock port in early analysis for setup and in late analysis for hold. An ideal clock reaches the register at the edge with ``set_clock_transition`` as its transition, and the walk then starts the launch path at the register's clock pin too. The constraint is looked up at the clock transition at the clock pin and the data transition at the capture pin. Setup gives::

    required = edge_time + clock_arrival + crpr - constraint
    slack    = required - data_arrival

and hold adds the constraint, takes the credit off and turns the slack around (data_arrival - required). The credit is taken at the last pin that the launch and capture clock paths share, as the smaller of the spreads of late and early arrival of the two edges there, which is the rule of OpenSTA's ``CheckCrpr`` and gave sta's credit on the case design of ``tests/constraint.test``. A shared clock port alone gives none, and so does an ideal clock. ``sta::crpr_enabled`` and ``sta::crpr_mode`` are read.

A path is reported ``not checked``, with its reason, when its capture is no flip-flop (a latch or a clock gate), when sta ends it with a clock-gating, latch or data check, when the constraints set a clock uncertainty, a clock latency, a multicycle path, a max or min delay, a derate or a generated clock, when the port carries more than one clock, or with ``-written`` when the written library lacks the constraint group, which sta would take from the shipped cell. sta gives no Tcl access to the constraints in that list, so ``register_paths`` looks for them in the output of ``write_sdc``. None of the designs of ``designs/paths/`` sets any of them.

``make checks-compare`` (``flow/sta/checks_compare.tcl``) reads the libraries as the path flow does and then each design of ``designs/paths/`` with its constraints. It parses ``report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap input_pins} -digits 6`` for every path, matches each to the calculator's path by its pins and edges and holds the required time and the slack to 0.5 % of sta's value or 0.1 ps, whichever is larger. The capture edge, the credit and the constraint looked up at sta's own slews are held to the same bound. A path that is not checked, a path missing on either side and a line of the report that is not understood fail the run. ``CHECKS_LIBS`` names the written libraries, read after the shipped one, the first of which must then hold the capture registers and their constraint groups.

On the shipped tt_025C_1v80 library alone, on 2026-12-21, the run compared the 16 setup and hold checks of the three designs without a failure. The largest differences were 0.144 ps on a required time, 0.0004 ps on a constraint at sta's slews and 7.93 ps on a slack. The slack takes the difference of the data arrival, because at a gate with two inputs on the path (``u4`` of ``latch_cone``) sta carries the larger or smaller slew of both inputs and the walk the slew of its own path. That 7.93 ps is 0.43 % of the slack of ``latch_cone`` max rise, within the 0.5 % bound but close to it. With the written library of that day read last (``CHECKS_LIBS=build/lib/twindle__tt_025C_1v80.lib``), every check was reported not checked and the run failed, because its cells held no constraint groups.

SPEF loads
----------

A net with a SPEF section is timed as an RC tree. ``spef::read PATH`` makes one pass over the file, reads the header (``*T_UNIT``, ``*C_UNIT``, ``*R_UNIT``, ``*DIVIDER``, ``*DELIMITER``), the ``*NAME_MAP`` and the ``*PORTS``, and notes the line of every ``*D_NET``. ``spef::net PATH NAME`` parses one net when it is first asked for: its ``*CONN``, ``*CAP`` and ``*RES`` lines, in pF and kohm. A coupling capacitance goes to ground at its node in each net whose section lists it, so a capacitance listed in one section counts in that net alone, as in OpenSTA without crosstalk analysis (review R-6). The driver is the one instance output or input port of the net, and a bidirectional pin is a load. A truncated file, an unknown name-map index, an unknown unit, a garbled value, a resistor to a node outside the net, a loop, a node that no resistor joins to the driver, or a net of no driver or two stops with ``PATH:LINE: message``. Reduced nets (``*R_NET``), inductances and block comments are refused. A net without resistors is one node at the driver.

For one arc the calculator adds the pin capacitance of every load pin (rise or fall for the output edge, as for a lumped load) and any ``set_load`` of an output port at its node, and then:

1. The driving-point admittance is expanded to y1, y2 and y3 in one walk from the far ends to the driver (``rc::moments``).
2. The pi model is C2 = y2^2/y3, C1 = y1 - C2 and R = -y3^2/y2^3 (``rc::pi``, after O'Brien and Savarino).
3. The driver is a saturated ramp behind a resistance Rd, fitted so that a lumped load at half the total capacitance and at the total has the table's transition at each (``rc::fit``). Its waveform into the pi model has a closed form with two real poles (``rc::response``), and the effective capacitance is the lumped load whose waveform behind the same driver crosses the delay threshold at the same time (``rc::equivalent``). The delay is the table value there, after Dartu, Menezes and Pileggi.
4. The transition at the driver pin is the 20 to 80 % time of the pi waveform behind a second driver, whose resistance is ln(1/threshold) times the slope of the delay table at the total, as OpenSTA's ``dmp_ceff_elmore`` takes it, and whose ramp gives the table's transition into the effective capacitance. The table is not looked up for it, because a resistive load leaves a slow tail that no lumped load has, so the transition can lie above the table's value at the total. ``ceff_transition`` reports the lumped load with the same transition behind that driver.
5. Each load pin is taken behind one more pole, whose time constant is its Elmore delay from the driver (``rc::elmore``), on the second driver's waveform (``LoadPin``). The wire delay is the time between the delay-threshold crossings at the driver pin and at the load pin, and the load-pin transition is the 20 to 80 % time there. The thresholds are read from the library header, and a library whose ``slew_derate_from_library`` is not 1 is refused. For a slow driver the wire delay tends to the Elmore delay and for a step to ln 2 of it, where the Elmore delay alone put the load-pin arrival of an inv_4 on the 2 kohm pi 17 % late in the review's runs (R-1).

The two drivers were chosen among three rules by their figures against ngspice on the cases of ``tests/cases/spef`` (note SPEF loads), so those cases are not unseen for the method. A net whose pi model has no resistance or no far capacitance takes the total, and so does a table whose transition does not grow from half the total to the total or whose delay does not grow at the total (review R-5); its load pins then take the Elmore delay and the root of the sum of squares of the driver's transition and ln((1 - lower)/(1 - upper)) times the Elmore delay. Every root search stops after 200 steps with the net's name. ``::twindle::effective_method`` set to ``charge`` replaces steps 3 to 5 by a charge match of a ramp of the table's transition (Qian, Pullela and Pillage), iterated from the total until two values agree within 1e-6 pF and stopped with the net's name after 50 iterations, with the transition at the load matched up to the upper slew threshold. It is kept for the comparison in the note SPEF loads.

``twindle::drive CELL FROM TO -edge rise|fall -transition NS -spef PATH -net NAME ?-loads {NODE {CELL PIN}}? ?-extra {NODE PF}? ?-analysis late|early? ?-library NAME?`` gives, per output edge, delay and transition at the driver pin, ``ceff``, ``ceff_transition``, ``total``, the pi model, the drivers (``rd``, ``ramp``, ``transition_rd``, ``transition_ramp``, in kohm and ns), the iteration count of the charge method, and for every load node the ``wire`` delay, the ``transition`` there and its ``elmore`` delay. A load pin takes its cell from ``-loads`` or else from the ``*D`` field of its connection.

In ``sta``, ``register_paths -spef FILE`` (and ``path_arrivals``) times every net that has a section in FILE this way, and every other net as a lumped load. The calculator reads FILE itself and does not ask sta for its parasitics. sta must hold the same network, so a script reads the same file with ``read_spef``, and the calculator compares the wire capacitance that sta holds for each net with the sum of the SPEF's and stops on a difference. In OpenSTA 3.1 a ``set_load`` on a net after ``read_spef`` replaces its parasitics, and the check then stops with the net's name. A clock port's net is driven by an ideal ramp of the port's transition, and each pin sits behind one pole of its Elmore delay (``rc::port_wire``), because a port has no table. Each arc of a path gains ``ceff`` beside ``load`` (the total), ``wire``, ``pin_transition`` and ``pin_arrival`` at the next pin of the path, and the arrival of the path is the one at the capture pin. ``report_paths`` prints them.

Limits
------

* Tables of three axes, ``bus`` and ``bundle`` groups and ``related_bus_pins`` are not read.
* OpenSTA also drops a group without a condition when another group between the same pins is true under its case values. The calculator keeps such a group, so it can be more pessimistic in late analysis and more optimistic in early analysis.
* A cell is read back from the file by its byte offsets, so a file that changes after ``read_liberty`` must be read again.
* Latch, clock-gating and data checks, and the constraints that ``register_paths`` refuses (section Slack), are not timed.
* The walk carries the slew of its own path, where sta merges the slews of all inputs of a gate, so a slack can differ from sta's by the difference in data arrival.
* SPEF nets are reduced to one pi model per driver. A driver with several loads on one net sees one effective capacitance, and an input transition outside the table's grid is extrapolated in the iteration as in a lumped lookup.

Tests
-----

``tests/calculator.test`` holds the checks, with its inputs in ``tests/cases/calculator/``. It runs alone (``tclsh tests/calculator.test``) and under ``tests/all.tcl``. It reads the shipped tt_025C_1v80 file from ``$PDK_ROOT`` and the written ``build/lib/twindle__tt_025C_1v80.lib``, which ``make check`` builds first, so run alone it needs ``make`` to have run. Test ``input-1.8`` runs ``sta`` on a design of one inverter, so ``sta`` must be on the PATH. ``tests/constraint.test`` holds the constraint lookup, the choice among groups, the judge and the report parser of the comparison, on the case library ``tests/cases/constraint/checks.lib``, whose setup and hold tables differ and have four different corners each. It runs ``sta`` on the case design ``crpr.v``, whose clock buffer has two ``when`` groups of different delay, so the credit is not zero there, and on ``unchecked.v`` with the shipped library, whose captures are a latch, a clock gate and an AND gate on the clock. ``tests/spef.test`` holds the SPEF reader, the reduction and the effective capacitance, with the moments, the pi model, the responses, the Elmore delay and the load-pin transition worked by hand, the driver figures against a second computation that steps the state equations in time and against ngspice, and runs ``sta`` on ``tests/cases/spef/path.v`` with its SPEF.
