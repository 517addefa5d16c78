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


def test_window_in_a_gap_is_negative():
    # 4.5 to 4.8 GHz in 100 MHz steps with 20 MHz overlaps, then nothing:
    # no band reaches 4.90 to 5.10 GHz, a 200 MHz stretch against 100 MHz steps
    bands = [(code, 4.5e9 + 1e8 * code - 1e7, 4.6e9 + 1e8 * code + 1e7) for code in range(3)]
    assert vco_bands.window_overlaps(bands, (4.9e9, 5.1e9)) == [pytest.approx(-200.0)]
    assert vco_bands.window_overlaps(bands[::-1], (4.9e9, 5.1e9)) == [pytest.approx(-200.0)]


def test_window_partly_uncovered():
    # one band reaches 4.95 GHz from below, the next starts at 5.05 GHz,
    # 200 MHz apart: the pair overlaps by -50 %, the uncovered 100 MHz is -50 %
    bands = [(0, 4.85e9, 4.95e9), (1, 5.05e9, 5.15e9)]
    assert vco_bands.window_overlaps(bands, (4.9e9, 5.1e9)) == [pytest.approx(-50.0), pytest.approx(-50.0)]
    # the pair overlaps well, but 5.08 to 5.10 GHz is left out: -20 of a 90 MHz step
    bands = [(0, 4.80e9, 5.08e9), (1, 5.00e9, 5.06e9)]
    assert vco_bands.window_overlaps(bands, (4.9e9, 5.1e9)) == [pytest.approx(800 / 9), pytest.approx(-200 / 9)]


@pytest.mark.parametrize("name", ["vco_bands_garbled.txt", "vco_bands_short.txt", "vco_bands_none.txt"])
def test_bad_input_fails(name, tmp_path, capsys):
    if (CASES / name).exists():
        shutil.copy(CASES / name, tmp_path / "vco_bands.txt")
    assert vco_bands.main(["vco_bands", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""
