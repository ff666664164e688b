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
     - A high for the rise tables, low for the fall tables
   * - ebufn_4
     - TE_B to Z
     - three_state_disable
     - positive_unate
     - A low for the rise tables (0 to Z), high for the fall tables (1 to Z)

Z carries ``three_state : "(TE_B)"``, as the kit's function says.

Measurements
------------

One module of ``zirc/cells`` holds each measurement procedure, and each job runs one deck in ngspice on one thread. The decks are the templates ``cell_tran.sp``, ``cell_leakage.sp`` and ``cell_disable_check.sp`` of ``zirc/decks``.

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
     - Z is free at the operating point, then held at the other rail through 100 ohm from 0.2 to 1.7 ns and let go 200 ps before TE_B moves, as ``signoff``'s arcs check prepares it
   * - disable delay
     - ``threestate.py``
     - Z pulled to the other rail through 100 kohm, from TE_B's 50 % until Z has moved 10 % of the supply
   * - disable slew
     - ``threestate.py``
     - 20 % to 80 % of Z under that pull

The enable arc's preparation matters because a node that the disabled driver isolates keeps the charge of its history. With Z held from the operating point on, the enable rise of ebufn_4 at 1.2 ns slew into 0.5 fF came out 20 ps later (270 against 250 ps) than with Z free at the operating point. The transient decks keep ngspice's own gmin for the same reason, since it sets the operating point of those nodes. The disable pull is far above the driver's own resistance: the enabled ebufn_4 sits at 1.42 V against 10 kohm to ground, short of the 1.62 V that the delay waits for.

Every ngspice run and measure must succeed. A failed run, a measure that finds no crossing, or an output that does not end within 1 % of its rail fails the job, and the job writes no table entry. The Liberty writer fails on any measurement that is missing or not a finite number and writes no default.

Grids
-----

Every arc starts on the same index of seven input slews (10, 30, 80, 200, 500, 1200 and 3000 ps) and seven loads (0.5, 5, 20, 50, 120, 300 and 800 fF). The load axis reaches past the largest wire and load of the timed paths: met5 10 um at 5000 um holds about 0.71 pF with its end capacitance, and a load pin adds a few fF. The slew axis reaches past the kit's ``max_transition`` of 1.5 ns to the slews that weak drivers give at the end of those wires. The rise and fall tables of an arc share one index, and its delay, slew and energy tables are measured in the same runs.

Each deck also runs the centre of every interval, where the table is read between its points as a timer reads it (bilinear in slew and load). Where a delay or slew there misses the table by more than 2.5 % or 1 ps, the middle of that interval joins both axes, and only the new points run. The target is half of ``signoff``'s arcs bound of 5 % or 2 ps, because ``signoff``'s point between may lie off a centre and its decks differ from these in solver options. An arc whose intervals still miss after four rounds of added points fails the run.

Each disable table is checked against a deck of its own (trapezoidal integration at a reltol of 1e-5, one point per deck), at the middle grid point and at the centre of the interval after it, within ``signoff``'s arcs bound of 5 % or 2 ps, because ``signoff`` does not simulate ``three_state_disable`` entries. The characterisation prints the worst of these checks as ``disable_arc_err_ratio`` and the worst centre as ``between_points_err_ratio``, and the cells bench of the cells configuration holds both at 1.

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
     - 8.95 %
     - 11.42 %
   * - nand3_2
     - 5.20 %
     - 7.67 %
   * - library (``signoff``'s figure and bound)
     - 5.56 % (10 %)
     - 9.09 % (25 %)

The figures come from two runs at commit 4bd38ba in fresh clones, each of ``python -m zirc cells --kit sky130A`` and then ``signoff run signoff/zirc_sky130_cells.toml`` on six cores (``taskset -c 2-7``): the committed configuration (``parasitics = "c"``), and the same with its ``parasitics`` line taken out. The characterisation took 138 s and 132 s. Both libraries ended in SIGNOFF PASS. On the plain netlist the tables needed more points (nand3_2 A to Y 23 slews by 20 loads, against 17 by 17 on the extracted netlist), and its disable arcs met their second runs within 0.18 of the arcs bound, against 0.035 on the extracted netlist.

Results
-------

In the run on the extracted netlist the tables hold 10 to 17 slews by 10 to 17 loads, and the worst centre lies at 0.94 of the between-point target (ebufn_4, TE_B to Z enable). The disable arcs met their second runs within 0.035 of the arcs bound (332.12 ps in the table against 332.71 ps in the second run, fall tables, between points at 425 ps and 27.5 fF). ``signoff``'s arcs check passed its 66 items. Its worst delay or slew, against the larger of 5 % and 2 ps, is the enable rise slew of ebufn_4 at 1200 ps input slew and 0.5 fF: 155.6 ps in the table against 151.5 ps in ngspice (+2.7 %, 0.54 of the bound). Next come the enable rise delay at the same point (245.7 against 250.1 ps, -1.8 %) and buf_8's rise delay between points at 675 ps and 8.75 fF (175.9 against 178.3 ps, -1.3 %). The pin capacitances agree with ``signoff``'s charge over swing within 0.05 % (nand3_2's charge over swing ranges over its side states), each state's leakage with its figure at 1e-15 S, and rise plus fall energy within 0.8 % (buf_8 110.4 against 110.3 fJ, ebufn_4 56.59 against 57.00 fJ, nand3_2 17.04 against 16.99 fJ). ``signoff`` compares those three only within a factor of 1.35, and ``tests/test_cell_hand.py`` holds each procedure to a hand calculation on cells of linear elements.

No cell or arc is left out (``LEFT_OUT`` of ``zirc/cells/run.py`` is empty). A cell or arc that misses would be added there with its measured error by a commit, and listed in ``signoff/pending`` under the key that ``signoff help models`` gives.
