.. ==============================================================================
.. datasheet.rst                 Esspel datasheet
.. ==============================================================================

Esspel datasheet
================

1. Overview
-----------

Esspel is a 5.0 GHz clock generator IP for SKY130 at 1.8 V ±5 % and -40 to
125 °C. It multiplies a 156.25 MHz reference by 32 and drives a
differential CML clock. In sampling mode a sub-sampling phase detector
samples the tank at every rising reference edge, and its pump drives the
loop filter directly, so the locked path holds no divider and the detector
and pump noise is not multiplied by N². A frequency-locked helper, built
from a CML divide-by-4, a TSPC divide-by-8, a delayed-reset PFD and a pump
behind a dead zone, acquires the frequency and stays silent in lock. A
window comparator on VTUNE asks the control logic to step a fine capacitor
bank, with a carry into the coarse bank, so that the tank never walks off
the varactor as the die warms. In fallback mode the helper alone locks the
IP as a charge-pump PLL with its own filter setting. 51.6 pF of MIM between
VDD and VSS, half of it behind 2.9 Ω, decouples the supply behind its bond
wire.

The block diagram is shown below. Both pumps drive the one filter node
VTUNE, and the coil is a pi model outside the IP.

.. code-block:: text

   REF_IN -> ref_buffer -+-> pulser -> sspd <------ tank (COIL_P, COIL_N) <----+
                         |              |                                     |
                         |              v                                     |
                         |            sscp ---+                               |
                         |                    +-> loop_filter -- VTUNE -> vco +-> cml_buffer -> OUT_P, OUT_N
                         +-> pfd -> dead_zone -> fll_cp                        |
                         |    ^                        window_comp -> HI, LO   |
                         |    +-- tspc_div8 <- d2s <- cml_div4 <---------------+
                         +-> logic (REF/2), codes, enables, mode

Every analog block is a hand-written SPICE subcircuit in ``circuits/``. The
CML divide-by-4 is drawn (section 9), and the control logic is taken
through the kit's stock OpenROAD flow (section 10). Every other block is
simulated as a schematic with junction areas and wire estimates.

2. Pins
-------

The IP's pins are listed below. The control logic's own ports toward the
analog blocks are described in ``doc/logic.rst``, section 2.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.8 V ±5 %
   * - REF_IN
     - input
     - 156.25 MHz CMOS reference, 50 % duty cycle
   * - COIL_P, COIL_N
     - inout
     - tank, to the coil (1.2 nH differential, Q of 10, outside the IP)
   * - OUT_P, OUT_N
     - output
     - 5.0 GHz CML clock, into 150 fF a side
   * - RST_N
     - input
     - asynchronous reset, active low, released on CTRL_CLK
   * - CTRL_CLK
     - output
     - 78.125 MHz logic clock (REF/2 on the falling REF edge) for the
       register port
   * - REG_ADDR[3:0], REG_WDATA[7:0], REG_WE
     - input
     - register port on CTRL_CLK
   * - REG_RDATA[7:0]
     - output
     - read data, one cycle after the address
   * - LOCK, LOL
     - output
     - lock, and sticky loss of lock

3. Registers
------------

The registers are listed below. A read of STATUS returns LOL and clears
it, unless a new loss of lock sets it again in the same cycle. Unused
addresses read 0. The sequence that the registers start and watch is in
``doc/logic.rst``, section 4.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 46 18

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0
     - CONTROL
     - RW
     - 0 FALLBACK, 1 WARM, 2 POWER_DOWN
     - 0
   * - 1
     - WARM_COARSE
     - RW
     - 5:0 stored coarse code
     - 0
   * - 2
     - WARM_FINE
     - RW
     - 5:0 stored fine code
     - 31
   * - 3
     - STATUS
     - R
     - 0 LOCK, 1 LOL, 2 CAL_FAIL, 3 DRIFT_LIMIT, 4 HI, 5 LO
     - 0
   * - 4
     - COARSE
     - R
     - 5:0 coarse code in use
     - 0
   * - 5
     - FINE
     - R
     - 5:0 fine code in use
     - 31
   * - 6
     - STATE
     - R
     - 2:0 sequencer state
     - 0
   * - 7
     - CARRY
     - RW
     - 5:0 fine units that one coarse step is worth
     - 9

4. Operating conditions
-----------------------

Every row is judged at the three corners below, which the specification's
limits file sets. Rows marked with a supply or a temperature are run at
those conditions at each corner as well.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - Passives
     - Use
   * - tt
     - typical
     - 1.80
     - 27
     - typical
     - design centre, ten mismatch samples where a row asks
   * - ``ss_hot``
     - slow
     - 1.71
     - 125
     - high
     - slowest devices, lowest bands
   * - ``ff_cold``
     - fast
     - 1.89
     - -40
     - low
     - fastest devices, highest bands

5. Results
----------

The table below holds every row of the specification and every own row of
the two sign-off configurations, with the worst value at each corner and
the least margin over the corners, in the row's unit (a negative margin is
a miss). Where a row is run at more than one supply or temperature at a
corner, or over mismatch samples, the worst of them is shown. The source
names the bench and the view: schematic (transistor level with junction
areas and wire estimates, with the drawn divider as its extraction),
extracted (the drawn divider alone), fitted model (the loop model fitted to
that corner's block benches) or routed logic. The table is generated by
``make results`` (``esspel/datasheet.py``) from the run that its first line
names. Rows marked not measured are listed with their reasons in section 11.

.. include:: results.rst

The ``vco`` bench also prints the oscillator's supply pushing at the band
and VTUNE nearest 5.0 GHz, from two runs 50 mV either side of the corner's
supply: -85.9, -152.0 and -68.1 MHz/V at tt, ``ss_hot`` and ``ff_cold`` (schematic,
sign-off run of a clean clone of commit c836a60). The frequency falls as VDD rises, since the varactor's gate bias
comes from a ladder on VDD, and since the tail current, and with it the
amplitude, rises with VDD. The second part is largest where the tail runs
near triode, at ss and most at -40 °C: the ``vco`` bench read
-315.8 MHz/V at ss, 1.71 V, -40 °C with high passives (crossing
``ss_cold``, schematic, ``signoff sim`` on cc21265, ``doc/crossings.rst``).

6. Sampling and fallback modes
------------------------------

The two modes are compared below at each corner. Sampling mode is the
normal one. Fallback mode (CONTROL bit 0) locks the IP with the helper alone
as a charge-pump PLL, with R1 raised to about 30 kΩ, the helper pump at
about 200 µA and the dead zone off, and drift tracking stays on. The loop
figures come from the model bench (fitted model), the jitter figures are
model estimates from schematic noise and the oscillator's impulse
sensitivity without the reference's own noise (``doc/jitter.rst``), and
the lock, spur and power figures on transistors come from the loop bench's
held twins in each mode (schematic with the extracted divider): the
sampling twins started from the settling run's lock point, and the
fallback twins with the mode bit set, the dead zone and the SSCP off, and
the divided edge placed on the reference (``doc/loop_runs.rst``,
section 10).

The model takes its detector gain from the detector bench, which drives
the sampler from a stiff 0.9 V common mode and holds VTUNE with a stiff
source, where the IP's tank runs at 1.01, 0.97 and 1.07 V common mode at
tt, ``ss_hot`` and ``ff_cold`` (mean of the loop bench's three preset
probes, read from their waveforms by ``esspel.oscillator.read_probe``,
schematic with the extracted divider). Scaled to the tank's amplitude,
that gain gives the model a K_loop (A·gm·Tp/Tref) of 10.6, 7.6 and 11.8
µA/rad. The same bench's charge table at the tank's amplitude (detector
bench, schematic) has a slope of 8.5, 7.3 and 8.7 µA/rad about its zero,
and on that slope the model's bandwidth at VTUNE 0.9 V reads 4.69, 4.93
and 3.96 MHz, with 60.6, 61.0 and 56.8° of phase margin (the model's
analysis called by hand on the model bench's parameters). All of these
come from the sign-off run of e44cd46. In hand-made copies of the detector
bench the tank's own common mode moved the table's null and the IP's loop
filter on VTUNE lowered its late peak (``doc/bank_steps.rst``, section 5).
The loop's own bandwidth therefore most likely lies below the figures in
the table, at ``ff_cold`` perhaps below 4 MHz; it has not been measured
(section 11).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - Sampling tt
     - Sampling ``ss_hot``
     - Sampling ``ff_cold``
     - Fallback tt
     - Fallback ``ss_hot``
     - Fallback ``ff_cold``
   * - Bandwidth at VTUNE 0.9 V (MHz)
     - 5.72
     - 5.14
     - 5.16
     - 1.61
     - 2.07
     - 1.29
   * - Phase margin (°)
     - 60.1
     - 60.7
     - 58.7
     - 66.5
     - 66.5
     - 61.2
   * - Jitter, 10 kHz to 40 MHz (ps rms)
     - 0.070
     - 0.064
     - 0.099
     - 0.444
     - 0.541
     - 0.458
   * - of which the oscillator (ps rms)
     - 0.064
     - 0.057
     - 0.092
     - 0.179
     - 0.106
     - 0.300
   * - of which the pump (ps rms)
     - 0.011
     - 0.018
     - 0.008
     - 0.341
     - 0.462
     - 0.262
   * - of which the bias (ps rms)
     - 0.022
     - 0.016
     - 0.033
     - 0.197
     - 0.218
     - 0.210
   * - of which the filter (ps rms)
     - 0.013
     - 0.018
     - 0.010
     - 0.039
     - 0.044
     - 0.033
   * - of which the detector or divider (ps rms)
     - 0.004
     - 0.006
     - 0.003
     - 0.091
     - 0.136
     - 0.075
   * - Lock from cold start (µs)
     - 11.8
     - 12.6
     - 12.2
     - 11.8
     - 12.6
     - 12.2
   * - Reference spur of the whole deck in lock (dBc)
     - -67.32
     - -53.89
     - -60.00
     - -44.68
     - -51.16
     - -44.12
   * - Hold before the step on transistors (ps)
     - 0.55
     - 0.27
     - 0.39
     - 1.25
     - 0.55
     - 1.23
   * - Count errors and correction sign on transistors
     - 0, +1
     - 0, +1
     - 0, +1
     - 0, +1
     - 0, +1
     - 0, +1
   * - Step left after 10 and 6 cycles, of 20 ps (ps)
     - 6.70
     - 2.61
     - 5.23
     - 16.96
     - 16.77
     - 16.74
   * - Power in lock (mW)
     - 22.98
     - 17.53
     - 29.44
     - 23.47
     - 18.05
     - 29.92

The figures come from the sign-off run of a clean clone of commit c836a60 (``.ci/run``). The
shares add in power to the total. The lock time reads the same in both modes at
every corner. The sequencer declares LOCK on the same count reads in both,
and the cause of the equal times was not examined further. The power row of
the specification is set at tt; the other corners are shown for the
comparison.

The spur in the table is the component at the reference frequency of the
held twin's own tank crossings, over its cycles from the second on, with
every block of the IP attached and an ideal supply (``loop.held_spur_dbc``
and ``loop.fallback_spur_dbc``, which no row reads). The specification's
rows read the spur bench in sampling mode (section 7). The fallback twins hold
9 cycles, so their spur is fitted over 8 periods beside that drift; at
tt and ``ff_cold`` it reads -44.7 and -44.1 dBc, inside the
specification's -42 dBc, and at ``ss_hot`` -51.2 dBc. The cause of
that difference between corners was not examined.

The fallback loop is about a quarter as wide, so the oscillator's own noise
is cleaned up over a narrower band and the helper pump's noise, which its
bias legs dominate, reaches the output multiplied by N². Both budgets
remain well inside their rows. On transistors the fallback loop pulls a
20 ps step back by 3.0 to 3.3 ps in 6 cycles, where the sampling loop
pulls it back to 2.6 to 6.7 ps in 10 cycles, as the narrower bandwidth
leads one to expect; the fallback held twin drifts by up to 11.7 and
9.3 ps from its held mean over its 9 cycles at tt and ``ff_cold`` (5.7 ps
at ``ss_hot``), and its divided edge reaches 13.6 to 19.6 ps before the
reference, so the twins do not start at the charge pump's own balance
point. The helper pump's larger current in fallback raises the
power by about 0.5 mW.

7. Reference spur
-----------------

The reference spur is measured by the spur bench on transistors in lock:
the reference buffer, pulser, sampler, SSCP, loop filter and window
comparator on the oscillator with every tank load of the IP, VDD reaching
the IP through a 1 nH, 0.1 Ω bond wire and a 0.3 pF pad, with the IP's own
decoupling inside (``doc/loop_runs.rst``, section 9). The spur has two
parts. The VTUNE part is the ripple on VTUNE at the reference frequency
in the locked run, taken through the oscillator's gain at the corner. The
kickback part is the component at the reference frequency of the tank's
zero-crossing times in a twin whose VTUNE is held by a stiff source. The
row adds the two in amplitude, since they are coherent. The figures below
come from the sign-off run that section 5 names (schematic with the
extracted divider), at 50 % REF_IN duty and, on the duty bench, at 45 and
55 % (design review R21).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (dBc)
     - tt
     - ``ss_hot``
     - ``ff_cold``
   * - Spur, sum of the parts (row, at most -42)
     - -58.68
     - -54.63
     - -70.23
   * - VTUNE part
     - -77.10
     - -79.54
     - -74.27
   * - Kickback part
     - -59.79
     - -55.13
     - -78.83
   * - Phasor sum of the parts
     - -59.13
     - -54.73
     - -70.24
   * - Locked run's own tank crossings
     - -66.90
     - -53.10
     - -63.96
   * - Whole deck in lock, every block attached, ideal supply (loop bench)
     - -67.32
     - -53.89
     - -60.00
   * - Spur at 45 % REF_IN duty (own row, at most -42)
     - -48.38
     - -56.78
     - -50.71
   * - Spur at 55 % REF_IN duty (own row, at most -42)
     - -50.79
     - -54.62
     - -51.15

Over the ten mismatch samples at tt the spur read -60.57 to -52.72 dBc
(``ref_spur_mismatch``, every sample at most -42 dBc). The kickback part
holds most of the spur at tt and ``ss_hot``, and the VTUNE part at
``ff_cold``. The locked run's own crossings and the whole deck's figure
check the sum. At tt the sum lies above both. At ``ss_hot`` it lies 1.53 dB
below the locked run's crossings and 0.74 dB below the whole deck's figure.
At ``ff_cold`` it lies 6.27 dB below the locked run's crossings and
10.23 dB below the whole deck's own figure, so there the tank carries more
of the spur than the two parts account for, through the blocks that the
spur deck leaves out (the d2s, the TSPC divider, the PFD and the dead
zone), the difference of the supplies, or a path that neither part
isolates. Which of them does is not examined (``spur_parts_gap`` in
``signoff/pending``). Every figure stays at least 6.38 dB inside the row,
the least at 45 % duty at tt.

8. Plots
--------

The tuning curves show every coarse band's frequency against VTUNE at
tt (``vco`` bench, schematic, drawn by ``make plots``).

.. figure:: figures/tuning_curves.png

   Tuning curves, vco bench, tt, schematic.

The lock transient shows the settling run's phase error and VTUNE from the
warm start at tt (``loop`` bench settling run, schematic with behavioural
oscillator and dividers).

.. figure:: figures/lock_transient.png

   Lock transient, loop bench settling run, tt.

The phase noise by source is the sampling-mode budget at tt (``model``
bench, model estimate from schematic noise and ISF).

.. figure:: figures/phase_noise.png

   Phase noise by source, sampling mode, model bench, tt.

The drawn divider's layout is shown in section 9.1. Each plot names its run
in its title.

9. CML divide-by-4
------------------

9.1 Layout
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

9.2 Sign-off
~~~~~~~~~~~~

``signoff run signoff/cml_div4.toml`` on clean clones of commits bb573d9,
c61987d, a265edb, 51b5d43 and 090aa51 (``.ci/run``) ended in SIGNOFF PASS with the same
figures. The layout has no DRC violation in the
kit's KLayout deck or in Magic's full rules, its 48 devices and 7 ports
match the schematic after parallel devices are merged and shorted dummies
dropped, and Magic extracts 412.6 fF of wiring capacitance (capacitance
only). The cell measures 5124.7 µm². The planted fault ``divider_via_cut``
(one via1 left out of a drain stripe) is caught by LVS.

9.3 Schematic against extraction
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

9.4 Netlist in the loop decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decks of ``signoff/esspel.toml`` do not take Magic's netlist as it is
written. ``make merged`` runs ``layout/merge_fingers.py`` on it, which
joins the parallel fingers and the A B B A halves of each device into one
instance of the summed width, fingers and diffusion areas, leaves out the
shorted dummies and keeps every extracted capacitor. The divider then has
56 instances where Magic writes 143, and signoff's ``extracted`` key
matches the merged netlist against the schematic. The ``cml_div4`` bench
gave the figures below on the two netlists (``signoff sim`` on commit
f425e0b with uncommitted changes, merged; sign-off run of c61987d, Magic's
netlist).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Highest input (GHz)
     - d2s delay (ps)
     - Current (mA)
     - Input capacitance (fF)
   * - tt
     - 9.5 and 9.5
     - 127.1 and 127.1
     - 2.950 and 2.950
     - 26.6 and 26.6
   * - ``ss_hot``
     - 7.5 and 8.0
     - 163.8 and 163.8
     - 2.378 and 2.373
     - 27.0 and 27.0
   * - ``ff_cold``
     - 11.5 and 11.5
     - 88.7 and 88.8
     - 3.646 and 3.652
     - 26.4 and 26.4

The highest input differs by one step of the sweep at ``ss_hot``, where the
merged netlist still divides at 8.0 GHz, so the row ``divider_max_input``
stays on Magic's netlist in ``signoff/cml_div4.toml``. The ``vco`` bench at
tt gave the same band edges, gains and amplitude on both to four digits and
took 133 CPU seconds on the merged netlist against 156 on Magic's, the two
run side by side. In the ``loop`` bench at tt every figure in picoseconds moved by at most
0.21 ps and the step error by 0.04 points (``signoff sim`` on the same
tree, against the same bench on Magic's netlist on commit 585251e, whose
layout is the same shape for shape).

10. Control logic
-----------------

The control logic (``rtl/``, top module ``esspel_logic``) is taken through
the kit's stock OpenROAD flow on sky130hd by ``flow/run.sh``
(``make flow``), from synthesis of the SystemVerilog to a routed layout.
CTRL_CLK is timed at 12.8 ns, REF at 6.4 ns and DIV at 5.0 ns
(``flow/constraint.sdc``). OpenSTA then times the routed netlist with the
flow's extracted parasitics, one corner at a time, with every cell and net
delay 5 % later on late paths and 5 % earlier on early ones. The slow corner
is ``ss_100C_1v60`` and the fast corner ``ff_n40C_1v95``.

The figures below come from the ``flow`` bench of the sign-off run of a
clean clone of commit a265edb, repeated to the printed digit in that of 090aa51 (routed layout with the flow's extracted
parasitics). Run alone by ``signoff sim`` on commit f425e0b with the flow's
files added, the bench gave the same figures in 4 min 44 s of wall time and
6 min 46 s of CPU time on two cores of a shared machine.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Quantity
     - Value
   * - Die area
     - 24018.8 µm²
   * - Standard-cell area (tap cells included, fill left out)
     - 12132.9 µm²
   * - Standard cells (313 tap cells included)
     - 1542
   * - Violations after detailed routing
     - 0
   * - Setup slack at the slow corner
     - 0.275 ns
   * - Hold slack at the slow corner
     - 0.296 ns
   * - Setup slack at the fast corner
     - 1.795 ns
   * - Hold slack at the fast corner
     - 0.110 ns

The worst setup path at the slow corner runs from the fine code through the
thermometer decoder to F[44], which must settle within 4.3 ns of the clock
at the registers. The worst hold check at the fast corner is the removal of
the synchronised reset at a sequencer register. Three delay cells in the
DRST register's clock give the divider request from CTRL_CLK its half
reference period (``doc/failures.rst``, section 14).

11. Open rows
-------------

The row below is not met in the run that section 5 names. It stands in
``signoff/pending`` with its reason and has not been shown out of reach,
so it carries no out-of-reach mark, which a release would need. Both
stretch rows are met.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Row
     - Best figure
     - Reason
   * - ``sampler_load_balance``
     - -0.210 MHz at tt (-0.011 and +0.046 MHz at ``ss_hot`` and ``ff_cold``)
     - At tt the tank runs slower while REF is high. Most of it is most
       likely the pulser moving PB, which also sets part of the oscillator's
       tail current (design review R38). That cause is not confirmed.

The parts below are not built yet and are listed in ``signoff/pending``
with the work that owns them: the power-down bench (R31), the register
port's read strobe (R33), the pushing share of the jitter budget (R34), the
loop-gain repair (R32), the model's divider-path delay, the carry's
recovery within the carry twin, the whole-deck lock at ``ss_hot`` on the
extracted divider, the corner crossings, the unexplained drift of the fine
step at tt, the routed CTRL_CLK's latency, and the spur at ``ff_cold`` that
the spur bench's two parts do not account for (section 7).

The bandwidth and phase-margin figures of sections 5 and 6 are not on the
loop's own gain. ``loop_gain`` in ``signoff/pending`` holds the bandwidth
rows on the gain probed at the operating point and on the detector table's
slope (R32), and its reason names the detector bench's 0.9 V common mode
and stiff VTUNE (section 6).
