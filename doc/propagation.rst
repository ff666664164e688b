Propagation
===========

The propagation study of *High Frequency Electrical Properties of Copper Interconnects Patterned by Resolution Enhanced Lithography* (section 6.4.2) is repeated on the fine RLC deck of every built wire. gamma, alpha and beta are measured per unit length from 1 MHz to 100 GHz on one study line a decade, each as long as puts \|gamma\| l at 0.5 at the top of its band, so that beta l stays on the principal branch of the atanh. The separation frequency is the lowest frequency at which beta/alpha reaches 1.10. The frequency where omega L' equals R' is given beside it. Every frequency on this page assumes the return at the substrate under the line, the largest L' of realistic return paths, so the separation frequencies are the lowest ones. *Method* describes the study lines, the checks and the derivation of the validity range.

The figures on this page come from ``make run`` (``python -m zirc run``) of 2026-12-20 at commit 41459ec, kit sky130A, corner tt, on the default set of nine wires, from an empty build folder in a fresh clone on six cores. They were copied from ``build/reports/sky130A_tt_propagation.csv`` and ``sky130A_tt_validity.csv`` of that run, which also holds the plots of alpha and beta against frequency per wire and of the separation frequency against width.

Separation frequencies and validity ranges
------------------------------------------

The closed form is 0.09545 R'/(2 pi L') with R' from the tech LEF and L' the low-frequency inductance of the conductor solution. On met5 the tech LEF gives 28.5 milliohm per square and Magic's tt style 29 milliohm, so the study's R' lies 1.75 % above the closed form's, and so does the separation frequency. The project's own row ``fsep_formula`` holds the difference within 2 %. The frequency where omega L' equals R' lies above 100 GHz on met1 at 0.14 and 0.28 um, where it is taken from the conductor solution, and is read from the study lines on the other wires. A SPEF is valid for a source of the least resistance or more at any ramp, or for a ramp (10 % to 90 %) of the least ramp or slower from any source.

.. list-table::
   :header-rows: 1

   * - Wire
     - Separation frequency (GHz)
     - Closed form (GHz)
     - Difference
     - omega L' = R' (GHz)
     - Z0 (ohm)
     - Least source (ohm)
     - Least ramp (ps)
   * - met1 0.14 um
     - 20.42
     - 20.43
     - -0.026 %
     - 214.6 (conductor solution)
     - 88.5
     - 797
     - 17
   * - met1 0.28 um
     - 11.03
     - 11.03
     - -0.011 %
     - 115.9 (conductor solution)
     - 83.4
     - 751
     - 32
   * - met1 1.00 um
     - 4.077
     - 4.078
     - -0.021 %
     - 42.96
     - 65.9
     - 593
     - 86
   * - met3 0.30 um
     - 3.7
     - 3.701
     - -0.023 %
     - 38.89
     - 86.6
     - 779
     - 95
   * - met3 0.60 um
     - 1.994
     - 1.994
     - +0.002 %
     - 20.96
     - 81.6
     - 734
     - 175
   * - met3 2.00 um
     - 0.7716
     - 0.7717
     - -0.019 %
     - 8.13
     - 64.9
     - 584
     - 454
   * - met5 1.60 um
     - 0.4701
     - 0.4621
     - +1.732 %
     - 4.941
     - 80.5
     - 725
     - 744
   * - met5 3.20 um
     - 0.2767
     - 0.2719
     - +1.748 %
     - 2.912
     - 69.5
     - 625
     - 1265
   * - met5 10.00 um
     - 0.1368
     - 0.1345
     - +1.752 %
     - 1.45
     - 45.9
     - 413
     - 2558

Across the nine wires the bands met within 2.6e-5 % in gamma, and the Foster network of the fine deck followed the conductor solution within 0.20 % up to 100 GHz (met1 0.28 um, whose network is a single R and L because its resistance rises only 0.2 % by 100 GHz).

Validity range against the unseen grid
--------------------------------------

Every SPEF was simulated at the 99 points of the unseen grid at each of the four unseen lengths, and each delay and slew was compared with the fine deck. The points inside the validity range must meet the unseen bound (the ratio of error to bound at most 1, row ``spef_validity``). The points outside are reported and not judged, because the SPEF's claim and not its validity range is what the unseen rows judge.

.. list-table::
   :header-rows: 1

   * - Wire
     - Values inside
     - Worst ratio inside
     - Values outside
     - Outside values that miss
     - Worst outside miss
   * - met1 0.14 um
     - 648
     - 0.199
     - 144
     - 0
     - none
   * - met1 0.28 um
     - 648
     - 0.400
     - 144
     - 0
     - none
   * - met1 1.00 um
     - 696
     - 0.591
     - 96
     - 4
     - 1600 um, rs50_tr10_cl50, slew 13.6 %
   * - met3 0.30 um
     - 648
     - 0.683
     - 144
     - 4
     - 1600 um, rs50_tr10_cl50, slew 15.7 %
   * - met3 0.60 um
     - 528
     - 0.093
     - 264
     - 11
     - 1600 um, rs50_tr10_cl50, slew 8.47 ps
   * - met3 2.00 um
     - 624
     - 0.159
     - 168
     - 16
     - 5000 um, rs50_tr10_cl1, slew 48.2 %
   * - met5 1.60 um
     - 528
     - 0.244
     - 264
     - 19
     - 5000 um, rs50_tr10_cl10, slew 34.4 ps
   * - met5 3.20 um
     - 576
     - 0.444
     - 216
     - 18
     - 5000 um, rs50_tr10_cl50, slew 37.9 ps
   * - met5 10.00 um
     - 648
     - 0.585
     - 144
     - 18
     - 5000 um, rs50_tr10_cl50, slew 44.4 ps

Every miss lies outside its wire's validity range, and every miss is at 50 ohm, with a ramp of 10 or 100 ps, which drives each wire harder than any driver that OpenSTA times. met5 at 10 um driven at 50 ohm and 10 ps is the case of design-review finding 3. At 5000 um and 1 fF its SPEF is 5.65 ps early in delay (28.7 against 34.4 ps) and gives 53.8 ps of slew where the fine deck gives 10.9 ps, while the subcircuit, which keeps L1, is within 0.04 ps in delay and 0.57 ps in slew. The validity range of met5 10 um starts at 413 ohm, so the SPEF's claim from 400 ohm and 15 ps reaches a little below it. The SPEF holds that claim by simulation (at 5000 um, 400 ohm, 15 ps and 1 fF it is within 0.65 % in delay and 1.13 % in slew).
