"""Oscillator figure and operating point tests"""


import numpy as np
import pytest

from benches import operating, ringdeck

WINDOW = [0.35, 0.6, 0.85]
MHZ = 1e6


def band(low, high):
    return np.array([low, (low + high) / 2, high]) * MHZ


def test_coverage_and_overlap_known_answer():
    figures = ringdeck.figures({0: band(400, 500), 1: band(350, 420)}, WINDOW)
    print(f"figures {figures}")
    assert figures["f_low_mhz"] == pytest.approx(350)
    assert figures["f_high_mhz"] == pytest.approx(500)
    # 20 MHz shared, against the mean of the centres 450 and 385 MHz
    assert figures["overlap_min_pct"] == pytest.approx(100 * 20 / 417.5)


def test_gap_and_wrong_order_are_negative():
    gap = ringdeck.figures({0: band(400, 500), 1: band(300, 380)}, WINDOW)
    assert gap["overlap_min_pct"] == pytest.approx(100 * -20 / 395)
    backwards = ringdeck.figures({0: band(350, 420), 1: band(400, 500)}, WINDOW)
    assert backwards["overlap_min_pct"] < 0


@pytest.mark.parametrize("order", ["small first", "small last"])
def test_least_overlap_in_both_orders(order):
    # Pairs overlapping by 10 MHz and by 40 MHz
    bands = [band(500, 600), band(420, 510), band(350, 460)]
    if order == "small last":
        bands = [band(500, 600), band(460, 540), band(400, 470)]
    figures = ringdeck.figures(dict(enumerate(bands)), WINDOW)
    centres = [(row[0] + row[-1]) / 2 / MHZ for row in bands]
    pairs = [100 * (min(bands[k].max(), bands[k + 1].max()) - max(bands[k].min(), bands[k + 1].min())) / MHZ
             / ((centres[k] + centres[k + 1]) / 2) for k in range(2)]
    print(f"{order}: pairs {pairs}, figure {figures['overlap_min_pct']:.3f}")
    assert min(pairs) < max(pairs)
    assert figures["overlap_min_pct"] == pytest.approx(min(pairs))


@pytest.mark.parametrize("table", [
    {0: np.array([400e6, np.nan, 500e6])},
    {0: np.array([400e6, -1.0, 500e6])},
    {0: np.array([400e6, 500e6])},
])
def test_garbled_table_fails(table):
    with pytest.raises(ValueError):
        ringdeck.figures(table, WINDOW[: len(next(iter(table.values())))])


def test_operating_point_picks_nearest_band_and_gain():
    # At the preset level (0.57 V) band 1 is 17.2 MHz off, band 0 22.8 MHz off
    table = {0: band(470, 590), 1: band(430, 550)}
    chosen, frequency, kvco, code = operating.pick_operating_point(table, WINDOW, 1.2, 10)
    print(f"band {chosen}, {frequency / MHZ:.1f} MHz, {kvco / MHZ:.0f} MHz/V, code {code}")
    assert chosen == 1
    assert frequency == pytest.approx(482.8 * MHZ)
    assert kvco == pytest.approx(240 * MHZ)
    # The same table in the other order of codes gives the same band
    swapped = {0: table[1], 1: table[0]}
    assert operating.pick_operating_point(swapped, WINDOW, 1.2, 10)[0] == 0


def test_pump_code_follows_gain():
    # 2 pi N fc / (R Kvco) with R = 13.5 k: 17.5 uA (code 1) at 372 MHz/V, under the smallest code at 600 MHz/V
    slow = {0: np.array([500 - 0.25 * 372, 500, 500 + 0.25 * 372]) * MHZ}
    assert operating.pick_operating_point(slow, WINDOW, 1.2, 10)[3] == 1
    fast = {0: np.array([500 - 0.25 * 600, 500, 500 + 0.25 * 600]) * MHZ}
    assert operating.pick_operating_point(fast, WINDOW, 1.2, 10)[3] == 0
