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

from esspel import characterise, loop_model

PROJECT = pathlib.Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases"
CENTRE = PROJECT / "model" / "design_centre.json"
CHARACTERISTIC = CASES / "model_characteristic.txt"

# Synthetic detector: tanh saturation at 15.9 fC late and 11.7 fC early, a slope
# of 47.4 fC/rad per volt of amplitude and a null 7 ps late
SYNTHETIC_PEAKS = (15.9, 11.7)
SYNTHETIC_GAIN  = 47.4
SYNTHETIC_NULL  = 7.0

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


def synthetic_charge(amplitude, offset_ps):
    drive = amplitude * SYNTHETIC_GAIN * np.sin(2 * np.pi * 5e9 * (np.asarray(offset_ps) - SYNTHETIC_NULL) * 1e-12)
    peak = np.where(drive > 0, SYNTHETIC_PEAKS[0], SYNTHETIC_PEAKS[1])
    return peak * np.tanh(drive / peak)


def synthetic_characteristic():
    lines = ["amplitude_v offset_ps charge_fc (synthetic, written by synthetic_characteristic in tests/test_loop_model.py)"]
    for amplitude in (1.0, 1.25, 1.5):
        for offset in np.arange(-100.0, 100.0, 2.0):
            lines.append(f"{amplitude:.2f} {offset:.1f} {float(synthetic_charge(amplitude, offset)):.4f}")
    return "\n".join(lines) + "\n"


def with_table(parameters, offsets, charges):
    parameters = dict(parameters)
    parameters["characteristic_offset_ps"] = list(map(float, offsets))
    parameters["characteristic_charge_fc"] = list(map(float, charges))
    return parameters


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


def test_fallback_loop_in_closed_form():
    # Without C2, L(s) = Icp*Kv*(R1 + 1/(s*C1))/(N*s), so the margin before
    # the delay is atan(w*R1*C1), here 60 degrees
    icp, kv, r1, delay = 200e-6, 64e6, 30e3, 2e-9
    plain = icp * kv * r1 / (2 * math.pi * 32)
    unity = plain * math.sqrt(4 / 3)
    c1 = math.sqrt(3) / (2 * math.pi * unity * r1)
    parameters = centre()
    parameters.update({"icp_fallback_ua": icp * 1e6, "r1_fallback_kohm": r1 / 1e3, "c1_pf": c1 * 1e12,
                       "c2_pf": 0.0, "divider_delay_ns": delay * 1e9, "kv_mhz_per_v": [kv / 1e6, kv / 1e6]})
    figures = loop_model.analyse_fallback(parameters)
    assert figures["fallback_bandwidth_mhz"] == pytest.approx(unity / 1e6, rel=1e-4)
    assert figures["fallback_phase_margin_deg"] == pytest.approx(60.0 - 360.0 * unity * delay, abs=1e-3)
    assert 2.20 < figures["fallback_bandwidth_mhz"] < 2.21


def test_fallback_window_edges_in_either_order():
    ordered = loop_model.analyse_fallback(json.loads((CASES / "model_window_ordered.json").read_text()))
    swapped = loop_model.analyse_fallback(json.loads((CASES / "model_window_swapped.json").read_text()))
    assert ordered == pytest.approx(swapped)
    assert swapped["fallback_bandwidth_low_mhz"] < swapped["fallback_bandwidth_mhz"] \
        < swapped["fallback_bandwidth_high_mhz"]


def test_fallback_design_centre():
    figures = loop_model.analyse_fallback(centre())
    assert 1.2 <= figures["fallback_bandwidth_mhz"] <= 2.2
    assert figures["fallback_phase_margin_deg"] >= 55.0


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


@pytest.mark.parametrize("offset_mhz, vtune", [(0.6, 0.91), (-1.2, 0.88)])
def test_frequency_offset_moves_the_start_along_the_gain(offset_mhz, vtune):
    text = loop_model.deck_parameters(centre(), dict(WARM_START, frequency_offset_mhz=offset_mhz))
    values = {line.split()[1]: float(line.split()[3]) for line in text.splitlines()}
    assert values["vtune_start"] == pytest.approx(vtune, abs=1e-9)


@pytest.mark.parametrize("offset", [math.nan, "1", 250.0])
def test_bad_frequency_offset_fails(offset):
    with pytest.raises(ValueError, match="frequency_offset_mhz"):
        loop_model.deck_parameters(centre(), dict(WARM_START, frequency_offset_mhz=offset))


def test_run_settings_are_required():
    run = dict(WARM_START)
    del run["dead_zone"]
    with pytest.raises(ValueError, match="dead_zone"):
        loop_model.deck_parameters(centre(), run)


def test_runner_without_oscillator_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop_model.run_loop(centre(), WARM_START, tmp_path / "run", osdi=tmp_path / "absent.osdi")


# Design centre's warm start: settling about 234 ns, overshoot about 15.7 %,
# 7.4 ps left after four reference cycles
def centre_response_misses(time, error):
    """The ways a warm-start record misses the design centre's response."""
    settled, settled_at, overshoot = loop_model.settling(time, error, 20.0)
    fourth = float(np.interp(loop_model.FIRST_SAMPLE + 4 * loop_model.REFERENCE_PERIOD, time, error))
    checks = {
        "start":     abs(error[0] - 20.0) < 0.01,
        "settled":   abs(settled) < 0.1,
        "settling":  200e-9 < settled_at < 270e-9,
        "overshoot": 13.0 < overshoot < 18.5,
        "fourth":    6.5 < fourth < 8.5,
    }
    return sorted(name for name, good in checks.items() if not good)


def test_warm_start_settles(tmp_path, osdi):
    time, error = loop_model.run_loop(centre(), WARM_START, tmp_path / "run", osdi=osdi)
    assert centre_response_misses(time, error) == []


def scaled_sscp(parameters, factor):
    return with_table(parameters, parameters["characteristic_offset_ps"],
                      np.array(parameters["characteristic_charge_fc"]) * factor)


def scaled_kv(parameters, factor):
    parameters = dict(parameters)
    parameters["kv_mhz_per_v"] = [value * factor for value in parameters["kv_mhz_per_v"]]
    parameters["kv_by_temperature_mhz_per_v"] = [value * factor for value in parameters["kv_by_temperature_mhz_per_v"]]
    return parameters


@pytest.mark.parametrize("name, change", [("sscp_doubled", lambda p: scaled_sscp(p, 2.0)),
                                          ("sscp_halved", lambda p: scaled_sscp(p, 0.5)),
                                          ("kv_doubled", lambda p: scaled_kv(p, 2.0))])
def test_warm_start_catches_a_wrong_gain(tmp_path, osdi, name, change):
    time, error = loop_model.run_loop(change(centre()), WARM_START, tmp_path / name, osdi=osdi)
    assert centre_response_misses(time, error) != []


def test_one_cycle_charge(tmp_path, osdi):
    # 2 ps ahead is 0.0628 rad, well inside the sine's linear part
    run = dict(WARM_START, phase_step_ps=2.0, stop_us=0.004)
    loop_model.run_loop(centre(), run, tmp_path / "run", osdi=osdi)
    time, _, _, charge = loop_model.read_waveform(tmp_path / "run" / "loop_state.txt", columns=4)
    after_pulse = loop_model.FIRST_SAMPLE + 0.3e-9 + 0.2e-9
    theta = 2 * np.pi * 5e9 * 2e-12
    expected = -loop_model.k_loop(loop_model.check_parameters(centre())) * theta * loop_model.REFERENCE_PERIOD
    assert float(np.interp(after_pulse, time, charge)) * 1e-15 == pytest.approx(expected, rel=0.03)
    assert float(np.interp(loop_model.FIRST_SAMPLE - 0.1e-9, time, charge)) == pytest.approx(0.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def test_capacitance_step_by_the_lc_law():
    # 844 fF at 5 GHz; 5.0 to 4.9 GHz is (5/4.9)^2 - 1 = 4.123 % more, over 2 codes
    assert characterise.capacitance_step(5.0e9, 4.9e9, 2) == pytest.approx(844.0 * 0.041233 / 2, rel=1e-4)
    assert characterise.capacitance_step(5.0e9, 5.1e9, -2) == pytest.approx(844.0 * (1 - (5 / 5.1) ** 2) / 2, rel=1e-9)
    with pytest.raises(ValueError):
        characterise.capacitance_step(5.0e9, 4.9e9, 0)


def test_bank_law_returns_the_measured_frequency():
    parameters = loop_model.check_parameters(centre())
    parameters["coarse_step_ff"] = characterise.capacitance_step(5.0e9, 4.93e9, 2)
    offset = loop_model.bank_offset_ff(parameters, parameters["coarse_centre"] + 2, parameters["fine_centre"])
    assert 5.0e9 / math.sqrt(1 + offset / loop_model.TANK_FF) == pytest.approx(4.93e9, rel=1e-9)
    assert loop_model.bank_offset_ff(parameters, 32, 30) == pytest.approx(-0.85)


def test_transconductance_from_k_loop():
    # 9.49 uA/rad at 1.35 V and 0.3 ns is the design centre's 150 uA/V
    assert characterise.transconductance(9.4922e-6, 1.35, 0.3e-9) == pytest.approx(150e-6, rel=1e-4)


def test_known_parabola_is_recovered():
    temperatures = [-40.0, 27.0, 125.0]
    values = [5.0 + 1e-3 * (t - 60) - 2e-6 * (t - 60) ** 2 for t in temperatures]
    c0, c1, c2 = loop_model.parabola(temperatures, values, 60.0)
    assert (c0, c1, c2) == pytest.approx((5.0, 1e-3, -2e-6), abs=1e-12)
    with pytest.raises(ValueError):
        loop_model.parabola([27.0, 27.0, 125.0], values, 27.0)


def test_temperature_fit_of_a_parameter_set():
    parameters = loop_model.check_parameters(centre())
    parameters["f_centre_by_temperature_ghz"] = [5.067, 5.0, 4.902]
    parameters["tp_by_temperature_ns"] = [0.27, 0.3, 0.345]
    fit = loop_model.temperature_fit(parameters)
    assert fit["f_t1"] < 0
    # at 125 C the parabola returns the hot values
    dt = 98.0
    assert 5.0e9 + fit["f_t1"] * dt + fit["f_t2"] * dt ** 2 == pytest.approx(4.902e9, rel=1e-9)
    assert 1 + fit["tp_t1"] * dt + fit["tp_t2"] * dt ** 2 == pytest.approx(0.345 / 0.3, rel=1e-9)
    assert fit["kv_t1"] == pytest.approx(0.0, abs=1e-15)


def test_temperature_header(tmp_path):
    text = pathlib.Path(characterise.temperature_header(tmp_path / "corner.sp", -40.0, tmp_path)).read_text()
    lines = text.splitlines()
    assert lines[1] == f".include {tmp_path / 'corner.sp'}"
    assert lines[2] == ".temp -40"


# ------------------------------------------------------------------------------
# Detector characteristic
# ------------------------------------------------------------------------------
def test_synthetic_table_matches_its_generator():
    assert CHARACTERISTIC.read_text() == synthetic_characteristic()


def test_characteristic_at_a_table_amplitude_and_between():
    table = characterise.read_characteristic(CHARACTERISTIC)
    assert sorted(table) == [1.0, 1.25, 1.5]
    offsets, charges = characterise.characteristic_at(table, 1.25)
    assert np.array(charges) == pytest.approx(synthetic_charge(1.25, offsets), abs=0.3)
    offsets, charges = characterise.characteristic_at(table, 1.375)
    halfway = (synthetic_charge(1.25, offsets) + synthetic_charge(1.5, offsets)) / 2
    assert np.array(charges) == pytest.approx(halfway, abs=0.3)
    assert max(charges) == pytest.approx(15.9, abs=0.5)
    assert min(charges) == pytest.approx(-11.7, abs=0.5)


def test_lock_point_of_the_table():
    table = characterise.read_characteristic(CHARACTERISTIC)
    offsets, charges = characterise.characteristic_at(table, 1.35)
    assert loop_model.characteristic_zero_ps(offsets, charges) == pytest.approx(SYNTHETIC_NULL, abs=0.05)
    # a mirrored table has its restoring zero half a period away
    assert loop_model.characteristic_zero_ps(offsets, -np.array(charges)) == pytest.approx(SYNTHETIC_NULL - 100, abs=0.3)


def test_k_loop_from_the_table():
    parameters = centre()
    assert loop_model.table_k_loop(parameters) == pytest.approx(loop_model.k_loop(loop_model.check_parameters(parameters)),
                                                                rel=0.01)
    table = characterise.read_characteristic(CHARACTERISTIC)
    parameters = with_table(parameters, *characterise.characteristic_at(table, 1.0))
    # 47.4 fC/rad at 1 V over 6.4 ns, less the tanh's bend within 2 ps
    assert loop_model.table_k_loop(parameters) == pytest.approx(47.4e-15 / 6.4e-9, rel=0.05)


def test_table_beyond_its_amplitudes_fails():
    table = characterise.read_characteristic(CHARACTERISTIC)
    with pytest.raises(ValueError, match="amplitude"):
        characterise.characteristic_at(table, 0.7)


def test_absent_characteristic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        characterise.read_characteristic(tmp_path / "characteristic.txt")


@pytest.mark.parametrize("text", [
    "",
    "amplitude_v offset_ps charge_fc\n",
    "1.0 -100 0.0\n1.0 0 1.0\n",
    "amplitude_v offset_ps charge_fc\n1.0 -100 0.0 7\n",
    "amplitude_v offset_ps charge_fc\n1.0 -100 nan\n",
    "amplitude_v offset_ps charge_fc\n1.0 -100 1#.0\n",
])
def test_garbled_characteristic_fails(tmp_path, text):
    path = tmp_path / "characteristic.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        characterise.read_characteristic(path)


def test_half_period_characteristic_fails(tmp_path):
    lines = synthetic_characteristic().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[1]) < 0]
    path = tmp_path / "characteristic.txt"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(ValueError, match="period"):
        characterise.read_characteristic(path)


def test_characteristic_without_a_restoring_zero_fails():
    offsets = np.arange(-100.0, 100.0, 5.0)
    with pytest.raises(ValueError, match="zero"):
        loop_model.check_characteristic(offsets, np.full_like(offsets, 3.0))


# ------------------------------------------------------------------------------
# Cycle-by-cycle agreement
# ------------------------------------------------------------------------------
def own_record(tmp_path, osdi, parameters, step_ps=20.0, cycles=20, offset_mhz=0.0):
    run = dict(WARM_START, phase_step_ps=step_ps, stop_us=0.2, frequency_offset_mhz=offset_mhz)
    time, error = loop_model.run_loop(parameters, run, tmp_path / "own", osdi=osdi)
    starts = loop_model.FIRST_SAMPLE + loop_model.REFERENCE_PERIOD * np.arange(cycles)
    means = loop_model.cycle_means(time, error, starts)
    return {"cycle_times": list(starts + 40e-9), "error_ps": list(means), "lock_point_ps": -3.0,
            "frequency_offset_mhz": offset_mhz}


def test_cycle_gap_known_answer_in_both_orders():
    first, second = [20.0, 12.0, 6.0, 2.0], [20.0, 9.0, 5.0, 3.0]
    assert loop_model.cycle_gap_pct(first, second) == pytest.approx(15.0)
    assert loop_model.cycle_gap_pct(second, first) == pytest.approx(15.0)


def test_equal_records_agree(tmp_path, osdi):
    record = own_record(tmp_path, osdi, centre())
    assert loop_model.step_agreement(centre(), record, tmp_path / "agree", osdi=osdi) < 0.2


def test_agreement_on_the_saturating_table(tmp_path, osdi):
    table = characterise.read_characteristic(CHARACTERISTIC)
    parameters = with_table(centre(), *characterise.characteristic_at(table, 1.35))
    record = own_record(tmp_path, osdi, parameters)
    assert loop_model.step_agreement(parameters, record, tmp_path / "agree", osdi=osdi) < 0.2
    # the sine's linear pump corrects a 20 ps step far faster than the saturating one
    assert loop_model.step_agreement(centre(), record, tmp_path / "linear", osdi=osdi) > 30.0


def test_slower_record_gives_its_gap(tmp_path, osdi):
    record = own_record(tmp_path, osdi, centre())
    errors = np.array(record["error_ps"])
    # each later cycle holds 3 ps more of the step than the model
    slower = dict(record, error_ps=[errors[0]] + list(errors[1:] + 3.0))
    assert loop_model.step_agreement(centre(), slower, tmp_path / "slower", osdi=osdi) == \
        pytest.approx(100 * 3.0 / errors[0], abs=0.3)


@pytest.mark.parametrize("offset_mhz", [-1.5, 1.5])
def test_record_with_a_frequency_offset_agrees_only_with_it(tmp_path, osdi, offset_mhz):
    record = own_record(tmp_path, osdi, centre(), offset_mhz=offset_mhz)
    assert loop_model.step_agreement(centre(), record, tmp_path / "agree", osdi=osdi) < 0.2
    # without the offset the gap is about 40 %
    dropped = dict(record, frequency_offset_mhz=0.0)
    assert loop_model.step_agreement(centre(), dropped, tmp_path / "dropped", osdi=osdi) > 30.0


def test_step_of_the_wrong_sign(tmp_path, osdi):
    record = own_record(tmp_path, osdi, centre())
    errors = np.array(record["error_ps"])
    wrong = dict(record, error_ps=[errors[0]] + list(2 * errors[0] - errors[1:]))
    assert loop_model.step_agreement(centre(), wrong, tmp_path / "wrong", osdi=osdi) > 100.0


@pytest.mark.parametrize("change", [
    lambda r: {key: value for key, value in r.items() if key != "lock_point_ps"},
    lambda r: dict(r, error_ps=r["error_ps"][:-1]),
    lambda r: dict(r, error_ps=[math.nan] + r["error_ps"][1:]),
    lambda r: dict(r, cycle_times=r["cycle_times"][::-1]),
    lambda r: dict(r, cycle_times=[t * 2 for t in r["cycle_times"]]),
    lambda r: dict(r, error_ps=["20"] + r["error_ps"][1:]),
    lambda r: dict(r, error_ps=[0.0] + r["error_ps"][1:]),
    lambda r: dict(r, lock_point_ps=None),
    lambda r: {key: value for key, value in r.items() if key != "frequency_offset_mhz"},
    lambda r: dict(r, frequency_offset_mhz=math.inf),
    lambda r: dict(r, frequency_offset_mhz="-1.2"),
    lambda r: [r["cycle_times"], r["error_ps"]],
])
def test_garbled_record_fails(tmp_path, change):
    times = 1e-9 + 6.4e-9 * np.arange(5)
    record = {"cycle_times": list(times), "error_ps": [20.0, 15.0, 10.0, 6.0, 3.0], "lock_point_ps": 0.0,
              "frequency_offset_mhz": -1.2}
    with pytest.raises(ValueError):
        loop_model.step_agreement(centre(), change(record), tmp_path / "garbled", osdi=tmp_path / "absent.osdi")


# ------------------------------------------------------------------------------
# Oscillator inputs
# ------------------------------------------------------------------------------
OSCILLATOR_DECK = """oscillator inputs
Vtune vtune 0 {vtune}
Vcap capacitance 0 {capacitance}
Vtemp temperature 0 {temperature}
Nvco vtune capacitance temperature theta vco_fit
.model vco_fit vco_phase f_centre=5.01e9 kv_low=50e6 kv_high=70e6 t_fit=27
+ f_t1=-0.9e6 f_t2=-2e3 kv_t1=-1e-3 kv_t2=1e-6 f_nominal=5e9
.ic V(theta)=0
.tran 0.1n 10n 0 0.1n uic
.control
pre_osdi vco_phase.osdi
set num_threads=1
run
print V(theta)[length(V(theta))-1]
.endc
.end
"""


def oscillator_frequency(tmp_path, osdi, vtune, capacitance, temperature):
    shutil.copyfile(osdi, tmp_path / "vco_phase.osdi")
    (tmp_path / "oscillator.sp").write_text(OSCILLATOR_DECK.format(vtune=vtune, capacitance=capacitance,
                                                                   temperature=temperature))
    done = subprocess.run(["ngspice", "-b", "oscillator.sp"], cwd=tmp_path, capture_output=True, text=True)
    theta = float(done.stdout.split("= ")[-1].split()[0])
    return 5e9 + theta / (2 * np.pi * 10e-9)


@pytest.mark.parametrize("vtune, capacitance, temperature", [(0.9, 0.0, 27.0), (1.0, 10.0, -40.0),
                                                            (0.7, -5.0, 125.0)])
def test_oscillator_follows_temperature_and_bank(tmp_path, osdi, vtune, capacitance, temperature):
    dt = temperature - 27.0
    slope = (70e6 - 50e6) / 0.5
    offset = 50e6 - slope * 0.65
    tune = offset * (vtune - 0.9) + 0.5 * slope * (vtune ** 2 - 0.81)
    expected = (5.01e9 - 0.9e6 * dt - 2e3 * dt ** 2 + (1 - 1e-3 * dt + 1e-6 * dt ** 2) * tune) \
        / math.sqrt(1 + capacitance / 844.0)
    assert oscillator_frequency(tmp_path, osdi, vtune, capacitance, temperature) == pytest.approx(expected, abs=2e3)


# ------------------------------------------------------------------------------
# Ramp counts
# ------------------------------------------------------------------------------
def test_slips_counted_from_the_lock_point():
    from esspel import model_bench

    settled = [5000.0, 5010.0, 4990.0]
    # past half a period ahead and on to the next lock point, back again, then
    # wanders of 90 ps either side that are no slip
    phase = settled + [5120.0, 5210.0, 5190.0, 5080.0, 4995.0, 5090.0, 4910.0]
    assert model_bench.slips(phase, 0) == 2
    # counted from 5080, the last fall to 4910 is past half a period
    assert model_bench.slips(phase, 6) == 1
    # two slips behind
    assert model_bench.slips(settled + [4890.0, 4700.0, 4650.0, 4590.0], 0) == 2


def test_flag_edges_and_first_lock():
    from esspel import model_bench

    assert model_bench.rising_edges([0, 1, 1, 0, 1, 0], 0) == 2
    assert model_bench.rising_edges([0, 1, 1, 0, 1, 0], 2) == 2
    assert model_bench.rising_edges([0, 0, 0], 0) == 0
    records = {"time": np.array([0.0, 1e-6, 2e-6, 3e-6]), "lock": np.array([False, False, True, False])}
    assert model_bench.first_lock_us(records) == pytest.approx(2.0)
    assert model_bench.first_lock_us(dict(records, lock=np.zeros(4, dtype=bool))) is None


def test_stopped_ramp_fails(tmp_path, monkeypatch):
    from esspel import model_bench

    def stopped(parameters, scenario, folder):
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(model_bench.cosim, "run", stopped)
    with pytest.raises(RuntimeError):
        model_bench.ramp({}, tmp_path, (-40.0, 125.0), 100.0)


def test_set_without_temperature_fit_holds_the_corner(tmp_path, osdi):
    parameters = centre()
    for name in [*loop_model.BY_TEMPERATURE, "fit_temperatures_c"]:
        parameters.pop(name)
    assert set(loop_model.temperature_fit(loop_model.check_parameters(parameters)).values()) == {0.0}
    time, error = loop_model.run_loop(parameters, WARM_START, tmp_path / "run", osdi=osdi)
    assert centre_response_misses(time, error) == []

    parameters["fit_temperatures_c"] = [-40.0, 27.0, 125.0]
    with pytest.raises(ValueError):
        loop_model.check_parameters(parameters)
