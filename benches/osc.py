#!/usr/bin/env python3
"""Oscillator bench: regulator, ring, level shifter and output buffer in a chain, with the
prescaler as the buffer's load. Prints the tuning figures.

Two runs step the band bits through kit inverters with the control held at one window end; each
run starts at one of the control's extremes. Two more give the lowest and the highest band a 10 mV
step on vtune. At the ss corner another run holds band 15 at the window's low end and band 0 at
the floor at -40 C. OSC_SWEEP=full runs every band on its own at seven control levels instead, and
OSC_SWEEP=mismatch runs the reach and the floor over seeded regulator offsets.
"""

import csv
import math
import os
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import spicerun
from measure import MeasureError, crossings
from osc_regulator import regulator_mismatch
from osc_measure import (cycle_mean, cycle_ripple, farthest, full_swing_edges, kvco, lowest_ghz,
                         overlap_pct, segment_ns, segments, step_figures)

BANDS = 16
WINDOW = [0.42, 0.50, 0.58, 0.66, 0.74]
LEVELS = [0.0] + WINDOW + [1.0]
# (length, settling) ns of each step of the full sweep. The first holds the control at 0 V while
# the supply and the regulator start (vreg still rose until 5 ns at ss_cold). The second leaves the
# floor, whose comparator hands the follower's input back to vtune in about 4 ns at tt (it drives
# the 512-fin input switches from a 4 uA tail). The rest step vtune by 0.08 vdd through R2; at
# ss_cold the floor sits at the low tap, so the handover comes at the 0.50 vdd step and took about
# 2 ns there. Each step then holds at least 4 cycles of band 0 at its level at ss_cold (1.19 GHz at
# the low tap), so that the frequency reads 4 whole cycles or more
STEP_TIMES_NS = [(10.0, 6.0), (10.0, 6.0)] + [(5.0, 2.5)] * len(WINDOW)
EDGE_PS = 50.0
STEPS_PER_CYCLE = 50
TOP_GHZ = 12.5


CHAIN = """xbias vdd 0 pd_n nbias pbias cgm_bias
xreg vdd 0 vtune vreg nbias pd_n regulator
xring vreg 0 band3 band2 band1 band0 ph ring
xls vreg vdd 0 ph ck level_shifter
xbuf vdd 0 ck clk_out ck6 outbuf
Cclk clk_out 0 {10f*cspread}
* the prescaler loads ck6; its own output sees the counters' clock input
xpsc vdd 0 ck6 0 pre prescaler
Cpre pre 0 {1f*cspread}"""

def schedule():
    """Start and end (s) of each control step."""
    starts, ends, t = [], [], 0.0
    for length, _ in STEP_TIMES_NS:
        starts.append(t)
        ends.append(t + length * 1e-9)
        t += length * 1e-9
    return starts, ends


def staircase(vdd, starts):
    points = []
    for k, level in enumerate(LEVELS):
        v = level * vdd
        if k == 0:
            points.append((0.0, v))
        else:
            points.append((starts[k], points[-1][1]))
            points.append((starts[k] + EDGE_PS * 1e-12, v))
    return " ".join(f"{t:.5g} {v:.5g}" for t, v in points)


def band_deck(band, c, tstop, tmax):
    starts, _ = schedule()
    bits = [(band >> b) & 1 for b in (3, 2, 1, 0)]
    drives = []
    for name, bit in zip(("band3", "band2", "band1", "band0"), bits):
        # a kit inverter drives each control; its input is the complement
        level = "0" if bit else "{vdd}"
        drives.append(f"V{name}_in {name}_a 0 {level}\n"
                      f"R{name}_in {name}_a {name}_i 1k\n"
                      f"x{name} 0 vdd {name}_i {name} INVx1_ASAP7_75t_R")
    body = f"""
Vdd vdd 0 pwl(0 0 0.5n {{vdd}})
Vpd pd_a 0 pwl(0 {{vdd}} 0.5n {{vdd}} 1n 0)
Rpd pd_a pd_i 1k
xpd 0 vdd pd_i pd_n INVx1_ASAP7_75t_R
{chr(10).join(drives)}

* control through the filter's R2
Vtune vt 0 pwl({staircase(c['vdd'], starts)})
Rtune vt vtune {{800*rspread}}

{CHAIN}

.options method=trap
.tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}
.control
run
wrdata band{band}.txt v(clk_out) v(vreg)
.endc
"""
    return spicerun.deck(f"osc band {band}", body, c)


def run_band(band, c, fmax=TOP_GHZ * 1e9):
    """Frequencies, duties and mean vreg of one band at each control level; fmax bounds the
    band's frequency and sets the time step."""
    starts, ends = schedule()
    tstop = ends[-1]
    folder = c["dir"] / f"band{band}"
    tmax = 1 / (STEPS_PER_CYCLE * fmax)

    def attempt(step):
        spicerun.run(band_deck(band, c, tstop, step), f"band{band}", folder)
        wave = spicerun.read_wrdata(folder / f"band{band}.txt", ["clk_out", "vreg"])
        spicerun.reached_end(wave["time"], tstop)
        return wave

    # band 1 at ff stopped with "timestep too small" at the top clamp's step at a 3.0 ps cap;
    # such a run is repeated once at two thirds of the cap
    wave, _, _ = spicerun.run_steps(attempt, folder / f"band{band}.log", (tmax, tmax * 2 / 3),
                                    lambda text: print(text, file=sys.stderr, flush=True))
    settle = [settle_ns * 1e-9 for _, settle_ns in STEP_TIMES_NS]
    freqs, duties, vregs = [], [], []
    for k in range(len(LEVELS)):
        (i, j), = segments(wave["time"], [starts[k]], [ends[k]], settle[k])
        f, d = step_figures(wave["time"], wave["clk_out"], c["vdd"] / 2, [(i, j)])
        freqs.append(f[0])
        duties.append(d[0])
        vregs.append(float(np.mean(wave["vreg"][i:j])))
    if max(freqs) > fmax:
        raise spicerun.SimulationError(f"band {band} ran at {max(freqs) / 1e9:.2f} GHz, above the "
                                       f"{fmax / 1e9:.2f} GHz that its time step allows")
    return np.array(freqs), np.array(duties), np.array(vregs)


def run_all(c):
    """Every band, fastest first; each band's time step follows the fastest frequency of the
    band above it, which bounds its own."""
    results = {}
    with ThreadPoolExecutor(spicerun.workers(2)) as pool:
        pending = {pool.submit(run_band, b, c): b for b in (BANDS - 1, BANDS - 2)}
        following = BANDS - 3
        while pending:
            done = next(iter(as_completed(pending)))
            band = pending.pop(done)
            results[band] = done.result()
            if following >= 0:
                above = [results[b][0].max() for b in results if b > following]
                pending[pool.submit(run_band, following, c, min(above) * 1.02)] = following
                following -= 1
    return [results[b] for b in range(BANDS)]


# one-run sweeps: (band, control as a share of vdd, length ns, settling ns) a step
DRIVER = "INVx1_ASAP7_75t_R"
EDGE_PS_BAND = 20.0
LOW_STEP = 3e-12
HIGH_STEP = 2e-12

# A step settles for a time set by vreg, then holds PERIODS of the band's slowest period, taken from
# a stated lower bound of its frequency at that control level: band 0's and band 15's bounds, the
# bands between on a straight line. The window bounds lie about 20 % under the slowest band seen on
# the osc grid (tt, ss and ff at -40 and 125 C, 0.665 and 0.735 V). The floor's bound is ring_floor's
# limit, so a floor below it still shows its edges and fails that row.
LOWEST_GHZ = {0.0: (1.0, 1.0), 0.42: (1.0, 1.8), 0.74: (3.0, 5.6), 1.0: (3.0, 5.6)}
PERIODS = 4
COLD_PERIODS = 5


def held(band, level, settle, periods=PERIODS):
    """A step of band at level that settles for settle ns and then holds periods of its bound."""
    bound = lowest_ghz(band, level, LOWEST_GHZ, BANDS)
    return (band, level, math.ceil(100 * segment_ns(periods, settle, bound)) / 100, settle)


# vreg comes down only as fast as the ring drains it, so the heaviest band takes the start-up and
# the floor comes last. At ss and -40 C vreg overshoots to 0.36 V at power-up and is back within
# 1 mV of vtune only after 5 ns, so the first step of each run settles that long.
START_NS = 5.0
LOW_STEPS = ([held(15, 0.42, START_NS)] + [held(b, 0.42, 0.35) for b in range(14, -1, -1)]
             + [held(0, 0.0, 2.0)])
HIGH_STEPS = [held(15, 1.0, START_NS), held(15, 0.74, 0.5)] + [held(b, 0.74, 0.3) for b in range(14, -1, -1)]
COLD_TEMP = -40.0
COLD_STEPS = [held(15, 0.42, START_NS), held(0, 0.0, 3.0, COLD_PERIODS)]
COLD_EDGES = 4


# a 10 mV vtune step at each end of the range, read from 2 ns to at least 4.5 ns later for a
# regulator that rings. Band 0's step follows its segment of the low run,
# whose floor segment settles afterwards; band 15's has its own run, because a band segment of the
# high run after it would settle too short.
RINGING_CASES = ((0, WINDOW[0], 1.0, LOW_STEP), (15, WINDOW[-1], -1.0, HIGH_STEP))
RINGING_STEP = 0.010
RINGING_NS = (4.0, 4.5)
RINGING_SETTLE_NS = 2.0
RINGING_CYCLES = 3


def timeline(steps):
    """Start and end (s) of each step."""
    starts, t = [], 0.0
    for _, _, length, _ in steps:
        starts.append(t)
        t += length * 1e-9
    return starts, [s + length * 1e-9 for s, (_, _, length, _) in zip(starts, steps)]


def step_pwl(values, starts, edge):
    points = [(0.0, values[0])]
    for t, v in zip(starts[1:], values[1:]):
        if v != points[-1][1]:
            points += [(t, points[-1][1]), (t + edge, v)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.5g}" for t, v in points) + ")"


def band_sources(steps, starts, vdd):
    """Band bits of each step, each from a kit inverter fed through a source resistance, so the
    source carries the inverse level."""
    lines = []
    for bit in range(4):
        name = f"band{bit}"
        levels = [0.0 if (band >> bit) & 1 else vdd for band, _, _, _ in steps]
        lines += [f"V{name}_src {name}_s 0 {step_pwl(levels, starts, EDGE_PS_BAND * 1e-12)}",
                  f"R{name}_src {name}_s {name}_a 1k",
                  f"C{name}_src {name}_a 0 1f",
                  f"x{name} 0 vdd {name}_a {name} {DRIVER}"]
    return "\n".join(lines)


def chain_deck(title, c, steps, step, out, temp=None):
    starts, ends = timeline(steps)
    vtune = step_pwl([level * c["vdd"] for _, level, _, _ in steps], starts, 50e-12)
    body = f"""
Vdd vdd 0 pwl(0 0 0.5n {{vdd}})
Vpd pd_a 0 pwl(0 {{vdd}} 0.5n {{vdd}} 1n 0)
Rpd pd_a pd_i 1k
xpd 0 vdd pd_i pd_n {DRIVER}
{band_sources(steps, starts, c["vdd"])}

* control through the filter's R2
Vtune vt 0 {vtune}
Rtune vt vtune {{800*rspread}}

{CHAIN}

.options method=trap
{f".temp {temp:g}" if temp is not None else ""}
.control
tran {step:.3g} {ends[-1]:.9g} 0 {step:.3g} uic
wrdata {out} v(clk_out) v(vreg)
.endc
"""
    return spicerun.deck(title, body, c), starts, ends


def chain_run(c, name, steps, step, temp=None):
    """Run the steps; returns the waveforms with the steps' starts and ends."""
    deck, starts, ends = chain_deck(f"osc {name}", c, steps, step, f"{name}.txt", temp)
    folder = c["dir"] / name
    spicerun.run(deck, name, folder)
    wave = spicerun.read_wrdata(folder / f"{name}.txt", ["clk_out", "vreg"])
    spicerun.reached_end(wave["time"], ends[-1])
    return wave, starts, ends


def step_results(c, wave, steps, starts, ends):
    """Frequency, duty and cycle-mean vreg of each step."""
    vdd = c["vdd"]
    t = wave["time"]
    out = []
    for (band, level, _, settle), a, b in zip(steps, starts, ends):
        a = max(a, t[0])
        try:
            (i, j), = segments(t, [a], [b], settle * 1e-9)
            f, d = step_figures(t, wave["clk_out"], vdd / 2, [(i, j)], min_cycles=2)
            v = cycle_mean(t, wave["vreg"], wave["clk_out"], vdd / 2, a + settle * 1e-9, b)
        except MeasureError as exc:
            raise MeasureError(f"band {band} at {level:.3f} vdd, {a * 1e9:.2f} to {b * 1e9:.2f} ns: "
                               f"{exc}") from exc
        out.append((band, level, f[0], d[0], v))
    return out


def slower_than_bound(results):
    """Steps of a stated control level that ran under their band's stated lower bound."""
    return [(band, level, f) for band, level, f, _, _ in results
            if level in LOWEST_GHZ and f < 1e9 * lowest_ghz(band, level, LOWEST_GHZ, BANDS)]


def ringing_step(c, band, level, sign):
    """The step of a ringing case: its band, vtune as a share of vdd, length and settling. It lasts
    RINGING_NS[1], or longer where the band's bound needs it for RINGING_CYCLES whole cycles."""
    cycles = segment_ns(RINGING_CYCLES + 1, RINGING_SETTLE_NS, lowest_ghz(band, level, LOWEST_GHZ, BANDS))
    length = max(RINGING_NS[1], math.ceil(100 * cycles) / 100)
    return (band, level + sign * RINGING_STEP / c["vdd"], length, RINGING_SETTLE_NS)


def low_steps(c):
    """The low run's steps, with band 0's ringing step after its segment at the window's end."""
    band, level, sign, _ = RINGING_CASES[0]
    return LOW_STEPS[:-1] + [ringing_step(c, band, level, sign)] + LOW_STEPS[-1:]


def ringing_figures(c, wave, band, start, end, sign):
    """Peak-to-peak of vreg's cycle means after a small vtune step at start, and the step that
    vreg made."""
    vdd = c["vdd"]
    t = wave["time"]
    before = cycle_mean(t, wave["vreg"], wave["clk_out"], vdd / 2, start - 1.5e-9, start)
    settled = start + RINGING_SETTLE_NS * 1e-9
    after = cycle_mean(t, wave["vreg"], wave["clk_out"], vdd / 2, settled, end)
    if not abs(after - before) > 0.3 * RINGING_STEP:
        raise MeasureError(f"band {band}: vreg moved {1e3 * (after - before):+.2f} mV for a "
                           f"{1e3 * sign * RINGING_STEP:+.0f} mV step; the regulator is not following")
    ripple = cycle_ripple(t, wave["vreg"], wave["clk_out"], vdd / 2, settled, end, RINGING_CYCLES)
    return ripple, after - before


def ringing(c, band, level, sign, step):
    """A ringing case in a run of its own: its ringing figures and its steps' results."""
    steps = [(band, level, RINGING_NS[0], 2.5), ringing_step(c, band, level, sign)]
    wave, starts, ends = chain_run(c, f"ringing{band}", steps, step)
    return ringing_figures(c, wave, band, starts[1], ends[1], sign), step_results(c, wave, steps, starts, ends)


def cold_floor(c):
    """Band 0 with the control at 0 V at COLD_TEMP: clk_out's full-swing edges, its frequency, vreg,
    and the results of the cold steps, or why they could not be measured."""
    vdd = c["vdd"]
    wave, starts, ends = chain_run(c, "cold", COLD_STEPS, LOW_STEP, temp=COLD_TEMP)
    t = wave["time"]
    start = starts[-1] + COLD_STEPS[-1][3] * 1e-9
    edges = full_swing_edges(t, wave["clk_out"], vdd, start, ends[-1])
    freq = None
    if edges >= COLD_EDGES:
        rises = crossings(t, wave["clk_out"], vdd / 2, "rise")
        rises = rises[rises >= start]
        freq = (len(rises) - 1) / (rises[-1] - rises[0])
    vreg = float(np.mean(wave["vreg"][t >= start]))
    # a floor that never swings is caught by its own rows; the duty rows then go unmeasured
    try:
        results = step_results(c, wave, COLD_STEPS, starts, ends)
    except MeasureError as exc:
        results = str(exc)
    return edges, freq, vreg, results


def main_ends(c):
    vdd = c["vdd"]
    with ThreadPoolExecutor(spicerun.workers(2)) as pool:
        jobs = [pool.submit(chain_run, c, "low", low_steps(c), LOW_STEP),
                pool.submit(chain_run, c, "high", HIGH_STEPS, HIGH_STEP)]
        high_ringing = pool.submit(ringing, c, *RINGING_CASES[1])
        cold = pool.submit(cold_floor, c) if c["name"] == "ss" else None
        runs = [job.result() for job in jobs]
        high_ringing, ringing_results = high_ringing.result()
        cold = cold.result() if cold is not None else None
    wave, starts, ends = runs[0]
    at = len(LOW_STEPS) - 1
    rings = [ringing_figures(c, wave, RINGING_CASES[0][0], starts[at], ends[at], RINGING_CASES[0][2]),
             high_ringing]
    low = step_results(c, runs[0][0], low_steps(c), *runs[0][1:])
    high = step_results(c, runs[1][0], HIGH_STEPS, *runs[1][1:])
    at_low = {band: r for band, level, *r in low if level == WINDOW[0]}
    at_high = {band: r for band, level, *r in high if level == WINDOW[-1]}
    floor = [r for band, level, *r in low if level == 0.0][0]
    reach = [r for band, level, *r in high if level == 1.0][0]
    bands = range(BANDS)
    if sorted(at_low) != list(bands) or sorted(at_high) != list(bands):
        raise MeasureError("a band is missing at a window end")

    with open(c["dir"] / "ends.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["band", "vtune_v", "vreg_v", "freq_ghz", "duty_pct"])
        for b in bands:
            for level, table in ((WINDOW[0], at_low), (WINDOW[-1], at_high)):
                f, d, v = table[b]
                out.writerow([b, f"{level * vdd:.4f}", f"{v:.4f}", f"{f / 1e9:.4f}", f"{100 * d:.2f}"])

    log = []
    for b in bands:
        (f0, d0, v0), (f1, d1, v1) = at_low[b], at_high[b]
        log.append(f"band {b:2d}: {f0 / 1e9:6.3f} to {f1 / 1e9:6.3f} GHz, duty {100 * d0:.1f} and "
                   f"{100 * d1:.1f}%, vreg - vtune {1e3 * (v0 - WINDOW[0] * vdd):+.1f} and "
                   f"{1e3 * (v1 - WINDOW[-1] * vdd):+.1f} mV")
    log.append(f"floor: band 0 at {floor[0] / 1e9:.3f} GHz, vreg {floor[2]:.4f} V; "
               f"reach: band 15 at {reach[0] / 1e9:.3f} GHz, vreg {reach[2]:.4f} V")
    for (band, level, _, _), (ripple, moved) in zip(RINGING_CASES, rings):
        log.append(f"vtune step at band {band}, {level:.2f} vdd: vreg moved {1e3 * moved:+.2f} mV, "
                   f"cycle means then span {1e3 * ripple:.3f} mV")

    # every simulated step is judged for duty, the ringing and cold steps too
    judged = low + high + ringing_results
    unmeasured = None
    f_lo = np.array([at_low[b][0] for b in bands])
    f_hi = np.array([at_high[b][0] for b in bands])
    offsets = ([at_low[b][2] - WINDOW[0] * vdd for b in bands]
               + [at_high[b][2] - WINDOW[-1] * vdd for b in bands])
    figures = {
        "f_low_ghz": f_lo[0] / 1e9,
        "f_high_ghz": f_hi[-1] / 1e9,
        "overlap_pct": overlap_pct(f_lo, f_hi),
        "f_reach_ghz": reach[0] / 1e9,
        "f_floor_ghz": floor[0] / 1e9,
        "vreg_offset_mv": 1e3 * abs(farthest(offsets, 0.0)),
        "vreg_ringing_mv": 1e3 * max(ripple for ripple, _ in rings),
    }
    if cold is not None:
        edges, freq, vreg, results = cold
        log.append(f"floor at {COLD_TEMP:g} C: {edges} full-swing clk_out edges, vreg {vreg:.4f} V")
        figures["floor_cold_edges"] = edges
        if freq is not None:
            figures["floor_cold_ghz"] = freq / 1e9
        if isinstance(results, str):
            unmeasured = f"cold run at {COLD_TEMP:g} C: {results}"
        else:
            judged += results
            for band, level, f, d, v in results:
                log.append(f"at {COLD_TEMP:g} C, band {band} at {level:.2f} vdd: {f / 1e9:.3f} GHz, "
                           f"duty {100 * d:.1f}%, vreg {v:.4f} V")
    for band, level, f in slower_than_bound(judged):
        log.append(f"band {band} at {level:.2f} vdd ran at {f / 1e9:.3f} GHz, under its stated bound "
                   f"of {lowest_ghz(band, level, LOWEST_GHZ, BANDS):.2f} GHz")
    worst = max(judged, key=lambda r: abs(r[3] - 0.5))
    log.append(f"duty farthest from 50%: {100 * worst[3]:.2f}% in band {worst[0]} at {worst[1]:.3f} vdd"
               f" of {len(judged)} steps")
    if unmeasured is None:
        figures["duty_pct"] = 100 * farthest([d for _, _, _, d, _ in judged], 0.5)
    else:
        log.append(f"duty not judged: {unmeasured}")
    return figures, log


def main_sweep(c):
    results = run_all(c)
    freqs = np.array([r[0] for r in results])
    duties = np.array([r[1] for r in results])
    vregs = np.array([r[2] for r in results])

    with open(c["dir"] / "tuning.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["band", "vtune_v", "vreg_v", "freq_ghz", "duty_pct"])
        for b in range(BANDS):
            for k, level in enumerate(LEVELS):
                out.writerow([b, f"{level * c['vdd']:.4f}", f"{vregs[b, k]:.4f}",
                              f"{freqs[b, k] / 1e9:.4f}", f"{100 * duties[b, k]:.2f}"])

    window = slice(1, 1 + len(WINDOW))
    vwin = np.array(WINDOW) * c["vdd"]
    figures = {
        "f_low_ghz": freqs[0, 1] / 1e9,
        "f_high_ghz": freqs[-1, len(WINDOW)] / 1e9,
        "overlap_pct": overlap_pct(freqs[:, 1], freqs[:, len(WINDOW)]),
        "f_reach_ghz": freqs[-1].max() / 1e9,
        "f_floor_ghz": freqs[0].min() / 1e9,
        "duty_pct": 100 * farthest(duties[:, window].ravel(), 0.5),
        "vreg_offset_mv": 1e3 * abs(farthest((vregs[:, window] - vwin).ravel(), 0.0)),
        "kvco_ghz_per_v": kvco(vwin, freqs[:, window], 4.5e9, 0.58 * c["vdd"]) / 1e9,
    }
    return figures, []


# regulator mismatch (make osc-mismatch): the reach step and the cold run's floor step, without
# mismatch and then with a seeded delvtrand on every regulator device
MISMATCH_SEEDS = tuple(range(1, 11))
REACH_STEPS = HIGH_STEPS[:1]
FLOOR_STEPS = COLD_STEPS


def mismatch_seed(c, seed):
    """Reach (band 15, control at vdd) and floor (band 0, control at 0 V) with one seed's draws on
    the regulator; seed 0 runs the regulator as drawn."""
    folder = c["dir"] / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    seeded = dict(c, dir=folder)
    if seed:
        text, _ = regulator_mismatch(c["netlist"].read_text(), seed)
        seeded["netlist"] = folder / "cells_mismatch.spice"
        seeded["netlist"].write_text(text)
    out = []
    for name, steps, step in (("reach", REACH_STEPS, HIGH_STEP), ("floor", FLOOR_STEPS, LOW_STEP)):
        wave, starts, ends = chain_run(seeded, name, steps, step)
        band, level, f, d, v = step_results(seeded, wave, steps, starts, ends)[-1]
        out += [f, v]
    return out


def main_mismatch(c):
    seeds = (0,) + MISMATCH_SEEDS
    with ThreadPoolExecutor(spicerun.workers(2)) as pool:
        results = dict(zip(seeds, pool.map(lambda s: mismatch_seed(c, s), seeds)))
    with open(c["dir"] / "mismatch.csv", "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["seed", "reach_ghz", "reach_vreg_v", "floor_ghz", "floor_vreg_v"])
        for seed in seeds:
            reach, reach_vreg, floor, floor_vreg = results[seed]
            out.writerow([seed, f"{reach / 1e9:.4f}", f"{reach_vreg:.4f}", f"{floor / 1e9:.4f}",
                          f"{floor_vreg:.4f}"])
    log = []
    for seed in seeds:
        reach, reach_vreg, floor, floor_vreg = results[seed]
        log.append(f"seed {seed:2d}: reach {reach / 1e9:.3f} GHz at vreg {reach_vreg:.4f} V, "
                   f"floor {floor / 1e9:.3f} GHz at vreg {floor_vreg:.4f} V")
    drawn = np.array([results[s] for s in MISMATCH_SEEDS])
    for k, name in ((0, "reach"), (2, "floor")):
        f, v = drawn[:, k] / 1e9, drawn[:, k + 1] * 1e3
        log.append(f"{name} over {len(MISMATCH_SEEDS)} seeds: mean {f.mean():.3f} GHz, sigma {f.std(ddof=1):.3f} GHz;"
                   f" vreg sigma {v.std(ddof=1):.2f} mV")
    figures = {
        "f_reach_ghz": drawn[:, 0].max() / 1e9,
        "f_floor_ghz": drawn[:, 2].min() / 1e9,
    }
    return figures, log


def main():
    began = clock.process_time()
    wall = clock.time()
    c = spicerun.corner()
    sweep = os.environ.get("OSC_SWEEP", "ends")
    modes = {"ends": main_ends, "full": main_sweep, "mismatch": main_mismatch}
    if sweep not in modes:
        raise spicerun.SimulationError(f"OSC_SWEEP is {sweep!r}, not one of {', '.join(modes)}")
    figures, log = modes[sweep](c)
    for line in log:
        print(line, file=sys.stderr)
    for name, value in figures.items():
        spicerun.figure(name, value)
    # the child ngspice runs are counted as well
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + clock.process_time() - began
    print(f"osc at {c['name']}: {cpu:.0f} s cpu, {clock.time() - wall:.0f} s wall", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, MeasureError, ValueError) as exc:
        print(f"osc: {exc}", file=sys.stderr)
        sys.exit(1)
