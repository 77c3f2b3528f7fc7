CI time
=======

The whole of ``.ci/run`` is timed on two cores, because the 2-core budget of the plan binds.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Budget
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of commit 8d95b59, SKY130 detector with its planted fault
     - 13 min 27 s (pytest 92 s, the spec check of the sign-off 691 s, its fault 17 s)
     - 55 min in all, 15 min for the detector_sky130 sign-off

The figure was measured with ``/usr/bin/time -v`` around the run, on an 8-core machine on which other work ran at the same time, so it may read somewhat high.

Most of the time is the capture bench, which runs 5.4 ms of input at a time step of at most 0.1 us, once for each of the 100 Monte Carlo samples of the 3.0 V yield row. With a 0.5 us step the same run took 3 min 33 s (commit 4246877), but the readings of small steps above a held peak then moved by up to 3 mV with the step control.
