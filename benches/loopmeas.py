"""Measurements of the closed loop: edge error, cycle count, correction sign, reference spur, model agreement."""

import numpy as np

from measure import MeasureError, pair_edges, worst


def _edges(values, name, least=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise MeasureError(f"{name}: need {least} edges or more, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: edge times hold NaN or infinite values")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name}: edge times must rise strictly")
    return values


def edge_errors(reference, feedback, period):
    """Reference edge and signed feedback-minus-reference error for each reference edge that has a
    feedback edge within half a period; positive when feedback lags."""
    reference = _edges(reference, "reference", 1)
    feedback = _edges(feedback, "feedback", 1)
    if not period > 0:
        raise MeasureError("period must be positive")
    kept, errors = [], []
    for r in reference:
        e = pair_edges([r], feedback, 0.5 * period)
        if len(e):
            kept.append(r)
            errors.append(e[0])
    return np.array(kept), np.array(errors)


def settled_error(reference, feedback, period, cycles=10):
    """Worst signed feedback-minus-reference error over the last cycles reference edges, each of
    which must have its feedback edge within half a period."""
    reference = _edges(reference, "reference", cycles)
    last = reference[-cycles:]
    if feedback is None or len(feedback) == 0 or np.max(feedback) < last[-1] - 0.5 * period:
        raise MeasureError("feedback edges stop before the last reference edge")
    kept, errors = edge_errors(last, feedback, period)
    if len(errors) != cycles:
        raise MeasureError(f"{cycles - len(errors)} of the last {cycles} reference edges have no feedback edge")
    return worst(errors)


def settle_time(reference, feedback, period, bound):
    """Time of the first reference edge after which every reference edge has a feedback edge
    within bound."""
    reference = _edges(reference, "reference", 1)
    feedback = _edges(feedback, "feedback", 1)
    good = np.array([len(pair_edges([r], feedback, bound)) == 1 for r in reference])
    if not good[-1]:
        raise MeasureError("the edge error is outside the bound at the last reference edge")
    bad = np.nonzero(~good)[0]
    return float(reference[bad[-1] + 1] if len(bad) else reference[0])


def cycle_phase(edges, times):
    """Oscillator phase in cycles at each time, counting the first edge as 0 and interpolating
    linearly between edges; every time must lie within the edges."""
    edges = _edges(edges, "oscillator")
    times = np.asarray(times, dtype=float)
    if np.any(times < edges[0]) or np.any(times > edges[-1]):
        raise MeasureError("a window reaches beyond the oscillator's edges")
    return np.interp(times, edges, np.arange(len(edges), dtype=float))


def cycle_counts(edges, windows):
    """Whole oscillator cycles between successive window edges. The count is the phase difference
    rounded, so an oscillator edge that sits on a window edge counts once, in one window."""
    windows = _edges(windows, "window", 2)
    phase = cycle_phase(edges, windows)
    return np.rint(np.diff(phase)).astype(int)


def count_error(edges, windows, ratio, cycles=10):
    """Worst signed count minus ratio over the last cycles windows."""
    windows = _edges(windows, "window", cycles + 1)
    counts = cycle_counts(edges, windows[-(cycles + 1):])
    return int(worst(counts - ratio))


def retimed_edges(edges, start, ratio):
    """Edges of a run started at start, moved as if the oscillator ran ratio times faster from the
    start on: each edge's time after start divides by ratio."""
    edges = _edges(edges, "edges", 1)
    if not (np.isfinite(ratio) and ratio > 0) or np.any(edges < start):
        raise MeasureError("ratio must be positive and every edge after the start")
    return start + (edges - start) / ratio


def correction(time, vc1, t_apply, period, before=3, after=3):
    """Change of vc1's slope across t_apply, from samples a whole number of reference periods apart so
    that the pump's ripple cancels; in V/s."""
    time = np.asarray(time, dtype=float)
    vc1 = np.asarray(vc1, dtype=float)
    if time.shape != vc1.shape or len(time) < 2 or not np.all(np.isfinite(vc1)):
        raise MeasureError("time and vc1 must be equal finite arrays")
    points = t_apply + period * np.array([-before, 0, after])
    if points[0] < time[0] or points[-1] > time[-1]:
        raise MeasureError("the waveform does not span the correction windows")
    v = np.interp(points, time, vc1)
    return (v[2] - v[1]) / (after * period) - (v[1] - v[0]) / (before * period)


def correction_ok(change, offset, least):
    """1 when the slope change has the sign that removes a feedback lag of offset (lag wants a
    faster oscillator, so vc1 must rise) and a size of at least least."""
    if offset == 0 or not np.isfinite(change) or not least > 0:
        raise MeasureError("correction needs a nonzero offset, a finite change and a positive bound")
    return int(np.sign(change) == np.sign(offset) and abs(change) >= least)


def spur_dbc(edges, fref):
    """Reference spur of a clock from its rising edges: each edge's time deviation at fref is fitted
    (with a quadratic drift), taken as phase modulation of the clock, and each sideband of a
    narrowband modulation is theta / 2 of the carrier."""
    edges = _edges(edges, "clock", 8)
    if not fref > 0:
        raise MeasureError("fref must be positive")
    span = edges[-1] - edges[0]
    if span * fref < 2:
        raise MeasureError("the edges span fewer than two reference cycles")
    index = np.arange(len(edges), dtype=float)
    x = (edges - edges[0]) / span
    columns = [np.ones_like(index), index, x * x,
               np.cos(2 * np.pi * fref * edges), np.sin(2 * np.pi * fref * edges)]
    coef, *_ = np.linalg.lstsq(np.column_stack(columns), edges, rcond=None)
    period = coef[1]
    theta = 2 * np.pi * np.hypot(coef[3], coef[4]) / period
    if theta <= 0:
        raise MeasureError("no phase deviation at fref")
    return float(20 * np.log10(theta / 2))


def model_error_pct(model, transistor, step):
    """Disagreement of two step responses in the loop's correction, in percent. Each response is
    the edge error from the step's edge on, and step is the step as the edge error shows it
    (negative for a late reference); the correction is each edge error less the step. The figure
    is the RMS of the model's correction less the transistors', over the RMS of the transistors'
    correction, so that a loop gain off by a third scores about 25%."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.ndim != 1 or len(model) < 3:
        raise MeasureError("the two responses must be equal 1-d arrays of three edges or more")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor)) and np.isfinite(step)) or step == 0:
        raise MeasureError("responses must be finite and the step nonzero")
    for name, response in (("model", model), ("transistor", transistor)):
        if not 0.5 < response[0] / step < 1.5:
            raise MeasureError(f"the {name} response starts at {response[0]:.3g} s, not at the step {step:.3g} s")
    correction = transistor - step
    scale = np.sqrt(np.mean(correction ** 2))
    if not scale > 1e-3 * abs(step):
        raise MeasureError("the transistors' loop makes no correction after the step")
    return float(100 * np.sqrt(np.mean((model - transistor) ** 2)) / scale)


def whole_cycle_frequency(edges, start, stop, ratio):
    """Frequency over the largest whole number of ratio-cycle groups that ends at the last edge
    between start and stop, and the span it covers."""
    edges = _edges(edges, "oscillator")
    if not (isinstance(ratio, (int, np.integer)) and ratio >= 1):
        raise MeasureError("ratio must be a positive whole number")
    inside = edges[(edges >= start) & (edges <= stop)]
    groups = (len(inside) - 1) // ratio
    if groups < 1:
        raise MeasureError(f"{len(inside)} edges between {start:.3g} and {stop:.3g} s, fewer than {ratio + 1}")
    used = inside[-(groups * ratio + 1):]
    return groups * ratio / (used[-1] - used[0]), (float(used[0]), float(used[-1]))


def driver_delay(placed, measured, window):
    """Median delay from each placed source edge to the measured clock edge that follows it within
    window; every measured edge must follow a placed one."""
    placed = _edges(placed, "placed", 1)
    measured = _edges(measured, "measured", 1)
    if not window > 0:
        raise MeasureError("window must be positive")
    delays = []
    for t in measured:
        before = placed[placed <= t]
        if len(before) == 0 or t - before[-1] > window:
            raise MeasureError(f"the clock edge at {t:.4g} s follows no placed edge within {window:.3g} s")
        delays.append(t - before[-1])
    return float(np.median(delays))


def walk(errors, static):
    """Largest departure of the edge errors from the settled static error, in magnitude."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 or not np.all(np.isfinite(errors)) or not np.isfinite(static):
        raise MeasureError("walk needs two or more finite edge errors and a finite static error")
    return float(np.max(np.abs(errors - static)))


def fref_phasor(time, wave, fref, start, stop):
    """Complex amplitude of a waveform's component at fref between start and stop, fitted on a
    uniform grid with an offset and a slope, so that a steady drift does not leak into it; the
    waveform is a cos(2 pi fref t) - b sin(2 pi fref t) for a phasor a + jb."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and wave must be equal 1-d arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform must be finite on a rising time axis")
    if not fref > 0 or (stop - start) * fref < 2 - 1e-9 or start < time[0] or stop > time[-1]:
        raise MeasureError("the span must lie inside the waveform and hold two reference cycles or more")
    grid = np.linspace(start, stop, 20001)
    v = np.interp(grid, time, wave)
    w = 2 * np.pi * fref * grid
    columns = np.column_stack([np.ones_like(grid), grid - start, np.cos(w), -np.sin(w)])
    coef, *_ = np.linalg.lstsq(columns, v, rcond=None)
    return complex(coef[2], coef[3])


def filter_shares(phasors, filt, fref):
    """Split the vtune component at fref by where its current enters the filter: vc1 (window and
    preset), vctrl (pump and pfd) and vtune (regulator input). The injected currents follow from
    the three node phasors and the filter's admittance, and each one's share of vtune from the
    same network, so the shares add up to the measured vtune phasor."""
    for name in ("vc1", "vctrl", "vtune"):
        if name not in phasors or not np.isfinite(phasors[name]):
            raise MeasureError(f"no finite phasor of {name}")
    s = 2j * np.pi * fref
    g1, g2 = 1 / filt["r1"], 1 / filt["r2"]
    y = np.array([[s * filt["c1"] + g1, -g1, 0],
                  [-g1, s * filt["c2"] + g1 + g2, -g2],
                  [0, -g2, s * filt["c3"] + g2]])
    v = np.array([phasors["vc1"], phasors["vctrl"], phasors["vtune"]])
    current = y @ v
    z = np.linalg.inv(y)
    return {name: complex(z[2, k] * current[k]) for k, name in enumerate(("vc1", "vctrl", "vtune"))}


def sideband_dbc(kvco, amplitude, fref):
    """Sideband of a carrier whose frequency moves by kvco times a tone of amplitude at fref:
    narrowband phase modulation, each sideband theta / 2 of the carrier."""
    theta = kvco * abs(amplitude) / fref
    if not (np.isfinite(theta) and theta > 0):
        raise MeasureError("no frequency modulation at fref")
    return float(20 * np.log10(theta / 2))


def step_response(kept, errors, step_time, settled_from):
    """Edge errors from the reference edge at step_time on, less their mean over the edges from
    settled_from up to the step: the response to the step from the settled state."""
    kept = np.asarray(kept, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if kept.shape != errors.shape or kept.ndim != 1 or not np.all(np.isfinite(errors)):
        raise MeasureError("edge times and errors must be equal finite arrays")
    before = (kept >= settled_from) & (kept < step_time)
    after = kept >= step_time
    if before.sum() < 2 or after.sum() < 3:
        raise MeasureError(f"{before.sum()} settled edges and {after.sum()} after the step, need 2 and 3")
    return kept[after], errors[after] - np.mean(errors[before])
