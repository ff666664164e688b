Results
=======

The figures on this page come from ``python -m zirc run`` of 2026-12-20 at commit bc251eb, kit sky130A, corner tt, on the default set (met1 at 0.14 um and met3 at 0.30 um), from an empty build folder in a fresh clone on eight cores. The tables were copied from ``build/reports`` and the fit and fine-deck results of that run. The sample models in ``models/sky130A/tt`` were written by the same run.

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
   * - met1 0.14 um
     - R1, L1, C1
     - 160
     - 0.010 % (L)
   * - met3 0.30 um
     - R1, L1, R2, L2, C1
     - 640
     - 0.013 % (L)

met3 0.30 um keeps R2 and L2 because its resistance rises by 0.23 % up to 35 GHz in the conductor solution, past the 0.1 % agreement of the pair. Every fine deck of this run has 200 sections, except met1 at 5000 um with 206. The fit reads the input impedance from 1 MHz to 31.6 GHz at ten points per decade and at 35 GHz, the top of the band; in the run of 2ee1bb1 the band ended at 31.6 GHz. Between the two runs the percent rows moved by 0.002 percentage points or less (Elmore 0.111 to 0.112 %, unseen delay 0.477 to 0.479 %), and the picosecond rows by less than 0.01 ps.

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
     - met1 0.14 um, 50 um (met3: -0.0008 %); 50 and 200 um are short enough on both wires
     - 1 %
   * - Elmore delay against R'C'l^2/2 with the end term
     - -0.112 %
     - met3 0.30 um subcircuit, 100 um
     - 1 %
   * - low-frequency alpha and beta of the cells without end capacitors against sqrt(omega R'C'/2)
     - -0.055 %
     - met3 0.30 um subcircuit, 100 um, alpha
     - 1 %

The Elmore and low-frequency targets use R' and C' regressed on the fine decks. With the end capacitors left on, the low-frequency figure was 0.198 % in the run of 6adc31c.

Claims
------

Both wires carry the default claims of ``zirc/claims.py``. The subcircuit is claimed for sources of 50 ohm and more with ramps of 10 ps and more, and for 1000 ohm and more with 8 ps and more. The SPEF is claimed for 400 ohm and more with 15 ps and more, and for 1000 ohm and more with 8 ps and more. Both claims cover loads of 1 to 50 fF and lengths up to 5000 um. No claim is narrowed. Both forms of both wires hold their claims and are published.

Unseen lengths
--------------

The worst errors at 100, 400, 1600 and 5000 um against the fine RLC deck, over the claimed points, with the point. Each length is simulated at 69 points: the proof grid of 18 and the SPEF grid of 54, which share 3. All 69 are claimed for the subcircuit and 60 for the SPEF. The SPEF columns give in parentheses the worst over all 69 points.

.. list-table::
   :header-rows: 1

   * - Wire and form
     - Delay (%)
     - Delay (ps)
     - Slew (%)
     - Slew (ps)
   * - met1 0.14 um subcircuit
     - 0.29 (1600 um, 50 ohm, 10 ps, 1 fF)
     - 0.16 (400 um, 50 ohm, 10 ps, 50 fF)
     - 0.61 (1600 um, 50 ohm, 10 ps, 1 fF)
     - 0.31 (400 um, 50 ohm, 10 ps, 50 fF)
   * - met1 0.14 um SPEF
     - 0.21 (400 um, 400 ohm, 100 ps, 50 fF); all 0.30
     - 0.06 (400 um, 400 ohm, 15 ps, 1 fF); all 0.26
     - 0.89 (400 um, 500 ohm, 15 ps, 10 fF); all 1.32
     - 0.50 (400 um, 400 ohm, 15 ps, 10 fF); all 1.28
   * - met3 0.30 um subcircuit
     - 0.28 (1600 um, 1000 ohm, 8 ps, 1 fF)
     - 0.53 (1600 um, 50 ohm, 10 ps, 10 fF)
     - 0.99 (400 um, 800 ohm, 15 ps, 1 fF)
     - 0.68 (1600 um, 50 ohm, 10 ps, 1 fF)
   * - met3 0.30 um SPEF
     - 0.48 (1600 um, 500 ohm, 15 ps, 10 fF); all 0.48
     - 0.29 (400 um, 500 ohm, 15 ps, 1 fF); all 1.02
     - 1.44 (400 um, 400 ohm, 15 ps, 50 fF); all 15.31
     - 0.39 (400 um, 500 ohm, 15 ps, 10 fF); all 6.48

The bound is 5 % for points whose fine-deck value is 40 ps or more and 2 ps for the rest. Outside its claim the met3 SPEF misses the bound in slew at four points, all with the 50 ohm source and the 10 ps ramp: three at 1600 um (5.98 ps at 1 fF, 6.48 ps at 10 fF and 15.3 % at 50 fF) and one at 400 um (2.62 ps at 50 fF). These are reported and not judged; a driver that strong uses the subcircuit. In the run of 6adc31c the same points read 6.41, 6.60, 15.7 % and 2.75 ps, when the unseen decks held only the 18 points of the proof grid.

The transient step of a grid deck follows its slowest point, so the figures carry an error of their own. Eight points of met3 0.30 um at 1600 um were simulated each alone with 20000 steps, on the fine deck and the SPEF of this run. Their SPEF errors differ from those of the 69-point decks by up to 0.28 ps with the flow's settings, and by up to 0.20 ps with ``reltol`` 1e-4 (slew at 50 ohm, 10 ps and 1 fF: 6.01 ps alone, 5.98 ps in the flow's deck). This was a scratch run outside the flow, on the models of the run of 2026-12-20 at commit 2ee1bb1, and no figure on this page is corrected for it.
