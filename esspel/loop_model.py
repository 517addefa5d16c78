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

from esspel.bank_settling import LIMITS as SETTLING_LIMITS, check_kernels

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
VCO_PERIOD_PS    = 1e12 / NOMINAL
FIT_TEMPERATURES = (-40.0, 27.0, 125.0)
# Tank capacitance at 5 GHz with the 1.2 nH coil; the bank law and the oscillator share it
TANK_FF          = 844.0
# The model's own sampling instants, as in model/loop.sp
FIRST_SAMPLE     = 1e-9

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
    "temperature_c":       (-60.0, 160.0,   True),
    "coarse_step_ff":      (0.0,  math.inf, False),
    "fine_step_ff":        (0.0,  math.inf, False),
}
CODES = {"coarse_centre": 63, "fine_centre": 63}
PAIRS = ("window_v", "kv_mhz_per_v")
# name: (low limit, high limit, low limit allowed), one value at each fit temperature
BY_TEMPERATURE = {
    "f_centre_by_temperature_ghz":        (0.0, math.inf, False),
    "kv_by_temperature_mhz_per_v":        (0.0, math.inf, False),
    "tp_by_temperature_ns":               (0.0, 6.4,      False),
    "divider_delay_by_temperature_ns":    (0.0, 6.4,      True),
}
# Bank settling (esspel/bank_settling.py), all or none: the lagging share of
# a step and its time constant for each bank and direction, checked there
SETTLING = tuple(SETTLING_LIMITS)
CHARACTERISTIC = ("characteristic_offset_ps", "characteristic_charge_fc")
MINIMUM_POINTS = 16

RUN_CHOICES = {
    "mode":      ("sampling", "fallback"),
    "sscp":      ("on", "off"),
    "dead_zone": ("off", "narrow", "wide"),
}
RUN_SCALARS = {
    "phase_step_ps": (-100.0, 100.0,  True),
    "stop_us":       (0.0,    100.0,  False),
}
# Optional run settings and their values when left out
RUN_DEFAULTS = {"frequency_offset_mhz": 0.0}
RUN_OPTIONAL = {"frequency_offset_mhz": (-100.0, 100.0, True)}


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


def _code(name, value, highest):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= highest:
        raise ValueError(f"{name} must be a whole code from 0 to {highest}, got {value!r}")
    return value


def _list(name, values, length=None):
    if not isinstance(values, list) or (length is not None and len(values) != length):
        raise ValueError(f"{name} must be a list" + (f" of {length} values" if length else ""))
    return values


def check_characteristic(offsets, charges):
    """Return the table as arrays after checking that it covers one VCO period
    once, in increasing offset, and crosses zero with a restoring slope."""
    offsets = [_number("characteristic_offset_ps", value, -math.inf, math.inf, True) for value in offsets]
    charges = [_number("characteristic_charge_fc", value, -math.inf, math.inf, True) for value in charges]
    offsets, charges = np.array(offsets), np.array(charges)
    if len(offsets) != len(charges) or len(offsets) < MINIMUM_POINTS:
        raise ValueError(f"the detector characteristic needs two columns of {MINIMUM_POINTS} points or more")
    if np.any(np.diff(offsets) <= 0.0):
        raise ValueError("the detector characteristic's offsets must increase")
    span = offsets[-1] - offsets[0]
    if not 0.8 * VCO_PERIOD_PS <= span <= VCO_PERIOD_PS:
        raise ValueError(f"the detector characteristic spans {span:.1f} ps, not one VCO period of {VCO_PERIOD_PS:.0f} ps")
    characteristic_zero_ps(offsets, charges)
    return offsets, charges


def check_parameters(parameters, table=True):
    """Return a validated copy of a block parameter set, in the units of its keys.

    The set is the only source of block values. The design centre is kept in
    model/design_centre.json and is never filled in for a missing key. The
    linear analysis needs neither the detector characteristic nor the
    temperature fit (table=False), and then the set may go without them.
    """
    if not isinstance(parameters, dict):
        raise ValueError("a parameter set must be a JSON object")
    expected = [*SCALARS, *CODES, *PAIRS]
    # A set without the temperature fit holds every value at the corner's temperature
    if any(name in parameters for name in [*BY_TEMPERATURE, "fit_temperatures_c"]):
        expected += [*BY_TEMPERATURE, "fit_temperatures_c"]
    if table or any(name in parameters for name in CHARACTERISTIC):
        expected += CHARACTERISTIC
    # A set without the bank settling steps its banks at once, and only the cosim deck needs it
    settled = any(name in parameters for name in SETTLING)
    if settled:
        expected += SETTLING
    _check_keys(parameters, expected, "parameter set")

    checked = {name: _number(name, parameters[name], *limits) for name, limits in SCALARS.items()}
    checked.update({name: _code(name, parameters[name], highest) for name, highest in CODES.items()})
    if settled:
        checked.update(check_kernels({name: parameters[name] for name in SETTLING}, "the bank settling"))

    window = _list("window_v", parameters["window_v"], 2)
    gains = _list("kv_mhz_per_v", parameters["kv_mhz_per_v"], 2)
    edges = sorted(
        (_number("window_v", v, 0.0, 1.8, False), _number("kv_mhz_per_v", k, 0.0, math.inf, False))
        for v, k in zip(window, gains)
    )
    if edges[0][0] == edges[1][0]:
        raise ValueError("the window edges must differ")
    checked["window_v"] = [edges[0][0], edges[1][0]]
    checked["kv_mhz_per_v"] = [edges[0][1], edges[1][1]]

    if "fit_temperatures_c" in expected:
        temperatures = [_number("fit_temperatures_c", value, -60.0, 160.0, True)
                        for value in _list("fit_temperatures_c", parameters["fit_temperatures_c"], 3)]
        if not temperatures[0] < temperatures[1] < temperatures[2]:
            raise ValueError("fit_temperatures_c must be three increasing temperatures")
        checked["fit_temperatures_c"] = temperatures
        for name, limits in BY_TEMPERATURE.items():
            checked[name] = [_number(name, value, *limits) for value in _list(name, parameters[name], 3)]

    if CHARACTERISTIC[0] in expected:
        offsets, charges = check_characteristic(_list(CHARACTERISTIC[0], parameters[CHARACTERISTIC[0]]),
                                                _list(CHARACTERISTIC[1], parameters[CHARACTERISTIC[1]]))
        checked[CHARACTERISTIC[0]], checked[CHARACTERISTIC[1]] = offsets.tolist(), charges.tolist()
    return checked


def check_run(run):
    if not isinstance(run, dict):
        raise ValueError("run settings must be a mapping")
    run = dict(RUN_DEFAULTS, **run)
    _check_keys(run, list(RUN_CHOICES) + list(RUN_SCALARS) + list(RUN_OPTIONAL), "run settings")
    checked = {name: _number(name, run[name], *limits) for name, limits in {**RUN_SCALARS, **RUN_OPTIONAL}.items()}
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


def fallback_k_loop(parameters):
    """K_loop of the helper pump in A/rad of VCO phase, Icp/2pi at the PFD divided by 32."""
    return parameters["icp_fallback_ua"] * 1e-6 / (2 * math.pi * DIVISION)


def _window_figures(p, loop, delay, prefix=""):
    figures = {}
    for suffix, vtune in (("", CENTRE_VTUNE), ("_low", p["window_v"][0]), ("_high", p["window_v"][1])):
        unity, margin = crossover(loop[0], kv_at(p, vtune), *loop[1:], delay)
        figures[f"{prefix}bandwidth{suffix}_mhz"] = unity / 1e6
        figures[f"{prefix}phase_margin{suffix}_deg"] = margin
    return figures


def analyse(parameters):
    p = check_parameters(parameters, table=False)
    delay = REFERENCE_PERIOD / 2 + p["tp_ns"] * 1e-9
    loop = (k_loop(p), p["r1_kohm"] * 1e3, p["c1_pf"] * 1e-12, p["c2_pf"] * 1e-12)
    return _window_figures(p, loop, delay)


def analyse_fallback(parameters):
    """The helper alone as a charge-pump PLL: PFD and helper pump, the filter
    with R1 in its fallback setting, and the divided edge late by the divider
    path's delay.

    The PFD's sampling is left out. C2 spreads each pump charge over two to
    three reference periods, so the sampled loop differs from this one only
    by its images at multiples of the reference. At tt they add about 0.002
    to L at crossover and take 0.1 degree off the margin.
    """
    p = check_parameters(parameters, table=False)
    loop = (fallback_k_loop(p), p["r1_fallback_kohm"] * 1e3, p["c1_pf"] * 1e-12, p["c2_pf"] * 1e-12)
    return _window_figures(p, loop, p["divider_delay_ns"] * 1e-9, "fallback_")


# ------------------------------------------------------------------------------
# Temperature and detector fits
# ------------------------------------------------------------------------------
def parabola(temperatures, values, about):
    """Coefficients (c0, c1, c2) of the parabola through three points, in powers of (T - about)."""
    temperatures, values = np.asarray(temperatures, dtype=float), np.asarray(values, dtype=float)
    if temperatures.shape != (3,) or values.shape != (3,) or len(set(temperatures)) != 3:
        raise ValueError("a parabola needs three points at distinct temperatures")
    c2, c1, c0 = np.linalg.solve(np.vander(temperatures - about, 3), values)
    return float(c0), float(c1), float(c2)


def characteristic_zero_ps(offsets, charges):
    """Offset of the detector's lock point: the zero crossing where the charge
    rises with offset (a late oscillator raises VTUNE). Where noise gives more
    than one, the steepest is taken."""
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    ends = np.append(offsets, offsets[0] + VCO_PERIOD_PS)
    values = np.append(charges, charges[0])
    found = []
    for k in range(len(ends) - 1):
        if values[k] < 0.0 <= values[k + 1]:
            slope = (values[k + 1] - values[k]) / (ends[k + 1] - ends[k])
            found.append((slope, ends[k] - values[k] / slope))
    if not found:
        raise ValueError("the detector characteristic has no restoring zero crossing")
    return max(found)[1]


def characteristic_slope(offsets, charges, span_ps=2.0):
    """Charge per ps of delay (fC/ps) around the lock point, from +-span_ps."""
    zero = characteristic_zero_ps(offsets, charges)
    late, early = np.interp([zero + span_ps, zero - span_ps], offsets, charges, period=VCO_PERIOD_PS)
    return (late - early) / (2 * span_ps)


def table_k_loop(parameters):
    """K_loop in A/rad from the slope of the detector characteristic at its lock point."""
    slope = characteristic_slope(parameters[CHARACTERISTIC[0]], parameters[CHARACTERISTIC[1]]) * 1e-3
    return slope / (2 * math.pi * NOMINAL) / REFERENCE_PERIOD


# ------------------------------------------------------------------------------
# Behavioural model runner
# ------------------------------------------------------------------------------
def tuning_fit(parameters):
    """Return the slope (Hz/V^2), offset (Hz/V) and centre (Hz) of the oscillator fit."""
    (v_low, v_high), (kv_low, kv_high) = parameters["window_v"], parameters["kv_mhz_per_v"]
    slope = 1e6 * (kv_high - kv_low) / (v_high - v_low)
    return slope, 1e6 * kv_low - slope * v_low, parameters["f_centre_ghz"] * 1e9


def locked_vtune(parameters, frequency=NOMINAL):
    """VTUNE at which the fitted oscillator runs at `frequency`, by default 32 x the reference."""
    slope, offset, centre = tuning_fit(parameters)
    constant = centre - frequency - offset * CENTRE_VTUNE - 0.5 * slope * CENTRE_VTUNE ** 2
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
        raise ValueError(f"no VTUNE within the pump compliance tunes the oscillator to {frequency / 1e9:.4f} GHz")
    return min(roots, key=lambda v: abs(v - CENTRE_VTUNE))


def temperature_fit(parameters):
    """Coefficients in powers of (T - temperature_c): the oscillator's centre
    frequency (Hz/C, Hz/C^2), its gain and the pulse width as shares of the
    corner's (1/C, 1/C^2), and the divider delay (s/C, s/C^2)."""
    p = parameters
    if "fit_temperatures_c" not in p:
        return dict.fromkeys(("f_t1", "f_t2", "kv_t1", "kv_t2", "tp_t1", "tp_t2", "d_t1", "d_t2"), 0.0)
    about, temperatures = p["temperature_c"], p["fit_temperatures_c"]
    _, f_t1, f_t2 = parabola(temperatures, np.array(p["f_centre_by_temperature_ghz"]) * 1e9, about)
    kv_0, kv_t1, kv_t2 = parabola(temperatures, p["kv_by_temperature_mhz_per_v"], about)
    tp_0, tp_t1, tp_t2 = parabola(temperatures, p["tp_by_temperature_ns"], about)
    _, d_t1, d_t2 = parabola(temperatures, np.array(p["divider_delay_by_temperature_ns"]) * 1e-9, about)
    return {"f_t1": f_t1, "f_t2": f_t2, "kv_t1": kv_t1 / kv_0, "kv_t2": kv_t2 / kv_0,
            "tp_t1": tp_t1 / tp_0, "tp_t2": tp_t2 / tp_0, "d_t1": d_t1, "d_t2": d_t2}


def bank_offset_ff(parameters, coarse, fine):
    """Tank capacitance added by the codes against the centre codes, in fF."""
    p = parameters
    return (coarse - p["coarse_centre"]) * p["coarse_step_ff"] + (fine - p["fine_centre"]) * p["fine_step_ff"]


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
        "c_tank":        TANK_FF * 1e-15,
        "t_fit":         p["temperature_c"],
        **temperature_fit(p),
        "temperature":   p["temperature_c"],
        "bank_offset":   0.0,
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
        "vtune_start":   locked_vtune(p, NOMINAL + r["frequency_offset_mhz"] * 1e6),
        "stop_time":     r["stop_us"] * 1e-6,
    }
    return "".join(f".param {name:<14} = {value:.9g}\n" for name, value in values.items())


def detector_source(parameters, theta="theta", temperature="temperature", output="sense"):
    """A B-source line that gives the detector's charge per reference cycle in
    fC (as volts) against the oscillator phase, from the measured table.

    Phase zero is the table's lock point, and a leading oscillator reaches the
    sampling edge early, so it reads the table at a smaller offset. The charge
    follows the pulse width's temperature fit.
    """
    p = check_parameters(parameters)
    offsets, charges = np.array(p[CHARACTERISTIC[0]]), np.array(p[CHARACTERISTIC[1]])
    zero, start = characteristic_zero_ps(offsets, charges), offsets[0]
    points = np.column_stack([np.append(offsets - start, VCO_PERIOD_PS), np.append(charges, charges[0])])
    fit = temperature_fit(p)
    lead = f"V({theta})*{1e12 / (2 * math.pi * NOMINAL):.9g}"
    delay = f"({zero - start:.6f}-{lead})"
    wrapped = f"{delay}-{VCO_PERIOD_PS:.6f}*floor({delay}/{VCO_PERIOD_PS:.6f})"
    scale = (f"(1+({fit['tp_t1']:.6e})*(V({temperature})-{p['temperature_c']:g})"
             f"+({fit['tp_t2']:.6e})*(V({temperature})-{p['temperature_c']:g})^2)")
    table = ",\n+ ".join(", ".join(f"{x:.4f},{y:.5f}" for x, y in points[k:k + 6]) for k in range(0, len(points), 6))
    return f"Bdetector {output} 0 V = {scale}*pwl({wrapped},\n+ {table})\n"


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


def simulator(osdi=OSDI):
    """ngspice's path and the compiled oscillator that every model deck loads."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise FileNotFoundError("ngspice is not on PATH")
    osdi = pathlib.Path(osdi)
    if not osdi.is_file():
        raise FileNotFoundError(f"{osdi} is missing; compile it with make model (commands in model/BUILD)")
    return ngspice, osdi


def run_loop(parameters, run, folder, osdi=OSDI):
    """Run the behavioural loop in folder and return time in s and phase error in ps."""
    text = deck_parameters(parameters, run)
    ngspice, osdi = simulator(osdi)

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("phase_error.txt", "loop_state.txt"):
        (folder / name).unlink(missing_ok=True)
    shutil.copyfile(DECK, folder / "loop.sp")
    shutil.copyfile(osdi, folder / "vco_phase.osdi")
    (folder / "loop_parameters.sp").write_text(text)
    (folder / "loop_detector.sp").write_text(detector_source(parameters))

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
# Cycle-by-cycle agreement with the transistors
# ------------------------------------------------------------------------------
RECORD_KEYS = ("cycle_times", "error_ps", "lock_point_ps", "frequency_offset_mhz")
START_ITERATIONS = 4


def check_record(record):
    """Return the sampling instants in s, the phase errors in ps and the
    initial frequency error in MHz of a loop bench record."""
    if not isinstance(record, dict):
        raise ValueError("a step record must be a mapping")
    _check_keys(record, RECORD_KEYS, "step record")
    _number("lock_point_ps", record["lock_point_ps"], -math.inf, math.inf, True)
    offset = _number("frequency_offset_mhz", record["frequency_offset_mhz"], *RUN_OPTIONAL["frequency_offset_mhz"])
    columns = []
    for name in RECORD_KEYS[:2]:
        values = record[name]
        if isinstance(values, np.ndarray):
            values = values.tolist()
        if not isinstance(values, (list, tuple)):
            raise ValueError(f"{name} must be a list of numbers")
        columns.append(np.array([_number(name, value, -math.inf, math.inf, True) for value in values]))
    times, errors = columns
    if len(times) != len(errors) or len(times) < 3:
        raise ValueError("cycle_times and error_ps must be matching lists of three cycles or more")
    periods = np.diff(times)
    if np.any(np.abs(periods - REFERENCE_PERIOD) > 0.05 * REFERENCE_PERIOD):
        raise ValueError("cycle_times must be consecutive reference periods")
    if not 0.5 <= abs(errors[0]) <= 100.0:
        raise ValueError(f"the measured step of {errors[0]:.3g} ps is outside 0.5 to 100 ps")
    return times, errors, offset


def cycle_means(time, error, starts):
    """Mean of a dense record over each reference period that begins at one of `starts`."""
    time, error = np.asarray(time, dtype=float), np.asarray(error, dtype=float)
    means = []
    for start in starts:
        if start < time[0] or start + REFERENCE_PERIOD > time[-1]:
            raise ValueError("the model record does not cover every reference period")
        grid = np.linspace(start, start + REFERENCE_PERIOD, 129)
        means.append(float(np.mean(np.interp(grid, time, error))))
    return np.array(means)


def cycle_gap_pct(model, measured):
    """Largest cycle-by-cycle gap as a share of the measured step (its first cycle)."""
    model, measured = np.asarray(model, dtype=float), np.asarray(measured, dtype=float)
    if model.shape != measured.shape or len(model) == 0 or measured[0] == 0.0:
        raise ValueError("the records must match in length and start from a non-zero step")
    return 100.0 * float(np.max(np.abs(model - measured))) / abs(measured[0])


def step_agreement(parameters, record, folder, osdi=OSDI):
    """Largest gap between the model and the transistors over a step record, in
    percent of the measured step.

    Each error is the mean phase error over one reference period, starting at
    its sampling instant, and the model is read over the same periods. The
    model starts from the measured frequency error, and its start phase is
    set so that its first period reads the measured step, which takes a few
    runs because the detector saturates.
    """
    times, errors, offset = check_record(record)
    starts = FIRST_SAMPLE + (times - times[0])
    stop = (starts[-1] + 2 * REFERENCE_PERIOD) * 1e6
    folder = pathlib.Path(folder)

    step, tried = errors[0], []
    for attempt in range(START_ITERATIONS):
        run = {"mode": "sampling", "sscp": "on", "dead_zone": "wide", "phase_step_ps": step, "stop_us": stop,
               "frequency_offset_mhz": offset}
        model = cycle_means(*run_loop(parameters, run, folder / f"start_{attempt}", osdi), starts)
        tried.append((step, model[0]))
        if abs(model[0] - errors[0]) <= 1e-3 * abs(errors[0]):
            break
        if len(tried) == 1:
            if model[0] == 0.0:
                raise RuntimeError("the model's first period reads no step")
            step = step * errors[0] / model[0]
        else:
            (step_a, read_a), (step_b, read_b) = tried[-2:]
            if read_b == read_a:
                break
            step = step_b + (errors[0] - read_b) * (step_b - step_a) / (read_b - read_a)
    np.savetxt(folder / "step_agreement.txt", np.column_stack([times, errors, model]),
               header="cycle_time_s transistor_error_ps model_error_ps")
    return cycle_gap_pct(model, errors)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m esspel.loop_model")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("analyse", help="bandwidth and phase margin in both modes")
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
            parameters = read_parameters(options.parameters)
            _print({**analyse(parameters), **analyse_fallback(parameters)})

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
            _, vtune, charge, _ = read_waveform(pathlib.Path(options.folder) / "loop_state.txt", columns=4)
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
