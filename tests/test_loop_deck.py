# ==============================================================================
# test_loop_deck.py             Reference timing and figure parsing
# ==============================================================================
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from esspel import characterise, deck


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
