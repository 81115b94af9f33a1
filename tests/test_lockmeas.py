"""Lock measurement tests"""


import numpy as np
import pytest

from benches import lockmeas

REFERENCE_PERIOD = 20e-9


def square(frequency, stop, delay=0.0, step=10e-12, vdd=1.2, edge=50e-12):
    """A trapezoidal clock, 50 % duty, rising through vdd/2 at delay + k / frequency."""
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    rise = edge * frequency
    voltage = np.interp(phase, [0, rise / 2, 0.5 - rise / 2, 0.5 + rise / 2, 1 - rise / 2, 1],
                        [0.5 * vdd, vdd, vdd, 0, 0, 0.5 * vdd])
    return time, voltage


def test_rising_edges_of_known_clock():
    time, voltage = square(500e6, 40e-9, delay=0.3e-9)
    edges = lockmeas.rising_edges(time, voltage, 0.6)
    print(f"found {edges.size} rising edges")
    assert edges.size == 20
    assert edges[:3] == pytest.approx([0.3e-9, 2.3e-9, 4.3e-9], abs=1e-13)


def test_rising_edges_ignore_falling():
    time, voltage = square(100e6, 20e-9, delay=1e-9)
    rising = lockmeas.rising_edges(time, voltage, 0.6)
    falling = lockmeas.rising_edges(time, 1.2 - voltage, 0.6)
    assert rising[0] == pytest.approx(1e-9, abs=1e-13)
    assert falling[0] == pytest.approx(6e-9, abs=1e-13)


def test_phase_error_sign_and_size():
    reference = np.arange(10) * REFERENCE_PERIOD
    _, late = lockmeas.phase_errors(reference, reference + 0.5e-9, REFERENCE_PERIOD)
    _, early = lockmeas.phase_errors(reference, reference - 0.5e-9, REFERENCE_PERIOD)
    print(f"late {late[0]:.3g} s, early {early[0]:.3g} s")
    assert late == pytest.approx(np.full(late.size, 0.5e-9), abs=1e-15)
    assert early == pytest.approx(np.full(early.size, -0.5e-9), abs=1e-15)


def test_phase_error_pairs_nearest_edge():
    reference = np.arange(5) * REFERENCE_PERIOD
    feedback = reference + 15e-9
    _, error = lockmeas.phase_errors(reference, feedback, REFERENCE_PERIOD)
    assert error == pytest.approx(np.full(error.size, -5e-9), abs=1e-15)


def test_mean_frequency_of_known_clock():
    time, voltage = square(500e6, 200e-9)
    edges = lockmeas.rising_edges(time, voltage, 0.6)
    frequency = lockmeas.mean_frequency(edges, 10e-9, 190e-9)
    print(f"mean frequency {frequency / 1e6:.4f} MHz")
    assert frequency == pytest.approx(500e6, rel=1e-6)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0]])
def test_peak_to_peak_in_both_orders(values):
    assert lockmeas.peak_to_peak(values) == pytest.approx(2.0)


def synthetic_loop(errors, output_frequency, ratio=10):
    reference = np.arange(len(errors)) * REFERENCE_PERIOD + 1e-9
    output = np.arange(0.0, reference[-1] + 2 * REFERENCE_PERIOD, 1 / output_frequency)
    return reference, np.asarray(errors, float), output


def test_judge_lock_on_settling_error():
    errors = 2e-9 * np.exp(-np.arange(60) / 5.0)
    reference, errors, output = synthetic_loop(errors, 500e6)
    result = lockmeas.judge_lock(reference, errors, output, 500e6)
    print(f"locked {result.locked}, lock time {result.lock_time * 1e9:.1f} ns")
    assert result.locked
    # The window from edge k qualifies once 2 ns (exp(-k/5) - exp(-(k+19)/5)) <= 50 ps, first at k = 19
    assert result.lock_time == pytest.approx(reference[19])


def test_judge_lock_rejects_wide_phase_error():
    errors = 30e-12 * (-1.0) ** np.arange(40)
    reference, errors, output = synthetic_loop(errors, 500e6)
    assert not lockmeas.judge_lock(reference, errors, output, 500e6).locked
    assert lockmeas.judge_lock(reference, errors / 2, output, 500e6).locked


def test_judge_lock_rejects_wrong_frequency():
    reference, errors, output = synthetic_loop(np.zeros(40), 500e6 * 1.002)
    assert not lockmeas.judge_lock(reference, errors, output, 500e6).locked
    reference, errors, output = synthetic_loop(np.zeros(40), 500e6 * 1.0005)
    assert lockmeas.judge_lock(reference, errors, output, 500e6).locked
    # An output at half the rate must never pass
    reference, errors, output = synthetic_loop(np.zeros(40), 250e6)
    assert not lockmeas.judge_lock(reference, errors, output, 500e6).locked


@pytest.mark.parametrize("case", ["empty", "nan", "backwards", "shape"])
def test_garbled_waveforms_fail(case):
    time, voltage = square(100e6, 50e-9)
    if case == "empty":
        time, voltage = time[:0], voltage[:0]
    elif case == "nan":
        voltage = voltage.copy()
        voltage[10] = np.nan
    elif case == "backwards":
        time = time[::-1].copy()
    else:
        voltage = voltage[:-1]
    with pytest.raises(lockmeas.MeasurementError):
        lockmeas.rising_edges(time, voltage, 0.6)


def test_missing_edges_fail():
    with pytest.raises(lockmeas.MeasurementError):
        lockmeas.phase_errors(np.arange(5) * REFERENCE_PERIOD, [], REFERENCE_PERIOD)
    with pytest.raises(lockmeas.MeasurementError):
        lockmeas.mean_frequency([1e-9], 0, 1e-6)
    with pytest.raises(lockmeas.MeasurementError):
        lockmeas.judge_lock(np.arange(5) * REFERENCE_PERIOD, np.zeros(5), np.arange(100) * 2e-9, 500e6)


def test_tone_amplitude_known_answer():
    time = np.linspace(0, 400e-9, 8001)
    values = 0.6 + 2e-3 * np.sin(2 * np.pi * 50e6 * time + 0.3) + 5e-3 * np.sin(2 * np.pi * 100e6 * time)
    amplitude = lockmeas.tone_amplitude(time, values, 50e6, 0, 400e-9)
    print(f"50 MHz amplitude {amplitude * 1e3:.4f} mV")
    assert amplitude == pytest.approx(2e-3, rel=1e-3)
    assert lockmeas.tone_amplitude(time, values, 100e6, 0, 400e-9) == pytest.approx(5e-3, rel=1e-3)


def test_tone_amplitude_outside_run_fails():
    time = np.arange(0, 100e-9, 0.05e-9)
    with pytest.raises(lockmeas.MeasurementError):
        lockmeas.tone_amplitude(time, np.zeros_like(time), 50e6, 50e-9, 200e-9)
    with pytest.raises(lockmeas.MeasurementError):
        lockmeas.tone_amplitude(time, np.zeros_like(time), 50e6, 0, 10e-9)
