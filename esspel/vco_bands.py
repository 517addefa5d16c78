# ==============================================================================
# vco_bands.py                  Band coverage and overlap of the VCO
# ==============================================================================
import math
import os
import sys

import numpy as np

BAND_COUNT = 64
WINDOW_GHZ = (4.90, 5.10)
PASSED = ("kv_low_mhz_per_v", "kv_high_mhz_per_v", "amplitude_vpk")


class BandError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BandError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BandError(f"{where}: '{text}' is not finite")
    return value


def read_results(path):
    """Band edges by code and the single figures of the vco testbench."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BandError(f"{path}: {error}") from None

    edges = {}
    figures = {}
    for count, line in enumerate(lines, 1):
        where = f"{path}:{count}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == "band":
            if len(fields) != 4:
                raise BandError(f"{where}: a band line needs code, tuning voltage and frequency")
            code = number(fields[1], where)
            if code != int(code):
                raise BandError(f"{where}: code {fields[1]} is not a whole number")
            code = int(code)
            vtune = number(fields[2], where)
            freq = number(fields[3], where)
            if freq <= 0:
                raise BandError(f"{where}: frequency {freq} is not positive")
            edges.setdefault(code, {})
            if vtune in edges[code]:
                raise BandError(f"{where}: code {code} at {vtune} V given twice")
            edges[code][vtune] = freq
        elif fields[0] == "fine_step_mhz":
            figures["fine_step_mhz"] = [number(text, where) for text in fields[1:]]
            if len(figures["fine_step_mhz"]) != 3:
                raise BandError(f"{where}: three fine steps expected")
        elif len(fields) == 2:
            figures[fields[0]] = number(fields[1], where)
        else:
            raise BandError(f"{where}: unreadable line '{line}'")
    return edges, figures


def bands_from_edges(edges):
    """(code, low, high) in Hz for every code, whichever order the edges came in."""
    missing = [code for code in range(BAND_COUNT) if code not in edges]
    if missing:
        raise BandError(f"{len(missing)} of {BAND_COUNT} bands missing, first code {missing[0]}")
    extra = sorted(set(edges) - set(range(BAND_COUNT)))
    if extra:
        raise BandError(f"code {extra[0]} is outside 0 to {BAND_COUNT - 1}")
    bands = []
    for code in range(BAND_COUNT):
        if len(edges[code]) != 2:
            raise BandError(f"code {code} has {len(edges[code])} window edges, not 2")
        low, high = sorted(edges[code].values())
        bands.append((code, low, high))
    return bands


def overlaps(bands, window_hz):
    """Overlap of each adjacent code pair that reaches into the window, in % of its step."""
    result = []
    for (_, low_a, high_a), (_, low_b, high_b) in zip(bands, bands[1:]):
        reaches = any(low <= window_hz[1] and high >= window_hz[0]
                      for low, high in ((low_a, high_a), (low_b, high_b)))
        if not reaches:
            continue
        centre_a = (low_a + high_a) / 2
        centre_b = (low_b + high_b) / 2
        if centre_a == centre_b:
            raise BandError("two adjacent bands share one centre")
        if centre_a > centre_b:
            upper, lower = (low_a, high_a), (low_b, high_b)
        else:
            upper, lower = (low_b, high_b), (low_a, high_a)
        step = abs(centre_a - centre_b)
        result.append(100 * (lower[1] - upper[0]) / step)
    return result


def window_overlaps(bands, window_hz):
    """Overlaps of the adjacent pairs in the window, and every stretch of the
    window that no band reaches, as a negative overlap."""
    step = float(np.median(band_steps(bands)))
    result = overlaps(bands, window_hz) + [-100 * width / step for width in uncovered(bands, window_hz)]
    if not result:
        raise BandError("no band reaches into the window")
    return result


def uncovered(bands, window_hz):
    """Widths of the stretches of the window that no band reaches. Such a
    stretch is a gap between the bands on either side of it, so it counts as a
    negative overlap of its width against the median band step."""
    widths = []
    reach = window_hz[0]
    for _, low, high in sorted(bands, key=lambda band: band[1]):
        if low > reach and reach < window_hz[1]:
            widths.append(min(low, window_hz[1]) - reach)
        reach = max(reach, high)
    if reach < window_hz[1]:
        widths.append(window_hz[1] - reach)
    return widths


def band_steps(bands):
    return [abs((a[1] + a[2]) / 2 - (b[1] + b[2]) / 2) for a, b in zip(bands, bands[1:])]


def figures_from_file(path):
    edges, single = read_results(path)
    bands = bands_from_edges(edges)
    window_hz = (WINDOW_GHZ[0] * 1e9, WINDOW_GHZ[1] * 1e9)
    figures = {
        "f_low_ghz":         min(low for _, low, _ in bands) / 1e9,
        "f_high_ghz":        max(high for _, _, high in bands) / 1e9,
        "overlap_min_pct":   min(window_overlaps(bands, window_hz)),
        "band_step_max_mhz": max(band_steps(bands)) / 1e6,
    }
    for name in PASSED:
        if name not in single:
            raise BandError(f"{path}: no {name}")
        figures[name] = single[name]
    if "fine_step_mhz" not in single:
        raise BandError(f"{path}: no fine_step_mhz")
    figures["fine_step_max_mhz"] = max(single["fine_step_mhz"])
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = figures_from_file(os.path.join(folder, "vco_bands.txt"))
    except BandError as error:
        print(f"vco_bands: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
