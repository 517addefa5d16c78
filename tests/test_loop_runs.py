# ==============================================================================
# test_loop_runs.py             Settling and transistor run helpers
# ==============================================================================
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
# Transistor run figures
# ------------------------------------------------------------------------------
def test_correction_toward_the_lock_point_reads_plus_one(tmp_path):
    rising = tank_file(tmp_path / "waves.txt", lambda cycle: 20.0 * 0.8 ** cycle)
    figures, record = loop.transistor_figures(tmp_path, rising, 1.8, 0.0, 0.3e-9, PRESET, GAIN)
    assert figures["correction_sign"] == 1
    assert figures["count_errors"] == 0
    assert record["error_ps"][0] == pytest.approx(20.0, abs=0.2)
    assert record["error_ps"][-1] == pytest.approx(20.0 * 0.8 ** 19, abs=0.2)
    assert record["cycle_times"][0] == pytest.approx(rising[0] + 0.3e-9)
    assert len(record["error_ps"]) == loop.LOCK_CYCLES


def test_correction_away_from_the_lock_point_reads_minus_one(tmp_path):
    rising = tank_file(tmp_path / "waves.txt", lambda cycle: 2.0 + cycle)
    figures, _ = loop.transistor_figures(tmp_path, rising, 1.8, 0.0, 0.0, PRESET, GAIN)
    assert figures["correction_sign"] == -1


def test_lagging_tank_reads_negative_against_its_lock_point(tmp_path):
    rising = tank_file(tmp_path / "waves.txt", lambda cycle: -20.0 * 0.8 ** cycle + 3.0)
    figures, record = loop.transistor_figures(tmp_path, rising, 1.8, 3.0, 0.0, PRESET, GAIN)
    assert record["error_ps"][0] == pytest.approx(-20.0, abs=0.2)
    assert record["lock_point_ps"] == 3.0
    assert figures["correction_sign"] == 1


def test_an_extra_tank_edge_is_a_count_error(tmp_path):
    rising = tank_file(tmp_path / "waves.txt", lambda cycle: 0.0, extra_edge_cycle=7)
    figures, _ = loop.transistor_figures(tmp_path, rising, 1.8, 0.0, 0.0, PRESET, GAIN)
    assert figures["count_errors"] == 1


def test_lock_point_on_a_reference_edge_counts_cleanly(tmp_path):
    # Tank edges that fall to either side of the reference edges in turn
    rising = tank_file(tmp_path / "waves.txt", lambda cycle: 0.5 if cycle % 2 else -0.5)
    figures, _ = loop.transistor_figures(tmp_path, rising, 1.8, 0.0, 0.0, PRESET, GAIN)
    assert figures["count_errors"] == 0


def test_transistor_power_from_the_supply_current(tmp_path):
    rising = tank_file(tmp_path / "waves.txt", lambda cycle: 0.0, current=-0.0125)
    figures, _ = loop.transistor_figures(tmp_path, rising, 1.8, 0.0, 0.0, PRESET, GAIN)
    assert figures["power_mw"] == pytest.approx(22.5, rel=1e-6)


def test_a_run_that_ends_early_fails(tmp_path):
    rising = tank_file(tmp_path / "waves.txt", lambda cycle: 0.0, cycles=12)
    rising = rising[0] + deck.T_REF * np.arange(21)
    with pytest.raises(deck.SimulationError):
        loop.transistor_figures(tmp_path, rising, 1.8, 0.0, 0.0, PRESET, GAIN)


# ------------------------------------------------------------------------------
# Initial frequency error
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


def test_transistor_record_carries_the_first_cycle_frequency_error(tmp_path):
    rising = tank_file(tmp_path / "waves.txt", lambda cycle: 0.0, offset_hz=-1.5e6, vtune=PRESET - 0.005)
    figures, record = loop.transistor_figures(tmp_path, rising, 1.8, 0.0, 0.0, PRESET, GAIN)
    assert record["frequency_offset_mhz"] == pytest.approx(-1.2, abs=0.01)
    assert figures["step_frequency_offset_mhz"] == record["frequency_offset_mhz"]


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


def test_garbled_waves_fail(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(coil_p) v(coil_n) i(vdd)\n1e-9 0.9 oops\n")
    with pytest.raises(edges.WaveformError):
        loop.transistor_figures(tmp_path, np.arange(21) * deck.T_REF, 1.8, 0.0, 0.0, PRESET, GAIN)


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


def test_placement_puts_the_step_ahead_of_the_null():
    period = 1 / deck.F_TARGET
    ref_start, release = loop.placement((period, 1e-9), 0.2e-9, 0.4e-9, 30e-12, 0.3e-9)
    sample = ref_start + 0.4e-9
    crossing = 1e-9 + np.ceil((loop.START + 0.4e-9 - 1e-9) / period) * period
    assert sample - (crossing - 30e-12) == pytest.approx(deck.STEP_PS * 1e-12)
    assert release == pytest.approx(ref_start + 0.2e-9 - 0.3e-9 - loop.RELEASE_MARGIN)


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
    rising = tank_file(tmp_path / "waves.txt", lambda cycle: -95.0)
    table = np.loadtxt(tmp_path / "waves.txt", skiprows=1)
    header = (tmp_path / "waves.txt").read_text().splitlines()[0]
    kept = table[table[:, 0] <= rising[loop.LOCK_CYCLES] + loop.RUN_TAIL * deck.T_REF]
    np.savetxt(tmp_path / "waves.txt", kept, header=header, comments="")
    figures, _ = loop.transistor_figures(tmp_path, rising, 1.8, 0.0, 0.0, PRESET, GAIN)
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
    lines = deck.chunked_control([50e-9, 100e-9], "lock_whole: reached")
    assert lines.count("resume") == 1
    assert 'echo "lock_whole: reached 100 ns"' in lines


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


def test_correction_that_drifts_past_the_lock_point_still_reads_plus_one(tmp_path):
    rising = tank_file(tmp_path / "waves.txt", lambda cycle: 11.0 - 2.0 * cycle)
    figures, _ = loop.transistor_figures(tmp_path, rising, 1.8, 0.0, 0.0, PRESET, GAIN)
    assert figures["correction_sign"] == 1
    assert figures["step_end_slope_ps"] == pytest.approx(-2.0, abs=0.05)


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

