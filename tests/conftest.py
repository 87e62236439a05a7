import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def simulate(tmp_path):
    def run(case):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not installed")
        result = subprocess.run(["ngspice", "-b", str(CASES / case)], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
        raw = tmp_path / "case.raw"
        assert result.returncode == 0 and raw.exists(), result.stdout + result.stderr
        return raw
    return run
