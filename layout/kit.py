# Layers, wires and vias on SG13G2

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0), "metal1_pin": (8, 2),
    "metal2": (10, 0), "metal2_pin": (10, 2), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal3_pin": (30, 2), "nwell": (31, 0), "via3": (49, 0), "metal4": (50, 0), "metal4_pin": (50, 2),
}

# Sizes in nm on the kit's 5 nm grid
CUT = {"cont": 160, "via1": 190, "via2": 190, "via3": 190}
WIDTH = {"gatpoly": 130, "metal1": 160, "metal2": 200, "metal3": 200, "metal4": 200}
# pad around a cut: the lower and upper layer's enclosure on every side
ENCLOSURE = {"cont": (70, 50), "via1": (50, 50), "via2": (50, 50), "via3": (50, 50)}
# pad on a metal that only joins two stacked cuts, square, at the layer's minimum area (M1.d, Mn.d)
HOLE = {"metal1": 310, "metal2": 380, "metal3": 380}
STACK = ["gatpoly", "metal1", "metal2", "metal3", "metal4"]
CUT_ABOVE = {"gatpoly": "cont", "activ": "cont", "metal1": "via1", "metal2": "via2", "metal3": "via3"}


def new_layout(name):
    """A layout in nm with one top cell, and the kit's device library loaded."""
    layout = pya.Layout()
    layout.dbu = 0.001
    if pya.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's PCell library SG13_dev is not loaded: run in klayout -zz with KLAYOUT_PATH "
                           "set to the kit's klayout folder")
    return layout, layout.create_cell(name)


def device(layout, top, kind, x, y, mirror=False, **params):
    """One of the kit's PCells (nmos, pmos, via_stack, ...) placed with its origin at (x, y)."""
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {kind}")
    transform = pya.Trans(pya.Trans.M0 if mirror else pya.Trans.R0, x, y)
    top.insert(pya.CellInstArray(cell.cell_index(), transform))
    return cell


def box(cell, layer, x0, y0, x1, y1):
    index = cell.layout().layer(*LAYER[layer])
    cell.shapes(index).insert(pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def wire(cell, layer, x0, y0, x1, y1, width=None):
    """A straight wire between two centre points, its ends carried half a width past them so turns close."""
    half = (width or WIDTH[layer]) // 2
    if x0 != x1 and y0 != y1:
        raise ValueError(f"a wire on {layer} from ({x0}, {y0}) to ({x1}, {y1}) is not straight")
    box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def via(cell, x, y, lower, upper, alone=False):
    """Cuts from lower to upper centred on (x, y), each with its pads. The outer pads are the cut's
    enclosure, for a wire to carry on; a layer in between, or every layer where the stack stands alone,
    gets a pad of its minimum area."""
    layers = ["activ"] + STACK[1:] if lower == "activ" else STACK
    path = layers[layers.index(lower):layers.index(upper) + 1]
    for index, (below, above) in enumerate(zip(path, path[1:])):
        cut = CUT_ABOVE[below]
        size = CUT[cut]
        box(cell, cut, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)
        for layer, enclosure, inner in ((below, ENCLOSURE[cut][0], index > 0),
                                        (above, ENCLOSURE[cut][1], index < len(path) - 2)):
            side = HOLE[layer] if (inner or alone) and layer in HOLE else size + 2 * enclosure
            box(cell, layer, x - side // 2, y - side // 2, x + side - side // 2, y + side - side // 2)


def label(cell, net, x, y, layer="metal3"):
    """A port: a pin shape and its text on the given metal."""
    index = cell.layout().layer(*LAYER[f"{layer}_pin"])
    half = WIDTH[layer] // 2
    cell.shapes(index).insert(pya.Box(x - half, y - half, x + half, y + half))
    cell.shapes(index).insert(pya.Text(net, pya.Trans(x, y)))


def write(layout, top, name=None):
    """The top cell with the PCells under it, into build/gds/NAME.gds."""
    out = Path(os.environ.get("GDS_DIR", ROOT / "build/gds"))
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name or top.name}.gds"
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(path), options)
    print(f"wrote {path}")
    return path
