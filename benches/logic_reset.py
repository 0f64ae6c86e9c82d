"""Reset test of the logic in Icarus: every output bit of the d_cosim wrapper must be known a
few cycles after reset, both at start and after a reset in the middle of calibration."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "zaptile_reset_tb.sv"
OUTPUT_BITS = 27
LABELS = ("in_reset", "after_reset", "calibrating", "in_second_reset", "after_second_reset")
LINE = re.compile(r"^outputs (\w+) ([01xzXZ]+)$")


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
    """(unknown, checked): output bits unknown at any check, and bits checked."""
    seen = {}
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
        label, bits = match.groups()
        if label not in LABELS or label in seen:
            raise ResetTestError(f"unexpected check {label}")
        if len(bits) != OUTPUT_BITS:
            raise ResetTestError(f"{label}: {len(bits)} bits, expected {OUTPUT_BITS}")
        seen[label] = bits.lower()
    missing = [label for label in LABELS if label not in seen]
    if missing or not finished:
        raise ResetTestError(f"test did not finish, missing checks {missing}")
    unknown = sum(1 for i in range(OUTPUT_BITS) if any(bits[i] in "xz" for bits in seen.values()))
    return unknown, OUTPUT_BITS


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
        unknown, checked = run(args.folder)
    except (ResetTestError, OSError, subprocess.SubprocessError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    print(f"outputs_checked = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
