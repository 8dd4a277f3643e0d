"""SSB noise figure from frozen-phase output noise and the pumped conversion gain."""

import math
import re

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


# SOURCE GROUPS
# first match wins; a device path is the ngspice noise vector's name without onoise_ and its
# device prefix (q., n., r.), and an HBT's own sources are split into ohmic and shot parts
GROUPS = (
    ("RF source", r"^(rrfp|rrfn)$"),
    ("IF load", r"^rload$"),
    ("R_B", r"^xdut\.xcore\.xrb[12]\."),
    ("quad, ohmic", r"^xdut\.xcore\.xq[3-6]\.q\w+_(rb|rbi|rbp|re|rs|rc|rci)$"),
    ("quad, shot", r"^xdut\.xcore\.xq[3-6]\."),
    ("R_E", r"^xdut\.xcore\.xre[3-6]\."),
    ("LO pair and tail", r"^xdut\.xcore\.x(q[12]|rel[12]|rbl[12]|qt[12]|rt[12])\."),
    ("cascodes", r"^xdut\.xcore\.xq(7|8|9|10|11|12|13|14)[a-e]\."),
    ("R_L", r"^xdut\.xcore\.xrl[12]\."),
    ("IF buffer", r"^xdut\.xbuffer\."),
    ("LO balun and source", r"^(xdut\.xbalun\.|rlop$|rlon$)"),
    ("bias", r"^xdut\.xbias\."),
    ("trim DAC", r"^xdut\.xdac\."),
)
SUFFIXES = ("_1overf", "_thermal", "_body", "_end")


def device_densities(vectors):
    """{device or HBT source: density} from one frozen phase's noise vectors (V/sqrt(Hz)),
    the totals of two-terminal parts and each HBT source once."""
    names = {name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not names:
        raise MeasurementError("no per-device noise vectors")
    parts = {}
    for name in names:
        bare = re.sub(r"^[a-z]\.", "", name)
        if name.endswith(SUFFIXES) and name.rsplit("_", 1)[0] in names:
            continue
        hbt_total = "_" not in bare.rsplit(".", 1)[-1] and any(other.startswith(name + "_") for other in names)
        if hbt_total and bare.rsplit(".", 1)[-1].startswith("q"):
            continue
        parts[bare] = float(np.asarray(vectors["onoise_" + name]).ravel()[0])
    return parts


def source_shares(phases, total_key="onoise_spectrum", tolerance=0.02):
    """Each group's share of the phase-averaged output noise power, from one dict of noise
    vectors a phase. The parts must add up to the simulator's total within TOLERANCE."""
    if len(phases) < 1:
        raise MeasurementError("no frozen phase")
    totals = []
    sums = dict.fromkeys([label for label, _ in GROUPS] + ["other"], 0.0)
    for vectors in phases:
        if total_key not in vectors:
            raise MeasurementError(f"phase lacks {total_key}")
        total = float(np.asarray(vectors[total_key]).ravel()[0]) ** 2
        parts = device_densities(vectors)
        added = sum(value ** 2 for value in parts.values())
        if not np.isfinite(added) or abs(added - total) > tolerance * total:
            raise MeasurementError(f"device noise adds up to {added:.4g} V^2/Hz against a total of {total:.4g}")
        for path, value in parts.items():
            label = next((label for label, pattern in GROUPS if re.search(pattern, path)), "other")
            sums[label] += value ** 2
        totals.append(total)
    whole = sum(totals)
    return {label: value / whole for label, value in sums.items()}
