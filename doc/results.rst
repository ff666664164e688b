Results
=======

The figures on this page come from ``python -m zirc run`` of 2026-12-20 at commit 6adc31c, kit sky130A, corner tt, on the default set (met1 at 0.14 um and met3 at 0.30 um). The tables were copied from ``build/reports`` and the fit results of that run. The sample models in ``models/sky130A/tt`` were written by the same run. That run used eight cores. The wires bench of the CI run of the same commit on two cores (``taskset -c 0,1``) wrote the same models and reports to every printed digit, because every zirc process runs numpy's BLAS on one thread.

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
     - Separation frequency (GHz)
     - Z0 (ohm)
     - SPEF validity range
   * - met1 0.14 um
     - R1, L1, C1
     - 160
     - 0.015 % (L)
     - 20.4
     - 88.5
     - source of 88.5 ohm or more, ramp of 17.1 ps or more
   * - met3 0.30 um
     - R1, L1, R2, L2, C1
     - 640
     - 0.014 % (L)
     - 3.70
     - 86.6
     - source of 86.6 ohm or more, ramp of 94.6 ps or more

met3 0.30 um keeps R2 and L2 because its resistance rises by 0.23 % up to 35 GHz in the conductor solution, past the 0.1 % agreement of the pair. The separation frequency here is the closed form 0.09545 R'/(2 pi L') of the cell's R' and L' at 1 MHz, with the substrate as the return, which gives the lowest separation frequency of realistic returns. Every fine deck of this run has 200 sections, except met1 at 5000 um with 206.

Unseen lengths
--------------

The worst errors at 100, 400, 1600 and 5000 um against the fine RLC deck. The SPEF columns give the points inside its validity range and, in parentheses, all 72 points of each wire.

.. list-table::
   :header-rows: 1

   * - Wire and form
     - Delay (%)
     - Delay (ps)
     - Slew (%)
     - Slew (ps)
   * - met1 0.14 um subcircuit
     - 0.24
     - 0.11
     - 0.29
     - 0.29
   * - met1 0.14 um SPEF
     - 0.19 (0.30)
     - 0.03 (0.29)
     - 0.44 (1.09)
     - none inside (1.35)
   * - met3 0.30 um subcircuit
     - 0.17
     - 0.54
     - 1.21
     - 0.98
   * - met3 0.30 um SPEF
     - 0.19 (0.28)
     - 0.02 (1.03)
     - 0.84 (15.73)
     - none inside (6.60)

The bound is 5 % for points whose fine-deck value is 40 ps or more and 2 ps for the rest. The met3 SPEF misses it in slew at four points outside its validity range, all with the 50 ohm source and the 10 ps ramp: three at 1600 um (6.41 ps at 1 fF, 6.60 ps at 10 fF and 15.7 % at 50 fF) and one at 400 um (2.75 ps at 50 fF). It is therefore withheld and stands in ``signoff/pending``. The met1 SPEF meets it at every point and is published.

The Elmore delay of the written ladders is within 0.11 % of R'C'l^2/2 with the end term, and the low-frequency alpha and beta are within 0.20 % of sqrt(omega R'C'/2), both with the tech LEF R' and C'.
