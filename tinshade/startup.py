import math

import numpy as np

from .measure import MeasureError


def period_means(time, value, period):
    """Mean of the waveform over each whole period [k T, (k + 1) T) that the samples cover.

    Returns the end time of each period and its mean, integrated by the trapezoid rule on the
    simulator's own time points (the edges are interpolated).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if period <= 0:
        raise ValueError("period must be positive")
    first = math.ceil(time[0] / period - 1e-9)
    last = math.floor(time[-1] / period + 1e-9)
    if last - first < 1:
        raise MeasureError("the waveform is shorter than one period")

    edges = np.arange(first, last + 1) * period
    grid = np.union1d(time, edges)
    grid = grid[(grid >= edges[0]) & (grid <= edges[-1])]
    level = np.interp(grid, time, value)
    area = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (level[1:] + level[:-1]) / 2)))
    at_edges = np.interp(edges, grid, area)
    return edges[1:], np.diff(at_edges) / period


def settle_time(ends, means, start, final, band=0.02):
    """Time from start until every later period mean stays within band of final.

    A period that ends at or before start is not judged. Returns 0 when no later period
    leaves the band.
    """
    if final == 0:
        raise ValueError("final value is zero")
    ends = np.asarray(ends, dtype=float)
    means = np.asarray(means, dtype=float)
    judged = ends > start
    if not np.any(judged):
        raise MeasureError("no period ends after the start time")
    outside = judged & (np.abs(means / final - 1) > band)
    if not np.any(outside):
        return 0.0
    return float(ends[outside].max() - start)


def final_mean(ends, means, window):
    """Mean of the period means that end within the last window of the record."""
    ends = np.asarray(ends, dtype=float)
    means = np.asarray(means, dtype=float)
    chosen = ends > ends[-1] - window
    if chosen.sum() < 2:
        raise MeasureError("the final window holds fewer than two periods")
    return float(means[chosen].mean())


def startup(ramp, held, period=10e-9, ramp_end=1e-6, window=500e-9, band=0.02, tolerance=0.03):
    """Measure one start-up run against the run that began at the operating point.

    ramp and held are (time, current) pairs. Returns a dict with time_ns (nan when the final
    current of the ramp run is further than tolerance from the held run's), final and
    reference currents in A.
    """
    ends, means = period_means(*ramp, period)
    final = final_mean(ends, means, window)
    held_ends, held_means = period_means(*held, period)
    reference = final_mean(held_ends, held_means, window)
    if reference <= 0:
        raise MeasureError("the reference current is not positive")

    matched = abs(final / reference - 1) <= tolerance
    time = settle_time(ends, means, ramp_end, final, band) if matched else math.nan
    return {"time_ns": time * 1e9, "final": final, "reference": reference, "matched": matched}
