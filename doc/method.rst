Method
======

zirc characterises one straight wire of a given kit, layer, width and corner at eight lengths. Four of them (50, 200, 800 and 3200 um) are the fit lengths, and four (100, 400, 1600 and 5000 um) are read only by the proofs. The stages below run in this order, each job in its own folder under ``build/runs``.

Runs
----

A job's stamp hashes the job, its inputs, every file of the zirc package, the kit files read, the versions of Magic, ngspice and OpenSTA, and the versions of Python, numpy, scipy and klayout. Beside the stamp each job records the hash of every file it wrote, its ``result.json`` included. A job is run again when its stamp differs, when a recorded file is missing or has another hash, or when its result does not parse. The staged models are checked against their record once more after the proofs, and a published copy must have the recorded hash.

The jobs of a stage run in a pool of worker processes, one job and one ngspice run at a time each. The workers are spawned, so they hold no handle on the build folder's lock, and they and every tool they start are killed by the kernel when the process that started them dies. Every zirc process runs numpy's BLAS on one thread, so the results do not depend on the core count. The run prints one line per stage with the count of jobs done and rerun, and a failed job names its run folder. An unknown kit, corner, layer or width and a missing tool or kit file end the run with one line and exit code 2.

Layer table
-----------

The layer table is read from the kit's Magic tech file at run time. The GDS layer, drawing, pin and label datatypes come from the ``gdsii`` output style, and the height, thickness, resistance per square and the area and perimeter capacitance to substrate come from the ``ngspice`` extract style of the corner's variant (``ngspice()`` at tt).

Drawing and extraction
----------------------

Each wire is drawn with ``klayout.db`` as one rectangle in whole database units, with a pin square on the pin datatype and a label at each end. Magic reads the GDS with the kit's magicrc and extracts it with the corner's style. The ``.ext`` file gives the node's total capacitance and its area and perimeter in its resistance class. The lumped resistance is computed from that area and perimeter and the class's resistance per square, because Magic's own node value is rounded to whole ohms. The difference from Magic's node value is the ``r_node`` row. A ``.ext`` with any line other than those of a lone wire, a node in more than one class, a wrong style or missing ports fails.

References
----------

R' and C' are regressed on the extracted totals over the fit lengths and compared with the tech LEF nom of sky130_fd_sc_hd by layer name: ``RESISTANCE RPERSQ`` over the width, and ``CAPACITANCE CPERSQDIST`` times the width plus twice ``EDGECAPACITANCE``. R' must agree within 2 %, C' within 10 % and the product R'C' within 1 %.

Field stage
-----------

The field stage solves Laplace's equation on the cross-section of the isolated line over the substrate, which is the return plane, by finite volumes on a graded grid in vacuum. L' follows from L'C0' = mu0 eps0. It is compared with the microstrip inductance of Hammerstad and Jensen at met1 0.14 um within 10 %. The same stage cuts the conductor into filaments above the plane's image and gives R'(omega) and the internal inductance. A series Foster network (R_a + j omega L_a plus parallel R L pairs) is fitted to the series impedance within 0.1 % from DC to 35 GHz.

Fine deck
---------

The fine deck is a uniform ladder of N symmetric pi sections built from the extracted R and C of one wire. Each section carries the Foster network scaled to the extracted resistance. N is the larger of 200 and the counts that keep each section below a tenth of 1/\|gamma\| at 35 GHz and its RC and LC delays below a tenth of the 10 ps ramp, all from the reference R', C' and the field L'. A wire that needs more than 4000 sections fails. ngspice measures R by ``.op``, C by ``.ac`` where omega R C is 0.001, and the input impedance with the far end open and shorted over the band of 1 MHz to 31.6 GHz at ten points per decade. The deck must return its own R within 1e-6 and C within 1e-4.

Fit
---

The per-unit values of the fine deck at the two band ends come from gamma l = atanh(sqrt(Zshort/Zopen)) and Z0 = sqrt(Zopen Zshort), regressed over the fit lengths whose \|gamma\| l is below 1. That limit keeps beta l below 1, inside the principal branch of the atanh, and alpha l below 1. They give the asymptotic values of the Type-I cell of *High Frequency Electrical Properties of Copper Interconnects Patterned by Resolution Enhanced Lithography* (section 6.5, equations 6.41 to 6.44 and 6.53 to 6.55). A pair whose two asymptotes agree within 0.1 % is left out (R2 and L2, or C2 and G2). The kept values per unit length are refined by least squares against the input impedance of the fine decks at all fit lengths over the band, with the regression's end capacitance lumped at the two ends. The fitted cell must reproduce the fine deck's R and L at both band ends and C' within 0.1 %.

The cell length is the longest of 3200 um divided by 1, 2, 3, 4, 5, 6, 8, 10, 12, 16, 20, 24, 32, 40, 48, 64, 80, 96 or 128 at which the ladder meets one fifth of the unseen bound (1 % or 0.4 ps) at every grid point of every fit length. A wire of length l has l divided by the cell length cells, rounded up.

Written models
--------------

The subcircuit holds every kept element. The SPEF holds the RC part: the series branch's DC resistance and C1, with half of each cell's shunt and half of the end capacitance at each end, between ``u_drv:X`` and ``u_load:A``. Both are written for all eight lengths into ``build/staging``. Each SPEF also carries a validity range in ``model.json``: ramps of at least 0.35 over the separation frequency 0.09545 R'/(2 pi L') of the cell's low-frequency R' and L', and sources of at least the lossless characteristic impedance sqrt(L'/C').

Proofs
------

The written subcircuit and the SPEF expanded back into a subcircuit are simulated in ngspice at every unseen length.

.. list-table::
   :header-rows: 1

   * - Proof
     - Run
     - Bound
   * - Elmore delay
     - step into the near end, ``INTEG`` of v(near) - v(far)
     - R'C'l^2/2 plus R'l times half the end capacitance, with the tech LEF R' and C', within 1 %
   * - alpha and beta
     - ``.ac`` open and short where omega L'/R' is 0.001 or less and \|gamma\| l at most 0.5
     - sqrt(omega R'C'/2) with the tech LEF R' and C', within 1 %
   * - unseen grid
     - 3 sources (50, 500, 2000 ohm) by 2 ramps (10, 100 ps from 10 % to 90 %) by 3 loads (1, 10, 50 fF), one deck per form and length
     - the fine deck's delay (50 % of source to 50 % of far end) and slew (20 % to 80 %) within 5 % where the fine deck gives 40 ps or more, else within 2 ps

The subcircuit is held at every point and the SPEF inside its validity range. A format is published into ``build/models`` only where it meets every bound at every point, including the SPEF points outside its validity range. A withheld format stands in ``signoff/pending`` by name with its worst error, and ``.ci/run`` fails when one is missing there.

Readers
-------

OpenSTA reads every SPEF written, one at a time, with the tt Liberty of sky130_fd_sc_hd, behind sky130_fd_sc_hd__buf_8 driving input A of sky130_fd_sc_hd__nand3_2 (B and C tied high). After the delays are found with ``dmp_ceff_elmore``, the Tcl script queries OpenSTA's objects for the net's wire capacitance, its driver and load pins, the reduced pi model at the driver and the Elmore delay to the load, and prints each as a ``zirc`` name and value line. A missing, doubled or unparsed line fails the read. Any Error or Warning line, an unannotated driver or load pin, or a wire capacitance more than 0.1 % from the SPEF's total counts as a message.
