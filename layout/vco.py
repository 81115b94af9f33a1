# Ring oscillator layout

import argparse
from collections import defaultdict
from dataclasses import dataclass, replace
from pathlib import Path

import gdstk

from layout.draw import (LAYER, PAD, RING, RING_CLEARANCE, ROOT, STUB, TRACK, TRACK_PITCH, Block, Row, Stub, array,
                         array_width, draw_block, draw_row, read_netlist, resistor, ring, slot, top_plate_drop)

# Stages along the row, left to right: every ring wire spans one or two pitches
ORDER = [1, 5, 2, 4, 3]
CORE_X = RING + RING_CLEARANCE
ROOM = 7500             # largest MIM side a slot takes
PLATE = 600             # fifth metal around a MIM (MIM.c)
TAB = 1200              # fifth metal below a MIM, holding its fourth via 0.81 um clear of the MIM
SLOT_GAP = 300          # between the plates of two slots
TM1_WIDTH = 1640        # TM1.a
STAGE_GAP = 300         # between stages, whose ties and wells merge
LANE_PITCH = 500
HOLE = 380              # pad on a metal between two stacked vias, over the 0.144 um2 minimum area
EXIT_PITCH = 600
RING_TRACK_PITCH = 1500

# Middle channel of a stage, from the bottom: lines for the nmos side, the ring wires in a band of their
# own, lines for the pmos side. Neighbouring ring wires are two stages apart, 72 degrees in phase.
TRACKS = ["buf", "nbias", "BAND0", "BAND1", "BAND2", "enb", "EN", "ring1", "ring3", "ring5", "ring2", "ring4",
          "d_n", "e_n", "f_n", "g_n", "pbias"]
RINGS = [f"ring{stage}" for stage in range(1, 6)]
LINES = ["nbias", "BAND0", "BAND1", "BAND2", "enb", "EN", "d_n", "e_n", "f_n", "g_n", "pbias"]
SWITCHES = {"a": "BAND0", "b": "BAND1", "c": "BAND2", "d": "d_n", "e": "e_n", "f": "f_n", "g": "g_n"}
# Devices every stage has, sized alike
SHARED = ("ps", "pi", "ni", "ns", "pb", "nb") + tuple(f"s{switch}" for switch in SWITCHES) \
    + tuple(f"c{cap}" for cap in "zabcdefg")

# MIM slots of a stage, (column, row) from the bottom left. The middle slot holds the ring node's landing
# on the top plate, and every MIM sits in its slot against the middle one, so the top plate's bridges stay
# short at any size up to ROOM.
SLOTS = {"z": (0, 0), "a": (1, 0), "b": (2, 0), "c": (0, 1), "d": (2, 1), "e": (0, 2), "f": (1, 2), "g": (2, 2)}

# Bias generator, reference, start-up and decode: rows from the bottom. Every row keeps both its channels
# to itself, because stubs entering one channel from both sides can land on the same x.
BIAS_ROWS = [
    Row("n", ["Xnd3", "Xnd2", "Xnd1", "Xpin", "Xtn", "Xfix", "Xnd0", "Xofn", "Xn1", "Xen", "Xr1", "Xr2", "Xenr",
              "Xsu2", "Xsu3", "Xofx", "Xofy", "Xofs", "Xein",
              "Xddna", "Xddnb", "Xdena", "Xdenb", "Xdfna", "Xdfnb", "Xdgna", "Xdgnb", "Xdgnc"],
        "g0", "s0", "VSS", arrays=True),
    Row("p", ["Xp1", "Xpd1", "Xpd2", "Xpd3", "Xpc3", "Xpc2", "Xpc1"], "g1", "s1", "VDD", arrays=True),
    Row("p", ["Xsub", "Xtp", "Xpip", "Xpo", "Xpa", "Xpb", "Xofq", "Xsu1", "Xeip",
              "Xddpa", "Xddpb", "Xdepa", "Xdepb", "Xdfpa", "Xdfpb", "Xdgpa", "Xdgpb", "Xdgpc"], "g2", "s2", "VDD",
        arrays=True),
]
# Nets that leave the bias block's top channel on the left and climb to the stages
EXITS = ["VDD", "VSS"] + LINES
# Gate filter of Xfix: seven bars in series from nd0, stacked and joined head to head on first metal
FILTER = tuple(f"Xrf{index}" for index in range(1, 8))
FILTER_CAP = "Xcf"
# rppd bars under the bias rows, from the bottom. Each row names the item whose left end it starts over
# (None for the cell's edge) and then its items. The filter stands beside the tall source resistor of the
# mirror input, and the second row sits on the filter within that resistor's height.
RESISTOR_ROWS = [(None, ["Xrdn", FILTER]), (FILTER, ["Xrr", "Xrn", "Xrdf"]), (None, ["Xrp", "Xrsub"])]
BAR_LEFT = 610          # first head's implant at the cell's edge
BAR_GAP = 1200          # between two bars' ends, their implants merged
BAR_PITCH = 2000        # of the filter's stack
LANDING = 3000          # strip under the filter's MIM for its top plate's drop


@dataclass
class Moved(Block):
    """A block drawn at an offset, for one stage's own parts in the top cell."""
    dx: int = 0
    dy: int = 0

    def box(self, layer, x0, y0, x1, y1):
        super().box(layer, x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)

    def label(self, net, x, y):
        self.square("metal3_pin", x, y, TRACK)
        self.cell.add(gdstk.Label(net, ((x + self.dx) / 1000, (y + self.dy) / 1000), layer=LAYER["metal3_pin"][0],
                                  texttype=LAYER["metal3_pin"][1]))


def finger(device):
    return round(device.w / device.fingers / 5) * 5


def vias(block, x, y, low, high):
    """Vias from metal low up to metal high at one spot, with pads on the metals between."""
    for level in range(low, high):
        block.via(level, x, y)
    for level in range(low + 1, high):
        block.square(f"metal{level}", x, y, HOLE)


def span(a, b):
    """A wire's ends, past both end vias and at least 0.8 um apart."""
    low, high = sorted((a, b))
    low, high = low - 145, high + 145
    if high - low < 800:
        grow = -(-(800 - (high - low)) // 10) * 5
        low, high = low - grow, high + grow
    return low, high


def vertical(block, level, x, y0, y1, width=STUB):
    low, high = span(y0, y1)
    block.box(f"metal{level}", x - width // 2, low, x + width - width // 2, high)


def horizontal(block, level, x0, x1, y, width=TRACK):
    low, high = span(x0, x1)
    block.box(f"metal{level}", low, y - width // 2, high, y + width - width // 2)


def mim(block, x0, y0, w, l):
    """cap_cmim as the kit's PCell draws it: the MIM and its vias to the top plate, 0.36 um inside."""
    def spots(start, size):
        count = (size - 720 + 840) // 1260
        offset = (size - (count * 1260 - 840 + 720)) // 10 * 5
        return [start + offset + 360 + index * 1260 for index in range(count)]

    block.box("mim", x0, y0, x0 + w, y0 + l)
    for x in spots(x0, w):
        for y in spots(y0, l):
            block.box("vmim", x, y, x + 420, y + 420)


class Stage:
    """One stage drawn once, from stage 1's devices, and what each stage adds to its own copy."""

    def __init__(self, devices):
        part = {name: devices[f"X{name}1"] for name in SHARED}
        part["ne"] = devices["Xne1"]
        holds = [devices[f"Xpe{k}"] for k in range(1, 6)]
        part["hold_p"] = next(device for device in holds if device.model.endswith("pmos"))
        part["hold_n"] = next(device for device in holds if device.model.endswith("nmos"))
        self.part = part
        for k in range(2, 6):
            for name in SHARED:
                mine, first = devices[f"X{name}{k}"], part[name]
                assert (mine.model, mine.w, mine.l, mine.fingers) == (first.model, first.w, first.l, first.fingers), \
                    f"X{name}{k} differs from X{name}1, so the stages cannot share one drawing"
        self.place()

    def place(self):
        part = self.part
        ns, ne, ni = part["ns"], part["ne"], part["ni"]

        # nmos core: Xns on the bottom tie, the enable above it, the inverter beside the enable
        self.base_ns = RING + PAD + 185 + finger(ns)
        self.base_ne = self.base_ns + 1265 + finger(ne)
        self.base_ni = self.base_ns + 1265 + finger(ni)
        self.x_ns = CORE_X
        self.x_ne = CORE_X + array_width(ns) - array_width(ne)
        self.connector = CORE_X + array_width(ns) + 180
        self.x_ni = self.connector + PAD + 210

        # nmos side row: hold slot, tap inverter, band switches, gate sides level with the inverter's
        names = ["hold_n", "nb", "sa", "sb", "sc"]
        x = self.x_ni + array_width(ni) + 900
        self.x_side_n = {}
        for name in names:
            self.x_side_n[name] = x
            x += array_width(part[name]) + 1000
        n_top = max(self.base_ne, self.base_ni) + 1080
        self.n_inner_top = n_top + RING_CLEARANCE
        self.n_right = x - 1000

        # middle channel
        self.channel = self.n_inner_top + RING
        self.track, y = {}, self.channel + 500
        for index, name in enumerate(TRACKS):
            if index:
                y += RING_TRACK_PITCH if name in RINGS or TRACKS[index - 1] in RINGS else TRACK_PITCH
            self.track[name] = y
        self.p_outer_bottom = y + 500

        # pmos core: the inverter on the channel side, the starving device over it
        pi, ps = part["pi"], part["ps"]
        self.base_pi = self.p_outer_bottom + RING + RING_CLEARANCE + 1080
        self.base_ps = self.base_pi + finger(pi) + 1265
        self.x_ps = CORE_X
        self.x_pi = self.x_ni + 950
        self.p_inner_top = self.base_ps + finger(ps) + 475

        # pmos side row
        names = ["hold_p", "pb", "sd", "se", "sf", "sg"]
        x = self.x_ps + array_width(ps) + 700
        self.x_side_p = {}
        for name in names:
            self.x_side_p[name] = x
            x += array_width(part[name]) + 800
        self.p_right = x - 800

        # cell size, at least the MIM slots
        self.slot_w = ROOM + 2 * PLATE + SLOT_GAP
        self.slot_h = ROOM + PLATE + TAB + SLOT_GAP
        self.width = -(-max(max(self.n_right, self.p_right) + RING_CLEARANCE + RING, 3 * self.slot_w) // 30) * 30
        self.height = -(-max(self.p_inner_top + RING, 3 * self.slot_h) // 30) * 30
        self.band = (min(self.track[name] for name in RINGS), max(self.track[name] for name in RINGS))

        # lanes for the switched plates and the tap, over the devices
        self.lane_n = {name: self.base_ni - 700 - index * LANE_PITCH
                       for index, name in enumerate(("tap", "sc", "sa", "sb"))}
        self.lane_p = {name: self.base_pi + 500 + index * LANE_PITCH
                       for index, name in enumerate(("se", "sf", "sd", "sg"))}

    # terminal spots, cell coordinates

    def spots(self):
        """x where the stage meets the ring band: its output spine, and its inputs' stubs."""
        return [self.spine_x()], [self.x_ni + 150, self.x_pi + 150]

    def spine_x(self):
        """Between the inverter and the hold devices, under the middle MIM slot."""
        return max(self.x_ni + array_width(self.part["ni"]) + 360, self.width // 3 + 600)

    def tap_x(self):
        return self.x_side_p["pb"] + 150 + self.part["pb"].l + 380

    def slot(self, cap):
        """MIM corner (x0, y0) and its plate's drop (x, y), the drop in the tab under the MIM."""
        column, row = SLOTS[cap]
        cell_w, cell_h = self.width // 3, self.height // 3
        device = self.part[f"c{cap}"]
        inner = SLOT_GAP // 2 + PLATE
        x0 = (cell_w - inner - device.w, cell_w + (cell_w - device.w) // 10 * 5, 2 * cell_w + inner)[column]
        y0 = (cell_h - inner - device.l, cell_h + (cell_h - device.l) // 10 * 5, 2 * cell_h + SLOT_GAP // 2 + TAB)[row]
        drop = (x0 + device.w - 400 - 600 * row, x0 + device.w // 10 * 5 + 600 * (row - 1), x0 + 400 + 600 * row)[column]
        return x0, y0, drop, y0 - TAB + 200

    # the shared drawing

    def draw(self, block):
        part = self.part
        width, height = self.width, self.height

        # tap rings and wells
        ring(block, RING, RING, width - RING, self.n_inner_top, "n", "VSS", None, False)
        ring(block, RING, self.p_outer_bottom + RING, width - RING, self.p_inner_top, "p", "VDD", None, False)
        block.box("psd", CORE_X - 180, self.base_pi - 300, self.p_right + 180, self.base_ps + finger(part["ps"]) + 300)

        # nmos core
        ns = array(block, part["ns"], self.x_ns, self.base_ns, True, pads=("left",))
        ni = array(block, part["ni"], self.x_ni, self.base_ni, True, pads=("left",))
        block.box("metal1", ns.source[0], RING, ns.source[1], ns.source[2])
        block.via(1, *ns.gates[0])
        vertical(block, 2, ns.gates[0][0], ns.gates[0][1], self.track["nbias"])
        block.via(2, ns.gates[0][0], self.track["nbias"])
        block.via(1, *ni.gates[0])
        vertical(block, 2, ni.gates[0][0], ni.gates[0][1], self.band[1])

        # pmos core
        pi = array(block, part["pi"], self.x_pi, self.base_pi, False, pads=("left",))
        ps = array(block, part["ps"], self.x_ps, self.base_ps, False, pads=("left",))
        block.via(1, *ps.gates[0])
        vertical(block, 2, ps.gates[0][0], ps.gates[0][1], self.track["pbias"])
        block.via(2, ps.gates[0][0], self.track["pbias"])
        block.via(1, *pi.gates[0])
        vertical(block, 2, pi.gates[0][0], pi.gates[0][1], self.band[0])

        # side rows
        self.ends = {}
        for name in ("nb", "sa", "sb", "sc"):
            ends = array(block, part[name], self.x_side_n[name], self.base_ni, True, pads=("left",))
            block.box("metal1", ends.source[0], RING, ends.source[1], ends.source[2])
            self.ends[name] = ends
        for name in ("pb", "sd", "se", "sf", "sg"):
            ends = array(block, part[name], self.x_side_p[name], self.base_pi, False, pads=("left",))
            block.box("metal1", ends.source[0], ends.source[2], ends.source[1], self.p_inner_top)
            self.ends[name] = ends

        # switch gates to their lines
        for switch, line in SWITCHES.items():
            gate = self.ends[f"s{switch}"].gates[0]
            block.via(1, *gate)
            vertical(block, 2, gate[0], gate[1], self.track[line])
            block.via(2, gate[0], self.track[line])

        # Ring node: the inverter's drains, both hold slots' drains and the tap inverter's gates on one
        # first-metal strap each side, the two straps joined by the spine that climbs to the top plate.
        # The node then meets its wire in the band only once.
        nb, pb = self.ends["nb"], self.ends["pb"]
        spine = self.spine_x()
        for drain, gate in ((ni.drain, nb.gates[0]), (pi.drain, pb.gates[0])):
            block.box("metal1", drain[0], drain[2] - PAD // 2, gate[0] + 145, drain[2] + PAD - PAD // 2)
            low, high = sorted((gate[1], drain[2]))
            block.box("metal1", gate[0] - 145, low, gate[0] + 145, high)
            vias(block, spine, drain[2], 1, 4)
        landing = self.height // 2 // 10 * 10
        vertical(block, 4, spine, min(ni.drain[2], landing), max(pi.drain[2], landing))
        block.square("metal5", spine, landing, 620)
        block.via(4, spine, landing)
        block.square("topvia1", spine, landing, 420)

        # tap inverter's drains joined on fourth metal
        tap_x, lane = self.tap_x(), self.lane_n["tap"]
        drain = (nb.strips[1], nb.drain[2])
        block.via(1, *drain)
        vertical(block, 2, drain[0], drain[1], lane)
        block.via(2, drain[0], lane)
        horizontal(block, 3, drain[0], tap_x, lane)
        block.via(3, tap_x, lane)
        vertical(block, 4, tap_x, lane, pb.drain[2])
        vias(block, tap_x, pb.drain[2], 1, 4)

        # switch drains to their plates
        for switch in SWITCHES:
            ends = self.ends[f"s{switch}"]
            lane = self.lane_n.get(f"s{switch}") or self.lane_p[f"s{switch}"]
            drain = (ends.strips[1], ends.drain[2])
            _, _, drop, via = self.slot(switch)
            block.via(1, *drain)
            vertical(block, 2, drain[0], drain[1], lane)
            block.via(2, drain[0], lane)
            horizontal(block, 3, drain[0], drop, lane)
            block.via(3, drop, lane)
            vertical(block, 4, drop, lane, via)
            block.via(4, drop, via)

        # the always-on MIM's plate to the bottom tie
        _, _, drop, via = self.slot("z")
        vias(block, drop, RING // 2, 1, 4)
        vertical(block, 4, drop, RING // 2, via)
        block.via(4, drop, via)

        # MIMs and their plates
        for cap in "zabcdefg":
            device = self.part[f"c{cap}"]
            x0, y0, _, _ = self.slot(cap)
            mim(block, x0, y0, device.w, device.l)
            block.box("metal5", x0 - PLATE, y0 - TAB, x0 + device.w + PLATE, y0 + device.l + PLATE)

        # Top plate: each MIM covered, the middle row and column joined across the landing, each corner
        # MIM bridged to its neighbour in the middle column along their shared inner edge. A bridge is as
        # tall as the smaller cover, because at full size the covers are only 1.38 um apart and anything
        # less leaves a notch under TM1.b.
        cover = {}
        for cap in "zabcdefg":
            device = self.part[f"c{cap}"]
            x0, y0, _, _ = self.slot(cap)
            grow = max(60, -(-(TM1_WIDTH - min(device.w, device.l)) // 10) * 5)
            cover[cap] = (x0 - grow, y0 - grow, x0 + device.w + grow, y0 + device.l + grow)
            block.box("topmetal1", *cover[cap])
        middle, half = self.height // 2 // 10 * 10, TM1_WIDTH // 2
        block.box("topmetal1", cover["c"][2] - TM1_WIDTH, middle - half, cover["d"][0] + TM1_WIDTH, middle + half)
        centre = (cover["a"][0] + cover["a"][2]) // 10 * 5
        block.box("topmetal1", centre - half, cover["a"][3] - TM1_WIDTH, centre + half, cover["f"][1] + TM1_WIDTH)
        for corner, edge, top in (("z", "a", True), ("b", "a", True), ("e", "f", False), ("g", "f", False)):
            left, right = sorted((cover[corner], cover[edge]))
            tall = min(left[3] - left[1], right[3] - right[1])
            y = left[3] if top else left[1]
            y0, y1 = (y - tall, y) if top else (y, y + tall)
            block.box("topmetal1", left[2] - TM1_WIDTH, y0, right[0] + TM1_WIDTH, y1)

    # what each stage adds

    def extras(self, block, stage):
        part = self.part
        ring_in, ring_out = f"ring{(stage - 2) % 5 + 1}", f"ring{stage}"
        (spine,), (ni_gate, pi_gate) = self.spots()

        # enable in series, or the bridge over its slot
        sn_y = self.base_ns + 935
        if stage == 1:
            ne = array(block, part["ne"], self.x_ne, self.base_ne, True, pads=("left",))
            block.box("metal1", ne.drain[1] - PAD, ne.drain[2] - PAD // 2, self.connector + PAD, ne.drain[2] + PAD // 2)
            block.box("metal1", self.connector, sn_y - PAD // 2, self.connector + PAD, ne.drain[2] + PAD // 2)
            block.box("metal1", self.connector, sn_y - PAD // 2, self.x_ni + PAD, sn_y + PAD // 2)
            block.via(1, *ne.gates[0])
            vertical(block, 2, ne.gates[0][0], ne.gates[0][1], self.track["EN"])
            block.via(2, ne.gates[0][0], self.track["EN"])
        else:
            left = CORE_X + 150 + (part["ns"].fingers - 1) * (part["ns"].l + 380) - PAD // 2
            block.box("metal1", left, sn_y - PAD // 2, self.x_ni + PAD, sn_y + PAD // 2)

        # hold device: pmos on EN, or nmos on enb
        if stage % 2:
            ends = array(block, part["hold_p"], self.x_side_p["hold_p"], self.base_pi, False, pads=("left",))
            block.box("metal1", ends.source[0], ends.source[2], ends.source[1], self.p_inner_top)
            gate, line = ends.gates[0], "EN"
        else:
            ends = array(block, part["hold_n"], self.x_side_n["hold_n"], self.base_ni, True, pads=("left",))
            block.box("metal1", ends.source[0], RING, ends.source[1], ends.source[2])
            gate, line = ends.gates[0], "enb"
        block.via(1, *gate)
        vertical(block, 2, gate[0], gate[1], self.track[line])
        block.via(2, gate[0], self.track[line])

        # ring vias: the inputs on the stage before, the spine on this one
        for x in (ni_gate, pi_gate):
            block.via(2, x, self.track[ring_in])
        block.square("metal3", spine, self.track[ring_out], HOLE)
        block.via(3, spine, self.track[ring_out])


class Unwired(Block):
    """A block that takes no vias, for bar heads joined on first metal."""

    def via(self, lower, x, y):
        pass


def bars(item):
    """Device names of a resistor row's item: one bar, or the filter's stack."""
    return list(item) if isinstance(item, tuple) else [item]


def item_size(devices, item):
    """(length, height) of a resistor row's item."""
    names = bars(item)
    return devices[names[0]].l, (len(names) - 1) * BAR_PITCH + devices[names[-1]].w


def filter_stack(block, devices, x0, y, channel):
    """The filter's bars stacked with ndf's at the bottom, each joined to the next at alternate ends. Only
    the chain's two ends have stubs, ndf's at the bottom left and nd0's on the top bar."""
    chain = [devices[name] for name in FILTER]
    for first, second in zip(chain, chain[1:]):
        assert first.nets[1] == second.nets[0] and (first.w, first.l) == (second.w, second.l), \
            f"{first.name} and {second.name} are not a series pair of equal bars"
    width, length = chain[0].w, chain[0].l
    bare = Unwired(block.cell)
    for index, device in enumerate(reversed(chain)):
        resistor(bare, device, x0, y + index * BAR_PITCH, channel)

    # joints, the lowest on the right
    for index in range(len(chain) - 1):
        low = y + index * BAR_PITCH
        left, right = (x0 + length + 130, x0 + length + 430) if index % 2 == 0 else (x0 - 430, x0 - 130)
        block.box("metal1", left, low + 20, right, low + BAR_PITCH + width - 20)

    # ends
    top = y + (len(chain) - 1) * BAR_PITCH
    top_x = x0 + length + 280 if len(chain) % 2 else x0 - 280
    for x, bottom, net in ((x0 - 280, y, chain[-1].nets[1]), (top_x, top, chain[0].nets[0])):
        block.via(1, x, bottom + width // 2)
        block.stubs.append(Stub(net, x, bottom + width // 2, channel))


def resistors(block, y, devices, channel, taken):
    """Rows of straight rppd bars from the bottom, each row just above the highest item under it. Each
    item is moved right until its stubs keep clear of the stubs in taken and of the stubs from the rows
    below, which pass it on their way up."""
    passing, x_of, skyline = [], {}, []
    for start, items in RESISTOR_ROWS:
        x, placed = (BAR_LEFT if start is None else x_of[start]), []
        for item in items:
            length, _ = item_size(devices, item)
            while any(abs(stub - spot) < 450 for stub in (x - 280, x + length + 280) for spot in taken + passing):
                x += 50
            placed.append((item, x, length))
            x_of[item] = x
            x += length + BAR_GAP

        # on the highest item below
        under = [top for left, right, top in skyline for _, x, length in placed
                 if left < x + length + 430 and x - 430 < right]
        base = max(under) + 1500 if under else y
        for item, x, length in placed:
            if isinstance(item, tuple):
                filter_stack(block, devices, x, base, channel)
            else:
                resistor(block, devices[item], x, base, channel)
            skyline.append((x - 430, x + length + 430, base + item_size(devices, item)[1]))
        passing += [stub for _, x, length in placed for stub in (x - 280, x + length + 280)]
    return max(top for _, _, top in skyline) + 2100


def filter_cap(block, y, spine_x, cap, x0):
    """The filter's MIM above the bias block's last channel, on a fifth-metal plate of its own, with the
    top plate dropping to its net's spine in the strip below."""
    top, plate = cap.nets
    bottom = y + LANDING
    y0 = bottom + PLATE
    assert x0 + TM1_WIDTH // 2 <= spine_x[top] <= x0 + cap.w - TM1_WIDTH // 2, "the top plate's drop misses the MIM"
    mim(block, x0, y0, cap.w, cap.l)
    block.box("topmetal1", x0 - 60, y0 - 60, x0 + cap.w + 60, y0 + cap.l + 60)
    block.box("metal5", x0 - PLATE, bottom, x0 + cap.w + PLATE, y0 + cap.l + PLATE)
    return {top: [top_plate_drop(block, spine_x[top], bottom)], plate: [bottom + 400]}


def vco():
    ports, listed = read_netlist(ROOT / "analog/vco.spice", "vco")
    devices = {device.name: device for device in listed}
    stage = Stage(devices)
    pitch = stage.width + STAGE_GAP

    # bias block, its top channel giving the stage lines their way up on the left
    exit_x = {net: 600 + index * EXIT_PITCH for index, net in enumerate(EXITS)}
    stage_x0 = exit_x[EXITS[-1]] + 2000
    placed = [name for row in BIAS_ROWS for name in row.order]
    drawn = placed + [name for _, items in RESISTOR_ROWS for item in items for name in bars(item)]
    drawn += [FILTER_CAP, "Xne1", "Xpout", "Xnout"]
    drawn += [f"X{part}{k}" for k in range(1, 6) for part in ("ps", "pi", "ni", "ns", "pb", "nb", "pe")]
    drawn += [f"X{kind}{switch}{k}" for k in range(1, 6) for switch in SWITCHES for kind in "sc"]
    drawn += [f"Xcz{k}" for k in range(1, 6)]
    assert sorted(drawn) == sorted(devices), sorted(set(drawn) ^ set(devices))
    rows = BIAS_ROWS[:-1] + [replace(BIAS_ROWS[-1], offset=stage_x0)]
    scratch = Block(gdstk.Cell("scratch"))
    for row in rows:
        draw_row(scratch, devices, row, 0, 0)
    taken = [stub.x for stub in scratch.stubs if stub.channel == rows[0].gate_channel]

    # The filter's MIM lies between the bias block and the stages, right of the lines' climb. Its plate
    # reaches VSS on a spine at its left edge. ndf's spine is held at the switch pmos's source, because
    # left to itself it took the slot beside presetb's, whose 5 fF would step ndf when PRESET falls.
    cap = devices[FILTER_CAP]
    cap_x = stage_x0 + PLATE
    ndf = cap.nets[0]
    rise = next(stub.x for stub in scratch.stubs if stub.net == ndf and stub.channel == rows[-1].sd_channel)
    bias = draw_block("vco_bias", {name: devices[name] for name in placed}, rows, [],
                      fixed={"VSS": slot(cap_x), ndf: slot(rise)},
                      below=lambda block, y: resistors(block, y, devices, rows[0].gate_channel, taken),
                      above=lambda block, y, spine_x: filter_cap(block, y, spine_x, cap, cap_x),
                      exits=[(net, exit_x[net], "g2") for net in EXITS])

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    stage_cell = gdstk.Cell("vco_stage")
    stage.draw(Block(stage_cell))
    top = Block(gdstk.Cell("vco"))
    top.cell.add(gdstk.Reference(bias.cell))
    y0 = bias.top + LANDING + cap.l + 2 * PLATE + 1000
    origin = {}
    for position, number in enumerate(ORDER):
        origin[number] = (stage_x0 + position * pitch, y0)
        top.cell.add(gdstk.Reference(stage_cell, (origin[number][0] / 1000, y0 / 1000)))
        stage.extras(Moved(top.cell, dx=origin[number][0], dy=y0), number)

    # Ring wires, each drawn as long as the longest: the one-pitch wires (5 to 1, 3 to 4) run on past
    # their ends, so every ring node carries the same wire.
    outputs, inputs = stage.spots()
    spans = {}
    for number in range(1, 6):
        following = number % 5 + 1
        xs = [origin[number][0] + x for x in outputs] + [origin[following][0] + x for x in inputs]
        spans[number] = [min(xs), max(xs)]
    longest = max(right - left for left, right in spans.values())
    row_left, row_right = stage_x0 + 1000, stage_x0 + 4 * pitch + stage.width - 1000
    for number, (left, right) in spans.items():
        grow = longest - (right - left)
        if right + grow <= row_right:
            right += grow
        else:
            left -= grow
        assert left >= row_left
        horizontal(top, 3, left, right, y0 + stage.track[f"ring{number}"])

    # lines along the stages, from their exits on the left
    reach = defaultdict(int)
    for number in range(1, 6):
        for x, net in stage_line_spots(stage):
            reach[net] = max(reach[net], origin[number][0] + x)
    climb = bias.channels["g2"][1]
    for net in LINES:
        y = y0 + stage.track[net]
        horizontal(top, 3, exit_x[net], reach[net], y)
        vertical(top, 2, exit_x[net], climb, y)
        top.via(2, exit_x[net], y)

    # supplies: ties of neighbouring stages joined, and the first reached from the exits
    for position in range(len(ORDER)):
        left = stage_x0 + position * pitch + stage.width
        top.box("psd", left - 30, y0 - 30, left + STAGE_GAP + 30, y0 + stage.n_inner_top + RING + 30)
    last = origin[ORDER[-1]][0] + stage.width
    top.box("metal1", exit_x["VSS"] - 150, y0, last, y0 + RING)
    top.box("metal1", exit_x["VDD"] - 150, y0 + stage.p_inner_top, last, y0 + stage.p_inner_top + RING)
    for net, y in (("VSS", y0 + RING // 2), ("VDD", y0 + stage.p_inner_top + RING // 2)):
        vertical(top, 2, exit_x[net], climb, y)
        top.via(1, exit_x[net], y)

    # output inverter beside stage 3
    output(top, devices, stage, origin[3][0] + stage.width + STAGE_GAP, y0, origin[3][0])

    # ports on the bias block's tracks
    for net in ports:
        if net in bias.tracks:
            y, left = min(bias.tracks[net])
            top.label(net, left, y)

    library.add(top.cell, stage_cell, bias.cell)
    return library, top.cell


def stage_line_spots(stage):
    """(x, line) of every stub on a line along the stages, holds of both kinds included."""
    spots = [(stage.x_ns + 150, "nbias"), (stage.x_ps + 150, "pbias"), (stage.x_ne + 150, "EN"),
             (stage.x_side_p["hold_p"] + 150, "EN"), (stage.x_side_n["hold_n"] + 150, "enb")]
    for switch, line in SWITCHES.items():
        name = f"s{switch}"
        spots.append(((stage.x_side_n.get(name) or stage.x_side_p[name]) + 150, line))
    return spots


def output(top, devices, stage, x0, y0, stage3_x):
    """Xpout and Xnout in their own ties, beside stage 3, on buf from its tap."""
    nout, pout = devices["Xnout"], devices["Xpout"]
    width = CORE_X + max(array_width(nout), array_width(pout) + 1200) + RING_CLEARANCE + RING
    block = Moved(top.cell, dx=x0, dy=y0)
    ring(block, RING, RING, width - RING, stage.n_inner_top, "n", "VSS", None, False)
    ring(block, RING, stage.p_outer_bottom + RING, width - RING, stage.p_inner_top, "p", "VDD", None, False)
    block.box("metal1", -STAGE_GAP, 0, 0, RING)
    block.box("metal1", -STAGE_GAP, stage.p_inner_top, 0, stage.p_inner_top + RING)

    n = array(block, nout, CORE_X, stage.base_ni, True, pads=("left",))
    block.box("metal1", n.source[0], RING, n.source[1], n.source[2])
    p = array(block, pout, CORE_X + 1200, stage.base_pi, False, pads=("left",))
    block.box("metal1", p.source[0], p.source[2], p.source[1], stage.p_inner_top)
    block.box("psd", CORE_X + 1200 - 180, stage.base_pi - 300, CORE_X + 1200 + array_width(pout) + 180,
              stage.base_pi + finger(pout) + 300)

    buf, out = stage.track["buf"], stage.track["nbias"]
    for gate in (n.gates[0], p.gates[0]):
        block.via(1, *gate)
        vertical(block, 2, gate[0], gate[1], buf)
        block.via(2, gate[0], buf)
    for drain in ((n.strips[1], n.drain[2]), (p.strips[1], p.drain[2])):
        block.via(1, *drain)
        vertical(block, 2, drain[0], drain[1], out)
        block.via(2, drain[0], out)
    horizontal(block, 3, n.strips[1], p.strips[1], out)
    block.label("OUT", p.strips[1], out)

    # buf from stage 3's tap on fourth metal
    tap_x = stage3_x - x0 + stage.tap_x()
    block.via(3, tap_x, buf)
    horizontal(block, 3, tap_x, p.gates[0][0], buf)


def main():
    parser = argparse.ArgumentParser(description="Draws the ring oscillator into GDS.")
    parser.add_argument("--out", default=str(ROOT / "build/gds"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    library, cell = vco()
    path = out / f"{cell.name}.gds"
    library.write_gds(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
