#!/usr/bin/env python3
"""Output buffer bench"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import lockmeas, ringdeck, spicerun

TARGET_HZ = 500e6
TOLERANCE = 0.005
WINDOW_MARGIN = 0.35
CODES = tuple(range(8))
REFINEMENTS = 2
# The ring settles within the oscillator bench's start-up time, and within its warm start where a run starts
# from the levels that an earlier run left
START = ringdeck.START
WARM_START = ringdeck.WARM_START
PROBE_CYCLES = 5
FINE_CYCLES = 7
# Rising edges skipped after the start-up
PROBE_SKIP = 1
SEARCH_STEPS = 40
# At 70 steps a cycle the frequency reads within 0.15 % and the duty cycle within 0.03 points of 200 steps
FINE_STEPS = 70
SETTLE_CYCLES = 4
MEASURED_CYCLES = 20
SETTLED_FREQUENCY = 1e-3
SETTLED_DUTY = 2e-3
BLOCKS = ("vco", "div", "outbuf", "monfilt")
# Blocks the bench needs; without monfilt it loads CLK_OUT with the monitor's measured input
NEEDED = ("vco", "div", "outbuf")


class TuningError(RuntimeError):
    pass


def drift(figures):
    """Change of frequency (relative) and duty cycle (fraction) from the first half of the cycles to the second."""
    half = figures["cycles"] // 2
    highs, periods = figures["highs"], figures["periods"]
    early, late = slice(0, half), slice(figures["cycles"] - half, None)
    frequency = periods[early].mean() / periods[late].mean() - 1
    duty = highs[late].sum() / periods[late].sum() - highs[early].sum() / periods[early].sum()
    return float(frequency), float(duty)


def probe_frequency(time_axis, voltage, level, skip=PROBE_SKIP, start=0.0):
    """Ring frequency from the rising edges of a short run after its start-up, or 0 where it shows fewer than two."""
    rises = lockmeas.rising_edges(time_axis, np.asarray(voltage, dtype=float), level)
    rises = rises[rises >= start]
    if rises.size >= skip + 2:
        rises = rises[skip:]
    elif rises.size < 2:
        return 0.0
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def search_band(probe, target=TARGET_HZ, codes=CODES):
    """Binary search of the band codes at mid-window, code 0 fastest.

    Returns the codes that may reach the target, the one nearer to it first,
    and every frequency probed, {code: Hz}.
    """
    found = {}

    def frequency(code):
        if code not in found:
            found[code] = probe(code)
        return found[code]

    # Halve the codes down to the two that bracket the target
    low, high = codes[0], codes[-1]
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) >= target:
            low = middle
        else:
            high = middle

    # Probe the end code not yet measured
    frequency(low)
    frequency(high)
    if found[high] >= target:
        return [high], found
    if found[low] < target:
        return [low], found
    return sorted((low, high), key=lambda code: abs(found[code] - target)), found


def control_voltage(points, target=TARGET_HZ):
    """Control voltage for the target by linear interpolation between neighbouring points {V: Hz}.

    The narrowest pair of neighbours that straddles the target is used. None
    where no pair straddles it.
    """
    voltages = sorted(points)
    pairs = [(voltages[index], voltages[index + 1]) for index in range(len(voltages) - 1)
             if min(points[voltages[index]], points[voltages[index + 1]]) <= target
             <= max(points[voltages[index]], points[voltages[index + 1]])]
    if not pairs:
        return None
    low, high = min(pairs, key=lambda pair: pair[1] - pair[0])
    if points[high] == points[low]:
        return low
    return low + (target - points[low]) * (high - low) / (points[high] - points[low])


def tune(probe, run, vdd, target=TARGET_HZ, tolerance=TOLERANCE, refinements=REFINEMENTS):
    """Band and control voltage for the target, and the measuring run there.

    probe(band, vctrl, fine) gives a short run's frequency in Hz, run(band,
    vctrl) the measuring run's figures. Returns (band, vctrl, figures).
    """
    low, high, middle = WINDOW_MARGIN, vdd - WINDOW_MARGIN, round(vdd / 2, 4)
    candidates, found = search_band(lambda code: probe(code, middle, False), target)
    print("buffer: mid-window search " + ", ".join(f"band {code} {found[code] / 1e6:.1f} MHz" for code in sorted(found))
          + f"; trying band {', then '.join(str(code) for code in candidates)}", flush=True)
    misses = []
    for band in candidates:
        # Probe the window end toward the target
        points = {middle: found[band]}
        end = round(low if found[band] > target else high, 4)
        points[end] = probe(band, end, False)
        vctrl = control_voltage(points, target)
        if vctrl is None:
            misses.append(f"band {band} spans {min(points.values()) / 1e6:.1f} to {max(points.values()) / 1e6:.1f} MHz")
            print(f"buffer: {misses[-1]}, short of {target / 1e6:g} MHz", flush=True)
            continue

        # Probe once finely near the crossing, then measure
        vctrl = round(vctrl, 4)
        points[vctrl] = probe(band, vctrl, True)
        vctrl = control_voltage(points, target)
        slope = (points[end] - points[middle]) / (end - middle)

        # Refine along the slope of the two coarse probes. Coarse, fine and measuring runs read up to about
        # 1 % apart at the same voltage (ff_1v14_125c), so a slope or an interpolation across kinds stalls.
        for attempt in range(refinements + 1):
            if vctrl is None or not low <= round(vctrl, 4) <= high:
                raise TuningError(f"band {band}: no control voltage for {target / 1e6:g} MHz inside the window "
                                  f"after {attempt} measuring runs")
            vctrl = round(vctrl, 4)
            figures = run(band, vctrl)
            error = figures["frequency"] / target - 1
            print(f"buffer: band {band} at {vctrl:.4f} V runs at {figures['frequency'] / 1e6:.3f} MHz "
                  f"({100 * error:+.3f} %)", flush=True)
            if abs(error) <= tolerance:
                return band, vctrl, figures
            if slope <= 0:
                raise TuningError(f"band {band}: the probes near {target / 1e6:g} MHz give no rising slope")
            vctrl += (target - figures["frequency"]) / slope
        raise TuningError(f"band {band}: still {100 * error:+.3f} % from {target / 1e6:g} MHz "
                          f"after {refinements} refinements")
    raise TuningError(f"no band reaches {target / 1e6:g} MHz with the control voltage from {low:.2f} to "
                      f"{high:.2f} V ({'; '.join(misses)})")


def divider_lines(cells):
    """The divider as the ring sees it. Its later stages are not on RING, so with an ideal supply they cannot move
    CLK_OUT, and the held operating point of a warm start need not solve their flip-flops."""
    return ["* divider stages within two gates of the ring", ringdeck.divider_front(cells),
            "xdiv vdd 0 ring div_front"]


def deck(header, cells, band, vctrl, step, stop, output, corner=None, levels=None):
    """The ring at one band and control voltage, loaded as in the top level. With levels ({net: V} of the
    ring), EN is high from the start and the ring's nets start at those levels. Every run prints the ring's
    levels at its end."""
    bits = [(band >> bit) & 1 for bit in range(3)]
    enable = "ven en 0 {vdd}" if levels else "ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})"
    # Hold the monitor filter's capacitors at 0 V in a warm run, as a run from zero starts them. Solved with the
    # operating point they start at CLK_OUT's level, which is VDD wherever the ring's levels leave CLK_OUT high,
    # and that moved the duty cycle by 0.05 points at ss_1v14_125c.
    filter_levels = dict.fromkeys(ringdeck.monitor_filter_nets(cells), 0.0) if levels else {}
    lines = [f"* output buffer bench, band {band}, control {vctrl:.4f} V", header, cells,
             "vdd vdd 0 {vdd}",
             f"vctrl vctrl 0 {vctrl:.4f}",
             enable,
             *(f"vband{bit} band{bit} 0 {{{bits[bit]}*vdd}}" for bit in range(3)),
             "xvco vdd 0 vctrl en band0 band1 band2 ring vdd vco",
             "xbuf vdd 0 ring clk_out outbuf",
             "* ring wire as in the top level",
             "cw_ring ring 0 15f",
             "* forwarded-clock load and the monitor input",
             "cload clk_out 0 200f", *ringdeck.monitor_load(cells, "clk_out", corner),
             # A mismatch sample draws each device's deviations in the order of the instances. The divider comes
             # last, so that how much of it is placed leaves the buffer and the monitor their own draws.
             *divider_lines(cells),
             *ringdeck.initial_lines(levels or {}, "xvco."),
             *ringdeck.initial_lines(filter_levels, ""),
             ".option method=trap",
             ".control",
             # From zero with uic, because the held ring's operating point costs as much as the run. From the
             # levels, the operating point is solved with the ring's nets held, so the devices' inner nodes and
             # the loads agree with them.
             f"tran {step:.4g} {stop:.4g} 0 {step:.4g}" + ("" if levels else " uic"),
             f"wrdata {output} v(ring) v(clk_out)",
             *ringdeck.level_commands(cells),
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Bench:
    """ngspice runs of the ring, divider and output buffer, one at a time in one folder."""

    def __init__(self, folder, header, cells, vdd, corner=None):
        self.folder, self.header, self.cells, self.vdd, self.corner = Path(folder), header, cells, vdd, corner
        self.count = 0

    def simulate(self, band, vctrl, steps, span):
        """One run that starts from the ring's levels last left in the nearest band, or from zero where no run
        has left them yet. Returns its start-up time and its time, RING and CLK_OUT columns; span is the time
        after the start-up."""
        self.count += 1
        name = f"run{self.count:02d}"
        levels = ringdeck.known_levels(self.header, self.cells, self.vdd, band)
        self.start = WARM_START if levels else START
        text = deck(self.header, self.cells, band, vctrl, 1 / (TARGET_HZ * steps), self.start + span, f"{name}.txt",
                    self.corner, levels)
        before = spicerun.cpu_seconds()
        log = spicerun.run(text, self.folder, name, minutes=10)
        self.seconds = spicerun.cpu_seconds() - before
        ringdeck.keep_levels(log, self.header, self.cells, self.vdd, band)
        table = np.loadtxt(self.folder / f"{name}.txt", ndmin=2)
        if table.shape[1] != 4:
            raise spicerun.SimulationError(f"{name}.txt has {table.shape[1]} columns, not 4")
        return self.start, table[:, 0], table[:, 1], table[:, 3]

    def started(self):
        return "warm" if self.start == WARM_START else "from zero"

    def probe(self, band, vctrl, fine):
        steps, cycles = (FINE_STEPS, FINE_CYCLES) if fine else (SEARCH_STEPS, PROBE_CYCLES)
        start, time_axis, ring, _ = self.simulate(band, vctrl, steps, cycles / TARGET_HZ)
        frequency = probe_frequency(time_axis, ring, self.vdd / 2, start=start)
        print(f"buffer: run {self.count}, band {band} at {vctrl:.4f} V: {frequency / 1e6:.2f} MHz"
              + (" (fine)" if fine else "") + f", {self.started()}, {self.seconds:.1f} s", flush=True)
        return frequency

    def measure(self, band, vctrl):
        start, time_axis, ring, output = self.simulate(band, vctrl, FINE_STEPS,
                                                       (SETTLE_CYCLES + MEASURED_CYCLES + 1.5) / TARGET_HZ)
        begin = start + SETTLE_CYCLES / TARGET_HZ
        print(f"buffer: run {self.count}, measuring, {self.started()}, {self.seconds:.1f} s", flush=True)
        figures = lockmeas.duty_from_edges(time_axis, output, self.vdd / 2, begin, MEASURED_CYCLES)
        figures["ring_duty"] = lockmeas.duty_from_edges(time_axis, ring, self.vdd / 2, begin, MEASURED_CYCLES)["duty"]
        return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner or crossing name, outside signoff")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/runs/buffer/CORNER)")
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    corner, vdd, header = spicerun.context()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/runs/buffer/{corner}")
    cells = spicerun.cells_netlist()
    began = time.perf_counter()
    sample = os.environ.get("SIGNOFF_SEED")
    print(f"buffer: {corner}" + (f", mismatch seed {sample}" if sample else "")
          + f", figures from {spicerun.source(cells, BLOCKS)} (ring, the divider's first two stages and output buffer "
          "as transistors)", flush=True)
    missing = [block for block in NEEDED if not ringdeck.has_subckt(cells, block)]
    if missing:
        print(f"buffer: no subcircuit {', '.join(missing)} in the netlist", file=sys.stderr)
        return 1

    print(f"buffer: CLK_OUT drives 200 fF and {ringdeck.monitor_words(cells, corner)}", flush=True)

    # Find band and control voltage for 500 MHz, then measure there
    bench = Bench(folder, header, cells, vdd, corner)
    try:
        band, vctrl, figures = tune(bench.probe, bench.measure, vdd)
        frequency_drift, duty_drift = drift(figures)
        if abs(frequency_drift) > SETTLED_FREQUENCY or abs(duty_drift) > SETTLED_DUTY:
            raise lockmeas.MeasurementError(f"not settled: frequency moves {100 * frequency_drift:+.3f} % and duty "
                                            f"{100 * duty_drift:+.3f} points between the halves of the run")
    except (spicerun.SimulationError, lockmeas.MeasurementError, TuningError, OSError, ValueError) as error:
        print(f"buffer: {error}", file=sys.stderr)
        return 1

    # Print the figures
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"fout_mhz = {figures['frequency'] / 1e6:.3f}")
    print(f"cycles = {figures['cycles']}")
    print(f"ring_duty_pct = {100 * figures['ring_duty']:.3f}")
    print(f"duty_drift_pct = {round(100 * duty_drift, 4) + 0.0:.4f}")
    print(f"simulations = {bench.count}")
    print(f"simulator_cpu_minutes = {spicerun.cpu_seconds() / 60:.2f}")
    print(f"run_minutes = {(time.perf_counter() - began) / 60:.2f}")
    print(f"duty_pct = {100 * figures['duty']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
