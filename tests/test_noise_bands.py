import math

import numpy as np
import pytest

from eismixer import netlist, noise
from eismixer.tones import MeasurementError

ROLES_CASE = "tests/cases/noise_core.spice"
F_LO, F_IF = 10.5e9, 1.5e9
PHASES = 8


def bands():
    return noise.lo_bands(F_LO, F_IF, PHASES)


def per_band(values):
    """A row over the bands, zero except at the frequencies given in GHz."""
    row = np.zeros(len(bands()))
    for gigahertz, value in values.items():
        row[noise.band_index(bands(), gigahertz * 1e9)] = value
    return row


def test_bands_of_eight_phases():
    found = [(round(f / 1e9, 3), order, conjugate, weight) for f, order, conjugate, weight in bands()]
    assert found == [(1.5, 0, False, 1.0), (9.0, 1, True, 1.0), (12.0, -1, False, 1.0),
                     (19.5, 2, True, 1.0), (22.5, -2, False, 1.0), (30.0, 3, True, 1.0),
                     (33.0, -3, False, 1.0), (40.5, 4, True, 0.5), (43.5, -4, False, 0.5)]


def test_lower_band_comes_through_the_positive_harmonic():
    # a quad of harmonic +1 alone carries the 9 GHz band and nothing of the 12 GHz band
    quad = np.exp(2j * math.pi * np.arange(PHASES) / PHASES)
    transfer = np.ones((PHASES, len(bands())))
    density = np.tile(per_band({9: 4.0, 12: 1.0}), (PHASES, 1))
    folded = noise.band_densities(quad, transfer, density, bands())
    assert folded.sum() == pytest.approx(4.0)
    assert folded[noise.band_index(bands(), 12e9)] == pytest.approx(0.0, abs=1e-12)


def test_input_phase_that_turns_with_the_lo_moves_the_band():
    # the same quad, with the input's phase turning once a period at 12 GHz, now carries 12 GHz
    quad = np.exp(2j * math.pi * np.arange(PHASES) / PHASES)
    transfer = np.ones((PHASES, len(bands())), dtype=complex)
    transfer[:, noise.band_index(bands(), 12e9)] = np.exp(-4j * math.pi * np.arange(PHASES) / PHASES)
    density = np.tile(per_band({12: 1.0}), (PHASES, 1))
    assert noise.band_densities(quad, transfer, density, bands()).sum() == pytest.approx(1.0)


def test_flat_input_network_gives_the_frozen_average():
    quad = np.array([1.0, 0.2, -0.9, -1.1, -0.8, -0.1, 0.95, 1.05]) * np.exp(-0.46j)
    transfer = np.full((PHASES, len(bands())), 0.8)
    density = np.full((PHASES, len(bands())), 3.0)
    folded = noise.band_densities(quad, transfer, density, bands())
    assert folded.sum() == pytest.approx(3.0 * np.mean(np.abs(quad) ** 2), rel=1e-12)


def test_band_densities_refuse_garbled_input():
    quad = np.ones(PHASES)
    good = np.ones((PHASES, len(bands())))
    with pytest.raises(MeasurementError):
        noise.band_densities(quad, good[:, :-1], good, bands())
    with pytest.raises(MeasurementError):
        noise.band_densities(quad, np.zeros_like(good), good, bands())
    garbled = good.copy()
    garbled[3, 2] = float("nan")
    with pytest.raises(MeasurementError):
        noise.band_densities(quad, good, garbled, bands())
    with pytest.raises(MeasurementError):
        noise.band_densities(quad, good, -good, bands())


def test_a_band_missing_from_the_sweep_fails():
    frequencies = np.arange(1, 30) * 1.5e9
    values = np.arange(29.0)
    assert noise.at_bands(frequencies, values, bands(), "sweep")[2] == 7.0
    with pytest.raises(MeasurementError, match="12 GHz"):
        noise.at_bands(frequencies[frequencies != 12e9], values[:-1], bands(), "sweep")
    with pytest.raises(MeasurementError):
        noise.at_bands(frequencies, values[:-1], bands(), "sweep")
    with pytest.raises(MeasurementError):
        noise.lo_bands(F_LO, F_IF, 7)


# the budget of a quad G_j = 2 cos(2 pi j / 8): |c_-1|^2 = |c_+1|^2 = 1, no IF term, mean G^2 = 2

def roles():
    return noise.core_roles(netlist.read_files([ROLES_CASE]))


def phase_set(source_output=2.0):
    quad = 2 * np.cos(2 * math.pi * np.arange(PHASES) / PHASES)
    phases = []
    for value in quad:
        phases.append({
            "output": {"rrfp": source_output, "n.xdut.xcore.x1.nr1": 0.4, "q.xdut.xcore.xq3.qnpn13g2_rb": 3.0},
            "bases": {"rrfp": per_band({1.5: 1.0, 9: 0.25, 12: 0.5}),
                      "n.xdut.xcore.x1.nr1": per_band({1.5: 0.2, 9: 0.1, 12: 0.1}),
                      "q.xdut.xcore.xq3.qnpn13g2_rb": np.full(len(bands()), 1e-3)},
            "quad": value,
            "input": np.ones(len(bands())),
        })
    return phases


def test_budget_of_known_sources():
    folded, direct, signal = noise.banded_budget(phase_set(), bands(), roles(), F_LO + F_IF)
    assert signal == pytest.approx(0.5)
    assert folded["RF source"] == pytest.approx(0.75)
    assert folded["R_B"] == pytest.approx(0.2)
    assert direct["RF source"] == pytest.approx(0.0, abs=1e-12)
    # not carried by the bases, so kept as it is at the IF
    assert folded["quad, ohmic"] == 0.0
    assert direct["quad, ohmic"] == pytest.approx(3.0)


def test_factor_takes_folded_noise_over_its_own_band_and_direct_noise_over_the_pumped_one():
    folded, direct, signal = noise.banded_budget(phase_set(), bands(), roles(), F_LO + F_IF)
    parts = noise.banded_factor(folded, direct, signal, 0.4)
    assert parts["RF source"] == pytest.approx(1.5)
    assert parts["R_B"] == pytest.approx(0.4)
    assert parts["quad, ohmic"] == pytest.approx(7.5)
    assert sum(parts.values()) == pytest.approx(9.4)
    with pytest.raises(MeasurementError):
        noise.banded_factor(folded, direct, signal, 0.0)
    with pytest.raises(MeasurementError):
        noise.banded_factor(folded, {**direct, "R_B": float("nan")}, signal, 0.4)
    with pytest.raises(MeasurementError):
        noise.banded_factor(folded, {"RF source": 1.0}, signal, 0.4)


def test_budget_refuses_runs_that_do_not_belong_together():
    with pytest.raises(MeasurementError, match="rrfp"):
        noise.banded_budget(phase_set(source_output=3.0), bands(), roles(), F_LO + F_IF)
    renamed = phase_set()
    renamed[4]["bases"]["rrfn"] = renamed[4]["bases"].pop("rrfp")
    with pytest.raises(MeasurementError, match="different noise sources"):
        noise.banded_budget(renamed, bands(), roles(), F_LO + F_IF)
    short = phase_set()
    short[2]["bases"]["rrfp"] = short[2]["bases"]["rrfp"][:-1]
    with pytest.raises(MeasurementError):
        noise.banded_budget(short, bands(), roles(), F_LO + F_IF)
    with pytest.raises(MeasurementError):
        noise.banded_budget(phase_set()[:1], bands(), roles(), F_LO + F_IF)


def test_row_takes_the_larger_figure_either_way_round():
    assert noise.worse_figure(9.47, 7.87) == 9.47
    assert noise.worse_figure(7.87, 9.47) == 9.47
    assert noise.worse_figure(4.18, 5.93) == 5.93
    assert noise.worse_figure(5.93, 4.18) == 5.93
    with pytest.raises(MeasurementError):
        noise.worse_figure(9.47, float("nan"))
    with pytest.raises(MeasurementError):
        noise.worse_figure()
