Usage
=====

zirc runs from the root of a clone through two make targets. ``make run`` characterises the default set of both kits, and ``make test`` runs the tests and the sign-off. Both create ``.venv`` inside the clone with the packages of ``pyproject.toml``, and ``.kpex`` inside the clone, a Python 3.12 environment with klayout-pex 0.6.12. The Makefile finds Python 3.12 under ``$PYENV_ROOT/versions`` or takes ``KPEX_PYTHON``, and sets ``ZIRC_KPEX`` to the klayout-pex command, which is otherwise looked for as ``kpex`` on PATH.

.. list-table::
   :header-rows: 1

   * - Target
     - Runs
   * - ``make run``
     - ``python -m zirc run --kit sky130A``, then ``python -m zirc run --kit ihp-sg13g2``, then ``python -m zirc cells --kit sky130A``
   * - ``make test``
     - pytest, then ``tests/test_fit.py`` again under numpy's baseline kernels, then ``signoff run signoff/zirc_sky130.toml`` and ``signoff run signoff/zirc_sg13g2.toml``, then ``python -m zirc cells --kit sky130A`` and ``signoff run signoff/zirc_sky130_cells.toml``
   * - ``make tools``
     - the installation of ``pdftotext`` alone

Tools
-----

zirc needs these tools on PATH: Magic, ngspice, OpenSTA (``sta``), Yosys, ``pdftotext`` of Debian's poppler-utils, ``patch`` and ``signoff``, and klayout-pex as above. The kit root is ``$PDK_ROOT``, or ``/opt/pdk`` when it is unset or empty, and must hold sky130A and ihp-sg13g2. When ``pdftotext`` is not on PATH, ``make run`` and ``make test`` first install poppler-utils with ``apt-get install``, which needs root, and try once more after ``apt-get update`` when that fails. If it is still missing, they stop before any job runs with one line on standard error that names poppler-utils. The make variable ``APT_GET`` replaces the apt-get command.

``signoff`` is the project's sign-off. Its last line gives the verdict, and only SIGNOFF PASS is signed off. *Sign-off* describes the configurations.

The run command
---------------

``python -m zirc run`` runs the wire stages on the built layers and widths of one kit and corner. Figures go to standard output and progress to standard error. Jobs whose stamps match are not run again (*Method*, section *Runs*).

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--kit``
     - sky130A (default) or ihp-sg13g2
   * - ``--corner``
     - the corner, named as in the kit's Liberty files (default: the kit's first, tt or typ)
   * - ``--stage``
     - ``prove`` (default): the whole flow, with fine decks, fit, writers, proofs and publishing; ``extract``: draw, extract and compare with the references only
   * - ``--jobs``
     - worker processes, each running one job and one ngspice at a time (default: the usable cores)
   * - ``--layer``
     - run only the built widths of this layer
   * - ``--width``
     - run only the built layers of this width in um

The run prints a line at every tenth of a stage's jobs, with the count of jobs done and rerun and the time since the stage started, and a failed job names its run folder. A run that finds another run holding the build folder's lock says so in one line and waits for it. A run limited by ``--layer`` or ``--width`` reports the checks of the wires it ran and names each check whose point lies outside them (the inductance check is made on the first wire of the built set, met1 at 0.14 um and Metal1 at 0.16 um) without failing for it, while a run of the whole set fails when a check point is missing.

A set-up fault is found before the first job and ends the run with one line and exit code 2. These are an unknown kit, corner, layer or width, a missing tool or kit file, a kit root that does not hold the kit, a ``ZIRC_KPEX`` that is not an executable file, a kit file that does not parse (the layer table is read at set-up, and an ITF error names the file and the line), a process specification that ``pdftotext`` cannot read, a build folder that cannot be written (each folder that the run writes is probed with a file), and a signoff configuration without a reference row. A missed bound or a failed job ends the run with exit code 1. Ctrl-C (SIGINT) or SIGTERM cancels the queued jobs, ends the running tools, prints one line and exits with code 130 or 143, also when it comes while the run is failing or finishing, and the next run resumes from the finished jobs. A killed run leaves no worker behind.

The cells command
-----------------

``python -m zirc cells`` characterises the cells that the kit's cells configuration lists, on the netlist that it names, into the project's Liberty file of one corner (*Cells*). It takes ``--kit`` (sky130A, the only kit whose cells are built), ``--corner`` and ``--jobs`` as above, prints ``between_points_err_ratio`` and ``disable_arc_err_ratio`` on standard output, a line per table with its index size on standard error, and publishes the library under ``build/liberty/KIT/CORNER/`` only when every run succeeded, every table holds between its points and every disable arc meets its second run. Its exit codes are those of ``python -m zirc run``.

Outputs
-------

.. list-table::
   :header-rows: 1

   * - Path
     - Contents
   * - ``build/runs/KIT/CORNER/LAYER_wWIDTH/``
     - one folder per job, with its decks, logs, ``result.json`` and stamp
   * - ``build/staging/models/KIT/CORNER/LAYER_wWIDTH/``
     - every written subcircuit and SPEF at the eight lengths, with ``model.json``
   * - ``build/models/KIT/CORNER/LAYER_wWIDTH/``
     - the published models: the claimed forms that passed their proofs, at the lengths their claims reach
   * - ``build/runs/KIT/CORNER/cells/NETLIST/CELL/``
     - one folder per cell job (netlist, tables per arc, edge and round of added points, pins and leakage, disable checks)
   * - ``build/liberty/KIT/CORNER/``
     - the published Liberty of the kit's cells
   * - ``build/reports/``
     - CSV tables and PNG histograms of the errors, and the plots of alpha and beta against frequency and of the separation frequency against width; ``cells_KIT_CORNER.csv`` and ``cells_disable_KIT_CORNER.csv`` of the cells

The CSV tables are merged by wire. A run of part of the set replaces only the rows of the wires it ran, every row names its run in a ``run`` column, rows of a wire that is no longer built leave, and the run prints which wires the tables hold.

Continuous integration
----------------------

``.ci/run`` is the CI entry point. It downloads the Debian package ``patch`` with ``apt-get download``, unpacks it into ``.ci/apt`` inside the clone and puts its ``usr/bin`` first on PATH, so that ``signoff`` applies the planted faults with that copy. It then runs ``make tools`` and ``make test``, prints ``signoff/pending`` and fails when an accuracy row stands in it, when a claimed model missed, or when a part left out of a claim, a wire's form or a cell's arc (``build/reports/cells_left_*.csv``), has no row there. numpy picks its SIMD kernels by the processor, so ``make test`` runs ``tests/test_fit.py``, whose least squares searches once showed an outcome that rested on those kernels, again with ``NPY_DISABLE_CPU_FEATURES`` naming every dispatched kernel group of x86-64, and fails when numpy still dispatches one.
