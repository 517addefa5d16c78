# ==============================================================================
# divider_noise.py              Divided-edge jitter from held-edge noise runs
# ==============================================================================
import math
from pathlib import Path

import numpy as np

from esspel import deck, edges
from esspel.jitter import BudgetError, read_noise, _includes

BOLTZMANN      = 1.380649e-23
TANK_FREQUENCY = deck.F_TARGET
# The tank drives the divider through 25 Ohm a side, as in the divider path bench
TANK_SOURCE    = 25.0
STEP           = 1e-12
STOP           = 16e-9
NOISE_SWEEP    = "dec 10 1e3 1e12"

# Nodes whose state the divider carries from one edge to the next. All are
# held in an edge's noise run except the edge's own node; the nodes inside a
# stack, a tail or the converter's mirrors are left free.
HELD = {
    "tank_p":    "tank_p",
    "tank_n":    "tank_n",
    "master1_p": "xdivider.master1_p",
    "master1_n": "xdivider.master1_n",
    "slave1_p":  "xdivider.slave1_p",
    "slave1_n":  "xdivider.slave1_n",
    "master2_p": "xdivider.master2_p",
    "master2_n": "xdivider.master2_n",
    "div_p":     "div_p",
    "div_n":     "div_n",
    "sum":       "xconvert.sum",
    "div4":      "div4",
    "x1":        "xload.x1",
    "y1":        "xload.y1",
    "half":      "xload.half",
    "x2":        "xload.x2",
    "y2":        "xload.y2",
    "quarter":   "xload.quarter",
    "x3":        "xload.x3",
    "y3":        "xload.y3",
    "div":       "div",
}
# The edges that carry a tank edge to a rising divided edge, first to last;
# a pair is a differential edge
CHAIN = [("slave1_p", "slave1_n"), ("div_p", "div_n"), ("sum",), ("div4",), ("y1",), ("half",),
         ("y2",), ("quarter",), ("y3",), ("div",)]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def _path(header, netlist, root, title):
    lines = _includes(header, netlist, root, title)
    lines += ["* supplies",
              "vdd      vdd      0  {vdd}",
              "* divide-by-4, converter, divide-by-8 and the PFD as in the IP",
              "xdivider tank_p tank_n div_p div_n vdd 0 0 cml_div4",
              "xconvert div_p div_n div4 vdd 0 d2s",
              "vrun     rst      0  0",
              "xload    div4 rst div vdd 0 tspc_div8",
              "xpfd     ref div up dn vdd 0 pfd"]
    return lines


def transient_deck(header, netlist, root, amplitude, common, step=STEP, stop=STOP):
    """The divider path on a sine tank of the given differential peak and common mode."""
    lines = _path(header, netlist, root, "Esspel divider path edges")
    lines += ["* tank through its source resistance, REF held low",
              f"vtank_p  tank_p_source 0  sin({common:.5f} {amplitude / 2:.5f} {TANK_FREQUENCY:.6g})",
              f"vtank_n  tank_n_source 0  sin({common:.5f} {-amplitude / 2:.5f} {TANK_FREQUENCY:.6g})",
              f"rtank_p  tank_p_source tank_p  {TANK_SOURCE:g}",
              f"rtank_n  tank_n_source tank_n  {TANK_SOURCE:g}",
              "vref     ref      0  0",
              "* A matched divider can rest at its metastable point, so both masters start set",
              ".ic v(xdivider.master1_p)={vdd} v(xdivider.master1_n)={vdd-0.4}",
              ".ic v(xdivider.master2_p)={vdd} v(xdivider.master2_n)={vdd-0.4}"]
    saved = " ".join(f"v({node})" for node in HELD.values())
    return "\n".join(lines + [
        ".options method=trap",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        f"wrdata waves.txt {saved}",
        ".endc", ".end"]) + "\n"


def edge_deck(header, netlist, root, held, edge):
    """Every held node at its value at the edge's crossing, and the edge's own
    node (or pair) held by sources whose currents are sensed in ohms: the
    current that charges it in the op, and its noise."""
    lines = _path(header, netlist, root, f"Esspel divider edge {'-'.join(edge)}")
    lines.append("* state at the crossing")
    lines += [f"vhold_{name:<9} {HELD[name]} 0 {value:.6f}" for name, value in held.items() if name not in edge]
    lines.append("vref     ref      0  dc 0 ac 1")
    lines.append("* edge held, its current sensed")
    if len(edge) == 1:
        lines += [f"vsense   {HELD[edge[0]]} 0 {held[edge[0]]:.6f}", "hsense   sense 0 vsense 1"]
    else:
        p, n = edge
        lines += [f"vsense_p {HELD[p]} 0 {held[p]:.6f}", f"vsense_n {HELD[n]} 0 {held[n]:.6f}",
                  "hsense_p sense_p 0 vsense_p 1", "hsense_n sense_n 0 vsense_n 1",
                  "esense   sense 0 sense_p sense_n 1"]
    # KLU breaks .noise, so the deck keeps the default sparse solver
    return "\n".join(lines + [
        ".options gminsteps=0",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "op", "let current = v(sense)", "echo \"edge_current = $&current\"",
        f"noise v(sense) vref {NOISE_SWEEP} 1", "setplot noise1", "wrdata noise.txt all",
        ".endc", ".end"]) + "\n"


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
def read_waves(path):
    names = ["time"] + [f"v({node})" for node in HELD.values()]
    try:
        columns = edges.read_table(path, names)
    except edges.WaveformError as error:
        raise BudgetError(str(error)) from None
    return columns[0], dict(zip(HELD, columns[1:]))


def _signal(waves, edge):
    return waves[edge[0]] - waves[edge[1]] if len(edge) == 2 else waves[edge[0]]


def chain_edges(time, waves, settled=None):
    """The crossings of the chain that leads to the last rising divided edge
    in the second half of the record, traced back from it. Each edge is the
    last crossing of its node before the crossing that it drives. Returns,
    for each edge, its crossing time, the slope there (V/s), its level and
    its swing."""
    settled = time[-1] / 2 if settled is None else settled
    late = time >= settled
    found = []
    before = math.inf
    for edge in reversed(CHAIN):
        value = _signal(waves, edge)
        low, high = float(np.min(value[late])), float(np.max(value[late]))
        level = 0.0 if len(edge) == 2 else (low + high) / 2
        times = edges.crossings(time, value, level)
        if edge != CHAIN[-1]:
            times = np.sort(np.concatenate([times, edges.crossings(time, value, level, rising=False)]))
        times = times[(times >= settled) & (times < before)]
        if len(times) == 0:
            raise BudgetError(f"no crossing of {'-'.join(edge)} after {settled * 1e9:.2f} ns leads the divided edge")
        at = float(times[-1])
        slope = float(np.interp(at, time, np.gradient(value, time)))
        if slope == 0.0 or high - low <= 0.0:
            raise BudgetError(f"the edge of {'-'.join(edge)} does not move")
        found.append({"edge": edge, "time": at, "slope": slope, "level": level, "swing": high - low})
        before = at
    return found[::-1]


def held_state(time, waves, at):
    return {name: float(np.interp(at, time, value)) for name, value in waves.items()}


# ------------------------------------------------------------------------------
# Jitter of one edge
# ------------------------------------------------------------------------------
def check_edge(slope, swing, current):
    values = (slope, swing, current)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise BudgetError("an edge's slope, swing and current must be finite numbers")
    if slope == 0.0 or current == 0.0 or swing <= 0.0:
        raise BudgetError("an edge needs a slope, a current and a swing")
    return abs(slope), swing, abs(current)


def start_variance(slope, current, pair, temperature_c):
    """Variance in s^2 of the crossing from the kT/C noise that the node (each
    side of a pair) holds at rest, with C = I/slope."""
    slope, _, current = check_edge(slope, 1.0, current)
    capacitance = current / slope
    return (2 if pair else 1) * BOLTZMANN * (temperature_c + 273.15) / capacitance / slope ** 2


def ramp_time(slope, swing):
    """The time from rest to the crossing at the crossing's slope."""
    slope, swing, _ = check_edge(slope, swing, 1.0)
    return swing / (2 * slope)


def edge_spectrum(offsets, frequency, density, ramp, current, start, reference=deck.F_REF):
    """One-sided density in s^2/Hz of an edge's time, sampled once a reference
    period, at the offsets.

    The noise current (one-sided density in A^2/Hz over `frequency`) adds
    its charge over the ramp, so the crossing moves by the current's mean
    over the ramp times ramp/current, which filters the density by
    (ramp/current)^2 sinc^2(f ramp). Sampling folds every multiple of the
    reference onto the offsets. The start variance is white.
    """
    offsets, frequency, density = (np.asarray(value, dtype=float) for value in (offsets, frequency, density))
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise BudgetError("an edge's noise needs matching frequency and density columns")
    if np.any(density < 0.0) or frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise BudgetError("an edge's noise must be a positive density over increasing frequency")
    if offsets[0] < frequency[0] or offsets[-1] > frequency[-1]:
        raise BudgetError("the offsets lie outside the edge's noise run")
    if not (math.isfinite(ramp) and ramp > 0.0 and math.isfinite(current) and current != 0.0 and start >= 0.0):
        raise BudgetError("an edge needs a positive ramp, a current and a start variance")

    folds = np.arange(-math.floor(frequency[-1] / reference), math.floor(frequency[-1] / reference) + 1)
    shifted = np.abs(offsets[:, None] + folds[None, :] * reference)
    inside = (shifted >= frequency[0]) & (shifted <= frequency[-1])
    level = np.exp(np.interp(np.log(np.where(inside, shifted, frequency[0])), np.log(frequency),
                             np.log(np.maximum(density, 1e-300))))
    folded = np.sum(np.where(inside, level * np.sinc(shifted * ramp) ** 2, 0.0), axis=1)
    return 2 * start / reference + (ramp / current) ** 2 * folded


def edge_variance(frequency, density, ramp, current, start):
    """Variance in s^2 of one edge's time, before sampling."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    weighted = density * np.sinc(frequency * ramp) ** 2
    area = np.sum((frequency[1:] - frequency[:-1]) * (weighted[1:] + weighted[:-1]) / 2)
    return start + (ramp / current) ** 2 * float(area)


def read_current(log):
    found = [line.split("=", 1)[1] for line in log.splitlines() if line.strip().startswith("edge_current =")]
    if len(found) != 1:
        raise BudgetError(f"the edge run printed {len(found)} charging currents, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise BudgetError(f"the edge current {found[0].strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise BudgetError("the edge current is not finite")
    return value


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def divider_runs(header, netlist, root, folder, amplitude, common):
    """One transient of the divider path on the tank, then one noise run for
    each edge of the chain with the path held at that edge's crossing."""
    folder = Path(folder)
    deck.run(transient_deck(header, netlist, root, amplitude, common), folder / "path", "path")
    time, waves = read_waves(folder / "path" / "waves.txt")
    found = chain_edges(time, waves)
    for entry in found:
        name = "edge_" + "_".join(entry["edge"])
        log = deck.run(edge_deck(header, netlist, root, held_state(time, waves, entry["time"]), entry["edge"]),
                       folder / name, name)
        entry["current"] = read_current(log)
        entry["noise"] = read_noise(folder / name / "noise.txt")
    return found


def divider_spectrum(offsets, found, temperature_c, folder=None):
    """Density of the divided edge's time in s^2/Hz at the offsets and its rms
    in s, each the sum over the chain's edges, which are independent. With a
    folder, a table of each edge's figures is written there."""
    total = np.zeros(len(offsets))
    variance = 0.0
    rows = []
    for entry in found:
        frequency, vectors = entry["noise"]
        density = vectors["onoise_spectrum"] ** 2
        slope, swing, current = check_edge(entry["slope"], entry["swing"], entry["current"])
        pair = len(entry["edge"]) == 2
        start = start_variance(slope, current, pair, temperature_c)
        ramp = ramp_time(slope, swing)
        total += edge_spectrum(offsets, frequency, density, ramp, current, start)
        own = edge_variance(frequency, density, ramp, current, start)
        variance += own
        rows.append(["-".join(entry["edge"]), entry["time"] * 1e9, slope * 1e-9, swing, current * 1e6,
                     current / slope * 1e15, ramp * 1e12, math.sqrt(start) * 1e15, math.sqrt(own) * 1e15])
    if folder is not None:
        names = "edge time_ns slope_v_per_ns swing_v current_ua capacitance_ff ramp_ps start_fs jitter_fs"
        lines = [f"# Edges of the divider chain, written by esspel/divider_noise.py\n# {names}"]
        lines += [f"{row[0]} " + " ".join(f"{value:.6g}" for value in row[1:]) for row in rows]
        (Path(folder) / "divider_edges.txt").write_text("\n".join(lines) + "\n")
    return total, math.sqrt(variance)
