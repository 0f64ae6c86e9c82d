"""Flow bench: the logic through the kit's stock OpenROAD flow, then the routed design timed at
the slow and the fast corner, one OpenROAD session each."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402

FLOW = ROOT / "flow"
LIBRARIES = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lib" / "NLDM"
RCX_RULES = LIBRARIES.parent.parent / "rcx_patterns.rules"

# the platform's Liberty lists: SS 0.63 V 100 C, TT 0.70 V 25 C, FF 0.77 V 0 C
CORNERS = {"slow": "SS", "typical": "TT", "fast": "FF"}
FB_PERIOD_PS = 1000.0
THREADS = 2

# rows of report_cell_usage that hold no logic
PHYSICAL = ("Tap cell", "Endcap cell", "Fill cell")


class ReportError(RuntimeError):
    pass


def thresholds(config):
    """The cell thresholds that the design configuration lets the flow use (ASAP7_USE_VT)."""
    hits = re.findall(r"^export ASAP7_USE_VT\s*=\s*(.+)$", config, re.MULTILINE)
    if len(hits) != 1 or not hits[0].split():
        raise ReportError("the design configuration sets no single ASAP7_USE_VT")
    return hits[0].split()


def libraries(corner, vts):
    process = CORNERS[corner]
    dated = {"AO": "211120", "INVBUF": "220122", "OA": "211120", "SIMPLE": "211120"}
    files = []
    for vt in vts:
        files += [LIBRARIES / f"asap7sc7p5t_{group}_{vt}_{process}_nldm_{date}.lib.gz" for group, date in dated.items()]
        files.append(LIBRARIES / f"asap7sc7p5t_SEQ_{vt}_{process}_nldm_220123.lib")
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise ReportError("no Liberty file " + ", ".join(missing))
    return files


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text(errors="replace")


# parsers of the tools' reports

def drc_count(text):
    """Violations left in detailed_route's DRC report; an empty report is a clean route."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0:
        raise ReportError("the DRC report lists no violation type and is not empty")
    return count


def antenna_count(log):
    """Nets and pins that break the antenna rule, from check_antennas."""
    nets = re.findall(r"ANT-0002\]\s+Found\s+(\d+)\s+net violations", log)
    pins = re.findall(r"ANT-0001\]\s+Found\s+(\d+)\s+pin violations", log)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError("check_antennas printed no single count of net and pin violations")
    return int(nets[0]) + int(pins[0])


def cell_usage(log):
    """Cells, flip-flops and cell area (um2) from report_cell_usage, physical-only cells left out."""
    start = log.find("Cell type report:")
    if start < 0:
        raise ReportError("no cell type report")
    rows = {}
    for line in log[start:].splitlines()[1:]:
        hit = re.match(r"^\s+([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+([0-9.]+)\s*$", line)
        if not hit:
            break
        rows[hit.group(1)] = (int(hit.group(2)), float(hit.group(3)))
    if "Total" not in rows or "Sequential cell" not in rows:
        raise ReportError("the cell type report has no total or no sequential row")
    count, area = rows["Total"]
    for name in PHYSICAL:
        if name in rows:
            count -= rows[name][0]
            area -= rows[name][1]
    if count <= 0 or area <= 0:
        raise ReportError("the cell type report holds no logic")
    return {"cells": count, "flip_flops": rows["Sequential cell"][0], "area_um2": area}


def worst_slack(log):
    """Worst setup-side (max) and hold-side (min) slack in ps from report_worst_slack."""
    slack = {}
    for kind in ("max", "min"):
        hits = re.findall(rf"^worst slack {kind} (\S+)\s*$", log, re.MULTILINE)
        if len(hits) != 1:
            raise ReportError(f"no single worst {kind} slack")
        try:
            slack[kind] = float(hits[0])
        except ValueError:
            raise ReportError(f"worst {kind} slack reads {hits[0]!r}") from None
        if abs(slack[kind]) > 1e6:
            raise ReportError(f"worst {kind} slack {hits[0]} has no constrained path")
    return slack


def electrical(log):
    """Max slew and max capacitance violations that the timing session counted."""
    counts = {}
    for kind in ("slew", "capacitance"):
        hits = re.findall(rf"^max {kind} violations (\d+)\s*$", log, re.MULTILINE)
        if len(hits) != 1:
            raise ReportError(f"no count of max {kind} violations")
        counts[kind] = int(hits[0])
    return counts


def gray_delays(log):
    """Data path delay (ps) of each Gray count bit into its first ref_clk flop, by endpoint."""
    start = log.find("max_delay/setup group path delay")
    if start < 0:
        raise ReportError("no max delay report of the Gray count")
    delays = {}
    for line in log[start:].splitlines()[1:]:
        hit = re.match(r"^(\S+)\s+\(\S+\)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+\((MET|VIOLATED)\)", line)
        if hit:
            delays[hit.group(1)] = float(hit.group(3))
        elif delays and not line.strip():
            break
    if len(delays) < 2:
        raise ReportError("the Gray count's report has fewer than two bits")
    return delays


def power_w(log):
    """Total power (W) from report_power."""
    hits = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", log, re.MULTILINE)
    if len(hits) != 1:
        raise ReportError("no single total row in the power report")
    try:
        total = float(hits[0][3])
    except ValueError:
        raise ReportError(f"total power reads {hits[0][3]!r}") from None
    if not 0 < total < 1:
        raise ReportError(f"total power {total} W is not a power of this logic")
    return total


def worst_of(corners):
    """Worst setup and hold slack (ps) over the corners, and the corner where each falls."""
    if not corners:
        raise ReportError("no corner timed")
    setup = min(corners, key=lambda c: corners[c]["max"])
    hold = min(corners, key=lambda c: corners[c]["min"])
    return {"setup": corners[setup]["max"], "setup_corner": setup,
            "hold": corners[hold]["min"], "hold_corner": hold}


# runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def call(command, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise ReportError(f"{command[0]} exit code {done.returncode}; see {log}")
    return read(log)


def openroad(script, folder, name, odb, corner, extra=None):
    env = dict(os.environ)
    env.update({"ZAPTILE_ODB": str(odb), "ZAPTILE_SDC": str(FLOW / "zaptile.sdc"),
                "ZAPTILE_SPEF": str(folder / "zaptile.spef"),
                "ZAPTILE_LIBS": " ".join(str(f) for f in libraries(corner, thresholds(read(FLOW / "config.mk"))))})
    env.update(extra or {})
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(spicerun.workers(THREADS)), "-exit",
               str(script)]
    return call(command, folder / f"{name}.log", env)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise ReportError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    results = work / "results" / "asap7" / "zaptile" / "base"
    reports = work / "reports" / "asap7" / "zaptile" / "base"

    # signoff's OMP_NUM_THREADS would hold the flow to one thread; the cores it may run on set it,
    # up to THREADS, because beside the other benches more threads spend CPU waiting (3,480 CPU s
    # on 8 threads in the CI run on commit 6cb4821 against 2,596 on 3 threads run alone)
    started = cpu_seconds()
    call([str(FLOW / "run.sh"), str(work), "route"], folder / "orfs.log",
         dict(os.environ, NUM_CORES=str(spicerun.workers(THREADS))))
    flow_cpu = cpu_seconds() - started
    odb = results / "5_route.odb"
    if not odb.is_file():
        raise ReportError(f"the flow wrote no {odb}")

    layout = openroad(FLOW / "layout.tcl", folder, "layout", odb, "typical",
                      {"ZAPTILE_RCX_RULES": str(RCX_RULES), "ZAPTILE_ANTENNAS": str(folder / "antennas.rpt")})
    usage = cell_usage(layout)
    antennas = antenna_count(layout)
    drc = drc_count(read(reports / "5_route_drc.rpt"))

    corners, slew_cap, skew = {}, 0, {}
    for corner in ("slow", "fast"):
        log = openroad(FLOW / "timing.tcl", folder, f"timing_{corner}", odb, corner)
        corners[corner] = worst_slack(log)
        counts = electrical(log)
        slew_cap += counts["slew"] + counts["capacitance"]
        delays = gray_delays(log)
        skew[corner] = max(delays.values()) - min(delays.values())
        print(f"{corner}: setup {corners[corner]['max']:.1f} ps, hold {corners[corner]['min']:.1f} ps, "
              f"{counts['slew']} max slew and {counts['capacitance']} max capacitance violations, "
              f"Gray bits {min(delays.values()):.1f} to {max(delays.values()):.1f} ps "
              f"(skew {skew[corner]:.1f} ps against {FB_PERIOD_PS:.0f})", flush=True)
    worst = worst_of(corners)

    # the max delay holds every bit within one fb period; the spread is held there too
    skew_slack = FB_PERIOD_PS - max(skew.values())
    setup = min(worst["setup"], skew_slack)

    print(f"violations: {drc} routing DRC, {antennas} antenna, {slew_cap} max slew and capacitance "
          f"at both corners", flush=True)
    print(f"worst setup at {worst['setup_corner']}, worst hold at {worst['hold_corner']}", flush=True)
    spicerun.figure("violations", drc + antennas + slew_cap)
    spicerun.figure("setup_slack_ns", setup / 1000.0)
    spicerun.figure("hold_slack_ns", worst["hold"] / 1000.0)
    spicerun.figure("gray_skew_ns", max(skew.values()) / 1000.0)
    spicerun.figure("cells", usage["cells"], 6)
    spicerun.figure("flip_flops", usage["flip_flops"], 6)
    spicerun.figure("area_um2", usage["area_um2"], 6)
    spicerun.figure("power_uw", power_w(layout) * 1e6)
    spicerun.figure("flow_cpu_s", flow_cpu, 5)
    spicerun.figure("cpu_s", cpu_seconds() - started, 5)
    print(f"flow cpu {flow_cpu:.0f} s, bench cpu {cpu_seconds() - started:.0f} s", file=sys.stderr, flush=True)


if __name__ == "__main__":
    try:
        main()
    except ReportError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        sys.exit(1)
