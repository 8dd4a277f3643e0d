"""Port impedance and return loss from voltage and current phasors."""

import math

from . import tones
from .tones import MeasurementError


def return_loss_db(voltage, current, reference):
    """Return loss of a port with complex VOLTAGE across it and CURRENT into it."""
    if current == 0:
        raise MeasurementError("no current into the port")
    impedance = voltage / current
    reflection = abs((impedance - reference) / (impedance + reference))
    if not math.isfinite(reflection):
        raise MeasurementError("port impedance is not finite")
    if reflection == 0:
        return math.inf
    return -20.0 * math.log10(reflection)


def parallel_rc(voltage, current, frequency):
    """Port admittance CURRENT / VOLTAGE at FREQUENCY as a resistance in parallel with a capacitance.

    An inductive port gives a negative capacitance and an active one a negative resistance."""
    try:
        voltage = complex(voltage)
        current = complex(current)
    except TypeError as exc:
        raise MeasurementError("port phasor missing") from exc
    if not (math.isfinite(abs(voltage)) and math.isfinite(abs(current))):
        raise MeasurementError("port phasor is not finite")
    if voltage == 0 or current == 0:
        raise MeasurementError("no voltage across or no current into the port")
    if frequency <= 0:
        raise MeasurementError("frequency must be positive")
    admittance = current / voltage
    if admittance.real == 0:
        raise MeasurementError("port has no conductance")
    return 1.0 / admittance.real, admittance.imag / (2.0 * math.pi * frequency)


def tone_port(time, voltage, current, frequency, start, length, reference):
    """Return loss into REFERENCE and the port as (R, C) in parallel, from the VOLTAGE across
    and the CURRENT into a port, at FREQUENCY over a window of whole periods."""
    voltage = tones.tone_phasor(time, voltage, frequency, start, length)
    current = tones.tone_phasor(time, current, frequency, start, length)
    resistance, capacitance = parallel_rc(voltage, current, frequency)
    return return_loss_db(voltage, current, reference), resistance, capacitance
