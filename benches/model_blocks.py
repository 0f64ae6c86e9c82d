"""Block runs of the model bench: the oscillator chain stepped through bands and control
voltages, the pump's operating points, and the phase detector and pump at lock."""

import re
from pathlib import Path

import numpy as np

import loop_decks as ld
import measure
import pfdcp_measure
import spicerun

FREF = 250e6
EDGE = 20e-12
LEAD = 1.5e-9
# the compensated regulator leaves vreg 10 to 29 mV off 0.3 ns after a tap step and within about
# 2 mV after 0.8 ns (tt), so a segment is read from 0.9 ns on
SETTLE = 0.9e-9
# a band change at a fixed vtune moves vreg by about a millivolt, and the ring's cycles come
# within 0.1% of their final frequency 0.4 ns after it (loop bench's band sweep, tt)
BAND_SETTLE = 0.5e-9
# a band sweep's segment after a tap step read from 0.9 ns on came out 0.6 to 0.9% under its
# neighbours in the fastest band of each run at tt and ss, and still 0.3 to 0.5% under them read
# from 1.5 ns on, so the few segments after a tap step are read from 2.0 ns on
TAP_SETTLE = 2.0e-9
# a chain run's largest step gives its fastest segment 40 steps a cycle, and no step is longer
# than 4 ps; against 2 ps, a 4 ps step reads a ring at 8.9 GHz 0.3% slow and one at 3.5 GHz 0.04%
CYCLE_STEPS = 40
# a band sweep's segment is sized for two whole cycles at its guessed frequency, and one that holds
# fewer runs again longer, so that an odd count never reads it
SWEEP_CYCLES = 2
CHAIN_STEP = 4e-12
RETRY_STEP = 2e-12
BLOCK_STEP = 5e-12

CHAIN_SUPPLIES = ("bias", "reg", "ls", "buf", "psc", "cnt")
PUMP_SUPPLIES = ("bias", "iu", "pfd", "cp", "pre", "win")


class BlockError(RuntimeError):
    pass


def ports(c, cell):
    """Port names of a cell in the netlist that signoff hands the bench."""
    text = re.sub(r"\n\+", " ", c["netlist"].read_text())
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not found:
        raise BlockError(f"no cell {cell} in {c['netlist']}")
    return [p for p in found[1].split() if "=" not in p]


def instance(c, name, cell, nets):
    """An instance whose nets are given by port name; every port must be named."""
    missing = [p for p in ports(c, cell) if p not in nets]
    if missing:
        raise BlockError(f"{cell}: no net given for port {', '.join(missing)}")
    return f"{name} {' '.join(nets[p] for p in ports(c, cell))} {cell}"


def divider_bits(ratio):
    p, s = divmod(ratio, 4)
    if not (3 <= p <= 6 and 0 <= s <= 3):
        raise BlockError(f"no divider setting for K = {ratio}")
    return ld.bits(p, 3), ld.bits(s, 2)


def stepped_pwl(levels, times, ramp=None):
    """Levels that change at times with EDGE transitions; the first level is reached by a ramp
    from 0 V when ramp is given."""
    points = [(0.0, 0.0), (ramp, levels[0])] if ramp else [(0.0, levels[0])]
    for t, v in zip(times[1:], levels[1:]):
        if v != points[-1][1]:
            points += [(t, points[-1][1]), (t + EDGE, v)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.5g}" for t, v in points) + ")"


def supply_lines(names, ramp):
    level = f"pwl(0 0 {ramp:.3e} {{vdd}})" if ramp else "{vdd}"
    return [f"vsup_{n} vdd_{n} 0 {level}" for n in names] + [f"vsup vdd 0 {level}", "vgnd vss 0 0"]


def frequency_guess(band, v, vdd):
    """A band's frequency at v as fitted at tt, 25 C, within 8%; it only sizes a segment's dwell."""
    x = v - 0.58 * vdd
    return 3.55e9 * (6.69 / 3.55) ** (band / 15) * np.exp(3.6 * x - 9.7 * x * x)


def dwell(freq, periods=2.0, settle=SETTLE):
    """Segment length that leaves at least periods whole cycles of both edges after settle, at
    any phase of the ring at the segment's start, for a ring at freq or faster: the first edge of
    each kind can come up to a period after the settle. With 0.4 of a period over periods, the
    low sweep at ss read only two edges in 34 of its 40 segments and ran them again."""
    return settle + (periods + 1.0) / freq


def chain_step(fastest):
    """Largest time step of a chain run whose fastest segment runs at about fastest (Hz), in
    whole tenths of a picosecond."""
    if not (np.isfinite(fastest) and fastest > 0):
        raise BlockError(f"no time step for a fastest frequency of {fastest}")
    return np.floor(min(CHAIN_STEP, 1 / (CYCLE_STEPS * fastest)) * 1e13) / 1e13


def chain_deck(c, segments, ratio, title, step, temp=None, counters=False):
    """Bias, regulator, ring, shifter and buffer, the prescaler on ck6; segments are (band, vtune,
    dwell) after a start-up lead. With counters the P and S counters at ratio load the prescaler,
    else the counters' clock gates (1 fF) do. Each block has its own supply. Band bits reach the
    ring through kit inverters, and vtune through 100 Ohm into C3."""
    starts = LEAD + np.concatenate([[0.0], np.cumsum([d for _, _, d in segments])[:-1]])
    stop = LEAD + sum(d for _, _, d in segments)
    times = np.concatenate([[0.0], starts])
    bands = [segments[0][0]] + [b for b, _, _ in segments]
    drives = []
    for bit in range(4):
        levels = [0.0 if (b >> bit) & 1 else c["vdd"] for b in bands]
        drives.append(ld.driver(f"band{bit}", stepped_pwl(levels, times), f"bd{bit}"))
    tunes = [segments[0][1]] + [v for _, v, _ in segments]
    lines = [
        *supply_lines(CHAIN_SUPPLIES, ld.RAMP),
        *drives,
        f"vtsrc tsrc vss {stepped_pwl(tunes, times, ramp=ld.RAMP)}",
        "rtsrc tsrc vtune 100",
        "ctune vtune vss {1p*cspread}",
        "xbias vdd_bias vss vdd nbias pbias cgm_bias",
        "xreg vdd_reg vss vtune vreg nbias vdd regulator",
        "xring vreg vss bd3 bd2 bd1 bd0 ph ring",
        "xls vreg vdd_ls vss ph ck level_shifter",
        "xbuf vdd_buf vss ck clk_out ck6 outbuf",
        "cclk clk_out vss {10f*cspread}",
    ]
    if counters:
        p, s = divider_bits(ratio)
        lines += ["xpsc vdd_psc vss ck6 mc pre prescaler",
                  f"xcnt vdd_cnt vss pre {' '.join(p)} {' '.join(s)} vdd mc fb counters",
                  f"xfbload vss vdd fb fbl {ld.DRIVER}"]
    else:
        # mode control low: the prescaler divides by 5 throughout
        lines += ["xpsc vdd_psc vss ck6 vss pre prescaler",
                  "cpre pre vss {1f*cspread}",
                  "rcnt vdd_cnt vss 1g",
                  "rfb fb vss 1g"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    saves = ["v(clk_out)", "v(vreg)", "v(vtune)", "v(fb)"] + [f"i(vsup_{n})" for n in CHAIN_SUPPLIES]
    lines += [".options method=trap",
              ld.control(None, f"tran 1p {stop:.4e} 0 {step:.1e} uic", saves, "chain.txt")]
    return spicerun.deck(f"zaptile model fit: {title}", "\n".join(lines), c), starts, stop


CHAIN_NAMES = ["clk_out", "vreg", "vtune", "fb"] + [f"i_{n}" for n in CHAIN_SUPPLIES]


def check_temperature(log, temp):
    found = [float(x) for x in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not found or any(abs(t - temp) > 0.01 for t in found):
        raise spicerun.SimulationError(f"the run was meant for {temp:g} C but ran at {found}")


def run_chain(c, name, segments, ratio, fastest, temp=None, counters=False):
    """Run a chain deck whose fastest segment runs at about fastest (Hz); returns the waveforms,
    segment starts, end time, ngspice's cpu s and the step it ran at."""
    folder = c["dir"] / name

    def attempt(step):
        text, starts, stop = chain_deck(c, segments, ratio, name, step, temp, counters)
        log = spicerun.run(text, name, folder)
        wave = spicerun.read_wrdata(folder / "chain.txt", CHAIN_NAMES)
        spicerun.reached_end(wave["time"], stop)
        check_temperature(log, c["temp"] if temp is None else temp)
        return wave, starts, stop, ld.cpu_seconds(log)

    # at ff the band drivers can stop a step over 2 ps (timestep too small), so such a run is
    # repeated at 2 ps
    steps = sorted({chain_step(fastest), min(chain_step(fastest), RETRY_STEP)}, reverse=True)
    (wave, starts, stop, cpu), step, lost = spicerun.run_steps(attempt, folder / f"{name}.log", steps)
    return wave, starts, stop, cpu + lost, step


def segment_frequency(wave, start, stop, vdd, settle=SETTLE, least=1):
    """clk_out's frequency from start + settle to stop, from the whole cycles between its rising
    edges and between its falling edges, an even number of them where there are two or more, and
    the mean vreg and vtune over the same span; fewer than least whole cycles of either edge is an
    error. After a step the ring's period alternates by up to 7% from cycle to cycle, which an odd
    count of cycles would leave in the reading."""
    cycles, span = 0, 0.0
    for edge in ("rise", "fall"):
        edges = measure.crossings(wave["time"], wave["clk_out"], vdd / 2, edge)
        edges = edges[(edges >= start + settle) & (edges <= stop)]
        if len(edges) < least + 1:
            raise measure.MeasureError(f"{len(edges)} {edge} edges of clk_out between "
                                       f"{start + settle:.4g} and {stop:.4g} s, need {least + 1}")
        whole = max(1, (len(edges) - 1) // 2 * 2)
        cycles += whole
        span += edges[whole] - edges[0]
    inside = (wave["time"] >= start + settle) & (wave["time"] <= stop)
    return (cycles / span, float(np.mean(wave["vreg"][inside])), float(np.mean(wave["vtune"][inside])))


def supply_power(wave, names, start, stop, vdd):
    """Mean power of each supply over start to stop, in W (a source's current flows into it)."""
    grid = np.linspace(start, stop, 4001)
    return {n: float(-vdd * np.mean(np.interp(grid, wave["time"], wave[f"i_{n}"]))) for n in names}


def pump_nets(code):
    """Biases, phase detector and pump with the code bits as nets, each block on its own supply."""
    return [
        "xbias vdd_bias vss vdd nbias pbias cgm_bias",
        "xiu vdd_iu vss vdd nbias iu pump_bias",
        "xpfd vdd_pfd vss ref fb up upb dn dnb pfd",
        ".ic " + ld.PFD_START,
        f"xcp vdd_cp vss up upb dn dnb {' '.join(code)} iu vctrl vdd chargepump",
    ]


def edge_pwl(rises, vdd, stop):
    return ld.clock_pwl(rises, vdd, stop, invert=True)


# at ss and -40 C the phase detector's operating point at lock is found only with 10 GOhm on every
# node, which leaks 40 pA at vctrl, a few ppm of the pump's current; the window's sampled nodes leak
# more, so it is only the second choice
SOLVERS = ("rshunt=1e12 itl1=500", "rshunt=1e10 itl1=500", "itl1=500", "")
# at ff the reference driver's input stops a 4 or 5 ps step (timestep too small); 2 ps runs
SMALL_STEP = 2e-12


def run_with_retries(text, name, folder):
    """Run a deck whose operating point may need plainer solver options, and whose step may
    need to be smaller."""
    error = None
    for step in (BLOCK_STEP, SMALL_STEP):
        for solver in SOLVERS:
            try:
                deck = text.replace("{solver}", solver).replace("{step}", f"{step:.1e}")
                return spicerun.run(deck, name, folder)
            except spicerun.SimulationError as exc:
                error = exc
                log = Path(folder) / f"{name}.log"
                said = log.read_text().lower() if log.is_file() else ""
                # a transient that stops takes a smaller step; an operating point that fails the
                # same way takes the next solver options
                if "timestep too small" in said and "transient op failed" not in said:
                    break
    raise error


def pump_dc_deck(c, codes, vhold):
    """Operating points of the pump with up, then down, forced on at each code; the switch
    inputs come from bench sources through 1 kOhm."""
    vdd = c["vdd"]
    lines = [
        "vsup vdd 0 {vdd}", "vgnd vss 0 0",
        "xbias vdd vss vdd nbias pbias cgm_bias",
        "xiu vdd vss vdd nbias iu pump_bias",
    ]
    for n in ("up", "upb", "dn", "dnb"):
        lines += [f"v{n} {n}_s vss 0", f"r{n} {n}_s {n} 1k"]
    for bit in range(7):
        lines += [f"vpc{bit} pc{bit} vss 0"]
    lines += [
        f"xcp vdd vss up upb dn dnb {' '.join(f'pc{b}' for b in range(6, -1, -1))} iu vctrl vdd chargepump",
        f"vhold vctrl vss {vhold:.6f}",
        ".options {solver}",
        ".control",
    ]
    for code in codes:
        lines += [f"alter vpc{b} dc={vdd if (code >> b) & 1 else 0}" for b in range(7)]
        for side, levels in (("up", (vdd, 0, 0, vdd)), ("dn", (0, vdd, vdd, 0))):
            lines += [f"alter v{n} dc={v}" for n, v in zip(("up", "upb", "dn", "dnb"), levels)]
            lines += ["op", f"echo pump {side} {code} $&i(vhold)"]
    lines += ["rusage time", "echo pump done", ".endc"]
    return spicerun.deck("zaptile model fit: pump currents", "\n".join(lines), c)


def run_pump_dc(c, codes, vhold):
    """{(side, code): current into vctrl} from operating points."""
    folder = c["dir"] / "pump_dc"
    log = run_with_retries(pump_dc_deck(c, codes, vhold), "pump_dc", folder)
    if "pump done" not in log:
        raise spicerun.SimulationError("pump_dc: the run stopped short")
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "pump" and words[1] in ("up", "dn"):
            values[(words[1], int(words[2]))] = float(words[3])
    missing = [(s, k) for k in codes for s in ("up", "dn") if (s, k) not in values]
    if missing:
        raise spicerun.SimulationError(f"pump_dc: no current for {missing}")
    return values, ld.cpu_seconds(log)


def lock_deck(c, code, vc1, window_segment, cycles, stop):
    """The pump side at lock: reference and feedback edges together through kit inverters,
    vc1 held at the lock voltage, preset off, window on vc1; each block on its own supply."""
    vdd = c["vdd"]
    rises = 1.0e-9 + np.arange(cycles) / FREF
    wsel = ld.bits(window_segment, 2)
    window = instance(c, "xwin", "window", {
        "vdd": "vdd_win", "vss": "vss", "ref": "ref", "vc1": "vc1", "vtune": "vtune",
        "wsel1": wsel[0], "wsel0": wsel[1], "lo_n": "lo_n", "hi": "hi"})
    body = "\n".join([
        *supply_lines(PUMP_SUPPLIES, None),
        ld.driver("ref", edge_pwl(rises, vdd, stop), "ref"),
        ld.driver("fb", edge_pwl(rises, vdd, stop), "fb"),
        *pump_nets(ld.bits(code, 7)),
        "xlf vctrl vc1 vtune vss loop_filter",
        "xpre vdd_pre vss vss vss vss vss vctrl vc1 preset",
        window,
        f"xlo vss vdd lo_n lo_l {ld.DRIVER}",
        f"xhi vss vdd hi hi_l {ld.DRIVER}",
        f"vhold vc1 vss {vc1:.6f}",
        ".options method=trap {solver}",
        ld.control(None, f"tran 1p {stop:.4e} 0 {{step}}",
                   ["v(up)", "v(dn)", "v(ref)", *largest_leg_gates(code)]
                   + [f"i(vsup_{n})" for n in PUMP_SUPPLIES], "lock.txt"),
    ])
    return spicerun.deck("zaptile model fit: phase detector and pump at lock", body, c)


def largest_leg_gates(code):
    """The gates of the up and down switches of the pump leg that the code's highest bit sets."""
    bit = pfdcp_measure.largest_leg(code)
    return [f"v(xcp.ub{bit})", f"v(xcp.d{bit})"]


def run_lock(c, code, vc1, window_segment, cycles=2):
    stop = 1.0e-9 + cycles / FREF
    folder = c["dir"] / "pump_lock"
    log = run_with_retries(lock_deck(c, code, vc1, window_segment, cycles, stop), "pump_lock", folder)
    wave = spicerun.read_wrdata(folder / "lock.txt",
                                ["up", "dn", "ref", "ub", "d"] + [f"i_{n}" for n in PUMP_SUPPLIES])
    spicerun.reached_end(wave["time"], stop)
    return wave, stop, ld.cpu_seconds(log)


def filter_deck(c):
    """Small-signal run of the loop filter: 1 A into vctrl, every node read."""
    body = "\n".join([
        "vgnd vss 0 0",
        "iin vss vctrl dc 0 ac 1",
        "xlf vctrl vc1 vtune vss loop_filter",
        # a dc path for the operating point, far above the filter's impedance
        "rdc vctrl vss 1e12",
        ".control",
        "ac dec 10 1e5 1e10",
        "wrdata filter.txt real(v(vctrl)) imag(v(vctrl)) real(v(vc1)) imag(v(vc1)) real(v(vtune)) imag(v(vtune))",
        "rusage time",
        ".endc",
    ])
    return spicerun.deck("zaptile model fit: loop filter", body, c)


def run_filter(c):
    """Frequencies and the complex node voltages of vctrl, vc1 and vtune per ampere."""
    folder = c["dir"] / "filter"
    spicerun.run(filter_deck(c), "filter", folder)
    names = ["vr", "vi", "v1r", "v1i", "vtr", "vti"]
    wave = spicerun.read_wrdata(folder / "filter.txt", names)
    if len(wave["time"]) < 10:
        raise spicerun.SimulationError("filter: too few frequencies")
    return (wave["time"], wave["vr"] + 1j * wave["vi"], wave["v1r"] + 1j * wave["v1i"],
            wave["vtr"] + 1j * wave["vti"])
