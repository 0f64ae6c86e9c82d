from pathlib import Path

import pytest

import loop_decks as ld
import spicerun

RAW = """Title: snapshot
Date: today
Plotname: Transient Analysis (linearized)
Flags: real
No. Variables: 4
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(xtop.xring.n1)\tvoltage
\t2\ti(vsup)\tcurrent
\t3\tv(fb)\tvoltage
Values:
 0\t0.000000000000000e+00
\t1.0e-01
\t-2.0e-03
\t7.0e-01
 1\t2.500000000000000e-10
\t2.0e-01
\t-2.1e-03
\t0.0e+00
 2\t5.000000000000000e-10
\t3.0e-01
\t-2.2e-03
\t3.5e-01
"""


def test_snapshot_takes_every_node_at_the_nearest_grid_time(tmp_path):
    path = tmp_path / "nodes.raw"
    path.write_text(RAW)
    at, state = ld.read_snapshot(path, 0.26e-9)
    assert at == pytest.approx(0.25e-9)
    assert state == {"xtop.xring.n1": pytest.approx(0.2), "fb": pytest.approx(0.0)}
    at, state = ld.read_snapshot(path, 0.49e-9)
    assert state["fb"] == pytest.approx(0.35)
    assert ld.chain_state({"xtop.xring.n1": 0.2, "fb": 0.0, "xtop.xcp.pb": 0.3}) == {"xtop.xring.n1": 0.2, "fb": 0.0}


def test_snapshot_fails_on_a_short_or_garbled_file(tmp_path):
    path = tmp_path / "nodes.raw"
    path.write_text(RAW.rsplit("\t3.5e-01", 1)[0])
    with pytest.raises(spicerun.SimulationError):
        ld.read_snapshot(path, 0.0)
    path.write_text(RAW.replace("\t2.0e-01", "\tnan"))
    with pytest.raises(spicerun.SimulationError):
        ld.read_snapshot(path, 0.0)
    path.write_text(RAW.replace("No. Points: 3", ""))
    with pytest.raises(spicerun.SimulationError):
        ld.read_snapshot(path, 0.0)


def test_window_segment_holds_the_voltage():
    assert ld.window_segment(0.4109, 0.7) == 2
    assert ld.window_segment(0.300, 0.7) == 0
    assert ld.window_segment(0.351, 0.7) == 1
    assert ld.window_segment(0.470, 0.7) == 3
    assert ld.window_segment(0.250, 0.7) == 0
    assert ld.window_segment(0.600, 0.7) == 3


CASES = Path(__file__).resolve().parent / "cases"


def test_bias_point_keeps_the_blocks_and_the_window_outputs():
    state = ld.read_bias_point(CASES / "loop_bias_point.txt")
    assert state == {"xtop.dn": pytest.approx(0.665, abs=1e-6), "hi": pytest.approx(0.540639),
                     "lo_n": pytest.approx(0.307963), "xtop.xcp.pb": pytest.approx(0.3453),
                     "xtop.xwin.xs2.m": pytest.approx(0.5762), "xtop.vc1": pytest.approx(0.381275),
                     "xtop.vctrl": pytest.approx(0.381236)}


def test_bias_point_without_the_pump_fails(tmp_path):
    path = tmp_path / "op.txt"
    text = (CASES / "loop_bias_point.txt").read_text()
    path.write_text("\n".join(line for line in text.splitlines() if "xcp" not in line))
    with pytest.raises(spicerun.SimulationError):
        ld.read_bias_point(path)


def test_chain_holds_the_regulator_ring_and_divider():
    state = {"xtop.vreg": 0.38, "xtop.xreg.g": 0.41, "xtop.xring.n1": 0.2, "xtop.xcnt.q0": 0.0, "fb": 0.0,
             "xtop.xcp.pb": 0.3, "xtop.vtune": 0.38, "hi": 0.5}
    assert ld.chain_state(state) == {"xtop.vreg": 0.38, "xtop.xreg.g": 0.41, "xtop.xring.n1": 0.2,
                                     "xtop.xcnt.q0": 0.0, "fb": 0.0}
