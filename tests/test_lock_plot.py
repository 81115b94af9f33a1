"""Lock flag from CNT_CLK counts"""

import numpy as np
import pytest

from benches import whole_bench
from model import sequencer

FIRST_LOCK = sequencer.HOLDOFF_CYCLES + 2 * sequencer.WINDOW_CYCLES
VDD = 1.2


def steady_counts(ratio, cycles=400):
    """CNT_CLK edges in each reference cycle of a ring exactly on frequency, 16 N in every 64 cycles."""
    edges = np.arange(16 * ratio * cycles // sequencer.WINDOW_CYCLES + 1) * sequencer.WINDOW_CYCLES / (16 * ratio)
    return whole_bench.cycle_counts(edges + 0.5 / (16 * ratio), np.arange(cycles + 1))


def first_lock(counts, ratio):
    flags, windows = whole_bench.lock_flags(counts, ratio)
    print(f"N = {ratio}: windows {windows}, lock at edge {np.argmax(flags) if flags.any() else None}")
    assert not flags[0]
    assert np.all(np.diff(flags.astype(int)) >= 0)
    return int(np.argmax(flags)) if flags.any() else None


def test_cycle_counts_take_each_edge_once():
    counts = whole_bench.cycle_counts([0.5, 1.5, 1.7, 3.0, 3.2], [0, 1, 2, 3, 4])
    print(f"counts {counts}")
    assert list(counts) == [1, 2, 0, 2]


@pytest.mark.parametrize("ratio", [8, 10, 12])
def test_right_counts_lock_at_the_second_window(ratio):
    counts = steady_counts(ratio)
    assert counts[sequencer.HOLDOFF_CYCLES:sequencer.HOLDOFF_CYCLES + sequencer.WINDOW_CYCLES].sum() == 16 * ratio
    assert first_lock(counts, ratio) == FIRST_LOCK


def test_one_count_off_still_locks():
    counts = steady_counts(10)
    counts[100] += 1
    counts[180] -= 1
    assert first_lock(counts, 10) == FIRST_LOCK


def test_one_bad_window_delays_lock_by_a_window():
    counts = steady_counts(10)
    counts[100] += 2
    assert first_lock(counts, 10) == FIRST_LOCK + sequencer.WINDOW_CYCLES


def test_bad_second_window_delays_lock_by_two_windows():
    counts = steady_counts(10)
    counts[180] -= 2
    assert first_lock(counts, 10) == FIRST_LOCK + 2 * sequencer.WINDOW_CYCLES


@pytest.mark.parametrize("cycle, delay", [(sequencer.HOLDOFF_CYCLES - sequencer.COUNT_LATENCY, 0),
                                          (sequencer.HOLDOFF_CYCLES - sequencer.COUNT_LATENCY + 1, 1),
                                          (FIRST_LOCK - sequencer.WINDOW_CYCLES - sequencer.COUNT_LATENCY, 1),
                                          (FIRST_LOCK - sequencer.WINDOW_CYCLES - sequencer.COUNT_LATENCY + 1, 2)])
def test_counts_reach_the_windows_three_cycles_late(cycle, delay):
    # Two extra edges in one cycle spoil the window that they reach. The first window ends at edge 139 and holds
    # the cycles from 73 to 136, and the edges of cycle 72 reach the logic on the last edge of the hold-off.
    counts = steady_counts(10)
    counts[cycle] += 2
    assert first_lock(counts, 10) == FIRST_LOCK + delay * sequencer.WINDOW_CYCLES


def test_no_lock_before_the_windows_end():
    counts = steady_counts(10, FIRST_LOCK)
    assert first_lock(counts, 10) is None


def clock(edges, ramp=20e-12):
    """Knots of a 50 % clock with linear edges centred on the given rising edges."""
    period = edges[1] - edges[0]
    times = np.column_stack([edges - ramp / 2, edges + ramp / 2, edges + period / 2 - ramp / 2,
                             edges + period / 2 + ramp / 2]).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], edges.size)
    return times, levels


def test_table_from_clean_waveforms():
    release = 23e-9
    reference = 4e-9 + np.arange(220) * 20e-9
    signals = {"v(xdut.ref)": clock(reference), "v(ref_clk)": clock(reference + 30e-12),
               "v(xdut.fb)": clock(reference + 0.1e-9), "v(clk_out)": clock(0.3e-9 + np.arange(2200) * 2e-9),
               "v(cnt_clk)": clock(0.7e-9 + np.arange(550) * 8e-9)}
    time = np.unique(np.concatenate([[0.0]] + [knots for knots, _ in signals.values()]))
    vectors = {"time": time, "v(xdut.vctrl)": np.full(time.size, 0.6), "v(xdut.xlpf.c1)": np.full(time.size, 0.59)}
    for name, (knots, levels) in signals.items():
        vectors[name] = np.interp(time, knots, levels, left=0.0)
    flag = whole_bench.lock_flag(vectors, VDD, 10, 3, release)
    table = flag.table
    print(f"{len(table)} cycles, lock at edge {flag.lock_cycle}, windows {flag.windows}")
    assert len(table) == reference.size - 2
    assert table[0, 0] == pytest.approx(24e-9, abs=1e-12)
    assert np.allclose(table[:, 1], 0.6) and np.allclose(table[:, 2], 0.59)
    assert np.allclose(table[:, 3], 500e6, rtol=1e-6)
    assert np.allclose(table[:, 4], 0.1e-9, atol=1e-13)
    assert set(table[:, 5]) == {2.0, 3.0}
    assert flag.lock_cycle == FIRST_LOCK
    assert flag.windows == [(FIRST_LOCK - sequencer.WINDOW_CYCLES, 160), (FIRST_LOCK, 160)]
    assert not table[:FIRST_LOCK, 6].any() and table[FIRST_LOCK:, 6].all()
