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
from model import sequencer

DOC = spicerun.ROOT / "doc"
REFERENCE_HZ = 50e6
NAMES = {"pfd": "detector", "cp": "pump", "vco": "ring"}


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


def commit_of(args, recorded=None):
    """The commit named on the command line, else the one the run recorded, else the checkout's."""
    return args.commit or recorded or spicerun.commit_label()


def extracted_blocks(deck, held=None):
    """The drawn blocks that a run's deck simulated from their extraction, by their function."""
    return [NAMES[cell] for cell in spicerun.extracted(Path(deck).read_text(), held)]


def listed(names):
    """Names joined as in a sentence."""
    if not names:
        return "no block"
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def header_values(path):
    """The 'name = value' lines of a table's header, as text."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("#"):
            break
        name, equals, value = line[1:].partition(" = ")
        if equals:
            found[name.strip()] = value.strip()
    return found


def lock(args):
    """Whole transistor acquisition at one corner and ratio, from release to past the logic's lock flag."""
    folder = Path(args.run or spicerun.ROOT / "build/runs/lock_plot")
    path = folder / "lock_flag.txt"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run benches/whole_bench.py with --until-lock-flag")
    header = header_values(path)
    table = np.loadtxt(path, ndmin=2)
    release, ratio = float(header["release_s"]), int(header["ratio"])
    time = (table[:, 0] - release) * 1e6
    blocks = extracted_blocks(folder / "whole.sp")
    windows = [tuple(int(value) for value in item.split(":")) for item in header.get("windows", "").split()]

    # Draw the four panels
    figure, axes = plt.subplots(4, 1, figsize=(7, 7.6), sharex=True, gridspec_kw={"height_ratios": [3, 3, 3, 1.3]})
    axes[0].plot(time, table[:, 1], linewidth=0.9, label="control voltage")
    axes[0].plot(time, table[:, 2], linewidth=0.9, label="C1")
    axes[0].set_ylabel("cycle mean (V)")
    axes[0].legend(fontsize=8)
    axes[1].plot(time, table[:, 3] / 1e6, linewidth=0.9)
    axes[1].axhline(ratio * REFERENCE_HZ / 1e6, color="grey", linewidth=0.6, linestyle="--")
    axes[1].set_ylabel("ring (MHz)")
    axes[2].plot(time, table[:, 4] * 1e9, ".-", markersize=2, linewidth=0.6)
    axes[2].set_ylabel("phase error (ns)")
    axes[3].step(time, table[:, 6], where="post", linewidth=1.0)
    axes[3].set_ylim(-0.2, 1.5)
    axes[3].set_yticks([0, 1])
    axes[3].set_ylabel("lock")

    # Mark the hold-off and the count windows, with each window's CNT_CLK count
    holdoff = sequencer.HOLDOFF_CYCLES / REFERENCE_HZ * 1e6
    axes[3].axvspan(time[0], time[0] + holdoff, color="grey", alpha=0.15, linewidth=0)
    for cycle, count in windows:
        if cycle < table.shape[0]:
            for axis in axes:
                axis.axvline(time[cycle], color="grey", linewidth=0.6, linestyle=":")
            axes[3].text(time[cycle] - 0.03, 1.15, f"{count}", fontsize=7, ha="right")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[3].set_xlabel(f"time from PRESET release (us); hold-off shaded, CNT_CLK count of each window (16 N = "
                       f"{16 * ratio})", fontsize=8)
    axes[3].set_xlim(time[0] - 0.05, time[-1])
    axes[0].set_title(f"Whole transistor loop from the preset state, {header['corner']}, N = {ratio}, "
                      f"band {header['band']}, pump code {header['pump_code']}", fontsize=9)
    figure.text(0.01, 0.005, f"benches/whole_bench.py --until-lock-flag, every block as transistors, "
                f"the {listed(blocks)} extracted\ncommit {commit_of(args, header.get('commit'))}", fontsize=7)
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    out = Path(args.out or DOC / "lock_tt_n10.png")
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out} from {path}")


def steps(args):
    """Control voltage and phase error of one settling deck run against time from release, with both steps."""
    from benches import settling
    folder = Path(args.run or spicerun.ROOT / "build/signoff/dobrix.sim.loop/spec/loop/tt_1v20_25c_ratio_10")
    vectors = spicerun.read_raw(folder / "settle/settle.raw")
    records = settling.responses(folder)
    title = (folder / "acquisition.txt").read_text().splitlines()[0].lstrip("# ")
    blocks = extracted_blocks(folder / "settle/settle.sp", settling.CORE_BLOCKS)
    release = records.header["release_s"]
    steps = [records.header["phase_step_s"], records.header["frequency_step_s"]]
    errors = np.vstack([records.acquisition,
                        records.phase_step + [steps[0], 0],
                        np.column_stack([records.frequency_step[:, 0] + steps[1], np.full(len(records.frequency_step), np.nan)])])
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.8), sharex=True)
    time = (vectors["time"] - release) * 1e6
    shown = time >= -0.2
    axes[0].plot(time[shown], vectors["v(xdut.vctrl)"][shown], linewidth=0.6, label="control voltage")
    axes[0].plot(time[shown], vectors["v(xdut.xlpf.c1)"][shown], linewidth=0.8, label="C1")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8)
    axes[0].set_title(f"{title[0].upper()}{title[1:]}\n{listed(blocks).capitalize()} extracted, the oscillator and "
                      "divider a fitted phase integrator", fontsize=8)
    axes[1].plot((errors[:, 0] - release) * 1e6, errors[:, 1] * 1e9, ".-", markersize=2, linewidth=0.6)
    axes[1].set_ylabel("phase error (ns)")
    axes[1].set_xlabel("time from preset release (us); 1 ns phase step and 1 % frequency step marked")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        for step in steps:
            axis.axvline((step - release) * 1e6, color="grey", linewidth=0.6, linestyle="--")
    axes[1].set_xlim(time[shown][0], time[-1])
    figure.text(0.01, 0.005, f"benches/loop_bench.py, its settling deck run; commit {commit_of(args)}", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    out = Path(args.out or DOC / "steps_tt_n10.png")
    figure.savefig(out, dpi=90)
    print(f"plots: wrote {out} from {folder}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["gmid", "lock", "steps"])
    parser.add_argument("--run", help="run folder (lock: build/runs/lock_plot, a whole bench run with "
                                      "--until-lock-flag; steps: the loop bench's signoff run at tt, N = 10)")
    parser.add_argument("--commit", help="the commit the run came from (default: the one the run recorded, else "
                                         "the checkout's)")
    parser.add_argument("--out", help="the plot's file (default: doc/lock_tt_n10.png or doc/steps_tt_n10.png)")
    args = parser.parse_args()
    {"gmid": gmid, "lock": lock, "steps": steps}[args.plot](args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
