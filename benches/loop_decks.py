"""Decks of the loop bench: oscillator-chain fit, behavioural loop, settling run, transistor loop."""

import subprocess
from pathlib import Path

import numpy as np

import spicerun

ROOT = Path(__file__).resolve().parent.parent
FREF = 250e6
RATIO = 18
P, S = 4, 2
TAPS = (0.42, 0.50, 0.58, 0.66, 0.74)
DRIVER = "INVx1_ASAP7_75t_R"
SOURCE_OHM = 1000
SOURCE_FARAD = 1e-15
EDGE = 60e-12
# the model's reference is an ideal source; its edge sets where the step is small, and a slow
# one leaves the adc bridge's edges a step apart
MODEL_EDGE = 20e-12

# ngspice stops (timestep too small) once the step passes about 3 ps on the transistor ring. At
# ff the operating point leaves the window's latches and the pfd half-way; they resolve 20 to
# 90 ps into the settling run, where a 5 ps step fails on the reference driver's input, so the
# blocks run at 4 ps. With the window on vc1 a 20 ps source edge failed there at the first
# reference edge as well, so source edges take 60 ps.
CHAIN_STEP = 2e-12
BLOCK_STEP = 4e-12
# at ff the reference driver's input can stall the 4 ps step (timestep too small at ref_a, R2 at 320
# Ohm), so a settling run that stops so is run again at 3 ps
BLOCK_STEPS = (BLOCK_STEP, 3e-12)
# the whole top runs its ring at 3 ps, 74 steps a cycle at 4.5 GHz, which took 12 to 23% less cpu
# than 2 ps at tt, ss and ff with the same response to the phase step within 1 ps; a run that stops
# with timestep too small is repeated at 2 ps
TOP_STEPS = (3e-12, 2e-12)
RAMP = 0.2e-9
PRESCALER_FF = 1.5
LEAD = 2e-9


def compile_vco(folder):
    """The Verilog-A oscillator compiled into folder; returns the .osdi path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "zaptile_vco.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "zaptile_vco.va"), "-o", str(out)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file():
        raise spicerun.SimulationError("openvaf: " + (done.stdout + done.stderr).strip()[-400:])
    return out


def window_segment(v, vdd):
    """The window segment, 0 to 3, of the tap span that holds v."""
    index = int(np.floor((v / vdd - TAPS[0]) / (TAPS[1] - TAPS[0])))
    return min(max(index, 0), len(TAPS) - 2)


def bits(value, width):
    """A code as vdd/vss ties, MSB first."""
    return ["vdd" if (value >> i) & 1 else "vss" for i in reversed(range(width))]


def clock_pwl(rises, vdd, stop, invert=False, edge=EDGE):
    """PWL of a clock with rising edges at rises, high for half a reference period or half the gap
    to the next rise if that is shorter; inverted for a source behind an inverter."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    rises = list(rises)
    for i, t in enumerate(rises):
        width = 0.5 / FREF if i + 1 == len(rises) else min(0.5 / FREF, 0.5 * (rises[i + 1] - t))
        for at, level in ((t, high), (t + width, low)):
            if at - edge / 2 > points[-1][0] and at + edge / 2 < stop:
                points.append((at - edge / 2, points[-1][1]))
                points.append((at + edge / 2, level))
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def driver(name, source_pwl, out):
    """A kit inverter driving out, fed from a PWL source through a source resistance."""
    return "\n".join([
        f"vdrv_{name} {name}_src vss {source_pwl}",
        f"rdrv_{name} {name}_src {name}_a {SOURCE_OHM}",
        f"cdrv_{name} {name}_a vss {SOURCE_FARAD}",
        f"xdrv_{name} vss vdd {name}_a {out} {DRIVER}",
    ])


def supplies(ramp=True):
    """With ramp, vdd rises from 0 V and the run starts with uic from a dead circuit, because
    ngspice finds no operating point of the ring with the latches and dynamic flops."""
    if not ramp:
        return "vsup vdd 0 {vdd}\nvgnd vss 0 0"
    return f"vsup vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})\nvgnd vss 0 0"


def control(osdi, tran, save, out, extra=""):
    lines = [".control"]
    if osdi:
        lines.append(f"pre_osdi {osdi}")
    lines += [tran, f"wrdata {out} {' '.join(save)}", "rusage time", extra, ".endc"]
    return "\n".join(line for line in lines if line)


def oscillator_chain(band, load_divider=True):
    """Regulator, ring, shifter and buffer as in the top, from the bias, with the divider as the
    buffer's load (or a capacitor of about the prescaler's input); band as ties or as nets."""
    b = band if isinstance(band, list) else bits(band, 4)
    lines = [
        "xbias vdd vss vdd nbias pbias cgm_bias",
        "xreg vdd vss vtune vreg nbias vdd regulator",
        f"xring vreg vss {' '.join(b)} ph ring",
        "xls vreg vdd vss ph ck level_shifter",
        "xbuf vdd vss ck clk_out ck6 outbuf",
        "cclk clk_out vss 10f",
    ]
    if load_divider:
        p, s = bits(P, 3), bits(S, 2)
        lines += ["xpsc vdd vss ck6 mc pre prescaler",
                  f"xcnt vdd vss pre {' '.join(p)} {' '.join(s)} vdd mc fb counters",
                  f"xfbload vss vdd fb fbl {DRIVER}"]
    else:
        lines.append(f"cck6 ck6 vss {{{PRESCALER_FF}f*cspread}}")
    return "\n".join(lines)


def band_sweep_deck(c, vmid, dwell):
    """Every band in turn at the middle tap after a start-up lead; the band bits step through
    kit inverters."""
    stop = LEAD + 16 * dwell
    sources = []
    for bit in range(4):
        points = [(0.0, c["vdd"])]
        for band in range(1, 16):
            level = 0.0 if (band >> bit) & 1 else c["vdd"]
            t = LEAD + band * dwell
            if level != points[-1][1]:
                points += [(t, points[-1][1]), (t + EDGE, level)]
        pwl = "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"
        sources.append(driver(f"band{bit}", pwl, f"bd{bit}"))
    body = "\n".join([
        supplies(),
        *sources,
        f"vtsrc tsrc vss pwl(0 0 {RAMP:.3e} {vmid:.5f})",
        "rtsrc tsrc vtune {800*rspread}",
        "ctune vtune vss {1p*cspread}",
        oscillator_chain(["bd3", "bd2", "bd1", "bd0"], load_divider=False),
        ".options method=trap",
        control(None, f"tran 1p {stop:.4e} 0 {CHAIN_STEP:.1e} uic", ["v(clk_out)", "v(vreg)"], "sweep.txt"),
    ])
    return spicerun.deck("zaptile loop fit: every band at the middle tap", body, c), stop


def tuning_deck(c, band, points, dwell):
    """One band at each vtune point in turn after a start-up lead; vtune steps through 100 Ohm
    into the filter's C3, fast enough that the regulator's own pole shows. The buffer drives a
    capacitor of the prescaler's input: with the divider attached the run cost 120 cpu s against
    26 at tt, and the fitted law moved by 3 ppm."""
    stop = LEAD + len(points) * dwell
    pwl = [(0.0, 0.0), (RAMP, points[0])]
    for i, v in enumerate(points[1:], start=1):
        pwl += [(LEAD + i * dwell, points[i - 1]), (LEAD + i * dwell + EDGE, v)]
    body = "\n".join([
        supplies(),
        "vtsrc tsrc vss pwl(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in pwl) + ")",
        "rtsrc tsrc vtune 100",
        "ctune vtune vss {1p*cspread}",
        oscillator_chain(band, load_divider=False),
        ".options method=trap",
        control(None, f"tran 1p {stop:.4e} 0 {CHAIN_STEP:.1e} uic", ["v(clk_out)", "v(vreg)", "v(vtune)"], "tuning.txt"),
    ])
    return spicerun.deck("zaptile loop fit: one band over the control window", body, c), stop


def vco_model(fit, tau, phi0, name="vco"):
    return (f".model {name} zaptile_vco f0={fit['f0']:.6e} v0={fit['v0']:.6f} g={fit['g']:.6f} "
            f"g2={fit['g2']:.6f} tau={tau:.4e} k={RATIO} fnom={RATIO * FREF:.6e} phi0={phi0:.6f}")


# the behavioural pfd's reset pulse is its and gate's delay plus a flip-flop's reset delay
PFD_CLOCK = 15e-12


def behavioural_loop_deck(c, osdi, fit, tau, blocks, code, start, ref_rises, stop, phi0=-0.45, step=None,
                          points=None):
    """Behavioural PFD and pump and the filter as fitted at the corner (blocks: iu, the unit pump
    current in A, treset, the PFD's reset pulse at lock in s, and filter, the loop filter in the
    keys of model/linear.py), around the fitted oscillator; the filter starts at start, one
    voltage for every node or a dict of vc1, vctrl and vtune."""
    v = start if isinstance(start, dict) else {n: start for n in ("vc1", "vctrl", "vtune")}
    filt = blocks["filter"]
    values = [blocks["iu"], blocks["treset"]] + [filt[k] for k in ("r1", "c1", "c2", "r2", "c3")]
    if not all(np.isfinite(x) and x > 0 for x in values) or blocks["treset"] <= PFD_CLOCK:
        raise ValueError(f"the model's block values must be finite and positive: {blocks}")
    step = step or 1 / FREF / 50
    body = "\n".join([
        supplies(),
        f".include {ROOT / 'model' / 'zaptile_beh.sp'}",
        f"vref ref vss {clock_pwl(ref_rises, c['vdd'], stop, edge=MODEL_EDGE)}",
        f"xpfd vdd vss ref fb up dn zaptile_beh_pfd tclk={PFD_CLOCK:.6e} treset={blocks['treset'] - PFD_CLOCK:.6e}",
        f"xcp vdd vss up dn vctrl zaptile_beh_pump code={code} iu={blocks['iu']:.6e}",
        f"r1 vctrl vc1 {filt['r1']:.6e}",
        f"c1 vc1 vss {filt['c1']:.6e}",
        f"c2 vctrl vss {filt['c2']:.6e}",
        f"r2 vctrl vtune {filt['r2']:.6e}",
        f"c3 vtune vss {filt['c3']:.6e}",
        "nvco vtune fb fout pherr vdd vss vco",
        vco_model(fit, tau, phi0),
        "cfb fb vss 0.5f",
        f".ic v(vc1)={v['vc1']:.6f} v(vctrl)={v['vctrl']:.6f} v(vtune)={v['vtune']:.6f} v(pherr)=0",
        ".options method=trap",
        control(osdi, (f"stop after {points}\n" if points else "") + f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                ["v(ref)", "v(fb)", "v(vtune)", "v(vc1)"], "beh.txt"),
    ])
    return spicerun.deck("zaptile behavioural loop", body, c)


# the settling run's starts, tried in turn: every node of the blocks held at their own operating
# point with vc1 landed, then the pfd's reset chain as a guess, the pfd held reset with 1 TOhm
# shunts, and the guess with 10 GOhm shunts. With the preset off, the guess and the held start
# found no operating point at ss_cold. 10 GOhm draws at most 70 pA from a node; the nodes of these
# blocks are driven, or hold picofarads (vctrl, vc1, vtune), which it moves by under 0.2 mV a
# reference cycle while the pump restores them
SETTLE_STARTS = ("bias", "guess", "held", "shunted")


def settling_deck(c, osdi, fit, tau, code, sel, wsel, ref_rises, vc1, stop, start="bias", state=None,
                  step=BLOCK_STEP):
    """PFD, pump, biases, filter, preset and window on transistors around the fitted oscillator and
    divider, with vc1 landed at vc1 and the preset off. The run starts from the operating point, so
    the biases and the pump's own loops are settled, as after power-up; the start "bias" holds
    every node of state (read_bias_point) through it."""
    body = "\n".join([
        supplies(ramp=False),
        driver("ref", clock_pwl(ref_rises, c["vdd"], stop, invert=True), "ref"),
        "xbias vdd vss vdd nbias pbias cgm_bias",
        "xiu vdd vss vdd nbias iu pump_bias",
        "xpfd vdd vss ref fb up upb dn dnb pfd",
        f"xcp vdd vss up upb dn dnb {' '.join(bits(code, 7))} iu vctrl vdd chargepump",
        "xlf vctrl vc1 vtune vss loop_filter",
        f"xpre vdd vss vss {' '.join(bits(sel, 3))} vctrl vc1 preset",
        f"xwin vdd vss ref vc1 {' '.join(bits(wsel, 2))} lo_n hi window",
        f"xlo vss vdd lo_n lo_l {DRIVER}",
        f"xhi vss vdd hi hi_l {DRIVER}",
        "nvco vtune fb fout pherr vdd vss vco",
        vco_model(fit, tau, -0.45),
        # vc1 alone: vctrl and vtune follow it through the filter's resistors
        f".ic v(vc1)={vc1:.5f} v(pherr)=0" + settle_start(start, state),
        ".options method=trap",
        control(osdi, f"tran 1p {stop:.4e} 0 {step:.1e}",
                ["v(ref)", "v(fb)", "v(vtune)", "v(vc1)", "v(vctrl)"], "settle.txt"),
    ])
    return spicerun.deck("zaptile settling run: transistor pfd, pump and filter, fitted oscillator", body, c)


# the phase detector reset, down its whole reset chain
PFD_START = ("v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.rst)=0 v(xpfd.rstb)={vdd} v(xpfd.rn)={vdd} v(xpfd.d1)=0 "
             "v(xpfd.d2)={vdd} v(xpfd.d3)=0")
# without a reset pfd and 1 TOhm on every node the operating point fails at ff with the preset off
OP_OPTIONS = ".options rshunt=1e12 itl1=500"
PFD_RESET = ".nodeset " + PFD_START
BLOCKS = ("xbias", "xiu", "xpfd", "xcp", "xlf", "xpre", "xwin")
BLOCK_NETS = ("nbias", "pbias", "iu", "up", "upb", "dn", "dnb", "vctrl", "vc1", "vtune")
# the window's outputs leave the top and keep their names
WINDOW_NETS = ("lo_n", "hi")


def ic_lines(values):
    """.ic lines of six nodes each from (node, volts) pairs, in their order."""
    items = [f"v({n})={x:.6g}" for n, x in values]
    return [".ic " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]


def settle_start(start, state=None):
    """The lines after vc1's .ic that start a settling run (SETTLE_STARTS)."""
    if start == "bias":
        if not state or not any(n.startswith("xtop.xcp.") for n in state):
            raise ValueError("the bias start needs the blocks' operating point")
        lines = ic_lines((n.removeprefix("xtop."), x) for n, x in sorted(state.items()) if n != "xtop.vc1")
        return "\n" + "\n".join(lines + [OP_OPTIONS])
    if start == "guess":
        return f"\n{PFD_RESET}"
    if start == "held":
        return f" {PFD_START}\n{OP_OPTIONS}"
    if start == "shunted":
        return f"\n{PFD_RESET}\n.options rshunt=1e10 itl1=500"
    raise ValueError(f"settling start {start!r} is not one of {SETTLE_STARTS}")


# shunts of the blocks' operating point, tried in turn. At ss_cold 1 TOhm finds none at some vc1
# (0.3812 V, where 0.3813 V passed); the larger shunts move only the nodes that leakage alone
# defines (the window comparators' stacks, the preset decoders'), and no run keeps them
BIAS_SHUNTS = (1e12, 1e11, 1e10)


def bias_point_deck(c, code, sel, wsel, v, shunt=BIAS_SHUNTS[0]):
    """Operating point of the blocks around the oscillator with vc1 held at v, reference and
    feedback idle low, preset off, shunt ohms on every node: the state that the transistor loop
    starts from."""
    body = "\n".join([
        supplies(ramp=False),
        driver("ref", "dc {vdd}", "ref"),
        driver("fbd", "dc {vdd}", "fb"),
        "xbias vdd vss vdd nbias pbias cgm_bias",
        "xiu vdd vss vdd nbias iu pump_bias",
        "xpfd vdd vss ref fb up upb dn dnb pfd",
        f"xcp vdd vss up upb dn dnb {' '.join(bits(code, 7))} iu vctrl vdd chargepump",
        "xlf vctrl vc1 vtune vss loop_filter",
        f"xpre vdd vss vss {' '.join(bits(sel, 3))} vctrl vc1 preset",
        f"xwin vdd vss ref vc1 {' '.join(bits(wsel, 2))} lo_n hi window",
        f"xlo vss vdd lo_n lo_l {DRIVER}",
        f"xhi vss vdd hi hi_l {DRIVER}",
        f"vhold vc1 vss {v['vc1']:.6f}",
        PFD_RESET,
        f".options rshunt={shunt:.0e} itl1=500",
        ".control",
        "op",
        "print all > op.txt",
        ".endc",
    ])
    return spicerun.deck("zaptile loop: operating point of the blocks around the oscillator", body, c)


def read_bias_point(path):
    """Node voltages of the operating point that belong to the blocks of the top, as .ic names
    under xtop; the window's outputs keep their own names."""
    values = {}
    for line in Path(path).read_text().splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name = name.strip().lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if "#" in name or "branch" in name:
            continue
        if name.split(".")[0] in BLOCKS or name in BLOCK_NETS + WINDOW_NETS:
            try:
                values[name if name in WINDOW_NETS else f"xtop.{name}"] = float(value.split()[0])
            except ValueError:
                continue
    if not any(n.startswith("xtop.xcp.") for n in values):
        raise spicerun.SimulationError(f"{path}: no pump nodes in the operating point")
    return values


CHAIN = ("xtop.xreg.", "xtop.xring.", "xtop.xls.", "xtop.xbuf.", "xtop.xpsc.", "xtop.xcnt.")
CHAIN_NETS = ("xtop.vreg", "xtop.ph", "xtop.ck", "xtop.ck6", "xtop.mc", "xtop.pre", "clk_out", "fb")
SNAPSHOT_GRID = 0.25e-9


def top_deck(c, band, code, sel, wsel, ref_rises, stop, name, ics, start="uic",
             step=TOP_STEPS[0]):
    """The whole top on transistors, at the largest time step step. With start "uic" the run
    begins at the given .ic values and 0 V elsewhere; with start "op" the .ic nodes are held through
    the operating point, so that it solves the devices' internal nodes and the nodes of the drivers
    around the top, and are released when the run starts."""
    lines = ic_lines(sorted(ics.items()))
    save = ["v(ref_clk)", "v(fb)", "v(clk_out)", "v(xtop.vc1)", "v(xtop.vctrl)", "v(xtop.vtune)", "v(xtop.vreg)"]
    if start == "uic":
        # the waveform keeps every point; linearize gives every node on a coarse grid for the snapshot
        tran = f"tran {SNAPSHOT_GRID:.3e} {stop:.4e} 0 {step:.1e} uic"
        extra = f"linearize\nset filetype=ascii\nwrite {name}_nodes.raw"
    elif start == "op":
        tran = f"tran 1p {stop:.4e} 0 {step:.1e}"
        extra = ""
        lines.append(OP_OPTIONS)
    else:
        raise ValueError(f"start must be 'uic' or 'op', not {start!r}")
    body = "\n".join([
        supplies(ramp=False),
        driver("ref", clock_pwl(ref_rises, c["vdd"], stop, invert=True), "ref_clk"),
        f"xtop vdd vss ref_clk clk_out fb vdd vss {' '.join(bits(sel, 3))} {' '.join(bits(wsel, 2))} "
        f"{' '.join(bits(band, 4))} "
        f"{' '.join(bits(code, 7))} {' '.join(bits(P, 3))} {' '.join(bits(S, 2))} vdd lo_n hi zaptile",
        "cclk clk_out vss 10f",
        f"xlo vss vdd lo_n lo_l {DRIVER}",
        f"xhi vss vdd hi hi_l {DRIVER}",
        f".include {ROOT / 'spice' / 'zaptile.sp'}",
        *lines,
        ".options method=trap",
        control(None, tran, save, f"{name}.txt", extra),
    ])
    return spicerun.deck("zaptile whole loop on transistors", body, c)


def read_snapshot(path, at):
    """Every node voltage of an ASCII raw file at the grid time nearest at, as .ic names; the
    simulator's internal nodes and branch currents are left out."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [l.split()[1] for l in lines[start:start + count]]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as exc:
        raise spicerun.SimulationError(f"{path}: not an ASCII raw file") from exc
    if names[:1] != ["time"] or len(values) != points * (count + 1):
        raise spicerun.SimulationError(f"{path}: {len(values)} values for {points} points of {count} vectors")
    try:
        table = np.array(values, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as exc:
        raise spicerun.SimulationError(f"{path}: a value is not a number") from exc
    if not np.all(np.isfinite(table)):
        raise spicerun.SimulationError(f"{path}: a value is not finite")
    row = table[int(np.argmin(np.abs(table[:, 0] - at)))]
    state = {}
    for name, value in zip(names, row):
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            state[name[2:-1].lower()] = float(value)
    return float(row[0]), state


def chain_state(state):
    """The nodes of the regulator, oscillator chain and divider in a snapshot."""
    return {n: x for n, x in state.items() if n.startswith(CHAIN) or n in CHAIN_NETS}


# ngspice's own count of analysis time from rusage
cpu_seconds = spicerun.analysis_seconds
