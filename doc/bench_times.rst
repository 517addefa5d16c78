.. ==============================================================================
.. bench_times.rst               Bench wall times in the sign-off run
.. ==============================================================================

Bench times
===========

1. Sign-off run of commit 295ba41
---------------------------------

The times below are the wall times of each bench at each corner in the
``.ci/run`` of a clean clone of commit 295ba41 on 8 cores, taken from the
file times of each run folder (command file to last log line), because the
run's ``report.json`` gives one time for the whole spec check (3510 s). The
benches ran side by side with a load of 10 to 27 runnable processes, so each
time is several times that of the same bench alone (the vco bench took 701 s
alone at tt).

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
     - Note
   * - vco
     - 2205
     - 2264
     - 2399
     -
   * - model
     - 2338
     - 2391
     - 2403
     - at ss_hot the fit stopped at the divider bench and no model run was made
   * - loop
     - over 2700
     - over 2700
     - 1305
     - timed out at 45 minutes at tt and ss_hot; the limit is now 110 minutes
   * - logic
     - 315
     -
     -
     - runs once
   * - detector
     - 245
     - 304
     - 336
     -
   * - dead_zone
     - 230
     - 232
     - 215
     -
   * - divider
     - 169
     - 160
     - 161
     -
   * - cml_div4
     - 99
     - 67
     - 107
     -
   * - pfd
     - 60
     - 57
     - 59
     -
   * - ref_buffer
     - 21
     - 19
     - 20
     -
   * - loop_filter
     - 19
     - 16
     - 14
     -
   * - fll_cp
     - 13
     - 13
     - 10
     -
   * - pulser, bias, cml_buffer
     - 4 or less
     - 5 or less
     - 3 or less
     -

The whole spec check took 3510 s, over the 45 minutes that a whole CI run may
take, before the faults run. The model and loop benches both fit the loop
model at the corner, and together with the vco bench they hold most of the
time.

2. Changes after that run
-------------------------

Three changes followed that run, and no whole run has been made with them
since. The ``loop`` bench's model comparison now holds the corner's own
temperature, so its fit leaves out the runs at -40 and 125 °C that only the
``model`` bench needs. The faults of that run shared the jobs among
themselves, and the third corner of each fault waited for one of the first
two to end, so ``make test`` now runs the sign-off with half as many jobs
again as the machine has cores (12 on 8 cores). The time limits of the vco,
model and loop benches were raised to 90, 90 and 110 minutes, because a bench
slows by a factor of three under that load.

