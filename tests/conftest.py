# ==============================================================================
# conftest.py                   Fixtures shared by the test modules
# ==============================================================================
import pathlib
import shutil
import subprocess

import pytest

PROJECT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    """The loop model's oscillator, compiled for the tests."""
    path = tmp_path_factory.mktemp("osdi") / "vco_phase.osdi"
    subprocess.run([shutil.which("openvaf"), str(PROJECT / "model" / "vco_phase.va"), "-o", str(path)],
                   check=True, capture_output=True)
    return path


@pytest.fixture
def cells(tmp_path):
    """A cell netlist holding a kit inverter's ports and the two banks of the IP."""
    path = tmp_path / "cells.spice"
    banks = "".join((PROJECT / "circuits" / f"{bank}.spice").read_text() for bank in ("bank_coarse", "bank_fine"))
    path.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n" + banks)
    return path
