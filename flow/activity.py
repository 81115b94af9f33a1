"""Gate-level activity of the routed logic"""

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "power_top"
INSTANCE = "ctrl"
SCOPE = f"{TOP}/{INSTANCE}"
CASES = ("lock_n10", "monitor_readout_n10")
CLOCKS = ("ref_clk", "cnt_clk", "fb_clk")
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
# Icarus does not model timing checks and says so for every SDF TIMINGCHECK entry
SDF_EXPECTED = re.compile(r"SDF WARNING: .*TIMINGCHECK not supported")


class ActivityError(Exception):
    pass


def say(text):
    print(text, flush=True)


# Names for Icarus

def simple_name(name):
    """A plain identifier for an escaped one: every character outside [A-Za-z0-9_] as _hh_ (counter_2e_gray...)."""
    return re.sub(r"[^A-Za-z0-9_]", lambda match: f"_{ord(match.group()):02x}_", name)


def netlist_for_icarus(text):
    """The netlist with every escaped name made plain, and the plain names with their originals.

    Icarus's SDF reader splits a name at every dot, escaped or not, and fails on escaped brackets, so the
    simulation runs on plain names and the VCD gets the flow's own names back."""
    originals = {}
    for name in set(re.findall(r"\\(\S+)\s", text)):
        originals[simple_name(name)] = name
    if len(originals) != len(set(originals.values())):
        raise ActivityError("two escaped names share a plain name")
    clashes = set(originals) & set(re.findall(r"(?<![\\\w$])[A-Za-z_]\w*", text))
    if clashes:
        raise ActivityError(f"a plain name is already in the netlist: {sorted(clashes)[0]}")
    plain = re.sub(r"\\(\S+)(\s)", lambda match: simple_name(match.group(1)) + match.group(2), text)
    return plain, originals


def sdf_for_icarus(text, originals):
    """OpenSTA's SDF on the plain names, with the header's min::max triples given the typical value Icarus needs."""
    fixed = re.sub(r"\((VOLTAGE|TEMPERATURE|PROCESS) (\"?)(-?[\d.]+)::(-?[\d.]+)(\"?)\)", r"(\1 \2\3:\3:\4\5)", text)
    missing = set()

    def plain(match):
        name = re.sub(r"\\(.)", r"\1", match.group())
        if simple_name(name) not in originals:
            missing.add(name)
        return simple_name(name)

    fixed = re.sub(r"(?:[A-Za-z0-9_$]|\\.)*\\.(?:[A-Za-z0-9_$]|\\.)*", plain, fixed)
    fixed = without_conditions(fixed)
    if missing:
        raise ActivityError(f"SDF names missing from the netlist: {', '.join(sorted(missing)[:3])}")
    if "(CELL" not in fixed or "(IOPATH" not in fixed:
        raise ActivityError("SDF holds no cell delays")
    return fixed


def without_conditions(text):
    """The SDF without its COND entries, which Icarus cannot parse. OpenSTA writes every arc unconditioned
    as well, and that delay stays."""
    kept = []
    position = 0
    while True:
        start = text.find("(COND ", position)
        if start < 0:
            kept.append(text[position:])
            return "".join(kept)
        kept.append(text[position:start].rstrip(" "))
        depth = 0
        for index in range(start, len(text)):
            depth += {"(": 1, ")": -1}.get(text[index], 0)
            if depth == 0:
                break
        else:
            raise ActivityError("SDF ends inside a COND entry")
        position = index + 1
        if text.startswith("\n", position):
            position += 1


def restore_vcd(source, target, originals):
    """Copy the VCD with the flow's own names in its header, as Icarus writes escaped names."""
    with open(source) as reading, open(target, "w") as writing:
        for line in reading:
            words = line.split()
            if words[:2] == ["$scope", "module"] and words[2] in originals:
                words[2] = originals[words[2]]
                line = " ".join(words) + "\n"
            elif words[:1] == ["$var"] and words[4] in originals:
                words[4] = "\\" + originals[words[4]]
                line = " ".join(words) + "\n"
            writing.write(line)
            if words[:1] == ["$enddefinitions"]:
                break
        while True:
            block = reading.read(1 << 20)
            if not block:
                break
            writing.write(block)


def sdf_complaints(log):
    """Lines of the simulation log where Icarus could not annotate a delay."""
    # Icarus writes its warnings to stderr and cocotb its records to stdout, both into one log, so a
    # record can cut a warning anywhere in its file name or line number, and the rest ends on a line of
    # its own. Join each cut head to the next lone tail; a head left without one stays a complaint.
    messages, heads = [], []
    for line in log.splitlines():
        if re.match(r"SDF (ERROR|WARNING)", line):
            if re.match(r"SDF (?:ERROR|WARNING): \S+:\d+: \S", line):
                messages.append(line)
            else:
                heads.append((re.match(r"SDF (?:ERROR|WARNING):? ?\S*", line).group(0), line))
        elif heads and re.match(r"\S*: \S", line):
            messages.append(heads.pop(0)[0] + line)
    messages += [line for _, line in heads]
    return [message for message in messages if not SDF_EXPECTED.match(message)]


# VCD summary

@dataclass
class Activity:
    start_ps: int
    end_ps: int
    window_closed_ps: int
    transitions: dict        # net or pin name in the logic's scope -> transitions
    nets: set                # names at the logic's own level (nets and ports)

    @property
    def window_ns(self):
        return (self.end_ps - self.start_ps) / 1000

    def period_ns(self, net):
        count = self.transitions.get(net)
        if not count:
            raise ActivityError(f"{net} does not toggle in the VCD")
        return 2 * self.window_ns / count


def read_vcd(path):
    """Transitions of every variable under the logic's scope, and the dump's time span in ps."""
    scale = {"1ps": 1, "1ns": 1000, "10ps": 10, "100ps": 100, "1fs": 1e-3}
    names = {}           # id -> list of names under the scope
    levels = set()
    window_id = None
    counts = Counter()
    previous = {}
    scope = []
    unit = None
    start = end = None
    window_closed = None
    with open(path) as stream:
        header = True
        for line in stream:
            if header:
                words = line.split()
                if not words:
                    continue
                if words[0] == "$timescale":
                    unit = words[1] if len(words) > 1 and words[1] != "$end" else next(stream).strip()
                elif words[0] == "$scope":
                    scope.append(words[2].lstrip("\\"))
                elif words[0] == "$upscope":
                    scope.pop()
                elif words[0] == "$var":
                    identifier, name = words[3], words[4].lstrip("\\")
                    if len(words) > 5 and words[5].startswith("["):
                        name += words[5]
                    path_name = "/".join(scope)
                    if path_name == TOP and name == "window":
                        window_id = identifier
                    elif path_name == SCOPE or path_name.startswith(SCOPE + "/"):
                        inner = path_name[len(SCOPE) + 1:]
                        full = f"{inner}/{name}" if inner else name
                        names.setdefault(identifier, []).append(full)
                        if not inner:
                            levels.add(full)
                elif words[0] == "$enddefinitions":
                    header = False
                    if unit not in scale:
                        raise ActivityError(f"VCD time unit {unit!r} not read")
                    if not names or window_id is None:
                        raise ActivityError(f"VCD has no {SCOPE} scope or no window marker")
                continue
            head = line[:1]
            if head == "#":
                now = int(line[1:])
                start = now if start is None else start
                end = now
            elif head in "01xzXZ" and head:
                identifier = line[1:].strip()
                value = head
                if identifier == window_id and value == "0" and previous.get(identifier) == "1":
                    window_closed = end
                old = previous.get(identifier)
                if old is not None and old != value and identifier in names:
                    counts[identifier] += 1 if old in "01" and value in "01" else 0.5
                previous[identifier] = value
            elif head == "b":
                value, identifier = line[1:].split()
                old = previous.get(identifier)
                if old is not None and identifier in names:
                    width = max(len(old), len(value))
                    old, value = old.rjust(width, "0"), value.rjust(width, "0")
                    counts[identifier] += sum(1 for a, b in zip(old, value) if a != b)
                previous[identifier] = value
            elif head in ("$", "\n", "r", "s"):
                continue
            else:
                raise ActivityError(f"unreadable VCD line: {line.strip()[:60]!r}")
    if header or start is None:
        raise ActivityError("VCD ends in its header or holds no time")
    if window_closed is None:
        raise ActivityError("the activity window never closed in the VCD")
    transitions = {}
    for identifier, aliases in names.items():
        for name in aliases:
            transitions[name] = counts[identifier]
    factor = scale[unit]
    return Activity(int(start * factor), int(end * factor), int(window_closed * factor), transitions, levels)


# Power report

def parse_power(text):
    """Internal, switching, leakage and total power in W of each group of report_power."""
    groups = {}
    for name in GROUPS:
        match = re.search(rf"^{name}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
        if match is None:
            raise ActivityError(f"power report has no {name} row")
        try:
            groups[name] = tuple(float(value) for value in match.groups())
        except ValueError as error:
            raise ActivityError(f"unreadable {name} row in the power report") from error
    parts = sum(groups[name][3] for name in GROUPS[:-1])
    if abs(parts - groups["Total"][3]) > 0.01 * groups["Total"][3] + 1e-12:
        raise ActivityError("power groups do not add up to the total")
    return groups


def parse_annotation(text):
    """Pins annotated from the VCD and pins left unannotated, from report_activity_annotation."""
    annotated = re.search(r"^Annotated (\d+) pin activities\.", text, re.MULTILINE)
    vcd = re.search(r"^vcd\s+(\d+)$", text, re.MULTILINE)
    unannotated = re.search(r"^unannotated\s+(\d+)$", text, re.MULTILINE)
    if annotated is None or vcd is None or unannotated is None:
        raise ActivityError("power log has no VCD annotation counts")
    if int(annotated.group(1)) == 0:
        raise ActivityError("no pin annotated from the VCD")
    return int(vcd.group(1)), int(unannotated.group(1))


# Gate-level simulation

def models():
    if not os.environ.get("PDK_ROOT"):
        raise ActivityError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in files:
        if not path.exists():
            raise ActivityError(f"missing {path}")
    return files


def simulate(folder, netlist, sdf, vcd):
    """Build and run the gate-level cases. Returns the failing cases."""
    from cocotb_tools.runner import Icarus

    # The runner turns Icarus's dumping off for a run without its own waveform file. Turn it back to VCD,
    # which the power_top's own $dumpfile writes.
    class Runner(Icarus):
        def _test_command(self):
            return [["-vcd" if word == "-none" else word for word in command] for command in super()._test_command()]

    runner = Runner()
    build = folder / "sim_build"
    sources = [ROOT / "flow" / "power_top.sv", netlist] + models()
    say(f"building {TOP} around {netlist.name} with the kit's cell models")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, build_args=["-gspecify", "-ginterconnect"],
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        say(f"running {', '.join(CASES)} (log in sim.log)")
        results = runner.test(test_module="flow.power_cases", hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                              results_xml="results.xml", timescale=("1ns", "1ps"), log_file=folder / "sim.log",
                              plusargs=[f"+sdf={sdf}", f"+vcd={vcd}"], seed=1,
                              extra_env={"PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path)})
    except (SystemExit, RuntimeError, subprocess.CalledProcessError) as error:
        raise ActivityError(f"gate-level run broke: {error}") from error

    # Read every case's result
    cases = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        cases[case.get("name")] = case.find("failure") is None and case.find("error") is None
    missing = [name for name in CASES if name not in cases]
    if missing:
        raise ActivityError(f"cases without a result: {', '.join(missing)}")
    for name in CASES:
        say(f"  {name}: {'passed' if cases[name] else 'FAILED'}")
    return [name for name in CASES if not cases[name]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--netlist", required=True, help="the flow's final Verilog netlist")
    parser.add_argument("--sdf", required=True, help="SDF of that netlist")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        netlist, originals = netlist_for_icarus(Path(arguments.netlist).read_text())
        (folder / "icarus.v").write_text(netlist)
        (folder / "icarus.sdf").write_text(sdf_for_icarus(Path(arguments.sdf).read_text(), originals))
        failing = simulate(folder, folder / "icarus.v", folder / "icarus.sdf", folder / "icarus.vcd")
        complaints = sdf_complaints((folder / "sim.log").read_text(errors="replace"))
        restore_vcd(folder / "icarus.vcd", folder / "activity.vcd", originals)
        (folder / "icarus.vcd").unlink()
    except (ActivityError, OSError) as error:
        say(f"activity run failed: {error}")
        return 1
    for line in complaints[:20]:
        say(f"  {line}")
    if complaints:
        say(f"{len(complaints)} delays not annotated")
        return 1
    if failing:
        say(f"failing cases: {', '.join(failing)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
