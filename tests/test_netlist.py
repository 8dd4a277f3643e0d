from pathlib import Path

import numpy as np
import pytest

from eismixer import mixer, netlist
from eismixer.tones import MeasurementError

CASE = Path(__file__).parent / "cases" / "two_level.spice"


def devices():
    return netlist.flatten(netlist.read_files([CASE]))


def test_flattened_names_follow_ngspice():
    found = {d.path: d for d in devices()}
    assert set(found) == {"xdut.xp.xqa", "xdut.xp.xqb", "xdut.xp.xr", "xdut.xsink"}
    assert found["xdut.xp.xqa"].nodes == ("o1", "xdut.xp.inb", "xdut.mid", "0")
    assert found["xdut.xsink"].nodes == ("xdut.mid", "vcc", "0", "0")
    assert found["xdut.xp.xqa"].params["Nx"] == "2"


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".include nowhere.spice\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read_files([deck], root=tmp_path)


def test_port_count_mismatch_fails():
    lines = netlist.logical_lines(CASE.read_text().replace("xdut o1 o2 vcc 0 top", "xdut o1 o2 0 top"))
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(lines)


def record(mid, out1, out2):
    time = np.linspace(0, 1e-9, 5)
    return {"time": time, "v(o1)": np.full(5, out1), "v(o2)": np.full(5, out2),
            "v(xdut.mid)": np.full(5, mid), "v(xdut.xp.inb)": np.full(5, 1.0), "v(vcc)": np.full(5, 3.3)}


@pytest.mark.parametrize("out1, out2, worst", [(2.5, 2.0, "xdut.xp.xqa"), (2.0, 2.5, "xdut.xp.xqb")])
def test_largest_vce_is_picked_in_either_order(out1, out2, worst):
    high, device, low, low_device = mixer.vce_extremes(record(0.3, out1, out2), devices())
    assert device == worst
    assert high == pytest.approx(max(out1, out2) - 0.3)
    assert low_device == "xdut.xsink"
    assert low == pytest.approx(0.3)


def test_missing_node_in_the_record_fails():
    data = record(0.3, 2.5, 2.0)
    del data["v(xdut.mid)"]
    with pytest.raises(MeasurementError):
        mixer.vce_extremes(data, devices())
