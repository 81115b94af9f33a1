"""Closed-loop bench on transistors"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from benches import blockmeas, lockmeas, settling, spicerun
from benches.operating import REFERENCE_HZ, cpu_minutes, divide_ratio, measure, pick_operating_point, pump_code
from model import loopmodel

REFERENCE_PERIOD = 1 / REFERENCE_HZ
# The lock-point run loads the ring with the whole divider and reads about 0.1 % below the table, which the
# divider's first stages alone load, so a table point this close gives way to it rather than fold the curve
LOCK_POINT_SPACING = 0.02


def whole_figures(vectors, ratio, vdd, curve, settled_error, offset):
    """Count, sign of the correction, power and spur over the whole-deck cycles."""
    timeline = vectors["time"]
    reference = lockmeas.rising_edges(timeline, vectors["v(xdut.ref)"], vdd / 2)
    feedback = lockmeas.rising_edges(timeline, vectors["v(xdut.fb)"], vdd / 2)
    output = lockmeas.rising_edges(timeline, vectors["v(clk_out)"], vdd / 2)
    times, errors = lockmeas.phase_errors(reference, feedback, REFERENCE_PERIOD)
    if times.size < lockmeas.WINDOW_CYCLES + 5:
        raise lockmeas.MeasurementError(f"the whole deck gave {times.size} reference cycles with a feedback edge")
    found = {}

    # Count: output frequency over every cycle of the run
    frequency = lockmeas.mean_frequency(output, times[0], times[-1])
    found["whole_fout_mhz"] = frequency / 1e6
    count_ok = abs(frequency / (ratio * REFERENCE_HZ) - 1) <= lockmeas.FREQUENCY_TOLERANCE

    # Sign: each cycle's change of C1 against that cycle's phase error from the settled one
    c1 = np.interp(times, timeline, vectors["v(xdut.xlpf.c1)"])
    excess = (errors - settled_error)[:-1]
    change = np.diff(c1)
    gain_sign = np.sign(curve.gain(float(np.mean(c1))))
    correlation = float(np.sum(excess * change) * gain_sign)
    slope = float(np.sum(excess * change) / np.sum(excess ** 2))
    found["whole_phase_error_first_ps"] = errors[0] * 1e12
    found["whole_phase_error_last_ps"] = float(np.mean(errors[-5:])) * 1e12
    found["whole_c1_per_error_mv_per_ns"] = slope * 1e-6
    sign_ok = correlation > 0 and abs(errors[0] - settled_error) > abs(np.mean(errors[-5:]) - settled_error) \
        and abs(errors[0] - settled_error) > offset / 2

    # Power and spur over the last 20 cycles
    start, stop = times[-lockmeas.WINDOW_CYCLES - 1], times[-1]
    inside = (timeline >= start) & (timeline <= stop)
    power = -np.trapezoid(vectors["i(vdd)"][inside], timeline[inside]) / (timeline[inside][-1] - timeline[inside][0]) * vdd
    vctrl = vectors["v(xdut.vctrl)"]
    level = float(np.trapezoid(vctrl[inside], timeline[inside]) / (timeline[inside][-1] - timeline[inside][0]))
    ripple = lockmeas.tone_amplitude(timeline, vctrl, REFERENCE_HZ, start, stop)
    kvco = float(curve.gain(level))
    found["vctrl_lock_v"] = level
    found["kvco_lock_mhz_per_v"] = kvco / 1e6
    found["v50_uv"] = ripple * 1e6
    found["ref_spur_dbc"] = 20 * math.log10(abs(kvco) * ripple / (2 * REFERENCE_HZ))
    found["power_mw"] = power * 1e3
    found["whole_cycles"] = times.size - 1
    return found, count_ok, sign_ok, np.column_stack([times, errors])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner or crossing, outside signoff")
    parser.add_argument("--ratio", type=int, help="8, 10 or 12 (default: $SIGNOFF_RATIO)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/runs/loop_CORNER_N)")
    parser.add_argument("--step-check", action="store_true",
                        help="rerun the first cycles after release at half the time step and print how far the "
                             "stand-in's edges moved")
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    ratio = divide_ratio(args.ratio, os.environ)
    if ratio not in (8, 10, 12):
        print(f"loop: ratio {ratio} is not 8, 10 or 12", file=sys.stderr)
        return 2
    corner, vdd, header = spicerun.context()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/runs/loop_{corner}_{ratio}")
    folder.mkdir(parents=True, exist_ok=True)
    cells = spicerun.cells_netlist()
    started, spent = time.perf_counter(), {}
    print(f"loop: corner {corner}, N = {ratio}, figures from {spicerun.source(cells)}", flush=True)

    # Measure the ring: the band search at mid-window, then the chosen band's tuning curve
    mark = cpu_minutes()
    band, _, curve = measure(folder, header, cells, vdd, ratio, log=lambda line: print(f"loop: {line}", flush=True))
    _, frequency, kvco, fallback = pick_operating_point({band: curve.frequencies}, curve.voltages, vdd, ratio)
    code, source = pump_code(ratio, fallback)
    lock_voltage = curve.voltage(ratio * REFERENCE_HZ)
    print(f"loop: band {band} gives {frequency / 1e6:.1f} MHz at mid-window, Kvco {kvco / 1e6:.0f} MHz/V, "
          f"pump code {code} ({source})", flush=True)
    print(f"loop: tuning curve of band {band} (V, Hz): " + "; ".join(curve.table_lines()), flush=True)

    # Run the ring and divider at the expected lock point for the divider's delay and the whole deck's start
    ring = settling.run_ring(folder / "ring", header, cells, vdd, ratio, band, lock_voltage)
    print(f"loop: divider delay {ring.delay * 1e12:.0f} ps from the ring edge to its output flop, duty {ring.duty:.3f}, "
          f"ring at {lock_voltage:.4f} V gives {ring.frequency * ratio / 1e6:.2f} MHz against "
          f"{curve.frequency(lock_voltage) / 1e6:.2f} MHz on the curve, which takes that point", flush=True)
    curve = curve.with_point(lock_voltage, ring.frequency * ratio, spacing=LOCK_POINT_SPACING)

    # Read the ring's input on the control node at the preset level, where the settling deck starts
    preset_level = loopmodel.preset_level(vdd)
    control_load = blockmeas.measure_ring_input(folder / "ring_input", header, cells, vdd, band, preset_level)
    print(f"loop: ring input on the control node {control_load * 1e15:.1f} fF (band {band}, the ring alone at "
          f"{preset_level:.4f} V, AC at its operating point), the settling deck's load for it", flush=True)
    spent["measurement"] = cpu_minutes() - mark

    # Run 1: the settling deck, acquisition and both steps
    middle = vdd / 2
    direction = min((+1, -1), key=lambda sign: abs(
        curve.voltage(ratio * REFERENCE_HZ * (1 + sign * settling.FREQUENCY_STEP)) - middle))
    schedule = settling.plan(ratio, curve, vdd, ring.delay, direction)
    print(f"loop: run 1, settling deck (transistors: refbuf, pfd, cp, lpf, bias, from {spicerun.source(cells, settling.CORE_BLOCKS)}; model: the oscillator and "
          f"divider as a phase integrator on band {band}'s tuning curve) from the preset state, release at "
          f"{schedule.release * 1e6:.4f} us, phase step at {schedule.phase_step_time * 1e6:.3f} us, "
          f"frequency step of {direction * settling.FREQUENCY_STEP * 100:+.0f} % at "
          f"{schedule.frequency_step_time * 1e6:.3f} us", flush=True)
    mark = cpu_minutes()
    preset = settling.run_preset(folder / "preset", header, cells, vdd, ratio, band, code, curve, ring.delay,
                                 ring.duty, control_load)
    print(f"loop: preset state after {settling.PRESET_TIME * 1e6:.2f} us with PRESET held: control "
          f"{preset.nodes['xdut.vctrl']:.4f} V, bias lines moved at most "
          f"{max(abs(value) for value in preset.drift.values()) * 1e3:.3f} mV over the last "
          f"{settling.PRESET_WINDOW * 1e9:.0f} ns", flush=True)
    run = settling.run_settling(folder / "settle", "settle", header, cells, vdd, ratio, band, code, curve,
                                ring.delay, ring.duty, schedule, control_load, preset.nodes)
    result, records = settling.analyse(run, schedule, vdd, ratio)
    spent["settling"] = cpu_minutes() - mark
    settling.save_responses(folder, records, f"settling deck, {corner}, N = {ratio}, band {band}, pump code {code}")

    # Check the time step: rerun the acquisition's start at half the maximum step
    mark = cpu_minutes()
    moved = float("nan")
    if args.step_check:
        stop = schedule.release + settling.CHECK_CYCLES * REFERENCE_PERIOD
        check = settling.run_settling(folder / "check", "check", header, cells, vdd, ratio, band, code, curve,
                                      ring.delay, ring.duty, schedule, control_load, preset.nodes,
                                      max_step=settling.SETTLE_MAX_STEP / 2, stop=stop, snapshot=False)
        ours = run.flop[(run.flop > schedule.release) & (run.flop < stop - 1e-9)]
        theirs = check.flop[(check.flop > schedule.release) & (check.flop < stop - 1e-9)]
        if ours.size != theirs.size or ours.size == 0:
            raise lockmeas.MeasurementError(f"{ours.size} feedback edges at the full step, {theirs.size} at half")
        moved = float(np.max(np.abs(ours - theirs)))
    spent["step check"] = cpu_minutes() - mark

    # Report run 1
    acquisition = records.acquisition
    timeline = run.vectors["time"]
    release = schedule.release
    phase = records.phase_step
    after_phase = phase[phase[:, 0] > 0, 1] - records.header["phase_error_before_phase_step_s"]
    deviation = records.frequency_step[records.frequency_step[:, 0] > 0, 2]
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"release_us = {release * 1e6:.4f}")
    print(f"vctrl_release_v = {np.interp(release, timeline, run.vectors['v(xdut.vctrl)']):.4f}")
    print(f"vc1_release_v = {np.interp(release, timeline, run.vectors['v(xdut.xlpf.c1)']):.4f}")
    print(f"phase_error_release_ns = {acquisition[0, 1] * 1e9:.3f}")
    print(f"phase_pp_ps = {result.phase_pp * 1e12:.2f}")
    print(f"fout_mhz = {result.frequency * ratio / 1e6:.4f}")
    print(f"settle_locked = {int(result.locked)}")
    if result.locked:
        print(f"lock_time_us = {(result.lock_time - release) * 1e6:.3f}")
    else:
        print(f"loop: the settling deck had not settled {settling.ACQUIRE_CYCLES} reference cycles after release")
    print(f"phase_step_peak_ps = {after_phase[np.argmax(np.abs(after_phase))] * 1e12:.1f}")
    print(f"phase_step_last_ps = {np.mean(after_phase[-lockmeas.WINDOW_CYCLES:]) * 1e12:.2f}")
    print(f"freq_step_vctrl_peak_mv = {deviation[np.argmax(np.abs(deviation))] * 1e3:.2f}")
    print(f"freq_step_vctrl_last_mv = {np.mean(deviation[-lockmeas.WINDOW_CYCLES:]) * 1e3:.2f}")
    if args.step_check:
        print(f"step_check_moved_ps = {moved * 1e12:.2f}")
    step_ok = not args.step_check or moved <= settling.EDGE_TOLERANCE

    # Compare both steps with the model fitted at this corner, under the same stimulus
    mark = cpu_minutes()
    blocks = blockmeas.step_blocks(folder / "blocks", header, cells, vdd, ratio, band, curve.voltages,
                                  curve.frequencies, ring.delay, log=lambda line: print(f"loop: {line}", flush=True))
    phase_record = records.phase_step
    transistor_phase = (phase_record[:, 0], phase_record[:, 1] - records.header["phase_error_before_phase_step_s"])
    model_times, model_errors = loopmodel.phase_step(blocks, ratio, band, code)
    model_phase = (model_times, model_errors - np.mean(model_errors[model_times < 0]))
    relative = records.header["new_reference_hz"] / REFERENCE_HZ - 1
    model_frequency = loopmodel.frequency_step(blocks, ratio, band, code, relative=relative)
    transistor_frequency = (records.frequency_step[:, 0], records.frequency_step[:, 2])
    spent["model"] = cpu_minutes() - mark
    print(f"loop: model fitted at {corner} (blocks from {spicerun.source(cells)}), steps compared cycle by cycle for 3 us; phase "
          "errors taken from each run's mean over the 20 cycles before the step", flush=True)
    print(f"model_phase_step_peak_ps = {model_phase[1][np.argmax(np.abs(model_phase[1]))] * 1e12:.1f}")
    print(f"model_freq_step_vctrl_peak_mv = {model_frequency[1][np.argmax(np.abs(model_frequency[1]))] * 1e3:.2f}")
    print(f"phase_step_error_pct = {loopmodel.step_error_pct(transistor_phase, model_phase):.2f}")
    print(f"freq_step_error_pct = {loopmodel.step_error_pct(transistor_frequency, model_frequency):.2f}")

    # Run 2: the whole transistor deck from the settling deck's state before the phase step
    locked_window = acquisition[-lockmeas.WINDOW_CYCLES:]
    settled_error = float(np.mean(locked_window[:, 1]))
    sources = schedule.edges[schedule.phase_step - lockmeas.WINDOW_CYCLES:schedule.phase_step]
    lateness = float(np.mean([run.feedback[np.argmin(np.abs(run.feedback - edge))] - edge for edge in sources]))
    at = ring.feedback_edges[-1] - (settling.WHOLE_LEAD + lateness + settling.WHOLE_OFFSET)
    initial = {name: value for name, value in settling.ring_snapshot(ring, at).items()
               if name.startswith(("xdut.xvco.", "xdut.xdiv.", "xdut.xoutbuf.")) or
               name in ("xdut.ring", "xdut.fb", "clk_out", "fb_clk", "cnt_clk")}
    initial.update(run.snapshot)
    # Hold the preset switch's gate at its level in lock. The ring run keeps PRESET high, and its inverter
    # would otherwise open the switch at the start: a release step on the fixed current that a loop long
    # in lock never sees (the whole bench runs the release itself)
    initial["xdut.xvco.presetb"] = vdd
    # Stop just after the reference edge that closes the last cycle
    stop = settling.WHOLE_LEAD + settling.WHOLE_CYCLES * REFERENCE_PERIOD + 1e-9
    print(f"loop: run 2, whole deck (every block as transistors, the monitor and the 200 fF load included, from "
          f"{spicerun.source(cells)}), {settling.WHOLE_CYCLES} reference "
          f"cycles from the settling deck's state at {schedule.snapshot * 1e6:.4f} us (control "
          f"{run.snapshot['xdut.vctrl']:.4f} V, C1 {run.snapshot['xdut.xlpf.c1']:.4f} V), feedback "
          f"{settling.WHOLE_OFFSET * 1e12:.0f} ps later than in lock", flush=True)
    mark = cpu_minutes()
    deck = settling.whole_deck(header, cells, vdd, ratio, band, code, initial, settling.WHOLE_LEAD, stop, "whole.raw")
    spicerun.run(deck, folder / "whole", "whole")
    spent["whole"] = cpu_minutes() - mark
    vectors = spicerun.read_raw(folder / "whole/whole.raw")
    figures, count_ok, sign_ok, whole_errors = whole_figures(vectors, ratio, vdd, curve, settled_error,
                                                             settling.WHOLE_OFFSET)
    np.savetxt(folder / "whole_cycles.txt", whole_errors,
               header=f"whole deck from lock, {corner}, N = {ratio}\ntime_s phase_error_s")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if "dbc" not in name else f"{name} = {value:.2f}")
    print(f"whole_count_ok = {int(count_ok)}")
    print(f"whole_sign_ok = {int(sign_ok)}")

    # Verdict and time
    for part, minutes in spent.items():
        print(f"loop: {part} took {minutes:.2f} CPU-min")
    print(f"run_minutes = {(time.perf_counter() - started) / 60:.2f}")
    print(f"simulator_cpu_minutes = {cpu_minutes():.2f}")
    if not step_ok:
        print(f"loop: the stand-in's edges moved by {moved * 1e12:.1f} ps over the first "
              f"{settling.CHECK_CYCLES} cycles after release at half the time step, more than "
              f"{settling.EDGE_TOLERANCE * 1e12:.0f} ps")
    locked = result.locked and count_ok and sign_ok
    print(f"loop: locked from run 1 (settling deck settled: {int(result.locked)}) and run 2 "
          f"(whole deck count: {int(count_ok)}, sign: {int(sign_ok)})")
    print(f"locked = {int(locked)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, lockmeas.MeasurementError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
