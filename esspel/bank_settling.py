# ==============================================================================
# bank_settling.py              Bank capacitance settling fitted to step twins
# ==============================================================================
# A step's lagging part moves the edges by -s * share * tau * (1 - exp(-t / tau))
# against the line at the final frequency, where s is the part's final delay
# slope. A carry is its coarse part plus CARRY - 1 fine units.
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

KERNELS = ("coarse_close", "coarse_open", "fine_close", "fine_open")
STEPS   = ("carry_up", "carry_down", "fine_up", "fine_down", "coarse")
TABLE   = Path(__file__).resolve().parents[1] / "model" / "bank_settling.json"
# Time constants searched, one kernel at a time, for ROUNDS rounds
TAUS    = np.geomspace(0.05e-9, 200e-9, 60)
ROUNDS  = 4
CARRY   = re.compile(r"^carry_units\s*=\s*(\d+)\s*$", re.MULTILINE)
# The range of each kernel value, as (low, high, low allowed), that both the
# table and the loop model's parameter set accept
LIMITS  = {f"{kernel}_{value}": limits for kernel in KERNELS
           for value, limits in (("share", (-10.0, 10.0, True)), ("tau_ns", (0.0, 1000.0, False)))}


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
def step_parts(slopes, carry):
    """Each step as (kernel, final delay slope of that part) pairs. The
    coarse step closes a coarse unit, the fine step down opens a fine unit
    and the fine step up closes one; a carry down opens the coarse unit that
    a carry up closes."""
    coarse, opening, closing = slopes["coarse"], slopes["fine_down"], slopes["fine_up"]
    return {"carry_up":   [("coarse_close", coarse), ("fine_open", (carry - 1) * opening)],
            "carry_down": [("coarse_open", -coarse), ("fine_close", (carry - 1) * closing)],
            "fine_up":    [("fine_close", closing)],
            "fine_down":  [("fine_open", opening)],
            "coarse":     [("coarse_close", coarse)]}


def lag(time, slope, tau):
    """Edge delay against the final line of a part with unit lag area (1 s)."""
    return -slope * (1.0 - np.exp(-np.asarray(time, dtype=float) / tau))


def predict(kernels, steps, carry):
    """Each step's delay against its final line (s) from `kernels` (share
    and tau in ns for each of KERNELS), on the steps' own time axes and
    slopes. `steps` maps each of STEPS to a dict with "slope" and "curve"
    (time after the step and measured delay, s)."""
    parts = step_parts({name: steps[name]["slope"] for name in STEPS}, carry)
    found = {}
    for name in STEPS:
        time = steps[name]["curve"][0]
        found[name] = sum(lag(time, slope, kernels[f"{kernel}_tau_ns"] * 1e-9)
                          * kernels[f"{kernel}_share"] * kernels[f"{kernel}_tau_ns"] * 1e-9
                          for kernel, slope in parts[name])
    return found


def largest_gap(first, second):
    """Largest difference (s) between two sets of curves over every step."""
    return max(float(np.max(np.abs(np.asarray(first[name]) - np.asarray(second[name])))) for name in STEPS)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def _design(steps, parts, taus):
    columns, measured = [], []
    for name in STEPS:
        time, delay = steps[name]["curve"]
        block = np.zeros((len(time), len(KERNELS)))
        for kernel, slope in parts[name]:
            block[:, KERNELS.index(kernel)] += lag(time, slope, taus[kernel])
        columns.append(block)
        measured.append(np.asarray(delay, dtype=float))
    return np.vstack(columns), np.concatenate(measured)


def _solve(steps, parts, taus):
    design, measured = _design(steps, parts, taus)
    areas = np.linalg.lstsq(design, measured, rcond=None)[0]
    return areas, float(np.sum((design @ areas - measured) ** 2))


def fit(steps, carry):
    """Share and time constant of each kernel, by least squares over the
    five steps' curves: the lag areas are linear for given time constants,
    which are searched on TAUS one kernel at a time."""
    for name in STEPS:
        time, delay = steps[name]["curve"]
        if len(time) < 2 or len(time) != len(delay) or not np.all(np.isfinite(delay)):
            raise ValueError(f"the {name} step has no usable curve")
    parts = step_parts({name: steps[name]["slope"] for name in STEPS}, carry)
    taus = {kernel: TAUS[len(TAUS) // 2] for kernel in KERNELS}
    for _ in range(ROUNDS):
        for kernel in KERNELS:
            residuals = [_solve(steps, parts, dict(taus, **{kernel: tau}))[1] for tau in TAUS]
            taus[kernel] = float(TAUS[int(np.argmin(residuals))])
    areas, _ = _solve(steps, parts, taus)
    kernels = {}
    for kernel, area in zip(KERNELS, areas):
        kernels[f"{kernel}_share"] = float(area / taus[kernel])
        kernels[f"{kernel}_tau_ns"] = taus[kernel] * 1e9
    return kernels


def figures(steps, carry, table=None, corner=None):
    """The fitted kernels, the fit's largest gap from the measured curves and,
    with a table, the largest gap between the table's curves at `corner`
    and the fit's, all in ps where they are times."""
    kernels = fit(steps, carry)
    fitted = predict(kernels, steps, carry)
    measured = {name: steps[name]["curve"][1] for name in STEPS}
    found = {f"settle_{name}": value for name, value in kernels.items()}
    found["settling_fit_gap_ps"] = largest_gap(fitted, measured) * 1e12
    if table is not None:
        found["settling_table_gap_ps"] = largest_gap(predict(corner_kernels(table, corner), steps, carry),
                                                     fitted) * 1e12
    return kernels, found


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def check_kernels(kernels, where):
    """A copy of one corner's kernels, every value a finite number inside
    LIMITS (every tau positive)."""
    if not isinstance(kernels, dict):
        raise ValueError(f"{where} is not a table of kernels")
    if set(kernels) != set(LIMITS):
        raise ValueError(f"{where} must hold exactly {', '.join(sorted(LIMITS))}")
    checked = {}
    for name, value in kernels.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"{where}: {name} is not a finite number")
        low, high, low_allowed = LIMITS[name]
        if name.endswith("_tau_ns") and not value > 0:
            raise ValueError(f"{where}: {name} must be positive")
        if value < low or (value == low and not low_allowed) or value > high:
            raise ValueError(f"{where}: {name} = {value} is outside {low:g} to {high:g}")
        checked[name] = float(value)
    return checked


def read_table(path=TABLE):
    with open(path) as handle:
        table = json.load(handle)
    if not isinstance(table, dict) or not isinstance(table.get("corners"), dict) or not table["corners"]:
        raise ValueError(f"{path} has no corners")
    return table


def corner_kernels(table, corner):
    if corner not in table["corners"]:
        raise ValueError(f"the bank settling table has no corner {corner}")
    return check_kernels(table["corners"][corner], f"corner {corner} of the bank settling table")


def carry_units(log_text):
    """CARRY as the bank_step bench printed it."""
    found = CARRY.findall(log_text)
    if len(found) != 1:
        raise ValueError("the bench log gives no single carry_units line")
    return int(found[0])


def fit_folder(folder):
    """The kernels fitted to one corner's bank_step run folder: its twins'
    wave files and the carry that its log printed."""
    # bank_step imports this module, so it is imported here
    from esspel import bank_step

    folder = Path(folder)
    carry = carry_units((folder / "command.log").read_text())
    steps = {name: bank_step.twin_from_files(folder / held / "wave.txt", folder / name / "wave.txt")
             for name, held in bank_step.TWIN_PAIRS.items()}
    return fit(steps, carry)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the model's bank settling table from bank_step runs")
    parser.add_argument("--run", required=True, help="the run that made the folders, as the table names it")
    parser.add_argument("folders", nargs="+", type=Path, help="bank_step run folders, one a corner, named by corner")
    options = parser.parse_args(arguments)
    corners = {folder.name: fit_folder(folder) for folder in options.folders}
    table = {"generated": "written by python3 -m esspel.bank_settling (make settling); do not edit",
             "run": options.run,
             "corners": {corner: {name: round(value, 6) for name, value in kernels.items()}
                         for corner, kernels in corners.items()}}
    json.dump(table, sys.stdout, indent=4)
    sys.stdout.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
