import math
import sys
from pathlib import Path

import pytest

from eismixer.ngspice import SimulationError
from eismixer.tones import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rf_budget  # noqa: E402

F = 12e9
OMEGA = 2 * math.pi * F
CORE = 300.0 + 0j              # exactly matched to 50 ohm a half by these parts
SHUNT_L = 150 / (math.sqrt(2) * OMEGA)
SERIES_C = 1 / (OMEGA * 50 * math.sqrt(2))


def test_noise_bounds_of_a_lossless_match():
    # the node's source noise falls to 0.75 of the bare pin's; its impedance doubles
    # (75 ohm against 150 || 50 = 37.5 ohm), so current noise rises 3 times
    low, high = rf_budget.noise_figure_bounds(CORE, F, SERIES_C, SHUNT_L, 1e15, 0.0, q=1e12)
    total = 10 ** (rf_budget.BARE_NF_DB / 10)
    source = rf_budget.SOURCE_SHARE * total
    current = rf_budget.CURRENT_SHARE * total
    voltage = total - source - current
    assert low == pytest.approx(10 * math.log10(source + 0.75 * (voltage + current)), abs=1e-6)
    assert high == pytest.approx(10 * math.log10(source + 0.75 * voltage + 3.0 * current), abs=1e-6)


def test_padding_adds_its_noise():
    low, _ = rf_budget.noise_figure_bounds(CORE, F, SERIES_C, SHUNT_L, 1e15, 0.0, q=1e12)
    padded, _ = rf_budget.noise_figure_bounds(CORE, F, SERIES_C, SHUNT_L, 300.0, 0.0, q=1e12)
    assert padded > low + 0.5


def test_noise_bounds_of_a_wrong_input_fail():
    with pytest.raises(MeasurementError):
        rf_budget.noise_figure_bounds(-CORE, F, SERIES_C, SHUNT_L, 1e15, 0.0)
    with pytest.raises(MeasurementError):
        rf_budget.noise_figure_bounds(CORE, F, SERIES_C, 0.0, 1e15, 0.0)


def test_top_values_read_the_match():
    text = """xcmatchp RFP rf_bp cap_cmim w=10.66e-6 l=10.66e-6 m=1
xcmatchn RFN rf_bn cap_cmim w=10.66e-6 l=10.66e-6 m=1
xrpadp rf_bp GND GND rsil w=0.5e-6 l=43e-6 m=1 b=0
xrpadn rf_bn GND GND rsil w=0.5e-6 l=43e-6 m=1 b=0
xlmatchp rf_bp rf_ct ind_q10 l=0.63n f0=12e9
xlmatchn rf_bn rf_ct ind_q10 l=0.63n f0=12e9
"""
    values = rf_budget.top_values(text)
    assert values["inductance"] == pytest.approx(0.63e-9)
    assert values["cmim_w"] == pytest.approx(10.66e-6)
    assert values["padding"] == "w=0.5e-6 l=43e-6"
    assert rf_budget.cmim_value(values["cmim_w"], values["cmim_l"], "tt") == pytest.approx(172.2e-15, rel=1e-3)
    assert rf_budget.cmim_value(values["cmim_w"], values["cmim_l"], "fast_cold") == pytest.approx(155.1e-15, rel=1e-3)
    with pytest.raises(SimulationError):
        rf_budget.top_values(text.replace("l=0.63n f0=12e9\nxlmatchn", "l=0.7n f0=12e9\nxlmatchn"))


def test_missing_bare_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        rf_budget.read_bare(tmp_path / "none.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("corner,range,lo_dbm,inductor_shift,frequency_ghz,rl_db,r_ohm,c_ff,source\n")
    with pytest.raises(SimulationError):
        rf_budget.read_bare(empty)
