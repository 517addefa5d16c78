.. ==============================================================================
.. bank_steps.rst                Coarse bank, bank steps and drift carries
.. ==============================================================================

Bank steps
==========

1. The coarse bank
------------------

Drift tracking steps the fine bank one unit at a time and carries into the
coarse bank when the fine code reaches its end: the coarse code moves by one
and the fine code by CARRY - 1 units the other way. Band search's last
compare also moves the coarse code by one. The binary coarse bank switched
up to six bits at such a step. Its steps at the major transitions differed
from CARRY fine units by up to 6.1 MHz (design review R27), and a carry
swung the tank by up to 254 MHz for tens of nanoseconds while the switches'
plates re-biased through 29 kΩ (R28, ``doc/failures.rst``, section 1).

The coarse bank is now 63 equal thermometer units (``circuits/bank_coarse.spice``,
written by ``esspel/generate_bank_coarse.py``), and the logic decodes the
six-bit coarse code into the lines C0 to C62, so every coarse step switches
one unit. Each unit is a MIM pair (3.09 µm square a side) with a 40 µm NMOS
switch between its plates, a minimum NMOS pull-down on each plate to ground
and a minimum PMOS pull-up (l = 0.5 µm) on each plate to the idle rail at
0.72 of VDD, all gated by the unit's code line. Both plates are driven in
both states: to ground when the unit is closed, so the switch has its full
gate drive from the edge, and to the idle rail when it is open, which keeps
the open switch's junctions reverse biased on the swing and its thin oxide
inside the oxide row. The idle rail is a divider of two xhigh_po resistors
(about 1.3 kΩ Thevenin, 276 µA at tt) beside a 3.2 pF MIM capacitor
(section 8). The fixed tank capacitor of the binary bank was
removed, since 63 small units hold more open-state capacitance than six
binary bits.

The fine bank keeps its units: 63 units of 1 µm MIM pairs whose plates sit
at a fixed bias, the plate rail at mid-supply, through kit resistors in both
states. Its plate rail now has a quarter of its former resistance, and its
plate resistors are P+ poly of 30.8 kΩ in place of 110 kΩ of xhigh_po
(section 7).

2. Benches
----------

``bank_step`` runs the oscillator alone with the tank loads of the vco bench
(sampler, the drawn CML divider's extraction, output buffer with 150 fF a
side and the tank routes of the top level), VTUNE held at half the supply,
and every code line driven by a kit inverter whose input steps with a
100 ps edge. Two coarse probes (codes 16 and 48, fine code 31) place the
coarse code c that tunes to 5.0 GHz at the corner by the LC law, and two
fine probes (fine codes 0 and 63) give the fine unit; CARRY is the coarse
step over the fine unit, rounded, as the host writes it. Twin runs then
start from the same held state and the same deck, one stepping its code
lines 10 ns in and one not:

* from (c, 63): the carry up to (c + 1, 64 - CARRY), one fine step down to
  (c, 62) and the coarse step to (c + 1, 63) that band search's last
  compare takes;
* from (c + 1, 0): the carry down to (c, CARRY - 1) and one fine step up to
  (c + 1, 1).

The edge delay of each stepped twin against its held twin is compared with
the line through the step instant at the final frequency step, which is
fitted over 60 to 100 ns after the step. The largest departure over the
100 ns after the step is the step's open-loop phase excursion, and the last
edge that lies more than 0.5 ps off the fitted final line gives its settling
time. The twins run at 20 trap steps a tank cycle (10 ps). They took about
1600 CPU-s a corner on the fine bank's xhigh_po plate resistors and 469
CPU-s at ss_hot on its P+ poly ones (section 7).

``bank_carry`` reads each carry's net frequency step from held probes of the
same oscillator on either side of it, (c, 63) against (c + 1, 64 - CARRY)
and (c + 1, 0) against (c, CARRY - 1), in fine units from the same fine
probes. An ideal carry up reads -1 unit and an ideal carry down +1 unit.
The net step is a settled quantity, so this short bench (about 360 CPU-s a
corner) carries the row ``carry_net_units`` and the coarse-bank fault
``coarse_unit_half``, which would otherwise rerun the twins at every corner.
The twins print their own final steps beside it as ``carry_up_final_units``
and ``carry_down_final_units``.

3. Time step of the twins
-------------------------

A first ``bank_step`` run at tt with the twins at 12 trap steps a cycle
(16.7 ps) read 16.8 ps for the carry down and 4.8 ps for the fine step up,
the two steps from the start with every fine unit open, against 7.2 and
1.0 ps at 20 steps a cycle, and took 1724 CPU-s against 1622 CPU-s (both
at tt on the working tree before the commit that added this page, with
other runs sharing the machine). The twins therefore stay at 10 ps.

4. Settling and the model
-------------------------

The twins print each step's settling time, the last edge within 100 ns of
the step that lies more than 0.5 ps off its fitted final line. Band search
holds DRST for 4 control cycles (51.2 ns) after each coarse trial before it
counts, and its trial is the coarse step, so ``coarse_settle_ns`` is judged
against that wait (section 6). A carry down, however, opens a coarse unit,
and that settles over tens of nanoseconds (below).

The loop model's banks settle as the twins show. Each bank's part of a step
reaches the tank as a share that arrives at once and a share that lags with
a time constant, and the share and the time constant are set by the bank
and by whether its units close or open (``model/README.md``, section 1).
The ``bank_step`` bench fits the four kernels to its five twins together,
with a carry as the sum of its coarse part and its CARRY - 1 fine units
(``esspel/bank_settling.py``, ``model/README.md``, section 4.1), and prints
them beside the fit's largest gap from the measured curves. Fitting them
in the model bench would repeat the twins, so ``make settling`` writes the
three corners' fits to ``model/bank_settling.json`` and the model bench
takes its corner's entry. The bench's ``settling_table`` row holds the
table to within 0.5 ps of the run's own fit over every step's 100 ns.

The table below comes from ``make settling`` (``signoff sim
signoff/esspel.toml bank_step`` at the three corners, schematic, then
``esspel.bank_settling`` on its run folders) on commit cc21265, the
oscillator with its low-Vt PMOS pair. A share above one belongs to a unit
that first moves the tank the other way. At tt a closing fine unit left
almost no lagging share, and the fit put its time constant at the end of its
grid.
After a coarse unit closes, the twins show the tank running fast for about
half a nanosecond before it slows. Its plates were not probed, so the cause
is not confirmed; most likely it is the pull-downs taking the plates from
the idle rail to ground.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Kernel, share and time constant (ns)
     - tt
     - ss_hot
     - ff_cold
   * - coarse unit closing
     - 2.22, 0.27
     - 2.35, 0.41
     - 2.21, 0.20
   * - coarse unit opening
     - 0.31, 13.8
     - 0.29, 13.8
     - 0.49, 7.89
   * - fine unit closing
     - 0.001, 200
     - 0.23, 2.23
     - 0.18, 4.49
   * - fine unit opening
     - 0.22, 6.85
     - 0.41, 6.85
     - 0.10, 6.85
   * - largest gap of the fit from the twins (ps)
     - 0.49
     - 1.10
     - 0.60

The slow part of a carry down is the opening coarse unit, whose plates
rise to the idle rail through minimum PMOS devices, and it did not speed up
with the faster idle rail. The largest gaps are the first nanosecond of the
coarse step and the carries. On the former idle rail the same fit, made on
the twins of the sign-off run of 90b3e75, gave the closing fine unit at tt
a whole lagging share (1.09, 6.85 ns), because one fine step up read
3.37 ps there; on the faster rail it reads 0.62 ps.

With the tt kernels of the former idle rail the model bench (``signoff sim
signoff/esspel.toml model --corner tt``, model on the schematic blocks, run
by hand on the working tree of an earlier try of this work, not in the
history) read 0 slips and
0 flags in every ramp, as with banks that step at once in the sign-off run
of 90b3e75. The largest phase error from the lock point read 13.13, 12.44
and 17.56 ps in the ramps up, down and fast, against 13.21, 12.56 and
17.60 ps. The ramp down takes two carries, and over the 200 ns after each
the phase moved by at most 9.26 and 9.40 ps from its value before it,
against 8.63 and 8.68 ps with banks that step at once (records of both runs
read by hand). In the sign-off run of 19170a3, on that commit's table, every
ramp at every corner read 0 slips and 0 LOL flags, with largest phase
errors of 11.3 to 21.7 ps (the ramp down at ss_hot the largest). The
kernels are those of the corner's temperature and hold through the ramp.

5. The carry on transistors
---------------------------

The loop bench runs a third transistor twin beside the held and the stepped
one (``esspel/loop.py``): the held twin's deck, started in lock from the same
state, whose code lines carry up half a reference period before the fourth
reference edge, so that the three cycles before it show the lock the run
starts in. The carry is the one that drift tracking takes at the top of the
fine code, one coarse unit closed and CARRY - 1 fine units opened, taken at
the twins' own codes: from (23, 31) to (24, 23) at tt, with CARRY at the
logic's reset value of 9. The lines that move get kit inverters of their
own, and the held, stepped and carry twins and their opening run share that
deck, so they differ only in the step each takes. The held twin and the
carry twin run 20 reference cycles and the stepped twin 15.

The bench prints ``carry_hold_spread_ps`` (the carry twin's spread over its
three cycles before the carry), ``carry_count_errors`` (its divided edges
over the 20 cycles, one a reference period with 32 tank cycles between) and
``carry_peak_ps`` (the largest phase difference from the held twin from the
carry on), with own rows of at most 2 ps, 0 and 50 ps. At tt (``signoff sim
signoff/esspel.toml loop --corner tt``, schematic, run by hand on the
working tree that became commit fe474e8) they read 0.30 ps, 0 and
19.88 ps, and the held twin's step figures stood as before (step error
8.53 %).

In the sign-off run of fe474e8 the carry twin's phase difference from the
held twin was still growing at the run's end at every corner, by about
1.2 ps a cycle at tt, and the held twin's own phase fell from -0.3 to
-9.9 ps from the lock point over its 20 cycles. The twins start in lock:
over their first four cycles the deck ran within 0.04 to 0.14 MHz of the
lock frequency at tt (0.17 to 0.37 MHz at ss_hot, -0.03 to -0.09 MHz at
ff_cold), once VTUNE's move is taken out through the preset gain. The
deck's own frequency then fell through the run at a held VTUNE, by
1.56, 2.09 and 0.58 MHz by the last cycle at tt, ss_hot and ff_cold, still
falling. The oscillator's start kicked the coarse bank's idle rail to
1.356 V against its divider's 1.296 V at tt, and the rail relaxed with a
time constant near 45 ns, not the 17 ns of its divider and capacitor. The
open units' plates followed it (34 mV against the rail's 24 mV from 43 to
146 ns), and the tank tracked the plates at about 45 kHz/mV. With that
drift on its capacitance node the loop model read -9.7 ps at the held
twin's last cycle against the twin's -9.9 ps, and -26.0 against -29.8 ps
for the carry twin. The pump adds to it: the deck's saturated charge can
hold the phase against at most 0.98, 2.01 and 0.47 MHz at tt, ss_hot and
ff_cold, and the drift had already used about 70 % of it at tt, so the
carry twin ran into the limit. These figures come from hand-made copies of
that run's twins at tt and ff_cold with more nodes saved (about 44 CPU-min
in all), read by scripts; the cause at ss_hot and ff_cold was inferred from
the drift alone. The idle rail's divider now has a quarter of its
resistance (section 8).

The transistor pump also gives less charge than the detector table that
the model follows, 16 to 40 % at its late peak. Two parts of that were
found in hand-made copies of the detector bench: the deck's tank runs at
1.07 V common mode against the bench's 0.9 V, which moves the table's null
from -27.3 to -33.2 ps at tt, and the IP's loop filter on VTUNE, where the
bench has a stiff source, lowers the late peak from 12.5 to 10.5 fC at tt
(19.6 to 16.6 fC at ss_hot, 9.05 to 7.75 fC at ff_cold), because VTUNE
jumps by about 20 mV on C2 during each pulse. At ff_cold the deck still
saturates near 5.6 fC against the 7.7 fC of the bench with the filter, for
a reason not found. The model's gain is the line between the window
edges, below the preset gain at the lock point, which offsets the table's
surplus at tt and not at the other corners. Both belong to the loop-gain
item (``loop_gain`` in ``signoff/pending``). Hand-made copies of the
benches must run with the ``.spiceinit`` that the sign-off tool writes
under ``build/signoff/<name>/spice`` (``set ngbehavior=hsa``); without it
the detector bench gave another table.

The carry twin adds about 1000 CPU-s a corner to the loop bench: on the
fine bank's xhigh_po plate resistors the bench took 4198 CPU-s at tt with
it (on the quartered plate rail) and 3123 CPU-s without it (on the bank
as it was before section 7), user and system time of ``/usr/bin/time``
around ``signoff sim``. With the P+ poly plate resistors of section 7 the
bench, carry twin included, took 2103 CPU-s at tt.

6. Figures
----------

The figures below come from the sign-off run of a clean clone of commit
19170a3 (schematic, oscillator alone, ``bank_step`` and ``bank_carry``
benches), with the fine bank's quartered plate rail and P+ poly plate
resistors (section 7) and the coarse bank's faster idle rail (section 8).
A carry's net step is in fine units, positive where the tank speeds up; an
ideal carry up reads -1 and an ideal carry down +1.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Row
   * - coarse code at 5.0 GHz, CARRY
     - 23, 9
     - 8, 9
     - 42, 9
     -
   * - carry up, net step (units)
     - -0.75
     - -1.25
     - -0.81
     -
   * - carry down, net step (units)
     - +0.78
     - +1.48
     - +0.66
     -
   * - ``carry_net_units``
     - 0.78
     - 1.48
     - 0.81
     - at most 2
   * - carry up: excursion (ps), settling (ns)
     - 2.41, 12.1
     - 6.38, 18.2
     - 1.02, 5.3
     -
   * - carry down: excursion (ps), settling (ns)
     - 10.74, 56.3
     - 11.38, 45.6
     - 6.77, 23.9
     -
   * - ``carry_excursion_ps``
     - 10.74
     - 11.38
     - 6.77
     - at most 20
   * - fine step up: excursion (ps), settling (ns)
     - 0.62, 26.9
     - 0.15, 0.0
     - 0.25, 0.0
     -
   * - fine step down: excursion (ps), settling (ns)
     - 0.59, 0.9
     - 1.31, 4.6
     - 0.26, 0.0
     -
   * - ``fine_excursion_ps``
     - 0.62
     - 1.31
     - 0.26
     - at most 5
   * - coarse step: excursion (ps), ``coarse_settle_ns``
     - 2.01, 0.28
     - 3.43, 0.69
     - 1.34, 0.04
     -
   * - carries' final steps from the twins (units), up and down
     - -0.76, +0.63
     - -1.32, +1.56
     - -0.77, +0.82
     -
   * - fine unit, coarse step from the twins (MHz)
     - 1.61, -14.01
     - 1.81, -17.77
     - 1.26, -11.03
     -
   * - settling fit's largest gap (ps), ``settling_table_gap_ps``
     - 0.72, 0.00
     - 1.18, 0.00
     - 0.48, 0.00
     - at most 0.5

Every bank-step row holds at every corner. The coarse step settles within
0.69 ns of the edge, far inside band search's 51.2 ns wait. The worst carry
is the carry down at every corner (6.8 to 11.4 ps), which opens one coarse
unit as it closes eight fine units, and it settles over 24 to 56 ns; the
carry up reads 1.0 to 6.4 ps. Against the run of fe474e8, on the former
idle rail, the worst fine step fell from 3.37 to 0.62 ps at tt, and the
carry down moved from 9.79 to 10.74, 10.89 to 11.38 and 8.03 to 6.77 ps.
The carries' net steps from the twins agree with ``bank_carry``'s held
probes to within 0.2 units at every corner. In the loop bench's carry twin
of the same run the carry peaks at 12.03, 27.41 and 11.99 ps from the held
twin at tt, ss_hot and ff_cold (19.88, 34.32 and 14.40 ps in the run of
fe474e8), with no count error, and at every corner the largest difference
is still the last (section 5).

7. The fine bank's plate rail and plate resistors
-------------------------------------------------

In the sign-off run of 061daf4 one fine step down at ss_hot read 5.16 ps of
open-loop excursion and settled over 40 ns, and the carry up, which opens
eight fine units, 31.42 ps; the steps that close fine units read 1.35 and
3.03 ps. Two twins of the ``bank_step`` deck at ss_hot (the step from
(9, 63) to (9, 62), 70 ns, run by hand with the corner's header and cells
from that run, with the plate rail, two open plates and two closed plates
saved) showed the cause. The opening unit's plates fell to 0.64 V on
average (0.36 V at the bottom of the swing) 0.5 ns after the edge and were
back at 0.82 V after 2 ns: its switch's channel charge went out through its
own plate resistors into the shared plate rail. The rail then stood 2.8 mV
below the held twin's 2 ns after the edge, 1.8 mV after 10 ns and 0.6 mV
after 40 ns, and it carried the plates of every closed unit with it, so a
third of the step was missing for tens of nanoseconds: the phase error
against the final line grew by -0.20 ps/ns just after the step and by
-0.37 ps/ns 50 ns later.

The phase lost goes as the charge times the rail's resistance, not its
capacitance. With the rail's two resistors cut from l = 4 to l = 1 µm
(xhigh_po, 0.35 µm: 29.3 to 7.1 kΩ each at tt, 33.6 to 8.1 kΩ at ss_hot,
127 µA through the divider at tt), the same twins read 1.37 ps against
3.25 ps over the 59 ns that they ran, and the step reached its final line
within about 8 ns. The ``bank_step`` bench on that bank (``signoff sim
signoff/esspel.toml bank_step``, schematic, run by hand on the working tree
before the commit that brought it in) then read a worst carry of 8.45,
8.48 and 7.62 ps and a worst fine step of 0.91, 1.54 and 0.26 ps at tt,
ss_hot and ff_cold. The worst carry is now the carry down at every corner.

The same bench took 1143 CPU-s at ss_hot. A 12 ns probe of its oscillator
at tt took 34.7 CPU-s, and 15.9 CPU-s with the fine bank's 126 plate
resistors replaced by plain SPICE resistors of the same value in a copy of
the netlist made only for that timing: the kit models xhigh_po's body as a
resistor whose value is an expression of the voltages across it and to the
substrate, evaluated at every iteration. The plate resistors are now P+
poly (``sky130_fd_pr__res_high_po_0p35``, l = 30 µm: 30.8 kΩ at tt, 36.0 at
ss_hot, 26.4 at ff_cold), whose model is linear. The lower resistance
loads the tank through the open units' plates: in the same 12 ns probe the
amplitude fell by 1.6 % at tt and ss_hot (1.187 to 1.169 V and 0.996 to
0.980 V) and the frequency by 0.7 and 3.5 MHz, and the probe took 14.4 and
16.2 CPU-s against 34.4 and 32.1 (run by hand on the cells of the sign-off
run of 061daf4 at tt and ss_hot with the one change). On that bank the vco
bench read a fine step of at most 2.08 MHz and a top band of 5.171 GHz at
ss_hot, and the ``bank_step`` bench at ss_hot read a worst carry of
10.89 ps (the carry down; 6.38 ps up) and a worst fine step of 1.32 ps in
469 CPU-s (both ``signoff sim``, schematic, run by hand on the working tree
before the commit that brought the change in).

8. The coarse bank's idle rail
------------------------------

The idle rail's divider had 5 kΩ Thevenin (69 µA at tt), which with its
3.2 pF was meant to settle in about 17 ns. In the loop bench's twins the
oscillator's start kicked the rail about 60 mV high, and it relaxed over
about 45 ns, carrying every open unit's plates and the tank's frequency
with it through the twins' 20 cycles (section 5). The divider's two
resistors are now a quarter of their length (l = 1.25 and 3.175 µm,
``esspel/generate_bank_coarse.py``, ``make banks``), which keeps the rail
at 1.285 V against 1.290 V at tt and draws 276 µA.

The runs below were made by hand on the working tree of an earlier try of
this work (not in the history) with that one change, schematic. The loop bench at tt (``signoff sim
signoff/esspel.toml loop --corner tt``, 1766 CPU-s) read a carry peak of
12.03 ps against 19.88 ps in the sign-off run of fe474e8, and the held
twin stayed within 1.6 ps of the lock point over its 20 cycles, where it
had fallen to -8.5 ps in the sign-off run of 90b3e75. The carry twin's
difference from the held twin still grew in the last cycle, but by 0.1 ps
against 1.2 ps. The step error against the model fell from 8.53 to
3.22 %, the lock error stayed at 0.345 ps and the power rose from 22.16 to
22.53 mW. The ``bank_step`` bench at the three corners (``make settling``)
read a worst carry of 10.74, 11.38 and 6.77 ps at tt, ss_hot and ff_cold
(9.79, 10.89 and 8.03 ps before) and a worst fine step of 0.62, 1.31 and
0.26 ps (3.37, 1.32 and 0.30 ps before). The carry down's slow part is the
opening coarse unit itself, not the rail. The sign-off run of a clean clone
of commit 19170a3, whose parent cc101cc brought the change in, read the
same ``bank_step`` figures and carry peaks of 12.03, 27.41 and 11.99 ps at tt, ss_hot and
ff_cold, a step error against the model of 3.22, 5.19 and 21.02 % (8.53,
6.30 and 26.02 % in the run of fe474e8) and a power of 22.53, 17.79 and
28.45 mW.

9. The bank steps with the drawn divider
----------------------------------------

With the CML divide-by-4's extraction on the tank, its input capacitance
rose from about 18 to 27 fF a side (``doc/datasheet.rst``, section 1), and
the coarse code that tunes to 5.0 GHz at tt fell from 23 to 22. The
``bank_step`` twins are then taken from coarse codes 22 and 23 instead of
23 and 24. The table compares the bench at tt on the extracted divider
(sign-off runs of bb573d9 and c61987d, the same figures) with the same
bench and cells on the schematic divider (``signoff sim --schematic``,
tt, on the working tree of bb573d9).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at tt
     - Schematic divider
     - Extracted divider
   * - coarse code at 5.0 GHz
     - 23
     - 22
   * - carry up, carry down (ps)
     - 2.37, 10.74
     - 2.26, 10.14
   * - fine up, fine down (ps)
     - 0.63, 0.58
     - 6.07, 0.52
   * - fine up settling (ns)
     - 26.5
     - 62.7

The fine step up (fine code 0 to 1 at the upper coarse code) departs from
its line by less than 0.7 ps for the first 30 ns, then drifts to -6.0 ps
between 35 and 75 ns after the step, and stays there. The carry down,
taken from the same held twin, moves back by 1.5 ps over the same time.
The cause of the late drift is not found, and ``fine_excursion`` stands
open at tt. At ``ss_hot`` the coarse code stayed at 8 and at ``ff_cold`` it
fell from 42 to 41. The worst carry and fine step read 10.98 and 1.30 ps at
``ss_hot`` and 6.80 and 0.23 ps at ``ff_cold`` (run of c61987d), against
11.38 and 1.31 ps and 6.77 and 0.26 ps in the run of b865ef6 on the
schematic divider.

The model's settling table (``model/bank_settling.json``) was fitted again
by ``make settling`` on the extracted divider. Its ``run`` field names
bb573d9 with a dirty tree, which differed from that commit only in
``doc/failures.rst``.

10. The bank steps on the merged divider netlist
------------------------------------------------

With the divider's extraction taken with its parallel fingers merged
(``make merged``, ``doc/datasheet.rst``, section 9.4), the bank_step bench
of the sign-off run of a265edb read a worst fine step of 4.25 ps at tt,
under the row's 5 ps, where Magic's netlist as written gave 6.07 ps. The
worst carry read 10.16, 11.16 and 6.82 ps and the worst fine step 4.25,
1.39 and 0.23 ps at tt, ``ss_hot`` and ``ff_cold``, against 10.14, 10.98 and
6.80 ps and 6.07, 1.30 and 0.23 ps in the run of c61987d. The two netlists
hold the same devices, junction areas and capacitors, and the divider's own
figures agree within 0.2 % on them but for one 0.5 GHz step of its
highest-input sweep at ``ss_hot``. The late drift of section 9 therefore
moves by about 2 ps with details of the netlist that move the bench's other
figures by at most 0.18 ps.
Its cause is still not found, and it stays on ``signoff/pending`` as
``fine_step_drift`` while the row is met.

The settling table was fitted again by ``make settling`` on the merged
netlist (``run`` field 1f117fe with a dirty tree, whose changes were in the
datasheet, the spur bench's new files and ``doc/loop_runs.rst``). The first
sign-off run on the merged netlist, with the table of section 9, missed the
``settling_table`` row at tt by 1.42 ps (1.92 ps against 0.5 ps).

11. The bank steps on the low-Vt PMOS pair
------------------------------------------

With the oscillator's low-Vt PMOS pair (commit cc21265) the ``bank_step``
bench of ``make settling`` read a worst carry of 11.39, 12.42 and 6.82 ps
and a worst fine step of 0.58, 1.33 and 0.47 ps at tt, ``ss_hot`` and
``ff_cold`` (schematic with the extracted divider). The fine step up at tt
read 0.11 ps, so the late drift of section 9 does not show there on this
pair. Its cause was not found. The table of the former pair missed the
``settling_table`` row at tt by 1.70 ps (2.20 ps against 0.5 ps), so the
table was fitted again (section 4).
