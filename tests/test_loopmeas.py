import numpy as np
import pytest

import loopmeas
from measure import MeasureError

T = 4e-9
K = 18


def reference(cycles=20, start=1e-9):
    return start + T * np.arange(cycles)


def test_settled_error_is_signed_feedback_minus_reference():
    ref = reference()
    late = ref + 12e-12
    early = ref - 30e-12
    assert loopmeas.settled_error(ref, late, T) == pytest.approx(12e-12)
    assert loopmeas.settled_error(ref, early, T) == pytest.approx(-30e-12)


def test_settled_error_picks_the_worst_of_the_last_cycles_in_either_order():
    ref = reference()
    errors = np.full(len(ref), 5e-12)
    errors[0] = 900e-12
    errors[-3] = -21e-12
    errors[-7] = 17e-12
    assert loopmeas.settled_error(ref, ref + errors, T) == pytest.approx(-21e-12)
    errors[-3], errors[-7] = 17e-12, -21e-12
    assert loopmeas.settled_error(ref, ref + errors, T) == pytest.approx(-21e-12)


def test_settled_error_fails_on_missing_feedback():
    ref = reference()
    fb = np.delete(ref + 5e-12, -4)
    with pytest.raises(MeasureError):
        loopmeas.settled_error(ref, fb, T)
    with pytest.raises(MeasureError):
        loopmeas.settled_error(ref, [], T)
    with pytest.raises(MeasureError):
        loopmeas.settled_error(ref[:5], ref[:5], T)
    with pytest.raises(MeasureError):
        loopmeas.settled_error(ref, (ref + 5e-12)[::-1], T)


def test_settle_time_is_the_edge_after_the_last_one_outside():
    ref = reference()
    errors = np.full(len(ref), 10e-12)
    errors[6] = 50e-12
    assert loopmeas.settle_time(ref, ref + errors, T, 40e-12) == pytest.approx(ref[7])
    with pytest.raises(MeasureError):
        loopmeas.settle_time(ref, ref + np.full(len(ref), 60e-12), T, 40e-12)


def oscillator(freq, start=0.0, stop=90e-9, wobble=0.0):
    n = np.arange(int((stop - start) * freq))
    t = start + n / freq
    return t + wobble * np.sin(2 * np.pi * 250e6 * t) / (2 * np.pi * freq)


def test_count_is_exact_with_an_edge_on_each_window_boundary():
    osc = oscillator(K / T)
    windows = osc[::K][:12]
    assert loopmeas.count_error(osc, windows, K) == 0
    assert list(loopmeas.cycle_counts(osc, windows)) == [K] * 11


def test_count_error_sees_a_slow_and_a_fast_oscillator():
    windows = reference(12, start=2e-9)
    assert loopmeas.count_error(oscillator(17 / T), windows, K) == -1
    assert loopmeas.count_error(oscillator(20 / T), windows, K) == 2


def test_count_error_picks_the_worst_window_in_either_order():
    osc = oscillator(K / T)
    windows = reference(12, start=2e-9)
    step = T / K
    two_extra_early = np.sort(np.append(np.delete(osc, [150, 151, 152]), [osc[40] + 0.3 * step, osc[41] + 0.3 * step]))
    assert loopmeas.count_error(two_extra_early, windows, K) == -3
    two_extra_late = np.sort(np.append(np.delete(osc, [40, 41]), [osc[150] + 0.3 * step, osc[151] + 0.3 * step, osc[152] + 0.3 * step]))
    assert loopmeas.count_error(two_extra_late, windows, K) == 3
    one_each = np.sort(np.append(np.delete(osc, [150]), [osc[40] + 0.3 * step, osc[41] + 0.3 * step]))
    assert loopmeas.count_error(one_each, windows, K) == 2


def test_count_fails_when_windows_reach_past_the_edges():
    osc = oscillator(K / T, stop=20e-9)
    with pytest.raises(MeasureError):
        loopmeas.count_error(osc, reference(12, start=2e-9), K)
    with pytest.raises(MeasureError):
        loopmeas.count_error(osc, reference(3), K)


def vc1_wave(slope_before, slope_after, t_apply=20e-9):
    t = np.arange(0, 40e-9, 1e-12)
    ripple = 1e-4 * ((t / T) % 1.0)
    v = 0.4 + np.where(t < t_apply, slope_before * (t - t_apply), slope_after * (t - t_apply)) + ripple
    return t, v, t_apply


def test_correction_sign_follows_the_offset():
    t, v, ta = vc1_wave(1e3, -5e3)
    change = loopmeas.correction(t, v, ta, T)
    assert change == pytest.approx(-6e3, rel=1e-3)
    assert loopmeas.correction_ok(change, -100e-12, 1e3) == 1
    assert loopmeas.correction_ok(change, 100e-12, 1e3) == 0
    t, v, ta = vc1_wave(-5e3, 1e3)
    change = loopmeas.correction(t, v, ta, T)
    assert change == pytest.approx(6e3, rel=1e-3)
    assert loopmeas.correction_ok(change, 100e-12, 1e3) == 1
    assert loopmeas.correction_ok(change, 100e-12, 1e4) == 0


def test_correction_fails_on_short_or_garbled_input():
    t, v, ta = vc1_wave(0, 1e3)
    with pytest.raises(MeasureError):
        loopmeas.correction(t[:5000], v[:5000], ta, T)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        loopmeas.correction(t, v, ta, T)
    with pytest.raises(MeasureError):
        loopmeas.correction_ok(1e3, 0.0, 1.0)


def test_spur_of_a_known_phase_modulation():
    theta = 0.02
    osc = oscillator(4.5e9, stop=44e-9, wobble=theta)
    assert loopmeas.spur_dbc(osc, 250e6) == pytest.approx(20 * np.log10(theta / 2), abs=0.2)
    osc = oscillator(4.5e9, stop=44e-9, wobble=2 * theta)
    assert loopmeas.spur_dbc(osc, 250e6) == pytest.approx(20 * np.log10(theta), abs=0.2)


def test_spur_ignores_drift_and_harmonics():
    theta = 0.01
    osc = oscillator(4.5e9, stop=44e-9, wobble=theta)
    drift = 1e-3 * (osc - osc[0]) ** 2 / 44e-9
    harmonic = 3 * theta * np.sin(2 * np.pi * 500e6 * osc) / (2 * np.pi * 4.5e9)
    assert loopmeas.spur_dbc(osc + drift + harmonic, 250e6) == pytest.approx(20 * np.log10(theta / 2), abs=0.3)


def test_spur_fails_on_too_few_edges():
    with pytest.raises(MeasureError):
        loopmeas.spur_dbc(oscillator(4.5e9, stop=1e-9), 250e6)
    with pytest.raises(MeasureError):
        loopmeas.spur_dbc(oscillator(4.5e9, stop=6e-9), 250e6)


def test_model_error_is_the_rms_share_of_the_correction():
    step = -100e-12
    transistor = step * np.exp(-np.arange(5) / 3.0)
    correction = transistor - step
    scale = np.sqrt(np.mean(correction ** 2))
    assert loopmeas.model_error_pct(transistor, transistor, step) == 0
    assert loopmeas.model_error_pct(transistor + 0.1 * scale, transistor, step) == pytest.approx(10)
    assert loopmeas.model_error_pct(-transistor, -transistor, -step) == 0
    assert loopmeas.model_error_pct(-transistor - 0.1 * scale, -transistor, -step) == pytest.approx(10)
    # half the correction: the first edge holds the step in both, so only the correction counts
    half = step + 0.5 * correction
    assert loopmeas.model_error_pct(half, transistor, step) == pytest.approx(50)
    assert loopmeas.model_error_pct(transistor, half, step) == pytest.approx(100)


def test_model_error_refuses_a_step_of_the_wrong_sign_or_no_correction():
    step = -100e-12
    transistor = step * np.exp(-np.arange(5) / 3.0)
    with pytest.raises(MeasureError):
        loopmeas.model_error_pct(transistor, transistor, -step)
    with pytest.raises(MeasureError):
        loopmeas.model_error_pct(-transistor, transistor, step)
    with pytest.raises(MeasureError):
        loopmeas.model_error_pct(np.full(5, step), np.full(5, step), step)


def test_model_error_fails_on_unequal_or_garbled_responses():
    response = -1e-12 * np.exp(-np.arange(10) / 3.0)
    with pytest.raises(MeasureError):
        loopmeas.model_error_pct(response, response[:9], -1e-12)
    with pytest.raises(MeasureError):
        loopmeas.model_error_pct(np.full(10, np.nan), response, -1e-12)
    with pytest.raises(MeasureError):
        loopmeas.model_error_pct(response, response, 0.0)
    with pytest.raises(MeasureError):
        loopmeas.model_error_pct(response[:2], response[:2], -1e-12)


def test_retimed_edges_scale_from_the_start():
    edges = np.array([1e-9, 5e-9, 9e-9])
    moved = loopmeas.retimed_edges(edges, 1e-9, 1.001)
    assert moved[0] == pytest.approx(1e-9)
    assert moved[2] - moved[1] == pytest.approx(4e-9 / 1.001)
    with pytest.raises(MeasureError):
        loopmeas.retimed_edges(edges, 2e-9, 1.001)
    with pytest.raises(MeasureError):
        loopmeas.retimed_edges(edges, 0.0, -1.0)


def test_walk_is_the_largest_departure_from_the_static_error_in_either_order():
    static = 4e-12
    errors = static + np.array([1, -3, 12, 2, -11]) * 1e-12
    assert loopmeas.walk(errors, static) == pytest.approx(12e-12)
    assert loopmeas.walk(errors[::-1], static) == pytest.approx(12e-12)
    errors = static + np.array([1, -13, 12, 2]) * 1e-12
    assert loopmeas.walk(errors, static) == pytest.approx(13e-12)
    assert loopmeas.walk(errors[::-1], static) == pytest.approx(13e-12)
    assert loopmeas.walk(errors, -static) == pytest.approx(20e-12)


def test_walk_fails_on_garbled_errors():
    with pytest.raises(MeasureError):
        loopmeas.walk([1e-12], 0.0)
    with pytest.raises(MeasureError):
        loopmeas.walk([1e-12, np.nan], 0.0)
    with pytest.raises(MeasureError):
        loopmeas.walk([1e-12, 2e-12], np.nan)


def test_fref_phasor_of_a_known_tone_on_a_drift():
    t = np.arange(0, 40e-9, 2e-12)
    w = 2 * np.pi * 250e6
    wave = 0.41 + 2e4 * t + 30e-6 * np.cos(w * t + 0.7) + 8e-6 * np.cos(18 * w * t)
    phasor = loopmeas.fref_phasor(t, wave, 250e6, 2e-9, 38e-9)
    assert abs(phasor) == pytest.approx(30e-6, rel=0.01)
    assert np.angle(phasor) == pytest.approx(0.7, abs=0.01)
    phasor = loopmeas.fref_phasor(t, 0.41 + 30e-6 * np.sin(w * t), 250e6, 2e-9, 38e-9)
    assert np.angle(phasor) == pytest.approx(-np.pi / 2, abs=0.01)


def test_fref_phasor_fails_on_a_short_span_or_garbled_wave():
    t = np.arange(0, 40e-9, 2e-12)
    wave = np.cos(2 * np.pi * 250e6 * t)
    with pytest.raises(MeasureError):
        loopmeas.fref_phasor(t, wave, 250e6, 2e-9, 7e-9)
    with pytest.raises(MeasureError):
        loopmeas.fref_phasor(t, wave, 250e6, 2e-9, 45e-9)
    wave[100] = np.nan
    with pytest.raises(MeasureError):
        loopmeas.fref_phasor(t, wave, 250e6, 2e-9, 38e-9)


FILTER = {"r1": 1e3, "c1": 90e-12, "c2": 1.8e-12, "r2": 800.0, "c3": 1e-12}


def ladder(pump, window, f=250e6):
    """Node phasors of the filter for currents into vctrl and vc1, by series and parallel
    impedances."""
    s = 2j * np.pi * f
    zc1, zc2, zc3 = (1 / (s * FILTER[n]) for n in ("c1", "c2", "c3"))
    r1, r2 = FILTER["r1"], FILTER["r2"]
    tail = r2 + zc3
    rest = 1 / (1 / zc2 + 1 / tail)
    vc_pump = pump / (1 / zc2 + 1 / (r1 + zc1) + 1 / tail)
    v1_pump = vc_pump * zc1 / (r1 + zc1)
    v1_win = window / (1 / zc1 + 1 / (r1 + rest))
    vc_win = v1_win * rest / (r1 + rest)
    vc = vc_pump + vc_win
    return {"vc1": v1_pump + v1_win, "vctrl": vc, "vtune": vc * zc3 / tail}, vc_pump * zc3 / tail, vc_win * zc3 / tail


def test_filter_shares_recover_the_pump_and_window_parts_of_vtune():
    phasors, pump_part, window_part = ladder(2e-6, 0.5e-6j)
    shares = loopmeas.filter_shares(phasors, FILTER, 250e6)
    assert shares["vctrl"] == pytest.approx(pump_part, rel=1e-6)
    assert shares["vc1"] == pytest.approx(window_part, rel=1e-6)
    assert abs(shares["vtune"]) < 1e-9 * abs(phasors["vtune"])
    assert sum(shares.values()) == pytest.approx(phasors["vtune"], rel=1e-9)
    phasors, pump_part, window_part = ladder(0.5e-6j, 2e-6)
    shares = loopmeas.filter_shares(phasors, FILTER, 250e6)
    assert shares["vctrl"] == pytest.approx(pump_part, rel=1e-6)
    assert shares["vc1"] == pytest.approx(window_part, rel=1e-6)


def test_filter_shares_fail_without_a_node():
    phasors, _, _ = ladder(1e-6, 0)
    del phasors["vc1"]
    with pytest.raises(MeasureError):
        loopmeas.filter_shares(phasors, FILTER, 250e6)
    phasors["vc1"] = complex(np.nan, 0)
    with pytest.raises(MeasureError):
        loopmeas.filter_shares(phasors, FILTER, 250e6)


def test_sideband_of_a_known_tone():
    assert loopmeas.sideband_dbc(15e9, 10e-6, 250e6) == pytest.approx(20 * np.log10(0.3e-3), abs=0.01)
    assert loopmeas.sideband_dbc(15e9, 20e-6j, 250e6) == pytest.approx(20 * np.log10(0.6e-3), abs=0.01)
    with pytest.raises(MeasureError):
        loopmeas.sideband_dbc(15e9, 0.0, 250e6)


def test_step_response_is_taken_from_the_settled_mean():
    ref = reference(12)
    errors = np.array([50, 9, 5, 7, 5, 7, -94, -60, -30, -10, 0, 6]) * 1e-12
    times, response = loopmeas.step_response(ref, errors, ref[6], ref[2])
    assert list(times) == list(ref[6:])
    assert response * 1e12 == pytest.approx([-100, -66, -36, -16, -6, 0])
    with pytest.raises(MeasureError):
        loopmeas.step_response(ref, errors, ref[10], ref[2])
    with pytest.raises(MeasureError):
        loopmeas.step_response(ref, errors, ref[3], ref[2])
    with pytest.raises(MeasureError):
        loopmeas.step_response(ref, errors[:-1], ref[6], ref[2])


def test_driver_delay_is_the_lag_of_each_clock_edge_behind_its_source_edge():
    placed = 2e-9 + 4e-9 * np.arange(6)
    measured = placed[:5] + 21e-12
    assert loopmeas.driver_delay(placed, measured, 1e-9) == pytest.approx(21e-12)
    measured[2] += 3e-12
    assert loopmeas.driver_delay(placed, measured, 1e-9) == pytest.approx(21e-12)


def test_driver_delay_fails_on_an_early_or_missing_edge():
    placed = 2e-9 + 4e-9 * np.arange(4)
    with pytest.raises(MeasureError):
        loopmeas.driver_delay(placed, placed - 5e-12, 1e-9)
    with pytest.raises(MeasureError):
        loopmeas.driver_delay(placed[1:], placed + 20e-12, 1e-9)
    with pytest.raises(MeasureError):
        loopmeas.driver_delay(placed, np.array([]), 1e-9)
    with pytest.raises(MeasureError):
        loopmeas.driver_delay(placed, placed + np.nan, 1e-9)


def test_whole_cycle_frequency_cancels_a_divider_pattern():
    ratio = 18
    period = 1 / 4.5e9
    wobble = 0.01 * period * np.sin(2 * np.pi * np.arange(200) / ratio)
    edges = 1e-9 + period * np.arange(200) + wobble
    f, span = loopmeas.whole_cycle_frequency(edges, 5e-9, 13.5e-9, ratio)
    assert f == pytest.approx(4.5e9, rel=1e-9)
    inside = edges[(edges >= 5e-9) & (edges <= 13.5e-9)]
    assert span[1] == inside[-1]
    assert span[1] - span[0] == pytest.approx(36 * period, rel=1e-3)
    half, _ = loopmeas.whole_cycle_frequency(1e-9 + 2 * period * np.arange(100), 5e-9, 13.5e-9, ratio)
    assert half == pytest.approx(2.25e9, rel=1e-9)


def test_whole_cycle_frequency_fails_on_too_few_or_garbled_edges():
    period = 1 / 4.5e9
    edges = 1e-9 + period * np.arange(200)
    with pytest.raises(MeasureError):
        loopmeas.whole_cycle_frequency(edges, 5e-9, 5e-9 + 10 * period, 18)
    with pytest.raises(MeasureError):
        loopmeas.whole_cycle_frequency(edges, 5e-9, 13.5e-9, 0)
    with pytest.raises(MeasureError):
        loopmeas.whole_cycle_frequency(edges[::-1], 5e-9, 13.5e-9, 18)


def test_model_error_sees_a_pump_off_by_three_tenths():
    import linear

    # K = 18 and code 64 at tt: Iu = 1 uA, and Kvco for a 9 MHz crossover with that code
    filt = linear.filter_values(1.0, 1.0)
    icp, kvco, shift = 64e-6, 15.9e9, 100e-12
    reference = linear.edge_response(icp, kvco, 18, filt, tau=174e-12, shift=shift)
    scores = {m: loopmeas.model_error_pct(linear.edge_response(m * icp, kvco, 18, filt, tau=174e-12, shift=shift),
                                          reference, -shift)
              for m in (0.5, 0.7, 1.0, 1.3, 1.5)}
    assert scores[1.0] == 0
    assert scores[0.7] > 20 and scores[1.3] > 20
    assert scores[0.5] > scores[0.7] and scores[1.5] > scores[1.3]
    early = linear.edge_response(icp, kvco, 18, filt, tau=174e-12, shift=-shift)
    assert loopmeas.model_error_pct(-reference, early, shift) == pytest.approx(0, abs=1e-9)
    weak = linear.edge_response(0.7 * icp, kvco, 18, filt, tau=174e-12, shift=-shift)
    assert loopmeas.model_error_pct(weak, early, shift) > 20
