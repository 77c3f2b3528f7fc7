.. written by `minhold datasheet detector --kit sky130` from build/signoff/detector_sky130; run it again rather than edit this file

Detector on sky130
==================

The detector holds the highest input voltage on a MIM capacitor and buffers it with a follower whose body is tied to its source. Its sizing is trial 81 of the optimiser's study detector_sky130_both_seed1_samples32 (sampler seed 1, 100 trials of 32 samples), which refined the sizing of equations (1) to (17) of *CMOS Voltage Peak Detector* for the 3.0 V yield and the error at the extreme corners. It came from group 3 of the acceptance order, with a margin of 4.54 sigma in the study, and was the first to pass 300 of 300 fresh samples on its extracted netlist at tt and 3.0 V (Wilson 0.987 to 1.000). The reference run of the *Optimiser* document compares it with the methods that it replaces. After the study, `minhold size detector --kit sky130 --refresh --fingers MP2=8` drew MP2 with 8 fingers in place of the trial's 5 and set RZ, which the study did not have, from the equations, so the confirmation above ran on the trial before that change.

The figures below were measured by ``signoff run signoff/detector_sky130.toml`` (signoff 1.6c, verdict PASS) on the sources of commit 88b077d, on the netlist extracted from the layout unless a row says schematic.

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
     - 17.03 mV
     - layout
   * - Monte Carlo yield, error within 60 mV, typical, 3.0 V
     - at least 0.9
     - tt vdd=3.0, mean of 100 samples
     - 1
     - layout
   * - Acquisition to within 20 mV, 1 V step into the hold capacitor
     - at most 1 us
     - tt
     - 0.4748 us
     - layout
   * - Acquisition to within 20 mV, 1 V step into the hold capacitor
     - at most 1 us
     - ss_hot
     - 0.7957 us
     - layout
   * - Acquisition to within 20 mV, 1 V step into the hold capacitor
     - at most 1 us
     - ff_cold
     - 0.3004 us
     - layout
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - tt temp=27 vpeak=1.0 vrest=0
     - 0.0135 mV/ms
     - layout
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - tt temp=27 vpeak=1.6 vrest=0
     - 0.008679 mV/ms
     - layout
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - ss_hot temp=27 vpeak=1.0 vrest=0
     - 0.005008 mV/ms
     - layout
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - ss_hot temp=27 vpeak=1.6 vrest=0
     - 0.002839 mV/ms
     - layout
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - ff_cold temp=27 vpeak=1.0 vrest=0
     - 0.05846 mV/ms
     - layout
   * - Droop of the held output at 27 C
     - -1 to 1 mV/ms
     - ff_cold temp=27 vpeak=1.6 vrest=0
     - 0.03788 mV/ms
     - layout
   * - Supply current at 3.6 V
     - at most 40 uA
     - tt vdd=3.6
     - 22.16 uA
     - layout
   * - Supply current at 3.6 V
     - at most 40 uA
     - ss_hot vdd=3.6
     - 19.76 uA
     - layout
   * - Supply current at 3.6 V
     - at most 40 uA
     - ff_cold vdd=3.6
     - 25.18 uA
     - layout
   * - Area including the hold capacitor
     - at most 20000 um2
     - the bounding box of detector
     - 9629 um2
     - layout
   * - Held-output error at the slow and fast corners
     - -60 to 60 (stretch) mV
     - ss_hot
     - 261.9 mV
     - layout
   * - Held-output error at the slow and fast corners
     - -60 to 60 (stretch) mV
     - ff_cold
     - -154 mV
     - layout
   * - Creep of the held output with the input resting 0.4 V below a 1.0 V peak, 27 C
     - -1 to 1 (stretch) mV/ms
     - tt temp=27 vpeak=1.0 vrest=0.6
     - 0.01352 mV/ms
     - layout
   * - Creep of the held output with the input resting 0.4 V below a 1.0 V peak, 27 C
     - -1 to 1 (stretch) mV/ms
     - ss_hot temp=27 vpeak=1.0 vrest=0.6
     - 0.005012 mV/ms
     - layout
   * - Creep of the held output with the input resting 0.4 V below a 1.0 V peak, 27 C
     - -1 to 1 (stretch) mV/ms
     - ff_cold temp=27 vpeak=1.0 vrest=0.6
     - 0.05858 mV/ms
     - layout

Every bench loads out with 2 pF and draws no DC current from it, so the figures hold for that load only. No bench reads a larger capacitance, and the follower's output falls with a DC current drawn from it (see the notes). The rows' benches apply these inputs:

- Held-output error, Vout minus peak, peaks 1.0 to 1.6 V: out read 20 us after each pulse ends: pulses to 1.0, 1.3, 1.6 and 1.2 V, each ten times, and pulses 10, 15 and 20 mV above a held peak, all rising and falling at 50 mV/us, and, on two more detectors from rest, peaks of 1.0, 1.3 and 1.6 V in turn, each reached by a 1 ns step and left by a 1 ns fall, and a 1.0 V peak with a rise and a fall of 1 us, each with a 10 us top.
- Monte Carlo yield, error within 60 mV, typical, 3.0 V: the held-error row's inputs; each sample's three detectors draw their own mismatch, and the sample counts only when every reading of all three lies within 60 mV.
- Acquisition to within 20 mV, 1 V step into the hold capacitor: at peaks of 1.0, 1.3 and 1.6 V, the hold set 1 V below the value that a pulse to the peak at 50 mV/us leaves, then the input stepped to the peak in 1 ns and held there for 20 us; the time runs from the step until out stays within 20 mV of both its settled value and the out that the pulse left, and the row reads the longest of the three.

Stretch rows gate nothing. The run printed:

- stretch row corner_error, missed: 261.939 mV (at least -60, at most 60) at ss_hot; 2 values from -153.96 to 261.94, 2 outside
- stretch row creep_near_peak, met: 0.0585795 mV/ms (at least -1, at most 1) at ff_cold temp=27 vpeak=1.0 vrest=0.6; 3 values from 0.005012 to 0.058579

Crossings
---------

The specification's ranges allow process, temperature, supply and passives to cross in ways that its three corners do not hold. The shortest benches were run once at six such crossings, outside CI, on the netlist extracted from the layout. The specification binds the held error at tt and 3.3 V only and droop at 27 C only, so the held error and the droop at a crossing's own temperature are figures for the design and not rows. Every binding row that the crossings reach (acquisition, supply current, and droop at 27 C with the passives crossed) is met there.

The figures come from ``make crossings`` on commit f63ef3f, which runs ``signoff sim signoff/detector_sky130_crossings.toml`` once for each group of benches.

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
     - high
     - -344.1 mV
     - 0.575 us
     - 20.0 uA
     - 0.0038 and 0.00213 mV/ms
     - 0.0038 mV/ms
     - not run
   * - ff_hot
     - ff
     - 125 C
     - 3.0 V
     - low
     - +457.0 mV
     - 0.535 us
     - 24.8 uA
     - 38 and 26.4 mV/ms
     - 38.1 mV/ms
     - not run
   * - ss_hot_low
     - ss
     - 125 C
     - 3.0 V
     - low
     - +364.5 mV
     - 0.490 us
     - 26.1 uA
     - 4.89 and 3.64 mV/ms
     - 4.93 mV/ms
     - 0.00581 and 0.00314 mV/ms
   * - ff_cold_high
     - ff
     - -40 C
     - 3.6 V
     - high
     - -217.2 mV
     - 0.507 us
     - 19.0 uA
     - 0.00525 and 0.0036 mV/ms
     - 0.00525 mV/ms
     - 0.0504 and 0.0328 mV/ms
   * - tt_hot
     - tt
     - 125 C
     - 3.0 V
     - typical
     - +335.6 mV
     - 0.655 us
     - 21.9 uA
     - 12.5 and 9.04 mV/ms
     - 12.6 mV/ms
     - not run
   * - tt_cold
     - tt
     - -40 C
     - 3.6 V
     - typical
     - -228.1 mV
     - 0.394 us
     - 22.1 uA
     - 0.00573 and 0.0039 mV/ms
     - 0.00573 mV/ms
     - not run

At tt and 3.3 V the held error runs -252.8 mV at -40 C, +17.0 mV at 27 C, +381.8 mV at 125 C.


Droop when hot
--------------

At 125 C the hold node is charged by MP2, the charge transistor, through its own subthreshold current. The pull-up of node a holds MP2's gate within 10 uV of vdd, so this is the off-state current of MP2 at the voltage across it, and it rises steeply with temperature. The droop row holds at 27 C, where the same current is a few femtoamperes.

.. list-table::
   :header-rows: 1

   * - Case, 1.0 V peak
     - Droop
     - MP2 channel
     - MP2 drain junction
     - Hold capacitance times the slope
   * - ff, 125 C, 3.0 V, passives low
     - 22.6 mV/ms
     - 44.4 pA
     - 0.41 pA
     - 44.7 pA
   * - ss, 125 C, 3.0 V, passives low
     - 2.88 mV/ms
     - 5.31 pA
     - 0.41 pA
     - 5.71 pA
   * - tt, 125 C, 3.0 V
     - 7.36 mV/ms
     - 16.0 pA
     - 0.41 pA
     - 16.4 pA
   * - tt, 27 C, 3.3 V
     - 0.008 mV/ms
     - 12.0 fA
     - 5.8 fA
     - 17.7 fA

A lone MP2 with its gate tied to its source and its drain at the held voltage carries the same 44.4, 5.3 and 16.0 pA. MN2 and MN3 draw no static gate current in the models, and the MIM capacitor does not leak. A 1.6 V peak droops about 30 % less than a 1.0 V one, because MP2 then has 0.24 V across it in place of 0.83 V. At 27 C and ss, 3.0 V, the current that gmin adds (5.0 fA) exceeds MP2's channel current (2.4 fA). The figures come from probe decks on the netlist extracted from the layout of the equations' sizing, which was committed from commit f0c49e9 to commit 96cae27 and which the optimiser's sizing then replaced, run by the project's runner with a 0 V source in series with every terminal on hold and MP2's currents averaged from 1 ms to 5 ms after the second pulse. The schematic names the same device, within 14 % at 125 C. The probes were not repeated on the current sizing, trial 81 of the reference run with the bias resistor on high poly and MP2 drawn again, whose MP2 has eight fingers in place of four, so about twice the off-state current, and whose hold capacitor is 17 % larger. Its droop at 125 C is in the crossings above.

Fast edges and the damping resistor
-----------------------------------

MP2 charges the hold capacitor through RZ, and the pair's hold side (MN2's gate, net charge) sees the capacitor plus RZ's drop at the charging current. After a fast edge the pair therefore turns MN1 back to the pull-up current while the capacitor is still short of its value by that drop, and node a, which must rise about 0.65 V from where MP1 carries the slewing current, recovers meanwhile. The follower reads the capacitor itself. In hold no current flows in RZ, so the held value and droop do not depend on it. ``minhold size`` sets RZ so that RZ times the hold capacitance is 1.5 times node a's recovery at tt, the gates of MP1 and MP2 at the oxide's capacitance and 24 fF of drains and wiring lifted by MP4's current alone: 46.2 ns, so 29.5 kOhm, 27.69 um of high poly in two segments. With RZ, eight fingers of MP2 in place of the trial's five shorten acquisition at no cost in overshoot.

The held-error row reads fast edges only at tt. Once, outside CI, the project's runner swept the edge of one pulse (rise equal to fall, a 10 us top, 5 ns time steps, out read 20 us after the fall) on the netlist extracted from this layout, at 3.3 V (3.0 V at ss_hot), in mV:

.. list-table::
   :header-rows: 1

   * - Corner, peak
     - 1 ns
     - 30 ns
     - 100 ns
     - 300 ns
     - 1 us
     - 3 us
     - 20 us
   * - tt, 1.0 V
     - +15.4
     - +15.3
     - +15.3
     - +15.3
     - +15.7
     - +14.3
     - +12.9
   * - tt, 1.3 V
     - +17.1
     - +17.1
     - +17.1
     - +17.1
     - +17.1
     - +17.0
     - +16.7
   * - tt, 1.6 V
     - +14.8
     - +14.8
     - +14.8
     - +14.8
     - +14.8
     - +14.8
     - +14.7
   * - ss_hot, 1.0 V
     - +261.9
     - +261.9
     - +261.9
     - +261.9
     - +261.9
     - +261.7
     - +261.4
   * - ss_hot, 1.3 V
     - +260.4
     - +260.4
     - +260.4
     - +260.4
     - +260.4
     - +260.4
     - +260.3
   * - ss_hot, 1.6 V
     - +257.5
     - +257.4
     - +257.4
     - +257.4
     - +257.4
     - +257.4
     - +257.5
   * - ff_cold, 1.0 V
     - -137.0
     - -137.2
     - -137.1
     - -137.1
     - -136.7
     - -139.6
     - -141.7
   * - ff_cold, 1.3 V
     - -128.8
     - -128.8
     - -128.8
     - -128.7
     - -129.0
     - -129.1
     - -129.5
   * - ff_cold, 1.6 V
     - -130.6
     - -130.6
     - -130.6
     - -130.6
     - -130.6
     - -130.7
     - -130.8

No edge reads more than 2.8 mV above the 20 us edge at any corner (1.0 V at tt, 1 us), and the highest reading at tt is +17.1 mV, a 1.3 V peak with any edge of 1 us or faster, which the capture bench's 1.3 V step holds. The 20 us edges here read higher than the capture bench's triangular pulses of the same level, because the 10 us top lets the hold creep on toward its balance. Before RZ, the extracted layout of commit c4017c2 read +53.6 mV for a 1 ns step to 1.0 V at tt.

The optimiser's confirmation ran on the trial before RZ and MP2's new fingers. The same 300 seeds (1000001 to 1000300) on the netlist extracted from the layout of commit b10c4c8, with the fast edges in the capture bench, gave 300 of 300 within 60 mV at tt and 3.0 V (Wilson 0.987 to 1.000), the highest readings at a mean of -13.46 mV with a sigma of 4.90 mV and the lowest at -34.36 mV and 5.03 mV, so a margin of 5.10 sigma, against 4.86 sigma for the trial (``minhold sim detector capture --kit sky130 --samples 300 --vdd 3.0 --netlist build/extracted/detector.spice --jobs 4``).

Load on out
-----------

Every figure of this datasheet was measured with 2 pF on out and no DC current drawn from it, and no bench reads a larger capacitance. With the hold held at 1.87 V, where a 1.0 V peak leaves it, out falls by 6.8 mV when 1 uA is drawn from it and by 53.5 mV for 10 uA (operating points at tt of the netlist extracted from the layout of commit b10c4c8), so a load of a few microamperes takes the held-error row's whole 20 mV.

Bias resistor
-------------

The bias resistor is high poly (``sky130_fd_pr__res_high_po_0p35``), 431.9 um long in 30 segments of 14.4 um, drawn and simulated as those segments in series. ngspice applies the temperature coefficients of its model card (tc1 = 0.514e-3/K, tc2 = 1.22e-6/K^2, about +6.1 % from 27 C to 125 C), which ``tests/test_resistors.py`` holds at each passive corner. The xhigh poly that the first sizings used reads flat in ngspice, under 0.02 % over the same range where its card gives -20 % to -23 %, because its body is an expression resistor, so its corner figures left out about +79 mV at ss_hot and -39 mV at ff_cold (finding C4 of the design review, a hand estimate).

Extraction
----------

The sign-off simulates the netlist that Magic extracts with capacitance only (``parasitics = "c"``, the default). One whole sign-off with ``parasitics = "rc"`` on the cell passed as well, on the benches and the equations' sizing of commit fcf8da6. Against the capacitance-only run of that commit, the held errors moved by under 0.04 mV, acquisition by under 1.2 % and the supply current by under 0.05 %, while the droop figures, a few hundredths of their limit, read 1 % to 18 % lower.

.. list-table::
   :header-rows: 1

   * - Figure
     - Capacitance only
     - With wire resistance
   * - Held error, tt
     - -6.994 mV
     - -6.985 mV
   * - Held error at 3.0 V, 100 samples, mean and sigma
     - -40.28 and 5.00 mV
     - -40.28 and 5.00 mV
   * - Acquisition, tt, ss_hot, ff_cold
     - 0.326, 0.734, 0.156 us
     - 0.330, 0.737, 0.154 us
   * - Droop, 1.0 V peak, tt, ss_hot, ff_cold
     - 0.0080, 0.0030, 0.0342 mV/ms
     - 0.0077, 0.0028, 0.0338 mV/ms
   * - Supply current, tt, ss_hot, ff_cold
     - 14.04, 12.71, 16.09 uA
     - 14.04, 12.71, 16.10 uA
   * - Corner error, ss_hot and ff_cold
     - +256.5 and -154.2 mV
     - +256.5 and -154.2 mV

The 100 readings at 3.0 V moved by -0.015 mV to +0.024 mV, sample by sample. The wire resistance adds about 1,100 resistors to the netlist, and one capture run of a sample took 2.8 times as long (66.1 s against 23.5 s, medians of three runs in turn on one core). The yield row alone would then take about 55 min on two cores, against the 15 min that the plan gives the whole sign-off, so CI keeps the capacitance-only extraction. The rc sign-off was not repeated on the later sizings.
