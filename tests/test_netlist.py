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
    assert found["xdut.xp.xqa"].params["nx"] == "2"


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


@pytest.mark.parametrize("out1, out2, worst", [(2.6, 2.1, "xdut.xp.xqa"), (2.1, 2.6, "xdut.xp.xqb")])
def test_largest_vce_of_an_operating_point(out1, out2, worst):
    point = {name: values[:1] for name, values in record(0.4, out1, out2).items() if name != "time"}
    high, device, low, low_device = mixer.vce_extremes(point, devices())
    assert device == worst
    assert high == pytest.approx(max(out1, out2) - 0.4)
    assert (low_device, low) == ("xdut.xsink", pytest.approx(0.4))


def test_missing_node_in_the_record_fails():
    data = record(0.3, 2.5, 2.0)
    del data["v(xdut.mid)"]
    with pytest.raises(MeasurementError):
        mixer.vce_extremes(data, devices())


def test_deck_text_with_includes_and_primitives(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "cell.spice").write_text(
        ".subckt cell a b\nr1 a mid 1k\nc1 mid gnd 1p $ to ground\nxq a mid b gnd npn13G2 Nx=4\n"
        "+ le=1u\ng1 a 0 mid b 2m\n.ends\n")
    text = (".include sub/cell.spice\nx1 in out cell\nvin in 0 1\n"
            ".control\nrun\n.endc\n")
    lines = netlist.read_text(text, tmp_path)
    assert not any(line.lower().startswith((".control", "run", ".include")) for line in lines)
    found = {d.path: d for d in netlist.flatten(lines)}
    assert found["x1.r1"].model == "r" and found["x1.r1"].nodes == ("in", "x1.mid")
    assert found["x1.c1"].nodes == ("x1.mid", "0")                       # gnd is node 0
    assert found["x1.xq"].params["le"] == "1u"                           # continuation joined
    assert found["x1.g1"].nodes == ("in", "0", "x1.mid", "out")
    assert lines[found["x1.xq"].params["__line"]].lower().startswith("xq ")
    assert found["vin"].nodes == ("in", "0")


def test_missing_include_in_deck_text_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="not found"):
        netlist.read_text(".include nowhere.spice\n", tmp_path)
