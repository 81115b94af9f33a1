"""Cold start with the logic's RTL in the loop"""

import argparse
import hashlib
import os
import resource
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import blockmeas, lockmeas, settling, spicerun
from model import sequencer

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 10
SUPPLY_RAMP = 100e-9
REFERENCE_START = 150e-9
# The wrapper's reset release and enabling write, in REF_CLK edges from the first
WRITE_EDGE = 6
HOLD_CYCLES = 5
LIMIT_CYCLES = 600
PROOF_CYCLES = 24
STEPS_PER_CYCLE = settling.WHOLE_STEPS_PER_CYCLE
TRIAL_CYCLES = sequencer.TRIAL_CYCLES
WRAPPER = spicerun.ROOT / "benches/cold_start_ctrl.sv"
TOP = "cold_start_ctrl"
BINARY = "cold_start_ctrl.vvp"
EVENTS = "cold_start_events.txt"
DECK = "cold_start"
POLL_SECONDS = 10

SENSED = ("ref_clk", "fb_clk", "cnt_clk", "mon_lo", "mon_hi", "slip_up", "slip_dn")
BRIDGED = ("en", "preset", "band2", "band1", "band0", "nsel1", "nsel0", "icp1", "icp0", "lock", "lol",
           "search_fail", "done")
DRIVEN = BRIDGED + ("duty_pass",) + tuple(f"count{bit}" for bit in range(11, -1, -1))
PROBES = ("xdut.vctrl", "xdut.xlpf.c1", "xdut.ref", "xdut.fb", "ref_clk", "cnt_clk", "en", "preset", "lock",
          "done")


def say(text):
    print(f"cold start: {text}", flush=True)


def compile_logic(folder, limit, rtl):
    """The wrapper and the RTL, copied into the run folder and compiled there for Icarus."""
    copies = Path(folder) / "rtl"
    copies.mkdir(exist_ok=True)
    for stale in copies.glob("*.sv"):
        stale.unlink()
    sources = []
    for path in [WRAPPER, *sorted(Path(rtl).glob("*.sv"))]:
        sources.append(copies / path.name)
        shutil.copyfile(path, sources[-1])
        say(f"logic source {path}, sha256 {hashlib.sha256(sources[-1].read_bytes()).hexdigest()[:16]}")
    if len(sources) < 2:
        raise spicerun.SimulationError(f"no .sv file in {rtl}")
    command = ["iverilog", "-g2012", "-s", TOP, f"-P{TOP}.LIMIT_CYCLES={limit}", f"-P{TOP}.WRITE_EDGE={WRITE_EDGE}",
               f"-P{TOP}.HOLD_CYCLES={HOLD_CYCLES}", "-o", str(Path(folder) / BINARY), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise spicerun.SimulationError(f"iverilog failed: {done.stderr.strip()}")
    say(f"compiled {', '.join(path.name for path in sources)} into {BINARY}")


def deck(header, cells, vdd, stop):
    """The whole transistor deck from power-up, with the logic in d_cosim between bridges both ways."""
    step = 1 / (RATIO * REFERENCE_HZ * STEPS_PER_CYCLE)
    digital = lambda names: " ".join(f"d_{name}" for name in names)
    lines = [f"* dobrix cold start with the logic's RTL, N = {RATIO}", header, cells, settling.top_text(),
             "* supply ramp; the reference starts once the supply is up",
             f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP * 1e9:g}n {{vdd}})",
             f"vref ref_source 0 pulse(0 {{vdd}} {REFERENCE_START * 1e9:g}n 125p 125p 9.875n 20n)",
             "rref ref_source ref_in 50",
             *settling.top_instance(),
             "* logic: the RTL under Icarus, sensing at mid-supply and driving 50 ps edges",
             f".model tologic adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
             f".model toanalog dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=50p t_fall=50p",
             f'.model ctrl d_cosim simulation="ivlng" sim_args=["{BINARY}"]',
             f"asense [{' '.join(SENSED)}] [{digital(SENSED)}] tologic",
             f"alogic [{digital(SENSED)}] [{digital(DRIVEN)}] ctrl",
             f"adrive [{digital(BRIDGED)}] [{' '.join(BRIDGED)}] toanalog",
             ".save " + " ".join(f"v({name})" for name in PROBES),
             ".option method=trap",
             f".tran {step * 1e12:.2f}p {stop * 1e9:.3f}n 0 {step * 1e12:.2f}p",
             ".control", "set filetype=binary",
             # Keep trtol at its default of 7, as in the benches' whole decks: ngspice drops it to 1 for a circuit
             # with XSPICE devices, which shortens the steps of the whole transistor deck
             "set xtrtol=7",
             # The wrapper raises done a few cycles after lock, a failed search or its cycle limit
             f"stop when v(done) > {vdd / 2:g}",
             "run", f"write {DECK}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Events:
    """What the wrapper recorded, by REF_CLK edge from the enabling write (edge 0) and time (s)."""
    write: float = None
    trials: list = field(default_factory=list)       # (cycle, time, code, count)
    windows: list = field(default_factory=list)      # (cycle, time, sum)
    changes: dict = field(default_factory=dict)      # name: [(cycle, time, value)]
    done: tuple = None
    last: tuple = None

    def first(self, name, value):
        return next(((cycle, at) for cycle, at, level in self.changes.get(name, []) if level == value), None)


def read_events(path):
    found = Events()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            kind, cycle, at, values = words[0], int(words[1]), float(words[2]) * 1e-12, [int(word) for word in words[3:]]
        except (ValueError, IndexError):
            raise lockmeas.MeasurementError(f"{path}: unreadable line: {line}") from None
        if kind == "write":
            found.write = at
        elif kind == "trial":
            found.trials.append((cycle, at, *values))
        elif kind == "window":
            found.windows.append((cycle, at, values[0]))
        elif kind == "done":
            found.done = found.done or (cycle, at)
        elif kind == "cycle":
            found.last = (cycle, at)
        else:
            found.changes.setdefault(kind, []).append((cycle, at, values[0]))
    return found


def describe(line):
    """A progress line from one line of the wrapper's record."""
    words = line.split()
    if len(words) < 3:
        return None
    kind, cycle, at = words[0], words[1], float(words[2]) * 1e-6
    rest = " ".join(words[3:])
    texts = {"write": "enabling write", "trial": f"trial code {words[3]}, count {words[4]}" if len(words) > 4 else "",
             "window": f"lock window sum {rest}", "cycle": "running", "done": "done"}
    return f"edge {cycle} ({at:.3f} us): {texts.get(kind, f'{kind} {rest}')}"


class Run:
    """The cold-start deck in one ngspice process, its record followed as it grows."""

    def __init__(self, folder, text):
        self.folder = Path(folder)
        spicerun.spiceinit(self.folder)
        (self.folder / f"{DECK}.sp").write_text(text)
        for stale in (EVENTS, f"{DECK}.raw"):
            (self.folder / stale).unlink(missing_ok=True)
        environment = os.environ | {"SPICE_USERINIT_DIR": str(self.folder), "PDK": "ihp-sg13g2",
                                    "OMP_NUM_THREADS": "1"}
        self.log = open(self.folder / f"{DECK}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", f"{DECK}.sp"], cwd=self.folder, env=environment,
                                        stdout=self.log, stderr=subprocess.STDOUT)
        self.read = 0
        self.usage = None
        self.status = None
        say(f"ngspice {self.process.pid} started in {self.folder}")

    def follow(self):
        """Print the record's new lines; True while ngspice runs."""
        path = self.folder / EVENTS
        if path.exists():
            with open(path) as record:
                record.seek(self.read)
                text = record.read()
            complete = text[:text.rfind("\n") + 1]
            self.read += len(complete)
            for line in complete.splitlines():
                if not line.startswith("freq_count") and (shown := describe(line)):
                    say(shown)
        if self.usage is None:
            pid, status, usage = os.wait4(self.process.pid, os.WNOHANG)
            if pid:
                self.status, self.usage = os.waitstatus_to_exitcode(status), usage
                self.process.returncode = self.status
                self.log.close()
        return self.usage is None

    def cpu_minutes(self):
        return (self.usage.ru_utime + self.usage.ru_stime) / 60

    def check(self):
        text = (self.folder / f"{DECK}.log").read_text(errors="replace")
        found = spicerun.ERROR.search(text)
        if self.status or found:
            where = found.group(0).strip() if found else f"exit {self.status}"
            raise spicerun.SimulationError(f"{self.folder}/{DECK}.sp failed: {where}; see {DECK}.log")
        if not (self.folder / f"{DECK}.raw").exists():
            raise spicerun.SimulationError(f"{self.folder}/{DECK}.sp wrote no raw file; see {DECK}.log")


def fit_model(folder, header, cells, vdd, results):
    """The model's blocks measured at this corner and its cold start through the logic's sequence."""
    try:
        blocks, _, _ = blockmeas.measure_blocks(Path(folder) / "blocks", header, cells, vdd, RATIO,
                                                 log=lambda line: say(f"model fit: {line}"))
        results["model"] = sequencer.cold_lock(blocks, RATIO)
    except Exception as error:
        results["error"] = error


@dataclass
class Waves:
    time: np.ndarray
    vctrl: np.ndarray
    vc1: np.ndarray
    clock: np.ndarray        # REF_CLK rising edges
    counts: np.ndarray       # CNT_CLK rising edges in each REF_CLK cycle
    en_rise: float
    lock_rise: float
    phase_errors: np.ndarray


def read_waves(folder, vdd):
    vectors = spicerun.read_raw(Path(folder) / f"{DECK}.raw")
    for name in PROBES:
        if f"v({name})" not in vectors:
            raise lockmeas.MeasurementError(f"the raw file has no v({name})")
    timeline = vectors["time"]
    edges = lambda name: lockmeas.rising_edges(timeline, vectors[f"v({name})"], vdd / 2)
    clock, counted = edges("ref_clk"), edges("cnt_clk")
    counts = np.diff(np.searchsorted(counted, clock)) if clock.size > 1 else np.array([], int)
    en, lock = edges("en"), edges("lock")
    reference, feedback = edges("xdut.ref"), edges("xdut.fb")
    errors = np.empty((0, 2))
    if reference.size and feedback.size:
        errors = np.column_stack(lockmeas.phase_errors(reference, feedback, PERIOD))
    return Waves(timeline, vectors["v(xdut.vctrl)"], vectors["v(xdut.xlpf.c1)"], clock, counts,
                 float(en[0]) if en.size else None, float(lock[0]) if lock.size else None, errors)


def trial_text(trials):
    return ", ".join(f"{code}: {count}" for code, count in trials) or "none"


def compare(events, model):
    """The transistor run's figures beside the model's, one row a figure."""
    release = events.first("preset", 0)
    lock = events.first("lock", 1)
    held = events.changes.get("band", [])
    rows = [("band held", held[-1][2] if held else "none", model.band),
            ("trials (code: count)", trial_text([(code, count) for _, _, code, count in events.trials]),
             trial_text([(trial.code, trial.count) for trial in model.trials])),
            ("trial ends (edge)", ", ".join(str(cycle) for cycle, *_ in events.trials),
             ", ".join(str(trial.cycle) for trial in model.trials)),
            ("PRESET released (edge)", release[0] if release else "none", model.release_cycle),
            ("lock windows (edge: sum)", ", ".join(f"{cycle}: {total}" for cycle, _, total in events.windows) or "none",
             ", ".join(f"{cycle}: {total}" for cycle, total in model.windows) or "none"),
            ("lock flag (edge)", lock[0] if lock else "none", model.lock_cycle or "none"),
            ("lock time from the enabling write (us)", f"{(lock[1] - events.write) * 1e6:.3f}" if lock else "none",
             f"{model.lock_time * 1e6:.3f}" if model.lock_time else "none")]
    width = max(len(name) for name, *_ in rows)
    say(f"{'':{width}}  transistors with the RTL | model")
    for name, run, fitted in rows:
        say(f"{name:{width}}  {run} | {fitted}")


def plot(path, events, waves, model):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    start = events.write
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7.0, 4.8), sharex=True, dpi=100)
    upper.plot((waves.time - start) * 1e6, waves.vctrl, lw=0.6, label="control node")
    upper.plot((waves.time - start) * 1e6, waves.vc1, lw=0.8, label="C1")
    upper.set_ylabel("V")
    upper.legend(loc="lower right", fontsize=7)

    # Count CNT_CLK edges over the last 32 reference cycles, the trial's own window
    if waves.counts.size >= TRIAL_CYCLES:
        sums = np.convolve(waves.counts, np.ones(TRIAL_CYCLES, int), mode="valid")
        ends = waves.clock[TRIAL_CYCLES:TRIAL_CYCLES + sums.size]
        lower.plot((ends - start) * 1e6, sums, lw=0.8, label="transistor run, sliding")
    lower.plot([(at - start) * 1e6 for _, at, _, _ in events.trials], [count for *_, count in events.trials], "o",
               ms=5, mfc="none", label="RTL trials")
    if model is not None:
        lower.plot([trial.cycle * PERIOD * 1e6 for trial in model.trials], [trial.count for trial in model.trials],
                   "x", ms=6, label="model trials")
    lower.axhline(8 * RATIO, color="grey", lw=0.6, ls="--")
    lower.set_ylabel("CNT_CLK edges / 32 cycles")
    lower.set_xlabel("time from the enabling write (us)")
    lower.legend(loc="upper right", fontsize=7)

    # Mark the release and the lock flag
    for name, value, style in (("preset", 0, ":"), ("lock", 1, "-")):
        found = events.first(name, value)
        if found:
            for axis in (upper, lower):
                axis.axvline((found[1] - start) * 1e6, color="black", lw=0.6, ls=style)
    upper.set_title(f"Cold start, typical, N = {RATIO}: transistors with the RTL in d_cosim", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    say(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_1v20_25c")
    parser.add_argument("--folder", default=str(spicerun.ROOT / "build/runs/cold_start"))
    parser.add_argument("--proof", action="store_true",
                        help=f"stop {PROOF_CYCLES} reference cycles after the enabling write, without the model")
    parser.add_argument("--plot", help="PNG of the control voltage and the frequency count")
    parser.add_argument("--no-model", action="store_true", help="leave out the model's fit and cold start")
    parser.add_argument("--rtl", default=str(spicerun.ROOT / "rtl"), help="folder of the logic's .sv files")
    args = parser.parse_args()
    os.environ["CORNER"] = args.corner
    corner, vdd, header = spicerun.context()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = spicerun.cells_netlist()
    limit = PROOF_CYCLES if args.proof else LIMIT_CYCLES
    stop = REFERENCE_START + (WRITE_EDGE + limit + HOLD_CYCLES + 3) * PERIOD
    say(f"corner {corner}, N = {RATIO}, {spicerun.source(cells)} as transistors, logic from {args.rtl} in Icarus; "
        f"at most {limit} reference cycles after the enabling write")

    # Start the deck, and fit the model beside it
    compile_logic(folder, limit, args.rtl)
    started = time.perf_counter()
    run = Run(folder, deck(header, cells, vdd, stop))
    results = {}
    fitting = None
    if not (args.proof or args.no_model):
        fitting = threading.Thread(target=fit_model, args=(folder, header, cells, vdd, results))
        fitting.start()
    try:
        while run.follow():
            time.sleep(POLL_SECONDS)
    except BaseException:
        run.process.kill()
        raise
    run.follow()
    if fitting:
        fitting.join()
    run.check()
    say(f"ngspice took {run.cpu_minutes():.2f} CPU-min, {(time.perf_counter() - started) / 60:.2f} min")

    # Read the record and the waves
    events = read_events(folder / EVENTS)
    if events.write is None:
        raise lockmeas.MeasurementError("the logic never took the enabling write")
    waves = read_waves(folder, vdd)
    simulated = waves.time[-1]
    print(f"simulated_us = {simulated * 1e6:.4f}")
    print(f"simulator_cpu_minutes = {run.cpu_minutes():.2f}")
    print(f"cpu_minutes_per_us = {run.cpu_minutes() / (simulated * 1e6):.2f}")
    print(f"write_us = {events.write * 1e6:.4f}")
    if waves.en_rise is None:
        raise lockmeas.MeasurementError("EN never rose")
    print(f"en_rise_us = {waves.en_rise * 1e6:.4f}")
    after = waves.counts[waves.clock[:-1] > waves.en_rise]
    say(f"CNT_CLK edges in the last 8 reference cycles: {' '.join(str(count) for count in after[-8:])}")

    if args.proof:
        if events.done is None or events.done[0] != limit + 1:
            raise lockmeas.MeasurementError(f"the run ended without the wrapper's done at edge {limit + 1}")
        if not after[-8:].any():
            raise lockmeas.MeasurementError("the ring gave no CNT_CLK edge after EN")
        say(f"d_cosim proof passed: stopped at {simulated * 1e6:.4f} us by the logic's done")
        return 0

    # Figures of the transistor run
    held = events.changes.get("band", [])
    release, lock, fail = events.first("preset", 0), events.first("lock", 1), events.first("search_fail", 1)
    print(f"band = {held[-1][2] if held else 'none'}")
    for cycle, at, code, count in events.trials:
        print(f"trial = {code} {count} (edge {cycle})")
    if release:
        print(f"release_cycle = {release[0]}")
    if fail:
        say(f"search_fail rose at edge {fail[0]}")
    if lock:
        print(f"lock_cycle = {lock[0]}")
        print(f"lock_time_us = {(lock[1] - events.write) * 1e6:.3f}")
        print(f"lock_pin_rise_us = {waves.lock_rise * 1e6:.4f}")
        print(f"lock_pin_from_en_us = {(waves.lock_rise - waves.en_rise) * 1e6:.3f}")
        last = waves.phase_errors[waves.phase_errors[:, 0] > lock[1] - TRIAL_CYCLES * PERIOD]
        if last.size:
            print(f"phase_error_last_cycles_ps = {last[:, 1].min() * 1e12:.1f} to {last[:, 1].max() * 1e12:.1f}")
        tail = waves.time > lock[1] - 2 * sequencer.WINDOW_CYCLES * PERIOD
        print(f"vctrl_at_lock_v = {np.mean(waves.vctrl[tail]):.4f}")
    else:
        say(f"no lock flag {limit} reference cycles after the enabling write")

    # The model at the same corner and ratio
    model = results.get("model")
    if "error" in results:
        say(f"model fit failed: {results['error']}")
    if model is not None:
        compare(events, model)
    if args.plot:
        plot(args.plot, events, waves, model)
    total = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
             + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime) / 60
    print(f"model_fit_cpu_minutes = {total - run.cpu_minutes():.2f}")
    print(f"run_minutes = {(time.perf_counter() - started) / 60:.2f}")
    return 0 if lock and (model is not None or args.no_model) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, lockmeas.MeasurementError, ValueError) as error:
        print(f"cold start: {error}", file=sys.stderr)
        sys.exit(1)
