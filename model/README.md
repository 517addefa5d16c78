# Esspel loop model

## 1. Design

The loop model is a behavioural copy of the sub-sampling loop in ngspice, with no carrier, so it runs microseconds of lock in seconds. The oscillator (vco_phase.va, compiled by OpenVAF) integrates its excess phase theta in VCO radians from a fitted tuning curve. The gain is linear in VTUNE through the two window edges, so the curve is a parabola through the frequency at 0.9 V, and it is held flat outside the pump compliance of 0.35 to 1.45 V.

The oscillator has two more inputs. The `capacitance` node carries the bank offset in fF against the stored codes, (coarse - coarse_centre)·coarse_step_ff + (fine - fine_centre)·fine_step_ff, and the tank follows the LC law f = f_tune/sqrt(1 + C/844 fF). In the cosim deck each bank's part of that offset settles after a step: a share of the step arrives late, following a lag node with its own time constant, and the share and the time constant depend on the bank and on whether its units close (the offset rises) or open. A share above one moves the tank the other way first. The four kernels come from the bank_step bench (section 4.1). The `temperature` node carries the die temperature in °C as a voltage, so a ramp source can drive it. The centre frequency and the gain follow parabolas in temperature through the fits at -40, 27 and 125 °C, and so do the pulse width and the divider delay.

At each reference edge the detector tracks the measured charge per reference cycle on a hold capacitor while SCLK is high and holds it from the SCLK falling edge, which is the sampling instant. The charge comes from the detector bench's characteristic, a table of charge against the delay of the tank's zero crossing over one whole VCO period, interpolated at the loop's tank amplitude. It therefore carries the saturation and the asymmetry of the real pump. During a pulse PUL of width Tp from the sampling instant the pump delivers that charge into VTUNE at an even rate. The sampling delay is present in the run as it is in the circuit. The phase error is theta at 5 GHz in ps (1 rad is 31.83 ps), and zero is the table's restoring zero crossing.

The helper divides the total phase by 32 and delays the divided edge by the divider delay. A delayed-reset PFD of XSPICE flip-flops compares it with the reference, the dead zone passes only the part of the difference pulses UP·/DN and DN·/UP that is longer than its width, and a pulse-gated pump drives VTUNE. XSPICE gate delays are set to 1 ps apart from the PFD reset and the dead-zone delay. The filter is R1 in series with C1, shunted by C2.

## 2. Parameter set

A run takes one parameter set, a JSON object whose keys are listed below. A missing or unknown key is an error, and no value is ever filled in. The design centre at tt is model/design_centre.json. Its values come from the architecture, except the divider delay and the PFD reset, which are estimates. It has no temperature data, so its values are the same at the three fit temperatures, and its characteristic is the sine A·gm·Tp·sin(2π·5 GHz·offset).

| Key | Unit | Centre | Meaning |
|---|---|---|---|
| f_centre_ghz        | GHz   | 5.0        | oscillator frequency at VTUNE = 0.9 V with the stored codes |
| window_v            | V     | 0.65, 1.15 | window edges, in either order |
| kv_mhz_per_v        | MHz/V | 60, 60     | oscillator gain at each window edge, in the order of window_v |
| amplitude_v         | V     | 1.35       | differential peak tank amplitude |
| gm_ua_per_v         | µA/V  | 150        | SSCP transconductance |
| tp_ns               | ns    | 0.3        | pump pulse width |
| r1_kohm             | kΩ    | 10         | R1 in sampling mode |
| r1_fallback_kohm    | kΩ    | 30         | R1 in fallback |
| c1_pf               | pF    | 12.6       | C1 |
| c2_pf               | pF    | 0.65       | C2 with the VTUNE parasitics |
| divider_delay_ns    | ns    | 0.1        | lag of the divided edge behind the sampling instant at the PFD |
| pfd_reset_ns        | ns    | 0.7        | PFD reset delay |
| dead_zone_narrow_ps | ps    | 50         | narrow dead-zone width |
| dead_zone_wide_ps   | ps    | 600        | wide dead-zone width |
| icp_fallback_ua     | µA    | 200        | helper pump current in fallback |
| icp_sampling_ua     | µA    | 50         | helper pump current in sampling mode |
| temperature_c       | °C    | 27         | temperature of the scalar values above |
| coarse_step_ff      | fF    | 5.4        | tank capacitance of one coarse code |
| fine_step_ff        | fF    | 0.85       | tank capacitance of one fine unit |
| coarse_centre       |       | 32         | coarse code of the tuning fit |
| fine_centre         |       | 31         | fine code of the tuning fit |
| coarse_close_share, coarse_open_share, fine_close_share, fine_open_share | | 0 each | share of a bank step that lags, for units closing and opening |
| coarse_close_tau_ns, coarse_open_tau_ns, fine_close_tau_ns, fine_open_tau_ns | ns | 1 each | time constant of that share |
| fit_temperatures_c  | °C    | -40, 27, 125 | temperatures of the lists below, increasing |
| f_centre_by_temperature_ghz     | GHz   | 5.0 each  | f_centre at each fit temperature |
| kv_by_temperature_mhz_per_v     | MHz/V | 60 each   | gain at 0.9 V at each fit temperature |
| tp_by_temperature_ns            | ns    | 0.3 each  | pump pulse width at each fit temperature |
| divider_delay_by_temperature_ns | ns    | 0.1 each  | divider delay at each fit temperature |
| characteristic_offset_ps | ps | -100 to 95 | delay of the tank's rising zero crossing after the sampling edge, increasing, one VCO period |
| characteristic_charge_fc | fC | sine, 60.75 peak | SSCP charge into VTUNE in one reference cycle, positive raising VTUNE |

The centre gives K_loop = A·gm·Tp/Tref = 9.49 µA/rad. Its banks step at once. The eight settling keys go together, and a set without them is taken only by the loop deck, whose banks never step.

A run also takes the settings below, which stand for the control bits that the logic drives.

| Setting | Values | Meaning |
|---|---|---|
| mode          | sampling, fallback | selects R1 and the helper pump current |
| sscp          | on, off            | SSCP enable |
| dead_zone     | off, narrow, wide  | DZEN and DZWIDE |
| phase_step_ps | -100 to 100        | VCO phase error at the start, VTUNE preset to 5 GHz |
| stop_us       | up to 100          | simulated time |

## 3. Loop analysis

The open-loop gain is L(s) = K_loop·Z(s)·2π·Kv/s·exp(-s·τ) with τ = Tref/2 + Tp, where Z(s) is the filter impedance. The bandwidth is the unity-gain frequency of L. It is given with Kv at 0.9 V (interpolated between the edges) and at each window edge. The figures of the design centre, and of the same centre with 50 and 70 MHz/V at the window edges (the gain spread of the architecture), are listed below. They come from `analyse` on the model.

| Figure | Centre | 50 to 70 MHz/V |
|---|---|---|
| bandwidth_mhz         | 5.44 | 5.44 |
| phase_margin_deg      | 58.1 | 58.1 |
| bandwidth_low_mhz     | 5.44 | 4.61 |
| phase_margin_low_deg  | 58.1 | 58.7 |
| bandwidth_high_mhz    | 5.44 | 6.26 |
| phase_margin_high_deg | 58.1 | 57.0 |

The unity-gain frequency sits 4% below the 5.66 MHz budget, which is the asymptote K_loop·R1·Kv and leaves out the share of C2. The pump acts within Tp of the sampling instant, so the step response of the behavioural loop follows a continuous loop whose delay is about Tp/2. The margin computed with Tref/2 + Tp is therefore about 6.5° low.

## 4. Fit at a corner

The model bench fits every value at the corner's process and supply. It finds the stored codes as the loop bench does, and then runs the oscillator's tuning probes at the corner's own temperature at VTUNE 0.65, 0.9 and 1.15 V. Two more tuning runs at 0.9 V, with the coarse code moved by 2 and the fine code by 16, give the bank steps by the LC law at the model's tank capacitance of 844 fF. The block benches (detector, pulser, filter, helper pump, PFD, dead zone, CML divider and TSPC divider) run once at the corner.

The temperature fit adds a tuning run at 0.9 V and the pulser, CML divider and TSPC divider benches at each fit temperature other than the corner's own. Those runs include a copy of the corner's header that ends in a `.temp` card, which overrides the corner's own temperature (checked in ngspice with a kit resistor and `temper`). The detector's characteristic is read from the detector bench's `characteristic.txt`, interpolated linearly between its amplitudes at the tank amplitude of the 0.9 V tuning run, and resampled to 1 ps over one VCO period. A missing or garbled table stops the fit. Without it the model bench still prints the other fitted values and the loop analysis, which needs no table, but it makes no model run, so every row that reads a run's figure fails for want of it.

### 4.1 Bank settling

The banks' settling is not fitted in the model bench, because it would repeat the bank_step twins (about 470 CPU-s a corner). The bank_step bench fits it at each corner from its five twins (esspel/bank_settling.py). A step whose final delay slope is s moves each edge by -s·share·tau·(1 - exp(-t/tau)) against the line at its final frequency, and a carry is the sum of its coarse part and its CARRY - 1 fine units. For given time constants the lag areas share·tau follow by least squares over all five curves, so the carries, which move the tank most, weigh most. The time constants are searched on a grid of 60 from 0.05 to 200 ns, one kernel at a time, for four rounds. `make settling` runs the bench at the three corners and writes the fits to model/bank_settling.json, and the model bench takes the entry of its corner. The bank_step bench compares the table with its own fit (row `settling_table`), so the table cannot fall behind the banks unnoticed. The kernels are those of the corner's temperature and hold through a ramp, and a move of several units, as band search makes, is taken in proportion to the units moved.

The gm figure carries the detector bench's K_loop from its own tank amplitude of 1.35 V to the loop's amplitude, and only the loop analysis uses it. The model run uses the table, whose slope at its lock point is printed as `k_loop_table_ua_per_rad`.

## 5. Agreement with the transistors

`step_agreement(parameters, record, folder)` compares the model with a step record of the loop bench. The record gives the sampling instants of 20 reference cycles after the step, the transistor phase error in each cycle relative to the lock point (positive when the oscillator leads) and the lock point. Each error is the mean over one reference period from its sampling instant, and the model is read as the mean over the same periods. The model starts from the measured step. Because the detector saturates, its start is adjusted by a secant search over up to four runs until its first period reads the measured error within 0.1 %. The figure is the largest gap over the record as a share of the measured step, and the two records are written to `step_agreement.txt` in the run folder.

## 6. Lock from a warm start

The warm start presets VTUNE to the voltage of 5 GHz, enables the SSCP, selects the wide dead zone and starts the VCO 20 ps ahead. The results of the design centre at tt are listed below (model).

| Figure | Value |
|---|---|
| settled_error_ps  | 0.000 |
| settling_time_ns  | 233 (to within 1 ps) |
| overshoot_pct     | 15.7 |
| vtune_settled_v   | 0.900 |
| fll_charge_fc     | 0 |

The helper stays silent because the divided edge lags the reference by the divider delay, well inside the wide dead zone.

## 7. Cold start and temperature ramp

The model bench closes the model with the logic through d_cosim (esspel/cosim.py and model/cosim.sp) for the rows below. The oscillator and the divider delay follow the temperature node through the fit.

| Figure | Run |
|---|---|
| lock_time_us          | cold start at the corner's temperature, first LOCK within 30 µs |
| ramp_slips            | cold start held at -40 °C until 18 µs, then 100 µs up to 125 °C, and a second run from 125 °C down to -40 °C |
| ramp_lol_flags        | loss-of-lock flags in the same two runs |
| ramp_fast_slips       | cold start held at -40 °C, then to 125 °C and back at 50 µs each way |
| ramp_fast_lol_flags   | loss-of-lock flags in the same run |

The cosim deck runs at most 200 µs, so the two directions of the 100 µs ramp are separate runs, each from its own cold start. Counting starts at the first LOCK, which must come before the ramp begins, or the run gives no figure. A slip is counted each time the phase error crosses half a VCO period (100 ps) from the lock point that it held, in either direction. Each run also prints its lock time, its peak phase error, the span of fine codes used and whether DRIFT_LIMIT was set.

### 7.1 Time step

The cosim deck steps at most 100 ps. About half of its time points fall on the source and logic edges of each reference cycle, and the rest are set by the maximum step (106 points a cycle at 100 ps, 78 at 200 ps). The runs below compare maximum steps at tt on the parameter set of the model bench's tt run (fitted on the schematic blocks), through esspel.cosim.run and the bench's own ramp count, one ngspice thread each. Saving only the recorded nodes (below) leaves the time points and records unchanged, so the runs with it and without it are listed together. The cold start is 30 µs at 27 °C, and the ramps are those of the ramp_slips row. CPU time is user plus system time of the whole run from /usr/bin/time, on a loaded machine, so it is good to about 10 %.

| Maximum step | Cold start lock, µs | Ramp up lock, µs / slips | Ramp down lock, µs / slips | Time points (thousands), cold / up / down | CPU s, cold / up / down |
|---|---|---|---|---|---|
| 20 ps            | 11.80 | | | 1762 / - / - | 94 / - / - |
| 50 ps            | 11.39 | | | 792 / - / - | 53 / - / - |
| 90 ps            | 11.80 | | | 545 / - / - | 36 / - / - |
| 100 ps (deck)    | 11.80 | 11.39 / 1484 | 11.39 / 1515 | 517 / 2140 / 2223 | 33 / 133 / 143 |
| 110 ps           | 11.80 | | | 493 / - / - | 31 / - / - |
| 200 ps           | 11.39 | 11.39 / 1484 | 10.98 / 1511 | 386 / 1609 / 1711 | 27 / 98 / 110 |
| 400 ps           | 10.16 | 10.16 / 1484 | 10.16 / 1510 | 330 / 1390 / 1502 | 21 / 82 / 92 |
| 1 ns             | 11.80 | 11.80 / 1483 | 10.16 / 1510 | 307 / 1291 / 1398 | 18 / 76 / 84 |
| 5 ns (record step) | 12.21 | | | 299 / - / - | 19 / - / - |

Every ramp run kept lol_flags 0, fine_span 31 (up) and 32 (down) and drift_limit 1, and its peak error was within 0.1 % of the 100 ps run (296.7 ns up, 301.8 ns down). The lock time, however, moves in whole qualification windows of 409.6 ns (32 logic cycles), and it moves for a smaller step as well as a larger one. In the 100 ps cold start the dead-zone flag was set at 9.48 µs, a narrow-dead-zone pass that the 50 ps run did not make, so qualification took one more window. The flag is set by pulses just past the 50 ps dead zone, and a bridge places a divided edge at the first time point after the crossing, so the edge moves with the step. A trial deck with a 1 pF marker at the divided phase's zero crossings held the step there to a few ps and put the cold start at 11.39 µs for every maximum step from 20 ps to 5 ns, but 14 µs cold starts at 125 °C still locked at 11.80, 11.39 and 10.16 µs with 20 ps, 100 ps and 1 ns. The lock time is therefore known to a few windows only. No maximum step of 200 ps or more kept all three lock times within 0.2 µs of the 100 ps runs, and 110 ps saves only 5 % of the points, so the step stays at 100 ps.

The deck saves only the three recorded nodes. The time points and every record are unchanged by this (all eleven cases of the logic bench, the cold start and both ramps gave identical files), a ramp's memory falls from 1.5 GB to 155 MB, and its CPU time by 1 to 6 %. With it the logic bench (`signoff sim signoff/esspel.toml logic --corner tt`) gave failures = 0 in 97 s, and with the drift_direction fault failures = 14 in 101 s.

## 8. Results at the corners

The fitted values below come from the model bench (`signoff sim signoff/esspel.toml model`) on the schematic blocks, at tt and ff_cold. The ss_hot run stopped in its temperature fit, because the divider bench finds no divided edges at ss, 1.71 V and -40 °C, so it has no figures here.

| Value | tt | ff_cold |
|---|---|---|
| f_centre_ghz at -40, 27, 125 °C   | 5.058, 4.998, 4.907 | 4.992, 4.910, 4.825 |
| kv at 0.9 V, MHz/V, at -40, 27, 125 °C | 75.9, 72.3, 66.2 | 69.6, 63.3, 57.0 |
| kv_mhz_per_v at 0.65, 1.15 V      | 65.2, 56.9 | 56.7, 54.3 |
| tp_ns at -40, 27, 125 °C          | 0.357, 0.356, 0.369 | 0.279, 0.278, 0.283 |
| divider_delay_ns at -40, 27, 125 °C | 0.527, 0.481, 0.460 | 0.379, 0.367, 0.361 |
| coarse_step_ff                    | 4.85 | 4.16 |
| fine_step_ff                      | 0.535 | 0.406 |
| amplitude_v                       | 1.142 | 1.226 |
| bandwidth_mhz                     | 5.168 | 4.447 |
| phase_margin_deg                  | 60.49 | 57.85 |

The oscillator falls by about 150 MHz from -40 to 125 °C at tt and by 167 MHz at ff_cold. The fine bank spans 63 units of 1.6 MHz at tt (1.2 MHz at ff_cold), about 100 MHz in all, and drift tracking steps at most once every 0.512 µs, about 3 MHz/µs at tt. The 100 µs ramp needs up to 1.6 MHz/µs, so the pacing keeps up and the fine range runs out (Design failures, section 11).

The detector bench at tt (run on its own) gives the characteristic at the tt amplitude of 1.142 V. It saturates at 14.2 fC a cycle on the late side and -20.8 fC on the early side, and its slope gives K_loop = 8.13 µA/rad. Run offline with the tt fit and that table, the model settles from a 20 ps warm start in 267 ns with 15.7 % overshoot, and a cold start through the logic reaches LOCK at 11.8 µs (model).

## 9. Use

The oscillator is compiled with the commands in BUILD, run from the project root. The commands below run the analysis, the warm start and the older waveform comparison. That comparison aligns the two step instants, where each error first reaches half the step from its mean over the last 20 reference cycles, and prints the largest gap as a share of the step.

```
python3 -m esspel.loop_model analyse model/design_centre.json
python3 -m esspel.loop_model run model/design_centre.json build/model/warm \
    --mode sampling --sscp on --dead-zone wide --phase-step-ps 20 --stop-us 2
python3 -m esspel.loop_model compare MODEL.txt TRANSISTOR.txt --step-ps 20
```

A waveform file holds two columns, time in s and phase error in ps, as ngspice wrdata writes them.
