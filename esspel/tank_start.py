# ==============================================================================
# tank_start.py                 Tank start-up from the DC operating point
# ==============================================================================
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from esspel.deck import REF_EDGE, SimulationError, deck, run

# Run and read window
RUN_LENGTH   = 40e-9
READ_LENGTH  = 2e-9
# A differential current pulse from coil_n into coil_p, a quarter of a tank
# period wide. Its peak is read over one tank period from its start, because
# a tank that starts doubles its swing about every 0.25 ns at tt.
KICK_AT      = 1e-9
KICK_EDGE    = 10e-12
KICK_WIDTH   = 40e-12
KICK_CURRENT = 0.6e-3
KICK_READ    = (KICK_AT, KICK_AT + 0.2e-9)
WORKERS      = 3
# The coarse and fine codes out of reset, and every unit closed
CODES        = {"reset": (0, 31), "full": (63, 63)}
# A max or min measure that fails reads 0 at 0 s, outside its window
AT_MARGIN    = 1e-12

# The corner's resistor and capacitor files in the header, and the kit's
# typical ones that replace them
PASSIVE_FILES = (
    (re.compile(r"\bparameters_res_(high|low|nom)\.spice"), "parameters_res_nom.spice"),
    (re.compile(r"\bparameters_cap_(high|low|nom)\.spice"), "parameters_cap_nom.spice"),
    (re.compile(r"\bres_(high|low|typical)__cap_(high|low|typical)\.spice"), "res_typical__cap_typical.spice"),
    (re.compile(r"\bres_(high|low|typical)__cap_(high|low|typical)__lin\.spice"),
     "res_typical__cap_typical__lin.spice"),
)


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------
def typical_header(text):
    """The header with the kit's typical resistor and capacitor files in
    place of the corner's. A header that does not include each of them on
    exactly one line is refused, so that it cannot pass as typical."""
    lines = text.splitlines(keepends=True)
    for pattern, typical in PASSIVE_FILES:
        found = [index for index, line in enumerate(lines)
                 if line.lower().startswith(".include") and pattern.search(line)]
        if len(found) != 1:
            raise SimulationError(f"the header includes {pattern.pattern} on {len(found)} lines, not one")
        lines[found[0]] = pattern.sub(typical, lines[found[0]])
    return "".join(lines)


def headers(header):
    """The header of each set of passives: the corner's, and the typical
    one written beside it when the corner's passives are not typical."""
    text = Path(header).read_text()
    typical = typical_header(text)
    if typical == text:
        return {"": Path(header)}
    path = Path(header).with_name("header_typical.spice")
    path.write_text("* the corner's header with the kit's typical resistors and capacitors\n" + typical)
    return {"": Path(header), "_typical": path}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def control():
    late = RUN_LENGTH - READ_LENGTH
    return ["run",
            "let vd = v(coil_p) - v(coil_n)",
            f"meas tran late_max max vd from={late:.4e} to={RUN_LENGTH:.4e}",
            f"meas tran late_min min vd from={late:.4e} to={RUN_LENGTH:.4e}",
            f"meas tran kick_max max vd from={KICK_READ[0]:.4e} to={KICK_READ[1]:.4e}",
            f"meas tran kick_min min vd from={KICK_READ[0]:.4e} to={KICK_READ[1]:.4e}",
            "let amplitude_v = (late_max - late_min)/2",
            "let kick_v = (kick_max - kick_min)/2",
            "echo \"amplitude_v = $&amplitude_v\"",
            "echo \"kick_v = $&kick_v\"",
            "rusage time",
            "wrdata waves.txt {saved}"]


def start_deck(header, netlist, root, codes):
    """The whole IP from its DC operating point, as the logic leaves the
    analog blocks in the sequencer's BIAS state, with a small kick into the
    tank at KICK_AT."""
    # BIAS state (rtl/sequencer.sv): PD low, PRESET high, FB high, EN, DZEN,
    # DZWIDE and DZCLR low. The divider request stays high from reset through
    # BIAS, so DRST stays high (rtl/divider_release.sv). FB high with DZEN low
    # is deck()'s fallback setting. PRESET falls only after the run.
    # The reference's first edge starts at REF_EDGE, since an edge at 0 would
    # repeat the generator's first point, which ngspice takes as a
    # non-increasing PWL.
    kick = ["* differential kick into the tank",
            f"ikick coil_n coil_p pulse(0 {KICK_CURRENT:.4e} {KICK_AT:.4e} {KICK_EDGE:.4e} {KICK_EDGE:.4e} "
            f"{KICK_WIDTH:.4e} 1)"]
    text, _ = deck(header, netlist, root, codes, RUN_LENGTH, preset=RUN_LENGTH, ref_start=REF_EDGE, fallback=True,
                   warm=False, dzwide=False, clear=False, stimulus=kick, control=control())
    return text


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def read_log(path):
    """Amplitude over the last READ_LENGTH, the kick's peak and the CPU
    seconds of one run's log. Each measure must appear once with its time
    inside its window."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"no run log: {error}") from None
    late = (RUN_LENGTH - READ_LENGTH, RUN_LENGTH)
    windows = {"late_max": late, "late_min": late, "kick_max": KICK_READ, "kick_min": KICK_READ}
    measures = {}
    for name, (start, stop) in windows.items():
        found = re.findall(rf"(?m)^{name}\s+=\s+(\S+)\s+at=\s+(\S+)\s*$", text)
        if len(found) != 1:
            raise SimulationError(f"{path}: measure {name} appears {len(found)} times, not once")
        try:
            value, time = (float(word) for word in found[0])
        except ValueError:
            raise SimulationError(f"{path}: measure {name} reads {found[0]}") from None
        if not (np.isfinite(value) and start - AT_MARGIN <= time <= stop + AT_MARGIN):
            raise SimulationError(f"{path}: measure {name} failed, {value} at {time} s")
        measures[name] = value

    figures = {}
    for name, pattern in (("amplitude_v", r"^amplitude_v = (\S+)\s*$"), ("kick_v", r"^kick_v = (\S+)\s*$"),
                          ("cpu_s", r"^Total analysis time \(seconds\) = (\S+)\s*$")):
        found = re.findall(rf"(?m){pattern}", text)
        if len(found) != 1:
            raise SimulationError(f"{path}: {name} appears {len(found)} times, not once")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise SimulationError(f"{path}: {name} reads {found[0]!r}") from None
        if not (np.isfinite(figures[name]) and figures[name] >= 0):
            raise SimulationError(f"{path}: {name} reads {found[0]}")

    # Half the peak-to-peak of each window, as the deck works it out
    for name, prefix in (("amplitude_v", "late"), ("kick_v", "kick")):
        half = (measures[f"{prefix}_max"] - measures[f"{prefix}_min"]) / 2
        if not np.isclose(figures[name], half, rtol=1e-4, atol=1e-8):
            raise SimulationError(f"{path}: {name} reads {figures[name]}, half the measured peak-to-peak is {half}")
    return figures


def worst(runs):
    """The printed figures from each run's figures, by run name: the
    smallest amplitude and kick over the runs, then each run's own."""
    if not runs:
        raise SimulationError("no runs to judge")
    found = {"amplitude_v": min(figures["amplitude_v"] for figures in runs.values()),
             "kick_v": min(figures["kick_v"] for figures in runs.values())}
    for name, figures in runs.items():
        found[f"amplitude_{name}_v"] = figures["amplitude_v"]
        found[f"kick_{name}_v"] = figures["kick_v"]
        found[f"cpu_{name}_s"] = figures["cpu_s"]
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def start_run(header, netlist, root, folder, name, codes):
    run(start_deck(header, netlist, root, codes), folder / name, name)
    return read_log(folder / name / f"{name}.log")


def starts(header, netlist, root, folder):
    """The printed figures of every run. Where the corner's passives are
    typical, the typical figures are those of the corner's own runs."""
    passives = headers(header)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {f"{case}{suffix}": pool.submit(start_run, path, netlist, root, folder, f"{case}{suffix}", codes)
                for suffix, path in passives.items() for case, codes in CODES.items()}
        found = worst({name: job.result() for name, job in jobs.items()})
    if "_typical" not in passives:
        for case in CODES:
            found[f"amplitude_{case}_typical_v"] = found[f"amplitude_{case}_v"]
            found[f"kick_{case}_typical_v"] = found[f"kick_{case}_v"]
    return found


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for name, value in starts(header, netlist, Path.cwd().resolve(), folder).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
