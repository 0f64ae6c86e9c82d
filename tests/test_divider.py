import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from measure import MeasureError  # noqa: E402
from divider_measure import (aligned_switch, bracket_upward, first_passing, highest_passing, lowest_passing,  # noqa: E402
                             period_counts, segment_faults, sequence_faults)

CASES = Path(__file__).resolve().parent / "cases"


def read_case(name):
    clock, fb = [], []
    for line in (CASES / name).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        kind, value = line.split()
        {"clock": clock, "fb": fb}[kind].append(float(value) * 1e-9)
    return np.array(clock), np.array(fb)


def test_counts_of_a_known_train():
    clock, fb = read_case("divider_counts_k13.txt")
    counts, ends = period_counts(clock, fb)
    assert counts.tolist() == [13, 13, 13]
    assert ends == pytest.approx([15.5e-9, 28.5e-9, 41.5e-9])


def test_counts_follow_a_ratio_change():
    clock = np.arange(100) * 1e-9
    fb = np.array([0.5, 12.5, 24.5, 48.5, 72.5]) * 1e-9
    counts, _ = period_counts(clock, fb)
    assert counts.tolist() == [12, 12, 24, 24]


def test_an_edge_on_fb_counts_once():
    clock = np.arange(30) * 1e-9
    fb = np.array([2.0, 14.0, 26.0]) * 1e-9
    counts, _ = period_counts(clock, fb)
    assert counts.tolist() == [12, 12]


def test_fb_edge_after_the_input_stops_is_dropped():
    clock = np.arange(30) * 1e-9
    fb = np.array([0.5, 12.5, 24.5, 36.5]) * 1e-9
    counts, ends = period_counts(clock, fb)
    assert counts.tolist() == [12, 12]
    assert ends[-1] == pytest.approx(24.5e-9)


def test_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        period_counts(np.arange(10) * 1e-9, np.array([1e-9]))
    with pytest.raises(MeasureError):
        period_counts(np.array([3e-9, 1e-9, 2e-9]), np.array([0.5e-9, 2.5e-9]))
    with pytest.raises(MeasureError):
        period_counts(np.arange(5) * 1e-9, np.array([0.5e-9, 9e-9]))
    with pytest.raises(MeasureError):
        period_counts(np.array([]), np.array([0.5e-9, 2e-9]))


def test_missing_case_fails():
    with pytest.raises(FileNotFoundError):
        read_case("divider_missing.txt")


SEGMENTS = [(0.0, 16), (100.0, 15), (200.0, 16)]


def test_clean_changes_have_no_fault():
    counts = [16, 16, 16, 15, 15, 15, 16, 16]
    ends = [20, 60, 110, 130, 150, 210, 230, 250]
    assert segment_faults(counts, ends, SEGMENTS, 0) == (0, 0, [2, 2, 2])


def test_torn_period_is_counted():
    counts = [16, 16, 19, 15, 15, 16]
    ends = [20, 60, 110, 130, 210, 230]
    faults, torn, right = segment_faults(counts, ends, SEGMENTS, 0)
    assert (faults, torn) == (1, 1)
    assert right == [2, 1, 1]


def test_old_ratio_after_the_new_one_is_a_fault_not_torn():
    counts = [16, 15, 16, 15]
    ends = [110, 130, 150, 170]
    faults, torn, right = segment_faults(counts, ends, SEGMENTS, 0)
    assert (faults, torn) == (1, 0)
    assert right == [0, 2, 0]


def test_power_up_periods_are_not_judged():
    counts = [3, 40, 16, 16]
    ends = [5, 45, 61, 77]
    assert segment_faults(counts, ends, SEGMENTS[:1], 50) == (0, 0, [2])
    assert segment_faults(counts, ends, SEGMENTS[:1], 0)[0] == 2


def test_segments_out_of_order_fail():
    with pytest.raises(MeasureError):
        segment_faults([16], [10], [(0.0, 16), (0.0, 15)], 0)
    with pytest.raises(MeasureError):
        segment_faults([16, 16], [10], SEGMENTS, 0)


CHAIN = [(0.0, 12), (30.0, 24), (50.0, 13)]


def test_loads_within_one_period_have_no_fault():
    counts = [12, 12, 24, 13, 13]
    ends = [10, 40, 70, 80, 95]
    assert sequence_faults(counts, ends, CHAIN, 0) == (0, 0, [2, 1, 2])


def test_a_skipped_ratio_has_no_right_period():
    faults, torn, right = sequence_faults([12, 12, 13, 13], [10, 40, 70, 85], CHAIN, 0)
    assert (faults, torn) == (0, 0)
    assert right == [2, 0, 2]


def test_torn_period_in_a_sequence():
    faults, torn, right = sequence_faults([12, 19, 24, 13], [10, 40, 70, 85], CHAIN, 0)
    assert (faults, torn) == (1, 1)
    assert right == [1, 1, 1]


def test_earlier_ratio_after_a_later_one_is_a_fault_not_torn():
    faults, torn, right = sequence_faults([12, 24, 12, 13], [10, 40, 70, 85], CHAIN, 0)
    assert (faults, torn) == (1, 0)
    assert right == [1, 1, 1]
    faults, torn, _ = sequence_faults([12, 24, 13, 12], [10, 40, 70, 85], CHAIN, 0)
    assert (faults, torn) == (1, 1)


def test_ratio_counted_before_its_load_is_torn():
    assert sequence_faults([12, 24, 24, 13], [10, 25, 55, 85], CHAIN, 0)[:2] == (1, 1)
    assert sequence_faults([12, 24, 24, 13], [10, 35, 55, 85], CHAIN, 0) == (0, 0, [1, 2, 1])


def test_sequence_power_up_periods_are_not_judged():
    counts = [3, 40, 12, 24, 13]
    ends = [5, 8, 20, 60, 85]
    assert sequence_faults(counts, ends, CHAIN, 9) == (0, 0, [1, 1, 1])
    assert sequence_faults(counts, ends, CHAIN, 0)[:2] == (2, 2)


def test_garbled_sequences_fail():
    with pytest.raises(MeasureError):
        sequence_faults([12], [10], [(0.0, 12), (0.0, 24)], 0)
    with pytest.raises(MeasureError):
        sequence_faults([12], [10], [(0.0, 12), (20.0, 24), (30.0, 12)], 0)
    with pytest.raises(MeasureError):
        sequence_faults([12, 12], [10], CHAIN, 0)
    with pytest.raises(MeasureError):
        sequence_faults([12], [10], [], 0)


FAST = np.arange(60.0)


def test_switch_before_the_second_whole_period_ends():
    fb = 1.4 + 13.0 * np.arange(5)
    assert aligned_switch(FAST, fb, 13, 45.0, 2.5) == (24, 3)
    assert aligned_switch(FAST, fb, 13, 45.0, 0.5) == (26, 1)
    assert aligned_switch(FAST, fb, 13, 28.0, 2.5) == (24, 3)
    with pytest.raises(MeasureError):
        aligned_switch(FAST, fb, 13, 27.3, 2.5)


def test_switch_skips_power_up():
    fb = np.array([1.4, 5.4, 18.4, 31.4])
    assert aligned_switch(FAST, fb, 13, 60.0, 2.5) == (28, 3)
    with pytest.raises(MeasureError):
        aligned_switch(FAST, fb, 13, 20.0, 2.5)
    with pytest.raises(MeasureError):
        aligned_switch(FAST, np.array([1.4, 14.4, 38.4]), 13, 60.0, 2.5)


def test_switch_needs_two_periods_in_a_row():
    fb = np.array([1.4, 14.4, 27.4, 51.4])
    assert aligned_switch(FAST, fb, 13, 60.0, 2.5) == (24, 3)
    fb = np.array([1.4, 14.4, 38.4, 51.4, 64.4])
    with pytest.raises(MeasureError):
        aligned_switch(np.arange(80.0), fb, 13, 80.0, 2.5)


def test_switch_needs_its_ratio_and_sound_edges():
    fb = 1.4 + 13.0 * np.arange(5)
    with pytest.raises(MeasureError):
        aligned_switch(FAST, fb, 12, 60.0, 2.5)
    with pytest.raises(MeasureError):
        aligned_switch(FAST, fb[::-1], 13, 60.0, 2.5)
    with pytest.raises(MeasureError):
        aligned_switch(FAST, fb, 13, 60.0, 60.0)


@pytest.mark.parametrize("edge", [13.3, 17.6])
def test_highest_passing_finds_the_edge(edge):
    calls = []

    def passes(f):
        calls.append(f)
        return f <= edge

    assert highest_passing(passes, 12.0, 20.0, 0.25) == pytest.approx(np.floor(edge * 4) / 4)
    assert len(calls) <= 8


def test_highest_passing_bounds():
    assert highest_passing(lambda f: True, 12.0, 20.0, 0.25) == 20.0
    assert highest_passing(lambda f: False, 12.0, 20.0, 0.25) is None
    with pytest.raises(MeasureError):
        highest_passing(lambda f: True, 20.0, 12.0, 0.25)


@pytest.mark.parametrize("edge", [0.6, 0.9])
def test_lowest_passing_finds_the_edge(edge):
    assert lowest_passing(lambda f: f >= edge, 0.5, 1.0, 0.25) == pytest.approx(np.ceil(edge * 4) / 4)


def test_lowest_passing_bounds():
    assert lowest_passing(lambda f: True, 0.5, 1.0, 0.25) == 0.5
    assert lowest_passing(lambda f: False, 0.5, 1.0, 0.25) is None


def test_first_passing_takes_bounds_in_order():
    tried = []

    def passes(f):
        tried.append(f)
        return f <= 12.5

    assert first_passing(passes, [13.2, 12.0]) == 12.0
    assert tried == [13.2, 12.0]
    tried.clear()
    assert first_passing(passes, [12.0, 13.2]) == 12.0
    assert tried == [12.0]
    assert first_passing(lambda f: f >= 0.75, [0.5, 1.0]) == 1.0
    assert first_passing(lambda f: True, [0.5, 1.0]) == 0.5


def test_first_passing_none_and_empty():
    assert first_passing(lambda f: False, [13.2, 12.0]) is None
    with pytest.raises(MeasureError):
        first_passing(lambda f: True, [])


@pytest.mark.parametrize("edge, found", [(16.37, (16.3, 16.4)), (13.25, (13.2, 13.3)), (14.0, (14.0, 14.1))])
def test_bracket_upward_finds_the_edge(edge, found):
    calls = []

    def passes(f):
        calls.append(f)
        return f <= edge + 1e-9

    assert bracket_upward(passes, 13.2, 0.8, 0.1, 40.0) == pytest.approx(found)
    assert calls[:2] == pytest.approx([13.2, 14.0])
    assert len(calls) <= 10


def test_bracket_upward_goes_past_the_old_top():
    tried = []

    def passes(f):
        tried.append(f)
        return f < 27.05

    assert bracket_upward(passes, 13.2, 0.8, 0.1, 40.0) == pytest.approx((27.0, 27.1))
    assert max(tried) > 20.0
    assert tried[:4] == pytest.approx([13.2, 14.0, 15.6, 18.8])


def test_bracket_upward_start_fails_or_never_fails():
    assert bracket_upward(lambda f: False, 13.2, 0.8, 0.1, 40.0) is None
    with pytest.raises(MeasureError):
        bracket_upward(lambda f: True, 13.2, 0.8, 0.1, 40.0)
    tried = []
    with pytest.raises(MeasureError):
        bracket_upward(lambda f: tried.append(f) or True, 13.2, 0.8, 0.1, 16.0)
    assert tried[-1] == pytest.approx(16.0)


@pytest.mark.parametrize("start, step, resolution, limit", [
    (13.2, 0.8, 0.0, 40.0), (13.2, 0.1, 0.8, 40.0), (13.2, 0.8, 0.1, 13.5),
    (float("nan"), 0.8, 0.1, 40.0), (13.2, 0.8, -0.1, 40.0)])
def test_bracket_upward_garbled_bounds_fail(start, step, resolution, limit):
    with pytest.raises(MeasureError):
        bracket_upward(lambda f: True, start, step, resolution, limit)


def test_speed_search_takes_uncountable_fb_as_a_fail():
    import divider

    def screen(f):
        if f > 40.0:
            raise MeasureError("1 fb edges within the input clock, no whole period")
        return True

    assert divider.speed_search(screen) == pytest.approx((40.0, 40.1))

    def broken(f):
        raise divider.spicerun.SimulationError("ngspice: timestep too small")

    with pytest.raises(divider.spicerun.SimulationError):
        divider.speed_search(broken)


@pytest.mark.parametrize("text, factor", [("", None), ("1", 1.0), (" 2 ", 2.0), ("1.5", 1.5)])
def test_wire_load_factor(monkeypatch, text, factor):
    import divider

    monkeypatch.setenv("DIVIDER_WLOAD", text)
    assert divider.wire_load() == factor


@pytest.mark.parametrize("text", ["two", "0", "-1", "nan"])
def test_garbled_wire_load_factor_fails(monkeypatch, text):
    import divider

    monkeypatch.setenv("DIVIDER_WLOAD", text)
    with pytest.raises(ValueError):
        divider.wire_load()


def test_deck_sets_the_wire_load_only_when_asked():
    import divider

    c = {"vdd": 0.7}
    schedule = divider.Schedule(13)
    rises = divider.clock_edges(13.2e9, 2e-9)
    plain = divider.deck_text(c, rises, schedule, 2e-9, "wave.txt", 4e-12)
    assert "xpsc vdd_div vss ck6 mc pre prescaler\n" in plain
    c["wload"] = 1.0
    assert "xpsc vdd_div vss ck6 mc pre prescaler wload=1\n" in divider.deck_text(c, rises, schedule, 2e-9, "wave.txt", 4e-12)


def test_clock_holds_its_last_level_to_the_end():
    import divider

    rises = divider.clock_edges(13.2e9, 1e-9)
    text = divider.clock_pwl(rises, 0.7, 1e-9)
    values = [float(v) for v in text[len("pwl(time, "):-1].split(",")]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert times[-1] == pytest.approx(1e-9)
    assert levels[-1] == levels[-2]
    assert set(levels) == {0.0, 0.7}
    crossing = [t for t, a, b in zip(times[1:], levels, levels[1:]) if a < 0.35 <= b]
    assert len(crossing) == np.sum(rises < 1e-9 - 10e-12)


def test_schedule_keeps_the_ld_protocol_and_the_load_spacing():
    import divider

    f = 13.2e9
    order = divider.SWEEP_ORDER
    schedule, tstop = divider.sequence(order[0], order[1:], f, 1e-9, periods=1)
    assert [ratio for _, ratio in schedule.segments] == order
    rises = [t for t, bit in schedule.events["ld"] if bit == 1][1:]
    falls = [t for t, bit in schedule.events["ld"] if bit == 0]
    assert rises == pytest.approx([t for t, _ in schedule.segments[1:]])
    assert falls == pytest.approx([t - 6 / f for t in rises])
    assert rises[0] == pytest.approx(1e-9 + 6 / f)
    gaps = np.diff(rises) * f
    spread = [divider.SPREAD_CYCLES[i % len(divider.SPREAD_CYCLES)] for i in range(len(order) - 2)]
    assert gaps == pytest.approx([old + divider.LOAD_CYCLES + extra for old, extra in zip(order[:-2], spread)])
    last = (tstop - rises[-1]) * f
    assert last == pytest.approx(order[-2] + divider.LOAD_CYCLES + order[-1] + 1 + divider.TAIL_S * f)
    for name in ("p2", "p1", "p0", "s1", "s0"):
        for t, _ in schedule.events[name][1:]:
            assert any(fall < t < rise for fall, rise in zip(falls, rises))


def test_schedule_periods_add_whole_periods_of_each_ratio():
    import divider

    one, _ = divider.sequence(12, [24, 13], 1e9, 0.0, periods=1)
    three, _ = divider.sequence(12, [24, 13], 1e9, 0.0, periods=3)
    assert (three.segments[1][0] - one.segments[1][0]) * 1e9 == pytest.approx(24)
    assert (three.segments[2][0] - three.segments[1][0]) * 1e9 == pytest.approx(12 + divider.LOAD_CYCLES + 48)


def ideal_divider(capture=20, tear_at=None):
    """simulate() of a divider that loads the latest ratio at the first reload at least capture
    input cycles after its ld rise; fb rises 1.5 cycles after the reload. tear_at adds one
    input cycle to the period starting at that fb edge."""

    def run(c, name, clock, schedule, tstop):
        clock = np.asarray(clock)
        clock = clock[clock < tstop]
        cycle = clock[-1] - clock[-2]
        ratio = schedule.segments[0][1]
        fb = []
        i = 3
        while i < len(clock):
            fb.append(clock[i] + 1.5 * cycle)
            ready = [r for t, r in schedule.segments[1:] if i >= capture and clock[i - capture] >= t]
            if ready:
                ratio = ready[-1]
            i += ratio + (1 if len(fb) == tear_at else 0)
        return clock, np.array(fb), {}

    return run


@pytest.mark.parametrize("freq", [13.2, 12.0])
def test_bench_passes_an_ideal_divider(monkeypatch, freq):
    import divider

    monkeypatch.setattr(divider, "simulate", ideal_divider())
    details = {}
    assert divider.check({}, "ideal", freq, divider.SWEEP_ORDER, periods=1, details=details)
    assert details["changes"] == 12
    assert min(details["right"]) >= 1
    assert details["torn"] == 0


def test_bench_fails_a_late_load_or_a_torn_period(monkeypatch):
    import divider

    monkeypatch.setattr(divider, "simulate", ideal_divider(capture=40))
    assert not divider.check({}, "late", 13.2, divider.SWEEP_ORDER, periods=1)
    monkeypatch.setattr(divider, "simulate", ideal_divider(tear_at=20))
    details = {}
    assert not divider.check({}, "torn", 13.2, divider.SWEEP_ORDER, periods=1, details=details)
    assert details["torn"] == 1
