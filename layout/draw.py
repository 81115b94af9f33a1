# Shared drawing for the analog layouts

import re
from collections import defaultdict
from dataclasses import dataclass, field, replace
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0), "psd": (14, 0),
    "via1": (19, 0), "salblock": (28, 0), "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2),
    "nwell": (31, 0), "mim": (36, 0), "substrate": (40, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "extblock": (111, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "polyres": (128, 0), "vmim": (129, 0),
}

# All sizes in nm, on the kit's 5 nm grid
CONT = 160
CONT_ENCLOSURE = 70
VIA = 190
PAD = 290              # metal around a contact or via, 50 on every side
STUB = 200             # second metal from a terminal, vertical
TRACK = 200            # third metal, horizontal
TRACK_PITCH = 500
SPINE_PITCH = 600
SPAN_GAP = 600         # between two nets sharing a track
MIN_LENGTH = 800       # 0.144 um2 of 0.2 um wire (M2.d, M3.d)
DEVICE_GAP = 600
RING = 300             # tap ring width, one contact and its enclosure
RING_CLEARANCE = 500
CHANNEL_MARGIN = 300


# Netlist

@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: int = 0
    l: int = 0
    fingers: int = 1


def nm(text):
    scale = {"u": 1000, "n": 1, "p": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text)
    return round(float(match.group(1)) * scale.get(match.group(2), 1e9))


def read_netlist(path, top):
    """Flat device list of top, subcircuit nets named instance.net. SPICE names ignore case, so
    inner nets are kept in lower case and the ports as written."""
    subcircuits, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split("*")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = subcircuits[words[1]] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            current["lines"].append(words)

    def flatten(name, prefix, mapping):
        devices = []
        for words in subcircuits[name]["lines"]:
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words[1:] if "=" in word)
            model, nodes = nodes[-1], [mapping.get(node.lower(), prefix + node.lower()) for node in nodes[:-1]]
            if model in subcircuits:
                inner = dict(zip((port.lower() for port in subcircuits[model]["ports"]), nodes))
                devices += flatten(model, f"{prefix}{words[0]}.", inner)
            else:
                devices.append(Device(prefix + words[0], model, nodes, nm(params["w"]), nm(params["l"]),
                                      int(params.get("ng", 1))))
        return devices

    ports = subcircuits[top]["ports"]
    return ports, flatten(top, "", {port.lower(): port for port in ports})


def fold(devices, rows, widest):
    """Devices wider than widest drawn as equal fingers side by side, each on the 5 nm grid; LVS
    merges them back. Every device must be placed in exactly one row. Returns the devices and rows by
    finger."""
    placed = [name for row in rows for name in row.order]
    names = [device.name for device in devices]
    assert sorted(placed) == sorted(names), sorted(set(placed) ^ set(names))
    fingers, named = {}, {}
    for device in devices:
        count = -(-device.w // widest)
        while device.w % (5 * count):
            count += 1
        names = [device.name] if count == 1 else [f"{device.name}#{index}" for index in range(count)]
        for name in names:
            fingers[name] = Device(name, device.model, device.nets, device.w // count, device.l)
        named[device.name] = names
    rows = [replace(row, order=[finger for name in row.order for finger in named[name]]) for row in rows]
    return fingers, rows


# Drawing

@dataclass
class Stub:
    net: str
    x: int
    y: int          # the pad's via1
    channel: str


@dataclass
class Block:
    cell: gdstk.Cell
    stubs: list = field(default_factory=list)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), *LAYER[layer]))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + size - half, y + size - half)

    def via(self, lower, x, y):
        """The cut alone: the wires on both sides enclose it."""
        self.square(f"via{lower}", x, y, VIA)

    def label(self, net, x, y):
        self.square("metal3_pin", x, y, TRACK)
        self.cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=LAYER["metal3_pin"][0], texttype=LAYER["metal3_pin"][1]))


def contacts_along(length):
    """Centres of contacts in a run of diffusion this long, spread evenly between its enclosures."""
    usable = length - 2 * CONT_ENCLOSURE
    count = max(1, (usable + 180) // (CONT + 180))
    if count == 1:
        return [length // 2]
    step = (usable - CONT) / (count - 1)
    return [round((CONT_ENCLOSURE + CONT // 2 + index * step) / 5) * 5 for index in range(count)]


def mos_width(device):
    return device.l + (740 if device.w < 300 else 680)


def mos(block, device, x, base, flip, gate_channel, sd_channel):
    """One finger, source on the left. Unflipped the diffusion sits on base with the gate pad below and
    the source and drain pads above; flipped it hangs from base."""
    sign = -1 if flip else 1

    def box(layer, x0, y0, x1, y1):
        ya, yb = sorted((base + sign * y0, base + sign * y1))
        block.box(layer, x + x0, ya, x + x1, yb)

    w, l = device.w, device.l
    narrow = w < 300
    gate_x = 370 if narrow else 340
    width = mos_width(device)
    top = 300 if narrow else w
    drain_x = gate_x + l + (140 if narrow else 110) + CONT // 2
    columns = {"source": 150, "drain": drain_x}

    # diffusion
    if narrow:
        box("activ", 0, 150 - w // 2, width, 150 + w // 2)
        box("activ", 0, 0, 300, 300)
        box("activ", width - 300, 0, width, 300)
        body = (150 - w // 2, 150 + w // 2)
    else:
        box("activ", 0, 0, width, w)
        body = (0, w)

    # gate and its contact pad
    pad = max(l, 300)
    centre = gate_x + l // 2
    box("poly", gate_x, -300, gate_x + l, body[1] + 180)
    box("poly", centre - pad // 2, -600, centre + pad - pad // 2, -300)
    box("cont", centre - CONT // 2, -530, centre + CONT // 2, -370)
    box("metal1", centre - 150, -610, centre + 150, -290)
    block.via(1, x + centre, base + sign * -450)
    block.stubs.append(Stub(device.nets[1], x + centre, base + sign * -450, gate_channel))

    # source and drain
    for role, column in columns.items():
        spots = [150] if narrow else contacts_along(w)
        for spot in spots:
            box("cont", column - CONT // 2, spot - CONT // 2, column + CONT // 2, spot + CONT // 2)
        box("metal1", column - CONT // 2, spots[0] - CONT // 2 - 50, column + CONT // 2, top + 330)
        box("metal1", column - PAD // 2, top + 185, column + PAD - PAD // 2, top + 475)
        block.via(1, x + column, base + sign * (top + 330))
        net = device.nets[0] if role == "drain" else device.nets[2]
        block.stubs.append(Stub(net, x + column, base + sign * (top + 330), sd_channel))

    return width, (-600, top + 475)


@dataclass
class Terminals:
    """Where a drawn array's terminals lie, in the block's nm."""
    gates: list         # (x, y) of each gate contact pad
    drain: tuple        # (left, right, y) of the drains' bar, y at its middle
    source: tuple       # (left, right, y) of the sources' bar
    strips: list        # x of every diffusion strip, sources at even places


def array_width(device):
    return 300 + device.fingers * (device.l + 380)


def array(block, device, x, base, flip, pads=("left", "right")):
    """device.fingers gates of w/fingers each on one diffusion, strips alternating from a source at the left.
    Unflipped the diffusion sits on base: the gates join in a poly bar under it and the drains in a bar
    under that, their strips crossing the poly; the sources join in a bar along the top. The poly bar is
    contacted under the end strips named in pads, where those are sources."""
    sign = -1 if flip else 1

    def y_of(y):
        return base + sign * y

    def box(layer, x0, y0, x1, y1):
        ya, yb = sorted((y_of(y0), y_of(y1)))
        block.box(layer, x + x0, ya, x + x1, yb)

    count, l = device.fingers, device.l
    w = round(device.w / count / 5) * 5
    assert w >= 300, f"{device.name}: fingers of {w} nm are too narrow to contact"
    pitch, width = l + 380, array_width(device)
    strips = [150 + index * pitch for index in range(count + 1)]
    spots = contacts_along(w)

    # diffusion and gates
    box("activ", 0, 0, width, w)
    for index in range(count):
        box("poly", 340 + index * pitch, -300, 340 + index * pitch + l, w + 180)
    box("poly", 0, -600, width, -300)

    # gate contacts under the outer sources
    gates = []
    for index in sorted({{"left": 0, "right": count}[pad] for pad in pads}):
        if index % 2 == 0:
            column = strips[index]
            box("cont", column - CONT // 2, -530, column + CONT // 2, -370)
            box("metal1", column - 150, -610, column + 150, -290)
            gates.append((column, -450))

    # strips, drains down across the poly bar and sources up
    for index, column in enumerate(strips):
        for spot in spots:
            box("cont", column - CONT // 2, spot - CONT // 2, column + CONT // 2, spot + CONT // 2)
        if index % 2:
            box("metal1", column - CONT // 2, -1080, column + CONT // 2, spots[-1] + CONT // 2 + 50)
        else:
            box("metal1", column - CONT // 2, spots[0] - CONT // 2 - 50, column + CONT // 2, w + 475)
    drains, sources = strips[1::2], strips[0::2]
    box("metal1", drains[0] - PAD // 2, -1080, drains[-1] + PAD - PAD // 2, -790)
    box("metal1", sources[0] - PAD // 2, w + 185, sources[-1] + PAD - PAD // 2, w + 475)

    return Terminals([(x + gate, y_of(y)) for gate, y in gates],
                     (x + drains[0] - PAD // 2, x + drains[-1] + PAD - PAD // 2, y_of(-935)),
                     (x + sources[0] - PAD // 2, x + sources[-1] + PAD - PAD // 2, y_of(w + 330)),
                     [x + strip for strip in strips])


def array_in_row(block, device, x, base, flip, gate_channel, sd_channel):
    """An array with one stub for each terminal: gate and drain to the gate side, source to the other."""
    ends = array(block, device, x, base, flip, pads=("left",))
    spots = ((ends.gates[0], device.nets[1], gate_channel), ((ends.strips[1], ends.drain[2]), device.nets[0], gate_channel),
             ((ends.strips[0], ends.source[2]), device.nets[2], sd_channel))
    for (x_at, y_at), net, channel in spots:
        block.via(1, x_at, y_at)
        block.stubs.append(Stub(net, x_at, y_at, channel))
    w = round(device.w / device.fingers / 5) * 5
    return array_width(device), (-1080, w + 475)


def ring(block, x0, y0, x1, y1, kind, net, channel, stub_up):
    """Tap ring on the given inner box: substrate ties for nmos, well ties for pmos. Every row has its
    own ring, so no device is more than a few um from a tie. With no channel the ring has no tie stub."""
    outer = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
    for box in ((outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)):
        block.box("activ", *box)
        block.box("metal1", *box)
        if kind == "n":
            block.box("substrate", *box)
    if kind == "n":
        for box in ((outer[0] - 30, outer[1] - 30, outer[2] + 30, y0 + 30), (outer[0] - 30, y1 - 30, outer[2] + 30, outer[3] + 30),
                    (outer[0] - 30, y0, x0 + 30, y1), (x1 - 30, y0, outer[2] + 30, y1)):
            block.box("psd", *box)

    # contacts every 500 along each side
    centre = RING // 2
    for x in range(outer[0] + 400, outer[2] - 300, 500):
        block.square("cont", x, outer[1] + centre, CONT)
        block.square("cont", x, outer[3] - centre, CONT)
    for y in range(y0 + 250, y1 - 150, 500):
        block.square("cont", outer[0] + centre, y, CONT)
        block.square("cont", outer[2] - centre, y, CONT)

    # one tie up or down into the channel
    if channel:
        x, y = outer[0] + centre, (outer[3] - centre) if stub_up else (outer[1] + centre)
        block.via(1, x, y)
        block.stubs.append(Stub(net, x, y, channel))
    if kind == "p":
        block.box("nwell", outer[0] - 240, outer[1] - 240, outer[2] + 240, outer[3] + 240)
    return outer


@dataclass
class Row:
    kind: str                   # "n" or "p"
    order: list                 # device names, left to right
    gate_channel: str
    sd_channel: str
    tie: str                    # the ring's net
    offset: int = 0             # row start against the other rows, nm
    arrays: bool = False        # every device on one diffusion with all its fingers


def row_extent(devices, row):
    """(height below base, height above base) of a row's devices, with its ring."""
    if row.arrays:
        reach = max(round(devices[name].w / devices[name].fingers / 5) * 5 for name in row.order) + 475
        low, high = 1080, reach
    else:
        reach = max((300 if devices[name].w < 300 else devices[name].w) for name in row.order) + 475
        low, high = 600, reach
    if row.kind == "p":
        low, high = high, low
    margin = RING_CLEARANCE + RING
    return low + margin, high + margin


def draw_row(block, devices, row, x0, base):
    margin = RING_CLEARANCE + RING
    x0 += row.offset
    x = x0 + margin
    lowest, highest = base, base
    draw = array_in_row if row.arrays else mos
    for name in row.order:
        width, (low, high) = draw(block, devices[name], x, base, row.kind == "p", row.gate_channel, row.sd_channel)
        if row.kind == "p":
            low, high = -high, -low
        lowest, highest = min(lowest, base + low), max(highest, base + high)
        x += width + DEVICE_GAP
    right = x - DEVICE_GAP
    if row.kind == "p":
        deepest = max((round(devices[name].w / devices[name].fingers / 5) * 5 if row.arrays else devices[name].w)
                      for name in row.order)
        block.box("psd", x0 + margin - 180, base - deepest - 300, right + 180, base + 300)
    ring(block, x0 + margin - RING_CLEARANCE, lowest - RING_CLEARANCE, right + RING_CLEARANCE, highest + RING_CLEARANCE,
         row.kind, row.tie, row.sd_channel, row.kind == "n")


def reach_of(left, right):
    """A track's ends: past its outer vias and at least MIN_LENGTH long."""
    grow = max(150, -(-(MIN_LENGTH - (right - left)) // 10) * 5)
    return left - grow, right + grow


def pack_tracks(spans):
    """Left-edge packing of {net: (left, right)} into tracks: {net: track index}, track count."""
    ends, place = [], {}
    for net, (left, right) in sorted(((net, reach_of(*span)) for net, span in spans.items()), key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if end + SPAN_GAP <= left:
                ends[index], place[net] = right, index
                break
        else:
            place[net] = len(ends)
            ends.append(right)
    return place, len(ends)


def channel_spans(stubs, channel, spine_x):
    """{net: (left, right)} of a channel's tracks: from the net's outer stubs, out to its spine."""
    spans = {}
    for stub in stubs:
        if stub.channel == channel:
            left, right = spans.get(stub.net, (stub.x, stub.x))
            spans[stub.net] = (min(left, stub.x), max(right, stub.x))
    for net in spans:
        if net in spine_x:
            spans[net] = (min(spans[net][0], spine_x[net]), max(spans[net][1], spine_x[net]))
    return spans


def route(block, channels, spine_x, ports, reach=None):
    """Tracks in each channel, stubs up or down to them, and spines joining a net's tracks, some of them
    going on to fourth-via drops at the heights in reach."""
    reach = reach or {}
    by_channel = defaultdict(list)
    for stub in block.stubs:
        by_channel[stub.channel].append(stub)
    tracks = defaultdict(list)
    for name, (bottom, _) in channels.items():
        spans = channel_spans(by_channel[name], name, spine_x)
        place, _ = pack_tracks(spans)
        for net, index in place.items():
            y = bottom + CHANNEL_MARGIN + index * TRACK_PITCH
            left, right = spans[net]
            start, end = reach_of(left, right)
            block.box("metal3", start, y - TRACK // 2, end, y + TRACK // 2)
            tracks[net].append((y, left))
        for stub in by_channel[name]:
            y = bottom + CHANNEL_MARGIN + place[stub.net] * TRACK_PITCH
            low, high = sorted((stub.y, y))
            low, high = min(low, high - MIN_LENGTH + 290), max(high, low + MIN_LENGTH - 290)
            block.box("metal2", stub.x - STUB // 2, low - 145, stub.x + STUB // 2, high + 145)
            block.via(2, stub.x, y)

    for net, x in spine_x.items():
        ys = [y for y, _ in tracks[net]]
        ends = ys + reach.get(net, [])
        block.box("metal4", x - STUB // 2, min(ends) - 145, x + STUB // 2, max(ends) + 145)
        for y in ys:
            block.via(3, x, y)
        for y in reach.get(net, []):
            block.via(4, x, y)

    for net in ports:
        y, left = min(tracks[net])
        block.label(net, left, y)
    return tracks


def channel_height(block, channel, spine_x):
    return 2 * CHANNEL_MARGIN + (pack_tracks(channel_spans(block.stubs, channel, spine_x))[1] - 1) * TRACK_PITCH


def channel_order(rows):
    order = []
    for row in rows:
        pair = (row.gate_channel, row.sd_channel) if row.kind == "n" else (row.sd_channel, row.gate_channel)
        order += [channel for channel in pair if channel not in order]
    return order


def place_spines(block, order, fixed):
    """A spine for every net with tracks in more than one channel, on the free slot nearest the middle
    of its stubs. Two spines share a slot only where their channels do not overlap."""
    held = defaultdict(set)
    xs = defaultdict(list)
    for stub in block.stubs:
        held[stub.net].add(order.index(stub.channel))
        xs[stub.net].append(stub.x)
    spine_x, taken = dict(fixed), defaultdict(list)
    for net, x in fixed.items():
        taken[x // SPINE_PITCH].append((min(held[net]), max(held[net])))
    for net in sorted(held, key=lambda net: (-len(held[net]), net)):
        if net in spine_x or len(held[net]) < 2:
            continue
        low, high = min(held[net]), max(held[net])
        middle = sorted(xs[net])[len(xs[net]) // 2] // SPINE_PITCH
        for offset in sorted(range(-200, 201), key=abs):
            slot = middle + offset
            if slot > 0 and all(high < a or low > b for a, b in taken[slot]):
                taken[slot].append((low, high))
                spine_x[net] = slot * SPINE_PITCH + SPINE_PITCH // 2
                break
    return spine_x


def stack(devices, rows, fixed, block, exits=()):
    """Rows placed in x first, so the channels know their stubs, their spines and so their heights."""
    extents = [row_extent(devices, row) for row in rows]
    for row in rows:
        draw_row(block, devices, row, 0, 0)
    block.stubs += [Stub(net, x, 0, channel) for net, x, channel in exits]
    spine_x = place_spines(block, channel_order(rows), fixed)
    heights = {channel: channel_height(block, channel, spine_x) for channel in channel_order(rows)}
    return spine_x, heights, extents


def draw_block(name, devices, rows, ports, fixed=None, below=None, above=None, exits=()):
    """Rows and channels from the bottom. below(block, y) draws under the first channel and gives its
    height; above(block, y, spine_x) draws over the last and gives {net: [heights of fourth-via drops]}.
    exits, (net, x, channel), take a net's stub from its track up to the top edge of that channel."""
    scratch = Block(gdstk.Cell("scratch"))
    if below:
        below(scratch, 0)
    spine_x, heights, extents = stack(devices, rows, fixed or {}, scratch, exits)
    block = Block(gdstk.Cell(name))
    y, channels = below(block, 0) if below else 0, {}
    for row, (low, high) in zip(rows, extents):
        first, second = (row.gate_channel, row.sd_channel) if row.kind == "n" else (row.sd_channel, row.gate_channel)
        if first not in channels:
            channels[first] = (y, y + heights[first])
            y += heights[first]
        base = y + low
        draw_row(block, devices, row, 0, base)
        y = base + high
        channels[second] = (y, y + heights[second])
        y += heights[second]
    block.stubs += [Stub(net, x, channels[channel][1], channel) for net, x, channel in exits]
    reach = above(block, y, spine_x) if above else {}
    block.tracks = route(block, channels, spine_x, ports, reach)
    block.channels, block.top = channels, y
    return block



MIM_MARGIN = 600        # fifth metal around a MIM


def slot(x):
    return x // SPINE_PITCH * SPINE_PITCH + SPINE_PITCH // 2


def resistor(block, device, x0, y, channel):
    """rppd lying along x, one head at each end, each head's stub going up into channel."""
    length, width = device.l, device.w
    block.box("polyres", x0, y, x0 + length, y + width)
    block.box("salblock", x0, y - 200, x0 + length, y + width + 200)
    block.box("psd", x0 - 610, y - 180, x0 + length + 610, y + width + 180)
    block.box("extblock", x0 - 610, y - 200, x0 + length + 610, y + width + 200)
    for head, sign, net in ((x0, -1, device.nets[0]), (x0 + length, 1, device.nets[1])):
        a, b = sorted((head, head + sign * 430))
        block.box("poly", a, y, b, y + width)
        a, b = sorted((head + sign * 200, head + sign * 360))
        block.box("cont", a, y + 70, b, y + width - 70)
        a, b = sorted((head + sign * 130, head + sign * 430))
        block.box("metal1", a, y + 20, b, y + width - 20)
        x = head + sign * 280
        block.via(1, x, y + width // 2)
        block.stubs.append(Stub(net, x, y + width // 2, channel))


def mim(block, x0, y0, w, l):
    """cap_cmim as the kit draws it: MIM, its via array and the top plate."""
    block.box("mim", x0, y0, x0 + w, y0 + l)
    block.box("topmetal1", x0 - 40, y0 - 40, x0 + w + 40, y0 + l + 40)
    for x in range(x0 + 380, x0 + w - 800 + 1, 1260):
        for y in range(y0 + 380, y0 + l - 800 + 1, 1260):
            block.box("vmim", x, y, x + 420, y + 420)


def top_plate_drop(block, x, plate_bottom):
    """Top metal tab down from a MIM past its fifth-metal plate to a landing, and the fourth via there.
    Returns the height of the fourth via."""
    landing = plate_bottom - 800
    block.box("topmetal1", x - 820, landing - 630, x + 820, plate_bottom + MIM_MARGIN)
    block.square("topvia1", x, landing, 420)
    block.box("metal5", x - 310, landing - 900, x + 310, landing + 310)
    block.via(4, x, landing - 600)
    return landing - 600
