"""Preset settling: vc1 starts at one end of the window with the filter charged there, pre_en
rises through a kit inverter, and the preset drives vc1 to the opposite end's tap; settle_ns is
the time from pre_en's rise until vc1 stays within 2 mV of its tap, worst of both directions."""

import resource
import sys

import spicerun
import pfdcp_measure as pm
from pfdcp import run_settled

CASES = ((0.42, 4, "t4"), (0.74, 0, "t0"))
# the row's 100 ns and 28 ns more to show that vc1 stays; after pre_en nothing switches and vc1
# settles with a time constant near 10 ns, so a 50 ps step gives the settling time of a 20 ps one
# within 0.01 ns (ss)
TSTOP = 130e-9
MAX_STEP = "50p"
T_EN = 2e-9
TOLERANCE = 2e-3


def preset_deck(c, start, sel):
    vdd = c["vdd"]
    sels = " ".join("vdd" if (sel >> k) & 1 else "0" for k in (2, 1, 0))
    v0 = start * vdd
    body = f"""
vdd vdd 0 {vdd}
* pre_en rises at T_EN through a kit inverter
vpes pes 0 pwl(0 {vdd} {T_EN - 10e-12:.6e} {vdd} {T_EN + 10e-12:.6e} 0)
rpes pes pea 1k
xped 0 vdd pea pre_en INVx1_ASAP7_75t_R
xpre vdd 0 pre_en {sels} vctrl vc1 preset
xlf vctrl vc1 vtune 0 loop_filter
* pump at code 0, its switches idle, and the regulator's input as loads
xbias vdd 0 vdd nbias pbias cgm_bias
xiu vdd 0 vdd nbias iu pump_bias
xcp vdd 0 0 vdd 0 vdd 0 0 0 0 0 0 0 iu vctrl vdd chargepump
xreg vdd 0 vtune vreg nbias vdd regulator
rring vreg 0 500
cring vreg 0 {{100f*cspread}}
.ic v(vc1)={v0}
.options method=trap {{solver}}
.tran 0.1n {TSTOP:.6e} 0 {MAX_STEP}
.control
run
wrdata preset.dat v(vc1) v(pre_en) v(xpre.t0) v(xpre.t4)
.endc
"""
    return spicerun.deck("preset settling", body, c)


def main():
    c = spicerun.corner()
    worst = 0.0
    for start, sel, tap in CASES:
        folder = c["dir"] / f"from_{int(round(start * 100))}"
        run_settled(preset_deck(c, start, sel), folder, "preset")
        w = spicerun.read_wrdata(folder / "preset.dat", ["vc1", "pre_en", "t0", "t4"])
        spicerun.reached_end(w["time"], TSTOP)
        rise = pm.crossings_first(w["time"], w["pre_en"], 0.5 * c["vdd"])
        target = w[tap][-1]
        settle = pm.settle_time(w["time"], w["vc1"], target, TOLERANCE, rise)
        print(f"from {start:.2f} vdd to tap {sel} ({target:.4f} V): {1e9 * settle:.3g} ns, "
              f"ends {1e3 * (w['vc1'][-1] - target):.3g} mV off", file=sys.stderr)
        worst = max(worst, settle)
    spicerun.figure("settle_ns", 1e9 * worst)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu {cpu.ru_utime + cpu.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, pm.MeasureError) as exc:
        print(f"preset: {exc}", file=sys.stderr)
        sys.exit(1)
