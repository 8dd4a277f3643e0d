import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "standin"

spec = importlib.util.spec_from_file_location("standin", ROOT / ".ci" / "standin.py")
standin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(standin)


@pytest.fixture
def project(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    return tmp_path


def rows_and_table(project):
    rows, faults = standin.configuration(project, "signoff/eismixer.toml")
    return rows, faults, (project / "run" / "spec" / "table.md").read_text()


# CONFIGURATION

def test_locked_rows_come_first(project):
    rows, faults, _ = rows_and_table(project)
    assert [row["name"] for row in rows] == ["gain_hg", "nyquist_lin", "gain_hg_stretch", "stab_margin_lin", "power_lin"]
    assert faults[0]["fails"] == "spec:power_lin"


def test_garbled_configuration_fails(project):
    (project / "signoff" / "eismixer.toml").write_text('include = "signoff/eismixer.limits.toml"\n[[spec]\n')
    with pytest.raises(standin.StandInError):
        standin.configuration(project, "signoff/eismixer.toml")


# SPEC TABLE

def test_rows_with_one_about_text_are_told_apart_by_position(project):
    rows, _, table = rows_and_table(project)
    statuses = standin.table_statuses(table, rows)
    assert statuses["nyquist_lin"] == "missed"
    assert statuses["stab_margin_lin"] == "met"
    assert statuses["gain_hg_stretch"] == "missed"


def test_pending_row_keeps_a_miss_open_and_only_that_one(project):
    rows, _, table = rows_and_table(project)
    statuses = standin.table_statuses(table, rows)
    pending = standin.pending_keys((project / "signoff" / "pending").read_text())
    failures, lines = standin.judge_rows("eismixer", rows, statuses, pending)
    assert failures == []
    assert "row nyquist_lin: missed, open on the pending list" in lines
    assert not any("stretch" in line for line in lines)

    statuses["stab_margin_lin"] = "missed"
    failures, _ = standin.judge_rows("eismixer", rows, statuses, pending)
    assert failures == ["row stab_margin_lin: missed"]

    statuses["stab_margin_lin"], statuses["power_lin"] = "met", "not measured"
    failures, _ = standin.judge_rows("eismixer", rows, statuses, pending)
    assert failures == ["row power_lin: not measured"]


def test_table_out_of_order_fails(project):
    rows, _, table = rows_and_table(project)
    lines = table.splitlines()
    lines[2], lines[5] = lines[5], lines[2]
    with pytest.raises(standin.StandInError, match="is not row"):
        standin.table_statuses("\n".join(lines), rows)


def test_table_missing_a_row_or_garbled_fails(project):
    rows, _, table = rows_and_table(project)
    lines = table.splitlines()
    with pytest.raises(standin.StandInError, match="rows where"):
        standin.table_statuses("\n".join(lines[:-1]), rows)
    with pytest.raises(standin.StandInError, match="garbled"):
        standin.table_statuses("\n".join(lines[:-1] + ["| power_lin | at most 100 | met |"]), rows)
    with pytest.raises(standin.StandInError, match="header"):
        standin.table_statuses("\n".join(lines[2:]), rows)


# THE STOP

def test_only_the_known_stop_is_stood_in_for(project):
    report = json.loads((project / "run" / "report.json").read_text())
    assert standin.spec_stop(report) is True

    report["checks"]["spec"]["items"][1]["text"] = "there is no [[corner]] fast_cold"
    with pytest.raises(standin.StandInError, match="another reason"):
        standin.spec_stop(report)

    report["checks"]["spec"]["items"].pop()
    assert standin.spec_stop(report) is False

    with pytest.raises(standin.StandInError, match="no spec check"):
        standin.spec_stop({"checks": {}})


def test_main_passes_the_case_and_fails_without_its_table(project, monkeypatch, capsys):
    monkeypatch.chdir(project)
    monkeypatch.setattr(standin, "try_fault", lambda *args: (True, "fault buffer_sink_resistor: row power_lin missed with the fault"))
    assert standin.main(["signoff/eismixer.toml", "--out", "run"]) == 0
    assert "STAND-IN PASS" in capsys.readouterr().out

    monkeypatch.setattr(standin, "try_fault", lambda *args: (False, "fault buffer_sink_resistor: row power_lin met with the fault"))
    assert standin.main(["signoff/eismixer.toml", "--out", "run"]) == 1
    assert "FAIL fault buffer_sink_resistor" in capsys.readouterr().out

    (project / "run" / "spec" / "table.md").unlink()
    assert standin.main(["signoff/eismixer.toml", "--out", "run"]) == 1
    assert "STAND-IN FAIL" in capsys.readouterr().out


# SIGNOFF SIM OUTPUT

def test_sim_rows_are_read_with_their_status():
    output = ("power tt: p_hg_mw=58.12, p_lin_mw=105.3\n"
              "row power_hg, met: 58.12 mW (at most 100) at tt\n"
              "row power_lin, missed: 105.3 mW (at most 100) at tt\n"
              "row startup, not measured: the bench printed no settle_ns\n")
    assert standin.sim_statuses(output) == {"power_hg": "met", "power_lin": "missed", "startup": "not measured"}
    with pytest.raises(standin.StandInError):
        standin.sim_statuses("power tt: p_hg_mw=58.12\nNot a sign-off.\n")
