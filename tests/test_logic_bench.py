from pathlib import Path

import numpy as np
import pytest

import behavioural as bh
import logic

CASES = Path(__file__).parent / "cases"


def record():
    t = np.arange(0, 10e-9, 1e-9)
    analog = {"time": t, "cycles": 3.0e9 * t, "vc1": np.full_like(t, 0.35)}
    return {"vcd": bh.read_vcd(CASES / "behavioural_small.vcd"), "analog": analog, "end": 9e-9}


def test_steady_counts_a_lock_drop():
    r = record()
    assert logic.steady(r, 0.0, 2e-9) == []
    problems = logic.steady(r, 0.0, 5e-9)
    assert len(problems) == 1 and "fell 1 times" in problems[0]


def test_first_lock_after_a_time():
    r = record()
    assert logic.first_lock(r) == pytest.approx(1e-9)
    assert logic.first_lock(r, 2e-9) == pytest.approx(4e-9)
    assert logic.first_lock(r, 5e-9) is None


def test_a_check_that_cannot_run_fails_its_case():
    def broken(records, table):
        return [][0]
    saved = logic.CASES
    try:
        logic.CASES = [("broken", "run", broken), ("fine", "run", lambda records, table: [])]
        results = dict(logic.judge({"run": record()}, {}, {}))
        assert results["broken"] and "IndexError" in results["broken"][0]
        assert results["fine"] == []
        results = dict(logic.judge({}, {}, {"run": "ngspice exit code 1"}))
        assert all(results.values())
    finally:
        logic.CASES = saved


def test_every_case_names_a_run():
    names = {run["name"] for run in logic.RUNS}
    assert len(logic.CASES) >= 8
    assert all(run in names for _, run, _ in logic.CASES)


VDD = 0.7


def drift_record(vc1, lock=((0.0, 1),), bands=((0.0, 7),)):
    """A record on a 1 ns grid over 10 us: vc1 as (start, stop, level) stretches over 0.58 vdd,
    lock and band as (time, value) changes."""
    t = np.arange(0, 10e-6, 1e-9)
    v = np.full_like(t, 0.58 * VDD)
    for start, stop, level in vc1:
        v[(t >= start) & (t < stop)] = level * VDD
    vcd = {"lock_d": (np.array([x for x, _ in lock]), np.array([b for _, b in lock]))}
    for bit, name in enumerate(["band0", "band1", "band2", "band3"]):
        vcd[name + "_d"] = (np.array([x for x, _ in bands]), np.array([(b >> bit) & 1 for _, b in bands]))
    return {"vcd": vcd, "analog": {"time": t, "vc1": v}, "end": t[-1]}


def test_short_excursion_with_a_band_step_is_blanking():
    r = drift_record([(2e-6, 2.4e-6, 0.73)], bands=[(0.0, 7), (2.1e-6, 8)])
    assert logic.window_problems(r, VDD, 0.0, 10e-6) == []
    assert logic.excursions(r, VDD, 0.0, 10e-6) == [(pytest.approx(2e-6), pytest.approx(2.399e-6), "high")]


def test_long_excursion_or_one_without_a_step_fails():
    r = drift_record([(2e-6, 3.5e-6, 0.73)], bands=[(0.0, 7), (2.1e-6, 8)])
    problems = logic.window_problems(r, VDD, 0.0, 10e-6)
    assert len(problems) == 1 and "for 1499 ns" in problems[0]
    r = drift_record([(2e-6, 2.4e-6, 0.43)])
    problems = logic.window_problems(r, VDD, 0.0, 10e-6)
    assert len(problems) == 1 and "low end" in problems[0] and "no band step" in problems[0]


def test_excursion_counts_only_with_lock_high_and_past_the_tolerance():
    r = drift_record([(2e-6, 5e-6, 0.75)], lock=[(0.0, 1), (1.9e-6, 0), (5.1e-6, 1)])
    assert logic.excursions(r, VDD, 0.0, 10e-6) == []
    inside = 0.72 + 0.002 / VDD
    outside = 0.72 + 0.004 / VDD
    assert logic.excursions(drift_record([(2e-6, 5e-6, inside)]), VDD, 0.0, 10e-6) == []
    assert len(logic.excursions(drift_record([(2e-6, 5e-6, outside)]), VDD, 0.0, 10e-6)) == 1


def test_drift_needs_the_crossing_and_a_step_toward_the_centre():
    up = drift_record([(2e-6, 2.3e-6, 0.725)], bands=[(0.0, 7), (2.1e-6, 8)])
    assert logic.drift_problems(up, VDD, 0.0, 10e-6, True) == []
    problems = logic.drift_problems(up, VDD, 0.0, 10e-6, False)
    assert any("short of the low end" in p for p in problems) and "no band step down" in problems
    down = drift_record([(2e-6, 2.3e-6, 0.435)], bands=[(0.0, 7), (2.1e-6, 6)])
    assert logic.drift_problems(down, VDD, 0.0, 10e-6, False) == []
    problems = logic.drift_problems(down, VDD, 0.0, 10e-6, True)
    assert any("short of the high end" in p for p in problems) and "no band step up" in problems
    still = drift_record([])
    assert len(logic.drift_problems(still, VDD, 0.0, 10e-6, True)) == 2


def test_band_changes_in_order():
    r = drift_record([], bands=[(0.0, 7), (1e-6, 8), (3e-6, 6)])
    assert logic.band_changes(r, 0.0, 10e-6) == [(1e-6, 7, 8), (3e-6, 8, 6)]


def test_drift_down_table_moves_only_the_bands_that_drift():
    table = bh.load_table(CASES / "logic_table.json")
    changed = logic.drift_down_table(table)
    for before, after in zip(table["bands"], changed["bands"]):
        assert after["hot"] == before["hot"]
        if before["cold"] == before["hot"]:
            assert after["cold"] == before["cold"]
        else:
            assert after["cold"]["f0"] == pytest.approx(before["cold"]["f0"] * logic.DRIFT_DOWN_COLD_GAIN)
    assert table["bands"][0]["cold"]["f0"] != changed["bands"][0]["cold"]["f0"]


def signal(*changes):
    return (np.array([t for t, _ in changes], dtype=float), np.array([v for _, v in changes]))


def clock(rate, start, stop):
    """Rises at rate from start, each held half a period."""
    rises = start + np.arange(int((stop - start) * rate)) / rate
    return sorted([(t, 1) for t in rises] + [(t + 0.5 / rate, 0) for t in rises])


def test_frames_are_rises_of_sle_from_low():
    r = {"vcd": {"sle_d": signal((5e-9, 1), (1e-6, 0), (2e-6, 1), (3e-6, 0), (4e-6, 1))}}
    assert list(logic.frames(r)) == [2e-6, 4e-6]
    assert list(logic.frames(r, 2e-6)) == [4e-6]


def test_follows_finds_a_pin_that_differs():
    vcd = {"test_out_d": signal((0.0, 0), (1e-6, 1), (2e-6, 0)), "fail_d": signal((0.0, 0), (1e-6, 1), (2e-6, 0)),
           "lock_d": signal((0.0, 0), (2e-6, 1))}
    r = {"vcd": vcd}
    assert logic.follows(r, "fail", 0.0, 3e-6) == []
    problems = logic.follows(r, "lock", 0.0, 3e-6)
    assert len(problems) == 1 and "2 times, first at 1.000 us" in problems[0]


def clock_record(fb_rate, first, second):
    """A start_k24 record: six frames after reset, fb at fb_rate, the test pin on first between
    the fourth and fifth frame and on second between the fifth and sixth (each "fb" or "ref")."""
    sent = [0.6e-6, 1.2e-6, 1.8e-6, 2.4e-6, 3.0e-6, 3.6e-6]
    sle = [(0.0, 1)] + [x for at in sent for x in ((at - 0.5e-6, 0), (at, 1))]
    rates = {"fb": fb_rate, "ref": logic.FREF}
    pin = ([(0.0, 0)] + clock(rates[first], sent[3] + 20e-9, sent[4])
           + clock(rates[second], sent[4] + 20e-9, sent[5]))
    t = np.arange(0, 5e-6, 1e-9)
    return {"start_k24": {"vcd": {"rst_n_d": signal((0.0, 0), (10e-9, 1)), "sle_d": signal(*sle),
                                  "test_out_d": signal(*pin)},
                          "analog": {"time": t, "phase": fb_rate * t}, "end": t[-1]}}


def test_test_pin_clocks_counted_against_fb_and_ref():
    assert logic.check_test_clocks(clock_record(375e6, "fb", "ref"), {}) == []
    swapped = logic.check_test_clocks(clock_record(375e6, "ref", "fb"), {})
    assert len(swapped) == 2 and all("rises on the test pin" in p for p in swapped)
    record = clock_record(375e6, "fb", "ref")
    record["start_k24"]["analog"]["phase"] = 2 * 375e6 * record["start_k24"]["analog"]["time"]
    assert any("fb window" in p for p in logic.check_test_clocks(record, {}))
    close = logic.check_test_clocks(clock_record(252e6, "fb", "ref"), {})
    assert any("too close to tell apart" in p for p in close)


def test_test_pin_clocks_need_the_frames():
    record = clock_record(375e6, "fb", "ref")
    record["start_k24"]["vcd"]["sle_d"] = signal((0.0, 1), (0.1e-6, 0), (0.6e-6, 1))
    assert logic.check_test_clocks(record, {}) == ["the run ended before the test pin was set"]
    with pytest.raises(KeyError):
        del record["start_k24"]["vcd"]["sle_d"]
        logic.check_test_clocks(record, {})


def refused_record(refused_changes, moved=None):
    """A start_k12 record: lock from 1 us, 17 frames at 2 to 18 us, the request at 20 us, every
    output steady unless moved gives (bit, time, value)."""
    vcd = {f"{n}_d": signal((0.0, 0)) for n in bh.OUTPUTS + bh.PROGRAM_OUT}
    vcd["lock_d"] = signal((0.0, 0), (1e-6, 1))
    vcd["pd_n_d"] = signal((0.0, 1))
    vcd["sle_d"] = signal((0.0, 1), *[x for k in range(17) for x in (((1.5 + k) * 1e-6, 0), ((2 + k) * 1e-6, 1))])
    vcd["req_d"] = signal((0.0, 0), (20e-6, 1), (20.1e-6, 0))
    vcd["refused_d"] = signal((0.0, 0), *refused_changes)
    if moved:
        bit, at, value = moved
        vcd[bit + "_d"] = signal((0.0, vcd[bit + "_d"][1][0]), (at, value))
    return {"start_k12": {"vcd": vcd, "end": 30e-6}}


GOOD_REFUSED = [((3 + 2 * k) * 1e-6 + 12e-9, 1) for k in range(8)] + [((4 + 2 * k) * 1e-6 + 12e-9, 0) for k in range(8)]


def test_refused_frames_judged_in_order():
    assert logic.check_refused(refused_record(sorted(GOOD_REFUSED)), {}) == []
    # refused on the good frames instead of the bad ones
    swapped = [(t - 1e-6, v) for t, v in sorted(GOOD_REFUSED)]
    problems = logic.check_refused(refused_record(swapped), {})
    assert len([p for p in problems if "refused" in p]) >= 16
    # refused too late, and a bad frame that powers down
    late = sorted((t + 20e-9, v) for t, v in GOOD_REFUSED)
    assert any("refused 0" in p for p in logic.check_refused(refused_record(late), {}))
    problems = logic.check_refused(refused_record(sorted(GOOD_REFUSED), ("pd_n", 5e-6 + 15e-9, 0)), {})
    assert "pd_n fell" in problems and any("moved pd_n" in p for p in problems)


def test_refused_frames_need_their_count():
    record = refused_record(sorted(GOOD_REFUSED))
    times, values = record["start_k12"]["vcd"]["sle_d"]
    record["start_k12"]["vcd"]["sle_d"] = (times[:-2], values[:-2])
    assert logic.check_refused(record, {}) == ["16 frames between lock and the request, expected 17"]
