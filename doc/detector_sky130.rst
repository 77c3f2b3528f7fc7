.. written by `minhold datasheet detector --kit sky130` from build/signoff/detector_sky130; run it again rather than edit this file

Detector on sky130
==================

The detector holds the highest input voltage on a MIM capacitor and buffers it with a follower whose body is tied to its source. Its sizing comes from equations (1) to (17) of *CMOS Voltage Peak Detector* with the fitted device figures, aimed so that the 3.3 V error leaves the 3.0 V yield its margin.

The figures below were measured by ``signoff run signoff/detector_sky130.toml`` (signoff 1.6c, verdict PASS) on the sources of commit 1c308b9, on the netlist extracted from the layout unless a row says schematic.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 3.0 V to 3.6 V
   * - vss
     - ground
     - substrate
   * - in
     - input
     - signal whose peak is held, peaks of 1.0 V to 1.6 V
   * - out
     - output
     - held peak

Specification
-------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Condition
     - Value
     - Netlist
   * - Held-output error, Vout minus peak, peaks 1.0 to 1.6 V
     - -20 to 20 mV
     - tt
     - -6.994 mV
     - layout
   * - Monte Carlo yield, error within 60 mV, typical, 3.0 V
     - at least 0.9
     - tt vdd=3.0, mean of 100 samples
     - 1
     - layout
   * - Acquisition to within 20 mV, 1 V step into the hold capacitor
     - at most 1 us
     - tt
     - 0.3263 us
     - layout
   * - Acquisition to within 20 mV, 1 V step into the hold capacitor
     - at most 1 us
     - ss_hot
     - 0.7336 us
     - layout
   * - Acquisition to within 20 mV, 1 V step into the hold capacitor
     - at most 1 us
     - ff_cold
     - 0.1559 us
     - layout
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - tt temp=27 vpeak=1.0 vrest=0
     - 0.007957 mV/ms
     - layout
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - tt temp=27 vpeak=1.6 vrest=0
     - 0.005142 mV/ms
     - layout
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - ss_hot temp=27 vpeak=1.0 vrest=0
     - 0.002974 mV/ms
     - layout
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - ss_hot temp=27 vpeak=1.6 vrest=0
     - 0.001717 mV/ms
     - layout
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - ff_cold temp=27 vpeak=1.0 vrest=0
     - 0.03423 mV/ms
     - layout
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - ff_cold temp=27 vpeak=1.6 vrest=0
     - 0.02223 mV/ms
     - layout
   * - Supply current at 3.6 V
     - at most 40 uA
     - tt vdd=3.6
     - 14.04 uA
     - layout
   * - Supply current at 3.6 V
     - at most 40 uA
     - ss_hot vdd=3.6
     - 12.71 uA
     - layout
   * - Supply current at 3.6 V
     - at most 40 uA
     - ff_cold vdd=3.6
     - 16.09 uA
     - layout
   * - Area including the hold capacitor
     - at most 20000 um2
     - the bounding box of detector
     - 7706 um2
     - layout
   * - Held-output error at the slow and fast corners
     - -60 to 60 (stretch) mV
     - ss_hot
     - 256.5 mV
     - layout
   * - Held-output error at the slow and fast corners
     - -60 to 60 (stretch) mV
     - ff_cold
     - -154.2 mV
     - layout
   * - Creep of the held output with the input resting 0.4 V below a 1.0 V peak, 27 C
     - -1 to 1 (stretch) mV/ms
     - tt temp=27 vpeak=1.0 vrest=0.6
     - 0.007963 mV/ms
     - layout
   * - Creep of the held output with the input resting 0.4 V below a 1.0 V peak, 27 C
     - -1 to 1 (stretch) mV/ms
     - ss_hot temp=27 vpeak=1.0 vrest=0.6
     - 0.002974 mV/ms
     - layout
   * - Creep of the held output with the input resting 0.4 V below a 1.0 V peak, 27 C
     - -1 to 1 (stretch) mV/ms
     - ff_cold temp=27 vpeak=1.0 vrest=0.6
     - 0.03428 mV/ms
     - layout

Stretch rows gate nothing. The run printed:

- stretch row corner_error, missed: 256.543 mV (at least -60, at most 60) at ss_hot; 2 values from -154.2 to 256.54, 2 outside
- stretch row creep_near_peak, met: 0.0342761 mV/ms (at least -1, at most 1) at ff_cold temp=27 vpeak=1.0 vrest=0.6; 3 values from 0.0029744 to 0.034276
