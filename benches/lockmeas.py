"""Clock and lock measurements on simulated waveforms"""

from dataclasses import dataclass

import numpy as np

from model import loopmodel

WINDOW_CYCLES = 20
PHASE_PP_LIMIT = 50e-12
FREQUENCY_TOLERANCE = 1e-3
DUTY_CYCLES = 20
PERIOD_SPREAD = 0.05


class MeasurementError(ValueError):
    pass


def _checked(time, voltage):
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise MeasurementError(f"time and voltage differ in shape: {time.shape} and {voltage.shape}")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasurementError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise strictly")
    return time, voltage


def rising_edges(time, voltage, level):
    """Times at which the waveform crosses level going up, by linear interpolation."""
    time, voltage = _checked(time, voltage)
    below = voltage < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(reference_edges, feedback_edges, period):
    """Feedback edge time minus reference edge time at the detector, as the loop model pairs them."""
    if np.size(feedback_edges) == 0 or np.size(reference_edges) == 0:
        raise MeasurementError("no reference or no feedback edges")
    return loopmodel.phase_errors(reference_edges, feedback_edges, period)


def mean_frequency(edges, start, stop):
    """Mean frequency of a clock from its rising edges between start and stop."""
    inside = np.asarray(edges, float)
    inside = inside[(inside >= start) & (inside <= stop)]
    if inside.size < 2:
        raise MeasurementError(f"fewer than two clock edges between {start:g} s and {stop:g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def duty_from_edges(time_axis, voltage, level, start=0.0, cycles=DUTY_CYCLES):
    """High-time fraction and frequency over the whole cycles from the first rising edge after start."""
    voltage = np.asarray(voltage, dtype=float)
    rises = rising_edges(time_axis, voltage, level)
    falls = rising_edges(time_axis, -voltage, -level)
    rises = rises[rises >= start]
    if rises.size < cycles + 1:
        raise MeasurementError(f"{max(rises.size - 1, 0)} whole cycles after {start:g} s, fewer than {cycles}")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]

    # Check for one fall inside every cycle and no stray period
    if falls.size != rises.size - 1 or np.any(falls <= rises[:-1]) or np.any(falls >= rises[1:]):
        raise MeasurementError(f"{falls.size} falling edges inside {rises.size - 1} cycles")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > PERIOD_SPREAD):
        raise MeasurementError(f"periods from {periods.min():.4g} s to {periods.max():.4g} s, not one clock")

    highs = falls - rises[:-1]
    return dict(duty=float(highs.sum() / periods.sum()), frequency=float(periods.size / periods.sum()),
                cycles=int(periods.size), highs=highs, periods=periods)


def peak_to_peak(values):
    values = np.asarray(values, float)
    if values.size == 0:
        raise MeasurementError("no values")
    return float(values.max() - values.min())


@dataclass
class LockResult:
    locked: bool
    lock_time: float          # first reference edge from which every later window qualifies, or nan
    phase_pp: float           # phase error peak to peak over the last window
    frequency: float          # mean output frequency over the last window


def judge_lock(reference_times, errors, output_edges, target_frequency, cycles=WINDOW_CYCLES,
               pp_limit=PHASE_PP_LIMIT, tolerance=FREQUENCY_TOLERANCE):
    """Locked when the last window of consecutive reference cycles keeps its phase error within pp_limit
    peak to peak and its mean output frequency within tolerance of the target. The lock time is the
    start of the earliest window from which every window to the end qualifies."""
    reference_times, errors = np.asarray(reference_times, float), np.asarray(errors, float)
    if reference_times.size != errors.size:
        raise MeasurementError("reference times and errors differ in length")
    if reference_times.size < cycles + 1:
        raise MeasurementError(f"{reference_times.size} reference cycles, fewer than a window of {cycles} and one more")
    if np.any(np.diff(reference_times) <= 0):
        raise MeasurementError("reference edges do not rise strictly")

    def qualifies(first):
        last = first + cycles - 1
        spread = peak_to_peak(errors[first:last + 1])
        # The window spans cycles reference periods, from its first edge to the edge after its last
        frequency = mean_frequency(output_edges, reference_times[first], reference_times[last + 1])
        return spread <= pp_limit and abs(frequency / target_frequency - 1) <= tolerance, spread, frequency

    starts = range(reference_times.size - cycles)
    verdicts = [qualifies(first) for first in starts]
    settled = None
    for first in reversed(starts):
        if not verdicts[first][0]:
            break
        settled = first
    ok, spread, frequency = verdicts[-1]
    lock_time = reference_times[settled] if settled is not None else float("nan")
    return LockResult(bool(ok), float(lock_time), spread, frequency)


def tone_amplitude(time, values, frequency, start, stop, points_per_period=64):
    """Amplitude of one frequency's component of a waveform over whole periods between start and stop."""
    time, values = _checked(time, values)
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1 or start < time[0] or start + periods / frequency > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"no whole period of {frequency:g} Hz between {start:g} s and {stop:g} s inside the run")
    grid = start + np.arange(periods * points_per_period) / (points_per_period * frequency)
    sampled = np.interp(grid, time, values)
    phase = 2 * np.pi * frequency * (grid - start)
    return float(2 * abs(np.mean(sampled * np.exp(-1j * phase))))
