"""Logic-pin levels that select a state fully, from a swept pin level."""

import numpy as np

from .tones import MeasurementError


def accepted_levels(levels, quantities, fraction=0.01):
    """(highest low level, lowest high level) that select fully.

    LEVELS is the pin's level, rising; QUANTITIES are arrays over it that the pin switches
    (a current, a voltage gap). A quantity selects fully where it lies within FRACTION of
    its swing from its value at the sweep's low end (the low state) or its high end (the
    high state). The low level that is accepted is the highest one below which every
    quantity is fully low; the high level is the lowest one above which every one is
    fully high."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or np.any(np.diff(levels) <= 0):
        raise MeasurementError("the pin levels must be at least three, rising")
    if not quantities:
        raise MeasurementError("no switched quantity")
    accept_low, accept_high = levels[-1], levels[0]
    for values in quantities:
        values = np.asarray(values, dtype=float)
        if values.shape != levels.shape or not np.all(np.isfinite(values)):
            raise MeasurementError("a switched quantity does not follow the sweep")
        low, high = values[0], values[-1]
        swing = abs(high - low)
        if swing == 0:
            raise MeasurementError("a quantity does not switch over the sweep")
        full_low = np.abs(values - low) <= fraction * swing
        full_high = np.abs(values - high) <= fraction * swing
        # the low state holds from the bottom up to the first level that leaves it
        leaves = np.flatnonzero(~full_low)
        accept_low = min(accept_low, levels[leaves[0] - 1] if leaves.size else levels[-1])
        # the high state holds from the top down to the first level that leaves it
        leaves = np.flatnonzero(~full_high[::-1])
        accept_high = max(accept_high, levels[::-1][leaves[0] - 1] if leaves.size else levels[0])
    if accept_low >= accept_high:
        raise MeasurementError("the low and high levels that select fully overlap")
    return float(accept_low), float(accept_high)
