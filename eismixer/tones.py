"""Tone phasors and powers from transient waveforms, taken over whole periods."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def tone_phasor(time, values, frequency, start, length, points_per_period=64):
    """Complex peak amplitude of the tone at FREQUENCY in a window of LENGTH from START.

    The window must hold a whole number of periods of the tone and lie inside the
    record. The waveform is resampled uniformly (the simulator's steps are not) and
    projected on exp(j w t), so a cosine of amplitude A at phase 0 gives A."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 4:
        raise MeasurementError("time and values must be equal 1-D records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("record holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")
    if frequency <= 0 or length <= 0:
        raise MeasurementError("frequency and window length must be positive")
    periods = frequency * length
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasurementError(f"window holds {periods:.6f} periods of {frequency:g} Hz, not a whole number")
    stop = start + length
    slack = 1e-6 * length
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(f"window {start:g}..{stop:g} s lies outside the record {time[0]:g}..{time[-1]:g} s")

    count = int(round(periods)) * points_per_period
    grid = start + length * np.arange(count) / count
    samples = np.interp(grid, time, values)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * (grid - start)))


def power_dbm(amplitude, resistance):
    """Power of a sine of peak AMPLITUDE (volts) across RESISTANCE, in dBm."""
    power = abs(amplitude) ** 2 / (2.0 * resistance)
    if power <= 0:
        return -math.inf
    return 10.0 * math.log10(power / 1e-3)


def available_amplitude(power_dbm_value, resistance):
    """Open-circuit peak voltage of a source of RESISTANCE that makes POWER_DBM available."""
    return math.sqrt(8.0 * resistance * 1e-3 * 10.0 ** (power_dbm_value / 10.0))


def two_tone_iip3(power_dbm_value, fundamentals_dbm, thirds_dbm):
    """Input intercept of one tone, in dBm, from a two-tone run at POWER_DBM_VALUE a tone.

    FUNDAMENTALS_DBM are the two wanted outputs and THIRDS_DBM the two third-order products
    (2 f1 - f2 and 2 f2 - f1), all at the output. The fundamentals are averaged and the
    larger product is taken, so that the figure is the worse side's."""
    values = [np.asarray(v, dtype=float) for v in (power_dbm_value, fundamentals_dbm, thirds_dbm)]
    power, fundamentals, thirds = values
    if power.ndim != 0 or fundamentals.shape != (2,) or thirds.shape != (2,):
        raise MeasurementError("a two-tone run needs one input level, two fundamentals and two products")
    if not all(np.all(np.isfinite(v)) for v in values):
        raise MeasurementError("two-tone levels hold NaN or infinity")
    fundamental, third = float(np.mean(fundamentals)), float(np.max(thirds))
    if third >= fundamental:
        raise MeasurementError(f"third-order product {third:.2f} dBm is not below the fundamental "
                               f"{fundamental:.2f} dBm")
    return float(power) + (fundamental - third) / 2


def product_slope(powers_dbm, thirds_dbm):
    """Rise of the third-order products in dB per dB of input between two two-tone runs.

    POWERS_DBM are the two input levels a tone and THIRDS_DBM the two runs' pairs of
    products; each run's larger product is taken, as two_tone_iip3 takes it. A true
    third-order intercept reads 3."""
    powers = np.asarray(powers_dbm, dtype=float)
    thirds = np.asarray(thirds_dbm, dtype=float)
    if powers.shape != (2,) or thirds.shape != (2, 2):
        raise MeasurementError("a slope needs two input levels, each with two products")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(thirds))):
        raise MeasurementError("two-tone levels hold NaN or infinity")
    if powers[0] == powers[1]:
        raise MeasurementError("the two runs share one input level")
    worst = thirds.max(axis=1)
    return float((worst[1] - worst[0]) / (powers[1] - powers[0]))
