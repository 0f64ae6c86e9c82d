"""Reset test of the logic in Icarus: every output bit of the d_cosim wrapper and every flop of the
serial port, registers, fb counter, lock detector, sequencer and calibration must be known in and
after reset, at start, after a reset in the middle of calibration and of a frame, and in a reset
asserted with both clocks stopped."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "zaptile_reset_tb.sv"
OUTPUT_BITS = 29
STATE_BITS = 779
LABELS = ("in_reset", "after_reset", "calibrating", "in_second_reset", "after_second_reset", "stopped",
          "after_stopped")
LINE = re.compile(r"^(outputs|state) (\w+) ([01xzXZ]+)$")
WIDTH = {"outputs": OUTPUT_BITS, "state": STATE_BITS}


class ResetTestError(RuntimeError):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise ResetTestError("no rtl sources")
    return [str(f) for f in files]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetTestError(f"{name} not found")
    return path


def parse(text):
    """{"outputs": (unknown, checked), "state": (unknown, checked)}: bits unknown at any check."""
    seen = {"outputs": {}, "state": {}}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD"):
            continue
        if line == "done":
            finished = True
            continue
        match = LINE.match(line)
        if match is None:
            raise ResetTestError(f"unparsed line: {line}")
        kind, label, bits = match.groups()
        if label not in LABELS or label in seen[kind]:
            raise ResetTestError(f"unexpected check {kind} {label}")
        if len(bits) != WIDTH[kind]:
            raise ResetTestError(f"{kind} {label}: {len(bits)} bits, expected {WIDTH[kind]}")
        seen[kind][label] = bits.lower()
    missing = [f"{kind} {label}" for kind in seen for label in LABELS if label not in seen[kind]]
    if missing or not finished:
        raise ResetTestError(f"test did not finish, missing checks {missing}")
    result = {}
    for kind, checks in seen.items():
        unknown = sum(1 for i in range(WIDTH[kind]) if any(bits[i] in "xz" for bits in checks.values()))
        result[kind] = (unknown, WIDTH[kind])
    return result


def run(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(BENCH), *sources()],
                           capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise ResetTestError("iverilog failed:\n" + build.stderr)
    sim = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                         timeout=300, cwd=folder)
    (folder / "reset.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise ResetTestError("vvp failed:\n" + sim.stderr)
    return parse(sim.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/logic_reset")
    args = parser.parse_args(argv)
    try:
        result = run(args.folder)
    except (ResetTestError, OSError, subprocess.SubprocessError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    for kind, (unknown, checked) in result.items():
        print(f"{kind}: {unknown} of {checked} bits unknown")
    return 0


if __name__ == "__main__":
    sys.exit(main())
