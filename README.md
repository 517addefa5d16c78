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
| vco_core, varactor, bank_coarse, bank_fine | complementary LC core with a low-Vt PMOS pair, AC-coupled inversion-mode varactor, coarse and fine MIM banks of 63 thermometer units each (parent `circuits/vco.spice`; both written by `esspel/generate_bank_coarse.py` and `esspel/generate_bank_fine.py`) |
| pulser, sspd, sscp | sample clock and RC-timed pump pulse, LVT sampler with dummies, dual-branch steering pump |
| pfd, dead_zone, fll_cp | delayed-reset PFD of kit flip-flops, dead zone on the difference pulses with a latched flag, dual-branch pump with two currents |
| cml_div4, d2s, tspc_div8 | CML divide-by-4 on LVT NMOS, drawn in Magic from the kit's device generators (`layout/cml_div4.tcl`), converter to CMOS, TSPC divide-by-8 with reset |
| loop_filter, window_comp | R1 in series with C1, shunt C2, preset switch; window comparators with hysteresis and the VMID ladder |
| cml_buffer, ref_buffer | CML output stage, reference receiver |
| decap | 51.6 pF of MIM between VDD and VSS, half of it behind 2.9 Ω to damp the bond wire's resonance |

Every block is a hand-written SPICE subcircuit in `circuits/`, and `circuits/esspel_top.spice` joins them. The benches are in `benches/`, and the measurement and model scripts in `esspel/` and `model/`. The CML divide-by-4, the block that runs fastest, is drawn (`make layout`): it is signed off as a drawn block in `signoff/cml_div4.toml`, and every deck that holds it simulates its extracted netlist (capacitance only), with the parallel fingers of each device merged into one instance (`make merged`). The decks that the project's scripts build around the oscillator simulate the bank units that share a code-line driver as one unit with a multiplier (`esspel/merged_banks.py`), with the same currents and charges: the spur bench's locked run at tt took 51.4 against 142.2 CPU seconds, with its tank crossings within 1.5e-6 ps of the run on all 126 units (`doc/bench_times.rst`, section 22). The control logic is taken through the kit's stock OpenROAD flow by `flow/run.sh` (`make flow`). The other blocks are simulated as schematics with junction areas and wire estimates. The datasheet is `doc/datasheet.rst`.

## 2. Results

The full results table, with every row of the specification and every own row at each corner and its margin, is section 5 of the datasheet `doc/datasheet.rst`, written by `make results` from the sign-off run of a clean clone of commit c836a60 (`.ci/run`, 51 min 58 s on 8 cores of this machine, 379 CPU-min; `signoff/cml_div4.toml` SIGNOFF PASS; `signoff/esspel.toml` spec check 80 of 82 items in 2731 s, SIGNOFF FAIL). That run failed on two items that were mended after it with no change to a circuit or bench: the planted fault `coarse_unit_half` was not caught, because the oscillator's new PMOS pair moved the code that the bank_carry bench picks at tt off the halved unit, and `model_agreement`, met at every corner, still stood in `signoff/pending` (`doc/failures.rst`, section 13, and `doc/bench_times.rst`, section 26). The sign-off run of a clean clone of commit 308ba08, with both mended, took 44 min 41 s (328 CPU-min) and ended SIGNOFF PASS and SIGNOFF OPEN, with every failure on its `signoff/pending`, faults check 3 of 3 caught, and every row's figure equal to that of c836a60. The run of e44cd46, whose decks are byte-identical, ended the same with the same figures but took 1 h 2 min 25 s (460 CPU-min) on the same machine (`doc/bench_times.rst`, section 26). The table below holds the specification's rows and the main own rows from the same run. A figure comes from the schematic (transistor level with junction areas and wire estimates, with the drawn CML divide-by-4 as its extracted netlist, fingers merged, in every deck that holds it), from the loop model fitted at that corner to those block benches, or from the routed logic. The loop bench makes two kinds of run at each corner: the settling run, with a behavioural oscillator and dividers and every other block on transistors, and three transistor twins started in lock from the settling run's final state: a held twin of 20 reference cycles, a twin of 15 cycles that takes a 20 ps phase step after 5 held cycles, and a twin of 20 cycles that takes a drift carry after 3 held cycles, and two more in fallback mode (the mode bit set, the dead zone and the SSCP off, the helper alone in lock), a held twin and a twin that takes the same 20 ps step after 3 held cycles, both of 9 cycles (`doc/loop_runs.rst`, section 10). The step response is the difference of the stepped and held twins (`doc/loop_runs.rst`, section 4), and the carry's the difference of the carry and held twins (`doc/bank_steps.rst`, section 5). The spur bench runs at every corner and over ten mismatch samples at tt, and again at 45 and 55 % REF_IN duty (`doc/datasheet.rst`, section 7).

| Row (limit) | Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Tuning low (max 4.90 GHz) | vco.f_low_ghz | 4.509 | 4.234 | 4.771 | vco bench, schematic with the extracted divider, run of c836a60 |
| Tuning high (min 5.10 GHz) | vco.f_high_ghz | 5.393 | 5.185 | 5.580 | vco bench, schematic with the extracted divider, run of c836a60 |
| Band overlap (min 10 %) | vco.overlap_min_pct | 118.4 | 82.6 | 165.9 | vco bench, schematic with the extracted divider, run of c836a60 |
| Reference spur (max -42 dBc) | spur.ref_spur_dbc | -58.68 | -54.63 | -70.23 | spur bench, schematic with the extracted divider and the IP's decoupling behind the package, run of c836a60 |
| Reference spur, ten mismatch samples at tt (max -42 dBc) | spur.ref_spur_dbc | -52.72 | | | spur bench, worst sample, schematic with the extracted divider, run of c836a60 |
| Reference spur at 45 and 55 % REF_IN duty (max -42 dBc, own rows) | spur_duty.ref_spur_duty45_dbc, ref_spur_duty55_dbc | -48.38, -50.79 | -56.78, -54.62 | -50.71, -51.15 | spur_duty bench, schematic with the extracted divider, run of c836a60 |
| Reference spur of the whole deck in lock (no row) | loop.held_spur_dbc | -67.32 | -53.89 | -60.00 | loop bench held twin's own tank crossings, every block attached, schematic with the extracted divider, run of c836a60 |
| Bandwidth (4 to 8 MHz) | model.bandwidth_mhz | 5.72 | 5.14 | 5.16 | model bench, model fitted to the block benches, run of c836a60 |
| Phase margin (min 50°) | model.phase_margin_deg | 60.1 | 60.7 | 58.67 | model bench, model fitted to the block benches, run of c836a60 |
| Jitter, sampling mode (max 1.5 ps) | model.jitter_sampling_ps | 0.070 | 0.064 | 0.099 | model bench, estimate from schematic noise and ISF without the reference, run of c836a60 |
| Jitter, fallback mode (max 3.0 ps) | model.jitter_fallback_ps | 0.444 | 0.541 | 0.458 | model bench, estimate from schematic noise and ISF without the reference, run of c836a60 |
| Lock from cold start (max 20 µs) | model.lock_time_us | 11.8 | 12.6 | 12.2 | model bench, model with the logic, run of c836a60 |
| Ramp slips (max 0) | model.ramp_slips | 0 | 0 | 0 | model bench, model with the logic and the measured bank settling, run of c836a60 |
| Ramp LOL flags (max 0) | model.ramp_lol_flags | 0 | 0 | 0 | model bench, model with the logic and the measured bank settling, run of c836a60 |
| Lock at every corner (max 2 ps) | loop.lock_error_ps | 0.425 | 0.954 | 0.442 | loop bench settling run, schematic with behavioural oscillator and dividers, run of c836a60 |
| Step response against the model (max 20 %) | loop.step_error_pct | 15.9 | 5.5 | 19.5 | loop bench twin difference (schematic with the extracted divider) against the model, run of c836a60 |
| Power (max 40 mW) | loop.power_mw | 22.98 | | | loop bench held twin, schematic with the extracted divider, run of c836a60 |
| Logic bench and reset test (max 0) | logic.failures, reset_unknowns | 0, 0 | | | logic bench, model with the logic; Icarus, run of c836a60 |
| Routing violations (max 0) | flow.route_violations | 0 | | | flow bench, routed logic, run of c836a60 |
| Setup and hold slack, slow corner, 5 % derate (min 0 ns) | flow.setup_slack_slow_ns, hold_slack_slow_ns | 0.275, 0.296 | | | flow bench, routed logic, run of c836a60 |
| Setup and hold slack, fast corner, 5 % derate (min 0 ns) | flow.setup_slack_fast_ns, hold_slack_fast_ns | 1.795, 0.110 | | | flow bench, routed logic, run of c836a60 |
| Count and correction sign (own rows) | loop.count_errors, correction_sign | 0, +1 | 0, +1 | 0, +1 | loop bench transistor twins, schematic with the extracted divider, run of c836a60 |
| Divided edge inside the narrow dead zone (min 0 ps, own row) | loop.div_offset_margin_ps | 47.3 | 41.3 | 14.6 | loop bench held twin, schematic with the extracted divider, run of c836a60 |
| Carry in lock (max 50 ps, own row) | loop.carry_peak_ps | 7.04 | 25.09 | 14.63 | loop bench carry twin less held twin, schematic with the extracted divider; largest at the last cycle at ss_hot and ff_cold, run of c836a60 |
| Fallback bandwidth (1.2 to 2.2 MHz, own row) | model.fallback_bandwidth_mhz | 1.61 | 2.07 | 1.29 | model bench, model fitted to the block benches, run of c836a60 |
| Fallback phase margin (min 50°, own row) | model.fallback_phase_margin_deg | 66.5 | 66.5 | 61.2 | model bench, model fitted to the block benches, run of c836a60 |
| Fallback lock from cold start (max 20 µs, own row) | model.fallback_lock_time_us | 11.8 | 12.6 | 12.2 | model bench, model with the logic, run of c836a60 |
| Fallback lock on transistors: count and correction sign (own rows) | loop.fallback_count_errors, fallback_correction_sign | 0, +1 | 0, +1 | 0, +1 | loop bench fallback twins, schematic with the extracted divider, run of c836a60 |
| Fallback hold before the step (max 2 ps, own row) | loop.fallback_hold_spread_ps | 1.26 | 0.55 | 1.23 | loop bench fallback held twin, schematic with the extracted divider, run of c836a60 |
| Tank frequency, REF-high less REF-low half (±0.1 MHz, own row) | sampler_load.half_period_df_mhz | -0.210 | -0.011 | +0.046 | sampler_load bench, schematic with the extracted divider; open at tt, run of c836a60 |
| Carry excursion (max 20 ps, own row) | bank_step.carry_excursion_ps | 11.39 | 12.42 | 6.82 | bank_step bench, oscillator alone, schematic with the extracted divider, run of c836a60 |
| Fine-step excursion (max 5 ps, own row) | bank_step.fine_excursion_ps | 0.58 | 1.33 | 0.47 | bank_step bench, oscillator alone, schematic with the extracted divider, run of c836a60 |
| Model's settling table (max 0.5 ps, own row) | bank_step.settling_table_gap_ps | 0.00 | 0.00 | 0.00 | bank_step bench against model/bank_settling.json, schematic with the extracted divider, run of c836a60 |
| Net step of a carry (max 2 fine units, own row) | bank_carry.carry_net_units | 0.74 | 1.08 | 1.17 | bank_carry bench, oscillator alone, schematic with the extracted divider, run of c836a60 |
| Detector gain at 0.9 V common mode (8.8 to 12.5 µA/rad, own row) | detector.k_loop_ua_per_rad | 10.82 | 9.90 | 10.54 | detector bench, schematic, run of c836a60 |
| Tank amplitude from rest at 1.71 V and -40 °C (min 1.0 V, own row) | tank_start.amplitude_v | 1.265 | 1.055 | 1.197 | tank_start bench, whole analog top from its DC operating point, schematic with the extracted divider, run of c836a60 |

Drift tracking carries into the coarse bank when the fine code reaches its end (design review R25), so every ramp at every corner, the fast stretch ramp included, reads 0 slips and 0 LOL flags (model bench, model with the logic, run of c836a60). The coarse bank is 63 equal thermometer units decoded in the logic, each driving both plates in both states, so every drift step and every carry switches one unit (design review R27, R28, `doc/bank_steps.rst`). The fine bank's plate rail has a quarter of its former resistance, so a fine unit that opens no longer holds the rail, and every other unit with it, off its bias for tens of nanoseconds, and its plate resistors are P+ poly, which the kit models as linear resistors (`doc/bank_steps.rst`, section 7). The coarse bank's idle rail has a quarter of its former resistance, so the oscillator's start no longer leaves the open plates, and the tank with them, drifting through the loop bench's twins (`doc/bank_steps.rst`, section 8). In the bank_step bench (oscillator alone, schematic with the extracted divider, run of c836a60) every bank step holds its row at every corner. On the standard PMOS pair the fine step up at tt read 4.25 ps against 5 ps (run of 090aa51), because the stepped twin drifted from its held twin between 35 and 75 ns after the step, for a reason not found. With the low-Vt pair it reads 0.11 ps (`fine_step_drift` in `signoff/pending`, `doc/bank_steps.rst`, sections 9 and 11). In the loop bench's carry twin (schematic with the extracted divider, run of c836a60) no divided edge is lost, but its phase difference from the held twin is largest at its last cycle at ss_hot and ff_cold (25.09 and 14.63 ps), as it was at every corner in the run of b865ef6 on the schematic divider, where it grew by 0.1, 0.3 and 0.5 ps a cycle at the end at tt, ss_hot and ff_cold, because the sampling pump's saturated charge corrects the carry's net step slowly (`carry_recovery` in `signoff/pending`, `doc/bank_steps.rst`, sections 5 and 8). The model's banks settle by kernels that the bank_step bench fits to its twins at each corner (`model/bank_settling.json`, written by `make settling`), and the ramps above run with them (`doc/bank_steps.rst`, section 4). The step response against the model is divided by the step that the twins measure; it agrees within 15.9, 5.5 and 19.5 % at tt, ss_hot and ff_cold (loop bench, schematic with the extracted divider against model, run of c836a60), where on the standard PMOS pair ff_cold read 22.7 % (run of fb41509). The model's oscillator gain is still the line between the window edges (`loop_gain` in `signoff/pending`), so the thin margin at ff_cold rests on that line. `make lock CORNER=ss_hot` (the whole transistor deck from the warm start, lock_whole bench, schematic, 0.8 µs) settled on the thermometer bank with the faster idle rail to 0.494 ps, where the binary bank missed by 26.72 ps, but its divided edge started two tank cycles late (`lock_whole_ss_hot` in `signoff/pending`, `doc/loop_runs.rst`, section 8.4); `make lock-corners` at tt and ff_cold on commit 3d0c86e (same bench, schematic) settled to 0.246 and 0.225 ps with the divided edge at -25.4 and 33.0 ps of the reference, near the expected -16.2 and 20.2 ps, against 0.587 and 0.220 ps on the binary bank of commit a83e2ba (`doc/loop_runs.rst`, sections 8.2 and 8.4). The whole-deck runs of `make lock` and `make lock-corners` were made on the schematic divider and are not repeated on the extracted one. The TSPC drove DIV through two skewed inverters that centred the divided edge in the narrow dead zone (`doc/loop_runs.rst`, section 8.3). With the extracted divider the edge came 35 to 46 ps later, so the inverters are taken out and the edge sits 47.6, 39.8 and 14.2 ps inside the zone at tt, ss_hot and ff_cold (run of 090aa51; section 8.5).

Further block figures, printed by the sign-off run of c836a60.

| Figure | tt | ss_hot | ff_cold | Bench and view |
|---|---|---|---|---|
| Varactor gain at 0.65 V and 1.15 V (MHz/V) | 64.8 and 47.8 | 69.3 and 49.8 | 58.1 and 47.0 | vco, schematic with the extracted divider, run of c836a60 |
| Largest fine step near 5.1 GHz (MHz) | 1.81 | 2.31 | 1.33 | vco, schematic with the extracted divider, run of c836a60 |
| Tank amplitude, differential peak (V) | 1.32 | 1.05 | 1.50 | vco, schematic with the extracted divider, run of c836a60 |
| Largest thin-oxide device voltage on the tank at VTUNE 0.65 V, coarse bits idle (V) | 1.71 | 1.49 | 1.88 | vco, schematic with the extracted divider, run of c836a60 |
| Supply pushing near 5.0 GHz, VDD ±50 mV (MHz/V) | -85.9 | -152.0 | -68.1 | vco, schematic with the extracted divider, run of c836a60 |
| Tank amplitude at -40 °C, coarse code 11 (V) | 1.48 | 1.31 | 1.58 | tank_hold, schematic with the extracted divider, run of c836a60 |
| Pump node offset from VTUNE at the pulse edge (mV) | 15.0 | 16.5 | 16.1 | detector, schematic, run of c836a60 |
| Detector charge table K_loop at the tank's amplitude and 0.9 V common mode (µA/rad) | 8.548 | 7.277 | 8.720 | detector inside the model bench, schematic, run of c836a60 |
| Coarse code at 5.0 GHz and CARRY | 22, 9 | 9, 9 | 40, 9 | bank_carry, schematic with the extracted divider, run of c836a60 |

The varactor's gate-to-channel voltage rises as VTUNE falls below the window, and exceeds 1.95 V with VTUNE at the pump's 0.35 V end (the low end of the pump compliance that the model takes) at tt and ff_cold: it reads 2.00, 1.79 and 2.17 V at tt, ss_hot and ff_cold there. These come from a hand-made copy of the vco bench's oxide run with VTUNE from a stiff source (schematic with the extracted divider, on the vco decks of the sign-off run of e44cd46); at 0.65 V the copy reads the row's figures, and in every run the varactor holds the largest voltage. The supply pushing rose with the low-Vt PMOS pair, from -59.6, -73.4 and -61.4 MHz/V on the standard pair (vco bench, schematic with the extracted divider, run of 090aa51). `doc/datasheet.rst`, section 5, gives the cause.

The drawn divider's figures moved from its schematic to its extraction as below (cml_div4 bench with its d2s and TSPC load, schematic with wire estimates by `signoff sim` on commit 1e9acfd, extracted in the sign-off run of c61987d; `doc/datasheet.rst`, section 9, which also compares Magic's netlist with the merged one that the loop decks take).

| Figure, schematic to extracted | tt | ss_hot | ff_cold |
|---|---|---|---|
| Highest input divided by 4 (GHz) | 14.5 to 9.5 | 11.5 to 7.5 | 18.5 to 11.5 |
| d2s delay (ps) | 124.9 to 127.1 | 159.6 to 163.8 | 88.4 to 88.7 |
| Divider supply current (mA) | 2.951 to 2.950 | 2.376 to 2.378 | 3.655 to 3.646 |
| Tank-input capacitance a side (fF) | 18.1 to 26.6 | 18.7 to 27.0 | 17.7 to 26.4 |

The oscillator's tail diode is fed by a Vgs/R reference and three PB units, so the tank holds at ss, 1.71 V, -40 °C with high passives, where it died on the constant-gm rail (row `tank_hold_cold`, `doc/crossings.rst`). Its PMOS pair is low-Vt, so both pairs conduct at rest and the tank starts from its DC operating point: the `tank_start` bench runs the whole analog top from rest with a kick of 25 to 64 mV (tank_start bench, schematic, run of c836a60), in the sequencer's bias state, at the reset codes and with every bank unit closed, with the corner's and typical passives, and its row `tank_start_cold` holds 1.0 V at 1.71 V and -40 °C at every corner. With the standard PMOS pair the tank died out there from rest (`doc/failures.rst`, section 1). The vco bench starts each band run with the tank held at its running common mode (`doc/bench_times.rst`, section 3), and the oscillator probes of the loop, model, jitter and bank benches start the same way and read 8 to 12 ns (`doc/bench_times.rst`, section 5).

The logic bench (model with the logic through d_cosim, at the design centre) passes all its cases with `failures = 0` and `reset_unknowns = 0` in the same run. The flow bench routes the logic with no violation and times it with a 5 % derate at the kit's slow and fast Liberty corners (1229 logic cells and 313 taps, 12133 µm² of cells on a 24019 µm² die; `doc/datasheet.rst`, section 10). The logic is described in `doc/logic.rst`, the bank steps in `doc/bank_steps.rst`, the jitter budgets of both modes in `doc/jitter.rst`, the spur bench in `doc/loop_runs.rst`, section 9, the two loop runs in `doc/loop_runs.rst`, the crossing runs in `doc/crossings.rst` and the bench times in `doc/bench_times.rst`.

The layout picture `doc/figures/cml_div4_layout.png` is rendered by `make layout-plot` from the GDS that `make layout` writes. The tuning curves and the lock transient in `doc/figures` are made by `python3 -m esspel.plots` (`make plots`) from the vco bench (schematic) and the loop bench's settling run (schematic with behavioural oscillator and dividers) at tt of the sign-off run of c836a60, and name their run, bench, corner and view in their titles. The phase-noise plot is the one that `esspel/jitter.py` wrote in the model bench at tt of the same run (model estimate from schematic noise and ISF).

## 3. Commands

The sign-off tool `signoff` must be installed, with ngspice, OpenVAF, Magic, Netgen, KLayout, Yosys, OpenROAD with OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME` and the sky130A kit under `$PDK_ROOT`. It signs off two configurations: `signoff/cml_div4.toml` (kind analog, the drawn divider with DRC, LVS, extraction and its own bench) and `signoff/esspel.toml` (kind models, every other row). Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Until every row of the specification is met, the run ends in SIGNOFF OPEN or SIGNOFF FAIL, and `signoff/pending` lists what is open and why.

```
make layout   # the drawn divider's GDS in build/layout (Magic, batch)
make merged   # its extraction with parallel fingers merged, which the decks simulate
make flow     # the control logic through the stock OpenROAD flow, with derated timing
make spur     # the reference spur on transistors at CORNER, at 50 % and at 45 and 55 % REF_IN duty
make lock     # the whole transistor deck from the warm start at tt, with its progress
make lock-corners  # the same at every corner at once, one core each
make test     # the project's tests and the whole signoff run of both configurations
make results  # the datasheet's results table from the last signoff run
```

`make bench-NAME CORNER=ss_hot` runs one block bench at one corner, `make layout-plot` renders the drawn divider to `doc/figures/cml_div4_layout.png` through KLayout (`layout/render.py`), and `make pending` prints the open list.
