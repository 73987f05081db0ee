"""The antenna check on reports of our own, its refusals, and the kit's deck run on tia_core."""

import re
import shutil
import sys

import pytest
from conftest import CASES, ROOT

from scout_zero.checks import antenna

REPORTS = CASES / "antenna"
GDS = ROOT / "build" / "gds" / "tia_core.gds"


# REPORTS

def test_clean_report_passes():
    counts = antenna.read_report(REPORTS / "clean.lyrdb", "tia_core")
    lines, clean = antenna.summary("tia_core", counts)
    assert clean
    assert counts == dict.fromkeys(antenna.RULES, 0)
    assert len(lines) == len(antenna.RULES) + 1
    assert lines[-1] == "tia_core: clean, antenna violations 0 in 31 rules"


def test_one_violation_fails_and_names_the_rule():
    counts = antenna.read_report(REPORTS / "one_violation.lyrdb", "tia_core")
    lines, clean = antenna.summary("tia_core", counts)
    assert not clean
    assert {rule: count for rule, count in counts.items() if count} == {"Ant.b_Metal2": 1}
    assert ["tia_core", "Ant.b_Metal2", "1"] in [line.split() for line in lines]
    assert lines[-1] == "tia_core: FAIL, antenna violations 1 in 1 of 31 rules (Ant.b_Metal2)"


@pytest.mark.parametrize("name, message", [
    ("missing.lyrdb", "wrote no report"),
    ("garbled.lyrdb", "not a report database"),
    ("truncated.lyrdb", "not a report database"),
    ("not_a_report.lyrdb", "not <report-database>"),
    ("no_categories.lyrdb", "no <categories> section"),
    ("no_items.lyrdb", "no <items> section"),
    ("rule_missing.lyrdb", "no category for Ant.i"),
    ("unknown_rule.lyrdb", "names no rule of the report (Ant.z)"),
    ("zero_multiplicity.lyrdb", "multiplicity '0'"),
    ("other_top.lyrdb", "top cell tia_stage, not tia_core"),
])
def test_broken_report_fails(name, message):
    with pytest.raises(antenna.AntennaError, match=re.escape(message)):
        antenna.read_report(REPORTS / name, "tia_core")


# RUNS

def test_missing_gds_fails(tmp_path, capsys):
    assert antenna.main([str(tmp_path / "tia_core.gds"), "--runs", str(tmp_path / "runs")]) == 1
    assert "no such GDS" in capsys.readouterr().err


def test_no_gds_at_all_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert antenna.main([]) == 1
    assert "no GDS in build/gds" in capsys.readouterr().err


def test_runner_unset_fails(tmp_path, monkeypatch, capsys):
    gds = tmp_path / "tia_core.gds"
    gds.write_bytes(b"")
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    assert antenna.main([str(gds), "--runs", str(tmp_path / "runs")]) == 1
    assert "PYTHON_EXE is not set" in capsys.readouterr().err


@pytest.mark.parametrize("program", ["true", "false"])
def test_run_without_report_fails_over_an_earlier_clean_one(tmp_path, monkeypatch, capsys, program):
    gds = tmp_path / "tia_core.gds"
    gds.write_bytes(b"")
    earlier = tmp_path / "runs" / "tia_core" / "tia_core_tia_core_antenna.lyrdb"
    earlier.parent.mkdir(parents=True)
    shutil.copy(REPORTS / "clean.lyrdb", earlier)
    monkeypatch.setenv("PYTHON_EXE", shutil.which(program))
    assert antenna.main([str(gds), "--runs", str(tmp_path / "runs")]) == 1
    assert "wrote no report" in capsys.readouterr().err


def test_runner_crash_fails(tmp_path, monkeypatch, capsys):
    gds = tmp_path / "tia_core.gds"
    gds.write_bytes(b"")
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    assert antenna.main([str(gds), "--runs", str(tmp_path / "runs")]) == 1
    assert "crashed: ModuleNotFoundError: No module named 'klayout'" in capsys.readouterr().err


# KIT RUNS

def test_kit_error_fails(tmp_path, capsys):
    assert GDS.is_file(), f"{GDS} does not exist: run make layout first"
    renamed = tmp_path / "tia_stage.gds"
    shutil.copy(GDS, renamed)
    assert antenna.main([str(renamed), "--runs", str(tmp_path / "runs")]) == 1
    assert "Cell name tia_stage not found" in capsys.readouterr().err


def test_kit_runner_on_tia_core(tmp_path, capsys):
    assert GDS.is_file(), f"{GDS} does not exist: run make layout first"
    report, counts = antenna.run(GDS, tmp_path)
    lines, clean = antenna.summary("tia_core", counts)
    assert report == tmp_path.resolve() / "tia_core" / "tia_core_tia_core_antenna.lyrdb"
    assert set(antenna.RULES) <= set(counts)
    with capsys.disabled():
        print("\n" + "\n".join(lines))
