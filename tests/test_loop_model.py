# ==============================================================================
# test_loop_model.py            Tests of the loop analysis and runner
# ==============================================================================
import json
import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from esspel import loop_model

PROJECT = pathlib.Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases"
CENTRE = PROJECT / "model" / "design_centre.json"

WARM_START = {
    "mode":          "sampling",
    "sscp":          "on",
    "dead_zone":     "wide",
    "phase_step_ps": 20.0,
    "stop_us":       1.0,
}


def centre():
    return json.loads(CENTRE.read_text())


def exponential_step(time, time_constant, start=0.0, offset=0.0):
    return offset + np.where(time >= start, 20.0 * np.exp(-(time - start) / time_constant), 0.0)


# ------------------------------------------------------------------------------
# Linear analysis
# ------------------------------------------------------------------------------
def test_proportional_loop_in_closed_form():
    # With C1 huge and C2 absent, L(s) = K*R1*2*pi*Kv/s*exp(-s*tau)
    k_loop, kv, r1, delay = 10e-6, 50e6, 10e3, 3.5e-9
    unity, margin = loop_model.crossover(k_loop, kv, r1, 1.0, 0.0, delay)
    assert unity == pytest.approx(k_loop * kv * r1, rel=1e-4)
    assert margin == pytest.approx(90.0 - 360.0 * unity * delay, abs=1e-3)


def test_second_order_loop_in_closed_form():
    k_loop, kv, r1, c1, delay = 9.5e-6, 60e6, 10e3, 12.6e-12, 3.5e-9
    a, b = k_loop * 2 * math.pi * kv / c1, r1 * c1
    omega = math.sqrt((a * a * b * b + math.sqrt(a ** 4 * b ** 4 + 4 * a * a)) / 2)
    unity, margin = loop_model.crossover(k_loop, kv, r1, c1, 0.0, delay)
    assert unity == pytest.approx(omega / (2 * math.pi), rel=1e-4)
    assert margin == pytest.approx(math.degrees(math.atan(omega * b) - omega * delay), abs=1e-3)


def test_design_centre():
    figures = loop_model.analyse(centre())
    assert loop_model.k_loop(loop_model.check_parameters(centre())) == pytest.approx(9.5e-6, rel=0.01)
    assert figures["bandwidth_mhz"] == pytest.approx(5.66, rel=0.05)
    assert figures["phase_margin_deg"] >= 52.0


def test_window_edges_in_either_order():
    ordered = loop_model.analyse(json.loads((CASES / "model_window_ordered.json").read_text()))
    swapped = loop_model.analyse(json.loads((CASES / "model_window_swapped.json").read_text()))
    assert ordered == pytest.approx(swapped)

    p = loop_model.check_parameters(centre())
    loop = (loop_model.k_loop(p), 10e3, 12.6e-12, 0.65e-12)
    delay = 3.2e-9 + 0.3e-9
    for suffix, kv in (("_low", 50e6), ("_high", 70e6)):
        unity, margin = loop_model.crossover(loop[0], kv, *loop[1:], delay)
        assert swapped[f"bandwidth{suffix}_mhz"] == pytest.approx(unity / 1e6, rel=1e-6)
        assert swapped[f"phase_margin{suffix}_deg"] == pytest.approx(margin, abs=1e-6)
    assert swapped["bandwidth_low_mhz"] < swapped["bandwidth_mhz"] < swapped["bandwidth_high_mhz"]


def test_locked_vtune_on_a_curved_fit():
    # kv(0.9) = 60 MHz/V and the slope is 40 MHz/V^2, so 60*x + 20*x^2 = 10 with x in volts
    parameters = json.loads((CASES / "model_window_swapped.json").read_text())
    parameters["f_centre_ghz"] = 4.99
    vtune = loop_model.locked_vtune(loop_model.check_parameters(parameters))
    assert vtune == pytest.approx(0.9 + (-60 + math.sqrt(4400)) / 40, abs=1e-9)


# ------------------------------------------------------------------------------
# Step comparison
# ------------------------------------------------------------------------------
def test_step_gap_in_both_orders():
    time = np.linspace(0.0, 2e-6, 20001)
    slow, fast = exponential_step(time, 100e-9), exponential_step(time, 50e-9)
    assert loop_model.step_error_pct(time, slow, time, fast, 20.0) == pytest.approx(25.0, abs=0.05)
    assert loop_model.step_error_pct(time, fast, time, slow, 20.0) == pytest.approx(25.0, abs=0.05)


def test_step_instants_and_offsets_are_aligned():
    time = np.linspace(0.0, 2e-6, 20001)
    later = np.linspace(0.0, 2.5e-6, 7001)
    first = exponential_step(time, 100e-9)
    second = exponential_step(later, 50e-9, start=300e-9, offset=1.0)
    assert loop_model.step_error_pct(time, first, later, second, 20.0) == pytest.approx(25.0, abs=0.1)
    assert loop_model.step_error_pct(later, second, time, first, 20.0) == pytest.approx(25.0, abs=0.1)
    assert loop_model.step_error_pct(time, first, later, exponential_step(later, 100e-9, 300e-9), 20.0) < 0.1


def test_step_of_opposite_sign():
    time = np.linspace(0.0, 2e-6, 20001)
    step = exponential_step(time, 100e-9)
    assert loop_model.step_error_pct(time, step, time, -step, 20.0) == pytest.approx(200.0, abs=0.1)


def test_waveform_without_a_step_fails():
    time = np.linspace(0.0, 2e-6, 2001)
    with pytest.raises(ValueError):
        loop_model.step_error_pct(time, exponential_step(time, 100e-9), time, np.zeros_like(time), 20.0)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------
def test_missing_parameter_fails():
    with pytest.raises(ValueError, match="c1_pf"):
        loop_model.read_parameters(CASES / "model_missing_c1.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(ValueError):
        loop_model.read_parameters(CASES / "model_garbled.json")


def test_absent_parameter_file_fails():
    with pytest.raises(FileNotFoundError):
        loop_model.read_parameters(CASES / "model_absent.json")


@pytest.mark.parametrize("key, value", [("gm_ua_per_v", "150"), ("c1_pf", -12.6), ("tp_ns", float("nan")),
                                        ("window_v", [0.9, 0.9]), ("gain", 1.0)])
def test_bad_parameter_values_fail(key, value):
    parameters = centre()
    parameters[key] = value
    with pytest.raises(ValueError):
        loop_model.check_parameters(parameters)


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        loop_model.read_waveform(CASES / "model_waveform_garbled.txt")


def test_absent_waveform_fails():
    with pytest.raises(FileNotFoundError):
        loop_model.read_waveform(CASES / "model_waveform_absent.txt")


def test_command_line_fails_on_bad_input():
    for arguments in (["analyse", str(CASES / "model_garbled.json")],
                      ["compare", str(CASES / "model_waveform_garbled.txt"),
                       str(CASES / "model_waveform_garbled.txt"), "--step-ps", "20"]):
        result = subprocess.run([sys.executable, "-m", "esspel.loop_model", *arguments],
                                cwd=PROJECT, capture_output=True, text=True)
        assert result.returncode != 0
        assert "=" not in result.stdout


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------
def test_deck_parameters_for_a_warm_start():
    text = loop_model.deck_parameters(centre(), WARM_START)
    values = {line.split()[1]: float(line.split()[3]) for line in text.splitlines()}
    assert values["theta_start"] == pytest.approx(2 * math.pi * 5e9 * 20e-12)
    assert values["vtune_start"] == pytest.approx(0.9)
    assert values["r1"] == pytest.approx(10e3)
    assert values["icp"] == pytest.approx(50e-6)
    assert values["dz_width"] == pytest.approx(600e-12)
    assert values["sscp_enable"] == 1


def test_run_settings_are_required():
    run = dict(WARM_START)
    del run["dead_zone"]
    with pytest.raises(ValueError, match="dead_zone"):
        loop_model.deck_parameters(centre(), run)


def test_runner_without_oscillator_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop_model.run_loop(centre(), WARM_START, tmp_path / "run", osdi=tmp_path / "absent.osdi")


def test_warm_start_settles(tmp_path):
    osdi = tmp_path / "vco_phase.osdi"
    subprocess.run([shutil.which("openvaf"), str(PROJECT / "model" / "vco_phase.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    time, error = loop_model.run_loop(centre(), WARM_START, tmp_path / "run", osdi=osdi)

    assert error[0] == pytest.approx(20.0, abs=0.01)
    assert -5.0 < error.min() < -1.0
    settled, settled_at, overshoot = loop_model.settling(time, error, 20.0)
    assert abs(settled) < 0.1
    assert 100e-9 < settled_at < 500e-9
    assert 5.0 < overshoot < 25.0
