import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)


@pytest.fixture(scope="session")
def ngspice_case(tmp_path_factory):
    """Run a deck of tests/cases in a fresh folder and return the folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck):
        folder = tmp_path_factory.mktemp(deck.replace(".", "_"))
        shutil.copy(os.path.join(CASES, deck), folder)
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        return folder

    return run
