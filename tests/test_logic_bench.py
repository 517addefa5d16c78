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
    assert checks == {"step_direction": True, "step_pacing": True, "step_persistence": True, "steps_down": True,
                      "no_carry": True}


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
    rows = [(0.0, {"sequence": 1}), (1e-6, {"fine": 31}), (2e-6, {"coarse": 30})]
    assert logic_bench.drift_steps(events(rows), 6) == []


# ------------------------------------------------------------------------------
# Carries into the coarse bank
# ------------------------------------------------------------------------------
def carry_rows(side, coarse, before, after, units_changed_first=False):
    """A step to the fine code's end, then a carry at 1.5 us, coarse and fine
    on two lines of one instant in either order."""
    start, carry = 1e-6, 1.5e-6 + 20 * CYCLE
    rows = [(0.0, {"coarse": 32, "fine": before + (1 if side == "hi" else -1)}),
            (start - 20 * CYCLE, {side: 1}), (start, {"fine": before})]
    lines = [(carry, {"fine": after}), (carry, {"coarse": coarse})]
    return rows + (lines if units_changed_first else lines[::-1])


@pytest.mark.parametrize("first", [True, False])
def test_carry_down_on_high_passes(first):
    checks = {}
    steps = logic_bench.check_steps(step_records(carry_rows("hi", 31, 0, 5, first)), checks, 1, 0, 6, (1, 0))
    assert all(checks.values()) and [step[1:] for step in steps] == [(-1, False), (-1, True)]


def test_carry_up_on_low_passes():
    checks = {}
    logic_bench.check_steps(step_records(carry_rows("lo", 33, 63, 58)), checks, 0, 1, 6, (0, 1))
    assert all(checks.values())


@pytest.mark.parametrize("side, coarse, before, after", [
    ("hi", 33, 0, 5),      # coarse the wrong way
    ("lo", 31, 63, 58),
    ("hi", 31, 0, 6),      # fine moved back by the whole worth
    ("hi", 31, 0, 58),     # fine moved as for the other end
    ("lo", 33, 63, 57),
])
def test_wrong_carry_fails(side, coarse, before, after):
    checks = {}
    carries = (1, 0) if side == "hi" else (0, 1)
    down, up = (1, 0) if side == "hi" else (0, 1)
    logic_bench.check_steps(step_records(carry_rows(side, coarse, before, after)), checks, down, up, 6, carries)
    assert not checks["step_direction"]
    assert not checks.get("carries_down", True) or not checks.get("carries_up", True)


def test_carry_where_none_is_expected_fails():
    checks = {}
    logic_bench.check_steps(step_records(carry_rows("hi", 31, 0, 5)), checks, 1, 0, 6)
    assert checks["step_direction"] and not checks["no_carry"]


def test_carry_counts_in_the_pacing():
    rows = [(0.0, {"coarse": 32, "fine": 1, "hi": 1}), (1e-6, {"fine": 0}),
            (1.3e-6, {"coarse": 31, "fine": 5})]
    checks = {}
    logic_bench.check_steps(step_records(rows), checks, 1, 0, 6, (1, 0))
    assert checks["step_direction"] and checks["carries_down"] and not checks["step_pacing"]


def test_carry_units_from_the_bank_law():
    assert logic_bench.carry_units({"coarse_step_ff": 5.4, "fine_step_ff": 0.85}) == 6
    assert logic_bench.carry_units({"coarse_step_ff": 4.922, "fine_step_ff": 0.5695}) == 9


# ------------------------------------------------------------------------------
# Lock and phase
# ------------------------------------------------------------------------------
def test_lock_time_from_reset_release():
    table = events([(0.0, {}), (11.35e-6, {"lock": 1})])
    assert logic_bench.lock_time(table) == pytest.approx(11.35e-6 - cosim.RESET_RELEASE)


def test_lock_held_from_the_last_line_of_its_instant():
    rise = 6.417005e-6
    rows = [(0.0, {}), (rise, {"dzclr": 1}), (rise, {"lock": 1}), (rise + CYCLE, {"dzclr": 0})]
    records = {"events": events(rows), "lol": np.zeros(3, dtype=bool)}
    checks = {}
    logic_bench.check_lock_held(records, checks, rise)
    assert checks["lock_held"]
    records["events"] = events(rows + [(rise + 1e-6, {"lock": 0})])
    logic_bench.check_lock_held(records, checks, rise)
    assert not checks["lock_held"]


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


# ------------------------------------------------------------------------------
# Count reads
# ------------------------------------------------------------------------------
PERIOD  = cosim.REFERENCE_PERIOD
RELEASE = 1.0e-6
WINDOW  = 32 * CYCLE


def count_records(offset, reads=6, counts=None, deltas=None, state=logic_bench.TRACK):
    """DRST released at RELEASE, a divided edge every period from half a period
    after it, and reads every window sampled offset after the release plus
    whole windows."""
    edges = RELEASE + PERIOD / 2 + PERIOD * np.arange(reads * 64 + 64)
    samples = RELEASE + offset + WINDOW * np.arange(1, reads + 1)
    known = np.searchsorted(edges, samples, side="left")
    counts = known % 256 if counts is None else np.array(counts)
    deltas = np.diff(np.append(0, counts)) % 256 if deltas is None else np.array(deltas)
    table = events([(0.0, {"drst": 1, "sequence": state}), (RELEASE, {"drst": 0})])
    return {"events": table,
            "reads": {"time": samples + 2 * CYCLE, "sample": samples, "state": np.full(reads, state),
                      "count": counts, "delta": deltas, "flag": np.zeros(reads, dtype=int)},
            "edges": {"ref": RELEASE + PERIOD * np.arange(reads * 64 + 64), "div": edges}}


def test_counts_known_answer():
    records = count_records(1.3e-9)
    assert list(records["reads"]["count"]) == [64, 128, 192, 0, 64, 128]
    checks = {}
    assert logic_bench.check_counts(records, checks) == (6, 5)
    assert checks == {"counts_exact": True, "windows_exact": True}


@pytest.mark.parametrize("error", [+1, -1])
def test_count_off_by_one_fails(error):
    records = count_records(1.3e-9)
    counts = records["reads"]["count"].copy()
    counts[3] = (counts[3] + error) % 256
    checks = {}
    logic_bench.check_counts(count_records(1.3e-9, counts=counts), checks)
    assert not checks["counts_exact"]


def test_count_on_an_edge_may_go_either_way():
    # Sampled exactly on a divided edge, the edge may or may not be taken
    on_edge = PERIOD / 2
    taken = count_records(on_edge)["reads"]["count"]
    for counts, passes in ((taken, True), ((taken + 1) % 256, True), ((taken + 2) % 256, False)):
        checks = {}
        logic_bench.check_counts(count_records(on_edge, counts=counts), checks)
        assert checks["counts_exact"] is passes


def test_count_is_zero_while_the_divider_is_reset():
    records = count_records(1.3e-9)
    records["events"] = events([(0.0, {"drst": 1, "sequence": logic_bench.TRACK})])
    records["reads"]["count"] = np.zeros(6, dtype=int)
    checks = {}
    logic_bench.check_counts(records, checks)
    assert checks["counts_exact"]


def test_window_that_is_not_the_difference_fails():
    records = count_records(1.3e-9)
    deltas = records["reads"]["delta"].copy()
    deltas[2] = 63
    checks = {}
    logic_bench.check_counts(count_records(1.3e-9, deltas=deltas), checks)
    assert checks["counts_exact"] and not checks["windows_exact"]


def test_no_reads_fail():
    records = count_records(1.3e-9, reads=0)
    checks = {}
    logic_bench.check_counts(records, checks)
    assert checks == {"counts_exact": False, "windows_exact": False}


# ------------------------------------------------------------------------------
# Dead-zone flag
# ------------------------------------------------------------------------------
READ_AT = 3.0e-6


def flag_records(seen, set_at=2.9e-6, sequence_at_clear=logic_bench.TRACK):
    rows = [(0.0, {"sequence": logic_bench.TRACK}), (set_at, {"flag": 1}),
            (READ_AT, {"dzclr": 1, "sequence": sequence_at_clear}), (READ_AT + 5e-12, {"flag": 0}),
            (READ_AT + CYCLE, {"dzclr": 0})]
    reads = {"time": np.array([READ_AT - WINDOW, READ_AT]), "sample": np.array([READ_AT - WINDOW, READ_AT]) - 2 * CYCLE,
             "state": np.full(2, logic_bench.TRACK), "count": np.zeros(2, dtype=int),
             "delta": np.zeros(2, dtype=int), "flag": np.array([0, seen])}
    return {"events": events(rows), "reads": reads}


def test_flag_returned_then_cleared_is_kept():
    checks = {}
    assert logic_bench.check_flags_kept(flag_records(1), checks) == 1
    logic_bench.check_flag_reads(flag_records(1), checks)
    assert checks == {"flags_kept": True, "flag_synchronised": True}


def test_flag_cleared_unreturned_is_lost():
    checks = {}
    logic_bench.check_flags_kept(flag_records(0), checks)
    logic_bench.check_flag_reads(flag_records(0), checks)
    assert checks == {"flags_kept": False, "flag_synchronised": False}


def test_flag_set_after_the_sample_is_not_returned():
    # Set between the read's sampling instant and the read, so the read returns 0
    checks = {}
    logic_bench.check_flag_reads(flag_records(0, set_at=READ_AT - CYCLE), checks)
    assert checks["flag_synchronised"]
    logic_bench.check_flag_reads(flag_records(1, set_at=READ_AT - CYCLE), checks)
    assert not checks["flag_synchronised"]


def test_flag_cleared_at_the_handover_is_allowed():
    checks = {}
    assert logic_bench.check_flags_kept(flag_records(0, sequence_at_clear=logic_bench.TRACK + 1), checks) == 0
    assert checks["flags_kept"]


# ------------------------------------------------------------------------------
# Phase of the divided edge
# ------------------------------------------------------------------------------
def phase_records(phases, ramp=None):
    """A window of 60 divided edges at each phase from the rising REF edge, and
    optionally one more window whose edges ramp by ramp over it."""
    windows = list(phases) + ([None] if ramp else [])
    reference = PERIOD * np.arange(64 * (len(windows) + 1))
    divided, samples = [], [0.0]
    for index, phase in enumerate(windows):
        start = index * 64
        if phase is None:
            phase = np.linspace(0.0, ramp, 60)
        divided.append(reference[start + 2:start + 62] + np.mod(phase, PERIOD))
        samples.append(reference[start + 64])
    samples = np.array(samples)
    reads = {"time": samples, "sample": samples, "state": np.full(len(samples), logic_bench.TRACK)}
    return {"reads": reads, "edges": {"ref": reference, "div": np.concatenate(divided)}}


def test_window_phases_known_answer():
    known = [0.3e-9, 1.7e-9, -2.5e-9, 3.1e-9]
    phases, period = logic_bench.window_phases(phase_records(known))
    assert period == pytest.approx(PERIOD)
    assert phases == pytest.approx(known, abs=1e-13)


def test_window_phases_skip_a_moving_edge():
    phases, _ = logic_bench.window_phases(phase_records([0.0], ramp=1.0e-9))
    assert len(phases) == 1


def test_window_phase_keeps_a_window_with_one_pulse_moved():
    records = phase_records([1.0e-9])
    records["edges"]["div"][30] += 0.7e-9
    phases, _ = logic_bench.window_phases(records)
    assert phases == pytest.approx([1.0e-9], abs=1e-13)


@pytest.mark.parametrize("before, after", [(1.0e-9, 2.5e-9), (2.5e-9, 1.0e-9)])
def test_read_margin_takes_the_closer_edge_on_either_side(before, after):
    samples = np.array([1.0e-6, 1.4096e-6, 1.8192e-6])
    divided = np.sort(np.concatenate([samples - 3.0e-9, samples + 3.0e-9, [samples[1] - before, samples[1] + after]]))
    records = {"reads": {"sample": samples, "state": np.full(3, logic_bench.TRACK)}, "edges": {"div": divided}}
    assert logic_bench.read_margin(records, 2e-6) == pytest.approx(1.0e-9)
    assert logic_bench.read_margin(records, 1.2e-6) == pytest.approx(3.0e-9)
    assert logic_bench.read_margin(records, 0.5e-6) is None


@pytest.mark.parametrize("phases", [[-3.0e-9, -1.0e-9, 1.0e-9, 2.9e-9], [2.9e-9, 1.0e-9, -1.0e-9, -3.0e-9]])
def test_widest_gap_in_either_order(phases):
    assert logic_bench.widest_gap(phases, PERIOD) == pytest.approx(2.0e-9)


def test_widest_gap_across_the_wrap():
    assert logic_bench.widest_gap([-2.0e-9, 2.0e-9], PERIOD) == pytest.approx(4.0e-9)
    assert logic_bench.widest_gap([-3.0e-9, 3.0e-9], PERIOD) == pytest.approx(6.0e-9)


def test_no_phases_leave_the_whole_period_open():
    assert logic_bench.widest_gap([], PERIOD) == PERIOD
