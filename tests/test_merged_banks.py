# ==============================================================================
# test_merged_banks.py          Bank units joined by their code-line driver
# ==============================================================================
import re
from pathlib import Path

import pytest

from esspel import merged_banks

ROOT   = Path(__file__).resolve().parents[1]
COARSE = (ROOT / "circuits" / "bank_coarse.spice").read_text()
FINE   = (ROOT / "circuits" / "bank_fine.spice").read_text()


def devices(text, prefix):
    """The device lines of a merged subcircuit whose names start with `prefix`, by name."""
    return {line.split()[0]: line for line in text.splitlines() if re.match(rf"{prefix}\d", line)}


def test_units_of_one_driver_join_into_one():
    text = merged_banks.merged(COARSE, "bank_coarse", ["cin"] * 22 + ["cout"] * 41)
    header = text.splitlines()[0].split()
    assert header[:2] == [".subckt", "bank_coarse_merged"]
    assert header[2:] == merged_banks.subcircuit(COARSE, "bank_coarse")[0].split()[2:]
    switches = devices(text, "XS")
    assert sorted(switches) == ["XS0", "XS22"]
    assert switches["XS0"].endswith(" m=22 mult=22") and " C0 " in switches["XS0"]
    assert switches["XS22"].endswith(" m=41 mult=41") and " C22 " in switches["XS22"]
    assert len(devices(text, "XC")) == 4 and "XRidle_top" in text


def test_a_unit_that_differs_stays_alone():
    patched = re.sub(r"^(XC22_p\s.*) w=3\.09 l=3\.09$", r"\1 w=2.19 l=2.19", COARSE, flags=re.M)
    assert patched != COARSE
    switches = devices(merged_banks.merged(patched, "bank_coarse", ["cin"] * 22 + ["cout"] * 41), "XS")
    assert sorted(switches) == ["XS0", "XS22", "XS23"]
    assert "m=" not in switches["XS22"] and switches["XS23"].endswith(" m=40 mult=40")


def test_a_moving_group_keeps_drivers_apart():
    drivers = ["cin"] * 20 + ["cmove"] * 3 + ["cout"] * 40
    switches = devices(merged_banks.merged(COARSE, "bank_coarse", drivers), "XS")
    assert {name: line.split()[-2] for name, line in switches.items()} == {"XS0": "m=20", "XS20": "m=3",
                                                                            "XS23": "m=40"}


def test_fine_units_repeat_their_resistors():
    text = merged_banks.merged(FINE, "bank_fine", ["fin"] * 31 + ["fout"] * 32)
    resistors = devices(text, "XRa")
    assert len(resistors) == 63
    assert sorted(name for name in resistors if name.startswith("XRa0_")) == sorted(f"XRa0_{copy}"
                                                                                    for copy in range(31))
    assert all(" U31A PLATE " in line and "m=" not in line for name, line in resistors.items()
               if name.startswith("XRa31_"))
    assert devices(text, "XS")["XS31"].endswith(" m=32 mult=32")


def test_drivers_that_miss_units_fail():
    with pytest.raises(ValueError):
        merged_banks.merged(COARSE, "bank_coarse", ["cin"] * 62)


def test_a_netlist_without_the_bank_fails():
    with pytest.raises(ValueError):
        merged_banks.merged(FINE, "bank_coarse", ["cin"] * 63)


def test_oscillator_lines_instantiate_the_merged_banks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(COARSE + FINE)
    lines = merged_banks.oscillator_lines(ROOT, netlist, ["cin"] * 63, ["fout"] * 63)
    wrapper = lines[-1]
    assert re.search(r"\+ VDD VSS bank_coarse_merged\b", wrapper) and re.search(r"bank_fine_merged\b", wrapper)
    assert not re.search(r"\bbank_(coarse|fine)\b", wrapper)
    assert devices(lines[1], "XS")["XS0"].endswith(" m=63 mult=63")
