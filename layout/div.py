# Feedback divider layout

import pya

from layout import kit

# Column grid: a device of ng = 1 spans two source-drain strips 510 nm apart, and neighbouring devices
# of one width share a strip. A device of another width starts one strip further on, because a narrow
# gate beside a wider diffusion breaks the poly-to-diffusion space.
SLOT = 510
ROW = 5300                              # rail to rail
NT, PB = 1400, 3060                     # nmos tops, pmos bottoms
LOW, MID, HIGH = 1730, 2230, 2730       # gate contact and first-metal levels between the rows of devices
YN0, YN, YP1, YP2 = 600, 1100, 3360, 3860   # second-metal levels over the nmos and pmos
NWELL_FROM = PB - 310
PSD_FROM, PSD_TO = PB - 300, PB + 1680 + 300

# Rows: the bottom and middle rows share VDD, the middle and top rows share VSS
BOTTOM = pya.Trans(0, 0)
MIDDLE = pya.Trans(0, True, 0, 2 * ROW)
TOP = pya.Trans(0, 2 * ROW)
LEFT, RIGHT = -1200, 22100              # rails, ties and wells
STRAPS = ((-450, -950), (21300, 21800)) # second-metal VSS and VDD joining the rails at each end
X1, X2 = (420, 840), (840, 1680)        # inverter sizes, nmos and pmos


def strip(k):
    return SLOT * k + 150


def gate(c):
    return SLOT * c + 405


class Frame:
    """One cell's own coordinates, drawn into the top cell through its placement."""

    def __init__(self, layout, top, trans):
        self.layout, self.top, self.trans = layout, top, trans

    def point(self, x, y):
        p = self.trans * pya.Point(x, y)
        return p.x, p.y

    def box(self, layer, x0, y0, x1, y1):
        b = pya.Box(x0, y0, x1, y1).transformed(self.trans)
        kit.box(self.top, layer, b.left, b.bottom, b.right, b.top)

    def wire(self, layer, x0, y0, x1, y1, width=None):
        kit.wire(self.top, layer, *self.point(x0, y0), *self.point(x1, y1), width)

    def via(self, x, y, lower, upper, alone=False):
        kit.via(self.top, *self.point(x, y), lower, upper, alone)

    def device(self, kind, trans, w):
        cell = self.layout.create_cell(kind, "SG13_dev", {"w": w * 1e-9, "l": 0.13e-6, "ng": 1})
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {kind}")
        self.top.insert(pya.CellInstArray(cell.cell_index(), self.trans * trans))


# Device-level pieces, in a cell's own coordinates

def nmos(f, c, w):
    f.device("nmos", pya.Trans(SLOT * c, NT - w), w)


def pmos(f, c, w):
    f.device("pmos", pya.Trans(SLOT * c, PB), w)


def column(f, c, y0=NT, y1=PB):
    f.box("gatpoly", gate(c) - 65, y0, gate(c) + 65, y1)


def contact(f, x, y):
    # 300 nm of first metal meets its minimum area where nothing else joins it
    f.box("gatpoly", x - 150, y - 150, x + 150, y + 150)
    f.box("cont", x - 80, y - 80, x + 80, y + 80)
    f.box("metal1", x - 150, y - 150, x + 150, y + 150)


def to_vss(f, k, w):
    f.box("metal1", strip(k) - 80, 0, strip(k) + 80, NT - w)


def to_vdd(f, k, w):
    f.box("metal1", strip(k) - 80, PB + w, strip(k) + 80, ROW)


def island(f, k, nmos_side):
    # A 0.42 um strip that only joins two devices is short of first metal's minimum area: lengthen it
    # away from the gates.
    if nmos_side:
        f.box("metal1", strip(k) - 80, NT - 580, strip(k) + 80, NT - 420)
    else:
        f.box("metal1", strip(k) - 80, PB + 420, strip(k) + 80, PB + 580)


def bar(f, c0, c1, y):
    # as tall as the contact pad on it, so no notch opens beside the pad
    f.box("gatpoly", gate(c0) - 65, y - 150, gate(c1) + 65, y + 150)


def via1(f, x, y):
    f.via(x, y, "metal1", "metal2")


def m1(f, x0, y0, x1, y1, width=200):
    f.wire("metal1", x0, y0, x1, y1, width)


def m2(f, x0, y0, x1, y1):
    f.wire("metal2", x0, y0, x1, y1)


# Cells. Each returns its pins in its own coordinates.

def inverter(f, wn, wp, a_level):
    nmos(f, 0, wn)
    pmos(f, 0, wp)
    column(f, 0)
    to_vss(f, 0, wn)
    to_vdd(f, 0, wp)

    # run the output strip straight across, the input contact beside the gate clear of it
    f.box("metal1", 580, NT, 740, PB)
    contact(f, 250, a_level)
    return {"A": (250, a_level), "Y": 660}


def nand2(f, w):
    """Y = NOT(out AND bottom): gate 0 drives the nmos at the output, gate 1 the one at VSS."""
    for c in (0, 1):
        nmos(f, c, w)
        pmos(f, c, w)
        column(f, c)
    to_vss(f, 2, w)
    to_vdd(f, 1, w)
    if w < 840:
        island(f, 1, True)

    # join the output on second metal: nmos strip 0, pmos strips 0 and 2
    via1(f, strip(0), YN)
    via1(f, strip(0), YP1)
    via1(f, strip(2), YP1)
    m2(f, strip(0), YN, strip(0), YP1)
    m2(f, strip(0), YP1, strip(2), YP1)

    # bring both inputs to gate 1's column
    contact(f, gate(0), LOW)
    m1(f, gate(0), LOW, gate(1), LOW)
    contact(f, gate(1), HIGH)
    return {"out": (gate(1), LOW), "bottom": (gate(1), HIGH), "Y": (strip(0), MID)}


def nor2(f):
    for c in (0, 1):
        nmos(f, c, 420)
        pmos(f, c, 420)
        column(f, c)
    to_vss(f, 1, 420)
    to_vdd(f, 0, 420)
    island(f, 1, False)

    # join both nmos drains, then the pmos stack's top
    via1(f, strip(0), YN)
    via1(f, strip(2), YN)
    m2(f, strip(0), YN, strip(2), YN)
    m2(f, strip(2), YN, strip(2), YP1)
    via1(f, strip(2), YP1)

    # bring both inputs to gate 0's column
    contact(f, gate(0), LOW)
    contact(f, gate(1), HIGH)
    m1(f, gate(1), HIGH, gate(0), HIGH)
    return {"A": (gate(0), LOW), "B": (gate(0), HIGH), "Y": (strip(2), MID)}


def aoi22(f):
    """Y = NOT(A1 A2 OR B1 B2); gates in the order A1 A2 B2 B1 on both rows."""
    for c in range(4):
        nmos(f, c, 420)
        pmos(f, c, 840)
        column(f, c)
    to_vss(f, 2, 420)
    to_vdd(f, 1, 840)
    island(f, 1, True)
    island(f, 3, True)

    # join the pmos middle node
    for k in (0, 2, 4):
        via1(f, strip(k), YP2)
    m2(f, strip(0), YP2, strip(4), YP2)

    # join the output
    via1(f, strip(0), YN)
    via1(f, strip(4), YN)
    m2(f, strip(0), YN, strip(4), YN)
    m2(f, strip(4), YN, strip(4), YP1)
    via1(f, strip(3), YP1)
    m2(f, strip(3), YP1, strip(4), YP1)

    # contact the inputs, B1 over to B2's column
    contact(f, gate(0), LOW)
    contact(f, gate(1), MID)
    contact(f, gate(2), LOW)
    contact(f, gate(3), HIGH)
    m1(f, gate(3), HIGH, gate(2), HIGH)
    return {"A1": (gate(0), LOW), "A2": (gate(1), MID), "B2": (gate(2), LOW), "B1": (gate(2), HIGH),
            "Y": (strip(4), MID)}


def tspc(f):
    """The prescaler's divide-by-two (XP1..XN5, XNoff); the counter clock's toggle is the same cell.

    nmos strips -2..6: VSS qb | qb pc VSS pb py | px VSS, pmos strips 0..5: qb VDD py | px pa VDD.
    """
    nmos(f, -2, 300)
    for c in range(4):
        nmos(f, c, 840)
    nmos(f, 5, 420)
    for c in (0, 1, 3, 4):
        pmos(f, c, 840)

    # share py and ck, split ck to XN3 and XP2 and px to XN2, bend qb from XP1 over to XN1
    column(f, 0)
    column(f, 1)
    column(f, -2, NT, LOW)
    column(f, 2, NT, HIGH)
    column(f, 3, NT, LOW)
    column(f, 3, HIGH, PB)
    column(f, 4, MID, PB)
    column(f, 5, NT, MID)
    bar(f, 4, 5, MID)
    contact(f, gate(-2), LOW)
    contact(f, gate(0), LOW)
    contact(f, gate(1), HIGH)
    contact(f, gate(2), HIGH)
    contact(f, gate(3), LOW)
    contact(f, gate(3), HIGH)
    contact(f, 2700, MID)

    # tie the supplies
    to_vss(f, -2, 300)
    to_vss(f, 2, 840)
    to_vss(f, 6, 420)
    to_vdd(f, 1, 840)
    to_vdd(f, 5, 840)

    # join qb's drains, then run it over to the gates of XP1 and XN1
    via1(f, strip(-1), YN)
    via1(f, strip(0), YN)
    m2(f, strip(-1), YN, strip(0), YN)
    m2(f, strip(0), YN, strip(0), YP1)
    via1(f, strip(0), YP1)
    via1(f, strip(0), MID)
    m1(f, strip(0), MID, 2700, MID)

    # route px up strip 5 and back over the pmos, two strips clear of py
    via1(f, strip(5), YN)
    m2(f, strip(5), YN, strip(5), YP2)
    m2(f, strip(3), YP2, strip(5), YP2)
    via1(f, strip(3), YP2)
    via1(f, strip(5), LOW)
    m1(f, gate(3), LOW, strip(5), LOW)

    # route py under px
    via1(f, strip(4), YN0)
    m2(f, strip(2), YN0, strip(4), YN0)
    m2(f, strip(2), YN0, strip(2), YP1)
    via1(f, strip(2), YP1)
    via1(f, strip(2), LOW)
    m1(f, gate(0), LOW, strip(2), LOW)

    # join the clocked gates
    m1(f, gate(1), HIGH, gate(3), HIGH)
    return {"enb": (gate(-2), LOW), "ck": (gate(3), HIGH), "qb": (strip(0), MID)}


def flop(f):
    """div_flop. nmos strips 0..11: VSS x | x VSS y | y VSS | z b3 VSS b4 Q,
    pmos strips: VDD a1 x | y a2 VDD | z VDD Q, with gates D CK OFF OFF CK x - CK y z CK."""
    nmos(f, 0, 420)
    nmos(f, 2, 300)
    nmos(f, 3, 300)
    nmos(f, 5, 420)
    for c in (7, 8, 9, 10):
        nmos(f, c, 840)
    for c, w in ((0, 840), (1, 840), (4, 420), (5, 420), (8, 840), (9, 840)):
        pmos(f, c, w)

    # share D, x, y and z, contact the clocked gates and both OFF gates on their own
    for c in (0, 5, 8, 9):
        column(f, c)
    column(f, 1, HIGH, PB)
    column(f, 4, HIGH, PB)
    column(f, 7, NT, HIGH)
    column(f, 10, NT, HIGH)
    column(f, 2, NT, LOW)
    column(f, 3, NT, LOW)
    bar(f, 2, 3, LOW)
    contact(f, gate(0), LOW)
    contact(f, 1680, LOW)
    contact(f, gate(5), MID)
    contact(f, gate(8), LOW)
    contact(f, gate(9), MID)
    for c in (1, 4, 7, 10):
        contact(f, gate(c), HIGH)
    m1(f, gate(1), HIGH, gate(10), HIGH, 160)

    # tie the supplies
    to_vss(f, 0, 420)
    to_vss(f, 3, 300)
    to_vss(f, 6, 420)
    to_vss(f, 9, 840)
    to_vdd(f, 0, 840)
    to_vdd(f, 6, 420)
    to_vdd(f, 9, 840)
    island(f, 5, False)

    # route x
    via1(f, strip(1), YN)
    via1(f, strip(2), YN)
    m2(f, strip(1), YN, strip(2), YN)
    m2(f, strip(2), YN, strip(2), YP1)
    via1(f, strip(2), YP1)
    via1(f, strip(2), MID)
    m1(f, strip(2), MID, gate(5), MID)

    # route y
    via1(f, strip(4), YN)
    via1(f, strip(5), YN)
    m2(f, strip(4), YN, strip(5), YN)
    m2(f, strip(5), YN, strip(5), YP1)
    via1(f, strip(4), YP1)
    m2(f, strip(4), YP1, strip(5), YP1)
    via1(f, strip(5), LOW)
    m1(f, strip(5), LOW, gate(8), LOW)

    # route z, passing over b3's strip
    via1(f, strip(7), YN)
    m2(f, strip(7), YN, strip(8), YN)
    m2(f, strip(8), YN, strip(8), YP1)
    via1(f, strip(8), YP1)
    via1(f, strip(8), MID)
    m1(f, strip(8), MID, gate(9), MID)

    # route Q
    via1(f, strip(11), YN)
    m2(f, strip(11), YN, strip(11), YP1)
    via1(f, strip(10), YP1)
    m2(f, strip(10), YP1, strip(11), YP1)
    # The clock can land near either end, whichever faces the spine.
    return {"D": (gate(0), LOW), "CK_D": (gate(3), HIGH), "CK_Q": (gate(9), HIGH), "OFF": (1680, LOW),
            "Q": (strip(11), MID)}


def driver(f):
    """div_inv_x4 for the counter clock, both devices turned to lie along the row."""
    f.device("nmos", pya.Trans(1, False, 510 + 1680, 590), 1680)
    f.device("pmos", pya.Trans(1, False, 510 + 3360, PB), 3360)

    # join both gates on the left, 70 nm clear of the diffusions
    f.box("gatpoly", 310, 930, 440, 3530)
    contact(f, 375, MID)

    # strap the outer strips to the rails and the inner ones to each other
    for x in (800, 1350, 1900):
        f.box("metal1", x - 150, 0, x + 150, 740)
    for x in (700, 1400, 2100, 2800, 3500):
        f.box("metal1", x - 150, 3720, x + 150, ROW)
    for x in (900, 1500, 2100):
        f.box("metal1", x - 150, 1250, x + 150, 3210)
    f.box("metal1", 750, MID - 150, 2450, MID + 150)
    return {"A": (375, MID), "Y": (2295, MID)}


# Placement

def place(layout, top, row, slot, first, last, mirrored=False):
    """A frame for a cell whose strips first..last start at column slot of the row."""
    if mirrored:
        local = pya.Trans(2, True, SLOT * (slot + last) + 300, 0)
    else:
        local = pya.Trans(SLOT * (slot - first), 0)
    return Frame(layout, top, row * local)


# Wiring between cells: third metal along the rows, fourth metal across them

def rise(top, x, y, lower, upper="metal3"):
    kit.via(top, x, y, lower, upper)


def turn(top, x, y):
    kit.via(top, x, y, "metal3", "metal4")


def port(top, net, x, y, outward):
    # A pin with no wire on third metal gets that metal's minimum area, stretched toward the block's
    # edge (outward = -1 or 1) to keep clear of the wires beside it.
    rise(top, x, y, "metal1")
    kit.box(top, "metal3", min(x, x + outward * 355), y - 145, max(x, x + outward * 355), y + 145)
    kit.label(top, net, x, y)


def path(top, points, start, end):
    """Third metal along x and fourth metal along y through the corners given. start and end name the
    layer under each end: a pin's metal, or the metal of the wire that the path branches from."""
    pairs = list(zip(points, points[1:]))
    layers = ["metal3" if y0 == y1 else "metal4" for (x0, y0), (x1, y1) in pairs]
    for ((x0, y0), (x1, y1)), layer in zip(pairs, layers):
        kit.wire(top, layer, x0, y0, x1, y1)
    for (x, y), before, after in zip(points[1:-1], layers, layers[1:]):
        if before != after:
            turn(top, x, y)
    for (x, y), layer, under in ((points[0], layers[0], start), (points[-1], layers[-1], end)):
        if under != layer:
            lower, upper = sorted((under, layer), key=kit.STACK.index)
            kit.via(top, x, y, lower, upper)


def rows(top):
    """Rails, the NWell ties under the VDD rails, the wells and the pmos implant of each row."""
    for y in (0, 2 * ROW):
        kit.wire(top, "metal1", LEFT, y, RIGHT, y, 480)

    # draw the NWell ties by hand, because the kit's ntap1 leaves NBL.a errors
    for y in (ROW, 3 * ROW):
        kit.wire(top, "metal1", LEFT, y, RIGHT, y, 480)
        kit.box(top, "activ", LEFT, y - 200, RIGHT, y + 200)
        for x in range(LEFT + 200, RIGHT - 200, 510):
            kit.box(top, "cont", x - 80, y - 80, x + 80, y + 80)
    kit.box(top, "nwell", LEFT - 300, NWELL_FROM, RIGHT + 300, 2 * ROW - NWELL_FROM)
    kit.box(top, "nwell", LEFT - 300, 2 * ROW + NWELL_FROM, RIGHT + 300, 3 * ROW + 500)
    for low, high in ((PSD_FROM, PSD_TO), (2 * ROW - PSD_TO, 2 * ROW - PSD_FROM),
                      (2 * ROW + PSD_FROM, 2 * ROW + PSD_TO)):
        kit.box(top, "psd", LEFT, low, RIGHT, high)


def supplies(layout, top):
    """Substrate ties under the VSS rails, and the rails joined at both ends on second metal."""
    for y in (0, 2 * ROW):
        kit.device(layout, top, "ptap1", LEFT, y - 200, w=(RIGHT - LEFT) * 1e-9, l=0.4e-6)
    for vss, vdd in STRAPS:
        kit.wire(top, "metal2", vss, 0, vss, 2 * ROW)
        kit.wire(top, "metal2", vdd, ROW, vdd, 3 * ROW)
        for y in (0, 2 * ROW):
            kit.via(top, vss, y, "metal1", "metal2")
        for y in (ROW, 3 * ROW):
            kit.via(top, vdd, y, "metal1", "metal2")
    (vss, vdd), _ = STRAPS
    kit.via(top, vss, ROW // 2, "metal2", "metal3", alone=True)
    kit.label(top, "VSS", vss, ROW // 2)
    kit.via(top, vdd, 3 * ROW // 2, "metal2", "metal3", alone=True)
    kit.label(top, "VDD", vdd, 3 * ROW // 2)


def div():
    layout, top = kit.new_layout("div")
    rows(top)
    supplies(layout, top)

    def put(row, slot, draw, *args, span=(0, 1), mirrored=False):
        frame = place(layout, top, row, slot, *span, mirrored)
        return frame, draw(frame, *args)

    # bottom row: ratio decode and enable, two counter flops, the FB buffer
    nor = put(BOTTOM, 0, nor2, span=(0, 2))
    long_ = put(BOTTOM, 3, inverter, *X1, MID)
    enable = put(BOTTOM, 5, inverter, *X1, LOW)
    q2 = put(BOTTOM, 13, flop, span=(0, 11))
    fb = put(BOTTOM, 25, flop, span=(0, 11))
    fbb = put(BOTTOM, 37, inverter, *X1, LOW)
    fbo = put(BOTTOM, 39, inverter, *X2, MID)

    # middle row: input gate, prescaler and its inverters, clock driver, next state, FB_CLK buffer
    gate_in = put(MIDDLE, 0, nand2, 840, span=(0, 2))
    ck = put(MIDDLE, 3, inverter, *X2, MID)
    pre = put(MIDDLE, 5, tspc, span=(-2, 6), mirrored=True)
    half = put(MIDDLE, 14, inverter, *X1, MID)
    cntb = put(MIDDLE, 16, inverter, *X1, LOW)
    clkb = put(MIDDLE, 18, inverter, *X2, LOW)
    clk = put(MIDDLE, 20, driver, span=(0, 8))
    hold = put(MIDDLE, 29, nand2, 420, span=(0, 2))
    nxt = put(MIDDLE, 32, aoi22, span=(0, 4))
    fcb = put(MIDDLE, 37, inverter, *X1, LOW)
    fco = put(MIDDLE, 39, inverter, *X2, MID)

    # top row: CNT_CLK toggle and its inverters, the other two counter flops
    cnt = put(TOP, 0, inverter, *X2, LOW, mirrored=True)
    quart = put(TOP, 2, inverter, *X1, MID, mirrored=True)
    toggle = put(TOP, 4, tspc, span=(-2, 6))
    q1 = put(TOP, 13, flop, span=(0, 11), mirrored=True)
    q0 = put(TOP, 25, flop, span=(0, 11), mirrored=True)

    def xy(cell, name, level=None):
        # a pin in the top cell; a strip's pin takes the level given
        frame, pins = cell
        spot = pins[name]
        if isinstance(spot, int):
            return frame.point(spot, level)
        return frame.point(*spot) if level is None else frame.point(spot[0], level)

    def join(a, b, lower=None):
        # join neighbours on first metal, first landing on a second-metal strip where lower is given
        if lower:
            kit.via(top, *a, "metal1", "metal2")
        kit.wire(top, "metal1", *a, *b, 200)

    # join neighbours
    join(xy(gate_in, "Y"), xy(ck, "A"), "metal2")                      # inb
    join(xy(ck, "Y", HIGH), xy(pre, "ck"))                               # ck, over the prescaler
    join(xy(pre, "qb"), xy(half, "A"))                                   # qb
    join(xy(half, "Y", LOW), xy(cntb, "A"), "metal2")                    # half, then over Xcntb on
    kit.via(top, *xy(clkb, "A"), "metal1", "metal2")                     # second metal to Xclkb
    kit.wire(top, "metal2", *xy(half, "Y", LOW), *xy(clkb, "A"))
    join(xy(clkb, "Y", MID), xy(clk, "A"))                               # clkb
    join(xy(hold, "Y"), xy(nxt, "A2"), "metal2")                         # hold
    join(xy(nor, "Y"), xy(long_, "A"), "metal2")                         # long_n
    join(xy(fbb, "Y", MID), xy(fbo, "A"))                                # fbb
    join(xy(fcb, "Y", MID), xy(fco, "A"))                                # fcb
    join(xy(fb, "Q", LOW), xy(fbb, "A"), "metal2")                       # fbq
    join(xy(toggle, "qb"), xy(quart, "A"))                               # qqb
    join(xy(quart, "Y", LOW), xy(cnt, "A"))                              # quart
    join(xy(q0, "Q", LOW), xy(q1, "D"), "metal2")                        # q0
    frame, _ = toggle
    frame.wire("metal1", gate(3), HIGH, 3200, HIGH, 200)                 # cntb lands at the toggle's end
    cntb_in = frame.point(3200, HIGH)

    def track(row, y):
        return (row * pya.Point(0, y)).y

    # run the counter clock up and down from the driver, then along the flops of each row
    spine, middle = xy(clk, "Y")
    rise(top, spine, middle, "metal1", "metal4")
    (lx, ly), (rx, _) = xy(q2, "CK_Q"), xy(fb, "CK_D")
    (ux, uy), (wx, _) = xy(q1, "CK_D"), xy(q0, "CK_Q")
    path(top, [(lx, ly), (spine, ly), (spine, uy), (ux, uy)], "metal1", "metal1")
    path(top, [(rx, ly), (spine, ly)], "metal1", "metal3")
    path(top, [(wx, uy), (spine, uy)], "metal1", "metal3")

    # run enb along the bottom row to Xfb, up past the prescaler to the toggle, along the top row to Xq0
    low, high = track(BOTTOM, YN), track(TOP, YN)
    tx, ty = xy(toggle, "enb")
    (ax, ay), (bx, by) = xy(q2, "OFF"), xy(fb, "OFF")
    (cx, cy), (dx, dy) = xy(q1, "OFF"), xy(q0, "OFF")
    ex, ey = xy(enable, "Y", HIGH)
    path(top, [(ex, ey), (ex, low), (bx, low), (bx, by)], "metal1", "metal1")
    path(top, [(ax, low), (ax, ay)], "metal3", "metal1")
    path(top, [(ex, low), (tx, low), (tx, ty)], "metal4", "metal1")
    path(top, [(tx, high), (dx, high), (dx, dy)], "metal4", "metal1")
    path(top, [(cx, high), (cx, cy)], "metal3", "metal1")
    path(top, [(tx, xy(pre, "enb")[1]), xy(pre, "enb")], "metal4", "metal1")

    # bring q1 down to Xq2, with a branch along the middle row to A1
    (qx, qy), (px, py), (ax, ay) = xy(q1, "Q"), xy(q2, "D"), xy(nxt, "A1")
    path(top, [(qx, qy), (px, qy), (px, py)], "metal2", "metal1")
    path(top, [(px, track(MIDDLE, YN)), (ax, track(MIDDLE, YN)), (ax, ay)], "metal4", "metal1")

    # bring q0 to the hold gate, down 1.7 um clear of the clock spine
    (qx, qy), (bx, by) = xy(q0, "Q"), xy(hold, "bottom")
    down = spine + 1680
    path(top, [(qx, qy), (down, qy), (down, track(MIDDLE, YP1)), (bx, track(MIDDLE, YP1)), (bx, by)],
         "metal2", "metal1")

    # take d0 up to Xq0 and down to Xfb, passing the output of Xnext
    (ux, uy), (fx, fy), (nx, ny) = xy(q0, "D"), xy(fb, "D"), xy(nxt, "Y")
    path(top, [(ux, uy), (nx, uy), (nx, track(BOTTOM, YP1)), (fx, track(BOTTOM, YP1)), (fx, fy)],
         "metal1", "metal1")
    rise(top, nx, ny, "metal2", "metal4")

    # bring q2 to B1
    (qx, qy), (bx, by) = xy(q2, "Q"), xy(nxt, "B1")
    up = qx + 1275
    path(top, [(qx, qy), (up, qy), (up, track(MIDDLE, YP2)), (bx, track(MIDDLE, YP2)), (bx, by)],
         "metal2", "metal1")

    # bring long to B2
    (lx, ly), (bx, by) = xy(long_, "Y", HIGH), xy(nxt, "B2")
    over = lx - SLOT
    path(top, [(lx, ly), (over, ly), (over, track(MIDDLE, YN0)), (bx, track(MIDDLE, YN0)), (bx, by)],
         "metal1", "metal1")

    # take NSEL1 to the decode and the hold gate, over the VSS rail of the middle and top rows
    (sx, sy), (bx, by) = xy(nor, "B"), xy(hold, "out")
    path(top, [(sx, sy), (sx, 2 * ROW), (bx, 2 * ROW), (bx, by)], "metal1", "metal1")
    kit.label(top, "NSEL1", sx, sy)

    # take EN to the input gate and the enable inverter
    (ex, ey), (ix, iy) = xy(gate_in, "bottom"), xy(enable, "A")
    path(top, [(ex, ey), (ex, iy), (ix, iy)], "metal1", "metal1")
    kit.label(top, "EN", ex, ey)

    # take cntb up to the toggle
    cx, cy = xy(cntb, "Y", HIGH)
    path(top, [(cx, cy), (cntb_in[0], cy), cntb_in], "metal1", "metal1")

    # take fbq up to the FB_CLK buffer
    path(top, [xy(fbb, "A"), xy(fcb, "A")], "metal1", "metal1")

    # label the ports
    port(top, "IN", *xy(gate_in, "out"), -1)
    port(top, "NSEL0", *xy(nor, "A"), -1)
    port(top, "FB", *xy(fbo, "Y", HIGH), 1)
    port(top, "FB_CLK", *xy(fco, "Y", HIGH), 1)
    port(top, "CNT_CLK", *xy(cnt, "Y", HIGH), -1)

    devices = sum(1 for inst in top.each_inst() if inst.cell.basic_name() in ("nmos", "pmos"))
    print(f"div: {devices} transistors in three rows")
    kit.write(layout, top)


div()
