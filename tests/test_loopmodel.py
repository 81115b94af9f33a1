"""Loop model tests: linear gain, edge-by-edge steps and fit inputs"""

import math

import numpy as np
import pytest
from scipy import signal

from model import loopgain, loopmodel

R, C1, C2 = 25e3, 18e-12, 0.45e-12
ICP, KVCO, RATIO = 13.1e-6, 225e6, 10


def blocks(kvco=KVCO, up=ICP, down=ICP, c2=C2, overlap=150e-12):
    """A linear band through 500 MHz at 0.6 V and a flat pump."""
    vctrl = np.linspace(0.3, 0.9, 7)
    tuning = {0: (vctrl, 500e6 + kvco * (vctrl - 0.6))}
    sweep = np.array([0.3, 0.9])
    return loopmodel.Blocks(vdd=1.2, tuning=tuning, pump_vctrl=sweep, pump_up={0: np.full(2, up)},
                            pump_down={0: np.full(2, down)}, resistance=R, c1=C1, c2=c2, overlap=overlap)


def second_order(kvco=KVCO, current=ICP):
    """Natural frequency and damping of the loop with C2 left out."""
    natural = math.sqrt(current * kvco / (RATIO * C1))
    return natural, R * C1 * natural / 2


def test_textbook_loop_known_answer():
    # With C2 a hundred-thousandth of C1 and no delay, the loop is the textbook second-order type II
    point = loopgain.OperatingPoint(ratio=RATIO, kvco=KVCO, pump_current=ICP, resistance=R, c1=C1, c2=C1 / 1e5,
                                    reference_hz=1e12)
    found = loopgain.summary(point)
    natural, damping = second_order()
    # Crossover from |G| = 1: (w^2 / wn^2)^2 = 1 + (2 zeta w / wn)^2
    x = 2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1)
    crossover = natural * math.sqrt(x) / (2 * math.pi)
    margin = math.degrees(math.atan(2 * damping * math.sqrt(x)))
    bandwidth = natural * math.sqrt(1 + 2 * damping ** 2 + math.sqrt((1 + 2 * damping ** 2) ** 2 + 1)) / (2 * math.pi)
    print(f"crossover {found['crossover_hz'] / 1e6:.4f} MHz against {crossover / 1e6:.4f}, margin "
          f"{found['pm_deg']:.2f} against {margin:.2f} deg, bandwidth {found['bw_hz'] / 1e6:.4f} against "
          f"{bandwidth / 1e6:.4f} MHz")
    assert found["crossover_hz"] == pytest.approx(crossover, rel=2e-3)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert found["bw_hz"] == pytest.approx(bandwidth, rel=2e-3)


def test_delay_and_ripple_pole_cost_margin():
    # Half a reference period of delay at about 1.2 MHz costs about 4 degrees, C2 a few more
    plain = loopgain.OperatingPoint(ratio=RATIO, kvco=KVCO, pump_current=ICP, resistance=R, c1=C1, c2=C1 / 1000,
                                    reference_hz=1e12)
    real = loopgain.OperatingPoint(ratio=RATIO, kvco=KVCO, pump_current=ICP, resistance=R, c1=C1, c2=C2)
    lost = loopgain.phase_margin_deg(plain) - loopgain.phase_margin_deg(real)
    crossover = loopgain.crossover_hz(real)
    delay_deg = 360 * crossover * 10e-9
    pole_deg = math.degrees(math.atan(2 * math.pi * crossover * R * C1 * C2 / (C1 + C2)))
    print(f"margin lost {lost:.2f} deg, delay {delay_deg:.2f} deg and pole {pole_deg:.2f} deg at "
          f"{crossover / 1e6:.3f} MHz")
    assert lost == pytest.approx(delay_deg + pole_deg, abs=1.5)


def linear_phase_step(times, kvco=KVCO, current=ICP):
    """Phase error after a 1 ns reference delay step from the continuous loop with C2: -1 ns / (1 + G)."""
    gain = current * kvco / RATIO
    numerator = gain * np.array([R * C1, 1])
    denominator = np.polymul([R * C1 * C2, C1 + C2], [1, 0, 0])
    response = signal.lti(denominator, np.polyadd(denominator, numerator))
    _, values = signal.step(response, T=times)
    return -1e-9 * values


def test_edge_model_follows_the_closed_form_step():
    times, errors = loopmodel.phase_step(blocks(), RATIO, 0, 0)
    after = times > 0
    expected = linear_phase_step(times[after])
    worst = np.max(np.abs(errors[after] - expected))
    print(f"{after.sum()} cycles after the step, largest difference {worst * 1e12:.1f} ps of 1000 ps")
    assert np.all(np.abs(errors[~after]) < 2e-12)
    assert errors[after][0] == pytest.approx(-1e-9, abs=5e-12)
    # Reference sampling shifts the discrete loop from the continuous one by a few percent
    assert worst < 0.08e-9


@pytest.mark.parametrize("slip", ["pump doubled", "gain halved"])
def test_factor_of_two_slip_is_caught(slip):
    model = blocks(up=2 * ICP, down=2 * ICP) if slip == "pump doubled" else blocks(kvco=KVCO / 2)
    times, errors = loopmodel.phase_step(model, RATIO, 0, 0)
    after = times > 0
    worst = np.max(np.abs(errors[after] - linear_phase_step(times[after])))
    print(f"{slip}: largest difference from the nominal closed form {worst * 1e12:.1f} ps")
    assert worst > 0.2e-9


def test_frequency_step_settles_at_the_new_lock_voltage():
    # A 1 % higher reference asks 5 MHz more of the ring: 5 MHz / 225 MHz/V = 22.2 mV
    times, deviation = loopmodel.frequency_step(blocks(), RATIO, 0, 0, relative=0.01)
    print(f"deviation at the end {deviation[-1] * 1e3:.2f} mV, peak {deviation.max() * 1e3:.2f} mV")
    assert deviation[-1] == pytest.approx(0.01 * 500e6 / KVCO, rel=0.02)
    assert np.all(np.abs(deviation[times < 0]) < 0.2e-3)
    down_times, down = loopmodel.frequency_step(blocks(), RATIO, 0, 0, relative=-0.01)
    assert down[-1] == pytest.approx(-0.01 * 500e6 / KVCO, rel=0.02)


def test_pump_mismatch_gives_static_offset():
    # Up 10 % weak: up (overlap + offset) = down overlap, so the feedback sits late by overlap / 9
    model = blocks(up=0.9 * ICP, down=ICP, overlap=180e-12)
    loop, _ = loopmodel.locked_start(model, RATIO, 0, 0, settle_cycles=400)
    _, errors = loop.phase_errors()
    print(f"static phase error {errors[-1] * 1e12:.2f} ps")
    assert errors[-1] == pytest.approx(20e-12, abs=1e-12)


def test_ring_edges_count_the_ring():
    loop, _ = loopmodel.locked_start(blocks(), RATIO, 0, 0)
    edges = loop.ring_edges(4, 0.5e-6, 1.0e-6)
    print(f"{edges.size} VCO/4 edges in 0.5 us")
    assert edges.size in (62, 63)
    assert np.mean(np.diff(edges)) == pytest.approx(8e-9, rel=1e-4)


@pytest.mark.parametrize("garble", ["falling band", "nan frequency", "empty axis", "negative pump", "codes differ"])
def test_garbled_fit_input_fails(garble):
    vctrl = np.linspace(0.3, 0.9, 7)
    frequency = 500e6 + KVCO * (vctrl - 0.6)
    sweep, up, down = np.array([0.3, 0.9]), {0: np.full(2, ICP)}, {0: np.full(2, ICP)}
    if garble == "falling band":
        frequency = frequency[::-1]
    elif garble == "nan frequency":
        frequency[3] = np.nan
    elif garble == "empty axis":
        vctrl, frequency = vctrl[:0], frequency[:0]
    elif garble == "negative pump":
        up = {0: np.array([ICP, -ICP])}
    else:
        down = {1: np.full(2, ICP)}
    with pytest.raises(ValueError):
        loopmodel.Blocks(vdd=1.2, tuning={0: (vctrl, frequency)}, pump_vctrl=sweep, pump_up=up, pump_down=down,
                         resistance=R, c1=C1, c2=C2, overlap=150e-12)


def test_operating_point_refuses_bad_values():
    with pytest.raises(ValueError):
        loopgain.OperatingPoint(ratio=RATIO, kvco=-KVCO, pump_current=ICP, resistance=R, c1=C1, c2=C2)
    with pytest.raises(ValueError):
        loopgain.OperatingPoint(ratio=RATIO, kvco=KVCO, pump_current=math.nan, resistance=R, c1=C1, c2=C2)


@pytest.mark.parametrize("where", ["early", "late"])
def test_step_error_known_answer_in_both_orders(where):
    times = np.arange(-5, 150) * 20e-9 + 10e-9
    transistor = np.where(times > 0, -1e-9 * np.exp(-times / 0.5e-6), 0.0)
    model = transistor.copy()
    index = 3 if where == "early" else 120
    after = np.nonzero(times > 0)[0]
    model[after[index]] += 0.15e-9
    model[after[5]] += 0.05e-9
    found = loopmodel.step_error_pct((times, transistor), (times, model))
    expected = 100 * 0.15e-9 / np.max(np.abs(transistor))
    print(f"{where}: {found:.2f} % against {expected:.2f} %")
    assert found == pytest.approx(expected, rel=1e-6)


def test_step_error_refuses_short_or_flat_runs():
    times = np.arange(-5, 10) * 20e-9 + 10e-9
    with pytest.raises(ValueError):
        loopmodel.step_error_pct((times, np.ones(times.size)), (times, np.ones(times.size)))
    times = np.arange(-5, 100) * 20e-9 + 10e-9
    with pytest.raises(ValueError):
        loopmodel.step_error_pct((times, np.zeros(times.size)), (times, np.zeros(times.size)))


def test_acquisition_starts_at_the_given_error():
    times, errors = loopmodel.acquisition(blocks(), RATIO, 0, 0, 3e-9, 150)
    print(f"first error {errors[0] * 1e9:.3f} ns, last {errors[-1] * 1e12:.2f} ps")
    assert errors[0] == pytest.approx(3e-9, abs=2e-12)
    assert times[0] == pytest.approx(0, abs=1e-12)
    assert abs(errors[-1]) < 5e-12


def test_band_measured_once_serves_the_search_only():
    vctrl = np.linspace(0.3, 0.9, 7)
    model = loopmodel.Blocks(vdd=1.2, tuning={0: (vctrl, 500e6 + KVCO * (vctrl - 0.6)), 1: ([0.6], [420e6])},
                             pump_vctrl=[0.3, 0.9], pump_up={0: np.full(2, ICP)}, pump_down={0: np.full(2, ICP)},
                             resistance=R, c1=C1, c2=C2, overlap=150e-12)
    assert float(model.frequency(1, 0.6)) == pytest.approx(420e6)
    assert model.lock_voltage(1, 420e6) is None
    with pytest.raises(ValueError):
        model.kvco(1, 0.6)
