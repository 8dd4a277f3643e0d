"""Settling of a tone's amplitude after a clock edge, from a transient record."""

import numpy as np

from . import tones


def rising_edge(time, values, threshold, after):
    """Time of the first rising crossing of THRESHOLD after AFTER, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise tones.MeasurementError("time and values must be equal 1-D records")
    if not np.all(np.isfinite(values)):
        raise tones.MeasurementError("record holds NaN or infinity")
    later = time > after
    below = values[:-1] < threshold
    above = values[1:] >= threshold
    found = np.nonzero(below & above & later[1:])[0]
    if found.size == 0:
        raise tones.MeasurementError(f"no rising crossing of {threshold:g} after {after:g} s")
    index = found[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def envelope(time, values, frequency, start, stop, steps_per_period=8):
    """Amplitude of the tone at FREQUENCY over one-period windows that end from
    START + one period to STOP, in steps of a period over STEPS_PER_PERIOD.
    Returns (window end times, amplitudes)."""
    period = 1.0 / frequency
    if stop - start < period:
        raise tones.MeasurementError("the span is shorter than one period of the tone")
    count = int(np.floor((stop - start - period) / period * steps_per_period + 1e-9)) + 1
    ends = start + period + np.arange(count) * period / steps_per_period
    amplitudes = np.array([abs(tones.tone_phasor(time, values, frequency, end - period, period)) for end in ends])
    return ends, amplitudes


def settle_time(ends, levels_db, edge, band_db, final_periods=2, steps_per_period=8):
    """Time from EDGE until the level stays within BAND_DB of its final value, the mean
    of the last FINAL_PERIODS periods' windows. Returns (settle time, final level)."""
    ends = np.asarray(ends, dtype=float)
    levels_db = np.asarray(levels_db, dtype=float)
    if ends.ndim != 1 or ends.shape != levels_db.shape:
        raise tones.MeasurementError("window ends and levels must be equal 1-D arrays")
    tail = final_periods * steps_per_period
    if ends.size <= tail:
        raise tones.MeasurementError("too few windows to take a final level from")
    if not np.all(np.isfinite(levels_db)):
        raise tones.MeasurementError("levels hold NaN or infinity")
    if ends[0] < edge:
        raise tones.MeasurementError("the first window ends before the edge")
    final = levels_db[-tail:].mean()
    if np.ptp(levels_db[-tail:]) > band_db:
        raise tones.MeasurementError("the level still moves by more than the band at the end of the record")
    outside = np.nonzero(np.abs(levels_db - final) > band_db)[0]
    settled = ends[0] if outside.size == 0 else ends[outside[-1] + 1]
    return settled - edge, final
