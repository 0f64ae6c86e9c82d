import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import osc_measure as om

CASES = Path(__file__).resolve().parent / "cases"


def square(t, freq, duty, start):
    phase = ((t - start) * freq) % 1.0
    return np.where(phase < duty, 0.7, 0.0)


def staircase_wave():
    t = np.linspace(0, 6e-9, 60001)
    first = square(t, 2e9, 0.30, 0.1e-9)
    second = square(t, 5e9, 0.60, 0.05e-9)
    return t, np.where(t < 3e-9, first, second)


def test_steps_give_their_own_frequency_and_duty():
    t, wave = staircase_wave()
    spans = om.segments(t, [0.0, 3e-9], [3e-9, 6e-9], 0.5e-9)
    freqs, duties = om.step_figures(t, wave, 0.35, spans)
    assert freqs == pytest.approx([2e9, 5e9], rel=2e-3)
    assert duties == pytest.approx([0.30, 0.60], abs=0.01)


def test_settling_is_left_out():
    t, wave = staircase_wave()
    (i, j), = om.segments(t, [3e-9], [6e-9], 1e-9)
    assert t[i] >= 4e-9 and t[j - 1] <= 6e-9


def test_segments_refuse_bad_steps():
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(om.MeasureError):
        om.segments(t, [0.0], [1e-9], 1e-9)
    with pytest.raises(om.MeasureError):
        om.segments(t, [0.0, 2e-9], [2e-9, 5e-9], 0.1e-9)
    with pytest.raises(om.MeasureError):
        om.segments(t, [0.0], [1e-9, 2e-9], 0.1e-9)


def test_a_step_without_cycles_fails():
    t = np.linspace(0, 3e-9, 3001)
    wave = square(t, 0.5e9, 0.5, 0.0)
    spans = om.segments(t, [0.0], [3e-9], 0.5e-9)
    with pytest.raises(om.MeasureError):
        om.step_figures(t, wave, 0.35, spans)


def test_overlap_of_two_bands():
    assert om.overlap_pct([2.5e9, 4.0e9], [5.0e9, 8.0e9]) == pytest.approx(25.0)


def test_overlap_takes_the_worst_pair_in_either_order():
    lo = [2.0e9, 3.0e9, 4.4e9]
    hi = [3.3e9, 4.6e9, 7.0e9]
    assert om.overlap_pct(lo, hi) == pytest.approx(100 * (4.6 - 4.4) / 4.4)
    lo2 = [2.0e9, 2.9e9, 4.0e9]
    hi2 = [3.0e9, 4.6e9, 7.0e9]
    assert om.overlap_pct(lo2, hi2) == pytest.approx(100 * (3.0 - 2.9) / 2.9)


def test_overlap_ignores_bands_outside_the_range():
    lo = [0.5e9, 0.6e9, 3.0e9, 3.5e9, 7.0e9]
    hi = [0.65e9, 2.9e9, 4.5e9, 7.5e9, 9.0e9]
    assert om.overlap_pct(lo, hi) == pytest.approx(100 * (4.5 - 3.5) / 3.5)


def test_a_gap_is_a_negative_overlap():
    assert om.overlap_pct([2.5e9, 4.0e9], [3.6e9, 8.0e9]) == pytest.approx(-10.0)


def test_overlap_refuses_garbled_bands():
    with pytest.raises(om.MeasureError):
        om.overlap_pct([2e9, np.nan], [4e9, 8e9])
    with pytest.raises(om.MeasureError):
        om.overlap_pct([4e9, 5e9], [2e9, 8e9])
    with pytest.raises(om.MeasureError):
        om.overlap_pct([7e9, 8e9], [9e9, 10e9])
    with pytest.raises(om.MeasureError):
        om.overlap_pct([2e9], [4e9])


def test_farthest_from_fifty_in_either_order():
    assert om.farthest([0.53, 0.46, 0.50], 0.5) == pytest.approx(0.46)
    assert om.farthest([0.46, 0.55, 0.50], 0.5) == pytest.approx(0.55)
    with pytest.raises(om.MeasureError):
        om.farthest([], 0.5)


def test_kvco_of_the_known_table():
    vtune, freqs = om.read_table(CASES / "osc_tuning.csv")
    window = slice(1, 6)
    slope = om.kvco(vtune[window], freqs[:, window], 4.5e9, 0.58 * 0.7)
    assert slope == pytest.approx((4.6875e9 - 3.75e9) / 0.056, rel=1e-3)


def test_kvco_picks_the_crossing_nearest_mid_in_either_order():
    v = np.array([0.3, 0.4, 0.5])
    steep = [4.0e9, 5.0e9, 6.0e9]
    flat = [3.0e9, 4.0e9, 4.6e9]
    for rows, want in (([steep, flat], 10e9), ([flat, steep], 10e9)):
        assert om.kvco(v, np.array(rows), 4.5e9, 0.36) == pytest.approx(want)
    assert om.kvco(v, np.array([steep, flat]), 4.5e9, 0.48) == pytest.approx(6e9)


def test_kvco_fails_when_no_band_reaches():
    with pytest.raises(om.MeasureError):
        om.kvco([0.3, 0.4], np.array([[1e9, 2e9]]), 4.5e9, 0.35)


def test_table_reads_bands_and_points():
    vtune, freqs = om.read_table(CASES / "osc_tuning.csv")
    assert freqs.shape == (4, 7)
    assert vtune[0] == 0.0 and vtune[-1] == pytest.approx(0.7)
    assert freqs[2, 1] == pytest.approx(4.5e9)


def test_garbled_or_missing_table_fails():
    with pytest.raises(om.MeasureError):
        om.read_table(CASES / "osc_garbled.csv")
    with pytest.raises(om.MeasureError):
        om.read_table(CASES / "osc_absent.csv")


def test_cycle_mean_takes_whole_cycles():
    t = np.linspace(0, 4e-9, 40001)
    clock = square(t, 2e9, 0.5, 0.1e-9)
    supply = 0.3 + 0.02 * np.sin(2 * np.pi * 2e9 * t) + np.where(t > 3.9e-9, 0.2, 0.0)
    assert om.cycle_mean(t, supply, clock, 0.35, 0.0, 3.8e-9) == pytest.approx(0.3, abs=2e-4)
    ramp = 0.2 + 0.1 * t / 4e-9
    mean = om.cycle_mean(t, ramp, clock, 0.35, 0.0, 4e-9)
    assert mean == pytest.approx(0.2 + 0.1 * 1.85e-9 / 4e-9, abs=2e-4)


def test_cycle_mean_needs_two_edges():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(om.MeasureError):
        om.cycle_mean(t, np.full_like(t, 0.3), square(t, 0.8e9, 0.5, 0.1e-9), 0.35, 0.0, 1e-9)


def test_full_swing_edges_count_only_rail_to_rail():
    t = np.linspace(0, 4e-9, 40001)
    full = square(t, 1e9, 0.5, 0.25e-9)
    assert om.full_swing_edges(t, full, 0.7, 0.0, 4e-9) == 4
    assert om.full_swing_edges(t, full, 0.7, 2e-9, 4e-9) == 2
    partial = 0.44 + 0.4 * full
    assert om.full_swing_edges(t, partial, 0.7, 0.0, 4e-9) == 0
    assert om.full_swing_edges(t, np.full_like(t, 0.7), 0.7, 0.0, 4e-9) == 0


def test_full_swing_edges_refuse_garbled_input():
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(om.MeasureError):
        om.full_swing_edges(t, np.full_like(t, np.nan), 0.7, 0.0, 4e-9)
    with pytest.raises(om.MeasureError):
        om.full_swing_edges(t, np.zeros(400), 0.7, 0.0, 4e-9)
    with pytest.raises(om.MeasureError):
        om.full_swing_edges(t, np.zeros_like(t), 0.7, 0.0, 5e-9)


def test_cycle_ripple_sees_ringing_and_not_the_ring_ripple():
    t = np.linspace(0, 4e-9, 80001)
    clock = square(t, 6e9, 0.5, 0.05e-9)
    ripple = 0.02 * np.sin(2 * np.pi * 6e9 * t)
    assert om.cycle_ripple(t, 0.4 + ripple, clock, 0.35, 1e-9, 4e-9) < 2e-4
    # 5 mV at 3.3 GHz: cycle means alternate by about twice the amplitude times the sinc of the cycle
    ringing = 0.005 * np.sin(2 * np.pi * 3.3e9 * t)
    expected = 2 * 0.005 * abs(np.sinc(3.3e9 / 6e9))
    measured = om.cycle_ripple(t, 0.4 + ripple + ringing, clock, 0.35, 1e-9, 4e-9)
    assert measured == pytest.approx(expected, rel=0.15)
    assert om.cycle_ripple(t, 0.4 + ripple + 2 * ringing, clock, 0.35, 1e-9, 4e-9) == pytest.approx(
        2 * measured, rel=0.05)


def test_cycle_ripple_refuses_garbled_input():
    t = np.linspace(0, 4e-9, 4001)
    clock = square(t, 6e9, 0.5, 0.05e-9)
    with pytest.raises(om.MeasureError):
        om.cycle_ripple(t, np.full_like(t, np.nan), clock, 0.35, 1e-9, 4e-9)
    with pytest.raises(om.MeasureError):
        om.cycle_ripple(t, np.zeros(4000), clock, 0.35, 1e-9, 4e-9)
    with pytest.raises(om.MeasureError):
        om.cycle_ripple(t, np.zeros_like(t), clock, 0.35, 1e-9, 5e-9)
    with pytest.raises(om.MeasureError):
        om.cycle_ripple(t, np.zeros_like(t), np.zeros_like(t), 0.35, 1e-9, 4e-9)


def test_lowest_bound_is_a_line_between_the_end_bands():
    bounds = {0.42: (1.2, 2.7), 0.0: (1.0, 1.0)}
    assert om.lowest_ghz(0, 0.42, bounds) == pytest.approx(1.2)
    assert om.lowest_ghz(15, 0.42, bounds) == pytest.approx(2.7)
    assert om.lowest_ghz(5, 0.42, bounds) == pytest.approx(1.7)
    assert om.lowest_ghz(9, 0.0, bounds) == pytest.approx(1.0)


def test_lowest_bound_refuses_unstated_or_garbled_bounds():
    with pytest.raises(om.MeasureError):
        om.lowest_ghz(3, 0.5, {0.42: (1.2, 2.7)})
    with pytest.raises(om.MeasureError):
        om.lowest_ghz(16, 0.42, {0.42: (1.2, 2.7)})
    with pytest.raises(om.MeasureError):
        om.lowest_ghz(3, 0.42, {0.42: (2.7, 1.2)})
    with pytest.raises(om.MeasureError):
        om.lowest_ghz(3, 0.42, {0.42: (0.0, 1.2)})


def test_segment_holds_its_periods_after_settling():
    assert om.segment_ns(4, 0.35, 2.0) == pytest.approx(2.35)
    assert om.segment_ns(5, 3.0, 1.0) == pytest.approx(8.0)
    with pytest.raises(om.MeasureError):
        om.segment_ns(4, 0.35, 0.0)
    with pytest.raises(om.MeasureError):
        om.segment_ns(0, 0.35, 2.0)


def test_a_band_at_its_bound_keeps_the_edges_a_step_needs():
    # the slowest band the bound allows, in a segment of the bench's own length, with the edge phase
    # that leaves the fewest rising edges in the segment
    settle, periods, bound = 0.35, 4, 1.2
    length = om.segment_ns(periods, settle, bound) * 1e-9
    t = np.linspace(0, length, 20001)
    wave = square(t, bound * 1e9, 0.5, settle * 1e-9 + 0.999 / (bound * 1e9))
    spans = om.segments(t, [0.0], [length], settle * 1e-9)
    freqs, duties = om.step_figures(t, wave, 0.35, spans, min_cycles=2)
    assert freqs[0] == pytest.approx(bound * 1e9, rel=1e-3)
    assert duties[0] == pytest.approx(0.5, abs=0.01)
    slow = square(t, 0.5 * bound * 1e9, 0.5, settle * 1e-9 + 0.999 / (0.5 * bound * 1e9))
    with pytest.raises(om.MeasureError):
        om.step_figures(t, slow, 0.35, spans, min_cycles=2)


def test_duty_worst_is_the_cold_step_in_either_order():
    steps = [0.51, 0.42, 0.53]
    assert om.farthest(steps, 0.5) == pytest.approx(0.42)
    assert om.farthest(list(reversed(steps)), 0.5) == pytest.approx(0.42)
    assert om.farthest([0.47, 0.56, 0.50], 0.5) == pytest.approx(0.56)


def test_regulator_mismatch_draws_on_its_devices_only():
    import osc_regulator as reg
    import pfdcp_mismatch as pm

    text = (CASES / "osc_mismatch_small.sp").read_text()
    out, draws = reg.regulator_mismatch(text, 5)
    assert [d[0] for d in draws] == ["Nfd", "Ntail", "Npass"]
    assert draws[0][1] == pytest.approx(1.2e-9 / np.sqrt(8 * 70e-9 * 200e-9))
    assert draws[0][1] == pytest.approx(3.59e-3, rel=2e-3)
    assert draws[2][1] == pytest.approx(pm.sigma(48, 20e-9))
    z = np.random.default_rng(5).standard_normal(3)
    assert [d[2] for d in draws] == pytest.approx(list(z * [d[1] for d in draws]))
    assert out.count("delvtrand=") == 3
    for line in out.splitlines():
        if line.startswith(("Nn1", "Nn0", "Rf")):
            assert "delvtrand" not in line
    assert reg.regulator_mismatch(text, 5) == (out, draws)
    assert reg.regulator_mismatch(text, 6)[1] != draws


def test_regulator_mismatch_refuses_garbled_netlists():
    import osc_regulator as reg

    with pytest.raises(ValueError):
        reg.regulator_mismatch((CASES / "osc_mismatch_garbled.sp").read_text(), 1)
    with pytest.raises(ValueError):
        reg.regulator_mismatch(".subckt ring vreg vss ph\nNn0 ph ph vss vss nmos_slvt nfin=7 l=40n\n.ends ring\n", 1)
    with pytest.raises(ValueError):
        reg.regulator_mismatch(".subckt regulator a b\nNx a b b b nmos_lvt nfin=2 l=20n\n", 1)
    done, _ = reg.regulator_mismatch((CASES / "osc_mismatch_small.sp").read_text(), 1)
    with pytest.raises(ValueError):
        reg.regulator_mismatch(done, 2)
