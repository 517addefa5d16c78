# ==============================================================================
# edges.py                      Edge times, grid error and power from waveforms
# ==============================================================================
import math

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.size == 0 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {data.shape[1] if data.size else 0} columns under {len(header)} names")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return [columns[name.lower()] for name in names]


def crossings(time, value, level=0.0, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def grid_errors(edges, reference_edges, multiple):
    """Each edge's distance to the nearest point of the grid that divides every
    reference period into `multiple` equal parts."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    if len(reference_edges) < 2:
        raise WaveformError("fewer than two reference edges")
    slot = np.searchsorted(reference_edges, edges, side="right") - 1
    inside = (slot >= 0) & (slot < len(reference_edges) - 1)
    edges, slot = np.asarray(edges)[inside], slot[inside]
    start = reference_edges[slot]
    period = (reference_edges[slot + 1] - start) / multiple
    phase = (edges - start) / period
    return edges, (phase - np.round(phase)) * period


def lock_error(edges, reference_edges, multiple, cycles):
    """Largest edge error against the grid, mean removed, over the last `cycles`
    reference periods before the last reference edge."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    if len(reference_edges) < cycles + 1:
        raise WaveformError(f"{len(reference_edges)} reference edges, {cycles + 1} needed")
    window = reference_edges[-cycles - 1:]
    times, errors = grid_errors(edges, window, multiple)
    expected = cycles * multiple
    # A loop out of lock gains or loses a few edges and reads as a large error;
    # far more or fewer edges mean the wrong signal or multiple.
    if abs(len(errors) - expected) > expected // 20:
        raise WaveformError(f"{len(errors)} edges in {cycles} reference periods, {expected} expected")
    # The lock point may sit anywhere on the grid, near half a grid period
    # too, where the wrapped errors split into two groups a period apart;
    # they are taken about their circular mean before the mean is removed.
    period = (window[-1] - window[0]) / expected
    errors = wrap(errors - circular_mean(errors, period), period)
    errors = errors - errors.mean()
    return float(np.max(np.abs(errors))), errors


def circular_mean(errors, period):
    """Mean of offsets that repeat every `period`, in (-period/2, period/2]."""
    if len(errors) == 0:
        raise WaveformError("no edges to average")
    return float(np.angle(np.mean(np.exp(2j * np.pi * np.asarray(errors) / period))) * period / (2 * np.pi))


def wrap(errors, period):
    return (np.asarray(errors) + period / 2) % period - period / 2


def cycle_errors(edges, reference_edges, multiple):
    """Mean grid error of the edges in each reference period: the phase error,
    in time. Each period's mean is circular, and the trace is unwrapped from
    one period to the next, so a lock point near half a grid period reads as
    one level and a slip as a step of a whole grid period."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    times, errors = grid_errors(edges, reference_edges, multiple)
    slot = np.searchsorted(reference_edges, times, side="right") - 1
    means = np.full(len(reference_edges) - 1, math.nan)
    for index in np.unique(slot):
        period = (reference_edges[index + 1] - reference_edges[index]) / multiple
        means[index] = circular_mean(errors[slot == index], period)
    valid = np.isfinite(means)
    if np.any(valid):
        period = np.median(np.diff(reference_edges)) / multiple
        means[valid] = np.unwrap(means[valid] * 2 * np.pi / period) * period / (2 * np.pi)
    return reference_edges[:-1], means


def offset(late_edges, early_edges, period):
    """Mean delay of each late edge after the nearest early edge, wrapped into
    half a period either side."""
    late_edges, early_edges = np.asarray(late_edges), np.asarray(early_edges)
    if len(late_edges) == 0 or len(early_edges) == 0:
        raise WaveformError("no edges to compare")
    index = np.clip(np.searchsorted(early_edges, late_edges), 1, len(early_edges) - 1)
    before, after = early_edges[index - 1], early_edges[index]
    nearest = np.where(late_edges - before < after - late_edges, before, after)
    delay = late_edges - nearest
    delay = (delay + period / 2) % period - period / 2
    return float(np.mean(delay))


def mean_power(time, current, volts, start, stop):
    """Average power drawn from a supply whose source current is `current`
    (ngspice's sign: negative while it delivers)."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveformError("no samples in the power window")
    energy = np.trapezoid(-current[inside] * volts, time[inside])
    return float(energy / (time[inside][-1] - time[inside][0]))
