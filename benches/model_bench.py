"""Model bench"""

import argparse
import os
import sys
import time
from pathlib import Path

from benches import blockmeas, lockmeas, noise, spicerun
from model import loopgain, loopmodel, sequencer

JITTER_CORNER = "tt_1v20_25c"
JITTER_RATIO = 10


def held_current(blocks, code, vctrl):
    """Mean of the pump's up and down currents held DC at a control voltage."""
    return float((blocks.up(code, vctrl) + blocks.down(code, vctrl)) / 2)


def operating_points(blocks, points, ratio, code, delay, gain_ratio):
    """A linear operating point for each band that holds N x 50 MHz in the window. The pump's gain at each is its
    held current there times gain_ratio, the ratio of the gain in lock to the held current where that was read."""
    found = []
    for band, vctrl, kvco in points:
        current = held_current(blocks, code, vctrl) * gain_ratio
        found.append(loopgain.OperatingPoint(ratio=ratio, kvco=kvco, pump_current=current,
                                             resistance=blocks.resistance, c1=blocks.c1, c2=blocks.c2,
                                             delay=delay, band=band, vctrl=vctrl))
    return found


def gain_point(points):
    """The operating point at which the pump's gain in lock is read: the middle one by control voltage."""
    return sorted(points, key=lambda point: point[1])[(len(points) - 1) // 2]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner or crossing, outside signoff")
    parser.add_argument("--ratio", type=int, help="8, 10 or 12 (default: $SIGNOFF_RATIO)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/runs/model/CORNER_N)")
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    # signoff may write the ratio as 8.0 beside another condition
    ratio = args.ratio or int(float(os.environ.get("SIGNOFF_RATIO", "10")))
    if ratio not in loopmodel.PUMP_RESET:
        print(f"model: ratio {ratio} is not 8, 10 or 12", file=sys.stderr)
        return 2
    corner, vdd, header = spicerun.context()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/runs/model/{corner}_{ratio}")
    folder.mkdir(parents=True, exist_ok=True)
    cells = spicerun.cells_netlist()
    started = time.perf_counter()
    print(f"model: corner {corner}, N = {ratio}; blocks simulated from {spicerun.source(cells)} at this "
          "corner, figures from the model fitted to them", flush=True)

    # Measure the blocks
    blocks, points, detector_delay = blockmeas.measure_blocks(folder / "blocks", header, cells, vdd, ratio,
                                                              log=lambda line: print(f"model: {line}", flush=True))
    if not points:
        raise lockmeas.MeasurementError(f"no band holds {ratio * 50} MHz inside the window")
    code = loopmodel.PUMP_RESET[ratio]
    delay = detector_delay + blocks.divider_delay

    # Read the pump's gain in lock: the slope of its net charge per cycle against the offset at the detector,
    # at the lock point, with the control node held at an operating point's lock voltage
    band, vctrl, _ = gain_point(points)
    balance, gain, delays, charges = blockmeas.measure_pump_gain(folder / "charge", header, cells, vdd, vctrl,
                                                                 code=code)
    held = held_current(blocks, code, vctrl)
    print(f"model: pump gain in lock at band {band}, {vctrl:.3f} V: net charge per cycle "
          + ", ".join(f"{charge * 1e15:.2f}" for charge in charges) + " fC with FB "
          + ", ".join(f"{delay * 1e12:.1f}" for delay in delays) + f" ps behind the reference at the detector; "
          f"zero at {balance * 1e12:.1f} ps, slope {gain * 1e6:.2f} uA against {held * 1e6:.2f} uA held DC "
          f"({gain / held:.3f} times)", flush=True)

    # Judge every operating point
    worst = None
    print(f"model: pump code {code}, loop delay {delay * 1e12:.0f} ps beside half a reference period")
    print("model: band, control voltage (V), Kvco (MHz/V), Kvco/f (1/V), Icp (uA), f_c (MHz), margin (deg), "
          "bandwidth (MHz)")
    points_found = operating_points(blocks, points, ratio, code, delay, gain / held)
    used = next(point.pump_current for point in points_found if point.band == band)
    print(f"pump_gain_error_pct = {100 * (used / gain - 1):.3f}")
    for point in points_found:
        found = loopgain.summary(point)
        print(f"model: {point.band} {point.vctrl:.3f} {point.kvco / 1e6:.1f} "
              f"{point.kvco / (ratio * loopmodel.REFERENCE_HZ):.3f} {point.pump_current * 1e6:.2f} "
              f"{found['crossover_hz'] / 1e6:.3f} {found['pm_deg']:.1f} {found['bw_hz'] / 1e6:.3f}")
        print(f"bw_mhz = {found['bw_hz'] / 1e6:.4f}")
        worst = found["pm_deg"] if worst is None else min(worst, found["pm_deg"])
    print(f"pm_deg = {worst:.3f}")

    # Start cold through the logic's own sequence
    start = sequencer.cold_lock(blocks, ratio)
    trials = ", ".join(f"{trial.code}: {trial.count}" for trial in start.trials)
    print(f"model: cold start tried codes {trials} (counts against {8 * ratio}), held band {start.band}")
    if start.lock_time is None:
        cycles = sequencer.DEFAULT_MAX_CYCLES
        print(f"model: cold start not locked after {cycles} reference cycles; the figure below is a lower bound")
        print(f"lock_time_us = {cycles * 0.02:.3f}")
    else:
        print(f"lock_time_us = {start.lock_time * 1e6:.3f}")

    # Estimate the jitter at the band the search holds, at typical and 500 MHz only
    if corner == JITTER_CORNER and ratio == JITTER_RATIO:
        held = [point for point in points_found if point.band == start.band]
        if not held:
            raise lockmeas.MeasurementError(f"the search holds band {start.band}, which does not reach "
                                            f"{ratio * 50} MHz inside the window")
        print("model: jitter is an estimate from the impulse sensitivity function and .noise at frozen bias "
              f"points of {spicerun.source(cells)}; ngspice has no periodic noise analysis", flush=True)
        found = noise.estimate(folder / "noise", header, cells, vdd, held[0].band, held[0].vctrl, held[0])
        for name, value in found["parts_s"].items():
            print(f"model: jitter from {name} {value * 1e12:.2f} ps")
        print(f"model: free ring {found['free_ring_1mhz_dbc']:.1f} dBc/Hz at 1 MHz")
        print("model: the ring's bias lines, found as diodes that gate every stage: "
              + ", ".join(found["ring"]["bias_lines"]), flush=True)
        print(f"jitter_ps = {found['jitter_s'] * 1e12:.3f}")

    print(f"run_minutes = {(time.perf_counter() - started) / 60:.2f}")
    print(f"simulator_cpu_minutes = {spicerun.cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, lockmeas.MeasurementError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
