import numpy as np
import pytest

import measure


def square(freq, duty=0.5, delay=0.0, stop=20e-9, step=1e-12, swing=0.7):
    t = np.arange(0.0, stop, step)
    phase = ((t - delay) * freq) % 1.0
    return t, np.where(phase < duty, swing, 0.0)


def test_rising_and_falling_edges_are_told_apart():
    t, v = square(1e9, duty=0.25, delay=0.1e-9)
    rise = measure.crossings(t, v, 0.35, "rise")
    fall = measure.crossings(t, v, 0.35, "fall")
    assert rise[0] == pytest.approx(0.1e-9, abs=2e-12)
    assert fall[0] == pytest.approx(0.35e-9, abs=2e-12)


def test_interpolated_crossing_of_a_ramp():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25)[0] == pytest.approx(1.25e-9)


def test_frequency_of_a_known_clock():
    t, v = square(4.5e9, stop=5e-9, step=0.5e-12)
    assert measure.frequency(t, v, 0.35) == pytest.approx(4.5e9, rel=2e-3)


def test_frequency_after_start_ignores_earlier_cycles():
    t = np.arange(0.0, 20e-9, 1e-12)
    f = np.where(t < 10e-9, 1e9, 2e9)
    v = np.where((np.cumsum(f) * 1e-12) % 1.0 < 0.5, 0.7, 0.0)
    assert measure.frequency(t, v, 0.35, start=10.5e-9) == pytest.approx(2e9, rel=1e-2)


def test_duty_of_a_known_clock():
    t, v = square(1e9, duty=0.3)
    assert measure.duty(t, v, 0.35) == pytest.approx(0.3, abs=2e-3)


def test_periods():
    t, v = square(2e9)
    assert np.allclose(measure.periods(t, v, 0.35), 0.5e-9, atol=2e-12)


def test_pair_edges_sign_means_feedback_lags():
    ref = np.array([4e-9, 8e-9, 12e-9])
    fb = ref + np.array([10e-12, -20e-12, 5e-12])
    err = measure.pair_edges(ref, fb, 1e-9)
    assert np.allclose(err, [10e-12, -20e-12, 5e-12])
    assert measure.worst(err) == pytest.approx(-20e-12)


def test_worst_picks_largest_magnitude_in_either_order():
    assert measure.worst([3.0, -7.0, 5.0]) == -7.0
    assert measure.worst([-7.0, 3.0, 9.0]) == 9.0
    assert measure.worst([9.0, -7.0]) == 9.0


def test_too_few_edges_fail():
    t, v = square(1e8, stop=15e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v, 0.35)


def test_garbled_input_fails():
    t, v = square(1e9)
    v[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t[:-1], v, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t[::-1], v, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v * 0 + 0.1, 0.35, "both")
    with pytest.raises(measure.MeasureError):
        measure.worst([])
