#!/usr/bin/env python3
"""Oscillator tuning curves at three corners

Generates doc/tuning_curves.png from the tuning tables (tuning.txt) that the
oscillator bench writes into its run folders, for example after

    python -m benches.vco_bench --corner tt_1v20_25c --folder build/runs/vco/tt_1v20_25c

and the same for ss_1v14_125c and ff_1v26_m40c (make tuning runs all three
and then this script). It also prints the local Kvco/f range over every band
and corner at the points where a band gives 400, 500 or 600 MHz.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from benches import ringdeck, spicerun

ROOT = Path(__file__).resolve().parent.parent


def load(folders):
    """[(title, control voltages, {band: frequencies})] from each folder's tuning.txt."""
    found = []
    for folder in folders:
        path = Path(folder) / "tuning.txt"
        title, vctrl, table = ringdeck.read_table(path)
        print(f"tuning_plot: {path}: {title}, {len(table)} bands", flush=True)
        found.append((title, vctrl, table))
    return found


def gain_range(tables):
    """Least and largest local Kvco/f at 400, 500 and 600 MHz over every table, and where they fall."""
    gains = []
    for title, vctrl, table in tables:
        gains += [(gain, title, band, target) for band, target, gain in ringdeck.local_gains(table, vctrl)]
    if not gains:
        raise ValueError("no band gives 400, 500 or 600 MHz in any table")
    return min(gains), max(gains)


def plot(tables, out, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(tables), figsize=(3.0 * len(tables) + 0.8, 3.0), sharey=True, dpi=100)
    axes = np.atleast_1d(axes)
    colours = plt.get_cmap("viridis")
    for axis, (title, vctrl, table) in zip(axes, tables):
        axis.axhspan(400, 600, color="0.92", zorder=0)
        for band in sorted(table):
            axis.plot(vctrl, table[band] / 1e6, marker="o", markersize=2.5, linewidth=1.2,
                      color=colours(band / max(1, max(table))), label=f"{band}")
        axis.set_title(title.split(",")[0], fontsize=9)
        axis.set_yscale("log")
        axis.set_xlabel("VCTRL (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    # Draw the frequency axis in log, so that evenly spaced bands look even
    ticks = [200, 300, 400, 500, 600, 800, 1000, 1400]
    axes[0].set_yticks(ticks, [str(tick) for tick in ticks])
    axes[0].minorticks_off()
    axes[0].set_ylabel("frequency (MHz)", fontsize=8)
    axes[-1].legend(title="BAND", fontsize=7, title_fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.text(0.01, 0.01, source, fontsize=6, ha="left", va="bottom")
    figure.savefig(out, dpi=100)
    plt.close(figure)
    print(f"tuning_plot: wrote {out} ({Path(out).stat().st_size / 1024:.0f} kB)")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folders", nargs="+", help="run folders holding tuning.txt, one a corner")
    parser.add_argument("--out", default=str(ROOT / "doc/tuning_curves.png"))
    parser.add_argument("--note", help="the run named under the plot (default: the oscillator bench on this "
                                      "checkout's commit)")
    args = parser.parse_args()
    try:
        tables = load(args.folders)
        low, high = gain_range(tables)
    except (OSError, ValueError) as error:
        print(f"tuning_plot: {error}", file=sys.stderr)
        return 1

    # Print the gain range over the corners, then draw the curves
    for label, (gain, title, band, target) in (("least", low), ("largest", high)):
        print(f"tuning_plot: {label} Kvco/f {gain:.3f} /V, band {band} at {target / 1e6:.0f} MHz, {title}")
    print(f"kvco_over_f_range = {high[0] / low[0]:.3f}")
    plot(tables, args.out, args.note or f"oscillator bench, commit {spicerun.commit_label()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
