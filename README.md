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

The figures below were printed by the sign-off run of a clean clone of commit 061daf4 (`.ci/run`, 79 min 56 s on 8 cores with nothing else running, spec check 3883 s, faults check 873 s, SIGNOFF FAIL: besides the rows of its `signoff/pending`, `carry_excursion` and `fine_excursion` missed at ss_hot, and both now stand on that list), on the schematic (transistor level with junction areas and wire estimates) or by the loop model fitted at that corner to the schematic block benches. The loop bench makes two kinds of run at each corner: the settling run, with a behavioural oscillator and dividers and every other block on transistors, and two transistor twins of 15 reference cycles started in lock from the settling run's final state, one of which takes a 20 ps phase step after 5 held cycles. The step response is the difference of the twins (`doc/loop_runs.rst`, section 4). The run misses the aim of 45 minutes (`doc/bench_times.rst`, section 10).

| Row (limit) | Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Tuning low (max 4.90 GHz) | vco.f_low_ghz | 4.511 | 4.233 | 4.789 | vco bench, schematic, run of 061daf4 |
| Tuning high (min 5.10 GHz) | vco.f_high_ghz | 5.392 | 5.174 | 5.601 | vco bench, schematic, run of 061daf4 |
| Band overlap (min 10 %) | vco.overlap_min_pct | 121.8 | 85.6 | 168.4 | vco bench, schematic, run of 061daf4 |
| Bandwidth (4 to 8 MHz) | model.bandwidth_mhz | 5.78 | 5.48 | 5.16 | model bench, model fitted to schematic block benches, run of 061daf4 |
| Phase margin (min 50°) | model.phase_margin_deg | 60.1 | 60.2 | 58.7 | model bench, model fitted to schematic block benches, run of 061daf4 |
| Jitter, sampling mode (max 1.5 ps) | model.jitter_sampling_ps | 0.083 | 0.078 | 0.109 | model bench, estimate from schematic noise and ISF, without the reference, run of 061daf4 |
| Lock from cold start (max 20 µs) | model.lock_time_us | 11.8 | 12.6 | 12.2 | model bench, model with the logic, run of 061daf4 |
| Ramp slips (max 0) | model.ramp_slips | 0 | 0 | 0 | model bench, model with the logic, run of 061daf4 |
| Ramp LOL flags (max 0) | model.ramp_lol_flags | 0 | 0 | 0 | model bench, model with the logic, run of 061daf4 |
| Lock at every corner (max 2 ps) | loop.lock_error_ps | 0.345 | 0.991 | 0.479 | loop bench settling run, schematic with behavioural oscillator and dividers, run of 061daf4 |
| Count and correction sign | loop.count_errors, correction_sign | 0, +1 | 0, +1 | 0, +1 | loop bench transistor twins, schematic, run of 061daf4 |
| Hold before the step (max 2 ps) | loop.hold_spread_ps | 0.28 | 1.10 | 0.28 | loop bench held twin, schematic, run of 061daf4 |
| Divided edge inside the narrow dead zone (min 0 ps) | loop.div_offset_margin_ps | 45.3 | 33.7 | 18.1 | loop bench held twin, schematic, run of 061daf4 |
| Step response against the model (max 20 %) | loop.step_error_pct | 10.7 | 9.8 | 27.2 | loop bench twin difference (schematic) against the model; open at ff_cold, run of 061daf4 |
| Power (max 40 mW) | loop.power_mw | 21.99 | 17.46 | 27.74 | loop bench held twin, schematic, run of 061daf4 |
| Tank frequency, REF-high less REF-low half (±0.1 MHz) | sampler_load.half_period_df_mhz | -0.295 | -0.095 | -0.069 | sampler_load bench, schematic; open at tt, run of 061daf4 |
| Carry excursion (max 20 ps, own row) | bank_step.carry_excursion_ps | 12.00 | 31.42 | 6.68 | bank_step bench, oscillator alone, schematic; open at ss_hot, run of 061daf4 |
| Fine-step excursion (max 5 ps, own row) | bank_step.fine_excursion_ps | 1.93 | 5.16 | 0.58 | bank_step bench, oscillator alone, schematic; open at ss_hot, run of 061daf4 |
| Net step of a carry (max 2 fine units, own row) | bank_carry.carry_net_units | 0.68 | 1.31 | 1.18 | bank_carry bench, oscillator alone, schematic, run of 061daf4 |

Drift tracking carries into the coarse bank when the fine code reaches its end (design review R25), so every ramp at every corner, the fast stretch ramp included, reads 0 slips and 0 LOL flags. The coarse bank is 63 equal thermometer units decoded in the logic, each driving both plates in both states, so every drift step and every carry switches one unit (design review R27, R28, `doc/bank_steps.rst`). In the bank_step bench (oscillator alone, schematic, run of 061daf4) the coarse step settles within 1.75 ns at tt, ss_hot and ff_cold; the fine steps settle over tens of nanoseconds, and at ss_hot a carry up and a single fine step exceed their excursion rows (31.42 and 5.16 ps), which stand open. The model's banks still step at once (`model_bank_transient` in `signoff/pending`), and the carry run on transistors is not built (`carry_run`). The step response against the model is divided by the step that the twins measure; at ff_cold the transistor twins pull the step back faster than the model, which stands open. `make lock-corners` (the whole transistor deck from the warm start, schematic, all three corners at once) has not been run on the thermometer bank; on the circuits of commit a83e2ba, with the binary bank, the lock error read 0.587 ps at tt and 0.220 ps at ff_cold, and 26.72 ps at ss_hot, which did not settle within 0.8 µs (`doc/loop_runs.rst`, section 8.2, `doc/failures.rst`, section 6, case 8). The TSPC drives DIV through two skewed inverters that centre the divided edge in the narrow dead zone (section 8.3).

Further block figures, all on the schematic and printed by the same sign-off run of 061daf4.

| Figure | tt | ss_hot | ff_cold | Bench and view |
|---|---|---|---|---|
| Varactor gain at 0.65 V and 1.15 V (MHz/V) | 62.9 and 48.2 | 67.2 and 52.4 | 56.6 and 46.4 | vco, schematic, run of 061daf4 |
| Largest fine step near 5.1 GHz (MHz) | 1.77 | 2.16 | 1.32 | vco, schematic, run of 061daf4 |
| Tank amplitude, differential peak (V) | 1.35 | 1.14 | 1.52 | vco, schematic, run of 061daf4 |
| Largest thin-oxide device voltage on the tank (V) | 1.71 | 1.53 | 1.87 | vco, schematic, run of 061daf4 |
| Pump node offset from VTUNE at the pulse edge (mV) | 15.0 | 16.5 | 16.1 | detector, schematic, run of 061daf4 |
| Detector charge table K_loop (µA/rad) | 8.539 | 7.627 | 8.750 | detector inside the model bench, schematic, run of 061daf4 |
| Coarse code at 5.0 GHz and CARRY | 23, 9 | 9, 9 | 42, 9 | bank_carry, schematic, run of 061daf4 |

The oscillator's tail diode is fed by a Vgs/R reference and three PB units, so the tank holds at ss, 1.71 V, -40 °C with high passives, where it died on the constant-gm rail (row `tank_hold_cold`, `doc/crossings.rst`). The vco bench starts each band run with the tank held at its running common mode (`doc/bench_times.rst`, section 3), and the oscillator probes of the loop, model, jitter and bank benches start the same way and read 8 to 12 ns (`doc/bench_times.rst`, section 5).

The logic bench (model with the logic through d_cosim, at the design centre) passes all its cases with `failures = 0` and `reset_unknowns = 0` in the same run. The logic is described in `doc/logic.rst`, the bank steps in `doc/bank_steps.rst`, the jitter budget in `doc/jitter.rst`, the two loop runs in `doc/loop_runs.rst`, the crossing runs in `doc/crossings.rst` and the bench times in `doc/bench_times.rst`.

The tuning curves and the lock transient in `doc/figures` are made by `python3 -m esspel.plots` (`make plots`) from the vco bench (schematic) and the loop bench's settling run (schematic with behavioural oscillator and dividers) at tt of the sign-off run of 061daf4, and name their run, bench, corner and view in their titles. The phase-noise plot is the one that `esspel/jitter.py` wrote in the model bench at tt of the same run (model estimate from schematic noise and ISF).

## 3. Commands

The sign-off tool `signoff` must be installed, with ngspice, OpenVAF and the sky130A kit under `$PDK_ROOT`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Until every row of the specification is met, the run ends in SIGNOFF OPEN or SIGNOFF FAIL, and `signoff/pending` lists what is open and why.

```
make lock     # the whole transistor deck from the warm start at tt, with its progress
make lock-corners  # the same at every corner at once, one core each
make test     # the project's tests and the whole signoff run
```

`make bench-NAME CORNER=ss_hot` runs one block bench at one corner, and `make pending` prints the open list.
