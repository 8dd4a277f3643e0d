import shutil
from pathlib import Path

import numpy as np
import pytest

from eismixer import ngspice, pumped
from eismixer.stability import StabilityInputError, locus_result, nyquist

pytestmark = pytest.mark.slow

F_LO = 10.5e9
CASES = Path(__file__).parent / "cases"
PORTS = ["xdut.base", "xdut.col", "xdut.emi", "xdut.lob", "xdut.loe"]


def deck(variant, lo=0.3):
    return ngspice.corner_header() + f""".include {CASES / "cb_pumped.spice"}
.include {CASES / "cb_planted.spice"}
Vcc vcc 0 3.3
Vb vb 0 1.9
Vlo lo 0 DC 0.9 SIN(0.9 {lo} 10.5G)
xdut vcc lo vb {variant}
"""


def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")


def run(variant, work, lo=0.3):
    return pumped.analyse(deck(variant, lo), F_LO, work, settle=3e-9, harmonics=3, points=32)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    needs_ngspice()
    return {variant: run(variant, tmp_path_factory.mktemp(variant)) for variant in ("cb_cap", "cb_lc")}


@pytest.mark.parametrize("variant", ["cb_cap", "cb_lc"])
def test_runs_end_to_end(results, variant):
    res = results[variant]
    assert np.isfinite(res.distance) and res.distance > 0
    assert np.isfinite(res.band_distance)
    assert res.ports == PORTS
    assert res.pumped == ["xdut.xcore.xq1", "xdut.xcore.xq2"]
    # the locus closes at 1 and is conjugate-symmetric
    assert abs(abs(res.fte[-1]) - 1) < 1e-9 and abs(res.fte[-1] - 1) < 0.15
    np.testing.assert_allclose(res.fte[::-1], np.conj(res.fte))
    assert res.csv.is_file()
    assert res.encirclements == 0          # both variants settle to a periodic LO steady state
    # the margin is a least characteristic value, read with its weakest sources
    assert 0 < res.margin.margin <= 1.05 and res.margin_figure == res.margin.margin
    assert res.margin_csv.is_file() and len(res.loops) == 3
    assert all(abs(value) > 0 for _, _, value in res.loops)
    assert abs(res.loops[0][2]) <= abs(res.loops[-1][2])
    assert any("xdut.xcore.xq" in source for source, _, _ in res.loops)


def test_capacitor_less_stable_in_band(results):
    # a plain capacitance on the pumped emitter node is where this topology oscillates;
    # a series L-C is inductive above its resonance and removes that negative resistance
    assert results["cb_cap"].band_distance < results["cb_lc"].band_distance


def test_capacitor_less_stable_signed(results):
    # the same comparison on the reported figure (least distance over the whole locus)
    assert results["cb_cap"].signed < results["cb_lc"].signed


@pytest.fixture(scope="module")
def lo_off(tmp_path_factory):
    needs_ngspice()
    out = {}
    for variant in ("cb_lc", "cb_neg"):
        work = tmp_path_factory.mktemp(f"{variant}_off")
        setup = pumped.build(deck(variant, lo=0.0), F_LO, work, settle=3e-9, harmonics=3, points=32,
                             f_stop=30e12)
        locus = setup.network.fte
        out[variant] = (setup, locus, pumped.lti_agreement(setup, work))
    return out


@pytest.mark.parametrize("variant, turns", [("cb_lc", 0), ("cb_neg", 2)])
def test_lo_off_agrees_with_ngspice_ac(lo_off, variant, turns):
    # LO off the circuit is time-invariant: det Y of the check must be ngspice's own, and
    # the locus of ngspice's det Y over the passive reference counts the same modes. The
    # planted tank near 500 GHz is a complex pair of right-half-plane modes.
    setup, fte, (freqs, ratio, spice_fte) = lo_off[variant]
    assert not setup.network.varying
    assert np.abs(np.log(ratio)).max() < 0.02
    spice_turns = locus_result(freqs, spice_fte / abs(spice_fte[-1])).encirclements
    check = nyquist(fte, 50e6, 30e12)
    assert spice_turns == turns
    assert check.encirclements == (2 * 3 + 1) * turns      # each mode once on every sideband
    assert (check.signed > 0) == (turns == 0)


def test_bad_inputs_raise(tmp_path):
    needs_ngspice()
    text = deck("cb_cap")
    with pytest.raises(pumped.PumpedError, match="no npn13G2"):
        pumped.analyse(text.replace("xdut vcc lo vb cb_cap", "rdut vcc 0 1k"), F_LO, tmp_path, 3e-9, 3,
                       points=32)
    with pytest.raises(StabilityInputError):                     # 32 samples cannot carry K = 8
        pumped.analyse(text, F_LO, tmp_path, 3e-9, 8, points=32)
    with pytest.raises(pumped.PumpedError, match="settle"):      # less than one period to settle
        pumped.analyse(text, F_LO, tmp_path, 50e-12, 3, points=32)
    with pytest.raises(pumped.PumpedError, match="neither passive"):   # an unknown cell is refused
        pumped.analyse(text + "Xbad vcc 0 no_such_cell\n", F_LO, tmp_path, 3e-9, 3, points=32)
    with pytest.raises(pumped.PumpedError, match="not found"):
        pumped.analyse(text + ".include nowhere.spice\n", F_LO, tmp_path, 3e-9, 3, points=32)
    with pytest.raises(ngspice.SimulationError):                 # an ngspice error is raised
        pumped.analyse(text.replace("Vb vb 0 1.9", "Vb vb 0 {nothing}"), F_LO, tmp_path, 3e-9, 3, points=32)
