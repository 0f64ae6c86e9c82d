from pathlib import Path

import numpy as np
import pytest

import loop
from measure import MeasureError


def test_snapshot_is_taken_a_lead_before_the_last_fb_edge_after_the_cold_start():
    fb = np.array([0.001e-9, 0.5e-9, 7.6e-9])
    at, edge = loop.snapshot_time(fb, 10.5e-9, 1e-9, 5e-9)
    assert at == pytest.approx(6.5e-9)
    assert edge == pytest.approx(7.6e-9)
    at, edge = loop.snapshot_time(np.append(fb, 11.6e-9), 13.5e-9, 1e-9, 5e-9)
    assert at == pytest.approx(10.5e-9)
    assert edge == pytest.approx(11.6e-9)
    at, edge = loop.snapshot_time(np.array([6.1e-9, 8.2e-9]), 10.5e-9, 1e-9, 5e-9)
    assert edge == pytest.approx(8.2e-9) and at == pytest.approx(7.0e-9)


def test_snapshot_needs_an_fb_edge_after_the_cold_start():
    with pytest.raises(MeasureError):
        loop.snapshot_time(np.array([0.001e-9, 0.5e-9, 5.6e-9]), 10.5e-9, 1e-9, 5e-9)
    with pytest.raises(MeasureError):
        loop.snapshot_time(np.array([7.6e-9, 11.6e-9]), 13.5e-9, 4.5e-9, 8e-9)
    with pytest.raises(MeasureError):
        loop.snapshot_time(np.array([]), 10.5e-9, 1e-9, 5e-9)


@pytest.mark.parametrize("shift", [100e-12, -100e-12])
def test_reference_steps_after_the_cycles_in_lock(shift):
    rises, step = loop.reference_edges(1.1e-9, 3e-12, 20e-12, shift)
    assert step == loop.SETTLE_CYCLES + loop.LOCK_CYCLES + 1
    assert len(rises) == step + loop.RESPONSE_CYCLES == 13
    assert rises[0] == pytest.approx(1.1e-9 - 3e-12 - 20e-12)
    gaps = np.diff(rises)
    assert gaps[step - 1] == pytest.approx(loop.T + shift)
    assert np.delete(gaps, step - 1) == pytest.approx(np.full(len(gaps) - 1, loop.T))


def test_step_is_late_at_tt_and_ff_and_early_at_ss_and_ss_cold_unless_flipped():
    corners = ("tt", "ss", "ff", "ss_cold")
    assert [loop.step_shift(n, {}) for n in corners] == [loop.OFFSET, -loop.OFFSET, loop.OFFSET, -loop.OFFSET]
    flipped = {"LOOP_STEP_OPPOSITE": "1"}
    assert [loop.step_shift(n, flipped) for n in corners] == [-loop.OFFSET, loop.OFFSET, -loop.OFFSET, loop.OFFSET]
    assert loop.step_shift("tt", {"LOOP_STEP_OPPOSITE": "0"}) == loop.OFFSET
    with pytest.raises(ValueError):
        loop.step_shift("tt", {"LOOP_STEP_OPPOSITE": "yes"})


def test_expected_slope_follows_the_fitted_pump_and_filter():
    blocks = {"iu": 1e-6, "filter": {"c1": 90e-12, "c2": 1.8e-12, "c3": 1e-12}}
    slope = loop.expected_slope(56, blocks, 100e-12)
    assert slope == pytest.approx(56e-6 * 100e-12 * 250e6 / 92.8e-12)
    assert loop.expected_slope(56, blocks, -100e-12) == pytest.approx(-slope)
    assert loop.expected_slope(56, {**blocks, "iu": 2e-6}, 100e-12) == pytest.approx(2 * slope)


CORNER = {"vdd": 0.7, "header": "header.spice", "netlist": "cells.spice"}
LAW = {"f0": 4.5e9, "v0": 0.4, "g": 4.0, "g2": -11.0}
BLOCKS = {"iu": 1.0371e-6, "treset": 71.3e-12,
          "filter": {"r1": 1012.5, "c1": 91.7e-12, "c2": 1.93e-12, "r2": 806.1, "c3": 1.07e-12}}


def deck_blocks(text):
    """The unit current, reset pulse and filter that a behavioural loop deck runs with."""
    found = {"filter": {}}
    for line in text.splitlines():
        words = line.split()
        params = dict(w.split("=", 1) for w in words if "=" in w)
        if "zaptile_beh_pfd" in words:
            found["treset"] = float(params["treset"]) + float(params["tclk"])
        elif "zaptile_beh_pump" in words:
            found["iu"] = float(params["iu"])
        elif words and words[0] in ("r1", "c1", "c2", "r2", "c3"):
            found["filter"][words[0]] = float(words[3])
        assert "loop_filter" not in words and "700k" not in line
    return found


def test_model_step_deck_stops_after_its_point_count():
    import loop_decks as ld
    rises = 1e-9 + 4e-9 * np.arange(3)
    text = ld.behavioural_loop_deck(CORNER, "vco.osdi", LAW, 1e-10, BLOCKS, 56, 0.4, rises, 12e-9,
                                    step=3e-12, points=8000)
    lines = text.splitlines()
    at = lines.index("stop after 8000")
    assert lines[at + 1].startswith("tran 3.0000e-12 1.2000e-08")
    plain = ld.behavioural_loop_deck(CORNER, "vco.osdi", LAW, 1e-10, BLOCKS, 56, 0.4, rises, 12e-9, step=3e-12)
    assert "stop after" not in plain


@pytest.mark.parametrize("blocks", [BLOCKS, {"iu": 1.5e-6, "treset": 55e-12, "filter": {
    "r1": 800.0, "c1": 81e-12, "c2": 1.6e-12, "r2": 640.0, "c3": 0.9e-12}}])
def test_model_deck_runs_with_the_blocks_it_was_given(blocks):
    import loop_decks as ld
    text = ld.behavioural_loop_deck(CORNER, "vco.osdi", LAW, 1e-10, blocks, 56, 0.4, 1e-9 + 4e-9 * np.arange(3), 12e-9)
    found = deck_blocks(text)
    assert found["iu"] == pytest.approx(blocks["iu"], rel=1e-6)
    assert found["treset"] == pytest.approx(blocks["treset"], rel=1e-6)
    assert found["filter"] == pytest.approx(blocks["filter"], rel=1e-6)


def test_model_deck_refuses_missing_or_garbled_blocks():
    import loop_decks as ld
    rises = 1e-9 + 4e-9 * np.arange(3)
    for bad in ({**BLOCKS, "iu": float("nan")}, {**BLOCKS, "treset": 10e-12},
                {**BLOCKS, "filter": {**BLOCKS["filter"], "c1": -1e-12}}):
        with pytest.raises(ValueError):
            ld.behavioural_loop_deck(CORNER, "vco.osdi", LAW, 1e-10, bad, 56, 0.4, rises, 12e-9)
    with pytest.raises(KeyError):
        ld.behavioural_loop_deck(CORNER, "vco.osdi", LAW, 1e-10, {"iu": 1e-6, "treset": 70e-12}, 56, 0.4,
                                 rises, 12e-9)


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


def test_top_run_is_not_repeated_when_its_operating_point_fails(monkeypatch, tmp_path):
    c, tried = _fake_runs(monkeypatch, tmp_path, ["Error: Transient op failed, timestep too small\n"
                                                   "doAnalyses: TRAN:  Timestep too small; initial timepoint", "ok"])
    with pytest.raises(loop.spicerun.SimulationError):
        loop.simulate_top(c, lambda s: f"step {s:.1e}", "top", 1e-8, (3e-12, 2e-12))
    assert tried == ["step 3.0e-12"]


OP_FAILED = "Error: Transient op failed, timestep too small\ndoAnalyses: TRAN:  Timestep too small; initial timepoint"
STALLED = "doAnalyses: TRAN:  Timestep too small; time = 1e-9"


def _starts(c):
    return loop.simulate_starts(c, lambda start, s: f"{start} {s:.1e}", "settle", 1e-8, ["vc1"],
                                ("bias", "guess", "held"), (4e-12, 3e-12))


def test_settling_moves_to_the_next_start_when_its_operating_point_fails(monkeypatch, tmp_path):
    c, tried = _fake_runs(monkeypatch, tmp_path, [OP_FAILED, OP_FAILED, "ok"])
    d, cpu = _starts(c)
    assert tried == ["bias 4.0e-12", "guess 4.0e-12", "held 4.0e-12"]
    assert cpu == pytest.approx(115.0)


def test_settling_repeats_a_stalled_start_at_the_next_step_and_then_stops(monkeypatch, tmp_path):
    c, tried = _fake_runs(monkeypatch, tmp_path, [OP_FAILED, STALLED, "ok"])
    d, cpu = _starts(c)
    assert tried == ["bias 4.0e-12", "guess 4.0e-12", "guess 3.0e-12"]
    assert cpu == pytest.approx(115.0)
    c, tried = _fake_runs(monkeypatch, tmp_path, [STALLED, STALLED, "ok"])
    with pytest.raises(loop.spicerun.SimulationError):
        _starts(c)
    assert tried == ["bias 4.0e-12", "bias 3.0e-12"]


def test_settling_stops_when_no_start_holds_or_on_another_error(monkeypatch, tmp_path):
    c, tried = _fake_runs(monkeypatch, tmp_path, [OP_FAILED] * 3)
    with pytest.raises(loop.spicerun.SimulationError):
        _starts(c)
    assert len(tried) == 3
    c, tried = _fake_runs(monkeypatch, tmp_path, ["Error: singular matrix", "ok"])
    with pytest.raises(loop.spicerun.SimulationError):
        _starts(c)
    assert tried == ["bias 4.0e-12"]


def test_settling_deck_starts_as_asked():
    import loop_decks as ld
    rises = 1e-9 + 4e-9 * np.arange(3)

    def deck(start):
        text = ld.settling_deck(CORNER, "vco.osdi", LAW, 1e-10, 56, 2, 1, rises, 0.41133, 12e-9, start)
        return [line for line in text.splitlines() if line.startswith((".ic", ".nodeset", ".options"))]

    assert deck("guess") == [".ic v(vc1)=0.41133 v(pherr)=0", ld.PFD_RESET, ".options method=trap"]
    with pytest.raises(ValueError):
        deck("bias")
    held = deck("held")
    assert held[0].startswith(".ic v(vc1)=0.41133 v(pherr)=0 v(xpfd.qu)=0") and "v(xpfd.d3)=0" in held[0]
    assert held[1:] == [ld.OP_OPTIONS, ".options method=trap"]
    assert deck("shunted") == [".ic v(vc1)=0.41133 v(pherr)=0", ld.PFD_RESET, ".options rshunt=1e10 itl1=500",
                               ".options method=trap"]
    with pytest.raises(ValueError):
        deck("uic")


def test_settling_deck_holds_the_blocks_at_their_operating_point():
    import loop_decks as ld
    rises = 1e-9 + 4e-9 * np.arange(3)
    state = {"xtop.vc1": 0.3813, "xtop.vctrl": 0.38124, "xtop.xcp.pb": 0.3453, "xtop.xpfd.qu": 0.0, "hi": 0.54}
    text = ld.settling_deck(CORNER, "vco.osdi", LAW, 1e-10, 56, 2, 1, rises, 0.3805, 12e-9, "bias", state)
    lines = [line for line in text.splitlines() if line.startswith((".ic", ".nodeset", ".options"))]
    assert lines == [".ic v(vc1)=0.38050 v(pherr)=0",
                     ".ic v(hi)=0.54 v(vctrl)=0.38124 v(xcp.pb)=0.3453 v(xpfd.qu)=0",
                     ld.OP_OPTIONS, ".options method=trap"]
    with pytest.raises(ValueError):
        ld.settling_deck(CORNER, "vco.osdi", LAW, 1e-10, 56, 2, 1, rises, 0.3805, 12e-9, "bias",
                         {"xtop.vc1": 0.3813, "hi": 0.54})


def test_settling_deck_lands_vc1_with_the_preset_off():
    import loop_decks as ld
    rises = 1e-9 + 4e-9 * np.arange(3)
    for vc1 in (0.3805, 0.4421):
        text = ld.settling_deck(CORNER, "vco.osdi", LAW, 1e-10, 56, 2, 1, rises, vc1, 12e-9, "guess")
        assert f".ic v(vc1)={vc1:.5f} v(pherr)=0" in text.splitlines()
        preset = [line for line in text.splitlines() if line.startswith("xpre ")]
        assert preset == ["xpre vdd vss vss vss vdd vss vctrl vc1 preset"]
        assert "pre_en" not in text


def test_bias_point_takes_the_next_shunt_when_no_operating_point_is_found(monkeypatch, tmp_path):
    import loop_decks as ld
    case = (Path(__file__).resolve().parent / "cases" / "loop_bias_point.txt").read_text()
    tried = []

    def fake(text, name, folder):
        shunt = next(line for line in text.splitlines() if line.startswith(".options rshunt"))
        tried.append(shunt.split()[1])
        if len(tried) < 3:
            raise loop.spicerun.SimulationError("ngspice exit code 1")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "op.txt").write_text(case)
        return ""

    monkeypatch.setattr(loop.spicerun, "run", fake)
    c = {"dir": tmp_path, "vdd": 0.665, "header": "header.spice", "netlist": "cells.spice"}
    state = loop.bias_point(c, 36, 2, 1, {"vc1": 0.3812})
    assert tried == ["rshunt=1e+12", "rshunt=1e+11", "rshunt=1e+10"]
    assert state["xtop.xcp.pb"] == pytest.approx(0.3453)
    tried.clear()
    monkeypatch.setattr(ld, "BIAS_SHUNTS", (1e12, 1e11))
    with pytest.raises(loop.spicerun.SimulationError):
        loop.bias_point(c, 36, 2, 1, {"vc1": 0.3812})
    assert tried == ["rshunt=1e+12", "rshunt=1e+11"]


def test_log_slope_follows_the_tuning_points():
    taps = np.array([0.28, 0.33, 0.39, 0.44, 0.49])
    assert loop.log_slope(taps, 3e9 * np.exp(5.0 * taps), 0.381) == pytest.approx(5.0)
    assert loop.log_slope(taps, 3e9 * np.exp(2.5 * taps), 0.40) == pytest.approx(2.5)
    # at a knot the slope lies between its two segments', nearer the smaller
    freqs = np.exp(np.interp(taps, [0.28, 0.39, 0.49], [0.0, 0.66, 1.11])) * 1e9
    at_knot = loop.log_slope(taps, freqs, 0.39)
    assert 4.5 < at_knot < 0.5 * (6.0 + 4.5)


def test_log_slope_refuses_garbled_points():
    taps = np.array([0.28, 0.33, 0.39, 0.44, 0.49])
    freqs = 3e9 * np.exp(5.0 * taps)
    for bad_taps, bad_freqs, v in ((taps, freqs[::-1], 0.38), (taps[:2], freqs[:2], 0.3),
                                   (taps, np.where(taps > 0.4, np.nan, freqs), 0.38), (taps, freqs, 0.5)):
        with pytest.raises(loop.fit_osc.FitError):
            loop.log_slope(bad_taps, bad_freqs, v)
