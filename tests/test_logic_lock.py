import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATTERN = re.compile(r"crossing (\d+) (\d+) (\d+)\nlock (-?\d+) (\d+) (-?\d+) (\d)\ndone\n?$")


def parse(text):
    match = PATTERN.search(text)
    if match is None:
        raise ValueError(f"unparsed testbench output: {text!r}")
    checks, mismatches, step, first, drops, last_drop, final = map(int, match.groups())
    return dict(checks=checks, mismatches=mismatches, step=step, first=first, drops=drops,
                last_drop=last_drop, final=final)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    image = tmp_path_factory.mktemp("lock") / "lock.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "zaptile_lock_tb.sv"),
                    str(ROOT / "rtl" / "zaptile_fbcount.sv"), str(ROOT / "rtl" / "zaptile_lock.sv")],
                   check=True, timeout=300)

    def run(**args):
        plus = [f"+{key}={value}" for key, value in args.items()]
        out = subprocess.run(["vvp", "-n", str(image), *plus], capture_output=True, text=True,
                             check=True, timeout=300).stdout
        return parse(out)
    return run


@pytest.mark.parametrize("offset", [0, 20, -20])
def test_fb_at_fref_locks_without_chatter(bench, offset):
    # fb edges on, just after and just before the falling edge that cuts the windows
    result = bench(period=4000, offset=offset)
    assert result["mismatches"] == 0
    assert 128 <= result["first"] <= 200
    assert result["drops"] == 0 and result["final"] == 1


@pytest.mark.parametrize("period", [3800, 4200, 4400])
def test_fb_off_by_five_percent_or_more_never_locks(bench, period):
    result = bench(period=period)
    assert result["mismatches"] == 0
    assert result["first"] == -1 and result["final"] == 0


def test_frequency_step_drops_lock_within_two_windows(bench):
    result = bench(period=4000, change_at=2000, period_after=4400)
    assert result["first"] > 0
    assert result["drops"] == 1 and result["final"] == 0
    assert 2000 < result["last_drop"] <= 2000 + 2 * 32 + 4


@pytest.mark.parametrize("period, step", [(600, 7), (11900, 1)])
def test_gray_count_crosses_at_the_divider_extremes(bench, period, step):
    # 1.67 GHz (the divider's limit over 12) and 84 MHz (1.0 GHz over 12)
    result = bench(period=period, offset=1)
    assert result["checks"] > 4000 and result["mismatches"] == 0
    assert result["step"] == step


def test_garbled_output_fails():
    with pytest.raises(ValueError):
        parse("crossing 10 0 1\nlock x\ndone\n")
    with pytest.raises(ValueError):
        parse("crossing 10 0 1\nlock 5 0 -1 1\n")
