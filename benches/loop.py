"""Closed loop at 4.5 GHz (K = 18): fit, settling run with the fitted oscillator, transistor loop."""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit_corner
import fit_osc
import linear
import loop_decks as ld
import loopmeas
import measure
import model_blocks
import spicerun

T = 1 / ld.FREF
PHASE_ERROR = 200e-12
# the settling run ends twelve cycles after the fitted model is within 10 ps, and not before
MIN_SETTLE = 150e-9
OFFSET = 100e-12
BAND_DWELL = 1.8e-9
# vreg comes within about 2 mV of a tap step 0.8 ns after it (compensated regulator, tt), and
# the rest of a tap's dwell must hold three rising edges at about 2 GHz
TUNE_DWELL = 3e-9
TUNE_SETTLE = 1.0e-9
# the pre-run's frequency is read after the filter has recovered from the chain's cold start, and
# the snapshot is taken from then on, before the divider's first whole cycle ends (7.6 ns at tt);
# the top run's count windows and edge pairs check the cycles after it
PRE_WINDOW = 5e-9
PRE_STOP = 10.5e-9
SNAPSHOT_LEAD = 1.0e-9
# the transistor run starts settled, so three cycles take up the first edge's error before the
# four in lock, and five edges follow the step
SETTLE_CYCLES = 3
LOCK_CYCLES = 4
RESPONSE_CYCLES = 5
# the reference steps late at tt and ff and early at ss and ss_cold, so that every run compares
# both sides of the pump between the corners; LOOP_STEP_OPPOSITE=1 gives the other sign
LATE_CORNERS = ("tt", "ff")
TOP_NAMES = ["ref_clk", "fb", "clk_out", "vc1", "vctrl", "vtune", "vreg"]
# ngspice can stall at a fixed step with no time point past some instant (ss at 2 ps, tt at 1 ps
# at 15.09 ns), so each step is tried for at most twice its time points before the next
MODEL_STEPS = (1e-12, 3e-12, 4e-12)
MODEL_POINTS = 2


def note(text):
    print(text, file=sys.stderr, flush=True)


def simulate(c, text, name, stop, names, wrfile):
    folder = c["dir"] / name
    start = time.time()
    log = spicerun.run(text, name, folder)
    data = spicerun.read_wrdata(folder / wrfile, names)
    spicerun.reached_end(data["time"], stop)
    cpu = ld.cpu_seconds(log)
    note(f"{name}: {stop * 1e9:.1f} ns simulated, {cpu:.1f} s cpu, {time.time() - start:.1f} s wall")
    return data, cpu


def simulate_steps(c, deck, name, stop, names, steps):
    """A run of deck(step) at the first of steps that does not stop with timestep too small
    (spicerun.run_steps); returns the waveforms, the cpu of every try and the step it ran at."""
    (d, cpu), step, lost = spicerun.run_steps(
        lambda step: simulate(c, deck(step), name, stop, names, f"{name}.txt"),
        c["dir"] / name / f"{name}.log", steps, note)
    return d, cpu + lost, step


def simulate_top(c, deck, name, stop, steps):
    """A whole-top run (simulate_steps with the top's waveforms)."""
    return simulate_steps(c, deck, name, stop, TOP_NAMES, steps)


def simulate_starts(c, deck, name, stop, names, starts, steps):
    """A run of deck(start, step) from the first of starts whose operating point holds, each start
    at simulate_steps' steps; returns the waveforms and the cpu of every try. A start that stalls
    at its last step stops the bench: another start would not change the step's trouble."""
    lost = 0.0
    for k, start in enumerate(starts):
        try:
            d, cpu, _ = simulate_steps(c, lambda step, start=start: deck(start, step), name, stop, names, steps)
            return d, cpu + lost
        except spicerun.SimulationError as exc:
            logged = run_log(c, name)
            if "transient op failed" not in logged.lower() or k == len(starts) - 1:
                raise
            spent = ld.cpu_seconds(logged)
            lost += 0.0 if np.isnan(spent) else spent
            note(f"{name}: {exc}; no operating point from the {start} start, the next is {starts[k + 1]}")
    raise ValueError("no start to try")


def run_log(c, name):
    """The ngspice log of the run name, empty if it wrote none."""
    log = c["dir"] / name / f"{name}.log"
    return log.read_text() if log.is_file() else ""


def window_frequency(t, wave, level, start, stop, least=3):
    edges = measure.crossings(t, wave, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < least:
        raise measure.MeasureError(f"{len(edges)} edges between {start:.3g} and {stop:.3g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def fit_chain(c):
    """Fit run: pick the band nearest 4.5 GHz at the middle tap, then fit its tuning law and the
    regulator's pole from the transistor chain."""
    vdd = c["vdd"]
    target = ld.RATIO * ld.FREF
    taps = [x * vdd for x in ld.TAPS]

    text, stop = ld.band_sweep_deck(c, taps[2], BAND_DWELL)
    d, cpu_bands = simulate(c, text, "fit_bands", stop, ["clk_out", "vreg"], "sweep.txt")
    fmid = {b: window_frequency(d["time"], d["clk_out"], vdd / 2, ld.LEAD + b * BAND_DWELL + 0.5e-9,
                                ld.LEAD + (b + 1) * BAND_DWELL - 0.05e-9, least=2) for b in range(16)}
    note("fit: band frequencies at the middle tap (GHz): "
         + " ".join(f"{b}:{f / 1e9:.3f}" for b, f in fmid.items()))
    band = fit_osc.pick_band(fmid, target)

    text, stop = ld.tuning_deck(c, band, taps, TUNE_DWELL)
    d, cpu_tune = simulate(c, text, "fit_tuning", stop, ["clk_out", "vreg", "vtune"], "tuning.txt")
    freqs = [window_frequency(d["time"], d["clk_out"], vdd / 2, ld.LEAD + i * TUNE_DWELL + TUNE_SETTLE,
                              ld.LEAD + (i + 1) * TUNE_DWELL - 0.05e-9) for i in range(len(taps))]
    law = fit_osc.fit_tuning(taps, freqs)
    residual = np.max(np.abs(fit_osc.tuning(law, taps) / np.array(freqs) - 1))
    steps = ld.LEAD + TUNE_DWELL * np.arange(1, len(taps))
    tau = fit_osc.fit_pole(d["time"], d["vtune"], d["vreg"], steps, TUNE_DWELL)
    note(f"fit: band {band}; f at taps (GHz) " + " ".join(f"{f / 1e9:.3f}" for f in freqs)
         + f"; f0 {law['f0'] / 1e9:.3f} GHz at {law['v0']:.3f} V, g {law['g']:.2f}/V, g2 {law['g2']:.2f}/V2,"
         f" worst residual {100 * residual:.2f}%; regulator tau {tau * 1e12:.0f} ps")
    return {"band": band, "fmid": fmid, "freqs": freqs, "law": law, "tau": tau, "cpu": cpu_bands + cpu_tune}


def step_shift(corner_name, environ=os.environ):
    """The reference step's shift, positive when the reference arrives late."""
    opposite = environ.get("LOOP_STEP_OPPOSITE", "0")
    if opposite not in ("0", "1"):
        raise ValueError(f"LOOP_STEP_OPPOSITE must be 0 or 1, not {opposite!r}")
    late = (corner_name in LATE_CORNERS) != (opposite == "1")
    return OFFSET if late else -OFFSET


def fit_blocks(c, code, v_lock, wsel):
    """The model's pump, phase detector and filter from the blocks on transistors at this corner:
    the unit current at the loop's code from the pump's operating points up and down, the reset
    pulse from the phase detector and pump at lock, and the filter from its ac response."""
    currents, cpu_pump = model_blocks.run_pump_dc(c, (code,), v_lock)
    units = [abs(currents[(side, code)]) / code for side in ("up", "dn")]
    wave, stop, cpu_lock = model_blocks.run_lock(c, code, v_lock, wsel)
    start = stop - 1.5 / ld.FREF
    widths = fit_corner.reset_pulses(wave, c["vdd"] / 2, start)
    filt = fit_corner.filter_values(*model_blocks.run_filter(c))
    blocks = {"iu": float(np.mean(units)), "treset": float(np.mean(widths)), "filter": filt}
    note(f"blocks: Iu {blocks['iu'] * 1e6:.4f} uA at code {code} (up {units[0] * 1e6:.4f}, down "
         f"{units[1] * 1e6:.4f}); reset pulse {blocks['treset'] * 1e12:.1f} ps ({np.min(widths) * 1e12:.1f} to "
         f"{np.max(widths) * 1e12:.1f}); filter " + fit_corner.filter_text(filt))
    cpu = sum(x for x in (cpu_pump, cpu_lock) if np.isfinite(x))
    return blocks, cpu


def edge_table(d, vdd):
    ref = measure.crossings(d["time"], d["ref"], vdd / 2)
    fb = measure.crossings(d["time"], d["fb"], vdd / 2)
    return ref, fb


def behavioural(c, osdi, fit, blocks, code, start, stop):
    """The model loop at this corner from the same start, for the settling time."""
    rises = 0.45 * T + PHASE_ERROR + T * np.arange(int(stop / T) + 1)
    text = ld.behavioural_loop_deck(c, osdi, fit["law"], fit["tau"], blocks, code, start, rises, stop)
    d, cpu = simulate(c, text, "model_loop", stop, ["ref", "fb", "vtune", "vc1"], "beh.txt")
    ref, fb = edge_table(d, c["vdd"])
    settled = loopmeas.settle_time(ref, fb, T, 10e-12)
    return settled, cpu


def settling(c, osdi, fit, code, sel, wsel, vc1, stop):
    """Settling run: transistor PFD, pump, biases, filter, preset and window with the fitted
    oscillator, from vc1 at vc1."""
    rises = 0.45 * T + PHASE_ERROR + T * np.arange(int(stop / T) + 1)
    state = bias_point(c, code, sel, wsel, {"vc1": vc1}, name="bias_settle")
    d, cpu = simulate_starts(
        c, lambda start, step: ld.settling_deck(c, osdi, fit["law"], fit["tau"], code, sel, wsel, rises, vc1,
                                                stop, start, state, step),
        "settle", stop, ["ref", "fb", "vtune", "vc1", "vctrl"], ld.SETTLE_STARTS, ld.BLOCK_STEPS)
    ref, fb = edge_table(d, c["vdd"])
    error = loopmeas.settled_error(ref, fb, T)
    kept, errors = loopmeas.edge_errors(ref, fb, T)
    static = float(np.mean(errors[-10:]))
    delay = loopmeas.driver_delay(rises, ref, 0.25 * T)
    with open(c["dir"] / "lock.csv", "w") as f:
        f.write(f"# loop bench, settling run at {c['name']}: pfd, pump, biases, filter, preset and window "
                f"as schematic (transistors), oscillator and divider as model fitted at {c['name']}\n")
        f.write(f"# vc1 landed at {vc1:.4f} V, reference {PHASE_ERROR * 1e12:.0f} ps behind the first feedback edge\n")
        f.write("time_ns,vtune_v,phase_error_ps\n")
        for t, e in zip(kept, errors):
            f.write(f"{t * 1e9:.4f},{np.interp(t, d['time'], d['vtune']):.6f},{e * 1e12:.3f}\n")
    final = {n: float(np.mean(d[n][d["time"] > stop - 10 * T])) for n in ("vc1", "vctrl", "vtune")}
    try:
        settle = loopmeas.settle_time(ref, fb, T, 40e-12)
    except measure.MeasureError:
        settle = float("nan")
    return error, static, final, settle, delay, cpu


def bias_point(c, code, sel, wsel, v, name="bias"):
    folder = c["dir"] / name
    for shunt in ld.BIAS_SHUNTS:
        try:
            spicerun.run(ld.bias_point_deck(c, code, sel, wsel, v, shunt), name, folder)
            break
        except spicerun.SimulationError as exc:
            if shunt == ld.BIAS_SHUNTS[-1]:
                raise
            note(f"{name}: {exc}; no operating point with {shunt:.0e} Ohm shunts, the next is tried")
    state = ld.read_bias_point(folder / "op.txt")
    note(f"{name}: {len(state)} nodes of the blocks around the oscillator at vc1 {v['vc1']:.4f} V, "
         f"{shunt:.0e} Ohm shunts")
    return state


def snapshot_time(fb, stop, lead, settled):
    """A snapshot grid time lead before the last fb edge, at or after settled and after the fb
    edge before it."""
    grid = ld.SNAPSHOT_GRID
    for k in range(len(fb) - 1, -1, -1):
        t = np.floor((fb[k] - lead) / grid) * grid
        if settled <= t < stop and (k == 0 or fb[k - 1] < t):
            return float(t), float(fb[k])
    raise measure.MeasureError(f"no fb edge in the pre-run from {(settled + lead) * 1e9:.2f} ns on to take a snapshot before")


def log_slope(taps, freqs, v):
    """d(ln f)/dv at v from a monotone cubic through the tuning points. The fitted law's own slope
    was 24% steep at the lock point at ss_cold (a 5.2% worst residual), which put the whole top's
    lock voltage 0.05 mV off and its edges walking 1.4 ps a cycle."""
    taps = np.asarray(taps, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if taps.shape != freqs.shape or taps.ndim != 1 or len(taps) < 3:
        raise fit_osc.FitError("need three or more tuning points of equal length")
    if not (np.all(np.isfinite(taps)) and np.all(np.isfinite(freqs)) and np.all(freqs > 0)):
        raise fit_osc.FitError("tuning points must be finite with positive frequencies")
    if np.any(np.diff(taps) <= 0) or np.any(np.diff(freqs) <= 0):
        raise fit_osc.FitError("frequency must rise with vtune")
    if not taps[0] <= v <= taps[-1]:
        raise fit_osc.FitError(f"{v:.4f} V lies outside the tuning points")
    return float(PchipInterpolator(taps, np.log(freqs)).derivative()(v))


def prerun(c, fit, sel, wsel, state, start):
    """Whole top with the pump off: the chain's frequency at the settled control voltage, and a
    snapshot of the running chain and divider about a nanosecond before an fb edge."""
    vdd = c["vdd"]
    law = fit["law"]
    target = ld.RATIO * ld.FREF
    d, cpu, step = simulate_top(c, lambda s: ld.top_deck(c, fit["band"], 0, sel, wsel, [], PRE_STOP, "prerun",
                                                          state, start="uic", step=s),
                                "prerun", PRE_STOP, ld.TOP_STEPS)
    # whole divider cycles, because the divider modulates the period in a K-cycle pattern; over
    # 38 cycles it moved the lock voltage by 0.07 mV at tt
    osc = measure.crossings(d["time"], d["clk_out"], vdd / 2)
    f, span = loopmeas.whole_cycle_frequency(osc, PRE_WINDOW, PRE_STOP, ld.RATIO)
    grid = np.linspace(*span, 2001)
    vt = float(np.mean(np.interp(grid, d["time"], d["vtune"])))
    law_error = f / fit_osc.tuning(law, vt) - 1
    slope = log_slope([x * vdd for x in ld.TAPS], fit["freqs"], vt)
    v_new = vt + np.log(target / f) / slope
    note(f"prerun: {f / 1e9:.4f} GHz at mean vtune {vt:.5f} V (vc1 {start['vc1']:.4f} V), "
         f"{100 * law_error:+.3f}% against the fitted law; d(ln f)/dv {slope:.3f}/V through the tuning points "
         f"({fit_osc.gain(law, vt) / fit_osc.tuning(law, vt):.3f}/V by the law); lock on transistors at vtune "
         f"{v_new:.5f} V")

    fb = measure.crossings(d["time"], d["fb"], vdd / 2)
    t_snap, fb_next = snapshot_time(fb, PRE_STOP, SNAPSHOT_LEAD, PRE_WINDOW)
    at, nodes = ld.read_snapshot(c["dir"] / "prerun" / "prerun_nodes.raw", t_snap)
    chain = ld.chain_state(nodes)
    if len(chain) < 20 or abs(at - t_snap) > 1e-13:
        raise measure.MeasureError(f"snapshot at {at:.4g} s holds {len(chain)} chain nodes")
    # after the restart the chain runs at the lock frequency, not the pre-run's
    first = (fb_next - t_snap) * f / target
    note(f"prerun: snapshot of {len(chain)} chain and divider nodes at {t_snap * 1e9:.2f} ns; "
         f"next fb edge {first * 1e12:.0f} ps after the restart")
    return {"v_new": v_new, "chain": chain, "first": first, "cpu": cpu, "ns": PRE_STOP * 1e9,
            "vt": vt, "step": step, "law": {"f0": f, "v0": vt, "g": slope, "g2": 0.0}}


def reference_edges(first, static_error, delay, shift):
    """Settling cycles, the cycles in lock, then the reference shift late (early when negative)
    for the response. The source edges lead ref_clk by the driver's delay, so they are placed
    that much earlier."""
    step = SETTLE_CYCLES + LOCK_CYCLES + 1
    rises = first - static_error - delay + T * np.arange(step + RESPONSE_CYCLES)
    rises[step:] += shift
    return rises, step


def spur_split(c, fit, d, start, stop, kvco):
    """Reference spur by source from the fref components of the filter nodes and vreg."""
    phasors = {n: loopmeas.fref_phasor(d["time"], d[n], ld.FREF, start, stop)
               for n in ("vc1", "vctrl", "vtune", "vreg")}
    filt = linear.filter_values(c["rspread"], c["cspread"])
    shares = loopmeas.filter_shares(phasors, filt, ld.FREF)
    follow = 1 / (1 + 2j * np.pi * ld.FREF * fit["tau"])
    sources = {"pump and pfd (vctrl)": shares["vctrl"] * follow,
               "window (vc1)": shares["vc1"] * follow,
               "regulator input (vtune)": shares["vtune"] * follow,
               "regulator and chain load (vreg less vtune)": phasors["vreg"] - follow * phasors["vtune"]}
    split = {name: loopmeas.sideband_dbc(kvco, amplitude, ld.FREF) for name, amplitude in sources.items()}
    check = loopmeas.sideband_dbc(kvco, phasors["vtune"] * follow, ld.FREF)
    return split, check, phasors


def transistor_loop(c, fit, blocks, code, sel, wsel, start, static_error, delay, shift):
    """The whole top on transistors: a pre-run for the chain's frequency and a snapshot, then one
    run from the operating point with every node held, the chain at the snapshot, through the
    cycles in lock and a phase step of the reference by shift."""
    vdd = c["vdd"]
    state = bias_point(c, code, sel, wsel, start)
    pre = prerun(c, fit, sel, wsel, state, start)

    # vc1 keeps the offset from vtune that it had at the end of the settling run. Every node is
    # held through the top's operating point: the regulator, chain and divider at the snapshot,
    # the blocks at their own operating point with vc1 there. At ss and -40 C an operating point
    # with only the chain held finds no solution, with or without nodesets.
    vc1 = pre["v_new"] + start["vc1"] - start["vtune"]
    ics = bias_point(c, code, sel, wsel, dict(start, vc1=vc1), name="bias_top")
    ics.update(pre["chain"])
    ics["xtop.vc1"] = vc1
    rises, step = reference_edges(pre["first"], static_error, delay, shift)
    stop = rises[-1] + 0.3e-9
    # the top runs at the pre-run's step, whose ring frequency set the lock voltage
    steps = [s for s in ld.TOP_STEPS if s <= pre["step"]]
    d, cpu, step_top = simulate_top(c, lambda s: ld.top_deck(c, fit["band"], code, sel, wsel, rises, stop, "top",
                                                              ics, start="op", step=s),
                                    "top", stop, steps)
    note(f"top: pre-run at {pre['step'] * 1e12:.0f} ps, transistor loop at {step_top * 1e12:.0f} ps")

    ref = measure.crossings(d["time"], d["ref_clk"], vdd / 2)
    fbe = measure.crossings(d["time"], d["fb"], vdd / 2)
    osc = measure.crossings(d["time"], d["clk_out"], vdd / 2)
    if len(ref) != len(rises) or np.max(np.abs(ref - rises)) > 0.2 * T:
        raise measure.MeasureError(f"{len(ref)} reference edges in the run, {len(rises)} placed")
    kept, errors = loopmeas.edge_errors(ref, fbe, T)
    if len(kept) != len(ref):
        raise measure.MeasureError(f"{len(ref) - len(kept)} reference edges have no fb edge within half a period")
    note("top: edge errors (ps) " + " ".join(f"{e * 1e12:.1f}" for e in errors)
         + f"; the reference steps {abs(shift) * 1e12:.0f} ps {'late' if shift > 0 else 'early'} at edge {step}")

    lock = ref[SETTLE_CYCLES:step]
    walk = loopmeas.walk(errors[SETTLE_CYCLES + 1:step], static_error)
    fb_lock = fbe[(fbe > lock[0] - 0.5 * T) & (fbe < lock[-1] + 0.5 * T)]
    count = loopmeas.count_error(osc, lock, ld.RATIO, cycles=LOCK_CYCLES)
    count_fb = loopmeas.count_error(osc, fb_lock, ld.RATIO, cycles=len(fb_lock) - 1)
    count = count if abs(count) >= abs(count_fb) else count_fb
    spur = loopmeas.spur_dbc(osc[(osc >= lock[0]) & (osc <= lock[-1])], ld.FREF)
    kvco = fit_osc.gain(pre["law"], pre["vt"])
    split, check, phasors = spur_split(c, fit, d, lock[0], lock[-1], kvco)
    note(f"top: walk of edges {SETTLE_CYCLES + 1} to {step - 1} in lock {walk * 1e12:.1f} ps from the static error "
         f"{static_error * 1e12:.1f} ps of the settling run; spur from the clk_out edges {spur:.1f} dBc")
    note("top: spur by source, the filter nodes' fref phasors split through the filter's admittance "
         "and turned into sidebands with the fitted Kvco (magnitudes, an estimate): "
         + "; ".join(f"{n} {x:.1f} dBc" for n, x in split.items())
         + f"; vtune ripple as a whole {check:.1f} dBc (cross-check)")
    note("top: fref amplitudes (uV) " + " ".join(f"{n} {abs(x) * 1e6:.1f}" for n, x in phasors.items()))

    t_apply = ref[step] - 0.25 * T
    change = loopmeas.correction(d["time"], d["vc1"], t_apply, T, before=3, after=2)
    expected = expected_slope(code, blocks, -shift)
    ok = loopmeas.correction_ok(change, -shift, 0.25 * abs(expected))
    note(f"top: vc1 slope change {change:.4g} V/s after the reference moved {abs(shift) * 1e12:.0f} ps "
         f"{'late (feedback leads)' if shift > 0 else 'early (feedback lags)'}; expected about {expected:.4g} V/s")
    note(f"top: mean vc1 {np.mean(d['vc1']):.5f} vctrl {np.mean(d['vctrl']):.5f} vtune {np.mean(d['vtune']):.5f} V")

    times, response = loopmeas.step_response(kept, errors, ref[step], lock[0])
    initial = {n: float(d[n][0]) for n in ("vc1", "vctrl", "vtune")}
    return {"count": count, "spur": spur, "ok": ok, "walk": walk, "split": split, "check": check,
            "cpu": cpu, "ns": stop * 1e9, "pre_cpu": pre["cpu"], "pre_ns": pre["ns"],
            "rises": rises, "ref": ref, "step": step, "shift": shift, "response": response, "response_times": times,
            "errors": errors, "initial": initial, "first_fb": float(fbe[0]), "stop": stop,
            "law": pre["law"]}


def expected_slope(code, blocks, lag):
    """vc1's slope change when the feedback starts to lag by lag (negative when it leads): the
    pump's mean current code Iu lag fref into the filter's whole capacitance."""
    filt = blocks["filter"]
    return code * blocks["iu"] * lag * ld.FREF / (filt["c1"] + filt["c2"] + filt["c3"])


def model_step(c, osdi, fit, blocks, code, top):
    """The behavioural loop from the transistor run's start: the same filter state, code and
    reference edges, fb aligned with the transistor run's first fb edge, and a law through the
    pre-run's frequency with the tuning points' slope there, so that the model locks where the
    transistor run was started and has its gain. The model's reference is an ideal source, so its
    edges are placed where ref_clk crossed in the transistor run, not at the driver's source edges."""
    law = top["law"]
    phi0 = -((top["first_fb"] * ld.FREF) % 1.0)
    lost = 0.0
    for step in MODEL_STEPS:
        text = ld.behavioural_loop_deck(c, osdi, law, fit["tau"], blocks, code, top["initial"], top["ref"],
                                        top["stop"], phi0=phi0, step=step,
                                        points=int(MODEL_POINTS * top["stop"] / step))
        try:
            d, cpu = simulate(c, text, "model_step", top["stop"], ["ref", "fb", "vtune", "vc1"], "beh.txt")
            break
        except (spicerun.SimulationError, measure.MeasureError) as exc:
            logs = sorted((c["dir"] / "model_step").glob("*.log"))
            spent = ld.cpu_seconds(logs[0].read_text()) if logs else float("nan")
            lost += 0.0 if np.isnan(spent) else spent
            note(f"model step at {step * 1e12:.0f} ps: {exc}; {spent:.1f} s cpu; the next step is tried")
    else:
        raise measure.MeasureError("the step response's model run stalled at every step tried")
    cpu += lost
    ref, fb = edge_table(d, c["vdd"])
    if len(ref) != len(top["ref"]):
        raise measure.MeasureError(f"{len(ref)} reference edges in the model run, {len(top['ref'])} placed")
    kept, errors = loopmeas.edge_errors(ref, fb, T)
    if len(kept) != len(ref):
        raise measure.MeasureError("a reference edge of the model run has no fb edge within half a period")
    times, response = loopmeas.step_response(kept, errors, ref[top["step"]], ref[SETTLE_CYCLES])
    error = loopmeas.model_error_pct(response, top["response"], -top["shift"])
    note("model step: response (ps) model " + " ".join(f"{x * 1e12:.1f}" for x in response)
         + "; transistors " + " ".join(f"{x * 1e12:.1f}" for x in top["response"]))
    with open(c["dir"] / "step.csv", "w") as f:
        f.write(f"# loop bench at {c['name']}: response to a reference step {top['shift'] * 1e12:+.0f} ps late, "
                f"whole top on transistors and the behavioural model fitted at {c['name']}\n")
        f.write("time_ns,transistor_ps,model_ps\n")
        for t, a, b in zip(times, top["response"], response):
            f.write(f"{t * 1e9:.4f},{a * 1e12:.3f},{b * 1e12:.3f}\n")
    return error, cpu


def main():
    c = spicerun.corner()
    vdd = c["vdd"]
    osdi = ld.compile_vco(c["dir"] / "osdi")

    fit = fit_chain(c)
    law = fit["law"]
    target = ld.RATIO * ld.FREF
    v_lock = fit_osc.lock_voltage(law, target)
    taps = [x * vdd for x in ld.TAPS]
    if not taps[0] < v_lock < taps[-1]:
        raise measure.MeasureError(f"lock voltage {v_lock:.3f} V lies outside the window")
    sel = int(np.argmin([abs(t - v_lock) for t in taps]))
    kvco = fit_osc.gain(law, v_lock)
    code = fit_osc.pump_code(kvco, ld.RATIO, vdd / 700)
    wsel = ld.window_segment(v_lock, vdd)
    note(f"lock at {v_lock:.4f} V, Kvco {kvco / 1e9:.1f} GHz/V, pump code {code}, preset tap {sel} "
         f"({taps[sel]:.4f} V), window segment {wsel}")

    blocks, cpu_blocks = fit_blocks(c, code, v_lock, wsel)
    shift = step_shift(c["name"])

    # vc1 lands at the lock voltage that the fit predicts, so that the settling run's tail is the
    # phase error's and not the preset tap's few millivolts (about 30 ns a millivolt at tt)
    settle_model, cpu_model = behavioural(c, osdi, fit, blocks, code, v_lock, 1.5e-6)
    stop = min(max(settle_model, MIN_SETTLE) + 12 * T, 1.5e-6)
    note(f"model: settled within 10 ps at {settle_model * 1e9:.0f} ns from vc1 at {v_lock:.4f} V; "
         f"settling run to {stop * 1e9:.0f} ns")

    error, static, final, settle_b, delay, cpu_b = settling(c, osdi, fit, code, sel, wsel, v_lock, stop)
    note(f"settling run: within 40 ps from {settle_b * 1e9:.0f} ns; static error {static * 1e12:.1f} ps; "
         f"reference driver delay {delay * 1e12:.1f} ps; "
         f"final vc1 {final['vc1']:.4f} vctrl {final['vctrl']:.4f} vtune {final['vtune']:.4f} V")
    spicerun.figure("settled_error_ps", error * 1e12)

    top = transistor_loop(c, fit, blocks, code, sel, wsel, final, static, delay, shift)
    per_ns = top["cpu"] / top["ns"]
    spicerun.figure("count_error", abs(top["count"]))
    spicerun.figure("correction_ok", top["ok"])
    spicerun.figure("spur_dbc", top["spur"])
    spicerun.figure("walk_ps", top["walk"] * 1e12)

    agreement, cpu_step = model_step(c, osdi, fit, blocks, code, top)
    spicerun.figure("model_error_pct", agreement)

    runs = {
        "settled_error_ps": "settling run: pfd, pump, biases, filter, preset, window on transistors; "
                            "oscillator and divider behavioural, fitted at this corner",
        "count_error": f"transistor run: whole top, worst magnitude over the {LOCK_CYCLES} reference cycles "
                       f"in lock (edges {SETTLE_CYCLES} to {SETTLE_CYCLES + LOCK_CYCLES})",
        "walk_ps": f"transistor run: whole top, edges {SETTLE_CYCLES + 1} to {SETTLE_CYCLES + LOCK_CYCLES} in lock "
                   f"against the settling run's static error",
        "correction_ok": f"transistor run: whole top, reference moved {abs(shift) * 1e12:.0f} ps "
                         f"{'late' if shift > 0 else 'early'} at edge {top['step']}",
        "spur_dbc": f"transistor run: whole top, clk_out edge deviation at fref over the {LOCK_CYCLES} cycles in lock "
                    f"after a quadratic trend, narrowband phase modulation",
        "model_error_pct": f"transistor run against the behavioural loop fitted at this corner, from the same "
                           f"state: the correction over the {RESPONSE_CYCLES} edges from the step "
                           f"({shift * 1e12:+.0f} ps late) on",
    }
    cpu = {"fit": fit["cpu"], "blocks": cpu_blocks, "model": cpu_model, "settle": cpu_b, "prerun": top["pre_cpu"],
           "top": top["cpu"], "model_step": cpu_step}
    summary = {"corner": c["name"], "runs": runs, "band": fit["band"], "law": law, "tau": fit["tau"],
               "code": code, "sel": sel, "v_lock": v_lock, "final": final, "static_error": static,
               "blocks": blocks, "shift": shift,
               "spur_split": top["split"], "cpu_s": cpu, "top_cpu_per_ns": per_ns}
    note(f"whole transistor loop: {per_ns:.2f} cpu s per simulated ns")
    note("cpu by stage (s): " + ", ".join(f"{n} {x:.0f}" for n, x in cpu.items())
         + f"; total {sum(cpu.values()):.0f}")
    (c["dir"] / "loop.json").write_text(json.dumps(summary, indent=1, default=float))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, fit_osc.FitError) as exc:
        note(f"loop: {exc}")
        sys.exit(1)
