Optimiser
=========

The optimiser refines the detector's sizing for two figures at once: the margin of the yield row at the lowest supply, and the error at the extreme corners. It starts from the point that equations (1) to (17) give, which already meets the 3.0 V yield row, and searches the free sizes around it with an Optuna study. The command is ``minhold optimise detector --kit sky130 --trials N --samples N --seed N``, with ``--kit ihp-sg13g2`` for SG13G2, and ``make optimise`` runs it with the counts of the reference run below.

Study
-----

Every trial draws a point of the search space, turns it into a sizing, renders the schematic netlist and runs the benches on it. The sampler is Optuna's multivariate TPE, whose random state is set from the study's seed and the trial's number before each trial, so an unbroken study repeats itself and two processes on one storage draw different points. The first trial of a fresh study is the equations' point. The first 12 trials are drawn at random.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Device
     - Range
     - Drawn as
   * - hold capacitor
     - C
     - 0.5 to 2 times the area
     - ratio; units of up to 30 um by 30 um are added as the area grows
   * - mirror ratio k
     - MP2
     - 2 to 8 fingers of MP1's 1 um
     - whole fingers
   * - pull-up ratio
     - MP4
     - 2 to 8 fingers of 4 um, against MP3's 5
     - whole fingers
   * - pair
     - MN1
     - 2 to 6 fingers of 6.67 um
     - whole fingers
   * - MN2's length
     - MN2
     - 8 um or 20 um
     - choice
   * - MN2's width
     - MN2
     - 0.95 to 1.05 times the width that the equations solve for the trial's other sizes
     - ratio
   * - follower
     - MN3
     - 1 to 6 fingers of 6.28 um
     - whole fingers
   * - tail mirror
     - MN4
     - 5 to 20 fingers of 7.48 um, against MN5's 10
     - whole fingers
   * - follower mirror
     - MN6
     - 5 to 20 fingers of 7.48 um, against MN5's 10
     - whole fingers
   * - bias resistor
     - R
     - 0.6 to 1.6 times the length
     - ratio

The transistors change by whole fingers of their own width, so that every one keeps a finger width that the device fits hold and the NMOS mirror keeps unit devices. MN2's width is solved by the equations for each trial, aimed at the same centre as the equations' point, and then trimmed, and RZ, the damping resistor in series with the hold capacitor, is set by its own equation from the trial's other sizes. The reference runs below searched the detector before RZ was drawn. The trim moves the 3.3 V error by about 20 mV at either end, the width of the held-error row. A point for which the equations find no operating point is infeasible without a simulation.

The two objectives are the margin of the 3.0 V readings to the 60 mV limit of the yield row, in sigmas, and the larger |error| of ss_hot and ff_cold. Each Monte Carlo sample at tt and 3.0 V records its highest and its lowest reading over the peaks, and the margin is

    z = min((60 mV - mean of highest) / sigma of highest, (mean of lowest + 60 mV) / sigma of lowest)

A sample's signed worst reading would split a centred design into two groups, because its worst reading changes sign from sample to sample, and score it below its true margin. A normal-fit yield rounds to 1 in double precision beyond about 8.3 sigma and is flat long before that, while z keeps ranking designs at any margin. A sigma of zero or a sample without a reading gives no margin, and the trial then scores -1000. The normal-fit yield of each sample's worst reading, the count of passes and its Wilson interval (from SciPy) are kept with every trial.

The other binding rows are constraints, each judged from the same benches that sign-off uses, at tt and at both extreme corners. The study runs on the schematic, and the extracted layout of the landed design read beyond it in three places: its lowest 3.3 V reading 2.0 mV lower, its acquisition at ss_hot 9 % slower, and the acquire bench's gap between its two passes 7.9 mV wider at ff_cold. The study therefore holds those rows tighter than the specification does.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Corners
     - Held by the study to
   * - held error
     - short capture, 3.3 V
     - tt
     - -15 mV to 15 mV
   * - acquisition
     - acquire
     - tt, ss_hot, ff_cold
     - at most 0.85 us, with the gap between the captured and the settled out at most 12 mV
   * - droop
     - droop, 27 C, 1.0 V and 1.6 V peaks
     - tt, ss_hot, ff_cold
     - -1 to 1 mV/ms
   * - supply current
     - supply, 3.6 V
     - tt, ss_hot, ff_cold
     - at most 40 uA
   * - area
     - estimate from the sizing
     -
     - at most 20000 um2

A trial runs the corner benches first, 15 runs, and the Monte Carlo batch only where every constraint holds. A figure that a bench does not print counts as 1000 past its row. The Monte Carlo samples of the study use seeds 1 to N, and every confirmation uses seeds from 1000001 on, so that a confirmation never repeats a sample that a study saw.

Short capture bench
-------------------

The full capture bench runs 5.4 ms of input. The short form, benches/detector/capture_short.sp, keeps the readings that set error_mv on the landed design at tt, 3.0 V, ss_hot and ff_cold: the first and the tenth capture of a 1.0 V peak, the steps 10 mV above a held 1.0 V, 1.3 V and 1.555 V peak, and the first capture of 1.3 V and 1.6 V, and it holds the full bench's two detectors of fast edges. It runs 1.77 ms, and before the fast edges were added to both benches one sample took 1.4 s on one core against 3.8 s for the full bench, on the schematic of the equations' sizing. On the landed design its error_mv equals the full bench's to 0.01 mV at tt, tt at 3.0 V, ss_hot and ff_cold, on both the schematic and the extracted netlist, and a test compares the two at tt, ss_hot and ff_cold within 2 mV. The full bench decides the confirmation and the sign-off.

Storage and acceptance
----------------------

The study is kept in build/optimise/detector_sky130.db, or detector_sg13g2.db on SG13G2, unless ``--storage`` names another Optuna storage URL. A stopped study goes on where it stopped and keeps its finished trials. Several processes, on one machine or several, can share one study; each stops once the study holds the trial count in finished and running trials, so each process beyond the first can pass the count by one trial. A resumed or shared study does not repeat the sampler's sequence of an unbroken one, and the sizing file says which it was. Processes that start on a new SQLite file at the same moment take turns, through a lock on a file beside it, to create its tables and the study's first trial, and each run keeps its decks in a folder of its own under build/runs/optimise. The lock serves processes on one machine, and other storages have none, so on a storage that several machines share, one process must create the study before the others start.

Every feasible trial of the two-objective study is a candidate, and the candidates are confirmed in three groups, in this order:

1. the trials that meet the stretch corner row with 5 mV to spare (a corner error of at most 55 mV), by margin, largest first;
2. the trials with a margin of at least 5 sigma, taken as equal, by corner error, least first;
3. the rest, by margin, largest first.

Ties go to the lower trial number. The study's margin from 32 samples has a standard error of about 0.5, so margins above 5 sigma are not told apart, and a trial that meets the corner row is tried first without blocking a better-yielding fallback.

Each candidate is then checked on the netlist extracted from its own layout, as sign-off judges it. Magic draws the candidate's layout into a folder of its own under build/runs/confirm, ``signoff extract`` extracts it there (the configuration names its views through the [vars] entry ``views``), and the full capture bench at 3.3 V, the acquire, droop and supply benches run at tt, ss_hot and ff_cold on the extracted netlist. They are judged at the specification's own limits and the acquire bench's own 20 mV band, without the study's margins, and the area row on the drawn box. A candidate past a row, or whose bench finds no value for it, is refused with the rows that it missed. The refusal is stored in the study, so an acceptance that is run again on the same storage takes it from there and does not extract the candidate again. A stored refusal stands even where the layout, the extraction or the specification has changed since. A run that breaks, or a failure of Magic or of the extraction, stops the acceptance with an error. A candidate that passes is confirmed by 300 samples of the full capture bench on its extracted netlist at tt and 3.0 V, on seeds that no study uses. The first to give at least 293 passes replaces the sizing file, whose header and optimiser table name the study, its seed, the Optuna version, the trial chosen, its group and margin, and the confirmation. A confirmation stops as soon as 8 samples have failed, because it can no longer pass. Acceptance takes at most 20 candidates, and where none passes the sizing file is left as it was.

The extracted check came after the first run on the high poly (commit 2e85a76). Its accepted trial 65 read a gap of 9.1 mV between the captured and the settled out of the acquire bench at ff_cold on the schematic, inside the study's 12 mV, but 30.8 mV on its extracted netlist, so the acquisition row gave no value in sign-off. In acquire runs at ff_cold on that extracted netlist (sign-off run of commit 0de9b2e), removing all its wiring capacitance gave 13.4 mV, removing only that of node a, of tail or of out gave 19.7, 19.0 and 17.6 mV, and removing the junction areas of its transistors gave 19.6 mV, so no one parasitic explains it and no fixed margin on the schematic covers it.

Reference run
-------------

The reference run compares the study with the methods that it replaces: equation (17) as printed (error = 0 at 3.3 V, with every other size of the equations' point), a study that minimises |error| at tt and 3.3 V alone, a study of the margin alone, and the two-objective study. The three studies share the trial count, the sample count, the seed and the constraints, so that every method's point meets the same rows. Each point is scored by the full capture bench at tt and 3.0 V on the same 300 confirmation seeds, and once at tt and 3.3 V, at ss_hot and ff_cold, at the six crossings of the specification's ranges, for acquisition at ss_hot and for the supply current at ff_cold, all on the schematic. The typical-only and the yield-only points are their studies' best feasible trials, and the two-objective point is the one that acceptance chose.

The three studies ran unbroken in one run of ``minhold reference detector --kit sky130 --trials 100 --samples 32 --seed 1`` on commit 2e85a76, with the bias resistor on high poly, on six cores, which took 42 min. Acceptance and the scores below were run again by the same command on commit f207124, on eight cores in 20 min, after the extracted check was added, and the studies' trials were taken from storage unchanged. ``doc/optimiser_sky130_trials.csv`` holds every trial of the three studies: its parameters, objectives, constraints, Monte Carlo record, corner readings and sizes.

.. include:: optimiser_sky130_reference.rst

Every method meets the yield row with all 300 samples, so the count does not separate them, while the margin does. Equation (17) as printed takes VGS3 by the square law and lets charging stop where MN1 is cut off rather than where it carries the pull-up current, and its point reads +37.2 mV at 3.3 V, past the held-error row. Its 3.0 V readings are the best centred (a worst reading of mean -6.6 mV and sigma 8.8 mV, falling into two groups as the worst reading changes sign), so it scores 9.57 sigma. The typical-only study's best point, trial 68, reads +5.6 mV at 3.3 V and 3.80 sigma at 3.0 V. The yield-only study reached 6.67 sigma (trial 88, 18 of its 40 feasible trials at 5 sigma or more) and, with its 3.0 V readings centred, 276.6 mV at ss_hot.

The two-objective study found no trial at 5 sigma. Its best margin was 4.92 sigma (trial 65), and its 41 feasible trials read 239.4 mV to 276.2 mV of corner error, so groups 1 and 2 of the acceptance were empty and the candidates were taken in order of margin. The two objectives pull the 3.3 V error in opposite ways: the margin grows as the 3.0 V readings rise toward the middle of the yield row, which raises the 3.3 V error toward the held-error row, while the error at ss_hot is the 3.3 V error plus 242 mV to 276 mV in every feasible trial. The study spent its trials along that front rather than at its high-margin end. Trial 65 was refused on its extracted layout (see Storage and acceptance), and trial 81, the next by margin, passed the extracted check and gave 300 of 300 on its extracted netlist. Acceptance therefore raised the margin of the committed design to 4.86 sigma on its extracted netlist, where the earlier study's trial 83 (xhigh poly) read a mean worst reading of -43.5 mV with a sigma of 5.86 mV there (commit 173a45a), but not to 5 sigma. The yield-only study's trial 88, put through the same extracted check and a 300-sample confirmation on its extracted netlist with ``minhold.optimise.extracted`` and ``confirm`` (a probe on commit b4fe948, outside the reference command), met every binding row there and gave 300 of 300 with a margin of 6.26 sigma (highest readings at -14.8 mV and 5.28 mV, lowest at -28.6 mV and 5.00 mV). Acceptance does not take it, because its candidates are the two-objective study's trials.

Sizing alone moved the corner error little. The equations' point, trial 0 of each study, read 254.6 mV in the study, the accepted point 260.8 mV, and the least of any feasible trial of the two-objective study 239.4 mV, against the row's 60 mV. To first order the coefficient does not move with the sizes. At the balance MN2's overdrive equals MN3's VGS, so the two overdrives differ by VTN3 at any size, and the error rises with falling mobility in proportion to VTN3 and with VTN3's own fall. The levers of the Temperature section of the plan, bias currents of chosen temperature coefficient and a drop in series with the follower, remain, and the *Corner study* document measures and maps them.

The accepted sizing is trial 81. Against the equations' point it has a 26 % shorter bias resistor (431.9 um), MN4 with 8 fingers and MN6 with 18 against MN5's 10, MN3 with 6 fingers against 3, MP2 with 5 fingers (k = 5), a 17 % larger hold capacitor and MN2 at 2.70 um. Its layout is 9494 um2, against 8388 um2 for the equations' point. After acceptance, ``minhold characterise`` fitted the new transistor widths and ``minhold size detector --kit sky130 --refresh`` wrote the sizing's point again from those fits, as ``make reference`` does. ``minhold sim detector capture --kit sky130 --samples 300 --vdd 3.0 --netlist build/extracted/detector.spice`` on commit b4fe948 gave 300 passes on the extracted netlist, the highest readings at a mean of -22.4 mV and a sigma of 5.46 mV and the lowest at -34.4 mV and 5.27 mV, so a margin of 4.86 sigma, against 4.77 sigma on the schematic. The same command on the extracted netlist of trial 65 (commit 0de9b2e) gave 5.16 sigma, but that design gives no acquisition value at ff_cold. signoff run passed on commit b4fe948 with a held error of +13.4 mV, a 3.0 V yield of 100 of 100, acquisition of up to 0.621 us (ss_hot), droop of up to 0.037 mV/ms and a supply current of up to 25.2 uA (ff_cold, 3.6 V). The stretch corner row reads +257.8 mV at ss_hot and -152.6 mV at ff_cold there, with the high poly's temperature coefficient applied. The committed sizing has since drawn MP2 with 8 fingers and added RZ, and the *Detector on sky130* datasheet gives its figures.

SG13G2
------

The same three studies, acceptance and scores ran on SG13G2 in one run of ``minhold reference detector --kit ihp-sg13g2 --trials 100 --samples 32 --seed 1`` on commit b389507, unbroken, on seven cores, which took 99 min, the test suite sharing the cores for its first part. Acceptance and the scores were run again by the same command on commit 5809672, in 33 min on seven cores, after the sizing file's record was made to name the SG13G2 study file, and the studies' trials were taken from storage unchanged. ``doc/optimiser_sg13g2_trials.csv`` holds every trial. The SG13G2 layout is a later release, so acceptance confirms each candidate on its schematic, and the study keeps the margins that the SKY130 extraction set (see Study). The SG13G2 specification has no area row, so the area estimate constrains nothing there. MN2 is drawn at 8 um or 10 um, because the kit's device generators stop at 10 um, and the equations' point draws it at 10 um.

.. include:: optimiser_sg13g2_reference.rst

Every feasible trial of the yield-only and the two-objective studies lies above 5 sigma, 6.95 to 14.6 sigma and 6.55 to 12.0 sigma, because the 3.0 V readings of the SG13G2 design spread by about 3 mV a sample against about 5 mV on SKY130. Group 2 of the acceptance therefore holds all 64 feasible trials of the two-objective study, in order of corner error. Trial 73, the least at 163.9 mV in the study (183.6 mV for the equations' point, trial 0), gave 300 of 300 on its schematic with a margin of 7.19 sigma, its lowest readings at a mean of -40.3 mV. Against the equations' point it has MN4 with 18 fingers against MN5's 9, so twice the tail current, MN6 with 7, MN1 with 5 fingers against 3, MP2 with 2 fingers (k = 2) against 4, MP4 with 8 against 4, three hold-capacitor units of 27.08 um (3.3 pF) against two of 25.8 um, and MN2 at 4.47 um. Equation (17) as printed, for the reasons given above for SKY130, puts MN2 at 1.66 um, reads +92.0 mV at 3.3 V, past the held-error row, and passes 123 of 300 samples at 3.0 V.

The short capture bench reads trial 73's error at ss_hot as 163.9 mV, where the full bench reads 174.7 mV, while the two agree within 0.1 mV at tt and ff_cold. On SG13G2 the short form thus leaves out the reading that sets the error at ss_hot, and the corner objective of the study reads about 11 mV low there. ``test_short_form_reads_the_full_bench_error`` lists it as a miss. The acceptance and the sign-off read the full bench.

Cost of a sample
----------------

Both figures are whole-process wall times of commands run in turn, A then B, on commit c7e795d with nothing else running, and each ratio is the median of the ratios of the pairs. They can be repeated with ``/usr/bin/time -v`` on the same commands.

.. list-table::
   :header-rows: 1

   * - Comparison
     - A
     - B
     - A over B
   * - The tool against bare ngspice, 8 samples of the short capture bench at tt and 3.0 V on one core, 5 pairs
     - ``minhold sim detector capture_short --kit sky130 --samples 8 --vdd 3.0 --jobs 1``, 12.23 s
     - ``ngspice -b`` of the same 8 decks, each in its folder with its .spiceinit, 11.21 s
     - 1.09
   * - One core against all eight, 100 samples of the same bench, 3 pairs
     - ``--jobs 1``, 150.7 s
     - ``--jobs 8``, 21.9 s
     - 7.10

The tool's own cost, its start-up, the writing of each deck and the reading of its log, is about 9 % of a sample of the short bench, whose run is 1.4 s on one core. The batch of 100 samples runs 7.1 times faster on eight cores than on one. The batches of 32 samples leave cores idle at their ends, and the last holds only 4 samples, which accounts for part of the shortfall from 8. The parts were not measured apart.
