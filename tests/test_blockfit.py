"""Block measurement tests: filter fit, detector overlap, divider delay, bias settling"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import blockmeas, lockmeas, ringdeck, spicerun
from model import blockfit

VDD = 1.2


def test_filter_fit_known_answer():
    frequency = np.logspace(4, 8, 41)
    impedance = 1 / blockfit.filter_admittance(frequency, 25e3, 18e-12, 0.45e-12)
    resistance, c1, c2 = blockfit.fit_filter(frequency, impedance)
    print(f"R {resistance / 1e3:.3f} k, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF")
    assert resistance == pytest.approx(25e3, rel=1e-3)
    assert c1 == pytest.approx(18e-12, rel=1e-3)
    assert c2 == pytest.approx(0.45e-12, rel=1e-3)


def test_filter_fit_tells_c1_from_c2():
    # The same total capacitance split the other way must not fit the first split
    frequency = np.logspace(4, 8, 41)
    resistance, c1, c2 = blockfit.fit_filter(frequency, 1 / blockfit.filter_admittance(frequency, 12.5e3, 9e-12, 9.45e-12))
    assert resistance == pytest.approx(12.5e3, rel=1e-3) and c1 == pytest.approx(9e-12, rel=1e-3)


@pytest.mark.parametrize("garble", ["nan", "short", "no such filter"])
def test_filter_fit_refuses_garbled_input(garble):
    frequency = np.logspace(4, 8, 41)
    impedance = 1 / blockfit.filter_admittance(frequency, 25e3, 18e-12, 0.45e-12)
    if garble == "nan":
        impedance[10] = np.nan
    elif garble == "short":
        frequency, impedance = frequency[:4], impedance[:4]
    else:
        # an inductor's impedance has no R C1 C2 fit
        impedance = 2j * np.pi * frequency * 1e-6
    with pytest.raises(ValueError):
        blockfit.fit_filter(frequency, impedance)


def loaded_filter(frequency, load):
    bare = blockfit.filter_admittance(frequency, 25e3, 18e-12, 0.45e-12)
    return 1 / bare, 1 / (bare + load)


def test_loaded_filter_adds_the_load_to_c2():
    # 70 fF of gates beside 40 fF behind 20 k, a branch that sags toward 100 MHz as the pump's part does
    frequency = np.logspace(4, 8, 41)
    s = 2j * np.pi * frequency
    bare, loaded = loaded_filter(frequency, s * 70e-15 + 1 / (20e3 + 1 / (s * 40e-15)))
    resistance, c1, c2, loaded_c2 = blockfit.fit_loaded_filter(frequency, bare, loaded)
    print(f"R {resistance / 1e3:.3f} k, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF, "
          f"with the load {loaded_c2 * 1e12:.4f} pF")
    assert resistance == pytest.approx(25e3, rel=1e-3) and c1 == pytest.approx(18e-12, rel=1e-3)
    assert c2 == pytest.approx(0.45e-12, rel=1e-3)
    assert loaded_c2 - c2 == pytest.approx(110e-15, rel=2e-3)


@pytest.mark.parametrize("load", ["inductor", "slow branch"])
def test_loaded_filter_refuses_a_load_that_is_no_capacitance(load):
    frequency = np.logspace(4, 8, 41)
    s = 2j * np.pi * frequency
    # a branch that fades at 1 MHz reads 100 fF at the start and almost nothing at 10 MHz
    admittance = 1 / (s * 1e-3) if load == "inductor" else 1 / (1.6e6 + 1 / (s * 100e-15))
    bare, loaded = loaded_filter(frequency, admittance)
    with pytest.raises(ValueError) as refused:
        blockfit.fit_loaded_filter(frequency, bare, loaded)
    print(f"{load}: {refused.value}")


def pulses(time, starts, width):
    wave = np.zeros_like(time)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = VDD
    return wave


def detector_waves(overlap, delay, lead=1e-9):
    time = np.arange(0, 200e-9, 1e-12)
    ref_edges = 20e-9 + 20e-9 * np.arange(9)
    fb_edges = ref_edges + lead
    ref = pulses(time, ref_edges, 10e-9)
    fb = pulses(time, fb_edges, 10e-9)
    up = pulses(time, ref_edges + delay, lead + overlap)
    down = pulses(time, fb_edges + delay, overlap)
    return time, ref, fb, up, down


@pytest.mark.parametrize("overlap, delay", [(140e-12, 90e-12), (90e-12, 140e-12)])
def test_overlap_and_delay_known_answer(overlap, delay):
    found = blockmeas.overlap_and_delay(*detector_waves(overlap, delay), VDD, skip=30e-9)
    print(f"overlap {found[0] * 1e12:.1f} ps, delay {found[1] * 1e12:.1f} ps")
    assert found[0] == pytest.approx(overlap, abs=2e-12)
    assert found[1] == pytest.approx(delay, abs=2e-12)


def test_overlap_needs_pulses():
    time, ref, fb, up, down = detector_waves(140e-12, 90e-12)
    with pytest.raises(lockmeas.MeasurementError):
        blockmeas.overlap_and_delay(time, ref, fb, up, np.zeros_like(down), VDD, skip=30e-9)


def test_divider_delay_known_answer():
    period = 2e-9
    clock = 0.2e-9 + period * np.arange(60)
    feedback = clock[5::10] + 0.45e-9
    assert blockmeas.divider_delay(clock, feedback, period, 10) == pytest.approx(0.45e-9, abs=1e-15)


def test_divider_delay_catches_a_wrong_ratio():
    period = 2e-9
    clock = 0.2e-9 + period * np.arange(60)
    with pytest.raises(lockmeas.MeasurementError):
        blockmeas.divider_delay(clock, clock[5::8] + 0.45e-9, period, 10)


def test_settling_time_known_answer():
    time = np.linspace(0, 3e-6, 3001)
    current = 10e-6 * (1 - np.exp(-np.clip(time - 0.2e-6, 0, None) / 40e-9))
    found = blockmeas.settling_time(time, current, 0.2e-6)
    # 1 % is reached after ln(100) time constants
    assert found == pytest.approx(40e-9 * np.log(100), abs=2e-9)


def test_settling_time_refuses_an_unsettled_current():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(lockmeas.MeasurementError):
        blockmeas.settling_time(time, 10e-6 * time / time[-1], 0.2e-6)


def test_local_gain_reuses_a_point_next_to_it(monkeypatch):
    # Band 4 gives 405.9 MHz at the preset level (0.5415 V at 1.14 V), so its upper gain point falls
    # 0.5 mV below it, where a run that reads 0.05 % high would put the band out of order
    vdd, preset = 1.14, 0.5415

    def run(self, band, vctrl, period):
        self.runs += 1
        value = 405.9e6 / 1.1 ** (band - 4) * math.exp(0.5 * (vctrl - preset))
        return value * (1.0005 if 0 < abs(vctrl - preset) < 1e-3 else 1.0)

    monkeypatch.setattr(blockmeas.Ring, "_run", run)
    table, points, ring = blockmeas.measure_oscillator("unused", "", "", vdd, 8)
    print(f"{ring.runs} runs, points {[(band, round(level, 4)) for band, level, _ in points]}, "
          f"band 4 at {list(table[4][0])} V")
    assert list(table[4][0]) == [0.35, 0.481, preset]
    assert [band for band, _, _ in points] == [4, 5]
    band4 = next(gain for band, _, gain in points if band == 4)
    assert band4 == pytest.approx(0.5 * 400e6, rel=0.06)


RING_CELLS = """
.subckt vco VDD VSS VCTRL EN BAND0 BAND1 BAND2 OUT PRESET
Xb OUT ring1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Cw ring1 nd0 1f
.ends
"""


def test_ring_starts_from_the_nearest_level_left(monkeypatch):
    header = ".temp 71\n"
    key = ringdeck.levels_key(header, RING_CELLS, 1.2)
    assert blockmeas.nearest_levels(header, RING_CELLS, 1.2, 3, 0.5) == (None, ringdeck.START)
    ringdeck.keep_levels("v(xvco.nd0)[last] = 0.3\nv(xvco.ring1)[last] = 0.9", header, RING_CELLS, 1.2, band=6)
    assert blockmeas.nearest_levels(header, RING_CELLS, 1.2, 3, 0.5) == ({"nd0": 0.3, "ring1": 0.9},
                                                                        ringdeck.WARM_START)

    # Nearest in control voltage first, then in band
    monkeypatch.setitem(blockmeas._LEFT, key, {(2, 0.57): "2 at 0.57", (5, 0.57): "5 at 0.57",
                                               (3, 0.35): "3 at 0.35", (3, 0.85): "3 at 0.85"})
    assert blockmeas.nearest_levels(header, RING_CELLS, 1.2, 3, 0.57) == ("2 at 0.57", blockmeas.NEAR_START)
    assert blockmeas.nearest_levels(header, RING_CELLS, 1.2, 4, 0.6) == ("5 at 0.57", blockmeas.NEAR_START)
    assert blockmeas.nearest_levels(header, RING_CELLS, 1.2, 3, 0.42) == ("3 at 0.35", blockmeas.NEAR_START)
    assert blockmeas.nearest_levels(header, RING_CELLS, 1.2, 3, 0.72) == ("3 at 0.85", blockmeas.FAR_START)
    assert blockmeas.nearest_levels(header, RING_CELLS, 1.14, 3, 0.72) == (None, ringdeck.START)


def test_ring_runs_start_warm_after_the_first(tmp_path, monkeypatch, capsys):
    # A stand-in simulator: a sine at a frequency set by band and control voltage, sampled at the deck's step
    header, vdd = ".temp 72\n", 1.2
    decks = []

    def frequency(band, vctrl):
        return 500e6 * 1.15 ** (4 - band) * (1 + 0.6 * (vctrl - 0.6))

    def run(deck, folder, name="run", minutes=60):
        decks.append(deck)
        band = int(re.search(r"(?m)^\* oscillator band (\d)", deck).group(1))
        vctrl = float(re.search(r"(?m)^alter vctrl dc = (\S+)", deck).group(1))
        step = float(re.search(r"(?m)^let step = (\S+)", deck).group(1))
        stop = float(re.search(r"(?m)^let stop = (\S+)", deck).group(1))
        time = np.arange(0, stop + step / 2, step)
        wave = vdd / 2 * (1 + np.sin(2 * math.pi * frequency(band, vctrl) * time))
        Path(folder).mkdir(parents=True, exist_ok=True)
        np.savetxt(Path(folder) / "point0.txt", np.column_stack([time, wave, time, np.full(time.size, -1e-4)]))
        return f"v(xvco.nd0)[last] = {vctrl}\nv(xvco.ring1)[last] = {wave[-1]}\n"

    monkeypatch.setattr(blockmeas.spicerun, "run", run)
    ring = blockmeas.Ring(tmp_path, header, RING_CELLS, vdd, guess=500e6)
    for band, vctrl in ((4, 0.6), (2, 0.6), (2, 0.35), (2, 0.38)):
        found = ring.frequency(band, vctrl)
        print(f"band {band} at {vctrl} V: {found / 1e6:.3f} MHz against {frequency(band, vctrl) / 1e6:.3f} MHz")
        assert found == pytest.approx(frequency(band, vctrl), rel=1e-4)
    assert " uic" in decks[0] and ".ic " not in decks[0]
    assert all(" uic" not in deck and ".ic v(xvco.nd0)=" in deck for deck in decks[1:])
    # the third run starts 0.25 V away, the others from the same level or 30 mV away
    printed = capsys.readouterr().out
    print(printed, end="")
    assert re.findall(r"MHz after (\d+) ns", printed) == ["90", "20", "30", "20"]
    assert ".ic v(xvco.nd0)=0.35 " in decks[3]


def test_detector_deck_starts_its_edges_where_asked(monkeypatch):
    decks = []

    def run(deck, folder, name="run", minutes=60):
        decks.append(deck)
        raise spicerun.SimulationError("no simulator here")

    monkeypatch.setattr(blockmeas.spicerun, "run", run)
    for keywords in ({}, {"cycles": 4, "first": 5e-9}):
        with pytest.raises(spicerun.SimulationError):
            blockmeas.measure_detector("unused", "* header", "* cells", 1.2, **keywords)
    for deck in decks:
        print(" / ".join(line for line in deck.splitlines() if line.startswith(("vref", "vfb", ".tran"))))
    assert "vref rsrc 0 pulse(0 1.2 20n " in decks[0] and "vfb fsrc 0 pulse(0 1.2 21.0n " in decks[0]
    assert ".tran 20p 120n" in decks[0]
    assert "vref rsrc 0 pulse(0 1.2 5n " in decks[1] and "vfb fsrc 0 pulse(0 1.2 6.0n " in decks[1]
    assert ".tran 20p 85n" in decks[1]


def test_ring_input_known_answer():
    # 68 fF beside 2 uS of conductance, over the load band and beyond it
    frequency = np.logspace(5, 8, 31)
    admittance = 2e-6 + 2j * math.pi * frequency * 68e-15
    capacitance = blockmeas.input_capacitance(frequency, admittance)
    print(f"ring input {capacitance * 1e15:.2f} fF")
    assert capacitance == pytest.approx(68e-15, rel=1e-9)


def test_ring_input_that_is_no_capacitance_fails():
    frequency = np.logspace(6, 7, 11)
    # Rising by 30 % over the band
    with pytest.raises(lockmeas.MeasurementError, match="not one capacitance"):
        blockmeas.input_capacitance(frequency, 2j * math.pi * frequency * 68e-15 * np.linspace(1, 1.3, 11))
    with pytest.raises(lockmeas.MeasurementError, match="not capacitive"):
        blockmeas.input_capacitance(frequency, -2j * math.pi * frequency * 68e-15)
    with pytest.raises(lockmeas.MeasurementError, match="six points"):
        blockmeas.input_capacitance(frequency[::3], 2j * math.pi * frequency[::3] * 68e-15)


@pytest.mark.parametrize("zero, slope, bend", [(30e-12, 15e-6, 0.0), (-45e-12, 30e-6, -2e8), (75e-12, 12e-6, 3e8)])
def test_charge_slope_known_answer(zero, slope, bend):
    """A parabola through the lock point gives back its zero and its slope there."""
    delays = np.array(blockmeas.CHARGE_OFFSETS_PS) * 1e-12
    charges = slope * (delays - zero) + bend * slope * (delays - zero) ** 2
    found_zero, found_slope = blockmeas.charge_slope(delays, charges)
    assert found_zero == pytest.approx(zero, abs=1e-13)
    assert found_slope == pytest.approx(slope, rel=1e-6)


@pytest.mark.parametrize("charges", [
    [-4e-15, -3e-15, -2e-15, -1e-15],          # never crosses: the lock point lies outside the delays
    [1e-15, 0.5e-15, -0.5e-15, -1e-15],        # falls with the delay: the sign is wrong
    [-1e-15, float("nan"), 1e-15, 2e-15],      # a run that gave no number
])
def test_charge_slope_refuses_what_holds_no_lock_point(charges):
    with pytest.raises(lockmeas.MeasurementError):
        blockmeas.charge_slope(np.array(blockmeas.CHARGE_OFFSETS_PS) * 1e-12, np.array(charges))
