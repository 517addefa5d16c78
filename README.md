# Esspel

Esspel is a 5.0 GHz sub-sampling clock generator IP for SKY130 at 1.8 V ±5 % and -40 to 125 °C. It multiplies a 156.25 MHz reference by 32. A sub-sampling phase detector samples the tank at every reference edge, so the locked path has no divider and the detector and pump noise is not multiplied by N². A frequency-locked helper with a dead zone acquires and stays silent in lock, and a fine capacitor bank is stepped when the tuning voltage leaves its window, so the loop does not slip as the die warms.

## 1. Block diagram

Both pumps drive the one filter node VTUNE. The coil is a pi model outside the IP.

```
REF_IN -> ref_buffer -+-> pulser -> sspd <------ tank (COIL_P, COIL_N) <----+
                      |              |                                     |
                      |              v                                     |
                      |            sscp ---+                               |
                      |                    +-> loop_filter -- VTUNE -> vco +-> cml_buffer -> OUT_P, OUT_N
                      +-> pfd -> dead_zone -> fll_cp                        |
                      |    ^                        window_comp -> HI, LO   |
                      |    +-- tspc_div8 <- d2s <- cml_div4 <---------------+
                      +-> logic (REF/2), codes, enables, mode
```

| Block | Contents |
|---|---|
| bias_cgm | constant-gm core with start-up, NB and PB rails for the two pumps, the pulser and the window comparator. The oscillator's tail, the CML divider, d2s and the output buffer, which load the tank or need a swing, feed diodes of their own from kit resistors (the oscillator with three PB units beside its Vgs/R reference), so that their swing holds over the passives and no switching kick on the shared NB rail reaches the tank |
| vco_core, varactor, bank_coarse, bank_fine | complementary LC core, AC-coupled inversion-mode varactor, coarse and fine MIM banks of 63 thermometer units each (parent `circuits/vco.spice`; both written by `esspel/generate_bank_coarse.py` and `esspel/generate_bank_fine.py`) |
| pulser, sspd, sscp | sample clock and RC-timed pump pulse, LVT sampler with dummies, dual-branch steering pump |
| pfd, dead_zone, fll_cp | delayed-reset PFD of kit flip-flops, dead zone on the difference pulses with a latched flag, dual-branch pump with two currents |
| cml_div4, d2s, tspc_div8 | CML divide-by-4 on LVT NMOS, converter to CMOS, TSPC divide-by-8 with reset |
| loop_filter, window_comp | R1 in series with C1, shunt C2, preset switch; window comparators with hysteresis and the VMID ladder |
| cml_buffer, ref_buffer | CML output stage, reference receiver |

Every block is a hand-written SPICE subcircuit in `circuits/`, and `circuits/esspel_top.spice` joins them. The benches are in `benches/`, and the measurement and model scripts in `esspel/` and `model/`.

## 2. Results

The figures below were printed by the sign-off run of a clean clone of commit b865ef6 (`.ci/run`, 35 min 8 s on 8 cores, 268 CPU-min, spec check 1915 s, faults check 133 s, SIGNOFF OPEN: every failure is on its `signoff/pending`), on the schematic (transistor level with junction areas and wire estimates) or by the loop model fitted at that corner to the schematic block benches. The loop bench makes two kinds of run at each corner: the settling run, with a behavioural oscillator and dividers and every other block on transistors, and three transistor twins started in lock from the settling run's final state: a held twin of 20 reference cycles, a twin of 15 cycles that takes a 20 ps phase step after 5 held cycles, and a twin of 20 cycles that takes a drift carry after 3 held cycles. The step response is the difference of the stepped and held twins (`doc/loop_runs.rst`, section 4), and the carry's the difference of the carry and held twins (`doc/bank_steps.rst`, section 5). The run's times are in `doc/bench_times.rst`, section 13.

| Row (limit) | Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Tuning low (max 4.90 GHz) | vco.f_low_ghz | 4.509 | 4.230 | 4.788 | vco bench, schematic, run of b865ef6 |
| Tuning high (min 5.10 GHz) | vco.f_high_ghz | 5.391 | 5.171 | 5.601 | vco bench, schematic, run of b865ef6 |
| Band overlap (min 10 %) | vco.overlap_min_pct | 122.4 | 86.0 | 168.7 | vco bench, schematic, run of b865ef6 |
| Bandwidth (4 to 8 MHz) | model.bandwidth_mhz | 5.73 | 5.49 | 5.13 | model bench, model fitted to schematic block benches, run of b865ef6 |
| Phase margin (min 50°) | model.phase_margin_deg | 60.1 | 60.2 | 58.7 | model bench, model fitted to schematic block benches, run of b865ef6 |
| Jitter, sampling mode (max 1.5 ps) | model.jitter_sampling_ps | 0.083 | 0.074 | 0.109 | model bench, estimate from schematic noise and ISF, without the reference, run of b865ef6 |
| Lock from cold start (max 20 µs) | model.lock_time_us | 11.8 | 12.6 | 12.2 | model bench, model with the logic, run of b865ef6 |
| Ramp slips (max 0) | model.ramp_slips | 0 | 0 | 0 | model bench, model with the logic and the measured bank settling, run of b865ef6 |
| Ramp LOL flags (max 0) | model.ramp_lol_flags | 0 | 0 | 0 | model bench, model with the logic and the measured bank settling, run of b865ef6 |
| Lock at every corner (max 2 ps) | loop.lock_error_ps | 0.345 | 1.046 | 0.494 | loop bench settling run, schematic with behavioural oscillator and dividers, run of b865ef6 |
| Count and correction sign | loop.count_errors, correction_sign | 0, +1 | 0, +1 | 0, +1 | loop bench transistor twins, schematic, run of b865ef6 |
| Hold before the step (max 2 ps) | loop.hold_spread_ps | 0.43 | 0.63 | 0.44 | loop bench held twin, schematic, run of b865ef6 |
| Divided edge inside the narrow dead zone (min 0 ps) | loop.div_offset_margin_ps | 45.6 | 42.0 | 20.1 | loop bench held twin, schematic, run of b865ef6 |
| Step response against the model (max 20 %) | loop.step_error_pct | 3.2 | 5.2 | 21.0 | loop bench twin difference (schematic) against the model; open at ff_cold, run of b865ef6 |
| Power (max 40 mW) | loop.power_mw | 22.53 | 17.79 | 28.45 | loop bench held twin, schematic, run of b865ef6 |
| Hold before the carry (max 2 ps, own row) | loop.carry_hold_spread_ps | 0.33 | 0.49 | 0.34 | loop bench carry twin, schematic, run of b865ef6 |
| Count through a carry (max 0, own row) | loop.carry_count_errors | 0 | 0 | 0 | loop bench carry twin, schematic, run of b865ef6 |
| Carry in lock (max 50 ps, own row) | loop.carry_peak_ps | 12.03 | 27.41 | 11.99 | loop bench carry twin less held twin, schematic; largest at the last cycle, run of b865ef6 |
| Tank frequency, REF-high less REF-low half (±0.1 MHz) | sampler_load.half_period_df_mhz | -0.273 | -0.086 | -0.041 | sampler_load bench, schematic; open at tt, run of b865ef6 |
| Carry excursion (max 20 ps, own row) | bank_step.carry_excursion_ps | 10.74 | 11.38 | 6.77 | bank_step bench, oscillator alone, schematic, run of b865ef6 |
| Fine-step excursion (max 5 ps, own row) | bank_step.fine_excursion_ps | 0.62 | 1.31 | 0.26 | bank_step bench, oscillator alone, schematic, run of b865ef6 |
| Model's settling table (max 0.5 ps, own row) | bank_step.settling_table_gap_ps | 0.00 | 0.00 | 0.00 | bank_step bench against model/bank_settling.json, schematic, run of b865ef6 |
| Net step of a carry (max 2 fine units, own row) | bank_carry.carry_net_units | 0.78 | 1.48 | 0.81 | bank_carry bench, oscillator alone, schematic, run of b865ef6 |
| Detector gain (8.8 to 12.5 µA/rad, own row) | detector.k_loop_ua_per_rad | 10.82 | 9.90 | 10.54 | detector bench, schematic, run of b865ef6 |

Drift tracking carries into the coarse bank when the fine code reaches its end (design review R25), so every ramp at every corner, the fast stretch ramp included, reads 0 slips and 0 LOL flags (model bench, model with the logic, run of b865ef6). The coarse bank is 63 equal thermometer units decoded in the logic, each driving both plates in both states, so every drift step and every carry switches one unit (design review R27, R28, `doc/bank_steps.rst`). The fine bank's plate rail has a quarter of its former resistance, so a fine unit that opens no longer holds the rail, and every other unit with it, off its bias for tens of nanoseconds, and its plate resistors are P+ poly, which the kit models as linear resistors (`doc/bank_steps.rst`, section 7). The coarse bank's idle rail has a quarter of its former resistance, so the oscillator's start no longer leaves the open plates, and the tank with them, drifting through the loop bench's twins (`doc/bank_steps.rst`, section 8). In the bank_step bench (oscillator alone, schematic, run of b865ef6) every bank step holds its row at every corner, and the coarse step settles within 0.69 ns (at ss_hot, the slowest). In the loop bench's carry twin (schematic, run of b865ef6) no divided edge is lost, but its phase difference from the held twin is largest at its last cycle at every corner, growing by 0.1, 0.3 and 0.5 ps a cycle at the end at tt, ss_hot and ff_cold, because the sampling pump's saturated charge corrects the carry's net step slowly (`carry_recovery` in `signoff/pending`, `doc/bank_steps.rst`, sections 5 and 8). The model's banks settle by kernels that the bank_step bench fits to its twins at each corner (`model/bank_settling.json`, written by `make settling`), and the ramps above run with them (`doc/bank_steps.rst`, section 4). The step response against the model is divided by the step that the twins measure; at ff_cold the transistor twins pull the step back faster than the model (loop bench, schematic against model, 21.0 %), which stands open. `make lock CORNER=ss_hot` (the whole transistor deck from the warm start, lock_whole bench, schematic, 0.8 µs) settled on the thermometer bank with the faster idle rail to 0.494 ps, where the binary bank missed by 26.72 ps, but its divided edge started two tank cycles late (`lock_whole_ss_hot` in `signoff/pending`, `doc/loop_runs.rst`, section 8.4); `make lock-corners` at tt and ff_cold on commit 3d0c86e (same bench, schematic) settled to 0.246 and 0.225 ps with the divided edge at -25.4 and 33.0 ps of the reference, near the expected -16.2 and 20.2 ps, against 0.587 and 0.220 ps on the binary bank of commit a83e2ba (`doc/loop_runs.rst`, sections 8.2 and 8.4). The TSPC drives DIV through two skewed inverters that centre the divided edge in the narrow dead zone (section 8.3).

Further block figures, all on the schematic and printed by the same sign-off run of b865ef6.

| Figure | tt | ss_hot | ff_cold | Bench and view |
|---|---|---|---|---|
| Varactor gain at 0.65 V and 1.15 V (MHz/V) | 62.8 and 48.5 | 67.2 and 52.6 | 56.5 and 46.7 | vco, schematic, run of b865ef6 |
| Largest fine step near 5.1 GHz (MHz) | 1.77 | 2.08 | 1.33 | vco, schematic, run of b865ef6 |
| Tank amplitude, differential peak (V) | 1.33 | 1.13 | 1.50 | vco, schematic, run of b865ef6 |
| Largest thin-oxide device voltage on the tank (V) | 1.71 | 1.53 | 1.86 | vco, schematic, run of b865ef6 |
| Tank amplitude at -40 °C, coarse code 11 (V) | 1.47 | 1.32 | 1.58 | tank_hold, schematic, run of b865ef6 |
| Pump node offset from VTUNE at the pulse edge (mV) | 15.0 | 16.5 | 16.1 | detector, schematic, run of b865ef6 |
| Detector charge table K_loop (µA/rad) | 8.545 | 7.579 | 8.713 | detector inside the model bench, schematic, run of b865ef6 |
| Coarse code at 5.0 GHz and CARRY | 23, 9 | 8, 9 | 42, 9 | bank_carry, schematic, run of b865ef6 |

The oscillator's tail diode is fed by a Vgs/R reference and three PB units, so the tank holds at ss, 1.71 V, -40 °C with high passives, where it died on the constant-gm rail (row `tank_hold_cold`, `doc/crossings.rst`). The vco bench starts each band run with the tank held at its running common mode (`doc/bench_times.rst`, section 3), and the oscillator probes of the loop, model, jitter and bank benches start the same way and read 8 to 12 ns (`doc/bench_times.rst`, section 5).

The logic bench (model with the logic through d_cosim, at the design centre) passes all its cases with `failures = 0` and `reset_unknowns = 0` in the same run. The logic is described in `doc/logic.rst`, the bank steps in `doc/bank_steps.rst`, the jitter budget in `doc/jitter.rst`, the two loop runs in `doc/loop_runs.rst`, the crossing runs in `doc/crossings.rst` and the bench times in `doc/bench_times.rst`.

The tuning curves and the lock transient in `doc/figures` are made by `python3 -m esspel.plots` (`make plots`) from the vco bench (schematic) and the loop bench's settling run (schematic with behavioural oscillator and dividers) at tt of the sign-off run of fe474e8, and name their run, bench, corner and view in their titles. The phase-noise plot is the one that `esspel/jitter.py` wrote in the model bench at tt of the same run (model estimate from schematic noise and ISF).

## 3. Commands

The sign-off tool `signoff` must be installed, with ngspice, OpenVAF and the sky130A kit under `$PDK_ROOT`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Until every row of the specification is met, the run ends in SIGNOFF OPEN or SIGNOFF FAIL, and `signoff/pending` lists what is open and why.

```
make lock     # the whole transistor deck from the warm start at tt, with its progress
make lock-corners  # the same at every corner at once, one core each
make test     # the project's tests and the whole signoff run
```

`make bench-NAME CORNER=ss_hot` runs one block bench at one corner, and `make pending` prints the open list.
