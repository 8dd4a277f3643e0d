import numpy as np
import pytest

from eismixer.stability import (DispersiveDevice, characteristic_margin, EmbeddingTable, NyquistResult, PumpedDevice,
                                PumpedNetwork, StabilityInputError, Transconductance,
                                capacitance_conversion_matrix, conversion_matrix, locus_result,
                                nyquist, reciprocal, winding_number, worst)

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


def parametric_tank(depth, harmonics=2):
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
    return PumpedNetwork(tank, 1, [capacitor], f_pump, harmonics)


@pytest.mark.parametrize("share, turns", [(0.7, 0), (1.4, 4)])
def test_parametric_oscillation_threshold(share, turns):
    # below the threshold the locus stays clear; above it right-half-plane modes show,
    # although the capacitor alone has no transconductance. The count is the closed
    # polygon's over 50 000 frequencies, too fine to alias (a 40-a-decade polygon read 2).
    network = parametric_tank(share * 2 / Q_TANK)
    res = nyquist(network.fte, 50e6, 2e12)
    assert res.encirclements == turns
    dense = network.fte(np.geomspace(50e6, 2e12, 50_000))
    assert -winding_number(np.concatenate([np.conj(dense[::-1]), dense])) == turns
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


# ---------------------------------------------------------------- characteristic margin

def two_node_loop(gm, sources=1):
    """Node 0 (1 mS, 100 fF) drives node 1 (1 mS, 100 fF) through GM, split over SOURCES equal
    G elements in parallel; 2 kohm from node 1 back to node 0 closes the loop."""
    def emb(f):
        w = 2 * np.pi * np.atleast_1d(f)
        y = np.zeros((w.size, 2, 2), dtype=complex)
        y[:, 0, 0] = y[:, 1, 1] = 1e-3 + 0.5e-3 + 1j * w * 100e-15
        y[:, 0, 1] = y[:, 1, 0] = -0.5e-3
        return y
    devices = [Transconductance(f"g{i}", [1, None, 0, None], gm / sources) for i in range(sources)]
    return emb, devices


def loop_gain(emb, gm, freqs):
    """Return ratio T = gm Z0[0, 1] of the single loop, from the embedding alone."""
    z = np.linalg.inv(emb(freqs))
    return gm * z[:, 0, 1]


def test_single_loop_margin_is_least_one_plus_t():
    # one G element in one loop: Y0^-1 Y has one characteristic value 1 + T, the rest 1.
    # Negative feedback over two poles dips to |1 + T| = 0.32 near 15 GHz.
    emb, devices = two_node_loop(160e-3)
    net = PumpedNetwork(emb, 2, devices, F_LO, 0)
    result = characteristic_margin(net.characteristic_values, 1e6, 1e12)
    dense = np.geomspace(1e6, 1e12, 20000)
    expected = min(np.abs(1 + loop_gain(emb, 160e-3, dense)).min(), 1.0)
    assert result.margin == pytest.approx(expected, rel=0.02)
    assert 0.2 < expected < 0.5 and 5e9 < result.frequency < 50e9
    ((_, _, value),) = net.return_differences(result.frequency)
    assert abs(value) == pytest.approx(result.margin, rel=1e-6)
    assert nyquist(net.fte, 1e6, 1e12).encirclements == 0


def ring(gain, cells=3, ports_offset=0, total=None):
    """CELLS nodes in a ring, each 1 mS and 100 fF to ground, node i driving node i+1 through
    a G element of gain * 1 mS: loop product gain^cells / (1 + j w C/G)^cells."""
    total = cells if total is None else total
    devices = [Transconductance(f"ring{ports_offset + i}", [ports_offset + (i + 1) % cells, None,
                                                           ports_offset + i, None], gain * 1e-3)
               for i in range(cells)]
    return devices


def grounded_rc(ports):
    def emb(f):
        w = 2 * np.pi * np.atleast_1d(f)
        return (1e-3 + 1j * w * 100e-15)[:, None, None] * np.eye(ports)[None]
    return emb


def test_ring_of_three_reads_cube_root_of_the_loop():
    # the characteristic values of a ring are 1 + T^(1/3) times the cube roots of one: at the
    # critical phase (w = 0 here, T = -0.8^3) the margin is 1 - |T|^(1/3) = 0.2, where the
    # single-loop |1 + T| would read 0.488
    a = 0.8
    net = PumpedNetwork(grounded_rc(3), 3, ring(-a), F_LO, 0)
    result = characteristic_margin(net.characteristic_values, 1e3, 1e12)
    assert result.margin == pytest.approx(1 - a, rel=0.02)
    assert result.frequency < 1e6
    # every source of the ring returns the whole loop, 1 + T
    for _, _, value in net.return_differences(1e3):
        assert value == pytest.approx(1 - a ** 3, rel=1e-4)
    assert nyquist(net.fte, 1e3, 1e12).encirclements == 0


@pytest.mark.parametrize("sources", [1, 2, 4])
def test_parallel_sources_read_one_loop(sources):
    # |1 + T| = 0.1 at w = 0 whether one source or four in parallel carry the loop; the
    # merged source's return difference reads it too
    gm = -0.9 / np.linalg.inv(two_node_loop(1.0)[0](np.array([0.0])))[0, 0, 1].real
    emb, devices = two_node_loop(gm, sources)
    net = PumpedNetwork(emb, 2, devices, F_LO, 0)
    result = characteristic_margin(net.characteristic_values, 1e3, 1e12)
    assert result.margin == pytest.approx(0.1, rel=0.02)
    ((group, sideband, value),) = net.return_differences(1e3)
    assert len(group) == sources and sideband == 0
    assert abs(value) == pytest.approx(0.1, rel=0.02)


def test_margin_does_not_compound_over_isolated_copies():
    # twenty isolated, stable rings of margin 0.5 beside a loop of margin 0.1 leave the margin
    # alone, while the whole ratio's least distance falls with each ring's 1 + T = 0.875
    gm = -0.9 / np.linalg.inv(two_node_loop(1.0)[0](np.array([0.0])))[0, 0, 1].real
    emb_loop, loop = two_node_loop(gm)
    alone = PumpedNetwork(emb_loop, 2, loop, F_LO, 0)
    copies = 20
    ports = 2 + 3 * copies

    def emb(f):
        y = np.zeros((np.size(f), ports, ports), dtype=complex)
        y[:, :2, :2] = emb_loop(f)
        y[:, 2:, 2:] = grounded_rc(3 * copies)(f)
        return y

    devices = list(loop)
    for k in range(copies):
        devices += ring(-0.5, ports_offset=2 + 3 * k)
    crowded = PumpedNetwork(emb, ports, devices, F_LO, 0)
    one = characteristic_margin(alone.characteristic_values, 1e3, 1e12)
    many = characteristic_margin(crowded.characteristic_values, 1e3, 1e12)
    assert abs(many.margin - one.margin) < 0.02
    assert nyquist(crowded.fte, 1e3, 1e12).distance < 0.1 * nyquist(alone.fte, 1e3, 1e12).distance


def tank_margin(share, harmonics=2):
    """Locus and margin of the pumped tank, the margin also sampled where the locus turns fastest."""
    net = parametric_tank(share * 2 / Q_TANK, harmonics)
    locus = nyquist(net.fte, 50e6, 2e12)
    return locus, characteristic_margin(net.characteristic_values, 47e6, 2e12, extra=locus.rate_peaks())


def test_margin_holds_over_more_sidebands():
    # the pumped tank below threshold: four against six sidebands move the margin little
    margins = [tank_margin(0.7, harmonics)[1].margin for harmonics in (4, 6)]
    assert abs(margins[0] - margins[1]) < 0.02
    assert margins[0] == pytest.approx(0.30, abs=0.01)


def test_pumped_tank_margin_falls_to_its_threshold_and_turns_negative():
    # at the tank frequency a characteristic value passes 0.053 from the origin at 0.95 of
    # the threshold and 0.013 at 0.99 (a 2001-point sweep from 4.5 to 5.5 GHz)
    margins = [tank_margin(share)[1].margin for share in (0.5, 0.8, 0.95, 0.99)]
    assert margins[0] > margins[1] > margins[2] > margins[3]
    assert margins[2] == pytest.approx(0.0525, abs=0.005) and margins[3] < 0.02
    # above the threshold the locus keeps far from the origin, and the figure is negative;
    # the grid alone steps over the tank (0.79 at 25 GHz), the locus's fastest turns find it
    locus, margin = tank_margin(1.4)
    net = parametric_tank(1.4 * 2 / Q_TANK)
    alone = characteristic_margin(net.characteristic_values, 47e6, 2e12)
    assert alone.margin > 0.5
    assert locus.distance > 0.5 and locus.encirclements > 0
    assert margin.figure(locus.encirclements) < 0
    assert abs(margin.frequency - 5e9) < 0.1e9


def test_margin_rejects_garbled_values():
    with pytest.raises(StabilityInputError):
        characteristic_margin(lambda f: np.array([np.nan, 1.0]), 1e6, 1e9)
    with pytest.raises(StabilityInputError):
        characteristic_margin(lambda f: np.array([]), 1e6, 1e9)


# ---------------------------------------------------------------- turns that no grid can alias

def pole_zero_product(f, zeros, poles, unstable):
    """Product of (z/p) (1 + s/z)/(1 + s/p) over ZEROS and POLES and of (1 - s/u)/(1 + s/u) over
    UNSTABLE: 1 at infinite frequency when UNSTABLE has an even count."""
    s = 2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float))[:, None]
    log = (np.log(zeros / poles) + np.log(1 + s / zeros) - np.log(1 + s / poles)).sum(axis=1)
    log += (np.log(1 - s / unstable) - np.log(1 + s / unstable)).sum(axis=1)
    return np.exp(log)


def test_count_follows_a_phase_that_steps_over_a_turn_between_grid_points():
    # 400 pole-zero factors (pole at four times the zero), each turning by under 0.02 rad
    # over a step of a 40-a-decade grid, crowded about 1 GHz: their sum climbs by more than
    # a turn over such a step, and comes back. Two all-pass factors with right-half-plane
    # zeros make two clockwise turns. The closed polygon of the grid itself aliases.
    rng = np.random.default_rng(3)
    zeros = 1e9 * (1 + 0.02 * rng.standard_normal(400))
    poles = 4 * zeros
    unstable = np.array([0.3e9, 7e9])
    fte = lambda f: pole_zero_product(f, zeros, poles, unstable)
    one = lambda f: pole_zero_product(f, zeros[:1], poles[:1], np.array([]))
    grid = np.geomspace(1e3, 1e14, 441)
    assert np.abs(np.angle(one(grid[1:]) / one(grid[:-1]))).max() < 0.02
    dense = np.concatenate([fte(part) for part in np.array_split(np.geomspace(1e3, 1e14, 550_000), 50)])
    phase = np.unwrap(np.angle(dense))
    assert np.abs(phase[1250:] - phase[:-1250]).max() > 2 * np.pi      # 1250 fine steps a grid step
    assert -winding_number(np.concatenate([np.conj(dense[::-1]), dense])) == 2
    coarse = fte(grid)
    assert -winding_number(np.concatenate([np.conj(coarse[::-1]), coarse])) != 2
    res = nyquist(fte, 1e3, 1e12, f_max=1e14)
    assert res.encirclements == 2
    stable = nyquist(lambda f: pole_zero_product(f, zeros, poles, np.array([])), 1e3, 1e12, f_max=1e14)
    assert stable.encirclements == 0


def amplifier_cells(count, negative=None):
    """COUNT isolated common-emitter cells (fT near 300 GHz: gm 40 mS, C_pi 18 fF, C_mu 3 fF),
    each from 50 ohm into 500 ohm. NEGATIVE: a conductance (S) hung negative on the first cell's
    collector."""
    ports = 2 * count

    def emb(f):
        w = 2 * np.pi * np.atleast_1d(f)
        cell = np.zeros((w.size, 2, 2), dtype=complex)
        cell[:, 0, 0] = 20e-3 + 0.4e-3 + 1j * w * 21e-15
        cell[:, 1, 1] = 2e-3 + 1j * w * 3e-15
        cell[:, 0, 1] = cell[:, 1, 0] = -1j * w * 3e-15
        y = np.zeros((w.size, ports, ports), dtype=complex)
        for k in range(count):
            y[:, 2 * k:2 * k + 2, 2 * k:2 * k + 2] = cell
        return y

    devices = [Transconductance(f"gm{k}", [2 * k + 1, None, 2 * k, None], 40e-3) for k in range(count)]
    if negative is not None:
        devices.append(Transconductance("gneg", [1, None, 1, None], -negative))
    return PumpedNetwork(emb, ports, devices, F_LO, 0)


def test_many_stable_cells_count_no_turn_and_one_negative_resistance_counts():
    # each cell's factor reaches 1 only as gm / (w C): at 10 THz 200 of them still leave
    # about 7 rad, so the sweep must go on above its nominal top before it closes
    res = nyquist(amplifier_cells(200).fte, 1e6, 1e13, 10, f_max=1e16, end_tolerance=0.5)
    assert res.encirclements == 0
    assert res.frequencies[-1] > 1e14
    with pytest.raises(StabilityInputError, match="still moves"):
        nyquist(amplifier_cells(200).fte, 1e6, 1e13, 10, f_max=1e13, end_tolerance=1.0)
    res = nyquist(amplifier_cells(200, negative=3e-3).fte, 1e6, 1e13, 10, f_max=1e16, end_tolerance=0.5)
    assert res.encirclements == 1


# MARGIN FOLDED INTO ONE PUMP PERIOD

def _repeating_dip(period, at, depth, width):
    """Values that repeat with PERIOD and mirror about each multiple, a dip of DEPTH at AT."""
    def values(f):
        offset = abs(f - round(f / period) * period)
        dip = depth * np.exp(-((np.log(offset / at)) / width) ** 2) if offset > 0 else 0.0
        return np.array([1.0 - dip, 0.9 + 0.05j])
    return values


def test_folded_margin_reads_a_repeating_dip_with_fewer_points():
    period = 10e9
    values = _repeating_dip(period, 1.8e9, 0.6, 0.05)
    whole = characteristic_margin(values, 1e3, 1e12)
    folded = characteristic_margin(values, 1e3, 1e12, period=period)
    assert whole.margin == pytest.approx(0.4, abs=2e-3)
    assert folded.margin == pytest.approx(whole.margin, abs=2e-3)
    assert folded.frequency == pytest.approx(1.8e9, rel=0.02)
    assert folded.frequencies.size < whole.frequencies.size


def test_folded_margin_keeps_a_lower_value_above_the_band():
    period = 10e9
    repeating = _repeating_dip(period, 1.8e9, 0.6, 0.05)

    def values(f):
        broad = 0.8 * np.exp(-(np.log(f / 300e9) / 1.0) ** 2)
        return np.append(repeating(f), 1.0 - broad)

    folded = characteristic_margin(values, 1e3, 1e12, period=period)
    assert folded.margin == pytest.approx(0.2, abs=0.01)
    assert folded.frequency == pytest.approx(300e9, rel=0.1)


def test_folded_margin_folds_the_extra_frequencies():
    period = 10e9
    values = _repeating_dip(period, 1.8e9, 0.6, 0.002)
    plain = characteristic_margin(values, 1e3, 1e12, period=period)
    helped = characteristic_margin(values, 1e3, 1e12, period=period, extra=[3 * period + 1.8e9, 5 * period - 1.8e9])
    assert helped.margin == pytest.approx(0.4, abs=2e-3)
    assert plain.margin > helped.margin + 0.05


def test_folded_margin_needs_a_band_under_half_the_period():
    with pytest.raises(StabilityInputError):
        characteristic_margin(lambda f: np.array([1.0]), 6e9, 1e12, period=10e9)
