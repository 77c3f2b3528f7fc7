CI time
=======

The whole of ``.ci/run`` is timed on two cores, because the 2-core budget of the plan binds.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Budget
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of commit 1863e14, with RZ, the capture bench's two detectors of fast edges and the acquire bench at three levels, while a 300-sample run had just ended and, from its 56th minute, the SG13G2 and bandgap sign-offs of the same commit ran on six other cores
     - not finished when this row was written: pytest 1596 s, then the spec check of detector_sky130 had run 43 min and 72 of its 103 capture runs
     - 55 min in all, 15 min for detector_sky130 and 8 min each for detector_sg13g2 and bandgap_sky130
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of commit 2809f27, with the SKY130 bandgap signed off from its schematic with its two faults, and the other cores nearly idle
     - 30 min 21 s (pytest 486 s; the spec check of detector_sky130 800 s and its faults 23 s; that of detector_sg13g2 426 s and its fault 11 s; that of bandgap_sky130 58 s and its faults 5 s)
     -
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of commit 3dd2479, with the detector's modules in their block package, the storage test of four processes and the eight tests of planted figure changes, while the storage test ran ten times beside four busy processes on four other cores for the first 5 min
     - 30 min 33 s (pytest 509 s; detector_sky130 about 14.5 min, its spec check 841 s and its faults 22 s; detector_sg13g2 about 7.5 min, its spec check 439 s and its fault 10 s)
     -
   * - The same on a clean clone of commit 306964a, with the SG13G2 detector signed off from its schematic and its fault, and another clean-clone CI run on six other cores for its first 15 min
     - 28 min 12 s (pytest 423 s; detector_sky130 about 14 min, its spec check 818 s and its faults 20 s; detector_sg13g2 7 min 1 s, its spec check 410 s and its fault 10 s)
     -
   * - The same on a clean clone of commit 173a45a, the optimiser's sizing, with a 300-sample run on the extracted netlist on six other cores for its first 25 min
     - 27 min 23 s (pytest 427 s, the spec check of the sign-off 1180 s, its faults 27 s)
     -
   * - The same on a clean clone of commit 2050116, SKY130 detector with its two planted faults
     - 21 min 41 s (pytest 243 s, the spec check of the sign-off 1026 s, its faults 24 s)
     -
   * - The same on a clean clone of commit fcf8da6, with a sign-off in rc and the crossings running on four other cores
     - 26 min 4 s (pytest 273 s, the spec check 1250 s, the faults 31 s)
     -
   * - The same on a clean clone of commit 1c308b9, with one planted fault
     - 20 min 33 s (pytest 212 s, the spec check of the sign-off 990 s, its fault 23 s)
     -
   * - The same on a clean clone of commit 8d95b59
     - 13 min 27 s (pytest 92 s, the spec check of the sign-off 691 s, its fault 17 s)
     - 

Each figure was measured around the run (``/usr/bin/time -v``, or the shell's clock for commit fcf8da6), on an 8-core machine on which other work ran at the same time on the other cores, so it may read somewhat high. The run of commit fcf8da6 shows how much: with simulations on four other cores its spec check took 22 % longer than that of commit 2050116, whose benches cost the same. The detector_sky130 sign-off of commit 2050116 took about 17.7 min with its two faults, over the 15 min of the plan, as that of commit 1c308b9 (16.9 min) was. Its benches did not change in that commit: one capture run of a Monte Carlo sample at 3.0 V took 20.5 s on the extracted netlist of commit fd57363 and 20.2 s on that of commit 1c308b9 (medians of three runs in turn on one core), so a 100-sample yield row needs about 1000 s on two cores whatever the sizing. pytest grew from 92 s to 212 s with the DC balances, the capture runs at five temperature points and the layouts that the area tests build. It grew to 427 s with the optimiser's tests, of which the resumed study, the study shared by two processes and the short bench against the full one run real decks, and with six cores busy beside it. The detector_sky130 sign-off of commit 173a45a took about 20.2 min, over the 15 min of the plan. On commit 306964a it took about 14 min, within the 15 min, with less work on the other cores for most of the run (its spec check 818 s against 1180 s). The detector_sg13g2 sign-off of that commit took 7 min 1 s, within its 8 min. It simulates the schematic, where one capture run of a sample took about 8 s with six runs at a time (the sign-off run of commit d32c2f4, from the times of its run folders). On commit 3dd2479 pytest took 509 s against 423 s on commit 306964a. The new four-process storage test took 25 s and the eight planted changes, each tested in a copy of the package, 11 s, timed alone on two cores after the run. The rest of the difference was not traced. Both sign-offs stayed within their budgets.

On commit 1863e14 the run misses the budget: pytest took 1596 s against 486 s on commit 2809f27, and the detector_sky130 spec check was on course for about 60 min against 800 s. The capture bench now simulates three detectors with time points every 5 ns for 3 us after each of five fast edges, and the equations' acquisition and first-capture estimates solve RZ's drop at every step; neither cost was measured apart. Most of the time is the capture bench, which runs 5.4 ms of input at a time step of at most 0.1 us, once for each of the 100 Monte Carlo samples of the 3.0 V yield row. With a 0.5 us step the same run took 3 min 33 s (commit 4246877), but the readings of small steps above a held peak then moved by up to 3 mV with the step control.
