import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ("cold_start_lock", "cold_start_code", "hop_in_band_lock", "hop_in_band_closed",
         "hop_in_band_code", "slowed_lock_held", "stale_entry_searches", "drift_band_step", "drift_step_code", "drift_segments", "drift_loop_closed",
         "drift_lock_held", "drift_code", "hop_far_lock", "hop_far_code", "illegal_ratio",
         "refused_clears", "unreachable_restores", "recovery_lock", "loss_searches", "power_down", "power_up_lock",
         "auto_off_holds", "fallback_lock", "load_order")


def parse(text):
    """{check: passed} from the testbench; any line it does not know fails."""
    checks, finished = {}, False
    for line in text.splitlines():
        if not line.strip() or line.startswith("state "):
            continue
        if line == "done":
            finished = True
        elif (match := re.fullmatch(r"check (\w+) ([01])", line)):
            checks[match.group(1)] = match.group(2) == "1"
        elif not re.fullmatch(r"failures \d+ checks \d+", line):
            raise ValueError(f"unparsed testbench line: {line}")
    if not finished:
        raise ValueError("testbench did not finish")
    return checks


@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    image = tmp_path_factory.mktemp("ctrl") / "ctrl.vvp"
    sources = sorted(str(f) for f in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "zaptile_ctrl_tb.sv"),
                    *sources], check=True, timeout=300)
    out = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True,
                         timeout=600).stdout
    return parse(out)


def test_every_case_ran(checks):
    assert sorted(checks) == sorted(CASES)


@pytest.mark.parametrize("case", CASES)
def test_case(checks, case):
    assert checks.get(case) is True


def test_garbled_output_fails():
    with pytest.raises(ValueError):
        parse("check cold_start_lock 1\n")
    with pytest.raises(ValueError):
        parse("check cold_start_lock yes\ndone\n")
