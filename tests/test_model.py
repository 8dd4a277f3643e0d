import dataclasses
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


def test_expansive_third_order_has_the_same_intercept():
    # two tones give products of |a3| either way
    sources, outputs = staircase(1.0, +4 / 3 / 0.8)
    fit = model.fit_compression(sources, outputs)
    assert fit.odd_polynomial[1] > 0
    assert model.iip3_dbm(fit) == pytest.approx(0.0, abs=0.1)
    assert model.two_tone_iip3_dbm(fit, -25.0) == pytest.approx(0.0, abs=0.1)


def test_limiter_small_signal_terms_under_hard_compression():
    # 0.5 tanh(4 x) on the bench's steps: a1 = 2, a3 = -32/3, so sqrt(4/3 |a1/a3|) = 0.5 V, -5.05 dBm
    powers = np.array([-30.0, -25, -20, -17, -14, -12, -10, -8, -6, -4, -2])
    sources = np.sqrt(8 * 100 * 1e-3 * 10 ** (powers / 10))
    phase = 2 * math.pi * np.arange(256) / 256
    outputs = np.array([2 * np.mean(0.5 * np.tanh(4 * a * np.cos(phase)) * np.cos(phase)) for a in sources])
    fit = model.fit_compression(sources, outputs)
    assert 20 * math.log10(fit.coefficients[0] / 2.0) == pytest.approx(0.0, abs=0.01)
    assert model.iip3_dbm(fit) == pytest.approx(10 * math.log10(0.25 / 0.8), abs=0.15)
    assert fit(sources) / outputs == pytest.approx(np.ones(sources.size), abs=1e-3)
    assert fit.residual < 1e-3


def test_fit_takes_the_smallest_step_in_any_order():
    sources, outputs = staircase(1.2, -1.5, a5=0.8)
    forward = model.fit_compression(sources, outputs)
    backward = model.fit_compression(sources[::-1], outputs[::-1])
    assert backward.coefficients == pytest.approx(forward.coefficients, rel=1e-9)
    assert forward.coefficients[0] == pytest.approx(1.2, rel=1e-6)


def test_describing_factors():
    assert [model.describing_factor(n) for n in (1, 3, 5, 7)] == pytest.approx([1, 3 / 4, 5 / 8, 35 / 64])
    with pytest.raises(MeasurementError):
        model.describing_factor(4)


def test_two_tone_intercept_of_a_known_quintic():
    # closed form for x = A cos w1 t + A cos w2 t: fundamental a1 A + 9/4 a3 A^3 + 25/4 a5 A^5,
    # product 2 w1 - w2 3/4 a3 A^3 + 25/8 a5 A^5
    a1, a3, a5 = 2.0, -2.5, 4.0
    fit = model.CompressionFit((a1, 3 / 4 * a3, 5 / 8 * a5), 0.0, 8)
    for level in (-25.0, -15.0):
        amplitude = math.sqrt(8 * 100 * 1e-3 * 10 ** (level / 10))
        fundamental = a1 * amplitude + 9 / 4 * a3 * amplitude ** 3 + 25 / 4 * a5 * amplitude ** 5
        product = 3 / 4 * a3 * amplitude ** 3 + 25 / 8 * a5 * amplitude ** 5
        expected = level + 10 * math.log10(abs(fundamental / product))
        assert model.two_tone_iip3_dbm(fit, level) == pytest.approx(expected, abs=1e-6)


def test_two_tone_intercept_moves_with_a3():
    a1 = 1.5
    fit = model.CompressionFit((a1, 3 / 4 * (-4 / 3 * a1 / 0.8)), 0.0, 8)
    doubled = model.CompressionFit((a1, 3 / 4 * (-8 / 3 * a1 / 0.8)), 0.0, 8)
    assert model.two_tone_iip3_dbm(fit, -30.0) == pytest.approx(0.0, abs=0.05)
    assert model.two_tone_iip3_dbm(doubled, -30.0) == pytest.approx(-3.01, abs=0.05)
    with pytest.raises(MeasurementError):
        model.two_tone_iip3_dbm(model.CompressionFit((-a1, 3 / 4 * (4 / 3 * a1 / 0.8)), 0.0, 8), -30.0)
    with pytest.raises(MeasurementError):
        model.two_tone_iip3_dbm(model.CompressionFit((a1, 0.0), 0.0, 8), -30.0)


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
    with pytest.raises(MeasurementError):
        model.fit_compression(sources, outputs, order=8)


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
# NOISE FIGURE

F_LO, F_IF = 10.5e9, 1.5e9
F_RF = F_LO + F_IF
LO_PERIOD = 1 / F_LO
KT4 = 4 * model.BOLTZMANN * 300.15


def lo_grid(points=257):
    times = np.linspace(0, LO_PERIOD, points)
    return times, 2 * math.pi * times / LO_PERIOD


def flat(value, times, harmonics=7):
    """The same transfer at the IF and at every band up to HARMONICS."""
    return {f: np.full(times.shape, value, dtype=complex) for _, f in model.sidebands(F_LO, F_IF, harmonics)}


def silent_buffer():
    return model.FollowerNoise(gain=0.5, source_impedance=250.0, collector_current=1e-15, base_current=1e-18,
                               device_gm=1e3, base_resistance=1e-9, emitter_resistance=1e-9, output_resistor=1e-9,
                               sink_current=1e-15, sink_gm=1e-3, sink_base_resistance=1e-9,
                               sink_emitter_resistance=1e-9, sink_resistor=1e-9, device_temperature_c=27.0,
                               temperature_c=27.0)


def mixer(quad, times, source=0.8, base=80.0, silent=True, **changes):
    """A toy high-gain range: pairs pumped in turn; with SILENT everything but the source is
    made negligible, so that only the folding of the source's own noise is left."""
    phase = 2 * math.pi * times / LO_PERIOD
    current_a = 2.5e-3 * (1 + np.cos(phase))
    current_b = 2.5e-3 * (1 - np.cos(phase))
    pair_a = model.degenerated_transconductance(current_a, 8.0, 27.0)
    pair_b = model.degenerated_transconductance(current_b, 8.0, 27.0)
    device_a, device_b = current_a / 2 / 0.02587, current_b / 2 / 0.02587
    values = dict(
        times=times, period=LO_PERIOD, f_lo=F_LO, f_rf=F_RF, quad=quad, current_a=current_a, current_b=current_b,
        pair_gm_a=pair_a, pair_gm_b=pair_b, device_gm_a=device_a, device_gm_b=device_b,
        base_resistance_a=np.full(times.shape, 12.0), base_resistance_b=np.full(times.shape, 12.0),
        emitter_resistance=3.6, emitter_resistor=8.0,
        source_transfer=flat(source, times), base_impedance=flat(base, times),
        base_resistors=(2000.0, 2000.0), dac_currents=(11e-6, 11e-6), base_current=7e-6, load_share=1.0,
        transimpedance=140.0, load_resistors=(277.0, 277.0),
        buffer=model.FollowerNoise(gain=0.54, source_impedance=250.0, collector_current=3.3e-3,
                                   base_current=5e-6, device_gm=0.1, base_resistance=21.0, emitter_resistance=7.0,
                                   output_resistor=25.0, sink_current=3.3e-3, sink_gm=0.1,
                                   sink_base_resistance=21.0, sink_emitter_resistance=7.0, sink_resistor=51.0,
                                   device_temperature_c=37.0, temperature_c=27.0),
        temperature_c=27.0, device_temperature_c=27.0)
    if silent:
        tiny = np.full(times.shape, 1e-9)
        values.update(emitter_resistance=1e-9, emitter_resistor=1e-9, base_resistance_a=tiny, base_resistance_b=tiny,
                      device_gm_a=device_a * 1e9 + 1, device_gm_b=device_b * 1e9 + 1,
                      base_resistors=(1e15, 1e15), dac_currents=(1e-30, 1e-30), base_current=1e-30,
                      load_resistors=(1e15, 1e15), buffer=silent_buffer())
    values.update(changes)
    return model.NoiseParameters(**values)


def test_shunt_resistor_textbook_noise_figure():
    # a noiseless amplifier behind a shunt R_p, fed from R_s: F = 1 + R_s / R_p
    source, shunt = 100.0, 400.0
    divider = shunt / (source + shunt)
    parallel = source * shunt / (source + shunt)
    signal = model.thermal_voltage_density(source, 27.0) * divider ** 2
    contributions = {"RF source": signal, "R_B": model.thermal_current_density(shunt, 27.0) * parallel ** 2}
    expected = 10 * math.log10(1 + source / shunt)
    assert 10 * math.log10(model.noise_factor(contributions, signal)) == pytest.approx(expected, abs=0.05)


def test_ideal_multiplier_counts_its_image():
    # G(t) = g cos(w t): the signal band and the image convert alike, so SSB is 3.01 dB
    times, phase = lo_grid()
    budget = model.noise_budget(mixer(0.03 * np.cos(phase), times))
    assert budget.nf_db == pytest.approx(10 * math.log10(2), abs=0.05)
    assert budget.shares["RF source"] == pytest.approx(1.0, abs=1e-4)


def test_square_switching_folds_odd_harmonics():
    # G(t) = +-g: the bands of harmonic k carry 1/k^2 of the first, so up to 7 the
    # source gives 2 (1 + 1/9 + 1/25 + 1/49); every band at once (frozen) gives pi^2 / 4
    times, phase = lo_grid(4097)
    square = 0.03 * np.sign(np.cos(phase))
    p = mixer(square, times)
    expected = 2 * sum(1 / k ** 2 for k in (1, 3, 5, 7))
    assert model.noise_budget(p).factor == pytest.approx(expected, rel=0.01, abs=0)
    signal = model.signal_band_density(p)
    assert model.frozen_budget(p, signal).factor == pytest.approx(math.pi ** 2 / 4, rel=0.01, abs=0)


def test_signal_band_harmonic_sign_against_a_direct_run():
    # a transfer that follows the LO makes the two harmonics differ: c-1 of G H reaches
    # 12 GHz, c+1 would be the wrong band; a direct quasi-static run over an IF period decides
    times, phase = lo_grid(1025)
    quad = 0.02 + 0.03 * np.cos(phase)
    transfer = 0.8 * (1 + 0.5 * np.exp(1j * phase))
    predicted = model.conversion_power(times, quad, transfer, LO_PERIOD, 1)
    t = np.linspace(0, 1 / F_IF, 7 * 4096, endpoint=False)
    w = 2 * math.pi * F_LO * t
    output = (0.02 + 0.03 * np.cos(w)) * 0.8 * (1 + 0.5 * np.exp(1j * w)) * np.exp(2j * math.pi * F_RF * t)
    direct = abs(np.mean(output * np.exp(-2j * math.pi * F_IF * t))) ** 2
    assert predicted == pytest.approx(direct, rel=1e-3, abs=0)
    wrong = abs(model.harmonic(times, (quad * transfer).real, LO_PERIOD, 1)
                + 1j * model.harmonic(times, (quad * transfer).imag, LO_PERIOD, 1)) ** 2
    assert wrong > 2 * predicted


def test_differential_resistor_equivalence():
    # R from each base to ground is, for a differential current, a 2 R across the bases
    single = model.thermal_current_density(2000.0, 27.0)
    assert model.differential_current_density(single, single) == pytest.approx(
        model.thermal_current_density(4000.0, 27.0), rel=1e-12, abs=0)


def test_undegenerated_pair_passes_full_shot_noise():
    current = np.array([4e-3])
    gm = current / 2 / 0.02587
    assert model.pair_shot_density(current, gm, gm)[0] == pytest.approx(2 * model.CHARGE * 4e-3, rel=1e-12, abs=0)
    # degeneration g / g_m = 1/2 lets a quarter of it out
    assert model.pair_shot_density(current, gm / 2, gm)[0] == pytest.approx(model.CHARGE * 2e-3, rel=1e-12, abs=0)
    with pytest.raises(MeasurementError):
        model.pair_shot_density(current, 2 * gm, gm)


def test_pair_loop_noise_is_two_devices():
    expected = 2 * KT4 * 10 * 0.05 ** 2
    assert model.pair_loop_density(np.array([0.05]), 10.0, 27.0)[0] == pytest.approx(expected, rel=1e-12, abs=0)


def test_halving_r_b_doubles_its_noise_and_moves_its_share():
    times, phase = lo_grid()
    quad = 0.03 * np.tanh(3 * np.cos(phase))
    base = model.noise_budget(mixer(quad, times, silent=False))
    halved = model.noise_budget(mixer(quad, times, silent=False, base_resistors=(1000.0, 1000.0)))
    assert halved.contributions["R_B"] == pytest.approx(2 * base.contributions["R_B"], rel=1e-9, abs=0)
    share = base.shares["R_B"]
    assert halved.shares["R_B"] == pytest.approx(2 * share / (1 + share), rel=1e-9, abs=0)
    for group in model.GROUPS:
        if group != "R_B":
            assert halved.contributions[group] == pytest.approx(base.contributions[group], rel=1e-12, abs=0)
    assert set(base.shares) == set(model.GROUPS) and sum(base.shares.values()) == pytest.approx(1.0)


def test_base_node_currents_against_the_source():
    # same transfer shape: each node current's output over the source's is its differential
    # density |Z|^2 over 4 k T R_s |H|^2; R_B from each base is a 4 kohm across them,
    # the bases' shot noise counts a quarter, the DAC's split noise whole
    times, phase = lo_grid()
    quad = 0.03 * np.cos(phase)
    source = 4 * model.BOLTZMANN * 300.15 * 100.0 * 0.8 ** 2

    def ratio(**changes):
        budget = model.noise_budget(mixer(quad, times, **changes))
        return budget.contributions, budget.contributions["RF source"]

    found, reference = ratio(base_resistors=(2000.0, 2000.0))
    assert found["R_B"] / reference == pytest.approx(KT4 / 4000.0 * 80.0 ** 2 / source, rel=1e-6, abs=0)
    found, reference = ratio(base_current=8e-6)
    assert found["quad, shot"] / reference == pytest.approx(2 * model.CHARGE * 8e-6 / 4 * 80.0 ** 2 / source,
                                                            rel=1e-3, abs=0)
    found, reference = ratio(dac_currents=(10e-6, 10e-6))
    assert found["trim DAC"] / reference == pytest.approx(2 * model.CHARGE * 5e-6 * 80.0 ** 2 / source,
                                                          rel=1e-6, abs=0)


def test_matched_output_sees_half_the_load_noise():
    # a follower whose output is 50 ohm a side leaves the 100 ohm load's noise divided by 2
    buffer = dataclasses.replace(silent_buffer(), device_gm=1 / 50.0, output_resistor=1e-9, source_impedance=1e-9)
    load = model.follower_densities(buffer)["IF load"]
    assert load == pytest.approx(KT4 * 100.0 / 4, rel=1e-6, abs=0)


def test_follower_base_resistance_comes_out_with_the_gain():
    # both halves: 2 |A|^2 4 k T r_b at the differential output
    buffer = dataclasses.replace(silent_buffer(), base_resistance=100.0)
    density = model.follower_densities(buffer)["IF buffer"]
    assert density == pytest.approx(2 * 0.5 ** 2 * KT4 * 100.0, rel=1e-6, abs=0)


def test_balanced_split_partition_noise():
    # a stiff current split in halves: each half's shot noise less what the tail returns, 2 q I / 4
    assert model.partition_density(10e-6, 10e-6) == pytest.approx(2 * model.CHARGE * 20e-6 / 4, rel=1e-12, abs=0)
    assert model.partition_density(20e-6, 1e-12) == pytest.approx(2 * model.CHARGE * 1e-12, rel=1e-6, abs=0)
    with pytest.raises(MeasurementError):
        model.partition_density(10e-6, 0.0)


def test_missing_band_fails():
    times, phase = lo_grid()
    p = mixer(0.03 * np.cos(phase), times)
    image = F_LO - F_IF
    gapped = {f: h for f, h in p.source_transfer.items() if abs(f - image) > 1.0}
    with pytest.raises(MeasurementError, match="9 GHz"):
        model.noise_budget(dataclasses.replace(p, source_transfer=gapped))


def test_garbled_noise_inputs_fail():
    times, phase = lo_grid()
    quad = 0.03 * np.cos(phase)
    broken = quad.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        model.noise_budget(mixer(broken, times))
    with pytest.raises(MeasurementError):
        model.noise_budget(mixer(quad, times, silent=False, base_resistors=(2000.0, -2000.0)))
    with pytest.raises(MeasurementError):
        model.noise_budget(mixer(quad, times, silent=False, temperature_c=-300.0))
    with pytest.raises(MeasurementError):
        model.noise_budget(mixer(quad, times[:-1]))
    with pytest.raises(MeasurementError):
        model.sidebands(F_LO, 6e9, 3)
    # arguments swapped: a signal band above the source's whole output noise
    with pytest.raises(MeasurementError):
        model.noise_factor({"RF source": 1e-18, "R_L": 1e-18}, 2e-18)
    uneven = times.copy()
    uneven[5] += LO_PERIOD / 1000
    p = mixer(quad, uneven)
    with pytest.raises(MeasurementError):
        model.frozen_budget(p, model.signal_band_density(mixer(quad, times)))


def test_budget_with_less_source_noise_than_its_signal_band_is_not_defined():
    # a band-pass input held at the IF: the source reaches the output at a tenth of its signal band
    held = model.NoiseBudget({"RF source": 1e-19, "R_L": 3e-18}, 1e-18, "frozen")
    assert not held.defined
    with pytest.raises(MeasurementError):
        held.nf_db
    folded = model.NoiseBudget({"RF source": 2e-18, "R_L": 2e-18}, 1e-18, "sidebands")
    assert folded.defined
    assert folded.nf_db == pytest.approx(10 * math.log10(4.0))
