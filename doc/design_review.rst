Design review
=============

Two reviews of the plan came before the detector was built. The first gave findings R1 to R9, which the plan and the locked specification took in. The second gave cases 1 to 4, entered here as S1 to S4 with the shortest simulation that showed each on this design. The table names the test or run that covers each finding, or the part not built yet that will.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 60

   * - Id
     - Finding
     - Covered by
   * - R1
     - The acquire bench measured creep, not acquisition.
     - ``benches/detector/acquire.sp`` runs two passes in one deck with ``alterparam`` and ``reset``: the first reads the held voltage after a 1.6 V pulse, the second starts hold 1 V below it and steps the input. The acquisition row of ``signoff run signoff/detector_sky130.toml`` runs it at every corner. S3 changed its target.
   * - R2
     - Unequal capture slopes made the held-error and yield rows unreachable together.
     - Every pulse of every bench rises and falls at 50 mV/us (``slope`` in each deck). ``minhold size`` aims the centre of the 3.3 V readings at the middle of the window that both rows leave, with the supply shift that the equations compute, and records equation (17) as printed under ``[reference]`` in the sizing file. ``test_window_centre_limit`` and ``test_centre_and_shift_against_capture`` check the window and its aim.
   * - R3
     - The droop bench reported an unfinished capture as droop.
     - The droop pulse has the capture slope. The guard that stops an unfinished capture from being reported is the second-pulse check of S4, and a first pulse that leaves out less than half way up the pulse fails the figure too. ``tests/test_benches.py`` trips the guard with stand-ins whose second reading moves by 21 mV or whose out never rises. On the real detector a pulse ten times steeper than the capture slope does not trip it: the capture is complete but overshoots to about 1.07 V on a 1.0 V peak (schematic, tt, commit 4246877 sizing), and the second pulse adds under 0.01 mV. That test stays in as a listed miss (``test_droop_steep_pulse_fails``).
   * - R4
     - With the input resting 0.4 V below a 1.0 V peak, the held value creeps whatever the sizes.
     - The pull-up of node a (MN7, MP3, MP4) is part of the circuit, and it absorbs the subthreshold current of MN1 below its own. The droop row runs with ``vrest = 0`` and the creep row with ``vrest = 0.6``, both with gmin at 1e-15 S from ``[spice] options``. The runner uses the same gmin. ``minhold characterise`` fits the subthreshold swing.
   * - R5
     - A bandgap stuck in its zero-current state passed the start-up and supply rows.
     - Not built yet. The bandgap reference is on ``signoff/pending``.
   * - R6
     - MN4's headroom was checked at the easiest corner.
     - ``minhold size`` checks the headroom of MN4 at the end of a 1.0 V capture and the first-capture charge budget at ff_cold and at ss, -40 C, and refuses a sizing that misses either (``test_checks_just_past_each_limit``, ``test_headroom_margin_sign``, ``test_headroom_against_op``, ``test_charge_budget_against_simulation``). The budget is the charge that MP2 can deliver while a 1.0 V pulse rises, with hold still at 0 V, over the charge that the hold capacitor needs, and must be at least 2. A first form of the check, which modelled two pulses and asked how much the second added, gave about 4.5 mV where the droop bench's second pulse added under 0.01 mV, so it was replaced.
   * - R7
     - A 100-sample count cannot decide a 90 % yield near its boundary.
     - Not built yet. The optimiser, with its normal-fit yield, its Wilson interval and the 300-sample acceptance, is on ``signoff/pending`` as ``minhold:optimiser:*``.
   * - R8
     - The CI budget was set for 8 cores.
     - ``.ci/run`` is timed on two cores with ``taskset -c 0,1``. The figure is in ``doc/ci_time.rst``.
   * - R9
     - Droop and the tail of acquisition are set by the recovery of node a, not by junction leakage.
     - The pull-up of node a is a kit-device mirror from the NMOS bias, sized by the tool and included in the equations: the hold settles where MN1 carries the pull-up current. The mirror of MP1 and MP2 uses equal 1 um fingers, because a 0.42 um MP1 against wider MP2 fingers gave a mirror ratio near 3 instead of 8 in the final approach and an acquisition of 1.7 us at ss_hot (schematic probe). The ratio k is now 4, for the reason given under F1. Droop and acquisition rows of the sign-off run cover the result.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 64

   * - Id
     - Case
     - Result
   * - S1
     - The held output climbs when the same peak repeats, and the capture bench never repeated one.
     - Held in part. The climb that the case works out for the report's form, with no pull-up, was not simulated, because the pull-up of node a is fixed in the circuit. The hand start point, with a pull-up of about 50 nA and a 0.42 um MP1, still rose 5.7 mV to 8.3 mV over ten equal pulses (schematic, tt, 3.3 V). The capture bench now applies each peak ten times, and error_mv and within_60mv take the readings after the first and the tenth pulse. With the pull-up fixed in the circuit and sized by the tool, the rise over ten pulses is under 0.1 mV at tt (``repeat_mv``, schematic).
   * - S2
     - The bandgap can stick in a state where only the R2 resistors conduct.
     - Not built yet. The bandgap's start-up must stay active until a PNP conducts, not merely until current flows, and its startup bench must run over mismatch samples with the vref bounds, including at ss, -40 C and 3.0 V. The case stands on ``signoff/pending`` as ``minhold:bandgap_startup:*``.
   * - S3
     - The acquisition bench cut off the slow settling and then measured against the low result.
     - Held. At ss_hot the bench of R1, which let the input fall at once, froze out 23 mV below the value that it settles to with the input held, and reported 0.39 us where the held input gives 0.48 us (schematic, first sizing). The second pass now holds the input at 1.6 V for 20 us, takes the settled value at the end of that hold and measures until out stays within 20 mV of it. A target that still moves by more than 5 mV over the last 10 us of the hold fails the figure.
   * - S4
     - The droop bench's 60 mV guard made the stretch corner-error limit mandatory.
     - Held. With the first sizing, out 20 us after the pulse lay 92 mV and 101 mV below vpeak at ss, 27 C, 3.0 V and 97 mV and 91 mV above it at ff, 27 C, 3.6 V, while a second equal pulse moved out by under 0.01 mV (schematic). The guard is now a completeness check: the pulse is applied twice, and droop_mv_per_ms fails when out after the second pulse differs from out after the first by 20 mV or more. The same runs showed that a 2 us time step put out 400 mV off at ff, 27 C, so every bench limits its step to 0.5 us.

Review of the changed plan
--------------------------

The fixed pull-up of node a, the sizing rules and the changed benches alter the plan, so they were reviewed again by one reviewer who had only the specification, the plan and a summary of the changes, and who ran nothing. F1 and F2 were then checked by the shortest simulation that shows each, on the schematic at tt unless a row says otherwise, F3 and F4 against the code and the tests that the table names, and F5 waits for the SG13G2 detector.

.. list-table::
   :header-rows: 1
   :widths: 6 30 64

   * - Id
     - Finding
     - Result
   * - F1
     - Between captures the pull-up holds node a at vdd, so a new peak only slightly above the held one is missed until MN1 has pulled node a down to where MP1 conducts. The capture bench, with its 300 mV steps and exact repeats, could not see it.
     - Held. With a pull-up of about 100 nA, a 1.02 V peak after a 1.0 V one read -18.1 mV, against -2.2 mV for the 1.0 V peak. The band narrows as the square root of the pull-up current, so the tool now sets the pull-up at IR/10, about 400 nA: the 1.02 V peak then reads 12.1 mV against 11.7 mV, and a 1.03 V peak straight after it reads 10 mV low. The capture bench adds single pulses 20 mV above the peak held before them, and takes their readings into error_mv and within_60mv (``step_mv`` prints the worst of them); G1 below widened these to steps of 10, 15 and 20 mV. The sizing window carries a re-arm allowance of 10 mV for this band. The first sign-off run with the steps failed the held-error row after extraction (22.3 mV at tt): node a carried about 49 fF of wiring, against about 15 fF of devices, and every 20 mV step read 20 mV low. A schematic with 50 fF added on node a showed the same, and 20 fF or less kept the steps within about 7 mV once MP2 was cut to four fingers (k = 4) and MN1 to 20 um. The layout now places the pair beside the PMOS mirror and keeps node a and tail short and on their own tracks, which brought the wiring on node a to 11.4 fF.
   * - F2
     - The acquire bench did not check the size of the step.
     - Held in part. The second pass now fails when out settles less than 0.9 V or more than 1.1 V above its value just before the step. The initial condition of the second pass is applied after ``reset`` (hold 1 V below the first pass's held value 5 us into the second pass, in a probe), and the second pass already limits the time step to 5 ns.
   * - F3
     - The headroom and first-capture checks assumed that MN1 is sized like MN2.
     - Already handled. ``minhold size`` takes the tail from the fitted weak-inversion and square-law model of MN1 at its own W/L, and the charge budget solves MN1 and MN4 in triode together for the tail at every time step.
   * - F4
     - The computed supply shift left out DIBL of MN1 and MN3 and resistor mismatch.
     - Already handled in part. The equations take the current of every transistor at its own drain voltage from measured tables (see the repairs below) and the resistor's own Pelgrom term into the mismatch sigma. ``test_centre_and_shift_against_capture`` holds the computed shift within 10 mV of the capture bench at 3.3 V and 3.0 V, and ``test_mismatch_sigma_against_monte_carlo`` holds the sigma within a factor of 1.6 of a 40-sample Monte Carlo run.
   * - F5
     - Two 22.4 um MIM units give about 2 pF on SKY130 but less on SG13G2.
     - Not built yet. The SG13G2 sizing must size its cap_cmim units for the same 2 pF, and comes with the SG13G2 detector (``detector_sg13g2:*`` on ``signoff/pending``).

The reviewer found no fault in the dead zone of the first 1.0 V capture, the acquisition with the pull-up, the 5 mV drift guard of the acquire bench, droop and creep, the droop bench's guards, repeated peaks, the supply current of the pull-up branch, the mismatch of the pull-up, the settle condition of the equations, the planted fault and the 0.5 us time step.

Second review of the changed plan
---------------------------------

The answers to F1 to F5 changed the plan again (the pull-up at IR/10, k = 4, a 20 um MN1, the measured lag offset, the charge budget and the stepped capture bench), so a second reviewer, again with only the specification, the plan and a summary of the changes, looked for cases in them and ran nothing. G1, G3, G4 and G5 were then simulated on the netlist extracted from the layout of commit 62491c4 at tt, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 64

   * - Id
     - Finding
     - Result
   * - G1
     - The re-arm band may be near 20 mV, so steps of exactly 20 mV above the held peak sit near its edge and read less than the worst case.
     - Held. After a 1.0 V capture that read 4.5 mV, single peaks 5, 10, 15, 20, 30 and 50 mV higher read -0.5, -5.5, -7.0, 1.4, 4.8 and 7.5 mV, so the worst step is near 15 mV, and at 3.0 V it read 12 mV below the first capture. The capture bench now steps 10, 15 and 20 mV above the held peak after the 1.0 V and 1.3 V repeats and before the 1.6 V ones, and takes all nine readings into error_mv and within_60mv.
   * - G2
     - The lag offset is measured at tt and 3.3 V only, so the 3.0 V aim rests on the equations' supply shift.
     - Already handled in part. The issue asks for the equations' supply shift, and ``test_centre_and_shift_against_capture`` holds it within 10 mV of the capture bench. The offset is taken from the centre of all the readings, steps included, which is the quantity that the window places, so the re-arm readings are not counted twice.
   * - G3
     - A fast-edge acquisition can leave the hold above the value that a capture at the slope gives, and the acquire bench measures only settling to its own final value.
     - Held as a figure. The acquire bench now prints ``overshoot_mv``, the hold at the end of the second pass less the hold after the first: 7.0 mV at tt, 10.1 mV at ss_hot and 14.0 mV at ff_cold (extracted layout of commit 8d95b59). The row asks for settling to within 20 mV, which these meet, so no limit was added.
   * - G4
     - The acquisition estimate at ss_hot took the slew alone and passed a design close to the 1.0 us row.
     - Held. The estimate gave 0.34 us where the bench gave 0.73 us at ss_hot. It now integrates the hold from 1 V below its settled value with the input at 1.6 V, the pair handing IB from MN1 to MN2 on the way, MP1 at its own drain voltage and MP2 leaving saturation near vdd, and adds the follower's approach into the load: 0.69 us at ss_hot, against 0.73 us from the bench. Because the estimate now stands for the whole settling, the sizing's screen was moved from 0.5 us, which served the slew-only estimate, to 0.8 us, a fifth inside the row.
   * - G5
     - A 0.5 us time step is about as wide as the re-arm event, so step readings may follow the step control.
     - Held. A 20 mV step read 1.4 mV with a 0.5 us limit and -1.9 mV with 20 ns; with 0.1 us it read -1.6 mV, and a 15 mV step -9.15 mV against -9.16 mV at 50 ns. The capture bench now limits its step to 0.1 us.
   * - G6
     - The droop guard lies inside the re-arm band, so a first capture 20 mV to 40 mV short passes it.
     - Not changed. With the pull-up the first capture completes (the charge budget is 5.0 at ss, -40 C and 11.7 at ff_cold), and the reviewer rated the case unlikely. The half-height guard stops a capture that never ran.

The reviewer found no fault in the supply current, droop and creep, the first capture and its charge budget, the headroom check, the overshoot at the capture slope and the mismatch of the pull-up.

Repairs of the equations
------------------------

A review of the landed detector found that the equations missed the static balance by 12 mV to 19 mV and that several comparisons could not fail. The rows below give each finding with the run that settled it. Unless a row says otherwise, the figures are for the committed sizing (MN2 2.85 um, R 83.13 um), on the schematic at tt and 3.3 V, from the DC balance of ``minhold.benches.static_balance``, in which a source pins hold and the sweep stops where MP1 carries a ten-thousandth of the pull-up current.

.. list-table:: Held error at the three peaks, mV
   :header-rows: 1

   * - Peak
     - DC balance
     - Equations before
     - Equations now
     - Capture bench, schematic
     - Capture bench, extracted
   * - 1.0 V
     - 5.56
     - -6.49
     - 5.41
     - 4.18
     - 5.67
   * - 1.3 V
     - 7.81
     - -10.65
     - 8.75
     - 4.21
     - 5.53
   * - 1.6 V
     - 5.89
     - -12.69
     - 6.88
     - 0.73
     - -0.71

"Equations before" is the code of commit fd57363 run on the committed sizing. The capture columns are the bench's first readings of each peak.

.. list-table::
   :header-rows: 1
   :widths: 6 30 64

   * - Id
     - Finding
     - Result
   * - E1
     - The equations missed the static balance by 12 mV to 19 mV.
     - Fixed. Each gate voltage of the old model was compared with a one-device simulation at the same current, source-body and drain voltage (sizing of commit fd57363, 1.3 V peak). VGS1 read 6.5 mV high, because the weak-inversion body effect was fitted at 1 nA a square and MN1 runs at 20 nA a square. VGS3 read 5.7 mV high and VGS5 18 mV high, because the square law fails in moderate inversion at a 0.1 V overdrive. VGS2 read 3 mV low, the sum of a square-law error, a body-effect error of 10 mV and a narrow-width error of 10.5 mV (MN2 at 2.85 um against the 4 um fit, in another bin of the kit's models). At the 1.0 V peak the model also gave MN4 2.1 % more current than it carries with 0.23 V across it. The device model is now the measured gate voltage at 19 drain currents a square, interpolated along the sum of the weak and the strong law, with the body effect fitted at each current and the share of the current left at eight lower drain voltages. Every transistor is fitted at its own length and finger width. The equations now lie within 1 mV of the DC balance at each peak, and the offset that the sizing measures splits into ``model_offset_mv`` (-0.4 mV, equations against the balance) and ``lag_offset_mv`` (-7.3 mV, the balance against the capture bench on the extracted netlist). The capture bench reads below the balance, so the lag of node a has the opposite sign to the old ``lag_offset_mv`` of +8.8 mV, which was mostly model error.
   * - E2
     - The equation-(17) test never compared the held error, and its DC sweep crossed at the model's own pull-up current.
     - Fixed. ``test_operating_point_against_the_dc_balance`` compares the error within 5 mV, VGS1, VGS2 and the tail within 3 mV and the pull-up current within 3 % at each peak, all from the simulated balance. ``test_operating_point_against_op`` holds IR, IB and IOUT within 1.5 % and VGS5 and VGS3 within 3 mV at that balance, and ``test_equations_follow_the_bias_resistor`` repeats the error comparison with a 40 % longer resistor, which moves the error by about 90 mV. Patches that double ``pull_up()`` or flip the sign of ``Point.error`` each fail three of these tests (run on a copy).
   * - E3
     - Comparisons too loose to catch a factor of 2 or a flipped sign, and figures with no comparison.
     - Fixed. Every comparison now computes the figure with the code as it stands. The charge budget lies within 8 % of the pinned-hold simulation (7.54 against 8.18 at ss, -40 C, 20.7 against 19.7 at ff_cold), once MP2 is taken at its own drain voltage, where its short channel gives 6.6 times the MP1 current instead of 4, and MN4 is taken from its measured triode current. The bound is 0.8 to 1.25. The acquisition estimate must lie within 0.75 to 1.33 of the bench at ss_hot (0.664 us against 0.673 us on the schematic). The centre is compared at 3 mV, and a flipped sign of the equations' centre fails. The needed term of the headroom is held within 25 % of the model card's own saturation voltage (vdsat from .op: 0.091, 0.080 and 0.066 V against 0.104, 0.085 and 0.080 V at tt, ff_cold and ss, -40 C), and the spread over peaks within 4 mV of the capture bench's. The area estimate (``minhold/area.py``, 7829 um2) lies within 10 % of the bounding box of a layout built in the test (7706 um2), and the same holds with four MIM units and with MN4 to MN6 twice as wide. Its two constants were fitted to 14 layouts that include these three, so this comparison is not independent of the fit. The pull-up current is compared in E2. Patches that double the budget, halve the acquisition estimate, flip the centre, or take the lesser of the two headroom terms each fail their tests (run on a copy).
   * - E4
     - ``supply_current`` counted the pull-up current twice, and ``mismatch_sigma`` gave MN1 no term.
     - Fixed. The supply estimate is 16.05 uA against 16.07 uA from the bench at ff_cold on the schematic, held within 1.5 %. A threshold shift now moves the whole measured curve of its device, so MN1 contributes -1.83 mV of the 5.2 mV sigma at 3.0 V (``test_mismatch_of_mn1_counts``), and ``test_mn1_threshold_moves_the_error`` compares a 10 mV shift of MN1 with a simulation whose MN1 gate is 10 mV lower.
   * - E5
     - ``operating_point(pull=False)`` called a method that does not exist.
     - Removed. The pull-up is part of the circuit, so the path had no use.
   * - E6
     - The equations did not predict the error away from tt.
     - Fixed. The equations give -255.4, +8.8 and +384.3 mV at -40 C, 27 C and 125 C (tt, 3.3 V), +260.3 mV at ss_hot and -153.1 mV at ff_cold, against -258.3, +5.7, +383.2, +258.8 and -157.2 mV from the capture bench on the schematic, all within 4.1 mV where the test allows a tenth of the 641 mV swing. ``minhold size`` prints the coefficient split into its terms at the 1.3 V peak: +3.77 mV/K in all (the bench gives +3.72 mV/K), of which +2.63 mV/K is the overdrive of MN2 with its body effect, +1.30 mV/K the follower's threshold, +0.23 mV/K the bias current, -0.27 mV/K the thresholds of the pair, -0.16 mV/K the follower's overdrive and +0.04 mV/K the weak-inversion term of MN1.
   * - T2
     - The plan's d(error)/d(ln I) of 0.4 V is the square-law value, not this design's.
     - Held, measured. ``minhold slope detector --kit sky130 --netlist build/extracted/detector.spice`` on the extracted netlist of the committed sizing gave 0.261 V at tt, 0.298 V at ss_hot and 0.239 V at ff_cold, with the bias resistor 10 % shorter and longer and ln of the supply current as ln I. The equations give 0.260, 0.302 and 0.228 V, and ``test_schematic_slope_at_tt_against_the_equations`` holds the schematic's figure at tt within 10 % of them. The same runs showed that ngspice gives the kit's xhigh poly resistor no temperature coefficient: a 20 um resistor read 147.29 kOhm at 27 C and 147.25 kOhm at 125 C, because its body is written as a resistance that depends on its own voltage, and ngspice drops the tc1 of the model card for such a resistor (a three-line deck shows the same). The bias current therefore rises only 0.048 %/K in simulation, from VGS5 alone, and the signed-off benches see the same.
   * - E7
     - ``judge()`` passed a missing figure, and ``Window.centre`` passed a NaN. Several refusals had no test.
     - Fixed. ``judge`` needs exactly the six figures of the checks and names the missing or unknown one, ``Window.centre`` refuses a non-finite shift, spread or sigma, and tests reach the refusals for a pull-up above the tail current, a tail left without drain voltage, a settling that never ends (half its own time, and a 100-fold hold capacitor against the 20 us limit), a bisection without a solution, and each term of the headroom's greater need in turn.
   * - E8
     - ``test_droop_real_is_small`` judged a row that signoff judges, and ``test_real_figures_are_finite`` could not fail.
     - Both removed, with their fixture. The droop row is signoff's, and the runner already refuses a missing or non-finite figure (``tests/test_ngspice.py``).
