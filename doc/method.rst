Method
======

zirc characterises one straight wire of a given kit, layer, width and corner at eight lengths. Four of them (50, 200, 800 and 3200 um) are the fit lengths, and four (100, 400, 1600 and 5000 um) are read only by the proofs. The stages below run in this order, each job in its own folder under ``build/runs``.

Runs
----

Job control is one module, ``zirc/jobs.py``, for every kind of job. A kind registers its function, its run folder below ``build/runs`` and whether it takes the kit object. The wire kinds are extract, peer, field, fine, fit, study, write and prove (``zirc/wires.py``), and extract, peer, field and study take the kit object. The cell kinds are cell_netlist, cell_side, cell_table, cell_pins and cell_disable (``zirc/cells/run.py``, described under *Cells*), and cell_netlist takes the kit object. The other cell jobs get the facts of their cell in their inputs, among them the hash of the cell's netlist and of the kit's model, netlist, layout, LEF and Liberty files, so a changed kit file reruns them through their inputs. The Liberty writer lies outside the reach of every cell job, so a change to it reruns no ngspice deck. The kit is resolved once at the start of a run into an object of ``zirc/kits/`` (``sky130a.py`` or ``sg13g2.py``), which gives the kit files, the corners with their Liberty names, the layer table of a corner, the extraction of a drawn wire, the peer extraction where the kit has one, the R' and C' references of a corner with the sign-off rows that hold them, the tools that the kit needs, and the driver, load and netlist of the SPEF reader. No module outside ``zirc/kits/`` branches on a kit's name or extraction method. The built set, the CI sample and the claims are tables of the wires keyed by kit name.

A job's stamp hashes the job, its inputs, the source of the job's function and of the functions of its own module that it reaches (found through the function's own globals, so that the finder in ``jobs.py`` sees the helpers of ``wires.py``), the numbers and texts of that module that they read, the zirc modules that these functions name and every zirc module that those import in turn (relative imports and subpackages included, with the start-up module of each package passed), the deck templates and OpenSTA scripts that these modules name, the versions of the kit's tools, ngspice and OpenSTA, and the versions of Python, numpy, scipy and klayout. For a kind that takes the kit object, the stamp also hashes the kit's module with every zirc module that it imports and the kit's files with the Liberty of the corner. The reach never starts from the whole module that defines the jobs, because ``wires.py`` imports the writers, and a change to the writer would then rerun every fine deck. ``zirc/jobs.py`` is outside every reach, because it runs every kind alike and computes no figure. A change to the writer therefore reruns the write and prove jobs only, a change to a kit module or to a module that it imports (the Magic and tech-data readers, the references, the field solver) reruns the jobs that take the kit, and a change to a deck template reruns every job whose reach names it. Beside the stamp each job records the hash of every file it wrote, its ``result.json`` included. A job is run again when its stamp differs, when a recorded file is missing or has another hash, or when its result does not parse. The staged models are checked against their record once more after the proofs, and a published copy must have the recorded hash.

The jobs of a stage run in a pool of worker processes, one job and one ngspice run at a time each. The workers are spawned, so they hold no handle on the build folder's lock, and each job travels with its kind, so that a worker imports the module that registers it. The workers and every tool they start are killed by the kernel when the process that started them dies. Every zirc process runs numpy's BLAS on one thread, so the results do not depend on the core count. The build folder's lock is taken once per process and counted, so a run that calls another run inside it takes it again without waiting, while a second process waits and says so. SIGINT or SIGTERM in the run's own process cancels the queued jobs, kills the workers and every process below them (klayout-pex starts processes of its own, which would not die with the worker), prints one line and exits with code 130 or 143. The signal handler only records the first signal, because an exception raised from a handler lands wherever the main thread is, and Python discards one raised inside the logging module's after-fork hook while a tool starts. The run acts on the recorded signal while it waits for the workers, a tool or the lock (each wait looks every 0.1 s), before a tool starts and after it returns, between the jobs of a serial stage, and once the run's work and its printing are done, so a signal that came while the run failed or finished still ends it with the signal's exit code. The workers start with both signals held and then ignore SIGINT, so Ctrl-C at a terminal, which signals the whole process group, reaches the run's own process only. A job writes its ``result.json`` and its stamp each to a side file that is renamed into place, the stamp last, so an interrupt leaves either a whole record or none and the next run resumes from the finished jobs. Magic is started with the kit root as its ``PDK_ROOT``, because the kit's Magic start-up file otherwise looks for its tech file under the home folder.

Layer table
-----------

The layer table is read from the kit's Magic tech file at run time. The GDS layer, drawing, pin and label datatypes come from the ``gdsii`` output style, and the height, thickness, resistance per square and the area and perimeter capacitance to substrate come from the ``ngspice`` extract style of the corner's variant (``ngspice()`` at tt).

For SG13G2 the layer table is read from the kit's interconnect technology file ``sg13g2_typ.itf``. The ITF lists its dielectrics and conductors from the top of the stack down. A conductor sits on the dielectrics listed below it, so its height over the substrate is the sum of their thicknesses. The ITF ends in a ``Trench`` dielectric (0.4 um, ER 8.85) under the field oxide, and the active area, a conductor of ``LAYER_TYPE=DIFFUSION``, stands on it. The substrate is read at the top of that lowest dielectric, because the diffusion conductor marks it as lying in the silicon. Read as a dielectric on the substrate, the Trench would put a Metal1 plate at 28.7 aF/um2 (8.854 over 0.4/8.85 + 0.4/3.95 + 0.04/6.5 + 0.64/4.1), below the 31 aF/um2 minimum of ``CAMET1SUB`` in the process specification (section 2.17, target 37), while with the substrate at its top the plate gives 33.6 aF/um2. The fourth design review read 85.70 aF/um for an isolated Metal1 0.16 um line in the kit's OpenRCX rules and found no Trench in klayout-pex's own stack; the flow reads neither. A stack whose lowest dielectric carries no diffusion conductor keeps the substrate at its bottom. This puts Metal1 at 1.08 um, Metal3 at 3.03 um and TopMetal2 at 11.23 um. TopMetal2 (3 um thick) fills the two ``oxTopMetal2`` layers of 1.5 um, and its top faces ``nitTop`` and air. The thickness and ``RPSQ`` of each conductor and every dielectric (thickness and ``ER``) come from the ITF, and the GDS layer and the drawing, pin and pin-label datatypes from the kit's layer map ``sg13g2.map``. A line that is not a ``TECHNOLOGY``, ``DIELECTRIC``, ``CONDUCTOR`` or ``VIA`` statement, a missing or non-positive number, a conductor named twice or reaching above the stack, and a layer without a drawing, pin or label entry in the map fail.

The process specification (*SG13G2 Process Specification*, sections 2.13 and 2.16) is read at run time through ``pdftotext -layout``: for each layer the sheet resistance ``RSMETn`` or ``RSTMn`` (minimum, target, maximum), the line width delta ``DWMETn`` or ``DWTMn`` and the temperature coefficient ``TC1RSMETn`` or ``TC1RSTMn``. A row that is missing or given twice, a unit other than milliohm per square, nanometre or ppm/K, and a minimum above its target or a target above its maximum fail. At typ the sheet resistance target is the reference of R' below; the line width deltas and temperature coefficients are read and checked but not used yet, because they serve the slow and fast corners, which are not built.


Drawing and extraction
----------------------

Each wire is drawn with ``klayout.db`` as one rectangle in whole database units, with a pin square on the pin datatype and a label at each end. Magic reads the GDS with the kit's magicrc and extracts it with the corner's style. The ``.ext`` file gives the node's total capacitance and its area and perimeter in its resistance class. The lumped resistance is computed from that area and perimeter and the class's resistance per square, because Magic's own node value is rounded to whole ohms. The difference from Magic's node value is the ``r_node`` row. A ``.ext`` with any line other than those of a lone wire, a node in more than one class, a tech line that does not name the tech of the kit's Magic tech file (read from its ``tech`` section), a wrong style or missing ports fails.

SG13G2 has no extraction deck of its own in the flow, so its wires are extracted from the kit's tech data, as the plan's extract stage says. The drawn GDS is read back with ``klayout.db``: it must hold one rectangle on the layer, one pin square on the pin datatype at each end and the labels A and B, each on one pin, and its drawn length and width must equal the asked ones within 1e-6. R is ``RPSQ`` of the ITF times the drawn length over the drawn width, and C is C' of the field solution of the ITF stack times the drawn length. The field solution is two-dimensional, so the extraction has no end capacitance, and the regression's end capacitance within 1e-5 of the largest capacitance is taken as none.

klayout-pex 0.6.12 is the peer of the SG13G2 extraction. It runs in a Python 3.12 environment ``.kpex`` inside the clone (``make`` creates it), with its 2.5D engine in RC mode on the same drawn GDS at 200 and 800 um, one thread a run. It uses the LVS deck and the technology description that it ships for ihp-sg13g2, not a file of the kit under ``$PDK_ROOT``. Its CSV netlist must start with its header, hold capacitors to ``VSUBS`` only and resistors between the wire's nodes only, and give a resistive path between the ports A and B. The resistance between the ports is found by nodal analysis of its resistors. A result with no resistance, with merged or unconnected ports (the result of a wire drawn without pin shapes is one capacitor on the net ``A,B``), or with a line that is not read fails. klayout-pex measures between the centres of the two pin squares, so its per-unit values are the differences between the two lengths, which drop the pins and the ends.


References
----------

R' and C' are regressed on the extracted totals over the fit lengths and compared with the tech LEF nom of sky130_fd_sc_hd by layer name: ``RESISTANCE RPERSQ`` over the width, and ``CAPACITANCE CPERSQDIST`` times the width plus twice ``EDGECAPACITANCE``. R' must agree within 2 % and C' within 10 %. The fine decks give back the extracted R within 1e-6 and C within 1e-4 at every length, so these rows hold the R' and C' that the Elmore and alpha targets below use.

For SG13G2 at typ, R' is compared with the sheet resistance target of the process specification by layer name over the width and with the per-unit R' of klayout-pex, and C' with the per-unit C' of klayout-pex. ``r_ref`` is the worst of both R' comparisons within 2 %, and ``c_ref`` the C' comparison within 10 %. The fine decks take their section count from the specification's R' and the peer's C', and the closed form of the separation frequency takes the specification's R'. The ITF and the process specification give the same sheet resistances (110, 88 and 11 milliohm per square on Metal1, Metal3 and TopMetal2), so ``r_ref`` holds the tech-data reader to the specification's name of each layer and catches a unit slip or a swapped layer, not the kit's numbers themselves.

The stack itself is held to the process specification by the project's own row ``plate_spec``. The field stage solves a plate between two planes through the layered dielectrics (a one-dimensional finite-difference solution with the media of the line solver), for every pair that section 2.17 of the specification gives an area capacitance for, with the two plates read from the label line above each row (Metal1 over Activ and over the substrate, Metal1 to Metal5 in adjacent pairs, TopMetal1 over Metal5 and TopMetal2 over TopMetal1). Each value must lie between the specification's minimum and maximum, and the figure is the worst distance from the middle of the range over half its width, at most 1. The range is wide (31 to 43 aF/um2 on Metal1 over the substrate), so the row catches a lost or doubled dielectric and the Trench read on the substrate, while ``c_ref`` holds the line's C'. The Metal1 plate of the other reading of the bottom is printed beside it as ``plate_Metal1_substrate_other_af_um2``, a figure without a bound, because a row that took whichever reading passes could not fail. ``make run`` fails on a plate outside its range, and the plates are written to ``build/reports/KIT_CORNER_plates.csv``.

Before the fine decks, each wire's ``r_ref``, ``c_ref`` and (on sky130A) ``r_node`` figures are computed as the extract bench computes them and compared with the bounds of the rows of the same names in the kit's signoff configuration, read with its includes, so that each bound is stated once. A row that is missing or twice present, or that does not bound an extract figure with a ``max``, is a set-up error. A wire that misses is withdrawn from ``build/models`` at once, and it is still staged and proved, so that the wires rows judge it on value.


Field stage
-----------

The field stage solves Laplace's equation on the cross-section of the isolated line over the substrate, which is the return plane, by finite volumes on a graded grid in vacuum. L' follows from L'C0' = mu0 eps0. For SG13G2 the extraction solves the same grid with the ITF's dielectrics, whose charge gives C' (a worker solves each cross-section once and gives its C' to every length of the wire that it extracts); the field solution is solved with the permittivity of each cell taken from the slab it lies in, and where a grid cell spans two slabs its conductance is that of the slabs in series across and in parallel along. L' is compared with the microstrip inductance of Hammerstad and Jensen at the thin layer's least width (met1 0.14 um, Metal1 0.16 um) within 10 %. The same stage cuts the conductor into filaments above the plane's image and gives R'(omega) and the internal inductance. A series Foster network (R_a + j omega L_a plus up to four parallel R L pairs, the fewest that hold) is fitted to the series impedance within 0.1 % from DC to 35 GHz. TopMetal2 at 10 um, whose R' rises 3.3 times by 35 GHz, needs four pairs; three missed by 0.277 %.

Fine deck
---------

The fine deck is a uniform ladder of N symmetric pi sections built from the extracted R and C of one wire. Each section carries the Foster network scaled to the extracted resistance. N is the larger of 100 and the counts that keep each section below a tenth of 1/\|gamma\| at 35 GHz and its RC and LC delays below a tenth of the fastest simulated ramp (8 ps, on the SPEF grid from 1000 ohm), all from the reference R', C' and the field L'. At 35 GHz the gamma count is the larger of the three on every line. A wire that needs more than 4000 sections fails. ngspice measures R by ``.op``, C by ``.ac`` at the frequency where the larger of omega R C and omega sqrt(L C) of the whole wire is 0.001, and the input impedance with the far end open and shorted over the band of 1 MHz to 35 GHz: ten points per decade up to 31.6 GHz and the band's top, 0.35 over the 10 ps ramp of the proof grid. The 8 ps points come through 1000 ohm or more, which with the wire's own capacitance (4.25 fF at 50 um of met1 0.14 um) gives a 10 % to 90 % edge of 9.3 ps by itself, so they excite less of the band than 10 ps through 50 ohm. The deck must return its own R within 1e-6 and C within 1e-4. At the band's top, 35 GHz, the fine deck at a fit length also gives alpha. Where its \|gamma\| l is below 1, its alpha is compared with Re sqrt((R'(omega) + j omega L'(omega)) j omega C') of the conductor solution, with the deck's own R' and C', within 1 % (``highfreq_alpha``). A deck whose sections lack the Foster network misses this by 13.6 % on a conductor whose resistance doubles by 35 GHz.

The capacitance frequency is held by both products, because the inductance alone adds omega^2 L C / 3 to Im(Y)/omega, and a frequency set by omega R C alone lies near 140 GHz on 50 um of met5 10 um, where the deck gives back 4 % too much capacitance.

Fit
---

The per-unit values of the fine deck at the two band ends come from gamma l = atanh(sqrt(Zshort/Zopen)) and Z0 = sqrt(Zopen Zshort), regressed over the fit lengths whose \|gamma\| l is below 1. That limit keeps beta l below 1, inside the principal branch of the atanh, and alpha l below 1. They give the asymptotic values of the Type-I cell of *High Frequency Electrical Properties of Copper Interconnects Patterned by Resolution Enhanced Lithography* (section 6.5, equations 6.41 to 6.44 and 6.53 to 6.55). A pair whose two asymptotes agree within 0.1 % is left out (R2 and L2, or C2 and G2). The kept values per unit length are refined by least squares (trust-region reflective, on the logarithms of the values) against the input impedance of the fine decks at all fit lengths over the band, with the regression's end capacitance lumped at the two ends. The relative errors of the cell's R and L at both band ends and of C1 enter the same residual, each a thousand times heavier than one impedance point, so that the search holds them while it fits the band between. Without them the search trades the band ends for the middle of the band, and met5 10 um, whose resistance rises 70 % by 35 GHz over a single R2 L2 pair, ended 3.0 % low in R at the top of the band. The search is bounded to a factor of 1e4 either way of the asymptotic start, and a value that ends at that edge fails the fit, as does a trial whose impedance is not finite. A kept pair of the refined cell must still move its value across the band (R from 1 MHz to 35 GHz for R2 and L2, C for C2 and G2) by more than the 0.1 % at which a pair is left out. Otherwise the search has settled on the flat part of the residual where the pair is switched off, and the fit fails. In ``make run`` at commit 4158d1a the smallest rise of a kept pair was 0.229 % (met3 0.30 um) and the largest 230.5 % (TopMetal2 10 um). Started just past the search range with R2 about ten thousand times too large, the search ended at the edge of the range under numpy's baseline kernels and, under its AVX2 kernels, on such a plateau with R2 at 15.9 kohm against the known 2 ohm and an RMS residual of 0.020 (finding 39 of *Design review*). A bound on the RMS residual was not taken for this, because the largest residual of a correct fit (1.24 % on TopMetal2 10 um) lies too close to that plateau's 2.0 %. The model's input impedance is written with tanh(gamma l), which stays finite on long lines where cosh and sinh overflow. The fitted cell must reproduce the fine deck's R and L at both band ends and C' within 0.1 %.

The cell length is the longest of 3200 um divided by 1, 2, 3, 4, 5, 6, 8, 10, 12, 16, 20, 24, 32, 40, 48, 64, 80, 96 or 128 at which the ladder meets one fifth of the unseen bound (1 % or 0.4 ps) at every grid point of every fit length. A wire of length l has l divided by the cell length cells, rounded up.

Propagation study
-----------------

The propagation study measures gamma, alpha and beta of the fine RLC deck per unit length from 1 MHz to 100 GHz, as in section 6.4.2 of *High Frequency Electrical Properties of Copper Interconnects Patterned by Resolution Enhanced Lithography*. Its study lines are uniform ladders of 200 pi sections built from the regressed R' and C' without end terms and the Foster network of the conductor solution fitted to that R'. Each decade is one band with its own line, whose length puts \|gamma\| l at 0.5 at the top of the band by the network's own impedance. ngspice sweeps the band at 50 points per decade with the far end open and shorted, and gamma l = atanh(sqrt(Zshort/Zopen)) and Z0 = sqrt(Zopen Zshort) give alpha, beta, R', L', G' and C' at each point. A point whose \|gamma\| l is not below 1 fails the study, which keeps beta l inside the principal branch of the atanh and alpha l below 1, well inside the plan's limit of 3. The bands meet at each decade, where both lines are measured, and their gamma must agree within 0.01 % (``study_continuity``, a row of the project's own). The Foster network is fitted within 0.1 % up to 35 GHz on data reaching 100 GHz, and its worst error against the conductor solution up to 100 GHz is reported with the study.

The separation frequency is the lowest frequency at which beta/alpha reaches 1.10, found between the two sweep points that bracket it by a straight line on log axes. On a line of constant R', L' and C' it lies where omega L'/R' = (1.1^2 - 1)/(2 x 1.1) = 0.09545. The project's own row ``fsep_formula`` holds it within 2 % of 0.09545 R'/(2 pi L'), with R' from the tech LEF and L' the low-frequency inductance of the conductor solution, which is the field L' plus the conductor's internal inductance (8 % more on met1 0.14 um). A doubled L' of the field stage is caught by the inductance check, not by this row, because the deck and the closed form would move together. The frequency where omega L' equals R' is read from the study lines where it lies below 100 GHz, and otherwise from the conductor solution up to 10 THz. Both frequencies are ``[[goal]]`` figures without bounds. Every reported frequency assumes the return at the substrate under the line, which gives the largest L' of realistic return paths and so the lowest separation frequency.

Validity range of the SPEF
--------------------------

An RC model holds where the wire's inductance does not shape the response. Three conditions are derived from the study. A ramp excites frequencies up to about 0.35 over its 10 % to 90 % time (the rule of section 1.4 of the same thesis), so a ramp of 0.35/fsep or slower stays below the separation frequency and keeps the response close to RC. It does not hold the unseen bound from every source: at that ramp a strong source still excites the inductance enough to put the SPEF's slew outside the bound on some wires (*Propagation*, section 'Separation frequencies and validity ranges'). A weak source launches a first wave of 2 Z0/(Rs + Z0) of the swing, which reaches the open far end and stays under the 20 % slew threshold when Rs is at least 9 Z0, so the line charges in many small steps as an RC line does. Those steps come one round trip apart, so the source condition also needs a line that is lumped at the ramp's knee frequency: shorter than a twentieth of the wavelength at 0.35 over the ramp, the safe limit of section 1.4 of the same thesis, which is a ramp of at least 7 l sqrt(L'C'), seven times the line's time of flight. Z0 is sqrt(L'/C') and the time of flight sqrt(L'C') of the study at 100 GHz. A point is inside the validity range when its ramp is at least 0.35/fsep, or when its source is at least 9 Z0 and its ramp at least 7 times the time of flight at its length. The second condition was added after a run at commit 3e264e6 of the SG13G2 wires: with the source condition alone, TopMetal2 10 um at 5000 um driven at 600 ohm (9.2 Z0) and 15 ps lay inside the range, and its SPEF was 5.04 % early in delay; its time of flight there is 30.7 ps, so the lumped limit needs 215 ps. The range is written into ``model.json``, with its statement under ``text``, and, with the least ramp of the source condition at the file's length, into each SPEF header, and reported in ``build/reports/KIT_CORNER_propagation.csv``. Every simulated SPEF point of the unseen grid is compared with it in ``KIT_CORNER_validity.csv``: the worst error over the unseen bound among the points inside must be at most 1 (``spef_validity``, a row of the project's own), and the points outside are counted and the worst miss of each wire is printed. No grid point lies at a wire's least ramp or has a source below 50 ohm, so ``spef_validity`` does not judge the ramp condition at its edge. The range is a statement of where the propagation study puts the response close to RC, not the claim: the SPEF claim of 400 ohm and 15 ps reaches below the range of every built wire, and is held there by simulation.

Written models
--------------

The subcircuit holds every kept element. The SPEF holds the RC part: the series branch's DC resistance and C1, with half of each cell's shunt and half of the end capacitance at each end, between ``u_drv:X`` and ``u_load:A``. Both are written for all eight lengths into ``build/staging/models``, with ``model.json`` holding the cell, the end capacitance, the regressed R' and C', the cell length and the claims.

Claims
------

What each model promises is declared in ``zirc/claims.py`` before anything is measured, per kit, corner, layer and width: for each format the longest length, the least source resistance and ramp (10 % to 90 %), as pairs of which a point must reach one, and the slowest ramp. By default the subcircuit is claimed for 50 ohm and 10 ps and more, and for 1000 ohm and 8 ps and more, and the SPEF for 400 ohm and 15 ps and more, and for 1000 ohm and 8 ps and more; both for ramps up to 2 ns, loads of 1 to 50 fF and lengths up to 5000 um. The slowest ramp, 2 ns from 10 % to 90 %, is a slew of 1.5 ns from 20 % to 80 %, the ``max_transition`` of the sky130_fd_sc_hd Liberty. Every edge of a claim (its least sources and ramps and its slowest ramp at each least source) must be a simulated point. The claim is written into the header comment of each SPEF and subcircuit (a length beyond the claim says so), into ``model.json`` and into ``build/reports/KIT_CORNER_claims.csv``. A claim narrower than the default must carry its measured reason, and the points it leaves out are reported with their worst error in ``KIT_CORNER_left_out.csv``, which ``signoff/pending`` must name.

Each kind of published output has its own tree and its own publisher in ``zirc/publish.py``: wire models under ``build/models/KIT/CORNER/LAYER_wWIDTH``, and the Liberty of a kit and corner under ``build/liberty/KIT/CORNER``. Both share the staging folder, the atomic replacement and the reconciliation, and each reconciles only its own tree with its own built set, so the wire publisher never removes a Liberty folder. The gate is each publisher's own. The wires' gate is the reference rows and the proofs. Publishing takes the staged files of a wire that met its reference rows and whose claimed forms passed their proofs, with ``model.json`` only beside at least one form. The files are copied into a hidden folder beside the published one and checked against their recorded hashes. The old folder is then renamed aside and the new one into place with SIGINT and SIGTERM held off, and the old one is removed. A plain rename onto a folder that holds files fails, so the swap needs two renames, and a run repairs a leftover at start-up: an old copy comes back when no published folder stands in its place, and any other leftover is removed. A wire that missed a reference row or has no passing form is withdrawn the same way, and after the verdicts every folder of a wire that is not in the built set is withdrawn too, so ``build/models`` holds only built wires whose references and proofs passed.

The report tables under ``build/reports`` are merged by wire. A run replaces the rows of the wires it ran, keeps the rows of every other built wire as they were written, drops the rows of a wire that is no longer built, and adds a ``run`` column with its run label (the date and ``git describe``) to every row. The tables are read and checked before any is replaced, each is written to a side file and renamed into place with the signals held, and the run prints which wires the tables hold and from which run. ``KIT_CORNER_summary.csv`` is computed from the merged unseen rows. The separation-frequency plot shows the wires of the last run only.

Proofs
------

The written subcircuit and the SPEF expanded back into a subcircuit are simulated in ngspice at every unseen length. The targets use the R', C' and end capacitance regressed on the fine decks.

.. list-table::
   :header-rows: 1

   * - Proof
     - Run
     - Bound
   * - Elmore delay
     - ``.ac`` with a unit source at the near end and the far end open, at the frequency where the larger of omega R C and omega sqrt(L C) of the whole ladder is 0.001; the delay is Im(1/H)/omega with H = v(far)/v(near), the first moment of the transfer function, and omega times it must lie at or below 0.01
     - R'C'l^2/2 plus R'l times half the end capacitance, within 1 %
   * - alpha and beta
     - ``.ac`` open and short where omega L'/R' is 0.001 or less and \|gamma\| l at most 0.5, on the written cells with a capacitor of minus half the end capacitance at each port, which cancels the end capacitors exactly
     - sqrt(omega R'C'/2), within 1 %
   * - unseen grid
     - the proof grid of 3 sources (50, 500, 2000 ohm) by 3 ramps (10 ps, 100 ps, 2 ns) by 3 loads (1, 10, 50 fF), and the SPEF grid of 8 sources (400 to 1000 ohm in steps of 100, and 3000 ohm) by the ramps 15 ps, 100 ps and 2 ns (and 8 ps from 1000 ohm) by the same loads; 99 points in one deck per form and length, and the same points on the fine deck. The deck holds one testbench, and its control block sets each point's source, ramp and load with ``alterparam`` and runs one transient for that point to its own settle time (10 ps, the ramp, and eight of its time constants) with steps of at most a 300th of that time, so that a fast point is not stepped at the pace of the slowest
     - the fine deck's delay (50 % of source to 50 % of far end) and slew (20 % to 80 %) within 5 % where the fine deck gives 40 ps or more, else within 2 ps

Each row and the publishing verdict judge every point that the form's claim covers, at every claimed length; the points outside a claim are reported with their errors and not judged. A claimed format is published into ``build/models`` only where it meets every bound at every claimed point, with the files of the lengths its claim reaches. Each fine deck, subcircuit and expanded SPEF at an unseen length also runs the fastest point of each source class (50 ohm and 10 ps, 400 ohm and 15 ps, 1000 ohm and 8 ps, each at 1 fF) again at ten times the steps, and its grid values must hold a tenth of the unseen bound against that run (``grid_step_pct`` 0.5 % and ``grid_step_ps`` 0.2 ps, the project's own rows). The same points run once more on the fine deck built with twice its sections, at the grid's steps, and the grid values must hold a tenth of the unseen bound against that run too (``grid_sections_pct`` 0.5 % and ``grid_sections_ps`` 0.2 ps, also the project's own). This section check holds the floor of 100 sections, as the step check holds the time step. Its three points are not always where the sections move a point most. Eight fine decks of ``make run`` at commit 96cf0a7 (met3 2.0 um, met5 3.20 and 10 um and the three TopMetal2 wires at 5000 um, met5 10 um and TopMetal2 4.0 um at 1600 um), rerun at all 99 points with 200 sections, moved by at most 0.169 ps (met5 10 um at 5000 um, slew at 50 ohm, 10 ps and 10 fF, 0.85 of the check's bound) and 0.187 % (TopMetal2 4.0 um at 5000 um, slew at 700 ohm, 15 ps and 1 fF), where the check's own points on the met5 deck moved by at most 0.022 ps and 0.013 %. The same check at all three loads would have seen it, but it took 30 to 43 % of the grid's time on TopMetal2 10 um (14.3 and 20.4 s against 41.0 and 48.0 s at 1600 and 5000 um), and it was not kept, so that CI keeps room under its 25 minutes for the wires. The main command exits with code 1 and names every claimed model that missed and every fine deck whose alpha at 35 GHz missed and every deck whose step or section check missed; the wires bench prints its figures and leaves the verdict to the rows.

Readers
-------

OpenSTA reads every SPEF written, one at a time, with the tt Liberty of sky130_fd_sc_hd, behind sky130_fd_sc_hd__buf_8 driving input A of sky130_fd_sc_hd__nand3_2 (B and C tied high). After the delays are found with ``dmp_ceff_elmore``, the Tcl script queries OpenSTA's objects for the net's wire capacitance, its driver and load pins, the reduced pi model at the driver and the Elmore delay to the load, and prints each as a ``zirc`` name and value line. A missing, doubled or unparsed line fails the read. Any Error or Warning line, an unannotated driver or load pin, or a wire capacitance more than 0.1 % from the SPEF's total counts as a message.
