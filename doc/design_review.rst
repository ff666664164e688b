Design review
=============

The plan was reviewed three times before and during the design work. The first review gave findings 1 to 11 and the second findings 12 to 20. Each finding is entered below with its failing case, its severity, what the project does about it and the test or run that covers it. A finding about a part that is not built yet names the row of ``signoff/pending`` that holds it. The figures of the failing cases come from the review's own trials with Magic, ngspice, klayout-pex and a field solution, not from a zirc run, unless a row names a zirc run. The findings of the third review (21 to 26) are not entered yet.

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
     - The fit takes only the fit lengths with \|gamma\| l below 1, which keeps beta l and alpha l below 1, and needs two of them. The low-frequency proof picks its frequency so that \|gamma\| l is at most one half and fails when beta l lies off the principal branch. The banded propagation study and its pytest on an analytic 3200 um line are not built yet.
     - ``tests/test_fit.py`` (``asymptote`` at \|gamma\| l of 0.999 and 1.001); ``tests/test_measure.py`` (``lowfreq_alpha_beta`` on a 50-section RC ladder at beta l of 0.95 and 1.05 times pi/2, the second of which fails); pending row ``zirc:study:propagation``
   * - 3
     - An RC model proved against an RC reference where the wire is a transmission line. In the review's trial TopMetal2 and met5 at 10 um driven at 50 ohm and 10 ps were 37 % early as RC.
     - high
     - The fine deck carries L' and is the reference of every proof. The subcircuit is held at every grid point. Each SPEF carries a validity range (least source resistance and ramp) from its separation frequency and characteristic impedance, written into ``model.json`` and the models report, and its points outside the range are listed with their error. A SPEF is published only where it meets the bound at every grid point (finding 12).
     - wires bench (``unseen_*`` rows); ``build/reports/sky130A_tt_unseen.csv``; met5 at 10 um is held by ``zirc:layer:sky130A/met5``
   * - 4
     - Job stamps that hash only data let a planted fault reuse the clean build.
     - high
     - Every stamp hashes the job, its inputs, every file of the zirc package (Python, deck templates, Tcl), the kit files, the versions of Magic, ngspice and OpenSTA, and the versions of Python, numpy, scipy and klayout. The hash of every file a job wrote is recorded with it, and a missing or changed file reruns the job.
     - ``tests/test_flow.py`` (``test_patched_copy_reruns``, ``test_damaged_staged_model_reruns_its_writer``, ``test_damaged_result_or_stamp_reruns``); the three ``[[fault]]`` entries
   * - 5
     - klayout-pex gives no resistance without pin shapes, and nothing on the SG13G2 side was looked up by layer name.
     - high
     - Every drawn wire has a pin shape on the kit's pin datatype and a label at each end, and a Magic ``.ext`` without both ports fails. The SG13G2 side is not built yet.
     - ``tests/test_draw.py``, ``tests/test_extract.py``; pending row ``zirc:kit:ihp-sg13g2``
   * - 6
     - The Sakurai and Tamaru closed form misses klayout-pex on TopMetal2 by 15 to 19 % in the review's trial.
     - high
     - The field stage is a 2D finite-difference solution, and no closed form gives a value that a model uses. Sakurai and Tamaru is a hand calculation in a test of the field solution. Hammerstad and Jensen is the hand check of the ``inductance_check`` row, which compares it with the field L' at met1 0.14 um. The SG13G2 capacitance from the ITF stack is not built yet.
     - ``tests/test_field.py``; ``inductance_check`` row; pending row ``zirc:kit:ihp-sg13g2``
   * - 7
     - Three wire rows could not fail, because the Elmore delay and alpha and beta were compared with formulas of the same values.
     - high
     - The Elmore delay and the low-frequency alpha and beta are measured by ngspice on the written subcircuit and on the written SPEF expanded to a subcircuit, against R' and C' of the tech LEF. L' is compared with Hammerstad and Jensen at met1 0.14 um.
     - ``elmore``, ``lowfreq_alpha_beta`` and ``inductance_check`` rows; the far-end capacitance fault, which the sign-off's fault run sees fail ``unseen_delay_pct`` (80.6 % against 5 % in the CI run of 2026-12-20 at commit 6adc31c)
   * - 8
     - An OpenROAD ``set_layer_rc`` file was never read back.
     - medium
     - No ``set_layer_rc`` file is written. Every SPEF written is read by OpenSTA behind buf_8 and nand3_2, where any Error or Warning line, an unannotated driver or load pin or a wire capacitance other than the SPEF's total fails.
     - readers bench (``sta_read``), ``tests/test_readers.py``
   * - 9
     - The resistance fault makes the fine deck 32 times larger and the fault run takes an hour.
     - high
     - The section count comes from the reference R' and C' and the field L', with a floor of 200 and a cap of 4000 beyond which the deck fails. ``signoff`` runs only the bench of the row that a fault names, so the resistance and layer faults (``r_ref``) run the light extract bench. Inside a fault's copy every job of that bench runs again, because every stamp hashes every zirc source, and the far-end capacitance fault reruns the whole wires bench with every fine deck. Stamps that hash only the modules a job runs are not built yet.
     - ``tests/test_decks.py`` (4000 passes, 4001 fails); the fault runs of the sign-off (96 s for the three on two cores in the CI run of 2026-12-20 at commit 6adc31c)
   * - 10
     - CI exceeded its budget.
     - high
     - The benches are split (extract, wires, readers), the 18 grid points of one wire and length share one deck, and the fit and proofs run in a pool of workers. CI time on two cores is measured for each change of the flow.
     - ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1`` on 2026-12-20 at commit 6adc31c: 5 min 3 s in all, of which pytest took 63 s, the sign-off rows 90 s and the three faults 96 s
   * - 11
     - The kit-table median fails on extracted netlists.
     - medium
     - The project's Liberty of the six cells is not built yet.
     - pending row ``zirc:liberty:six-cells``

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
     - Not carried into the flow yet. The SPEF is still judged on every point of the 50, 500 and 2000 ohm proof grid and withheld where it misses, so the met3 0.30 um SPEF is withheld (6.60 ps of slew at 1600 um, 50 ohm, 10 ps and 10 fF in the run of 2026-12-20 at commit 6adc31c). The SPEF grid of the listed drivers (400 to 1000 ohm and 3000 ohm) and the claims of finding 23 come next.
     - pending rows ``zirc:claims:sky130A`` and ``zirc:models:sky130A/tt/met3_w0.3/spef``
   * - 13
     - A 1 % R'C' product row against the reference withholds every SG13G2 TopMetal2 wire, whose field-solution C' lies 1.5 to 6.4 % below klayout-pex in the review's trial.
     - high
     - Not carried into the flow yet. The Elmore and alpha targets still use the tech LEF R' and C', and the project's own ``rc_ref`` row holds R'C' within 1 % of the tech LEF. On sky130A Magic and the tech LEF agree (``rc_ref`` 0.007 % in the run of 2026-12-20 at commit 6adc31c), so no sky130A wire is withheld by it.
     - pending row ``zirc:targets:extracted``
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
     - Not built yet.
     - pending row ``zirc:kit:ihp-sg13g2``
   * - 17
     - The SG13G2 corner reference came from the same process specification as the extraction's corner spreads.
     - high
     - Not built yet. The corner reference will come from the OpenRCX rules.
     - pending row ``zirc:kit:ihp-sg13g2``
   * - 18
     - The fine deck had constant R/N and L/N, so R2 and L2 were never fitted and the high-frequency alpha of a wide top-metal line would be under half its value.
     - high
     - The field stage solves the conductor cross-section by filaments over the ground plane and fits a series Foster network to R'(omega) and L'(omega) within 0.1 % up to 35 GHz. Every fine-deck section carries that network. met3 0.30 um keeps R2 and L2, and met1 0.14 um does not. The comparison of the fine deck's alpha at 35 GHz with the conductor solution is not built yet.
     - ``tests/test_skin.py``; the fit job's element check (``tests/test_fit.py``); pending row ``zirc:check:highfreq-alpha``
   * - 19
     - Sign-off ran a sample, while the main command wrote every model before proving it.
     - high
     - Models are written to ``build/staging``, every written model is proved, and a format is copied into ``build/models`` only where ``prove.verdict`` finds no miss. The staged files are checked against their recorded hashes after the proofs and again when copied. The main command builds the same set as CI, so every built model is judged by the sign-off.
     - ``tests/test_prove.py`` (the verdict just past each bound, the worst pick in both orders); ``tests/test_flow.py`` (``test_publish_refuses_a_file_changed_after_its_proof``); the pending check of ``.ci/run`` (``tests/test_pending.py``)
   * - 20
     - ``signoff`` does not simulate ``three_state_disable`` entries.
     - medium
     - Not built yet. The project's Liberty of the six cells, with its own check of ebufn_4's disable arc, comes with the cells.
     - pending row ``zirc:liberty:six-cells``
