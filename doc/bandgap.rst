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
outside the cell, as a detector would. The sizing reports the PTAT part, the CTAT part, ibias and the coefficient
of each at every corner. A bias that falls with temperature is a difference of copies and comes with the biased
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

The dominant pole is at v, where the compensation capacitor C (MIM) sits, and the second pole at pg, where the
gate capacitance of the mirror meets the conductance of MP7. The first stage runs at a small tail current so that
C stays small. With a 125 nA tail, C of about 4 pF and MN3 at a quarter of MN1's width per length, a probe of the
loop broken at MN3's gate gave a loop gain of 47.5 to 49.4 dB, a unity-gain frequency of 61 to 112 kHz and a
phase margin of 59 to 67 degrees at tt 3.3 V, ss 3.0 V -40 C and ff 3.6 V -40 C (schematic, SKY130, the hand
sizes of the first probe, before ``minhold size``). With C at 1 pF and a four times larger tail the same loop
oscillated near 50 kHz.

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
its current, mirrored by MP12 and MP13, charges v. MN3 then pulls pg down and the core comes up. The start-up
charges v rather than pulling pg, so that v is near its operating level when the start-up lets go. A first probe
that pulled pg directly left v to slew up on the first stage's 125 nA and took 120 us to settle, with the start-up
firing again and again on the way.

The release therefore lies where Q1 carries about 50 mV/R3, about 20 % of its operating current at -40 C. The
unstable point of the false state lies at Vos/((N-1) R2) (finding T3), below 0.2 % of the operating current for a
15 mV offset with N = 24, so the release is far above it, and far below the operating point at every temperature.
The comparator's tail is MP6, a copy of the core current, in parallel with the chain MP14 to MP17 of four 20 um
long PMOS devices, which biases the comparator while the core is off and draws a fraction of a microampere after
release (counted in the supply budget). After release o rests within a few millivolts of vss, and MN6 then leaks
picoamperes.

The startup bench prints the voltage of o 200 us after the ramp as the start-up's state, and a row of the project's
own configuration holds it near zero at every corner, because a start-up that never lets go shows only as a small
shift of vref.

Budgets
-------

Supply current at 3.6 V: the four mirror branches at I, MP7 at about I/2, the op-amp's tail at I/16, the
comparator's tail at I/16 and the chain. With I near 2 uA at 27 C the probe drew 9.1 uA at tt and 10.8 uA at ff,
-40 C, 3.6 V, against 20 uA.

Spread of vref at tt and 3.0 V, sigma over mean: the op-amp's offset moves I by Vos/(I R1), and I R1 = VT ln(N) +
VEB1 R1/R2 is about 180 mV at N = 24. A probe with an added offset of 5 mV moved vref by 3.5 %, so the pair and its
load are sized for an offset sigma of at most 0.8 mV from the kit's coefficients (12 mV um for the 3.3 V PMOS,
8.2 mV um for the NMOS). MP3's mismatch against the core branches moves vref directly, at gm/I times its threshold
sigma. The PNPs' saturation current mismatch and the resistors' mismatch (2.06 % um for the high poly) add less.
The equations name each term, and a 40-sample run of the tool's own runner checks their sum within a factor of 1.5.

Offset budget for the biased detector: the PTAT part moves by Vos/(VT ln N), and the plan allows 3 % for one sigma,
2.5 mV at N = 24, which the spread row's 0.8 mV meets.

Line: the mirror's drains all sit between 0.5 V and 0.95 V, so a supply step moves them together and the probe's
ibias changed 0.01 % to 0.03 % from 3.0 V to 3.6 V at five corners, against 1 %.

Headroom at 3.0 V: at ss and -40 C the pair's inputs sit near 0.8 V and its sources near 1.9 V, and pg near 1.55 V,
which leaves the tail MP5 and the mirror's outputs more than 0.4 V.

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
       startup_v, the comparator's output o at the same time
   * - supply
     - operating point at 3.6 V
     - idd_ua

The startup row over 30 mismatch samples at ss, -40 C and 3.0 V comes from the sign-off. A test in a copy of the
netlist puts an offset of 5 sigma of either sign in series with the op-amp's input, and the reference must start at
ss, -40 C, 3.0 V and at ss_hot. The probe started with offsets of -15, -5, +5 and +15 mV at ss -40 C 3.0 V, ss 125 C
3.0 V and ff -40 C 3.6 V, and settled within 1 % by 18 us from the start of the ramp.
