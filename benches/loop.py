"""Closed loop at 4.5 GHz (K = 18): fit, settling run with the fitted oscillator, transistor loop."""

import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import fit_osc
import loop_decks as ld
import loopmeas
import measure
import spicerun

T = 1 / ld.FREF
PHASE_ERROR = 200e-12
# the settling run ends twelve cycles after the fitted model is within 10 ps, and not before
MIN_SETTLE = 150e-9
OFFSET = 100e-12
BAND_DWELL = 1.8e-9
TUNE_DWELL = 2e-9
# the pre-run's frequency is read after the filter has recovered from the chain's cold start,
# and the filter is moved when that would change the frequency by more than this share
PRE_WINDOW = 5e-9
PRE_TOLERANCE = 2e-4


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
    d, cpu_tune = simulate(c, text, "fit_tuning", stop, ["clk_out", "vreg", "vtune", "fb"], "tuning.txt")
    freqs = [window_frequency(d["time"], d["clk_out"], vdd / 2, ld.LEAD + i * TUNE_DWELL + 0.6e-9,
                              ld.LEAD + (i + 1) * TUNE_DWELL - 0.05e-9) for i in range(len(taps))]
    law = fit_osc.fit_tuning(taps, freqs)
    residual = np.max(np.abs(fit_osc.tuning(law, taps) / np.array(freqs) - 1))
    steps = ld.LEAD + TUNE_DWELL * np.arange(1, len(taps))
    tau = fit_osc.fit_pole(d["time"], d["vtune"], d["vreg"], steps, TUNE_DWELL)

    osc = measure.crossings(d["time"], d["clk_out"], vdd / 2)
    fb = measure.crossings(d["time"], d["fb"], vdd / 2)
    fb = fb[fb > ld.LEAD]
    counts = loopmeas.cycle_counts(osc, fb) if len(fb) >= 2 else np.array([])
    delays = [t - osc[osc < t][-1] for t in fb if np.any(osc < t)]
    note(f"fit: band {band}; f at taps (GHz) " + " ".join(f"{f / 1e9:.3f}" for f in freqs)
         + f"; f0 {law['f0'] / 1e9:.3f} GHz at {law['v0']:.3f} V, g {law['g']:.2f}/V, g2 {law['g2']:.2f}/V2,"
         f" worst residual {100 * residual:.2f}%; regulator tau {tau * 1e12:.0f} ps")
    note(f"fit: divider counts {[int(x) for x in counts]} (exact K = {ld.RATIO} taken); fb after the last clock edge "
         f"{1e12 * np.median(delays) if delays else float('nan'):.0f} ps, a fixed phase that the loop absorbs")
    return {"band": band, "fmid": fmid, "freqs": freqs, "law": law, "tau": tau,
            "cpu": cpu_bands + cpu_tune, "counts": [int(x) for x in counts]}


def edge_table(d, vdd):
    ref = measure.crossings(d["time"], d["ref"], vdd / 2)
    fb = measure.crossings(d["time"], d["fb"], vdd / 2)
    return ref, fb


def behavioural(c, osdi, fit, code, start, stop):
    """The model loop at this corner from the same start, for the settling time."""
    rises = 0.45 * T + PHASE_ERROR + T * np.arange(int(stop / T) + 1)
    text = ld.behavioural_loop_deck(c, osdi, fit["law"], fit["tau"], code, start, rises, stop)
    d, cpu = simulate(c, text, "model_loop", stop, ["ref", "fb", "vtune", "vc1"], "beh.txt")
    ref, fb = edge_table(d, c["vdd"])
    settled = loopmeas.settle_time(ref, fb, T, 10e-12)
    return settled, cpu


def settling(c, osdi, fit, code, sel, stop):
    """Settling run: transistor PFD, pump, biases, filter, preset and window with the fitted oscillator."""
    release = 1.0e-9
    rises = 0.45 * T + PHASE_ERROR + T * np.arange(int(stop / T) + 1)
    text = ld.settling_deck(c, osdi, fit["law"], fit["tau"], code, sel, rises, release, stop)
    d, cpu = simulate(c, text, "settle", stop, ["ref", "fb", "vtune", "vc1", "vctrl"], "settle.txt")
    ref, fb = edge_table(d, c["vdd"])
    error = loopmeas.settled_error(ref, fb, T)
    kept, errors = loopmeas.edge_errors(ref, fb, T)
    with open(c["dir"] / "lock.csv", "w") as f:
        f.write(f"# loop bench, settling run at {c['name']}: pfd, pump, biases, filter, preset and window "
                f"as schematic (transistors), oscillator and divider as model fitted at {c['name']}\n")
        f.write(f"# preset tap {sel}, reference {PHASE_ERROR * 1e12:.0f} ps behind the first feedback edge\n")
        f.write("time_ns,vtune_v,phase_error_ps\n")
        for t, e in zip(kept, errors):
            f.write(f"{t * 1e9:.4f},{np.interp(t, d['time'], d['vtune']):.6f},{e * 1e12:.3f}\n")
    final = {n: float(np.mean(d[n][d["time"] > stop - 10 * T])) for n in ("vc1", "vctrl", "vtune")}
    try:
        settle = loopmeas.settle_time(ref, fb, T, 40e-12)
    except measure.MeasureError:
        settle = float("nan")
    return error, final, settle, cpu


def fref_amplitude(time, wave):
    """Amplitude of a waveform's component at fref, fitted with an offset and a slope."""
    grid = np.linspace(time[0], time[-1], 20001)
    v = np.interp(grid, time, wave)
    w = 2 * np.pi * ld.FREF * grid
    a = np.column_stack([np.ones_like(grid), grid - grid[0], np.cos(w), np.sin(w)])
    coef, *_ = np.linalg.lstsq(a, v, rcond=None)
    return float(np.hypot(coef[2], coef[3]))


def bias_point(c, code, sel, v, attempt):
    folder = c["dir"] / f"bias{attempt}"
    spicerun.run(ld.bias_point_deck(c, code, sel, v), f"bias{attempt}", folder)
    state = ld.read_bias_point(folder / "op.txt")
    note(f"bias point {attempt}: {len(state)} nodes of the blocks around the oscillator")
    return state


def transistor_loop(c, fit, code, sel, start, static_error):
    """Transistor run: the whole top on transistors, started in lock, then a phase offset of the reference."""
    vdd = c["vdd"]
    law = fit["law"]
    pre_stop = 13.5e-9
    target = ld.RATIO * ld.FREF
    v = dict(start)
    state = bias_point(c, code, sel, v, 0)
    text = ld.top_deck(c, fit["band"], 0, sel, state, [], pre_stop, "prerun")
    d, pre_cpu = simulate(c, text, "prerun", pre_stop, ["ref_clk", "fb", "clk_out", "vc1", "vctrl", "vtune"],
                          "prerun.txt")
    f = window_frequency(d["time"], d["clk_out"], vdd / 2, PRE_WINDOW, pre_stop)
    grid = np.linspace(PRE_WINDOW, pre_stop, 2001)
    vt = float(np.mean(np.interp(grid, d["time"], d["vtune"])))
    law_error = f / fit_osc.tuning(law, vt) - 1
    v_new = fit_osc.lock_voltage(law, target / (1 + law_error))
    ratio = fit_osc.tuning(law, v_new) / fit_osc.tuning(law, v["vc1"])
    note(f"prerun: {f / 1e9:.4f} GHz at mean vtune {vt:.4f} V (vc1 {v['vc1']:.4f} V), "
         f"{100 * law_error:+.3f}% against the fitted law; lock on transistors at vtune {v_new:.4f} V")
    fb = measure.crossings(d["time"], d["fb"], vdd / 2)
    if abs(ratio - 1) > PRE_TOLERANCE:
        # in lock vtune sits below vc1 by the pump's mean current through R1, as in the settling run
        shift = v_new - v["vtune"]
        v = {n: x + shift for n, x in v.items()}
        state = bias_point(c, code, sel, v, 1)
        fb = loopmeas.retimed_edges(fb, 0.0, ratio)
        note(f"prerun: filter moved {shift * 1e3:+.2f} mV; feedback edges retimed for "
             f"{100 * (ratio - 1):+.3f}% in frequency")
    gaps = np.diff(fb)
    regular = np.nonzero(np.abs(gaps - T) < 0.05 * T)[0]
    if len(regular) == 0:
        raise measure.MeasureError("the divider gave no regular fb period in the pre-run")
    first = fb[regular[0]]
    # the divider's start-up edges get reference edges too: an unanswered one leaves the pfd's down
    # output set, and the pump sinks at full current until the first regular edge
    ref_fb = np.maximum(fb[:regular[0]] - static_error, ld.EDGE)
    lock_rises = first - static_error + T * np.arange(13)
    shifted = lock_rises.copy()
    shifted[10:] += OFFSET
    rises = np.concatenate([ref_fb, shifted])
    stop = first + 12 * T + 0.2e-9
    text = ld.top_deck(c, fit["band"], code, sel, state, rises, stop, "top")
    d, cpu = simulate(c, text, "top", stop, ["ref_clk", "fb", "clk_out", "vc1", "vctrl", "vtune"], "top.txt")

    ref = measure.crossings(d["time"], d["ref_clk"], vdd / 2)
    fbe = measure.crossings(d["time"], d["fb"], vdd / 2)
    osc = measure.crossings(d["time"], d["clk_out"], vdd / 2)
    ref_lock = ref[(ref > first - 0.5 * T) & (ref < first + 10.5 * T)]
    if len(ref_lock) != 11:
        raise measure.MeasureError(f"{len(ref_lock)} reference edges in the lock span, expected 11")
    fb_lock = fbe[(fbe > ref_lock[0] - 0.5 * T) & (fbe < ref_lock[-1] + 0.5 * T)]
    count = loopmeas.count_error(osc, ref_lock, ld.RATIO)
    count_fb = loopmeas.count_error(osc, fb_lock, ld.RATIO, cycles=len(fb_lock) - 1)
    count = count if abs(count) >= abs(count_fb) else count_fb
    lock_osc = osc[(osc >= ref_lock[0]) & (osc <= ref_lock[-1])]
    spur = loopmeas.spur_dbc(lock_osc, ld.FREF)
    kept, errors = loopmeas.edge_errors(ref_lock, fbe, T)
    span = (d["time"] >= ref_lock[0]) & (d["time"] <= ref_lock[-1])
    ripple = fref_amplitude(d["time"][span], d["vtune"][span])
    beta = fit_osc.gain(law, v["vtune"]) * ripple / ld.FREF
    note(f"top: vtune ripple at fref {ripple * 1e6:.1f} uV, so about {20 * np.log10(max(beta, 1e-12) / 2):.1f} dBc "
         f"with the fitted Kvco (cross-check of spur_dbc)")
    note(f"top: edge errors in lock (ps) " + " ".join(f"{e * 1e12:.1f}" for e in errors))

    t_apply = first + 10 * T - 0.25 * T
    change = loopmeas.correction(d["time"], d["vc1"], t_apply, T, before=3, after=2)
    iu = vdd / (700e3 * c["rspread"])
    expected = code * iu * OFFSET * ld.FREF / (92.8e-12 * c["cspread"])
    ok = loopmeas.correction_ok(change, -OFFSET, 0.25 * expected)
    note(f"top: vc1 slope change {change:.4g} V/s after the reference moved {OFFSET * 1e12:.0f} ps late "
         f"(feedback leads); expected about {-expected:.4g} V/s")
    note(f"top: mean vc1 {np.mean(d['vc1'][span]):.5f} vctrl {np.mean(d['vctrl'][span]):.5f} "
         f"vtune {np.mean(d['vtune'][span]):.5f} V over the ten cycles in lock")
    return {"count": count, "spur": spur, "ok": ok, "cpu": cpu, "ns": stop * 1e9,
            "pre_cpu": pre_cpu, "pre_ns": pre_stop * 1e9}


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
    note(f"lock at {v_lock:.4f} V, Kvco {kvco / 1e9:.1f} GHz/V, pump code {code}, preset tap {sel} "
         f"({taps[sel]:.4f} V)")

    settle_model, cpu_model = behavioural(c, osdi, fit, code, taps[sel], 1.5e-6)
    stop = min(max(settle_model, MIN_SETTLE) + 12 * T, 1.5e-6)
    note(f"model: settled within 10 ps at {settle_model * 1e9:.0f} ns; settling run to {stop * 1e9:.0f} ns")

    error, final, settle_b, cpu_b = settling(c, osdi, fit, code, sel, stop)
    note(f"settling run: within 40 ps from {settle_b * 1e9:.0f} ns; final vc1 {final['vc1']:.4f} "
         f"vctrl {final['vctrl']:.4f} vtune {final['vtune']:.4f} V")
    spicerun.figure("settled_error_ps", error * 1e12)

    top = transistor_loop(c, fit, code, sel, final, error)
    per_ns = top["cpu"] / top["ns"]
    note(f"whole transistor loop: {per_ns:.2f} cpu s per simulated ns; settling for "
         f"{settle_b * 1e9:.0f} ns would take about {per_ns * settle_b * 1e9 / 60:.0f} min")
    spicerun.figure("count_error", top["count"])
    spicerun.figure("correction_ok", top["ok"])
    spicerun.figure("spur_dbc", top["spur"])

    runs = {
        "settled_error_ps": "settling run: pfd, pump, biases, filter, preset, window on transistors; "
                            "oscillator and divider behavioural, fitted at this corner",
        "count_error": "transistor run: whole top, ten reference cycles from lock",
        "correction_ok": f"transistor run: whole top, reference moved {OFFSET * 1e12:.0f} ps late after ten cycles",
        "spur_dbc": "transistor run: whole top, clk_out edge deviation at fref, narrowband phase modulation",
    }
    summary = {"corner": c["name"], "runs": runs, "band": fit["band"], "law": law, "tau": fit["tau"],
               "code": code, "sel": sel, "v_lock": v_lock, "final": final,
               "cpu_s": {"fit": fit["cpu"], "model": cpu_model, "settle": cpu_b, "top": top["cpu"],
                         "prerun": top["pre_cpu"]},
               "top_cpu_per_ns": per_ns}
    note(f"cpu by stage (s): fit {fit['cpu']:.0f}, model {cpu_model:.0f}, settling run {cpu_b:.0f}, "
         f"pre-run {top['pre_cpu']:.0f}, whole top {top['cpu']:.0f}; "
         f"total {fit['cpu'] + cpu_model + cpu_b + top['pre_cpu'] + top['cpu']:.0f}")
    (c["dir"] / "loop.json").write_text(json.dumps(summary, indent=1, default=float))


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, fit_osc.FitError) as exc:
        note(f"loop: {exc}")
        sys.exit(1)
