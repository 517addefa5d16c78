# ==============================================================================
# test_characterise.py          Tests of the oscillator probes and block fit
# ==============================================================================
import re
import shutil
from concurrent.futures import Future
from pathlib import Path

import numpy as np
import pytest

from esspel import characterise, deck, edges, oscillator

ROOT = Path(__file__).resolve().parents[1]


def probe(frequency, amplitude=1.1):
    return {"frequency": frequency, "amplitude": amplitude, "common": 1.12}


def parabola(volts):
    return 5.0e9 + 70e6 * (volts - 0.9) - 25e6 * (volts - 0.9) ** 2


class Immediate:
    """A pool that runs every job at once, counting the submissions."""

    def __init__(self):
        self.calls = []

    def submit(self, function, *arguments):
        self.calls.append((function, arguments))
        job = Future()
        job.set_result(function(*arguments))
        return job


# ------------------------------------------------------------------------------
# Probe pairs and the preset's centre
# ------------------------------------------------------------------------------
def test_pair_gives_the_midpoint_and_the_slope():
    frequency, gain, amplitude = characterise.pair_tuning(probe(4.996e9, 1.0), probe(5.004e9, 1.2), 0.05)
    assert frequency == pytest.approx(5.0e9)
    assert gain == pytest.approx(80e6)
    assert amplitude == pytest.approx(1.1)


def test_swapped_pair_turns_the_gain_over():
    _, gain, _ = characterise.pair_tuning(probe(5.004e9), probe(4.996e9), 0.05)
    assert gain == pytest.approx(-80e6)


@pytest.mark.parametrize("broken", [{"frequency": 5e9}, probe(float("nan")), probe(5e9, -1.0), probe(5e9, 1)])
def test_garbled_pair_fails(broken):
    with pytest.raises(ValueError):
        characterise.pair_tuning(probe(5e9), broken)


def test_centre_of_a_known_parabola():
    volts = [0.8, 0.9, 1.0]
    found = [probe(parabola(level), 1.0 + level) for level in volts]
    frequency, gain, amplitude = characterise.centre_tuning(found, volts)
    assert frequency == pytest.approx(5.0e9, rel=1e-12)
    assert gain == pytest.approx(70e6, rel=1e-9)
    assert amplitude == pytest.approx(1.9)


def test_centre_in_either_probe_order():
    volts = [0.8, 0.9, 1.0]
    found = [probe(parabola(level), 1.0 + level) for level in volts]
    assert characterise.centre_tuning(found[::-1], volts[::-1]) == pytest.approx(
        characterise.centre_tuning(found, volts))


@pytest.mark.parametrize("volts", [[0.8, 0.9, 1.05], [0.7, 0.8, 0.9], [0.8, 1.0]])
def test_centre_needs_three_probes_evenly_about_it(volts):
    with pytest.raises(ValueError):
        characterise.centre_tuning([probe(parabola(level)) for level in volts], volts)


def test_centre_with_a_garbled_probe_fails():
    found = [probe(parabola(0.8)), {"amplitude": 1.1}, probe(parabola(1.0))]
    with pytest.raises(ValueError):
        characterise.centre_tuning(found, [0.8, 0.9, 1.0])


# ------------------------------------------------------------------------------
# Tuning runs of the fit
# ------------------------------------------------------------------------------
def fake_probes(calls):
    def probes(header, netlist, root, folder, name, coarse_codes, fine, vtunes, concurrent=False):
        calls.append((name, list(coarse_codes), fine, list(vtunes)))
        return [probe(5.0e9 + 1e6 * coarse + 0.01e6 * fine + 60e6 * (vtune - 0.9)) for coarse, vtune
                in zip(coarse_codes, vtunes)]
    return probes


def test_window_edges_run_as_one_session(monkeypatch):
    calls = []
    monkeypatch.setattr(oscillator, "probes", fake_probes(calls))
    found = characterise.window_tunings("h", "n", ROOT, "f", (25, 31))
    assert [call[3] for call in calls] == [pytest.approx([0.6, 0.7, 1.1, 1.2])]
    assert found[0.65][1] == pytest.approx(60e6) and found[1.15][1] == pytest.approx(60e6)
    assert found[0.65][0] < found[1.15][0]


def test_corner_values_from_the_preset_and_single_step_probes(monkeypatch):
    calls = []
    monkeypatch.setattr(oscillator, "probes", fake_probes(calls))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    pool = Immediate()
    preset = [probe(5.0e9 + 25e6 + 0.31e6 + 60e6 * (level - 0.9)) for level in oscillator.PRESET_PROBES]
    tunings = characterise.start_tunings(pool, "h", "n", ROOT, Path("f"), (25, 31), preset)
    assert len(calls) == 3 and all(len(call[3]) in (1, 4) for call in calls)
    blocks = {"detector": {"k_loop_ua_per_rad": 9.4922}, "pulser": {"tp_ps": 300.0},
              "loop_filter": {"r1_sampling_kohm": 10, "r1_fallback_kohm": 30, "c1_pf": 12.5, "c2_pf": 0.5},
              "fll_cp": {"i_up_fb_090_ua": 200, "i_up_sm_090_ua": 50}, "pfd": {"reset_pulse_lead_ps": 350},
              "dead_zone": {"narrow_width_ps": 57, "wide_width_ps": 630},
              "cml_div4": {"d2s_delay_ps": 123.0}, "divider": {"first_rise": 4.2e-9, "first_clock": 3.85e-9}}
    parameters, _, kv_centre = characterise.corner_values((25, 31), characterise.results(tunings), blocks)
    assert parameters["f_centre_ghz"] == pytest.approx(5.02531)
    assert kv_centre == pytest.approx(60e6)
    assert parameters["kv_mhz_per_v"] == pytest.approx([60.0, 60.0])
    # two coarse codes 2 MHz up, 16 fine codes 0.16 MHz up, so both steps are negative
    assert parameters["coarse_step_ff"] == pytest.approx(
        characterise.capacitance_step(5.02531e9, 5.02731e9, 2), rel=1e-9)
    assert parameters["fine_step_ff"] == pytest.approx(
        characterise.capacitance_step(5.02531e9, 5.02547e9, 16), rel=1e-9)
    assert parameters["coarse_step_ff"] < 0 and parameters["fine_step_ff"] < 0
    assert parameters["divider_delay_ns"] == pytest.approx(0.473)


def test_code_steps_turn_back_at_the_ends_of_the_banks():
    assert characterise.code_shifts((25, 31)) == (2, 16)
    assert characterise.code_shifts((62, 50)) == (-2, -16)


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------
def test_divider_path_runs_once_for_both_names(monkeypatch):
    ran = []

    def bench(path, header, netlist, folder, needed):
        ran.append((Path(path).name, sorted(needed)))
        return {"d2s_delay_ps": 120.0, "first_rise": 4.2e-9, "first_clock": 3.8e-9, "tp_ps": 300.0}

    monkeypatch.setattr(characterise, "bench", bench)
    jobs = characterise.start_blocks(Immediate(), "h", "n", ROOT, "f", ("pulser", "cml_div4", "divider"))
    assert sorted(ran) == [("divider_path.sp", ["d2s_delay_ps", "first_clock", "first_rise"]),
                           ("pulser.sp", ["tp_ps"])]
    assert list(jobs) == ["divider", "cml_div4", "pulser"]
    assert jobs["divider"] is jobs["cml_div4"]


def test_unknown_block_bench_fails():
    with pytest.raises(ValueError, match="nokit"):
        characterise.start_blocks(Immediate(), "h", "n", ROOT, "f", ("pulser", "nokit"))


def test_divider_path_deck_prints_the_figures_of_the_fit():
    text = (ROOT / "benches" / "divider_path.sp").read_text()
    for deck_name, needed in characterise.BLOCK_BENCHES.values():
        for figure in needed if deck_name == "divider_path" else ():
            assert f'echo "{figure} = $&{figure}"' in text


def test_divider_path_figures_give_the_delay():
    log = "d2s_delay_ps = 123.25\nfirst_rise = 4.19014E-09\nfirst_clock = 3.83360E-09\n"
    found = characterise.figures(log)
    assert characterise.divider_delay(found, found) == pytest.approx(0.12325 + 0.35654, abs=1e-6)


@pytest.mark.parametrize("log", ["d2s_delay_ps = 123.25\nfirst_rise = 4.19014E-09\n",
                                 "d2s_delay_ps = 123.25\nfirst_rise = 4.19014E-09\nfirst_clock = 3.8E-0x9\n"])
def test_divider_path_without_a_figure_fails(tmp_path, monkeypatch, log):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setattr(deck, "run", lambda text, folder, name, may_fail=(): log)
    with pytest.raises(deck.SimulationError, match="first_clock"):
        characterise.bench(ROOT / "benches" / "divider_path.sp", "h", netlist, tmp_path,
                           ["d2s_delay_ps", "first_rise", "first_clock"])


# ------------------------------------------------------------------------------
# Oscillator probes
# ------------------------------------------------------------------------------
def probe_file(path, frequency, stop, amplitude=1.2, common=1.12, decay=None):
    time = np.arange(0.0, stop, 2e-12)
    envelope = 1.0 if decay is None else np.exp(-(time - (stop - 4e-9)) / decay)
    swing = amplitude * envelope * np.sin(2 * np.pi * frequency * time)
    np.savetxt(path, np.column_stack([time, common + swing / 2, common - swing / 2]),
               header="time v(tp) v(tn)", comments="")


def fake_root(root):
    """A project root with the oscillator's wrapper and one tank route."""
    (root / "circuits").mkdir()
    (root / "circuits" / "esspel_top.spice").write_text("Cw_a_p COIL_P VSS 5.6f\n")
    shutil.copy(ROOT / "circuits" / "vco.spice", root / "circuits" / "vco.spice")


def test_probe_deck_starts_about_the_running_common_mode(tmp_path, cells):
    fake_root(tmp_path)
    text = oscillator.probe_deck("h", cells, tmp_path, [25, 25], 31, [0.8, 1.0], 1.8, first=3)
    assert ".ic v(tp)={0.62*vdd+0.05} v(tn)={0.62*vdd-0.05}" in text
    assert f".tran 4.000e-12 {oscillator.PROBE_STOP:.4e} 0 4.000e-12" in text
    assert "wrdata probe_3.txt" in text and "wrdata probe_4.txt" in text and "probe_0" not in text


def coarse_alters(text):
    """Each probe's coarse-unit alters, as {unit: volts}, in run order."""
    sessions = text.split(".control", 1)[1].split("\nrun\n")[:-1]
    return [{int(unit): float(volts) for unit, volts in re.findall(r"alter vc(\d+) dc = (\S+)", part)}
            for part in sessions]


@pytest.mark.parametrize("codes, volts", [((16, 48), 1.8), ((48, 16), 0.0)])
def test_probe_deck_closes_the_units_of_each_code(tmp_path, cells, codes, volts):
    fake_root(tmp_path)
    text = oscillator.probe_deck("h", cells, tmp_path, list(codes), 31, [0.9, 0.9], 1.8)
    first = {int(unit): level for unit, level in re.findall(r"^vc(\d+) c\d+ 0 \{vdd\*(\d)\}$", text, re.M)}
    assert first == {unit: str(int(unit < codes[0])) for unit in range(63)}
    assert coarse_alters(text) == [{}, {unit: volts for unit in range(16, 48)}]
    line = re.search(r"^xvco .*?(?=^xcoil)", text, re.M | re.S)[0].replace("\n+", "")
    assert line.split()[7:70] == [f"c{unit}" for unit in range(63)]


def test_probe_deck_refuses_a_coarse_code_past_the_bank(tmp_path, cells):
    fake_root(tmp_path)
    with pytest.raises(ValueError):
        oscillator.probe_deck("h", cells, tmp_path, [16, 64], 31, [0.9, 0.9], 1.8)


def test_short_probe_reads_its_last_window(tmp_path):
    probe_file(tmp_path / "probe_0.txt", 4.71e9, oscillator.PROBE_STOP)
    found = oscillator.read_probe(tmp_path / "probe_0.txt")
    assert found["frequency"] == pytest.approx(4.71e9, rel=1e-5)
    assert found["amplitude"] == pytest.approx(1.2, rel=1e-3)


def test_dying_tank_fails(tmp_path):
    # 1.2 V at the start of the read falls to 0.54 V by its end
    probe_file(tmp_path / "probe_0.txt", 5.0e9, oscillator.PROBE_STOP, decay=5e-9)
    with pytest.raises(deck.SimulationError, match="dying"):
        oscillator.read_probe(tmp_path / "probe_0.txt")


def test_growing_tank_is_read(tmp_path):
    probe_file(tmp_path / "probe_0.txt", 5.0e9, oscillator.PROBE_STOP, amplitude=1.0, decay=-40e-9)
    assert oscillator.read_probe(tmp_path / "probe_0.txt")["frequency"] == pytest.approx(5.0e9, rel=1e-5)


def test_small_steady_tank_fails(tmp_path):
    probe_file(tmp_path / "probe_0.txt", 5.0e9, oscillator.PROBE_STOP, amplitude=0.25)
    with pytest.raises(deck.SimulationError, match="dying"):
        oscillator.read_probe(tmp_path / "probe_0.txt")


def test_probe_stopped_early_fails(tmp_path):
    probe_file(tmp_path / "probe_0.txt", 5.0e9, oscillator.PROBE_STOP - 3e-9)
    with pytest.raises(deck.SimulationError):
        oscillator.read_probe(tmp_path / "probe_0.txt")


def test_concurrent_probes_run_one_session_each(tmp_path, cells, monkeypatch):
    sessions = []

    def run(text, folder, name):
        sessions.append(name)
        folder.mkdir(parents=True, exist_ok=True)
        for index in map(int, re.findall(r"wrdata probe_(\d+)\.txt", text)):
            vtune = float(re.search(r"alter vtune dc = (\S+)", text)[1])
            probe_file(folder / f"probe_{index}.txt", parabola(vtune), oscillator.PROBE_STOP)

    monkeypatch.setattr(oscillator, "run", run)
    monkeypatch.setattr(oscillator, "tank_routes", lambda root: [])
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    found = oscillator.probes("h", cells, ROOT, tmp_path, "preset", [25] * 3, 31, [0.8, 0.9, 1.0], concurrent=True)
    assert sorted(sessions) == ["preset_0", "preset_1", "preset_2"]
    assert [item["frequency"] for item in found] == pytest.approx([parabola(level) for level in (0.8, 0.9, 1.0)],
                                                                  rel=1e-5)


def test_missing_probe_of_a_session_fails(tmp_path, cells, monkeypatch):
    monkeypatch.setattr(oscillator, "run", lambda text, folder, name: folder.mkdir(parents=True, exist_ok=True))
    monkeypatch.setattr(oscillator, "tank_routes", lambda root: [])
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(edges.WaveformError):
        oscillator.probes("h", cells, ROOT, tmp_path, "coarse", [16, 48], 31, [0.9, 0.9])


# ------------------------------------------------------------------------------
# Stored codes
# ------------------------------------------------------------------------------
def lc_frequency(code, volts=0.9):
    return 1 / np.sqrt(3.2e-20 + code * 0.03e-20) * (1 + 0.014 * (volts - 0.9))


def test_code_step_by_the_lc_law():
    step = oscillator.code_step({"frequency": lc_frequency(16)}, {"frequency": lc_frequency(48)})
    assert step == pytest.approx(0.5 * deck.F_TARGET ** 3 * 0.03e-20, rel=1e-9)


def preset_with(monkeypatch, offset):
    """The preset on an oscillator whose every code runs `offset` Hz away
    from the LC law that codes 16 and 48 follow."""
    sessions = []

    def probes(header, netlist, root, folder, name, coarse_codes, fine, vtunes, concurrent=False):
        sessions.append(name)
        shift = 0.0 if name == "coarse" else offset
        return [probe(lc_frequency(code, volts) + shift) for code, volts in zip(coarse_codes, vtunes)]

    monkeypatch.setattr(oscillator, "probes", probes)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return oscillator.preset("h", "n", ROOT, "f"), sessions


@pytest.mark.parametrize("miss", [0.6, -0.6])
def test_preset_keeps_the_neighbour_nearer_the_target(monkeypatch, miss):
    first, second = {"frequency": lc_frequency(16)}, {"frequency": lc_frequency(48)}
    code = oscillator.coarse_code(first, second)
    # the stored code's centre then lies 0.6 of a step above or below the target
    offset = miss * oscillator.code_step(first, second) - (lc_frequency(code) - deck.F_TARGET)
    fit, sessions = preset_with(monkeypatch, offset)
    nearest = min((code - 1, code, code + 1), key=lambda item: abs(lc_frequency(item) + offset - deck.F_TARGET))
    assert nearest != code
    assert sessions == ["coarse", f"preset_{code}", f"preset_{nearest}"]
    assert fit["codes"] == (nearest, oscillator.FINE_MID)


def test_preset_near_the_target_takes_one_session(monkeypatch):
    code = oscillator.coarse_code({"frequency": lc_frequency(16)}, {"frequency": lc_frequency(48)})
    fit, sessions = preset_with(monkeypatch, 0.0)
    assert sessions == ["coarse", f"preset_{code}"]
    assert fit["codes"][0] == code
