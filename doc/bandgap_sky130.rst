.. written by `minhold datasheet bandgap --kit sky130` from build/signoff/bandgap_sky130; run it again rather than edit this file

Bandgap reference on sky130
===========================

The bandgap is a current-mode reference of the Banba type. Two PNP sides at an emitter ratio of N, an op-amp that holds their nodes equal and equal resistors R2 to vss make a branch current of a PTAT and a CTAT part, which a PMOS mirror copies into R3 for vref and into the ibias branch. Its sizing comes from the bandgap's equations with the fitted PNP, resistor and transistor figures of the kit, written by `minhold size bandgap --kit sky130`.

The figures below were measured by ``signoff run signoff/bandgap_sky130.toml`` (signoff 1.6c, verdict OPEN) on the sources of commit 36c0fe2, on the netlist extracted from the layout unless a row says schematic.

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
     - substrate, and the collector of every PNP
   * - vref
     - output
     - reference voltage, R3 times the core current
   * - ibias
     - output
     - a copy of the core current, sourced into a diode-connected NMOS

Specification
-------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Condition
     - Value
     - Netlist
   * - Reference voltage, sub-1 V output
     - 0.5 to 0.95 V
     - tt
     - 0.7244 V
     - schematic
   * - Reference voltage, sub-1 V output
     - 0.5 to 0.95 V
     - ss_hot
     - 0.7236 V
     - schematic
   * - Reference voltage, sub-1 V output
     - 0.5 to 0.95 V
     - ff_cold
     - 0.7207 V
     - schematic
   * - Monte Carlo spread of the reference, sigma over mean, typical, 3.0 V
     - at most 0.01
     - tt vdd=3.0, sigma/mean of 100 samples
     - 0.007843
     - schematic
   * - Temperature coefficient of the reference, box method, -40 to 125 C
     - at most 50 ppm/C
     - tt
     - 23.57 ppm/C
     - schematic
   * - Temperature coefficient of the reference, box method, -40 to 125 C
     - at most 50 ppm/C
     - ss_hot
     - 23.98 ppm/C
     - schematic
   * - Temperature coefficient of the reference, box method, -40 to 125 C
     - at most 50 ppm/C
     - ff_cold
     - 23.59 ppm/C
     - schematic
   * - Reference change from 3.0 to 3.6 V
     - at most 0.25 %
     - tt
     - 0.001273 %
     - schematic
   * - Reference change from 3.0 to 3.6 V
     - at most 0.25 %
     - ss_hot
     - 0.01392 %
     - schematic
   * - Reference change from 3.0 to 3.6 V
     - at most 0.25 %
     - ff_cold
     - 0.0005285 %
     - schematic
   * - Bias current change from 3.0 to 3.6 V
     - at most 1 %
     - tt
     - 0.00204 %
     - schematic
   * - Bias current change from 3.0 to 3.6 V
     - at most 1 %
     - ss_hot
     - 0.01433 %
     - schematic
   * - Bias current change from 3.0 to 3.6 V
     - at most 1 %
     - ff_cold
     - 0.001962 %
     - schematic
   * - Start-up to within 1 % of the final reference after a 10 us supply ramp
     - at most 50 us
     - tt
     - 24.12 us
     - schematic
   * - Start-up to within 1 % of the final reference after a 10 us supply ramp
     - at most 50 us
     - ss_hot
     - 36.83 us
     - schematic
   * - Start-up to within 1 % of the final reference after a 10 us supply ramp
     - at most 50 us
     - ff_cold
     - 19.13 us
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V
     - 0.5 to 0.95 V
     - tt
     - 0.7244 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V
     - 0.5 to 0.95 V
     - ss_hot
     - 0.7236 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V
     - 0.5 to 0.95 V
     - ff_cold
     - 0.7207 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 1
     - 0.7263 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 2
     - 0.7108 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 3
     - 0.7229 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 4
     - 0.711 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 5
     - 0.7221 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 6
     - 0.7259 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 7
     - 0.7231 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 8
     - 0.7137 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 9
     - 0.7198 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 10
     - 0.7259 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 11
     - 0.7175 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 12
     - 0.728 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 13
     - 0.7158 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 14
     - 0.7236 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 15
     - 0.7242 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 16
     - 0.7249 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 17
     - 0.715 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 18
     - 0.7278 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 19
     - 0.7241 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 20
     - 0.7341 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 21
     - 0.7217 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 22
     - 0.7126 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 23
     - 0.7166 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 24
     - 0.7266 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 25
     - 0.7162 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 26
     - 0.7354 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 27
     - 0.7378 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 28
     - 0.7304 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 29
     - 0.7256 V
     - schematic
   * - Reference voltage 200 us after a 10 us supply ramp from 0 V, every mismatch sample, slow, -40 C, 3.0 V
     - 0.5 to 0.95 V
     - ss_hot temp=-40 vdd=3.0 sample 30
     - 0.7317 V
     - schematic
   * - Supply current at 3.6 V
     - at most 20 uA
     - tt vdd=3.6
     - 9.321 uA
     - schematic
   * - Supply current at 3.6 V
     - at most 20 uA
     - ss_hot vdd=3.6
     - 7.876 uA
     - schematic
   * - Supply current at 3.6 V
     - at most 20 uA
     - ff_cold vdd=3.6
     - 10.97 uA
     - schematic
   * - Start-up comparator output 200 us after a 10 us supply ramp from 0 V, held near zero so that the start-up has let go
     - at most 0.1 V
     - tt
     - 0.0007911 V
     - schematic
   * - Start-up comparator output 200 us after a 10 us supply ramp from 0 V, held near zero so that the start-up has let go
     - at most 0.1 V
     - ss_hot
     - 0.0002485 V
     - schematic
   * - Start-up comparator output 200 us after a 10 us supply ramp from 0 V, held near zero so that the start-up has let go
     - at most 0.1 V
     - ff_cold
     - 0.003648 V
     - schematic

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
