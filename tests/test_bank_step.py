# ==============================================================================
# test_bank_step.py             Bank-step twins, edge statistics and figures
# ==============================================================================
import pathlib

import numpy as np
import pytest

from esspel import bank_carry, bank_step, edges
from esspel.deck import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT  = pathlib.Path(__file__).resolve().parents[1]

FREQUENCY = 5.0e9
SAMPLE    = 5e-12
BUMP_AT   = 20e-9
BUMP_SPAN = 5e-9


# ------------------------------------------------------------------------------
# Synthetic twins
# ------------------------------------------------------------------------------
def write_twin(path, step=0.0, bump=0.0, amplitude=0.6, stop=None):
    """A sine tank whose frequency steps by `step` Hz at STEP_AT, with a
    Gaussian delay bump of `bump` seconds peaking BUMP_AT later."""
    stop = bank_step.STEP_AT + bank_step.WINDOW + bank_step.STOP_MARGIN if stop is None else stop
    time = np.arange(0.0, stop, SAMPLE)
    after = np.clip(time - bank_step.STEP_AT, 0.0, None)
    delay = np.where(time > bank_step.STEP_AT, bump * np.exp(-((after - BUMP_AT) / BUMP_SPAN) ** 2), 0.0)
    cycles = FREQUENCY * time + step * after - FREQUENCY * delay
    swing = amplitude * np.sin(2 * np.pi * cycles)
    np.savetxt(path, np.column_stack([time, 0.9 + swing, 0.9 - swing]), header="time v(tp) v(tn)", comments="")
    return path


@pytest.fixture
def twins(tmp_path):
    def make(step, bump, **held):
        return (write_twin(tmp_path / "held.txt", **held),
                write_twin(tmp_path / "stepped.txt", step=step, bump=bump))
    return make


# ------------------------------------------------------------------------------
# Edge statistics
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("step, bump", [(3e6, 8e-12), (-3e6, -8e-12), (-1.5e6, 2e-12)])
def test_known_step_and_bump(twins, step, bump):
    found = bank_step.twin_from_files(*twins(step, bump))
    assert found["frequency"] == pytest.approx(FREQUENCY, rel=1e-6)
    assert bank_step.step_at_target(found["inverse_square"], found["frequency"]) == pytest.approx(step, rel=0.01)
    assert found["excursion"] == pytest.approx(abs(bump) * FREQUENCY / (FREQUENCY + step), abs=0.05e-12)


def test_swapped_twins_reverse_the_step(twins):
    held, stepped = twins(3e6, 8e-12)
    found = bank_step.twin_from_files(stepped, held)
    assert bank_step.step_at_target(found["inverse_square"], found["frequency"]) == pytest.approx(-3e6, rel=0.01)


def test_clean_step_has_no_excursion(twins):
    found = bank_step.twin_from_files(*twins(14e6, 0.0))
    assert found["excursion"] < 0.02e-12
    assert found["settle"] == 0.0


@pytest.mark.parametrize("bump", [8e-12, -8e-12])
def test_settling_ends_when_the_bump_has_passed(twins, bump):
    # 8 ps * exp(-x^2) falls below SETTLED = 0.5 ps at x = sqrt(ln 16), 8.3 ns after its peak
    found = bank_step.twin_from_files(*twins(3e6, bump))
    assert found["settle"] == pytest.approx(BUMP_AT + BUMP_SPAN * np.sqrt(np.log(16)), abs=0.3e-9)


def test_twins_that_differ_before_the_step_fail(tmp_path):
    held = write_twin(tmp_path / "held.txt")
    stepped = tmp_path / "stepped.txt"
    time, tp, tn = edges.read_table(held, ["time", "v(tp)", "v(tn)"])
    np.savetxt(stepped, np.column_stack([time + 1e-12, tp, tn]), header="time v(tp) v(tn)", comments="")
    with pytest.raises(edges.WaveformError, match="before the step"):
        bank_step.twin_from_files(held, stepped)


def test_short_twin_fails(tmp_path):
    held = write_twin(tmp_path / "held.txt")
    stepped = write_twin(tmp_path / "stepped.txt", step=2e6, stop=bank_step.STEP_AT + bank_step.WINDOW / 2)
    with pytest.raises(SimulationError):
        bank_step.twin_from_files(held, stepped)
    with pytest.raises(edges.WaveformError, match="end before"):
        bank_step.twin_step(bank_step.read_edges(held)[3], bank_step.read_edges(stepped)[3])


def test_dying_tank_fails(tmp_path):
    held = write_twin(tmp_path / "held.txt")
    stepped = write_twin(tmp_path / "stepped.txt", step=2e6, amplitude=0.1)
    with pytest.raises(SimulationError, match="dying"):
        bank_step.twin_from_files(held, stepped)


@pytest.mark.parametrize("name", ["bank_step_garbled.txt", "bank_step_no_tn.txt", "bank_step_empty.txt",
                                  "bank_step_missing.txt"])
def test_bad_wave_fails(tmp_path, name):
    held = write_twin(tmp_path / "held.txt")
    for pair in ((held, CASES / name), (CASES / name, held)):
        with pytest.raises(edges.WaveformError):
            bank_step.twin_from_files(*pair)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def step(inverse_square, excursion_ps, settle_ns=0.0):
    return {"inverse_square": inverse_square, "frequency": FREQUENCY, "excursion": excursion_ps * 1e-12,
            "settle": settle_ns * 1e-9}


UNIT = 2 * 1.5e6 / FREQUENCY ** 3


def test_figures_known():
    found = bank_step.figures({"carry_up": step(1.5 * UNIT, 3.0), "carry_down": step(-0.5 * UNIT, 7.0),
                               "fine_up": step(UNIT, 0.4), "fine_down": step(-UNIT, 0.9),
                               "coarse": step(9.2 * UNIT, 4.0, 0.3)})
    assert found["coarse_settle_ns"] == pytest.approx(0.3)
    assert found["carry_up_final_units"] == pytest.approx(-1.5)
    assert found["carry_down_final_units"] == pytest.approx(0.5)
    assert found["carry_excursion_ps"] == pytest.approx(7.0)
    assert found["fine_excursion_ps"] == pytest.approx(0.9)
    assert found["coarse_excursion_ps"] == pytest.approx(4.0)
    assert found["fine_step_mhz"] == pytest.approx(1.5, rel=1e-3)
    assert found["coarse_step_mhz"] == pytest.approx(-9.2 * 1.5, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_figures_pick_the_worst_either_way(first, second):
    excursions, nets, fines = (2.0, 11.0), (-0.3, 1.8), (0.2, 1.1)
    found = bank_step.figures({"carry_up": step(-nets[first] * UNIT, excursions[first]),
                               "carry_down": step(-nets[second] * UNIT, excursions[second]),
                               "fine_up": step(UNIT, fines[first]), "fine_down": step(-UNIT, fines[second]),
                               "coarse": step(9 * UNIT, 1.0)})
    assert found["carry_excursion_ps"] == pytest.approx(11.0)
    assert found["fine_excursion_ps"] == pytest.approx(1.1)


def test_figures_refuse_a_still_fine_bank():
    with pytest.raises(ValueError):
        bank_step.figures({name: step(0.0, 1.0) for name in ("carry_up", "carry_down", "fine_up", "fine_down",
                                                               "coarse")})


@pytest.mark.parametrize("coarse, fine, units", [(14.0e6, 1.57e6, 9), (-14.0e6, -1.57e6, 9), (14.0e6, 1.4e6, 10),
                                                 (1.0e6, 2.0e6, 1), (1.0e9, 1.0e6, 63)])
def test_carry_units(coarse, fine, units):
    assert bank_step.carry_units(coarse, fine) == units


@pytest.mark.parametrize("coarse, fine", [(14e6, 0.0), (float("nan"), 1.5e6)])
def test_carry_units_refuse_bad_steps(coarse, fine):
    with pytest.raises(ValueError):
        bank_step.carry_units(coarse, fine)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_plan_carries_one_unit():
    plan = bank_step.step_plan(23, 9)
    assert plan["held_top"] == ((23, 63), {"carry_up": (24, 55), "fine_down": (23, 62), "coarse": (24, 63)})
    assert plan["held_bottom"] == ((24, 0), {"carry_down": (23, 8), "fine_up": (24, 1)})


def test_drivers_group_lines_that_switch_together():
    start, steps = bank_step.step_plan(23, 9)["held_top"]
    groups = {tuple(sorted(members)) for members in bank_step.drivers(start, list(steps.values())).values()}
    assert (("c", 23),) in groups
    assert (("f", 62),) in groups
    assert tuple(("f", unit) for unit in range(55, 62)) in groups
    assert tuple(("c", unit) for unit in range(23)) in groups
    assert sum(len(members) for members in groups) == 2 * bank_step.UNITS


def test_twins_share_their_deck_up_to_the_step(cells):
    netlist = cells
    start, steps = bank_step.step_plan(23, 9)["held_bottom"]
    ends = list(steps.values())
    decks = [bank_step.step_deck("header.spice", netlist, ROOT, start, ends, step, 1e-7, 1e-11, "wave.txt")
             for step in (None, 0, 1)]
    lines = [deck.splitlines() for deck in decks]
    assert len({len(deck) for deck in lines}) == 1
    for held, stepped in zip(lines[0], lines[1]):
        if held != stepped:
            assert held.startswith("vdrive_code") and "pwl(" in held
            assert held.rsplit(" ", 1)[0] == stepped.rsplit(" ", 1)[0]

    vco = decks[1][decks[1].index("xvco"):].split("+ vco")[0].split()
    assert vco[:7] == ["xvco", "tp", "tn", "vtune", "vdd", "0", "pb"]
    nodes = [node for node in vco[7:] if node != "+"]
    assert len(nodes) == 2 * bank_step.UNITS
    assert len(set(nodes[:23])) == 1 and len({nodes[0], nodes[23], nodes[24]}) == 3
    assert nodes[63] != nodes[64] and nodes[64] == nodes[70] != nodes[71]


@pytest.mark.parametrize("bench", [bank_step, bank_carry])
def test_failed_run_fails_the_bench(tmp_path, cells, monkeypatch, bench):
    def fail(*args, **kwargs):
        raise SimulationError("ngspice exit 1")

    # bank_carry runs its probes through bank_step's runner
    monkeypatch.setattr(bank_step, "run", fail)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SimulationError):
        bench.main()
