import shutil

import numpy as np
import pytest

from eismixer import ngspice, pumped
from eismixer.stability import StabilityInputError

pytestmark = pytest.mark.slow

F_LO = 10.5e9


def deck(variant, case):
    return ngspice.corner_header() + f""".include {case}
.param lo_on=1
Vcc vcc 0 3.3
Vb vb 0 1.9
Vlo lo 0 DC 0.9 SIN(0.9 {{0.3*lo_on}} 10.5G)
xdut vcc lo vb {variant}
"""


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    from pathlib import Path
    case = Path(__file__).parent / "cases" / "cb_pumped.spice"
    out = {}
    for variant in ("cb_cap", "cb_lc"):
        work = tmp_path_factory.mktemp(variant)
        out[variant] = pumped.analyse(deck(variant, case), case, "xdut.xcore", "cb_core", F_LO,
                                      work, settle=3e-9, harmonics=3, points=32)
    return out


@pytest.mark.parametrize("variant", ["cb_cap", "cb_lc"])
def test_runs_end_to_end(results, variant):
    res = results[variant]
    assert np.isfinite(res.distance) and res.distance > 0
    assert np.isfinite(res.band_distance)
    assert res.ports == ["xdut.base", "xdut.col", "xdut.emi", "xdut.lob", "xdut.loe"]
    # the locus closes: FTE comes back near 1 at both ends of the sweep, conjugate-symmetric
    assert abs(res.fte[-1] - 1) < 0.5 and abs(res.fte[0] - 1) < 0.5
    np.testing.assert_allclose(res.fte[::-1], np.conj(res.fte))
    assert res.csv.is_file()
    assert res.encirclements == 0          # both variants settle to a periodic LO steady state


def test_capacitor_less_stable_in_band(results):
    # a plain capacitance on the pumped emitter node is where this topology oscillates;
    # a series L-C is inductive above its resonance and removes that negative resistance
    assert results["cb_cap"].band_distance < results["cb_lc"].band_distance


@pytest.mark.xfail(strict=True, reason="listed miss: the whole-locus figure is set near 1 THz, where the "
                   "frozen device models are extrapolated, and ranks the plain capacitor as the more stable")
def test_capacitor_less_stable_signed(results):
    # the same comparison on the reported figure (least distance over the whole locus)
    assert results["cb_cap"].signed < results["cb_lc"].signed


def test_bad_inputs_raise(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    from pathlib import Path
    case = Path(__file__).parent / "cases" / "cb_pumped.spice"
    text = deck("cb_cap", case)
    with pytest.raises(pumped.PumpedError, match="xnothere"):
        pumped.analyse(text, case, "xdut.xnothere", "cb_core", F_LO, tmp_path, 3e-9, 3, points=32)
    with pytest.raises(StabilityInputError):                     # 32 samples cannot carry K = 8
        pumped.analyse(text, case, "xdut.xcore", "cb_core", F_LO, tmp_path, 3e-9, 8, points=32)
    with pytest.raises(pumped.PumpedError, match="settle"):      # less than one period to settle
        pumped.analyse(text, case, "xdut.xcore", "cb_core", F_LO, tmp_path, 50e-12, 3, points=32)
    broken = text.replace("Vcc vcc 0 3.3", "Vcc vcc 0 3.3\nXbad vcc 0 no_such_cell")
    with pytest.raises(ngspice.SimulationError):                 # an ngspice error is raised
        pumped.analyse(broken, case, "xdut.xcore", "cb_core", F_LO, tmp_path, 3e-9, 3, points=32)
