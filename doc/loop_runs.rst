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
specification allows in its place:

* The settling run holds the IP with its oscillator (vco_core, varactor,
  banks and coil) and its dividers (cml_div4, d2s, tspc_div8) replaced by the
  behavioural carrier ``vco_carrier``. Every other block of ``esspel_top`` is
  on transistors and is copied unchanged from the top level. It starts from
  the warm start with the 20 ps phase error and runs until settled.
* The transistor twins are two runs of the whole transistor deck, started in
  lock from the settling run's final state. One holds, and the other's
  reference steps by 20 ps after five held cycles. The step response is the
  difference of the two.

Both runs take the same warm-start codes. The output buffer is left out of
the settling run, because its load on the tank is part of the oscillator
fit.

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
probe gain. The settling run starts from the moved preset, and the carrier
is fitted to give 5.0 GHz there. The same offset run places the reference
and the divider release of the transistor twins (sections 4.1 and 4.2).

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

4. Transistor twins
-------------------

Both twins start from the settling run's VTUNE and the voltage of C1's lower
plate at its last generator edge, just before that edge's sample, with the
codes of the warm start. VTUNE is moved by the whole deck's own frequency
error over the preset gain (section 4.3), because the settling run's
carrier runs at exactly 5.0 GHz at the preset and cannot see it. The tank
starts from a small imbalance, the SSCP is enabled from 1 ns, and the dead
zone's flag is held clear until 1 ns before the reference starts. The reference starts after 30 ns (START), placed so
that the tank sits at the settling run's lock point against the generator's
grid. The twins run 5 held cycles and 10 more, and end 0.15 of a reference
cycle after the 15th cycle, past the last count window. The stepped twin's
generator edges from the 6th on are 20 ps late, so the tank leads its
reference by 20 ps at the step.

Each reference cycle's phase error is the circular mean of its tank edges
against the grid of 32 points a reference period, taken against the
settling run's lock point. The hold is read on the held twin over the five
held cycles. The step record is the stepped twin's error less the held
twin's over the 10 cycles from the step, so a drift that both share
cancels. The model comparison starts from that record with no frequency
error.

The correction's sign comes from the charge that the sampling pump puts
into the filter after the step. It is read three cycles later as C1 times
the change of the voltage across C1 plus C2 times the change of VTUNE, the
stepped twin less the held twin, with C1 and C2 from the ``loop_filter``
bench at the corner. The helper's pump stays off while the flag is clear, so
that charge is the sampling pump's. A positive step must give a negative
charge, because the tank's gain is positive.

The count reads the divided edges of both twins: a window a reference
period wide about each buffered reference edge must hold exactly one, and
each pair of divided edges in a row must hold exactly 32 tank edges between
them. The tank windows start half a tank period from the divided edges'
place on the tank's grid, so no tank edge lies near a boundary.

A third twin, the carry twin, runs the held twin's deck through a drift
carry up (one coarse unit closed and CARRY - 1 fine units opened) half a
reference period before the fourth reference edge. It and the held twin run
20 reference cycles, and the stepped twin still 15; the step figures read
the held twin's first 15. The carry's code lines have kit inverters of
their own in all three twins and in their opening run, so the decks differ
only in the step each takes (``doc/bank_steps.rst``, section 5).

4.1 Divided edge
~~~~~~~~~~~~~~~~

The handover leaves the divided edge inside the narrow dead zone, so the
twins place it there too. Their opening is the twins' own deck from the same
start, run to 2 ns past START with the divider held in reset. It gives the
tank line and the DIV4 edges at the TSPC's clock input at START. The TSPC
counts the first DIV4 edge after the release that leaves it its set-up
time, and its first divided edge follows that DIV4 edge by the TSPC latency
of the ``divider_path`` bench at the corner. The running divided edges come
5 to 10 ps earlier than the first (section 8.1). DIV4 edges come every four tank
cycles, so of four tank cycles in a row the reference starts on the one
whose divided edge lands nearest the buffered reference edge. The divided
edge then lies within half a tank period of it. The release comes 0.45 ns
before the DIV4 edge that gives it, which leaves the TSPC its set-up time
and stays clear of the DIV4 edge before.

The CML divider's phase at START follows the tank's start-up. DIV4 edges
moved from the offset run with the tank line (section 4.2) placed the
divided edge within 4 ps of its prediction at tt, but at ss_hot a start
9 mV higher on VTUNE put the DIV4 edges two tank cycles away, and the
divided edge came 338 to 358 ps after the reference (section 8.1). The
opening therefore starts exactly as the twins do.

The bench prints the expected offset, and the held twin's largest offset of
a divided edge from its nearest buffered reference edge is its figure. The
stepped twin's divided edge moves with its step and is not read.

4.2 Tank line
~~~~~~~~~~~~~

The preset check and the whole transistor settle (section 7) need the tank's
phase at START in the whole deck at the moved preset, and all the transistor
runs need the delays from the generator edge to the buffered reference and
to the sampling edge. The offset run gives all three. Its reference starts
at START, so the delays are read from its first reference edge. Its tank
line (a line through its rising crossings over the last 4 ns before START)
is moved to the preset. Both runs start from the same tank imbalance at time
zero, so at START the moved deck's tank lags the offset run's by the offset
times START, 0.19 of a tank cycle at tt. The moved line runs at 5.0 GHz from
there. The twins take their tank line from their own opening instead
(section 4.1).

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
enough for the preset check and the whole settle, whose loops pull the tank
to their own lock point. Most of the error at tt is the moved deck's own
residual, since it runs 0.21 MHz fast rather than at 5.0 GHz, which adds
1.2 ps over 30 ns.

4.3 Preset check
~~~~~~~~~~~~~~~~

The preset check is a short run of the twins' deck at the moved preset, with
the reference placed at the detector's lock point (the sampling delay plus
the detector null) and the loop closed. Its frequency error is the tank's
frequency against 32 times the reference over cycles 1 to 5, less the
preset gain times VTUNE's mean departure from the preset over them. It runs
beside the settling run. It read -0.32, -0.65 and -0.02 MHz at tt, ss_hot
and ff_cold (section 8.1).

5. Run order
------------

The bench's length is set by one chain of runs: the coarse probe session,
the preset probe session, the offset run, the settling run, the twins'
opening and the twins. The preset check runs beside the settling run. The twins wait for the
settling run's final state and lock point, and run side by side. The
fallback twins (section 10) run their own opening and then beside the
sampling twins. A pool of five workers runs the block benches
and the tuning sessions of the model comparison. The pool's runs start at
nice 10, so that the chain keeps its cores on a saturated machine. The
detector, divider and cml_div4 benches keep normal priority, because the
settling run cannot be placed before their figures are known.

The model bench fits the same block benches, preset probes and tunings at
the same corner. A deck that two benches of one sign-off run build with
the same text runs once (``esspel.deck.shared``; the ``bank_carry`` and
``bank_step`` benches share their oscillator probes the same way): it is known by its text
with each included file's text in place of its path, comment lines left
out, and the bench that reaches it first runs it under a lock file, while
the other waits and takes a copy of its run folder and log. The store lies
in the sign-off run's own folder, beside the benches' folders, which
signoff empties at each run, so no run takes another run's results, and a
bench run alone runs every deck itself. A failed run leaves nothing in the
store. The model bench's runs start at nice 10, save the coarse and preset
probes and the placing decks, so that a deck that the loop bench waits for
runs at normal priority whichever bench started it.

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
   * - final_vtune_v, final_rtop_v
     - settling
     - VTUNE and C1's lower plate at the last generator edge
   * - preset_frequency_error_mhz, twin_vtune_v
     - preset check
     - the whole deck's own frequency error at the preset, positive when
       it runs fast, and the VTUNE that the twins start from
   * - power_mw
     - held twin
     - mean supply power over its 15 reference cycles
   * - hold_spread_ps
     - held twin
     - largest departure of the phase error from its mean over the 5 held
       cycles
   * - hold_offset_ps, held_spread_ps
     - held twin
     - mean phase error over the held cycles against the settling run's
       lock point, and the largest departure from it over all 15 cycles
   * - div_offset_ps, div_offset_margin_ps
     - held twin
     - largest offset of a divided edge from its buffered reference edge,
       and the narrow dead zone's width less its size
   * - dead_zone_flag
     - both twins
     - 1 when the latched flag rises after the start-up clear
   * - count_errors
     - both twins
     - reference periods without exactly one divided edge, and divided
       periods without exactly 32 tank edges
   * - correction_sign, step_charge_fc
     - both twins
     - the filter's charge three cycles after the step, stepped less held,
       and +1 when it opposes the step
   * - step_first_ps, step_last_ps, step_end_slope_ps
     - both twins
     - first and last cycle of the step record, and its change a cycle
       over the last three
   * - fallback_count_errors, fallback_correction_sign, fallback_step_charge_fc
     - both fallback twins
     - the same three figures in fallback mode (section 10), the charge
       being the helper pump's
   * - fallback_hold_spread_ps, fallback_held_spread_ps
     - fallback held twin
     - largest departure of the phase error from its mean over the 3 held
       cycles, and from the same mean over all 9 cycles
   * - fallback_div_offset_ps, fallback_power_mw
     - fallback held twin
     - largest offset of a divided edge from its buffered reference edge,
       and the mean supply power over its 9 cycles
   * - fallback_step_first_ps, fallback_step_last_ps
     - both fallback twins
     - first and last cycle of the fallback step record
   * - step_error_pct
     - both twins, model
     - largest per-cycle gap between the model, started from the measured
       step, and the step record, as a share of the measured step

The bench also writes ``step_record.txt`` in its run folder, with the lock
point in its first line, a zero frequency error in its second, and then the
sampling instant and the step response (positive when the tank leads) of
each of the 10 cycles from the step.

7. Whole transistor settle
--------------------------

``make lock`` runs the bench ``lock_whole`` at tt, and ``make lock-corners``
runs it at tt, ss_hot and ff_cold at once, on one core each. It takes the
same warm start as the settling run and starts the reference 20 ps off the
detector's lock point (the sampling delay plus the detector null), with the
divider released as in the twins (section 4.1). It runs the whole transistor
deck to 0.8 µs, pausing every 50 ns to print the time reached, and exits 0
when the lock error over the last 20 reference cycles is within 2 ps. It
also prints the largest offset of a divided edge from the reference over the
first 20 cycles and whether the flag rose after its clear. No row reads it.
``signoff sim`` prints a bench's output only when it ends, so both targets
follow the run folder's ``command.log`` on the terminal as it grows.
``STOP`` sets another end time in seconds, for example
``make lock CORNER=ss_hot STOP=1.2e-6``. The bench ``loop_settling`` runs
the warm start and the settling run alone, and the bench ``oscillator``
prints the oscillator-alone preset. No row reads either of them.

8. Results
----------

8.1 Transistor twins
~~~~~~~~~~~~~~~~~~~~

The table below gives the ``loop`` bench on the schematic, run with
``signoff sim`` at the three corners at once on a machine that three whole
settles shared, in the three forms that the twins have taken. In form 1 the
twins started from the settling run's VTUNE with the DIV4 edges moved from
the offset run, form 2 added the preset check, and form 3, the present
bench, takes its tank line and DIV4 edges from the twins' own opening.

.. list-table::
   :header-rows: 1
   :widths: 28 8 8 8 8 8 8 8 8 8

   * - Figure
     - tt 1
     - tt 2
     - tt 3
     - ss_hot 1
     - ss_hot 2
     - ss_hot 3
     - ff_cold 1
     - ff_cold 2
     - ff_cold 3
   * - preset_frequency_error_mhz
     - -
     - -0.323
     - -0.323
     - -
     - -0.645
     - -0.645
     - -
     - -0.0238
     - -0.0238
   * - div_offset_expected_ps
     - -43.1
     - -43.1
     - -43.4
     - -47.6
     - -47.6
     - -47.7
     - 3.3
     - 3.3
     - 3.2
   * - hold_spread_ps (at most 2)
     - 0.924
     - 1.46
     - 0.0757
     - 1.28
     - 0.949
     - 0.775
     - 1.78
     - 1.83
     - 0.37
   * - hold_offset_ps
     - -8.91
     - -5.91
     - -0.31
     - -2.28
     - 2.81
     - 0.978
     - -7.81
     - -7.59
     - -0.824
   * - held_spread_ps
     - 1.55
     - 2.37
     - 5.57
     - 21.5
     - 19.5
     - 17.4
     - 5.94
     - 5.84
     - 1.98
   * - div_offset_ps
     - -43.9
     - -47.8
     - -51.0
     - -57.5
     - 356.5
     - -60.7
     - 10.9
     - 10.8
     - 2.05
   * - div_offset_margin_ps (at least 0)
     - 13.5
     - 9.66
     - 6.38
     - -7.12
     - -306.1
     - -10.3
     - 41.0
     - 41.2
     - 49.9
   * - dead_zone_flag
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - count_errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - correction_sign
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - step_charge_fc
     - -46.5
     - -42.3
     - -34.8
     - -37.6
     - -33.2
     - -34.4
     - -36.6
     - -36.1
     - -23.9
   * - step_first_ps
     - 19.5
     - 19.6
     - 19.8
     - 19.7
     - 19.8
     - 19.8
     - 19.4
     - 19.4
     - 19.7
   * - step_last_ps
     - 2.33
     - 1.57
     - 3.06
     - 5.99
     - 4.75
     - 4.71
     - 2.6
     - 2.96
     - 5.63
   * - step_error_pct (at most 20)
     - 17.2
     - 17.1
     - 9.22
     - 11.4
     - 5.75
     - 5.06
     - 30.3
     - 28.5
     - 15.8
   * - power_mw
     - 22.0
     - 22.0
     - 22.0
     - 17.3
     - 17.3
     - 17.3
     - 27.7
     - 27.7
     - 27.7
   * - twins (s)
     - 777
     - 1093
     - 926
     - 756
     - 1038
     - 900
     - 793
     - 1088
     - 903

In form 1 the held twin at ss_hot fell behind by about 2 ps a cycle over its
15 cycles while VTUNE rose by 12 mV. Its running divided edges sat 57.5 ps
from the reference, and the drift then carried them back to 37 ps. The
preset check of form 2 read the deck 0.65 MHz slow at ss_hot and started the
twins 9.3 mV higher. The hold stayed within its row, but the CML divider
then started two tank cycles away from the offset run's phase, so the
divided edge came 338 to 358 ps after the reference,
which the placement had not foreseen. The held twin at ss_hot still drifted
by 19.5 ps over its 15 cycles, with VTUNE first falling by 3 mV and then
rising by 11 mV. Form 3 places the divided edge from the twins' own opening,
and the held twin's first divided edge came within 3 ps of its prediction
at every corner (-46.0, -49.7 and +1.5 ps). The divided edges after it come
earlier, by 5 ps at tt and 10 ps at ss_hot, because the TSPC's first edge
after reset is slower than its running ones, and the ``divider_path`` bench
gives the first. At ss_hot they sit at -59.7 to -60.7 ps, outside the narrow
dead zone's 50.4 ps, so ``loop_divided_edge`` stands in
``signoff/pending``. No placement can mend that, since the divided edge can
only move by whole tank periods against the sampling lock point. The divided
path's delay, the reference path and the lock point leave it about 60 ps
from the reference at ss_hot, and a delay of about 25 ps more in the divided
path would centre it at the three corners. The held twin at ss_hot also
drifts by 17.4 ps over its 15 cycles, and the whole settle there does not
lock (section 8.2).

The step record is the difference of the twins, so the slow drift of the
held twin at ss_hot leaves it. The model comparison reads 9.2, 5.1 and
15.8 % at tt, ss_hot and ff_cold in form 3, within the row of 20 %. In forms
1 and 2 it read 28.5 to 30.3 % at ff_cold, where the held twin started
7.6 to 7.8 ps from the settling run's lock point and the transistor loop
pulled the error back faster than the model.

The single 20-cycle transistor run that the twins replace read 48.6, 635.2
and 101.6 % against the model at tt, ss_hot and ff_cold in the sign-off run
of 0b80995 (``doc/failures.rst``, sections 6 and 10).

8.2 Whole transistor settle
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives ``make lock-corners`` on the schematic, the three
corners at once on one core each, on a machine that the ``loop`` bench at
three corners shared for most of the run. The phase is the mean of the last
20 cycles against the grid, positive when the tank leads, and the settling
run's lock point of the same code (``loop`` bench, section 8.1) is given
beside it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - whole_lock_error_ps (lock row at most 2)
     - 0.599
     - 15.66
     - 0.230
   * - phase over the last 20 cycles (ps)
     - 97.5
     - -63.0, spread 20.8
     - 49.7
   * - settling run's lock point as a phase (ps)
     - 98.1
     - -38.1
     - 49.3
   * - whole_div_offset_ps, first 20 cycles
     - -62.4
     - -65.2
     - -13.8
   * - whole_dead_zone_flag
     - 0
     - 0
     - 0
   * - whole_power_mw, last 20 cycles
     - 21.97
     - 17.21
     - 27.71
   * - wall time (min)
     - 83
     - 82
     - 79

At tt and ff_cold the whole deck settles within 0.6 ps of the settling run's
lock point. At ss_hot it does not lock in 0.8 µs, although its flag stays
clear. Its phase runs from -44 ps through +46 ps at about 0.35 µs to -70 ps,
while VTUNE climbs from 0.882 to 0.953 V and falls back to 0.916 V, and over
the last 20 cycles the error alternates by about 8 ps from one cycle to the
next. Its causes, the tail reference's ringing and the coarse bank's idle
plates, were found later (``doc/failures.rst``, section 6, case 8). The
divided edge starts 20 ps further from the reference than in the twins,
because the whole settle starts with the phase step.

Two more ``make lock-corners`` runs followed the design change of commit
a83e2ba (section 8.3), the three corners at once, schematic. The first
closed the loop at the reference start as above; the second (a trial
commit, since taken back and not kept in the history) ran 0.3 µs with the
sampling pump off before closing the loop and stopped at 1.0 µs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - whole_lock_error_ps, closed at the start, 0.8 µs
     - 0.587
     - 26.72
     - 0.220
   * - whole_div_offset_ps, closed at the start
     - -23.4
     - 27.5
     - 34.4
   * - whole_dead_zone_flag, closed at the start
     - 0
     - 0
     - 0
   * - whole_lock_error_ps, closed after 0.3 µs, 1.0 µs
     - 4.154
     - 56.77
     - 0.220
   * - whole_dead_zone_flag, closed after 0.3 µs
     - 0
     - 1
     - 0

With the tail reference's pole the ss_hot run no longer alternates from
cycle to cycle, but VTUNE climbs from 0.871 to 0.973 V and the phase runs
83 ps past the lock point while the coarse bank's idle plates settle
(``doc/failures.rst``, section 6, case 8).

8.3 Delay in the divided path, pole in the tail reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Commit a83e2ba made two design changes. The TSPC now drives DIV through two
inverters skewed for the rising edge, which add 41, 55 and 31 ps to the
``divider_path`` bench's latency at tt, ss_hot and ff_cold (357.2 to
397.9 ps, 474.5 to 529.0 ps and 276.1 to 307.1 ps), and the Vgs/R reference
of the oscillator's tail has 1 pF on its high-impedance node
(``doc/failures.rst``, section 6, case 8). The table gives the ``loop``
bench of that commit on the schematic, the three corners at once with
``signoff sim -j 3``, on a machine that ``make lock-corners`` shared. This
run and the first ``make lock-corners`` run of section 8.2 were made on an
earlier commit that was not kept in the history; commit a83e2ba holds the
same circuits, benches and model. The ``loop`` bench of the sign-off run of
commit be16d5c printed the same figures, with the twins on an unshared
machine (``doc/bench_times.rst``, section 9).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - lock_error_ps (settling run)
     - 0.353
     - 1.134
     - 0.498
   * - settling_div_offset_ps (behavioural divider)
     - 20.4
     - 13.6
     - 70.9
   * - div_offset_expected_ps
     - -2.7
     - 6.9
     - 33.8
   * - div_offset_ps (held twin)
     - -11.9
     - 9.2
     - 31.3
   * - div_offset_margin_ps (at least 0)
     - 45.5
     - 41.2
     - 20.6
   * - dead_zone_flag
     - 0
     - 0
     - 0
   * - hold_spread_ps (at most 2)
     - 0.079
     - 0.653
     - 0.365
   * - held_spread_ps, 15 cycles
     - 5.53
     - 17.5
     - 2.01
   * - count_errors
     - 0
     - 0
     - 0
   * - correction_sign (step_charge_fc)
     - 1 (-35.0)
     - 1 (-34.8)
     - 1 (-23.9)
   * - step_error_pct (at most 20)
     - 9.73
     - 9.73
     - 15.7
   * - power_mw
     - 21.97
     - 17.34
     - 27.70
   * - twins (s)
     - 833
     - 809
     - 853

Every loop row now holds at the three corners. The settling run's
behavioural divider takes the longer latency too, so its divided edge moved
by the same amounts. The held twin at ss_hot still drifts by 17.5 ps over its
15 cycles: from about 35 ns after the reference starts, VTUNE rises by about
2 mV a cycle (1 mV a cycle at tt) with the pump sourcing throughout. The
cause is the coarse bank's idle plates, which settle from the operating
point for several hundred ns and pull the tank down meanwhile
(``doc/failures.rst``, section 6, case 8). The twins start 30 ns after the
operating point, so they see the start of that settle. The hold row reads
the five cycles before the step, and the step record is the twins'
difference, so neither takes the drift.

8.4 Whole settle at ss_hot on the thermometer bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make lock CORNER=ss_hot`` (the ``lock_whole`` bench, schematic, 0.8 µs,
one core) ran twice on the thermometer coarse bank, each in a clone of the
project: on a commit of an earlier try of this work that is not in the
history, with the idle rail's former 5 kΩ divider, and on the working tree
that became commit cc101cc, with the divider at a quarter of that (``doc/bank_steps.rst``, section 8). The table gives both.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - former idle rail
     - faster idle rail
   * - whole_lock_error_ps (lock row at most 2)
     - 0.544
     - 0.494
   * - whole_div_offset_ps, first 20 cycles (expected)
     - -31.69 (-1.42)
     - 394.8 (-1.76)
   * - whole_dead_zone_flag
     - 0
     - 0
   * - whole_power_mw, last 20 cycles
     - 17.50
     - 17.79
   * - CPU time (s)
     - 1845
     - 1832

The whole deck now settles at ss_hot, where it missed by 26.72 ps on the
binary bank (section 8.2). With the faster idle rail, however, the divided
edge stood 358 to 395 ps late of the reference over the first 20 cycles,
two tank cycles, against -7 to -32 ps with the former rail, so the divider
lost two tank cycles at the start while the loop locked the tank to the
right phase. The wide dead zone's flag stayed clear, but the narrow dead
zone of the handover would pass that offset. Why the divider lost them is
not probed (``lock_whole_ss_hot`` in ``signoff/pending``).

``make lock-corners CORNERS="tt ff_cold"`` then ran the same bench at tt
and ff_cold on a clean clone of commit 3d0c86e (thermometer bank, faster
idle rail, schematic, 0.8 µs, one core a corner, both at once). Both
settle, and the divided edge stays near its expected offset, so the two
lost tank cycles are seen at ss_hot only.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ff_cold
   * - whole_lock_error_ps (lock row at most 2)
     - 0.246
     - 0.225
   * - whole_div_offset_ps, first 20 cycles (expected)
     - -25.38 (-16.18)
     - 32.99 (20.18)
   * - whole_dead_zone_flag
     - 0
     - 0
   * - whole_power_mw, last 20 cycles
     - 22.54
     - 28.45

The two runs took 40 min 3 s of wall time and 4806 s of CPU time together
(``/usr/bin/time`` around ``make lock-corners``, user and system), about
2400 s each. On the binary bank of commit a83e2ba they had read 0.587 and
0.220 ps (section 8.2).

8.5 The drawn divider in the loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every deck that holds the CML divide-by-4 now simulates its extracted
layout (``doc/datasheet.rst``, section 1), and the twins' divided edge
moved with it. The table gives the ``loop`` bench's held twin in three
sign-off runs: b865ef6 on the schematic divider, bb573d9 on the extracted
divider with the TSPC's skewed output inverters, and c61987d on the
extracted divider with DIV taken straight from the TSPC's last stage. The
offset is the divided edge's largest offset from the reference in the
twins, and the margin is the narrow dead zone's width (57.4, 50.4 and
52.0 ps) less its size.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - tt
     - ss_hot
     - ff_cold
   * - b865ef6, offset (margin) in ps
     - -11.8 (45.6)
     - +8.4 (42.0)
     - +31.9 (20.1)
   * - bb573d9, offset (margin) in ps
     - +34.5 (22.9)
     - +51.7 (-1.3)
     - +66.8 (-14.8)
   * - c61987d, offset (margin) in ps
     - -10.0 (47.4)
     - -10.5 (39.9)
     - +37.4 (14.5)

The extracted latches put the edge 35 to 46 ps later, about what the two
inverters of section 8.3 had added. Without them the edge lands where the
stage-3 output alone had put it, less that shift, and every corner holds
``loop_divided_edge``. The offsets of b865ef6 are its margins taken from
the zone's width, with the signs of the run of be16d5c. The wide dead
zone's flag stayed clear in every twin of the three runs.

9. Reference spur bench
-----------------------

9.1 Design
~~~~~~~~~~

The spur bench (``esspel.spur``) gives the reference spur of the
sampling path on transistors in lock. It stands in the sign-off
configuration twice: as ``spur``, which the specification's rows read at
every corner and over ten mismatch samples at tt, and as ``spur_duty``
(``--duty 45 55``), whose own rows ``ref_spur_duty45`` and
``ref_spur_duty55`` hold the spur at 45 and 55 % REF_IN duty at every
corner (R21). The two share every run of the 50 % chain at a corner
through the sign-off run's shared decks (section 5), so the duty bench adds
only its four duty runs. ``make spur CORNER=tt`` runs the duty bench alone.
Its deck holds the oscillator with
its bias and coil, the tank loads of the IP (the sampler with its dummy,
the CML divider with 10 fF on each output, the output buffer with 150 fF
pads and the top level's tank routes), the reference buffer fed from a
50 Ω generator with 100 ps edges, the pulser, the SSCP, the loop filter in
its sampling setting, the helper's pump held off and the window comparator
on VTUNE. The top level's wire estimates on SCLK, PUL, PULB, VTUNE, NB and
PB are added, and the logic levels come through kit inverters. The d2s,
the TSPC divider, the PFD and the dead zone are left out.

VDD reaches the IP through the package model below, and inside the pad
the IP's own decoupling (``circuits/decap.spice``, 51.6 pF of MIM in all:
half directly between VDD and VSS, half behind 2.9 Ω of poly, which damps
the bond wire's resonance with the store near 700 MHz) holds it. The
decoupling stands in ``esspel_top`` too, where the loop decks' ideal supply
makes it inert. VSS and the supply of the logic levels' inverters stay
ideal. Before the decoupling was added (the runs of section 9.4's first
table), the IP held none between VDD and VSS of its own, and bias_cgm
filtered only its NB and PB rails.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Element
     - Value
     - Between
   * - bond wire inductance
     - 1 nH
     - board supply and the VDD pad
   * - bond wire resistance
     - 0.1 Ω
     - in series with the bond wire
   * - pad capacitance
     - 0.3 pF
     - VDD pad to VSS

The spur has two parts, which R8 of the design review adds in amplitude.
The VTUNE part is the ripple's component at f_ref in the locked run, taken
over four whole reference periods with a line, a parabola and the first
eight harmonics fitted beside it, so that the loop's slow drift stays out.
Through the gain Kv it is a sinusoidal FM of peak deviation dF, whose
narrow-band sidebands lie at 20·log10(dF/(2·f_ref)). The kickback part is
the component at f_ref of the tank's rising zero-crossing times in the held
twin, whose VTUNE is held by a stiff source at the same value, with the
same fit beside it. ``ref_spur_dbc`` adds the two magnitudes. The parts come
from two runs whose tank phases agree only as far as their placements do,
so the magnitude sum, the worst case of two coherent tones, is the figure,
and the phasor sum is printed beside it.

9.2 Runs
~~~~~~~~

The bench runs the chain below at each corner and each mismatch sample.
Every run is one ngspice process on one thread, with trap and a 4 ps step,
and saves only the nodes that it reads. The banks' units of one code-line
driver are simulated as one (``doc/bench_times.rst``, section 22). Earlier
forms of the bench (the runs of section 9.4) chose the code from two probes
of their own by the LC law and took Kv from two more at 0.8 and 1.0 V.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Run
     - Deck and length
     - Gives
   * - coarse_16, coarse_48, preset_*
     - the preset's oscillator probes (``esspel.oscillator.preset``, section
       2), the same decks as the loop and model benches' at the corner
     - the stored code, the oscillator alone's VTUNE for 5.0 GHz, and Kv
       there
   * - walk
     - the spur deck at that VTUNE with the loop closed, the reference from
       16 ns with a period 12 ps long, to 1 ns past the third edge
     - the deck's own frequency (VTUNE's move taken out through Kv), its
       tank line before the reference, the delay from the generator edge to
       the sampling edge, and a first null of the sampler
   * - held
     - the spur deck with VTUNE held at the lock VTUNE, the reference 4 ps
       short a period, placed so that its samples sweep across the first
       null, 5 cycles
     - the kickback part, and the null from a line through its held samples
   * - locked
     - the spur deck at the lock VTUNE with C1 and C2 both charged to it
       (C1's lower plate at 0 V), the reference placed on the held twin's
       line at its null, 5 cycles
     - the VTUNE part and the locked tank's own crossings

The tank starts 0.1 V apart about 0.62 of VDD, as in the probes. The
varactor's gate ladder settles in about 15 ns, so the reference starts at
16 ns or later. The lock VTUNE is the oscillator alone's, moved by the
deck's own offset over Kv. The null is the crossing's offset from the
sampling edge at which the sampler holds no differential voltage. The
walking run's three samples fit a sinusoid of that offset at the tank's
frequency, which gives a first null. The held twin is placed on the walking
run's tank line moved to 5.0 GHz (section 4.2), so that its samples sweep
about 20 ps across the first null, and a line through the three of its
samples that hold least gives the null again. The locked run is placed on
the held twin's own tank line, which shares its VTUNE and its start, so
that the tank's rising crossing lies at that null from the sampling edge.

In earlier forms of the bench at tt (``signoff sim``, schematic with the
extracted divider) the walking run's moved line missed the held twin's
crossings by about 7 ps, since the walking run's tank ran 17.5 MHz fast,
while the held and the locked lines agreed within 1.3 ps. The first null
alone left the locked run holding 140 to 210 mV, about 10 ps of phase, and its VTUNE
ripple at f_ref was then 3.4 to 4.1 mV, against 1.8 mV at 48 mV held.
The held voltage flattens away from the null (the held twin's samples
fell by 121 mV over the first 4.9 ps and by 33 mV over each later 4 ps),
so only the samples nearest the null are used.

Each twin runs one settling cycle and reads the next four. The pump's first
pulse differs from the later ones, since its internal nodes start from the
operating point. In the locked run at tt (section 9.4) VTUNE swung 39 to
41 mV peak to peak in each cycle. The first cycle's waveform, its mean
taken out, differed from the second's by 1.21 mV rms, and each later cycle
from the one before by 0.25 to 0.31 mV rms, while the mean drifted by up to
1 mV a cycle, which the fit takes out. One settling cycle is therefore
enough.

A run that stops on a time step at a breakpoint of the reference source
runs once more on a step 3 % finer, which moves its time grid off that
breakpoint, and its figures come from that completed run. The stopped run's
log is kept beside it as ``NAME_stopped.log``, and the bench's note of the
rerun names that log. An earlier note that repeated ngspice's own message
made signoff take the whole bench run as failed (``signoff sim`` of
``spur_duty`` at tt), although its figures came from the completed rerun. At tt and ss_hot the held twin stopped so at its third falling
reference edge, at tt at the same time in every run, and ran again. Its
reference period, 4 ps short, also shortens its high time by 2 ps, and a
form that kept the high time at half the reference period left the held
twin at tt creeping on small steps past 500 CPU-s, so it was not kept.

9.3 Figures
~~~~~~~~~~~

The bench prints the figures below, and the CPU seconds of each run
(``cpu_<run>_s``) and of the chain (``cpu_total_s``).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ref_spur_dbc
     - the two parts added in magnitude, the rows' figure
   * - spur_vtune_dbc
     - the VTUNE part
   * - spur_kickback_dbc
     - the kickback part
   * - spur_phasor_dbc
     - the two parts added as phasors
   * - spur_lock_edges_dbc, spur_lock_edges_gap_db
     - the component at f_ref of the locked run's own tank crossings, and
       its difference from ``ref_spur_dbc``
   * - vtune_ripple_mv
     - peak VTUNE ripple at f_ref in the locked run
   * - kv_mhz_per_v, vtune_alone_v, vtune_lock_v, deck_offset_mhz
     - the gain, the oscillator alone's VTUNE, the lock VTUNE and the
       deck's offset from the oscillator alone
   * - walk_null_ps, sampler_null_ps, lock_held_mv
     - the first and the final null (crossing after the sampling edge) and
       the mean held voltage in the locked run
   * - lock_tank_offset_mhz, held_tank_offset_mhz
     - the mean tank frequency less 5.0 GHz in each twin over its read

With ``--duty 45 55`` the bench also runs the locked run and the held twin
at those REF_IN duty cycles, placed as at 50 %, and prints
``ref_spur_duty45_dbc`` and ``ref_spur_duty55_dbc`` with their parts. The
sign-off configuration does not pass it.

9.4 Results
~~~~~~~~~~~

The table below gives the bench at each corner, each run with ``signoff
sim signoff/esspel.toml spur --corner CORNER`` (the bench's name then) on the schematic with the
extracted divider, with one pool of two processes on a machine shared
with other runs. The chain took 6 min 0 s of wall time at tt and 5 min
31 s at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ref_spur_dbc (at most -42, stretch -45)
     - -56.42
     - -55.42
     -
   * - spur_vtune_dbc
     - -81.46
     - -75.62
     -
   * - spur_kickback_dbc
     - -56.92
     - -56.31
     -
   * - spur_phasor_dbc
     - -56.57
     - -55.79
     -
   * - spur_lock_edges_dbc
     - -67.12
     - -53.34
     -
   * - spur_lock_edges_gap_db
     - -10.69
     - +2.08
     -
   * - vtune_ripple_mv
     - 0.405
     - 0.755
     -
   * - kv_mhz_per_v
     - 65.19
     - 68.53
     -
   * - warm_coarse
     - 22
     - 8
     -
   * - vtune_alone_v, vtune_lock_v
     - 0.929, 0.661
     - 0.984, 0.750
     -
   * - deck_offset_mhz
     - 17.50
     - 16.03
     -
   * - walk_null_ps, sampler_null_ps
     - -29.22, -33.90
     - -42.85, -47.16
     -
   * - lock_held_mv
     - 22.97
     - 20.83
     -
   * - lock_tank_offset_mhz, held_tank_offset_mhz
     - -0.289, -0.456
     - +0.520, +0.585
     -
   * - cpu_total_s
     - 381.4
     - 348.4
     -

The ff_cold column is empty because its run did not finish: its held twin
stopped on a time step and ran again, and its locked run was stopped by
hand after 6 min 48 s of CPU time on small steps (the same form of the
bench). Another form, which differed only in the high time of the
walking references, finished at ff_cold in 300.4 CPU-s with
``ref_spur_dbc`` = -54.96, ``spur_kickback_dbc`` = -56.50 and
``spur_lock_edges_dbc`` = -67.81.

The kickback part holds nearly all of the spur at every corner. At tt the
locked run's own crossings carry 10.7 dB less at f_ref than the sum of the
parts, and at ss_hot 2.1 dB more, so the sum is not a bound on the locked
tank's spur at every corner, although both stay more than 10 dB inside the
specification's limit. Earlier forms of the bench, whose locked runs sat
further from the null, read the kickback part at tt at -55.9 and
-59.9 dBc.

With the IP's decoupling in the deck (section 9.1) and the operating
point's gmin stepping kept (``doc/failures.rst``, section 16), the chain
finished at every corner, by ``signoff sim signoff/esspel.toml spur_lock``
on the code of commit b81930f, the three corners side by side on a machine
otherwise idle:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ref_spur_dbc (at most -42, stretch -45)
     - -54.64
     - -55.69
     - -63.77
   * - spur_vtune_dbc
     - -74.64
     - -73.65
     - -71.79
   * - spur_kickback_dbc
     - -55.55
     - -56.87
     - -68.16
   * - spur_phasor_dbc
     - -55.41
     - -55.70
     - -64.98
   * - spur_lock_edges_dbc
     - -62.70
     - -54.39
     - -59.57
   * - spur_lock_edges_gap_db
     - -8.06
     - +1.30
     - +4.19
   * - vtune_ripple_mv
     - 0.889
     - 0.947
     - 1.287
   * - kv_mhz_per_v
     - 65.19
     - 68.53
     - 62.51
   * - warm_coarse
     - 22
     - 8
     - 41
   * - deck_offset_mhz
     - 4.08
     - 6.33
     - 2.36
   * - walk_null_ps, sampler_null_ps
     - -25.32, -34.20
     - 155.7, -47.61
     - -33.04, -24.99
   * - lock_held_mv
     - 17.99
     - 10.21
     - 15.59
   * - cpu_total_s
     - 319.4
     - 303.1
     - 333.1

The two changes together moved the spur at tt and ``ss_hot`` by less than
2 dB. The VTUNE ripple more than doubled at tt (0.405 to 0.889 mV), but its
part stays about 19 dB below the kickback; which of the two changes moved
it was not run apart. At ``ss_hot`` the walking run's first null
fell a tank period away (155.7 ps), and the held twin's line found the null
at -47.61 ps as before. The whole deck's own crossings in the loop bench's
held twin (ideal supply, every block attached, sign-off run of 090aa51)
read -62.86, -56.28 and -56.02 dBc (section 10.2). The spur bench's sum
lies above that at tt and within 0.6 dB of it at ``ss_hot``, but 7.7 dB
below it at ``ff_cold``, so at ``ff_cold`` the blocks that the spur deck
leaves out (the d2s, the TSPC divider, the PFD and the dead zone, through
the rails and the divider's load) or the difference of the supplies carry
more of the spur than its two parts. Which of them does was not examined. Every
figure stays at least 12 dB inside the specification's -42 dBc.

The same chain run by hand with ``--duty 45 55`` at tt (same corner files,
outside ``signoff sim``) repeated every figure above to the printed digit,
and gave the figures below at 45 and 55 % REF_IN duty. The held twins keep
their 4 ps short period, and every run is placed as at 50 %.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - 45 %
     - 50 %
     - 55 %
   * - ref_spur_dbc
     - -51.34
     - -56.42
     - -53.37
   * - spur_vtune_dbc
     - -82.53
     - -81.46
     - -80.19
   * - spur_kickback_dbc
     - -51.59
     - -56.92
     - -53.77
   * - spur_lock_edges_dbc
     - -68.10
     - -67.12
     - -62.89

The duty runs took 97.8 to 109.3 CPU-s each, and the whole chain with them
870.2 CPU-s in 10 min 38 s of wall time.

The CPU seconds of each run of the tt column are listed below
(``cpu_<run>_s``, user and system time of the ngspice process).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Run
     - CPU (s)
     - Simulated time
   * - coarse_16, coarse_48
     - 12.7, 11.5
     - 8 ns each
   * - tuning_0, tuning_1
     - 20.8, 14.0
     - 10 ns each
   * - walk
     - 69.8
     - 29.8 ns
   * - held
     - 146.6
     - 49.3 ns, with its rerun on the finer step
   * - locked
     - 106.1
     - 49.3 ns
   * - the chain
     - 381.4
     -

The spur deck costs about 2.2 CPU-s per simulated ns, and the five-cycle
twins hold most of the chain. The rows run the chain 13 times (three corners and
ten mismatch samples), about 83 CPU-min at this cost, which the sign-off
run's 45 minutes on 8 cores cannot hold beside its other benches (about 373
CPU-min in the .ci/run of d99f74f). The edge check on
the whole deck that ``esspel.deck`` builds is not run: its tank line and
divided edge need the loop bench's own opening runs, several hundred CPU
seconds more at each corner, so the locked run's own crossings stand in
for it and say so in their name.

9.5 In the sign-off run
~~~~~~~~~~~~~~~~~~~~~~~

The sign-off run of a clean clone of commit fb41509 (``.ci/run``) ran the
bench at every corner and over the ten mismatch samples at tt, and the
duty bench at every corner, with the preset's probes for the tuning and
the banks' units joined. Its figures are given in ``doc/datasheet.rst``,
section 7: -55.41, -55.99 and -63.74 dBc at tt, ``ss_hot`` and ``ff_cold``,
-64.36 to -53.17 dBc over the samples, and at most -51.74 and -50.87 dBc
at 45 and 55 % duty. In samples 1 and 9 the first walk spanned too
little and the wide walk gave the null. The chains took 217, 238 and 214 CPU seconds
at the corners (the preset's probes shared with the loop and model
benches), 357 to 435 a sample, 3761 over the ten samples, and the four
duty runs of each corner 521 to 542, under the run's load
(``doc/bench_times.rst``, section 25).

10. Fallback twins
------------------

10.1 Design
~~~~~~~~~~~

In fallback mode the helper alone keeps the IP in lock as a charge-pump
PLL: the mode bit (FB) raises R1 to its fallback value and sets the
helper pump's fallback current, the dead zone is off (DZEN low), so every
difference pulse of the phase-frequency detector reaches the pump, and the
SSCP stays off (EN low). The loop bench runs this mode on transistors in
the same two-run form as the sampling twins: a held twin and a twin whose
generator edges from the 4th on are 20 ps late. Both hold 3 cycles and run
6 more (``FALLBACK_HOLD`` and ``FALLBACK_STEP`` in ``esspel/loop.py``),
ending 0.15 of a reference cycle after the 9th.

Both start from the sampling twins' VTUNE (section 4), with C1's lower plate
at 0 V, as a charge-pump loop in lock leaves it with no current in R1, and
with the warm start's codes. A loop of this kind locks where the divided
edge meets the buffered reference edge, so the reference is placed on the
DIV4 line of the fallback deck's own opening run (the same deck up to
2 ns past START): the first DIV4 edge whose divided edge, one TSPC latency
later, can meet the buffered reference at or after START sets the start,
and the divider's release comes RELEASE_LEAD before that DIV4 edge. The
phase error is read against the generator's grid with no lock point taken
off, so only its spread and the twin difference are judged.

The own rows read the count over both twins (0), the sign of the helper
pump's net charge into the filter over the 3 cycles after the step,
stepped less held (+1 when it opposes the step), and the held twin's spread
over its 3 held cycles (at most 2 ps), so that the run shows its lock
before the step. The held twin's spread over all 9 cycles, its divided
edge's offset and its power are printed beside them.

The fallback deck costs what the sampling twins' deck does: the opening
and the two twins took about 75, 280 and 285 CPU seconds at each corner
when the bench was run by hand with the sign-off run's corner files
(section 10.2). A bench that runs the deck once more in fallback mode
is the part of this work that the sign-off run pays for; the runs that
the loop and model benches now share (section 5) save about as much: the
sign-off run of 090aa51 took 308 CPU-min against 307 for that of 51b5d43
without either (``doc/bench_times.rst``, sections 18 and 19).

10.2 Results
~~~~~~~~~~~~

The table gives the fallback twins' figures in the sign-off run of a clean
clone of commit 090aa51 (``.ci/run``, schematic with the extracted divider).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - fallback_count_errors (row: at most 0)
     - 0
     - 0
     - 0
   * - fallback_correction_sign (row: at least 1)
     - +1
     - +1
     - +1
   * - fallback_step_charge_fc
     - -5.69
     - -6.90
     - -7.37
   * - fallback_hold_spread_ps (row: at most 2)
     - 0.453
     - 0.587
     - 0.917
   * - fallback_held_spread_ps
     - 5.92
     - 0.95
     - 7.27
   * - fallback_div_offset_ps
     - -12.99
     - -10.24
     - -11.15
   * - fallback_step_first_ps, fallback_step_last_ps
     - 19.98, 17.64
     - 20.01, 16.91
     - 20.04, 16.67
   * - fallback_power_mw
     - 23.01
     - 18.38
     - 28.92
   * - fallback_spur_dbc
     - -46.99
     - -71.70
     - -46.07

Each row holds at every corner. The held twin holds within a picosecond
over its three held cycles, but at tt and ``ff_cold`` it moves by about
6 and 7 ps over the six cycles after them, and its divided edge reaches 10
to 13 ps before the reference: the twins start off the loop's balance
point, which is not the placement's zero offset. The cause (most likely
the helper pump's mismatch during the detector's reset pulse) was not
probed. The twin difference
cancels that drift, and the step is pulled back by 2.3 to 3.4 ps in six
cycles, in line with a loop about a quarter as wide as in sampling mode.
The charge is about a sixth of the sampling pump's for the same step
(-33.9 fC at tt).

The same figures, to the printed digit, came from the bench run by hand
with the sign-off run's corner files before the run, and on those runs the
fallback opening and twins took 71, 288 and 278 CPU seconds at tt, 78,
258 and 274 at ``ss_hot`` and 79, 290 and 292 at ``ff_cold``.

The loop bench also prints the reference spur of the whole deck in lock
in sampling mode, ``held_spur_dbc``, from the held twin's own tank
crossings over its cycles from the second to the 20th: -62.86, -56.28 and
-56.02 dBc at tt, ``ss_hot`` and ``ff_cold`` in the same run. The spur
bench's sum of its two parts (section 9.4, outside the sign-off run then) read
-56.42 and -55.42 dBc at tt and ``ss_hot`` before the IP's decoupling, at
or above the whole deck's figure at both, and with it -54.64, -55.69 and
-63.77 dBc, 7.7 dB below the whole deck's figure at ``ff_cold``, as it
read 7.73 dB below it in the sign-off run of fb41509 (section 9.5). The same fit over 16 and 14 periods from
the third and the fifth cycle moved the whole deck's figure by at most
1.5 dB (-62.84 and -62.92 dBc at tt, -57.00 and -57.70 at ``ss_hot``,
-55.84 at ``ff_cold``), on the hand runs' waves.
