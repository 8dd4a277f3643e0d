import importlib.util
from pathlib import Path

import numpy as np
import pytest

from eismixer.tones import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)

SLOPE = 0.8e-3 * np.exp(1j * 0.9)
RESIDUE = 0.02e-3j * SLOPE / abs(SLOPE)       # off the line, so the null stays where it is


def runs(null, line_null):
    """Phasor sources whose nulls differ, with the codes each was asked for."""
    asked = {"measure": [], "line": []}

    def measure(rangebit, code):
        asked["measure"].append(code)
        return (code - null) * SLOPE + RESIDUE

    def line(rangebit, code):
        asked["line"].append(code)
        return (code - line_null) * SLOPE + RESIDUE

    return measure, line, asked


def test_code_is_solved_on_the_line_runs_and_checked_on_the_full_run():
    measure, line, asked = runs(null=21.2, line_null=21.4)
    code, exact, untrimmed, checked = trim_bench.trim_range(measure, line, 0)
    assert code == 21
    assert exact == pytest.approx(21.4, abs=1e-9)
    assert sorted(asked["line"]) == [0, 31]
    assert asked["measure"] == [16, 21]
    assert untrimmed == pytest.approx((16 - 21.2) * SLOPE + RESIDUE)
    assert checked == pytest.approx((21 - 21.2) * SLOPE + RESIDUE)


def test_midscale_is_kept_when_the_code_leaks_more():
    measure, line, asked = runs(null=15.9, line_null=17.0)
    code, exact, untrimmed, checked = trim_bench.trim_range(measure, line, 1)
    assert code == 16
    assert exact == pytest.approx(17.0, abs=1e-9)
    assert checked == untrimmed


def test_garbled_line_run_fails():
    measure, _, _ = runs(null=10.0, line_null=10.0)
    with pytest.raises(MeasurementError):
        trim_bench.trim_range(measure, lambda rangebit, code: complex(float("nan"), 0), 0)
