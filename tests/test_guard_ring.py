import os
import subprocess
import sys

import pytest
from conftest import CASES, ROOT

GDS = ROOT / "build" / "gds" / "tia_core.gds"
DRAW = CASES / "guard_ring" / "draw.py"


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set; it must name a python that has the klayout module"
    return python


def check(*argv, python=None):
    return subprocess.run([python or klayout_python(), "-m", "scout_zero.checks.guard_ring", *map(str, argv)],
                          cwd=ROOT, capture_output=True, text=True)


def refused(done, reason):
    assert done.returncode == 1
    assert done.stdout == ""
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    assert reason in lines[0]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring")
    done = subprocess.run([klayout_python(), str(DRAW), str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder


# GENERATED LAYOUT

def test_generated_layout_passes(tmp_path):
    gds = GDS
    if not gds.is_file():
        done = subprocess.run([sys.executable, "-m", "scout_zero.layout", "tia_core", "--gds", str(tmp_path / "gds"),
                               "--work", str(tmp_path / "work")], cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        gds = tmp_path / "gds" / "tia_core.gds"
    done = check("--gds", gds, "tia_core")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == ["tia_core: guard ring clean"]


# DRAWN CASES

@pytest.mark.parametrize("name", ["clean", "on_edge"])
def test_enclosed_input_passes(cases, name):
    done = check("--gds", cases / f"{name}.gds", "tia_core")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == ["tia_core: guard ring clean"]


@pytest.mark.parametrize("name, finding", [
    ("gap", "ptap ring at (0, 0; 20, 20) um around the IN net is open"),
    ("untied", "guard ring at (0, 0; 20, 20) um is not tied to VSS"),
    ("outside", "IN shape on Metal2 at (22.2, 4.5) um lies outside the guard ring"),
    ("past_edge", "IN shape on Metal3 at (19.4, 4.5) um lies outside the guard ring"),
    ("two_exits", "IN port wire on Metal4 leaves the guard ring 2 times"),
])
def test_finding_fails(cases, name, finding):
    done = check("--gds", cases / f"{name}.gds", "tia_core")
    assert done.returncode == 1
    assert done.stdout.splitlines() == [f"tia_core: {finding}", "tia_core: FAIL, 1 finding"]


def test_diffusion_outside_fails(cases):
    done = check("--gds", cases / "diffusion_outside.gds", "tia_core")
    assert done.returncode == 1
    lines = done.stdout.splitlines()
    assert "tia_core: IN shape on Activ at (23.5, 4.5) um lies outside the guard ring" in lines
    assert lines[-1] == f"tia_core: FAIL, {len(lines) - 1} findings"


# REFUSALS

@pytest.mark.parametrize("name, reason", [
    ("no_in_label", "no IN label in tia_core"),
    ("no_psd", "no pSD (14/0) shapes in tia_core"),
])
def test_incomplete_layout_fails(cases, name, reason):
    refused(check("--gds", cases / f"{name}.gds", "tia_core"), f"tia_core: FAIL, not checked: {reason}")


def test_unknown_cell_fails(cases):
    refused(check("--gds", cases / "clean.gds", "tia_stage"), "no cell tia_stage")


@pytest.mark.parametrize("content, reason", [
    (b"\x00\x06\x00\x02\x02\x58garbled", "not a readable GDS"),
    (None, "no such GDS"),
])
def test_unreadable_file_fails(tmp_path, content, reason):
    path = tmp_path / "tia_core.gds"
    if content is not None:
        path.write_bytes(content)
    refused(check("--gds", path, "tia_core"), reason)


def test_python_without_klayout_fails(cases):
    refused(check("--gds", cases / "clean.gds", python=sys.executable), "has no klayout module")


def test_make_without_python_exe_fails():
    env = {key: value for key, value in os.environ.items() if key != "PYTHON_EXE"}
    done = subprocess.run(["make", "-s", "check-guard"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "check-guard: PYTHON_EXE is not set" in done.stderr
