.. ==============================================================================
.. design_review.rst             Design review findings and their coverage
.. ==============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it. A second reading of the plan against
the specification added R11 to R13, and a review of the first transistor
loop, its benches and its run times added R14 to R23. The temperature ramps
of the loop model added R24 and R25, the model comparison R26 and the
drift carries into the coarse bank R27. A review of the logic, model and
corners work, with runs of the coarse bank, the oscillator, the bias and the
whole transistor deck, added R28 to R37. Every
finding is listed below with its failing case, its severity, the fix that
was taken and the test or run that covers it. Where the covering part is not built yet, the table says so and the
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A 64-cycle count is about five coarse bands wide, so band search can
       end 80 MHz off, VTUNE rails and the loop cycles between FLL and LOL
       with neither LOCK nor CAL_FAIL.
     - high
     - Each compare releases the TSPC divider from reset on a reference edge
       and counts 128 reference cycles (about 6 MHz). An FLL time-out reruns
       band search once and then sets CAL_FAIL.
     - ``logic`` bench: case ``half_step`` (bands offset by half a step) and
       ``cal_fail``. ``model`` bench: cold start through the logic
       (``lock_time_us``) at each corner.
   * - R2
     - A DC-coupled varactor puts its inversion step near 0.35 V or 1.45 V,
       so half of the VTUNE window has almost no gain.
     - high
     - The varactor is AC-coupled through MIM capacitors and its gates are
       biased from VB, which places the step near 0.9 V.
     - ``vco`` bench: ``kv_low_mhz_per_v`` and ``kv_high_mhz_per_v`` at the
       window edges, every corner.
   * - R3
     - The coincident UP and DN reset pulses of a delayed-reset PFD pass a
       dead zone that judges raw UP and DN, so the flag fires every cycle.
     - high
     - The dead zone gates the difference pulses UP·/DN and DN·/UP.
     - ``dead_zone`` bench: phase errors just inside and outside the narrow
       and wide widths.
   * - R4
     - A 40 to 80 MHz/V varactor alone spreads the bandwidth from 3.93 to
       7.27 MHz, outside the 4 to 8 MHz row, and the margin falls to 49.9°.
     - high
     - Varactor gain 50 to 70 MHz/V, a supply-held amplitude, Tp that does
       not follow the bias current, the product A·gm·Tp held within ±12 %.
     - ``model`` bench: bandwidth and phase margin with the delay
       Tref/2 + Tp, at the operating point and at both window edges.
   * - R5
     - Handing over on the first matching count leaves the divided edge up
       to 0.5 ns from the reference, and the ramp drift then carries it out
       of the dead zone.
     - high
     - The handover waits until the narrow dead zone stays quiet for 64
       reference cycles, then enables the SSCP and widens the dead zone.
     - ``logic`` bench: every lock case passes the narrow dead-zone check
       before the SSCP is enabled. ``model`` bench: ``lock_time_us`` and the
       ramp rows (``ramp_slips``, ``ramp_lol``).
   * - R6
     - With CTRL_CLK on the rising REF edge the count windows sit on locked
       divided edges, and the raw dead-zone flag is a 200 ps pulse that a
       78 MHz synchroniser mostly misses.
     - medium
     - CTRL_CLK is REF/2 toggled on the falling REF edge, and the flag is
       latched in the dead-zone block until the logic clears it.
     - ``dead_zone`` bench (flag latched and cleared) and ``ref_buffer``
       bench (CTRL_CLK edge against the falling REF edge, own row
       ``ctrl_clk_after_fall``). ``logic`` bench: case ``divided_edge`` sweeps
       the divided edge across a whole reference period in lock and checks
       every count read and every latched flag.
   * - R7
     - A 1.2 µs transistor deck started from reset sits in the bias wait.
     - medium
     - A warm start writes stored codes and enters sampling lock directly.
     - ``loop`` bench: the transistor deck starts through the warm start.
   * - R8
     - VTUNE ripple and tank kickback are both coherent at f_ref, so they add
       in amplitude to -42.9 dBc.
     - medium
     - Each part is allocated -53 dBc, for -47 dBc together.
     - ``spur`` bench: row ``ref_spur`` at every corner and over ten
       mismatch samples, with both parts printed: -58.68, -54.63 and
       -70.23 dBc, the VTUNE part -79.54 to -74.27 dBc and the kickback
       part -78.83 to -55.13 dBc (sign-off run of c836a60;
       ``doc/datasheet.rst``, section 7).
   * - R9
     - The ramp had no tuning data below 125 °C at ss and no divider delay.
     - medium
     - The model bench runs the VCO and divider path at -40, 27 and 125 °C
       and fits f(…, T) and d(T).
     - ``model`` bench: tuning, Tp and divider delay fitted at -40, 27 and
       125 °C at each corner (``fit_*_cold``, ``fit_*_hot``), and the ramp
       rows, still open.
   * - R10
     - A 1 fF fine unit is 3.26 MHz at the high-capacitance corner, and the
       step's peak phase error is 0.85·Δf/f_c.
     - low
     - A fine unit of about 0.85 fF (2.5 MHz).
     - ``vco`` bench: ``fine_step_max_mhz`` at every corner.
   * - R11
     - A healthy part can end band search 16 MHz off. The FLL settles at
       1.22 V, inside the pump compliance but above the window, so HI is
       asserted, CAL_FAIL is set and LOCK never comes, although drift
       tracking would recentre VTUNE.
     - high
     - Handover and lock are allowed with HI or LO asserted, and drift
       tracking recentres VTUNE. CAL_FAIL for HI or LO is set only when it
       persists with the fine and coarse banks both at their end.
     - ``logic`` bench: cases ``residual`` (locks with VTUNE outside the
       window, and drift tracking recentres it) and ``banks_exhausted``
       (CAL_FAIL with both banks at their end).
   * - R12
     - A current-starved Tp goes as C/I while the constant-gm current goes
       as 1/(µR²), so the loop gain moves by 1.46 cold and 0.65 hot at
       typical silicon, which the paired R and C corners hide.
     - high
     - Tp is set by a kit MIM capacitor charged by a bias current to a
       threshold made by a copy of the same current in a kit resistor, so Tp
       goes as RC.
     - ``pulser`` bench: Tp at -40, 27 and 125 °C. The ``model`` bench fits
       Tp at the same temperatures (``fit_tp_cold_ns``, ``fit_tp_hot_ns``),
       but does not print the bandwidth at each of them yet.
   * - R13
     - A warm start skips FLL acquisition, so the divider powers up in any
       phase; an edge locked 500 ps late inside a ±550 ps wide zone leaves
       it as the die warms, and LOL is set.
     - medium
     - A warm start skips only band search, and must still acquire with the
       FLL and pass the narrow dead-zone check before the SSCP is enabled.
       The transistor deck presets a centred divider phase.
     - ``loop`` bench releases the divider so that its first edge lands
       within half a 1.25 GHz period of the reference edge, inside the wide
       dead zone (318 ps at tt). The ``logic`` bench case ``warm_start``
       covers the logic's warm-start sequence.
   * - R14
     - The whole transistor deck costs 29 s of set-up and 47 CPU-minutes
       per simulated µs, so a settled warm start takes over 30 minutes a
       corner and CI took 67 to 95 minutes.
     - high
     - The ``loop`` bench uses two runs: a settling run with a behavioural
       oscillator and dividers fitted at the corner and every other block on
       transistors, and 20 reference cycles of the whole transistor deck
       started in lock with the phase step. Tuning probes run on the
       oscillator alone, several in one ngspice run. The whole transistor
       settle is kept as ``make lock`` and ``make lock-corners``.
     - ``loop`` bench rows ``lock_typical``, ``lock_corners``, ``power``,
       ``loop_count`` and ``loop_correction_sign``. Bench times in
       ``doc/bench_times.rst``.
   * - R15
     - The step comparison set the model's dense phase against per-cycle
       transistor means, never checked the step applied, and drove the model
       with a ±2 ps slope at a fixed 1.35 V.
     - high
     - The comparison is cycle by cycle over the same reference periods, the
       model starts from the step measured on the transistors, and its pump
       is driven by the detector bench's charge table over a whole VCO
       period, read at the loop's tank amplitude.
     - ``model_agreement`` row, still open (``signoff/pending``).
   * - R16
     - The clamp follower ran on a 20 µA tail below the 35 µA pump current,
       so the pump node sat 0.2 V off VTUNE before each pulse.
     - high
     - A symmetrical OTA clamp on an 80 µA tail holds the dummy node. The
       pump tail went to 45 µA to keep K_loop. The steering, dummy and
       charge-cancelling switches are 38 times wider, still matched, and
       the pump drives their gates from PUL through a driver of its own
       whose latch pulls both gates across together. The pump node then
       sits 14.9, 16.5 and 16.2 mV from VTUNE at tt, ss_hot and ff_cold, and
       K_loop reads 10.8, 9.9 and 10.5 µA/rad (``detector`` bench,
       schematic). The offset charge grew to 1.1 to 1.8 fC a cycle.
     - ``detector`` bench: ``clamp_node_offset`` and ``pump_node_offset``
       at every corner.
   * - R17
     - The ladder's trip points follow VDD past the 0.65 to 1.15 V window.
     - medium
     - The ladder taps moved inward to about 0.600 and 0.385 of VDD, so
       every trip point stays inside the window from 1.71 to 1.89 V.
     - ``window_comp`` bench: four trip points in their own rows at every
       corner and at 1.71 and 1.89 V.
   * - R18
     - Idle coarse-bank plates put about 2.3 V across thin-oxide switches at
       ff_cold.
     - medium
     - The idle plates sit on a rail at 0.72 of VDD, made by a kit resistor
       divider with a MIM capacitor.
     - ``vco`` bench: ``tank_oxide_voltage`` row at 1.95 V, every corner.
   * - R19
     - Only 6 of 18 cells carried wire estimates.
     - medium
     - Per-route estimates from a floorplan in ``vco.spice`` and
       ``esspel_top.spice`` (about 48 fF on each tank side, and SCLK, PUL,
       PULB, VTUNE, NB and PB). The ``vco`` bench carries the same loads.
       The CML divide-by-4 is drawn, and every deck that holds it
       simulates its extraction in place of its estimates.
     - ``vco`` bench tuning rows at every corner, with the extracted
       divider on the tank; ``signoff/cml_div4.toml`` (DRC, LVS and
       extraction of the divider).
   * - R20
     - Nine block benches were read by no row, so CI never judged them.
     - medium
     - Each has own rows on the margin that matters: PFD reset pulse,
       helper pump current and mismatch, filter values, window trip points,
       reference buffer delays, bias current and start-up, divider speed and
       ratio, output swing and duty.
     - Those rows at every corner. The CML divider's rows
       (``divide_by_4_low``, ``divide_by_4_d2s``, and the locked
       ``divider_max_input`` in place of ``divide_by_4_high``) are judged
       on its extraction in ``signoff/cml_div4.toml``.
   * - R21
     - The sampler cancels its charge only at an exact 50 % reference duty
       cycle.
     - medium
     - The spur bench runs its locked run and held twin at 45 and 55 %
       REF_IN duty as well (``--duty 45 55``, bench ``spur_duty``), each
       placed as at 50 %.
     - Own rows ``ref_spur_duty45`` and ``ref_spur_duty55`` (at most
       -42 dBc) at every corner: -48.38, -56.78 and -50.71 dBc at 45 %,
       -50.79, -54.62 and -51.15 dBc at 55 % at tt, ``ss_hot`` and
       ``ff_cold`` in the sign-off run of c836a60 (``doc/datasheet.rst``,
       section 7).
   * - R22
     - Every deck has ideal supplies, and no supply pushing is measured.
     - medium
     - The spur bench feeds VDD through a bond wire, its resistance and the
       pad capacitance. The IP holds 51.6 pF of its own decoupling between
       VDD and VSS (``circuits/decap.spice``, in ``esspel_top`` and the spur
       deck), half of it behind 2.9 Ω to damp the bond wire's resonance.
       The ``vco`` bench prints the supply pushing.
     - ``vco.supply_pushing_mhz_per_v`` at every corner (-85.9, -152.0
       and -68.1 MHz/V in the sign-off run of c836a60). The spur rows, with
       the package and the decoupling in the spur deck: -58.68, -54.63 and
       -70.23 dBc, and -60.57 to -52.72 dBc over ten mismatch samples at
       tt, in the same run
       (``doc/datasheet.rst``, section 7).
   * - R23
     - The paired corners hide a 2.6:1 spread of the constant-gm current,
       which breaks the divider path and the tank amplitude at the
       crossings.
     - high
     - The d2s, CML divider and output buffer tails are set by kit
       resistors of their loads' kind, and the divider's first stage has
       830 Ohm loads so that its second stage follows its clock at ss,
       125 °C with low passives. The oscillator's tail diode is fed by a
       Vgs/R reference on an n-diffusion resistor and three PB units, so
       the tank holds 1.26 to 1.31 V at the cold crossings. Only the pumps'
       transconductors and the bias core stay on constant gm. The crossing
       runs are recorded in ``doc/crossings.rst``.
     - ``divide_by_8_ratio_cold`` and ``tank_hold_cold`` rows. The
       remaining crossing misses are listed as ``crossing_bias`` in
       ``signoff/pending``.
   * - R24
     - One drift step every 1.024 µs tracks 1.48 MHz/µs at tt, under the
       1.61 MHz/µs that the tank drifts at the hot end of a 100 µs ramp.
     - medium
     - Drift tracking may step every 40 logic cycles (0.512 µs), after the
       same persistence of 16 cycles. The loop settles from one unit in
       about 280 ns, so each step is still absorbed.
     - ``logic`` bench: ``step_pacing`` in every drift case (at least
       0.5 µs between steps). ``model`` bench: ``ramp_lol`` and
       ``ramp_slips`` (``doc/failures.rst``, section 11).
   * - R25
     - 63 fine units of 1.52 MHz cover 96 MHz at tt, against the 149 MHz
       that the tank drifts at fixed codes from -40 to 125 °C, so a ramp
       from either end runs out of fine range and the loop slips.
     - high
     - A drift step that is due with the fine code at its end carries into
       the coarse bank. The coarse code moves by one band towards the wanted
       frequency and the fine code moves back by CARRY - 1 units, so the net
       step is about one fine unit. CARRY is a register (reset 9), because
       the coarse step is worth 8.6 fine units at tt and 9.6 at ff_cold in
       the model fits. The tank is unchanged. DRIFT_LIMIT and CAL_FAIL now
       mean that both banks are at their end. Open: at ff_cold the fast
       ramp outruns the step pacing, and the binary coarse bank's larger
       carries step more than the loop absorbs (Design failures, section
       11, attempt 3).
     - ``logic`` bench: cases ``carry_down``, ``carry_up``, ``drift_limit``
       and ``banks_exhausted``. ``model`` bench: ``ramp_slips`` and
       ``ramp_lol`` 0 at tt and ff_cold, ``ramp_fast_slips`` and
       ``ramp_fast_lol`` 0 at tt and 1858 and 1 at ff_cold (model), open in
       ``signoff/pending``.
   * - R26
     - In the loop bench's transistor run at tt the tank runs about 2.4 MHz
       slower while REF is high, when the dummy sampler with its 4 × 4 µm
       plate tracks, than while the samplers track, and the whole deck
       slows by about 0.08 MHz a cycle for over 100 ns after the reference
       starts, faster than the saturated pump follows.
     - medium
     - Taken up by R29 and R30. The dummy tracks onto a copy of the held
       node's load, and the step is judged on transistor twins started in
       lock, whose difference leaves any drift out. Earlier, in the
       transistor run at tt (``loop`` bench, commit 097f388), the tank's
       differential peak falls from 1.126 to 1.111 V at the first
       reference edge and then recovers by about 0.6 % over the 20 cycles,
       with the oscillator's tail bias, while the frequency at fixed VTUNE
       falls by 1.35 MHz. That points at amplitude-to-frequency conversion,
       which no run has confirmed yet.
     - ``loop`` bench: ``step_error_pct`` (``model_agreement``), 9.2, 5.1
       and 15.8 % at tt, ss_hot and ff_cold on the twins.
   * - R27
     - A drift carry steps the binary coarse bank by one code. In the vco
       bench's band runs (schematic) the coarse step differs from CARRY
       fine units by up to 1.28 MHz at tt over codes 19 to 28, but by
       5.0 MHz at ff_cold (31 to 32) and 6.1 MHz at ss_hot (15 to 16),
       above the 2.8 MHz or so that the ff_cold model absorbs without a
       slip. The model's coarse bank steps evenly, so its ramps do not see
       the major transitions.
     - high
     - The coarse bank is 63 equal thermometer units decoded in the logic,
       so every coarse step and every carry switches one unit
       (``doc/bank_steps.rst``, section 1).
     - ``bank_carry`` bench: ``carry_net_units`` at every corner, the net
       step of a carry each way in fine units from held probes on either
       side of it; fault ``coarse_unit_half`` (one unit at half size) must
       fail it (``doc/bank_steps.rst``, section 6).
   * - R28
     - A coarse carry swings the tank by about 100 fF a side for over
       40 ns. A switch that turns off pushes its plates below ground and
       conducts again, and one that turns on has little gate drive until
       its plates discharge through 29 kΩ. On the oscillator alone at tt a
       carry from 31 to 32 moved the tank by up to +254 MHz and left it
       1.36 ns off its final frequency line. The idle plates held through
       the same resistors also settle from the operating point with a time
       constant near 100 ns and moved the tank by about 4.4 MHz over
       300 ns at ss_hot (``doc/failures.rst``, section 6, case 8).
     - high
     - Each coarse unit drives both plates in both states: minimum NMOS
       pull-downs to ground when closed and minimum PMOS pull-ups to the
       idle rail when open, on the unit's code line, so a carry switches
       one driven unit and CARRY - 1 fine units (``doc/bank_steps.rst``,
       section 1). The fine bank's plate rail has a quarter of its
       former resistance, so a fine unit that opens no longer holds every
       other unit off its bias for tens of nanoseconds (section 7). Band
       search's 51.2 ns wait is judged against the coarse step's settling
       time. The loop bench runs a transistor twin through a carry in lock
       (section 5). The loop model's banks settle by kernels fitted to
       the ``bank_step`` twins at each corner (section 4).
     - ``bank_step`` bench: ``carry_excursion`` and ``fine_excursion`` at
       every corner, with ``coarse_settle_ns`` beside them; in the
       sign-off run of 19170a3 both hold at every corner (at most 11.38
       and 1.31 ps; 31.42 and 5.16 ps at ss_hot in the run of 061daf4),
       and ``settling_table`` holds the model's settling table to the
       run's own fit (0.00 ps). ``loop`` bench: ``carry_hold``,
       ``carry_count`` and ``carry_peak`` at every corner, all held in
       the same run (peak 27.41 ps at ss_hot), though the carry's phase
       difference is largest at the run's last cycle at every corner
       (``carry_recovery`` in ``signoff/pending``). ``make lock`` at
       ss_hot settles the whole deck (0.49 ps), but its divided edge
       started two tank cycles late (``lock_whole_ss_hot``).
   * - R29
     - The dummy sampler's 4 × 4 µm plate loads the tank more than the
       held nodes do, so the tank runs 2.4 MHz slower while REF is high:
       ±1.2 MHz of square-wave FM at f_ref and a -46 dBc sideband from this
       path alone against the -42 dBc limit.
     - high
     - The dummy plates are cut to the held node's 1 × 1 µm and carry a
       copy of the hold-side dummy with its gate on VSS and a copy of the
       pump's input pair with its own tail, biased from PB. The halves
       moved from -1.99 to -0.33 MHz at tt, and read -0.04 and -0.13 MHz at
       ss_hot and ff_cold (``sampler_load`` bench, schematic). Most of what
       is left is still there without the sampler and pump, most likely
       the pulser moving PB, which also biases the oscillator's tail.
     - ``sampler_load`` bench: row ``sampler_load_balance`` (±0.1 MHz),
       open in ``signoff/pending`` at tt. The spur rows hold at every
       corner and sample (R8).
   * - R30
     - The transistor run is not in lock when its step comes, and its
       count and sign rows pass on the drift. At ss_hot its record fell
       from +5.9 to -39.0 ps over 20 cycles, still falling 2.46 ps a cycle.
       The sign read e[0]·(e[0] - e[5]), which a drift gives alone, and
       the count read tank crossings, never DIV.
     - high
     - Two transistor twins start from the settling run's final VTUNE and
       filter state and codes, with the reference at the settling run's
       lock point. One holds, and the other's reference steps by 20 ps
       after five held cycles. The step response is their difference, the
       sign comes from the charge that the filter's capacitors take, and
       the count reads DIV edges (section 4 of the closed-loop runs).
     - ``loop`` bench: ``loop_hold_spread``, ``loop_count`` and
       ``loop_correction_sign`` at every corner, and ``model_agreement``
       on the twin difference. All four hold at every corner. The held
       twin at ss_hot still drifts by 17.4 ps over 15 cycles, and the
       whole settle at ss_hot does not lock (``lock_whole_ss_hot`` in
       ``signoff/pending``).
   * - R31
     - Power-down gates the constant-gm core only, so about 16 mW stay on
       and the oscillator still runs with PD high.
     - medium
     - Still to come. PD must gate every leg and reference and hold the
       output quiet.
     - Still to come: the ``power_down`` bench (``power_down`` in
       ``signoff/pending``).
   * - R32
     - The bandwidth rows take Kv as a straight line between the window
       edges and K_loop as A·gm·Tp/Tref, instead of the probed gain at the
       operating point and the detector table's slope.
     - medium
     - Still to come. The model must take the probed gain and the table's
       slope, with Kv(V) fitted through every probe.
     - Still to come: a test on a known Kv(V) curve and the bandwidth rows
       (``loop_gain`` in ``signoff/pending``). With the thermometer bank the
       straight line gives 22 % less gain than the preset probes at
       ff_cold's operating point, and ``model_agreement`` reads 27.22 %
       there; with the probed gain the same step record reads 15.57 %
       (``doc/failures.rst``, section 6).
   * - R33
     - LOL clears whenever the register address rests on STATUS, so a host
       that polls STATUS can miss a loss of lock.
     - low
     - Still to come. LOL must clear on a read strobe after the value has
       been returned.
     - Still to come: a logic bench case with the address held on STATUS
       (``lol_read_strobe`` in ``signoff/pending``).
   * - R34
     - The jitter budget's flicker term rests on the ISF's DC ratio, with
       no path from tail-current noise through the amplitude to the
       frequency.
     - medium
     - Still to come. A pushing term from two oscillator probes at
       different tail currents, printed as its own share.
     - Still to come (``pushing_share`` in ``signoff/pending``).
   * - R35
     - The faults rerun the model and vco benches at every corner and take
       16 of the CI minutes.
     - medium
     - The coarse-bank fault moved to the short ``bank_carry`` bench
       (held probes) rather than the ``bank_step`` twins, and the sampling
       pump's fault to the detector bench's gain row (``detector_gain``)
       rather than the model bench. The fine bank's plate resistors are
       P+ poly, which the kit models as linear resistors, in place of
       xhigh_po, which took more than half of every oscillator run's CPU
       time (``doc/bench_times.rst``, section 11). A deck that two benches
       of one sign-off run build with the same text runs once
       (``esspel.deck.shared``): the loop and model benches' block benches,
       probes and tunings, and the oscillator probes of ``bank_carry`` and
       ``bank_step`` (``doc/loop_runs.rst``, section 5).
     - Met: the sign-off run of 090aa51 took 42 min 5 s and 308 CPU-min
       with the fallback twins added, against 41 min 48 s and 307 CPU-min
       for that of 51b5d43 without them or the shared decks
       (``doc/bench_times.rst``, sections 18 and 19). The sign-off run of fe474e8 took 38 min 25 s and 295 CPU-min
       on 8 cores, with the carry twin added, and its faults 158 s; the run
       of 33659f8, with the same decks, 41 min 50 s and 320 CPU-min; the
       run of an earlier try's commit with the faster idle rail and the
       settling fit, 32 min 25 s and 241 CPU-min, and the runs of 19170a3
       and b865ef6, with the same decks, 38 min 54 s and 297 CPU-min and
       35 min 8 s and 268 CPU-min (``doc/bench_times.rst``, sections 11
       to 15). The CPU total has not fallen below the 241 to 258 CPU-min
       of the earlier runs of these decks.
   * - R36
     - ``make lock`` ran its transient twice. The chunk stops repeated the
       end time, and a resume after the end starts ngspice's transient
       again from zero. Nothing reached the terminal for 90 minutes.
     - medium
     - The pause times rise strictly and stay at least half a chunk below
       the end, one resume runs to the end, and the deck runner fails when
       a chunked run's log holds a second initial transient solution.
       ``make lock`` and ``make lock-corners`` follow the run folder's log
       on the terminal.
     - pytest cases on the pause times and on a restarted log.
       ``make lock-corners`` (section 7 of the closed-loop runs).
   * - R37
     - The transistor decks released the divider about 0.55 ns off the
       reference, at the wide dead zone's edge. At ss_hot the flag latched
       and the helper's pump fought the sampling pump.
     - high
     - The release is placed from the divider path itself. An opening of
       the twins' own deck gives the DIV4 edges before the reference, and
       the TSPC latency of the divider path bench puts the divided edge
       one latency after the first DIV4 edge that the TSPC counts. Of four tank cycles in a row, the
       reference starts on the one whose divided edge lands nearest the
       buffered reference edge, as the handover leaves it. The sampling
       lock point then left the divided edge 51 to 61 ps early at tt and
       ss_hot, so the TSPC drove DIV through two skewed inverters that
       added 41, 55 and 31 ps at tt, ss_hot and ff_cold and brought the
       edge near the middle of the narrow dead zone at every corner. The
       drawn divider's extraction put the edge 35 to 46 ps later, and the
       inverters are taken out.
     - ``loop`` bench: ``loop_divided_edge`` (the narrow dead zone's width
       less the held twin's largest offset) and ``loop_dead_zone_flag`` at
       every corner. In the sign-off run of commit be16d5c (schematic) the
       margin reads 45.5, 41.2 and 20.6 ps at tt, ss_hot and ff_cold, and
       the flag stays clear. In the sign-off run of commit c61987d (schematic
       with the extracted divider) it reads 47.4, 39.9 and 14.5 ps, and the
       flag stays clear. ``make lock-corners`` prints the whole deck's offset.
   * - R52
     - At ss, 1.71 V, -40 °C both pairs' thresholds take the whole supply
       at rest, so the tank dies out from its DC state.
     - high
     - Low-Vt PMOS pair, tail mirror at 8 times.
     - ``tank_start_cold``, every corner.
   * - R53
     - The bandwidth rests on the detector bench's gain at 0.9 V common
       mode; the table's slope gives the model under 4 MHz at ff_cold.
     - medium
     - Stated in datasheet sections 6 and 11; repair under R32.
     - ``loop_gain`` in ``signoff/pending``.
