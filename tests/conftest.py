# ----------------------------------------------------------------------
# conftest.py    Shared fixtures of the measurement tests
# ----------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def probe(tmp_path_factory):
    """Folder holding the raw files and tables that ngspice writes for tests/cases/rc_probe.spice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the reader tests on its own files can't run")
    folder = tmp_path_factory.mktemp("rc_probe")
    shutil.copy(CASES / "rc_probe.spice", folder)
    subprocess.run(["ngspice", "-b", "rc_probe.spice"], cwd=folder, check=True, capture_output=True, timeout=120)
    return folder
