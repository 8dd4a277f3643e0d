import math

import pytest

from eismixer import match
from eismixer.tones import MeasurementError

F = 12e9
OMEGA = 2 * math.pi * F
LOSSLESS = dict(q=1e12)

# 300 ohm differential core (150 ohm a half) brought to 50 ohm a half: Q = sqrt(2)
CORE = 300.0 + 0j
SHUNT_L = 150 / (math.sqrt(2) * OMEGA)
SERIES_C = 1 / (OMEGA * 50 * math.sqrt(2))
OPEN = 1e15


def test_exact_l_match_reflects_nothing():
    assert match.half_impedance(CORE, F, SERIES_C, SHUNT_L, OPEN, **LOSSLESS) == pytest.approx(50.0, abs=1e-6)
    assert match.return_loss_db(CORE, F, SERIES_C, SHUNT_L, OPEN, **LOSSLESS) > 60


def test_wrong_parts_show():
    # either part off by a factor of 2 leaves |gamma| at 1/3 or worse; a core far more
    # capacitive than the shunt L can tune out reflects nearly all
    for series_c, shunt_l in ((SERIES_C, 2 * SHUNT_L), (SERIES_C, SHUNT_L / 2),
                              (SERIES_C / 2, SHUNT_L), (2 * SERIES_C, SHUNT_L)):
        assert match.return_loss_db(CORE, F, series_c, shunt_l, OPEN, **LOSSLESS) < 9.6
    capacitive_core = 1 / (1 / CORE + 2j * OMEGA * 2 * 100e-15)
    assert match.return_loss_db(capacitive_core, F, SERIES_C, SHUNT_L, OPEN, **LOSSLESS) < 3


def test_padding_and_loss_load_the_node():
    # 150 ohm of padding halves the node's resistance: 75 ohm into the same network
    padded = match.return_loss_db(CORE, F, SERIES_C, SHUNT_L, 150.0, **LOSSLESS)
    assert padded == pytest.approx(20 * math.log10(3), abs=1e-6)
    assert match.return_loss_db(CORE, F, SERIES_C, SHUNT_L, OPEN, q=10) < 30


def test_step_up_of_the_matched_node():
    # matched: |V| = Vs sqrt(150 / 200); on the source directly: Vs 150 / 200
    expected = 20 * math.log10(math.sqrt(0.75) / 0.75)
    assert match.step_up_db(CORE, F, SERIES_C, SHUNT_L, OPEN, **LOSSLESS) == pytest.approx(expected, abs=1e-6)
    assert match.step_up_db(CORE, F, SERIES_C, SHUNT_L, 150.0, **LOSSLESS) < expected - 1


def test_loaded_q_of_the_matched_node():
    assert match.loaded_q(CORE, F, SHUNT_L, OPEN, **LOSSLESS) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert match.loaded_q(CORE, F, SHUNT_L, 150.0, **LOSSLESS) == pytest.approx(1 / (2 * math.sqrt(2)), rel=1e-6)


def test_missing_or_wrong_inputs_fail():
    for core in (None, complex(math.nan, 0), -100 + 0j, 0j):
        with pytest.raises(MeasurementError):
            match.return_loss_db(core, F, SERIES_C, SHUNT_L, OPEN)
    for values in ((0.0, SHUNT_L, OPEN), (SERIES_C, -SHUNT_L, OPEN), (SERIES_C, SHUNT_L, math.nan)):
        with pytest.raises(MeasurementError):
            match.return_loss_db(CORE, F, *values)
    with pytest.raises(MeasurementError):
        match.step_up_db(CORE, 0.0, SERIES_C, SHUNT_L, OPEN)


# TOP LEVEL WITHOUT THE MATCH

MATCHED_TOP = """.subckt eismixer RFP RFN GND
xcore rf_bp rf_bn ls1 GND mixer_core
xlstab1 ls1 GND ind_q10 l=0.75n f0=4e9

* RF MATCH
xcmatchp RFP rf_bp cap_cmim w=10e-6 l=10e-6 m=1
xcmatchn RFN rf_bn cap_cmim w=10e-6 l=10e-6 m=1

xwires RFP RFN GND wire_loads
.ends
"""


def test_without_match_puts_the_core_on_the_pins():
    bare = match.without_match(MATCHED_TOP)
    assert "xcore RFP RFN ls1 GND mixer_core" in bare
    assert "cap_cmim" not in bare and "RF MATCH" not in bare
    assert "xlstab1 ls1 GND ind_q10 l=0.75n f0=4e9\n\nxwires RFP RFN GND wire_loads" in bare


def test_without_match_of_a_garbled_top_fails():
    for text in (MATCHED_TOP.replace("* RF MATCH\n", ""),
                 MATCHED_TOP.replace("xcore rf_bp rf_bn", "xcore RFP RFN"),
                 MATCHED_TOP.replace("m=1\n\nxwires", "m=1\nxwires"),
                 MATCHED_TOP.replace("xwires RFP RFN", "xwires rf_bp RFN")):
        with pytest.raises(MeasurementError):
            match.without_match(text)
