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
