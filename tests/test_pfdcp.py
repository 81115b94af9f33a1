"""Static phase error measurement tests"""


import numpy as np
import pytest

from benches import lockmeas
from benches import pfdcp_bench as bench
from benches import pumpcharge

PS = 1e-12
FC = 1e-15
GRID = np.arange(-200, 201, 10) * PS


def charge_curve(offsets, zero, up=17.5e-6, down=17.5e-6, dead=None, dead_gain=0.1):
    """Net charge per cycle, zero at zero: slope down below it and up above it, cut to
    dead_gain of that inside the band dead = (low, high)."""
    fine = np.linspace(-400 * PS, 400 * PS, 80001)
    slope = np.where(fine > zero, up, down)
    if dead:
        slope = np.where((fine > dead[0]) & (fine < dead[1]), slope * dead_gain, slope)
    running = np.concatenate([[0.0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(fine))])
    return np.interp(offsets, fine, running) - np.interp(zero, fine, running)


def test_known_zero_and_gain():
    result = bench.balance(GRID, charge_curve(GRID, 35 * PS))
    print(f"zero {result.zero / PS:.2f} ps, gain {result.gain * 1e6:.2f} uA, dead zone {result.dead_zone / PS:.1f} ps")
    assert result.zero == pytest.approx(35 * PS, abs=0.01 * PS)
    assert result.gain == pytest.approx(17.5e-6, rel=1e-6)
    assert result.dead_zone == 0


def test_negative_zero_and_unequal_currents():
    # Down 20 % weaker: the gain is the mean of the two outer slopes
    result = bench.balance(GRID, charge_curve(GRID, -42 * PS, up=17.5e-6, down=14e-6))
    print(f"zero {result.zero / PS:.2f} ps, gain {result.gain * 1e6:.2f} uA")
    assert result.zero == pytest.approx(-42 * PS, abs=0.5 * PS)
    assert result.gain == pytest.approx(15.75e-6, rel=1e-6)


def test_known_dead_zone():
    # 60 ps at a tenth of the gain around a zero at 20 ps
    charges = charge_curve(GRID, 20 * PS, dead=(-10 * PS, 50 * PS))
    result = bench.balance(GRID, charges)
    print(f"zero {result.zero / PS:.2f} ps, dead zone {result.dead_zone / PS:.1f} ps")
    assert result.zero == pytest.approx(20 * PS, abs=0.5 * PS)
    assert result.dead_zone == pytest.approx(60 * PS, abs=1e-3 * PS)
    assert bench.phase_error([result]) == pytest.approx(50 * PS, abs=0.5 * PS)


@pytest.mark.parametrize("dead_gain, counted", [(0.35, True), (0.6, False)])
def test_dead_zone_is_under_half_gain(dead_gain, counted):
    result = bench.balance(GRID, charge_curve(GRID, 0.0, dead=(-20 * PS, 20 * PS), dead_gain=dead_gain))
    print(f"band at {dead_gain} of the gain: dead zone {result.dead_zone / PS:.0f} ps")
    assert result.dead_zone == pytest.approx(40 * PS if counted else 0.0, abs=1e-3 * PS)


def test_farthest_of_several_balance_points():
    # Rises through zero at -10 ps and at 40 ps, falls through it at 15 ps
    charges = 1e-6 * (GRID + 10 * PS) * (GRID - 15 * PS) * (GRID - 40 * PS) / PS ** 2
    result = bench.balance(GRID, charges)
    print(f"zero {result.zero / PS:.1f} ps")
    assert result.zero == pytest.approx(40 * PS, abs=0.5 * PS)


def test_bench_grid_finds_zero_and_dead_zone():
    offsets = np.array(bench.OFFSETS_PS) * PS
    clean = bench.balance(offsets, charge_curve(offsets, 12 * PS))
    assert clean.zero == pytest.approx(12 * PS, abs=0.1 * PS)
    assert clean.dead_zone == 0
    # A band over the inner offsets, just past the inner points
    inner = offsets[1], offsets[-2]
    dead = bench.balance(offsets, charge_curve(offsets, 0.0, dead=(inner[0] - 5 * PS, inner[1] + 5 * PS)))
    print(f"bench grid: dead zone {dead.dead_zone / PS:.0f} ps")
    assert dead.dead_zone == pytest.approx(inner[1] - inner[0], abs=1e-3 * PS)


def test_sign_of_offset_matters():
    # Charge rising with offset balances; charge falling with offset never does
    charges = charge_curve(GRID, 30 * PS)
    assert bench.balance(GRID, charges).zero == pytest.approx(30 * PS, abs=0.01 * PS)
    flipped = bench.balance(GRID, -charges)
    print(f"flipped: {flipped.reason}")
    assert flipped.zero is None


@pytest.mark.parametrize("sign, word", [(1, "positive"), (-1, "negative")])
def test_no_balance_fails_the_row(sign, word):
    # A detector stuck high pumps one way at every offset
    charges = sign * 5 * FC + 17.5e-6 * (GRID.clip(0, None) if sign > 0 else GRID.clip(None, 0))
    result = bench.balance(GRID, charges)
    print(f"no balance: {result.reason}")
    assert result.zero is None and word in result.reason
    good = bench.balance(GRID, charge_curve(GRID, 10 * PS))
    lines = bench.report({("mid", 0): good, ("high", 0): result})
    print("\n".join(lines))
    assert bench.phase_error([good, result]) is None
    assert lines[-1] == f"spe_ps = {bench.NO_BALANCE_PS:.0f}"
    assert bench.NO_BALANCE_PS > 120


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_worst_setting_in_both_orders(order):
    # |zero| decides one pair, the dead zone the other
    settings = [bench.Balance(30 * PS, 17.5e-6, 0.0), bench.Balance(-50 * PS, 17.5e-6, 10 * PS)]
    if order == "larger last":
        settings.reverse()
    assert bench.phase_error(settings) == pytest.approx(55 * PS)
    settings = [bench.Balance(40 * PS, 17.5e-6, 0.0), bench.Balance(-30 * PS, 17.5e-6, 30 * PS)]
    if order == "larger last":
        settings.reverse()
    assert bench.phase_error(settings) == pytest.approx(45 * PS)


def test_cycle_charges_from_running_total():
    # 2 fC in the first cycle, -3 fC in the second, steps placed mid-cycle
    starts = pumpcharge.FIRST_EDGE + np.arange(3) * pumpcharge.REFERENCE_PERIOD
    time_axis = np.linspace(0, starts[-1] + 20e-9, 20001)
    running = 2 * FC * (time_axis > starts[0] + 1e-9) - 3 * FC * (time_axis > starts[1] + 1e-9)
    charges = pumpcharge.cycle_charges(time_axis, running, starts)
    print(f"charges {charges / FC}")
    assert charges == pytest.approx([2 * FC, -3 * FC, 0.0], abs=1e-20)


def synthetic_run(rows, zero, vdd=1.2, skew=25 * PS, step=5 * PS):
    """Reference and feedback at the detector and the running charge of a pump balanced at zero."""
    count = len(rows)
    time_axis = np.arange(0, pumpcharge.FIRST_EDGE + count * pumpcharge.REFERENCE_PERIOD + 1e-9, step)
    edges = pumpcharge.FIRST_EDGE + np.arange(count) * pumpcharge.REFERENCE_PERIOD + 80 * PS
    offsets = np.array([row[3] for row in rows]) + skew

    def clock(rises):
        phase = np.full(time_axis.shape, -1.0)
        for rise in rises:
            phase = np.where((time_axis >= rise - 60 * PS) & (time_axis < rise + 10e-9), time_axis - rise, phase)
        return np.clip(0.5 + phase / (100 * PS), 0, 1) * vdd * (phase > -1.0)

    per_cycle = 17.5e-6 * (offsets - zero)
    running = np.zeros_like(time_axis)
    for edge, charge in zip(edges, per_cycle):
        running += charge * (time_axis > edge + 0.3e-9)
    return {"time": time_axis, "v(ref)": clock(edges), "v(fb)": clock(edges + offsets),
            "v(charge)": running / pumpcharge.SENSE_FARAD}


@pytest.mark.parametrize("zero", [23 * PS, -37 * PS])
def test_measure_groups_settings_and_keeps_sign(zero):
    rows = bench.schedule(1.2)
    results, offsets, _ = bench.measure(synthetic_run(rows, zero), rows, 1.2)
    print(f"{len(results)} settings, first offsets {np.round(offsets[:4] / PS, 1)} ps")
    assert len(results) == 12
    assert offsets[1] == pytest.approx(rows[1][3] + 25 * PS, abs=0.5 * PS)
    for key, item in results.items():
        assert item.zero == pytest.approx(zero, abs=0.5 * PS), key
        assert item.gain == pytest.approx(17.5e-6, rel=0.01)


@pytest.mark.parametrize("damage", ["nan charge", "short", "mismatched", "repeated offset", "empty"])
def test_garbled_input_fails(damage):
    offsets, charges = GRID.copy(), charge_curve(GRID, 10 * PS)
    if damage == "nan charge":
        charges[5] = np.nan
    elif damage == "short":
        offsets, charges = offsets[:3], charges[:3]
    elif damage == "mismatched":
        charges = charges[:-1]
    elif damage == "repeated offset":
        offsets[4] = offsets[3]
    else:
        offsets, charges = np.array([]), np.array([])
    with pytest.raises(lockmeas.MeasurementError):
        bench.balance(offsets, charges)


def test_missing_run_data_fails():
    rows = bench.schedule(1.2)
    vectors = synthetic_run(rows, 0.0)
    with pytest.raises(lockmeas.MeasurementError):
        bench.measure({name: value for name, value in vectors.items() if name != "v(charge)"}, rows, 1.2)
    # A feedback edge that never comes
    vectors["v(fb)"] = np.where(vectors["time"] > 1e-6, 0.0, vectors["v(fb)"])
    with pytest.raises(lockmeas.MeasurementError):
        bench.measure(vectors, rows, 1.2)
    with pytest.raises(lockmeas.MeasurementError):
        pumpcharge.cycle_charges(vectors["time"], vectors["v(charge)"], [vectors["time"][-1]])
    with pytest.raises(lockmeas.MeasurementError):
        bench.phase_error([])


def control_commands(text):
    return text.split(".control\n")[1].split(".endc")[0].splitlines()


def test_one_setting_deck_is_the_single_deck():
    rows = pumpcharge.setting_schedule("mid", 0.6, 2, bench.OFFSETS_PS)
    single = pumpcharge.deck("* header", "* cells", 1.2, rows, "one.raw")
    assert pumpcharge.settings_deck("* header", "* cells", 1.2, [(rows, "one.raw")]) == single
    commands = control_commands(single)
    print(f"single deck control: {commands}")
    assert commands.count("run") == 1 and not any(command.startswith("alter") for command in commands)


def test_settings_deck_alters_each_later_setting():
    runs = bench.setting_runs(1.2)
    text = pumpcharge.settings_deck("* header", "* cells", 1.2, runs)
    commands = control_commands(text)
    print(f"{len(runs)} runs, {len(commands)} control lines")
    assert len(runs) == len(bench.CODES) * len(bench.control_levels(1.2))
    assert len({raw for _, raw in runs}) == len(runs)
    assert "vout out 0 0.35" in text.splitlines() and "vicp0 icp0 0 0" in text.splitlines()

    # Each run's sources set just before its own run, then its own raw written
    starts = [index for index, command in enumerate(commands) if command == "run"]
    assert len(starts) == len(runs)
    for number, ((rows, raw), start) in enumerate(zip(runs, starts)):
        level, code = rows[0][1], rows[0][2]
        before = commands[starts[number - 1] + 1:start] if number else []
        if number:
            assert f"alter vout dc={level:.6g}" in before
            assert f"alter vicp0 dc={(code & 1) * 1.2:.6g}" in before
            assert f"alter vicp1 dc={(code >> 1) * 1.2:.6g}" in before
        assert commands[start + 2] == f"write {raw} time v(charge) v(ref) v(fb)"


@pytest.mark.parametrize("damage", ["other offsets", "same raw", "mixed codes", "no runs"])
def test_settings_deck_refuses_runs_it_cannot_share(damage):
    rows = pumpcharge.setting_schedule("low", 0.35, 0, bench.OFFSETS_PS)
    other = pumpcharge.setting_schedule("low", 0.35, 1, bench.OFFSETS_PS)
    runs = [(rows, "a.raw"), (other, "b.raw")]
    if damage == "other offsets":
        runs[1] = (pumpcharge.setting_schedule("low", 0.35, 1, (-200, -40, 0, 60, 200)), "b.raw")
    elif damage == "same raw":
        runs[1] = (other, "a.raw")
    elif damage == "mixed codes":
        runs[1] = (other[:3] + rows[3:], "b.raw")
    else:
        runs = []
    with pytest.raises(ValueError) as error:
        pumpcharge.settings_deck("* header", "* cells", 1.2, runs)
    print(f"{damage}: {error.value}")
