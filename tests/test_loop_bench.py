import numpy as np
import pytest

import loop
from measure import MeasureError


def test_snapshot_is_taken_a_lead_before_the_last_regular_fb_edge():
    fb = np.array([0.001e-9, 0.5e-9, 7.6e-9, 11.6e-9])
    at, edge = loop.snapshot_time(fb, 4e-9, 13.5e-9, 1e-9)
    assert at == pytest.approx(10.5e-9)
    assert edge == pytest.approx(11.6e-9)
    at, edge = loop.snapshot_time(np.append(fb, 15.6e-9), 4e-9, 15.7e-9, 1e-9)
    assert at == pytest.approx(14.5e-9)
    assert edge == pytest.approx(15.6e-9)


def test_snapshot_needs_a_regular_period():
    with pytest.raises(MeasureError):
        loop.snapshot_time(np.array([0.001e-9, 0.5e-9, 7.6e-9]), 4e-9, 13.5e-9, 1e-9)
    with pytest.raises(MeasureError):
        loop.snapshot_time(np.array([7.6e-9, 11.6e-9]), 4e-9, 13.5e-9, 4.5e-9)


def test_reference_steps_late_after_the_ten_cycles():
    rises, step = loop.reference_edges(1.1e-9, 3e-12, 20e-12)
    assert step == loop.SETTLE_CYCLES + 11
    assert len(rises) == step + loop.RESPONSE_CYCLES
    assert rises[0] == pytest.approx(1.1e-9 - 3e-12 - 20e-12)
    gaps = np.diff(rises)
    assert gaps[step - 1] == pytest.approx(loop.T + loop.OFFSET)
    assert np.delete(gaps, step - 1) == pytest.approx(np.full(len(gaps) - 1, loop.T))
