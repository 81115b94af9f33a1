"""Logic bench: cocotb cases around the loop model, the Icarus reset test, and the macro's real-number model against
the loop model and in its example top"""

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
VIEWS = ROOT / "views"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "dobrix_ctrl"
MACRO_SOURCES = [VIEWS / "dobrix_analog.sv", VIEWS / "dobrix_macro.sv"]
COMPARE_TOP = "macro_compare"
EXAMPLE_TOP = "example_top"
SIMULATORS = ("icarus", "verilator")


def say(text):
    print(text, flush=True)


def declared_cases(module):
    """Names of the cocotb tests in a case module."""
    path = ROOT / (module.replace(".", "/") + ".py")
    return re.findall(r"@cocotb\.test\([^)]*\)\s*\nasync def (\w+)", path.read_text())


def run_cocotb(folder, module, top, sources, includes=()):
    """Build and run one module's cocotb cases. Returns the failing case names, or None when the run broke."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "cocotb_build"
    say(f"building {top} from {', '.join(path.name for path in sources)}")
    try:
        runner.build(sources=sources, hdl_toplevel=top, build_dir=build, includes=list(includes),
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        say(f"running the cocotb cases of {module} (log in {folder / 'cocotb.log'})")
        results = runner.test(test_module=module, hdl_toplevel=top, build_dir=build, test_dir=folder,
                              results_xml="results.xml", timescale=("1ns", "1ps"), log_file=folder / "cocotb.log",
                              extra_env={"PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path)})
    except (SystemExit, subprocess.CalledProcessError) as error:
        say(f"cocotb run broke: {error}")
        return None

    # Read every case's result
    expected = declared_cases(module)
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


def run_comparison(folder, params):
    """The same logic around the real-number model and around the loop model. Returns the failing case names, or
    None when the run broke."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = SOURCES + MACRO_SOURCES + [VIEWS / f"{COMPARE_TOP}.sv"]
    failing = run_cocotb(folder, "tb.test_macro", COMPARE_TOP, sources, includes=[params])
    if failing is None:
        return None

    # Repeat each ratio's bands and lock times
    found = re.findall(r"compare (N = \d+: .*)$", (folder / "cocotb.log").read_text(), re.MULTILINE)
    for line in found:
        say(f"  {line}")
    expected = len(declared_cases("tb.test_macro"))
    if len(found) + len(failing) < expected:
        say(f"{expected - len(found)} comparison cases printed no result")
    return failing


def run_example(folder, params, simulator):
    """Build and run the example top. Returns its lock time in us (None when it did not lock) and the lines it
    printed, or False when it could not be built or run."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in [VIEWS / f"{EXAMPLE_TOP}.sv"] + MACRO_SOURCES + SOURCES]
    if simulator == "icarus":
        binary = folder / "example.vvp"
        build = ["iverilog", "-g2012", f"-I{params}", "-s", EXAMPLE_TOP, "-o", str(binary)] + sources
        run = ["vvp", "-n", str(binary)]
    else:
        binary = folder / "obj_dir" / "example"
        # One compiler at a time: the bench holds one core beside the sign-off's simulations
        build = ["verilator", "--binary", "--timing", "--build-jobs", "1", f"-I{params}", "--top-module", EXAMPLE_TOP,
                 "--Mdir", str(binary.parent), "-o", binary.name] + sources
        run = [str(binary)]
    say(f"building the example top in {simulator}")
    try:
        built = subprocess.run(build, capture_output=True, text=True, cwd=folder)
        (folder / "build.log").write_text(built.stdout + built.stderr)
        if built.returncode != 0:
            say(f"example top did not build in {simulator}:\n{built.stderr[-3000:]}")
            return False
        ran = subprocess.run(run, capture_output=True, text=True, cwd=folder)
    except OSError as error:
        say(f"example top could not run in {simulator}: {error}")
        return False
    (folder / "example.log").write_text(ran.stdout + ran.stderr)
    for line in ran.stdout.splitlines():
        if not line.startswith("- "):
            say(f"  {line}")
    finished = re.search(r"^freq_count (\d+)|^no lock within", ran.stdout, re.MULTILINE)
    if ran.returncode != 0 or finished is None:
        say(f"example top did not finish in {simulator}")
        return False
    locked = re.search(r"^lock at [\d.]+ ns, ([\d.]+) us after enable$", ran.stdout, re.MULTILINE)
    lines = [line for line in ran.stdout.splitlines() if not line.startswith("- ") and "$finish" not in line]
    return (float(locked.group(1)) if locked else None), lines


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
        "with a synthetic plant, not from a schematic or a layout; the macro's figures from the same RTL around "
        "the analog top's real-number model (views/) with the same plant, in Icarus and Verilator")
    started = time.process_time()

    failing = run_cocotb(folder, "tb.test_logic", TOP, SOURCES)
    unknown = run_reset_test(folder)

    # The macro, on parameters written here from the comparison's own plant file
    from tb import test_macro

    written = test_macro.write_params(folder / "macro" / "params")
    say(f"wrote {written} from tests/cases/{test_macro.PLANT}")
    params = written.parent
    compared = run_comparison(folder / "macro" / "compare", params)
    examples = {simulator: run_example(folder / "macro" / f"example_{simulator}", params, simulator)
                for simulator in SIMULATORS}

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    broken = failing is None or unknown is None or compared is None or False in examples.values()
    if broken:
        say("logic bench could not run")
        return 1
    for name in failing:
        say(f"failing case: {name}")
    say(f"failures = {len(failing)}")
    say(f"reset_unknown_outputs = {unknown}")

    # The macro's own figure: comparison cases and example tops that missed. Both simulators must print the same
    # lines, since the model's events and arithmetic are meant to be exact in each.
    missed = list(compared) + [f"example_{simulator} (no lock)" for simulator, (lock, _) in examples.items()
                               if lock is None]
    if examples["icarus"][1] != examples["verilator"][1]:
        missed.append("example_agreement (Icarus and Verilator print different lines)")
    for name in missed:
        say(f"failing macro case: {name}")
    say(f"macro_failures = {len(missed)}")
    for simulator, (lock, _) in examples.items():
        say(f"example_lock_us_{simulator} = {'none' if lock is None else f'{lock:.2f}'}")
    say(f"bench CPU time {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
