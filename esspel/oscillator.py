# ==============================================================================
# oscillator.py                 Oscillator-alone tuning probes
# ==============================================================================
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from esspel import edges
from esspel.deck import (COARSE_UNITS, F_TARGET, FINE_UNITS, MAX_STEP, SimulationError, bank_nodes,
                         oscillator_instance, oscillator_lines, run, thermometer)

FINE_MID        = 31
COARSE_PROBES   = (16, 48)
PRESET_PROBES   = (0.8, 0.9, 1.0)
PRESET_WINDOW   = (0.6, 1.2)
# The tank starts 0.1 V apart about its running common mode, as in the vco
# bench, so the AC-coupled plates and varactor gates take no kick. The gain
# is then settled within 8 ns, and the frequency still rises by 2 to 3.5 MHz
# after the read over 8 to 12 ns.
COMMON_FRACTION = 0.62
START_SPLIT     = 0.05
PROBE_STOP      = 12e-9
READ_LENGTH     = 4e-9
# A dying tank still crosses zero, so a probe fails unless its peak holds
# within 10 % over the read window and stays above 0.3 V.
SUSTAINED       = 0.9
MIN_AMPLITUDE   = 0.3


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def tank_routes(root):
    """The top level's wire estimates on COIL_P and COIL_N, moved to the
    probe's tank nodes, so the probes tune the tank that the loop sees."""
    found = []
    for line in Path(root, "circuits", "esspel_top.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("cw_") and fields[1].upper() in ("COIL_P", "COIL_N"):
            node = "tp" if fields[1].upper() == "COIL_P" else "tn"
            found.append(f"{fields[0]} {node} 0 {fields[3]}")
    if not found:
        raise ValueError("circuits/esspel_top.spice holds no wire estimate on COIL_P or COIL_N")
    return found


def probe_deck(header, netlist, root, coarse_codes, fine, vtunes, volts, stop=PROBE_STOP, first=0):
    """The oscillator with its bias, coil and the tank loads of the IP, run
    once for every pair of a coarse code and a VTUNE in one session."""
    # One source a level when every probe has the same coarse code, else one
    # source a coarse unit, since the code then changes from probe to probe
    levels = thermometer(coarse_codes[0], COARSE_UNITS)
    single = len(set(coarse_codes)) == 1
    if single:
        coarse_nodes = bank_nodes(coarse_codes[0], COARSE_UNITS, "cin", "cout")
        coarse_sources = ["vcin cin 0 {vdd}", "vcout cout 0 0"]
    else:
        coarse_nodes = [f"c{unit}" for unit in range(COARSE_UNITS)]
        coarse_sources = [f"vc{unit} c{unit} 0 {{vdd*{int(high)}}}" for unit, high in enumerate(levels)]
    fine_nodes = bank_nodes(fine, FINE_UNITS, "fin", "fout")

    lines = ["Esspel oscillator tuning probes",
             f".include {header}", f".include {netlist}",
             *oscillator_lines(root, netlist, coarse_nodes, fine_nodes), f".include {root}/benches/coil.spice"]

    lines += ["* supplies and bias", "vdd vdd 0 {vdd}", "vpd pd 0 0", "xbias vdd 0 pd nb pb bias_cgm"]

    lines += ["* oscillator and coil", *oscillator_instance("vdd", coarse_nodes, fine_nodes), "xcoil tp tn 0 coil"]

    lines += tank_loads(root, ["vsclk sclk 0 0"])

    lines += ["* tuning voltage and codes", f"vtune vtune 0 {vtunes[0]:.4f}",
              "vfin fin 0 {vdd}", "vfout fout 0 0", *coarse_sources]

    lines += ["* tank held about its running common mode",
              held_start(),
              ".options method=trap klu gminsteps=0",
              f".tran {MAX_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}"]

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, (coarse, vtune) in enumerate(zip(coarse_codes, vtunes)):
        present, levels = levels, thermometer(coarse, COARSE_UNITS)
        control += [f"alter vc{unit} dc = {int(high) * volts:.4f}"
                    for unit, (before, high) in enumerate(zip(present, levels)) if high != before]
        control += [f"alter vtune dc = {vtune:.4f}", "run", f"wrdata probe_{first + index}.txt v(tp) v(tn)", "destroy all"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tank_loads(root, sclk):
    """The tank loads of the IP on tp and tn, with the lines `sclk` that
    hold the sampler's clock low, and the top level's tank routes."""
    # The sampler holds while SCLK is low, so its dummy tracks and loads the tank.
    return ["* tank loads of the IP", *sclk, "xsspd tp tn sclk vsp vsn vdd 0 pb sspd",
            "xdiv4 tp tn div_p div_n vdd 0 pb cml_div4", "cest_div_p div_p 0 10f", "cest_div_n div_n 0 10f",
            "xout tp tn out_p out_n vdd 0 pb cml_buffer",
            "cout_p out_p 0 150f", "cout_n out_n 0 150f",
            "* tank routes of the top level", *tank_routes(root)]


def held_start(common=COMMON_FRACTION, split=START_SPLIT):
    return f".ic v(tp)={{{common}*vdd+{split}}} v(tn)={{{common}*vdd-{split}}}"


def sustained(time, swing, length=1e-9):
    """Differential peak over the first and the last `length` of a window."""
    early, late = time <= time[0] + length, time >= time[-1] - length
    return (float(np.ptp(swing[early])) / 2, float(np.ptp(swing[late])) / 2)


def measure(name, time, tp, tn, start, edges_needed):
    """Frequency, differential peak amplitude and common mode from `start`
    on. Fails on too few edges or on a tank that is dying out."""
    late = time > start
    rising = edges.crossings(time, tp - tn)
    rising = rising[rising > start]
    if len(rising) < edges_needed:
        raise SimulationError(f"{name}: the oscillator made {len(rising)} edges after {start * 1e9:.1f} ns")
    swing = (tp - tn)[late]
    first, last = sustained(time[late], swing, min(1e-9, (time[-1] - start) / 3))
    if last < MIN_AMPLITUDE or last < SUSTAINED * first:
        raise SimulationError(f"{name}: the tank is dying out, its peak falls from {first:.3f} to {last:.3f} V "
                              f"after {start * 1e9:.1f} ns")
    return {"frequency": (len(rising) - 1) / (rising[-1] - rising[0]),
            "amplitude": float((swing.max() - swing.min()) / 2),
            "common": float(np.mean((tp + tn)[late] / 2))}


def read_probe(path, stop=PROBE_STOP):
    """Frequency, differential peak amplitude and common mode over the last 4 ns."""
    time, tp, tn = edges.read_table(path, ["time", "v(tp)", "v(tn)"])
    return measure(path, time, tp, tn, stop - READ_LENGTH, 15)


def probes(header, netlist, root, folder, name, coarse_codes, fine, vtunes, concurrent=False):
    """Runs the probes in one session, or with `concurrent` as one session
    each side by side, and reads every probe."""
    folder = Path(folder) / name
    volts = float(os.environ["SIGNOFF_VDD"])
    if not concurrent:
        run(probe_deck(header, netlist, root, coarse_codes, fine, vtunes, volts), folder, name)
    else:
        with ThreadPoolExecutor(max_workers=len(vtunes)) as pool:
            jobs = [pool.submit(run, probe_deck(header, netlist, root, [coarse], fine, [vtune], volts, first=index),
                                folder, f"{name}_{index}")
                    for index, (coarse, vtune) in enumerate(zip(coarse_codes, vtunes))]
            for job in jobs:
                job.result()
    return [read_probe(folder / f"probe_{index}.txt") for index in range(len(vtunes))]


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def tuning_fit(vtunes, frequencies):
    """A parabola through the probes: the VTUNE that gives F_TARGET, with the
    gain and its slope there. None when no root lies in the window."""
    curve = np.polyfit(vtunes, frequencies, 2)
    roots = np.roots(curve - np.array([0.0, 0.0, F_TARGET]))
    roots = [root.real for root in roots if abs(root.imag) < 1e-12
             and PRESET_WINDOW[0] <= root.real <= PRESET_WINDOW[1]]
    if not roots:
        return None
    vtune = min(roots, key=lambda root: abs(root - np.mean(vtunes)))
    gain = np.polyval(np.polyder(curve), vtune)
    return {"vtune": float(vtune), "gain": float(gain), "gain_slope": float(2 * curve[0])}


def coarse_code(first, second):
    """The coarse code that tunes to F_TARGET by the LC law (1/f^2 linear in the code)."""
    slope = (second["frequency"] ** -2 - first["frequency"] ** -2) / (COARSE_PROBES[1] - COARSE_PROBES[0])
    return int(np.clip(round(COARSE_PROBES[0] + (F_TARGET ** -2 - first["frequency"] ** -2) / slope), 0, 63))


def code_step(first, second):
    """Frequency step of one coarse code at F_TARGET by the LC law, Hz."""
    slope = (second["frequency"] ** -2 - first["frequency"] ** -2) / (COARSE_PROBES[1] - COARSE_PROBES[0])
    return abs(0.5 * F_TARGET ** 3 * slope)


def preset_at(header, netlist, root, folder, coarse):
    """The tuning fit at one coarse code (None when no root lies in the
    window) and the frequencies of its probes."""
    found = probes(header, netlist, root, folder, f"preset_{coarse}", [coarse] * len(PRESET_PROBES),
                   FINE_MID, list(PRESET_PROBES), concurrent=True)
    frequencies = [probe["frequency"] for probe in found]
    if np.any(np.diff(frequencies) <= 0):
        raise SimulationError(f"the oscillator does not rise with VTUNE at coarse code {coarse}: {frequencies}")
    fit = tuning_fit(PRESET_PROBES, frequencies)
    if fit is not None:
        fit.update(codes=(coarse, FINE_MID), probes=found,
                   amplitude=float(np.mean([probe["amplitude"] for probe in found])),
                   common=float(np.mean([probe["common"] for probe in found])))
    return fit, frequencies


def centre_miss(fit):
    """Frequency at the middle preset probe (0.9 V) less F_TARGET."""
    return fit["probes"][len(PRESET_PROBES) // 2]["frequency"] - F_TARGET


# The runs that preset() starts, by name pattern
PRESET_RUNS = ("coarse_*", "preset_*")


def preset(header, netlist, root, folder):
    """Stored codes, the preset VTUNE and the oscillator's fit at it, from
    the oscillator alone."""
    volts = float(os.environ["SIGNOFF_VDD"])
    first, second = probes(header, netlist, root, folder, "coarse", list(COARSE_PROBES), FINE_MID, [volts / 2] * 2,
                           concurrent=True)
    coarse = coarse_code(first, second)
    for attempt in range(3):
        fit, frequencies = preset_at(header, netlist, root, folder, coarse)
        if fit is not None:
            break
        coarse += 1 if frequencies[0] > F_TARGET else -1
    else:
        raise SimulationError(f"no coarse code near {coarse} tunes to 32 x the reference inside {PRESET_WINDOW} V")

    # The LC law between codes 16 and 48 can land half a code off, so a code
    # whose centre lies more than half a step from the target is compared with
    # its neighbour, and the one nearer the target is kept, as calibration would.
    miss = centre_miss(fit)
    neighbour = coarse + (1 if miss > 0 else -1)
    if abs(miss) > code_step(first, second) / 2 and 0 <= neighbour <= 63:
        other, _ = preset_at(header, netlist, root, folder, neighbour)
        if other is not None and abs(centre_miss(other)) < abs(miss):
            fit = other
    return fit


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    fit = preset(header, netlist, Path.cwd().resolve(), folder)
    print(f"warm_coarse = {fit['codes'][0]}\nwarm_fine = {fit['codes'][1]}")
    print(f"vtune_preset_v = {fit['vtune']:.4f}\nkv_preset_mhz_per_v = {fit['gain'] / 1e6:.2f}")
    print(f"kv_slope_mhz_per_v2 = {fit['gain_slope'] / 1e6:.2f}")
    print(f"tank_amplitude_v = {fit['amplitude']:.3f}\ntank_common_v = {fit['common']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
