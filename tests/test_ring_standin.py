"""Ring stand-in, its tuning table and the settling deck's measurements"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import lockmeas, loop_bench, operating, settling, spicerun

ROOT = Path(__file__).resolve().parent.parent

FOLDER = ROOT / "build/runs/settle/test_ring_standin"
VDD = 1.2
RATIO = 10
VOLTAGES = np.linspace(0.3, 0.9, 9)
# An S-shaped band: 360 to 640 MHz over the table
FREQUENCIES = 500e6 * (1 + 0.28 * np.tanh((VOLTAGES - 0.6) / 0.2) / np.tanh(1.5))


def curve():
    return settling.TuningCurve(VOLTAGES, FREQUENCIES)


def standin_run(name, vctrl, max_step, delay=0.4e-9, stop=400e-9, gate=-10e-9):
    """The stand-in at a control voltage (a number, or a source's waveform) into the copy of the divider's
    output stage; returns the edges of both the stand-in's output and the stage's."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lines = [f"* ring stand-in at {vctrl} V", spicerun.corner_header("tt_1v20_25c"),
             settling.FB_STAGE.read_text(), settling.STANDIN.read_text(), curve().func(),
             f"vdd vdd 0 {VDD}", f"vctrl vctrl 0 {vctrl}",
             f"xring vdd 0 vctrl fbq ring_standin ratio={RATIO} start=10n delay={delay} duty=0.5 gate={gate}",
             "xfb fbq fb vdd 0 fb_stage", "cfb fb 0 20f",
             f".tran {max_step * 1e12:g}p {stop * 1e9:g}n 0 {max_step * 1e12:g}p",
             ".control", "set filetype=binary", "run", "write edges.raw v(fbq) v(fb)", ".endc", ".end"]
    folder = FOLDER / name
    spicerun.run("\n".join(lines) + "\n", folder, "standin", minutes=10)
    vectors = spicerun.read_raw(folder / "edges.raw")
    stand = lockmeas.rising_edges(vectors["time"], vectors["v(fbq)"], VDD / 2)
    out = lockmeas.rising_edges(vectors["time"], vectors["v(fb)"], VDD / 2)
    print(f"{name}: {stand.size} edges, {vectors['time'].size} points", flush=True)
    return stand[stand > 20e-9], out[out > 20e-9]


@pytest.mark.parametrize("vctrl", [0.45, 0.72])
def test_frequency_follows_the_fit(vctrl):
    stand, _ = standin_run(f"frequency_{vctrl}", vctrl, 100e-12)
    frequency = (stand.size - 1) / (stand[-1] - stand[0]) * RATIO
    fit = float(curve().frequency(vctrl))
    print(f"{vctrl} V: {frequency / 1e6:.4f} MHz against {fit / 1e6:.4f} MHz")
    assert abs(frequency / fit - 1) < 1e-3


def test_edges_hold_at_half_the_step():
    coarse, coarse_out = standin_run("step_100p", 0.62, 100e-12)
    fine, fine_out = standin_run("step_50p", 0.62, 50e-12)
    assert coarse.size == fine.size and coarse_out.size == fine_out.size
    moved = np.max(np.abs(coarse - fine))
    # The output stage's own edges are transistor waveforms sampled at the step, printed only
    print(f"stand-in edges moved by {moved * 1e12:.2f} ps, output stage edges by "
          f"{np.max(np.abs(coarse_out - fine_out)) * 1e12:.2f} ps")
    assert moved <= 5e-12


# Pump-like kicks: 50 mV for 1 ns every reference cycle, with 50 ps edges
KICKS = "pulse(0.6 0.65 5n 50p 50p 0.95n 20n)"


def kicked_frequency():
    """Mean of the fit over one period of the kicked control voltage."""
    time = np.linspace(0, 20e-9, 400001)
    level = np.interp(time, [0, 50e-12, 1e-9, 1.05e-9, 20e-9], [0.6, 0.65, 0.65, 0.6, 0.6])
    return float(np.mean(curve().frequency(level)))


def test_kicked_control_frequency_and_step():
    coarse, _ = standin_run("kicks_100p", KICKS, 100e-12)
    fine, _ = standin_run("kicks_50p", KICKS, 50e-12)
    frequency = (fine.size - 1) / (fine[-1] - fine[0]) * RATIO
    expected = kicked_frequency()
    moved = np.max(np.abs(coarse - fine))
    print(f"kicked: {frequency / 1e6:.4f} MHz against {expected / 1e6:.4f} MHz, edges moved by {moved * 1e12:.2f} ps")
    # The edges span about 19 kicks, so a kick cut at either end moves the mean by under 0.03 %
    assert abs(frequency / expected - 1) < 1e-3
    assert moved <= 5e-12


def test_gate_holds_the_output_low_until_then():
    free, _ = standin_run("step_100p", 0.62, 100e-12)
    # The output is high for half of each period after its edge, so three quarters of a period after an edge it
    # is low
    gate = free[free > 100e-9][0] + 0.75 * float(np.median(np.diff(free)))
    gated, _ = standin_run("gate", 0.62, 100e-12, gate=gate)
    print(f"gate at {gate * 1e9:.3f} ns, first gated edge {gated[0] * 1e9:.3f} ns")
    assert gated[0] > gate
    later = free[free > gate]
    assert gated.size == later.size and np.max(np.abs(gated - later)) < 1e-12


def test_delay_moves_the_edges_later():
    early, _ = standin_run("delay_0", 0.62, 100e-12, delay=0.0)
    late, _ = standin_run("delay_500p", 0.62, 100e-12, delay=0.5e-9)
    # The phase is taken back by delay x f/N cycles, which is the delay in time
    expected = 0.5e-9
    shift = np.median([late[np.argmin(np.abs(late - edge))] - edge for edge in early[1:-1]])
    print(f"shift {shift * 1e12:.1f} ps, expected {expected * 1e12:.1f} ps")
    assert shift == pytest.approx(expected, abs=2e-12)


def test_curve_known_answers():
    fit = curve()
    assert fit.frequency(0.6) == pytest.approx(500e6)
    assert fit.voltage(500e6) == pytest.approx(0.6, abs=1e-6)
    assert fit.voltage(float(fit.frequency(0.41))) == pytest.approx(0.41, abs=1e-6)
    # The gain at the centre of a tanh: 0.28 x 500 MHz / (0.2 V x tanh(1.5)), less the secant error of 75 mV points
    assert fit.gain(0.6) == pytest.approx(0.28 * 500e6 / 0.2 / math.tanh(1.5), rel=0.06)
    with pytest.raises(lockmeas.MeasurementError):
        fit.frequency(0.95)
    with pytest.raises(lockmeas.MeasurementError):
        fit.voltage(700e6)


def test_func_clamps_and_matches_the_fit():
    line = curve().func()
    assert line.startswith(".func ring_hz(x) {pwl(max(min(x, 0.9), 0.3), 0.3, ")
    pairs = np.array([float(word) for word in line.split("0.3), ", 1)[1].rstrip(")}").split(",")]).reshape(-1, 2)
    assert np.allclose(pairs[:, 1], curve().frequency(pairs[:, 0]))
    assert np.max(np.diff(pairs[:, 0])) <= settling.FUNC_STEP + 1e-9


@pytest.mark.parametrize("voltages, frequencies", [
    (VOLTAGES, np.where(VOLTAGES > 0.7, FREQUENCIES[0], FREQUENCIES)),   # not monotonic
    (VOLTAGES, np.where(VOLTAGES > 0.7, np.nan, FREQUENCIES)),           # not finite
    (VOLTAGES[::-1], FREQUENCIES),                                       # voltages falling
    (VOLTAGES[:2], FREQUENCIES[:2]),                                     # too few points
    (VOLTAGES, FREQUENCIES - 400e6),                                     # negative frequency
    (VOLTAGES, FREQUENCIES[:-1]),                                        # lengths differ
])
def test_garbled_table_fails(voltages, frequencies):
    with pytest.raises(lockmeas.MeasurementError):
        settling.TuningCurve(voltages, frequencies)


def test_added_point_is_taken_and_a_near_one_gives_way():
    fit = curve().with_point(0.61, 505e6)
    assert fit.frequency(0.61) == pytest.approx(505e6) and fit.voltages.size == VOLTAGES.size + 1
    near = curve().with_point(0.6004, 501e6)
    assert near.voltages.size == VOLTAGES.size and near.frequency(0.6004) == pytest.approx(501e6)
    with pytest.raises(lockmeas.MeasurementError):
        curve().with_point(0.61, 700e6)


def test_lock_point_next_to_a_table_point_replaces_it():
    # 2 mV above the 0.6 V point and 0.2 % below it, about as the whole divider's load reads
    below = settling.TuningCurve(VOLTAGES, FREQUENCIES).frequency(0.6) * 0.998
    with pytest.raises(lockmeas.MeasurementError):
        curve().with_point(0.602, below)
    fit = curve().with_point(0.602, below, spacing=loop_bench.LOCK_POINT_SPACING)
    print(f"{fit.voltages.size} points, {fit.frequency(0.602) / 1e6:.2f} MHz at 0.602 V")
    assert fit.voltages.size == VOLTAGES.size and 0.6 not in fit.voltages
    assert fit.frequency(0.602) == pytest.approx(below)


def test_falling_curve_is_accepted_and_inverted():
    fit = settling.TuningCurve(VOLTAGES, FREQUENCIES[::-1])
    assert fit.voltage(float(fit.frequency(0.5))) == pytest.approx(0.5, abs=1e-6)
    assert fit.gain(0.6) < 0


def test_cycle_means_known_answer():
    time = np.linspace(0, 100e-9, 10001)
    ramp = time / 100e-9
    edges = np.array([0, 20e-9, 40e-9, 70e-9])
    assert settling.cycle_means(time, ramp, edges) == pytest.approx([0.1, 0.3, 0.55], abs=1e-9)
    tone = np.sin(2 * np.pi * 50e6 * time)
    assert settling.cycle_means(time, tone, edges[:3]) == pytest.approx([0, 0], abs=1e-6)


@pytest.mark.parametrize("direction", [+1, -1])
def test_plan_places_both_steps(direction):
    schedule = settling.plan(RATIO, curve(), VDD, 0.4e-9, direction, acquire=30, steps=25)
    periods = np.diff(schedule.edges)
    before = periods[:schedule.phase_step - 1]
    assert before == pytest.approx(np.full(before.size, 20e-9))
    # One period 1 ns long at the phase step, the new period after the frequency step
    assert periods[schedule.phase_step - 1] == pytest.approx(21e-9)
    assert periods[schedule.frequency_step - 1:] == pytest.approx(20e-9 / (1 + direction * 0.01))
    assert schedule.frequency_step - schedule.phase_step == 25
    # PRESET falls 1 ns ahead of a reference edge, which leads the stand-in's edge by 3 ns
    assert np.min(np.abs(schedule.edges - (schedule.release + 1e-9))) < 1e-15
    offset = 0.4e-9 * float(curve().frequency(VDD / 2)) / RATIO / 50e6
    feedback = schedule.release + 4e-9
    assert abs((feedback - offset) / 20e-9 - round((feedback - offset) / 20e-9)) < 1e-9
    assert schedule.snapshot == pytest.approx(schedule.edges[schedule.phase_step - 1] - settling.WHOLE_LEAD)
    # Two reference edges reach the detector before the stand-in's first edge, and PRESET falls after both
    released = int(np.argmin(np.abs(schedule.edges - (schedule.release + 1e-9))))
    assert released >= 2 and schedule.gate == pytest.approx(schedule.edges[1] - 3e-9)


def test_responses_round_trip_and_missing_file(tmp_path):
    records = settling.Responses(np.array([[1e-6, 3e-9], [1.02e-6, 2e-9]]), np.array([[-1e-8, 0.0], [1e-8, -1e-9]]),
                                 np.array([[1e-8, 0.6, 0.0], [3e-8, 0.601, 1e-3]]), {"ratio": 10, "release_s": 4.5e-7})
    settling.save_responses(tmp_path, records, "test")
    back = settling.responses(tmp_path)
    assert back.header["ratio"] == 10 and back.header["release_s"] == pytest.approx(4.5e-7)
    assert np.allclose(back.frequency_step, records.frequency_step)
    (tmp_path / "phase_step.txt").write_text("# garbled\n1 2 3\n")
    with pytest.raises(lockmeas.MeasurementError):
        settling.responses(tmp_path)
    (tmp_path / "phase_step.txt").unlink()
    with pytest.raises(lockmeas.MeasurementError):
        settling.responses(tmp_path)


def whole_vectors(c1_sign, frequency=500e6, ripple=100e-6):
    """A whole-deck run of 27 cycles: feedback 200 ps late, decaying, and C1 moving by each cycle's error."""
    time = np.arange(0, 27 * 20e-9 + 10e-9, 5e-12)
    reference_edges = 4e-9 + 20e-9 * np.arange(28)
    errors = 60e-12 + 200e-12 * np.exp(-np.arange(28) / 6)
    square = lambda edges, width: ((time[:, None] >= edges) & (time[:, None] < edges + width)).any(axis=1)
    c1_steps = np.concatenate([[0], np.cumsum(c1_sign * 0.7e6 * (errors[:-1] - 60e-12))])
    c1 = 0.6 + np.interp(time, reference_edges, c1_steps)
    output_edges = np.arange(0, time[-1], 1 / frequency)
    return {"time": time, "v(xdut.ref)": VDD * square(reference_edges, 10e-9),
            "v(xdut.fb)": VDD * square(reference_edges + errors, 10e-9),
            "v(clk_out)": VDD * square(output_edges, 0.5 / frequency),
            "v(xdut.xlpf.c1)": c1, "v(xdut.vctrl)": c1 + ripple * np.sin(2 * np.pi * 50e6 * time),
            "i(vdd)": np.full(time.size, -1e-3)}


def test_whole_cycles_known_answer():
    figures, count_ok, sign_ok, _ = loop_bench.whole_figures(whole_vectors(+1), RATIO, VDD, curve(), 60e-12, 200e-12)
    print(figures)
    assert count_ok and sign_ok
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-3)
    assert figures["v50_uv"] == pytest.approx(100, rel=0.02)
    kvco = float(curve().gain(figures["vctrl_lock_v"]))
    assert figures["ref_spur_dbc"] == pytest.approx(20 * math.log10(kvco * 100e-6 / 100e6), abs=0.2)
    assert figures["whole_c1_per_error_mv_per_ns"] == pytest.approx(0.7, rel=0.02)


def test_whole_cycles_wrong_sign_and_count_fail():
    _, count_ok, sign_ok, _ = loop_bench.whole_figures(whole_vectors(-1), RATIO, VDD, curve(), 60e-12, 200e-12)
    assert count_ok and not sign_ok
    _, count_ok, sign_ok, _ = loop_bench.whole_figures(whole_vectors(+1, frequency=501e6), RATIO, VDD, curve(),
                                                       60e-12, 200e-12)
    assert not count_ok and sign_ok


def test_netlist_reading_known_answers():
    cells = """* blocks
.subckt top VDD VSS IN OUT
Xa IN mid VDD VSS inner
Xn OUT mid VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
Cw mid VSS 3f
.ends top
.subckt inner A Y VDD VSS
Xp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Xq Y deep VSS VSS sg13_lv_nmos w=1u
+ l=0.13u ng=1
.ends inner
.subckt vco VDD VSS VCTRL OUT
Xs s VCTRL VSS VSS sg13_lv_nmos w=4u l=0.26u ng=1
Xt s2 VCTRL VSS VSS sg13_lv_nmos w=4u l=0.26u ng=1
Xu VCTRL OUT VDD VSS inner
Cw VCTRL VSS 7f
.ends vco
"""
    library = settling.subckts(cells)
    nodes = settling.flat_nodes(library, "top", "xdut.xtop", ["vdd", "0", "in", "out"])
    assert nodes == {"xdut.xtop.mid", "xdut.xtop.xa.deep"}
    area, wire = settling.control_input(library)
    # Two 4u x 0.26u gates and, through the inner instance's A pin, one 1u x 0.13u pmos gate
    assert area == pytest.approx(2 * 4 * 0.26 + 1 * 0.13)
    assert wire == pytest.approx(7e-15)


DIVIDER_HIERARCHY = """* divider with inner cells
.subckt div VDD VSS IN NSEL0 NSEL1 FB FB_CLK CNT_CLK EN
Xclk clkb clk VDD VSS inv
Xfb d0 clk fbq VDD VSS EN flop
Xbuf fbq FB VDD VSS inv
Cw_clk clk VSS 3f
.ends div
.subckt inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends inv
.subckt flop D CK Q VDD VSS OFF
XN3 z CK b3 VSS sg13_lv_nmos w=0.84u l=0.13u ng=1
.ends flop
"""

# The same divider extracted flat: kit devices and wire capacitors only, inner nets renamed with their instance
DIVIDER_FLAT = """* div, extracted
.subckt div VDD VSS IN NSEL0 NSEL1 FB FB_CLK CNT_CLK EN
X0 clk clkb VSS VSS sg13_lv_nmos ad=0.1p pd=1.5u as=0.1p ps=1.5u w=0.42u l=0.13u
X1 xfb_z clk xfb_b3 VSS sg13_lv_nmos ad=0.3p pd=2.4u as=0.3p ps=2.4u w=0.84u l=0.13u
X2 FB fbq VSS VSS sg13_lv_nmos ad=0.1p pd=1.5u as=0.1p ps=1.5u w=0.42u l=0.13u
Cw0 clk fbq 1.2e-17
Cw1 xfb_z VSS 4e-16
.ends div
"""


@pytest.mark.parametrize("cells", [DIVIDER_HIERARCHY, DIVIDER_FLAT], ids=["hierarchy", "flat"])
def test_divider_nets_found_by_name(cells):
    library = settling.subckts(cells)
    assert settling.divider_nets(library) == ("clk", "fbq")
    print(f"divider nets: {sorted(settling.own_nets(library['div']))}")


@pytest.mark.parametrize("missing", ["clk", "fbq"])
def test_divider_net_missing_is_named(missing):
    flat = DIVIDER_FLAT.replace(f" {missing} ", f" {missing}_renamed ")
    with pytest.raises(spicerun.SimulationError, match=f"no net {missing}$"):
        settling.divider_nets(settling.subckts(flat))
    with pytest.raises(spicerun.SimulationError, match="no div"):
        settling.divider_nets(settling.subckts(DIVIDER_FLAT.replace("div", "divider")))


def test_nets_of_an_inner_cell_are_not_the_divider_nets():
    cells = """* clk and fbq inside the flop only
.subckt div VDD VSS IN FB
Xflop IN FB VDD VSS flop
.ends div
.subckt flop CK Q VDD VSS
XN fbq clk VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends flop
"""
    with pytest.raises(spicerun.SimulationError, match="no net clk$"):
        settling.divider_nets(settling.subckts(cells))


def test_whole_release_lands_3_ns_ahead_of_a_feedback_edge():
    from benches import whole_bench
    # The last 200 ns of the look-ahead run from power-up
    time = np.arange(whole_bench.LOOK - 200e-9, whole_bench.LOOK, 5e-12)
    first_reference = 200e-9 + 20e-9 * math.ceil((time[0] - 200e-9) / 20e-9)
    reference = first_reference + 0.1e-9 + 20e-9 * np.arange(10)
    feedback = first_reference + 3.7e-9 + 19.5e-9 * np.arange(10)
    # Pulses with 50 ps ramps, which cross vdd/2 25 ps after each edge
    ramp = lambda edges: np.clip((time[:, None] - edges) / 50e-12, 0, 1).sum(axis=1)
    pulses = lambda edges: VDD * (ramp(edges) - ramp(edges + 8e-9))
    vectors = {"time": time, "v(xdut.ref)": pulses(reference), "v(xdut.fb)": pulses(feedback)}
    release, first = whole_bench.release_and_reference(vectors, VDD)
    feedback_edges = feedback[0] + 25e-12 + 19.5e-9 * np.arange(40)
    chosen = feedback_edges[np.argmin(np.abs(feedback_edges - (release + 4e-9)))]
    print(f"release {release * 1e9:.3f} ns, first reference edge {first * 1e9:.3f} ns")
    assert release + 4e-9 == pytest.approx(chosen, abs=1e-12)
    assert release > max(whole_bench.POWER_UP_RELEASE, time[-1])
    # The reference, 0.125 ns late at the detector (0.1 ns and the ramp), is 3 ns ahead of that feedback edge
    cycles = (chosen - 3e-9 - 0.125e-9 - first) / 20e-9
    assert cycles == pytest.approx(round(cycles), abs=1e-6) and first > time[-1]


def synthetic_run(schedule, lag=0.14e-9):
    """A settling run with known edges: the feedback 3 ns late at release, decaying to 20 ps, a 1 ns
    phase step, and a control voltage 10 mV higher from the frequency step on."""
    time = np.arange(0, schedule.stop, 10e-12)
    reference = schedule.edges + lag
    after_release = reference > schedule.release
    phase_time = schedule.edges[schedule.phase_step - 1] + 10e-9 + lag
    frequency_time = schedule.edges[schedule.frequency_step - 1] + 10e-9 + lag
    start = reference[after_release][0]
    settled = 20e-12 + 2.98e-9 * np.exp(-np.clip(reference - start, 0, None) / 60e-9)
    errors = np.where(reference > phase_time, settled - 1e-9 * np.exp(-(reference - phase_time - 11e-9) / 60e-9), settled)
    feedback = reference + errors
    vectors = {"time": time, "v(xdut.vctrl)": np.where(time > frequency_time, 0.61, 0.60)}
    run = settling.Settling(vectors, reference, feedback, feedback)
    return run, phase_time, frequency_time, reference[after_release], errors[after_release]


def test_analyse_known_answer():
    schedule = settling.plan(RATIO, curve(), VDD, 0.4e-9, +1, acquire=40, steps=30)
    run, phase_time, frequency_time, reference, errors = synthetic_run(schedule)
    result, records = settling.analyse(run, schedule, VDD, RATIO)
    assert result.locked
    assert records.acquisition[0, 1] == pytest.approx(3e-9, abs=1e-12)
    assert records.header["phase_step_s"] == pytest.approx(phase_time, abs=1e-12)
    # 20 cycles ahead of the phase step, then the first delayed edge half a period and 1 ns after the step
    phase = records.phase_step
    assert (phase[:, 0] < 0).sum() == 20
    first = phase[phase[:, 0] > 0][0]
    assert first[0] == pytest.approx(11e-9, abs=1e-12) and first[1] == pytest.approx(20e-12 - 1e-9, abs=1e-12)
    assert records.header["phase_error_before_phase_step_s"] == pytest.approx(20e-12, abs=1e-12)
    # Control voltage: 20 cycles at 0.60 V, half of the cycle across the step, then 10 mV up
    step = records.frequency_step
    assert (step[:, 0] <= 0).sum() == 20 and records.header["vctrl_before_frequency_step_v"] == pytest.approx(0.60)
    assert step[step[:, 0] > 0][0, 2] == pytest.approx(0.005, abs=1e-4)
    assert step[step[:, 0] > 0][1:, 2] == pytest.approx(0.010, abs=1e-9)


# Mid-window frequencies of eight bands, code 0 the fastest
BANDS = [930e6, 790e6, 680e6, 580e6, 490e6, 420e6, 360e6, 300e6]


def searched(target, table=BANDS):
    asked = []
    band, found = operating.bisect_band(lambda code: asked.append(code) or table[code], target)
    print(f"{target / 1e6:.0f} MHz: trials {asked}, band {band}")
    return band, asked, found


def test_search_takes_the_nearer_of_the_bracketing_bands():
    # 500 MHz lies 10 MHz above band 4 and 80 MHz below band 3; 570 MHz the other way round
    assert searched(500e6)[:2] == (4, [4, 2, 3])
    assert searched(570e6)[:2] == (3, [4, 2, 3])
    # A tie goes to the faster band
    assert searched(535e6)[0] == 3


def test_search_counts_code_0_in_a_fourth_trial():
    band, asked, found = searched(850e6)
    assert (band, asked) == (1, [4, 2, 1, 0]) and found[0] == BANDS[0]


def test_search_holds_the_end_band_beyond_the_range():
    assert searched(1000e6)[:2] == (0, [4, 2, 1, 0])
    assert searched(250e6)[:2] == (7, [4, 6, 7])


def test_search_refuses_a_garbled_or_unordered_ring():
    with pytest.raises(lockmeas.MeasurementError):
        searched(500e6, BANDS[:2] + [float("nan")] + BANDS[3:])
    with pytest.raises(lockmeas.MeasurementError):
        searched(500e6, BANDS[:2] + [-1.0] + BANDS[3:])
    # Band 2 slower than band 3
    with pytest.raises(lockmeas.MeasurementError):
        searched(500e6, BANDS[:2] + [560e6] + BANDS[3:])


def test_trial_window_from_the_measured_codes():
    assert operating.trial_window(4, {}, 500e6) == pytest.approx((500e6 / 1.8, 500e6 * 1.8))
    assert operating.trial_window(3, {2: 680e6, 4: 490e6}, 500e6) == pytest.approx((490e6, 680e6))
    low, high = operating.trial_window(2, {4: 490e6}, 500e6)
    assert (low, high) == pytest.approx((490e6, 490e6 * 1.35 ** 2))
    low, high = operating.trial_window(6, {4: 490e6}, 500e6)
    assert (low, high) == pytest.approx((490e6 / 1.35 ** 2, 490e6))


def test_decoupled_nets_known_answer():
    cells = """.subckt cp VDD VSS UP UPB DN DNB ICP0 ICP1 PRESET IREF OUT
Xa IREF VDD cap_cmim w=10u l=10u
Xb vbn VSS cap_cmim w=10u l=10u
Xc one two cap_cmim w=10u l=10u
Xd VDD VSS cap_cmim w=10u l=10u
Xm vbn IREF VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
.ends cp
"""
    assert settling.decoupled_nets(settling.subckts(cells)) == ["xdut.iref", "xdut.xcp.vbn"]


def settling_bias(start, tau=100e-9, level=0.45):
    time = np.linspace(0, 2e-6, 20001)
    rise = level * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    return {"time": time, "v(xdut.iref)": 1.2 - rise, "v(xdut.xcp.vbn)": rise}


def test_bias_drift_passes_a_settled_bias_and_refuses_a_settling_one():
    nets = ["xdut.iref", "xdut.xcp.vbn"]
    drift = settling.bias_drift(settling_bias(0.2e-6), nets, 1.5e-6)
    # 0.45 V x (exp(-11) - exp(-13)) over the window from 1.3 to 1.5 us, falling on IREF
    assert drift["xdut.xcp.vbn"] == pytest.approx(0.45 * (math.exp(-11) - math.exp(-13)), rel=1e-3)
    assert drift["xdut.iref"] == pytest.approx(-drift["xdut.xcp.vbn"], rel=1e-9)
    # Started 0.9 us later, vbn still rises 0.45 V x (exp(-2) - exp(-4)) = 52.7 mV over the window
    with pytest.raises(lockmeas.MeasurementError, match="xdut.xcp.vbn moved 52"):
        settling.bias_drift(settling_bias(1.1e-6), nets, 1.5e-6)
    with pytest.raises(lockmeas.MeasurementError):
        settling.bias_drift(settling_bias(0.2e-6), nets + ["xdut.xcp.vcas"], 1.5e-6)
    with pytest.raises(lockmeas.MeasurementError):
        settling.bias_drift(settling_bias(0.2e-6), nets, 0.1e-6)


def test_final_nodes_need_the_planned_end_and_every_node():
    vectors = {"time": np.array([0.0, 1e-9, 2e-9]), "v(a)": np.array([0.0, 0.5, 0.6]), "v(b)": np.ones(3)}
    assert settling.final_nodes(vectors, ["a", "b"], 2e-9, "test") == {"a": 0.6, "b": 1.0}
    with pytest.raises(lockmeas.MeasurementError, match="ended at"):
        settling.final_nodes(vectors, ["a"], 3e-9, "test")
    with pytest.raises(lockmeas.MeasurementError, match="no node c"):
        settling.final_nodes(vectors, ["a", "c"], 2e-9, "test")


def test_whole_start_meets_the_second_reference_edge_3_ns_late():
    from benches import whole_bench
    ring = settling.RingRun(0.4e-9, 0.4, 50e6, {}, np.array([21e-9, 41e-9, 61e-9, 81e-9]))
    at = whole_bench.ring_start(ring, 0.14e-9)
    # 4 ns lead, one period, 0.14 ns through the reference buffer and 3 ns of phase error
    assert at == pytest.approx(81e-9 - 27.14e-9)
    with pytest.raises(lockmeas.MeasurementError):
        whole_bench.ring_start(settling.RingRun(0.4e-9, 0.4, 50e6, {}, np.array([21e-9, 41e-9])), 0.14e-9)


def test_acquisition_error_counts_from_the_first_reference_edge():
    from benches import whole_bench
    times = 1e-6 + 20e-9 * np.arange(60)
    errors = 3e-9 * np.exp(-np.arange(60) / 10)
    model_times = 20e-9 * np.arange(60)
    assert whole_bench.acquisition_error(times, errors, model_times, errors) == pytest.approx(0, abs=1e-9)
    # A model that lags by one cycle; the transistor run's largest error after its first edge is 3 ns x exp(-0.1)
    late = np.concatenate([[3e-9], errors[:-1]])
    expected = 100 * np.max(np.abs(errors[1:] - late[1:])) / errors[1]
    assert whole_bench.acquisition_error(times, errors, model_times, late) == pytest.approx(expected)
    with pytest.raises(ValueError):
        whole_bench.acquisition_error(times[:10], errors[:10], model_times[:10], errors[:10])


def test_ratio_from_signoff_and_the_command_line():
    assert operating.divide_ratio(None, {"SIGNOFF_RATIO": "10.0"}) == 10
    assert operating.divide_ratio(None, {"SIGNOFF_RATIO": "12"}) == 12
    assert operating.divide_ratio(None, {}) == 10
    assert operating.divide_ratio(8, {"SIGNOFF_RATIO": "12"}) == 8
    for text in ("10.5", "ten", ""):
        with pytest.raises(ValueError):
            operating.divide_ratio(None, {"SIGNOFF_RATIO": text})


def test_settling_deck_starts_from_the_preset_state_or_holds_preset():
    schedule = settling.plan(RATIO, curve(), VDD, 0.4e-9, +1, acquire=30, steps=25)
    cells = (ROOT / "analog/slipdet.spice").read_text()
    args = ("* header", cells, VDD, RATIO, 4, 0, curve(), 0.4e-9, 0.4, schedule, 80e-15, 100e-12, schedule.stop, [], "x.raw")
    started = settling.settling_deck(*args, {"xdut.vctrl": 0.596, "xdut.xlpf.c1": 0.5957})
    assert ".ic v(xdut.vctrl)=0.596 v(xdut.xlpf.c1)=0.5957" in started and "method=trap" in started
    assert f"vpreset preset 0 pwl(0 {{vdd}} {schedule.release * 1e9:.4f}n" in started
    assert f"gate={schedule.gate:.12g}" in started and schedule.gate < schedule.release
    assert "Cslip_upb upb VSS" in started and "Cslip_dnb dnb VSS" in started
    held = settling.settling_deck(*args)
    assert ".ic" not in held and "method=gear" in held and "vpreset preset 0 pwl(0 0 100n {vdd})" in held
    # Released, only the written and measured vectors are kept
    snapshot = settling.settling_deck(*args[:-2], ["xdut.xcp.vbn"], "x.raw", {"xdut.vctrl": 0.596})
    assert ".save v(xdut.ref) v(xdut.fb) v(xdut.fbq) v(xdut.vctrl) v(xdut.xlpf.c1) v(ref_in) v(xdut.xcp.vbn)\n" in snapshot
    assert ".save" not in held


def test_save_lines_and_the_whole_deck_keep_its_probes():
    vectors = [f"v(n{index})" for index in range(10)]
    assert settling.save_lines(vectors) == [".save " + " ".join(vectors[:8]), ".save v(n8) v(n9)"]
    assert settling.save_lines([]) == []
    assert settling.save_lines(["v(a)", "v(b)", "v(a)"]) == [".save v(a) v(b)"]
    written = settling.whole_deck("* header", "", VDD, RATIO, 3, 0, {"xdut.vctrl": 0.5}, 4e-9, 100e-9, "whole.raw")
    probes = " ".join(settling.WHOLE_PROBES)
    assert f"\n.save {probes}\n" in written and f"\nwrite whole.raw {probes}\n" in written
    piped = settling.whole_deck("* header", "", VDD, RATIO, 3, 0, {}, 4e-9, 100e-9, release=80e-9,
                                probes=settling.WHOLE_PROBES + ("v(ref_clk)", "v(cnt_clk)"))
    assert f"\n.save {probes} v(ref_clk) v(cnt_clk)\n" in piped and ".control" not in piped
