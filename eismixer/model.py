"""Behavioural model of the mixer: conversion gain, LO leakage against trim code, IIP3 and the noise figure."""

import math
from dataclasses import dataclass

import numpy as np

from .tones import MeasurementError, power_dbm, two_tone_iip3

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

FIT_ORDER = 11           # highest odd power of the staircase fit


def describing_factor(power):
    """Fundamental that x^POWER gives for x = A cos, over A^POWER: C(n, (n-1)/2) / 2^(n-1)."""
    if power < 1 or power % 2 == 0:
        raise MeasurementError(f"no describing factor for the power {power}, which is not odd")
    return math.comb(power, (power - 1) // 2) / 2 ** (power - 1)


@dataclass
class CompressionFit:
    coefficients: tuple    # c1, c3, c5, ... of the fundamental: y = c1 x + c3 x^3 + c5 x^5 + ...
    residual: float        # RMS of the steps' relative misfit
    points: int

    @property
    def odd_polynomial(self):
        """a1, a3, a5, ... of the memoryless polynomial behind the describing function."""
        return tuple(c / describing_factor(2 * k + 1) for k, c in enumerate(self.coefficients))

    def __call__(self, amplitudes):
        x = np.asarray(amplitudes, dtype=float)
        return sum(c * x ** (2 * k + 1) for k, c in enumerate(self.coefficients))


def fit_compression(amplitudes, outputs, order=FIT_ORDER):
    """Fit the fundamental output of a single-tone staircase with c1 x + c3 x^3 + ... up to x^ORDER.

    AMPLITUDES are the RF source's open-circuit amplitudes, OUTPUTS the IF amplitudes in
    phase with the small-signal output (negative where the output has turned over). The
    fit passes exactly through the smallest step, so that c1 is the small-signal gain, and
    the higher terms take the other steps by their relative misfit. The small steps'
    gain moves by hundredths of a dB, which a fit of the absolute output gives away to
    the large steps, and that is where a3 shows."""
    x, y = _finite_record(np.asarray(amplitudes, dtype=float), np.asarray(outputs, dtype=float))
    powers = np.arange(3, order + 1, 2)
    if order < 3 or order % 2 == 0:
        raise MeasurementError(f"fit order {order} is not an odd number of at least 3")
    if x.size < powers.size + 2:
        raise MeasurementError(f"{x.size} points cannot carry a fit to x^{order} with a residual "
                               f"(at least {powers.size + 2})")
    if np.any(x <= 0):
        raise MeasurementError("input amplitudes must be positive")
    if np.unique(x).size != x.size:
        raise MeasurementError("input amplitudes repeat")
    if np.any(y == 0):
        raise MeasurementError("an output of zero has no relative misfit")
    order_of = np.argsort(x)
    x, y = x[order_of], y[order_of]

    # through the smallest step: c1 = (y0 - sum c_k x0^k) / x0
    scale = x[-1]
    u, u0 = x / scale, x[0] / scale
    basis = np.column_stack([u ** k - u0 ** (k - 1) * u for k in powers])[1:]
    weight = 1 / np.abs(y[1:])
    solution, *_ = np.linalg.lstsq(basis * weight[:, None], (y - y[0] * x / x[0])[1:] * weight, rcond=None)
    higher = solution / scale ** powers
    c1 = (y[0] - np.sum(higher * x[0] ** powers)) / x[0]
    fit = CompressionFit((float(c1), *(float(c) for c in higher)), 0.0, int(x.size))
    fit.residual = float(np.sqrt(np.mean((fit(x) / y - 1) ** 2)))
    return fit


def iip3_dbm(fit, source_resistance=SOURCE_RESISTANCE):
    """Small-signal input intercept of one tone (available power) from a1 and a3 of the fit.

    Each tone's open-circuit amplitude at the intercept is sqrt(4/3 |a1/a3|). Two tones
    give third-order products of that size whatever the sign of a3, so an expansive a3
    has an intercept too."""
    a1, a3 = fit.odd_polynomial[:2]
    if not a1 > 0:
        raise MeasurementError("the fit's linear term is not positive")
    if a3 == 0:
        raise MeasurementError("the fit has no third-order term: no intercept")
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (8 * source_resistance) / 1e-3)


def two_tone_iip3_dbm(fit, tone_dbm, source_resistance=SOURCE_RESISTANCE):
    """Input intercept that a two-tone run at TONE_DBM a tone would read on the fit's
    polynomial, every odd term counted, as tones.two_tone_iip3 reads the transistors."""
    a1 = fit.odd_polynomial[0]
    if not a1 > 0:
        raise MeasurementError("the fit's linear term is not positive")
    amplitude = math.sqrt(8 * source_resistance * 1e-3 * 10 ** (tone_dbm / 10))

    # tones on bins 20 and 21, products on 19 and 22, no alias up to x^45
    count = 1024
    phase = 2 * math.pi * np.arange(count) / count
    x = amplitude * (np.cos(20 * phase) + np.cos(21 * phase))
    y = sum(a * x ** (2 * k + 1) for k, a in enumerate(fit.odd_polynomial))
    spectrum = 2 * np.fft.rfft(y) / count
    if max(abs(spectrum[19]), abs(spectrum[22])) < 1e-12 * abs(spectrum[20]):
        raise MeasurementError("the fit makes no third-order product: no intercept")
    level = {index: power_dbm(spectrum[index], LOAD_RESISTANCE) for index in (19, 20, 21, 22)}
    return two_tone_iip3(tone_dbm, (level[20], level[21]), (level[19], level[22]))


# PAIR BALANCE

def imbalance_pct(first, second):
    """Difference of two positive figures over their mean, in percent; the same either way round."""
    if not (first > 0 and second > 0 and math.isfinite(first) and math.isfinite(second)):
        raise MeasurementError("both figures must be positive and finite")
    return 200 * abs(first - second) / (first + second)


# NOISE FIGURE
# Densities are one-sided power spectral densities per hertz: V^2/Hz at the IF output and
# A^2/Hz for currents. Each noise source is white over the bands that the LO folds to the IF.

def kelvin(temperature_c):
    value = float(temperature_c) + 273.15
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"temperature {temperature_c} C is not above absolute zero")
    return value


def _positive(value, what):
    """VALUE (a number or an array) with every element positive and finite."""
    array = np.asarray(value, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise MeasurementError(f"{what} must be positive and finite, not {value}")
    return float(array) if array.ndim == 0 else array


def thermal_voltage_density(resistance, temperature_c):
    """Open-circuit noise voltage of a resistor: 4 k T R."""
    return 4 * BOLTZMANN * kelvin(temperature_c) * _positive(resistance, "a resistance")


def thermal_current_density(resistance, temperature_c):
    """Short-circuit noise current of a resistor: 4 k T / R."""
    return 4 * BOLTZMANN * kelvin(temperature_c) / _positive(resistance, "a resistance")


def shot_density(current):
    """Shot noise of a DC current: 2 q I."""
    return 2 * CHARGE * _positive(current, "a current")


def partition_density(current_p, current_n):
    """Noise of the split of a stiff current between two outputs, 2 q I_p I_n / (I_p + I_n).

    Each unit's shot noise reaches the output it is steered to, less the share that the
    common tail returns, so that the two outputs' noise is equal and opposite: a current
    that only moves between the outputs, a differential current of this density."""
    current_p, current_n = _positive(current_p, "a current"), _positive(current_n, "a current")
    return 2 * CHARGE * current_p * current_n / (current_p + current_n)


def differential_current_density(*single_ended):
    """Differential current (into P, out of N) of independent currents at either node: a
    current into one node alone is half a differential current and half a common one,
    which a balanced circuit rejects, so the densities add and count a quarter."""
    if not single_ended:
        raise MeasurementError("no current noise given")
    return sum(_positive(value, "a current noise density") for value in single_ended) / 4


# the quad, instant by instant over the LO period (arrays on one grid)

def pair_loop_density(pair_gm, resistance, temperature_c):
    """IF current noise of the thermal noise in both devices' base-emitter loops of one pair.

    A voltage in series with one device's base (its base or emitter resistance, its R_E)
    is a differential input of the pair, whose tail is a common node, so it reaches the
    pair's IF current times the pair's transconductance g: 2 devices x 4 k T R g^2."""
    pair_gm = np.asarray(pair_gm, dtype=float)
    if np.any(pair_gm < 0):
        raise MeasurementError("a pair transconductance is negative")
    return 2 * thermal_voltage_density(resistance, temperature_c) * pair_gm ** 2


def pair_shot_density(pair_current, pair_gm, device_gm):
    """IF current noise of the collector shot noise of both devices of one pair.

    Each device carries I/2 with 2 q I/2 between its collector and emitter. The degenerated
    pair lets the share g / g_m of it out of the collectors (g the pair's, g_m one device's
    intrinsic transconductance; 1 without degeneration), so 2 q I (g / g_m)^2."""
    pair_current, pair_gm, device_gm = (np.asarray(a, dtype=float) for a in (pair_current, pair_gm, device_gm))
    if np.any(pair_current < 0) or np.any(pair_gm < 0):
        raise MeasurementError("a pair current or transconductance is negative")
    on = pair_current > 0
    if np.any(device_gm[on] <= 0):
        raise MeasurementError("a device with current has no transconductance")
    ratio = np.zeros_like(pair_gm)
    ratio[on] = pair_gm[on] / device_gm[on]
    if np.any(ratio > 1.001):
        raise MeasurementError(f"pair transconductance above its devices' own (g / g_m = {ratio.max():.3f})")
    return 2 * CHARGE * pair_current * ratio ** 2


# folding: which bands an LO harmonic carries to the IF

def sidebands(f_lo, f_if, harmonics):
    """(k, f) of every band that LO harmonic k converts to F_IF: F_IF itself through the
    quad's mean (k = 0), then k f_LO - f_IF and k f_LO + f_IF for k = 1 .. HARMONICS."""
    f_lo, f_if = _positive(f_lo, "the LO frequency"), _positive(f_if, "the IF frequency")
    if f_if >= f_lo / 2:
        raise MeasurementError("the IF must lie below half the LO frequency")
    bands = [(0, f_if)]
    for k in range(1, int(harmonics) + 1):
        bands += [(k, k * f_lo - f_if), (k, k * f_lo + f_if)]
    return bands


def _complex_harmonic(times, values, period, order):
    values = np.asarray(values)
    return (harmonic(times, values.real, period, order)
            + 1j * harmonic(times, np.asarray(values.imag, dtype=float), period, order))


def conversion_power(times, quad, transfer, period, order):
    """Power gain from a band to the IF through LO harmonic ORDER: |c_-k|^2 of G(t) H(t).

    An input at k f_LO + f_IF reaches + f_IF through exp(-j k w_LO t), the harmonic -k of
    the product; the band k f_LO - f_IF reaches - f_IF through the same harmonic (its
    positive-frequency part comes through c_+k with H conjugated, of the same size)."""
    return abs(_complex_harmonic(times, np.asarray(quad) * np.asarray(transfer), period, -order)) ** 2


def period_mean(times, values, period):
    """Mean over one period on the grid of harmonic(): the time average of a density that
    follows the LO."""
    return harmonic(times, np.asarray(values, dtype=float), period, 0).real


def period_mean_square(times, values, period):
    """Mean of |x|^2 over one period, which by Parseval is the sum of |c_k|^2 over every
    harmonic: white noise through a quasi-static G(t) H(t), every band folded."""
    values = np.asarray(values)
    return (period_mean(times, np.asarray(values.real, dtype=float) ** 2, period)
            + period_mean(times, np.asarray(values.imag, dtype=float) ** 2, period))


def transfer_at(transfers, frequency, what):
    for key, value in transfers.items():
        if abs(key - frequency) <= 1e-6 * frequency:
            return np.asarray(value)
    raise MeasurementError(f"{what} has no transfer at {frequency / 1e9:.4g} GHz")


def folded_power(times, quad, transfers, period, f_lo, f_if, harmonics, view="sidebands", what="transfer"):
    """Power gain from a white source ahead of the quad to the IF current, over every band.

    TRANSFERS maps frequency to H(t) from the source to the bases over one LO period. The
    "sidebands" view takes each band at its own frequency up to HARMONICS of the LO; the
    "frozen" view takes H at the IF for every band, as .noise at frozen LO phases does."""
    if view == "frozen":
        return period_mean_square(times, np.asarray(quad) * transfer_at(transfers, f_if, what), period)
    if view != "sidebands":
        raise MeasurementError(f"unknown view {view}")
    return sum(conversion_power(times, quad, transfer_at(transfers, f, what), period, k)
               for k, f in sidebands(f_lo, f_if, harmonics))


# the IF buffer, an emitter follower into half the load in the differential half circuit

@dataclass
class FollowerNoise:
    gain: complex                 # output over input, into the 100 ohm load, at the IF
    source_impedance: complex     # at the buffer's input, ohm
    collector_current: float      # follower, A
    base_current: float
    device_gm: float              # S
    base_resistance: float        # ohm, r_bx + r_bi / q_b
    emitter_resistance: float     # ohm, r_e
    output_resistor: float        # series R_O to the pin, ohm
    sink_current: float           # current sink on the follower's emitter, A
    sink_gm: float
    sink_base_resistance: float
    sink_emitter_resistance: float
    sink_resistor: float          # its emitter resistor, ohm
    device_temperature_c: float
    temperature_c: float
    load_resistance: float = LOAD_RESISTANCE   # differential

    def emitter_impedance(self):
        """Looking into the follower's emitter: 1/g_m + r_e + (r_b + Z_s) / (beta + 1)."""
        beta = _positive(self.collector_current, "the follower current") / _positive(self.base_current,
                                                                                    "the follower base current")
        return (1 / _positive(self.device_gm, "the follower g_m") + self.emitter_resistance
                + (self.base_resistance + self.source_impedance) / (beta + 1))


def follower_densities(b):
    """Differential output noise of the buffer and of the IF load, V^2/Hz, both halves.

    The follower's base and emitter resistance and its collector shot noise (2 q I / g_m^2
    at its base) come out times the buffer gain, its base shot noise through the source
    impedance too; the sink's noise current (shot and resistor noise under its emitter
    degeneration) splits between the emitter and the output path; R_O's noise divides
    against the emitter impedance. The load resistor's current sees the output impedance."""
    half = b.load_resistance / 2
    device = b.device_temperature_c
    z_e = b.emitter_impedance()
    base_voltage = (thermal_voltage_density(b.base_resistance, device)
                    + thermal_voltage_density(b.emitter_resistance, device)
                    + shot_density(b.collector_current) / b.device_gm ** 2
                    + shot_density(b.base_current) * abs(b.source_impedance + b.base_resistance) ** 2)
    degeneration = 1 + _positive(b.sink_gm, "the sink g_m") * (b.sink_resistor + b.sink_emitter_resistance)
    sink = (shot_density(b.sink_current)
            + (thermal_voltage_density(b.sink_resistor, b.temperature_c)
               + thermal_voltage_density(b.sink_base_resistance, device)
               + thermal_voltage_density(b.sink_emitter_resistance, device)) * b.sink_gm ** 2) / degeneration ** 2
    path = b.output_resistor + half
    node = z_e * path / (z_e + path)
    series = thermal_voltage_density(b.output_resistor, b.temperature_c) * abs(half / (half + b.output_resistor + z_e)) ** 2
    buffer = 2 * (abs(b.gain) ** 2 * base_voltage + sink * abs(node * half / path) ** 2 + series)
    output = 2 * (b.output_resistor + z_e)
    load = thermal_current_density(b.load_resistance, b.temperature_c) * abs(
        output * b.load_resistance / (output + b.load_resistance)) ** 2
    return {"IF buffer": float(buffer), "IF load": float(load)}


# the budget

@dataclass
class NoiseParameters:
    """The high-gain range's noise sources and transfers, from the block runs."""
    times: np.ndarray                 # LO-run grid over one LO period, ends included
    period: float
    f_lo: float
    f_rf: float
    quad: np.ndarray                  # G(t) = g_A - g_B, S
    current_a: np.ndarray             # pumping currents of the pairs, A
    current_b: np.ndarray
    pair_gm_a: np.ndarray             # S, each pair's differential transconductance
    pair_gm_b: np.ndarray
    device_gm_a: np.ndarray           # S, one device's intrinsic g_m in each pair
    device_gm_b: np.ndarray
    base_resistance_a: np.ndarray     # ohm, r_bx + r_bi / q_b of one device in each pair
    base_resistance_b: np.ndarray
    emitter_resistance: float         # ohm, r_e of one device
    emitter_resistor: float           # ohm, R_E
    source_transfer: dict             # frequency -> H(t): base voltage over the source's open-circuit voltage
    base_impedance: dict              # frequency -> Z(t): base voltage over a differential current at the bases
    base_resistors: tuple             # ohm, R_B of each side
    dac_currents: tuple               # A, the trim DAC's output currents from P and N
    base_current: float               # A, the four quad devices' base currents together
    load_share: float
    transimpedance: complex           # ohm, IF output over the quad's differential IF current
    load_resistors: tuple             # ohm, R_L of each side
    buffer: FollowerNoise
    temperature_c: float
    device_temperature_c: float
    source_resistance: float = SOURCE_RESISTANCE
    harmonics: int = 7

    INSTANTS = ("quad", "current_a", "current_b", "pair_gm_a", "pair_gm_b", "device_gm_a", "device_gm_b",
                "base_resistance_a", "base_resistance_b")

    def __post_init__(self):
        self.times = np.asarray(self.times, dtype=float)
        if self.times.ndim != 1 or self.times.size < 3:
            raise MeasurementError("the instants must be a 1-D grid over the LO period")
        for name in self.INSTANTS:
            values = np.asarray(getattr(self, name))
            if values.shape != self.times.shape or not np.all(np.isfinite(values)):
                raise MeasurementError(f"{name} must hold one finite value at each of the {self.times.size} instants")
            setattr(self, name, values)
        for name in ("source_transfer", "base_impedance"):
            for frequency, values in getattr(self, name).items():
                values = np.asarray(values)
                if values.shape != self.times.shape or not np.all(np.isfinite(values)):
                    raise MeasurementError(f"{name} at {frequency / 1e9:.4g} GHz must hold one finite value "
                                           f"at each instant")

    @property
    def f_if(self):
        return abs(self.f_rf - self.f_lo)


@dataclass
class NoiseBudget:
    contributions: dict   # group -> V^2/Hz at the IF output
    signal_band: float    # V^2/Hz of the source's own signal band at the output
    view: str

    @property
    def total(self):
        return sum(self.contributions.values())

    @property
    def factor(self):
        return noise_factor(self.contributions, self.signal_band)

    @property
    def defined(self):
        """False where the source puts less noise at the output than its own signal band does,
        as a band-pass input held with every band at the IF: no SSB figure exists there."""
        return self.contributions.get("RF source", 0.0) >= self.signal_band * (1 - 1e-9)

    @property
    def nf_db(self):
        return 10 * math.log10(self.factor)

    @property
    def shares(self):
        total = self.total
        return {group: value / total for group, value in self.contributions.items()}


def noise_factor(contributions, signal_band):
    """SSB noise factor: all output noise over the part the source puts there through the
    signal band alone, so that the image and every other band count as added noise."""
    signal_band = _positive(signal_band, "the signal band's output noise")
    values = list(contributions.values())
    if not values or any(not (math.isfinite(v) and v >= 0) for v in values):
        raise MeasurementError("every contribution must be a finite, non-negative density")
    if contributions.get("RF source", 0.0) < signal_band * (1 - 1e-9):
        raise MeasurementError("the source's output noise is below its own signal band")
    return sum(values) / signal_band


# the groups that the model estimates, in the noise bench's order (eismixer.noise.GROUP_ORDER)
GROUPS = ("RF source", "R_B", "quad, ohmic", "quad, shot", "R_E", "R_L", "IF buffer", "IF load", "trim DAC")


def _ahead_of_quad(p):
    """Sources ahead of the quad: (density, transfers) of each group, the density that of the
    source's differential open-circuit voltage or of a differential current at the bases."""
    temperature = p.temperature_c
    base = {
        "R_B": differential_current_density(*(thermal_current_density(r, temperature) for r in p.base_resistors)),
        # the four bases' shot noise: independent single-ended currents
        "quad, shot": shot_density(p.base_current) / 4,
        "trim DAC": partition_density(*p.dac_currents),
    }
    return {"RF source": (thermal_voltage_density(p.source_resistance, temperature), p.source_transfer),
            **{group: (density, p.base_impedance) for group, density in base.items()}}


def _inside_quad(p):
    """IF current density of the quad's own device noise at each instant of the grid."""
    device, temperature = p.device_temperature_c, p.temperature_c
    return {
        "quad, ohmic": (pair_loop_density(p.pair_gm_a, p.base_resistance_a + p.emitter_resistance, device)
                        + pair_loop_density(p.pair_gm_b, p.base_resistance_b + p.emitter_resistance, device)),
        "R_E": (pair_loop_density(p.pair_gm_a, p.emitter_resistor, temperature)
                + pair_loop_density(p.pair_gm_b, p.emitter_resistor, temperature)),
        "quad, shot": (pair_shot_density(p.current_a, p.pair_gm_a, p.device_gm_a)
                       + pair_shot_density(p.current_b, p.pair_gm_b, p.device_gm_b)),
    }


def _after_quad(p):
    """Output density of the load resistors, the buffer and the IF load, which see no LO."""
    return {"R_L": sum(thermal_current_density(r, p.temperature_c) for r in p.load_resistors)
                   * abs(p.transimpedance) ** 2,
            **follower_densities(p.buffer)}


def _core_gain(p):
    """Output voltage over the quad's IF current: the load cascodes' share, then Z_T."""
    return abs(p.transimpedance * _positive(p.load_share, "the load share")) ** 2


def signal_band_density(p):
    """Output density of the source's own noise through the signal band alone."""
    return (thermal_voltage_density(p.source_resistance, p.temperature_c) * _core_gain(p)
            * conversion_power(p.times, p.quad, transfer_at(p.source_transfer, p.f_rf, "the source"), p.period, 1))


def frozen_densities(p):
    """Output density of each group at each instant of the grid, every band through the
    transfer at the IF, as .noise of the circuit frozen at that instant gives it."""
    core = _core_gain(p)
    result = dict.fromkeys(GROUPS, 0.0)
    for group, (density, transfers) in _ahead_of_quad(p).items():
        result[group] = result[group] + density * np.abs(p.quad * transfer_at(transfers, p.f_if, group)) ** 2 * core
    for group, density in _inside_quad(p).items():
        result[group] = result[group] + density * core
    for group, density in _after_quad(p).items():
        result[group] = result[group] + density * np.ones_like(p.times, dtype=float)
    return result


def noise_budget(p):
    """The model's output noise of each source group, with the names of the noise bench
    (GROUP_ORDER of eismixer.noise), and the signal band's own part for the SSB noise figure.

    Each source ahead of the quad folds band by band, each band through its transfer at its
    own frequency (LO harmonics up to p.harmonics). The quad's own device noise, white and
    with no frequency-selective path, folds through its time average, every band at once."""
    core = _core_gain(p)
    contributions = dict.fromkeys(GROUPS, 0.0)
    for group, (density, transfers) in _ahead_of_quad(p).items():
        contributions[group] += density * core * folded_power(p.times, p.quad, transfers, p.period, p.f_lo, p.f_if,
                                                              p.harmonics, "sidebands", group)
    for group, density in _inside_quad(p).items():
        contributions[group] += period_mean(p.times, density, p.period) * core
    contributions.update(_after_quad(p))
    return NoiseBudget(contributions, signal_band_density(p), "sidebands")


def frozen_budget(p, signal_band):
    """The budget as .noise at frozen LO phases makes it: the mean over P's instants (its grid
    spaced evenly over one period, ends included) of frozen_densities, each instant's quad
    held at DC, over SIGNAL_BAND, the pumped mixer's own signal band."""
    times = np.asarray(p.times, dtype=float)
    steps = np.diff(times)
    if times.size < 3 or np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise MeasurementError("frozen instants must be evenly spaced")
    if abs(times[-1] - times[0] - p.period) > 1e-3 * p.period:
        raise MeasurementError("frozen instants must span one period, ends included")
    contributions = {group: float(np.mean(np.broadcast_to(values, times.shape)[:-1]))
                     for group, values in frozen_densities(p).items()}
    return NoiseBudget(contributions, signal_band, "frozen")
