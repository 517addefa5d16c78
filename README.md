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
| bias_cgm | constant-gm core with start-up, NB and PB rails |
| vco_core, varactor, bank_coarse, bank_fine | complementary LC core, AC-coupled inversion-mode varactor, 6-bit binary and 63-unit thermometer MIM banks (parent `circuits/vco.spice`) |
| pulser, sspd, sscp | sample clock and RC-timed pump pulse, LVT sampler with dummies, dual-branch steering pump |
| pfd, dead_zone, fll_cp | delayed-reset PFD of kit flip-flops, dead zone on the difference pulses with a latched flag, dual-branch pump with two currents |
| cml_div4, d2s, tspc_div8 | CML divide-by-4 on LVT NMOS, converter to CMOS, TSPC divide-by-8 with reset |
| loop_filter, window_comp | R1 in series with C1, shunt C2, preset switch; window comparators with hysteresis and the VMID ladder |
| cml_buffer, ref_buffer | CML output stage, reference receiver |

Every block is a hand-written SPICE subcircuit in `circuits/`, and `circuits/esspel_top.spice` joins them. The benches are in `benches/`, and the measurement and model scripts in `esspel/` and `model/`.

## 2. Results

RESULTS_TABLE

## 3. Commands

The sign-off tool `signoff` must be installed, with ngspice, OpenVAF and the sky130A kit under `$PDK_ROOT`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. Until every row of the specification is met, the run ends in SIGNOFF OPEN or SIGNOFF FAIL, and `signoff/pending` lists what is open and why.

```
make lock     # the closed transistor loop at tt: lock error, power, step comparison
make test     # the project's tests and the whole signoff run
```

`make bench-NAME CORNER=ss_hot` runs one block bench at one corner, and `make pending` prints the open list.
