# ==============================================================================
# loop.py                       Closed transistor loop from a warm start
# ==============================================================================
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from esspel import characterise, edges, loop_model
from esspel.deck import (F_TARGET, N_DIV, STEP_PS, T_REF, CLEAR_LENGTH,
                         SimulationError, deck, probe, run, side_by_side)

START          = 30e-9
LOCK_CYCLES    = 20
RUN_END        = 0.55e-6
FINE_MID       = 31
COARSE_PROBES  = (16, 48)
HELD_VTUNE     = (0.8, 1.0)
PRESET_WINDOW  = (0.6, 1.2)
# The divided edge lands within one 1.25 GHz period after the release;
# releasing half a period early centres it on the reference.
RELEASE_MARGIN = 0.4e-9


# ------------------------------------------------------------------------------
# Warm-start codes
# ------------------------------------------------------------------------------
def warm_start(header, netlist, root, folder):
    """The codes that calibration would have stored and the VTUNE that tunes
    them to 32 x the reference. The coarse code follows from two probes by the
    LC law (1/f^2 linear in the code), at mid fine code; VTUNE from two runs
    held on the filter."""
    first, second = side_by_side(*[(probe, header, netlist, root, folder, (code, FINE_MID), f"coarse_{code}")
                                   for code in COARSE_PROBES])
    slope = (second["frequency"] ** -2 - first["frequency"] ** -2) / (COARSE_PROBES[1] - COARSE_PROBES[0])
    coarse = int(np.clip(round(COARSE_PROBES[0] + (F_TARGET ** -2 - first["frequency"] ** -2) / slope), 0, 63))
    for attempt in range(3):
        low, high = side_by_side(*[(probe, header, netlist, root, folder, (coarse, FINE_MID), f"held_{coarse}_{volts:.2f}", volts)
                                   for volts in HELD_VTUNE])
        gain = (high["frequency"] - low["frequency"]) / (HELD_VTUNE[1] - HELD_VTUNE[0])
        if gain <= 0:
            raise SimulationError(f"the oscillator gain reads {gain / 1e6:.1f} MHz/V")
        vtune = HELD_VTUNE[0] + (F_TARGET - low["frequency"]) / gain
        if PRESET_WINDOW[0] <= vtune <= PRESET_WINDOW[1]:
            return (coarse, FINE_MID), vtune, gain, high["amplitude"]
        coarse += 1 if vtune < PRESET_WINDOW[0] else -1
    raise SimulationError(f"no coarse code near {coarse} tunes to 32 x the reference inside {PRESET_WINDOW} V")


def phase_run(header, netlist, root, folder, codes, vtune, volts):
    """The main deck up to the reference's start, then one reference edge with
    the loop open: the oscillator's last rising crossings before the start,
    its frequency, and the delays from the generator edge to the buffered
    reference and to the sampling edge."""
    name = "phase"
    text, rising = deck(header, netlist, root, codes, START + 2e-9, vtune=vtune, ref_start=START)
    run(text, folder / name, name)
    time, tp, tn, ref, sclk = edges.read_table(folder / name / "waves.txt",
                                               ["time", "v(coil_p)", "v(coil_n)", "v(ref)", "v(xtop.sclk)"])
    crossings = edges.crossings(time, tp - tn)
    crossings = crossings[(crossings > START - 4e-9) & (crossings <= START)]
    ref_edges = edges.crossings(time, ref, volts / 2)
    sample_edges = edges.crossings(time, sclk, volts / 2, rising=False)
    ref_edges, sample_edges = ref_edges[ref_edges > START], sample_edges[sample_edges > START]
    if len(crossings) < 15 or not len(ref_edges) or not len(sample_edges):
        raise SimulationError(f"phase run: {len(crossings)} tank edges, {len(ref_edges)} reference and {len(sample_edges)} sampling edges")
    fit = np.polyfit(np.arange(len(crossings)), crossings, 1)
    return fit, ref_edges[0] - rising[0], sample_edges[0] - rising[0]


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def measure(folder, rising, volts):
    time, tp, tn, vtune, ref, div, flag, current = edges.read_table(
        folder / "waves.txt", ["time", "v(coil_p)", "v(coil_n)", "v(xtop.vtune)", "v(ref)", "v(div)", "v(dzflag)", "i(vdd)"])
    vco = edges.crossings(time, tp - tn)
    reference = rising[rising <= time[-1] - T_REF / 2]
    cycle_times, phase = edges.cycle_errors(vco, reference, N_DIV)
    np.savetxt(folder / "phase_error.txt", np.column_stack([cycle_times, phase]), header="time phase_error_s")
    error, _ = edges.lock_error(vco, reference, N_DIV, LOCK_CYCLES)
    window = (reference[-LOCK_CYCLES - 1], reference[-1])
    edge_count = int(np.count_nonzero((vco >= window[0]) & (vco < window[1])))
    power = edges.mean_power(time, current, volts, *window)
    late = time >= window[0]
    ref_edges = edges.crossings(time, ref, volts / 2)
    div_edges = edges.crossings(time, div, volts / 2)
    div_offset = edges.offset(div_edges[div_edges > window[0]], ref_edges, T_REF)
    flags = float(np.any(flag[time > START + CLEAR_LENGTH + 5e-9] > volts / 2))
    return {"lock_error_ps": error * 1e12, "power_mw": power * 1e3,
            "vtune_v": float(np.mean(vtune[late])), "div_offset_ps": div_offset * 1e12,
            "dead_zone_flag": flags, "edges_last_cycles": edge_count}, (cycle_times, phase)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m esspel.loop")
    parser.add_argument("--stop", type=float, default=RUN_END)
    arguments = parser.parse_args(argv)

    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    volts = float(os.environ["SIGNOFF_VDD"])
    root = Path.cwd().resolve()

    codes, vtune, gain, amplitude = warm_start(header, netlist, root, folder)
    print(f"warm_coarse = {codes[0]}\nwarm_fine = {codes[1]}\nvtune_preset_v = {vtune:.4f}")
    print(f"kv_preset_mhz_per_v = {gain / 1e6:.2f}\ntank_amplitude_v = {amplitude:.3f}")

    # The detector's null against its sampling edge and the TSPC divider's
    # latency place the reference; the same block runs feed the model, whose
    # remaining benches and tuning runs go on beside the main deck.
    blocks = characterise.block_benches(header, netlist, root, folder / "model", ["detector", "divider"])
    null = blocks["detector"]["null_offset_ps"] * 1e-12
    latency = blocks["divider"]["first_rise"] - blocks["divider"]["first_clock"]
    with ThreadPoolExecutor(max_workers=1) as beside:
        fitting = beside.submit(characterise.model_parameters, header, netlist, root, folder / "model", codes, blocks)
        fit, ref_delay, sample_delay = phase_run(header, netlist, root, folder, codes, vtune, volts)

        # Place the reference so that the first sample finds the oscillator 20 ps
        # ahead of its lock point, which lies `null` from the sampling edge.
        period = fit[0]
        count = np.ceil((START + sample_delay - fit[1]) / period)
        crossing = fit[1] + count * period
        ref_start = crossing + STEP_PS * 1e-12 - null - sample_delay
        release = ref_start + ref_delay - latency - RELEASE_MARGIN
        print(f"sample_delay_ps = {sample_delay * 1e12:.1f}\ndetector_null_ps = {null * 1e12:.1f}")

        text, rising = deck(header, netlist, root, codes, arguments.stop, vtune=vtune, ref_start=ref_start,
                            release=release, close=ref_start)
        (folder / "main").mkdir(parents=True, exist_ok=True)
        np.savetxt(folder / "main" / "reference_edges.txt", rising, header="rising edges of the reference generator, s")
        run(text, folder / "main", "main")
        parameters = fitting.result()
    characterise.write(parameters, folder / "model" / "parameters.json")

    figures, (cycle_times, phase) = measure(folder / "main", rising, volts)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    initial = phase[np.isfinite(phase)][0] * 1e12
    print(f"initial_phase_error_ps = {initial:.2f}")

    # The same 20 ps start in the loop model fitted to this corner's blocks.
    settings = {"mode": "sampling", "sscp": "on", "dead_zone": "wide", "phase_step_ps": STEP_PS,
                "stop_us": (arguments.stop - ref_start) * 1e6}
    model_time, model_error = loop_model.run_loop(parameters, settings, folder / "model" / "run")
    valid = np.isfinite(phase)
    # The model counts a leading oscillator as positive phase; the grid error is negative then.
    step_error = loop_model.step_error_pct(model_time, model_error, cycle_times[valid], -phase[valid] * 1e12, STEP_PS)
    print(f"step_error_pct = {step_error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
