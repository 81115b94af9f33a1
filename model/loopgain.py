"""Linear loop gain"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

REFERENCE_HZ = 50e6


@dataclass
class OperatingPoint:
    """One band at the control voltage where it gives N x f_ref, with the pump and filter at that corner."""
    ratio: int
    kvco: float              # Hz/V at the operating point
    pump_current: float      # A, the pump's gain: net charge per reference cycle per second of offset
    resistance: float        # ohm
    c1: float                # F
    c2: float                # F
    delay: float = 0.0       # s, detector, pump and divider delays in the loop
    reference_hz: float = REFERENCE_HZ
    band: int = -1
    vctrl: float = math.nan

    def __post_init__(self):
        for name in ("kvco", "pump_current", "resistance", "c1", "c2", "reference_hz"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive and finite, not {value}")
        if self.ratio < 1 or not math.isfinite(self.delay) or self.delay < 0:
            raise ValueError(f"ratio {self.ratio} or delay {self.delay} out of range")

    @property
    def sampling_delay(self):
        """Reference sampling as a delay of half a reference period, plus the circuit delays."""
        return 0.5 / self.reference_hz + self.delay


def filter_impedance(s, resistance, c1, c2):
    """Z(s) of R in series with C1, both beside C2."""
    return (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))


def open_loop(point, frequency):
    """G(j 2 pi f) = Icp Kvco Z(s) exp(-s Td) / (N s), in radians of reference phase."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    impedance = filter_impedance(s, point.resistance, point.c1, point.c2)
    return point.pump_current * point.kvco * impedance * np.exp(-s * point.sampling_delay) / (point.ratio * s)


def closed_loop(point, frequency):
    """Reference-to-output phase transfer, normalized by N: G / (1 + G)."""
    gain = open_loop(point, frequency)
    return gain / (1 + gain)


def crossover_hz(point):
    """Frequency where |G| falls through 1."""
    low, high = 1e3, 0.5 * point.reference_hz
    magnitude = lambda f: abs(open_loop(point, f)) - 1
    if magnitude(low) <= 0 or magnitude(high) >= 0:
        raise ValueError("the loop gain does not cross unity between 1 kHz and half the reference")
    return brentq(lambda f: math.log(abs(open_loop(point, f))), low, high, xtol=1e-3, rtol=1e-10)


def phase_margin_deg(point):
    crossover = crossover_hz(point)
    return 180 + math.degrees(np.angle(open_loop(point, crossover)))


def bandwidth_hz(point):
    """Closed-loop -3 dB frequency: the first frequency above the peak where |G / (1 + G)| falls to 1/sqrt(2)."""
    grid = np.logspace(3, math.log10(0.5 * point.reference_hz), 2000)
    level = np.abs(closed_loop(point, grid)) - 1 / math.sqrt(2)
    below = np.nonzero(level < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the closed loop does not fall through -3 dB between 1 kHz and half the reference")
    first = below[0]
    return brentq(lambda f: abs(closed_loop(point, f)) - 1 / math.sqrt(2), grid[first - 1], grid[first],
                  xtol=1e-3, rtol=1e-10)


def summary(point):
    """Crossover, margin and bandwidth of one operating point."""
    return dict(crossover_hz=crossover_hz(point), pm_deg=phase_margin_deg(point), bw_hz=bandwidth_hz(point))
