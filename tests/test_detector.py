"""Detector cases on transistors at the three corners: sign of the correction and outputs that clear."""

from pathlib import Path

import pytest

from tests import cornerdecks

ROOT = Path(__file__).resolve().parent.parent

DECK = ROOT / "benches/pfd_cases.sp"
FOLDER = ROOT / "build/runs/pfdcp/test_detector"
CORNERS = ["tt_1v20_25c", "ss_1v14_125c", "ff_1v26_m40c"]

# case, expected sign of the net pump charge, wider output
CASES = [
    ("p2", +1, "up"),
    ("m2", -1, "dn"),
    ("p15", +1, "up"),
    ("m15", -1, "dn"),
    ("f55", -1, "dn"),
    ("f45", +1, "up"),
]

# A 2 ns offset at 17.5 uA is 35 fC; anything under a third of it is no sign.
MIN_CHARGE_FC = 12.0


RUNS = cornerdecks.CornerRuns(DECK, FOLDER, CORNERS)


@pytest.fixture(scope="module", params=CORNERS)
def figures(request):
    return RUNS.figures(request.param)


@pytest.mark.parametrize("case, sign, wider", CASES)
def test_sign(figures, case, sign, wider):
    charge = cornerdecks.figure(figures, f"{case}_charge_fc")
    up = cornerdecks.figure(figures, f"{case}_up_width_ps")
    down = cornerdecks.figure(figures, f"{case}_dn_width_ps")
    print(f"{case}: charge {charge:.1f} fC, up {up:.0f} ps, down {down:.0f} ps", flush=True)
    assert up > 0 and down > 0
    assert charge * sign > MIN_CHARGE_FC
    assert (up > down) == (wider == "up")


@pytest.mark.parametrize("case", [case for case, _, _ in CASES])
def test_outputs_clear(figures, case):
    checks = cornerdecks.figure(figures, f"{case}_checks")
    stuck_up = cornerdecks.figure(figures, f"{case}_up_stuck")
    stuck_down = cornerdecks.figure(figures, f"{case}_dn_stuck")
    print(f"{case}: {checks:.0f} edges checked, up stuck {stuck_up:.0f}, down stuck {stuck_down:.0f}", flush=True)
    assert checks >= 20
    assert stuck_up == 0 and stuck_down == 0


def test_overlap(figures):
    # Overlap must outlast the pump's switching and stay short
    for side in ("up", "dn"):
        overlap = cornerdecks.figure(figures, f"pfd_overlap_{side}_ps")
        print(f"overlap on {side}: {overlap:.0f} ps", flush=True)
        assert 60 < overlap < 250
