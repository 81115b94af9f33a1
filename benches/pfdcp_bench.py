"""Detector and pump bench"""

import argparse
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import lockmeas, settling, spicerun

REFERENCE_PERIOD = 20e-9
FIRST_EDGE = 20e-9
EDGE = 125e-12
CODES = (0, 1, 2, 3)
WINDOW_MARGIN = 0.35
# Offsets wanted at the detector inputs, feedback late positive. The outer two
# give the nominal gain, the inner ones the balance point and the dead zone.
OFFSETS_PS = (-200, -40, 0, 40, 200)
# Feedback path (the divider's output stage, 15 fF) less reference path at typical
PATH_SKEW_PS = 40
# Cycles from the operating point before the first measured one
SETTLE_FIRST = 2
# Charge window around each reference edge, clear of both edges' activity
WINDOW_BEFORE = 5e-9
WINDOW_AFTER = 15e-9
MAX_STEP = 2e-9
# 1e-4 keeps each cycle's charge within 0.04 fC of a 1e-5 run; at 3e-4 the slow
# corner's cycles jump between solutions 0.2 fC apart
RELTOL = 1e-4
SENSE_FARAD = 1e-12
NO_BALANCE_PS = 10000.0


@dataclass
class Balance:
    zero: float | None      # offset of zero net charge (s), None when the charge never balances
    gain: float             # nominal charge gain (A): mean slope of the two outer intervals
    dead_zone: float        # width of the intervals whose slope is under half the nominal gain (s)
    reason: str = ""


def control_levels(vdd):
    return {"low": WINDOW_MARGIN, "mid": vdd / 2, "high": vdd - WINDOW_MARGIN}


def setting_schedule(name, level, code, offsets_ps=OFFSETS_PS):
    """One run's rows, a row a reference cycle: (control label, control voltage, code, wanted offset in s, measured).

    Each run holds one code at one control voltage from its operating point, with the disabled groups
    settled as a locked loop holds them. A change of code within a run kicks the bias lines through the
    enables' wiring, and the charge takes a few hundred ns to settle.
    """
    rows = [(name, level, code, offsets_ps[0] * 1e-12, False)] * SETTLE_FIRST
    return rows + [(name, level, code, offset * 1e-12, True) for offset in offsets_ps]


def schedule(vdd, offsets_ps=OFFSETS_PS):
    """Every run's rows in turn, one run for each control voltage and code."""
    rows = []
    for name, level in control_levels(vdd).items():
        for code in CODES:
            rows += setting_schedule(name, level, code, offsets_ps)
    return rows


def pwl(points):
    return "pwl(" + " ".join(f"{at:.6e} {value:.6g}" for at, value in points) + ")"


def deck(header, cells, vdd, rows, raw):
    """Reference buffer, divider output stage, detector, pump and bias for one setting's rows, the pump held at
    the control voltage."""
    _, level, code = rows[0][:3]
    if any(row[1:3] != (level, code) for row in rows):
        raise ValueError("a deck holds one control voltage and one code")
    feedback = [(0, 0)]
    for index, (*_, offset, _) in enumerate(rows):
        start = FIRST_EDGE + index * REFERENCE_PERIOD
        rise = start + offset - PATH_SKEW_PS * 1e-12
        fall = start + REFERENCE_PERIOD / 2
        feedback += [(rise, 0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)]
    stop = FIRST_EDGE + len(rows) * REFERENCE_PERIOD
    lines = ["* detector and pump bench", header, cells, settling.FB_STAGE.read_text(),
             "vdd vdd 0 {vdd}",
             "ven en 0 {vdd}",
             "vpreset preset 0 0",
             f"vicp0 icp0 0 {(code & 1) * vdd:.6g}",
             f"vicp1 icp1 0 {(code >> 1) * vdd:.6g}",
             "",
             "* reference: 100 ps edges (10 to 90 %) through 50 ohm into the buffer",
             f"vref ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.4e} {EDGE:.4e} "
             f"{REFERENCE_PERIOD / 2 - EDGE:.6e} {REFERENCE_PERIOD:.6e})",
             "rref ref_source ref_in 50",
             "xrefbuf vdd 0 ref_in ref ref_clk vdd refbuf",
             "clogic_ref ref_clk 0 10f",
             "",
             "* feedback: the same edges, stepped in offset, into the divider's output stage",
             f"vfb fb_source 0 {pwl(feedback)}",
             "rfb fb_source fbq 50",
             "xfb fbq fb vdd 0 fb_stage",
             "",
             "* detector, its slip detector, pump and bias",
             "xpfd vdd 0 ref fb up upb dn dnb pfd",
             "xslip vdd 0 ref fb upb dnb slip_up slip_dn slipdet",
             "clogic_slip_up slip_up 0 10f",
             "clogic_slip_dn slip_dn 0 10f",
             "xcp vdd 0 up upb dn dnb icp0 icp1 preset iref out cp",
             "xbias vdd 0 en iref bias",
             "",
             "* control node held at the control voltage",
             f"vout out 0 {level:.6g}",
             "",
             "* running charge through vout, on 1 pF",
             "* Sum it in the simulator: integrating the saved current afterwards is",
             "* wrong by up to 0.1 fC a cycle, because the steps after each source",
             "* corner are backward Euler. Start it at zero, or the operating point",
             "* puts the leakage through rsense and the sum misses it.",
             "fsense 0 charge vout 1",
             "csense charge 0 1p",
             "rsense charge 0 1e15",
             ".ic v(charge)=0",
             "* Both flops start in reset: they hold either state with both inputs low, and a flop",
             "* fired at the operating point drives its legs for the whole first cycle",
             f".ic v(xpfd.yu)={vdd} v(xpfd.yd)={vdd}",
             "",
             "* wire loads of the top level",
             "cw_ref ref 0 5f", "cw_fb fb 0 15f", "cw_up up 0 2f", "cw_upb upb 0 2f",
             "cw_dn dn 0 2f", "cw_dnb dnb 0 2f", "cw_iref iref 0 5f",
             "",
             "* 1e12 ohm from every node to ground, 1 pA at 1 V: without it the operating",
             "* point at ss, 1.14 V, -40 C and the low control voltage does not converge",
             f".option method=trap reltol={RELTOL:g} rshunt=1e12",
             ".save time v(charge) v(ref) v(fb)",
             f".tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
             ".control", "set filetype=binary", "run", "rusage all", f"write {raw} time v(charge) v(ref) v(fb)", ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def cycle_charges(time_axis, charge, starts):
    """Net charge in each window [start - WINDOW_BEFORE, start + WINDOW_AFTER], from the running total."""
    time_axis, charge = np.asarray(time_axis, float), np.asarray(charge, float)
    starts = np.asarray(starts, float)
    if time_axis.ndim != 1 or time_axis.shape != charge.shape or time_axis.size < 2:
        raise lockmeas.MeasurementError(f"time and charge differ in shape or are empty: {time_axis.shape}, {charge.shape}")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(charge))):
        raise lockmeas.MeasurementError("the running charge holds a value that is not finite")
    if np.any(np.diff(time_axis) <= 0):
        raise lockmeas.MeasurementError("time does not rise strictly")
    if starts.size == 0:
        raise lockmeas.MeasurementError("no charge windows")
    low, high = starts - WINDOW_BEFORE, starts + WINDOW_AFTER
    if low.min() < time_axis[0] or high.max() > time_axis[-1]:
        raise lockmeas.MeasurementError(f"a charge window lies outside the run ({time_axis[0]:.4g} to {time_axis[-1]:.4g} s)")
    return np.interp(high, time_axis, charge) - np.interp(low, time_axis, charge)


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
    for name in ("time", "v(ref)", "v(fb)", "v(charge)"):
        if name not in vectors:
            raise lockmeas.MeasurementError(f"the run holds no vector {name}")
    time_axis = vectors["time"]
    reference = lockmeas.rising_edges(time_axis, vectors["v(ref)"], vdd / 2)
    feedback = lockmeas.rising_edges(time_axis, vectors["v(fb)"], vdd / 2)
    if reference.size != len(rows):
        raise lockmeas.MeasurementError(f"{reference.size} reference edges at the detector for {len(rows)} cycles")
    edges, offsets = lockmeas.phase_errors(reference, feedback, REFERENCE_PERIOD)
    if edges.size != len(rows):
        raise lockmeas.MeasurementError(f"{edges.size} of {len(rows)} reference edges have a feedback edge")
    starts = FIRST_EDGE + np.arange(len(rows)) * REFERENCE_PERIOD
    charges = cycle_charges(time_axis, vectors["v(charge)"] * SENSE_FARAD, starts)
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

    # Step the offset at every code and control voltage, one transient each
    print(f"pfdcp: {len(schedule(vdd))} reference cycles in {len(control_levels(vdd)) * len(CODES)} runs, offsets "
          f"{', '.join(map(str, OFFSETS_PS))} ps at each code and control voltage", flush=True)
    results, table = {}, []
    for name, level in control_levels(vdd).items():
        for code in CODES:
            rows, run = setting_schedule(name, level, code), f"pfdcp_{name}_{code:02b}"
            spicerun.run(deck(header, cells, vdd, rows, f"{run}.raw"), folder, run)
            found, offsets, charges = measure(spicerun.read_raw(folder / f"{run}.raw"), rows, vdd)
            results.update(found)
            table += [(row[1], row[2], offset, charge) for row, offset, charge in zip(rows, offsets, charges)]
            (folder / f"{run}.raw").unlink()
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
