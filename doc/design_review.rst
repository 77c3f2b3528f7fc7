Design review
=============

The findings below come from *Design review of the plan*, which gave R1 to R9 before the detector was built and T1 to T5 after it landed, and from the project's own later reviews, which gave S1 to S4, F1 to F5 and G1 to G6. E1 to E8 are repairs of the equations and their tests on the landed detector, and T2 was measured with them. Severity is high where a design that misses a row of the specification could be signed off or a figure of a signed-off row is wrong, medium where a figure, check or estimate misleads the sizing or the datasheet but no row is passed wrongly, and low for records, documents and use.

Findings R1 to R9
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 34 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The acquire bench measured creep, not acquisition. With the input left at 1.6 V the hold creeps about 80 mV a decade, so the old target was met only at 3 to 6 us for any sizing.
     - high
     - ``benches/detector/acquire.sp`` runs two passes in one deck with ``alterparam`` and ``reset``. The first reads the held voltage after a 1.6 V pulse, and the second starts hold 1 V below it and steps the input. S3 and T4 changed its target.
     - The acquisition row of ``signoff run signoff/detector_sky130.toml`` at every corner.
   * - R2
     - Unequal capture slopes made the held-error and yield rows unreachable together.
     - high
     - Every pulse of every bench rises and falls at 50 mV/us (``slope`` in each deck). ``minhold size`` aims the centre of the 3.3 V readings at the middle of the window that both rows leave, with the supply shift that the equations compute, and records equation (17) as printed under ``[reference]`` in the sizing file.
     - ``test_window_centre_limit`` and ``test_centre_and_shift_against_capture`` check the window and its aim.
   * - R3
     - The droop bench reported an unfinished capture as droop.
     - high
     - The droop pulse has the capture slope. The second-pulse check of S4 stops an unfinished capture from being reported, and a first pulse that raises hold by less than half the pulse fails the figure too (D3).
     - ``tests/test_benches.py`` trips the guard with stand-ins whose second reading moves by 21 mV or whose hold never rises. A pulse ten times steeper than the capture slope does not trip it on the real detector, because the capture completes with an overshoot to about 1.07 V on a 1.0 V peak and the second pulse adds under 0.01 mV (schematic, tt, sizing of commit 4246877). ``test_droop_steep_pulse_fails`` stays in as a listed miss.
   * - R4
     - With the input resting 0.4 V below a 1.0 V peak, the held value creeps whatever the sizes.
     - high
     - The pull-up of node a (MN7, MP3, MP4) is part of the circuit and absorbs the subthreshold current of MN1 below its own. The droop row runs with ``vrest = 0`` and the creep row with ``vrest = 0.6``, both with gmin at 1e-15 S from ``[spice] options``, which the runner also uses.
     - The droop and creep_near_peak rows of the sign-off run. ``minhold characterise`` fits the subthreshold swing.
   * - R5
     - A bandgap stuck in its zero-current state passed the start-up and supply rows.
     - high
     - Not built yet. A locked row holds startup.vref_v 200 us after the ramp to the bounds of the dc row, and the fault that removes the start-up device must fail it.
     - ``bandgap_sky130:*`` and ``bandgap_sg13g2:*`` on ``signoff/pending``.
   * - R6
     - MN4's headroom was checked at the easiest corner.
     - medium
     - ``minhold size`` checks the headroom of MN4 at the end of a 1.0 V capture and the first-capture charge budget at ff_cold and at ss, -40 C, and refuses a sizing that misses either. The budget is the charge that MP2 can deliver while a 1.0 V pulse rises with hold at 0 V, over the charge that the hold capacitor needs, and must be at least 2. It replaced a two-pulse form that gave about 4.5 mV where the droop bench's second pulse added under 0.01 mV.
     - ``test_checks_just_past_each_limit``, ``test_headroom_margin_sign``, ``test_headroom_against_op`` and ``test_charge_budget_against_simulation``.
   * - R7
     - A 100-sample count cannot decide a 90 % yield near its boundary.
     - high
     - Not built yet. The optimiser ranks by a normal-fit yield with its Wilson interval and replaces the sizing only when 300 fresh samples give at least 293 passes.
     - ``minhold:optimiser:*`` on ``signoff/pending``.
   * - R8
     - The CI budget was set for 8 cores.
     - low
     - ``.ci/run`` is timed on two cores with ``taskset -c 0,1``.
     - The timed run in ``doc/ci_time.rst``.
   * - R9
     - Droop and the tail of acquisition are set by the recovery of node a, not by junction leakage.
     - medium
     - The pull-up of node a is a kit-device mirror from the NMOS bias, sized by the tool and included in the equations, and the hold settles where MN1 carries the pull-up current. MP1 and MP2 use equal 1 um fingers, because a 0.42 um MP1 against wider MP2 fingers gave a mirror ratio near 3 instead of 8 in the final approach and an acquisition of 1.7 us at ss_hot (schematic probe). The ratio k is now 4 (see F1).
     - The droop and acquisition rows of the sign-off run.

Cases S1 to S4
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 34 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - The held output climbs when the same peak repeats, and the capture bench never repeated one. The hand start point (a pull-up of about 50 nA, a 0.42 um MP1) rose 5.7 mV to 8.3 mV over ten equal pulses (schematic, tt, 3.3 V).
     - high
     - Held in part. The capture bench applies each peak ten times, and error_mv and within_60mv take the readings after the first and the tenth pulse. The form without a pull-up was not simulated, because the pull-up of node a is fixed in the circuit.
     - The held_error and yield_3v0 rows of the sign-off run. ``repeat_mv`` gives a rise over ten pulses of under 0.1 mV at tt (schematic).
   * - S2
     - The bandgap can stick in a state where only the R2 resistors conduct.
     - high
     - Not built yet. Its start-up must stay active until a PNP conducts, not merely until current flows, and its startup bench must run over mismatch samples with the vref bounds, including at ss, -40 C and 3.0 V.
     - ``bandgap_sky130:*`` and ``bandgap_sg13g2:*`` on ``signoff/pending``, whose reasons name case S2.
   * - S3
     - The acquisition bench cut off the slow settling and then measured against the low result. At ss_hot the bench of R1, whose input fell at once, froze out 23 mV below the value that it settles to with the input held and reported 0.39 us where the held input gives 0.48 us (schematic, first sizing).
     - high
     - Held. The second pass holds the input at 1.6 V for 20 us, takes the settled value at the end of that hold and times until out stays within 20 mV of it (T4 added the captured value). A target that moves by more than 5 mV over the last 10 us of the hold fails the figure.
     - The acquisition row of the sign-off run, and ``test_acquire_drift_inside_limit`` and ``test_acquire_drift_past_limit_fails``.
   * - S4
     - The droop bench's 60 mV guard made the stretch corner-error limit mandatory. With the first sizing, out 20 us after the pulse lay 92 mV and 101 mV below vpeak at ss, 27 C, 3.0 V and 97 mV and 91 mV above it at ff, 27 C, 3.6 V, while a second equal pulse moved out by under 0.01 mV (schematic).
     - high
     - Held. The pulse is applied twice, and droop_mv_per_ms fails when out after the second pulse differs from out after the first by 20 mV or more. Every bench limits its time step to 0.5 us or less, because the same runs showed a 2 us step putting out 400 mV off at ff, 27 C.
     - The droop row of the sign-off run, and the stand-ins of R3.

Findings F1 to F5
-----------------

Figures are on the schematic at tt unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 34 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - Between captures the pull-up holds node a at vdd, so a new peak only slightly above the held one is missed until MN1 has pulled node a down to where MP1 conducts. With a pull-up of about 100 nA a 1.02 V peak after a 1.0 V one read -18.1 mV, against -2.2 mV for the 1.0 V peak, and the capture bench's 300 mV steps and exact repeats could not see it.
     - high
     - Held. The band narrows as the square root of the pull-up current, so the pull-up is set at IR/10 (about 400 nA), where the 1.02 V peak reads 12.1 mV against 11.7 mV and a 1.03 V peak straight after it reads 10 mV low, and the sizing window carries a 10 mV re-arm allowance. The first extracted run read 22.3 mV at tt, every 20 mV step 20 mV low, with about 49 fF of wiring on node a against 15 fF of devices. On the schematic 50 fF added on node a read the same, and 20 fF or less kept the steps within about 7 mV with MP2 at four fingers (k = 4) and MN1 at 20 um. The layout places the pair beside the PMOS mirror with node a and tail short and on their own tracks, which brought node a's wiring to 11.4 fF.
     - The held_error and yield_3v0 rows of the sign-off run on the extracted layout. The capture bench takes single pulses above the peak held before them into error_mv and within_60mv (``step_mv`` prints the worst), with the steps of G1.
   * - F2
     - The acquire bench did not check the size of the step.
     - high
     - Held in part. The second pass fails when out settles less than 0.9 V or more than 1.1 V above its value just before the step. Its initial condition holds after ``reset`` (hold 1 V below the first pass's held value 5 us into the second pass, in a probe), and it already limits the time step to 5 ns.
     - ``test_acquire_step_inside_limit`` and ``test_acquire_step_past_limit_fails``.
   * - F3
     - The headroom and first-capture checks assumed that MN1 is sized like MN2.
     - medium
     - Already handled. ``minhold size`` takes the tail from the model of MN1 at its own W/L, and the charge budget solves MN1 and MN4 in triode together for the tail at every time step.
     - ``test_headroom_against_op`` and ``test_charge_budget_against_simulation``.
   * - F4
     - The computed supply shift left out DIBL of MN1 and MN3 and resistor mismatch.
     - medium
     - Already handled in part. The equations take the current of every transistor at its own drain voltage from measured tables (E1), and the resistor's own Pelgrom term enters the mismatch sigma.
     - ``test_centre_and_shift_against_capture`` holds the shift within 10 mV of the capture bench at 3.3 V and 3.0 V, and ``test_mismatch_sigma_against_monte_carlo`` holds the sigma within a factor of 1.6 of a 40-sample Monte Carlo run.
   * - F5
     - Two 22.4 um MIM units give about 2 pF on SKY130 but less on SG13G2.
     - medium
     - Not built yet. The SG13G2 sizing must size its cap_cmim units for the same 2 pF.
     - ``detector_sg13g2:*`` on ``signoff/pending``.

Findings G1 to G6
-----------------

Figures are on the netlist extracted from the layout of commit 62491c4 at tt unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 34 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - Steps of exactly 20 mV above the held peak sit near the edge of the re-arm band and read less than the worst case. After a 1.0 V capture that read 4.5 mV, peaks 5, 10, 15, 20, 30 and 50 mV higher read -0.5, -5.5, -7.0, 1.4, 4.8 and 7.5 mV, so the worst step is near 15 mV, and at 3.0 V it read 12 mV below the first capture.
     - high
     - Held. The capture bench steps 10, 15 and 20 mV above the held peak after the 1.0 V and 1.3 V repeats and before the 1.6 V ones.
     - All nine step readings enter error_mv and within_60mv of the sign-off run.
   * - G2
     - The lag offset is measured at tt and 3.3 V only, so the 3.0 V aim rests on the equations' supply shift.
     - medium
     - Already handled in part. The requirements ask for the equations' supply shift, and the offset is taken from the centre of all the readings, steps included, which is the quantity that the window places, so the re-arm readings are not counted twice.
     - ``test_centre_and_shift_against_capture`` holds the shift within 10 mV of the capture bench.
   * - G3
     - A fast-edge acquisition can leave the hold above the value that a capture at the slope gives, and the acquire bench measured only settling to its own final value.
     - high
     - The bench prints ``overshoot_mv``, the hold at the end of the second pass less the hold after the first, which read 7.0, 10.1 and 14.0 mV at tt, ss_hot and ff_cold (extracted layout of commit 8d95b59). No limit was added at first because these lie inside 20 mV. T4 now times against both values.
     - The tests and the fault of T4.
   * - G4
     - The acquisition estimate at ss_hot took the slew alone and gave 0.34 us where the bench gave 0.73 us, so it passed a design close to the 1.0 us row.
     - medium
     - Held. The estimate integrates the hold from 1 V below its settled value with the input at 1.6 V (IB handed from MN1 to MN2, MP1 at its own drain voltage, MP2 leaving saturation near vdd) and adds the follower's approach into the load, which gives 0.69 us at ss_hot against the bench's 0.73 us. The sizing's screen moved from 0.5 us to 0.8 us, a fifth inside the row, because the estimate now stands for the whole settling.
     - ``test_acquisition_estimate_against_bench`` (see E3).
   * - G5
     - A 0.5 us time step is about as wide as the re-arm event, so step readings may follow the step control. A 20 mV step read 1.4 mV with a 0.5 us limit and -1.9 mV with 20 ns.
     - high
     - Held. The capture bench limits its step to 0.1 us, with which the 20 mV step read -1.6 mV and a 15 mV step -9.15 mV against -9.16 mV at 50 ns.
     - The ``.tran`` line of ``benches/detector/capture.sp`` in every sign-off run.
   * - G6
     - The droop guard lies inside the re-arm band, so a first capture 20 mV to 40 mV short passes it.
     - medium
     - Not changed. With the pull-up the first capture completes (the charge budget is 5.0 at ss, -40 C and 11.7 at ff_cold), and the finding rates the case unlikely.
     - The charge budget of ``minhold size``, and the half-height guard of the droop bench, which stops a capture that never ran.

Repairs E1 to E8
----------------

Unless a row says otherwise, the figures are for the committed sizing (MN2 2.85 um, R 83.13 um) on the schematic at tt and 3.3 V, from the DC balance of ``minhold.benches.static_balance``, in which a source pins hold and the sweep stops where MP1 carries a ten-thousandth of the pull-up current.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 34 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - The equations missed the static balance by 12 mV to 19 mV. Against one-device simulations at the same current, source-body and drain voltage (sizing of commit fd57363, 1.3 V peak), VGS1 read 6.5 mV high (body effect fitted at 1 nA a square, MN1 at 20 nA a square), VGS3 5.7 mV and VGS5 18 mV high (square law in moderate inversion at a 0.1 V overdrive), and VGS2 3 mV low (a square-law error, a 10 mV body-effect error and a 10.5 mV narrow-width error, MN2 at 2.85 um lying in another model bin than the 4 um fit). At the 1.0 V peak the model also gave MN4 2.1 % more current than it carries with 0.23 V across it.
     - medium
     - Fixed. The device model is the measured gate voltage at 19 drain currents a square, interpolated along the sum of the weak and the strong law, with the body effect fitted at each current and the share of the current left at eight lower drain voltages, every transistor at its own length and finger width. The offset splits into ``model_offset_mv`` (-0.4 mV, equations against the balance) and ``lag_offset_mv`` (-7.3 mV, the balance against the capture bench on the extracted netlist), and the old ``lag_offset_mv`` of +8.8 mV, of the opposite sign, was mostly model error.
     - The equations lie within 1 mV of the DC balance at each peak (table below), held by the tests of E2.
   * - E2
     - The equation-(17) test never compared the held error, and its DC sweep crossed at the model's own pull-up current.
     - medium
     - Fixed. The comparisons take every figure from the simulated balance or an ``.op`` at it.
     - ``test_operating_point_against_the_dc_balance`` holds the error within 5 mV, VGS1, VGS2 and the tail within 3 mV and the pull-up current within 3 % at each peak, and ``test_operating_point_against_op`` holds IR, IB and IOUT within 1.5 % and VGS5 and VGS3 within 3 mV. ``test_equations_follow_the_bias_resistor`` repeats the error comparison with a 40 % longer resistor, which moves the error by about 90 mV. Patches that double ``pull_up()`` or flip the sign of ``Point.error`` each fail three of these tests (run on a copy).
   * - E3
     - Comparisons were too loose to catch a factor of 2 or a flipped sign, and some figures had none.
     - medium
     - Fixed. Every comparison computes the figure with the code as it stands. The charge budget takes MP2 at its own drain voltage, where its short channel gives 6.6 times the MP1 current instead of 4, and MN4 from its measured triode current.
     - The charge budget lies within 0.8 to 1.25 of the pinned-hold simulation (7.54 against 8.18 at ss, -40 C, 20.7 against 19.7 at ff_cold), the acquisition estimate within 0.75 to 1.33 of the bench at ss_hot (0.664 us against 0.673 us), the centre within 3 mV, and the needed headroom term within 25 % of vdsat from ``.op`` (0.091, 0.080 and 0.066 V against 0.104, 0.085 and 0.080 V at tt, ff_cold and ss, -40 C) with its spread over peaks within 4 mV of the capture bench's. The area estimate of ``minhold/area.py`` (7829 um2) lies within 10 % of the bounding box of a layout built in the test (7706 um2), and of those with four MIM units and with MN4 to MN6 twice as wide, but its two constants were fitted to 14 layouts that include these three, so the comparison is not independent of the fit. Patches that double the budget, halve the acquisition estimate, flip the centre or take the lesser headroom term each fail their tests (run on a copy).
   * - E4
     - ``supply_current`` counted the pull-up current twice, and ``mismatch_sigma`` gave MN1 no term.
     - medium
     - Fixed. A threshold shift moves the whole measured curve of its device, so MN1 contributes -1.83 mV of the 5.2 mV sigma at 3.0 V.
     - ``test_supply_estimate_against_bench`` holds the estimate within 1.5 % of the bench (16.05 uA against 16.07 uA at ff_cold). ``test_mismatch_of_mn1_counts``, and ``test_mn1_threshold_moves_the_error``, which compares a 10 mV shift of MN1 with a simulation whose MN1 gate is 10 mV lower.
   * - E5
     - ``operating_point(pull=False)`` called a method that does not exist.
     - low
     - Removed, because the pull-up is part of the circuit and the path had no use.
     - No test, because the path no longer exists.
   * - E6
     - The equations did not predict the error away from tt.
     - medium
     - Fixed. The equations give -255.4, +8.8 and +384.3 mV at -40 C, 27 C and 125 C (tt, 3.3 V), +260.3 mV at ss_hot and -153.1 mV at ff_cold. ``minhold size`` prints the coefficient at the 1.3 V peak split into its terms, +3.77 mV/K in all, of which +2.63 mV/K is the overdrive of MN2 with its body effect, +1.30 mV/K the follower's threshold, +0.23 mV/K the bias current, -0.27 mV/K the thresholds of the pair, -0.16 mV/K the follower's overdrive and +0.04 mV/K the weak-inversion term of MN1.
     - ``test_errors_over_temperature_against_capture`` compares them with -258.3, +5.7, +383.2, +258.8 and -157.2 mV from the capture bench, all within 4.1 mV where the test allows a tenth of the 641 mV swing. ``test_temperature_terms_add_up_to_the_bench`` compares the coefficient with the bench's +3.72 mV/K.
   * - E7
     - ``judge()`` passed a missing figure, ``Window.centre`` passed a NaN, and several refusals had no test.
     - medium
     - Fixed. ``judge`` needs exactly the six figures of the checks and names the missing or unknown one, and ``Window.centre`` refuses a non-finite shift, spread or sigma.
     - Tests reach the refusals for a pull-up above the tail current, a tail left without drain voltage, a settling that never ends (half its own time, and a 100-fold hold capacitor against the 20 us limit), a bisection without a solution, and each term of the headroom's greater need in turn.
   * - E8
     - ``test_droop_real_is_small`` judged a row that signoff judges, and ``test_real_figures_are_finite`` could not fail.
     - low
     - Both removed, with their fixture.
     - The droop row of the sign-off run. The runner refuses a missing or non-finite figure (``test_missing_figure_names_the_deck`` and ``test_garbled_figure_names_the_deck``).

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

Findings T1 to T5
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 34 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - A sum of the PTAT and CTAT parts cannot fall with temperature. With VEB about 0.63 V at -1.8 mV/K and the xhigh poly tc1 of -1.47e-3/K, the PTAT part rises 0.48 %/K and the CTAT part falls only 0.14 %/K (0.06 %/K with the SG13G2 rhigh), against the 1 %/K or more that the bias needs.
     - medium
     - Not built yet. The bias branch is a difference, a CTAT copy (VEB across a resistor of its own, forced by a second amplifier) less a weighted PTAT copy, with its own start-up and line checks. The subtraction multiplies mismatch and line sensitivity by 2 to 3, so line_bias budgets each copy to about 0.3 %.
     - ``bandgap_sky130:*`` and ``bandgap_sg13g2:*`` on ``signoff/pending``. The difference branch comes with the detector that the bandgap biases (``minhold:bandgap_bias:*``).
   * - T2
     - The plan's d(error)/d(ln I) of 0.4 V is the square-law value, not this design's.
     - medium
     - Measured. ``minhold slope detector --kit sky130 --netlist build/extracted/detector.spice`` on the extracted netlist of the committed sizing gave 0.261 V at tt, 0.298 V at ss_hot and 0.239 V at ff_cold (bias resistor 10 % shorter and longer, ln of the supply current as ln I), against 0.260, 0.302 and 0.228 V from the equations. The same runs showed that ngspice drops the model card's tc1 for the kit's xhigh poly resistor, whose body is written as a resistance that depends on its own voltage, so a 20 um resistor read 147.29 kOhm at 27 C and 147.25 kOhm at 125 C (a three-line deck shows the same). The bias current therefore rises only 0.048 %/K in simulation, from VGS5 alone, and the signed-off benches see the same.
     - ``test_schematic_slope_at_tt_against_the_equations`` holds the schematic's figure at tt within 10 % of the equations.
   * - T3
     - The start-up release needs a number, and 30 samples detect a rare false state poorly. With N = 8 the unstable point sits at 0.17 % to 0.51 % of the operating PNP current for a 5 to 15 mV offset at -40 C, and a release at 0.4 % falls back for 0.9 % of chips at a 5 mV sigma, which 30 samples catch with a probability of 25 %.
     - high
     - Not built yet. The start-up releases when a PNP carries more than Vos_max/((N-1) R2) with margin, about 2 % of the operating current at -40 C. The startup bench prints the start-up current 200 us after the ramp, held near zero by a row of the project's own configuration, and a test in a copy puts a 5-sigma offset of either sign at the op-amp input at ss, -40 C, 3.0 V and at ss_hot.
     - ``bandgap_sky130:*`` and ``bandgap_sg13g2:*`` on ``signoff/pending``.
   * - T4
     - A target of the first pass's value alone leaves the slow end of the step unmeasured. The hold only charges, so out settles 7, 10 and 14 mV above the first pass's out (tt, ss_hot, ff_cold) and enters a band about that value 27 to 34 mV below where it settles.
     - high
     - ``benches/detector/acquire.sp`` times until out stays within 20 mV of both the out that the first pass captured and the settled value, in a band from the greater less 20 mV to the lesser plus 20 mV. The figure fails when the two lie more than 20 mV apart, and the 5 mV drift guard stays.
     - ``test_acquire_captured_inside_limit``, ``test_acquire_captured_past_limit_fails``, ``test_acquire_times_the_slow_end_below_the_settled_value`` and ``test_acquire_times_an_overshoot_above_the_captured_value`` in ``tests/test_benches.py``. The fault ``tests/faults/half_hold_capacitor.patch`` of ``signoff/detector_sky130.toml`` must fail spec:acquisition. With the hold capacitor halved, out settled 49, 21 and 93 mV above the first pass's out at tt, ss_hot and ff_cold on the extracted layout (``signoff sim`` on the working tree), where the unpatched design gives 7.0, 10.1 and 14.1 mV and an acquisition of 0.326, 0.734 and 0.156 us.
   * - T5
     - ngspice's ``reset`` draws a new mismatch sample in a plain deck, so under the project's own Monte Carlo the first pass's value and the step could belong to different samples. Without ``.option seed`` a resistor of agauss(1, 0.05, 1) in a subcircuit read v(n) = 1.0319 V, then 0.9958 V after ``alterparam`` and ``reset``.
     - medium
     - None needed. The runner (``minhold/ngspice.py``) writes ``.option seed=N`` in every deck, and with that option ``reset`` draws the same sample again (the plain deck read 0.9825 V both times with ``.option seed=5``), so the runner keeps the sample across ``alterparam`` and ``reset`` and needs no refusal. The signoff manual states that its runs keep the mismatch across ``reset``.
     - ``tests/test_ngspice.py::test_runner_keeps_the_sample_across_reset``. Through the runner a SKY130 tt_mm transistor carried the same current before and after ``reset`` for seeds 7 and 8, and different currents between the two seeds.

Findings D1 to D8
-----------------

.. rows D1 to D8 follow
