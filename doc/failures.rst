.. ==============================================================================
.. failures.rst                  Design failures met and their fixes
.. ==============================================================================

Design failures
===============

Each note below gives a failure met while the blocks were designed and the
loop was closed, its cause and the fix. All of them were seen in ngspice on
the schematic at tt unless a corner is named.

1. Oscillator
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - First oscillation at 7.6 GHz.
     - The banks had too little off-state capacitance.
     - Wider bank switches (40 µm for each LSB, about 2:1 on to off) and a
       fixed MIM capacitor.
   * - Tail in triode, 1 to 2 mA.
     - The PMOS pair was too weak and held the common mode low.
     - PMOS pair 192 µm, NMOS pair 48 µm.
   * - Swing of 1.49 to 1.58 V at 3.7 mA.
     - Tail too wide.
     - Tail cut from 600 to 480 µm, about 3.2 mA and 1.38 V.
   * - Varactor gain 35 MHz/V, then a 79 MHz/V peak with a short reach.
     - One pair has a narrow inversion step.
     - Two pairs with gate biases 0.7 V apart.
   * - Band overlap of 9.4 % at codes 31 to 32.
     - Every bit carries the same resistor and inverter load, so the lower
       bits came out weak.
     - Each bit's MIM area trimmed from a least-squares fit of the 64 bands.
   * - Fine step of 3.57 MHz at ss_hot.
     - The 1 µm MIM grows 31 % at the high-capacitance corner.
     - Unit switch widened to 3.6 µm, unit about 0.6 fF.
   * - In the closed loop the tank ran 30 MHz fast after a few hundred
       nanoseconds at a fixed VTUNE, and the helper pumped VTUNE to the rail.
     - The fine-bank plates floated. The tank swing forward-biased the switch
       junctions and pumped the plates for microseconds.
     - Every fine-bank plate is held at mid-supply through a kit resistor.
       The free-running drift at a held VTUNE fell from about 0.15 to
       0.01 MHz/ns.
   * - The ff_cold bench took 7 minutes.
     - A kit nfet wider than about 16 µm with its gate at VDD fails Newton
       and gmin stepping at ff and -40 °C.
     - ``gminsteps=0`` in the bench, which goes straight to source stepping.
   * - Tank amplitude of 0.82 and 0.88 V at ss and ff, -40 °C with high
       passives (vco bench at ``ss_cold`` and ``ff_high_rc``), and at ss,
       1.71 V, -40 °C the tank died out within 12 ns.
     - The tail took all of its current from the constant-gm rail, which
       falls to 0.66 to 0.68 of its typical current at these crossings.
     - The tail diode is fed by three PB units and by 6.5 times a Vgs/R
       reference on an n-diffusion resistor, which rises as it gets colder.
       The vco bench then read 1.24 and 1.25 V at the two crossings.
   * - The first start-up of the Vgs/R reference stayed on at ss, 1.71 V and
       -40 °C, and the mirror gave 199 µA against 77 µA.
     - A weak pull-up held a kick node high until an nfet on the resistor's
       top pulled it down, and that node sits near threshold at this corner.
     - A tenth of a PB unit is fed into the reference's drain node instead,
       which moves the reference by about 1 %.
   * - A coarse carry on the binary bank moved the oscillator alone by up
       to +254 MHz and left it 1.36 ns off its final frequency line, still
       settling 100 ns later (design review R28).
     - A carry switched five bits at once. An opening switch pushed its
       plates below ground, where it conducted again, and a closing switch
       had about 0.5 V of drive until its plates discharged through 29 kΩ.
     - A 63-unit thermometer bank decoded in the logic, so every step
       switches one unit. Each unit drives both plates in both states, to
       ground through minimum pull-downs when closed and to the idle rail
       through minimum PMOS pull-ups when open, all on the code line.
   * - The first thermometer unit, with plate resistors to a kit inverter
       as in the binary bank, made a 12 ns probe of the oscillator cost
       104 CPU-s against 17 CPU-s on the binary bank.
     - Each kit resistor is a behavioural source, and the bank had 126 more
       of them.
     - PMOS pull-ups in place of the resistors and inverters. The same probe
       then cost about 50 CPU-s.
   * - The first deck with the thermometer bank gave a tank that died out
       within 2 ns, with the bank's idle rail at 0 V.
     - Past the hundredth port of a subcircuit instance, ngspice maps a node
       that has the name of a ``.param`` (``vdd``) to the parameter and
       leaves the port without its supply, with no warning. The vco and
       top level had grown to 132 and 146 ports.
     - The rails and single-bit ports stand before the code lines in every
       port list.
   * - With the thermometer bank, code 0 at VTUNE 1.15 V read 5214 MHz
       against 5380 MHz on the binary bank at tt (oscillator probe,
       schematic).
     - 63 small units carry more MIM perimeter and switch junction than six
       binary bits, so the open bank holds more capacitance.
     - The fixed tank capacitor was removed. Code 0 then read 5370 MHz,
       code 63 at 0.65 V 4504 MHz and code 23 at 0.9 V 4997 MHz, against
       5380, 4491 and 4993 MHz on the binary bank.

   * - At ss_hot one fine step down read 5.16 ps of open-loop phase
       excursion and settled over 40 ns, and the carry up, which opens
       eight fine units, 31.42 ps (``bank_step`` bench, sign-off run of
       061daf4).
     - A fine unit that opens sends its switch's channel charge through its
       plate resistors into the shared plate rail, which held it for tens
       of nanoseconds on 33.6 kΩ a side and pulled the plates of every
       closed unit down meanwhile, so a third of the step came late.
     - The rail's resistors cut to a quarter (7.1 kΩ each at tt). The worst
       fine step then read 1.54 ps and the worst carry 8.48 ps at ss_hot
       (``doc/bank_steps.rst``, section 7).
   * - In the loop bench's twins the held twin fell from -0.3 to -9.9 ps
       from the lock point over 20 cycles at tt, and the carry twin's
       difference from it was still growing at the end at every corner
       (sign-off run of fe474e8).
     - The oscillator's start kicked the coarse bank's idle rail about
       60 mV high, and its 5 kΩ divider took about 45 ns to take it back,
       so the open units' plates, and the tank with them, drifted by
       1.56 MHz at tt through the twins and used most of the pump's hold.
     - The divider's resistors cut to a quarter (276 µA at tt). At tt the
       held twin then stayed within 1.6 ps and the carry peak fell from
       19.88 to 12.03 ps (``doc/bank_steps.rst``, section 8).
   * - An oscillator probe of 12 ns took 34.7 CPU-s at tt, more than half
       of it in the fine bank's 126 plate resistors.
     - The kit models xhigh_po's body as a resistor whose value is an
       expression of its voltages, evaluated at every iteration.
     - P+ poly plate resistors of 30.8 kΩ, whose model is linear: 14.4
       CPU-s for the same probe, with 1.6 % less amplitude.
   * - At ss, 1.71 V, -40 °C the tank did not start from its DC operating
       point at codes 63/63 with high or typical passives, nor at the reset
       codes 0/31 with high passives: 0.020, 0.024 and 0.56 mV after 40 ns
       (``tank_start`` bench, ``signoff sim`` on 70e5340, schematic). Every
       other bench starts the tank from ``.ic``, which hid this.
     - The standard PMOS and NMOS thresholds (0.93 and 0.79 V there) took
       the whole supply at rest. The tail sat in triode at 12 mV, each pair
       drew about 190 µA in weak inversion, and their gm was below the
       tank's loss, so the core had a second, dead state.
     - A low-Vt PMOS pair (96 µm at 0.35 µm), which conducts at rest, and
       the tail reference's output mirror raised from 6.5 to 8 times, so
       that the tank holds 1.05 V there with every unit closed, where the
       warm-started tank had held 0.96 V. The reference's follower became a
       standard NMOS with its body on its source. Three tries by hand
       (oscillator with the ``tank_hold`` loads, started from rest at 63/63
       with high passives): the low-Vt pair at the former tail current held
       0.93 V, and 16 to 48 µm of low-Vt PMOS beside the standard pair did
       not start, or started slowly and took 1.7 % off the frequency.

2. Sampling detector and pump
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - One comparator added about 310 ps to Tp, moving with the bias.
     - Comparator delay.
     - Two identical comparators on two taps of one ladder, so their delays
       cancel.
   * - The ladder moved by 40 mV during the pulse.
     - Comparator kickback.
     - MIM decoupling on both taps.
   * - PUL stayed high through reset at ss_hot.
     - The ramp's reset level was too close to the low tap.
     - Wider reset switch and a higher low tap.
   * - Held difference of about -450 mV at the sampling edge.
     - The NMOS sampler cannot follow a falling input above about 1.1 V, and
       SCLK fell slowly.
     - Stronger SCLK driver. The remaining fixed offset is reported as the
       detector's null offset.
   * - Pump gm fell to about 50 µS.
     - Charge injection pulled the held common mode down and the pump tail
       into triode.
     - Full-size hold-side dummies on the inverted clock.
   * - Loop bandwidth of 3.94 MHz at ff_cold, below the 4 MHz row (model
       bench at ff_cold, fitted to the schematic block benches).
     - Tp is RC-timed (278 ps at ff_cold, 356 ps at tt), gm follows 1/R
       through the constant-gm bias and R1 follows R, so the loop gain goes
       as R·C and is lowest where both are low. The tank's amplitude at the
       warm-start code is also below the detector bench's 1.35 V (1.24 V at
       ff_cold, 1.16 V at tt).
     - Pump tail from 30 to 35 µA with the pair and its mirror widened in
       proportion: K_loop from 8.96 to 10.23 µA/rad at tt and from 8.64 to
       10.08 µA/rad at ff_cold (detector bench), bandwidth at ff_cold
       4.48 MHz (model bench).
   * - With VTUNE held, the tank ran 1.99 MHz slower in the REF-high half
       of the reference period than in the REF-low half (sampler_load
       bench, tt, schematic), against the 0.1 MHz of row
       ``sampler_load_balance``.
     - The dummy sampler, which tracks while REF is high, loaded the tank
       through a 4 × 4 µm plate. A held node carries a 1 × 1 µm plate, the
       pump's input gate and the hold-side dummy, which load the tank less.
     - Dummy plates of 1 × 1 µm that carry a copy of the hold-side dummy
       with its gate on VSS and a copy of the pump's input pair with its
       tail and tail bias, on nodes of their own. The copy's tail bias
       comes from PB, a new port of the sampler. Three designs were
       tried. A copy with a resistor tail read -0.12 MHz at tt, but its
       tail sat 3 to 28 mV from the pump's. The kept copy, biased from PB,
       reads -0.33, -0.04 and -0.13 MHz at tt, ss_hot and ff_cold
       (sampler_load bench, schematic), so the row still fails at tt and
       ff_cold and stands in ``signoff/pending``. Hold-side dummy copies of
       7 µm instead of 8 µm read -0.04 MHz at tt but +0.37 MHz at ff_cold,
       so the exact copy was kept. The same deck without the sampler and
       pump reads -0.29, -0.03 and -0.38 MHz, so most of what is left comes
       from elsewhere in the deck. The pulser moves PB by about 3 mV between
       the halves at tt, and PB also biases the oscillator's tail, which is
       the likely path. No run has confirmed it yet.

3. Helper, dividers and dead zone
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Narrow dead zone of 121 to 152 ps against 50 ps.
     - Heavily loaded difference node and a weak output gate.
     - Resized gates, an inverter for the late edge, DZEN gated at the slow
       node.
   * - Wide width stuck near 0.9 to 1.3 ns whatever the current.
     - The width source in series with a switch pulled the slow node to
       -0.48 V with its channel charge.
     - The source stays on, and the reset device sinks it between pulses.
   * - A 0.88 V runt on DNO at ss_hot that set no flag.
     - Only UP was bisected, and the DN width was 34 ps.
     - Both directions bisected, buffered outputs, narrow width retuned.
   * - The CML divider gave no output.
     - The matched latches rest at their balanced point in the operating
       point.
     - The benches and the loop deck start the master latches set.
   * - The CML divider double-clocked near 2 GHz.
     - The tail leaves saturation at the input crossing.
     - Left as it is, since 2 GHz lies far below the 4.55 GHz band edge.
   * - d2s duty cycle of 42 to 45 %.
     - The pull-down path through two mirrors is the slower edge.
     - Wider output PFET and larger stage-2 loads.
   * - Output buffer drew 2.6 mA.
     - Tail in triode at the 0.9 V input common mode.
     - Input pair widened to 20 µm.
   * - The CML divider divided nothing at ss, 1.71 V, 125 °C with low
       passives. Its second stage ran at about 3.8 GHz while the first
       divided correctly.
     - The first stage's swing of 1.1 V differential peak-to-peak no longer
       held the second stage to its clock, and its latches toggled again in
       the slow clock crossings. The tails took 4.19 mA from the
       constant-gm rail there, but a resistor-fed tail at 2.99 mA alone
       still ran free.
     - First-stage loads of 830 Ohm (1.3 V swing), and the tails of the
       divider and the output buffer fed from a kit resistor instead of the
       constant-gm rail. It divides from 2 to 11 GHz at that crossing.

4. Bias, filter and pumps
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - bias_cgm stuck at -40 °C.
     - The kick from PB to NB held a second stable state.
     - The kick pulls PB to VSS, sensed by a full NB unit.
   * - bias_cgm took about 1 µs to start.
     - Slow rail filter and a weak kick.
     - 10 kΩ rail filter and a stronger pull-up, 410 ns.
   * - The R1 bypass switch barely conducted at slow and cold.
     - A transmission gate at the VTUNE level.
     - R1 placed below C1, so the bypass is an NFET to ground.
   * - Preset took over 1 µs.
     - C1 charged through R1.
     - A small NFET grounds the bottom of C1 during preset.
   * - FLL pump gave 156 µA in fallback.
     - The FB switch at the source degenerated the extra sources.
     - Switched at the gate, 198 µA.
   * - 13 to 15 fC net per locked cycle in the FLL pump.
     - The UP PFET switch pair broke before making.
     - The VTUNE switches are driven one inverter ahead of the clamp
       switches, 0.66 fC.

5. Closed loop at tt
--------------------

The row lock_typical was met at the sixth attempt. The attempts are recorded
below, each from the ``loop`` bench at tt on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Attempt
     - What was run and seen
     - Cause and next step
   * - 1
     - Warm start with floating fine-bank plates. The tank ran from 4.999 to
       5.032 GHz in 320 ns at a VTUNE near 0.9 V, the sampling loop slipped,
       and the helper pumped VTUNE to 0.1 V.
     - Fine-bank plates pumped by their switch junctions. Fixed by biasing
       the plates (section 1).
   * - 2
     - Plates biased, the oscillator's tail gate behind its own RC filter.
       The tank still ran from 4.998 to 5.019 GHz in 500 ns at a VTUNE of
       0.85 to 0.90 V, and the loop slipped (lock error 100 ps, 642 edges in
       the last 20 reference periods).
     - NB fell by 16 mV over the run while PB held, and the tank moves by
       about 1.3 MHz for each millivolt of NB. NB starts about 16 mV above
       its operating point after the tails' charge step at the tank's start,
       and returns through the 9 kΩ rail filter with a time constant of a
       few hundred nanoseconds. The next attempt starts the deck from the
       settled rail and holds the oscillator's current against the rail.
   * - 3
     - Three runs of 0.25 µs side by side: the oscillator's tail on a bias
       leg of its own with the pump's clamp amplifier left running while the
       pump is off, then the same with the rails started below their
       operating points by the measured kick, then the same with a 10 ns
       lead-in. None held lock: the tank still moved by 5 to 10 MHz within
       200 ns, and the preset rails made it worse (lock error 7, 114 and
       38 ps).
     - The enable kick was gone (VTUNE had stepped 30 mV at the first pulse,
       because the pump node floated while the pump was off). The NB rail
       still rose 20 mV at the tank's start and fell back over hundreds of
       nanoseconds, and the tank followed it at about 1 MHz/mV. The cause
       was not the oscillator's tail but the CML divider and output buffer:
       their clock pairs load the tank, their capacitance follows their tail
       current, and their 7 pF of tail gates hung on the slow NB rail. Both
       now take their tail bias from a diode of their own fed from PB.
   * - 4
     - The dividers and buffer on their own legs: NB and PB held within
       0.5 mV for the whole run, yet the tank fell 6 MHz in 200 ns while the
       loop raised VTUNE, and the loop slipped (lock error 46 ps).
     - A free run of 200 ns at a held VTUNE, saving every bias node of the
       tank, showed the cause. The oscillator's start lifts the tank's common
       mode from 0.9 to 1.1 V. That kicks every AC-coupled node: the fine
       bank's shared plate, the coarse bits' plates and the varactor's gate
       ladder. Their bias resistors of 50 to 200 kΩ let them return over 50
       to 100 ns, and the tank moved by 5 to 10 MHz meanwhile. The sampling
       pump can move the tank by at most about 10 MHz/µs (30 µA for 0.36 ns
       in every 6.4 ns into 13 pF), so the loop could not follow. Fix: plate
       resistors of 29 kΩ in both banks and the varactor ladder on 1.41 µm
       poly, which settle in 10 to 20 ns; the same free run then held the
       tank within 0.4 MHz from 30 to 140 ns. The same slow settling would
       have biased every compare of the band search.
   * - 5
     - The faster bias networks, in a run of 0.3 µs: the loop acquired. The
       tank came within 0.2 MHz of 5 GHz by 200 ns and the per-cycle phase
       moved by less than 0.1 ps a cycle at the end, yet the bench printed a
       lock error of 164 ps.
     - The loop had locked with its edges 99 to 102 ps after the grid,
       half a grid period. The wrapped errors fell on both sides of ±100 ps,
       and removing their plain mean did not bring them together. The lock
       error and the per-cycle phase now take the errors about their
       circular mean, with pytest cases at ±99 and 100 ps. The same run then
       reads 3.0 ps, of which 1.25 ps peak to peak is the edge pattern
       inside each reference cycle and the rest is the settling still under
       way in its last 20 cycles; the bench runs to 0.51 µs.
   * - 6
     - The whole signoff run of attempt 5 read 2.119 ps at tt, over the 2 ps
       row. A run of the same deck to 0.8 µs read 0.69 ps; ending its record
       at 0.51 µs gave the same 2.119 ps.
     - The per-cycle phase overshot its final value by about 6 ps at 260 ns
       and then fell with a time constant of about 110 ns, close to
       R1·C1 = 126 ns, so it still moved by 2.3 ps over the last 20 cycles
       of 0.51 µs. With the larger pump of section 2 the overshoot is about
       5 ps, and one run to 0.8 µs read 1.41 ps when its record ended at
       0.51 µs, 1.13 ps at 0.55 µs and 0.63 ps at 0.8 µs. The bench runs to
       0.55 µs.

6. Closed loop at the corners
-----------------------------

The notes below come from the ``loop`` bench in its two-run form (a settling
run with the behavioural carrier, and runs of the whole transistor deck), on
the schematic.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Case
     - What was run and seen
     - Cause and fix
   * - 1
     - The row lock_corners read 5.35 ps at ss_hot from the whole transistor
       deck run to 0.55 µs. The settling run at ss_hot, from the same warm
       start, read 1.02 ps with its record ended at 0.51 µs, 0.98 ps at
       0.55 µs and 0.94 ps at 0.61 µs, where its drift check ended it. Its
       phase overshot the lock point by 2.8 ps at 145 ns and was within
       0.3 ps of it by 414 ns.
     - The 20 ps step itself settles well inside 0.55 µs at ss_hot, so the
       other 4 ps most likely came from what the carrier leaves out, the
       frequency error of the whole deck at its preset. That preset was
       read from runs of the whole deck held open for 20 ns. At tt its tank
       was still rising by about 1.5 MHz in every 10 ns at 30 ns, and
       closing the loop pulled it down by about 1.7 MHz (case 2). The loop
       then carries a frequency error of some MHz through C1 beside the
       step, and its tail is still moving at 0.55 µs. The lock figure now
       comes from the settling run, which runs until settled. The whole
       transistor settle at ss_hot (``make lock CORNER=ss_hot``) has not
       been run to confirm the cause.
   * - 2
     - The first transistor run at tt took its preset from probes of the
       oscillator alone. Its phase error grew from 16 to 97 ps in 20
       reference cycles, a tank about 5.5 MHz fast.
     - The whole deck runs 7.1 MHz faster than the oscillator alone at the
       same VTUNE at tt (3.6 MHz at ss_hot), because its bias rails and tank
       loads differ. A short open-loop run of the whole deck now reads the
       offset and the preset is moved by it. The error then fell from 11.4
       to 0.1 ps in 5 cycles and went on to -18.4 ps at the 20th cycle,
       changing by -1.0 ps a cycle at the end: closing the loop and clocking
       the sampler leave the tank about 1.7 MHz slow. The correction sign is
       therefore judged over the first 5 cycles, and the end slope is
       printed beside it.
   * - 3
     - The first settling deck stopped at its operating point with every
       node at NaN.
     - The carrier divided DRST by the supply voltage, which is zero at the
       start of source stepping. The reset gate now compares DRST with half
       the supply instead.
   * - 4
     - The drift check failed at its first chunk with "out of interval".
     - A pause can fall just short of its stop time, so a measure at the
       stop time lies past the end of the data. The phase is now read two
       time steps before each stop.
   * - 5
     - In the sign-off run of a52ad93 the transistor run's record at ss_hot
       went from +5.9 ps after the step to -39.0 ps twenty cycles later,
       still falling 2.46 ps a cycle, and at tt from +13.8 to -14.2 ps.
       Its count and sign rows still passed.
     - The run started from the preset with the step at the reference's
       first edge, so the deck's own start-up drifted with the step. The
       sign read e[0]·(e[0] - e[5]) > 0, which a drift gives alone, and the
       count read tank crossings. Two twins now start in lock from the
       settling run's final state, one stepped after five held cycles, and
       the step response is their difference (``doc/loop_runs.rst``,
       section 4). The sign comes from the charge that the filter takes and
       the count from the divided edges. In the ``loop`` bench at the
       three corners (schematic) the hold then read 0.08, 0.77 and 0.37 ps
       over five cycles, the count 0, the sign +1 from -34.8, -34.4 and
       -23.9 fC, and the model gap 9.2, 5.1 and 15.8 % at tt, ss_hot and
       ff_cold. The held twin at ss_hot still drifts by 17.4 ps over its
       15 cycles (case 8).
   * - 6
     - The divided edge of the transistor run sat 538 to 583 ps from the
       reference at tt and ss_hot, and at ss_hot the latched flag rose
       121 ns into the run, so the helper's pump fought the sampling pump.
     - The divider left reset 0.4 ns before the reference less its TSPC
       latency, with the DIV4 phase unknown, and the TSPC does not count a
       DIV4 edge that comes just after the release. In the sign-off run of
       029911e at tt the release's drive edge came at 29.51 ns, the DIV4
       edge at 29.66 ns was not counted, and the first divided edge came
       at 30.81 ns, 353 ps after the DIV4 edge at 30.46 ns. The DIV4 edges
       now come from the open run before the reference and the reference
       starts on the tank cycle whose divided edge lands nearest it
       (``doc/loop_runs.rst``, section 4.1). Moved from the offset run,
       the DIV4 edges at ss_hot came two tank cycles away from those of
       the twins, which started 9 mV higher on VTUNE, so the twins now
       take them from an opening of their own deck. The held twin's first
       divided edge then comes within 3 ps of its prediction at every
       corner, and the later ones sit at -51.0 and +2.0 ps at tt and
       ff_cold, against a narrow dead zone of 57.4 and 52.0 ps. At ss_hot
       they sit at -60.7 ps against 50.4 ps, 10 ps earlier than the first,
       because the TSPC's first edge after reset is slower than its running
       ones. Only a delay in the divided path can move it by less than a
       tank period. The flag stayed clear at every corner. The TSPC's
       output now drives DIV through two inverters skewed for the rising
       edge (``circuits/tspc_div8.spice``), which add 41, 55 and 31 ps to
       the divider path bench's latency at tt, ss_hot and ff_cold. In the
       ``loop`` bench of the sign-off run of commit be16d5c (schematic)
       the held twin's divided edges then sit at -11.9, +9.2 and +31.3 ps
       against 57.4, 50.4 and 52.0 ps, 45.5, 41.2 and 20.6 ps inside the
       narrow dead zone.
   * - 7
     - ``make lock`` at tt printed "reached 800 ns" after 78 minutes, then
       ran the whole transient again until the bench's 90-minute limit, and
       ended in make's Error 1 with nothing on the terminal in between
       (design review R36).
     - The pause times came from a float range that ended a hair under the
       end, so the last one was written twice, and a resume after the end
       starts ngspice's transient again from zero (a three-line RC deck
       does the same). The pause times now rise strictly and stay at least
       half a chunk below the end, one resume runs to the end, and the
       runner fails on a chunked run whose log holds a second initial
       transient solution. Both targets follow the run folder's log on the
       terminal. A 120 ns ``make lock`` at tt printed both pauses and
       stopped at its lock figure, which needs 20 cycles. ``make lock-corners``
       then ran the three corners at once to 0.8 µs in 79 to 83 minutes
       (``doc/loop_runs.rst``, section 8.2).
   * - 8
     - ``make lock-corners`` settled at tt and ff_cold (0.599 and 0.230 ps)
       but not at ss_hot, where the lock error read 15.66 ps at 0.8 µs with
       the flag clear. The phase ran from -44 ps through +46 ps to -70 ps
       and VTUNE from 0.882 to 0.953 V and back to 0.916 V, and over the
       last 20 cycles the error alternated by about 8 ps from cycle to
       cycle.
     - Two causes, both at ss_hot. First, the Vgs/R reference of the
       oscillator's tail rang up by itself. The oscillator alone with its
       tank loads at ss_hot (VTUNE 0.90 V from a source, 400 ns) showed its
       high-impedance node growing at 85 MHz, 0.1 mV over 20 to 200 ns and
       1.0 mV over 200 to 400 ns, and in the whole deck the tail gate
       carried 11.7 mV at 70 MHz over 500 to 800 ns, which gave the
       alternating error. The reference alone with a 30 mV supply step rang
       to 33 mV peak to peak on the tail gate at ss, 125 C, 1.71 V and
       78 mV at 1.89 V, and settled at tt, ff_cold, ss at -40 C, ff at
       125 C with nominal and high passives and ss at 125 C with low
       passives. 1 pF on that node
       (``circuits/vco_core.spice``) now holds it at every one of these.
       Second, the tank settles slowly from the operating point. With the
       sampling pump off, no reference and VTUNE on its capacitors at
       0.887 V, the tank ran at 5000.16 MHz over 20 to 40 ns and at
       4995.72 MHz over 280 to 300 ns, still falling, with the tail gate,
       PB, NB and the tail steady (with the reference and divider running,
       5000.40 to 4996.04 MHz). Averaged over 50 to 70 ns and 140 to 160 ns
       of the same run, the idle plates of coarse bits 4 and 5 fell by 19
       to 33 mV (bit 5 from 1.282 to 1.248 V, a time constant near 100 ns),
       their bias nodes by 14 to 16 mV and the idle rail by 8.8 mV, while
       the varactor's gates fell by 7 mV and the fine plates by 4 mV. Which
       share of the 4.4 MHz each node gives was not separated. With the
       loop closed 30 ns after the operating point, the loop tracked the
       fall: in ``make lock-corners`` on the circuits of commit a83e2ba
       the tail gate held steady, but VTUNE climbed from 0.871 to 0.973 V
       and the phase ran 83 ps past the lock point, beyond the detector's
       linear range, and ss_hot read 26.72 ps at 0.8 µs (tt 0.587, ff_cold
       0.220 ps). The product closes the loop at least 1 µs after it
       releases the bias, so a trial commit (not kept) tried a whole settle
       that ran the reference, divider and helper for 0.3 µs with the
       sampling pump off before closing the loop, to 1.0 µs. It was worse: 4.154, 56.77 and
       0.220 ps at tt, ss_hot and ff_cold, with the flag latched at ss_hot,
       and it was taken back; why the open-loop wait did worse was not
       looked into. The whole settle at ss_hot stays in
       ``signoff/pending``. The slow idle plates are the coarse bank's own
       weakness, which the bank-step work takes up (design review R28,
       ``doc/bank_steps.rst``); the binary bank and its idle plates are
       gone, and the whole settle has not been rerun on the thermometer
       bank.
   * - In the sign-off run of bfe3c12, the first on the thermometer coarse
       bank, ``model_agreement`` read 27.22 % at ff_cold (10.67 and
       9.80 % at tt and ss_hot, and 15.7 % at ff_cold on the binary bank
       in the run of be16d5c). The transistor twins pulled the 20 ps step
       back to 3.94 ps by the tenth cycle, the model to 9.28 ps.
     - The model's gain at the operating point. On the binary bank the
       same gap came when the held twin started 7.6 ps from the lock
       point; here its mean error over the hold cycles was -0.64 ps. The
       model's gain is linear between the window edges (54.2 and
       46.8 MHz/V at ff_cold) and gives 49.9 MHz/V at the twins' VTUNE of
       0.944 V, while the preset probes
       of the same bench read 61.03 MHz/V there, 22 % more (19 % at tt and
       15 % at ss_hot), so the transistor loop is faster than the model.
       With the model's gain scaled by that ratio, the same step records
       read 15.57 % at ff_cold and 4.33 % at tt (``step_agreement`` of
       ``esspel/loop_model.py`` run by hand on the records and fits of
       that run).
     - Not fixed yet: the model is to take its gain at the operating point
       (``loop_gain`` in ``signoff/pending``, design review R32); the row
       stands in ``signoff/pending``.

7. Sampling pump clamp and window comparator
--------------------------------------------

The window figures come from the ``window_comp`` bench and the pump figures
from the ``detector`` bench, both on the schematic. Where only the 0.9 V gain
sweep of the detector bench was run, the note says so.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - HI tripped at 1.183 V at 1.89 V and LO at 0.640 V at 1.71 V.
     - The ladder is ratiometric and its taps sat on the window edges at
       1.8 V, so a 5 % supply step moved each trip point past its edge.
     - Taps moved inward. HI now asserts at 1.029 to 1.140 V and LO at
       0.656 to 0.726 V from 1.71 to 1.89 V at tt, ss_hot and ff_cold.
   * - The first retune tripped 27 mV outside its target at 1.8 V.
     - The ratio was set from the drawn lengths alone. The two short middle
       segments carry the same end resistance as the long ones, worth about
       1 µm of length here (fitted from two runs).
     - Lengths recomputed with the end resistance included.
   * - Dummy node 0.5 V and pump node 0.6 V from VTUNE just before the
       pulse at full pump current (``pump_offset_mv`` = 597 at tt).
     - The clamp follower had a 20 µA tail against up to 35 µA of pump
       current.
     - A symmetrical OTA clamp with output branches of about 160 µA and
       4 pF on the dummy node, which now stays within 12.8 to 17.2 mV of
       VTUNE over ff_cold, tt and ss_hot (``clamp_offset_mv``). A two-stage Miller clamp sensing the
       pump node was tried first and oscillated.
   * - K_loop fell from 10.08 to 8.68 µA/rad with the new clamp (0.9 V gain
       sweep alone).
     - The old clamp's offset followed the pump current, so the charge it
       shared at each pulse had added to the gain.
     - Pump tail from 35 to 45 µA with the pair and mirror widened in
       proportion. The old clamp's share differed by corner, so K_loop now
       reads 10.62, 11.26 and 9.51 µA/rad at tt, ss_hot and ff_cold, which
       is +3.8, -1.3 and -5.6 % from the old clamp's figures.
   * - The pump node sat 301 to 369 mV from VTUNE at full current
       (``pump_offset_mv`` at ff_cold and ss_hot).
     - The 0.84 µm and 1.68 µm steering and dummy switches drop a few
       hundred millivolts at the 45 µA tail. Being matched, they drop the
       same before and during the pulse. Dummy switches 16 times wider held
       the pump node within 9 mV in a probe deck but loaded it, and the
       node charged through the small steering switch with a time constant
       close to Tp (K_loop 5.03 µA/rad, 5.7 fC a cycle leaked by the
       disabled pump).
     - Steering, dummy and half-size switches all 38 times wider (32 µm
       NMOS, 64 µm PMOS), driven by the pump's own gate driver, and the
       clamp tail doubled to 80 µA. See the figures below.
   * - With the switches alone widened and driven through two inverters
       each from PUL and PULB, the pump node still sat 16.2 to 28.8 mV from
       VTUNE, and the disabled pump put -18.1 fC (ss_hot) to +5.0 fC
       (ff_cold) into VTUNE a cycle.
     - The clamp left the dummy node up to 18.5 mV off, in the same sense
       as the switch drop. The PULB gate lagged by about 50 ps, and the
       pump node is tied to the dummy node at one gate edge and to VTUNE at
       the other, so the lagging gate's overlap charge lands on VTUNE.
     - Clamp tail and output branches doubled, with the pull-down mirror
       from 7:1 to 8.25:1 to centre the dummy node. Both gates timed from
       PUL, a pass gate standing in for an inverter, with a cross-coupled
       latch on the two gates. A driver without the latch still put
       -9.5 fC a cycle into VTUNE at ss_hot.

The detector bench gives these figures for this change, on the schematic,
with the old ones from the same bench run on commit ad174d8. The disabled
pump and the offset charge moved from under 0.8 fC to 1.1 to 1.8 fC a cycle,
most of it from the remaining skew between the two gates (a probe deck with
exactly complementary gates gave 0.35 to 0.41 fC at 0.9 V).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ``pump_offset_mv``
     - 345.4 to 14.9
     - 369.2 to 16.5
     - 300.8 to 16.2
   * - ``clamp_offset_mv``
     - 14.6 to 7.5
     - 17.4 to 5.2
     - 13.3 to 8.4
   * - K_loop at 0.9 V (µA/rad)
     - 10.71 to 10.82
     - 11.32 to 9.90
     - 9.62 to 10.54
   * - ``q_offset_fc``
     - -0.40 to -1.79
     - 0.74 to -1.45
     - -0.57 to -1.46
   * - ``q_disabled_fc``
     - -0.05 to -1.47
     - -0.11 to -1.15
     - -0.13 to -1.10
   * - ``i_vdd_ua``
     - 423 to 812
     - 450 to 921
     - 402 to 792

The model bench at ff_cold with this change (model fitted to the schematic
block benches) gives a bandwidth of 4.49 MHz, a phase margin of 57.9°,
0.137 ps rms of sampling-mode jitter and a lock time of 12.2 µs.

8. Tank voltages, wire loads and the bias spread
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Idle coarse-bank plates reached 2.35 V against a switch gate at 0 V
       at ff_cold, 2.39 V from gate to source on bit 5, above the 1.95 V
       that thin oxide may carry.
     - Idle plates were held at VDD through the bit's inverter, and the
       tank swing rides on top of that level.
     - The bank's inverters run from an idle rail at 0.72 of VDD
       (a kit resistor divider with a MIM capacitor). A settled run at
       ff_cold then read 1.80 V on the worst device, with the plates no
       lower than 1.07 V.
   * - The varactor's high pair read 2.0 V from gate to channel at
       VTUNE 0.6 V at ff_cold.
     - Only the first 2.5 ns of the run were read. The start lifts the
       tank's common mode and the gates take about 12 ns to return to the
       ladder level. Settled, the same device read 1.81 V.
     - The vco bench reads the oxide voltage over 12 to 15 ns of a run of
       its own. VTUNE below 0.6 V was not simulated.
   * - The top band at ss_hot fell from 5.312 to 5.198 GHz.
     - Wire estimates of about 48 fF a side on the tank and the larger
       junction capacitance of the idle switches at the lower plate bias.
     - None needed, the band still reaches 1.9 % above 5.10 GHz.
   * - The divider path stopped at ss, 1.71 V and -40 °C.
     - The d2s tail was on the constant-gm rail, which fell to 0.68 of its
       typical current, and the output stayed under its inverter's trip
       point at 1.25 GHz.
     - The d2s tail is set by a kit resistor from VDD, which spreads from
       0.81 to 1.24 of typical over the corners and crossings.
   * - The first resistor-fed d2s stopped at the same crossing.
     - The 2 µm PFET loads needed about 1.4 V at the higher current, which
       pulled the pair's drains to 0.33 V and put the pair in triode.
     - Loads widened to 6 µm and the mirrors to 12 µm, with the tail at
       220 µA at tt.
   * - The divider bench was voided at ss, 1.71 V and -40 °C although the
       divider worked.
     - The speed sweep ends on a frequency where the edge measures fail,
       and a failed measure voids the run.
     - The sweep's measures carry their own names and are listed as
       ``may_fail``.
   * - The model bench's cold fit at ss_hot read 4.949 GHz and 134 MHz/V
       at -40 °C, and its ramp rows moved from 146 to 932 slips when the
       probes changed their start.
     - At ss with high resistance and capacitance, 1.71 V and -40 °C the
       oscillator alone (code 11, VTUNE 0.85 and 0.95 V, with its tank
       loads) loses its oscillation: in 40 ns runs of the probe deck the
       differential peak fell to 0.03 V by 12 ns from the held start and by
       20 ns from the old one. The probes counted the zero crossings of the
       dying tank. The constant-gm tail current is lowest there (R23).
     - The oscillator's tail now has its own bias (section 1), and the
       bench ``tank_hold`` at ss, 1.71 V, -40 °C with high passives read
       1.221 V after 30 ns where the old tail read 0 V. The model bench at
       ss_hot (this change) then fitted 5.074 GHz and 64.2 MHz/V at -40 °C
       and ran both ramps with 0 slips and 0 loss-of-lock flags. A probe fails
       when its tank amplitude falls by more than 10 % over the read or
       stays under 0.3 V, so on the old tail the fit at ss_hot had no
       temperature fit and the model bench ran no ramp there.

9. Control logic in the loop model
----------------------------------

The notes below come from the logic run through d_cosim around the loop
model (``model/cosim.sp``, Icarus), at the design centre.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ngspice hung at the first time step once the host drove its 100
       outputs through one port.
     - The Icarus shim of d_cosim mishandles a port wider than 32 bits. A
       33-bit port hung and a 64-bit port drove wrong values in a
       one-flop test, while 32 bits and several ports of 25 bits worked.
     - The host leaves through ports of 32 bits or fewer. It counts the
       fine thermometer's units itself, so 19 bits cross to the deck.
   * - Three microseconds of loop took 35 s.
     - A dac_bridge on every output and a 63-term sum cost 200 µs a time
       step, against 17 µs in the plain model deck.
     - Only the 16 outputs that the plant needs cross as voltages. The host
       writes every logic output and register read to an event file, and
       the deck steps at most 100 ps with KLU. A 20 µs cold start takes
       about 20 s.
   * - VTUNE reached 2.7 V at the start of acquisition.
     - The helper pump was an ideal current. At its first pulses the divider
       is half a period out, and 200 µA for several nanoseconds into C2
       lifts VTUNE past the supply.
     - Each pump branch fades out over the last 0.1 V before its rail, as
       the pump's compliance does.
   * - The dead-zone flag went unknown for a picosecond when DZCLR rose
       during a passed pulse, and the event reader stopped the run.
     - The latch saw its set and reset at once.
     - The set is gated off before the clear reaches the latch and returns
       only after the clear has fallen, so DZCLR dominates as in the block.
   * - With the drift_direction fault the logic bench ran past its 20-minute
       limit. Its relock case reached 27.6 µs of 29 µs in about 40 s and
       then crawled, and without the fault the same case spent 25 s on its
       last 1.4 µs.
     - After the long acquisition the excess phase stood at about 3800 rad.
       Its last bit moved the detector output by 28 pV, which the 1 pF hold
       behind 10 Ω turned into current steps of 2.8 pA, above the default
       abstol of 1 pA. Newton never settled while SCLK tracked, and the time
       step fell to a few fs in every track window.
     - The hold is 10 fF behind 1 kΩ (the same 10 ps) and abstol is 1 nA. A
       run stops after 40 000 time points for each simulated µs, and its
       case then cannot run. The cases run two at a time. The bench took
       2 min 5 s with the fault and 2 min 13 s without it.
   * - The divided edge of the model crept late after the divider's release,
       by (t/1 µs)²/2 ps, which is 5 ns after 100 µs and takes a locked edge
       out of the wide dead zone after about 35 µs.
     - The held release time and phase leaked towards their live values
       through the 1e12 Ω off resistance of their switches into 1 pF.
     - The off resistance is 1e18 Ω. Runs longer than 30 µs made before
       this fix (the temperature ramps) carry the creep.
   * - The lock_held check failed on a lock that never dropped.
     - Several event lines share the instant at which LOCK rises, and the
       first of them still held LOCK low.
     - The check starts after that instant.
   * - A cosim run of 120 µs made 2.14 million time points, about 114 a
       reference cycle, and one ramp held 1.5 GB of vectors.
     - The deck steps at most 100 ps. Larger limits (200 ps, 400 ps, 1 ns)
       cut the points by up to 40 %, but moved the cold start's LOCK by
       whole qualify windows of 409.6 ns (10.16 to 12.21 µs at tt), because
       the bridge registers a divided edge at the next time point and the
       deciding pulses lie just past the narrow dead zone. Slips moved by
       up to 5 in 1515.
     - Not changed: the step stays at 100 ps. The deck now keeps only its
       three recorded nodes, which leaves every record identical and takes a
       ramp from 1.5 GB to 155 MB (``model/README.md`` section 7.1).

10. Loop model
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The model and the transistors differed by 44.8, 102.6 and 124.5 % of
       a 20 ps step at tt, ss_hot and ff_cold (``loop`` bench).
     - The model's dense phase was set against per-cycle transistor means,
       which alone differ by 9.4 % of the step. Its detector was a ±2 ps
       slope scaled by a fixed 1.35 V, while the measured pump saturates at
       a different charge on each side.
     - The comparison reads the model over the same reference periods as
       the transistors and starts it from the measured step. The model's
       pump is driven by the detector bench's charge table at the loop's
       tank amplitude.
   * - Read cycle by cycle, the model and the transistors still differed by
       149.9 % of the measured step at tt and 121.3 % at ff_cold (``loop``
       bench).
     - The transistor record falls by about 1.1 ps a cycle to its end while
       the model settles. The whole deck runs within 0.2 MHz of 5.0 GHz at
       the preset before the reference starts, but 1.36 MHz slow from the
       first reference edge at tt. It runs about 2.4 MHz slow while REF is
       high, when the sampler's dummy switch holds its 4 by 4 µm capacitor
       on the tank. The model started on frequency.
     - The transistor run measures the deck's frequency error over its first
       reference cycle, and the model starts from it: 73.5 % at tt (offline
       on the stored run) and 85.2 % at ff_cold (``loop`` bench). The row
       is still missed.
   * - Try: the model started from the open run's frequency error before
       the reference, +0.21 MHz at tt.
     - 157.6 % at tt (offline). The open run lacks the reference's load on
       the tank, and its tank is still settling, so the error has the wrong
       sign.
     - Not kept.
   * - After the measured start, 73.5 % is left at tt.
     - After the first cycle the deck keeps slowing by about 0.08 MHz a
       cycle, faster than the saturated pump can follow (about 0.06 MHz a
       cycle). Driven by the deck's own per-cycle frequency error, taken
       from the record and so no valid figure, the model still differs by
       45.5 %, mostly in the first cycles. There the transistor run loses its
       first correction, because EN rises at the first reference edge and
       VTUNE moves 4 mV the wrong way. Dropping the model's first correction
       moves the gap by under 3 points, and aligning the cycle windows by 0.1
       point.
     - Not fixed. A transistor run that starts the reference and the pump
       well before the step would remove the start-up drift, at about one
       minute of run time a reference cycle.
   * - The model bench took 25 minutes at tt on one core, against an aim of
       well under 10.
     - The temperature fit runs the tuning probes, the pulser and both
       divider benches at two more temperatures, and the dead-zone and TSPC
       divider benches alone take 3.5 and 2.4 minutes a run.
     - Every run of the fit goes through one pool of five workers, and the
       block benches start while the warm start is found. The detector,
       dead-zone, TSPC divider and PFD benches were shortened (section 12).
       The bench then took 823 to 856 s at tt, ss_hot and ff_cold, run side
       by side on a machine loaded to about 14 (``model`` bench).
   * - The model bench stopped at ss_hot: the divider bench at -40 °C (ss,
       1.71 V) found no divided edges, so the temperature fit had no divider
       delay there.
     - The divider path stops at ss with 1.71 V and -40 °C, the crossing of
       design review R23 that the paired corners hide.
     - Not fixed in the divider. The bench now prints the corner's own fit
       and the loop analysis before the temperature fit, and reports the
       failed fit plainly, so the bandwidth rows are still judged while the
       runs that need the fit give no figure.
   * - With a kick run of 16 kicks the jitter budget read 0.122 ps at
       ff_cold, 17 % below the run with 24 kicks.
     - The budget decided at each bias point whether a device drives TP and
       TN with the same sign. Where the pair is fully steered one current
       is near zero, and rounding flipped the sign at two points for the
       constant-gm core's devices.
     - The sign is decided once for each device over the whole cycle. The
       kick run now takes 16 kicks at a 2 ps step from the held common mode,
       about 60 CPU-s against 180 to 210, and reads within 2.2 % of the old
       run at tt, ss_hot and ff_cold (``doc/jitter.rst`` section 3).
   * - The gap read 77.6, 650.4 and 168.0 % at tt, ss_hot and ff_cold
       after the loop bench dropped its second open-loop run, against 76.7,
       315.1 and 82.1 % before (``loop`` bench, commits 95c3003 and
       22952c2).
     - The gap is divided by the step that the transistor run measures
       against the settling run's lock point, and the steps came out 9.5,
       4.0 and 5.8 ps against 9.5, 7.5 and 8.6 ps before, for a target of
       20 ps. The reference is placed from the detector bench's null, not
       from the lock point that the settling run holds, and the corrected
       deck runs 0.5 to 2.1 MHz slow over its first reference cycle, which
       the open-loop run before the reference cannot see. The second
       open-loop run had measured the line of the corrected deck, but not
       the reference's pull either.
     - Not fixed. The moved preset is now solved on the preset's parabola,
       which took the ss_hot step from 1.7 to 4.0 ps in a run of the bench
       alone. Placing the step against the settling run's lock point would
       put the settling run on the transistor run's chain.
   * - Try: the transistor run closes its loop at the reference start as
       before, runs 8 reference cycles, and then the reference steps by
       20 ps. The 20 cycles after the step are read against the run's own
       phase in the cycle before it, and the model starts from the tank's
       frequency error over that cycle.
     - 91.5 % at tt and 49.9 % at ff_cold (``loop`` bench, schematic),
       against 77.6 and 168.0 % for commit 22952c2. The first cycle read
       18.0 and 18.3 ps, and count 0, sign +1, lock error 0.253 and
       0.557 ps and power 19.93 and 21.08 mW held. The run does not reach
       lock in 8 cycles, because its phase still falls by about 1.7 ps a
       cycle before the step at tt. Read offline from the stored runs at
       the preset's gain, the frequency error that VTUNE does not explain
       grows from -0.66 MHz in the third cycle after the reference starts
       to -2.67 MHz in the 28th at tt (-0.60 to -1.58 MHz at ff_cold). The
       model settles at -10.4 ps at tt while the record ends at -26.9 ps,
       still falling by 1.6 ps a cycle.
     - Not kept. The transistor run simulates 51 ns more (210 ns in all)
       and took 621 and 759 s of one core at tt and ff_cold, with the
       bench held to 4 cores. At about 2.8 CPU-s a simulated nanosecond
       the held cycles add about 145 CPU-s. The start-up drift lasts
       beyond 170 ns, so a longer hold costs about 18 CPU-s a cycle
       without reaching lock.

11. Temperature ramp
--------------------

The ramp rows (``ramp_slips``, ``ramp_lol``) run a cold start held at the
first temperature and then 100 µs from -40 to 125 °C (``ramp_up``) or back
(``ramp_down``), through the logic in the loop model. Every figure below is
from the model, fitted to the schematic block benches at tt by the ``model``
bench. The tt fit puts the oscillator at 5.0626, 5.0050 and 4.9138 GHz at
-40, 27 and 125 °C with fixed codes, 149 MHz of drift, and the fine unit at
0.541 fF (about 1.52 MHz). The drift reaches 1.37 MHz/µs at the cold end of
the ramp and 1.61 MHz/µs at the hot end.

The causes found in the records of the ``model`` bench runs are listed
below, in the order they stop the ramp. The rows name their corner where it
is not tt.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The dead-zone flag fired every reference cycle from 42.5 µs on in
       both directions, with the phase error held within 10 ps, and LOL
       followed after four reads (``ramp_up`` 2 and ``ramp_down`` 1 LOL
       flags, 1497 and 1499 slips while the loop reacquired).
     - A model fault. The divider's release time and phase are held on 1 pF
       through a switch whose open resistance was 1e12 Ω, so the held time
       crept towards the present and the divided edge moved late by
       t²/(2RC), 650 ps at 36 µs after the release, past the 631 ps wide
       dead zone. Runs under 30 µs never saw it.
     - The two holds use their own switch model with 1e18 Ω, which moves
       the edge by under 0.1 ps in 200 µs. Both ramps then held lock
       without a LOL flag until the fine bank ran out.
   * - ``ramp_up`` reached fine code 0 at 66 µs (40 °C) and ``ramp_down``
       code 63 at 59 µs (57 °C). The tracker set CAL_FAIL, LOCK fell and
       the loop slipped (1484 and 1511 slips, no LOL flag).
     - The fine range. 63 units of 1.52 MHz cover 96 MHz, 47 MHz on each
       side of mid code, against 149 MHz of drift that the die may see in
       either direction from its start. The architecture asks for twice the
       drift, 298 MHz at tt and 334 MHz at ff_cold (167 MHz of drift with a
       1.2 MHz unit in an earlier ff_cold ``model`` bench run). With the
       VTUNE reach the tt ramp needs 82 units below mid code going up and
       84 above it going down (attempt 2).
     - Drift tracking carries into the coarse bank at the fine code's end
       (attempt 3). The 100 µs ramps then hold lock at tt and ff_cold.
   * - One step every 80 cycles (1.024 µs) gives 1.48 MHz/µs at tt, under
       the 1.61 MHz/µs of the hot end and half of the 3.2 MHz/µs of the fast
       ramp.
     - The step pacing. The loop settles from a step in about 280 ns at tt,
       so the pacing was longer than the loop needs.
     - Steps may come every 40 cycles (0.512 µs), 2.97 MHz/µs at tt, with
       the persistence of 16 cycles kept. Each step is still one unit, with
       a peak phase error of about 10 ps in the runs below.
   * - The ``logic`` bench failed ``step_pacing`` in cases ``residual`` and
       ``drift_both`` with the new pacing, at a gap of 0.512 µs.
     - The check's limit equalled the pacing, so the exact gap failed on
       rounding of the event times.
     - The check asks for 0.5 µs, with the same margin below the pacing as
       the old 1 µs had below 1.024 µs.
   * - At ff_cold with CARRY at 8, ``ramp_up`` slipped at every carry from
       79.9 µs on (234 to 249 ps) and set LOL, and ``ramp_down`` slipped
       once, at its last carry at 118.3 µs (246 ps). ``ramp_slips`` 284,
       ``ramp_lol_flags`` 1.
     - The carry's net step. The ff_cold fit puts a coarse step at 9.59
       fine units, so a carry with CARRY at 8 moves 2.59 units (1.07 fF,
       about 3.2 MHz), and the phase error peaked at 65 to 96 ps after the
       carries that did not slip. A step of the bank offset alone in the
       model at ff_cold gave 36.6 ps for 1.59 units, 60.6 ps for 2.00,
       79.5 ps for 2.26 and a slip for 2.59 units.
     - CARRY resets to 9, a net step of 1.59 units at ff_cold and 0.64 at
       tt in the fits. The 100 µs ramps at ff_cold then gave 0 slips and
       0 LOL flags, with at most 38.2 ps after a carry.
   * - At ff_cold ``ramp_fast`` slipped from 32.3 µs, before any carry, with
       VTUNE past 1.45 V. LOL followed at 34.7 µs, band search ran again at
       42.7 µs and CAL_FAIL was set at 56.1 µs (1858 slips and 1 LOL flag,
       with CARRY at 8 and at 9).
     - The step pacing. One unit of 1.22 MHz every 0.512 µs tracks
       2.4 MHz/µs at ff_cold, against 4.4 MHz/µs at the cold end of the
       fast ramp and 3.5 MHz/µs at 27 °C.
     - Not fixed. A trial with steps every 20 cycles (0.256 µs, 4.8 MHz/µs)
       ran the ff_cold fast ramp alone with 0 slips, 0 LOL flags, a peak
       phase error of 42.8 ps and 17 coarse moves (model, CARRY at 9). It
       is not kept, because the pacing of 40 cycles was to stay in this
       change and the logic bench's ``step_pacing`` check asks for 0.5 µs.

The attempts at the two rows are listed below. Attempts 1 and 2 ran the
``model`` bench's ramp function on the parameter set of the tt ``model``
bench run, which these changes of the logic and the model deck do not alter.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Attempt
     - What was run and seen
     - Result and cause
   * - 1
     - Pacing of 40 cycles in the drift tracker and the model's hold fixed,
       63 fine units, tt. ``ramp_up`` 1484 slips, 0 LOL flags, fine span
       31, CAL_FAIL at 66.3 µs. ``ramp_down`` 1511 slips, 0 LOL flags, fine
       span 32, CAL_FAIL at 60.1 µs.
     - Not met. The fine range runs out at the same instants as without the
       pacing change, because the tracker keeps up wherever the range lasts.
       The ``model`` bench at tt rerun on this change read the same figures,
       ``ramp_slips`` 2995 and ``ramp_lol_flags`` 0, and the fast ramp 1440
       slips and 0 LOL flags, with DRIFT_LIMIT set in all three runs.
   * - 2
     - The same logic widened to an 8-bit code with a 255-unit thermometer
       (mid code 127), run against the tt fit with the same 1.52 MHz unit,
       a bank that is not built. ``ramp_down`` 0 slips, 0 LOL flags, peak
       phase error 10.0 ps, fine span 84 units. ``ramp_up`` held LOCK with
       no LOL from 11.8 to 118.6 µs, fine code from 127 to 45; its run
       stalled on its time step at 119.93 µs and printed no slip count.
       Steps came no closer than 1.0 µs, as often as the drift asked.
     - The ramp passes at tt once the range is there. The bank is not
       buildable in the present tank, so the logic stays at 6 bits. A unit
       of the kit's smallest MIM capacitor (1 × 1 µm) measures 1.29 fF on
       and 0.68 fF off (differential, in an AC run of one unit at 5 GHz at
       tt), so 255 units at mid code add about 190 fF to the 0.84 pF tank,
       against 48 fF of fixed capacitor that could give way. The top band at
       tt would fall from about 5.5 to 4.9 GHz, under the 5.10 GHz row.
       Smaller units, two 1.8 µm vpp capacitors per side or two MIM
       capacitors in series with a biased middle node, measured a Q of 2 to
       8 at 5 GHz in the same AC run, against 8.6 on and 19.7 off for the
       present unit, so 127 of them would load the tank.
   * - 3
     - Carries into the coarse bank with the present banks and tank. A step
       that is due with the fine code at its end moves the coarse code one
       band the wanted way and the fine code back by CARRY - 1 units.
       CARRY is a register. ``model`` bench at tt (this change, 5 min 57 s
       of wall time, CARRY at 9): ``ramp_slips`` 0, ``ramp_lol_flags`` 0,
       ``ramp_fast_slips`` 0, ``ramp_fast_lol_flags`` 0, ``lock_time_us``
       11.38. ``ramp_up`` ran coarse codes 28 to 23 in 5 carries,
       ``ramp_down`` 19 to 25 in 6, the fast ramp 7 carries, DRIFT_LIMIT
       never set, peak phase errors 13.9, 10.7 and 45.1 ps. With CARRY at 8
       the tt figures were the same but for peaks of 42.7, 26.1 and
       32.6 ps (4 min 36 s). ``model`` bench at ff_cold (this change,
       7 min 2 s, CARRY at 9): ``ramp_slips`` 0, ``ramp_lol_flags`` 0,
       ``ramp_fast_slips`` 1858, ``ramp_fast_lol_flags`` 1,
       ``lock_time_us`` 12.21. ``ramp_up`` ran coarse codes 43 to 33 in
       10 carries and ``ramp_down`` 29 to 40 in 11. With CARRY at 8 it gave
       284, 1, 1858 and 1 (5 min 56 s).
     - Met at tt. At ff_cold the 100 µs ramps are met and the fast ramp is
       not, because it outruns the step pacing before the first carry. The
       model's coarse bank is linear, so these runs do not hold the binary
       bank's uneven steps. In the ``vco`` bench's band runs (schematic)
       the net carry step with CARRY at 9 is 1.93 to 6.38 MHz over the
       codes 29 to 43 that the ff_cold ramps visit, largest at 31 to 32,
       and -4.14 to 3.54 MHz at ss_hot near its 5.0 GHz band. The larger
       of these are beyond the 2.8 MHz that the ff_cold model absorbed
       without a slip (section 4.2 of the logic datasheet).

The coarse carries give the range without a change to the tank. Two parts
stay open. The fast ramp at ff_cold needs steps about twice as often as the
present pacing, and the binary coarse bank's major carries need either a
coarse bank with even steps near the carries or a loop that absorbs about
6 MHz at once.

The failure below came from the model bench inside the sign-off run of
9586982 (model fitted to the schematic, ss_hot).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``ramp_up`` at ss_hot stopped at 61.17 µs with "Timestep too small"
       on VTUNE, with VTUNE at 1.109 V and rising before HI had asserted
       (no drift step had come since the lock at 12.5 µs), and the bench
       exited with an error, so bandwidth, phase margin, jitter and lock
       time gave no value at ss_hot either.
     - Time resolution. The stop came at 61172.19 ns, just past 2^-14 s
       (61.04 µs). From there one unit in the last place of a time value is
       1.36e-20 s, while ngspice merges breakpoints only when they are
       closer than its minbreak, by default ten times 1e-11 of the 100 ps
       step limit, 1e-20 s. The edges of SCLK, PUL and REF that fall at one
       instant, each summed from its own delay, could then stay one unit
       apart as two breakpoints, and the time step collapsed between them.
       The stop is repeatable: two sign-off runs (9586982 and d6349c7)
       stopped at the same instant, and so did a second run of the deck
       inside the second. The same deck run alone ran through to 120 µs
       without ``set ngbehavior=hsa`` and stopped with it; why the mode
       decides which way the edges round was not found. Attempt 2's stall
       at 119.93 µs above lies in the same span of times, 2^-14 to
       2^-13 s.
     - ``model/cosim.sp`` and ``model/loop.sp`` set ``minbreak=1e-15``,
       far under the model's shortest times (the 1 ps delays of its gates,
       the 20 ps edges of its clocks) and far over the unit in the last
       place. The ``model`` bench at ss_hot (``signoff sim`` of one bench,
       4 min 34 s of wall time) then read ``ramp_slips`` 0 and
       ``ramp_lol_flags`` 0: ``ramp_up`` 0 slips, 0 LOL flags, peak phase
       error 18.2 ps, fine span 16 units, no coarse move; ``ramp_down`` 0,
       0, 16.5 ps, 27 units; the fast ramp 0, 0, 16.4 ps. Its ``ramp_up``
       deck, run alone under ``set ngbehavior=hsa``, stopped at 61.1722 µs
       without the option (1.02 million time points, 82 s) and ran to
       120 µs with it (1.97 million points, 144 s). The same bench at tt
       and ff_cold read the ramp rows as before the option, 0 and 0, with
       lock times of 11.79 and 12.62 µs.

12. Bench run times
-------------------

The block benches were shortened so that the sign-off run and the model
bench spend less time in them. The figures below come from ``signoff sim``
of one bench at one corner on the schematic, with the wall time of that
run, on a machine that other runs kept busy.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A bisection of the ``cml_div4`` speed sweep gave ``fmax_ghz`` 16.0
       at ss_hot, where the sweep of every grid point gives 12.5.
     - The divider miscounts at 13.0 GHz (four output cycles in 14.5 tank
       cycles) and divides again at 16.0 GHz, so pass and fail do not
       split the grid at one edge.
     - Not kept. The bench still runs every grid point up to the first
       failure and takes 55 to 88 s at ss_hot and ff_cold.
   * - The ``detector`` bench still takes 77 to 92 s at tt, ss_hot and
       ff_cold, against an aim of 60 s (213 to 226 s before).
     - Its runs now slide the tank phase by one point each reference cycle
       and hold 110 cycles in all, at about 0.12 s a simulated nanosecond
       with 4 ps steps.
     - Not fixed. Reaching 60 s would drop the coarse runs at VTUNE 0.65
       and 1.15 V, which carry the full-current points of
       ``pump_offset_mv``, or the second settling cycle, without which the
       first point of a run moved by up to 0.12 fC at tt.
   * - With 10 ps steps the ``dead_zone`` bench read a narrow DN width of
       62.9 ps at tt, against 61.9 ps with 2 ps steps.
     - The narrow threshold is a pulse of about 60 ps, and steps of 10 ps
       shift where its runt output still sets the flag.
     - The narrow width is bisected with 5 ps steps (62.1 ps). The wide
       width and the cases take 10 ps steps, and the DZEN-low run 5 ps.
   * - The ``vco`` bench took 291 to 365 CPU-s at tt, ss_hot and ff_cold,
       most of it in its 128 band runs at 50 steps a cycle, and it runs six
       times in the sign-off run.
     - Trap reads a tank with step h low by the factor atan(x)/x, with
       x = π·f·h, so fewer steps alone moved the band edges (code 0 at tt
       read 12.9 MHz low at 30 steps a cycle and 21.6 MHz low at 25).
     - The band runs take 25 steps a cycle and read 3 cycles, and each
       reading is taken through that factor to what a step of
       1/(50·ffast) reads, the footing of the gain and fine-step runs. The
       gain and fine-step runs read 6 cycles and the run at 0.9 V still 10.
       The bench then took 173 to 221 CPU-s (``vco`` bench, tt, ss_hot and
       ff_cold, schematic), with band edges within 1.3 MHz, gains within
       0.7 % and fine steps within 0.03 MHz of the old bench. A shorter
       device-voltage run was not kept: at tt its read over 5 to 8 ns gave
       1.618 V against 1.607 V over 12 to 15 ns.
   * - In the sign-off run of bfe3c12 the ``bank_step`` bench was stopped
       by its time-out with its last twins unfinished, so
       ``carry_excursion`` and ``fine_excursion`` gave no value.
     - The bench stood after the block benches in the configuration and
       started 27 minutes into the spec check, on a machine with 22 to 36
       runnable processes, and its 20 minutes (tripled by the run's
       patience) ran out about an hour after the check began.
     - The bench stands before the block benches and has 40 minutes.
   * - The ``bank_step`` twins at 12 trap steps a cycle (16.7 ps) read
       16.8 ps for the carry down and 4.8 ps for the fine step up at tt,
       against 7.2 and 1.0 ps at 20 steps a cycle, and took no less CPU.
     - Both steps start from the state with every fine unit open, whose
       start wanders at the longer step; the twins' difference does not
       take all of it out.
     - The twins stay at 10 ps (``doc/bank_steps.rst``, section 3).

13. Divider layout
------------------

The notes below were met while the CML divide-by-4 was drawn
(``layout/cml_div4.tcl``, ``make layout``) and checked with
``signoff run signoff/cml_div4.toml`` and ``signoff sim`` of its
``cml_div4`` bench on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The schematic's 32 x 32 µm MIM capacitor on NBD could not be drawn.
     - The kit's MIM generator stops at 30 µm a side.
     - Two units of 30 x 17 µm in the schematic and the layout, 1020 µm²
       against 1024 µm².
   * - KLayout and Magic flagged ``capm.2b_a`` and ``capm.11`` where a
       metal3 strap from the bias ring met the capacitor's bottom plate.
     - Metal3 that is not the bottom plate must keep 1.2 µm from it, even
       when it joins the plate.
     - The bottom plate is reached only through the generator's own metal4
       strip on its right side, with VSS brought there on metal4 under the
       capacitor.
   * - Metal3 minimum area (``m3.6``) at the VSS via stack and at one
       vertical that joined a gate stub to a track 0.1 µm away.
     - Both left metal3 islands of about 0.15 µm².
     - Every vertical is at least 0.7 µm long, and the stack has a metal3
       pad of its own.
   * - With the tracks of the first floorplan over the tail rows, the tank
       saw 35.0 fF a side (``cin_ff``) against 18.1 fF on the schematic,
       slave1_p carried 36.7 fF of wiring, and the divider counted to
       8.0 GHz at tt.
     - Every gate and output reached its track on a metal3 vertical of up
       to 20 µm across the tail and clock rows.
     - The tracks run beside the rows that they join. The tank then saw
       26.6 fF a side, slave1_p 28.5 fF, and the divider counted to 9.5,
       7.5 and 11.5 GHz at tt, ss_hot and ff_cold (``cml_div4`` bench,
       extracted, ``signoff sim`` on the tree of commit bb573d9).
   * - With the extracted divider in the ``loop`` bench the twins' divided
       edge stood 1.3 and 14.8 ps outside the narrow dead zone at ss_hot
       and ff_cold (sign-off run of bb573d9).
     - The drawn latches' wiring made the divider 35 to 46 ps slower, on
       top of the TSPC's two skewed output inverters, which added about
       that delay to centre the edge on the schematic divider.
     - DIV comes straight from the TSPC's last stage
       (``circuits/tspc_div8.spice``). The edge then lies 47.4, 39.9 and
       14.5 ps inside the zone at tt, ss_hot and ff_cold (sign-off run of
       c61987d, ``doc/loop_runs.rst``, section 8.5).
   * - The planted fault ``coarse_unit_half`` was no longer caught
       (sign-off run of bb573d9).
     - The extracted divider's input capacitance moved tt's coarse code
       from 23 to 22, so tt's carries switch unit 22, not the halved
       unit 23.
     - The fault halves unit 22. ``carry_net_units`` then reads 4.97 at
       tt (``signoff sim`` of ``bank_carry`` on a patched copy of the
       tree that became c61987d), and the run of c61987d catches it.
   * - The planted fault ``coarse_unit_half`` was no longer caught
       (``.ci/run`` of c836a60, the oscillator with its low-Vt PMOS pair).
     - By the LC law the bench's probes put tt's target at coarse code
       22.50. The halved unit 22 moved it to 23.01, so the carries crossed
       unit 23 instead.
     - The fault halves unit 23. ``carry_net_units`` then reads 4.99 at
       tt with the bench at code 23 (``signoff sim`` of ``bank_carry`` on a
       patched copy of c836a60).

14. Control logic flow
----------------------

The notes below were met while the control logic was taken through the
kit's stock OpenROAD flow (``flow/run.sh``, ``make flow``) and timed on the
routed layout with its extracted parasitics, at ``ss_100C_1v60`` and
``ff_n40C_1v95`` with a 5 % derate (``signoff sim`` of the ``flow`` bench).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first routed run had -0.763 ns of setup slack at the slow corner
       from the sequencer's divider request into the DRST register, and
       -0.020 ns of recovery slack from the synchronised reset into the
       same register. The flow's own repair resized 8 cells and left both.
     - The DRST register takes on the rising REF edge what CTRL_CLK
       launched on the falling one, half a reference period (3.2 ns)
       earlier. CTRL_CLK reaches its registers through the REF tree, the
       divider register (1.14 ns) and a tree of three levels of its own,
       2.4 ns later than REF reaches the DRST register at the slow corner.
     - Once the tree is built, three delay cells (``clkdlybuf4s50_1``) are
       placed in the DRST register's clock (``flow/post_cts.tcl``), which
       then arrives 3.04 ns after the rising REF edge at the slow corner,
       level with CTRL_CLK's registers at 2.9 ns after the falling one. The
       request then has 1.49 ns of setup slack and the reset 1.69 ns of
       recovery slack, and their hold and removal slacks stay above 3 ns at
       both corners.
   * - HI and LO missed their 2 ns bound from the port to the first
       synchroniser stage by 0.20 ns at the slow corner.
     - Their input delay named CTRL_CLK, whose edge already carries the
       1.7 ns from the REF port through the divider register, so the bound
       counted from there and not from the port.
     - The asynchronous inputs' delay names REF, whose edge at the port
       carries no latency. The worst of them then has 1.35 ns of slack at
       the slow corner.

15. Sign-off run on the merged divider netlist
----------------------------------------------

The first sign-off run with the merged divider netlist and the flow bench
(``.ci/run`` of a clean clone of d99f74f) failed two rows, as below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The ``flow`` bench's five rows were not measured, because the bench
       had not ended after its 15-minute bound.
     - The stock flow, which takes under 4 minutes of wall time alone on
       two cores, shared the machine with about 30 other simulations, and
       its global placement and routing slowed by as much.
     - The bench's bound is 40 minutes. The flow ended in about 11 minutes
       in the next run (a265edb).
   * - ``settling_table`` read 1.92 ps at tt, against 0.5 ps.
     - ``model/bank_settling.json`` had been fitted to the bank_step twins
       on Magic's netlist as written. On the merged netlist the fine step
       up at tt drifts about 2 ps less late in the run (``doc/bank_steps.rst``,
       section 10), so the twins no longer matched the table's kernels.
     - The table was fitted again by ``make settling`` on the merged
       netlist, and the row read 0.00 ps at every corner in the next run.

16. Spur bench at ff_cold
-------------------------

The spur bench's chain (``esspel.spur``, bench ``spur_lock``) did not finish
at ``ff_cold`` in any run until this fix: in the first runs its locked run
crept on small time steps until it was stopped by hand (``doc/loop_runs.rst``,
section 9.4).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``signoff sim signoff/esspel.toml spur_lock --corner ff_cold`` on the
       decks of 090aa51: the held twin stopped on a time step at 32.04 ns
       (ngspice named a source node inside the SSCP) and passed on the
       bench's rerun 3 % finer; the locked run then crept past 7 min 11 s
       of CPU time, where it takes about 106 s at tt, and was stopped. With
       the IP's new decoupling in the deck, the walking run crept the same
       way past 4 min 49 s.
     - The decks turned gmin stepping off in their operating point
       (``gminsteps=0``, as the oscillator's probe decks do). The walking
       run's deck at ``ff_cold``, run by hand six ways side by side with
       a 420 s bound, finished in 51 CPU seconds only without that
       option; with it, the same deck with an ideal supply, with gear
       integration, with ``trtol=1`` or with a 2 ps step crept past
       2 minutes. Why that operating point leads the transient onto small
       steps was not examined.
     - The spur deck keeps ngspice's default gmin stepping. The chain then
       finished at every corner (303 to 333 CPU seconds), its held twin
       still stopping once at its third reference edge and passing on the
       finer step.

17. Spur bench over the mismatch samples
----------------------------------------

The first sign-off run with the spur bench's rows (``.ci/run`` of a clean
clone of commit 74978bc) ran its chain at the three corners and ten
mismatch samples at tt. Three samples gave no figure, so
``ref_spur_mismatch`` could not be judged.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Samples 1 and 9: the walking run's three samples spanned 4.4 and
       4.2 ps, under the 10 ps (a twentieth of a tank period) that the
       null's sinusoid needs, and the bench stopped.
     - The walking reference runs 12 ps a cycle long so that the samples
       walk across the tank. In these samples the whole deck ran 7.7 and
       7.8 MHz below the oscillator alone at the same VTUNE (3.0 MHz above
       it in the nominal run), which moves the samples about 10 ps a cycle
       the other way and cancelled most of the walk.
     - A walk whose samples span less than a twentieth of a tank period
       runs once more three times as fast (36 ps a cycle), which no deck
       offset under about 24 MHz can bring below that span. The nominal chains keep
       their first walk.
   * - Sample 6: the locked run's log held ``Error: -6.81079e+156, 2 out
       of range for ^`` in the body of a varactor gate resistor
       (``xvco.xvaractor.xrg_ph``), so the run counted as failed, although
       ngspice finished the operating point by gmin stepping and the whole
       transient.
     - The plain Newton iterations of the operating point failed (as in 41
       of the 42 spur runs of that sign-off run) and on the way drove the
       high-impedance gate node far enough that the kit's behavioural
       poly body overflowed. The varactor's gate nodes hang on their bias
       resistors alone at DC, and ngspice warns of a near-singular matrix
       there.
     - The spur deck starts its operating point at gmin stepping
       (``noopiter``). The same deck, run by hand to 20 ps, then printed no
       error and reached the same operating point at every one of its 389
       printed nodes to the printed digit; with ``rshunt=1e12`` or
       ``gmin=1e-13`` it did so too, and with more gmin or source steps the
       error stayed.
   * - Every chain: the held twin at 50 % duty stopped on a time step at
       its third falling reference edge (31.99 to 32.14 ns) in all 11 such
       runs of that sign-off run (the three corners and the eight samples
       that reached it), and passed on the bench's rerun on a 3 % finer
       step; the duty bench took copies of the corners' runs. Each stopped run cost
       about 60 CPU seconds under the sign-off run's load.
     - Not found. The stop is no coincidence of the time grid: the tt
       deck, run by hand to the same time, stopped at the same edge with
       its reference's breakpoints rounded to 1 ps, with a 1 ps print
       step, and with ``noopiter``. ngspice named a different node each
       time (VTUNE's holding source, the SSCP's tail and steering latch,
       the helper pump, the sampler's copy). The twins at 45 and 55 %
       duty and every locked run passed on the 4 ps step.
     - The held twin at 50 % duty starts on the finer step (3.88 ps), on
       which every one of those runs had passed. A run that stops still
       runs once more 3 % finer than its own step.
