"""Run ngspice decks for the command benches and read back their waveforms.

Every deck includes the corner header and the cell netlist that signoff hands the bench
($SIGNOFF_HEADER, $SIGNOFF_NETLIST), runs in its own folder under $SIGNOFF_DIR, and is
rejected unless ngspice reached the requested end time without an error.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


def workers(most):
    """Size of a bench's pool of ngspice processes: at most `most`, never more than the cores
    this process may run on (as nproc counts them), and at least one."""
    if most < 1:
        raise ValueError(f"a pool of {most} workers")
    try:
        cores = len(os.sched_getaffinity(0))
    except AttributeError:
        cores = os.cpu_count() or 1
    return max(1, min(int(most), cores))


def corner():
    """The corner that signoff runs this bench at, as a dict of its settings."""
    names = ["CORNER", "PROCESS", "VDD", "TEMP", "RSPREAD", "CSPREAD", "CWIRE", "DIR", "HEADER", "NETLIST"]
    missing = [n for n in names if not os.environ.get("SIGNOFF_" + n)]
    if missing:
        raise SimulationError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    for n in ("HEADER", "NETLIST"):
        if not Path(os.environ["SIGNOFF_" + n]).is_file():
            raise SimulationError(f"SIGNOFF_{n} names no file: {os.environ['SIGNOFF_' + n]}")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ["SIGNOFF_PROCESS"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "rspread": float(os.environ["SIGNOFF_RSPREAD"]),
        "cspread": float(os.environ["SIGNOFF_CSPREAD"]),
        "cwire": float(os.environ["SIGNOFF_CWIRE"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
    }


def deck(title, body, corner_settings, includes=()):
    """A whole deck: title line, the corner's header and netlist, extra includes, then body."""
    lines = [title, f".include {corner_settings['header']}", f".include {corner_settings['netlist']}"]
    lines += [f".include {Path(p).resolve()}" for p in includes]
    lines.append(body.strip())
    lines.append(".end")
    return "\n".join(lines) + "\n"


_ERROR = re.compile(r"^\s*(error|fatal)\b|\bfailed!|timestep too small|"
                    r"doanalyses: ?(tran|op)|simulation interrupted|aborted", re.IGNORECASE | re.MULTILINE)


def check_log(log):
    """Raise on any error that ngspice wrote to its log."""
    hit = _ERROR.search(log)
    if hit:
        start = log.rfind("\n", 0, hit.start()) + 1
        end = log.find("\n", hit.end())
        raise SimulationError("ngspice: " + log[start:end if end > 0 else None].strip())


def run(text, name, folder, timeout_s=3600):
    """Write the deck to folder/name.sp, run ngspice in batch mode there, return its log.

    The deck writes its waveforms with wrdata; read them with read_wrdata and check the end
    time with reached_end, because ngspice can abort with exit code 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice passed {timeout_s} s") from exc
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}; see {folder / name}.log")
    check_log(log)
    return log


def analysis_seconds(log):
    """ngspice's own count of its analysis time (rusage) in a log; nan when it printed none."""
    for line in log.splitlines():
        if "Total analysis time" in line:
            return float(line.split("=")[1].split()[0])
    return float("nan")


def run_steps(attempt, log_path, steps, note=None):
    """attempt(step) at the first of steps whose run does not stop with "timestep too small".

    attempt runs one deck and reads its results, raising SimulationError when the run failed or
    stopped early; log_path is the log that run leaves. Returns attempt's result, the step it
    finished at and ngspice's analysis seconds of the tries that stalled. A run that failed in
    another way, or whose transient operating point failed, is not repeated, because its step
    did not cause it, and a stall at the last step stands.
    """
    log_path = Path(log_path)
    lost = 0.0
    for k, step in enumerate(steps):
        try:
            return attempt(step), step, lost
        except SimulationError:
            logged = log_path.read_text() if log_path.is_file() else ""
            failed = logged.lower()
            if k == len(steps) - 1 or "timestep too small" not in failed or "transient op failed" in failed:
                raise
            spent = analysis_seconds(logged)
            lost += 0.0 if np.isnan(spent) else spent
            if note is not None:
                note(f"{log_path.stem} at {step * 1e12:.2f} ps: timestep too small after {spent:.1f} s cpu; "
                     f"the run is repeated at {steps[k + 1] * 1e12:.2f} ps")
    raise ValueError("no time step to try")


def read_wrdata(path, names):
    """Columns of a wrdata file as a dict: 'time' and each of names, in the order written.

    wrdata writes a time column before every vector; all must share one time axis.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    out = {"time": data[:, 0]}
    for i, n in enumerate(names):
        out[n] = data[:, 2 * i + 1]
    return out


def reached_end(time, tstop, tolerance=1e-3):
    """Raise unless the waveform runs to tstop; a run that stopped short proves nothing."""
    if len(time) == 0 or time[-1] < tstop * (1 - tolerance):
        last = time[-1] if len(time) else 0.0
        raise SimulationError(f"run stopped at {last:.4g} s of {tstop:.4g} s")


def figure(name, value, digits=4):
    """Print one figure in the form signoff judges; a NaN or infinite value is an error."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {value:.{digits}g}", flush=True)
