"""SSB noise figure from frozen-phase output noise and the pumped conversion gain."""

import math

import numpy as np

from .tones import MeasurementError

BOLTZMANN = 1.380649e-23


def ssb_noise_figure_db(output_densities, conversion_voltage_gain, source_resistance, temperature_c):
    """Noise figure from output noise densities (V/sqrt(Hz)) at each frozen LO phase.

    The phase-averaged output noise power is referred to the source resistance's own
    noise carried to the output by the signal-band conversion gain (IF amplitude over
    the source's open-circuit RF amplitude), so image-band noise counts as added noise."""
    densities = np.asarray(output_densities, dtype=float)
    if densities.ndim != 1 or densities.size < 2:
        raise MeasurementError("need the output noise of at least two LO phases")
    if not np.all(np.isfinite(densities)) or np.any(densities <= 0):
        raise MeasurementError("output noise densities must be positive numbers")
    if not conversion_voltage_gain > 0 or not source_resistance > 0:
        raise MeasurementError("gain and source resistance must be positive")
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise MeasurementError("temperature below absolute zero")
    output = np.mean(densities ** 2)
    source = 4.0 * BOLTZMANN * kelvin * source_resistance * conversion_voltage_gain ** 2
    return 10.0 * math.log10(output / source)
