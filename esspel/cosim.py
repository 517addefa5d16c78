# ==============================================================================
# cosim.py                      Behavioural loop closed by the RTL
# ==============================================================================
import math
import pathlib
import re
import shutil
import subprocess

import numpy as np

from esspel import deck, loop_model

PROJECT = pathlib.Path(__file__).resolve().parents[1]
DECK    = PROJECT / "model" / "cosim.sp"
HOST    = PROJECT / "model" / "cosim_host.sv"
RTL     = PROJECT / "rtl"
OSDI    = PROJECT / "build" / "model" / "vco_phase.osdi"

REFERENCE_PERIOD = 6.4e-9
# First rising REF edge, which is also the first sampling instant
FIRST_EDGE       = 1e-9
LOGIC_CYCLE      = 12.8e-9
RESET_RELEASE    = 50e-9
HYSTERESIS       = 0.01
# RC copy of VTUNE at the window comparators, 20 ns
COPY_R           = 20e3
COPY_C           = 1e-12
# Time points a run may take for each simulated us, about twice what a
# settled run takes
POINTS_PER_US    = 40000

SCENARIO = {
    "stop_us":        None,
    "fallback":       False,
    "warm":           None,
    "carry_units":    None,
    "mode_switch_us": None,
    "offset_ff":      0.0,
    "drift":          [],
    "temperature":    [],
    "divider_shift":  [],
    "logic_skew":     [],
    "kick":           None,
    "record_ns":      5.0,
}

LOOP_COLUMNS  = ["time", "v(vtune)", "v(phase_ps)", "v(capacitance)"]
EVENT_COLUMNS = ["time_ns", "pd", "en", "dzen", "dzwide", "dzclr", "fb", "preset", "drst", "coarse",
                 "fine", "lock", "lol", "status", "state", "coarse_read", "fine_read", "hi", "lo", "flag", "sequence"]
SWITCHES      = ["pd", "en", "dzen", "dzwide", "dzclr", "fb", "preset", "drst", "lock", "lol", "hi", "lo", "flag"]
READ_COLUMNS  = ["time_ns", "sample_ns", "state", "count", "delta", "flag"]
EDGE_CLOCKS   = ("ref", "div")

# Bits of the STATUS register
STATUS_BITS = {"lock": 0, "lol": 1, "cal_fail": 2, "drift_limit": 3, "hi": 4, "lo": 5}


# ------------------------------------------------------------------------------
# Scenario
# ------------------------------------------------------------------------------
def _number(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low} to {high}")
    return float(value)


def _code(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 63:
        raise ValueError(f"{name} must be a whole code from 0 to 63, got {value!r}")
    return value


# Waveforms of a scenario, as (time in us, value) points
WAVEFORMS = [
    ("drift",         "an offset in fF",           -400.0, 400.0),
    ("temperature",   "degrees C",                 -60.0,  160.0),
    ("divider_shift", "a delay in ns",             -10.0,  10.0),
    ("logic_skew",    "a skew in ns",              -10.0,  10.0),
]


def _waveform(name, what, value, stop_us, low, high):
    label = name.replace("_", " ")
    if not isinstance(value, (list, tuple)):
        raise ValueError(f"{label} must be a list of points")
    points = []
    for point in value:
        if not isinstance(point, (list, tuple)) or len(point) != 2:
            raise ValueError(f"a {label} point holds a time in us and {what}")
        points.append((_number(f"{label} time", point[0], 0.0, stop_us), _number(label, point[1], low, high)))
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError(f"{label} times must increase")
    return points


def check_scenario(scenario):
    """Return a complete copy of the scenario, filled from SCENARIO where it is silent."""
    if not isinstance(scenario, dict):
        raise ValueError("a scenario must be a mapping")
    unknown = sorted(set(scenario) - set(SCENARIO))
    if unknown:
        raise ValueError(f"the scenario has unknown keys {', '.join(unknown)}")
    s = dict(SCENARIO, **scenario)

    s["stop_us"] = _number("stop_us", s["stop_us"], 0.1, 200.0)
    s["offset_ff"] = _number("offset_ff", s["offset_ff"], -400.0, 400.0)
    s["record_ns"] = _number("record_ns", s["record_ns"], 0.1, 100.0)
    if not isinstance(s["fallback"], bool):
        raise ValueError("fallback must be true or false")

    if s["warm"] is not None:
        if not isinstance(s["warm"], (list, tuple)) or len(s["warm"]) != 2:
            raise ValueError("warm must hold a coarse and a fine code")
        s["warm"] = (_code("warm coarse", s["warm"][0]), _code("warm fine", s["warm"][1]))

    if s["carry_units"] is not None:
        value = s["carry_units"]
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= 63:
            raise ValueError(f"carry_units must be a whole count from 1 to 63, got {value!r}")

    if s["mode_switch_us"] is not None:
        s["mode_switch_us"] = _number("mode_switch_us", s["mode_switch_us"], 0.2, s["stop_us"])

    for name, what, low, high in WAVEFORMS:
        s[name] = _waveform(name, what, s[name], s["stop_us"], low, high)

    if s["kick"] is not None:
        if not isinstance(s["kick"], (list, tuple)) or len(s["kick"]) != 3:
            raise ValueError("a kick holds a time in us, a current in uA and a width in ns")
        s["kick"] = (_number("kick time", s["kick"][0], 0.0, s["stop_us"]),
                     _number("kick current", s["kick"][1], -10000.0, 10000.0),
                     _number("kick width", s["kick"][2], 0.1, 1000.0))
    return s


# ------------------------------------------------------------------------------
# Deck files
# ------------------------------------------------------------------------------
def settling_values(p):
    """The banks' settling for the deck, share and tau in ns of each kernel."""
    missing = [name for name in loop_model.SETTLING if name not in p]
    if missing:
        raise ValueError(f"the cosim deck needs the bank settling, and the set lacks {', '.join(missing)}")
    return {name.replace("_tau_ns", "_ns"): p[name] for name in loop_model.SETTLING}


def deck_parameters(parameters, scenario):
    p = loop_model.check_parameters(parameters)
    s = check_scenario(scenario)
    values = {
        "t_ref":         REFERENCE_PERIOD,
        "t_first":       FIRST_EDGE,
        "f_centre":      p["f_centre_ghz"] * 1e9,
        "v_centre":      loop_model.CENTRE_VTUNE,
        "v_low":         p["window_v"][0],
        "v_high":        p["window_v"][1],
        "kv_low":        p["kv_mhz_per_v"][0] * 1e6,
        "kv_high":       p["kv_mhz_per_v"][1] * 1e6,
        "v_min":         loop_model.COMPLIANCE[0],
        "v_max":         loop_model.COMPLIANCE[1],
        "c_tank":        loop_model.TANK_FF * 1e-15,
        "t_fit":         p["temperature_c"],
        **loop_model.temperature_fit(p),
        "hysteresis":    HYSTERESIS,
        "copy_r":        COPY_R,
        "copy_c":        COPY_C,
        "tp":            p["tp_ns"] * 1e-9,
        "divider_delay": p["divider_delay_ns"] * 1e-9,
        "pfd_reset":     p["pfd_reset_ns"] * 1e-9,
        "dz_narrow":     p["dead_zone_narrow_ps"] * 1e-12,
        "dz_wide":       p["dead_zone_wide_ps"] * 1e-12,
        "icp_sampling":  p["icp_sampling_ua"] * 1e-6,
        "icp_fallback":  p["icp_fallback_ua"] * 1e-6,
        "r1":            p["r1_kohm"] * 1e3,
        "r1_fallback":   p["r1_fallback_kohm"] * 1e3,
        "c1":            p["c1_pf"] * 1e-12,
        "c2":            p["c2_pf"] * 1e-12,
        "coarse_step":   p["coarse_step_ff"],
        "fine_step":     p["fine_step_ff"],
        "coarse_centre": p["coarse_centre"],
        "fine_centre":   p["fine_centre"],
        **settling_values(p),
        "offset":        s["offset_ff"],
        "record_step":   s["record_ns"] * 1e-9,
        "stop_time":     s["stop_us"] * 1e-6,
    }
    if values["r1_fallback"] <= values["r1"]:
        raise ValueError("R1 in fallback must be above its sampling value")
    return "".join(f".param {name:<14} = {value:.9g}\n" for name, value in values.items())


def deck_text(scenario):
    """The cosim deck with the run's budget of time points written in.

    stop after takes a literal count, because ngspice prints a count of a
    million or more as 4.8e+06, which stop after cannot read."""
    budget = math.ceil(POINTS_PER_US * check_scenario(scenario)["stop_us"])
    return DECK.read_text().replace("$&step_budget", str(budget))


def _pwl(points, start):
    """PWL pairs in s from (us, value) points, starting at start until the first point."""
    pairs = [(0.0, start if not points or points[0][0] > 0.0 else points[0][1])]
    pairs += [(time * 1e-6, value) for time, value in points if time > 0.0]
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in pairs)


def deck_events(parameters, scenario):
    s = check_scenario(scenario)
    lines = [f"Vreset rst_n 0  PWL(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 1e-9:.6g} 1)",
             f"Vdrift drift 0  PWL({_pwl(s['drift'], 0.0)})",
             f"Vtemp  temperature 0  PWL({_pwl(s['temperature'], parameters['temperature_c'])})",
             f"Vshift shift 0  PWL({_pwl(s['divider_shift'], 0.0)})",
             f"Vskew  skew 0  PWL({_pwl(s['logic_skew'], 0.0)})"]
    if s["kick"] is None:
        lines.append("Ikick  0 vtune  0")
    else:
        start, current, width = s["kick"]
        lines.append(f"Ikick  0 vtune  PULSE(0 {current * 1e-6:.9g} {start * 1e-6:.9g} 1n 1n "
                     f"{width * 1e-9:.9g} 1)")
    return "\n".join(lines) + "\n"


def host_parameters(scenario):
    s = check_scenario(scenario)
    warm = s["warm"]
    mode_cycle = 0
    if s["mode_switch_us"] is not None:
        mode_cycle = max(8, round((s["mode_switch_us"] * 1e-6 - RESET_RELEASE) / LOGIC_CYCLE))
    return {
        "FALLBACK":    int(s["fallback"]),
        "WARM":        int(warm is not None),
        "WARM_COARSE": warm[0] if warm else 0,
        "WARM_FINE":   warm[1] if warm else 31,
        "MODE_CYCLE":  mode_cycle,
        "CARRY_UNITS": s["carry_units"] or 0,
    }


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def _table(path, header, what, scale=1.0):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no {what}")
    if [name.lower() for name in lines[0].split()] != header:
        raise ValueError(f"{path}: unexpected columns {lines[0]}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: expected {len(header)} columns")
        # The logic is unknown until its reset has reached every register
        if any(set(field) & set("xXzZ") for field in fields[1:]):
            if rows or float(fields[0]) * scale > RESET_RELEASE:
                raise ValueError(f"{path}:{number}: unknown value after reset")
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values are not finite")
    if np.any(np.diff(data[:, 0]) < 0.0):
        raise ValueError(f"{path}: time decreases")
    return data


def read_run_end(path, stop_time):
    """Check that the run reached its stop time within its time-point budget."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    found = re.fullmatch(r"points (\S+) reached (\S+)", path.read_text().strip())
    if found is None:
        raise ValueError(f"{path}: no count of time points")
    # ngspice prints a count of a million or more as 2.16279E+06
    try:
        points, reached = float(found.group(1)), float(found.group(2))
    except ValueError:
        raise ValueError(f"{path}: the count or the end time is not a number") from None
    if not math.isfinite(points) or points < 1 or points != int(points):
        raise ValueError(f"{path}: {found.group(1)} is not a count of time points")
    points = int(points)
    if not math.isfinite(reached) or reached < stop_time * (1 - 1e-9):
        raise RuntimeError(f"the model spent {points} time points and stopped at {reached * 1e6:.4g} us "
                           f"of {stop_time * 1e6:.4g} us")
    return points


def read_events(path):
    """Read the host's event record into a dict of arrays, time in s."""
    data = _table(path, EVENT_COLUMNS, "events", scale=1e-9)
    events = {"time": data[:, 0] * 1e-9}
    for index, name in enumerate(EVENT_COLUMNS[1:], 1):
        column = data[:, index]
        if np.any(column != np.rint(column)) or np.any(column < 0):
            raise ValueError(f"{path}: {name} holds values that are not codes")
        events[name] = column.astype(int)
    for name in SWITCHES:
        if np.any(events[name] > 1):
            raise ValueError(f"{path}: {name} is not a single bit")
    return events


def read_reads(path):
    """Read the host's record of count reads into a dict of arrays, times in s."""
    data = _table(path, READ_COLUMNS, "reads", scale=1e-9)
    reads = {"time": data[:, 0] * 1e-9, "sample": data[:, 1] * 1e-9}
    for index, name in enumerate(READ_COLUMNS[2:], 2):
        column = data[:, index]
        if np.any(column != np.rint(column)) or np.any(column < 0) or np.any(column > 255):
            raise ValueError(f"{path}: {name} holds values that are not codes")
        reads[name] = column.astype(int)
    if np.any(reads["flag"] > 1):
        raise ValueError(f"{path}: flag is not a single bit")
    if np.any(reads["sample"] > reads["time"]):
        raise ValueError(f"{path}: a read is sampled after it is made")
    return reads


def read_edges(path):
    """Read the host's record of rising REF and DIV edges, times in s."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["time_ns", "clock"]:
        raise ValueError(f"{path}: unexpected columns")
    times = {clock: [] for clock in EDGE_CLOCKS}
    last = -math.inf
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 2 or fields[1] not in EDGE_CLOCKS:
            raise ValueError(f"{path}:{number}: expected a time and ref or div")
        try:
            time = float(fields[0]) * 1e-9
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if not math.isfinite(time) or time < last:
            raise ValueError(f"{path}:{number}: time decreases")
        last = time
        times[fields[1]].append(time)
    if not times["ref"]:
        raise ValueError(f"{path}: no reference edges")
    return {clock: np.array(values) for clock, values in times.items()}


def read_records(folder):
    """Read the records of a run and return arrays on the loop's time grid.

    Logic signals hold their last recorded value at each sample. STATUS,
    STATE, COARSE and FINE registers are as the host last read them. The
    count reads and the clock edges are kept at their own instants.
    """
    folder = pathlib.Path(folder)
    loop = _table(folder / "loop_records.txt", [name.lower() for name in LOOP_COLUMNS], "samples")
    if len(loop) < 3 or np.any(np.diff(loop[:, 0]) <= 0.0):
        raise ValueError(f"{folder / 'loop_records.txt'}: time must increase over three samples or more")
    events = read_events(folder / "logic_events.txt")

    time = loop[:, 0]
    records = {"time": time, "vtune": loop[:, 1], "phase_ps": loop[:, 2], "capacitance_ff": loop[:, 3]}
    # The last line at a given time holds the settled values
    index = np.searchsorted(events["time"], time, side="right") - 1
    if index[0] < 0:
        raise ValueError(f"{folder}: the event record starts after the first sample")
    for name in EVENT_COLUMNS[1:]:
        values = events[name][index]
        records[name] = values == 1 if name in SWITCHES else values
    for name, bit in STATUS_BITS.items():
        records[f"status_{name}"] = (records["status"] >> bit) & 1 == 1
    records["events"] = events
    records["reads"] = read_reads(folder / "logic_reads.txt")
    records["edges"] = read_edges(folder / "clock_edges.txt")
    return records


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def compile_logic(scenario, folder):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise FileNotFoundError("iverilog is not on PATH")
    command = [iverilog, "-g2012", "-s", "cosim_host", "-o", str(folder / "cosim.vvp")]
    command += [f"-Pcosim_host.{name}={value}" for name, value in host_parameters(scenario).items()]
    command += [str(path) for path in sorted(RTL.glob("*.sv"))] + [str(HOST)]
    with open(folder / "iverilog.log", "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed, see {folder / 'iverilog.log'}")


def run(parameters, scenario, folder, osdi=OSDI):
    """Run the loop model with the logic through d_cosim and return its records.

    The records are arrays sampled every record_ns: time in s, VTUNE, the
    phase error in ps, the bank offset in fF, every logic output (LOCK, LOL,
    the codes driven and the analog controls), HI, LO and the dead-zone flag
    as the logic sees them, and the STATUS, STATE, COARSE and FINE registers
    as the host last read them, and the sequencer's state (sequence) taken
    from inside the logic. records["events"] keeps the exact instants,
    records["reads"] every count read with its sampling instant, and
    records["edges"] the rising REF and DIV edges at the logic.
    """
    parameters_text = deck_parameters(parameters, scenario)
    events_text = deck_events(parameters, scenario)
    detector_text = loop_model.detector_source(parameters)
    ngspice, osdi = loop_model.simulator(osdi)

    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("loop_records.txt", "logic_events.txt", "logic_reads.txt", "clock_edges.txt", "run_end.txt"):
        (folder / name).unlink(missing_ok=True)
    compile_logic(scenario, folder)
    (folder / "cosim.sp").write_text(deck_text(scenario))
    shutil.copyfile(osdi, folder / "vco_phase.osdi")
    (folder / "cosim_parameters.sp").write_text(parameters_text)
    (folder / "cosim_events.sp").write_text(events_text)
    (folder / "cosim_detector.sp").write_text(detector_text)

    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run([*deck.nice_prefix("cosim"), ngspice, "-b", "cosim.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (folder / "loop_records.txt").is_file():
        raise RuntimeError(f"ngspice failed, see {folder / 'ngspice.log'}")
    read_run_end(folder / "run_end.txt", check_scenario(scenario)["stop_us"] * 1e-6)
    return read_records(folder)
