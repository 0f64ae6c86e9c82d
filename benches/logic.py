"""Logic bench: the logic's own RTL closes its loops around the behavioural model with the stated
band table of tests/cases/logic_table.json, then the reset test in Icarus."""

import os
import sys
import time
from pathlib import Path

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


def cycles(t):
    return int(round(t * FREF))


RUNS = [
    {"name": "start_k12", "skew": SKEW, "stop": 80e-6,
     "program": bh.cold_start(12) + [("wait", 1000), ("ratio", 20), ("wait", 16),
                                     ("fail", bh.START_TIMEOUT), ("lock", HOLD, 5000), ("wait", 250)]},
    {"name": "start_k24", "skew": -SKEW, "stop": 90e-6,
     "program": bh.cold_start(24) + [("wait", 500)] + bh.hop(23) + [("wait", 250)]
     + bh.hop(16) + [("wait", 250)]},
    {"name": "reset_in_calibration", "stop": 90e-6,
     "program": [("target", 18), ("wait", 4), ("reset", 1), ("wait", 2500), ("reset", 0), ("wait", 8),
                 ("reset", 1), ("lock", HOLD, bh.START_TIMEOUT), ("wait", 1000)]},
    {"name": "drift_up", "stop": 110e-6,
     "temp": [(0.0, -40.0), (DRIFT_START, -40.0), (DRIFT_START + DRIFT_RAMP, 125.0)],
     "program": bh.cold_start(14) + [("until", cycles(DRIFT_END))] + bh.hop(15) + [("wait", 250)]},
    {"name": "drift_down", "stop": 90e-6,
     "temp": [(0.0, 125.0), (DRIFT_START, 125.0), (DRIFT_START + DRIFT_RAMP, -40.0)],
     "program": bh.cold_start(14) + [("until", cycles(DRIFT_END))]},
    {"name": "gap_after_reset", "stop": 90e-6,
     "program": [("target", 20), ("wait", 4), ("reset", 1), ("fail", bh.START_TIMEOUT),
                 ("lock", HOLD, 5000), ("wait", 250)]},
]


# expected outcomes

def requests(record):
    return list(bh.edges(record["vcd"], "req"))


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
    return problems + bh.locked_at(r, r["end"], 18 * FREF)


def case_drift(run, k):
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
        return problems
    return check


def check_stale_hop(records, table):
    # warm, the bands that reached K = 15 when cold no longer do; the logic must find one that does
    r = records["drift_up"]
    if not requests(r):
        return ["the hop was never requested"]
    problems = bh.locked_at(r, r["end"], 15 * FREF)
    band = bh.field_at(r["vcd"], "band", r["end"])
    if band not in bh.reaching_bands(table, 15 * FREF, 125.0):
        problems.append(f"band {band} does not bracket 3.75 GHz at 125 C")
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
    ("drift -40 to 125 C at K = 14", "drift_up", case_drift("drift_up", 14)),
    ("drift 125 to -40 C at K = 14", "drift_down", case_drift("drift_down", 14)),
    ("hop after warming past a stale entry, K 14 to 15", "drift_up", check_stale_hop),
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    table = bh.load_table(TABLE)

    import logic_reset
    unknown, checked = logic_reset.run(folder / "reset")

    osdi = bh.compile_osc(folder / "build")
    logic = bh.compile_logic(folder / "build")
    records, errors, cpu = {}, {}, 0.0
    for run in RUNS:
        case = {"temp": [(0.0, 25.0)], **run}
        try:
            records[run["name"]] = bh.run_case(CORNER, table, case, folder / run["name"], logic, osdi)
            r = records[run["name"]]
            cpu += r["cpu_s"]
            print(f"run {run['name']}: {r['end'] * 1e6:.1f} us simulated, {r['cpu_s']:.1f} s cpu", flush=True)
        except (bh.ModelError, spicerun.SimulationError) as exc:
            errors[run["name"]] = str(exc)
            print(f"run {run['name']}: {exc}", flush=True)

    results = judge(records, table, errors)
    for name, problems in results:
        print(("pass  " if not problems else "MISS  ") + name + ("" if not problems else ": " + "; ".join(problems)))
    for run in ("drift_up", "drift_down"):
        if run in records:
            r = records[run]
            locked = first_lock(r)
            if locked is not None:
                print(f"{run}: states passed through (model/linear.py at the held band, code and segment)")
                for line in bh.loop_state(CORNER, table, r, 14, locked, r["end"]):
                    print(line)
    print(f"ngspice cpu {cpu:.1f} s, bench cpu {time.process_time() - started:.1f} s", flush=True)

    spicerun.figure("failures", sum(1 for _, p in results if p))
    spicerun.figure("cases", len(results))
    spicerun.figure("unknown_outputs", unknown)
    spicerun.figure("outputs_checked", checked)
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
