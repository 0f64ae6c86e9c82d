#!/usr/bin/env python3
"""Regulator bandwidth and block supply power, run by hand at a corner from signoff's header.

    SIGNOFF_... set by `signoff sim`, or by hand: python3 benches/osc_regulator.py BAND VTUNE_FRACTION

A 10 mV step on vtune, with the ring of BAND running, gives vreg's step response; vreg is averaged
over each ring period before the 10 to 90% rise time is read, and the bandwidth is 0.35 / rise.
The same run gives each block's supply power before the step. Results go to stderr.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import spicerun
from measure import crossings
from pfdcp_mismatch import device_with_offset, sigma, value

STEP_AT = 6e-9
TSTOP = 10e-9


def deck(band, fraction, c):
    bits = [(band >> b) & 1 for b in (3, 2, 1, 0)]
    drives = "\n".join(f"V{n}_in {n}_a 0 {'0' if bit else '{vdd}'}\nR{n}_in {n}_a {n}_i 1k\n"
                       f"x{n} 0 vdd {n}_i {n} INVx1_ASAP7_75t_R"
                       for n, bit in zip(("band3", "band2", "band1", "band0"), bits))
    v0 = fraction * c["vdd"] - 0.005
    body = f"""
Vdd vdd 0 {{vdd}}
Vbias vdd_bias 0 {{vdd}}
Vreg vdd_reg 0 {{vdd}}
Vls vdd_ls 0 {{vdd}}
Vbuf vdd_buf 0 {{vdd}}
Vpd pd_a 0 0
Rpd pd_a pd_i 1k
xpd 0 vdd pd_i pd_n INVx1_ASAP7_75t_R
{drives}
Vtune vt 0 pwl(0 {v0} {STEP_AT} {v0} {STEP_AT + 10e-12} {v0 + 0.010})
Rtune vt vtune {{800*rspread}}
xbias vdd_bias 0 pd_n nbias pbias cgm_bias
xreg vdd_reg 0 vtune vreg nbias pd_n regulator
Vring vreg vreg_ring 0
Vlsr vreg vreg_ls 0
xring vreg_ring 0 band3 band2 band1 band0 ph ring
xls vreg_ls vdd_ls 0 ph ck level_shifter
xbuf vdd_buf 0 ck clk_out ck6 outbuf
Cclk clk_out 0 {{10f*cspread}}
Cck6 ck6 0 {{1.5f*cspread}}
.tran 1p {TSTOP} 0 1p uic
.control
run
wrdata reg.txt v(vreg) v(clk_out) i(Vbias) i(Vreg) i(Vring) i(Vls) i(Vlsr) i(Vbuf)
.endc
"""
    return spicerun.deck("osc regulator step", body, c)


def regulator_mismatch(text, seed, cell="regulator"):
    """The netlist with a seeded delvtrand on every transistor of one subcircuit (the regulator is
    instanced once, so no private copies are needed), and the draws as (device, sigma, offset) in V."""
    rng = np.random.default_rng(seed)
    lines, draws = [], []
    inside, seen = False, False
    for line in text.splitlines():
        words = line.split(";")[0].split()
        low = [w.lower() for w in words]
        if low[:1] == [".subckt"] and len(low) > 1 and low[1] == cell:
            inside, seen = True, True
        elif low[:1] == [".ends"]:
            inside = False
        elif inside and low[:1] and low[0].startswith("+"):
            raise ValueError(f"continuation line in {cell}: {line}")
        elif inside and low[:1] and low[0].startswith("n"):
            drawn, z = device_with_offset(line.split(";")[0].rstrip(), rng)
            params = dict(w.split("=", 1) for w in low if "=" in w)
            try:
                spread = sigma(value(params["nfin"]), value(params["l"]))
            except TypeError as exc:
                raise ValueError(f"transistor without numeric nfin and l: {line}") from exc
            draws.append((words[0], spread, float(z) * spread))
            line = drawn
        lines.append(line)
    if not seen:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise ValueError(f"subcircuit {cell} has no .ends")
    if not draws:
        raise ValueError(f"no transistors in {cell}")
    return "\n".join(lines) + "\n", draws


def main():
    band, fraction = int(sys.argv[1]), float(sys.argv[2])
    c = spicerun.corner()
    folder = c["dir"] / "regulator"
    spicerun.run(deck(band, fraction, c), "reg", folder)
    names = ["vreg", "clk", "ibias", "ireg", "iring", "ils", "ilsr", "ibuf"]
    w = spicerun.read_wrdata(folder / "reg.txt", names)
    spicerun.reached_end(w["time"], TSTOP)
    t = w["time"]
    edges = crossings(t, w["clk"], c["vdd"] / 2, "rise")
    before = edges[(edges > 3e-9) & (edges < STEP_AT)]
    f = (len(before) - 1) / (before[-1] - before[0])
    mean = lambda x, a, b: np.trapezoid(x[(t >= a) & (t <= b)], t[(t >= a) & (t <= b)]) / (b - a)
    a, b = before[0], before[-1]
    vreg = mean(w["vreg"], a, b)
    power = {
        "cgm_bias": -c["vdd"] * mean(w["ibias"], a, b),
        "regulator": -c["vdd"] * mean(w["ireg"], a, b) - vreg * mean(w["iring"] + w["ilsr"], a, b),
        "ring": vreg * mean(w["iring"], a, b),
        "level_shifter": -c["vdd"] * mean(w["ils"], a, b) + vreg * mean(w["ilsr"], a, b),
        "outbuf": -c["vdd"] * mean(w["ibuf"], a, b),
    }
    # vreg averaged over each ring period after the step
    mids, avgs = [], []
    for e0, e1 in zip(edges[:-1], edges[1:]):
        if e0 > STEP_AT - 1e-9:
            mids.append(0.5 * (e0 + e1))
            avgs.append(mean(w["vreg"], e0, e1))
    mids, avgs = np.array(mids), np.array(avgs)
    start = avgs[mids < STEP_AT].mean()
    final = avgs[mids > TSTOP - 1.5e-9].mean()
    level = lambda share: start + share * (final - start)
    # the last period mean before the step lets a step that lands within one period cross 10%
    after = mids > STEP_AT - 1.5 / f
    t10 = crossings(mids[after], avgs[after], level(0.1), "rise")
    t90 = crossings(mids[after], avgs[after], level(0.9), "rise")
    if len(t10) == 0 or len(t90) == 0:
        raise spicerun.SimulationError("vreg's period means never cross 10 and 90% of the step")
    t10, t90 = t10[0], t90[0]
    print(f"{c['name']} band {band} vtune {fraction:.2f} vdd: f {f / 1e9:.3f} GHz, vreg {vreg:.4f} V, "
          f"step {1e3 * (final - start):.2f} mV, rise {1e12 * (t90 - t10):.0f} ps, "
          f"bandwidth {0.35 / (t90 - t10) / 1e6:.0f} MHz", file=sys.stderr)
    for name, p in power.items():
        print(f"  {name}: {1e6 * p:.1f} uW", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
