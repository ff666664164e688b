Results
=======

The figures on this page come from ``make run`` (``python -m zirc run``) of 2026-12-20 at commit 41459ec, kit sky130A, corner tt, on the default set of nine wires (met1 at 0.14, 0.28 and 1.0 um, met3 at 0.30, 0.60 and 2.0 um, met5 at 1.60, 3.20 and 10.0 um), from an empty build folder in a fresh clone on six cores. The tables were copied from ``build/reports`` and the fit and fine-deck results of that run. The sample models in ``models/sky130A/tt`` were written by the same run. The separation frequencies and validity ranges of the same run are on the page *Propagation*.

Per-unit values
---------------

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
------------

.. list-table::
   :header-rows: 1

   * - Wire
     - Kept elements
     - Cell length (um)
     - RMS residual of the fit
   * - met1 0.14 um
     - R1, L1, C1
     - 160
     - 4.2e-5
   * - met1 0.28 um
     - R1, L1, C1
     - 320
     - 4.0e-5
   * - met1 1.00 um
     - R1, L1, R2, L2, C1
     - 640
     - 7.5e-5
   * - met3 0.30 um
     - R1, L1, R2, L2, C1
     - 640
     - 2.7e-5
   * - met3 0.60 um
     - R1, L1, R2, L2, C1
     - 400
     - 4.5e-5
   * - met3 2.00 um
     - R1, L1, R2, L2, C1
     - 320
     - 1.15e-4
   * - met5 1.60 um
     - R1, L1, R2, L2, C1
     - 200
     - 1.22e-4
   * - met5 3.20 um
     - R1, L1, R2, L2, C1
     - 320
     - 5.65e-4
   * - met5 10.00 um
     - R1, L1, R2, L2, C1
     - 320
     - 5.17e-3

Every fitted cell reproduces the fine deck's R and L at both band ends and C' within 1.3e-4 % (met5 10 um, C1), because the fit holds those values in its residual. met1 at 0.14 and 0.28 um leave out R2 and L2, because their resistance rises by less than 0.1 % up to 35 GHz. met5 10 um, whose resistance rises 70 % by 35 GHz, fits the band between its ends with an RMS residual of 0.52 %, the largest of the set. Every fine deck of this run has 200 sections, except met1 0.14 um at 5000 um with 206. The run printed no warning.

Checks of the fine decks and the written ladders
------------------------------------------------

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
     - 0.098 % and 0.037 ps
     - met5 3.20 um at 400 um (slew at 1000 ohm, 8 ps and 1 fF); met5 10 um at 5000 um (slew at 50 ohm, 10 ps and 1 fF)
     - 0.5 % and 0.2 ps
   * - grid values of the subcircuits and expanded SPEFs against ten times the steps, the same points
     - 0.049 % and 0.027 ps
     - met5 10 um subcircuit at 400 um (slew at 1000 ohm, 8 ps and 1 fF); met5 3.20 um subcircuit at 400 um (delay at the same point)
     - 0.5 % and 0.2 ps

The step check has 648 rows, 72 for each wire.

Claims
------

All nine wires carry the default claims of ``zirc/claims.py``. The subcircuit is claimed for sources of 50 ohm and more with ramps of 10 ps to 2 ns, and for 1000 ohm and more with 8 ps to 2 ns. The SPEF is claimed for 400 ohm and more with 15 ps to 2 ns, and for 1000 ohm and more with 8 ps to 2 ns. Both claims cover loads of 1 to 50 fF and lengths up to 5000 um. No claim is narrowed. Both forms of every wire hold their claims and are published.

Unseen lengths
--------------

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
     - 0.22 (0.27)
     - 0.04 (0.27)
     - 0.97 (1.22)
     - 0.46 (1.25)
   * - met1 0.28 um subcircuit
     - 0.17
     - 0.04
     - 0.65
     - 0.25
   * - met1 0.28 um SPEF
     - 0.22 (0.88)
     - 0.09 (0.40)
     - 0.95 (3.99)
     - 0.43 (1.76)
   * - met1 1.00 um subcircuit
     - 0.17
     - 0.20
     - 0.92
     - 0.26
   * - met1 1.00 um SPEF
     - 0.26 (0.28)
     - 0.10 (0.76)
     - 0.86 (13.62)
     - 0.24 (5.34)
   * - met3 0.30 um subcircuit
     - 0.19
     - 0.56
     - 1.09
     - 0.30
   * - met3 0.30 um SPEF
     - 0.50 (0.50)
     - 0.15 (1.01)
     - 1.37 (15.74)
     - 0.41 (6.28)
   * - met3 0.60 um subcircuit
     - 0.13
     - 0.28
     - 0.56
     - 0.94
   * - met3 0.60 um SPEF
     - 0.60 (2.44)
     - 0.16 (2.04)
     - 1.41 (8.70)
     - 0.39 (8.47)
   * - met3 2.00 um subcircuit
     - 1.18
     - 0.14
     - 0.82
     - 0.22
   * - met3 2.00 um SPEF
     - 0.57 (6.28)
     - 0.13 (3.34)
     - 1.43 (48.24)
     - 0.41 (10.52)
   * - met5 1.60 um subcircuit
     - 0.45
     - 0.26
     - 0.40
     - 0.24
   * - met5 1.60 um SPEF
     - 2.72 (14.29)
     - 0.20 (6.98)
     - 2.32 (15.86)
     - 0.49 (34.45)
   * - met5 3.20 um subcircuit
     - 1.87
     - 0.36
     - 0.77
     - 0.81
   * - met5 3.20 um SPEF
     - 1.29 (9.16)
     - 0.19 (9.81)
     - 2.76 (14.63)
     - 0.46 (37.87)
   * - met5 10.00 um subcircuit
     - 1.42
     - 0.29
     - 0.77
     - 1.60
   * - met5 10.00 um SPEF
     - 1.59 (7.44)
     - 0.10 (5.70)
     - 2.58 (12.89)
     - 0.37 (44.36)

The bound is 5 % for points whose fine-deck value is 40 ps or more and 2 ps for the rest. The worst claimed errors of the set are 2.72 % in delay (met5 1.60 um SPEF, 1600 um, 400 ohm, 15 ps, 50 fF), 0.56 ps in delay (met3 0.30 um subcircuit, 1600 um, 50 ohm, 10 ps, 1 fF), 2.76 % in slew (met5 3.20 um SPEF, 5000 um, 500 ohm, 15 ps, 1 fF) and 1.60 ps in slew (met5 10 um subcircuit, 5000 um, 50 ohm, 10 ps, 50 fF). Outside their claims the SPEFs miss the bound at 90 points, all at 50 ohm, and all outside the validity ranges of *Propagation*. These are reported and not judged, because a driver that strong uses the subcircuit.

At the 2 ns ramp, the slowest that the claims reach, the worst claimed errors were 0.031 % in delay (met1 0.28 um SPEF, 5000 um, 400 ohm, 50 fF), 0.074 % in slew (met5 3.20 um SPEF, 5000 um, 1000 ohm, 50 fF) and 0.002 ps at points under 40 ps.

Run time
--------

``make run`` took 11 min 8 s on six cores and 49 min of processor time, while a CI run used the other two cores of the machine. A second ``make run`` from an empty build at commit ccf12d6, which changed the code's structure and no computation, printed the same figures in 11 min 36 s.
