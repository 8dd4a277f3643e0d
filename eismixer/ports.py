"""Port impedance and return loss from voltage and current phasors."""

import math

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
