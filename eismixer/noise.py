"""SSB noise figure from frozen-phase output noise and the pumped conversion gain."""

import math
import re

import numpy as np

from . import netlist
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
# Core devices are told apart by the nets they touch, which the layout keeps (device names
# do not survive extraction); the other blocks by their instance.
BLOCKS = (
    ("RF source", r"^(rrfp|rrfn)$"),
    ("IF load", r"^rload$"),
    ("IF buffer", r"^xdut\.xbuffer\."),
    ("LO balun and source", r"^(xdut\.xbalun\.|rlop$|rlon$)"),
    ("bias", r"^xdut\.xbias\."),
    ("trim DAC", r"^xdut\.xdac\."),
)
CORE = "xdut.xcore."
OHMIC = ("_rb", "_rbi", "_rbp", "_re", "_rs", "_rc", "_rci")
SUFFIXES = ("_1overf", "_thermal", "_body", "_end")


def _resistor_ends(resistors, start):
    """Named nets at the ends of the chain of resistors through START's device, walking
    through unnamed nets (net_...) that extraction leaves inside a split resistor."""
    ends, seen, stack = set(), set(), [start]
    while stack:
        device = stack.pop()
        if device.path in seen:
            continue
        seen.add(device.path)
        for node in device.nodes[:2]:
            if node.startswith("net_"):
                stack += [other for other in resistors if node in other.nodes[:2]]
            else:
                ends.add(node)
    return ends


def core_roles(lines, core="mixer_core"):
    """{device path below the core instance: group} from a deck's logical lines."""
    subckts = netlist.parse_subckts(lines)
    if core not in subckts:
        raise MeasurementError(f"the deck defines no {core}")
    pins = subckts[core].pins
    devices = netlist.flatten(lines + [f"xcore {' '.join(pins)} {core}"], top_instances={"xcore"})
    local = [netlist.Device(d.path.removeprefix("xcore."), d.model,
                            tuple(n.removeprefix("xcore.") for n in d.nodes), d.params) for d in devices]
    resistors = [d for d in local if d.model == "rsil"]
    roles = {}
    for device in local:
        nodes = set(device.nodes)
        if device.model == "npn13g2":
            emitter = device.nodes[2]
            if re.fullmatch(r"em\d", emitter):
                roles[device.path] = "quad"
            elif re.fullmatch(r"col\d", emitter):
                roles[device.path] = "cascodes"
            else:
                roles[device.path] = "LO pair and tail"
        elif device.model == "rsil":
            ends = _resistor_ends(resistors, device)
            if "vb_rf" in ends:
                roles[device.path] = "R_B"
            elif any(re.fullmatch(r"em\d", node) for node in ends):
                roles[device.path] = "R_E"
            elif ends & {"ifp", "ifn"}:
                roles[device.path] = "R_L"
            else:
                roles[device.path] = "LO pair and tail"
        elif nodes and device.model not in ("c",):
            roles[device.path] = "core, other"
    return roles


def group_of(name, roles):
    """Group of one noise source: NAME is the ngspice vector name without onoise_."""
    bare = re.sub(r"^[a-z]\.", "", name)
    if bare.startswith(CORE):
        device = bare[len(CORE):].split(".")[0]
        role = roles.get(device, "core, other")
        if role == "quad":
            return "quad, ohmic" if bare.endswith(OHMIC) else "quad, shot"
        return role
    return next((label for label, pattern in BLOCKS if re.search(pattern, bare)), "other")


def device_densities(vectors):
    """{source: density} from one frozen phase's noise vectors (V/sqrt(Hz)): the totals of
    two-terminal parts and each HBT source once."""
    names = {name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not names:
        raise MeasurementError("no per-device noise vectors")
    parts = {}
    for name in names:
        if name.endswith(SUFFIXES) and name.rsplit("_", 1)[0] in names:
            continue
        leaf = name.rsplit(".", 1)[-1]
        if name.startswith("q.") and "_" not in leaf and any(other.startswith(name + "_") for other in names):
            continue
        parts[name] = float(np.asarray(vectors["onoise_" + name]).ravel()[0])
    return parts


GROUP_ORDER = ("RF source", "R_B", "quad, ohmic", "quad, shot", "R_E", "LO pair and tail", "cascodes", "R_L",
               "core, other", "IF buffer", "IF load", "LO balun and source", "bias", "trim DAC", "other")


def source_shares(phases, roles, total_key="onoise_spectrum", tolerance=0.02):
    """Each group's share of the phase-averaged output noise power, from one dict of noise
    vectors a phase. The parts must add up to the simulator's total within TOLERANCE."""
    if len(phases) < 1:
        raise MeasurementError("no frozen phase")
    sums = dict.fromkeys(GROUP_ORDER, 0.0)
    whole = 0.0
    for vectors in phases:
        if total_key not in vectors:
            raise MeasurementError(f"phase lacks {total_key}")
        total = float(np.asarray(vectors[total_key]).ravel()[0]) ** 2
        parts = device_densities(vectors)
        added = sum(value ** 2 for value in parts.values())
        if not np.isfinite(added) or abs(added - total) > tolerance * total:
            raise MeasurementError(f"device noise adds up to {added:.4g} V^2/Hz against a total of {total:.4g}")
        for name, value in parts.items():
            sums[group_of(name, roles)] += value ** 2
        whole += total
    return {label: value / whole for label, value in sums.items()}


# BENCH REPORT

def read_report(text):
    """(nf_ssb_db, conversion voltage gain, available gain in dB, {group slug: share in %})
    from the noise bench post script's output."""
    figures = re.findall(r"^nf_ssb_db = (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", text, flags=re.M)
    gains = re.findall(r"^conversion voltage gain ([0-9.]+(?:e[-+]?\d+)?) \((-?[0-9.]+) dB available\)\s*$",
                       text, flags=re.M)
    if len(figures) != 1 or len(gains) != 1:
        raise MeasurementError(f"noise report holds {len(figures)} noise figures and {len(gains)} gains, not one each")
    shares = {}
    for slug, value in re.findall(r"^share_([a-z0-9_]+)_pct = (-?[0-9.]+)\s*$", text, flags=re.M):
        if slug in shares:
            raise MeasurementError(f"noise report gives share {slug} twice")
        shares[slug] = float(value)
    if not shares or abs(sum(shares.values()) - 100.0) > 3.0:
        raise MeasurementError(f"noise report shares add up to {sum(shares.values()):.1f} %, not 100 %")
    return float(figures[0]), float(gains[0][0]), float(gains[0][1]), shares
