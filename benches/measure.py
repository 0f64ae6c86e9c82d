"""Waveform measurements shared by the benches: edges, periods, frequencies and edge pairs."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, wave, level, edge="rise"):
    """Times at which wave crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and wave must be equal 1-d arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    above = wave > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t0, t1 = time[idx], time[idx + 1]
    v0, v1 = wave[idx], wave[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, wave, level, start=0.0, min_cycles=3):
    """Mean frequency of the rising edges after start, over whole cycles."""
    edges = crossings(time, wave, level, "rise")
    edges = edges[edges >= start]
    if len(edges) < min_cycles + 1:
        raise MeasureError(f"{len(edges)} rising edges after {start:.3g} s, need {min_cycles + 1}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def periods(time, wave, level, start=0.0):
    """Each period between successive rising edges after start."""
    edges = crossings(time, wave, level, "rise")
    return np.diff(edges[edges >= start])


def duty(time, wave, level, start=0.0):
    """Mean duty cycle (share of each period above level) over whole cycles after start."""
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise MeasureError("fewer than two rising edges for a duty cycle")
    highs = []
    for a, b in zip(rises[:-1], rises[1:]):
        f = falls[(falls > a) & (falls < b)]
        if len(f) != 1:
            raise MeasureError("a cycle without exactly one falling edge")
        highs.append((f[0] - a) / (b - a))
    return float(np.mean(highs))


def pair_edges(reference, feedback, window):
    """Signed error feedback minus reference for each reference edge with a feedback edge
    within +-window of it; a positive error means feedback lags."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if len(feedback) == 0:
        raise MeasureError("no feedback edges")
    errors = []
    for r in reference:
        k = np.argmin(np.abs(feedback - r))
        if abs(feedback[k] - r) <= window:
            errors.append(feedback[k] - r)
    return np.array(errors)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])
