import pytest

from eismixer import netlist, noise, tones

ROLES_CASE = "tests/cases/noise_core.spice"


def roles():
    return noise.core_roles(netlist.read_files([ROLES_CASE]))


def test_core_devices_by_their_nets():
    found = roles()
    assert found["x1"] == found["x2"] == "R_B"
    assert found["x3"] == "R_E"
    assert found["x4"] == "R_L"
    assert found["xq3"] == "quad"
    assert found["x5"] == "cascodes"


def phase(scale=1.0, total=None):
    parts = {
        "onoise_rrfp": 3.0, "onoise_rrfn": 4.0,
        "onoise_n.xdut.xcore.x1.nr1": 2.0, "onoise_n.xdut.xcore.x1.nr1_body": 2.0,
        "onoise_q.xdut.xcore.xq3.qnpn13g2": 99.0,
        "onoise_q.xdut.xcore.xq3.qnpn13g2_rb": 1.0, "onoise_q.xdut.xcore.xq3.qnpn13g2_ic": 2.0,
        "onoise_n.xdut.xbuffer.xrc1.nr1": 2.0,
    }
    parts = {name: value * scale for name, value in parts.items()}
    added = sum(value ** 2 for name, value in parts.items() if not name.endswith(("_body", "qnpn13g2")))
    parts["onoise_spectrum"] = added ** 0.5 if total is None else total
    return parts


def test_shares_of_known_parts():
    shares = noise.source_shares([phase(), phase(2.0)], roles())
    whole = 38.0
    assert shares["RF source"] == pytest.approx(25 / whole)
    assert shares["R_B"] == pytest.approx(4 / whole)
    assert shares["quad, ohmic"] == pytest.approx(1 / whole)
    assert shares["quad, shot"] == pytest.approx(4 / whole)
    assert shares["IF buffer"] == pytest.approx(4 / whole)
    assert sum(shares.values()) == pytest.approx(1.0)


def test_parts_that_miss_the_total_fail():
    with pytest.raises(tones.MeasurementError):
        noise.source_shares([phase(total=12.0)], roles())


def test_missing_or_empty_input_fails():
    broken = phase()
    del broken["onoise_spectrum"]
    with pytest.raises(tones.MeasurementError):
        noise.source_shares([broken], roles())
    with pytest.raises(tones.MeasurementError):
        noise.source_shares([{"onoise_spectrum": 1.0}], roles())
    with pytest.raises(tones.MeasurementError):
        noise.source_shares([], roles())
    with pytest.raises(tones.MeasurementError):
        noise.core_roles(netlist.read_files([ROLES_CASE]), core="nokit_core")
