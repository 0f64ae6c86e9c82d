"""Logic bench: the logic's own RTL closes its loops around the behavioural model with the stated
band table of tests/cases/logic_table.json, after the reset test in Icarus."""

import copy
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import behavioural as bh  # noqa: E402
import spicerun  # noqa: E402

TABLE = ROOT / "tests" / "cases" / "logic_table.json"
CORNER = {"name": "nominal", "vdd": 0.70, "rspread": 1.0, "cspread": 1.0, "cwire": 0.15e-15, "temp": 25.0}
FREF = bh.FREF
HOLD = bh.HOLD
SKEW = 20e-12

# drift runs: calibrate at one end, move across the range in DRIFT_RAMP, dwell, then go on
DRIFT_START = 45e-6
DRIFT_RAMP = 20e-6
DRIFT_DWELL = 3e-6
DRIFT_END = DRIFT_START + DRIFT_RAMP + DRIFT_DWELL

# the stated laws move by 41% over temperature, about 0.14 vdd of vc1, so that cooling from any
# bracketed start stays above 0.44 vdd; the drift_down case raises every moving band's cold f0
# by this factor to take vc1 across the low end
DRIFT_DOWN_COLD_GAIN = 1.4

# window ends, and the longest stretch that vc1 may spend beyond one while lock is high: the
# logic's reaction and its band step settle (SETTLE_WAIT, 640 ns), with margin
WINDOW_LOW = 0.44
WINDOW_HIGH = 0.72
WINDOW_TOLERANCE = 3e-3
BLANKING = 1e-6

# parked: calibrated cold at K = 14 in band 7, warmed to 92 C inside the window, then asked for
# K = 15, which band 7's cold entry brackets but which now needs about 0.74 vdd
PARK_WARM = (40e-6, 46e-6, 92.0)
PARK_HOP = 48e-6

# after power-up the search loads K = 12 once the power-up wait (65 cycles) is over
POWER_UP_LOAD = 100 * bh.TREF

# a frame takes effect within 4 ref_clk periods of sle rising
TAKEN = 4 * bh.TREF + 1e-9

# frames that the port must refuse, each as (kind, bits, length), sent in lock at K = 12. Taken
# as a register would read them they are not harmless: the short and long frames hold a CTRL
# write of pd 1 in their last 16 bits, the unknown addresses alias CTRL with pd 1 on a two-bit
# decode, and the ratios alias K = 8, 13 (P on three bits), 16 (S on two bits) and 25
REFUSED = [("short", 0x1001, 15), ("long", 0x11001, 17), ("address 5", 0x5001, 16),
           ("address 13", 0xD003, 16), ("P low", 0x0020, 16), ("P high", 0x00B1, 16),
           ("S high", 0x0044, 16), ("K above 24", 0x0061, 16)]
TEST_LOW, TEST_REF, TEST_FB, TEST_LOCK, TEST_FAIL, TEST_REFUSED = range(6)
REFUSED_PROGRAM = [("ctrl", bh.ctrl_word(test_sel=TEST_REFUSED))]
for _, bits, length in REFUSED:
    REFUSED_PROGRAM += [("frame", bits, length), ("ctrl", bh.ctrl_word(test_sel=TEST_REFUSED))]
REFUSED_PROGRAM[-1] = ("ctrl", bh.ctrl_word(test_sel=TEST_FAIL))

# the first 8 bits of a CTRL write of pd 1, which the second reset of reset_in_calibration cuts
CUT_FRAME = (0x10, 8)

# parked: auto off from before the warming until after it
AUTO_OFF = 39e-6
AUTO_ON = 46.5e-6


def cycles(t):
    return int(round(t * FREF))


RUNS = [
    {"name": "start_k12", "skew": SKEW, "stop": 95e-6,
     "program": bh.cold_start(12) + [("wait", 1000)] + REFUSED_PROGRAM
     + [("ratio", 20), ("wait", 16), ("fail", bh.START_TIMEOUT), ("lock", HOLD, 5000), ("wait", 250)]},
    # the test pin on fb and ref_clk while the search runs at K = 12, then on lock
    {"name": "start_k24", "skew": -SKEW, "stop": 90e-6,
     "program": [("reset", 1), ("target", 24), ("ctrl", bh.ctrl_word(test_sel=TEST_FB)),
                 ("ctrl", bh.ctrl_word(test_sel=TEST_REF)), ("ctrl", bh.ctrl_word(test_sel=TEST_LOCK)),
                 ("lock", HOLD, bh.START_TIMEOUT), ("wait", 500)] + bh.hop(23) + [("wait", 250)]
     + bh.hop(16) + [("wait", 250), ("ratio", 16), ("wait", 400)]},
    # the second reset lands in the middle of a frame; pd is taken while the hop to K = 24, which
    # no entry brackets, loads the divider at the end of its search
    {"name": "reset_in_calibration", "stop": 150e-6,
     "program": [("reset", 1), ("target", 18), ("wait", 2400), ("frame", *CUT_FRAME, "cut"), ("reset", 0),
                 ("wait", 8), ("reset", 1), ("target", 18), ("lock", HOLD, bh.START_TIMEOUT), ("wait", 1000),
                 ("ratio", 24), ("ctrl", bh.ctrl_word(pd=1), "load"), ("wait", 4), ("ctrl", bh.ctrl_word()),
                 ("lock", HOLD, bh.START_TIMEOUT), ("wait", 250)]},
    {"name": "drift_up", "stop": 110e-6,
     "temp": [(0.0, -40.0), (DRIFT_START, -40.0), (DRIFT_START + DRIFT_RAMP, 125.0)],
     "program": bh.cold_start(14) + [("until", cycles(DRIFT_END))] + bh.hop(15) + [("wait", 250)]},
    {"name": "drift_down", "stop": 90e-6,
     "temp": [(0.0, 125.0), (DRIFT_START, 125.0), (DRIFT_START + DRIFT_RAMP, -40.0)],
     "program": bh.cold_start(14) + [("until", cycles(DRIFT_END))]},
    {"name": "gap_after_reset", "stop": 90e-6,
     "program": [("reset", 1), ("target", 20), ("fail", bh.START_TIMEOUT),
                 ("lock", HOLD, 5000), ("wait", 250)]},
    {"name": "parked", "stop": 120e-6,
     "temp": [(0.0, -40.0), (PARK_WARM[0], -40.0), (PARK_WARM[1], PARK_WARM[2])],
     "program": bh.cold_start(14) + [("until", cycles(AUTO_OFF)), ("ctrl", bh.ctrl_word(auto=0)),
                                     ("until", cycles(AUTO_ON)), ("ctrl", bh.ctrl_word(auto=1)),
                                     ("until", cycles(PARK_HOP)), ("ratio", 15), ("wait", 1000),
                                     ("lock", HOLD, bh.START_TIMEOUT), ("wait", 250)]},
    {"name": "retry_after_fail", "stop": 90e-6,
     "program": [("reset", 1), ("limit", 0), ("target", 12), ("fail", bh.START_TIMEOUT),
                 ("wait", 4000), ("limit", 15), ("wait", 4), ("ratio", 12), ("wait", 16),
                 ("lock", HOLD, bh.START_TIMEOUT), ("wait", 250)]},
]


def drift_down_table(table):
    """The stated table with every band that moves with temperature made faster when cold."""
    out = copy.deepcopy(table)
    for band in out["bands"]:
        if band["cold"] != band["hot"]:
            band["cold"]["f0"] *= DRIFT_DOWN_COLD_GAIN
    return out


TABLES = {"drift_down": drift_down_table}


# expected outcomes

def requests(record):
    return list(bh.edges(record["vcd"], "req"))


def frames(record, start=0.0, stop=np.inf):
    """Times at which sle rises from low, each the end of a frame."""
    times, values = record["vcd"]["sle_d"]
    up = np.nonzero((values[1:] == 1) & (values[:-1] == 0))[0] + 1
    t = times[up]
    return t[(t > start) & (t <= stop)]


def follows(record, name, start, stop):
    """Problems where test_out differs from a pin of the logic between start and stop, judged
    just after every change of either."""
    vcd = record["vcd"]
    times = sorted({float(x) for n in ("test_out", name) for x in vcd[n + "_d"][0] if start <= x <= stop} | {start})
    wrong = [x for x in times if bh.field_at(vcd, "test_out", x + 0.5e-9) != bh.field_at(vcd, name, x + 0.5e-9)]
    if wrong:
        return [f"test_out differs from {name} {len(wrong)} times, first at {wrong[0] * 1e6:.3f} us"]
    return []


def first_lock(record, after=0.0):
    rises = bh.edges(record["vcd"], "lock", 1, after)
    return float(rises[0]) if len(rises) else None


def steady(record, start, stop):
    """Lock held, fail low, from start to stop: no lock falls and no fail rises."""
    problems = []
    falls = bh.edges(record["vcd"], "lock", 0, start, stop)
    if len(falls):
        problems.append(f"lock fell {len(falls)} times, first at {falls[0] * 1e6:.3f} us")
    fails = bh.edges(record["vcd"], "fail", 1, start, stop)
    if len(fails):
        problems.append(f"fail rose at {fails[0] * 1e6:.3f} us")
    return problems


def locked_in_time(record, k, at):
    locked = first_lock(record)
    if locked is None:
        return ["never locked"]
    return bh.locked_at(record, at, k * FREF)


def locked_with_room(record, table, k, temp=25.0):
    """Problems at the run's end: the loop not locked at K, or held in a band that does not
    bracket K fref inside the window at temp."""
    problems = bh.locked_at(record, record["end"], k * FREF)
    band = bh.field_at(record["vcd"], "band", record["end"])
    if band not in bh.reaching_bands(table, k * FREF, temp):
        where = "" if temp == 25.0 else f" at {temp:.0f} C"
        problems.append(f"band {band} does not bracket {k * FREF / 1e9:.2f} GHz{where}")
    return problems


def case_start(k, run):
    def check(records, table):
        r = records[run]
        return locked_in_time(r, k, requests(r)[0] if requests(r) else r["end"])
    return check


def case_no_chatter(run):
    def check(records, table):
        r = records[run]
        locked = first_lock(r)
        if locked is None:
            return ["never locked"]
        stop = requests(r)[0] if requests(r) else r["end"]
        if stop - locked < 2e-6:
            return [f"lock held only {(stop - locked) * 1e6:.2f} us, too short to judge"]
        return steady(r, locked, stop) + bh.locked_at(r, stop, table_ratio(r, locked) * FREF)
    return check


def table_ratio(record, t):
    return 4 * bh.field_at(record["vcd"], "p", t) + bh.field_at(record["vcd"], "s", t)


def check_unreachable(records, table):
    # K = 20 lies in the table's gap at 25 C: fail rises and the loop relocks at 3.0 GHz, K = 12
    r = records["start_k12"]
    if not requests(r):
        return ["the run ended before the request (a lock wait timed out)"]
    t_req = requests(r)[0]
    problems = []
    fails = bh.edges(r["vcd"], "fail", 1, t_req)
    if not len(fails):
        problems.append("fail never rose")
    if bh.field_at(r["vcd"], "fail", r["end"]) != 1:
        problems.append("fail low at the end")
    problems += [p for p in bh.locked_at(r, r["end"], 12 * FREF) if p != "fail high"]
    if table_ratio(r, r["end"]) != 12:
        problems.append(f"ratio {table_ratio(r, r['end'])} held, not 12")
    return problems


def check_hop_inside(records, table):
    r = records["start_k24"]
    if len(requests(r)) < 2:
        return ["the run ended before both hops (a lock wait timed out)"]
    t24, t23 = requests(r)[:2]
    band = bh.field_at(r["vcd"], "band", t24 - 1e-12)
    if band not in bh.reaching_bands(table, 23 * FREF, 25.0):
        return [f"band {band} held at K = 24 does not bracket K = 23, so the hop cannot stay in it"]
    problems = bh.locked_at(r, t23, 23 * FREF)
    after = bh.field_at(r["vcd"], "band", t23 - 1e-12)
    if after != band:
        problems.append(f"band changed from {band} to {after}")
    return problems


def check_hop_across(records, table):
    r = records["start_k24"]
    if len(requests(r)) < 2:
        return ["the run ended before the hop (a lock wait timed out)"]
    t23 = requests(r)[1]
    before = bh.field_at(r["vcd"], "band", t23 - 1e-12)
    after = bh.field_at(r["vcd"], "band", r["end"])
    problems = bh.locked_at(r, r["end"], 16 * FREF)
    if after == before or after not in bh.reaching_bands(table, 16 * FREF, 25.0):
        problems.append(f"band {after} after the hop from band {before}")
    return problems


def check_reset_in_calibration(records, table):
    r = records["reset_in_calibration"]
    resets = bh.edges(r["vcd"], "rst_n", 0)
    problems = []
    if not len(resets):
        return ["no reset applied"]
    if bh.field_at(r["vcd"], "busy", resets[0] - 1e-12) != 1:
        problems.append("the logic was not calibrating when reset came")
    at_reset = bh.outputs_at(r["vcd"], resets[0] + 20e-9)
    if at_reset["lock"] != 0 or at_reset["pc"] != 0:
        problems.append(f"in reset: lock {at_reset['lock']}, pump code {at_reset['pc']}")
    if not requests(r):
        return problems + ["the run ended before the hop (a lock wait timed out)"]
    return problems + bh.locked_at(r, requests(r)[0], 18 * FREF)


def lock_high(record, times):
    """Whether lock is high at each of times."""
    changes, values = record["vcd"]["lock_d"]
    i = np.searchsorted(changes, times, side="right") - 1
    return (i >= 0) & (values[np.maximum(i, 0)] == 1)


def excursions(record, vdd, start, stop):
    """(begin, end, side) of every stretch from start to stop in which vc1 lies beyond a window
    end by more than WINDOW_TOLERANCE while lock is high."""
    t, v = record["analog"]["time"], record["analog"]["vc1"]
    span = (t >= start) & (t <= stop)
    t, v = t[span], v[span]
    high = v > WINDOW_HIGH * vdd + WINDOW_TOLERANCE
    low = v < WINDOW_LOW * vdd - WINDOW_TOLERANCE
    outside = (high | low) & lock_high(record, t)
    edges = np.diff(np.concatenate(([0], outside.astype(int), [0])))
    begins, ends = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1
    return [(float(t[b]), float(t[e]), "high" if high[b] else "low") for b, e in zip(begins, ends)]


def band_changes(record, start, stop):
    """(time, band before, band after) of every band change from start to stop."""
    vcd = record["vcd"]
    times = sorted({float(x) for n in bh.FIELDS["band"] for x in vcd[n + "_d"][0] if start < x <= stop})
    out = []
    for x in times:
        before, after = bh.field_at(vcd, "band", x - 1e-12), bh.field_at(vcd, "band", x)
        if before != after:
            out.append((x, before, after))
    return out


def window_problems(record, vdd, start, stop):
    """vc1 beyond a window end while lock is high is allowed only as the blanking of a band step:
    the stretch must hold a band change and last at most BLANKING."""
    problems = []
    changes = band_changes(record, start, stop)
    for begin, end, side in excursions(record, vdd, start, stop):
        held = [c for c in changes if begin <= c[0] <= end]
        if not held:
            problems.append(f"vc1 beyond the {side} end with lock high from {begin * 1e6:.3f} to "
                            f"{end * 1e6:.3f} us, no band step")
        elif end - begin > BLANKING:
            problems.append(f"vc1 beyond the {side} end with lock high for {(end - begin) * 1e9:.0f} ns")
    return problems


def drift_problems(record, vdd, start, stop, upward):
    """The drift must cross the window end it moves toward and step the band at least once
    toward the window centre, and vc1 must keep inside the window while lock is high."""
    t, v = record["analog"]["time"], record["analog"]["vc1"]
    span = (t >= start) & (t <= stop) & lock_high(record, t)
    if not span.any():
        return ["lock never high"]
    problems = []
    if upward and v[span].max() < WINDOW_HIGH * vdd:
        problems.append(f"vc1 rose only to {v[span].max() / vdd:.3f} vdd in lock, short of the high end")
    if not upward and v[span].min() > WINDOW_LOW * vdd:
        problems.append(f"vc1 fell only to {v[span].min() / vdd:.3f} vdd in lock, short of the low end")
    steps = [c for c in band_changes(record, start, stop) if (c[2] > c[1]) == upward]
    if not steps:
        problems.append("no band step " + ("up" if upward else "down"))
    return problems + window_problems(record, vdd, start, stop)


def case_drift(run, k, upward):
    def check(records, table):
        r = records[run]
        locked = first_lock(r)
        if locked is None:
            return ["never locked"]
        if locked > DRIFT_START:
            return [f"locked at {locked * 1e6:.1f} us, after the drift began"]
        stop = requests(r)[0] if requests(r) else r["end"]
        problems = steady(r, locked, stop)
        for t in (DRIFT_START, DRIFT_END):
            problems += [f"at {t * 1e6:.0f} us: {p}" for p in bh.locked_at(r, t, k * FREF)]
        return problems + drift_problems(r, table["vdd"], locked, stop, upward)
    return check


def check_stale_hop(records, table):
    # warm, the bands that reached K = 15 when cold no longer do; the logic must find one that does
    r = records["drift_up"]
    if not requests(r):
        return ["the hop was never requested"]
    problems = locked_with_room(r, table, 15, 125.0)
    if r["timed_out"]:
        problems.append("the program's lock wait timed out")
    return problems


def check_fallback(records, table):
    # no lock since reset and K = 20 unreachable: K = 12 in a band that brackets 3.0 GHz, fail high
    r = records["gap_after_reset"]
    out = bh.outputs_at(r["vcd"], r["end"])
    expected = {"pd_n": 1, "p": 3, "s": 0, "pre_en": 0, "lock": 1, "fail": 1, "busy": 0}
    problems = [f"{n} = {out[n]}, expected {v}" for n, v in expected.items() if out[n] != v]
    if out["band"] not in bh.reaching_bands(table, 12 * FREF, 25.0):
        problems.append(f"band {out['band']} does not bracket 3.0 GHz")
    if not 12 <= out["pc"] <= 127:
        problems.append(f"pump code {out['pc']} outside 12 to 127")
    if not 0 <= out["sel"] <= 4 or not 0 <= out["wsel"] <= 3 or out["ld"] < 0:
        problems.append(f"sel {out['sel']}, wsel {out['wsel']}, ld {out['ld']}")
    vdd = table["vdd"]
    v = bh.mean_over(r["analog"]["time"], r["analog"]["vc1"], r["end"] - 100e-9, r["end"])
    low = 0.44 if out["wsel"] == 0 else 0.42 + 0.08 * out["wsel"]
    high = 0.72 if out["wsel"] == 3 else 0.50 + 0.08 * out["wsel"]
    if not (low * vdd - 0.01 <= v <= high * vdd + 0.01):
        problems.append(f"vc1 {v:.3f} V outside segment {out['wsel']}")
    f = bh.frequency_over(r["analog"]["time"], r["analog"]["cycles"], r["end"] - 200e-9, r["end"])
    if abs(f / (12 * FREF) - 1) > bh.TOLERANCE:
        problems.append(f"{f / 1e9:.5g} GHz, not 3.0")
    return problems


def check_held_ratio(records, table):
    # in lock with fail low, the held ratio requested again: lock stays high, nothing moves
    r = records["start_k24"]
    if len(requests(r)) < 3:
        return ["the run ended before the held ratio's request (a lock wait timed out)"]
    held = requests(r)[2]
    vcd = r["vcd"]
    before = bh.outputs_at(vcd, held - 1e-12)
    if before["lock"] != 1 or before["fail"] != 0 or table_ratio(r, held) != 16:
        return [f"not in lock at K = 16 with fail low at the request: {before}"]
    problems = steady(r, held, r["end"])
    if len(bh.edges(vcd, "busy", 1, held, r["end"])):
        problems.append("busy rose")
    if len(bh.edges(vcd, "ld", 1, held, r["end"])):
        problems.append("ld rose")
    after = bh.outputs_at(vcd, r["end"])
    for name in ("band", "pc", "p", "s", "pre_en"):
        if after[name] != before[name]:
            problems.append(f"{name} moved from {before[name]} to {after[name]}")
    return problems + bh.locked_at(r, r["end"], 16 * FREF)


def check_power_down_in_hop(records, table):
    # pd while the hop's load is pending: after power-up the search loads K = 12 again (ld
    # rises within 100 cycles) and the loop locks at the requested K = 24 in a band that
    # brackets it
    r = records["reset_in_calibration"]
    vcd = r["vcd"]
    if not requests(r):
        return ["the hop was never requested"]
    hop = requests(r)[0]
    downs = bh.edges(vcd, "pd_n", 0, hop)
    ups = bh.edges(vcd, "pd_n", 1, hop)
    if not len(downs) or not len(ups):
        return ["pd_n did not fall and rise after the hop"]
    if bh.field_at(vcd, "ld", downs[0] - 1e-12) != 1:
        return [f"pd came at {downs[0] * 1e6:.3f} us, outside the hop's load"]
    problems = []
    first = first_lock(r, ups[0])
    loads = bh.edges(vcd, "ld", 1, ups[0], first if first is not None else r["end"])
    if not len(loads):
        problems.append("no divider load between power-up and lock")
    elif loads[0] - ups[0] > POWER_UP_LOAD:
        problems.append(f"the first divider load came {(loads[0] - ups[0]) * 1e9:.0f} ns after power-up, "
                        "not the search's")
    elif 4 * bh.field_at(vcd, "p", loads[0]) + bh.field_at(vcd, "s", loads[0]) != 12:
        problems.append("the search's divider load was not K = 12")
    if first is None:
        return problems + ["never locked after power-up"]
    return problems + locked_with_room(r, table, 24)


def check_parked(records, table):
    # band 7 reaches K = 15 at 92 C only beyond the window's high end: the logic must not store
    # that lock as good, and must search and lock at K = 15 with room
    r = records["parked"]
    vcd, analog = r["vcd"], r["analog"]
    vdd = table["vdd"]
    if len(requests(r)) != 1:
        return ["the hop was never requested"]
    hop = requests(r)[0]
    if bh.field_at(vcd, "band", hop) != 7:
        return [f"band {bh.field_at(vcd, 'band', hop)} held before the hop, not 7"]
    t, v = analog["time"], analog["vc1"]
    band7 = np.array([bh.field_at(vcd, "band", x) == 7 for x in t[t > hop][::50]])
    later = t[t > hop][::50]
    parked = later[band7 & (v[t > hop][::50] > WINDOW_HIGH * vdd + WINDOW_TOLERANCE) & lock_high(r, later)]
    if not len(parked):
        return ["the loop never held lock in band 7 beyond the high end"]
    problems = []
    for fall in bh.edges(vcd, "busy", 0, hop):
        level = bh.mean_over(t, v, fall - 100e-9, fall)
        if not WINDOW_LOW * vdd - WINDOW_TOLERANCE <= level <= WINDOW_HIGH * vdd + WINDOW_TOLERANCE:
            problems.append(f"stored as good at {fall * 1e6:.2f} us with vc1 at {level / vdd:.3f} vdd")
    if not len(bh.edges(vcd, "pre_en", 1, hop)):
        problems.append("no search after the hop")
    return problems + locked_with_room(r, table, 15, PARK_WARM[2])


def check_retry_after_fail(records, table):
    # a cold start with band_limit 0 finds no band and no fallback: the logic idles at K = 12
    # with lock low and fail high; K = 12 requested with the limit lifted must search again
    r = records["retry_after_fail"]
    vcd = r["vcd"]
    if not requests(r):
        return ["the run ended before the request (the wait for fail timed out)"]
    retry = requests(r)[0]
    before = bh.outputs_at(vcd, retry - 1e-12)
    if before["lock"] != 0 or before["fail"] != 1 or before["busy"] != 0 or table_ratio(r, retry) != 12:
        return [f"not idle at K = 12 with fail high before the request: {before}"]
    problems = []
    if not len(bh.edges(vcd, "busy", 1, retry)):
        problems.append("busy never rose after the request")
    if not len(bh.edges(vcd, "ld", 1, retry)):
        problems.append("no divider load after the request, so no search")
    return problems + locked_with_room(r, table, 12)


def check_refused(records, table):
    # in lock at K = 12: each refused frame raises refused and moves nothing, fail stays low, and
    # the good frame after it clears refused
    r = records["start_k12"]
    vcd = r["vcd"]
    locked, hops = first_lock(r), requests(r)
    if locked is None or not hops:
        return ["the run ended before the refused frames (a lock wait timed out)"]
    sent = frames(r, locked, hops[0] - 1e-12)
    expected = [False] + [bad for _ in REFUSED for bad in (True, False)]
    if len(sent) != len(expected):
        return [f"{len(sent)} frames between lock and the request, expected {len(expected)}"]
    problems = steady(r, sent[0], hops[0])
    before = bh.outputs_at(vcd, sent[0])
    for name, level in (("busy", 1), ("ld", 1), ("pd_n", 0)):
        if len(bh.edges(vcd, name, level, sent[0], hops[0])):
            problems.append(f"{name} {'rose' if level else 'fell'}")
    labels = ["CTRL"] + [label for kind, _, _ in REFUSED for label in (kind, "CTRL")]
    for i, (at, bad) in enumerate(zip(sent, expected)):
        until = sent[i + 1] if i + 1 < len(sent) else hops[0]
        now = bh.outputs_at(vcd, at + TAKEN)
        if now["refused"] != int(bad):
            problems.append(f"{labels[i]} frame at {at * 1e6:.3f} us: refused {now['refused']}")
        if len(bh.edges(vcd, "refused", 1 - int(bad), at + TAKEN, until)):
            problems.append(f"refused changed after the {labels[i]} frame before the next frame")
        moved = [n for n in ("pd_n", "band", "pc", "p", "s", "pre_en", "sel", "wsel") if now[n] != before[n]]
        if moved:
            problems.append(f"{labels[i]} frame moved {', '.join(moved)}")
    return problems


def check_test_status(records, table):
    # test_out on refused through the refused frames, then on fail through the request in the gap
    r = records["start_k12"]
    locked, hops = first_lock(r), requests(r)
    if locked is None or not hops:
        return ["the run ended before the test pin was set (a lock wait timed out)"]
    sent = frames(r, locked, hops[0] - 1e-12)
    if len(sent) < 2:
        return ["no frames between lock and the request"]
    problems = follows(r, "refused", sent[0] + TAKEN, sent[-1])
    problems += follows(r, "fail", sent[-1] + TAKEN, r["end"])
    if len(bh.edges(r["vcd"], "refused", 1, sent[0], sent[-1])) != len(REFUSED):
        problems.append("refused did not rise once a refused frame")
    if not len(bh.edges(r["vcd"], "fail", 1, sent[-1], r["end"])):
        problems.append("fail never rose with the test pin on it")
    return problems


def pin_edges(record, start, stop):
    return len(bh.edges(record["vcd"], "test_out", 1, start, stop))


def check_test_clocks(records, table):
    # while the search runs at K = 12 fb is off fref, so that the counts tell fb from ref_clk:
    # the pin must give fb's rises (the oscillator's divided phase) and then ref_clk's
    r = records["start_k24"]
    resets = bh.edges(r["vcd"], "rst_n", 1)
    if not len(resets):
        return ["rst_n never rose"]
    sent = frames(r, resets[0])
    if len(sent) < 6:
        return ["the run ended before the test pin was set"]
    problems = []
    t, phase = r["analog"]["time"], r["analog"]["phase"]
    for name, start, stop in (("fb", sent[3], sent[4]), ("ref_clk", sent[4], sent[5])):
        start += TAKEN
        counted = pin_edges(r, start, stop)
        fb = float(np.interp(stop, t, phase) - np.interp(start, t, phase))
        ref = (stop - start) * FREF
        if abs(fb - ref) < 8:
            problems.append(f"{name} window: fb gives {fb:.1f} rises and ref_clk {ref:.1f}, too close to tell apart")
        expected = fb if name == "fb" else ref
        if abs(counted - expected) > 2:
            problems.append(f"{name} window: {counted} rises on the test pin, {expected:.1f} expected "
                            f"(fb {fb:.1f}, ref_clk {ref:.1f})")
    return problems


def check_test_lock(records, table):
    # the test pin on lock from before the cold start's lock through the hops
    r = records["start_k24"]
    resets = bh.edges(r["vcd"], "rst_n", 1)
    sent = frames(r, resets[0]) if len(resets) else []
    if len(sent) < 6:
        return ["the run ended before the test pin was set"]
    problems = follows(r, "lock", sent[5] + TAKEN, r["end"])
    changes = len(bh.edges(r["vcd"], "lock", 1, sent[5], r["end"])) + len(bh.edges(r["vcd"], "lock", 0, sent[5], r["end"]))
    if changes < 3:
        problems.append(f"lock changed {changes} times with the pin on it, too few to judge")
    return problems


def check_reset_in_frame(records, table):
    # the second reset cuts a frame: the first frame after it (CTRL, pd 1) is taken whole
    r = records["reset_in_calibration"]
    vcd = r["vcd"]
    falls = bh.edges(vcd, "rst_n", 0)
    if not len(falls):
        return ["no reset applied"]
    if bh.field_at(vcd, "sle", falls[0]) != 0:
        return ["sle was high when the reset came, so no frame was cut"]
    rises = bh.edges(vcd, "rst_n", 1, falls[0])
    sent = frames(r, rises[0]) if len(rises) else []
    if not len(sent):
        return ["no frame after the reset"]
    problems = []
    after = bh.outputs_at(vcd, sent[0] + TAKEN + bh.TREF)
    if after["refused"] != 0:
        problems.append("the first frame after the reset was refused")
    if after["pd_n"] != 0:
        problems.append("the first frame after the reset (pd 1) did not power down")
    return problems


def check_auto_off(records, table):
    # auto 0 while warming in lock: band, code and segment stay although vc1 leaves the segment
    # (a window comparator fires), and tracking resumes with auto 1
    r = records["parked"]
    vcd = r["vcd"]
    locked, hops = first_lock(r), requests(r)
    if locked is None or not hops:
        return ["the run ended before the hop (a lock wait timed out)"]
    sent = frames(r, locked, hops[0] - 1e-12)
    if len(sent) != 2:
        return [f"{len(sent)} frames between lock and the hop, expected 2"]
    off, on = sent[0] + TAKEN, sent[1]
    problems = steady(r, off, on)
    held = bh.outputs_at(vcd, off)
    for x in sorted({float(x) for n in bh.FIELDS["band"] + bh.FIELDS["pc"] + bh.FIELDS["wsel"]
                     for x in vcd[n + "_d"][0] if off < x <= on}):
        now = bh.outputs_at(vcd, x)
        moved = [n for n in ("band", "pc", "wsel") if now[n] != held[n]]
        if moved:
            problems.append(f"{', '.join(moved)} moved at {x * 1e6:.3f} us with auto 0")
            break
    if not len(bh.edges(vcd, "hi", 1, off, on)) and not len(bh.edges(vcd, "lo_n", 0, off, on)):
        problems.append("vc1 never left the held segment, so the case shows nothing")
    resumed = [x for n in bh.FIELDS["wsel"] + bh.FIELDS["band"] for x in vcd[n + "_d"][0] if on < x < hops[0]]
    if not resumed:
        problems.append("no segment or band step after auto 1")
    return problems


CASES = [
    ("cold start, K = 12", "start_k12", case_start(12, "start_k12")),
    ("cold start, K = 24", "start_k24", case_start(24, "start_k24")),
    ("fb 20 ps late: lock neither chatters nor drops", "start_k12", case_no_chatter("start_k12")),
    ("fb 20 ps early: lock neither chatters nor drops", "start_k24", case_no_chatter("start_k24")),
    ("fb exactly at fref: lock neither chatters nor drops", "reset_in_calibration",
     case_no_chatter("reset_in_calibration")),
    ("hop inside a band, K 24 to 23", "start_k24", check_hop_inside),
    ("hop across bands, K 23 to 16", "start_k24", check_hop_across),
    ("request in the gap: fail, relock at the old frequency", "start_k12", check_unreachable),
    ("request in the gap right after reset: fallback", "gap_after_reset", check_fallback),
    ("reset during calibration", "reset_in_calibration", check_reset_in_calibration),
    ("drift -40 to 125 C at K = 14: band steps up", "drift_up", case_drift("drift_up", 14, True)),
    ("drift 125 to -40 C at K = 14: band steps down", "drift_down", case_drift("drift_down", 14, False)),
    ("hop after warming past a stale entry, K 14 to 15", "drift_up", check_stale_hop),
    ("held ratio requested in lock: lock stays high", "start_k24", check_held_ratio),
    ("pd during a hop's load: search and lock at K = 24", "reset_in_calibration", check_power_down_in_hop),
    ("parked beyond the high end after a hop: searched, not stored", "parked", check_parked),
    ("K = 12 after a failed cold start: searches again", "retry_after_fail", check_retry_after_fail),
    ("refused frames in lock: old values kept, refused apart from fail", "start_k12", check_refused),
    ("test_out on refused, then on fail", "start_k12", check_test_status),
    ("test_out on fb and ref_clk at their rates", "start_k24", check_test_clocks),
    ("test_out on lock", "start_k24", check_test_lock),
    ("reset in the middle of a frame: the next frame is taken", "reset_in_calibration", check_reset_in_frame),
    ("CTRL auto 0 holds band, code and segment in lock", "parked", check_auto_off),
]


def judge(records, table, errors):
    """Each case with its problems; a case whose run did not complete fails."""
    results = []
    for name, run, check in CASES:
        if run in errors:
            results.append((name, [f"run {run} failed: {errors[run]}"]))
            continue
        # a check that cannot run on what a run left (a missing request, an empty window) fails
        # its case and the others still run
        try:
            problems = check(records, table)
        except (bh.ModelError, spicerun.SimulationError, IndexError, ValueError, KeyError) as exc:
            problems = [f"check could not run: {type(exc).__name__}: {exc}"]
        results.append((name, problems))
    return results


def run_one(run, table, folder, logic, osdi):
    case = {"temp": [(0.0, 25.0)], **run}
    own = TABLES.get(run["name"], lambda stated: stated)(table)
    return bh.run_case(CORNER, own, case, folder / run["name"], logic, osdi)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    table = bh.load_table(TABLE)

    import logic_reset
    reset = logic_reset.run(folder / "reset")

    osdi = bh.compile_osc(folder / "build")
    logic = bh.compile_logic(folder / "build")
    records, errors, cpu = {}, {}, 0.0
    with ThreadPoolExecutor(spicerun.workers(2)) as pool:
        futures = {run["name"]: pool.submit(run_one, run, table, folder, logic, osdi) for run in RUNS}
        for name, future in futures.items():
            try:
                records[name] = r = future.result()
                cpu += r["cpu_s"]
                print(f"run {name}: {r['end'] * 1e6:.1f} us simulated, {r['cpu_s']:.1f} s cpu", flush=True)
            except (bh.ModelError, spicerun.SimulationError) as exc:
                errors[name] = str(exc)
                print(f"run {name}: {exc}", flush=True)

    results = judge(records, table, errors)
    for name, problems in results:
        print(("pass  " if not problems else "MISS  ") + name + ("" if not problems else ": " + "; ".join(problems)))
    for run in ("drift_up", "drift_down"):
        if run in records:
            r = records[run]
            locked = first_lock(r)
            if locked is not None:
                print(f"{run}: states passed through (model/linear.py at the held band, code and segment)")
                own = TABLES.get(run, lambda stated: stated)(table)
                for line in bh.loop_state(CORNER, own, r, 14, locked, r["end"]):
                    print(line)
    print(f"ngspice cpu {cpu:.1f} s, bench cpu {time.process_time() - started:.1f} s", flush=True)

    (unknown_outputs, outputs), (unknown_state, state) = reset["outputs"], reset["state"]
    print(f"reset test: {unknown_outputs} of {outputs} output bits and {unknown_state} of {state} "
          "flops unknown", flush=True)
    spicerun.figure("failures", sum(1 for _, p in results if p))
    spicerun.figure("cases", len(results))
    spicerun.figure("unknown_outputs", unknown_outputs)
    spicerun.figure("outputs_checked", outputs)
    spicerun.figure("unknown_state", unknown_state)
    spicerun.figure("state_checked", state)
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
