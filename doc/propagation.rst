Propagation
===========

The propagation study of *High Frequency Electrical Properties of Copper Interconnects Patterned by Resolution Enhanced Lithography* (section 6.4.2) is repeated on the fine RLC deck of every built wire. gamma, alpha and beta are measured per unit length from 1 MHz to 100 GHz on one study line a decade, each as long as puts \|gamma\| l at 0.5 at the top of its band, so that beta l stays on the principal branch of the atanh. The separation frequency is the lowest frequency at which beta/alpha reaches 1.10. The frequency where omega L' equals R' is given beside it. Every frequency on this page, and every validity range derived from one, assumes the return at the substrate under the line, the largest L' of realistic return paths, so the separation frequencies are the lowest ones. *Method* describes the study lines, the checks and the derivation of the validity range.

The figures on this page come from ``make run`` of 2026-12-21 at commit a93fe4d, from an empty build folder in a fresh clone on six cores (``taskset -c 2-7``), with an empty home folder and ``PDK_ROOT`` unset, while a CI run used cores 0 and 1 of the same machine for its first minutes. The run was ``python -m zirc run`` of kit sky130A at corner tt on the default set of nine wires, then of kit ihp-sg13g2 at corner typ on its default set of eight wires. The figures were copied from ``build/reports/sky130A_tt_propagation.csv``, ``sky130A_tt_validity.csv``, ``ihp-sg13g2_typ_propagation.csv`` and ``ihp-sg13g2_typ_validity.csv`` of that run, and from the unseen reports and the SPEF headers of the same run where a sentence says so. The counts were taken from the same files. The reports folder also holds the plots of alpha and beta against frequency per wire and of the separation frequency against width per kit. The sky130A figures have the values that this page gave for ``make run`` of 2026-12-20 at commit 96cf0a7. The SG13G2 figures moved with the stack's bottom, which this run reads at the top of the ITF's ``Trench`` (*Results*, section 'The stack's bottom').

Separation frequencies and validity ranges
------------------------------------------

The closed form is 0.09545 R'/(2 pi L') with L' the low-frequency inductance of the conductor solution and R' from the kit's reference: the tech LEF on sky130A, the process specification on SG13G2. The project's own row ``fsep_formula`` holds the difference within 2 %. Z0 is sqrt(L'/C') and the time of flight sqrt(L'C') of the study line at 100 GHz.

A ramp (10 % to 90 %) of the least ramp or slower, where the least ramp is 0.35 over the separation frequency, keeps the line's response close to that of an RC line, but does not hold the unseen bound from every source. At the least ramp, sources of 1 ohm and 50 ohm put the SPEF's far-end slew outside the bound against the distributed line with its inductance on met3 0.30 um and Metal3 0.20 um, because a ramp of 0.35 over the separation frequency still excites the inductance. Those cases come from runs outside ``make run``, which this page does not repeat: the unseen grid has no ramp at any wire's least ramp (its ramps are 8, 10, 15, 100 and 2000 ps) and no source below 50 ohm, so the row ``spef_validity`` does not meet them. A SPEF is valid for a source of the least source resistance or more, 9 Z0, when the ramp is at least seven times the line's time of flight at its length, 7 l sqrt(L'C'). At that ramp the line is shorter than a twentieth of the wavelength at the ramp's knee frequency, the lumped limit of section 1.4 of the same thesis. The least ramp of the source condition grows with the length, so the tables give the time of flight per um, and each SPEF header states the least ramp at its own length. The met5 10 um SPEF, for example, states 18.1 ps at 400 um and 226 ps at 5000 um.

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

The closed form takes R' from the process specification, the sheet resistance target over the width. The tech-data extraction reads the same target, so the study's R' and the closed form's agree and the separation frequency lies within 0.025 % of the closed form on every wire. The frequency where omega L' equals R' lies above 100 GHz on Metal1 0.16 um, where it is taken from the conductor solution, and is read from the study lines on the other wires.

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
     - 17.5
     - 17.5
     - -0.013 %
     - 184 (conductor solution)
     - 84.4
     - 7.067
     - 760
     - 20
   * - Metal1 0.32 um
     - 9.524
     - 9.525
     - -0.004 %
     - 99.78
     - 76.9
     - 7.128
     - 692
     - 37
   * - Metal1 1.00 um
     - 3.978
     - 3.978
     - +0.005 %
     - 41.96
     - 58.1
     - 7.208
     - 523
     - 88
   * - Metal3 0.20 um
     - 8.928
     - 8.93
     - -0.025 %
     - 93.55
     - 107.3
     - 6.973
     - 966
     - 39
   * - Metal3 0.40 um
     - 4.79
     - 4.79
     - +0.0004 %
     - 50.18
     - 99.5
     - 7.01
     - 896
     - 73
   * - TopMetal2 2.00 um
     - 0.1339
     - 0.1339
     - -0.021 %
     - 1.407
     - 95.6
     - 6.177
     - 861
     - 2615
   * - TopMetal2 4.00 um
     - 0.07499
     - 0.075
     - -0.015 %
     - 0.7884
     - 84.3
     - 6.135
     - 758
     - 4667
   * - TopMetal2 10.00 um
     - 0.03837
     - 0.03838
     - -0.009 %
     - 0.4047
     - 64.6
     - 6.123
     - 582
     - 9121

Across the eight wires the bands met within 2.62e-5 % in gamma, and the Foster network of the fine deck followed the conductor solution within 0.80 % up to 100 GHz (Metal3 0.40 um, whose network is a single R and L because its resistance rises only 0.8 % by 100 GHz).

Validity range against the unseen grid
--------------------------------------

Every SPEF was simulated at the 99 points of the unseen grid at each of the four unseen lengths, and each delay and slew was compared with the fine deck: 792 values per wire. A value is inside the validity range when its point's ramp is at least the least ramp, or when its source is at least the least source and its ramp at least seven times the time of flight at its length. On met5 10 um and on the three TopMetal2 wires the least ramp lies above 2 ns, the slowest ramp of the grid, so only the source condition puts their values inside. The values inside must meet the unseen bound (the ratio of error to bound at most 1, row ``spef_validity``). No point of the grid lies at a wire's least ramp, where sources of 1 ohm and 50 ohm miss the bound (section 'Separation frequencies and validity ranges'), so the row does not judge the ramp condition at its edge. The values outside are reported and not judged, because the SPEF's claim and not its validity range is what the unseen rows judge.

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
     - 522
     - 0.246
     - 270
     - 0
     - none
   * - Metal1 0.32 um
     - 528
     - 0.416
     - 264
     - 1
     - 1600 um, rs50_tr10_cl1, slew 5.11 %
   * - Metal1 1.00 um
     - 534
     - 0.575
     - 258
     - 4
     - 1600 um, rs50_tr10_cl50, slew 13.1 %
   * - Metal3 0.20 um
     - 510
     - 0.439
     - 282
     - 2
     - 1600 um, rs50_tr10_cl1, slew 6.71 %
   * - Metal3 0.40 um
     - 516
     - 0.678
     - 276
     - 4
     - 1600 um, rs50_tr10_cl10, slew 5.49 ps
   * - TopMetal2 2.00 um
     - 204
     - 0.108
     - 588
     - 27
     - 5000 um, rs50_tr10_cl50, slew 23.2 ps
   * - TopMetal2 4.00 um
     - 252
     - 0.115
     - 540
     - 18
     - 5000 um, rs50_tr10_cl50, slew 23.7 ps
   * - TopMetal2 10.00 um
     - 348
     - 0.146
     - 444
     - 23
     - 5000 um, rs50_tr10_cl50, slew 29.7 ps

2922 of the 6336 values lie outside their ranges, and 79 of those miss the bound. The worst ratio inside is 0.678 (Metal3 0.40 um at 1600 um, 50 ohm, 100 ps, 50 fF, slew). Every miss lies outside its wire's validity range. 59 of the misses are at 50 ohm, 47 with a ramp of 10 ps and 12 with 100 ps. The other 20 are on TopMetal2, at 400 to 600 ohm with 10 or 15 ps. 18 of those are at 5000 um, beyond the 1600 um of the TopMetal2 SPEF claims, and two at 1600 um and 500 ohm with a 10 ps ramp, faster than the SPEF claim's 15 ps. TopMetal2 10 um at 5000 um and 600 ohm with 15 ps is the case that brought in the time-of-flight condition (*Method*, section 'Validity range of the SPEF'). Its source lies above the least source of 582 ohm, and its ramp below the 214 ps of seven times the time of flight that the staged SPEF of that length states in its header. In this run the SPEF is 4.69 % early in delay there at 1 fF (198.5 against 208.3 ps), within the bound, and 4.69 % at 10 fF as well. TopMetal2 at 10 um driven at 50 ohm and 10 ps is the other case of finding 3 of *Design review*. At 5000 um and 1 fF its SPEF is 12.9 ps early in delay (17.8 against 30.7 ps) and gives 34.1 ps of slew where the fine deck gives 7.34 ps, while the subcircuit is within 0.10 ps in delay and 0.23 ps in slew (figures of ``ihp-sg13g2_typ_unseen.csv``).

The SPEF claims and the validity ranges
---------------------------------------

The SPEF claims reach below the validity ranges on every wire of both kits. 2496 of the 6264 claimed SPEF values of sky130A and 1968 of the 5046 of SG13G2 lie outside their ranges. Most of them lie at 400 um and more, where a 15 ps ramp is shorter than seven times the time of flight on every wire. All of them meet the bound. The worst reach 0.552 of it on sky130A (met5 3.20 um at 5000 um, 500 ohm, 15 ps, 1 fF, slew) and 0.711 on SG13G2 (TopMetal2 4.0 um at 1600 um, 400 ohm, 15 ps, 50 fF, delay). On met5 10 um, for example, the SPEF's claim from 400 ohm and 15 ps lies below the range (413 ohm, with 18.1 ps at 400 um and 226 ps at 5000 um), and holds there by simulation (at 5000 um, 400 ohm, 15 ps and 1 fF it is within 0.66 % in delay and 1.13 % in slew). The range states where the propagation study alone puts the response close to RC, and its ramp condition does not hold the bound from every source. The claim states what the simulation of the unseen grid holds.
