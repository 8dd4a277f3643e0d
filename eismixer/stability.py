"""Conversion matrices and the determinant-ratio Nyquist check of an LO-pumped circuit."""

# Sideband s = k + K runs 0..2K and matrices over P ports are indexed s*P + p. Entry [k, l]
# of a conversion matrix is the Fourier coefficient X_{k-l}: the response at sideband k to
# an excitation at sideband l.

from dataclasses import dataclass, field

import numpy as np


class StabilityInputError(ValueError):
    """Inputs that cannot give a meaningful stability figure."""


# WAVEFORMS

def one_period(times, period, rtol=1e-6):
    """Check that TIMES sample exactly one PERIOD uniformly; return the N sample times used.

    Accepted: N points spaced period/N covering [t0, t0 + period) (the end point left
    out), or N+1 points covering [t0, t0 + period] (the last point, a repeat of the
    first, is dropped). Anything else raises StabilityInputError."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 3:
        raise StabilityInputError(f"need a 1-D time vector of several samples, got shape {times.shape}")
    if not np.all(np.isfinite(times)):
        raise StabilityInputError("time vector holds NaN or inf")
    period = float(period)
    if not period > 0:
        raise StabilityInputError(f"period must be positive, got {period}")
    steps = np.diff(times)
    step = steps.mean()
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise StabilityInputError("samples are not uniformly spaced in time")
    span = times[-1] - times[0]
    n = times.size
    if abs(span - period) <= rtol * period + 1e-3 * step:
        return times[:-1]                       # N+1 points, end point repeats the start
    if abs(span + step - period) <= rtol * period + 1e-3 * step:
        return times                            # N points, end point left out
    raise StabilityInputError(
        f"{n} samples span {span:.6g} s (step {step:.6g} s), not one period of {period:.6g} s")


def fourier_coefficients(samples, times, period, order):
    """Complex Fourier coefficients X_n, n = -order..order, of a real periodic waveform.

    SAMPLES has shape (len(times), ...) (scalars or small matrices at each instant);
    the result has shape (2*order+1, ...). Raises if the samples do not cover one
    period, are too few for ORDER harmonics without aliasing, or hold NaN."""
    samples = np.asarray(samples)
    if np.iscomplexobj(samples):
        raise StabilityInputError("waveform samples must be real")
    samples = samples.astype(float)
    times = np.asarray(times, dtype=float)
    if samples.shape[0] != times.size:
        raise StabilityInputError(f"{samples.shape[0]} samples for {times.size} times")
    used = one_period(times, period)
    samples = samples[:used.size]
    if not np.all(np.isfinite(samples)):
        raise StabilityInputError("waveform holds NaN or inf")
    order = int(order)
    if order < 0:
        raise StabilityInputError("negative harmonic order")
    n_samples = used.size
    if n_samples < 2 * order + 1:
        raise StabilityInputError(
            f"{n_samples} samples a period cannot resolve harmonic {order} (need {2 * order + 1})")
    n = np.arange(-order, order + 1)
    phase = np.exp(-2j * np.pi * np.outer(n, used) / period)        # (2*order+1, N)
    flat = samples.reshape(n_samples, -1)
    coeffs = phase @ flat / n_samples
    return coeffs.reshape((2 * order + 1,) + samples.shape[1:])


def conversion_matrix(samples, times, period, harmonics):
    """Conversion (Toeplitz) matrix of a periodic real waveform over K = HARMONICS sidebands.

    Scalar waveform (shape (N,)): a (2K+1, 2K+1) matrix with entry [k, l] = X_{k-l}.
    Matrix waveform (shape (N, m, m)): a ((2K+1) m, (2K+1) m) matrix, index s*m + i,
    block [k, l] = X_{k-l} (an m x m matrix). Needs harmonics up to 2K, so at least
    4K+1 samples a period."""
    samples = np.asarray(samples)
    harmonics = int(harmonics)
    if harmonics < 0:
        raise StabilityInputError("negative number of sidebands")
    coeffs = fourier_coefficients(samples, times, period, 2 * harmonics)
    size = 2 * harmonics + 1
    k = np.arange(size)
    index = (k[:, None] - k[None, :]) + 2 * harmonics                  # n = k - l, offset
    blocks = coeffs[index]                                             # (S, S, ...)
    if samples.ndim == 1:
        return blocks
    if samples.ndim != 3 or samples.shape[1] != samples.shape[2]:
        raise StabilityInputError(f"matrix waveform must have shape (N, m, m), got {samples.shape}")
    m = samples.shape[1]
    return blocks.transpose(0, 2, 1, 3).reshape(size * m, size * m)


def sideband_omegas(omega, omega_lo, harmonics):
    """Angular frequencies w + k*wLO of the sidebands k = -K..K."""
    return omega + omega_lo * np.arange(-harmonics, harmonics + 1)


def capacitance_conversion_matrix(samples, times, period, harmonics, omega):
    """Conversion matrix of i = d(C(t) v)/dt at angular frequency OMEGA.

    [C] is the Toeplitz matrix of C(t); the derivative puts j(w + k*wLO) on the row
    (output) sideband k: result = diag(j w_k) [C]."""
    omega_lo = 2 * np.pi / float(period)
    conv = conversion_matrix(samples, times, period, harmonics)
    m = conv.shape[0] // (2 * harmonics + 1)
    jw = 1j * np.repeat(sideband_omegas(omega, omega_lo, harmonics), m)
    return jw[:, None] * conv


# DEVICES

def interpolate(grid, table, freqs, name):
    """TABLE (2F, ...) over the ascending GRID, linearly at FREQS; (len(freqs), ...)."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if np.any(np.abs(freqs) > grid[-1] * (1 + 1e-9)):
        raise StabilityInputError(
            f"{name}: admittance needed at {np.abs(freqs).max():.4g} Hz, known to {grid[-1]:.4g} Hz")
    i = np.clip(np.searchsorted(grid, freqs), 1, grid.size - 1)
    w = ((freqs - grid[i - 1]) / (grid[i] - grid[i - 1])).reshape((-1,) + (1,) * (table.ndim - 1))
    return (1 - w) * table[i - 1] + w * table[i]


def reciprocal(matrices, out, inp, reference=None):
    """Switch the transconductance off: make the transfer OUT<-INP equal to INP<-OUT.

    MATRICES has shape (..., m, m), rows the terminal currents, columns the terminal
    voltages. With REFERENCE None the matrix is taken as it is (already referred to a
    common terminal). With REFERENCE an index, the matrix is indefinite (all terminals,
    rows and columns sum to zero): it is referred to that terminal, the transfer term
    is replaced there, and the indefinite matrix is rebuilt."""
    mats = np.array(matrices, dtype=float, copy=True)
    m = mats.shape[-1]
    if reference is None:
        mats[..., out, inp] = mats[..., inp, out]
        return mats
    keep = [i for i in range(m) if i != reference]
    if out == reference or inp == reference:
        raise StabilityInputError("transfer terminals cannot be the reference")
    reduced = mats[..., keep, :][..., :, keep]
    o, i = keep.index(out), keep.index(inp)
    reduced[..., o, i] = reduced[..., i, o]
    full = np.zeros_like(mats)
    grid = np.ix_(keep, keep)
    full[(...,) + grid] = reduced
    full[..., reference, keep] = -reduced.sum(axis=-2)
    full[..., keep, reference] = -reduced.sum(axis=-1)
    full[..., reference, reference] = reduced.sum(axis=(-2, -1))
    return full


def hermitian_floor(matrices, reference=None):
    """Least eigenvalue of the Hermitian part of each matrix of MATRICES (..., m, m).

    With REFERENCE an index, the matrices are indefinite and are first referred to that
    terminal (its row and column dropped)."""
    mats = np.asarray(matrices, dtype=complex)
    if reference is not None:
        keep = [i for i in range(mats.shape[-1]) if i != reference]
        mats = mats[..., keep, :][..., :, keep]
    hermitian = (mats + np.conj(np.swapaxes(mats, -1, -2))) / 2
    return np.linalg.eigvalsh(hermitian)[..., 0]


def shunt(size, conductance, reference=None):
    """Admittance of CONDUCTANCE from every terminal to REFERENCE (to ground when None)."""
    pad = np.eye(size) * conductance
    if reference is not None:
        pad[reference, :] = -conductance
        pad[:, reference] = -conductance
        pad[reference, reference] = conductance * (size - 1)
    return pad


def passivity_pad(floor, scale):
    """Shunt conductance that lifts a Hermitian floor to zero, with a small margin."""
    lowest = float(np.min(floor))
    return max(0.0, -lowest) * 1.01 + 1e-12 * scale if lowest < 0 else 0.0


@dataclass
class PumpedDevice:
    """A pumped device: its terminals' ports and its G(t), C(t) sampled over one period.

    NODES: a port index for each terminal, None for a grounded terminal. G, C: shape
    (N, m, m) (rows: current into the terminal; columns: terminal voltage). OUT, INP:
    the terminals of the transfer term that the gm-off matrix makes reciprocal (None: the
    device has no transconductance); REFERENCE: the terminal to refer to first when G, C
    are indefinite (None if not)."""
    name: str
    nodes: list
    g: np.ndarray
    c: np.ndarray
    times: np.ndarray
    period: float
    out: int | None = 0
    inp: int | None = 1
    reference: int | None = None
    _cache: dict = field(default_factory=dict, repr=False)

    def _waves(self, gm):
        g, c = np.asarray(self.g, dtype=float), np.asarray(self.c, dtype=float)
        m = len(self.nodes)
        if g.shape != c.shape or g.ndim != 3 or g.shape[1:] != (m, m):
            raise StabilityInputError(f"{self.name}: G {g.shape} and C {c.shape} must be (N, {m}, {m})")
        if not (np.all(np.isfinite(g)) and np.all(np.isfinite(c))):
            raise StabilityInputError(f"{self.name}: G or C holds NaN or inf")
        if not gm and self.out is not None:
            g = reciprocal(g, self.out, self.inp, self.reference)
            c = reciprocal(c, self.out, self.inp, self.reference)
        return g, c

    @property
    def time_invariant(self):
        g, c = self._waves(True)
        return bool(np.all(g == g[:1]) and np.all(c == c[:1]))

    def matrices(self, harmonics, gm=True):
        """Conversion matrices ([G], [C]) over the sidebands, with or without transconductance."""
        key = (harmonics, gm)
        if key not in self._cache:
            g, c = self._waves(gm)
            self._cache[key] = (conversion_matrix(g, self.times, self.period, harmonics),
                                conversion_matrix(c, self.times, self.period, harmonics))
        return self._cache[key]

    def blocks(self, f, harmonics, gm=True):
        """The device's conversion matrix [G] + diag(j w_k) [C] at frequency F (Hz)."""
        gconv, cconv = self.matrices(harmonics, gm)
        m = len(self.nodes)
        jw = 2j * np.pi * np.repeat(f + np.arange(-harmonics, harmonics + 1) / self.period, m)
        return gconv + jw[:, None] * cconv

    def lti(self, freqs):
        """Admittance (len(freqs), m, m) of a time-invariant device."""
        g, c = self._waves(True)
        one_period(self.times, self.period)
        freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
        return g[0][None] + 2j * np.pi * freqs[:, None, None] * c[0][None]

    def _reference_parts(self):
        if "reference" not in self._cache:
            g, c = self._waves(False)
            used = one_period(self.times, self.period).size
            g0, c0 = g[:used].mean(axis=0), c[:used].mean(axis=0)
            # jw C0 is lossless only when C0 is symmetric; a skew part would make the
            # reference active at some frequency, which no constant shunt can mend
            skew = np.abs(c0 - c0.T).max()
            if skew > 1e-9 * max(np.abs(c0).max(), 1e-30):
                raise StabilityInputError(f"{self.name}: gm-off capacitance is not symmetric")
            scale = max(np.abs(g0).max(), 1e-30)
            pad = passivity_pad(hermitian_floor(g0[None], self.reference), scale)
            self._cache["reference"] = (g0 + shunt(len(self.nodes), pad, self.reference), c0, pad)
        return self._cache["reference"]

    @property
    def pad(self):
        return self._reference_parts()[2]

    def reference_admittance(self, freqs):
        """Time-invariant, gm-off, passive admittance (len(freqs), m, m) of the reference."""
        g0, c0, _ = self._reference_parts()
        freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
        return g0[None] + 2j * np.pi * freqs[:, None, None] * c0[None]


@dataclass
class DispersiveDevice:
    """A pumped device whose frozen admittance Y(t, f) is known over a frequency grid.

    Y: shape (N, F, m, m), complex, the small-signal admittance of the device frozen at
    each instant t, at the positive FREQUENCIES (Hz, increasing). Row sideband k of the
    conversion matrix uses Y(t, f + k fLO), so that Y = G + j w C gives exactly the
    quasi-static [G] + diag(j w_k) [C]; negative frequencies are conjugates, and below the
    first grid point Y is interpolated across zero. Linear interpolation in f. TIMES None
    with N = 1 is a device that the LO does not move (time-invariant)."""
    name: str
    nodes: list
    frequencies: np.ndarray
    y: np.ndarray
    times: np.ndarray | None
    period: float
    out: int = 0
    inp: int = 1
    reference: int | None = None
    _cache: dict = field(default_factory=dict, repr=False)

    @property
    def time_invariant(self):
        return self.times is None

    def _checked(self):
        freqs = np.asarray(self.frequencies, dtype=float)
        y = np.asarray(self.y, dtype=complex)
        m = len(self.nodes)
        if y.ndim != 4 or y.shape[1] != freqs.size or y.shape[2:] != (m, m):
            raise StabilityInputError(f"{self.name}: Y {y.shape} must be (N, {freqs.size}, {m}, {m})")
        if freqs.size < 2 or freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
            raise StabilityInputError(f"{self.name}: frequencies must be positive and increasing")
        if not np.all(np.isfinite(y)):
            raise StabilityInputError(f"{self.name}: Y holds NaN or inf")
        if self.times is None and y.shape[0] != 1:
            raise StabilityInputError(f"{self.name}: a time-invariant device has one sample, not {y.shape[0]}")
        return freqs, y

    @staticmethod
    def _both_signs(freqs, coef):
        # X_n(-f) = conj(X_-n(f)): the grid over both signs
        mirror = np.conj(coef[::-1, ::-1])
        return np.concatenate([-freqs[::-1], freqs]), np.concatenate([mirror, coef], axis=1)

    def _coefficients(self, harmonics, gm):
        key = (harmonics, gm)
        if key not in self._cache:
            freqs, y = self._checked()
            if not gm:
                y = (reciprocal(y.real, self.out, self.inp, self.reference)
                     + 1j * reciprocal(y.imag, self.out, self.inp, self.reference))
            if self.times is None:
                coef = np.zeros((4 * harmonics + 1,) + y.shape[1:], dtype=complex)
                coef[2 * harmonics] = y[0]
            else:
                order = 2 * harmonics
                re = fourier_coefficients(y.real, self.times, self.period, order)
                im = fourier_coefficients(y.imag, self.times, self.period, order)
                coef = re + 1j * im                               # (2 order + 1, F, m, m)
            self._cache[key] = self._both_signs(freqs, coef)
        return self._cache[key]

    def _interpolate(self, grid, table, freqs):
        return interpolate(grid, table, freqs, self.name)

    def blocks(self, f, harmonics, gm=True):
        grid, coef = self._coefficients(harmonics, gm)
        size, m = 2 * harmonics + 1, len(self.nodes)
        key = ("table", harmonics, gm)
        if key not in self._cache:
            self._cache[key] = np.ascontiguousarray(np.moveaxis(coef, 1, 0))
        sides = np.arange(-harmonics, harmonics + 1)
        values = self._interpolate(grid, self._cache[key], f + sides / self.period)   # (S, 4K+1, m, m)
        order = sides[:, None] - sides[None, :] + 2 * harmonics                          # k - l
        out = values[np.arange(size)[:, None], order]                                    # (S, S, m, m)
        return out.transpose(0, 2, 1, 3).reshape(size * m, size * m)

    def lti(self, freqs):
        grid, table = self._lti_table()
        return self._interpolate(grid, table, freqs)

    def _lti_table(self):
        if "lti" not in self._cache:
            if self.times is not None:
                raise StabilityInputError(f"{self.name}: a pumped device has no single admittance")
            freqs, y = self._checked()
            grid, table = self._both_signs(freqs, y)
            self._cache["lti"] = (grid, table[0])
        return self._cache["lti"]

    def _reference_table(self):
        if "reference" not in self._cache:
            freqs, y = self._checked()
            y = (reciprocal(y.real, self.out, self.inp, self.reference)
                 + 1j * reciprocal(y.imag, self.out, self.inp, self.reference))
            if self.times is not None:
                used = one_period(self.times, self.period).size
                y = y[:used]
            mean = y.mean(axis=0)                                  # (F, m, m)
            # the gm-off device can stay slightly active (the model's excess phase and
            # its parasitic transistor); a constant shunt from every terminal to the
            # reference terminal, as small as the whole grid allows, makes it passive.
            # Linear interpolation keeps the Hermitian part of the table's convex combinations.
            floor = hermitian_floor(mean, self.reference)
            pad = passivity_pad(floor, np.abs(mean).max())
            mean = mean + shunt(len(self.nodes), pad, self.reference)[None]
            grid, table = self._both_signs(freqs, mean[None])
            self._cache["reference"] = (grid, table[0], pad)
        return self._cache["reference"]

    @property
    def pad(self):
        return self._reference_table()[2]

    def reference_admittance(self, freqs):
        grid, table, _ = self._reference_table()
        return self._interpolate(grid, table, freqs)


@dataclass
class Transconductance:
    """A linear voltage-controlled current source: GM from (cp, cn) into (op, on).

    NODES: ports of (op, on, cp, cn), None for ground. Current GM * (v_cp - v_cn) flows
    into op and out of on, as in a SPICE G element. Its reference is nothing at all."""
    name: str
    nodes: list
    gm: float
    time_invariant: bool = True
    pad: float = 0.0

    def _matrix(self):
        g = np.zeros((4, 4))
        g[0, 2], g[0, 3], g[1, 2], g[1, 3] = self.gm, -self.gm, -self.gm, self.gm
        return g

    def lti(self, freqs):
        return np.repeat(self._matrix()[None], np.size(freqs), 0).astype(complex)

    def reference_admittance(self, freqs):
        return np.zeros((np.size(freqs), 4, 4), dtype=complex)

    def blocks(self, f, harmonics, gm=True):
        size = 2 * harmonics + 1
        matrix = self._matrix() if gm else np.zeros((4, 4))
        return np.kron(np.eye(size), matrix).astype(complex)


# EMBEDDING

class EmbeddingTable:
    """Node admittance matrix Y_emb(f) of the linear embedding, tabulated at positive frequencies.

    Interpolated linearly (real and imaginary parts) at any real frequency; negative
    frequencies use Y(-f) = conj(Y(f)), and |f| below the first point is interpolated
    across zero between conj(Y(f1)) and Y(f1)."""

    def __init__(self, frequencies, admittances):
        freqs = np.asarray(frequencies, dtype=float)
        adm = np.asarray(admittances, dtype=complex)
        if freqs.ndim != 1 or adm.ndim != 3 or adm.shape[0] != freqs.size or adm.shape[1] != adm.shape[2]:
            raise StabilityInputError(f"embedding table shapes {freqs.shape}, {adm.shape}")
        if freqs.size < 2 or freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
            raise StabilityInputError("embedding frequencies must be positive and increasing")
        if not np.all(np.isfinite(adm)):
            raise StabilityInputError("embedding admittance holds NaN or inf")
        self.frequencies = freqs
        self.admittances = adm
        self.ports = adm.shape[1]
        self._f = np.concatenate([-freqs[::-1], freqs])
        self._y = np.concatenate([np.conj(adm[::-1]), adm])

    def __call__(self, f):
        f = np.atleast_1d(np.asarray(f, dtype=float))
        if np.any(np.abs(f) > self.frequencies[-1] * (1 + 1e-9)):
            raise StabilityInputError(
                f"embedding needed at {np.max(np.abs(f)):.4g} Hz, tabulated only to {self.frequencies[-1]:.4g} Hz")
        i = np.clip(np.searchsorted(self._f, f), 1, self._f.size - 1)
        w = ((f - self._f[i - 1]) / (self._f[i] - self._f[i - 1]))[:, None, None]
        return (1 - w) * self._y[i - 1] + w * self._y[i]


class _DeviceStack:
    """Dispersive devices on one frequency grid, interpolated and scattered into the port
    matrices together: one lookup a frequency for all of them instead of one a device."""

    def __init__(self, devices, harmonics):
        self.devices = list(devices)
        self.harmonics = harmonics
        pairs = [(d, i, j) for d, dev in enumerate(self.devices) for i, ni in enumerate(dev.nodes)
                 for j, nj in enumerate(dev.nodes) if ni is not None and nj is not None]
        self.device, self.row, self.column = (np.array(a, dtype=int) for a in zip(*pairs)) if pairs else \
            (np.zeros(0, dtype=int),) * 3
        self.row_port = np.array([self.devices[d].nodes[i] for d, i, _ in pairs], dtype=int)
        self.column_port = np.array([self.devices[d].nodes[j] for d, _, j in pairs], dtype=int)
        self._tables = {}
        self._maps = {}

    def _table(self, kind):
        """(grid, table) over the kept terminal pairs: (2F, pairs) for 'lti' and 'reference',
        (2F, pairs, 4K+1) harmonics for 'blocks'."""
        if kind not in self._tables:
            if kind == "blocks":
                parts = [dev._coefficients(self.harmonics, True) for dev in self.devices]
                whole = np.stack([np.moveaxis(coef, 1, 0) for _, coef in parts], axis=1)  # (2F, D, 4K+1, m, m)
                table = whole[:, self.device, :, self.row, self.column].transpose(1, 0, 2)
            else:
                parts = [dev._lti_table() if kind == "lti" else dev._reference_table()[:2]
                         for dev in self.devices]
                whole = np.stack([part[1] for part in parts], axis=1)                    # (2F, D, m, m)
                table = whole[:, self.device, self.row, self.column]
            grid = parts[0][0]
            if any(part[0].shape != grid.shape or np.any(part[0] != grid) for part in parts):
                raise StabilityInputError("stacked devices must share one frequency grid")
            self._tables[kind] = (grid, np.ascontiguousarray(table))
        return self._tables[kind]

    def _at(self, kind, freqs):
        return interpolate(*self._table(kind), freqs, "stacked devices")

    def _scatter(self, target, key, index, values):
        """Add VALUES into the flat TARGET at INDEX, summing repeats. The entries reached
        and the map onto them are kept under KEY, so that each call sums over those only."""
        if key not in self._maps:
            self._maps[key] = np.unique(index.ravel(), return_inverse=True)
        reached, inverse = self._maps[key]
        if not target.flags.c_contiguous:
            raise StabilityInputError("the port matrices must be one contiguous array")
        values = values.ravel()
        flat = target.reshape(-1)
        flat[reached] += (np.bincount(inverse, values.real, reached.size)
                          + 1j * np.bincount(inverse, values.imag, reached.size))

    def add_lti(self, target, f_side, kind):
        """Add each device's time-invariant ('lti') or reference admittance at the sideband
        frequencies F_SIDE into TARGET (S, P, P)."""
        if self.device.size == 0:
            return
        sides, ports = target.shape[0], target.shape[1]
        values = self._at(kind, f_side)                                  # (S, pairs)
        key = ("lti", sides, ports)
        index = None if key in self._maps else \
            (np.arange(sides)[:, None] * ports + self.row_port[None]) * ports + self.column_port[None]
        self._scatter(target, key, index, values)

    def add_blocks(self, target, f, period, port_index):
        """Add the conversion matrices at F into TARGET (S, A, S, A), the ports mapped to
        0..A-1 by the array PORT_INDEX."""
        if self.device.size == 0:
            return
        size, ports = target.shape[0], target.shape[1]
        sides = np.arange(-self.harmonics, self.harmonics + 1)
        values = self._at("blocks", f + sides / period)                  # (S, pairs, 4K+1)
        order = sides[:, None] - sides[None, :] + 2 * self.harmonics     # k - l
        blocks = values[np.arange(size)[:, None], :, order]              # (S, S, pairs)
        key = ("blocks", size, ports, port_index.tobytes())
        index = None
        if key not in self._maps:
            rows, columns = port_index[self.row_port], port_index[self.column_port]
            if np.any(rows < 0) or np.any(columns < 0):
                raise StabilityInputError("a pumped device reaches a port outside the matrix")
            index = ((np.arange(size)[:, None, None] * ports + rows[None, None]) * size
                     + np.arange(size)[None, :, None]) * ports + columns[None, None]
        self._scatter(target, key, index, blocks)


class PumpedNetwork:
    """Linear periodically time-varying network: an embedding plus pumped devices.

    EMBEDDING: a callable f (array of Hz, any sign) -> (len(f), P, P) node admittance
    (an EmbeddingTable, or any function with Y(-f) = conj(Y(f))). DEVICES: PumpedDevice,
    DispersiveDevice or Transconductance list, their NODES index the P ports. F_LO in Hz,
    HARMONICS = K.

    Y is the pumped network's conversion matrix. Y0, the reference, is the embedding with
    every device time-invariant (its average over the LO period), its transconductance off
    and, where the gm-off model is still slightly active, a shunt that makes it passive.
    A passive embedding with passive time-invariant devices has no zero of det(Y0) in the
    right half-plane, so every clockwise turn of det(Y)/det(Y0) about the origin is an
    unstable mode of the pumped network, a purely parametric one included."""

    def __init__(self, embedding, ports, devices, f_lo, harmonics, stack=True):
        self.embedding = embedding
        self.ports = int(ports)
        self.devices = list(devices)
        self.f_lo = float(f_lo)
        self.harmonics = int(harmonics)
        for dev in self.devices:
            period = getattr(dev, "period", None)
            if period is not None and abs(period * self.f_lo - 1) > 1e-6:
                raise StabilityInputError(f"{dev.name}: period {period} is not 1/f_lo")
            for node in dev.nodes:
                if node is not None and not 0 <= node < self.ports:
                    raise StabilityInputError(f"{dev.name}: port {node} out of range")
        self.varying = [d for d in self.devices if not d.time_invariant]
        pumped = sorted({n for d in self.varying for n in d.nodes if n is not None})
        self.pumped_ports = pumped
        self.quiet_ports = [p for p in range(self.ports) if p not in set(pumped)]
        # dispersive devices on one grid go through stacks; the rest one by one
        dispersive = [d for d in self.devices if isinstance(d, DispersiveDevice)]
        grids = {d.frequencies.tobytes() for d in dispersive}
        stacked = stack and len(grids) == 1 and len({len(d.nodes) for d in dispersive}) == 1
        self._single = [d for d in self.devices if not (stacked and isinstance(d, DispersiveDevice))]
        self._stack_varying = _DeviceStack([d for d in dispersive if not d.time_invariant] if stacked else [],
                                           self.harmonics)
        self._stack_steady = _DeviceStack([d for d in dispersive if d.time_invariant] if stacked else [],
                                          self.harmonics)
        self._stack_all = _DeviceStack(dispersive if stacked else [], self.harmonics)

    @property
    def largest_pad(self):
        """Largest shunt conductance (S) added to a reference device to make it passive."""
        return max([dev.pad for dev in self.devices] + [0.0])

    def _sidebands(self, f):
        return f + self.f_lo * np.arange(-self.harmonics, self.harmonics + 1)

    def _embedding(self, f_side):
        emb = np.array(self.embedding(f_side), dtype=complex)
        if emb.shape != (len(f_side), self.ports, self.ports):
            raise StabilityInputError(
                f"embedding gave shape {emb.shape}, expected {(len(f_side), self.ports, self.ports)}")
        return emb

    @staticmethod
    def _scatter(target, mats, nodes):
        """Add device matrices (S, m, m) into node matrices (S, P, P)."""
        for i, ni in enumerate(nodes):
            if ni is None:
                continue
            for j, nj in enumerate(nodes):
                if nj is not None:
                    target[:, ni, nj] += mats[:, i, j]

    def reference_lti(self, f_side):
        """Y0 on each sideband (S, P, P): the reference is time-invariant, so Y0 is block diagonal."""
        y0 = self._embedding(f_side)
        for dev in self._single:
            self._scatter(y0, dev.reference_admittance(f_side), dev.nodes)
        self._stack_all.add_lti(y0, f_side, "reference")
        return y0

    def _steady_lti(self, f_side):
        y = self._embedding(f_side)
        for dev in self._single:
            if dev.time_invariant:
                self._scatter(y, dev.lti(f_side), dev.nodes)
        self._stack_steady.add_lti(y, f_side, "lti")
        return y

    def _add_varying(self, y, port_map, f):
        """Add every pumped device's conversion matrix at F into Y (S, A, S, A) over the ports PORT_MAP."""
        for dev in self._single:
            if not dev.time_invariant:
                self._add_blocks(y, dev, port_map, f)
        index = np.full(self.ports, -1, dtype=int)
        index[list(port_map)] = np.arange(len(port_map))
        self._stack_varying.add_blocks(y, f, 1 / self.f_lo, index)

    def admittance(self, f, gm=True):
        """Y(f) (gm on, pumped) or Y0(f) (the reference), ((2K+1) P)-square, at one frequency f in Hz."""
        size, ports = 2 * self.harmonics + 1, self.ports
        f_side = self._sidebands(f)
        diagonal = self._steady_lti(f_side) if gm else self.reference_lti(f_side)
        y = np.zeros((size, ports, size, ports), dtype=complex)
        for s in range(size):
            y[s, :, s, :] = diagonal[s]
        if gm:
            self._add_varying(y, list(range(ports)), f)
        return y.reshape(size * ports, size * ports)

    def _add_blocks(self, y, dev, port_map, f):
        size, m = 2 * self.harmonics + 1, len(dev.nodes)
        blocks = dev.blocks(f, self.harmonics, True).reshape(size, m, size, m)
        where = {p: i for i, p in enumerate(port_map)}
        for i, ni in enumerate(dev.nodes):
            if ni is None:
                continue
            for j, nj in enumerate(dev.nodes):
                if nj is not None:
                    y[:, where[ni], :, where[nj]] += blocks[:, i, :, j]

    def log_det(self, f):
        """(phase, log magnitude) of det Y(f), the quiet ports folded in sideband by sideband.

        Ports that no pumped device touches couple the sidebands only through the
        time-invariant part, so det Y = prod_k det Yqq(f_k) * det(Schur complement on the
        pumped ports)."""
        size = 2 * self.harmonics + 1
        y = self._steady_lti(self._sidebands(f))
        a, q = np.array(self.pumped_ports, dtype=int), np.array(self.quiet_ports, dtype=int)
        sign, log = 1.0 + 0j, 0.0
        blocks = y[:, a[:, None], a[None, :]]
        if q.size:
            yqq = y[:, q[:, None], q[None, :]]
            s_q, l_q = np.linalg.slogdet(yqq)
            if np.any(s_q == 0):
                raise StabilityInputError("the quiet part of Y is singular")
            for s in range(size):
                sign, log = sign * s_q[s], log + l_q[s]
            blocks = blocks - y[:, a[:, None], q[None, :]] @ np.linalg.solve(yqq, y[:, q[:, None], a[None, :]])
        schur = np.zeros((size, a.size, size, a.size), dtype=complex)
        sides = np.arange(size)
        schur[sides, :, sides, :] = blocks
        self._add_varying(schur, list(a), f)
        if a.size:
            s_a, l_a = np.linalg.slogdet(schur.reshape(size * len(a), size * len(a)))
            sign, log = sign * s_a, log + l_a
        return sign, log

    def log_det_reference(self, f):
        sign, log = 1.0 + 0j, 0.0
        signs, logs = np.linalg.slogdet(self.reference_lti(self._sidebands(f)))
        if np.any(signs == 0):
            raise StabilityInputError("the reference Y0 is singular")
        for s0, l0 in zip(signs, logs):
            sign, log = sign * s0, log + l0
        return sign, log

    def characteristic_values(self, f):
        """Eigenvalues of Y0^-1 Y at frequency F (Hz): the characteristic values whose product
        is det(Y)/det(Y0). Y0 is block diagonal, so it is solved sideband by sideband."""
        size, ports = 2 * self.harmonics + 1, self.ports
        y = self.admittance(f).reshape(size, ports, size * ports)
        y0 = self.reference_lti(self._sidebands(f))
        if not (np.all(np.isfinite(y)) and np.all(np.isfinite(y0))):
            raise StabilityInputError(f"Y or Y0 holds NaN or inf at {f:.6g} Hz")
        try:
            ratio = np.linalg.solve(y0, y)
        except np.linalg.LinAlgError as exc:
            raise StabilityInputError("the reference Y0 is singular") from exc
        values = np.linalg.eigvals(ratio.reshape(size * ports, size * ports))
        check_locus(values)
        return values

    def sources(self):
        """The controlled sources: the devices, where instances on the same first three
        terminals (an HBT's c, b and e) are merged into one, because sources in parallel
        share one loop and each alone reads that loop too safe."""
        groups = {}
        for dev in self.devices:
            terminals = tuple(dev.nodes) if isinstance(dev, Transconductance) else tuple(dev.nodes[:3])
            groups.setdefault((type(dev).__name__, terminals), []).append(dev)
        return [group for group in groups.values()
                if any(n is not None for dev in group for n in dev.nodes)]

    def _device_change(self, dev, f):
        """(S, m, S, m) conversion matrix of DEV, gm on and pumped, less its reference."""
        size, m = 2 * self.harmonics + 1, len(dev.nodes)
        f_side = self._sidebands(f)
        if dev.time_invariant:
            change = np.zeros((size, m, size, m), dtype=complex)
            active = dev.lti(f_side)
            for s in range(size):
                change[s, :, s, :] = active[s]
        else:
            change = dev.blocks(f, self.harmonics, True).reshape(size, m, size, m).astype(complex)
        reference = dev.reference_admittance(f_side)
        for s in range(size):
            change[s, :, s, :] -= reference[s]
        return change

    def return_differences(self, f):
        """Bode's return difference of each source on each output sideband at F (Hz):
        det(Y) over det(Y) with that source's rows of that sideband taken from its reference.
        All from one inverse of Y: the change is of low rank. Returns (devices, sideband k,
        return difference) tuples, least modulus first."""
        size, ports = 2 * self.harmonics + 1, self.ports
        try:
            inverse = np.linalg.inv(self.admittance(f))
        except np.linalg.LinAlgError as exc:
            raise StabilityInputError(f"Y is singular at {f:.6g} Hz") from exc
        found = []
        for group in self.sources():
            local = sorted({n for dev in group for n in dev.nodes if n is not None})
            where = {p: i for i, p in enumerate(local)}
            change = np.zeros((size, len(local), size, len(local)), dtype=complex)
            for dev in group:
                own = self._device_change(dev, f)
                for i, ni in enumerate(dev.nodes):
                    for j, nj in enumerate(dev.nodes):
                        if ni is not None and nj is not None:
                            change[:, where[ni], :, where[nj]] += own[:, i, :, j]
            columns = (np.arange(size)[:, None] * ports + np.array(local)[None, :]).ravel()
            change = change.reshape(size * len(local), size * len(local))
            for s in range(size):
                rows = s * ports + np.array(local)
                block = change[s * len(local):(s + 1) * len(local)]
                kept = np.eye(len(local)) - block @ inverse[np.ix_(columns, rows)]
                found.append((group, s - self.harmonics, 1 / np.linalg.det(kept)))
        return sorted(found, key=lambda item: abs(item[2]))

    def fte(self, f):
        """FTE = det(Y)/det(Y0) at the frequencies F (Hz, any sign), its modulus compressed above 10.

        With every HBT's gain in Y and none in Y0 the ratio reaches 1e600 at low frequency,
        past the range of a double. Moduli above COMPRESS are replaced by COMPRESS (1 + ln(r /
        COMPRESS)), which keeps the argument, so the turns, and every point nearer the origin."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        out = np.empty(f.size, dtype=complex)
        for i, fi in enumerate(f):
            s1, l1 = self.log_det(fi)
            s0, l0 = self.log_det_reference(fi)
            if not (np.isfinite(l1) or s1 == 0) or not np.isfinite(l0):
                raise StabilityInputError("determinant is not finite")
            out[i] = 0.0 if s1 == 0 else s1 / s0 * compressed(l1 - l0)
        return out


COMPRESS = 10.0


def compressed(log_modulus):
    """exp(LOG_MODULUS) up to COMPRESS, logarithmic above it."""
    if log_modulus <= np.log(COMPRESS):
        return float(np.exp(log_modulus))
    return COMPRESS * (1 + log_modulus - np.log(COMPRESS))


# NYQUIST LOCUS

def winding_number(points):
    """Counter-clockwise turns of the closed polygon POINTS (complex) about the origin."""
    pts = np.asarray(points, dtype=complex)
    if np.any(pts == 0):
        raise StabilityInputError("the locus passes through the origin")
    closed = np.append(pts, pts[0])
    turns = np.angle(closed[1:] / closed[:-1]).sum() / (2 * np.pi)
    return int(np.rint(turns))


def segment_distance(a, b):
    """Least distance from the origin to the segments a[i]-b[i]."""
    a, b = np.asarray(a, dtype=complex), np.asarray(b, dtype=complex)
    d = b - a
    denom = np.abs(d) ** 2
    t = np.where(denom > 0, -(np.conj(d) * a).real / np.where(denom > 0, denom, 1), 0.0)
    t = np.clip(t, 0.0, 1.0)
    return np.abs(a + t * d)


@dataclass
class NyquistResult:
    """Locus over w from -inf to +inf (FREQUENCIES in Hz, both signs, ascending)."""
    frequencies: np.ndarray
    fte: np.ndarray
    distance: float          # least distance of the locus to the origin (>= 0)
    encirclements: int       # clockwise turns about the origin (unstable modes; Y0 is passive)
    name: str = ""
    scale: float = 1.0       # the high-frequency limit that the locus was divided by
    phase: np.ndarray | None = field(default=None, repr=False)   # unwrapped, positive frequencies
    rates: np.ndarray | None = field(default=None, repr=False)   # d phase / df there, rad/Hz
    speed: np.ndarray | None = field(default=None, repr=False)   # |rates| times the local scale

    @property
    def signed(self):
        """The reported figure: the least distance, negative when the locus encircles the origin."""
        return -self.distance if self.encirclements != 0 else self.distance

    @property
    def stable(self):
        return self.encirclements == 0

    def rate_peaks(self, count=24, least=1.0):
        """Positive frequencies (Hz) where the phase turns fastest on the local scale (the
        offset from the nearest LO harmonic, or f itself): local maxima of that rate of at
        least LEAST rad per e-fold, the COUNT highest."""
        if self.speed is None:
            raise StabilityInputError("the locus carries no phase rates")
        freqs, speed = self.frequencies[self.frequencies > 0], self.speed
        inner = np.arange(1, freqs.size - 1)
        peaks = inner[(speed[inner] >= speed[inner - 1]) & (speed[inner] > speed[inner + 1])
                      & (speed[inner] >= least)]
        return np.sort(freqs[peaks[np.argsort(speed[peaks])[::-1][:count]]])

    @property
    def f_least(self):
        """Frequency (Hz, >= 0) of the sampled point nearest the origin."""
        return float(abs(self.frequencies[np.argmin(np.abs(self.fte))]))

    def band_distance(self, f_max):
        """Least distance of the sampled locus to the origin over |f| <= F_MAX (Hz)."""
        inside = np.abs(self.frequencies) <= f_max
        if not inside.any():
            raise StabilityInputError(f"no locus point below {f_max:.4g} Hz")
        return float(np.abs(self.fte[inside]).min())

    def write_csv(self, path):
        data = np.column_stack([self.frequencies, self.fte.real, self.fte.imag, np.abs(self.fte)])
        header = (f"least distance {self.distance:.6g}, encirclements {self.encirclements}, "
                  f"signed {self.signed:.6g}, divided by {self.scale:.6g}\n"
                  "frequency_hz,re_fte,im_fte,abs_fte")
        np.savetxt(path, data, delimiter=",", header=header, comments="# ")


RATE_STEP = 1e-5        # forward step for the phase rate, relative to the local scale


class _Scale:
    """The local frequency scale: the offset from the nearest of 0, fLO, ..., K fLO, where a
    sideband passes through zero and the locus has structure on every scale of the offset."""

    def __init__(self, f_lo, harmonics, floor):
        self.centres = np.arange(harmonics + 1) * f_lo if f_lo is not None and harmonics > 0 else np.zeros(1)
        self.floor = floor

    def centre(self, freqs):
        freqs = np.asarray(freqs, dtype=float)
        return self.centres[np.argmin(np.abs(freqs[:, None] - self.centres[None, :]), axis=1)]

    def of(self, freqs):
        return np.maximum(np.abs(np.asarray(freqs) - self.centre(freqs)), self.floor)

    def midpoints(self, lower, upper):
        """Midpoints of the intervals LOWER-UPPER, geometric in the offset from the nearest
        centre where both ends lie on one side of it, else arithmetic."""
        lower, upper = np.asarray(lower, dtype=float), np.asarray(upper, dtype=float)
        centre = self.centre(lower)
        a, b = lower - centre, upper - centre
        same = (centre == self.centre(upper)) & (a * b > 0)
        geometric = centre + np.sign(a) * np.sqrt(np.abs(a * b))
        return np.where(same, geometric, (lower + upper) / 2)


def _phase_rates(fte_function, freqs, values, scale):
    """d arg FTE / df at FREQS (rad/Hz), from a forward step of RATE_STEP times the local scale."""
    step = RATE_STEP * scale.of(freqs)
    ahead = np.asarray(fte_function(freqs + step), dtype=complex)
    check_locus(ahead)
    if np.any(values == 0) or np.any(ahead == 0):
        raise StabilityInputError("the locus passes through the origin")
    return np.angle(ahead / values) / step


def _log_grid(f_start, f_stop, points_per_decade):
    decades = np.log10(f_stop / f_start)
    return np.geomspace(f_start, f_stop, max(int(np.ceil(decades * points_per_decade)) + 1, 3))


def nyquist(fte_function, f_start=50e6, f_stop=200e9, points_per_decade=40,
            max_step=np.pi / 4, max_error=np.pi / 8, max_points=4000, end_tolerance=0.25,
            close_tolerance=0.1, f_max=None, name="", f_lo=None, harmonics=0):
    """Sweep FTE on a log grid from F_START up, refine until no turn can alias, close and judge.

    The turns come from the phase, summed over steps that each move it little. At every
    frequency the phase rate d arg FTE / df is taken too. A step is fine when the rate at
    either end moves the phase by at most MAX_STEP over it, and the wrapped phase step
    agrees with the trapezoid of the rates within MAX_ERROR; a coarse step is bisected. The
    phase of det(Y)/det(Y0) is a sum over hundreds of slowly turning factors, so it can move
    by more than a turn between two grid points where each factor moves little; the rates
    show that where no angle test can.

    The contour is closed at both ends. Each factor reaches its limit only as gm / (w C), so
    the phase still to come above the top is the rate there times the top frequency (a 1/f
    approach), and the sweep goes on in octaves up to F_MAX until that is under
    CLOSE_TOLERANCE of a turn. At the low end FTE is real at f = 0 and is reached from F_START
    as the rate says. Between neighbours that come near the origin the step is also refined
    for the least distance. Limits go by count: past MAX_POINTS frequencies it raises.
    Raises when |FTE(top) - 1| exceeds END_TOLERANCE: the sweep did not reach far enough.
    With F_LO and HARMONICS, steps near m fLO are taken on the scale of the offset from it."""
    if not 0 < f_start < f_stop:
        raise StabilityInputError("need 0 < f_start < f_stop")
    f_max = f_stop if f_max is None else float(f_max)
    scale = _Scale(f_lo, harmonics, f_start)
    freqs = _log_grid(f_start, f_stop, points_per_decade)
    if f_lo is not None and harmonics > 0:
        # Near f = m fLO a sideband passes through zero and the locus runs, within kHz of
        # m fLO, through the turns of the slow bias loops. A grid even in log f samples that
        # too coarsely, so it is seeded there on a log scale of the offset from m fLO; the
        # seeds only set the scales, and the phase rates refine between them.
        offsets = np.geomspace(f_start, f_lo / 2, max(int(np.log10(f_lo / 2 / f_start) * points_per_decade / 8), 3))
        seeds = [m * f_lo + sign * offsets for m in range(1, harmonics + 1) for sign in (-1, 1)]
        freqs = np.concatenate([freqs] + seeds)
        freqs = np.unique(freqs[(freqs >= f_start) & (freqs <= f_stop)])
    top = freqs[-1]

    def evaluate(points):
        points = np.asarray(points, dtype=float)
        values = np.asarray(fte_function(points), dtype=complex)
        check_locus(values)
        return values, _phase_rates(fte_function, points, values, scale)

    def insert(points):
        nonlocal freqs, values, rates
        more, more_rates = evaluate(points)
        freqs = np.concatenate([freqs, points])
        values = np.concatenate([values, more])
        rates = np.concatenate([rates, more_rates])
        order = np.argsort(freqs)
        freqs, values, rates = freqs[order], values[order], rates[order]

    values, rates = evaluate(freqs)
    close = 2 * np.pi * close_tolerance
    for _ in range(400):
        width = np.diff(freqs)
        predicted = (rates[:-1] + rates[1:]) / 2 * width
        step = np.angle(values[1:] / values[:-1])
        error = np.abs(np.angle(np.exp(1j * (step - predicted))))
        fast = (np.maximum(np.abs(rates[:-1]), np.abs(rates[1:])) * width > max_step) | (error > max_error)
        jump = np.abs(values[1:] - values[:-1])
        near = np.minimum(np.abs(values[1:]), np.abs(values[:-1]))
        # a chord between points far from the origin that turns little stays far from it,
        # so the step in modulus is refined near the origin only
        coarse = fast | ((jump > 0.5 * near) & (near < 4))
        splittable = width > 1e-9 * scale.of(freqs[1:])
        if np.any(fast & ~splittable):
            where = freqs[:-1][fast & ~splittable][0]
            raise StabilityInputError(f"the phase cannot be followed at {where:.9g} Hz: it turns "
                                      "within 1e-9 of the local frequency scale")
        coarse &= splittable
        if coarse.any():
            additions = scale.midpoints(freqs[:-1][coarse], freqs[1:][coarse])
        elif abs(rates[-1] * top) > close:
            # the phase still moves at the top: sweep an octave further
            if top >= f_max:
                raise StabilityInputError(
                    f"the phase still moves {abs(rates[-1] * top) / (2 * np.pi):.3f} turn above "
                    f"{top:.4g} Hz, over {close_tolerance} turn, and the sweep may not go past {f_max:.4g} Hz")
            new_top = min(2 * top, f_max)
            additions = _log_grid(top, new_top, points_per_decade)[1:]
            top = new_top
        else:
            break
        if freqs.size + additions.size > max_points:
            raise StabilityInputError(
                f"locus still coarse with {freqs.size} points (limit {max_points}): sharp resonance?")
        insert(additions)
    else:
        raise StabilityInputError("locus refinement did not settle")

    # bisect about the point nearest the origin down to a bracket of 1e-6
    for _ in range(60):
        best = int(np.argmin(np.abs(values)))
        lo, hi = max(best - 1, 0), min(best + 1, freqs.size - 1)
        pairs = [a for a in range(lo, hi) if freqs[a + 1] - freqs[a] > 1e-6 * scale.of(freqs[a + 1:a + 2])[0]]
        if not pairs:
            break
        insert(scale.midpoints(freqs[pairs], freqs[[a + 1 for a in pairs]]))

    limit = values[-1]
    if abs(limit - 1) > end_tolerance:
        raise StabilityInputError(
            f"FTE({top:.3g} Hz) = {limit:.4g} is not near 1 (tolerance {end_tolerance}): "
            "the sweep does not reach far enough")
    turns, phase = count_turns(freqs, values, rates, close_tolerance)
    # The time-invariant reference keeps the pumped capacitances' mean only, so the ratio
    # tends to a constant near 1 rather than to 1. The locus is divided by the modulus of
    # its value at the top, a positive scale that leaves the turns alone and makes it end at 1.
    result = locus_result(freqs, values / abs(limit), name, turns=turns)
    result.scale = float(abs(limit))
    result.phase = phase
    result.rates = rates
    result.speed = np.abs(rates) * scale.of(freqs)
    return result


def count_turns(freqs, values, rates, close_tolerance=0.1):
    """Counter-clockwise turns of the whole locus (w from -inf to +inf) about the origin, and
    the unwrapped phase over FREQS, from a refined sweep of VALUES and their phase RATES
    (rad/Hz).

    FTE is real at f = 0, and its phase there is reached from the first frequency as the
    rate says (a linear approach); above the top the phase still moves by the rate there
    times the top frequency (a 1/f approach) and must end on the positive real axis. Raises
    when either end misses the real axis by more than CLOSE_TOLERANCE of a turn."""
    freqs, values, rates = (np.asarray(a) for a in (freqs, values, rates))
    steps = np.angle(values[1:] / values[:-1])
    phase = np.angle(values[0]) + np.concatenate([[0.0], np.cumsum(steps)])
    close = 2 * np.pi * close_tolerance
    at_zero = phase[0] - rates[0] * freqs[0]
    half_turns_zero = np.rint(at_zero / np.pi)
    if abs(at_zero - half_turns_zero * np.pi) > close:
        raise StabilityInputError(
            f"the phase at {freqs[0]:.4g} Hz ({phase[0]:.3f} rad) does not come back to the real "
            "axis at f = 0 as its rate says: start the sweep lower")
    at_top = phase[-1] + rates[-1] * freqs[-1]
    half_turns_top = np.rint(at_top / np.pi)
    if abs(at_top - half_turns_top * np.pi) > close or int(half_turns_top) % 2:
        raise StabilityInputError(
            f"the phase above {freqs[-1]:.4g} Hz ends at {at_top:.3f} rad, not on the positive real axis")
    return int(half_turns_top - half_turns_zero), phase


def check_locus(values):
    if not np.all(np.isfinite(values)):
        raise StabilityInputError("FTE holds NaN or inf")


def locus_result(freqs, values, name="", turns=None):
    """Mirror the positive-frequency locus, close it, and measure distance and encirclements.

    TURNS: the counter-clockwise turns when a refined sweep has counted them (count_turns);
    else the closed polygon's own winding number, which a coarse grid can alias."""
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values, dtype=complex)
    check_locus(values)
    if freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
        raise StabilityInputError("locus frequencies must be positive and increasing")
    all_f = np.concatenate([-freqs[::-1], freqs])
    all_v = np.concatenate([np.conj(values[::-1]), values])
    turns = winding_number(all_v) if turns is None else int(turns)
    closed = np.append(all_v, all_v[0])
    distance = float(segment_distance(closed[:-1], closed[1:]).min())
    return NyquistResult(all_f, all_v, distance, -turns, name)


# CHARACTERISTIC MARGIN

@dataclass
class MarginResult:
    """Least modulus of the characteristic values over frequency."""
    margin: float               # the least modulus found
    frequency: float            # Hz, where it is found
    value: complex              # that characteristic value
    frequencies: np.ndarray     # the sampled grid, Hz
    least: np.ndarray           # the characteristic value of least modulus at each frequency

    def figure(self, encirclements):
        """The margin, negative whenever the whole ratio turns."""
        return -abs(self.margin) if encirclements != 0 else self.margin

    def write_csv(self, path, note=""):
        """The least characteristic value at each frequency; NOTE ends the first line."""
        data = np.column_stack([self.frequencies, self.least.real, self.least.imag, np.abs(self.least)])
        header = (f"least characteristic value {self.margin:.6g} at {self.frequency:.6g} Hz; {note}\n"
                  "frequency_hz,re_value,im_value,abs_value")
        np.savetxt(path, data, delimiter=",", header=header, comments="# ")


def characteristic_margin(values_function, f_start, f_stop, points_per_decade=15, extra=(),
                          f_dense=None, sparse_per_decade=5, window=0.1, tolerance=1e-2,
                          depth=1e-4, resolution=1e-4, max_points=800, period=None, check_per_decade=3):
    """Least modulus over frequency of the characteristic values that VALUES_FUNCTION gives
    at one frequency (Hz), on a log grid from F_START to F_STOP and at the EXTRA frequencies
    (where the whole ratio's phase turns fastest: a characteristic value that runs round
    the origin within a grid step shows there and nowhere else). Below F_DENSE the grid has
    SPARSE_PER_DECADE points a decade.

    Two refinements read a dip between grid points at its bottom. Where the chord between
    neighbouring least values passes nearer the origin than both ends by TOLERANCE, and within
    WINDOW of the least value sampled, the step is split at the chord's nearest point (a
    characteristic value running past the origin).
    About every local minimum deeper than DEPTH (relative) than its neighbours and within
    WINDOW of the least value sampled, the least modulus is taken as Lipschitz in ln f, each
    step's constant half as much again as the steepest slope of that step and its two
    neighbours, and the step with the lowest bound is split until no bound lies TOLERANCE
    under the least value found (a V-shaped dip is read at its tip, a rounded one at its
    bottom), or that step is narrower than RESOLUTION in ln f: where two characteristic
    values meet, their moduli have an infinite slope and no Lipschitz bound
    holds. Limits go by count: past MAX_POINTS frequencies it raises.

    PERIOD: the pump frequency of a periodically pumped network. Its conversion matrix at
    f + PERIOD is the one at f with the sidebands shifted by one, so the characteristic
    values repeat with PERIOD but for the truncation, which is least about the centre
    sideband. The grid and both refinements then cover F_START to PERIOD/2, the EXTRA
    frequencies are folded into that band, and CHECK_PER_DECADE points a decade from there
    to F_STOP join it. Where one of those reads under the band's least value (the
    truncation can differ away from the centre), both refinements run again over the
    whole grid."""
    if not 0 < f_start < f_stop:
        raise StabilityInputError("need 0 < f_start < f_stop")
    checks = np.array([])
    extra = np.asarray(extra, dtype=float)
    if period is not None:
        if not f_start < period / 2:
            raise StabilityInputError("need f_start under half the period")
        if f_stop > period / 2:
            checks = _log_grid(period / 2, f_stop, check_per_decade)[1:]
            f_stop = period / 2
        extra = np.abs(extra - np.round(extra / period) * period)

    def least(f):
        values = np.asarray(values_function(f), dtype=complex)
        if values.size == 0:
            raise StabilityInputError(f"no characteristic value at {f:.6g} Hz")
        check_locus(values)
        return values[np.argmin(np.abs(values))]

    if f_dense is None or f_dense <= f_start:
        freqs = _log_grid(f_start, f_stop, points_per_decade)
    else:
        f_dense = min(f_dense, f_stop)
        freqs = np.concatenate([_log_grid(f_start, f_dense, sparse_per_decade)[:-1],
                                _log_grid(f_dense, f_stop, points_per_decade)])
    freqs = np.unique(np.concatenate([freqs, extra[(extra > f_start) & (extra < f_stop)]]))
    lows = np.array([least(f) for f in freqs])

    def insert(points):
        nonlocal freqs, lows
        points = np.setdiff1d(np.atleast_1d(points), freqs)
        if freqs.size + points.size > max_points:
            raise StabilityInputError(f"margin still refining with {freqs.size} points (limit {max_points})")
        freqs = np.concatenate([freqs, points])
        lows = np.concatenate([lows, [least(f) for f in points]])
        order = np.argsort(freqs)
        freqs, lows = freqs[order], lows[order]
        return points.size

    settled = set()

    def refine():
        for _ in range(100):
            moduli = np.abs(lows)
            wide = freqs[1:] / freqs[:-1] > 1 + 1e-6
            a, b = lows[:-1], lows[1:]
            chord = b - a
            span = np.abs(chord) ** 2
            where = np.clip(-(np.conj(chord) * a).real / np.where(span > 0, span, 1), 0.1, 0.9)
            nearest = segment_distance(a, b)
            dips = wide & (nearest < np.minimum(moduli[:-1], moduli[1:]) - tolerance) & (nearest < moduli.min() + window)
            if dips.any() and insert(freqs[:-1][dips] * (freqs[1:][dips] / freqs[:-1][dips]) ** where[dips]):
                continue
            minima = [(freqs[i - 1], freqs[i + 1]) for i in range(1, freqs.size - 1)
                      if min(moduli[i - 1], moduli[i + 1]) - moduli[i] > depth * moduli[i]
                      and moduli[i] < moduli.min() + window
                      and (freqs[i - 1], freqs[i + 1]) not in settled]
            if not minima:
                break
            for bracket in minima:
                settled.add(bracket)
                for _ in range(80):
                    inside = np.flatnonzero((freqs >= bracket[0]) & (freqs <= bracket[1]))
                    x, m = np.log(freqs[inside]), np.abs(lows[inside])
                    dx = np.diff(x)
                    slope = np.abs(np.diff(m)) / dx
                    lipschitz = 1.5 * np.maximum(slope, np.maximum(np.r_[0, slope[:-1]], np.r_[slope[1:], 0]))
                    bound = (m[:-1] + m[1:]) / 2 - lipschitz * dx / 2
                    bound[dx < resolution] = np.inf
                    j = int(np.argmin(bound))
                    if bound[j] >= m.min() - tolerance:
                        break
                    tip = (x[j] + x[j + 1]) / 2 + (m[j] - m[j + 1]) / (2 * lipschitz[j])
                    tip = np.clip(tip, x[j] + 0.1 * dx[j], x[j + 1] - 0.1 * dx[j])
                    insert(np.exp(tip))
                else:
                    raise StabilityInputError(f"margin did not settle between {bracket[0]:.6g} and {bracket[1]:.6g} Hz")
        else:
            raise StabilityInputError("margin refinement did not settle")

    refine()
    if checks.size:
        band = np.abs(lows).min()
        insert(checks)
        if np.abs(lows).min() < band:
            refine()
    best = int(np.argmin(np.abs(lows)))
    return MarginResult(float(abs(lows[best])), float(freqs[best]), complex(lows[best]), freqs, lows)


def worst(results):
    """The result (NyquistResult or plain signed number) with the smallest signed distance."""
    results = list(results)
    if not results:
        raise StabilityInputError("no results to choose from")

    def key(item):
        value = item.signed if isinstance(item, NyquistResult) else float(item)
        if not np.isfinite(value):
            raise StabilityInputError(f"non-finite stability figure in {item!r}")
        return value

    return min(results, key=key)
