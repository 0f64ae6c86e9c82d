import subprocess
from pathlib import Path

import pytest

import behavioural as bh
import bringup

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return bringup.build_program(tmp_path_factory.mktemp("sw"))


@pytest.fixture(scope="module")
def table():
    return bh.load_table(bringup.TABLE)


def call(program, *args):
    return subprocess.run([str(program), *args], capture_output=True, text=True, timeout=30)


# frames

@pytest.mark.parametrize("args, word", [
    (["div", "5", "2"], "0x0052"),
    (["div", "2", "5"], "0x0025"),
    (["hop", "4.25"], "0x0041"),
    (["hop", "3.0"], "0x0030"),
    (["hop", "6"], "0x0060"),
    (["ctrl", "0", "1", "3"], "0x100e"),
    (["ctrl", "1", "0", "0"], "0x1001"),
    (["band", "9", "1", "4"], "0x2419"),
    (["pump", "64", "1"], "0x30c0"),
])
def test_frames_with_known_answers(program, args, word):
    done = call(program, "frame", *args)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == word


# input errors

@pytest.mark.parametrize("args, message", [
    (["frobnicate"], "unknown command 'frobnicate'"),
    (["hop", "4.3"], "4.3 GHz is not on the 250 MHz grid"),
    (["hop", "6.25"], "6.25 GHz is outside 3.0 to 6.0 GHz"),
    (["hop", "2.75"], "2.75 GHz is outside 3.0 to 6.0 GHz"),
    (["hop", "fast"], "frequency 'fast' is not a number of GHz"),
    (["frame", "hop", "5.1"], "5.1 GHz is not on the 250 MHz grid"),
    (["frame", "div", "16", "0"], "P 16 is outside 0 to 15"),
    (["frame", "word", "1"], "unknown register 'word'"),
    (["run"], "run needs --deck FILE"),
    (["--speed", "2", "run"], "unknown option --speed"),
    ([], "no command"),
])
def test_bad_input_fails_with_a_message(program, args, message):
    done = call(program, *args)
    assert done.returncode == 2
    assert message in done.stderr
    assert done.stdout == ""


def test_a_bad_sequence_line_is_named_before_any_run(program, tmp_path):
    sequence = tmp_path / "steps.txt"
    sequence.write_text("# walk\nhop 3.25\nhop 7.0\n")
    done = call(program, "--deck", str(tmp_path / "none.sp"), "sequence", str(sequence))
    assert done.returncode == 2
    assert f"{sequence}:3: 7.0 GHz is outside 3.0 to 6.0 GHz" in done.stderr
    sequence.write_text("hop 3.25\nsleep 4\n")
    done = call(program, "--deck", str(tmp_path / "none.sp"), "sequence", str(sequence))
    assert done.returncode == 2 and f"{sequence}:2: unknown step 'sleep 4'" in done.stderr


def test_a_missing_deck_fails(program, tmp_path):
    done = call(program, "--deck", str(tmp_path / "none.sp"), "hop", "3.25")
    assert done.returncode == 3
    assert "no deck" in done.stderr


def test_frames_the_port_refuses():
    assert not bringup.frame_refused(0x0052, 16)
    assert not bringup.frame_refused(0x0060, 16)
    assert bringup.frame_refused(0x0061, 16)
    assert bringup.frame_refused(0x0023, 16)
    assert bringup.frame_refused(0x0045, 16)
    assert bringup.frame_refused(0x4000, 16)
    assert not bringup.frame_refused(0x3fff, 16)
    assert bringup.frame_refused(0x0052, 15)
    assert bringup.frame_refused(0x0052, 17)


# report

def report():
    return (CASES / "bringup_report.txt").read_text()


def test_report_figures(table):
    figures = bringup.judge(bringup.parse_report(report()), table)
    assert figures["problems"] == []
    assert figures["failures"] == 0
    assert figures["steps"] == 23
    assert figures["refusals"] == 3
    assert figures["refused_frames"] == 6


@pytest.mark.parametrize("text", [
    (CASES / "bringup_report_garbled.txt").read_text(),
    "",
    "\n".join(report().splitlines()[:-1]),
    report().replace("power-up:", "powerup:"),
    report().replace("step 5:", "step 6:"),
    report().replace("step 3: K 15, 3.75 GHz", "step 3: K 15, 3.50 GHz"),
    report() + report().splitlines()[-1] + "\n",
    report().replace("23 steps locked", "24 steps locked"),
    report().replace("0 misses", "1 misses"),
])
def test_a_garbled_report_fails(text, table):
    with pytest.raises(bringup.ReportError):
        bringup.judge(bringup.parse_report(text), table)


def edited(old, new, summary=None):
    text = report().replace(old, new)
    assert text != report()
    if summary:
        text = text.replace(*summary)
    return bringup.judge(bringup.parse_report(text), bh.load_table(bringup.TABLE))


def test_a_lock_in_the_gap_is_a_failure():
    # K = 20 lies in the stated table's gap: a lock there contradicts the table
    figures = edited("step 8: K 20, 5.00 GHz, no band reaches it: fail after 35.00 us, relocked at K 19 after "
                     "35.70 us, ring 4.7500 GHz", "step 8: K 20, 5.00 GHz, locked after 0.70 us, ring 5.0000 GHz",
                     ("23 steps locked, 3 requests", "24 steps locked, 2 requests"))
    assert figures["failures"] == 1 and "no band up to 15 reaches" in figures["problems"][0]
    assert figures["refusals"] == 2


def test_a_reachable_request_reported_unreachable_is_a_failure():
    figures = edited("step 7: K 19, 4.75 GHz, locked after 0.70 us, ring 4.7500 GHz",
                     "step 7: K 19, 4.75 GHz, no band reaches it: fail after 3.00 us, relocked at K 18 after "
                     "3.80 us, ring 4.5000 GHz", ("23 steps locked, 3 requests", "22 steps locked, 4 requests"))
    assert figures["failures"] >= 1
    assert "K 19 reported unreachable, but band 9 reaches it" in figures["problems"][0]


def test_a_relock_at_the_wrong_ratio_is_a_failure():
    figures = edited("relocked at K 12 after 11.90 us, ring 3.0000 GHz", "relocked at K 12 after 11.90 us, "
                     "ring 3.2500 GHz", ("3 requests unreachable", "2 requests unreachable"))
    assert figures["failures"] == 1 and "not at the last good K 12" in figures["problems"][0]
    assert figures["refusals"] == 2


def test_a_ring_off_the_ratio_is_not_a_step():
    figures = edited("step 2: K 14, 3.50 GHz, locked after 0.70 us, ring 3.5000 GHz",
                     "step 2: K 14, 3.50 GHz, locked after 0.70 us, ring 3.5070 GHz",
                     ("23 steps locked", "22 steps locked"))
    assert figures["steps"] == 22 and figures["failures"] == 1


def test_a_refused_frame_left_high_is_a_failure():
    figures = edited("(address 7): refused raised, lock held, cleared", "(address 7): refused raised, lock held, "
                     "not cleared", ("6 frames refused", "5 frames refused"))
    assert figures["failures"] == 1 and figures["refused_frames"] == 5


def test_a_good_frame_sent_as_bad_is_a_failure():
    figures = edited("frame 0x7012 of 16 bits", "frame 0x3012 of 16 bits")
    assert figures["failures"] == 1 and "good frame" in figures["problems"][0]


def test_a_timeout_and_a_miss_are_failures():
    figures = edited("step 22: K 14, 3.50 GHz, locked after 0.70 us, ring 3.5000 GHz",
                     "step 22: K 14, 3.50 GHz, no lock within 100.1 us\nmiss: step 22: no lock and no fail",
                     ("23 steps locked, 3 requests unreachable, 6 frames refused, 0 misses",
                      "22 steps locked, 3 requests unreachable, 6 frames refused, 1 misses"))
    assert figures["failures"] == 2 and figures["steps"] == 22


def test_a_walk_that_skips_a_ratio_is_a_failure():
    text = report()
    lines = [line for line in text.splitlines() if not line.startswith("step 18:")]
    text = "\n".join(line if not line.startswith("step ") else renumber(line, lines) for line in lines)
    text = text.replace("23 steps locked", "22 steps locked")
    figures = bringup.judge(bringup.parse_report(text), bh.load_table(bringup.TABLE))
    assert figures["failures"] == 1 and "(K 18)" in figures["problems"][0]


def renumber(line, lines):
    steps = [x for x in lines if x.startswith("step ")]
    head, rest = line.split(":", 1)
    return f"step {steps.index(line) + 1}:{rest}"


# deck

def test_deck_carries_the_port(table, tmp_path):
    text = bringup.deck(table, tmp_path / "zaptile_logic", tmp_path / "zaptile_osc.osdi")
    lines = text.splitlines()
    logic = [line for line in lines if line.startswith("alogic ")]
    assert logic == ["alogic [sle_d sdata_d sclk_d hi_d lo_n_d rst_n_d fb_d ref_d] [test_out_d refused_d busy_d "
                     "fail_d lock_d wsel1_d wsel0_d sel2_d sel1_d sel0_d pre_en_d ld_d s1_d s0_d p2_d p1_d p0_d "
                     "pc6_d pc5_d pc4_d pc3_d pc2_d pc1_d pc0_d band3_d band2_d band1_d band0_d pd_n_d] logic"]
    for name in ("rst_n", "sclk", "sdata", "sle"):
        assert f"v{name} {name} 0 dc 0 external" in lines
    assert "stop when" not in text and "tran " not in text and "done_d" not in text
    assert lines[lines.index(".control") + 1] == f"pre_osdi {tmp_path / 'zaptile_osc.osdi'}"
    assert "vtemp temp 0 pwl(0 25 " in text
    assert bh.deck_values(text)["iu"] == table["iu"]


# transport, on a deck whose status pins have known answers

LOOPBACK = CASES / "bringup_loopback.sp"


def test_the_program_reads_the_model(program, tmp_path):
    done = call(program, "--deck", str(LOOPBACK), "--log", str(tmp_path / "ngspice.log"), "hop", "3.0", "3.25")
    assert done.returncode == 1, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "power-up: K 12, 3.00 GHz, locked after 0.20 us, ring 3.0000 GHz"
    assert lines[1] == "step 1: K 12, 3.00 GHz, locked after 0.20 us, ring 3.0000 GHz"
    assert lines[2] == "step 2: K 13, 3.25 GHz, locked after 0.20 us, ring 3.0000 GHz"
    assert lines[3] == "miss: step 2: ring at 3.0000 GHz with lock high"
    assert lines[4].startswith("summary: 1 steps locked, 0 requests unreachable, 0 frames refused, 1 misses")
    assert "condition met: stop" in (tmp_path / "ngspice.log").read_text()


def test_a_refused_pin_that_stays_low_is_a_miss(program, tmp_path):
    sequence = tmp_path / "steps.txt"
    sequence.write_text("refuse 0x0061 16\n")
    done = call(program, "--deck", str(LOOPBACK), "sequence", str(sequence))
    assert done.returncode == 1
    assert ("refused: frame 0x0061 of 16 bits (from the sequence): refused not raised, lock held, cleared by "
            "frame 0x100e") in done.stdout
    assert "miss: refused not raised by frame 0x0061" in done.stdout


def test_a_lock_drop_at_the_held_ratio_is_a_failure():
    figures = edited("lock held through the frame", "lock fell 0.30 us after the frame\n"
                     "miss: lock fell at a request for the held ratio", ("0 misses", "1 misses"))
    assert figures["failures"] == 2 and "lock fell 0.30 us" in figures["problems"][1]


def test_lock_in_power_down_and_a_relock_elsewhere_are_failures():
    figures = edited("lock low in power-down, locked after 36.00 us, ring 3.2500 GHz",
                     "lock high in power-down, locked after 36.00 us, ring 3.5000 GHz")
    assert figures["failures"] == 2
    assert figures["problems"] == ["lock high in power-down",
                                   "power-cycle: locked with the ring at 3.5000 GHz, not K 13"]


def test_a_status_pin_at_half_supply_is_an_error(program, tmp_path):
    # a bridge puts an unknown output at vdd/2: the program must stop, not read it as low
    text = LOOPBACK.read_text().replace("astatus [lock_d fail_d refused_d test_out_d] [lock fail refused test_out] dac",
                                        "astatus [lock_d fail_d refused_d] [lock fail refused] dac\n"
                                        "vtest test_out 0 0.35")
    assert "vtest" in text
    (tmp_path / "unknown.sp").write_text(text)
    done = call(program, "--deck", str(tmp_path / "unknown.sp"), "hop", "3.25")
    assert done.returncode == 3
    assert "status pin test_out is unknown at 2.30 us" in done.stderr
