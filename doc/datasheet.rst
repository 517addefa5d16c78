.. ==============================================================================
.. datasheet.rst                 Esspel datasheet
.. ==============================================================================

Esspel datasheet
================

Esspel is a 5.0 GHz sub-sampling clock generator for SKY130 at 1.8 V ±5 %
and -40 to 125 °C, which multiplies a 156.25 MHz reference by 32. The
figures of the whole IP are in the README's results table. The sections
below hold the parts that are signed off as drawn blocks.

1. CML divide-by-4
------------------

1.1 Layout
~~~~~~~~~~

The divider is drawn by ``layout/cml_div4.tcl`` (``make layout``), which
places the kit's Magic device generators for every transistor, resistor and
MIM capacitor of ``circuits/cml_div4.spice`` and draws the wires between
them. The four latches stand in columns of 16 µm, each inside a substrate
ring, with the tail at the bottom, then the clock pair, the data pair, the
hold pair and the load resistors. Each pair is split into halves placed
A B B A about the row's centre, with a shorted dummy at both ends of the
row, and the loads are four high-poly bars between two dummy bars. Metal2
lines join each row, metal3 verticals join the rows, and metal4 tracks join
the columns beside the rows that they serve. The bias column (kit resistor
into the tail diode) and the 2 pF MIM pair on NBD stand on the right.

.. figure:: figures/cml_div4_layout.png

   The drawn divider, rendered by ``make layout-plot``
   (``layout/render.py``) from the GDS of ``make layout``.

The pins are labelled on metal in the top cell, in the port order of the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Layer
     - Use
   * - INP, INN
     - metal4
     - tank inputs, at the left edge
   * - OUTP, OUTN
     - metal4
     - divided outputs to d2s, at the right edge
   * - VDD
     - metal2
     - supply rail over the load resistors
   * - VSS
     - metal1
     - substrate rings
   * - PB
     - metal4
     - kept for the parent's port list, joined to nothing inside

1.2 Sign-off
~~~~~~~~~~~~

``signoff run signoff/cml_div4.toml`` on clean clones of commits bb573d9
and c61987d (``.ci/run``) ended in SIGNOFF PASS with the same figures. The layout has no DRC violation in the
kit's KLayout deck or in Magic's full rules, its 48 devices and 7 ports
match the schematic after parallel devices are merged and shorted dummies
dropped, and Magic extracts 412.6 fF of wiring capacitance (capacitance
only). The cell measures 5124.7 µm². The planted fault ``divider_via_cut``
(one via1 left out of a drain stripe) is caught by LVS.

1.3 Schematic against extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares the ``cml_div4`` bench (tank driven from 25 Ohm a side,
d2s and a running TSPC as its load) on the schematic with wire estimates,
by ``signoff sim`` on commit 1e9acfd, with the same bench on the extracted
layout in the sign-off run of commit bb573d9. The delay is from the
divider's output crossing to the d2s output, which the loop model takes as
part of its divider-path delay. The current is the divider's own supply
current.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Highest input (GHz)
     - d2s delay (ps)
     - Current (mA)
     - Input capacitance (fF)
   * - tt
     - 14.5 to 9.5
     - 124.9 to 127.1
     - 2.951 to 2.950
     - 18.1 to 26.6
   * - ``ss_hot``
     - 11.5 to 7.5
     - 159.6 to 163.8
     - 2.376 to 2.378
     - 18.7 to 27.0
   * - ``ff_cold``
     - 18.5 to 11.5
     - 88.4 to 88.7
     - 3.655 to 3.646
     - 17.7 to 26.4

The highest input frequency falls by a third, because the nets between the
first stage's latches now carry 18 to 29 fF of wiring, where the schematic
estimated 2 fF on the slave's outputs alone. It still holds ``divider_max_input`` (at least 7.0 GHz) at every
corner, 0.5 GHz above the limit at ``ss_hot``, and the sweep's steps are
0.5 GHz. The tank sees about 9 fF more on each side, which lowered the
oscillator's highest band at ``ss_hot`` from 5.171 to 5.158 GHz (``vco``
bench). The current does not move, since the tails are set by the bias
column's resistor.

Inside the loop the divided edge landed 35 to 46 ps later than on the
schematic (``loop`` bench held twin, sign-off run of bb573d9 against that
of b865ef6), and 1.3 and 14.8 ps outside the narrow dead zone at ``ss_hot``
and ``ff_cold``. The TSPC's two skewed output inverters, which added about
that delay to centre the edge in the zone, are taken out
(``circuits/tspc_div8.spice``). The twins' divided edge then lies at most
-10.0, -10.5 and +37.4 ps from the reference, 47.4, 39.9 and 14.5 ps inside
the zone at tt, ``ss_hot`` and ``ff_cold`` (sign-off run of c61987d). The
loop model's divider-path delay, fitted by the ``model`` bench of the same
run to the divider path deck on the extracted divider, is 0.484, 0.650 and
0.369 ns at room temperature at tt, ``ss_hot`` and ``ff_cold``. It holds the d2s delay above and the
TSPC latency, but not the latches' own delay from the tank crossing
(``divider_delay_model`` in ``signoff/pending``).
