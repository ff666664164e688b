Results
=======

The figures on this page come from ``make run`` (``python -m zirc run``) of 2026-12-20 at commit 41abe40, kit sky130A, corner tt, on the default set (met1 at 0.14 um and met3 at 0.30 um), from an empty build folder in a fresh clone on six cores. The tables were copied from ``build/reports`` and the fit and fine-deck results of that run. The sample models in ``models/sky130A/tt`` were written by the same run.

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
     - 0.00 %
     - 84.749
     - +0.007 %
     - 11.33
     - 0.6125
     - -2.23 %
     - 0.6641
   * - met3 0.30 um
     - 0.1567
     - 0.00 %
     - 85.691
     - +0.001 %
     - 24.57
     - 0.5920
     - -2.52 %
     - 0.6431

The fine deck's inductance at DC is the field L' plus the internal inductance of the conductor. Magic and the tech LEF use the same resistance per square for both layers, so R' agrees to rounding.

Fitted cells
------------

.. list-table::
   :header-rows: 1

   * - Wire
     - Kept elements
     - Cell length (um)
     - Worst element error at the band ends
     - RMS residual of the fit
   * - met1 0.14 um
     - R1, L1, C1
     - 160
     - 0.010 % (L)
     - 4.15e-5
   * - met3 0.30 um
     - R1, L1, R2, L2, C1
     - 640
     - 0.013 % (L)
     - 2.45e-5

met3 0.30 um keeps R2 and L2 because its resistance rises by 0.23 % up to 35 GHz in the conductor solution, past the 0.1 % agreement of the pair. Its fit moves R2 from the asymptotic start of 68.5 to 0.640 ohm/um, a factor of 107 inside the search range of 1e4 either way. Every fine deck of this run has 200 sections, except met1 at 5000 um with 206. The fit reads the input impedance from 1 MHz to 31.6 GHz at ten points per decade and at 35 GHz, the top of the band. The run printed no warning.

Checks of the fine decks and the written ladders
------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
     - Bound
   * - alpha of the fine deck at 35 GHz against the line equations of the conductor solution
     - -0.0040 %
     - met1 0.14 um, 50 um; 50 and 200 um are short enough on both wires
     - 1 %
   * - Elmore delay against R'C'l^2/2 with the end term
     - -0.105 %
     - met3 0.30 um subcircuit, 100 um
     - 1 %
   * - low-frequency alpha and beta of the cells without end capacitors against sqrt(omega R'C'/2)
     - -0.055 %
     - met3 0.30 um subcircuit, 100 um, alpha
     - 1 %
   * - grid values of the fine decks against ten times the steps, fastest point of each source class
     - 0.062 % and 0.031 ps
     - met3 0.30 um, 1600 um (slew at 400 ohm, 15 ps and 1 fF; delay at 50 ohm, 10 ps and 1 fF)
     - 0.5 % and 0.2 ps
   * - grid values of the subcircuits and expanded SPEFs against ten times the steps, the same points
     - 0.0081 % and 0.0016 ps
     - met3 0.30 um subcircuit, 1600 um (the same two points)
     - 0.5 % and 0.2 ps

The Elmore and low-frequency targets use R' and C' regressed on the fine decks. A pi ladder's Elmore delay is exact, and the written cells' DC resistance and C1 agree with the regressed values within 1e-5, so the Elmore figure comes mostly from the ``INTEG`` measurement itself.

Claims
------

Both wires carry the default claims of ``zirc/claims.py``. The subcircuit is claimed for sources of 50 ohm and more with ramps of 10 ps to 2 ns, and for 1000 ohm and more with 8 ps to 2 ns. The SPEF is claimed for 400 ohm and more with 15 ps to 2 ns, and for 1000 ohm and more with 8 ps to 2 ns. Both claims cover loads of 1 to 50 fF and lengths up to 5000 um. No claim is narrowed. Both forms of both wires hold their claims and are published.

Unseen lengths
--------------

The worst errors at 100, 400, 1600 and 5000 um against the fine RLC deck, over the claimed points, with the point. Each length is simulated at 99 points: the proof grid of 27 and the SPEF grid of 78, which share 6. All 99 are claimed for the subcircuit and 87 for the SPEF. The SPEF columns give in parentheses the worst over all 99 points.

.. list-table::
   :header-rows: 1

   * - Wire and form
     - Delay (%)
     - Delay (ps)
     - Slew (%)
     - Slew (ps)
   * - met1 0.14 um subcircuit
     - 0.06 (400 um, 2000 ohm, 10 ps, 1 fF)
     - 0.04 (400 um, 50 ohm, 10 ps, 50 fF)
     - 0.21 (400 um, 1000 ohm, 8 ps, 1 fF)
     - 0.25 (400 um, 50 ohm, 10 ps, 50 fF)
   * - met1 0.14 um SPEF
     - 0.22 (400 um, 400 ohm, 100 ps, 50 fF); all 0.28
     - 0.04 (400 um, 800 ohm, 15 ps, 1 fF); all 0.27
     - 0.97 (400 um, 500 ohm, 15 ps, 10 fF); all 1.22
     - 0.46 (400 um, 400 ohm, 15 ps, 10 fF); all 1.25
   * - met3 0.30 um subcircuit
     - 0.18 (1600 um, 500 ohm, 100 ps, 10 fF)
     - 0.57 (1600 um, 50 ohm, 10 ps, 1 fF)
     - 1.09 (1600 um, 50 ohm, 10 ps, 50 fF)
     - 0.30 (400 um, 50 ohm, 10 ps, 50 fF)
   * - met3 0.30 um SPEF
     - 0.50 (1600 um, 400 ohm, 100 ps, 10 fF); all 0.50
     - 0.16 (400 um, 400 ohm, 15 ps, 10 fF); all 1.01
     - 1.37 (400 um, 400 ohm, 15 ps, 50 fF); all 15.74
     - 0.41 (400 um, 400 ohm, 15 ps, 10 fF); all 6.28

The bound is 5 % for points whose fine-deck value is 40 ps or more and 2 ps for the rest. Outside its claim the met3 SPEF misses the bound in slew at four points, all with the 50 ohm source and the 10 ps ramp: three at 1600 um (6.01 ps at 1 fF, 6.28 ps at 10 fF and 15.7 % at 50 fF) and one at 400 um (2.55 ps at 50 fF). These are reported and not judged, because a driver that strong uses the subcircuit.

At the 2 ns ramp, the slowest that the claims reach, the worst claimed errors were 0.028 % in delay (met3 0.30 um SPEF, 5000 um, 700 ohm, 50 fF) and 0.058 % in slew (met3 0.30 um SPEF, 5000 um, 1000 ohm, 50 fF), and under 0.001 ps at points under 40 ps.

Step of the grid decks
----------------------

Each grid deck runs one transient for each point, to the point's own settle time in at most 1000 steps. Each fine deck, subcircuit and expanded SPEF at an unseen length runs the fastest point of each source class again at ten times the steps, 144 rows in all. The worst movements are those of the table above, against the project's bounds of 0.5 % and 0.2 ps. A scratch run on the fine decks of an earlier run of the same sources reran the 2 ns points at 50, 400 and 3000 ohm on the fine decks of met1 0.14 um at 100 and 5000 um and met3 0.30 um at 100 um at ten times the steps, and none moved by more than 0.001 % or 0.0001 ps.
