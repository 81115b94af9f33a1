"""Whole transistor loop from preset to lock"""

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import blockmeas, lockmeas, operating, settling, spicerun
from model import loopmodel, sequencer

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
POWER_UP_RELEASE = settling.PRESET_TIME
LOOK = POWER_UP_RELEASE - 3 * PERIOD
PHASE_AT_RELEASE = settling.PHASE_AT_RELEASE
LEAD = settling.WHOLE_LEAD
RELEASE_EDGE = 1
FIRST_JUDGE_CYCLES = 30
SEGMENT_CYCLES = 5
MAX_CYCLES = 150
STEP_CYCLES = 150
BEFORE_STEP_CYCLES = 20
PHASE_STEP = 1e-9
STEPS_PER_CYCLE = settling.WHOLE_STEPS_PER_CYCLE
BLOCKS = ("refbuf", "pfd", "cp", "lpf", "vco", "div", "bias", "outbuf")
PROBES = list(settling.WHOLE_PROBES)
FLAG_PROBES = PROBES + ["v(ref_clk)", "v(cnt_clk)"]
FLAG_EXTRA_CYCLES = 5
FLAG_SEGMENT_CYCLES = 10
FLAG_LIMIT_CYCLES = 260
FLAG_COLUMNS = "time_s vctrl_mean_v vc1_mean_v ring_hz phase_error_s cnt_clk_count lock"


def cells_with_standins(cells, standins):
    """The blocks' netlist with the named blocks replaced by their behavioural stand-ins."""
    if not standins:
        return cells
    text = (spicerun.ROOT / "model/standins.spice").read_text()
    chosen = []
    for block in standins:
        cells = re.sub(rf"(?ims)^\.subckt\s+{block}\b.*?^\.ends\b[^\n]*\n?", "", cells)
        chosen.append(re.search(rf"(?ims)^\.subckt\s+{block}\b.*?^\.ends\b[^\n]*$", text).group(0))
    return cells + "\n" + "\n".join(chosen) + "\n"


def power_up_deck(header, cells, vdd, ratio, band, code, stop, parameters):
    """The whole loop from power-up: supply ramp, enable, PRESET held until the release is set during the run."""
    step = 1 / (ratio * REFERENCE_HZ * STEPS_PER_CYCLE)
    lines = [f"* dobrix loop, N = {ratio}, band {band}, pump code {code}", header, cells,
             settling.top_text(), parameters,
             "* supply ramp, then enable",
             "vdd vdd 0 pwl(0 0 100n {vdd})",
             "ven en 0 pwl(0 0 150n 0 160n {vdd})",
             f"vpreset preset 0 pwl(0 0 100n {vdd} 1 {vdd})",
             *settling.top_lines(ratio, band, code, vdd, 200e-9),
             ".option method=trap",
             f".tran {step * 1e12:.2f}p {stop * 1e9:.3f}n 0 {step * 1e12:.2f}p", ".end"]
    return "\n".join(lines) + "\n"


class Session(spicerun.Session):
    """The whole loop in one ngspice process, so that a run can stop, be read, and go on."""

    def run_to(self, stop, first=False):
        self.send("delete all", f"stop when time > {stop:.12g}", "run" if first else "resume")

    def read(self, name, probes=PROBES):
        self.send(f"write {name} {' '.join(probes)}")
        return spicerun.read_raw(self.folder / name)

    def cpu_seconds(self):
        """User and system time of the ngspice process while it runs, which the children's usage counts only
        once it has ended."""
        if self.process.poll() is not None:
            return 0.0
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def edges_of(vectors, name, vdd):
    return lockmeas.rising_edges(vectors["time"], vectors[name], vdd / 2)


def release_and_reference(vectors, vdd):
    """Release time and the reference's new first edge, from the edges seen while PRESET holds the pump off:
    the reference reaches the detector 3 ns ahead of a feedback edge, and PRESET falls 1 ns before that
    reference edge."""
    reference, feedback = edges_of(vectors, "v(xdut.ref)", vdd), edges_of(vectors, "v(xdut.fb)", vdd)
    if reference.size < 3 or feedback.size < 4:
        raise lockmeas.MeasurementError("too few reference or feedback edges while PRESET holds the loop")
    sources = 200e-9 + PERIOD * np.round((reference - 200e-9) / PERIOD)
    lag = float(np.median(reference - sources))
    period = float(np.mean(np.diff(feedback[-4:])))
    now = vectors["time"][-1]
    upcoming = feedback[-1] + period * np.arange(1, 10)
    chosen = upcoming[upcoming > max(POWER_UP_RELEASE, now + 2e-9) + PHASE_AT_RELEASE + 1e-9][0]
    edge = chosen - PHASE_AT_RELEASE - lag
    first = edge - np.floor((edge - now - 2e-9) / PERIOD) * PERIOD
    return chosen - PHASE_AT_RELEASE - 1e-9, float(first)


def cpu_minutes(live=None):
    return (spicerun.cpu_seconds() + (live.cpu_seconds() if live else 0.0)) / 60


def ring_start(ring, lag):
    """Time in the ring run whose node voltages start the whole deck: the feedback edge that reference edge
    RELEASE_EDGE meets then arrives PHASE_AT_RELEASE after it, and that reference edge is the second to reach
    the detector, so the detector has paired the first with the feedback edge after it."""
    arrival = LEAD + RELEASE_EDGE * PERIOD + lag + PHASE_AT_RELEASE
    candidates = ring.feedback_edges - arrival
    usable = candidates[candidates >= PERIOD]
    if usable.size == 0:
        raise lockmeas.MeasurementError("the ring run is too short to start the whole deck from its state")
    return float(usable[-1])


def whole_start(ring, preset, at):
    """Node voltages of the whole deck at its start: the ring and divider from the ring run, every other block
    from the preset run."""
    initial = {name: value for name, value in settling.ring_snapshot(ring, at).items()
               if name.startswith(("xdut.xvco.", "xdut.xdiv.", "xdut.xoutbuf.")) or
               name in ("xdut.ring", "xdut.fb", "clk_out", "fb_clk", "cnt_clk")}
    initial.update(preset.nodes)
    return initial


def acquire(session, vdd, ratio, release, first_run, max_cycles=MAX_CYCLES):
    """Run segments until the last 20 cycles qualify or max_cycles have passed."""
    cycles = FIRST_JUDGE_CYCLES
    while True:
        session.run_to(release + cycles * PERIOD, first=first_run)
        first_run = False
        vectors = session.read("loop.raw")
        reference = edges_of(vectors, "v(xdut.ref)", vdd)
        feedback = edges_of(vectors, "v(xdut.fb)", vdd)
        output = edges_of(vectors, "v(clk_out)", vdd)
        times, errors = lockmeas.phase_errors(reference[reference > release], feedback, PERIOD)
        if times.size == 0 or abs(errors[0]) < 2e-9:
            raise lockmeas.MeasurementError("the phase error at release is under 2 ns, so the start is not the defined one")
        result = lockmeas.judge_lock(times, errors, output, ratio * REFERENCE_HZ)
        print(f"whole: {cycles} cycles after release, last 20: {result.phase_pp * 1e12:.1f} ps p-p, "
              f"{result.frequency / 1e6:.3f} MHz", flush=True)
        if result.locked or cycles >= max_cycles:
            return vectors, times, errors, result
        cycles = min(cycles + SEGMENT_CYCLES, max_cycles)


def phase_step(session, vdd, vectors, first):
    """Delay the reference by 1 ns while it is low, half a period after its last edge at the detector, and
    record the phase error once a cycle from 20 cycles before to 3 us after."""
    reference = edges_of(vectors, "v(xdut.ref)", vdd)
    last = reference[-1] if reference[-1] + 0.75 * PERIOD > vectors["time"][-1] else reference[-1] + PERIOD
    at = last + PERIOD / 2
    session.run_to(last + 0.75 * PERIOD)
    later = first + np.ceil((at - first) / PERIOD) * PERIOD + PHASE_STEP
    session.send(f"alter @vref[pulse] = [ 0 {vdd} {later:.12g} 125p 125p 9.875n 20n ]")
    session.run_to(at + (STEP_CYCLES + 1) * PERIOD)
    vectors = session.read("step.raw")
    reference = edges_of(vectors, "v(xdut.ref)", vdd)
    feedback = edges_of(vectors, "v(xdut.fb)", vdd)
    window = reference[reference > at - BEFORE_STEP_CYCLES * PERIOD]
    times, errors = lockmeas.phase_errors(window, feedback, PERIOD)
    return np.column_stack([times - at, errors])


def model_acquisition(folder, header, cells, vdd, ratio, band, code, curve, delay, times, errors, preset):
    """The edge model fitted at this corner, from the transistor run's preset level and first phase error, cycle
    by cycle from the first reference edge after release. Returns (model record, error in percent)."""
    blocks = blockmeas.step_blocks(Path(folder) / "blocks", header, cells, vdd, ratio, band, curve.voltages,
                                  curve.frequencies, delay, log=lambda line: print(f"whole: {line}", flush=True))
    model_times, model_errors = loopmodel.acquisition(blocks, ratio, band, code, float(errors[0]), times.size,
                                                      preset=preset)
    return (np.column_stack([model_times, model_errors]),
            acquisition_error(times, errors, model_times, model_errors))


def acquisition_error(times, errors, model_times, model_errors):
    """Largest per-cycle difference between the transistor acquisition (reference edges at the detector, phase
    errors) and the model's (times from its first reference edge), in percent of the transistor run's largest
    phase error after its first edge."""
    times = np.asarray(times, float)
    return loopmodel.step_error_pct((times - times[0], errors), (model_times, model_errors))


@dataclass
class LockFlag:
    table: np.ndarray     # one row a reference cycle from release, columns FLAG_COLUMNS
    lock_cycle: int       # reference edge from release at which the logic raises lock, or None
    windows: list         # (reference edge from release, CNT_CLK count) at the end of each lock window


def cycle_counts(edges, boundaries):
    """Edges in each interval [boundaries[k], boundaries[k + 1])."""
    return np.diff(np.searchsorted(np.asarray(edges, float), np.asarray(boundaries, float)))


def lock_flags(counts, ratio, band=0):
    """The logic's lock flag after each reference edge from release (edge 0), from the CNT_CLK edges counted in
    each cycle (counts[k] between edges k and k + 1). Returns (flags, windows) with windows as LockFlag holds
    them. The sequencer model reaches the release through one trial on a manual band. The counts of the cycles
    before release would reach it during the hold-off, which drops them, so they are taken as zero."""
    logic = sequencer.Sequencer(sequencer.Settings(ratio=ratio, auto=False, manual=band))
    while logic.preset:
        if logic.cycle > sequencer.BIAS_CYCLES + sequencer.SETTLE_CYCLES + sequencer.TRIAL_CYCLES + 4:
            raise lockmeas.MeasurementError("the sequencer model did not release PRESET on a manual band")
        logic.clock(0)
    release = logic.cycle
    flags = [logic.lock]
    for cycle in range(1, len(counts)):
        counted = cycle - sequencer.COUNT_LATENCY
        logic.clock(int(counts[counted]) if counted >= 0 else 0)
        flags.append(logic.lock)
    windows = [(cycle - release, total) for cycle, total in logic.windows_seen]
    return np.array(flags, dtype=bool), windows


def lock_flag(vectors, vdd, ratio, band, release):
    """Per-cycle record of the whole run from release: the detector's reference edges bound the cycles of the
    control voltage, ring frequency and phase error, and REF_CLK's edges bound the logic's CNT_CLK counts."""
    timeline = vectors["time"]
    reference = edges_of(vectors, "v(xdut.ref)", vdd)
    reference = reference[reference > release]
    feedback = edges_of(vectors, "v(xdut.fb)", vdd)
    output = edges_of(vectors, "v(clk_out)", vdd)
    clock = edges_of(vectors, "v(ref_clk)", vdd)
    counted = edges_of(vectors, "v(cnt_clk)", vdd)
    if reference.size < 2 or clock.size == 0:
        raise lockmeas.MeasurementError("fewer than two reference edges after release, or no REF_CLK edge")
    rows = reference.size - 1

    # Pair each reference edge at the detector with the REF_CLK edge beside it
    nearest = np.clip(np.searchsorted(clock, reference), 1, clock.size - 1)
    nearest = np.where(np.abs(clock[nearest - 1] - reference) <= np.abs(clock[nearest] - reference),
                       nearest - 1, nearest)
    boundaries = clock[nearest]
    if np.any(np.abs(boundaries - reference) > PERIOD / 4):
        raise lockmeas.MeasurementError("a reference edge at the detector has no REF_CLK edge within a quarter period")
    counts = cycle_counts(counted, boundaries)

    # Average and time each cycle
    vctrl = settling.cycle_means(timeline, vectors["v(xdut.vctrl)"], reference)
    vc1 = settling.cycle_means(timeline, vectors["v(xdut.xlpf.c1)"], reference)
    ring = np.array([lockmeas.mean_frequency(output, start, stop)
                     for start, stop in zip(reference[:-1], reference[1:])])
    errors = np.full(rows, np.nan)
    paired, error = lockmeas.phase_errors(reference[:-1], feedback, PERIOD)
    errors[np.searchsorted(reference, paired)] = error

    flags, windows = lock_flags(counts, ratio, band)
    lock_cycle = int(np.argmax(flags)) if flags.any() else None
    table = np.column_stack([reference[:-1], vctrl, vc1, ring, errors, counts, flags.astype(float)])
    return LockFlag(table, lock_cycle, windows)


def run_to_lock_flag(session, vdd, ratio, band, release):
    """Run the session on until the lock flag has been up FLAG_EXTRA_CYCLES cycles, in segments from the earliest
    cycle at which it can rise, or to FLAG_LIMIT_CYCLES cycles after release."""
    cycles = sequencer.HOLDOFF_CYCLES + 2 * sequencer.WINDOW_CYCLES + FLAG_EXTRA_CYCLES + 2
    while True:
        session.run_to(release + cycles * PERIOD)
        flag = lock_flag(session.read("flag.raw", FLAG_PROBES), vdd, ratio, band, release)
        windows = ", ".join(f"{count} at cycle {cycle}" for cycle, count in flag.windows)
        print(f"whole: {cycles} cycles after release, lock windows counted {windows or 'none yet'}", flush=True)
        if flag.lock_cycle is not None and len(flag.table) > flag.lock_cycle + FLAG_EXTRA_CYCLES:
            return flag
        if cycles >= FLAG_LIMIT_CYCLES:
            return flag
        cycles = min(cycles + FLAG_SEGMENT_CYCLES, FLAG_LIMIT_CYCLES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner or crossing, outside signoff")
    parser.add_argument("--ratio", type=int, help="8, 10 or 12 (default: $SIGNOFF_RATIO, else 10)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/runs/whole_CORNER_N)")
    parser.add_argument("--standins", default="", help="comma-separated blocks to replace by behavioural stand-ins; "
                                                      "such a run starts from power-up")
    parser.add_argument("--max-cycles", type=int, default=MAX_CYCLES, help="reference cycles after release at most")
    parser.add_argument("--phase-step", action="store_true", help="after lock, delay the reference by 1 ns for 3 us")
    parser.add_argument("--until-lock-flag", action="store_true",
                        help="after the figures, run on until the logic's lock flag from CNT_CLK has risen and "
                             "save lock_flag.txt, one row a reference cycle")
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    ratio = operating.divide_ratio(args.ratio, os.environ)
    if ratio not in (8, 10, 12):
        print(f"whole: ratio {ratio} is not 8, 10 or 12", file=sys.stderr)
        return 2
    standins = [block for block in args.standins.split(",") if block]
    if unknown := set(standins) - set(BLOCKS):
        print(f"whole: no block named {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    if args.until_lock_flag and (standins or args.phase_step):
        print("whole: --until-lock-flag runs every block as transistors without the phase step", file=sys.stderr)
        return 2
    if args.until_lock_flag and args.max_cycles + STEP_CYCLES + 30 <= FLAG_LIMIT_CYCLES:
        print(f"whole: the deck must run past {FLAG_LIMIT_CYCLES} cycles after release for --until-lock-flag, so "
              f"--max-cycles must exceed {FLAG_LIMIT_CYCLES - STEP_CYCLES - 30}", file=sys.stderr)
        return 2
    commit = spicerun.commit_label() if args.until_lock_flag else None
    corner, vdd, header = spicerun.context()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/runs/whole_{corner}_{ratio}")
    folder.mkdir(parents=True, exist_ok=True)
    cells = spicerun.cells_netlist()
    started = time.perf_counter()
    print(f"whole: corner {corner}, N = {ratio}, figures from {spicerun.source(cells)}, "
          + (f"stand-ins for {', '.join(standins)}" if standins else "every block as transistors"), flush=True)
    log = lambda line: print(f"whole: {line}", flush=True)

    # Pick the band as the logic's search does, and the pump code as the loop bench does
    curve = None
    if "vco" in standins:
        # The stand-in is one band, 3 % fast at mid-window, with Kvco/f of 0.8 per volt
        window = [vdd / 2 - 0.05, vdd / 2, vdd / 2 + 0.05]
        centre = ratio * REFERENCE_HZ * 1.03
        band, frequency, kvco, fallback = operating.pick_operating_point(
            {0: [centre * (1 + 0.8 * (level - vdd / 2)) for level in window]}, window, vdd, ratio)
    else:
        band, _, curve = operating.measure(folder, header, cells, vdd, ratio, log=log)
        _, frequency, kvco, fallback = operating.pick_operating_point({band: curve.frequencies}, curve.voltages,
                                                                       vdd, ratio)
    code, source = operating.pump_code(ratio, fallback)
    print(f"whole: band {band} gives {frequency / 1e6:.1f} MHz at the preset level, pump code {code} ({source})", flush=True)

    # Start: from the preset state with every block as transistors, else from power-up
    mark = cpu_minutes()
    if standins:
        # The stand-ins read these parameters
        parameters = (f".param ratio={ratio} fmid={frequency:.6g} kvco={kvco:.6g} vmid={loopmodel.preset_level(vdd)} "
                      f"icp={operating.UNIT_CURRENT * (3 + code):.6g}")
        stop = POWER_UP_RELEASE + (args.max_cycles + STEP_CYCLES + 30) * PERIOD
        session = Session(power_up_deck(header, cells_with_standins(cells, standins), vdd, ratio, band, code, stop,
                                        parameters), folder, "whole")
    else:
        # Read the ring's input on the control node at the preset level
        preset_level = loopmodel.preset_level(vdd)
        control_load = blockmeas.measure_ring_input(folder / "ring_input", header, cells, vdd, band, preset_level)
        print(f"whole: ring input on the control node {control_load * 1e15:.1f} fF (band {band}, the ring alone at "
              f"{preset_level:.4f} V, AC at its operating point), the preset run's load for it", flush=True)

        # The stand-in in the preset run only gives the detector its feedback edges, so its delay and duty
        # need not be the divider's
        preset = settling.run_preset(folder / "preset", header, cells, vdd, ratio, band, code, curve, 0.0, 0.5,
                                     control_load)
        level = preset.nodes["xdut.vctrl"]
        ring = settling.run_ring(folder / "ring", header, cells, vdd, ratio, band, level)
        at = ring_start(ring, preset.lag)
        release = LEAD + RELEASE_EDGE * PERIOD + preset.lag - 1e-9
        first = LEAD
        print(f"whole: preset state from {settling.PRESET_TIME * 1e6:.2f} us with PRESET held (control {level:.4f} V, "
              f"bias lines moved at most {max(abs(value) for value in preset.drift.values()) * 1e3:.3f} mV over the "
              f"last {settling.PRESET_WINDOW * 1e9:.0f} ns); ring and divider from their run at that control voltage "
              f"at {at * 1e9:.2f} ns; release at {release * 1e9:.2f} ns", flush=True)
        stop = release + (args.max_cycles + STEP_CYCLES + 30) * PERIOD
        deck = settling.whole_deck(header, cells, vdd, ratio, band, code, whole_start(ring, preset, at), LEAD, stop,
                                   release=release, probes=FLAG_PROBES)
        session = Session(deck, folder, "whole")
    try:
        if standins:
            session.run_to(LOOK, first=True)
            release, first = release_and_reference(session.read("look.raw", ["v(xdut.ref)", "v(xdut.fb)"]), vdd)
            session.send(f"alter @vref[pulse] = [ 0 {vdd} {first:.12g} 125p 125p 9.875n 20n ]",
                         f"alter @vpreset[pwl] = [ 0 0 100n {vdd} {release:.12g} {vdd} {release + 50e-12:.12g} 0 ]")
        vectors, times, errors, result = acquire(session, vdd, ratio, release, not standins, args.max_cycles)
        step = phase_step(session, vdd, vectors, first) if args.phase_step and result.locked else None
    except BaseException:
        session.close()
        raise
    # Keep the session for the run to the lock flag, and count its time so far as a closed one's
    live = session if args.until_lock_flag else None
    if not live:
        session.close()
    spent = cpu_minutes(live) - mark
    try:
        # Report
        timeline = vectors["time"]
        window_start = times[-lockmeas.WINDOW_CYCLES - 1]
        inside = (timeline >= window_start) & (timeline <= times[-1])
        power = -np.trapezoid(vectors["i(vdd)"][inside], timeline[inside]) / np.ptp(timeline[inside]) * vdd
        print(f"band = {band}")
        print(f"pump_code = {code}")
        print(f"release_us = {release * 1e6:.4f}")
        print(f"vctrl_release_v = {np.interp(release, timeline, vectors['v(xdut.vctrl)']):.4f}")
        print(f"vc1_release_v = {np.interp(release, timeline, vectors['v(xdut.xlpf.c1)']):.4f}")
        print(f"phase_error_release_ns = {errors[0] * 1e9:.3f}")
        print(f"vctrl_final_v = {vectors['v(xdut.vctrl)'][-1]:.4f}")
        print(f"phase_pp_ps = {result.phase_pp * 1e12:.2f}")
        print(f"fout_mhz = {result.frequency / 1e6:.4f}")
        print(f"cycles_after_release = {times.size}")
        if result.locked:
            print(f"lock_time_us = {(result.lock_time - release) * 1e6:.3f}")
        else:
            print(f"whole: not settled {args.max_cycles} reference cycles after release")
        print(f"power_mw = {power * 1e3:.3f}")
        np.savetxt(folder / "acquisition.txt", np.column_stack([times, errors]),
                   header=f"whole deck from preset, {corner}, N = {ratio}\nrelease_s = {release:.12g}\n"
                          "time_s phase_error_s")
        if step is not None:
            before = float(np.mean(step[step[:, 0] < 0, 1]))
            after = step[step[:, 0] > 0, 1] - before
            np.savetxt(folder / "phase_step.txt", step, header=f"whole deck phase step, {corner}, N = {ratio}\n"
                       f"phase_error_before_phase_step_s = {before:.12g}\ntime_from_step_s phase_error_s")
            print(f"phase_step_peak_ps = {after[np.argmax(np.abs(after))] * 1e12:.1f}")

        # Compare the acquisition with the model fitted at this corner
        if curve is not None:
            preset_level = float(np.interp(release, timeline, vectors["v(xdut.vctrl)"]))
            model, error = model_acquisition(folder, header, cells, vdd, ratio, band, code, curve, ring.delay, times,
                                             errors, preset_level)
            np.savetxt(folder / "acquisition_model.txt", model,
                       header=f"edge model from preset, {corner}, N = {ratio}, band {band}, pump code {code}, "
                              f"first phase error {errors[0]:.6g} s\ntime_from_first_reference_edge_s phase_error_s")
            print("whole: acquisition compared cycle by cycle from the first reference edge after release with the "
                  "edge model fitted at this corner (model), in percent of the transistor run's largest phase error",
                  flush=True)
            print(f"acquisition_error_pct = {error:.2f}")
        print(f"whole: simulation from the start took {spent:.2f} CPU-min")
        print(f"run_minutes = {(time.perf_counter() - started) / 60:.2f}")
        print(f"simulator_cpu_minutes = {cpu_minutes(live):.2f}")
        print(f"locked = {int(result.locked)}", flush=True)

        if live:
            lock_flag_run(live, folder, vdd, ratio, band, code, release, corner, cells, commit)
    finally:
        session.close()
    return 0


def lock_flag_run(session, folder, vdd, ratio, band, code, release, corner, cells, commit):
    """The same session run on to the logic's lock flag, into lock_flag.txt."""
    mark = cpu_minutes(session)
    print(f"whole: running on to the lock flag, at most {FLAG_LIMIT_CYCLES} cycles after release", flush=True)
    flag = run_to_lock_flag(session, vdd, ratio, band, release)
    lines = [f"whole deck from the preset state to the lock flag, {spicerun.source(cells)}",
             f"corner = {corner}", f"ratio = {ratio}", f"band = {band}", f"pump_code = {code}",
             f"release_s = {release:.12g}",
             f"lock_cycle = {flag.lock_cycle if flag.lock_cycle is not None else 'none'}",
             "windows = " + " ".join(f"{cycle}:{count}" for cycle, count in flag.windows),
             f"commit = {commit}", FLAG_COLUMNS]
    np.savetxt(folder / "lock_flag.txt", flag.table, fmt=["%.12g"] * 5 + ["%d", "%d"], header="\n".join(lines))
    print(f"whole: wrote {folder / 'lock_flag.txt'}, {len(flag.table)} cycles; running on took "
          f"{cpu_minutes(session) - mark:.2f} CPU-min", flush=True)
    if flag.lock_cycle is None:
        raise lockmeas.MeasurementError(f"the lock flag had not risen {FLAG_LIMIT_CYCLES} cycles after release")
    lock_time = flag.table[flag.lock_cycle, 0] - release
    print(f"whole: lock flag at reference edge {flag.lock_cycle} from release, {lock_time * 1e6:.3f} us after "
          "release", flush=True)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, lockmeas.MeasurementError, ValueError) as error:
        print(f"whole: {error}", file=sys.stderr)
        sys.exit(1)
