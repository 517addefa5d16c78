# ==============================================================================
# test_logic_bench.py           Logic bench checks and reset count
# ==============================================================================
import pathlib

import numpy as np
import pytest

from esspel import cosim, logic_bench

CASES = pathlib.Path(__file__).parent / "cases"
CYCLE = cosim.LOGIC_CYCLE


def events(rows):
    """Events from (time in s, changes) rows, every other field held."""
    state = {name: 0 for name in cosim.EVENT_COLUMNS[1:]}
    state.update(fine=32, sequence=logic_bench.TRACK)
    table = {name: [] for name in ["time"] + cosim.EVENT_COLUMNS[1:]}
    for time, change in rows:
        state.update(change)
        table["time"].append(time)
        for name in cosim.EVENT_COLUMNS[1:]:
            table[name].append(state[name])
    return {name: np.array(values) for name, values in table.items()}


def step_records(rows):
    return {"events": events(rows)}


def high_then_step(asserted, step):
    start = 2e-6
    return [(0.0, {}), (start, {"hi": 1}), (start + asserted, {"fine": 32 + step})]


# ------------------------------------------------------------------------------
# Drift steps
# ------------------------------------------------------------------------------
def test_step_down_on_high_passes():
    checks = {}
    logic_bench.check_steps(step_records(high_then_step(20 * CYCLE, -1)), checks, 1, 0)
    assert checks == {"step_direction": True, "step_pacing": True, "step_persistence": True, "steps_down": True}


def test_step_up_on_high_fails():
    checks = {}
    logic_bench.check_steps(step_records(high_then_step(20 * CYCLE, +1)), checks, 1, 0)
    assert not checks["step_direction"] and not checks["steps_down"]


def test_step_up_on_low_passes():
    rows = [(0.0, {}), (2e-6, {"lo": 1}), (2e-6 + 20 * CYCLE, {"fine": 33})]
    checks = {}
    logic_bench.check_steps(step_records(rows), checks, 0, 1)
    assert checks["step_direction"] and checks["steps_up"]


@pytest.mark.parametrize("asserted, passes", [(0.6 * 16 * CYCLE, False), (1.2 * 16 * CYCLE, True)])
def test_step_persistence(asserted, passes):
    checks = {}
    logic_bench.check_steps(step_records(high_then_step(asserted, -1)), checks, 1, 0)
    assert checks["step_persistence"] is passes


@pytest.mark.parametrize("gaps", [(1.5e-6, 0.3e-6), (0.3e-6, 1.5e-6)])
def test_step_pacing_finds_the_short_gap_in_either_order(gaps):
    rows, time, fine = [(0.0, {"hi": 1})], 1e-6, 32
    for gap in (0.0,) + gaps:
        time += gap
        fine -= 1
        rows.append((time, {"fine": fine}))
    checks = {}
    logic_bench.check_steps(step_records(rows), checks, 3, 0)
    assert checks["step_direction"] and not checks["step_pacing"]


def test_steps_outside_track_are_loads():
    rows = [(0.0, {"sequence": 1}), (1e-6, {"fine": 31})]
    assert logic_bench.fine_steps(events(rows)) == []


# ------------------------------------------------------------------------------
# Lock and phase
# ------------------------------------------------------------------------------
def test_lock_time_from_reset_release():
    table = events([(0.0, {}), (11.35e-6, {"lock": 1})])
    assert logic_bench.lock_time(table) == pytest.approx(11.35e-6 - cosim.RESET_RELEASE)


def test_wrapped_phase_keeps_sign():
    assert logic_bench.wrapped_phase([195.0, 205.0, -195.0, 400.0]) == pytest.approx([-5.0, 5.0, 5.0, 0.0])


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
def test_reset_log_known_count():
    assert logic_bench.parse_reset_log((CASES / "logic_reset_known.txt").read_text()) == 3


def test_reset_log_missing_run_fails():
    with pytest.raises(ValueError):
        logic_bench.parse_reset_log((CASES / "logic_reset_short.txt").read_text())


def test_reset_log_garbled_fails():
    with pytest.raises(ValueError):
        logic_bench.parse_reset_log("cold: unknown_bits = 0\nwarm: unknown_bits = 0\nreset_unknowns = none\n")


def test_reset_log_crash_fails():
    with pytest.raises(RuntimeError):
        logic_bench.parse_reset_log((CASES / "logic_reset_known.txt").read_text(), returncode=1)


def test_rtl_leaves_no_output_unknown(tmp_path):
    assert logic_bench.reset_unknowns(tmp_path) == 0


def test_search_entries_counted_after_an_instant():
    table = events([(0.0, {"sequence": 1}), (1e-6, {"sequence": logic_bench.SEARCH}), (6e-6, {"sequence": 3}),
                    (14e-6, {"sequence": logic_bench.SEARCH}), (20e-6, {"sequence": 3})])
    assert logic_bench.search_starts(table) == 2
    assert logic_bench.search_starts(table, since=10e-6) == 1
