# ==============================================================================
# test_edges.py                 Edge, grid-error and power measurements
# ==============================================================================
import numpy as np
import pytest

from esspel import edges

T_REF = 6.4e-9


def sine(frequency, delay, stop, points_per_cycle=50):
    time = np.arange(0, stop, 1 / frequency / points_per_cycle)
    return time, np.sin(2 * np.pi * frequency * (time - delay))


def test_crossings_recover_known_delay():
    time, value = sine(5e9, 37e-12, 4e-9)
    rising = edges.crossings(time, value)
    assert rising[0] == pytest.approx(37e-12, abs=0.05e-12)
    assert np.diff(rising) == pytest.approx(200e-12, abs=0.05e-12)


def test_falling_edges_are_half_a_period_later():
    time, value = sine(5e9, 0, 4e-9)
    rising = edges.crossings(time, value)
    falling = edges.crossings(time, value, rising=False)
    assert falling[0] - rising[0] == pytest.approx(100e-12, abs=0.05e-12)


def test_lock_error_of_a_known_modulation():
    reference = np.arange(25) * T_REF
    grid = np.arange(0, 24 * T_REF, T_REF / 32)
    wobble = 3e-12 * np.sin(2 * np.pi * grid / (5 * T_REF))
    error, _ = edges.lock_error(grid + 10e-12 + wobble, reference, 32, 20)
    # The constant 10 ps is the mean and goes; the 3 ps wobble stays.
    assert error == pytest.approx(3e-12, rel=0.02)


def test_lock_error_sign_does_not_matter_but_offset_does():
    reference = np.arange(25) * T_REF
    grid = np.arange(0, 24 * T_REF, T_REF / 32)
    early = grid.copy()
    early[-5] -= 4e-12
    late = grid.copy()
    late[-5] += 4e-12
    assert edges.lock_error(early, reference, 32, 20)[0] == pytest.approx(edges.lock_error(late, reference, 32, 20)[0])
    assert edges.lock_error(late, reference, 32, 20)[0] == pytest.approx(4e-12, rel=0.01)


def test_lock_error_at_half_a_grid_period():
    # Locked 99 ps after the grid (a 200 ps grid): the wrapped errors fall on
    # both sides of +-100 ps, yet the edges only wobble by 1 ps.
    reference = np.arange(25) * T_REF
    grid = np.arange(0, 24 * T_REF, T_REF / 32)
    wobble = 1e-12 * np.sin(2 * np.pi * grid / (3 * T_REF))
    for shift in (99e-12, -99e-12, 100e-12):
        error, _ = edges.lock_error(grid + shift + wobble, reference, 32, 20)
        assert error == pytest.approx(1e-12, rel=0.02)


def test_cycle_errors_continue_across_half_a_grid_period():
    # A phase that walks from 90 to 110 ps after the grid reads as one ramp,
    # not as a jump from +100 to -100 ps.
    reference = np.arange(12) * T_REF
    grid = np.arange(0, 11 * T_REF, T_REF / 32)
    walked = grid + 90e-12 + 20e-12 * grid / (11 * T_REF)
    _, phase = edges.cycle_errors(walked, reference, 32)
    assert np.all(np.diff(phase) > 0)
    assert phase[0] == pytest.approx(90.9e-12, abs=0.1e-12)
    assert phase[-1] == pytest.approx(109.1e-12, abs=0.1e-12)


def test_lock_error_refuses_missing_edges():
    reference = np.arange(25) * T_REF
    grid = np.arange(0, 24 * T_REF, T_REF / 16)
    with pytest.raises(edges.WaveformError):
        edges.lock_error(grid, reference, 32, 20)


def test_offset_wraps_and_keeps_its_sign():
    early = np.arange(10) * T_REF
    assert edges.offset(early + 300e-12, early, T_REF) == pytest.approx(300e-12)
    assert edges.offset(early - 300e-12, early, T_REF) == pytest.approx(-300e-12)
    assert edges.offset(early + T_REF - 100e-12, early, T_REF) == pytest.approx(-100e-12)


def test_cycle_errors_follow_a_step():
    reference = np.arange(12) * T_REF
    grid = np.arange(0, 11 * T_REF, T_REF / 32)
    moved = np.where(grid >= 5 * T_REF, grid - 20e-12, grid)
    _, phase = edges.cycle_errors(moved, reference, 32)
    assert phase[:4] == pytest.approx(0, abs=1e-15)
    assert phase[6:] == pytest.approx(-20e-12, abs=1e-15)


def test_mean_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -10e-3, -30e-3)
    assert edges.mean_power(time, current, 1.8, 0, 10e-9) == pytest.approx(1.8 * 20e-3, rel=0.01)
    assert edges.mean_power(time, current, 1.8, 6e-9, 10e-9) == pytest.approx(1.8 * 30e-3, rel=0.01)


def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(edges.WaveformError):
        edges.read_table(tmp_path / "absent.txt", ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 zz\n")
    with pytest.raises(edges.WaveformError):
        edges.read_table(garbled, ["time", "v(a)"])
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(edges.WaveformError):
        edges.read_table(short, ["time", "v(b)"])


def test_read_table_reads_named_columns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time  v(a)  i(vdd)\n0 1 -2\n1e-9 3 -4\n")
    time, current = edges.read_table(path, ["time", "i(vdd)"])
    assert list(current) == [-2, -4]
    assert list(time) == [0, 1e-9]


def test_lock_error_of_a_slipping_loop_is_large_not_refused():
    reference = np.arange(25) * T_REF
    fast = np.arange(0, 24 * T_REF, T_REF / 32 * (1 - 2 / 640))
    error, _ = edges.lock_error(fast, reference, 32, 20)
    assert error > 50e-12
