import json
from pathlib import Path

import numpy as np
import pytest

import fit_corner as fc
import fit_osc
import measure
import model_blocks as mb

VDD = 0.7
TAPS = [x * VDD for x in fc.TAPS]


def law(f0, g=4.6, g2=-9.0, v0=0.58 * VDD):
    return {"f0": f0, "v0": v0, "g": g, "g2": g2}


def ladder(count=16, first=3.3e9, step=1.045):
    return [law(first * step ** b) for b in range(count)]


def test_band_laws_recover_known_laws_about_the_middle_tap():
    truth = [law(3.5e9, 4.6, -9.0), law(6.6e9, 3.9, -4.0)]
    fitted = fc.band_laws(VDD, [fit_osc.tuning(t, TAPS) for t in truth])
    for t, f in zip(truth, fitted):
        assert f["v0"] == pytest.approx(0.58 * VDD)
        assert f["f0"] == pytest.approx(t["f0"], rel=1e-9)
        assert f["g"] == pytest.approx(t["g"], rel=1e-6)
        assert f["g2"] == pytest.approx(t["g2"], rel=1e-5)


def test_band_laws_through_three_taps_are_exact():
    truth = law(4.5e9, 4.2, -12.0)
    taps = [x * VDD for x in fc.DRIFT_TAPS]
    fitted = fc.band_laws(VDD, [fit_osc.tuning(truth, taps)], fc.DRIFT_TAPS)[0]
    assert fitted["g"] == pytest.approx(4.2, rel=1e-6)
    assert fitted["g2"] == pytest.approx(-12.0, rel=1e-5)
    with pytest.raises(fc.FitError):
        fc.band_laws(VDD, [fit_osc.tuning(truth, TAPS)], fc.DRIFT_TAPS)


def test_band_laws_refuse_garbled_frequencies():
    good = list(fit_osc.tuning(law(4e9), TAPS))
    with pytest.raises(fc.FitError):
        fc.band_laws(VDD, [good[:4]])
    with pytest.raises(fc.FitError):
        fc.band_laws(VDD, [good[::-1]])
    with pytest.raises(fc.FitError):
        fc.band_laws(VDD, [good[:2] + [np.nan] + good[3:]])
    with pytest.raises(fc.FitError):
        fc.band_laws(VDD, [])


def test_table_gives_the_corner_law_at_both_ends_where_no_drift_fit_exists():
    laws = ladder()
    cold = {3: law(3.0e9)}
    t = fc.table(VDD, laws, cold=cold, hot={3: law(4.0e9)}, tau={12: 5e-12, 24: 7e-12})
    assert len(t["bands"]) == 16
    assert t["bands"][3]["cold"]["f0"] == 3.0e9 and t["bands"][3]["hot"]["f0"] == 4.0e9
    assert t["bands"][4]["cold"] == t["bands"][4]["hot"] == laws[4]
    assert t["tau"] == [[12, 5e-12], [24, 7e-12]]
    json.dumps(t)


def test_band_choice_takes_most_room_whichever_band_is_listed_first():
    target = 4.5e9
    near = law(4.5e9 * 1.01)
    far = law(4.5e9 / 1.12)
    assert fc.choose_band([near, far], VDD, target) == 0
    assert fc.choose_band([far, near], VDD, target) == 1
    with pytest.raises(fc.FitError):
        fc.choose_band([law(9e9), law(10e9)], VDD, target)


def test_bracket_refuses_a_target_past_the_thresholds():
    one = law(4.5e9)
    top = fit_osc.tuning(one, fc.BRACKET[1] * VDD)
    assert fc.bracket(one, VDD, top * 0.999) is not None
    assert fc.bracket(one, VDD, top * 1.001) is None


def test_trim_code_is_the_gain_over_the_slope_per_tap_step():
    one = law(4.5e9, 4.6, -9.0)
    counts = fc.tap_counts(one, VDD)
    assert counts[2] == int(512 * 4.5e9 / (12 * 250e6))
    # at the middle tap ln f rises by g x 0.08 vdd per tap step
    slope = 4.6 * 0.08 * VDD
    assert fc.trim_code(counts, 512 * 18 / 12) == pytest.approx(fc.TRIM_GAIN / slope, abs=1.5)
    # twice the slope, half the code
    steep = law(4.5e9, 9.2, -18.0)
    assert fc.trim_code(fc.tap_counts(steep, VDD), 512 * 18 / 12) == pytest.approx(fc.TRIM_GAIN / (2 * slope), abs=1)


def test_trim_code_takes_the_local_slope_of_a_curved_law():
    curved = law(4.5e9, 4.6, -20.0)
    counts = fc.tap_counts(curved, VDD)
    low = fc.trim_code(counts, counts[1] * 1.01)
    high = fc.trim_code(counts, counts[3] * 0.99)
    assert high > 1.3 * low


def test_trim_code_refuses_garbled_counts():
    with pytest.raises(fc.FitError):
        fc.trim_code([400, 390, 500, 600, 700], 550)
    with pytest.raises(fc.FitError):
        fc.trim_code([400, 500], 450)
    with pytest.raises(fc.FitError):
        fc.trim_code([400, 500, 600, 700, 800], 900)


def test_walk_stays_in_a_band_that_still_brackets_the_target():
    laws = ladder()
    held = fc.walk(laws, VDD)
    assert sorted(held) == list(range(12, 25))
    assert all(len(v) == 2 for v in held.values())
    up = [held[k][0][0] for k in range(12, 25)]
    down = [held[k][1][0] for k in range(12, 25)]
    assert up == sorted(up) and down == sorted(down)
    # going up a band is left late, coming down it is left late the other way
    assert any(u < d for u, d in zip(up, down))
    for k in range(12, 25):
        for band, code in held[k]:
            assert fc.bracket(laws[band], VDD, k * 250e6) is not None
            assert 12 <= code <= 127


def gate_pulses(t, pulses, high):
    """A gate resting at 0.7 V (high false) or 0 V, with pulses to the other rail."""
    wave = np.full_like(t, 0.0 if high else 0.7)
    for start, width in pulses:
        wave[(t >= start) & (t < start + width)] = 0.7 if high else 0.0
    return wave


def test_reset_pulses_are_the_switch_overlap_of_each_period():
    t = np.arange(0, 9e-9, 1e-12)
    # up switch on 1.00 to 1.09 and 5.00 to 5.08 ns, down switch 1.02 to 1.10 and 5.03 to 5.12 ns
    wave = {"time": t, "ub": gate_pulses(t, [(1.00e-9, 90e-12), (5.00e-9, 80e-12)], high=False),
            "d": gate_pulses(t, [(1.02e-9, 80e-12), (5.03e-9, 90e-12)], high=True)}
    assert fc.reset_pulses(wave, 0.35, 0.5e-9) == pytest.approx([70e-12, 50e-12], abs=2e-12)
    assert fc.reset_pulses(wave, 0.35, 3e-9) == pytest.approx([50e-12], abs=2e-12)


def test_reset_pulses_refuse_swapped_gates_and_missing_ones():
    t = np.arange(0, 9e-9, 1e-12)
    ub = gate_pulses(t, [(5.00e-9, 80e-12)], high=False)
    d = gate_pulses(t, [(5.03e-9, 90e-12)], high=True)
    with pytest.raises(measure.MeasureError):
        fc.reset_pulses({"time": t, "ub": d, "d": ub}, 0.35, 3e-9)
    with pytest.raises(KeyError):
        fc.reset_pulses({"time": t, "ub": ub}, 0.35, 3e-9)
    with pytest.raises(fc.FitError):
        fc.reset_pulses({"time": t, "ub": ub, "d": d}, 0.35, 8.9e-9)


def test_lock_run_records_the_largest_leg_of_the_code():
    assert mb.largest_leg_gates(127) == ["v(xcp.ub6)", "v(xcp.d6)"]
    assert mb.largest_leg_gates(64) == ["v(xcp.ub6)", "v(xcp.d6)"]
    assert mb.largest_leg_gates(63) == ["v(xcp.ub5)", "v(xcp.d5)"]
    assert mb.largest_leg_gates(1) == ["v(xcp.ub0)", "v(xcp.d0)"]
    for code in (0, 128):
        with pytest.raises(ValueError):
            mb.largest_leg_gates(code)


def test_filter_text_in_ohm_and_pf():
    text = fc.filter_text({"r1": 1200.0, "c1": 99e-12, "c2": 1.98e-12, "r2": 960.0, "c3": 1.1e-12})
    assert text == "R1 1200 Ohm, C1 99 pF, C2 1.98 pF, R2 960 Ohm, C3 1.1 pF"


def square(t, f, duty=0.5, vdd=0.7):
    return np.where(np.mod(t * f, 1.0) < duty, vdd, 0.0)


def test_segment_frequency_of_a_known_clock_in_a_segment():
    t = np.arange(0, 4e-9, 0.5e-12)
    f = np.where(t < 2e-9, 3.0e9, 5.0e9)
    phase = np.cumsum(f) * 0.5e-12
    wave = {"time": t, "clk_out": np.where(np.mod(phase, 1.0) < 0.45, 0.7, 0.0),
            "vreg": np.full_like(t, 0.41), "vtune": np.full_like(t, 0.40)}
    got, vreg, vtune = mb.segment_frequency(wave, 2e-9, 4e-9, 0.7, settle=0.1e-9)
    assert got == pytest.approx(5.0e9, rel=2e-3)
    assert (vreg, vtune) == pytest.approx((0.41, 0.40))
    got, _, _ = mb.segment_frequency(wave, 0.0, 2e-9, 0.7, settle=0.1e-9)
    assert got == pytest.approx(3.0e9, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        mb.segment_frequency(wave, 2e-9, 2.3e-9, 0.7, settle=0.1e-9)


def test_dwell_holds_the_sweep_cycles_at_every_phase():
    f = 2.0e9
    t = np.arange(0, 6e-9, 0.25e-12)
    length = mb.dwell(f, periods=mb.SWEEP_CYCLES, settle=0.5e-9)
    assert length == pytest.approx(0.5e-9 + 3 / f)
    for phase in np.linspace(0, 1, 21)[:-1]:
        wave = {"time": t, "clk_out": square(t + phase / f, f), "vreg": np.zeros_like(t), "vtune": np.zeros_like(t)}
        got, _, _ = mb.segment_frequency(wave, 1e-9, 1e-9 + length, 0.7, settle=0.5e-9,
                                         least=mb.SWEEP_CYCLES)
        assert got == pytest.approx(f, rel=2e-3)
    # 0.4 of a period over the cycles, as the segments had before, misses some phases
    short = 0.5e-9 + (mb.SWEEP_CYCLES + 0.4) / f
    misses = 0
    for phase in np.linspace(0, 1, 21)[:-1]:
        wave = {"time": t, "clk_out": square(t + phase / f, f), "vreg": np.zeros_like(t), "vtune": np.zeros_like(t)}
        try:
            mb.segment_frequency(wave, 1e-9, 1e-9 + short, 0.7, settle=0.5e-9, least=mb.SWEEP_CYCLES)
        except measure.MeasureError:
            misses += 1
    assert misses > 0


def test_supply_power_is_positive_for_current_drawn():
    t = np.linspace(0, 1e-9, 101)
    wave = {"time": t, "i_reg": np.full_like(t, -1e-3), "i_psc": np.full_like(t, -2e-4)}
    p = mb.supply_power(wave, ["reg", "psc"], 0.2e-9, 0.8e-9, 0.7)
    assert p["reg"] == pytest.approx(0.7e-3) and p["psc"] == pytest.approx(0.14e-3)


def test_instance_connects_by_port_name_and_refuses_a_missing_one(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt window vdd vss ref vc1 wsel1\n+ wsel0 lo_n hi\n.ends\n")
    c = {"netlist": netlist}
    nets = {"vdd": "a", "vss": "b", "ref": "r", "vc1": "v", "wsel1": "0", "wsel0": "1",
            "lo_n": "l", "hi": "h", "vtune": "t"}
    assert mb.instance(c, "xw", "window", nets) == "xw a b r v 0 1 l h window"
    del nets["wsel0"]
    with pytest.raises(mb.BlockError):
        mb.instance(c, "xw", "window", nets)
    with pytest.raises(mb.BlockError):
        mb.instance(c, "xp", "pfd", nets)


def test_divider_bits_of_the_ratios():
    assert mb.divider_bits(24) == (["vdd", "vdd", "vss"], ["vss", "vss"])
    assert mb.divider_bits(13) == (["vss", "vdd", "vdd"], ["vss", "vdd"])
    with pytest.raises(mb.BlockError):
        mb.divider_bits(11)


def test_filter_values_of_a_known_filter():
    r1, c1, c2, r2, c3 = 1.2e3, 99e-12, 1.98e-12, 960.0, 1.1e-12
    f = np.logspace(5, 10, 51)
    s = 2j * np.pi * f
    y = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r2 + 1 / (s * c3))
    v = 1 / y
    got = fc.filter_values(f, v, v / (1 + s * r1 * c1), v / (1 + s * r2 * c3))
    assert got == pytest.approx({"r1": r1, "c1": c1, "c2": c2, "r2": r2, "c3": c3}, rel=1e-6)
    swapped = fc.filter_values(f, v, v / (1 + s * r2 * c3), v / (1 + s * r1 * c1))
    assert swapped["c1"] != pytest.approx(c1, rel=0.1)
    with pytest.raises(fc.FitError):
        fc.filter_values(f[:2], v[:2], v[:2], v[:2])
    bad = v.copy()
    bad[3] = np.nan
    with pytest.raises(fc.FitError):
        fc.filter_values(f, bad, v, v)


def test_model_bench_helpers():
    import model
    assert model.held_states({12: (0, 51), "24": [(11, 65), (11, 66)]}) == {12: [(0, 51)], 24: [(11, 65), (11, 66)]}
    assert model.interpolate_tau({12: 50e-12, 24: 5e-12}, 18) == pytest.approx(27.5e-12)
    assert model.interpolate_tau({24: 5e-12, 12: 50e-12}, 12) == pytest.approx(50e-12)
    assert [model.segment_of(x * VDD, VDD) for x in (0.40, 0.45, 0.55, 0.60, 0.70, 0.80)] == [0, 0, 1, 2, 3, 3]


def test_loop_figures_follow_the_code_and_the_ratio():
    import model
    laws = ladder()
    filt = {"r1": 1e3, "c1": 90e-12, "c2": 1.8e-12, "r2": 800.0, "c3": 1e-12}
    rows = model.loop_figures(laws, {18: [(6, 50), (6, 100)]}, 1e-6, {12: 5e-12, 24: 5e-12}, filt)
    assert [r[2] for r in rows] == [50, 100]
    assert rows[1][5] > 1.6 * rows[0][5]
    one = model.loop_figures(laws, {12: [(6, 50)], 24: [(6, 50)]}, 1e-6, {12: 5e-12, 24: 5e-12}, filt)
    assert one[0][5] > one[1][5]


def test_states_with_the_pump_off_or_missing_ratios_are_listed():
    import model
    missing = []
    held = {k: [(3, 40)] for k in range(12, 25)}
    held[24] = [(11, 0)]
    del held[13]
    out = model.in_lock(held, missing)
    assert 24 not in out and 13 not in out and out[12] == [(3, 40)]
    assert any("K = 24" in m for m in missing) and any("K = 13" in m for m in missing)
    missing = []
    model.in_lock({k: [(3, 40), (4, 35)] for k in range(12, 25)}, missing)
    assert missing == []


def test_chain_step_gives_forty_steps_a_cycle_up_to_four_picoseconds():
    assert mb.chain_step(8.93e9) == pytest.approx(2.7e-12)
    assert mb.chain_step(6.25e9) == pytest.approx(4.0e-12)
    assert mb.chain_step(3.0e9) == pytest.approx(4.0e-12)
    assert mb.chain_step(12.5e9) == pytest.approx(2.0e-12)
    for bad in (0.0, -1e9, float("nan")):
        with pytest.raises(mb.BlockError):
            mb.chain_step(bad)


def chain_corner(tmp_path):
    return {"vdd": VDD, "dir": tmp_path, "temp": 25.0, "header": tmp_path / "h.sp", "netlist": tmp_path / "n.sp"}


def fake_run(outcomes, steps):
    """spicerun.run that fails with each log of outcomes in turn (None passes) and notes the step."""
    def run(text, name, folder):
        steps.append(float(text.split("tran 1p ")[1].split()[2]))
        folder.mkdir(parents=True, exist_ok=True)
        failure = outcomes.pop(0)
        if failure:
            (folder / f"{name}.log").write_text(failure)
            raise mb.spicerun.SimulationError(failure)
        t = np.linspace(0, 3e-9, 50)
        np.savetxt(folder / "chain.txt", np.column_stack([x for _ in mb.CHAIN_NAMES for x in (t, t)]))
        return "Doing analysis at TEMP = 25.000000\nTotal analysis time (seconds) = 1.5\n"
    return run


def test_a_chain_run_stopped_by_a_small_timestep_runs_again_at_two_picoseconds(tmp_path, monkeypatch):
    steps = []
    monkeypatch.setattr(mb.spicerun, "run", fake_run(["Timestep too small; time = 1.5e-09", None], steps))
    *_, cpu, step = mb.run_chain(chain_corner(tmp_path), "pole", [(0, 0.3, 1.2e-9)], 12, 6.5e9)
    assert steps == [3.8e-12, 2.0e-12] and step == 2.0e-12 and cpu == pytest.approx(1.5)

    steps = []
    monkeypatch.setattr(mb.spicerun, "run", fake_run([None], steps))
    assert mb.run_chain(chain_corner(tmp_path), "pole", [(0, 0.3, 1.2e-9)], 12, 6.5e9)[-1] == 3.8e-12

    # any other failure, or a failure at 2 ps, stands
    for outcomes, fastest in ((["singular matrix"], 6.5e9), (["Timestep too small"], 12.5e9)):
        monkeypatch.setattr(mb.spicerun, "run", fake_run(list(outcomes), []))
        with pytest.raises(mb.spicerun.SimulationError):
            mb.run_chain(chain_corner(tmp_path), "pole", [(0, 0.3, 1.2e-9)], 12, fastest)


def test_segment_frequency_reads_an_even_count_of_alternating_periods():
    # periods of 210 and 190 ps in turn: 5 GHz on average, 3 cycles would read 4.92 or 5.09 GHz
    for first in (210e-12, 190e-12):
        periods = np.resize([first, 400e-12 - first], 40)
        rises = np.concatenate([[0.0], np.cumsum(periods)])
        t = np.arange(0, rises[-1], 0.25e-12)
        index = np.searchsorted(rises, t, side="right") - 1
        high = (t - rises[index]) < 0.5 * periods[np.minimum(index, len(periods) - 1)]
        wave = {"time": t, "clk_out": np.where(high, 0.7, 0.0), "vreg": np.zeros_like(t), "vtune": np.zeros_like(t)}
        for stop in (0.85e-9, 1.05e-9, 1.25e-9):
            got, _, _ = mb.segment_frequency(wave, 0.0, stop, 0.7, settle=0.01e-9)
            assert got == pytest.approx(5.0e9, rel=2e-3)


def model_bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).parent.parent / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_predicted_laws_keep_the_measured_bands_and_scale_the_rest():
    bench = model_bench()
    guesses = {b: [mb.frequency_guess(b, v, VDD) for v in TAPS] for b in range(16)}
    measured = {b: [1.25 * g for g in guesses[b]] for b in range(8)}
    measured[7] = [1.25 * g * (1 + 0.02 * k) for k, g in enumerate(guesses[7])]
    laws = bench.predicted_laws(VDD, measured, guesses)
    assert len(laws) == 16
    for b in (0, 7):
        assert fit_osc.tuning(laws[b], TAPS[2]) == pytest.approx(fit_osc.tuning(fc.band_laws(VDD, [measured[b]])[0], TAPS[2]))
    # band 12 follows band 7's ratio to its guess, tap by tap
    want = [g * 1.25 * (1 + 0.02 * k) for k, g in enumerate(guesses[12])]
    assert fit_osc.tuning(laws[12], TAPS) == pytest.approx(want, rel=0.01)
    assert fc.choose_band(laws, VDD, 6.0e9) < 12


def clock_runs(speed, calls):
    """run_chain on a stated clock: each segment runs at speed(band, vtune) Hz from its start."""
    def run(c, name, segments, ratio, fastest, temp=None, counters=False):
        calls.append((name, [(band, v, length) for band, v, length in segments]))
        starts = mb.LEAD + np.concatenate([[0.0], np.cumsum([d for _, _, d in segments])[:-1]])
        stop = mb.LEAD + sum(d for _, _, d in segments)
        t = np.arange(0.0, stop, 1e-12)
        index = np.clip(np.searchsorted(starts, t, side="right") - 1, 0, len(segments) - 1)
        f = np.array([speed(band, v) for band, v, _ in segments])[index]
        phase = np.cumsum(f) * 1e-12
        wave = {"time": t, "clk_out": np.where(np.mod(phase, 1.0) < 0.5, VDD, 0.0),
                "vreg": np.full_like(t, 0.41), "vtune": np.full_like(t, 0.40)}
        return wave, starts, stop, 1.0, 3e-12
    return run


def test_a_sweep_runs_again_only_the_segments_too_short_to_read(monkeypatch):
    bench = model_bench()
    bands = [0, 1, 2]
    guesses = {b: [mb.frequency_guess(b, v, VDD) / bench.MARGIN for v in TAPS] for b in bands}
    # the lowest tap runs at 0.55 of its guess, the others at 1.1 times theirs
    speed = lambda band, v: mb.frequency_guess(band, v, VDD) * (0.55 if v == TAPS[0] else 1.1)
    calls = []
    monkeypatch.setattr(mb, "run_chain", clock_runs(speed, calls))
    c = {"vdd": VDD, "dir": Path("."), "temp": 25.0}
    freqs, offset, cpu = bench.sweep(c, "fit_bands_low", bands, guesses, 6e9)
    assert [name for name, _ in calls] == ["fit_bands_low", "fit_bands_low_long"]
    again = calls[1][1]
    assert [(band, v) for band, v, _ in again] == [(0, TAPS[0]), (1, TAPS[0]), (2, TAPS[0])]
    # sized for half the guess: the first after the tap settle, the others after a band change
    assert again[0][2] == pytest.approx(mb.dwell(guesses[0][0] / 2, settle=mb.TAP_SETTLE))
    assert again[1][2] == pytest.approx(mb.dwell(guesses[1][0] / 2, settle=mb.BAND_SETTLE))
    for band in bands:
        assert freqs[band] == pytest.approx([speed(band, v) for v in TAPS], rel=3e-3)
    assert offset == pytest.approx(0.01) and cpu == pytest.approx(2.0)

    # a sweep that reads every segment runs once
    calls.clear()
    monkeypatch.setattr(mb, "run_chain", clock_runs(lambda band, v: 1.1 * mb.frequency_guess(band, v, VDD), calls))
    bench.sweep(c, "fit_bands_low", bands, guesses, 6e9)
    assert len(calls) == 1

    # a segment still too short after it ran again stops the bench
    calls.clear()
    monkeypatch.setattr(mb, "run_chain", clock_runs(lambda band, v: 0.1 * mb.frequency_guess(band, v, VDD), calls))
    with pytest.raises(measure.MeasureError, match="_long"):
        bench.sweep(c, "fit_bands_low", bands, guesses, 6e9)


def test_one_whole_cycle_is_too_short_for_a_sweep_segment():
    t = np.arange(0, 2e-9, 0.5e-12)
    wave = {"time": t, "clk_out": np.where(np.mod(t * 1.2e9, 1.0) < 0.5, 0.7, 0.0),
            "vreg": np.zeros_like(t), "vtune": np.zeros_like(t)}
    # 1.2 GHz from 0.3 to 1.75 ns: two edges each way, one whole cycle
    assert mb.segment_frequency(wave, 0.0, 1.75e-9, 0.7, settle=0.3e-9)[0] == pytest.approx(1.2e9, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="need 3"):
        mb.segment_frequency(wave, 0.0, 1.75e-9, 0.7, settle=0.3e-9, least=mb.SWEEP_CYCLES)


def test_slow_dwells_follow_the_top_band_only_where_it_ran_slow():
    bench = model_bench()
    guesses = {b: [mb.frequency_guess(b, v, VDD) for v in TAPS] for b in range(16)}
    ratio = [0.6, 0.8, 1.0, 1.05, 1.2]
    measured = {b: [g * x for g, x in zip(guesses[b], ratio)] for b in range(8)}
    measured[3] = [0.1 * g for g in guesses[3]]
    dwells = bench.slow_dwells(measured, guesses, [8, 12])
    assert sorted(dwells) == [8, 12]
    for b in (8, 12):
        want = [g * min(x, 1.0) / bench.MARGIN for g, x in zip(guesses[b], ratio)]
        assert dwells[b] == pytest.approx(want)
