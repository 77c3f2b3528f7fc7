.. written by `minhold datasheet detector --kit ihp-sg13g2` from build/signoff/detector_sg13g2; run it again rather than edit this file

Detector on ihp-sg13g2
======================

The detector holds the highest input voltage on a MIM capacitor and buffers it with a follower whose body is tied to its source. Its sizing is trial 73 of the optimiser's study detector_sg13g2_both_seed1_samples32 (sampler seed 1, 100 trials of 32 samples), which refined the sizing of equations (1) to (17) of *CMOS Voltage Peak Detector* for the 3.0 V yield and the error at the extreme corners. It came from group 2 of the acceptance order, with a margin of 8.22 sigma in the study, and was the first to pass 300 of 300 fresh samples on the schematic at tt and 3.0 V (Wilson 0.987 to 1.000). The reference run of the *Optimiser* document compares it with the methods that it replaces. After the study, `minhold size detector --kit ihp-sg13g2 --refresh` set RZ, which the study did not have, from the equations, so the confirmation above ran on the trial before that change.

The figures below were measured by ``signoff run signoff/detector_sg13g2.toml`` (signoff 1.6c, verdict OPEN) on the sources of commit 533292c, on the schematic, because the layout is a later release.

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
     - held peak, measured with 2 pF and no DC current in every figure below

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
     - -15.77 mV
     - schematic
   * - Monte Carlo yield, error within 60 mV, typical, 3.0 V
     - at least 0.9
     - tt vdd=3.0, mean of 100 samples
     - 1
     - schematic
   * - Acquisition to within 20 mV, 1 V step into the hold capacitor
     - at most 1 us
     - tt
     - 0.6763 us
     - schematic
   * - Acquisition to within 20 mV, 1 V step into the hold capacitor
     - at most 1 us
     - ss_hot
     - 0.9723 us
     - schematic
   * - Acquisition to within 20 mV, 1 V step into the hold capacitor
     - at most 1 us
     - ff_cold
     - 0.4523 us
     - schematic
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - tt temp=27 vpeak=1.0 vrest=0
     - 0.03126 mV/ms
     - schematic
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - tt temp=27 vpeak=1.6 vrest=0
     - 0.02958 mV/ms
     - schematic
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - ss_hot temp=27 vpeak=1.0 vrest=0
     - 0.006333 mV/ms
     - schematic
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - ss_hot temp=27 vpeak=1.6 vrest=0
     - 0.005577 mV/ms
     - schematic
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - ff_cold temp=27 vpeak=1.0 vrest=0
     - 0.176 mV/ms
     - schematic
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - ff_cold temp=27 vpeak=1.6 vrest=0
     - 0.1369 mV/ms
     - schematic
   * - Supply current at 3.6 V
     - at most 40 uA
     - tt vdd=3.6
     - 17.6 uA
     - schematic
   * - Supply current at 3.6 V
     - at most 40 uA
     - ss_hot vdd=3.6
     - 17.99 uA
     - schematic
   * - Supply current at 3.6 V
     - at most 40 uA
     - ff_cold vdd=3.6
     - 20.06 uA
     - schematic
   * - Held-output error at the slow and fast corners
     - -60 to 60 (stretch) mV
     - ss_hot
     - 173.9 mV
     - schematic
   * - Held-output error at the slow and fast corners
     - -60 to 60 (stretch) mV
     - ff_cold
     - -55.82 mV
     - schematic
   * - Creep of the held output with the input resting 0.4 V below a 1.0 V peak, 27 C
     - -1 to 1 (stretch) mV/ms
     - tt temp=27 vpeak=1.0 vrest=0.6
     - 0.03126 mV/ms
     - schematic
   * - Creep of the held output with the input resting 0.4 V below a 1.0 V peak, 27 C
     - -1 to 1 (stretch) mV/ms
     - ss_hot temp=27 vpeak=1.0 vrest=0.6
     - 0.006333 mV/ms
     - schematic
   * - Creep of the held output with the input resting 0.4 V below a 1.0 V peak, 27 C
     - -1 to 1 (stretch) mV/ms
     - ff_cold temp=27 vpeak=1.0 vrest=0.6
     - 0.176 mV/ms
     - schematic

Every bench loads out with 2 pF and draws no DC current from it, so the figures hold for that load only. No bench reads a larger capacitance, and the follower's output falls with a DC current drawn from it (see the notes). The rows' benches apply these inputs:

- Held-output error, Vout minus peak, peaks 1.0 to 1.6 V: out read 20 us after each pulse ends: pulses to 1.0, 1.3, 1.6 and 1.2 V, each ten times, and pulses 10, 15 and 20 mV above a held peak, all rising and falling at 50 mV/us, and, on two more detectors from rest, peaks of 1.0, 1.3 and 1.6 V in turn, each reached by a 1 ns step and left by a 1 ns fall, and a 1.0 V peak with a rise and a fall of 1 us, each with a 10 us top.
- Monte Carlo yield, error within 60 mV, typical, 3.0 V: the held-error row's inputs; each sample's three detectors draw their own mismatch, and the sample counts only when every reading of all three lies within 60 mV.
- Acquisition to within 20 mV, 1 V step into the hold capacitor: at peaks of 1.0, 1.3 and 1.6 V, the hold set 1 V below the value that a pulse to the peak at 50 mV/us leaves, then the input stepped to the peak in 1 ns and held there for 20 us; the time runs from the step until out stays within 20 mV of both its settled value and the out that the pulse left, and the row reads the longest of the three.

Stretch rows gate nothing. The run printed:

- stretch row corner_error, missed on the schematic: 173.905 mV (at least -60, at most 60) at ss_hot; 2 values from -55.821 to 173.91, 1 outside
- stretch row creep_near_peak, met on the schematic: 0.175979 mV/ms (at least -1, at most 1) at ff_cold temp=27 vpeak=1.0 vrest=0.6; 3 values from 0.006333 to 0.17598

Crossings
---------

The specification's ranges allow process, temperature, supply and passives to cross in ways that its three corners do not hold. The shortest benches were run once at six such crossings, outside CI, on the schematic. The specification binds the held error at tt and 3.3 V only and droop at 27 C only, so the held error and the droop at a crossing's own temperature are figures for the design and not rows. Every binding row that the crossings reach (acquisition, supply current, and droop at 27 C with the passives crossed) is met there.

The figures come from ``make crossings`` on a tree with uncommitted changes, which runs ``signoff sim signoff/detector_sg13g2_crossings.toml`` once for each group of benches.

.. list-table::
   :header-rows: 1

   * - Case
     - Process
     - Temperature
     - Supply
     - Passives
     - Held error
     - Acquisition
     - Supply current at 3.6 V
     - Droop at its temperature, 1.0 V and 1.6 V peaks
     - Creep, 0.6 V rest
     - Droop at 27 C
   * - ss_cold
     - ss
     - -40 C
     - 3.0 V
     - wcs
     - -248.4 mV
     - 0.999 us
     - 11.8 uA
     - -0.000231 and -0.000662 mV/ms
     - -0.000231 mV/ms
     - not run
   * - ff_hot
     - ff
     - 125 C
     - 3.0 V
     - bcs
     - +459.5 mV
     - 0.594 us
     - 30.4 uA
     - 56.8 and 52.5 mV/ms
     - 56.8 mV/ms
     - not run
   * - ss_hot_low
     - ss
     - 125 C
     - 3.0 V
     - bcs
     - +301.7 mV
     - 0.568 us
     - 29.4 uA
     - 8.24 and 7.05 mV/ms
     - 8.24 mV/ms
     - 0.00785 and 0.00705 mV/ms
   * - ff_cold_high
     - ff
     - -40 C
     - 3.6 V
     - wcs
     - -134.9 mV
     - 0.817 us
     - 12.2 uA
     - 0.0122 and -6.96e-05 mV/ms
     - 0.0122 mV/ms
     - 0.164 and 0.115 mV/ms
   * - tt_hot
     - tt
     - 125 C
     - 3.0 V
     - typical
     - +277.8 mV
     - 0.753 us
     - 22.7 uA
     - 18.8 and 17.1 mV/ms
     - 18.8 mV/ms
     - not run
   * - tt_cold
     - tt
     - -40 C
     - 3.6 V
     - typical
     - -140.5 mV
     - 0.638 us
     - 14.9 uA
     - -0.000817 and -0.00162 mV/ms
     - -0.000818 mV/ms
     - not run

At tt and 3.3 V the held error runs -159.7 mV at -40 C, -15.8 mV at 27 C, +310.4 mV at 125 C.


Devices
-------

The netlist is rendered from the same topology as on SKY130, with the kit's devices in place of the generic ones. Widths and lengths carry the unit u, and ng counts the fingers.

.. list-table::
   :header-rows: 1

   * - Generic device
     - SG13G2 device
     - Instance fields
   * - NMOS, 3.3 V
     - sg13_hv_nmos
     - w, l, ng
   * - PMOS, 3.3 V
     - sg13_hv_pmos
     - w, l, ng
   * - hold capacitor
     - cap_cmim, 1.5 fF/um^2
     - w, l, m
   * - bias resistor and RZ
     - rhigh, 0.5 um wide, in segments
     - w, l

Every transistor keeps within the bounds of the kit's device generators, 10 um of length and 10 um a finger, so MN2 is at most 10 um long where the SKY130 rules draw it at 20 um. MN3 has its body on its own source. In the layout release it needs an isolated p-well, nBuLay under a closed n-well ring, which the kit's LVS extracts with a body of its own (the isolated p-well probe of the *Design review* document).

Damping resistor
----------------

RZ, in series with the hold capacitor, is set by the same equation as on SKY130 (see the *Detector on sky130* datasheet): 1.5 times node a's recovery at tt, 28.3 ns, over the hold capacitance, so 12.9 kOhm, 3.88 um of rhigh. The equation takes 24 fF of drains and wiring on node a from the SKY130 layout, which the SG13G2 schematic does not have, so RZ is larger than the schematic needs until the layout release measures its own. The sizing keeps MP2 at the trial's two fingers, whose fast edges left no overshoot on the schematic before RZ (a 1 ns step and 1 us edges to 1.0 V read -8.8 mV at tt, where the slow captures read down to -14.8 mV); RZ lengthens acquisition at ss_hot from 0.792 us to 0.972 us. Both figures come from sign-off runs with the fast-edge benches, on the sizing before and after RZ.

Load on out
-----------

Every figure of this datasheet was measured with 2 pF on out and no DC current drawn from it, and no bench reads a larger capacitance. With the hold held at 1.633 V, where a 1.0 V peak leaves it, out falls by 18.9 mV when 1 uA is drawn from it and by 121.4 mV for 10 uA (operating points at tt of the schematic of commit b10c4c8).

Bias resistor
-------------

The bias resistor is rhigh, whose r3_cmc card gives tc1 = -2.3e-3/K and tc2 = 2.1e-6/K^2, and ngspice applies them (``tests/test_resistors.py`` holds each kit resistor to its card at 27 C and 125 C). The fits of ``minhold characterise --kit ihp-sg13g2`` read 3.77, 3.24 and 2.57 kOhm a micrometre at -40 C, 27 C and 125 C at tt, so the bias current rises with temperature where the SKY130 high poly lets it fall a little. For the equations' sizing (``make size KIT=ihp-sg13g2`` on commit b389507) the equations put the held error's coefficient at +2.77 mV/K at tt and 3.3 V, of which +0.82 mV/K comes from the bias current, +1.62 mV/K from MN2's overdrive and +1.18 mV/K from the follower's threshold. The corner study's currents of chosen temperature shape were mapped on SKY130 only.
