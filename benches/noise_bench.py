#!/usr/bin/env python3
"""Jitter estimate at one corner"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from benches import lockmeas, ringdeck, spicerun
from benches.noise import estimate
from model import loopgain, loopmodel
from model.jitter import SOURCES, EstimateError


def lock_point(folder, header, cells, vdd, ratio):
    """Band nearest N x 50 MHz at mid-window, the control voltage that gives it, and Kvco there.

    The codes are stepped from the fastest until one falls below the target, since the band search
    brackets the target the same way."""
    target = ratio * loopgain.REFERENCE_HZ
    middle, period = {}, None
    for code in ringdeck.BANDS:
        middle |= ringdeck.measure(Path(folder) / "bands", [loopmodel.preset_level(vdd)], bands=[code], header=header,
                                    cells=cells, vdd=vdd, first_period=period)
        period = 1.25 / middle[code][0]
        if middle[code][0] < target:
            break
    band = min(middle, key=lambda code: abs(middle[code][0] - target))

    # Measure each point in its own transient, sized from the band's period at mid-window
    def sweep(points):
        return np.array([ringdeck.measure(Path(folder) / f"gain_{index}", [level], bands=[band], header=header,
                                           cells=cells, vdd=vdd, first_period=1 / middle[band][0])[band][0]
                         for index, level in enumerate(points)])

    around = [round(vdd / 2 - 0.06, 4), round(vdd / 2, 4), round(vdd / 2 + 0.06, 4)]
    row = sweep(around)
    if not row[0] <= target <= row[-1]:
        # Step further along the band when the target lies outside the first three points
        around = [round(value, 4) for value in np.linspace(0.35, vdd - 0.35, 5)]
        row = sweep(around)
    if not row[0] <= target <= row[-1]:
        raise EstimateError(f"band {band} does not reach {target / 1e6:.0f} MHz inside the window")
    vctrl = float(np.interp(target, row, around))
    slope = np.gradient(row, around)
    return band, vctrl, float(np.interp(vctrl, around, slope))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="a corner or crossing name, outside signoff")
    parser.add_argument("--ratio", type=int, default=10)
    parser.add_argument("--folder", help="run folder (default: build/runs/noise/CORNER)")
    parser.add_argument("--pump-ua", type=float, default=13.1)
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    corner, vdd, header = spicerun.context()
    cells = spicerun.cells_netlist()
    folder = Path(args.folder or spicerun.ROOT / f"build/runs/noise/{corner}")
    print(f"noise: {corner}, N = {args.ratio}, {spicerun.source(cells)}; an estimate from the ISF and .noise at frozen bias "
          "points, since ngspice has no periodic noise analysis", flush=True)
    try:
        band, vctrl, kvco = lock_point(folder, header, cells, vdd, args.ratio)
        print(f"noise: band {band}, {vctrl:.4f} V for {args.ratio * 50} MHz, Kvco {kvco / 1e6:.0f} MHz/V", flush=True)
        point = loopgain.OperatingPoint(ratio=args.ratio, kvco=kvco, pump_current=args.pump_ua * 1e-6,
                                        resistance=25e3, c1=18e-12, c2=0.45e-12, band=band, vctrl=vctrl)
        result = estimate(folder, header, cells, vdd, band, vctrl, point)
    except (spicerun.SimulationError, EstimateError, lockmeas.MeasurementError, ValueError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    ring = result["ring"]
    print("noise: the ring's bias lines, found as diodes that gate every stage: " + ", ".join(ring["bias_lines"]))
    print(f"isf_rms = {ring['isf_rms']:.4f}")
    print(f"isf_mean = {ring['isf_mean']:.5f}")
    print(f"free_ring_1mhz_dbc = {result['free_ring_1mhz_dbc']:.1f}")
    for name in SOURCES:
        print(f"jitter_{name.replace(' ', '_')}_ps = {result['parts_s'][name] * 1e12:.3f}")
    print(f"jitter_ps = {result['jitter_s'] * 1e12:.3f}")
    print(f"estimate_cpu_s = {result['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
