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


def test_records_hold_last_event(tmp_path):
    shutil.copyfile(CASES / "logic_events_known.txt", tmp_path / "logic_events.txt")
    loop_records(tmp_path, [0.0, 1.0e-6, 1.1e-6, 9.2e-6, 9.4e-6, 9.5e-6])
    records = cosim.read_records(tmp_path)
    assert list(records["coarse"]) == [0, 0, 32, 31, 31, 31]
    assert list(records["fine"]) == [32, 32, 32, 32, 31, 31]
    assert list(records["lock"]) == [False, False, False, False, True, True]
    assert list(records["status_lock"]) == [False, False, False, False, True, True]
    assert not records["status_cal_fail"].any()


def test_records_without_loop_fail(tmp_path):
    shutil.copyfile(CASES / "logic_events_known.txt", tmp_path / "logic_events.txt")
    with pytest.raises(FileNotFoundError):
        cosim.read_records(tmp_path)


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
    {},
])
def test_scenario_rejects_bad_settings(scenario):
    with pytest.raises(ValueError):
        cosim.check_scenario(scenario)


def test_host_mode_switch_cycle():
    settings = cosim.host_parameters({"stop_us": 20, "warm": [30, 7], "mode_switch_us": 10.05})
    assert settings == {"FALLBACK": 0, "WARM": 1, "WARM_COARSE": 30, "WARM_FINE": 7, "MODE_CYCLE": 781}


def test_drift_points_in_seconds():
    text = cosim.deck_events({"temperature_c": 27.0}, {"stop_us": 20, "drift": [[9.0, 0.0], [10.0, 6.0]]})
    assert "PWL(0 0 9e-06 0 1e-05 6)" in text
    assert "PWL(0 27)" in text


def test_temperature_ramp_starts_from_its_first_point():
    text = cosim.deck_events({"temperature_c": 27.0}, {"stop_us": 20, "temperature": [[0.0, -40.0], [10.0, 125.0]]})
    assert "PWL(0 -40 1e-05 125)" in text
