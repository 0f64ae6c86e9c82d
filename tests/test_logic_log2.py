import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RESOLUTION = 2.0 ** -10


def test_log2_within_its_resolution(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    image = tmp_path / "log2.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "zaptile_log2_tb.sv"),
                    str(ROOT / "rtl" / "zaptile_log2.sv")], check=True, timeout=300)
    lines = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True,
                           timeout=300).stdout.split("\n")
    assert "done" in lines
    pairs = [tuple(map(int, line.split())) for line in lines if line and line != "done"]
    assert [value for value, _ in pairs] == list(range(8192))
    assert pairs[0] == (0, 0)
    worst = max(abs(result * RESOLUTION - math.log2(value)) for value, result in pairs[1:])
    # half a step of rounding and the table's linear interpolation
    assert worst <= 0.5 * RESOLUTION + 2e-4
