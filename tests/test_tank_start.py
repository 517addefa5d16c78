# ==============================================================================
# test_tank_start.py            Tank start bench: headers, deck and figures
# ==============================================================================
import pathlib
import re

import pytest

from esspel import deck, tank_start
from esspel.deck import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT  = pathlib.Path(__file__).resolve().parents[1]


def includes(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith(".include")]


# ------------------------------------------------------------------------------
# Typical passives
# ------------------------------------------------------------------------------
def test_high_passives_become_typical():
    high = (CASES / "tank_start_header_high.spice").read_text()
    typical = tank_start.typical_header(high)
    names = [pathlib.Path(path).name for path in includes(typical)]
    assert names == ["parameters_fet_ss.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
                     "models_resistors.spice", "models_capacitors.spice", "ss.spice",
                     "res_typical__cap_typical.spice", "res_typical__cap_typical__lin.spice"]
    assert typical.replace("res_nom", "res_high").replace("cap_nom", "cap_high") \
        .replace("res_typical__cap_typical", "res_high__cap_high") == high


def test_typical_passives_stay_as_they_are():
    typical = (CASES / "tank_start_header_typical.spice").read_text()
    assert tank_start.typical_header(typical) == typical


def test_garbled_header_is_refused():
    with pytest.raises(SimulationError, match="not one"):
        tank_start.typical_header((CASES / "tank_start_header_garbled.spice").read_text())


def test_typical_header_is_written_beside_the_corners_own(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((CASES / "tank_start_header_high.spice").read_text())
    found = tank_start.headers(header)
    assert found[""] == header
    assert found["_typical"] == tmp_path / "header_typical.spice"
    assert "parameters_res_nom.spice" in found["_typical"].read_text()

    header.write_text((CASES / "tank_start_header_typical.spice").read_text())
    assert tank_start.headers(header) == {"": header}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_start_deck_holds_no_initial_condition_and_the_bias_levels(cells):
    text = tank_start.start_deck("header.spice", cells, ROOT, (0, 31))
    assert not re.search(r"(?im)^\.ic\b", text) and "uic" not in text.lower()
    levels = dict(re.findall(r"(?m)^vdrive_(\w+) drive_\w+ 0 (.*)$", text))
    # Each driver feeds a kit inverter, so a driver at the supply holds its line low
    assert levels["pd"] == levels["en"] == levels["dzen"] == levels["dzwide"] == levels["dzclr"] == "dc {vdd*1}"
    assert levels["fb"] == levels["drst"] == "dc {vdd*0}"
    assert levels["preset"] == f"pwl(0 0 {tank_start.RUN_LENGTH:.4e} 0 {tank_start.RUN_LENGTH + deck.REF_EDGE:.4e} {{vdd}})"
    assert re.search(r"(?m)^ikick coil_n coil_p pulse\(0 6\.0000e-04 1\.0000e-09 ", text)
    assert text.index("ikick") < text.index(".save")
    assert f".tran {deck.MAX_STEP:.3e} {tank_start.RUN_LENGTH:.4e} 0" in text
    assert "set num_threads=1" in text


def test_warm_deck_keeps_its_initial_conditions(cells):
    text, _ = deck.deck("header.spice", cells, ROOT, (0, 31), 40e-9)
    assert ".ic v(xtop.vtune)=0.900000 v(coil_p)=0.95 v(coil_n)=0.85" in text


def test_deck_refuses_a_cold_start_with_a_filter_start(cells):
    with pytest.raises(ValueError):
        deck.deck("header.spice", cells, ROOT, (0, 31), 40e-9, rtop=0.0, warm=False)


def test_deck_amplitude_is_half_the_peak_to_peak():
    expressions = dict(re.findall(r"^let (\w+) = (.*)$", line)[0] for line in tank_start.control()
                       if re.match(r"^let (amplitude_v|kick_v) = ", line))
    values = {"late_max": 0.52, "late_min": -0.48, "kick_max": 0.021, "kick_min": -0.019}
    assert eval(expressions["amplitude_v"], {}, values) == pytest.approx(0.5, abs=1e-12)
    assert eval(expressions["kick_v"], {}, values) == pytest.approx(0.02, abs=1e-12)


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------
def test_known_log():
    found = tank_start.read_log(CASES / "tank_start_log_known.log")
    assert found == {"amplitude_v": pytest.approx(0.5, abs=1e-9), "kick_v": pytest.approx(0.02, abs=1e-9),
                     "cpu_s": pytest.approx(58.25, abs=1e-9)}


@pytest.mark.parametrize("name", ["tank_start_log_garbled.log", "tank_start_log_failed_measure.log",
                                  "tank_start_log_doubled.log", "tank_start_log_absent.log"])
def test_bad_logs_fail(name):
    with pytest.raises(SimulationError):
        tank_start.read_log(CASES / name)


def test_swapped_sign_fails(tmp_path):
    log = tmp_path / "swapped.log"
    log.write_text((CASES / "tank_start_log_known.log").read_text().replace("amplitude_v = 0.5", "amplitude_v = -0.5"))
    with pytest.raises(SimulationError):
        tank_start.read_log(log)


# ------------------------------------------------------------------------------
# Worst pick
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("reset", "full"), ("full", "reset")])
def test_worst_takes_the_smallest_either_way(order):
    runs = {"reset": {"amplitude_v": 1.31, "kick_v": 0.034, "cpu_s": 60.0},
            "full": {"amplitude_v": 2.0e-5, "kick_v": 0.041, "cpu_s": 70.0}}
    found = tank_start.worst({name: runs[name] for name in order})
    assert found["amplitude_v"] == 2.0e-5
    assert found["kick_v"] == 0.034
    assert found["amplitude_reset_v"] == 1.31 and found["amplitude_full_v"] == 2.0e-5
    assert found["cpu_full_s"] == 70.0


def test_worst_of_nothing_fails():
    with pytest.raises(SimulationError):
        tank_start.worst({})
