.. ==============================================================================
.. jitter.rst                    Jitter budgets of both modes
.. ==============================================================================

Jitter budget
=============

The jitter budget estimates the integrated phase noise of the locked loop in
sampling mode from 10 kHz to 40 MHz. ngspice has no periodic noise analysis
and its devices are silent in transient, so every figure below is a model
estimate built from simulated sensitivities and device noise. The
reference's own noise is left out. The specification's row allows at most
1.5 ps rms. Section 5 gives the budget of fallback mode, whose row allows at
most 3.0 ps rms.

1. Method
---------

1.1 Oscillator
~~~~~~~~~~~~~~

The oscillator is simulated with its coil, bias and tank loads (sampler
dummy, CML divider and output buffer), as in the vco bench, at the warm-start
codes and the preset VTUNE of the corner.

Its impulse sensitivity function (ISF) is measured in one transient of about
19 ns with 16 charge kicks of 20 fC, each a 4 ps current pulse from TN into
TP. The run starts from the operating point with TP and TN held 0.1 V apart
about 0.62 of VDD, the tank's running common mode, as in the vco bench, and
the first kick comes 2 ns after the start. Each kick lands 0.382 of a period
later in the cycle than the one before, so a frequency a few percent off the
nominal still spreads them over the cycle. A run whose kicks leave more than
0.2 of a cycle without a kick is an error, because the fit would have to
bridge the hole. The zero crossings of TP - TN before the kick and from 1.5
to 4.5 cycles after it are fitted with one period, its drift, an offset
between rising and falling crossings and a step at the kick. The step gives
the kick's phase shift, and a Fourier series of four harmonics through the
16 points gives the ISF over the cycle. The transient runs with trap and a
fixed 2 ps step (100 steps a cycle). The ISF came out as 0.76, 0.84 and
0.71 rad/pC rms at tt, ss_hot and ff_cold (section 3). In an earlier run of
24 kicks at tt, kicks of 10 fC gave the same ISF within 1.2 % of that of
20 fC kicks, so the kicks are small enough to be linear.

The noise sources are taken from .noise at 16 bias points through one
undisturbed period of the same transient. At each point TP and TN are held by
voltage sources at their instantaneous values, and the device noise into the
tank is read as the difference of the two holding currents over two. Each
device's contribution is kept apart (ngspice's per-device noise vectors),
with its flicker part separated.

The free-running phase-noise density is then

.. math::

   S_\phi(f) = \frac{\overline{h^2 S_w} + \sum_d \left(\overline{h\, a_d(f)}\right)^2}{(2\pi f)^2}

where h is the ISF in rad/C, S_w the white current density into the tank at
the carrier and a_d the signed flicker current amplitude of device d, each
averaged over the bias points. White noise folds in from every harmonic
through the ISF's rms value, and flicker noise is upconverted through the DC
term of the ISF times the device's own modulation. Because .noise gives no
sign, each device is taken to reach each tank node with one sign through the
cycle, and the sign of its differential current is recovered from two more
.noise runs that read the current into TP and into TN alone. Whether a device
drives TP and TN with the same sign is decided once for the device over all
bias points, because where the pair is fully steered one of the two currents
is near zero and a decision at that point alone flips on rounding. The sign
of the differential current is then decided at each bias point over the
whole sweep. The same budget
with every device's flicker taken at \|h\| is printed as
``jitter_flicker_bound_ps``. It holds for any sign and bounds the estimate.

1.2 In-band sources
~~~~~~~~~~~~~~~~~~~

The table below lists each in-band source, the .noise run that gives it and
how it is referred to the oscillator's phase at the detector input.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Source
     - .noise run
     - Referred to phase
   * - Detector
     - Sampler tracking a tank held at its lock-point common mode, hold
       capacitors loaded by the pump inputs. The differential noise on the
       hold capacitors is integrated from 1 kHz to 1 THz (kT/C and switch
       noise).
     - One independent sample a reference period, divided by the tank's
       differential amplitude (2σ²/(A² f_ref)).
   * - Pump
     - SSCP switched on into a held VTUNE, inputs balanced. The noise
       current into VTUNE, transconductor and mirror.
     - Scaled by the duty Tp/Tref for white noise and its square for flicker,
       then divided by K_loop squared.
   * - Filter
     - Loop filter in sampling mode beside the pump, same held VTUNE. The
       short-circuit current is R1's noise in Norton form.
     - Divided by K_loop squared, which with the filter's impedance gives
       the open-circuit noise on VTUNE.
   * - Bias
     - The constant-gm core's devices in the oscillator and pump runs.
     - As the block that it feeds.

1.3 Loop shaping
~~~~~~~~~~~~~~~~

The loop's open-loop gain L(f) is that of the loop model, built from the
model's parameter set at the corner (K_loop = A·gm·Tp/Tref, the varactor gain
at the preset VTUNE, R1, C1, C2 and a delay of Tref/2 + Tp). The oscillator's
noise is shaped by \|1/(1 + L)\|² and the in-band sources by
\|L/(1 + L)\|². The sources are independent and add in power.

1.4 Integration
~~~~~~~~~~~~~~~

The jitter of a profile L(f) in dBc/Hz is

.. math::

   \sigma_t = \frac{\sqrt{\int 2 \cdot 10^{L(f)/10}\, df}}{2\pi f_c}

taken between the band's ends, with L(f) straight between the profile's
points on a log frequency axis and each segment integrated as a power law.
The same routine serves the command line, which reads a two-column profile of
offset frequency (Hz) and L(f) (dBc/Hz).

.. code-block:: none

   python3 -m esspel.jitter PROFILE --carrier 5e9 --band 10e3 40e6

A band whose ends are swapped or equal, a band outside the profile, a missing
or garbled file and offset frequencies that do not increase are errors, and
the command then exits with status 1 and prints no figure.

2. Figures
----------

The figures below come from the ``jitter`` command bench, run one corner at a
time with ``signoff sim signoff/esspel.toml jitter --corner CORNER``. They are
model estimates on the schematic (transistor level with junction areas and wire
estimates). The bench tunes the loaded oscillator to 5.0 GHz with the
model bench's oscillator-alone probes (12 ns from the held common-mode start,
read over the last 4 ns, failing on a dying tank) and reads K_loop, Tp and
the filter from the detector, pulser and loop_filter benches. With these
probes the bench read 0.097 ps of jitter_sampling at tt, warm coarse code 25,
preset VTUNE 0.847 V and a tank amplitude of 1.124 V (``jitter`` bench, tt,
schematic, run on the change that moved it to these probes). No row reads this bench, so it does not run in CI. The
entry for the model bench, ``esspel.jitter.sampling_budget``, takes the
model's fitted parameter set, the warm-start codes and the preset VTUNE
instead, and writes its table (``phase_noise.txt``) and plot
(``phase_noise.png``) into the folder that it is given.

The budget at each corner is listed below. These runs were made with the
earlier kick run (24 kicks, a 1 ps step and a start at 0.9 V of common mode),
and section 3 gives what the present kick run changes. Shares add in power,
not in amplitude. The last row is the time of the budget alone, on one core,
after the bench's tuning probes and block benches.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (jitter bench, model estimate)
     - tt
     - ss_hot
     - ff_cold
   * - Jitter, sampling mode (``jitter_sampling_ps``, max 1.5 ps)
     - 0.097 ps
     - 0.085 ps
     - 0.126 ps
   * - Oscillator share (``jitter_vco_ps``)
     - 0.067 ps
     - 0.063 ps
     - 0.080 ps
   * - Bias share (``jitter_bias_ps``)
     - 0.068 ps
     - 0.053 ps
     - 0.096 ps
   * - Filter share (``jitter_filter_ps``)
     - 0.014 ps
     - 0.016 ps
     - 0.012 ps
   * - Pump share (``jitter_pump_ps``)
     - 0.011 ps
     - 0.014 ps
     - 0.008 ps
   * - Detector share (``jitter_detector_ps``)
     - 0.005 ps
     - 0.006 ps
     - 0.004 ps
   * - Jitter with flicker at \|ISF\| (``jitter_flicker_bound_ps``)
     - 0.222 ps
     - 0.170 ps
     - 0.252 ps
   * - Free-running L(1 MHz)
     - -101.3 dBc/Hz
     - -101.9 dBc/Hz
     - -99.3 dBc/Hz
   * - Locked L(1 MHz)
     - -119.1 dBc/Hz
     - -120.4 dBc/Hz
     - -117.6 dBc/Hz
   * - Sampled noise on the hold capacitors, rms differential
     - 460 µV
     - 531 µV
     - 407 µV
   * - ISF DC term over its rms value
     - 0.008
     - 0.005
     - 0.007
   * - Loop values read (K_loop, Kv at the preset VTUNE)
     - 9.44 µA/rad, 58.6 MHz/V
     - 9.54 µA/rad, 61.6 MHz/V
     - 9.99 µA/rad, 56.8 MHz/V
   * - Budget run time
     - 3.8 min
     - 4.1 min
     - 4.4 min

The whole bench took 7.4 min at tt, 8.5 min at ss_hot and 8.8 min at
ff_cold. The row of 1.5 ps is met at every corner, with the flicker bound as
well. The
bias share comes from the constant-gm core's flicker noise, which reaches the
oscillator's tail through its bias leg and is upconverted there. Figure 1
shows the profile at tt by source.

.. figure:: figures/phase_noise.png

   Figure 1. L(f) by source in sampling mode at tt, locked, with the
   free-running oscillator dashed and the band of the row shaded. Model
   estimate on the schematic from the jitter bench at tt, plotted by
   ``esspel/jitter.py``.

3. Kick run
-----------

The kick run is the budget's most expensive simulation, and the model bench
runs it at every corner. It was cut from 24 kicks over about 29 ns at a 1 ps
step, started at 0.9 V of common mode with the first kick after 3 ns, to the
run of section 1.1. The earlier start lifted the common mode by 0.15 to
0.26 V while the tank ran, so the amplitude at the bias points read 7 to 8 %
above the model's settled amplitude (1.217 against 1.130 V at tt) and still
fell through the kicks. With the held start it reads 1.1 to 1.9 % above.

The earlier figures are those of the model bench in the sign-off run of
95c3003, read again with the sign decision of section 1.1. The present run
was made outside the bench from the same inputs (the corner's header and
cell netlist, the warm-start codes, the preset VTUNE and the parameter set),
with the tank noise, sampler and pump runs repeated at its own bias points.
The table below compares the two, both model estimates on the schematic. The present figures differ from the
earlier ones by less than 5 % at every corner and in every share.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure (model estimate)
     - tt, earlier
     - tt, present
     - ss_hot, earlier
     - ss_hot, present
     - ff_cold, earlier
     - ff_cold, present
   * - ISF rms (rad/pC)
     - 0.751
     - 0.763
     - 0.838
     - 0.842
     - 0.697
     - 0.707
   * - ISF DC term over its rms value
     - 0.0005
     - 0.0017
     - 0.00003
     - 0.0010
     - 0.0021
     - 0.0009
   * - ``jitter_sampling_ps``
     - 0.0948
     - 0.0933
     - 0.0808
     - 0.0792
     - 0.1478
     - 0.1445
   * - ``jitter_vco_ps``
     - 0.0653
     - 0.0643
     - 0.0609
     - 0.0599
     - 0.0913
     - 0.0893
   * - ``jitter_bias_ps``
     - 0.0658
     - 0.0646
     - 0.0465
     - 0.0451
     - 0.1151
     - 0.1124
   * - ``jitter_filter_ps``
     - 0.0146
     - 0.0145
     - 0.0176
     - 0.0175
     - 0.0121
     - 0.0120
   * - ``jitter_pump_ps``
     - 0.0127
     - 0.0127
     - 0.0174
     - 0.0173
     - 0.0098
     - 0.0098
   * - ``jitter_detector_ps``
     - 0.0048
     - 0.0047
     - 0.0064
     - 0.0064
     - 0.0035
     - 0.0035
   * - ``jitter_flicker_bound_ps``
     - 0.222
     - 0.224
     - 0.188
     - 0.187
     - 0.294
     - 0.298
   * - Kick run, CPU time
     - 178 s
     - 60 s
     - 193 s
     - 60 s
     - 182 s
     - 57 s

The earlier kick run's CPU time was measured by running its deck again at
tt, and at ss_hot and ff_cold by the same run with the held start and the
first kick at 2 ns, which has 3 % fewer steps. Every time was taken on one
core of a loaded machine, where the same deck's CPU time varies by about
15 % (the held-start run of 24 kicks at 1 ps took 211 s at tt). The tank
noise, sampler and pump runs add 22 s at tt and ss_hot and 39 s at ff_cold. The settings were tested apart, as the
table below shows for ``jitter_sampling_ps`` (model bench inputs, as above).
The 1 ps and 2 ps steps agree within 0.8 %, the first 16 or 12 kicks of a
run of 24 agree with all 24 within 0.7 %, and a first kick at 10 ns instead
of 2 ns moved the figure at ff_cold by 0.2 %.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Kick run
     - tt
     - ss_hot
     - ff_cold
   * - Earlier run (24 kicks, 1 ps, start at 0.9 V, first kick at 3 ns)
     - 0.0948
     - 0.0808
     - 0.1478
   * - Held start, 24 kicks, 1 ps, first kick at 2 ns
     - 0.0941
     - 0.0790
     - 0.1453
   * - Held start, 24 kicks, 2 ps, first kick at 2 ns
     - 0.0934
     - 0.0791
     - 0.1448
   * - The same run, first 12 kicks only
     - 0.0940
     - 0.0793
     - 0.1455
   * - Present run (16 kicks, 2 ps, first kick at 2 ns)
     - 0.0933
     - 0.0792
     - 0.1445
   * - Held start, 16 kicks, 2 ps, first kick at 10 ns
     - not run
     - not run
     - 0.1442

Before the sign of a device's two currents was decided over the whole cycle,
the run with the held start read 0.122 ps at ff_cold, 17 % below the
earlier run. At two bias points the constant-gm core's devices, whose current
then went to one side of the tank alone, had taken the opposite sign to the
points around them. With the decision over the cycle the earlier runs read
as before, within 0.01 %.

4. Limits of the estimate
-------------------------

The estimate leaves out the following, and each can move it. Section 5.4
adds what the fallback budget leaves out.

* The reference's own noise, by the specification's definition of the row.
* Frequency modulation by slow changes of the tank amplitude (tail-current
  flicker through the nonlinear capacitances), beyond the part that the
  tank's recovery after each kick carries into the ISF.
* The common-mode ISF. Only the differential noise current is used.
* Sampled-loop effects. The loop is taken as continuous, since its
  bandwidth is under a twentieth of the reference.
* The sign assumption for flicker noise (section 1.1). The bound
  ``jitter_flicker_bound_ps`` is printed beside the estimate.
* Part of the channel noise of the coarse bank's fully-on switches at
  ff_cold. The kit gives these switches, with no drain bias, a negative
  channel thermal noise there, which ngspice prints as nan in that component
  and subtracts in the device's total. The totals of these five switches are
  under a thousandth of the tank's noise power at the carrier.

5. Fallback mode
----------------

In fallback mode the helper alone locks the loop as a charge-pump PLL. The
PFD compares REF with the divided edge, the helper pump drives VTUNE at its
fallback current of about 200 µA, R1 takes its fallback value of about
30 kΩ and the dead zone is off. The sampler and the SSCP stay off.

5.1 Loop
~~~~~~~~

The open-loop gain is

.. math::

   L(s) = \frac{I_{cp}}{2\pi} \, Z(s) \, \frac{2\pi K_v}{s} \, \frac{1}{32} \, e^{-s t_d}

where Z is the filter with R1 in its fallback setting, C1 and C2, Kv the
oscillator gain and t_d the divider path's delay, all from the model's
parameter set at the corner (Icp is the fll_cp bench's fallback current at
0.9 V). ``esspel.loop_model.analyse_fallback`` gives the unity-gain
frequency and the phase margin with Kv at 0.9 V and at the window edges
(``fallback_bandwidth_mhz``, ``fallback_phase_margin_deg`` and their
``_low`` and ``_high`` forms). The command ``python3 -m esspel.loop_model
analyse`` and the model bench print them beside the sampling-mode figures.
The budget takes Kv at the preset VTUNE, as the sampling budget does.

The PFD's sampling is left out. Each pump charge lands on C2, which R1
joins to C1 with a time constant of R1·C1·C2/(C1 + C2), 11 to 19 ns over
the three corners, so the VCO phase that follows a charge starts without a
step. The sampled loop's gain is then the continuous gain plus its images
at multiples of the reference. With the parameter sets that the runs of
section 5.5 wrote, 20 000 images a side summed outside the bench add about
0.002 to L at crossover and take 0.10° to 0.13° off the margin. The
divider's delay costs 0.17° to 0.47° there and is kept.

5.2 Sources
~~~~~~~~~~~

The table below lists each source of the fallback budget, the run that
gives it and how it is referred to the oscillator's phase. The sources are
independent and add in power.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Source
     - Run
     - Referred to phase
   * - Oscillator
     - The kick run and tank noise runs of section 1.1, shared with the
       sampling budget.
     - The free-running S_φ, shaped by \|1/(1 + L)\|² of the fallback loop.
   * - Helper pump
     - .noise of fll_cp with FB high and UPO and DNO both high, as during
       the PFD's reset pulse, into VTUNE held at the preset VTUNE. The noise
       current into VTUNE is read (about 1 CPU-s).
     - Passed through the reset pulse's gate (below), divided by K_loop² with
       K_loop = Icp/(2π·32), and shaped by \|L/(1 + L)\|².
   * - Bias
     - The constant-gm core in the same run and in the oscillator runs.
     - As the block that it feeds.
   * - Filter
     - loop_filter with FB high beside the pump, in the same run.
     - Not gated, divided by K_loop² and shaped by \|L/(1 + L)\|².
   * - Divider
     - Section 5.3 (about 21 CPU-s).
     - The divided edge's time density times (2π·5 GHz)², which is 32²
       times the phase at the reference, shaped by \|L/(1 + L)\|².

The pump and the bias behind it reach VTUNE only while the reset pulse of
width t_r (the pfd bench's reset pulse) holds both pump switches on, a
duty d = t_r/Tref. Harmonic k of this gate, of power (d·sinc(kd))², moves
the noise by k·f_ref, so broadband noise comes through at d times its
density and noise far slower than the reference at d² times. Most of the
pump's noise below the reference comes from its local bias legs and the
constant-gm core, whose nodes limit it to about 10 MHz. Taken as white at
the duty, as section 1.2 does for the sampling pump, the pump share at tt
read 0.75 ps instead of 0.34 ps (same inputs, run outside the bench).

5.3 Divider path
~~~~~~~~~~~~~~~~

The divider path runs in one transient as in the IP (divide-by-4 on the
tank, converter, divide-by-8 and the PFD as its load), driven by a 5 GHz
sine from 25 Ω a side at the fit's tank amplitude and the kick run's common
mode, with REF held low. It runs 16 ns at a fixed 1 ps step (about 16 CPU-s
at tt on an idle core). From the last rising divided edge the chain of edges that carries a
tank edge to it is traced back, each edge being the last crossing of its
node before the crossing that it drives. The chain holds ten edges. They
are the first stage's slave output and the divider's output (both
differential), the converter's mirror node and output, and the precharged
node and output of each TSPC stage.

Each edge then gets one .noise run (about 0.6 CPU-s) with the path held at
its crossing. Every node that carries the divider's state is held by a
voltage source at its value at that instant, and the edge's own node or
pair is held at its crossing by a source whose current is sensed. Nodes
inside stacks, tails and the converter's mirrors are left free. The
operating point gives the current I that charges the node at the crossing,
and the noise run gives the density S_i of its noise current.

A node of capacitance C = I/s, with s the slope at the crossing, crosses
earlier by δt = (C·δv₀ + ∫ i_n dt)/I. Here δv₀ is the kT/C noise that the
node holds at rest, and the integral runs over the ramp from rest to the
crossing, τ = ΔV/(2s) for a swing ΔV. The rest noise gives a variance of
kT/(C·s²), twice that for a pair. The noise current moves the crossing by
its mean over the ramp times τ/I, which filters S_i by (τ/I)²·sinc²(fτ).
The divided edge is taken once a reference period, so every multiple of
the reference folds onto the offset:

.. math::

   S_t(f) = \frac{2\,\sigma_0^2}{f_{ref}} + \left(\frac{\tau}{I}\right)^2
            \sum_k S_i(|f + k f_{ref}|)\,\mathrm{sinc}^2\big((f + k f_{ref})\tau\big)

For broadband noise this gives a variance of S_i·τ/(2I²) an edge, and noise
far slower than the reference moves the edge by τ/I for each ampere. The
edges are independent and add. Each run writes its edges to
``divider_edges.txt`` (slope, swing, current, capacitance, ramp and rms
time of each). At tt the ten edges read 39 to 206 fs each and 387 fs
together. The converter's mirror node (206 fs), the slowest TSPC stage
(156 fs) and the divider's output pair (146 fs) lead.

5.4 Limits
~~~~~~~~~~

The fallback budget shares the limits of section 4 that concern the
oscillator and the reference, and leaves out the following.

* The PFD's flip-flops and reset gate, and the dead zone's gates in bypass.
  Their edge noise adds to the divider's at the same place.
* A mismatch of the helper's up and down currents, which lengthens one
  pulse and so the gate.
* The quasi-static hold. Each device's noise is taken at its bias at the
  crossing, and the crossing is taken as equally sensitive to noise charge
  over the whole ramp and not at all before it.
* The CML edges' load resistors, whose RC is close to the edges' ramp. The
  rest noise and the ramp term both count their noise, which reads high
  there by up to √2 in rms.
* Correlation between edges. The two CML edges share the divider's tail
  bias node, whose slow noise moves them together.
* The divider's drive, a sine from 25 Ω at the fit's amplitude and the
  kick run's common mode instead of the tank itself.

5.5 Figures
~~~~~~~~~~~

The figures below come from the ``model`` bench, run one corner at a time
with ``signoff sim signoff/esspel.toml model --corner CORNER`` on commit
f425e0b with uncommitted changes. They are model estimates on the schematic
with the extracted divider. Shares add in power, not in amplitude.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model bench, model estimate)
     - tt
     - ss_hot
     - ff_cold
   * - Loop values read (Icp, R1, reset pulse)
     - 197.8 µA, 29.8 kΩ, 356 ps
     - 210.4 µA, 34.8 kΩ, 505 ps
     - 190.1 µA, 25.6 kΩ, 260 ps
   * - Bandwidth and margin, Kv at 0.9 V (``fallback_bandwidth_mhz``,
       ``fallback_phase_margin_deg``)
     - 1.602 MHz, 66.4°
     - 2.064 MHz, 66.5°
     - 1.282 MHz, 61.1°
   * - The same at the low window edge
     - 1.762 MHz, 66.9°
     - 2.268 MHz, 66.0°
     - 1.359 MHz, 62.0°
   * - The same at the high window edge
     - 1.442 MHz, 65.7°
     - 1.857 MHz, 67.0°
     - 1.204 MHz, 60.1°
   * - Jitter, fallback mode (``jitter_fallback_ps``, max 3.0 ps)
     - 0.463 ps
     - 0.551 ps
     - 0.489 ps
   * - Pump share (``jitter_fallback_pump_ps``)
     - 0.336 ps
     - 0.459 ps
     - 0.262 ps
   * - Bias share (``jitter_fallback_bias_ps``)
     - 0.214 ps
     - 0.228 ps
     - 0.236 ps
   * - Oscillator share (``jitter_fallback_vco_ps``)
     - 0.215 ps
     - 0.146 ps
     - 0.329 ps
   * - Divider share (``jitter_fallback_divider_ps``)
     - 0.090 ps
     - 0.134 ps
     - 0.075 ps
   * - Filter share (``jitter_fallback_filter_ps``)
     - 0.038 ps
     - 0.044 ps
     - 0.033 ps
   * - Jitter with flicker at \|ISF\| (``jitter_fallback_flicker_bound_ps``)
     - 0.622 ps
     - 0.650 ps
     - 0.704 ps
   * - Locked L(1 MHz) (``fallback_locked_1mhz_dbc``)
     - -103.8 dBc/Hz
     - -103.3 dBc/Hz
     - -102.1 dBc/Hz
   * - Divided edge, rms of its ten edges (``divided_edge_jitter_fs``)
     - 387 fs
     - 556 fs
     - 350 fs
   * - Cold start to LOCK in fallback mode (``fallback_lock_time_us``)
     - 10.15 µs
     - 12.21 µs
     - 12.21 µs
   * - CPU time of the budget's runs (``fallback_budget_cpu_seconds``)
     - 22.4 s
     - 22.8 s
     - 24.1 s

The row of 3.0 ps is met at every corner, with the flicker bound as well.
The helper pump leads at tt and ss_hot. At ff_cold, where the fallback loop
is narrowest, the oscillator leads. The bias share comes about equally from
the constant-gm core through the pump (0.17 ps at tt) and through the
oscillator (0.13 ps). The divider share stays under a third of the total.

The cold start runs the loop model through the logic (cosim, 30 µs, about
40 CPU-s at tt) with the fallback bit written after reset. It reaches LOCK
at the same count read as the sampling-mode cold start at each corner,
since both modes pass the same band search and FLL acquisition, and from
LOCK on EN and DZEN stay low and FB high. The bench starts it beside the
ramps, so it adds no time to the bench. The fallback budget's runs start
once the other runs have ended, so they lengthen the bench by about 25 s.
