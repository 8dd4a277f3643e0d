import numpy as np
import pytest

from eismixer.stability import (DispersiveDevice, EmbeddingTable, NyquistResult, PumpedDevice,
                                PumpedNetwork, StabilityInputError, Transconductance,
                                capacitance_conversion_matrix, conversion_matrix, locus_result,
                                nyquist, reciprocal, worst)

F_LO = 10.5e9
T_LO = 1 / F_LO


def grid(n, periods=1.0, endpoint=False):
    """n samples over PERIODS LO periods (n+1 with the end point)."""
    step = T_LO * periods / n
    return np.arange(n + (1 if endpoint else 0)) * step


def rc_embedding(g, c, l=None):
    """One-port parallel G, C (and L) admittance as an embedding callable."""
    def emb(f):
        f = np.atleast_1d(f)
        w = 2 * np.pi * f
        y = g + 1j * w * c
        if l is not None:
            y = y + 1 / (1j * w * l)
        return y.reshape(-1, 1, 1)
    return emb


def negative_conductance(g_neg, n=16):
    """A constant transconductance whose output and input share port 0: i = -g_neg v.

    Terminals (out, in) = (0, 1); gm off makes it reciprocal, which removes it."""
    t = grid(n)
    g = np.zeros((n, 2, 2))
    g[:, 0, 1] = -g_neg
    return PumpedDevice("gneg", [0, 0], g, np.zeros((n, 2, 2)), t, T_LO, out=0, inp=1)


# ---------------------------------------------------------------- 1. time-invariant network

def test_time_invariant_network_is_block_diagonal_admittance():
    harmonics, n = 3, 32
    t = grid(n)
    g_dev = np.array([[2e-3, -1e-4], [40e-3, 5e-4]])          # (b, c) rows/cols, gm 40 mS
    c_dev = np.array([[60e-15, -8e-15], [-30e-15, 12e-15]])
    dev = PumpedDevice("q", [0, 1], np.repeat(g_dev[None], n, 0), np.repeat(c_dev[None], n, 0),
                       t, T_LO, out=1, inp=0)

    def emb(f):
        w = 2 * np.pi * np.atleast_1d(f)
        y = np.zeros((w.size, 2, 2), dtype=complex)
        y[:, 0, 0] = 1 / 50 + 1j * w * 100e-15
        y[:, 1, 1] = 1 / 200 + 1j * w * 50e-15
        y[:, 0, 1] = y[:, 1, 0] = -1j * w * 5e-15
        return y

    net = PumpedNetwork(emb, 2, [dev], F_LO, harmonics)
    f = 1.3e9
    y = net.admittance(f).reshape(7, 2, 7, 2)
    for s, k in enumerate(range(-harmonics, harmonics + 1)):
        fk = f + k * F_LO
        expect = emb(fk)[0] + g_dev + 2j * np.pi * fk * c_dev
        np.testing.assert_allclose(y[s, :, s, :], expect, rtol=1e-12, atol=1e-15)
        for s2 in range(7):
            if s2 != s:
                assert np.abs(y[s, :, s2, :]).max() < 1e-15
    # gm off: the c<-b terms become the b<-c ones
    y0 = net.admittance(f, gm=False).reshape(7, 2, 7, 2)
    fk = f - F_LO
    assert y0[2, 1, 2, 0] == pytest.approx(emb(fk)[0, 1, 0] + g_dev[0, 1] + 2j * np.pi * fk * c_dev[0, 1])


def test_constant_waveform_conversion_matrix_is_diagonal():
    t = grid(16)
    conv = conversion_matrix(np.full(16, 3.5e-3), t, T_LO, 3)
    np.testing.assert_allclose(conv, 3.5e-3 * np.eye(7), atol=1e-15)


# ---------------------------------------------------------------- known answers

def test_cosine_conductance_known_answer():
    g0, g1, harmonics, n = 10e-3, 4e-3, 2, 64
    t = grid(n)
    conv = conversion_matrix(g0 + g1 * np.cos(2 * np.pi * F_LO * t), t, T_LO, harmonics)
    expect = g0 * np.eye(5) + g1 / 2 * (np.eye(5, k=1) + np.eye(5, k=-1))
    np.testing.assert_allclose(conv, expect, atol=1e-15)


def test_sine_conductance_sign():
    # g(t) = g1 sin(wLO t): X_1 = g1/(2j), X_-1 = -g1/(2j); entry [k, l] = X_{k-l}
    g1, n = 4e-3, 32
    t = grid(n)
    conv = conversion_matrix(g1 * np.sin(2 * np.pi * F_LO * t), t, T_LO, 1)
    assert conv[1, 0] == pytest.approx(g1 / 2j)          # k=0 from l=-1: X_1
    assert conv[0, 1] == pytest.approx(-g1 / 2j)         # k=-1 from l=0: X_-1


def test_matrix_waveform_layout():
    n = 32
    t = grid(n)
    cosine = np.cos(2 * np.pi * F_LO * t)
    wave = np.zeros((n, 2, 2))
    wave[:, 0, 0] = 1.0
    wave[:, 1, 0] = 3.0 * cosine                         # only the (1, 0) entry is pumped
    conv = conversion_matrix(wave, t, T_LO, 1).reshape(3, 2, 3, 2)
    assert conv[1, 1, 0, 0] == pytest.approx(1.5)        # sideband 0 row, sideband -1 col, entry (1,0)
    assert conv[1, 0, 1, 0] == pytest.approx(1.0)
    assert abs(conv[1, 0, 0, 0]) < 1e-12 and abs(conv[1, 1, 1, 0]) < 1e-12


def test_capacitance_sits_on_output_sideband():
    c0, c1, harmonics, n = 50e-15, 20e-15, 2, 64
    t = grid(n)
    w, wlo = 2 * np.pi * 1.5e9, 2 * np.pi * F_LO
    conv = capacitance_conversion_matrix(c0 + c1 * np.cos(wlo * t), t, T_LO, harmonics, w)
    for s, k in enumerate(range(-harmonics, harmonics + 1)):
        wk = w + k * wlo
        assert conv[s, s] == pytest.approx(1j * wk * c0, rel=1e-12)
        if s + 1 < 5:
            assert conv[s, s + 1] == pytest.approx(1j * wk * c1 / 2, rel=1e-12)   # row k, not column k+1
        if s > 0:
            assert conv[s, s - 1] == pytest.approx(1j * wk * c1 / 2, rel=1e-12)


def test_reciprocal_with_reference_stays_indefinite():
    rng = np.random.default_rng(1)
    red = rng.normal(size=(2, 2))                       # (b, c) referred to e
    full = np.zeros((3, 3))                              # order (c, b, e), reference e
    full[np.ix_([0, 1], [0, 1])] = red[::-1, ::-1]
    full[2, :2] = -full[:2, :2].sum(0)
    full[:2, 2] = -full[:2, :2].sum(1)
    full[2, 2] = full[:2, :2].sum()
    rec = reciprocal(full[None], out=0, inp=1, reference=2)[0]
    assert rec[0, 1] == pytest.approx(full[1, 0])       # c<-b replaced by b<-c
    np.testing.assert_allclose(rec.sum(0), 0, atol=1e-12)
    np.testing.assert_allclose(rec.sum(1), 0, atol=1e-12)
    np.testing.assert_allclose(rec, rec.T, atol=1e-12)


def test_time_invariant_reciprocal_device_gives_unity():
    # a constant device without transconductance is its own reference: FTE == 1
    n, t = 32, grid(32)
    g = np.repeat(np.array([[5e-3, -1e-3], [-1e-3, 2e-3]])[None], n, 0)
    c = np.repeat(np.array([[40e-15, -5e-15], [-5e-15, 10e-15]])[None], n, 0)
    dev = PumpedDevice("sym", [0, 1], g, c, t, T_LO, out=1, inp=0)
    emb = lambda f: np.repeat((0.02 * np.eye(2))[None], np.size(f), 0).astype(complex)
    net = PumpedNetwork(emb, 2, [dev], F_LO, 3)
    assert dev.time_invariant and dev.pad == 0
    np.testing.assert_allclose(net.fte([0.1e9, 3e9, 40e9]), 1.0, rtol=1e-12)


def pumped_symmetric_device(depth=1.0):
    n, t = 32, grid(32)
    ph = 2 * np.pi * F_LO * t
    g = np.zeros((n, 2, 2))
    g[:, 0, 0] = 5e-3 * (1 + depth * np.cos(ph))
    g[:, 1, 1] = 2e-3
    g[:, 0, 1] = g[:, 1, 0] = -1e-3 * (1 + depth * np.sin(ph))
    c = np.zeros((n, 2, 2))
    c[:, 0, 0] = 40e-15 * (1 + 0.5 * depth * np.cos(ph))
    return PumpedDevice("sym", [0, 1], g, c, t, T_LO, out=1, inp=0)


def test_pumped_reference_is_the_time_average():
    # the reference keeps only the mean of G(t) and C(t): Y0 is block diagonal and equal to
    # the embedding plus the mean device on every sideband, while Y holds the pumping
    dev = pumped_symmetric_device()
    emb = lambda f: np.repeat((0.02 * np.eye(2))[None], np.size(f), 0).astype(complex)
    net = PumpedNetwork(emb, 2, [dev], F_LO, 2)
    f = 2.2e9
    y0 = net.admittance(f, gm=False).reshape(5, 2, 5, 2)
    y = net.admittance(f).reshape(5, 2, 5, 2)
    for s, k in enumerate(range(-2, 3)):
        fk = f + k * F_LO
        mean = np.array([[5e-3, -1e-3], [-1e-3, 2e-3]]) + 2j * np.pi * fk * np.diag([40e-15, 0])
        np.testing.assert_allclose(y0[s, :, s, :], 0.02 * np.eye(2) + mean, rtol=1e-12, atol=1e-18)
        for s2 in range(5):
            if s2 != s:
                assert np.abs(y0[s, :, s2, :]).max() == 0
    assert y[2, 0, 1, 0] == pytest.approx(2.5e-3 + 2j * np.pi * f * 10e-15)    # G1/2 + j w C1/2
    # a pumped conductance and capacitance with a resistive load cannot oscillate
    res = nyquist(net.fte, 50e6, 1e12)
    assert res.encirclements == 0 and res.signed > 0
    assert np.abs(net.fte([1e9])[0] - 1) > 1e-3


def test_fast_determinant_matches_the_full_matrix():
    # quiet ports folded in by Schur complements give the same det Y as the whole matrix
    harmonics = 2
    pumped = pumped_symmetric_device()
    n, t = 32, grid(32)
    quiet_g = np.repeat(np.array([[3e-3, -1e-4], [30e-3, 4e-4]])[None], n, 0)
    quiet_c = np.repeat(np.array([[50e-15, -6e-15], [-6e-15, 9e-15]])[None], n, 0)
    quiet = PumpedDevice("q", [1, 2], quiet_g, quiet_c, t, T_LO, out=1, inp=0)

    def emb(f):
        w = 2 * np.pi * np.atleast_1d(f)
        y = np.zeros((w.size, 3, 3), dtype=complex)
        y[:, 0, 0] = 1 / 50 + 1j * w * 30e-15
        y[:, 1, 1] = 1 / 300 + 1j * w * 20e-15
        y[:, 2, 2] = 1 / 100
        y[:, 1, 2] = y[:, 2, 1] = -1 / 400
        y[:, 0, 1] = y[:, 1, 0] = -1j * w * 4e-15
        return y

    net = PumpedNetwork(emb, 3, [pumped, quiet], F_LO, harmonics)
    assert net.pumped_ports == [0, 1] and net.quiet_ports == [2]
    for f in (0.3e9, 4e9, 70e9):
        sign, log = net.log_det(f)
        s_full, l_full = np.linalg.slogdet(net.admittance(f))
        assert log == pytest.approx(l_full, abs=1e-9)
        assert sign == pytest.approx(s_full, abs=1e-9)
        s0, l0 = net.log_det_reference(f)
        s0_full, l0_full = np.linalg.slogdet(net.admittance(f, gm=False))
        assert l0 == pytest.approx(l0_full, abs=1e-9) and s0 == pytest.approx(s0_full, abs=1e-9)


def test_active_gm_off_device_is_padded_to_passive():
    # a device that stays active with its transconductance off (a negative output
    # conductance) gets the least shunt that makes its reference passive, and no more
    n, t = 16, grid(16)
    g = np.repeat(np.array([[2e-3, 0.0], [40e-3, -1e-4]])[None], n, 0)     # (b, c) rows/cols
    dev = PumpedDevice("q", [0, 1], g, np.zeros((n, 2, 2)), t, T_LO, out=1, inp=0)
    assert dev.pad == pytest.approx(1e-4, rel=0.02)
    reference = dev.reference_admittance([1e9])[0]
    assert np.linalg.eigvalsh((reference + reference.conj().T) / 2).min() >= 0
    passive = PumpedDevice("p", [0, 1], np.abs(g), np.zeros((n, 2, 2)), t, T_LO, out=1, inp=0)
    assert passive.pad == 0


# ---------------------------------------------------------------- 2. planted negative resistance

@pytest.mark.parametrize("g_neg, signed, turns", [(15e-3, -0.5, 1), (5e-3, 0.5, 0)])
def test_negative_conductance_rc_exact(g_neg, signed, turns):
    # FTE = (G - g_neg + jwC)/(G + jwC): least distance |G - g_neg|/G at w = 0
    net = PumpedNetwork(rc_embedding(10e-3, 1e-12), 1, [negative_conductance(g_neg)], F_LO, 0)
    res = nyquist(net.fte, 1e6, 1e12, points_per_decade=20)
    assert res.encirclements == turns
    assert res.signed == pytest.approx(signed, abs=2e-3)


@pytest.mark.parametrize("harmonics", [0, 2])
def test_negative_conductance_tank_encircles(harmonics):
    # parallel RLC tank at 6 GHz, loss 2 mS. A negative conductance of 3 mS exceeds the loss:
    # a complex pair of right-half-plane zeros, repeated on each of the 2K+1 sidebands
    tank = rc_embedding(2e-3, 0.5e-12, 1 / ((2 * np.pi * 6e9) ** 2 * 0.5e-12))
    bad = PumpedNetwork(tank, 1, [negative_conductance(3e-3)], F_LO, harmonics)
    res = nyquist(bad.fte, 50e6, 2e12, name="bad")
    assert res.signed < 0
    assert res.encirclements == 2 * (2 * harmonics + 1)
    assert abs(res.fte[-1] - 1) < 0.05
    # 1 mS of negative conductance is less than the loss: stable
    good = PumpedNetwork(tank, 1, [negative_conductance(1e-3)], F_LO, harmonics)
    res_good = nyquist(good.fte, 50e6, 2e12, name="good")
    assert res_good.encirclements == 0
    assert res_good.signed > 0
    if harmonics == 0:
        # FTE = (G - g + jB)/(G + jB): least distance |G - g|/G at resonance
        assert res.signed == pytest.approx(-0.5, rel=0.01)
        assert res_good.signed == pytest.approx(0.5, rel=0.01)


def test_locus_is_conjugate_symmetric():
    net = PumpedNetwork(rc_embedding(10e-3, 1e-12), 1, [negative_conductance(5e-3)], F_LO, 1)
    res = nyquist(net.fte, 50e6, 1e12)
    np.testing.assert_allclose(res.fte[::-1], np.conj(res.fte), rtol=1e-12)
    np.testing.assert_allclose(res.frequencies[::-1], -res.frequencies)
    direct = net.fte([-2e9, 2e9])
    assert direct[0] == pytest.approx(np.conj(direct[1]), rel=1e-10)


def test_sweep_not_far_enough_raises():
    # a loss-free capacitance so large that the locus is still far from 1 at the top
    net = PumpedNetwork(rc_embedding(10e-3, 1e-15), 1, [negative_conductance(5e-3)], F_LO, 0)
    with pytest.raises(StabilityInputError, match="not near 1"):
        nyquist(net.fte, 50e6, 10e9)


# ---------------------------------------------------------------- 3. truncated waveforms fail

def test_part_of_a_period_raises():
    t = grid(32, periods=0.75)
    with pytest.raises(StabilityInputError, match="period"):
        conversion_matrix(np.ones(32), t, T_LO, 2)


def test_more_than_a_period_raises():
    t = grid(32, periods=1.25)
    with pytest.raises(StabilityInputError, match="period"):
        conversion_matrix(np.ones(32), t, T_LO, 2)


def test_too_few_samples_raises():
    t = grid(8)                                   # 8 samples cannot carry harmonics up to 2K = 6
    with pytest.raises(StabilityInputError, match="samples"):
        conversion_matrix(np.ones(8), t, T_LO, 3)
    conversion_matrix(np.ones(8), t, T_LO, 1)     # but enough for K = 1


def test_nan_raises():
    t = grid(32)
    wave = np.ones(32)
    wave[7] = np.nan
    with pytest.raises(StabilityInputError, match="NaN"):
        conversion_matrix(wave, t, T_LO, 2)
    mats = np.zeros((32, 2, 2))
    mats[3, 1, 0] = np.nan
    dev = PumpedDevice("q", [0, None], mats, np.zeros((32, 2, 2)), t, T_LO)
    with pytest.raises(StabilityInputError):
        dev.matrices(2)


def test_end_point_included_is_accepted():
    t = grid(32, endpoint=True)                   # 33 points, last repeats the first
    wave = np.cos(2 * np.pi * F_LO * t)
    conv = conversion_matrix(wave, t, T_LO, 1)
    assert conv[1, 0] == pytest.approx(0.5)


def test_non_uniform_samples_raise():
    t = grid(32)
    t[5] += 0.3 * (t[1] - t[0])
    with pytest.raises(StabilityInputError, match="uniform"):
        conversion_matrix(np.ones(32), t, T_LO, 1)


def test_embedding_table_beyond_range_raises():
    freqs = np.geomspace(10e6, 100e9, 50)
    table = EmbeddingTable(freqs, np.ones((50, 1, 1)) * (0.01 + 0j))
    with pytest.raises(StabilityInputError, match="tabulated"):
        table([150e9])
    # negative frequency is the conjugate, and near DC it is interpolated across zero
    table = EmbeddingTable(freqs, (0.01 + 1j * freqs * 1e-13).reshape(-1, 1, 1))
    assert table([-1e9])[0, 0, 0] == pytest.approx(0.01 - 1j * 1e-4, rel=1e-3)
    assert table([0.0])[0, 0, 0] == pytest.approx(0.01)


# ---------------------------------------------------------------- 4. worst of corners

def _result(signed):
    return NyquistResult(np.array([-1.0, 1.0]), np.array([1 + 0j, 1 + 0j]), abs(signed),
                         1 if signed < 0 else 0, name=f"r{signed}")


@pytest.mark.parametrize("values, expect", [([0.5, -0.3, 0.2], -0.3), ([0.2, 0.7], 0.2),
                                            ([-0.1, -0.6], -0.6)])
def test_worst_of_corners_any_order(values, expect):
    for order in (values, values[::-1], values[1:] + values[:1]):
        assert worst(order) == expect
        assert worst([_result(v) for v in order]).signed == pytest.approx(expect)


def test_worst_prefers_encircled_small_distance():
    # an encircled locus near the origin is worse than a stable one far off, whatever the order
    unstable = _result(-0.05)
    stable = _result(0.9)
    assert worst([unstable, stable]) is unstable
    assert worst([stable, unstable]) is unstable


def test_worst_rejects_nan_and_empty():
    with pytest.raises(StabilityInputError):
        worst([0.3, float("nan")])
    with pytest.raises(StabilityInputError):
        worst([])


def test_locus_result_counts_clockwise_turns():
    # circles through 1: centre c, radius 1 - c, run with decreasing angle (clockwise) as w rises
    w = np.geomspace(1e6, 1e12, 400)
    phase = np.pi * (1 - np.log10(w / 1e6) / 6)         # pi -> 0 over the positive half
    far = locus_result(w, 0.6 + 0.4 * np.exp(1j * phase))
    assert far.encirclements == 0
    assert far.signed == pytest.approx(0.2, abs=1e-6)
    near = locus_result(w, 0.3 + 0.7 * np.exp(1j * phase))
    assert near.encirclements == 1
    assert near.signed == pytest.approx(-0.4, abs=1e-3)
    backwards = locus_result(w, 0.3 + 0.7 * np.exp(-1j * phase))
    assert backwards.encirclements == -1                # counter-clockwise: still encircled
    assert backwards.signed < 0


# ---------------------------------------------------------------- frequency-dependent devices

def test_dispersive_device_matches_quasi_static():
    # Y(t, f) = G(t) + j 2 pi f C(t) tabulated on a grid gives the quasi-static conversion matrix
    from eismixer.stability import DispersiveDevice
    n, harmonics = 32, 2
    t = grid(n)
    ph = 2 * np.pi * F_LO * t
    g = np.zeros((n, 2, 2))
    g[:, 0, 0] = 3e-3 * (1 + 0.8 * np.cos(ph))
    g[:, 1, 0] = 60e-3 * (1 + np.sin(ph))
    g[:, 1, 1] = 1e-3
    c = np.zeros((n, 2, 2))
    c[:, 0, 0] = 80e-15 * (1 + 0.5 * np.cos(ph))
    c[:, 1, 0] = -20e-15
    c[:, 0, 1] = -5e-15
    freqs = np.linspace(1e8, 100e9, 400)
    y = g[:, None] + 2j * np.pi * freqs[None, :, None, None] * c[:, None]
    quasi = PumpedDevice("q", [0, 1], g, c, t, T_LO, out=1, inp=0)
    disp = DispersiveDevice("d", [0, 1], freqs, y, t, T_LO, out=1, inp=0)
    for f in (0.05e9, 2.7e9, 30e9):
        for gm in (True, False):
            np.testing.assert_allclose(disp.blocks(f, harmonics, gm), quasi.blocks(f, harmonics, gm),
                                       rtol=1e-9, atol=1e-12)
    with pytest.raises(StabilityInputError, match="known to"):
        disp.blocks(90e9, harmonics)                  # 90 GHz + 2 fLO is off the grid


def test_time_invariant_dispersive_device_matches_constant():
    g = np.array([[3e-3, -1e-4], [30e-3, 4e-4]])
    c = np.array([[50e-15, -6e-15], [-6e-15, 9e-15]])
    freqs = np.linspace(1e8, 100e9, 400)
    y = (g[None] + 2j * np.pi * freqs[:, None, None] * c[None])[None]
    steady = DispersiveDevice("d", [0, 1], freqs, y, None, T_LO, out=1, inp=0)
    n = 16
    quasi = PumpedDevice("q", [0, 1], np.repeat(g[None], n, 0), np.repeat(c[None], n, 0), grid(n),
                         T_LO, out=1, inp=0)
    assert steady.time_invariant
    for f in (0.05e9, 2.7e9, -30e9):
        np.testing.assert_allclose(steady.lti([f]), quasi.lti([f]), rtol=1e-9, atol=1e-15)
        np.testing.assert_allclose(steady.reference_admittance([f]), quasi.reference_admittance([f]),
                                   rtol=1e-9, atol=1e-15)
    np.testing.assert_allclose(steady.blocks(2.7e9, 1), quasi.blocks(2.7e9, 1), rtol=1e-9, atol=1e-15)
    with pytest.raises(StabilityInputError):
        DispersiveDevice("bad", [0, 1], freqs, np.repeat(y, 2, 0), None, T_LO).lti([1e9])


# ---------------------------------------------------------------- parametric oscillation

F_TANK = 5e9
Q_TANK = 20


def parametric_tank(depth):
    """Parallel G-L tank whose capacitor C0 (1 + depth cos 2 w0 t) is pumped at twice the tank
    frequency. Closed-form threshold of the pumping depth: 2 / Q."""
    w0 = 2 * np.pi * F_TANK
    c0 = 1e-12
    inductance = 1 / (w0 ** 2 * c0)
    conductance = w0 * c0 / Q_TANK
    f_pump = 2 * F_TANK
    n = 32
    t = np.arange(n) / (n * f_pump)
    c = (c0 * (1 + depth * np.cos(2 * np.pi * f_pump * t))).reshape(n, 1, 1)
    capacitor = PumpedDevice("cpump", [0], np.zeros((n, 1, 1)), c, t, 1 / f_pump, out=None, inp=None)
    tank = rc_embedding(conductance, 0.0, inductance)
    return PumpedNetwork(tank, 1, [capacitor], f_pump, 2)


@pytest.mark.parametrize("share, turns", [(0.7, 0), (1.4, 2)])
def test_parametric_oscillation_threshold(share, turns):
    # below the threshold the locus stays clear; above it a pair of right-half-plane modes
    # (one a sideband pair) shows, although the capacitor alone has no transconductance
    res = nyquist(parametric_tank(share * 2 / Q_TANK).fte, 50e6, 2e12)
    assert res.encirclements == turns
    assert (res.signed > 0) == (turns == 0)
    assert abs(res.fte[-1] - 1) < 1e-4 and 0.9 < res.scale < 1


@pytest.mark.parametrize("gm, turns", [(3e-3, 2), (1e-3, 0)])
def test_planted_transconductance_in_tank(gm, turns):
    # a SPICE-style G element from the tank node onto itself is a negative conductance;
    # its reference is nothing, so it encircles when it outweighs the 2 mS loss
    tank = rc_embedding(2e-3, 0.5e-12, 1 / ((2 * np.pi * 6e9) ** 2 * 0.5e-12))
    planted = Transconductance("gneg", [None, 0, 0, None], gm)
    res = nyquist(PumpedNetwork(tank, 1, [planted], F_LO, 0).fte, 50e6, 2e12)
    assert res.encirclements == turns
    assert res.signed == pytest.approx((2e-3 - gm) / 2e-3, rel=0.01)


def test_huge_ratio_is_compressed_not_overflowed():
    from eismixer.stability import compressed
    assert compressed(np.log(0.3)) == pytest.approx(0.3)
    assert compressed(np.log(10.0)) == pytest.approx(10.0)
    assert compressed(np.log(10.0) + 1) == pytest.approx(20.0)
    assert np.isfinite(compressed(1500.0))                  # exp(1500) overflows a double
    # forty ports, each with a negative conductance of about 1e10 times its loss: the ratio
    # (1 - 1e10)^40, about +1e400, comes back as 10 (1 + ln 1e399) with its sign
    devices = [Transconductance(f"g{i}", [i, None, i, None], -1e7) for i in range(40)]
    emb = lambda f: np.repeat((1e-3 * np.eye(40))[None], np.size(f), 0).astype(complex)
    value = PumpedNetwork(emb, 40, devices, F_LO, 0).fte([0.0])[0]
    assert value.real == pytest.approx(10 * (1 + 399 * np.log(10)), rel=1e-6)
    assert abs(value.imag) < 1e-9 * abs(value)
