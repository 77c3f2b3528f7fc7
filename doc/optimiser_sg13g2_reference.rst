.. written by `minhold reference detector --kit ihp-sg13g2 --trials 100 --samples 32 --seed 1` on commit 5809672; run it again rather than edit this file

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
     - 123 of 300 (0.356 to 0.466)
     - 60.7
     - 3.6
     - -0.20
     - 92.0
     - 320.6
     - 48.2
     - -176.8
     - 816.4
     - 482.9
     - -58.3
     - 488.8
     - -56.1
     - 0.532
     - 15.93
     - 7698
   * - typical only, least error at tt and 3.3 V (trial 79)
     - 300 of 300 (0.987 to 1.000)
     - -31.3
     - 3.4
     - 8.38
     - -4.7
     - 193.6
     - -46.8
     - -241.4
     - 533.7
     - 332.1
     - -127.4
     - 312.0
     - -132.0
     - 0.715
     - 18.78
     - 13299
   * - yield only, margin in sigmas at 3.0 V (trial 92)
     - 300 of 300 (0.987 to 1.000)
     - -29.3
     - 2.9
     - 10.66
     - 5.6
     - 202.0
     - -47.0
     - -239.9
     - 574.6
     - 329.9
     - -125.4
     - 326.9
     - -132.0
     - 0.677
     - 13.37
     - 9630
   * - yield and corner error (trial 73)
     - 300 of 300 (0.987 to 1.000)
     - -40.3
     - 2.7
     - 7.19
     - -14.8
     - 174.7
     - -54.8
     - -247.2
     - 460.3
     - 302.5
     - -133.3
     - 278.8
     - -139.2
     - 0.792
     - 20.06
     - 10473

Trials taken in turn, in the order of acceptance, each confirmed on its schematic:

- trial 73, margin 8.22 sigma and corner error 163.9 mV in the study: 300 of 300 passes (Wilson 0.987 to 1.000), margin 7.19 sigma

.. figure:: optimiser_sg13g2_front.png

   Corner error against the margin at 3.0 V of the two-objective study's feasible trials.

.. figure:: optimiser_sg13g2_histogram.png

   The worst reading of each of the 300 samples at tt and 3.0 V, for each method.
