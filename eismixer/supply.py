"""Supply current figures: mean over whole periods and settling after a ramp."""

import numpy as np

from .tones import MeasurementError


def _check(time, current):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 3:
        raise MeasurementError("time and current must be equal 1-D records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("record holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")
    return time, current


def mean_current(time, current, period):
    """Time average over the last whole number of PERIODs of the record."""
    time, current = _check(time, current)
    periods = int(np.floor((time[-1] - time[0]) / period + 1e-6))
    if periods < 1:
        raise MeasurementError("record is shorter than one period")
    start = time[-1] - periods * period
    grid = np.linspace(start, time[-1], 64 * periods + 1)
    return float(np.trapezoid(np.interp(grid, time, current), grid) / (grid[-1] - grid[0]))


def settling_time(time, current, ramp_end, tolerance):
    """Time after RAMP_END from which the current stays within TOLERANCE of its final value.

    The final value is the mean of the last tenth of the record; a record that has
    not settled by then (its last tenth moves by more than the tolerance) fails."""
    time, current = _check(time, current)
    if ramp_end >= time[-1]:
        raise MeasurementError("the record ends before the ramp does")
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    final = current[tail].mean()
    if final == 0:
        raise MeasurementError("final current is zero")
    band = tolerance * abs(final)
    if np.any(np.abs(current[tail] - final) > band):
        raise MeasurementError("current has not settled by the end of the record")
    outside = np.nonzero((np.abs(current - final) > band) & (time >= ramp_end))[0]
    if outside.size == 0:
        return 0.0
    return float(time[min(outside[-1] + 1, time.size - 1)] - ramp_end)
