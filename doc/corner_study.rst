Corner study
============

The stretch corner row holds the held error within 60 mV at ss_hot and ff_cold. The signed-off detector, biased by one resistor, reads +257.8 mV and -152.6 mV there after extraction (sign-off of commit b4fe948), because the held error rises by about 3.8 mV/K at tt while process and supply move it the other way at the two corners. This study measures how each bias current of the core moves the held error, maps which currents of chosen temperature shape meet the corner row together with acquisition, the supply current and the 3.0 V yield, and checks that map on the bench. It names the currents that the bandgap must deliver. It builds no bias network, and the signed-off detector is unchanged.

Every figure below comes from ``make levers JOBS=6`` on commit eb254fe, which runs ``minhold slope`` on the schematic and on the extracted layout and then ``minhold levers detector --kit sky130``. The lever runs are on the schematic of the committed sizing (trial 81). ``doc/corner_study_levers.csv``, ``doc/corner_study_points.csv``, ``doc/corner_study_checks.csv`` and ``doc/corner_study_map.png`` are written by that command, which names its commit in each CSV file.

Lever bench
-----------

The topology is drawn as a core and a bias. ``detector_core`` holds the pair, the charge mirror, the hold capacitor, the follower and the pull-up of node a, with the gates of MN4, MN7 and MN6 as the ports ``tail_bias``, ``pull_up_bias`` and ``follower_bias``, and the follower's source and body as ``src``. The signed-off ``detector`` ties ``src`` to ``out`` and all three gates to the resistor bias's one diode. The netlist writer draws both flat, so the rendered detector, its layout and the benches' probes of ``hold`` are as before (the layout of the committed sizing compared equal with KLayout's layout diff).

``benches/detector/levers.sp`` is a cell ``detector`` for study only. It contains the following ideal elements, which never enter a signed-off block.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Element
     - Function
   * - ``btail``, ``bpull``, ``bfollow``
     - A current of set 27 C value and quadratic temperature shape into a diode of MN5's size on each gate net
   * - ``bdrop``
     - A voltage of set 27 C value and linear coefficient from the follower's source down to ``out``

The capture, acquire, supply and droop benches run on it unchanged. With each current set to the resistor bias's own diode current at the corner, the lever bench reads as the resistor-biased detector within 0.5 mV of the readings' centre at tt, ss_hot and ff_cold (``test_lever_bench_at_the_resistor_bias_current_reads_as_the_resistor_bias``). Each reference diode is MN5's full size. A probe with diodes of 2 of MN5's 10 fingers, each carrying a fifth of the current, widened the acquire bench's gap at ss_hot from 9.0 mV to 30.6 mV, so acquisition gave no value there (commit 3132548 with only the diode changed). The 1 ns step of that bench couples into the gate nets, so each gate net of the bandgap-biased detector needs the stiffness of an MN5-size diode.

Levers
------

Each current, and MN2's width, was set to 0.9 and 1.1 times its value alone at every place. The slope is d(centre)/d(ln x), the centre being halfway between the highest and the lowest capture reading. The equations' slope comes from equations (1) to (17) with the same steps (``minhold.detector.lever_slope``). ``test_equations_predict_each_lever_slope`` holds the two to 15 % at tt, ss_hot and ff_cold by a fresh simulation.

.. list-table:: Slopes in V per ln x (equations in brackets)
   :header-rows: 1
   :widths: 16 10 20 20 20 20

   * - Place
     - I_R uA
     - Tail
     - Pull-up
     - Follower
     - MN2 width
   * - tt
     - 5.30
     - +0.452 (+0.449)
     - -0.110 (-0.108)
     - -0.066 (-0.067)
     - -0.424 (-0.394)
   * - ss_hot
     - 4.20
     - +0.526 (+0.530)
     - -0.132 (-0.130)
     - -0.083 (-0.083)
     - -0.496 (-0.467)
   * - ff_cold
     - 6.75
     - +0.405 (+0.395)
     - -0.092 (-0.090)
     - -0.057 (-0.057)
     - -0.374 (-0.345)
   * - ss_cold
     - 4.17
     - +0.320
     - -0.086
     - -0.051
     - -0.314
   * - ff_hot
     - 5.29
     - +0.571
     - -0.133
     - -0.087
     - -0.514
   * - ss_hot_low
     - 5.54
     - +0.607
     - -0.143
     - -0.088
     - -0.572
   * - ff_cold_high
     - 5.10
     - +0.352
     - -0.085
     - -0.053
     - -0.325
   * - tt_hot
     - 4.65
     - +0.548
     - -0.134
     - -0.085
     - -0.505
   * - tt_cold
     - 5.93
     - +0.382
     - -0.091
     - -0.055
     - -0.362

The tail is the strong lever. The pull-up and the follower work against it, so a rising current for both lowers the error when hot. A probe that changed finger counts gave -0.14 V for the pull-up and -0.13 V for the follower at tt, because each finger count also moved another device. Alone, the levers measure -0.110 V and -0.066 V. The series drop moves the centre by -0.9995 mV per mV at every place, as the follower's body tied to its source predicts.

The three currents together give +0.276 V at tt (the sum of their slopes). ``minhold slope``, which scales the bias resistor, gave +0.2751 V on the schematic and +0.2724 V on the extracted layout at tt, against +0.2689 V from the equations. At ss_hot it gave 0.3110 V and 0.3100 V, and at ff_cold 0.2557 V and 0.2456 V.

Acquisition, the acquire bench's gap and the supply current at 3.6 V were measured with the same steps at tt, ss_hot and ff_cold.

.. list-table:: d(ln acquisition)/d(ln x) and supply per unit ratio
   :header-rows: 1
   :widths: 14 12 12 12 12 12 14 12

   * - Corner
     - Time us
     - Tail
     - Pull-up
     - Follower
     - MN2 width
     - Supply uA
     - Tail, pull-up, follower uA
   * - tt
     - 0.325
     - -0.31
     - -0.23
     - 0.00
     - -0.45
     - 30.40
     - 9.55, 5.96, 14.88
   * - ss_hot
     - 0.614
     - -0.21
     - -0.27
     - -0.04
     - -0.48
     - 24.13
     - 7.58, 4.72, 11.81
   * - ff_cold
     - 0.181
     - -0.28
     - -0.14
     - -0.14
     - -0.47
     - 38.70
     - 12.16, 7.59, 18.93

The supply figures count three reference diodes, each carrying the resistor bias's current, where the signed-off detector has one. The series drop leaves hold where it is until MN2 is trimmed to centre the error again. With MN2 narrowed by the equations for each drop, ss_hot at 3.0 V and the 1.6 V peak gave the following.

.. list-table::
   :header-rows: 1

   * - Drop V
     - vdd - hold V
     - error_1v6_mv
     - error_mv
     - Acquisition us
   * - 0
     - 0.385
     - +250.8
     - +260.7
     - 0.614
   * - 0.05
     - 0.329
     - +257.3
     - +267.3
     - 0.648
   * - 0.1
     - 0.272
     - +264.1
     - +274.7
     - 0.688
   * - 0.2
     - 0.156
     - +279.9
     - +291.8
     - 0.778

The 1.6 V capture stayed whole down to 0.156 V across MP2, which the map takes as its least headroom.

Map
---

``minhold.cornermap`` predicts the figures of a bias from the measured slopes and the equations. A bias gives each current its 27 C value as a ratio to the resistor bias's current at tt and a temperature shape. The shape is either a quadratic through the ratios at -40 C and 125 C, moved by the passives as a current set by a high poly resistor, or a sum of PTAT/R and VEB/R or of PTAT/R and VGS/R with a given PTAT share. The basis currents are simulated at every place: R is one high poly resistor at the place's passives and temperature, VEB is the bandgap's PNP at a PTAT current of 2 uA at 27 C, and VGS is MN5 at the resistor bias's current of tt. No current follows the supply, and the bandgap's currents take the process only through VGS and VEB.

* The centre at each place moves by each current's slope times the equations' shape of that lever, scaled to the measured slope. The equations' cross terms of every pair of levers are added (the tail and MN2's width give -0.199 V per ln x ln w at tt), and so is the drop.
* MN2's width is then solved so that the centre at tt and 3.3 V stays where the resistor bias has it, as the sizing centres it, and its shift is added at every place. The error at a place is the larger of the shifted highest and lowest readings, sign kept.
* Acquisition and the supply current at each sign-off corner are powers and sums of the currents' ratios there, and MP2's headroom at ss_hot follows the shifts that act through the pair.
* The 3.0 V margin at tt takes the readings of the lever bench at tt and 3.0 V with the currents of 3.3 V (+11.2 mV and +1.4 mV). Its sigma adds three parts. The first is the resistor bias's mismatch sigma of 5.67 mV (the two-objective method in the reference table). The second is the bandgap op-amp's offset, one sigma of 5 mV, which moves every PTAT part together by 9.3 % (VT ln 8). The third is 1 % for each copy of a basis current, alone.

.. list-table:: Limits of the map
   :header-rows: 1
   :widths: 40 60

   * - Row
     - Limit
   * - corner_error at ss_hot and ff_cold
     - 60 mV, the specification's
   * - acquisition at tt, ss_hot and ff_cold
     - 1 us, the specification's
   * - supply_current at 3.6 V, all three corners
     - 40 uA, the specification's
   * - yield_3v0
     - a margin of 1.28 sigma, the specification's 90 %
   * - acquire bench's gap
     - 12 mV on the schematic, the optimiser's, which leaves room for extraction
   * - MP2's headroom at ss_hot
     - 0.156 V, the least that the trimmed drops reached with the 1.6 V capture whole
   * - spread of the currents
     - a factor of 1.6 from the resistor bias's at any sign-off corner, where the checks below agree
   * - series drop
     - not below zero at -40 C

The score of a bias is the largest of its figures as a fraction of its limit, less 1, so it is negative where every row holds. The search covered five families: any quadratic tail with a rising current shared by the pull-up and the follower, searched again at a fifth of the steps around its best; linear currents; the two sums with a free PTAT share for the tail and for the rising current; and constant currents with a series drop.

.. figure:: corner_study_map.png

   Left: the tail's ratios at 125 C and -40 C with the other currents of the best quadratic point. Green is where every row holds. The stars of the other checked points sit by their tail alone, and their other currents differ. Right: constant currents with a series drop, where no point holds.

The window of the tail is a rectangle, because the error at ss_hot follows the tail at 125 C alone and the error at ff_cold the tail at -40 C alone. With the other currents of the best quadratic point, the tail must fall to 0.55 to 0.64 of its 27 C value at 125 C and rise to 1.25 to 1.58 of it at -40 C. The corner row at ff_cold bounds the ratio at -40 C on both sides, and the corner row at ss_hot bounds the ratio at 125 C from above. Below 0.55 at 125 C the tail leaves the factor of 1.6 within which the map is trusted, though the row at ss_hot would allow 0.51. The sums of PTAT/R and VEB/R cross the window near its lower edge at -40 C.

Best point
----------

.. list-table:: Best point of each family (map)
   :header-rows: 1
   :widths: 12 9 22 22 9 9 9 8

   * - Family
     - Score
     - Tail: 27 C, -40 C, 125 C
     - Pull-up and follower
     - ss_hot mV
     - ff_cold mV
     - Supply uA
     - Margin
   * - quadratic
     - -0.191
     - 1.0, 1.28, 0.62
     - 1.0, 0.78, 1.08
     - +44.2
     - -48.5
     - 32.3
     - 2.24
   * - linear
     - -0.153
     - 1.0, 1.28, 0.59
     - 1.0, 0.795, 1.30
     - -38.8
     - -50.8
     - 32.6
     - 1.80
   * - PTAT/R and VEB/R
     - -0.146
     - 1.1, 1.29, 0.570
     - 1.0, 0.799, 1.252
     - -33.6
     - -50.8
     - 34.2
     - 1.76
   * - PTAT/R and VGS/R
     - -0.018
     - 0.8, 1.23, 0.671
     - 1.0, 0.702, 1.382
     - +29.1
     - -58.9
     - 30.9
     - 1.33
   * - drop only
     - +0.530
     - constant
     - constant
     - +91.8
     - -34.1
     - 34.4
     - 3.25

The quadratic point scores best, but its rising current peaks near 103 C and lies up to 0.094 off the nearest sum of PTAT/R and VEB/R, so no bandgap of the plan gives it. The best point is therefore the best sum of PTAT/R and VEB/R. Its tail is a CTAT copy less a PTAT copy (PTAT share -0.24), and the pull-up and the follower take the PTAT part alone (share 1.0). The VGS/R sums do worse, because MN5's VGS rises at ss and falls at ff, which moves the tail against the corner row at both corners.

.. list-table:: Currents that the bandgap must deliver, each into a diode of MN5's size
   :header-rows: 1
   :widths: 18 14 14 14 40

   * - Current
     - 27 C uA
     - at -40 C
     - at 125 C
     - Form
   * - tail (MN4)
     - 5.83
     - 1.294
     - 0.570
     - 1.24 VEB/R less 0.24 PTAT/R
   * - pull-up (MN7)
     - 5.30
     - 0.799
     - 1.252
     - PTAT/R
   * - follower (MN6)
     - 5.30
     - 0.799
     - 1.252
     - PTAT/R

MN2 is trimmed 1.107 times wider (2.99 um). On the lever bench, with each current set at each place and MN2 so trimmed, the best point reads as follows.

.. list-table:: Best point on the lever bench (map in brackets)
   :header-rows: 1
   :widths: 30 23 23 24

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - held error mV
     - +12.5 (+12.5)
     - -34.4 (-33.6)
     - -51.0 (-50.8)
   * - acquisition us
     - 0.305 (0.301)
     - 0.599 (0.557)
     - 0.175 (0.178)
   * - acquire gap mV
     - 5.3 (5.3)
     - 10.7 (9.5)
     - 3.7 (3.5)
   * - supply at 3.6 V uA
     - 31.4 (31.4)
     - 29.2 (29.3)
     - 34.2 (34.2)
   * - droop mV/ms, 1.0 V and 1.6 V, 27 C
     - 0.011, 0.008
     - 0.005, 0.005
     - 0.036, 0.025
   * - creep mV/ms, 0.6 V rest, 27 C
     - 0.011
     - 0.005
     - 0.036

MP2 keeps 0.637 V at ss_hot (0.636 V in the map). The crossings stay outside 60 mV: ss_cold -190.1 mV, ff_hot +110.6 mV, ss_hot_low +20.0 mV, ff_cold_high -124.3 mV, tt_hot +30.8 mV and tt_cold -124.1 mV. The corner row holds only at its own two corners, and process still moves the error at a fixed temperature.

The 3.0 V margin of the best point is 1.76 sigma in the map. The op-amp's offset dominates it, because the tail's PTAT share is negative and the rising currents' positive, so a PTAT error moves all three currents the same way in the error. The offset's sigma may be at most 7.0 mV for the yield row's 1.28 sigma and 2.7 mV for 3 sigma, against the plan's 5 mV. The bandgap's op-amp must therefore be sized or trimmed for an offset sigma near 2.5 mV, or the margin stays below what the optimiser's 293 of 300 needs. Each copy's mismatch, 1 % here, adds 5.7 mV of sigma through the tail, whose subtraction multiplies it, and 1.3 mV through the two rising currents.

The line budget follows from the same slopes. A current that moves by a fraction d between 3.0 V and 3.6 V moves the error by the slope times d. The best point leaves 9 mV to the corner row at ff_cold (3.6 V), where the rising currents move it by -0.149 V per ln, and 26 mV at ss_hot. The 0.3 % of each copy that the plan budgets moves the error by under 2 mV.

Checks
------

Three points of the map, the best quadratic, the best PTAT/R and VEB/R sum and the best PTAT/R and VGS/R sum, ran on the lever bench at every sign-off corner and crossing, with acquisition, the gap and the supply current at the three sign-off corners and droop and creep at 27 C. The tolerances are 10 mV on error_mv and the gap and 10 % on acquisition, the supply current and the headroom. 53 of the 57 figures of the map lie within them. The four outside all belong to the VGS/R point, whose tail falls to 0.8 and MN2 to 0.79 of its width, further than the map's cross terms reach. That point reads +16.9 mV at ss_hot against +29.1 mV in the map, 0.740 us of acquisition at ss_hot against 0.654 us, and 114.6 mV and 87.2 mV against 129.5 mV and 105.9 mV at ff_hot and ss_hot_low. Every checked figure of all three points meets its row on the bench, droop and creep included. ``tests/test_levers.py`` holds the committed table to these tolerances and lists the four as misses.

Attempts on the corner row
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Attempt
     - ss_hot mV
     - ff_cold mV
     - Where
   * - sizing alone, the optimiser's accepted trial 81
     - +257.8
     - -152.6
     - sign-off, extracted, commit b4fe948
   * - bias currents of the PTAT/R and VEB/R sum
     - -34.4
     - -51.0
     - lever bench, schematic, commit eb254fe
   * - series drop alone, constant currents
     - +91.8
     - -34.1
     - map, commit eb254fe

Sizing alone moved the corner error by a few millivolts (see the *Optimiser* document). Shaped currents meet the row with 9 mV to spare at ff_cold. A series drop alone does not, because a drop that stays positive at -40 C can rise by at most 1/67 of its 27 C value per kelvin, and 0.18 V at 1.45 %/K leaves +91.8 mV at ss_hot while taking MP2's headroom to 0.107 V. Where the currents meet the row, the drop is not needed.

What was run and what was not
-----------------------------

The lever runs, the map and its checks are on the schematic with ideal currents. The shared current's slope was compared with the extracted layout at tt, ss_hot and ff_cold, and no lever ran on the extracted layout alone. No Monte Carlo of the lever bench was run. The 3.0 V margin of a point is the map's estimate from the resistor bias's sigma and the budgets above, and the offset and copy mismatch were not applied on the bench. The bandgap and the bias network that makes these currents are not built, so the detector that they bias is in ``signoff/pending`` (``minhold:bandgap_bias``). The subtraction's own branches will add to the supply current, and the best point leaves 5.8 uA of the 40 uA row for them at ff_cold.
