"""Plots of the loop bench: python3 benches/plot_lock.py CSV PNG, for the settling run's lock.csv
or the phase-step comparison's step.csv."""

import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LOCK = ["time_ns", "vtune_v", "phase_error_ps"]
STEP = ["time_ns", "transistor_ps", "model_ps"]


def read(path):
    with open(path) as f:
        lines = f.read().splitlines()
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = [line for line in lines if line and not line.startswith("#")]
    if len(rows) < 3 or rows[0].split(",") not in (LOCK, STEP):
        raise ValueError(f"{path}: neither a lock transient nor a step response")
    data = np.array([[float(x) for x in row.split(",")] for row in rows[1:]])
    if data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: rows of three finite numbers expected")
    return notes, rows[0].split(","), data


def lock(data):
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    top.plot(data[:, 0], data[:, 2], ".-", ms=2, lw=0.8)
    top.axhline(40, color="gray", lw=0.6, ls="--")
    top.axhline(-40, color="gray", lw=0.6, ls="--")
    top.set_ylabel("fb - ref (ps)")
    top.set_ylim(max(-1000, data[:, 2].min() * 1.1), min(1000, data[:, 2].max() * 1.1))
    bottom.plot(data[:, 0], data[:, 1] * 1e3, lw=0.8)
    bottom.set_ylabel("vtune (mV)")
    bottom.set_xlabel("time (ns)")
    return fig, (top, bottom)


def step(data):
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=90)
    ax.plot(data[:, 0], data[:, 1], "o-", ms=3, lw=0.8, label="transistors")
    ax.plot(data[:, 0], data[:, 2], "s--", ms=3, lw=0.8, label="model")
    ax.set_ylabel("fb - ref from settled (ps)")
    ax.set_xlabel("time (ns)")
    ax.legend(fontsize=7)
    return fig, (ax,)


def main(csv, png):
    notes, header, data = read(csv)
    fig, axes = lock(data) if header == LOCK else step(data)
    for ax in axes:
        ax.grid(alpha=0.3)
    title = "\n".join(textwrap.fill(note, 100) for note in notes) if notes else csv
    fig.suptitle(title, fontsize=7)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py CSV PNG")
    main(sys.argv[1], sys.argv[2])
