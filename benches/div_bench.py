"""Divider bench"""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import lockmeas, spicerun

# (NSEL0, NSEL1) of each ratio
RATIOS = {8: (0, 0), 10: (1, 0), 12: (0, 1)}
COUNTER_RATIO = 4

# Search bounds and stop, in MHz
LOW_MHZ = 500.0
HIGH_MHZ = 2500.0
MAX_RUNS = 7
BRACKET = 0.02

# Each run in input cycles: start-up after the supply ramp, then the checked window
RAMP = 2e-9
START_CYCLES = 24
CHECK_CYCLES = 96
STEPS_PER_CYCLE = 50

# A period may miss its count by this much of an input period, and a clock
# must come within this fraction of the supply of each rail
PERIOD_TOLERANCE = 0.25
RAIL_MARGIN = 0.1

# Loads as in the top level (analog/dobrix.spice)
RING_WIRE = 15e-15
FB_WIRE = 15e-15
LOGIC_INPUT = 10e-15
# Charge over one edge into the extracted detector with the schematic slip
# detector on FB, beside REF at the same phase: 12.6 to 12.8 fF over the
# three corners. The largest is taken everywhere.
DETECTOR_INPUT = 12.8e-15
# The output buffer's input, outbuf_check's cin_ff at typical
BUFFER_INPUT = 1.8e-15


@dataclass
class Search:
    runs: list = field(default_factory=list)      # (MHz, passed, reason) in run order
    low: float = LOW_MHZ
    high: float = HIGH_MHZ

    @property
    def figure(self):
        passed = [frequency for frequency, ok, _ in self.runs if ok]
        return max(passed) if passed else 0.0


def bisect(passes, low=LOW_MHZ, high=HIGH_MHZ, runs=MAX_RUNS, bracket=BRACKET):
    """Highest frequency that passes, by bisection in log frequency; passes(MHz) gives (bool, reason).

    Both ends are bounds that are never run, and each run takes the geometric
    middle of the bracket. The stop is a ratio (within 2 % of the lower end),
    so halving the ratio meets it after the same count of runs wherever the
    figure falls: 5^(1/128) = 1.0127 after seven runs from 500 to 2500 MHz.
    Halving the width instead leaves 15.6 MHz after seven runs, which is over
    2 % of any lower end below 781 MHz, so a failing divider would need an
    eighth run. Because 2500 MHz itself is never run, a divider that passes
    every run reads the last one, 2468.8 MHz.
    """
    search = Search(low=low, high=high)
    while len(search.runs) < runs and search.high > search.low * (1 + bracket):
        frequency = round(math.sqrt(search.low * search.high), 1)
        ok, reason = passes(frequency)
        search.runs.append((frequency, bool(ok), reason))
        if ok:
            search.low = frequency
        else:
            search.high = frequency
    return search


def period_faults(name, edges, count, period, start, stop, tolerance=PERIOD_TOLERANCE):
    """Where a clock's rising edges between start and stop break a period of count input periods."""
    edges = np.asarray(edges, float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        return [f"{name} has no rising edge"]
    faults = []

    # Check the gaps at both ends of the window, so a clock that stops is seen
    lead, trail = (edges[0] - start) / period, (stop - edges[-1]) / period
    if lead > count + tolerance:
        faults.append(f"{name} first rises {lead:.2f} input periods into the window")
    if trail > count + tolerance:
        faults.append(f"{name} last rises {trail:.2f} input periods before the end")

    # Check every whole period
    periods = np.diff(edges) / period
    wrong = np.nonzero(np.abs(periods - count) > tolerance)[0]
    if wrong.size:
        first = wrong[0]
        faults.append(f"{name} period of {periods[first]:.2f} input periods from {edges[first] * 1e9:.3f} ns "
                      f"({wrong.size} of {periods.size} off {count})")
    return faults


def rail_faults(name, time_axis, voltage, edges, vdd, margin=RAIL_MARGIN):
    """Where a clock fails to reach both rails between consecutive rising edges."""
    time_axis, voltage, edges = np.asarray(time_axis, float), np.asarray(voltage, float), np.asarray(edges, float)
    if edges.size < 2:
        return []
    bounds = np.searchsorted(time_axis, edges)
    highs = np.array([voltage[a:b].max() for a, b in zip(bounds[:-1], bounds[1:])])
    lows = np.array([voltage[a:b].min() for a, b in zip(bounds[:-1], bounds[1:])])
    faults = []
    if np.any(highs < (1 - margin) * vdd):
        faults.append(f"{name} peaks at {highs.min():.3f} V, under {(1 - margin) * vdd:.3f} V")
    if np.any(lows > margin * vdd):
        faults.append(f"{name} bottoms at {lows.max():.3f} V, over {margin * vdd:.3f} V")
    return faults


def divider_faults(vectors, frequency, vdd, start, stop):
    """Every fault of the three dividers over the window, as words."""
    period = 1 / frequency
    faults = []
    for ratio in RATIOS:
        time_axis = vectors["time"]
        for name, count, rails in ((f"fb{ratio}", ratio, True), (f"fb_clk{ratio}", ratio, True),
                                   (f"cnt_clk{ratio}", COUNTER_RATIO, False)):
            voltage = vectors[f"v({name})"]
            edges = lockmeas.rising_edges(time_axis, voltage, vdd / 2)
            label = f"N = {ratio}: {name.rstrip('0123456789').upper()}"
            faults += period_faults(label, edges, count, period, start, stop)
            if rails:
                inside = edges[(edges >= start) & (edges <= stop)]
                faults += rail_faults(label, time_axis, voltage, inside, vdd)
    return faults


def window(frequency):
    """Start and end of the checked window, and the run's stop time."""
    start = RAMP + START_CYCLES / frequency
    stop = start + CHECK_CYCLES / frequency
    return start, stop, stop + 2 / frequency


def ring_output(name, gate, node, supply):
    """A copy of the ring's output inverter (Xpout and Xnout of the vco) on its own supply."""
    return [f"xp{name} {node} {gate} {supply} {supply} sg13_lv_pmos w=3.8u l=0.13u ng=1 ad=1.292p as=1.292p "
            "pd=8.28u ps=8.28u",
            f"xn{name} {node} {gate} 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u"]


def edge_source(frequency, node):
    """An ideal 50 % clock with 60 ps edges through 100 ohm, its first rise one period in."""
    period = 1 / frequency
    return [f"vsrc src 0 pulse(0 {{vdd}} {period:.6e} 60p 60p {period / 2 - 60e-12:.6e} {period:.6e})",
            f"rsrc src {node} 100"]


def deck(header, cells, frequency, raw):
    """Three dividers, one a ratio, each from its own copy of the ring's output inverter."""
    _, _, stop = window(frequency)
    step = 1 / (frequency * STEPS_PER_CYCLE)
    ramp = f"pwl(0 0 {RAMP:.3e} {{vdd}})"
    lines = [f"* divider bench at {frequency / 1e6:.1f} MHz", header, cells,
             "",
             "* supplies",
             "* Both ramp from zero, because the operating point of the dynamic nodes",
             "* fails to converge at some corners.",
             f"vdiv vdd_div 0 {ramp}",
             f"vring vdd_ring 0 {ramp}",
             "",
             "* edge into the ring's output inverters",
             *edge_source(frequency, "gate")]
    saved = ["time"]
    for ratio, (nsel0, nsel1) in RATIOS.items():
        select = ["vdd_div" if bit else "0" for bit in (nsel0, nsel1)]
        lines += ["",
                  f"* N = {ratio}",
                  *ring_output(f"ring{ratio}", "gate", f"in{ratio}", "vdd_ring"),
                  f"cw_ring{ratio} in{ratio} 0 {RING_WIRE * 1e15:g}f",
                  f"cbuffer{ratio} in{ratio} 0 {BUFFER_INPUT * 1e15:g}f",
                  f"xdiv{ratio} vdd_div 0 in{ratio} {select[0]} {select[1]} fb{ratio} fb_clk{ratio} cnt_clk{ratio} "
                  "vdd_div div",
                  f"cw_fb{ratio} fb{ratio} 0 {FB_WIRE * 1e15:g}f",
                  f"cdetector{ratio} fb{ratio} 0 {DETECTOR_INPUT * 1e15:g}f",
                  f"clogic_fb{ratio} fb_clk{ratio} 0 {LOGIC_INPUT * 1e15:g}f",
                  f"clogic_count{ratio} cnt_clk{ratio} 0 {LOGIC_INPUT * 1e15:g}f"]
        saved += [f"v(in{ratio})", f"v(fb{ratio})", f"v(fb_clk{ratio})", f"v(cnt_clk{ratio})"]
    lines += ["",
              ".option method=trap",
              f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              ".control", "set filetype=binary", "run",
              f"write {raw} {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Runner:
    """One ngspice run an input frequency, each in its own folder, one at a time."""

    def __init__(self, folder, header, cells, vdd):
        self.folder, self.header, self.cells, self.vdd = Path(folder), header, cells, vdd

    def __call__(self, mhz):
        frequency = mhz * 1e6
        folder = self.folder / f"f{mhz:.1f}"
        began, cpu = time.time(), spicerun.cpu_seconds()
        spicerun.run(deck(self.header, self.cells, frequency, "div.raw"), folder, "div")
        vectors = spicerun.read_raw(folder / "div.raw")
        (folder / "div.raw").unlink()
        start, stop, _ = window(frequency)
        faults = divider_faults(vectors, frequency, self.vdd, start, stop)
        reason = "; ".join(faults[:3]) + (f"; {len(faults) - 3} more" if len(faults) > 3 else "")
        print(f"div: {mhz:.1f} MHz {'pass' if not faults else 'FAIL'}"
              f"{'' if not faults else ': ' + reason} ({time.time() - began:.0f} s, "
              f"{spicerun.cpu_seconds() - cpu:.0f} CPU-s)", flush=True)
        return not faults, reason


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner or crossing name, outside signoff")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/runs/div/CORNER)")
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    corner, vdd, header = spicerun.context()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/runs/div/{corner}")
    began = time.time()
    try:
        cells = spicerun.cells_netlist()
    except (spicerun.SimulationError, OSError) as error:
        print(f"div: {error}", file=sys.stderr)
        return 1
    print(f"div: {corner}, figures from {spicerun.source(cells, ('div',))}", flush=True)
    print(f"div: N = {', '.join(map(str, RATIOS))} and VCO/{COUNTER_RATIO} checked over {CHECK_CYCLES} input cycles "
          f"after {START_CYCLES}, bisecting {LOW_MHZ:.0f} to {HIGH_MHZ:.0f} MHz in log frequency, "
          f"at most {MAX_RUNS} runs", flush=True)

    # Bisect on the input frequency
    try:
        search = bisect(Runner(folder, header, cells, vdd))
    except (spicerun.SimulationError, OSError) as error:
        print(f"div: {error}", file=sys.stderr)
        return 1

    # Print the runs, the bracket and the figure
    for index, (mhz, ok, reason) in enumerate(search.runs, start=1):
        print(f"div: run {index}: {mhz:.1f} MHz {'pass' if ok else 'fail, ' + reason}")
    print(f"div: bracket {search.low:.1f} to {search.high:.1f} MHz after {len(search.runs)} runs "
          f"({(search.high / search.low - 1) * 100:.2f} %)")
    if not search.figure:
        print(f"div: no run passed, down to the lowest at {search.runs[-1][0]:.1f} MHz")
    print(f"f_max_mhz = {search.figure:.1f}")
    print(f"div: {time.time() - began:.0f} s, {spicerun.cpu_seconds():.0f} CPU-s in ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
