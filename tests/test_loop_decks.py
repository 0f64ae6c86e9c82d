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
