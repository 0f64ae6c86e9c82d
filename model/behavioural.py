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

OUTPUTS = ["test_out", "refused", "busy", "fail", "lock", "wsel1", "wsel0", "sel2", "sel1", "sel0", "pre_en", "ld",
           "s1", "s0", "p2", "p1", "p0", "pc6", "pc5", "pc4", "pc3", "pc2", "pc1", "pc0",
           "band3", "band2", "band1", "band0", "pd_n"]
PROGRAM_OUT = ["cool", "heat", "timed_out", "done", "sle", "track", "pd", "test_sel2", "test_sel1", "test_sel0",
               "band_limit3", "band_limit2", "band_limit1", "band_limit0", "rst_n", "req_s1", "req_s0",
               "req_p2", "req_p1", "req_p0", "req"]
RECORD = OUTPUTS + PROGRAM_OUT
FIELDS = {"band": ["band3", "band2", "band1", "band0"],
          "pc": ["pc6", "pc5", "pc4", "pc3", "pc2", "pc1", "pc0"],
          "p": ["p2", "p1", "p0"], "s": ["s1", "s0"], "sel": ["sel2", "sel1", "sel0"],
          "wsel": ["wsel1", "wsel0"], "req_p": ["req_p2", "req_p1", "req_p0"],
          "req_s": ["req_s1", "req_s0"],
          "band_limit": ["band_limit3", "band_limit2", "band_limit1", "band_limit0"],
          "test_sel": ["test_sel2", "test_sel1", "test_sel0"]}
PROGRAM_DEPTH = 256
OPS = {"end": 0, "ratio": 1, "lock": 2, "wait": 3, "reset": 4, "limit": 5, "fail": 6, "target": 7, "until": 8,
       "drift": 9, "frame": 10, "ctrl": 11}
# when a frame of the "frame" and "ctrl" ops is taken: sle raised after the last bit, never (a frame
# cut short), or once the logic raises ld
LATCHES = {"end": 0, "cut": 1, "load": 2}
FRAME_BITS = 21
ANALOG_CONTROLS = ["done", "pd_n", "band3", "band2", "band1", "band0", "pc6", "pc5", "pc4", "pc3",
                   "pc2", "pc1", "pc0", "pre_en", "sel2", "sel1", "sel0", "wsel1", "wsel0"]
ANALOG = ["cycles", "phase", "vc1", "vtune", "fosc", "kdiv", "temp"]
FILTER = ("r1", "c1", "c2", "r2", "c3")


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
    loop_values(table)


def loop_values(table):
    """Iu (A), the PFD's reset pulse (s) and the filter (Ohm, F) that every deck of the table takes."""
    for key in ("iu", "treset", "filter"):
        if key not in table:
            raise ModelError(f"band table has no {key!r}")
    filt = table["filter"]
    if not isinstance(filt, dict) or sorted(filt) != sorted(FILTER):
        raise ModelError(f"band table's filter must give exactly {', '.join(FILTER)}")
    values = {"iu": table["iu"], "treset": table["treset"], **{k: filt[k] for k in FILTER}}
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
            raise ModelError(f"band table's {key} must be a finite positive number, not {value!r}")
    if not 20e-12 <= values["treset"] <= 500e-12:
        raise ModelError(f"reset pulse {values['treset']:.3g} s is not a pulse of tens of ps")
    if not 1e-8 <= values["iu"] <= 1e-4:
        raise ModelError(f"Iu {values['iu']:.3g} A is not a unit current")
    return {k: float(v) for k, v in values.items()}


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


def ctrl_word(pd=0, auto=1, test_sel=0):
    """The data of a CTRL frame."""
    if pd not in (0, 1) or auto not in (0, 1) or not 0 <= test_sel <= 7:
        raise ModelError(f"CTRL pd {pd}, auto {auto}, test_sel {test_sel}: out of range")
    return test_sel << 2 | auto << 1 | pd


def program_words(steps):
    """The request program as hex words: each step is (op, argument); see tb/zaptile_program.sv.
    ("lock", hold, timeout) waits for lock held hold cycles, at most timeout cycles; ("frame",
    bits, length[, latch]) sends length bits of bits, MSB first; ("ctrl", data[, latch]) a CTRL
    frame of ctrl_word's data."""
    words = []
    for step in steps:
        op = step[0]
        if op not in OPS:
            raise ModelError(f"unknown program step {op!r}")
        if op == "lock":
            hold, timeout = int(step[1]), int(step[2])
            if not (0 < hold < 4096 and 0 < timeout < 16 << 16):
                raise ModelError(f"lock wait {hold} held, {timeout} at most: out of range")
            arg = ((timeout + 15) // 16) << 12 | hold
        elif op in ("fail", "until"):
            arg = (int(step[1]) + 15) // 16
        elif op in ("ratio", "target"):
            p, s = divmod(int(step[1]), 4)
            if not (3 <= p <= 6 and 0 <= s <= 3):
                raise ModelError(f"ratio {step[1]} has no P in 3..6 with S in 0..3")
            arg = int(step[1])
        elif op == "end":
            arg = 0
        elif op == "drift":
            arg = {"hold": 0, "heat": 1, "cool": 2}.get(step[1], -1)
        elif op in ("frame", "ctrl"):
            bits, length = (int(step[1]), int(step[2])) if op == "frame" else (int(step[1]), 5)
            latch = step[3 if op == "frame" else 2] if len(step) > (3 if op == "frame" else 2) else "end"
            if latch not in LATCHES or not 1 <= length <= FRAME_BITS or not 0 <= bits < 1 << length:
                raise ModelError(f"frame {step!r}: {length} bits of {bits:#x}, latch {latch!r}")
            arg = LATCHES[latch] << 26 | (length << 21 if op == "frame" else 0) | bits
        else:
            arg = int(step[1])
        if not 0 <= arg < 1 << 28:
            raise ModelError(f"argument of {step!r} out of range")
        words.append(f"{OPS[op]:x}{arg:07x}")
    if len(words) >= PROGRAM_DEPTH:
        raise ModelError(f"program of {len(words)} steps; the sequencer holds {PROGRAM_DEPTH - 1}")
    words += ["00000000"] * (PROGRAM_DEPTH - len(words))
    return "\n".join(words) + "\n"


def deck(c, table, case, logic, osdi):
    """The loop deck of one case: corner settings c, band table, case dict, compiled logic and
    oscillator. Iu, the reset pulse and the filter are the table's, as fitted or stated. The
    temperature follows the case's temp points, or with "ramp" (cold, hot, rate in C/s) starts
    cold and moves at rate while the program heats or cools."""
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
    if Path(logic).suffix == ".so":
        order = [n for port in logic_ports(logic) for n in PORT_NAMES[port]]
        cosim = f".model logic d_cosim simulation=\"{logic}\""
    else:
        order = RECORD
        cosim = f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{logic}\"]"
    values = loop_values(table)
    lines = [
        "zaptile behavioural loop with the logic",
        f".param vdd={vdd}",
        f".param iu={_number(values['iu'])} treset={_number(values['treset'])}",
        f".include {ROOT / 'model' / 'behavioural.sp'}",
        "",
        "* reference",
        "vrefctl refctl 0 0",
        "aref refctl ref_d refosc",
        f".model refosc d_osc(cntl_array=[-1 1] freq_array=[{FREF:.6g} {FREF:.6g}] duty_cycle=0.5 "
        "init_phase=180 rise_delay=1p fall_delay=1p)",
        "",
        "* logic with its request program",
        "alogic [hi_d lo_n_d fb_d ref_d] [" + " ".join(f"{n}_d" for n in order) + "] logic",
        cosim,
        "aout [" + " ".join(f"{n}_d" for n in ANALOG_CONTROLS) + "] [" + " ".join(ANALOG_CONTROLS) + "] bh_dac",
        "",
        "* phase detector, pump, filter, preset, window",
        f"xpfd {pfd_ref} {pfd_fb} pc6_d pc5_d pc4_d pc3_d pc2_d pc1_d pc0_d up dn zaptile_bpfd",
        *extra,
        "xcp up dn pc6 pc5 pc4 pc3 pc2 pc1 pc0 vctrl 0 zaptile_bpump",
        f"rf1 vctrl vc1 {_number(values['r1'])}",
        f"cf1 vc1 0 {_number(values['c1'])}",
        f"cf2 vctrl 0 {_number(values['c2'])}",
        f"rf2 vctrl vtune {_number(values['r2'])}",
        f"cf3 vtune 0 {_number(values['c3'])}",
        "xpre pre_en sel2 sel1 sel0 vctrl vc1 0 zaptile_bpreset",
        "xwin ref_d vc1 wsel1 wsel0 lo_n_d hi_d 0 zaptile_bwindow",
        "",
        "* regulator, ring and divider",
        *temperature(case, stop),
        "bband band 0 v=(8*v(band3)+4*v(band2)+2*v(band1)+v(band0))/vdd",
        "xk ld_d fb_d p2_d p1_d p0_d s1_d s0_d kdiv 0 zaptile_bratio",
        "nosc vtune band kdiv temp pd_n fb phase cycles vreg fosc vdd 0 osc",
        osc_model(table, case.get("phi0", 0.3)),
        "vdd vdd 0 {vdd}",
        "afb [fb] [fb_d] bh_adc",
        "",
        f".ic v(phase)=0 v(cycles)=0 v(vc1)={0.58 * vdd:.4f} v(vctrl)={0.58 * vdd:.4f} "
        f"v(vtune)={0.58 * vdd:.4f} v(vreg)={0.58 * vdd:.4f}"
        + (f" v(temp)={_number(case['ramp'][0])}" if "ramp" in case else ""),
        ".options method=trap",
        ".control",
        f"pre_osdi {osdi}",
        f"stop when v(done) > {0.8 * vdd:.4g}",
        f"tran {GRID:.3g} {stop:.6g} 0 {case.get('maxstep', 1e-9):.3g} uic",
        "rusage time",
        "let end_time = time[length(time) - 1]",
        "print end_time",
        "eprvcd " + " ".join(f"{n}_d" for n in RECORD + ["hi", "lo_n"]) + " > logic.vcd",
        "linearize " + " ".join(f"v({n})" for n in ANALOG),
        "set wr_singlescale",
        "set numdgt=12",
        "wrdata analog.txt " + " ".join(f"v({n})" for n in ANALOG),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", program_words(case["program"])


def deck_values(text):
    """Iu, the reset pulse and the filter that a loop deck was written with, read back from it."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".param":
            for word in words[1:]:
                key, _, value = word.partition("=")
                if key in ("iu", "treset"):
                    found[key] = float(value)
        elif len(words) == 4 and words[0] in ("rf1", "cf1", "cf2", "rf2", "cf3"):
            found[words[0][0] + words[0][2]] = float(words[3])
    missing = [k for k in ("iu", "treset") + FILTER if k not in found]
    if missing:
        raise ModelError(f"the deck gives no {', '.join(missing)}")
    return found


def temperature(case, stop):
    if "ramp" not in case:
        return [f"vtemp temp 0 {pwl(case.get('temp', [(0.0, TEMP_NOMINAL)]), stop)}"]
    cold, hot, rate = (float(x) for x in case["ramp"])
    if not (cold < hot and rate > 0):
        raise ModelError(f"temperature ramp {case['ramp']}: needs cold < hot and a positive rate")
    # 1 pF takes 1 pA for each C/s
    current = _number(rate * 1e-12)
    return [
        "atemp [heat_d cool_d] [heat cool] bh_dac",
        "ctemp temp 0 1p",
        f"btemp 0 temp i={current}*(v(heat) > vdd/2 && v(temp) < {_number(hot)} ? 1 : 0)"
        f"-{current}*(v(cool) > vdd/2 && v(temp) > {_number(cold)} ? 1 : 0)",
    ]


# logic and oscillator builds

def compile_logic(folder, rtl=None):
    """The RTL under its request program, compiled by Icarus into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = ROOT / "rtl" if rtl is None else Path(rtl)
    sources = sorted(rtl.glob("*.sv"))
    if not sources or not (rtl / "zaptile_cosim.sv").is_file():
        raise ModelError(f"no RTL with zaptile_cosim.sv in {rtl}")
    sources.append(ROOT / "tb" / "zaptile_program.sv")
    if shutil.which("iverilog") is None:
        raise ModelError("iverilog is not installed")
    out = folder / "zaptile_logic"
    done = subprocess.run(["iverilog", "-g2012", "-s", "zaptile_program", "-o", str(out)]
                          + [str(s) for s in sources], capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file():
        raise ModelError("iverilog: " + (done.stdout + done.stderr).strip()[-600:])
    return out


# output ports of the request program and the logic's record names for their bits, MSB first
PORT_NAMES = {"dout": OUTPUTS, "status": PROGRAM_OUT}
_PORT = re.compile(r"VL_(IN|OUT|INOUT)(\d*|W)\(&(\w+),(\d+),(\d+)")


def verilator_ports(header):
    """(direction, word bits, name, msb, lsb) of each port of Verilator's model class, in its
    order."""
    ports = []
    for kind, size, name, msb, lsb in _PORT.findall(header):
        # the shim tests bits with an int shift, so a port must stay under 32 bits
        if size in ("64", "W") or int(msb) - int(lsb) >= 31:
            raise ModelError(f"port {name} is {int(msb) - int(lsb) + 1} bits wide; d_cosim takes 31 at most")
        ports.append((kind, int(size or 32), name, int(msb), int(lsb)))
    if not ports:
        raise ModelError("Verilator's model has no ports")
    return ports


def logic_ports(library):
    """Output ports of a Verilator build in the order that d_cosim gives their bits."""
    path = Path(library).with_suffix(".ports")
    if not path.is_file():
        raise ModelError(f"no port list {path}")
    names = path.read_text().split()
    for name in names:
        if name not in PORT_NAMES:
            raise ModelError(f"{path}: unknown output port {name!r}")
    if sorted(names) != sorted(PORT_NAMES):
        raise ModelError(f"{path}: ports {names}, expected {sorted(PORT_NAMES)}")
    return names


def compile_logic_verilator(folder, rtl=None):
    """The RTL under its request program as a d_cosim library built by Verilator into folder.
    ngspice's Icarus bridge passes every change through a second thread, which costs a loop case
    about 40% more cpu than this in-process model."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rtl = ROOT / "rtl" if rtl is None else Path(rtl)
    sources = sorted(rtl.glob("*.sv"))
    if not sources or not (rtl / "zaptile_cosim.sv").is_file():
        raise ModelError(f"no RTL with zaptile_cosim.sv in {rtl}")
    sources = [str(s) for s in sources + [ROOT / "tb" / "zaptile_program.sv"]]
    for tool in ("verilator", "g++", "ngspice"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    shim = Path(shutil.which("ngspice")).resolve().parent.parent / "share" / "ngspice" / "scripts" / "src"
    if not (shim / "verilator_shim.cpp").is_file() or not (shim / "verilator_main.cpp").is_file():
        raise ModelError(f"no d_cosim shim for Verilator in {shim}")
    objects = folder / "verilator"
    shutil.rmtree(objects, ignore_errors=True)
    common = ["verilator", "--Mdir", str(objects), "--prefix", "Vlng", "--CFLAGS", "-fpic", "-Wno-fatal",
              "-Wno-lint", "-Wno-style", "--top-module", "zaptile_program", "--cc"]

    def run(command):
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        if done.returncode != 0:
            raise ModelError(f"{command[0]}: " + (done.stdout + done.stderr).strip()[-600:])

    # the shim includes headers that list the ports, written from the model class
    run(common + sources)
    ports = verilator_ports((objects / "Vlng.h").read_text())
    for kind, file in (("IN", "inputs.h"), ("OUT", "outputs.h"), ("INOUT", "inouts.h")):
        lines = [f"VL_DATA({bits},{name},{msb},{lsb})" for k, bits, name, msb, lsb in ports if k == kind]
        (objects / file).write_text("\n".join(["/* generated from Vlng.h */"] + lines) + "\n")
    run(common + ["--CFLAGS", f"-I{shim}", "--build", "--exe", str(shim / "verilator_main.cpp"),
                  str(shim / "verilator_shim.cpp")] + sources)
    out = folder / "zaptile_logic.so"
    run(["g++", "--shared"] + [str(objects / n) for n in ("verilator_shim.o", "verilated.o", "verilated_threads.o",
                                                          "Vlng__ALL.a")]
        + ["-pthread", "-lpthread", "-o", str(out)])
    out.with_suffix(".ports").write_text(" ".join(p[2] for p in ports if p[0] == "OUT") + "\n")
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


def end_time(log):
    """The last time point of the run, which a finished program can bring before the stop time."""
    hit = re.findall(r"^end_time\s*=\s*(\S+)", log, re.MULTILINE)
    if len(hit) != 1:
        raise ModelError("ngspice printed no end time")
    return float(hit[0])


def read_analog(path, end=np.inf):
    """The linearized waveforms up to end; linearize pads a run that stopped early with zeros."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise ModelError(f"{path}: unreadable ({exc})") from exc
    if data.shape[1] != len(ANALOG) + 1 or len(data) < 3:
        raise ModelError(f"{path}: {data.shape[1]} columns, expected {len(ANALOG) + 1}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: NaN or infinite samples")
    data = data[data[:, 0] <= end + 1e-15]
    if len(data) < 3:
        raise ModelError(f"{path}: fewer than three samples before {end:.4g} s")
    out = {"time": data[:, 0]}
    for i, n in enumerate(ANALOG):
        out[n] = data[:, i + 1]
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
    """Mean ring frequency between start and stop; a stop less than one sample past the record,
    as a run's end time is, is taken at the last sample."""
    if time[-1] < stop < time[-1] + GRID * 1.001:
        stop = float(time[-1])
    if not time[0] <= start < stop <= time[-1] + 1e-15:
        raise ModelError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    return float((np.interp(stop, time, cycles) - np.interp(start, time, cycles)) / (stop - start))


def mean_over(time, wave, start, stop):
    """Mean of a waveform between start and stop."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise ModelError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    return float(np.mean(np.asarray(wave)[keep]))


def settle_time(time, freq, target, start, stop=np.inf, tolerance=TOLERANCE, hold=40e-9):
    """Time from start until the frequency comes within tolerance of target and stays there up
    to stop (or the end of the record), which must come at least hold after that."""
    time = np.asarray(time, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if time.ndim != 1 or time.shape != freq.shape or len(time) < 2:
        raise ModelError("time and frequency must be equal 1-d arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(freq))):
        raise ModelError("NaN or infinite samples")
    if not (target > 0 and np.isfinite(target)):
        raise ModelError("target must be positive")
    span = (time >= start) & (time <= stop)
    index = np.nonzero(span)[0]
    if len(index) < 2:
        raise ModelError(f"nothing recorded between {start:.4g} and {stop:.4g} s")
    bad = index[np.abs(freq[index] / target - 1) > tolerance]
    settled = time[index[0]] if len(bad) == 0 else (time[bad[-1] + 1] if bad[-1] < index[-1] else np.inf)
    if time[index[-1]] - settled < hold:
        raise ModelError(f"frequency not within {tolerance:.1%} of {target / 1e9:.4g} GHz for "
                         f"{hold * 1e9:.0f} ns before {time[index[-1]]:.4g} s")
    return float(settled - start)


def edges(vcd, name, level=1, start=0.0, stop=np.inf):
    """Times at which a one-bit signal of the record changes to level."""
    key = name + "_d"
    if key not in vcd:
        raise ModelError(f"no signal {key} in the logic's record")
    times, values = vcd[key]
    hit = np.nonzero((values[1:] == level) & (values[:-1] != level))[0] + 1
    t = times[hit]
    return t[(t > start) & (t <= stop)]


def outputs_at(vcd, t):
    """Every output field of the logic at time t."""
    names = ["pd_n", "band", "pc", "p", "s", "ld", "pre_en", "sel", "wsel", "lock", "fail", "busy", "refused",
             "test_out"]
    return {n: field_at(vcd, n, t) for n in names}


def cpu_seconds(log):
    for line in log.splitlines():
        if "Total analysis time" in line:
            return float(line.split("=")[1].split()[0])
    raise ModelError("ngspice printed no analysis time")


# running cases

_STOPPED = re.compile(r"condition met: stop\s+when v\(done\)[^\n]*\n\s*doAnalyses: pause requested\s*\n"
                      r"\s*tran simulation interrupted\s*\n")


def run_deck(text, folder, timeout_s):
    """ngspice on the deck in folder; the pause that ends a finished program is not an error."""
    folder = Path(folder)
    (folder / "loop.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise ModelError(f"{folder.name}: ngspice passed {timeout_s} s") from exc
    log = done.stdout + done.stderr
    (folder / "loop.log").write_text(log)
    if done.returncode != 0:
        raise ModelError(f"{folder.name}: ngspice exit code {done.returncode}; see {folder}/loop.log")
    spicerun.check_log(_STOPPED.sub("", log, count=1))
    return log


def run_case(c, table, case, folder, logic, osdi):
    """One case in its own folder; returns its record: analog samples, the logic's outputs, cpu."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, stimulus = deck(c, table, case, logic, osdi)
    (folder / "program.hex").write_text(stimulus)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    start = clock.time()
    run_deck(text, folder, case.get("timeout_s", 1800))
    record = read_record(folder, case["stop"])
    record["wall_s"] = clock.time() - start
    return record


def read_record(folder, stop):
    """What a finished run left in folder: waveforms, the logic's record, end time and cpu."""
    folder = Path(folder)
    if not (folder / "loop.log").is_file():
        raise ModelError(f"no log in {folder}")
    log = (folder / "loop.log").read_text()
    end = end_time(log)
    analog = read_analog(folder / "analog.txt", end)
    vcd = read_vcd(folder / "logic.vcd")
    finished = field_at(vcd, "done", end) == 1
    if not finished:
        spicerun.reached_end(analog["time"], stop)
    return {"analog": analog, "vcd": vcd, "cpu_s": cpu_seconds(log), "end": end,
            "finished": finished, "timed_out": field_at(vcd, "timed_out", end) == 1}


def run_cases(c, table, folder, cases, logic=None, verilator=False):
    """Every case in a folder of its own under folder, the logic in Icarus or Verilator; returns
    {name: record}."""
    folder = Path(folder)
    osdi = compile_osc(folder / "build")
    if logic is None:
        logic = (compile_logic_verilator if verilator else compile_logic)(folder / "build")
    out = {}
    for case in cases:
        out[case["name"]] = run_case(c, table, case, folder / case["name"], logic, osdi)
    return out


# figures of the model bench

HOLD = 64
START_TIMEOUT = 12000
HOP_TIMEOUT = 12000
SETTLE_HOLD = 100e-9
DRIFT_RAMP = 20e-6
DRIFT_DWELL = 3e-6


def cold_start(k):
    """Out of reset the logic powers up at K = 12; the ratio is written in power-down."""
    return [("reset", 1), ("target", k), ("lock", HOLD, START_TIMEOUT)]


def hop(k):
    return [("ratio", k), ("wait", 16), ("lock", HOLD, HOP_TIMEOUT)]


def locked_at(record, t, target, span=200e-9):
    """Problems with the loop at time t: lock low, fail high, or the ring's frequency over the
    span before t off target by more than the tolerance."""
    vcd, analog = record["vcd"], record["analog"]
    problems = []
    if field_at(vcd, "lock", t) != 1:
        problems.append("lock low")
    if field_at(vcd, "fail", t) != 0:
        problems.append("fail high")
    f = frequency_over(analog["time"], analog["cycles"], t - span, t)
    if abs(f / target - 1) > TOLERANCE:
        problems.append(f"{f / 1e9:.5g} GHz, not {target / 1e9:.4g}")
    return problems


def step_settling(record, k_from, k_to, start, stop):
    """Settling time of one request and whether the band stayed the same."""
    analog, vcd = record["analog"], record["vcd"]
    t, f = window_frequency(analog["time"], analog["cycles"])
    settle = settle_time(t, f, k_to * FREF, start, stop, hold=SETTLE_HOLD)
    same_band = field_at(vcd, "band", start - 1e-12) == field_at(vcd, "band", stop - 1e-12)
    return settle, same_band


def loop_state(c, table, record, k, start, stop):
    """fc and phase margin (model/linear.py) of each band, code and segment state between start
    and stop, at the mean vc1 and temperature of that state."""
    import linear
    vcd, analog = record["vcd"], record["analog"]
    marks = sorted({start, stop} | {float(x) for n in FIELDS["band"] + FIELDS["pc"] + FIELDS["wsel"]
                                    for x in vcd[n + "_d"][0] if start < x < stop})
    points = sorted((float(a), float(b)) for a, b in table["tau"])
    values = loop_values(table)
    filt = {k: values[k] for k in FILTER}
    lines = []
    for t0, t1 in zip(marks[:-1], marks[1:]):
        if t1 - t0 < 50e-9:
            continue
        band, code, segment = (field_at(vcd, n, t0 + 1e-12) for n in ("band", "pc", "wsel"))
        if code <= 0 or band < 0:
            continue
        window = (analog["time"] >= t0) & (analog["time"] <= t1)
        v = float(np.mean(analog["vc1"][window]))
        temp = float(np.mean(analog["temp"][window]))
        law = law_at(table, band, temp)
        x = v - law["v0"]
        kvco = band_frequency(table, band, v, temp) * (law["g"] + 2 * law["g2"] * x)
        tau = float(np.interp(k, [p[0] for p in points], [p[1] for p in points]))
        try:
            fc, pm = linear.crossover(code * values["iu"], kvco, k, filt, tau)
            lines.append(f"  {t0 * 1e6:8.2f} us  band {band:2d} code {code:3d} segment {segment} "
                         f"vc1 {v:.3f} V {temp:6.1f} C  fc {fc / 1e6:5.2f} MHz  pm {pm:4.1f} deg")
        except linear.LinearError as exc:
            lines.append(f"  {t0 * 1e6:8.2f} us  band {band:2d} code {code:3d} segment {segment}: {exc}")
    return lines


def model_cases(c, table):
    """The runs behind the model bench's behavioural rows: a walk over every ratio, twelve more
    cold starts and two drift runs."""
    check_table(table)
    temp = c["temp"]
    walk = cold_start(12) + hop(24) + hop(12)
    for k in list(range(13, 25)) + list(range(23, 11, -1)):
        walk += hop(k)
    cases = [{"name": "walk", "program": walk, "stop": 320e-6, "temp": [(0.0, temp)]}]
    for k in range(13, 25):
        cases.append({"name": f"start_k{k}", "program": cold_start(k), "stop": 60e-6,
                      "temp": [(0.0, temp)]})
    cold, hot = table["temps"]
    for k in (12, 24):
        cases.append({"name": f"drift_k{k}", "program": cold_start(k) + drift_sweep(),
                      "stop": (START_TIMEOUT + 1000) * TREF + 2 * (DRIFT_RAMP + DRIFT_DWELL),
                      "ramp": (cold, hot, (hot - cold) / DRIFT_RAMP)})
    return cases


def drift_sweep():
    """Heat across the range, dwell, cool back and dwell; the ramps stop at the ends."""
    ramp, dwell = round(DRIFT_RAMP / TREF), round(DRIFT_DWELL / TREF)
    return [("drift", "heat"), ("wait", ramp), ("drift", "hold"), ("wait", dwell),
            ("drift", "cool"), ("wait", ramp), ("drift", "hold"), ("wait", dwell)]


def bands_held(record, start):
    """Every band that the logic held from start to the end of a record."""
    vcd = record["vcd"]
    times = {start} | {float(x) for n in FIELDS["band"] for x in vcd[n + "_d"][0] if start < x <= record["end"]}
    return sorted({field_at(vcd, "band", t + 1e-12) for t in times} - {-1})


def drift_problems(record, k, cold, hot):
    """Problems of a drift case: it must lock, then heat to hot and cool back to cold without
    losing lock or raising fail, and be locked at K before heating, before cooling and at its end."""
    vcd, analog, end = record["vcd"], record["analog"], record["end"]
    first = edges(vcd, "lock")
    if len(first) == 0:
        return ["never locked"]
    heat = edges(vcd, "heat", 1, first[0], end)
    cool = edges(vcd, "cool", 1, first[0], end)
    if record["timed_out"] or not record["finished"] or len(heat) != 1 or len(cool) != 1 or cool[0] < heat[0]:
        return ["the temperature sweep did not run to its end"]
    problems = []
    reached = (float(np.interp(cool[0], analog["time"], analog["temp"])), float(analog["temp"][-1]))
    if reached[0] < hot - 0.5 or reached[1] > cold + 0.5:
        problems.append(f"the temperature reached {reached[0]:.1f} C and came back to {reached[1]:.1f} C")
    falls = edges(vcd, "lock", 0, first[0], end)
    rises = edges(vcd, "fail", 1, first[0], end)
    if len(falls):
        problems.append(f"lock lost {len(falls)} times, first at {falls[0] * 1e6:.2f} us")
    if len(rises):
        problems.append(f"fail raised at {rises[0] * 1e6:.2f} us")
    for t in (heat[0], cool[0], end):
        problems += [f"at {t * 1e6:.1f} us: {p}" for p in locked_at(record, t, k * FREF)]
    return problems


def model_figures(c, table, folder, logic=None, corner_table=None):
    """The behavioural rows of the model bench at corner c with the corner's band table. The cases
    that stay at the corner's temperature take corner_table when it is given, whose laws are the
    ones fitted at that temperature: between the -40 and 125 C fits a law is only interpolated."""
    cases = model_cases(c, table)
    if logic is None:
        logic = compile_logic_verilator(Path(folder) / "build")
    steady = [case for case in cases if "ramp" not in case]
    records = run_cases(c, corner_table or table, folder, steady, logic)
    records.update(run_cases(c, table, folder, [case for case in cases if "ramp" in case], logic))
    return judge_model(c, table, records)


def judge_model(c, table, records):
    """The figures and log lines of the model bench from the runs of model_cases."""
    log = []
    cpu = sum(r["cpu_s"] for r in records.values())
    for name, r in records.items():
        log.append(f"{name}: {r['end'] * 1e6:.1f} us simulated, {r['cpu_s']:.1f} s cpu")

    # cold starts
    start_failures = 0
    walk_record = records["walk"]
    requests = edges(walk_record["vcd"], "req")
    for k in range(12, 25):
        r = walk_record if k == 12 else records[f"start_k{k}"]
        at = requests[0] if k == 12 else r["end"]
        problems = locked_at(r, at, k * FREF)
        if k != 12 and (r["timed_out"] or not r["finished"]):
            problems.append("no lock before the timeout")
        if problems:
            start_failures += 1
        log.append(f"cold start K = {k}: " + (", ".join(problems) if problems else "locked"))

    # walk: hops, relock inside a band, codes held
    sequence = [24, 12] + list(range(13, 25)) + list(range(23, 11, -1))
    if len(requests) > len(sequence) or len(requests) == 0:
        raise ModelError(f"walk made {len(requests)} requests, expected {len(sequence)}")
    if len(requests) < len(sequence):
        log.append(f"walk stopped after {len(requests)} of {len(sequence)} requests: a lock wait timed out")
    ends = list(requests[1:]) + [walk_record["end"]]
    previous = 12
    # every (band, code) that the logic held at each ratio, in the order of the walk
    relock, hops, walk_codes, walk_up = [], [], {}, {}
    for i, (k, t0, t1) in enumerate(zip(sequence, requests, ends)):
        try:
            settle, same = step_settling(walk_record, previous, k, t0, t1)
        except ModelError as exc:
            settle, same = np.inf, False
            log.append(f"hop K {previous} to {k}: {exc}")
        held = (field_at(walk_record["vcd"], "band", t1 - 1e-12), field_at(walk_record["vcd"], "pc", t1 - 1e-12))
        walk_codes.setdefault(k, []).append(held)
        if i < 2:
            hops.append(settle)
            if i == 1:
                log.append("the hop back to 3.0 GHz finds the entries of the cold start, so no search runs")
        elif i < 14:
            walk_up[k] = held
        if i >= 2 and same and abs(k - previous) == 1:
            relock.append(settle)
        log.append(f"hop K {previous} to {k}: {settle * 1e9:.0f} ns to {TOLERANCE:.1%}, "
                   f"band {held[0]} code {held[1]}" + (" (same band)" if same else ""))
        previous = k
    if len(requests) < len(sequence):
        hops += [np.inf] * max(0, 2 - len(hops))
        relock.append(np.inf)
    log.append("codes on the way up: " + ", ".join(f"K {k}: {b}/{p}" for k, (b, p) in sorted(walk_up.items())))

    # drift
    drift_failures = 0
    drift_bands = set()
    for k in (12, 24):
        r = records[f"drift_k{k}"]
        problems = drift_problems(r, k, *table["temps"])
        if problems:
            drift_failures += 1
        log.append(f"drift K = {k}: " + ("; ".join(problems) if problems else "held lock and frequency"))
        first = edges(r["vcd"], "lock")
        if len(first):
            log += loop_state(c, table, r, k, first[0], r["end"])
            drift_bands.update(bands_held(r, first[0]))

    finite = [x for x in relock if np.isfinite(x)]
    return {"relock_ns": max(relock) * 1e9 if relock else float("nan"),
            "start_failures": start_failures, "start_cases": 13,
            "drift_failures": drift_failures, "drift_cases": 2,
            "hop_us": max(hops) * 1e6 if hops else float("nan"),
            "walk_codes": walk_codes, "log": log, "cpu_s": cpu, "drift_bands": sorted(drift_bands),
            "relock_steps": len(finite),
            "bands_visited": sorted(set().union(*(bands_held(r, 0.0) for r in records.values())))}
