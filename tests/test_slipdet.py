"""Slip detector on the detector and pump at the three corners: delays, thresholds, hold and load."""

from pathlib import Path

import pytest

from tests import cornerdecks

ROOT = Path(__file__).resolve().parent.parent

DECK = ROOT / "benches/slipdet_check.sp"
FOLDER = ROOT / "build/runs/slipdet/test"
CORNERS = ["tt_1v20_25c", "ss_1v14_125c", "ff_1v26_m40c"]

# The logic's testbench takes the ends of this range (tb/plant.py)
THRESHOLD_PS = (600, 1300)
DELAY_PS = (700, 1500)
POWER_UW = 20
OFF_NA = 50
INPUT_FF = 2.0
INPUT_MATCH_FF = 0.1

RUNS = cornerdecks.CornerRuns(DECK, FOLDER, CORNERS)


@pytest.fixture(scope="module", params=CORNERS)
def figures(request):
    return RUNS.figures(request.param)


def figure(found, name):
    value = cornerdecks.figure(found, name)
    print(f"{name} = {value:g}", flush=True)
    return value


@pytest.mark.parametrize("side", ["up", "dn"])
def test_threshold(figures, side):
    low, high = THRESHOLD_PS
    assert low <= figure(figures, f"slip_{side}_threshold_ps") <= high


@pytest.mark.parametrize("path", ["ref", "fb"])
def test_delay(figures, path):
    low, high = DELAY_PS
    assert low <= figure(figures, f"slip_{path}_delay_ps") <= high


def test_quiet_in_lock(figures):
    assert figure(figures, "slip_quiet_errors") == 0


def test_samples_in_order(figures):
    assert figure(figures, "slip_order_errors") == 0


def test_outputs_hold(figures):
    assert figure(figures, "slip_hold_errors") == 0


def test_power(figures):
    assert 0 < figure(figures, "slip_power_uw") < POWER_UW
    assert figure(figures, "slip_off_na") < OFF_NA


def test_input_load(figures):
    taps = {tap: figure(figures, f"slip_input_ff_{tap}") for tap in ("ref", "fb", "up", "dn")}
    assert all(0 < value < INPUT_FF for value in taps.values())
    assert abs(taps["up"] - taps["dn"]) < INPUT_MATCH_FF
    assert abs(taps["ref"] - taps["fb"]) < INPUT_MATCH_FF
