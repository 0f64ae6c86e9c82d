"""Random jitter of the locked loop at 6.0 GHz, by source, as an estimate.

ngspice has no periodic noise analysis, so each source is taken from a small-signal .noise run or
from a simulated sensitivity and shaped by the linear loop model (model/linear.py):

    ring            S_phi = (2 pi fout)^2 sum_stages [<h^2 S_w> + sum_dev <h sqrt(S_f,dev)>^2] / (2 pi f)^2
                            |1/(1+G)|^2
    regulator       S_phi = Kvco^2 S_vreg / f^2 |1/(1+G)|^2
    R1, R2          S_phi = Kvco^2 S_vtune / f^2 |1/(1+s tau)|^2 |1/(1+G)|^2
    pump            S_phi = S_i,gated (2 pi / Icp)^2 |K G/(1+G)|^2
    divider, PFD    S_phi = 2 L_floor |K G/(1+G)|^2

h is the ring's impulse sensitivity (edge shift per charge, s/C) at the node that a stage drives,
S_w and S_f the white and flicker drain-current noise of that stage at the cycle's bias points.
The rms jitter is sqrt(integral of S_phi over 10 kHz to 125 MHz) / (2 pi fout).
"""

import json
import os
import resource
import shutil
import sys
import time as clock
import warnings
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))

import numpy as np

import fit_osc
import linear
import spicerun
from measure import MeasureError, crossings

FREF = linear.FREF
F_LOW = 1e4
F_HIGH = 125e6
OFFSETS = np.logspace(np.log10(F_LOW), np.log10(F_HIGH), 401)

# each ring node, the net that drives it, and its name in the transient
RING_NODES = (("ph", "n2", "ph"), ("n1", "ph", "xring.n1"), ("n2", "n1", "xring.n2"))
# 28 kicks a node: 168 moved the ring's share by 1.1% at tt and 0.3% at ss against 84, while 21 read
# it 12% low at tt and the sparse kicks missed the ISF's peaks (make isf-kicks)
KICKS = 84
KICK_SPACING = 3
KICK_CHARGE = 200e-18
KICK_WIDTH = 2e-12
KICK_SETTLE = 1.0
# an edge that crosses just before a kick can be pulled back across by it, and the runt filter
# then keeps its later crossing, so edges this close before a kick are left out of its windows
KICK_GUARD = 0.125
WARMUP = 1.5e-9
# 140 trap steps a cycle moved the ring's figure by under 1% against 200 at tt and ss, for a third
# less CPU time; every edge is compared with a twin that takes the same steps
STEPS_PER_CYCLE = 140
BIAS_POINTS = 16
WHITE_AT = 1e9

# The divider and PFD are not simulated for noise. Their phase noise at the PFD input is taken as
# this white floor, in dBc/Hz, and the log and plot say so.
DIVIDER_PFD_FLOOR = -150.0

SOURCES = ("ring", "regulator", "r1", "r2", "pump", "divider_pfd")
LABELS = {"ring": "ring (ISF)", "regulator": "regulator", "r1": "R1", "r2": "R2",
          "pump": "charge pump", "divider_pfd": "divider and PFD (floor)"}


class NoiseError(ValueError):
    pass


# integration and shaping

def rms_jitter(f, s_phi, fout, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter (s) from a one-sided phase noise density S_phi (rad^2/Hz) over f_low to f_high."""
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.shape != s_phi.shape or f.ndim != 1 or len(f) < 2:
        raise NoiseError("frequency and density must be equal 1-d arrays")
    if not (np.all(np.isfinite(s_phi)) and np.all(s_phi >= 0)):
        raise NoiseError("phase noise density must be finite and not negative")
    if np.any(np.diff(f) <= 0) or f[0] > f_low * 1.0001 or f[-1] < f_high * 0.9999:
        raise NoiseError(f"the density must span {f_low:.3g} to {f_high:.3g} Hz in rising order")
    # piecewise power law between points, exact for the 1/f^n slopes that phase noise has
    keep = (f >= f_low * 0.9999) & (f <= f_high * 1.0001)
    f, s = f[keep], s_phi[keep]
    total = 0.0
    for (fa, fb), (sa, sb) in zip(zip(f[:-1], f[1:]), zip(s[:-1], s[1:])):
        if sa <= 0 or sb <= 0:
            total += 0.5 * (sa + sb) * (fb - fa)
            continue
        slope = np.log(sb / sa) / np.log(fb / fa)
        if abs(slope + 1) < 1e-9:
            total += sa * fa * np.log(fb / fa)
        else:
            total += sa * fa / (slope + 1) * ((fb / fa) ** (slope + 1) - 1)
    return float(np.sqrt(total) / (2 * np.pi * fout))


def dbc(s_phi):
    """L(f) in dBc/Hz from the one-sided phase density."""
    return 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float), 1e-300) / 2)


def gated(f, spectrum_f, spectrum, fref, on_time):
    """Density at f of a noise current that reaches the output only during an on-time once each
    reference period: sum over k of |c_k|^2 S(|f - k fref|), c_k = d sinc(k d) with d the duty.
    For white noise this is d times S."""
    duty = on_time * fref
    if not (0 < duty < 1):
        raise NoiseError(f"on-time {on_time:.3g} s is not inside a reference period")
    top = int(np.ceil(6 / duty))
    if (top + 1) * fref > spectrum_f[-1]:
        raise NoiseError(f"the spectrum must reach {(top + 1) * fref:.3g} Hz for this on-time")
    lf, ls = np.log(spectrum_f), np.log(np.maximum(spectrum, 1e-300))

    def at(x):
        return np.exp(np.interp(np.log(np.maximum(x, spectrum_f[0])), lf, ls))

    f = np.asarray(f, dtype=float)
    out = duty ** 2 * at(f)
    for k in range(1, top + 1):
        weight = (duty * np.sinc(k * duty)) ** 2
        out = out + weight * (at(k * fref - f) + at(k * fref + f))
    return out


def shaping(f, fit, filt, delay=0.5 / FREF):
    """Power gains at the offsets from the reference (times K^2) and from the oscillator to the
    output, with Kvco and Icp."""
    kvco = fit_osc.gain(fit["law"], fit["v_lock"])
    icp = fit["code"] * fit["iu"]
    ref, vco = linear.closed_loop(f, icp, kvco, fit["ratio"], filt, fit["tau"], delay)
    return np.abs(ref) ** 2, np.abs(vco) ** 2, kvco, icp


def ring_density(f, isf, white, flicker, fout, stages=1):
    """Free-running phase density of the ring at fout.

    isf: edge shift per charge (s/C) at each bias point, equally spaced over one cycle.
    white: {device: white current density (A^2/Hz) at each bias point}.
    flicker: {device: flicker current density, rows of bias points by columns of f}.
    Each device's flicker is one slow source whose size follows the bias, so it enters through
    the mean of h alpha; white noise enters through the mean of h^2 S_w.
    """
    h = np.asarray(isf, dtype=float)
    w = sum(np.asarray(v, dtype=float) for v in white.values())
    time_density = np.full(len(f), np.mean(h ** 2 * w))
    for rows in flicker.values():
        rows = np.asarray(rows, dtype=float)
        time_density = time_density + np.mean(h[:, None] * np.sqrt(np.maximum(rows, 0)), axis=0) ** 2
    return stages * (2 * np.pi * fout) ** 2 * time_density / (2 * np.pi * np.asarray(f)) ** 2


# impulse sensitivity from kicks

def kick_shifts(kicked, twin, kicks, period, settle=KICK_SETTLE, guard=KICK_GUARD):
    """Edge shift (s, positive when later edges come late) caused by each kick.

    kicked, twin: lists of edge streams (edge times of one node in one direction) of the kicked
    run and of its unkicked twin. Each edge is compared with its twin, so that a disturbance that
    both runs share (start-up drift, supply ripple) drops out; a kick's shift is the mean
    difference over the quiet stretch after it less that over the stretch before it.
    """
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 2 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("need two or more kicks in rising order")
    if len(kicked) != len(twin) or not kicked:
        raise NoiseError("the kicked run and its twin must have the same edge streams")
    times, delays = [], []
    for mine, other in zip(kicked, twin):
        mine, other = np.asarray(mine, dtype=float), np.asarray(other, dtype=float)
        n = min(len(mine), len(other))
        difference = mine[:n] - other[:n]
        if n == 0 or np.any(np.abs(difference) > period / 4):
            raise NoiseError("kicked and twin edges do not pair up; a kick is too large")
        times.append(other[:n])
        delays.append(difference)
    times, delays = np.concatenate(times), np.concatenate(delays)
    bounds = list(kicks) + [np.inf]
    shifts = []
    for k, kick in enumerate(kicks):
        before_start = kicks[k - 1] + settle * period if k > 0 else kick - 2 * period
        before = delays[(times > before_start) & (times < kick - guard * period)]
        after = delays[(times > kick + settle * period) & (times < bounds[k + 1] - guard * period)]
        if len(before) < 2 or len(after) < 2:
            raise NoiseError(f"kick {k} at {kick:.4g} s has too few edges around it")
        shifts.append(np.mean(after) - np.mean(before))
    return np.array(shifts)


def kick_phases(rises, kicks, period):
    """Phase (0 to 1) of each kick after the last rising edge of the kicked node before it."""
    rises = np.asarray(rises, dtype=float)
    phases = []
    for kick in kicks:
        earlier = rises[rises <= kick]
        if len(earlier) == 0:
            raise NoiseError(f"no rising edge before the kick at {kick:.4g} s")
        phases.append(((kick - earlier[-1]) / period) % 1.0)
    return np.array(phases)


def isf_at(phases, values, points):
    """Periodic linear interpolation of measured sensitivities at the phases points (0 to 1)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(phases) < 4 or phases.shape != values.shape:
        raise NoiseError("need four or more kicks with one shift each")
    order = np.argsort(phases)
    return np.interp(np.asarray(points, dtype=float), phases[order], values[order], period=1.0)


# ngspice noise output

def read_noise(path, names):
    """Columns of a wrdata file of noise densities (V/rtHz): 'freq' and each of names as V^2/Hz."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no noise output {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except (ValueError, UserWarning) as exc:
        raise NoiseError(f"{path}: unreadable noise output ({exc})") from exc
    if data.shape[1] != 2 * len(names) or len(data) < 2:
        raise NoiseError(f"{path}: {data.shape[1]} columns of {len(data)} rows, "
                         f"expected {2 * len(names)} columns")
    freq = data[:, 0]
    if not (np.all(np.isfinite(data)) and np.all(freq > 0) and np.all(np.diff(freq) > 0)):
        raise NoiseError(f"{path}: frequencies or densities are not finite and rising")
    if np.any(data[:, 1::2] < 0):
        raise NoiseError(f"{path}: negative noise density")
    out = {"freq": freq}
    for i, n in enumerate(names):
        out[n] = data[:, 2 * i + 1] ** 2
    return out


def subckt_devices(netlist, name):
    """Instance names of the transistors (OSDI, names starting with N) in one subcircuit."""
    inside, devices = False, []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "Nn":
            devices.append(words[0].lower())
    if not devices:
        raise NoiseError(f"no transistors of subcircuit {name} in {netlist}")
    return devices


# decks

def bit_sources(c, names, value):
    """Control inputs driven as the logic does, through a kit inverter, value's bits MSB first."""
    lines = []
    for k, name in enumerate(names):
        bit = (value >> (len(names) - 1 - k)) & 1
        lines.append(f"V{name}_in {name}_a 0 {'0' if bit else '{vdd}'}\n"
                     f"R{name}_in {name}_a {name}_i 1k\n"
                     f"x{name} 0 vdd {name}_i {name} INVx1_ASAP7_75t_R")
    return "\n".join(lines)


def kick_charges(count):
    """Kicks alternate in sign so that their shifts do not add up. A supply ripple that both runs
    share moves an edge by an amount that grows with how far it has been shifted, so a large
    accumulated shift would leak the ripple into each kick's figure."""
    return KICK_CHARGE * (-1.0) ** np.arange(count)


def kick_deck(c, fit, kicks, tstop, step):
    """The oscillator chain at the lock point with the filter as vtune's source. Kick k goes to
    ring node k mod 3; kicks is empty for the unkicked twin."""
    sources = []
    for n, (label, _, net) in enumerate(RING_NODES):
        pulses = ["0 0"]
        for t, q in zip(kicks[n::len(RING_NODES)], kick_charges(len(kicks))[n::len(RING_NODES)]):
            pulses += [f"{t:.7e} 0", f"{t + KICK_WIDTH / 2:.7e} {2 * q / KICK_WIDTH:.5e}",
                       f"{t + KICK_WIDTH:.7e} 0"]
        sources.append(f"Ikick_{label} 0 {net} pwl({' '.join(pulses)})" if len(kicks)
                       else f"Ikick_{label} 0 {net} 0")
    kick = "\n".join(sources)
    name = "kicks" if len(kicks) else "twin"
    body = f"""
Vdd vdd 0 pwl(0 0 0.5n {{vdd}})
Vpd pd_a 0 0
Rpd pd_a pd_i 1k
xpd 0 vdd pd_i pd_n INVx1_ASAP7_75t_R
{bit_sources(c, ("band3", "band2", "band1", "band0"), fit["band"])}

* vc1 held at the lock point, as C1 holds it in lock
Vc1 vc1 0 {fit["v_lock"]:.5f}
xf vctrl vc1 vtune 0 loop_filter
xbias vdd 0 pd_n nbias pbias cgm_bias
xreg vdd 0 vtune vreg nbias pd_n regulator
Vring vreg vreg_ring 0
Vlsr vreg vreg_ls 0
xring vreg_ring 0 band3 band2 band1 band0 ph ring
xls vreg_ls vdd 0 ph ck level_shifter
xbuf vdd 0 ck clk_out ck6 outbuf
Cclk clk_out 0 {{10f*cspread}}
Cck6 ck6 0 {{1.5f*cspread}}

* charge kicks into the ring's nodes in turn
{kick}

.options method=trap
.tran {step:.4e} {tstop:.6e} 0 {step:.4e}
.control
run
rusage time
wrdata {name}.txt v(ph) v(xring.n1) v(xring.n2) v(vreg) i(Vring) i(Vlsr)
.endc
"""
    return spicerun.deck(f"ring impulse sensitivity, {'charge kicks' if len(kicks) else 'unkicked twin'}",
                         body, c)


def stage_deck(c, fit, bias, devices):
    """One ring stage, its input and output held at each bias point in turn; the current into
    the held output is its drain noise."""
    bits = [(fit["band"] >> b) & 1 for b in (3, 2, 1, 0)]
    on = " ".join("vdd" if b else "0" for b in bits)
    off = " ".join("0" if b else "vreg" for b in bits)
    vin, vout, vreg = bias[0]
    lines = ["Vdd vdd 0 {vdd}", "Vac ac 0 dc 0 ac 1", "Rac ac 0 1k noisy=0",
             f"Vreg vreg 0 {vreg:.6f}", f"Vin in 0 {vin:.6f}", f"Vout hold 0 {vout:.6f}",
             "Vsense hold out 0", "Hsense h 0 Vsense 1",
             f"x0 vreg 0 in out {on} {off} ring_stage"]
    vectors = " ".join(f"onoise_n.x0.{d}" for d in devices)
    runs = []
    for j, (vin, vout, vreg) in enumerate(bias):
        runs.append(f"alter Vreg dc={vreg:.6f}\nalter Vin dc={vin:.6f}\nalter Vout dc={vout:.6f}\n"
                    f"noise v(h) Vac dec 10 {F_LOW / 10:.4g} {WHITE_AT:.4g} 1\n"
                    f"setplot noise1\nwrdata stage{j}.txt onoise_spectrum {vectors}\ndestroy all")
    body = "\n".join(lines) + "\n.control\noption sparse\n" + "\n".join(runs) + "\n.endc\n"
    return spicerun.deck("ring stage drain noise at the cycle's bias points", body, c)


def pump_deck(c, fit, top):
    body = f"""
Vdd vdd 0 {{vdd}}
Vpd pd_n 0 {{vdd}}
Vac ac 0 dc 0 ac 1
Rac ac 0 1k noisy=0
xbias vdd 0 pd_n nbias pbias cgm_bias
xiu vdd 0 pd_n nbias iu pump_bias
{bit_sources(c, ("pc6", "pc5", "pc4", "pc3", "pc2", "pc1", "pc0"), fit["code"])}
* both halves on, as during the reset pulse
Vup up 0 {{vdd}}
Vupb upb 0 0
Vdn dn 0 {{vdd}}
Vdnb dnb 0 0
xcp vdd 0 up upb dn dnb pc6 pc5 pc4 pc3 pc2 pc1 pc0 iu vctrl pd_n chargepump
Vhold hold 0 {fit["v_lock"]:.5f}
Vsense hold vctrl 0
Hsense h 0 Vsense 1
.options itl1=500
.control
option sparse
noise v(h) Vac dec 10 100 {top:.4g}
setplot noise1
wrdata pump.txt onoise_spectrum
.endc
"""
    return spicerun.deck("charge pump output noise, both halves on", body, c)


def filter_deck(c, fit):
    # the pump is open between its pulses, so only a noiseless bias path holds vctrl
    body = f"""
Vb vb 0 dc {fit["v_lock"]:.5f} ac 1
Rb vb vctrl 1e12 noisy=0
xf vctrl vc1 vtune 0 loop_filter
.control
option sparse
noise v(vtune) Vb dec 10 {F_LOW / 10:.4g} {F_HIGH * 10:.4g} 1
setplot noise1
wrdata filter.txt onoise_spectrum onoise_r.xf.r1 onoise_r.xf.r2
.endc
"""
    return spicerun.deck("loop filter resistor noise at vtune", body, c)


def regulator_deck(c, fit, rload):
    body = f"""
Vdd vdd 0 {{vdd}}
Vpd pd_n 0 {{vdd}}
Vtune vtune 0 dc {fit["v_lock"]:.5f} ac 1
xbias vdd 0 pd_n nbias pbias cgm_bias
xreg vdd 0 vtune vreg nbias pd_n regulator
* the ring and shifter as their mean current at 6.0 GHz, a load and not a noise source
Rload vreg 0 {rload:.6g} noisy=0
.control
option sparse
noise v(vreg) Vtune dec 10 {F_LOW / 10:.4g} {F_HIGH * 10:.4g}
setplot noise1
wrdata regulator.txt onoise_spectrum
.endc
"""
    return spicerun.deck("regulator output noise with the ring's load", body, c)


# runs

def drop_runts(rises, falls, gap):
    """Rising and falling crossings without the pairs less than gap apart, which a kick landing on
    a node's own transition can add; the last crossing of such an edge is kept."""
    events = sorted([(t, 1) for t in rises] + [(t, -1) for t in falls])
    kept = []
    for event in events:
        if kept and kept[-1][1] != event[1] and event[0] - kept[-1][0] < gap:
            kept.pop()
        else:
            kept.append(event)
    return (np.array([t for t, kind in kept if kind > 0]),
            np.array([t for t, kind in kept if kind < 0]))


def edge_streams(wave, level, start, gap=0.0):
    streams = []
    try:
        for node in ("ph", "n1", "n2"):
            rises = crossings(wave["time"], wave[node], level, "rise")
            falls = crossings(wave["time"], wave[node], level, "fall")
            for edges in drop_runts(rises, falls, gap):
                streams.append(edges[edges > start])
    except MeasureError as exc:
        raise NoiseError(f"kick run: {exc}") from exc
    return streams


def kick_run(c, fit, folder, log, count=KICKS, offset=0.0):
    fout = fit["ratio"] * FREF
    period = 1 / fout
    # the rising edges of ph, n2 and n1 are about a third of a cycle apart, so each node's kicks
    # step through its own cycle by the golden ratio; offset (cycles) moves every kick alike
    nodes = len(RING_NODES)
    kicks = np.array([WARMUP + (k * KICK_SPACING + ((k // nodes) * 0.6180339887 + offset
                                                    + (k % nodes) * 2 / 3) % 1) * period
                      for k in range(count)])
    tstop = kicks[-1] + (KICK_SPACING + 1) * period
    step = period / STEPS_PER_CYCLE
    names = ["ph", "n1", "n2", "vreg", "iring", "ils"]
    waves = {}
    for name, times in (("twin", []), ("kicks", kicks)):
        spicerun.run(kick_deck(c, fit, times, tstop, step), name, folder)
        waves[name] = spicerun.read_wrdata(folder / f"{name}.txt", names)
        spicerun.reached_end(waves[name]["time"], tstop)
    twin = waves["twin"]
    t = twin["time"]
    vreg = float(np.mean(twin["vreg"][t > WARMUP / 2]))
    start = WARMUP / 2
    twin_streams = edge_streams(twin, vreg / 2, start, period / 8)
    kicked_streams = edge_streams(waves["kicks"], vreg / 2, start, period / 8)
    rises = twin_streams[0]
    # a ring a few percent slow has fewer edges than the kicks' nominal span, so only a ring at
    # half speed or less is refused here; the frequency check below is the tight one
    if len(rises) < count * KICK_SPACING / 2:
        raise NoiseError(f"kick run: {len(rises)} rising edges at ph, the ring is not oscillating")
    measured = float((len(rises) - 1) / (rises[-1] - rises[0]))
    if abs(measured / fout - 1) > 0.1:
        raise NoiseError(f"kick run: the ring runs at {measured / 1e9:.3f} GHz, not near "
                         f"{fout / 1e9:.2f} GHz; band or v_lock is wrong")
    centres = kicks + KICK_WIDTH / 2
    shifts = kick_shifts(kicked_streams, twin_streams, centres, 1 / measured)

    # per node: kick phases after its own rising edge, and bias points over its own last cycle
    # in the twin, so that its sensitivity and its stage's noise are taken at the same instant
    points = np.arange(BIAS_POINTS) / BIAS_POINTS
    nodes = []
    for n, (label, driver, _) in enumerate(RING_NODES):
        mine = slice(n, None, len(RING_NODES))
        phases = kick_phases(kicked_streams[2 * n], centres[mine], 1 / measured)
        own = twin_streams[2 * n]
        when = own[-2] + points * (own[-1] - own[-2])
        bias = [(float(np.interp(x, t, twin[driver])), float(np.interp(x, t, twin[label])),
                 float(np.interp(x, t, twin["vreg"]))) for x in when]
        nodes.append({"node": label, "phases": phases,
                      "sensitivity": shifts[mine] / kick_charges(count)[mine],
                      "bias": bias})
    first, last = rises[-2], rises[-1]
    window = (t >= first) & (t <= last)
    current = float(np.trapezoid(twin["iring"][window] + twin["ils"][window], t[window])
                    / (last - first))
    if not current > 0:
        raise NoiseError(f"kick run: ring and shifter current {current:.3g} A is not positive")
    periods = np.diff(rises[rises > WARMUP])
    log.append(f"kick run: ring at {measured / 1e9:.4f} GHz (band {fit['band']}, vc1 "
               f"{fit['v_lock']:.4f} V, vreg {vreg:.4f} V), {count} kicks of "
               f"+-{KICK_CHARGE * 1e18:.0f} aC over its three nodes against an unkicked twin, "
               f"{STEPS_PER_CYCLE} trap steps a cycle")
    log.append(f"kick run: edge shift per kick {1e15 * shifts.min():.0f} to {1e15 * shifts.max():.0f} fs; "
               f"the twin's periods span {1e12 * periods.min():.2f} to {1e12 * periods.max():.2f} ps "
               f"with no noise; ring and shifter draw {1e6 * current:.1f} uA from vreg")
    return {"freq": measured, "nodes": nodes, "points": points, "vreg": vreg, "current": current,
            "period_spread": float(periods.max() - periods.min())}


def ring_source(c, fit, kick, folder, log):
    devices = subckt_devices(c["netlist"], "ring_stage")
    bias = [b for node in kick["nodes"] for b in node["bias"]]
    spicerun.run(stage_deck(c, fit, bias, devices), "stages", folder)
    s_free = np.zeros(len(OFFSETS))
    s_white = np.zeros(len(OFFSETS))
    j = 0
    for node in kick["nodes"]:
        white, flicker = {d: [] for d in devices}, {d: [] for d in devices}
        for _ in node["bias"]:
            data = read_noise(folder / f"stage{j}.txt", ["total"] + devices)
            parts = sum(data[d] for d in devices)
            if np.max(np.abs(parts / data["total"] - 1)) > 0.02:
                raise NoiseError(f"stage{j}: device densities do not add up to the total")
            f = data["freq"]
            if f[0] > F_LOW * 1.001 or f[-1] < WHITE_AT * 0.999:
                raise NoiseError(f"stage{j}: noise run does not span {F_LOW:.3g} to {WHITE_AT:.3g} Hz")
            for d in devices:
                w = float(np.interp(np.log(WHITE_AT), np.log(f), data[d]))
                white[d].append(w)
                flicker[d].append(np.maximum(np.interp(np.log(OFFSETS), np.log(f), data[d]) - w, 0))
            j += 1
        h = isf_at(node["phases"], node["sensitivity"], kick["points"])
        s_free = s_free + ring_density(OFFSETS, h, white, flicker, fit["ratio"] * FREF, stages=1)
        s_white = s_white + ring_density(OFFSETS, h, white, {}, fit["ratio"] * FREF, stages=1)
        total_white = sum(np.array(v) for v in white.values())
        log.append(f"ring node {node['node']}: ISF rms {np.sqrt(np.mean(h ** 2)):.4g} s/C, mean "
                   f"{np.mean(h):.4g} s/C from {len(node['phases'])} kicks; its stage's drain noise "
                   f"{np.sqrt(total_white.min()) * 1e12:.2f} to {np.sqrt(total_white.max()) * 1e12:.2f} "
                   f"pA/rtHz white over {len(h)} bias points")
    return s_free, s_white


# operating point kept beside a budget's runs

CORNER_KEYS = ("name", "process", "vdd", "temp", "rspread", "cspread", "cwire")
FIT_KEYS = ("law", "v_lock", "code", "ratio", "tau", "iu", "filter", "rspread", "cspread", "band", "reset_s")


def save_operating_point(c, fit, folder):
    """The corner's settings, its header and netlist, and the fit, copied into folder, so that
    the ring's sensitivity can be taken again later at exactly this operating point."""
    folder = Path(folder)
    for key in ("header", "netlist"):
        shutil.copyfile(c[key], folder / f"corner_{key}.sp")
    # signoff points ngspice at its start-up file (OSDI library, one thread) through this variable
    init = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if os.environ.get("SPICE_USERINIT_DIR") and init.is_file():
        (folder / "spiceinit").mkdir(exist_ok=True)
        shutil.copyfile(init, folder / "spiceinit" / ".spiceinit")
    point = {"corner": {k: c[k] for k in CORNER_KEYS}, "fit": {k: fit[k] for k in FIT_KEYS}}
    (folder / "operating_point.json").write_text(json.dumps(point, indent=1, default=float))


def load_operating_point(folder):
    """(c, fit) from a folder that save_operating_point wrote; c["dir"] is that folder."""
    folder = Path(folder)
    path = folder / "operating_point.json"
    if not path.is_file():
        raise NoiseError(f"no operating point in {folder}; run the model bench at the corner first")
    try:
        point = json.loads(path.read_text())
        c = {k: point["corner"][k] for k in CORNER_KEYS}
        fit = {k: point["fit"][k] for k in FIT_KEYS}
        numbers = [c[k] for k in CORNER_KEYS[2:]] + [fit[k] for k in ("v_lock", "tau", "iu", "reset_s")]
        numbers += list(fit["law"].values()) + list(fit["filter"].values())
    except (ValueError, KeyError, TypeError, AttributeError) as exc:
        raise NoiseError(f"{path}: unreadable operating point ({exc})") from exc
    if not all(isinstance(x, (int, float)) and np.isfinite(x) for x in numbers):
        raise NoiseError(f"{path}: a setting of the corner or the fit is not a finite number")
    if not all(isinstance(fit[k], int) and fit[k] >= 0 for k in ("band", "code", "ratio")):
        raise NoiseError(f"{path}: band, code and ratio must be whole numbers")
    for key in ("header", "netlist"):
        c[key] = folder / f"corner_{key}.sp"
        if not c[key].is_file():
            raise NoiseError(f"no {key} copy {c[key]}")
    c["init"] = folder / "spiceinit"
    if not (c["init"] / ".spiceinit").is_file():
        raise NoiseError(f"no copy of ngspice's start-up file in {c['init']}")
    c["dir"] = folder
    return c, fit


def budget(c, folder, fit):
    """Jitter budget at the corner c (spicerun.corner()) from the fit at 6.0 GHz; runs its own
    decks in folder. Returns rj_ps, by_source (ps), density (offsets and S_phi by source),
    cpu_s and log."""
    began = clock.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for key in FIT_KEYS:
        if key not in fit:
            raise NoiseError(f"the fit carries no {key}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    save_operating_point(c, fit, folder)
    fout = fit["ratio"] * FREF
    log = [f"noise budget at {c['name']}, {fout / 1e9:.2f} GHz (K = {fit['ratio']}), "
           f"code {fit['code']}: every jitter figure is an estimate",
           "reference: ideal, no phase noise"]

    filt = fit["filter"]
    ref_gain, vco_gain, kvco, icp = shaping(OFFSETS, fit, filt)
    fc, pm = linear.crossover(icp, kvco, fit["ratio"], filt, fit["tau"])
    log.append(f"loop: Kvco {kvco / 1e9:.2f} GHz/V at {fit['v_lock']:.4f} V, Icp {icp * 1e6:.1f} uA, "
               f"tau {fit['tau'] * 1e12:.0f} ps, fc {fc / 1e6:.2f} MHz, margin {pm:.1f} deg")
    density = {}

    kick = kick_run(c, fit, folder, log)
    s_free, s_white = ring_source(c, fit, kick, folder, log)
    density["ring"] = s_free * vco_gain
    log.append(f"ring: white noise alone gives {1e12 * rms_jitter(OFFSETS, s_white * vco_gain, fout):.3f} ps "
               f"rms (estimate), the rest is flicker")

    rload = kick["vreg"] / kick["current"]
    spicerun.run(regulator_deck(c, fit, rload), "regulator", folder)
    reg = read_noise(folder / "regulator.txt", ["vreg"])
    s_vreg = np.exp(np.interp(np.log(OFFSETS), np.log(reg["freq"]), np.log(reg["vreg"])))
    density["regulator"] = kvco ** 2 * s_vreg / OFFSETS ** 2 * vco_gain
    log.append(f"regulator: {np.sqrt(np.interp(1e6, OFFSETS, s_vreg)) * 1e9:.2f} nV/rtHz at vreg "
               f"at 1 MHz with a {rload / 1e3:.2f} kOhm load")

    spicerun.run(filter_deck(c, fit), "filter", folder)
    filt_noise = read_noise(folder / "filter.txt", ["total", "r1", "r2"])
    pole = 1 / np.abs(1 + 2j * np.pi * OFFSETS * fit["tau"]) ** 2
    for name in ("r1", "r2"):
        s_v = np.exp(np.interp(np.log(OFFSETS), np.log(filt_noise["freq"]), np.log(filt_noise[name])))
        density[name] = kvco ** 2 * s_v * pole / OFFSETS ** 2 * vco_gain
        log.append(f"{name.upper()}: {np.sqrt(np.interp(1e6, OFFSETS, s_v)) * 1e9:.2f} nV/rtHz at "
                   f"vtune at 1 MHz")

    top = 1.5 * (int(np.ceil(6 / (fit["reset_s"] * FREF))) + 2) * FREF
    spicerun.run(pump_deck(c, fit, top), "pump", folder)
    pump = read_noise(folder / "pump.txt", ["i"])
    s_i = gated(OFFSETS, pump["freq"], pump["i"], FREF, fit["reset_s"])
    density["pump"] = s_i * (2 * np.pi / icp) ** 2 * ref_gain
    log.append(f"pump: {np.sqrt(np.interp(1e6, pump['freq'], pump['i'])) * 1e12:.2f} pA/rtHz at "
               f"1 MHz with both halves on, gated by the {fit['reset_s'] * 1e12:.1f} ps reset pulse")

    density["divider_pfd"] = 2 * 10 ** (DIVIDER_PFD_FLOOR / 10) * ref_gain
    log.append(f"divider and PFD: not simulated; a stated floor of {DIVIDER_PFD_FLOOR:.0f} dBc/Hz "
               f"at the PFD input")
    log.append("level shifter and output buffer: not included")

    by_source = {name: 1e12 * rms_jitter(OFFSETS, density[name], fout) for name in SOURCES}
    total = float(np.sqrt(sum(v ** 2 for v in by_source.values())))
    for name in SOURCES:
        log.append(f"estimate {LABELS[name]}: {by_source[name]:.3f} ps rms")
    log.append(f"estimate total: {total:.3f} ps rms, {F_LOW / 1e3:.0f} kHz to {F_HIGH / 1e6:.0f} MHz")
    cpu = (clock.process_time() - began
           + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - children)
    log.append(f"noise budget: {cpu:.1f} s cpu")
    return {"rj_ps": total, "by_source": by_source, "offsets": OFFSETS, "density": density,
            "corner": c["name"], "fout": fout, "cpu_s": cpu, "log": log}


def plot(result, png_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = result["offsets"]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    total = np.zeros_like(f)
    for name in SOURCES:
        s = result["density"][name]
        total = total + s
        ax.semilogx(f, dbc(s), label=f"{LABELS[name]}, {result['by_source'][name]:.2f} ps")
    ax.semilogx(f, dbc(total), "k", linewidth=2, label=f"total, {result['rj_ps']:.2f} ps")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Phase noise at {result['fout'] / 1e9:.1f} GHz by source, {result['corner']}\n"
                 f"estimate from transistor .noise and ISF, rms jitter {result['rj_ps']:.2f} ps")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(png_path)
    plt.close(fig)


# kick count study

def ring_share(folder, out, count, offset=0.0):
    """The ring's share of the jitter (ps, estimate) at the operating point kept in folder, from
    count kicks, its runs in out. The CPU time counts this process and its ngspice runs, so a job
    must have its worker process to itself."""
    began = clock.process_time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    c, fit = load_operating_point(folder)
    os.environ["SPICE_USERINIT_DIR"] = str(c["init"].resolve())
    log = []
    kick = kick_run(c, fit, out, log, count, offset)
    s_free, _ = ring_source(c, fit, kick, out, log)
    _, vco_gain, _, _ = shaping(OFFSETS, fit, fit["filter"])
    ring_ps = 1e12 * rms_jitter(OFFSETS, s_free * vco_gain, fit["ratio"] * FREF)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (clock.process_time() - began + after.ru_utime + after.ru_stime
           - before.ru_utime - before.ru_stime)
    return {"corner": c["name"], "count": count, "offset": offset, "ring_ps": ring_ps,
            "isf_rms": [float(np.sqrt(np.mean(node["sensitivity"] ** 2))) for node in kick["nodes"]],
            "freq": kick["freq"], "cpu_s": cpu, "log": log}


def enough_kicks(shares, limit=0.05):
    """The smallest count N whose doubled count moves the ring's share by under limit at every
    corner, or None. shares: {corner: {count: ring share}}."""
    if not shares:
        raise NoiseError("no ring shares to compare")
    counts = None
    for corner, by_count in shares.items():
        values = list(by_count.values())
        if not all(isinstance(v, (int, float)) and np.isfinite(v) and v > 0 for v in values):
            raise NoiseError(f"{corner}: a ring share is not a positive number")
        counts = set(by_count) if counts is None else counts & set(by_count)
    for count in sorted(counts):
        if 2 * count in counts and all(abs(by_count[2 * count] / by_count[count] - 1) < limit
                                       for by_count in shares.values()):
            return count
    return None


def kick_study(folders, counts, out, offsets=(0.0,)):
    """The ring's share from every count of kicks at the operating point of every folder, run
    side by side on the cores this process may use. Returns the results, the table and the
    count found enough (or None)."""
    from concurrent.futures import ProcessPoolExecutor

    out = Path(out)
    corners = [load_operating_point(folder)[0]["name"] for folder in folders]
    if len(set(corners)) < len(corners):
        raise NoiseError(f"two operating points of one corner: {corners}")
    if any(n < 6 or n % len(RING_NODES) for n in counts):
        raise NoiseError(f"kick counts {counts}: each must be a multiple of {len(RING_NODES)}, 6 or more")
    jobs = [(folder, out / (f"{corner}-{n}" + (f"-{offset:g}" if offset else "")), n, offset)
            for n in sorted(set(counts), reverse=True) for offset in offsets
            for folder, corner in zip(folders, corners)]
    with ProcessPoolExecutor(spicerun.workers(len(jobs))) as pool:
        results = list(pool.map(ring_share, *zip(*jobs)))

    lines = ["corner  kicks  offset  ring ps  doubled from  isf rms ph n1 n2 (ks/C)  ring GHz  cpu s"]
    shares = {}
    for corner in corners:
        mine = sorted((r for r in results if r["corner"] == corner), key=lambda r: (r["offset"], r["count"]))
        for r in mine:
            half = [x for x in mine if x["offset"] == r["offset"] and 2 * x["count"] == r["count"]]
            moved = f"{100 * (r['ring_ps'] / half[0]['ring_ps'] - 1):+6.1f}%" if half else "      "
            lines.append(f"{corner:6s} {r['count']:6d} {r['offset']:7.3f} {r['ring_ps']:8.3f}  {moved:>12s}  "
                         + " ".join(f"{1e-3 * v:6.2f}" for v in r["isf_rms"])
                         + f"{'':6s} {r['freq'] / 1e9:8.4f} {r['cpu_s']:6.1f}")
            if r["offset"] == offsets[0]:
                shares.setdefault(corner, {})[r["count"]] = r["ring_ps"]
    found = enough_kicks(shares)
    lines.append(f"enough kicks (doubling moves the ring's share by under 5% at {', '.join(corners)}): "
                 + (str(found) if found else "none of the counts run"))
    lines.append(f"cpu s in all: {sum(r['cpu_s'] for r in results):.0f}; every figure is an estimate")
    return results, lines, found


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="the ring's share of the jitter against the kick count")
    parser.add_argument("folders", nargs="+", type=Path,
                        help="noise folders of model bench runs, which keep the corner and its fit")
    parser.add_argument("--kicks", nargs="+", type=int, required=True)
    parser.add_argument("--offsets", nargs="+", type=float, default=[0.0])
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        results, lines, _ = kick_study(args.folders, args.kicks, args.out, args.offsets)
    except (NoiseError, spicerun.SimulationError, MeasureError) as exc:
        print(f"isf kicks: {exc}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "kicks.txt").write_text("\n".join(lines) + "\n")
    (args.out / "kicks.json").write_text(json.dumps(
        [{k: v for k, v in r.items() if k != "log"} for r in results], indent=1, default=float))
    for r in results:
        for line in r["log"]:
            print(f"{r['corner']} {r['count']}: {line}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
