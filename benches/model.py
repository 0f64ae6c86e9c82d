"""Model bench: the corner's block runs on transistors, the model's fit, the linear loop over
every ratio, the behavioural loop with the logic, the noise budget and the power sum."""

import importlib
import json
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit_corner as fc
import fit_osc
import linear
import measure
import model_blocks as mb
import spicerun

FREF = 250e6
RATIOS = list(range(12, 25))
MARGIN = 1.25
# the guesses are tt's: tt ran its low bands 6% above them, ss (125 C) about a fifth below, and
# ff up to a third above; the ends of the temperature range run up to a sixth above the corner's
# own sweep
REACH = {"ss": 1.0, "tt": 1.15, "ff": 1.4}
# a ring on its supply runs faster cold at the top tap: cooled to -40 C the fastest band ran 1.08
# (tt) to 1.2 (ss) times its top tap at the corner, and heated to 125 C 0.87 (tt) and 0.8 (ff) times
DRIFT_REACH = {"cool": 1.2, "heat": 1.0}
# the high bands' top taps run within 2% of the low bands' ratio to the guess
TOP_MARGIN = 1.05
LOW_BANDS = list(range(8))
HIGH_BANDS = list(range(8, 16))
# the high bands swept reach this far above the predicted band with most room at K = 24: the
# logic's search has settled up to two above it, and the prediction can be one off
ABOVE = 3
POLE_STEP = 0.04
POLE_DWELL = 1.0e-9
# the band and load change before each pole's steps, so its first segment settles longer
POLE_LEAD = 0.6e-9
POLE_TAIL = 50e-12
POWER_SPAN = 4.0e-9
POWER_RATIO = 24
# the power row is judged at tt alone, so the chain's power run is made there only
POWER_CORNERS = ("tt",)
# the logic's power comes from the flow bench (routed and extracted at the typical corner, in lock,
# super-low-threshold cells), a separate run whose figure is stated here: 2480 uW for the logic
# whose band table has no reset (flow bench at tt outside CI before commit 16c2657, and the same
# in the CI run on it; 1490 uW with the set-and-reset cells). Both come from OpenSTA's propagated activity, which does
# not follow the logic in lock (doc/flow.md)
LOGIC_POWER = 2.48e-3
STEP_CODES = (12, 127)


def drift_margin(corner_temp, temp):
    """Dwell margin of a sweep at temp after the corner's own sweep: a ring on a low rail slows
    far more on cooling than on warming, so cold sweeps get longer segments."""
    span = abs(corner_temp - temp) / 165
    # these margins were set when a dwell held 2.4 periods after its settling; it now holds 3
    # (mb.dwell), so they are scaled by 2.4 / 3 to keep the drift segments as long as before
    return (1.3 + (1.2 if temp < corner_temp else 0.3) * span) * 2.4 / 3


def note(text):
    print(text, file=sys.stderr, flush=True)


def sweep(c, name, bands, guesses, fastest, temp=None, fractions=fc.TAPS):
    """Every band of bands at every tap, the bands walked up and down in turn so that each tap
    change happens in one band: a segment after a tap change is read from TAP_SETTLE on, one after
    a band change from BAND_SETTLE on; fastest (Hz) sets the time step. Returns {band: [f at
    each tap]}, the largest vreg minus vtune, and ngspice's cpu s. A segment that holds fewer
    than two whole cycles runs again in a short run of its own, sized for half its guessed
    frequency, and the other segments keep their readings."""
    order = sweep_order(bands, len(fractions))
    found, offsets, short, cpu, step = sweep_once(c, name, order, guesses, fastest, temp, fractions)
    if short:
        note(f"{name}: {short[0][2]}; {len(short)} of {len(order)} segments run again with longer segments")
        again = settled(short)
        halved = {band: [f / 2 for f in guesses[band]] for band, _, _ in short}
        more, extra, still, spent, _ = sweep_once(c, name + "_long", again, halved, fastest, temp, fractions)
        cpu += spent
        if still:
            raise measure.MeasureError(f"{name}_long: {still[0][2]}")
        found.update(more)
        offsets += extra
    freqs = {band: [found[(band, k)] for k in range(len(fractions))] for band in bands}
    top = max(max(f) for f in freqs.values())
    note(f"{name}: step {step * 1e12:.1f} ps, {1 / (step * top):.0f} steps a cycle at its fastest, "
         f"{top / 1e9:.3f} GHz")
    return freqs, float(max(offsets, key=abs)), cpu


def sweep_order(bands, taps):
    """(band, tap index, settle) of every segment, the bands walked up and down in turn."""
    return settled([(band, k) for k in range(taps) for band in (bands if k % 2 == 0 else bands[::-1])])


def settled(pairs):
    """(band, tap index, settle) of the segments of pairs in their order, each read after the
    settle of the change before it."""
    return [(band, k, mb.TAP_SETTLE if n == 0 or pairs[n - 1][1] != k else mb.BAND_SETTLE)
            for n, (band, k, *_) in enumerate(pairs)]


def sweep_once(c, name, order, guesses, fastest, temp, fractions):
    """One chain run of the segments in order. Returns {(band, tap index): f}, each segment's vreg
    minus vtune, the segments too short to read as (band, tap index, reason), cpu s and step."""
    taps = [x * c["vdd"] for x in fractions]
    segments = [(band, taps[k], mb.dwell(guesses[band][k], settle=settle)) for band, k, settle in order]
    wave, starts, _, cpu, step = mb.run_chain(c, name, segments, 12, fastest, temp)
    found, offsets, short = {}, [], []
    for (band, k, settle), start, (_, _, length) in zip(order, starts, segments):
        try:
            f, vreg, vtune = mb.segment_frequency(wave, start, start + length, c["vdd"], settle,
                                                  least=mb.SWEEP_CYCLES)
        except measure.MeasureError as exc:
            short.append((band, k, str(exc)))
            continue
        found[(band, k)] = f
        offsets.append(vreg - vtune)
    return found, offsets, short, cpu, step


def loads(c, laws, b12, b24):
    """Regulator pole at the loads of K = 12 and 24: vtune steps of POLE_STEP about each lock
    point, after a segment that checks the law there."""
    vdd = c["vdd"]
    points = {12: (b12, fit_osc.lock_voltage(laws[b12], 12 * FREF)),
              24: (b24, fit_osc.lock_voltage(laws[b24], 24 * FREF))}
    segments = []
    for ratio, (band, v) in points.items():
        segments += [(band, v, POLE_LEAD + mb.dwell(ratio * FREF)), (band, v + POLE_STEP, POLE_DWELL),
                     (band, v - POLE_STEP, POLE_DWELL), (band, v, POLE_DWELL + POLE_TAIL)]
    fastest = max(fit_osc.tuning(laws[band], v + POLE_STEP) for band, v in points.values())
    wave, starts, _, cpu, step = mb.run_chain(c, "fit_pole", segments, 12, fastest)
    note(f"fit_pole: step {step * 1e12:.1f} ps")
    tau, check = {}, {}
    for n, ratio in enumerate(points):
        first = 4 * n
        f, _, _ = mb.segment_frequency(wave, starts[first], starts[first] + segments[first][2], vdd,
                                       POLE_LEAD + mb.SETTLE)
        check[ratio] = f / (ratio * FREF) - 1
        tau[ratio] = fit_osc.fit_pole(wave["time"], wave["vtune"], wave["vreg"],
                                      starts[first + 1:first + 4], POLE_DWELL)
    return tau, check, cpu


def chain_power(c, laws, band):
    """Supply power of the oscillator chain, prescaler and counters at K = 24, band and vtune
    giving 6.0 GHz, over one fb period."""
    vdd = c["vdd"]
    v = fit_osc.lock_voltage(laws[band], POWER_RATIO * FREF)
    length = mb.SETTLE + 0.5e-9 + POWER_SPAN
    wave, starts, stop, cpu, step = mb.run_chain(c, "power_chain", [(band, v, length)], POWER_RATIO,
                                              POWER_RATIO * FREF, counters=True)
    note(f"power_chain: step {step * 1e12:.1f} ps")
    f, _, _ = mb.segment_frequency(wave, starts[0], stop, vdd)
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    fb = fb[fb > starts[0] + mb.SETTLE]
    power = mb.supply_power(wave, mb.CHAIN_SUPPLIES, stop - POWER_SPAN, stop, vdd)
    return power, f, fb, cpu


def pump(c, v_mid):
    """Iu from the pump's operating points. Its settling after code changes is the pfdcp bench's
    code-step run: the model's pump has none."""
    currents, cpu_dc = mb.run_pump_dc(c, STEP_CODES, v_mid)
    units = [abs(currents[(side, k)]) / k for side in ("up", "dn") for k in STEP_CODES]
    return {"iu": float(np.mean(units)), "units": units, "cpu": np.nan_to_num(cpu_dc)}


def predicted_laws(vdd, measured, guesses):
    """Every band's law: the measured bands' own, and above them the guess scaled tap by tap as
    the highest measured band ran against its guess."""
    top = max(measured)
    scale = [f / g for f, g in zip(measured[top], guesses[top])]
    freqs = [measured[b] if b in measured else [g * s for g, s in zip(guesses[b], scale)] for b in range(16)]
    return fc.band_laws(vdd, freqs)


def slow_dwells(measured, guesses, bands):
    """Dwell guesses of bands, longer at every tap where the highest measured band ran below its
    guess, by as much: a cold slow ring runs up to 40% below the guesses at the low taps, where
    segments sized from the guesses alone hold too few cycles and run again."""
    top = max(measured)
    scale = [min(1.0, f / g) for f, g in zip(measured[top], guesses[top])]
    return {b: [g * x / MARGIN for g, x in zip(guesses[b], scale)] for b in bands}


def segment_of(v, vdd):
    return int(np.clip(np.floor((v / vdd - fc.TAPS[0]) / 0.08), 0, 3))


def at_lock(c, code, v):
    wave, stop, cpu = mb.run_lock(c, code, v, segment_of(v, c["vdd"]))
    start = stop - 1 / FREF
    widths = fc.reset_pulses(wave, c["vdd"] / 2, start - 0.5 / FREF)
    return mb.supply_power(wave, mb.PUMP_SUPPLIES, start, stop, c["vdd"]), widths, cpu


def interpolate_tau(tau, ratio):
    ratios = sorted(tau)
    return float(np.interp(ratio, ratios, [tau[k] for k in ratios]))


def loop_figures(laws, held, iu, tau, filt):
    """bw and phase margin of every held state from the linear model."""
    rows = []
    for ratio in sorted(held):
        for band, code in held[ratio]:
            v = fit_osc.lock_voltage(laws[band], ratio * FREF)
            kvco = fit_osc.gain(laws[band], v)
            f, pm = linear.crossover(code * iu, kvco, ratio, filt, interpolate_tau(tau, ratio))
            rows.append((ratio, band, code, v, kvco, f, pm))
    return rows


def held_states(walk_codes):
    """{ratio: [(band, code), ...]} from model_figures' walk_codes, one pair or several a ratio."""
    out = {}
    for ratio, value in walk_codes.items():
        pairs = [value] if np.ndim(value) == 1 else list(value)
        out[int(ratio)] = [(int(b), int(k)) for b, k in pairs]
    return out


def in_lock(held, missing):
    """The held states with the pump on; a ratio with none, or a state with the pump off (the
    walk stopped while the loop was open), is added to missing."""
    out = {}
    for ratio in RATIOS:
        states = held.get(ratio, [])
        closed = [(band, code) for band, code in states if code > 0]
        if len(closed) < len(states):
            missing.append(f"K = {ratio}: the walk left the pump off (code 0) in {len(states) - len(closed)} "
                           f"held state(s)")
        if closed:
            out[ratio] = closed
        elif not states:
            missing.append(f"K = {ratio}: the walk held no code")
    return out


def part(module, function, name, missing):
    """A part of the model from another file, or None with the reason added to missing."""
    try:
        found = importlib.import_module(module)
    except ImportError as exc:
        missing.append(f"{name} is not built ({exc})")
        return None
    if not hasattr(found, function):
        missing.append(f"{name} has no {function}")
        return None
    return found


def main():
    began = time.time()
    c = spicerun.corner()
    vdd = c["vdd"]
    taps = [x * vdd for x in fc.TAPS]
    cpu = {}
    missing = []
    note(f"model bench at {c['name']}: {c['process']}, {vdd} V, {c['temp']:g} C, "
         f"rspread {c['rspread']}, cspread {c['cspread']}")

    # band sweep beside the pump; the low bands' run sizes the time step of the high bands' run
    guesses = {b: [mb.frequency_guess(b, v, vdd) for v in taps] for b in range(16)}
    dwell_guesses = {b: [f / MARGIN for f in guesses[b]] for b in range(16)}
    filt = fc.filter_values(*mb.run_filter(c))
    with ThreadPoolExecutor(1) as pool:
        pumped = pool.submit(pump, c, taps[2])
        fastest = REACH.get(c["process"], max(REACH.values())) * max(max(guesses[b]) for b in LOW_BANDS)
        low = sweep(c, "fit_bands_low", LOW_BANDS, dwell_guesses, fastest)
        predicted = predicted_laws(vdd, low[0], guesses)
        high_bands = [b for b in HIGH_BANDS if b <= fc.choose_band(predicted, vdd, POWER_RATIO * FREF) + ABOVE]
        high = ({}, 0.0, 0.0)
        if high_bands:
            scale = TOP_MARGIN * max(low[0][b][-1] / guesses[b][-1] for b in LOW_BANDS)
            high = sweep(c, "fit_bands_high", high_bands, slow_dwells(low[0], guesses, high_bands),
                         scale * max(guesses[b][-1] for b in high_bands))
        pumped = pumped.result()
    freqs = {**low[0], **high[0]}
    swept_bands = sorted(freqs)
    offset = max(low[1], high[1], key=abs)
    cpu["band sweep"] = low[2] + high[2]
    cpu["pump"] = pumped["cpu"]
    laws = fc.band_laws(vdd, [freqs[b] for b in swept_bands]) + predicted[len(swept_bands):]
    if len(swept_bands) < 16:
        note(f"bands {len(swept_bands)} to 15 are not swept at {c['name']}, because the band with most room at "
             f"K = {POWER_RATIO} is predicted lower; their laws are the guess scaled as band {LOW_BANDS[-1]} "
             f"measured, and a case that sets one of them fails the bench")
    for b in swept_bands:
        law = laws[b]
        residual = np.max(np.abs(fit_osc.tuning(law, taps) / np.array(freqs[b]) - 1))
        note(f"band {b:2d}: " + " ".join(f"{f / 1e9:6.3f}" for f in freqs[b])
             + f" GHz at the taps; f0 {law['f0'] / 1e9:.4f} GHz, g {law['g']:.3f}/V, g2 {law['g2']:.2f}/V2,"
             f" residual {100 * residual:.2f}%")
    note(f"largest vreg minus vtune over the sweep: {1e3 * offset:+.1f} mV (the laws are in vtune)")
    note("loop filter from its ac response: " + fc.filter_text(filt))
    note(f"pump: Iu {pumped['iu'] * 1e6:.4f} uA from codes {STEP_CODES} up and down "
         f"(per unit " + " ".join(f"{u * 1e6:.4f}" for u in pumped["units"]) + " uA); "
         f"vdd/700k/rspread is {vdd / 700e3 / c['rspread'] * 1e6:.4f} uA")

    b12 = fc.choose_band(laws[:len(swept_bands)], vdd, 12 * FREF)
    b24 = fc.choose_band(laws[:len(swept_bands)], vdd, 24 * FREF)
    # the logic's search can settle two bands above the band with most room (ff, K = 24: 8 against
    # 6); at K = 12 the drift cases held that band itself at tt, ss and ff
    groups = [sorted({b + d for d in spread} & set(swept_bands))
              for b, spread in ((b12, (-1, 0, 1)), (b24, (-1, 0, 1, 2)))]
    if set(groups[0]) & set(groups[1]):
        groups = [sorted(set(groups[0]) | set(groups[1]))]
    drift_bands = sorted(set().union(*groups))
    temps = [t for t in (-40.0, 125.0) if abs(t - c["temp"]) > 0.5]
    own = {t: laws for t in (-40.0, 125.0) if t not in temps}
    code24 = fc.trim_code(fc.tap_counts(laws[b24], vdd), fc.WINDOW * POWER_RATIO / fc.COUNT_RATIO)
    v6 = fit_osc.lock_voltage(laws[b24], POWER_RATIO * FREF)
    note(f"bands with most room at K = 12 and 24: {b12} and {b24}; drift fits for bands {drift_bands} at "
         f"{', '.join(f'{t:g} C' for t in temps)}")

    with ThreadPoolExecutor(spicerun.workers(2)) as pool:
        picked = [fc.TAPS.index(x) for x in fc.DRIFT_TAPS]
        # the bands about K = 12 and about K = 24 run apart, so the slow ones take longer steps
        drift = {}
        for t in temps:
            reach = DRIFT_REACH["cool" if t < c["temp"] else "heat"]
            for group in groups:
                dwells = {b: [freqs[b][k] / drift_margin(c["temp"], t) for k in picked] for b in group}
                drift[(t, group[0])] = pool.submit(sweep, c, f"fit_drift_{int(t)}_{group[0]}", group, dwells,
                                                   reach * max(freqs[b][-1] for b in group), t, fc.DRIFT_TAPS)
        poles = pool.submit(loads, c, laws, b12, b24)
        power = pool.submit(chain_power, c, laws, b24) if c["name"] in POWER_CORNERS else None
        lock = pool.submit(at_lock, c, code24, v6)
        drift = {key: f.result() for key, f in drift.items()}
        tau, check, cpu["regulator pole"] = poles.result()
        if power:
            chain, f6, fb_edges, cpu["chain power"] = power.result()
        pump_side, widths, cpu["pump at lock"] = lock.result()
    cpu["drift sweeps"] = sum(d[2] for d in drift.values())
    ends = {}
    for t in (-40.0, 125.0):
        if t in temps:
            swept = {b: f for (at, _), d in drift.items() if at == t for b, f in d[0].items()}
            fitted = fc.band_laws(vdd, [swept[b] for b in drift_bands], fc.DRIFT_TAPS)
            ends[t] = dict(zip(drift_bands, fitted))
            for b in drift_bands:
                note(f"band {b:2d} at {t:g} C: " + " ".join(f"{f / 1e9:6.3f}" for f in swept[b]) + " GHz")
        else:
            ends[t] = {b: own[t][b] for b in drift_bands}
    for ratio in tau:
        note(f"regulator pole at the K = {ratio} load: {tau[ratio] * 1e12:.1f} ps; "
             f"the law's frequency there is off by {100 * check[ratio]:+.2f}%")
    treset = float(np.mean(widths))
    note(f"pfd reset pulse at lock: {treset * 1e12:.1f} ps (both switches of the largest leg on, {np.min(widths) * 1e12:.1f} to "
         f"{np.max(widths) * 1e12:.1f} ps)")

    # every model run below takes Iu, the reset pulse and the filter from this table
    values = {"corner": c["name"], "temp": c["temp"], "iu": pumped["iu"], "treset": treset, "filter": filt}
    table = fc.table(vdd, laws, cold=ends[-40.0], hot=ends[125.0], tau=tau, extra=values)
    corner_table = fc.table(vdd, laws, tau=tau, extra=values)
    (c["dir"] / "table.json").write_text(json.dumps(table, indent=1))

    # power at 6.0 GHz
    blocks = None
    if power:
        blocks = {"oscillator chain": chain["reg"] + chain["ls"] + chain["buf"], "prescaler": chain["psc"],
                  "counters": chain["cnt"], "constant-gm bias": chain["bias"], "pump bias": pump_side["iu"],
                  "phase detector": pump_side["pfd"], "charge pump": pump_side["cp"],
                  "preset, off": pump_side["pre"], "window": pump_side["win"],
                  "logic (flow bench)": LOGIC_POWER}
        note(f"power at 6.0 GHz (transistors): chain at {f6 / 1e9:.3f} GHz in band {b24}, vtune {v6:.4f} V, "
             f"fb rising at " + " ".join(f"{t * 1e9:.2f}" for t in fb_edges) + f" ns; pump code {code24} at lock")
        for name, p in blocks.items():
            note(f"  {name:18s} {p * 1e6:9.2f} uW")
        note("  the logic's figure is the flow bench's, stated; the sum leaves out the reference driver")
    else:
        note(f"power at 6.0 GHz: not run at {c['name']}; the power row is judged at "
             f"{', '.join(POWER_CORNERS)} only")

    # the behavioural loop with the logic
    figures = None
    behavioural = part("behavioural", "model_figures", "the behavioural loop (model/behavioural.py)", missing)
    if behavioural:
        figures = behavioural.model_figures(c, table, c["dir"] / "behavioural", corner_table=corner_table)
        cpu["behavioural loop"] = figures["cpu_s"]
        for line in figures["log"]:
            note(f"behavioural: {line}")

    rule = fc.walk(laws, vdd)
    if figures:
        held = in_lock(held_states(figures["walk_codes"]), missing)
        note("codes held after a walk up and down 12..24 (behavioural loop with the logic)")
    else:
        held = rule
        note("codes held after a walk up and down 12..24 computed here by the logic's trim rule "
             "(band choice with most room, code round(G / s)), not by the logic itself")
    rows = loop_figures(laws, held, table["iu"], tau, table["filter"])
    note(" K band code  vtune V  Kvco GHz/V  fc MHz  pm deg")
    for ratio, band, code, v, kvco, f, pm in rows:
        note(f"{ratio:2d} {band:4d} {code:5d} {v:8.4f} {kvco / 1e9:10.2f} {f / 1e6:7.2f} {pm:7.1f}")
    for row in rows:
        spicerun.figure("bw_mhz", row[5] / 1e6)
    for row in rows:
        spicerun.figure("pm_deg", row[6])
    if blocks:
        spicerun.figure("power_mw", sum(blocks.values()) * 1e3)

    if figures:
        unfitted = sorted(set(figures["drift_bands"]) - set(drift_bands))
        if unfitted:
            missing.append(f"the drift cases held band(s) {unfitted}, which have no law at -40 and 125 C")
        unswept = sorted(set(figures["bands_visited"]) - set(swept_bands))
        if unswept:
            missing.append(f"the logic set band(s) {unswept}, which were not swept at this corner")
        for name in ("relock_ns", "start_failures", "start_cases", "drift_failures", "drift_cases", "hop_us"):
            if np.isfinite(figures[name]):
                spicerun.figure(name, figures[name])
            else:
                missing.append(f"the behavioural loop gave {name} no value")

    noise_budget = part("noise_budget", "budget", "the noise budget (model/noise_budget.py)", missing)
    if noise_budget:
        if POWER_RATIO in held:
            band, code = held[POWER_RATIO][-1]
        else:
            band, code = rule[POWER_RATIO][-1]
            note(f"noise budget at band {band}, code {code} from the trim rule: the walk held no code at "
                 f"K = {POWER_RATIO}")
        v_lock = fit_osc.lock_voltage(laws[band], POWER_RATIO * FREF)
        fit = {"law": laws[band], "band": band, "v_lock": v_lock, "code": code, "ratio": POWER_RATIO,
               "tau": tau[24], "iu": table["iu"], "rspread": c["rspread"], "cspread": c["cspread"],
               "treset": table["treset"], "reset_s": table["treset"], "filter": table["filter"]}
        noise = noise_budget.budget(c, c["dir"] / "noise", fit)
        cpu["noise budget"] = noise["cpu_s"]
        for line in noise["log"]:
            note(f"noise: {line}")
        note("random jitter is an estimate from .noise and the ring's impulse sensitivity: "
             + ", ".join(f"{k} {v:.3f} ps" for k, v in noise["by_source"].items()))
        noise_budget.plot(noise, c["dir"] / "phase_noise.png")
        spicerun.figure("rj_ps", noise["rj_ps"])

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    note("cpu s by part: " + ", ".join(f"{k} {v:.0f}" for k, v in cpu.items())
         + f"; all child processes {children.ru_utime + children.ru_stime:.0f}; wall {time.time() - began:.0f}")
    if missing:
        for text in missing:
            note(f"model: {text}")
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as exc:
        note(f"model: {exc}")
        sys.exit(1)
