"""Fit of the oscillator chain to the Verilog-A oscillator: tuning law, regulator pole, band choice."""

import numpy as np


class FitError(ValueError):
    pass


def fit_tuning(vtune, freq, v0=None):
    """f = f0 exp(g (v - v0) + g2 (v - v0)^2) through the points; v0 defaults to their mean."""
    vtune = np.asarray(vtune, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vtune.shape != freq.shape or vtune.ndim != 1 or len(vtune) < 2:
        raise FitError("need two or more (vtune, frequency) points of equal length")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq)) and np.all(freq > 0)):
        raise FitError("frequencies must be finite and positive")
    if np.any(np.diff(vtune) <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError("frequency must rise with vtune")
    v0 = float(np.mean(vtune)) if v0 is None else float(v0)
    x = vtune - v0
    order = 2 if len(vtune) >= 4 else 1
    coef = np.polyfit(x, np.log(freq), order)
    g2 = coef[0] if order == 2 else 0.0
    g = coef[-2]
    f0 = float(np.exp(coef[-1]))
    return {"f0": f0, "v0": v0, "g": float(g), "g2": float(g2)}


def tuning(params, vtune):
    x = np.asarray(vtune, dtype=float) - params["v0"]
    return params["f0"] * np.exp(params["g"] * x + params["g2"] * x * x)


def lock_voltage(params, freq):
    """vtune at which the fitted law gives freq, by Newton from the linear estimate."""
    v = params["v0"] + np.log(freq / params["f0"]) / params["g"]
    for _ in range(20):
        x = v - params["v0"]
        slope = params["g"] + 2 * params["g2"] * x
        if slope <= 0:
            raise FitError("the fitted law does not rise at the lock point")
        v -= (np.log(tuning(params, v) / freq)) / slope
    return float(v)


def gain(params, vtune):
    """Kvco = df/dv, in Hz/V, of the fitted law at vtune."""
    x = vtune - params["v0"]
    return float(tuning(params, vtune) * (params["g"] + 2 * params["g2"] * x))


def fit_pole(time, vin, vout, steps, dwell, floor=5e-12):
    """Time constant of a follower from the steps of its input: over each step's dwell, the area
    between each signal and its own final level is the input's lag plus tau times the output's
    swing, whatever the follower's offset. Below floor the pole is taken as floor."""
    time = np.asarray(time, dtype=float)
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if not (time.shape == vin.shape == vout.shape) or len(time) < 10:
        raise FitError("need equal arrays of ten samples or more")
    taus = []
    for start in steps:
        grid = np.linspace(start, start + dwell, 2001)
        if grid[-1] > time[-1] or grid[0] < time[0]:
            raise FitError("a step reaches beyond the waveform")
        tail = grid > start + 0.7 * dwell
        areas, swings = [], []
        for wave in (vin, vout):
            v = np.interp(grid, time, wave)
            final = np.mean(v[tail])
            areas.append(np.trapezoid(final - v, grid))
            swings.append(final - np.interp(start, time, wave))
        if abs(swings[1]) < 1e-3:
            raise FitError("the output does not move")
        taus.append((areas[1] - areas[0]) / swings[1])
    if not taus:
        raise FitError("no steps")
    return float(max(np.mean(taus), floor))


def pick_band(fmid, target):
    """The band whose frequency at the window's middle tap is nearest the target on a log scale."""
    bands = sorted(fmid)
    if not bands:
        raise FitError("no bands measured")
    return min(bands, key=lambda b: abs(np.log(fmid[b] / target)))


def pump_code(kvco, ratio, r1iu, fc=9e6, least=12, most=127):
    """Pump code that sets the crossover near fc: fc = code Iu R1 Kvco / (2 pi K), Iu R1 a fixed
    voltage per code unit (vdd/700 from the pump bias)."""
    code = int(round(2 * np.pi * fc * ratio / (r1iu * kvco)))
    return int(np.clip(code, least, most))
