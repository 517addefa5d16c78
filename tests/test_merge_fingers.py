# ==============================================================================
# test_merge_fingers.py         Merged fingers of an extracted divider
# ==============================================================================
import importlib.util
import pathlib

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def merge_module():
    spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            sizes = dict(field.split("=") for field in fields if "=" in field)
            found[fields[0]] = (fields[1:5], {key: float(value) for key, value in sizes.items()})
    return found


def test_fingers_either_way_round_sum_on_the_first_drain():
    merged = devices(merge_module().merge((CASES / "merge_known.spice").read_text()))
    nodes, sizes = merged["X0"]
    assert nodes == ["A", "G", "B", "VSS"]
    assert sizes["w"] == pytest.approx(6.0) and sizes["nf"] == 2
    # X1's source (as=0.5) sits on X0's drain
    assert sizes["ad"] == pytest.approx(1.5) and sizes["as"] == pytest.approx(6.0)
    assert sizes["pd"] == pytest.approx(11.0) and sizes["ps"] == pytest.approx(18.0)


def test_other_lengths_dummies_and_passives():
    text = merge_module().merge((CASES / "merge_known.spice").read_text())
    merged = devices(text)
    assert "X1" not in merged and "X2" not in merged
    assert merged["X3"][1]["l"] == pytest.approx(0.3) and merged["X3"][1]["nf"] == 1
    assert "X4" in merged and "C0 A VSS 1.5f" in text


def test_garbled_or_missing_netlist_fails(tmp_path):
    module = merge_module()
    with pytest.raises(module.NetlistError):
        module.merge((CASES / "merge_garbled.spice").read_text())
    with pytest.raises(module.NetlistError):
        module.merge("")
    with pytest.raises(SystemExit):
        module.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
