import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session", autouse=True)
def kit():
    """The tests run ngspice on the kit's models; a missing tool or kit fails, never skips."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2").is_dir(), "no ihp-sg13g2 under PDK_ROOT"
    os.chdir(ROOT)


def standin_bench(name, folder):
    """A copy of a core bench with the ideal servo and replica VB2 of the model tests in place of the drawn cells."""
    folder.mkdir(parents=True, exist_ok=True)
    for include in ("servo_standin.inc", "bias_standin.inc"):
        shutil.copy(CASES / include, folder)
    text = (ROOT / "benches" / name).read_text()
    text = text.replace(".include core_cells.inc", ".include servo_standin.inc\n.include bias_standin.inc")
    # the sink's source is a node of core_support, which these decks leave out
    text = text.replace("v(in) - v(xsup.deg)", "v(in)")
    path = folder / name
    path.write_text(text)
    return path
