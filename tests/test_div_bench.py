"""Divider bench search and clock checks"""

import math

import numpy as np
import pytest

from benches import div_bench

PERIOD = 1e-9
VDD = 1.2


def threshold(limit):
    """A divider that divides right up to limit MHz."""
    def passes(mhz):
        return mhz <= limit, "" if mhz <= limit else "too fast"
    return passes


def clock(edges, step=5e-12, low=0.0, high=VDD, duty=0.5):
    """A square clock that rises at each given time and falls duty of the way to the next rise."""
    edges = np.asarray(edges, float)
    time_axis = np.arange(edges[0] - 1e-9, edges[-1] + 2e-9, step)
    voltage = np.full(time_axis.shape, low)
    for first, second in zip(edges, [*edges[1:], edges[-1] + (edges[-1] - edges[-2])]):
        voltage[(time_axis >= first) & (time_axis < first + duty * (second - first))] = high
    return time_axis, voltage


@pytest.mark.parametrize("limit", [510.0, 777.0, 1234.5, 1999.0, 2490.0])
def test_bisection_brackets_the_limit_within_two_percent_in_seven_runs(limit):
    search = div_bench.bisect(threshold(limit))
    frequencies = [mhz for mhz, _, _ in search.runs]
    print(f"limit {limit} MHz: runs {frequencies}, bracket {search.low} to {search.high}, figure {search.figure}")
    assert len(search.runs) == div_bench.MAX_RUNS
    assert search.high <= search.low * (1 + div_bench.BRACKET)
    assert search.low <= limit < search.high
    assert search.figure == search.low
    assert limit / search.figure - 1 <= div_bench.BRACKET


def test_bisection_takes_geometric_middles():
    search = div_bench.bisect(threshold(1234.5))
    low, high = div_bench.LOW_MHZ, div_bench.HIGH_MHZ
    for mhz, ok, _ in search.runs:
        assert mhz == pytest.approx(math.sqrt(low * high), abs=0.05)
        low, high = (mhz, high) if ok else (low, mhz)
    print("every run sits at the geometric middle of the bracket before it: "
          + ", ".join(f"{mhz:.1f}" for mhz, _, _ in search.runs))
    assert search.runs[0][0] == pytest.approx(1118.0)


def test_six_halvings_are_not_enough():
    # Six halvings of 2500/500 leave 2.55 %, so the seventh run is needed wherever the figure lies
    ratio = div_bench.HIGH_MHZ / div_bench.LOW_MHZ
    print(f"bracket ratio after six runs {ratio ** (1 / 64):.4f}, after seven {ratio ** (1 / 128):.4f}")
    assert ratio ** (1 / 64) > 1 + div_bench.BRACKET >= ratio ** (1 / 128)


def test_bisection_stops_once_the_bracket_is_narrow():
    search = div_bench.bisect(threshold(1000.0), low=990.0, high=1020.0)
    print(f"bracket 990 to 1020 MHz: runs {[mhz for mhz, _, _ in search.runs]}")
    assert [mhz for mhz, _, _ in search.runs] == [1004.9]
    assert search.figure == pytest.approx(0.0)
    assert (search.low, search.high) == (990.0, 1004.9)


def test_a_divider_that_always_passes_reads_the_highest_run():
    search = div_bench.bisect(threshold(1e9))
    print(f"always passes: figure {search.figure} MHz, bracket {search.low} to {search.high}")
    assert all(ok for _, ok, _ in search.runs)
    assert search.figure == max(mhz for mhz, _, _ in search.runs)
    assert search.figure == pytest.approx(2500 / 5 ** (1 / 128), abs=0.1)


def test_a_divider_that_never_passes_reads_zero():
    search = div_bench.bisect(threshold(0.0))
    print(f"never passes: figure {search.figure}, lowest run {search.runs[-1][0]} MHz, reason {search.runs[-1][2]!r}")
    assert search.figure == 0.0
    assert not any(ok for _, ok, _ in search.runs)
    assert search.runs[-1][0] == pytest.approx(500 * 5 ** (1 / 128), abs=0.1)


def test_right_periods_pass():
    edges = 0.3e-9 + PERIOD * np.arange(0, 100, 10) + 1e-12 * np.sin(np.arange(10))
    faults = div_bench.period_faults("FB", edges, 10, PERIOD, 0, 95e-9)
    print(f"ten periods of 10 with 1 ps of scatter: {faults}")
    assert faults == []


def test_a_lost_input_edge_is_a_wrong_period():
    edges = PERIOD * np.array([0, 10, 20, 31, 41, 51], float) + 0.5e-9
    faults = div_bench.period_faults("FB", edges, 10, PERIOD, 0, 55e-9)
    print(faults)
    assert len(faults) == 1 and "11.00 input periods" in faults[0] and "(1 of 5 off 10)" in faults[0]


def test_a_period_off_by_less_than_the_tolerance_passes():
    edges = PERIOD * np.array([0, 4, 8.2, 12, 16], float) + 0.5e-9
    faults = div_bench.period_faults("CNT_CLK", edges, 4, PERIOD, 0, 18e-9)
    print(f"periods 4, 4.2, 3.8, 4: {faults}")
    assert faults == []


def test_an_extra_edge_is_a_short_period():
    edges = PERIOD * np.array([0, 4, 6, 8, 12], float) + 0.5e-9
    faults = div_bench.period_faults("CNT_CLK", edges, 4, PERIOD, 0, 14e-9)
    print(faults)
    assert len(faults) == 1 and "2.00 input periods" in faults[0] and "(2 of 4 off 4)" in faults[0]


def test_a_clock_that_stops_fails_at_the_end_of_the_window():
    edges = PERIOD * np.arange(0, 50, 8) + 0.5e-9
    faults = div_bench.period_faults("FB", edges, 8, PERIOD, 0, 96e-9)
    print(faults)
    assert len(faults) == 1 and "before the end" in faults[0]


def test_a_clock_that_starts_late_fails_at_the_start_of_the_window():
    edges = PERIOD * np.arange(40, 96, 8) + 0.5e-9
    faults = div_bench.period_faults("FB", edges, 8, PERIOD, 0, 96e-9)
    print(faults)
    assert len(faults) == 1 and "into the window" in faults[0]


def test_no_edge_fails():
    faults = div_bench.period_faults("FB_CLK", [], 12, PERIOD, 0, 96e-9)
    print(faults)
    assert faults == ["FB_CLK has no rising edge"]


def test_edges_outside_the_window_are_left_out():
    edges = PERIOD * np.array([0, 3, 8, 16, 24, 32, 40, 47], float) + 0.5e-9
    faults = div_bench.period_faults("FB", edges, 8, PERIOD, 7e-9, 41e-9)
    print(f"stray edges before and after the window: {faults}")
    assert faults == []


def test_a_clock_between_the_rails_passes():
    edges = PERIOD * np.arange(0, 80, 8) + 0.5e-9
    time_axis, voltage = clock(edges)
    faults = div_bench.rail_faults("FB", time_axis, voltage, edges, VDD)
    print(f"full swing: {faults}")
    assert faults == []


@pytest.mark.parametrize("low, high, words", [(0.0, 1.0, "peaks at 1.000 V"), (0.2, VDD, "bottoms at 0.200 V")])
def test_a_clock_short_of_a_rail_fails(low, high, words):
    edges = PERIOD * np.arange(0, 80, 8) + 0.5e-9
    time_axis, voltage = clock(edges, low=low, high=high)
    faults = div_bench.rail_faults("FB", time_axis, voltage, edges, VDD)
    print(f"swing {low} to {high} V: {faults}")
    assert len(faults) == 1 and words in faults[0]


def test_one_short_pulse_fails_the_rails():
    edges = PERIOD * np.arange(0, 80, 8) + 0.5e-9
    time_axis, voltage = clock(edges)
    voltage[(time_axis > edges[4]) & (time_axis < edges[5])] = np.minimum(
        voltage[(time_axis > edges[4]) & (time_axis < edges[5])], 0.9)
    faults = div_bench.rail_faults("FB_CLK", time_axis, voltage, edges, VDD)
    print(f"one period at 0.9 V: {faults}")
    assert len(faults) == 1 and "peaks at 0.900 V" in faults[0]


def test_divider_faults_read_every_output():
    frequency = 1e9
    start, stop, end = div_bench.window(frequency)
    vectors = {}
    for ratio in div_bench.RATIOS:
        outputs = {f"fb{ratio}": ratio, f"fb_clk{ratio}": ratio, f"cnt_clk{ratio}": div_bench.COUNTER_RATIO}
        for name, count in outputs.items():
            edges = 0.4e-9 + np.arange(0, end * frequency, count) / frequency
            time_axis, voltage = clock(edges, step=10e-12)
            vectors["time"] = time_axis
            vectors[f"v({name})"] = voltage
    lengths = {key: value.size for key, value in vectors.items()}
    size = min(lengths.values())
    vectors = {key: value[:size] for key, value in vectors.items()}
    assert vectors["time"][-1] > stop
    faults = div_bench.divider_faults(vectors, frequency, VDD, start, stop)
    print(f"right clocks: {faults}")
    assert faults == []

    # A counter clock at 5 input periods
    edges = 0.4e-9 + np.arange(0, end * frequency, 5) / frequency
    vectors["v(cnt_clk10)"] = clock(edges, step=10e-12)[1][:size]
    faults = div_bench.divider_faults(vectors, frequency, VDD, start, stop)
    print(f"N = 10 counter clock at 5: {faults}")
    assert faults and all(fault.startswith("N = 10: CNT_CLK ") for fault in faults)
    assert any("period of 5.00 input periods" in fault for fault in faults)


def test_the_deck_holds_three_dividers_and_their_loads():
    text = div_bench.deck("* header", "* cells", 1.5e9, "div.raw")
    print(text)
    for ratio, (nsel0, nsel1) in div_bench.RATIOS.items():
        select = ["vdd_div" if bit else "0" for bit in (nsel0, nsel1)]
        assert (f"xdiv{ratio} vdd_div 0 in{ratio} {select[0]} {select[1]} fb{ratio} fb_clk{ratio} cnt_clk{ratio} "
                "vdd_div div") in text
        assert f"xpring{ratio} in{ratio} gate vdd_ring vdd_ring sg13_lv_pmos w=3.8u" in text
        assert f"xnring{ratio} in{ratio} gate 0 0 sg13_lv_nmos w=1.5u" in text
        assert f"cdetector{ratio} fb{ratio} 0 12.8f" in text
        assert f"clogic_fb{ratio} fb_clk{ratio} 0 10f" in text
        assert f"clogic_count{ratio} cnt_clk{ratio} 0 10f" in text
    assert text.count(" div\n") == 3
