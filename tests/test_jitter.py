# ==============================================================================
# test_jitter.py                Tests of the phase-noise and jitter budget
# ==============================================================================
import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from esspel import divider_noise, jitter
from esspel import oscillator as tank

PROJECT = pathlib.Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases"
CARRIER = 5e9
BAND = (10e3, 40e6)


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "esspel.jitter", *map(str, arguments)],
                          cwd=PROJECT, capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "jitter_ps"
    return float(value)


# ------------------------------------------------------------------------------
# Profiles with a closed-form integral
# ------------------------------------------------------------------------------
def flat_answer(level, band, carrier):
    return math.sqrt(2 * 10 ** (level / 10) * (band[1] - band[0])) / (2 * math.pi * carrier)


def slope_answer(level, corner, band, carrier):
    """L(f) = level - 20 log10(f / corner)."""
    area = 2 * 10 ** (level / 10) * corner ** 2 * (1 / band[0] - 1 / band[1])
    return math.sqrt(area) / (2 * math.pi * carrier)


def test_flat_profile_from_the_command():
    expected = flat_answer(-100, BAND, CARRIER)
    found = printed(command(CASES / "jitter_flat.txt", "--carrier", CARRIER, "--band", *BAND)) * 1e-12
    assert found == pytest.approx(expected, rel=0.01)
    assert 2.8e-12 < found < 2.9e-12


def test_slope_profile_from_the_command():
    expected = slope_answer(-60, 1e3, BAND, CARRIER)
    found = printed(command(CASES / "jitter_slope.txt", "--carrier", CARRIER, "--band", *BAND)) * 1e-12
    assert found == pytest.approx(expected, rel=0.01)


def test_carrier_and_band_scale_as_expected():
    frequency, level = jitter.read_profile(CASES / "jitter_flat.txt")
    base = jitter.rms_jitter(frequency, level, CARRIER, BAND)
    assert jitter.rms_jitter(frequency, level, 2 * CARRIER, BAND) == pytest.approx(base / 2, rel=1e-6)
    assert jitter.rms_jitter(frequency, level + 6.0206, CARRIER, BAND) == pytest.approx(2 * base, rel=1e-4)


def test_slope_profile_between_grid_points():
    # Points that are not a decade apart must still follow the straight dB line.
    offsets = np.array([1e3, 3e4, 2e6, 1e8])
    level = -60 - 20 * np.log10(offsets / 1e3)
    found = jitter.rms_jitter(offsets, level, CARRIER, (20e3, 7e6))
    assert found == pytest.approx(slope_answer(-60, 1e3, (20e3, 7e6), CARRIER), rel=0.01)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_swapped_band_is_an_error():
    with pytest.raises(jitter.BudgetError, match="swapped"):
        jitter.rms_jitter([1e3, 1e8], [-100, -100], CARRIER, (40e6, 10e3))
    result = command(CASES / "jitter_flat.txt", "--band", 40e6, 10e3)
    assert result.returncode != 0
    assert "swapped" in result.stderr
    assert "jitter_ps" not in result.stdout


def test_band_outside_the_profile_is_an_error():
    with pytest.raises(jitter.BudgetError, match="short of the band"):
        jitter.rms_jitter([1e5, 1e8], [-100, -100], CARRIER, BAND)


@pytest.mark.parametrize("name", ["jitter_garbled.txt", "jitter_unordered.txt", "jitter_missing.txt"])
def test_bad_profile_fails(name):
    result = command(CASES / name)
    assert result.returncode != 0
    assert "jitter_ps" not in result.stdout


def test_garbled_profile_names_its_line():
    with pytest.raises(jitter.BudgetError, match=":2: not a number"):
        jitter.read_profile(CASES / "jitter_garbled.txt")
    with pytest.raises(jitter.BudgetError, match="increase"):
        jitter.read_profile(CASES / "jitter_unordered.txt")


# ------------------------------------------------------------------------------
# ngspice noise tables
# ------------------------------------------------------------------------------
def test_noise_table_gives_each_device_squared():
    frequency, vectors = jitter.read_noise(CASES / "jitter_noise_known.txt")
    assert list(frequency) == [1e3, 1e6]
    devices = jitter.device_noise(vectors)
    assert sorted(devices) == ["onoise.m.xa.m1", "onoise_r.xb.r1"]
    total, flicker = devices["onoise.m.xa.m1"]
    assert total[0] == pytest.approx(9e-24)
    assert flicker[0] == pytest.approx(4e-24)
    assert devices["onoise_r.xb.r1"][1][0] == 0.0
    assert [jitter.instance(name) for name in sorted(devices)] == ["xa", "xb"]


@pytest.mark.parametrize("name", ["jitter_noise_garbled.txt", "jitter_noise_missing.txt", "jitter_flat.txt"])
def test_bad_noise_table_fails(name):
    with pytest.raises(jitter.BudgetError):
        jitter.read_noise(CASES / name)


def test_device_outside_every_share_fails():
    _, vectors = jitter.read_noise(CASES / "jitter_noise_known.txt")
    with pytest.raises(jitter.BudgetError, match="no share"):
        jitter.grouped(jitter.device_noise(vectors), {"xa": "pump"})


# ------------------------------------------------------------------------------
# ISF
# ------------------------------------------------------------------------------
POINTS = np.arange(16) / 16


def test_sinusoidal_isf_with_white_current():
    # white noise: S_phi = ISF_rms^2 * i^2/df / (2 pi f)^2
    peak, white = 8e11, 1e-22
    offsets = np.array([1e4, 1e6])
    sensitivity = peak * np.cos(2 * math.pi * POINTS)
    found = jitter.oscillator_phase_noise(offsets, sensitivity, np.full(16, white), np.zeros((1, 16, 2)))
    expected = peak ** 2 / 2 * white / (2 * math.pi * offsets) ** 2
    assert found == pytest.approx(expected, rel=1e-9)


def test_flicker_comes_up_through_the_dc_term():
    peak, flicker = 8e11, 1e-20
    offsets = np.array([1e4, 1e6])
    sensitivity = peak * (1 + 0.5 * np.cos(2 * math.pi * POINTS))
    one = np.full((1, 16, 2), math.sqrt(flicker))
    found = jitter.oscillator_phase_noise(offsets, sensitivity, np.zeros(16), one)
    assert found == pytest.approx(peak ** 2 * flicker / (2 * math.pi * offsets) ** 2, rel=1e-9)

    # two independent devices add in power, not in amplitude
    two = jitter.oscillator_phase_noise(offsets, sensitivity, np.zeros(16), np.concatenate([one, one]))
    assert two == pytest.approx(2 * found, rel=1e-9)


def test_noise_only_at_the_isf_null_is_silent():
    sensitivity = np.sin(2 * math.pi * POINTS)
    white = np.where((POINTS == 0) | (POINTS == 0.5), 1e-22, 0.0)
    found = jitter.oscillator_phase_noise(np.array([1e6]), sensitivity, white, np.zeros((1, 16, 1)))
    assert found[0] == pytest.approx(0.0, abs=1e-40)


@pytest.mark.parametrize("share", [0.2, 0.8])
def test_tail_flicker_keeps_its_sign(share):
    # A tail device's current splits between TP and TN with one sign, so its
    # differential part changes sign where the split passes one half.
    current = 2e-12
    into_p, into_n = (share * current) ** 2, ((1 - share) * current) ** 2
    differential = ((2 * share - 1) / 2 * current) ** 2
    found = jitter.signed_flicker([differential], [into_p], [into_n])
    assert found[0] == pytest.approx((2 * share - 1) / 2 * current, rel=1e-9)


def test_pair_flicker_keeps_one_sign():
    # A pair device takes from TP what it returns to TN, at every frequency.
    current = np.array([4e-12, 2e-12, 1e-12])
    found = jitter.signed_flicker(current ** 2, current ** 2, current ** 2)
    assert found == pytest.approx(current, rel=1e-9) or found == pytest.approx(-current, rel=1e-9)


def test_sign_is_decided_once_over_the_sweep():
    # At the last frequency rounding would make TN's current look larger.
    into_p = np.array([4.0, 4.0, 1.0]) ** 2 * 1e-24
    into_n = np.array([1.0, 1.0, 1.0001]) ** 2 * 1e-24
    differential = ((np.sqrt(into_p) - np.sqrt(into_n)) / 2) ** 2
    found = jitter.signed_flicker(differential, into_p, into_n)
    assert np.all(found >= 0)


def steered_tail(current=2e-12):
    """A tail device's flicker at points through the cycle, fully steered to TN
    at the first and to TP at the last, with the rounding that .noise leaves."""
    share = np.array([0.0, 0.2, 0.5, 0.8, 1.0])
    into_p, into_n = (share * current) ** 2, ((1 - share) * current) ** 2
    differential = ((2 * share - 1) / 2 * current) ** 2 * (1 + 1e-9)
    return share, differential[:, None], into_p[:, None], into_n[:, None]


def test_tail_sign_is_decided_once_over_the_cycle():
    share, differential, into_p, into_n = steered_tail()
    relative = jitter.relative_sign(differential, into_p, into_n)
    assert relative == 1.0
    found = [jitter.signed_flicker(differential[k], into_p[k], into_n[k], relative)[0] for k in range(len(share))]
    assert found == pytest.approx((2 * share - 1) / 2 * 2e-12, rel=1e-6)
    # decided at a fully steered point alone, the rounding flips it
    assert jitter.relative_sign(differential[0], into_p[0], into_n[0]) == -1.0
    assert jitter.relative_sign(differential[::-1], into_p[::-1], into_n[::-1]) == 1.0


def test_pair_sign_is_decided_once_over_the_cycle():
    current = np.array([[3e-12], [1e-12], [2e-12]])
    assert jitter.relative_sign(current ** 2, current ** 2, current ** 2) == -1.0


@pytest.mark.parametrize("into_n", [np.ones((5, 2)) * 1e-24, -np.ones((5, 1)) * 1e-24])
def test_relative_sign_of_bad_densities_fails(into_n):
    with pytest.raises(jitter.BudgetError):
        jitter.relative_sign(np.ones((5, 1)) * 1e-24, np.ones((5, 1)) * 1e-24, into_n)


def synthetic_crossings(period, kicks, shift, drift=0.0, stop=40e-9):
    """Zero crossings of a sine whose period grows by `drift` per second, and
    whose edges move by `shift` seconds after each kick."""
    count = np.arange(int(2 * stop / period))
    times = count * period / 2 + drift * (count * period / 2) ** 2
    times = times + shift * np.array([np.sum(kicks < time) for time in times])
    return times[0::2], times[1::2]


@pytest.mark.parametrize("shift", [0.3e-12, -0.5e-12])
def test_kick_shift_and_phase_recovered(shift):
    period = 200e-12
    kicks = 3e-9 + np.arange(8) * 5.382 * period
    rising, falling = synthetic_crossings(period, kicks, shift, drift=1e5)
    phases, shifts = jitter.kick_shifts(rising, falling, kicks)
    # a later edge is a phase lag, so the shift's sign is the opposite
    assert shifts == pytest.approx(np.full(8, -2 * math.pi * shift / period), rel=0.02)
    last = np.searchsorted(rising, kicks + 2e-12) - 1
    expected = (kicks + 2e-12 - rising[last]) / (rising[last + 1] - rising[last])
    assert np.max(np.abs(phases - expected)) < 0.01


def test_fourier_fit_recovers_a_sinusoid():
    phases = np.random.default_rng(7).uniform(0, 1, 24)
    fit = jitter.fourier_fit(phases, 3.0 + 2.0 * np.cos(2 * math.pi * (phases - 0.1)))
    assert fit([0.1, 0.6]) == pytest.approx([5.0, 1.0], rel=1e-9)
    with pytest.raises(jitter.BudgetError):
        jitter.fourier_fit(phases[:5], phases[:5])


def test_kick_schedule_known_answer():
    starts = jitter.kick_schedule(200e-12)
    assert len(starts) == jitter.KICKS >= 2 * jitter.HARMONICS + 1
    assert starts[0] == pytest.approx(jitter.SETTLE)
    assert np.diff(starts) == pytest.approx(np.full(len(starts) - 1, 5.382 * 200e-12))


def test_coverage_reads_the_widest_hole_in_either_order():
    assert jitter.check_coverage([0.1, 0.5, 0.75], gap=0.5) == pytest.approx(0.4)
    assert jitter.check_coverage([0.75, 0.5, 0.1], gap=0.5) == pytest.approx(0.4)
    # the hole across the end of the cycle counts too
    assert jitter.check_coverage([0.3, 0.9, 0.55], gap=0.5) == pytest.approx(0.4)


@pytest.mark.parametrize("phases", [[0.1, 0.6] * 8, [], [0.0, 0.1, 0.2, 0.3]])
def test_coverage_with_a_hole_fails(phases):
    with pytest.raises(jitter.BudgetError):
        jitter.check_coverage(phases)


@pytest.mark.parametrize("period", [196.6e-12, 198.4e-12, 199.7e-12, 201.3e-12])
def test_default_kicks_cover_the_cycle_near_the_carrier(period):
    phases = (jitter.kick_schedule(200e-12) / period) % 1.0
    jitter.check_coverage(phases)


def kicked_tank(decks, period, isf, common=1.1, amplitude=1.2):
    """Stands in for ngspice: the tank as a sine on the run's own step whose phase
    jumps by charge x ISF at each kick's centre."""
    def run(text, where, name):
        decks.append(text)
        step = float(re.search(r"^tran (\S+) (\S+)", text, re.M)[1])
        stop = float(re.search(r"^tran (\S+) (\S+)", text, re.M)[2])
        pulses = re.search(r"pwl\(([^)]*)\)", text)[1].split()
        times = np.array(pulses[0::2], dtype=float)
        centres = times[1::4][:len(times) // 4] + jitter.KICK_EDGE + jitter.KICK_FLAT / 2
        time = np.arange(0.0, stop + step / 2, step)
        phase, moved = 2 * math.pi * time / period, 0.0
        for centre in centres:
            jump = jitter.KICK_CHARGE * isf(((centre - 0.05 * period) / period + moved / (2 * math.pi)) % 1.0)
            phase += np.where(time > centre, jump, 0.0)
            moved += jump
        swing = amplitude * np.sin(phase - 2 * math.pi * 0.05)
        where.mkdir(parents=True, exist_ok=True)
        np.savetxt(where / "waves.txt", np.column_stack([time, common + swing / 2, common - swing / 2]),
                   header="time v(tp) v(tn)", comments="")
    return run


def test_impulse_sensitivity_recovers_a_known_isf(tmp_path, cells, monkeypatch):
    netlist = cells
    period, decks = 198.4e-12, []

    def isf(phase):
        return 1e12 * (0.9 * np.sin(2 * math.pi * phase) + 0.2 * np.cos(4 * math.pi * phase) + 0.05)

    monkeypatch.setattr(jitter.deck, "run", kicked_tank(decks, period, isf))
    found = jitter.impulse_sensitivity("header.spice", netlist, PROJECT, tmp_path, (25, 31), 0.83)
    text = decks[0]
    assert f"tran {jitter.STEP:.3e} " in text
    assert ".ic v(tp)={0.62*vdd+0.05} v(tn)={0.62*vdd-0.05}" in text
    assert len(found["isf"]) == jitter.KICKS
    assert found["period"] == pytest.approx(period, rel=1e-4)
    assert found["common"] == pytest.approx(1.1, abs=1e-3)
    assert found["isf"] == pytest.approx(isf(found["phases"]), rel=0.01, abs=0.005e12)

    fit = jitter.fourier_fit(found["phases"], found["isf"])
    grid = fit(np.arange(256) / 256)
    expected = math.sqrt(0.9 ** 2 / 2 + 0.2 ** 2 / 2 + 0.05 ** 2) * 1e12
    assert math.sqrt(np.mean(grid ** 2)) == pytest.approx(expected, rel=0.02)
    assert np.mean(grid) == pytest.approx(0.05e12, abs=0.01e12)


def test_impulse_sensitivity_of_a_dead_oscillator_fails(tmp_path, cells, monkeypatch):
    netlist = cells
    monkeypatch.setattr(jitter.deck, "run", kicked_tank([], 200e-12, lambda phase: 0.0 * phase,
                                                        amplitude=0.0))
    with pytest.raises(jitter.BudgetError):
        jitter.impulse_sensitivity("header.spice", netlist, PROJECT, tmp_path, (25, 31), 0.83)


def test_impulse_sensitivity_with_garbled_waves_fails(tmp_path, cells, monkeypatch):
    netlist = cells

    def run(text, where, name):
        where.mkdir(parents=True, exist_ok=True)
        (where / "waves.txt").write_text("time v(tp) v(tn)\n0 1.1 1.0\n2e-12 garbled\n")

    monkeypatch.setattr(jitter.deck, "run", run)
    with pytest.raises(ValueError):
        jitter.impulse_sensitivity("header.spice", netlist, PROJECT, tmp_path, (25, 31), 0.83)


@pytest.mark.parametrize("codes", [(25, 31), (31, 25)])
def test_oscillator_deck_wires_both_banks_by_their_codes(tmp_path, cells, codes):
    netlist = cells
    lines = jitter.oscillator("header.spice", netlist, PROJECT, codes, 0.83, "oscillator")
    ports = jitter.deck.statements((PROJECT / "circuits" / "vco.spice").read_text())[0].split()[2:]
    nodes = next(line for line in jitter.deck.statements("\n".join(lines)) if line.startswith("xvco")).split()[1:-1]
    wired = dict(zip(ports, nodes))
    assert len(ports) == len(nodes) == 132
    assert [wired[f"C{unit}"] for unit in range(63)] == ["cin"] * codes[0] + ["cout"] * (63 - codes[0])
    assert [wired[f"F{unit}"] for unit in range(63)] == ["fin"] * codes[1] + ["fout"] * (63 - codes[1])
    assert wired["VDD"] == "vdd_vco" and wired["PB"] == "pb"
    assert "vcin    cin  0 {vdd}" in lines and "vcout   cout 0 0" in lines


def test_transient_keeps_its_own_step_and_start():
    text = jitter.transient(["* deck"], 3e-9, "v(tp)", "waves.txt", 1e-12, tank.held_start())
    assert "tran 1.000e-12 3.0000e-09 0 1.000e-12" in text
    assert ".ic v(tp)={0.62*vdd+0.05} v(tn)={0.62*vdd-0.05}" in text


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------
def centre():
    return json.loads((PROJECT / "model" / "design_centre.json").read_text())


def test_loop_transfers_at_their_ends():
    loop = jitter.loop_values(centre(), 0.9)
    low_pass, high_pass = jitter.transfers(np.array([1e3, 1e9]), loop)
    assert low_pass[0] == pytest.approx(1.0, rel=1e-3)
    assert high_pass[0] < 1e-6
    assert high_pass[1] == pytest.approx(1.0, rel=1e-2)
    assert low_pass[1] < 1e-3


def test_missing_loop_parameter_fails():
    parameters = centre()
    del parameters["tp_ns"]
    with pytest.raises(jitter.BudgetError, match="tp_ns"):
        jitter.loop_values(parameters, 0.9)


def test_in_band_sources_referred_to_phase():
    offsets = np.array([1e4, 1e6])
    sampler = (np.array([1e3, 1e12]), {"onoise_spectrum": np.full(2, 1e-11)})
    pump = (np.array([1e3, 1e9]), {
        "onoise_spectrum":          np.full(2, 1e-11),
        "onoise.m.xsscp.m1":        np.full(2, 5e-12),
        "onoise.m.xsscp.m1.1overf": np.full(2, 3e-12),
        "onoise_r.xfilter.r1":      np.full(2, 2e-12),
    })
    loop = {"amplitude": 1.25, "duty": 0.05, "k_loop": 1e-5}
    shares, variance = jitter.in_band_shares(offsets, sampler, pump, loop)

    assert variance == pytest.approx(1e-22 * (1e12 - 1e3), rel=1e-9)
    assert shares["detector"] == pytest.approx(2 * variance / (1.25 ** 2 * 156.25e6), rel=1e-9)
    pulsed = 0.05 * (25e-24 - 9e-24) + 0.05 ** 2 * 9e-24
    assert shares["pump"] == pytest.approx(np.full(2, pulsed / 1e-10), rel=1e-9)
    assert shares["filter"] == pytest.approx(np.full(2, 4e-24 / 1e-10), rel=1e-9)


def test_nan_in_an_unread_component_is_accepted():
    _, vectors = jitter.read_noise(CASES / "jitter_noise_component_nan.txt")
    total, _ = jitter.device_noise(vectors)["onoise.m.xa.m1"]
    assert total[0] == pytest.approx(9e-24)


def test_nan_in_a_device_total_fails():
    _, vectors = jitter.read_noise(CASES / "jitter_noise_device_nan.txt")
    with pytest.raises(jitter.BudgetError, match="not a number"):
        jitter.device_noise(vectors)


# ------------------------------------------------------------------------------
# Fallback budget
# ------------------------------------------------------------------------------
REFERENCE = 156.25e6
WIDE = np.logspace(3, 12, 91)


def test_fallback_loop_values_of_the_design_centre():
    loop = jitter.fallback_loop_values(centre(), 0.9)
    assert loop["k_loop"] == pytest.approx(200e-6 / (2 * math.pi * 32), rel=1e-9)
    assert loop["r1"] == pytest.approx(30e3)
    assert loop["delay"] == pytest.approx(0.1e-9)
    assert loop["duty"] == pytest.approx(0.7 / 6.4)
    low_pass, high_pass = jitter.transfers(np.array([1e3, 1e9]), loop)
    assert low_pass[0] == pytest.approx(1.0, rel=1e-3)
    assert high_pass[1] == pytest.approx(1.0, rel=1e-2)


@pytest.mark.parametrize("name", ["icp_fallback_ua", "r1_fallback_kohm", "pfd_reset_ns"])
def test_missing_fallback_parameter_fails(name):
    parameters = centre()
    del parameters[name]
    with pytest.raises(jitter.BudgetError, match=name):
        jitter.fallback_loop_values(parameters, 0.9)


def test_broadband_noise_through_a_gate_keeps_its_duty():
    found = jitter.gated([1e4, 1e6], WIDE, np.full(len(WIDE), 3e-22), 0.05, REFERENCE)
    assert found == pytest.approx(np.full(2, 0.05 * 3e-22), rel=1e-3)


def test_slow_noise_through_a_gate_keeps_the_duty_squared():
    density = 1e-20 * (1e3 / WIDE) ** 2
    found = jitter.gated([1e4, 1e5], WIDE, density, 0.05, REFERENCE)
    assert found == pytest.approx(0.05 ** 2 * 1e-20 * (1e3 / np.array([1e4, 1e5])) ** 2, rel=1e-3)


@pytest.mark.parametrize("duty, offsets", [(0.0, [1e4]), (1.5, [1e4]), (0.05, [10.0]), (0.05, [1e13])])
def test_bad_gate_fails(duty, offsets):
    with pytest.raises(jitter.BudgetError):
        jitter.gated(offsets, WIDE, np.full(len(WIDE), 1e-22), duty, REFERENCE)


def test_helper_shares_gate_the_pump_and_not_the_filter():
    pump = (WIDE, {"onoise_spectrum":              np.full(len(WIDE), 1e-10),
                   "onoise.m.xpump.m1":            np.full(len(WIDE), 4e-11),
                   "onoise.m.xpump.m1.1overf":     np.full(len(WIDE), 1e-11),
                   "onoise.m.xbias.m2":            np.full(len(WIDE), 2e-11),
                   "onoise_r.xfilter.r1":          np.full(len(WIDE), 3e-11)})
    loop = {"duty": 0.05, "k_loop": 1e-6}
    shares = jitter.helper_shares(np.array([1e4, 1e6]), pump, loop)
    assert shares["pump"] == pytest.approx(np.full(2, 0.05 * 16e-22 / 1e-12), rel=1e-3)
    assert shares["bias"] == pytest.approx(np.full(2, 0.05 * 4e-22 / 1e-12), rel=1e-3)
    assert shares["filter"] == pytest.approx(np.full(2, 9e-22 / 1e-12), rel=1e-9)


# ------------------------------------------------------------------------------
# Divider path
# ------------------------------------------------------------------------------
def test_start_variance_of_a_node_and_a_pair():
    kt = 1.380649e-23 * 300.15
    assert divider_noise.start_variance(1e10, 1e-4, False, 27.0) == pytest.approx(kt / (1e-4 * 1e10), rel=1e-9)
    assert divider_noise.start_variance(-1e10, 1e-4, True, 27.0) == pytest.approx(2 * kt / (1e-4 * 1e10), rel=1e-9)
    assert divider_noise.ramp_time(-2e10, 1.8) == pytest.approx(45e-12)


def test_white_current_gives_its_edge_jitter():
    # A white current adds S*ramp/2 of charge variance over the ramp, once a period
    ramp, current, start = 50e-12, 1e-4, 4e-27
    found = divider_noise.edge_spectrum([1e4, 1e6], WIDE, np.full(len(WIDE), 2e-24), ramp, current, start,
                                        REFERENCE)
    expected = 2 * (start + 2e-24 * ramp / (2 * current ** 2)) / REFERENCE
    assert found == pytest.approx(np.full(2, expected), rel=0.01)


def test_slow_current_moves_the_edge_by_ramp_over_current():
    ramp, current = 50e-12, 1e-4
    density = 1e-20 * (1e3 / WIDE)
    found = divider_noise.edge_spectrum([1e4, 1e5], WIDE, density, ramp, current, 0.0, REFERENCE)
    assert found == pytest.approx((ramp / current) ** 2 * 1e-20 * 1e3 / np.array([1e4, 1e5]), rel=0.01)


@pytest.mark.parametrize("change", [{"ramp": 0.0}, {"current": 0.0}, {"density": -1.0}, {"offsets": [10.0]}])
def test_bad_edge_fails(change):
    values = {"offsets": [1e4], "density": 1e-24, "ramp": 50e-12, "current": 1e-4}
    values.update(change)
    with pytest.raises(jitter.BudgetError):
        divider_noise.edge_spectrum(values["offsets"], WIDE, np.full(len(WIDE), values["density"]),
                                    values["ramp"], values["current"], 0.0, REFERENCE)


@pytest.mark.parametrize("slope, swing, current", [(0.0, 1.8, 1e-4), (1e10, 0.0, 1e-4), (1e10, 1.8, math.nan)])
def test_edge_without_a_slope_swing_or_current_fails(slope, swing, current):
    with pytest.raises(jitter.BudgetError):
        divider_noise.check_edge(slope, swing, current)


def edge_wave(time, at, rising, low, high, width=10e-12):
    """Rest, an edge 2 ns before `at` and back 1 ns later, the edge at `at`
    and back 1 ns after it."""
    steps = [(at - 2e-9, 1), (at - 1e-9, -1), (at, 1), (at + 1e-9, -1)]
    shape = sum(sign * (np.tanh((time - edge) / width) + 1) / 2 for edge, sign in steps)
    return (low + (high - low) * shape) if rising else (high - (high - low) * shape)


def chain_waves(spacing=40e-12, last=16e-9):
    time = np.arange(0.0, 20e-9, 1e-12)
    waves = {name: np.full(len(time), 0.9) for name in divider_noise.HELD}
    expected = []
    for index, edge in enumerate(reversed(divider_noise.CHAIN)):
        at = last - index * spacing
        rising = index % 2 == 0
        if len(edge) == 2:
            waves[edge[0]] = edge_wave(time, at, rising, 1.2, 1.8)
            waves[edge[1]] = edge_wave(time, at, not rising, 1.2, 1.8)
        else:
            waves[edge[0]] = edge_wave(time, at, rising, 0.0, 1.8)
        expected.append((edge, at, rising))
    return time, waves, expected[::-1]


def test_chain_is_traced_back_from_the_divided_edge():
    time, waves, expected = chain_waves()
    found = divider_noise.chain_edges(time, waves)
    assert [entry["edge"] for entry in found] == [edge for edge, _, _ in expected]
    for entry, (edge, at, rising) in zip(found, expected):
        assert entry["time"] == pytest.approx(at, abs=0.2e-12)
        pair = len(edge) == 2
        assert entry["swing"] == pytest.approx(1.2 if pair else 1.8, rel=1e-3)
        assert entry["slope"] == pytest.approx((1 if rising else -1) * (1.2 if pair else 1.8) / 2 / 10e-12,
                                               rel=0.01)


def test_chain_without_a_leading_edge_fails():
    time, waves, _ = chain_waves()
    waves["y2"] = np.full(len(time), 1.8)
    with pytest.raises(jitter.BudgetError, match="y2"):
        divider_noise.chain_edges(time, waves)


def test_divider_spectrum_adds_its_edges(tmp_path):
    density = np.full(len(WIDE), 2e-24)
    entry = {"edge": ("div",), "time": 1e-9, "slope": 2e10, "swing": 1.8, "current": 1e-4,
             "noise": (WIDE, {"onoise_spectrum": np.sqrt(density)})}
    pair = dict(entry, edge=("div_p", "div_n"), slope=-1e10, current=-2e-4)
    offsets = np.array([1e4, 1e6])
    total, rms = divider_noise.divider_spectrum(offsets, [entry, pair], 27.0, tmp_path)
    expected = np.zeros(2)
    variance = 0.0
    for one in (entry, pair):
        start = divider_noise.start_variance(one["slope"], one["current"], len(one["edge"]) == 2, 27.0)
        ramp = divider_noise.ramp_time(one["slope"], one["swing"])
        expected += divider_noise.edge_spectrum(offsets, WIDE, density, ramp, abs(one["current"]), start, REFERENCE)
        variance += divider_noise.edge_variance(WIDE, density, ramp, abs(one["current"]), start)
    assert total == pytest.approx(expected, rel=1e-9)
    assert rms == pytest.approx(math.sqrt(variance), rel=1e-9)
    rows = [line.split() for line in (tmp_path / "divider_edges.txt").read_text().splitlines() if line[0] != "#"]
    assert [row[0] for row in rows] == ["div", "div_p-div_n"]


@pytest.mark.parametrize("name", ["divider_waves_garbled.txt", "divider_waves_short.txt", "divider_waves_missing.txt"])
def test_bad_divider_waves_fail(name):
    with pytest.raises(jitter.BudgetError):
        divider_noise.read_waves(CASES / name)


@pytest.mark.parametrize("log", ["no current here\n", "edge_current = abc\n", "edge_current = nan\n",
                                 "edge_current = 1e-4\nedge_current = 2e-4\n"])
def test_bad_edge_current_fails(log):
    with pytest.raises(jitter.BudgetError):
        divider_noise.read_current(log)


def test_edge_current_is_read():
    assert divider_noise.read_current("Note: op\nedge_current = -1.5e-04\n") == pytest.approx(-1.5e-4)


def test_edge_deck_holds_all_but_its_own_node(tmp_path, cells):
    netlist = cells
    held = {name: 0.5 for name in divider_noise.HELD}
    single = divider_noise.edge_deck("header.spice", netlist, PROJECT, held, ("quarter",))
    assert "vhold_quarter" not in single and "vsense   xload.quarter 0 0.500000" in single
    assert single.count("vhold_") == len(held) - 1
    assert single.index("echo \"edge_current") < single.index("noise v(sense)")
    pair = divider_noise.edge_deck("header.spice", netlist, PROJECT, held, ("div_p", "div_n"))
    assert pair.count("vhold_") == len(held) - 2
    assert "esense   sense 0 sense_p sense_n 1" in pair
