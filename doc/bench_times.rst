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

2. Sign-off run of commit 14f5d9d
---------------------------------

The sign-off run of commit 14f5d9d took 4824 s on 8 cores. Its spec check
ended open, with every failure on the open list, and its faults check failed
after 1609 s, because the ``logic`` bench under the planted fault
``drift_direction`` had not finished after 20 minutes. The cause was a time
step that collapsed in the loop model (``doc/failures.rst``, section 9).

3. vco bench and oscillator probes
----------------------------------

The vco bench of commit 14f5d9d took 618 s at tt, 616 s at ss_hot and 779 s
at ff_cold, one corner at a time on a machine shared with other runs (wall
time of ``signoff sim``, schematic). The 128 band runs take nearly all of it.
An operating point costs about 0.04 s at tt, and the transient about 2 s per
simulated nanosecond, because trap holds every step at the limit of 50 steps
a cycle. The cost of a run is therefore set by its simulated time. Keeping
only the measured nodes (``save``), a looser reltol or vntol left the time
of a run within the spread of the shared machine, and device bypass moved
the frequency by 1.9 MHz.

The band edges are read over 10 cycles after 0.25 ns, from the operating
point with the tank held at 0.95 and 0.85 V. The start lifts the tank's common
mode from 0.955 V to about 1.11 V and kicks every AC-coupled plate and
varactor gate, so the frequency is still rising through the read and for
about 20 ns after it. The table below gives the frequency of one run over
several windows, for the codes at the two ends of the range (vco bench deck
with longer runs and the bench's steps, tt, schematic).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Start and read window
     - Code 0, 0.65 V (MHz)
     - Code 63, 1.15 V (MHz)
   * - bench start, 10 cycles from 0.25 ns (the bench's read)
     - 5355.3
     - 4519.0
   * - bench start, 4 cycles from 0.25 ns
     - 5347.1
     - 4515.5
   * - bench start, 2 cycles from 0.25 ns
     - 5342.0
     - 4514.0
   * - bench start, 4 to 8 ns
     - 5378.4
     - 4531.0
   * - bench start, 16 to 20 ns
     - 5394.9
     - 4540.0
   * - tank held at 1.16 and 1.06 V, 4 cycles from 0.25 ns
     - 5388.5
     - 4539.5
   * - tank held at 1.16 and 1.06 V, 16 to 20 ns
     - 5394.2
     - 4540.9

A shorter read therefore moves the band edges by 3 to 13 MHz, and the band
edges lie 21 to 40 MHz below the frequency that the same code reaches 20 ns
after the start. The step size adds a smaller dependence: trap with 50 steps a
cycle reads about 0.13 % low, and because each band's step follows the
previous band's upper edge, code 0 read 1.4 MHz apart with steps of 3.33 and
3.74 ps. Holding the tank at its oscillating common mode during the operating
point removes most of the start's kick (0.62 of VDD, which lies within 7 mV of
the common mode read at tt, ss_hot and ff_cold), but a read of 4 cycles still
lies 1 to 6 MHz below the value at 20 ns, because the 0.1 V difference that
starts the tank charges the coupling capacitors unequally. A start with 0.02 V
took 1 to 1.5 ns to reach full swing, and read up to 75 MHz low meanwhile.

No change that keeps the band edges within 1 MHz of the old read cut the
bench's time by more than a few percent. The bench now starts every run with
the tank held at its running common mode (0.62 of VDD, 0.1 V apart) and reads
4 cycles for each band run, with the other runs as before. It reads closer to
the settled frequency, within 1 to 6 MHz of the value at 20 ns where the old
start read 21 to 40 MHz low, and took 407 s at tt against 618 s. Its figures
moved as the table below shows (vco bench, tt, schematic). With the fault
``coarse_top_bit_half`` applied, the same deck read an overlap of -88.8 %, so
band_overlap still fails.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Old start
     - Held common mode
   * - f_low_ghz, f_high_ghz
     - 4.4947, 5.3977
     - 4.5155, 5.4320
   * - overlap_min_pct
     - 114.6
     - 121.4
   * - kv_low_mhz_per_v, kv_high_mhz_per_v
     - 56.8, 60.1
     - 63.0, 54.4
   * - amplitude_vpk
     - 1.239
     - 1.137
   * - fine_step_max_mhz
     - 1.52
     - 1.80
   * - device_vmax_v
     - 1.697
     - 1.607

Every row still passes at every corner: at ss_hot and ff_cold the bench read
f_low 4.275 and 4.767 GHz, f_high 5.205 and 5.656 GHz, overlap 84.7 and
107.9 %, fine step 2.21 and 1.32 MHz and device voltage 1.51 and 1.72 V, in
684 and 800 s on a machine loaded to about 12. The bench still misses its
aim of 4 minutes, because each band needs its own start, and its time is
bounded by 128 starts of at least 0.25 ns and a few cycles each.

The oscillator probes (``esspel.oscillator``) read the last 4 ns of 20 ns
from the same start as the bench. Their reading still rises by about
0.55 MHz/ns at code 0 and 0.27 MHz/ns at code 63 at 18 ns (the runs above).
A session of two probes (codes 16 and 48 at 0.9 V, tt) read 5141.727 and
4700.204 MHz in 41 to 53 s a probe, and gave the same frequencies to the
last digit with only the tank nodes kept, in the same time. With the held
common mode, the bench deck read 1.4 MHz below the present probe's window
over 12 to 16 ns and 2.6 MHz below it over 8 to 12 ns at code 0, so no
shorter probe was found within 0.5 MHz.

4. Sign-off run of commit 95c3003
---------------------------------

The sign-off run of a clean clone of commit 95c3003 (``.ci/run`` on 8 cores)
took 3678 s and ended SIGNOFF OPEN. Its ``report.json`` gives 2574 s for the
spec check and 1080 s for the faults check, and the rest went to the package
installation and pytest. The table below gives each bench's wall time at each
corner, from the creation and the last write of its log in the run folder
(schematic, and the model fitted to it). The benches of the spec check ran
side by side, with a load of up to 29 runnable processes on 8 cores, so each
time is two to four times that of the same bench run alone.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
     - Note
   * - loop
     - 2552
     - 2508
     - 2574
     - oscillator probes and offset run 1189 to 1215 s, transistor run 1300
       to 1362 s, the settling run beside it
   * - model
     - 2019
     - 2034
     - 2058
     - of which the fit 1344 s at tt
   * - vco
     - 1567
     - 1722
     - 1963
     -
   * - logic
     - 416
     -
     -
     - runs once
   * - dead_zone
     - 273
     - 278
     - 199
     -
   * - detector
     - 223
     - 165
     - 167
     -
   * - cml_div4
     - 164
     - 134
     - 242
     -
   * - divider
     - 44 and 58
     - 43 and 161
     - 47 and 58
     - at the corner and at -40 °C
   * - pulser, pfd, fll_cp, loop_filter, ref_buffer, window_comp
     - 27 or less
     - 17 or less
     - 19 or less
     -
   * - bias, cml_buffer
     - 3 or less
     - 5 or less
     - 4 or less
     -

The faults check reran the vco bench under ``coarse_top_bit_half`` (832, 866
and 993 s), the model bench under ``sscp_half_gm`` (1005, 1044 and 1079 s)
and the logic bench under ``drift_direction`` (215 s).

The run missed its aim of 45 minutes by about 16 minutes. The loop bench sets
the length of the spec check. Its chain of oscillator probes, offset run,
phase run and transistor run cannot start the transistor run before the
probes end, and during the last ten minutes of the check it ran nearly alone.
The model bench, run six times in all, holds the largest share of the CPU
time.
