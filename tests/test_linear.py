import numpy as np
import pytest

import linear

# spice/loop_filter.sp at nominal spreads, written out so that the tests do not lean on a copy
NOMINAL = {"r1": 1e3, "c1": 90e-12, "c2": 1.8e-12, "r2": 400.0, "c3": 1e-12}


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
    filt = NOMINAL
    fc0, pm0 = linear.crossover(64e-6, 15e9, 18, filt, delay=0.0)
    fc1, pm1 = linear.crossover(64e-6, 15e9, 18, filt, delay=2e-9)
    assert pm1 == pytest.approx(pm0 - np.degrees(2 * np.pi * fc1 * 2e-9), abs=2.0)
    _, pm2 = linear.crossover(64e-6, 15e9, 18, filt, tau=5e-9, delay=0.0)
    assert pm2 < pm0 - 5


def test_nominal_loop_sits_in_the_planned_range():
    fc, pm = linear.crossover(64 * 1e-6, 14.7e9, 18, NOMINAL, tau=20e-12)
    assert 7e6 < fc < 11e6
    assert pm > 50


@pytest.mark.parametrize("icp, kvco, ratio", [(0, 15e9, 18), (64e-6, -1, 18), (64e-6, 15e9, float("nan"))])
def test_bad_input_fails(icp, kvco, ratio):
    with pytest.raises(linear.LinearError):
        linear.crossover(icp, kvco, ratio, NOMINAL)


def test_phase_is_the_angle_of_the_open_loop_where_it_does_not_wrap():
    f = np.logspace(5, 7.5, 31)
    g = linear.open_loop(f, 64e-6, 15e9, 18, NOMINAL, tau=80e-12)
    summed = linear.phase(f, NOMINAL, tau=80e-12)
    assert np.all(summed < 0) and np.all(summed > -180)
    assert summed == pytest.approx(np.degrees(np.angle(g)), abs=1e-6)


def test_phase_keeps_falling_past_minus_180():
    # the sampling delay alone takes 360 deg at fref
    summed = linear.phase([250e6], NOMINAL, delay=0.5 / 250e6)
    assert summed[0] < -270


def test_unstable_filter_fails_instead_of_wrapping():
    # C1 at 9 pF with C2 at 18 pF: crossover near 7.27 MHz, margin about -0.5 deg, which the
    # angle of the product reads as 359.5
    unstable = dict(NOMINAL, c1=9e-12, c2=18e-12, r2=800.0)
    icp, kvco, ratio, tau = 69e-6, 14.7e9, 18, 20e-12
    g = linear.open_loop(np.logspace(6, 8, 2001), icp, kvco, ratio, unstable, tau)
    fc = np.logspace(6, 8, 2001)[np.nonzero(np.abs(g) >= 1)[0][-1]]
    assert fc == pytest.approx(7.27e6, rel=0.01)
    assert 180 + linear.phase(fc, unstable, tau) == pytest.approx(-0.5, abs=0.2)
    assert 180 + np.degrees(np.angle(linear.open_loop(fc, icp, kvco, ratio, unstable, tau))) > 359
    with pytest.raises(linear.LinearError, match="outside 0 to 180"):
        linear.crossover(icp, kvco, ratio, unstable, tau)


def test_filter_slip_lowers_the_margin():
    _, pm = linear.crossover(64e-6, 14.7e9, 18, NOMINAL, tau=20e-12)
    _, slipped = linear.crossover(64e-6, 14.7e9, 18, dict(NOMINAL, c2=18e-12), tau=20e-12)
    assert pm > 55 and 25 < slipped < 45


@pytest.mark.parametrize("filt", [{"r1": 1e3, "c1": 90e-12}, dict(NOMINAL, c1=0.0), dict(NOMINAL, r1=float("nan"))])
def test_garbled_filter_fails(filt):
    with pytest.raises(linear.LinearError):
        linear.crossover(64e-6, 15e9, 18, filt)
