import math

import numpy as np
import pytest

from eismixer import settling, tones

IF = 1.5e9


def test_rising_edge_interpolates():
    time = np.linspace(0, 4e-9, 401)
    ramp = np.clip((time - 2e-9) / 1e-9, 0, 1) * 1.2
    assert settling.rising_edge(time, ramp, 0.6, 0) == pytest.approx(2.5e-9, abs=1e-12)


def test_rising_edge_skips_a_falling_one():
    time = np.linspace(0, 4e-9, 4001)
    clock = np.where((time > 1e-9) & (time < 3e-9), 0.0, 1.2)
    assert settling.rising_edge(time, clock, 0.6, 0.5e-9) == pytest.approx(3e-9, abs=2e-12)


def test_rising_edge_missing_or_garbled():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(tones.MeasurementError):
        settling.rising_edge(time, np.zeros(11), 0.6, 0)
    with pytest.raises(tones.MeasurementError):
        settling.rising_edge(time, np.full(11, np.nan), 0.6, 0)
    with pytest.raises(tones.MeasurementError):
        settling.rising_edge(time, np.zeros(10), 0.6, 0)


def test_envelope_follows_a_step():
    time = np.linspace(0, 6e-9, 60001)
    amplitude = np.where(time < 3e-9, 0.1, 0.2)
    ends, amplitudes = settling.envelope(time, amplitude * np.cos(2 * math.pi * IF * time), IF, 0, 6e-9)
    assert amplitudes[ends <= 3e-9] == pytest.approx(0.1, rel=1e-3)
    assert amplitudes[ends >= 3e-9 + 1 / IF] == pytest.approx(0.2, rel=1e-3)


def exponential_track(tau, edge=5e-9, stop=30e-9, step=1 / IF / 8):
    ends = np.arange(edge + 1 / IF, stop, step)
    return ends, 10 - 10 * np.exp(-(ends - edge) / tau)


def test_settle_time_of_an_exponential():
    ends, levels = exponential_track(1e-9)
    settle, final = settling.settle_time(ends, levels, 5e-9, 1.0)
    assert settle == pytest.approx(math.log(10) * 1e-9, abs=0.1e-9)
    assert final == pytest.approx(10, abs=0.01)
    slower, _ = settling.settle_time(*exponential_track(2e-9), 5e-9, 1.0)
    assert slower == pytest.approx(2 * math.log(10) * 1e-9, abs=0.1e-9)


def test_settle_time_of_a_falling_level():
    ends, levels = exponential_track(1e-9)
    settle, final = settling.settle_time(ends, 20 - levels, 5e-9, 1.0)
    assert settle == pytest.approx(math.log(10) * 1e-9, abs=0.1e-9)
    assert final == pytest.approx(10, abs=0.01)


def test_settle_time_refuses_bad_tracks():
    ends, _ = exponential_track(1e-9)
    with pytest.raises(tones.MeasurementError):
        settling.settle_time(ends, (ends - ends[0]) * IF, 5e-9, 1.0)
    ends, levels = exponential_track(1e-9)
    with pytest.raises(tones.MeasurementError):
        settling.settle_time(ends, levels, 8e-9, 1.0)
    with pytest.raises(tones.MeasurementError):
        settling.settle_time(ends, levels[:-1], 5e-9, 1.0)
    levels[3] = np.nan
    with pytest.raises(tones.MeasurementError):
        settling.settle_time(ends, levels, 5e-9, 1.0)
