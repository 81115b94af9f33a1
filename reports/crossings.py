#!/usr/bin/env python3
"""Block benches at the crossings"""

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from benches import spicerun

ROOT = spicerun.ROOT
RUNS = ROOT / "build/runs/crossings"
DOC = ROOT / "doc/crossings.md"
RECORD = ROOT / "doc/crossings.json"
ABOUT = ("Written by reports/crossings.py (make crossings), which also writes doc/crossings.md from it. "
         "Do not edit it by hand.")
NOT_RECORDED = "commit not recorded"
PROCESSES = 2
QUIET_POLL_SECONDS = 30

# Figures behind the blocks' own limits
BIAS_WAIT_US = 0.32
KVCO_OVER_F_MAX = 1.1
BAND_OVERLAP_PCT = 3.0


class JudgeError(ValueError):
    pass


@dataclass
class Limit:
    figure: str
    low: float | None
    high: float | None
    basis: str
    stretch: bool = False

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.figure} from {self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"{self.figure} at least {self.low:g}"
        return f"{self.figure} at most {self.high:g}"


@dataclass
class Check:
    limit: Limit
    value: float | None
    passed: bool
    note: str = ""


@dataclass
class Block:
    name: str
    title: str
    cells: tuple
    command: list
    columns: list
    limits: list
    derive: object = None
    detail: object = None
    late: bool = False
    processes: int = 1
    about: str = ""


@dataclass
class Case:
    block: str
    crossing: str
    record: dict | None
    checks: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    stale: list = field(default_factory=list)

    @property
    def verdict(self):
        if self.record is None:
            return "missing"
        if self.problems or any(not check.passed and not check.limit.stretch for check in self.checks):
            return "fail"
        return "stale" if self.stale else "pass"


def figure_value(figures, name):
    """A figure that must be there and finite."""
    if name not in figures:
        raise JudgeError(f"{name} is missing")
    value = float(figures[name])
    if not math.isfinite(value):
        raise JudgeError(f"{name} is not finite")
    return value


def refbuf_figures(figures):
    """Slower edge of each output, and the larger move of the detector's edge under the doubled logic load."""
    return {"ref_edge_ps": max(figure_value(figures, "ref_rise_ps"), figure_value(figures, "ref_fall_ps")),
            "clk_edge_ps": max(figure_value(figures, "clk_rise_ps"), figure_value(figures, "clk_fall_ps")),
            "ref_shift_ps": max(abs(figure_value(figures, "ref_rise_shift_ps")),
                                abs(figure_value(figures, "ref_fall_shift_ps")))}


def worst_signed(figures, pattern):
    """The value of largest magnitude among the figures whose names match, with its sign."""
    values = [float(value) for name, value in figures.items() if re.fullmatch(pattern, name)]
    if not values:
        raise JudgeError(f"no figure matches {pattern}")
    if not all(math.isfinite(value) for value in values):
        raise JudgeError(f"a figure matching {pattern} is not finite")
    return max(values, key=abs)


def worst_setting(figures):
    """The pump setting (code and control level) with the largest |zero offset| plus half its dead zone."""
    settings = {}
    for name, value in figures.items():
        match = re.fullmatch(r"zero_offset_ps_(code\d\d_\w+)", name)
        if match:
            settings[match.group(1)] = abs(value) + figure_value(figures, f"dead_zone_ps_{match.group(1)}") / 2
    if not settings:
        raise JudgeError("no zero_offset_ps figure")
    return max(settings, key=settings.get)


def pfdcp_figures(figures):
    return {"zero_worst_ps": worst_signed(figures, r"zero_offset_ps_code\d\d_\w+"),
            "dead_zone_worst_ps": worst_signed(figures, r"dead_zone_ps_code\d\d_\w+")}


def lpf_figures(figures):
    return {"rc1_us": figure_value(figures, "r_kohm") * 1e3 * figure_value(figures, "c1_pf") * 1e-12 * 1e6}


DIVIDER_RATIO = re.compile(r"div_ratio_c([01]{2})_f(\d+(?:\.\d+)?)")


def divider_figures(figures):
    """Top input frequency of the deck, the delay there, and how many ratios it timed."""
    runs = [(match.group(1), float(match.group(2))) for match in map(DIVIDER_RATIO.fullmatch, figures) if match]
    if not runs:
        raise JudgeError("no div_ratio figure")
    top = max(frequency for _, frequency in runs)
    delays = [figure_value(figures, f"div_delay_ps_c{code}_f{frequency:g}")
              for code, frequency in runs if frequency == top]
    counts = [figure_value(figures, f"div_cnt_ratio_c{code}_f{frequency:g}") for code, frequency in runs]
    return {"top_mhz": top, "top_delay_ps": max(delays), "ratios_timed": float(len(runs)),
            "count_clocks_timed": float(len(counts))}


def bias_figures(figures):
    current = figure_value(figures, "iout_ua")
    if current <= 0:
        raise JudgeError(f"iout_ua is {current:g}, so the bias has not started")
    return {"ramp_mismatch_pct": 100 * abs(figure_value(figures, "iout_ramp_ua") / current - 1),
            "off_pct": 100 * figure_value(figures, "iout_off_na") * 1e-3 / current}


RUNDECK = [sys.executable, "-m", "benches.rundeck"]
RING_COVERAGE = "ring_top_mhz"

BLOCKS = {block.name: block for block in [
    Block("refbuf", "Reference buffer", ("refbuf", "pfd"), [*RUNDECK, "benches/refbuf_check.sp"],
          [("ref_rise_delay_ps", "REF delay (ps)", ".0f"), ("ref_edge_ps", "REF edge (ps)", ".0f"),
           ("clk_edge_ps", "REF_CLK edge (ps)", ".0f"), ("ref_shift_ps", "REF shift (ps)", ".2f"),
           ("cin_ff", "input (fF)", ".1f"), ("power_uw", "power (uW)", ".1f")],
          [Limit("ref_edge_ps", None, 100, "Slower REF edge, 10 to 90 %. The buffer must not slow the "
                                           "reference's own 100 ps edges."),
           Limit("clk_edge_ps", None, 100, "Slower REF_CLK edge, held the same way for the logic's clock."),
           Limit("ref_shift_ps", None, 1, "Move of the REF edges when the logic's load on REF_CLK is doubled. "
                                          "REF has its own driver, so the detector's edge must stay put."),
           Limit("cin_ff", None, 50, "Input capacitance, within the block's budget, which keeps the 50 ohm "
                                     "source's edge.")],
          refbuf_figures),
    Block("pfdcp", "Detector and pump", ("refbuf", "div", "pfd", "slipdet", "cp", "bias"),
          [sys.executable, "-m", "benches.pfdcp_bench"],
          [("spe_ps", "static phase error (ps)", ".1f"), ("zero_worst_ps", "worst zero offset (ps)", ".1f"),
           ("dead_zone_worst_ps", "worst dead zone (ps)", ".1f")],
          [Limit("spe_ps", None, 120, "The specification's static_phase_error row."),
           Limit("spe_ps", None, 60, "The specification's stretch row, printed only.", stretch=True)],
          pfdcp_figures, lambda figures: f"worst setting {worst_setting(figures)}"),
    Block("lpf", "Loop filter", ("lpf",), [*RUNDECK, "benches/lpf_check.sp"],
          [("preset_error_mv", "preset error (mV)", ".1f"), ("r_kohm", "R (kohm)", ".2f"),
           ("c1_pf", "C1 (pF)", ".2f"), ("rc1_us", "R C1 (us)", ".3f")],
          [Limit("preset_error_mv", -27, 27, "A preset error moves the frequency that the band search reads "
                                             f"by up to {KVCO_OVER_F_MAX:g} per volt of the ring's Kvco/f, "
                                             f"which must stay inside the {BAND_OVERLAP_PCT:g} % band overlap."),
           Limit("r_kohm", 10.8, 16.2, "13.5 k within 20 %. The kit's corners move rppd by 10 %, so more is a "
                                       "broken leg or switch."),
           Limit("c1_pf", 25.6, 38.4, "32 pF within 20 %, on the same grounds.")],
          lpf_figures),
    Block("div", "Divider", ("div", "pfd"), [*RUNDECK, "benches/div_check.sp"],
          [("top_mhz", "top input (MHz)", ".0f"), (RING_COVERAGE, "ring's top (MHz)", ".0f"),
           ("top_delay_ps", "delay at top (ps)", ".0f"), ("div_power_uw_f500", "power at 500 MHz (uW)", ".1f"),
           ("div_ratio_errors", "deck errors", ".0f")],
          [Limit("div_ratio_errors", None, 0, "The deck's own count of ratios off N or VCO/4 by 0.01, of "
                                              "uneven periods and of a delay spread over 2 ps."),
           Limit("ratios_timed", 9, 9, "Ratio figures printed: every code at 300 MHz and at the top, and "
                                       "N = 10 at 500 MHz."),
           Limit("count_clocks_timed", 9, 9, "CNT_CLK figures printed, one beside each ratio.")],
          divider_figures,
          about="The deck runs its top case at 1.4 GHz. A crossing at which the oscillator bench's f_high_mhz "
                "lies above the deck's top frequency fails, because the divider has not been run at the ring's "
                "top there. So does a crossing with no passing oscillator run."),
    Block("bias", "Bias", ("bias", "cp"), [*RUNDECK, "benches/bias_check.sp"],
          [("iout_ua", "current (uA)", ".3f"), ("iout_r_mv", "Icp R (mV)", ".1f"),
           ("settle_en_us", "settled from EN (us)", ".3f"), ("startup_ramp_us", "start from ramp (us)", ".3f"),
           ("sink_spread_pct", "compliance spread (%)", ".2f")],
          [Limit("settle_en_us", None, BIAS_WAIT_US, "The sequencer gives the bias 16 reference cycles "
                                                     "before the band search."),
           Limit("ramp_mismatch_pct", None, 1, "Difference between the copy started by the supply ramp and the "
                                               "one started by EN. Both must leave the zero-current state."),
           Limit("off_pct", None, 1, "Current with EN low, in percent of the current with EN high.")],
          bias_figures),
    Block("vco", "Oscillator", ("vco", "div", "outbuf", "monfilt"), [sys.executable, "-m", "benches.vco_bench"],
          [("f_low_mhz", "f_low (MHz)", ".0f"), ("f_high_mhz", "f_high (MHz)", ".0f"),
           ("overlap_min_pct", "overlap (%)", ".1f"), ("kvco_spread_pct", "Kvco/f spread (%)", ".1f")],
          [Limit("f_low_mhz", None, 400, "The specification's f_low row."),
           Limit("f_high_mhz", 600, None, "The specification's f_high row."),
           Limit("overlap_min_pct", 3, None, "The specification's band_overlap row.")],
          late=True, processes=1),
    Block("buffer", "Output buffer", ("vco", "div", "outbuf", "monfilt"), [sys.executable, "-m", "benches.buffer_bench"],
          [("band", "band", ".0f"), ("vctrl_v", "control (V)", ".3f"), ("fout_mhz", "output (MHz)", ".2f"),
           ("ring_duty_pct", "ring duty (%)", ".2f"), ("duty_pct", "duty (%)", ".2f")],
          [Limit("duty_pct", 47, 53, "The specification's duty_cycle row.")],
          late=True),
    Block("monitor", "Duty-cycle monitor", ("refbuf", "outbuf", "strongarm", "monfilt", "monitor"),
          [sys.executable, "-m", "benches.monitor_bench"],
          [("clk_out_duty_pct", "CLK_OUT at 50 % (%)", ".2f"), ("edge_offset_pts", "edge offset (points)", ".3f"),
           ("trip_low_pct", "low trip (%)", ".3f"), ("trip_high_pct", "high trip (%)", ".3f"),
           ("resolution_pts", "resolution (points)", ".3f"), ("monitor_power_uw", "power (uW)", ".1f"),
           ("trip_error_pts", "trip error (points)", ".3f")],
          [Limit("trip_error_pts", None, 1, "The specification's monitor_trip row.")]),
]}


def file_version(path):
    """Modification time (UTC) and content digest of one netlist file."""
    path = Path(path)
    if not path.exists():
        return {"mtime": None, "sha": None}
    stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")
    return {"mtime": stamp, "sha": hashlib.sha256(path.read_bytes()).hexdigest()[:12]}


def bench_files(command):
    """The files a bench command runs: the module after -m and every file among its arguments."""
    words = command[1:]
    return [word.replace(".", "/") + ".py" if index and words[index - 1] == "-m" else word
            for index, word in enumerate(words) if (index and words[index - 1] == "-m") or (ROOT / word).is_file()]


def versions(block):
    """Versions of the block's netlists and of its bench's own files."""
    paths = [f"analog/{cell}.spice" for cell in block.cells]
    paths += bench_files(block.command)
    return {path: file_version(ROOT / path) for path in paths}


def git(*words):
    try:
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return None
    return done.stdout if done.returncode == 0 else None


def provenance(paths):
    """The checked-out commit, and which of the paths differ from it (None where git cannot tell)."""
    commit = git("rev-parse", "--short", "HEAD")
    if commit is None:
        return NOT_RECORDED, None

    # Compare blob hashes, which reads the tree without touching the index
    committed = {}
    for line in (git("ls-tree", "HEAD", "--", *paths) or "").splitlines():
        meta, path = line.split("\t", 1)
        committed[path] = meta.split()[2]
    present = [path for path in paths if (ROOT / path).is_file()]
    hashes = (git("hash-object", "--", *present) or "").split() if present else []
    if len(hashes) != len(present):
        return commit.strip(), None
    here = dict(zip(present, hashes))
    return commit.strip(), [path for path in paths if committed.get(path) != here.get(path)]


def quiet_for(block):
    """Seconds since any of the block's netlist files last changed."""
    stamps = [(ROOT / f"analog/{cell}.spice").stat().st_mtime for cell in block.cells]
    return time.time() - max(stamps)


def case_folder(block, crossing):
    return RUNS / block / crossing


def load(block, crossing):
    path = case_folder(block, crossing) / "result.json"
    if not path.exists():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        return {"exit": None, "figures": {}, "error": f"result.json unreadable: {error}", "versions": {}}


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_record(path=None):
    """The record of every case's result, empty where there is none yet."""
    path = Path(path or RECORD)
    if not path.exists():
        print(f"crossings: {shown(path)} is not there, so every case starts missing", flush=True)
        return {"about": ABOUT, "cases": {}}

    # Stop on a damaged record rather than write a page without its results
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SystemExit(f"crossings: {shown(path)} cannot be read ({error}); restore it from git and rerun")
    if not isinstance(record, dict) or not isinstance(record.get("cases"), dict):
        raise SystemExit(f"crossings: {shown(path)} holds no cases; restore it from git and rerun")
    return record


def stored(record, block, crossing):
    cases = record["cases"].get(block)
    return cases.get(crossing) if isinstance(cases, dict) else None


def enter(record, block, crossing, result):
    """Put one run's result in the record, in place of the case's earlier result."""
    record["cases"].setdefault(block, {})[crossing] = result


def ring_figures(record, block, crossing):
    """The oscillator's figures at a crossing, for the divider's coverage, when that run passed."""
    if block.name != "div":
        return None
    ring = stored(record, "vco", crossing)
    if not isinstance(ring, dict) or ring.get("exit") != 0:
        return None
    return ring.get("figures") or ring.get("judged") or {}


def judge(block, record, ring=None):
    """Checks and problems of one stored result, ring being the oscillator's figures at the same crossing."""
    if record is not None and not isinstance(record, dict):
        case = Case(block.name, "", {})
        case.problems.append("the stored result cannot be read")
        return case
    case = Case(block.name, record.get("crossing", "") if record else "", record)
    if record is None:
        return case
    if record.get("exit") != 0:
        case.problems.append(f"the run failed (exit {record.get('exit')}): {record.get('error') or 'no message'}")
    for path, files in record.get("changed", {}).items():
        case.problems.append(f"{path} changed during the run ({files})")

    # Keep the verdict of a result that holds only its printed figures, since the limits need the rest
    raw = record.get("figures")
    if raw is None:
        figures = dict(record.get("judged", {}))
        if record.get("verdict") not in ("pass", "stale", "fail"):
            case.problems.append("the stored result has neither figures nor a verdict")
        elif record["verdict"] == "fail":
            case.problems += record.get("reasons") or ["it failed when it was run"]
    else:
        figures = dict(raw)
        if block.derive and record.get("exit") == 0:
            try:
                figures |= block.derive(figures)
            except JudgeError as error:
                case.problems.append(f"the figures cannot be read: {error}")
    if block.name == "div" and ring is not None and "f_high_mhz" in ring:
        figures[RING_COVERAGE] = ring["f_high_mhz"]
    record["judged"] = figures
    for limit in block.limits if raw is not None else []:
        value = figures.get(limit.figure)
        if value is None or not math.isfinite(value):
            case.checks.append(Check(limit, None, False, f"{limit.figure} is missing"))
            continue
        passed = (limit.low is None or value >= limit.low) and (limit.high is None or value <= limit.high)
        note = ""
        if not passed and block.detail:
            try:
                note = block.detail(figures)
            except JudgeError as error:
                note = str(error)
        case.checks.append(Check(limit, value, passed, note))

    # Judge the divider's top frequency against the ring's measured top
    if block.name == "div" and RING_COVERAGE not in figures:
        case.problems.append("the ring's top is not measured here (no passing oscillator run), so the divider's "
                             "top frequency cannot be judged")
    elif block.name == "div" and "top_mhz" in figures:
        if figures[RING_COVERAGE] > figures["top_mhz"]:
            case.problems.append(f"the deck runs the divider up to {figures['top_mhz']:.0f} MHz, but the ring "
                                 f"reaches {figures[RING_COVERAGE]:.0f} MHz here (oscillator bench)")
    return case


def stale(record):
    """Netlist and bench files that have changed since the run."""
    return [path for path, version in record.get("versions", {}).items()
            if file_version(ROOT / path)["sha"] != version.get("sha")]


def failures(case):
    """Why a case does not pass, stale files aside."""
    if case.record is None:
        return ["no result in the record"]
    return case.problems + [
        check.note if check.value is None else
        f"{check.limit.figure} = {number(check.value, '.4g')} against {check.limit.text().split(' ', 1)[1]}"
        + (f" ({check.note})" if check.note else "")
        for check in case.checks if not check.passed and not check.limit.stretch]


def reasons(case):
    return failures(case) + [f"{path} has changed since the run" for path in case.stale]


def judge_all(record):
    """Every case on the page, judged from the record alone."""
    cases = {}
    for block in BLOCKS.values():
        for crossing in spicerun.CROSSINGS:
            result = stored(record, block.name, crossing)
            if isinstance(result, dict):
                result["crossing"] = crossing
            case = judge(block, result, ring_figures(record, block, crossing))
            case.crossing = crossing
            if case.record:
                case.stale = stale(case.record)
            cases[(block.name, crossing)] = case
    return cases


def save(record, path=None, doc=None):
    """Judge every case, then write the record and the page from it."""
    cases = judge_all(record)
    for case in cases.values():
        if case.record:
            case.record["verdict"] = case.verdict
            case.record["reasons"] = failures(case)

    # Keep only the cases on the page, in the page's order
    kept = {block: {crossing: stored(record, block, crossing) for crossing in spicerun.CROSSINGS
                    if stored(record, block, crossing) is not None} for block in BLOCKS}
    dropped = [f"{block} at {crossing}" for block, results in record["cases"].items()
               for crossing in (results if isinstance(results, dict) else ["every crossing"])
               if not isinstance(results, dict) or crossing not in kept.get(block, {})]
    if dropped:
        print(f"crossings: dropped from the record, not on the page: {', '.join(dropped)}", flush=True)
    record["cases"] = {block: results for block, results in kept.items() if results}

    # Leave out the judged figures wherever the printed ones are kept, since judge() derives them again
    def lean(result):
        if isinstance(result, dict) and result.get("figures") is not None:
            return {key: value for key, value in result.items() if key != "judged"}
        return result

    cases_out = {block: {crossing: lean(result) for crossing, result in results.items()}
                 for block, results in record["cases"].items()}
    Path(path or RECORD).write_text(json.dumps({"about": ABOUT, "cases": cases_out}, indent=1) + "\n")
    write_doc(cases, doc or DOC)
    return cases


@dataclass
class Job:
    block: Block
    crossing: str
    process: subprocess.Popen | None = None
    started: float = 0.0
    before: dict | None = None
    commit: str = NOT_RECORDED
    uncommitted: list | None = None


def start(job):
    folder = case_folder(job.block.name, job.crossing)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = [*job.block.command, "--corner", job.crossing, "--folder", str(folder / "run")]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"OMP_NUM_THREADS": "1", "PYTHONUNBUFFERED": "1"}
    job.before = versions(job.block)
    job.commit, job.uncommitted = provenance(list(job.before))
    if job.commit == NOT_RECORDED:
        print(f"crossings: git gives no commit here, so {job.block.name} at {job.crossing} is stored without one",
              flush=True)
    job.started = time.perf_counter()
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        # Start a session of its own, so that a stop takes the bench's ngspice runs with it
        job.process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=out, stderr=err,
                                       start_new_session=True)
    print(f"crossings: {job.block.name} at {job.crossing} started on {job.commit} (pid {job.process.pid})",
          flush=True)


def finish(job, status, usage):
    """Store one ended run's exit, figures, CPU time, commit and file versions."""
    job.process.returncode = os.waitstatus_to_exitcode(status)
    folder = case_folder(job.block.name, job.crossing)
    stdout = (folder / "stdout.txt").read_text(errors="replace")
    stderr = (folder / "stderr.txt").read_text(errors="replace")
    after = versions(job.block)
    changed = {path: f"{job.before[path]['mtime']} to {after[path]['mtime']}" for path in after
               if after[path]["sha"] != job.before[path]["sha"]}
    lines = [line.strip() for line in stderr.splitlines() if line.strip()]
    record = {"block": job.block.name, "crossing": job.crossing, "commit": job.commit,
              "uncommitted": job.uncommitted, "exit": job.process.returncode,
              "figures": spicerun.measures(stdout), "error": lines[-1] if lines else "",
              "cpu_minutes": round((usage.ru_utime + usage.ru_stime) / 60, 3),
              "wall_minutes": round((time.perf_counter() - job.started) / 60, 3),
              "finished": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "versions": job.before, "changed": changed}
    (folder / "result.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"crossings: {job.block.name} at {job.crossing} ended "
          f"(exit {record['exit']}, {record['cpu_minutes']:.2f} CPU-min)", flush=True)


def run_all(jobs, processes, quiet_minutes, done=None):
    """Run the jobs in order, never more ngspice processes at once than allowed; done(job) follows each."""
    pending, running = list(jobs), {}
    try:
        while pending or running:
            job = pending[0] if pending else None
            busy = sum(item.block.processes for item in running.values())
            if job and busy + min(job.block.processes, processes) <= processes:
                waited = quiet_for(job.block) if job.block.late else math.inf
                if waited >= quiet_minutes * 60:
                    start(pending.pop(0))
                    running[job.process.pid] = job
                    continue
                if not running:
                    # Wait for the oscillator's netlist to stand still
                    print(f"crossings: {job.block.name} waits, its netlist changed {waited / 60:.1f} min ago",
                          flush=True)
                    time.sleep(QUIET_POLL_SECONDS)
                    continue
            pid, status, usage = os.wait4(-1, 0)
            if pid in running:
                ended = running.pop(pid)
                finish(ended, status, usage)
                if done:
                    done(ended)
    finally:
        for job in running.values():
            os.killpg(job.process.pid, signal.SIGTERM)
            job.process.wait()


def number(value, form):
    return "-" if value is None else format(value, form)


def commit_text(result):
    if result is None:
        return "-"
    commit = result.get("commit")
    if not commit or commit == NOT_RECORDED:
        return "not recorded"
    return f"`{commit}`" + (" + edits" if result.get("uncommitted") else "")


def grouped(cases):
    """Cases of one block with the same verdict and reasons, as (block, crossings, verdict, reasons)."""
    groups = {}
    for case in cases:
        key = (case.block, case.verdict, tuple(reasons(case)))
        groups.setdefault(key, []).append(case.crossing)
    return [(block, crossings, verdict, list(found)) for (block, verdict, found), crossings in groups.items()]


def where(crossings):
    return "every crossing" if len(crossings) == len(spicerun.CROSSINGS) else ", ".join(crossings)


def write_doc(cases, path=None):
    """doc/crossings.md from the judged cases."""
    lines = ["# Crossings", "",
             "The specification's three corners pair slow devices with hot, low supply and worst-case",
             "passives, and fast devices with cold, high supply and best-case passives. The crossings below",
             "are other combinations that its ranges allow. Each block's shortest bench is run once at each",
             "of them, outside CI, every figure from the schematic, with the detector, pump and ring from",
             "their extraction (`make layout`) in the blocks whose benches hold them.", "",
             "| crossing | process | supply (V) | temperature (C) | rppd | cap_cmim |",
             "|---|---|---|---|---|---|"]
    for crossing, corner in spicerun.CROSSINGS.items():
        lines.append(f"| {crossing} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} | "
                     f"{corner['res']} | {corner['cap']} |")
    lines += ["", "## Running", "",
              "This page and its record `doc/crossings.json` are written by `make crossings`",
              "(`reports/crossings.py`), and neither is edited by hand. The record holds each case's",
              "result: the commit it ran on, its figures, CPU time and verdict, and the digests of the",
              "netlists and bench files it read. The page is written from the record alone, so it stands",
              "on a fresh checkout without `build/runs/`.", "",
              "You run every block at every crossing with `make crossings`. After a change you rerun one",
              "block or one crossing, for example `make crossings BLOCKS=div CROSSINGS=ff_1v14_125c`. Only",
              "the cases that ran are replaced, and every other result keeps its figures and its commit.",
              "The target passes only when every case on the page passes, whichever cases you ran.", "",
              "The commit column gives `git rev-parse --short HEAD` at the start of each run, with \"+ edits\"",
              "where some of the block's netlists or bench files differed from that commit. A run that fails",
              "or cannot be read is a failing case. A case with no result reads \"missing\" and fails. A case",
              "whose netlists or bench files have changed since its run reads \"stale\" and does not pass",
              "until you rerun it."]
    if any(case.record and case.record.get("figures") is None for case in cases.values()):
        lines += ["", "Some results were taken over from an earlier form of this page, which kept the printed",
                  "figures, CPU time, verdict and file times, but no commit, digest or unrounded figure. They",
                  "keep that page's verdict, and the record's note on each gives how its commit and digests",
                  "were found."]
    lines += ["", "Where a row of the specification applies at every corner, the crossing is held to it. The other",
              "blocks are held to their own function, taken from the figures that their decks print."]

    total = 0.0
    for block in BLOCKS.values():
        lines += ["", f"## {block.title}", "",
                  f"Bench: `{' '.join(['python', *block.command[1:]])} --corner CROSSING`.", ""]
        if block.about:
            lines += [block.about, ""]
        lines += ["| limit | reason |", "|---|---|"]
        lines += [f"| {limit.text()}{' (stretch, not gating)' if limit.stretch else ''} | {limit.basis} |"
                  for limit in block.limits]
        lines += ["", "| crossing | " + " | ".join(header for _, header, _ in block.columns)
                  + " | CPU-min | commit | verdict |", "|---" * (len(block.columns) + 4) + "|"]
        used = {}
        for crossing in spicerun.CROSSINGS:
            case = cases[(block.name, crossing)]
            record = case.record
            figures = (record or {}).get("judged", {})
            cpu = (record or {}).get("cpu_minutes")
            total += cpu or 0.0
            cells = [number(figures.get(name), form) for name, _, form in block.columns]
            lines.append(f"| {crossing} | " + " | ".join(cells) + f" | {number(cpu, '.2f')} | "
                         f"{commit_text(record)} | {case.verdict} |")
            for netlist, version in (record or {}).get("versions", {}).items():
                digests = used.setdefault(netlist, {})
                stamp = version.get("mtime") or "no time"
                digest = version.get("sha") or "no digest"
                digests[digest] = min(digests.get(digest, stamp), stamp)
        if used:
            lines += ["", "Files as run, by digest and modification time: " + ", ".join(
                f"`{netlist}` " + " and ".join(f"{digest} of {stamp}" for digest, stamp
                                               in sorted(digests.items(), key=lambda item: item[1]))
                for netlist, digests in used.items()) + "."]

    failing = [case for case in cases.values() if case.verdict != "pass"]
    stretch = [(case, check) for case in cases.values() if case.verdict != "fail" for check in case.checks
               if check.limit.stretch and not check.passed and check.value is not None]
    lines += ["", "## Cases that do not pass", ""]
    if not failing:
        lines.append("Every block passes at every crossing.")
    for block, crossings, verdict, found in grouped(failing):
        lines.append(f"- {BLOCKS[block].title} at {where(crossings)}, {verdict}: {'; '.join(found)}.")
    if stretch:
        lines += ["", "Stretch rows missed where the row itself is met (printed, not gating):", ""]
        lines += [f"- {BLOCKS[case.block].title} at {case.crossing}: {check.limit.figure} = {check.value:.4g} "
                  f"against {check.limit.text().split(' ', 1)[1]}" + (f" ({check.note})" if check.note else "") + "."
                  for case, check in stretch]
    lines += ["", f"The results on this page took {total:.1f} CPU-min in all."]
    Path(path or DOC).write_text("\n".join(lines) + "\n")


def selection(text, known, what):
    if not text:
        return list(known)
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SystemExit(f"crossings: unknown {what} {', '.join(unknown)} (known: {', '.join(known)})")
    return [name for name in known if name in names]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", help="comma-separated blocks to run (default: every block)")
    parser.add_argument("--crossings", help="comma-separated crossings to run (default: every crossing)")
    parser.add_argument("--processes", type=int, default=PROCESSES, help="ngspice processes at once")
    parser.add_argument("--quiet-minutes", type=float, default=0,
                        help="start the oscillator and buffer only once their netlists have stood this long")
    parser.add_argument("--no-run", action="store_true",
                        help="only write doc/crossings.md and its record from the results already recorded")
    args = parser.parse_args()
    blocks = selection(args.blocks, BLOCKS, "block")
    crossings = selection(args.crossings, spicerun.CROSSINGS, "crossing")
    record = read_record()

    # Record each run as it ends, so that a stopped invocation keeps the cases it finished
    def keep(job):
        result = load(job.block.name, job.crossing)
        if result is None:
            result = {"exit": None, "figures": {}, "error": "the run left no result.json", "versions": {}}
        result |= {"block": job.block.name, "crossing": job.crossing}
        result.setdefault("commit", job.commit)
        result.setdefault("uncommitted", job.uncommitted)
        enter(record, job.block.name, job.crossing, result)
        case = save(record)[(job.block.name, job.crossing)]
        print(f"crossings: {job.block.name} at {job.crossing} {case.verdict}", flush=True)

    # Run the early blocks first, the oscillator and buffer last
    if not args.no_run:
        if not shutil.which("ngspice"):
            print("crossings: ngspice is not on PATH", file=sys.stderr)
            return 1
        jobs = [Job(BLOCKS[name], crossing) for late in (False, True) for name in blocks
                if BLOCKS[name].late == late for crossing in crossings]
        print(f"crossings: {len(jobs)} runs, at most {args.processes} ngspice processes at once", flush=True)
        run_all(jobs, args.processes, args.quiet_minutes, keep)

    # Judge every case on the page, not only the ones that ran
    cases = save(record)
    print(f"crossings: wrote {shown(RECORD)} and {shown(DOC)}", flush=True)
    failing = [case for case in cases.values() if case.verdict != "pass"]
    for block, names, verdict, found in grouped(failing):
        print(f"crossings: {block} at {where(names)}: {verdict}, {'; '.join(found)}", flush=True)
    for block in BLOCKS:
        missing = [case.crossing for case in failing if case.block == block and case.verdict == "missing"]
        if missing:
            print(f"crossings: run the missing ones with make crossings BLOCKS={block} "
                  f"CROSSINGS={','.join(missing)}", flush=True)
    print(f"crossings: {len(cases) - len(failing)} of {len(cases)} cases on the page pass", flush=True)
    return 1 if failing else 0


if __name__ == "__main__":
    sys.exit(main())
