"""Divider bench: output buffer, prescaler and counters on transistors, fb into a kit inverter.

Every ratio 12 to 24 is checked in one run at the oscillator's reach with its margin (13.2 GHz,
then 12 GHz), whose twelve P and S changes are also the reload cases, and the screen ratio at
the low bounds (0.5, then 1.0 GHz); a bound is tried only when the one before it fails. Each
change follows the one before once that has been captured, and the low-bound run repeats the
fast run's power-up and slows the clock just before an fb edge.
DIVIDER_SEARCH=full bisects 12 to 20 and 0.5 to 1.0 GHz, confirms every ratio at the top, sweeps
the reload at 12 GHz and adds the supply power at 6 GHz. DIVIDER_SEARCH=fmax finds the highest
input frequency at which K = 13 divides right, from 13.2 GHz up to a failing point, to 0.1 GHz.
DIVIDER_WLOAD sets the prescaler's wire-load factor (its subcircuit's default otherwise).
"""

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402
from divider_measure import (aligned_switch, bracket_upward, first_passing, highest_passing,  # noqa: E402
                              lowest_passing, period_counts, segment_faults, sequence_faults)

DRIVER = "INVx1_ASAP7_75t_R"
SOURCE_OHM = 1000
SOURCE_FARAD = 1e-15
CLOCK_LOAD = 10e-15
RAMP = 0.2e-9
LEAD = 0.3e-9
# ngspice with the kit's BSIM-CMG loses convergence (timestep too small) with steps past about
# 4 ps, and at ff with 3 and 4 ps steps as well: a run that stops so is repeated at the finer
# step, which later runs then take
STEPS = (4e-12, 2.5e-12)
WORKERS = 2

# 13 first, so that the low-bound runs can take over the power-up of the fast run
SWEEP_ORDER = [13, 24, 12, 23, 14, 22, 15, 21, 16, 20, 17, 19, 18]
# the searches screen with K = 13 (P = 3, S = 1): the shortest counter period with both
# moduli, and the three-cycle high phase of pre that the counters' dynamic nodes hold longest;
# the highest passing frequency is then confirmed with every ratio
SCREEN = [13]
START_CYCLES = 45
WARM_GHZ = 8.0
SETTLE_CYCLES = 20
# a change is captured at the first count of 2 after ld has passed two flops on pre, and loaded
# at the reload after it, at most the old ratio and about 15 cycles after ld rises; the next
# ld fall waits for that capture, so the loads follow each other as closely as they can
LOAD_CYCLES = 20
# the loads that follow each other so closely put most ld rises within 7 cycles of an fb edge;
# each change waits a few cycles more, in turn, to spread them over the count
SPREAD_CYCLES = (0, 5, 2, 7, 4, 1, 6, 3)
# ld falls 6 cycles before it rises, and P and S change 3 cycles before
LD_FALL_CYCLES = 6
LD_CHANGE_CYCLES = 3
# fb lags its input edge by up to 150 ps (three cycles at 20 GHz, ss cold), and one more input
# edge must follow the last fb edge
TAIL_S = 0.3e-9
PERIODS = 3
# fb rises at most this long after the input rise of the cycle that raises it
ALIGN_LAG_S = 0.25e-9

FMAX_LOW, FMAX_HIGH, FMAX_STEP = 12.0, 20.0, 0.25
FMIN_LOW, FMIN_HIGH, FMIN_STEP = 0.5, 1.0, 0.25
FMAX_BOUNDS = (13.2, 12.0)
# upward search: the step doubles after each pass, then bisection to the resolution
SPEED_START, SPEED_STEP, SPEED_RESOLUTION, SPEED_LIMIT = 13.2, 0.8, 0.1, 80.0
FMIN_BOUNDS = (0.5, 1.0)
# the bound checks judge one period a ratio. Steps of 6 ps and more stop ngspice (timestep too
# small) within the first nanosecond, so a slow run of every ratio is out of reach.
BOUND_PERIODS = 1
RELOAD_GHZ = 12.0
RELOAD_CASES = 10
RELOAD_PAIR = (16, 15)
POWER_GHZ = 6.0


def split(ratio):
    """P and S of a ratio, K = 4 P + S with S 0 to 3."""
    p, s = divmod(ratio, 4)
    if not (3 <= p <= 6):
        raise ValueError(f"ratio {ratio} outside 12 to 24")
    return p, s


def control_bits(ratio, ld):
    p, s = split(ratio)
    return {"p2": (p >> 2) & 1, "p1": (p >> 1) & 1, "p0": p & 1, "s1": (s >> 1) & 1, "s0": s & 1, "ld": ld}


class Schedule:
    """Control bits against time, built as the ld protocol orders them: ld falls, P and S
    change, ld rises; each ratio segment starts at its ld rise."""

    def __init__(self, first_ratio):
        self.events = {name: [(0.0, bit)] for name, bit in control_bits(first_ratio, 1).items()}
        self.segments = [(0.0, first_ratio)]

    def set(self, name, t, bit):
        if self.events[name][-1][1] != bit:
            self.events[name].append((t, bit))

    def change(self, ratio, t_ld_fall, t_change, t_ld_rise):
        if not (t_ld_fall < t_change < t_ld_rise):
            raise ValueError("the ld protocol needs ld low while P and S change")
        self.set("ld", t_ld_fall, 0)
        for name, bit in control_bits(ratio, 0).items():
            if name != "ld":
                self.set(name, t_change, bit)
        self.set("ld", t_ld_rise, 1)
        self.segments.append((t_ld_rise, ratio))


def source_pwl(events, vdd, edge):
    """A control source behind a kit inverter: the source carries the inverse level."""
    points = []
    for t, bit in events:
        level = 0.0 if bit else vdd
        if not points:
            points.append((0.0, level))
        else:
            points.append((t, points[-1][1]))
            points.append((t + edge, level))
    if len(points) == 1:
        return f"dc {points[0][1]:.4g}"
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def clock_edges(freq, tstop, warm=None):
    """Rising edges of the input: warm (cycles, Hz) first when given, then freq."""
    edges = []
    t = LEAD
    if warm:
        cycles, fast = warm
        edges = list(LEAD + np.arange(cycles) / fast)
        t = LEAD + cycles / fast
    count = int(np.floor((tstop - t) * freq)) + 1
    return np.array(edges + list(t + np.arange(count) / freq))


def clock_pwl(rises, vdd, tstop):
    """A 50% clock rising at rises, as the pwl function of a behavioural source; each edge takes
    a fifth of its half period, at most 20 ps."""
    points = [(0.0, 0.0)]
    gaps = np.diff(rises)
    for i, t in enumerate(rises):
        half = gaps[min(i, len(gaps) - 1)] / 2
        edge = min(20e-12, 0.4 * half)
        for at, level in ((t, vdd), (t + half, 0.0)):
            if at + edge / 2 >= tstop:
                break
            points.append((at - edge / 2, points[-1][1]))
            points.append((at + edge / 2, level))
    # hold the level flat to tstop: a behavioural pwl goes on along its last segment past its
    # last point
    points.append((tstop, points[-1][1]))
    return "pwl(time, " + ", ".join(f"{t:.6e}, {v:.4g}" for t, v in points) + ")"


def deck_text(c, clock, schedule, tstop, out, step):
    lines = [
        f"vsup vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        f"vdiv vdd_div 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        "vgnd vss 0 0",
        "* input clock: source, source resistance, kit inverter, output buffer",
        # a behavioural source sets no breakpoints; a pwl source's four a cycle each cut the time
        # step, which took about a third of the fast runs' CPU. The controls keep pwl sources,
        # which hold their last level where a behavioural pwl would run on along its last ramp.
        f"bck ck_src vss v = {clock_pwl(clock, c['vdd'], tstop)}",
        f"rck ck_src ck_a {SOURCE_OHM}",
        f"cck ck_a vss {SOURCE_FARAD:.3e}",
        f"xck vss vdd ck_a ck_in {DRIVER}",
        "cw_ck_in ck_in vss {cwire*cspread}",
        "xbuf vdd vss ck_in clk_out ck6 outbuf",
        f"cclk clk_out vss {CLOCK_LOAD:.3e}",
        "* divider",
        "xpsc vdd_div vss ck6 mc pre prescaler" + (f" wload={c['wload']:g}" if c.get("wload") else ""),
        "xcnt vdd_div vss pre p2 p1 p0 s1 s0 ld mc fb counters",
        f"xfbl vss vdd fb fb_load {DRIVER}",
        "cw_fb_load fb_load vss {cwire*cspread}",
        "* controls from kit inverters",
    ]
    for name, events in schedule.events.items():
        lines += [
            f"v{name} {name}_src vss {source_pwl(events, c['vdd'], 20e-12)}",
            f"r{name} {name}_src {name}_a {SOURCE_OHM}",
            f"c{name} {name}_a vss {SOURCE_FARAD:.3e}",
            f"x{name} vss vdd {name}_a {name} {DRIVER}",
            f"cw_{name} {name} vss {{cwire*cspread}}",
        ]
    lines += [
        ".options method=trap",
        ".control",
        "save v(ck_src) v(fb) i(vdiv)",
        f"tran 1p {tstop:.6e} 0 {step:.1e} uic",
        f"wrdata {out} v(ck_src) v(fb) i(vdiv)",
        ".endc",
    ]
    return "\n".join(lines)


_failed_steps = set()


def simulate(c, name, clock, schedule, tstop):
    """Run one deck; returns the input's and fb's rising edges and the waveforms."""
    folder = c["dir"] / "divider" / name
    out = "wave.txt"
    wall = time.time()
    steps = [step for step in STEPS if step < min(_failed_steps, default=1.0)]
    for step in steps:
        text = spicerun.deck(f"zaptile divider bench {name}",
                             deck_text(c, clock, schedule, tstop, out, step), c)
        (folder / out).unlink(missing_ok=True)
        try:
            spicerun.run(text, name, folder)
            wave = spicerun.read_wrdata(folder / out, ["ck_src", "fb", "idiv"])
            spicerun.reached_end(wave["time"], tstop)
            break
        except spicerun.SimulationError as exc:
            if step == steps[-1]:
                raise
            _failed_steps.add(step)
            print(f"{name}: {exc}; again at a finer step", file=sys.stderr)
    level = c["vdd"] / 2
    rises = crossings(wave["time"], wave["ck_src"], level, "rise")
    fb = crossings(wave["time"], wave["fb"], level, "rise")
    print(f"{name}: {tstop * 1e9:.1f} ns simulated at a {step * 1e12:.1f} ps step in {time.time() - wall:.0f} s",
          file=sys.stderr)
    return rises, fb, wave


def sequence(first, order, freq, start, periods=PERIODS):
    """Schedule of a run from power-up: first, then each ratio of order, with the ld protocol.

    Each ld rise comes the old ratio and LOAD_CYCLES after the one before, so the ratio before
    has been captured, plus a spread and periods - 1 of its own periods; each ratio then counts
    at least periods whole periods before the next one is captured. Returns the schedule and
    the end.
    """
    period = 1.0 / freq
    schedule = Schedule(first)
    if not order:
        return schedule, start + (periods * first + 1) * period + TAIL_S
    loads = [first] + list(order)
    t = start + (LD_FALL_CYCLES + (periods - 1) * first) * period
    for i in range(1, len(loads)):
        if i > 1:
            spread = SPREAD_CYCLES[(i - 2) % len(SPREAD_CYCLES)]
            t += (loads[i - 2] + LOAD_CYCLES + spread + (periods - 1) * loads[i - 1]) * period
        schedule.change(loads[i], t - LD_FALL_CYCLES * period, t - LD_CHANGE_CYCLES * period, t)
    return schedule, t + (loads[-2] + LOAD_CYCLES + periods * loads[-1] + 1) * period + TAIL_S


def check(c, name, freq, ratios, warm=False, periods=PERIODS, details=None, switch=None):
    """True when every ratio of the sequence counts right at freq (GHz). With warm, power-up
    runs at WARM_GHZ and only periods wholly at freq are judged; switch, (cycles, Hz, rises),
    sets the power-up of a single ratio instead, placed by aligned_switch so that a whole period
    at freq follows within that many rises. details, a dict, receives the periods right, the
    faults, the torn periods, the number of changes, the phase of each ld rise after an fb edge
    (input cycles), the input and fb edges and the segments."""
    f = freq * 1e9
    cycles, fast, following = switch or (START_CYCLES, WARM_GHZ * 1e9 if warm else f, None)
    t_switch = LEAD + cycles / fast
    start = t_switch + (ratios[0] - 0.5) / f if fast != f else t_switch
    schedule, tstop = sequence(ratios[0], ratios[1:], f, start, periods)
    if switch:
        if len(ratios) > 1:
            raise ValueError("a switched power-up takes a single ratio")
        tstop = t_switch + (periods * ratios[0] + following + 1) / f + TAIL_S
    clock = clock_edges(f, tstop, (cycles, fast) if fast != f else None)
    rises, fb, _ = simulate(c, name, clock, schedule, tstop)
    counts, ends = period_counts(rises, fb)
    faults, torn, right = sequence_faults(counts, ends, schedule.segments, start)
    ok = faults == 0 and min(right) >= periods
    print(f"{name}: {freq:.2f} GHz ratios {ratios}: periods right {right}, faults {faults}, "
          f"{'pass' if ok else 'FAIL'}", file=sys.stderr)
    if details is not None:
        phases = [(t_from - fb[fb <= t_from][-1]) * f for t_from, _ in schedule.segments[1:]
                  if np.any(fb <= t_from)]
        details.update(right=right, faults=faults, torn=torn, changes=len(schedule.segments) - 1,
                       phases=phases, rises=rises, fb=fb, segments=schedule.segments)
        if phases:
            print(f"{name}: ld rise at {np.round(phases, 1).tolist()} input cycles after an fb edge, "
                  f"torn {torn}", file=sys.stderr)
    if not ok:
        print(f"{name}: counts {counts.tolist()}", file=sys.stderr)
    return ok


def reload_sweep(c):
    """K 16 -> 15 -> 16 ... with the ld protocol; each change falls at a new phase of the
    fb period, so the P and S edges cross the reload and ld's rise crosses the capture.
    Returns the periods that count neither ratio, or the old one after the new, and the cases."""
    f = RELOAD_GHZ * 1e9
    period = 1.0 / f
    a, b = RELOAD_PAIR
    schedule = Schedule(a)
    t = LEAD + (START_CYCLES + 2 * a) * period
    ratio = a
    for case in range(RELOAD_CASES):
        ratio = b if ratio == a else a
        phase = (case * 7) % 16
        t_rise = t + phase * period
        schedule.change(ratio, t_rise - 4 * period, t_rise - 2 * period, t_rise)
        t = t_rise + (a + b + SETTLE_CYCLES) * period
    tstop = t
    clock, fb, _ = simulate(c, "reload", clock_edges(f, tstop), schedule, tstop)
    counts, ends = period_counts(clock, fb)
    start = LEAD + START_CYCLES / f
    faults, torn, right = segment_faults(counts, ends, schedule.segments, start)
    fb_after = np.asarray(fb)
    phases = []
    for t_from, _ in schedule.segments[1:]:
        before = fb_after[fb_after <= t_from]
        if len(before):
            phases.append((t_from - before[-1]) * f)
    print(f"reload: ld rise at {np.round(phases, 1).tolist()} input cycles after an fb edge; "
          f"periods right {right}, faults {faults}, torn {torn}", file=sys.stderr)
    if min(right[1:]) < 1:
        raise MeasureError("a reload case never reached its new ratio")
    return faults, len(schedule.segments) - 1


def power(c):
    """Mean supply power of prescaler and counters at POWER_GHZ, K = 24, over one fb period."""
    f = POWER_GHZ * 1e9
    schedule = Schedule(24)
    tstop = LEAD + (START_CYCLES + 3 * 24 + 1) / f + TAIL_S
    rises, fb, wave = simulate(c, "power", clock_edges(f, tstop), schedule, tstop)
    counts, _ = period_counts(rises, fb)
    if counts[-1] != 24:
        raise MeasureError(f"power run counts {counts.tolist()}, not 24")
    t = wave["time"]
    window = (t >= fb[-2]) & (t <= fb[-1])
    current = -wave["idiv"][window]
    return float(np.trapezoid(current, t[window]) / (t[window][-1] - t[window][0]) * c["vdd"])


def speed_search(screen):
    """bracket_upward over the screen check from SPEED_START. A run whose fb edges cannot be
    counted (too few, or out of order) did not divide, so it is a fail there and not an error;
    a simulation that fails still stops the search."""

    def divides(freq):
        try:
            return screen(freq)
        except MeasureError as exc:
            print(f"screen at {freq:.2f} GHz: {exc}; a fail", file=sys.stderr)
            return False

    return bracket_upward(divides, SPEED_START, SPEED_STEP, SPEED_RESOLUTION, SPEED_LIMIT)


def wire_load():
    """The prescaler's wire-load factor from DIVIDER_WLOAD, or None for its subcircuit's default."""
    text = os.environ.get("DIVIDER_WLOAD", "").strip()
    if not text:
        return None
    try:
        factor = float(text)
    except ValueError:
        raise ValueError(f"DIVIDER_WLOAD is {text!r}, not a number") from None
    if not (np.isfinite(factor) and factor > 0):
        raise ValueError(f"DIVIDER_WLOAD is {text!r}, not a positive factor")
    return factor


def main():
    c = spicerun.corner()
    c["wload"] = wire_load()
    started = time.time()

    def screen(freq):
        return check(c, f"screen_{freq:.2f}".replace(".", "p"), freq, SCREEN)

    def slow(freq):
        return check(c, f"slow_{freq:.2f}".replace(".", "p"), freq, SCREEN, warm=True)

    def full(freq):
        return check(c, f"all_{freq:.2f}".replace(".", "p"), freq, SWEEP_ORDER)

    def top():
        fmax = highest_passing(screen, FMAX_LOW, FMAX_HIGH, FMAX_STEP)
        if fmax is None:
            raise MeasureError(f"the divider fails at {FMAX_LOW} GHz")
        for _ in range(4):
            if full(fmax):
                return fmax
            fmax -= FMAX_STEP
        raise MeasureError("no frequency near the screen's fmax passes every ratio")

    def bottom():
        fmin = lowest_passing(slow, FMIN_LOW, FMIN_HIGH, FMIN_STEP)
        if fmin is None:
            raise MeasureError(f"the divider fails at {FMIN_HIGH} GHz")
        return fmin

    def top_bounds():
        runs = {}

        def every_ratio(freq):
            runs[freq] = {}
            return check(c, f"all_{freq:.2f}".replace(".", "p"), freq, SWEEP_ORDER,
                         periods=BOUND_PERIODS, details=runs[freq])

        fmax = first_passing(every_ratio, FMAX_BOUNDS)
        if fmax is None:
            raise MeasureError(f"the divider fails at {FMAX_BOUNDS[-1]} GHz")
        # periods of the fast run's first ratio end before the second change's ld rise
        first = runs[FMAX_BOUNDS[0]]
        until = first["segments"][min(2, len(first["segments"]) - 1)][0]
        power_up = (FMAX_BOUNDS[0] * 1e9, first["rises"], first["fb"], until)
        # the changes of that run are the reload cases: each ld rise falls at its own phase
        return fmax, (runs[fmax]["torn"], runs[fmax]["changes"]), power_up

    def bottom_bounds(power_up):
        fast, rises, fb, until = power_up

        def screen_slow(freq):
            name = f"slow_{freq:.2f}".replace(".", "p")
            try:
                if SWEEP_ORDER[0] != SCREEN[0]:
                    raise MeasureError(f"the fast run starts with {SWEEP_ORDER[0]}, not {SCREEN[0]}")
                index, following = aligned_switch(rises, fb, SCREEN[0], until, ALIGN_LAG_S)
                switch = (index, fast, following)
            except MeasureError as exc:
                print(f"{name}: {exc}; power-up at {WARM_GHZ} GHz instead", file=sys.stderr)
                return check(c, name, freq, SCREEN, warm=True, periods=BOUND_PERIODS)
            details = {}
            ok = check(c, name, freq, SCREEN, periods=BOUND_PERIODS, switch=switch, details=details)
            if not ok and details["faults"] == 0:
                print(f"{name}: no whole slow period after the switch; power-up at {WARM_GHZ} GHz",
                      file=sys.stderr)
                return check(c, name, freq, SCREEN, warm=True, periods=BOUND_PERIODS)
            return ok

        fmin = first_passing(screen_slow, FMIN_BOUNDS)
        if fmin is None:
            raise MeasureError(f"the divider fails at {FMIN_BOUNDS[-1]} GHz")
        return fmin

    search = os.environ.get("DIVIDER_SEARCH", "bounds")
    if search not in ("bounds", "full", "fmax"):
        raise ValueError(f"DIVIDER_SEARCH is {search!r}, not bounds, full or fmax")
    if c["wload"]:
        print(f"divider bench: prescaler wire-load factor {c['wload']:g}", file=sys.stderr)
    if search == "fmax":
        found = speed_search(screen)
        if found is None:
            raise MeasureError(f"the divider fails at {SPEED_START} GHz")
        print(f"divider bench: K = 13 passes at {found[0]:.2f} GHz and fails at {found[1]:.2f} GHz",
              file=sys.stderr)
        spicerun.figure("fmax_ghz", found[0])
        spicerun.figure("fmax_fail_ghz", found[1])
    else:
        if search == "bounds":
            fmax, (torn, cases), power_up = top_bounds()
            fmin = bottom_bounds(power_up)
            power_w = None
        else:
            with ThreadPoolExecutor(spicerun.workers(WORKERS)) as pool:
                jobs = [pool.submit(job) for job in (bottom, top, lambda: reload_sweep(c), lambda: power(c))]
                fmin, fmax, (torn, cases), power_w = [job.result() for job in jobs]
        spicerun.figure("fmax_ghz", fmax)
        spicerun.figure("fmin_ghz", fmin)
        spicerun.figure("torn_loads", torn)
        spicerun.figure("reload_cases", cases)
        if power_w is not None:
            spicerun.figure("power_uw", power_w * 1e6)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time()
    print(f"divider bench: {cpu:.0f} s cpu, {time.time() - started:.0f} s wall", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError, ValueError) as exc:
        print(f"divider: {exc}", file=sys.stderr)
        sys.exit(1)
