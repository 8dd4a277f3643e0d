import sys
from pathlib import Path

import pytest

from eismixer import netlist, noise, testbench
from eismixer.ngspice import SimulationError
from eismixer.tones import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import noise_sweep  # noqa: E402


def core_text():
    return (CASES / "quad_sizes.spice").read_text()


# NETLIST EDITS

def test_set_parameters_changes_only_the_named_instances():
    edited = netlist.set_parameters(core_text(), {"XQ3": {"Nx": 12}, "xre4": {"l": "1.005e-06"}})
    lines = edited.splitlines()
    assert "XQ3 ifp rfp em3 gnd npn13G2 Nx=12" in lines
    assert "XQ4 ifn rfn em4 gnd npn13G2 Nx=8" in lines
    assert "XRE4 em4 tail1 gnd rsil w=4e-6 l=1.005e-06 m=1 b=0" in lines
    assert "XRE3 em3 tail1 gnd rsil w=4e-6 l=3.286e-6 m=1 b=0" in lines
    assert len(lines) == len(core_text().splitlines())


def test_set_parameters_reaches_a_continuation_line():
    edited = netlist.set_parameters(core_text(), {"XQ6": {"Nx": 4}})
    assert "+ Nx=4" in edited.splitlines()


def test_set_parameters_refuses_a_missing_instance_or_parameter():
    with pytest.raises(netlist.NetlistError, match="XQ7"):
        netlist.set_parameters(core_text(), {"XQ7": {"Nx": 4}})
    with pytest.raises(netlist.NetlistError, match="le="):
        netlist.set_parameters(core_text(), {"XQ3": {"le": "1u"}})
    with pytest.raises(netlist.NetlistError, match="2 times"):
        netlist.set_parameters(core_text() + "XQ3 a b c gnd npn13G2 Nx=8\n", {"XQ3": {"Nx": 4}})


# DESIGN SIZES

def test_design_sizes_read_the_quad_and_its_emitter_resistors():
    assert noise_sweep.design_sizes(core_text()) == (8, 4e-6, 3.286e-6)


def test_design_sizes_refuse_unequal_devices():
    with pytest.raises(noise_sweep.SweepError, match="nx"):
        noise_sweep.design_sizes(netlist.set_parameters(core_text(), {"XQ5": {"Nx": 4}}))
    with pytest.raises(noise_sweep.SweepError, match="mixer_core"):
        noise_sweep.design_sizes(core_text().replace("mixer_core", "other_core"))


# RESISTOR LENGTH

def line(length):
    return 7.0 * length / 4.01e-6 + 2.25


def test_length_for_meets_the_target_on_the_line():
    points = [(length, line(length)) for length in (3.286e-6, 6.572e-6)]
    assert noise_sweep.length_for(8.0, *points) == pytest.approx(3.2939e-6, rel=1e-3)
    assert noise_sweep.length_for(4.0, *points) == pytest.approx(1.0025e-6, rel=1e-3)
    assert noise_sweep.length_for(4.0, *reversed(points)) == pytest.approx(1.0025e-6, rel=1e-3)


def test_length_for_refuses_a_target_below_the_end_resistance():
    points = [(length, line(length)) for length in (3.286e-6, 6.572e-6)]
    with pytest.raises(noise_sweep.SweepError, match="no positive length"):
        noise_sweep.length_for(2.0, *points)
    with pytest.raises(noise_sweep.SweepError, match="distinct"):
        noise_sweep.length_for(8.0, points[0], points[0])


# BENCH REPORT

def report_text():
    return (CASES / "noise_report.txt").read_text()


def test_read_report_known_figures():
    figure, gain_ratio, gain_db, shares = noise.read_report(report_text())
    assert (figure, gain_ratio, gain_db) == (10.07, 2.328, 13.36)
    assert shares["rf_source"] == 42.92
    assert shares["quad_ohmic"] == 24.82
    assert len(shares) == len(noise.GROUP_ORDER)


def test_read_report_takes_the_row_figure_beside_both_estimates():
    text = report_text() + "nf_ssb_frozen_db = 10.070\nnf_ssb_banded_db = 8.537\nbanded_share_rf_source_pct = 30.43\n"
    figure, _, _, shares = noise.read_report(text)
    assert figure == 10.07
    assert shares["rf_source"] == 42.92


def test_read_report_refuses_a_missing_or_garbled_report():
    text = report_text()
    with pytest.raises(MeasurementError, match="0 noise figures"):
        noise.read_report(text.replace("nf_ssb_db = 10.070", ""))
    with pytest.raises(MeasurementError, match="0 gains"):
        noise.read_report(text.replace("conversion voltage gain", "gain"))
    with pytest.raises(MeasurementError, match="add up"):
        noise.read_report(text.replace("share_rf_source_pct = 42.92", "share_rf_source_pct = 4.292"))
    with pytest.raises(MeasurementError, match="twice"):
        noise.read_report(text + "share_r_b_pct = 5.99\n")


# VARIANT CELLS FILE

def test_cells_file_takes_a_variant_netlist(tmp_path):
    variant = tmp_path / "mixer_core.spice"
    variant.write_text(core_text())
    lines = testbench.cells_file(tmp_path, {"mixer_core": variant}).read_text().splitlines()
    assert lines[1] == f'.include "{variant.resolve()}"'
    assert lines[0].endswith('build/spice/lo_balun.spice"')
    assert len(lines) == len(testbench.CELLS)


def test_cells_file_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(SimulationError, match="mixer_cor"):
        testbench.cells_file(tmp_path, {"mixer_cor": tmp_path / "x.spice"})
