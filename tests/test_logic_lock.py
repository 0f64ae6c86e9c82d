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


# The four windows' total is judged against 128 (W = 32): a loop off by e reads 128 (1 - e) to
# within one count, so lock is certain below 1/128 (0.8%) and impossible from 2/128 (1.6%) on.
# Expected: 0.5% locks and holds, 1% locks (it may drop again, being inside the band), 2% and 3%
# never lock, both slow and fast.
@pytest.mark.parametrize("period", [4020, 3980])
def test_half_a_percent_off_locks_and_holds(bench, period):
    result = bench(period=period)
    assert 128 <= result["first"] <= 200
    assert result["drops"] == 0 and result["final"] == 1


@pytest.mark.parametrize("period", [4040, 3960])
def test_one_percent_off_locks(bench, period):
    result = bench(period=period)
    assert result["mismatches"] == 0
    assert 128 <= result["first"] <= 400


@pytest.mark.parametrize("period", [4080, 3920, 4120, 3880])
def test_two_and_three_percent_off_never_lock(bench, period):
    result = bench(period=period)
    assert result["mismatches"] == 0
    assert result["first"] == -1 and result["final"] == 0


def test_two_and_a_half_percent_step_drops_lock(bench):
    # the total falls by 0.8 a window after the step, two counts short by the third window end
    result = bench(period=4000, change_at=2000, period_after=4100)
    assert result["first"] > 0
    assert result["drops"] == 1 and result["final"] == 0
    assert 2000 < result["last_drop"] <= 2000 + 4 * 32 + 4


def test_restart_holds_lock_at_fref(bench):
    result = bench(period=4000, restart_at=2000)
    assert result["first"] > 0
    assert result["drops"] == 0 and result["final"] == 1


def test_restart_judges_only_windows_after_it(bench):
    # a 10% step at the restart drops lock at the first verdict, four windows later, and not at
    # the first window end as it does without the restart
    result = bench(period=4000, change_at=2000, period_after=4400, restart_at=2000)
    assert result["drops"] == 1 and result["final"] == 0
    assert 2000 + 4 * 32 <= result["last_drop"] <= 2000 + 4 * 32 + 4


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
