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
        """TABLE (2F, ...) over GRID, linearly at FREQS; (len(freqs), ...)."""
        freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
        if np.any(np.abs(freqs) > grid[-1] * (1 + 1e-9)):
            raise StabilityInputError(
                f"{self.name}: admittance needed at {np.abs(freqs).max():.4g} Hz, known to {grid[-1]:.4g} Hz")
        i = np.clip(np.searchsorted(grid, freqs), 1, grid.size - 1)
        w = ((freqs - grid[i - 1]) / (grid[i] - grid[i - 1])).reshape((-1,) + (1,) * (table.ndim - 1))
        return (1 - w) * table[i - 1] + w * table[i]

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

    def __init__(self, embedding, ports, devices, f_lo, harmonics):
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
        self.steady = [d for d in self.devices if d.time_invariant]
        pumped = sorted({n for d in self.varying for n in d.nodes if n is not None})
        self.pumped_ports = pumped
        self.quiet_ports = [p for p in range(self.ports) if p not in set(pumped)]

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
        for dev in self.devices:
            self._scatter(y0, dev.reference_admittance(f_side), dev.nodes)
        return y0

    def _steady_lti(self, f_side):
        y = self._embedding(f_side)
        for dev in self.steady:
            self._scatter(y, dev.lti(f_side), dev.nodes)
        return y

    def admittance(self, f, gm=True):
        """Y(f) (gm on, pumped) or Y0(f) (the reference), ((2K+1) P)-square, at one frequency f in Hz."""
        size, ports = 2 * self.harmonics + 1, self.ports
        f_side = self._sidebands(f)
        diagonal = self._steady_lti(f_side) if gm else self.reference_lti(f_side)
        y = np.zeros((size, ports, size, ports), dtype=complex)
        for s in range(size):
            y[s, :, s, :] = diagonal[s]
        if gm:
            for dev in self.varying:
                self._add_blocks(y, dev, list(range(ports)), f)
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
        a, q = self.pumped_ports, self.quiet_ports
        sign, log = 1.0 + 0j, 0.0
        schur = np.zeros((size, len(a), size, len(a)), dtype=complex)
        for s in range(size):
            block = y[s][np.ix_(a, a)]
            if q:
                yqq = y[s][np.ix_(q, q)]
                s_q, l_q = np.linalg.slogdet(yqq)
                if s_q == 0:
                    raise StabilityInputError("the quiet part of Y is singular")
                sign, log = sign * s_q, log + l_q
                block = block - y[s][np.ix_(a, q)] @ np.linalg.solve(yqq, y[s][np.ix_(q, a)])
            schur[s, :, s, :] = block
        for dev in self.varying:
            self._add_blocks(schur, dev, a, f)
        if a:
            s_a, l_a = np.linalg.slogdet(schur.reshape(size * len(a), size * len(a)))
            sign, log = sign * s_a, log + l_a
        return sign, log

    def log_det_reference(self, f):
        sign, log = 1.0 + 0j, 0.0
        for block in self.reference_lti(self._sidebands(f)):
            s0, l0 = np.linalg.slogdet(block)
            if s0 == 0:
                raise StabilityInputError("the reference Y0 is singular")
            sign, log = sign * s0, log + l0
        return sign, log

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

    @property
    def signed(self):
        """The reported figure: the least distance, negative when the locus encircles the origin."""
        return -self.distance if self.encirclements != 0 else self.distance

    @property
    def stable(self):
        return self.encirclements == 0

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


def nyquist(fte_function, f_start=50e6, f_stop=200e9, points_per_decade=40,
            max_angle=np.pi / 8, max_points=4000, end_tolerance=0.25, name="", f_lo=None,
            harmonics=0):
    """Sweep FTE on a log grid from F_START to F_STOP, refine, mirror, close and judge.

    Between neighbours whose FTE turns by more than MAX_ANGLE about the origin, or moves by
    more than half their distance to it, the interval is bisected (log midpoint) until it
    is fine or MAX_POINTS frequencies are used (then it raises: limits go by count).
    The negative half is the conjugate; the gap (-f_start, f_start) and the ends at
    +-f_stop are closed by straight segments. Raises when |FTE(f_stop) - 1| exceeds
    END_TOLERANCE: the sweep did not reach far enough to close the locus."""
    if not 0 < f_start < f_stop:
        raise StabilityInputError("need 0 < f_start < f_stop")
    decades = np.log10(f_stop / f_start)
    freqs = np.geomspace(f_start, f_stop, max(int(np.ceil(decades * points_per_decade)) + 1, 3))
    if f_lo is not None and harmonics > 0:
        # Near f = m fLO a sideband passes through zero and the locus runs, within kHz of
        # m fLO, through the turns of the slow bias loops. A grid even in log f samples that
        # too coarsely and can alias whole turns away, so it is seeded there on a log scale
        # of the offset from m fLO.
        offsets = np.geomspace(f_start, f_lo / 2, max(int(np.log10(f_lo / 2 / f_start) * points_per_decade / 2), 3))
        seeds = [m * f_lo + sign * offsets for m in range(1, harmonics + 1) for sign in (-1, 1)]
        freqs = np.concatenate([freqs] + seeds)
        freqs = np.unique(freqs[(freqs >= f_start) & (freqs <= f_stop)])
    values = np.asarray(fte_function(freqs), dtype=complex)
    check_locus(values)
    for _ in range(60):
        ratio = values[1:] / values[:-1]
        jump = np.abs(values[1:] - values[:-1])
        near = np.minimum(np.abs(values[1:]), np.abs(values[:-1]))
        # a chord between points far from the origin that turns by less than MAX_ANGLE stays
        # far from it, so the step in modulus is refined near the origin only
        coarse = (np.abs(np.angle(ratio)) > max_angle) | ((jump > 0.5 * near) & (near < 4))
        coarse &= freqs[1:] / freqs[:-1] > 1 + 1e-9
        if not coarse.any():
            break
        if freqs.size + coarse.sum() > max_points:
            raise StabilityInputError(
                f"locus still coarse with {freqs.size} points (limit {max_points}): sharp resonance?")
        mids = np.sqrt(freqs[:-1][coarse] * freqs[1:][coarse])
        mid_values = np.asarray(fte_function(mids), dtype=complex)
        check_locus(mid_values)
        freqs = np.concatenate([freqs, mids])
        values = np.concatenate([values, mid_values])
        order = np.argsort(freqs)
        freqs, values = freqs[order], values[order]
    else:
        raise StabilityInputError("locus refinement did not settle")
    # refine about the point nearest the origin until the least distance settles
    for _ in range(40):
        best = int(np.argmin(np.abs(values)))
        lo, hi = max(best - 1, 0), min(best + 1, freqs.size - 1)
        mids = [np.sqrt(freqs[a] * freqs[a + 1]) for a in range(lo, hi)
                if freqs[a + 1] / freqs[a] > 1 + 1e-7]
        if not mids:
            break
        before = np.abs(values[best])
        mid_values = np.asarray(fte_function(np.array(mids)), dtype=complex)
        check_locus(mid_values)
        freqs = np.concatenate([freqs, mids])
        values = np.concatenate([values, mid_values])
        order = np.argsort(freqs)
        freqs, values = freqs[order], values[order]
        if before - np.abs(values).min() < 1e-6 * max(before, 1e-12):
            break
    limit = values[-1]
    if abs(limit - 1) > end_tolerance:
        raise StabilityInputError(
            f"FTE({f_stop:.3g} Hz) = {limit:.4g} is not near 1 (tolerance {end_tolerance}): "
            "the sweep does not reach far enough")
    # The time-invariant reference keeps the pumped capacitances' mean only, so the ratio
    # tends to a constant near 1 rather than to 1. The locus is divided by the modulus of
    # its value at F_STOP, a positive scale that leaves the turns alone and makes it end at 1.
    result = locus_result(freqs, values / abs(limit), name)
    result.scale = float(abs(limit))
    return result


def check_locus(values):
    if not np.all(np.isfinite(values)):
        raise StabilityInputError("FTE holds NaN or inf")


def locus_result(freqs, values, name=""):
    """Mirror the positive-frequency locus, close it, and measure distance and encirclements."""
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values, dtype=complex)
    check_locus(values)
    if freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
        raise StabilityInputError("locus frequencies must be positive and increasing")
    all_f = np.concatenate([-freqs[::-1], freqs])
    all_v = np.concatenate([np.conj(values[::-1]), values])
    turns = winding_number(all_v)
    closed = np.append(all_v, all_v[0])
    distance = float(segment_distance(closed[:-1], closed[1:]).min())
    return NyquistResult(all_f, all_v, distance, -turns, name)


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
