"""Behavioural model of the mixer: conversion gain, LO leakage against trim code and IIP3."""

import math
from dataclasses import dataclass

import numpy as np

from .tones import MeasurementError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SOURCE_RESISTANCE = 100.0       # RF source, differential
LOAD_RESISTANCE = 100.0         # IF load, differential


def _finite_record(*arrays):
    arrays = [np.asarray(a) for a in arrays]
    shape = arrays[0].shape
    if arrays[0].ndim != 1 or any(a.shape != shape for a in arrays):
        raise MeasurementError("records must be 1-D and of equal length")
    for a in arrays:
        if not np.all(np.isfinite(a)):
            raise MeasurementError("record holds NaN or infinity")
    return arrays


# HARMONICS OF ONE PERIOD

def harmonic(times, values, period, order):
    """Complex Fourier coefficient of ORDER over one period (times span it, end included).

    Order 0 is the mean; order k > 0 is (1/T) * integral of x(t) exp(-j k w t), so a cosine
    of amplitude A gives A/2."""
    times, values = _finite_record(times, values)
    if times.size < 8 or np.any(np.diff(times) <= 0):
        raise MeasurementError("a period needs at least 8 increasing samples")
    if abs((times[-1] - times[0]) - period) > 1e-3 * period:
        raise MeasurementError(f"samples span {times[-1] - times[0]:.4g} s, not one period of {period:.4g} s")
    count = 512
    grid = times[0] + period * np.arange(count) / count
    samples = np.interp(grid, times, values)
    return complex(np.mean(samples * np.exp(-2j * math.pi * order * (grid - times[0]) / period)))


# RF PAIRS

@dataclass
class PairTable:
    """Differential transconductance of one RF pair against the pair's collector current."""
    current: np.ndarray          # A, increasing
    transconductance: np.ndarray # S, d(i_c+ - i_c-)/d(v_b+ - v_b-)

    def __post_init__(self):
        self.current, self.transconductance = _finite_record(self.current, self.transconductance)
        if self.current.size < 4 or self.current[0] <= 0 or np.any(np.diff(self.current) <= 0):
            raise MeasurementError("a pair table needs at least 4 points of positive, increasing current")

    def __call__(self, current):
        current = np.asarray(current, dtype=float)
        if np.any(current > self.current[-1] * 1.001):
            raise MeasurementError(f"pair current {current.max() * 1e3:.2f} mA beyond the table's "
                                   f"{self.current[-1] * 1e3:.2f} mA")
        # a pair without current has no transconductance
        return np.interp(np.clip(current, 0, None), np.r_[0.0, self.current], np.r_[0.0, self.transconductance])


def degenerated_transconductance(current, emitter_resistance, temperature_c):
    """Ideal differential pair with emitter resistors: 1 / (2 V_T / I + R_E)."""
    thermal = BOLTZMANN * (temperature_c + 273.15) / CHARGE
    current = np.asarray(current, dtype=float)
    return current / (2 * thermal + current * emitter_resistance)


def quad_transconductance(pair_a, pair_b, current_a, current_b):
    """Transconductance of the quad from the bases to the IF current at each instant.

    Pair A (fed by LO+) drives IFP with its RFP transistor and pair B drives IFN with it,
    so the quad's IF current is the difference of the two pairs' transconductances."""
    return pair_a(current_a) - pair_b(current_b)


# CONVERSION GAIN

@dataclass
class GainParameters:
    conversion_transconductance: complex   # first LO harmonic of the quad's transconductance times the base transfer, S
    input_impedance: complex               # at the RF pins, differential, LO-period average, ohm
    load_share: float                      # share of the quad's IF current that reaches R_L
    transimpedance: complex                # R_L with its capacitance, through the buffer into 100 ohm, ohm


def input_divider(input_impedance, source_resistance=SOURCE_RESISTANCE):
    """Differential pin voltage over the source's open-circuit voltage."""
    return input_impedance / (input_impedance + source_resistance)


def voltage_conversion(parameters):
    """IF output amplitude over the RF source's open-circuit amplitude."""
    return (abs(input_divider(parameters.input_impedance)) * abs(parameters.conversion_transconductance)
            * parameters.load_share * abs(parameters.transimpedance))


def available_gain_db(voltage_ratio, source_resistance=SOURCE_RESISTANCE, load_resistance=LOAD_RESISTANCE):
    """Power into the load over the power available from the source, in dB."""
    if not voltage_ratio > 0:
        raise MeasurementError("voltage conversion must be positive")
    delivered = voltage_ratio ** 2 / (2 * load_resistance)
    available = 1 / (8 * source_resistance)
    return 10 * math.log10(delivered / available)


def conversion_gain_db(parameters):
    return available_gain_db(voltage_conversion(parameters))


# LO LEAKAGE AGAINST TRIM CODE

@dataclass
class LeakageLine:
    """Leakage phasor linear in the trim code, through the phasors at two end codes."""
    phasor_low: complex
    phasor_high: complex
    low: int = 0
    high: int = 31

    def __post_init__(self):
        if self.high <= self.low:
            raise MeasurementError("the end codes must differ")
        for value in (self.phasor_low, self.phasor_high):
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise MeasurementError("leakage phasor is not finite")
        if self.phasor_high == self.phasor_low:
            raise MeasurementError("the code does not move the leakage")

    @property
    def slope(self):
        return (self.phasor_high - self.phasor_low) / (self.high - self.low)

    def __call__(self, code):
        return self.phasor_low + self.slope * (np.asarray(code, dtype=float) - self.low)

    def null_code(self):
        """Real code at which the line comes closest to zero."""
        slope = self.slope
        return self.low - (self.phasor_low * slope.conjugate()).real / abs(slope) ** 2

    def residual(self):
        """Leakage left at the null: the line's distance from zero."""
        return abs(self(self.null_code()))


# IIP3 FROM A COMPRESSION RUN

@dataclass
class CompressionFit:
    coefficients: tuple    # c1, c3, c5 of the fundamental: y = c1 x + c3 x^3 + c5 x^5
    residual: float        # RMS misfit over RMS output
    points: int

    @property
    def odd_polynomial(self):
        """a1, a3, a5 of the memoryless polynomial behind the describing function."""
        c1, c3, c5 = self.coefficients
        return c1, c3 * 4 / 3, c5 * 8 / 5


def fit_compression(amplitudes, outputs, least_points=5):
    """Fit the fundamental output of a single-tone staircase with c1 x + c3 x^3 + c5 x^5.

    AMPLITUDES are the RF source's open-circuit amplitudes, OUTPUTS the IF amplitudes
    in phase with the small-signal output (negative where the output has turned over)."""
    x, y = _finite_record(np.asarray(amplitudes, dtype=float), np.asarray(outputs, dtype=float))
    if x.size < least_points:
        raise MeasurementError(f"{x.size} points cannot carry a fifth-order fit with a residual "
                               f"(at least {least_points})")
    if np.any(x <= 0):
        raise MeasurementError("input amplitudes must be positive")
    if np.unique(x).size != x.size:
        raise MeasurementError("input amplitudes repeat")
    order = np.argsort(x)
    x, y = x[order], y[order]
    scale = x[-1]
    basis = np.column_stack([x / scale, (x / scale) ** 3, (x / scale) ** 5])
    solution, *_ = np.linalg.lstsq(basis, y, rcond=None)
    misfit = y - basis @ solution
    residual = float(np.sqrt(np.mean(misfit ** 2)) / np.sqrt(np.mean(y ** 2)))
    c1, c3, c5 = solution[0] / scale, solution[1] / scale ** 3, solution[2] / scale ** 5
    return CompressionFit((float(c1), float(c3), float(c5)), residual, int(x.size))


def iip3_dbm(fit, source_resistance=SOURCE_RESISTANCE):
    """Two-tone input intercept (available power per tone) from a1 and a3 of the fit.

    Each tone's open-circuit amplitude at the intercept is sqrt(4/3 |a1/a3|). An expansive
    a3 (same sign as a1) has no compressive intercept and fails."""
    a1, a3, _ = fit.odd_polynomial
    if not a1 > 0:
        raise MeasurementError("the fit's linear term is not positive")
    if a3 >= 0:
        raise MeasurementError(f"expansive third-order term (a3/a1 = {a3 / a1:.3g} V^-2): no intercept")
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (8 * source_resistance) / 1e-3)


# PAIR BALANCE

def imbalance_pct(first, second):
    """Difference of two positive figures over their mean, in percent; the same either way round."""
    if not (first > 0 and second > 0 and math.isfinite(first) and math.isfinite(second)):
        raise MeasurementError("both figures must be positive and finite")
    return 200 * abs(first - second) / (first + second)
