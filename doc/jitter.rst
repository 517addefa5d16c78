.. ==============================================================================
.. jitter.rst                    Jitter budget in sampling mode
.. ==============================================================================

Jitter budget
=============

The jitter budget estimates the integrated phase noise of the locked loop in
sampling mode from 10 kHz to 40 MHz. ngspice has no periodic noise analysis
and its devices are silent in transient, so every figure below is a model
estimate built from simulated sensitivities and device noise. The
reference's own noise is left out. The specification's row allows at most
1.5 ps rms.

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

The budget covers sampling mode only. The fallback row (the helper alone as
a charge-pump PLL) is not estimated yet. The estimate leaves out the
following, and each can move it.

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
