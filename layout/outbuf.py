# Clock output buffer layout

from typing import NamedTuple

from layout import kit


class Stage(NamedTuple):
    net_in: str
    net_out: str
    pmos: str
    wp: float           # um, all fingers
    ngp: int
    nmos: str
    wn: float
    ngn: int
    offset: int         # nmos origin right of the pmos origin, in strips


# From IN to OUT along the row. The output stage's nmos sits under the middle of its pmos, so the drains
# at strips 3 and 5 run straight across the gap and the pmos's outer drains drop in beside them.
STAGES = [
    Stage("IN", "n1", "XP1", 0.6, 1, "XN1", 0.3, 1, 0),
    Stage("n1", "n2", "XP2", 2.4, 1, "XN2", 1.2, 1, 0),
    Stage("n2", "n3", "XP3", 8.0, 3, "XN3", 4.0, 2, 0),
    Stage("n3", "OUT", "XP4", 24.0, 8, "XN4", 12.0, 4, 2),
]
LENGTH = 0.13e-6

# Sizes in nm
PITCH = 510             # source and drain strips at L = 0.13 um
GAP = 1800              # nmos diffusion top to pmos diffusion bottom
GATE_N = 360            # nmos gate band and strap
GATE_P = GAP - 360      # pmos gate band and strap
MIDDLE = GAP // 2       # output strap
BAND = 360
STRAP = 300
COLUMN = 300            # metal2 down a drain
PAD = 290               # metal1 under a via1
VIA_PITCH = 480
TAP = 320               # drain length tapped in the small stages
STAGE_SPACE = 900       # diffusion edge to the next stage's origin
LANDING = -300          # input via and jog, from the stage's origin
RAIL = 1000
RAIL_SPACE = 400        # tallest device to its rail
OUT_STRAP = 600
NEXT_STRAP = 400
LEG_TIE = 2000          # source leg that gets a tie of its own


def strip(k):
    return 150 + PITCH * k


def width(ng):
    return PITCH * ng + 300


def finger(layout, kind, w, ng):
    cell = layout.create_cell(kind, "SG13_dev", {"w": w * 1e-6, "l": LENGTH, "ng": ng})
    return cell.bbox_per_layer(layout.layer(*kit.LAYER["activ"])).height()


def cut(top, layer, x, y):
    half = kit.CUT[layer] // 2
    kit.box(top, layer, x - half, y - half, x + half, y + half)


def spread(low, high, pitch=VIA_PITCH):
    """Cut centres from low to high, evenly spaced and at least a pitch apart."""
    count = max(0, high - low) // pitch + 1
    if count == 1:
        return [(low + high) // 2]
    step = (high - low) / (count - 1)
    return [low + round(index * step / 5) * 5 for index in range(count)]


def ladder(top, x, low, high, outward):
    """Via1s up a drain strip between low and high, on widened metal1 and under a metal2 column.
    Returns the cut centres from the bottom."""
    centres = spread(low + PAD // 2, high - PAD // 2)

    # Lengthen a short pad away from the gap to reach the metal1 minimum area
    short = max(0, TAP - (high - low))
    kit.box(top, "metal1", x - PAD // 2, low - (short if outward < 0 else 0),
            x + PAD // 2, high + (short if outward > 0 else 0))
    kit.box(top, "metal2", x - COLUMN // 2, centres[0] - PAD // 2, x + COLUMN // 2, centres[-1] + PAD // 2)
    for y in centres:
        cut(top, "via1", x, y)
    return centres


def gate(top, origin, ng, y, land):
    """Poly band over a device's finger ends, contacted at every source strip, and its metal1 strap
    back to the stage's landing."""
    kit.box(top, "gatpoly", origin, y - BAND // 2, origin + width(ng), y + BAND // 2)
    sources = [origin + strip(k) for k in range(0, ng + 1, 2)]
    for x in sources:
        cut(top, "cont", x, y)
    kit.wire(top, "metal1", land, y, sources[-1], y, width=STRAP)


def ntap(top, left, bottom, right, upper):
    """Well tie under a supply's metal1: diffusion and a row of contacts along its long side."""
    kit.box(top, "activ", left, bottom, right, upper)
    if right - left >= upper - bottom:
        for x in spread(left + 150, right - 150):
            cut(top, "cont", x, (bottom + upper) // 2)
    else:
        for y in spread(bottom + 150, upper - 150):
            cut(top, "cont", (left + right) // 2, y)


def rail(top, left, right, y):
    """Supply rail on metal1 and metal2 with two rows of via1s. Returns the cuts."""
    for layer in ("metal1", "metal2"):
        kit.box(top, layer, left, y - RAIL // 2, right, y + RAIL // 2)
    cuts = [(x, y + row) for x in spread(left + 300, right - 300) for row in (-250, 250)]
    for x, y_cut in cuts:
        cut(top, "via1", x, y_cut)
    return cuts


def port(top, net, cuts, left, right, y):
    """Metal3 over a rail from left to right, via2s on the rail's via1s, and the port's label."""
    kit.box(top, "metal3", left, y - RAIL // 2, right, y + RAIL // 2)
    for x, y_cut in cuts:
        if left + 145 <= x <= right - 145:
            cut(top, "via2", x, y_cut)
    kit.label(top, net, (left + right) // 2, y)


def draw_stage(layout, top, stage, x, heights, rails, next_land):
    hp, hn = heights
    vdd, vss = rails
    xn = x + PITCH * stage.offset
    land = x + LANDING
    output = stage.net_out == "OUT"

    kit.device(layout, top, "pmos", x, GAP, w=stage.wp * 1e-6, l=LENGTH, ng=stage.ngp)
    kit.device(layout, top, "nmos", xn, -hn, w=stage.wn * 1e-6, l=LENGTH, ng=stage.ngn)

    # Feed both gate straps from one landing.
    # The straps lie mirrored about the output strap, so the pmos and nmos gates see the same wiring.
    gate(top, xn, stage.ngn, GATE_N, land)
    gate(top, x, stage.ngp, GATE_P, land)
    kit.wire(top, "metal1", land, GATE_N, land, GATE_P, width=STRAP)
    if stage.net_in == "IN":
        kit.via(top, land, MIDDLE, "metal1", "metal3", alone=True)
        kit.label(top, "IN", land, MIDDLE)
    else:
        kit.via(top, land, MIDDLE, "metal1", "metal2")

    # Join the drains on the output strap halfway across the gap.
    # The output stage takes via1s the whole length of every drain, alike on both devices.
    reach_p, reach_n = (hp, hn) if output else (TAP, TAP)
    drains = []
    for k in range(1, stage.ngp + 1, 2):
        centres = ladder(top, x + strip(k), GAP, GAP + reach_p, +1)
        kit.wire(top, "metal2", x + strip(k), MIDDLE, x + strip(k), centres[0], width=COLUMN)
        drains.append(x + strip(k))
    for k in range(1, stage.ngn + 1, 2):
        centres = ladder(top, xn + strip(k), -reach_n, 0, -1)
        kit.wire(top, "metal2", xn + strip(k), MIDDLE, xn + strip(k), centres[-1], width=COLUMN)
        drains.append(xn + strip(k))
    kit.wire(top, "metal2", min(drains), MIDDLE, next_land, MIDDLE, width=OUT_STRAP if output else NEXT_STRAP)

    # Run the sources out to the rails
    for origin, ng, low, high, rail_y in ((x, stage.ngp, GAP, GAP + hp, vdd), (xn, stage.ngn, -hn, 0, vss)):
        edge = high if rail_y == vdd else low
        for k in range(0, ng + 1, 2):
            sx = origin + strip(k)
            if output:
                kit.box(top, "metal1", sx - PAD // 2, low, sx + PAD // 2, high)
            kit.wire(top, "metal1", sx, edge, sx, rail_y, width=PAD)

        # Tie a long leg beside its device
        sx = origin + strip(0)
        if abs(rail_y - edge) - RAIL // 2 >= LEG_TIE:
            if rail_y == vss:
                kit.device(layout, top, "ptap1", sx - 200, edge - 1600, w=0.4e-6, l=1.0e-6)
            else:
                ntap(top, sx - 200, edge + 600, sx + 200, edge + 1600)

    # Tie the substrate and the well along the stage's rails
    span = max(1000, width(stage.ngp))
    centre = x + width(stage.ngp) // 2
    kit.device(layout, top, "ptap1", centre - span // 2, vss - 200, w=span * 1e-9, l=0.4e-6)
    ntap(top, centre - span // 2, vdd - 200, centre + span // 2, vdd + 200)


def main():
    layout, top = kit.new_layout("outbuf")

    # Measure the fingers as the PCell draws them (XP3's 2.667 um comes out at 2.665 um)
    heights = [(finger(layout, "pmos", stage.wp, stage.ngp), finger(layout, "nmos", stage.wn, stage.ngn))
               for stage in STAGES]
    vss = -max(hn for _, hn in heights) - RAIL_SPACE - RAIL // 2
    vdd = GAP + max(hp for hp, _ in heights) + RAIL_SPACE + RAIL // 2

    # Set the stages along the row
    origins = [0]
    for stage in STAGES[:-1]:
        origins.append(origins[-1] + width(stage.ngp) + STAGE_SPACE)
    last = origins[-1] + width(STAGES[-1].ngp)
    out_x = last + 700
    ends = [origin + LANDING for origin in origins[1:]] + [out_x + 100]

    for stage, x, stage_heights, end in zip(STAGES, origins, heights, ends):
        draw_stage(layout, top, stage, x, stage_heights, (vdd, vss), end)

    # Draw the well, the rails and the ports
    kit.box(top, "nwell", LANDING - 200, GAP - 310, last + 310, vdd + RAIL // 2)
    for net, y in (("VDD", vdd), ("VSS", vss)):
        cuts = rail(top, LANDING - 500, out_x + 600, y)
        port(top, net, cuts, origins[-1], last, y)

    for dx in (-210, 210):
        cut(top, "via2", out_x + dx, MIDDLE)
    kit.box(top, "metal3", out_x - 400, MIDDLE - 300, out_x + 400, MIDDLE + 300)
    kit.label(top, "OUT", out_x, MIDDLE)

    kit.write(layout, top)


main()
