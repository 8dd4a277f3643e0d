"""Lumped RF input match on a measured core impedance: series C a line, shunt L and padding R a half."""

import cmath
import math

from .tones import MeasurementError

SOURCE = 50.0                 # a half of the 100 ohm differential source


def check_inputs(core, frequency, values):
    try:
        core = complex(core)
    except TypeError as exc:
        raise MeasurementError("core impedance missing") from exc
    if not cmath.isfinite(core) or core.real <= 0:
        raise MeasurementError(f"core impedance {core} is not a finite passive load")
    if frequency <= 0:
        raise MeasurementError("frequency must be positive")
    for name, value in values.items():
        if not (value > 0 and math.isfinite(value)):
            raise MeasurementError(f"{name} must be positive and finite, not {value}")
    return core


def half_impedance(core, frequency, series_c, shunt_l, padding, q=10.0, q_frequency=12e9, node_c=0.0):
    """Impedance of one half at the pin: SERIES_C in the line, then at the core's node SHUNT_L
    (series loss 2 pi q_frequency L / q, as ind_q10) and PADDING to ground, NODE_C of wiring,
    and half of the differential CORE impedance."""
    core = check_inputs(core, frequency, dict(series_c=series_c, shunt_l=shunt_l, padding=padding, q=q))
    omega = 2 * math.pi * frequency
    inductor = 2 * math.pi * q_frequency * shunt_l / q + 1j * omega * shunt_l
    node = 2 / core + 1 / inductor + 1 / padding + 1j * omega * node_c
    return 1 / (1j * omega * series_c) + 1 / node


def return_loss_db(core, frequency, series_c, shunt_l, padding, **options):
    """Return loss into the 100 ohm differential source of the matched port."""
    impedance = half_impedance(core, frequency, series_c, shunt_l, padding, **options)
    reflection = abs((impedance - SOURCE) / (impedance + SOURCE))
    return math.inf if reflection == 0 else -20 * math.log10(reflection)


def step_up_db(core, frequency, series_c, shunt_l, padding, **options):
    """Voltage at the core's node with the match over that of the core on the source directly."""
    core = check_inputs(core, frequency, {})
    impedance = half_impedance(core, frequency, series_c, shunt_l, padding, **options)
    omega = 2 * math.pi * frequency
    node = impedance - 1 / (1j * omega * series_c)
    matched = node / (impedance + SOURCE)
    direct = (core / 2) / (core / 2 + SOURCE)
    return 20 * math.log10(abs(matched / direct))


def loaded_q(core, frequency, shunt_l, padding, q=10.0, q_frequency=12e9, node_c=0.0):
    """Q of the node with the source's share matched in: susceptance of the core's capacitance
    and the inductor over the node's whole conductance, twice the unloaded."""
    core = check_inputs(core, frequency, dict(shunt_l=shunt_l, padding=padding, q=q))
    omega = 2 * math.pi * frequency
    inductor = 2 * math.pi * q_frequency * shunt_l / q + 1j * omega * shunt_l
    conductance = (2 / core).real + (1 / inductor).real + 1 / padding
    return abs((1 / inductor).imag) / (2 * conductance)


def without_match(top):
    """The top level's text without its RF MATCH block, the core's RF pins moved back onto
    RFP and RFN: the voltage-driven input that the match is centred on."""
    lines = top.splitlines()
    if lines.count("* RF MATCH") != 1:
        raise MeasurementError("the top level has no single RF MATCH block")
    start = lines.index("* RF MATCH")
    try:
        end = lines.index("", start)
    except ValueError:
        raise MeasurementError("the RF MATCH block does not end in a blank line") from None
    core = [index for index, line in enumerate(lines) if line.startswith("xcore ")]
    if len(core) != 1 or lines[core[0]].count(" rf_bp rf_bn ") != 1:
        raise MeasurementError("the core's RF pins are not on rf_bp and rf_bn")
    lines[core[0]] = lines[core[0]].replace(" rf_bp rf_bn ", " RFP RFN ")
    bare = lines[:start] + lines[end + 1:]
    if any(" rf_bp" in line or " rf_bn" in line for line in bare):
        raise MeasurementError("rf_bp or rf_bn is used outside the RF MATCH block")
    return "\n".join(bare) + "\n"
