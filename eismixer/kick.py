"""Decay of a kicked pumped circuit, from a quiet and a kicked transient."""

import math
from dataclasses import dataclass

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


# FINE WINDOW

BANDS = ((1e9, 100e9), (200e9, 1000e9))
EDGE = 40e9              # widest band edge, four standard deviations


@dataclass
class BandFigures:
    band: tuple
    time: np.ndarray         # s after the kick
    envelope: np.ndarray     # V
    peaks: np.ndarray        # largest envelope of each window
    peak_times: np.ndarray   # s after the kick
    growth: float            # largest ratio of a window's peak over the window before, after the first, above the floor
    growth_window: int       # the later window of that pair

    @property
    def first(self):
        return float(self.peaks[0])

    @property
    def early(self):
        """The second window's peak: the first holds the kick's own response."""
        return float(self.peaks[1])

    @property
    def late(self):
        return float(self.peaks[-1])

    @property
    def decay(self):
        return self.early / max(self.late, 1e-300)

    @property
    def grows(self):
        return self.growth > 1.0

    @property
    def rate(self):
        """Growth rate from the second window's peak to the last one's, 1/s (negative when it decays)."""
        return float(np.log(max(self.late, 1e-300) / self.early) / (self.peak_times[-1] - self.peak_times[1]))


def _record(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise MeasurementError(f"{name}: time and values must be equal 1-D records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{name}: record holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{name}: time is not increasing")
    return time, values


def band_gain(frequencies, band):
    """Gaussian-rounded edges at the band's limits, a quarter of EDGE (or of the lower limit, when
    that is below EDGE) in standard deviation. Their time response dies out fast enough to keep a
    sharp kick in its own window, which raised-cosine edges of the same width did not (100 ps)."""
    low, high = band
    lower, upper = min(low, EDGE) / 4, EDGE / 4
    erf = np.frompyfunc(math.erf, 1, 1)

    def rise(x):
        return 0.5 + 0.5 * erf(x / math.sqrt(2)).astype(float)

    return rise((frequencies - low) / lower) * rise((high - frequencies) / upper)


def band_envelope(values, sample, band):
    """Magnitude of the analytic signal of VALUES after a zero-phase band-pass, by FFT of the
    record padded to twice its length. A sine well inside the band gives its amplitude."""
    count = 2 * values.size
    frequencies = np.fft.fftfreq(count, sample)
    gain = np.where(frequencies > 0, 2 * band_gain(frequencies, band), 0.0)
    return np.abs(np.fft.ifft(np.fft.fft(values, count) * gain)[:values.size])


def fine_window(quiet_time, quiet, kicked_time, kicked, kick_time, band, span=1e-9, window=0.1e-9,
                guard=0.2e-9, sample=5e-15, floor=1e-4):
    """Envelope of the kick's response (kicked minus quiet) in BAND, and its peak in each window
    of WINDOW over SPAN from the kick.

    The record must run GUARD past the span, because the band-pass spreads the record's
    abrupt end backwards by about the inverse of its narrowest edge. Up to one window
    before the kick is kept. The first window holds the kick itself, so growth is judged
    from the second window on, and only in windows whose peak stands above FLOOR times the
    largest difference of the two runs in the first window, whatever its band: under that
    the runs differ by their own rounding, and the difference rises and falls at random
    (96 to 162 dB under the kick at slow_hot)."""
    quiet_time, quiet = _record(quiet_time, quiet, "quiet run")
    kicked_time, kicked = _record(kicked_time, kicked, "kicked run")
    count = int(round(span / window))
    if count < 3 or abs(count * window - span) > 1e-6 * span or guard < 0 or sample <= 0:
        raise MeasurementError("need a span of three windows or more, whole windows, a guard and a sample step")
    stop = kick_time + span + guard
    start = max(quiet_time[0], kicked_time[0])
    if start > kick_time or min(quiet_time[-1], kicked_time[-1]) < stop * (1 - 1e-12):
        raise MeasurementError(f"records do not cover {kick_time:g}..{stop:g} s")

    before = int(min(kick_time - start, window) / sample)
    after = sample * np.arange(-before, int(round((span + guard) / sample)))
    grid = kick_time + after
    difference = np.interp(grid, kicked_time, kicked) - np.interp(grid, quiet_time, quiet)
    if not np.any(difference[after >= 0]):
        raise MeasurementError("the kick moved nothing")
    envelope = band_envelope(difference, sample, band)

    index = np.floor(after / window + 1e-9).astype(int)
    picks = [np.flatnonzero(index == number)[np.argmax(envelope[index == number])] for number in range(count)]
    peaks, peak_times = envelope[picks], after[picks]
    kicked_part = np.abs(difference[(index == 0) & (after >= 0)]).max()
    ratios = np.where(peaks[2:] > floor * kicked_part, peaks[2:] / np.maximum(peaks[1:-1], 1e-300), 0.0)
    worst = int(np.argmax(ratios))
    inside = (after >= 0) & (after < span)
    return BandFigures(tuple(band), after[inside], envelope[inside], peaks, peak_times, float(ratios[worst]),
                       worst + 2)


def worst_band(figures):
    """The key of FIGURES ({key: BandFigures}) that grows most, or else the one that decays least."""
    if not figures:
        raise MeasurementError("no band figures")
    growing = [key for key, figure in figures.items() if figure.grows]
    if growing:
        return max(growing, key=lambda key: figures[key].growth)
    return min(figures, key=lambda key: figures[key].decay)
