"""Behavioural loop with the logic's own RTL through d_cosim: deck, run and measurements."""

import json
import re
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicerun  # noqa: E402

FREF = 250e6
TREF = 1 / FREF
GRID = 1e-9
TOLERANCE = 1e-3
TEMP_NOMINAL = 25.0

INPUTS = ["pump_val6", "pump_val5", "pump_val4", "pump_val3", "pump_val2", "pump_val1", "pump_val0",
          "pump_ovr", "band_limit3", "band_limit2", "band_limit1", "band_limit0",
          "band_val3", "band_val2", "band_val1", "band_val0", "band_ovr", "pd",
          "req_s1", "req_s0", "req_p2", "req_p1", "req_p0", "req", "hi", "lo_n", "rst_n", "fb", "ref"]
OUTPUTS = ["busy", "fail", "lock", "wsel1", "wsel0", "sel2", "sel1", "sel0", "pre_en", "ld",
           "s1", "s0", "p2", "p1", "p0", "pc6", "pc5", "pc4", "pc3", "pc2", "pc1", "pc0",
           "band3", "band2", "band1", "band0", "pd_n"]
STIMULUS = [n for n in INPUTS if n not in ("hi", "lo_n", "fb", "ref")]
FIELDS = {"band": ["band3", "band2", "band1", "band0"],
          "pc": ["pc6", "pc5", "pc4", "pc3", "pc2", "pc1", "pc0"],
          "p": ["p2", "p1", "p0"], "s": ["s1", "s0"], "sel": ["sel2", "sel1", "sel0"],
          "wsel": ["wsel1", "wsel0"]}
ANALOG = ["cycles", "phase", "vc1", "vtune", "fosc", "kdiv", "temp"]


class ModelError(RuntimeError):
    pass


# band table

def load_table(path):
    table = json.loads(Path(path).read_text())
    check_table(table)
    return table


def check_table(table):
    for key in ("vdd", "taps", "temps", "bands", "fmin", "fmax", "fdiv_max", "tau"):
        if key not in table:
            raise ModelError(f"band table has no {key!r}")
    if len(table["bands"]) != 16:
        raise ModelError(f"band table has {len(table['bands'])} bands, not 16")
    for i, band in enumerate(table["bands"]):
        for end in ("cold", "hot"):
            law = band.get(end)
            if not isinstance(law, dict) or any(k not in law for k in ("f0", "v0", "g", "g2")):
                raise ModelError(f"band {i} has no complete {end} law")
            if not all(np.isfinite(float(law[k])) for k in law) or law["f0"] <= 0:
                raise ModelError(f"band {i}: {end} law is not finite and positive")
    if len(table["temps"]) != 2 or table["temps"][1] <= table["temps"][0]:
        raise ModelError("temps must be two rising temperatures")
    if not table["tau"] or any(len(p) != 2 or p[1] <= 0 for p in table["tau"]):
        raise ModelError("tau must list [ratio, seconds] pairs with positive poles")


def law_at(table, band, temp):
    """Parameters of one band's law at a temperature, linear between the two fits."""
    cold, hot = table["temps"]
    w = min(max((temp - cold) / (hot - cold), 0.0), 1.0)
    a, b = table["bands"][band]["cold"], table["bands"][band]["hot"]
    return {k: a[k] + (b[k] - a[k]) * w for k in ("f0", "v0", "g", "g2")}


def band_frequency(table, band, v, temp):
    law = law_at(table, band, temp)
    x = v - law["v0"]
    f = law["f0"] * np.exp(law["g"] * x + law["g2"] * x * x)
    return float(min(max(f, table["fmin"]), table["fmax"]))


def reaching_bands(table, target, temp, low=0.44, high=0.72):
    """Bands whose law brackets target between the window's end thresholds."""
    vdd = table["vdd"]
    return [b for b in range(16)
            if band_frequency(table, b, low * vdd, temp) <= target <= band_frequency(table, b, high * vdd, temp)]


# deck

def _number(x):
    return f"{x:.9g}"


def osc_model(table, phi0):
    """The oscillator's .model line: every band's laws, the clamps and the regulator's poles."""
    cold, hot = table["temps"]
    words = [f"tcold={_number(cold)}", f"thot={_number(hot)}", f"fmin={_number(table['fmin'])}",
             f"fmax={_number(table['fmax'])}", f"fdivmax={_number(table['fdiv_max'])}", f"phi0={phi0:.4g}"]
    for i, band in enumerate(table["bands"]):
        for end, tag in (("cold", "c"), ("hot", "h")):
            law = band[end]
            words += [f"{k}_{tag}{i}={_number(law[k])}" for k in ("f0", "v0", "g", "g2")]
    points = sorted((float(k), float(t)) for k, t in table["tau"])
    while len(points) < 3:
        points.append((points[-1][0] + 1, points[-1][1]))
    if len(points) > 3:
        raise ModelError("the oscillator takes the regulator's pole at three ratios at most")
    for i, (k, t) in enumerate(points, 1):
        words += [f"k{i}={_number(k)}", f"tau{i}={_number(t)}"]
    lines, line = [], ".model osc zaptile_osc"
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line])


def pwl(points, stop):
    pts = sorted(points)
    if not pts or pts[0][0] > 0:
        pts = [(0.0, pts[0][1] if pts else TEMP_NOMINAL)] + pts
    if pts[-1][0] < stop:
        pts.append((stop, pts[-1][1]))
    return "pwl(" + " ".join(f"{_number(t)} {_number(v)}" for t, v in pts) + ")"


def stimulus_file(events, stop):
    """d_source file: the logic's request fields, held from each event time."""
    state = {n: 0 for n in STIMULUS}
    state.update({"rst_n": 0, "band_limit3": 1, "band_limit2": 1, "band_limit1": 1, "band_limit0": 1})
    rows = []
    for t, fields in sorted(events, key=lambda e: e[0]):
        for name, value in fields.items():
            if name in FIELDS_IN:
                for bit, value_bit in zip(FIELDS_IN[name], bits(value, len(FIELDS_IN[name]))):
                    state[bit] = value_bit
            elif name in state:
                state[name] = int(value)
            else:
                raise ModelError(f"unknown request field {name!r}")
        rows.append((t, dict(state)))
    if not rows or rows[0][0] > 0:
        rows.insert(0, (0.0, {**state, "rst_n": 0}))
    lines = []
    for t, s in rows:
        lines.append(f"{t:.6e} " + " ".join(f"{s[n]}s" for n in STIMULUS))
    return "\n".join(lines) + "\n"


FIELDS_IN = {"req_p": ["req_p2", "req_p1", "req_p0"], "req_s": ["req_s1", "req_s0"],
             "band_val": ["band_val3", "band_val2", "band_val1", "band_val0"],
             "band_limit": ["band_limit3", "band_limit2", "band_limit1", "band_limit0"],
             "pump_val": ["pump_val6", "pump_val5", "pump_val4", "pump_val3", "pump_val2",
                          "pump_val1", "pump_val0"]}


def bits(value, width):
    value = int(value)
    if not 0 <= value < (1 << width):
        raise ModelError(f"{value} does not fit {width} bits")
    return [(value >> i) & 1 for i in reversed(range(width))]


def ratio_fields(k):
    """req_p and req_s for a ratio K = 4P + S."""
    p, s = divmod(int(k), 4)
    if not (3 <= p <= 6 and 0 <= s <= 3):
        raise ModelError(f"ratio {k} has no P in 3..6 with S in 0..3")
    return {"req_p": p, "req_s": s}


def deck(c, table, case, logic, osdi):
    """The loop deck of one case: corner settings c, band table, case dict, compiled logic and
    oscillator."""
    stop = case["stop"]
    vdd = c["vdd"]
    skew = case.get("skew", 0.0)
    pfd_ref, pfd_fb = ("ref_d", "fb_d")
    extra = []
    if skew > 0:
        pfd_ref = "ref_late"
        extra.append(f"askew ref_d ref_late bh_skew")
    elif skew < 0:
        pfd_fb = "fb_late"
        extra.append(f"askew fb_d fb_late bh_skew")
    if skew:
        extra.append(f".model bh_skew d_buffer(rise_delay={abs(skew):.4g} fall_delay={abs(skew):.4g})")
    lines = [
        "zaptile behavioural loop with the logic",
        f".param vdd={vdd} rspread={c['rspread']} cspread={c['cspread']} cwire={c['cwire']}",
        f".include {ROOT / 'model' / 'behavioural.sp'}",
        f".include {ROOT / 'spice' / 'loop_filter.sp'}",
        "",
        "* reference",
        "vrefctl refctl 0 0",
        "aref refctl ref_d refosc",
        f".model refosc d_osc(cntl_array=[-1 1] freq_array=[{FREF:.6g} {FREF:.6g}] duty_cycle=0.5 "
        "init_phase=180 rise_delay=1p fall_delay=1p)",
        "",
        "* logic",
        "astim [" + " ".join(f"{n}_d" for n in STIMULUS) + "] stimulus",
        ".model stimulus d_source(input_file=\"stimulus.txt\")",
        "alogic [" + " ".join(f"{n}_d" for n in INPUTS) + "] ["
        + " ".join(f"{n}_d" for n in OUTPUTS) + "] logic",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{logic}\"]",
        "aout [" + " ".join(f"{n}_d" for n in OUTPUTS) + "] [" + " ".join(OUTPUTS) + "] bh_dac",
        "",
        "* phase detector, pump, filter, preset, window",
        f"xpfd {pfd_ref} {pfd_fb} pc6_d pc5_d pc4_d pc3_d pc2_d pc1_d pc0_d up dn zaptile_bpfd",
        *extra,
        "xcp up dn pc6 pc5 pc4 pc3 pc2 pc1 pc0 vctrl 0 zaptile_bpump",
        "xlf vctrl vc1 vtune 0 loop_filter",
        "xpre pre_en sel2 sel1 sel0 vctrl vc1 0 zaptile_bpreset",
        "xwin ref_d vc1 wsel1 wsel0 lo_n_d hi_d 0 zaptile_bwindow",
        "",
        "* regulator, ring and divider",
        f"vtemp temp 0 {pwl(case.get('temp', [(0.0, TEMP_NOMINAL)]), stop)}",
        "bband band 0 v=(8*v(band3)+4*v(band2)+2*v(band1)+v(band0))/vdd",
        "xk ld_d p2_d p1_d p0_d s1_d s0_d kdiv 0 zaptile_bratio",
        "nosc vtune band kdiv temp pd_n fb phase cycles vreg fosc vdd 0 osc",
        osc_model(table, case.get("phi0", 0.3)),
        "vdd vdd 0 {vdd}",
        "afb [fb] [fb_d] bh_adc",
        "",
        f".ic v(phase)=0 v(cycles)=0 v(vc1)={0.58 * vdd:.4f} v(vctrl)={0.58 * vdd:.4f} "
        f"v(vtune)={0.58 * vdd:.4f} v(vreg)={0.58 * vdd:.4f}",
        ".options method=trap",
        ".control",
        f"pre_osdi {osdi}",
        f"tran {GRID:.3g} {stop:.6g} 0 {case.get('maxstep', 0.5e-9):.3g} uic",
        "rusage time",
        "eprvcd " + " ".join(f"{n}_d" for n in OUTPUTS + ["hi", "lo_n"]) + " > logic.vcd",
        "linearize " + " ".join(f"v({n})" for n in ANALOG),
        "set wr_singlescale",
        "set numdgt=12",
        "wrdata analog.txt " + " ".join(f"v({n})" for n in ANALOG),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stimulus_file(case.get("events", []), stop)


# logic and oscillator builds

def compile_logic(folder, sources=None):
    """The RTL with zaptile_cosim on top, compiled by Icarus into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv")) if sources is None else [Path(s) for s in sources]
    if not sources:
        raise ModelError("no RTL sources in rtl/")
    if shutil.which("iverilog") is None:
        raise ModelError("iverilog is not installed")
    out = folder / "zaptile_logic"
    done = subprocess.run(["iverilog", "-g2012", "-s", "zaptile_cosim", "-o", str(out)]
                          + [str(s) for s in sources], capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file():
        raise ModelError("iverilog: " + (done.stdout + done.stderr).strip()[-600:])
    return out


def compile_osc(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "zaptile_osc.osdi"
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not installed")
    done = subprocess.run(["openvaf", str(ROOT / "model" / "zaptile_osc.va"), "-o", str(out)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file():
        raise ModelError("openvaf: " + (done.stdout + done.stderr).strip()[-400:])
    return out


# reading a run

def read_vcd(path):
    """Value changes of a VCD file: {signal: (times in s, values)}; x and z read as -1."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no VCD file {path}")
    ids = {}
    changes = {}
    text = path.read_text()
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise ModelError(f"{path}: no $enddefinitions")
    header, data = body
    m = re.search(r"\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end", header)
    if not m:
        raise ModelError(f"{path}: no timescale")
    scale = int(m.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[m.group(2)]
    for var in re.finditer(r"\$var\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", header):
        ids[var.group(2)] = var.group(3)
        changes[var.group(3)] = ([], [])
    if not ids:
        raise ModelError(f"{path}: no variables")
    now = 0.0
    for token in data.split()[1:]:
        if token.startswith("#"):
            try:
                now = int(token[1:]) * scale
            except ValueError as exc:
                raise ModelError(f"{path}: bad time {token!r}") from exc
            continue
        if token.startswith("$"):
            continue
        if token[0] in "01xXzZ" and token[1:] in ids:
            value, key = token[0], token[1:]
        elif token[0] in "rRbB":
            raise ModelError(f"{path}: vector or real values are not expected ({token!r})")
        else:
            raise ModelError(f"{path}: unparsed token {token!r}")
        t_list, v_list = changes[ids[key]]
        t_list.append(now)
        v_list.append(int(value) if value in "01" else -1)
    return {name: (np.array(t), np.array(v)) for name, (t, v) in changes.items()}


def level_at(signal, t):
    """The value a VCD signal holds at time t (the last change at or before t)."""
    times, values = signal
    i = np.searchsorted(times, t, side="right") - 1
    if i < 0:
        return -1
    return int(values[i])


def field_at(vcd, name, t):
    """A bus of the logic's outputs (or one bit) at time t; -1 when any bit is unknown."""
    names = FIELDS.get(name, [name])
    value = 0
    for n in names:
        key = n + "_d"
        if key not in vcd:
            raise ModelError(f"no signal {key} in the logic's record")
        b = level_at(vcd[key], t)
        if b < 0:
            return -1
        value = 2 * value + b
    return value


def rises(signal, start=0.0, stop=np.inf):
    times, values = signal
    up = np.nonzero((values[1:] == 1) & (values[:-1] != 1))[0] + 1
    t = times[up]
    return t[(t >= start) & (t <= stop)]


def read_analog(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise ModelError(f"{path}: unreadable ({exc})") from exc
    if data.shape[1] != len(ANALOG) + 1 or len(data) < 3:
        raise ModelError(f"{path}: {data.shape[1]} columns, expected {len(ANALOG) + 1}")
    out = {"time": data[:, 0]}
    for i, n in enumerate(ANALOG):
        out[n] = data[:, i + 1]
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: NaN or infinite samples")
    return out


# measurements

def window_frequency(time, cycles, span=TREF):
    """Ring frequency averaged over span ending at each sample, from the ring's cycle count."""
    time = np.asarray(time, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if time.ndim != 1 or time.shape != cycles.shape or len(time) < 3:
        raise ModelError("time and cycles must be equal 1-d arrays of three samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(cycles))):
        raise ModelError("NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise ModelError("time must rise")
    if span <= 0 or time[-1] - time[0] < span:
        raise ModelError("record shorter than the averaging span")
    keep = time >= time[0] + span
    earlier = np.interp(time[keep] - span, time, cycles)
    return time[keep], (cycles[keep] - earlier) / span


def frequency_over(time, cycles, start, stop):
    """Mean ring frequency between start and stop."""
    if not time[0] <= start < stop <= time[-1] + 1e-15:
        raise ModelError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    return float((np.interp(stop, time, cycles) - np.interp(start, time, cycles)) / (stop - start))


def settle_time(time, freq, target, start, tolerance=TOLERANCE, hold=40e-9):
    """Time from start until the frequency comes within tolerance of target and stays there to
    the end of the record, which must run at least hold past that."""
    time = np.asarray(time, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if time.shape != freq.shape or len(time) < 2:
        raise ModelError("time and frequency must be equal arrays")
    if target <= 0 or not np.isfinite(target):
        raise ModelError("target must be positive")
    after = time >= start
    if not np.any(after):
        raise ModelError("nothing recorded after start")
    bad = np.nonzero(after & (np.abs(freq / target - 1) > tolerance))[0]
    settled = time[bad[-1] + 1] if len(bad) else time[after][0]
    if len(bad) and bad[-1] + 1 >= len(time) or time[-1] - settled < hold:
        raise ModelError(f"frequency not within {tolerance:.1%} of {target / 1e9:.4g} GHz "
                         f"for {hold * 1e9:.0f} ns before the record ends")
    return float(settled - start)


def cpu_seconds(log):
    for line in log.splitlines():
        if "Total analysis time" in line:
            return float(line.split("=")[1].split()[0])
    raise ModelError("ngspice printed no analysis time")


# running cases

def run_case(c, table, case, folder, logic, osdi):
    """One case in its own folder; returns its record: analog samples, the logic's outputs, cpu."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, stimulus = deck(c, table, case, logic, osdi)
    (folder / "stimulus.txt").write_text(stimulus)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    start = clock.time()
    log = spicerun.run(text, "loop", folder, timeout_s=case.get("timeout_s", 1800))
    analog = read_analog(folder / "analog.txt")
    spicerun.reached_end(analog["time"], case["stop"])
    vcd = read_vcd(folder / "logic.vcd")
    return {"analog": analog, "vcd": vcd, "cpu_s": cpu_seconds(log), "wall_s": clock.time() - start,
            "stop": case["stop"]}


def run_cases(c, table, folder, cases, logic=None):
    """Every case in a folder of its own under folder; returns {name: record}."""
    folder = Path(folder)
    osdi = compile_osc(folder / "build")
    logic = compile_logic(folder / "build") if logic is None else Path(logic)
    out = {}
    for case in cases:
        out[case["name"]] = run_case(c, table, case, folder / case["name"], logic, osdi)
    return out
