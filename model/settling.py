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
