"""Detector and pump bench"""

import argparse
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import lockmeas, spicerun
from benches.pumpcharge import deck, offsets_and_charges, setting_schedule, settings_deck

CODES = (0, 1, 2, 3)
WINDOW_MARGIN = 0.35
# Offsets wanted at the detector inputs, feedback late positive. The outer two
# give the nominal gain, the inner ones the balance point and the dead zone.
OFFSETS_PS = (-200, -40, 0, 40, 200)
NO_BALANCE_PS = 10000.0


@dataclass
class Balance:
    zero: float | None      # offset of zero net charge (s), None when the charge never balances
    gain: float             # nominal charge gain (A): mean slope of the two outer intervals
    dead_zone: float        # width of the intervals whose slope is under half the nominal gain (s)
    reason: str = ""


def control_levels(vdd):
    return {"low": WINDOW_MARGIN, "mid": vdd / 2, "high": vdd - WINDOW_MARGIN}


def setting_runs(vdd, offsets_ps=OFFSETS_PS):
    """(rows, raw file) of each run, one run for each control voltage and code."""
    return [(setting_schedule(name, level, code, offsets_ps), f"pfdcp_{name}_{code:02b}.raw")
            for name, level in control_levels(vdd).items() for code in CODES]


def schedule(vdd, offsets_ps=OFFSETS_PS):
    """Every run's rows in turn."""
    return [row for rows, _ in setting_runs(vdd, offsets_ps) for row in rows]


def balance(offsets, charges):
    """Balance point and dead zone of one setting from its net charge per cycle against input offset."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.ndim != 1 or offsets.shape != charges.shape:
        raise lockmeas.MeasurementError(f"offsets and charges differ in shape: {offsets.shape} and {charges.shape}")
    if offsets.size < 4:
        raise lockmeas.MeasurementError(f"{offsets.size} offsets, fewer than the 4 that a balance needs")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise lockmeas.MeasurementError("an offset or a charge is not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise lockmeas.MeasurementError("two cycles have the same offset")
    widths = np.diff(offsets)
    slopes = np.diff(charges) / widths
    gain = float(slopes[0] + slopes[-1]) / 2
    if gain <= 0:
        return Balance(None, gain, float("nan"), "the net charge does not grow with the offset")
    dead_zone = float(np.sum(widths[slopes < gain / 2]))

    # A loop settles where the charge rises through zero; take the farthest such point
    rising = np.nonzero((charges[:-1] < 0) & (charges[1:] >= 0))[0]
    if rising.size == 0:
        side = "positive" if charges.min() >= 0 else "negative" if charges.max() < 0 else "falling through zero"
        return Balance(None, gain, dead_zone, f"the net charge stays {side} from "
                                              f"{offsets[0] * 1e12:.0f} to {offsets[-1] * 1e12:.0f} ps")
    zeros = offsets[rising] - charges[rising] / slopes[rising]
    return Balance(float(zeros[np.argmax(np.abs(zeros))]), gain, dead_zone)


def phase_error(balances):
    """|zero| plus half the dead zone, worst over the settings; None when any setting has no balance."""
    if not balances:
        raise lockmeas.MeasurementError("no settings to judge")
    if any(item.zero is None for item in balances):
        return None
    return max(abs(item.zero) + item.dead_zone / 2 for item in balances)


def measure(vectors, rows, vdd):
    """Each setting's Balance, keyed by (control label, code), and every cycle's offset and charge."""
    offsets, charges = offsets_and_charges(vectors, rows, vdd)
    results = {}
    for key in sorted({(row[0], row[2]) for row in rows}):
        picked = [index for index, row in enumerate(rows) if (row[0], row[2]) == key and row[4]]
        results[key] = balance(offsets[picked], charges[picked])
    return results, offsets, charges


def report(results):
    """The bench's output lines: each setting's parts, then spe_ps."""
    lines = []
    for (name, code), item in results.items():
        setting = f"code{code:02b}_{name}"
        lines.append(f"gain_ua_{setting} = {item.gain * 1e6:.3f}")
        if item.zero is None:
            lines.append(f"pfdcp: code {code:02b}, control {name}: no balance point, {item.reason}")
            continue
        lines.append(f"zero_offset_ps_{setting} = {item.zero * 1e12:.2f}")
        lines.append(f"dead_zone_ps_{setting} = {item.dead_zone * 1e12:.1f}")
    worst = phase_error(list(results.values()))
    if worst is None:
        lines.append(f"pfdcp: the charge does not balance at every setting, so spe_ps is {NO_BALANCE_PS:.0f}")
        lines.append(f"spe_ps = {NO_BALANCE_PS:.0f}")
    else:
        lines.append(f"spe_ps = {worst * 1e12:.2f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner or crossing, outside signoff")
    parser.add_argument("--seed", type=int, help="mismatch sample, outside signoff")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/runs/pfdcp/CORNER)")
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    corner, vdd, header = spicerun.context()
    seed = os.environ.get("SIGNOFF_SEED")
    if args.seed and not os.environ.get("SIGNOFF_HEADER"):
        header, seed = spicerun.corner_header(corner, args.seed), str(args.seed)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/runs/pfdcp/{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    # The detector and pump's own configuration gives only them; the rest of the deck is schematic
    cells = spicerun.cells_netlist(schematics=("refbuf", "bias", "slipdet"))
    print(f"pfdcp: corner {corner}{f', seed {seed}' if seed else ''}, figures from {spicerun.source(cells)} "
          "(reference buffer, a copy of the divider's output stage, detector, slip detector, pump and bias as "
          "transistors)", flush=True)
    started = time.perf_counter()

    # Step the offset at every code and control voltage, one transient each, all in one simulator process
    runs = setting_runs(vdd)
    print(f"pfdcp: {len(schedule(vdd))} reference cycles in {len(runs)} runs of one ngspice process, offsets "
          f"{', '.join(map(str, OFFSETS_PS))} ps at each code and control voltage", flush=True)
    for _, raw in runs:
        (folder / raw).unlink(missing_ok=True)
    spicerun.run(settings_deck(header, cells, vdd, runs), folder, "pfdcp")

    # Measure each run's cycles
    results, table = {}, []
    for rows, raw in runs:
        if not (folder / raw).exists():
            raise spicerun.SimulationError(f"{folder}/pfdcp.sp wrote no {raw}; see pfdcp.log")
        found, offsets, charges = measure(spicerun.read_raw(folder / raw), rows, vdd)
        results.update(found)
        table += [(row[1], row[2], offset, charge) for row, offset, charge in zip(rows, offsets, charges)]
        (folder / raw).unlink()
    np.savetxt(folder / "cycles.txt", np.array(table), header="vctrl_v code offset_s charge_c")

    # Print each setting, the cost and the worst
    lines = report(dict(sorted(results.items())))
    used = spicerun.cpu_seconds()
    print("\n".join(lines[:-1]))
    print(f"run_minutes = {(time.perf_counter() - started) / 60:.2f}")
    print(f"simulator_cpu_minutes = {used / 60:.2f}")
    print(lines[-1])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, lockmeas.MeasurementError) as error:
        print(f"pfdcp: {error}", file=sys.stderr)
        sys.exit(1)
