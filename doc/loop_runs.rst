.. ==============================================================================
.. loop_runs.rst                 Closed-loop runs and their figures
.. ==============================================================================

Closed-loop runs
================

1. Design
---------

A warm start with a 20 ps phase error settles with the tail of the filter
zero, about 126 ns, so the whole transistor deck needs about 0.8 µs at tt.
At 29 s of set-up and 2.8 CPU-s per simulated ns that is over 30 minutes a
corner. The ``loop`` bench therefore uses the two runs that the
specification allows in its place, run side by side on two cores:

* The settling run holds the IP with its oscillator (vco_core, varactor,
  banks and coil) and its dividers (cml_div4, d2s, tspc_div8) replaced by the
  behavioural carrier ``vco_carrier``. Every other block of ``esspel_top`` is
  on transistors and is copied unchanged from the top level. It starts from
  the warm start with the 20 ps phase error and runs until settled.
* The transistor run is the whole transistor deck started in lock, with the
  phase step at its start, for 20 reference cycles.

Both runs take the same warm-start codes and the same preset VTUNE. The
output buffer is left out of the settling run, because its load on the tank
is part of the oscillator fit.

2. Warm start
-------------

The codes and the preset VTUNE come from probes of the oscillator alone
(``esspel.oscillator``): ``vco.spice`` with its bias, the coil and the tank
loads of the IP (the sampler with its dummy, the CML divider and the output
buffer with 150 fF pads), as in the ``vco`` bench. Each probe starts with
the tank held 0.1 V apart about its running common mode (0.62 of VDD), runs
12 ns and is read over its last 4 ns (``doc/bench_times.rst`` section 5). A
probe whose tank amplitude falls by more than 10 % over the read, or stays
under 0.3 V, fails instead of giving a frequency.

The coarse code follows from two probes (codes 16 and 48 at VTUNE = VDD/2)
by the LC law, and when that code's centre lies more than half a code step
from the target its neighbour is probed too. Three probes at 0.8, 0.9 and
1.0 V then give a parabola of frequency against VTUNE, whose root at 32
times the reference is the preset. The probes of each step run as
concurrent sessions of one probe. The loop model's centre frequency and gain
come from the same three probes, its window-edge gains from one session of
four probes at 0.6, 0.7, 1.1 and 1.2 V, and its code steps from one probe
each.

The whole deck runs faster than the oscillator alone at the same VTUNE,
because its bias rails and tank loads differ (7.1 MHz at tt, ``loop`` bench,
schematic). A run of the whole deck with the loop open to 30 ns reads this
offset over its last 4 ns, and the preset is moved by the offset over the
probe gain. Both runs start from the moved preset, and the carrier is fitted
to give 5.0 GHz there. The same offset run places the reference of the
transistor run (section 4.1).

3. Settling run
---------------

3.1 Behavioural carrier
~~~~~~~~~~~~~~~~~~~~~~~

``model/vco_carrier.va`` is compiled by OpenVAF (``make model``). It
integrates the excess phase against 5.0 GHz from VTUNE, drives COIL_P and
COIL_N through a resistance that stands for the tank, so the sampler's charge
moves the tank voltage, and gives the divided edge from the total phase over
32, one divider delay late, into the transistor PFD. The divider output is
held low while DRST is asserted. Its parameters are set at each corner as
listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Parameter
     - Unit
     - Source
   * - f_preset, v_preset
     - Hz, V
     - 5.0 GHz at the moved preset VTUNE (section 2)
   * - kv, kv_slope
     - Hz/V, Hz/V²
     - gain and its slope at the preset, from the probe parabola
   * - amplitude, v_common
     - V
     - differential peak and common mode of the tank, mean of the probes
   * - r_tank
     - Ω
     - 190 per side, half the coil's parallel resistance at 5.0 GHz
   * - div_delay
     - s
     - ``d2s_delay_ps`` of the cml_div4 bench plus the TSPC latency of the
       divider bench
   * - div_phase
     - cycles
     - places the divided edge one divider delay after the tank edge
       nearest to the buffered reference edge

3.2 Run length
~~~~~~~~~~~~~~

The run is paused and checked in counted chunks. The first check is 60
reference cycles after the loop closes, and each further chunk is 10
reference cycles, up to 24 chunks. At each check the excess phase is read 20
reference cycles apart, and the run ends once it has moved by less than
0.2 ps. ``settled`` is printed as 0 when the last chunk is reached first.

4. Transistor run
-----------------

The reference starts at 30 ns (START), placed so that the first sample finds
the oscillator 20 ps ahead of its lock point, which lies at the detector null
from the sampling edge. The divider leaves reset its own latency plus 0.4 ns
ahead of the buffered reference edge. The run ends 0.15 of a reference cycle
after the 20th reference cycle, which is past the last count window.

Each reference cycle's phase error is the circular mean of its tank edges
against the grid of 32 points a reference period. The count windows are
shifted from the reference edges by the run's own lock point plus half a
tank period, so a tank edge near a reference edge is counted once.

The model comparison starts the model from the deck's own frequency error at
the step, read over the first reference cycle of the run. It is the tank
frequency against 32 times the reference, less the preset gain times the mean
departure of VTUNE from the preset over that cycle. The open run before the
reference cannot give it, because the reference loads the tank only from its
first edge. The tank runs about 2.4 MHz slow at tt while REF is high, when
the sampler's dummy switch holds its capacitor on the tank.

4.1 Placement
~~~~~~~~~~~~~

The placement needs the tank's phase at START in the whole deck at the moved
preset, and the delays from the generator edge to the buffered reference and
to the sampling edge. The offset run gives all three. Its reference starts at
START as in the transistor run, so the delays are read from its first
reference edge. Its tank line (a line through its rising crossings over the
last 4 ns before START) is moved to the preset. Both runs start from the same
tank imbalance at time zero, so at START the transistor run's tank lags the
offset run's by the offset times START, 0.19 of a tank cycle at tt. The moved
line runs at 5.0 GHz from there.

The bench used to read the line from a second open-loop run of the whole
deck at the moved preset (the phase run), which lengthened the chain of
section 5 by one whole-deck run. The table below compares the moved line with
that run's line, read offline from the offset and phase runs of the sign-off
run of commit 95c3003 (``loop`` bench, schematic). The crossing error is the
moved tank crossing after the first sampling edge less the one of the phase
run. The start shift is the resulting move of the reference start, which
also holds the change of the sampling delay between the two runs.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - whole_deck_offset_mhz
     - 6.43
     - 3.17
     - 6.98
   * - phase run against 5.0 GHz (MHz)
     - +0.21
     - +0.01
     - +0.18
   * - crossing error (ps)
     - +1.57
     - -0.10
     - -0.67
   * - reference start shift (ps)
     - +1.81
     - -0.74
     - -0.54

The placement stays within 3 ps of the phase run's at every corner, which is
enough because the model comparison starts from the step that the
transistor run measures. Most of the error at tt is the moved deck's own
residual, since it runs 0.21 MHz fast rather than at 5.0 GHz, which adds
1.2 ps over 30 ns.

5. Run order
------------

The bench's length is set by one chain of runs: the coarse probe session,
the preset probe session, the offset run and the transistor run. The
settling run, with its own open-loop run, runs beside the transistor run,
and a pool of five workers runs the block benches and the tuning sessions of
the model comparison. The pool's runs start at nice 10, so that the chain
keeps its cores on a saturated machine. The detector, divider and cml_div4
benches keep normal priority, because the transistor and settling runs
cannot be placed before their figures are known. The settling run keeps
normal priority too. It takes about as long as the transistor run and the
step record needs its lock point, so at nice 10 it set the end of the bench
(section 8.2).

The whole deck runs with KLU. The offset run at tt gave the same tank line,
delays, VTUNE and supply power to the printed digit as with the default
solver, in 100.3 CPU-s against 116.5 (the offset run's deck of the ``loop``
bench at tt, schematic, run outside the bench with each solver).

6. Figures
----------

The bench prints the figures below. Each figure belongs to one run.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Figure
     - Run
     - Meaning
   * - lock_error_ps
     - settling
     - largest tank edge error against the 32 × reference grid over the
       last 20 reference cycles, about its circular mean
   * - settled, settling_end_us
     - settling
     - 1 when the drift check ended the run, and the time it ended
   * - settling_drift_ps
     - settling
     - per-cycle phase change over the last 20 reference cycles
   * - settling_initial_error_ps
     - settling
     - phase error of the first cycle against the settled lock point
   * - lock_point_ps
     - settling
     - settled phase against the grid, positive when the tank leads
   * - power_mw
     - transistor
     - mean supply power over the 20 reference cycles
   * - count_errors
     - transistor
     - reference cycles of the 20 that do not hold exactly 32 tank cycles
   * - correction_sign
     - transistor
     - +1 when the error has moved toward the lock point 5 reference cycles
       after the step
   * - step_end_slope_ps
     - transistor
     - change of the error per cycle over the last 5 cycles, which shows a
       residual frequency offset of the preset
   * - step_first_ps, step_last_ps
     - transistor
     - phase error of the first and last cycle against the lock point
   * - step_frequency_offset_mhz
     - transistor
     - frequency error of the deck at the preset over the first cycle,
       positive when the tank runs fast
   * - step_error_pct
     - transistor, model
     - largest per-cycle gap between the model, started from the measured
       step and frequency error, and the transistor record, as a share of
       the measured step

The transistor run also writes ``step_record.txt`` in its run folder, with
the lock point in its first line, the frequency error in its second, and then the sampling instant and the phase
error (positive when the tank leads) of each of the 20 cycles.

7. Whole transistor settle
--------------------------

``make lock`` runs the bench ``lock_whole`` at tt, and ``make lock-corners``
runs it at tt, ss_hot and ff_cold in turn. It takes the same warm start and
placement as the transistor run, runs the whole transistor deck to 0.8 µs in
chunks of 50 ns, prints the time reached after each chunk, and exits 0 when
the lock error over the last 20 reference cycles is within 2 ps. No row reads
it. ``STOP`` sets another end time in seconds, for example
``make lock CORNER=ss_hot STOP=1.2e-6``. The bench ``loop_settling`` runs
the warm start and the settling run alone, and the bench ``oscillator``
prints the oscillator-alone preset. No row reads either of them.

8. Results
----------

The figures below come from the ``loop`` bench on the schematic, one corner
at a time on a shared machine, with the oscillator and dividers of the
settling run behavioural. The wall time is that of the whole bench, with two
ngspice runs at a time.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - lock_error_ps
     - 0.369
     - 0.942
     - 0.635
   * - settling_end_us
     - 0.606
     - 0.606
     - 0.542
   * - settling_initial_error_ps
     - 13.05
     - 20.51
     - 11.49
   * - power_mw
     - 19.38
     - 17.89
     - 20.09
   * - count_errors
     - 0
     - 0
     - 0
   * - step_first_ps
     - 11.36
     - 10.73
     - 10.19
   * - step_last_ps
     - -18.41
     - -13.48
     - -9.80
   * - step_end_slope_ps
     - -1.08
     - -0.67
     - -0.58
   * - correction_sign
     - +1
     - +1
     - +1
   * - step_error_pct
     - 36.6
     - 35.6
     - 28.5
   * - whole_deck_offset_mhz
     - 7.08
     - 3.58
     - 8.05
   * - wall time (min)
     - 20.5
     - 19.5
     - 20.3

At tt the bench printed the correction sign over the last cycle against the
first (-1), and the value above follows from its step record. Its offset run
ran after the oscillator probes rather than beside the placing block
benches, which does not change a figure. The step_error_pct values above
come from an earlier comparison that did not read the model cycle by cycle.
The whole transistor settle (``make lock``, ``make lock-corners``) has not
been run yet.

8.1 Model agreement
~~~~~~~~~~~~~~~~~~~

The model now starts from the measured frequency error. The table below gives
the transistor record and the gap, from the ``loop`` bench on the schematic.
At tt the frequency error and the gap were computed offline from the stored
run of the bench before the change, whose transistor record is unchanged. At ff_cold the bench ran with the change, and the gap
with the model started on frequency was recomputed offline from the same
run. The bench has not been run at ss_hot with the change.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22

   * - Figure
     - tt
     - ff_cold
   * - step_first_ps
     - 9.55
     - 8.59
   * - step_last_ps
     - -15.88
     - -12.20
   * - step_end_slope_ps
     - -1.16
     - -0.75
   * - step_frequency_offset_mhz
     - -1.36
     - -1.73
   * - step_error_pct, model started on frequency
     - 149.9
     - 121.3
   * - step_error_pct, model started from the measured error
     - 73.5
     - 85.2
   * - wall time (min)
     - 24
     - 21

The sign-off run of commit 95c3003 read 76.7, 315.1 and 82.1 % at tt, ss_hot
and ff_cold, with frequency errors of -1.36, -0.17 and -1.72 MHz (``loop``
bench, schematic against the model). The ss_hot figure has not been analysed.

The gap still misses its row of 20 %. After the first cycle the deck keeps
slowing by about 0.08 MHz a reference cycle at tt, which is more than the
pump's saturated charge can follow (about 1 mV of VTUNE, or 0.06 MHz, a
cycle), so its phase error runs on past the lock point while the model's
returns. Section 10 of the failure list records each try.

8.2 Chain without the phase run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the ``loop`` bench at tt (schematic) before and after
the phase run was dropped. The earlier run is that of commit 097f388, on this
machine with no limit on its cores. The later runs were pinned to three
cores of the same machine, which other runs shared at a load of 10 to 15.
Run 1 had the settling run at nice 10, and run 2 is the present bench. The
settling figures (lock_error_ps to settled) and the warm start were the same
to the printed digit in all three runs, so only lock_error_ps stands for
them.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - 097f388
     - run 1
     - run 2
   * - lock_error_ps
     - 0.2479
     - 0.2479
     - 0.2479
   * - sample_delay_ps
     - 331.2
     - 331.0
     - 331.0
   * - power_mw
     - 19.89
     - 19.89
     - 19.89
   * - count_errors
     - 0
     - 0
     - 0
   * - correction_sign
     - +1
     - +1
     - +1
   * - step_first_ps
     - 9.549
     - 11.36
     - 11.36
   * - step_last_ps
     - -15.89
     - -16.18
     - -16.18
   * - step_end_slope_ps
     - -1.157
     - -1.218
     - -1.218
   * - step_frequency_offset_mhz
     - -1.360
     - -1.367
     - -1.367
   * - step_error_pct
     - 76.7
     - 63.09
     - 63.09
   * - probes and offset run (s)
     - 306
     - 342
     - 244
   * - transistor run (s)
     - 708, of which the phase run 165
     - 502
     - 465
   * - settling run (s)
     - 393
     - 633
     - 280
   * - whole bench (s)
     - 1014
     - 977
     - 710

The step is placed 1.8 ps further from the lock point than before, as
section 4.1 predicts at tt, and the first cycle reads 11.36 ps against 9.55.
The later cycles follow it, and the gap to the model moved from 76.7 to
63.1 %, which still misses its row of 20 %. In run 1 the settling run at
nice 10 ended 132 s after the transistor run and set the end of the bench.
In run 2 the bench ended with the transistor run, and the tuning sessions at
nice 10 ended 74 s before it.
