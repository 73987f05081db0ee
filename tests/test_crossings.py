import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402


def test_every_crossing_once():
    found = list(crossings.corners())
    assert len(found) == 5 * 3 * 3 * 3
    assert len({name for name, *_ in found}) == len(found)
    assert {(process, passive) for _, process, passive, _, _ in found} == {
        (process, passive) for process in ("tt", "ss", "ff", "sf", "fs") for passive in ("bcs", "typ", "wcs")}


def test_the_failing_crossing_is_among_them():
    found = {name: rest for name, *rest in crossings.corners()}
    assert found["x_ff_wcs_132_85"] == ["ff", "wcs", 1.32, 85]


def test_the_configuration_reads(tmp_path):
    text = crossings.config()
    data = tomllib.loads(text)
    assert data["include"] == "signoff/tia.toml" and len(data["corner"]) == 135
    assert all(corner["res"] == corner["cap"] for corner in data["corner"])
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    done = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_garbled_configuration_is_refused(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text(crossings.config().replace('process = "ff"', 'process = "nokit"', 1))
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    done = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0


def test_the_names_for_signoff_sim():
    names = subprocess.run([sys.executable, str(ROOT / "benches" / "crossings.py"), "--names"],
                           capture_output=True, text=True, check=True).stdout.strip().split(",")
    assert names == [name for name, *_ in crossings.corners()]


def test_an_unknown_argument_fails():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "crossings.py"), "--nmaes"],
                          capture_output=True, text=True)
    assert done.returncode != 0
