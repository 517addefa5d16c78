# ==============================================================================
# test_generated.py             Generated netlists match their generators
# ==============================================================================
import pathlib

import pytest

from esspel import generate_bank_coarse, generate_bank_fine

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("generator, path", [(generate_bank_coarse, "circuits/bank_coarse.spice"),
                                             (generate_bank_fine, "circuits/bank_fine.spice")])
def test_committed_netlist_is_generated(generator, path):
    assert (ROOT / path).read_text() == generator.netlist()
