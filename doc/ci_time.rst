CI time
=======

The whole of ``.ci/run`` is timed on two cores, because the 2-core budget of the plan binds.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Budget
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of commit 4246877, SKY130 detector with its planted fault
     - 3 min 33 s (pytest 29 s, the spec check of the sign-off 171 s, its fault 6 s)
     - 55 min in all, 15 min for the detector_sky130 sign-off

The figure was measured with ``/usr/bin/time -v`` around the run, on an 8-core machine on which other work ran at the same time, so it may read somewhat high.
