Cells
=====

zirc characterises the driver and load cells of the timed paths into a Liberty file of its own, from its own ngspice runs. On sky130A these are sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__ebufn_4 and sky130_fd_sc_hd__nand3_2 at tt (1.80 V, 25 C). ``python -m zirc cells --kit sky130A`` writes the library to ``build/liberty/sky130A/tt/zirc_sky130_fd_sc_hd_tt_025C_1v80.lib``, and ``signoff run signoff/zirc_sky130_cells.toml`` signs it off. The library of the run below is committed as ``models/sky130A/tt/zirc_sky130_fd_sc_hd_tt_025C_1v80.lib``, and its ``comment`` attribute names the command, the run and the netlist.

The cells, their pins and their functions come from the cells configuration and the kit's files alone. The configuration lists the cells (in its locked include) and names the netlist (``[library] parasitics``). The kit's Liberty of the corner gives each pin's direction, the output functions, the ``three_state`` condition, the ``pg_pin`` types (``primary_power`` and ``nwell`` at the supply, ``primary_ground`` and ``pwell`` at 0 V), the units and the thresholds. The cell LEF gives the area. No table of the kit's Liberty is read. The decks include the kit's combined device models (``libs.tech/combined/sky130.lib.spice``, section ``tt``), which ``signoff`` simulates too.

Arcs
----

Each arc comes from the output's function. A side input is held at a state in which the arc's pin moves the output, and the ``when`` of the arc names that state. Where a pin has several such states, a probe at the middle of the first grid keeps the slowest, so the sky130A cells, which have one each, need no probe.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Type
     - Sense
     - Side state (``when``)
   * - buf_8
     - A to X
     - combinational
     - positive_unate
     - none
   * - nand3_2
     - A to Y
     - combinational
     - negative_unate
     - ``B&C``
   * - nand3_2
     - B to Y
     - combinational
     - negative_unate
     - ``A&C``
   * - nand3_2
     - C to Y
     - combinational
     - negative_unate
     - ``A&B``
   * - ebufn_4
     - A to Z
     - combinational
     - positive_unate
     - ``!TE_B``
   * - ebufn_4
     - TE_B to Z
     - three_state_enable
     - negative_unate
     - A high for the rise tables, low for the fall tables; measured and not written (section *Results*)
   * - ebufn_4
     - TE_B to Z
     - three_state_disable
     - positive_unate
     - A low for the rise tables (0 to Z), high for the fall tables (1 to Z)

Z carries ``three_state : "(TE_B)"``, as the kit's function says.

Measurements
------------

One module of ``zirc/cells`` holds each measurement procedure, and each job runs one deck in ngspice on one thread. The decks are the templates ``cell_tran.sp``, ``cell_leakage.sp``, ``cell_disable_check.sp`` and ``cell_enable_check.sp`` of ``zirc/decks``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Module
     - Definition
   * - delay
     - ``tables.py``
     - from the input's 50 % to the output's 50 %, with a straight input ramp from rail to rail whose 20 % to 80 % time is the index slew
   * - output slew
     - ``tables.py``
     - 20 % to 80 % of the output
   * - internal energy
     - ``power.py``
     - energy from the supplies over the transition, less their leakage over the same time and, where the output rises, the load's C V^2; ``rise_power`` and ``fall_power`` in pJ. Each supply's charge is integrated in the deck by a capacitor that its current charges, so that it is integrated as the load's own charge is: a ``.meas`` integral of the current samples missed a 10 fF internal capacitor by 2 to 35 % beside loads of 50 to 800 fF
   * - pin capacitance
     - ``capacitance.py``
     - charge from the input source over the swing, at 100 ps slew with 5 fF on the output, rising and falling; ``capacitance`` is their mean
   * - capacitance of Z
     - ``capacitance.py``
     - the same charge with TE_B high and the ramp on Z, for A low and A high, the larger kept
   * - leakage
     - ``power.py``
     - power from every source, supplies and inputs, at each input state, at a gmin of 1e-15 S; ``cell_leakage_power`` is the mean of the states
   * - enable delay and slew
     - ``threestate.py``
     - Z is held at the other rail through 100 ohm from the operating point on, as another driver holds a bus, and let go 200 ps before TE_B moves
   * - disable delay
     - ``threestate.py``
     - Z pulled to the other rail through 100 kohm, from TE_B's 50 % until Z has moved 10 % of the supply
   * - disable slew
     - ``threestate.py``
     - 20 % to 80 % of Z under that pull

The enable arc rests on the history of Z. A node that the disabled driver isolates (``a_320_309`` of ebufn_4's extraction) keeps its charge for microseconds, and ngspice's gmin is far too small to set it, so the tables start from a bus that another driver holds. ``enable.py`` runs each enable table again, rise and fall, in a deck of its own (``cell_enable_check.sp``: trapezoidal integration at a reltol of 1e-5, the other driver a switch of 100 ohm) from two preparations of Z: *held*, at the other rail from the operating point on, and *brief*, free at the operating point and held only from 0.15 to 1.8 ns, as ``signoff``'s arcs check prepares an enabled output. Each runs at the lightest load with the least and with the greatest slew, where the kept charge weighs most, at the middle grid point and at the centre of the interval after it, and its delay and slew are judged within 5 % or 2 ps. The characterisation prints the worst held run of every enable table, written or not, as ``enable_held_err_ratio``, which the cells bench holds at 1, and it writes an enable arc only where both preparations hold. The transient decks keep ngspice's own gmin, as ``signoff``'s do. The disable pull is far above the driver's own resistance: the enabled ebufn_4 sits at 1.42 V against 10 kohm to ground, short of the 1.62 V that the delay waits for.

Every ngspice run and measure must succeed. A failed run, a measure that finds no crossing, or an output that does not end within 1 % of its rail fails the job, and the job writes no table entry. The Liberty writer fails on any measurement that is missing or not a finite number and writes no default.

Grids
-----

Every arc starts on the same index of seven input slews (10, 30, 80, 200, 500, 1200 and 3000 ps) and seven loads (0.5, 5, 20, 50, 120, 300 and 800 fF). The load axis reaches past the largest wire and load of the timed paths: met5 10 um at 5000 um holds about 0.71 pF with its end capacitance, and a load pin adds a few fF. The slew axis reaches past the kit's ``max_transition`` of 1.5 ns to the slews that weak drivers give at the end of those wires. The rise and fall tables of an arc share one index, and its delay, slew and energy tables are measured in the same runs.

Each deck also runs the centre of every interval, where the table is read between its points as a timer reads it (bilinear in slew and load). Where a delay or slew there misses the table by more than 2.5 % or 1 ps, the middle of that interval joins both axes, and only the new points run. The target is half of ``signoff``'s arcs bound of 5 % or 2 ps, because ``signoff``'s point between may lie off a centre and its decks differ from these in solver options. An arc whose intervals still miss after four rounds of added points fails the run.

Each disable table is checked against a deck of its own (trapezoidal integration at a reltol of 1e-5, one point per deck), at the middle grid point and at the centre of the interval after it, within ``signoff``'s arcs bound of 5 % or 2 ps, because ``signoff`` does not simulate ``three_state_disable`` entries. The characterisation prints the worst of these checks as ``disable_arc_err_ratio`` and the worst centre of every table, written or not, as ``between_points_err_ratio``, and the cells bench of the cells configuration holds both at 1.

Netlist choice
--------------

``signoff`` characterises nothing, and judges the library on the netlist that the cells configuration names: the kit's SPICE netlist, or with ``parasitics = "c"`` Magic's extraction of the kit's layout with every capacitance and no resistance. zirc reads that choice from the configuration and builds the same netlist (``zirc/cells/netlist.py`` cuts the cell from the kit's GDS and flattens it for Magic). Its reference check bounds the median error of every delay and slew against the kit's tables at 10 % on an extracted netlist and at 25 % on the plain one. The library was characterised on both netlists and ``signoff`` judged each. ``python -m zirc.cells.choice --corner tt c=FOLDER plain=FOLDER`` read the two reports and the per-entry table ``models/reference.tt.csv`` of each and printed the medians below. The extracted netlist holds its bound, so it is kept, for the characterisation and for the timed paths.

.. list-table::
   :header-rows: 1

   * - Cell
     - Median error against the kit's tables, extracted netlist
     - Median error against the kit's tables, plain netlist
   * - buf_8
     - 6.39 %
     - 15.11 %
   * - ebufn_4
     - 7.62 %
     - 10.97 %
   * - nand3_2
     - 5.20 %
     - 7.67 %
   * - library (``signoff``'s figure and bound)
     - 5.39 % (10 %)
     - 8.86 % (25 %)

The figures come from two runs at commit 2e21235 in fresh clones, each of ``python -m zirc cells --kit sky130A`` and then ``signoff run signoff/zirc_sky130_cells.toml`` on six cores (``taskset -c 2-7``): the committed configuration (``parasitics = "c"``), and the same with its ``parasitics`` line taken out. The characterisation took 112 s and 118 s. Both libraries ended in SIGNOFF PASS. ebufn_4's figures hold its written arcs alone, without the enable arc (section *Results*). On the plain netlist the tables needed more points (nand3_2 A to Y 23 slews by 20 loads, against 17 by 17 on the extracted netlist), and its disable arcs met their second runs within 0.18 of the arcs bound, against 0.035 on the extracted netlist.

Results
-------

In the run on the extracted netlist (commit 2e21235) the tables hold 10 to 17 slews by 10 to 17 loads, and the worst centre lies at 0.94 of the between-point target (buf_8, A to X). The disable arcs met their second runs within 0.035 of the arcs bound (332.12 ps in the table against 332.71 ps in the second run, fall tables, between points at 425 ps and 27.5 fF). The enable tables met their held runs within 0.10 of the arcs bound (the rise slew at 3000 ps and 0.5 fF, 290.9 ps in the table against 289.4 ps; ``enable_held_err_ratio`` 0.11 with the fall slew between points). ``signoff``'s arcs check passed its 58 items. Its worst delay or slew, against the larger of 5 % and 2 ps, is buf_8's rise delay between points at 675 ps and 8.75 fF: 175.9 ps in the table against 178.3 ps in ngspice (-1.4 %, 0.28 of the bound). Next comes nand3_2's fall delay from A between points at 1875 ps and 3.31 fF (86.24 against 87.20 ps, -1.1 %). The pin capacitances agree with ``signoff``'s charge over swing within 0.05 % (nand3_2's charge over swing ranges over its side states), each state's leakage with its figure at 1e-15 S, and rise plus fall energy within 0.8 % (buf_8 110.4 against 110.3 fJ, ebufn_4 56.59 against 57.00 fJ, nand3_2 17.04 against 16.99 fJ). ``signoff`` compares those three only within a factor of 1.35, and ``tests/test_cell_hand.py`` holds each procedure to a hand calculation on cells of linear elements.

One arc is left out of the written library: ebufn_4's ``three_state_enable`` from TE_B to Z (``LEFT_OUT`` of ``zirc/cells/run.py``, and the row ``zirc:left-out:sky130A/tt/sky130_fd_sc_hd__ebufn_4/TE_B-Z~enable`` of ``signoff/pending``). No one table holds both states of Z. On the extracted netlist at 3000 ps and 0.5 fF its rise delay is 358.4 ps after a held bus and 316.7 ps after the brief hold, 13 % apart. The tables of the held bus (356.8 ps there) miss the brief hold by 2.53 times the arcs bound (+12.6 %), its rise slew there by -12.5 % (290.9 against 332.5 ps) and its fall slew by -6.0 % (63.9 against 68.0 ps, 1.2 times). On the plain netlist they miss it by 2.57 times (227.0 against 201.1 ps, +12.9 %). The arc is still measured and checked in every run: its tables stand in ``build/reports/cells_sky130A_tt.csv`` marked as not written, every run of both preparations in ``build/reports/cells_enable_sky130A_tt.csv``, and its worst run in ``build/reports/cells_left_sky130A_tt.csv``, which ``python -m zirc.pending`` matches with the pending list. ``signoff``'s liberty check notes the two arcs that the library leaves out, and its arcs check does not reach them. A timer given this library times no path from TE_B to Z through an enable.

OpenSTA 3.1.0 takes the disable arcs' ``rise_transition`` and ``fall_transition`` tables, Z's slew under the 100 kohm pull, as Z's slew on every path through Z, A to Z included and also with TE_B held by ``set_case_analysis``, and adds Z's own capacitance to the load of Z's tables, which were measured with the external load alone, so with this library every timed path through Z of ebufn_4 fails the path bounds, as OpenSTA runs outside the project's benches showed (row ``zirc:paths:timed`` of ``signoff/pending``; no paths bench is built yet).
