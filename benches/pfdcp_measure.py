"""Measurements of the phase detector and pump bench: charge per reference cycle, the offset of
zero net charge, worst picks, and up/down current mismatch."""

import numpy as np

from measure import MeasureError, crossings


def charge(time, current, start, stop):
    """Charge of current between start and stop (trapezoids, ends interpolated)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise MeasureError("time and current must be equal 1-d arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def zero_offset(offsets, charges):
    """Offset at which the net charge crosses zero, by linear interpolation between the two
    samples that bracket it, or by extrapolation from the end pair nearest to it; charge must
    rise with offset (feedback later, more up)."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1 or len(offsets) < 2:
        raise MeasureError("need two or more offsets with one charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("offsets or charges hold NaN or infinite values")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) == 0):
        raise MeasureError("repeated offset")
    if np.any(np.diff(charges) <= 0):
        raise MeasureError("net charge does not rise with the feedback delay: wrong sign")
    k = int(np.searchsorted(charges, 0.0))
    k = min(max(k, 1), len(offsets) - 1)
    q0, q1 = charges[k - 1], charges[k]
    return float(offsets[k - 1] - q0 * (offsets[k] - offsets[k - 1]) / (q1 - q0))


def _first_rise(time, wave, level, start, stop):
    at = crossings(time, wave, level, "rise")
    at = at[(at >= start) & (at < stop)]
    if len(at) == 0:
        raise MeasureError(f"no rising edge between {start:.4g} and {stop:.4g} s")
    return float(at[0])


def edge_offset(time, reference, feedback, level, start, stop):
    """Feedback's first rising edge minus the reference's, both within start to stop."""
    t_ref = _first_rise(time, reference, level, start, stop)
    t_fb = _first_rise(time, feedback, level, start, stop)
    return t_fb - t_ref


def pulse_width(time, wave, level, start, stop):
    """Width of the first positive pulse that rises within start to stop."""
    rise = _first_rise(time, wave, level, start, stop)
    falls = crossings(time, wave, level, "fall")
    falls = falls[falls > rise]
    if len(falls) == 0:
        raise MeasureError("pulse never falls")
    return float(falls[0] - rise)


def largest_leg(code):
    """Bit of the pump leg that a 7-bit code's highest set bit switches."""
    if not 1 <= code <= 127:
        raise MeasureError(f"pump code {code} is outside 1 to 127")
    return int(code).bit_length() - 1


def overlap_width(time, up_gate, down_gate, level, start, stop):
    """Time for which both pump switches conduct in the first pulse pair within start to stop:
    up_gate (the gate of the PMOS up switch) below level and down_gate above it. The up gate's fall
    and the down gate's rise must both lie in the window; a negative result is a gap."""
    time = np.asarray(time, dtype=float)
    up_gate = np.asarray(up_gate, dtype=float)
    down_gate = np.asarray(down_gate, dtype=float)
    if time.ndim != 1 or time.shape != up_gate.shape or time.shape != down_gate.shape or len(time) < 2:
        raise MeasureError("time and both gates must be equal 1-d arrays of two points or more")
    if not (np.all(np.isfinite(up_gate)) and np.all(np.isfinite(down_gate))):
        raise MeasureError("gate waveform holds NaN or infinite values")
    up_on = crossings(time, up_gate, level, "fall")
    up_on = up_on[(up_on >= start) & (up_on < stop)]
    if len(up_on) == 0:
        raise MeasureError(f"up switch never turns on between {start:.4g} and {stop:.4g} s")
    down_on = _first_rise(time, down_gate, level, start, stop)
    up_off = crossings(time, up_gate, level, "rise")
    up_off = up_off[up_off > up_on[0]]
    down_off = crossings(time, down_gate, level, "fall")
    down_off = down_off[down_off > down_on]
    if len(up_off) == 0 or len(down_off) == 0:
        raise MeasureError("a switch pulse never ends")
    return float(min(up_off[0], down_off[0]) - max(up_on[0], down_on))


def worst_magnitude(values):
    """Largest magnitude among values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick a worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("NaN or infinite value among those to pick from")
    return float(np.max(np.abs(values)))


def mismatch_pct(up, down):
    """Up minus down current as a share of their mean, in percent; both given as magnitudes."""
    up, down = float(up), float(down)
    if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down <= 0:
        raise MeasureError(f"up {up:.4g} A and down {down:.4g} A must be positive currents")
    return 100.0 * (up - down) / (0.5 * (up + down))


def net_share_pct(time, net, bias, at, code, bias_units, span=1e-9):
    """Up minus down into vctrl as a share of code x Iu, in percent. net is the current that the
    holding source carries (up minus down), bias the pump bias pin's current (bias_units x Iu);
    both are means over span from at, because trap rings in a source's current from step to step."""
    if code <= 0 or bias_units <= 0 or span <= 0:
        raise MeasureError("code, bias units and span must be positive")
    iu = charge(time, bias, at, at + span) / span / bias_units
    if not iu > 0:
        raise MeasureError(f"no pump bias current at {at:.4g} s")
    return 100.0 * charge(time, net, at, at + span) / span / (code * iu)


def settle_time(time, wave, target, tolerance, start):
    """Time after start at which wave last enters target +- tolerance and stays; it must stay
    there to the end of the run."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise MeasureError("time and wave must be equal 1-d arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("waveform holds NaN or infinite values")
    after = time >= start
    if not np.any(after):
        raise MeasureError("no samples after the start")
    t, w = time[after], wave[after]
    outside = np.abs(w - target) > tolerance
    if outside[-1]:
        raise MeasureError(f"never settles: ends {1e3 * (w[-1] - target):.3g} mV from the target")
    if not np.any(outside):
        return 0.0
    k = np.nonzero(outside)[0][-1]
    edge = target + np.sign(w[k] - target) * tolerance
    t_cross = t[k] + (edge - w[k]) * (t[k + 1] - t[k]) / (w[k + 1] - w[k])
    return float(t_cross - start)


def crossings_first(time, wave, level):
    """First time wave rises through level."""
    rises = crossings(time, wave, level, "rise")
    if len(rises) == 0:
        raise MeasureError("wave never rises through the level")
    return float(rises[0])

def sampled_threshold(time, signal, output, clock, level, start, stop, edge):
    """Level of signal at which a clocked comparator's output first changes (edge 'rise' or 'fall')
    within start to stop: the mean of signal at the clock edge that made the change and at the one
    before, which did not."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    changes = crossings(time, output, level, edge)
    changes = changes[(changes >= start) & (changes < stop)]
    if len(changes) == 0:
        raise MeasureError(f"output never changes ({edge}) between {start:.4g} and {stop:.4g} s")
    ticks = crossings(time, clock, level, "rise")
    ticks = ticks[(ticks >= start) & (ticks < changes[0])]
    if len(ticks) < 2:
        raise MeasureError("output changed at the first clock edge of the sweep: threshold not bracketed")
    return float(0.5 * (np.interp(ticks[-1], time, signal) + np.interp(ticks[-2], time, signal)))
