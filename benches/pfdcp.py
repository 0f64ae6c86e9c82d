"""vc1 is held by a bench source and each run steps the pump code through its codes; within a code
the feedback edge takes two offsets in turn, and the offset at which the net charge per reference
cycle crosses zero is the static phase error. A dc deck gives up and down currents over the
window, and a step run gives up against down after pd_n rises and after each code change."""

import os
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spicerun
import pfdcp_measure as pm
from loop_decks import PFD_START

PHASE_CASES = ((0.42, (12, 127)), (0.58, (12, 41, 127)), (0.74, (12, 127)))
MISMATCH_CODES = (12, 32, 41, 64, 127)
FRACTIONS = (0.42, 0.58, 0.74)
OFFSETS = (-25e-12, 25e-12)
PERIOD = 4e-9
LEAD = 1e-9
AFTER = 1e-9
EDGE = 20e-12
MAX_STEP = "4p"
POWER_CASE = (41, 0.58)
BIAS_UNITS = 4
# the first try skips the plain Newton start: after it, gmin stepping fails at tt and ss and
# source stepping takes about 18 CPU s a deck to find the point that dynamic gmin reaches at once
# the last try takes 10 GOhm shunts, as the loop bench's blocks do at ss_cold, where stack nodes
# that leakage alone sets left one threshold-offset seed with no operating point; they leak under
# 40 pA from vctrl, about 0.05% of the smallest charge measured
SOLVERS = (("rshunt=1e12 itl1=500 noopiter", ".ic"), ("rshunt=1e12 itl1=500", ".ic"),
           ("rshunt=1e12 itl1=500", ".nodeset"), ("itl1=500", ".nodeset"), ("", ".nodeset"),
           ("rshunt=1e10 itl1=500", ".ic"))


def schedule(codes):
    """Feedback offset of every reference cycle, the two measured cycles of each code, and the
    times at which the code changes. The run's first cycle settles (one measured straight from the
    operating point is off by up to 0.1 fC), then each code takes one cycle at each offset. A code
    change lands mid-cycle between two windows, and the pump has settled by the next reference
    edge (a cycle right after a change differs from one a cycle later by about 1% in charge, 0.3 ps
    in phase error)."""
    offsets, measured, changes = [OFFSETS[0]], [], [0.0]
    for b in range(len(codes)):
        offsets += list(OFFSETS)
        measured.append((2 * b + 1, 2 * b + 2))
        if b:
            changes.append(LEAD + (2 * b + 0.5) * PERIOD)
    return offsets + [OFFSETS[1]], measured, changes


def stop_time(codes):
    return LEAD + 2 * len(codes) * PERIOD + AFTER + 0.1e-9


def window(cycle):
    """From mid-cycle before the reference edge of that cycle until AFTER it; the charge left on
    C2 and C3 at either end is counted, so the window need not wait for vctrl to settle."""
    edge = LEAD + cycle * PERIOD
    return edge - 1.5e-9, edge + AFTER


def clock_pwl(vdd, offsets):
    """Input of a kit inverter: falls (the clock rises) at LEAD + k PERIOD + offsets[k]."""
    points = [(0.0, vdd)]
    for k, offset in enumerate(offsets):
        t = LEAD + k * PERIOD + offset
        points += [(t - EDGE / 2, vdd), (t + EDGE / 2, 0.0),
                   (t + PERIOD / 2 - EDGE / 2, 0.0), (t + PERIOD / 2 + EDGE / 2, vdd)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def code_sources(codes, times, vdd):
    """pc6..pc0 through 1 kOhm each, taking codes[k] at times[k] (times[0] is the start)."""
    lines = []
    for b in range(7):
        levels = [vdd * ((code >> b) & 1) for code in codes]
        points = [(0.0, levels[0])]
        for t, level in zip(times[1:], levels[1:]):
            points += [(t - EDGE / 2, points[-1][1]), (t + EDGE / 2, level)]
        pwl = "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"
        lines.append(f"vpc{b} pc{b}s 0 {pwl}\nrpc{b} pc{b}s pc{b} 1k")
    return "\n".join(lines)


# the reset pulse is read where the pump sees it, at the vctrl switches' gates of each code's
# largest leg (12: bit 3, 41: bit 5, 127: bit 6); rst and the pfd's outputs go to the log
GATE_BITS = (3, 5, 6)

# the window is left out: it senses vc1, which the bench's source holds, so it loads nothing here
VECTORS = (("i(vhold)", "v(ref)", "v(fb)", "v(vctrl)", "v(vtune)", "v(xpfd.rst)", "i(vd)", "i(viu)",
            "v(up)", "v(dn)") + tuple(f"v(xcp.ub{b}) v(xcp.d{b})" for b in GATE_BITS))
NAMES = (("q", "ref", "fb", "vctrl", "vtune", "rst", "supply", "iu4", "up", "dn")
         + tuple(name for b in GATE_BITS for name in (f"ub{b}", f"d{b}")))


def gate_bit(code):
    """Bit of the largest leg that a code sets."""
    bit = pm.largest_leg(code)
    if bit not in GATE_BITS:
        raise pm.MeasureError(f"code {code}: the gates of bit {bit} are not recorded")
    return bit


def phase_deck(c, codes, fraction):
    """PFD, pump and its bias, filter, preset (off) and the regulator's input, with the code
    stepped between blocks of cycles. The bench's own blocks run on vd; the constant-gm bias and
    the regulator on vb."""
    vdd = c["vdd"]
    offsets, _, changes = schedule(codes)
    bits = " ".join(f"pc{b}" for b in range(6, -1, -1))
    body = f"""
vdd vdd 0 {vdd}
vd vd 0 {vdd}
vb vb 0 {vdd}
vrefs refs 0 {clock_pwl(vdd, [0.0] * len(offsets))}
vfbs fbs 0 {clock_pwl(vdd, offsets)}
rref refs refa 1k
xrefd 0 vdd refa ref INVx1_ASAP7_75t_R
rfb fbs fba 1k
xfbd 0 vdd fba fb INVx1_ASAP7_75t_R
{code_sources(codes, changes, vdd)}
xbias vb 0 vb nbias pbias cgm_bias
xiu vd 0 vd nbias iub pump_bias
viu iub iu 0
xpfd vd 0 ref fb up upb dn dnb pfd
{{start}} {PFD_START}
xcp vd 0 up upb dn dnb {bits} iu vctrl vd chargepump
xlf vctrl vc1 vtune 0 loop_filter
vhold vc1 0 {fraction * vdd:.6f}
xpre vd 0 0 0 vd 0 vctrl vc1 preset
xreg vb 0 vtune vreg nbias vb regulator
rring vreg 0 500
cring vreg 0 {{100f*cspread}}
.options method=trap {{solver}}
.tran 1p {stop_time(codes):.6e} 0 {MAX_STEP}
.control
run
wrdata pfdcp.dat {" ".join(VECTORS)}
.endc
"""
    return spicerun.deck(f"pfdcp phase error, codes {' '.join(map(str, codes))} at {fraction:.2f} vdd", body, c)


def dc_deck(c, codes):
    """Up alone, then down alone, into vctrl swept over FRACTIONS, for each code."""
    vdd = c["vdd"]
    first, step = FRACTIONS[0] * vdd, (FRACTIONS[1] - FRACTIONS[0]) * vdd
    sweep = f"dc vc {first:.6f} {FRACTIONS[-1] * vdd + 0.5 * step:.6f} {step:.6f}"
    lines = [f"""
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias cgm_bias
xiu vdd 0 vdd nbias iub pump_bias
viu iub iu 0
vup ups 0 {vdd}
rup ups up 1k
vupb upbs 0 0
rupb upbs upb 1k
vdn dns 0 0
rdn dns dn 1k
vdnb dnbs 0 {vdd}
rdnb dnbs dnb 1k
""" + "\n".join(f"vpc{b} pc{b} 0 0" for b in range(7)) + f"""
vc vctrl 0 {FRACTIONS[0] * vdd}
xcp vdd 0 up upb dn dnb {" ".join(f"pc{b}" for b in range(6, -1, -1))} iu vctrl vdd chargepump
.options method=trap {{solver}}
.control
"""]
    for code in codes:
        lines.append("\n".join(f"alter vpc{b} dc={vdd * ((code >> b) & 1)}" for b in range(7)))
        lines.append(f"""alter vup dc={vdd}
alter vupb dc=0
alter vdn dc=0
alter vdnb dc={vdd}
{sweep}
echo "up {code} $&i(vc)"
echo "iu {code} $&i(viu)"
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
{sweep}
echo "dn {code} $&i(vc)"
""")
    lines.append(f"""alter vup dc=0
alter vupb dc={vdd}
alter vdn dc=0
alter vdnb dc={vdd}""")
    for f in (FRACTIONS[0], FRACTIONS[-1]):
        lines.append(f"alter vc dc={f * vdd:.6f}\nop")
        for amp, out in AMPLIFIERS:
            lines.append(f'echo "sat {f} {amp} $&v(xcp.{amp}.t) $&v(xcp.{amp}.d1) $&v(xcp.{out}) '
                         f'$&@n.xcp.{amp}.n1[vdssat] $&@n.xcp.{amp}.n2[vdssat] $&@n.xcp.{amp}.nt[vdssat]"')
    lines.append("echo dc done\n.endc")
    return spicerun.deck("pfdcp pump currents", "\n".join(lines), c)


# replica amplifier and dump follower, with the node that each one's output device drains into
AMPLIFIERS = (("xar", "pb"), ("xad", "vdump"))


def saturation_margins(log):
    """vds - vdsat of each amplifier's input devices and tail at both window ends, pump idle, from
    the dc deck's operating points: {(fraction, amplifier): (n1, n2, tail)} in volts."""
    margins = {}
    for line in log.splitlines():
        parts = line.strip().strip('"').split()
        if not parts or parts[0] != "sat":
            continue
        try:
            fraction, amp = float(parts[1]), parts[2]
            t, d1, out, sat1, sat2, sat_tail = (float(v) for v in parts[3:9])
        except (IndexError, ValueError) as exc:
            raise spicerun.SimulationError(f"dc: unreadable operating point {line.strip()!r}") from exc
        margins[(fraction, amp)] = (d1 - t - sat1, out - t - sat2, t - sat_tail)
    wanted = {(f, amp) for f in (FRACTIONS[0], FRACTIONS[-1]) for amp, _ in AMPLIFIERS}
    if set(margins) != wanted:
        raise spicerun.SimulationError("dc: operating points of the amplifiers missing")
    return margins


WINDOW_SEGMENTS = ((0.44, 0.50), (0.50, 0.58), (0.58, 0.66), (0.66, 0.72))
SWEEP_SPAN = 9e-3
SWEEP_CYCLES = 12
SEGMENT_SETTLE = 15
JUMP = 2


def window_schedule(vdd):
    """vc1 and wsel over the threshold run, and the sweeps to read: for each segment vc1 rises
    through its low then its high threshold and falls back, 1.5 mV a reference cycle near each."""
    vc1 = [(0.0, WINDOW_SEGMENTS[0][0] * vdd - SWEEP_SPAN)]
    wsel, sweeps = [], []
    t = LEAD + PERIOD / 2
    for segment, (low, high) in enumerate(WINDOW_SEGMENTS):
        wsel.append((t, segment))
        lo, hi = low * vdd, high * vdd
        vc1.append((t + JUMP * PERIOD, lo - SWEEP_SPAN))
        t += SEGMENT_SETTLE * PERIOD
        path = (("lo", "rise", lo), ("hi", "rise", hi), ("hi", "fall", hi), ("lo", "fall", lo))
        for k, (side, edge, level) in enumerate(path):
            sign = 1 if edge == "rise" else -1
            if k:
                t += JUMP * PERIOD
                vc1.append((t, level - sign * SWEEP_SPAN))
            else:
                vc1.append((t, level - SWEEP_SPAN))
            ramp = SWEEP_CYCLES * PERIOD
            vc1.append((t + ramp, level + sign * SWEEP_SPAN))
            sweeps.append((segment, side, edge, level, t, t + ramp + PERIOD / 2))
            t += ramp
    return vc1, wsel, sweeps, t + PERIOD


def window_deck(c):
    vdd = c["vdd"]
    vc1, wsel, _, stop = window_schedule(vdd)
    cycles = int(stop / PERIOD) + 1
    bit_pwl = []
    for bit in (1, 0):
        points = [(0.0, vdd)]
        for t, segment in wsel:
            level = 0.0 if (segment >> bit) & 1 else vdd
            points += [(t - EDGE / 2, points[-1][1]), (t + EDGE / 2, level)]
        bit_pwl.append("pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")")
    ramp = "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in vc1) + ")"
    body = f"""
vdd vdd 0 {vdd}
vrefs refs 0 {clock_pwl(vdd, [0.0] * cycles)}
rref refs refa 1k
xrefd 0 vdd refa ref INVx1_ASAP7_75t_R
vw1s w1s 0 {bit_pwl[0]}
rw1 w1s w1a 1k
xw1d 0 vdd w1a wsel1 INVx1_ASAP7_75t_R
vw0s w0s 0 {bit_pwl[1]}
rw0 w0s w0a 1k
xw0d 0 vdd w0a wsel0 INVx1_ASAP7_75t_R
vvc1 vc1 0 {ramp}
xwin vdd 0 ref vc1 wsel1 wsel0 lo_n hi window
xlo 0 vdd lo_n lo_load INVx1_ASAP7_75t_R
xhi 0 vdd hi hi_load INVx1_ASAP7_75t_R
.ic v(xwin.lq)={vdd} v(xwin.lqb)=0 v(xwin.hq)=0 v(xwin.hqb)={vdd}
.options method=trap {{solver}}
.tran 1p {stop:.6e} 0 4p
.control
run
wrdata window.dat v(vc1) v(ref) v(lo_n) v(hi)
.endc
"""
    return spicerun.deck("pfdcp window thresholds for every segment", body, c), stop


def run_window(c):
    """Thresholds of both comparators for every wsel: [(segment, side, nominal, rising, falling)]."""
    vdd = c["vdd"]
    folder = c["dir"] / "window"
    text, stop = window_deck(c)
    run_settled(text, folder, "window")
    w = spicerun.read_wrdata(folder / "window.dat", ["vc1", "ref", "lo_n", "hi"])
    spicerun.reached_end(w["time"], stop)
    found = {}
    for segment, side, edge, level, start, end in window_schedule(vdd)[2]:
        output = "lo_n" if side == "lo" else "hi"
        found[(segment, side, edge)] = pm.sampled_threshold(w["time"], w["vc1"], w[output], w["ref"],
                                                            0.5 * vdd, start, end, edge)
    rows = []
    for segment, (low, high) in enumerate(WINDOW_SEGMENTS):
        for side, nominal in (("lo", low), ("hi", high)):
            rows.append((segment, side, nominal * vdd, found[(segment, side, "rise")],
                         found[(segment, side, "fall")]))
    return rows


STEP_CODES = (12, 127, 12)
STEP_TIMES = (1e-9, 31e-9, 51e-9)
STEP_DELAY = 10e-9
STEP_STOP = STEP_TIMES[-1] + STEP_DELAY + 1.5e-9


def step_deck(c, fraction=0.58):
    """pd_n rises, then the code steps 12 to 127 and back, with up and down both on into vctrl
    held by a source: that source carries up minus down."""
    vdd = c["vdd"]
    drives = code_sources(STEP_CODES, (0.0,) + STEP_TIMES[1:], vdd)
    # pd_n rises over 400 ps: with a 100 ps edge the run stops at ff with "timestep too small"
    pd = f"pwl(0 0 {STEP_TIMES[0] - 200e-12:.6e} 0 {STEP_TIMES[0] + 200e-12:.6e} {vdd})"
    bits = " ".join(f"pc{b}" for b in range(6, -1, -1))
    body = f"""
vdd vdd 0 {vdd}
{drives}
vpd pds 0 {pd}
rpd pds pd_n 1k
xbias vdd 0 pd_n nbias pbias cgm_bias
xiu vdd 0 pd_n nbias iub pump_bias
viu iub iu 0
vup ups 0 {vdd}
rup ups up 1k
vupb upbs 0 0
rupb upbs upb 1k
vdn dns 0 {vdd}
rdn dns dn 1k
vdnb dnbs 0 0
rdnb dnbs dnb 1k
vc vctrl 0 {fraction * vdd:.6f}
xcp vdd 0 up upb dn dnb {bits} iu vctrl pd_n chargepump
.options method=trap {{solver}}
.tran 1p {STEP_STOP:.6e} 0 20p
.control
run
wrdata step.dat i(vc) i(viu) v(pd_n)
.endc
"""
    return spicerun.deck("pfdcp code step", body, c)


def run_step(c):
    """Up against down 10 ns after pd_n rises and after each code change, and 20 ns after where
    the run holds it, in percent of code x Iu: [(time of the change, code, Iu, at 10 ns, at 20 ns
    or None)]. The run ends after the last 10 ns read, which is the last that a row takes."""
    folder = c["dir"] / "step"
    run_settled(step_deck(c), folder, "step")
    w = spicerun.read_wrdata(folder / "step.dat", ["net", "bias", "pd_n"])
    spicerun.reached_end(w["time"], STEP_STOP)
    t = w["time"]
    starts = (pm.crossings_first(t, w["pd_n"], 0.5 * c["vdd"]),) + STEP_TIMES[1:]
    out = []
    for start, code in zip(starts, STEP_CODES):
        early = pm.net_share_pct(t, w["net"], w["bias"], start + STEP_DELAY, code, BIAS_UNITS)
        late = None
        if start + 2 * STEP_DELAY + 1e-9 <= t[-1]:
            late = pm.net_share_pct(t, w["net"], w["bias"], start + 2 * STEP_DELAY, code, BIAS_UNITS)
        iu = pm.charge(t, w["bias"], start + STEP_DELAY, start + STEP_DELAY + 1e-9) / 1e-9 / BIAS_UNITS
        out.append((start, code, iu, early, late))
    return out


def run_settled(text, folder, name="pfdcp"):
    """Run a deck, and run it again when its operating point fails. The phase detector's reset
    state is held by .ic while the operating point is found, because a .nodeset alone leaves some
    threshold-offset seeds at ff with a singular matrix in its reset chain; the retries suggest it
    by .nodeset, with plainer solver options.
    1 TOhm from every node keeps gmin stepping clear of singular matrices (0.5 pA at vctrl)."""
    log = ""
    for solver, start in SOLVERS:
        try:
            return spicerun.run(text.replace("{solver}", solver).replace("{start}", start), name, folder)
        except spicerun.SimulationError as exc:
            log = str(exc)
            print(f"{folder.name} with options '{solver}' and {start}: {exc}", file=sys.stderr)
    raise spicerun.SimulationError(log)


def run_phase(c, codes, fraction):
    folder = c["dir"] / f"phase_f{int(round(fraction * 100))}"
    run_settled(phase_deck(c, codes, fraction), folder)
    w = spicerun.read_wrdata(folder / "pfdcp.dat", list(NAMES))
    spicerun.reached_end(w["time"], stop_time(codes))
    return w


def analyse(c, codes, fraction, w):
    """Static phase error, switch overlaps and supply current of each code in a run, and the mean Iu
    (the pin carries 4 Iu): ([(code, spe, resets, supply)], iu)."""
    vdd = c["vdd"]
    stored = {"vctrl": (1.8e-12 + c["cwire"]) * c["cspread"], "vtune": (1e-12 + c["cwire"]) * c["cspread"]}
    t = w["time"]
    results = []
    for code, measured in zip(codes, schedule(codes)[1]):
        offsets, charges, resets, others = [], [], [], []
        bit = gate_bit(code)
        for cycle in measured:
            start, stop = window(cycle)
            q = pm.charge(t, w["q"], start, stop)
            for node, cap in stored.items():
                q += cap * (np.interp(stop, t, w[node]) - np.interp(start, t, w[node]))
            offsets.append(pm.edge_offset(t, w["ref"], w["fb"], 0.5 * vdd, start, stop))
            charges.append(q)
            resets.append(pm.overlap_width(t, w[f"ub{bit}"], w[f"d{bit}"], 0.5 * vdd, start, stop))
            others.append([pm.pulse_width(t, w[node], 0.5 * vdd, start, stop) for node in ("rst", "up", "dn")])
        spe = pm.zero_offset(np.array(offsets), np.array(charges))
        gain = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
        start, stop = window(measured[-1])
        supply = -pm.charge(t, w["supply"], start, stop) / (stop - start)
        print(f"code {code} at {fraction:.2f} vdd: offsets {[round(o * 1e12, 2) for o in offsets]} ps, "
              f"charges {['%.4g' % (q * 1e15) for q in charges]} fC, pump current from slope "
              f"{gain * 1e6:.4g} uA, spe {spe * 1e12:.3g} ps, switch overlap (bit {bit}) "
              f"{[round(r * 1e12, 1) for r in resets]} ps, supply {supply * 1e6:.4g} uA", file=sys.stderr)
        for offset, (rst, up, dn) in zip(offsets, others):
            print(f"code {code} at {fraction:.2f} vdd, offset {offset * 1e12:.1f} ps: rst {rst * 1e12:.1f} ps, "
                  f"up {up * 1e12:.1f} ps, dn {dn * 1e12:.1f} ps at the pfd's outputs", file=sys.stderr)
        if not 0.5 < gain / (code * 1e-6) < 2.0:
            raise pm.MeasureError(f"code {code}: charge slope {gain * 1e6:.3g} uA is no pump current")
        results.append((code, spe, resets, supply))
    iu = pm.charge(t, w["iu4"], t[0], t[-1]) / (t[-1] - t[0]) / BIAS_UNITS
    return results, iu


def run_dc(c, codes):
    """Up and down currents and Iu, {(code, fraction): (up, down, iu)}, and the amplifiers'
    saturation margins."""
    folder = c["dir"] / "dc"
    log = run_settled(dc_deck(c, codes), folder)
    if "dc done" not in log:
        raise spicerun.SimulationError("dc: run stopped short")
    values = {}
    for line in log.splitlines():
        parts = line.strip().strip('"').split()
        if len(parts) >= 2 and parts[0] in ("up", "dn", "iu"):
            if len(parts) != 2 + len(FRACTIONS):
                raise spicerun.SimulationError(f"dc: unreadable line {line.strip()!r}")
            values[(parts[0], int(parts[1]))] = [float(v) for v in parts[2:]]
    out = {}
    for code in codes:
        try:
            up, dn, iu = values[("up", code)], values[("dn", code)], values[("iu", code)]
        except KeyError as exc:
            raise spicerun.SimulationError(f"dc: no value for {exc}") from exc
        for k, f in enumerate(FRACTIONS):
            out[(code, f)] = (up[k], -dn[k], iu[k] / BIAS_UNITS)
    return out, saturation_margins(log)


def main():
    c = spicerun.corner()
    begun = clock.time()
    with ThreadPoolExecutor(max_workers=spicerun.workers(2)) as pool:
        phases = [pool.submit(run_phase, c, codes, f) for f, codes in PHASE_CASES]
        dc = pool.submit(run_dc, c, MISMATCH_CODES)
        step = pool.submit(run_step, c)
        thresholds = pool.submit(run_window, c) if os.environ.get("PFDCP_WINDOW") else None
        waves = [p.result() for p in phases]
        (currents, margins), steps = dc.result(), step.result()
        rows = thresholds.result() if thresholds else None

    errors, resets, power = [], [], None
    for (f, codes), w in zip(PHASE_CASES, waves):
        results, _ = analyse(c, codes, f, w)
        for code, spe, widths, supply in results:
            errors.append(spe)
            resets += widths
            if (code, f) == POWER_CASE:
                power = supply * c["vdd"]

    mismatches = []
    for (code, f), (up, dn, iu) in currents.items():
        mismatches.append(pm.mismatch_pct(up, dn))
        print(f"code {code} at {f:.2f} vdd: up {up:.4g} A, down {dn:.4g} A, Iu {iu:.4g} A, "
              f"mismatch {mismatches[-1]:.3g} %", file=sys.stderr)

    names = {"xar": "replica amplifier", "xad": "dump follower"}
    for (f, amp), (n1, n2, tail) in sorted(margins.items()):
        print(f"{names[amp]} at {f:.2f} vdd, pump idle: vds - vdsat {1e3 * n1:.1f} mV (n1), "
              f"{1e3 * n2:.1f} mV (n2), {1e3 * tail:.1f} mV (tail)", file=sys.stderr)

    for start, code, iu, early, late in steps:
        later = f"{late:.3g} % after 20 ns, " if late is not None else ""
        print(f"code {code} from {1e9 * start:.2f} ns: up against down {early:.3g} % after 10 ns, "
              f"{later}Iu {1e6 * iu:.4g} uA", file=sys.stderr)

    spicerun.figure("spe_ps", 1e12 * pm.worst_magnitude(errors))
    spicerun.figure("updn_mismatch_pct", pm.worst_magnitude(mismatches))
    spicerun.figure("step_mismatch_pct", pm.worst_magnitude([s[3] for s in steps[1:]]))
    spicerun.figure("powerup_mismatch_pct", abs(steps[0][3]))
    spicerun.figure("iu_ua", 1e6 * currents[(MISMATCH_CODES[0], FRACTIONS[0])][2])
    spicerun.figure("reset_min_ps", 1e12 * min(resets))
    spicerun.figure("reset_max_ps", 1e12 * max(resets))
    spicerun.figure("power_uw", 1e6 * power)
    if rows:
        for segment, side, nominal, rising, falling in rows:
            print(f"window segment {segment} {side}: nominal {1e3 * nominal:.1f} mV, rising {1e3 * rising:.1f} mV, "
                  f"falling {1e3 * falling:.1f} mV", file=sys.stderr)
        spicerun.figure("window_offset_mv", 1e3 * pm.worst_magnitude([0.5 * (r[3] + r[4]) - r[2] for r in rows]))
        spicerun.figure("window_hysteresis_min_mv", 1e3 * min(r[3] - r[4] for r in rows))
        spicerun.figure("window_hysteresis_max_mv", 1e3 * max(r[3] - r[4] for r in rows))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"elapsed {clock.time() - begun:.0f} s, ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, pm.MeasureError) as exc:
        print(f"pfdcp: {exc}", file=sys.stderr)
        sys.exit(1)
