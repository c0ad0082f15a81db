"""Settling and wake-up times from transient records."""

import numpy as np

from .codes import RecordError


def settle_time(time, values, start, tolerance, final=None):
    """Time from `start` until `values` stay within `tolerance` (relative) of their final value."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise RecordError("record too short or columns of unequal length")
    if not time[0] <= start < time[-1]:
        raise RecordError(f"start {start:.3g} s outside the record")
    if final is None:
        final = values[-1]
    if final == 0:
        raise RecordError("final value is zero, so a relative band has no meaning")
    outside = np.abs(values - final) > tolerance * abs(final)
    outside &= time >= start
    if outside[-1]:
        raise RecordError("still outside the band at the end of the record")
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    return float(time[last + 1] - start)


def period_means(time, values, start, period):
    """Mean of `values` over each whole period from `start` to the end of the record, with the
    time at the end of each period. Charge that a glitch moves and returns within a period cancels."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise RecordError("record too short or columns of unequal length")
    if not (period > 0 and time[0] <= start < time[-1]):
        raise RecordError(f"start {start:.3g} s or period {period:.3g} s does not fit the record")
    count = int((time[-1] - start) / period * (1 + 1e-12))
    if count < 2:
        raise RecordError("fewer than two whole periods after the start")
    edges = start + np.arange(count + 1) * period
    inside = (time > edges[0]) & (time < edges[-1])
    grid = np.concatenate([edges, time[inside]])
    order = np.argsort(grid, kind="stable")
    grid = grid[order]
    level = np.interp(grid, time, values)
    charge = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (level[1:] + level[:-1]) / 2)])
    at_edges = np.interp(edges, grid, charge)
    return edges[1:], np.diff(at_edges) / period


def final_level(means, count):
    """Mean of the last `count` period means. The code pattern kicks the DAC gate line a little
    differently each period, so one period alone is a noisy estimate of the level it settles to."""
    means = np.asarray(means, dtype=float)
    if count < 1 or means.size < 2 * count:
        raise RecordError(f"{means.size} period means are too few for a final level over {count}")
    return float(means[-count:].mean())


def first_rise(time, values, threshold, start=None):
    """First time after `start` that `values` cross `threshold` upwards."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    after = np.ones(time.size, dtype=bool) if start is None else time >= start
    above = (values >= threshold) & after
    if not above.any():
        raise RecordError("no rising crossing in the record")
    index = int(np.argmax(above))
    if index == 0 or not after[index - 1]:
        return float(time[index])
    fraction = (threshold - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def wake_time(data_valid, current_settled):
    """The later of DV rising and the DAC current settling, both from PD falling."""
    return max(data_valid, current_settled)


def period_peaks(time, values, first_edge, period, count):
    """Largest magnitude of `values` over each of `count` periods centred on the edges from `first_edge`."""
    time = np.asarray(time, dtype=float)
    values = np.abs(np.asarray(values, dtype=float))
    edges = first_edge + (np.arange(count + 1) - 0.5) * period
    if time.size != values.size or edges[0] < time[0] or edges[-1] > time[-1]:
        raise RecordError("the periods do not fit the record")
    starts = np.searchsorted(time, edges[:-1])
    stops = np.searchsorted(time, edges[1:])
    if np.any(stops <= starts):
        raise RecordError("a period holds no time point")
    return np.array([values[a:b].max() for a, b in zip(starts, stops)])


def recovery_cycles(peaks, start, reference_count, margin=1.25):
    """Periods from `start` until every trace in `peaks` stays within `margin` times its own largest
    peak over the last `reference_count` periods."""
    peaks = np.atleast_2d(np.asarray(peaks, dtype=float))
    if not 0 <= start < peaks.shape[1] - reference_count or reference_count < 1:
        raise RecordError("too few periods after the start for a reference")
    reference = peaks[:, -reference_count:].max(axis=1, keepdims=True)
    outside = np.any(peaks[:, start:] > margin * reference, axis=0)
    return int(np.flatnonzero(outside)[-1] + 1) if outside.any() else 0
