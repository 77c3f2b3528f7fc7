.. notes that minhold datasheet bandgap --kit sky130 appends to the datasheet

Sizing and prediction
---------------------

``minhold size bandgap --kit sky130`` sets N = 24, a core current of 2 uA at tt and 27 C and vref of 0.72 V, and
chooses R2 so that vref is equal at -40 C and 125 C with the fitted PNP. Its point in ``designs/bandgap/sky130.toml``
predicts 0.720 V at tt, 23.4 ppm/C, an op-amp offset sigma of 0.72 mV and a spread of vref of 0.69 % at tt (offset
0.50 %, mirror 0.41 %, resistors 0.25 %), with the start-up releasing at 20 % of Q1's operating current at ss and
-40 C. It also gives the parts of the core current for a later bias: at tt and 27 C the PTAT part is 0.91 uA and
the CTAT part 1.09 uA, and from -40 C to 125 C the PTAT part rises 0.27 %/K, the CTAT part falls 0.34 %/K and ibias
falls 0.05 %/K at each of tt, ss and ff.

The equations' core current and vref lie within 2 % of an operating point of the netlist at tt and 3.3 V, and its
emitter and tap voltages within 5 mV (``tests/test_bandgap.py``).

Monte Carlo at 3.0 V
--------------------

The sign-off's 100 samples at tt and 3.0 V read 0.78 % sigma over mean. ``minhold sim bandgap dc --kit sky130
--samples 40 --vdd 3.0`` read 0.912 % on seeds 1000001 to 1000040 (commit 4b2ff2b's sizing, whose devices are those
of the committed sizing), 1.31 times the equations' 0.69 %, within the factor of 1.5 that the plan asks
(``test_spread_prediction_within_a_factor_of_one_and_a_half``).

Start-up
--------

The start-up row over 30 mismatch samples at ss, -40 C and 3.0 V read 0.711 V to 0.738 V. The same 30 samples
started at five more conditions, each from ``signoff sim signoff/bandgap_sky130.toml startup --samples 30`` with
the corner and ``--at`` shown (commit 276fd58's sizing, whose devices are those of the committed sizing). These are
figures for the design and not rows, except that the startup row's 50 us holds at the three corners.

.. list-table::
   :header-rows: 1

   * - Condition
     - vref 200 us after the ramp
     - Start-up time
     - Comparator output
   * - ff, -40 C, 3.6 V
     - 0.7097 V to 0.7343 V
     - 18.7 us to 20.0 us
     - 2.7 mV to 5.3 mV
   * - tt, -40 C, 3.3 V
     - 0.7102 V to 0.7361 V
     - 17.8 us to 20.0 us
     - 1.3 mV to 2.8 mV
   * - tt, 27 C, 3.3 V
     - 0.7129 V to 0.7373 V
     - 23.0 us to 26.1 us
     - 0.6 mV to 1.1 mV
   * - ss, 125 C, 3.0 V
     - 0.7107 V to 0.7372 V
     - 34.2 us to 41.8 us
     - 0.2 mV to 0.3 mV
   * - ff, 125 C, 3.6 V
     - 0.7094 V to 0.7341 V
     - 27.0 us to 29.6 us
     - 0.5 mV to 0.8 mV
 A test puts five sigma of
op-amp offset (3.6 mV) of either sign in series with the pair's input in a copy of the netlist, and the reference
starts within 50 us with the comparator released at ss, -40 C, 3.0 V and at ss_hot. The supply ramp carries vref up
to about 1.1 V to 2.9 V for a few microseconds before the loop takes hold, which no row bounds.

Not yet measured
----------------

The layout is a later release, so every row holds the schematic, the area row has no figure, and the bandgap's
benches have no run at the crossings.
