Sign-off
========

The wires of each kit are signed off by ``signoff run`` on one configuration, ``signoff/zirc_sky130.toml`` (kit ``sky130``) and ``signoff/zirc_sg13g2.toml`` (kit ``ihp-sg13g2``). Each sets ``[models] no_liberty`` with its reason, because it judges wire models and no Liberty, and its ``[[spec]]`` rows judge the figures that the project's three ``command`` benches print as ``name = value`` lines. A bench exits non-zero when any tool run or measurement fails, and a failed run never gets a default value. Only SIGNOFF PASS is signed off.

``signoff/zirc_sky130.toml`` includes the locked limits of the specification and adds rows of the project's own: ``r_node``, for the fine decks ``highfreq_alpha``, the step check ``grid_step_pct`` and ``grid_step_ps``, which reruns the fastest point of each source class of the fine deck, the subcircuit and the expanded SPEF at ten times the steps and holds each to a tenth of the unseen bound, the section check ``grid_sections_pct`` and ``grid_sections_ps``, which reruns the same points on the fine deck built with twice its sections and holds it to a tenth of the unseen bound, and for the propagation study ``fsep_formula`` (the separation frequency within 2 % of 0.09545 R'/(2 pi L')), ``study_continuity`` (the study lines of two bands agree within 0.01 % where they meet) and ``spef_validity`` (every SPEF point inside the validity range derived from the separation frequency and Z0 meets the unseen bound). The separation frequency and the frequency where omega L' equals R' of each wire in the sample are ``stretch`` rows without a limit, which ``signoff`` prints and gates nothing by, each named by a ``[[goal]]`` without bounds, so that the run records it. The three benches run the CI sample, a fixed list in ``zirc/wires.py``: every layer at its least width, the top layer at its widest and every wire with a narrowed claim, at the typical corner. On sky130A that is met1 0.14 um, met3 0.30 um and met5 1.60 and 10.0 um at tt. A wire outside the sample is proven by ``make run``, and *Results* records that run.

``signoff/zirc_sg13g2.toml`` includes the locked limits of SG13G2 (kit ``ihp-sg13g2``, corner typ, its three faults) and adds the same rows of the project's own but ``r_node``, because the tech data give no node resistance. There ``r_ref`` is the worst R' against the sheet resistance target of the process specification by layer name and against klayout-pex, and ``c_ref`` C' against klayout-pex. Its own row ``plate_spec`` holds the field solution of a plate of every layer pair that section 2.17 of the process specification gives an area capacitance for (Metal1 over Activ and over the substrate, the adjacent metal pairs, TopMetal1 over Metal5 and TopMetal2 over TopMetal1) between the specification's minimum and maximum. The stack is read with the substrate at the top of the ITF's Trench, on which the active area stands, and the Metal1 plate of the other reading (the Trench as a dielectric on the substrate) is a ``stretch`` row without a limit. Its sample is Metal1 0.16 um, Metal3 0.20 um and TopMetal2 2.0, 4.0 and 10.0 um at typ. All three TopMetal2 wires have narrowed claims, whose left-out parts the pending check needs measured. Metal3 at 2.0 um is not built, because its C' missed klayout-pex by 13.5 % in the run at commit 3e264e6 (``signoff/pending``). The benches print the figures that the rows judge.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Figures
   * - extract
     - draw, Magic extraction and reference comparison with the tech LEF (sky130A); draw, tech-data extraction, field C', klayout-pex at 200 and 800 um, comparison with the process specification and klayout-pex, and the plates of the stack against the process specification (SG13G2)
     - ``r_ref_err_pct``, ``c_ref_err_pct``, ``r_node_err_ohm`` on sky130A, and ``plate_spec_err_ratio`` and ``plate_Metal1_substrate_other_af_um2`` on SG13G2
   * - wires
     - field solution, fine decks, fit, propagation study, writers, proofs of the written ladder, unseen-length proof
     - ``elmore_err_pct``, ``lowfreq_alpha_beta_err_pct``, ``highfreq_alpha_err_pct``, ``grid_step_err_pct``, ``grid_step_err_ps``, ``grid_sections_err_pct``, ``grid_sections_err_ps``, ``inductance_check_err_pct``, ``fsep_formula_err_pct``, ``study_continuity_err_pct``, ``spef_validity_err_ratio``, ``unseen_delay_err_pct``, ``unseen_delay_err_ps``, ``unseen_slew_err_pct``, ``unseen_slew_err_ps``, and per wire ``fsep_WIRE_ghz`` and ``reactance_WIRE_ghz``
   * - readers
     - OpenSTA reads every SPEF written, behind sky130_fd_sc_hd__buf_8 into nand3_2 or sg13g2_buf_4 into sg13g2_inv_2, with the kit's typical Liberty
     - ``sta_read_messages``


Everything of the specification that is not built yet, and every part of a model that a narrowed claim leaves out, stands in ``signoff/pending`` with its reason.

Cells
-----

The project's Liberty of the sky130A cells is signed off by ``signoff run signoff/zirc_sky130_cells.toml`` (kind ``models``, kit ``sky130hd``). It includes the locked ``zirc_sky130_cells.limits.toml``, which gives the corner tt (1.8 V, 25 C), the three cells and the ``yosys_map`` row, and it gives the corner's ``lib`` (``build/liberty/sky130A/tt/*.lib``) and the netlist, ``parasitics = "c"`` (*Cells*, section *Netlist choice*). ``python -m zirc cells`` reads both the cell list and the netlist from this file with its include, so that ``signoff`` simulates the very netlist that was characterised. ``signoff`` then runs its liberty, logic, arcs and reference checks on the written library: OpenSTA and Yosys read it with no message, the cells' logic agrees with its functions, each delay and slew table holds within 5 % or 2 ps of ngspice at a grid point and between points, and the median error against the kit's tables holds 10 % on the extracted netlist. ``zirc_sky130_paths.limits.toml`` is copied from the lock and not included yet, because the timed paths are not built.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Figures
   * - cells
     - ``python -m zirc cells --kit sky130A`` again, which reruns no job after ``make test`` has characterised the library
     - ``between_points_err_ratio`` (row ``between_points``, at most 1), ``disable_arc_err_ratio`` (row ``disable_arc``, at most 1), ``enable_held_err_ratio`` (row ``enable_held``, at most 1): the enable tables against decks of their own with Z held at the other rail from the operating point on, written or left out (*Cells*, section *Measurements*)
   * - mapping
     - Yosys maps a design of a buffer, an active-low three-state buffer and a three-input NAND (``zirc/sta/mapping_sky130A.v``) with the published Liberty alone, then OpenSTA reads the mapped netlist with it and reports the arrival at each output
     - ``yosys_map_messages``, every Error or Warning line of both tools (locked row ``yosys_map``, at most 0)

ABC refuses a Liberty of fewer than three cell classes, and reads two of this one (it skips the three-state cell), so ``abc -liberty`` cannot map with it. The mapping script therefore reads the Liberty twice: once without ``-lib``, so that Yosys turns each cell's ``function`` and ``three_state`` into logic, which ABC's own gates bring to AND and NOT gates, and once with ``-lib`` as black boxes for the design. The design is brought to the same gates, ``extract`` finds each cell in it, and ``insbuf`` places the buffer between the input and output ports, where Yosys keeps only a wire. The mapped netlist must hold each of the three cells and no generic cell, and OpenSTA must give an arrival at every output, or the bench fails.

``signoff``'s liberty check starts OpenSTA with its script's absolute path, which OpenSTA 3.1.0 splits at spaces, so the check fails in a clone whose path holds a space. The row ``zirc:tool:signoff-liberty-path`` of ``signoff/pending`` holds this, and the mapping bench, whose OpenSTA reads the same Liberty from its work folder, stands in for that read. CI must run in a path without a space.

Planted faults
--------------

Each configuration includes three ``[[fault]]`` entries from its locked limits file. Each names a patch in ``tests/faults`` that ``signoff`` applies to a copy of the project and its build, and the row that the copy must fail on value. The first lines of every patch say that it is a deliberate test bug, and ``tests/faults/refresh.py`` writes each hunk again from the product files after an edit moves its lines or its code.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patched code
     - Fails
   * - ``sheet_resistance_x1000``
     - the resistance classes of Magic's ``.ext`` reader (``zirc/extract.py``)
     - ``r_ref``
   * - ``far_end_capacitance``, ``sg13g2_far_end_capacitance``
     - the ladder writer (``zirc/writers.py``)
     - ``unseen_delay_pct``
   * - ``swapped_layer_rows``
     - the met1 and met3 rows of the sky130A layer table (``zirc/kits/sky130a.py``)
     - ``r_ref``
   * - ``sg13g2_sheet_resistance_x1000``
     - every ``RPSQ`` of the ITF reader (``zirc/stack.py``)
     - ``r_ref``
   * - ``sg13g2_swapped_layer_rows``
     - the Metal1 and Metal3 rows of the SG13G2 layer table (``zirc/kits/sg13g2.py``)
     - ``r_ref``

A job's stamp hashes the code that the job runs (*Method*, section *Runs*), so the copy reruns exactly the jobs that the patched code reaches. The sheet-resistance and swapped-row faults reach the jobs that take the kit object (extract, field and study, and peer on SG13G2) and are caught by the extract bench, and the writer faults reach the write and prove jobs. No fault reruns a fine deck. ``tests/test_jobs.py`` applies each patch to a copy and compares the stamps of one job of each kind.
