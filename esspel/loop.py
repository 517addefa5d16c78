# ==============================================================================
# loop.py                       Closed loop: settling run and transistor run
# ==============================================================================
import argparse
import os
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from esspel import characterise, edges, loop_model, oscillator, spur
from esspel.deck import (F_REF, F_TARGET, N_DIV, STEP_PS, T_REF, CLEAR_LENGTH, SimulationError, carry_up,
                         chunk_stops, chunked_control, deck, lower_priority, run, settling_control)

START             = 30e-9
LOCK_CYCLES       = 20
# Transistor twins, counted in reference cycles from the reference's start
HOLD_CYCLES       = 5
STEP_CYCLES       = 10
CORRECTION_CYCLES = 3
# Carry twin: the held twin's deck, with a drift carry up (one coarse unit
# closed, CARRY_UNITS - 1 fine units opened, as drift tracking takes it at
# the top of the fine code) half a reference period before cycle
# CARRY_CYCLES; it and the held twin run CARRY_RUN_CYCLES.
CARRY_CYCLES      = 3
CARRY_RUN_CYCLES  = 20
# The CARRY register's value out of reset (rtl/registers.sv)
CARRY_UNITS       = 9
# Fallback twins: the helper alone keeps the lock as a charge-pump loop, the
# mode bit set, the dead zone off and the SSCP off. A held twin and a twin
# whose reference steps by STEP_PS after FALLBACK_HOLD cycles run
# FALLBACK_HOLD + FALLBACK_STEP cycles each.
FALLBACK_HOLD     = 3
FALLBACK_STEP     = 6
# The check of the preset reads the deck's frequency over these cycles
CHECK_CYCLES      = 5
# The TSPC counts the first DIV4 edge that comes at least this long after the
# release; half a DIV4 period and the release driver's delay leave setup to
# spare either way.
RELEASE_LEAD      = 0.45e-9
# The twins end this share of a reference cycle after their last counted
# reference edge, past the last count window (at most a tank period).
RUN_TAIL          = 0.15

# Settling run, counted in reference cycles after the loop closes
SETTLE_FIRST      = 60
SETTLE_CHUNK      = 10
SETTLE_CHUNKS     = 24
SETTLED_PS        = 0.2
# Per side, half the coil's parallel resistance at 5.0 GHz
TANK_RESISTANCE   = 190.0

# Whole transistor settle (lock_whole)
WHOLE_STOP        = 0.8e-6
WHOLE_CHUNK       = 50e-9
LOCK_LIMIT_PS     = 2.0
# Blocks that place the reference and the divided edge; the transistor run
# needs only the first two
PLACING           = ("detector", "divider", "cml_div4")


def placing_decks():
    """The decks behind PLACING, which keep normal priority in the pool."""
    return tuple(sorted({characterise.BLOCK_BENCHES[name][0] for name in PLACING}))


# ------------------------------------------------------------------------------
# Warm start
# ------------------------------------------------------------------------------
def warm_start(header, netlist, root, folder):
    """The codes that calibration would have stored, the VTUNE that tunes them
    to 32 x the reference, the gain there, the tank amplitude and the preset's
    probes, all from the oscillator alone."""
    fit = oscillator.preset(header, netlist, root, folder)
    return fit["codes"], fit["vtune"], fit["gain"], fit["amplitude"], fit["probes"]


def open_run(header, netlist, root, folder, codes, vtune, volts, carrier, name):
    """The deck up to the reference's start, then one reference edge with the
    loop open: a line through the oscillator's last rising crossings before
    the start, and the delays from the generator edge to the buffered
    reference and to the sampling edge."""
    text, rising = deck(header, netlist, root, codes, START + 2e-9, vtune=vtune, ref_start=START, carrier=carrier)
    run(text, folder / name, name)
    return open_line(folder / name / "waves.txt", rising[0], volts)


def tank_line(path, time, tp, tn):
    """A line through the tank's rising crossings over the last 4 ns before
    START: (period, first crossing)."""
    crossings = edges.crossings(time, tp - tn)
    crossings = crossings[(crossings > START - 4e-9) & (crossings <= START)]
    if len(crossings) < 15:
        raise SimulationError(f"{path}: {len(crossings)} tank edges before the reference")
    return np.polyfit(np.arange(len(crossings)), crossings, 1)


def open_line(path, edge, volts):
    """The tank line and the two delays of an open-loop run whose generator
    edge at START is `edge`."""
    time, tp, tn, ref, sclk = edges.read_table(path, ["time", "v(coil_p)", "v(coil_n)", "v(ref)", "v(xtop.sclk)"])
    ref_edges = edges.crossings(time, ref, volts / 2)
    sample_edges = edges.crossings(time, sclk, volts / 2, rising=False)
    ref_edges, sample_edges = ref_edges[ref_edges > START], sample_edges[sample_edges > START]
    if not len(ref_edges) or not len(sample_edges):
        raise SimulationError(f"{path}: {len(ref_edges)} reference and {len(sample_edges)} sampling edges")
    return tank_line(path, time, tp, tn), ref_edges[0] - edge, sample_edges[0] - edge


def tspc_latency(blocks):
    """The TSPC's delay from its first counted clock edge to its first divided
    edge, from the divider path bench."""
    return blocks["divider"]["first_rise"] - blocks["divider"]["first_clock"]


def edge_offsets(late_edges, early_edges):
    """Each late edge's offset from its nearest early edge."""
    return late_edges - early_edges[np.argmin(np.abs(late_edges[:, None] - early_edges[None, :]), axis=1)]


def moved_line(fit, frequency):
    """The tank line at START of the same deck with VTUNE moved so that it
    runs at `frequency` rather than at the slope of `fit`. Both runs start
    from the same tank imbalance at time zero, so their phases part from then
    on at the difference of their frequencies."""
    period, first = fit
    if not (np.isfinite(period) and np.isfinite(first) and period > 0 and frequency > 0):
        raise SimulationError(f"moved line: no tank line in {fit} or no frequency {frequency}")
    cycles = (START - first) / period - (1 / period - frequency) * START
    return np.array([1 / frequency, START - cycles / frequency])


def settling_placement(fit, ref_delay, sample_delay, null, latency):
    """Reference start of the settling run, which finds the oscillator 20 ps
    ahead of the detector's lock point at the first sample, and a release
    that comes before the carrier's first divided edge."""
    period, first = fit
    count = np.ceil((START + sample_delay - first) / period)
    crossing = first + count * period
    ref_start = crossing + STEP_PS * 1e-12 - null - sample_delay
    return ref_start, ref_start + ref_delay - latency - 0.4e-9


def detector_lock_point(sample_delay, null):
    """The lock point that the detector alone gives: the tank's rising
    crossing `null` after the sampling edge, as the phase against the
    generator's grid (positive when the tank leads), in s."""
    period = 1 / F_TARGET
    return float(edges.wrap(-(sample_delay + null), period))


def divider_line(path, fit, moved, volts):
    """The DIV4 rising edges of the run with the tank line `moved`, from the
    open run whose tank line is `fit`: each edge keeps its delay after its
    tank crossing, so the line is moved with the tank."""
    time, div4 = edges.read_table(path, ["time", "v(xtop.div4)"])
    rising = edges.crossings(time, div4, volts / 2)
    rising = rising[(rising > START - 4e-9) & (rising <= START)]
    period, first = fit
    if len(rising) < 3 or np.any(np.abs(np.diff(rising) / (4 * period) - 1) > 0.02):
        raise SimulationError(f"{path}: {len(rising)} DIV4 edges before the reference, or not one every four "
                              "tank cycles")
    count = np.floor((rising[-1] - first) / period)
    delay = rising[-1] - first - count * period
    return np.array([4 * moved[0], moved[1] + count * moved[0] + delay])


def placement(fit, ref_delay, divider, lock_point, latency):
    """The reference start that finds the tank at `lock_point` against the
    generator's grid, and the divider's release. Of four tank cycles in a
    row, the start is the one whose first divided edge (the DIV4 edge that
    the TSPC counts first, one TSPC latency late) lands nearest the buffered
    reference edge, as the handover leaves it. Returns the start, the
    release and that edge's offset from the reference."""
    period, first = fit
    count = np.ceil((START - lock_point - first) / period)
    starts = first + (count + np.arange(4)) * period + lock_point
    wanted = starts + ref_delay - latency
    divider_period, divider_first = divider
    clocks = divider_first + np.round((wanted - divider_first) / divider_period) * divider_period
    offsets = clocks + latency - starts - ref_delay
    best = int(np.argmin(np.abs(offsets)))
    return float(starts[best]), float(clocks[best] - RELEASE_LEAD), float(offsets[best])


def divider_phase(fit, target, delay, theta):
    """The carrier's divider phase in cycles that puts its divided edge one
    divider delay after the tank edge nearest to `target - delay`, for an
    excess phase of `theta` cycles."""
    period, first = fit
    crossing = first + np.round((target - delay - first) / period) * period
    return float((F_TARGET * crossing + theta) % N_DIV)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def settling_figures(folder, rising, volts):
    time, tp, tn, vtune, rtop, ref, div, flag = edges.read_table(
        folder / "waves.txt", ["time", "v(coil_p)", "v(coil_n)", "v(xtop.vtune)", "v(xtop.xfilter.rtop)", "v(ref)",
                               "v(div)", "v(dzflag)"])
    vco = edges.crossings(time, tp - tn)
    reference = rising[rising <= time[-1] - T_REF / 2]
    cycle_times, phase = edges.cycle_errors(vco, reference, N_DIV)
    np.savetxt(folder / "phase_error.txt", np.column_stack([cycle_times, phase]), header="time phase_error_s")
    error, _ = edges.lock_error(vco, reference, N_DIV, LOCK_CYCLES)
    window = (reference[-LOCK_CYCLES - 1], reference[-1])
    late = time >= window[0]
    last = phase[-LOCK_CYCLES:]
    if not np.all(np.isfinite(last)):
        raise SimulationError("settling run: a reference cycle of the last 20 holds no tank edge")
    ref_edges = edges.crossings(time, ref, volts / 2)
    div_edges = edges.crossings(time, div, volts / 2)
    return {"lock_error_ps": error * 1e12,
            "settling_drift_ps": abs(last[-1] - last[0]) * 1e12,
            "settling_end_us": time[-1] * 1e6,
            "settling_vtune_v": float(np.mean(vtune[late])),
            # Filter state at the last generator edge, before its sample
            "final_vtune_v": float(np.interp(reference[-1], time, vtune)),
            "final_rtop_v": float(np.interp(reference[-1], time, rtop)),
            "settling_div_offset_ps": edges.offset(div_edges[div_edges > window[0]], ref_edges, T_REF) * 1e12,
            "settling_dead_zone_flag": float(np.any(flag[time > rising[0] + CLEAR_LENGTH + 5e-9] > volts / 2)),
            "settling_initial_error_ps": float(np.mean(last) - phase[0]) * 1e12,
            "lock_point_ps": -float(np.mean(last)) * 1e12}


def frequency_error(time, vco, vtune, start, stop, preset, gain):
    """Tank frequency against 32 x the reference over one window, less the
    part that VTUNE's mean departure from `preset` explains at `gain` (Hz/V):
    the deck's own frequency error at the preset, positive when it runs fast."""
    inside = vco[(vco >= start) & (vco < stop)]
    window = (time >= start) & (time <= stop)
    if len(inside) < 2 or np.count_nonzero(window) < 2 or not (np.isfinite(preset) and np.isfinite(gain)):
        raise SimulationError(f"frequency error: {len(inside)} tank edges and {np.count_nonzero(window)} samples "
                              f"from {start:.4e} to {stop:.4e} s")
    frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    level = np.trapezoid(vtune[window], time[window]) / (time[window][-1] - time[window][0])
    return frequency - F_TARGET - gain * (level - preset)


def divided_counts(vco, ref_edges, div_edges, first, last):
    """Count errors of the divided edges over the reference edges from
    `first` to `last`: a window a reference period wide about each reference
    edge that does not hold exactly one divided edge, and a pair of divided
    edges in a row with other than N_DIV tank edges between them. The tank
    windows start half a tank period from the divided edges' own place on
    the tank's grid, so no tank edge is near a boundary."""
    ref_edges = ref_edges[(ref_edges >= first) & (ref_edges <= last)]
    if len(ref_edges) < 2:
        raise SimulationError(f"divided counts: {len(ref_edges)} reference edges from {first:.4e} to {last:.4e} s")
    bounds = np.concatenate([ref_edges - T_REF / 2, [ref_edges[-1] + T_REF / 2]])
    per_period = np.histogram(div_edges, bins=bounds)[0]
    inside = div_edges[(div_edges >= bounds[0]) & (div_edges < bounds[-1])]
    if len(inside) < 2:
        return int(np.count_nonzero(per_period != 1)) + 1
    tank = 1 / F_TARGET
    shift = edges.circular_mean(nearest_offsets(inside, vco, tank), tank) - tank / 2
    between = np.histogram(vco, bins=inside - shift)[0]
    return int(np.count_nonzero(per_period != 1) + np.count_nonzero(between != N_DIV))


def nearest_offsets(times, vco, period):
    """Offset of each time after the tank edge before it, wrapped to a tank period."""
    index = np.clip(np.searchsorted(vco, times) - 1, 0, len(vco) - 1)
    return edges.wrap(times - vco[index], period)


TWIN_COLUMNS = ["time", "v(coil_p)", "v(coil_n)", "v(xtop.vtune)", "v(xtop.xfilter.rtop)", "v(ref)", "v(div)",
                "v(dzflag)", "i(vdd)"]


def twin_record(folder, rising, volts, lock_point_ps, clear_until, cycles=HOLD_CYCLES + STEP_CYCLES):
    """One twin's per-cycle phase error over `cycles` reference cycles
    against the settling run's lock point (positive when the tank leads),
    its tank, reference and divided edges, the filter's voltages at each
    generator edge, its power and its dead-zone flag."""
    time, tp, tn, vtune, rtop, ref, div, flag, current = edges.read_table(folder / "waves.txt", TWIN_COLUMNS)
    reference = rising[:cycles + 1]
    if len(reference) < cycles + 1 or reference[-1] > time[-1]:
        raise SimulationError(f"{folder.name}: {len(reference)} reference edges inside the run")
    vco = edges.crossings(time, tp - tn)
    cycle_times, phase = edges.cycle_errors(vco, reference, N_DIV)
    if not np.all(np.isfinite(phase)):
        raise SimulationError(f"{folder.name}: a reference cycle holds no tank edge")
    return {"cycle_times": cycle_times, "error_ps": -phase * 1e12 - lock_point_ps, "vco": vco,
            "ref": edges.crossings(time, ref, volts / 2), "div": edges.crossings(time, div, volts / 2),
            "vtune": np.interp(reference, time, vtune), "rtop": np.interp(reference, time, rtop),
            "power_mw": edges.mean_power(time, current, volts, reference[0], reference[-1]) * 1e3,
            "flag": float(np.any(flag[time > clear_until + 2e-9] > volts / 2))}


def twin_figures(held, stepped, sample_delay, narrow_ps, lock_point_ps, gain, filter_pf, hold_cycles=HOLD_CYCLES,
                 step_cycles=STEP_CYCLES):
    """The hold before the step and the step response as the difference of
    the stepped twin from the held one, so any drift of both cancels: count,
    direction of the correction, the divided edge's offset and the flag,
    and the step record from the first cycle after the step. The pump's
    net charge after the step is what the filter's capacitors (C1 and C2,
    in pF) hold of it, stepped twin less held twin, CORRECTION_CYCLES later.
    The twins hold `hold_cycles` and step for `step_cycles`."""
    cycles = hold_cycles + step_cycles
    # The held twin may run on past the stepped one for the carry twin
    held = dict(held, error_ps=held["error_ps"][:cycles], vtune=held["vtune"][:cycles + 1],
                rtop=held["rtop"][:cycles + 1])
    hold = held["error_ps"][:hold_cycles]
    after = (stepped["error_ps"] - held["error_ps"])[hold_cycles:]

    counts = sum(divided_counts(twin["vco"], twin["ref"], twin["div"], twin["ref"][0], twin["ref"][cycles - 1])
                 for twin in (held, stepped))

    # The held twin's divided edges sit where the handover leaves them; the
    # stepped twin's move with its step.
    first, last = held["ref"][0], held["ref"][cycles - 1]
    divided = held["div"][(held["div"] > first - T_REF / 2) & (held["div"] < last + T_REF / 2)]
    if len(divided) == 0:
        raise SimulationError("transistor twins: no divided edge after the reference starts")
    offsets = edge_offsets(divided, held["ref"])
    largest = float(offsets[np.argmax(np.abs(offsets))]) * 1e12

    c1, c2 = filter_pf
    end = hold_cycles + CORRECTION_CYCLES
    across_c1 = (stepped["vtune"] - stepped["rtop"]) - (held["vtune"] - held["rtop"])
    across_c2 = stepped["vtune"] - held["vtune"]
    charge = c1 * (across_c1[end] - across_c1[hold_cycles]) + c2 * (across_c2[end] - across_c2[hold_cycles])
    sign = 1 if charge * STEP_PS * gain < 0 else -1

    record = {"cycle_times": (held["cycle_times"][hold_cycles:cycles] + sample_delay).tolist(),
              "error_ps": after.tolist(), "lock_point_ps": lock_point_ps, "frequency_offset_mhz": 0.0}
    figures = {"power_mw": held["power_mw"],
               "count_errors": counts,
               "correction_sign": sign,
               "step_charge_fc": charge * 1e3,
               "hold_spread_ps": float(np.max(np.abs(hold - hold.mean()))),
               "hold_offset_ps": float(edges.wrap(hold.mean(), 1e12 / F_TARGET)),
               "held_spread_ps": float(np.max(np.abs(held["error_ps"] - hold.mean()))),
               "div_offset_ps": largest,
               "div_offset_margin_ps": narrow_ps - abs(largest),
               "dead_zone_flag": max(held["flag"], stepped["flag"]),
               "step_first_ps": after[0], "step_last_ps": after[-1],
               "step_end_slope_ps": (after[-1] - after[-CORRECTION_CYCLES - 1]) / CORRECTION_CYCLES}
    return figures, record


def tank_spur_dbc(record, rising, cycles):
    """The reference spur of a twin's own tank crossings in lock, every
    block of the IP attached: their timing's component at the reference
    frequency from the generator edge of the second cycle to that of the
    last (esspel.spur, with a line, a parabola and the harmonics fitted
    beside it, so that the twin's slow drift stays out of it)."""
    if len(rising) < cycles + 1:
        raise SimulationError(f"tank spur: {len(rising)} generator edges for {cycles} cycles")
    phase, _ = spur.crossing_tone(record["vco"], F_REF, rising[1], cycles - 1)
    return spur.sideband_dbc(phase)


def spur_figure(name, record, rising, cycles):
    """{name: tank_spur_dbc} of a twin, or nothing, with the reason on
    stderr, when its record is too short for the fit."""
    try:
        return {name: tank_spur_dbc(record, rising, cycles)}
    except (edges.WaveformError, SimulationError, ValueError) as error:
        print(f"loop bench: no {name} ({error})", file=sys.stderr)
        return {}


def carried_codes(codes, carry=CARRY_UNITS):
    """The codes after the carry twin's drift carry up from `codes`, with the
    CARRY register's value out of reset."""
    return carry_up(codes, carry)


def carry_figures(held, carried, cycles=CARRY_RUN_CYCLES, carry_cycles=CARRY_CYCLES):
    """The carry twin against the held twin, both of `cycles` reference
    cycles: divided edges counted over the carry twin's cycles, the
    largest phase difference from the carry on, the carry twin's own spread
    over the cycles before the carry (the lock it starts in), and the
    difference at the last cycle."""
    lengths = (len(held["error_ps"]), len(carried["error_ps"]))
    if min(lengths) < cycles:
        raise SimulationError(f"carry twins: {lengths[0]} and {lengths[1]} cycles, {cycles} needed")
    difference = carried["error_ps"][:cycles] - held["error_ps"][:cycles]
    before = carried["error_ps"][:carry_cycles]
    return {"carry_count_errors": divided_counts(carried["vco"], carried["ref"], carried["div"], carried["ref"][0],
                                                 carried["ref"][cycles - 1]),
            "carry_peak_ps": float(np.max(np.abs(difference[carry_cycles:]))),
            "carry_hold_spread_ps": float(np.max(np.abs(before - before.mean()))),
            "carry_start_ps": float(np.max(np.abs(difference[:carry_cycles]))),
            "carry_last_ps": float(difference[-1]),
            "carry_dead_zone_flag": carried["flag"]}


def write_record(record, path):
    lines = [f"# lock_point_ps {record['lock_point_ps']:.4f}",
             f"# frequency_offset_mhz {record['frequency_offset_mhz']:.4f}", "# cycle_time_s error_ps"]
    lines += [f"{time:.6e} {error:.4f}" for time, error in zip(record["cycle_times"], record["error_ps"])]
    Path(path).write_text("\n".join(lines) + "\n")


def settling_log(log):
    """The chunk count and the settled flag that the settling run printed."""
    match = re.search(r"settling end (\S+) s settled (\S+)", log)
    if not match:
        raise SimulationError("settling run: no end line in its log")
    return float(match[1]), int(float(match[2]))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def timed(label, function, *arguments):
    began = clock.monotonic()
    result = function(*arguments)
    print(f"{label} took {clock.monotonic() - began:.0f} s", flush=True)
    return result


def settling_run(header, netlist, root, folder, codes, fit, blocks, volts):
    null = blocks["detector"]["null_offset_ps"] * 1e-12
    latency = tspc_latency(blocks)
    delay = blocks["cml_div4"]["d2s_delay_ps"] * 1e-12 + latency
    carrier = {"f_preset": F_TARGET, "v_preset": fit["vtune"], "kv": fit["gain"], "kv_slope": fit["gain_slope"],
               "f_nominal": F_TARGET, "amplitude": fit["amplitude"], "v_common": fit["common"],
               "r_tank": TANK_RESISTANCE, "division": N_DIV, "div_phase": 0.0, "div_delay": delay}
    line, ref_delay, sample_delay = open_run(header, netlist, root, folder, codes, fit["vtune"], volts,
                                             carrier, "settling_phase")
    ref_start, release = settling_placement(line, ref_delay, sample_delay, null, latency)
    time, theta = edges.read_table(folder / "settling_phase" / "waves.txt", ["time", "v(theta)"])
    carrier["div_phase"] = divider_phase(line, ref_start + ref_delay, delay, float(np.interp(START, time, theta)))

    first = ref_start + SETTLE_FIRST * T_REF
    stop = first + (SETTLE_CHUNKS + 0.5) * SETTLE_CHUNK * T_REF
    control = settling_control(first, SETTLE_CHUNK * T_REF, SETTLE_CHUNKS, LOCK_CYCLES, SETTLED_PS)
    text, rising = deck(header, netlist, root, codes, stop, vtune=fit["vtune"], ref_start=ref_start,
                        release=release, close=ref_start, carrier=carrier, control=control)
    log = run(text, folder / "settling", "settling")
    _, settled = settling_log(log)
    figures = settling_figures(folder / "settling", rising, volts)
    figures["settled"] = settled
    return figures


def preset_check(header, netlist, root, folder, codes, fit, blocks, opening, volts):
    """The whole deck's own frequency error at the moved preset with the
    reference running and the loop closed, which the carrier of the
    settling run cannot see: the tank against 32 times the reference over
    cycles 1 to CHECK_CYCLES, less what VTUNE's move explains. The deck is
    that of the twins, at the detector's lock point."""
    null = blocks["detector"]["null_offset_ps"] * 1e-12
    latency = tspc_latency(blocks)
    ref_start, release, _ = placement(opening["line"], opening["ref_delay"], opening["divider"],
                                      detector_lock_point(opening["sample_delay"], null), latency)
    stop = ref_start + (CHECK_CYCLES + RUN_TAIL) * T_REF
    text, rising = deck(header, netlist, root, codes, stop, vtune=fit["vtune"], ref_start=ref_start, release=release,
                        close=1e-9, clear_until=ref_start - 1e-9)
    run(text, folder / "preset_check", "preset_check")
    time, tp, tn, vtune = edges.read_table(folder / "preset_check" / "waves.txt",
                                           ["time", "v(coil_p)", "v(coil_n)", "v(xtop.vtune)"])
    return frequency_error(time, edges.crossings(time, tp - tn), vtune, rising[1], rising[CHECK_CYCLES],
                           fit["vtune"], fit["gain"])


def twin_opening(header, netlist, root, folder, codes, moved, vtune, rtop, volts):
    """The twins' deck, with the carry's code lines on their own drivers, up
    to the reference, from the same start: its own tank
    line and DIV4 line at START. The CML divider's phase at START follows the
    tank's start-up, which a 10 mV move of VTUNE changed by two tank cycles
    at ss_hot, so it is read from this run rather than moved from another."""
    return opening_lines(header, netlist, root, folder, "twin_opening", codes, volts, vtune=vtune, rtop=rtop,
                         close=1e-9, clear_until=START - 1e-9, moved=moved)


def opening_lines(header, netlist, root, folder, name, codes, volts, **options):
    """A twins' deck (`options` as for deck) up to 2 ns past the reference's
    start at START: its tank line and DIV4 line at START."""
    text, _ = deck(header, netlist, root, codes, START + 2e-9, ref_start=START, **options)
    run(text, folder / name, name)
    path = folder / name / "waves.txt"
    line = tank_line(path, *edges.read_table(path, ["time", "v(coil_p)", "v(coil_n)"]))
    return line, divider_line(path, line, line, volts)


def twin_runs(header, netlist, root, folder, codes, moved, blocks, opening, settled, vtune, volts, runs):
    """Submits the held, the stepped and the carry twin on transistors to
    `runs`, all from VTUNE `vtune`, the settling run's C1 lower plate and the
    codes, with the reference at the settling run's lock point on their own
    opening's tank line; the stepped twin's reference steps by STEP_PS after
    HOLD_CYCLES, and the carry twin's codes move to `moved` after CARRY_CYCLES. All
    three share one deck with the carry's code lines on drivers of their
    own. Returns each twin's run, generator edges and cycle count, the clear
    time and the divided edge's expected offset."""
    latency = tspc_latency(blocks)
    line, divider = twin_opening(header, netlist, root, folder, codes, moved, vtune, settled["final_rtop_v"], volts)
    ref_start, release, expected = placement(line, opening["ref_delay"], divider, settled["lock_point_ps"] * 1e-12,
                                             latency)
    # The flag is cleared through the start-up only, so every compare counts
    clear = ref_start - 1e-9
    plans = {"held":    (CARRY_RUN_CYCLES, None, None),
             "stepped": (HOLD_CYCLES + STEP_CYCLES, ref_start + (HOLD_CYCLES - 0.5) * T_REF, None),
             "carried": (CARRY_RUN_CYCLES, None, ref_start + (CARRY_CYCLES - 0.5) * T_REF)}
    jobs = {}
    for name, (cycles, step_at, move_at) in plans.items():
        stop = ref_start + (cycles + RUN_TAIL) * T_REF
        text, rising = deck(header, netlist, root, codes, stop, vtune=vtune,
                            rtop=settled["final_rtop_v"], ref_start=ref_start, release=release, close=1e-9,
                            clear_until=clear, step_at=step_at, moved=moved, move_at=move_at)
        jobs[name] = (runs.submit(run, text, folder / name, name), rising, cycles)
    return jobs, clear, expected


def fallback_placement(divider, ref_delay, latency):
    """The reference start at or after START whose buffered edge meets the
    first divided edge (the phase-frequency detector's balance, as a
    charge-pump loop in lock holds it), and the divider's release before
    that edge's DIV4 clock, from the DIV4 line `divider`."""
    period, first = divider
    clock = first + np.ceil((START + ref_delay - latency - first) / period) * period
    return float(clock + latency - ref_delay), float(clock - RELEASE_LEAD)


def fallback_runs(header, netlist, root, folder, codes, blocks, opening, vtune, volts, runs):
    """Submits the held and the stepped fallback twins to `runs`, from VTUNE
    `vtune` with C1's lower plate at 0 V (no current in R1, as in lock),
    placed on their own opening's DIV4 line. Returns each twin's run and
    generator edges."""
    _, divider = opening_lines(header, netlist, root, folder, "fallback_opening", codes, volts, vtune=vtune,
                               rtop=0.0, fallback=True)
    ref_start, release = fallback_placement(divider, opening["ref_delay"], tspc_latency(blocks))
    stop = ref_start + (FALLBACK_HOLD + FALLBACK_STEP + RUN_TAIL) * T_REF
    jobs = {}
    for name, step_at in (("fallback_held", None), ("fallback_stepped", ref_start + (FALLBACK_HOLD - 0.5) * T_REF)):
        text, rising = deck(header, netlist, root, codes, stop, vtune=vtune, rtop=0.0, ref_start=ref_start,
                            release=release, step_at=step_at, fallback=True)
        jobs[name] = (runs.submit(run, text, folder / name, name), rising)
    return jobs


def fallback_figures(folder, jobs, volts, gain, filter_pf):
    """The fallback twins' figures: their count, the hold before the step,
    the direction of the helper pump's correction, the divided edge's
    offset from the reference, the step's first and last cycles, and the
    held twin's power. The flag is read from 1 ns before the reference."""
    cycles = FALLBACK_HOLD + FALLBACK_STEP
    clear = jobs["fallback_held"][1][0] - 1e-9
    held, stepped = (twin_record(folder / name, jobs[name][1], volts, 0.0, clear, cycles)
                     for name in ("fallback_held", "fallback_stepped"))
    figures, _ = twin_figures(held, stepped, 0.0, 0.0, 0.0, gain, filter_pf, FALLBACK_HOLD, FALLBACK_STEP)
    kept = ("count_errors", "correction_sign", "step_charge_fc", "hold_spread_ps", "held_spread_ps",
            "div_offset_ps", "step_first_ps", "step_last_ps", "power_mw")
    found = {f"fallback_{name}": figures[name] for name in kept}
    found.update(spur_figure("fallback_spur_dbc", held, jobs["fallback_held"][1], cycles))
    return found


def preset_and_offset(header, netlist, root, folder, volts):
    """The oscillator-alone fit with its preset moved by the whole deck's
    offset. The whole deck runs a few MHz away from the oscillator alone at
    the same VTUNE (its bias rails and tank loads differ), and a short
    open-loop run of it reads the offset. The same run gives the tank line
    of the deck at the moved preset and its reference and sampling delays."""
    fit = oscillator.preset(header, netlist, root, folder)
    line, ref_delay, sample_delay = open_run(header, netlist, root, folder, fit["codes"], fit["vtune"], volts,
                                             None, "offset")
    offset = 1 / line[0] - F_TARGET
    moved = moved_line(line, F_TARGET)
    opening = {"line": moved, "divider": divider_line(folder / "offset" / "waves.txt", line, moved, volts),
               "ref_delay": ref_delay, "sample_delay": sample_delay}
    return dict(fit, **moved_preset(fit, offset)), fit["vtune"], offset, opening


def moved_preset(fit, offset):
    """VTUNE, gain and gain slope where the whole deck, running `offset` Hz
    away from the oscillator alone, tunes to the target. The move can reach
    0.15 V, over which the gain changes by several percent, so the preset's
    parabola is solved again rather than stepped along its gain."""
    frequencies = np.array([probe["frequency"] for probe in fit["probes"]]) + offset
    moved = oscillator.tuning_fit(oscillator.PRESET_PROBES, frequencies)
    if moved is None:
        raise SimulationError(f"no VTUNE in {oscillator.PRESET_WINDOW} V tunes the whole deck, which runs "
                              f"{offset / 1e6:.2f} MHz from the oscillator alone")
    return moved


def whole(header, netlist, root, folder, volts, stop):
    """The whole transistor deck from the warm start until `stop`, with its
    progress printed; exits 0 when the loop holds the lock row."""
    fit, _, _, opening = preset_and_offset(header, netlist, root, folder, volts)
    codes, vtune = fit["codes"], fit["vtune"]
    blocks = characterise.block_benches(header, netlist, root, folder / "model", ["detector", "divider"])
    null = blocks["detector"]["null_offset_ps"] * 1e-12
    latency = tspc_latency(blocks)
    start_point = detector_lock_point(opening["sample_delay"], null) + STEP_PS * 1e-12
    ref_start, release, expected = placement(opening["line"], opening["ref_delay"], opening["divider"], start_point,
                                             latency)
    print(f"whole_div_offset_expected_ps = {expected * 1e12:.4g}", flush=True)

    control = chunked_control(chunk_stops(stop, WHOLE_CHUNK), stop, "lock_whole: reached")
    text, rising = deck(header, netlist, root, codes, stop, vtune=vtune, ref_start=ref_start, release=release,
                        close=ref_start, control=control)
    run(text, folder / "main", "main", progress="lock_whole:")

    time, tp, tn, current, ref, div, flag = edges.read_table(
        folder / "main" / "waves.txt", ["time", "v(coil_p)", "v(coil_n)", "i(vdd)", "v(ref)", "v(div)", "v(dzflag)"])
    ref_edges, div_edges = edges.crossings(time, ref, volts / 2), edges.crossings(time, div, volts / 2)
    early = div_edges[div_edges < ref_edges[0] + LOCK_CYCLES * T_REF] if len(ref_edges) else div_edges[:0]
    if len(early) == 0:
        raise SimulationError("whole run: no divided edge in its first 20 reference cycles")
    offsets = edge_offsets(early, ref_edges)
    print(f"whole_div_offset_ps = {offsets[np.argmax(np.abs(offsets))] * 1e12:.4g}")
    print(f"whole_dead_zone_flag = {float(np.any(flag[time > ref_start + CLEAR_LENGTH + 2e-9] > volts / 2)):.4g}")
    vco = edges.crossings(time, tp - tn)
    reference = rising[rising <= time[-1] - T_REF / 2]
    cycle_times, phase = edges.cycle_errors(vco, reference, N_DIV)
    np.savetxt(folder / "main" / "phase_error.txt", np.column_stack([cycle_times, phase]), header="time phase_error_s")
    error, _ = edges.lock_error(vco, reference, N_DIV, LOCK_CYCLES)
    window = (reference[-LOCK_CYCLES - 1], reference[-1])
    print(f"whole_lock_error_ps = {error * 1e12:.4g}")
    print(f"whole_power_mw = {edges.mean_power(time, current, volts, *window) * 1e3:.4g}")
    print(f"whole_stop_us = {stop * 1e6:.4g}")
    return 0 if error * 1e12 <= LOCK_LIMIT_PS else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m esspel.loop")
    parser.add_argument("--whole", action="store_true", help="the whole transistor deck from the warm start")
    parser.add_argument("--settling", action="store_true", help="the settling run alone")
    parser.add_argument("--stop", type=float, default=float(os.environ.get("LOCK_STOP", WHOLE_STOP)),
                        help="end of the whole run, s (default LOCK_STOP or 0.8 us)")
    arguments = parser.parse_args(argv)

    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    volts = float(os.environ["SIGNOFF_VDD"])
    root = Path.cwd().resolve()
    if arguments.whole:
        return whole(header, netlist, root, folder, volts, arguments.stop)

    # Oscillator fit and the whole deck's offset from it, beside every block
    # bench; the detector and divider path place the reference and the divided
    # edge. The pool's runs start at background priority, save the placing
    # benches, which the transistor and settling runs wait for.
    with ThreadPoolExecutor(max_workers=characterise.WORKERS, initializer=lower_priority,
                            initargs=(placing_decks(),)) as pool, ThreadPoolExecutor(max_workers=6) as runs:
        fitting = runs.submit(timed, "oscillator probes and offset run", preset_and_offset, header, netlist, root,
                              folder, volts)
        jobs = characterise.start_blocks(pool, header, netlist, root, folder / "model", characterise.BLOCK_BENCHES)
        fit, alone, offset, opening = fitting.result()
        codes, vtune = fit["codes"], fit["vtune"]
        print(f"warm_coarse = {codes[0]}\nwarm_fine = {codes[1]}\nvtune_alone_v = {alone:.4f}")
        print(f"kv_preset_mhz_per_v = {fit['gain'] / 1e6:.2f}\ntank_amplitude_v = {fit['amplitude']:.3f}")
        print(f"whole_deck_offset_mhz = {offset / 1e6:.3f}\nvtune_preset_v = {vtune:.4f}", flush=True)
        if arguments.settling:
            blocks = {name: jobs[name].result() for name in PLACING}
            for name, value in timed("settling run", settling_run, header, netlist, root, folder, codes, fit, blocks,
                                     volts).items():
                print(f"{name} = {value:.4g}")
            return 0

        # Settling run, then the twins from its final state, with the model's
        # fit in the pool meanwhile
        blocks = {name: jobs[name].result() for name in PLACING}
        settling = runs.submit(timed, "settling run", settling_run, header, netlist, root, folder, codes, fit,
                               blocks, volts)
        checking = runs.submit(timed, "preset check", preset_check, header, netlist, root, folder, codes, fit, blocks,
                               opening, volts)
        tunings = characterise.start_tunings(pool, header, netlist, root, folder / "model", codes, fit["probes"])
        settled = settling.result()
        for name, value in settled.items():
            print(f"{name} = {value:.4g}", flush=True)

        # The settling run locks its carrier, which runs at 5.0 GHz at the
        # preset; the twins start where the whole deck does.
        preset_error = checking.result()
        twin_vtune = settled["final_vtune_v"] - preset_error / fit["gain"]
        print(f"preset_frequency_error_mhz = {preset_error / 1e6:.4g}\ntwin_vtune_v = {twin_vtune:.5g}", flush=True)
        began = clock.monotonic()
        fallback = runs.submit(fallback_runs, header, netlist, root, folder, codes, blocks, opening, twin_vtune,
                               volts, runs)
        moved = carried_codes(codes)
        twins, clear, expected = twin_runs(header, netlist, root, folder, codes, moved, blocks, opening, settled,
                                           twin_vtune, volts, runs)
        # A failed fit leaves the model comparison without a figure; the loop's own figures stand
        try:
            parameters, _, _ = characterise.corner_values(codes, characterise.results(tunings),
                                                          characterise.results(jobs))
            parameters.update(characterise.table_parameters(folder / "model", parameters["amplitude_v"]))
            characterise.write(parameters, folder / "model" / "parameters.json")
            failure = None
        except (OSError, ValueError, RuntimeError) as error:
            parameters, failure = None, error
        narrow_ps = jobs["dead_zone"].result()["narrow_width_ps"]
        for job, _, _ in twins.values():
            job.result()
        fallback_jobs = fallback.result()
        for job, _ in fallback_jobs.values():
            job.result()
        rising = {name: twin_edges for name, (_, twin_edges, _) in twins.items()}
        lengths = {name: cycles for name, (_, _, cycles) in twins.items()}
        print(f"transistor twins took {clock.monotonic() - began:.0f} s", flush=True)

    null, sample_delay = blocks["detector"]["null_offset_ps"], opening["sample_delay"]
    print(f"detector_null_ps = {null:.1f}\nsample_delay_ps = {sample_delay * 1e12:.1f}")
    print(f"narrow_width_ps = {narrow_ps:.1f}\ndiv_offset_expected_ps = {expected * 1e12:.1f}")
    held, stepped, carried = (twin_record(folder / name, rising[name], volts, settled["lock_point_ps"], clear,
                                          lengths[name]) for name in ("held", "stepped", "carried"))
    network = jobs["loop_filter"].result()
    figures, record = twin_figures(held, stepped, sample_delay, narrow_ps, settled["lock_point_ps"], fit["gain"],
                                   (network["c1_pf"], network["c2_pf"]))
    write_record(record, folder / "step_record.txt")
    figures.update(carry_figures(held, carried))
    figures.update(fallback_figures(folder, fallback_jobs, volts, fit["gain"], (network["c1_pf"], network["c2_pf"])))
    # The reference spur of the whole deck in lock; no row reads it, so a
    # record too short for its fit leaves it out
    figures.update(spur_figure("held_spur_dbc", held, rising["held"], lengths["held"]))
    print("carry_coarse = {}\ncarry_fine = {}".format(*moved))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # The same step in the loop model fitted to this corner's blocks, over the same cycles
    if failure is None:
        try:
            step_error = loop_model.step_agreement(parameters, record, folder / "model" / "agreement")
        except (OSError, ValueError, RuntimeError) as error:
            failure = error
    if failure is not None:
        print(f"loop bench: no model comparison, so step_error_pct is not printed ({failure})", file=sys.stderr)
        return 0
    print(f"step_error_pct = {step_error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
