Results
=======

The figures on this page come from ``make run`` of 2026-12-21 at commit a93fe4d, from an empty build folder in a fresh clone on six cores (``taskset -c 2-7``), with an empty home folder and ``PDK_ROOT`` unset, while a CI run used cores 0 and 1 of the same machine for its first minutes. ``make run`` ran ``python -m zirc run --kit sky130A`` and then ``python -m zirc run --kit ihp-sg13g2``. sky130A ran at corner tt on the default set of nine wires (met1 at 0.14, 0.28 and 1.0 um, met3 at 0.30, 0.60 and 2.0 um, met5 at 1.60, 3.20 and 10.0 um). ihp-sg13g2 ran at corner typ on its default set of eight wires (Metal1 at 0.16, 0.32 and 1.0 um, Metal3 at 0.20 and 0.40 um, TopMetal2 at 2.0, 4.0 and 10.0 um). The tables were copied from ``build/reports`` of that run and from the field, fit, fine-deck and klayout-pex results in its ``build/runs``, and the counts were taken from the same files. The stage times and the printed figures come from the run's console log, and the sentences on published and staged files from its ``published:`` lines and from the file lists and headers in ``build/models`` and ``build/staging``. ``make run`` does not run OpenSTA on the SPEFs or the sign-off, so this page has no figures of those. A figure from another run names that run. The sample models in ``models/sky130A/tt`` (met1 0.14, met3 0.30 and met5 10 um) and ``models/ihp-sg13g2/typ`` (Metal1 0.16, Metal3 0.20 and TopMetal2 10 um), each at 400 um as a subcircuit and a SPEF with its ``model.json``, were copied from ``build/models`` of this run. Since then the validity line of each SPEF and the ``text`` entry under ``validity`` in each ``model.json`` were written again from the same ``model.json`` by the present ``zirc.writers`` and ``zirc.propagation.validity_text``, with nothing rerun, when the ramp condition was narrowed; every other line is as the run wrote it. The separation frequencies and validity ranges of this run are on the page *Propagation*.

Against ``make run`` of 2026-12-20 at commit 96cf0a7, which this page gave before, the only change of the flow that moves figures is the SG13G2 stack's bottom (section *The stack's bottom* below). Every sky130A figure of this page has the value that the page gave for the run at 96cf0a7, and the sky130A sample models differ from that run's only in the run named in their headers.

sky130A, corner tt
------------------

Per-unit values
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Wire
     - R' (ohm/um)
     - R' error against the tech LEF
     - C' (aF/um)
     - C' error against the tech LEF
     - End capacitance (aF)
     - Field L' (pH/um)
     - L' error against Hammerstad and Jensen
     - L' of the fine deck at DC (pH/um)
   * - met1 0.14 um
     - 0.8929
     - +0.00 %
     - 84.75
     - +0.0074 %
     - 11.3
     - 0.6125
     - -2.23 %
     - 0.6641
   * - met1 0.28 um
     - 0.4464
     - +0.00 %
     - 88.36
     - +0.0075 %
     - 22.7
     - 0.5591
     - -0.64 %
     - 0.6149
   * - met1 1.00 um
     - 0.125
     - +0.00 %
     - 106.92
     - +0.0071 %
     - 81.1
     - 0.4149
     - -0.08 %
     - 0.4657
   * - met3 0.30 um
     - 0.1567
     - -0.00 %
     - 85.69
     - +0.0014 %
     - 24.6
     - 0.5920
     - -2.52 %
     - 0.6431
   * - met3 0.60 um
     - 0.07833
     - -0.00 %
     - 89.40
     - +0.0004 %
     - 49.2
     - 0.5410
     - -0.76 %
     - 0.5967
   * - met3 2.00 um
     - 0.0235
     - +0.00 %
     - 106.72
     - -0.0036 %
     - 164.0
     - 0.4101
     - -0.10 %
     - 0.4626
   * - met5 1.60 um
     - 0.01813
     - +1.75 %
     - 87.81
     - -0.0033 %
     - 124.3
     - 0.5299
     - -0.22 %
     - 0.5856
   * - met5 3.20 um
     - 0.009062
     - +1.75 %
     - 97.92
     - -0.0042 %
     - 248.7
     - 0.4460
     - -0.09 %
     - 0.4976
   * - met5 10.00 um
     - 0.0029
     - +1.75 %
     - 140.90
     - -0.0059 %
     - 777.0
     - 0.2852
     - +0.08 %
     - 0.3220

The fine deck's inductance at DC is the field L' plus the internal inductance of the conductor. Magic and the tech LEF use the same resistance per square on met1 and met3, so R' agrees to rounding there, while on met5 Magic's tt style reads 29 milliohm per square against the tech LEF's 28.5, 1.75 % within the 2 % of ``r_ref``. The inductance row judges met1 0.14 um only. The other wires' differences from the closed form are given for reference.

Fitted cells
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Wire
     - Kept elements
     - Cell length (um)
     - RMS residual of the fit
   * - met1 0.14 um
     - R1, L1, C1
     - 160
     - 9.7e-5
   * - met1 0.28 um
     - R1, L1, C1
     - 320
     - 8.6e-5
   * - met1 1.00 um
     - R1, L1, R2, L2, C1
     - 640
     - 6.5e-5
   * - met3 0.30 um
     - R1, L1, R2, L2, C1
     - 640
     - 3.6e-5
   * - met3 0.60 um
     - R1, L1, R2, L2, C1
     - 400
     - 4.3e-5
   * - met3 2.00 um
     - R1, L1, R2, L2, C1
     - 320
     - 1.19e-4
   * - met5 1.60 um
     - R1, L1, R2, L2, C1
     - 200
     - 1.37e-4
   * - met5 3.20 um
     - R1, L1, R2, L2, C1
     - 320
     - 5.54e-4
   * - met5 10.00 um
     - R1, L1, R2, L2, C1
     - 320
     - 5.16e-3

Every fitted cell reproduces the fine deck's R and L at both band ends and C' within 1.24e-4 % (met5 10 um, C1), because the fit holds those values in its residual. met1 at 0.14 and 0.28 um leave out R2 and L2, because their resistance rises by less than 0.1 % up to 35 GHz. met5 10 um, whose resistance rises 70 % by 35 GHz, fits the band between its ends with an RMS residual of 0.52 %, the largest of the set. Every fine deck of this run has 100 sections, except three whose own rules ask for more: met1 0.14 um at 3200 um with 132 and at 5000 um with 206, and met1 0.28 um at 5000 um with 150.

Checks of the fine decks and the written ladders
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
     - Bound
   * - alpha of the fine deck at 35 GHz against the line equations of the conductor solution
     - 0.026 %
     - met5 10 um, 200 um. The decks of 50 and 200 um are short enough on every wire
     - 1 %
   * - Elmore delay against R'C'l^2/2 with the end term
     - 0.016 %
     - met5 10 um subcircuit, 100 um
     - 1 %
   * - low-frequency alpha and beta of the cells without end capacitors against sqrt(omega R'C'/2)
     - -0.056 %
     - met5 10 um subcircuit, 100 um, alpha
     - 1 %
   * - grid values of the fine decks against ten times the steps, fastest point of each source class
     - 0.023 % and 0.021 ps
     - met5 1.60 um at 400 um (slew at 1000 ohm, 8 ps and 1 fF) and met5 1.60 um at 100 um (slew at the same point)
     - 0.5 % and 0.2 ps
   * - grid values of the subcircuits and expanded SPEFs against ten times the steps, the same points
     - 0.038 % and 0.0092 ps
     - met3 0.60 um SPEF at 5000 um (delay at 50 ohm, 10 ps and 1 fF) and met5 3.20 um subcircuit at 400 um (delay at 1000 ohm, 8 ps and 1 fF)
     - 0.5 % and 0.2 ps
   * - grid values of the fine decks against the same deck built with twice its sections, fastest point of each source class
     - 0.107 % and 0.035 ps
     - met5 10 um at 400 um (delay at 1000 ohm, 8 ps and 1 fF) and met5 1.60 um at 5000 um (slew at 50 ohm, 10 ps and 1 fF)
     - 0.5 % and 0.2 ps

The step check has 648 rows, 72 for each wire, and the section check 216 rows, 24 for each wire. The Elmore row judges 72 cases and the low-frequency row 144, both forms of every wire at the four unseen lengths.

Claims
~~~~~~

All nine wires carry the default claims of ``zirc/claims.py``. The subcircuit is claimed for sources of 50 ohm and more with ramps of 10 ps to 2 ns, and for 1000 ohm and more with 8 ps to 2 ns. The SPEF is claimed for 400 ohm and more with 15 ps to 2 ns, and for 1000 ohm and more with 8 ps to 2 ns. Both claims cover loads of 1 to 50 fF and lengths up to 5000 um. No claim is narrowed, and the left-out report is empty. Both forms of every wire hold their claims and are published up to 5000 um, and the console log has a ``published:`` line for each of the 18 forms and no line for a form that was not published.

Unseen lengths
~~~~~~~~~~~~~~

The worst errors at 100, 400, 1600 and 5000 um against the fine RLC deck, over the claimed points. Each length is simulated at 99 points: the proof grid of 27 and the SPEF grid of 78, which share 6. All 99 are claimed for the subcircuit and 87 for the SPEF. The SPEF columns give in parentheses the worst over all 99 points.

.. list-table::
   :header-rows: 1

   * - Wire and form
     - Delay (%)
     - Delay (ps)
     - Slew (%)
     - Slew (ps)
   * - met1 0.14 um subcircuit
     - 0.06
     - 0.04
     - 0.21
     - 0.25
   * - met1 0.14 um SPEF
     - 0.22 (0.26)
     - 0.05 (0.27)
     - 0.97 (1.21)
     - 0.46 (1.25)
   * - met1 0.28 um subcircuit
     - 0.17
     - 0.04
     - 0.64
     - 0.26
   * - met1 0.28 um SPEF
     - 0.22 (0.88)
     - 0.09 (0.40)
     - 0.95 (3.99)
     - 0.43 (1.76)
   * - met1 1.00 um subcircuit
     - 0.18
     - 0.20
     - 0.91
     - 0.26
   * - met1 1.00 um SPEF
     - 0.26 (0.26)
     - 0.10 (0.75)
     - 0.86 (13.61)
     - 0.24 (5.34)
   * - met3 0.30 um subcircuit
     - 0.20
     - 0.58
     - 1.10
     - 0.31
   * - met3 0.30 um SPEF
     - 0.49 (0.49)
     - 0.16 (1.01)
     - 1.36 (15.73)
     - 0.41 (6.28)
   * - met3 0.60 um subcircuit
     - 0.15
     - 0.28
     - 0.52
     - 0.94
   * - met3 0.60 um SPEF
     - 0.60 (2.43)
     - 0.16 (2.03)
     - 1.41 (8.65)
     - 0.39 (8.48)
   * - met3 2.00 um subcircuit
     - 1.21
     - 0.14
     - 0.81
     - 0.22
   * - met3 2.00 um SPEF
     - 0.56 (6.28)
     - 0.12 (3.33)
     - 1.43 (48.26)
     - 0.41 (10.53)
   * - met5 1.60 um subcircuit
     - 0.44
     - 0.27
     - 0.40
     - 0.28
   * - met5 1.60 um SPEF
     - 2.73 (14.29)
     - 0.21 (6.98)
     - 2.32 (15.88)
     - 0.48 (34.45)
   * - met5 3.20 um subcircuit
     - 1.87
     - 0.37
     - 0.79
     - 0.80
   * - met5 3.20 um SPEF
     - 1.33 (9.16)
     - 0.19 (9.81)
     - 2.76 (14.64)
     - 0.46 (37.88)
   * - met5 10.00 um subcircuit
     - 1.41
     - 0.29
     - 0.79
     - 1.57
   * - met5 10.00 um SPEF
     - 1.61 (7.43)
     - 0.10 (5.70)
     - 2.58 (12.88)
     - 0.37 (44.38)

The bound is 5 % for points whose fine-deck value is 40 ps or more and 2 ps for the rest. The worst claimed errors of the set are 2.73 % in delay (met5 1.60 um SPEF, 1600 um, 400 ohm, 15 ps, 50 fF), 0.58 ps in delay (met3 0.30 um subcircuit, 1600 um, 50 ohm, 10 ps, 1 fF), 2.76 % in slew (met5 3.20 um SPEF, 5000 um, 500 ohm, 15 ps, 1 fF) and 1.57 ps in slew (met5 10 um subcircuit, 5000 um, 50 ohm, 10 ps, 50 fF). Outside their claims the SPEFs miss the bound in 90 values (a delay or a slew) at 56 points, all at 50 ohm, and all outside the validity ranges of *Propagation*. The subcircuits have no point outside their claims. The misses are reported and not judged, because a driver that strong uses the subcircuit.

At the 2 ns ramp, the slowest that the claims reach, the worst claimed errors were 0.031 % in delay (met1 0.28 um SPEF, 5000 um, 400 ohm, 50 fF), 0.078 % in slew (met5 3.20 um SPEF, 5000 um, 1000 ohm, 50 fF) and 0.007 ps at points under 40 ps (met5 10 um SPEF, 400 um, 400 ohm, 1 fF, delay).

ihp-sg13g2, corner typ
----------------------

Per-unit values
~~~~~~~~~~~~~~~

R' of the tech-data extraction is the sheet resistance target of the process specification for the layer over the width: ``RSMET1`` of 110, ``RSMET3`` of 88 and ``RSTM2`` of 11 milliohm per square, as the run read them from the specification's text. C' is the 2D field solution of the wire's cross-section in the ITF stack. klayout-pex 0.6.12 ran its 2.5D engine on the same drawn wires at 200 and 800 um, and its R' and C' are the differences of its totals over the 600 um between them. The reference report has one row per wire and reference. The process specification gives R' only, and klayout-pex gives R' and C'.

.. list-table::
   :header-rows: 1

   * - Wire
     - R' (ohm/um)
     - R' error against the process specification
     - R' error against klayout-pex
     - C' of the field solution (aF/um)
     - C' error against klayout-pex
     - C' of klayout-pex (aF/um)
     - Field L' (pH/um)
     - L' error against Hammerstad and Jensen
     - L' of the fine deck at DC (pH/um)
   * - Metal1 0.16 um
     - 0.6875
     - +0.00 %
     - +0.00 %
     - 83.68
     - -1.28 %
     - 84.77
     - 0.5446
     - -2.19 %
     - 0.5968
   * - Metal1 0.32 um
     - 0.3438
     - +0.00 %
     - -0.00 %
     - 92.67
     - +2.54 %
     - 90.38
     - 0.4917
     - -0.64 %
     - 0.5483
   * - Metal1 1.00 um
     - 0.11
     - +0.00 %
     - -0.00 %
     - 124.04
     - +8.63 %
     - 114.19
     - 0.3672
     - -0.06 %
     - 0.4201
   * - Metal3 0.20 um
     - 0.44
     - -0.00 %
     - -0.00 %
     - 64.96
     - -0.22 %
     - 65.10
     - 0.6970
     - -2.09 %
     - 0.7486
   * - Metal3 0.40 um
     - 0.22
     - -0.00 %
     - +0.00 %
     - 70.44
     - +4.35 %
     - 67.50
     - 0.6424
     - -0.55 %
     - 0.6978
   * - TopMetal2 2.00 um
     - 0.0055
     - +0.00 %
     - +0.00 %
     - 64.58
     - -6.15 %
     - 68.82
     - 0.5688
     - -0.88 %
     - 0.6240
   * - TopMetal2 4.00 um
     - 0.00275
     - +0.00 %
     - +0.00 %
     - 72.81
     - -3.29 %
     - 75.28
     - 0.5013
     - -0.21 %
     - 0.5570
   * - TopMetal2 10.00 um
     - 0.0011
     - +0.00 %
     - -0.00 %
     - 94.75
     - +0.07 %
     - 94.68
     - 0.3866
     - -0.05 %
     - 0.4354

SG13G2 has no end capacitance. C' comes from a 2D field solution, which has no wire ends, so the end capacitance is 0 on every wire in the reference and models reports, and the table has no column for it. R' agrees with both references to rounding (worst 3.8e-9 % against klayout-pex), within the 2 % of ``r_ref``. C' lies within the 10 % of ``c_ref`` on every built wire. The worst is Metal1 1.0 um, 8.63 % above klayout-pex (``c_ref_err_pct`` of 8.63259 in the console log). The inductance row judges Metal1 0.16 um only (2.19 %). The other wires' differences from the closed form are given for reference.

Metal3 at 2.0 um is not built. In a run at commit 3e264e6, which read the Trench as a dielectric on the substrate, its C' lay 13.5 % above klayout-pex (98.41 against 86.69 aF/um), over the 10 % of ``c_ref``. The row ``zirc:width:ihp-sg13g2/typ/Metal3_w2`` of ``signoff/pending`` holds it and gives 100.87 aF/um (16.4 % above klayout-pex) with the substrate at the top of the Trench, from ``zirc.field.solve_line`` at commit a93fe4d. The run of this page did not draw, extract or solve that wire.

The stack's bottom
~~~~~~~~~~~~~~~~~~

This run reads the ITF with the substrate at the top of its ``Trench`` dielectric (*Method*), so every SG13G2 conductor lies 0.4 um lower than in ``make run`` of 2026-12-20 at commit 96cf0a7, which put the substrate at the bottom of the Trench. The change moves every SG13G2 C' and everything that follows from it (the fits, the proofs and the propagation study). The C' of 96cf0a7 below is the one that this page gave for that run. klayout-pex gave the same C' in both runs to the two decimals of the table, so the error moves with the field solution alone.

.. list-table::
   :header-rows: 1

   * - Wire
     - C' of the field solution, make run at 96cf0a7 (aF/um)
     - C' of the field solution, make run at a93fe4d (aF/um)
     - C' of klayout-pex, make run at a93fe4d (aF/um)
     - Error against klayout-pex, make run at 96cf0a7
     - Error against klayout-pex, make run at a93fe4d
   * - Metal1 0.16 um
     - 79.71
     - 83.68
     - 84.77
     - -5.97 %
     - -1.28 %
   * - Metal1 0.32 um
     - 87.83
     - 92.67
     - 90.38
     - -2.82 %
     - +2.54 %
   * - Metal1 1.00 um
     - 115.68
     - 124.04
     - 114.19
     - +1.30 %
     - +8.63 %
   * - Metal3 0.20 um
     - 63.91
     - 64.96
     - 65.10
     - -1.83 %
     - -0.22 %
   * - Metal3 0.40 um
     - 69.21
     - 70.44
     - 67.50
     - +2.53 %
     - +4.35 %
   * - TopMetal2 2.00 um
     - 64.19
     - 64.58
     - 68.82
     - -6.72 %
     - -6.15 %
   * - TopMetal2 4.00 um
     - 72.32
     - 72.81
     - 75.28
     - -3.94 %
     - -3.29 %
   * - TopMetal2 10.00 um
     - 93.95
     - 94.75
     - 94.68
     - -0.77 %
     - +0.07 %

C' rises on every wire, by 5.0 to 7.2 % on Metal1, 1.6 to 1.8 % on Metal3 and 0.6 to 0.9 % on TopMetal2. The worst error against klayout-pex, the figure of ``c_ref``, moves from TopMetal2 2.0 um to Metal1 1.0 um:

.. list-table::
   :header-rows: 1

   * - Figure
     - make run at 96cf0a7
     - make run at a93fe4d
     - Bound
   * - ``c_ref``, worst C' error against klayout-pex
     - 6.72 % (TopMetal2 2.00 um, below)
     - 8.63 % (Metal1 1.00 um, above)
     - 10 %

The lower heights lower every SG13G2 L' too (Metal1 0.16 um from 0.5994 pH/um in make run at 96cf0a7 to 0.5446 pH/um in this run), and with it the separation frequencies and validity ranges of *Propagation*.

The field stage also solves a plate between two planes for every pair that section 2.17 of the process specification gives an area capacitance for. ``build/reports/ihp-sg13g2_typ_plates.csv`` of this run holds them:

.. list-table::
   :header-rows: 1

   * - Row of section 2.17
     - Plates
     - Value (aF/um2)
     - Minimum (aF/um2)
     - Target (aF/um2)
     - Maximum (aF/um2)
     - Ratio
     - Other reading of the bottom (aF/um2)
   * - ``CAMET1ACT``
     - Metal1 over Activ
     - 54.40
     - 49
     - 59
     - 69
     - 0.460
     - none
   * - ``CAMET1SUB``
     - Metal1 over substrate
     - 33.60
     - 31
     - 37
     - 43
     - 0.567
     - 28.68
   * - ``CAMET1/2``
     - Metal2 over Metal1
     - 72.60
     - 54
     - 68
     - 82
     - 0.329
     - none
   * - ``CAMET2/3``
     - Metal3 over Metal2
     - 67.23
     - 54
     - 68
     - 82
     - 0.055
     - none
   * - ``CAMET3/4``
     - Metal4 over Metal3
     - 67.23
     - 54
     - 68
     - 82
     - 0.055
     - none
   * - ``CAMET4/5``
     - Metal5 over Metal4
     - 67.23
     - 54
     - 68
     - 82
     - 0.055
     - none
   * - ``CATOPMET1``
     - TopMetal1 over Metal5
     - 42.71
     - 36
     - 42.5
     - 49
     - 0.032
     - none
   * - ``CATOPMET2``
     - TopMetal2 over TopMetal1
     - 12.97
     - 10
     - 13
     - 16
     - 0.012
     - none

The row ``plate_spec`` holds the largest ratio of this table, the distance of a plate from the middle of its range over half the range's width, which must be at most 1. In this run ``plate_spec_err_ratio`` is 0.566661, from ``CAMET1SUB``. The other reading of the bottom, with the Trench as a dielectric on the substrate, puts the Metal1 plate at 28.68 aF/um2 (``plate_Metal1_substrate_other_af_um2`` of 28.6808 in the console log), below the 31 aF/um2 minimum of ``CAMET1SUB``. That figure has no bound.

C' of the field solution and of klayout-pex
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The C' of every built SG13G2 wire from both sources, with the two klayout-pex totals that its C' comes from. The totals hold the ends and pins of the drawn wire. Their difference does not.

.. list-table::
   :header-rows: 1

   * - Wire
     - C' of the field solution (aF/um)
     - C' of klayout-pex (aF/um)
     - klayout-pex total at 200 um (fF)
     - klayout-pex total at 800 um (fF)
     - Field solution against klayout-pex
   * - Metal1 0.16 um
     - 83.68
     - 84.77
     - 16.968
     - 67.830
     - -1.28 %
   * - Metal1 0.32 um
     - 92.67
     - 90.38
     - 18.100
     - 72.326
     - +2.54 %
   * - Metal1 1.00 um
     - 124.04
     - 114.19
     - 22.916
     - 91.428
     - +8.63 %
   * - Metal3 0.20 um
     - 64.96
     - 65.10
     - 13.034
     - 52.094
     - -0.22 %
   * - Metal3 0.40 um
     - 70.44
     - 67.50
     - 13.526
     - 54.026
     - +4.35 %
   * - TopMetal2 2.00 um
     - 64.58
     - 68.82
     - 13.888
     - 55.178
     - -6.15 %
   * - TopMetal2 4.00 um
     - 72.81
     - 75.28
     - 15.306
     - 60.476
     - -3.29 %
   * - TopMetal2 10.00 um
     - 94.75
     - 94.68
     - 19.560
     - 76.368
     - +0.07 %

The field solution lies below klayout-pex on Metal1 0.16 um, on Metal3 0.20 um and on TopMetal2 at 2.0 and 4.0 um, and above it on Metal1 at 0.32 and 1.0 um, on Metal3 0.40 um and on TopMetal2 10 um.

Fitted cells
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Wire
     - Kept elements
     - Cell length (um)
     - RMS residual of the fit
   * - Metal1 0.16 um
     - R1, L1, C1
     - 200
     - 1.13e-4
   * - Metal1 0.32 um
     - R1, L1, C1
     - 320
     - 8.6e-5
   * - Metal1 1.00 um
     - R1, L1, R2, L2, C1
     - 640
     - 4.3e-5
   * - Metal3 0.20 um
     - R1, L1, C1
     - 320
     - 7.8e-5
   * - Metal3 0.40 um
     - R1, L1, C1
     - 640
     - 4.6e-5
   * - TopMetal2 2.00 um
     - R1, L1, R2, L2, C1
     - 266.7
     - 1.03e-3
   * - TopMetal2 4.00 um
     - R1, L1, R2, L2, C1
     - 200
     - 3.62e-3
   * - TopMetal2 10.00 um
     - R1, L1, R2, L2, C1
     - 200
     - 1.24e-2

Every fitted cell reproduces the fine deck's R and L at both band ends and C' within 4.58e-4 % (TopMetal2 10 um, C1). Metal1 at 0.16 and 0.32 um and Metal3 at 0.20 and 0.40 um leave out R2 and L2, because their resistance rises by less than 0.1 % up to 35 GHz. Metal1 1.0 um, whose resistance rises 0.44 % by 35 GHz, keeps them. TopMetal2 10 um, whose resistance rises 231 % by 35 GHz, fits the band between its ends with an RMS residual of 1.24 %, the largest of the set. TopMetal2 at 2.0 and 4.0 um rise 73 % and 140 % and fit with 0.10 % and 0.36 %. The cell of TopMetal2 2.0 um is 3200 um divided by 12. Every fine deck of this run has 100 sections, except four whose own rules ask for more: Metal1 0.16 um at 3200 um with 116 and at 5000 um with 181, Metal1 0.32 um at 5000 um with 134 and Metal3 0.20 um at 5000 um with 130.

Checks of the fine decks and the written ladders
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
     - Bound
   * - alpha of the fine deck at 35 GHz against the line equations of the conductor solution
     - -0.078 %
     - Metal3 0.40 um, 50 um. The decks of 50 and 200 um are short enough on every wire
     - 1 %
   * - Elmore delay against R'C'l^2/2, without an end term because the end capacitance is 0
     - 0.118 %
     - TopMetal2 10 um subcircuit, 100 um
     - 1 %
   * - low-frequency alpha and beta of the written cells against sqrt(omega R'C'/2)
     - 0.057 %
     - Metal1 1.0 um subcircuit, 100 um, beta
     - 1 %
   * - grid values of the fine decks against ten times the steps, fastest point of each source class
     - 0.051 % and 0.032 ps
     - TopMetal2 10 um at 400 um (slew at 1000 ohm, 8 ps and 1 fF) and TopMetal2 2.0 um at 100 um (slew at the same point)
     - 0.5 % and 0.2 ps
   * - grid values of the subcircuits and expanded SPEFs against ten times the steps, the same points
     - 0.044 % and 0.017 ps
     - TopMetal2 4.0 um subcircuit at 400 um (slew at 1000 ohm, 8 ps and 1 fF) and TopMetal2 2.0 um subcircuit at 1600 um (delay at 400 ohm, 15 ps and 1 fF)
     - 0.5 % and 0.2 ps
   * - grid values of the fine decks against the same deck built with twice its sections, fastest point of each source class
     - 0.033 % and 0.059 ps
     - TopMetal2 10 um at 1600 um (delay at 400 ohm, 15 ps and 1 fF) and TopMetal2 4.0 um at 5000 um (slew at 50 ohm, 10 ps and 1 fF)
     - 0.5 % and 0.2 ps

The step check has 576 rows, 72 for each wire, and covers the TopMetal2 SPEFs at 5000 um too. The section check has 192 rows, 24 for each wire. The Elmore and low-frequency rows judge each form at the lengths its claim reaches: 61 Elmore cases and 122 low-frequency cases, which leave out the three TopMetal2 SPEFs at 5000 um.

Claims
~~~~~~

The five Metal1 and Metal3 wires carry the default claims of ``zirc/claims.py``, as on sky130A. The TopMetal2 claims are narrowed there, each with a reason measured in a run at commit 3e264e6. The SPEFs of TopMetal2 at 2.0, 4.0 and 10 um are claimed up to 1600 um. The TopMetal2 4.0 um subcircuit is claimed for sources of 50 ohm and more with ramps of 100 ps to 2 ns, and for 1000 ohm and more with 8 ps to 2 ns, up to 5000 um. The subcircuits of TopMetal2 at 2.0 and 10 um keep the default claim. The left-out report of this run gives, for each narrowed form, the values that the default claim would judge and the narrowed one does not, and the worst of them against the fine RLC deck:

.. list-table::
   :header-rows: 1

   * - Wire and form
     - Left out
     - Values left out
     - Worst error
     - Where
     - Model against the fine deck
   * - TopMetal2 2.00 um SPEF
     - 5000 um
     - 174
     - 9.44 % in delay
     - 5000 um, 500 ohm, 15 ps, 1 fF
     - 115.9 against 105.9 ps
   * - TopMetal2 4.00 um SPEF
     - 5000 um
     - 174
     - 5.56 % in delay
     - 5000 um, 400 ohm, 15 ps, 50 fF
     - 117.4 against 111.2 ps
   * - TopMetal2 10.00 um SPEF
     - 5000 um
     - 174
     - 8.51 % in delay
     - 5000 um, 400 ohm, 15 ps, 1 fF
     - 132.7 against 145.1 ps
   * - TopMetal2 4.00 um subcircuit
     - ramps under 100 ps from sources under 1000 ohm
     - 192
     - 1.67 % in delay
     - 1600 um, 500 ohm, 15 ps, 10 fF
     - 43.5 against 44.3 ps

A SPEF value is a delay or a slew. The 174 are those of the 87 claimed SPEF points at 5000 um, and the 192 those of 24 points at each of the four unseen lengths. The SPEFs of TopMetal2 at 2.0 and 4.0 um are worst at the points that their reasons name and late there, as the reasons say, with 9.44 % against the reason's 9.52 % and 5.56 % against 5.08 %. The TopMetal2 10 um SPEF is early, as its reason says, and worst at 1 fF. At the reason's 10 fF it is 8.51 % early as well (135.3 against 147.9 ps), against the reason's 8.63 %. The left-out values of the TopMetal2 4.0 um subcircuit all meet the bound in this run. Their worst is 1.67 % early, and at the reason's point (1600 um, 500 ohm, 10 ps, 1 fF) the subcircuit is 0.37 % late (42.74 against 42.58 ps), where the reason gives 6.32 % early. Because every one of its left-out values met the bound, the commit after this run gives the TopMetal2 4.0 um subcircuit its default claim again, so that the unseen rows judge those values from then on. This run judged them only in the left-out report. Each SPEF left-out part has its row in ``signoff/pending``, and the console log prints each reason with the worst value that this run measured.

Both forms of every SG13G2 wire hold their claims and are published. The console log has a ``published:`` line for each of the 16 forms, the subcircuits up to 5000 um and the TopMetal2 SPEFs up to 1600 um, and no line for a form that was not published. ``build/models`` holds the subcircuits with all eight lengths and the TopMetal2 SPEFs with the six lengths up to 1600 um. ``build/staging`` also holds the TopMetal2 SPEFs of 3200 and 5000 um, whose headers say that no claim reaches them.

Unseen lengths
~~~~~~~~~~~~~~

The worst errors at 100, 400, 1600 and 5000 um against the fine RLC deck, over the claimed points, on the same 99 points per length. All 99 are claimed for every subcircuit but TopMetal2 4.0 um's, which claims 75. 87 are claimed for every SPEF, at every unseen length but 5000 um on TopMetal2, where none is. The columns give in parentheses the worst over all 99 points at all four lengths, where it is taken over more points than the claimed worst.

.. list-table::
   :header-rows: 1

   * - Wire and form
     - Delay (%)
     - Delay (ps)
     - Slew (%)
     - Slew (ps)
   * - Metal1 0.16 um subcircuit
     - 0.11
     - 0.06
     - 0.42
     - 0.41
   * - Metal1 0.16 um SPEF
     - 0.23 (0.55)
     - 0.07 (0.36)
     - 0.80 (1.81)
     - 0.40 (1.50)
   * - Metal1 0.32 um subcircuit
     - 0.18
     - 0.04
     - 0.53
     - 0.19
   * - Metal1 0.32 um SPEF
     - 0.19 (1.02)
     - 0.09 (0.37)
     - 0.93 (5.11)
     - 0.38 (1.76)
   * - Metal1 1.00 um subcircuit
     - 0.18
     - 0.11
     - 0.75
     - 0.28
   * - Metal1 1.00 um SPEF
     - 0.23 (0.26)
     - 0.11 (0.69)
     - 0.67 (13.15)
     - 0.21 (5.22)
   * - Metal3 0.20 um subcircuit
     - 0.19
     - 0.08
     - 0.52
     - 0.19
   * - Metal3 0.20 um SPEF
     - 0.45 (1.11)
     - 0.10 (0.47)
     - 1.38 (6.71)
     - 0.54 (2.00)
   * - Metal3 0.40 um subcircuit
     - 0.20
     - 0.17
     - 1.02
     - 0.50
   * - Metal3 0.40 um SPEF
     - 0.52 (1.66)
     - 0.18 (0.97)
     - 1.55 (10.52)
     - 0.46 (5.49)
   * - TopMetal2 2.00 um subcircuit
     - 0.97
     - 0.44
     - 0.75
     - 0.47
   * - TopMetal2 2.00 um SPEF
     - 1.92 (10.16)
     - 0.90 (17.07)
     - 2.88 (21.62)
     - 0.51 (23.16)
   * - TopMetal2 4.00 um subcircuit
     - 0.45 (1.67)
     - 0.28 (0.28)
     - 0.28 (0.51)
     - 0.01 (0.27)
   * - TopMetal2 4.00 um SPEF
     - 3.55 (5.56)
     - 0.21 (17.02)
     - 2.97 (20.81)
     - 0.48 (23.74)
   * - TopMetal2 10.00 um subcircuit
     - 1.00
     - 0.21
     - 1.12
     - 0.28
   * - TopMetal2 10.00 um SPEF
     - 2.24 (8.51)
     - 0.15 (14.07)
     - 1.61 (14.40)
     - 0.41 (29.71)

The bound is the same as on sky130A. The worst claimed errors of the set are 3.55 % in delay (TopMetal2 4.0 um SPEF, 1600 um, 400 ohm, 15 ps, 50 fF), 0.90 ps in delay (TopMetal2 2.0 um SPEF, 1600 um, 500 ohm, 15 ps, 10 fF), 2.97 % in slew (TopMetal2 4.0 um SPEF, 1600 um, 400 ohm, 15 ps, 10 fF) and 0.54 ps in slew (Metal3 0.20 um SPEF, 400 um, 400 ohm, 15 ps, 10 fF). Outside their claims 79 values miss the bound, and all of them are SPEF values. 59 of them are at 50 ohm. The other 20 are on TopMetal2 at 400 to 600 ohm. 18 of those are at 5000 um, beyond the 1600 um of the TopMetal2 SPEF claims, and two at 1600 um (TopMetal2 2.0 um, 500 ohm, 10 ps, 1 and 10 fF, 2.05 and 2.61 ps in delay), whose 10 ps ramp is faster than the SPEF claim's 15 ps from 400 ohm. All 79 lie outside the validity ranges of *Propagation*. They are reported and not judged. The subcircuit is claimed at 65 of them. The other 14 are TopMetal2 4.0 um values at 50 ohm and 10 ps (1600 and 5000 um) and at 400 ohm and 15 ps (5000 um), where neither form is claimed. The TopMetal2 4.0 um subcircuit has no value outside its claim that misses the bound.

At the 2 ns ramp the worst claimed errors were 0.030 % in delay (Metal3 0.20 um SPEF, 5000 um, 500 ohm, 50 fF), 0.061 % in slew (Metal3 0.20 um SPEF, 5000 um, 900 ohm, 50 fF) and 0.011 ps at points under 40 ps (TopMetal2 10 um subcircuit, 1600 um, 50 ohm, 1 fF, delay).

Run time
--------

``make run`` took 9 min 59.5 s for both kits together (599.5 s) on six cores (``taskset -c 2-7``), from its start to its end, with 34 min 24 s of user and 2 min 13 s of system processor time, as ``time`` printed them at the end of the console log. A CI run used cores 0 and 1 of the same machine for its first minutes. That time includes the creation of ``.venv`` and ``.kpex`` and the installation of klayout-pex 0.6.12. The last progress line of each stage gives the stage's elapsed time:

.. list-table::
   :header-rows: 1

   * - Stage
     - sky130A jobs
     - sky130A time
     - ihp-sg13g2 jobs
     - ihp-sg13g2 time
   * - extraction and field
     - 81
     - 14 s
     - 88
     - 43 s
   * - fine decks
     - 72
     - 2 min 12 s
     - 64
     - 2 min 43 s
   * - fits
     - 9
     - 12 s
     - 8
     - 17 s
   * - propagation studies
     - 9
     - 4 s
     - 8
     - 4 s
   * - writers
     - 9
     - 0 s
     - 8
     - 0 s
   * - proofs
     - 36
     - 22 s
     - 32
     - 30 s

Every job of both kits was run, none reused. Neither kit's run printed a warning, and neither named a claimed model that missed.

The processor time of one wire below comes from paired runs of commits 2c32bd7 and ba8b63e, entered on this page at commit 822648b, and not from the ``make run`` of this page. Each run was ``python -m zirc run --layer met5 --width 1.6`` from an empty build folder, measured as a whole process with all its children, with eight workers on eight cores and nothing else running. The two commits ran in turn, one run of each after the other, three counted pairs after one warm-up run of each, so that a drift of the machine's speed falls on both. The same figures can be taken with ``/usr/bin/time -v``.

.. list-table::
   :header-rows: 1

   * - Commit
     - Processor time, median (min to max)
     - Wall time, median
     - Fine decks alone
   * - 2c32bd7 (200 sections at least, steps of a 1000th of the settle time)
     - 397.9 s (372.6 to 419.8 s)
     - 107.8 s
     - 309.3 and 290.5 s
   * - ba8b63e (100 sections at least, steps of a 300th, section check)
     - 147.8 s (147.3 to 154.5 s)
     - 49.0 s
     - 78.5 and 85.2 s

In those paired runs the median ratio of the pairs was 0.372 in processor time and 0.455 in wall time. The fine decks took 0.25 and 0.29 of their earlier processor time, and the rest of the run (the extraction, field, fit, study and proof jobs and the reports) took about 66 s of the 148 s at ba8b63e. The fine decks' time is the user and system time of ngspice summed over every deck in the eight fine-job folders of the last counted run of each commit, run again one deck a process, four at a time, twice for each commit in turn. The flow of ba8b63e is that of 96cf0a7 but for the wording of one console line. The paired runs predate a93fe4d, so they do not time the flow of this page's run.
