"""CNT_CLK tree check on the routed netlist"""

import re
from collections import defaultdict, deque
from dataclasses import dataclass, field


class NetlistError(Exception):
    pass


# Output pins of the kit's standard cells (sg13g2_stdcell.v); every other pin is an input
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "Z", "L_HI", "L_LO"}
TREE_CELL = re.compile(r"sg13g2_(buf|inv)_\d+")
FLOP_CELL = re.compile(r"sg13g2_s?df\w+")
DIODE_CELL = re.compile(r"sg13g2_antennanp")

# The registers that run on CNT_CLK: the counter's binary and Gray count and every register of the watchdog
CNT_CLK_REGISTERS = re.compile(r"(counter\.(binary|gray)\[\d+\]|watchdog\..+)")

TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][\w$]*)|(\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)|([()\[\]{},.;:=#]))")


@dataclass
class Netlist:
    module: str
    ports: dict = field(default_factory=dict)           # name -> direction
    instances: dict = field(default_factory=dict)       # name -> (cell, {pin: net})
    aliases: list = field(default_factory=list)         # (left net, right net) from assign


@dataclass
class ClockTree:
    buffers: list
    gates: list              # (instance, cell, pin) of every cell on the tree that is not a buffer or inverter
    flops: list              # flops reached through buffers and inverters only
    gated_flops: list        # flops reached through a gate
    misses: list             # CNT_CLK registers not reached ungated, and other flops on the tree


def tokens(text):
    """Verilog tokens of a netlist, comments removed. Escaped names lose their backslash."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    found = []
    while True:
        match = TOKEN.match(text, position)
        if match is None:
            rest = text[position:].strip()
            if rest:
                line = text.count("\n", 0, position) + 1
                raise NetlistError(f"unreadable netlist text at line {line}: {rest[:40]!r}")
            return found
        escaped, name, number, symbol = match.groups()
        found.append(escaped[1:] if escaped else name or number or symbol)
        position = match.end()


def statements(words):
    statement = []
    for word in words:
        if word == ";":
            yield statement
            statement = []
        elif word == "endmodule" and not statement:
            yield [word]
        else:
            statement.append(word)
    if statement:
        raise NetlistError(f"netlist ends inside a statement: {' '.join(statement[:8])}")


def net_name(words, where):
    """One net from a token list: a name, a name with a bit select, or a constant (None)."""
    if len(words) == 1:
        return None if re.fullmatch(r"\d+'[bB][01]", words[0]) else words[0]
    if len(words) == 4 and words[1] == "[" and words[3] == "]" and words[2].isdigit():
        return f"{words[0]}[{words[2]}]"
    raise NetlistError(f"unreadable net {' '.join(words)!r} in {where}")


def instance(words):
    """cell name ( .PIN(net), ... ) as (cell, name, {pin: net})."""
    cell, name = words[0], words[1]
    if words[2] != "(" or words[-1] != ")":
        raise NetlistError(f"unreadable instance {name} of {cell}")
    pins = {}
    body = words[3:-1]
    index = 0
    while index < len(body):
        if body[index] != "." or body[index + 2] != "(":
            raise NetlistError(f"instance {name}: connections must be by name")
        pin = body[index + 1]
        close = body.index(")", index + 3)
        inside = body[index + 3:close]
        if pin in pins:
            raise NetlistError(f"instance {name}: pin {pin} given twice")
        pins[pin] = net_name(inside, f"{name}.{pin}") if inside else None
        index = close + 1
        if index < len(body):
            if body[index] != ",":
                raise NetlistError(f"instance {name}: missing comma after pin {pin}")
            index += 1
    return cell, name, pins


def read_netlist(text, module):
    """The named module of a structural netlist of the kit's cells."""
    netlist = None
    ended = False
    for words in statements(tokens(text)):
        head = words[0]
        if head == "module":
            if netlist is not None and not ended:
                raise NetlistError("module inside a module")
            current = words[1]
            ended = False
            if current == module:
                netlist = Netlist(module)
            continue
        if head == "endmodule":
            ended = True
            if netlist is not None and netlist.module == module and not netlist.instances:
                raise NetlistError(f"module {module} holds no instance")
            continue
        if netlist is None or ended or netlist.module != module:
            continue
        if head in ("input", "output", "inout"):
            names = [word for word in words[1:] if word not in (",",)]
            if names and names[0] == "[":
                names = names[5:]
            for name in names:
                netlist.ports[name] = head
        elif head == "wire":
            continue
        elif head == "assign":
            equals = words.index("=")
            netlist.aliases.append((net_name(words[1:equals], "assign"), net_name(words[equals + 1:], "assign")))
        elif len(words) >= 4 and head.startswith("sg13g2_"):
            cell, name, pins = instance(words)
            if name in netlist.instances:
                raise NetlistError(f"instance {name} given twice")
            netlist.instances[name] = (cell, pins)
        else:
            raise NetlistError(f"unreadable netlist statement: {' '.join(words[:8])}")
    if netlist is None:
        raise NetlistError(f"netlist has no module {module}")
    if not ended:
        raise NetlistError(f"module {module} has no endmodule")
    return netlist


def register_name(instance_name):
    """The RTL register of a flop instance, as the flow names it (counter.binary[0]$_DFF_PN0_)."""
    return instance_name.split("$", 1)[0]


def trace(netlist, port):
    """Every cell that the clock port reaches, through buffers and inverters and past any other cell."""
    if netlist.ports.get(port) != "input":
        raise NetlistError(f"{port} is not an input of {netlist.module}")
    same = defaultdict(set)
    for left, right in netlist.aliases:
        if left is not None and right is not None:
            same[left].add(right)
            same[right].add(left)
    loads = defaultdict(list)
    for name, (cell, pins) in netlist.instances.items():
        for pin, net in pins.items():
            if net is not None and pin not in OUTPUT_PINS:
                loads[net].append((name, pin))

    buffers, gates, flops, gated = [], [], [], []
    seen_nets = set()
    seen_cells = set()
    queue = deque([(port, False)])
    while queue:
        net, behind_gate = queue.popleft()
        if net in seen_nets:
            continue
        seen_nets.add(net)
        queue.extend((other, behind_gate) for other in same[net])
        for name, pin in loads[net]:
            if (name, pin) in seen_cells:
                continue
            seen_cells.add((name, pin))
            cell, pins = netlist.instances[name]
            outputs = [pins[out] for out in OUTPUT_PINS if pins.get(out) is not None]
            if DIODE_CELL.fullmatch(cell):
                continue
            if FLOP_CELL.fullmatch(cell) and pin == "CLK":
                (gated if behind_gate else flops).append(name)
                continue
            if TREE_CELL.fullmatch(cell):
                buffers.append(name)
                queue.extend((out, behind_gate) for out in outputs)
                continue
            gates.append((name, cell, pin))
            queue.extend((out, True) for out in outputs)

    # Hold the flops reached against the CNT_CLK registers
    expected = {name for name, (cell, _) in netlist.instances.items()
                if FLOP_CELL.fullmatch(cell) and CNT_CLK_REGISTERS.fullmatch(register_name(name))}
    misses = sorted((expected - set(flops)) | (set(flops) - expected) | set(gated))
    return ClockTree(sorted(buffers), gates, sorted(flops), sorted(gated), misses)


def registers(flops):
    """Flop instances as registers with their bit ranges (counter.binary[0:5])."""
    bits = defaultdict(list)
    for name in flops:
        match = re.fullmatch(r"(.+)\[(\d+)\]", register_name(name))
        if match:
            bits[match.group(1)].append(int(match.group(2)))
        else:
            bits[register_name(name)] = []
    return [f"{name}[{min(found)}:{max(found)}]" if len(found) > 1 else
            f"{name}[{found[0]}]" if found else name for name, found in sorted(bits.items())]
