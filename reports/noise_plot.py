"""Phase-noise plot

Generates doc/phase_noise.png from the spectra that noise.estimate saves in
its run folder (phase_noise.txt and noise_summary.json).
"""

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import spicerun
from model import jitter

CORNER_NAMES = {"tt": "typical", "ss": "slow", "ff": "fast"}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=str(spicerun.ROOT / "build/runs/noise/tt_1v20_25c"),
                        help="a folder where noise.estimate ran")
    parser.add_argument("--out", default=str(spicerun.ROOT / "doc/phase_noise.png"))
    parser.add_argument("--note", help="the run named under the plot (default: the jitter estimate on this "
                                      "checkout's commit)")
    args = parser.parse_args()
    folder = Path(args.run)
    try:
        table = np.loadtxt(folder / "phase_noise.txt", ndmin=2)
        summary = json.loads((folder / "noise_summary.json").read_text())
    except (OSError, ValueError) as error:
        print(f"noise_plot: {error}", file=sys.stderr)
        return 1
    names = ["free ring", *jitter.SOURCES]
    if table.shape[1] != len(names) + 1 or not np.all(np.isfinite(table)) or np.any(table[:, 1:] < 0):
        print(f"noise_plot: {folder / 'phase_noise.txt'} is not a table of {len(names)} spectra", file=sys.stderr)
        return 1
    frequency = table[:, 0]
    spectra = dict(zip(names, table[:, 1:].T))

    # Plot each source's single-sideband phase noise at the output, and their sum
    figure, axis = plt.subplots(figsize=(7, 4.2))
    floor = 1e-30
    for name in jitter.SOURCES:
        part = summary["parts_ps"][name]
        axis.semilogx(frequency, 10 * np.log10(np.maximum(spectra[name], floor) / 2), linewidth=1,
                      label=f"{name}, {part:.2f} ps")
    total = sum(spectra[name] for name in jitter.SOURCES)
    axis.semilogx(frequency, 10 * np.log10(total / 2), color="black", linewidth=3, alpha=0.35, zorder=1,
                  label=f"total, {summary['jitter_ps']:.2f} ps rms")
    axis.semilogx(frequency, 10 * np.log10(spectra["free ring"] / 2), color="grey", linestyle="--", linewidth=1,
                  label=f"free ring ({summary['free_ring_1mhz_dbc']:.1f} dBc/Hz at 1 MHz)")

    # Shade outside the integration band
    low, high = jitter.BAND_HZ
    axis.axvspan(frequency[0], low, color="grey", alpha=0.15, linewidth=0)
    axis.axvspan(high, frequency[-1], color="grey", alpha=0.15, linewidth=0)
    axis.set_xlim(frequency[0], frequency[-1])
    level = 10 * np.log10(total / 2)
    axis.set_ylim(math.floor(level.min() / 10) * 10 - 20, math.ceil(level.max() / 10) * 10 + 10)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) at CLK_OUT (dBc/Hz)")
    corner = summary.get("corner", "")
    kind = CORNER_NAMES.get(corner[:2], corner)
    axis.set_title(f"Phase noise at {summary['ratio'] * 50} MHz, {kind} ({corner}), N = {summary['ratio']}, "
                   f"band {summary['band']}, estimate", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, args.note or f"jitter estimate, commit {spicerun.commit_label()}", fontsize=6,
                ha="left", va="bottom")
    figure.savefig(args.out, dpi=90)
    print(f"noise_plot: wrote {args.out} from {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
