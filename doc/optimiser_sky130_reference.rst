.. written by `minhold reference detector --kit sky130 --trials 100 --samples 32 --seed 1` on commit f207124; run it again rather than edit this file

.. list-table::
   :header-rows: 1

   * - Method
     - Yield at 3.0 V (Wilson 95 %)
     - Mean mV
     - Sigma mV
     - Margin sigma
     - tt mV
     - ss_hot mV
     - ff_cold mV
     - ss_cold mV
     - ff_hot mV
     - ss_hot_low mV
     - ff_cold_high mV
     - tt_hot mV
     - tt_cold mV
     - Acquisition ss_hot us
     - Current ff_cold uA
     - Area um2
   * - equations only, equation (17) as printed
     - 300 of 300 (0.987 to 1.000)
     - -6.6
     - 8.8
     - 9.57
     - 37.2
     - 291.6
     - -131.8
     - -313.8
     - 453.7
     - 388.8
     - -197.0
     - 360.2
     - -201.1
     - 0.703
     - 15.91
     - 8232
   * - typical only, least error at tt and 3.3 V (trial 68)
     - 300 of 300 (0.987 to 1.000)
     - -37.6
     - 5.9
     - 3.80
     - 5.6
     - 257.3
     - -161.1
     - -334.4
     - 420.9
     - 347.4
     - -222.2
     - 323.3
     - -227.6
     - 0.784
     - 12.94
     - 7998
   * - yield only, margin in sigmas at 3.0 V (trial 88)
     - 300 of 300 (0.987 to 1.000)
     - -26.5
     - 5.0
     - 6.67
     - 13.6
     - 276.6
     - -159.7
     - -323.5
     - 444.9
     - 355.3
     - -213.5
     - 343.6
     - -223.6
     - 0.719
     - 11.75
     - 7684
   * - yield and corner error (trial 81)
     - 300 of 300 (0.987 to 1.000)
     - -33.0
     - 5.7
     - 4.77
     - 12.6
     - 260.8
     - -151.4
     - -337.4
     - 427.0
     - 356.0
     - -216.7
     - 329.9
     - -222.9
     - 0.574
     - 25.19
     - 9302

Trials taken in turn, in the order of acceptance, each confirmed on its extracted netlist:

- trial 65, margin 4.92 sigma and corner error 270.9 mV in the study: refused on its extracted layout: acquisition gave no value, acquire_gap gave no value
- trial 81, margin 4.54 sigma and corner error 260.8 mV in the study: 300 of 300 passes (Wilson 0.987 to 1.000)

.. figure:: optimiser_sky130_front.png

   Corner error against the margin at 3.0 V of the two-objective study's feasible trials.

.. figure:: optimiser_sky130_histogram.png

   The worst reading of each of the 300 samples at tt and 3.0 V, for each method.
