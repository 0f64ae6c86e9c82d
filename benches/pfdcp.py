"""vc1 is held by a bench source; the feedback edge steps between two offsets within each run, and
the offset at which the net charge per reference cycle crosses zero is the static phase error."""

import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import spicerun
import pfdcp_measure as pm

SPE_CODES = (12, 41, 127)
MISMATCH_CODES = (12, 32, 41, 64, 127)
FRACTIONS = (0.42, 0.58, 0.74)
OFFSETS = (-25e-12, 25e-12)
SETTLE = 3
HOLD = 2
PERIOD = 4e-9
LEAD = 1e-9
EDGE = 20e-12
POWER_CASE = (41, 0.58)
SOLVERS = ("rshunt=1e12 itl1=500", "itl1=500", "")

# cycle measured at each offset, and the run's end
MEASURED = (SETTLE - 1, SETTLE + HOLD - 1)
TSTOP = LEAD + (SETTLE + HOLD - 1) * PERIOD + 2.5e-9


def window(cycle):
    """Mid-cycle to mid-cycle, around the reference edge of that cycle."""
    edge = LEAD + cycle * PERIOD
    return edge - 1.5e-9, edge + 2.5e-9


def clock_pwl(vdd, offsets):
    """Input of a kit inverter: falls (the clock rises) at LEAD + k PERIOD + offsets[k]."""
    points = [(0.0, vdd)]
    for k, offset in enumerate(offsets):
        t = LEAD + k * PERIOD + offset
        points += [(t - EDGE / 2, vdd), (t + EDGE / 2, 0.0),
                   (t + PERIOD / 2 - EDGE / 2, 0.0), (t + PERIOD / 2 + EDGE / 2, vdd)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def copy_block(code, fraction, vdd):
    """One full set of blocks for a pump code; k names its nets. Blocks of this bench's own run
    on vd<k>; the constant-gm bias and the regulator on vb<k>."""
    k = code
    bits = " ".join(f"vd{k}" if (code >> b) & 1 else "0" for b in range(6, -1, -1))
    segment = sum(fraction >= low - 1e-9 for low, _ in WINDOW_SEGMENTS[1:])
    wsel = " ".join(f"vd{k}" if (segment >> b) & 1 else "0" for b in (1, 0))
    return f"""
vd{k} vd{k} 0 {vdd}
vb{k} vb{k} 0 {vdd}
rref{k} refs refa{k} 1k
xrefd{k} 0 vdd refa{k} ref{k} INVx1_ASAP7_75t_R
rfb{k} fbs fba{k} 1k
xfbd{k} 0 vdd fba{k} fb{k} INVx1_ASAP7_75t_R
xbias{k} vb{k} 0 vb{k} nbias{k} pbias{k} cgm_bias
xiu{k} vd{k} 0 vd{k} nbias{k} iu{k} pump_bias
xpfd{k} vd{k} 0 ref{k} fb{k} up{k} upb{k} dn{k} dnb{k} pfd
.nodeset v(xpfd{k}.qu)=0 v(xpfd{k}.qd)=0 v(xpfd{k}.rst)=0 v(xpfd{k}.rstb)={vdd}
xcp{k} vd{k} 0 up{k} upb{k} dn{k} dnb{k} {bits} iu{k} vctrl{k} vd{k} chargepump
xlf{k} vctrl{k} vc1{k} vtune{k} 0 loop_filter
vhold{k} vc1{k} 0 {fraction * vdd:.6f}
xpre{k} vd{k} 0 0 0 vd{k} 0 vctrl{k} vc1{k} preset
xwin{k} vd{k} 0 ref{k} vc1{k} {wsel} lo_n{k} hi{k} window
xlo{k} 0 vdd lo_n{k} lo_load{k} INVx1_ASAP7_75t_R
xhi{k} 0 vdd hi{k} hi_load{k} INVx1_ASAP7_75t_R
xreg{k} vb{k} 0 vtune{k} vreg{k} nbias{k} vb{k} regulator
rring{k} vreg{k} 0 500
cring{k} vreg{k} 0 {{100f*cspread}}
"""


VECTORS = ("i(vhold{k})", "v(ref{k})", "v(fb{k})", "v(vctrl{k})", "v(vtune{k})",
           "v(xpfd{k}.rst)", "i(vd{k})")
NAMES = ("q", "ref", "fb", "vctrl", "vtune", "rst", "supply")


def phase_deck(c, code, fraction):
    vdd = c["vdd"]
    offsets = [OFFSETS[0]] * SETTLE + [OFFSETS[1]] * HOLD + [OFFSETS[1]]
    saves = " ".join(v.format(k=code) for v in VECTORS)
    body = f"""
vdd vdd 0 {vdd}
vrefs refs 0 {clock_pwl(vdd, [0.0] * len(offsets))}
vfbs fbs 0 {clock_pwl(vdd, offsets)}
{copy_block(code, fraction, vdd)}
.options method=trap {{solver}}
.tran 1p {TSTOP:.6e} 0 4p
.control
run
wrdata pfdcp.dat {saves}
.endc
"""
    return spicerun.deck(f"pfdcp phase error, code {code} at {fraction:.2f} vdd", body, c)


def dc_deck(c, code):
    vdd = c["vdd"]
    bits = " ".join("vdd" if (code >> b) & 1 else "0" for b in range(6, -1, -1))
    lines = [f"""
vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias cgm_bias
xiu vdd 0 vdd nbias iu pump_bias
vup ups 0 {vdd}
rup ups up 1k
vupb upbs 0 0
rupb upbs upb 1k
vdn dns 0 0
rdn dns dn 1k
vdnb dnbs 0 {vdd}
rdnb dnbs dnb 1k
vc vctrl 0 {0.58 * vdd}
xcp vdd 0 up upb dn dnb {bits} iu vctrl vdd chargepump
.options method=trap {{solver}}
.control
"""]
    for f in FRACTIONS:
        lines.append(f"""alter vc dc={f * vdd}
alter vup dc={vdd}
alter vupb dc=0
alter vdn dc=0
alter vdnb dc={vdd}
op
echo "up {f} $&i(vc)"
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
op
echo "dn {f} $&i(vc)"
echo "iu {f} $&@n.xcp.nref[ids]"
""")
    lines.append("echo dc done\n.endc")
    return spicerun.deck(f"pfdcp pump currents, code {code}", "\n".join(lines), c)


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
.options method=trap {{solver}}
.tran 1p {stop:.6e} 0 20p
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


def run_settled(text, folder, name="pfdcp"):
    """Run a deck, and run it again with plainer solver options when its operating point fails.
    1 TOhm from every node keeps gmin stepping clear of singular matrices (0.5 pA at vctrl)."""
    log = ""
    for solver in SOLVERS:
        try:
            return spicerun.run(text.replace("{solver}", solver), name, folder)
        except spicerun.SimulationError as exc:
            log = str(exc)
            print(f"{folder.name} with options '{solver}': {exc}", file=sys.stderr)
    raise spicerun.SimulationError(log)


def run_phase(c, code, fraction):
    folder = c["dir"] / f"phase_c{code}_f{int(round(fraction * 100))}"
    run_settled(phase_deck(c, code, fraction), folder)
    names = [f"{n}{code}" for n in NAMES]
    w = spicerun.read_wrdata(folder / "pfdcp.dat", names)
    spicerun.reached_end(w["time"], TSTOP)
    return w


def analyse(c, code, fraction, w):
    """Static phase error, reset widths and supply current of one run."""
    vdd = c["vdd"]
    stored = {"vctrl": (1.8e-12 + c["cwire"]) * c["cspread"], "vtune": (1e-12 + c["cwire"]) * c["cspread"]}
    t = w["time"]
    offsets, charges, resets = [], [], []
    for cycle in MEASURED:
        start, stop = window(cycle)
        q = pm.charge(t, w[f"q{code}"], start, stop)
        for node, cap in stored.items():
            v = w[f"{node}{code}"]
            q += cap * (np.interp(stop, t, v) - np.interp(start, t, v))
        offsets.append(pm.edge_offset(t, w[f"ref{code}"], w[f"fb{code}"], 0.5 * vdd, start, stop))
        charges.append(q)
        resets.append(pm.pulse_width(t, w[f"rst{code}"], 0.5 * vdd, start, stop))
    spe = pm.zero_offset(np.array(offsets), np.array(charges))
    gain = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    start, stop = window(MEASURED[-1])
    supply = -pm.charge(t, w[f"supply{code}"], start, stop) / (stop - start)
    print(f"code {code} at {fraction:.2f} vdd: offsets {[round(o * 1e12, 2) for o in offsets]} ps, "
          f"charges {['%.4g' % (q * 1e15) for q in charges]} fC, pump current from slope "
          f"{gain * 1e6:.4g} uA, spe {spe * 1e12:.3g} ps, reset {[round(r * 1e12, 1) for r in resets]} ps, "
          f"supply {supply * 1e6:.4g} uA", file=sys.stderr)
    if not 0.5 < gain / (code * 1e-6) < 2.0:
        raise pm.MeasureError(f"code {code}: charge slope {gain * 1e6:.3g} uA is no pump current")
    return spe, resets, supply


def run_dc(c, code):
    folder = c["dir"] / f"dc_c{code}"
    log = run_settled(dc_deck(c, code), folder)
    if "dc done" not in log:
        raise spicerun.SimulationError(f"dc code {code}: run stopped short")
    values = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] in ("up", "dn", "iu"):
            values[(parts[0], float(parts[1]))] = float(parts[2])
    out = []
    for f in FRACTIONS:
        try:
            up, dn, iu = values[("up", f)], -values[("dn", f)], values[("iu", f)]
        except KeyError as exc:
            raise spicerun.SimulationError(f"dc code {code}: no value for {exc}") from exc
        out.append((f, up, dn, iu))
    return out


def main():
    c = spicerun.corner()
    begun = clock.time()
    with ThreadPoolExecutor(max_workers=2) as pool:
        cases = [(code, f) for f in FRACTIONS for code in SPE_CODES]
        waves = list(pool.map(lambda a: run_phase(c, *a), cases))
        dcs = list(pool.map(lambda code: run_dc(c, code), MISMATCH_CODES))

    errors, resets, power = [], [], None
    for (code, f), w in zip(cases, waves):
        spe, widths, supply = analyse(c, code, f, w)
        errors.append(spe)
        resets += widths
        if (code, f) == POWER_CASE:
            power = supply * c["vdd"]

    mismatches = []
    for code, rows in zip(MISMATCH_CODES, dcs):
        for f, up, dn, iu in rows:
            mismatches.append(pm.mismatch_pct(up, dn))
            print(f"code {code} at {f:.2f} vdd: up {up:.4g} A, down {dn:.4g} A, Iu {iu:.4g} A, "
                  f"mismatch {mismatches[-1]:.3g} %", file=sys.stderr)

    spicerun.figure("spe_ps", 1e12 * pm.worst_magnitude(errors))
    spicerun.figure("updn_mismatch_pct", pm.worst_magnitude(mismatches))
    spicerun.figure("iu_ua", 1e6 * dcs[0][1][3])
    spicerun.figure("reset_min_ps", 1e12 * min(resets))
    spicerun.figure("reset_max_ps", 1e12 * max(resets))
    spicerun.figure("power_uw", 1e6 * power)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"elapsed {clock.time() - begun:.0f} s, ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, pm.MeasureError) as exc:
        print(f"pfdcp: {exc}", file=sys.stderr)
        sys.exit(1)
