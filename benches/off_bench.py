"""Power-down supply current"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

from benches import settling, spicerun

BLOCKS = ("refbuf", "pfd", "slipdet", "cp", "lpf", "vco", "div", "bias", "outbuf", "strongarm", "monfilt")

# The logic's outputs after reset with the enable bit clear (rtl/dobrix_ctrl.sv): EN low, PRESET high, band
# code 0, ratio code 01 (N = 10), pump code 0
RATIO = 10
BAND = 0
PUMP_CODE = 0

# Transient from power-up, the fallback where the operating point fails: supply and held inputs ramp up
# together, then the run goes on at a fixed largest step. The figure is the mean over the last window, and the
# log gives its drift against the window before.
RAMP = 100e-9
SETTLE = 50e-6
WINDOW = 2e-6
LARGEST_STEP = 10e-9

# While EN is low each comparator's SR latch is held with q low. A latch found within a fifth of vdd of balance
# (q = qb near 0.6 V, tens of uA that no die draws) is named in the log, since its share would not be leakage.
LATCHES = ("xdut.xmon.xlo", "xdut.xmon.xhi")
BALANCE = 0.2

# The blocks' shares must add up to the total within this
SHARE_TOLERANCE = 0.01
SHARE_FLOOR_UA = 0.01

METER = "v.xdut.vdd_"
PRINTED = re.compile(r"(?m)^\s*i\(([\w.]+)\)\s*=\s*(\S+)\s*$")
LEVEL = re.compile(r"(?m)^\s*v\(([\w.]+)\)\s*=\s*(\S+)\s*$")
MEASURED = re.compile(r"(?m)^\s*(late|early)_(\w+)\s*=\s*(\S+)")


class MeasurementError(RuntimeError):
    pass


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{name} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} reads {text}")
    return value


def op_currents(log):
    """{source: current in A} from the 'i(source) = value' lines of an operating-point log, each printed once."""
    found = {}
    for name, text in PRINTED.findall(log):
        name = name.lower()
        if name in found:
            raise MeasurementError(f"i({name}) is printed twice")
        found[name] = number(f"i({name})", text)
    return found


def tran_currents(log):
    """({source: mean current in A over the last window}, {source: the same over the window before}) from the
    'late_name' and 'early_name' measures of a transient log."""
    windows = {"late": {}, "early": {}}
    for window, name, text in MEASURED.findall(log):
        name = name.lower()
        if name in windows[window]:
            raise MeasurementError(f"{window}_{name} is measured twice")
        windows[window][name] = number(f"{window}_{name}", text)
    if set(windows["late"]) != set(windows["early"]):
        raise MeasurementError("the two windows hold different sources")
    return windows["late"], windows["early"]


def balanced_latches(log, vdd):
    """The latches whose q and qb sit within BALANCE x vdd of each other in an operating-point log."""
    levels = {name.lower(): number(f"v({name})", text) for name, text in LEVEL.findall(log)}
    found = []
    for latch in LATCHES:
        if f"{latch}.q" not in levels or f"{latch}.qb" not in levels:
            raise MeasurementError(f"no level of {latch}.q and {latch}.qb in the log")
        if abs(levels[f"{latch}.q"] - levels[f"{latch}.qb"]) < BALANCE * vdd:
            found.append(latch)
    return found


def op_readings(log, sources):
    """{vdd or block instance: A} from an operating-point log, given {name: source} of what it printed."""
    printed = op_currents(log)
    return {name: printed[source] for name, source in sources.items() if source in printed}


def supply_current_ua(currents, source="vdd"):
    """Current drawn from the supply, in uA, positive while the IP draws it. ngspice gives a source's current
    into its positive terminal, so the IP's draw reads negative."""
    if source not in currents:
        raise MeasurementError(f"no current of {source} in the log")
    return -1e6 * currents[source]


def shares_ua(currents, total_ua):
    """{block instance: uA} from the metered copy's ammeters (named by instance, xvco), checked against the
    total. Each ammeter runs from VDD into its block, so a block's draw reads positive."""
    found = {name: 1e6 * value for name, value in currents.items() if name.startswith("x")}
    if not found:
        raise MeasurementError("no block ammeter in the log")
    summed = sum(found.values())
    if abs(summed - total_ua) > SHARE_TOLERANCE * abs(total_ua) + SHARE_FLOOR_UA:
        raise MeasurementError(f"the blocks add up to {summed:.4f} uA against {total_ua:.4f} uA in all")
    return found


def metered_top(text):
    """A copy of the top level, dobrix_metered, with each block instance's VDD through its own 0 V source."""
    body = re.search(r"(?ims)^\.subckt\s+dobrix\b.*?^\.ends\b[^\n]*", text)
    if not body:
        raise MeasurementError("no subcircuit dobrix in the top level")
    lines = re.sub(r"\n[ \t]*\+", " ", body.group(0)).splitlines()
    header = re.sub(r"(?i)^(\.subckt\s+)dobrix\b", r"\1dobrix_metered", lines[0])
    instances, copied = [], []
    for line in lines[1:]:
        words = line.split()
        if len(words) > 2 and words[0][0] in "Xx" and words[1].upper() == "VDD":
            instances.append(words[0].lower())
            copied.append(" ".join([words[0], f"vdd_{words[0].lower()}", *words[2:]]))
        else:
            copied.append(line)
    left = [line for line in copied if not line.lstrip().startswith("*") and re.search(r"(?i)\bVDD\b", line)]
    if left or not instances:
        raise MeasurementError(f"the top level reaches VDD other than through block ports: {left}")
    meters = [f"Vdd_{name} VDD vdd_{name} 0" for name in instances]
    return "\n".join([header, "* block ammeters", *meters, *copied]) + "\n", instances


def stimulus(vdd, top="dobrix", ramp=None):
    """Supply, held inputs and loads around one instance of the top level. With ramp, the supply and every
    input held high rise together from zero over that time."""
    high = f"pwl(0 0 {ramp * 1e9:.3f}n {{vdd}})" if ramp else "{vdd}"
    levels = []
    for line in settling.control_levels(RATIO, BAND, PUMP_CODE, vdd):
        name, node, ground, level = line.split()
        levels.append(f"{name} {node} {ground} {high if float(level) > 0 else 0}")
    return ["* supply, enable low, PRESET high",
            f"vdd vdd 0 {high}", "ven en 0 0", f"vpreset preset 0 {high}",
            f"* band code {BAND}, N = {RATIO}, pump code {PUMP_CODE}",
            *levels,
            "* stopped reference, low through 50 ohm",
            "vref ref_source 0 0", "rref ref_source ref_in 50",
            *settling.top_instance(top)]


def top_and_sources():
    """The top level and its metered copy as text, and {measure name: source} of the supply and the ammeters."""
    text = settling.top_text()
    copy, instances = metered_top(text)
    return text + "\n" + copy, {"vdd": "vdd", **{name: f"{METER}{name}" for name in instances}}


def op_deck(header, cells, vdd):
    """The operating point of the metered top level. It starts from the comparator latches' state that a
    running monitor can leave and that EN must flip, q high, so a latch that keeps it shows its fight."""
    top, sources = top_and_sources()
    start = " ".join(f"v({latch}.q)={vdd:g} v({latch}.qb)=0" for latch in LATCHES)
    lines = ["* dobrix powered down, operating point", header, cells, top, *stimulus(vdd, "dobrix_metered"),
             f".nodeset {start}", ".control", "op", *(f"print i({source})" for source in sources.values()),
             *(f"print v({latch}.{node})" for latch in LATCHES for node in ("q", "qb")), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tran_deck(header, cells, vdd, stop=SETTLE, window=WINDOW, largest=LARGEST_STEP):
    """The metered top level from power-up with EN low, each current averaged over the last two windows."""
    top, sources = top_and_sources()
    late = f"from={(stop - window) * 1e6:.4f}u to={stop * 1e6:.4f}u"
    early = f"from={(stop - 2 * window) * 1e6:.4f}u to={(stop - window) * 1e6:.4f}u"
    measures = []
    for name, source in sources.items():
        measures += [f"meas tran late_{name} avg i({source}) {late}", f"meas tran early_{name} avg i({source}) {early}"]
    lines = ["* dobrix powered down, transient from power-up", header, cells, top,
             *stimulus(vdd, "dobrix_metered", ramp=RAMP), ".option method=trap",
             f".tran {largest * 1e9:.4f}n {stop * 1e6:.4f}u {(stop - 2 * window) * 1e6:.4f}u {largest * 1e9:.4f}n uic",
             ".control", "run", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner or crossing name, outside signoff")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/runs/off/CORNER)")
    args = parser.parse_args()
    if args.corner and not os.environ.get("SIGNOFF_HEADER"):
        os.environ["CORNER"] = args.corner
    corner, vdd, header = spicerun.context()
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or spicerun.ROOT / f"build/runs/off/{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    began = time.perf_counter()
    try:
        cells = spicerun.cells_netlist(BLOCKS) + "\n"
    except spicerun.SimulationError as error:
        print(f"off: {error}", file=sys.stderr)
        return 1
    print(f"off: figures from {spicerun.source(cells)}, every block and the monitor as transistors, corner {corner}",
          flush=True)
    missing = [block for block in BLOCKS if not re.search(rf"(?im)^\s*\.subckt\s+{block}\s", cells)]
    if missing:
        print(f"off: no subcircuit {', '.join(missing)} in the netlist", file=sys.stderr)
        return 1
    print(f"off: EN low, PRESET high, BAND {BAND:03b}, NSEL for N = {RATIO}, ICP {PUMP_CODE:02b}, REF_IN held low "
          "through 50 ohm, CLK_OUT into 200 fF; each block's VDD pin through a 0 V ammeter", flush=True)
    print("off: the reference is stopped; a running reference adds the reference buffer's switching current",
          flush=True)

    # Find the operating point
    readings = None
    try:
        log = spicerun.run(op_deck(header, cells, vdd), folder, "off_op", minutes=10)
        readings = op_readings(log, top_and_sources()[1])
        total = supply_current_ua(readings)
        print(f"off: supply current from the operating point: {total:.4f} uA", flush=True)
        if total < 0:
            # Nothing but the supply can feed the die, so such a solution holds a floating node at a state
            # that no die holds
            print("off: the operating point draws a negative supply current, so the figures come from the "
                  "transient", flush=True)
            readings = None
    except spicerun.SimulationError as error:
        print(f"off: no operating point ({error}), so the figures come from the transient", flush=True)
    except MeasurementError as error:
        print(f"off: {error}", file=sys.stderr)
        return 1
    if readings is not None:
        for latch in balanced_latches(log, vdd):
            print(f"off: {latch} sits at its metastable point in this operating point, so part of the monitor's "
                  "share is drawn by a state that no die holds", flush=True)

    # Run from power-up with EN low, as the fallback or beside the operating point
    from_op, powered = readings is not None, None
    try:
        late, early = tran_currents(spicerun.run(tran_deck(header, cells, vdd), folder, "off_tran", minutes=30))
        powered = supply_current_ua(late)
        moved = powered - supply_current_ua(early)
        print(f"off: {SETTLE * 1e6:.0f} us after power-up the supply current is {powered:.4f} uA, averaged over "
              f"{WINDOW * 1e6:.0f} us, and moved {moved:+.4f} uA against the {WINDOW * 1e6:.0f} us before", flush=True)
    except (spicerun.SimulationError, MeasurementError) as error:
        if not from_op:
            print(f"off: {error}", file=sys.stderr)
            return 1
        print(f"off: no transient from power-up: {error}", flush=True)
    if not from_op:
        readings, total = late, powered

    # Split the figure over the blocks
    try:
        shares = shares_ua(readings, total)
    except MeasurementError as error:
        print(f"off: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"off: {name[1:]} draws {value:.4f} uA ({100 * value / total:.1f} %)", flush=True)

    # Print the figures
    for name, value in shares.items():
        print(f"{name[1:]}_current_ua = {value:.5f}")
    if from_op and powered is not None:
        print(f"power_up_current_ua = {powered:.5f}")
    print(f"simulator_cpu_minutes = {spicerun.cpu_seconds() / 60:.3f}")
    print(f"run_minutes = {(time.perf_counter() - began) / 60:.3f}")
    print(f"supply_current_ua = {total:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
