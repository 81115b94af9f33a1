"""Jitter estimate tests: ISF extraction, spectra, loop shaping and integration"""

import json
import math
import sys

import numpy as np
import pytest

from benches import noise, spicerun
from model import jitter, loopgain

CARRIER = 500e6
PERIOD = 1 / CARRIER
OFFSETS = jitter.offsets_for(CARRIER)
GRID = np.logspace(3, 11, 81)


def loop_point(ratio=10):
    return loopgain.OperatingPoint(ratio=ratio, kvco=535e6, pump_current=13.1e-6, resistance=25e3, c1=18e-12,
                                   c2=0.45e-12)


# integration

def test_flat_spectrum_gives_closed_form_jitter():
    level = 1e-12
    found = jitter.jitter_seconds(OFFSETS, np.full(OFFSETS.size, level), CARRIER)
    expected = math.sqrt(level * (25e6 - 10e3)) / (2 * math.pi * CARRIER)
    print(f"flat -120 dB: {found * 1e12:.4f} ps against {expected * 1e12:.4f} ps")
    assert found == pytest.approx(expected, rel=1e-9)


def test_twenty_db_per_decade_gives_closed_form():
    # 1e-10 rad^2/Hz at 1 MHz falling 20 dB a decade
    psd = 1e-10 * (1e6 / OFFSETS) ** 2
    found = jitter.integrate_psd(OFFSETS, psd, 10e3, 25e6)
    expected = 1e-10 * 1e12 * (1 / 10e3 - 1 / 25e6)
    print(f"-20 dB/decade: {found:.6e} against {expected:.6e} rad^2")
    assert found == pytest.approx(expected, rel=1e-9)


def test_band_edges_between_grid_points():
    coarse = np.array([1e3, 1e5, 1e7, 1e9])
    psd = 1e-8 / coarse
    found = jitter.integrate_psd(coarse, psd, 3e4, 2e6)
    assert found == pytest.approx(1e-8 * math.log(2e6 / 3e4), rel=1e-9)


def test_garbled_spectrum_fails():
    psd = np.full(OFFSETS.size, 1e-12)
    psd[10] = np.nan
    with pytest.raises(jitter.EstimateError):
        jitter.jitter_seconds(OFFSETS, psd, CARRIER)
    with pytest.raises(jitter.EstimateError):
        jitter.integrate_psd(OFFSETS, -np.ones(OFFSETS.size), 10e3, 25e6)
    with pytest.raises(jitter.EstimateError):
        jitter.integrate_psd(OFFSETS[::-1], np.ones(OFFSETS.size), 10e3, 25e6)
    with pytest.raises(jitter.EstimateError):
        jitter.integrate_psd(OFFSETS[OFFSETS > 1e5], np.ones(np.sum(OFFSETS > 1e5)), 10e3, 25e6)


# ISF

def sinusoid(phase, mean=0.1e12, amplitude=8e12):
    return mean + amplitude * np.cos(2 * np.pi * phase + 0.7)


def test_sinusoidal_isf_gives_its_rms_and_mean():
    phases = (np.arange(24) * 13 / 24 + 0.01) % 1
    mean, rms = jitter.isf_figures(phases, sinusoid(phases))
    print(f"mean {mean:.4e} rms {rms:.4e} rad/C")
    assert mean == pytest.approx(0.1e12, rel=1e-6)
    assert rms == pytest.approx(math.sqrt(0.1e12 ** 2 + 8e12 ** 2 / 2), rel=1e-6)


def test_isf_from_uneven_phases():
    phases = np.sort(np.random.default_rng(3).uniform(0, 1, 40))
    mean, rms = jitter.isf_figures(phases, sinusoid(phases))
    assert mean == pytest.approx(0.1e12, abs=0.15e12)
    assert rms == pytest.approx(math.sqrt(0.1e12 ** 2 + 8e12 ** 2 / 2), rel=0.03)


def test_empty_or_garbled_isf_fails():
    with pytest.raises(jitter.EstimateError):
        jitter.isf_figures([], [])
    with pytest.raises(jitter.EstimateError):
        jitter.isf_figures([0.1, 0.4, 0.7], [1.0, np.nan, 2.0])
    with pytest.raises(jitter.EstimateError):
        jitter.isf_figures([0.1, 0.1, 0.7], [1.0, 2.0, 3.0])


def synthetic_edges(kicks, steps, families=10, start=0.0, stop=None, junk=0.0, tails=None):
    """Edge families of a clean clock whose later edges move by each kick's step. Edges within a kick's
    guard carry a junk offset that the fit must leave out. Only edges a tenth of the guard after a kick
    move, so that no edge moves ahead of the kick that moved it."""
    stop = stop or kicks[-1].time + 3 * PERIOD
    found = []
    for family in range(families):
        edges = start + family * PERIOD / families + np.arange(int(stop / PERIOD)) * PERIOD
        moved = edges.copy()
        for kick, step, tail in zip(kicks, steps, tails or [0.0] * len(kicks)):
            after = edges > kick.time + 0.1 * kick.guard
            approach = 1 - np.exp(-(edges[after] - kick.time) / tail) if tail else 1.0
            moved[after] += step * approach
        recovering = np.zeros(moved.size, bool)
        for kick in kicks:
            recovering |= (moved > kick.time) & (moved <= kick.time + kick.guard)
        found.append(moved + junk * recovering)
    return found


def test_fit_recovers_each_kicks_step():
    kicks, stop = jitter.kick_schedule(PERIOD, "ring2", ["pbias", "nbias"])
    phases = np.array([(kick.time / PERIOD) % 1 for kick in kicks])
    steps = -sinusoid(phases) * np.array([kick.charge for kick in kicks]) * PERIOD / (2 * math.pi)
    families = synthetic_edges(kicks, steps, start=0.013 * PERIOD, stop=stop, junk=0.5e-12)
    found, residual = jitter.fit_steps(families, [kick.time for kick in kicks], [kick.guard for kick in kicks],
                                      PERIOD, 6 * PERIOD)
    print(f"largest step {np.max(np.abs(steps)) * 1e12:.3f} ps, worst error "
          f"{np.max(np.abs(found - steps)) * 1e15:.4f} fs, residual {residual * 1e15:.4f} fs")
    assert np.max(np.abs(found - steps)) < 1e-16
    assert residual < 1e-16


def test_bias_line_tail_is_fitted():
    kicks, stop = jitter.kick_schedule(PERIOD, "ring2", ["pbias", "nbias"])
    steps = np.array([(-20e-12 if kick.node == "pbias" else 8e-12 if kick.node == "nbias" else 1e-12 * np.cos(index))
                      for index, kick in enumerate(kicks)])
    tails = [3 * PERIOD if kick.node == "pbias" else 0.0 for kick in kicks]
    families = synthetic_edges(kicks, steps, start=0.013 * PERIOD, stop=stop, tails=tails)
    found, residual, chosen = jitter.fit_kicks(families, kicks, PERIOD, 6 * PERIOD)
    print(f"tails {chosen}, worst step error {np.max(np.abs(found - steps)) * 1e15:.3f} fs")
    assert chosen == {"pbias": pytest.approx(3 * PERIOD), "nbias": 0.0}
    # The test's edges take each tail at the unmoved edge time, the fit at the moved one: 0.1 % apart
    assert found == pytest.approx(steps, abs=0.05e-12)


def test_bias_line_too_slow_fails():
    kicks, stop = jitter.kick_schedule(PERIOD, "ring2", ["pbias"])
    steps = [-20e-12 if kick.node == "pbias" else 1e-12 for kick in kicks]
    tails = [40 * PERIOD if kick.node == "pbias" else 0.0 for kick in kicks]
    families = synthetic_edges(kicks, steps, start=0.013 * PERIOD, stop=stop, tails=tails)
    with pytest.raises(jitter.EstimateError):
        jitter.fit_kicks(families, kicks, PERIOD, 6 * PERIOD)


def test_kick_table_sign_and_scale():
    # A kick that makes later edges come 1 ps early advances the phase by 2 pi / 2000
    kick = jitter.Kick(time=10.5e-9, charge=2e-15, node="ring2", guard=1e-9)
    edges = np.arange(0, 20e-9, PERIOD)
    phases, sensitivity = jitter.kick_table([kick], [-1e-12], edges, PERIOD)
    assert phases[0] == pytest.approx((0.5e-9 + jitter.KICK_WIDTH / 2) / PERIOD)
    assert sensitivity[0] == pytest.approx(2 * math.pi * 1e-12 / PERIOD / 2e-15)


def test_fit_and_kick_table_give_the_isf():
    kicks, _ = jitter.kick_schedule(PERIOD, "ring2")
    centres = np.array([kick.time + jitter.KICK_WIDTH / 2 for kick in kicks])
    isf = sinusoid(centres / PERIOD % 1, mean=1e12)
    steps = -isf * np.array([kick.charge for kick in kicks]) * PERIOD / (2 * math.pi)
    families = synthetic_edges(kicks, steps)
    found, _ = jitter.fit_steps(families, [kick.time for kick in kicks], [kick.guard for kick in kicks], PERIOD,
                               6 * PERIOD)
    phases, sensitivity = jitter.kick_table(kicks, found, families[0], PERIOD)
    singles = [index for index, kick in enumerate(kicks) if kick.twin_of < 0]
    mean, rms = jitter.isf_figures(phases[singles], sensitivity[singles])
    # The phases come from the moved edges, a few ps off the unmoved clock's
    print(f"mean {mean:.4e}, rms {rms:.4e} rad/C")
    assert mean == pytest.approx(1e12, abs=0.05e12)
    assert rms == pytest.approx(math.sqrt(1e12 ** 2 + 8e12 ** 2 / 2), rel=1e-2)
    assert jitter.twin_ratio(kicks, sensitivity, phases) == pytest.approx(2.0, rel=1e-2)


def test_empty_kick_table_fails():
    with pytest.raises(jitter.EstimateError):
        jitter.fit_steps([np.arange(100) * PERIOD], [], [], PERIOD, 0.0)
    with pytest.raises(jitter.EstimateError):
        jitter.kick_table([], [], np.arange(10) * PERIOD, PERIOD)


def test_fit_refuses_kicks_without_edges_between():
    kicks = [jitter.Kick(t, 2e-15, "ring2", 0.5 * PERIOD) for t in (20e-9, 20.1e-9, 30e-9)]
    families = synthetic_edges(kicks, [1e-12, 1e-12, 1e-12], stop=40e-9)
    with pytest.raises(jitter.EstimateError):
        jitter.fit_steps(families, [kick.time for kick in kicks], [kick.guard for kick in kicks], PERIOD, 0.0)


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_linearity_taken_where_the_single_moved_most(order):
    small, large = order
    kicks = [jitter.Kick(1e-9, 1e-15, "n", 0), jitter.Kick(2e-9, 2e-15, "n", 0, twin_of=0),
             jitter.Kick(3e-9, 1e-15, "n", 0), jitter.Kick(4e-9, 2e-15, "n", 0, twin_of=2),
             jitter.Kick(5e-9, 1e-15, "n", 0), jitter.Kick(6e-9, 1e-15, "n", 0)]
    phases = np.array([0.1, 0.1, 0.4, 0.4, 0.6, 0.85])
    # the larger single's twin is linear (twice the shift), the smaller one's is not (1.5 times)
    first = small * (1.0 if small > large else 0.75)
    second = large * (1.0 if large > small else 0.75)
    sensitivity = np.array([small, first, large, second, 0.5, 0.2]) * 1e12
    assert jitter.twin_ratio(kicks, sensitivity, phases) == pytest.approx(2.0)


# spectra

def test_gated_white_noise_scales_with_duty():
    width, rate, level = 110e-12, 50e6, 4e-24
    found = jitter.windowed_psd(OFFSETS[OFFSETS < 1e6], GRID, np.full(GRID.size, level), width, rate)
    # current of the gated source: rate^2 times the charge spectrum, duty times the level
    assert rate ** 2 * found == pytest.approx(np.full(found.size, width * rate * level), rel=1e-3)


def test_slow_noise_gated_by_duty_squared():
    width, rate = 110e-12, 50e6
    flicker = 1e-15 / GRID
    found = jitter.windowed_psd(np.array([1e3, 1e4]), GRID, flicker, width, rate)
    # well below the rate, slow noise passes with the duty squared; the folded part is 1e-15 / 1e11 near 0
    expected = (width * rate) ** 2 * 1e-15 / np.array([1e3, 1e4])
    assert rate ** 2 * found == pytest.approx(expected, rel=2e-2)


def test_window_longer_than_period_fails():
    with pytest.raises(jitter.EstimateError):
        jitter.windowed_psd(OFFSETS, GRID, np.ones(GRID.size), 30e-9, 50e6)


def test_ring_formula_with_constant_isf_and_white_noise():
    level, isf = 3e-23, 5e12
    found = jitter.ring_phase_psd(OFFSETS, CARRIER, np.full(32, isf), GRID, np.full((32, GRID.size), level))
    assert found == pytest.approx(isf ** 2 * level / (2 * np.pi * OFFSETS) ** 2, rel=1e-9)


def test_ring_formula_with_sinusoidal_isf():
    level, amplitude = 3e-23, 8e12
    phase = np.arange(32) / 32
    found = jitter.ring_phase_psd(OFFSETS, CARRIER, amplitude * np.cos(2 * np.pi * phase), GRID,
                                 np.full((32, GRID.size), level))
    assert found == pytest.approx(amplitude ** 2 / 2 * level / (2 * np.pi * OFFSETS) ** 2, rel=1e-9)


def test_modulated_flicker_upconverts_through_the_effective_isf():
    # The ISF has no mean, but the noise swells where it is positive: the effective ISF's mean is b / 2
    amplitude = 8e12
    phase = np.arange(32) / 32
    modulation = (1 + np.cos(2 * np.pi * phase)) ** 2
    flicker = 1e-18 * 1e3 / GRID
    psd = modulation[:, None] * flicker[None, :]
    found = jitter.ring_phase_psd(np.array([1e4]), CARRIER, amplitude * np.cos(2 * np.pi * phase), GRID, psd)
    expected = (amplitude / 2) ** 2 * 1e-18 * 1e3 / 1e4 / (2 * np.pi * 1e4) ** 2
    assert found[0] == pytest.approx(expected, rel=1e-3)


def test_ring_formula_refuses_garbled_noise():
    psd = np.full((32, GRID.size), 1e-23)
    psd[3, 5] = np.nan
    with pytest.raises(jitter.EstimateError):
        jitter.ring_phase_psd(OFFSETS, CARRIER, np.ones(32), GRID, psd)
    with pytest.raises(jitter.EstimateError):
        jitter.ring_phase_psd(OFFSETS, CARRIER, np.ones(31), GRID, np.full((32, GRID.size), 1e-23))


# loop shaping

def test_reference_path_carries_n_squared_in_band():
    point = loop_point()
    found = jitter.shaped(point, np.array([1e3]), "reference", np.array([1.0]))
    print(f"reference path gain at 1 kHz: {found[0]:.3f}")
    assert found[0] == pytest.approx(100, rel=1e-3)
    found = jitter.shaped(loop_point(8), np.array([1e3]), "reference", np.array([1.0]))
    assert found[0] == pytest.approx(64, rel=1e-3)


def test_pump_path_refers_to_the_reference_through_icp_over_2pi():
    point = loop_point()
    found = jitter.shaped(point, np.array([1e3]), "pump", np.array([1e-25]))
    expected = 1e-25 * (2 * math.pi / 13.1e-6) ** 2 * 100
    assert found[0] == pytest.approx(expected, rel=1e-3)


def test_oscillator_path_is_high_pass():
    point = loop_point()
    found = jitter.shaped(point, np.array([1e3, 200e6]), "oscillator", np.array([1.0, 1.0]))
    assert found[0] < 1e-6
    assert found[1] == pytest.approx(1.0, rel=0.02)


def test_control_node_path_through_kvco():
    point = loop_point()
    found = jitter.shaped(point, np.array([200e6]), "control", np.array([1e-16]))
    assert found[0] == pytest.approx(1e-16 * (535e6 / 200e6) ** 2, rel=0.02)


def test_unknown_or_garbled_source_fails():
    point = loop_point()
    with pytest.raises(jitter.EstimateError):
        jitter.shaped(point, OFFSETS, "monitor", np.ones(OFFSETS.size))
    with pytest.raises(jitter.EstimateError):
        jitter.shaped(point, OFFSETS, "pump", np.full(OFFSETS.size, np.nan))


# netlists and edge paths

CELLS = """
* test cells
.subckt inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends inv
.subckt nand A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPB Y B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNA Y A m VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNB m B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
Cw_m m VSS 1f
.ends nand
.subckt top VDD VSS IN EN OUT
Xgate IN EN mid VDD VSS nand
Xout mid OUT VDD VSS inv
Cw_mid mid VSS 2f
.ends top
"""


def test_flatten_names_nodes_by_path():
    blocks = spicerun.subcircuits(CELLS)
    lines = noise.flatten(blocks, "top", {"vdd": "vdd", "vss": "0", "in": "a", "en": "b", "out": "y"}, "t_")
    assert "XNA_t_xgate t_mid a t_xgate_m 0 sg13_lv_nmos w=1u l=0.13u ng=1" in lines
    assert "Cw_mid_t t_mid 0 2f" in lines
    assert "XP_t_xout y t_mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1" in lines
    with pytest.raises(jitter.EstimateError):
        noise.flatten(blocks, "top", {"vdd": "vdd", "vss": "0"}, "t_")


def test_channel_inputs_cross_the_stack():
    blocks = spicerun.subcircuits(CELLS)
    lines = noise.flatten(blocks, "nand", {"a": "a", "b": "b", "y": "y", "vdd": "vdd", "vss": "0"}, "")
    assert noise.channel_inputs(noise.transistors(lines), "y", {"vdd", "0"}) == {"a", "b"}


RING = """
* test ring with a filtered bias line
.subckt osc VDD VSS EN OUT
XPD pbias pbias VDD VDD sg13_lv_pmos w=4u l=0.26u ng=1
XFIX pbias ndf VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XREF nd0 nd0 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XSRC nd0 q VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XQ q q VDD VDD sg13_lv_pmos w=1u l=1u ng=1
RF nd0 ndf 100k
XS1 s1 pbias VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1
XI1 ring1 ring3 s1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN1 ring1 ring3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS2 s2 pbias VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1
XI2 ring2 ring1 s2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN2 ring2 ring1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS3 s3 pbias VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1
XI3 ring3 ring2 s3 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN3 ring3 ring2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTP buf ring2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XTN buf ring2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XOP OUT buf VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XON OUT buf VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends osc
"""


def test_bias_network_stays_free_and_the_ring_held():
    # A bias line's noise is its Norton current: the ring and what it drives are held, while the bias
    # network's own gate nodes (the mirror and the filtered gate) stay free to carry their noise in
    blocks = spicerun.subcircuits(RING)
    lines = noise.flatten(blocks, "osc", {"vdd": "vdd", "vss": "0", "en": "en", "out": "out"}, "o_")
    gates = noise.gate_nodes(lines, ["vdd", "0", "en", "out"])
    driven = noise.ring_driven(noise.transistors(lines), ["o_ring1", "o_ring2", "o_ring3"],
                               [node.removeprefix("o_") for node in gates], "o_")
    assert driven == ["o_buf", "o_ring1", "o_ring2", "o_ring3"]
    assert {"o_nd0", "o_ndf", "o_q"} <= set(gates) - set(driven)


@pytest.mark.parametrize("last", ["a", "b"])
def test_trace_takes_the_input_that_switched_last(last):
    blocks = spicerun.subcircuits(CELLS)
    lines = noise.flatten(blocks, "nand", {"a": "a", "b": "b", "y": "y", "vdd": "vdd", "vss": "0"}, "")
    time_axis = np.linspace(0, 2e-9, 2001)
    ramp = lambda at: np.clip((time_axis - at) / 100e-12 + 0.5, 0, 1) * 1.2  # noqa: E731
    crossing = {"a": 0.6e-9, "b": 0.4e-9} if last == "a" else {"a": 0.4e-9, "b": 0.6e-9}
    waveforms = {"a": ramp(crossing["a"]), "b": ramp(crossing["b"]), "y": 1.2 - ramp(0.7e-9)}
    stages = noise.trace_path(time_axis, waveforms, noise.transistors(lines), "y", 0.7e-9, {"a", "b"},
                              {"vdd", "0"}, 1.2)
    assert [stage.node for stage in stages] == ["y", last]
    assert stages[0].slope == pytest.approx(-12e9, rel=1e-3)


def test_path_timing_matches_the_per_edge_variance():
    # One stage: white current noise S over a window (vdd/2)/slope gives S window / (2 I^2) per edge
    level, capacitance, slope, rate = 2e-23, 10e-15, 20e9, 50e6
    stage = noise.Stage("y", 0.0, slope, {})
    offsets = np.array([1e5, 1e6])
    found, figures = jitter.path_timing_psd(offsets, [stage], [({"y": np.full(GRID.size, level)}, capacitance)],
                                           GRID, rate, 1.2)
    window, current = 0.6 / slope, capacitance * slope
    variance = level * window / (2 * current ** 2)
    # a white sequence of that variance at the edge rate has the one-sided spectrum 2 variance / rate
    assert found == pytest.approx(np.full(2, 2 * variance / rate), rel=1e-3)
    assert figures[0]["white_rms_fs"] == pytest.approx(math.sqrt(variance) * 1e15, rel=1e-6)


def test_fit_starts_once_the_ring_has_settled():
    # The period falls from 2.1 ns to 2 ns over the first cycles of start-up
    periods = np.concatenate([[2.1e-9, 2.05e-9, 2.01e-9, 2.003e-9], np.full(6, 2e-9)])
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert jitter.settled_from(edges) == pytest.approx(edges[4])
    with pytest.raises(jitter.EstimateError):
        jitter.settled_from(edges[:7])


def test_warm_kicks_keep_their_spacing_after_the_skipped_start_up():
    kicks, stop = jitter.kick_schedule(PERIOD, "ring2", ["pbias", "nbias"])
    moved, moved_stop = noise.warm_kicks(kicks, stop, PERIOD, 20e-9)
    print(f"first kick at {kicks[0].time / PERIOD:.2f} cycles from zero, {moved[0].time / PERIOD:.2f} from levels; "
          f"{stop / PERIOD:.1f} against {moved_stop / PERIOD:.1f} cycles in all")
    assert moved[0].time == pytest.approx(15 * PERIOD)
    lead = kicks[0].time - moved[0].time
    assert [kick.time for kick in moved] == pytest.approx([kick.time - lead for kick in kicks])
    assert [(kick.node, kick.charge, kick.twin_of) for kick in moved] == [
        (kick.node, kick.charge, kick.twin_of) for kick in kicks]
    assert moved_stop == pytest.approx(stop - lead)


def test_warm_kicks_never_move_later():
    kicks, stop = jitter.kick_schedule(PERIOD, "ring2")
    moved, moved_stop = noise.warm_kicks(kicks, stop, PERIOD, 200e-9)
    assert moved == kicks and moved_stop == stop


def test_bias_lines_of_the_drawn_ring():
    # The extraction names the nbias diode's drain its source
    for path in (spicerun.ROOT / "analog/vco.spice", spicerun.ROOT / "build/merged/vco.spice"):
        blocks = spicerun.subcircuits(path.read_text())
        ring, bias, _ = noise.ring_structure(blocks)
        print(f"{path.name}: ring {' '.join(ring)}, bias lines {' '.join(bias)}", flush=True)
        assert ring == ["ring1", "ring2", "ring3", "ring4", "ring5"]
        assert sorted(bias) == ["nbias", "pbias"]


def test_noise_plot_draws_from_a_run_folder(tmp_path, monkeypatch):
    from reports import noise_plot
    offsets = np.logspace(3, 8, 51)
    spectra = [1e-10 / (offsets / 1e3) ** 2] + [1e-12 * np.ones(offsets.size) for _ in jitter.SOURCES]
    np.savetxt(tmp_path / "phase_noise.txt", np.column_stack([offsets, *spectra]))
    summary = dict(parts_ps={name: 1.0 for name in jitter.SOURCES}, jitter_ps=2.45, free_ring_1mhz_dbc=-100.0,
                   corner="tt_1v20_25c", ratio=10, band=3)
    (tmp_path / "noise_summary.json").write_text(json.dumps(summary))
    out = tmp_path / "phase_noise.png"
    monkeypatch.setattr(sys, "argv", ["noise_plot", "--run", str(tmp_path), "--out", str(out), "--note", "test run"])
    assert noise_plot.main() == 0
    print(f"drew {out}, {out.stat().st_size} bytes")
    assert out.stat().st_size > 1000
