"""Linear model of the loop: charge pump, filter, regulator pole, ring and divider, sampling delay.

    G(s) = Icp / (2 pi) * Z(s) * 1 / (1 + s R2 C3) * 1 / (1 + s tau) * 2 pi Kvco / s / K * exp(-s T / 2)

Z(s) is the impedance at vctrl: C2 in parallel with R1 + 1/(s C1) and with R2 + 1/(s C3). The
crossover fc is where |G| = 1 and the phase margin is 180 deg plus the phase of G there. The phase
is the sum of the factors' phases, so it never wraps:

    arg G = -arg Y(s) - atan(w R2 C3) - atan(w tau) - 90 deg - w T / 2

Y = 1 / Z is a sum of admittances in the first quadrant, so its own angle lies in 0 to 90 deg.
"""

import numpy as np

FREF = 250e6


class LinearError(ValueError):
    pass


def filter_values(rspread=1.0, cspread=1.0):
    """spice/loop_filter.sp at a corner's spreads."""
    return {"r1": 1e3 * rspread, "c1": 90e-12 * cspread, "c2": 1.8e-12 * cspread,
            "r2": 400.0 * rspread, "c3": 1e-12 * cspread}


def open_loop(f, icp, kvco, ratio, filt, tau=0.0, delay=0.5 / FREF):
    """G at the frequencies f (Hz)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    y = s * filt["c2"] + 1 / (filt["r1"] + 1 / (s * filt["c1"]))
    if filt.get("c3", 0) > 0:
        y = y + 1 / (filt["r2"] + 1 / (s * filt["c3"]))
        pole = 1 / (1 + s * filt["r2"] * filt["c3"])
    else:
        pole = 1.0
    z = 1 / y
    return (icp / (2 * np.pi) * z * pole / (1 + s * tau) * 2 * np.pi * kvco / s / ratio
            * np.exp(-s * delay))


def check_filter(filt):
    for name in ("r1", "c1", "c2"):
        value = filt.get(name) if isinstance(filt, dict) else None
        if value is None or not np.isfinite(value) or value < 0 or (value == 0 and name != "c2"):
            raise LinearError(f"filter {name} must be finite and positive, not {value}")


def phase(f, filt, tau=0.0, delay=0.5 / FREF):
    """arg G in degrees at the frequencies f, summed factor by factor; the pump current, Kvco
    and K are positive and add nothing."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    s = 1j * w
    y = s * filt["c2"] + 1 / (filt["r1"] + 1 / (s * filt["c1"]))
    pole = np.zeros_like(w)
    if filt.get("c3", 0) > 0:
        y = y + 1 / (filt["r2"] + 1 / (s * filt["c3"]))
        pole = np.arctan(w * filt["r2"] * filt["c3"])
    return np.degrees(-np.angle(y) - pole - np.arctan(w * tau) - np.pi / 2 - w * delay)


def crossover(icp, kvco, ratio, filt, tau=0.0, delay=0.5 / FREF, fmin=1e4, fmax=2e9):
    """fc (Hz) and phase margin (deg): the highest frequency at which |G| falls through 1. A
    margin outside 0 to 180 deg is an unstable or meaningless loop and raises."""
    for name, value in (("icp", icp), ("kvco", kvco), ("ratio", ratio)):
        if not (np.isfinite(value) and value > 0):
            raise LinearError(f"{name} must be finite and positive, not {value}")
    check_filter(filt)
    f = np.logspace(np.log10(fmin), np.log10(fmax), 4001)
    mag = np.abs(open_loop(f, icp, kvco, ratio, filt, tau, delay))
    above = np.nonzero(mag >= 1)[0]
    if len(above) == 0 or above[-1] + 1 >= len(f):
        raise LinearError("no crossover inside the frequency span")
    lo, hi = f[above[-1]], f[above[-1] + 1]
    for _ in range(60):
        mid = np.sqrt(lo * hi)
        if abs(open_loop(mid, icp, kvco, ratio, filt, tau, delay)) >= 1:
            lo = mid
        else:
            hi = mid
    fc = float(np.sqrt(lo * hi))
    margin = float(180.0 + phase(fc, filt, tau, delay))
    if not 0.0 <= margin <= 180.0:
        raise LinearError(f"phase margin {margin:.2f} deg at {fc / 1e6:.3f} MHz lies outside 0 to 180 deg")
    return fc, margin


def closed_loop(f, icp, kvco, ratio, filt, tau=0.0, delay=0.5 / FREF):
    """Reference-to-output phase transfer (times K at low frequency) and the VCO's phase
    transfer 1 / (1 + G), which shapes noise that enters at the oscillator."""
    g = open_loop(f, icp, kvco, ratio, filt, tau, delay)
    return ratio * g / (1 + g), 1 / (1 + g)


def edge_response(icp, kvco, ratio, filt, tau=0.0, shift=100e-12, edges=5, period=1 / FREF):
    """Edge errors (fb less ref, s) of the sampled loop from the reference edge that arrives shift
    late on. Each edge's error e turns the pump on for e, a charge of icp e, and fb moves by the
    impulse response of G without its delay term, which stands in for this sampling:

        G(s) exp(s T / 2) = icp kvco (1 + s R1 C1) / (K s^2 D(s) (1 + s tau))
        D(s) = C2 (1 + s R1 C1)(1 + s R2 C3) + C1 (1 + s R2 C3) + C3 (1 + s R1 C1)

    Its impulse response is F(0) t + F'(0) + sum of r exp(p t) over the other poles, with
    F(s) = s^2 G(s) exp(s T / 2).
    """
    for name, value in (("icp", icp), ("kvco", kvco), ("ratio", ratio), ("period", period)):
        if not (np.isfinite(value) and value > 0):
            raise LinearError(f"{name} must be finite and positive, not {value}")
    if not (isinstance(edges, (int, np.integer)) and edges >= 1) or not np.isfinite(shift):
        raise LinearError("need one edge or more and a finite shift")
    gain = icp * kvco / ratio
    zero = np.array([filt["r1"] * filt["c1"], 1.0])
    pole2 = np.array([filt["r2"] * filt["c3"], 1.0])
    d = np.polyadd(filt["c2"] * np.polymul(zero, pole2), np.polyadd(filt["c1"] * pole2, filt["c3"] * zero))
    q = np.polymul(d, [tau, 1.0]) if tau > 0 else d
    q = np.trim_zeros(q, "f")
    poles = np.roots(q)
    if np.any(poles.real >= 0):
        raise LinearError("the filter and regulator must have poles in the left half plane only")

    f0 = gain / d[-1]
    d1 = np.polyval(np.polyder(d), 0.0)
    f1 = f0 * (zero[0] - d1 / d[-1] - tau)
    residues = [gain * np.polyval(zero, p) / (p * p * np.polyval(np.polyder(q), p)) for p in poles]

    def impulse(t):
        return f0 * t + f1 + sum((r * np.exp(p * t)).real for r, p in zip(residues, poles))

    errors = np.zeros(edges)
    for k in range(edges):
        moved = -sum(errors[j] * period * impulse((k - j) * period) for j in range(k))
        errors[k] = moved - shift
    return errors
