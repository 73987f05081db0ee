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
