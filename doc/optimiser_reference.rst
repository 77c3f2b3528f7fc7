.. written by `minhold reference detector --kit sky130 --trials 100 --samples 32 --seed 1` on commit 2e85a76; run it again rather than edit this file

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
   * - yield and corner error (trial 65)
     - 300 of 300 (0.987 to 1.000)
     - -32.1
     - 5.4
     - 5.17
     - 14.6
     - 270.9
     - -157.5
     - -324.7
     - 439.2
     - 357.3
     - -215.5
     - 337.8
     - -221.4
     - 0.538
     - 14.40
     - 8490

Trials confirmed in turn, in the order of acceptance:

- trial 65, margin 4.92 sigma and corner error 270.9 mV in the study: 300 of 300 passes (Wilson 0.987 to 1.000)

.. figure:: optimiser_front.png

   Corner error against the margin at 3.0 V of the two-objective study's feasible trials.

.. figure:: optimiser_histogram.png

   The worst reading of each of the 300 samples at tt and 3.0 V, for each method.
