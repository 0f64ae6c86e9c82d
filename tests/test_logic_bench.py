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
