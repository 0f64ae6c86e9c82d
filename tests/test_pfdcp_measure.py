import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pfdcp_measure as pm

CASES = Path(__file__).resolve().parent / "cases"


def test_charge_of_a_pulse():
    t = np.linspace(0, 4e-9, 4001)
    i = np.where((t >= 1e-9) & (t < 1.1e-9), 10e-6, 0.0)
    assert pm.charge(t, i, 0.5e-9, 3.5e-9) == pytest.approx(1e-15, rel=0.02)
    assert pm.charge(t, -i, 0.5e-9, 3.5e-9) == pytest.approx(-1e-15, rel=0.02)


def test_charge_window_ends_interpolated():
    t = np.array([0.0, 1.0, 2.0])
    i = np.array([1.0, 1.0, 3.0])
    assert pm.charge(t, i, 0.5, 1.5) == pytest.approx(0.5 + 0.5 * (1.0 + 2.0) / 2)


def test_charge_rejects_bad_input():
    t = np.linspace(0, 1, 11)
    with pytest.raises(pm.MeasureError):
        pm.charge(t, np.ones(10), 0.1, 0.9)
    with pytest.raises(pm.MeasureError):
        pm.charge(t, np.ones(11), 0.1, 1.5)
    i = np.ones(11)
    i[3] = np.nan
    with pytest.raises(pm.MeasureError):
        pm.charge(t, i, 0.1, 0.9)


def test_zero_offset_known_line():
    offsets = np.array([-30.0, -10.0, 10.0, 30.0])
    charges = 2.0 * (offsets - 7.0)
    assert pm.zero_offset(offsets, charges) == pytest.approx(7.0)
    assert pm.zero_offset(offsets[::-1], charges[::-1]) == pytest.approx(7.0)


def test_zero_offset_unequal_slopes_picks_bracket():
    offsets = np.array([-30.0, -10.0, 10.0, 30.0])
    charges = np.array([-50.0, -10.0, 30.0, 70.0])
    assert pm.zero_offset(offsets, charges) == pytest.approx(-5.0)


def test_zero_offset_rejects_wrong_sign():
    offsets = np.array([-10.0, 10.0])
    with pytest.raises(pm.MeasureError):
        pm.zero_offset(offsets, np.array([5.0, -5.0]))
    with pytest.raises(pm.MeasureError):
        pm.zero_offset(offsets, np.array([5.0, 5.0]))
    with pytest.raises(pm.MeasureError):
        pm.zero_offset(np.array([1.0]), np.array([1.0]))


def test_zero_offset_extrapolates_outside_the_pair():
    offsets = np.array([-25.0, 25.0])
    assert pm.zero_offset(offsets, 3.0 * (offsets + 40.0)) == pytest.approx(-40.0)
    assert pm.zero_offset(offsets, 3.0 * (offsets - 60.0)) == pytest.approx(60.0)
    assert pm.zero_offset(offsets[::-1], 3.0 * (offsets[::-1] - 60.0)) == pytest.approx(60.0)


def test_edge_offset_sign_and_window():
    t = np.linspace(0, 10e-9, 10001)
    ref = np.where((t > 2e-9) & (t < 4e-9), 0.7, 0.0)
    fb = np.where((t > 2.03e-9) & (t < 4e-9), 0.7, 0.0)
    assert pm.edge_offset(t, ref, fb, 0.35, 1e-9, 5e-9) == pytest.approx(30e-12, abs=2e-12)
    assert pm.edge_offset(t, fb, ref, 0.35, 1e-9, 5e-9) == pytest.approx(-30e-12, abs=2e-12)
    with pytest.raises(pm.MeasureError):
        pm.edge_offset(t, ref, fb, 0.35, 5e-9, 9e-9)


def test_pulse_width_known_pulse():
    t = np.linspace(0, 4e-9, 4001)
    wave = np.where((t > 1e-9) & (t < 1.06e-9), 0.7, 0.0)
    assert pm.pulse_width(t, wave, 0.35, 0.5e-9, 3e-9) == pytest.approx(60e-12, abs=2e-12)
    with pytest.raises(pm.MeasureError):
        pm.pulse_width(t, np.where(t > 1e-9, 0.7, 0.0), 0.35, 0.5e-9, 3e-9)


def test_worst_magnitude_both_orders():
    assert pm.worst_magnitude([3.0, -8.0, 5.0]) == 8.0
    assert pm.worst_magnitude([-8.0, 3.0, 5.0]) == 8.0
    assert pm.worst_magnitude([5.0, 3.0, -2.0]) == 5.0
    with pytest.raises(pm.MeasureError):
        pm.worst_magnitude([])
    with pytest.raises(pm.MeasureError):
        pm.worst_magnitude([1.0, np.nan])


def test_mismatch_sign_and_scale():
    assert pm.mismatch_pct(10.5e-6, 9.5e-6) == pytest.approx(10.0)
    assert pm.mismatch_pct(9.5e-6, 10.5e-6) == pytest.approx(-10.0)
    with pytest.raises(pm.MeasureError):
        pm.mismatch_pct(-1e-6, 1e-6)


def test_settle_time_of_exponential():
    t = np.linspace(0, 200e-9, 20001)
    v = 0.5 - 0.2 * np.exp(-t / 20e-9)
    expected = 20e-9 * np.log(0.2 / 2e-3)
    assert pm.settle_time(t, v, 0.5, 2e-3, 0.0) == pytest.approx(expected, rel=1e-3)
    falling = 0.3 + 0.2 * np.exp(-t / 20e-9)
    assert pm.settle_time(t, falling, 0.3, 2e-3, 10e-9) == pytest.approx(expected - 10e-9, rel=1e-3)


def test_settle_time_never_settles():
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(pm.MeasureError):
        pm.settle_time(t, np.full(101, 0.45), 0.5, 2e-3, 0.0)


def test_charge_from_case_file():
    data = np.loadtxt(CASES / "pfdcp_pulse.txt")
    assert pm.charge(data[:, 0], data[:, 1], 0.0, 4e-9) == pytest.approx(0.75e-15, rel=0.02)


def test_garbled_case_file_fails():
    with pytest.raises(ValueError):
        data = np.loadtxt(CASES / "pfdcp_garbled.txt")
        pm.charge(data[:, 0], data[:, 1], 0.0, 4e-9)


def test_crossings_first_rise():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.0, 0.0, 1.0])
    assert pm.crossings_first(t, v, 0.5) == pytest.approx(1.5)
    with pytest.raises(pm.MeasureError):
        pm.crossings_first(t, np.zeros(5), 0.5)


def comparator(threshold, rising=True):
    """A ramp sampled by a 250 MHz clock into an ideal clocked comparator, 50 ps after each edge."""
    t = np.linspace(0, 80e-9, 80001)
    ticks = np.arange(1e-9, 80e-9, 4e-9)
    signal = 0.30 + (1 if rising else -1) * 1e-3 * (t - 1e-9) / 4e-9 + (0 if rising else 0.02)
    clock = np.zeros_like(t)
    output = np.zeros_like(t) if rising else np.full_like(t, 0.7)
    for tick in ticks:
        clock[(t >= tick) & (t < tick + 2e-9)] = 0.7
        above = np.interp(tick, t, signal) > threshold
        output[t >= tick + 50e-12] = 0.7 if above else 0.0
    return t, signal, output, clock


def test_sampled_threshold_rising_and_falling():
    t, signal, output, clock = comparator(0.3075)
    assert pm.sampled_threshold(t, signal, output, clock, 0.35, 0.5e-9, 79e-9, "rise") == \
        pytest.approx(0.3075, abs=0.6e-3)
    t, signal, output, clock = comparator(0.3125, rising=False)
    assert pm.sampled_threshold(t, signal, output, clock, 0.35, 0.5e-9, 79e-9, "fall") == \
        pytest.approx(0.3125, abs=0.6e-3)


def test_sampled_threshold_unbracketed_or_missing_fails():
    t, signal, output, clock = comparator(0.3075)
    with pytest.raises(pm.MeasureError):
        pm.sampled_threshold(t, signal, output, clock, 0.35, 0.5e-9, 79e-9, "fall")
    with pytest.raises(pm.MeasureError):
        pm.sampled_threshold(t, signal, output, clock, 0.35, 30e-9, 79e-9, "rise")
    t, signal, output, clock = comparator(0.29)
    with pytest.raises(pm.MeasureError):
        pm.sampled_threshold(t, signal, output, clock, 0.35, 0.5e-9, 79e-9, "rise")


def pump_step(net_share, bias_units=4, iu=1e-6, code=12):
    """Bias pin at bias_units x Iu with trap-like ringing, and a net current of net_share x
    code x Iu that starts at 10 ns; both ring by +-50% from sample to sample."""
    t = np.arange(0.0, 20e-9, 2e-12)
    ring = np.where(np.arange(len(t)) % 2, 1.5, 0.5)
    bias = bias_units * iu * ring
    net = np.where(t >= 10e-9, net_share * code * iu, 0.0) * ring
    return t, net, bias


def test_net_share_known_and_signed():
    t, net, bias = pump_step(-0.179)
    assert pm.net_share_pct(t, net, bias, 11e-9, 12, 4) == pytest.approx(-17.9, rel=0.01)
    t, net, bias = pump_step(0.03, bias_units=64)
    assert pm.net_share_pct(t, net, bias, 11e-9, 12, 64) == pytest.approx(3.0, rel=0.01)
    assert pm.net_share_pct(t, net, bias, 11e-9, 12, 4) == pytest.approx(3.0 / 16, rel=0.01)
    assert pm.net_share_pct(t, net, bias, 5e-9, 12, 64) == pytest.approx(0.0, abs=1e-9)


def test_net_share_missing_or_garbled_fails():
    t, net, bias = pump_step(0.1)
    with pytest.raises(pm.MeasureError):
        pm.net_share_pct(t, net, bias, 19.5e-9, 12, 4)
    with pytest.raises(pm.MeasureError):
        pm.net_share_pct(t, net, np.zeros_like(bias), 11e-9, 12, 4)
    with pytest.raises(pm.MeasureError):
        pm.net_share_pct(t, net, bias, 11e-9, 0, 4)
    bad = net.copy()
    bad[5500] = np.nan
    with pytest.raises(pm.MeasureError):
        pm.net_share_pct(t, bad, bias, 11e-9, 12, 4)


def switch_gates(up_on, up_off, down_on, down_off, vdd=0.7):
    """Gates of a leg's vctrl switches: up active low, down active high, 5 ps edges."""
    t = np.arange(0.0, 2e-9, 0.5e-12)
    up = np.interp(t, [0, up_on - 2.5e-12, up_on + 2.5e-12, up_off - 2.5e-12, up_off + 2.5e-12, 2e-9],
                   [vdd, vdd, 0, 0, vdd, vdd])
    down = np.interp(t, [0, down_on - 2.5e-12, down_on + 2.5e-12, down_off - 2.5e-12, down_off + 2.5e-12, 2e-9],
                     [0, 0, vdd, vdd, 0, 0])
    return t, up, down


def test_overlap_either_side_last():
    t, up, down = switch_gates(0.500e-9, 0.600e-9, 0.525e-9, 0.610e-9)
    assert pm.overlap_width(t, up, down, 0.35, 0.4e-9, 1.5e-9) == pytest.approx(75e-12, abs=1e-12)
    t, up, down = switch_gates(0.530e-9, 0.615e-9, 0.500e-9, 0.605e-9)
    assert pm.overlap_width(t, up, down, 0.35, 0.4e-9, 1.5e-9) == pytest.approx(75e-12, abs=1e-12)


def test_overlap_gap_is_negative():
    t, up, down = switch_gates(0.500e-9, 0.550e-9, 0.580e-9, 0.640e-9)
    assert pm.overlap_width(t, up, down, 0.35, 0.4e-9, 1.5e-9) == pytest.approx(-30e-12, abs=1e-12)


def test_overlap_swapped_gates_fail():
    t, up, down = switch_gates(0.500e-9, 0.600e-9, 0.525e-9, 0.610e-9)
    with pytest.raises(pm.MeasureError):
        pm.overlap_width(t, down, up, 0.35, 0.4e-9, 0.55e-9)


def test_overlap_missing_or_garbled_fails():
    t, up, down = switch_gates(0.500e-9, 0.600e-9, 0.525e-9, 0.610e-9)
    with pytest.raises(pm.MeasureError):
        pm.overlap_width(t, up, down, 0.35, 1.0e-9, 1.5e-9)
    with pytest.raises(pm.MeasureError):
        pm.overlap_width(t, up, np.full_like(down, 0.7), 0.35, 0.4e-9, 1.5e-9)
    with pytest.raises(pm.MeasureError):
        pm.overlap_width(t, up, down[:-1], 0.35, 0.4e-9, 1.5e-9)
    bad = up.copy()
    bad[10] = np.nan
    with pytest.raises(pm.MeasureError):
        pm.overlap_width(t, bad, down, 0.35, 0.4e-9, 1.5e-9)


def test_saturation_margins_from_case_file():
    import pfdcp
    margins = pfdcp.saturation_margins((CASES / "pfdcp_saturation.txt").read_text())
    n1, n2, tail = margins[(0.42, "xar")]
    assert n1 == pytest.approx(0.44 - 0.048 - 0.075)
    assert n2 == pytest.approx(0.374 - 0.048 - 0.078)
    assert tail == pytest.approx(0.048 - 0.0585)
    assert margins[(0.74, "xad")][1] == pytest.approx(0.490 - 0.270 - 0.061)


def test_saturation_margins_garbled_or_missing_fails():
    import pfdcp
    import spicerun
    with pytest.raises(spicerun.SimulationError):
        pfdcp.saturation_margins((CASES / "pfdcp_saturation_garbled.txt").read_text())
    text = (CASES / "pfdcp_saturation.txt").read_text()
    with pytest.raises(spicerun.SimulationError):
        pfdcp.saturation_margins(text.replace("sat 0.74 xad", "note 0.74 xad"))
