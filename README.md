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
| bias_cgm | constant-gm core with start-up, NB and PB rails; the oscillator's tail, the CML divider and the output buffer, which all load the tank, mirror PB into diodes of their own, so that no switching kick on the shared NB rail reaches the tank |
| vco_core, varactor, bank_coarse, bank_fine | complementary LC core, AC-coupled inversion-mode varactor, 6-bit binary and 63-unit thermometer MIM banks (parent `circuits/vco.spice`) |
| pulser, sspd, sscp | sample clock and RC-timed pump pulse, LVT sampler with dummies, dual-branch steering pump |
| pfd, dead_zone, fll_cp | delayed-reset PFD of kit flip-flops, dead zone on the difference pulses with a latched flag, dual-branch pump with two currents |
| cml_div4, d2s, tspc_div8 | CML divide-by-4 on LVT NMOS, converter to CMOS, TSPC divide-by-8 with reset |
| loop_filter, window_comp | R1 in series with C1, shunt C2, preset switch; window comparators with hysteresis and the VMID ladder |
| cml_buffer, ref_buffer | CML output stage, reference receiver |

Every block is a hand-written SPICE subcircuit in `circuits/`, and `circuits/esspel_top.spice` joins them. The benches are in `benches/`, and the measurement and model scripts in `esspel/` and `model/`.

## 2. Results

The figures below were printed by the whole `signoff run signoff/esspel.toml` of commit f2b9c10 (the `.ci/run` of a clean clone), on the schematic (transistor level with junction areas and wire estimates) or by the loop model fitted at that corner to the schematic block benches. The closed transistor loop holds lock at tt and at ff_cold; at ss_hot it misses the 2 ps row, and the row at every corner stays in `signoff/pending`.

| Row (limit) | Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Tuning low (max 4.90 GHz) | vco.f_low_ghz | 4.546 | 4.313 | 4.791 | vco bench, schematic |
| Tuning high (min 5.10 GHz) | vco.f_high_ghz | 5.515 | 5.312 | 5.720 | vco bench, schematic |
| Band overlap (min 10 %) | vco.overlap_min_pct | 117.0 | 81.7 | 102.2 | vco bench, schematic |
| Bandwidth (4 to 8 MHz) | model.bandwidth_mhz | 5.21 | 6.26 | 4.48 | model bench, model fitted to schematic block benches |
| Phase margin (min 50°) | model.phase_margin_deg | 60.5 | 58.6 | 57.9 | model bench, model fitted to schematic block benches |
| Lock at typical (max 2 ps) | loop.lock_error_ps | 1.13 | | | loop bench, schematic |
| Lock at every corner (max 2 ps) | loop.lock_error_ps | 1.13 | 5.35 (not met) | 1.42 | loop bench, schematic |
| Step response against the model (max 20 %) | loop.step_error_pct | 44.8 (not met) | 102.6 (not met) | 124.5 (not met) | loop bench, schematic against model |
| Power (max 40 mW) | loop.power_mw | 19.4 | | | loop bench, schematic |

Further block figures, all on the schematic at tt unless named. The vco, pulser and dead_zone figures and the detector gain (run inside the model bench) come from the same signoff run; the cml_div4 and ref_buffer figures from `signoff sim signoff/esspel.toml BENCH --corner tt` on the same commit.

| Figure | Value | Bench |
|---|---|---|
| Varactor gain at 0.65 V and 1.15 V | 56.3 and 59.6 MHz/V (63.7 and 60.4 at ss_hot, 48.0 and 61.7 at ff_cold) | vco |
| Largest fine step near 5.1 GHz | 1.50 MHz (1.73 at ss_hot, 1.21 at ff_cold) | vco |
| Tank amplitude, differential peak | 1.25 V (1.12 at ss_hot, 1.34 at ff_cold) | vco |
| Pump pulse Tp at -40, 27 and 125 °C | 357, 356 and 369 ps | pulser |
| Detector gain K_loop | 10.23 µA/rad (11.41 at ss_hot, 10.08 at ff_cold) | detector, inside the model bench |
| Dead-zone widths, narrow and wide | 57 and 631 ps | dead_zone |
| CTRL_CLK edge after the falling REF edge | 221 ps, period 12.8 ns | ref_buffer |
| CML divider's highest input frequency | 17 GHz | cml_div4 |

The plots in `doc/figures` are made by `make plots` (`python3 -m esspel.plots`) from the vco and loop run folders of that signoff run at tt, and name their run in their titles.

## 3. Commands

The sign-off tool `signoff` must be installed, with ngspice, OpenVAF and the sky130A kit under `$PDK_ROOT`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Until every row of the specification is met, the run ends in SIGNOFF OPEN or SIGNOFF FAIL, and `signoff/pending` lists what is open and why.

```
make lock     # the closed transistor loop at tt: lock error, power, step comparison
make test     # the project's tests and the whole signoff run
```

`make bench-NAME CORNER=ss_hot` runs one block bench at one corner, and `make pending` prints the open list.
