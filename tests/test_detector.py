"""Detector cases on transistors at the three corners: sign of the correction and outputs that clear."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import spicerun  # noqa: E402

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


RUNS = {}


def start_runs():
    """Start the deck at every corner at once, one ngspice each, the first time a corner is asked for."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for corner in CORNERS:
        folder = FOLDER / corner
        print(f"\nrunning {DECK.name} at {corner} in {folder}", flush=True)
        RUNS[corner] = subprocess.Popen([sys.executable, "rundeck.py", str(DECK), "--corner", corner,
                                         "--folder", str(folder), "--minutes", "15"],
                                        cwd=ROOT / "model", text=True, stdout=subprocess.PIPE,
                                        stderr=subprocess.PIPE)


@pytest.fixture(scope="module", params=CORNERS)
def figures(request):
    # Wait for the corner's run, failing when ngspice is absent or the run fails
    if not RUNS:
        start_runs()
    stdout, stderr = RUNS[request.param].communicate()
    assert RUNS[request.param].returncode == 0, f"rundeck failed:\n{stdout}\n{stderr}"
    found = spicerun.measures(stdout)
    print(f"read {len(found)} figures at {request.param}", flush=True)
    return found


def figure(found, name):
    assert name in found, f"figure {name} is missing from the deck's output"
    return found[name]


@pytest.mark.parametrize("case, sign, wider", CASES)
def test_sign(figures, case, sign, wider):
    charge = figure(figures, f"{case}_charge_fc")
    up = figure(figures, f"{case}_up_width_ps")
    down = figure(figures, f"{case}_dn_width_ps")
    print(f"{case}: charge {charge:.1f} fC, up {up:.0f} ps, down {down:.0f} ps", flush=True)
    assert up > 0 and down > 0
    assert charge * sign > MIN_CHARGE_FC
    assert (up > down) == (wider == "up")


@pytest.mark.parametrize("case", [case for case, _, _ in CASES])
def test_outputs_clear(figures, case):
    checks = figure(figures, f"{case}_checks")
    stuck_up = figure(figures, f"{case}_up_stuck")
    stuck_down = figure(figures, f"{case}_dn_stuck")
    print(f"{case}: {checks:.0f} edges checked, up stuck {stuck_up:.0f}, down stuck {stuck_down:.0f}", flush=True)
    assert checks >= 20
    assert stuck_up == 0 and stuck_down == 0


def test_overlap(figures):
    # Overlap must outlast the pump's switching and stay short
    for side in ("up", "dn"):
        overlap = figure(figures, f"pfd_overlap_{side}_ps")
        print(f"overlap on {side}: {overlap:.0f} ps", flush=True)
        assert 60 < overlap < 250
