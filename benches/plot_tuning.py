#!/usr/bin/env python3
"""Tuning curves from the osc bench's tuning.csv, one panel a corner.

    python3 benches/plot_tuning.py doc/plots/tuning.png "RUN" tt=DIR/tuning.csv ss=... ff=...

RUN names the run in the title (make tuning gives the commit it ran on).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
from osc_measure import read_table


def main(out, run, sources):
    fig, axes = plt.subplots(1, len(sources), figsize=(4.2 * len(sources), 4.2), sharey=True, squeeze=False)
    for ax, (name, path) in zip(axes[0], sources):
        vtune, freqs = read_table(path)
        vdd = vtune[-1]
        window = (vtune >= 0.41 * vdd) & (vtune <= 0.75 * vdd)
        for band, row in enumerate(freqs):
            colour = plt.cm.viridis(band / max(1, len(freqs) - 1))
            ax.plot(vtune, row / 1e9, color=colour, lw=0.6, ls=":")
            ax.plot(vtune[window], row[window] / 1e9, color=colour, lw=1.2, marker=".")
        ax.axhspan(3.0, 6.0, color="0.9", zorder=0)
        ax.axhline(12.0, color="r", lw=0.6)
        ax.axhline(1.0, color="r", lw=0.6)
        ax.set_title(f"{name}, vdd {vdd:.3f} V")
        ax.set_xlabel("vtune (V)")
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("clk_out frequency (GHz)")
    fig.suptitle(f"osc bench full sweep, {run}: schematic (transistors), bands 0 to 15, "
                 "solid inside the window; grey the output range, red the reach and floor limits",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    # 128 colours keep the curves apart and the file small
    from PIL import Image
    with Image.open(out) as image:
        small = image.convert("RGB").quantize(colors=128)
    small.save(out, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) < 4 or any("=" not in a for a in sys.argv[3:]):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], [tuple(a.split("=", 1)) for a in sys.argv[3:]])
