# ==============================================================================
# jitter_bench.py               Jitter budget at one corner, on one core
# ==============================================================================
import os
import sys
import time
from pathlib import Path

from esspel import characterise, deck, jitter, oscillator

COARSE_PROBES = (16, 48)
FINE_MID      = 31
HELD_VTUNE    = (0.8, 1.0)
VTUNE_WINDOW  = (0.6, 1.2)


def warm_codes(header, netlist, root, folder):
    """Coarse code by the LC law from two probes at mid fine code, then the
    VTUNE that tunes the loaded oscillator to 32 x the reference."""
    first, second = [found["frequency"] for found in
                     oscillator.probes(header, netlist, root, folder, "coarse", COARSE_PROBES, FINE_MID, [0.9, 0.9],
                                       concurrent=True)]
    slope = (second ** -2 - first ** -2) / (COARSE_PROBES[1] - COARSE_PROBES[0])
    coarse = int(min(63, max(0, round(COARSE_PROBES[0] + (deck.F_TARGET ** -2 - first ** -2) / slope))))
    for _ in range(3):
        low, high = [found["frequency"] for found in
                     oscillator.probes(header, netlist, root, folder, f"held_{coarse}", [coarse, coarse], FINE_MID,
                                       HELD_VTUNE, concurrent=True)]
        gain = (high - low) / (HELD_VTUNE[1] - HELD_VTUNE[0])
        if gain <= 0:
            raise deck.SimulationError(f"the oscillator gain reads {gain / 1e6:.1f} MHz/V")
        vtune = HELD_VTUNE[0] + (deck.F_TARGET - low) / gain
        if VTUNE_WINDOW[0] <= vtune <= VTUNE_WINDOW[1]:
            return (coarse, FINE_MID), vtune
        coarse += 1 if vtune < VTUNE_WINDOW[0] else -1
    raise deck.SimulationError(f"no coarse code near {coarse} tunes to 32 x the reference")


def loop_parameters(header, netlist, root, folder, codes, vtune):
    """The loop values that the budget reads, from the detector, pulser and
    filter benches and from oscillator probes at the window edges."""
    blocks = characterise.block_benches(header, netlist, root, folder, ["detector", "pulser", "loop_filter"])
    tp = blocks["pulser"]["tp_ps"] * 1e-12
    gm = blocks["detector"]["k_loop_ua_per_rad"] * 1e-6 * deck.T_REF / (characterise.DETECTOR_AMPLITUDE * tp)
    gains = []
    for edge in characterise.WINDOW:
        low, high = [found["frequency"] for found in
                     oscillator.probes(header, netlist, root, folder, f"kv_{edge:.2f}", [codes[0], codes[0]], codes[1],
                                       [edge - characterise.KV_SPAN, edge + characterise.KV_SPAN], concurrent=True)]
        gains.append((high - low) / (2 * characterise.KV_SPAN) / 1e6)
    amplitude, = [found["amplitude"] for found in
                  oscillator.probes(header, netlist, root, folder, "amplitude", [codes[0]], codes[1], [vtune])]
    network = blocks["loop_filter"]
    return {"amplitude_v":  amplitude,
            "gm_ua_per_v":  gm * 1e6,
            "tp_ns":        tp * 1e9,
            "r1_kohm":      network["r1_sampling_kohm"],
            "c1_pf":        network["c1_pf"],
            "c2_pf":        network["c2_pf"],
            "window_v":     list(characterise.WINDOW),
            "kv_mhz_per_v": gains}


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    root = Path.cwd().resolve()

    codes, vtune = warm_codes(header, netlist, root, folder / "tuning")
    parameters = loop_parameters(header, netlist, root, folder / "tuning", codes, vtune)
    print(f"warm_coarse = {codes[0]}\nvtune_preset_v = {vtune:.4f}")
    for name, value in parameters.items():
        if not isinstance(value, list):
            print(f"fit_{name} = {value:.5g}")
    print(f"fit_kv_low_mhz_per_v = {parameters['kv_mhz_per_v'][0]:.4g}")
    print(f"fit_kv_high_mhz_per_v = {parameters['kv_mhz_per_v'][1]:.4g}")

    start = time.monotonic()
    figures = jitter.sampling_budget(header, netlist, root, folder / "budget", parameters, codes, vtune)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"budget_minutes = {(time.monotonic() - start) / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
