#!/usr/bin/env python3
"""Oscillator bench"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lockmeas  # noqa: E402
import spicerun  # noqa: E402

BANDS = range(8)
POINTS = 5
START = 2e-9
SKIP_RISES = 2
STEPS_PER_CYCLE = 50
FIRST_STEP = 10e-12
FIRST_STOP = 19e-9
MIN_CYCLES = 5
WORKERS = 2

# Stand-ins for blocks not in the netlist. The monitor input is not built yet,
# so 20 fF to VSS stands for it beside the 200 fF clock load.
STANDIN_DIV = """
* stand-in for the divider's clock input
.subckt vco_standin_div VDD VSS IN
Xp o IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn o IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cw o VSS 2f
.ends
"""
STANDIN_OUTBUF = """
* stand-in for the output buffer, tapered by 4 into 200 fF
.subckt vco_standin_outbuf VDD VSS IN OUT
Xp1 a IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn1 a IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp2 b a VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xn2 b a VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp3 OUT b VDD VDD sg13_lv_pmos w=32u l=0.13u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u
Xn3 OUT b VSS VSS sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Cwa a VSS 2f
Cwb b VSS 3f
.ends
"""


def window_points(vdd, count=POINTS):
    """Control voltages spread evenly over the window."""
    return [round(value, 4) for value in np.linspace(0.35, vdd - 0.35, count)]


def has_subckt(cells, name):
    return re.search(rf"(?im)^\s*\.subckt\s+{name}\s", cells) is not None


def loads(cells):
    """Divider, output buffer and monitor stand-in on OUT, as in the top level."""
    lines = []
    if has_subckt(cells, "div"):
        # ratio 10; divider outputs carry small stand-in loads
        lines += ["Xdiv vdd 0 out vdd 0 fb fbclk cntclk div",
                  "Cfb fb 0 5f", "Cfbclk fbclk 0 5f", "Ccnt cntclk 0 5f"]
    else:
        lines += [STANDIN_DIV, "Xdiv vdd 0 out vco_standin_div"]
    if has_subckt(cells, "outbuf"):
        lines += ["Xbuf vdd 0 out clk outbuf"]
    else:
        lines += [STANDIN_OUTBUF, "Xbuf vdd 0 out clk vco_standin_outbuf"]
    lines += ["Cload clk 0 200f", "* monitor input stand-in", "Cmonitor clk 0 20f"]
    return lines


def deck(header, cells, vdd, band, vctrl_values, step, stop):
    """One band over the control voltages, one transient each, from the top of the window down.

    The first transient takes the given step and stop time. Each later one is
    sized from the period just measured, since a lower control voltage only
    slows the ring: 51 steps of the last period, and 11 of them after the
    start-up, which holds 8 cycles for a point up to 1.25x slower.
    """
    bits = [(band >> bit) & 1 for bit in range(3)]
    lines = [f"* oscillator band {band}", header, cells,
             "Vvco vddvco 0 {vdd}", "Vdd vdd 0 {vdd}",
             "Vctrl vctrl 0 0.6",
             f"Ven en 0 PWL(0 0 0.2n 0 0.25n {vdd})",
             *(f"Vband{bit} band{bit} 0 {bits[bit] * vdd}" for bit in range(3)),
             "Xvco vddvco 0 vctrl en band0 band1 band2 out vco",
             *loads(cells),
             ".option method=trap",
             ".control",
             f"let step = {step:.4g}", f"let stop = {stop:.4g}"]
    order = sorted(range(len(vctrl_values)), key=lambda index: -vctrl_values[index])
    half = vdd / 2
    for index in order:
        # Start from zero with uic: the operating point of the held ring needs
        # source stepping and cost as much as the transient.
        lines += [f"alter vctrl dc = {vctrl_values[index]}",
                  "tran $&step $&stop 0 $&step uic",
                  f"wrdata point{index}.txt v(out) i(vvco)",
                  f"meas tran rise_a when v(out)={half:.4g} rise=3",
                  f"meas tran rise_b when v(out)={half:.4g} rise=6",
                  "let period = (rise_b - rise_a) / 3",
                  f"let step = period / {STEPS_PER_CYCLE + 1}",
                  f"let stop = {START * 1e9:g}n + 11 * period",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycle_figures(time_axis, voltage, current, vdd, start=START, skip=SKIP_RISES):
    """Frequency, cycle count, mean supply current and duty cycle over whole cycles after start-up."""
    keep = time_axis > start
    time_axis, voltage, current = time_axis[keep], voltage[keep], current[keep]
    rises = lockmeas.rising_edges(time_axis, voltage, vdd / 2)[skip:]
    if len(rises) < MIN_CYCLES + 1:
        raise spicerun.SimulationError(f"{len(rises)} rising edges after start-up, fewer than {MIN_CYCLES + 1}")
    cycles = len(rises) - 1
    period = (rises[-1] - rises[0]) / cycles
    inside = (time_axis >= rises[0]) & (time_axis <= rises[-1])
    supply = -np.trapezoid(current[inside], time_axis[inside]) / (rises[-1] - rises[0])
    falls = lockmeas.rising_edges(time_axis, -voltage, -vdd / 2)
    falls = falls[falls > rises[0]][:cycles]
    duty = float(np.mean(falls - rises[:len(falls)]) / period)
    steps = np.max(np.diff(time_axis[inside]))
    return dict(frequency=1 / period, cycles=cycles, current=supply, duty=duty, steps=period / steps)


def run_band(folder, header, cells, vdd, band, vctrl_values, step, stop):
    folder = Path(folder) / f"band{band}"
    spicerun.run(deck(header, cells, vdd, band, vctrl_values, step, stop), folder, "vco")
    results = []
    for index in range(len(vctrl_values)):
        table = np.loadtxt(folder / f"point{index}.txt")
        figures = cycle_figures(table[:, 0], table[:, 1], table[:, 3], vdd)
        if figures["steps"] < STEPS_PER_CYCLE:
            raise spicerun.SimulationError(f"band {band}: {figures['steps']:.0f} steps a cycle")
        results.append(figures)
    return results


def measure_details(folder, vctrl_values, bands=BANDS, header=None, cells=None, vdd=None, first_period=None):
    """Cycle figures for every band and control voltage, {band: [figures per control voltage]}."""
    if header is None or vdd is None:
        _, vdd, header = spicerun.context()
    cells = spicerun.cells_netlist() if cells is None else cells
    bands = list(bands)
    found = {}
    # Run two chains of bands, even and odd codes. The first transient of a
    # band is sized from the band two codes faster, which runs at least as
    # fast, and a band two codes slower is taken as at most 2x slower.
    def chain(codes):
        results = {}
        previous = None
        for band in codes:
            if previous is None:
                step, stop = FIRST_STEP, FIRST_STOP
                if first_period:
                    # A known period near the first point, with room for points 1.4x faster or slower
                    step, stop = first_period / 1.4 / (STEPS_PER_CYCLE + 1), START + 11 * 1.4 * first_period
            else:
                period = 1 / max(point["frequency"] for point in previous)
                step, stop = period / (STEPS_PER_CYCLE + 1), START + 11 * 2.0 * period
            results[band] = previous = run_band(folder, header, cells, vdd, band, vctrl_values, step, stop)
            print(f"vco: band {band} done", flush=True)
        return results

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(chain, bands[offset::WORKERS]) for offset in range(WORKERS)]
        for job in jobs:
            found.update(job.result())
    found = {band: found[band] for band in sorted(found)}
    return found


def measure(folder, vctrl_values, bands=BANDS, header=None, cells=None, vdd=None, first_period=None):
    """Frequency in Hz, {band: array over the control voltages}."""
    details = measure_details(folder, vctrl_values, bands, header, cells, vdd, first_period)
    return {band: np.array([point["frequency"] for point in points]) for band, points in details.items()}


def figures(table, vctrl_values):
    """Coverage, overlap and gain figures from {band: frequencies over the window}, in Hz."""
    vctrl = np.asarray(vctrl_values, dtype=float)
    bands = sorted(table)
    frequencies = np.array([table[band] for band in bands], dtype=float)
    if frequencies.shape[1] < 3 or np.any(~np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("need at least three positive frequencies a band")
    result = {"f_low_mhz": frequencies.min() / 1e6, "f_high_mhz": frequencies.max() / 1e6}

    # overlap of adjacent codes; code k+1 must lie below code k
    overlaps = []
    for index in range(len(bands) - 1):
        fast, slow = frequencies[index], frequencies[index + 1]
        centre_fast = (fast[0] + fast[-1]) / 2
        centre_slow = (slow[0] + slow[-1]) / 2
        common = min(fast.max(), slow.max()) - max(fast.min(), slow.min())
        if centre_slow >= centre_fast:
            common = -abs(common) - (centre_slow - centre_fast)
        overlaps.append(100 * common / ((centre_fast + centre_slow) / 2))
    result["overlap_min_pct"] = min(overlaps)

    # Kvco/f between neighbouring points, against its mean in each band
    spread = 0.0
    for row in frequencies:
        gain = np.diff(row) / np.diff(vctrl)
        relative = gain / ((row[1:] + row[:-1]) / 2)
        spread = max(spread, float(np.max(np.abs(relative / relative.mean() - 1))))
    result["kvco_over_f_spread_pct"] = 100 * spread

    # gain at mid-window of the band nearest 500 MHz
    middle = len(vctrl) // 2
    nearest = int(np.argmin(np.abs(frequencies[:, middle] - 500e6)))
    row = frequencies[nearest]
    result["kvco_mhz_per_v"] = (row[middle + 1] - row[middle - 1]) / (vctrl[middle + 1] - vctrl[middle - 1]) / 1e6
    result["kvco_band"] = bands[nearest]
    return result


def at_500(points, key):
    """A figure interpolated to 500 MHz along a band's control voltages."""
    frequency = np.array([point["frequency"] for point in points])
    value = np.array([point[key] for point in points])
    order = np.argsort(frequency)
    return float(np.interp(500e6, frequency[order], value[order]))


def corner_lines(vdd, temp):
    """Typical-process header at a chosen supply and temperature."""
    header = spicerun.corner_header("tt_1v20_25c")
    header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header)
    return re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", header)


def drift(folder, cells):
    """Control voltage for 500 MHz on a band held from a search at another supply and temperature."""
    conditions = [(1.26, -40), (1.14, 125), (1.26, 125), (1.14, -40)]
    margins = {}
    for start in conditions[:2]:
        vdd, temp = start
        name = f"drift_{vdd:g}v_{temp:g}c".replace("-", "m")
        middle = {band: points[0]["frequency"] for band, points in
                  measure_details(Path(folder) / name, [round(vdd / 2, 4)], BANDS, corner_lines(vdd, temp),
                                  cells, vdd).items()}
        band = min(middle, key=lambda code: abs(middle[code] - 500e6))
        print(f"drift: search at {vdd:g} V, {temp:g} C picks band {band} ({middle[band] / 1e6:.1f} MHz at mid-window)")
        worst = np.inf
        for other in conditions:
            if other == start:
                continue
            vdd_other, temp_other = other
            sweep = [round(value, 4) for value in np.linspace(0.15, vdd_other - 0.15, 7)]
            where = Path(folder) / f"{name}_to_{vdd_other:g}v_{temp_other:g}c".replace("-", "m")
            row = measure(where, sweep, [band], corner_lines(vdd_other, temp_other), cells, vdd_other)[band]
            if not (row.min() <= 500e6 <= row.max()):
                print(f"drift: band {band} at {vdd_other:g} V, {temp_other:g} C misses 500 MHz "
                      f"({row.min() / 1e6:.1f} to {row.max() / 1e6:.1f} MHz over {sweep[0]} to {sweep[-1]} V)")
            order = np.argsort(row)
            frequency, voltage = row[order], np.array(sweep)[order]
            if 500e6 < frequency[0]:
                ends = slice(0, 2)
            elif 500e6 > frequency[-1]:
                ends = slice(-2, None)
            else:
                ends = None
            if ends is None:
                vctrl = float(np.interp(500e6, frequency, voltage))
            else:
                # Out of reach over the whole sweep: take the sweep's end, so the
                # margin printed is an upper bound.
                vctrl = float(voltage[ends][0] if ends.start == 0 else voltage[-1])
            margin = min(vctrl - 0.35, vdd_other - 0.35 - vctrl)
            print(f"drift: band {band} at {vdd_other:g} V, {temp_other:g} C needs {vctrl:.3f} V"
                  + (" or beyond, " if ends is not None else ", ")
                  + f"{margin * 1e3:.0f} mV inside the window")
            worst = min(worst, margin)
        margins[start] = worst
    return margins


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner or crossing name, outside signoff")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/runs/vco/CORNER)")
    parser.add_argument("--drift", action="store_true", help="band held over supply and temperature, tt process")
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    corner, vdd, header = spicerun.context()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/runs/vco/{corner}")
    cells = spicerun.cells_netlist()
    began = time.time()

    # Run the drift case alone when asked
    if args.drift:
        print("vco: drift of the held band at tt, figures from the schematic", flush=True)
        try:
            margins = drift(folder / "drift", cells)
        except (spicerun.SimulationError, OSError, ValueError) as error:
            print(f"vco: {error}", file=sys.stderr)
            return 1
        print(f"drift_margin_v = {margins[(1.26, -40)]:.4f}")
        print(f"drift_margin_from_hot_v = {margins[(1.14, 125)]:.4f}")
        print(f"vco: {time.time() - began:.0f} s")
        return 0

    # Sweep every band over the window
    vctrl_values = window_points(vdd)
    print(f"vco: {corner}, figures from the schematic, control voltages "
          + " ".join(f"{value:.3f}" for value in vctrl_values) + " V", flush=True)
    try:
        details = measure_details(folder, vctrl_values, BANDS, header, cells, vdd)
        table = {band: np.array([point["frequency"] for point in points]) for band, points in details.items()}
        result = figures(table, vctrl_values)
    except (spicerun.SimulationError, OSError, ValueError) as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1

    # Print the table and the figures
    print("frequency in MHz, band by control voltage")
    for band in sorted(table):
        print(f"band {band}: " + " ".join(f"{value / 1e6:7.1f}" for value in table[band]))
    for name in ("f_low_mhz", "f_high_mhz", "overlap_min_pct", "kvco_over_f_spread_pct", "kvco_mhz_per_v"):
        print(f"{name} = {result[name]:.2f}")
    band = result["kvco_band"]
    frequencies = table[band]
    if frequencies.min() <= 500e6 <= frequencies.max():
        print(f"at 500 MHz on band {band}: supply power and output duty cycle")
        print(f"power_mw = {at_500(details[band], 'current') * vdd * 1e3:.3f}")
        print(f"duty_pct = {at_500(details[band], 'duty') * 100:.2f}")
    print(f"vco: {time.time() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
