"""Operating point of a loop run: ratio, band, tuning curve and pump code"""

import math
from pathlib import Path

import numpy as np

from benches import lockmeas, ringdeck, settling, spicerun
from model import loopmodel

REFERENCE_HZ = 50e6
FILTER_R = 13.5e3
CROSSOVER_HZ = 1.4e6
UNIT_CURRENT = 4.375e-6
SEARCH_FIRST_ROOM = 1.8
SEARCH_CODE_STEP = 1.35


def pick_operating_point(table, vctrl_values, vdd, ratio):
    """Band whose frequency at the preset level is nearest N x 50 MHz, its gain there, and the pump code
    that puts the crossover nearest its design value."""
    target, middle = ratio * REFERENCE_HZ, loopmodel.preset_level(vdd)
    at_middle = {band: np.interp(middle, vctrl_values, table[band]) for band in table}
    band = min(at_middle, key=lambda code: abs(at_middle[code] - target))
    slope = np.gradient(np.asarray(table[band]), np.asarray(vctrl_values))
    kvco = float(np.interp(middle, vctrl_values, slope))
    wanted = 2 * math.pi * ratio * CROSSOVER_HZ / (FILTER_R * kvco)
    code = int(np.clip(round(wanted / UNIT_CURRENT - 3), 0, 3))
    return band, float(at_middle[band]), kvco, code


def pump_reset(ratio):
    """The PUMP register's reset value for the ratio from the model, or None while the model has none."""
    value = getattr(loopmodel, "PUMP_RESET", {}).get(ratio)
    return None if value is None else int(value)


def pump_code(ratio, fallback):
    """The PUMP register's reset value for the ratio, else the code from the gain at mid-window."""
    value = pump_reset(ratio)
    if value is None:
        return fallback, "from the gain at mid-window"
    return value, "PUMP reset value of the model"


def divide_ratio(given, environment):
    """The divide ratio from the command line, else from SIGNOFF_RATIO, which signoff may write as 10.0."""
    if given is not None:
        return given
    text = environment.get("SIGNOFF_RATIO", "10")
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_RATIO is {text!r}, not a number") from None
    if not value.is_integer():
        raise ValueError(f"SIGNOFF_RATIO is {text!r}, not a whole ratio")
    return int(value)


def cpu_minutes():
    return spicerun.cpu_seconds() / 60


def bisect_band(frequency_of, target, codes=8):
    """The logic's band search on measured frequencies (code 0 the fastest): a bisection between codes -1 and
    `codes`, from the middle code, until the last code at or above the target and the first below it are
    neighbours; then the nearer of the two, the faster on a tie, or the end code when the target lies beyond it.
    Returns (band, {code: frequency of every trial})."""
    found = {}
    above, below, trial = 0, codes, codes // 2
    while True:
        found[trial] = float(frequency_of(trial))
        if not (math.isfinite(found[trial]) and found[trial] > 0):
            raise lockmeas.MeasurementError(f"band {trial} gave {found[trial]} Hz")
        if found[trial] >= target:
            above = trial + 1
        else:
            below = trial
        if above == below:
            break
        trial = (above + below) >> 1
    order = sorted(found)
    if any(found[slow] >= found[fast] for fast, slow in zip(order, order[1:])):
        raise lockmeas.MeasurementError("the measured bands do not slow down with the code: " + ", ".join(
            f"band {code} {found[code] / 1e6:.1f} MHz" for code in order))
    if above == 0:
        return 0, found
    if below == codes:
        return codes - 1, found
    faster, slower = above - 1, below
    band = faster if found[faster] - target <= target - found[slower] else slower
    return band, found


def trial_window(code, found, target):
    """Lowest and highest frequency (Hz) that a trial of code may give, from the codes measured so far."""
    faster = [other for other in found if other < code]
    slower = [other for other in found if other > code]
    if faster and slower:
        return found[min(slower)], found[max(faster)]
    if faster:
        nearest = max(faster)
        return found[nearest] / SEARCH_CODE_STEP ** (code - nearest), found[nearest]
    if slower:
        nearest = min(slower)
        return found[nearest], found[nearest] * SEARCH_CODE_STEP ** (nearest - code)
    return target / SEARCH_FIRST_ROOM, target * SEARCH_FIRST_ROOM


def measure(folder, header, cells, vdd, ratio, log=print):
    """The band that the logic's search picks at the preset level, then its tuning curve over the window and a margin.
    The ring is loaded by the divider's first stages only, as in the oscillator bench; the ring run at the lock
    point, with the whole divider, corrects the curve there."""
    target = ratio * REFERENCE_HZ
    voltages = settling.table_voltages(vdd)
    middle = loopmodel.preset_level(vdd)
    found = {}

    # Size each trial's transient from the codes already measured
    def trial(code):
        low, high = trial_window(code, found, target)
        step, span = 1 / (high * (ringdeck.STEPS_PER_CYCLE + 1)), 10 / low
        value = ringdeck.run_band(Path(folder) / "bands", header, cells, vdd, code, [middle], step, span,
                                   front=True)[0]["frequency"]
        found[code] = value
        log(f"band {code} gives {value / 1e6:.1f} MHz at {middle} V")
        return value

    # Measure the curve in one deck: a trial's finer step reads up to 0.2 % faster than the curve's own
    band, found = bisect_band(trial, target)
    row = ringdeck.measure(Path(folder) / "tuning", voltages, bands=[band], header=header, cells=cells, vdd=vdd,
                            first_period=1 / found[band], front=True)[band]
    return band, found, settling.TuningCurve(voltages, row)
