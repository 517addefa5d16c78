.. ==============================================================================
.. design_review.rst             Design review findings and their coverage
.. ==============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it. A second reading of the plan against
the specification added R11 to R13. Every finding is listed below with its
failing case, its severity, the fix that was taken and the test or run that
covers it. Where the covering part is not built yet, the table says so and the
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
     - Not built yet: the logic bench case with bands offset by half a step,
       and a model cold start at each corner (``logic_rtl``,
       ``model_cosim``).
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
     - Not built yet: the model cold start and the ramp rows
       (``logic_rtl``, ``model_cosim``).
   * - R6
     - With CTRL_CLK on the rising REF edge the count windows sit on locked
       divided edges, and the raw dead-zone flag is a 200 ps pulse that a
       78 MHz synchroniser mostly misses.
     - medium
     - CTRL_CLK is REF/2 toggled on the falling REF edge, and the flag is
       latched in the dead-zone block until the logic clears it.
     - ``dead_zone`` bench (flag latched and cleared) and ``ref_buffer``
       bench (CTRL_CLK edge against the falling REF edge). The count-window
       case waits for the logic bench.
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
     - Not built yet: the spur bench (``spur_bench``).
   * - R9
     - The ramp had no tuning data below 125 °C at ss and no divider delay.
     - medium
     - The model bench runs the VCO and divider path at -40, 27 and 125 °C
       and fits f(…, T) and d(T).
     - Not built yet (``model_cosim``).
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
       persists with the fine bank at its end.
     - Not built yet: the rule is part of the logic's description in
       ``signoff/pending`` (``logic_rtl``).
   * - R12
     - A current-starved Tp goes as C/I while the constant-gm current goes
       as 1/(µR²), so the loop gain moves by 1.46 cold and 0.65 hot at
       typical silicon, which the paired R and C corners hide.
     - high
     - Tp is set by a kit MIM capacitor charged by a bias current to a
       threshold made by a copy of the same current in a kit resistor, so Tp
       goes as RC.
     - ``pulser`` bench: Tp at -40, 27 and 125 °C. The bandwidth at those
       temperatures waits for the model's temperature fit
       (``model_cosim``).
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
       dead zone (318 ps at tt). The logic's warm-start sequence is not built
       yet (``logic_rtl``).
