"""Decay of a kicked pumped circuit, from a quiet and a kicked transient."""

import numpy as np

from .tones import MeasurementError


def residual(quiet_time, quiet, kicked_time, kicked, kick_time, delay, window):
    """Largest deviation in [kick + delay, kick + delay + window] over its peak after the kick.

    The two runs are compared on the kicked run's time points."""
    quiet_time = np.asarray(quiet_time, dtype=float)
    kicked_time = np.asarray(kicked_time, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    for time, values in ((quiet_time, quiet), (kicked_time, kicked)):
        if time.ndim != 1 or time.shape != values.shape or time.size < 3:
            raise MeasurementError("time and values must be equal 1-D records")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
            raise MeasurementError("record holds NaN or infinity")
    stop = kick_time + delay + window
    for time in (quiet_time, kicked_time):
        if time[0] > kick_time or time[-1] < stop:
            raise MeasurementError(f"record {time[0]:g}..{time[-1]:g} s does not cover {kick_time:g}..{stop:g} s")

    deviation = np.abs(kicked - np.interp(kicked_time, quiet_time, quiet))
    after = (kicked_time >= kick_time) & (kicked_time < kick_time + delay)
    late = (kicked_time >= kick_time + delay) & (kicked_time <= stop)
    peak = deviation[after].max()
    if peak <= 0:
        raise MeasurementError("the kick moved nothing")
    return float(deviation[late].max() / peak)


def window_decay(quiet_time, quiet, kicked_time, kicked, kick_time, early, late):
    """Decay of the kick's ringing in the fine window, in dB: the deviation's peak within
    EARLY seconds of the kick over its peak in [LATE, 2 LATE] after the kick, and the
    largest step that the kicked run took in that window (s)."""
    kicked_time = np.asarray(kicked_time, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    quiet_time = np.asarray(quiet_time, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    if kicked_time.shape != kicked.shape or quiet_time.shape != quiet.shape or kicked.size < 3:
        raise MeasurementError("time and values must be equal 1-D records")
    if not (np.all(np.isfinite(kicked)) and np.all(np.isfinite(quiet))):
        raise MeasurementError("record holds NaN or infinity")
    if not 0 < early < late:
        raise MeasurementError("need 0 < early < late")
    for time in (quiet_time, kicked_time):
        if time[0] > kick_time or time[-1] < kick_time + 2 * late:
            raise MeasurementError(f"record does not cover {kick_time:g}..{kick_time + 2 * late:g} s")
    deviation = np.abs(kicked - np.interp(kicked_time, quiet_time, quiet))
    after = kicked_time - kick_time
    first = (after >= 0) & (after <= early)
    last = (after >= late) & (after <= 2 * late)
    if first.sum() < 3 or last.sum() < 3:
        raise MeasurementError("too few time points in the window")
    peak = deviation[first].max()
    if peak <= 0:
        raise MeasurementError("the kick moved nothing")
    inside = (after >= 0) & (after <= 2 * late)
    step = float(np.diff(kicked_time[inside]).max())
    return float(20 * np.log10(peak / max(deviation[last].max(), 1e-30))), step
