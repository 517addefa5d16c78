# ==============================================================================
# test_loop_runs.py             Settling and transistor run helpers
# ==============================================================================
import re
import types
from pathlib import Path

import numpy as np
import pytest

from esspel import deck, edges, loop, oscillator

ROOT   = Path(__file__).resolve().parents[1]
GRID   = deck.T_REF / deck.N_DIV
PRESET = 0.8
GAIN   = 60e6


# ------------------------------------------------------------------------------
# Synthetic tank records
# ------------------------------------------------------------------------------
def tank_file(path, lead_ps, start=10e-9, cycles=21, extra_edge_cycle=None, current=-0.01, offset_hz=0.0,
              vtune=PRESET):
    """A tank that leads the grid of its reference by lead_ps(cycle) in each
    reference cycle and runs offset_hz fast, written as an ngspice wrdata table."""
    time = np.arange(start - 2e-9, start + cycles * deck.T_REF, 2e-12)
    # The lead changes half a grid period after each reference edge, at a
    # falling crossing, so no step of it makes an extra rising edge.
    cycle = np.clip(np.floor((time - start - GRID / 2) / deck.T_REF), 0, cycles - 1).astype(int)
    lead = np.array([lead_ps(index) for index in range(cycles)])[cycle] * 1e-12
    phase = (time + lead - start) / GRID + offset_hz * (time - start)
    if extra_edge_cycle is not None:
        phase = phase + np.clip((time - start) / deck.T_REF - extra_edge_cycle, 0.0, 1.0)
    swing = 0.6 * np.sin(2 * np.pi * phase)
    table = np.column_stack([time, 1.0 + swing / 2, 1.0 - swing / 2, np.full_like(time, vtune),
                             np.full_like(time, current)])
    np.savetxt(path, table, header="time v(coil_p) v(coil_n) v(xtop.vtune) i(vdd)", comments="")
    return start + deck.T_REF * np.arange(cycles)


def test_tank_file_leads_by_its_error(tmp_path):
    rising = tank_file(tmp_path / "waves.txt", lambda cycle: 5.0)
    time, tp, tn = edges.read_table(tmp_path / "waves.txt", ["time", "v(coil_p)", "v(coil_n)"])
    _, phase = edges.cycle_errors(edges.crossings(time, tp - tn), rising, deck.N_DIV)
    assert phase[:5] * 1e12 == pytest.approx(-5.0, abs=0.05)


# ------------------------------------------------------------------------------
# Transistor twins
# ------------------------------------------------------------------------------
CYCLES    = loop.HOLD_CYCLES + loop.STEP_CYCLES
REF_DELAY = 0.2e-9
SAMPLE    = 0.3e-9


def square(time, rising, high=1.8, edge=20e-12, width=1e-9):
    """A logic wave that crosses half its swing at each time of `rising`, with
    straight edges, and falls `width` later."""
    points, levels = [time[0]], [0.0]
    for moment in rising:
        points += [moment - edge / 2, moment + edge / 2, moment + width, moment + width + edge]
        levels += [0.0, high, high, 0.0]
    return np.interp(time, points, levels)


def twin_file(folder, lead_ps, step=False, div_offset_ps=lambda cycle: -30.0, drop_div=None, extra_div=None,
              filter=None, flag=None, current=-0.012, start=31e-9, skip_tank=None, cycles=CYCLES):
    """One twin: a tank that leads its own reference by lead_ps(cycle), the
    generator edges (delayed by STEP_PS from HOLD_CYCLES on when `step`),
    the buffered reference REF_DELAY later, one divided edge per reference
    edge at div_offset_ps(cycle), VTUNE and C1's lower plate as filter(time)
    gives them (0.8 and 0 V by default) and the flag, high over the times of
    `flag`."""
    folder.mkdir(parents=True, exist_ok=True)
    shift = np.where(np.arange(cycles + 2) >= loop.HOLD_CYCLES, deck.STEP_PS * 1e-12, 0.0) if step \
        else np.zeros(cycles + 2)
    rising = start + deck.T_REF * np.arange(cycles + 2) + shift
    time = np.arange(start - 2e-9, start + (cycles + 0.5) * deck.T_REF, 2e-12)
    # Each cycle's lead takes over at a falling crossing of the one before,
    # so no change of it makes an extra rising edge.
    leads = np.array([lead_ps(index) for index in range(cycles + 2)]) * 1e-12 - shift
    switches = start + deck.T_REF * np.arange(1, cycles + 2) + GRID / 2 - leads[:-1]
    lead = leads[np.searchsorted(switches, time, side="right")]
    phase = (time + lead - start) / GRID
    if skip_tank is not None:
        phase = phase - np.clip((time - start) / deck.T_REF - skip_tank, 0.0, 1.0)
    swing = 0.6 * np.sin(2 * np.pi * phase)
    reference = rising + REF_DELAY
    divided = [edge + div_offset_ps(index) * 1e-12 for index, edge in enumerate(reference) if index != drop_div]
    if extra_div is not None:
        divided.append(reference[extra_div] + 2e-9)
    flag = np.where((time > flag[0]) & (time < flag[1]), 1.8, 0.0) if flag is not None else np.zeros_like(time)
    vtune, rtop = filter(time) if filter is not None else (np.full_like(time, PRESET), np.zeros_like(time))
    table = np.column_stack([time, 1.0 + swing / 2, 1.0 - swing / 2, vtune, rtop, square(time, reference),
                             square(time, sorted(divided)), flag, np.full_like(time, current)])
    np.savetxt(folder / "waves.txt", table, header=" ".join(loop.TWIN_COLUMNS), comments="")
    return rising


def twins(tmp_path, held_lead, stepped_lead, **options):
    held_options = {key: value for key, value in options.items() if key.startswith("held_")}
    stepped_options = {key: value for key, value in options.items() if key.startswith("stepped_")}
    rising_held = twin_file(tmp_path / "held", held_lead, **{key[5:]: value for key, value in held_options.items()})
    rising_stepped = twin_file(tmp_path / "stepped", stepped_lead, step=True,
                               **{key[8:]: value for key, value in stepped_options.items()})
    clear = rising_held[0] - 1e-9
    held = loop.twin_record(tmp_path / "held", rising_held, 1.8, 0.0, clear)
    stepped = loop.twin_record(tmp_path / "stepped", rising_stepped, 1.8, 0.0, clear)
    return loop.twin_figures(held, stepped, SAMPLE, 52.0, 0.0, GAIN, FILTER)


def drifting(cycle):
    return 1.0 + 0.3 * cycle


def stepped_response(cycle):
    return drifting(cycle) + (20.0 * 0.8 ** (cycle - loop.HOLD_CYCLES) if cycle >= loop.HOLD_CYCLES else 0.0)


FILTER = (12.6, 0.5)


def pulled_down(time):
    """The first sample after the step takes VTUNE down by 10 mV and C1's
    lower plate by 8 mV: -30.2 fC into the filter."""
    after = time > 31e-9 + loop.HOLD_CYCLES * deck.T_REF + SAMPLE
    return PRESET - np.where(after, 10e-3, 0.0), -np.where(after, 8e-3, 0.0)


def test_step_response_is_the_twin_difference(tmp_path):
    figures, record = twins(tmp_path, drifting, stepped_response, stepped_filter=pulled_down)
    expected = 20.0 * 0.8 ** np.arange(loop.STEP_CYCLES)
    assert record["error_ps"] == pytest.approx(expected, abs=0.2)
    assert len(record["error_ps"]) == loop.STEP_CYCLES
    assert record["cycle_times"][0] == pytest.approx(31e-9 + loop.HOLD_CYCLES * deck.T_REF + SAMPLE)
    assert record["frequency_offset_mhz"] == 0.0
    assert figures["step_first_ps"] == pytest.approx(20.0, abs=0.2)


def test_hold_spread_of_a_drifting_hold(tmp_path):
    figures, _ = twins(tmp_path, drifting, stepped_response, stepped_filter=pulled_down)
    # 0.3 ps a cycle over five cycles departs 0.6 ps from its mean
    assert figures["hold_spread_ps"] == pytest.approx(0.6, abs=0.05)
    assert figures["hold_offset_ps"] == pytest.approx(1.6, abs=0.05)


def test_charge_against_a_leading_step_reads_plus_one(tmp_path):
    figures, _ = twins(tmp_path, drifting, stepped_response, stepped_filter=pulled_down)
    assert figures["step_charge_fc"] == pytest.approx(-30.2, rel=0.01)
    assert figures["correction_sign"] == 1


def test_charge_with_the_step_reads_minus_one(tmp_path):
    figures, _ = twins(tmp_path, drifting, stepped_response, held_filter=pulled_down)
    assert figures["step_charge_fc"] == pytest.approx(30.2, rel=0.01)
    assert figures["correction_sign"] == -1


def test_twins_in_lock_count_cleanly(tmp_path):
    figures, _ = twins(tmp_path, drifting, stepped_response)
    assert figures["count_errors"] == 0
    assert figures["dead_zone_flag"] == 0


@pytest.mark.parametrize("options, errors", [
    ({"held_drop_div": 7}, 2),
    ({"stepped_extra_div": 3}, 3),
    ({"held_skip_tank": 8.5}, 1),
])
def test_a_missing_or_extra_divided_edge_is_a_count_error(tmp_path, options, errors):
    figures, _ = twins(tmp_path, drifting, stepped_response, **options)
    assert figures["count_errors"] == errors


@pytest.mark.parametrize("early, late, largest", [(-45.0, 20.0, -45.0), (20.0, -45.0, -45.0),
                                                  (61.0, -10.0, 61.0), (-10.0, 61.0, 61.0)])
def test_largest_divided_edge_offset_of_the_held_twin(tmp_path, early, late, largest):
    figures, _ = twins(tmp_path, drifting, stepped_response,
                       held_div_offset_ps=lambda cycle: early if cycle < 7 else late)
    assert figures["div_offset_ps"] == pytest.approx(largest, abs=0.5)
    assert figures["div_offset_margin_ps"] == pytest.approx(52.0 - abs(largest), abs=0.5)


def test_a_late_divided_edge_in_one_held_cycle_is_the_largest(tmp_path):
    figures, _ = twins(tmp_path, drifting, stepped_response,
                       held_div_offset_ps=lambda cycle: 80.0 if cycle == 9 else -20.0)
    assert figures["div_offset_ps"] == pytest.approx(80.0, abs=0.5)
    assert figures["div_offset_margin_ps"] < 0


def test_the_stepped_twins_divided_edge_moves_with_its_step_unread(tmp_path):
    figures, _ = twins(tmp_path, drifting, stepped_response,
                       stepped_div_offset_ps=lambda cycle: -50.0 if cycle >= loop.HOLD_CYCLES else -30.0)
    assert figures["div_offset_ps"] == pytest.approx(-30.0, abs=0.5)


def test_a_flag_after_the_clear_is_read(tmp_path):
    figures, _ = twins(tmp_path, drifting, stepped_response, stepped_flag=(60e-9, 61e-9))
    assert figures["dead_zone_flag"] == 1


def test_a_flag_during_the_clear_is_not_read(tmp_path):
    figures, _ = twins(tmp_path, drifting, stepped_response, held_flag=(29.2e-9, 30.5e-9))
    assert figures["dead_zone_flag"] == 0


def test_twin_power_from_the_supply_current(tmp_path):
    figures, _ = twins(tmp_path, drifting, stepped_response, held_current=-0.0125)
    assert figures["power_mw"] == pytest.approx(22.5, rel=1e-6)


def test_a_twin_that_ends_early_fails(tmp_path):
    rising = twin_file(tmp_path / "held", drifting)
    with pytest.raises(deck.SimulationError, match="reference edges inside"):
        loop.twin_record(tmp_path / "held", rising + 2 * deck.T_REF, 1.8, 0.0, rising[0])


def test_garbled_twin_waves_fail(tmp_path):
    (tmp_path / "held").mkdir()
    (tmp_path / "held" / "waves.txt").write_text(" ".join(loop.TWIN_COLUMNS) + "\n1e-9 0.9 oops\n")
    with pytest.raises(edges.WaveformError):
        loop.twin_record(tmp_path / "held", np.arange(16) * deck.T_REF, 1.8, 0.0, 0.0)


def test_twin_waves_without_the_pump_current_fail(tmp_path):
    twin_file(tmp_path / "held", drifting)
    path = tmp_path / "held" / "waves.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(loop.TWIN_COLUMNS[-1], "v(other)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(edges.WaveformError, match="no column"):
        loop.twin_record(tmp_path / "held", 31e-9 + np.arange(16) * deck.T_REF, 1.8, 0.0, 0.0)


# ------------------------------------------------------------------------------
# Frequency error of the preset
# ------------------------------------------------------------------------------
def steady_tank(offset_hz, level, start=10e-9):
    time = np.arange(start, start + deck.T_REF, 1e-12)
    vco = start + np.arange(33) / (deck.F_TARGET + offset_hz)
    return time, vco, np.full_like(time, level)


@pytest.mark.parametrize("offset_hz, level, expected", [
    (2e6, PRESET + 0.01, 1.4e6),
    (-2e6, PRESET - 0.01, -1.4e6),
    (0.6e6, PRESET + 0.01, 0.0),
])
def test_frequency_error_known_answer_both_ways(offset_hz, level, expected):
    time, vco, vtune = steady_tank(offset_hz, level)
    error = loop.frequency_error(time, vco, vtune, time[0], time[-1], PRESET, GAIN)
    assert error == pytest.approx(expected, abs=2e3)


@pytest.mark.parametrize("change", [
    lambda time, vco, vtune: (time, vco[:1], vtune),
    lambda time, vco, vtune: (time[:1], vco, vtune[:1]),
])
def test_frequency_error_without_edges_fails(change):
    time, vco, vtune = change(*steady_tank(0.0, PRESET))
    with pytest.raises(deck.SimulationError):
        loop.frequency_error(time, vco, vtune, 10e-9, 10e-9 + deck.T_REF, PRESET, GAIN)


def test_frequency_error_without_a_gain_fails():
    time, vco, vtune = steady_tank(0.0, PRESET)
    with pytest.raises(deck.SimulationError):
        loop.frequency_error(time, vco, vtune, time[0], time[-1], PRESET, float("nan"))


def test_step_record_file(tmp_path):
    record = {"cycle_times": [1e-9, 7.4e-9], "error_ps": [20.0, 12.5], "lock_point_ps": -3.25,
              "frequency_offset_mhz": -1.5}
    loop.write_record(record, tmp_path / "step_record.txt")
    lines = (tmp_path / "step_record.txt").read_text().splitlines()
    assert lines[0] == "# lock_point_ps -3.2500"
    assert lines[1] == "# frequency_offset_mhz -1.5000"
    assert np.loadtxt(tmp_path / "step_record.txt") == pytest.approx(np.array([[1e-9, 20.0], [7.4e-9, 12.5]]))


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------
def test_settling_log_reads_its_end_line():
    log = "settling chunk 3 at 6.1e-07 s: drift 0.15 ps\nsettling end 6.1e-07 s settled 1\n"
    assert loop.settling_log(log) == (6.1e-07, 1)


def test_settling_log_without_an_end_fails():
    with pytest.raises(deck.SimulationError):
        loop.settling_log("settling chunk 3 at 6.1e-07 s: drift 0.15 ps\n")


def test_divider_phase_puts_the_edge_a_delay_after_the_nearest_tank_edge():
    period = 1 / deck.F_TARGET
    fit = (period, 10e-9 + 0.3 * period)
    phase = loop.divider_phase(fit, 40e-9 + 0.05e-9, 0.5e-9, 0.125)
    crossing = fit[1] + round((40e-9 + 0.05e-9 - 0.5e-9 - fit[1]) / period) * period
    assert phase == pytest.approx((deck.F_TARGET * crossing + 0.125) % deck.N_DIV)
    assert 0.0 <= phase < deck.N_DIV


def test_settling_placement_puts_the_step_ahead_of_the_null():
    period = 1 / deck.F_TARGET
    ref_start, release = loop.settling_placement((period, 1e-9), 0.2e-9, 0.4e-9, 30e-12, 0.3e-9)
    sample = ref_start + 0.4e-9
    crossing = 1e-9 + np.ceil((loop.START + 0.4e-9 - 1e-9) / period) * period
    assert sample - (crossing - 30e-12) == pytest.approx(deck.STEP_PS * 1e-12)
    assert release == pytest.approx(ref_start + 0.2e-9 - 0.3e-9 - 0.4e-9)


@pytest.mark.parametrize("sample_delay, null, expected", [(0.33e-9, -27.6e-12, 97.6e-12),
                                                          (0.27e-9, 10e-12, -80e-12),
                                                          (0.41e-9, -36.5e-12, 26.5e-12)])
def test_detector_lock_point_wraps_to_a_tank_period(sample_delay, null, expected):
    assert loop.detector_lock_point(sample_delay, null) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("lock_point, divider_start, wanted", [(-96e-12, 29.6565e-9, 3), (-96e-12, 29.8565e-9, 0),
                                                               (40e-12, 29.7e-9, None), (-10e-12, 30.05e-9, None)])
def test_placement_picks_the_start_that_lines_the_divided_edge_up(lock_point, divider_start, wanted):
    period = 1 / deck.F_TARGET
    line, divider, ref_delay, latency = (period, 26.15e-9), (4 * period, divider_start), 0.2e-9, 0.357e-9
    ref_start, release, offset = loop.placement(line, ref_delay, divider, lock_point, latency)
    # On the tank's grid at the lock point, from START on, within four tank cycles
    cycles = (ref_start - lock_point - line[1]) / period
    assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert loop.START <= ref_start < loop.START + 4 * period
    # The divided edge from the DIV4 edge after the release, one latency late
    clock = release + loop.RELEASE_LEAD
    assert (clock - divider_start) / (4 * period) == pytest.approx(round((clock - divider_start) / (4 * period)))
    assert offset == pytest.approx(clock + latency - ref_start - ref_delay)
    assert abs(offset) <= period / 2 + 1e-15
    # No other start of the four does better
    for shift in range(4):
        other = line[1] + (np.ceil((loop.START - lock_point - line[1]) / period) + shift) * period + lock_point
        target = other + ref_delay - latency
        near = divider_start + np.round((target - divider_start) / (4 * period)) * 4 * period
        assert abs(offset) <= abs(near + latency - other - ref_delay) + 1e-15
    if wanted is not None:
        first = line[1] + np.ceil((loop.START - lock_point - line[1]) / period) * period + lock_point
        assert ref_start == pytest.approx(first + wanted * period)
        assert offset == pytest.approx(-40.5e-12, abs=1e-15)


@pytest.mark.parametrize("divider_start, ref_delay, latency", [(29.6565e-9, 0.2e-9, 0.357e-9),
                                                                (26.01e-9, 0.35e-9, 0.1e-9)])
def test_fallback_placement_meets_the_reference_with_the_first_divided_edge(divider_start, ref_delay, latency):
    period = 4 / deck.F_TARGET
    ref_start, release = loop.fallback_placement((period, divider_start), ref_delay, latency)
    clock = release + loop.RELEASE_LEAD
    # The counted DIV4 edge lies on the line, and its divided edge one
    # latency later meets the buffered reference edge
    assert (clock - divider_start) / period == pytest.approx(round((clock - divider_start) / period), abs=1e-6)
    assert clock + latency == pytest.approx(ref_start + ref_delay, abs=1e-15)
    # The earliest such start at or after START
    assert loop.START <= ref_start + 1e-15 < loop.START + period


def modulated_record(cycles, peak_s, drift_s=0.0):
    """A 5.0 GHz tank whose crossings move by peak_s sin(2 pi f_ref t) plus a
    slow quadratic drift, over `cycles` reference cycles from 30 ns."""
    start = 30e-9
    ideal = start - 1e-9 + np.arange(int((cycles + 1.2) * deck.N_DIV)) / deck.F_TARGET
    span = ideal[-1] - ideal[0]
    crossings = ideal + peak_s * np.sin(2 * np.pi * deck.F_REF * ideal) + drift_s * ((ideal - ideal[0]) / span) ** 2
    return {"vco": crossings}, start + deck.T_REF * np.arange(cycles + 1)


@pytest.mark.parametrize("peak_ps, drift_ps", [(1.0, 0.0), (0.5, 0.0), (1.0, 8.0)])
def test_tank_spur_of_a_known_modulation(peak_ps, drift_ps):
    record, rising = modulated_record(20, peak_ps * 1e-12, drift_ps * 1e-12)
    # A timing swing of dt peak is a phase swing of 2 pi f dt peak, and each
    # sideband holds half of it
    expected = 20 * np.log10(2 * np.pi * deck.F_TARGET * peak_ps * 1e-12 / 2)
    assert loop.tank_spur_dbc(record, rising, 20) == pytest.approx(expected, abs=0.05)


def test_tank_spur_of_a_record_too_short_is_left_out(capsys):
    record, rising = modulated_record(3, 1e-12)
    with pytest.raises(deck.SimulationError):
        loop.tank_spur_dbc(record, rising, 9)
    assert loop.spur_figure("held_spur_dbc", record, rising, 9) == {}
    assert "no held_spur_dbc" in capsys.readouterr().err


def divider_file(path, delay, period, volts=1.8, jitter=0.0):
    """An open run whose DIV4 edges come `delay` after every fourth tank crossing."""
    time = np.arange(loop.START - 6e-9, loop.START + 2e-9, 2e-12)
    crossings = loop.START - 6e-9 + 0.3 * period + period * np.arange(60)
    phase = (time - crossings[0]) / period
    rising = crossings[::4] + delay + jitter * (np.arange(len(crossings[::4])) % 2)
    table = np.column_stack([time, 1 + 0.3 * np.sin(2 * np.pi * phase), 1 - 0.3 * np.sin(2 * np.pi * phase),
                             square(time, rising, volts, 10e-12, 0.3e-9)])
    np.savetxt(path, table, header="time v(coil_p) v(coil_n) v(xtop.div4)", comments="")
    return crossings, rising


def test_divider_line_keeps_each_edge_after_its_crossing(tmp_path):
    period = 1 / 5.007e9
    crossings, rising = divider_file(tmp_path / "waves.txt", 103e-12, period)
    fit = (period, crossings[0])
    moved = np.array([1 / deck.F_TARGET, crossings[0] + 2e-12])
    line = loop.divider_line(tmp_path / "waves.txt", fit, moved, 1.8)
    assert line[0] == pytest.approx(4 / deck.F_TARGET)
    last = rising[rising <= loop.START][-1]
    count = round((last - 103e-12 - crossings[0]) / period)
    assert line[1] == pytest.approx(moved[1] + count * moved[0] + 103e-12, abs=0.2e-12)


def test_divider_line_refuses_a_divider_that_skips(tmp_path):
    period = 1 / 5.0e9
    crossings, _ = divider_file(tmp_path / "waves.txt", 103e-12, period, jitter=100e-12)
    with pytest.raises(deck.SimulationError, match="DIV4"):
        loop.divider_line(tmp_path / "waves.txt", (period, crossings[0]), (period, crossings[0]), 1.8)


def test_divider_line_without_its_column_fails(tmp_path):
    tank_file(tmp_path / "waves.txt", lambda cycle: 0.0)
    with pytest.raises(edges.WaveformError, match="no column"):
        loop.divider_line(tmp_path / "waves.txt", (2e-10, 0.0), (2e-10, 0.0), 1.8)


# ------------------------------------------------------------------------------
# Tank line of the transistor run, from the offset run
# ------------------------------------------------------------------------------
def window_line(frequency, kick):
    """The fit that an open run of a tank at `frequency`, `kick` cycles past a
    crossing at time zero, gives over its last 4 ns before START."""
    crossings = (np.arange(400) - kick) / frequency
    crossings = crossings[(crossings > loop.START - 4e-9) & (crossings <= loop.START)]
    return np.polyfit(np.arange(len(crossings)), crossings, 1), crossings


@pytest.mark.parametrize("offset_hz", [6.4e6, -3.2e6])
def test_moved_line_meets_the_tank_at_the_new_frequency(offset_hz):
    measured, _ = window_line(deck.F_TARGET + offset_hz, 0.3)
    _, expected = window_line(deck.F_TARGET, 0.3)
    period, first = loop.moved_line(measured, deck.F_TARGET)
    assert period == pytest.approx(1 / deck.F_TARGET, rel=1e-12)
    predicted = first + np.round((expected[-1] - first) / period) * period
    assert (predicted - expected[-1]) * 1e12 == pytest.approx(0.0, abs=0.01)


def test_moved_line_falls_behind_when_the_tank_is_slowed():
    measured, crossings = window_line(deck.F_TARGET + 6.4e6, 0.0)
    period, first = loop.moved_line(measured, deck.F_TARGET)
    shift = first + np.round((crossings[-1] - first) / period) * period - crossings[-1]
    # 6.4 MHz over 30 ns is 0.192 tank cycles, 38.4 ps at 5 GHz
    assert shift * 1e12 == pytest.approx(0.192 / deck.F_TARGET * 1e12, abs=0.1)


def test_moved_line_without_a_line_fails():
    with pytest.raises(deck.SimulationError):
        loop.moved_line(np.array([np.nan, 30e-9]), deck.F_TARGET)
    with pytest.raises(deck.SimulationError):
        loop.moved_line(np.array([-2e-10, 30e-9]), deck.F_TARGET)


def open_run_file(path, frequency=deck.F_TARGET, ref_delay=0.2e-9, sample_delay=0.33e-9, volts=1.8, sample=True):
    time = np.arange(loop.START - 6e-9, loop.START + 2e-9, 2e-12)
    swing = 0.6 * np.sin(2 * np.pi * frequency * time)
    ref = np.where(time > loop.START + ref_delay, volts, 0.0)
    sclk = np.where((time > loop.START + sample_delay) & sample, 0.0, volts)
    table = np.column_stack([time, 1.0 + swing / 2, 1.0 - swing / 2, ref, sclk])
    np.savetxt(path, table, header="time v(coil_p) v(coil_n) v(ref) v(xtop.sclk)", comments="")


def test_open_line_reads_the_tank_and_both_delays(tmp_path):
    open_run_file(tmp_path / "waves.txt", frequency=5.01e9)
    (period, first), ref_delay, sample_delay = loop.open_line(tmp_path / "waves.txt", loop.START, 1.8)
    assert 1 / period == pytest.approx(5.01e9, rel=1e-6)
    assert np.sin(2 * np.pi * 5.01e9 * first) == pytest.approx(0.0, abs=1e-3)
    assert ref_delay == pytest.approx(0.2e-9, abs=2e-12)
    assert sample_delay == pytest.approx(0.33e-9, abs=2e-12)


def test_open_line_without_a_sampling_edge_fails(tmp_path):
    open_run_file(tmp_path / "waves.txt", sample=False)
    with pytest.raises(deck.SimulationError):
        loop.open_line(tmp_path / "waves.txt", loop.START, 1.8)


def test_open_line_from_a_garbled_file_fails(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(coil_p) v(coil_n) v(ref)\n0 1 1 0\n")
    with pytest.raises(edges.WaveformError):
        loop.open_line(tmp_path / "waves.txt", loop.START, 1.8)


def test_run_tail_covers_the_last_count_window(tmp_path):
    # A lock point just short of half a grid period late gives the widest window shift
    records = {}
    for name in ("held", "stepped"):
        rising = twin_file(tmp_path / name, lambda cycle: -95.0, step=name == "stepped")
        path = tmp_path / name / "waves.txt"
        table = np.loadtxt(path, skiprows=1)
        header = path.read_text().splitlines()[0]
        np.savetxt(path, table[table[:, 0] <= rising[CYCLES] + loop.RUN_TAIL * deck.T_REF], header=header,
                   comments="")
        records[name] = (loop.twin_record(tmp_path / name, rising, 1.8, 0.0, rising[0] - 1e-9), rising)
    figures, _ = loop.twin_figures(records["held"][0], records["stepped"][0], SAMPLE, 52.0, 0.0, GAIN, FILTER)
    assert records["held"][0]["error_ps"] == pytest.approx(np.full(CYCLES, -95.0), abs=0.2)
    assert figures["count_errors"] == 0


def test_settling_top_replaces_exactly_the_oscillator_and_dividers():
    text = deck.settling_top(ROOT)
    names = [line.split()[0].lower() for line in text.splitlines()[1:-1]]
    assert not set(names) & set(deck.CARRIER_BLOCKS)
    for name in ("xbias", "xref", "xpulser", "xsspd", "xsscp", "xpfd", "xdz", "xfllcp", "xfilter", "xwindow"):
        assert name in names
    assert "ncarrier VTUNE COIL_P COIL_N DIV DRST THETA VDD VSS carrier" in text


def test_settling_top_fails_when_a_replaced_block_is_missing(tmp_path):
    (tmp_path / "circuits").mkdir()
    text = (ROOT / "circuits" / "esspel_top.spice").read_text()
    kept = [line for line in text.splitlines() if not line.lower().startswith("xd2s")]
    (tmp_path / "circuits" / "esspel_top.spice").write_text("\n".join(kept) + "\n")
    with pytest.raises(deck.SimulationError, match="replaced blocks"):
        deck.settling_top(tmp_path)


def test_settling_control_counts_its_chunks():
    lines = deck.settling_control(0.4e-6, 64e-9, 24, 20, 0.2)
    assert "while chunk < 24" in lines
    assert "stop when time > 4.0000e-07" in lines
    assert lines[-1] == "wrdata waves.txt {saved}"


def test_chunked_control_reports_each_stop():
    lines = deck.chunked_control([50e-9, 100e-9], 150e-9, "lock_whole: reached")
    assert lines.count("resume") == 2
    assert [line for line in lines if line.startswith("stop when")] == \
        ["stop when time > 5.000000e-08", "stop when time > 1.000000e-07"]
    assert lines.index('echo "lock_whole: reached 150 ns"') > lines.index('echo "lock_whole: reached 100 ns"')


@pytest.mark.parametrize("end, chunk, last", [(0.8e-6, 50e-9, 0.75e-6), (0.81e-6, 50e-9, 0.75e-6), (0.83e-6, 50e-9, 0.8e-6),
                                              (1.2e-6, 50e-9, 1.15e-6), (1.21e-6, 50e-9, 1.15e-6)])
def test_chunk_stops_rise_and_stay_below_the_end(end, chunk, last):
    stops = deck.chunk_stops(end, chunk)
    assert stops[0] == pytest.approx(chunk)
    assert stops[-1] == pytest.approx(last)
    assert all(later > earlier for earlier, later in zip(stops, stops[1:]))
    assert end - stops[-1] >= chunk / 2 * (1 - 1e-9)
    assert len({f"{stop:.6e}" for stop in stops}) == len(stops)


def test_chunk_stops_of_a_short_run_are_empty():
    assert deck.chunk_stops(60e-9, 50e-9) == []
    lines = deck.chunked_control([], 60e-9, "lock_whole: reached")
    assert "run" in lines and "resume" not in lines


@pytest.mark.parametrize("stops", [[50e-9, 50e-9], [100e-9, 50e-9], [50e-9, 150e-9]])
def test_chunked_control_refuses_stops_that_repeat_or_pass_the_end(stops):
    with pytest.raises(ValueError, match="pause times"):
        deck.chunked_control(stops, 150e-9, "lock_whole: reached")


def test_chunk_stops_refuse_a_zero_chunk():
    with pytest.raises(ValueError):
        deck.chunk_stops(0.8e-6, 0.0)


def test_run_fails_on_a_restarted_transient(tmp_path, monkeypatch):
    solution = "Initial Transient Solution\n--------------------------\n"
    monkeypatch.setattr(deck.subprocess, "run", lambda *a, **k: types.SimpleNamespace(
        stdout=solution + "reached 20\n" + solution, stderr="", returncode=0))
    with pytest.raises(deck.SimulationError, match="restarted"):
        deck.run("t\n.control\nrun\nresume\n.endc\n", tmp_path / "r", "r")


def test_run_passes_one_transient_with_resumes(tmp_path, monkeypatch):
    solution = "Initial Transient Solution\n--------------------------\n"
    monkeypatch.setattr(deck.subprocess, "run", lambda *a, **k: types.SimpleNamespace(
        stdout=solution + "reached 20\n", stderr="", returncode=0))
    assert "reached 20" in deck.run("t\n.control\nrun\nresume\n.endc\n", tmp_path / "r", "r")


# ------------------------------------------------------------------------------
# Oscillator-alone probes
# ------------------------------------------------------------------------------
def probe_file(path, frequency, amplitude, common=1.1, stop=oscillator.PROBE_STOP):
    time = np.arange(0.0, stop, 2e-12)
    swing = amplitude * np.sin(2 * np.pi * frequency * time)
    table = np.column_stack([time, common + swing / 2, common - swing / 2])
    np.savetxt(path, table, header="time v(tp) v(tn)", comments="")


def test_probe_reads_frequency_amplitude_and_common_mode(tmp_path):
    probe_file(tmp_path / "probe_0.txt", 5.02e9, 1.2)
    found = oscillator.read_probe(tmp_path / "probe_0.txt")
    assert found["frequency"] == pytest.approx(5.02e9, rel=1e-5)
    assert found["amplitude"] == pytest.approx(1.2, rel=1e-3)
    assert found["common"] == pytest.approx(1.1, abs=1e-3)


def test_probe_without_edges_fails(tmp_path):
    probe_file(tmp_path / "probe_0.txt", 0.5e9, 1.2)
    with pytest.raises(deck.SimulationError):
        oscillator.read_probe(tmp_path / "probe_0.txt")


def test_garbled_probe_fails(tmp_path):
    (tmp_path / "probe_0.txt").write_text("time v(tp) v(tn)\n0 1.0\n")
    with pytest.raises(edges.WaveformError):
        oscillator.read_probe(tmp_path / "probe_0.txt")


def test_tuning_fit_finds_the_preset_on_a_known_parabola():
    def frequency(volts):
        return 4.99e9 + 60e6 * (volts - 0.8) - 20e6 * (volts - 0.8) ** 2

    fit = oscillator.tuning_fit([0.8, 0.9, 1.0], [frequency(volts) for volts in (0.8, 0.9, 1.0)])
    assert frequency(fit["vtune"]) == pytest.approx(deck.F_TARGET, abs=1.0)
    assert fit["gain"] == pytest.approx(60e6 - 40e6 * (fit["vtune"] - 0.8), rel=1e-6)
    assert fit["gain_slope"] == pytest.approx(-40e6, rel=1e-6)


def test_tuning_fit_in_either_probe_order():
    volts, frequencies = [0.8, 0.9, 1.0], [4.994e9, 5.0e9, 5.006e9]
    assert oscillator.tuning_fit(volts, frequencies)["vtune"] == pytest.approx(0.9, abs=1e-6)
    assert oscillator.tuning_fit(volts[::-1], frequencies[::-1])["vtune"] == pytest.approx(0.9, abs=1e-6)


def test_tuning_fit_without_a_root_in_the_window():
    assert oscillator.tuning_fit([0.8, 0.9, 1.0], [5.1e9, 5.106e9, 5.112e9]) is None


def test_coarse_code_by_the_lc_law():
    def frequency(code):
        return 1 / np.sqrt(3.2e-20 + code * 0.03e-20)

    code = oscillator.coarse_code({"frequency": frequency(16)}, {"frequency": frequency(48)})
    assert code == round((deck.F_TARGET ** -2 - 3.2e-20) / 0.03e-20)



def test_settling_deck_holds_no_transistor_oscillator(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    osdi = tmp_path / "vco_carrier.osdi"
    osdi.write_text("")
    monkeypatch.setattr(deck, "CARRIER_OSDI", osdi)
    text, rising = deck.deck("header.spice", netlist, ROOT, (31, 31), 100e-9, vtune=0.93, ref_start=30e-9,
                             carrier={"f_preset": deck.F_TARGET, "div_phase": 3.5}, theta=0.0)
    assert "circuits/vco.spice" not in text and "xcoil" not in text
    assert f"pre_osdi {osdi}" in text
    assert ".model carrier vco_carrier f_preset=5e+09 div_phase=3.5" in text
    assert ".ic v(xtop.vtune)=0.9300 v(theta)=0.000000" in text
    assert rising[0] == pytest.approx(30e-9)


def test_settling_deck_needs_the_built_carrier(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "CARRIER_OSDI", tmp_path / "missing.osdi")
    with pytest.raises(deck.SimulationError, match="make model"):
        deck.deck("header.spice", ROOT / "circuits" / "pfd.spice", ROOT, (31, 31), 100e-9, carrier={"kv": 6e7})


# ------------------------------------------------------------------------------
# Tank routes in the oscillator probes
# ------------------------------------------------------------------------------
def test_tank_routes_follow_the_top_level(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "esspel_top.spice").write_text(
        "Cw_a_p COIL_P VSS 5.6f $ wire\nCw_a_n COIL_N VSS 7f\nCw_vt VTUNE VSS 23f\nC1 COIL_P VSS 1p\n")
    assert oscillator.tank_routes(tmp_path) == ["Cw_a_p tp 0 5.6f", "Cw_a_n tn 0 7f"]


def test_tank_routes_missing_fail(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "esspel_top.spice").write_text("Cw_vt VTUNE VSS 23f\n")
    with pytest.raises(ValueError):
        oscillator.tank_routes(tmp_path)


# ------------------------------------------------------------------------------
# Measures that a bench lets fail
# ------------------------------------------------------------------------------
FAILING_MEASURE = """failing measure
v1 a 0 pwl(0 0 1n 1)
r1 a 0 1k
.control
set num_threads=1
tran 10p 1n
meas tran late when v(a)=2
meas tran half when v(a)=0.5
echo "half = $&half"
.endc
.end
"""


def test_listed_measure_may_fail(tmp_path):
    log = deck.run(FAILING_MEASURE, tmp_path / "listed", "listed", may_fail=("late",))
    assert "half = 5" in log


def test_unlisted_measure_fails(tmp_path):
    with pytest.raises(deck.SimulationError):
        deck.run(FAILING_MEASURE, tmp_path / "unlisted", "unlisted")
    with pytest.raises(deck.SimulationError):
        deck.run(FAILING_MEASURE, tmp_path / "other", "other", may_fail=("lat",))


# ------------------------------------------------------------------------------
# Preset moved by the whole deck's offset
# ------------------------------------------------------------------------------
def preset_fit(curve):
    probes = [{"frequency": float(np.polyval(curve, volts))} for volts in oscillator.PRESET_PROBES]
    return {"probes": probes, "vtune": 0.9, "gain": float(np.polyval(np.polyder(curve), 0.9))}


@pytest.mark.parametrize("offset_hz", [10.4e6, -6.0e6])
def test_moved_preset_follows_the_parabola(offset_hz):
    # 70 MHz/V at 0.9 V, falling by 40 MHz/V per volt
    curve = np.array([-20e6, 70e6 + 36e6, deck.F_TARGET - 70e6 * 0.9 - 36e6 * 0.9 + 20e6 * 0.81])
    moved = loop.moved_preset(preset_fit(curve), offset_hz)
    assert np.polyval(curve, moved["vtune"]) + offset_hz == pytest.approx(deck.F_TARGET, abs=1.0)
    assert moved["gain"] == pytest.approx(np.polyval(np.polyder(curve), moved["vtune"]), rel=1e-6)
    linear = 0.9 - offset_hz / preset_fit(curve)["gain"]
    assert abs(moved["vtune"] - linear) > 1e-4


def test_moved_preset_outside_the_window_fails():
    curve = np.array([0.0, 70e6, deck.F_TARGET - 70e6 * 0.9])
    with pytest.raises(deck.SimulationError):
        loop.moved_preset(preset_fit(curve), 60e6)



# ------------------------------------------------------------------------------
# Carry twin
# ------------------------------------------------------------------------------
RUN = loop.CARRY_RUN_CYCLES


def carry_twins(tmp_path, carried_lead, **options):
    """A held twin that drifts and a carry twin that leads by carried_lead,
    both of the carry run's length, read as the loop bench reads them."""
    records = {}
    for name, lead in (("held", drifting), ("carried", carried_lead)):
        own = {key[len(name) + 1:]: value for key, value in options.items() if key.startswith(name + "_")}
        rising = twin_file(tmp_path / name, lead, cycles=RUN, **own)
        records[name] = loop.twin_record(tmp_path / name, rising, 1.8, 0.0, rising[0] - 1e-9, RUN)
    return loop.carry_figures(records["held"], records["carried"])


def bumped(first, second):
    """The drift, and `first` and `second` ps more in the two cycles after the carry."""
    def lead(cycle):
        extra = {loop.CARRY_CYCLES: first, loop.CARRY_CYCLES + 1: second}.get(cycle, 0.0)
        return drifting(cycle) + extra
    return lead


@pytest.mark.parametrize("first, second", [(5.0, -12.0), (-12.0, 5.0), (12.0, -5.0), (-5.0, 12.0)])
def test_carry_peak_is_the_largest_difference_either_way(tmp_path, first, second):
    figures = carry_twins(tmp_path, bumped(first, second))
    # The synthetic tank takes each cycle's lead half a grid period into the
    # cycle, so a jump of 17 ps reads about half a ps short in its cycle's mean.
    assert figures["carry_peak_ps"] == pytest.approx(12.0, abs=0.6)
    assert figures["carry_start_ps"] == pytest.approx(0.0, abs=0.1)
    assert figures["carry_last_ps"] == pytest.approx(0.0, abs=0.1)


def test_carry_twin_shows_its_lock_before_the_carry(tmp_path):
    figures = carry_twins(tmp_path, bumped(30.0, 0.0))
    # 0.3 ps a cycle over the three cycles before the carry departs 0.3 ps from its mean
    assert figures["carry_hold_spread_ps"] == pytest.approx(0.3, abs=0.05)
    assert figures["carry_peak_ps"] == pytest.approx(30.0, abs=0.1)


def test_a_difference_before_the_carry_is_read(tmp_path):
    figures = carry_twins(tmp_path, lambda cycle: drifting(cycle) + (4.0 if cycle == 1 else 0.0))
    assert figures["carry_start_ps"] == pytest.approx(4.0, abs=0.1)
    assert figures["carry_peak_ps"] == pytest.approx(0.0, abs=0.1)


def test_carry_twin_in_lock_counts_cleanly(tmp_path):
    assert carry_twins(tmp_path, bumped(8.0, -3.0))["carry_count_errors"] == 0


@pytest.mark.parametrize("options, errors", [({"carried_drop_div": 12}, 2), ({"carried_skip_tank": 9.5}, 1)])
def test_a_lost_divided_edge_or_tank_cycle_after_the_carry_is_counted(tmp_path, options, errors):
    assert carry_twins(tmp_path, bumped(8.0, -3.0), **options)["carry_count_errors"] == errors


def test_a_carry_twin_shorter_than_the_run_fails(tmp_path):
    held_rising = twin_file(tmp_path / "held", drifting, cycles=RUN)
    short_rising = twin_file(tmp_path / "carried", drifting)
    held = loop.twin_record(tmp_path / "held", held_rising, 1.8, 0.0, 0.0, RUN)
    short = loop.twin_record(tmp_path / "carried", short_rising, 1.8, 0.0, 0.0)
    with pytest.raises(deck.SimulationError):
        loop.carry_figures(held, short)


def test_step_figures_read_the_first_cycles_of_a_longer_held_twin(tmp_path):
    rising_held = twin_file(tmp_path / "held", drifting, cycles=RUN)
    rising_stepped = twin_file(tmp_path / "stepped", stepped_response, step=True, filter=pulled_down)
    held = loop.twin_record(tmp_path / "held", rising_held, 1.8, 0.0, rising_held[0] - 1e-9, RUN)
    stepped = loop.twin_record(tmp_path / "stepped", rising_stepped, 1.8, 0.0, rising_held[0] - 1e-9)
    figures, record = loop.twin_figures(held, stepped, SAMPLE, 52.0, 0.0, GAIN, FILTER)
    assert record["error_ps"] == pytest.approx(20.0 * 0.8 ** np.arange(loop.STEP_CYCLES), abs=0.2)
    assert figures["step_charge_fc"] == pytest.approx(-30.2, rel=0.01)
    assert figures["count_errors"] == 0


def test_carried_codes_trade_one_coarse_unit_for_the_carry():
    assert loop.carried_codes((23, 31)) == (24, 31 + 1 - loop.CARRY_UNITS)
    assert loop.carried_codes((9, 63), carry=9) == (10, 55)


@pytest.mark.parametrize("codes", [(63, 31), (23, 7), (-1, 31)])
def test_a_carry_off_the_banks_is_refused(codes):
    with pytest.raises(deck.SimulationError):
        loop.carried_codes(codes)


def test_carry_units_is_the_carry_registers_reset_value():
    text = (ROOT / "rtl" / "registers.sv").read_text()
    match = re.search(r"CARRY_RESET\s*=\s*\d+'d(\d+)", text)
    assert match and int(match[1]) == loop.CARRY_UNITS
