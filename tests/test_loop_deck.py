# ==============================================================================
# test_loop_deck.py             Reference timing and figure parsing
# ==============================================================================
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from esspel import characterise, deck

ROOT = Path(__file__).resolve().parents[1]
INVERTER = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"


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
def test_transistor_deck_drives_each_code_line_of_the_top_level(tmp_path, coarse, fine):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(INVERTER)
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


@pytest.mark.parametrize("move_at", [None, 40e-9])
def test_a_carry_puts_its_moving_code_lines_on_drivers_of_their_own(tmp_path, move_at):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(INVERTER)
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


def test_a_step_of_one_bank_leaves_the_other_on_its_shared_drivers(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(INVERTER)
    text, _ = deck.deck("header.spice", netlist, ROOT, (23, 31), 100e-9, moved=(23, 29), move_at=40e-9)
    wired = dict(zip(subckt_ports(ROOT / "circuits" / "esspel_top.spice", "esspel_top"), instance_nodes(text, "xtop")))
    assert [wired[f"C{unit}"] for unit in range(63)] == ["cin"] * 23 + ["cout"] * 40
    assert [wired[f"F{unit}"] for unit in range(63)] == ["fin"] * 29 + ["fmove"] * 2 + ["fout"] * 32
    assert "cmove" not in text


def test_a_deck_without_a_move_is_the_static_deck(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(INVERTER)
    static, _ = deck.deck("header.spice", netlist, ROOT, (23, 31), 100e-9)
    assert "cmove" not in static and "fmove" not in static


def test_transistor_deck_refuses_a_coarse_code_past_the_bank(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(INVERTER)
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
