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

from esspel import characterise, edges, loop_model, oscillator
from esspel.deck import (F_TARGET, N_DIV, STEP_PS, T_REF, CLEAR_LENGTH, SimulationError, chunked_control, deck,
                         lower_priority, run, settling_control)

START             = 30e-9
LOCK_CYCLES       = 20
# The correction is judged over the first cycles after the step, before a
# residual frequency offset of the preset can outweigh it.
CORRECTION_CYCLES = 5
# The divided edge lands within one 1.25 GHz period after the release;
# releasing half a period early centres it on the reference.
RELEASE_MARGIN    = 0.4e-9
# The transistor run ends this share of a reference cycle after its last
# counted reference edge, past the last count window (at most a tank period).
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


def open_line(path, edge, volts):
    """The tank line and the two delays of an open-loop run whose generator
    edge at START is `edge`."""
    time, tp, tn, ref, sclk = edges.read_table(path, ["time", "v(coil_p)", "v(coil_n)", "v(ref)", "v(xtop.sclk)"])
    crossings = edges.crossings(time, tp - tn)
    crossings = crossings[(crossings > START - 4e-9) & (crossings <= START)]
    ref_edges = edges.crossings(time, ref, volts / 2)
    sample_edges = edges.crossings(time, sclk, volts / 2, rising=False)
    ref_edges, sample_edges = ref_edges[ref_edges > START], sample_edges[sample_edges > START]
    if len(crossings) < 15 or not len(ref_edges) or not len(sample_edges):
        raise SimulationError(f"{path}: {len(crossings)} tank edges, {len(ref_edges)} reference and "
                              f"{len(sample_edges)} sampling edges")
    fit = np.polyfit(np.arange(len(crossings)), crossings, 1)
    return fit, ref_edges[0] - edge, sample_edges[0] - edge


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


def placement(fit, ref_delay, sample_delay, null, latency):
    """Reference start that finds the oscillator 20 ps ahead of its lock point
    at the first sample (the lock point lies `null` from the sampling edge),
    and the divider's release."""
    period, first = fit
    count = np.ceil((START + sample_delay - first) / period)
    crossing = first + count * period
    ref_start = crossing + STEP_PS * 1e-12 - null - sample_delay
    release = ref_start + ref_delay - latency - RELEASE_MARGIN
    return ref_start, release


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
    time, tp, tn, vtune, ref, div, flag = edges.read_table(
        folder / "waves.txt", ["time", "v(coil_p)", "v(coil_n)", "v(xtop.vtune)", "v(ref)", "v(div)", "v(dzflag)"])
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


def transistor_figures(folder, rising, volts, lock_point_ps, sample_delay, preset, gain):
    """Power, count and the direction of the correction over the 20 reference
    cycles after the step, and the per-cycle step record with the deck's
    frequency error over the first cycle."""
    time, tp, tn, vtune, current = edges.read_table(folder / "waves.txt",
                                                    ["time", "v(coil_p)", "v(coil_n)", "v(xtop.vtune)", "i(vdd)"])
    vco = edges.crossings(time, tp - tn)
    reference = rising[:LOCK_CYCLES + 1]
    if len(reference) < LOCK_CYCLES + 1 or reference[-1] > time[-1]:
        raise SimulationError(f"transistor run: {len(reference)} reference edges inside the run")
    cycle_times, phase = edges.cycle_errors(vco, reference, N_DIV)
    if not np.all(np.isfinite(phase)):
        raise SimulationError("transistor run: a reference cycle holds no tank edge")

    # Count windows start half a tank period from the run's own lock point,
    # so an edge near a reference edge is never counted twice or not at all.
    _, errors = edges.grid_errors(vco, reference, N_DIV)
    shift = edges.circular_mean(errors, T_REF / N_DIV) + T_REF / N_DIV / 2
    counts = np.histogram(vco, bins=reference + shift)[0]

    # The reference's own load on the tank and the bias rails pull the deck
    # off the preset from the first reference edge, so the model starts from
    # the frequency error over the first cycle rather than that of the open run.
    offset = frequency_error(time, vco, vtune, reference[0], reference[1], preset, gain)
    error_ps = -phase * 1e12 - lock_point_ps
    record = {"cycle_times": (cycle_times + sample_delay).tolist(), "error_ps": error_ps.tolist(),
              "lock_point_ps": lock_point_ps, "frequency_offset_mhz": offset / 1e6}
    figures = {"power_mw": edges.mean_power(time, current, volts, reference[0], reference[-1]) * 1e3,
               "count_errors": int(np.count_nonzero(counts != N_DIV)),
               "correction_sign": 1 if error_ps[0] * (error_ps[0] - error_ps[CORRECTION_CYCLES]) > 0 else -1,
               "step_first_ps": error_ps[0], "step_last_ps": error_ps[-1],
               "step_end_slope_ps": (error_ps[-1] - error_ps[-CORRECTION_CYCLES - 1]) / CORRECTION_CYCLES,
               "step_frequency_offset_mhz": offset / 1e6}
    return figures, record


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
    latency = blocks["divider"]["first_rise"] - blocks["divider"]["first_clock"]
    delay = blocks["cml_div4"]["d2s_delay_ps"] * 1e-12 + latency
    carrier = {"f_preset": F_TARGET, "v_preset": fit["vtune"], "kv": fit["gain"], "kv_slope": fit["gain_slope"],
               "f_nominal": F_TARGET, "amplitude": fit["amplitude"], "v_common": fit["common"],
               "r_tank": TANK_RESISTANCE, "division": N_DIV, "div_phase": 0.0, "div_delay": delay}
    line, ref_delay, sample_delay = open_run(header, netlist, root, folder, codes, fit["vtune"], volts,
                                             carrier, "settling_phase")
    ref_start, release = placement(line, ref_delay, sample_delay, null, latency)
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


def transistor_run(header, netlist, root, folder, codes, vtune, blocks, opening):
    null = blocks["detector"]["null_offset_ps"] * 1e-12
    latency = blocks["divider"]["first_rise"] - blocks["divider"]["first_clock"]
    line, ref_delay, sample_delay = opening
    ref_start, release = placement(line, ref_delay, sample_delay, null, latency)
    stop = ref_start + (LOCK_CYCLES + RUN_TAIL) * T_REF
    text, rising = deck(header, netlist, root, codes, stop, vtune=vtune, ref_start=ref_start,
                        release=release, close=ref_start)
    run(text, folder / "transistor", "transistor")
    return rising, sample_delay, null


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
    opening = (moved_line(line, F_TARGET), ref_delay, sample_delay)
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
    fit, _, _, (line, ref_delay, sample_delay) = preset_and_offset(header, netlist, root, folder, volts)
    codes, vtune = fit["codes"], fit["vtune"]
    blocks = characterise.block_benches(header, netlist, root, folder / "model", ["detector", "divider"])
    null = blocks["detector"]["null_offset_ps"] * 1e-12
    latency = blocks["divider"]["first_rise"] - blocks["divider"]["first_clock"]
    ref_start, release = placement(line, ref_delay, sample_delay, null, latency)

    stops = list(np.arange(WHOLE_CHUNK, stop, WHOLE_CHUNK)) + [stop]
    text, rising = deck(header, netlist, root, codes, stop, vtune=vtune, ref_start=ref_start, release=release,
                        close=ref_start, control=chunked_control(stops, "lock_whole: reached"))
    run(text, folder / "main", "main", progress="lock_whole:")

    time, tp, tn, current = edges.read_table(folder / "main" / "waves.txt", ["time", "v(coil_p)", "v(coil_n)", "i(vdd)"])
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
                            initargs=(placing_decks(),)) as pool, ThreadPoolExecutor(max_workers=2) as runs:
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

        # Transistor run and settling run side by side, with the model's fit in
        # the pool. The settling run keeps normal priority, because it takes
        # as long as the transistor run and the step record needs its lock point.
        chain = {name: jobs[name].result() for name in PLACING[:2]}
        transistor = runs.submit(timed, "transistor run", transistor_run, header, netlist, root, folder, codes,
                                 vtune, chain, opening)
        blocks = {name: jobs[name].result() for name in PLACING}
        settling = runs.submit(timed, "settling run", settling_run, header, netlist, root, folder, codes, fit,
                               blocks, volts)
        tunings = characterise.start_tunings(pool, header, netlist, root, folder / "model", codes, fit["probes"])
        # A failed fit leaves the model comparison without a figure; the loop's own figures stand
        try:
            parameters, _, _ = characterise.corner_values(codes, characterise.results(tunings),
                                                          characterise.results(jobs))
            parameters.update(characterise.table_parameters(folder / "model", parameters["amplitude_v"]))
            characterise.write(parameters, folder / "model" / "parameters.json")
            failure = None
        except (OSError, ValueError, RuntimeError) as error:
            parameters, failure = None, error
        settled = settling.result()
        rising, sample_delay, null = transistor.result()

    print(f"detector_null_ps = {null * 1e12:.1f}\nsample_delay_ps = {sample_delay * 1e12:.1f}")
    for name, value in settled.items():
        print(f"{name} = {value:.4g}")
    figures, record = transistor_figures(folder / "transistor", rising, volts, settled["lock_point_ps"], sample_delay,
                                         vtune, fit["gain"])
    write_record(record, folder / "step_record.txt")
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
