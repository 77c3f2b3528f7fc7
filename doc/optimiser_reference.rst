.. written by `minhold reference detector --kit sky130 --trials 100 --samples 32 --seed 1` on commit 3f59373; run it again rather than edit this file

.. list-table::
   :header-rows: 1

   * - Method
     - Yield at 3.0 V (Wilson 95 %)
     - Mean mV
     - Sigma mV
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
     - -5.9
     - 8.7
     - 37.3
     - 296.1
     - -129.2
     - -325.4
     - 486.7
     - 399.3
     - -197.9
     - 379.0
     - -207.1
     - 0.698
     - 16.07
     - 7829
   * - typical only, least error at tt and 3.3 V (trial 0)
     - 300 of 300 (0.987 to 1.000)
     - -37.8
     - 5.0
     - 5.7
     - 258.8
     - -157.2
     - -348.0
     - 447.1
     - 356.0
     - -222.1
     - 340.2
     - -233.7
     - 0.673
     - 16.07
     - 7829
   * - yield only, normal-fit yield at 3.0 V (trial 79)
     - 300 of 300 (0.987 to 1.000)
     - -27.6
     - 4.9
     - 14.4
     - 284.3
     - -158.9
     - -327.4
     - 480.2
     - 366.4
     - -214.3
     - 361.4
     - -226.2
     - 0.679
     - 10.00
     - 7856
   * - yield and corner error (trial 83)
     - 300 of 300 (0.987 to 1.000)
     - -41.0
     - 4.8
     - -8.0
     - 253.9
     - -159.0
     - -351.0
     - 439.5
     - 351.9
     - -224.3
     - 335.3
     - -236.0
     - 0.699
     - 17.18
     - 11685

Points of the front confirmed in turn, least corner error first:

- trial 83, corner error 253.9 mV in the study: 300 of 300 passes (Wilson 0.987 to 1.000)

.. figure:: optimiser_front.png

   Corner error against the normal-fit yield of the two-objective study's feasible trials.

.. figure:: optimiser_histogram.png

   The worst reading of each of the 300 samples at tt and 3.0 V, for each method.
