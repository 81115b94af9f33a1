"""Buffer bench measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from benches import buffer_bench, lockmeas, ringdeck

VDD = 1.2
PERIOD = 2e-9
MHZ = 1e6


def clock(duty, cycles=24, start_high=False, delay=None, rise=60e-12, fall=90e-12, step=5e-12, period=PERIOD):
    """A trapezoidal clock with unequal edges, crossing vdd/2 upward at delay + k period and downward
    duty x period later. By default it starts in the middle of a high or a low phase."""
    if delay is None:
        delay = (1 - duty / 2) * period if start_high else (1 - duty) / 2 * period
    time = np.linspace(0.0, cycles * period, round(cycles * period / step) + 1)
    phase = ((time - delay) / period) % 1.0
    corners = [0, rise / period / 2, duty - fall / period / 2, duty + fall / period / 2, 1 - rise / period / 2, 1]
    voltage = np.interp(phase, corners, [VDD / 2, VDD, VDD, 0, 0, VDD / 2])
    return time, voltage


def ring(base=900 * MHZ, ratio=1.18, span=0.25):
    """Band table of a ring: code 0 fastest, S-shaped in the control voltage around mid-window."""
    def frequency(band, vctrl):
        return base / ratio ** band * (1 + span * math.tanh((vctrl - VDD / 2) / 0.2))
    return frequency


class Recorder:
    """Coarse short runs read 0.3 % slow, as coarse time steps do, and measuring runs read the table."""

    def __init__(self, table, run_offset=None):
        self.table, self.run_offset = table, run_offset
        self.probes, self.runs = [], []

    def probe(self, band, vctrl, fine):
        self.probes.append((band, vctrl))
        return self.table(band, vctrl) * (1.0 if fine else 0.997)

    def run(self, band, vctrl):
        self.runs.append((band, vctrl))
        frequency = self.run_offset if self.run_offset else self.table(band, vctrl)
        return {"frequency": frequency, "duty": 0.5}


@pytest.mark.parametrize("duty", [0.4, 0.6])
@pytest.mark.parametrize("start_high", [False, True])
def test_duty_of_known_clock(duty, start_high):
    time, voltage = clock(duty, start_high=start_high)
    figures = lockmeas.duty_from_edges(time, voltage, VDD / 2)
    print(f"duty {duty}, starting {'high' if start_high else 'low'}: {figures['duty']:.5f} over "
          f"{figures['cycles']} cycles at {figures['frequency'] / MHZ:.3f} MHz")
    assert figures["duty"] == pytest.approx(duty, abs=1e-4)
    assert figures["frequency"] == pytest.approx(1 / PERIOD, rel=1e-6)
    assert figures["cycles"] >= 20


def test_duty_starts_after_settling():
    time, voltage = clock(0.45, cycles=30)
    voltage = np.where(time < 8.3e-9, VDD, voltage)
    figures = lockmeas.duty_from_edges(time, voltage, VDD / 2, start=8.3e-9)
    print(f"from 8.3 ns: duty {figures['duty']:.5f}, {figures['cycles']} cycles")
    assert figures["duty"] == pytest.approx(0.45, abs=1e-4)
    assert figures["cycles"] == 25


def test_too_few_cycles_fail():
    time, voltage = clock(0.5, cycles=18)
    with pytest.raises(lockmeas.MeasurementError):
        lockmeas.duty_from_edges(time, voltage, VDD / 2)


def garbled(case):
    time, voltage = clock(0.5)
    if case == "not a number":
        voltage[500] = np.nan
    elif case == "time runs back":
        time[700], time[701] = time[701], time[700]
    elif case == "lengths differ":
        voltage = voltage[:-3]
    elif case == "flat":
        voltage = np.full_like(time, VDD)
    elif case == "runt pulse":
        # rises at 0.5 ns + k period, falls 1 ns later; a dip through vdd/2 inside one high phase
        inside = (time > 10.8e-9) & (time < 11.0e-9)
        voltage[inside] = 0.2
    elif case == "missed fall":
        inside = (time > 11.0e-9) & (time < 13.0e-9)
        voltage[inside] = VDD
    return time, voltage


@pytest.mark.parametrize("case", ["not a number", "time runs back", "lengths differ", "flat", "runt pulse",
                                  "missed fall"])
def test_garbled_input_fails(case):
    time, voltage = garbled(case)
    with pytest.raises(lockmeas.MeasurementError):
        lockmeas.duty_from_edges(time, voltage, VDD / 2)


@pytest.mark.parametrize("later", [0.52, 0.48])
def test_drift_between_halves(later):
    # both clocks rise through vdd/2 at 0.5 ns + k period, where the waveform switches over
    time, early = clock(0.5, cycles=22, delay=0.5e-9)
    _, late = clock(later, cycles=22, delay=0.5e-9)
    voltage = np.where(time < 10 * PERIOD + 0.5e-9, early, late)
    figures = lockmeas.duty_from_edges(time, voltage, VDD / 2)
    frequency, duty = buffer_bench.drift(figures)
    print(f"later duty {later}: frequency drift {frequency:.2e}, duty drift {duty:+.4f}")
    assert frequency == pytest.approx(0, abs=1e-9)
    assert duty == pytest.approx(later - 0.5, abs=1e-3)


def test_probe_frequency():
    time, voltage = clock(0.5, cycles=8, period=1.6e-9)
    assert buffer_bench.probe_frequency(time, voltage, VDD / 2) == pytest.approx(625 * MHZ, rel=1e-6)
    assert buffer_bench.probe_frequency(time, np.zeros_like(time), VDD / 2) == 0.0


def test_probe_counts_edges_after_the_start_up():
    # twice the period for the first 10 ns, as a ring still settling from another band
    time, fast = clock(0.5, cycles=16, period=1.6e-9)
    _, slow = clock(0.5, cycles=8, period=3.2e-9, step=5e-12)
    voltage = np.where(time < 10e-9, slow[:time.size], fast)
    whole = buffer_bench.probe_frequency(time, voltage, VDD / 2)
    after = buffer_bench.probe_frequency(time, voltage, VDD / 2, start=10.5e-9)
    print(f"whole run {whole / MHZ:.1f} MHz, after 10.5 ns {after / MHZ:.3f} MHz")
    assert after == pytest.approx(625 * MHZ, rel=1e-6)
    assert whole < 600 * MHZ


@pytest.mark.parametrize("base, expected", [(900 * MHZ, [4, 3]), (880 * MHZ, [3, 4])])
def test_search_takes_nearer_bracketing_band_first(base, expected):
    # 900 MHz gives 548 and 464 MHz at codes 3 and 4; 880 MHz gives 536 and 454 MHz
    table = ring(base)
    asked = []

    def probe(code):
        asked.append(code)
        return table(code, VDD / 2)

    candidates, found = buffer_bench.search_band(probe)
    print(f"base {base / MHZ:g} MHz: asked {asked}, candidates {candidates}")
    assert candidates == expected
    assert len(asked) <= 4 and len(set(asked)) == len(asked)


@pytest.mark.parametrize("base, expected", [(3000 * MHZ, [7]), (400 * MHZ, [0])])
def test_search_at_the_ends(base, expected):
    candidates, _ = buffer_bench.search_band(lambda code: ring(base)(code, VDD / 2))
    assert candidates == expected


def test_control_voltage_interpolates_narrowest_pair():
    points = {0.35: 400 * MHZ, 0.6: 520 * MHZ}
    assert buffer_bench.control_voltage(points) == pytest.approx(0.35 + 0.25 * 100 / 120)
    points.update({0.55: 495 * MHZ, 0.57: 505 * MHZ})
    assert buffer_bench.control_voltage(points) == pytest.approx(0.56)
    assert buffer_bench.control_voltage({0.35: 510 * MHZ, 0.6: 600 * MHZ}) is None


def test_tune_reaches_target_inside_window():
    recorder = Recorder(ring())
    band, vctrl, figures = buffer_bench.tune(recorder.probe, recorder.run, VDD)
    print(f"band {band} at {vctrl:.4f} V: {figures['frequency'] / MHZ:.3f} MHz, "
          f"{len(recorder.probes)} short runs, {len(recorder.runs)} measuring runs")
    assert band == 4
    assert abs(figures["frequency"] / 500e6 - 1) <= 0.005
    voltages = [vctrl for _, vctrl in recorder.probes + recorder.runs]
    assert min(voltages) >= 0.35 and max(voltages) <= VDD - 0.35
    assert len(recorder.probes) <= 6


def test_tune_falls_back_to_other_band():
    # Code 4 is nearer at mid-window but too narrow to reach 500 MHz
    wide = ring()

    def table(band, vctrl):
        if band == 4:
            return 464 * MHZ * (1 + 0.02 * math.tanh((vctrl - VDD / 2) / 0.2))
        return wide(band, vctrl)

    recorder = Recorder(table)
    band, vctrl, figures = buffer_bench.tune(recorder.probe, recorder.run, VDD)
    print(f"fell back to band {band} at {vctrl:.4f} V")
    assert band == 3
    assert vctrl < VDD / 2


def test_target_no_band_reaches_fails():
    recorder = Recorder(ring(base=380 * MHZ))
    with pytest.raises(buffer_bench.TuningError, match="no band reaches"):
        buffer_bench.tune(recorder.probe, recorder.run, VDD)
    assert recorder.runs == []


def test_gap_between_bands_fails():
    recorder = Recorder(ring(span=0.02))
    with pytest.raises(buffer_bench.TuningError, match="no band reaches"):
        buffer_bench.tune(recorder.probe, recorder.run, VDD)


@pytest.mark.parametrize("base, coarse, measured", [(964 * MHZ, 1.008, 0.995), (976 * MHZ, 0.992, 1.005)])
def test_refinement_reaches_target_when_runs_read_off_the_probes(base, coarse, measured):
    # Coarse short runs, fine short runs and measuring runs each read the ring differently, as they did at
    # ff_1v14_125c, where the coarse probe at mid-window sat just past 500 MHz and interpolating between the
    # kinds stalled 0.9 % short
    table = ring(base=base)
    recorder = Recorder(table)
    recorder.probe = lambda band, vctrl, fine: (recorder.probes.append((band, vctrl)),
                                                table(band, vctrl) * (1.0 if fine else coarse))[1]
    recorder.run = lambda band, vctrl: (recorder.runs.append((band, vctrl)),
                                        {"frequency": measured * table(band, vctrl), "duty": 0.5})[1]
    band, vctrl, figures = buffer_bench.tune(recorder.probe, recorder.run, VDD)
    print(f"band {band} at {vctrl:.4f} V: {figures['frequency'] / MHZ:.3f} MHz after {len(recorder.runs)} runs")
    assert abs(figures["frequency"] / 500e6 - 1) <= 0.005
    assert len(recorder.runs) <= 3


def test_refinement_stops_by_count():
    recorder = Recorder(ring(), run_offset=510 * MHZ)
    with pytest.raises(buffer_bench.TuningError, match="after 2 refinements"):
        buffer_bench.tune(recorder.probe, recorder.run, VDD)
    assert len(recorder.runs) == 3


MONFILT = ".subckt monfilt VDD VSS EN CLK_OUT AVG_LO REF_LO AVG_HI REF_HI\n.ends monfilt\n"
# A ring of one inner net and a divider of three inverters, the third beyond the ring's two gates
CELLS = """
.subckt vco VDD VSS VCTRL EN BAND0 BAND1 BAND2 OUT PRESET
Xn1 a OUT VSS VSS sg13_lv_nmos w=1u l=0.13u
Xn2 OUT a VSS VSS sg13_lv_nmos w=1u l=0.13u
C1 a VSS 1f
.ends vco
.subckt div VDD VSS IN NSEL0 NSEL1 FB FB_CLK CNT_CLK EN
Xp1 a IN VDD VDD sg13_lv_pmos w=2u l=0.13u
Xn1 a IN VSS VSS sg13_lv_nmos w=1u l=0.13u
Xp2 b a VDD VDD sg13_lv_pmos w=2u l=0.13u
Xn2 b a VSS VSS sg13_lv_nmos w=1u l=0.13u
Xp3 fb b VDD VDD sg13_lv_pmos w=2u l=0.13u
Xn3 fb b VSS VSS sg13_lv_nmos w=1u l=0.13u
Ca a VSS 1f
Cfb fb VSS 1f
.ends div
"""


def monitor_lines(text):
    return [line for line in text.splitlines() if line.split() and line.split()[0].lower() in ("xmonfilt", "cmonitor")]


def test_deck_places_the_monitor_filter_on_clk_out():
    text = buffer_bench.deck("* header", CELLS + MONFILT, 2, 0.6, 10e-12, 40e-9, "run01.txt", corner="tt_1v20_25c")
    print(monitor_lines(text))
    assert monitor_lines(text) == ["Xmonfilt vdd 0 vdd clk_out monitor_avg_lo monitor_ref_lo monitor_avg_hi "
                                   "monitor_ref_hi monfilt"]


@pytest.mark.parametrize("corner, measured", [("tt_1v20_25c", "tt_1v20_25c"), ("ss_1v14_125c", "ss_1v14_125c"),
                                              ("ff_1v26_m40c", "ff_1v26_m40c"), ("tt_1v14_125c", "ff_1v26_m40c")])
def test_deck_takes_the_corner_capacitor_without_monfilt(corner, measured):
    text = buffer_bench.deck("* header", CELLS, 2, 0.6, 10e-12, 40e-9, "run01.txt", corner=corner)
    print(corner, monitor_lines(text))
    assert monitor_lines(text) == [f"Cmonitor clk_out 0 {ringdeck.MONITOR_INPUT_F[measured] * 1e15:.2f}f"]


def deck_lines(text):
    return [line.strip() for line in text.splitlines()]


def test_deck_from_zero_and_warm():
    cold = deck_lines(buffer_bench.deck("* header", CELLS, 2, 0.6, 10e-12, 140e-9, "run01.txt", "tt_1v20_25c"))
    warm = deck_lines(buffer_bench.deck("* header", CELLS, 2, 0.6, 10e-12, 95e-9, "run02.txt", "tt_1v20_25c",
                                        levels={"a": 0.3125}))
    print([line for line in warm if line.startswith((".ic", "tran", "ven", "print"))])
    assert "tran 1e-11 1.4e-07 0 1e-11 uic" in cold
    assert "ven en 0 pwl(0 0 0.2n 0 0.25n {vdd})" in cold
    assert not any(line.startswith(".ic") for line in cold)
    assert "tran 1e-11 9.5e-08 0 1e-11" in warm
    assert "ven en 0 {vdd}" in warm
    assert ".ic v(xvco.a)=0.3125" in warm
    for lines in (cold, warm):
        assert "print v(xvco.a)[last]" in lines


def test_deck_divider_front():
    front = deck_lines(buffer_bench.deck("* header", CELLS, 2, 0.6, 10e-12, 140e-9, "run01.txt", "tt_1v20_25c"))
    inside = front[front.index(".subckt div_front vdd vss in"):front.index(".ends div_front")]
    print(inside)
    assert "xdiv vdd 0 ring div_front" in front
    assert not any(line.startswith(("vnsel", "cw_fb", "clogic")) for line in front)
    assert sorted(line.split()[0] for line in inside[1:]) == ["cca", "xxn1", "xxn2", "xxp1", "xxp2"]


class FakeSimulator:
    """Stands in for ngspice: writes a 500 MHz RING and CLK_OUT from the deck's stop time and prints the ring's
    level, and keeps every deck."""

    def __init__(self):
        self.decks = []

    def __call__(self, text, folder, name, minutes=60):
        self.decks.append(text)
        stop = float(next(line for line in text.splitlines() if line.startswith("tran")).split()[2])
        time, voltage = clock(0.5, cycles=round(stop / PERIOD), period=PERIOD)
        np.savetxt(Path(folder) / f"{name}.txt", np.column_stack([time, voltage, time, voltage]))
        return f"v(xvco.a)[last] = {0.1 * len(self.decks):.6e}\n"


def test_runs_after_the_first_start_warm(monkeypatch, tmp_path):
    simulator = FakeSimulator()
    monkeypatch.setattr(buffer_bench.spicerun, "run", simulator)
    bench = buffer_bench.Bench(tmp_path, "* header for the warm start test", CELLS, VDD, "tt_1v20_25c")
    frequencies = [bench.probe(3, 0.6, False), bench.probe(5, 0.6, False), bench.probe(4, 0.85, True)]
    figures = bench.measure(4, 0.65)
    starts = [line for text in simulator.decks for line in text.splitlines() if line.startswith(("tran", ".ic"))]
    print(starts)
    assert frequencies == pytest.approx([500 * MHZ] * 3, rel=1e-6)
    assert figures["duty"] == pytest.approx(0.5, abs=1e-4) and figures["cycles"] == buffer_bench.MEASURED_CYCLES
    assert starts[0].endswith(" uic") and not starts[1].endswith(" uic")
    # band 5 starts from band 3's levels, band 4 from the lower of the two codes as near, then from its own
    assert starts[1:] == [".ic v(xvco.a)=0.1", starts[2], ".ic v(xvco.a)=0.1", starts[4],
                          ".ic v(xvco.a)=0.3", starts[6]]
    span = (buffer_bench.SETTLE_CYCLES + buffer_bench.MEASURED_CYCLES + 1.5) / buffer_bench.TARGET_HZ
    assert float(starts[0].split()[2]) == pytest.approx(buffer_bench.START + buffer_bench.PROBE_CYCLES / 500e6)
    assert float(starts[-1].split()[2]) == pytest.approx(buffer_bench.WARM_START + span, rel=1e-3)


def test_deck_places_the_divider_after_the_buffer_and_monitor():
    text = buffer_bench.deck("* header", CELLS + MONFILT, 2, 0.6, 10e-12, 140e-9, "run01.txt", "tt_1v20_25c")
    instances = [line.split()[0].lower() for line in deck_lines(text)
                 if line.lower().startswith(("xvco ", "xbuf ", "xmonfilt ", "xdiv "))]
    print(instances)
    assert instances == ["xvco", "xbuf", "xmonfilt", "xdiv"]


FILTER = """
.subckt monfilt VDD VSS EN CLK_OUT AVG_LO REF_LO AVG_HI REF_HI
Xcl1 CLK_OUT cln VSS rppd w=0.5u l=28u b=0
Xclc1 cln VSS cap_cmim w=11.5u l=11.5u
Xcl2 cln AVG_LO VSS rppd w=1u l=56u b=0
Xclc2 AVG_LO VSS cap_cmim w=36u l=36u
Xtap VDD REF_LO VSS rppd w=1u l=56u b=0
Xrlc REF_LO VSS cap_cmim w=36u l=36u
Cw_in CLK_OUT VSS 2f
.ends monfilt
"""


def test_warm_deck_starts_the_monitor_filter_at_zero():
    assert ringdeck.monitor_filter_nets(CELLS + FILTER) == ["monitor_avg_lo", "monitor_ref_lo", "xmonfilt.cln"]
    assert ringdeck.monitor_filter_nets(CELLS) == []
    warm = deck_lines(buffer_bench.deck("* header", CELLS + FILTER, 2, 0.6, 10e-12, 95e-9, "run02.txt",
                                        "tt_1v20_25c", levels={"a": 0.3125}))
    cold = deck_lines(buffer_bench.deck("* header", CELLS + FILTER, 2, 0.6, 10e-12, 140e-9, "run01.txt",
                                        "tt_1v20_25c"))
    held = [line for line in warm if line.startswith(".ic")]
    print(held)
    assert held == [".ic v(xvco.a)=0.3125", ".ic v(monitor_avg_lo)=0 v(monitor_ref_lo)=0 v(xmonfilt.cln)=0"]
    assert not any(line.startswith(".ic") for line in cold)
