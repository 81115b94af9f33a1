"""Logic bench: cocotb cases around the loop model, and the Icarus reset test"""

import argparse
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "dobrix_ctrl"


def say(text):
    print(text, flush=True)


def declared_cases():
    """Names of the cocotb tests in the case module."""
    return re.findall(r"@cocotb\.test\([^)]*\)\s*\nasync def (\w+)", (TB / "test_logic.py").read_text())


def run_cocotb(folder):
    """Build and run the cocotb cases. Returns the failing case names, or None when the run broke."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "cocotb_build"
    say(f"building {TOP} from {', '.join(path.name for path in SOURCES)}")
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "build.log")
        say("running the cocotb cases (log in cocotb.log)")
        results = runner.test(test_module="tb.test_logic", hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                              results_xml="results.xml", timescale=("1ns", "1ps"), log_file=folder / "cocotb.log",
                              extra_env={"PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path)})
    except (SystemExit, subprocess.CalledProcessError) as error:
        say(f"cocotb run broke: {error}")
        return None

    # Read every case's result
    expected = declared_cases()
    cases = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases[case.get("name")] = failed
        say(f"  {case.get('name')}: {'FAILED' if failed else 'passed'}")
    missing = [name for name in expected if name not in cases]
    if missing or not cases:
        say(f"cases without a result: {', '.join(missing) or 'all'}")
        return None
    return [name for name, failed in cases.items() if failed]


def run_reset_test(folder):
    """Compile and run the reset test. Returns the unknown output bits, or None when it broke or never locked."""
    binary = folder / "reset_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "reset_tb", str(TB / "reset_tb.sv")]
    compiled = subprocess.run(command + [str(path) for path in SOURCES], capture_output=True, text=True)
    if compiled.returncode != 0:
        say(f"reset test did not compile:\n{compiled.stderr}")
        return None
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        say(f"  {line}")
    unknown = re.search(r"^unknown output bits: (\d+)$", run.stdout, re.MULTILINE)
    locked = re.search(r"^sequence passed through lock$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or unknown is None:
        say("reset test did not finish")
        return None
    if locked is None:
        say("reset test never reached lock, so it did not cover the sequence")
        return None
    return int(unknown.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR, else build/runs/logic)")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    say("figures from RTL simulation (Icarus) of rtl/*.sv around the edge-by-edge loop model, "
        "with a synthetic plant, not from a schematic or a layout")
    started = time.process_time()

    failing = run_cocotb(folder)
    unknown = run_reset_test(folder)
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    if failing is None or unknown is None:
        say("logic bench could not run")
        return 1
    for name in failing:
        say(f"failing case: {name}")
    say(f"failures = {len(failing)}")
    say(f"reset_unknown_outputs = {unknown}")
    say(f"bench CPU time {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
