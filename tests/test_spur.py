# ==============================================================================
# test_spur.py                  Reference spur tones, null and sidebands
# ==============================================================================
import math
import pathlib

import numpy as np
import pytest

from esspel import edges, spur
from esspel.deck import F_REF

CASES = pathlib.Path(__file__).parent / "cases"

# Values written by tests/cases/make_spur_cases.py
RIPPLE    = 3e-3
RIPPLE_AT = 0.7
BETA      = 5e-3
BETA_AT   = -1.1
GAIN      = 65e6
START     = 1 / F_REF
PERIODS   = 4


def vtune_case(name):
    time, values = edges.read_table(CASES / name, ["time", "v(vtune)"])
    return spur.tone(time, values, F_REF, START, PERIODS)


def crossing_case(name):
    (times,) = edges.read_table(CASES / name, ["crossing"])
    return spur.crossing_tone(times, F_REF, START, PERIODS)


# ------------------------------------------------------------------------------
# VTUNE ripple
# ------------------------------------------------------------------------------
def test_vtune_tone_known():
    ripple = vtune_case("spur_vtune_known.txt")
    assert abs(ripple) == pytest.approx(RIPPLE, rel=0.01)
    assert np.angle(ripple) == pytest.approx(RIPPLE_AT, abs=0.02)


def test_vtune_sideband_known():
    # 3 mV at 65 MHz/V is 195 kHz of peak deviation: 20 log10(195e3 / 312.5e6)
    expected = 20 * math.log10(GAIN * RIPPLE / (2 * F_REF))
    found = spur.sideband_dbc(spur.vtune_phase(vtune_case("spur_vtune_known.txt"), GAIN))
    assert found == pytest.approx(expected, abs=0.5)
    assert expected == pytest.approx(-64.1, abs=0.05)


def test_vtune_phase_lags_the_ripple():
    # the phase integrates the frequency, so it lags a cosine ripple by 90 degrees
    phase = spur.vtune_phase(1e-3, GAIN)
    assert np.angle(phase) == pytest.approx(-math.pi / 2)
    assert abs(phase) == pytest.approx(GAIN * 1e-3 / F_REF)


def test_vtune_drift_stays_out():
    ripple = vtune_case("spur_vtune_drift.txt")
    assert abs(ripple) < 1e-6


# ------------------------------------------------------------------------------
# Tank crossings
# ------------------------------------------------------------------------------
def test_crossing_tone_known():
    phase, tank = crossing_case("spur_crossings_known.txt")
    assert abs(phase) == pytest.approx(BETA, rel=0.02)
    assert np.angle(phase) == pytest.approx(BETA_AT, abs=0.05)
    assert tank == pytest.approx(5.001e9, rel=1e-5)
    assert spur.sideband_dbc(phase) == pytest.approx(20 * math.log10(BETA / 2), abs=0.5)


def test_crossing_drift_stays_out():
    phase, _ = crossing_case("spur_crossings_drift.txt")
    assert abs(phase) < 1e-6


def test_crossings_too_few_fail():
    (times,) = edges.read_table(CASES / "spur_crossings_known.txt", ["crossing"])
    with pytest.raises(edges.WaveformError):
        spur.crossing_tone(times[::8], F_REF, START, PERIODS)


# ------------------------------------------------------------------------------
# Sampler null
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_sampler_null_known(order):
    frequency = 5.0e9
    offsets = np.array([-20e-12, -32e-12, -44e-12, -56e-12])[::order]
    held = 0.6 * np.sin(2 * np.pi * frequency * (-33e-12 - offsets))
    assert spur.sampler_null(offsets, held, frequency) == pytest.approx(-33e-12, abs=0.1e-12)


def test_sampler_null_takes_the_rising_crossing():
    # the held voltage falls as the crossing comes later; the zero half a
    # tank period away, where it rises, is not the null
    frequency = 5.0e9
    offsets = np.array([-20e-12, -32e-12, -44e-12])
    held = -0.6 * np.sin(2 * np.pi * frequency * (-33e-12 - offsets))
    null = spur.sampler_null(offsets, held, frequency)
    assert abs(abs(null - -33e-12) - 100e-12) < 0.1e-12


@pytest.mark.parametrize("order", [1, -1])
def test_local_null_known(order):
    offsets = np.array([-46e-12, -42e-12, -38e-12, -34e-12, -30e-12, -26e-12])[::order]
    held = -13e9 * (offsets - -38.5e-12)
    assert spur.local_null(offsets, held) == pytest.approx(-38.5e-12, abs=0.01e-12)


def test_local_null_refuses_a_rising_line():
    offsets = np.array([-46e-12, -42e-12, -38e-12, -34e-12])
    with pytest.raises(edges.WaveformError):
        spur.local_null(offsets, 13e9 * (offsets - -38.5e-12))


def test_sampler_null_needs_a_spread():
    with pytest.raises(edges.WaveformError):
        spur.sampler_null([-30e-12, -30.5e-12, -31e-12], [0.01, 0.0, -0.01], 5.0e9)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
def test_garbled_waveform_fails():
    with pytest.raises(edges.WaveformError):
        vtune_case("spur_vtune_garbled.txt")


def test_missing_waveform_fails():
    with pytest.raises(edges.WaveformError):
        vtune_case("spur_vtune_missing.txt")


def test_short_waveform_fails():
    time, values = edges.read_table(CASES / "spur_vtune_known.txt", ["time", "v(vtune)"])
    inside = time < 3.5 / F_REF
    with pytest.raises(edges.WaveformError):
        spur.tone(time[inside], values[inside], F_REF, START, PERIODS)


def test_reference_never_runs_back():
    for stop in (16.05e-9, 19.25e-9, 29.824e-9, 48.3e-9):
        fields = spur.reference(16e-9, stop, period=6.412e-9).split()
        times = [float(value) for value in fields[::2]]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        assert times[-1] == pytest.approx(stop)


def test_no_sideband_from_nothing():
    with pytest.raises(ValueError):
        spur.sideband_dbc(0.0)
    with pytest.raises(ValueError):
        spur.sideband_dbc(complex(math.nan, 0.0))


def stopping_run(stops):
    """Stands in for deck.run: writes the deck and its log, and stops on a
    time step while `stops` holds a count."""
    decks = []

    def run(text, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text(f"run {len(decks)}\n")
        decks.append(text)
        if len(decks) <= stops:
            raise spur.SimulationError(f"{name}: ngspice exit 1: timestep too small")
        return ""

    return run, decks


def test_a_run_stopped_on_a_time_step_runs_again_on_a_finer_step(tmp_path, monkeypatch, capsys):
    run, decks = stopping_run(1)
    monkeypatch.setattr(spur, "run", run)
    spur.timed_run("title\n.tran 4.000e-12 5.0e-08 0 4.000e-12\n.end\n", tmp_path / "held", "held")
    assert len(decks) == 2 and ".tran 3.880e-12 5.0e-08 0 3.880e-12" in decks[1]
    assert (tmp_path / "held" / "held_stopped.log").read_text() == "run 0\n"
    assert (tmp_path / "held" / "held.log").read_text() == "run 1\n"
    assert "held_stopped.log" in capsys.readouterr().err


def test_a_run_that_stops_twice_fails(tmp_path, monkeypatch):
    run, decks = stopping_run(2)
    monkeypatch.setattr(spur, "run", run)
    with pytest.raises(spur.SimulationError):
        spur.timed_run("title\n.tran 4.000e-12 5.0e-08 0 4.000e-12\n.end\n", tmp_path / "held", "held")
    assert len(decks) == 2


@pytest.mark.parametrize("offsets", [[-5.6e-12, -7.7e-12, -10.0e-12], [-10.0e-12, -7.7e-12, -5.6e-12]])
def test_samples_that_walk_too_little_span_no_null(offsets):
    assert not spur.spans_null(offsets, 5e9)
    assert spur.spans_null(np.array(offsets) * 3, 5e9)
