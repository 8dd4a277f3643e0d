"""Trim code from the LO leakage phasors at the two end codes."""

import math

from .tones import MeasurementError

LAST_CODE = 31
MIDSCALE = 16        # 10000b, the balanced code after reset


def solve(phasor_low, phasor_high, low=0, high=LAST_CODE):
    """Real code nearest the null of the line through the phasors at codes LOW and HIGH.

    Returns (code rounded into LOW..HIGH, unrounded solution). The unrounded value
    tells whether the null lies outside the DAC's range."""
    if high <= low:
        raise MeasurementError("the end codes must differ")
    for value in (phasor_low, phasor_high):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise MeasurementError("leakage phasor is not finite")
    slope = (phasor_high - phasor_low) / (high - low)
    if abs(slope) == 0:
        raise MeasurementError("the code does not move the leakage")
    exact = low - (phasor_low * slope.conjugate()).real / abs(slope) ** 2
    return int(min(max(round(exact), low), high)), exact
