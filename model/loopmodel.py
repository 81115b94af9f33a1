"""Edge-by-edge loop model"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq


# The filter's preset divider holds the control node at this fraction of vdd (analog/lpf.spice)
PRESET_FRACTION = 0.475


def preset_level(vdd):
    return round(PRESET_FRACTION * vdd, 4)

REFERENCE_HZ = 50e6

# Pump code for each ratio after reset (PUMP register), chosen from the model bench's
# operating points; rtl/dobrix_ctrl.sv holds the same values
PUMP_RESET = {8: 0, 10: 0, 12: 0}

# Longest stretch over which the control voltage is taken as one analytic piece
MAX_STEP = 1e-9


@dataclass
class Blocks:
    """The blocks as measured at one corner."""
    vdd: float
    tuning: dict                 # band -> (control voltages, ring frequencies in Hz)
    pump_vctrl: np.ndarray       # control voltages of the pump sweep
    pump_up: dict                # code -> up current (A) over pump_vctrl
    pump_down: dict              # code -> down current (A) over pump_vctrl
    resistance: float            # ohm
    c1: float                    # F
    c2: float                    # F
    overlap: float               # s, both detector outputs high before reset
    divider_delay: float = 0.0   # s, ring edge to FB at the detector
    reference_delay: float = 0.0 # s, REF_IN to REF at the detector
    bias_start: float = 0.0      # s, EN to a settled bias
    reference_hz: float = REFERENCE_HZ

    def __post_init__(self):
        self.pump_vctrl = checked_axis(self.pump_vctrl, "pump control voltages")
        for name, table in (("up", self.pump_up), ("down", self.pump_down)):
            for code, current in table.items():
                current = np.asarray(current, dtype=float)
                if current.shape != self.pump_vctrl.shape or not np.all(np.isfinite(current)) or np.any(current <= 0):
                    raise ValueError(f"pump {name} current of code {code} is not a positive curve over the sweep")
                table[code] = current
        if set(self.pump_up) != set(self.pump_down):
            raise ValueError("pump up and down tables hold different codes")
        if not self.tuning:
            raise ValueError("no band in the tuning table")
        for band, (vctrl, frequency) in self.tuning.items():
            # A band measured at mid-window alone serves the band search, which reads nothing else
            vctrl = checked_axis(vctrl, f"band {band} control voltages", shortest=1)
            frequency = np.asarray(frequency, dtype=float)
            if frequency.shape != vctrl.shape or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
                raise ValueError(f"band {band}: frequencies are not positive over its control voltages")
            if np.any(np.diff(frequency) <= 0):
                raise ValueError(f"band {band}: frequency does not rise with the control voltage")
            self.tuning[band] = (vctrl, frequency)
        # Monotone cubic through the measured points, held flat beyond the ends
        self._fits = {band: PchipInterpolator(*table) if table[0].size > 1 else (lambda v, f=table[1][0]: f + 0 * v)
                      for band, table in self.tuning.items()}
        for name in ("vdd", "resistance", "c1", "c2", "reference_hz"):
            if not (math.isfinite(getattr(self, name)) and getattr(self, name) > 0):
                raise ValueError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("overlap", "divider_delay", "reference_delay", "bias_start"):
            if not (math.isfinite(getattr(self, name)) and getattr(self, name) >= 0):
                raise ValueError(f"{name} must be zero or positive, not {getattr(self, name)}")

    @property
    def vmid(self):
        return preset_level(self.vdd)

    def frequency(self, band, vctrl):
        voltages, _ = self.tuning[band]
        return self._fits[band](np.clip(vctrl, voltages[0], voltages[-1]))

    def kvco(self, band, vctrl):
        """Local gain in Hz/V, the slope of the measured segment at vctrl."""
        voltages, frequencies = self.tuning[band]
        if voltages.size < 2:
            raise ValueError(f"band {band} was measured at one control voltage only")
        index = int(np.clip(np.searchsorted(voltages, vctrl) - 1, 0, voltages.size - 2))
        return (frequencies[index + 1] - frequencies[index]) / (voltages[index + 1] - voltages[index])

    def up(self, code, vctrl):
        return np.interp(vctrl, self.pump_vctrl, self.pump_up[code])

    def down(self, code, vctrl):
        return np.interp(vctrl, self.pump_vctrl, self.pump_down[code])

    def lock_voltage(self, band, target):
        """Control voltage at which the band gives target Hz, or None outside its measured range."""
        voltages, frequencies = self.tuning[band]
        if voltages.size < 2 or not frequencies[0] <= target <= frequencies[-1]:
            return None
        return brentq(lambda v: float(self.frequency(band, v)) - target, voltages[0], voltages[-1], xtol=1e-9)


def checked_axis(values, name, shortest=2):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < shortest or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must rise strictly, with at least {shortest} points")
    return values


class Reference:
    """Reference edges on a 50 MHz grid, with an optional delay step and frequency step."""

    def __init__(self, frequency=REFERENCE_HZ, first=0.0):
        self.period = 1 / frequency
        self.first = first
        self.changes = []  # (time, delay added, new period) in time order

    def delay_at(self, time, delay):
        self.changes.append((time, delay, None))

    def frequency_at(self, time, frequency):
        self.changes.append((time, 0.0, 1 / frequency))

    def edges(self, until):
        edges, edge, period = [], self.first, self.period
        pending = sorted(self.changes)
        while edge <= until:
            while pending and pending[0][0] <= edge:
                _, delay, new_period = pending.pop(0)
                # A new period starts from the last edge ahead of the change
                if new_period:
                    edge += new_period - period if edges else 0.0
                    period = new_period
                edge += delay
            edges.append(edge)
            edge += period
        return np.array(edges)


@dataclass
class Record:
    reference: list = field(default_factory=list)      # reference edges at the detector
    feedback: list = field(default_factory=list)       # feedback edges at the detector
    mean_vctrl: list = field(default_factory=list)     # (cycle end, control voltage averaged over the cycle)
    knots: list = field(default_factory=list)          # (time, ring cycles) after each piece
    detector: list = field(default_factory=list)       # (time, UP, DN) at each change of the detector's outputs


class Loop:
    """The loop from one reference edge and one feedback edge a cycle.

    State: C1's voltage v1, the control node v2 (across C2), and the ring's phase in cycles.
    Between detector events the pump current is constant, so the filter follows
        C2 dv2/dt = I - (v2 - v1) / R,   C1 dv1/dt = (v2 - v1) / R
    exactly, and the ring's phase grows by the integral of f(v2) over time.
    """

    def __init__(self, blocks, ratio, band, code, vctrl=None, time=0.0, cycles=0.0):
        self.blocks, self.ratio, self.band, self.code = blocks, ratio, band, code
        self.v1 = self.v2 = blocks.vmid if vctrl is None else vctrl
        self.time, self.cycles = time, cycles
        self.preset = False
        self.running = True          # ring and pump powered, bias settled
        self.up = self.down = False
        self.reset_at = None
        self.arrivals = []           # feedback edges on their way through the divider's delay
        self.next_boundary = (math.floor(cycles / ratio) + 1) * ratio
        self.record = Record()
        self.record.knots.append((time, cycles))
        self._window_start, self._window_integral = time, 0.0

    # Filter pieces

    def _current(self):
        if self.preset or not self.running:
            return 0.0
        current = 0.0
        if self.up:
            current += self.blocks.up(self.code, self.v2)
        if self.down:
            current -= self.blocks.down(self.code, self.v2)
        return current

    def _piece(self, current):
        """Closed-form filter voltages over one piece of constant pump current."""
        b = self.blocks
        total = b.c1 + b.c2
        tau = b.resistance * b.c1 * b.c2 / total
        charge = b.c1 * self.v1 + b.c2 * self.v2
        difference = self.v2 - self.v1
        final = current * tau / b.c2

        def v2(t):
            u = final + (difference - final) * np.exp(-t / tau)
            return (charge + current * t + b.c1 * u) / total

        def v1(t):
            u = final + (difference - final) * np.exp(-t / tau)
            return (charge + current * t - b.c2 * u) / total

        def integral_v2(t):
            return (charge * t + current * t * t / 2
                    + b.c1 * (final * t + (difference - final) * tau * (1 - math.exp(-t / tau)))) / total

        return v1, v2, integral_v2

    def _ring_cycles(self, v2, t):
        """Ring cycles over [0, t] of a piece, by Simpson's rule on f(v2)."""
        if not self.running:
            return 0.0
        f = lambda x: self.blocks.frequency(self.band, x)
        return t / 6 * (f(v2(0.0)) + 4 * f(v2(t / 2)) + f(v2(t)))

    def _advance(self, stop):
        """Move to stop, or to the first divider boundary before it; return True at a boundary."""
        current = self._current()
        while self.time < stop:
            length = min(MAX_STEP, stop - self.time)
            if self.preset:
                self.v1 = self.v2 = self.blocks.vmid
            v1, v2, integral_v2 = self._piece(current)
            gained = self._ring_cycles(v2, length)
            crossing = self.cycles + gained >= self.next_boundary
            if crossing:
                target = self.next_boundary - self.cycles
                length = brentq(lambda t: self._ring_cycles(v2, t) - target, 0.0, length, xtol=1e-16, rtol=1e-14)
                gained = target
            self._window_integral += integral_v2(length)
            self.v1, self.v2 = float(v1(length)), float(v2(length))
            if self.preset:
                self.v1 = self.v2 = self.blocks.vmid
            self.time += length
            self.cycles += gained
            self.record.knots.append((self.time, self.cycles))
            if crossing:
                self.next_boundary += self.ratio
                self.arrivals.append(self.time + self.blocks.divider_delay)
                return True
        return False

    # Detector events

    def _outputs_changed(self):
        self.record.detector.append((self.time, self.up, self.down))

    def _both_high(self):
        if self.up and self.down and self.reset_at is None:
            self.reset_at = self.time + self.blocks.overlap

    def _reference_edge(self):
        self.record.reference.append(self.time)
        span = self.time - self._window_start
        if span > 0:
            self.record.mean_vctrl.append((self.time, self._window_integral / span))
        self._window_start, self._window_integral = self.time, 0.0
        if self.reset_at is None and not self.up:
            self.up = True
            self._outputs_changed()
            self._both_high()

    def _feedback_edge(self):
        self.record.feedback.append(self.time)
        if self.reset_at is None and not self.down:
            self.down = True
            self._outputs_changed()
            self._both_high()

    def run(self, until, reference_edges):
        """Run to until, with the reference edges given (absolute times, rising)."""
        edges = np.asarray(reference_edges, dtype=float)
        upcoming = edges[np.searchsorted(edges, self.time, side="right"):]
        index = 0
        while self.time < until:
            candidates = [until]
            if index < upcoming.size:
                candidates.append(upcoming[index])
            if self.reset_at is not None:
                candidates.append(self.reset_at)
            if self.arrivals:
                candidates.append(self.arrivals[0])
            stop = min(candidates)
            # A divider boundary that lands on an event's time must not skip that event
            if self._advance(stop) and self.time < stop:
                continue
            if self.reset_at is not None and self.time >= self.reset_at:
                self.up = self.down = False
                self.reset_at = None
                self._outputs_changed()
            if self.arrivals and self.time >= self.arrivals[0]:
                self.arrivals.pop(0)
                self._feedback_edge()
            if index < upcoming.size and self.time >= upcoming[index]:
                index += 1
                self._reference_edge()

    # Results

    def phase_errors(self):
        """Feedback minus reference edge at the detector, once a reference cycle."""
        return phase_errors(self.record.reference, self.record.feedback, 1 / self.blocks.reference_hz)

    def ring_edges(self, divide, start, stop):
        """Times at which the ring's phase passes a multiple of divide cycles (VCO/divide rising edges)."""
        knots = np.array(self.record.knots)
        times, cycles = knots[:, 0], knots[:, 1]
        inside = (times >= start) & (times <= stop)
        if inside.sum() < 2:
            return np.array([])
        first = math.ceil(cycles[inside][0] / divide) * divide
        marks = np.arange(first, cycles[inside][-1], divide)
        order = np.searchsorted(cycles, marks)
        keep = (order > 0) & (order < cycles.size)
        marks, order = marks[keep], order[keep]
        fraction = (marks - cycles[order - 1]) / (cycles[order] - cycles[order - 1])
        return times[order - 1] + fraction * (times[order] - times[order - 1])


def phase_errors(reference_edges, feedback_edges, period):
    """Feedback edge time minus reference edge time, for each reference edge that has a feedback edge
    within half a period. Positive when the feedback is late."""
    reference_edges, feedback_edges = np.asarray(reference_edges, float), np.asarray(feedback_edges, float)
    if feedback_edges.size == 0 or reference_edges.size == 0:
        raise ValueError("no reference or no feedback edges")
    nearest = np.clip(np.searchsorted(feedback_edges, reference_edges), 1, feedback_edges.size - 1)
    before, after = feedback_edges[nearest - 1], feedback_edges[nearest]
    closest = np.where(np.abs(before - reference_edges) <= np.abs(after - reference_edges), before, after)
    error = closest - reference_edges
    keep = np.abs(error) < period / 2
    return reference_edges[keep], error[keep]


def locked_start(blocks, ratio, band, code, settle_cycles=60):
    """A loop started at its lock voltage with the feedback edge on the reference edge, run to steady state.
    Returns the loop and the reference grid used."""
    vctrl = blocks.lock_voltage(band, ratio * blocks.reference_hz)
    if vctrl is None:
        raise ValueError(f"band {band} does not reach {ratio} x {blocks.reference_hz / 1e6:g} MHz")
    period = 1 / blocks.reference_hz
    reference = Reference(blocks.reference_hz, first=period)
    # Place the first feedback edge at the first reference edge, allowing for the divider's delay
    frequency = blocks.frequency(band, vctrl)
    cycles = ratio - (period - blocks.divider_delay) * frequency
    loop = Loop(blocks, ratio, band, code, vctrl=vctrl, cycles=cycles)
    loop.run(settle_cycles * period, reference.edges(settle_cycles * period))
    return loop, reference


def phase_step(blocks, ratio, band, code, delay=1e-9, duration=3e-6, before=20):
    """Phase error once a reference cycle, from `before` cycles ahead of a reference delay step to
    duration after it. Returns (times from the step, phase errors)."""
    loop, reference = locked_start(blocks, ratio, band, code)
    period = 1 / blocks.reference_hz
    step = loop.time + (before + 0.5) * period
    reference.delay_at(step, delay)
    stop = step + duration
    loop.run(stop, reference.edges(stop + period))
    times, errors = loop.phase_errors()
    keep = times >= step - before * period
    return times[keep] - step, errors[keep]


def frequency_step(blocks, ratio, band, code, relative=0.01, duration=3e-6, before=20):
    """Control voltage averaged over each reference cycle, less its mean over the `before` cycles ahead of a
    reference frequency step of `relative` (signed). Returns (cycle end times from the step, deviations)."""
    loop, reference = locked_start(blocks, ratio, band, code)
    period = 1 / blocks.reference_hz
    step = loop.time + (before + 0.5) * period
    reference.frequency_at(step, blocks.reference_hz * (1 + relative))
    stop = step + duration
    loop.run(stop, reference.edges(stop + period))
    ends, mean = np.array(loop.record.mean_vctrl).T
    ahead = (ends <= step) & (ends > step - before * period - period / 2)
    if ahead.sum() < before // 2:
        raise ValueError("too few reference cycles ahead of the frequency step")
    keep = ends > step - before * period
    return ends[keep] - step, mean[keep] - mean[ahead].mean()


def acquisition(blocks, ratio, band, code, first_error, cycles, preset=None):
    """Phase error once a reference cycle after PRESET is released with the filter at the preset level (default
    mid-window) and the first feedback edge first_error after the first reference edge. Returns (times from that
    edge, errors)."""
    period = 1 / blocks.reference_hz
    vmid = blocks.vmid if preset is None else preset
    # Release 1 ns ahead of the first reference edge, as the transistor benches do, or earlier for an early
    # feedback edge
    first = 1e-9 + max(0.0, blocks.divider_delay - first_error)
    reference = Reference(blocks.reference_hz, first=first)
    # Place the first feedback edge: cycles left to the next divider boundary at the preset frequency
    frequency = float(blocks.frequency(band, vmid))
    cycles_at_start = ratio - (first + first_error - blocks.divider_delay) * frequency

    def started(cycles_at_start, count):
        if not 0 <= cycles_at_start < ratio:
            raise ValueError(f"a first feedback edge {first_error * 1e9:.2f} ns after the reference edge needs a "
                             "divider period that this band does not give at mid-window")
        loop = Loop(blocks, ratio, band, code, vctrl=vmid, cycles=cycles_at_start)
        stop = first + (count + 0.5) * period
        loop.run(stop, reference.edges(stop))
        times, errors = loop.phase_errors()
        return times - first, errors

    # The pump acts before the first feedback edge arrives, so correct its place twice
    for _ in range(2):
        _, errors = started(cycles_at_start, 1)
        cycles_at_start -= (first_error - errors[0]) * frequency
    return started(cycles_at_start, cycles)


def step_error_pct(transistor, model):
    """Largest difference between two per-cycle responses, paired cycle by cycle from the step, in percent of the
    transistor run's largest excursion. Both are (times from the step, values); only cycles after it count."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    ours = transistor[1][transistor[0] > 0]
    theirs = model[1][model[0] > 0]
    count = min(ours.size, theirs.size)
    if count < 20 or not (np.all(np.isfinite(ours)) and np.all(np.isfinite(theirs))):
        raise ValueError(f"{ours.size} transistor and {theirs.size} model cycles after the step, too few to compare")
    peak = np.max(np.abs(ours[:count]))
    if peak == 0:
        raise ValueError("the transistor run shows no response to the step")
    return float(100 * np.max(np.abs(ours[:count] - theirs[:count])) / peak)

