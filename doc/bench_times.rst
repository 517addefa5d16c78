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

The band runs have since moved to 25 steps a cycle and a read of 3 cycles,
with each reading taken through the trapezoidal phase error to the footing
of 50 steps a cycle, and the gain and fine-step runs read 6 cycles. The bench
then took 173, 179 and 221 CPU-s at tt, ss_hot and ff_cold against 291, 303
and 365 (``vco`` bench, schematic), with every figure as listed in
``doc/failures.rst`` section 12.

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

5. Oscillator probes and the divider path of the fit
----------------------------------------------------

The oscillator probes (``esspel.oscillator``) now start like the vco bench,
with the tank held 0.1 V apart about its running common mode (0.62 of VDD),
and run 12 ns, read over the last 4 ns. The study below ran the probe deck of
``esspel.oscillator`` outside ``signoff`` with the corner headers of the
sign-off run, at codes 16 and 48 and at each corner's preset code (fine code
31), at 0.8, 0.9 and 1.0 V (schematic). One 20-ns run from the new start gave
every shorter run, because a transient is the same up to its stop. The
table below gives, for each run length, the frequency at 0.9 V and the gain
(the central difference over 0.8 to 1.0 V) of the new start against the
present read (the old start at 0.95 and 0.85 V, last 4 ns of 20 ns).

.. list-table::
   :header-rows: 1
   :widths: 10 13 17 12 12 12 12 12

   * - Corner
     - Code
     - Present read (MHz, MHz/V)
     - 8 ns (MHz, %)
     - 10 ns
     - 12 ns
     - 14 ns
     - 20 ns
   * - tt
     - 16
     - 5141.73, 78.5
     - -3.5, -6.1
     - -2.7, -6.2
     - -1.9, -6.3
     - -1.4, -6.3
     - -0.4, -6.3
   * - tt
     - 48
     - 4700.20, 59.7
     - -0.8, -5.9
     - -0.2, -6.1
     - +0.3, -6.1
     - +0.7, -6.2
     - +1.4, -6.1
   * - tt
     - 25 (preset)
     - 5005.06, 72.3
     - -2.7, -5.8
     - -1.9, -6.0
     - -1.3, -6.1
     - -0.8, -6.2
     - +0.1, -6.1
   * - ss_hot
     - 16
     - 4917.08, 70.5
     - -7.8, -5.5
     - -6.9, -5.5
     - -6.1, -5.5
     - -5.4, -5.4
     - -4.1, -5.2
   * - ss_hot
     - 48
     - 4468.40, 52.7
     - -4.0, -5.3
     - -3.3, -5.3
     - -2.7, -5.1
     - -2.3, -5.1
     - -1.4, -5.1
   * - ss_hot
     - 11 (preset)
     - 4998.07, 74.1
     - -8.8, -5.4
     - -7.8, -5.4
     - -6.9, -5.4
     - -6.2, -5.3
     - -4.8, -5.1
   * - ff_cold
     - 16
     - 5371.91, 85.6
     - -2.0, -4.8
     - -0.8, -5.4
     - +0.0, -5.3
     - +0.7, -5.5
     - +1.9, -5.4
   * - ff_cold
     - 48
     - 4943.62, 66.4
     - -0.2, -5.1
     - +0.7, -5.7
     - +1.4, -5.5
     - +1.9, -5.8
     - +2.8, -5.8
   * - ff_cold
     - 44 (preset)
     - 4993.17, 68.5
     - -0.6, -5.5
     - +0.4, -5.7
     - +1.1, -5.8
     - +1.6, -5.8
     - +2.5, -5.9

No run length of the new start lies within 1.5 MHz and 2 % of the present
read at every corner. The gain lies 5 to 6 % below it at every length, and
at ss_hot the frequency still lies 4.8 MHz below it at 20 ns. Longer runs at
the preset codes (60 ns at tt, 40 ns at ss_hot and ff_cold, same deck) show
that the present read is the one still moving. The table below gives the
preset code's frequency and gain over the last 4 ns of each length, from
both starts.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner and start
     - 8 ns (MHz, MHz/V)
     - 12 ns
     - 16 ns
     - 20 ns
     - 40 ns
   * - tt, new start
     - 5002.37, 68.09
     - 5003.75, 67.90
     - 5004.60, 67.88
     - 5005.12, 67.90
     - 5005.93, 68.08
   * - tt, old start
     - 4991.67, 72.32
     - 4998.79, 73.13
     - 5002.79, 72.92
     - 5005.06, 72.32
     - 5007.56, 69.61
   * - ss_hot, new start
     - 4989.30, 70.08
     - 4991.15, 70.09
     - 4992.40, 70.19
     - 4993.23, 70.31
     - 4994.66, 70.39
   * - ss_hot, old start
     - 4989.11, 73.35
     - 4993.83, 74.08
     - 4996.57, 74.24
     - 4998.07, 74.06
     - 4998.79, 72.15
   * - ff_cold, new start
     - 4992.59, 64.79
     - 4994.23, 64.58
     - 4995.14, 64.53
     - 4995.65, 64.50
     - 4996.28, 64.51
   * - ff_cold, old start
     - 4975.97, 68.55
     - 4985.35, 69.65
     - 4990.41, 69.16
     - 4993.17, 68.53
     - 4996.38, 65.33

At tt the 60-ns reads were 5006.01 MHz and 68.11 MHz/V from the new start
and 5007.29 MHz and 68.47 MHz/V from the old. The new start's gain is settled
at 8 ns, within 0.5 % of its 40-ns value at every corner, and its frequency
rises toward the settled value with a time constant of about 8.5 ns. The old
start's gain is still 3 to 6 % high at 20 ns and falls slowly after it, and
its frequency at 20 ns lies 3.4 MHz above the settled value at ss_hot and
3.1 MHz below it at ff_cold. Against the 40-ns value of the new start, the
12-ns read lies 2.3, 3.5 and 2.1 MHz low at tt, ss_hot and ff_cold, which is
no worse than the present read (worst 3.4 MHz), with the gain within 0.3 %
where the present read is 3 to 6 % high. The probes therefore run 12 ns.
A frequency within 1.5 MHz of the settled value at every corner would take
20 ns (1.4 MHz at ss_hot), and 16 ns at tt and ff_cold.

The fit now takes fewer probes. The centre frequency, gain and amplitude at
0.9 V come from the preset session's probes at 0.8, 0.9 and 1.0 V, the code
steps from one probe each at 0.9 V, and the window-edge gains from one
session of four probes (0.6, 0.7, 1.1 and 1.2 V). The temperature runs keep
their pair at 0.85 and 0.95 V. The coarse session's two probes and the
preset's three run as concurrent ngspice sessions of one probe each, so the
chain of the loop bench waits for one probe of each instead of two and three.

The coarse code still comes from codes 16 and 48 by the LC law, which can
land about half a code off. At ss_hot the new start put the estimate at 10.42
where the old start gave 10.81, and code 10 read 9.5 MHz above the target at
0.9 V where code 11 reads 1.9 MHz below it. When the stored code's centre
lies more than half a code step from the target, the preset now also probes
the neighbour and keeps the code nearer the target, as calibration would.
That costs one more preset session (three concurrent probes) only at such a
corner.

The fit reads its d2s delay and TSPC latency from a short deck of its own
(``benches/divider_path.sp``), which holds the cml_div4 bench's path (tank
drive from 25 Ohm a side, cml_div4, d2s and the running TSPC load, 6.8 ns at
1 ps) and the divider bench's latency path (d2s driven from the estimated
CML levels, the TSPC released from reset, the PFD load, 4.8 ns at 16 ps).
The cml_div4 and divider benches keep their rows. The table below compares
its figures with the two benches' (the benches from the model bench of the
sign-off run of commit 95c3003, schematic).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - d2s delay, deck and bench (ps)
     - TSPC latency, deck and bench (ps)
     - Deck CPU time (s)
   * - tt
     - 123.250, 123.250
     - 357.23, 356.54
     - 9.8
   * - ss_hot
     - 154.786, 154.786
     - 474.47, 474.73
     - 9.5
   * - ff_cold
     - 85.167, 85.167
     - 275.35, 277.26
     - 9.8
   * - tt at -40 °C
     - 124.212, 124.212
     - 358.79, 358.50
     -
   * - tt at 125 °C
     - 124.504, 124.504
     - 353.59, 353.03
     -

The d2s delay agrees exactly. The latency differs by up to 1.9 ps, because
the tank drive's 5 GHz nodes shorten the time steps below the divider
bench's 16 ps. At 1 ps the latency read 1.7 to 3.3 ps below the bench's. A
TSPC clocked through d2s from the real cml_div4 output read a latency 10 to
12 ps shorter than the divider bench's estimate at all three corners, so
the estimate of the CML levels in the divider bench sets about 10 ps of the
model's divider delay.

Running the preset's three probes as concurrent sessions took 20.1 s of wall
time and 58.0 CPU-s at tt, against 53.7 s and 53.8 CPU-s as one session
(12-ns probes on an otherwise idle core), with the same frequencies to the
last digit. Each extra session costs about 2 CPU-s of set-up and operating
point, so the coarse and preset sessions together cost about 6 CPU-s more
and shorten the chain of the loop bench by about two probes.

The model bench at tt was run before (commit 097f388, on a shared machine
with all 8 cores open to it) and after (on 3 cores held by ``taskset``), both
with ``signoff sim`` on the schematic. The ngspice runs of the run before
took 1787 CPU-s, of which 639 CPU-s went to the oscillator probes and 254
CPU-s to the cml_div4 and divider benches at the three fit temperatures. The
run after took 1153 CPU-s in all (``/usr/bin/time``, every process), and the
fit took 197 s against 347 s. The table below gives the figures that changed
(model bench, tt, schematic and the model fitted to it). Every other fit
figure kept its value to the printed digit.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before
     - After
   * - fit_f_centre_ghz (cold, room, hot)
     - 5.06256, 5.00502, 4.91375
     - 5.05834, 5.00375, 4.91405
   * - fit_kv_mhz_per_v (cold, room, hot)
     - 76.10, 72.92, 66.66
     - 70.83, 67.90, 63.78
   * - kv_mhz_per_v (window edges)
     - 65.65, 57.67
     - 63.27, 55.54
   * - fit_amplitude_v
     - 1.1302
     - 1.1238
   * - fit_coarse_step_ff, fit_fine_step_ff
     - 4.941, 0.5411
     - 4.922, 0.5695
   * - fit_divider_delay_ns (cold, room, hot)
     - 0.48271, 0.47979, 0.47753
     - 0.48300, 0.48048, 0.47809
   * - bandwidth_mhz, phase_margin_deg
     - 5.39, 60.37
     - 5.18, 60.49
   * - lock_time_us
     - 11.79
     - 11.38
   * - ramp_slips, ramp_lol_flags
     - 2999, 0
     - 2159, 0
   * - ramp_fast_slips, ramp_fast_lol_flags
     - 1440, 0
     - 1004, 0
   * - warm_settling_ns, warm_overshoot_pct
     - 273.8, 14.79
     - 283.4, 15.15
   * - jitter_sampling_ps
     - 0.0948
     - 0.0983
   * - bench_seconds
     - 535
     - 420

The gains fell by 4 to 7 %, to the settled gain of the longer runs above.
The fine step moved by 5 %, because it now rests on one probe at each code
instead of the mean of a pair. The jitter budget's other parts moved by up
to 5 %, and isf_dc_ratio fell from 5.2e-4 to 6.9e-5, because its runs start
from the new preset VTUNE. The rows bandwidth, phase_margin,
jitter_sampling, lock_time and the LOL rows are met before and after, and
ramp_slips and ramp_fast_slips are missed before and after.

The model bench at ss_hot was run after the change in the same way (3 cores,
7 min 12 s, 1183 CPU-s). The table below compares its figures with the
model bench of the sign-off run of commit 95c3003, whose circuits and fit
code are those of commit 097f388 (ss_hot, schematic and the model fitted to
it). The fit took 224 s.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before
     - After
   * - fit_f_centre_ghz (cold, room, hot)
     - 4.97488, 5.06234, 4.99804
     - 4.94864, 5.05137, 4.99115
   * - fit_kv_mhz_per_v (cold, room, hot)
     - 124.31, 78.83, 74.76
     - 134.16, 74.83, 70.09
   * - fit_coarse_step_ff, fit_fine_step_ff
     - 5.825, 0.6369
     - 5.787, 0.7055
   * - fit_divider_delay_ns (cold, room, hot)
     - 0.66281, 0.64502, 0.62951
     - 0.66408, 0.64454, 0.62926
   * - bandwidth_mhz, phase_margin_deg
     - 6.155, 58.85
     - 5.902, 59.36
   * - lock_time_us
     - 12.62
     - 12.62
   * - ramp_slips, ramp_lol_flags
     - 146, 0
     - 932, 0
   * - ramp_fast_slips, ramp_fast_lol_flags
     - 84, 0
     - 544, 1
   * - jitter_sampling_ps
     - 0.0808
     - 0.0852

The ramp rows at ss_hot rest on a cold fit that neither start can give. At
ss with high resistance and capacitance, 1.71 V and -40 °C (the fit's cold
point at ss_hot), the oscillator alone at code 11 loses its oscillation
within 20 ns from both starts. In 40-ns runs of the probe deck at 0.85 and
0.95 V the mean differential peak fell to 0.29 V at 8 ns and 0.03 V at 12 ns
from the new start, and from 0.73 V at 8 ns to 0.03 V at 20 ns from the old
start, and the probes read the frequency of a dying tank. The cold frequency
and gain of both fits at ss_hot, and the ramp figures that follow from them,
therefore carry no meaning, and the move of ramp_fast_lol from 0 to 1 flag
comes from that read.

6. Sign-off run of commit 22952c2
---------------------------------

The sign-off run of a clean clone of commit 22952c2 (``.ci/run`` on 8 cores)
took 1989 s and ended SIGNOFF OPEN, against 3678 s for commit 95c3003. Its
``report.json`` gives 1364 s for the spec check and 605 s for the faults
check. Between the two runs the oscillator probes became shorter and fewer
(section 5), the fit took a short divider-path deck, the jitter budget's
kick run became three times cheaper (``doc/jitter.rst`` section 3), the vco
band runs took fewer steps (section 3), the loop bench dropped its second
open-loop run and runs the whole deck with KLU (``doc/loop_runs.rst``), and
the runs off the loop bench's chain start at nice 10. The model bench as a
whole runs at nice 10. The table below gives each bench's wall time at each
corner, from the first and the last file written in its run folder
(schematic, and the model fitted to it).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
     - Note
   * - model
     - 1347
     - 1273
     - 1364
     - at nice 10, so it waits while the loop bench runs; no ramp at ss_hot
   * - loop
     - 1113
     - 1126
     - 1156
     - probes and offset run 396 to 474 s, then the transistor run 605 to
       710 s, the settling run beside it
   * - vco
     - 499
     - 536
     - 639
     -
   * - logic
     - 232
     -
     -
     - runs once
   * - dead_zone, detector, cml_div4
     - 167, 130, 117
     - 171, 125, 96
     - 111, 112, 148
     -
   * - every other block bench
     - 20 or less
     - 22 or less
     - 28 or less
     -

The faults check reran the model bench under ``sscp_half_gm`` (588, 481 and
604 s at tt, ss_hot and ff_cold), the vco bench under
``coarse_top_bit_half`` (219, 241 and 308 s) and the logic bench under
``drift_direction`` (116 s).

7. Sign-off run of commit 0b80995
---------------------------------

The sign-off run of a clean clone of commit 0b80995 (``.ci/run`` on 8 cores)
took 38 min 12 s in all and ended SIGNOFF OPEN, with only the rows of
``signoff/pending`` open. Its ``report.json`` gives 1554 s for the spec check
and 714 s for the faults check, against 1870 s for the spec check of commit
d6349c7. The table below gives each bench's wall time at each corner, from
the first and the last file written in its run folder (schematic, and the
model fitted to it).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
     - Note
   * - model
     - 1498
     - 1546
     - 1553
     - at nice 10, so it waits while the loop bench runs; as ``signoff sim`` of
       this bench alone, beside one other model bench, 4 min 34 s at ss_hot
   * - loop
     - 1302
     - 1292
     - 1336
     -
   * - vco
     - 565
     - 544
     - 693
     -
   * - logic
     - 258
     -
     -
     - runs once
   * - detector, dead_zone, tank_hold (-40 °C), cml_div4
     - 179, 163, 142, 125
     - 158, 147, 149, 104
     - 171, 135, 161, 136
     -
   * - every other block bench
     - 29 or less
     - 81 or less
     - 31 or less
     - the 81 s is the divider at -40 °C

The faults check reran the model bench under ``sscp_half_gm`` (654, 713 and
704 s at tt, ss_hot and ff_cold), the vco bench under
``coarse_top_bit_half`` (281, 281 and 354 s) and the logic bench under
``drift_direction`` (152 s).

8. Sign-off run of commit a42da03
---------------------------------

The sign-off run of a clean clone of commit a42da03 (``.ci/run`` on 8 cores)
took 49 min 25 s in all and ended SIGNOFF OPEN, with only the rows of
``signoff/pending`` open. Its ``report.json`` gives 2228 s for the spec check
and 695 s for the faults check, against 1423 s and 568 s in the
sign-off run of commit 029911e. The table below gives each bench's wall
time at each corner, from the first and the last file written in its run
folder (schematic, and the model fitted to it).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
     - Note
   * - model
     - 2187
     - 2213
     - 2228
     - at nice 10, so it ends after the loop bench frees its cores
   * - loop
     - 2029
     - 1985
     - 2012
     - probes and offset run 560 to 678 s, settling run 686 to 787 s beside
       the preset check, then the opening and the twins 641 to 680 s
   * - vco
     - 685
     - 731
     - 941
     -
   * - sampler_load
     - 536
     - 483
     - 572
     - new, against 190 to 233 s alone
   * - logic
     - 306
     -
     -
     - runs once
   * - detector, tank_hold (-40 °C), dead_zone, cml_div4
     - 267, 217, 193, 173
     - 252, 199, 182, 122
     - 329, 194, 182, 176
     -
   * - every other block bench
     - 35 or less
     - 94 or less
     - 37 or less
     - the 94 s is the divider at -40 °C

The loop bench's chain grew by the settling run, which the twins wait for,
and by the twins' opening, and the probes and settling run each took about
a third longer than in the run of commit 029911e on the fuller machine. The
run missed its aim of 45 minutes. The model bench's repeat of the probes and
the faults' reruns of the model and vco benches (design review R35) are the
work that the bank steps take up.

9. Sign-off run of commit be16d5c
---------------------------------

The sign-off run of a clean clone of commit be16d5c (``.ci/run`` on 8
cores, with nothing else running on the machine) took 44 min 28 s in all
and ended SIGNOFF OPEN, with only the rows of ``signoff/pending`` open. Its
``report.json`` gives 1901 s for the spec check and 729 s for the faults
check. The table below gives each bench's wall time at each corner, from
the first and the last file written in its run folder (schematic, and the
model fitted to it). An earlier run of the same circuits (commit bc71099,
not kept in the history) beside ``make lock-corners`` on three cores took
62 min 9 s, with 3017 s for the spec check and 671 s for the faults.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
     - Note
   * - model
     - 1864
     - 1898
     - 1901
     - at nice 10, so it ends after the loop bench frees its cores
   * - loop
     - 1682
     - 1619
     - 1679
     - probes, settling run, opening and the two twins
   * - vco
     - 548
     - 546
     - 690
     -
   * - sampler_load
     - 387
     - 320
     - 362
     -
   * - logic
     - 259
     -
     -
     - runs once
   * - detector, dead_zone, tank_hold (-40 °C), cml_div4
     - 235, 167, 134, 122
     - 203, 159, 124, 103
     - 224, 131, 132, 156
     -
   * - every other block bench
     - 33 or less
     - 79 or less
     - 31 or less
     - the 79 s is the divider at -40 °C

The faults check reran the model bench under ``sscp_half_gm`` (729 s for
the three corners at once), the vco bench under ``coarse_top_bit_half``
(329 s) and the logic bench under ``drift_direction`` (140 s). The run
meets the 45-minute aim by 1.5 minutes only; the model bench's repeat of
the probes and the faults' reruns of the model and vco benches (design
review R35) are still the work that the bank steps take up.

10. Sign-off runs of the thermometer coarse bank
------------------------------------------------

The sign-off run of a clean clone of commit bfe3c12 (``.ci/run`` on 8
cores, with nothing else running on the machine), the first with the
thermometer coarse bank, took 80 min 56 s in all and ended SIGNOFF FAIL:
its ``report.json`` gives 3863 s for the spec check and 947 s for the
faults check. The ``bank_step`` bench started 27 minutes in, behind the
block benches, and its 20-minute time-out (tripled by the run's patience)
stopped it before its last twins, and ``model_agreement`` read 27.22 % at
ff_cold. The table below gives each bench's wall time at each corner, from
the first and the last file written in its run folder. For most of the
first 40 minutes 22 to 36 processes were runnable on the 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
     - Note
   * - model
     - 3807
     - 3862
     - 3834
     - at nice 10; ends last
   * - loop
     - 3514
     - 3518
     - 3535
     - probes and offset run 750 to 884 s, settling run 850 to 974 s
       beside the preset check (870 to 977 s), then the opening and the
       twins (1659 to 1814 s)
   * - vco
     - 1192
     - 1183
     - 1566
     -
   * - bank_step
     - over 1056
     - over 1068
     - over 1085
     - new; stopped by its time-out
   * - sampler_load
     - 837
     - 709
     - 799
     -
   * - bank_carry
     - 351
     - 338
     - 356
     - new
   * - logic
     - 312
     -
     -
     - runs once
   * - detector, tank_hold (-40 °C), dead_zone, cml_div4
     - 302, 298, 193, 148
     - 244, 259, 185, 107
     - 260, 311, 184, 205
     -
   * - every other block bench
     - 35 or less
     - 124 or less
     - 38 or less
     - the 124 s is the divider at -40 °C

The faults check reran the model bench under ``sscp_half_gm`` (945 s for
the three corners at once), the ``bank_carry`` bench under
``coarse_unit_half`` (185 s) and the logic bench under ``drift_direction``
(134 s).

The sign-off run of a clean clone of commit 061daf4, in which the
``bank_step`` bench stands before the block benches with 40 minutes, took
79 min 56 s in all and ended SIGNOFF FAIL, with ``carry_excursion`` and
``fine_excursion`` missed at ss_hot beside the rows of its
``signoff/pending``. Its ``report.json`` gives 3883 s for the spec check
and 873 s for the faults check. The ``bank_step`` bench now started at
once and took 2270, 2252 and 2202 s at tt, ss_hot and ff_cold (ff_cold
started 336 s in); the model bench took 3849 to 3883 s and ended last, the
loop bench 3553 to 3589 s with its twins taking 1643 to 1740 s, and the
vco bench 1213 to 1734 s. The faults check reran the model bench under
``sscp_half_gm`` (872 s), the ``bank_carry`` bench under
``coarse_unit_half`` (172 s) and the logic bench under ``drift_direction``
(138 s).

The CPU time of each bench at tt, from ``/usr/bin/time`` around ``signoff
sim signoff/esspel.toml BENCH --corner tt`` on the working tree that became
bfe3c12, at times with up to three other benches beside it, is given below. The
thermometer bank's 252 pull devices roughly double the cost of every deck
that holds the oscillator (``doc/bank_steps.rst``, section 5).

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 40

   * - Bench
     - CPU (s)
     - Wall (s)
     - Note
   * - loop
     - 4551
     - 2269
     - the two 15-cycle twins took 1277 s side by side
   * - model
     - 2227
     - 658
     -
   * - bank_step
     - 1622
     - 900
     - seven 111 ns twins and four probes on two workers
   * - vco
     - 439
     - 441
     -
   * - bank_carry
     - 355
     - 188
     - eight probes on two workers
   * - sampler_load
     - 294
     - 295
     -
   * - tank_hold
     - 111
     - 112
     -

The CPU total of the sign-off run of 061daf4 was not measured: no timer
wrapped it, and its ``report.json`` gives wall times only. From the CPU
times above, the seven benches take about 480 CPU-min over the three
corners, and the faults' reruns of the model and ``bank_carry`` benches
about 130 CPU-min more, so the run takes something over 600 CPU-min. No
earlier run's CPU total was recorded either, but the earlier runs ended in
44 to 48 minutes on the same 8 cores, so the total rose with the
thermometer bank; it did not fall.

Summed over the three corners these seven benches take about 480 CPU-min,
so the spec check alone cannot end within 45 minutes on 8 cores whatever
the order of its benches. The aim of 45 minutes for the whole run is not
met; the loop and model benches, which both fit the oscillator and the
blocks at every corner (design review R35), and the oscillator's deck cost
are where the time is.

11. Sign-off run of commit fe474e8
----------------------------------

The sign-off run of a clean clone of commit fe474e8 (``.ci/run`` on 8
cores, with nothing else running on the machine) took 38 min 25 s in all
and ended SIGNOFF OPEN, with every failure on its ``signoff/pending``. Its
``report.json`` gives 2103 s for the spec check and 158 s for the faults
check. ``/usr/bin/time`` around the whole ``.ci/run`` read 17159 s of user
and 531 s of system CPU time, 295 CPU-min in all (767 % of one core over
the run), package installation and pytest included. This is the first
run whose CPU total was measured; the estimate for the run of 061daf4 was
over 600 CPU-min (section 10).

Three changes cut it. The fine bank's 126 plate resistors are P+ poly in
place of xhigh_po, whose body the kit models as a voltage-dependent
behavioural resistor evaluated at every iteration: a 12 ns oscillator
probe at tt took 14.4 CPU-s against 34.4 CPU-s (``doc/bank_steps.rst``,
section 7), and every deck that holds the oscillator gains in proportion.
The ``sscp_half_gm`` fault now fails the detector bench's gain row
(``detector_gain``) and reruns that bench, 157 s for its three corners,
where it reran the model bench (872 s in the run of 061daf4). And the
fine bank's plate rail settles the bank steps sooner. The loop bench gained
a carry twin of 20 cycles and its held twin 5 cycles (about 1000 CPU-s a
corner on the old plate resistors).

The table gives each bench's wall time at each corner, from the first and
the last file written in its run folder. The benches ran side by side with
26 to 46 runnable processes for most of the first half hour.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
     - Note
   * - model
     - 2099
     - 2094
     - 2103
     - at nice 10; ends last
   * - loop
     - 1926
     - 1833
     - 1915
     - probes and offset run 357 to 385 s, then the preset check (526 to
       565 s) beside the settling run (737 to 820 s), then the opening and
       the three twins (722 to 792 s)
   * - bank_step
     - 935
     - 932
     - 774
     - ff_cold started 273 s in
   * - vco
     - 477
     - 434
     - 662
     -
   * - logic
     - 273
     -
     -
     - runs once
   * - sampler_load
     - 251
     - 249
     - 188
     -
   * - detector, dead_zone, bank_carry, cml_div4
     - 172, 170, 133, 124
     - 158, 167, 158, 79
     - 204, 151, 180, 158
     -
   * - tank_hold (-40 °C), divider (at the corner and -40 °C)
     - 66, 23 and 28
     - 63, 24 and 83
     - 67, 30 and 23
     -
   * - every other block bench
     - 18 or less
     - 17 or less
     - 16 or less
     -

The faults check reran the detector bench under ``sscp_half_gm`` (157 s),
the logic bench under ``drift_direction`` (148 s) and the ``bank_carry``
bench under ``coarse_unit_half`` (71 s), side by side.

The CPU time of the two longest benches at tt, from ``/usr/bin/time``
around ``signoff sim signoff/esspel.toml BENCH --corner tt`` with two or
three other benches beside it, user and system time:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench
     - bank as in 0a72615 (CPU-s)
     - working tree of fe474e8 (CPU-s)
     - Note
   * - loop
     - 3123
     - 2103
     - the later with the carry twin and a 20-cycle held twin
   * - model
     - 1538
     - 1153
     -

At ss_hot the ``bank_step`` bench took 1143 CPU-s on the xhigh_po plate
resistors (user and system time of ``signoff sim``), and its ngspice runs
469 CPU-s on the P+ poly ones (summed from ``/usr/bin/time`` around each
run). The model bench, at nice
10, sets the length of the spec check, and the loop bench's chain of
probes, preset check, settling run, opening and twins ends about three
minutes before it.

12. Sign-off run of commit 33659f8
----------------------------------

The sign-off run of a clean clone of commit 33659f8 (``.ci/run`` on 8
cores, nothing else running) took 41 min 50 s and ended SIGNOFF OPEN, with
every failure on its ``signoff/pending``. Its ``report.json`` gives 2313 s
for the spec check and 134 s for the faults check (3 of 3 caught).
``/usr/bin/time`` around the whole ``.ci/run`` read 18670 s of user and
524 s of system CPU time, 320 CPU-min in all (764 %).

Its circuits, benches and decks are those of fe474e8; the commits between
them change the docs, the open list's wording and the code that writes the
carry's codes, not the decks it writes. All 69 figures of its
``report.json`` equal those of the run of fe474e8. Its CPU total is 8 %
above that run's 295 CPU-min with the same work, and every bench took 10
to 40 % longer (model 2301 to 2312 s against 2094 to 2103 s, loop 2079 to
2139 s against 1833 to 1926 s, ``bank_step`` 986 to 1142 s against 774 to
935 s), so the two runs bound the spread of this machine from one run to
the next; no change of work stands behind the rise. Both lie well below
the estimate of over 600 CPU-min for the run of 061daf4 (section 10).

The sign-off run of a clean clone of commit 90b3e75, which adds only the
paragraphs above to 33659f8, took 33 min 43 s and ended SIGNOFF OPEN, with
2022 s in all, 1848 s for the spec check and 128 s for the faults check
(3 of 3 caught). ``/usr/bin/time`` read 14979 s of user and 501 s of system
CPU time, 258 CPU-min (765 %), and its 69 figures equal those of the two
runs before it. Over the three runs of the same decks the CPU total thus
spread from 258 to 320 CPU-min on this machine; the latest, 258 CPU-min,
is the lowest measured.

13. Sign-off runs of an earlier try of the bank settling
--------------------------------------------------------

The commits named in this section (d227d6c, 20c103b, b7c2b79 and e42287e)
belong to an earlier try of the bank settling whose work did not land; they
are not in this history. Their code, decks and open list came back as
commit cc101cc, whose tree equals that of e42287e but for the records of
these runs, and commit 19170a3, which regenerates the settling table with
the same kernels (section 14).

The sign-off run of a clean clone of commit 20c103b (``.ci/run`` on 8
cores) took 32 min 25 s and ended SIGNOFF OPEN, with every failure on its
``signoff/pending``. Its ``report.json`` gives 1773 s for the spec check and
122 s for the faults check (3 of 3 caught). ``/usr/bin/time`` around the
whole ``.ci/run`` read 13974 s of user and 492 s of system CPU time,
241 CPU-min in all (743 %), the lowest measured. The ``make lock`` run of
``doc/loop_runs.rst``, section 8.4, shared one core with the first 15
minutes of it.

The commit brings in the loop model's bank settling, which the ``bank_step``
bench fits in about a second from its twins and the model bench follows
with two lag nodes (the model bench took 1004 CPU-s at tt by hand with
them, on the working tree of d227d6c), and the
coarse bank's idle rail at a quarter of its resistance. The loop bench at
tt took 1766 CPU-s by hand on the faster rail, against 2103 CPU-s on the
former one.

The table gives each bench's wall time at each corner, from the first and
the last file written in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
     - Note
   * - model
     - 1766
     - 1756
     - 1772
     - at nice 10; ends last
   * - loop
     - 1576
     - 1518
     - 1576
     -
   * - bank_step
     - 849
     - 821
     - 679
     - ff_cold started 294 s in
   * - vco
     - 459
     - 429
     - 625
     -
   * - logic
     - 294
     -
     -
     - runs once
   * - sampler_load
     - 188
     - 162
     - 152
     -
   * - detector, dead_zone, bank_carry, cml_div4
     - 159, 143, 162, 89
     - 154, 129, 160, 68
     - 152, 119, 137, 98
     -
   * - tank_hold (-40 °C), divider (at the corner and -40 °C)
     - 47, 18 and 18
     - 44, 20 and 51
     - 54, 21 and 17
     -

The sign-off run of a clean clone of commit b7c2b79, which adds to 20c103b
only the records of that run, took 33 min 17 s and ended SIGNOFF OPEN, with
1805 s for the spec check and 142 s for the faults check (3 of 3 caught).
``/usr/bin/time`` read 14689 s of user and 513 s of system CPU time,
253 CPU-min (761 %), and its 70 figures equal those of the run of 20c103b.

The sign-off run of a clean clone of commit e42287e, which adds to b7c2b79
a refactor of the ``bank_step`` bench's step lists and the tests' model
fixture, the open list's plainer reasons and one deck comment, took
36 min 30 s and ended SIGNOFF OPEN, with 1982 s for the spec check and
154 s for the faults check (3 of 3 caught). ``/usr/bin/time`` read 16105 s
of user and 553 s of system CPU time, 278 CPU-min (760 %), and its 70
figures equal those of the runs of 20c103b and b7c2b79. The decks and
figures are the same as in those runs, and every bench took 7 to 16 %
longer (model 1965 to 1981 s against 1796 to 1804 s, loop 1700 to 1741 s
against 1524 to 1588 s), so the rise from 253 to 278 CPU-min is this
machine's spread from one run to the next, as in section 12, not work
added. Two earlier attempts are not counted. The first was stopped after
2 minutes, but part of its test run went on beside the second, which ran
on a shared machine and took 39 min 34 s with the same figures.

14. Sign-off run of commit 19170a3
----------------------------------

The sign-off run of a clean clone of commit 19170a3 (``.ci/run`` on 8
cores, nothing else running) took 38 min 54 s and ended SIGNOFF OPEN, with
every failure on its ``signoff/pending`` and 468 pytest cases passed. Its
``report.json`` gives 2123 s for the spec check and 154 s for the faults
check (3 of 3 caught). ``/usr/bin/time`` around the whole ``.ci/run`` read
17284 s of user and 541 s of system CPU time, 297 CPU-min in all (763 %).
Its decks are those of the runs of section 13, and every figure of its
report equals theirs. Against the run of 20c103b the model bench took 20 %
longer at every corner and the loop bench 20 to 23 %, which sets the end of
the spec check; the short benches moved by -19 to +59 % (sampler_load and
detector the most, the bank_carry and vco benches at tt shorter). With the
same work in both runs this is the spread from one run to the next of
section 12, which the CPU total, 297 against 241 CPU-min, shares.

The table gives each bench's wall time at each corner, from the first and
the last file written in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
     - Note
   * - model
     - 2120
     - 2115
     - 2122
     - at nice 10; ends last
   * - loop
     - 1917
     - 1826
     - 1936
     -
   * - bank_step
     - 876
     - 879
     - 789
     -
   * - vco
     - 419
     - 466
     - 678
     -
   * - logic
     - 310
     -
     -
     - runs once
   * - sampler_load
     - 264
     - 242
     - 241
     -
   * - detector, dead_zone, bank_carry, cml_div4
     - 225, 158, 131, 96
     - 230, 150, 151, 80
     - 192, 128, 190, 110
     -
   * - tank_hold (-40 °C), divider (at the corner and -40 °C)
     - 64, 21 and 24
     - 61, 19 and 58
     - 62, 22 and 19
     -

15. Sign-off run of commit b865ef6
----------------------------------

The sign-off run of a clean clone of commit b865ef6 (``.ci/run`` on 8
cores, nothing else running) took 35 min 8 s and ended SIGNOFF OPEN, with
every failure on its ``signoff/pending`` and 468 pytest cases passed. Its
``report.json`` gives 1915 s for the spec check and 133 s for the faults
check (3 of 3 caught). ``/usr/bin/time`` around the whole ``.ci/run`` read
15552 s of user and 509 s of system CPU time, 268 CPU-min in all (761 %).
The commit adds to 19170a3 one range check for the bank settling kernels,
which changes no deck, and docs; its report's figures equal those of
section 14 to the last digit.

The CPU total is 29 CPU-min below that of section 14, but 10 CPU-min above
the 258 CPU-min of the run of 90b3e75 (section 12) and 27 above the lowest
measured, 241 CPU-min (section 13). Every run since section 11 did the same
work, so these totals differ by this machine's spread from one run to the
next, not by work taken out: no bench was made cheaper here. The cut that
would lower the total for a machine with fewer cores is the one that
design review R35 names, the block and oscillator fits that the loop and
model benches each make at every corner, and it is not made yet.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
     - Note
   * - model
     - 1915
     - 1915
     - 1905
     - at nice 10; ends last
   * - loop
     - 1705
     - 1679
     - 1715
     -
   * - bank_step
     - 872
     - 869
     - 716
     -
   * - vco
     - 523
     - 482
     - 636
     -
   * - logic
     - 317
     -
     -
     - runs once
   * - sampler_load
     - 190
     - 181
     - 182
     -
   * - detector, dead_zone, bank_carry, cml_div4
     - 176, 134, 134, 89
     - 186, 131, 132, 72
     - 162, 113, 138, 115
     -
   * - tank_hold (-40 °C), divider (at the corner and -40 °C)
     - 48, 19 and 21
     - 49, 18 and 66
     - 46, 22 and 16
     -

16. Sign-off runs with the drawn divider
----------------------------------------

``make test`` now signs off two configurations in turn: ``signoff/cml_div4.toml``
(the drawn divider: DRC, LVS, extraction, the ``cml_div4`` bench at three
corners and its LVS fault), then ``signoff/esspel.toml``, whose decks hold
the divider's extraction. The ``cml_div4`` bench and its rows moved from the
second configuration to the first, so it still runs once a corner.

The sign-off run of a clean clone of commit c61987d (``.ci/run`` on 8
cores, nothing else running) took 57 min 20 s and exited 0. The drawn
divider's configuration ended SIGNOFF PASS in about 2 minutes (``cml_div4``
bench 90, 72 and 110 s at tt, ``ss_hot`` and ``ff_cold``, DRC 6 s, LVS and
extraction 2 s each, fault 4 s). The second ended SIGNOFF OPEN, with every
failure on its ``signoff/pending``: 3111 s for the spec check and 162 s for
the faults check (3 of 3 caught). ``/usr/bin/time`` around the whole
``.ci/run`` read 25412 s of user and 631 s of system CPU time, 434 CPU-min
in all. The run of commit bb573d9, with the TSPC's output inverters and the
earlier settling table, took 52 min 38 s and 397 CPU-min.

The sign-off run of a clean clone of commit 585251e, which adds to c61987d
the records of that run, a layout-script change whose GDS is the same
shape for shape, and the fault patch taken again against it, took
52 min 29 s and exited 0 with the same figures: 2847 s for the spec check,
127 s for the faults check (3 of 3 caught), and 23226 s of user and 545 s
of system CPU time, 396 CPU-min.

Both runs are over the 45 minutes that CI aims at, and their CPU totals rose by
48 to 62 % over that of section 15. Part of the rise is the extracted divider:
143 device instances (each finger and each half of a matched pair is one)
against the schematic's 48, with 164 capacitors. Run by hand side by side
on the tree of bb573d9, with at most one other simulation on the machine,
the ``vco`` bench at tt took 198 s of CPU on the extraction against 151 s
on the schematic divider (``signoff sim --schematic``), and 30 ns of the
loop's held twin deck took 88.5 s against 82.1 s. Neither the 24 shorted
dummy transistors nor the coupling capacitors account for it: the ``vco``
deck of that run, three copies side by side, took 188.5 s as extracted,
188.0 s without the dummies and 244 s with every extracted capacitor
removed. The cost is the number of instances: a second pair of copies,
side by side, took 176.1 s as extracted and 134.2 s with the shorted
dummies dropped and the fingers and halves of each device merged into one
instance of the summed width (every capacitor kept, diffusion areas left
out). signoff's ``extracted`` key takes a project's own netlist that
matches the schematic and holds at least half of Magic's capacitance. A
merged netlist of that kind, with the diffusion areas kept, is not built. The benches without the divider also ran 5 to 30 % longer
than in section 15, which is this machine's spread from one run to the
next. No bench was made cheaper in this work, and the cut that design
review R35 names is still the one that would bring the total down.

The table gives each bench's wall time in the run of c61987d, from its run
folder's creation to its last log.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
     - Note
   * - model
     - 3087
     - 3087
     - 3110
     - at nice 10; ends last
   * - loop
     - 2817
     - 2748
     - 2834
     -
   * - bank_step
     - 1502
     - 1412
     - 1330
     -
   * - vco
     - 766
     - 772
     - 1148
     -
   * - logic
     - 328
     -
     -
     - runs once
   * - sampler_load
     - 333
     - 305
     - 310
     -
   * - bank_carry, detector, dead_zone
     - 287, 195, 178
     - 272, 168, 154
     - 237, 205, 141
     -
   * - tank_hold (-40 °C)
     - 124
     - 137
     - 119
     -
   * - cml_div4 (drawn divider's configuration)
     - 90
     - 72
     - 110
     -

17. Sign-off run with the merged divider, the flow and the fallback budget
--------------------------------------------------------------------------

The decks of ``signoff/esspel.toml`` now take the drawn divider's
extraction with the parallel fingers and halves of each device merged into
one instance (``make merged``, ``layout/merge_fingers.py``), 56 instances
where Magic writes 143, with every capacitor kept. Run side by side on the
same tree at tt, the ``vco`` bench took 133 CPU seconds on the merged
netlist against 156 on Magic's, with the same figures to four digits, and
the divider's own ``cml_div4`` bench took 42 CPU seconds against 82 (the
two at loads of about 8 and 9). The loop bench's twins, where the divider
is a small part of the deck, moved little.

The same run gained the ``flow`` bench (the stock flow on two cores and a
derated OpenSTA run at each of two corners, 6 min 46 s of CPU alone), the
model bench's fallback budget (about 23 CPU seconds a corner) and fallback
cold start (42 CPU seconds a corner, beside the ramps), and the ``vco``
bench's supply pushing (about 50 CPU seconds a corner).

The sign-off run of a clean clone of commit d99f74f took 61 min 57 s and
22401 CPU seconds (373 CPU-min), while two other simulations shared the
machine for most of it. Its ``flow`` bench was stopped at its 15-minute
bound beside the other benches, and its ``settling_table`` row failed at tt
(1.92 ps), because the bank settling had been fitted on Magic's netlist. The
bound is now 40 minutes, and the table was refitted by ``make settling`` on
the merged netlist.

The sign-off run of a clean clone of commit a265edb (``.ci/run`` on 8
cores, with one other simulation of about three processes on the machine
for its first 30 minutes) took 49 min 2 s and exited 0. The drawn divider's
configuration ended SIGNOFF PASS, and the second configuration SIGNOFF
OPEN with every failure on its ``signoff/pending``: 2609 s for the spec
check and the faults check 3 of 3 caught. ``/usr/bin/time`` around the whole
``.ci/run`` read 20408 s of user and 619 s of system CPU time, 350 CPU-min in
all, against 396 CPU-min for the run of 585251e (section 16), although the
run holds three more benches' work.

The table gives each bench's wall time in that run, from its run folder's
first file to its last.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
     - Note
   * - model
     - 2599
     - 2586
     - 2607
     - at nice 10; ends last
   * - loop
     - 2313
     - 2251
     - 2319
     -
   * - bank_step
     - 1123
     - 957
     - 756
     -
   * - vco
     - 777
     - 743
     - 991
     -
   * - flow
     - 655
     -
     -
     - runs once
   * - logic
     - 304
     -
     -
     - runs once
   * - sampler_load
     - 238
     - 229
     - 242
     -
   * - bank_carry, detector, dead_zone
     - 203, 178, 139
     - 196, 158, 128
     - 149, 211, 99
     -
   * - tank_hold (-40 °C)
     - 70
     - 64
     - 76
     -

The reference spur bench (``esspel/spur.py``) is not in this run. It takes
about 380 CPU seconds a run at tt, and its rows would run it 13 times, about
83 CPU-min (``doc/loop_runs.rst``, section 9).

18. Sign-off run of commit 51b5d43
----------------------------------

The sign-off run of a clean clone of commit 51b5d43 (``.ci/run`` on 8
cores, nothing else running) took 41 min 48 s and exited 0, with 546
pytest cases passed. The drawn divider's configuration ended SIGNOFF PASS,
and the second configuration SIGNOFF OPEN with every failure on its
``signoff/pending``: 2205 s for the spec check and 139 s for the faults
check (3 of 3 caught). ``/usr/bin/time`` around the whole ``.ci/run`` read
17870 s of user and 567 s of system CPU time, 307 CPU-min in all, against
350 CPU-min for the run of a265edb (section 17), which had another
simulation on the machine for its first 30 minutes. The two runs hold the
same benches (the spur bench, which no row reads, is not run), so the
difference is mostly this machine's spread from one run to the next.

The load stood at 30 to 48 runnable processes on the 8 cores from the 13th
to the 38th minute. The CPU time of each ngspice process, sampled every
3 seconds by its run folder from the 9th minute to the end (the first
minutes' block decks are missing), gave 7184 CPU seconds to the three
corners of the ``loop`` bench, 3880 to the ``model`` bench, 1664 to
``bank_step``, 846 to ``vco`` (its first minutes missing) and 777 to the
three faults. At tt the loop bench's runs took, in CPU seconds: the held,
stepped and carry twins 400, 413 and 415, the settling run 371, the preset
check 220, the open run that reads the deck's offset 112, the twins'
opening 101, and the block decks and tunings that the model bench runs
too (detector, dead zone, window and step tunings) about 200 more besides
those of the first minutes. The model bench at tt ran the same block decks,
preset probes and tunings for about 460 CPU seconds.

The table gives each bench's wall time in that run, from its run folder's
first file to its last.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
     - Note
   * - model
     - 2202
     - 2195
     - 2202
     - at nice 10; ends last
   * - loop
     - 1975
     - 1878
     - 1983
     -
   * - bank_step
     - 899
     - 764
     - 660
     -
   * - vco
     - 612
     - 515
     - 838
     -
   * - flow
     - 571
     -
     -
     - runs once
   * - logic
     - 293
     -
     -
     - runs once
   * - sampler_load
     - 240
     - 196
     - 215
     -
   * - detector, bank_carry, dead_zone
     - 174, 160, 141
     - 161, 145, 97
     - 173, 138, 94
     -
   * - tank_hold (-40 °C)
     - 66
     - 62
     - 60
     -

19. Sign-off run with the fallback twins and the shared decks
-------------------------------------------------------------

The loop bench now runs two fallback twins and their opening at each
corner (``doc/loop_runs.rst``, section 10), and the loop and model benches
of one sign-off run no longer run the same deck twice at a corner: the
coarse and preset probes, the block benches (detector, dead zone, divider
path, PFD, loop filter, helper pump, pulser) and the window and step
tunings run once, in whichever bench reaches them first, and the other
takes a copy of the run folder (``doc/loop_runs.rst``, section 5). The
model bench's runs start at nice 10, save the probes and placing decks that
the loop bench waits for, where the whole bench ran at nice 10 before.

Run by hand side by side at tt with the sign-off run's corner files, the
model bench printed the same figures as in the sign-off run of 51b5d43,
every one to the printed digit, in 8 min 52 s and 1028 CPU seconds, and
the loop bench the same sampling figures in 21 min 22 s and 2700 CPU
seconds.

The sign-off run of a clean clone of commit 090aa51 (``.ci/run`` on 8
cores, nothing else running) took 42 min 5 s and exited 0. The drawn
divider's configuration ended SIGNOFF PASS, and the second configuration
SIGNOFF OPEN with every failure on its ``signoff/pending``: 2203 s for the
spec check (74 of 78 items, the three fallback rows among those passed)
and 151 s for the faults check (3 of 3 caught). ``/usr/bin/time`` around
the whole ``.ci/run`` read 17922 s of user and 563 s of system CPU time,
308 CPU-min in all, against 307 CPU-min for the run of 51b5d43 (section
18), which had neither the fallback twins nor the shared decks.

The CPU time of each ngspice process, sampled every 3 seconds by its run
folder over the whole run, came to 17545 CPU seconds. By bench and corner
(tt, ``ss_hot``, ``ff_cold``) it gave: loop 2918, 2962 and 3276; model
1218, 976 and 936; bank_step 643, 572 and 498; vco 248, 243 and 323;
logic 255; the three faults 365 (sscp_half_gm), 251 (drift_direction) and
228 (coarse_unit_half). At tt the loop bench's runs took: held, stepped
and carry twins 504, 415 and 478; fallback held and stepped twins 288 and
278 and their opening 108; settling run 347; preset check 202; offset run
100; twins' opening 102. The model bench at tt ran the shared decks for
itself (detector 136, dead zone 63, window tunings 94, preset and coarse
probes 103) and the loop bench took copies of them, and its three
temperature ramps took 136 to 142 CPU seconds each. The sampler misses
processes shorter than 3 seconds, so these figures are lower bounds.
The ``bank_carry`` bench's four oscillator probes turned out to be the
same decks as the ``bank_step`` bench's at the same corner, so they too run
once: ``bank_carry`` waited for them and took copies, and its own runs
took about 40 CPU seconds a corner where they took about 108 in the run of
51b5d43.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
     - Note
   * - model
     - 2192
     - 2193
     - 2201
     - ends last
   * - loop
     - 2002
     - 1945
     - 2002
     - with the fallback twins
   * - bank_step
     - 774
     - 599
     - 552
     -
   * - vco
     - 547
     - 522
     - 706
     -
   * - flow
     - 529
     -
     -
     - runs once
   * - logic
     - 297
     -
     -
     - runs once
   * - sampler_load
     - 203
     - 143
     - 157
     -
   * - detector, dead_zone
     - 157, 125
     - 176, 117
     - 201, 92
     -
   * - bank_carry
     - 578
     - 303
     - 123
     - waits for the bank_step bench's four oscillator probes, which are the same decks, and takes copies of them; its own ngspice runs took about 40 CPU seconds a corner
   * - tank_hold (-40 °C)
     - 95
     - 92
     - 91
     -

20. Sign-off run with the IP's decoupling
-----------------------------------------

Commit b81930f adds the IP's supply decoupling (``circuits/decap.spice``)
to ``esspel_top`` and to the spur deck, and keeps the spur deck's gmin
stepping; the spur bench is still outside the sign-off run. The sign-off
run of a clean clone of commit db3d395, which holds it, (``.ci/run`` on 8
cores, nothing else running) took 41 min 45 s and exited 0, with 560
pytest cases passed: the drawn divider's configuration SIGNOFF PASS, and
the second SIGNOFF OPEN with every failure on its ``signoff/pending``,
2207 s for the spec check (74 of 78 items) and 131 s for the faults check
(3 of 3 caught). ``/usr/bin/time`` read 17913 s of user and 549 s of
system CPU time, 308 CPU-min in all, as in section 19. Every row's figure
(the datasheet's results table, generated again from this run), every
figure of the README's results table and the loop bench's fallback, spur
and power figures are the same to the printed digit as in the run of
090aa51: across the loop decks' ideal supply the decoupling changed none
of them. The other printed figures were not compared. The
benches' wall times were within 40 s of section 19's (model 2201, 2197 and
2205 s; loop 1995, 1954 and 1986 s; bank_step 810, 616 and 595 s; vco
545, 531 and 706 s at tt, ``ss_hot`` and ``ff_cold``).

21. Sign-off run of commit 47d872b
----------------------------------

Commit 3fcd036 changes no deck: it joins the two twins' opening runs into one
helper, the two nice prefixes into one, and takes the fallback twins' clear
time from their edges. The sign-off run of a clean clone of commit 47d872b
(``.ci/run`` on 8 cores, nothing else running) took 42 min 52 s and exited
0, with 560 pytest cases passed: the drawn divider's configuration SIGNOFF
PASS, and the second SIGNOFF OPEN with every failure on its
``signoff/pending``, 2271 s for the spec check (74 of 78 items) and 134 s
for the faults check (3 of 3 caught). Every row's figure is the same as in
the runs of 090aa51 and db3d395 (the results table generated from it is
unchanged). ``/usr/bin/time`` read 18396 s of user and 549 s of system CPU
time, 316 CPU-min in all.

The CPU totals of the last four runs are 307 (51b5d43), 308 (090aa51), 308
(db3d395) and 316 CPU-min (47d872b). The last two ran the same decks, so
their 8 CPU-min apart is this machine's spread from one run to the next.
The total has not fallen: the decks that benches now share (section 19)
took out about as much as the fallback twins added, and no other bench was
made cheaper. A machine with fewer cores would take the sign-off run
longer by the same total; a cut that would lower it is still open (for
example the loop bench's three opening runs of 32 ns each, at two VTUNEs
and in two modes, which start the same oscillator from the same state),
and the spur bench, which the sign-off run does not hold yet, would add
about 70 CPU-min.

22. Bank units simulated as one
-------------------------------

Every deck that the project's scripts build around the oscillator (the
loop bench's transistor twins, openings and preset check, the spur bench,
the oscillator probes, the ``bank_step`` twins and the jitter budget's
oscillator runs) now simulates each bank with its units joined by their
code-line driver (``esspel/merged_banks.py``). The deck drives its code
lines from a few drivers, one for each level and one more for the lines
that a step moves, so every unit on one driver sees the same voltages at
every terminal. Those units are written once, on the first unit's nodes and
code line, with the count as the instance multiplier ``m`` of each kit
transistor and MIM capacitor and as the kit's mismatch multiplier ``mult``;
the kit's poly resistors take no multiplier, so the fine units' plate
resistors are repeated. A unit whose devices differ from the others (as
under the ``coarse_unit_half`` fault) stays on its own. The banks of the
product netlist, ``circuits/bank_coarse.spice`` and
``circuits/bank_fine.spice``, are unchanged, and the plain deck benches
(``vco``, ``sampler_load``, ``tank_hold``), which read inner unit nodes or
take their cells from signoff, still simulate all 126 units.

The joined units give the same currents and charges as the units they
replace. Checked on kit devices alone (ngspice, tt), an nfet with ``m=3``
drew the same current as three in parallel, to the printed digit, and gave
the same output noise at 1 kHz to 1 MHz, and a MIM capacitor with ``m=3``
three times the admittance; a high-poly resistor with ``m=3`` or
``mult=3`` drew the current of one, which is why the resistors are
repeated. The spur bench's locked run at tt (48 ns, code 22, schematic
with the extracted divider), run alone on this machine once with all
units and once joined, took 142.2 and 51.4 CPU seconds, and its tank
crossings agreed within 1.5e-6 ps and VTUNE within 5e-6 mV over the whole
run. With the joined banks, ``signoff sim`` of the ``bank_step`` bench at tt
printed every figure as in the sign-off run of 090aa51 to the printed digit
(carry excursion 10.16 ps, fine excursion 4.255 ps, settling table gap 0),
and the ``loop`` bench at tt met every row with figures within the
numerical noise of the twin differences: hold spread 0.3733 against
0.3712 ps, carry peak 11.46 against 11.47 ps, fallback hold 0.4531 against
0.4533 ps, step error 2.114 against 2.105 %, and lock error, power and the
whole deck's spur unchanged (0.3448 ps, 22.52 mW, -62.86 dBc).

Under mismatch, a joined transistor or capacitor draws one sample with the
spread of the mean of its count, where the units it stands for would each
draw their own; the sample differs, its spread does not. Only the spur
bench's mismatch samples run on joined banks.

23. Sign-off run of commit 74978bc
----------------------------------

Commit 74978bc brings in the joined bank units (section 22) and the spur
rows: the ``spur`` bench at the three corners and over ten mismatch samples
at tt, and the ``spur_duty`` bench at the three corners. It ran on another
machine of the same kind as sections 17 to 21 (8 cores, AMD EPYC), which
runs the same decks about twice as slow under the sign-off run's load: the
``vco`` bench, whose deck this commit does not touch, took 534, 529 and
668 CPU seconds at tt, ``ss_hot`` and ``ff_cold`` against 248, 243 and 323
in the run of 090aa51 (section 19), and the spur bench's locked run at tt
took 142.2 CPU seconds alone where it had taken 106.1 on the earlier
machine.

The sign-off run of a clean clone of commit 74978bc (``.ci/run`` on 8
cores) took 1 h 11 min 9 s and exited 1. The drawn divider's configuration
ended SIGNOFF PASS. The second ended SIGNOFF FAIL: 77 of 80 items passed
in its spec check, which took 3838 s, and its faults check caught 3 of 3
in 184 s. The failure beside the two open rows was ``ref_spur_mismatch``,
which three of its ten samples could not judge (``doc/failures.rst``,
section 17). ``/usr/bin/time`` read 29174 s of user and 529 s of system
CPU time, 495 CPU-min in all. Three spur chains of those samples, run by
hand at nice 5 to try the fixes, and eight runs of the held twin's deck
to find its stop shared the machine with the last 45 minutes of the run,
about 35 CPU-min that the count above leaves out.

signoff filled its 12 jobs in the order of the rows, so the ``vco`` bench
and thirteen runs of the ``spur`` bench started first, and the loop and
model benches, whose serial runs end the spec check, started 10 to 12
minutes after them (09:43:50 to 09:45:57, against 09:33:23). The ``make
test`` of the next commit gives signoff three jobs a core, and the spur
chain runs at nice 10, save the preset's probes that the loop bench shares.

The CPU time of each ngspice process, sampled every 2 seconds by its run
folder, came to the figures below (CPU seconds at tt, ``ss_hot`` and
``ff_cold``, with a load average of 16 to 34 over the run).

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 40

   * - Bench
     - tt
     - ``ss_hot``
     - ``ff_cold``
     - Note
   * - loop
     - 3695
     - 3445
     - 3680
     - 9156 in all in the run of 090aa51 on the earlier machine
   * - model
     - 1490
     - 1432
     - 1508
     - 3130 in all in the run of 090aa51
   * - spur
     - 408
     - 400
     - 409
     - and 3435 for the ten samples, three of which stopped, and eleven
       held twins that ran twice
   * - spur_duty
     - 479
     - 430
     - 484
     - the four duty runs; the 50 % chain is the spur bench's
   * - vco
     - 534
     - 529
     - 668
     - deck unchanged, 814 in all in the run of 090aa51
   * - bank_step
     - 331
     - 350
     - 396
     - 1713 in all in the run of 090aa51
   * - sampler_load
     - 310
     - 278
     - 287
     - plain deck, all 126 units

The three faults took 491 (``sscp_half_gm``), 309 (``drift_direction``)
and 109 CPU seconds (``coarse_unit_half``) over their corners, against 365,
251 and 228 in the run of 090aa51; the last one's bank runs on joined units.

24. Sign-off run of commit 029fe6e, stopped
-------------------------------------------

Commit 029fe6e adds the spur chain's fixes (``doc/failures.rst``, section
17), runs the chain at nice 10 save the preset's probes, and gives signoff
24 jobs. In its sign-off run (``.ci/run`` of a clean clone) the loop and
model benches started with the first jobs, and the loop bench's settling
runs took 1017, 1094 and 1081 s of wall time at tt, ``ss_hot`` and
``ff_cold``. The spur bench's thirteen chains, starved at nice 10 while
the loop, model and vco benches ran, had reached their held twins when all
thirteen were gone 30 minutes after they started, with empty logs, the
bench's limit of 30 minutes. The run was stopped by hand 47 minutes in,
since its spur rows could no longer be judged, and commit fb41509 gives
both spur benches 100 minutes.

25. Sign-off run of commit fb41509
----------------------------------

The sign-off run of a clean clone of commit fb41509 (``.ci/run`` on the 8
cores of the machine of sections 23 and 24) took 1 h 12 min 48 s and
exited 0, with 571 pytest cases passed: the drawn divider's configuration
SIGNOFF PASS, and the second SIGNOFF OPEN with every failure on its
``signoff/pending``, 3870 s for the spec check (78 of 80 items, every spur
row among those passed) and 245 s for the faults check (3 of 3 caught).
``/usr/bin/time`` read 31683 s of user and 591 s of system CPU time, 538
CPU-min in all. Nothing else ran on the machine. The per-process CPU
sampler of sections 19 and 23 did not run, so the table below gives each
bench's wall time at each corner, from the first to the last file written
in its run folder, with up to 40 processes running at once.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ``ss_hot`` (s)
     - ``ff_cold`` (s)
     - Note
   * - model
     - 3819
     - 3814
     - 3824
     - at nice 10 save the shared decks; ends last
   * - spur_duty
     - 3866
     - 3845
     - 3857
     - at nice 10, waits for the spur bench's 50 % chain
   * - loop
     - 3170
     - 3242
     - 3186
     - probes and offset run 337 to 367 s, preset check 409 to 439 s,
       settling run 1256 to 1380 s, twins 1330 to 1403 s
   * - vco
     - 1049
     - 1010
     - 1174
     - all 126 units
   * - sampler_load
     - 456
     - 367
     - 796
     - all 126 units
   * - bank_step
     - 272
     - 232
     - 241
     - joined units
   * - logic, flow
     - 455, 1009
     -
     -
     - run once

The spur chain printed its own CPU time: 217, 238 and 214 CPU seconds at
tt, ``ss_hot`` and ``ff_cold`` (the preset's probes were the loop and
model benches' runs), 357 to 435 for each mismatch sample, 3761 over the
ten, and 521 to 542 for the four duty runs of each corner.

The total does not compare with the 316 CPU-min of the run of 47d872b
(section 21), which ran on a machine about twice as fast under this load
(section 23). On this machine the run took 1 h 13 min, past the 45
minutes that the project holds the sign-off run to. On the earlier
machine's scale, with the vco bench's unchanged decks as the measure
(1731 against 814 CPU seconds in the run of 74978bc), the 538 CPU-min of
this run correspond to about 250 CPU-min, against 316 for the run of
47d872b, which had no spur rows; that estimate was not run. The loop
bench's settling runs, which the joined banks do not touch, and the spur
bench's ten samples are now the largest shares.

26. Sign-off run of commit c836a60
----------------------------------

The sign-off run of a clean clone of commit c836a60, the oscillator with its
low-Vt PMOS pair and the ``tank_start`` bench (``.ci/run`` on the 8 cores of
the machine of section 25), took 51 min 58 s and exited 2, with 588 pytest
cases passed: the drawn divider's configuration SIGNOFF PASS, and the second
SIGNOFF FAIL, 2731 s for the spec check (80 of 82 items) and 178 s for the
faults check (2 of 3 caught). The two failed items were the pending row of
``model_agreement``, which the run met at every corner, and the fault
``coarse_unit_half`` (``doc/failures.rst``, section 13). ``/usr/bin/time``
read 22132 s of user and 636 s of system CPU time, 379 CPU-min in all.
Nothing else ran on the machine. The table gives each bench's wall time at
each corner, from the first to the last file written in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 36

   * - Bench
     - tt (s)
     - ``ss_hot`` (s)
     - ``ff_cold`` (s)
     - Note
   * - model
     - 2683
     - 2680
     - 2686
     - at nice 10 save the shared decks; ends last
   * - spur_duty
     - 2727
     - 2707
     - 2727
     - at nice 10, waits for the spur bench's 50 % chain
   * - loop
     - 2052
     - 1973
     - 1985
     -
   * - vco
     - 697
     - 695
     - 813
     - all 126 units
   * - sampler_load
     - 672
     - 639
     - 342
     - all 126 units
   * - tank_start
     - 147
     - 222
     - 227
     - at 1.71 V and -40 °C; two runs at tt, four elsewhere
   * - bank_step
     - 102
     - 104
     - 110
     - joined units
   * - logic, flow
     - 328, 621
     -
     -
     - run once

The ``tank_start`` runs printed 1283 CPU seconds in all, 21 CPU-min or
about 6 % of the run. The total fell from the 538 CPU-min of section 25,
but the two runs compare only loosely: the vco bench, whose decks changed
only in the oscillator, took 695 to 813 s of wall time here against 1010 to
1174 s there, so most of the fall lies in the machine's load, not in the
decks.

The sign-off run of a clean clone of commit 308ba08, which differs from
c836a60 in the re-aimed fault, the open list and the documents alone, took
44 min 41 s and exited 0, with 588 pytest cases passed: the drawn divider's
configuration SIGNOFF PASS, and the second SIGNOFF OPEN with every failure
on its ``signoff/pending``, 2351 s for the spec check (80 of 81 items, the
open one ``sampler_load_balance``) and 145 s for the faults check (3 of 3
caught). Every row's figure at every corner equals that of the run of
c836a60. ``/usr/bin/time`` read 19110 s of user and 565 s of system CPU
time, 328 CPU-min in all, and the ``tank_start`` runs printed 991 CPU
seconds.

Commit e44cd46 changes ``deck()`` and the ``tank_start`` bench only in how
the bench's levels and kick reach the deck, and every deck it writes is
byte-identical to those of 308ba08. The sign-off run of a clean clone of it
exited 0 after 1 h 2 min 25 s, with 588 pytest cases passed, SIGNOFF PASS
and SIGNOFF OPEN as above (3365 s for the spec check, 80 of 81 items, and
191 s for the faults check, 3 of 3 caught), and every row's figure equal to
those of the two runs before. ``/usr/bin/time`` read 26902 s of user and
701 s of system CPU time, 460 CPU-min, and the ``tank_start`` runs printed
1519 CPU seconds. Nothing else ran on the machine. With the same decks the
run took 40 % more CPU time than that of 308ba08, the loop and model benches
20 % more wall time and the vco bench 5 %, so on this machine a run's CPU
total moves by that much from run to run, and the last run did not end
within 45 minutes.

Commit a06cec9 changes documents and the reasons in ``signoff/pending``
only. The sign-off run of a clean clone of it exited 0 after 54 min 39 s,
with 588 pytest cases passed, SIGNOFF PASS and SIGNOFF OPEN as above
(2890 s for the spec check, 80 of 81 items, and 182 s for the faults check,
3 of 3 caught), and every row's figure equal to those of the run of
e44cd46. ``/usr/bin/time`` read 23418 s of user and 625 s of system CPU
time, 401 CPU-min, and the ``tank_start`` runs printed 1098 CPU seconds.
Nothing else ran on the machine. The same decks have now taken 328, 460
and 401 CPU-min and 44 min 41 s to 1 h 2 min 25 s, so this run too did not
end within 45 minutes.
