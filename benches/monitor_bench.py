#!/usr/bin/env python3
"""Duty-cycle monitor bench"""

import argparse
import json
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import lockmeas, settling, spicerun

CLOCK_PERIOD = 2e-9
REFERENCE_PERIOD = 20e-9
THRESHOLDS = (0.45, 0.55)
BLOCKS = ("refbuf", "outbuf", "strongarm", "monfilt")

# Clock source: 60 ps edges (10 to 90 %) through 100 ohm into a copy of the ring's output inverter
SOURCE_EDGE = 75e-12
# Reference: 100 ps edges (10 to 90 %) through 50 ohm, low at time zero with the comparators in reset, first
# rising edge at 4 ns
REFERENCE_EDGE = 125e-12
FIRST_RISE = 4e-9
# 100 steps a clock cycle: at 50 the mean of CLK_OUT read 1.2 mV low against 200
MAX_STEP = CLOCK_PERIOD / 100

# A decision is read 11 ns after its REF_CLK edge, where the SR latch holds it through the reset
READ_DELAY = 11e-9
SEARCH_DECISIONS = 1
CALIBRATION_DECISIONS = 2

# Step search: brackets from 0.25 points, doubling, then halving down to 0.04 points
FIRST_STEP = 0.0025
BRACKET_STEPS = 4
RESOLUTION = 0.0004
MAX_BISECTIONS = 6
# A step's filter preset must lie within 0.25 mV of the clock's mean, or the step runs again
PRESET_TOLERANCE = 0.25e-3
# Decisions that disagree over more than 0.2 points are not one threshold
SPREAD_LIMIT = 0.002

# Kickback at balance: 120 reference cycles, the last 40 averaged
KICK_CYCLES = 120
KICK_SETTLED = 40
KICK_ABOVE = 0.3e-3

# Readout: one run through 44, 50 and 56 %, 60 reference cycles each
READOUT_DUTIES = (0.44, 0.50, 0.56)
READOUT_CYCLES = 60

VECTORS = ["v(clk_out)", "v(ref_clk)", "v(mon_lo)", "v(mon_hi)", "v(xmon.avg_lo)", "v(xmon.ref_lo)",
           "v(xmon.avg_hi)", "v(xmon.ref_hi)", "i(vddm)", "i(vsense)"]
TAP_NODES = ["xmon.xfilt.tap_lo", "xmon.xfilt.tap_hi"]


@dataclass
class Step:
    """One step of the search: the source setting, what CLK_OUT did and what the comparators decided."""
    source: float
    duty: float
    mean: float = 0.0
    preset: float = 0.0
    low: list = field(default_factory=list)
    high: list = field(default_factory=list)
    differences: dict = field(default_factory=dict)


def mean_level(time_axis, values, start, stop):
    """Time average of a waveform from start to stop, trapezoids on the simulated points."""
    time_axis, values = np.asarray(time_axis, float), np.asarray(values, float)
    if time_axis.shape != values.shape or time_axis.size < 2:
        raise lockmeas.MeasurementError("the waveform and its time axis differ in length")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(values))):
        raise lockmeas.MeasurementError("a waveform holds a value that is not finite")
    if not time_axis[0] <= start < stop <= time_axis[-1]:
        raise lockmeas.MeasurementError(f"{start:g} s to {stop:g} s lies outside the waveform")
    inside = (time_axis > start) & (time_axis < stop)
    points = np.concatenate(([start], time_axis[inside], [stop]))
    levels = np.interp(points, time_axis, values)
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 / (stop - start))


def clock_figures(time_axis, clock, vdd, skip=1, cycles=5):
    """Duty at vdd/2 and mean level of a clock over its whole cycles, from the rising edge after the
    skipped ones to the last one."""
    rises = lockmeas.rising_edges(time_axis, clock, vdd / 2)
    if rises.size < skip + cycles + 1:
        raise lockmeas.MeasurementError(f"{rises.size} rising edges on CLK_OUT, fewer than {skip + cycles + 1}")
    start = rises[skip] - CLOCK_PERIOD / 4
    figures = lockmeas.duty_from_edges(time_axis, clock, vdd / 2, start, cycles)
    first = rises[skip]
    figures["mean"] = mean_level(time_axis, clock, first, first + figures["periods"].sum())
    return figures


def decisions(time_axis, clock, output, vdd, delay=READ_DELAY):
    """Comparator output read delay after each REF_CLK rising edge that the waveform covers: 1, 0, or
    None where it sits between 20 % and 80 % of vdd. Returns (edges, values)."""
    edges = lockmeas.rising_edges(time_axis, clock, vdd / 2)
    output = np.asarray(output, float)
    if output.shape != np.shape(time_axis) or not np.all(np.isfinite(output)):
        raise lockmeas.MeasurementError("the comparator output does not fit the time axis")
    edges = edges[edges + delay <= time_axis[-1]]
    if edges.size == 0:
        raise lockmeas.MeasurementError("no REF_CLK rising edge with a decision after it")
    levels = np.interp(edges + delay, time_axis, output)
    values = [1 if level > 0.8 * vdd else 0 if level < 0.2 * vdd else None for level in levels]
    return edges, values


def passes(low, high):
    """The logic's pass flag for each pair of decisions: MON_LO set and MON_HI clear. None where either is
    unresolved."""
    if len(low) != len(high):
        raise lockmeas.MeasurementError(f"{len(low)} MON_LO decisions against {len(high)} MON_HI decisions")
    for bit in [*low, *high]:
        if bit not in (0, 1, None):
            raise lockmeas.MeasurementError(f"a decision reads {bit!r}, not 0, 1 or None")
    return [None if a is None or b is None else int(a == 1 and b == 0) for a, b in zip(low, high)]


def sides(points, upper):
    """Duties that read below and above the trip. At the lower threshold the flag is set above the trip, at
    the upper one below it. An unresolved decision (None) counts on both sides."""
    below, above = [], []
    for duty, flag in points:
        if not np.isfinite(duty) or flag not in (0, 1, None):
            raise lockmeas.MeasurementError(f"unreadable point ({duty}, {flag})")
        if flag is None or (flag == 1) != upper:
            above.append(duty)
        if flag is None or (flag == 1) == upper:
            below.append(duty)
    return below, above


def trip_point(points, upper):
    """Trip point of the pass flag from (duty, pass) points at one threshold.

    Returns (trip, width): the middle of the band between the highest duty that reads below the trip and
    the lowest that reads above it, and that band's width. Where decisions overlap, the width is the
    overlap."""
    below, above = sides(points, upper)
    if not below or not above:
        raise lockmeas.MeasurementError(f"every step reads {'above' if above else 'below'} the trip, "
                                        "so it is not bracketed")
    highest, lowest = max(below), min(above)
    if highest - lowest > SPREAD_LIMIT:
        raise lockmeas.MeasurementError(f"decisions disagree from {100 * lowest:.3f} to {100 * highest:.3f} % duty")
    return (highest + lowest) / 2, abs(lowest - highest)


def next_duty(points, upper, target, step=FIRST_STEP):
    """Where to step next at one threshold, or None once the trip is bracketed within RESOLUTION or decisions
    overlap. Steps away from a side grow from step, doubling, until both sides are seen; then the bracket
    is halved."""
    if not points:
        return target
    below, above = sides(points, upper)
    if not below or not above:
        seen = sorted({duty for duty, _ in points})
        reach = step * 2 ** (len(seen) - 1)
        return seen[-1] + reach if below else seen[0] - reach
    trip, width = trip_point(points, upper)
    if width <= RESOLUTION or max(below) >= min(above):
        return None
    return trip


def monitor_text():
    return (spicerun.ROOT / "analog/monitor.spice").read_text()


def reference_lines(cycles):
    """The reference source: low at time zero, then a 50 MHz square wave from FIRST_RISE for the given
    cycles."""
    edge = REFERENCE_EDGE
    points = [(0.0, "0")]
    for cycle in range(cycles):
        rise = FIRST_RISE + cycle * REFERENCE_PERIOD
        points += [(rise, "0"), (rise + edge, "{vdd}"), (rise + REFERENCE_PERIOD / 2, "{vdd}"),
                   (rise + REFERENCE_PERIOD / 2 + edge, "0")]
    text = " ".join(f"{moment * 1e9:.4f}n {level}" for moment, level in points)
    return [f"vref ref_source 0 pwl({text})", "rref ref_source ref_in 50"]


def source_lines(duties, vdd):
    """The clock source: a pulse whose width and delay the steps set, or for the readout a PWL that holds
    each duty for READOUT_CYCLES reference cycles. CLK_OUT follows the source's low phase."""
    if duties is None:
        return [f"vsrc src 0 pulse({{vdd}} 0 {{delay}} {SOURCE_EDGE:.4g} {SOURCE_EDGE:.4g} {{width}} "
                f"{CLOCK_PERIOD:.4g})"]
    points, now = [(0.0, vdd)], 0.0
    cycles = round(READOUT_CYCLES * REFERENCE_PERIOD / CLOCK_PERIOD)
    for duty in duties:
        low = duty * CLOCK_PERIOD - SOURCE_EDGE
        for _ in range(cycles):
            start = now + (1 - duty) * CLOCK_PERIOD / 2
            points += [(start, vdd), (start + SOURCE_EDGE, 0.0), (start + SOURCE_EDGE + low, 0.0),
                       (start + 2 * SOURCE_EDGE + low, vdd)]
            now += CLOCK_PERIOD
    text = " ".join(f"{moment * 1e9:.5f}n {level:.4g}" for moment, level in points)
    return [f"vsrc src 0 pwl({text})"]


def deck(header, cells, vdd, duties=None, reference_cycles=CALIBRATION_DECISIONS):
    """The monitor between the reference buffer and the output buffer. The steps set the parameters width,
    delay and preset; the readout gives its duties instead."""
    presets = " ".join(f"v({node})={{preset}}" for node in settling.MONITOR_NODES)
    lines = ["* duty-cycle monitor bench", header, cells, monitor_text(),
             ".param width=0.925n delay=0.4n preset=0.6",
             "* supplies: the monitor's own, and one for the buffers",
             "vdd vdd 0 {vdd}", "vddm vddm 0 {vdd}", "ven en 0 {vdd}",
             "* reference through 50 ohm",
             *reference_lines(reference_cycles),
             "xrefbuf vdd 0 ref_in ref ref_clk vdd refbuf",
             "* detector input and the logic's clock load, with their wires",
             "cdetector ref 0 5f", "clogic_ref ref_clk 0 10f",
             "* clock source through 100 ohm and a copy of the ring's output inverter",
             *source_lines(duties, vdd),
             "rsrc src gate 100",
             "xpring ring gate vdd vdd sg13_lv_pmos w=3.8u l=0.13u ng=1 ad=1.292p as=1.292p pd=8.28u ps=8.28u",
             "xnring ring gate 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u",
             "cw_ring ring 0 15f",
             "xoutbuf vdd 0 ring clk_out outbuf",
             "* forwarded-clock load, and the monitor behind an ammeter for its share of the clock's power",
             "cload clk_out 0 200f",
             "vsense clk_out clk_mon dc 0 ac 1",
             "xmon vddm 0 en clk_mon ref_clk mon_lo mon_hi monitor",
             "* the logic's synchronizer inputs with their wires",
             "clogic_lo mon_lo 0 10f", "clogic_hi mon_hi 0 10f",
             f".ic {presets}",
             ".option method=trap",
             ".end"]
    return "\n".join(lines) + "\n"


def stop_time(count):
    """End of a run that reads count decisions."""
    return FIRST_RISE + (count - 1) * REFERENCE_PERIOD + READ_DELAY + 0.2e-9


class Session(spicerun.Session):
    """The monitor in one ngspice process. Each step changes parameters, resets and runs again, and keeps the
    mismatch sample that the process drew."""

    def __init__(self, text, folder, name="monitor"):
        super().__init__(text, folder, name)

    def run(self, name, stop, parameters=None, largest=MAX_STEP):
        """One transient to stop with new parameters; returns its vectors and the taps at time zero."""
        commands = [f"alterparam {key}={value:.9g}" for key, value in (parameters or {}).items()]
        step = f"{largest * 1e12:.1f}p"
        self.send(*commands, *(["reset"] if commands else []), f"tran {step} {stop * 1e9:.4f}n 0 {step}")
        output = self.send(f"write {name}.raw time {' '.join(VECTORS)}",
                           *(f"print v({node})[0]" for node in TAP_NODES))
        taps = [float(value) for value in re.findall(r"=\s*([-+\d.eE]+)\s*$", output, re.M)]
        if len(taps) != len(TAP_NODES):
            raise spicerun.SimulationError(f"{self.folder}: the taps were not printed after {name}")
        return spicerun.read_raw(self.folder / f"{name}.raw"), taps


class Bench:
    """The steps of the search in one ngspice session."""

    def __init__(self, session, vdd):
        self.session, self.vdd = session, vdd
        self.steps, self.taps, self.count = [], None, 0
        self.delay = 0.1e-9
        self.vectors = None

    def predicted_mean(self, source):
        """CLK_OUT's mean level for a source duty, from a line through the steps so far."""
        if not self.steps:
            return self.vdd * source
        sources = np.array([step.source for step in self.steps])
        means = np.array([step.mean for step in self.steps])
        if np.ptp(sources) < 1e-6:
            return float(means.mean() + self.vdd * (source - sources.mean()))
        slope, offset = np.polyfit(sources, means, 1)
        return float(offset + slope * source)

    def offset(self):
        """CLK_OUT's duty less the source's, from the steps so far."""
        return float(np.mean([step.duty - step.source for step in self.steps])) if self.steps else 0.0

    def measure(self, source, count=SEARCH_DECISIONS, preset=None):
        """Run one step; a step whose preset misses the clock's mean runs once more from that mean."""
        preset = self.predicted_mean(source) if preset is None else preset
        for _ in range(2):
            step = self.simulate(source, preset, count)
            if abs(step.preset - step.mean) <= PRESET_TOLERANCE:
                self.steps.append(step)
                return step
            print(f"monitor: step {self.count} preset {1e3 * step.preset:.2f} mV, clock mean "
                  f"{1e3 * step.mean:.2f} mV; again from the mean", flush=True)
            preset = step.mean
        raise lockmeas.MeasurementError(f"the preset misses CLK_OUT's mean by {1e3 * (step.preset - step.mean):.2f} "
                                        f"mV twice at source duty {100 * source:.3f} %")

    def simulate(self, source, preset, count):
        self.count += 1
        name = f"step{self.count:02d}"
        # Start halfway through a low phase of CLK_OUT, where the filter's ripple crosses its mean
        delay = (1 - source) * CLOCK_PERIOD / 2 - self.delay
        width = source * CLOCK_PERIOD - SOURCE_EDGE
        vectors, taps = self.session.run(name, stop_time(count), {"width": width, "delay": delay, "preset": preset})
        if self.taps is None:
            self.taps = taps
        elif max(abs(a - b) for a, b in zip(taps, self.taps)) > 1e-6:
            raise spicerun.SimulationError("the ladder taps moved between steps, so the mismatch sample changed")
        step = read_step(vectors, self.vdd, source, preset, count)
        first = lockmeas.rising_edges(vectors["time"], vectors["v(clk_out)"], self.vdd / 2)[0]
        self.delay = first - delay - SOURCE_EDGE / 2
        self.vectors = vectors
        print(f"monitor: step {self.count}, source {100 * source:.3f} %: CLK_OUT {100 * step.duty:.3f} %, mean "
              f"{1e3 * step.mean:.2f} mV (preset {1e3 * preset:.2f}), MON_LO {step.low}, MON_HI {step.high}",
              flush=True)
        return step


def read_step(vectors, vdd, source, preset, count):
    """A step's CLK_OUT duty and mean, and the comparators' decisions with their input differences."""
    time_axis = vectors["time"]
    clock = clock_figures(time_axis, vectors["v(clk_out)"], vdd)
    edges, low = decisions(time_axis, vectors["v(ref_clk)"], vectors["v(mon_lo)"], vdd)
    _, high = decisions(time_axis, vectors["v(ref_clk)"], vectors["v(mon_hi)"], vdd)
    if len(low) != count:
        raise lockmeas.MeasurementError(f"{len(low)} decisions in a step, not {count}")
    before = edges - 50e-12
    differences = {side: np.interp(before, time_axis, vectors[f"v(xmon.avg_{side})"])
                   - np.interp(before, time_axis, vectors[f"v(xmon.ref_{side})"]) for side in ("lo", "hi")}
    return Step(source, clock["duty"], clock["mean"], preset, low, high, differences)


def search(bench, threshold, upper):
    """Step the duty until the pass flag's trip at one threshold is bracketed. Returns (trip, width, steps)."""
    points, used = [], []
    for _ in range(1 + BRACKET_STEPS + MAX_BISECTIONS):
        duty = next_duty(points, upper, threshold)
        if duty is None:
            break
        step = bench.measure(duty - bench.offset())
        used.append(step)
        points += [(step.duty, flag) for flag in passes(step.low, step.high)]
    else:
        if next_duty(points, upper, threshold) is not None:
            raise lockmeas.MeasurementError(f"no trip within {len(used)} steps at {100 * threshold:g} %")
    trip, width = trip_point(points, upper)
    return trip, width, used


def comparator_residue(steps, side, trip):
    """Mean input difference (average less tap, V) at the decisions of the nearest step on each side of the
    trip: the comparator's offset as it decides in place."""
    below = [step for step in steps if step.duty < trip]
    above = [step for step in steps if step.duty > trip]
    if not below or not above:
        raise lockmeas.MeasurementError("no step on one side of the trip")
    nearest = [max(below, key=lambda step: step.duty), min(above, key=lambda step: step.duty)]
    return float(np.mean([np.mean(step.differences[side]) for step in nearest]))


def quiet_ripple(vectors, vdd):
    """Peak-to-peak ripple on avg_lo over the two clock cycles before the second decision, less its trend."""
    time_axis = vectors["time"]
    edges = lockmeas.rising_edges(time_axis, vectors["v(ref_clk)"], vdd / 2)
    if edges.size < 2:
        raise lockmeas.MeasurementError("the calibration step has fewer than two decisions")
    start, stop = edges[1] - 2 * CLOCK_PERIOD - 0.2e-9, edges[1] - 0.2e-9
    inside = (time_axis >= start) & (time_axis <= stop)
    values = vectors["v(xmon.avg_lo)"][inside]
    trend = np.polyval(np.polyfit(time_axis[inside], values, 1), time_axis[inside])
    return float(np.ptp(values - trend))


def kick(vectors, vdd):
    """Largest excursion of avg_lo during the first evaluation, from its level before the decision (V)."""
    time_axis = vectors["time"]
    edge = lockmeas.rising_edges(time_axis, vectors["v(ref_clk)"], vdd / 2)[0]
    inside = (time_axis >= edge) & (time_axis <= edge + REFERENCE_PERIOD / 2)
    before = np.interp(edge - 50e-12, time_axis, vectors["v(xmon.avg_lo)"])
    excursion = vectors["v(xmon.avg_lo)"][inside] - before
    return float(excursion[np.argmax(np.abs(excursion))])


def power(vectors, vdd):
    """Monitor supply power and the power it draws from CLK_OUT (W), over one reference period."""
    time_axis = vectors["time"]
    edge = lockmeas.rising_edges(time_axis, vectors["v(ref_clk)"], vdd / 2)[0]
    start, stop = edge - 1e-9, edge - 1e-9 + REFERENCE_PERIOD
    supply = -vdd * mean_level(time_axis, vectors["i(vddm)"], start, stop)
    clock = mean_level(time_axis, vectors["v(clk_out)"] * vectors["i(vsense)"], start, stop)
    return supply, clock


def input_capacitance(session):
    """Monitor input capacitance at CLK_OUT at 500 MHz, from a small-signal run (F)."""
    output = session.send("ac lin 1 500meg 500meg", "print imag(i(vsense))")
    found = re.search(r"imag\(i\(vsense\)\)\s*=\s*([-+\d.eE]+)", output)
    if not found:
        raise spicerun.SimulationError("the small-signal run printed no input current")
    return abs(float(found.group(1))) / (2 * np.pi / CLOCK_PERIOD)


def kick_deck(header, cells, vdd, cycles):
    """The monitor with its clock input held at the parameter level, for the kickback at balance."""
    presets = " ".join(f"v({node})={{level}}" for node in settling.MONITOR_NODES)
    lines = ["* duty-cycle monitor kickback check", header, cells, monitor_text(), ".param level=0.54",
             "vdd vdd 0 {vdd}", "vddm vddm 0 {vdd}", "ven en 0 {vdd}", *reference_lines(cycles),
             "xrefbuf vdd 0 ref_in ref ref_clk vdd refbuf", "cdetector ref 0 5f", "clogic_ref ref_clk 0 10f",
             "* the clock's mean as a level, with no clock on it",
             "vlevel clk_out 0 {level}", "vsense clk_out clk_mon 0",
             "xmon vddm 0 en clk_mon ref_clk mon_lo mon_hi monitor",
             "clogic_lo mon_lo 0 10f", "clogic_hi mon_hi 0 10f",
             f".ic {presets}", ".option method=trap", ".end"]
    return "\n".join(lines) + "\n"


def kick_at_balance(header, cells, vdd, folder, cycles=KICK_CYCLES, above=KICK_ABOVE):
    """Each comparator at balance: its clock input held just above its tap for many reference cycles. The
    kickback then settles to its steady pattern, and the input difference at the later decisions, less the
    held difference, is what the kicks leave at a decision. Returns {side: (residue V, decisions)}."""
    session = Session(kick_deck(header, cells, vdd, cycles), folder, "kick")
    found = {}
    try:
        _, taps = session.run("taps", FIRST_RISE / 2, {"level": 0.5 * vdd})
        for side, tap in zip(("lo", "hi"), taps):
            level = tap + above
            stop = FIRST_RISE + (cycles - 1) * REFERENCE_PERIOD + READ_DELAY + 0.2e-9
            # No clock runs here, so the time step follows the comparators alone
            vectors, _ = session.run(f"kick_{side}", stop, {"level": level}, largest=REFERENCE_PERIOD / 100)
            time_axis = vectors["time"]
            edges, bits = decisions(time_axis, vectors["v(ref_clk)"], vectors[f"v(mon_{side})"], vdd)
            before = edges - 50e-12
            difference = (np.interp(before, time_axis, vectors[f"v(xmon.avg_{side})"])
                          - np.interp(before, time_axis, vectors[f"v(xmon.ref_{side})"]))
            settled = difference[-KICK_SETTLED:]
            found[side] = (float(settled.mean() - above), bits)
            print(f"monitor: {side} comparator held {1e3 * above:.2f} mV above its tap: input difference "
                  f"{1e3 * settled.mean():.3f} mV over the last {KICK_SETTLED} decisions, decisions "
                  + "".join("x" if bit is None else str(bit) for bit in bits), flush=True)
    finally:
        session.close()
    return found


def run_readout(header, cells, vdd, folder, offset, slope_mean):
    """One continuous run through 44, 50 and 56 % at CLK_OUT, started from the filter settled at 44 %, with
    MON_LO and MON_HI taken at every REF_CLK rising edge after the first decision."""
    sources = [duty - offset for duty in READOUT_DUTIES]
    cycles = len(sources) * READOUT_CYCLES
    stop = FIRST_RISE + cycles * REFERENCE_PERIOD
    text = deck(header, cells, vdd, sources, cycles + 1).replace(
        ".param width=0.925n delay=0.4n preset=0.6", f".param width=0.925n delay=0.4n preset={slope_mean(sources[0]):.6f}")
    print(f"monitor: readout run of {stop * 1e6:.2f} us", flush=True)
    session = Session(text, folder, "readout")
    try:
        vectors, _ = session.run("readout", stop)
    finally:
        session.close()
    time_axis = vectors["time"]
    edges, low = decisions(time_axis, vectors["v(ref_clk)"], vectors["v(mon_lo)"], vdd, delay=0.0)
    _, high = decisions(time_axis, vectors["v(ref_clk)"], vectors["v(mon_hi)"], vdd, delay=0.0)
    segments = []
    for index, duty in enumerate(READOUT_DUTIES):
        start = index * READOUT_CYCLES * REFERENCE_PERIOD
        stop_segment = start + READOUT_CYCLES * REFERENCE_PERIOD
        # The sample at an edge holds the decision of the edge before, so the first edge of a run is left out
        chosen = [position for position, edge in enumerate(edges)
                  if start < edge - FIRST_RISE + 1e-9 <= stop_segment and edge > FIRST_RISE + 1e-9]
        window = (time_axis >= start + REFERENCE_PERIOD / 2) & (time_axis <= stop_segment)
        clock = clock_figures(time_axis[window], vectors["v(clk_out)"][window], vdd, skip=1,
                              cycles=round(READOUT_CYCLES * REFERENCE_PERIOD / CLOCK_PERIOD) - 10)
        segments.append({"target_pct": round(100 * duty, 3), "clk_out_duty_pct": round(100 * clock["duty"], 3),
                         "mon_lo": [low[position] for position in chosen],
                         "mon_hi": [high[position] for position in chosen]})
    return segments


def plot_readout(raw, picture, corner):
    """The readout run's comparator inputs and outputs, from its raw file."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vectors = spicerun.read_raw(raw)
    time_axis = vectors["time"]
    vdd = float(np.max(vectors["v(ref_clk)"]))
    # Take the inputs just before each decision, where the comparators read them
    instants = lockmeas.rising_edges(time_axis, vectors["v(ref_clk)"], vdd / 2) - 50e-12
    figure, (inputs, outputs) = plt.subplots(2, 1, figsize=(8, 4.6), sharex=True,
                                             gridspec_kw={"height_ratios": [3, 1]})
    for name, label, style in (("avg_lo", "clock average, low comparator", "C0.-"),
                               ("ref_lo", "45 % tap, filtered", "C0--"),
                               ("avg_hi", "clock average, high comparator", "C1.-"),
                               ("ref_hi", "55 % tap, filtered", "C1--")):
        inputs.plot(instants * 1e6, np.interp(instants, time_axis, vectors[f"v(xmon.{name})"]) * 1e3, style,
                    lw=0.8, ms=2, label=label)
    time_axis = time_axis * 1e6
    inputs.set_ylabel("input at each decision (mV)")
    inputs.legend(fontsize=7, loc="upper left")
    inputs.grid(alpha=0.3)
    outputs.plot(time_axis, vectors["v(mon_lo)"], "C0", lw=0.8, label="MON_LO")
    outputs.plot(time_axis, vectors["v(mon_hi)"] + 0.02, "C1", lw=0.8, label="MON_HI")
    outputs.set_ylabel("output (V)")
    outputs.set_xlabel("time (us)")
    outputs.legend(fontsize=7, loc="upper left")
    outputs.grid(alpha=0.3)
    inputs.set_title(f"Monitor readout run, CLK_OUT at 44, 50 and 56 %, {corner}, schematic", fontsize=9)
    figure.text(0.99, 0.005, "generated by benches/monitor_bench.py --plot", fontsize=6, ha="right", va="bottom")
    figure.tight_layout()
    figure.savefig(picture, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner or crossing name, outside signoff")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/runs/monitor/CORNER)")
    parser.add_argument("--seed", type=int, help="a mismatch sample, outside signoff")
    parser.add_argument("--readout", metavar="JSON", help="the readout run at 44, 50 and 56 %%, written to JSON")
    parser.add_argument("--kick", action="store_true", help="only the kickback of each comparator at balance")
    parser.add_argument("--plot", metavar="PNG", help="only a picture of the readout run stored in the folder")
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    corner, vdd, header = spicerun.context()
    sample = os.environ.get("SIGNOFF_SEED")
    if args.seed and not os.environ.get("SIGNOFF_HEADER"):
        header, sample = spicerun.corner_header(corner, args.seed), str(args.seed)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/runs/monitor/{corner}")
    began = time.perf_counter()
    try:
        cells = spicerun.cells_netlist(BLOCKS) + "\n"
    except spicerun.SimulationError as error:
        print(f"monitor: {error}", file=sys.stderr)
        return 1
    print(f"monitor: {corner}" + (f", mismatch seed {sample}" if sample else "")
          + f", figures from {spicerun.source(cells, BLOCKS)} (reference buffer, output buffer, comparators and "
            "filter as transistors and kit passives)", flush=True)
    missing = [block for block in BLOCKS if not re.search(rf"(?im)^\s*\.subckt\s+{block}\s", cells)]
    if missing:
        print(f"monitor: no subcircuit {', '.join(missing)} in the netlist", file=sys.stderr)
        return 1

    if args.plot:
        raw = folder / "readout/readout.raw"
        if not raw.exists():
            print(f"monitor: {raw} is missing: run --readout first", file=sys.stderr)
            return 1
        plot_readout(raw, args.plot, corner)
        print(f"monitor: drew {args.plot} from {raw}", flush=True)
        return 0

    if args.kick:
        try:
            found = kick_at_balance(header, cells, vdd, folder / "kick")
        except (spicerun.SimulationError, lockmeas.MeasurementError, OSError, ValueError, KeyError) as error:
            print(f"monitor: {error}", file=sys.stderr)
            return 1
        for side, (residue, _) in found.items():
            print(f"kick_balance_{side}_mv = {1e3 * residue:.4f}")
        print(f"simulator_cpu_minutes = {spicerun.cpu_seconds() / 60:.2f}")
        return 0

    session = None
    try:
        # Calibrate the source against CLK_OUT at 50 %, and read power, kick and ripple there. A short
        # first step finds CLK_OUT's mean, so the longer one starts from it.
        session = Session(deck(header, cells, vdd), folder)
        bench = Bench(session, vdd)
        probe = bench.simulate(0.5, vdd / 2, SEARCH_DECISIONS)
        middle = bench.measure(0.5, count=CALIBRATION_DECISIONS, preset=probe.mean)
        vectors = bench.vectors
        supply, drawn = power(vectors, vdd)
        calibration = dict(duty=middle.duty, mean=middle.mean, kick=kick(vectors, vdd),
                           ripple=quiet_ripple(vectors, vdd), supply=supply, drawn=drawn,
                           residues={side: float(np.diff(middle.differences[side])[0]) for side in ("lo", "hi")})

        if args.readout:
            # Find the source setting for 44 % first, then run the readout in its own process
            low_step = bench.measure(READOUT_DUTIES[0] - bench.offset())
            session.close()
            session = None
            segments = run_readout(header, cells, vdd, folder / "readout", bench.offset(), bench.predicted_mean)
            record = {"generated_by": f"benches/monitor_bench.py --readout {args.readout} at {corner}, schematic: one "
                                      f"continuous transistor run of {len(READOUT_DUTIES) * READOUT_CYCLES} "
                                      f"reference cycles, MON_LO and MON_HI taken at each REF_CLK rising edge",
                      "corner": corner, "reference_period_ns": REFERENCE_PERIOD * 1e9,
                      "cycles_per_duty": READOUT_CYCLES, "source_offset_pts": round(100 * bench.offset(), 4),
                      "calibration_duty_pct": [round(100 * middle.duty, 3), round(100 * low_step.duty, 3)],
                      "segments": segments}
            Path(args.readout).write_text(json.dumps(record, indent=1) + "\n")
            for segment in segments:
                bits = {name: "".join("x" if bit is None else str(bit) for bit in segment[name])
                        for name in ("mon_lo", "mon_hi")}
                print(f"monitor: {segment['target_pct']:g} % (CLK_OUT {segment['clk_out_duty_pct']:.2f} %): "
                      f"MON_LO {bits['mon_lo']}, MON_HI {bits['mon_hi']}", flush=True)
            print(f"monitor: wrote {args.readout}", flush=True)
            print(f"simulator_cpu_minutes = {spicerun.cpu_seconds() / 60:.2f}")
            return 0

        # Find both trip points
        trips, widths, residues = [], [], []
        for threshold, side in zip(THRESHOLDS, ("lo", "hi")):
            upper = threshold > 0.5
            trip, width, steps = search(bench, threshold, upper)
            print(f"monitor: trip at {100 * threshold:g} % found at {100 * trip:.3f} % within "
                  f"{100 * width:.3f} points after {len(steps)} steps", flush=True)
            trips.append(trip)
            widths.append(width)
            residues.append(comparator_residue(steps, side, trip))
        capacitance = input_capacitance(session)
        taps = bench.taps
        record = {"generated_by": f"benches/monitor_bench.py at {corner}" + (f", mismatch seed {sample}" if sample else "")
                                  + ", schematic: every step of the search",
                  "trip_low_pct": round(100 * trips[0], 4), "trip_high_pct": round(100 * trips[1], 4),
                  "steps": [{"source": step.source, "duty": step.duty, "mean_v": step.mean, "preset_v": step.preset,
                             "mon_lo": step.low, "mon_hi": step.high} for step in bench.steps]}
        (folder / "steps.json").write_text(json.dumps(record, indent=1) + "\n")
    except (spicerun.SimulationError, lockmeas.MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"monitor: {error}", file=sys.stderr)
        return 1
    finally:
        if session:
            session.close()

    # Print the figures
    errors = [abs(trip - threshold) for trip, threshold in zip(trips, THRESHOLDS)]
    print(f"clk_out_duty_pct = {100 * calibration['duty']:.3f}")
    print(f"edge_offset_pts = {100 * (calibration['mean'] / vdd - calibration['duty']):.4f}")
    print(f"tap_lo_error_mv = {1e3 * (taps[0] - THRESHOLDS[0] * vdd):.3f}")
    print(f"tap_hi_error_mv = {1e3 * (taps[1] - THRESHOLDS[1] * vdd):.3f}")
    print(f"offset_lo_mv = {1e3 * residues[0]:.3f}")
    print(f"offset_hi_mv = {1e3 * residues[1]:.3f}")
    print(f"kick_mv = {1e3 * calibration['kick']:.3f}")
    print(f"kick_residue_lo_mv = {1e3 * calibration['residues']['lo']:.4f}")
    print(f"kick_residue_hi_mv = {1e3 * calibration['residues']['hi']:.4f}")
    print(f"ripple_mv = {1e3 * calibration['ripple']:.4f}")
    print(f"input_cap_ff = {capacitance * 1e15:.2f}")
    print(f"monitor_supply_uw = {calibration['supply'] * 1e6:.2f}")
    print(f"monitor_clock_input_uw = {calibration['drawn'] * 1e6:.2f}")
    print(f"monitor_power_uw = {(calibration['supply'] + calibration['drawn']) * 1e6:.2f}")
    print(f"trip_low_pct = {100 * trips[0]:.3f}")
    print(f"trip_high_pct = {100 * trips[1]:.3f}")
    print(f"resolution_pts = {100 * max(widths):.4f}")
    print(f"steps = {bench.count}")
    print(f"simulator_cpu_minutes = {spicerun.cpu_seconds() / 60:.2f}")
    print(f"run_minutes = {(time.perf_counter() - began) / 60:.2f}")
    print(f"trip_error_pts = {100 * max(errors):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
