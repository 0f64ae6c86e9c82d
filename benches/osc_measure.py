"""Measurements of the oscillator bench: staircase segments, band overlap, worst picks, Kvco."""

import numpy as np

from measure import MeasureError, crossings, duty, frequency


def segments(time, starts, ends, settle):
    """Index ranges of each staircase step, from its start plus settle to its end."""
    time = np.asarray(time, dtype=float)
    if len(starts) != len(ends) or len(starts) == 0:
        raise MeasureError("steps need equal, non-empty start and end lists")
    out = []
    for a, b in zip(starts, ends):
        if not a + settle < b:
            raise MeasureError(f"step {a:.3g} to {b:.3g} s is shorter than its settling time")
        if time[0] > a or time[-1] < b * (1 - 1e-6):
            raise MeasureError(f"waveform does not cover the step {a:.3g} to {b:.3g} s")
        idx = np.nonzero((time >= a + settle) & (time <= b))[0]
        if len(idx) < 2:
            raise MeasureError(f"no samples in the step {a:.3g} to {b:.3g} s")
        out.append((idx[0], idx[-1] + 1))
    return out


def step_figures(time, wave, level, spans, min_cycles=3):
    """Frequency (Hz) and duty (share) of wave in each index span."""
    freqs, duties = [], []
    for i, j in spans:
        t, w = time[i:j], wave[i:j]
        freqs.append(frequency(t, w, level, start=t[0], min_cycles=min_cycles))
        duties.append(duty(t, w, level, start=t[0]))
    return np.array(freqs), np.array(duties)


def cycle_mean(time, wave, clock, level, start, stop):
    """Mean of wave over the whole clock cycles (rising edges at level) between start and stop,
    so that the ring's ripple on a supply averages out."""
    time = np.asarray(time, dtype=float)
    edges = crossings(time, clock, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} clock edges between {start:.3g} and {stop:.3g} s, need 2")
    grid = np.linspace(edges[0], edges[-1], 2001)
    return float(np.mean(np.interp(grid, time, np.asarray(wave, dtype=float))))


def covering_wave(time, wave, start, stop):
    """time and wave as arrays, after checking that they are finite, equal and cover start to stop."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or len(time) < 2 or not np.all(np.isfinite(wave)):
        raise MeasureError("time and wave must be equal, finite and two points or more")
    if time[0] > start or time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"waveform does not cover {start:.3g} to {stop:.3g} s")
    return time, wave


def cycle_ripple(time, wave, clock, level, start, stop, min_cycles=4):
    """Peak-to-peak of wave's means over each clock cycle between start and stop. The ring's own
    ripple averages out of each mean, while a supply that rings at another frequency does not."""
    time, wave = covering_wave(time, wave, start, stop)
    edges = crossings(time, clock, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < min_cycles + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} clock cycles between {start:.3g} and "
                           f"{stop:.3g} s, need {min_cycles}")
    means = []
    for a, b in zip(edges[:-1], edges[1:]):
        grid = np.linspace(a, b, 201)
        means.append(np.mean(np.interp(grid, time, wave)))
    return float(np.max(means) - np.min(means))


def full_swing_edges(time, wave, vdd, start, stop):
    """Rising edges between start and stop that pass from under 10% to over 90% of vdd."""
    time, wave = covering_wave(time, wave, start, stop)
    keep = (time >= start) & (time <= stop)
    w = wave[keep]
    count, low = 0, False
    for value in w:
        if value < 0.1 * vdd:
            low = True
        elif value > 0.9 * vdd and low:
            count += 1
            low = False
    return count


def overlap_pct(f_lo, f_hi, low=3.0e9, high=6.0e9):
    """Worst overlap in percent of adjacent bands that serve low to high.

    f_lo[b] and f_hi[b] are band b's frequencies at the window's low and high ends, band 0 the
    slowest. A band serves when its range meets low to high; the overlap of bands b and b+1 is
    (f_hi[b] - f_lo[b+1]) / f_lo[b+1].
    """
    f_lo = np.asarray(f_lo, dtype=float)
    f_hi = np.asarray(f_hi, dtype=float)
    if f_lo.shape != f_hi.shape or f_lo.ndim != 1 or len(f_lo) < 2:
        raise MeasureError("need the two band ends for two bands or more")
    if not (np.all(np.isfinite(f_lo)) and np.all(np.isfinite(f_hi))):
        raise MeasureError("band frequencies hold NaN or infinite values")
    if np.any(f_hi <= f_lo):
        raise MeasureError("a band whose high end is not above its low end")
    serves = (f_hi >= low) & (f_lo <= high)
    pairs = [b for b in range(len(f_lo) - 1) if serves[b] and serves[b + 1]]
    if not pairs:
        raise MeasureError("no two adjacent bands serve the range")
    return float(min(100.0 * (f_hi[b] - f_lo[b + 1]) / f_lo[b + 1] for b in pairs))


def farthest(values, centre):
    """The value farthest from centre."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values - centre))])


def kvco(vtune, freqs, target, mid):
    """Slope df/dvtune (Hz/V) at target, in the band whose crossing of target lies nearest mid.

    vtune is the window's control points in rising order; freqs[b] holds band b's frequency at
    each of them.
    """
    vtune = np.asarray(vtune, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 2 or freqs.shape[1] != len(vtune) or len(vtune) < 2:
        raise MeasureError("freqs must hold one row a band, one column a control point")
    if np.any(np.diff(vtune) <= 0):
        raise MeasureError("control points must rise")
    best = None
    for row in freqs:
        for k in range(len(vtune) - 1):
            f0, f1 = row[k], row[k + 1]
            if f1 > f0 and f0 <= target <= f1:
                v = vtune[k] + (target - f0) * (vtune[k + 1] - vtune[k]) / (f1 - f0)
                slope = (f1 - f0) / (vtune[k + 1] - vtune[k])
                if best is None or abs(v - mid) < best[0]:
                    best = (abs(v - mid), slope)
    if best is None:
        raise MeasureError(f"no band reaches {target:.3g} Hz inside the window")
    return best[1]


def read_table(path):
    """The tuning table that osc.py writes: control points, and frequency (Hz) a band a row."""
    import csv

    rows = []
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                rows.append((int(row["band"]), float(row["vtune_v"]), float(row["freq_ghz"]) * 1e9))
    except (OSError, KeyError, TypeError, ValueError) as exc:
        raise MeasureError(f"{path}: not a tuning table ({exc})") from exc
    if not rows:
        raise MeasureError(f"{path}: empty tuning table")
    bands = sorted({r[0] for r in rows})
    vtune = sorted({r[1] for r in rows if r[0] == bands[0]})
    freqs = np.full((len(bands), len(vtune)), np.nan)
    for band, v, f in rows:
        if band not in bands or v not in vtune:
            raise MeasureError(f"{path}: band {band} has a control point the others lack")
        freqs[bands.index(band), vtune.index(v)] = f
    if bands != list(range(len(bands))) or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise MeasureError(f"{path}: bands missing or frequencies not positive")
    return np.array(vtune), freqs


def lowest_ghz(band, level, bounds, bands=16):
    """Stated lower bound (GHz) of a band's frequency at a control level, on a straight line from
    band 0's bound to the top band's; bounds maps each level to that pair."""
    if level not in bounds:
        raise MeasureError(f"no stated lower bound at {level} vdd")
    if not 0 <= band < bands:
        raise MeasureError(f"band {band} outside 0 to {bands - 1}")
    first, last = bounds[level]
    if not 0 < first <= last:
        raise MeasureError(f"bounds at {level} vdd must be positive and rise with the band")
    return first + (last - first) * band / (bands - 1)


def segment_ns(periods, settle_ns, bound_ghz):
    """Length (ns) of a step that settles for settle_ns and then holds `periods` of the slowest
    period that its bound allows."""
    if not (periods > 0 and bound_ghz > 0 and settle_ns >= 0):
        raise MeasureError("a segment needs periods, a bound above zero and a settling time")
    return settle_ns + periods / bound_ghz
