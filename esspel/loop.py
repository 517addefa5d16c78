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
REF_START      = 2e-9
DIVIDER_START  = 6e-9
PRESET_END     = 5e-9
CLEAR_END      = 60e-9
STEP_PS        = 20.0
LOCK_CYCLES    = 20
PRERUN_END     = 16e-9
RUN_END        = 1.2e-6
STEP_AT        = 0.6e-6
MAX_STEP       = 4e-12
FINE_MID       = 31
KIT_CELLS      = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CONTROLS       = ["PD", "EN", "DZEN", "DZWIDE", "DZCLR", "FB", "PRESET", "DRST"]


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


def deck(header, netlist, root, codes, mode, stop, ref_shift=0.0, step_at=None, vtune=0.9):
    """The whole IP with its coil and loads. Mode sampling closes the loop;
    mode free holds VTUNE at VMID through the preset switch with the reference
    off; mode held leaves VTUNE floating on the filter at its initial value."""
    coarse, fine = codes
    netlist_text = Path(netlist).read_text()
    lines = ["Esspel closed loop on transistors",
             f".include {header}", f".include {netlist}",
             f".include {root}/circuits/vco.spice", f".include {root}/circuits/esspel_top.spice",
             f".include {root}/benches/coil.spice",
             kit_cell("sky130_fd_sc_hd__inv_1", netlist_text)]

    lines += ["* supplies", "vdd vdd 0 {vdd}", "vlogic vddlogic 0 {vdd}"]

    sampling = mode == "sampling"
    rising = reference_edges(REF_START, stop, ref_shift, step_at, STEP_PS * 1e-12) if sampling else np.array([])
    lines += ["* reference generator, 50 Ohm", f"vgen gen 0 pwl({reference_pwl(rising, stop)})",
              "rgen gen ref_in 50", "cpad ref_in 0 0.3p"]

    lines += ["* coil and output load", "xcoil coil_p coil_n 0 coil", "cload_p out_p 0 150f", "cload_n out_n 0 150f"]

    lines.append("* logic levels through kit inverters")
    lines += level_source("PD")
    lines += level_source("EN", high=sampling)
    lines += level_source("DZEN", high=True)
    lines += level_source("DZWIDE", high=True)
    lines += level_source("DZCLR", high_until=CLEAR_END)
    lines += level_source("FB")
    lines += level_source("PRESET", high_until={"sampling": PRESET_END, "free": stop, "held": None}[mode])
    lines += level_source("DRST", high_until=DIVIDER_START if sampling else stop)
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
    saved = "v(coil_p) v(coil_n) v(xtop.vtune) v(ref) v(div) v(dzflag) v(hi) v(lo) i(vdd)"
    lines += [f".save {saved}",
              ".options method=trap",
              f".tran {MAX_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata waves.txt {saved}", "rusage totaltime", ".endc", ".end"]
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
def vco_frequency(header, netlist, root, folder, codes, name, mode="free", vtune=0.9):
    """Free-running frequency of the whole IP's oscillator, from 6 to 14 ns."""
    text, _ = deck(header, netlist, root, codes, mode, 14e-9, vtune=vtune)
    run(text, folder / name, name)
    time, tp, tn = edges.read_table(folder / name / "waves.txt", ["time", "v(coil_p)", "v(coil_n)"])
    rising = edges.crossings(time, tp - tn)
    rising = rising[rising > 6e-9]
    if len(rising) < 20:
        raise SimulationError(f"{name}: the VCO made {len(rising)} edges after 6 ns")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def vco_amplitude(folder, name):
    """Differential peak amplitude of the tank over the last 4 ns of a run."""
    time, tp, tn = edges.read_table(folder / name / "waves.txt", ["time", "v(coil_p)", "v(coil_n)"])
    late = time > time[-1] - 4e-9
    swing = tp[late] - tn[late]
    return float((swing.max() - swing.min()) / 2)


def warm_start_codes(header, netlist, root, folder):
    """The codes that calibration would have stored: the coarse code by
    successive approximation at mid fine code, then the fine code, with VTUNE
    held at VMID by the preset switch."""
    coarse = 0
    for bit in reversed(range(6)):
        trial = coarse | 1 << bit
        frequency = vco_frequency(header, netlist, root, folder, (trial, FINE_MID), f"code_c{trial}")
        if frequency > F_TARGET:
            coarse = trial
    above = vco_frequency(header, netlist, root, folder, (coarse, FINE_MID), f"code_c{coarse}")
    if above < F_TARGET and coarse > 0:
        coarse -= 1
        above = vco_frequency(header, netlist, root, folder, (coarse, FINE_MID), f"code_c{coarse}")
    more = vco_frequency(header, netlist, root, folder, (coarse, FINE_MID + 16), f"code_f{FINE_MID + 16}")
    unit = (above - more) / 16
    fine = int(np.clip(FINE_MID + round((above - F_TARGET) / unit), 0, 63))
    return coarse, fine, above, unit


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
    power = edges.mean_power(time, current, volts, *window)
    late = (time >= window[0])
    ref_edges = edges.crossings(time, ref, volts / 2)
    div_edges = edges.crossings(time, div, volts / 2)
    div_offset = edges.offset(div_edges[div_edges > window[0]], ref_edges, T_REF)
    cycle_times, phase = edges.cycle_errors(vco, reference, N_DIV)
    return {"lock_error_ps": error * 1e12, "power_mw": power * 1e3,
            "vtune_v": float(np.mean(vtune[late])), "div_offset_ps": div_offset * 1e12,
            "flag_end": float(flag[-1] > volts / 2), "vco_edges": len(vco)}, (cycle_times, phase)


def centring_shift(header, netlist, root, folder, codes, volts):
    """How far to delay the reference so that its buffered edge meets the
    first divided edge at the PFD. The divider leaves reset in a phase of its
    own, and a divided edge far from the reference would set the helper
    pumping against the sampling loop."""
    text, _ = deck(header, netlist, root, codes, "sampling", PRERUN_END)
    run(text, folder / "prerun", "prerun")
    time, ref, div = edges.read_table(folder / "prerun" / "waves.txt", ["time", "v(ref)", "v(div)"])
    ref_edges = edges.crossings(time, ref, volts / 2)
    div_edges = edges.crossings(time, div, volts / 2)
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise SimulationError(f"prerun: {len(ref_edges)} reference and {len(div_edges)} divided edges")
    return float(div_edges[0] - ref_edges[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop", type=float, default=RUN_END)
    parser.add_argument("--step-at", type=float, default=STEP_AT)
    arguments = parser.parse_args(argv)

    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    volts = float(os.environ["SIGNOFF_VDD"])
    root = Path.cwd().resolve()

    coarse, fine, frequency, unit = warm_start_codes(header, netlist, root, folder)
    print(f"warm_coarse = {coarse}\nwarm_fine = {fine}\nwarm_start_error_mhz = {(frequency - F_TARGET) / 1e6:.3f}")

    shift = centring_shift(header, netlist, root, folder, (coarse, fine), volts)
    print(f"reference_shift_ps = {shift * 1e12:.1f}")

    text, rising = deck(header, netlist, root, (coarse, fine), "sampling", arguments.stop, shift, arguments.step_at)
    log = run(text, folder / "main", "main")
    figures, (cycle_times, phase) = measure(folder / "main", rising, volts)
    np.savetxt(folder / "main" / "phase_error.txt", np.column_stack([cycle_times, phase]), header="time phase_error_s")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # The same 20 ps step in the loop model fitted to this corner's blocks.
    from esspel import characterise, loop_model
    parameters = characterise.model_parameters(header, netlist, root, folder / "model", (coarse, fine))
    characterise.write(parameters, folder / "model" / "parameters.json")
    run_settings = {"mode": "sampling", "sscp": "on", "dead_zone": "wide", "phase_step_ps": STEP_PS,
                    "stop_us": (arguments.stop - arguments.step_at) * 1e6}
    model_time, model_error = loop_model.run_loop(parameters, run_settings, folder / "model" / "run")
    after = (cycle_times >= arguments.step_at - 2 * T_REF) & np.isfinite(phase)
    # The model counts a leading oscillator as positive phase; the grid error is negative then.
    step_error = loop_model.step_error_pct(model_time, model_error, cycle_times[after], -phase[after] * 1e12, STEP_PS)
    print(f"step_error_pct = {step_error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
