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


def source_names(vectors):
    """Noise sources of one .noise run: the totals of two-terminal parts and each HBT source
    once, as ngspice names them without onoise_."""
    names = {name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not names:
        raise MeasurementError("no per-device noise vectors")
    chosen = set()
    for name in names:
        if name.endswith(SUFFIXES) and name.rsplit("_", 1)[0] in names:
            continue
        leaf = name.rsplit(".", 1)[-1]
        if name.startswith("q.") and "_" not in leaf and any(other.startswith(name + "_") for other in names):
            continue
        chosen.add(name)
    return chosen


def device_densities(vectors):
    """{source: density} from one frozen phase's noise vectors (V/sqrt(Hz)) at its first frequency."""
    return {name: float(np.asarray(vectors["onoise_" + name]).ravel()[0]) for name in source_names(vectors)}


def device_spectra(vectors):
    """{source: V^2/Hz at every frequency of the run} from one .noise run's vectors."""
    spectra = {}
    for name in source_names(vectors):
        values = np.abs(np.asarray(vectors["onoise_" + name])).astype(float) ** 2
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise MeasurementError(f"noise vector of {name} is not a finite spectrum")
        spectra[name] = values
    return spectra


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


# BANDS AT THEIR OWN FREQUENCY
# Each frozen phase is a linear circuit: .noise at the quad's bases gives every source's noise
# there at each band's frequency, and an AC run the quad's transfer from the bases to the IF.

def lo_bands(f_lo, f_if, phases):
    """(frequency, harmonic, conjugate, weight) of each band that PHASES frozen phases resolve.

    The IF comes through harmonic 0, the band k f_LO + f_IF through harmonic -k, and the band
    k f_LO - f_IF through harmonic +k with its transfer conjugated, because its negative-frequency
    part is the one that lands on +f_IF. N phases resolve N harmonics, so the two bands of
    k = N/2 share one and count half each."""
    if int(phases) != phases or phases < 2 or phases % 2:
        raise MeasurementError(f"need an even number of frozen phases, not {phases}")
    if not (f_lo > 0 and 0 < f_if < f_lo / 2):
        raise MeasurementError("the IF must lie above 0 and below half the LO frequency")
    bands = [(f_if, 0, False, 1.0)]
    for k in range(1, int(phases) // 2 + 1):
        weight = 0.5 if 2 * k == phases else 1.0
        bands += [(k * f_lo - f_if, k, True, weight), (k * f_lo + f_if, -k, False, weight)]
    return bands


def band_index(bands, frequency):
    for index, band in enumerate(bands):
        if abs(band[0] - frequency) <= 1e-6 * frequency:
            return index
    raise MeasurementError(f"no band at {frequency / 1e9:.4g} GHz")


def at_bands(frequencies, values, bands, what):
    """VALUES at the frequency of each band, from a sweep that must hold every one."""
    frequencies = np.real(np.asarray(frequencies))
    values = np.asarray(values)
    if frequencies.ndim != 1 or values.shape[:1] != frequencies.shape:
        raise MeasurementError(f"{what}: values and frequencies differ in length")
    picked = []
    for frequency, *_ in bands:
        hits = np.flatnonzero(np.abs(frequencies - frequency) <= 1e-6 * frequency)
        if hits.size != 1:
            raise MeasurementError(f"{what} has no point at {frequency / 1e9:.4g} GHz")
        picked.append(values[hits[0]])
    return np.array(picked)


def phase_harmonic(samples, order):
    """Fourier coefficient of ORDER from samples at N phases spread evenly over one period:
    the mean of x_j exp(-j 2 pi ORDER j / N), with the sign of eismixer.model.harmonic."""
    samples = np.asarray(samples, dtype=complex)
    if samples.ndim != 1 or samples.size < 2:
        raise MeasurementError("need samples at two phases or more")
    return complex(np.mean(samples * np.exp(-2j * math.pi * order * np.arange(samples.size) / samples.size)))


def band_densities(quad, input_transfer, base_density, bands):
    """Output density at the IF of one source through each of BANDS, V^2/Hz.

    QUAD holds, a phase, the output over the differential base voltage at the IF. BASE_DENSITY
    (phase x band) is the source's noise at the bases at each band's frequency, V^2/Hz, and
    INPUT_TRANSFER (phase x band) the RF source's transfer to the bases there. The source is
    taken to share that transfer's phase, because every source ahead of the quad reaches the
    bases through the same divider against the pairs' input, which the LO changes."""
    quad = np.asarray(quad, dtype=complex)
    transfer = np.asarray(input_transfer, dtype=complex)
    density = np.asarray(base_density, dtype=float)
    shape = (quad.size, len(bands))
    if quad.ndim != 1 or transfer.shape != shape or density.shape != shape:
        raise MeasurementError(f"need {shape[0]} phases by {shape[1]} bands of transfer and density")
    if not (np.all(np.isfinite(quad)) and np.all(np.isfinite(transfer)) and np.all(np.isfinite(density))):
        raise MeasurementError("transfers and densities must be finite")
    if np.any(transfer == 0) or np.any(density < 0):
        raise MeasurementError("an input transfer is zero or a density negative")
    amplitude = transfer / np.abs(transfer) * np.sqrt(density)
    result = np.zeros(len(bands))
    for index, (_, order, conjugate, weight) in enumerate(bands):
        column = np.conj(amplitude[:, index]) if conjugate else amplitude[:, index]
        result[index] = weight * abs(phase_harmonic(quad * column, order)) ** 2
    return result


def banded_budget(phases, bands, roles, signal_frequency, carried=0.5, agreement=0.05):
    """({group: folded V^2/Hz}, {group: direct V^2/Hz}, signal band V^2/Hz) at the IF output.

    PHASES holds a dict a frozen phase: "output" {source: V^2/Hz at the output at the IF},
    "bases" {source: V^2/Hz at the bases at each of BANDS}, "quad" (output over base voltage at
    the IF) and "input" (bases over the RF source at each band). A source is ahead of the quad
    when its noise at the bases, times the quad, carries at least CARRIED of its output at the
    IF. That part is folded band by band; the rest of its output, and the whole output of every
    other source, is direct. The signal band is the RF source's own fold at SIGNAL_FREQUENCY.
    The RF source must be carried within AGREEMENT, or the runs do not belong together."""
    if len(phases) < 2:
        raise MeasurementError("need two frozen phases or more")
    names = set(phases[0]["output"])
    if not names:
        raise MeasurementError("no noise sources")
    for phase in phases:
        if set(phase["output"]) != names or set(phase["bases"]) != names:
            raise MeasurementError("the phases' output and base runs name different noise sources")
    inputs = [np.asarray(phase["input"], dtype=complex) for phase in phases]
    if any(row.shape != (len(bands),) for row in inputs):
        raise MeasurementError("every phase needs the input transfer at each band")
    quad = np.array([phase["quad"] for phase in phases], dtype=complex)
    transfer = np.array(inputs)
    at_if = [index for index, band in enumerate(bands) if band[1] == 0]
    if len(at_if) != 1:
        raise MeasurementError("the bands must hold the IF once")
    at_if = at_if[0]
    signal = band_index(bands, signal_frequency)

    folded, direct = dict.fromkeys(GROUP_ORDER, 0.0), dict.fromkeys(GROUP_ORDER, 0.0)
    signal_band = 0.0
    for name in names:
        output = np.mean([float(phase["output"][name]) for phase in phases])
        if not (np.isfinite(output) and output >= 0):
            raise MeasurementError(f"{name}: output noise {output} is not a density")
        rows = [np.asarray(phase["bases"][name], dtype=float) for phase in phases]
        if any(row.shape != transfer.shape[1:] for row in rows):
            raise MeasurementError(f"{name}: base noise does not cover every band at every phase")
        density = np.array(rows)
        through_bases = np.mean(np.abs(quad) ** 2 * density[:, at_if])
        group = group_of(name, roles)
        ahead = through_bases >= carried * output
        if group == "RF source":
            if not ahead or abs(through_bases - output) > agreement * output:
                raise MeasurementError(f"{name}: its output noise at the IF ({output:.4g} V^2/Hz) is not "
                                       f"its noise at the bases through the quad ({through_bases:.4g})")
        if ahead:
            bands_out = band_densities(quad, transfer, density, bands)
            folded[group] += bands_out.sum()
            direct[group] += max(output - through_bases, 0.0)
            if group == "RF source":
                signal_band += bands_out[signal]
        else:
            direct[group] += output
    if not signal_band > 0:
        raise MeasurementError("no RF source reaches the signal band")
    return folded, direct, signal_band


def banded_factor(folded, direct, signal_band, pumped_signal):
    """Each group's part of the SSB noise factor.

    The frozen phases switch the pairs harder than the pumped circuit, so they overstate the
    conversion. Noise folded through the bases is converted with the signal and is taken over
    the frozen phases' own SIGNAL_BAND, which cancels that. Direct noise does not pass the
    conversion and is taken over PUMPED_SIGNAL, the source's noise through the transient's gain."""
    if not (signal_band > 0 and pumped_signal > 0 and math.isfinite(signal_band) and math.isfinite(pumped_signal)):
        raise MeasurementError("both signal bands must be positive and finite")
    if set(folded) != set(direct):
        raise MeasurementError("folded and direct noise name different groups")
    values = list(folded.values()) + list(direct.values())
    if any(not (math.isfinite(value) and value >= 0) for value in values):
        raise MeasurementError("every noise part must be a finite, non-negative density")
    return {group: folded[group] / signal_band + direct[group] / pumped_signal for group in folded}


def worse_figure(*figures):
    """The larger noise figure, so that the row is judged by the less flattering estimate."""
    values = [float(value) for value in figures]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"noise figures must be finite numbers, not {figures}")
    return max(values)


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
