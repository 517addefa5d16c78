# ==============================================================================
# characterise.py               Block figures for the loop model at a corner
# ==============================================================================
import json
import re
from pathlib import Path

from esspel import deck

WINDOW              = (0.65, 1.15)
CENTRE_VTUNE        = 0.9
KV_SPAN             = 0.05
# The detector bench drives its sampler with this tank amplitude.
DETECTOR_AMPLITUDE  = 1.35
FIGURE              = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(text):
    """Every `name = number` line of a log; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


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
    log = deck.run(text, Path(folder) / name, name)
    found = figures(log)
    missing = [key for key in needed if key not in found]
    if missing:
        raise deck.SimulationError(f"bench {name} printed no {', '.join(missing)}")
    return found


def tuning(header, netlist, root, folder, codes, vtune):
    """Oscillator frequency, gain in Hz/V and amplitude at one tuning voltage,
    from two probes of the oscillator alone in one session."""
    from esspel import oscillator

    coarse, fine = codes
    low, high = oscillator.probes(header, netlist, root, folder, f"tuning_{vtune:.2f}", [coarse, coarse], fine,
                                  [vtune - KV_SPAN, vtune + KV_SPAN])
    gain = (high["frequency"] - low["frequency"]) / (2 * KV_SPAN)
    return (high["frequency"] + low["frequency"]) / 2, gain, (high["amplitude"] + low["amplitude"]) / 2


# Block benches that the model draws on, with the figures each must print
BLOCK_BENCHES = {
    "detector":    ["k_loop_ua_per_rad", "null_offset_ps"],
    "pulser":      ["tp_ps"],
    "loop_filter": ["r1_sampling_kohm", "r1_fallback_kohm", "c1_pf", "c2_pf"],
    "fll_cp":      ["i_up_fb_090_ua", "i_up_sm_090_ua"],
    "pfd":         ["reset_pulse_lead_ps"],
    "dead_zone":   ["narrow_width_ps", "wide_width_ps"],
    "cml_div4":    ["d2s_delay_ps"],
    "divider":     ["first_rise", "first_clock"],
}


def block_benches(header, netlist, root, folder, names=None, done=None):
    """Figures of the named block benches (all by default) at this corner; a
    bench already in `done` is not run again."""
    found = dict(done or {})
    for name in names or BLOCK_BENCHES:
        if name not in found:
            found[name] = bench(Path(root) / "benches" / f"{name}.sp", header, netlist, folder, BLOCK_BENCHES[name])
    return found


def model_parameters(header, netlist, root, folder, codes, blocks=None):
    """The loop model's parameter set, every value from a transistor run of
    this corner. `blocks` holds block bench figures already measured."""
    folder = Path(folder)
    centre, _, amplitude = tuning(header, netlist, root, folder, codes, CENTRE_VTUNE)
    _, kv_low, _ = tuning(header, netlist, root, folder, codes, WINDOW[0])
    _, kv_high, _ = tuning(header, netlist, root, folder, codes, WINDOW[1])

    blocks = block_benches(header, netlist, root, folder, done=blocks)
    detector, pulser, network = blocks["detector"], blocks["pulser"], blocks["loop_filter"]
    pump, detector_pfd, zone = blocks["fll_cp"], blocks["pfd"], blocks["dead_zone"]
    divider, counter = blocks["cml_div4"], blocks["divider"]

    tp = pulser["tp_ps"] * 1e-12
    # The detector bench's K_loop holds for its own tank amplitude; gm is what carries over.
    gm = detector["k_loop_ua_per_rad"] * 1e-6 * deck.T_REF / (DETECTOR_AMPLITUDE * tp)
    return {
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
        "divider_delay_ns":    divider["d2s_delay_ps"] * 1e-3 + (counter["first_rise"] - counter["first_clock"]) * 1e9,
        "pfd_reset_ns":        detector_pfd["reset_pulse_lead_ps"] * 1e-3,
        "dead_zone_narrow_ps": zone["narrow_width_ps"],
        "dead_zone_wide_ps":   zone["wide_width_ps"],
        "icp_fallback_ua":     pump["i_up_fb_090_ua"],
        "icp_sampling_ua":     pump["i_up_sm_090_ua"],
    }


def write(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=2) + "\n")
