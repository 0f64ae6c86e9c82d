import numpy as np
import pytest

import fit_osc


def law(v, f0=4.5e9, v0=0.4, g=5.5, g2=0.0):
    x = np.asarray(v) - v0
    return f0 * np.exp(g * x + g2 * x * x)


def test_tuning_fit_recovers_a_known_law():
    v = np.array([0.294, 0.35, 0.406, 0.462, 0.518])
    fit = fit_osc.fit_tuning(v, law(v, g2=-4.0), v0=0.4)
    assert fit["f0"] == pytest.approx(4.5e9, rel=1e-6)
    assert fit["g"] == pytest.approx(5.5, rel=1e-6)
    assert fit["g2"] == pytest.approx(-4.0, rel=1e-5)
    assert fit_osc.lock_voltage(fit, 4.5e9) == pytest.approx(0.4, abs=1e-9)
    assert fit_osc.gain(fit, 0.4) == pytest.approx(4.5e9 * 5.5, rel=1e-6)


def test_tuning_fit_refuses_a_falling_or_short_law():
    v = np.array([0.3, 0.4, 0.5])
    with pytest.raises(fit_osc.FitError):
        fit_osc.fit_tuning(v, law(v)[::-1])
    with pytest.raises(fit_osc.FitError):
        fit_osc.fit_tuning(v[:1], law(v)[:1])
    with pytest.raises(fit_osc.FitError):
        fit_osc.fit_tuning(v, np.array([4e9, np.nan, 5e9]))


def test_pole_fit_recovers_the_time_constant_through_offset_and_ripple():
    tau, lag = 300e-12, 100e-12
    t = np.arange(0, 5e-9, 1e-12)
    vin = np.where(t < 1e-9, 0.40, 0.45 - 0.05 * np.exp(-(t - 1e-9) / lag))
    follow = 0.45 - 0.05 * (tau * np.exp(-(t - 1e-9) / tau) - lag * np.exp(-(t - 1e-9) / lag)) / (tau - lag)
    vout = np.where(t < 1e-9, 0.39, follow - 0.01) + 0.005 * np.sin(2 * np.pi * 4.5e9 * t)
    assert fit_osc.fit_pole(t, vin, vout, [1e-9], 3.9e-9) == pytest.approx(tau, rel=0.05)
    down = fit_osc.fit_pole(t, 0.85 - vin, 0.85 - vout, [1e-9], 3.9e-9)
    assert down == pytest.approx(tau, rel=0.05)
    with pytest.raises(fit_osc.FitError):
        fit_osc.fit_pole(t, vin, np.full_like(t, 0.4), [1e-9], 3.9e-9)
    with pytest.raises(fit_osc.FitError):
        fit_osc.fit_pole(t, vin, vout, [3e-9], 4e-9)


def test_band_pick_is_nearest_on_a_log_scale_in_either_order():
    assert fit_osc.pick_band({3: 4.41e9, 4: 4.69e9}, 4.5e9) == 3
    assert fit_osc.pick_band({3: 4.31e9, 4: 4.69e9}, 4.5e9) == 4
    assert fit_osc.pick_band({4: 4.69e9, 3: 4.41e9}, 4.5e9) == 3
    with pytest.raises(fit_osc.FitError):
        fit_osc.pick_band({}, 4.5e9)


def test_pump_code_sets_the_crossover():
    code = fit_osc.pump_code(25e9, 18, 1e-3)
    assert code == 41
    assert fit_osc.pump_code(12.5e9, 18, 1e-3) == 81
    assert fit_osc.pump_code(1e9, 18, 1e-3) == 127
    assert fit_osc.pump_code(1e12, 18, 1e-3) == 12


def test_edge_response_follows_the_linear_loop():
    import linear

    filt = linear.filter_values(1.0, 1.0)
    icp, kvco, tau = 64e-6, 15.9e9, 174e-12
    errors = linear.edge_response(icp, kvco, 18, filt, tau=tau, shift=100e-12, edges=400)
    assert errors[0] == pytest.approx(-100e-12)
    assert -100e-12 < errors[1] < 0
    assert abs(errors[-1]) < 1e-14
    # a type-2 loop leaves no area under the error of a phase step
    assert abs(np.sum(errors)) < 0.02 * 100e-12
    doubled = linear.edge_response(2 * icp, kvco, 18, filt, tau=tau, shift=100e-12)
    halved = linear.edge_response(icp, 2 * kvco, 18, filt, tau=tau, shift=100e-12)
    assert doubled == pytest.approx(halved, rel=1e-9)
    assert linear.edge_response(icp, kvco, 18, filt, tau=tau, shift=-100e-12) == pytest.approx(-errors[:5])
    with pytest.raises(linear.LinearError):
        linear.edge_response(0.0, kvco, 18, filt)
    with pytest.raises(linear.LinearError):
        linear.edge_response(icp, kvco, 18, filt, edges=0)
