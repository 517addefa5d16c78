# ==============================================================================
# loop.py                       Closed transistor loop from a warm start
# ==============================================================================
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from esspel import edges

F_REF          = 156.25e6
T_REF          = 1 / F_REF
N_DIV          = 32
F_TARGET       = N_DIV * F_REF
T_VCO          = T_REF / N_DIV
REF_EDGE       = 100e-12
START          = 10e-9
SHORT_RUN      = 10e-9
CLEAR_LENGTH   = 60e-9
STEP_PS        = 20.0
LOCK_CYCLES    = 20
RUN_END        = 0.51e-6
MAX_STEP       = 4e-12
FINE_MID       = 31
COARSE_PROBES  = (16, 48)
HELD_VTUNE     = (0.8, 1.0)
PRESET_WINDOW  = (0.6, 1.2)
# The divided edge lands within one 1.25 GHz period after the release;
# releasing half a period early centres it on the reference.
RELEASE_MARGIN = 0.4e-9
KIT_CELLS      = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def kit_cell(name, netlist_text):
    if re.search(rf"(?im)^\.subckt\s+{name}\s", netlist_text):
        return ""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", KIT_CELLS.read_text())
    if not match:
        raise SimulationError(f"kit cell {name} not found in {KIT_CELLS}")
    return match[0] + "\n"


def reference_edges(start, stop, shift, step_at=None, step=0.0):
    """Rising edges of the reference generator: a phase step of `step` seconds
    from the first edge at or after `step_at`."""
    times = start + shift + T_REF * np.arange(int((stop - start) / T_REF) + 2)
    if step_at is not None:
        times = np.where(times >= step_at, times + step, times)
    return times[times < stop]


def reference_pwl(rising, stop):
    points = [(0.0, 0.0)]
    if len(rising) == 0:
        return "0 0 1 0"
    for time in rising:
        fall = time + T_REF / 2
        points += [(time, 0.0), (time + REF_EDGE, 1.0), (fall, 1.0), (fall + REF_EDGE, 0.0)]
    points.append((stop, points[-1][1]))
    return " ".join(f"{time:.6e} {{vdd*{level:g}}}" for time, level in points)


def level_source(name, high_from=None, high_until=None, high=False):
    """A logic level as the logic would drive it: a kit inverter, fed at the
    opposite level."""
    node = name.lower()
    if high_until is None and high_from is None:
        source = f"dc {{vdd*{0 if high else 1}}}"
    elif high_until is not None:
        source = f"pwl(0 0 {high_until:.4e} 0 {high_until + REF_EDGE:.4e} {{vdd}})"
    else:
        source = f"pwl(0 {{vdd}} {high_from:.4e} {{vdd}} {high_from + REF_EDGE:.4e} 0)"
    return [f"vdrive_{node} drive_{node} 0 {source}",
            f"xdrive_{node} drive_{node} 0 0 vddlogic vddlogic {node} sky130_fd_sc_hd__inv_1"]


def deck(header, netlist, root, codes, stop, vtune=0.9, preset=None, ref_start=None, release=None,
         close=None, step_at=None):
    """The whole IP with its coil and loads. VTUNE starts at `vtune` and is held
    at VMID through the preset switch until `preset`. The reference starts at
    `ref_start`, the divider leaves reset at `release` and the SSCP is enabled
    at `close`; None leaves each off for the whole run."""
    coarse, fine = codes
    netlist_text = Path(netlist).read_text()
    lines = ["Esspel closed loop on transistors",
             f".include {header}", f".include {netlist}",
             f".include {root}/circuits/vco.spice", f".include {root}/circuits/esspel_top.spice",
             f".include {root}/benches/coil.spice",
             kit_cell("sky130_fd_sc_hd__inv_1", netlist_text)]

    lines += ["* supplies", "vdd vdd 0 {vdd}", "vlogic vddlogic 0 {vdd}"]

    rising = np.array([]) if ref_start is None else reference_edges(ref_start, stop, 0.0, step_at, STEP_PS * 1e-12)
    lines += ["* reference generator, 50 Ohm", f"vgen gen 0 pwl({reference_pwl(rising, stop)})",
              "rgen gen ref_in 50", "cpad ref_in 0 0.3p"]

    lines += ["* coil and output load", "xcoil coil_p coil_n 0 coil", "cload_p out_p 0 150f", "cload_n out_n 0 150f"]

    lines.append("* logic levels through kit inverters")
    lines += level_source("PD")
    lines += level_source("EN", high_from=close) if close is not None else level_source("EN")
    lines += level_source("DZEN", high=True)
    lines += level_source("DZWIDE", high=True)
    lines += level_source("DZCLR", high_until=(close or 0.0) + CLEAR_LENGTH)
    lines += level_source("FB")
    lines += level_source("PRESET", high_until=preset) if preset is not None else level_source("PRESET")
    lines += level_source("DRST", high_until=release) if release is not None else level_source("DRST", high=True)
    for bit in range(6):
        lines += level_source(f"C{bit}", high=bool(coarse >> bit & 1))
    # The fine units share one driver for each level: the code is static here.
    lines += level_source("FIN", high=True) + level_source("FOUT", high=False)
    fine_nodes = ["fin" if unit < fine else "fout" for unit in range(63)]

    ports = ["vdd", "0", "ref_in", "coil_p", "coil_n", "out_p", "out_n",
             "pd", "en", "dzen", "dzwide", "dzclr", "fb", "preset", "drst",
             *(f"c{bit}" for bit in range(6)), *fine_nodes, "hi", "lo", "dzflag", "ref", "div"]
    lines.append("xtop " + " ".join(ports[:15]))
    for index in range(15, len(ports), 16):
        lines.append("+ " + " ".join(ports[index:index + 16]))
    lines.append("+ esspel_top")

    lines += ["* warm start: preset tuning voltage, a small tank imbalance",
              f".ic v(xtop.vtune)={vtune:.4f} v(coil_p)=0.95 v(coil_n)=0.85",
              "* the matched CML latches would rest at their balanced point",
              ".ic v(xtop.xdiv4.master1_p)={vdd} v(xtop.xdiv4.master1_n)={vdd-0.4}",
              ".ic v(xtop.xdiv4.master2_p)={vdd} v(xtop.xdiv4.master2_n)={vdd-0.4}"]
    saved = "v(coil_p) v(coil_n) v(xtop.vtune) v(ref) v(div) v(dzflag) v(hi) v(lo) v(xtop.sclk) v(xtop.nb) v(xtop.pb) v(xtop.xvco.xcore.nbf) i(vdd)"
    lines += [f".save {saved}",
              ".options method=trap",
              f".tran {MAX_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata waves.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n", rising


def run(text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|too (few|many) parameters", line, re.I)]
    if done.returncode or bad:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}: {' / '.join(bad[:3])}; see {folder / name}.log")
    return log


# ------------------------------------------------------------------------------
# Warm-start codes
# ------------------------------------------------------------------------------
def side_by_side(*calls):
    """Runs independent simulations on two cores at once."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(function, *arguments) for function, *arguments in calls]
        return [job.result() for job in jobs]


def probe(header, netlist, root, folder, codes, name, vtune=None, stop=SHORT_RUN):
    """A short free run: frequency and amplitude over its last 4 ns. VTUNE is
    held at VMID through the preset switch, or on the filter at `vtune`."""
    if vtune is None:
        text, _ = deck(header, netlist, root, codes, stop, preset=stop)
    else:
        text, _ = deck(header, netlist, root, codes, stop, vtune=vtune)
    run(text, folder / name, name)
    time, tp, tn = edges.read_table(folder / name / "waves.txt", ["time", "v(coil_p)", "v(coil_n)"])
    swing = tp - tn
    late = time > stop - 4e-9
    rising = edges.crossings(time, swing)
    rising = rising[rising > stop - 4e-9]
    if len(rising) < 15:
        raise SimulationError(f"{name}: the VCO made {len(rising)} edges in the last 4 ns")
    return {"frequency": (len(rising) - 1) / (rising[-1] - rising[0]),
            "amplitude": float((swing[late].max() - swing[late].min()) / 2)}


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


def block_delays(header, netlist, folder):
    """The detector's null against its sampling edge, and the TSPC divider's
    latency, from their block benches at this corner."""
    from esspel import characterise
    detector = characterise.bench(Path("benches/detector.sp"), header, netlist, folder, ["null_offset_ps"])
    divider = characterise.bench(Path("benches/divider.sp"), header, netlist, folder, ["first_rise", "first_clock"])
    return detector["null_offset_ps"] * 1e-12, divider["first_rise"] - divider["first_clock"]


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def measure(folder, rising, volts):
    time, tp, tn, vtune, ref, div, flag, current = edges.read_table(
        folder / "waves.txt", ["time", "v(coil_p)", "v(coil_n)", "v(xtop.vtune)", "v(ref)", "v(div)", "v(dzflag)", "i(vdd)"])
    vco = edges.crossings(time, tp - tn)
    reference = rising[rising <= time[-1] - T_REF / 2]
    error, _ = edges.lock_error(vco, reference, N_DIV, LOCK_CYCLES)
    window = (reference[-LOCK_CYCLES - 1], reference[-1])
    edge_count = int(np.count_nonzero((vco >= window[0]) & (vco < window[1])))
    power = edges.mean_power(time, current, volts, *window)
    late = time >= window[0]
    ref_edges = edges.crossings(time, ref, volts / 2)
    div_edges = edges.crossings(time, div, volts / 2)
    div_offset = edges.offset(div_edges[div_edges > window[0]], ref_edges, T_REF)
    cycle_times, phase = edges.cycle_errors(vco, reference, N_DIV)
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

    null, latency = block_delays(header, netlist, folder / "blocks")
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
    run(text, folder / "main", "main")
    figures, (cycle_times, phase) = measure(folder / "main", rising, volts)
    np.savetxt(folder / "main" / "phase_error.txt", np.column_stack([cycle_times, phase]), header="time phase_error_s")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    initial = phase[np.isfinite(phase)][0] * 1e12
    print(f"initial_phase_error_ps = {initial:.2f}")

    # The same 20 ps start in the loop model fitted to this corner's blocks.
    from esspel import characterise, loop_model
    parameters = characterise.model_parameters(header, netlist, root, folder / "model", codes)
    characterise.write(parameters, folder / "model" / "parameters.json")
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
