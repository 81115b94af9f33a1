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

# Transient from power-up, the check beside the operating point and the fallback where it fails: supply and
# held inputs ramp up together, then the run goes on at a fixed largest step. The figure is the mean over the
# last window, and the log gives its drift against the window before.
RAMP = 100e-9
SETTLE = 50e-6
WINDOW = 2e-6
LARGEST_STEP = 10e-9

# Rest state with EN low, as a fraction of vdd, by instance under the top level ("" for the nets between
# blocks). The operating point starts Newton from it. ngspice's gmin and source stepping restart from zero and
# drop these guesses, which left the detector and slip flops in either state or at balance, so the deck turns
# them off. Its transient op stops after 10 us wherever the nodes have got to (at ss_1v14_125c with the supply
# current negative), so an answer from it is refused.
REST = {
    # both detector flops reset, the ring stopped with its output high
    "": "ref=0 fb=0 up=0 upb=1 dn=0 dnb=1 iref=1 ring=1",
    # NAND with EN holds mid1 high, REF_IN low holds mid2 high
    "xrefbuf": "mid1=1 en1=0 mid2=1",
    # each flop reset: y high and held by its keeper, x precharged with the clock low
    "xpfd": "yu=1 yd=1 qu=0 qd=0 ua=0 da=0 "
            + " ".join(f"{flop}.x=1 {flop}.pa=1 {flop}.kc=1 {flop}.ev=0 {flop}.rs=0" for flop in ("xref", "xfb")),
    # both delays low; each slave holds its last sample of a high UPB or DNB, so both outputs are low
    "xslip": "ref_clk=0 ref_clkb=1 fb_clk=0 fb_clkb=1 "
             + " ".join(f"{delay}.inb=1 {delay}.drv=0 {delay}.r1=0 {delay}.r2=0 {delay}.r3=0 {delay}.slow=0 "
                        f"{delay}.sharp=1" for delay in ("xrefdly", "xfbdly")) + " "
             + " ".join(f"{flop}.db=0 {flop}.ma=0 {flop}.mb=1 {flop}.mf=0 {flop}.sa=1 {flop}.sb=0 {flop}.sf=1"
                        for flop in ("xupflop", "xdnflop")),
    # PRESET disables every leg, no current in IREF, down bias cascode shorted
    "xcp": "en0=0 en1b=1 en2b=1 en1=0 en2=0 me=1 pm=1 re=1 pr=1 fe=0 nr=0 vbn=0 nb=0 ms=0 vcas=0 "
           "e0=1 e1=1 e2=1 f0=0 f1=0 f2=0 m1=0 m2=0 ua=1 da=0",
    # preset divider off (pen low)
    "xlpf": "presetb=0 pen_b=1 pen=0 pna=1",
    # mirror gates at the rails, no current in either leg
    "xbias": "enb=1 b=1 a=0 s=0 bc=0 d4=0 x=0 r=0 r1=0 r2=0 r3=0 m=0 f4=0 f5=0",
    # V-to-I paths and reference open, so pbias rises to VDD and nbias falls to VSS, and the fixed current's
    # filter empties through the preset switch; ring held high, low, high, low, high from stage 1; band code 0
    # leaves a to c on off nmos switches and d to g on off pmos ones
    "xvco": "enb=1 ring1=1 ring2=0 ring3=1 ring4=0 ring5=1 buf=0 dum1=0 dum2=1 dum4=1 dum5=0 "
            "pbias=1 pd1=1 pd2=1 pc1=1 pc2=1 nbias=0 nd1=0 nd2=0 q=1 x=0 y=0 s=0 nd0=0 sdn=0 sdf=0 rb=0 "
            "ndf=0 presetb=0 "
            "sp=1 ssub=1 se1=1 d_n=1 e_n=1 f_n=1 g_n=1 ddn=0 den=0 dfn=0 dg1=0 dg2=0 "
            + " ".join(f"sp{stage}=1 sn{stage}=0" for stage in range(1, 6)) + " "
            + " ".join(f"c{cap}{stage}={int(cap in 'defg')}" for cap in "abcdefg" for stage in range(1, 6)),
    # input gated low, so the prescaler's clock stops low and the counter's high; counter at zero with x and y
    # pulled low in every flop, FB, FB_CLK and CNT_CLK low
    "xdiv": "inb=1 ie=1 ck=0 enb=1 qb=0 pa=1 px=1 py=1 pb=1 pc=0 half=1 cntb=0 clkb=0 clk=1 "
            "qqb=0 qa=1 qx=1 qy=1 qp=1 qq=0 quart=1 long_n=0 long=1 hold=1 d0=1 q0=0 q1=0 q2=0 fbq=0 fbb=1 fcb=1 "
            "xnor.m=0 xhold.m=0 xnext.na=0 xnext.nb=0 xnext.p=1 "
            + " ".join(f"{flop}.x=0 {flop}.y=0 {flop}.z=1 {flop}.a1=1 {flop}.a2=1 {flop}.b3=1 {flop}.b4=0"
                       for flop in ("xq0", "xq1", "xq2", "xfb")),
    # ring output high through four stages
    "xoutbuf": "n1=0 n2=1 n3=0",
    # clock paths at CLK_OUT; comparators in reset, each latch held with q low by EN's pull on qb
    "xmon": "avg_lo=1 avg_hi=1 xfilt.enb=1 "
            + " ".join(f"xfilt.c{side}{index}=1" for side in "lh" for index in (1, 2, 3, 4, 5, 6, "n")) + " "
            + " ".join(f"{side}.clkb=1 {side}.ng=0 {side}.x1=0 {side}.x2=0 {side}.o1=0 {side}.o2=0 {side}.sa=1 "
                       f"{side}.ra=1 {side}.q=0 {side}.qb=1" for side in ("xlo", "xhi")),
}
PINS = "clk_out=1 ref_clk=0 fb_clk=0 cnt_clk=0 mon_lo=0 mon_hi=0 slip_up=0 slip_dn=0"

# Nets that nothing holds while EN is low, only the leakage of off devices: the loop filter's VCTRL, C1 and
# preset divider (PRESET closes the switches, but both divider legs are off) and the monitor's ladder, taps
# and comparator inputs (both ladder switches off). Each group settles where the leakage into it balances the
# leakage out, 0.4 to 0.9 of vdd over the corners, which Newton does not find reliably from a guess: from
# mid-supply it diverged at ss_1v14_125c. A source therefore holds one net of each group, and the bench moves
# it until it carries no more than HOLD_CURRENT, which leaves the group at its DC level.
HELD = {"filter": "vctrl", "ladder": "xmon.xfilt.tap_lo"}
HOLD_CURRENT = 1e-12
HOLD_EVALUATIONS = 40

# Nets that start at their group's held level: the group's own nets, and those behind one off device that
# follow it (the ring's V-to-I source under VCTRL, the pump's clamp levels and switched sources that copy
# OUT, and the comparator tails over the taps)
FOLLOWERS = {
    "filter": {"xlpf": "c1 mid top bot r1 r2 r3", "xvco": "sn bot",
               "xcp": "vcp ut sp0 sp1 sp2 vcn sn0 sn1 sn2 dc0 dc1 dc2"},
    "ladder": {"xmon": "ref_lo ref_hi xfilt.top xfilt.bot xfilt.tap_hi xfilt.rl1 xfilt.rln xfilt.rh1 xfilt.rhn "
                       + " ".join(f"xfilt.l{index:02d}" for index in range(1, 20) if index not in (9, 11))
                       + " xlo.tail xhi.tail"},
}
MID = 0.5

# Newton from the rest state took 187 and 305 iterations at ff_1v14_125c with both groups held at a rail, over
# ngspice's default limit of 100
ITERATIONS = 1000

# Newton fails at a few held levels and converges a millivolt away (at ff_1v14_125c it failed with the groups
# at 0.341076 and 1.056370 V and converged at 0.3411 and 1.0564 V), so a level that fails is moved by NUDGE,
# each retry further and to the other side, up to RETRIES times
NUDGE = 1e-3
RETRIES = 4

# Each static latch by its two storage nodes. One found near balance in the operating point, within a fifth of
# vdd, draws tens of uA that no die draws, so the transient gives the figures instead.
LATCHES = {
    "the detector's reference flop": ("xpfd.yu", "xpfd.qu"),
    "the detector's feedback flop": ("xpfd.yd", "xpfd.qd"),
    "the slip detector's up flop": ("xslip.xupflop.sa", "xslip.xupflop.sb"),
    "the slip detector's down flop": ("xslip.xdnflop.sa", "xslip.xdnflop.sb"),
    "the low comparator's latch": ("xmon.xlo.q", "xmon.xlo.qb"),
    "the high comparator's latch": ("xmon.xhi.q", "xmon.xhi.qb"),
}
BALANCE = 0.2

# The operating point and the transient must agree within this. They differ in the floating nets, at their
# leakage balance in the one and near where power-up left them in the other.
AGREEMENT = 0.05

# The blocks' shares must add up to the total within this
SHARE_TOLERANCE = 0.01
SHARE_FLOOR_UA = 0.01

METER = "v.xdut.vdd_"
PRINTED = re.compile(r"(?m)^\s*i\(([\w.]+)\)\s*=\s*(\S+)\s*$")
LEVEL = re.compile(r"(?m)^\s*v\(([\w.]+)\)\s*=\s*(\S+)\s*$")
MEASURED = re.compile(r"(?m)^\s*(late|early)_(\w+)\s*=\s*(\S+)")
TRANSIENT_OP = re.compile(r"(?m)^.*Transient op started")


class MeasurementError(RuntimeError):
    pass


class NoOperatingPoint(RuntimeError):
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


def cell_nets(text):
    """{subcircuit: (its nets, {instance: subcircuit})} of a netlist, in lower case."""
    found = {}
    for name, (ports, body) in spicerun.subcircuits(text).items():
        nets, instances = set(ports), {}
        for words in body:
            pins = [word.lower() for word in words[1:] if "=" not in word]
            kind = words[0][0].lower()
            if kind == "x":
                instances[words[0].lower()] = pins[-1]
                pins = pins[:-1]
            else:
                pins = pins[:4 if kind == "m" else 2]
            nets.update(pins)
        found[name] = (nets, instances)
    return found


def node_name(cell, path, nets):
    """The node of path (xq0.x) in a cell, through its instances or as an extraction flattens it (xq0_x), or
    None where the cell has no such net."""
    own, instances = nets[cell]
    if path in own:
        return path
    head, _, rest = path.partition(".")
    if rest and instances.get(head) in nets:
        inner = node_name(instances[head], rest, nets)
        if inner:
            return f"{head}.{inner}"
    flat = path.replace(".", "_")
    return flat if flat in own else None


def top_node(path, nets, top="dobrix_metered"):
    """The deck's name of a node given by its path under the top level (xvco.ring1, or vctrl), or None."""
    head, _, rest = path.partition(".")
    own, instances = nets[top]
    if not rest:
        return f"xdut.{path}" if path in own else None
    if instances.get(head) not in nets:
        return None
    inner = node_name(instances[head], rest, nets)
    return f"xdut.{head}.{inner}" if inner else None


def rest_levels(text):
    """({deck node: fraction of vdd} of the rest state, [paths the netlist lacks])."""
    nets = cell_nets(text)
    entries = []
    for block, words in REST.items():
        for word in words.split():
            name, level = word.split("=")
            entries.append((f"{block}.{name}".strip("."), float(level)))
    levels, missing = {}, []
    for path, level in entries:
        node = top_node(path, nets)
        if node is None:
            missing.append(path)
        else:
            levels[node] = level
    for word in PINS.split():
        name, level = word.split("=")
        levels[name] = float(level)
    return levels, missing


def follower_nodes(text):
    """({group: [deck nodes]} of FOLLOWERS, [paths the netlist lacks])."""
    nets = cell_nets(text)
    found, missing = {}, []
    for group, blocks in FOLLOWERS.items():
        found[group] = []
        for block, words in blocks.items():
            for name in words.split():
                node = top_node(f"{block}.{name}", nets)
                if node is None:
                    missing.append(f"{block}.{name}")
                else:
                    found[group].append(node)
    return found, missing


def latch_nodes(text):
    """{latch: (node, node)} of LATCHES in the deck's names; a latch the netlist lacks is an error."""
    nets = cell_nets(text)
    found = {}
    for latch, paths in LATCHES.items():
        nodes = tuple(top_node(path, nets) for path in paths)
        lacking = [path for path, node in zip(paths, nodes) if node is None]
        if lacking:
            raise MeasurementError(f"no net {' or '.join(lacking)} for {latch} in the netlist")
        found[latch] = nodes
    return found


def balanced_latches(log, vdd, latches):
    """The latches whose two nodes sit within BALANCE x vdd of each other in an operating-point log."""
    levels = {name.lower(): number(f"v({name})", text) for name, text in LEVEL.findall(log)}
    found = []
    for latch, nodes in latches.items():
        missing = [node for node in nodes if node not in levels]
        if missing:
            raise MeasurementError(f"no level of {' and '.join(missing)} in the log")
        if abs(levels[nodes[0]] - levels[nodes[1]]) < BALANCE * vdd:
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


def drawn_ua(currents, where):
    """The supply current in uA, which must be positive: nothing but the supply feeds the die, so a negative
    figure comes from nodes that are not at rest."""
    total = supply_current_ua(currents)
    if total < 0:
        raise MeasurementError(f"the {where} gives a negative supply current, {total:.4f} uA")
    return total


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


def agree(op_ua, powered_ua):
    """Whether the operating point and the transient give the same supply current, within AGREEMENT."""
    return abs(op_ua - powered_ua) <= AGREEMENT * max(abs(op_ua), abs(powered_ua))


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


def nodesets(levels):
    """.nodeset lines for {node: V}, eight nodes a line."""
    items = [f"v({node})={level:.6g}" for node, level in levels.items()]
    return [".nodeset " + " ".join(items[start:start + 8]) for start in range(0, len(items), 8)]


def held_nodes(text):
    """{group: deck node} of HELD; a group the netlist lacks is an error."""
    nets = cell_nets(text)
    found = {group: top_node(path, nets) for group, path in HELD.items()}
    lacking = [HELD[group] for group, node in found.items() if node is None]
    if lacking:
        raise MeasurementError(f"no net {', '.join(lacking)} to hold in the netlist")
    return found


def op_deck(header, cells, vdd, held):
    """The operating point of the metered top level with each floating group held at {group: V}. Newton starts
    from the rest state and the groups' levels, with gmin and source stepping off."""
    top, sources = top_and_sources()
    text = cells + "\n" + top
    levels = {node: level * vdd for node, level in rest_levels(text)[0].items()}
    for group, nodes in follower_nodes(text)[0].items():
        levels |= dict.fromkeys(nodes, held[group])
    holds = held_nodes(text)
    lines = ["* dobrix powered down, operating point", header, cells, top, *stimulus(vdd, "dobrix_metered"),
             "* floating groups held", *(f"vhold_{group} {node} 0 {held[group]:.9g}" for group, node in holds.items()),
             "* rest state with EN low", *nodesets(levels), f".option gminsteps=0 srcsteps=0 itl1={ITERATIONS}",
             ".control", "op", *(f"print i(vhold_{group})" for group in holds),
             *(f"print i({source})" for source in sources.values()),
             *(f"print v({node})" for nodes in latch_nodes(text).values() for node in nodes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def find_balance(evaluate, groups, vdd):
    """({group: V}, {group: A}, output, operating points run) where every holding source carries at most
    HOLD_CURRENT. evaluate({group: V}) runs one and returns ({group: A}, output), each current falling as its
    level rises, or raises NoOperatingPoint. Each group is searched between the rails by regula falsi
    (Illinois)."""
    runs = 0

    def nudged(levels):
        nonlocal runs
        for attempt in range(RETRIES + 1):
            shift = NUDGE * ((attempt + 1) // 2) * (-1) ** attempt
            moved = {group: level + shift if 0 <= level + shift <= vdd else level - shift
                     for group, level in levels.items()}
            runs += 1
            try:
                return moved, *evaluate(moved)
            except NoOperatingPoint as error:
                failure = error
        raise failure

    low, at_low, _ = nudged(dict.fromkeys(groups, 0.0))
    high, at_high, _ = nudged(dict.fromkeys(groups, vdd))
    for group in groups:
        if at_low[group] < -HOLD_CURRENT or at_high[group] > HOLD_CURRENT or at_low[group] == at_high[group]:
            raise NoOperatingPoint(f"the {group} group has no level between the rails where its source carries "
                                   f"no current ({at_low[group]:.3e} A at {low[group]:.4f} V, {at_high[group]:.3e} A "
                                   f"at {high[group]:.4f} V)")
    kept = dict.fromkeys(groups, 0)
    while runs < HOLD_EVALUATIONS:
        levels, currents, output = nudged(
            {group: (low[group] * at_high[group] - high[group] * at_low[group]) / (at_high[group] - at_low[group])
             for group in groups})
        if all(abs(currents[group]) <= HOLD_CURRENT for group in groups):
            return levels, currents, output, runs
        for group in groups:
            if currents[group] > 0:
                low[group], at_low[group] = levels[group], currents[group]
                if kept[group] == 1:
                    at_high[group] /= 2
                kept[group] = 1
            else:
                high[group], at_high[group] = levels[group], currents[group]
                if kept[group] == -1:
                    at_low[group] /= 2
                kept[group] = -1
    raise NoOperatingPoint(f"the floating groups' sources still carry more than {HOLD_CURRENT:.0e} A after "
                           f"{runs} operating points")


def held_operating_point(header, cells, vdd, folder):
    """find_balance's answer for the top level, one ngspice run for each operating point."""
    written = Path(folder) / "off_op.log"

    def evaluate(levels):
        written.unlink(missing_ok=True)
        try:
            log = spicerun.run(op_deck(header, cells, vdd, levels), folder, "off_op", minutes=10)
        except spicerun.SimulationError:
            # a transient op that fails after Newton is Newton's failure
            log = written.read_text() if written.exists() else ""
            if not TRANSIENT_OP.search(log):
                raise
        if TRANSIENT_OP.search(log):
            raise NoOperatingPoint(f"Newton did not converge from the rest state with the groups held at "
                                   f"{', '.join(f'{level:.4f} V' for level in levels.values())}, and the state that "
                                   "ngspice's transient op reaches in 10 us need not be at rest")
        printed = op_currents(log)
        missing = [group for group in levels if f"vhold_{group}" not in printed]
        if missing:
            raise MeasurementError(f"no current of vhold_{missing[0]} in the log")
        return {group: printed[f"vhold_{group}"] for group in levels}, log

    return find_balance(evaluate, list(HELD), vdd)


def latch_deck(header, cells, vdd):
    """The monitor alone with EN low and CLK_OUT high, each comparator latch started with q high, the state that
    a running monitor can leave and that EN's pull on qb must flip. The ladder is held at mid-supply."""
    text = cells + "\n" + settling.top_text()
    nets = cell_nets(text)
    levels = {}
    for word in REST["xmon"].split():
        path, level = word.split("=")
        levels[path] = float(level)
    levels |= {path: MID for path in FOLLOWERS["ladder"]["xmon"].split()}
    levels |= {"xlo.q": 1, "xlo.qb": 0, "xhi.q": 1, "xhi.qb": 0}
    found = {f"xmon.{node_name('monitor', path, nets)}": level * vdd for path, level in levels.items()
             if node_name("monitor", path, nets)}
    ladder = node_name("monitor", HELD["ladder"].split(".", 1)[1], nets)
    if ladder is None:
        raise MeasurementError(f"no net {HELD['ladder']} to hold in the netlist")
    lines = ["* monitor with EN low, comparator latches started with q high", header, text,
             "vdd vdd 0 {vdd}", "ven en 0 0", "vclk clk_out 0 {vdd}", "vref ref_clk 0 0",
             "xmon vdd 0 en clk_out ref_clk mon_lo mon_hi monitor", "clogic_lo mon_lo 0 10f", "clogic_hi mon_hi 0 10f",
             f"vhold_ladder xmon.{ladder} 0 {MID * vdd:.6g}", *nodesets(found),
             f".option gminsteps=0 srcsteps=0 itl1={ITERATIONS}",
             ".control", "op", *(f"print v(xmon.{side}.{node})" for side in ("xlo", "xhi") for node in ("q", "qb")),
             ".endc", ".end"]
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


def check_latches(header, cells, vdd, folder):
    """The comparator latches that stay high with EN low after starting high, from the latch deck."""
    log = spicerun.run(latch_deck(header, cells, vdd), folder, "off_latch", minutes=10)
    if TRANSIENT_OP.search(log):
        raise MeasurementError("Newton did not converge in the latch deck, and ngspice's transient op gives no "
                               "operating point")
    levels = {name.lower(): number(f"v({name})", text) for name, text in LEVEL.findall(log)}
    nodes = [f"xmon.{side}.{node}" for side in ("xlo", "xhi") for node in ("q", "qb")]
    if any(node not in levels for node in nodes):
        raise MeasurementError("no level of a comparator latch in the latch deck's log")
    return [side for side in ("xlo", "xhi") if levels[f"xmon.{side}.q"] > levels[f"xmon.{side}.qb"]]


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

    # Find the rest state and the latches in the netlist
    top, sources = top_and_sources()
    levels, absent = rest_levels(cells + "\n" + top)
    absent += follower_nodes(cells + "\n" + top)[1]
    try:
        latches = latch_nodes(cells + "\n" + top)
        held_nodes(cells + "\n" + top)
    except MeasurementError as error:
        print(f"off: {error}", file=sys.stderr)
        return 1
    print(f"off: Newton starts from the rest state at {len(levels)} nodes, with the {' and '.join(HELD)} groups "
          "held where their sources carry no current", flush=True)
    if absent:
        print(f"off: this netlist has no net {', '.join(absent)}, so Newton starts there from zero", flush=True)

    # Check that EN flips a comparator latch left high
    try:
        stuck = check_latches(header, cells, vdd, folder)
    except (spicerun.SimulationError, MeasurementError) as error:
        print(f"off: latch check: {error}", file=sys.stderr)
        return 1
    if stuck:
        print(f"off: {' and '.join(stuck)} keep q high against EN's pull on qb, and a die left in that state after "
              "a running monitor draws far above leakage", file=sys.stderr)
        return 1
    print("off: started with q high, both comparator latches flip to q low with EN low", flush=True)

    # Find the operating point
    readings, doubt = None, None
    try:
        held, carried, log, runs = held_operating_point(header, cells, vdd, folder)
        print(f"off: {runs} operating points to find the floating groups' levels", flush=True)
        for group, level in held.items():
            print(f"off: the {group} group rests at {level:.4f} V, where its source carries "
                  f"{carried[group] * 1e12:+.3f} pA", flush=True)
        readings = op_readings(log, sources)
        total = drawn_ua(readings, "operating point")
        balanced = balanced_latches(log, vdd, latches)
        if balanced:
            doubt = f"{' and '.join(balanced)} sit near balance, a state that no die holds"
    except (spicerun.SimulationError, NoOperatingPoint) as error:
        doubt = f"no operating point ({error})"
    except MeasurementError as error:
        print(f"off: {error}", file=sys.stderr)
        return 1
    if doubt:
        print(f"off: {doubt}, so the figures come from the transient", flush=True)
        readings = None
    else:
        print(f"off: supply current from the operating point: {total:.4f} uA", flush=True)

    # Run from power-up with EN low, as the check on the operating point or in its place
    try:
        late, early = tran_currents(spicerun.run(tran_deck(header, cells, vdd), folder, "off_tran", minutes=30))
        powered = drawn_ua(late, "transient")
    except (spicerun.SimulationError, MeasurementError) as error:
        print(f"off: {error}", file=sys.stderr)
        return 1
    moved = powered - supply_current_ua(early)
    print(f"off: {SETTLE * 1e6:.0f} us after power-up the supply current is {powered:.4f} uA, averaged over "
          f"{WINDOW * 1e6:.0f} us, and moved {moved:+.4f} uA against the {WINDOW * 1e6:.0f} us before", flush=True)
    from_op = readings is not None
    if from_op and not agree(total, powered):
        print(f"off: the operating point's {total:.4f} uA and the transient's {powered:.4f} uA differ by more than "
              f"{AGREEMENT:.0%}", file=sys.stderr)
        return 1
    if from_op:
        print(f"off: the operating point and the transient agree within {AGREEMENT:.0%}", flush=True)
    else:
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
    if from_op:
        print(f"power_up_current_ua = {powered:.5f}")
    print(f"simulator_cpu_minutes = {spicerun.cpu_seconds() / 60:.3f}")
    print(f"run_minutes = {(time.perf_counter() - began) / 60:.3f}")
    print(f"supply_current_ua = {total:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
