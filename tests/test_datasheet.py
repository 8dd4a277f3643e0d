import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from eismixer import runs
from eismixer.runs import RunError

CASES = Path(__file__).parent / "cases" / "run"
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402


# VALUES TABLE

def test_values_known_figures():
    values = runs.Values(CASES / "values.csv")
    assert values.get("gain_hg", "slow_hot") == 9.975
    assert values.get("nf_ssb", "tt") == 9.511
    assert values.unit("gain_hg") == "dB"
    assert values.samples("lo_leak_trimmed") == {1: -44.42, 2: -57.15, 10: -42.91}
    assert list(values.samples("lo_leak_trimmed")) == [1, 2, 10]


def test_values_missing_row_or_file_fails(tmp_path):
    values = runs.Values(CASES / "values.csv")
    with pytest.raises(RunError, match="no row gain_hg at fast_cold"):
        values.get("gain_hg", "fast_cold")
    with pytest.raises(RunError, match="no samples"):
        values.samples("gain_hg")
    with pytest.raises(RunError, match="missing"):
        runs.Values(tmp_path / "values.csv")


def test_values_at_a_setting_in_any_number_format(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "vce_hot,tt temp=85 vdd=3.6,1.41,V,configured\n"
                    "vce_hot,fast_cold temp=85 vdd=3.6,1.46,V,configured\n"
                    "vce_hot,fast_cold,1.42,V,configured\n"
                    "vce_hot,slow_hot temp=85.0 vdd=3.0,1.30,V,configured\n")
    values = runs.Values(path)
    assert values.get_at("vce_hot", "fast_cold", {"vdd": 3.6, "temp": 85.0}) == 1.46
    assert values.get_at("vce_hot", "tt", {"temp": 85, "vdd": 3.6}) == 1.41
    with pytest.raises(RunError, match="no row vce_hot at slow_hot"):
        values.get_at("vce_hot", "slow_hot", {"vdd": 3.6, "temp": 85})
    path.write_text(path.read_text() + "vce_hot,tt temp=hot,1.5,V,configured\n")
    with pytest.raises(RunError, match="garbled place"):
        runs.Values(path).get_at("vce_hot", "tt", {"vdd": 3.0})


@pytest.mark.parametrize("line", [
    "gain_hg,tt,13.5,dB",                   # a column short
    "gain_hg,tt,,dB,configured",            # no value
    "gain_hg,tt,13.5x,dB,configured",       # not a number
    "gain_hg,tt,nan,dB,configured",         # not finite
    "gain_hg,slow_hot,1.0,dB,configured",   # given twice
])
def test_values_garbled_line_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "values.csv").read_text() + line + "\n")
    with pytest.raises(RunError):
        runs.Values(path)


def test_values_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ngain_hg,13.5\n")
    with pytest.raises(RunError, match="header"):
        runs.Values(path)


# PRINTED FIGURES

def test_log_figures_known():
    figures = runs.log_figures(CASES / "command.log")
    assert figures["settle_ns"] == 3.07
    assert figures["gain_hg_db"] == 13.52
    assert runs.shares(CASES / "command.log") == {"rf_source": 37.81, "r_b": 5.18}


def test_log_figure_missing_or_garbled_fails(tmp_path):
    with pytest.raises(RunError, match="prints no iip3_lin_dbm"):
        runs.log_figure(CASES / "command.log", "iip3_lin_dbm")
    with pytest.raises(RunError, match="missing"):
        runs.log_figure(tmp_path / "post.log", "gain_hg_db")
    path = tmp_path / "post.log"
    path.write_text("gain_hg_db = 13.5.1\n")
    with pytest.raises(RunError, match="not a number"):
        runs.log_figures(path)
    path.write_text("nf_ssb_db = 9.5\n")
    with pytest.raises(RunError, match="no share"):
        runs.shares(path)


def test_mode_settling_known_and_one_direction_fails(tmp_path):
    settling = runs.mode_settling(CASES / "command.log")
    assert settling == {"lin": (2.41, 3.80), "hg": (3.07, 13.52)}
    path = tmp_path / "command.log"
    path.write_text("\n".join(line for line in (CASES / "command.log").read_text().splitlines()
                              if not line.startswith("to hg")))
    with pytest.raises(RunError, match="not both"):
        runs.mode_settling(path)


# VERDICT AND PENDING LIST

def test_row_status_known_and_garbled(tmp_path):
    verdict, status = runs.row_status(CASES / "report.json")
    assert verdict == "OPEN"
    assert status == {"gain_hg": "pass", "rl_rf": "fail"}
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(RunError, match="unreadable"):
        runs.row_status(path)
    path.write_text("{\"verdict\": ")
    with pytest.raises(RunError, match="unreadable"):
        runs.row_status(path)


def test_row_status_after_a_stopped_spec_check(tmp_path):
    report = json.loads((CASES / "report.json").read_text())
    report["checks"]["spec"]["items"].append({"name": "run", "status": "error", "text": "signoff itself failed"})
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(RunError, match="stopped"):
        runs.row_status(path)


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("eismixer:spec:rl_rf  0.81 to 1.00 dB: voltage-driven\n\ndatasheet  not built\n")
    assert runs.pending(path) == [("eismixer:spec:rl_rf", "0.81 to 1.00 dB: voltage-driven"),
                                  ("datasheet", "not built")]
    path.write_text("datasheet\n")
    with pytest.raises(RunError, match="no reason"):
        runs.pending(path)


# LOCUS, STAIRCASE, LO DRIVE

def test_locus_known_and_garbled(tmp_path):
    locus = runs.read_locus(CASES / "locus.csv")
    assert locus.distance == 1.27e-8
    assert locus.encirclements == 0
    assert locus.values[1] == 0.5 - 0.5j
    assert locus.frequencies[2] == 1e12
    path = tmp_path / "locus.csv"
    path.write_text((CASES / "locus.csv").read_text().replace("0.5,-0.5", "0.5;-0.5"))
    with pytest.raises(RunError):
        runs.read_locus(path)
    path.write_text("frequency_hz,re_fte,im_fte,abs_fte\n1e3,1,0,1\n")
    with pytest.raises(RunError, match="least distance"):
        runs.read_locus(path)


def test_margin_known_and_garbled(tmp_path):
    margin = runs.read_margin(CASES / "margin.csv")
    assert margin.margin == 0.4206 and margin.frequency == 1.2065e9
    assert margin.encirclements == 0
    assert margin.source.startswith("xdut.xbias.xqh (c xdut.xbias.helper")
    assert margin.values[1] == 0.2 + 0.37j and margin.frequencies[2] == 1e12
    path = tmp_path / "margin.csv"
    path.write_text((CASES / "margin.csv").read_text().replace("0.2,0.37", "0.2;0.37"))
    with pytest.raises(RunError):
        runs.read_margin(path)
    path.write_text((CASES / "margin.csv").read_text().replace("clockwise turns 0; ", ""))
    with pytest.raises(RunError, match="first line"):
        runs.read_margin(path)


def compression_case():
    amplitudes = [0.02, 0.06, 0.12, 0.2, 0.3]
    return {"available_dbm": [-30, -20, -14, -10, -8], "source_amplitude_v": amplitudes,
            "output_in_phase_v": [0.01] * 5, "output_dbm": [-30.0] * 5, "coefficients": [0.5, -0.2, 0.01],
            "iip3_dbm": -1.35}


def test_compression_known_fit_and_missing_key(tmp_path):
    path = tmp_path / "compression.json"
    path.write_text(json.dumps(compression_case()))
    data = runs.read_compression(path)
    assert runs.fitted_output(data["coefficients"], [2.0]) == pytest.approx([0.5 * 2 - 0.2 * 8 + 0.01 * 32])
    broken = compression_case()
    del broken["coefficients"]
    path.write_text(json.dumps(broken))
    with pytest.raises(RunError, match="lacks coefficients"):
        runs.read_compression(path)
    short = compression_case()
    short["output_dbm"] = short["output_dbm"][:4]
    path.write_text(json.dumps(short))
    with pytest.raises(RunError, match="unequal"):
        runs.read_compression(path)


def test_lodrive_known_and_garbled(tmp_path):
    path = tmp_path / "gain.csv"
    path.write_text("corner,lo_dbm,gain_hg_db,source\ntt,6,13.31,x\ntt,-6,13.37,x\nslow_hot,0,9.83,x\n")
    assert runs.read_lodrive(path) == {"tt": [(-6.0, 13.37), (6.0, 13.31)], "slow_hot": [(0.0, 9.83)]}
    path.write_text("corner,lo_dbm,gain_hg_db,source\ntt,6,,x\n")
    with pytest.raises(RunError, match="not a number"):
        runs.read_lodrive(path)
    path.write_text("corner,gain\ntt,13.3\n")
    with pytest.raises(RunError, match="header"):
        runs.read_lodrive(path)


# LEAKAGE AGAINST TRIM CODE

WINDOW = 4 / 3 * 1e-9


def write_raw(path, amplitude, phase):
    """An ASCII raw file of IFP and IFN carrying a 10.5 GHz tone of differential AMPLITUDE."""
    time = np.arange(3.6e-9, 5e-9 + 1e-15, 1e-12)
    tone = amplitude / 2 * np.cos(2 * np.pi * 10.5e9 * (time - (time[-1] - WINDOW)) + phase)
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: 3", f"No. Points: {time.size}", "Variables:",
             "\t0\ttime\ttime", "\t1\tv(ifp)\tvoltage", "\t2\tv(ifn)\tvoltage", "Values:"]
    for index, (t, v) in enumerate(zip(time, tone)):
        lines.append(f" {index}\t{t:.15e}\n\t{1.5 + v:.15e}\n\t{1.5 - v:.15e}")
    path.write_text("\n".join(lines) + "\n")


def test_leakage_known_line(tmp_path):
    # phasors 10 mV at code 0 and -10 mV at 31: the null lies at 15.5, and 20 mV moves 20 / 31 mV a code
    write_raw(tmp_path / "range0_code0.raw", 0.01, 0.3)
    write_raw(tmp_path / "range0_code31.raw", 0.01, 0.3 + math.pi)
    write_raw(tmp_path / "range0_code16.raw", 0.01 / 31, 0.3 + math.pi)
    phasors = runs.leakage_phasors(tmp_path, 0, WINDOW)
    assert list(phasors) == [0, 16, 31]
    assert runs.leakage_dbm(phasors[0]) == pytest.approx(10 * math.log10(0.01 ** 2 / 200 / 1e-3), abs=0.01)
    line = runs.leakage_line(phasors)
    assert line.null_code() == pytest.approx(15.5, abs=0.01)
    assert abs(line(16) - phasors[16]) < 1e-5
    with pytest.raises(RunError, match="range 1 at code 0"):
        runs.leakage_phasors(tmp_path, 1, WINDOW)
    (tmp_path / "range0_code31.raw").unlink()
    with pytest.raises(RunError, match="code 31"):
        runs.leakage_phasors(tmp_path, 0, WINDOW)


def test_leakage_line_records_stand_in_only_for_missing_codes(tmp_path):
    write_raw(tmp_path / "range0_code0_line.raw", 0.02, 0.3)
    write_raw(tmp_path / "range0_code0.raw", 0.01, 0.3)
    write_raw(tmp_path / "range0_code31_line.raw", 0.01, 0.3 + math.pi)
    phasors = runs.leakage_phasors(tmp_path, 0, WINDOW)
    assert abs(phasors[0]) == pytest.approx(0.01, rel=1e-2)
    assert abs(phasors[31]) == pytest.approx(0.01, rel=1e-2)
    (tmp_path / "range0_code7_extra.raw").write_text("garbled")
    with pytest.raises(RunError, match="not a trim record name"):
        runs.leakage_phasors(tmp_path, 0, WINDOW)


# GENERATOR PIECES

def test_limit_text():
    assert datasheet.limit_text({"min": 8, "max": 12, "unit": "dB"}) == ">= 8 dB, <= 12 dB"
    assert datasheet.limit_text({"max": 0.1, "unit": "1"}) == "<= 0.1"
    assert datasheet.limit_text({"min": 0, "unit": "dBm", "stretch": True}) == ">= 0 dBm (stretch)"


def test_ports_and_register_map_are_read():
    assert datasheet.subcircuit_ports()[:2] == ["RFP", "RFN"]
    table = datasheet.register_table()
    assert table.startswith(".. list-table::")
    assert "TRIM_LIN" in table and "Pin behaviour" not in table


def test_generator_stops_on_a_missing_figure(tmp_path):
    run = tmp_path / "eismixer"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", run / "spec" / "values.csv")
    with pytest.raises(RunError, match="missing .*mixer_core/spec/values.csv"):
        datasheet.Run(run, tmp_path / "mixer_core")


def test_number_formats():
    assert datasheet.number(0.0, "1") == "0"
    assert datasheet.number(5e-05, "1") == "5e-05"
    assert datasheet.number(13.536, "dB") == "13.54 dB"
    assert datasheet.number(1.3516, "V") == "1.352 V"
    assert datasheet.number(1520.8, "ohm") == "1521 ohm"


def test_open_row_sentence():
    assert datasheet.first_sentence("0.81 to 1.00 dB with the voltage-driven input. Three matches are recorded.") == \
        "0.81 to 1.00 dB with the voltage-driven input."
    assert datasheet.first_sentence("out of reach as defined; best 6.9e-8 at slow_hot") == "out of reach as defined."
    assert datasheet.first_sentence("no stop at all") == "no stop at all"


def test_iip3_table_known_and_garbled(tmp_path):
    path = tmp_path / "table_extracted.md"
    path.write_text("Two tones, extracted core\n\n| corner | IIP3 at -35 dBm a tone | products' slope |\n"
                    "|---|---|---|\n| tt | -1.38 dBm | 2.92 dB/dB |\n| slow_hot | -2.38 dBm | 3.03 dB/dB |\n")
    title, header, rows = runs.read_iip3_table(path)
    assert title == "Two tones, extracted core"
    assert header == ["corner", "IIP3 at -35 dBm a tone", "products' slope"]
    assert rows == [["tt", "-1.38 dBm", "2.92 dB/dB"], ["slow_hot", "-2.38 dBm", "3.03 dB/dB"]]
    path.write_text("Two tones\n\n| corner | IIP3 |\n|---|---|\n| tt | -1.38 dBm | 2.92 |\n")
    with pytest.raises(RunError, match="match the header"):
        runs.read_iip3_table(path)
    path.write_text("Two tones\n\n| corner | IIP3 |\n|---|---|\n| tt -1.38 dBm\n")
    with pytest.raises(RunError, match="garbled"):
        runs.read_iip3_table(path)
    with pytest.raises(RunError, match="missing"):
        runs.read_iip3_table(tmp_path / "none.md")
