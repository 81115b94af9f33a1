"""Drift bench tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from benches import drift_bench, ringdeck, vco_bench
from benches.drift_bench import Condition

STEP = 1.18
GAIN = 0.55


def family(temperature_slope=0.0, supply_slope=0.0, base=500e6 * STEP ** 2):
    """f = base STEP^-band exp(GAIN (v - 0.6)) (1 + a (T - 25)) (1 + p (vdd - 1.2)): band 2 gives 500 MHz at
    0.6 V, 25 C and 1.2 V."""
    def frequency(condition, band, vctrl):
        return (base * STEP ** -band * math.exp(GAIN * (vctrl - 0.6)) * (1 + temperature_slope * (condition.temp - 25))
                * (1 + supply_slope * (condition.vdd - 1.2)))
    return frequency


def needed(frequency, condition, band, target):
    """The control voltage that gives the target on the family, solved in closed form."""
    return 0.6 + math.log(target / frequency(condition, band, 0.6)) / GAIN


def only(cases, search, held):
    found = [case for case in cases if case.search == search and case.held == held]
    assert len(found) == 1, found
    return found[0]


# Counts and the search

def test_count_reads_floor_or_ceiling():
    print("500 MHz:", drift_bench.readings(500e6), "501 MHz:", drift_bench.readings(501e6))
    assert drift_bench.COUNT_WINDOW == pytest.approx(160e-9)
    assert drift_bench.readings(500e6) == [80]
    assert drift_bench.readings(501e6) == [80, 81]
    with pytest.raises(ValueError):
        drift_bench.readings(float("nan"))


def test_search_takes_the_nearer_code():
    # Codes 3 and 4 bracket 80 counts at 90.0 and 74.0: 10 over against 6 under, so code 4
    counts = {0: 130.0, 1: 115.0, 2: 102.0, 3: 90.0, 4: 74.0, 5: 62.0, 6: 52.0, 7: 44.0}
    picks = drift_bench.search(lambda code: counts[code] / drift_bench.COUNT_WINDOW, 10)
    print(picks)
    assert [pick.band for pick in picks] == [4]
    assert [code for code, _ in picks[0].trials] == [4, 2, 3]
    assert not picks[0].fail


@pytest.mark.parametrize("faster, slower, bands", [
    # 91.5 and 68.5 around 80 read 11 or 12 over and 12 or 11 under; a tie goes to the faster code
    (91.5, 68.5, [3, 4]),
    (91.0, 68.5, [3]),
    (92.0, 68.5, [3, 4]),
    (92.0, 68.0, [3]),
    (92.0, 69.0, [4]),
])
def test_floor_or_ceiling_flips_the_pick(faster, slower, bands):
    counts = {2: 110.0, 3: faster, 4: slower}
    picks = drift_bench.search(lambda code: counts[code] / drift_bench.COUNT_WINDOW, 10)
    print(faster, slower, [(pick.band, pick.trials) for pick in picks])
    assert sorted(drift_bench.held_bands(picks)) == bands


def test_floor_or_ceiling_flips_the_bisection():
    # Code 4 at 79.5 reads 79 (below 80, so faster codes next) or 80 (at it, so slower codes next)
    counts = {0: 130.0, 1: 115.0, 2: 102.0, 3: 90.0, 4: 79.5, 5: 69.0, 6: 60.0, 7: 52.0}
    picks = drift_bench.search(lambda code: counts[code] / drift_bench.COUNT_WINDOW, 10)
    paths = sorted({tuple(code for code, _ in pick.trials) for pick in picks})
    print(paths, drift_bench.held_bands(picks))
    assert paths == [(4, 2, 3), (4, 6, 5)]
    assert drift_bench.held_bands(picks) == {4: False}


def test_search_beyond_the_fastest_code_fails():
    # Every code reads under 96: code 0 is chosen, 16 counts short, outside the margin of 7 x 12 / 8
    picks = drift_bench.search(lambda code: (80.0 - 5 * code) / drift_bench.COUNT_WINDOW, 12)
    print(picks)
    assert [(pick.band, pick.fail) for pick in picks] == [(0, True)]


# Control voltage from three points

def test_control_voltage_inside_and_outside_the_window():
    volts = [0.35, 0.6, 0.85]
    curve = [500e6 * math.exp(GAIN * (value - 0.6)) for value in volts]
    inside, how = drift_bench.control_voltage(volts, curve, 520e6)
    print(f"520 MHz at {inside:.4f} V ({how})")
    assert inside == pytest.approx(0.6 + math.log(1.04) / GAIN, abs=1e-9) and how == "inside"
    above, how = drift_bench.control_voltage(volts, curve, 600e6)
    print(f"600 MHz at {above:.4f} V ({how})")
    assert above == pytest.approx(0.6 + math.log(1.2) / GAIN, abs=1e-9) and how == "extrapolated"
    assert above > 0.85
    below, how = drift_bench.control_voltage(volts, curve, 400e6)
    assert below == pytest.approx(0.6 + math.log(0.8) / GAIN, abs=1e-9) and below < 0.35


def test_control_voltage_on_a_curved_band():
    # ln f = ln 500M + 0.8 (v - 0.6) - 0.6 (v - 0.6)^2, rising over the window; 530 MHz lies inside
    def curve(value):
        return 500e6 * math.exp(0.8 * (value - 0.6) - 0.6 * (value - 0.6) ** 2)
    volts = [0.35, 0.6, 0.85]
    x = math.log(530e6 / 500e6)
    expected = 0.6 + (0.8 - math.sqrt(0.64 - 2.4 * x)) / 1.2
    found, how = drift_bench.control_voltage(volts, [curve(value) for value in volts], 530e6)
    print(f"530 MHz at {found:.5f} V, expected {expected:.5f} V")
    assert found == pytest.approx(expected, abs=1e-9) and how == "inside"


def test_control_voltage_beyond_the_turn_follows_the_tangent():
    # The same curve peaks at 1.267 V with 1.306 x 500 MHz, so 700 MHz has no rising root
    def curve(value):
        return 500e6 * math.exp(0.8 * (value - 0.6) - 0.6 * (value - 0.6) ** 2)
    volts = [0.35, 0.6, 0.85]
    slope = 0.8 - 1.2 * 0.25
    expected = 0.85 + (math.log(700e6) - math.log(curve(0.85))) / slope
    found, how = drift_bench.control_voltage(volts, [curve(value) for value in volts], 700e6)
    print(f"700 MHz at {found:.4f} V ({how}), expected {expected:.4f} V")
    assert found == pytest.approx(expected, abs=1e-9) and how == "tangent"


@pytest.mark.parametrize("volts, curve", [
    ([0.35, 0.6, 0.85], [500e6, 490e6, 520e6]),
    ([0.35, 0.6, 0.85], [500e6, 500e6, 520e6]),
    ([0.35, 0.6, 0.85], [500e6, float("nan"), 520e6]),
    ([0.35, 0.6, 0.85], [500e6, float("inf"), 520e6]),
    ([0.35, 0.6, 0.85], [-500e6, 510e6, 520e6]),
    ([0.35, 0.85, 0.6], [500e6, 510e6, 520e6]),
    ([0.35, 0.85], [500e6, 520e6]),
])
def test_garbled_curve_fails(volts, curve):
    with pytest.raises(ValueError):
        drift_bench.control_voltage(volts, curve, 510e6)


# Held bands over temperature and supply

@pytest.mark.parametrize("scale, searched, held, bands, worst", [
    # The ring runs 10 % fast at 125 C. At full scale band 2 reads 88.0 and band 3 74.6 there, so the
    # search takes band 3, which at -40 C needs 1.023 V, 0.173 V over the window top.
    (1.0, 125.0, -40.0, (3, 2), -0.1731),
    # At 0.96 x the search at -40 C takes band 1, which at 125 C needs 0.20 V, 0.15 V under the bottom
    (0.96, -40.0, 125.0, (1, 2), -0.1500),
])
def test_band_searched_at_one_end_of_temperature_misses_at_the_other(scale, searched, held, bands, worst):
    frequency = family(temperature_slope=1e-3, base=scale * 500e6 * STEP ** 2)
    first, second = Condition(1.2, searched), Condition(1.2, held)
    groups = {"temperature": [Condition(1.2, -40.0), Condition(1.2, 125.0)]}
    picks, cases = drift_bench.drift_cases(groups, dict.fromkeys(groups["temperature"], 0.6), frequency, ratios=(10,))
    drift_bench.print_cases(cases)
    bad, good = only(cases, first, second), only(cases, second, first)
    assert (bad.band, good.band) == bands
    for case in (bad, good):
        assert case.vctrl == pytest.approx(needed(frequency, case.held, case.band, 500e6), abs=1e-9)
        assert case.margin == pytest.approx(min(case.vctrl - 0.35, 0.85 - case.vctrl), abs=1e-9)
    assert bad.margin == pytest.approx(worst, abs=1e-3) and bad.how == "extrapolated"
    assert good.margin > 0 and good.how == "inside"
    result = drift_bench.figures(cases, groups)
    print(result)
    assert result["margin_temperature_v"] == pytest.approx(bad.margin, abs=1e-9)


@pytest.mark.parametrize("slope, searched, held, worst", [
    # The window top follows the supply: 0.79 V at 1.14 V and 0.91 V at 1.26 V; presets sit at vdd / 2
    (1.2, 1.26, 1.14, -0.1755),
    (-1.2, 1.14, 1.26, -0.0555),
])
def test_band_searched_at_one_end_of_supply_misses_at_the_other(slope, searched, held, worst):
    frequency = family(supply_slope=slope, base=1.04 * 500e6 * STEP ** 2)
    first, second = Condition(searched, 25.0), Condition(held, 25.0)
    groups = {"supply": [Condition(1.14, 25.0), Condition(1.26, 25.0)]}
    presets = {condition: condition.vdd / 2 for condition in groups["supply"]}
    picks, cases = drift_bench.drift_cases(groups, presets, frequency, ratios=(10,))
    drift_bench.print_cases(cases)
    bad, good = only(cases, first, second), only(cases, second, first)
    for case in (bad, good):
        top = case.held.vdd - 0.35
        assert case.vctrl == pytest.approx(needed(frequency, case.held, case.band, 500e6), abs=1e-9)
        assert case.margin == pytest.approx(min(case.vctrl - 0.35, top - case.vctrl), abs=1e-9)
    print(f"bad {bad.margin:+.4f} V on band {bad.band}, good {good.margin:+.4f} V on band {good.band}")
    assert bad.margin == pytest.approx(worst, abs=1e-3) and good.margin > 0
    assert drift_bench.figures(cases, groups)["margin_supply_v"] == pytest.approx(bad.margin, abs=1e-9)


def test_search_condition_is_printed_but_not_in_the_figure():
    frequency = family(temperature_slope=1e-3)
    conditions = [Condition(1.2, -40.0), Condition(1.2, 25.0), Condition(1.2, 125.0)]
    groups = {"temperature": conditions}
    picks, cases = drift_bench.drift_cases(groups, dict.fromkeys(conditions, 0.6), frequency)
    held = [case.margin for case in cases if case.held != case.search]
    searched = [case.margin for case in cases if case.held == case.search]
    result = drift_bench.figures(cases, groups)
    print(result)
    held_count = sum(len(drift_bench.held_bands(found)) for found in picks.values())
    print(f"{held_count} held bands from {len(picks)} searches")
    assert held_count > len(picks)
    assert len(cases) == 3 * held_count and len(searched) == held_count
    assert result["margin_temperature_v"] == pytest.approx(min(held))
    assert result["margin_at_search_v"] == pytest.approx(min(searched))


def test_each_point_is_measured_once():
    asked = []
    frequency = family(temperature_slope=1e-3)

    def counted(condition, band, vctrl):
        asked.append((condition, band, vctrl))
        return frequency(condition, band, vctrl)

    conditions = [Condition(1.2, -40.0), Condition(1.2, 25.0), Condition(1.2, 125.0)]
    drift_bench.drift_cases({"temperature": conditions}, dict.fromkeys(conditions, 0.6), counted)
    print(f"{len(asked)} points")
    assert len(asked) == len(set(asked))
    assert {vctrl for _, _, vctrl in asked} == {0.35, 0.6, 0.85}


def test_groups_share_the_corner():
    groups = drift_bench.groups_at(1.14, 125.0)
    conditions = drift_bench.distinct(groups)
    print([condition.label() for condition in conditions])
    assert len(conditions) == 5
    assert Condition(1.14, 125.0) in groups["temperature"] and Condition(1.14, 125.0) in groups["supply"]
    assert groups["supply"] == [Condition(1.14, 125.0), Condition(1.2, 125.0), Condition(1.26, 125.0)]


def test_missing_condition_fails():
    conditions = [Condition(1.2, -40.0), Condition(1.2, 125.0)]
    with pytest.raises(ValueError, match="125"):
        drift_bench.drift_cases({"temperature": conditions}, {conditions[0]: 0.6}, family())


def test_non_finite_frequency_fails():
    conditions = [Condition(1.2, -40.0), Condition(1.2, 125.0)]
    frequency = family()

    def broken(condition, band, vctrl):
        return float("nan") if condition.temp > 100 and vctrl > 0.8 else frequency(condition, band, vctrl)

    with pytest.raises(ValueError):
        drift_bench.drift_cases({"temperature": conditions}, dict.fromkeys(conditions, 0.6), broken)


def test_non_rising_band_fails():
    conditions = [Condition(1.2, -40.0), Condition(1.2, 125.0)]
    frequency = family()

    def falling(condition, band, vctrl):
        return frequency(condition, band, 1.2 - vctrl)

    with pytest.raises(ValueError, match="does not rise"):
        drift_bench.drift_cases({"temperature": conditions}, dict.fromkeys(conditions, 0.6), falling)


def test_preset_outside_the_window_fails():
    conditions = [Condition(1.14, 25.0), Condition(1.26, 25.0)]
    with pytest.raises(ValueError, match="preset"):
        drift_bench.drift_cases({"supply": conditions}, {conditions[0]: 0.8, conditions[1]: 0.63}, family())


def test_figure_needs_a_held_case():
    with pytest.raises(ValueError):
        drift_bench.figures([], {"temperature": []})


# Headers and the oscillator bench's slopes

HEADER = """* ss_1v14_125c
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.temp 125
.param vdd=1.14
"""


def test_condition_header_changes_only_temperature_and_supply():
    text = ringdeck.condition_header(HEADER, 1.26, -40)
    print(text)
    assert text == HEADER.replace(".temp 125", ".temp -40").replace(".param vdd=1.14", ".param vdd=1.26")


@pytest.mark.parametrize("text", [HEADER.replace(".temp 125\n", ""), HEADER.replace(".param vdd=1.14\n", ""),
                                  HEADER + ".temp 27\n"])
def test_garbled_header_fails(text):
    with pytest.raises(ValueError):
        ringdeck.condition_header(text, 1.2, 25)


def slope_case(vdd, temp, pushing, slope):
    """Frequencies at the slope conditions for a ring of known pushing (%/V) and slope (ppm/C)."""
    return {(supply, degrees): 500e6 * (1 + pushing / 100 * (supply - vdd)) * (1 + slope * 1e-6 * (degrees - temp))
            for supply, degrees in vco_bench.slope_conditions(vdd, temp)}


@pytest.mark.parametrize("pushing, slope", [(-30.0, 200.0), (45.0, -150.0)])
def test_slopes_known_answer_with_signs(pushing, slope):
    found = vco_bench.slopes(slope_case(1.2, 25.0, pushing, slope), 1.2, 25.0)
    print(f"pushing {found[0]:.3f} %/V, slope {found[1]:.2f} ppm/C")
    assert found == pytest.approx((pushing, slope), rel=1e-9)


def test_slopes_at_a_corner_on_the_range_ends():
    conditions = vco_bench.slope_conditions(1.14, 125.0)
    print(conditions)
    assert conditions == [(1.14, 125.0), (1.26, 125.0), (1.14, -40)]
    found = vco_bench.slopes(slope_case(1.14, 125.0, -20.0, 300.0), 1.14, 125.0)
    assert found == pytest.approx((-20.0, 300.0), rel=1e-9)


@pytest.mark.parametrize("change", ["missing", "nan", "zero"])
def test_garbled_slope_input_fails(change):
    found = slope_case(1.2, 25.0, -30.0, 200.0)
    if change == "missing":
        del found[(1.2, -40)]
    else:
        found[(1.26, 25.0)] = float("nan") if change == "nan" else 0.0
    with pytest.raises(ValueError):
        vco_bench.slopes(found, 1.2, 25.0)


def test_control_at_interpolates_in_log_frequency():
    volts = [0.35, 0.475, 0.6, 0.725, 0.85]
    row = 500e6 * np.exp(GAIN * (np.array(volts) - 0.6))
    assert vco_bench.control_at(volts, row, 520e6) == pytest.approx(0.6 + math.log(1.04) / GAIN, abs=1e-9)
    assert vco_bench.control_at(volts, row, 700e6) is None


@pytest.mark.parametrize("cells", ["", ".subckt lpf VDD VSS VCTRL PRESET\nR1 VCTRL VSS 1k\n.ends lpf\n"])
def test_filter_without_its_enable_port_fails(tmp_path, cells):
    # The preset level needs lpf VDD VSS VCTRL PRESET EN; the check comes before any simulation
    with pytest.raises(ValueError, match="ports"):
        drift_bench.preset_level(tmp_path, HEADER, cells, Condition(1.14, 125.0))


# Ring runs: where each starts and how long it runs

COLD, HOT = Condition(1.2, -40.0), Condition(1.2, 125.0)


def ring_with(points):
    ring = drift_bench.Ring("unused", HEADER, "")
    for key in points:
        ring.found[key] = 500e6
        ring.levels[key] = {"ring1": 0.6}
        ring.first.setdefault(key[0], key)
    return ring


def test_run_starts_from_zero_then_warm_then_from_its_own_band():
    ring = drift_bench.Ring("unused", HEADER, "")
    assert ring.start(COLD, 4, 0.5668) == (None, ringdeck.START)
    ring = ring_with([(COLD, 4, 0.5668), (COLD, 2, 0.5668), (COLD, 2, 0.85)])
    print(ring.start(COLD, 2, 0.35), ring.start(COLD, 6, 0.5668), ring.start(HOT, 2, 0.35))
    assert ring.start(COLD, 2, 0.35) == ((COLD, 2, 0.5668), drift_bench.SAME_BAND_START)
    assert ring.start(COLD, 2, 0.75) == ((COLD, 2, 0.85), drift_bench.SAME_BAND_START)
    assert ring.start(COLD, 6, 0.5668) == ((COLD, 4, 0.5668), ringdeck.WARM_START)
    assert ring.start(HOT, 2, 0.35) == (None, ringdeck.START)


def test_run_size_holds_the_cycles_and_a_timed_run_its_final_periods():
    step, stop = drift_bench.run_size(510e6, 490e6, ringdeck.WARM_START)
    assert step == pytest.approx(1 / (510e6 * 51)) and stop == pytest.approx(45e-9 + 8.5 / 490e6)
    step, stop = drift_bench.run_size(306e6, 294e6, drift_bench.SAME_BAND_START, timed=True)
    print(f"timed run at 300 MHz: step {step * 1e12:.1f} ps, stop {stop * 1e9:.1f} ns")
    assert step == pytest.approx(1 / (306e6 * 100)) and stop == pytest.approx(20e-9 + 8.5 / 294e6)
    assert drift_bench.run_size(1e9, 1e9, 20e-9, timed=True)[1] == pytest.approx(40e-9)
    assert drift_bench.run_size(200e6, 200e6, 20e-9, timed=True)[1] == pytest.approx(13 / 200e6)


RING_CELLS = """.subckt vco VDD VSS VCTRL EN BAND0 BAND1 BAND2 OUT PRESET
Xn1 ring1 ring2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
Xp1 ring1 ring2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends
.subckt monfilt VDD VSS EN CLK_OUT
.ends
"""


class SineSession:
    """Stands in for an ngspice session: each transient writes a sine at the family's frequency. A run from held
    levels starts slow by lag and settles with time constant settle."""

    runs = []
    lag, settle = 0.0, 15e-9

    def __init__(self, text, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.warm = ".ic " in text

    def send(self, *commands):
        words = {}
        for command in commands:
            parts = command.split()
            if parts[0] == "alter":
                words[parts[1]] = float(parts[-1])
            elif parts[0] == "tran":
                step, stop = float(parts[1]), float(parts[2])
                words["uic"] = parts[-1] == "uic"
            elif parts[0] == "wrdata":
                name = parts[1]
        band = sum(1 << bit for bit in range(3) if words[f"vband{bit}"] > 0)
        frequency = 500e6 * STEP ** (2 - band) * math.exp(GAIN * (words["vctrl"] - 0.6))
        time = np.arange(0, stop + step / 2, step)
        lag = self.lag if self.warm else 0.0
        cycles = frequency * (time + lag * self.settle * (np.exp(-time / self.settle) - 1))
        wave = 0.6 * (1 - np.cos(2 * math.pi * cycles))
        np.savetxt(self.folder / name, np.column_stack([time, wave, time, -1e-3 * np.ones_like(time)]))
        SineSession.runs.append((band, words["vctrl"], step, stop, words["uic"], self.warm))
        return "".join(f"v(xvco.{net})[last] = 0.5\n" for net in ("ring1", "ring2"))

    def close(self):
        pass


def test_ring_runs_start_from_zero_warm_and_from_their_own_band(tmp_path, monkeypatch):
    monkeypatch.setattr(drift_bench.spicerun, "Session", SineSession)
    SineSession.runs = []
    ring = drift_bench.Ring(tmp_path, HEADER, RING_CELLS)
    points = [(COLD, 4, 0.5668), (COLD, 2, 0.5668), (COLD, 2, 0.85), (COLD, 2, 0.35), (COLD, 4, 0.85),
              (HOT, 4, 0.5671), (HOT, 4, 0.35)]
    for condition, band, vctrl in points:
        found = ring.frequency(condition, band, vctrl)
        expected = 500e6 * STEP ** (2 - band) * math.exp(GAIN * (vctrl - 0.6))
        assert found == pytest.approx(expected, rel=1e-4)
    ring.close()
    for run in SineSession.runs:
        print(run)
    starts = [(uic, warm) for *_, uic, warm in SineSession.runs]
    assert starts == [(True, False)] + [(False, True)] * 4 + [(True, False), (False, True)]
    assert ring.starts == {"from zero": 2, "warm": 1, "own band": 4}
    assert ring.timed and ring.runs == 7

    # Only the first run from its own band's levels is timed, at 100 steps a cycle
    cycles = [step * 500e6 * STEP ** (2 - band) * math.exp(GAIN * (vctrl - 0.6))
              for band, vctrl, step, *_ in SineSession.runs]
    stops = [stop for _, _, _, stop, _, _ in SineSession.runs]
    print("steps a cycle:", [round(1 / cycle) for cycle in cycles])
    assert stops[0] > ringdeck.START and ringdeck.WARM_START < stops[1] < ringdeck.START
    assert stops[2] >= 2 * drift_bench.SAME_BAND_START and 1 / cycles[2] > 95
    for index in (3, 4, 6):
        band, vctrl = SineSession.runs[index][:2]
        period = 1 / (500e6 * STEP ** (2 - band) * math.exp(GAIN * (vctrl - 0.6)))
        assert stops[index] < ringdeck.WARM_START + 8.5 * period and 1 / cycles[index] < 80


def test_ring_that_settles_late_from_its_own_band_fails(tmp_path, monkeypatch):
    # 1 % slow at the start and settling with 15 ns, so still more than 0.1 % off after the 20 ns skipped
    monkeypatch.setattr(drift_bench.spicerun, "Session", SineSession)
    monkeypatch.setattr(SineSession, "lag", 0.01)
    ring = drift_bench.Ring(tmp_path, HEADER, RING_CELLS)
    ring.frequency(COLD, 2, 0.5668)
    with pytest.raises(drift_bench.spicerun.SimulationError, match="settles"):
        ring.frequency(COLD, 2, 0.85)
    ring.close()
