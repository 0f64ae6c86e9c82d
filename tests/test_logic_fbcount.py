import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATTERN = re.compile(r"^fbcount (\d+) (\d+) (-?\d+) (\d+)\ndone\n?$")


def parse(text):
    match = PATTERN.search(text)
    if match is None:
        raise ValueError(f"unparsed testbench output: {text!r}")
    checks, mismatches, first, edges = map(int, match.groups())
    return dict(checks=checks, mismatches=mismatches, first=first, edges=edges)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found")
    image = tmp_path_factory.mktemp("fbcount") / "fbcount.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "zaptile_fbcount_tb.sv"),
                    str(ROOT / "rtl" / "zaptile_fbcount.sv")], check=True, timeout=300)

    def run(**args):
        plus = [f"+{key}={value}" for key, value in args.items()]
        done = subprocess.run(["vvp", "-n", str(image), *plus], capture_output=True, text=True,
                              timeout=300)
        return done.returncode, done.stdout
    return run


@pytest.mark.parametrize("period, edges", [(600, 19984), (4000, 2998), (11900, 1008)])
def test_count_follows_the_fb_edges(bench, period, edges):
    code, out = bench(period=period)
    result = parse(out)
    assert code == 0
    assert result["checks"] == 2994 and result["mismatches"] == 0 and result["first"] == -1
    assert result["edges"] == edges


def test_garbled_output_fails():
    with pytest.raises(ValueError):
        parse("fbcount 10 0 -1\ndone\n")
    with pytest.raises(ValueError):
        parse("fbcount 10 0 -1 5\n")
    with pytest.raises(ValueError):
        parse("fbcount 10 x -1 5\ndone\n")
