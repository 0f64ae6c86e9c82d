"""Lock transient plot from the loop bench's lock.csv: python3 benches/plot_lock.py CSV PNG"""

import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read(path):
    with open(path) as f:
        lines = f.read().splitlines()
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = [line for line in lines if line and not line.startswith("#")]
    if len(rows) < 3 or rows[0].split(",") != ["time_ns", "vtune_v", "phase_error_ps"]:
        raise ValueError(f"{path}: not a lock transient")
    data = np.array([[float(x) for x in row.split(",")] for row in rows[1:]])
    return notes, data


def main(csv, png):
    notes, data = read(csv)
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    top.plot(data[:, 0], data[:, 2], ".-", ms=2, lw=0.8)
    top.axhline(40, color="gray", lw=0.6, ls="--")
    top.axhline(-40, color="gray", lw=0.6, ls="--")
    top.set_ylabel("fb - ref (ps)")
    top.set_ylim(max(-1000, data[:, 2].min() * 1.1), min(1000, data[:, 2].max() * 1.1))
    bottom.plot(data[:, 0], data[:, 1] * 1e3, lw=0.8)
    bottom.set_ylabel("vtune (mV)")
    bottom.set_xlabel("time (ns)")
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    title = "\n".join(textwrap.fill(note, 100) for note in notes) if notes else "lock transient"
    fig.suptitle(title, fontsize=7)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py CSV PNG")
    main(sys.argv[1], sys.argv[2])
