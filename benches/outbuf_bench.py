"""Output buffer bench"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import lockmeas, ringdeck, spicerun
from benches.div_bench import RING_WIRE, edge_source, ring_output

FREQUENCY = 500e6
START_CYCLES = 4
CYCLES = 20
STEPS_PER_CYCLE = 200
LOAD = 200e-15
# The divider's input, the largest div_input_ff that div_check read over the crossings (3.1 to 3.7 fF)
DIVIDER_INPUT = 3.7e-15


def deck(header, cells, corner, raw):
    """The buffer on its own supply, driven through a copy of the ring's output inverter."""
    period = 1 / FREQUENCY
    step = period / STEPS_PER_CYCLE
    stop = (START_CYCLES + CYCLES + 2) * period
    lines = ["* output buffer bench", header, cells,
             "",
             "* supplies: the buffer's own, and one for the edge, the ring's inverter and the monitor",
             "vbuf vdd_buf 0 {vdd}",
             "vdd vdd 0 {vdd}",
             "",
             "* ideal 50 % edge into the ring's output inverter, loaded as in the top level",
             *edge_source(FREQUENCY, "gate"),
             *ring_output("ring", "gate", "in", "vdd"),
             f"cw_ring in 0 {RING_WIRE * 1e15:g}f",
             f"cdivider in 0 {DIVIDER_INPUT * 1e15:g}f",
             "",
             "xbuf vdd_buf 0 in clk_out outbuf",
             "",
             "* forwarded-clock load and the monitor's input",
             f"cload clk_out 0 {LOAD * 1e15:g}f",
             *ringdeck.monitor_load(cells, "clk_out", corner),
             "",
             ".option method=trap",
             f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
             ".control", "set filetype=binary", "run",
             f"write {raw} time v(in) v(clk_out) i(vbuf)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(time_axis, voltage, level, start, end, falling=False):
    """Times between start and end at which a waveform crosses level, rising or falling."""
    sign = -1 if falling else 1
    found = lockmeas.rising_edges(time_axis, sign * np.asarray(voltage, float), sign * level)
    return found[(found >= start) & (found <= end)]


def edge_delays(inputs, outputs):
    """Delay from each input edge to the first output edge after it, over input edges that have one."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    following = np.searchsorted(outputs, inputs, side="right")
    held = following < outputs.size
    if not held.any():
        raise lockmeas.MeasurementError("no output edge follows an input edge")
    return outputs[following[held]] - inputs[held]


def duty_cycle(time_axis, voltage, level, start, cycles=CYCLES):
    """High time over period at level, summed over the given count of whole cycles from the first rise
    after start, and those cycles' mean period."""
    rises = crossings(time_axis, voltage, level, start, np.inf)
    if rises.size < cycles + 1:
        raise lockmeas.MeasurementError(f"{max(rises.size - 1, 0)} whole cycles after {start:g} s, fewer than {cycles}")
    rises = rises[:cycles + 1]
    falls = crossings(time_axis, voltage, level, rises[0], rises[-1], falling=True)

    # Check for one fall inside every cycle and no stray period
    if falls.size != cycles or np.any(falls <= rises[:-1]) or np.any(falls >= rises[1:]):
        raise lockmeas.MeasurementError(f"{falls.size} falling edges inside {cycles} cycles")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > lockmeas.PERIOD_SPREAD):
        raise lockmeas.MeasurementError(f"periods from {periods.min():.4g} s to {periods.max():.4g} s, not one clock")
    return float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0])), float((rises[-1] - rises[0]) / cycles)


def buffer_figures(time_axis, vin, vout, current, vdd, start, cycles=CYCLES):
    """Duty cycles at vdd/2 at the buffer's input and output over whole cycles from start, the mean delays
    of rising and falling edges through it, and its supply power over the output's cycles."""
    level = vdd / 2
    duty_in, _ = duty_cycle(time_axis, vin, level, start, cycles)
    duty_out, period = duty_cycle(time_axis, vout, level, start, cycles)

    # Pair the input edges of the measured cycles with the output edges after them
    end = start + (cycles + 1) * period
    rise = edge_delays(crossings(time_axis, vin, level, start, end), crossings(time_axis, vout, level, start, np.inf))
    fall = edge_delays(crossings(time_axis, vin, level, start, end, falling=True),
                       crossings(time_axis, vout, level, start, np.inf, falling=True))

    # Average the supply current over the output's measured cycles
    rises = crossings(time_axis, vout, level, start, np.inf)[:cycles + 1]
    time_axis, current = np.asarray(time_axis, float), np.asarray(current, float)
    running = np.concatenate([[0.0], np.cumsum(np.diff(time_axis) * (current[1:] + current[:-1]) / 2)])
    charge = np.interp(rises[-1], time_axis, running) - np.interp(rises[0], time_axis, running)
    return dict(duty_pct=100 * duty_out, duty_in_pct=100 * duty_in, delay_rise_ps=float(np.mean(rise)) * 1e12,
                delay_fall_ps=float(np.mean(fall)) * 1e12, power_uw=-charge / (rises[-1] - rises[0]) * vdd * 1e6,
                cycles=cycles)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner or crossing name, outside signoff")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/runs/outbuf/CORNER)")
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    corner, vdd, header = spicerun.context()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/runs/outbuf/{corner}")
    began = time.time()
    try:
        cells = spicerun.cells_netlist()
        print(f"outbuf: {corner}, figures from {spicerun.source(cells, ('outbuf',))}, into {LOAD * 1e15:g} fF and "
              f"{ringdeck.monitor_words(cells, corner)}", flush=True)

        # Run the buffer and read the measured cycles
        spicerun.run(deck(header, cells, corner, "outbuf.raw"), folder, "outbuf")
        vectors = spicerun.read_raw(folder / "outbuf.raw")
        (folder / "outbuf.raw").unlink()
        start = START_CYCLES / FREQUENCY
        found = buffer_figures(vectors["time"], vectors["v(in)"], vectors["v(clk_out)"], vectors["i(vbuf)"], vdd,
                               start)
    except (spicerun.SimulationError, lockmeas.MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"outbuf: {error}", file=sys.stderr)
        return 1

    # Print the figures, the duty cycle last
    print(f"outbuf: {found['cycles']} cycles at {FREQUENCY / 1e6:.0f} MHz from {start * 1e9:g} ns, at vdd/2")
    print(f"duty_in_pct = {found['duty_in_pct']:.3f}")
    print(f"delay_rise_ps = {found['delay_rise_ps']:.2f}")
    print(f"delay_fall_ps = {found['delay_fall_ps']:.2f}")
    print(f"power_uw = {found['power_uw']:.1f}")
    print(f"outbuf: {time.time() - began:.0f} s, {spicerun.cpu_seconds():.1f} CPU-s in ngspice")
    print(f"duty_pct = {found['duty_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
