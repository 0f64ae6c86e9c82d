import numpy as np
import pytest

import linear


def second_order(icp, kvco, ratio, r1, c1):
    a = icp * kvco / ratio
    w2 = (a * a * r1 * r1 + np.sqrt(a ** 4 * r1 ** 4 + 4 * a * a / c1 ** 2)) / 2
    w = np.sqrt(w2)
    return w / (2 * np.pi), np.degrees(np.arctan(w * r1 * c1))


def test_second_order_loop_matches_closed_form():
    filt = {"r1": 1e3, "c1": 90e-12, "c2": 0.0}
    fc, pm = linear.crossover(64e-6, 15e9, 18, filt, delay=0.0)
    fc_exact, pm_exact = second_order(64e-6, 15e9, 18, 1e3, 90e-12)
    assert fc == pytest.approx(fc_exact, rel=1e-4)
    assert pm == pytest.approx(pm_exact, abs=0.01)


def test_crossover_scales_with_pump_current_and_ratio():
    filt = {"r1": 1e3, "c1": 1e-6, "c2": 0.0}
    # with the zero far below fc the loop is first order: fc = Icp R1 Kvco / (2 pi K)
    fc, _ = linear.crossover(64e-6, 15e9, 18, filt, delay=0.0)
    assert fc == pytest.approx(64e-6 * 1e3 * 15e9 / (2 * np.pi * 18), rel=0.01)
    fc2, _ = linear.crossover(128e-6, 15e9, 18, filt, delay=0.0)
    fc3, _ = linear.crossover(64e-6, 15e9, 36, filt, delay=0.0)
    assert fc2 == pytest.approx(2 * fc, rel=0.01)
    assert fc3 == pytest.approx(fc / 2, rel=0.01)


def test_delay_and_poles_take_phase():
    filt = linear.filter_values()
    fc0, pm0 = linear.crossover(64e-6, 15e9, 18, filt, delay=0.0)
    fc1, pm1 = linear.crossover(64e-6, 15e9, 18, filt, delay=2e-9)
    assert pm1 == pytest.approx(pm0 - np.degrees(2 * np.pi * fc1 * 2e-9), abs=2.0)
    _, pm2 = linear.crossover(64e-6, 15e9, 18, filt, tau=5e-9, delay=0.0)
    assert pm2 < pm0 - 5


def test_nominal_loop_sits_in_the_planned_range():
    fc, pm = linear.crossover(64 * 1e-6, 14.7e9, 18, linear.filter_values(), tau=20e-12)
    assert 7e6 < fc < 11e6
    assert pm > 50


@pytest.mark.parametrize("icp, kvco, ratio", [(0, 15e9, 18), (64e-6, -1, 18), (64e-6, 15e9, float("nan"))])
def test_bad_input_fails(icp, kvco, ratio):
    with pytest.raises(linear.LinearError):
        linear.crossover(icp, kvco, ratio, linear.filter_values())
