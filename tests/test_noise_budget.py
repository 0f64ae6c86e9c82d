from pathlib import Path

import numpy as np
import pytest

import noise_budget as nb

CASES = Path(__file__).resolve().parent / "cases"


def test_jitter_of_a_known_phase_noise():
    # -100 dBc/Hz at 1 MHz falling 20 dB a decade: 2e-4 (1/10k - 1/125M) rad^2
    f = nb.OFFSETS
    s_phi = 2e-10 * (1e6 / f) ** 2
    phase = np.sqrt(2e-10 * 1e12 * (1 / 1e4 - 1 / 125e6))
    assert nb.rms_jitter(f, s_phi, 6e9) == pytest.approx(phase / (2 * np.pi * 6e9), rel=1e-4)
    assert nb.rms_jitter(f, s_phi, 6e9) == pytest.approx(3.7512e-12, rel=1e-3)
    # a flat floor on a coarse grid
    f = np.array([1e4, 1e6, 125e6])
    assert nb.rms_jitter(f, np.full(3, 1e-14), 6e9) == pytest.approx(
        np.sqrt(1e-14 * (125e6 - 1e4)) / (2 * np.pi * 6e9), rel=1e-6)


def test_jitter_needs_the_whole_band_and_sane_values():
    f = np.logspace(4, 7, 50)
    with pytest.raises(nb.NoiseError):
        nb.rms_jitter(f, np.full(50, 1e-12), 6e9)
    s = np.full(len(nb.OFFSETS), 1e-12)
    s[3] = -1e-12
    with pytest.raises(nb.NoiseError):
        nb.rms_jitter(nb.OFFSETS, s, 6e9)
    s[3] = np.nan
    with pytest.raises(nb.NoiseError):
        nb.rms_jitter(nb.OFFSETS, s, 6e9)


def known_isf(phase):
    # edge shift per charge, s/C, larger on the rising half
    return 1e4 * np.sin(2 * np.pi * phase) + 3e3


def synthetic_runs(period=1 / 6e9, kicks=20, spacing=3, charge=200e-18):
    """Edge streams of an unkicked twin with a shared two-cycle wobble, and of a kicked run whose
    edges move by the known sensitivity after each kick."""
    n = np.arange(80)
    wobble = 4e-12 * (-1) ** n
    starts = {"rise": 0.0, "fall": 0.5}
    kick_times = 1.5e-9 + period * (spacing * np.arange(kicks) + (np.arange(kicks) * 0.618) % 1)
    twin, kicked = [], []
    for node in range(3):
        for edge in ("rise", "fall"):
            base = 1e-9 + period * (n + starts[edge] + node / 3.0) + wobble
            twin.append(base)
    kicked = [stream.copy() for stream in twin]
    phases, shifts = [], []
    for k in kick_times:
        rises = kicked[0]
        phases.append(((k - rises[rises <= k][-1]) / period) % 1)
        shifts.append(known_isf(phases[-1]) * charge)
        for moved, stream in zip(kicked, twin):
            moved[stream > k] += shifts[-1]
    phases, shifts = np.array(phases), np.array(shifts)
    return twin, kicked, kick_times, phases, shifts


def test_kick_shifts_recover_a_known_sensitivity():
    period = 1 / 6e9
    twin, kicked, kicks, phases, shifts = synthetic_runs(period)
    found = nb.kick_shifts(kicked, twin, kicks, period)
    assert found == pytest.approx(shifts, rel=1e-6, abs=1e-18)
    assert nb.kick_phases(kicked[0], kicks, period) == pytest.approx(phases, abs=1e-6)
    # an early edge after a kick is a negative shift
    negative = [2 * t - k for t, k in zip(twin, kicked)]
    assert nb.kick_shifts(negative, twin, kicks, period) == pytest.approx(-shifts, rel=1e-6, abs=1e-18)


def test_kick_shifts_reject_unpaired_edges():
    period = 1 / 6e9
    twin, kicked, kicks, _, _ = synthetic_runs(period)
    with pytest.raises(nb.NoiseError):
        nb.kick_shifts([s + 0.4 * period for s in kicked], twin, kicks, period)
    with pytest.raises(nb.NoiseError):
        nb.kick_shifts(kicked[:2], twin, kicks, period)


def test_isf_interpolation_wraps_the_cycle():
    phases = np.array([0.1, 0.4, 0.6, 0.9])
    values = np.array([1.0, 4.0, 6.0, 9.0])
    assert nb.isf_at(phases, values, [0.0, 0.5, 0.95]) == pytest.approx([5.0, 5.0, 7.0])


def test_ring_density_from_a_known_isf():
    points = np.arange(16) / 16
    h = known_isf(points)
    f = np.array([1e5, 1e6])
    white = {"n": np.full(16, 1e-24), "p": np.full(16, 3e-24)}
    flicker = {"n": np.zeros((16, 2)), "p": np.zeros((16, 2))}
    got = nb.ring_density(f, h, white, flicker, 6e9, stages=3)
    rms2 = 1e8 / 2 + 9e6
    want = 3 * (2 * np.pi * 6e9) ** 2 * 4e-24 * rms2 / (2 * np.pi * f) ** 2
    assert got == pytest.approx(want, rel=1e-9)
    # flicker of one device enters through its mean sensitivity, only that of the other adds
    flicker["n"][:, :] = 1e-22
    got = nb.ring_density(f, h, white, flicker, 6e9, stages=3)
    want_flicker = 3 * (2 * np.pi * 6e9) ** 2 * (3e3 * 1e-11) ** 2 / (2 * np.pi * f) ** 2
    assert got - want == pytest.approx(want_flicker, rel=1e-9)


def test_gated_white_noise_scales_with_duty():
    f = np.logspace(2, 11, 500)
    out = nb.gated(np.array([1e4, 1e6]), f, np.full(len(f), 1e-24), 250e6, 80e-12)
    assert out == pytest.approx(0.02 * 1e-24, rel=0.02)
    slow = np.where(f < 1e8, 1e-24, 1e-30)
    out = nb.gated(np.array([1e4]), f, slow, 250e6, 80e-12)
    assert out == pytest.approx(0.02 ** 2 * 1e-24, rel=0.02)
    with pytest.raises(nb.NoiseError):
        nb.gated(np.array([1e4]), f[f < 1e9], np.full(np.sum(f < 1e9), 1e-24), 250e6, 80e-12)


def type_two_fit(icp=100e-6, kvco=20e9, ratio=24):
    law = {"f0": 6e9, "v0": 0.4, "g": kvco / 6e9, "g2": 0.0}
    return {"law": law, "v_lock": 0.4, "code": 100, "iu": icp / 100, "ratio": ratio, "tau": 0.0,
            "rspread": 1.0, "cspread": 1.0,
            "filter": {"r1": 1e3, "c1": 90e-12, "c2": 1.8e-12, "r2": 800.0, "c3": 1e-12}}


def test_white_floor_through_the_loop_against_a_hand_figure():
    # R1-C1 filter alone and no delay: the closed loop is the textbook type II second order loop,
    # whose noise bandwidth is wn (zeta + 1/(4 zeta)) / 2
    icp, kvco, ratio, r1, c1 = 100e-6, 20e9, 24, 1e3, 90e-12
    filt = {"r1": r1, "c1": c1, "c2": 0.0}
    ref, vco, _, _ = nb.shaping(nb.OFFSETS, type_two_fit(icp, kvco, ratio), filt, delay=0.0)
    assert ref[0] == pytest.approx(ratio ** 2, rel=1e-3)
    assert vco[0] < 1e-3 and vco[-1] == pytest.approx(1.0, abs=0.02)
    wn = np.sqrt(icp * kvco / (ratio * c1))
    zeta = r1 * c1 * wn / 2
    tail = (2 * zeta * wn / (2 * np.pi)) ** 2 / 125e6
    bandwidth = wn * (zeta + 1 / (4 * zeta)) / 2 - 1e4 - tail
    floor = 2 * 10 ** (-150 / 10)
    want = np.sqrt(floor * ratio ** 2 * bandwidth) / (2 * np.pi * 6e9)
    assert nb.rms_jitter(nb.OFFSETS, floor * ref, 6e9) == pytest.approx(want, rel=0.01)


def test_noise_output_is_read_as_power_densities(tmp_path):
    path = tmp_path / "stage.txt"
    np.savetxt(path, [[1e4, 2e-12, 1e4, 1e-12], [1e5, 3e-12, 1e5, 2e-12]])
    data = nb.read_noise(path, ["total", "nn0"])
    assert data["freq"] == pytest.approx([1e4, 1e5])
    assert data["total"] == pytest.approx([4e-24, 9e-24])
    assert data["nn0"] == pytest.approx([1e-24, 4e-24])


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(nb.NoiseError):
        nb.read_noise(tmp_path / "absent.txt", ["total"])
    with pytest.raises(nb.NoiseError):
        nb.read_noise(CASES / "noise_garbled.txt", ["total", "nn0"])
    path = tmp_path / "short.txt"
    np.savetxt(path, [[1e4, 2e-12], [1e5, 3e-12]])
    with pytest.raises(nb.NoiseError):
        nb.read_noise(path, ["total", "nn0"])
    np.savetxt(path, [[1e4, 2e-12], [1e5, -3e-12]])
    with pytest.raises(nb.NoiseError):
        nb.read_noise(path, ["total"])
    path.write_text("")
    with pytest.raises(nb.NoiseError):
        nb.read_noise(path, ["total"])


def test_devices_come_from_the_named_subcircuit(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt other a b\nN1 a b b b nmos_lvt nfin=1\n.ends\n"
                       ".subckt ring_stage vreg vss in out\nNn0 out in vss vss nmos_slvt nfin=7\n"
                       "Cw out vss 1f\nNp0 out in vreg vreg pmos_slvt nfin=7\n.ends ring_stage\n")
    assert nb.subckt_devices(netlist, "ring_stage") == ["nn0", "np0"]
    with pytest.raises(nb.NoiseError):
        nb.subckt_devices(netlist, "absent")


def test_budget_refuses_an_incomplete_fit(tmp_path):
    fit = type_two_fit()
    with pytest.raises(nb.NoiseError, match="band"):
        nb.budget({"name": "tt"}, tmp_path, fit)
    del fit["filter"]
    with pytest.raises(nb.NoiseError, match="filter"):
        nb.budget({"name": "tt"}, tmp_path, dict(fit, band=4, reset_s=80e-12))


class Stop(Exception):
    pass


def stated_corner(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text("* corner header\n")
    (folder / "cells.sp").write_text(".subckt ring_stage vreg vss in out\n.ends\n")
    return {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25.0, "rspread": 1.0, "cspread": 1.0,
            "cwire": 0.15e-15, "dir": folder, "header": folder / "header.sp", "netlist": folder / "cells.sp"}


@pytest.mark.parametrize("c2", [1.8e-12, 18e-12])
def test_budget_shapes_with_the_fitted_filter(tmp_path, monkeypatch, c2):
    import linear

    fit = dict(type_two_fit(), band=4, reset_s=80e-12, tau=80e-12)
    fit["filter"] = dict(fit["filter"], c2=c2)
    seen = {}

    def stop(c, fit, folder, log):
        seen["log"] = list(log)
        raise Stop

    monkeypatch.setattr(nb, "kick_run", stop)
    with pytest.raises(Stop):
        nb.budget(stated_corner(tmp_path / "corner"), tmp_path / "noise", fit)
    fc, pm = linear.crossover(100e-6, 20e9, 24, fit["filter"], 80e-12)
    line = [x for x in seen["log"] if x.startswith("loop:")][0]
    assert f"fc {fc / 1e6:.2f} MHz, margin {pm:.1f} deg" in line


def test_kick_shifts_from_node_waveforms():
    # three ring nodes a third of a cycle apart, a shared supply wobble, and kicks of alternating
    # sign that advance the phase by known amounts; an advance is an edge that comes early
    f, vreg = 6e9, 0.4
    t = np.arange(0, 14e-9, 0.2e-12)
    kicks = 1.5e-9 + np.arange(21) * 3 / f + (np.arange(21) * 0.37 % 1) / f
    advance = (0.02 * np.sin(np.arange(21) * 1.3) + 0.01) * (-1.0) ** np.arange(21)
    wobble = 0.01 * np.sin(np.pi * f * t)

    def nodes(theta):
        shape = lambda x: vreg / 2 * (1 + np.tanh(5 * np.sin(x)))
        return {"time": t, "ph": shape(theta), "n1": shape(theta - 4 * np.pi / 3),
                "n2": shape(theta - 2 * np.pi / 3)}

    theta = 2 * np.pi * f * t + wobble
    twin = nodes(theta)
    kicked = nodes(theta + sum(a * (t > k) for k, a in zip(kicks, advance)))
    found = nb.kick_shifts(nb.edge_streams(kicked, vreg / 2, 1e-9), nb.edge_streams(twin, vreg / 2, 1e-9),
                           kicks, 1 / f)
    assert found == pytest.approx(-advance / (2 * np.pi * f), rel=0.03, abs=2e-15)


def test_runts_from_a_kick_on_a_transition_are_dropped():
    rises = [1.0, 2.0, 2.03, 3.0]
    falls = [1.5, 2.02, 2.5, 3.5]
    kept_rises, kept_falls = nb.drop_runts(rises, falls, 0.1)
    assert list(kept_rises) == [1.0, 2.03, 3.0]
    assert list(kept_falls) == [1.5, 2.5, 3.5]
    t = np.linspace(0, 4, 4001)
    wave = {"time": t, "ph": np.sin(2 * np.pi * t), "n1": np.sin(2 * np.pi * t - 1),
            "n2": np.sin(2 * np.pi * t - 2)}
    clean = nb.edge_streams(wave, 0.0, 0.2, 0.1)
    # a dip back across the level just after a rising edge of ph
    wave["ph"] = wave["ph"] - 0.08 * np.exp(-((t - 2.01) / 0.002) ** 2)
    assert [len(x) for x in nb.edge_streams(wave, 0.0, 0.2, 0.0)][:2] == [len(clean[0]) + 1,
                                                                         len(clean[1]) + 1]
    for a, b in zip(nb.edge_streams(wave, 0.0, 0.2, 0.1), clean):
        assert a == pytest.approx(b, abs=0.02)


def test_enough_kicks_is_the_first_count_that_doubling_leaves_within_five_percent():
    shares = {"tt": {21: 3.33, 42: 3.00, 84: 2.95, 168: 2.96},
              "ss": {21: 3.58, 42: 3.40, 84: 3.30, 168: 3.31}}
    assert nb.enough_kicks(shares) == 42
    # a corner that still moves holds the count up, whichever corner it is
    for slow in ("tt", "ss"):
        moved = {k: dict(v) for k, v in shares.items()}
        moved[slow][84] = moved[slow][42] * 1.06
        moved[slow][168] = moved[slow][84] * 0.98
        assert nb.enough_kicks(moved) == 84
    # a rise counts as a fall does
    assert nb.enough_kicks({"tt": {21: 2.0, 42: 2.2, 84: 2.25}}) == 42
    assert nb.enough_kicks({"tt": {21: 2.2, 42: 2.0, 84: 1.96}}) == 42
    assert nb.enough_kicks({"tt": {21: 2.0, 42: 2.2, 84: 2.5}}) is None
    # only counts run at every corner are compared
    assert nb.enough_kicks({"tt": {21: 3.0, 42: 3.05}, "ss": {42: 3.0, 84: 3.05}}) is None


def test_enough_kicks_refuses_garbled_shares():
    with pytest.raises(nb.NoiseError):
        nb.enough_kicks({})
    for bad in (np.nan, -1.0, 0.0, "3.1", None):
        with pytest.raises(nb.NoiseError):
            nb.enough_kicks({"tt": {21: 3.0, 42: bad}})


def kept_point(tmp_path, monkeypatch):
    corner = stated_corner(tmp_path / "corner")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    fit = dict(type_two_fit(), band=4, reset_s=80e-12)
    folder = tmp_path / "noise"
    folder.mkdir()
    nb.save_operating_point(corner, fit, folder)
    return corner, fit, folder


def test_operating_point_comes_back_as_it_was_kept(tmp_path, monkeypatch):
    corner, fit, folder = kept_point(tmp_path, monkeypatch)
    c, back = nb.load_operating_point(folder)
    assert back == fit
    assert {k: c[k] for k in nb.CORNER_KEYS} == {k: corner[k] for k in nb.CORNER_KEYS}
    assert c["netlist"].read_text() == corner["netlist"].read_text()
    assert c["dir"] == folder and (c["init"] / ".spiceinit").is_file()


def test_missing_or_garbled_operating_point_fails(tmp_path, monkeypatch):
    with pytest.raises(nb.NoiseError, match="no operating point"):
        nb.load_operating_point(tmp_path)
    _, _, folder = kept_point(tmp_path, monkeypatch)
    path = folder / "operating_point.json"
    kept = path.read_text()
    garbled = [(kept.replace('"v_lock": 0.4', '"v_lock": NaN'), "finite"),
               (kept.replace('"band"', '"bend"'), "unreadable"),
               (kept[:len(kept) // 2], "unreadable"),
               (kept.replace('"law": {', '"law": 3, "old_law": {'), "unreadable"),
               (kept.replace('"band": 4', '"band": 4.5'), "whole")]
    for text, said in garbled:
        assert text != kept
        path.write_text(text)
        with pytest.raises(nb.NoiseError, match=said):
            nb.load_operating_point(folder)
    path.write_text(kept)
    (folder / "spiceinit" / ".spiceinit").unlink()
    with pytest.raises(nb.NoiseError, match="start-up"):
        nb.load_operating_point(folder)


def test_kick_study_refuses_counts_that_do_not_cover_the_three_nodes(tmp_path, monkeypatch):
    _, _, folder = kept_point(tmp_path, monkeypatch)
    for counts in ([21, 40], [3, 6]):
        with pytest.raises(nb.NoiseError, match="multiple"):
            nb.kick_study([folder], counts, tmp_path / "study")
    with pytest.raises(nb.NoiseError, match="two operating points"):
        nb.kick_study([folder, folder], [21, 42], tmp_path / "study")


def ring_waves(monkeypatch, speed):
    """kick_run on stated waveforms: a ring at speed times 6.0 GHz, the same in the kicked run as
    in its twin, in place of ngspice."""
    def waves(path, names):
        t = np.arange(0, 43.8e-9, 0.25e-12)
        theta = 2 * np.pi * speed * 6e9 * t
        shape = lambda x: 0.2 * (1 + np.tanh(5 * np.sin(x)))
        return {"time": t, "ph": shape(theta), "n1": shape(theta - 4 * np.pi / 3),
                "n2": shape(theta - 2 * np.pi / 3), "vreg": np.full(len(t), 0.4),
                "iring": np.full(len(t), 60e-6), "ils": np.full(len(t), 5e-6)}

    monkeypatch.setattr(nb.spicerun, "run", lambda *args: "")
    monkeypatch.setattr(nb.spicerun, "read_wrdata", waves)
    monkeypatch.setattr(nb.spicerun, "reached_end", lambda *args: None)


@pytest.mark.parametrize("speed", [0.97, 1.03])
def test_kick_run_takes_a_ring_a_few_percent_off(tmp_path, monkeypatch, speed):
    ring_waves(monkeypatch, speed)
    fit = dict(type_two_fit(), band=4)
    kick = nb.kick_run(stated_corner(tmp_path), fit, tmp_path, [], count=84)
    assert kick["freq"] == pytest.approx(speed * 6e9, rel=1e-3)
    assert [len(node["phases"]) for node in kick["nodes"]] == [28, 28, 28]
    assert np.all(np.concatenate([node["sensitivity"] for node in kick["nodes"]]) == pytest.approx(0, abs=1e-3))


@pytest.mark.parametrize("speed, reason", [(0.0, "not oscillating"), (0.85, "not near")])
def test_kick_run_refuses_a_stopped_or_far_off_ring(tmp_path, monkeypatch, speed, reason):
    ring_waves(monkeypatch, speed)
    with pytest.raises(nb.NoiseError, match=reason):
        nb.kick_run(stated_corner(tmp_path), dict(type_two_fit(), band=4), tmp_path, [], count=84)


def test_ring_pairs_sensitivity_and_noise_on_each_node_own_edge(tmp_path, monkeypatch):
    # the ISF and the white drain noise both peak at each node's own rising edge, and the nodes'
    # edges are a third of a cycle apart; with both as 1 + cos of the node's own phase, the mean of
    # h^2 S_w is 2.5 H^2 S0 a node, and 1.0 for n1 and n2 when paired on ph's time origin
    f, vreg, swing = 6e9, 0.4, 0.2
    top_isf, floor = 5e3, 1e-24
    delays = {"ph": 0.0, "n1": 4 * np.pi / 3, "n2": 2 * np.pi / 3}
    isf = lambda x: top_isf * (1 + np.cos(2 * np.pi * x))
    seen = {}

    def deck(c, fit, times, tstop, step):
        seen["tstop"] = tstop
        seen["kicks"] = np.asarray(times) + nb.KICK_WIDTH / 2
        return "kicks" if len(times) else "twin"

    def waves(path, names):
        t = np.arange(0, seen["tstop"] + 0.2e-9, 0.25e-12)
        theta = 2 * np.pi * f * t
        if path.name == "kicks.txt":
            charges = nb.kick_charges(len(seen["kicks"]))
            for k, (kick, q) in enumerate(zip(seen["kicks"], charges)):
                node = nb.RING_NODES[k % 3][0]
                now = np.interp(kick, t, theta) - delays[node]
                delay = isf((now / (2 * np.pi)) % 1) * q
                theta = theta - 2 * np.pi * f * delay * (t > kick)
        out = {"time": t, "vreg": np.full(len(t), vreg), "iring": np.full(len(t), 60e-6),
               "ils": np.full(len(t), 5e-6)}
        for node, lag in delays.items():
            out[node] = swing * (1 + np.sin(theta - lag))
        return out

    def stage_noise(deck_text, name, folder):
        # a stage's noise from its held input and output, 1 + cos of its output's own phase
        if name != "stages":
            return ""
        freq = np.logspace(3, 9.5, 14)
        for j, (vin, vout, _) in enumerate(seen["bias"]):
            mine, driver = vout / swing - 1, vin / swing - 1
            density = floor * (1 - (2 * driver + mine) / np.sqrt(3))
            column = np.full(len(freq), np.sqrt(density))
            np.savetxt(Path(folder) / f"stage{j}.txt", np.column_stack([freq, column, freq, column]))
        return ""

    def stages(c, fit, bias, devices):
        seen["bias"] = bias
        return "stages"

    monkeypatch.setattr(nb, "kick_deck", deck)
    monkeypatch.setattr(nb, "stage_deck", stages)
    monkeypatch.setattr(nb.spicerun, "run", stage_noise)
    monkeypatch.setattr(nb.spicerun, "read_wrdata", waves)
    monkeypatch.setattr(nb.spicerun, "reached_end", lambda *args: None)
    corner = stated_corner(tmp_path)
    corner["netlist"].write_text(".subckt ring_stage vreg vss in out\nNn0 out in vss vss nmos_slvt nfin=7\n.ends\n")
    fit = dict(type_two_fit(), band=4)
    kick = nb.kick_run(corner, fit, tmp_path, [], count=84)
    for node in kick["nodes"]:
        assert node["sensitivity"] == pytest.approx(isf(node["phases"]), rel=0.02, abs=0.02 * top_isf)
    s_free, s_white = nb.ring_source(corner, fit, kick, tmp_path, [])
    offsets = nb.OFFSETS
    want = 3 * 2.5 * top_isf ** 2 * floor * (2 * np.pi * 6e9) ** 2 / (2 * np.pi * offsets) ** 2
    assert s_white == pytest.approx(want, rel=0.03)
    assert s_free == pytest.approx(s_white, rel=1e-9)
