#!/usr/bin/env python3
"""Drift bench"""

import argparse
import copy
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from benches import ringdeck, spicerun
from model import sequencer

CELLS = ("vco", "div", "outbuf", "lpf", "monfilt")
RATIOS = (8, 10, 12)
REFERENCE_HZ = 50e6
# CNT_CLK is the ring over 4, counted over one trial of 32 reference cycles
COUNT_WINDOW = sequencer.TRIAL_CYCLES * sequencer.REFERENCE_PERIOD_PS * sequencer.PICO / 4
EDGE = 0.35
TEMPERATURES = (-40, 25, 125)
SUPPLIES = (1.14, 1.20, 1.26)
# Longest search that the logic may take, in reference cycles
MAX_SEARCH_CYCLES = 1000

# Transient sizing: slow periods after the start-up that hold 1 + MIN_CYCLES + 1 rises, and the guesses that size a run
RUN_PERIODS = 8.5
CODE_STEP = 1.18
GAIN_PER_V = 0.55
FIRST_GUESS_HZ = 500e6
ATTEMPTS = 3

# A run that starts from its own band's levels at another control voltage only moves that voltage, and its period
# came within 0.1 % after 4 to 10 ns in every such step tried on the three corners' models (from the preset level
# to either end of the window, bands 0, 4, 6 and 7). The first of those runs is timed, as the oscillator bench
# times WARM_START, and the bench stops where it is later.
SAME_BAND_START = 20e-9


class Condition(NamedTuple):
    vdd: float
    temp: float

    def label(self):
        return f"{self.vdd:.2f} V {self.temp:g} C"

    def name(self):
        return f"{self.vdd:.2f}".replace(".", "v") + f"_{self.temp:g}c".replace("-", "m")


@dataclass(frozen=True)
class Pick:
    band: int
    fail: bool          # the search raises search_fail and never releases PRESET
    trials: tuple       # (code, count) of each trial, in order


@dataclass(frozen=True)
class Case:
    group: str
    search: Condition
    held: Condition
    ratio: int
    band: int
    fail: bool
    vctrl: float
    how: str            # inside, extrapolated, or tangent where the quadratic turns before the target
    margin: float


def groups_at(vdd, temp):
    """The temperature group at the corner's supply and the supply group at its temperature."""
    return {"temperature": [Condition(float(vdd), float(value)) for value in TEMPERATURES],
            "supply": [Condition(float(value), float(temp)) for value in SUPPLIES]}


# A die searched cold at the top of the supply range that warms while its supply sags, and the reverse
COMBINED = [Condition(SUPPLIES[-1], TEMPERATURES[0]), Condition(SUPPLIES[0], TEMPERATURES[-1])]


def distinct(groups):
    return list(dict.fromkeys(condition for conditions in groups.values() for condition in conditions))


def readings(frequency):
    """The counts that a trial can read: the floor or the ceiling of f x 160 ns, by phase."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"a trial frequency of {frequency} Hz")
    # Round off the last bits so that a whole count does not read two ways
    exact = round(frequency * COUNT_WINDOW, 9)
    return sorted({math.floor(exact), math.ceil(exact)})


def search(frequency_of, ratio):
    """Every band that the logic's search can pick, over every floor and ceiling reading of its trials.

    The search runs on the sequencer itself, one reference edge a call, and
    each trial's count is fed in at its first counting edge. A trial whose
    count can read two ways splits the search in two.
    """
    pending, picks = [sequencer.Sequencer(sequencer.Settings(ratio=ratio))], []
    while pending:
        logic = pending.pop()

        # Clock to the next counting edge or to the choice
        while logic.state not in (sequencer.COUNT, sequencer.CHOOSE):
            if logic.cycle >= MAX_SEARCH_CYCLES:
                raise RuntimeError(f"the search at N = {ratio} ran past {MAX_SEARCH_CYCLES} cycles")
            logic.clock(0)
        if logic.state == sequencer.CHOOSE:
            logic.clock(0)
            trials = tuple((trial.code, trial.count) for trial in logic.trials)
            picks.append(Pick(logic.band, logic.search_fail, trials))
            continue

        # Count the trial's code both ways
        for count in readings(float(frequency_of(logic.band))):
            branch = copy.deepcopy(logic)
            branch.clock(count)
            for _ in range(sequencer.TRIAL_CYCLES - 1):
                branch.clock(0)
            if branch.state == sequencer.COUNT:
                raise RuntimeError(f"the trial of code {logic.band} did not end after {sequencer.TRIAL_CYCLES} cycles")
            pending.append(branch)
    return sorted(set(picks), key=lambda pick: pick.trials)


def held_bands(picks):
    """{band: whether every search that picks it fails}, in code order."""
    found = {}
    for pick in picks:
        found[pick.band] = found.get(pick.band, True) and pick.fail
    return dict(sorted(found.items()))


def control_voltage(voltages, frequencies, target):
    """Control voltage at which a band gives the target, from three points of its curve.

    ln f is taken as the quadratic through the points. Of the two roots only
    the one on the rising side counts. Where the quadratic turns before it
    reaches the target, the tangent at the nearer end point stands in.
    Returns (voltage, how).
    """
    volts = np.asarray(voltages, dtype=float)
    values = np.asarray(frequencies, dtype=float)
    if volts.shape != (3,) or values.shape != (3,):
        raise ValueError(f"need three control voltages and three frequencies, not {volts.size} and {values.size}")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values)) and np.all(values > 0)):
        raise ValueError(f"frequencies must be positive and finite: {values}")
    if np.any(np.diff(volts) <= 0):
        raise ValueError(f"control voltages must rise: {volts}")
    if np.any(np.diff(values) <= 0):
        raise ValueError("the band's frequency does not rise with the control voltage: "
                         + ", ".join(f"{value / 1e6:.2f} MHz" for value in values))
    if not (math.isfinite(target) and target > 0):
        raise ValueError(f"a target of {target} Hz")
    logs, goal = np.log(values), math.log(target)
    a, b, c = np.linalg.solve(np.vander(volts, 3), logs)
    inside = logs[0] <= goal <= logs[-1]

    # Take the root where the slope 2 a v + b is +sqrt(D)
    constant = c - goal
    discriminant = b * b - 4 * a * constant
    if discriminant > 0:
        root = math.sqrt(discriminant)
        voltage = -2 * constant / (b + root) if b >= 0 else (-b + root) / (2 * a)
        return float(voltage), "inside" if inside else "extrapolated"

    # Follow the tangent at the nearer end
    end = 0 if goal < logs[0] else 2
    slope = 2 * a * volts[end] + b
    return float(volts[end] + (goal - logs[end]) / slope), "tangent"


def search_line(condition, ratio, preset, picks, found):
    """One log line: each counted code's f x 160 ns and the bands picked, with the readings behind each."""
    codes = sorted({code for pick in picks for code, _ in pick.trials})
    counts = ", ".join(f"code {code} {found[(condition, code, round(preset, 4))] * COUNT_WINDOW:.2f}" for code in codes)
    outcomes = []
    for band, fail in held_bands(picks).items():
        first = next(pick for pick in picks if pick.band == band)
        reads = " ".join(f"{code}:{count}" for code, count in first.trials)
        outcomes.append(f"band {band}" + (" with search_fail" if fail else "") + f" (read {reads})")
    return f"drift: {condition.label()}, N = {ratio}, {8 * ratio} counts wanted: {counts} -> " + " or ".join(outcomes)


def drift_cases(groups, presets, frequency, ratios=RATIOS, log=print):
    """The searches at each condition and every picked band held at each condition of its group.

    frequency(condition, band, vctrl) gives the ring in Hz; each point is asked
    for once. presets holds the preset level of each condition. Returns
    ({(condition, ratio): [Pick]}, [Case]).
    """
    conditions = distinct(groups)
    missing = [condition.label() for condition in conditions if condition not in presets]
    if missing:
        raise ValueError("no preset level at " + ", ".join(missing))
    found = {}

    def point(condition, band, vctrl):
        key = (condition, band, round(float(vctrl), 4))
        if key not in found:
            value = float(frequency(*key))
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"band {band} at {key[2]} V, {condition.label()}: {value} Hz")
            found[key] = value
        return found[key]

    # Search at each condition's preset level
    picks = {}
    for condition in conditions:
        for ratio in ratios:
            picks[(condition, ratio)] = search(lambda code: point(condition, code, presets[condition]), ratio)
            log(search_line(condition, ratio, presets[condition], picks[(condition, ratio)], found))

    # Collect the held points, then measure them one condition at a time
    wanted = {condition: [] for condition in conditions}
    for conditions_of_group in groups.values():
        for searched in conditions_of_group:
            for ratio in ratios:
                for band in held_bands(picks[(searched, ratio)]):
                    for held in conditions_of_group:
                        wanted[held] += [(band, value) for value in window_points(held, presets[held])]
    for held, points in wanted.items():
        for band, value in sorted(dict.fromkeys(points), key=lambda item: (item[0], -item[1])):
            point(held, band, value)

    # Find each case's control voltage and margin
    cases = []
    for group, conditions_of_group in groups.items():
        for searched in conditions_of_group:
            for ratio in ratios:
                target = ratio * REFERENCE_HZ
                for band, fail in held_bands(picks[(searched, ratio)]).items():
                    for held in conditions_of_group:
                        volts = window_points(held, presets[held])
                        vctrl, how = control_voltage(volts, [point(held, band, value) for value in volts], target)
                        margin = min(vctrl - volts[0], volts[-1] - vctrl)
                        cases.append(Case(group, searched, held, ratio, band, fail, vctrl, how, margin))
    return picks, cases


def window_points(condition, preset):
    """Bottom of the window, the preset level and the top, at one condition."""
    low, high = EDGE, round(condition.vdd - EDGE, 4)
    if not low < preset < high:
        raise ValueError(f"the preset level {preset:.4f} V lies outside the window at {condition.label()}")
    return [low, round(float(preset), 4), high]


def figures(cases, groups):
    """Least margin of each group over its held cases (search and held conditions apart), and at the
    search conditions themselves."""
    result = {}
    for group in groups:
        moved = [case.margin for case in cases if case.group == group and case.held != case.search]
        if not moved:
            raise ValueError(f"no held case in the {group} group")
        result[f"margin_{group}_v"] = min(moved)
    searched = [case.margin for case in cases if case.held == case.search]
    if searched:
        result["margin_at_search_v"] = min(searched)
    return result


def print_cases(cases):
    print("drift: group | searched at | held at | N | band | control V | margin V | note")
    for case in cases:
        notes = []
        if case.held == case.search:
            notes.append("searched here, not in the figure")
        if case.how == "extrapolated":
            notes.append("extrapolated beyond the window")
        elif case.how == "tangent":
            notes.append("extrapolated on the end tangent")
        if case.fail:
            notes.append("search fails")
        print(f"drift: {case.group} | {case.search.label()} | {case.held.label()} | {case.ratio} | {case.band} | "
              f"{case.vctrl:.4f} | {case.margin:+.4f} | {', '.join(notes)}")


def preset_level(folder, header, cells, condition):
    """The filter's control node with PRESET and EN high, by an operating point of the filter alone."""
    ports = spicerun.subcircuits(cells).get("lpf", ([], []))[0]
    if ports != ["vdd", "vss", "vctrl", "preset", "en"]:
        raise ValueError(f"the lpf subcircuit has ports {ports}, not VDD VSS VCTRL PRESET EN")
    text = "\n".join([f"* filter preset level at {condition.label()}",
                      ringdeck.condition_header(header, condition.vdd, condition.temp), cells,
                      "Vdd vdd 0 {vdd}", "Xlpf vdd 0 vctrl vdd vdd lpf",
                      ".control", "op", "print v(vctrl)", ".endc", ".end"]) + "\n"
    log = spicerun.run(text, Path(folder) / condition.name(), "preset")
    found = re.findall(r"(?m)^\s*v\(vctrl\)\s*=\s*([-+\d.eE]+)\s*$", log)
    if len(found) != 1:
        raise spicerun.SimulationError(f"{folder}/{condition.name()}: no preset level in the log")
    return float(found[0])


class Ring:
    """The loaded ring in one ngspice session at a time. A condition's first run starts from zero. A run in a band
    already measured at its condition starts from that band's levels at the nearest control voltage, and any other
    run from the levels that the condition's first run left. The session opens again whenever those levels change."""

    def __init__(self, folder, header, cells):
        self.folder, self.header, self.cells = Path(folder), header, cells
        self.session, self.source = None, None
        self.found, self.levels, self.first = {}, {}, {}
        self.timed = False
        self.runs = self.sessions = 0
        self.starts = dict.fromkeys(("from zero", "warm", "own band"), 0)

    def open(self, condition, source):
        if self.session is not None and self.source == (condition, source):
            return
        self.close()
        levels = self.levels[source] if source else None
        lines = ringdeck.ring_lines(self.condition_header(condition), self.cells, condition.vdd, 0, front=True,
                                     levels=levels)
        text = "\n".join([f"* drift ring at {condition.label()}", *lines, ".end"]) + "\n"
        self.sessions += 1
        self.session = spicerun.Session(text, self.folder / condition.name(), f"ring{self.sessions}")
        self.source = (condition, source)

    def close(self):
        if self.session is not None:
            self.session.close()
        self.session, self.source = None, None

    def condition_header(self, condition):
        return ringdeck.condition_header(self.header, condition.vdd, condition.temp)

    def start(self, condition, band, vctrl):
        """(levels, skip): the point whose levels a run starts from (None from zero) and the start-up it skips."""
        if condition not in self.first:
            return None, ringdeck.START
        own = [key for key in self.levels if key[:2] == (condition, band) and key[2] != vctrl]
        if own:
            return min(own, key=lambda key: (abs(key[2] - vctrl), key[2])), SAME_BAND_START
        return self.first[condition], ringdeck.WARM_START

    def guess(self, condition, band, vctrl):
        """(frequency, room) from the nearest point measured so far."""
        best = (FIRST_GUESS_HZ, 1.8)
        for (other, code, value), frequency in self.found.items():
            room = 1.08 + 0.06 * abs(code - band) + 0.3 * abs(vctrl - value) + (0.12 if other != condition else 0)
            if room < best[1]:
                best = (frequency * CODE_STEP ** (code - band) * math.exp(GAIN_PER_V * (vctrl - value)), room)
        return best

    def frequency(self, condition, band, vctrl):
        estimate, room = self.guess(condition, band, vctrl)
        fast, slow = estimate * room, estimate / room
        header = self.condition_header(condition)
        source, start = self.start(condition, band, vctrl)
        timed = start == SAME_BAND_START and not self.timed
        for attempt in range(ATTEMPTS):
            self.open(condition, source)
            self.runs += 1
            step, stop = run_size(fast, slow, start, timed)
            name = f"band{band}_{vctrl:.4f}v_{attempt}.txt"
            output = self.session.send(
                *(f"alter vband{bit} dc = {((band >> bit) & 1) * condition.vdd:g}" for bit in range(3)),
                f"alter vctrl dc = {vctrl:.4f}",
                f"tran {step:.4g} {stop:.4g} 0 {step:.4g}" + ("" if source else " uic"),
                f"wrdata {name} v(out) i(vvco)", *ringdeck.level_commands(self.cells), "destroy all")
            levels = ringdeck.keep_levels(output, header, self.cells, condition.vdd, band)
            table = np.loadtxt(self.session.folder / name)

            # Run longer when the ring came out slower than the guess, finer when faster
            try:
                cycle = ringdeck.cycle_figures(table[:, 0], table[:, 1], table[:, 3], condition.vdd, start=start)
            except spicerun.SimulationError:
                slow /= 1.6
                continue
            if cycle["steps"] < ringdeck.STEPS_PER_CYCLE:
                fast = cycle["frequency"] * 1.02
                continue

            # Time the first run that starts from its own band's levels
            if timed:
                settled = ringdeck.settled_after(self.session.folder / name, condition.vdd)
                print(f"drift: {condition.label()}, band {band} from {source[2]:.4f} V to {vctrl:.4f} V: period "
                      f"within 0.1 % of its final value after {settled * 1e9:.1f} ns", flush=True)
                if settled > SAME_BAND_START:
                    raise spicerun.SimulationError(
                        f"{condition.label()}: the ring settles {settled * 1e9:.1f} ns after a run starts from its "
                        f"own band's levels, later than the {SAME_BAND_START * 1e9:.0f} ns that those runs skip")
                self.timed = True

            self.found[(condition, band, vctrl)] = cycle["frequency"]
            self.levels[(condition, band, vctrl)] = levels
            self.first.setdefault(condition, (condition, band, vctrl))
            if source is None:
                how, words = "from zero", ""
            elif start == ringdeck.WARM_START:
                how, words = "warm", ", warm start"
            else:
                how, words = "own band", f", from its levels at {source[2]:.4f} V"
            self.starts[how] += 1
            print(f"drift: {condition.label()}, band {band} at {vctrl:.4f} V: {cycle['frequency'] / 1e6:.2f} MHz "
                  f"({cycle['cycles']} cycles, {cycle['steps']:.0f} steps a cycle{words})", flush=True)
            return cycle["frequency"]
        raise spicerun.SimulationError(f"{condition.label()}: band {band} at {vctrl:.4f} V gave no settled "
                                       f"frequency in {ATTEMPTS} runs")


def run_size(fast, slow, start, timed=False):
    """(step, stop) of a run that skips start and then holds RUN_PERIODS of the slow guess, at STEPS_PER_CYCLE + 1
    steps of the fast one. A timed run takes START_STEPS_PER_CYCLE and runs at least twice start and 13 slow
    periods, so that its last five periods give the final one."""
    if not timed:
        return 1 / (fast * (ringdeck.STEPS_PER_CYCLE + 1)), start + RUN_PERIODS / slow
    return 1 / (fast * ringdeck.START_STEPS_PER_CYCLE), max(start + RUN_PERIODS / slow, 2 * start, 13 / slow)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner or crossing name, outside signoff")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/runs/drift/CORNER)")
    parser.add_argument("--combined", action="store_true",
                        help="instead, a band searched at 1.26 V and -40 C held at 1.14 V and 125 C, and the reverse")
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    began = time.time()
    ring = None
    try:
        corner, vdd, header = spicerun.context()
        temp = ringdeck.corner_temperature(corner)
        folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/runs/drift/{corner}")
        cells = spicerun.cells_netlist()
        print(f"drift: {corner}, figures from {spicerun.source(cells, CELLS)}; the ring drives "
              f"{ringdeck.load_words(cells, corner)}", flush=True)
        groups = {"combined": COMBINED} if args.combined else groups_at(vdd, temp)

        # Find each condition's preset level
        presets = {}
        for condition in distinct(groups):
            presets[condition] = preset_level(folder / "preset", header, cells, condition)
            print(f"drift: {condition.label()}: preset level {presets[condition]:.4f} V, window {EDGE} to "
                  f"{condition.vdd - EDGE:.2f} V", flush=True)

        # Search, hold and measure
        ring = Ring(folder / "ring", header, cells)
        picks, cases = drift_cases(groups, presets, ring.frequency)
        ring.close()
        result = figures(cases, groups)
    except (spicerun.SimulationError, OSError, ValueError, RuntimeError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    finally:
        if ring is not None:
            ring.close()

    # Print the cases and the figures
    print_cases(cases)
    starts = ", ".join(f"{count} {how}" for how, count in ring.starts.items())
    print(f"drift: {len(ring.found)} ring points in {ring.runs} transients ({starts})")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    cpu = spicerun.cpu_seconds()
    print(f"ngspice_cpu_min = {cpu / 60:.2f}")
    print(f"drift: {time.time() - began:.0f} s, {cpu:.0f} CPU-s in ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
