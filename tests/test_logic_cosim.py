# ==============================================================================
# test_logic_cosim.py           Cosim scenarios and records
# ==============================================================================
import pathlib
import shutil

import numpy as np
import pytest

from esspel import cosim

CASES = pathlib.Path(__file__).parent / "cases"


def loop_records(folder, times, vtune=0.9):
    lines = ["time v(vtune) v(phase_ps) v(capacitance)"]
    lines += [f"{time:.9e} {vtune} 0.0 0.0" for time in times]
    (folder / "loop_records.txt").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Event record
# ------------------------------------------------------------------------------
def test_events_known_values():
    events = cosim.read_events(CASES / "logic_events_known.txt")
    assert events["time"] == pytest.approx([0.0, 1.092205e-6, 9.0e-6, 9.4e-6])
    assert list(events["coarse"]) == [0, 32, 31, 31]
    assert list(events["fine"]) == [32, 32, 32, 31]
    assert list(events["hi"]) == [0, 0, 1, 0]
    assert list(events["sequence"]) == [0, 2, 5, 5]


def test_events_garbled_fail():
    with pytest.raises(ValueError, match="not a number"):
        cosim.read_events(CASES / "logic_events_garbled.txt")


def test_events_unknown_after_reset_fail():
    with pytest.raises(ValueError, match="unknown value after reset"):
        cosim.read_events(CASES / "logic_events_unknown.txt")


def test_events_missing_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        cosim.read_events(tmp_path / "logic_events.txt")


def copy_logic_records(folder):
    shutil.copyfile(CASES / "logic_events_known.txt", folder / "logic_events.txt")
    shutil.copyfile(CASES / "logic_reads_known.txt", folder / "logic_reads.txt")
    shutil.copyfile(CASES / "logic_edges_known.txt", folder / "clock_edges.txt")


def test_records_hold_last_event(tmp_path):
    copy_logic_records(tmp_path)
    loop_records(tmp_path, [0.0, 1.0e-6, 1.1e-6, 9.2e-6, 9.4e-6, 9.5e-6])
    records = cosim.read_records(tmp_path)
    assert list(records["coarse"]) == [0, 0, 32, 31, 31, 31]
    assert list(records["fine"]) == [32, 32, 32, 32, 31, 31]
    assert list(records["lock"]) == [False, False, False, False, True, True]
    assert list(records["status_lock"]) == [False, False, False, False, True, True]
    assert not records["status_cal_fail"].any()


def test_records_without_loop_fail(tmp_path):
    copy_logic_records(tmp_path)
    with pytest.raises(FileNotFoundError):
        cosim.read_records(tmp_path)


def test_records_without_reads_fail(tmp_path):
    copy_logic_records(tmp_path)
    loop_records(tmp_path, [0.0, 1.0e-6, 2.0e-6])
    (tmp_path / "logic_reads.txt").unlink()
    with pytest.raises(FileNotFoundError):
        cosim.read_records(tmp_path)


# ------------------------------------------------------------------------------
# Count reads, clock edges and the end of a run
# ------------------------------------------------------------------------------
def test_reads_known_values():
    reads = cosim.read_reads(CASES / "logic_reads_known.txt")
    assert reads["time"] == pytest.approx([409.605e-9, 1501.805e-9, 1911.405e-9, 2321.005e-9])
    assert reads["sample"][1] == pytest.approx(1476.205e-9)
    assert list(reads["count"]) == [0, 60, 124, 189]
    assert list(reads["delta"]) == [0, 60, 64, 65]
    assert list(reads["flag"]) == [0, 0, 1, 0]
    assert list(reads["state"]) == [1, 3, 3, 5]


def test_reads_garbled_fail():
    with pytest.raises(ValueError, match="not a number"):
        cosim.read_reads(CASES / "logic_reads_garbled.txt")


def test_read_sampled_after_it_is_made_fails(tmp_path):
    path = tmp_path / "logic_reads.txt"
    path.write_text("time_ns sample_ns state count delta flag\n409.605 435.205 5 0 0 0\n")
    with pytest.raises(ValueError, match="sampled after"):
        cosim.read_reads(path)


def test_edges_known_values():
    edges = cosim.read_edges(CASES / "logic_edges_known.txt")
    assert edges["ref"] == pytest.approx([1.0e-9, 7.4e-9, 13.8e-9])
    assert edges["div"] == pytest.approx([4.2e-9, 10.6e-9])


def test_edges_garbled_fail():
    with pytest.raises(ValueError, match="ref or div"):
        cosim.read_edges(CASES / "logic_edges_garbled.txt")


def test_edges_missing_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        cosim.read_edges(tmp_path / "clock_edges.txt")


def test_edges_out_of_order_fail(tmp_path):
    path = tmp_path / "clock_edges.txt"
    path.write_text("time_ns clock\n7.400 ref\n1.000 div\n")
    with pytest.raises(ValueError, match="decreases"):
        cosim.read_edges(path)


def test_run_end_known(tmp_path):
    path = tmp_path / "run_end.txt"
    path.write_text("points 532275 reached 2.9E-05\n")
    assert cosim.read_run_end(path, 29e-6) == 532275
    path.write_text("points 2.16279E+06 reached 0.00012\n")
    assert cosim.read_run_end(path, 120e-6) == 2162790


def test_run_stopped_by_its_budget_fails(tmp_path):
    path = tmp_path / "run_end.txt"
    path.write_text("points 1160000 reached 2.76169E-05\n")
    with pytest.raises(RuntimeError, match="27.62 us of 29 us"):
        cosim.read_run_end(path, 29e-6)


@pytest.mark.parametrize("text", ["points 12 reached soon\n", "reached 2.9E-05\n", "points 12.5 reached 2.9E-05\n",
                                  "points nan reached 2.9E-05\n", ""])
def test_run_end_garbled_fails(tmp_path, text):
    path = tmp_path / "run_end.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        cosim.read_run_end(path, 29e-6)


def test_run_end_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cosim.read_run_end(tmp_path / "run_end.txt", 29e-6)


# ------------------------------------------------------------------------------
# Scenarios and deck values
# ------------------------------------------------------------------------------
def test_scenario_fills_defaults():
    scenario = cosim.check_scenario({"stop_us": 5})
    assert scenario["warm"] is None and scenario["drift"] == [] and scenario["kick"] is None


@pytest.mark.parametrize("scenario", [
    {"stop_us": 5, "colour": 1},
    {"stop_us": 5, "warm": [64, 3]},
    {"stop_us": 5, "warm": [3]},
    {"stop_us": 5, "drift": [[2.0, 1.0], [1.0, 2.0]]},
    {"stop_us": 5, "fallback": 1},
    {"stop_us": 5, "carry_units": 0},
    {"stop_us": 5, "carry_units": 64},
    {"stop_us": 5, "carry_units": 8.0},
    {},
])
def test_scenario_rejects_bad_settings(scenario):
    with pytest.raises(ValueError):
        cosim.check_scenario(scenario)


def test_host_mode_switch_cycle():
    settings = cosim.host_parameters({"stop_us": 20, "warm": [30, 7], "mode_switch_us": 10.05})
    assert settings == {"FALLBACK": 0, "WARM": 1, "WARM_COARSE": 30, "WARM_FINE": 7, "MODE_CYCLE": 781,
                        "CARRY_UNITS": 0}


def test_host_carry_units_written_when_set():
    assert cosim.host_parameters({"stop_us": 20, "carry_units": 9})["CARRY_UNITS"] == 9


def test_drift_points_in_seconds():
    text = cosim.deck_events({"temperature_c": 27.0}, {"stop_us": 20, "drift": [[9.0, 0.0], [10.0, 6.0]]})
    assert "PWL(0 0 9e-06 0 1e-05 6)" in text
    assert "PWL(0 27)" in text


def test_divider_shift_and_skew_in_ns():
    text = cosim.deck_events({"temperature_c": 27.0}, {"stop_us": 20, "divider_shift": [[7.0, 0.0], [7.02, 0.7]],
                                                       "logic_skew": [[10.0, 0.0], [10.1, -3.2]]})
    assert "Vshift shift 0  PWL(0 0 7e-06 0 7.02e-06 0.7)" in text
    assert "Vskew  skew 0  PWL(0 0 1e-05 0 1.01e-05 -3.2)" in text


@pytest.mark.parametrize("name", ["divider_shift", "logic_skew"])
def test_shift_and_skew_rejected_beyond_their_range(name):
    with pytest.raises(ValueError):
        cosim.check_scenario({"stop_us": 20, name: [[1.0, 12.0]]})


def test_step_budget_follows_the_stop_time():
    assert "stop after 1160000\n" in cosim.deck_text({"stop_us": 29})
    assert "stop after 4800000\n" in cosim.deck_text({"stop_us": 120})
    assert "$&step_budget" not in cosim.deck_text({"stop_us": 29})


def test_temperature_ramp_starts_from_its_first_point():
    text = cosim.deck_events({"temperature_c": 27.0}, {"stop_us": 20, "temperature": [[0.0, -40.0], [10.0, 125.0]]})
    assert "PWL(0 -40 1e-05 125)" in text


def test_deck_keeps_every_recorded_node():
    lines = cosim.DECK.read_text().splitlines()
    saved = [line.split()[1:] for line in lines if line.startswith(".save")]
    written = [line.split()[2:] for line in lines if line.startswith("wrdata loop_records.txt")]
    assert saved == written == [[name for name in cosim.LOOP_COLUMNS[1:]]]
