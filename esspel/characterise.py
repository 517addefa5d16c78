# ==============================================================================
# characterise.py               Block figures for the loop model at a corner
# ==============================================================================
import json
import math
import os
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from esspel import deck, loop_model

WINDOW              = (0.65, 1.15)
CENTRE_VTUNE        = 0.9
KV_SPAN             = 0.05
# The detector bench drives its sampler with this tank amplitude.
DETECTOR_AMPLITUDE  = 1.35
COARSE_SHIFT        = 2
FINE_SHIFT          = 16
CHARACTERISTIC      = "characteristic.txt"
# Amplitudes may reach this far past the detector bench's table before a fit refuses them
AMPLITUDE_REACH     = 0.2
# Independent block and tuning runs of one fit, at most this many at once
WORKERS             = 5
# Benches that the temperature fit repeats at -40 and 125 C
SHIFTED_BENCHES     = ("divider", "cml_div4", "pulser")
CONFIG              = Path(__file__).resolve().parents[1] / "signoff" / "esspel.toml"
FIGURE              = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(text):
    """Every `name = number` line of a log; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def may_fail(name, config=CONFIG):
    """The measures that the bench's entry in the sign-off configuration lets fail."""
    with open(config, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    return tuple(next((entry.get("may_fail", []) for entry in benches if entry.get("name") == name), []))


def bench(path, header, netlist, folder, needed):
    """Runs a block bench deck with the corner's models and cells, and returns
    the figures it printed; every name in `needed` must be there."""
    lines = Path(path).read_text().splitlines()
    body = "\n".join(lines[1:])
    netlist_text = Path(netlist).read_text()
    kit = "".join(deck.kit_cell(name, netlist_text)
                  for name in sorted(set(re.findall(r"sky130_fd_sc_hd__\w+", body))))
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", kit, body]) + "\n"
    name = Path(path).stem
    log = deck.run(text, Path(folder) / name, name, may_fail=may_fail(name))
    found = figures(log)
    missing = [key for key in needed if key not in found]
    if missing:
        raise deck.SimulationError(f"bench {name} printed no {', '.join(missing)}")
    return found


def pair_tuning(low, high, span=KV_SPAN):
    """Frequency, gain in Hz/V and amplitude midway between two probes `span`
    below and above one tuning voltage."""
    values = [low.get(key) for key in ("frequency", "amplitude")] + [high.get(key) for key in ("frequency", "amplitude")]
    if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in values) or span <= 0:
        raise ValueError(f"a probe pair needs positive finite frequencies and amplitudes: {low}, {high}")
    gain = (high["frequency"] - low["frequency"]) / (2 * span)
    return (high["frequency"] + low["frequency"]) / 2, gain, (high["amplitude"] + low["amplitude"]) / 2


def centre_tuning(probes, vtunes):
    """Frequency, gain in Hz/V and amplitude at CENTRE_VTUNE from three probes
    evenly spaced about it. The central difference is the slope of the
    parabola through the three at its middle."""
    if len(probes) != 3 or len(vtunes) != 3:
        raise ValueError(f"the centre needs three probes, not {len(probes)} at {list(vtunes)} V")
    low, middle, high = (probe for _, probe in sorted(zip(vtunes, probes), key=lambda pair: pair[0]))
    lowest, centre, highest = sorted(vtunes)
    if abs(centre - CENTRE_VTUNE) > 1e-9 or abs((highest - centre) - (centre - lowest)) > 1e-9:
        raise ValueError(f"the probes at {list(vtunes)} V are not evenly spaced about {CENTRE_VTUNE} V")
    frequency, _, _ = pair_tuning(middle, middle)
    _, gain, _ = pair_tuning(low, high, (highest - lowest) / 2)
    return frequency, gain, middle["amplitude"]


def tuning(header, netlist, root, folder, codes, vtune):
    """Oscillator frequency, gain in Hz/V and amplitude at one tuning voltage,
    from two probes of the oscillator alone in one session."""
    from esspel import oscillator

    coarse, fine = codes
    low, high = oscillator.probes(header, netlist, root, folder, f"tuning_{vtune:.2f}", [coarse, coarse], fine,
                                  [vtune - KV_SPAN, vtune + KV_SPAN])
    return pair_tuning(low, high)


def window_tunings(header, netlist, root, folder, codes):
    """Frequency, gain and amplitude at both window edges, from one session
    of two probes about each edge."""
    from esspel import oscillator

    coarse, fine = codes
    vtunes = [level for edge in WINDOW for level in (edge - KV_SPAN, edge + KV_SPAN)]
    found = oscillator.probes(header, netlist, root, folder, "window", [coarse] * len(vtunes), fine, vtunes)
    return {edge: pair_tuning(found[2 * index], found[2 * index + 1]) for index, edge in enumerate(WINDOW)}


def step_frequency(header, netlist, root, folder, codes):
    """Oscillator frequency at CENTRE_VTUNE with shifted codes, from one probe."""
    from esspel import oscillator

    coarse, fine = codes
    found, = oscillator.probes(header, netlist, root, folder, "step", [coarse], fine, [CENTRE_VTUNE])
    return found["frequency"]


# Block benches that the model draws on, with the deck that measures each
# and the figures it must print, longest first so that a pool starts them
# first. The divider path deck gives the divider and cml_div4 figures of the
# fit in one short run, and the benches of those names keep their own rows.
BLOCK_BENCHES = {
    "detector":    ("detector",     ["k_loop_ua_per_rad", "null_offset_ps"]),
    "dead_zone":   ("dead_zone",    ["narrow_width_ps", "wide_width_ps"]),
    "divider":     ("divider_path", ["first_rise", "first_clock"]),
    "cml_div4":    ("divider_path", ["d2s_delay_ps"]),
    "pfd":         ("pfd",          ["reset_pulse_lead_ps"]),
    "loop_filter": ("loop_filter",  ["r1_sampling_kohm", "r1_fallback_kohm", "c1_pf", "c2_pf"]),
    "fll_cp":      ("fll_cp",       ["i_up_fb_090_ua", "i_up_sm_090_ua"]),
    "pulser":      ("pulser",       ["tp_ps"]),
}


def block_benches(header, netlist, root, folder, names=None, done=None):
    """Figures of the named block benches (all by default) at this corner; a
    bench already in `done` is not run again."""
    found = dict(done or {})
    missing = [name for name in names or BLOCK_BENCHES if name not in found]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found.update(results(start_blocks(pool, header, netlist, root, folder, missing)))
    return found


def start_blocks(pool, header, netlist, root, folder, names):
    """Submits the decks of the named block benches, longest first as listed
    in BLOCK_BENCHES, each deck once however many names it serves."""
    ordered = [name for name in BLOCK_BENCHES if name in names]
    unknown = sorted(set(names) - set(ordered))
    if unknown:
        raise ValueError(f"no block bench named {', '.join(unknown)}")
    needed = {}
    for name in ordered:
        deck_name, figures = BLOCK_BENCHES[name]
        needed.setdefault(deck_name, []).extend(figures)
    runs = {deck_name: pool.submit(bench, Path(root) / "benches" / f"{deck_name}.sp", header, netlist, folder, wanted)
            for deck_name, wanted in needed.items()}
    return {name: runs[BLOCK_BENCHES[name][0]] for name in ordered}


def start_tunings(pool, header, netlist, root, folder, codes, preset_probes):
    """The centre from the preset's probes, and submits the window-edge
    session and one probe each at shifted coarse and fine codes for the
    code steps."""
    from esspel import oscillator

    coarse, fine = codes
    coarse_shift, fine_shift = code_shifts(codes)
    return {CENTRE_VTUNE:  pool.submit(centre_tuning, preset_probes, oscillator.PRESET_PROBES),
            "window":      pool.submit(window_tunings, header, netlist, root, folder, codes),
            "coarse_step": pool.submit(step_frequency, header, netlist, root, Path(folder) / "coarse_step",
                                       (coarse + coarse_shift, fine)),
            "fine_step":   pool.submit(step_frequency, header, netlist, root, Path(folder) / "fine_step",
                                       (coarse, fine + fine_shift))}


def results(jobs):
    return {name: job.result() for name, job in jobs.items()}


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------
def transconductance(k_loop, amplitude, tp):
    """SSCP gm in A/V from K_loop in A/rad, measured at `amplitude` V with a pulse of tp s."""
    return k_loop * deck.T_REF / (amplitude * tp)


def capacitance_step(f_centre, f_shifted, codes):
    """Tank capacitance in fF of one code, from the frequencies before and after
    a shift of `codes` codes, by the LC law at the model's tank capacitance."""
    if f_centre <= 0 or f_shifted <= 0 or codes == 0:
        raise ValueError("a capacitance step needs two positive frequencies and a code shift")
    return loop_model.TANK_FF * ((f_centre / f_shifted) ** 2 - 1.0) / codes


def temperature_header(header, temperature, folder):
    """A copy of the corner's header at another temperature. The later .temp
    card overrides the corner's own."""
    path = Path(folder) / f"header_{temperature:+.0f}c.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* corner header at {temperature:g} C\n.include {Path(header).resolve()}\n.temp {temperature:g}\n")
    return str(path)


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise deck.SimulationError("SIGNOFF_TEMP is not set, so the corner's temperature is unknown")
    return float(text)


# ------------------------------------------------------------------------------
# Detector characteristic
# ------------------------------------------------------------------------------
def read_characteristic(path):
    """{amplitude: (offsets in ps, charges in fC)} from the detector bench's
    table, a header line and then columns amplitude_v offset_ps charge_fc."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not re.search(r"amplitude", lines[0], re.I):
        raise ValueError(f"{path}: no header line naming amplitude_v offset_ps charge_fc")
    curves = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            amplitude, offset, charge = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path}:{number}: expected three numbers") from None
        if not all(map(math.isfinite, (amplitude, offset, charge))):
            raise ValueError(f"{path}:{number}: values are not finite")
        curves.setdefault(amplitude, []).append((offset, charge))
    if len(curves) < 2:
        raise ValueError(f"{path}: needs curves at two amplitudes or more")
    table = {}
    for amplitude, points in sorted(curves.items()):
        points.sort()
        offsets, charges = np.array(points).T
        try:
            table[amplitude] = loop_model.check_characteristic(offsets, charges)
        except ValueError as error:
            raise ValueError(f"{path}: at {amplitude:g} V: {error}") from None
    return table


def characteristic_at(table, amplitude, points=200):
    """The characteristic at one tank amplitude, interpolated linearly between
    the two nearest amplitudes of the table on a grid of one VCO period."""
    amplitudes = sorted(table)
    if not amplitudes[0] - AMPLITUDE_REACH <= amplitude <= amplitudes[-1] + AMPLITUDE_REACH:
        raise ValueError(f"the tank amplitude {amplitude:.3f} V is too far outside the table's "
                         f"{amplitudes[0]:g} to {amplitudes[-1]:g} V")
    start = table[amplitudes[0]][0][0]
    grid = start + loop_model.VCO_PERIOD_PS * np.arange(points) / points
    upper = min(max(int(np.searchsorted(amplitudes, amplitude)), 1), len(amplitudes) - 1)
    low, high = amplitudes[upper - 1], amplitudes[upper]
    weight = (amplitude - low) / (high - low)
    curves = [np.interp(grid, *table[level], period=loop_model.VCO_PERIOD_PS) for level in (low, high)]
    charges = (1 - weight) * curves[0] + weight * curves[1]
    loop_model.check_characteristic(grid, charges)
    return grid.tolist(), charges.tolist()


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------
def divider_delay(divider, counter):
    """Lag of the divided edge behind the tank in ns: the d2s output and the TSPC latency."""
    return divider["d2s_delay_ps"] * 1e-3 + (counter["first_rise"] - counter["first_clock"]) * 1e9


def code_shifts(codes):
    """Coarse and fine code shifts for the step runs, away from the ends of the banks."""
    coarse, fine = codes
    return (COARSE_SHIFT if coarse + COARSE_SHIFT <= 63 else -COARSE_SHIFT,
            FINE_SHIFT if fine + FINE_SHIFT <= 63 else -FINE_SHIFT)


def table_parameters(folder, amplitude):
    """The detector characteristic at the loop's amplitude, from the detector
    bench's table in `folder`."""
    offsets, charges = characteristic_at(read_characteristic(Path(folder) / "detector" / CHARACTERISTIC), amplitude)
    return {"characteristic_offset_ps": offsets, "characteristic_charge_fc": charges}


def start_shifted(pool, header, netlist, root, folder):
    """Submits the pulser and divider-path benches under a header at each fit
    temperature other than the corner's own."""
    shifted = {}
    for temperature in loop_model.FIT_TEMPERATURES:
        if temperature == corner_temperature():
            continue
        place = Path(folder) / f"at_{temperature:+.0f}c"
        path = temperature_header(header, temperature, place)
        shifted[temperature] = {"header": path, "place": place,
                                "blocks": start_blocks(pool, path, netlist, root, place, SHIFTED_BENCHES)}
    return shifted


def start_shifted_tunings(pool, netlist, root, shifted, codes):
    return {temperature: pool.submit(tuning, runs["header"], netlist, root, runs["place"], codes, CENTRE_VTUNE)
            for temperature, runs in shifted.items()}


def temperature_values(centre, kv_centre, blocks, shifted, tuned):
    """The temperature fit from the corner's own figures and the shifted runs."""
    by_temperature = {"f": [], "kv": [], "tp": [], "delay": []}
    for temperature in loop_model.FIT_TEMPERATURES:
        if temperature in shifted:
            frequency, gain, _ = tuned[temperature].result()
            done = results(shifted[temperature]["blocks"])
        else:
            frequency, gain, done = centre, kv_centre, blocks
        by_temperature["f"].append(frequency / 1e9)
        by_temperature["kv"].append(gain / 1e6)
        by_temperature["tp"].append(done["pulser"]["tp_ps"] * 1e-3)
        by_temperature["delay"].append(divider_delay(done["cml_div4"], done["divider"]))

    return {
        "fit_temperatures_c":              list(loop_model.FIT_TEMPERATURES),
        "f_centre_by_temperature_ghz":     by_temperature["f"],
        "kv_by_temperature_mhz_per_v":     by_temperature["kv"],
        "tp_by_temperature_ns":            by_temperature["tp"],
        "divider_delay_by_temperature_ns": by_temperature["delay"],
    }


def corner_values(codes, tunings, blocks):
    """The parameter set at the corner's own temperature from its tuning runs
    and block figures, with the block figures and the gain at 0.9 V."""
    centre, kv_centre, amplitude = tunings[CENTRE_VTUNE]
    (_, kv_low, _), (_, kv_high, _) = (tunings["window"][edge] for edge in WINDOW)
    coarse_shift, fine_shift = code_shifts(codes)
    coarse_step = capacitance_step(centre, tunings["coarse_step"], coarse_shift)
    fine_step = capacitance_step(centre, tunings["fine_step"], fine_shift)

    detector, pulser, network = blocks["detector"], blocks["pulser"], blocks["loop_filter"]
    pump, detector_pfd, zone = blocks["fll_cp"], blocks["pfd"], blocks["dead_zone"]

    tp = pulser["tp_ps"] * 1e-12
    # The detector bench's K_loop holds for its own tank amplitude; gm is what carries over.
    gm = transconductance(detector["k_loop_ua_per_rad"] * 1e-6, DETECTOR_AMPLITUDE, tp)
    parameters = {
        "f_centre_ghz":        centre / 1e9,
        "window_v":            list(WINDOW),
        "kv_mhz_per_v":        [kv_low / 1e6, kv_high / 1e6],
        "amplitude_v":         amplitude,
        "gm_ua_per_v":         gm * 1e6,
        "tp_ns":               tp * 1e9,
        "r1_kohm":             network["r1_sampling_kohm"],
        "r1_fallback_kohm":    network["r1_fallback_kohm"],
        "c1_pf":               network["c1_pf"],
        "c2_pf":               network["c2_pf"],
        "divider_delay_ns":    divider_delay(blocks["cml_div4"], blocks["divider"]),
        "pfd_reset_ns":        detector_pfd["reset_pulse_lead_ps"] * 1e-3,
        "dead_zone_narrow_ps": zone["narrow_width_ps"],
        "dead_zone_wide_ps":   zone["wide_width_ps"],
        "icp_fallback_ua":     pump["i_up_fb_090_ua"],
        "icp_sampling_ua":     pump["i_up_sm_090_ua"],
        "temperature_c":       corner_temperature(),
        "coarse_step_ff":      coarse_step,
        "fine_step_ff":        fine_step,
        "coarse_centre":       int(codes[0]),
        "fine_centre":         int(codes[1]),
    }
    return parameters, blocks, kv_centre


def write(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=2) + "\n")
