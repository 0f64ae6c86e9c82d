#!/usr/bin/env python3
"""Oscillator bench: regulator, ring, level shifter and output buffer in a chain, every band
swept over the control window and the control's extremes. Prints the tuning figures."""

import csv
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import spicerun
from measure import MeasureError
from osc_measure import farthest, kvco, overlap_pct, segments, step_figures

BANDS = 16
WINDOW = [0.42, 0.50, 0.58, 0.66, 0.74]
LEVELS = [0.0] + WINDOW + [1.0]
FIRST_NS = 8.0
STEP_NS = 3.0
SETTLE_NS = 0.8
FIRST_SETTLE_NS = 3.5
EDGE_PS = 50.0
STEPS_PER_CYCLE = 50
TOP_GHZ = 12.5


def schedule():
    """Start and end (s) of each control step."""
    starts, ends, t = [], [], 0.0
    for k in range(len(LEVELS)):
        length = FIRST_NS if k == 0 else STEP_NS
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

xbias vdd 0 pd_n nbias pbias cgm_bias
xreg vdd 0 vtune vreg nbias pd_n regulator
xring vreg 0 band3 band2 band1 band0 ph ring
xls vreg vdd 0 ph ck level_shifter
xbuf vdd 0 ck clk_out ck6 outbuf
Cclk clk_out 0 {{10f*cspread}}
* the prescaler loads ck6; its own output sees the counters' clock input
xpsc vdd 0 ck6 0 pre prescaler
Cpre pre 0 {{1f*cspread}}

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
    spicerun.run(band_deck(band, c, tstop, tmax), f"band{band}", folder)
    wave = spicerun.read_wrdata(folder / f"band{band}.txt", ["clk_out", "vreg"])
    spicerun.reached_end(wave["time"], tstop)
    settle = [(FIRST_SETTLE_NS if k == 0 else SETTLE_NS) * 1e-9 for k in range(len(LEVELS))]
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
    with ThreadPoolExecutor(2) as pool:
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


def main():
    began = clock.process_time()
    wall = clock.time()
    c = spicerun.corner()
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
    spicerun.figure("f_low_ghz", freqs[0, 1] / 1e9)
    spicerun.figure("f_high_ghz", freqs[-1, len(WINDOW)] / 1e9)
    spicerun.figure("overlap_pct", overlap_pct(freqs[:, 1], freqs[:, len(WINDOW)]))
    spicerun.figure("f_reach_ghz", freqs[-1].max() / 1e9)
    spicerun.figure("f_floor_ghz", freqs[0].min() / 1e9)
    spicerun.figure("duty_pct", 100 * farthest(duties[:, window].ravel(), 0.5))
    spicerun.figure("kvco_ghz_per_v", kvco(vwin, freqs[:, window], 4.5e9, 0.58 * c["vdd"]) / 1e9)
    # the child ngspice runs are counted as well
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + clock.process_time() - began
    print(f"osc at {c['name']}: {cpu:.0f} s cpu, {clock.time() - wall:.0f} s wall", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, MeasureError) as exc:
        print(f"osc: {exc}", file=sys.stderr)
        sys.exit(1)
