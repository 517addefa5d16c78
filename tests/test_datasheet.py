# ==============================================================================
# test_datasheet.py             Results table with margins
# ==============================================================================
import pathlib

import pytest

from esspel import datasheet

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "datasheet_config.toml"


def test_margin_is_the_nearer_bound_and_signed():
    window = {"name": "window", "min": 4, "max": 8}
    assert datasheet.margin(window, 7.5) == pytest.approx(0.5)
    assert datasheet.margin(window, 4.2) == pytest.approx(0.2)
    assert datasheet.margin({"name": "floor", "min": 5.1}, 5.0) == pytest.approx(-0.1)
    assert datasheet.margin({"name": "ceiling", "max": -42}, -45) == pytest.approx(3.0)


def test_worst_in_either_order():
    window = {"name": "window", "min": 4, "max": 8}
    values = [(6.0, "schematic"), (7.9, "schematic")]
    assert datasheet.worst(window, values)[0] == 7.9
    assert datasheet.worst(window, values[::-1])[0] == 7.9


def test_table_of_a_known_run():
    lines = datasheet.table([(CONFIG, CASES / "datasheet_run")])
    text = "\n".join(lines)
    floor = lines.index("   * - ``floor``")
    assert lines[floor + 2:floor + 7] == ["     - 5.3", "     - 5.15", "     - 5.6", "     - 0.05",
                                          "     - vco, schematic"]
    window = lines.index("   * - ``window``")
    # the worse of the two supplies at ff_cold, and the least margin over the corners
    assert lines[window + 4:window + 7] == ["     - 7.9", "     - 0.1", "     - model, fitted model"]
    assert "     - not measured" in text


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.ResultsError):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(datasheet.ResultsError):
        datasheet.read_values(CASES / "datasheet_garbled.csv")
    assert datasheet.main(["--run", "test", f"{CONFIG}:{tmp_path}"]) == 1
