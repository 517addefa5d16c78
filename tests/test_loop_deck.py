# ==============================================================================
# test_loop_deck.py             Reference timing and figure parsing
# ==============================================================================
import os
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from esspel import characterise, deck

ROOT = Path(__file__).resolve().parents[1]


def test_reference_edges_step_late_by_the_step():
    edges = deck.reference_edges(10e-9, 60e-9, 0.0, step_at=30e-9, step=20e-12)
    before = edges[edges < 30e-9]
    after = edges[edges >= 30e-9]
    assert np.diff(before) == pytest.approx(deck.T_REF)
    assert after[0] - before[-1] == pytest.approx(deck.T_REF + 20e-12)
    assert np.diff(after) == pytest.approx(deck.T_REF)


def test_reference_pwl_keeps_the_edges_in_order():
    edges = deck.reference_edges(2e-9, 20e-9, 0.0)
    text = deck.reference_pwl(edges, 20e-9)
    times = [float(word) for word in text.split()[0::2]]
    assert times == sorted(times)
    assert times[1] == pytest.approx(2e-9)


def test_level_source_inverts_through_the_kit_cell():
    lines = deck.level_source("EN", high=True)
    assert "dc {vdd*0}" in lines[0]
    assert lines[1].endswith("en sky130_fd_sc_hd__inv_1")


def test_figures_keep_the_last_value_and_skip_other_lines():
    text = "tp_ps = 356.1\nnot a figure\nk_loop_ua_per_rad=9.4\ntp_ps = 360\nt_on = 1.2e-08 at=3"
    found = characterise.figures(text)
    assert found == {"tp_ps": 360.0, "k_loop_ua_per_rad": 9.4}


def test_figures_refuse_nothing_silently():
    assert characterise.figures("") == {}
    assert characterise.figures("gm_us = nan") == {}


def test_reference_pwl_cuts_an_edge_that_passes_the_stop():
    stop = 20e-9
    edges = np.array([stop - 0.5 * deck.REF_EDGE, stop - deck.T_REF])
    text = deck.reference_pwl(np.sort(edges), stop)
    words = text.split()
    times = [float(word) for word in words[0::2]]
    assert np.all(np.diff(times) > 0)
    assert times[-1] == pytest.approx(stop)
    assert words[-1] == "{vdd*0.5}"


def test_reference_pwl_ends_on_the_last_level():
    text = deck.reference_pwl(np.array([2e-9]), 20e-9)
    assert text.split()[-2:] == ["2.000000e-08", "{vdd*0}"]


def test_run_fails_on_non_increasing_pwl_points(tmp_path):
    text = "\n".join(["pwl order", "v1 a 0 pwl(0 0 1n 1 2n 0 1.5n 1 3n 0)", "r1 a 0 1k",
                      ".tran 10p 3n", ".control", "set num_threads=1", "run", ".endc", ".end"]) + "\n"
    with pytest.raises(deck.SimulationError, match="non-increasing"):
        deck.run(text, tmp_path / "pwl", "pwl")


def test_run_passes_an_ordered_pwl(tmp_path):
    text = "\n".join(["pwl order", "v1 a 0 pwl(0 0 1n 1 2n 0 3n 0)", "r1 a 0 1k",
                      ".tran 10p 3n", ".control", "set num_threads=1", "run", ".endc", ".end"]) + "\n"
    deck.run(text, tmp_path / "pwl", "pwl")


# ------------------------------------------------------------------------------
# Background priority
# ------------------------------------------------------------------------------
NICE_DECK = "\n".join(["priority", "r1 a 0 1k", "v1 a 0 1", ".control", "set num_threads=1", "op", "shell nice",
                       ".endc", ".end"]) + "\n"


def run_niceness(log):
    found = re.findall(r"^(\d+)$", log, re.M)
    assert len(found) == 1, log
    return int(found[0])


def test_a_background_pool_runs_its_decks_at_lower_priority(tmp_path):
    own = os.nice(0)
    lowered = min(own + deck.BACKGROUND_NICE, 19)
    with ThreadPoolExecutor(max_workers=2, initializer=deck.lower_priority, initargs=(("kept",),)) as pool:
        low = pool.submit(deck.run, NICE_DECK, tmp_path / "low", "low")
        kept = pool.submit(deck.run, NICE_DECK, tmp_path / "kept", "kept")
        assert run_niceness(low.result()) == lowered
        assert run_niceness(kept.result()) == own
    assert run_niceness(deck.run(NICE_DECK, tmp_path / "plain", "plain")) == own


def test_priority_is_held_by_each_thread():
    with ThreadPoolExecutor(max_workers=1, initializer=deck.lower_priority, initargs=(("kept",),)) as pool:
        assert pool.submit(deck.niceness, "job").result() == deck.BACKGROUND_NICE
        assert pool.submit(deck.niceness, "kept").result() == 0
    assert deck.niceness("job") == 0


def test_a_process_setting_covers_threads_without_their_own(monkeypatch):
    monkeypatch.setattr(deck, "PROCESS", {"nice": 0, "keep": frozenset()})
    deck.background(keep=("preset_*", "detector"))
    with ThreadPoolExecutor(max_workers=1) as pool:
        assert pool.submit(deck.niceness, "window").result() == deck.BACKGROUND_NICE
        assert pool.submit(deck.niceness, "preset_22_1").result() == 0
        assert pool.submit(deck.niceness, "detector").result() == 0
        assert pool.submit(deck.niceness, "detector_2").result() == deck.BACKGROUND_NICE
    # A pool's own setting stands before the process's
    with ThreadPoolExecutor(max_workers=1, initializer=deck.lower_priority, initargs=(("window",),)) as pool:
        assert pool.submit(deck.niceness, "window").result() == 0
        assert pool.submit(deck.niceness, "preset_22_1").result() == deck.BACKGROUND_NICE


# ------------------------------------------------------------------------------
# Runs shared between benches
# ------------------------------------------------------------------------------
def two_headers(tmp_path, second_line="* corner tt"):
    first, second = tmp_path / "a" / "header.spice", tmp_path / "b" / "header.spice"
    for path, comment in ((first, "* bench loop"), (second, "* bench model")):
        path.parent.mkdir()
        path.write_text(f"{comment}\n.temp 27\n.param vdd=1.8\n")
    return first, second


def test_a_deck_is_known_by_its_included_text_not_its_paths(tmp_path):
    first, second = two_headers(tmp_path)
    body = "\nr1 a 0 1k\n.end\n"
    assert deck.deck_key(f"t\n.include {first}{body}") == deck.deck_key(f"t\n.include {second}{body}")
    second.write_text("* bench model\n.temp 125\n.param vdd=1.8\n")
    assert deck.deck_key(f"t\n.include {first}{body}") != deck.deck_key(f"t\n.include {second}{body}")
    assert deck.deck_key(f"t\n.include {first}{body}") != deck.deck_key(f"t\n.include {first}\nr1 a 0 2k\n.end\n")


def test_a_missing_include_keeps_its_path_in_the_key(tmp_path):
    assert deck.deck_key(f"t\n.include {tmp_path}/x.spice\n") != deck.deck_key(f"t\n.include {tmp_path}/y.spice\n")


def test_a_shared_deck_runs_once_and_the_second_bench_gets_its_folder(tmp_path):
    calls = []

    def simulate(folder):
        def inner():
            calls.append(folder)
            (folder / "waves.txt").write_text("1 2\n")
            return "log of the run", 0
        return inner

    store = tmp_path / "store"
    first, second = tmp_path / "loop" / "detector", tmp_path / "model" / "detector"
    first.mkdir(parents=True), second.mkdir(parents=True)
    assert deck.shared("deck", first, simulate(first), store) == ("log of the run", 0)
    assert deck.shared("deck", second, simulate(second), store) == ("log of the run", 0)
    assert calls == [first]
    assert (second / "waves.txt").read_text() == "1 2\n"
    # Another deck runs
    deck.shared("other deck", second, simulate(second), store)
    assert calls == [first, second]


def test_a_failed_run_leaves_the_deck_to_the_next_bench(tmp_path):
    store, folder = tmp_path / "store", tmp_path / "run"
    folder.mkdir()
    assert deck.shared("deck", folder, lambda: ("error", 1), store) == ("error", 1)
    assert deck.shared("deck", folder, lambda: ("second", 0), store) == ("second", 0)


def test_a_bench_waits_for_the_run_that_another_has_started(tmp_path):
    store = tmp_path / "store"
    started, calls = threading.Event(), []

    def slow():
        calls.append("slow")
        started.set()
        time.sleep(0.5)
        return "slow log", 0

    def fast():
        calls.append("fast")
        return "fast log", 0

    folders = [tmp_path / "a", tmp_path / "b"]
    for folder in folders:
        folder.mkdir()
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(deck.shared, "deck", folders[0], slow, store)
        started.wait(5)
        second = pool.submit(deck.shared, "deck", folders[1], fast, store)
        assert first.result() == ("slow log", 0)
        assert second.result() == ("slow log", 0)
    assert calls == ["slow"]


def test_runs_outside_a_sign_off_run_are_not_shared(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert deck.shared_store() is None
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "loop" / "tt"))
    assert deck.shared_store() == (tmp_path / "spec" / deck.SHARED_STORE).resolve()


# ------------------------------------------------------------------------------
# Bank codes and the top level's ports
# ------------------------------------------------------------------------------
def subckt_ports(path, name):
    for line in deck.statements(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            return words[2:]
    raise AssertionError(f"no subckt {name} in {path}")


def instance_nodes(text, name):
    found = [line.split() for line in deck.statements(text) if line.split()[0].lower() == name]
    assert len(found) == 1
    return found[0][1:-1]


def test_thermometer_closes_the_units_below_the_code():
    assert deck.thermometer(0, 63) == [False] * 63
    assert deck.thermometer(63, 63) == [True] * 63
    assert deck.thermometer(5, 8) == [True] * 5 + [False] * 3


@pytest.mark.parametrize("code", [-1, 64, 2.5, True, "5", None])
def test_thermometer_refuses_a_code_outside_the_bank(code):
    with pytest.raises(ValueError):
        deck.thermometer(code, 63)


@pytest.mark.parametrize("coarse, fine", [(23, 40), (40, 23)])
def test_transistor_deck_drives_each_code_line_of_the_top_level(cells, coarse, fine):
    netlist = cells
    text, _ = deck.deck("header.spice", netlist, ROOT, (coarse, fine), 100e-9)
    ports = subckt_ports(ROOT / "circuits" / "esspel_top.spice", "esspel_top")
    nodes = instance_nodes(text, "xtop")
    assert len(nodes) == len(ports) == 146
    wired = dict(zip(ports, nodes))
    assert [wired[f"C{unit}"] for unit in range(63)] == ["cin"] * coarse + ["cout"] * (63 - coarse)
    assert [wired[f"F{unit}"] for unit in range(63)] == ["fin"] * fine + ["fout"] * (63 - fine)
    for port in ("VDD", "REF_IN", "COIL_P", "OUT_N", "PD", "DRST", "HI", "LO", "DZFLAG", "REF", "DIV"):
        assert wired[port] == port.lower()
    assert wired["VSS"] == "0"
    assert "vdrive_cin drive_cin 0 dc {vdd*0}" in text
    assert "vdrive_cout drive_cout 0 dc {vdd*1}" in text
    assert "xdrive_cin drive_cin 0 0 vddlogic vddlogic cin sky130_fd_sc_hd__inv_1" in text


def test_a_fallback_deck_sets_the_mode_bit_and_turns_the_dead_zone_off(cells):
    netlist = cells
    sampling, _ = deck.deck("header.spice", netlist, ROOT, (22, 32), 100e-9, close=1e-9)
    fallback, _ = deck.deck("header.spice", netlist, ROOT, (22, 32), 100e-9, fallback=True)
    # Each level comes through a kit inverter, so a source at 0 drives it high
    assert "vdrive_fb drive_fb 0 dc {vdd*1}" in sampling and "vdrive_fb drive_fb 0 dc {vdd*0}" in fallback
    assert "vdrive_dzen drive_dzen 0 dc {vdd*0}" in sampling and "vdrive_dzen drive_dzen 0 dc {vdd*1}" in fallback
    assert "vdrive_en drive_en 0 dc {vdd*1}" in fallback
    with pytest.raises(ValueError, match="SSCP off"):
        deck.deck("header.spice", netlist, ROOT, (22, 32), 100e-9, close=1e-9, fallback=True)


@pytest.mark.parametrize("move_at", [None, 40e-9])
def test_a_carry_puts_its_moving_code_lines_on_drivers_of_their_own(cells, move_at):
    netlist = cells
    text, _ = deck.deck("header.spice", netlist, ROOT, (23, 31), 100e-9, moved=(24, 23), move_at=move_at)
    wired = dict(zip(subckt_ports(ROOT / "circuits" / "esspel_top.spice", "esspel_top"), instance_nodes(text, "xtop")))
    # Coarse unit 23 closes; fine units 23 to 30 open
    assert [wired[f"C{unit}"] for unit in range(63)] == ["cin"] * 23 + ["cmove"] + ["cout"] * 39
    assert [wired[f"F{unit}"] for unit in range(63)] == ["fin"] * 23 + ["fmove"] * 8 + ["fout"] * 32
    if move_at is None:
        # Held at the start's levels: the coarse line low, the fine lines high
        assert "vdrive_cmove drive_cmove 0 dc {vdd*1}" in text
        assert "vdrive_fmove drive_fmove 0 dc {vdd*0}" in text
    else:
        assert "vdrive_cmove drive_cmove 0 pwl(0 {vdd} 4.0000e-08 {vdd} 4.0100e-08 0)" in text
        assert "vdrive_fmove drive_fmove 0 pwl(0 0 4.0000e-08 0 4.0100e-08 {vdd})" in text


def test_a_step_of_one_bank_leaves_the_other_on_its_shared_drivers(cells):
    netlist = cells
    text, _ = deck.deck("header.spice", netlist, ROOT, (23, 31), 100e-9, moved=(23, 29), move_at=40e-9)
    wired = dict(zip(subckt_ports(ROOT / "circuits" / "esspel_top.spice", "esspel_top"), instance_nodes(text, "xtop")))
    assert [wired[f"C{unit}"] for unit in range(63)] == ["cin"] * 23 + ["cout"] * 40
    assert [wired[f"F{unit}"] for unit in range(63)] == ["fin"] * 29 + ["fmove"] * 2 + ["fout"] * 32
    assert "cmove" not in text


def test_a_deck_without_a_move_is_the_static_deck(cells):
    netlist = cells
    static, _ = deck.deck("header.spice", netlist, ROOT, (23, 31), 100e-9)
    assert "cmove" not in static and "fmove" not in static


def test_transistor_deck_refuses_a_coarse_code_past_the_bank(cells):
    netlist = cells
    with pytest.raises(ValueError):
        deck.deck("header.spice", netlist, ROOT, (64, 31), 100e-9)


def test_oscillator_instance_follows_the_ports_of_the_oscillator():
    coarse = deck.bank_nodes(11, 63, "cin", "cout")
    fine = deck.bank_nodes(31, 63, "fin", "fout")
    text = "\n".join(deck.oscillator_instance("vdd_vco", coarse, fine)) + "\n"
    wired = dict(zip(subckt_ports(ROOT / "circuits" / "vco.spice", "vco"), instance_nodes(text, "xvco")))
    assert (wired["TP"], wired["TN"], wired["VTUNE"], wired["VDD"], wired["VSS"], wired["PB"]) == \
        ("tp", "tn", "vtune", "vdd_vco", "0", "pb")
    assert (wired["C10"], wired["C11"], wired["F30"], wired["F31"], wired["F62"]) == ("cin", "cout", "fin", "fout", "fout")
    assert len(wired) == 132


def test_oscillator_instance_refuses_a_short_bus():
    with pytest.raises(ValueError):
        deck.oscillator_instance("vdd", ["c0"] * 6, ["fin"] * 63)
