"""Plots for doc/."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from benches import spicerun

DOC = spicerun.ROOT / "doc"


def gmid(args):
    """gm/ID against current density for both devices at every swept length, typical corner."""
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, kind in zip(axes, ("nmos", "pmos")):
        with open(spicerun.ROOT / f"build/gmid/tt_1v20_25c_{kind}.csv") as handle:
            rows = list(csv.DictReader(handle))
        for length in sorted({float(row["length_um"]) for row in rows}):
            chosen = [row for row in rows if float(row["length_um"]) == length]
            axis.semilogx([float(row["id_per_um"]) for row in chosen], [float(row["gm_id"]) for row in chosen],
                          label=f"L = {length:g} um")
        axis.set_title(f"sg13_lv_{kind}, tt, 1.2 V, 25 C, VDS = 0.6 V")
        axis.set_xlabel("ID / W (A/um)")
        axis.set_xlim(1e-9, 1e-3)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gm / ID (1/V)")
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    out = DOC / "gmid.png"
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out} from build/gmid (reports/gmid.py)")


def lock(args):
    """Control voltage and phase error of one settling deck run against time from release, with both steps."""
    from benches import settling
    folder = Path(args.run)
    vectors = spicerun.read_raw(folder / "settle/settle.raw")
    records = settling.responses(folder)
    title = (folder / "settle/settle.sp").read_text().splitlines()[0].lstrip("* ")
    release = records.header["release_s"]
    steps = [records.header["phase_step_s"], records.header["frequency_step_s"]]
    errors = np.vstack([records.acquisition,
                        records.phase_step + [steps[0], 0],
                        np.column_stack([records.frequency_step[:, 0] + steps[1], np.full(len(records.frequency_step), np.nan)])])
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    time = (vectors["time"] - release) * 1e6
    shown = time >= -0.2
    axes[0].plot(time[shown], vectors["v(xdut.vctrl)"][shown], linewidth=0.6, label="control voltage")
    axes[0].plot(time[shown], vectors["v(xdut.xlpf.c1)"][shown], linewidth=0.8, label="C1")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8)
    axes[0].set_title(f"{title}, {args.corner}, schematic; oscillator and divider: fitted phase integrator",
                      fontsize=8)
    axes[1].plot((errors[:, 0] - release) * 1e6, errors[:, 1] * 1e9, ".-", markersize=2, linewidth=0.6)
    axes[1].set_ylabel("phase error (ns)")
    axes[1].set_xlabel("time from preset release (us); 1 ns phase step and 1 % frequency step marked")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        for step in steps:
            axis.axvline((step - release) * 1e6, color="grey", linewidth=0.6, linestyle="--")
    axes[1].set_xlim(time[shown][0], time[-1])
    figure.tight_layout()
    out = Path(args.out or DOC / "lock_tt_n10.png")
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out} from {folder}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["gmid", "lock"])
    parser.add_argument("--corner", default="tt_1v20_25c", help="the run's corner, for the title")
    parser.add_argument("--run", default=str(spicerun.ROOT / "build/signoff/dobrix.sim.loop/spec/loop/tt_1v20_25c_ratio_10"))
    parser.add_argument("--out", help="the lock plot's file (default: doc/lock_tt_n10.png)")
    args = parser.parse_args()
    {"gmid": gmid, "lock": lock}[args.plot](args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
