import numpy as np
import pytest

import loop
from measure import MeasureError


def test_snapshot_is_taken_a_lead_before_the_last_regular_fb_edge():
    fb = np.array([0.001e-9, 0.5e-9, 7.6e-9, 11.6e-9])
    at, edge = loop.snapshot_time(fb, 4e-9, 13.5e-9, 1e-9)
    assert at == pytest.approx(10.5e-9)
    assert edge == pytest.approx(11.6e-9)
    at, edge = loop.snapshot_time(np.append(fb, 15.6e-9), 4e-9, 15.7e-9, 1e-9)
    assert at == pytest.approx(14.5e-9)
    assert edge == pytest.approx(15.6e-9)


def test_snapshot_needs_a_regular_period():
    with pytest.raises(MeasureError):
        loop.snapshot_time(np.array([0.001e-9, 0.5e-9, 7.6e-9]), 4e-9, 13.5e-9, 1e-9)
    with pytest.raises(MeasureError):
        loop.snapshot_time(np.array([7.6e-9, 11.6e-9]), 4e-9, 13.5e-9, 4.5e-9)


def test_reference_steps_late_after_the_ten_cycles():
    rises, step = loop.reference_edges(1.1e-9, 3e-12, 20e-12)
    assert step == loop.SETTLE_CYCLES + 11
    assert len(rises) == step + loop.RESPONSE_CYCLES
    assert rises[0] == pytest.approx(1.1e-9 - 3e-12 - 20e-12)
    gaps = np.diff(rises)
    assert gaps[step - 1] == pytest.approx(loop.T + loop.OFFSET)
    assert np.delete(gaps, step - 1) == pytest.approx(np.full(len(gaps) - 1, loop.T))


def test_model_step_deck_stops_after_its_point_count():
    import loop_decks as ld
    corner = {"vdd": 0.7, "header": "header.spice", "netlist": "cells.spice"}
    law = {"f0": 4.5e9, "v0": 0.4, "g": 4.0, "g2": -11.0}
    rises = 1e-9 + 4e-9 * np.arange(3)
    text = ld.behavioural_loop_deck(corner, "vco.osdi", law, 1e-10, 56, 0.4, rises, 12e-9,
                                    step=3e-12, points=8000)
    lines = text.splitlines()
    at = lines.index("stop after 8000")
    assert lines[at + 1].startswith("tran 3.0000e-12 1.2000e-08")
    plain = ld.behavioural_loop_deck(corner, "vco.osdi", law, 1e-10, 56, 0.4, rises, 12e-9, step=3e-12)
    assert "stop after" not in plain


def _fake_runs(monkeypatch, tmp_path, outcomes):
    """simulate() that writes each try's log and fails or passes in the order of outcomes."""
    tried = []

    def fake(c, text, name, stop, names, wrfile):
        outcome = outcomes[len(tried)]
        tried.append(text)
        folder = c["dir"] / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text(outcome + "\nTotal analysis time (seconds) = 7.5\n")
        if outcome != "ok":
            raise loop.spicerun.SimulationError(outcome)
        return {"time": np.array([0.0, stop])}, 100.0

    monkeypatch.setattr(loop, "simulate", fake)
    return {"dir": tmp_path}, tried


def test_top_run_repeats_at_the_next_step_after_timestep_too_small(monkeypatch, tmp_path):
    c, tried = _fake_runs(monkeypatch, tmp_path, ["doAnalyses: TRAN:  Timestep too small; time = 1e-9", "ok"])
    d, cpu, step = loop.simulate_top(c, lambda s: f"step {s:.1e}", "top", 1e-8, (3e-12, 2e-12))
    assert tried == ["step 3.0e-12", "step 2.0e-12"]
    assert step == 2e-12
    assert cpu == pytest.approx(107.5)


def test_top_run_stops_on_another_error_or_at_the_last_step(monkeypatch, tmp_path):
    c, tried = _fake_runs(monkeypatch, tmp_path, ["Error: singular matrix"])
    with pytest.raises(loop.spicerun.SimulationError):
        loop.simulate_top(c, lambda s: f"step {s:.1e}", "top", 1e-8, (3e-12, 2e-12))
    assert tried == ["step 3.0e-12"]
    c, tried = _fake_runs(monkeypatch, tmp_path, ["Timestep too small"] * 2)
    with pytest.raises(loop.spicerun.SimulationError):
        loop.simulate_top(c, lambda s: f"step {s:.1e}", "top", 1e-8, (3e-12, 2e-12))
    assert len(tried) == 2
