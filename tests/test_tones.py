import math

import numpy as np
import pytest

from eismixer import tones


def record(amplitude, frequency, phase=0.0, span=4e-9, step=0.5e-12, offset=0.0):
    time = np.arange(0.0, span + step / 2, step)
    return time, offset + amplitude * np.cos(2 * math.pi * frequency * time + phase)


def test_amplitude_and_phase_of_a_known_tone():
    time, values = record(0.25, 1.5e9, phase=0.7, offset=1.2)
    phasor = tones.tone_phasor(time, values, 1.5e9, 0.0, 2 / 1.5e9)
    assert abs(phasor) == pytest.approx(0.25, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-3)


def test_neighbour_tone_on_the_grid_does_not_leak():
    time, values = record(1.0, 10.5e9)
    _, other = record(0.01, 1.5e9)
    phasor = tones.tone_phasor(time, values + other, 1.5e9, 0.0, 4 / 1.5e9)
    assert abs(phasor) == pytest.approx(0.01, rel=1e-2)


def test_sign_of_a_negated_tone():
    time, values = record(0.1, 12e9)
    positive = tones.tone_phasor(time, values, 12e9, 1e-9, 2 / 1.5e9)
    negative = tones.tone_phasor(time, -values, 12e9, 1e-9, 2 / 1.5e9)
    assert positive == pytest.approx(-negative, rel=1e-9)


def test_power_of_a_sine_into_100_ohm():
    # 0.1 V peak into 100 ohm is 50 uW, -13.01 dBm
    assert tones.power_dbm(0.1, 100.0) == pytest.approx(-13.0103, abs=1e-3)
    assert tones.power_dbm(0.2, 100.0) - tones.power_dbm(0.1, 100.0) == pytest.approx(6.0206, abs=1e-3)


def test_available_amplitude_round_trip():
    # a matched load sees half the open-circuit voltage
    amplitude = tones.available_amplitude(-30.0, 100.0)
    assert tones.power_dbm(amplitude / 2, 100.0) == pytest.approx(-30.0, abs=1e-9)


def test_window_of_a_partial_period_fails():
    time, values = record(1.0, 1.5e9)
    with pytest.raises(tones.MeasurementError):
        tones.tone_phasor(time, values, 1.5e9, 0.0, 1.5 / 1.5e9)


def test_window_outside_the_record_fails():
    time, values = record(1.0, 1.5e9, span=1e-9)
    with pytest.raises(tones.MeasurementError):
        tones.tone_phasor(time, values, 1.5e9, 0.0, 2 / 1.5e9)


def test_garbled_records_fail():
    time, values = record(1.0, 1.5e9)
    bad = values.copy()
    bad[10] = np.nan
    with pytest.raises(tones.MeasurementError):
        tones.tone_phasor(time, bad, 1.5e9, 0.0, 2 / 1.5e9)
    with pytest.raises(tones.MeasurementError):
        tones.tone_phasor(time[::-1], values, 1.5e9, 0.0, 2 / 1.5e9)
    with pytest.raises(tones.MeasurementError):
        tones.tone_phasor(time[:-1], values, 1.5e9, 0.0, 2 / 1.5e9)


# TWO-TONE INTERCEPT

def test_two_tone_intercept_by_hand():
    # 40 dB between fundamental and product at -25 dBm a tone: intercept 20 dB above
    assert tones.two_tone_iip3(-25.0, (-19.0, -19.0), (-59.0, -59.0)) == pytest.approx(-5.0)
    assert tones.two_tone_iip3(-20.0, (-14.0, -14.0), (-44.0, -44.0)) == pytest.approx(-5.0)


def test_two_tone_takes_the_larger_product_either_way_round():
    assert tones.two_tone_iip3(-25.0, (-19.0, -19.0), (-59.0, -69.0)) == pytest.approx(-5.0)
    assert tones.two_tone_iip3(-25.0, (-19.0, -19.0), (-69.0, -59.0)) == pytest.approx(-5.0)
    assert tones.two_tone_iip3(-25.0, (-18.0, -20.0), (-59.0, -61.0)) == pytest.approx(-5.0)
    assert tones.two_tone_iip3(-25.0, (-20.0, -18.0), (-61.0, -59.0)) == pytest.approx(-5.0)


def test_two_tone_missing_or_garbled_levels_fail():
    with pytest.raises(tones.MeasurementError):
        tones.two_tone_iip3(-25.0, (-19.0, -19.0), (-59.0,))
    with pytest.raises(tones.MeasurementError):
        tones.two_tone_iip3(-25.0, (-19.0, math.nan), (-59.0, -60.0))
    with pytest.raises(tones.MeasurementError):
        tones.two_tone_iip3(-25.0, (-19.0, -19.0), (-math.inf, -60.0))
    with pytest.raises(tones.MeasurementError):
        tones.two_tone_iip3(-25.0, (-19.0, -19.0), (-10.0, -60.0))
    with pytest.raises(tones.MeasurementError):
        tones.two_tone_iip3((-25.0, -20.0), (-19.0, -19.0), (-59.0, -60.0))


# SLOPE OF THE PRODUCTS

def test_product_slope_by_hand():
    # products 15 dB up for 5 dB more drive: a true third-order product
    assert tones.product_slope((-35.0, -30.0), ((-95.0, -96.0), (-80.0, -81.0))) == pytest.approx(3.0)
    # 1.5 dB/dB is half of it, and a falling product reads negative
    assert tones.product_slope((-35.0, -30.0), ((-95.0, -95.0), (-87.5, -88.0))) == pytest.approx(1.5)
    assert tones.product_slope((-35.0, -30.0), ((-80.0, -80.0), (-95.0, -95.0))) == pytest.approx(-3.0)


def test_product_slope_either_order_and_larger_product():
    forward = tones.product_slope((-35.0, -30.0), ((-95.0, -99.0), (-80.0, -90.0)))
    backward = tones.product_slope((-30.0, -35.0), ((-90.0, -80.0), (-99.0, -95.0)))
    assert forward == pytest.approx(3.0)
    assert backward == pytest.approx(3.0)


def test_product_slope_missing_or_garbled_fails():
    with pytest.raises(tones.MeasurementError):
        tones.product_slope((-35.0,), ((-95.0, -96.0),))
    with pytest.raises(tones.MeasurementError):
        tones.product_slope((-35.0, -30.0), ((-95.0, math.nan), (-80.0, -81.0)))
    with pytest.raises(tones.MeasurementError):
        tones.product_slope((-35.0, -35.0), ((-95.0, -96.0), (-80.0, -81.0)))
    with pytest.raises(tones.MeasurementError):
        tones.product_slope((-35.0, -30.0), (-95.0, -80.0))
