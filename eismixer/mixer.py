"""Figures of the whole mixer from its transient records."""

import re
from pathlib import Path

import numpy as np

from . import netlist, tones

IF_FREQUENCY = 1.5e9
LO_FREQUENCY = 10.5e9
GRID_PERIOD = 1.0 / 1.5e9     # every tone of interest sits on the 1.5 GHz grid
PORT_RESISTANCE = 100.0


def deck_parameter(deck_text, name):
    match = re.search(rf"^\.param\b.*?\b{name}\s*=\s*(-?[0-9.eE+-]+)", deck_text, re.M | re.I)
    if not match:
        raise ValueError(f"the deck sets no parameter {name}")
    return float(match.group(1))


def whole_window(time):
    """Start and length of the last whole number of grid periods in the record."""
    span = time[-1] - time[0]
    periods = int(np.floor(span / GRID_PERIOD + 1e-6))
    if periods < 1:
        raise tones.MeasurementError(f"record of {span:g} s is shorter than one 1.5 GHz period")
    length = periods * GRID_PERIOD
    return time[-1] - length, length


def differential(record, positive, negative):
    try:
        return record[f"v({positive})"] - record[f"v({negative})"]
    except KeyError as missing:
        raise tones.MeasurementError(f"record lacks {missing}") from None


def output_power_dbm(record, frequency, positive="ifp", negative="ifn"):
    time = record["time"]
    start, length = whole_window(time)
    phasor = tones.tone_phasor(time, differential(record, positive, negative), frequency, start, length)
    return tones.power_dbm(phasor, PORT_RESISTANCE)


def node_voltage(record, node):
    """A node's voltage over the record; an operating point is a record of one point with no time."""
    if node in ("0", "gnd"):
        return np.zeros_like(record["time"] if "time" in record else next(iter(record.values())))
    try:
        return record[f"v({node})"]
    except KeyError:
        raise tones.MeasurementError(f"record lacks v({node})") from None


def vce_extremes(record, devices):
    """(largest V_CE, its device, smallest V_CE, its device) over the record."""
    highest = (-np.inf, None)
    lowest = (np.inf, None)
    for device in netlist.hbts(devices):
        collector, _, emitter = device.nodes[:3]
        vce = node_voltage(record, collector) - node_voltage(record, emitter)
        if vce.max() > highest[0]:
            highest = (float(vce.max()), device.path)
        if vce.min() < lowest[0]:
            lowest = (float(vce.min()), device.path)
    if highest[1] is None:
        raise tones.MeasurementError("no HBT in the netlist")
    return highest[0], highest[1], lowest[0], lowest[1]


def deck_devices(run_dir, root="."):
    deck = Path(run_dir) / "run.sp"
    return netlist.flatten(netlist.read_files([deck], root=root))
