"""Output buffer bench measurement tests"""

import numpy as np
import pytest

from benches import lockmeas, outbuf_bench

VDD = 1.2
PERIOD = 2e-9
STEP = 1e-12


def clock(duty, delay=0.3e-9, cycles=30, edge=60e-12):
    """A trapezoidal clock crossing vdd/2 upward at delay + k period and downward duty x period later."""
    time_axis = np.arange(0, cycles * PERIOD, STEP)
    phase = ((time_axis - delay) / PERIOD) % 1.0
    half = edge / PERIOD / 2
    corners = [0, half, duty - half, duty + half, 1 - half, 1]
    return time_axis, np.interp(phase, corners, [VDD / 2, VDD, VDD, 0, 0, VDD / 2])


@pytest.mark.parametrize("duty", [0.49, 0.5, 0.5123])
def test_duty_cycle_over_whole_cycles(duty):
    time_axis, voltage = clock(duty)
    found, period = outbuf_bench.duty_cycle(time_axis, voltage, VDD / 2, 8e-9)
    print(f"duty {duty}: read {found:.6f}, period {period * 1e9:.6f} ns")
    assert found == pytest.approx(duty, abs=2e-5)
    assert period == pytest.approx(PERIOD, rel=1e-6)


def test_duty_cycle_takes_exactly_the_count_of_cycles():
    # The high time grows after 60 ns, beyond 20 cycles from 8 ns
    time_axis, voltage = clock(0.5)
    _, later = clock(0.6)
    voltage = np.where(time_axis > 60e-9, later, voltage)
    found, _ = outbuf_bench.duty_cycle(time_axis, voltage, VDD / 2, 8e-9, cycles=20)
    print(f"20 cycles from 8 ns with a longer high time after 60 ns: {found:.6f}")
    assert found == pytest.approx(0.5, abs=2e-5)


def test_duty_cycle_needs_the_whole_count():
    time_axis, voltage = clock(0.5, cycles=10)
    with pytest.raises(lockmeas.MeasurementError, match="fewer than 20"):
        outbuf_bench.duty_cycle(time_axis, voltage, VDD / 2, 0.0, cycles=20)
    print("ten cycles refused where twenty are wanted")


def test_a_glitch_is_refused():
    time_axis, voltage = clock(0.5)
    glitch = (time_axis > 20.5e-9) & (time_axis < 20.6e-9)
    voltage[glitch] = 0.0
    with pytest.raises(lockmeas.MeasurementError, match="not one clock"):
        outbuf_bench.duty_cycle(time_axis, voltage, VDD / 2, 8e-9)
    print("a short low pulse inside a high phase is refused as a stray period")


def test_delays_pair_each_input_edge_with_the_next_output_edge():
    inputs = np.array([1.0, 3.0, 5.0]) * 1e-9
    outputs = np.array([0.5, 1.2, 3.25, 5.2]) * 1e-9
    found = outbuf_bench.edge_delays(inputs, outputs)
    print(f"delays {found * 1e12} ps")
    assert found * 1e12 == pytest.approx([200, 250, 200])


def test_an_input_edge_with_no_output_edge_after_it_is_left_out():
    found = outbuf_bench.edge_delays(np.array([1.0, 3.0]) * 1e-9, np.array([1.2]) * 1e-9)
    print(f"delays {found * 1e12} ps")
    assert found * 1e12 == pytest.approx([200])


def test_buffer_figures_read_duty_delays_and_power():
    time_axis, vin = clock(0.5)
    _, vout = clock(0.503, delay=0.3e-9 + 230e-12)
    # The output falls 236 ps after the input: 230 ps plus 0.3 % of 2 ns
    current = np.full(time_axis.shape, -200e-6)
    found = outbuf_bench.buffer_figures(time_axis, vin, vout, current, VDD, 8e-9)
    print({key: round(value, 4) for key, value in found.items()})
    assert found["duty_pct"] == pytest.approx(50.3, abs=2e-3)
    assert found["duty_in_pct"] == pytest.approx(50.0, abs=2e-3)
    assert found["delay_rise_ps"] == pytest.approx(230, abs=0.05)
    assert found["delay_fall_ps"] == pytest.approx(236, abs=0.05)
    assert found["power_uw"] == pytest.approx(240, rel=1e-9)
    assert found["cycles"] == outbuf_bench.CYCLES


def test_the_deck_keeps_the_buffer_on_its_own_supply():
    text = outbuf_bench.deck("* header", "* cells", "tt_1v20_25c", "outbuf.raw")
    print(text)
    assert "xbuf vdd_buf 0 in clk_out outbuf" in text
    assert "xpring in gate vdd vdd sg13_lv_pmos w=3.8u" in text
    assert "xnring in gate 0 0 sg13_lv_nmos w=1.5u" in text
    assert "cload clk_out 0 200f" in text
    assert "Cmonitor clk_out 0 12.78f" in text
    assert text.count("vdd_buf") == 2
