"""Block fit for the loop model"""

import math

import numpy as np
from scipy.optimize import least_squares

WINDOW_MARGIN = 0.35
LOAD_BAND_HZ = (1e6, 10e6)        # band around the loop's crossover in which the control node's load is read
LOAD_SPREAD = 0.10                # most that the load's capacitance may vary over that band


def window(vdd):
    return WINDOW_MARGIN, vdd - WINDOW_MARGIN


def filter_admittance(frequency, resistance, c1, c2):
    s = 2j * math.pi * frequency
    return s * c2 + 1 / (resistance + 1 / (s * c1))


def fit_loaded_filter(frequency, bare, loaded):
    """R, C1 and C2 fitted to the filter alone, and C2 with the load's capacitance added."""
    resistance, c1, c2 = fit_filter(frequency, bare)
    return resistance, c1, c2, c2 + load_capacitance(frequency, bare, loaded)


def load_capacitance(frequency, bare, loaded):
    """Capacitance that the load adds beside the filter, from the difference of the two admittances.

    Read it around the loop's crossover, and not from a second R, C1 and C2 fit. The pump's clamp amplifiers
    bootstrap their inputs less above a few MHz, so the load rises there (156 fF at 1 MHz, 166 fF at 10 MHz and
    179 fF at 30 MHz at ss, 1.14 V, 125 C), and a fitted C2 follows the highest points."""
    frequency = np.asarray(frequency, float)
    low, high = LOAD_BAND_HZ
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 6:
        raise ValueError(f"the load needs at least six points from {low / 1e6:g} to {high / 1e6:g} MHz")
    added = (1 / np.asarray(loaded, complex) - 1 / np.asarray(bare, complex))[inside]
    added = added.imag / (2 * math.pi * frequency[inside])
    if not np.all(np.isfinite(added)) or np.min(added) <= 0:
        raise ValueError("the control node's load adds no capacitance somewhere in the sweep")
    mean = float(np.mean(added))
    if np.ptp(added) > LOAD_SPREAD * mean:
        raise ValueError(f"the control node's load reads {np.min(added) * 1e15:.1f} to {np.max(added) * 1e15:.1f} fF "
                         f"from {low / 1e6:g} to {high / 1e6:g} MHz, which is not one capacitance")
    return mean


def fit_filter(frequency, impedance):
    """Fit R, C1 and C2 to Z(f) of R and C1 in series, beside C2."""
    frequency, impedance = np.asarray(frequency, float), np.asarray(impedance, complex)
    if frequency.size < 6 or not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ValueError("the filter's impedance needs at least six finite points")
    admittance = 1 / impedance
    # Start from the low-frequency capacitance, the high-frequency capacitance and conductance
    total = admittance[0].imag / (2 * math.pi * frequency[0])
    c2 = admittance[-1].imag / (2 * math.pi * frequency[-1])
    resistance = 1 / max(admittance[-1].real, 1e-12)
    start = np.log([resistance, max(total - c2, 1e-15), max(c2, 1e-16)])

    def residual(logs):
        model = filter_admittance(frequency, *np.exp(logs))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    resistance, c1, c2 = np.exp(fit.x)
    worst = np.max(np.abs(residual(fit.x)))
    if worst > 0.02:
        raise ValueError(f"the filter does not fit R, C1 and C2 (worst error {100 * worst:.1f} %)")
    return float(resistance), float(c1), float(c2)
