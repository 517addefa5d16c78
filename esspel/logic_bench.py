# ==============================================================================
# logic_bench.py                Self-checking logic bench around the model
# ==============================================================================
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from esspel import cosim

PROJECT    = pathlib.Path(__file__).resolve().parents[1]
CENTRE     = PROJECT / "model" / "design_centre.json"
VERILOG_A  = PROJECT / "model" / "vco_phase.va"
RESET_TEST = PROJECT / "tests" / "logic" / "reset_test.sv"

LOCK_LIMIT_US   = 20.0
VCO_PERIOD_PS   = 200.0
LOCKED_PHASE_PS = 5.0
PERSIST_S       = 16 * cosim.LOGIC_CYCLE
PACING_S        = 0.5e-6
COMPLIANCE      = (0.35, 1.45)
SEARCH_START    = 32
JOBS            = 2

# Count reads and the swept divided edge
TIE_S           = 0.5e-12
SETTLED_S       = 0.15e-9
OUTLIERS        = 2
PHASE_GAP_S     = 0.5e-9

# Sequencer states
SEARCH, QUALIFY, TRACK = 2, 4, 5


# ------------------------------------------------------------------------------
# Record helpers
# ------------------------------------------------------------------------------
def changes(events, name):
    """Instants and values at which an event field changes, after its first value."""
    values = events[name]
    index = np.nonzero(np.diff(values) != 0)[0] + 1
    return events["time"][index], values[index], values[index - 1]


def first_time(events, name, value=1):
    hits = np.nonzero(events[name] == value)[0]
    return float(events["time"][hits[0]]) if len(hits) else None


def lock_time(events):
    rise = first_time(events, "lock")
    return None if rise is None else rise - cosim.RESET_RELEASE


def value_at(events, name, time):
    index = np.searchsorted(events["time"], time, side="right") - 1
    return int(events[name][max(index, 0)])


def wrapped_phase(phase_ps):
    return (np.asarray(phase_ps) + VCO_PERIOD_PS / 2) % VCO_PERIOD_PS - VCO_PERIOD_PS / 2


def final_window(records, span=0.5e-6):
    return records["time"] >= records["time"][-1] - span


def carry_units(p):
    """Fine units that one coarse step of the bank law is worth, as the host writes it."""
    return max(1, min(63, round(p["coarse_step_ff"] / p["fine_step_ff"])))


def drift_steps(events, units=None):
    """Code changes made by drift tracking, as (time, direction, carry) with
    direction -1 where capacitance comes out and +1 where it goes in. A carry
    moves the coarse code by one and the fine code from its end back by units
    less one. Any other change in TRACK has direction 0."""
    instants = np.unique(np.concatenate([changes(events, "fine")[0], changes(events, "coarse")[0]]))
    steps = []
    for time in instants:
        if value_at(events, "sequence", time - TIE_S) != TRACK:
            continue
        before = value_at(events, "fine", time - TIE_S)
        after = value_at(events, "fine", time)
        coarse = value_at(events, "coarse", time) - value_at(events, "coarse", time - TIE_S)
        direction, carry = 0, coarse != 0
        if coarse == 0 and abs(after - before) == 1:
            direction = after - before
        elif units is not None and coarse == -1 and before == 0 and after == units - 1:
            direction = -1
        elif units is not None and coarse == 1 and before == 63 and after == 64 - units:
            direction = 1
        steps.append((float(time), direction, carry))
    return steps


def asserted_for(events, name, time):
    """How long a window output had been asserted without a break just before time."""
    index = np.searchsorted(events["time"], time, side="left") - 1
    if index < 0 or events[name][index] != 1:
        return 0.0
    start = index
    while start > 0 and events[name][start - 1] == 1:
        start -= 1
    return time - float(events["time"][start])


def search_starts(events, since=0.0):
    """Entries into band search after since."""
    times, new, _ = changes(events, "sequence")
    entries = int(np.sum((new == SEARCH) & (times > since)))
    first = events["sequence"][0] == SEARCH and since <= 0.0
    return entries + int(first)


# ------------------------------------------------------------------------------
# Checks shared by the cases
# ------------------------------------------------------------------------------
def check_lock(records, checks, limit_us=LOCK_LIMIT_US):
    events = records["events"]
    lock = lock_time(events)
    checks["locks"] = lock is not None and lock * 1e6 < limit_us
    return lock


def check_never_cal_fail(records, checks):
    checks["no_cal_fail"] = not records["status_cal_fail"].any()


def check_lock_held(records, checks, since):
    # Lines at the instant itself are the steps of one settling update
    events = records["events"]
    after = events["time"] > since + TIE_S
    checks["lock_held"] = bool(np.all(events["lock"][after] == 1)) and not records["lol"].any()


def check_phase_locked(records, checks):
    window = final_window(records)
    checks["phase_locked"] = bool(np.all(np.abs(wrapped_phase(records["phase_ps"][window])) < LOCKED_PHASE_PS))


def check_vtune_inside(records, checks, low, high):
    checks["vtune_settled"] = low <= records["vtune"][-1] <= high


def check_narrow_before_sscp(records, checks):
    events = records["events"]
    enable = first_time(events, "en")
    narrow = np.nonzero((events["dzen"] == 1) & (events["dzwide"] == 0))[0]
    checks["narrow_before_sscp"] = enable is not None and len(narrow) > 0 and events["time"][narrow[0]] < enable


def check_sampling_at_lock(records, checks):
    events = records["events"]
    rise = first_time(events, "lock")
    checks["sampling_at_lock"] = rise is not None and all(
        value_at(events, name, rise) == value for name, value in
        (("en", 1), ("fb", 0), ("dzen", 1), ("dzwide", 1)))


def check_never_lock_with_cal_fail(records, checks):
    events = records["events"]
    reads = np.nonzero((events["status"] >> cosim.STATUS_BITS["cal_fail"]) & 1)[0]
    if len(reads):
        failed = events["time"][reads[0]]
        checks["no_lock_with_cal_fail"] = not np.any((events["time"] >= failed) & (events["lock"] == 1)) \
            and not np.any((events["status"] & 1) & ((events["status"] >> 2) & 1))
    else:
        checks["no_lock_with_cal_fail"] = True


def check_read_back(records, checks):
    checks["codes_read_back"] = (records["coarse_read"][-1] == records["coarse"][-1]
                                 and records["fine_read"][-1] == records["fine"][-1])


def check_steps(records, checks, down, up, units=None, carries=(0, 0)):
    """Every drift step and carry goes the right way, at its pacing and after
    persistence, with at least down steps down, up steps up, and the carries
    down and up that carries asks for."""
    events = records["events"]
    steps = drift_steps(events, units)
    right, paced, persisted = True, True, True
    for index, (time, step, _) in enumerate(steps):
        high_before = value_at(events, "hi", time - 1e-12)
        low_before = value_at(events, "lo", time - 1e-12)
        # HI means VTUNE above the window, so capacitance comes out
        if (high_before and step != -1) or (low_before and step != 1) or not (high_before or low_before):
            right = False
        side = "hi" if high_before else "lo"
        if asserted_for(events, side, time) < PERSIST_S:
            persisted = False
        if index and time - steps[index - 1][0] < PACING_S:
            paced = False
    checks["step_direction"] = right
    checks["step_pacing"] = paced
    checks["step_persistence"] = persisted
    if down:
        checks["steps_down"] = sum(1 for _, step, carry in steps if step < 0 and not carry) >= down
    if up:
        checks["steps_up"] = sum(1 for _, step, carry in steps if step > 0 and not carry) >= up
    if carries[0]:
        checks["carries_down"] = sum(1 for _, step, carry in steps if step < 0 and carry) >= carries[0]
    if carries[1]:
        checks["carries_up"] = sum(1 for _, step, carry in steps if step > 0 and carry) >= carries[1]
    if not any(carries):
        checks["no_carry"] = not any(carry for _, _, carry in steps)
    return steps


# ------------------------------------------------------------------------------
# Count reads and the dead-zone flag
# ------------------------------------------------------------------------------
def edges_before(times, instant):
    """Edges before an instant, as the least and the most a flop can have taken
    when an edge falls within TIE_S of it."""
    return (int(np.searchsorted(times, instant - TIE_S, side="left")),
            int(np.searchsorted(times, instant + TIE_S, side="right")))


def true_count(records, instant):
    """Range of divided edges since the last DRST release, before an instant."""
    events, divided = records["events"], records["edges"]["div"]
    if value_at(events, "drst", instant):
        return 0, 0
    times, new, _ = changes(events, "drst")
    falls = times[(new == 0) & (times <= instant)]
    release = falls[-1] if len(falls) else events["time"][0]
    start = int(np.searchsorted(divided, release, side="right"))
    low, high = edges_before(divided, instant)
    return max(low - start, 0), max(high - start, 0)


def check_counts(records, checks):
    """Every count the sequencer reads equals the divided edges since the
    release, and every window in TRACK is the difference of two such counts."""
    reads = records["reads"]
    exact = True
    for sample, count in zip(reads["sample"], reads["count"]):
        low, high = true_count(records, sample)
        exact &= (count - low) % 256 <= high - low
    windows = 0
    windows_exact = True
    for i in range(1, len(reads["time"])):
        if reads["state"][i] == TRACK and reads["state"][i - 1] == TRACK:
            windows += 1
            windows_exact &= reads["delta"][i] == (reads["count"][i] - reads["count"][i - 1]) % 256
    checks["counts_exact"] = len(reads["time"]) > 0 and bool(exact)
    checks["windows_exact"] = windows > 0 and bool(windows_exact)
    return len(reads["time"]), windows


def check_flag_reads(records, checks):
    """The flag that each read returns is the block's latched flag at its sampling instant."""
    events, reads = records["events"], records["reads"]
    times, _, _ = changes(events, "flag")
    right = True
    for sample, seen in zip(reads["sample"], reads["flag"]):
        low, high = edges_before(times, sample)
        if low == high:
            right &= value_at(events, "flag", sample) == seen
    checks["flag_synchronised"] = len(reads["time"]) > 0 and bool(right)


def check_flags_kept(records, checks):
    """No latched flag is cleared before a read has returned it, except by the
    clear that goes with entering QUALIFY or the handover. Returns the flags
    returned by reads in TRACK."""
    events, reads = records["events"], records["reads"]
    times, new, _ = changes(events, "flag")
    rises, falls = times[new == 1], times[new == 0]
    times, new, _ = changes(events, "dzclr")
    clears = times[new == 1]
    kept, in_track = True, 0
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            continue
        issued = clears[(clears >= rise) & (clears <= later[0])]
        if not len(issued):
            kept = False
            continue
        clear = issued[0]
        if value_at(events, "sequence", clear - TIE_S) != value_at(events, "sequence", clear):
            continue
        read = np.nonzero(np.abs(reads["time"] - clear) <= TIE_S)[0]
        if not len(read) or reads["flag"][read[0]] != 1 or reads["sample"][read[0]] < rise - TIE_S:
            kept = False
        elif reads["state"][read[0]] == TRACK:
            in_track += 1
    checks["flags_kept"] = bool(kept)
    return in_track


def window_phases(records):
    """Settled phase of the divided edge after the rising REF edge in each
    window between two reads in TRACK, wrapped to within half a period."""
    reads, reference, divided = records["reads"], records["edges"]["ref"], records["edges"]["div"]
    period = float(np.median(np.diff(reference)))
    phases = []
    for i in range(1, len(reads["time"])):
        if reads["state"][i] != TRACK or reads["state"][i - 1] != TRACK:
            continue
        inside = divided[(divided >= reads["sample"][i - 1]) & (divided < reads["sample"][i])]
        previous = np.searchsorted(reference, inside, side="right") - 1
        inside, previous = inside[previous >= 0], previous[previous >= 0]
        if not len(inside):
            continue
        offsets = inside - reference[previous]
        around = (offsets - offsets[0] + period / 2) % period - period / 2
        middle = float(np.median(around))
        # A window counts when all but a few single edges sit at one phase
        if np.count_nonzero(np.abs(around - middle) > SETTLED_S) <= OUTLIERS:
            phases.append((offsets[0] + middle + period / 2) % period - period / 2)
    return np.array(phases), period


def read_margin(records, until):
    """Closest approach of a divided edge to the sampling instant of a read in
    TRACK before until."""
    reads, divided = records["reads"], records["edges"]["div"]
    chosen = (reads["state"] == TRACK) & (reads["sample"] < until)
    if not np.any(chosen) or not len(divided):
        return None
    samples = reads["sample"][chosen]
    index = np.clip(np.searchsorted(divided, samples), 1, len(divided) - 1)
    return float(np.min(np.minimum(np.abs(divided[index] - samples), np.abs(samples - divided[index - 1]))))


def widest_gap(phases, period):
    """Widest stretch of the reference period that no phase falls in."""
    if not len(phases):
        return period
    ordered = np.sort(np.asarray(phases) % period)
    return float(np.max(np.diff(np.append(ordered, ordered[0] + period))))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def cold_start(parameters, records, checks):
    lock = check_lock(records, checks)
    check_never_cal_fail(records, checks)
    check_narrow_before_sscp(records, checks)
    check_sampling_at_lock(records, checks)
    if lock is not None:
        check_lock_held(records, checks, lock + cosim.RESET_RELEASE)
    check_phase_locked(records, checks)
    check_vtune_inside(records, checks, *parameters["window_v"])
    check_read_back(records, checks)
    return {"lock_us": lock * 1e6 if lock else None, "coarse": records["coarse"][-1],
            "vtune_v": records["vtune"][-1]}


def half_step(parameters, records, checks):
    lock = check_lock(records, checks)
    check_never_cal_fail(records, checks)
    check_phase_locked(records, checks)
    check_vtune_inside(records, checks, *COMPLIANCE)
    return {"lock_us": lock * 1e6 if lock else None, "coarse": records["coarse"][-1],
            "vtune_v": records["vtune"][-1]}


def residual(parameters, records, checks):
    events = records["events"]
    lock = check_lock(records, checks)
    check_never_cal_fail(records, checks)
    handover = first_time(events, "en")
    outside = handover is not None and (value_at(events, "lo", handover) or value_at(events, "hi", handover))
    checks["outside_at_handover"] = bool(outside)
    steps = check_steps(records, checks, 0, 1, carry_units(parameters))
    check_phase_locked(records, checks)
    check_vtune_inside(records, checks, *parameters["window_v"])
    return {"lock_us": lock * 1e6 if lock else None, "steps": len(steps), "vtune_v": records["vtune"][-1]}


def warm_start(parameters, records, checks):
    events = records["events"]
    lock = check_lock(records, checks, limit_us=10.0)
    check_never_cal_fail(records, checks)
    check_narrow_before_sscp(records, checks)
    loaded = events["time"] > 1.2e-6
    checks["no_band_search"] = (bool(np.all(events["coarse"][loaded] == parameters["coarse_centre"]))
                                and not np.any(events["sequence"] == SEARCH))
    checks["qualified"] = bool(np.any(events["sequence"] == QUALIFY))
    check_phase_locked(records, checks)
    return {"lock_us": lock * 1e6 if lock else None}


def cal_fail(parameters, records, checks):
    events = records["events"]
    checks["cal_fail_set"] = bool(records["status_cal_fail"][-1])
    checks["never_locked"] = not np.any(events["lock"] == 1)
    checks["searched_twice"] = search_starts(events) == 2
    check_never_lock_with_cal_fail(records, checks)
    failed = np.nonzero(records["status_cal_fail"])[0]
    return {"cal_fail_us": records["time"][failed[0]] * 1e6 if len(failed) else None,
            "searches": search_starts(events)}


def relock(parameters, records, checks):
    events = records["events"]
    lock = check_lock(records, checks)
    step = STEP_US * 1e-6
    checks["locked_before_step"] = lock is not None and value_at(events, "lock", step) == 1
    lol_rise = first_time(events, "lol")
    checks["lol_set"] = lol_rise is not None and lol_rise > step
    read = np.nonzero((events["status"] >> cosim.STATUS_BITS["lol"]) & 1)[0]
    checks["lol_read"] = len(read) > 0
    if lol_rise is not None and len(read):
        # Sticky until the host's read of STATUS, then clear
        read_time = events["time"][read[0]]
        held = (events["time"] >= lol_rise) & (events["time"] < read_time - 2 * cosim.LOGIC_CYCLE)
        checks["lol_sticky_until_read"] = bool(np.all(events["lol"][held] == 1)) and records["lol"][-1] == 0
    else:
        checks["lol_sticky_until_read"] = False
    checks["searched_again"] = search_starts(events, since=step) == 1
    checks["relocked"] = bool(events["lock"][-1] == 1)
    check_never_cal_fail(records, checks)
    check_phase_locked(records, checks)
    relocked = np.nonzero((events["time"] > (lol_rise or np.inf)) & (events["lock"] == 1))[0]
    return {"lol_us": lol_rise * 1e6 if lol_rise else None,
            "relock_us": events["time"][relocked[0]] * 1e6 if len(relocked) else None,
            "coarse": records["coarse"][-1]}


def drift_both(parameters, records, checks):
    lock = check_lock(records, checks, limit_us=10.0)
    steps = check_steps(records, checks, 1, 1, carry_units(parameters))
    if lock is not None:
        check_lock_held(records, checks, lock + cosim.RESET_RELEASE)
    check_never_cal_fail(records, checks)
    check_vtune_inside(records, checks, *parameters["window_v"])
    gaps = np.diff([time for time, _, _ in steps]) * 1e6
    return {"steps_down": sum(1 for _, s, _ in steps if s < 0), "steps_up": sum(1 for _, s, _ in steps if s > 0),
            "min_gap_us": float(gaps.min()) if len(gaps) else None}


def carry(parameters, records, checks, down):
    events = records["events"]
    lock = check_lock(records, checks, limit_us=10.0)
    units = carry_units(parameters)
    steps = check_steps(records, checks, 1, 0, units, (1, 0)) if down else \
        check_steps(records, checks, 0, 1, units, (0, 1))
    if lock is not None:
        check_lock_held(records, checks, lock + cosim.RESET_RELEASE)
    check_never_cal_fail(records, checks)
    checks["no_drift_limit"] = not records["status_drift_limit"].any()
    check_vtune_inside(records, checks, *parameters["window_v"])
    check_read_back(records, checks)
    carried = [time for time, _, was_carry in steps if was_carry]
    after = records["time"] >= (carried[0] if carried else np.inf)
    peak = float(np.max(np.abs(wrapped_phase(records["phase_ps"][after])))) if after.any() else None
    return {"steps": len(steps), "carries": len(carried), "carry_us": carried[0] * 1e6 if carried else None,
            "peak_after_carry_ps": peak, "coarse": records["coarse"][-1], "fine": records["fine"][-1],
            "vtune_v": records["vtune"][-1]}


def carry_down(parameters, records, checks):
    return carry(parameters, records, checks, True)


def carry_up(parameters, records, checks):
    return carry(parameters, records, checks, False)


def drift_limit(parameters, records, checks):
    check_lock(records, checks, limit_us=10.0)
    check_steps(records, checks, 1, 0, carry_units(parameters))
    checks["banks_at_end"] = records["fine"][-1] == 0 and records["coarse"][-1] == 0
    checks["drift_limit_set"] = bool(records["status_drift_limit"][-1])
    checks["still_locked"] = bool(records["lock"][-1])
    check_never_cal_fail(records, checks)
    return {"coarse": records["coarse"][-1], "fine": records["fine"][-1], "vtune_v": records["vtune"][-1]}


def banks_exhausted(parameters, records, checks):
    events = records["events"]
    checks["banks_at_end"] = records["fine"][-1] == 0 and records["coarse"][-1] == 0
    checks["cal_fail_set"] = bool(records["status_cal_fail"][-1])
    checks["lock_released"] = records["lock"][-1] == 0
    check_never_lock_with_cal_fail(records, checks)
    failed = np.nonzero(records["status_cal_fail"])[0]
    return {"cal_fail_us": records["time"][failed[0]] * 1e6 if len(failed) else None,
            "vtune_v": records["vtune"][-1], "lock_ever": int(np.any(events["lock"] == 1))}


def fallback(parameters, records, checks):
    events = records["events"]
    lock = check_lock(records, checks, limit_us=10.0)
    if lock is not None:
        locked = events["time"] >= lock + cosim.RESET_RELEASE
        checks["helper_alone"] = bool(np.all(events["en"][locked] == 0) and np.all(events["fb"][locked] == 1)
                                      and np.all(events["dzen"][locked] == 0))
        check_lock_held(records, checks, lock + cosim.RESET_RELEASE)
    else:
        checks["helper_alone"] = False
    check_steps(records, checks, 1, 0, carry_units(parameters))
    check_never_cal_fail(records, checks)
    return {"lock_us": lock * 1e6 if lock else None, "fine": records["fine"][-1]}


def divided_edge(parameters, records, checks):
    lock = check_lock(records, checks, limit_us=10.0)
    if lock is not None:
        check_lock_held(records, checks, lock + cosim.RESET_RELEASE)
    check_never_cal_fail(records, checks)

    # A locked divided edge lies within the wide dead zone of the rising REF
    # edge, so the reads sample at least half a period less the zone from it
    margin = read_margin(records, SWEEP_START_US * 1e-6)
    least = cosim.REFERENCE_PERIOD / 2 - parameters["dead_zone_wide_ps"] * 1e-12
    checks["reads_clear_of_lock"] = margin is not None and margin >= least

    reads, windows = check_counts(records, checks)
    check_flag_reads(records, checks)
    flags = check_flags_kept(records, checks)
    checks["flags_in_track"] = flags >= SWEEP_STEPS
    phases, period = window_phases(records)
    gap = widest_gap(phases, period)
    checks["period_covered"] = gap <= PHASE_GAP_S
    return {"margin_ns": margin * 1e9 if margin is not None else None, "reads": reads, "windows": windows,
            "phases": len(phases), "widest_gap_ns": gap * 1e9, "flags_in_track": flags}


STEP_US = 7.5

# The logic's DIV alone is swept in SWEEP_STEPS steps over a whole reference
# period from the rising REF edge. In each step one divided edge at the PFD
# moves by SHIFT_NS, late and early in turn, just past the wide dead zone, so
# a single short pulse latches the flag. A step lasts two count windows and
# four reference periods, so these pulses walk through the count window in
# steps of two logic cycles.
SWEEP_START_US = 7.0
SWEEP_STEPS    = 16
SHIFT_NS       = 0.7
DWELL_PERIODS  = 132


def divided_edge_scenario(p):
    period = cosim.REFERENCE_PERIOD * 1e6
    first = cosim.FIRST_EDGE * 1e6
    step = period * 1e3 / SWEEP_STEPS
    dwell = DWELL_PERIODS * period
    skew, shift = [], []
    for k in range(SWEEP_STEPS):
        begin = SWEEP_START_US + k * dwell
        if k:
            skew += [[begin, (k - 1) * step], [begin + 0.02, k * step]]

        # Ramps slower than the edge itself, between the falling and rising edges
        edge = first + round((begin + dwell / 2 - first) / period) * period
        amount = SHIFT_NS if k % 2 == 0 else -SHIFT_NS
        shift += [[edge - 2.4e-3, 0.0], [edge - 0.9e-3, amount], [edge + 1.0e-3, amount], [edge + 2.5e-3, 0.0]]
    stop = SWEEP_START_US + SWEEP_STEPS * dwell
    return {"stop_us": stop, "warm": centre(p), "divider_shift": shift, "logic_skew": skew}


def centre(p):
    return [p["coarse_centre"], p["fine_centre"]]


def bank_end(p, heavy_ff, coarse, fine, stop_us=11.0):
    """Warm start at the given codes, with the tank heavy_ff above what they
    need (light where negative)."""
    return {"stop_us": stop_us, "warm": [coarse, fine],
            "offset_ff": p["coarse_step_ff"] * (p["coarse_centre"] - coarse)
            + p["fine_step_ff"] * (p["fine_centre"] - fine) + heavy_ff}


# name: (check, bank-law changes, scenario from the parameter set)
CASES = {
    "cold_start":      (cold_start, {}, lambda p: {"stop_us": 13.0}),
    "half_step":       (half_step, {}, lambda p: {"stop_us": 13.0, "offset_ff": p["coarse_step_ff"] / 2}),
    # A coarse step of 20.7 MHz ends the search 18 MHz fast, so VTUNE settles near 0.6 V
    "residual":        (residual, {"coarse_step_ff": 7.0}, lambda p: {"stop_us": 14.0, "offset_ff": 0.91}),
    "warm_start":      (warm_start, {}, lambda p: {"stop_us": 8.0, "warm": centre(p)}),
    "cal_fail":        (cal_fail, {}, lambda p: {"stop_us": 30.0, "offset_ff": 250.0}),
    "relock":          (relock, {}, lambda p: {"stop_us": 29.0, "warm": centre(p),
                                               "drift": [[STEP_US, 0.0], [STEP_US + 0.02, 20.0]]}),
    "drift_both":      (drift_both, {}, lambda p: {"stop_us": 18.5, "warm": centre(p),
                                                   "drift": [[7.5, 0.0], [8.5, 6.0], [11.0, 6.0], [13.0, -6.0]]}),
    # HI or LO stays after the fine bank's last unit, so the tracker carries
    # into the coarse bank and steps on from the far side of the fine range
    "carry_down":      (carry_down, {}, lambda p: bank_end(p, 9.0, p["coarse_centre"], 1, 13.0)),
    "carry_up":        (carry_up, {}, lambda p: bank_end(p, -9.0, p["coarse_centre"], 62, 13.0)),
    # One step down recentres VTUNE with both banks at their end
    "drift_limit":     (drift_limit, {}, lambda p: bank_end(p, 5.5, 0, 1)),
    # HI stays after the last unit of both banks, which is a failed calibration
    "banks_exhausted": (banks_exhausted, {}, lambda p: bank_end(p, 9.0, 0, 1)),
    "fallback":        (fallback, {}, lambda p: {"stop_us": 11.0, "warm": centre(p), "fallback": True,
                                                 "drift": [[7.5, 0.0], [8.5, 6.0]]}),
    "divided_edge":    (divided_edge, {}, divided_edge_scenario),
}


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------
def _format(value):
    if value is None:
        return "none"
    if isinstance(value, (float, np.floating)):
        return f"{value:.3g}"
    return str(int(value)) if isinstance(value, (bool, np.bool_, np.integer)) else str(value)


def run_case(name, parameters, osdi, folder):
    """Run one case. Return its line, the number of failed checks and whether it ran."""
    check, law, scenario = CASES[name]
    case_parameters = dict(parameters, **law)
    # The host writes the bank law's carry worth, which the reset value does not match
    settings = dict(scenario(case_parameters), carry_units=carry_units(case_parameters))
    try:
        records = cosim.run(case_parameters, settings, folder / name, osdi=osdi)
        checks = {}
        figures = check(case_parameters, records, checks)
    except (OSError, RuntimeError, ValueError, IndexError) as error:
        return f"case {name}: fail could not run ({error})", 1, False
    failed = [check_name for check_name, passed in checks.items() if not passed]
    words = " ".join(f"{key}={_format(value)}" for key, value in figures.items())
    verdict = "pass" if not failed else "fail " + ",".join(failed)
    return f"case {name}: {verdict} {words}", len(failed), True


def build_model(folder):
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise FileNotFoundError("openvaf is not on PATH")
    osdi = folder / "vco_phase.osdi"
    result = subprocess.run([openvaf, str(VERILOG_A), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise RuntimeError(f"openvaf failed: {result.stdout}{result.stderr}")
    return osdi


def reset_unknowns(folder):
    """Compile and run the Icarus reset test and return its count of unknown output bits."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise FileNotFoundError("iverilog or vvp is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "reset_test.vvp"
    sources = [str(path) for path in sorted((PROJECT / "rtl").glob("*.sv"))] + [str(RESET_TEST)]
    compiled = subprocess.run([iverilog, "-g2012", "-s", "reset_test", "-o", str(program)] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed: {compiled.stdout}{compiled.stderr}")
    result = subprocess.run([vvp, "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_test.log").write_text(result.stdout + result.stderr)
    return parse_reset_log(result.stdout, result.returncode)


def parse_reset_log(text, returncode=0):
    if returncode != 0:
        raise RuntimeError(f"the reset test exited with {returncode}")
    found = re.findall(r"^reset_unknowns = (\d+)$", text, flags=re.MULTILINE)
    runs = re.findall(r"^(cold|warm): unknown_bits = (\d+)", text, flags=re.MULTILINE)
    if len(found) != 1 or sorted(name for name, _ in runs) != ["cold", "warm"]:
        raise ValueError("the reset test printed no count for each run")
    total = int(found[0])
    if total != sum(int(count) for _, count in runs):
        raise ValueError("the reset test's total does not match its runs")
    return total


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = arguments or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        print(f"unknown cases: {' '.join(unknown)}", file=sys.stderr)
        return 2

    with open(CENTRE) as handle:
        parameters = json.load(handle)
    osdi = build_model(folder)

    # Cases run side by side, longest first, and print in their own order
    def length(name):
        check, law, scenario = CASES[name]
        return -scenario(dict(parameters, **law))["stop_us"]

    failures, every_case_ran = 0, True
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = {name: pool.submit(run_case, name, parameters, osdi, folder) for name in sorted(names, key=length)}
        for name in names:
            line, failed, ran = runs[name].result()
            print(line, flush=True)
            failures += failed
            every_case_ran &= ran

    count = reset_unknowns(folder / "reset")
    print(f"reset_unknowns = {count}")
    print(f"failures = {failures}")
    return 0 if every_case_ran else 1


if __name__ == "__main__":
    sys.exit(main())
