"""Bring-up bench: the C++ bring-up code drives the three-wire port of the behavioural loop with
the logic's own RTL (Icarus through d_cosim) and the stated band table of
tests/cases/logic_table.json, and its report is judged against that table."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import behavioural as bh  # noqa: E402
import spicerun  # noqa: E402

TABLE = ROOT / "tests" / "cases" / "logic_table.json"
CORNER = {"name": "nominal", "vdd": 0.70, "rspread": 1.0, "cspread": 1.0, "cwire": 0.15e-15, "temp": 25.0}
TEMP = 25.0
FREF = bh.FREF
TOLERANCE = bh.TOLERANCE
RATIOS = range(12, 25)
NO_LIMIT = 15

# the port's d_cosim vectors, top bit first
DIN = ["sle", "sdata", "sclk", "hi", "lo_n", "rst_n", "fb", "ref"]
DOUT = ["test_out", "refused", "busy", "fail", "lock", "wsel1", "wsel0", "sel2", "sel1", "sel0", "pre_en", "ld",
        "s1", "s0", "p2", "p1", "p0", "pc6", "pc5", "pc4", "pc3", "pc2", "pc1", "pc0",
        "band3", "band2", "band1", "band0", "pd_n"]
PORT = ["rst_n", "sclk", "sdata", "sle"]
STATUS = ["lock", "fail", "refused", "test_out"]

# model time the program may spend, and wall time for the whole run
STOP_US = 2000
TIMEOUT_S = 1500


class ReportError(RuntimeError):
    pass


# deck

def deck(table, logic, osdi):
    """The model bench's loop deck with the logic's own ports: the program drives rst_n and the
    port through EXTERNAL sources and reads the status pins, so no request program runs."""
    case = {"name": "bringup", "program": [("end", 0)], "stop": STOP_US * 1e-6, "temp": [(0.0, TEMP)]}
    text, _ = bh.deck(CORNER, table, case, logic, osdi)
    lines = text.splitlines()

    def replace(prefix, new):
        hits = [i for i, line in enumerate(lines) if line.startswith(prefix)]
        if len(hits) != 1:
            raise bh.ModelError(f"the model deck has {len(hits)} lines starting {prefix!r}, expected one")
        lines[hits[0]] = new

    lines = ["* logic" if line == "* logic with its request program" else line for line in lines]
    replace("alogic ", "alogic [" + " ".join(f"{n}_d" for n in DIN) + "] ["
            + " ".join(f"{n}_d" for n in DOUT) + "] logic")
    controls = [n for n in bh.ANALOG_CONTROLS if n != "done"]
    replace("aout ", "aout [" + " ".join(f"{n}_d" for n in controls) + "] [" + " ".join(controls) + "] bh_dac")

    start, end = lines.index(".control"), lines.index(".endc")
    osdi_lines = [line for line in lines[start:end] if line.startswith("pre_osdi ")]
    if len(osdi_lines) != 1:
        raise bh.ModelError("the model deck loads no oscillator")
    port = [
        "* port and reset from the bring-up program",
        *(f"v{n} {n} 0 dc 0 external" for n in PORT),
        "aport [" + " ".join(PORT) + "] [" + " ".join(f"{n}_d" for n in PORT) + "] bh_adc",
        "astatus [" + " ".join(f"{n}_d" for n in STATUS) + "] [" + " ".join(STATUS) + "] bh_dac",
        ".save " + " ".join(f"v({n})" for n in STATUS + ["cycles"]),
        "",
    ]
    lines[start:end + 1] = port + [".control", osdi_lines[0], ".endc"]
    return "\n".join(lines) + "\n"


def compile_logic(folder, rtl=None):
    """The RTL with zaptile_cosim on top, as d_cosim runs it in Icarus."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = ROOT / "rtl" if rtl is None else Path(rtl)
    sources = sorted(rtl.glob("*.sv"))
    if not (rtl / "zaptile_cosim.sv").is_file():
        raise bh.ModelError(f"no zaptile_cosim.sv in {rtl}")
    out = folder / "zaptile_logic"
    done = subprocess.run(["iverilog", "-g2012", "-s", "zaptile_cosim", "-o", str(out)] + [str(s) for s in sources],
                          capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file():
        raise bh.ModelError("iverilog: " + (done.stdout + done.stderr).strip()[-600:])
    return out


def build_program(folder):
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "sw", f"SW_OUT={folder}"],
                          capture_output=True, text=True)
    program = Path(folder) / "zaptile-bringup"
    if done.returncode != 0 or not program.is_file():
        raise bh.ModelError("make sw: " + (done.stdout + done.stderr).strip()[-800:])
    return program


# report

NUMBER = r"-?\d+(?:\.\d+)?"
OUTCOME = re.compile(
    rf"locked after (?P<after>{NUMBER}) us, ring (?P<ring>{NUMBER}) GHz"
    rf"|no band reaches it: fail after (?P<fail>{NUMBER}) us, relocked at K (?P<held>\d+) after "
    rf"(?P<relock>{NUMBER}) us, ring (?P<back>{NUMBER}) GHz"
    rf"|no lock within (?P<timeout>{NUMBER}) us")
LINES = {
    "power-up": re.compile(rf"power-up: K (?P<k>\d+), (?P<ghz>{NUMBER}) GHz, (?P<outcome>.+)"),
    "step": re.compile(rf"step (?P<n>\d+): K (?P<k>\d+), (?P<ghz>{NUMBER}) GHz, (?P<outcome>.+)"),
    "unreachable": re.compile(rf"unreachable: K (?P<k>\d+), (?P<ghz>{NUMBER}) GHz with band limit "
                              rf"(?P<limit>\d+), (?P<outcome>.+)"),
    "refused": re.compile(r"refused: frame (?P<frame>0x[0-9a-f]+) of (?P<bits>\d+) bits \((?P<what>[^)]*)\): "
                          r"refused (?P<raised>raised|not raised), lock (?P<lock>held|lost), "
                          r"(?P<cleared>cleared|not cleared) by frame (?P<good>0x[0-9a-f]+)"),
    "held": re.compile(rf"held: K (?P<k>\d+), (?P<ghz>{NUMBER}) GHz, lock (?P<lock>held through the frame|fell "
                       rf"{NUMBER} us after the frame)"),
    "power-cycle": re.compile(rf"power-cycle: K (?P<k>\d+), (?P<ghz>{NUMBER}) GHz, lock (?P<down>low|high) in "
                              rf"power-down, (?P<outcome>.+)"),
    "miss": re.compile(r"miss: (?P<text>.+)"),
    "summary": re.compile(rf"summary: (?P<steps>\d+) steps locked, (?P<unreachable>\d+) requests unreachable, "
                          rf"(?P<refused>\d+) frames refused, (?P<misses>\d+) misses, (?P<model_us>{NUMBER}) us "
                          rf"of model time, (?P<cpu>{NUMBER}) s cpu"),
}


def outcome(text):
    """(kind, values) of a request's outcome: locked, unreachable or timeout."""
    m = OUTCOME.fullmatch(text)
    if not m:
        raise ReportError(f"unreadable outcome {text!r}")
    if m["ring"] is not None:
        return "locked", {"after": float(m["after"]), "ring": float(m["ring"]) * 1e9}
    if m["held"] is not None:
        return "unreachable", {"fail": float(m["fail"]), "held": int(m["held"]), "after": float(m["relock"]),
                               "ring": float(m["back"]) * 1e9}
    return "timeout", {"after": float(m["timeout"])}


def parse_report(text):
    """The program's report as a list of (kind, fields); a line of no known form, a missing or
    repeated power-up or summary, or steps out of order make it unreadable."""
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        kind = line.split(":", 1)[0].split(" ", 1)[0]
        pattern = LINES.get(kind)
        m = pattern.fullmatch(line) if pattern else None
        if not m:
            raise ReportError(f"report line {number} unreadable: {line!r}")
        fields = m.groupdict()
        if "outcome" in fields:
            fields["result"], values = outcome(fields.pop("outcome"))
            fields.update(values)
        if "k" in fields:
            fields["k"] = int(fields["k"])
            if abs(float(fields["ghz"]) * 1e9 - fields["k"] * FREF) > 1e6:
                raise ReportError(f"report line {number}: K {fields['k']} is not {fields['ghz']} GHz")
        entries.append((kind, fields))
    kinds = [k for k, _ in entries]
    if kinds.count("power-up") != 1 or kinds.count("summary") != 1 or kinds[-1] != "summary" or kinds[0] != "power-up":
        raise ReportError("the report must open with one power-up line and end with one summary line")
    steps = [int(f["n"]) for k, f in entries if k == "step"]
    if steps != list(range(1, len(steps) + 1)):
        raise ReportError(f"steps out of order: {steps}")
    return entries


def reachable(table, k, limit=NO_LIMIT):
    return any(band <= limit for band in bh.reaching_bands(table, k * FREF, TEMP))


def at_ratio(frequency, k):
    return abs(frequency / (k * FREF) - 1) <= TOLERANCE


def frame_refused(frame, bits):
    """Whether the port must refuse a frame of this many bits."""
    if bits != 16:
        return True
    address, data = frame >> 12, frame & 0xfff
    if address > 3:
        return True
    p, s = (data >> 4) & 0xf, data & 0xf
    return address == 0 and not (3 <= p <= 6 and s <= 3 and 4 * p + s <= 24)


def judge(entries, table):
    """Figures of a parsed report against the stated table: steps that locked at the requested
    ratio, unreachable requests reported as failures with a relock at the last good ratio, frames
    refused, and every unexpected outcome (a miss line or an outcome the table contradicts)."""
    problems = [f"miss: {f['text']}" for k, f in entries if k == "miss"]
    steps = refusals = refused_frames = 0
    locked_steps = unreachable_lines = 0
    good = None
    up, down = set(), set()

    for kind, f in entries:
        if kind == "refused":
            frame, bits = int(f["frame"], 16), int(f["bits"])
            fine = f["raised"] == "raised" and f["lock"] == "held" and f["cleared"] == "cleared"
            refused_frames += fine
            if not frame_refused(frame, bits):
                problems.append(f"frame {f['frame']} of {bits} bits is a good frame, sent as a bad one")
            elif not fine:
                problems.append(f"frame {f['frame']}: refused {f['raised']}, lock {f['lock']}, {f['cleared']}")
            continue
        if kind == "held":
            if f["lock"] != "held through the frame" or f["k"] != good:
                problems.append(f"held ratio K {f['k']} (last good {good}): lock {f['lock']}")
            continue
        if kind == "power-cycle" and f["down"] != "low":
            problems.append("lock high in power-down")
        if kind not in ("power-up", "step", "unreachable", "power-cycle"):
            continue

        k, result = f["k"], f["result"]
        limit = int(f.get("limit") or NO_LIMIT)
        name = kind if kind != "step" else f"step {f['n']}"
        if kind == "step" and good is not None:
            (up if k > good else down).add(k)
        if result == "timeout":
            problems.append(f"{name}: neither lock nor fail within {f['after']} us")
            continue
        if result == "locked":
            locked_steps += kind == "step" and at_ratio(f["ring"], k)
            if not at_ratio(f["ring"], k):
                problems.append(f"{name}: locked with the ring at {f['ring'] / 1e9:.4f} GHz, not K {k}")
            elif not reachable(table, k, limit):
                problems.append(f"{name}: locked at K {k}, which no band up to {limit} reaches")
            else:
                steps += kind == "step"
                good = k
            continue

        unreachable_lines += at_ratio(f["ring"], f["held"])
        if reachable(table, k, limit):
            problems.append(f"{name}: K {k} reported unreachable, but band "
                            f"{min(bh.reaching_bands(table, k * FREF, TEMP))} reaches it")
        elif good is None or f["held"] != good or not at_ratio(f["ring"], good):
            problems.append(f"{name}: relocked at {f['ring'] / 1e9:.4f} GHz, not at the last good K {good}")
        else:
            refusals += 1

    missing = sorted(set(RATIOS[1:]) - up) + sorted(set(RATIOS[:-1]) - down)
    if missing:
        problems.append("the walk did not request every ratio up and down (K " + ", ".join(map(str, missing)) + ")")

    summary = entries[-1][1]
    counted = {"steps": locked_steps, "unreachable": unreachable_lines, "refused": refused_frames,
               "misses": len([1 for k, _ in entries if k == "miss"])}
    if any(int(summary[key]) != value for key, value in counted.items()):
        raise ReportError(f"summary {summary} disagrees with the report's lines {counted}")
    return {"failures": len(problems), "steps": steps, "refusals": refusals, "refused_frames": refused_frames,
            "problems": problems, "model_us": float(summary["model_us"]), "program_cpu_s": float(summary["cpu"])}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bringup"))
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    table = bh.load_table(TABLE)

    program = build_program(folder / "sw")
    osdi = bh.compile_osc(folder / "build")
    logic = compile_logic(folder / "build")
    (folder / "bringup.sp").write_text(deck(table, logic, osdi))

    command = [str(program), "--deck", str(folder / "bringup.sp"), "--vdd", str(CORNER["vdd"]),
               "--stop-us", str(STOP_US), "--log", str(folder / "ngspice.log"), "run"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        sys.exit(f"bringup: the program passed {TIMEOUT_S} s")
    (folder / "report.txt").write_text(done.stdout)
    print(done.stdout, end="")
    if done.returncode not in (0, 1):
        sys.exit(f"bringup: the program stopped with exit code {done.returncode}: {done.stderr.strip()[-800:]}")

    figures = judge(parse_report(done.stdout), table)
    for problem in figures["problems"]:
        print("MISS  " + problem)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime - children.ru_utime + used.ru_stime - children.ru_stime + time.process_time() - started
    print(f"refused frames: {figures['refused_frames']}")
    print(f"bringup cpu {cpu:.1f} s (program {figures['program_cpu_s']:.1f} s for "
          f"{figures['model_us']:.1f} us of model time)", flush=True)
    print(f"bringup cpu {cpu:.1f} s", file=sys.stderr)
    spicerun.figure("failures", figures["failures"])
    spicerun.figure("steps", figures["steps"])
    spicerun.figure("refusals", figures["refusals"])


if __name__ == "__main__":
    main()
