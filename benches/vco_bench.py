#!/usr/bin/env python3
"""Oscillator bench"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import spicerun
from benches.ringdeck import (BANDS, START, WARM_START, condition_header, corner_temperature, figures, load_words,
                              measure, measure_details, start_time, warm_start_time, window_points, write_table)

RING_BLOCKS = ("vco", "div", "outbuf", "monfilt")
SLOPE_SUPPLIES = (1.14, 1.26)
SLOPE_TEMPERATURES = (-40, 125)


def at_500(points, key):
    """A figure interpolated to 500 MHz along a band's control voltages."""
    frequency = np.array([point["frequency"] for point in points])
    value = np.array([point[key] for point in points])
    order = np.argsort(frequency)
    return float(np.interp(500e6, frequency[order], value[order]))


def slope_conditions(vdd, temp):
    """The corner, the supply ends at its temperature and the temperature ends at its supply, each once."""
    found = [(vdd, temp), *((supply, temp) for supply in SLOPE_SUPPLIES),
             *((vdd, end) for end in SLOPE_TEMPERATURES)]
    return list(dict.fromkeys(found))


def slopes(frequencies, vdd, temp):
    """Supply pushing (%/V) and temperature slope (ppm/C) at a fixed control voltage, both against the
    corner's frequency, from {(vdd, temp): Hz}."""
    wanted = slope_conditions(vdd, temp)
    missing = [condition for condition in wanted if condition not in frequencies]
    if missing:
        raise ValueError("no frequency at " + ", ".join(f"{supply:g} V, {degrees:g} C" for supply, degrees in missing))
    values = {condition: float(frequencies[condition]) for condition in wanted}
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise ValueError(f"frequencies must be positive and finite: {values}")
    centre = values[(vdd, temp)]
    low, high = SLOPE_SUPPLIES
    cold, hot = SLOPE_TEMPERATURES
    pushing = (values[(high, temp)] - values[(low, temp)]) / ((high - low) * centre) * 100
    slope = (values[(vdd, hot)] - values[(vdd, cold)]) / ((hot - cold) * centre) * 1e6
    return pushing, slope


def control_at(vctrl_values, row, target):
    """Control voltage at which a band gives the target, interpolated in ln f over the sweep, or None."""
    row = np.asarray(row, dtype=float)
    if not row.min() <= target <= row.max():
        return None
    order = np.argsort(row)
    return float(np.interp(math.log(target), np.log(row[order]), np.asarray(vctrl_values, dtype=float)[order]))


def measure_slopes(folder, header, cells, vdd, temp, band, vctrl):
    """One band at one control voltage under each slope condition: {(vdd, temp): Hz}."""
    found = {}
    for supply, degrees in slope_conditions(vdd, temp):
        name = f"{supply:g}v_{degrees:g}c".replace("-", "m")
        shifted = condition_header(header, supply, degrees)
        found[(supply, degrees)] = measure(Path(folder) / name, [vctrl], [band], shifted, cells, supply,
                                           first_period=1 / 500e6, front=True)[band][0]
        print(f"vco: band {band} at {vctrl:.4f} V gives {found[(supply, degrees)] / 1e6:.2f} MHz at {supply:g} V, "
              f"{degrees:g} C", flush=True)
    return found


def top_of_range(folder, header, cells, vdd, vctrl_values, began):
    """Band 0 alone over the window. Every higher code only adds capacitance to each stage, so band 0
    holds the highest frequency of the range."""
    try:
        points = measure_details(folder, vctrl_values, [0], header, cells, vdd, front=True)[0]
    except (spicerun.SimulationError, OSError, ValueError) as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1
    frequencies = [point["frequency"] for point in points]
    print("band 0: " + " ".join(f"{value / 1e6:7.1f}" for value in frequencies) + " MHz")
    print(f"f_high_mhz = {max(frequencies) / 1e6:.2f}")
    print(f"vco: {time.time() - began:.0f} s, {spicerun.cpu_seconds():.0f} CPU-s in ngspice")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner or crossing name, outside signoff")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/runs/vco/CORNER)")
    parser.add_argument("--top", action="store_true",
                        help="the fastest band alone, for the top of the range (f_high_mhz only)")
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    corner, vdd, header = spicerun.context()
    temp = corner_temperature(corner)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/runs/vco/{corner}")
    cells = spicerun.cells_netlist()
    began = time.time()

    # Sweep every band over the window
    vctrl_values = window_points(vdd)
    print(f"vco: {corner}, figures from {spicerun.source(cells, RING_BLOCKS)}, control voltages "
          + " ".join(f"{value:.3f}" for value in vctrl_values) + " V", flush=True)
    print(f"vco: the ring drives {load_words(cells, corner)}", flush=True)
    if args.top:
        return top_of_range(folder, header, cells, vdd, vctrl_values, began)
    try:
        details = measure_details(folder, vctrl_values, BANDS, header, cells, vdd, front=True)
        table = {band: np.array([point["frequency"] for point in points]) for band, points in details.items()}
        result = figures(table, vctrl_values)
        write_table(folder / "tuning.txt", table, vctrl_values, f"{corner}, {spicerun.source(cells, RING_BLOCKS)}")
    except (spicerun.SimulationError, OSError, ValueError) as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1

    # Print the table and the figures
    print(f"frequency in MHz, band by control voltage (table in {folder / 'tuning.txt'})")
    for band in sorted(table):
        print(f"band {band}: " + " ".join(f"{value / 1e6:7.1f}" for value in table[band]))
    for band, spread in result["kvco_spread_pct_band"].items():
        print(f"kvco_spread_pct_band{band} = {spread:.2f}")
    names = ["f_low_mhz", "f_high_mhz", "overlap_min_pct", "kvco_spread_pct", "kvco_mhz_per_v"]
    names += [name for name in ("kvco_over_f_min_per_v", "kvco_over_f_max_per_v", "kvco_over_f_range") if name in result]
    for name in names:
        print(f"{name} = {result[name]:.{4 if 'per_v' in name or 'range' in name else 2}f}")
    band = result["kvco_band"]
    frequencies = table[band]
    if frequencies.min() <= 500e6 <= frequencies.max():
        print(f"at 500 MHz on band {band}: supply power and output duty cycle")
        print(f"power_mw = {at_500(details[band], 'current') * vdd * 1e3:.3f}")
        print(f"duty_pct = {at_500(details[band], 'duty') * 100:.2f}")

    # Move the supply and the temperature with the control voltage held
    vctrl = control_at(vctrl_values, frequencies, 500e6)
    vctrl = None if vctrl is None else round(vctrl, 4)
    if vctrl is None:
        print(f"vco: band {band} does not reach 500 MHz in the window, so the drift slopes cannot be measured",
              file=sys.stderr)
        return 1
    print(f"at 500 MHz on band {band} ({vctrl:.4f} V held): supply pushing and temperature slope")
    try:
        found = measure_slopes(folder / "slopes", header, cells, vdd, temp, band, vctrl)
        pushing, slope = slopes(found, vdd, temp)
    except (spicerun.SimulationError, OSError, ValueError) as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1
    print(f"supply_pushing_pct_per_v = {pushing:.3f}")
    print(f"temperature_slope_ppm_per_c = {slope:.1f}")

    # Time the start-up that every ring bench skips
    try:
        started = start_time(folder / "start", header, cells, vdd, band, vctrl, 1 / 500e6)
    except (spicerun.SimulationError, OSError, ValueError) as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1
    print(f"at 500 MHz on band {band}: period within 0.1 % of its final value {started * 1e9:.1f} ns after EN")
    print(f"start_ns = {started * 1e9:.2f}")
    if started > START:
        print(f"vco: the ring settles {started * 1e9:.1f} ns after EN, later than the {START * 1e9:.0f} ns that "
              "the ring benches skip", file=sys.stderr)
        return 1

    # Time the warm start that every later ring run skips across the whole table: from the levels that band 0 left
    # (at the bottom of the window) to the slowest band at the bottom
    slowest = max(table)
    try:
        warm = warm_start_time(folder / "warm", header, cells, vdd, slowest, vctrl_values[0], 1 / table[slowest][0])
    except (spicerun.SimulationError, OSError, ValueError) as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1
    print(f"band {slowest} at {vctrl_values[0]:.3f} V, started from the levels of band 0 at {vctrl_values[0]:.3f} V: "
          f"period within 0.1 % of its final value after {warm * 1e9:.1f} ns")
    print(f"warm_start_ns = {warm * 1e9:.2f}")
    if warm > WARM_START:
        print(f"vco: the ring settles {warm * 1e9:.1f} ns after a warm start, later than the {WARM_START * 1e9:.0f} ns "
              "that the later ring runs skip", file=sys.stderr)
        return 1
    print(f"vco: {time.time() - began:.0f} s, {spicerun.cpu_seconds():.0f} CPU-s in ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
