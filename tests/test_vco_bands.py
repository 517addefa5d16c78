# ==============================================================================
# test_vco_bands.py             Band coverage and overlap measurement
# ==============================================================================
import pathlib
import shutil

import pytest

from esspel import vco_bands

CASES = pathlib.Path(__file__).parent / "cases"


def figures(name):
    return vco_bands.figures_from_file(CASES / name)


def test_known_bands():
    result = figures("vco_bands_known.txt")
    assert result["f_low_ghz"] == pytest.approx(4.500, abs=1e-6)
    assert result["f_high_ghz"] == pytest.approx(5.515, abs=1e-6)
    assert result["overlap_min_pct"] == pytest.approx(20.0, abs=1e-6)
    assert result["band_step_max_mhz"] == pytest.approx(40.0, abs=1e-6)
    assert result["kv_low_mhz_per_v"] == 55.5
    assert result["kv_high_mhz_per_v"] == 61.25
    assert result["fine_step_max_mhz"] == 2.6
    assert result["amplitude_vpk"] == 1.35


def test_gap_outside_window_is_not_counted():
    bands = vco_bands.bands_from_edges(vco_bands.read_results(CASES / "vco_bands_known.txt")[0])
    everywhere = vco_bands.overlaps(bands, (0, 1e12))
    assert min(everywhere) == pytest.approx(-25.0, abs=1e-6)


def test_swapped_order_gives_same_figures():
    assert figures("vco_bands_swapped.txt") == figures("vco_bands_known.txt")


def test_gap_is_negative():
    edges = {0: {0.65: 5.00e9, 1.15: 5.02e9}, 1: {0.65: 4.96e9, 1.15: 4.98e9}}
    bands = [(code, *sorted(edges[code].values())) for code in (0, 1)]
    assert vco_bands.overlaps(bands, (4.9e9, 5.1e9)) == [pytest.approx(-50.0)]


@pytest.mark.parametrize("name", ["vco_bands_garbled.txt", "vco_bands_short.txt", "vco_bands_none.txt"])
def test_bad_input_fails(name, tmp_path, capsys):
    if (CASES / name).exists():
        shutil.copy(CASES / name, tmp_path / "vco_bands.txt")
    assert vco_bands.main(["vco_bands", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""
