"""Monitor bench measurement tests"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from benches import lockmeas, monitor_bench

VDD = 1.2
PERIOD = monitor_bench.CLOCK_PERIOD
CASES = Path(__file__).resolve().parent / "cases"


def clock(duty, cycles=8, rise=40e-12, fall=70e-12, step=2e-12):
    """A trapezoidal clock with unequal linear edges that crosses vdd/2 upward at (1 - duty) / 2 x period + k
    period and downward duty x period later, so its mean is duty x vdd."""
    delay = (1 - duty) / 2 * PERIOD
    time = np.linspace(0.0, cycles * PERIOD, round(cycles * PERIOD / step) + 1)
    phase = ((time - delay) / PERIOD) % 1.0
    corners = [0, rise / PERIOD / 2, duty - fall / PERIOD / 2, duty + fall / PERIOD / 2, 1 - rise / PERIOD / 2, 1]
    return time, np.interp(phase, corners, [VDD / 2, VDD, VDD, 0, 0, VDD / 2])


def reference_and_output(bits, delay=2e-9, settle=0.3e-9, step=10e-12):
    """A REF_CLK that rises at 4 ns + k x 20 ns, and a comparator output that takes each bit settle after
    the edge and holds it; None leaves the output at vdd/2."""
    stop = monitor_bench.FIRST_RISE + (len(bits) - 1) * monitor_bench.REFERENCE_PERIOD + delay + 0.2e-9
    time = np.arange(0.0, stop, step)
    reference = np.where(((time - monitor_bench.FIRST_RISE) % monitor_bench.REFERENCE_PERIOD
                          < monitor_bench.REFERENCE_PERIOD / 2) & (time >= monitor_bench.FIRST_RISE), VDD, 0.0)
    output = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = monitor_bench.FIRST_RISE + index * monitor_bench.REFERENCE_PERIOD + settle
        output[time >= start] = VDD / 2 if bit is None else VDD * bit
    return time, reference, output


@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_clock_duty_and_mean(duty):
    time, levels = clock(duty)
    figures = monitor_bench.clock_figures(time, levels, VDD)
    print(f"duty {duty}: read {figures['duty']:.5f}, mean {figures['mean']:.5f} V over {figures['cycles']} cycles")
    assert figures["duty"] == pytest.approx(duty, abs=2e-4)
    assert figures["mean"] == pytest.approx(duty * VDD, abs=2e-4)


def test_mean_follows_the_waveform_not_the_crossings():
    # a clock whose high level is 1.1 V: same crossings at 0.6 V, but its mean is 1.1 x duty
    time, levels = clock(0.5)
    levels = np.where(levels > VDD / 2, VDD / 2 + (levels - VDD / 2) * (1.1 - VDD / 2) / (VDD / 2), levels)
    figures = monitor_bench.clock_figures(time, levels, VDD)
    print(f"high level 1.1 V: duty {figures['duty']:.5f}, mean {figures['mean']:.5f} V")
    assert figures["duty"] == pytest.approx(0.5, abs=2e-4)
    assert figures["mean"] < 0.5 * VDD - 0.02


def test_mean_level_of_a_ramp():
    time = np.linspace(0.0, 10e-9, 101)
    assert monitor_bench.mean_level(time, time / 10e-9, 2e-9, 6e-9) == pytest.approx(0.4, abs=1e-12)
    assert monitor_bench.mean_level(time, 2 * time / 10e-9, 2.05e-9, 6.05e-9) == pytest.approx(0.81, abs=1e-12)


@pytest.mark.parametrize("case", ["not a number", "outside", "lengths differ"])
def test_mean_level_garbled_fails(case):
    time = np.linspace(0.0, 10e-9, 101)
    values, start, stop = time / 10e-9, 1e-9, 5e-9
    if case == "not a number":
        values[40] = np.nan
    elif case == "outside":
        stop = 11e-9
    else:
        values = values[:-2]
    with pytest.raises(lockmeas.MeasurementError):
        monitor_bench.mean_level(time, values, start, stop)


def test_clock_too_short_fails():
    time, levels = clock(0.5, cycles=4)
    with pytest.raises(lockmeas.MeasurementError):
        monitor_bench.clock_figures(time, levels, VDD)


@pytest.mark.parametrize("bits", [[1, 0, None], [0, 1, 1]])
def test_decisions_after_each_edge(bits):
    time, reference, output = reference_and_output(bits)
    edges, read = monitor_bench.decisions(time, reference, output, VDD, delay=2e-9)
    print(f"bits {bits}: edges {np.round(edges * 1e9, 2)} ns, read {read}")
    assert read == bits
    assert edges == pytest.approx(monitor_bench.FIRST_RISE + monitor_bench.REFERENCE_PERIOD * np.arange(3), abs=20e-12)


def test_decision_read_before_it_settles_is_the_old_one():
    # each decision settles 3 ns after its edge; read at 2 ns, the output still shows the one before
    time, reference, output = reference_and_output([1, 0, 1], settle=3e-9)
    _, read = monitor_bench.decisions(time, reference, output, VDD, delay=2e-9)
    assert read == [0, 1, 0]


@pytest.mark.parametrize("case", ["no edge", "lengths differ", "not a number"])
def test_decisions_garbled_fail(case):
    time, reference, output = reference_and_output([1, 0])
    if case == "no edge":
        reference = np.zeros_like(reference)
    elif case == "lengths differ":
        output = output[:-5]
    else:
        output[100] = np.nan
    with pytest.raises(lockmeas.MeasurementError):
        monitor_bench.decisions(time, reference, output, VDD, delay=2e-9)


def test_pass_flag_from_both_comparators():
    assert monitor_bench.passes([0, 1, 1, 0, None], [0, 0, 1, 1, 0]) == [0, 1, 0, 0, None]
    with pytest.raises(lockmeas.MeasurementError):
        monitor_bench.passes([1, 0], [0])
    with pytest.raises(lockmeas.MeasurementError):
        monitor_bench.passes([1, 2], [0, 0])


def ideal_points(trip, duties, upper):
    """Pass flags of an ideal comparator pair with one trip: set above a lower trip, clear above an upper one."""
    return [(duty, int((duty > trip) != upper)) for duty in duties]


@pytest.mark.parametrize("upper", [False, True])
@pytest.mark.parametrize("order", [1, -1])
def test_trip_point_of_a_bracket(upper, order):
    trip = 0.5512 if upper else 0.4488
    duties = [trip - 0.003, trip - 0.0004, trip + 0.0002, trip + 0.004][::order]
    found, width = monitor_bench.trip_point(ideal_points(trip, duties, upper), upper)
    print(f"{'upper' if upper else 'lower'} trip {trip}: found {found:.5f}, width {width:.5f}")
    assert found == pytest.approx(trip - 0.0001, abs=1e-9)
    assert width == pytest.approx(0.0006, abs=1e-9)


def test_trip_point_of_the_wrong_threshold_fails():
    # the lower threshold's flags read as the upper one's put every step on the wrong side of the bracket
    points = ideal_points(0.45, [0.448, 0.449, 0.451, 0.452], upper=False)
    with pytest.raises(lockmeas.MeasurementError):
        monitor_bench.trip_point(points, upper=True)


def test_overlap_and_unresolved():
    points = [(0.4500, 0), (0.4502, 1), (0.4504, 0), (0.4506, 1)]
    found, width = monitor_bench.trip_point(points, upper=False)
    assert found == pytest.approx(0.4503, abs=1e-9) and width == pytest.approx(0.0002, abs=1e-9)
    found, width = monitor_bench.trip_point([(0.449, 0), (0.4502, None), (0.452, 1)], upper=False)
    assert found == pytest.approx(0.4502, abs=1e-9) and width == 0


@pytest.mark.parametrize("points", [[(0.449, 0), (0.4495, 0)], [(0.449, 1), (0.452, 0), (0.455, 1)],
                                    [(math.nan, 0), (0.46, 1)], [(0.44, 0), (0.46, 2)]])
def test_trip_point_garbled_fails(points):
    with pytest.raises(lockmeas.MeasurementError):
        monitor_bench.trip_point(points, upper=False)


class Comparators:
    """A stand-in for the bench: CLK_OUT runs offset above the source, and the pass flag trips at two duties."""

    def __init__(self, low_trip, high_trip, offset=0.0029):
        self.low_trip, self.high_trip, self.source_offset = low_trip, high_trip, offset
        self.steps, self.count = [], 0

    def offset(self):
        return self.source_offset if self.steps else 0.0

    def measure(self, source):
        self.count += 1
        duty = source + self.source_offset
        step = monitor_bench.Step(source, duty, low=[int(duty > self.low_trip)], high=[int(duty > self.high_trip)])
        self.steps.append(step)
        return step


@pytest.mark.parametrize("low_trip, high_trip", [(0.4513, 0.5478), (0.4471, 0.5531), (0.4620, 0.5390)])
def test_search_finds_both_trips(low_trip, high_trip):
    bench = Comparators(low_trip, high_trip)
    bench.steps.append(monitor_bench.Step(0.5, 0.5029))
    found = []
    for threshold, trip in ((0.45, low_trip), (0.55, high_trip)):
        estimate, width, used = monitor_bench.search(bench, threshold, threshold > 0.5)
        print(f"trip {trip}: found {estimate:.5f} within {width:.5f} after {len(used)} steps")
        assert abs(estimate - trip) <= width / 2 + 1e-12
        assert width <= monitor_bench.RESOLUTION
        found.append(estimate)
    assert found[0] < found[1]


def test_search_without_a_trip_fails():
    bench = Comparators(0.30, 0.70)
    bench.steps.append(monitor_bench.Step(0.5, 0.5029))
    with pytest.raises(lockmeas.MeasurementError):
        monitor_bench.search(bench, 0.45, False)


def test_recorded_search_gives_its_trips():
    record = json.loads((CASES / "monitor_search_tt.json").read_text())
    assert next(iter(record)) == "generated_by"
    points = [(step["duty"], flag) for step in record["steps"]
              for flag in monitor_bench.passes(step["mon_lo"], step["mon_hi"])]
    near = {threshold: [point for point in points if abs(point[0] - threshold) < 0.02] for threshold in (0.45, 0.55)}
    low, low_width = monitor_bench.trip_point(near[0.45], upper=False)
    high, high_width = monitor_bench.trip_point(near[0.55], upper=True)
    print(f"recorded tt search: {100 * low:.4f} % and {100 * high:.4f} %, widths {100 * low_width:.4f} and "
          f"{100 * high_width:.4f} points")
    assert 100 * low == pytest.approx(record["trip_low_pct"], abs=1e-3)
    assert 100 * high == pytest.approx(record["trip_high_pct"], abs=1e-3)
    assert max(low_width, high_width) <= monitor_bench.RESOLUTION


def test_readout_record_is_complete():
    record = json.loads((CASES / "monitor_readout.json").read_text())
    assert next(iter(record)) == "generated_by"
    targets = [segment["target_pct"] for segment in record["segments"]]
    print(f"readout segments at {targets} %, "
          f"{[len(segment['mon_lo']) for segment in record['segments']]} samples")
    assert targets == [44.0, 50.0, 56.0]
    for segment in record["segments"]:
        assert len(segment["mon_lo"]) == len(segment["mon_hi"]) >= 20
        assert set(segment["mon_lo"]) | set(segment["mon_hi"]) <= {0, 1}
