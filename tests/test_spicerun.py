
import numpy as np
import pytest

import spicerun


def test_corner_refuses_a_run_outside_signoff(monkeypatch):
    for name in ("CORNER", "HEADER", "NETLIST", "VDD"):
        monkeypatch.delenv("SIGNOFF_" + name, raising=False)
    with pytest.raises(spicerun.SimulationError):
        spicerun.corner()


def test_corner_refuses_a_missing_header(monkeypatch, tmp_path):
    values = {"CORNER": "tt", "PROCESS": "tt", "VDD": "0.7", "TEMP": "25", "RSPREAD": "1",
              "CSPREAD": "1", "CWIRE": "1.5e-16", "DIR": str(tmp_path),
              "HEADER": str(tmp_path / "none.spice"), "NETLIST": str(tmp_path / "none.spice")}
    for k, v in values.items():
        monkeypatch.setenv("SIGNOFF_" + k, v)
    with pytest.raises(spicerun.SimulationError):
        spicerun.corner()
    (tmp_path / "none.spice").write_text("* empty\n")
    assert spicerun.corner()["vdd"] == 0.7


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n")
    data = spicerun.read_wrdata(path, ["a", "b"])
    assert np.allclose(data["time"], [0, 1e-9])
    assert np.allclose(data["a"], [1, 2])
    assert np.allclose(data["b"], [5, 6])


def test_read_wrdata_wrong_width_or_missing_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 5\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_wrdata(path, ["a"])
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_reached_end():
    spicerun.reached_end(np.array([0.0, 1e-9, 2e-9]), 2e-9)
    with pytest.raises(spicerun.SimulationError):
        spicerun.reached_end(np.array([0.0, 1e-9]), 2e-9)
    with pytest.raises(spicerun.SimulationError):
        spicerun.reached_end(np.array([]), 2e-9)


def test_log_errors_are_caught():
    spicerun.check_log("Total analysis time (seconds) = 0.9\n")
    spicerun.check_log("Warning: singular matrix:  check node x\n")
    for bad in ("Error: measure  tdel  trig(TRIG) : out of interval\n",
                "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
                " .meas tran x failed!\n"):
        with pytest.raises(spicerun.SimulationError):
            spicerun.check_log(bad)


def test_figure_refuses_nan(capsys):
    spicerun.figure("f_ghz", 4.5)
    assert capsys.readouterr().out == "f_ghz = 4.5\n"
    with pytest.raises(spicerun.SimulationError):
        spicerun.figure("f_ghz", float("nan"))


def test_run_a_known_rc(tmp_path):
    body = """
v1 a 0 pwl(0 0 1p 1)
r1 a b 1k
c1 b 0 1p
.tran 1p 3n
.control
run
wrdata rc.txt v(b)
.endc
"""
    text = "rc test\n" + body + ".end\n"
    spicerun.run(text, "rc", tmp_path)
    data = spicerun.read_wrdata(tmp_path / "rc.txt", ["b"])
    spicerun.reached_end(data["time"], 3e-9)
    k = np.searchsorted(data["time"], 1e-9)
    assert data["b"][k] == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_workers_follow_the_cores(monkeypatch):
    monkeypatch.setattr(spicerun.os, "sched_getaffinity", lambda pid: {0, 1})
    assert spicerun.workers(4) == 2
    assert spicerun.workers(1) == 1
    monkeypatch.setattr(spicerun.os, "sched_getaffinity", lambda pid: set(range(8)))
    assert spicerun.workers(2) == 2
    assert spicerun.workers(3) == 3
    with pytest.raises(ValueError):
        spicerun.workers(0)


STALL = "doAnalyses: TRAN:  Timestep too small; time = 1e-9\nTotal analysis time (seconds) = 7.5\n"
OP_STALL = "Error: Transient op failed, timestep too small\nTotal analysis time (seconds) = 2.0\n"


def _attempts(tmp_path, outcomes):
    """attempt(step) that leaves each outcome's log in turn and fails unless it is 'ok'."""
    tried = []
    log = tmp_path / "run.log"

    def attempt(step):
        outcome = outcomes[len(tried)]
        tried.append(step)
        log.write_text(outcome)
        if outcome != "ok":
            raise spicerun.SimulationError(outcome.splitlines()[0])
        return f"ran at {step}"
    return attempt, log, tried


def test_run_steps_repeats_a_stalled_run_at_the_next_step_and_counts_its_cpu(tmp_path):
    notes = []
    attempt, log, tried = _attempts(tmp_path, [STALL, STALL, "ok"])
    result, step, lost = spicerun.run_steps(attempt, log, (4e-12, 3e-12, 2e-12), notes.append)
    assert (result, step, tried) == ("ran at 2e-12", 2e-12, [4e-12, 3e-12, 2e-12])
    assert lost == pytest.approx(15.0)
    assert len(notes) == 2 and "3.00 ps" in notes[0] and "2.00 ps" in notes[1]


def test_run_steps_keeps_the_first_step_that_runs(tmp_path):
    attempt, log, tried = _attempts(tmp_path, ["ok", STALL])
    assert spicerun.run_steps(attempt, log, (4e-12, 3e-12)) == ("ran at 4e-12", 4e-12, 0.0)
    assert tried == [4e-12]


def test_run_steps_stops_at_the_last_step_on_another_error_or_a_failed_operating_point(tmp_path):
    for outcomes, count in (([STALL, STALL], 2), (["Error: singular matrix\n", "ok"], 1),
                            ([OP_STALL, "ok"], 1)):
        attempt, log, tried = _attempts(tmp_path, outcomes)
        with pytest.raises(spicerun.SimulationError):
            spicerun.run_steps(attempt, log, (4e-12, 3e-12))
        assert len(tried) == count


def test_run_steps_stops_when_a_failed_run_left_no_log(tmp_path):
    def attempt(step):
        raise spicerun.SimulationError("no log")
    with pytest.raises(spicerun.SimulationError):
        spicerun.run_steps(attempt, tmp_path / "none.log", (4e-12, 3e-12))


def test_analysis_seconds_reads_ngspice_count_or_nan():
    assert spicerun.analysis_seconds("x\nTotal analysis time (seconds) = 12.25\n") == 12.25
    assert np.isnan(spicerun.analysis_seconds("no count here\n"))
