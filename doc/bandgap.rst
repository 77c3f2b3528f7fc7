Bandgap reference
=================

The bandgap is a current-mode reference of the Banba type (*A CMOS bandgap reference circuit with sub-1-V
operation*, Banba et al., IEEE JSSC 1999), drawn once in generic devices in ``designs/bandgap/bandgap.spice`` and
rendered for each kit by ``minhold netlist bandgap``. It delivers a reference voltage below 1 V and a bias current
that a detector can take in place of its resistor bias.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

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

Core
----

Q1 is one PNP and Q2 is N of the same PNP in parallel, each drawn as its own instance so that the layout can place
them as a common-centroid array (N = 24 fills a 5 by 5 array around Q1). The op-amp holds the emitter node a of Q1
and the node b above R1 and Q2 equal, and equal resistors R2 run from a and b to vss. Each PNP then carries the
PTAT current VT ln(N)/R1, each R2 the CTAT current VEB1/R2, and the PMOS mirror (MP1 to MP4, one size) copies their
sum

    I = VT ln(N)/R1 + VEB1/R2

into R3 for vref = R3 I and into the ibias branch. Every resistor is the kit's high poly, whose temperature
coefficient the simulator applies, so vref depends on the ratios R3/R1 and R3/R2 alone. R2 is chosen so that vref is
equal at -40 C and 125 C, from the fitted VEB of the PNP at its own emitter current at each temperature, which
centres the curvature in the box of the tempco row. The current itself follows 1/R and falls with temperature by
the high poly's coefficient, about 0.06 %/K.

The bias branch MP4 sources I into the load, an NMOS diode of the detector's MN5 size that the benches place
outside the cell, as a detector would. The load is the cell ``bandgap_load`` of the same topology, which the
sign-off lists as a cell of its own. The sizing reports the PTAT part, the CTAT part and ibias at each sign-off
corner and the coefficient of each from -40 C to 125 C at tt, ss and ff. A bias that falls with temperature is a difference of copies and comes with the biased
detector.

Op-amp and loop
---------------

The emitter nodes sit between about 0.45 V (125 C) and 0.8 V (-40 C), too low for an NMOS pair. The op-amp's first
stage is a PMOS pair (MP8 at a, MP9 at b) with its tail MP5 copied from the mirror, into an NMOS mirror (MN1, MN2).
Its output v can't reach the mirror's gate pg, which sits about 1.1 V to 1.6 V below vdd, because the pair's
sources are only about 0.9 V above the inputs. The second stage is therefore MN3, which sinks the current of the
diode-connected MP7, and pg follows. MP7 only sets the gain of the second stage, so its size is free, and its current
counts in the supply budget.

When the current rises, b rises more than a, because R1 lies in series with Q2. MP9's current falls, v falls and
pg rises, so the loop is negative. Swapping the pair's inputs makes it positive, and the core then leaves its
operating point for a rail (the planted fault that must fail the vref row).

The dominant pole is at v, where the compensation capacitor C (six MIM units of 22 um by 22 um) sits in series
with RC (150 um of high poly), and the second pole at pg, where the gate capacitance of the mirror meets the
conductance of MP7. The first stage runs at a tail of a sixteenth of the core current so that C stays small, and
MN3 runs at the load's current density, so that the pair balances with v at the load's own gate voltage and the
op-amp adds no systematic offset (0.08 mV to 0.1 mV at five corners). Each load device is two devices in series,
longer than the kit draws one, because the load's threshold mismatch sets most of the offset. With the loop broken
at MN3's gate, the equations' sizing gave a loop gain of 51 to 56 dB and a phase margin of 49 degrees at ff, 3.6 V,
-40 C and 59 to 68 degrees at tt, ss at both temperatures and ff at 125 C (schematic, commit bc145ac). Review
finding K2 records the lower margins of the first hand sizes.

Start-up
--------

Besides the operating point the core has a zero-current state, and with both emitter nodes equal and the PNPs off
a false state in which each branch carries only V/R2 and the op-amp's offset alone decides whether the loop climbs
(case S2 of the design review, finding T3). The start-up therefore senses PNP current, not current.

R2 on the unit side is split at a tap t, with R3 below the tap, so that t = VEB1 R3/R2. Then

    vref - t = R3 I - R3 VEB1/R2 = R3 I(Q1)

which is zero, up to the mirror's mismatch, when no PNP conducts, and R3 VT ln(N)/R1 (about 0.27 V at -40 C, 0.35 V
at 27 C) at the operating point, whatever the absolute value of the resistors. A comparator (the PMOS pair MP10 at
vref and MP11 at t, MP10 four times wider, into the NMOS mirror MN4 and MN5) compares the two. While vref - t lies
below its threshold, n VT ln 4 or about 50 mV, MP10 carries more than the mirror sinks, o rises, MN6 turns on and
its current, mirrored by MP12 and MP13, charges v. MN6 is 0.42 um by 8 um, so that this current stays near the
op-amp's own; a start-up that pushed a hundred times more into v locked the loop into a relaxation oscillation
(review finding K1). MN3 then pulls pg down and the core comes up. The start-up charges v rather than pulling
pg, so that v is near its operating level when the start-up lets go. A first probe that pulled pg directly left v
to slew up on the first stage's 125 nA and took 120 us to settle, with the start-up firing again and again on the
way. The start-up also leaves v a little above its operating level, so vref rises to 1.1 V to 2.9 V for a few
microseconds at the end of the ramp before the loop pulls it down, which no row bounds.

The release therefore lies where Q1 carries about 50 mV/R3, about 20 % of its operating current at ss and -40 C.
The unstable point of the false state lies at Vos/((N-1) R2) (finding T3), 0.04 % of the operating current for five
sigma of offset with N = 24, so the release is far above it, and far below the operating point at every
temperature. ``minhold size`` refuses a sizing whose release lies under ten times the unstable point.

The comparator's tail is MP6, a copy of the core current, in parallel with the chain MP14 to MP17 of four 20 um
long PMOS devices, which biases the comparator while the core is off and draws a fraction of a microampere after
release (counted in the supply budget). After release o rests within a few millivolts of vss, and MN6 then leaks
picoamperes.

The startup bench prints the voltage of o 200 us after the ramp as the start-up's state, and a row of the project's
own configuration holds it near zero at every corner, because a start-up that never lets go shows only as a small
shift of vref.

Budgets
-------

The equations report each budget in the point of ``designs/bandgap/sky130.toml``, and the sign-off run of commit
bc145ac's sizing measured the rows (schematic).

Supply current at 3.6 V: the four mirror branches at I, MP7 at I/4, the op-amp's tail and the comparator's tail at
I/16 each, and the chain. The equations give 11.0 uA at ff_cold with the chain taken at the full supply, and the
sign-off read 10.97 uA there, against 20 uA.

Spread of vref at tt and 3.0 V, sigma over mean: an offset in series with the op-amp's input moves I by about
Vos/(I R1), with I R1 = VT ln(N) + VEB1 R1/R2 about 180 mV at N = 24, and R2 of b carries Vos/R2 more on top. The
loop holds MP2's current, so a mismatch of MP2 moves every copy, MP3's own mismatch moves vref directly, and MP1's
moves the PNPs' current ratio, which acts as an offset. The resistors' mismatch (2.06 % um for the high poly) adds
less. The equations give 0.69 % (offset 0.50 %, mirror 0.41 %, resistors 0.25 %) from an offset sigma of 0.72 mV
and a slope of 0.69 % of vref per millivolt of offset, which the netlist's operating point matched within 2 %. The
sign-off read 0.78 % over 100 samples.

Offset budget for the biased detector: the PTAT part moves by Vos/(VT ln N), and the plan allows 3 % for one sigma,
1.9 mV at -40 C with N = 24, which the offset's 0.72 mV meets (0.9 % at 27 C).

Line: the mirror's drains all sit between 0.5 V and 0.95 V, so a supply step moves them together, and the sign-off
read at most 0.014 % for vref and for ibias from 3.0 V to 3.6 V, against 0.25 % and 1 %.

Headroom at 3.0 V: at ss and -40 C the pair's inputs sit near 0.8 V and its sources near 1.9 V, and pg near 1.55 V,
which leaves the tail MP5 0.37 V (review finding K8) and the mirror's outputs more.

Benches
-------

Every bench instantiates ``bandgap`` and ``bandgap_load`` on ibias, and prints vref_v, so that a reference stuck at
zero or in the false state fails every row.

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Bench
     - Stimulus
     - Figures
   * - dc
     - operating point at the corner
     - vref_v, ibias_ua
   * - tempco
     - .dc sweep of temperature from -40 C to 125 C
     - tc_ppm, (highest - lowest vref) over (vref at 27 C times 165 K), in ppm/C
   * - line
     - .dc sweep of vdd from 3.0 V to 3.6 V
     - vref_change_pct and ibias_change_pct as magnitudes
   * - startup
     - vdd ramps from 0 V in 10 us
     - vref_v 200 us after the ramp, time_us from the start of the ramp until vref stays within 1 % of that value,
       startup_v, the comparator's output o at the same time; the measure fails while vref still moves
   * - supply
     - operating point at 3.6 V
     - idd_ua

The startup row over 30 mismatch samples at ss, -40 C and 3.0 V comes from the sign-off. A test in a copy of the
netlist puts an offset of 5 sigma of either sign in series with the op-amp's input, and the reference must start at
ss, -40 C, 3.0 V and at ss_hot. The sign-off read a start-up time of 19.1 us at ff_cold to 36.8 us at ss_hot.
