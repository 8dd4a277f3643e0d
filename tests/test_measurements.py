import math

import numpy as np
import pytest

from eismixer import kick, noise, pins, supply, trim
from eismixer.tones import MeasurementError


# SUPPLY

def test_mean_current_over_whole_periods():
    time = np.linspace(0, 2e-9, 4001)
    current = 0.017 + 0.005 * np.sin(2 * math.pi * 10.5e9 * time)
    assert supply.mean_current(time, current, 1 / 10.5e9) == pytest.approx(0.017, rel=1e-3)


def test_settling_after_a_ramp():
    time = np.linspace(0, 1e-6, 20001)
    current = 0.02 * (1 - np.exp(-np.clip(time - 100e-9, 0, None) / 50e-9))
    # within 2 % after ln(50) time constants
    assert supply.settling_time(time, current, 100e-9, 0.02) == pytest.approx(50e-9 * math.log(50), rel=0.02)


def test_settling_that_never_happens_fails():
    time = np.linspace(0, 1e-6, 2001)
    current = 0.02 * (1 + 0.1 * np.sin(2 * math.pi * time / 200e-9))
    with pytest.raises(MeasurementError):
        supply.settling_time(time, current, 100e-9, 0.02)


def test_missing_supply_record_fails():
    with pytest.raises(MeasurementError):
        supply.mean_current([0.0], [1.0], 1e-9)
    with pytest.raises(MeasurementError):
        supply.mean_current(np.linspace(0, 1e-10, 10), np.ones(10), 1e-9)


# KICK

def kicked_pair(decay):
    time = np.linspace(0, 20e-9, 40001)
    quiet = 0.1 * np.sin(2 * math.pi * 10.5e9 * time)
    after = np.clip(time - 10e-9, 0, None)
    response = np.where(time >= 10e-9, 0.05 * np.exp(-after / decay) * np.cos(2 * math.pi * 4e9 * after), 0.0)
    return time, quiet, quiet + response


def test_kick_residual_of_a_known_decay():
    time, quiet, kicked = kicked_pair(1e-9)
    share = kick.residual(time, quiet, time, kicked, 10e-9, 4e-9, 1e-9)
    assert share == pytest.approx(math.exp(-4), rel=0.05)


def test_slower_decay_gives_a_larger_residual():
    time, quiet, kicked = kicked_pair(3e-9)
    assert kick.residual(time, quiet, time, kicked, 10e-9, 4e-9, 1e-9) > 0.2


def test_kick_records_too_short_fail():
    time, quiet, kicked = kicked_pair(1e-9)
    short = time < 12e-9
    with pytest.raises(MeasurementError):
        kick.residual(time[short], quiet[short], time, kicked, 10e-9, 4e-9, 1e-9)


def test_kick_that_moves_nothing_fails():
    time, quiet, _ = kicked_pair(1e-9)
    with pytest.raises(MeasurementError):
        kick.residual(time, quiet, time, quiet, 10e-9, 4e-9, 1e-9)


# TRIM

@pytest.mark.parametrize("null", [3.0, 12.4, 27.6])
def test_trim_finds_the_null_of_a_line(null):
    slope = 0.8e-3 * np.exp(1j * 0.9)
    offset = 0.05e-3 * np.exp(1j * 2.4)      # off the line: the residue stays
    phasor = lambda code: (code - null) * slope + offset
    code, exact = trim.solve(phasor(0), phasor(31))
    assert code == round(null)
    assert exact == pytest.approx(null, abs=0.1)


def test_trim_clips_and_reports_a_null_outside_the_range():
    slope = 1e-3
    code, exact = trim.solve((0 - 40) * slope, (31 - 40) * slope)
    assert code == 31
    assert exact == pytest.approx(40.0)
    code, exact = trim.solve((0 + 5) * slope, (31 + 5) * slope)
    assert code == 0
    assert exact == pytest.approx(-5.0)


def test_trim_without_effect_or_with_garbage_fails():
    with pytest.raises(MeasurementError):
        trim.solve(1e-3 + 0j, 1e-3 + 0j)
    with pytest.raises(MeasurementError):
        trim.solve(complex(float("nan"), 0), 1e-3 + 0j)


# NOISE

def test_noiseless_mixer_has_the_image_noise_of_its_source():
    # a mixer that adds nothing but folds the source's image band shows 3 dB
    temperature = 27.0
    gain = 2.0
    source = 4 * noise.BOLTZMANN * (temperature + 273.15) * 100.0 * gain ** 2
    density = math.sqrt(2 * source)
    figure = noise.ssb_noise_figure_db([density, density], gain, 100.0, temperature)
    assert figure == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_noise_averages_power_over_phases():
    temperature = 27.0
    source = 4 * noise.BOLTZMANN * 300.15 * 100.0
    low, high = math.sqrt(source), math.sqrt(3 * source)
    # the mean of the powers is 2x, not the square of the mean amplitude
    assert noise.ssb_noise_figure_db([low, high], 1.0, 100.0, temperature) == pytest.approx(10 * math.log10(2))
    assert noise.ssb_noise_figure_db([high, low], 1.0, 100.0, temperature) == pytest.approx(10 * math.log10(2))


def test_noise_inputs_that_are_wrong_fail():
    with pytest.raises(MeasurementError):
        noise.ssb_noise_figure_db([1e-9], 1.0, 100.0, 27.0)
    with pytest.raises(MeasurementError):
        noise.ssb_noise_figure_db([1e-9, -1e-9], 1.0, 100.0, 27.0)
    with pytest.raises(MeasurementError):
        noise.ssb_noise_figure_db([1e-9, 1e-9], 0.0, 100.0, 27.0)


# PORTS

def test_return_loss_of_known_loads():
    from eismixer import ports
    assert ports.return_loss_db(100.0 + 0j, 1.0 + 0j, 100.0) == math.inf
    # 50 ohm on a 100 ohm reference: |gamma| = 1/3, 9.54 dB
    assert ports.return_loss_db(50.0 + 0j, 1.0 + 0j, 100.0) == pytest.approx(9.542, abs=1e-3)
    assert ports.return_loss_db(200.0 + 0j, 1.0 + 0j, 100.0) == pytest.approx(9.542, abs=1e-3)
    # a current flowing out of the port is an active load, |gamma| > 1
    assert ports.return_loss_db(50.0 + 0j, -1.0 + 0j, 100.0) < 0


def test_port_without_current_fails():
    from eismixer import ports
    with pytest.raises(MeasurementError):
        ports.return_loss_db(1.0 + 0j, 0j, 100.0)


def rc_port_waveforms(resistance, capacitance, frequency, sign=1.0):
    omega = 2 * math.pi * frequency
    impedance = 1 / (1 / resistance + sign * 1j * omega * capacitance)
    time = np.arange(0.0, 2e-9 + 0.25e-12, 0.25e-12)
    current = 1e-3 * np.cos(omega * time)
    voltage = 1e-3 * abs(impedance) * np.cos(omega * time + np.angle(impedance))
    return time, voltage, current


def test_parallel_rc_of_a_known_port():
    from eismixer import ports, tones
    time, voltage, current = rc_port_waveforms(300.0, 80e-15, 12e9)
    window = 16 / 12e9
    resistance, capacitance = ports.parallel_rc(tones.tone_phasor(time, voltage, 12e9, 0.5e-9, window),
                                                tones.tone_phasor(time, current, 12e9, 0.5e-9, window), 12e9)
    assert resistance == pytest.approx(300.0, rel=0.01)
    assert capacitance == pytest.approx(80e-15, rel=0.01)


def test_parallel_rc_keeps_the_sign_of_the_reactance():
    from eismixer import ports, tones
    time, voltage, current = rc_port_waveforms(300.0, 80e-15, 12e9, sign=-1.0)
    window = 16 / 12e9
    resistance, capacitance = ports.parallel_rc(tones.tone_phasor(time, voltage, 12e9, 0.5e-9, window),
                                                tones.tone_phasor(time, current, 12e9, 0.5e-9, window), 12e9)
    assert resistance == pytest.approx(300.0, rel=0.01)
    assert capacitance == pytest.approx(-80e-15, rel=0.01)


def test_tone_port_of_a_known_port():
    from eismixer import ports
    # 300 ohm || 80 fF at 12 GHz: z = 300 / (1 + j 1.81), about 46.6 - j84.4 ohm
    time, voltage, current = rc_port_waveforms(300.0, 80e-15, 12e9)
    impedance = 1 / (1 / 300.0 + 2j * math.pi * 12e9 * 80e-15)
    expected = -20 * math.log10(abs((impedance - 100) / (impedance + 100)))
    loss, resistance, capacitance = ports.tone_port(time, voltage, current, 12e9, 0.5e-9, 16 / 12e9, 100.0)
    assert loss == pytest.approx(expected, abs=0.05)
    assert resistance == pytest.approx(300.0, rel=0.01)
    assert capacitance == pytest.approx(80e-15, rel=0.01)
    # 50 ohm into 100 ohm: 9.54 dB
    time, voltage, current = rc_port_waveforms(50.0, 1e-21, 12e9)
    loss, _, _ = ports.tone_port(time, voltage, current, 12e9, 0.5e-9, 16 / 12e9, 100.0)
    assert loss == pytest.approx(9.542, abs=0.01)


def test_tone_port_of_a_garbled_record_fails():
    from eismixer import ports
    time, voltage, current = rc_port_waveforms(300.0, 80e-15, 12e9)
    with pytest.raises(MeasurementError):
        ports.tone_port(time, voltage[:-5], current, 12e9, 0.5e-9, 16 / 12e9, 100.0)
    with pytest.raises(MeasurementError):
        ports.tone_port(time, voltage, current, 12e9, 0.5e-9, 15.5 / 12e9, 100.0)
    with pytest.raises(MeasurementError):
        ports.tone_port(time, voltage, 0 * current, 12e9, 0.5e-9, 16 / 12e9, 100.0)


def test_parallel_rc_of_a_missing_port_fails():
    from eismixer import ports
    for voltage, current in ((None, 1e-3), (1.0 + 0j, None), (1.0 + 0j, 0j), (math.nan, 1e-3), (0j, 1e-3)):
        with pytest.raises(MeasurementError):
            ports.parallel_rc(voltage, current, 12e9)
    with pytest.raises(MeasurementError):
        ports.parallel_rc(1j, 1.0 + 0j, 12e9)


# LOGIC PIN LEVELS

def _switch(levels, threshold, width):
    """A quantity that steps from 0 to 1 as a logistic of the level."""
    return 1 / (1 + np.exp(-(levels - threshold) / width))


def test_accepted_levels_of_a_known_switch():
    levels = np.arange(0, 1.3201, 0.001)
    # within 1 % of the swing: 4.6 widths either side of the threshold
    low, high = pins.accepted_levels(levels, [_switch(levels, 0.5, 0.02)], 0.01)
    assert low == pytest.approx(0.5 - 0.02 * math.log(99), abs=0.002)
    assert high == pytest.approx(0.5 + 0.02 * math.log(99), abs=0.002)


def test_accepted_levels_take_the_worst_quantity_in_either_order():
    levels = np.arange(0, 1.3201, 0.001)
    early, late = _switch(levels, 0.4, 0.02), 0.3 - 0.28 * _switch(levels, 0.7, 0.02)
    for quantities in ([early, late], [late, early]):
        low, high = pins.accepted_levels(levels, quantities, 0.01)
        assert low == pytest.approx(0.4 - 0.02 * math.log(99), abs=0.002)
        assert high == pytest.approx(0.7 + 0.02 * math.log(99), abs=0.002)


def test_accepted_levels_of_missing_or_garbled_sweeps_fail():
    levels = np.linspace(0, 1.32, 133)
    with pytest.raises(MeasurementError):
        pins.accepted_levels(levels, [])
    with pytest.raises(MeasurementError):
        pins.accepted_levels(levels[::-1], [_switch(levels, 0.5, 0.02)])
    with pytest.raises(MeasurementError):
        pins.accepted_levels(levels, [np.ones_like(levels)])
    with pytest.raises(MeasurementError):
        pins.accepted_levels(levels, [_switch(levels, 0.5, 0.02)[:-1]])
    with pytest.raises(MeasurementError):
        pins.accepted_levels(levels, [np.where(levels > 0.5, np.nan, 0.0)])
