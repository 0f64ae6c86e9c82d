from pathlib import Path

import numpy as np
import pytest

import behavioural as bh

CASES = Path(__file__).parent / "cases"


def ramp(freq, stop=400e-9, step=1e-9):
    t = np.arange(0, stop + step / 2, step)
    return t, np.cumsum(np.r_[0, np.diff(t) * freq(t[:-1])])


def test_window_frequency_of_a_steady_ring():
    t, cycles = ramp(lambda t: np.full_like(t, 4.5e9))
    _, f = bh.window_frequency(t, cycles)
    assert np.allclose(f, 4.5e9, rtol=1e-9)


def test_window_frequency_follows_a_step_up_and_down():
    for before, after in ((4.5e9, 4.75e9), (4.75e9, 4.5e9)):
        t, cycles = ramp(lambda t: np.where(t < 200e-9, before, after))
        tf, f = bh.window_frequency(t, cycles)
        assert f[tf <= 199e-9][-1] == pytest.approx(before, rel=1e-9)
        assert f[tf >= 205e-9][0] == pytest.approx(after, rel=1e-9)


def test_frequency_over_a_window():
    t, cycles = ramp(lambda t: np.where(t < 200e-9, 3.0e9, 6.0e9))
    assert bh.frequency_over(t, cycles, 100e-9, 200e-9) == pytest.approx(3.0e9, rel=1e-9)
    assert bh.frequency_over(t, cycles, 200e-9, 300e-9) == pytest.approx(6.0e9, rel=1e-9)
    assert bh.frequency_over(t, cycles, 150e-9, 250e-9) == pytest.approx(4.5e9, rel=1e-9)
    with pytest.raises(bh.ModelError):
        bh.frequency_over(t, cycles, 300e-9, 500e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential_from_either_side(sign):
    # error 5% decaying with 40 ns: within 0.1% after 40 ns x ln(50) = 156.5 ns
    t = np.arange(0, 1e-6, 0.5e-9)
    f = 4.5e9 * (1 + sign * 0.05 * np.exp(-np.maximum(t - 100e-9, 0) / 40e-9))
    settle = bh.settle_time(t, f, 4.5e9, 100e-9)
    assert settle == pytest.approx(40e-9 * np.log(50), abs=1e-9)


def test_settle_time_ends_at_stop_and_needs_a_hold():
    t = np.arange(0, 1e-6, 1e-9)
    f = np.where(t < 300e-9, 4.0e9, 4.5e9)
    f[t > 600e-9] = 4.0e9
    assert bh.settle_time(t, f, 4.5e9, 200e-9, stop=590e-9) == pytest.approx(100e-9, abs=1.5e-9)
    with pytest.raises(bh.ModelError):
        bh.settle_time(t, f, 4.5e9, 200e-9)
    with pytest.raises(bh.ModelError):
        bh.settle_time(t, f, 4.5e9, 200e-9, stop=320e-9)


def test_settle_time_rejects_garbled_input():
    t = np.arange(0, 1e-6, 1e-9)
    f = np.full_like(t, 4.5e9)
    with pytest.raises(bh.ModelError):
        bh.settle_time(t, f[:-1], 4.5e9, 0)
    f[10] = np.nan
    with pytest.raises(bh.ModelError):
        bh.settle_time(t, f, 4.5e9, 0)
    with pytest.raises(bh.ModelError):
        bh.settle_time(t, np.full_like(t, 4.5e9), -1.0, 0)


def test_window_frequency_rejects_garbled_input():
    t = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(bh.ModelError):
        bh.window_frequency(t, t[:-1])
    with pytest.raises(bh.ModelError):
        bh.window_frequency(t[::-1], t)
    with pytest.raises(bh.ModelError):
        bh.window_frequency(t[:3], t[:3])


def test_read_vcd_and_fields():
    vcd = bh.read_vcd(CASES / "behavioural_small.vcd")
    assert bh.field_at(vcd, "band", 0.5e-9) == 5
    assert bh.field_at(vcd, "band", 3e-9) == 6
    assert bh.field_at(vcd, "lock", 1.5e-9) == 1
    assert bh.field_at(vcd, "lock", 3e-9) == 0
    assert list(bh.edges(vcd, "lock")) == pytest.approx([1e-9, 4e-9])
    assert list(bh.edges(vcd, "lock", 0)) == pytest.approx([2.5e-9])
    with pytest.raises(bh.ModelError):
        bh.field_at(vcd, "pc", 1e-9)


def test_read_vcd_rejects_garbled_or_missing_files(tmp_path):
    with pytest.raises(bh.ModelError):
        bh.read_vcd(CASES / "behavioural_garbled.vcd")
    with pytest.raises(bh.ModelError):
        bh.read_vcd(tmp_path / "none.vcd")


def test_read_analog_rejects_missing_and_short_files(tmp_path):
    with pytest.raises(bh.ModelError):
        bh.read_analog(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(bh.ModelError):
        bh.read_analog(bad)


def test_end_time_is_read_once():
    assert bh.end_time("x\nend_time = 3.9e-05\n") == pytest.approx(3.9e-5)
    with pytest.raises(bh.ModelError):
        bh.end_time("no such line\n")


def test_program_words():
    text = bh.program_words([("target", 18), ("reset", 1), ("lock", 64, 1000), ("ratio", 24)])
    words = text.split()
    assert words[:5] == ["70000012", "40000001", "2003f040", "10000018", "00000000"]
    assert len(words) == bh.PROGRAM_DEPTH
    with pytest.raises(bh.ModelError):
        bh.program_words([("ratio", 11)])
    with pytest.raises(bh.ModelError):
        bh.program_words([("jump", 1)])


def test_frame_words():
    # 17 bits of 0x11001 sent whole, 8 bits cut short, a CTRL frame of pd 1 taken once ld is high
    words = bh.program_words([("frame", 0x11001, 17), ("frame", 0x10, 8, "cut"),
                              ("ctrl", bh.ctrl_word(pd=1), "load"), ("ctrl", bh.ctrl_word(test_sel=5))]).split()
    assert words[:4] == ["a2211001", "a5000010", "b8000003", "b0000016"]
    assert bh.ctrl_word(pd=0, auto=0, test_sel=2) == 0b01000
    for bad in [("frame", 0x20000, 17), ("frame", 1, 0), ("frame", 1, 22), ("frame", 1, 4, "late"),
                ("ctrl", 32), ("ctrl", 1, "never")]:
        with pytest.raises(bh.ModelError):
            bh.program_words([bad])
    with pytest.raises(bh.ModelError):
        bh.ctrl_word(test_sel=8)


def test_table_laws_and_reach():
    table = bh.load_table(CASES / "logic_table.json")
    cold = bh.law_at(table, 0, -40.0)
    hot = bh.law_at(table, 0, 125.0)
    assert cold["f0"] > hot["f0"]
    assert bh.law_at(table, 0, 200.0) == hot
    mid = bh.law_at(table, 0, 42.5)
    assert mid["f0"] == pytest.approx((cold["f0"] + hot["f0"]) / 2)
    assert bh.reaching_bands(table, 5.0e9, 25.0) == []
    assert 9 in bh.reaching_bands(table, 4.75e9, 25.0)


def test_table_must_be_complete():
    table = bh.load_table(CASES / "logic_table.json")
    table["bands"] = table["bands"][:15]
    with pytest.raises(bh.ModelError):
        bh.check_table(table)
    table = bh.load_table(CASES / "logic_table.json")
    del table["bands"][3]["hot"]["g2"]
    with pytest.raises(bh.ModelError):
        bh.check_table(table)


def test_mean_over_a_window():
    t = np.arange(0, 100e-9, 1e-9)
    v = np.where(t < 50e-9, 0.3, 0.5)
    assert bh.mean_over(t, v, 60e-9, 90e-9) == pytest.approx(0.5)
    assert bh.mean_over(t, v, 10e-9, 40e-9) == pytest.approx(0.3)
    with pytest.raises(bh.ModelError):
        bh.mean_over(t, v, 200e-9, 300e-9)


def test_frequency_over_takes_an_end_just_past_the_record():
    t, cycles = ramp(lambda t: np.full_like(t, 3.0e9))
    assert bh.frequency_over(t, cycles, t[-1] - 100e-9, t[-1] + 0.5e-9) == pytest.approx(3.0e9, rel=1e-9)
    with pytest.raises(bh.ModelError):
        bh.frequency_over(t, cycles, t[-1] - 100e-9, t[-1] + 5e-9)


def test_drift_program_words():
    words = bh.program_words([("drift", "heat"), ("drift", "cool"), ("drift", "hold")]).split()
    assert words[:4] == ["90000001", "90000002", "90000000", "00000000"]
    with pytest.raises(bh.ModelError):
        bh.program_words([("drift", "warm")])


def test_temperature_ramp_lines():
    lines = bh.temperature({"ramp": (-40.0, 125.0, 8.25e6)}, 1e-6)
    source = [x for x in lines if x.startswith("btemp")][0]
    assert "i=8.25e-06*(v(heat)" in source and "v(temp) < 125" in source and "v(temp) > -40" in source
    assert bh.temperature({}, 1e-6)[0].startswith("vtemp temp 0 pwl(0 25 ")
    for bad in ((125.0, -40.0, 8.25e6), (-40.0, 125.0, -1.0)):
        with pytest.raises(bh.ModelError):
            bh.temperature({"ramp": bad}, 1e-6)


def drift_record(heat=30e-6, cool=53e-6, end=76e-6, hot=125.0, lost=None):
    """A drift case locked at 25 us on K = 12 that heats at heat and cools at cool."""
    t = np.arange(0, end + 0.5e-9, 1e-9)
    temp = np.interp(t, [0, heat, heat + 20e-6, cool, cool + 20e-6], [-40, -40, hot, hot, -40])
    bits = {"lock": ([0, 25e-6], [0, 1]), "fail": ([0], [0]), "heat": ([0, heat, heat + 20e-6], [0, 1, 0]),
            "cool": ([0, cool, cool + 20e-6], [0, 1, 0])}
    if lost:
        bits["lock"] = ([0, 25e-6, lost, lost + 1e-6], [0, 1, 0, 1])
    vcd = {f"{n}_d": (np.array(a, dtype=float), np.array(b)) for n, (a, b) in bits.items()}
    analog = {"time": t, "cycles": 3.0e9 * t, "temp": temp}
    return {"vcd": vcd, "analog": analog, "end": float(t[-1]), "finished": True, "timed_out": False}


def test_drift_problems_of_a_held_lock_and_of_faults():
    assert bh.drift_problems(drift_record(), 12, -40.0, 125.0) == []
    assert any("lock lost" in p for p in bh.drift_problems(drift_record(lost=40e-6), 12, -40.0, 125.0))
    assert any("reached" in p for p in bh.drift_problems(drift_record(hot=100.0), 12, -40.0, 125.0))
    assert any("GHz" in p for p in bh.drift_problems(drift_record(), 24, -40.0, 125.0))
    # cooling before heating, or a run cut short, is no sweep
    swapped = bh.drift_problems(drift_record(heat=53e-6, cool=30e-6), 12, -40.0, 125.0)
    assert swapped == ["the temperature sweep did not run to its end"]
    short = drift_record()
    short["timed_out"] = True
    assert bh.drift_problems(short, 12, -40.0, 125.0) == ["the temperature sweep did not run to its end"]
    never = drift_record()
    never["vcd"]["lock_d"] = (np.array([0.0]), np.array([0]))
    assert bh.drift_problems(never, 12, -40.0, 125.0) == ["never locked"]


HEADER = """
    VL_IN8(&din,3,0);
    VL_OUT(&status,20,0);
    VL_OUT(&dout,28,0);
"""


def test_verilator_ports_in_the_order_of_the_model_class():
    assert bh.verilator_ports(HEADER) == [("IN", 8, "din", 3, 0), ("OUT", 32, "status", 20, 0),
                                          ("OUT", 32, "dout", 28, 0)]
    for wide in ("VL_OUT64(&dout,41,0);", "VL_OUTW(&dout,95,0,3);", "VL_OUT(&dout,31,0);"):
        with pytest.raises(bh.ModelError):
            bh.verilator_ports(wide)
    with pytest.raises(bh.ModelError):
        bh.verilator_ports("class Vlng {};")


def test_a_verilator_deck_lists_the_record_in_port_order(tmp_path):
    library = tmp_path / "zaptile_logic.so"
    library.with_suffix(".ports").write_text("status dout\n")
    table = bh.load_table(CASES / "logic_table.json")
    corner = {"vdd": 0.7, "rspread": 1.0, "cspread": 1.0, "cwire": 0.15e-15}
    case = {"program": [("end",)], "stop": 1e-6}
    text, _ = bh.deck(corner, table, case, library, tmp_path / "osc.osdi")
    nodes = text.split("alogic [hi_d lo_n_d fb_d ref_d] [")[1].split("]")[0].split()
    assert nodes[:3] == ["cool_d", "heat_d", "timed_out_d"] and nodes[23] == "busy_d" and nodes[-1] == "pd_n_d"
    assert f'd_cosim simulation="{library}"' in text
    text, _ = bh.deck(corner, table, case, tmp_path / "zaptile_logic", tmp_path / "osc.osdi")
    nodes = text.split("alogic [hi_d lo_n_d fb_d ref_d] [")[1].split("]")[0].split()
    assert nodes[:3] == ["test_out_d", "refused_d", "busy_d"] and nodes[29] == "cool_d"
    for garbled in ("status\n", "dout status other\n", "dout dout\n"):
        library.with_suffix(".ports").write_text(garbled)
        with pytest.raises(bh.ModelError):
            bh.deck(corner, table, case, library, tmp_path / "osc.osdi")
    library.with_suffix(".ports").unlink()
    with pytest.raises(bh.ModelError):
        bh.deck(corner, table, case, library, tmp_path / "osc.osdi")


def test_bands_held_after_lock():
    record = drift_record()
    bits = {"band3": [0, 1, 1], "band2": [0, 0, 0], "band1": [0, 0, 0], "band0": [0, 0, 1]}
    for name, values in bits.items():
        record["vcd"][f"{name}_d"] = (np.array([0.0, 10e-6, 40e-6]), np.array(values))
    assert bh.bands_held(record, 25e-6) == [8, 9]
    assert bh.bands_held(record, 5e-6) == [0, 8, 9]
    assert bh.bands_held(record, 50e-6) == [9]


def loop_deck(table, corner=None):
    corner = corner or {"name": "tt", "vdd": 0.7, "rspread": 1.0, "cspread": 1.0, "cwire": 0.15e-15, "temp": 25.0}
    case = {"program": [("end",)], "stop": 1e-6}
    text, _ = bh.deck(corner, table, case, Path("zaptile_logic"), Path("osc.osdi"))
    return text


def given(table):
    return {"iu": table["iu"], "treset": table["treset"], **table["filter"]}


def test_logic_bench_decks_take_the_stated_values():
    import logic

    table = bh.load_table(CASES / "logic_table.json")
    assert "not fitted" in table["note"]
    text = loop_deck(table, logic.CORNER)
    assert bh.deck_values(text) == pytest.approx(given(table), rel=1e-9)
    assert "700k" not in text and "loop_filter" not in text


def test_model_bench_decks_take_the_fitted_values():
    import fit_corner as fc

    stated = bh.load_table(CASES / "logic_table.json")
    laws = [band["hot"] for band in stated["bands"]]
    # unequal values, none of them the stated or nominal ones
    fitted = {"iu": 0.9795e-6, "treset": 81.9e-12,
              "filter": {"r1": 1200.0, "c1": 99e-12, "c2": 1.98e-12, "r2": 960.0, "c3": 1.1e-12}}
    table = fc.table(0.665, laws, tau={12: 130e-12, 24: 80e-12}, extra={"corner": "ss", "temp": 125.0, **fitted})
    values = bh.deck_values(loop_deck(table, {"name": "ss", "vdd": 0.665, "rspread": 1.2, "cspread": 1.1,
                                              "cwire": 0.15e-15, "temp": 125.0}))
    assert values == pytest.approx(given(table), rel=1e-9)
    # a slip of C2 by ten reaches the deck
    slipped = dict(table, filter=dict(fitted["filter"], c2=19.8e-12))
    assert bh.deck_values(loop_deck(slipped))["c2"] == pytest.approx(19.8e-12)


def test_deck_values_fail_when_a_value_is_not_the_given_one():
    table = bh.load_table(CASES / "logic_table.json")
    text = loop_deck(table)
    for old, new in (("iu=1e-06", "iu=1.5e-06"), ("cf2 vctrl 0 1.8e-12", "cf2 vctrl 0 1.8e-11")):
        assert old in text
        assert bh.deck_values(text.replace(old, new)) != pytest.approx(given(table), rel=1e-9)
    with pytest.raises(bh.ModelError):
        bh.deck_values(text.replace("treset=", "tres="))


@pytest.mark.parametrize("key, value", [("iu", None), ("treset", 0.0), ("treset", 2e-9), ("iu", "1u"),
                                        ("filter", {"r1": 1e3, "c1": 90e-12})])
def test_a_table_without_sound_loop_values_fails(key, value):
    table = bh.load_table(CASES / "logic_table.json")
    if value is None:
        del table[key]
    else:
        table[key] = value
    with pytest.raises(bh.ModelError):
        bh.check_table(table)
    with pytest.raises(bh.ModelError):
        loop_deck(table)
