import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from eismixer import model
from eismixer.tones import MeasurementError


def staircase(a1, a3, a5=0.0, powers=np.arange(-30.0, -3.0, 3.0)):
    """Source amplitudes and the fundamental of a memoryless odd polynomial driven by each."""
    sources = np.sqrt(8 * 100 * 1e-3 * 10 ** (powers / 10))
    phase = 2 * math.pi * np.arange(256) / 256
    outputs = []
    for amplitude in sources:
        x = amplitude * np.cos(phase)
        y = a1 * x + a3 * x ** 3 + a5 * x ** 5
        outputs.append(2 * np.mean(y * np.cos(phase)))
    return sources, np.array(outputs)


# IIP3 FIT

def test_cubic_intercept_recovered():
    # intercept of 0 dBm: each tone's open-circuit amplitude sqrt(0.8) V, so a3 = -4/3 a1 / 0.8
    a1 = 1.7
    sources, outputs = staircase(a1, -4 / 3 * a1 / 0.8)
    fit = model.fit_compression(sources, outputs)
    assert model.iip3_dbm(fit) == pytest.approx(0.0, abs=0.1)
    assert fit.residual < 1e-6


def test_intercept_moves_with_a3():
    a1 = 0.8
    sources, outputs = staircase(a1, -4 / 3 * a1 / 0.8 * 4, powers=np.arange(-36.0, -9.0, 3.0))
    assert model.iip3_dbm(model.fit_compression(sources, outputs)) == pytest.approx(-6.02, abs=0.1)


def test_fifth_order_term_does_not_move_the_intercept():
    a1 = 1.0
    sources, outputs = staircase(a1, -4 / 3 * a1 / 0.8, a5=0.5)
    assert model.iip3_dbm(model.fit_compression(sources, outputs)) == pytest.approx(0.0, abs=0.1)


def test_expansive_third_order_fails():
    sources, outputs = staircase(1.0, +4 / 3 / 0.8)
    with pytest.raises(MeasurementError, match="expansive"):
        model.iip3_dbm(model.fit_compression(sources, outputs))


def test_inverted_output_fails():
    sources, outputs = staircase(1.0, -4 / 3 / 0.8)
    with pytest.raises(MeasurementError):
        model.iip3_dbm(model.fit_compression(sources, -outputs))


def test_too_few_points_fail():
    sources, outputs = staircase(1.0, -1.0)
    with pytest.raises(MeasurementError):
        model.fit_compression(sources[:4], outputs[:4])


def test_garbled_points_fail():
    sources, outputs = staircase(1.0, -1.0)
    broken = outputs.copy()
    broken[3] = np.nan
    with pytest.raises(MeasurementError):
        model.fit_compression(sources, broken)
    with pytest.raises(MeasurementError):
        model.fit_compression(sources, outputs[:-1])
    with pytest.raises(MeasurementError):
        model.fit_compression(np.r_[sources[:-1], -sources[-1]], outputs)
    with pytest.raises(MeasurementError):
        model.fit_compression(np.r_[sources[:-1], sources[0]], outputs)


# GAIN EQUATION

def test_gain_by_hand():
    # 100 ohm in, half the source's voltage at the pins; 20 mS times 100 ohm gives 1 V a volt
    # of pin voltage, so 0.5 V at the output a volt of source: 4 * 0.25 into 100 ohm = 0 dB
    parameters = model.GainParameters(0.02, 100.0, 1.0, 100.0)
    assert model.voltage_conversion(parameters) == pytest.approx(1.0)
    assert model.conversion_gain_db(parameters) == pytest.approx(6.0206, abs=1e-3)


def test_gain_follows_each_factor():
    base = model.conversion_gain_db(model.GainParameters(0.02, 100.0, 1.0, 100.0))
    assert model.conversion_gain_db(model.GainParameters(0.02, 100.0, 0.25, 100.0)) == pytest.approx(base - 12.04, abs=0.01)
    assert model.conversion_gain_db(model.GainParameters(0.04j, 100.0, 1.0, 100.0)) == pytest.approx(base + 6.02, abs=0.01)
    assert model.conversion_gain_db(model.GainParameters(0.02, 1e9, 1.0, 100.0)) == pytest.approx(base + 6.02, abs=0.01)


def test_zero_gain_fails():
    with pytest.raises(MeasurementError):
        model.conversion_gain_db(model.GainParameters(0.0, 100.0, 1.0, 100.0))


def test_degenerated_pair():
    # 2 V_T / I equal to R_E gives 1 / (2 R_E)
    thermal = model.BOLTZMANN * 300.15 / model.CHARGE
    current = 2 * thermal / 8.0
    assert model.degenerated_transconductance(current, 8.0, 27.0) == pytest.approx(1 / 16, rel=1e-6)


def test_square_pumping_fundamental():
    # pairs switched fully in turn: the quad's transconductance is a square wave of +-g,
    # whose first harmonic coefficient is 2 g / pi
    period = 1 / 10.5e9
    times = np.linspace(0, period, 1025)
    current_a = np.where(times < period / 2, 5e-3, 0.0)
    table = model.PairTable(np.linspace(1e-4, 6e-3, 60), np.linspace(1e-4, 6e-3, 60) * 10)
    quad = model.quad_transconductance(table, table, current_a, 5e-3 - current_a)
    first = model.harmonic(times, quad, period, 1)
    assert abs(first) == pytest.approx(2 * 0.05 / math.pi, rel=0.01)


def test_pair_table_refuses_current_beyond_it():
    table = model.PairTable(np.linspace(1e-4, 6e-3, 60), np.linspace(1e-4, 6e-3, 60) * 10)
    with pytest.raises(MeasurementError):
        table(np.array([1e-3, 7e-3]))


def test_harmonic_needs_one_period():
    period = 1e-10
    times = np.linspace(0, period / 2, 100)
    with pytest.raises(MeasurementError):
        model.harmonic(times, np.cos(2 * math.pi * times / period), period, 1)


# LEAKAGE AGAINST TRIM CODE

def test_leakage_line_null():
    direction = 0.3e-3 - 0.2e-3j
    offset = 0.01e-3j * direction / abs(direction)          # off the line by 10 uV
    phasor = lambda code: (code - 12.4) * direction + offset
    line = model.LeakageLine(phasor(0), phasor(31))
    assert line.null_code() == pytest.approx(12.4, abs=1e-9)
    assert line.residual() == pytest.approx(1e-5, rel=1e-6)
    assert abs(line(20)) == pytest.approx(abs(phasor(20)), rel=1e-9)


def test_leakage_line_end_codes_must_be_ordered():
    phasor = lambda code: (code - 7.0) * (1 + 1j) * 1e-4
    assert model.LeakageLine(phasor(0), phasor(31)).null_code() == pytest.approx(7.0)
    with pytest.raises(MeasurementError):
        model.LeakageLine(phasor(31), phasor(0), low=31, high=0)


def test_leakage_line_needs_moving_phasors():
    with pytest.raises(MeasurementError):
        model.LeakageLine(1e-4 + 0j, 1e-4 + 0j)
    with pytest.raises(MeasurementError):
        model.LeakageLine(complex(math.nan, 0), 1e-4 + 0j)


# PAIR BALANCE AND NOISE SHARES

def test_imbalance_either_order():
    assert model.imbalance_pct(36.0, 30.0) == pytest.approx(200 * 6 / 66)
    assert model.imbalance_pct(30.0, 36.0) == pytest.approx(200 * 6 / 66)
    with pytest.raises(MeasurementError):
        model.imbalance_pct(30.0, math.nan)
    with pytest.raises(MeasurementError):
        model.imbalance_pct(0.0, 30.0)


# TAIL CLAMPS OF THE BLOCK RUN

def model_bench():
    path = Path(__file__).resolve().parents[1] / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tail_record(bench, first, second, suffix=""):
    return {f"v({bench.core_net('tail1')}){suffix}": np.array(first),
            f"v({bench.core_net('tail2')}){suffix}": np.array(second)}


def test_tails_clear_of_the_clamps_pass():
    bench = model_bench()
    bench.check_tails(tail_record(bench, [0.61, 1.8], [0.61, 1.8]), [""])


@pytest.mark.parametrize("first, second", [([1.5, 0.25], [1.5, 1.5]), ([1.5, 1.5], [1.5, 2.55])])
def test_a_tail_near_either_edge_fails(first, second):
    bench = model_bench()
    with pytest.raises(bench.ngspice.SimulationError):
        bench.check_tails(tail_record(bench, first, second), [""])


def test_missing_or_nan_tail_fails():
    bench = model_bench()
    with pytest.raises(bench.ngspice.SimulationError):
        bench.check_tails(tail_record(bench, [1.5], [1.5]), ["", "#1"])
    with pytest.raises(bench.ngspice.SimulationError):
        bench.check_tails(tail_record(bench, [1.5, math.nan], [1.5, 1.5]), [""])
