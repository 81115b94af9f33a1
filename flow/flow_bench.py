"""Flow bench for the control logic"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "dobrix_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
STEPS = ("synth", "floorplan", "place", "cts", "grt", "route", "finish")
# A match with a warning (ambiguous nets) counts as a match
LVS_GOOD = {"1", "match", "W", "warning"}


class BenchError(Exception):
    pass


def say(text):
    print(text, flush=True)


# Report parsers

def parse_slack(text):
    """Worst setup and hold slack in ns over the corners, from the final report's figures file."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("slack"):
            continue
        match = re.fullmatch(r"slack (\w+) (max|min) (-?\d+(?:\.\d+)?) ns (\d+) violating at (\S+)", line.strip())
        if match is None:
            raise BenchError(f"unreadable slack line: {line!r}")
        corner, side, slack = match.group(1), match.group(2), float(match.group(3))
        if (corner, side) in found:
            raise BenchError(f"slack of {corner} {side} given twice")
        found[corner, side] = slack
    missing = [f"{corner} {side}" for corner in CORNERS for side in ("max", "min") if (corner, side) not in found]
    if missing:
        raise BenchError(f"no slack for {', '.join(missing)}")

    # Slack stands for every path only where check_setup finds nothing unconstrained
    checks = re.findall(r"^check_setup (.*)$", text, re.MULTILINE)
    if checks != ["clean"]:
        raise BenchError(f"constraints incomplete: {'; '.join(checks) or 'check_setup did not run'}")
    setup = min(found[corner, "max"] for corner in CORNERS)
    hold = min(found[corner, "min"] for corner in CORNERS)
    return setup, hold, found


def parse_cells(text):
    """Cell count and cell area without fill, from the same figures file."""
    cells = re.search(r"^cells (\d+)$", text, re.MULTILINE)
    area = re.search(r"^area_um2 (\d+(?:\.\d+)?)$", text, re.MULTILINE)
    if cells is None or area is None:
        raise BenchError("figures file has no cell count or area")
    return int(cells.group(1)), float(area.group(1))


def parse_drc(text):
    """Markers of a KLayout report database, in all and by rule."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable DRC report: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise BenchError("DRC report has no categories or items")
    rules = Counter()
    for item in items.findall("item"):
        category = item.find("category")
        if category is None or not (category.text or "").strip():
            raise BenchError("DRC marker without a rule")
        multiplicity = item.find("multiplicity")
        count = int(multiplicity.text) if multiplicity is not None and multiplicity.text else 1
        rules[category.text.strip().strip("'")] += count
    return sum(rules.values()), rules


def parse_lvs(database, log):
    """Mismatched circuits, nets, pins, devices and subcircuits of an LVS database, held to the log's verdict."""
    matched = "Congratulations! Netlists match." in log
    failed = "Netlists don't match" in log
    if matched == failed:
        raise BenchError("LVS log gives no verdict")
    section = re.search(r"^Z\($(.*)^\)", database, re.MULTILINE | re.DOTALL)
    if section is None:
        raise BenchError("LVS database has no cross-reference")
    pairs = re.findall(r"^\s*([XNPD])\((\S+) (\S+) (\w+)\b", section.group(1), re.MULTILINE)
    if not any(kind == "X" for kind, *_ in pairs):
        raise BenchError("LVS cross-reference lists no circuit")
    mismatches = Counter(kind for kind, _, _, status in pairs if status not in LVS_GOOD)
    errors = sum(mismatches.values())
    if matched and errors:
        raise BenchError(f"LVS log says match but the database has {errors} mismatches")
    return max(errors, 0 if matched else 1), mismatches


def parse_antenna(log):
    """Net and pin violations of the last antenna check in a routing log."""
    checks = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*\n"
                        r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not checks:
        raise BenchError("routing log has no antenna check")
    nets, pins = checks[-1]
    return int(nets), int(pins)


def parse_power(text):
    """Total power in mW at each corner, from the final report's report_power section."""
    # Timing paths above the section also carry Corner: lines, so start at its heading
    heading = re.search(r"^(?:\w+ )?report_power$", text, re.MULTILINE)
    if heading is None:
        raise BenchError("final report has no report_power section")
    power = {}
    for corner, block in re.findall(r"^Corner: (\w+)\n(.*?)(?=^Corner: |^=====|\Z)", text[heading.end():],
                                    re.MULTILINE | re.DOTALL):
        total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", block, re.MULTILINE)
        if total is None:
            raise BenchError(f"no total power at the {corner} corner")
        try:
            power[corner] = float(total.group(4)) * 1e3
        except ValueError as error:
            raise BenchError(f"unreadable total power at the {corner} corner") from error
    missing = [corner for corner in CORNERS if corner not in power]
    if missing:
        raise BenchError(f"no power for {', '.join(missing)}")
    return power


# Layout helpers, run under the kit's Python with klayout

def copy_pins(source, target):
    """Copy the GDS with its datatype-16 pin shapes also on datatype 20, so that a deck counts them as metal.

    The ihp-sg13g2 stream puts pins on datatype 2, where the kit's deck reads them, so there the copy
    finds nothing and only its count is logged.
    """
    import klayout.db as db

    layout = db.Layout()
    layout.read(source)
    copied = 0
    for index in list(layout.layer_indexes()):
        info = layout.get_info(index)
        if info.datatype != 16:
            continue
        drawing = layout.layer(info.layer, 20)
        for cell in layout.each_cell():
            shapes = cell.shapes(index)
            copied += shapes.size()
            cell.shapes(drawing).insert(shapes)
    layout.write(target)
    return copied


# Steps

class Timer:
    def __init__(self):
        self.steps = []

    def run(self, name, command, cwd, env, log):
        say(f"step {name}: {' '.join(str(part) for part in command)}")
        wall = time.monotonic()
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as stream:
            result = subprocess.run([str(part) for part in command], cwd=cwd, env=env, stdout=stream,
                                    stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        wall = time.monotonic() - wall
        cpu = after.ru_utime + after.ru_stime - cpu.ru_utime - cpu.ru_stime
        self.steps.append((name, wall, cpu))
        say(f"step {name}: wall {wall:.1f} s, CPU {cpu:.1f} s, exit {result.returncode} (log {log})")
        return result.returncode


def run_flow(timer, work, env):
    make = ["make", "-f", Path(env["FLOW_HOME"]) / "Makefile", f"DESIGN_CONFIG={CONFIG}"]
    for step in STEPS:
        if timer.run(step, make + [step], work, env, work / f"make_{step}.log") != 0:
            raise BenchError(f"flow step {step} failed")
    objects = work / "objects" / PLATFORM / DESIGN / "base"
    if timer.run("cdl", make + [objects / "6_final_concat.cdl"], work, env, work / "make_cdl.log") != 0:
        raise BenchError("the flow could not write the netlist for LVS")


def run_drc(timer, folder, gds, env, cores):
    """The kit's DRC deck on a copy of the routed GDS. Density rules are left to the chip's fill."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    layout = folder / f"{DESIGN}.gds"
    copied = subprocess.run([env["PYTHON_EXE"], __file__, "--copy-pins", gds, layout], env=env,
                            capture_output=True, text=True)
    if copied.returncode != 0:
        raise BenchError(f"pin copy failed: {copied.stderr.strip()}")
    say(f"copied {copied.stdout.strip()} pin shapes from datatype 16 to 20 in {layout}")

    deck = Path(env["PDK_ROOT"]) / PLATFORM / "libs.tech/klayout/tech/drc/run_drc.py"
    run_dir = folder / "run"
    timer.run("drc", [env["PYTHON_EXE"], deck, f"--path={layout}", f"--topcell={DESIGN}", f"--run_dir={run_dir}",
                      f"--mp={cores}", "--run_mode=deep", "--no_density"], folder, env, folder / "drc.log")
    log = (folder / "drc.log").read_text(errors="replace")
    passed = "KLayout DRC Check Passed" in log
    if passed == ("KLayout DRC Check Failed" in log):
        raise BenchError("DRC run gave no verdict")
    reports = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if len(reports) != 1:
        raise BenchError(f"expected one DRC report in {run_dir}, found {len(reports)}")
    errors, rules = parse_drc(reports[0].read_text(errors="replace"))
    if passed != (errors == 0):
        raise BenchError(f"DRC log and report disagree ({errors} markers)")
    for rule, count in sorted(rules.items()):
        say(f"  DRC {rule}: {count}")
    return errors


def run_lvs(timer, folder, gds, netlist, env):
    """The kit's LVS deck, deep mode, against the flow's netlist on the kit's cell netlists."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copyfile(netlist, folder / f"{DESIGN}.cdl")
    deck = Path(env["PDK_ROOT"]) / PLATFORM / "libs.tech/klayout/tech/lvs/run_lvs.py"
    run_dir = folder / "run"
    timer.run("lvs", [env["PYTHON_EXE"], deck, f"--layout={gds}", f"--netlist={folder / f'{DESIGN}.cdl'}",
                      f"--topcell={DESIGN}", f"--run_dir={run_dir}", "--run_mode=deep"], folder, env,
              folder / "lvs.log")
    database = run_dir / f"{gds.stem}.lvsdb"
    log = run_dir / f"{gds.stem}.log"
    if not database.exists() or not log.exists():
        raise BenchError(f"LVS wrote no database or log in {run_dir}")
    errors, mismatches = parse_lvs(database.read_text(errors="replace"), log.read_text(errors="replace"))
    for kind, count in sorted(mismatches.items()):
        say(f"  LVS mismatched {dict(X='circuits', N='nets', P='pins', D='devices')[kind]}: {count}")
    return errors


def read(path):
    if not path.exists():
        raise BenchError(f"missing {path}")
    return path.read_text(errors="replace")


def environment(cores):
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT", "PYTHON_EXE"):
        if not env.get(name):
            raise BenchError(f"{name} is not set")
    if not (Path(env["FLOW_HOME"]) / "Makefile").exists():
        raise BenchError(f"no Makefile in FLOW_HOME ({env['FLOW_HOME']})")
    # Yosys's abc hangs where TMPDIR is long and TERM is unset or dumb
    env.update(NUM_CORES=str(cores), TMPDIR="/tmp")
    return env


def bench(folder, cores):
    env = environment(cores)
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env["WORK_HOME"] = str(work)
    say(f"run folder {folder}, {cores} cores, flow {env['FLOW_HOME']}, platform {PLATFORM}")
    timer = Timer()
    started = time.monotonic()

    run_flow(timer, work, env)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    gds = results / "6_final.gds"
    if not gds.exists():
        raise BenchError(f"missing {gds}")

    drc_errors = run_drc(timer, folder / "drc", gds, env, cores)
    lvs_errors = run_lvs(timer, folder / "lvs", gds, work / "objects" / PLATFORM / DESIGN / "base" /
                         "6_final_concat.cdl", env)
    minutes = (time.monotonic() - started) / 60

    # Read the flow's own reports
    figures = read(reports / "6_bench_figures.rpt")
    setup, hold, _ = parse_slack(figures)
    cells, area = parse_cells(figures)
    nets, pins = parse_antenna(read(logs / "5_2_route.log"))
    power = parse_power(read(reports / "6_finish.rpt"))

    say("slack: worst path of each corner on the routed design (6_final.odb), parasitics from the flow's own "
        "OpenRCX extraction (6_final.spef, one RC set for both corners), read with the SDC's 5 % derates, "
        "clocks propagated; slow = sg13g2_stdcell_slow_1p08V_125C, fast = sg13g2_stdcell_fast_1p32V_m40C")
    for line in figures.splitlines():
        if line.startswith("slack"):
            say(f"  {line}")
    say(f"antenna: last check_antennas after detailed routing: {nets} nets, {pins} pins")
    say("power: the flow's final report (report_power), OpenSTA's default activity with no workload: every clock "
        "toggling at its SDC period (REF_CLK 50 MHz, CNT_CLK 334 MHz, its fastest) and input activity 0.1 "
        "propagated through the logic")
    for corner, milliwatts in power.items():
        say(f"  power at the {corner} corner: {milliwatts:.3f} mW")
    highest = max(power, key=power.get)
    say(f"power_mw is the {highest} corner's, the higher one")
    for name, wall, cpu in timer.steps:
        say(f"time {name}: wall {wall / 60:.2f} min, CPU {cpu / 60:.2f} min")
    say(f"time in all: wall {minutes:.2f} min, CPU {sum(cpu for _, _, cpu in timer.steps) / 60:.2f} min")

    say(f"setup_slack_ns = {setup:.4f}")
    say(f"hold_slack_ns = {hold:.4f}")
    say(f"drc_errors = {drc_errors}")
    say(f"lvs_errors = {lvs_errors}")
    say(f"antenna_violations = {nets}")
    say(f"power_mw = {power[highest]:.3f}")
    say(f"cells = {cells}")
    say(f"area_um2 = {area:.1f}")
    say(f"flow_minutes = {minutes:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/runs/flow)")
    parser.add_argument("--copy-pins", nargs=2, metavar=("SOURCE", "TARGET"), help=argparse.SUPPRESS)
    arguments = parser.parse_args()
    if arguments.copy_pins:
        print(copy_pins(*arguments.copy_pins))
        return 0

    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cores = int(os.environ.get("FLOW_CORES") or len(os.sched_getaffinity(0)))
    try:
        bench(folder, cores)
    except BenchError as error:
        say(f"flow bench failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
