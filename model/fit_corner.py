"""Model parameters of one corner from its block runs: band laws and table, band choice and pump
trim as the logic makes them, and the PFD's reset pulse."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import fit_osc  # noqa: E402
from pfdcp_measure import overlap_width  # noqa: E402

FREF = 250e6
TAPS = (0.42, 0.50, 0.58, 0.66, 0.74)
BRACKET = (0.44, 0.72)
CENTRE = 0.58
RATIOS = range(12, 25)
COUNT_RATIO = 12
WINDOW = 512
TRIM_GAIN = 12.67
CODES = (1, 127)


class FitError(ValueError):
    pass


DRIFT_TAPS = (0.42, 0.58, 0.74)


def band_laws(vdd, freqs, taps=TAPS):
    """The law of each band from its frequencies at the taps (a list for each band), all about
    the middle tap so that laws at two temperatures interpolate term by term. Three taps give
    the quadratic through them."""
    volts = np.array([x * vdd for x in taps])
    if len(freqs) == 0:
        raise FitError("no bands")
    laws = []
    for band, f in enumerate(freqs):
        if len(f) != len(volts):
            raise FitError(f"band {band}: {len(f)} frequencies for {len(volts)} taps")
        try:
            law = fit_osc.fit_tuning(volts, f, v0=CENTRE * vdd)
        except fit_osc.FitError as exc:
            raise FitError(f"band {band}: {exc}") from exc
        if len(volts) == 3:
            g2, g, c = np.polyfit(volts - CENTRE * vdd, np.log(f), 2)
            law = {"f0": float(np.exp(c)), "v0": CENTRE * vdd, "g": float(g), "g2": float(g2)}
        laws.append(law)
    return laws


def table(vdd, laws, cold=None, hot=None, tau=None, extra=None):
    """The band table of the model: cold and hot hold the laws fitted at -40 and 125 C by band;
    a band without them gets the corner's law at both ends."""
    cold, hot = cold or {}, hot or {}
    bands = [{"cold": cold.get(b, law), "hot": hot.get(b, law)} for b, law in enumerate(laws)]
    out = {"vdd": vdd, "taps": list(TAPS), "temps": [-40.0, 125.0], "bands": bands,
           "fmin": 1.0e9, "fmax": 12.0e9, "fdiv_max": 20e9,
           "tau": [[k, t] for k, t in sorted((tau or {}).items())]}
    out.update(extra or {})
    return out


def bracket(law, vdd, target):
    """Control voltage at which the band reaches target, or None when the band does not bracket
    it between the bracket thresholds."""
    low, high = (fit_osc.tuning(law, x * vdd) for x in BRACKET)
    if not low <= target <= high:
        return None
    return fit_osc.lock_voltage(law, target)


def choose_band(laws, vdd, target):
    """The band that brackets target with most room: its lock voltage nearest the window centre."""
    best = None
    for band, law in enumerate(laws):
        v = bracket(law, vdd, target)
        if v is not None and (best is None or abs(v - CENTRE * vdd) < abs(best[1] - CENTRE * vdd)):
            best = (band, v)
    if best is None:
        raise FitError(f"no band brackets {target / 1e9:.3f} GHz")
    return best[0]


def tap_counts(law, vdd):
    """fb counts at the taps in a window of WINDOW reference cycles, the divider at COUNT_RATIO."""
    f = fit_osc.tuning(law, [x * vdd for x in TAPS])
    return [int(np.floor(WINDOW * x / (COUNT_RATIO * FREF))) for x in f]


def trim_code(counts, target):
    """Pump code round(G / s), s the slope of ln c per tap step where the target count falls,
    from the quadratic through the three neighbouring taps nearest it."""
    counts = np.asarray(counts, dtype=float)
    if counts.ndim != 1 or len(counts) < 3 or np.any(counts <= 0) or np.any(np.diff(counts) <= 0):
        raise FitError(f"tap counts must be three or more, positive and rising: {counts}")
    y = np.log(counts)
    goal = np.log(target)
    if not y[0] <= goal <= y[-1]:
        raise FitError(f"target count {target:.1f} lies outside the counts {counts}")
    position = float(np.interp(goal, y, np.arange(len(y))))
    middle = int(np.clip(round(position), 1, len(y) - 2))
    index = np.arange(middle - 1, middle + 2)
    a, b, c = np.polyfit(index, y[index], 2)
    # where the quadratic reaches the target, the root nearest the interpolated position
    roots = np.roots([a, b, c - goal]) if abs(a) > 1e-12 else np.array([(goal - c) / b])
    roots = np.real(roots[np.abs(np.imag(roots)) < 1e-9])
    if len(roots) == 0:
        raise FitError("the quadratic does not reach the target count")
    x = roots[np.argmin(np.abs(roots - position))]
    slope = 2 * a * x + b
    if slope <= 0:
        raise FitError("ln c does not rise at the target")
    return int(np.clip(round(TRIM_GAIN / slope), *CODES))


def walk(laws, vdd, ratios=RATIOS):
    """Band and code held at each ratio on a walk up and then down the range: a hop stays in its
    band while that band brackets the new target, and the code comes from the band's tap counts.
    Returns {ratio: [(band, code) going up, (band, code) coming down]}."""
    held = {}
    band = None
    for ratio in list(ratios) + list(ratios)[::-1]:
        target = ratio * FREF
        if band is None or bracket(laws[band], vdd, target) is None:
            band = choose_band(laws, vdd, target)
        code = trim_code(tap_counts(laws[band], vdd), WINDOW * ratio / COUNT_RATIO)
        held.setdefault(ratio, []).append((band, code))
    return held


def filter_values(freq, vctrl, vc1, vtune):
    """R1, C1, C2, R2 and C3 of the loop filter from its node voltages per ampere into vctrl:
    vc1 / vctrl = 1 / (1 + s R1 C1), vtune / vctrl = 1 / (1 + s R2 C3) and
    1 / (s vctrl) = C2 + C1 vc1 / vctrl + C3 vtune / vctrl, in the keys of model/linear.py.
    Wire loads land in the capacitors of their nodes."""
    freq = np.asarray(freq, dtype=float)
    arrays = [np.asarray(x, dtype=complex) for x in (vctrl, vc1, vtune)]
    if any(a.shape != freq.shape for a in arrays) or freq.ndim != 1 or len(freq) < 3:
        raise FitError("need three or more frequencies with a value of each node")
    if not all(np.all(np.isfinite(a)) for a in arrays) or np.any(freq <= 0) or np.any(arrays[0] == 0):
        raise FitError("filter response holds NaN, zero or infinite values")
    s = 2j * np.pi * freq
    h1, h2 = arrays[1] / arrays[0], arrays[2] / arrays[0]
    y = 1 / (s * arrays[0])
    a = np.column_stack([np.ones_like(h1), h1, h2])
    coef, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([y.real, y.imag]), rcond=None)
    c2, c1, c3 = (float(x) for x in coef)
    if min(c1, c2, c3) <= 0:
        raise FitError(f"filter capacitors must be positive: C1 {c1:.3g}, C2 {c2:.3g}, C3 {c3:.3g} F")
    tau1 = float(np.median(((1 / h1 - 1) / s).real))
    tau2 = float(np.median(((1 / h2 - 1) / s).real))
    if tau1 <= 0 or tau2 <= 0:
        raise FitError("filter time constants must be positive")
    return {"r1": tau1 / c1, "c1": c1, "c2": c2, "r2": tau2 / c3, "c3": c3}


def reset_pulses(wave, level, start, period=1 / FREF):
    """The PFD's reset pulse as the pump sees it: the time for which both switches of the code's
    largest leg conduct (gates ub and d), one a reference period from start on, in a run of the
    phase detector and pump at lock whose edges arrive together."""
    time = np.asarray(wave["time"], dtype=float)
    windows = np.arange(start, time[-1] - period / 2, period)
    widths = [overlap_width(time, wave["ub"], wave["d"], level, a, min(a + period, time[-1]))
              for a in windows]
    if not widths:
        raise FitError("no reference period after start")
    return np.array(widths)


def filter_text(filt):
    """The filter of filter_values as a line of a bench's log, resistors in Ohm, capacitors in pF."""
    return ", ".join(f"{k.upper()} {v * (1 if k[0] == 'r' else 1e12):.4g} {'Ohm' if k[0] == 'r' else 'pF'}"
                     for k, v in filt.items())
