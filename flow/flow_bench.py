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
# The pin copy runs this file as a script under the kit's Python, where the package is not on the path
sys.path.insert(0, str(ROOT))
from flow import activity, clock_gates  # noqa: E402
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "dobrix_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
STEPS = ("synth", "floorplan", "place", "cts", "grt", "route", "finish")
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
ACTIVITY_STEPS = ("clock check", "sdf", "gate sim", "vcd", "activity power")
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

    def measure(self, name, work, *arguments):
        """Run a step inside the bench's own process."""
        wall, cpu = time.monotonic(), time.process_time()
        result = work(*arguments)
        self.steps.append((name, time.monotonic() - wall, time.process_time() - cpu))
        return result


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


def check_cnt_clk(netlist):
    """Cells between the cnt_clk port and the flops it clocks, on the routed netlist."""
    try:
        design = clock_gates.read_netlist(read(netlist), DESIGN)
        return design, clock_gates.trace(design, "cnt_clk")
    except clock_gates.NetlistError as error:
        raise BenchError(f"{netlist.name}: {error}") from error


def openroad(timer, name, script, folder, env, log):
    if timer.run(name, ["openroad", "-no_init", "-no_splash", "-exit", script], folder, env, log) != 0:
        raise BenchError(f"{name} failed: {read(log).strip().splitlines()[-1:]}")
    text = read(log)
    if re.search(r"^\[?ERROR", text, re.MULTILINE):
        raise BenchError(f"{name} logged an error (log {log})")
    return text


def run_activity(timer, folder, results, design, env):
    """Power at the typical corner from a gate-level run of the routed netlist through a lock and a readout."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    files = {name: results / f"6_final.{name}" for name in ("odb", "spef", "sdc", "v")}
    for path in files.values():
        if not path.exists():
            raise BenchError(f"missing {path}")
    liberty = Path(env["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / TYPICAL_LIBERTY
    if not liberty.exists():
        raise BenchError(f"missing {liberty}")
    sdf = folder / "6_final_typ.sdf"
    vcd = folder / "sim" / "activity.vcd"
    env = dict(env, ACTIVITY_LIBERTY=str(liberty), ACTIVITY_ODB=str(files["odb"]), ACTIVITY_SPEF=str(files["spef"]),
               ACTIVITY_SDC=str(files["sdc"]), ACTIVITY_SDF=str(sdf), ACTIVITY_VCD=str(vcd),
               ACTIVITY_SCOPE=activity.SCOPE)

    # Delays at typical, then the cases on the annotated netlist
    openroad(timer, "sdf", ROOT / "flow" / "activity_sdf.tcl", folder, env, folder / "sdf.log")
    code = timer.run("gate sim", [sys.executable, "-m", "flow.activity", folder / "sim", "--netlist", files["v"],
                                  "--sdf", sdf], ROOT, env, folder / "gate_sim.log")
    for line in read(folder / "gate_sim.log").splitlines():
        say(f"  {line}")
    if code != 0:
        raise BenchError(f"gate-level run failed (log {folder / 'gate_sim.log'})")
    try:
        found = timer.measure("vcd", activity.read_vcd, vcd)
        periods = {clock: found.period_ns(clock) for clock in activity.CLOCKS}
    except (activity.ActivityError, OSError) as error:
        raise BenchError(f"activity VCD: {error}") from error
    if found.end_ps - found.window_closed_ps > 1000:
        raise BenchError(f"the VCD runs {(found.end_ps - found.window_closed_ps) / 1000:.1f} ns past the window")

    # Power with each clock at its simulated mean period
    env["ACTIVITY_CLOCKS"] = " ".join(f"{clock} {period:.4f}" for clock, period in periods.items())
    log = openroad(timer, "activity power", ROOT / "flow" / "activity_power.tcl", folder, env, folder / "power.log")
    if re.search(r"STA-145[23]\b", log):
        raise BenchError(f"a clock's VCD period disagrees with the one set for it (log {folder / 'power.log'})")
    try:
        annotated, unannotated = activity.parse_annotation(log)
        power = activity.parse_power(log[log.index("\nreport_power\n"):])
    except (activity.ActivityError, ValueError) as error:
        raise BenchError(f"activity power report: {error}") from error
    if unannotated:
        raise BenchError(f"{unannotated} pins have no activity from the VCD (log {folder / 'power.log'})")
    return found, periods, annotated, unannotated, power, toggles(found, design)


def toggles(found, design):
    """Transitions per us of the registers and nets that toggle most."""
    window_us = found.window_ns / 1000
    by_register = Counter()
    for name, (cell, pins) in design.instances.items():
        if clock_gates.FLOP_CELL.fullmatch(cell) and pins.get("Q") is not None:
            register = re.sub(r"\[\d+\]$", "", clock_gates.register_name(name))
            by_register[register] += found.transitions.get(f"{name}/Q", 0) / window_us
    nets = Counter({name: count / window_us for name, count in found.transitions.items() if name in found.nets})
    return by_register.most_common(10), nets.most_common(10)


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

    # Read the flow's own reports
    figures = read(reports / "6_bench_figures.rpt")
    setup, hold, _ = parse_slack(figures)
    cells, area = parse_cells(figures)
    nets, pins = parse_antenna(read(logs / "5_2_route.log"))
    power = parse_power(read(reports / "6_finish.rpt"))

    # Check the CNT_CLK tree, then take the power from the gate-level activity
    design, tree = timer.measure("clock check", check_cnt_clk, results / "6_final.v")
    found, periods, annotated, unannotated, activity_power, toggling = run_activity(
        timer, folder / "activity", results, design, env)
    minutes = (time.monotonic() - started) / 60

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

    say(f"cnt_clk tree on the routed netlist (6_final.v): {len(tree.buffers)} buffers and inverters, "
        f"{len(tree.flops)} flops reached through them alone: {', '.join(clock_gates.registers(tree.flops))}")
    for name, cell, pin in tree.gates:
        say(f"  gate on cnt_clk: {name} ({cell}, pin {pin})")
    if tree.gated_flops:
        say(f"  flops behind a gate: {', '.join(clock_gates.registers(tree.gated_flops))}")
    for name in tree.misses:
        say(f"  flop not where it belongs: {name} (the counter's and watchdog's flops must be on cnt_clk "
            "through buffers and inverters only, and no other flop)")

    say("power_activity: gate-level simulation in Icarus of the routed netlist (6_final.v) on the kit's cell "
        "models, with SDF delays annotated at the typical corner (sg13g2_stdcell_typ_1p20V_25C, the routed "
        "design's 6_final.spef); Icarus applies no timing checks. The loop model of tb/plant.py drives it through "
        f"cocotb in {' and '.join(activity.CASES)}: a cold lock at N = 10 with two frequency counts in lock, and "
        "a monitor readout in lock at N = 10")
    say(f"  activity window: {found.start_ps / 1e6:.3f} to {found.end_ps / 1e6:.3f} us ({found.window_ns / 1000:.2f} us) "
        f"of the VCD of {activity.SCOPE}, from reset release in the first case to the end of the second")
    say("  mean clock periods over the window, set in place of the SDC's for the report: "
        + ", ".join(f"{clock} {period:.3f} ns" for clock, period in periods.items()))
    say("  the plant reads the netlist's controls at each REF_CLK edge, before their clock-to-output delay, so "
        "they reach the loop model one reference cycle later than the RTL's; the RTL nets that the plant also "
        "samples (state, timer, trial, trial_count) are not in the netlist and read zero")
    say(f"  pins annotated from the VCD: {annotated}, without simulated activity: {unannotated}")
    say("  report_power at typical (routed design, 6_final.spef), mW: "
        + "; ".join(f"{group.lower()} {values[0] * 1e3:.4f} internal, {values[1] * 1e3:.4f} switching, "
                    f"{values[2] * 1e3:.5f} leakage, {values[3] * 1e3:.4f} in all"
                    for group, values in activity_power.items()
                    if group in ("Sequential", "Combinational", "Clock") or values[3] > 0))
    say("  clock is the clock trees' buffers and inverters; the flops' own clock pins count under sequential")
    registers, busiest = toggling
    say("  registers that toggle most (transitions per us, all bits): "
        + ", ".join(f"{name} {rate:.0f}" for name, rate in registers))
    say("  nets that toggle most (transitions per us): " + ", ".join(f"{name} {rate:.0f}" for name, rate in busiest))

    for name, wall, cpu in timer.steps:
        say(f"time {name}: wall {wall / 60:.2f} min, CPU {cpu / 60:.2f} min")
    added = [(wall, cpu) for name, wall, cpu in timer.steps if name in ACTIVITY_STEPS]
    say(f"time added by the cnt_clk check and the activity power: wall {sum(wall for wall, _ in added) / 60:.2f} min, "
        f"CPU {sum(cpu for _, cpu in added) / 60:.2f} min")
    say(f"time in all: wall {minutes:.2f} min, CPU {sum(cpu for _, _, cpu in timer.steps) / 60:.2f} min")

    say(f"setup_slack_ns = {setup:.4f}")
    say(f"hold_slack_ns = {hold:.4f}")
    say(f"drc_errors = {drc_errors}")
    say(f"lvs_errors = {lvs_errors}")
    say(f"antenna_violations = {nets}")
    say(f"power_mw = {power[highest]:.3f}")
    say(f"power_activity_mw = {activity_power['Total'][3] * 1e3:.4f}")
    say(f"power_activity_clock_mw = {activity_power['Clock'][3] * 1e3:.4f}")
    say(f"activity_window_us = {found.window_ns / 1000:.2f}")
    say(f"cnt_clk_gates = {len(tree.gates)}")
    say(f"cnt_clk_flops = {len(tree.flops)}")
    say(f"cnt_clk_flop_misses = {len(tree.misses)}")
    say(f"cells = {cells}")
    say(f"area_um2 = {area:.1f}")
    say(f"flow_minutes = {minutes:.2f}")

    # Fail on a gated counter or watchdog clock, which would blind the watchdog when the reference stops
    if tree.gates or tree.misses:
        raise BenchError(f"cnt_clk reaches the counter's and watchdog's flops through {len(tree.gates)} gates, "
                         f"with {len(tree.misses)} flops out of place")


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
