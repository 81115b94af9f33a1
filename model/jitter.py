"""Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in
transient, so this is an estimate from simulated sensitivities and .noise at
frozen bias points. It is never the jitter of a noiseless run.

The ring's impulse sensitivity function (ISF) comes from one transient at the
lock point, loaded as in the top level, in which small charge kicks at spread
phases hit one plain ring node (ring2, since the first stage carries the
enable). Each kick's step in the later edges of every ring node gives the
phase shift per charge. The stages are alike, so each ring node takes that
ISF shifted by its own delay. With the ring's gate nodes frozen at 32 points
of the cycle, .noise gives the noise current into each ring node, and the
cyclostationary ISF formulas give the free ring's phase noise: the noise at
the offset weighted by the mean of the effective ISF (the ISF times the
noise's modulation), and the noise near each harmonic by that harmonic of it.
Kicks on each bias line that feeds every stage from a diode give the phase
shift per charge there, and with the line's noise current (its devices are
static over the cycle) the bias network's part.

The pump's output current noise comes from .noise with its legs on and off,
each state gated by its share of the reference period, which each leg's
charge in a transient gives. The filter's noise is .noise at the control node
with the pump open. In the reference buffer, the divider, the output buffer
and the ring's own output stages, each stage on an edge's path is frozen at
its crossing of vdd/2. Its noise charge over the edge (vdd/2 over the slope),
divided by its switching current, gives its time error.

Each source goes through its loop transfer and is integrated from 10 kHz to
25 MHz.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import loopgain

BAND_HZ = (10e3, 25e6)
KICKS = 24
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 1.25
TWIN_EVERY = 6
TWIN_SPACING = 2
BIAS_KICKS = 2
BIAS_SPACING = 5
# The ring's current reference leaves a tail of a few nanoseconds after enable, which the kicks' fit would
# take for their phase shifts
SETTLE_CYCLES = 40
SETTLED_CYCLES = 3
SETTLED_PERIOD = 1e-3
GUARD_CYCLES = 0.5
BIAS_GUARD_CYCLES = 2
TAIL_GRID = (0, 0.25, 0.5, 1, 1.5, 2, 3, 4, 6, 8, 12)
SOURCES = ("oscillator", "pump", "loop filter", "reference buffer", "divider", "output buffer")


class EstimateError(ValueError):
    pass


@dataclass
class Kick:
    time: float
    charge: float
    node: str
    guard: float
    twin_of: int = -1


def kick_schedule(period, ring_node, bias_nodes=()):
    """Single kicks a half cycle and 1/KICKS apart in phase, each TWIN_EVERY-th one repeated at twice the
    charge whole cycles later, then kicks on each bias line."""
    kicks, moment = [], SETTLE_CYCLES * period
    for index in range(KICKS):
        kicks.append(Kick(moment, KICK_CHARGE, ring_node, GUARD_CYCLES * period))
        if index % TWIN_EVERY == 0:
            moment += TWIN_SPACING * period
            kicks.append(Kick(moment, 2 * KICK_CHARGE, ring_node, GUARD_CYCLES * period, len(kicks) - 1))
        moment += (KICK_SPACING + 1 / KICKS) * period
    for bias_node in bias_nodes:
        for index in range(BIAS_KICKS):
            kicks.append(Kick(moment, KICK_CHARGE, bias_node, BIAS_GUARD_CYCLES * period))
            moment += (BIAS_SPACING + 1 / BIAS_KICKS) * period
    return kicks, moment + 2 * period


def settled_from(edges, cycles=SETTLED_CYCLES, tolerance=SETTLED_PERIOD):
    """The first edge from which every period to the last edge is within a tolerance of the last period."""
    edges = np.asarray(edges, float)
    periods = np.diff(edges)
    if periods.size < cycles:
        raise EstimateError(f"{periods.size} ring cycles before the first kick, fewer than {cycles}")
    off = np.nonzero(np.abs(periods / periods[-1] - 1) > tolerance)[0]
    first = off[-1] + 1 if off.size else 0
    if periods.size - first < cycles:
        raise EstimateError(f"the ring has not settled {cycles} cycles before the first kick: its period moved "
                            f"by {abs(periods[first - 1] / periods[-1] - 1) * 100:.2f} % {periods.size - first} "
                            "cycles before")
    return float(edges[first])


def fit_steps(families, kick_times, guards, period, start, tails=None):
    """Step in the edge times at each kick, by least squares over every edge family.

    Each family (one node's rising or falling edges) has its own offset and
    period, since the waveform's shape may still drift slowly; all share a
    slow drift of the period and one step per kick. Edges within a
    kick's guard time after it are left out, since the ring is still
    recovering there. A kick with a tail time constant approaches its step as
    1 - exp(-t / tail), as a slow bias line does. Returns the steps (s,
    positive when later edges come late) and the rms residual."""
    kick_times, guards = np.asarray(kick_times, float), np.asarray(guards, float)
    tails = np.zeros(kick_times.size) if tails is None else np.asarray(tails, float)
    if kick_times.size == 0:
        raise EstimateError("no kicks to fit")
    if np.any(np.diff(kick_times) <= 0):
        raise EstimateError("kick times do not rise strictly")
    if not all(np.all(np.isfinite(np.asarray(edges, float))) for edges in families):
        raise EstimateError("an edge time is not finite")
    rows, values = [], []
    count = len(families)
    span = max(float(np.max(edges)) for edges in families if len(edges)) - start
    for index, edges in enumerate(families):
        edges = np.asarray(edges, float)
        edges = edges[edges >= start]
        if edges.size == 0:
            continue
        before = np.searchsorted(kick_times, edges, side="left")
        last = np.maximum(before - 1, 0)
        recovering = (before > 0) & (edges <= kick_times[last] + guards[last])
        edges = edges[~recovering]
        cycles = np.round((edges - edges[0]) / period)
        block = np.zeros((edges.size, 2 * count + 1 + kick_times.size))
        block[:, index] = 1
        block[:, count + index] = cycles * period / span
        block[:, 2 * count] = ((edges - start) / span) ** 2
        after = np.maximum(edges[:, None] - kick_times[None, :], 0)
        settling = np.exp(-after / np.where(tails > 0, tails, 1)[None, :])
        block[:, 2 * count + 1:] = (after > 0) * np.where(tails[None, :] > 0, 1 - settling, 1)
        rows.append(block)
        values.append(edges - start)
    if not rows:
        raise EstimateError("no edges after the fit's start")
    matrix, values = np.vstack(rows), np.concatenate(values)
    used = np.any(matrix[:, :2 * count] != 0, axis=0)
    matrix = np.delete(matrix, np.nonzero(~used)[0], axis=1)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise EstimateError("the edges do not fix every kick's step: too few edges between kicks")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ solution
    return solution[-kick_times.size:], float(np.sqrt(np.mean(residual ** 2)))


def fit_kicks(families, kicks, period, start):
    """Steps of every kick, with each bias line's tail time constant chosen from a grid for the least
    residual. Returns the steps, the rms residual and {line: tail}."""
    ring_node = kicks[0].node
    lines = list(dict.fromkeys(kick.node for kick in kicks if kick.node != ring_node))
    grid = np.array(TAIL_GRID) * period
    chosen = {line: 0.0 for line in lines}

    def run(choice):
        tails = [choice.get(kick.node, 0.0) for kick in kicks]
        return fit_steps(families, [kick.time for kick in kicks], [kick.guard for kick in kicks], period, start,
                         tails)

    for _ in range(2):
        for line in lines:
            residuals = [run(chosen | {line: tail})[1] for tail in grid]
            chosen[line] = float(grid[int(np.argmin(residuals))])
    for line, tail in chosen.items():
        if tail >= grid[-1]:
            raise EstimateError(f"{line} settles too slowly for its kicks: tail {tail / period:.0f} cycles or more")
    steps, residual = run(chosen)
    return steps, residual, chosen


def kick_table(kicks, steps, reference_edges, cycle):
    """Phase of each kick's centre in cycles after the last rising crossing of the reference node, and its
    sensitivity in rad/C: an edge that comes late is a phase lost."""
    reference_edges = np.asarray(reference_edges, float)
    if len(kicks) != len(steps) or len(kicks) == 0:
        raise EstimateError(f"{len(kicks)} kicks for {len(steps)} fitted steps")
    phases = []
    for kick in kicks:
        earlier = reference_edges[reference_edges <= kick.time]
        if earlier.size == 0:
            raise EstimateError(f"no reference edge before the kick at {kick.time:g} s")
        phases.append(((kick.time + KICK_WIDTH / 2 - earlier[-1]) / cycle) % 1)
    charges = np.array([kick.charge for kick in kicks])
    return np.array(phases), -2 * math.pi * np.asarray(steps, float) / cycle / charges


def twin_ratio(kicks, sensitivity, phases):
    """Phase shift of a twice-the-charge twin over the shift that its single's charge gives at the twin's
    phase (from the singles' ISF), for the twin whose single moved the phase most. 2 when linear."""
    twins = [index for index, kick in enumerate(kicks) if kick.twin_of >= 0]
    if not twins:
        raise EstimateError("no kick at twice the charge")
    shift = np.asarray(sensitivity) * np.array([kick.charge for kick in kicks])
    largest = max(twins, key=lambda index: abs(shift[kicks[index].twin_of]))
    single = kicks[kicks[largest].twin_of]
    singles = [index for index, kick in enumerate(kicks) if kick.twin_of < 0 and kick.node == single.node]
    expected = single.charge * periodic_interp(np.asarray(phases)[singles], np.asarray(sensitivity)[singles],
                                               [phases[largest]])[0]
    return float(shift[largest] / expected)


def isf_figures(phases, sensitivity):
    """Mean and rms of an ISF sampled at phases in [0, 1), weighted by the gaps around each sample."""
    phases, sensitivity = np.asarray(phases, float), np.asarray(sensitivity, float)
    if phases.size < 3 or phases.shape != sensitivity.shape:
        raise EstimateError("an ISF needs at least three samples, one for each phase")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(sensitivity))):
        raise EstimateError("the ISF holds a value that is not finite")
    order = np.argsort(phases % 1.0)
    x, y = phases[order] % 1.0, sensitivity[order]
    if np.any(np.diff(x) <= 0):
        raise EstimateError("two ISF samples share a phase")
    gaps = np.diff(np.concatenate([x, [x[0] + 1]]))
    weights = (gaps + np.roll(gaps, 1)) / 2
    mean = float(np.sum(weights * y))
    rms = float(np.sqrt(np.sum(weights * y ** 2)))
    return mean, rms


def periodic_interp(phases, values, at):
    """Linear interpolation of a function of phase with period 1."""
    order = np.argsort(np.asarray(phases) % 1.0)
    x, y = np.asarray(phases, float)[order] % 1.0, np.asarray(values, float)[order]
    x = np.concatenate([x - 1, x, x + 1])
    y = np.concatenate([y, y, y])
    return np.interp(np.asarray(at, float) % 1.0, x, y)


def check_spectrum(frequency, psd, what):
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    if frequency.ndim != 1 or frequency.size < 2 or psd.shape[-1] != frequency.size:
        raise EstimateError(f"{what}: frequency and spectrum differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise EstimateError(f"{what}: a value is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise EstimateError(f"{what}: frequencies must be positive and rise strictly")
    if np.any(psd < 0):
        raise EstimateError(f"{what}: negative spectral density")
    return frequency, psd


def spectrum_at(frequency, psd, at):
    """Log-log interpolation of a one-sided spectrum, flat beyond its ends."""
    logf = np.log(frequency)
    floor = np.log(np.maximum(psd, 1e-300))
    where = np.log(np.clip(np.asarray(at, float), frequency[0], frequency[-1]))
    return np.exp(np.interp(where, logf, floor))


def integrate_psd(frequency, psd, low, high):
    """Integral of a one-sided spectrum from low to high, each interval taken as a power law."""
    frequency, psd = check_spectrum(frequency, psd, "integral")
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise EstimateError(f"band {low:g} to {high:g} Hz is not inside the grid "
                            f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([spectrum_at(frequency, psd, [low]), psd[inside], spectrum_at(frequency, psd, [high])])
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        power = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(power + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (power + 1) * ((f2 / f1) ** (power + 1) - 1)
    return total


def jitter_seconds(frequency, phase_psd, carrier, band=BAND_HZ):
    """RMS time jitter of a carrier from its one-sided phase spectrum (rad^2/Hz) over a band."""
    return math.sqrt(integrate_psd(frequency, phase_psd, *band)) / (2 * math.pi * carrier)


def windowed_psd(offsets, frequency, psd, width, rate):
    """Spectrum of the charge that a noise current leaves in windows of one width repeated at a rate.

    The result is the one-sided spectrum (C^2/Hz) at each offset below rate/2
    of the sequence of window integrals, with the noise at every multiple of
    the rate folded down, so white noise gives width * S / rate. Times rate^2
    it is the current noise of a gated source, and over I^2 it is the
    spectrum of a crossing's time error."""
    frequency, psd = check_spectrum(frequency, psd, "windowed spectrum")
    duty = width * rate
    if not (0 < duty <= 1):
        raise EstimateError(f"window {width:g} s at {rate:g} Hz is not within one period")

    # Fold the harmonics up to the grid's top one by one; beyond it the spectrum is flat, and
    # the sum of sinc^2 over every harmonic is 1/duty
    offsets = np.asarray(offsets, float)
    harmonic = np.arange(-math.ceil(frequency[-1] / rate) - 1, math.ceil(frequency[-1] / rate) + 2)[:, None]
    at = offsets[None, :] + harmonic * rate
    weight = np.sinc(at * width) ** 2
    folded = np.sum(weight * spectrum_at(frequency, psd, np.abs(at)), axis=0)
    rest = np.maximum(1 / duty - np.sum(weight, axis=0), 0)
    return width ** 2 * (folded + rest * psd[-1])


def ring_phase_psd(offsets, carrier, sensitivity, frequency, psd):
    """One-sided phase spectrum (rad^2/Hz) of a free ring from one node's noise.

    sensitivity holds the node's ISF (rad/C) at points spread evenly over a
    cycle and psd the node's current noise (A^2/Hz) there, one row a point.
    The noise at the offset weighs in with the mean of the effective ISF and
    the noise near the n-th harmonic with the effective ISF's n-th harmonic."""
    sensitivity = np.asarray(sensitivity, float)
    frequency, psd = check_spectrum(frequency, np.atleast_2d(psd), "node noise")
    if psd.shape[0] != sensitivity.size or sensitivity.size < 4:
        raise EstimateError("node noise and ISF differ in their number of points")
    if not np.all(np.isfinite(sensitivity)):
        raise EstimateError("the ISF holds a value that is not finite")
    points = sensitivity.size
    amplitude = np.sqrt(np.array([spectrum_at(frequency, row, offsets) for row in psd]))
    baseband = np.mean(sensitivity[:, None] * amplitude, axis=0) ** 2
    harmonics = 0.0
    phase = np.arange(points) / points
    for order in range(1, points // 2 + 1):
        near = np.sqrt(np.array([spectrum_at(frequency, row, [order * carrier])[0] for row in psd]))
        coefficient = np.mean(sensitivity * near * np.exp(-2j * math.pi * order * phase))
        harmonics += (1 if 2 * order == points else 2) * abs(coefficient) ** 2
    return (baseband + harmonics) / (2 * math.pi * np.asarray(offsets)) ** 2


def shaped(point, offsets, kind, psd):
    """Output phase spectrum (rad^2/Hz) of one source through the loop.

    kind: 'oscillator' (output phase, rad^2/Hz), 'reference' (phase at the
    detector in reference radians), 'pump' (output current, A^2/Hz), 'control'
    (voltage at the control node with the pump open, V^2/Hz) or 'output' (after
    the loop, unshaped)."""
    offsets = np.asarray(offsets, float)
    psd = np.asarray(psd, float)
    if psd.shape != offsets.shape or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise EstimateError(f"{kind} spectrum is not a finite, non-negative curve over the offsets")
    gain = loopgain.open_loop(point, offsets)
    error = np.abs(1 / (1 + gain)) ** 2
    tracking = np.abs(point.ratio * gain / (1 + gain)) ** 2
    if kind == "oscillator":
        return psd * error
    if kind == "reference":
        return psd * tracking
    if kind == "pump":
        return psd / (point.pump_current / (2 * math.pi)) ** 2 * tracking
    if kind == "control":
        return psd * (point.kvco / offsets) ** 2 * error
    if kind == "output":
        return psd
    raise EstimateError(f"no loop path for a source of kind {kind}")


def path_timing_psd(offsets, stages, results, frequency, rate, vdd):
    """Time-error spectrum (s^2/Hz) of the edges at the end of a path, and each stage's figures."""
    total, figures = np.zeros(len(offsets)), []
    for stage, (spectra, capacitance) in zip(stages, results):
        slope = abs(stage.slope)
        current = capacitance * slope
        window = vdd / 2 / slope
        part = windowed_psd(offsets, frequency, spectra[stage.node], window, rate) / current ** 2
        total += part
        near_half_rate = part[np.searchsorted(offsets, rate / 2, side="right") - 1]
        white = math.sqrt(near_half_rate * rate / 2)
        figures.append(dict(node=stage.node, slope_v_per_ns=slope * 1e-9, capacitance_ff=capacitance * 1e15,
                            white_rms_fs=white * 1e15))
    return total, figures


def offsets_for(carrier):
    return np.logspace(3, math.log10(carrier / 2), int(20 * math.log10(carrier / 2e3)) + 1)


def combine(point, offsets, carrier, ring, pump_psd, filter_psd, timing):
    """Each source's output phase spectrum through the loop, its jitter, and the total from 10 kHz to 25 MHz.

    ring holds the free ring's parts (its nodes, its bias lines and its output stages), timing the edge
    paths' time-error spectra."""
    free_ring = ring["ring"] + ring["bias"] + ring["output_stages"]
    reference_phase = (2 * math.pi * point.reference_hz) ** 2
    shaped_psd = {
        "oscillator": shaped(point, offsets, "oscillator", free_ring),
        "pump": shaped(point, offsets, "pump", pump_psd),
        "loop filter": shaped(point, offsets, "control", filter_psd),
        "reference buffer": shaped(point, offsets, "reference", reference_phase * timing["reference buffer"]),
        "divider": shaped(point, offsets, "reference", reference_phase * timing["divider"]),
        "output buffer": shaped(point, offsets, "output", (2 * math.pi * carrier) ** 2 * timing["output buffer"]),
    }
    total = sum(shaped_psd.values())
    parts = {name: jitter_seconds(offsets, psd, carrier) for name, psd in shaped_psd.items()}
    oscillator_parts = {name: jitter_seconds(offsets, shaped(point, offsets, "oscillator", psd), carrier)
                        for name, psd in ring.items()}
    return dict(jitter_s=jitter_seconds(offsets, total, carrier), parts_s=parts, frequency=offsets, psd=shaped_psd,
                free_ring_1mhz_dbc=10 * math.log10(float(spectrum_at(offsets, free_ring, [1e6])[0]) / 2),
                free_ring_psd=free_ring, oscillator_parts_s=oscillator_parts)
