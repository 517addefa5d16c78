.. ==============================================================================
.. crossings.rst                 Block benches at the range crossings
.. ==============================================================================

Crossing runs
=============

1. Crossings
------------

The three locked corners pair high resistance and capacitance with 125 °C and
low with -40 °C. On these pairings the constant-gm current, which goes as
1/(µR²), stays within 9.8 to 10.5 µA, because the temperature and the
resistor corner move it in opposite directions. The specification's ranges
also allow the other pairings, and the four crossings below are run once for
every block bench, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 16 28

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
     - Constant-gm unit current
   * - ``ss_cold``
     - ss
     - 1.71 V
     - -40 °C
     - high
     - 6.83 µA
   * - ``ff_hot_low``
     - ff
     - 1.71 V
     - 125 °C
     - low
     - 14.72 µA
   * - ``ss_low_rc``
     - ss
     - 1.71 V
     - 125 °C
     - low
     - 16.91 µA
   * - ``ff_high_rc``
     - ff
     - 1.89 V
     - -40 °C
     - high
     - 6.58 µA

The crossings are the corners of ``crossings/crossings.toml``, a
configuration of kind models with the project's cells and benches and no rows.
It lies outside ``signoff/``, so CI never runs it. The rules are in
``crossings/crossings.mk``, and ``make -k -j2 crossings`` runs every block
bench once at every crossing, one bench and crossing to a folder under
``build/crossings``. A run that fails keeps its log as ``.failed``.

A failure that a crossing showed in a block of the oscillator, bias and
divider path is mended and kept as an own row in ``signoff/esspel.toml``,
where ``at`` on temperature reaches the crossing from a locked corner.

2. Results
----------

Every figure below was printed by ``signoff sim crossings/crossings.toml
BENCH --corner CROSSING`` through the rules of ``crossings/crossings.mk``, on
the schematic (transistor level with junction areas and wire estimates). Each
bench ran once at each crossing. A bench judged "yes" holds the rows that
``signoff/esspel.toml`` and the locked limits set on its figures, and the
oscillator is also held to the plan's amplitude of 1.2 to 1.5 V. Benches with
no row are listed as run, with a few of their figures. The ``vco`` and
``tank_start`` benches were run on the oscillator as it stands, with its
low-Vt PMOS pair (commit cc21265), and the vco bench in its full form.
``tank_start`` starts the whole analog top from its DC operating point at
the reset codes 0/31 and at 63/63, with the crossing's passives and with
typical ones, and gives the smallest differential peak after 40 ns. Its row
asks for 1.0 V at -40 °C, so at 125 °C the bench is judged on the start
alone.

.. list-table::
   :header-rows: 1
   :widths: 12 12 52 24

   * - Bench
     - Crossing
     - Key figures
     - Works
   * - ``bias``
     - ``ss_cold``
     - i_nb_ua 6.834, started_pd 1, started_ramp 1
     - yes
   * - ``bias``
     - ``ff_hot_low``
     - i_nb_ua 14.72, started_pd 1, started_ramp 1
     - yes
   * - ``bias``
     - ``ss_low_rc``
     - i_nb_ua 16.91, started_pd 1, started_ramp 1
     - yes
   * - ``bias``
     - ``ff_high_rc``
     - i_nb_ua 6.58, started_pd 1, started_ramp 1
     - yes
   * - ``vco``
     - ``ss_cold``
     - f_low_ghz 4.312, f_high_ghz 5.322, overlap_min_pct 58.23, fine_step_max_mhz 2.084, amplitude_vpk 1.311, device_vmax_v 1.607, kv_low_mhz_per_v 74.52, kv_high_mhz_per_v 36.31, supply_pushing_mhz_per_v -315.8
     - yes
   * - ``vco``
     - ``ff_hot_low``
     - f_low_ghz 4.724, f_high_ghz 5.508, overlap_min_pct 175.9, fine_step_max_mhz 1.249, amplitude_vpk 1.139, device_vmax_v 1.541, kv_low_mhz_per_v 62.27, kv_high_mhz_per_v 50.81, supply_pushing_mhz_per_v -93.18
     - yes
   * - ``vco``
     - ``ss_low_rc``
     - f_low_ghz 4.775, f_high_ghz 5.513, overlap_min_pct 185.2, fine_step_max_mhz 1.049, amplitude_vpk 1.218, device_vmax_v 1.574, kv_low_mhz_per_v 65.21, kv_high_mhz_per_v 44.25, supply_pushing_mhz_per_v -245.7
     - yes
   * - ``vco``
     - ``ff_high_rc``
     - f_low_ghz 4.271, f_high_ghz 5.342, overlap_min_pct 71.26, fine_step_max_mhz 2.896, amplitude_vpk 1.255, device_vmax_v 1.775, kv_low_mhz_per_v 60.81, kv_high_mhz_per_v 54.51, supply_pushing_mhz_per_v -52.20
     - no: fine step over 2.8 MHz
   * - ``tank_start``
     - ``ss_cold``
     - amplitude at 0/31 and 63/63 with the crossing's passives, then with typical ones: 1.359, 1.059, 1.445, 1.257 V; kick 25 to 28 mV
     - yes
   * - ``tank_start``
     - ``ff_hot_low``
     - amplitude at 0/31 and 63/63 with the crossing's passives, then with typical ones: 1.256, 1.088, 1.083, 0.835 V; kick 25 to 28 mV
     - yes: starts in every run, no row at 125 °C
   * - ``tank_start``
     - ``ss_low_rc``
     - amplitude at 0/31 and 63/63 with the crossing's passives, then with typical ones: 1.330, 1.183, 1.224, 0.999 V; kick 25 to 28 mV
     - yes: starts in every run, no row at 125 °C
   * - ``tank_start``
     - ``ff_high_rc``
     - amplitude at 0/31 and 63/63 with the crossing's passives, then with typical ones: 1.324, 1.054, 1.472, 1.261 V; kick 25 to 28 mV
     - yes
   * - ``cml_div4``
     - ``ss_cold``
     - divides_by_4 1, fmax_ghz 14, fmin_ghz 0.5, d2s_delay_ps 159.3, out_duty_pct 47.57
     - yes
   * - ``cml_div4``
     - ``ff_hot_low``
     - divides_by_4 1, fmax_ghz 13.5, fmin_ghz 0.5, d2s_delay_ps 112, out_duty_pct 51.95
     - yes
   * - ``cml_div4``
     - ``ss_low_rc``
     - divides_by_4 1, fmax_ghz 11, fmin_ghz 2, d2s_delay_ps 139.4, out_duty_pct 50.92
     - yes
   * - ``cml_div4``
     - ``ff_high_rc``
     - divides_by_4 1, fmax_ghz 15, fmin_ghz 0.5, d2s_delay_ps 99.35, out_duty_pct 50.77
     - yes
   * - ``divider``
     - ``ss_cold``
     - fmax_ghz 3.8, ratio_1g25 8
     - yes
   * - ``divider``
     - ``ff_hot_low``
     - fmax_ghz 4, ratio_1g25 8
     - yes
   * - ``divider``
     - ``ss_low_rc``
     - fmax_ghz 4, ratio_1g25 8
     - yes
   * - ``divider``
     - ``ff_high_rc``
     - fmax_ghz 4, ratio_1g25 8
     - yes
   * - ``cml_buffer``
     - ``ss_cold``
     - swing_mv 1427, out_duty_pct 50
     - yes
   * - ``cml_buffer``
     - ``ff_hot_low``
     - swing_mv 1313, out_duty_pct 50
     - yes
   * - ``cml_buffer``
     - ``ss_low_rc``
     - swing_mv 1143, out_duty_pct 50
     - yes
   * - ``cml_buffer``
     - ``ff_high_rc``
     - swing_mv 1773, out_duty_pct 50
     - yes
   * - ``pulser``
     - ``ss_cold``
     - tp_ps 452, tp_cold_shift_pct 2.22e-13, tp_hot_shift_pct 5.514
     - yes
   * - ``pulser``
     - ``ff_hot_low``
     - tp_ps 293.9, tp_cold_shift_pct 5.992, tp_hot_shift_pct 4.441e-13
     - yes
   * - ``pulser``
     - ``ss_low_rc``
     - tp_ps 327.4, tp_cold_shift_pct 19.44, tp_hot_shift_pct 2.22e-13
     - no: pulse width shift over 10 %
   * - ``pulser``
     - ``ff_high_rc``
     - tp_ps 497.7, tp_cold_shift_pct 1.998e-13, tp_hot_shift_pct 4.424
     - yes
   * - ``detector``
     - ``ss_cold``
     - k_loop_ua_per_rad 10.75, gm_us 146.3, null_offset_ps -30.34
     - ran, no row to judge
   * - ``detector``
     - ``ff_hot_low``
     - k_loop_ua_per_rad 9.685, gm_us 192.8, null_offset_ps -29.45
     - ran, no row to judge
   * - ``detector``
     - ``ss_low_rc``
     - k_loop_ua_per_rad 8.327, gm_us 193.3, null_offset_ps -35.26
     - ran, no row to judge
   * - ``detector``
     - ``ff_high_rc``
     - k_loop_ua_per_rad 14.32, gm_us 147.9, null_offset_ps -18.29
     - ran, no row to judge
   * - ``pfd``
     - ``ss_cold``
     - up_width_lead_ps 696, reset_pulse_lead_ps 496.7
     - ran, no row to judge
   * - ``pfd``
     - ``ff_hot_low``
     - up_width_lead_ps 519.5, reset_pulse_lead_ps 317.6
     - ran, no row to judge
   * - ``pfd``
     - ``ss_low_rc``
     - up_width_lead_ps 705.1, reset_pulse_lead_ps 504.8
     - ran, no row to judge
   * - ``pfd``
     - ``ff_high_rc``
     - up_width_lead_ps 461.9, reset_pulse_lead_ps 260.1
     - ran, no row to judge
   * - ``dead_zone``
     - ``ss_cold``
     - no figures, the run failed
     - no: the run failed
   * - ``dead_zone``
     - ``ff_hot_low``
     - no figures, the run failed
     - no: the run failed
   * - ``dead_zone``
     - ``ss_low_rc``
     - no figures, the run failed
     - no: the run failed
   * - ``dead_zone``
     - ``ff_high_rc``
     - narrow_width_ps 54.49, wide_width_ps 962.9, narrow_inside_flag 0, narrow_outside_flag 1, wide_inside_flag 0, wide_outside_flag 1, crossed_pulses 0, flag_clear 1
     - yes
   * - ``fll_cp``
     - ``ss_cold``
     - i_up_fb_090_ua 132, mismatch_fb_pct -3.035, clamp_error_fb_mv 8.223
     - ran, no row to judge
   * - ``fll_cp``
     - ``ff_hot_low``
     - i_up_fb_090_ua 288.5, mismatch_fb_pct -0.3611, clamp_error_fb_mv 19.04
     - ran, no row to judge
   * - ``fll_cp``
     - ``ss_low_rc``
     - i_up_fb_090_ua 333.7, mismatch_fb_pct -2.111, clamp_error_fb_mv 29.8
     - ran, no row to judge
   * - ``fll_cp``
     - ``ff_high_rc``
     - i_up_fb_090_ua 127.2, mismatch_fb_pct 0.3639, clamp_error_fb_mv 6.765
     - ran, no row to judge
   * - ``loop_filter``
     - ``ss_cold``
     - r1_sampling_kohm 10.71, preset_settle_ns 971
     - ran, no row to judge
   * - ``loop_filter``
     - ``ff_hot_low``
     - r1_sampling_kohm 9.402, preset_settle_ns 562.2
     - ran, no row to judge
   * - ``loop_filter``
     - ``ss_low_rc``
     - r1_sampling_kohm 8.865, preset_settle_ns 562.5
     - ran, no row to judge
   * - ``loop_filter``
     - ``ff_high_rc``
     - r1_sampling_kohm 11.38, preset_settle_ns 864.3
     - ran, no row to judge
   * - ``window_comp``
     - ``ss_cold``
     - hi_rise_v 1.089, hi_fall_v 1.082, lo_fall_v 0.6147, lo_rise_v 0.6206
     - ran, no row to judge
   * - ``window_comp``
     - ``ff_hot_low``
     - hi_rise_v 1.088, hi_fall_v 1.072, lo_fall_v 0.6162, lo_rise_v 0.6295
     - ran, no row to judge
   * - ``window_comp``
     - ``ss_low_rc``
     - hi_rise_v 1.088, hi_fall_v 1.073, lo_fall_v 0.6159, lo_rise_v 0.6255
     - ran, no row to judge
   * - ``window_comp``
     - ``ff_high_rc``
     - hi_rise_v 1.206, hi_fall_v 1.197, lo_fall_v 0.6806, lo_rise_v 0.6909
     - ran, no row to judge
   * - ``ref_buffer``
     - ``ss_cold``
     - delay_ps 205, duty_pct 50.3, ctrl_after_fall_ps 308.4
     - ran, no row to judge
   * - ``ref_buffer``
     - ``ff_hot_low``
     - delay_ps 163, duty_pct 49.95, ctrl_after_fall_ps 176.5
     - ran, no row to judge
   * - ``ref_buffer``
     - ``ss_low_rc``
     - delay_ps 209.7, duty_pct 50.09, ctrl_after_fall_ps 317.9
     - ran, no row to judge
   * - ``ref_buffer``
     - ``ff_high_rc``
     - delay_ps 135.7, duty_pct 50.28, ctrl_after_fall_ps 161.9
     - ran, no row to judge

3. Misses
---------

The d2s converter stopped at ``ss_cold`` while its tail was on the
constant-gm rail. Its tail is now set by a kit resistor from VDD, and the
divider bench counts 8 through it at that crossing. The case is kept as the
row ``divide_by_8_ratio_cold``, which runs the divider bench at -40 °C at
every corner and so reaches ss at 1.71 V and -40 °C from ``ss_hot``.

The CML divide-by-4 ran free at ``ss_low_rc`` and found no frequency that
it divided. Its second stage ran at about 3.8 GHz while the first divided
the 5.0 GHz input correctly, and a tail bias fed by a kit resistor alone
(2.99 mA instead of the constant-gm rail's 4.19 mA) left it running free.
The first stage's loads are now 830 Ohm instead of 553 Ohm, which raises
the clock of the second stage from 1.1 to 1.3 V differential peak-to-peak,
and the tails of the divider and the output buffer are fed by a kit
resistor of the loads' kind, as in d2s. The divider then divides from 2 to
11 GHz at ``ss_low_rc`` and from 0.5 GHz (the sweep's lowest point) at the
other crossings. Its rows in the table above and those of the output buffer
were printed by this change. No row of ``signoff/esspel.toml`` reaches
``ss_low_rc``, because ``at`` moves only the temperature and no locked
corner has ss with low passives.

The divider's figures at the locked corners moved as below (cml_div4 bench,
schematic, before at commit ad174d8 and after with this change). The input
capacitance is the load that the divider puts on each side of the tank. The
vco bench with this change (schematic) moved its band edges by 1 MHz or
less from those of commit 22952c2 at tt and ``ss_hot`` (4.515 and 5.432 GHz,
4.276 and 5.206 GHz), and down by 3 and 4 MHz at ``ff_cold`` (4.765 and
5.653 GHz), where the input capacitance rose by 6 %. Every vco row is still
met at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Input capacitance (fF)
     - Divider current (mA)
     - d2s delay (ps)
     - Highest input (GHz)
   * - tt
     - 17.78 to 18.13
     - 2.96 to 2.95
     - 123.3 to 124.9
     - 17 to 14.5
   * - ``ss_hot``
     - 19.07 to 18.65
     - 3.01 to 2.38
     - 154.8 to 159.6
     - 12.5 to 11.5
   * - ``ff_cold``
     - 16.70 to 17.73
     - 2.86 to 3.65
     - 85.2 to 88.4
     - 18.5 to 18.5

The oscillator's tail diode is fed by three PB units and by 8 times a Vgs/R
reference on an n-diffusion resistor, which rises as it gets colder
(``circuits/vco_core.spice``), because the constant-gm rail alone left the
tank at 0.82 and 0.88 V at ``ss_cold`` and ``ff_high_rc`` and let it die out
at ss, 1.71 V and -40 °C. Its PMOS pair is low-Vt. With standard PMOS the
two pairs' thresholds took the whole supply at rest at ``ss_cold``, the tail
sat in triode, and the tank died out from its DC operating point at 63/63
and, with high passives, at the reset codes, while a warm-started tank kept
running (``doc/failures.rst``, section 1). Both cases are kept as rows that
run at -40 °C at every corner, and so reach ss at 1.71 V and -40 °C from
``ss_hot``: ``tank_hold_cold`` (the oscillator alone started warm at coarse
code 11, 1.309 V at ``ss_hot``) and ``tank_start_cold`` (``tank_start`` at
1.71 V, 1.055 V at ``ss_hot``), both from ``signoff sim`` on cc21265,
schematic. The low-Vt pair raised the supply pushing, most at the slow
crossings, where the tail runs near triode and its current, and with it the
amplitude, follows VDD: -315.8 MHz/V at ``ss_cold`` (table above), against
-162 MHz/V for the standard pair at coarse code 13 in a hand run (schematic) of the
oscillator with the ``tank_hold`` loads.

The cases below are not mended and stand as listed misses.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Block and crossing
     - Miss
     - Reason
   * - vco at ``ff_high_rc``
     - Largest fine step of 2.90 MHz against 2.8 MHz.
     - High capacitance and -40 °C together. The unit is sized for the
       locked corners.

The benches of the CML divide-by-4 and the output buffer drive them from a
source of 1.35 V differential peak, so the figures above do not include the
lower tank amplitude of the crossings. With the drive lowered to the
oscillator's 0.82 V at ``ss_cold`` and 0.88 V at ``ff_high_rc`` (this
change, both benches with only ``vpeak`` changed, schematic), the divider
still divides from 0.5 to 14 and 15 GHz. The output buffer then swings
953 mV at ``ss_cold`` (924 mV before this change), under the 1000 mV of the
row ``output_swing``, and 1450 mV at ``ff_high_rc``. These drives were the
tank amplitudes on the constant-gm tail. The tank now reads 1.31 and 1.26 V
at these crossings, and the two benches were not rerun at that drive.

4. Other blocks
---------------

The crossings also showed the following in blocks outside the oscillator,
bias and divider path. They are listed here for their own designers and are
not mended.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Block and crossing
     - Finding
   * - pulser at ``ss_low_rc``
     - The pulse width at -40 °C moves by 19.4 % against the crossing's own,
       over the 10 % of the row ``pulse_width_cold``.
   * - dead_zone at ``ss_cold``, ``ff_hot_low`` and ``ss_low_rc``
     - ngspice stopped with "Timestep too small" at 5.975 ns in the
       dead-zone bench, on nodes of the fll_cp pump that it drives (a switch
       source, ``upt`` and the VTUNE source), so these runs gave no figures.
       It ran at ``ff_high_rc``.
   * - window_comp at every crossing
     - LO trips at 0.61 to 0.63 V at the three crossings at 1.71 V, below
       the 0.65 V window edge. At ``ff_high_rc`` (1.89 V) HI trips at 1.21 V,
       above the 1.15 V edge.
   * - detector at every crossing
     - K_loop runs from 8.3 µA/rad (``ss_low_rc``) to 14.3 µA/rad
       (``ff_high_rc``), against about 9.5 µA/rad held within 12 % in the
       plan.
