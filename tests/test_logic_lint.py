import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_rtl_lints_and_synthesises_without_latches():
    for tool in ("make", "verilator", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    result = subprocess.run(["make", "-s", "rtl-lint"], cwd=ROOT, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
