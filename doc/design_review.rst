Design review
=============

The plan was reviewed five times before and during the design work. The first review gave findings 1 to 11, the second findings 12 to 20, the third findings 21 to 26, the fourth findings 27 to 33 and the fifth findings 34 to 40. Each finding is entered below with its failing case, its severity, what the project does about it and the test or run that covers it. A finding about a part that is not built yet names the row of ``signoff/pending`` that holds it. The figures of the failing cases come from the review's own trials with Magic, ngspice, klayout-pex and a field solution, not from a zirc run, unless a row names a zirc run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Reference rows fail correct models away from the typical corner. The sky130A tech LEFs carry one capacitance for all corners, so in the review's trial C' of met1 0.14 um missed by +23 % at ss and -15 % at ff.
     - high
     - The by-name reference (tech LEF nom) is compared at tt only. The ss and ff corners, their corner references and the unit test of the temperature factor are not built yet.
     - ``r_ref`` and ``c_ref`` at tt; pending rows ``zirc:corner:sky130A/ss`` and ``zirc:corner:sky130A/ff``
   * - 2
     - gamma l = atanh(sqrt(Zshort/Zopen)) leaves its principal branch once beta l passes pi/2, so a long study line gives a wrong or no separation frequency.
     - high
     - The fit takes only the fit lengths with \|gamma\| l below 1, which keeps beta l and alpha l below 1, and needs two of them. The low-frequency proof picks its frequency so that \|gamma\| l is at most one half and fails when beta l lies off the principal branch. The propagation study measures each decade from 1 MHz to 100 GHz on its own study line, whose length puts \|gamma\| l at 0.5 at the top of the band, fails at any point whose \|gamma\| l is not below 1, and holds the bands to agree within 0.01 % where they meet. In the run of 2026-12-20 at commit 41459ec the separation frequencies of the nine wires lie within 1.75 % of the closed form, and the bands meet within 2.6e-5 %.
     - ``tests/test_propagation.py`` (on an analytic line of met1 0.14 um the banded study gives beta within 0.5 % at the separation frequency, where one line of 3200 um has wrapped by more than 50 %; a study point at \|gamma\| l of 0.9999 and 1.0001); ``tests/test_fit.py`` (``asymptote`` at \|gamma\| l of 0.999 and 1.001); ``tests/test_measure.py`` (``lowfreq_alpha_beta`` at beta l of 0.95 and 1.05 times pi/2); rows ``fsep_formula`` and ``study_continuity``
   * - 3
     - An RC model proved against an RC reference where the wire is a transmission line. In the review's trial TopMetal2 and met5 at 10 um driven at 50 ohm and 10 ps were 37 % early as RC.
     - high
     - The fine deck carries L' and is the reference of every proof. The subcircuit is held at every grid point. The SPEF carries the claim of finding 23 (least source resistance and ramp) in its header comment, ``model.json`` and the claims report, and its points outside the claim are reported with their error. Each SPEF carries a validity range derived from its separation frequency, Z0 and time of flight (a ramp of at least 0.35 over the separation frequency, or a source of at least 9 Z0 with a ramp of at least 7 times the time of flight at the file's length), written into its header, ``model.json`` and the propagation report, and every simulated SPEF point inside it must meet the unseen bound. In ``make run`` at commit c8a9c21, met5 10 um at 5000 um driven at 50 ohm and 10 ps lies outside its range, and its SPEF gives 53.8 ps of slew against the fine deck's 10.9 ps, while the subcircuit is within 0.57 ps; TopMetal2 10 um at 5000 um at the same drive lies outside too. All SPEF misses of both kits (90 on sky130A, 77 on SG13G2) lie outside their ranges, and the worst point inside reaches 0.683 of the bound on sky130A and 0.691 on SG13G2.
     - wires bench (``unseen_*`` rows and the project's row ``spef_validity``); ``build/reports/sky130A_tt_validity.csv`` and ``ihp-sg13g2_typ_validity.csv``; ``tests/test_propagation.py`` (validity range by hand, points just inside and outside each edge); ``tests/test_report.py`` (the worst point inside is judged and a miss outside is not, in both orders)
   * - 4
     - Job stamps that hash only data let a planted fault reuse the clean build.
     - high
     - Every stamp hashes the job, its inputs, the zirc modules and deck templates that the job runs (finding 26), the kit files where the job reads them, the versions of Magic, ngspice and OpenSTA, and the versions of Python, numpy, scipy and klayout. The hash of every file a job wrote is recorded with it, and a missing or changed file reruns the job.
     - ``tests/test_wires.py`` (``test_patched_copy_reruns``, ``test_damaged_staged_model_reruns_its_writer``, ``test_damaged_result_or_stamp_reruns``), ``tests/test_jobs.py`` (``test_patched_writer_keeps_fine_deck_stamps_and_patched_template_reruns_them``, ``test_each_fault_reruns_the_expected_kinds_and_never_the_fine_decks``); the three ``[[fault]]`` entries
   * - 5
     - klayout-pex gives no resistance without pin shapes, and nothing on the SG13G2 side was looked up by layer name.
     - high
     - Every drawn wire has a pin shape on the kit's pin datatype and a label at each end, and a Magic ``.ext`` without both ports fails. On SG13G2 the tech-data extraction reads the drawn GDS back and fails without one rectangle, two pins at its ends and the labels A and B each on one pin. klayout-pex 0.6.12 runs its 2.5D engine in RC mode on the same GDS, and a result with no resistance, with merged or unconnected ports, or with a line that is not read fails. R' is compared by layer name with the sheet resistance target (``RSMETn``, ``RSTMn``) of the process specification read through ``pdftotext``, and with klayout-pex. The planted layer swap exchanges the whole Metal1 and Metal3 rows of the layer table and fails ``r_ref`` on value.
     - ``tests/test_draw.py``, ``tests/test_extract.py``, ``tests/test_tech_data.py``, ``tests/test_peer.py`` (the result of a wire without pin shapes, one capacitor on ``A,B``, fails; A and B not joined fail), ``tests/test_sg13g2_stack.py``; the faults ``sg13g2_swapped_layer_rows`` and ``sg13g2_sheet_resistance_x1000`` of ``signoff/zirc_sg13g2.toml``
   * - 6
     - The Sakurai and Tamaru closed form misses klayout-pex on TopMetal2 by 15 to 19 % in the review's trial.
     - high
     - The field stage is a 2D finite-difference solution, and no closed form gives a value that a model uses. Sakurai and Tamaru is a hand calculation in a test of the field solution. Hammerstad and Jensen is the hand check of the ``inductance_check`` row, which compares it with the field L' at met1 0.14 um and Metal1 0.16 um. The SG13G2 C' is the same solution with the dielectrics of the ITF stack. In the run of 2026-12-20 at commit 3e264e6 it lay 6.72, 3.94 and 0.77 % below klayout-pex on TopMetal2 at 2, 4 and 10 um (64.19, 72.32 and 93.95 against 68.82, 75.28 and 94.68 aF/um), within the ``c_ref`` bound of 10 %. Metal3 at 2.0 um lay 13.5 % above klayout-pex and is not built (see the ITF stack below).
     - ``tests/test_field.py``, ``tests/test_sg13g2_field.py`` (Sakurai and Tamaru inside its range in one dielectric, within 3 %; the parallel-plate rise of a wide Metal1 line in the ITF stack within 0.5 %; two dielectrics bound the layered C'); ``c_ref`` and ``inductance_check`` rows of ``signoff/zirc_sg13g2.toml``; pending row ``zirc:width:ihp-sg13g2/typ/Metal3_w2``
   * - 7
     - Three wire rows could not fail, because the Elmore delay and alpha and beta were compared with formulas of the same values.
     - high
     - The Elmore delay and the low-frequency alpha and beta are measured by ngspice on the written subcircuit and on the written SPEF expanded to a subcircuit, against the per-unit R' and C' regressed on the fine decks (finding 13); alpha and beta on the cells without their end capacitors (finding 25). L' is compared with Hammerstad and Jensen at met1 0.14 um.
     - ``elmore``, ``lowfreq_alpha_beta`` and ``inductance_check`` rows; the far-end capacitance fault, which the sign-off's fault run sees fail ``unseen_delay_pct`` (80.6 % against 5 %, and ``elmore`` 100 %, in the CI run of 2026-12-20 at commit d4a6b02); ``tests/test_faults.py`` (the patched writer at 1600 um misses the Elmore delay by 100 % and the delay at 500 ohm, 100 ps, 10 fF by 39 %); ``tests/test_propagation.py`` (``test_separation_of_met1_by_hand``: the separation frequency of met1 0.14 um within 5 % of a hand calculation from the sheet resistance and the closed form of Hammerstad and Jensen, which a doubled L' would miss by half, as the deck and the row ``fsep_formula`` would move together)
   * - 8
     - An OpenROAD ``set_layer_rc`` file was never read back.
     - medium
     - No ``set_layer_rc`` file is written. Every SPEF written is read by OpenSTA behind buf_8 and nand3_2, where any Error or Warning line, an unannotated driver or load pin or a wire capacitance other than the SPEF's total fails.
     - readers bench (``sta_read``), ``tests/test_readers.py``
   * - 9
     - The resistance fault makes the fine deck 32 times larger and the fault run takes an hour.
     - high
     - The section count comes from the reference R' and C' and the field L', with a floor of 100 and a cap of 4000 beyond which the deck fails. The floor was 200 until commit 96cf0a7, and the section check now holds it (finding 30). ``signoff`` runs only the bench of the row that a fault names, so the resistance and layer faults (``r_ref``) run the light extract bench. Inside a fault's copy only the jobs whose modules the patch changes run again (finding 26): the resistance fault reruns the extraction jobs, the layer fault the extraction and field jobs, and the far-end capacitance fault reruns the write and prove jobs of the wires bench, not its fine decks.
     - ``tests/test_decks.py`` (4000 passes, 4001 fails); the fault runs of the sign-off (39 s for the three on two cores in the CI run of 2026-12-20 at commit d4a6b02, where the far-end capacitance fault reran the 2 write and 8 prove jobs and no fine deck, and the resistance fault the 16 extraction jobs and no field job)
   * - 10
     - CI exceeded its budget.
     - high
     - The benches are split (extract, wires, readers), the grid points of one wire and length share one deck (69 at the unseen lengths, 18 at the fit lengths), and the jobs run in a pool of workers. CI time on two cores is measured for each change of the flow.
     - ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1`` on 2026-12-20 at commit d4a6b02: 5 min 27 s in all, of which pytest took 89 s, the sign-off rows 152 s and the three faults 39 s. At commit ccf12d6, with the CI sample grown to six wires and the extract bench on all nine: 24 min 22 s, of which pytest took 145 s, the sign-off rows 1118 s and the three faults 135 s, against the plan's 60 min. At commit c8a9c21, with the SG13G2 configuration added (extract bench on its eight built wires with klayout-pex at two lengths each, wires and readers benches on seven): 57 min 23 s, of which pytest took 140 s, the sky130A rows 1253 s and faults 162 s, and the SG13G2 rows 1498 s and faults 288 s, while a ``make run`` used the other six cores for the first 25 min. That is inside the plan's 60 min, but the plan's lines for the sign-off rows (12 min for both kits and three corners) and the faults (6 min) are passed already at one corner, so the other corners, the Liberty and the timed paths need the performance work on the reference grid that the plan names. At commit 96cf0a7, with the fine decks at a third of their processor time and the CI sample of the plan (four sky130A and five SG13G2 wires, the extract bench on the same sample): 19 min 29 s, of which pytest took 124 s, the sky130A rows 250 s and faults 73 s, and the SG13G2 rows 444 s and faults 179 s, while other runs used the machine's other six cores (finding 30)
   * - 11
     - The kit-table median fails on extracted netlists.
     - medium
     - The sky130A cells are characterised by zirc on both netlists, and ``signoff`` judged each library (*Cells*, section *Netlist choice*). The extracted netlist held its 10 % bound and is named in ``signoff/zirc_sky130_cells.toml``, from which the characteriser reads it. The SG13G2 cells are not built yet.
     - ``signoff``'s reference check of ``signoff/zirc_sky130_cells.toml`` in CI; ``tests/test_cell_choice.py`` (medians just past each bound, both orders, a garbled report); pending row ``zirc:liberty:sg13g2-cells

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 12
     - Publishing a SPEF only where it meets the bound at every point of the 50 ohm, 10 ps grid withholds every top-metal SPEF. In the review's trial TopMetal2 2 um at 1600 um was 43 % early in delay as RC, and met3 0.30 um was withheld for 6.6 ps of slew at 50 ohm.
     - high
     - The SPEF is claimed and judged on the SPEF grid (400 to 1000 ohm in steps of 100 and 3000 ohm; 15 and 100 ps, and 8 ps from 1000 ohm; 1, 10 and 50 fF; the unseen lengths) and at the proof-grid points inside that claim (2000 ohm at 10 and 100 ps); the subcircuit on every point of both grids. The met3 0.30 um SPEF holds its claim (worst claimed SPEF points 1.37 % of slew at 400 um, 400 ohm, 15 ps and 50 fF, and 0.50 % of delay at 1600 um, 400 ohm, 100 ps and 10 fF, in the run of 2026-12-20 at commit d4a6b02) and is published; its misses at 50 ohm lie outside the claim and are reported. On SG13G2 the TopMetal2 SPEFs hold the SPEF grid up to 1600 um and are claimed that far (finding 23), and their subcircuits are claimed at 5000 um.
     - wires bench (``unseen_*`` rows); ``tests/test_claims.py``, ``tests/test_prove.py``; ``build/reports/sky130A_tt_claims.csv``, ``build/reports/ihp-sg13g2_typ_claims.csv``; pending rows ``zirc:left-out:ihp-sg13g2/typ/TopMetal2_w*``
   * - 13
     - A 1 % R'C' product row against the reference withholds every SG13G2 TopMetal2 wire, whose field-solution C' lies 1.5 to 6.4 % below klayout-pex in the review's trial.
     - high
     - The Elmore and alpha targets use the per-unit R' and C' regressed on the fine decks, which give back the extracted R within 1e-6 and C within 1e-4 at every length, and ``r_ref`` (2 %) and ``c_ref`` (10 %) hold the extraction to the tech LEF on sky130A and to the process specification and klayout-pex on SG13G2. The project's ``rc_ref`` row is gone. In the run of 2026-12-20 at commit 3e264e6 the three TopMetal2 wires met ``elmore`` and ``lowfreq_alpha_beta`` (worst 0.117 % and 0.056 % over the SG13G2 set), while their C' lay up to 6.72 % below klayout-pex.
     - ``elmore``, ``lowfreq_alpha_beta`` and ``c_ref`` rows of ``signoff/zirc_sg13g2.toml``
   * - 14
     - The locked ``r_ref`` and ``c_ref`` rows hold at every corner, while the plan printed them at the typical corner only.
     - high
     - Only tt is built, where both rows are printed. The corner references come with the ss and ff corners.
     - pending rows ``zirc:corner:sky130A/ss`` and ``zirc:corner:sky130A/ff``
   * - 15
     - The sky130A corner reference of the plan disagrees with Magic's ``hrhc`` and ``lrlc`` sheet resistances by 4 to 12 % in the review's trial.
     - high
     - Not built yet. R' at ss and ff will be held to ``RPERSQ`` of the tech LEF max and min, and C' to the nom value times the SPICE slow or fast ratio.
     - pending rows ``zirc:corner:sky130A/ss`` and ``zirc:corner:sky130A/ff``
   * - 16
     - ``RESOVER`` of the SG13G2 OpenRCX rules holds no capacitance, so the slow and fast C' had no reference.
     - medium
     - Not built yet; only typ is built for SG13G2.
     - pending rows ``zirc:corner:ihp-sg13g2/slow`` and ``zirc:corner:ihp-sg13g2/fast``
   * - 17
     - The SG13G2 corner reference came from the same process specification as the extraction's corner spreads.
     - high
     - Not built yet. The corner reference will come from the OpenRCX rules.
     - pending rows ``zirc:corner:ihp-sg13g2/slow`` and ``zirc:corner:ihp-sg13g2/fast``
   * - 18
     - The fine deck had constant R/N and L/N, so R2 and L2 were never fitted and the high-frequency alpha of a wide top-metal line would be under half its value.
     - high
     - The field stage solves the conductor cross-section by filaments over the ground plane and fits a series Foster network to R'(omega) and L'(omega) within 0.1 % up to 35 GHz. Every fine-deck section carries that network. met3 0.30 um keeps R2 and L2, and met1 0.14 um does not. Every fine deck at a fit length whose \|gamma\| l is below 1 at 35 GHz measures alpha there, against the line equations of the conductor solution within 1 % (worst -0.0040 % on met1 0.14 um at 50 um in the run of 2026-12-20 at commit 2ee1bb1).
     - ``tests/test_skin.py``; the fit job's element check (``tests/test_fit.py``); ``highfreq_alpha`` row; ``tests/test_highfreq.py`` (a conductor whose resistance doubles by 35 GHz: the deck with its Foster network within 2e-5 %, without it 13.6 % low)
   * - 19
     - Sign-off ran a sample, while the main command wrote every model before proving it.
     - high
     - Models are written to ``build/staging``, every written model is proved, and a claimed format is copied into ``build/models`` only where ``prove.verdict`` finds no miss at its claimed points. The staged files are checked against their recorded hashes after the proofs and again when copied. The main command builds the same set as CI, so every built model is judged by the sign-off, and it exits with code 1 naming a claimed model that missed.
     - ``tests/test_prove.py`` (the verdict just past each bound, the worst pick in both orders); ``tests/test_wires.py`` (``test_publish_refuses_a_file_changed_after_its_proof``); the pending check of ``.ci/run`` (``tests/test_pending.py``)
   * - 20
     - ``signoff`` does not simulate ``three_state_disable`` entries.
     - medium
     - Each disable table of ebufn_4 is checked against a deck of its own (trapezoidal integration, one point per deck) at the middle grid point and between points, within 5 % or 2 ps, and the library is not published when it misses. The cells bench prints the worst as ``disable_arc_err_ratio``, held at 1 by the row ``disable_arc``.
     - ``tests/test_cell_hand.py`` (the disable delay and slew of a switched cell against its RC by hand, the second run against a table, a second run whose output never moves fails); ``tests/test_cell_tables.py`` (the ratio just past 5 % and 2 ps); the row ``disable_arc`` in CI

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 21
     - The wire-delay rows of the timed paths would fail on OpenSTA's delay calculators, not on the model: in the review's trial OpenSTA's driver-pin-to-load-pin delay was up to 26 % short at 5000 um, while the zirc SPEF behind a real buf_8 in ngspice matched the fine deck within 0.5 ps.
     - high
     - Not built yet. The paths bench will gate the whole-path delay, the load-pin arrival and the load-pin slew, and report the driver-pin-to-load-pin delay without a bound, for every calculator.
     - pending row ``zirc:paths:timed``
   * - 22
     - A picosecond row of the load-pin arrival never gets a point, because every arrival at a load pin includes a cell delay above 20 ps at the typical corner.
     - high
     - Not built yet. The locked paths limits (``pin_arrival``, ``pin_slew`` as ratio rows) are copied into ``signoff/`` and stay unincluded until the paths bench exists.
     - pending row ``zirc:paths:timed``
   * - 23
     - Publishing by measured error either fails correct models or hides faults: rows over every staged model fail a correct product, and rows over published models only let the far-end fault withhold every model and fail for want of a value.
     - high
     - ``zirc/claims.py`` declares the formats, the longest length and each format's least source resistance and ramp per kit, corner, layer and width before anything is measured. The unseen rows and the Elmore and alpha figures judge every claimed point of every built model, a narrowed claim needs a reason and its left-out points go to the pending list with their worst error, and the main command publishes only what passes and exits with code 1 naming a claimed model that missed. The OpenSTA length claim comes with the timed paths. The first SG13G2 claims were narrowed this way after the run of the default claims at commit 3e264e6: the TopMetal2 SPEFs to 1600 um (at 5000 um they missed by 9.52 and 5.08 % late and 8.63 % early in delay on 2, 4 and 10 um at 400 to 500 ohm and 15 ps; the review's TopMetal2 10 um case of -8.5 % at 400 ohm and 15 ps came out at 8.63 %), and the TopMetal2 4.0 um subcircuit to ramps of 100 ps and more, or 1000 ohm and more at 8 ps (6.32 % early at 1600 um, 500 ohm, 10 ps, 1 fF).
     - ``tests/test_claims.py``, ``tests/test_prove.py``, ``tests/test_wires.py`` (``test_publish_withholds_a_claimed_miss_and_names_it``, ``test_publish_keeps_to_a_narrowed_claim``), ``tests/test_report.py``; the far-end capacitance fault fails ``unseen_delay_pct`` on value; pending row ``zirc:paths:timed``
   * - 24
     - With an NLDM Liberty, ``ccs_ceff`` and ``prima`` return the numbers of ``dmp_ceff_elmore``, and the load-pin slew is up to 20 % low at 1600 um, so the long routes would be claimed for OpenSTA only up to about 400 um.
     - high
     - Not built yet. The OpenSTA length becomes a measured claim per layer and width with the timed paths, and output-current tables in the project's Liberty are the next step to lift it.
     - pending rows ``zirc:paths:timed`` and ``zirc:liberty:six-cells``
   * - 25
     - ``lowfreq_alpha_beta`` fails correct met5 ladders, because Magic gives met5 10 um an end capacitance of 777 aF that moves alpha and beta at 100 um by 2.7 and 2.8 %.
     - high
     - Alpha and beta are measured on the written cells with minus half the end capacitance at each port, which cancels the end capacitors exactly in the ``.ac`` run. On met1 0.14 um and met3 0.30 um the figure fell from 0.198 % to 0.055 % in the run of 2026-12-20 at commit 2ee1bb1. In the run of 2026-12-20 at commit 41459ec, with met5 built, the worst of the nine wires is -0.056 %, on the met5 10 um subcircuit at 100 um, whose end capacitance is 777 aF.
     - ``lowfreq_alpha_beta`` row; ``tests/test_prove.py`` (``test_cells_without_end_capacitance_by_second_simulation``: the wrapped ladder against the same ladder built without end capacitors within 1e-9)
   * - 26
     - CI would exceed 60 minutes, because the reference grid costs 10.6 to 39.3 s per wire and length and a writer fault reran every reference deck when every stamp hashed every source.
     - high
     - A stamp hashes the job function, the zirc modules it names and those they import, the deck templates and scripts those modules name, the kit files only where the job runs the stack reader, and the tool and package versions. A writer change reruns only the write and prove jobs. The extract job also hashes the deck templates, because the extract module imports measure for its report figure. The CI sample at the other corners comes with the corners, and the reference grid's cost is a performance target. Each grid deck now runs one transient for each point to the point's own settle time, in place of all points stepped at the pace of the slowest, which is both faster and ten times finer for the fast points. In the run of 2026-12-20 at commit d4a6b02, eight jobs at a time, a fine deck's grid took 10 to 15 s for met1 0.14 um and 16 to 18 s for met3 0.30 um per unseen length at 69 points, and 3 and 5 s at a fit length's 18 points, by the whole-second times of its deck and log files (14.1 to 16.3 s, 26.1 to 28.3 s, 3.9 and 6.5 s in ngspice's elapsed time at commit 2ee1bb1).
     - ``tests/test_jobs.py`` (``test_stamps_hash_the_modules_each_job_runs``, ``test_patched_writer_keeps_fine_deck_stamps_and_patched_template_reruns_them``); CI on two cores in 5 min 27 s at commit d4a6b02 (finding 10)

Fourth review
-------------

Probes of the built flow in fresh clones, a second field solution of the nine SG13G2 wires and a cost profile of ``make run`` at commit 2c32bd7 changed the plan under Claims, References, Budgets and Job control, and a review of the changed parts gave findings 27 to 33. The repairs of all seven are built.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 27
     - The main command publishes without the reference rows. One dielectric of the SG13G2 ITF changed from ER 4.1 to 8.2 in a copy of the kit gave a published Metal1 0.16 um model with exit code 0 and a C' 25 % from klayout-pex.
     - high
     - A wire is published only when its ``r_ref`` and ``c_ref`` figures (and ``r_node`` on sky130A) meet the bounds of the rows of the same names, read from the kit's signoff configuration with its includes. A wire that misses is withdrawn from ``build/models`` as soon as its extraction is compared, is still proved for the rows, and the run exits with code 1 naming the wire, the row and the figure.
     - ``tests/test_publish.py`` (``test_a_changed_dielectric_fails_the_run_and_withdraws_the_wire``: ox1 at ER 8.2 in a kit copy built in the test, with ``--stage extract`` to keep the suite's time, exits 1 and leaves no model of Metal1 0.16 um; each row just inside and just past its bound in both senses; rows not found), ``tests/test_figures.py`` (``test_main_command_fails_naming_a_wire_that_misses_a_reference``)
   * - 28
     - The ITF's bottom ``Trench`` dielectric read on the substrate puts a Metal1 plate at 28.7 aF/um2, below the 31 aF/um2 minimum of ``CAMET1SUB`` in the process specification.
     - medium
     - The substrate is read at the top of the lowest dielectric when the ITF's diffusion conductor stands on it, fixed in the stack reader with these reasons. The project's row ``plate_spec`` holds the field solution of every plate that section 2.17 of the process specification gives an area capacitance for within its minimum and maximum at typ, and ``make run`` fails on a miss.
     - ``tests/test_sg13g2_stack.py`` (``test_small_itf_bottom_with_and_without_diffusion``, ``test_kit_reads_activ_as_diffusion_on_the_trench``), ``tests/test_reference.py`` (the plate rows by hand, just past each end, a missing row, a stack without its field oxide); the C' table before and after on *Results*
   * - 29
     - Published models outlive a failed verdict, and a wire dropped from the built set keeps its published folder.
     - high
     - A wire that misses a reference row or has no passing form is withdrawn, and after the verdicts every folder of a wire that is not in the built set leaves ``build/models``. The report tables are merged by wire, and every row names the run that made it.
     - ``tests/test_publish.py`` (``test_stale_folders_leave_and_built_wires_stay``, ``test_no_model_json_without_a_form``, ``test_a_wire_that_misses_a_reference_is_withdrawn``), ``tests/test_merge.py``
   * - 30
     - A 20-minute wire budget cannot be met by halving the fine decks, because about nine tenths of the rows' time is fine decks and the faults gain little from it. At commit 2c32bd7 CI took 55 min 10 s on two cores with 13 wires in the sample.
     - high
     - The fine deck's floor falls from 200 to 100 sections, held by a section check that reruns the fastest ramp of each source class with every load at every unseen length on the fine deck built with twice its sections, within a tenth of the unseen bound (``grid_sections_pct`` 0.5 % and ``grid_sections_ps`` 0.2 ps). Each grid point is stepped at a 300th of its settle time at most, in place of a 1000th, held by the step check at ten times the steps. The CI sample is the plan's fixed list (every layer at its least width, the top layer at its widest and every wire with a narrowed claim), and the extract bench runs it too, so each SG13G2 fault reruns 10 klayout-pex runs in place of 16.
     - The section-check rows; ``tests/test_measure.py`` (``test_section_check_runs_the_finer_deck_by_hand``), ``tests/test_wires.py`` (``test_unseen_fine_job_checks_its_grid_on_twice_the_sections``, ``test_sample_is_the_rule_of_the_plan``), ``tests/test_report.py`` and ``tests/test_figures.py`` (a section check just past a tenth of the bound fails ``make run``); the processor time and CI time under finding 10 and on *Results*
   * - 31
     - A plate row that chooses the reading it passes cannot fail, because a reader that drops the field oxide still lies inside 31 to 43 aF/um2 with the Trench kept.
     - high
     - The reading is fixed in the source, and the row judges that reading only. The Metal1 plate of the other reading is printed beside it as a figure without a bound.
     - ``tests/test_reference.py`` (``test_plate_ratio_just_past_each_end``, ``test_stack_without_field_oxide_puts_metal1_over_substrate_outside``), ``tests/test_figures.py`` (``test_extraction_fails_on_a_plate_outside_the_specification``)
   * - 32
     - A narrowed claim at a corner other than the typical one lies outside a sample that takes narrowed wires at the typical corner only, so CI would write no left-out row for it.
     - high
     - The sample holds every wire with a narrowed claim by a rule that a test checks against the built set and the claims. Only the typical corner of each kit is built, so no other corner has a claim yet.
     - ``tests/test_wires.py`` (``test_sample_is_the_rule_of_the_plan``); the pending check of ``.ci/run``
   * - 33
     - A rename onto a non-empty folder fails, so publishing by rename needs two renames, and an interrupt between them leaves neither copy. ``r_node`` is the project's own row, not a locked one.
     - medium
     - The new copy is written into a hidden folder beside the published one, and two renames with SIGINT and SIGTERM held off swap it in. A run repairs a leftover of a cut-short swap at start-up. Every bound that gates publishing, ``r_node`` included, is read from the configuration with its includes, and a row that is not found is a set-up error.
     - ``tests/test_publish.py`` (``test_a_failure_between_the_renames_leaves_one_copy_whole`` at each rename, ``test_a_failure_while_copying_leaves_the_old_copy``, ``test_a_withdrawal_cut_short_is_finished_at_start_up``, ``test_an_interrupt_during_the_renames_waits_for_both``, ``test_a_row_not_found_fails``)

Fifth review
------------

A review of one job control, one kit interface and one publisher per tree, from the requirements, the plan and the code at commit a0e1dc8, gave findings 34 to 38 by reading and in a scratch copy of the package. Finding 39 came from CI on a clean clone and finding 40 from a mutation run of the same commit. Findings 39 and 40 were repaired first, and findings 34 to 38 with the move to ``zirc/jobs.py``, ``zirc/kits/``, ``zirc/wires.py`` and ``zirc/publish.py``. The parts of findings 35 and 37 that belong to the cells (the Liberty's own gate and the cells' kit facts) come with the characteriser.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 31 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 34
     - With the kit passed to the jobs as an object, a stamp that starts from the job's own source misses the kit modules, so the swapped-layer fault would rerun nothing, while a stamp of the whole jobs module would rerun every fine deck for the writer fault.
     - high
     - A kind registers whether it takes the kit object. The reach starts from the job function and the helpers of its own module, found through the function's own globals, and follows the package's imports (relative ones and subpackages included); for a kind that takes the kit object the stamp hashes the kit's module with its imports and the kit's files. The swapped-row patches moved with the layer tables into ``zirc/kits/sky130a.py`` and ``zirc/kits/sg13g2.py``.
     - ``tests/test_jobs.py`` (``test_each_fault_reruns_the_expected_kinds_and_never_the_fine_decks``: each of the six patches applied to a copy, and the stamps of one job of each kind compared for the same inputs; ``test_stamps_hash_the_modules_each_job_runs`` for eleven edited files and both kits; ``test_helpers_are_found_through_the_job_function_own_globals``; ``test_imports_are_followed_in_every_form``; ``test_patched_writer_keeps_fine_deck_stamps_and_patched_template_reruns_them``, where the swapped rows rerun the extraction and not the fine deck); the faults of both ``signoff run`` configurations in CI
   * - 35
     - The wires' reference gate has no row that can judge a Liberty, and withdrawing a whole library for one missed arc would take the timed paths' Liberty away.
     - high
     - ``zirc/publish.py`` gives the staging folder, the atomic replacement and the reconciliation of one tree. The wires' gate (the reference rows and the proofs) stays in ``zirc/wires.py``. The Liberty's gate is the characteriser's own (``zirc/cells/run.py``): every run succeeded, every table holds between its points, every written disable and enable arc meets its own runs, and the cells and arcs of ``LEFT_OUT`` are not written.
     - ``tests/test_publish.py`` and ``tests/test_wires.py`` (the wires' gate through the shared publisher); ``tests/test_cell_liberty.py`` (a missing or broken measurement fails the writer); ``signoff run signoff/zirc_sky130_cells.toml`` in CI
   * - 36
     - The build lock is not re-entrant, so a run that calls another run waits on itself.
     - high
     - The lock is taken once per process and counted; the file is locked at the first hold and released at the last, and a second process still waits and says so.
     - ``tests/test_jobs.py`` (``test_a_nested_run_finishes_while_a_second_process_waits``: an extraction run of met1 0.14 um inside a held lock finishes while a second process waits, and the second gets the lock after the first lets go; ``test_the_count_rises_and_falls_with_each_hold``; ``test_a_failure_inside_a_nested_hold_releases_the_lock``). With the count taken out of ``locked``, all three fail, the first after its 120 s wait for a line.
   * - 37
     - The kit interface lacks the device models, netlists and layouts that the cell decks need.
     - medium
     - Each kit is one module of ``zirc/kits/`` behind one interface, resolved once a run, and no module outside it branches on a kit's name or extraction method. The sky130A kit gives the cells' device models (the statements of the ``tt`` section of ``libs.tech/combined/sky130.lib.spice``), the cell netlist (the kit's SPICE, or Magic's extraction of the cell cut from the kit's GDS), the cell LEF and the Liberty, and the cell jobs hash them through their inputs. The netlist is named once, in the cells configuration.
     - ``tests/test_kits.py`` (the model section, both netlists of ebufn_4, the cell area); ``signoff``'s arcs check on the extracted netlist in CI
   * - 38
     - One reconciliation for two built sets would remove the other kind's folders.
     - medium
     - One tree and one publisher per kind: wire models under ``build/models`` and the Liberty of a kit and corner under ``build/liberty``, each with its own staging folder, and each reconciling only its own tree.
     - ``tests/test_publish.py`` (``test_each_publisher_leaves_the_other_tree_whole``: a wire model and a Liberty of the same kit and corner published, then each publisher reconciled alone with a built set that holds nothing of the other tree; ``test_each_tree_has_its_own_staging``)
   * - 39
     - The suite's outcome rested on numpy's SIMD kernels. On a host with AVX2 and no AVX-512, ``test_refine_just_inside_and_past_the_search_range[just_past-start_high]`` failed at commit a0e1dc8, because least squares, started 2 % of the span past the search range with R2 ten thousand times too large, settled inside the range on a cell with R2 at 15.9 kohm against the known 2 ohm and an RMS residual of 0.020, and ``refine`` returned it. Under numpy's baseline kernels the same start ended at the edge of the range and was refused.
     - high
     - ``refine`` refuses a cell with a kept pair that moves its value across the band by no more than the 0.1 % at which a pair is left out, which is the plateau where the pair is switched off. A bound on the RMS residual was not taken, because the largest residual of a correct fit, 1.24 % on TopMetal2 10 um, lies too close to the plateau's 2.0 %. The test accepts either refusal from the high start, since which one comes rests on the kernels. ``make test`` runs ``tests/test_fit.py`` once more with every dispatched kernel group of x86-64 turned off and fails when numpy still dispatches one. At commit a0e1dc8 the whole suite was run under numpy's baseline and AVX2 kernels on a host with AVX2 and no AVX-512, and only this case changed outcome between them (the interrupt case of finding 40 failed in the AVX2 run by its own chance). With the repair the whole suite passed under both, and ``tests/test_fit.py`` passed under each OpenBLAS core type that the host can run (Prescott, Nehalem, Sandybridge, Haswell and Zen) with both kernel sets of numpy.
     - ``tests/test_fit.py`` (``test_refine_just_inside_and_past_the_search_range``, ``test_the_plateau_cell_of_the_avx2_kernels_is_refused`` with the cell of the failing run, ``test_pair_changes_by_hand``, ``test_check_pairs_just_inside_and_past_the_agreement`` for both pairs, ``test_check_pairs_names_each_pair_that_does_nothing`` in both orders, ``test_check_pairs_refuses_a_cell_that_is_not_a_number``); the baseline run of ``tests/test_fit.py`` in ``make test``
   * - 40
     - A stop signal could be lost. The interrupt test with SIGTERM and one worker failed 2 of 8 and 3 of 10 times on unchanged code at commit a0e1dc8 (exit code 0 against 143), because the handler raised inside the logging module's after-fork hook while a tool started, and Python discarded the exception.
     - high
     - The handler records the first signal and raises nothing. The run acts on it in every wait (the workers, a tool, the build lock and the report tables' lock, each looking every 0.1 s), before a tool starts and after it returns, between the jobs of a serial stage, and once the run's work and its printing are done. A tool that is running when the signal is acted on is killed with every process below it.
     - ``tests/test_stop.py`` (``test_an_interrupt_at_a_tool_start_ends_the_run_every_time``: SIGTERM and SIGINT sent from an after-fork hook at the first and at the second tool start of a run, four runs, which all ran to exit code 0 on the code of commit a0e1dc8), ``test_an_interrupted_run_ends_in_one_line_and_the_next_resumes[1-15-False]`` (20 repeats on one host: 3 failed at commit a0e1dc8 and none with the repair), ``tests/test_signals.py`` (a signal during a tool, after it, before it, in a lock wait, and during a run that then fails or finishes)

Cases of a second reading
-------------------------

A second reading of the plan, with nothing simulated, raised five cases. Each held for the plan as it then stood, and each is one of the findings above, so the table gives the case in short, what the project does and the shortest run or test that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Case
     - Failing case in short
     - Finding
     - Outcome
     - Run or test that shows it
   * - 1
     - An RC SPEF of a hard-driven top-metal route (TopMetal2 10 um, 50 ohm, 10 ps) is 37 % early, outside its validity range, and is still written, while OpenSTA cannot read a range beside the file.
     - 12, 23
     - Handled by the claims, not by withholding the SPEF: the SPEF is claimed on the drivers that OpenSTA times with it, the subcircuit on the whole grid, and the claim stands in the SPEF's header comment, ``model.json`` and the claims report. OpenSTA still gives no message for a driver stronger than the claim; the timed paths will hold the SPEF behind the real drivers. The TopMetal2 and met5 wires are built now; the TopMetal2 SPEFs are claimed up to 1600 um (finding 23).
     - On the built wires the same case shows on met3 0.30 um: its SPEF at 50 ohm and 10 ps has 15.7 % of slew error at 1600 um and 50 fF, outside its claim, while the subcircuit holds there (run of 2026-12-20 at commit d4a6b02, ``build/reports/sky130A_tt_unseen.csv``); ``build/reports/ihp-sg13g2_typ_unseen.csv`` (TopMetal2 10 um at 5000 um, 50 ohm and 10 ps, outside its SPEF claim and its validity range)
   * - 2
     - The SG13G2 corner-ratio reference came from the process specification that the extraction's corner spreads come from, so a swapped minimum and maximum column passes.
     - 17
     - Not built yet. The rule (corner R' reference from the OpenRCX rules, a test of the swap in both columns) stands in the pending rows.
     - pending rows ``zirc:corner:ihp-sg13g2/slow`` and ``zirc:corner:ihp-sg13g2/fast``
   * - 3
     - The sign-off judged a sample, and the main command wrote every model before proving it.
     - 19, 23
     - Already handled: staging, a full proof of every written model, and publishing only what passes at its claimed points; the main command exits with code 1 naming a claimed miss.
     - ``tests/test_wires.py`` (``test_publish_withholds_a_claimed_miss_and_names_it``); the pending check of ``.ci/run``
   * - 4
     - The fine deck had no skin effect, so R2 and L2 were never fitted and high-frequency alpha would be under half its value on wide top metal.
     - 18
     - Fixed: a Foster network in every fine-deck section, and ``highfreq_alpha`` at 35 GHz against the conductor solution within 1 %.
     - ``tests/test_highfreq.py`` (a conductor whose resistance doubles by 35 GHz: without the network the deck is 13.6 % low and fails); met3 0.30 um keeps R2 and L2
   * - 5
     - With the reference as the Elmore and alpha target, a 6 % gap between the field C' and klayout-pex fails a correct SG13G2 ladder, and a 1 % R'C' row is the suggested cure.
     - 13
     - Handled otherwise, as the plan and the locked rows now say: the targets are the R' and C' regressed on the fine decks, and ``r_ref`` and ``c_ref`` hold those to the references; the suggested R'C' row would withhold every TopMetal2 wire. The written ladder is fitted apart from the regression, so the target is not the model itself: the far-end capacitance fault fails ``elmore`` by 100 %. On the built sky130A wires R'C' lies within 0.0074 % of the tech LEF product, and the SG13G2 TopMetal2 ladders meet the Elmore row with C' up to 6.72 % below klayout-pex.
     - ``elmore`` and ``lowfreq_alpha_beta`` rows; the far-end capacitance faults of both configurations

Changes of the method and their measured effect
-----------------------------------------------

The figures of earlier runs that a change of the method moved are kept here, and ``doc/results.rst`` gives only the figures of the run that it names.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Change
     - Before
     - After
   * - The fit band gained its top point of 35 GHz.
     - Run of 2ee1bb1, band ending at 31.6 GHz: Elmore figure 0.111 %.
     - Run of bc251eb: Elmore figure 0.112 %, and the unseen rows moved by 0.002 percentage points or less and under 0.01 ps.
   * - Alpha and beta at low frequency measured on the cells without the end capacitors (finding 25).
     - Run of 6adc31c: 0.198 %.
     - Run of 2ee1bb1: 0.055 %.
   * - Each grid deck runs one transient for each point in at most 1000 steps, in place of all 69 points stepped at the pace of the slowest point (400 steps to its settle time).
     - Scratch run on the fine deck of met3 0.30 um at 1600 um of the run of bc251eb: twelve fast points moved by up to 0.35 ps (0.37 % of slew at 400 ohm, 15 ps and 1 fF) against each point simulated alone with 20000 steps, close to the worst claimed SPEF error in picoseconds of that run (0.50 ps). The deck ran in 25 s.
     - The same twelve points moved by at most 0.03 ps and 0.06 %, and the deck ran in 18 s. Between the runs of bc251eb and d4a6b02 the unseen figures of the met1 0.14 um subcircuit fell most: delay from 0.29 to 0.06 % and slew from 0.61 to 0.21 %.
   * - The least squares search of the fit runs trust-region reflective within a factor of 1e4 either way of the asymptotic start, in place of an unbounded Levenberg-Marquardt search whose trials overflowed and printed numpy warnings during ``make run``.
     - Run of d4a6b02: met3 0.30 um R1 0.2074383 ohm/um, R2 0.6400953 ohm/um, L2 0.3213685 pH/um, RMS residual 2.448244552e-5; Elmore figure 0.112 %.
     - Run of 41abe40: R1 0.2074743, R2 0.6397533, L2 0.3211383, RMS residual 2.448244535e-5 (R2 and L2 trade along a flat valley of the residual); Elmore figure 0.105 %, the other rows unchanged in their printed digits; met1 0.14 um unchanged within 3e-13. The run printed no warning.
   * - The claims end at the slowest simulated ramp, and both grids gained a 2 ns ramp at every source, from 69 to 99 points a deck.
     - The claims reached every ramp of 15 ps (SPEF) or 10 ps (subcircuit) and more, while the slowest simulated ramp was 100 ps. ``make run`` from an empty build at 0ffa6c5 took 82 s on eight cores.
     - Run of 41abe40: worst claimed errors at 2 ns of 0.028 % in delay and 0.058 % in slew. ``make run`` of the same sources took 100 s on eight cores.
   * - The subcircuit and the expanded SPEF of every unseen length rerun the fastest point of each source class at ten times the steps under the rows ``grid_step_pct`` and ``grid_step_ps``, as the fine decks do.
     - Only the fine decks were step-checked.
     - Run of 41abe40: worst 0.0081 % and 0.0016 ps, both on the met3 0.30 um subcircuit at 1600 um.
   * - The fine deck measures C at the frequency where the larger of omega R C and omega sqrt(L C) is 0.001, in place of omega R C alone.
     - A scratch run of all nine wires: 15 of 72 fine decks failed to give back their capacitance within 1e-4, met5 10 um at 50 um by 4.0 %, because omega^2 L C / 3 adds to Im(Y)/omega near 140 GHz.
     - Run of 41459ec: every fine deck gives back R within 1e-6 and C within 1e-4.
   * - The fit holds R and L at both band ends and C1 in its least squares, each a thousand times heavier than one impedance point.
     - A scratch run of all nine wires: met5 10 um ended 3.0 % low in R at 35 GHz and 0.86 % low in L at 1 MHz, and its fit failed; met3 0.30 um R2 0.640 ohm/um, RMS residual 2.45e-5 (run of 41abe40).
     - Run of 41459ec: every cell within 1.3e-4 % at the band ends; met5 10 um RMS residual 0.52 %; met3 0.30 um R2 0.410 ohm/um (R2 and L2 trade along the flat valley of the residual), RMS residual 2.68e-5.
   * - The Elmore delay is the first moment of v(far)/v(near), Im(1/H)/omega from one ``.ac`` point, in place of the ``INTEG`` of the step response.
     - Run of 41abe40: 0.105 %, mostly the error of the integral itself. A scratch run of all nine wires: the met5 3.20 um subcircuit at 100 um missed by 954 %, because its step response rings with a Q near 80 around an Elmore delay of 0.4 fs.
     - Run of 41459ec: 0.016 % over the nine wires (met5 10 um subcircuit at 100 um).
   * - The grid decks run with ``reltol=1e-5`` and ``trtol=1``, so that the truncation-error control places fine steps on wave fronts.
     - A scratch run of all nine wires at the default tolerances: the step check moved 1.03 % (met5 3.20 um fine deck at 1600 um, 400 ohm, 15 ps) and 0.67 ps (met5 10 um at 5000 um, 50 ohm, 10 ps), and a single point needed about 3000 steps to settle within 0.05 %.
     - Run of 41459ec: 0.098 % and 0.037 ps. In scratch runs of the nine wires, the fine decks, fits and proofs took 42 min of processor time at the default tolerances, and the whole flow with the extraction 47 min at the new ones.
   * - The series Foster network of the conductor solution takes up to four parallel R L pairs, the fewest that hold 0.1 % up to 35 GHz, in place of up to three.
     - A run of the SG13G2 flow in the working tree before commit 3e264e6, with three pairs: every fine deck of SG13G2 TopMetal2 10 um failed, because no network of three pairs followed its R'(omega), which rises 3.3 times by 35 GHz, closer than 0.277 %.
     - Run at commit 3e264e6: TopMetal2 10 um takes four pairs and every fine deck of SG13G2 holds; the sky130A figures of ``make run`` are the same as at 41459ec in every printed digit, because no sky130A wire needs more than three.
   * - The validity range's source condition (a source of 9 Z0 or more) also needs a line shorter than a twentieth of the wavelength at the ramp's knee frequency, a ramp of 7 times the time of flight or more (section 1.4 of the thesis).
     - Run at commit 3e264e6 with the source condition alone (and one at twice the time of flight, the first repair, in the same commit): TopMetal2 10 um at 5000 um, 600 ohm (9.2 Z0), 15 ps and 1 fF lay inside the range and its SPEF was 5.04 % early in delay, so ``spef_validity`` printed 1.007.
     - ``make run`` at commit c8a9c21: ``spef_validity`` 0.683 on sky130A (met3 0.30 um, as before the change) and 0.691 on SG13G2 (Metal3 0.40 um at 1600 um, 50 ohm, 100 ps, 50 fF, inside by its ramp). Outside the ranges lie 3066 of 7128 sky130A SPEF values (1584 before the change) and 2940 of 6336 SG13G2 values; every miss of the bound lies outside (90 and 77).
   * - Tried and not kept: the fit's cell length limited to a tenth of the fastest ramp in RC and LC delay, the fine deck's own rule for its sections.
     - TopMetal2 4.0 um at 1600 um, 500 ohm, 10 ps and 1 fF: the subcircuit of 160 um cells was 6.32 % early in delay, and with 80, 40 or 20 um cells 0.79, 0.34 and 0.12 % (scratch runs on the model of the run at 3e264e6).
     - With 100 um cells the same point was 0.15 % early, but no cell length from 100 to 25 um then met a fifth of the bound at 3200 um, 500 ohm, 10 ps and 50 fF (1.33 %), so the fit of TopMetal2 4.0 um failed. The rule was taken out, and the TopMetal2 4.0 um subcircuit claim was narrowed instead (finding 23).
   * - The fine deck's floor falls from 200 to 100 sections, and a section check reruns the fastest ramp of each source class with every load at every unseen length on the same deck built with twice its sections, within a tenth of the unseen bound (``grid_sections_pct`` and ``grid_sections_ps``).
     - Scratch runs at 300 steps a point on the fine decks of the run at 2c32bd7, 99 points, on eight cores beside a run of five workers: met5 1.60 um at 1600 um took 29.2 s with 200 sections (three decks at a time), and TopMetal2 10 um at 5000 um, with four Foster pairs, 132.4 s (five decks at a time). Every fine deck of the run at c8a9c21 had 200 sections, but met1 0.14 um at 5000 um (206).
     - The same decks with 100 sections took 14.7 s and 65.9 s, and every delay and slew lay within 0.017 % and 0.0022 ps (met5) and 0.13 % and 0.060 ps (TopMetal2 10 um) of the 200-section deck at 1000 steps. ``make run`` at 96cf0a7: 129 of 136 fine decks have 100 sections, and the section check's worst is 0.107 % and 0.035 ps on sky130A (met5 10 um at 400 um, 1000 ohm, 8 ps, delay, and met5 1.60 um at 5000 um, 50 ohm, 10 ps, slew) and 0.127 % and 0.065 ps on SG13G2 (TopMetal2 10 um at 5000 um, 400 ohm, 15 ps, delay, and TopMetal2 4.0 um at 5000 um, 50 ohm, 10 ps, slew).
   * - Tried and not kept: the section check at each of the three loads at the fastest ramp of each source class, in place of 1 fF only.
     - ``make run`` at 96cf0a7, at 1 fF only: worst 0.107 % and 0.035 ps on sky130A. Eight of its fine decks, rerun at all 99 points with 200 sections, moved by at most 0.169 ps (met5 10 um at 5000 um, slew at 50 ohm, 10 ps and 10 fF, 0.85 of the check's bound), where the check's own points on that deck moved by at most 0.022 ps and 0.013 %, and met3 2.0 um at 5000 um moved 0.119 % in delay at the same point against 0.028 % at 1 fF.
     - At commit e4535b6 the check at every load took 14.3 and 20.4 s on TopMetal2 10 um at 1600 and 5000 um, against 41.0 and 48.0 s for the grid, and ``python -m zirc run --layer met5 --width 1.6`` took 1.061 times the processor time of 96cf0a7 (median of three pairs in turn). CI on two cores took 23 min 44 s at e4535b6, against 19 min 29 s at 96cf0a7 on a faster state of the machine. The check went back to the three 1 fF points, and the method page names the points it does not see.
   * - Each grid point is stepped at a 300th of its settle time at most, in place of a 1000th, and the step check's run at a 3000th.
     - The same scratch runs with 200 sections: met5 1.60 um at 1600 um took 50.2 s at a 1000th. ``make run`` at 2c32bd7: step check of the fine decks 0.098 % and 0.037 ps on sky130A and 0.071 % and 0.023 ps on SG13G2.
     - 29.2 s at a 300th, with every delay and slew within 0.017 % and 0.0021 ps of the run at a 1000th. With 100 sections TopMetal2 10 um at 5000 um took 65.9 s at a 300th against 82.6 s at a 1000th, because the truncation-error control sets most of its steps. ``make run`` at 96cf0a7: step check of the fine decks 0.023 % and 0.021 ps on sky130A and 0.016 % and 0.034 ps on SG13G2.
   * - Both changes together, measured on one wire and in CI.
     - ``python -m zirc run --layer met5 --width 1.6`` from an empty build at 2c32bd7, eight workers, three runs after a warm-up in turn with those of the new commit: 397.9 s of processor time (median), of which the fine decks took 309.3 and 290.5 s in two reruns. CI on two cores at 2c32bd7: 55 min 10 s with 13 wires in the sample.
     - The same at ba8b63e, whose flow is that of 96cf0a7: 147.8 s, a median ratio of 0.372 over the pairs, of which the fine decks took 78.5 and 85.2 s (0.25 and 0.29). ``make run`` of both kits from an empty build took 17 min 4 s on two cores at 96cf0a7. CI on two cores at 96cf0a7 with the sample of finding 30: 19 min 29 s. Against ``make run`` at 2c32bd7, every fine-deck delay and slew of the unseen grids moved by at most 0.12 % and 0.17 ps on sky130A (met3 2.0 um at 5000 um, delay at 50 ohm, 10 ps and 10 fF, and met5 10 um at 5000 um, slew at the same point) and 0.19 % and 0.065 ps on SG13G2 (TopMetal2 4.0 um at 5000 um, slew at 700 ohm, 15 ps and 1 fF, and at 50 ohm, 10 ps and 1 fF). The worst claimed unseen errors moved from 2.72 % and 0.56 ps in delay and 2.76 % and 1.60 ps in slew to 2.73 %, 0.58 ps, 2.76 % and 1.57 ps on sky130A, and from 3.42 %, 0.82 ps, 2.85 % and 0.56 ps to 3.43 %, 0.83 ps, 2.84 % and 0.56 ps on SG13G2. The cell length of TopMetal2 2.0 um went from 200 to 266.7 um, which moved its subcircuit's claimed errors by up to 0.94 percentage points (1600 um, slew at 500 ohm, 10 ps and 1 fF, from 0.05 to 0.99 %).
   * - The SG13G2 ITF is read with the substrate at the top of its Trench (finding 28).
     - Run of 96cf0a7: C' of the field solution 79.71, 87.83 and 115.68 aF/um on Metal1 at 0.16, 0.32 and 1.0 um, 63.91 and 69.21 on Metal3 at 0.20 and 0.40 um, 64.19, 72.32 and 93.95 on TopMetal2 at 2.0, 4.0 and 10 um; worst ``c_ref`` 6.72 % (TopMetal2 2.0 um, below klayout-pex). The TopMetal2 4.0 um subcircuit's left-out points (ramps under 100 ps from sources under 1000 ohm) reached 6.35 %.
     - Run of a93fe4d: 83.68, 92.67 and 124.04, 64.96 and 70.44, 64.58, 72.81 and 94.75 aF/um; worst ``c_ref`` 8.63 % (Metal1 1.0 um, above klayout-pex); ``plate_spec`` 0.567 (``CAMET1SUB`` 33.60 aF/um2, 28.68 with the other reading). Every L' fell with the lower heights (Metal1 0.16 um from 0.5994 to 0.5446 pH/um), and the TopMetal2 4.0 um subcircuit's left-out points came within 1.67 %, so its default claim was restored at 0565fd7.
   * - Enable tables start from Z held since the operating point; ebufn_4's enable arc is out.
     - Run of 39d1297: rise delay 315.0 ps at 3000 ps, 0.5 fF; held bus 358.4 ps.
     - Run of 2e21235: 356.8 ps; brief hold 316.7 ps.
   * - Documents: the ramp condition no longer claims every source; paths through ebufn_4's Z are named as failing.
     - SPEF headers: ramps of the least ramp or slower, from any source.
     - 1 and 50 ohm sources named; ``zirc:paths:timed`` gives OpenSTA's two causes.
   * - Each worker of the extraction stage solves a wire's SG13G2 cross-section once for all the lengths that it extracts, in place of once a length.
     - At a93fe4d, eight solves a wire, each about 0.7 s of processor time on Metal1 0.16 um.
     - Solves per wire at most the worker count; the C' values are the same numbers, because the solution depends on the cross-section alone. The one-wire extraction of ``test_a_changed_dielectric_fails_the_run_and_withdraws_the_wire`` took 22.1 s before and 18.2 s after, in pytest under ``taskset -c 0,1``.

Repairs from fresh clones
-------------------------

Running ``make run`` and ``.ci/run`` in fresh clones at 0ffa6c5, and at 2c32bd7 for the last four rows, and trying the command line as a new user would found these faults outside the plan's findings.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Fault
     - Repair
     - Test
   * - With ``PDK_ROOT`` unset, the layer table came from the default kit folder while Magic was started without ``PDK_ROOT``, and the kit's Magic start-up file looked for the tech file under the home folder, so every extraction failed.
     - The kit root is resolved once (``$PDK_ROOT``, or ``/opt/pdk``) and Magic is started with it as its ``PDK_ROOT``. A root that does not hold the kit's Magic tech file ends the run in one line with exit code 2.
     - ``tests/test_stop.py`` (``test_an_interrupted_run_ends_in_one_line_and_the_next_resumes``, whose runs take the default root with an empty HOME), ``tests/test_wires.py`` (``test_root_without_the_kit_ends_in_one_line``), ``tests/test_stack.py``
   * - ``python -m zirc run --layer met3`` published its models and then failed because the inductance check point lies on met1.
     - A run of part of the set names each check whose point it did not run and passes, and the whole set fails without the point.
     - ``tests/test_figures.py`` (``test_part_of_the_set_names_the_checks_it_did_not_run``)
   * - A job's stamp hashed the job function and the modules it names, but not the functions of the flow module that the job calls (the fine deck's give-back check and capacitance frequency), so an edit of those reran nothing.
     - The stamp also hashes the source of every function of the flow module that the job calls, and the modules that those functions name.
     - ``tests/test_jobs.py`` (``test_helpers_are_found_through_the_job_function_own_globals``, ``test_a_changed_helper_or_limit_changes_the_stamp``), where the helpers are those of the job function's own module since finding 34
   * - The ``.ext`` reader did not read the ``tech`` line, so an extraction made with another kit's tech file would be read as sky130A.
     - The tech line must name the tech of the kit's Magic tech file, read from its ``tech`` section.
     - ``tests/test_extract.py`` (a tech line naming nokit, a missing tech line), ``tests/test_stack.py``
   * - A job's flow helpers were found by every call in its source, so ``peer.run`` in the klayout-pex job named the flow's own ``run`` and hashed every module that it names; the job reran after edits that it never runs.
     - Only calls by a bare name count.
     - ``tests/test_jobs.py`` (``test_stamps_hash_the_modules_each_job_runs``, ``test_reach_of_each_kind``), where only the global names that a job's code loads count since finding 34. The klayout-pex job's own reach is ``draw``; ``peer.py`` is reached through the SG13G2 kit module, so an edit of it reruns the SG13G2 jobs that take the kit object
   * - ``readers.sta_read`` bound its netlist at definition, so the test of a clone whose path has a space read the netlist at its first place, not the spaced copy.
     - The netlist is taken at call time.
     - ``tests/test_readers.py`` (``test_paths_with_a_space_are_read``, ``test_sg13g2_spef_is_read_behind_its_own_cells``)
   * - Ctrl-C let every queued job of the stage run and ended 29 s later with a 35-line ``KeyboardInterrupt`` traceback.
     - SIGINT and SIGTERM cancel the queued jobs, kill the workers and every process below them, print one line and exit with code 130 or 143. Job records are renamed into place, so the next run resumes.
     - ``tests/test_stop.py`` (``test_an_interrupted_run_ends_in_one_line_and_the_next_resumes``: SIGINT to the process group with two workers, SIGTERM to the run with one, then a run that reruns only the unfinished jobs)
   * - A one-wire run rewrote the kit's report tables with its own wire only.
     - The tables are merged by wire, and every row names its run.
     - ``tests/test_merge.py`` (two wires, then a run of one, keep the other's rows byte for byte)
   * - A read-only ``build`` or ``build/models`` folder ended in a 24-line or 36-line traceback, a ``ZIRC_KPEX`` naming a file that is not executable was reported as not on PATH, an unreadable process specification was found after 11 extraction jobs with exit code 1, and an ITF error named its line but not its file.
     - Each is found before the first job and ends the run in one line with exit code 2, and a run that waits for another run's lock says so.
     - ``tests/test_stop.py`` (a read-only ``build``, ``build/models`` and wire folder, made immutable with ``chattr`` when the tests run as root, a plain kpex file, a process specification that is not a PDF, an ITF number that does not read, a held lock), ``tests/test_peer.py``
   * - On a new machine ``make run`` characterised sky130A and stopped for SG13G2 because ``pdftotext`` was missing, which only ``.ci/run`` installed.
     - ``make run`` and ``make test`` first run ``make tools``, which installs poppler-utils with apt-get when ``pdftotext`` is missing or stops in one line naming the package, and ``.ci/run`` uses the same target.
     - ``tests/test_setup.py``
