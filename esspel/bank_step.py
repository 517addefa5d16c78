# ==============================================================================
# bank_step.py                  Open-loop phase excursion of bank code steps
# ==============================================================================
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from esspel import bank_settling, edges, oscillator
from esspel.deck import (F_TARGET, MAX_STEP, REF_EDGE, SimulationError, carry_down, carry_up, kit_cell, level_source,
                         oscillator_lines, run, thermometer)

UNITS        = 63
FINE_TOP     = 63
# Twins run from the held start for STEP_AT, then over WINDOW after the step.
# The final frequency is fitted from FIT_FROM after the step to the window's end.
STEP_AT      = 10e-9
WINDOW       = 100e-9
FIT_FROM     = 60e-9
STOP_MARGIN  = 1e-9
# The twins' difference cancels the time step's common phase error, but not
# all of it: at 12 steps a cycle (16.7 ps) the carry down and the fine step
# up from the start with every fine unit open read 16.8 and 4.8 ps at tt,
# against 7.2 and 1.0 ps at 20 steps a cycle, and the run took no less CPU.
# So twins and fine probes run at 20 steps a cycle; the coarse probes that
# place the codes keep MAX_STEP.
TWIN_STEP    = 10e-12
PROBE_STEP   = TWIN_STEP
# The twins share every deck line and time point up to the step, so their
# edges must agree there to well under this.
START_SPREAD = 0.05e-12
FIT_EDGES    = 20
# A step has settled once the edge delay stays this close to its final line
SETTLED      = 0.5e-12
WORKERS      = 2


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def line_levels(codes):
    """Each code line's level (1 closes its unit) for a (coarse, fine) pair."""
    coarse, fine = codes
    return {(bank, unit): int(closed) for bank, code in (("c", coarse), ("f", fine))
            for unit, closed in enumerate(thermometer(code, UNITS))}


def drivers(start, ends):
    """Code lines grouped by their levels at the start and at every end, one
    driver a group, so that every twin from one start has the same deck."""
    before = line_levels(start)
    after = [line_levels(end) for end in ends]
    groups = {}
    for line in before:
        signature = (line[0], before[line], *(levels[line] for levels in after))
        groups.setdefault(signature, []).append(line)
    return groups


def driver_lines(groups, step, step_at):
    """One kit inverter a group, fed at the opposite level. The group that
    moves in step `step` (None holds every group) changes at `step_at` with
    a REF_EDGE edge; every moving group keeps the same breakpoints in every
    twin, so the held twin takes the same time points up to the step."""
    lines, nodes = [], {}
    for index, (signature, members) in enumerate(sorted(groups.items())):
        bank, first, *lasts = signature
        node = f"code{index}"
        if all(last == first for last in lasts):
            source = f"dc {{vdd*{1 - first}}}"
        else:
            last = first if step is None else lasts[step]
            source = (f"pwl(0 {{vdd*{1 - first}}} {step_at:.4e} {{vdd*{1 - first}}} "
                      f"{step_at + REF_EDGE:.4e} {{vdd*{1 - last}}})")
        lines += [f"vdrive_{node} drive_{node} 0 {source}",
                  f"xdrive_{node} drive_{node} 0 0 vddlogic vddlogic {node} sky130_fd_sc_hd__inv_1"]
        nodes.update({line: node for line in members})
    return lines, nodes


def step_deck(header, netlist, root, start, ends, step, stop, max_step, wave):
    """The oscillator with its bias, coil and the tank loads of the IP, its
    code lines held at `start` and, unless `step` is None, moved to
    ends[step] at STEP_AT. VTUNE is held at half the supply."""
    driven, nodes = driver_lines(drivers(start, ends), step, STEP_AT)
    coarse_nodes, fine_nodes = ([nodes[(bank, unit)] for unit in range(UNITS)] for bank in ("c", "f"))
    lines = ["Esspel bank steps",
             f".include {header}", f".include {netlist}",
             *oscillator_lines(root, netlist, coarse_nodes, fine_nodes), f".include {root}/benches/coil.spice",
             kit_cell("sky130_fd_sc_hd__inv_1", Path(netlist).read_text())]

    lines += ["* supplies and bias", "vdd vdd 0 {vdd}", "vlogic vddlogic 0 {vdd}",
              *level_source("PD"), "xbias vdd 0 pd nb pb bias_cgm"]

    lines += ["* code lines", *driven]

    # The rails stand before the code lines, which take ports 7 to 132.
    code_nodes = coarse_nodes + fine_nodes
    lines += ["* oscillator and coil", "xvco tp tn vtune vdd 0 pb"]
    lines += ["+ " + " ".join(code_nodes[index:index + 16]) for index in range(0, len(code_nodes), 16)]
    lines += ["+ vco", "xcoil tp tn 0 coil"]

    lines += oscillator.tank_loads(root, level_source("SCLK"))

    lines += ["* tuning voltage", "vtune vtune 0 {vdd/2}"]

    lines += ["* tank held about its running common mode",
              oscillator.held_start(),
              ".save v(tp) v(tn)",
              ".options method=trap klu gminsteps=0",
              f".tran {max_step:.3e} {stop:.4e} 0 {max_step:.3e}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "run", f"wrdata {wave} v(tp) v(tn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Edge statistics
# ------------------------------------------------------------------------------
def read_edges(path):
    """Rising zero crossings of TP-TN in a twin's wave file."""
    time, tp, tn = edges.read_table(path, ["time", "v(tp)", "v(tn)"])
    return time, tp, tn, edges.crossings(time, tp - tn)


def twin_step(held, stepped, step_at=STEP_AT, window=WINDOW, fit_from=FIT_FROM):
    """The stepped twin against the held one, from their rising edges: the
    final step in 1/f^2 (s^2), the held twin's final frequency, and the
    largest departure in seconds of the edge delay from the line through
    the step instant at the final frequency difference."""
    held, stepped = np.asarray(held, dtype=float), np.asarray(stepped, dtype=float)
    count = min(len(held), len(stepped))
    held, stepped = held[:count], stepped[:count]
    if count == 0 or held[-1] < step_at + window:
        raise edges.WaveformError(f"the twins' edges end before {(step_at + window) * 1e9:.1f} ns")

    before = held < step_at
    if np.count_nonzero(before) < 2:
        raise edges.WaveformError("fewer than two edges before the step")
    spread = float(np.max(np.abs(stepped[before] - held[before])))
    if spread > START_SPREAD:
        raise edges.WaveformError(f"the twins differ by {spread * 1e12:.3f} ps before the step")

    delay = stepped - held
    inside = (held >= step_at) & (held <= step_at + window)
    late = inside & (held >= step_at + fit_from)
    if np.count_nonzero(late) < FIT_EDGES:
        raise edges.WaveformError(f"{np.count_nonzero(late)} edges in the fit window, {FIT_EDGES} needed")
    slope, offset = np.polyfit(held[late] - step_at, delay[late], 1)
    frequency = (np.count_nonzero(late) - 1) / (held[late][-1] - held[late][0])

    # Edge n of the stepped twin comes at t_n (1 + slope), so its period is (1 + slope) times the held one's.
    inverse_square = ((1 + slope) ** 2 - 1) / frequency ** 2
    excursion = float(np.max(np.abs(delay[inside] - slope * (held[inside] - step_at))))
    # Settling: the last edge after the step that lies off the fitted final line
    away = held[inside][np.abs(delay[inside] - slope * (held[inside] - step_at) - offset) > SETTLED]
    settle = float(away[-1] - step_at) if len(away) else 0.0
    curve = (held[inside] - step_at, delay[inside] - slope * (held[inside] - step_at))
    return {"inverse_square": float(inverse_square), "frequency": float(frequency), "excursion": excursion,
            "settle": settle, "slope": float(slope), "curve": curve}


def twin_from_files(held_path, stepped_path):
    """Reads both twins, checks that each tank holds its swing over the fit
    window, and compares their edges."""
    found = []
    for path in (held_path, stepped_path):
        time, tp, tn, rising = read_edges(path)
        oscillator.measure(str(path), time, tp, tn, STEP_AT + FIT_FROM, FIT_EDGES)
        found.append(rising)
    return twin_step(*found)


def step_at_target(inverse_square, frequency=None):
    """A step in 1/f^2 as a frequency step in Hz at `frequency`, F_TARGET by
    default, by the LC law; positive where the tank speeds up."""
    return -0.5 * (F_TARGET if frequency is None else frequency) ** 3 * inverse_square


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def carry_units(coarse_step, fine_step):
    """Fine units that one coarse step is worth, as the host writes it."""
    if not (np.isfinite(coarse_step) and np.isfinite(fine_step)) or fine_step == 0:
        raise ValueError(f"a carry needs finite steps, not {coarse_step} and {fine_step}")
    return int(max(1, min(UNITS, round(abs(coarse_step / fine_step)))))


def figures(steps):
    """The printed figures from each step's twin comparison. `steps` maps
    carry_up, carry_down, fine_up, fine_down and coarse to the results of
    twin_step."""
    fine_unit = np.mean([abs(steps[name]["inverse_square"]) for name in ("fine_up", "fine_down")])
    if not fine_unit > 0:
        raise ValueError("the fine steps moved the tank by nothing")
    found = {f"{name}_excursion_ps": steps[name]["excursion"] * 1e12 for name in bank_settling.STEPS}
    # Band search's settling wait is judged against the coarse step's
    found.update({f"{name}_settle_ns": steps[name]["settle"] * 1e9 for name in bank_settling.STEPS})
    # The carry's net step from the twins' final slopes, beside the settled
    # probes of the bank_carry bench, which the row reads
    for name in ("carry_up", "carry_down"):
        found[f"{name}_final_units"] = -steps[name]["inverse_square"] / fine_unit
    found["carry_excursion_ps"] = max(found["carry_up_excursion_ps"], found["carry_down_excursion_ps"])
    found["fine_excursion_ps"] = max(found["fine_up_excursion_ps"], found["fine_down_excursion_ps"])
    found["fine_step_mhz"] = step_at_target(-fine_unit) / 1e6
    found["coarse_step_mhz"] = step_at_target(steps["coarse"]["inverse_square"]) / 1e6
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def probe(header, netlist, root, folder, name, codes, max_step):
    wave = Path(folder) / name / "probe.txt"
    run(step_deck(header, netlist, root, codes, [], None, oscillator.PROBE_STOP, max_step, "probe.txt"),
        wave.parent, name)
    return oscillator.read_probe(wave)


def twin(header, netlist, root, folder, name, start, ends, step):
    run(step_deck(header, netlist, root, start, ends, step, STEP_AT + WINDOW + STOP_MARGIN, TWIN_STEP, "wave.txt"),
        Path(folder) / name, name)
    return Path(folder) / name / "wave.txt"


def codes_at_target(header, netlist, root, folder, pool):
    """The coarse code c that reaches F_TARGET by the LC law, from two probes
    at MAX_STEP, and the carry's worth in fine units, from the coarse step
    over those probes' codes and the fine step over the whole fine bank."""
    low, high = oscillator.COARSE_PROBES
    jobs = {"coarse_low":  (low, oscillator.FINE_MID, MAX_STEP),
            "coarse_high": (high, oscillator.FINE_MID, MAX_STEP),
            # Steps are taken in 1/f^2, where trap's frequency warping at a
            # long time step adds a near constant, so these run at PROBE_STEP.
            "fine_empty":  (low, 0, PROBE_STEP),
            "fine_full":   (low, FINE_TOP, PROBE_STEP)}
    runs = {name: pool.submit(probe, header, netlist, root, folder, name, (coarse, fine), max_step)
            for name, (coarse, fine, max_step) in jobs.items()}
    found = {name: job.result() for name, job in runs.items()}

    coarse = min(oscillator.coarse_code(found["coarse_low"], found["coarse_high"]), UNITS - 1)
    coarse_step = oscillator.code_step(found["coarse_low"], found["coarse_high"])
    fine_square = (found["fine_full"]["frequency"] ** -2 - found["fine_empty"]["frequency"] ** -2) / FINE_TOP
    return coarse, carry_units(coarse_step, step_at_target(fine_square)), fine_square


# Each stepped twin and the held twin it starts beside
TWIN_PAIRS = {"carry_up": "held_top", "fine_down": "held_top", "coarse": "held_top",
              "carry_down": "held_bottom", "fine_up": "held_bottom"}


def step_plan(coarse, carry):
    """The two held starts, each with the steps taken from it."""
    return {"held_top":    ((coarse, FINE_TOP), {"carry_up": carry_up((coarse, FINE_TOP), carry),
                                                 "fine_down": (coarse, FINE_TOP - 1),
                                                 "coarse": (coarse + 1, FINE_TOP)}),
            "held_bottom": ((coarse + 1, 0), {"carry_down": carry_down((coarse + 1, 0), carry),
                                              "fine_up": (coarse + 1, 1)})}


def bank_steps(header, netlist, root, folder, table=None, corner=None):
    """Every figure of the bench. The settling fit is compared with the
    model's table at `corner` when a table is given."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        coarse, carry, _ = codes_at_target(header, netlist, root, folder / "probes", pool)

        waves = {}
        for held, (start, steps) in step_plan(coarse, carry).items():
            ends = list(steps.values())
            waves[held] = pool.submit(twin, header, netlist, root, folder, held, start, ends, None)
            for index, name in enumerate(steps):
                waves[name] = pool.submit(twin, header, netlist, root, folder, name, start, ends, index)
        waves = {name: job.result() for name, job in waves.items()}

    steps = {name: twin_from_files(waves[held], waves[name]) for name, held in TWIN_PAIRS.items()}
    _, settling = bank_settling.figures(steps, carry, table, corner)
    return {"coarse_code": coarse, "carry_units": carry, **figures(steps), **settling}


def show(found):
    """Prints each figure as signoff reads it: codes whole, the rest to four places."""
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.4f}")


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    # Without the model's table the bench still runs, and its row fails for want of the gap
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        table = bank_settling.read_table()
        bank_settling.corner_kernels(table, corner)
    except (OSError, ValueError) as error:
        print(f"bank_step: no bank settling table ({error})", file=sys.stderr)
        table = None
    show(bank_steps(header, netlist, Path.cwd().resolve(), folder, table, corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
