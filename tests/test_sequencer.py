"""Control sequence model tests"""

from pathlib import Path

import pytest

from model import sequencer
from tests.cases import synthetic_plant

ROOT = Path(__file__).resolve().parent.parent

CASES = ROOT / "tests" / "cases"

# Enable, bias, three trials, choice, hold-off and two lock windows
COLD_LOCK_CYCLES = 1 + sequencer.BIAS_CYCLES + 3 * (sequencer.SETTLE_CYCLES + sequencer.TRIAL_CYCLES) + 1 \
    + sequencer.HOLDOFF_CYCLES + 2 * sequencer.WINDOW_CYCLES


def nominal(scale=1.0):
    return synthetic_plant.read_blocks(CASES / "synthetic_nominal.json", scale)


def mid_count(blocks, code):
    return float(blocks.frequency(code, blocks.vmid)) / 4 * 32 * 20e-9


def bracketed(fraction, upper=3, ratio=10):
    """Nominal plant scaled so that 8 N sits this fraction of the way from code upper's count to code
    upper - 1's."""
    base = nominal()
    low, high = mid_count(base, upper), mid_count(base, upper - 1)
    return nominal(8 * ratio / (low + fraction * (high - low)))


def chooser(counts, above, below, ratio=10, margin=sequencer.MARGIN_RESET):
    sequence = sequencer.Sequencer(sequencer.Settings(ratio=ratio, margin=margin))
    sequence.counts = list(counts)
    sequence.known_above, sequence.known_below = above, below
    return sequence.choice()


def test_choice_takes_the_nearer_bracketing_code_in_both_orders():
    # Codes 2 and 3 bracket 80: 84 and 70, then 90 and 77
    counts = [120, 100, 84, 70, 60, 50, 40, 30]
    print("84 and 70 around 80:", chooser(counts, 3, 3))
    assert chooser(counts, 3, 3) == (2, False)
    counts[2:4] = [90, 77]
    print("90 and 77 around 80:", chooser(counts, 3, 3))
    assert chooser(counts, 3, 3) == (3, False)


def test_choice_at_the_ends_and_the_margin():
    high = [120, 110, 100, 95, 92, 90, 88, 86]
    assert chooser(high, 8, 8) == (7, False)
    assert chooser([76, 70, 64, 58, 52, 46, 40, 34], 0, 0) == (0, False)
    # 86 against 80 is 7.5 %, inside the 10.9 % margin; 90 is 12.5 %, outside
    assert chooser([100] * 7 + [90], 8, 8) == (7, True)
    assert chooser([100] * 7 + [90], 8, 8, margin=8) == (7, False)


def test_known_plant_picks_known_band():
    result = sequencer.cold_lock(nominal(), 10)
    codes = [trial.code for trial in result.trials]
    print(f"trials {[(trial.code, trial.count) for trial in result.trials]}, band {result.band}, "
          f"lock {result.lock_time * 1e6:.2f} us")
    assert codes == [4, 2, 3]
    assert result.band == 3 and not result.search_fail
    assert result.lock_cycle == COLD_LOCK_CYCLES
    assert result.lock_time == pytest.approx(COLD_LOCK_CYCLES * 20e-9)


@pytest.mark.parametrize("fraction, expected", [(0.3, 3), (0.7, 2)])
def test_nearer_bracketing_code_wins(fraction, expected):
    result = sequencer.cold_lock(bracketed(fraction), 10)
    print(f"target {fraction:.0%} of the way from code 3 to code 2: trials "
          f"{[(trial.code, trial.count) for trial in result.trials]}, band {result.band}")
    assert result.band == expected
    assert {2, 3} <= {trial.code for trial in result.trials}
    assert result.lock_time is not None


def test_fourth_trial_counts_code_zero():
    base = nominal()
    result = sequencer.cold_lock(nominal(80 / (1.04 * mid_count(base, 0))), 10)
    print(f"trials {[(trial.code, trial.count) for trial in result.trials]}, band {result.band}")
    assert [trial.code for trial in result.trials] == [4, 2, 1, 0]
    assert result.band == 0 and not result.search_fail


def test_no_band_fails():
    blocks = synthetic_plant.read_blocks(CASES / "synthetic_gap.json")
    result = sequencer.cold_lock(blocks, 10)
    print(f"trials {[(trial.code, trial.count) for trial in result.trials]}, band {result.band}")
    assert result.search_fail
    assert result.lock_time is None and result.release_cycle is None
    assert result.band == 3


def test_bad_ratio_is_refused():
    with pytest.raises(ValueError):
        sequencer.cold_lock(nominal(), 9)


def test_garbled_plant_file_is_refused(tmp_path):
    text = (CASES / "synthetic_nominal.json").read_text()
    broken = tmp_path / "broken.json"
    broken.write_text(text.replace('"c1_f"', '"c1"'))
    with pytest.raises(ValueError):
        synthetic_plant.read_blocks(broken)
    with pytest.raises(FileNotFoundError):
        synthetic_plant.read_blocks(tmp_path / "absent.json")


def test_edge_on_a_reference_edge_falls_in_the_new_cycle():
    plant = sequencer.Plant(nominal(), 40000)
    pending = [40000, 45000, 60000, 60001]
    taken = plant._take(pending, 60000)
    print(f"taken {taken}, left {pending}")
    assert taken == [40001, 45000]
    assert pending == [60000, 60001]


def test_plant_counts_a_known_frequency():
    # Held at mid-window on band 3 (486 MHz), CNT_CLK gives 486 / 4 MHz
    blocks = nominal()
    plant = sequencer.Plant(blocks, 0)
    plant.apply(en=True, band=3, ratio=10, code=0, preset=True)
    total = 0
    for cycle in range(1, 101):
        rises, _ = plant.advance(cycle * sequencer.REFERENCE_PERIOD_PS)
        if cycle > 20:
            total += len(rises)
    expected = float(blocks.frequency(3, blocks.vmid)) / 4 * 80 * 20e-9
    print(f"{total} CNT_CLK edges in 80 cycles, {expected:.1f} expected")
    assert abs(total - expected) <= 1
