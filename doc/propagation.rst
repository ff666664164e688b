Propagation
===========

The propagation study of *High Frequency Electrical Properties of Copper Interconnects Patterned by Resolution Enhanced Lithography* (section 6.4.2) is repeated on the fine RLC deck of every built wire. gamma, alpha and beta are measured per unit length from 1 MHz to 100 GHz on one study line a decade, each as long as puts \|gamma\| l at 0.5 at the top of its band, so that beta l stays on the principal branch of the atanh. The separation frequency is the lowest frequency at which beta/alpha reaches 1.10. The frequency where omega L' equals R' is given beside it. Every frequency on this page, and every validity range derived from one, assumes the return at the substrate under the line, the largest L' of realistic return paths, so the separation frequencies are the lowest ones. *Method* describes the study lines, the checks and the derivation of the validity range.

The figures on this page come from ``make run`` of 2026-12-20 at commit 96cf0a7, from an empty build folder in a fresh clone on two cores, with an empty home folder and ``PDK_ROOT`` unset: ``python -m zirc run`` of kit sky130A at corner tt on the default set of nine wires, then of kit ihp-sg13g2 at corner typ on its default set of eight wires. They were copied from ``build/reports/sky130A_tt_propagation.csv``, ``sky130A_tt_validity.csv``, ``ihp-sg13g2_typ_propagation.csv`` and ``ihp-sg13g2_typ_validity.csv`` of that run, and from the unseen reports and the SPEF headers of the same run where a sentence says so. The counts were taken from the same files. The reports folder also holds the plots of alpha and beta against frequency per wire and of the separation frequency against width per kit.

Separation frequencies and validity ranges
------------------------------------------

The closed form is 0.09545 R'/(2 pi L') with L' the low-frequency inductance of the conductor solution and R' from the kit's reference: the tech LEF on sky130A, the process specification on SG13G2. The project's own row ``fsep_formula`` holds the difference within 2 %. Z0 is sqrt(L'/C') and the time of flight sqrt(L'C') of the study line at 100 GHz.

A SPEF is valid for a ramp (10 % to 90 %) of the least ramp or slower from any source, where the least ramp is 0.35 over the separation frequency. It is also valid for a source of the least source resistance or more, 9 Z0, when the ramp is at least seven times the line's time of flight at its length, 7 l sqrt(L'C'). At that ramp the line is shorter than a twentieth of the wavelength at the ramp's knee frequency, the lumped limit of section 1.4 of the same thesis. The least ramp of the source condition grows with the length, so the tables give the time of flight per um, and each SPEF header states the least ramp at its own length. The met5 10 um SPEF, for example, states 18.1 ps at 400 um and 226 ps at 5000 um.

sky130A, corner tt
~~~~~~~~~~~~~~~~~~

On met5 the tech LEF gives 28.5 milliohm per square and Magic's tt style 29 milliohm, so the study's R' lies 1.75 % above the closed form's, and so does the separation frequency. The frequency where omega L' equals R' lies above 100 GHz on met1 at 0.14 and 0.28 um, where it is taken from the conductor solution, and is read from the study lines on the other wires.

.. list-table::
   :header-rows: 1

   * - Wire
     - Separation frequency (GHz)
     - Closed form (GHz)
     - Difference
     - omega L' = R' (GHz)
     - Z0 (ohm)
     - Time of flight (fs/um)
     - Least source (ohm)
     - Least ramp (ps)
   * - met1 0.14 um
     - 20.42
     - 20.43
     - -0.026 %
     - 214.6 (conductor solution)
     - 88.5
     - 7.502
     - 797
     - 17
   * - met1 0.28 um
     - 11.03
     - 11.03
     - -0.011 %
     - 115.9 (conductor solution)
     - 83.4
     - 7.371
     - 751
     - 32
   * - met1 1.00 um
     - 4.077
     - 4.078
     - -0.021 %
     - 42.96
     - 65.9
     - 7.048
     - 593
     - 86
   * - met3 0.30 um
     - 3.7
     - 3.701
     - -0.023 %
     - 38.89
     - 86.6
     - 7.419
     - 779
     - 95
   * - met3 0.60 um
     - 1.994
     - 1.994
     - +0.002 %
     - 20.96
     - 81.6
     - 7.292
     - 734
     - 175
   * - met3 2.00 um
     - 0.7716
     - 0.7717
     - -0.019 %
     - 8.13
     - 64.9
     - 6.927
     - 584
     - 454
   * - met5 1.60 um
     - 0.4701
     - 0.4621
     - +1.732 %
     - 4.941
     - 80.5
     - 7.071
     - 725
     - 744
   * - met5 3.20 um
     - 0.2767
     - 0.2719
     - +1.748 %
     - 2.912
     - 69.5
     - 6.804
     - 625
     - 1265
   * - met5 10.00 um
     - 0.1368
     - 0.1345
     - +1.752 %
     - 1.45
     - 45.9
     - 6.471
     - 413
     - 2558

Across the nine wires the bands met within 2.6e-5 % in gamma, and the Foster network of the fine deck followed the conductor solution within 0.20 % up to 100 GHz (met1 0.28 um, whose network is a single R and L because its resistance rises only 0.2 % by 100 GHz).

ihp-sg13g2, corner typ
~~~~~~~~~~~~~~~~~~~~~~

The closed form takes R' from the process specification, the sheet resistance target over the width. The tech-data extraction reads the same target, so the study's R' and the closed form's agree and the separation frequency lies within 0.022 % of the closed form on every wire. The frequency where omega L' equals R' lies above 100 GHz on Metal1 0.16 um, where it is taken from the conductor solution, and is read from the study lines on the other wires.

.. list-table::
   :header-rows: 1

   * - Wire
     - Separation frequency (GHz)
     - Closed form (GHz)
     - Difference
     - omega L' = R' (GHz)
     - Z0 (ohm)
     - Time of flight (fs/um)
     - Least source (ohm)
     - Least ramp (ps)
   * - Metal1 0.16 um
     - 16.04
     - 16.05
     - -0.020 %
     - 168.6 (conductor solution)
     - 90.4
     - 7.203
     - 813
     - 22
   * - Metal1 0.32 um
     - 8.669
     - 8.67
     - -0.008 %
     - 90.83
     - 82.8
     - 7.273
     - 745
     - 40
   * - Metal1 1.00 um
     - 3.531
     - 3.531
     - -0.020 %
     - 37.19
     - 63.9
     - 7.389
     - 575
     - 99
   * - Metal3 0.20 um
     - 8.662
     - 8.663
     - -0.010 %
     - 90.76
     - 109.9
     - 7.022
     - 989
     - 40
   * - Metal3 0.40 um
     - 4.636
     - 4.637
     - -0.020 %
     - 48.58
     - 102.1
     - 7.063
     - 918
     - 75
   * - TopMetal2 2.00 um
     - 0.1326
     - 0.1326
     - -0.009 %
     - 1.393
     - 96.4
     - 6.191
     - 868
     - 2640
   * - TopMetal2 4.00 um
     - 0.07416
     - 0.07418
     - -0.022 %
     - 0.7797
     - 85.1
     - 6.151
     - 766
     - 4719
   * - TopMetal2 10.00 um
     - 0.03785
     - 0.03785
     - -0.002 %
     - 0.3991
     - 65.4
     - 6.143
     - 588
     - 9247

Across the eight wires the bands met within 2.7e-5 % in gamma, and the Foster network of the fine deck followed the conductor solution within 0.79 % up to 100 GHz (Metal3 0.40 um, whose network is a single R and L because its resistance rises only 0.8 % by 100 GHz).

Validity range against the unseen grid
--------------------------------------

Every SPEF was simulated at the 99 points of the unseen grid at each of the four unseen lengths, and each delay and slew was compared with the fine deck: 792 values per wire. A value is inside the validity range when its point's ramp is at least the least ramp, or when its source is at least the least source and its ramp at least seven times the time of flight at its length. On met5 10 um and on the three TopMetal2 wires the least ramp lies above 2 ns, the slowest ramp of the grid, so only the source condition puts their values inside. The values inside must meet the unseen bound (the ratio of error to bound at most 1, row ``spef_validity``). The values outside are reported and not judged, because the SPEF's claim and not its validity range is what the unseen rows judge.

sky130A, corner tt
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Wire
     - Values inside
     - Worst ratio inside
     - Values outside
     - Outside values that miss
     - Worst outside miss
   * - met1 0.14 um
     - 522
     - 0.195
     - 270
     - 0
     - none
   * - met1 0.28 um
     - 522
     - 0.398
     - 270
     - 0
     - none
   * - met1 1.00 um
     - 534
     - 0.589
     - 258
     - 4
     - 1600 um, rs50_tr10_cl50, slew 13.6 %
   * - met3 0.30 um
     - 522
     - 0.679
     - 270
     - 4
     - 1600 um, rs50_tr10_cl50, slew 15.7 %
   * - met3 0.60 um
     - 372
     - 0.089
     - 420
     - 11
     - 1600 um, rs50_tr10_cl50, slew 8.48 ps
   * - met3 2.00 um
     - 420
     - 0.114
     - 372
     - 16
     - 5000 um, rs50_tr10_cl1, slew 48.3 %
   * - met5 1.60 um
     - 372
     - 0.113
     - 420
     - 19
     - 5000 um, rs50_tr10_cl10, slew 34.4 ps
   * - met5 3.20 um
     - 396
     - 0.111
     - 396
     - 18
     - 5000 um, rs50_tr10_cl50, slew 37.9 ps
   * - met5 10.00 um
     - 402
     - 0.105
     - 390
     - 18
     - 5000 um, rs50_tr10_cl50, slew 44.4 ps

3066 of the 7128 values lie outside their ranges, and 90 of those miss the bound. The worst ratio inside is 0.679 (met3 0.30 um at 5000 um, 50 ohm, 100 ps, 1 fF, slew). Every miss lies outside its wire's validity range, and every miss is at 50 ohm, with a ramp of 10 or 100 ps, which drives each wire harder than any driver that OpenSTA times. met5 at 10 um driven at 50 ohm and 10 ps is the case of finding 3 of *Design review*. At 5000 um and 1 fF its SPEF is 5.64 ps early in delay (28.7 against 34.4 ps) and gives 53.8 ps of slew where the fine deck gives 10.9 ps, while the subcircuit, which keeps L1, is within 0.03 ps in delay and 0.59 ps in slew (figures of ``sky130A_tt_unseen.csv``).

ihp-sg13g2, corner typ
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Wire
     - Values inside
     - Worst ratio inside
     - Values outside
     - Outside values that miss
     - Worst outside miss
   * - Metal1 0.16 um
     - 516
     - 0.264
     - 276
     - 0
     - none
   * - Metal1 0.32 um
     - 522
     - 0.451
     - 270
     - 2
     - 1600 um, rs50_tr10_cl1, slew 5.86 %
   * - Metal1 1.00 um
     - 534
     - 0.676
     - 258
     - 4
     - 1600 um, rs50_tr10_cl50, slew 6.05 ps
   * - Metal3 0.20 um
     - 510
     - 0.450
     - 282
     - 3
     - 1600 um, rs50_tr10_cl1, slew 7.09 %
   * - Metal3 0.40 um
     - 510
     - 0.690
     - 282
     - 4
     - 1600 um, rs50_tr10_cl10, slew 5.66 ps
   * - TopMetal2 2.00 um
     - 204
     - 0.110
     - 588
     - 26
     - 5000 um, rs50_tr10_cl50, slew 23.0 ps
   * - TopMetal2 4.00 um
     - 252
     - 0.118
     - 540
     - 17
     - 5000 um, rs50_tr10_cl50, slew 23.6 ps
   * - TopMetal2 10.00 um
     - 348
     - 0.145
     - 444
     - 21
     - 5000 um, rs50_tr10_cl50, slew 29.5 ps

2940 of the 6336 values lie outside their ranges, and 77 of those miss the bound. The worst ratio inside is 0.690 (Metal3 0.40 um at 1600 um, 50 ohm, 100 ps, 50 fF, slew). Every miss lies outside its wire's validity range. 61 of the misses are at 50 ohm, 49 with a ramp of 10 ps and 12 with 100 ps. The other 16 are on TopMetal2, at 400 to 600 ohm with 10 or 15 ps: 15 at 5000 um, beyond the 1600 um of the TopMetal2 SPEF claims, and one at 1600 um and 500 ohm with a 10 ps ramp, faster than the SPEF claim's 15 ps. Two of them are TopMetal2 10 um at 5000 um and 600 ohm with 15 ps, at 1 and 10 fF: their source lies above the least source of 588 ohm, and their ramp below the 215 ps of seven times the time of flight that the staged SPEF of that length states in its header. There the SPEF is 5.04 % early in delay at 1 fF (196.9 against 207.3 ps), the case that brought in the time-of-flight condition (*Method*, section 'Validity range of the SPEF'). TopMetal2 at 10 um driven at 50 ohm and 10 ps is the other case of finding 3 of *Design review*. At 5000 um and 1 fF its SPEF is 13.1 ps early in delay (17.6 against 30.8 ps) and gives 33.9 ps of slew where the fine deck gives 7.30 ps, while the subcircuit is within 0.10 ps in delay and 0.23 ps in slew (figures of ``ihp-sg13g2_typ_unseen.csv``).

The SPEF claims and the validity ranges
---------------------------------------

The SPEF claims reach below the validity ranges on every wire of both kits. 2496 of the 6264 claimed SPEF values of sky130A and 1986 of the 5046 of SG13G2 lie outside their ranges. Most of them lie at 400 um and more, where a 15 ps ramp is shorter than seven times the time of flight on every wire. All of them meet the bound. The worst reach 0.552 of it on sky130A (met5 3.20 um at 5000 um, 500 ohm, 15 ps, 1 fF, slew) and 0.685 on SG13G2 (TopMetal2 4.0 um at 1600 um, 400 ohm, 15 ps, 50 fF, delay). On met5 10 um, for example, the SPEF's claim from 400 ohm and 15 ps lies below the range (413 ohm, with 18.1 ps at 400 um and 226 ps at 5000 um), and holds there by simulation (at 5000 um, 400 ohm, 15 ps and 1 fF it is within 0.66 % in delay and 1.13 % in slew). The range states where the RC form can be trusted from the propagation study alone. The claim states what the simulation of the unseen grid holds.
