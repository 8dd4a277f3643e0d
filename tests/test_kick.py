import numpy as np
import pytest

from eismixer import kick
from eismixer.tones import MeasurementError

KICK = 10e-9


def ringing(decay_time, frequency=500e9, step=20e-15):
    """A quiet LO-like record and the same with a ringing kick at KICK."""
    time = np.arange(9.99e-9, 10.2e-9, step)
    quiet = 0.1 * np.sin(2 * np.pi * 10.5e9 * time)
    after = np.clip(time - KICK, 0, None)
    kicked = quiet + np.where(time >= KICK, 1e-3 * np.exp(-after / decay_time) * np.cos(2 * np.pi * frequency * after), 0)
    return time, quiet, kicked


def test_window_decay_of_a_known_ringing():
    # 10 ps decay: from the first 5 ps to 50-100 ps the envelope falls by 20 log10(e) * 5 dB
    time, quiet, kicked = ringing(10e-12)
    decay, step = kick.window_decay(time, quiet, time, kicked, KICK, 5e-12, 50e-12)
    assert decay == pytest.approx(20 * np.log10(np.e) * 5, abs=0.5)
    assert step == pytest.approx(20e-15, rel=1e-6)
    slow = ringing(20e-12)[2]
    slower, _ = kick.window_decay(time, quiet, time, slow, KICK, 5e-12, 50e-12)
    assert slower == pytest.approx(20 * np.log10(np.e) * 2.5, abs=0.5)


def test_window_decay_growing_ringing_is_negative():
    time, quiet, kicked = ringing(-200e-12)
    decay, _ = kick.window_decay(time, quiet, time, kicked, KICK, 5e-12, 50e-12)
    assert decay < 0


def test_window_decay_bad_records_fail():
    time, quiet, kicked = ringing(10e-12)
    with pytest.raises(MeasurementError):                       # record ends before 2 LATE
        kick.window_decay(time, quiet, time, kicked, KICK, 5e-12, 150e-12)
    with pytest.raises(MeasurementError):                       # nothing kicked
        kick.window_decay(time, quiet, time, quiet, KICK, 5e-12, 50e-12)
    garbled = kicked.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasurementError):
        kick.window_decay(time, quiet, time, garbled, KICK, 5e-12, 50e-12)
    with pytest.raises(MeasurementError):
        kick.window_decay(time, quiet, time, kicked, KICK, 50e-12, 5e-12)


# FINE WINDOW

def two_tone(low_tau, high_tau, low=1e-3, high=1e-5, step=20e-15):
    """An LO-like quiet record, and the same with a sharp 50 mV pulse and a 30 GHz and a
    500 GHz ringing from KICK, running 1.2 ns past it."""
    time = np.arange(KICK - 50e-12, KICK + 1.2e-9 + step, step)
    quiet = 0.1 * np.sin(2 * np.pi * 10.5e9 * time)
    after = np.clip(time - KICK, 0, None)
    ringing = (low * np.exp(-after / low_tau) * np.sin(2 * np.pi * 30e9 * after)
               + high * np.exp(-after / high_tau) * np.sin(2 * np.pi * 500e9 * after))
    pulse = 0.05 * np.exp(-0.5 * ((after - 1e-12) / 0.3e-12) ** 2)
    return time, quiet, quiet + np.where(time >= KICK, ringing + pulse, 0)


def test_band_envelope_of_a_sine_is_its_amplitude():
    sample = 5e-15
    time = np.arange(0, 0.6e-9, sample)
    values = 1e-3 * np.sin(2 * np.pi * 500e9 * time) + 0.5 * np.sin(2 * np.pi * 50e9 * time)
    middle = slice(time.size // 3, 2 * time.size // 3)
    low, high = (kick.band_envelope(values, sample, band)[middle] for band in kick.BANDS)
    assert low == pytest.approx(0.5, rel=0.01)
    assert high == pytest.approx(1e-3, rel=0.01)


def test_fine_window_decay_in_each_band():
    # from the second window's peak (near 0.1 ns) to the last one's (near 0.9 ns): exp(0.8 ns / tau);
    # the pulse's area reaches the low band through its 1 GHz edge, a few percent late in the span
    time, quiet, kicked = two_tone(0.5e-9, 0.25e-9)
    low, high = (kick.fine_window(time, quiet, time, kicked, KICK, band) for band in kick.BANDS)
    assert low.decay == pytest.approx(np.exp(0.8 / 0.5), rel=0.1)
    assert high.decay == pytest.approx(np.exp(0.8 / 0.25), rel=0.02)
    assert low.rate == pytest.approx(-2e9, rel=0.1)
    assert high.rate == pytest.approx(-4e9, rel=0.02)
    assert low.late == pytest.approx(1e-3 * np.exp(-0.9 / 0.5), rel=0.1)
    assert high.late == pytest.approx(1e-5 * np.exp(-0.9 / 0.25), rel=0.02)
    assert not low.grows and not high.grows


def test_fine_window_flags_growth_in_its_band_only():
    time, quiet, kicked = two_tone(0.5e-9, -0.5e-9)
    low, high = (kick.fine_window(time, quiet, time, kicked, KICK, band) for band in kick.BANDS)
    assert high.grows and not low.grows
    assert high.growth == pytest.approx(np.exp(0.1 / 0.5), rel=0.02)
    assert high.growth_window >= 2
    assert high.decay < 1


def test_fine_window_growth_under_the_floor_is_not_counted():
    # the same growing 500 GHz ringing at 1e-12 V, 150 dB under the 50 mV kick, and at 1e-5 V
    time, quiet, kicked = two_tone(0.5e-9, -0.5e-9, high=1e-12)
    assert not kick.fine_window(time, quiet, time, kicked, KICK, kick.BANDS[1]).grows
    time, quiet, kicked = two_tone(0.5e-9, -0.5e-9, high=1e-5)
    assert kick.fine_window(time, quiet, time, kicked, KICK, kick.BANDS[1]).grows


def band(growth, decay):
    peaks = np.array([2.0, decay, 1.0])
    return kick.BandFigures(kick.BANDS[0], np.zeros(3), peaks, peaks, np.array([0, 0.1e-9, 0.9e-9]), growth, 2)


def test_worst_band_in_either_order():
    growing = {"a": band(1.2, 0.5), "b": band(1.05, 0.9), "c": band(0.5, 100.0)}
    assert kick.worst_band(growing) == "a"
    assert kick.worst_band(dict(reversed(growing.items()))) == "a"
    decaying = {"a": band(0.5, 30.0), "b": band(0.9, 3.0)}
    assert kick.worst_band(decaying) == "b"
    assert kick.worst_band(dict(reversed(decaying.items()))) == "b"


def test_fine_window_bad_records_fail():
    time, quiet, kicked = two_tone(0.5e-9, 0.25e-9)
    short = time < KICK + 1.1e-9
    with pytest.raises(MeasurementError):                       # record ends inside the guard
        kick.fine_window(time[short], quiet[short], time[short], kicked[short], KICK, kick.BANDS[1])
    late = time > KICK + 1e-12
    with pytest.raises(MeasurementError):                       # record starts after the kick
        kick.fine_window(time[late], quiet[late], time[late], kicked[late], KICK, kick.BANDS[1])
    garbled = kicked.copy()
    garbled[5000] = np.nan
    with pytest.raises(MeasurementError):
        kick.fine_window(time, quiet, time, garbled, KICK, kick.BANDS[1])
    with pytest.raises(MeasurementError):                       # nothing kicked
        kick.fine_window(time, quiet, time, quiet, KICK, kick.BANDS[1])
