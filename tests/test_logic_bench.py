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
