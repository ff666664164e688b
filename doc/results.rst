Results
=======

The figures on this page come from ``make run`` of 2026-12-20 at commit 96cf0a7, from an empty build folder in a fresh clone on two cores, with an empty home folder and ``PDK_ROOT`` unset, while other runs used the machine's other cores. ``make run`` ran ``python -m zirc run --kit sky130A`` and then ``python -m zirc run --kit ihp-sg13g2``. sky130A ran at corner tt on the default set of nine wires (met1 at 0.14, 0.28 and 1.0 um, met3 at 0.30, 0.60 and 2.0 um, met5 at 1.60, 3.20 and 10.0 um). ihp-sg13g2 ran at corner typ on its default set of eight wires (Metal1 at 0.16, 0.32 and 1.0 um, Metal3 at 0.20 and 0.40 um, TopMetal2 at 2.0, 4.0 and 10.0 um). The tables were copied from ``build/reports`` of that run and from the field, fit, fine-deck and klayout-pex results in its ``build/runs``, the counts were taken from the same files, and the sentences on published and staged files come from the file lists and headers in ``build/models`` and ``build/staging``. ``make run`` does not run OpenSTA on the SPEFs or the sign-off, so this page has no figures of those. A figure from another run names that run. The sample models in ``models/sky130A/tt`` (met1 0.14, met3 0.30 and met5 10 um) and ``models/ihp-sg13g2/typ`` (Metal1 0.16, Metal3 0.20 and TopMetal2 10 um), each at 400 um as a subcircuit and a SPEF with its ``model.json``, were copied from ``build/models`` of this run. The separation frequencies and validity ranges of this run are on the page *Propagation*.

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
     - met5 10 um, 200 um; the decks of 50 and 200 um are short enough on every wire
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

All nine wires carry the default claims of ``zirc/claims.py``. The subcircuit is claimed for sources of 50 ohm and more with ramps of 10 ps to 2 ns, and for 1000 ohm and more with 8 ps to 2 ns. The SPEF is claimed for 400 ohm and more with 15 ps to 2 ns, and for 1000 ohm and more with 8 ps to 2 ns. Both claims cover loads of 1 to 50 fF and lengths up to 5000 um. No claim is narrowed, and the left-out report is empty. Both forms of every wire hold their claims and are published up to 5000 um.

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

R' of the tech-data extraction is the sheet resistance target of the process specification for the layer over the width: ``RSMET1`` of 110, ``RSMET3`` of 88 and ``RSTM2`` of 11 milliohm per square, as the run read them from the specification's text. C' is the 2D field solution of the wire's cross-section in the ITF stack. klayout-pex 0.6.12 ran its 2.5D engine on the same drawn wires at 200 and 800 um, and its R' and C' are the differences of its totals over the 600 um between them. The reference report has one row per wire and reference: the process specification gives R' only, klayout-pex R' and C'.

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
     - 79.71
     - -5.97 %
     - 84.77
     - 0.5994
     - -2.29 %
     - 0.6509
   * - Metal1 0.32 um
     - 0.3438
     - +0.00 %
     - -0.00 %
     - 87.83
     - -2.82 %
     - 90.38
     - 0.5465
     - -0.67 %
     - 0.6023
   * - Metal1 1.00 um
     - 0.11
     - +0.00 %
     - -0.00 %
     - 115.68
     - +1.30 %
     - 114.19
     - 0.4209
     - -0.10 %
     - 0.4732
   * - Metal3 0.20 um
     - 0.44
     - -0.00 %
     - -0.00 %
     - 63.91
     - -1.83 %
     - 65.10
     - 0.7201
     - -2.08 %
     - 0.7716
   * - Metal3 0.40 um
     - 0.22
     - -0.00 %
     - +0.00 %
     - 69.21
     - +2.53 %
     - 67.50
     - 0.6655
     - -0.54 %
     - 0.7208
   * - TopMetal2 2.00 um
     - 0.0055
     - +0.00 %
     - +0.00 %
     - 64.19
     - -6.72 %
     - 68.82
     - 0.5751
     - -0.88 %
     - 0.6302
   * - TopMetal2 4.00 um
     - 0.00275
     - +0.00 %
     - +0.00 %
     - 72.32
     - -3.94 %
     - 75.28
     - 0.5075
     - -0.21 %
     - 0.5632
   * - TopMetal2 10.00 um
     - 0.0011
     - +0.00 %
     - -0.00 %
     - 93.95
     - -0.77 %
     - 94.68
     - 0.3927
     - -0.05 %
     - 0.4415

SG13G2 has no end capacitance. C' comes from a 2D field solution, which has no wire ends, so the end capacitance is 0 on every wire in the reference and models reports, and the table has no column for it. R' agrees with both references to rounding (worst 3.8e-9 % against klayout-pex), within the 2 % of ``r_ref``. C' lies within the 10 % of ``c_ref`` on every built wire. The worst is TopMetal2 2.0 um, 6.72 % below klayout-pex. The inductance row judges Metal1 0.16 um only. The other wires' differences from the closed form are given for reference.

Metal3 at 2.0 um is not built. In a run at commit 3e264e6 its C' lay 13.5 % above klayout-pex (98.41 against 86.69 aF/um), over the 10 % of ``c_ref``. The row ``zirc:width:ihp-sg13g2/typ/Metal3_w2`` of ``signoff/pending`` holds it. The run of this page did not draw, extract or solve that wire.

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
     - 79.71
     - 84.77
     - 16.968
     - 67.830
     - -5.97 %
   * - Metal1 0.32 um
     - 87.83
     - 90.38
     - 18.100
     - 72.326
     - -2.82 %
   * - Metal1 1.00 um
     - 115.68
     - 114.19
     - 22.916
     - 91.428
     - +1.30 %
   * - Metal3 0.20 um
     - 63.91
     - 65.10
     - 13.034
     - 52.094
     - -1.83 %
   * - Metal3 0.40 um
     - 69.21
     - 67.50
     - 13.526
     - 54.026
     - +2.53 %
   * - TopMetal2 2.00 um
     - 64.19
     - 68.82
     - 13.888
     - 55.178
     - -6.72 %
   * - TopMetal2 4.00 um
     - 72.32
     - 75.28
     - 15.306
     - 60.476
     - -3.94 %
   * - TopMetal2 10.00 um
     - 93.95
     - 94.68
     - 19.560
     - 76.368
     - -0.77 %

The field solution lies below klayout-pex on Metal1 at 0.16 and 0.32 um, on Metal3 at 0.20 um and on all three TopMetal2 wires, and above it on Metal1 1.0 um and Metal3 0.40 um.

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
     - 1.08e-4
   * - Metal1 0.32 um
     - R1, L1, C1
     - 320
     - 8.2e-5
   * - Metal1 1.00 um
     - R1, L1, R2, L2, C1
     - 640
     - 4.2e-5
   * - Metal3 0.20 um
     - R1, L1, C1
     - 320
     - 7.7e-5
   * - Metal3 0.40 um
     - R1, L1, C1
     - 640
     - 4.6e-5
   * - TopMetal2 2.00 um
     - R1, L1, R2, L2, C1
     - 266.7
     - 1.01e-3
   * - TopMetal2 4.00 um
     - R1, L1, R2, L2, C1
     - 160
     - 3.57e-3
   * - TopMetal2 10.00 um
     - R1, L1, R2, L2, C1
     - 200
     - 1.22e-2

Every fitted cell reproduces the fine deck's R and L at both band ends and C' within 4.43e-4 % (TopMetal2 10 um, C1). Metal1 at 0.16 and 0.32 um and Metal3 at 0.20 and 0.40 um leave out R2 and L2, because their resistance rises by less than 0.1 % up to 35 GHz. Metal1 1.0 um, whose resistance rises 0.43 % by 35 GHz, keeps them. TopMetal2 10 um, whose resistance rises 230 % by 35 GHz, fits the band between its ends with an RMS residual of 1.22 %, the largest of the set. TopMetal2 at 2.0 and 4.0 um rise 73 % and 140 % and fit with 0.10 % and 0.36 %. The cell of TopMetal2 2.0 um is 3200 um divided by 12. Every fine deck of this run has 100 sections, except four whose own rules ask for more: Metal1 0.16 um at 3200 um with 116 and at 5000 um with 181, Metal1 0.32 um at 5000 um with 135 and Metal3 0.20 um at 5000 um with 130.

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
     - Metal3 0.40 um, 50 um; the decks of 50 and 200 um are short enough on every wire
     - 1 %
   * - Elmore delay against R'C'l^2/2 (no end term: the end capacitance is 0)
     - 0.117 %
     - TopMetal2 10 um subcircuit, 100 um
     - 1 %
   * - low-frequency alpha and beta of the written cells against sqrt(omega R'C'/2)
     - -0.056 %
     - TopMetal2 10 um subcircuit, 100 um, alpha
     - 1 %
   * - grid values of the fine decks against ten times the steps, fastest point of each source class
     - 0.016 % and 0.034 ps
     - Metal1 1.0 um at 5000 um (delay at 50 ohm, 10 ps and 1 fF) and TopMetal2 2.0 um at 100 um (slew at 1000 ohm, 8 ps and 1 fF)
     - 0.5 % and 0.2 ps
   * - grid values of the subcircuits and expanded SPEFs against ten times the steps, the same points
     - 0.036 % and 0.016 ps
     - TopMetal2 2.0 um subcircuit at 1600 um (slew at 400 ohm, 15 ps and 1 fF) and TopMetal2 10 um subcircuit at 400 um (slew at the same point)
     - 0.5 % and 0.2 ps
   * - grid values of the fine decks against the same deck built with twice its sections, fastest point of each source class
     - 0.127 % and 0.065 ps
     - TopMetal2 10 um at 5000 um (delay at 400 ohm, 15 ps and 1 fF) and TopMetal2 4.0 um at 5000 um (slew at 50 ohm, 10 ps and 1 fF)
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
     - 9.55 % in delay
     - 5000 um, 500 ohm, 15 ps, 1 fF
     - 115.2 against 105.2 ps
   * - TopMetal2 4.00 um SPEF
     - 5000 um
     - 174
     - 5.08 % in delay
     - 5000 um, 400 ohm, 15 ps, 50 fF
     - 116.7 against 111.1 ps
   * - TopMetal2 10.00 um SPEF
     - 5000 um
     - 174
     - 8.53 % in delay
     - 5000 um, 400 ohm, 15 ps, 10 fF
     - 134.2 against 146.7 ps
   * - TopMetal2 4.00 um subcircuit
     - ramps under 100 ps from sources under 1000 ohm
     - 192
     - 6.35 % in delay
     - 1600 um, 500 ohm, 10 ps, 1 fF
     - 38.4 against 41.0 ps

A SPEF value is a delay or a slew: the 174 are those of the 87 claimed SPEF points at 5000 um, and the 192 those of 24 points at each of the four unseen lengths. The four worst errors lie at the points that the reasons name. The TopMetal2 4.0 um SPEF gives its reason's 5.08 %, and the other three differ from the figures of their reasons, which come from the run at commit 3e264e6 (9.55 % against 9.52 %, 8.53 % against 8.63 % and 6.35 % against 6.32 %). The SPEFs of TopMetal2 at 2.0 and 4.0 um are late at their worst points, and the TopMetal2 10 um SPEF and the TopMetal2 4.0 um subcircuit early, as the reasons say. Each left-out part has its row in ``signoff/pending``. Both forms of every SG13G2 wire hold their claims and are published, the subcircuits with all eight lengths up to 5000 um and the TopMetal2 SPEFs with the six lengths up to 1600 um. ``build/staging`` also holds the TopMetal2 SPEFs of 3200 and 5000 um, whose headers say that no claim reaches them.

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
     - 0.40
     - 0.39
   * - Metal1 0.16 um SPEF
     - 0.24 (0.60)
     - 0.07 (0.39)
     - 0.88 (2.03)
     - 0.45 (1.58)
   * - Metal1 0.32 um subcircuit
     - 0.18
     - 0.05
     - 0.51
     - 0.18
   * - Metal1 0.32 um SPEF
     - 0.18 (1.10)
     - 0.12 (0.43)
     - 1.07 (5.86)
     - 0.43 (1.91)
   * - Metal1 1.00 um subcircuit
     - 0.23
     - 0.37
     - 0.59
     - 0.29
   * - Metal1 1.00 um SPEF
     - 0.25 (0.32)
     - 0.10 (0.78)
     - 0.84 (3.38)
     - 0.25 (6.05)
   * - Metal3 0.20 um subcircuit
     - 0.19
     - 0.07
     - 0.56
     - 0.20
   * - Metal3 0.20 um SPEF
     - 0.46 (1.14)
     - 0.11 (0.49)
     - 1.42 (7.09)
     - 0.56 (2.05)
   * - Metal3 0.40 um subcircuit
     - 0.20
     - 0.22
     - 1.04
     - 0.49
   * - Metal3 0.40 um SPEF
     - 0.54 (1.70)
     - 0.15 (1.01)
     - 1.61 (11.00)
     - 0.49 (5.66)
   * - TopMetal2 2.00 um subcircuit
     - 0.79
     - 0.42
     - 0.99
     - 0.49
   * - TopMetal2 2.00 um SPEF
     - 2.20 (10.42)
     - 0.83 (17.22)
     - 2.84 (21.98)
     - 0.50 (23.02)
   * - TopMetal2 4.00 um subcircuit
     - 0.90 (6.35)
     - 0.09 (0.13)
     - 0.16 (0.33)
     - 0.02 (0.32)
   * - TopMetal2 4.00 um SPEF
     - 3.43 (5.08)
     - 0.22 (17.20)
     - 2.75 (21.21)
     - 0.50 (23.58)
   * - TopMetal2 10.00 um subcircuit
     - 2.80
     - 0.25
     - 1.03
     - 0.28
   * - TopMetal2 10.00 um SPEF
     - 2.16 (8.53)
     - 0.13 (14.30)
     - 1.76 (14.73)
     - 0.41 (29.46)

The bound is the same as on sky130A. The worst claimed errors of the set are 3.43 % in delay (TopMetal2 4.0 um SPEF, 1600 um, 400 ohm, 15 ps, 50 fF), 0.83 ps in delay (TopMetal2 2.0 um SPEF, 1600 um, 500 ohm, 15 ps, 10 fF), 2.84 % in slew (TopMetal2 2.0 um SPEF, 1600 um, 400 ohm, 15 ps, 50 fF) and 0.56 ps in slew (Metal3 0.20 um SPEF, 400 um, 400 ohm, 15 ps, 10 fF). Outside their claims 78 values miss the bound. One is the TopMetal2 4.0 um subcircuit's left-out point (1600 um, 500 ohm, 10 ps, 1 fF, 6.35 % in delay). The other 77 are SPEF values. 61 of them are at 50 ohm. The other 16 are on TopMetal2 at 400 to 600 ohm: 15 at 5000 um, beyond the 1600 um of the TopMetal2 SPEF claims, and one at 1600 um (TopMetal2 2.0 um, 500 ohm, 10 ps, 10 fF, 2.50 ps in delay), whose 10 ps ramp is faster than the SPEF claim's 15 ps from 400 ohm. All 77 lie outside the validity ranges of *Propagation*. They are reported and not judged. The subcircuit is claimed at 64 of them. The other 13 are TopMetal2 4.0 um values at 50 ohm and 10 ps (1600 and 5000 um) and at 400 ohm and 15 ps (5000 um), where neither form is claimed.

At the 2 ns ramp the worst claimed errors were 0.031 % in delay (Metal3 0.20 um SPEF, 5000 um, 400 ohm, 50 fF), 0.067 % in slew (Metal1 0.32 um SPEF, 5000 um, 600 ohm, 50 fF) and 0.008 ps at points under 40 ps (TopMetal2 2.0 um subcircuit, 1600 um, 50 ohm, 1 fF, delay).

Run time
--------

``make run`` took 17 min 4 s for both kits together on two cores, from its start to its end (1024 s). That time includes the creation of ``.venv`` and ``.kpex`` and the installation of klayout-pex 0.6.12. The last progress line of each stage gives the stage's elapsed time:

.. list-table::
   :header-rows: 1

   * - Stage
     - sky130A jobs
     - sky130A time
     - ihp-sg13g2 jobs
     - ihp-sg13g2 time
   * - extraction and field
     - 81
     - 35 s
     - 88
     - 1 min 49 s
   * - fine decks
     - 72
     - 4 min 33 s
     - 64
     - 5 min 3 s
   * - fits
     - 9
     - 23 s
     - 8
     - 25 s
   * - propagation studies
     - 9
     - 6 s
     - 8
     - 6 s
   * - writers
     - 9
     - 0 s
     - 8
     - 0 s
   * - proofs
     - 36
     - 44 s
     - 32
     - 51 s

Every job of both kits was run, none reused. Neither kit's run printed a warning, and neither named a claimed model that missed.

The processor time of one wire was measured on ``python -m zirc run --layer met5 --width 1.6`` from an empty build folder, as a whole process with all its children, with eight workers on eight cores and nothing else running. The two commits ran in turn, one run of each after the other, three counted pairs after one warm-up run of each, so that a drift of the machine's speed falls on both. The same figures can be taken with ``/usr/bin/time -v``.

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

The median ratio of the pairs was 0.372 in processor time and 0.455 in wall time. The fine decks took 0.25 and 0.29 of their earlier processor time, and the rest of the run (the extraction, field, fit, study and proof jobs and the reports) now takes about 66 s of the 148 s. The flow of ba8b63e is that of 96cf0a7, whose ``make run`` this page gives, but for the wording of one console line. The fine decks' time is the user and system time of ngspice summed over every deck in the eight fine-job folders of the last counted run of each commit, run again one deck a process, four at a time, twice for each commit in turn.
