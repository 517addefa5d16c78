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
