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
inside the oxide row. The fixed tank capacitor of the binary bank was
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
(sampler, CML divider with its wire estimate, output buffer with 150 fF a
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
against that wait (section 6). A carry also moves CARRY - 1 fine units, and
the fine units settle more slowly than the coarse unit, so the carries'
excursions come mostly from the fine bank's part of the step.

The loop model's banks still step at once. Its fit runs at every corner in
the model bench, and following the measured settling there would repeat the
twins (469 CPU-s at ss_hot on the present bank, section 7), so this stays
open (``model_bank_transient`` in ``signoff/pending``). The ramp rows run on
the model as before.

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

The carry twin's phase difference from the held twin was still growing at
the end of the run, by about 1.2 ps a cycle, so the 20 cycles do not hold
its peak. Averaged over each reference cycle, the tank ran 1.2 to 1.35 MHz
slower than the held twin's once VTUNE's move is taken out through the
preset gain (66.6 MHz/V), steady from the second cycle after the carry
and close to the carry's net step on the oscillator alone at tt (0.85 fine
units of 1.58 MHz, 1.34 MHz, in the ``bank_step`` run of section 7 with
the xhigh_po plate resistors). The loop corrected little of it: the cycle-mean VTUNE
stood 6 to 8 mV above the held twin's from the fifth cycle on, and the
voltage across C1 rose by only about 0.2 mV a cycle. The loop model fitted
to the same run's blocks, given the same step as a frequency step of
-1.3 MHz (``loop_model.run_loop`` run by hand on that run's parameters),
peaks at -9.8 ps fifteen cycles after it and recovers. The held twin's own
phase also drifts by about 0.5 ps a cycle over its 20 cycles. Read on each
twin alone (``loop.twin_record`` run by hand on that run's twins, the
charge that the filter's C1 and C2 take between generator edges), the
held twin drifted from -0.3 to -9.9 ps from the lock point while its
filter took 1 to 7.3 fC a cycle, and the carry twin fell to -29.8 ps
while its filter took 3.5 to 9.5 fC a cycle, still short of the 12.5 fC
that the detector table gives at its late peak. The twins' difference
hides that both pumps push the same way. The model, given the held twin's
own offset as a frequency step of -0.5 MHz from lock, peaks at -2.7 ps and
recovers; given -1.85 MHz, the two together, at -16.7 ps after about 20
cycles, and -3.0 MHz at -55.6 ps after about 40 cycles. So the twins start
about 0.5 MHz off the frequency that the deck holds in lock, which the
transistor loop corrects more slowly than the model, and the carry adds
its step to that; even at -29.8 ps the transistor pump gives less charge
than the peak of the detector table, which the model follows. Why is not
found (``carry_recovery`` in
``signoff/pending``). In the sign-off run of fe474e8 the carry twin read
19.88, 34.32 and 14.40 ps at tt, ss_hot and ff_cold, and at each corner its
last cycle held the largest difference.

The carry twin adds about 1000 CPU-s a corner to the loop bench: on the
fine bank's xhigh_po plate resistors the bench took 4198 CPU-s at tt with
it (on the quartered plate rail) and 3123 CPU-s without it (on the bank
as it was before section 7), user and system time of ``/usr/bin/time``
around ``signoff sim``. With the P+ poly plate resistors of section 7 the
bench, carry twin included, took 2103 CPU-s at tt.

6. Figures
----------

The figures below come from the sign-off run of a clean clone of commit
fe474e8 (schematic, oscillator alone, ``bank_step`` and ``bank_carry``
benches), with the fine bank's quartered plate rail and P+ poly plate
resistors (section 7). A carry's net step is in fine units, positive where
the tank speeds up; an ideal carry up reads -1 and an ideal carry down +1.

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
     - -0.77
     - -1.28
     - -0.84
     -
   * - carry down, net step (units)
     - +0.63
     - +1.48
     - +0.76
     -
   * - ``carry_net_units``
     - 0.77
     - 1.48
     - 0.84
     - at most 2
   * - carry up: excursion (ps), settling (ns)
     - 2.46, 12.3
     - 6.38, 18.6
     - 1.03, 6.3
     -
   * - carry down: excursion (ps), settling (ns)
     - 9.79, 58.7
     - 10.89, 54.3
     - 8.03, 41.2
     -
   * - ``carry_excursion_ps``
     - 9.79
     - 10.89
     - 8.03
     - at most 20
   * - fine step up: excursion (ps), settling (ns)
     - 3.37, 48.9
     - 0.19, 0.0
     - 0.30, 0.0
     -
   * - fine step down: excursion (ps), settling (ns)
     - 0.63, 1.5
     - 1.32, 6.2
     - 0.22, 0.0
     -
   * - ``fine_excursion_ps``
     - 3.37
     - 1.32
     - 0.30
     - at most 5
   * - coarse step: excursion (ps), ``coarse_settle_ns``
     - 2.02, 1.70
     - 3.46, 0.69
     - 1.35, 0.04
     -
   * - carries' final steps from the twins (units), up and down
     - -0.78, +0.60
     - -1.31, +1.28
     - -0.78, +0.77
     -
   * - fine unit, coarse step from the twins (MHz)
     - 1.60, -14.01
     - 1.82, -17.81
     - 1.26, -11.05
     -

Every bank-step row holds at every corner. The coarse step settles within
1.70 ns of the edge, far inside band search's 51.2 ns wait. The worst carry
is now the carry down at every corner (8.0 to 10.9 ps), which closes eight
fine units as it opens one coarse unit, and it settles over 41 to 59 ns;
the carry up, which opens the fine units, reads 1.0 to 6.4 ps. At tt one
fine step up reads 3.37 ps and settles over 49 ns, where the bench read
0.91 ps with the quartered rail on xhigh_po plate resistors (section 7);
the lower plate resistance is the only change between the two, and why it
moves that step at tt alone is not known. The carries' net steps from the
twins agree with ``bank_carry``'s held probes to within 0.2 units at
every corner. In the loop bench's carry twin of the same run the carry
peaks at 19.88, 34.32 and 14.40 ps from the held twin at tt, ss_hot and
ff_cold, with no count error, and at every corner the largest difference
is the last (section 5).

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
