#!/usr/bin/env python3
"""The ring's merged extraction held against Magic's own on the oscillator bench.

Runs bands 0 and 7 over the control window on both netlists at one corner and prints each
frequency, their difference and each run's ngspice time.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from benches import ringdeck, spicerun

BANDS = (0, 7)
LIMIT_PCT = 0.5


def with_ring(cells, ring):
    """The netlist with its vco subcircuit replaced by the one in ring."""
    pattern = re.compile(r"(?ims)^\*[^\n]*\n(?:\*[^\n]*\n)*\.subckt\s+vco\s.*?^\.ends\b[^\n]*\n")
    if not pattern.search(cells):
        raise spicerun.SimulationError("no vco subcircuit with its title line in the netlist")
    return pattern.sub(lambda _: ring.rstrip("\n") + "\n", cells, count=1)


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt_1v20_25c")
    parser.add_argument("--folder", default=str(spicerun.ROOT / "build/runs/merge_hold"))
    args = parser.parse_args()
    os.environ["CORNER"] = args.corner
    _, vdd, header = spicerun.context()
    merged = spicerun.cells_netlist()
    magic = with_ring(merged, (spicerun.ROOT / "build/extracted/vco.spice").read_text())
    vctrl_values = ringdeck.window_points(vdd)

    # Run both netlists, one after the other
    found, seconds = {}, {}
    for name, cells in (("merged", merged), ("magic", magic)):
        devices = len(re.findall(r"(?im)^x\S*\s.*sg13_lv_[np]mos", cells.split(".subckt vco", 1)[1].split(".ends", 1)[0]))
        print(f"merge_hold: {args.corner}, ring {name}, {devices} transistors", flush=True)
        began = spicerun.cpu_seconds()
        found[name] = ringdeck.measure(Path(args.folder) / args.corner / name, vctrl_values, BANDS, header, cells, vdd,
                                        front=True)
        seconds[name] = spicerun.cpu_seconds() - began

    # Compare
    worst = 0.0
    print("band  vctrl (V)  merged (MHz)  Magic (MHz)  difference (%)")
    for band in BANDS:
        for vctrl, merged_hz, magic_hz in zip(vctrl_values, found["merged"][band], found["magic"][band]):
            difference = 100 * (merged_hz - magic_hz) / magic_hz
            worst = max(worst, abs(difference))
            print(f"{band:4d}  {vctrl:9.3f}  {merged_hz / 1e6:12.2f}  {magic_hz / 1e6:11.2f}  {difference:+14.3f}")
    print(f"worst_difference_pct = {worst:.3f}")
    print(f"cpu_s_merged = {seconds['merged']:.0f}")
    print(f"cpu_s_magic = {seconds['magic']:.0f}")
    if worst > LIMIT_PCT:
        print(f"merge_hold: the merged ring is {worst:.3f} % from Magic's, over {LIMIT_PCT} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
