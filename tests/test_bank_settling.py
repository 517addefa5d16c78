# ==============================================================================
# test_bank_settling.py         Bank settling fit, table and model deck
# ==============================================================================
import json
import pathlib

import numpy as np
import pytest

from esspel import bank_settling, bank_step, cosim, loop_model

ROOT   = pathlib.Path(__file__).resolve().parents[1]
CENTRE = ROOT / "model" / "design_centre.json"
CARRY  = 9

# Final delay slopes of the five steps, close to tt's
SLOPES = {"carry_up": 2.4e-4, "carry_down": -1.9e-4, "fine_up": 3.2e-4, "fine_down": -3.1e-4, "coarse": 2.7e-3}
# Kernels on the fit's own grid of time constants
KNOWN  = {"coarse_close_share": 2.0, "coarse_close_tau_ns": bank_settling.TAUS[12] * 1e9,
          "coarse_open_share": 0.15, "coarse_open_tau_ns": bank_settling.TAUS[40] * 1e9,
          "fine_close_share": -0.05, "fine_close_tau_ns": bank_settling.TAUS[36] * 1e9,
          "fine_open_share": 0.45, "fine_open_tau_ns": bank_settling.TAUS[33] * 1e9}


def synthetic_steps(kernels=KNOWN):
    """Five steps whose curves follow `kernels` exactly, 200 ps apart over 100 ns."""
    time = np.arange(0.0, 100e-9, 200e-12)
    steps = {name: {"slope": slope, "curve": (time, np.zeros_like(time))} for name, slope in SLOPES.items()}
    curves = bank_settling.predict(kernels, steps, CARRY)
    return {name: {"slope": slope, "curve": (time, curves[name])} for name, slope in SLOPES.items()}


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
def test_one_kernel_known_curve():
    time = np.array([0.0, 2e-9, 1e-3])
    steps = {name: {"slope": SLOPES[name], "curve": (time, time)} for name in bank_settling.STEPS}
    kernels = dict(KNOWN, fine_open_share=0.5, fine_open_tau_ns=2.0)
    found = bank_settling.predict(kernels, steps, CARRY)["fine_down"]
    # A fine unit opening speeds the tank, so a lagging share leaves the edges late
    area = 0.5 * 2e-9
    assert found == pytest.approx([0.0, 3.1e-4 * area * (1 - np.exp(-1)), 3.1e-4 * area], rel=1e-9)


def test_carry_sums_its_parts():
    steps = synthetic_steps()
    found = bank_settling.predict(KNOWN, steps, CARRY)
    alone = {name: dict(KNOWN, **{key: 0.0 for key in KNOWN if key.endswith("share") and not key.startswith(name)})
             for name in ("coarse_close", "fine_open")}
    parts = [bank_settling.predict(alone[name], steps, CARRY)["carry_up"] for name in alone]
    assert found["carry_up"] == pytest.approx(parts[0] + parts[1], abs=1e-18)
    # CARRY - 1 fine units in a carry
    fine = bank_settling.predict(alone["fine_open"], steps, CARRY)
    assert fine["carry_up"] * SLOPES["fine_down"] == pytest.approx(8 * fine["fine_down"] * SLOPES["fine_down"])


def test_largest_gap_either_order():
    time = np.zeros(3)
    first = {name: time for name in bank_settling.STEPS}
    second = dict(first, fine_up=np.array([0.0, 2e-12, 0.0]), coarse=np.array([-5e-12, 0.0, 0.0]))
    assert bank_settling.largest_gap(first, second) == pytest.approx(5e-12)
    assert bank_settling.largest_gap(second, first) == pytest.approx(5e-12)
    swapped = dict(first, fine_up=np.array([0.0, 5e-12, 0.0]), coarse=np.array([-2e-12, 0.0, 0.0]))
    assert bank_settling.largest_gap(swapped, first) == pytest.approx(5e-12)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
def test_fit_finds_known_kernels():
    found = bank_settling.fit(synthetic_steps(), CARRY)
    assert found == pytest.approx(KNOWN, rel=1e-3)


def test_fit_follows_a_sign_and_a_doubling():
    changed = dict(KNOWN, coarse_open_share=-0.3, fine_open_share=0.9)
    found = bank_settling.fit(synthetic_steps(changed), CARRY)
    assert found["coarse_open_share"] == pytest.approx(-0.3, rel=1e-3)
    assert found["fine_open_share"] == pytest.approx(0.9, rel=1e-3)


def test_figures_against_a_table():
    steps = synthetic_steps()
    table = {"corners": {"tt": KNOWN, "ss_hot": dict(KNOWN, coarse_open_share=0.3)}}
    _, same = bank_settling.figures(steps, CARRY, table, "tt")
    _, other = bank_settling.figures(steps, CARRY, table, "ss_hot")
    assert same["settling_fit_gap_ps"] < 1e-3
    assert same["settling_table_gap_ps"] < 1e-3
    # Twice the coarse unit's opening share: 0.15 more of 2.7e-3 times its 100 ns area, nearly settled
    tau = KNOWN["coarse_open_tau_ns"] * 1e-9
    expected = 0.15 * tau * SLOPES["coarse"] * (1 - np.exp(-steps["carry_down"]["curve"][0][-1] / tau)) * 1e12
    assert other["settling_table_gap_ps"] == pytest.approx(expected, rel=1e-6)
    _, untabled = bank_settling.figures(steps, CARRY)
    assert "settling_table_gap_ps" not in untabled


def test_fit_refuses_an_empty_curve():
    steps = synthetic_steps()
    steps["coarse"] = {"slope": SLOPES["coarse"], "curve": (np.zeros(0), np.zeros(0))}
    with pytest.raises(ValueError, match="coarse"):
        bank_settling.fit(steps, CARRY)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def test_committed_table_holds_every_corner():
    table = bank_settling.read_table()
    assert "esspel.bank_settling" in table["generated"]
    for corner in ("tt", "ss_hot", "ff_cold"):
        kernels = bank_settling.corner_kernels(table, corner)
        assert all(kernels[f"{kernel}_tau_ns"] > 0 for kernel in bank_settling.KERNELS)


@pytest.mark.parametrize("change, message", [
    (lambda k: k.pop("fine_open_share"), "exactly"),
    (lambda k: k.update(fine_open_share="0.4"), "finite number"),
    (lambda k: k.update(coarse_close_tau_ns=0.0), "positive"),
    (lambda k: k.update(coarse_close_tau_ns=float("nan")), "finite number"),
])
def test_garbled_kernels_fail(change, message):
    kernels = dict(KNOWN)
    change(kernels)
    with pytest.raises(ValueError, match=message):
        bank_settling.corner_kernels({"corners": {"tt": kernels}}, "tt")


def test_missing_corner_fails():
    with pytest.raises(ValueError, match="nokit"):
        bank_settling.corner_kernels({"corners": {"tt": KNOWN}}, "nokit")


@pytest.mark.parametrize("text", ["", "{", '{"corners": {}}', '{"corners": []}'])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "table.json").write_text(text)
    with pytest.raises(ValueError):
        bank_settling.read_table(tmp_path / "table.json")


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        bank_settling.read_table(tmp_path / "table.json")


@pytest.mark.parametrize("text", ["coarse_code = 23\n", "carry_units = 9\ncarry_units = 8\n", "carry_units = nine\n"])
def test_carry_units_must_be_printed_once(text):
    with pytest.raises(ValueError):
        bank_settling.carry_units(text)
    assert bank_settling.carry_units("coarse_code = 23\ncarry_units = 9\n") == 9


def test_twin_pairs_follow_the_plan():
    pairs = {name: held for held, (_, steps) in bank_step.step_plan(23, CARRY).items() for name in steps}
    assert pairs == bank_step.TWIN_PAIRS
    assert set(pairs) == set(bank_settling.STEPS)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
def centre():
    return json.loads(CENTRE.read_text())


def test_parameter_set_takes_all_or_none_of_the_settling():
    without = {name: value for name, value in centre().items() if name not in loop_model.SETTLING}
    loop_model.check_parameters(without)
    with pytest.raises(ValueError, match="fine_open_tau_ns"):
        loop_model.check_parameters({name: value for name, value in centre().items() if name != "fine_open_tau_ns"})
    with pytest.raises(ValueError, match="cosim deck needs the bank settling"):
        cosim.deck_parameters(without, {"stop_us": 1.0})


def test_deck_takes_taus_in_ns():
    text = cosim.deck_parameters(dict(centre(), **KNOWN), {"stop_us": 1.0})
    values = dict(line.split()[1::2] for line in text.splitlines())
    assert float(values["coarse_open_ns"]) == pytest.approx(KNOWN["coarse_open_tau_ns"])
    assert float(values["fine_close_share"]) == -0.05
    deck = cosim.DECK.read_text()
    for name in loop_model.SETTLING:
        assert "{" + name.replace("_tau_ns", "_ns") + "}" in deck


def test_band_search_step_lags_in_the_model(tmp_path, osdi):
    """The cosim deck's capacitance after band search's first coarse move,
    with the coarse unit opening at a share of 0.5 and 20 ns, against the
    settled offset at the record's 5 ns points."""
    kernels = dict(KNOWN, coarse_open_share=0.5, coarse_open_tau_ns=20.0, coarse_close_share=0.5,
                   coarse_close_tau_ns=20.0)
    records = cosim.run(dict(centre(), **kernels), {"stop_us": 1.4}, tmp_path, osdi=osdi)
    time, capacitance = records["time"], records["capacitance_ff"]
    coarse = np.asarray(records["coarse"])
    moved = int(np.nonzero(np.diff(coarse))[0][0]) + 1
    parameters = centre()
    settled = (coarse[moved] - parameters["coarse_centre"]) * parameters["coarse_step_ff"] \
        + (records["fine"][moved] - parameters["fine_centre"]) * parameters["fine_step_ff"]
    step = (coarse[moved] - coarse[moved - 1]) * parameters["coarse_step_ff"]
    assert abs(step) > 10 * parameters["coarse_step_ff"]
    events = records["events"]
    stepped_at = events["time"][int(np.nonzero(events["coarse"] != events["coarse"][0])[0][0])]
    for later in (1, 3, 6):
        index = moved + later
        expected = settled - 0.5 * step * np.exp(-(time[index] - stepped_at) / 20e-9)
        assert capacitance[index] == pytest.approx(expected, abs=0.02 * abs(step))
