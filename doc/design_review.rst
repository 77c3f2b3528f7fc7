Design review
=============

*Design review of the plan* gave R1 to R9 before the detector was built, T1 to T5 after it landed and C1 to C4 after the optimiser landed, and the project's later reviews gave S1 to S4, F1 to F5, G1 to G6, X1 to X5, L1 to L7, for the bandgap's plan K1 to K8 and, for the detector's damping resistor, Z1 to Z8. The last section records what the SG13G2 kit's LVS extracts for MN3 in an isolated p-well. E1 to E8 repair the equations and their tests, and T2 was measured with them. Severity is high where a design that misses a row of the specification could be signed off or a signed-off figure is wrong, medium where a figure, check or estimate misleads the sizing or the datasheet but passes no row wrongly, and low for records, documents and use.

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
     - The acquire bench measured creep, not acquisition, so the old target was met only at 3 to 6 us for any sizing.
     - high
     - ``benches/detector/acquire.sp`` runs two passes with ``alterparam`` and ``reset`` and steps the input with hold 1 V below the first pass's value. S3 and T4 set its target.
     - The acquisition row of ``signoff run signoff/detector_sky130.toml``.
   * - R2
     - Unequal capture slopes made the held-error and yield rows unreachable together.
     - high
     - Every bench pulse rises and falls at 50 mV/us (``slope``), and ``minhold size`` aims the centre of the 3.3 V readings at the middle of the window that both rows leave, recording equation (17) under ``[reference]``.
     - ``test_window_centre_limit`` and ``test_centre_and_shift_against_capture``.
   * - R3
     - The droop bench reported an unfinished capture as droop.
     - high
     - The droop pulse has the capture slope, and the checks of S4 and D3 fail an unfinished capture. A pulse ten times steeper does not trip them, since its second pulse adds under 0.01 mV (schematic, tt, sizing of commit 4246877).
     - Stand-ins in ``tests/test_benches.py``, and ``test_droop_steep_pulse_fails`` as a listed miss.
   * - R4
     - With the input resting 0.4 V below a 1.0 V peak, the held value creeps whatever the sizes.
     - high
     - The pull-up of node a (MN7, MP3, MP4) absorbs the subthreshold current of MN1, and the droop and creep rows run with ``vrest = 0`` and ``vrest = 0.6`` at a gmin of 1e-15 S from ``[spice] options``.
     - The sign-off droop and creep_near_peak rows, and ``minhold characterise``.
   * - R5
     - A bandgap stuck in its zero-current state passed the start-up and supply rows.
     - high
     - Not built yet. A locked row holds startup.vref_v to the dc bounds 200 us after the ramp, and removing the start-up device must fail it.
     - ``bandgap_sky130:*`` and ``bandgap_sg13g2:*`` on ``signoff/pending``.
   * - R6
     - MN4's headroom was checked at the easiest corner.
     - medium
     - ``minhold size`` refuses a sizing that misses the headroom of MN4 or a first-capture charge budget of at least 2 at ff_cold or at ss, -40 C.
     - ``test_checks_just_past_each_limit``, ``test_headroom_margin_sign``, ``test_headroom_against_op`` and ``test_charge_budget_against_simulation``.
   * - R7
     - A 100-sample count cannot decide a 90 % yield near its boundary.
     - high
     - The study ranks by a normal-fit yield and keeps the count and its Wilson interval with every trial. The sizing is replaced only when 300 samples on seeds that no study uses give at least 293 passes, and trial 83 gave 300 of 300 in the reference run of commit 3f59373.
     - ``test_wilson_at_293_of_300``, ``test_normal_fit_against_hand_calculation``, ``test_acceptance_needs_293_of_300`` and ``test_accept_takes_the_first_that_passes``.
   * - R8
     - The CI budget was set for 8 cores.
     - low
     - ``.ci/run`` is timed on two cores with ``taskset -c 0,1``.
     - The timed run in ``doc/ci_time.rst``.
   * - R9
     - Droop and the tail of acquisition are set by the recovery of node a, not by junction leakage.
     - medium
     - The pull-up of node a is a kit-device mirror in the equations, and MP1 and MP2 use equal 1 um fingers because a 0.42 um MP1 gave an acquisition of 1.7 us at ss_hot (schematic probe).
     - The sign-off droop and acquisition rows.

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
     - Repeating a peak raised the hand start point's held output 5.7 mV to 8.3 mV over ten pulses (schematic, tt, 3.3 V).
     - high
     - Held in part. The capture bench applies each peak ten times (``repeat_mv`` under 0.1 mV at tt, schematic), and the form without a pull-up was not simulated because the pull-up is fixed in the circuit.
     - The sign-off held_error and yield_3v0 rows, and ``repeat_mv``.
   * - S2
     - The bandgap can stick in a state where only the R2 resistors conduct.
     - high
     - Held on SKY130. The start-up compares vref with the tap of the unit side's R2 at R3 above vss, whose difference is R3 times Q1's current, so it stays active until a PNP conducts. The SG13G2 bandgap is not built yet.
     - The startup_vref and startup_mismatch rows and the fault ``tests/faults/bandgap_no_startup.patch`` of ``signoff/bandgap_sky130.toml``, ``test_starts_with_five_sigma_of_offset``, and ``bandgap_sg13g2:*`` on ``signoff/pending``.
   * - S3
     - The acquisition bench cut off the slow settling and reported 0.39 us at ss_hot where a held input gives 0.48 us (schematic, first sizing).
     - high
     - Held. The second pass holds the input at 1.6 V for 20 us and times to within 20 mV of the final value, which must drift less than 5 mV over the last 10 us.
     - The sign-off acquisition row, ``test_acquire_drift_inside_limit`` and ``test_acquire_drift_past_limit_fails``.
   * - S4
     - The droop bench's 60 mV guard made the stretch corner-error limit mandatory, with out up to 101 mV from vpeak (first sizing, schematic, ss, 27 C, 3.0 V).
     - high
     - Held. droop_mv_per_ms fails when a second equal pulse moves out by 20 mV or more, and every bench limits its time step to 0.5 us or less (a 2 us step put out 400 mV off at ff, 27 C).
     - The sign-off droop row and the stand-ins of R3.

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
     - A peak just above the held one is missed while MN1 pulls node a down, so with a pull-up of about 100 nA a 1.02 V peak after a 1.0 V one read -18.1 mV.
     - high
     - Held. The pull-up is IR/10 (about 400 nA) with k = 4, the sizing window carries a 10 mV re-arm allowance, and the layout cuts node a's wiring from 49 fF to 11.4 fF.
     - The sign-off held_error and yield_3v0 rows on the extracted layout, and ``step_mv``.
   * - F2
     - The acquire bench did not check the size of the step.
     - high
     - Held in part. The second pass fails when out settles less than 0.9 V or more than 1.1 V above its value before the step, and a probe showed that ``reset`` keeps its initial condition.
     - ``test_acquire_step_inside_limit`` and ``test_acquire_step_past_limit_fails``.
   * - F3
     - The headroom and first-capture checks assumed that MN1 is sized like MN2.
     - medium
     - Already handled. ``minhold size`` models MN1 at its own W/L, and the charge budget solves MN1 and MN4 together at every time step.
     - ``test_headroom_against_op`` and ``test_charge_budget_against_simulation``.
   * - F4
     - The computed supply shift left out DIBL of MN1 and MN3 and resistor mismatch.
     - medium
     - Already handled in part. The equations take each transistor's current at its own drain voltage (E1) and the resistor's Pelgrom term, and the shift lies within 10 mV of the capture bench.
     - ``test_centre_and_shift_against_capture`` and ``test_mismatch_sigma_against_monte_carlo``.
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
     - Steps of exactly 20 mV miss the worst step near 15 mV, which read -7.0 mV where 20 mV read 1.4 mV.
     - high
     - Held. The capture bench steps 10, 15 and 20 mV above the held peak after the 1.0 V and 1.3 V repeats and before the 1.6 V ones.
     - The nine step readings in the sign-off error_mv and within_60mv.
   * - G2
     - The lag offset is measured at tt and 3.3 V only, so the 3.0 V aim rests on the equations' supply shift.
     - medium
     - Already handled in part, because the requirements ask for that shift and the offset comes from the centre of all readings, steps included.
     - ``test_centre_and_shift_against_capture``.
   * - G3
     - A fast-edge acquisition can leave the hold above a capture at the slope, which the acquire bench did not measure.
     - high
     - The bench prints ``overshoot_mv``, at most 14.0 mV at ff_cold (extracted layout of commit 8d95b59), and T4 now times against both values.
     - The tests and the fault of T4.
   * - G4
     - The acquisition estimate at ss_hot took the slew alone and gave 0.34 us where the bench gave 0.73 us.
     - medium
     - Held. The estimate integrates the hold from 1 V below its settled value and adds the follower's approach, giving 0.69 us, and the sizing's screen moved from 0.5 us to 0.8 us.
     - ``test_acquisition_estimate_against_bench`` (see E3).
   * - G5
     - With a 0.5 us time step, as wide as the re-arm event, a 20 mV step read 1.4 mV where 20 ns gave -1.9 mV.
     - high
     - Held. The capture bench limits its time step to 0.1 us, at which a 15 mV step read -9.15 mV against -9.16 mV at 50 ns.
     - The ``.tran`` line of ``benches/detector/capture.sp`` in every sign-off run.
   * - G6
     - The droop guard lies inside the re-arm band, so a first capture 20 mV to 40 mV short passes it.
     - medium
     - Not changed, because the first capture completes (charge budget 5.0 at ss, -40 C) and the finding rates the case unlikely.
     - The charge budget of ``minhold size`` and the half-height guard of the droop bench.

Repairs E1 to E8
----------------

Unless a row says otherwise, figures are for the equations' sizing (MN2 2.85 um, R 83.13 um) on the schematic at tt and 3.3 V, from the DC balance of ``minhold.benches.static_balance``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 34 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - The equations missed the static balance by 12 mV to 19 mV, with VGS5 18 mV high (sizing of commit fd57363, 1.3 V peak).
     - medium
     - Fixed. The device model interpolates measured gate voltages of each transistor at its own length and finger width, which puts the equations within 1 mV of the DC balance (table below), and the offset splits into ``model_offset_mv`` (-0.4 mV) and ``lag_offset_mv`` (-7.3 mV).
     - The tests of E2.
   * - E2
     - The equation-(17) test never compared the held error, and its DC sweep crossed at the model's own pull-up current.
     - medium
     - Fixed. Every figure is compared with the simulated balance or an ``.op`` at it, the error within 5 mV, and the error comparison is repeated with a 40 % longer resistor, which moves the error by about 90 mV.
     - ``test_operating_point_against_the_dc_balance``, ``test_operating_point_against_op``, ``test_equations_follow_the_bias_resistor``, and patches that double ``pull_up()`` or flip the sign of ``Point.error`` (run on a copy).
   * - E3
     - Comparisons were too loose to catch a factor of 2 or a flipped sign, and some figures had none.
     - medium
     - Fixed. The charge budget reads 7.54 against 8.18 from the pinned-hold simulation (ss, -40 C), and the area estimate of ``minhold/blocks/detector/area.py`` lies within 10 % of a layout built in the test, though that layout is among the 14 that its constants were fitted to.
     - ``test_charge_budget_against_simulation``, ``test_acquisition_estimate_against_bench``, ``test_headroom_against_op``, ``test_centre_and_shift_against_capture`` and ``test_estimate_meets_layout``, and patches that double the budget, halve the acquisition estimate, flip the centre or take the lesser headroom term (run on a copy).
   * - E4
     - ``supply_current`` counted the pull-up current twice, and ``mismatch_sigma`` gave MN1 no term.
     - medium
     - Fixed. The supply estimate gives 16.05 uA against the bench's 16.07 uA at ff_cold, and MN1 contributes -1.83 mV of the 5.2 mV sigma at 3.0 V.
     - ``test_supply_estimate_against_bench``, ``test_mismatch_of_mn1_counts`` and ``test_mn1_threshold_moves_the_error``.
   * - E5
     - ``operating_point(pull=False)`` called a method that does not exist.
     - low
     - Removed, because the path had no use.
     - None, because the path no longer exists.
   * - E6
     - The equations did not predict the error away from tt.
     - medium
     - Fixed. At five corners and temperatures they lie within 4.1 mV of the capture bench, and ``minhold size`` prints the temperature coefficient by term (+3.77 mV/K against the bench's +3.72 mV/K).
     - ``test_errors_over_temperature_against_capture`` and ``test_temperature_terms_add_up_to_the_bench``.
   * - E7
     - ``judge()`` passed a missing figure, ``Window.centre`` passed a NaN, and several refusals had no test.
     - medium
     - Fixed. ``judge`` needs exactly the six figures and names a missing or unknown one, and ``Window.centre`` refuses a non-finite shift, spread or sigma.
     - ``test_checks_refuse_a_missing_or_unknown_figure``, ``test_window_refuses_a_nan``, ``test_pull_up_above_the_tail_current_is_refused``, ``test_tail_without_drain_voltage_is_refused``, ``test_settling_that_never_ends_is_refused``, ``test_bisection_without_a_solution_is_refused`` and ``test_headroom_takes_the_greater_need``.
   * - E8
     - ``test_droop_real_is_small`` judged a row that signoff judges, and ``test_real_figures_are_finite`` could not fail.
     - low
     - Both removed, with their fixture.
     - The sign-off droop row, ``test_missing_figure_names_the_deck`` and ``test_garbled_figure_names_the_deck``.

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

"Equations before" is the code of commit fd57363 run on the equations' sizing that was committed then. The capture columns are the bench's first readings of each peak.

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
     - A sum of the PTAT and CTAT parts cannot fall with temperature, since the CTAT part falls only 0.14 %/K where the bias needs 1 %/K or more.
     - medium
     - Held for the bandgap, open for the bias. The bandgap delivers ibias as a copy of the core current, and its sizing reports the PTAT and CTAT parts at each sign-off corner and their coefficients at tt (``ptat_tc_pct_per_k`` +0.27 %/K, ``ctat_tc_pct_per_k`` -0.32 %/K, the current -0.05 %/K, ``designs/bandgap/sky130.toml``). The falling branch, a CTAT copy less a weighted PTAT copy, comes with the biased detector, a later issue.
     - ``minhold:bandgap_bias:*`` on ``signoff/pending``, and the point of ``designs/bandgap/sky130.toml``.
   * - T2
     - The plan's d(error)/d(ln I) of 0.4 V is the square-law value, not this design's.
     - medium
     - Measured. ``minhold slope detector --kit sky130 --netlist build/extracted/detector.spice`` gave 0.261 V at tt against 0.260 V from the equations (extracted, the equations' sizing) and showed that ngspice drops the xhigh poly tc1, so the bias current rises only 0.048 %/K in simulation.
     - ``test_schematic_slope_at_tt_against_the_equations``.
   * - T3
     - A start-up release at 0.4 % of the operating PNP current falls back for 0.9 % of chips (N = 8, 5 mV sigma), which 30 samples catch with a probability of 25 %.
     - high
     - Held on SKY130. A comparator releases when vref lies about 51 mV above the tap of R2 at R3, that is when Q1 carries about 20 % of its operating current at ss and -40 C, against 0.04 % for Vos_max/((N-1) R2) at five sigma of offset with N = 24 (the sizing's ``release_share`` and ``unstable_share``). The startup bench prints the comparator's output 200 us after the ramp.
     - ``test_starts_with_five_sigma_of_offset`` in ``tests/test_bandgap.py`` (either sign, ss at -40 C and 3.0 V, and ss_hot), the startup_mismatch row and the project's startup_release row of ``signoff/bandgap_sky130.toml``.
   * - T4
     - Timing to the first pass's value alone misses the slow end of the step, because out settles 7, 10 and 14 mV above it at tt, ss_hot and ff_cold.
     - high
     - ``benches/detector/acquire.sp`` times until out stays within 20 mV of both the first pass's out and the settled value, which must lie within 20 mV of each other. With the hold capacitor halved, out settled 93 mV above the first pass's out at ff_cold (extracted, ``signoff sim`` on the benches and sizing of commit fcf8da6 before it was committed).
     - ``test_acquire_captured_inside_limit``, ``test_acquire_captured_past_limit_fails``, ``test_acquire_times_the_slow_end_below_the_settled_value`` and ``test_acquire_times_an_overshoot_above_the_captured_value`` in ``tests/test_benches.py``, and the fault ``tests/faults/half_hold_capacitor.patch`` of ``signoff/detector_sky130.toml``, which must fail spec:acquisition.
   * - T5
     - Without ``.option seed`` ngspice's ``reset`` draws a new mismatch sample, so a resistor of agauss(1, 0.05, 1) read 1.0319 V, then 0.9958 V.
     - medium
     - None needed, because the runner (``minhold/ngspice.py``) writes ``.option seed=N`` in every deck, with which ``reset`` redraws the same sample (0.9825 V both times with ``.option seed=5``).
     - ``tests/test_ngspice.py::test_runner_keeps_the_sample_across_reset``, and a SKY130 tt_mm transistor through the runner at seeds 7 and 8.

Findings D1 to D8
-----------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 34 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - Halving the hold capacitor failed no row, although out settled 35 mV above a capture at the slope (schematic, tt).
     - high
     - Fixed as in T4, with the sample kept across ``reset`` (T5).
     - The fault ``tests/faults/half_hold_capacitor.patch`` in ``signoff run signoff/detector_sky130.toml``, caught by spec:acquisition, and the acquire tests of T4.
   * - D2
     - The benches had never run at the crossings that the specification's ranges allow.
     - medium
     - ``make crossings`` runs them on the extracted layout outside CI, and no binding row fails (droop reaches 22.6 mV/ms at 125 C, where the row holds at 27 C). The datasheet names the subthreshold current of MP2 as what charges hold when hot. ``minhold:crossings`` on ``signoff/pending`` names only the blocks not built yet.
     - ``make crossings`` on commit d3144e8, gathered in ``doc/detector_sky130_crossings.csv``, and ``tests/test_datasheet.py``.
   * - D3
     - At -40 C with the input resting at 0.6 V, out sat as low as 0.66 V, under the 0.8 V half-height guard, which voided a steady creep figure.
     - medium
     - The guard now asks that hold rise by half the pulse, and the crossings run gave 0.0022 mV/ms at ss, -40 C, 3.0 V.
     - ``test_droop_hold_rise_edges``, ``test_droop_large_static_error_is_a_capture`` and ``test_droop_real_detector_far_below_the_peak`` in ``tests/test_benches.py``.
   * - D4
     - The sign-off extracts capacitance only.
     - medium
     - Kept at capacitance only. An rc sign-off passed within 0.04 mV on the held errors, but its yield row alone would take about 55 min on two cores against the 15 min of the plan.
     - ``signoff run`` with ``parasitics = "rc"`` on the benches and sizing of commit fcf8da6, against the clean-clone CI run of that commit.
   * - D5
     - ``signoff/pending`` called the SG13G2 detector signed off from its schematic, and S2 named a pending row that does not exist.
     - low
     - Both corrected. The SG13G2 detector is not built yet, and S2 stands under the bandgap rows.
     - ``signoff/pending``, printed by every CI run.
   * - D6
     - This table had no severity and no rows for T4 and T5.
     - low
     - Added.
     - This file.
   * - D7
     - Test inputs were written inline in the tests.
     - low
     - The project's stand-in circuits, decks and garbled or incomplete files are in ``tests/cases/``, and there is no ``tests/fixtures/``, because no test input comes from elsewhere.
     - ``make test``.
   * - D8
     - The ngspice run count could not be lowered, the README lacked results, run time, datasheet command and layout viewer, a missing sizing file had no remedy, and Magic printed "writing out-of-date timestamp for __SELECT__" 64 times.
     - low
     - Every ngspice command takes ``--jobs`` (``JOBS`` in the Makefile, passed to ``signoff run -j`` and ``signoff extract -j``), the runner counts only the cores allowed, the README gives the rest, ``--kit`` lists the kits and a missing sizing file names ``make size``. The generator saves each cell once, and the GDS is unchanged (KLayout XOR over all layers, 0 polygons).
     - ``tests/test_cli.py``, ``test_worker_count_follows_the_cores_allowed`` in ``tests/test_ngspice.py``, and a clean ``make layout``.

Findings C1 to C4
-----------------

C1 to C4 come from the review of the changed plan after the optimiser, which worked hand calculations and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 34 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - A tail current falling 0.5 %/K removes only 1.65 to 1.9 mV/K of the 3.9 mV/K, and the pull-up's current works against the tail's.
     - medium
     - Not built yet. The levers are measured one at a time, each alone on its own gate net, in the corner study that follows this repair, before the bias network is built from the bandgap.
     - The stretch row corner_error, printed unmet by every sign-off run.
   * - C2
     - A margin taken from each sample's signed worst reading scores a centred design at 6.3 sigma where its true margin is 11, because its worst readings fall into two groups near -10 mV and +8 mV.
     - medium
     - Fixed. Each sample keeps its highest and its lowest reading, and the study's margin is the lesser of the two one-sided margins. In the reference run of commit 2e85a76 the equations' point, whose worst readings split in this way (mean -6.6 mV, sigma 8.8 mV), scored 9.57 sigma.
     - ``test_margin_against_hand_calculation``, ``test_centred_design_scores_by_both_sides``, ``test_margin_takes_the_binding_side_in_either_order`` and ``test_margin_refuses_by_name`` in ``tests/test_montecarlo.py``, and ``doc/optimiser_sky130_reference.rst``.
   * - C3
     - Acceptance by margin alone lets the study's noise decide, and taking the front's point of least corner error accepted a design 2.7 sigma worse at 3.0 V for 30 mV of a stretch row still about 190 mV short.
     - medium
     - Fixed. Candidates are confirmed in three groups: the corner row met with 5 mV to spare, by margin; then a margin of at least 5 sigma, taken as equal, by corner error; then the rest, by margin. In the run of commit f207124 no trial came within 180 mV of the corner row and none of the two-objective study reached 5 sigma, so every candidate came from the third group.
     - ``test_groups_order_unequal_values_in_either_order``, ``test_enough_margin_from_5_sigma``, ``test_corner_met_with_5_mv_to_spare``, ``test_a_refused_trial_falls_back_to_the_next_group`` and ``test_accept_study_confirms_in_group_order`` in ``tests/test_optimise.py``.
   * - C4
     - ngspice drops the temperature coefficients of the xhigh poly body, so the resistor-biased detector's corner figures were about 79 mV and 39 mV off.
     - high
     - Fixed. The bias resistor is high poly, drawn and simulated as its segments in series, and fitted at each corner's own process, whose poly width moves it 3.4 % at ff_cold. A one-resistor test holds every resistor device of the kit to the coefficients of its own model card at each passive corner. The xhigh poly stays there as a listed miss, and so does ngspice's ignored tref of the metal, li and diffusion cards.
     - ``tests/test_resistors.py``, ``test_bias_resistor_fit_against_the_drawn_segments`` in ``tests/test_devices.py``, and ``signoff run signoff/detector_sky130.toml`` on the high poly (commit b4fe948: +257.8 mV at ss_hot and -152.6 mV at ff_cold).

Findings X1 to X5
-----------------

The first reference run on the high poly (commit 2e85a76) accepted trial 65, whose acquire bench at ff_cold read a gap of 9.1 mV between the captured and the settled out on the schematic but 30.8 mV on its extracted netlist, so the acquisition row gave no value in sign-off. Acceptance was changed to check each candidate on the netlist extracted from its own layout first. One fresh reviewer, given only the specification and the plan with that change, worked hand calculations, ran nothing, and gave X1 to X5.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 34 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - X1
     - A confirmation on the schematic can pass a candidate whose extracted readings at 3.0 V lie about 1 sigma lower, whose sign-off yield row then passes with a probability near 0.2.
     - high
     - Fixed. The 300-sample confirmation runs on the candidate's extracted netlist. The reference table still scores every method on the schematic, so that the four stay comparable.
     - ``test_accept_study_confirms_in_group_order``, and the run of commit f207124.
   * - X2
     - The short capture bench agrees with the full one within 2 mV only on the schematic, so a held error of +19 mV on it can be +21 mV in sign-off.
     - high
     - Fixed. The extracted check runs the full capture bench at tt, ss_hot and ff_cold.
     - ``test_extracted_rows_read_the_full_capture_bench`` and ``test_extracted_rows_at_the_specification_limits``.
   * - X3
     - The motivating candidate gives no value for acquisition, and a check that stops on every missing figure never reaches the next candidate, while one that refuses on every error hides a crash.
     - medium
     - Fixed. A measure without a value refuses the candidate and names the row, as sign-off fails that row. An ngspice error, a non-zero exit, a time-out, or a failure of Magic or of the extraction stops the acceptance.
     - ``test_extracted_check_refuses_a_measure_without_a_value``, ``test_extracted_check_stops_on_a_broken_run`` and ``test_extracted_check_stops_when_the_layout_fails``.
   * - X4
     - Group 1 is chosen on the schematic's corner error, so a candidate with 5 mV to spare there can miss the corner row after extraction and still be taken before a better-yielding one.
     - medium
     - Not fixed. No trial of the SKY130 studies came within 180 mV of the corner row, so group 1 is empty. The corner study, which targets that row, is where the extracted corner error must decide the group.
     - None yet.
   * - X5
     - Where every candidate is refused, acceptance must say so, and a long study could extract most of its trials.
     - low
     - Fixed. ``minhold optimise`` prints every refusal and exits 1, and ``minhold reference`` stops with all of them in its message. Acceptance takes at most 20 candidates. Each refusal is stored in the study under its trial's number, so a resumed acceptance takes it from there and does not extract the candidate again.
     - ``test_acceptance_takes_at_most_its_count_of_candidates``, ``test_a_resumed_acceptance_skips_a_stored_refusal`` and ``test_a_garbled_stored_refusal_fails``.

Findings L1 to L7
-----------------

The corner study split the topology into a core with three gate nets and the resistor bias, moved the detector's search space and constraints into a module of its own, and mapped the bias currents that meet the corner row (the *Corner study* document). One fresh reviewer, given only the specification, the plan and a description of that change with the study's first results, worked hand calculations, ran one ngspice probe of NMOS diodes at three corners, and gave L1 to L7. The study was changed for L1 to L6 before its recorded run (commit eb254fe), and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 34 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The map left out the 3.0 V yield row and the bias currents' mismatch. The op-amp's offset moves every PTAT part together, and at the first VGS/R point it gave about 41 mV of error per sigma and a yield near 80 %.
     - medium
     - Fixed in part. The map carries the 3.0 V margin, with the offset moving every PTAT part together and each copy alone, as a row of the search, and each point gives the offset's sigma that leaves 1.28 and 3 sigma. The best point reads 1.76 sigma with the plan's 5 mV and needs 2.7 mV for 3 sigma. The lever bench does not run a Monte Carlo of the bias, so the margin is not checked by simulation.
     - ``test_margin_counts_the_offset_together_and_each_copy_alone_by_hand``, ``test_offset_budget_by_hand`` and ``test_each_other_row_just_inside_and_outside``.
   * - L2
     - The VGS/R family took VGS at tt only. An NMOS diode reads +31 mV at ss and 125 C and -30 mV at ff and -40 C, which moves such a tail against the corner row at both corners.
     - medium
     - Fixed. PTAT/R, VGS/R and VEB/R are simulated at every place's process, temperature and passives, and the checks set each current at each place. The best VGS/R sum reads -58.9 mV at ff_cold in the map, against -50.8 mV for the VEB/R sum, which is the best point.
     - ``test_basis_currents_against_the_resistor_fits`` and ``test_shares_of_a_basis_by_hand``.
   * - L3
     - The drop-only result needed a negative drop below -7.5 C, which a resistor carrying a current cannot give. Clamped at zero it misses ff_cold by about 36 mV.
     - medium
     - Fixed. A drop below zero at -40 C is refused. The drop alone then misses the row (+91.8 mV at ss_hot in the map), and MP2 keeps only 0.107 V there. MN3's and MN6's headroom with a drop is not reported, because no drop is part of the best point.
     - ``test_drop_below_zero_when_cold_is_refused``.
   * - L4
     - The supply current was mapped at ff_cold only, though the row holds at 3.6 V at all three corners, and the bias network's own branches were not counted.
     - medium
     - Fixed in part. The supply current at 3.6 V is mapped and checked at tt, ss_hot and ff_cold. The bias network is not built, so its branches are not counted. The best point leaves 5.8 uA of the row for them at ff_cold. The bandgap itself has its own supply row.
     - ``test_supply_is_the_greatest_of_the_corners_either_way``.
   * - L5
     - The first best points used rising currents that no sum or difference of the plan's PTAT and CTAT parts gives (0.658 and 1.5, and a current that peaks and falls).
     - medium
     - Fixed. The best point is the best sum of PTAT/R and VEB/R. The quadratic and linear points stay as the unconstrained map, each with its distance from the nearest such sum (0.094 for the best quadratic point).
     - ``test_shares_of_a_quadratic_current_by_hand``.
   * - L6
     - Acquisition was mapped at ss_hot only, droop and creep were not run, the gap depends on the gate nets' impedance, and a check outside its own tolerance was not called a failure.
     - medium
     - Fixed. Acquisition and the gap are mapped and checked at all three corners. Droop and creep ran on the bench for every checked point (at most 0.036 mV/ms). Each lever keeps a diode of MN5's size, because a smaller one widened the gap to 30.6 mV. The checks table marks each figure within or outside its tolerance, and the tests list the four outside as misses.
     - ``test_committed_check_within_tolerance_of_the_map`` and ``test_committed_check_meets_its_row``.
   * - L7
     - The plan's kit table and area budget still name the xhigh poly, and the corner row holds only at its two corners while the crossings stay far out.
     - low
     - Not fixed here. The plan is not the project's to edit. The *Corner study* document gives the crossings of the best point beside the corner row, and the datasheet prints the crossings of the signed-off design.
     - None.


Findings K1 to K8
-----------------

Before the bandgap was sized, one fresh reviewer was given only the specification and the block's plan (the *Bandgap reference* document, the topology and its first hand sizes), ran ngspice decks on the rendered SKY130 netlist and gave K1 to K8. Figures are for those hand sizes unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 34 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - K1
     - The start-up and the loop fell into a relaxation oscillation at tt, ss at -40 C and 3.0 V, and ff_cold (vref swinging 0.3 V to 3.0 V, 76 to 111 firings in 210 us), because the start-up pushed 11 to 23 uA into v, about a hundred times the op-amp's tail. The first probe's 0.1 us time step had hidden it.
     - high
     - MN6 is now 0.42 um by 8 um, so that the start-up's current stays near the op-amp's. The equations' sizing settled at tt, both ss temperatures and ff at both temperatures with steps of 50 ns (within 1 % by 19 us to 37 us), where MN6 at 0.42 um by 4 um still oscillated at ff, -40 C.
     - The startup bench, which fails when vref still moves by 0.5 mV over its last 20 us, and the startup, startup_vref and startup_mismatch rows.
   * - K2
     - The phase margin was 37.6 degrees at ff, 3.6 V, -40 C and 42.3 degrees at ss, 3.0 V, -40 C, because above the zero RC rather than C sets the gain.
     - medium
     - RC halved to 150 um of high poly. The loop broken at MN3's gate gave 49 to 68 degrees at tt, ss and ff at both temperatures (schematic, commit bc145ac's sizing).
     - The startup bench at every corner. No bench measures the phase margin.
   * - K3
     - A single sample of vref and of the comparator's output 200 us after the ramp cannot see an oscillation: of 30 oscillating samples, 6 read vref inside its bounds and 29 read the output under 80 mV.
     - high
     - The dc, startup and supply benches fail their measures when vref moves by more than 0.5 mV over their last 20 us.
     - ``tests/test_bandgap_benches.py``.
   * - K4
     - Only dc.vref_v and startup.vref_v are bounded, so the supply row alone passes a reference stuck at zero (0.27 to 0.61 uA in the chain).
     - medium
     - Not changed. With the start-up in place the zero-current state is no DC solution, and a broken start-up fails the startup_vref row and the dc row, whose benches start from a ramp.
     - The fault ``tests/faults/bandgap_no_startup.patch``.
   * - K5
     - The op-amp's offset sigma was 1.14 mV against the plan's 0.8 mV, set by the NMOS load at 4 um by 20 um.
     - medium
     - Each load device is now two 4 um by 20 um devices in series, and MN3 follows at its density. The equations give 0.72 mV (pair 0.49 mV, load 0.53 mV), and 80 samples of the probe read 0.71 mV between a and b.
     - The vref_spread row, and the spread terms of the sizing's point.
   * - K6
     - The vref_spread row passed by a thin margin, 0.90 % against 1 %.
     - medium
     - With K5 the probe read 0.76 % over 72 samples and the sign-off 0.78 % over 100. The equations give 0.69 % (offset 0.50 %, mirror 0.41 %, resistors 0.25 %). MP2 weighs most in the mirror's term: 1 % more current in it moved vref by -1.34 %, in MP3 by +0.99 % and in MP1 by +0.37 % (operating points of the netlist at tt and 3.0 V), because the loop holds MP2's current.
     - The vref_spread row, and the 40-sample run of the *Bandgap reference on sky130* datasheet.
   * - K7
     - R2 was not centred: 31.7 ppm/C with vref 2.5 mV higher at 125 C than at -40 C, and about 10 ppm/C for each 1 % of R2/R1.
     - medium
     - ``minhold size bandgap`` chooses R2 so that vref is equal at -40 C and 125 C with the fitted PNP. It predicts 23.4 ppm/C, and the netlist read 23.2 to 23.4 ppm/C at tt, ss_hot and ff_cold.
     - ``test_vref_is_equal_at_both_ends_of_the_box``, and the tempco row.
   * - K8
     - MP5 keeps 0.37 V at ss, -40 C, 3.0 V, not more than 0.4 V, and the 3 % PTAT budget is 1.9 mV at -40 C, not 2.5 mV.
     - low
     - The *Bandgap reference* document is corrected.
     - This file.

Findings Z1 to Z8
-----------------

A 1 ns step or 1 us edges to 1.0 V left the SKY130 hold 42 to 47 mV above a slow capture, as node a recovers slowly; RZ, MP2 at eight fingers and fast-edge benches repaired it.

One fresh reviewer was given only the specification, the plan and a description of that change (the damping equation, its constants, the benches' new cases and the figures of the changed layout), worked hand calculations, ran small ngspice decks of the kit's resistor and a reduced detector of its own, and gave Z1 to Z8. Figures are for the netlist extracted from the changed SKY130 layout at 3.3 V unless a row says otherwise; the edge sweep ran the project's runner with 5 ns steps, rises equal to falls and a 10 us top.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 34 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Z1
     - The capture bench gave fast edges to a 1.0 V peak only, while a 1 ns step to 1.3 V read 17.1 mV at tt, 2.9 mV inside the row, and edges of 30 ns to 3 us were never run.
     - high
     - x2 of the capture bench steps to 1.0, 1.3 and 1.6 V in turn. An edge sweep (1 ns, 30 ns, 100 ns, 300 ns, 1 us, 3 us and 20 us at each level and corner) read at most 2.8 mV above the 20 us edges, at 1.0 V and tt with 1 us edges (15.7 against 12.9 mV); at 1.3 V and 1.6 V every edge read within 0.4 mV of the 20 us one, and the highest reading at tt was 17.1 mV at 1.3 V for every edge of 1 us or faster.
     - The held_error and yield_3v0 rows, and ``test_capture_fast_edges_drive_their_own_detectors``.
   * - Z2
     - A 1 ns fall from 1.6 V pulls node a down through MN1's gate-drain capacitance, and read +6.5 mV above a slow fall on the schematic at tt.
     - high
     - x2's 1.6 V step falls in 1 ns. On the extracted netlist the 1 ns fall added 0.1 to 0.2 mV at every corner (the sweep above), because the layout's node a is twice the schematic's capacitance. The SG13G2 schematic reads its fast falls in its own sign-off.
     - The held_error row on both kits.
   * - Z3
     - Each of the capture bench's three detectors draws its own mismatch, so within_60mv counts three detectors a sample and the highest and lowest readings of a sample mix them.
     - medium
     - Kept: a sample passes only when all three do, which can only lower the count. Passes of one instance with alterparam and reset would keep the sample in sign-off but not in the project's runner, which draws anew on reset (T5). The study's short bench holds the same fast edges, so its margin mixes the three detectors as the sign-off's count does.
     - The yield_3v0 row, and ``test_short_form_reads_the_full_bench_error``.
   * - Z4
     - MP2 and RZ were set after the study, so the study's margin and the 300-sample confirmation describe the trial without them, and eight fingers is the top of the study's range.
     - medium
     - The sizing file records the change in its repair table and the datasheet says that the confirmation ran before it. 300 fresh samples on the changed extracted netlist were run with ``minhold sim`` (see the datasheet's notes). The study's range of MP2 is left at two to eight fingers.
     - ``test_refresh_draws_fingers_and_records_the_trial`` and ``test_origin_names_a_repair_after_the_study``.
   * - Z5
     - DAMPING and the 24 fF of node a's drains and wiring are constants that the study cannot trade.
     - medium
     - Kept: DAMPING 1.5 left 2.5 mV above the slow capture at tt and 0.79 us at ss_hot where 2.0 left 0.2 mV and 0.93 us, and every candidate's acquisition and fast edges are simulated by the study and the sign-off. The 24 fF is taken on the five-finger layout; the eight-finger layout extracts 13.3 fF of wiring on node a against 11.4 fF.
     - ``test_recovery_against_op`` and ``test_damping_resistor_by_hand``.
   * - Z6
     - SG13G2 takes the 24 fF of the SKY130 layout, which its schematic does not have.
     - medium
     - Kept until its layout: the allowance makes its RZ larger than its schematic needs, which costs acquisition rather than overshoot. Its schematic acquires in 0.972 us at ss_hot with RZ against 0.792 us without, and its fast edges read within 0.1 mV of each other at 1.0 V (-8.8 and -8.9 mV at tt) with or without RZ, in its sign-off runs of the two sizings with the new benches.
     - The SG13G2 rows on ``signoff/pending``.
   * - Z7
     - The acquire bench's 1 V check, read on the hold capacitor, compares the hold with the start that the bench itself sets.
     - low
     - The check reads the hold 20 us after the step against 0.1 us before it, so a hold that does not end 1 V above its start fails; out's own approach is what time_us times. No current flows in RZ before the step, so charge starts at the hold's value. Each level's overshoot is printed by its tenths of a volt.
     - ``test_acquire_hold_that_never_steps_fails`` and ``test_acquire_step_past_limit_fails``.
   * - Z8
     - The plan's device table and its rule that every bench pulse rises at 50 mV/us no longer describe the detector.
     - low
     - The project's records say what is built: the topology, the *SKY130 layout* document, the datasheets' list of each row's inputs and this file. The CI time was measured again with the new benches.
     - ``doc/ci_time.rst``.

Isolated p-well on SG13G2
-------------------------

The SG13G2 layout release needs MN3 in an isolated p-well, with its body on its own source (net out). A probe drew an sg13_hv_nmos (1 um by 1 um, ThickGateOx) in KLayout Python without the kit's PCells, with a p+ body tap strapped to the source, an n-well ring 1.2 um wide around a 7 um by 5 um hole, nBuLay over the hole grown by 0.65 um as in the kit's isolbox cell, and a p+ substrate tap outside. It then ran the kit's KLayout LVS (``libs.tech/klayout/tech/lvs/run_lvs.py``, flat, default options) against SPICE netlists of M lines. The probe's drawing script and netlists are not part of the project.

.. list-table::
   :header-rows: 1
   :widths: 30 20 14 36

   * - Layout
     - Schematic body
     - Result
     - Extracted transistor
   * - isolated p-well
     - out
     - match
     - ``M$1 out g d out sg13_hv_nmos L=1u W=1u``
   * - plain substrate, body tap on vss
     - vss
     - match
     - ``M$1 out g d vss sg13_hv_nmos L=1u W=1u``
   * - isolated p-well
     - vss
     - mismatch
     - ``M$1 out g d out sg13_hv_nmos L=1u W=1u``
   * - the same ring without nBuLay
     - out
     - mismatch, body and substrate shorted
     - ``M$1 out|vss g d out|vss sg13_hv_nmos L=1u W=1u``

The kit's LVS therefore extracts the follower with a body of its own, and needs no marker layer for it. The deck cuts the substrate net out where nBuLay overlaps a hole of the n-well (``general_derivations.lvs``), so by the deck's expressions the ring must be closed and nBuLay must cover the whole hole. A broken ring or a short nBuLay was not drawn. The ring's tie to vdd and the substrate's tie to vss carry no device, so this LVS does not check them. The kit's isolbox device did not bring them into the comparison, because the deck connects nBuLay to no other layer. The layout release needs its own check of both ties. The kit's DRC (``run_drc.py``, density left out) found no isolation rule hit on the isolated cell (NBL.a to NBL.f, NW.b, NW.b1, NW.f1, PWB.e and PWB.e1), and one LU.d hit, because the probe's n+ tie ring had contacts on one side only. The real MN3 size, hierarchical LVS and X lines in the schematic were not tried.
