CI time
=======

The whole of ``.ci/run`` is timed on two cores, because the 2-core budget of the plan binds.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Budget
   * - ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of commit 48fdb66, SKY130 detector with its planted fault
     - 5 min 51 s (pytest 45 s, the spec check of the sign-off 278 s, its fault 13 s)
     - 55 min in all, 15 min for the detector_sky130 sign-off

The figure was measured with ``/usr/bin/time -v`` around the run on an 8-core machine whose other cores were in use by other work, so it is a ceiling rather than a floor.
