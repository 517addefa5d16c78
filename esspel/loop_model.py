# ==============================================================================
# loop_model.py                 Loop analysis and behavioural model runner
# ==============================================================================
import argparse
import json
import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np

PROJECT = pathlib.Path(__file__).resolve().parents[1]
DECK = PROJECT / "model" / "loop.sp"
OSDI = PROJECT / "build" / "model" / "vco_phase.osdi"

REFERENCE_PERIOD = 6.4e-9
DIVISION         = 32
NOMINAL          = DIVISION / REFERENCE_PERIOD
CENTRE_VTUNE     = 0.9
COMPLIANCE       = (0.35, 1.45)
SETTLED_CYCLES   = 20
SETTLING_BAND    = 0.05

# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------
# name: (low limit, high limit, low limit allowed)
SCALARS = {
    "f_centre_ghz":        (0.0,  math.inf, False),
    "amplitude_v":         (0.0,  math.inf, False),
    "gm_ua_per_v":         (0.0,  math.inf, False),
    "tp_ns":               (0.0,  6.4,      False),
    "r1_kohm":             (0.0,  math.inf, False),
    "r1_fallback_kohm":    (0.0,  math.inf, False),
    "c1_pf":               (0.0,  math.inf, False),
    "c2_pf":               (0.0,  math.inf, True),
    "divider_delay_ns":    (0.0,  6.4,      True),
    "pfd_reset_ns":        (0.0,  6.4,      False),
    "dead_zone_narrow_ps": (0.0,  6400.0,   False),
    "dead_zone_wide_ps":   (0.0,  6400.0,   False),
    "icp_fallback_ua":     (0.0,  math.inf, False),
    "icp_sampling_ua":     (0.0,  math.inf, False),
}
PAIRS = ("window_v", "kv_mhz_per_v")

RUN_CHOICES = {
    "mode":      ("sampling", "fallback"),
    "sscp":      ("on", "off"),
    "dead_zone": ("off", "narrow", "wide"),
}
RUN_SCALARS = {
    "phase_step_ps": (-100.0, 100.0,  True),
    "stop_us":       (0.0,    100.0,  False),
}


def _number(name, value, low, high, low_allowed):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite")
    if value < low or (value == low and not low_allowed) or value > high:
        raise ValueError(f"{name} = {value} is outside its range")
    return value


def _check_keys(given, expected, what):
    missing = sorted(set(expected) - set(given))
    unknown = sorted(set(given) - set(expected))
    if missing:
        raise ValueError(f"{what} lacks {', '.join(missing)}")
    if unknown:
        raise ValueError(f"{what} has unknown keys {', '.join(unknown)}")


def check_parameters(parameters):
    """Return a validated copy of a block parameter set, in the units of its keys.

    The set is the only source of block values. The design centre is kept in
    model/design_centre.json and is never filled in for a missing key.
    """
    if not isinstance(parameters, dict):
        raise ValueError("a parameter set must be a JSON object")
    _check_keys(parameters, list(SCALARS) + list(PAIRS), "parameter set")

    checked = {name: _number(name, parameters[name], *limits) for name, limits in SCALARS.items()}

    window = parameters["window_v"]
    gains = parameters["kv_mhz_per_v"]
    if not (isinstance(window, list) and isinstance(gains, list) and len(window) == 2 == len(gains)):
        raise ValueError("window_v and kv_mhz_per_v must be lists of two values")
    edges = sorted(
        (_number("window_v", v, 0.0, 1.8, False), _number("kv_mhz_per_v", k, 0.0, math.inf, False))
        for v, k in zip(window, gains)
    )
    if edges[0][0] == edges[1][0]:
        raise ValueError("the window edges must differ")
    checked["window_v"] = [edges[0][0], edges[1][0]]
    checked["kv_mhz_per_v"] = [edges[0][1], edges[1][1]]
    return checked


def check_run(run):
    if not isinstance(run, dict):
        raise ValueError("run settings must be a mapping")
    _check_keys(run, list(RUN_CHOICES) + list(RUN_SCALARS), "run settings")
    checked = {name: _number(name, run[name], *limits) for name, limits in RUN_SCALARS.items()}
    for name, choices in RUN_CHOICES.items():
        if run[name] not in choices:
            raise ValueError(f"{name} must be one of {', '.join(choices)}")
        checked[name] = run[name]
    return checked


def read_parameters(path):
    with open(path) as handle:
        return check_parameters(json.load(handle))


# ------------------------------------------------------------------------------
# Linear analysis
# ------------------------------------------------------------------------------
def filter_impedance(frequency, r1, c1, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1.0 / (s * c2 + 1.0 / (r1 + 1.0 / (s * c1)))


def open_loop_gain(frequency, k_loop, kv, r1, c1, c2, delay):
    """L(s) with k_loop in A/rad of VCO phase, kv in Hz/V and delay in s."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return k_loop * filter_impedance(frequency, r1, c1, c2) * 2 * np.pi * kv / s * np.exp(-s * delay)


def crossover(k_loop, kv, r1, c1, c2, delay):
    """Return the unity-gain frequency in Hz and the phase margin in degrees."""
    grid = np.logspace(2, 11, 1801)
    magnitude = np.abs(open_loop_gain(grid, k_loop, kv, r1, c1, c2, 0.0))
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("the open-loop gain does not cross unity between 100 Hz and 100 GHz")

    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(open_loop_gain(middle, k_loop, kv, r1, c1, c2, 0.0)) >= 1.0:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)

    # The delay is added as a phase so that np.angle never wraps it
    undelayed = math.degrees(np.angle(open_loop_gain(unity, k_loop, kv, r1, c1, c2, 0.0)))
    return unity, 180.0 + undelayed - 360.0 * unity * delay


def k_loop(parameters):
    p = parameters
    return p["amplitude_v"] * p["gm_ua_per_v"] * 1e-6 * p["tp_ns"] * 1e-9 / REFERENCE_PERIOD


def kv_at(parameters, vtune):
    (v_low, v_high), (kv_low, kv_high) = parameters["window_v"], parameters["kv_mhz_per_v"]
    return 1e6 * (kv_low + (kv_high - kv_low) * (vtune - v_low) / (v_high - v_low))


def analyse(parameters):
    p = check_parameters(parameters)
    delay = REFERENCE_PERIOD / 2 + p["tp_ns"] * 1e-9
    loop = (k_loop(p), p["r1_kohm"] * 1e3, p["c1_pf"] * 1e-12, p["c2_pf"] * 1e-12)

    figures = {}
    for suffix, vtune in (("", CENTRE_VTUNE), ("_low", p["window_v"][0]), ("_high", p["window_v"][1])):
        unity, margin = crossover(loop[0], kv_at(p, vtune), *loop[1:], delay)
        figures[f"bandwidth{suffix}_mhz"] = unity / 1e6
        figures[f"phase_margin{suffix}_deg"] = margin
    return figures


# ------------------------------------------------------------------------------
# Behavioural model runner
# ------------------------------------------------------------------------------
def tuning_fit(parameters):
    """Return the slope (Hz/V^2), offset (Hz/V) and centre (Hz) of the oscillator fit."""
    (v_low, v_high), (kv_low, kv_high) = parameters["window_v"], parameters["kv_mhz_per_v"]
    slope = 1e6 * (kv_high - kv_low) / (v_high - v_low)
    return slope, 1e6 * kv_low - slope * v_low, parameters["f_centre_ghz"] * 1e9


def locked_vtune(parameters):
    """VTUNE at which the fitted oscillator runs at 32 x the reference."""
    slope, offset, centre = tuning_fit(parameters)
    constant = centre - NOMINAL - offset * CENTRE_VTUNE - 0.5 * slope * CENTRE_VTUNE ** 2
    if slope == 0.0:
        roots = [-constant / offset]
    else:
        discriminant = offset ** 2 - 2.0 * slope * constant
        if discriminant < 0.0:
            roots = []
        else:
            root = math.sqrt(discriminant)
            roots = [(-offset + root) / slope, (-offset - root) / slope]
    roots = [v for v in roots if COMPLIANCE[0] <= v <= COMPLIANCE[1]]
    if not roots:
        raise ValueError("no VTUNE within the pump compliance tunes the oscillator to 5 GHz")
    return min(roots, key=lambda v: abs(v - CENTRE_VTUNE))


def deck_parameters(parameters, run):
    p, r = check_parameters(parameters), check_run(run)
    sampling = r["mode"] == "sampling"
    width = p["dead_zone_wide_ps"] if r["dead_zone"] == "wide" else p["dead_zone_narrow_ps"]
    values = {
        "f_centre":      p["f_centre_ghz"] * 1e9,
        "v_centre":      CENTRE_VTUNE,
        "v_low":         p["window_v"][0],
        "v_high":        p["window_v"][1],
        "kv_low":        p["kv_mhz_per_v"][0] * 1e6,
        "kv_high":       p["kv_mhz_per_v"][1] * 1e6,
        "v_min":         COMPLIANCE[0],
        "v_max":         COMPLIANCE[1],
        "amplitude":     p["amplitude_v"],
        "gm":            p["gm_ua_per_v"] * 1e-6,
        "tp":            p["tp_ns"] * 1e-9,
        "sscp_enable":   1 if r["sscp"] == "on" else 0,
        "divider_delay": p["divider_delay_ns"] * 1e-9,
        "pfd_reset":     p["pfd_reset_ns"] * 1e-9,
        "dz_enable":     0 if r["dead_zone"] == "off" else 1,
        "dz_width":      width * 1e-12,
        "icp":           (p["icp_sampling_ua"] if sampling else p["icp_fallback_ua"]) * 1e-6,
        "r1":            (p["r1_kohm"] if sampling else p["r1_fallback_kohm"]) * 1e3,
        "c1":            p["c1_pf"] * 1e-12,
        "c2":            p["c2_pf"] * 1e-12,
        "theta_start":   2 * math.pi * NOMINAL * r["phase_step_ps"] * 1e-12,
        "vtune_start":   locked_vtune(p),
        "stop_time":     r["stop_us"] * 1e-6,
    }
    return "".join(f".param {name:<14} = {value:.9g}\n" for name, value in values.items())


def read_waveform(path, columns=2):
    """Read whitespace-separated columns of time in s and values (ngspice wrdata)."""
    text = pathlib.Path(path).read_text()
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: expected {columns} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    data = np.array(rows, dtype=float)
    if len(data) < 3:
        raise ValueError(f"{path}: fewer than three samples")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values are not finite")
    if np.any(np.diff(data[:, 0]) <= 0.0):
        raise ValueError(f"{path}: time does not increase")
    return tuple(data[:, i] for i in range(columns))


def run_loop(parameters, run, folder, osdi=OSDI):
    """Run the behavioural loop in folder and return time in s and phase error in ps."""
    text = deck_parameters(parameters, run)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise FileNotFoundError("ngspice is not on PATH")
    osdi = pathlib.Path(osdi)
    if not osdi.is_file():
        raise FileNotFoundError(f"{osdi} is missing; compile it with the commands in model/BUILD")

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("phase_error.txt", "loop_state.txt"):
        (folder / name).unlink(missing_ok=True)
    shutil.copyfile(DECK, folder / "loop.sp")
    shutil.copyfile(osdi, folder / "vco_phase.osdi")
    (folder / "loop_parameters.sp").write_text(text)

    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run([ngspice, "-b", "loop.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (folder / "phase_error.txt").is_file():
        raise RuntimeError(f"ngspice failed, see {folder / 'ngspice.log'}")
    return read_waveform(folder / "phase_error.txt")


def settling(time, error, step_ps):
    """Return the settled error in ps, the settling time in s and the overshoot in %.

    The error has settled once it stays within 5% of the step around its mean
    over the last 20 reference cycles.
    """
    if not math.isfinite(step_ps) or step_ps == 0.0:
        raise ValueError("the step must be a finite, non-zero number of ps")
    window = time >= time[-1] - SETTLED_CYCLES * REFERENCE_PERIOD
    if time[-1] - time[0] < 2 * SETTLED_CYCLES * REFERENCE_PERIOD:
        raise ValueError("the record is too short to judge settling")
    settled = float(np.mean(error[window]))
    outside = np.nonzero(np.abs(error - settled) > SETTLING_BAND * abs(step_ps))[0]
    settled_at = time[0] if len(outside) == 0 else time[min(outside[-1] + 1, len(time) - 1)]
    if settled_at >= time[-1] - SETTLED_CYCLES * REFERENCE_PERIOD:
        raise ValueError("the phase error has not settled by the end of the record")
    overshoot = max(0.0, float(np.max(-(error - settled) * math.copysign(1.0, step_ps))))
    return settled, settled_at - time[0], 100.0 * overshoot / abs(step_ps)


# ------------------------------------------------------------------------------
# Step-response comparison
# ------------------------------------------------------------------------------
def _response(time, error, step_ps):
    time, error = np.asarray(time, dtype=float), np.asarray(error, dtype=float)
    if time.ndim != 1 or time.shape != error.shape or len(time) < 3:
        raise ValueError("a waveform needs matching time and error arrays of three samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise ValueError("a waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0.0):
        raise ValueError("time does not increase")

    window = time >= time[-1] - SETTLED_CYCLES * REFERENCE_PERIOD
    response = error - np.mean(error[window])
    reached = np.nonzero(np.abs(response) >= abs(step_ps) / 2)[0]
    if len(reached) == 0:
        raise ValueError("the waveform holds no step of the given size")
    start = reached[0]
    return time[start:] - time[start], response[start:]


def step_error_pct(time_a, error_a, time_b, error_b, step_ps):
    """Largest gap between two phase-step responses as a share of the step.

    Each response is taken relative to its mean over its last 20 reference
    cycles, and its step instant is where it first reaches half the step.
    """
    if not math.isfinite(step_ps) or step_ps == 0.0:
        raise ValueError("the step must be a finite, non-zero number of ps")
    time_a, response_a = _response(time_a, error_a, step_ps)
    time_b, response_b = _response(time_b, error_b, step_ps)

    end = min(time_a[-1], time_b[-1])
    grid = np.union1d(time_a[time_a <= end], time_b[time_b <= end])
    gap = np.abs(np.interp(grid, time_a, response_a) - np.interp(grid, time_b, response_b))
    return 100.0 * float(np.max(gap)) / abs(step_ps)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m esspel.loop_model")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("analyse", help="bandwidth and phase margin")
    command.add_argument("parameters")

    command = commands.add_parser("run", help="run the behavioural loop")
    command.add_argument("parameters")
    command.add_argument("folder")
    command.add_argument("--mode", required=True, choices=RUN_CHOICES["mode"])
    command.add_argument("--sscp", required=True, choices=RUN_CHOICES["sscp"])
    command.add_argument("--dead-zone", required=True, choices=RUN_CHOICES["dead_zone"])
    command.add_argument("--phase-step-ps", required=True, type=float)
    command.add_argument("--stop-us", required=True, type=float)

    command = commands.add_parser("compare", help="compare two phase-step responses")
    command.add_argument("model")
    command.add_argument("transistor")
    command.add_argument("--step-ps", required=True, type=float)

    options = parser.parse_args(arguments)
    try:
        if options.command == "analyse":
            _print(analyse(read_parameters(options.parameters)))

        elif options.command == "run":
            run = {
                "mode":          options.mode,
                "sscp":          options.sscp,
                "dead_zone":     options.dead_zone,
                "phase_step_ps": options.phase_step_ps,
                "stop_us":       options.stop_us,
            }
            time, error = run_loop(read_parameters(options.parameters), run, options.folder)
            settled, settled_at, overshoot = settling(time, error, options.phase_step_ps)
            _, vtune, charge = read_waveform(pathlib.Path(options.folder) / "loop_state.txt", columns=3)
            _print({
                "settled_error_ps":  settled,
                "settling_time_ns":  settled_at * 1e9,
                "overshoot_pct":     overshoot,
                "vtune_settled_v":   float(vtune[-1]),
                "fll_charge_fc":     float(charge[-1]),
            })

        else:
            model = read_waveform(options.model)
            transistor = read_waveform(options.transistor)
            _print({"step_error_pct": step_error_pct(*model, *transistor, options.step_ps)})

    except (OSError, ValueError, RuntimeError) as error:
        print(f"loop_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
