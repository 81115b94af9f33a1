"""Layout script: netlist reading and finger folding."""

import ast
from pathlib import Path

from layout import draw, pfdcp, vco

ROOT = Path(__file__).resolve().parent.parent


def test_detector_flattens_with_case_folded_nets():
    ports, devices = draw.read_netlist(ROOT / "analog/pfd.spice", "pfd")
    print(f"pfd: {len(devices)} devices, ports {' '.join(ports)}", flush=True)
    assert ports == ["VDD", "VSS", "REF", "FB", "UP", "UPB", "DN", "DNB"]
    assert len(devices) == 38
    named = {device.name: device for device in devices}

    # The flop's port Y and its inner net y are one node
    assert named["Xref.XPe"].nets[0] == "yu"
    assert named["XPua1"].nets[1] == "yu"
    assert named["Xfb.XNo"].nets[0] == "qd"
    assert named["Xref.XNr1"].nets[2] == "Xref.rs"


def test_folding_keeps_width_and_grid():
    devices = [draw.Device("a", "sg13_lv_pmos", ["d", "g", "s", "b"], 5250, 130),
               draw.Device("b", "sg13_lv_nmos", ["d", "g", "s", "b"], 2625, 130),
               draw.Device("c", "sg13_lv_nmos", ["d", "g", "s", "b"], 1500, 500)]
    rows = [draw.Row("p", ["a"], "gp", "sdp", "VDD"), draw.Row("n", ["b", "c"], "gn", "sdn", "VSS")]
    fingers, folded = draw.fold(devices, rows, 1750)
    for device in devices:
        parts = [finger for name, finger in fingers.items() if name.split("#")[0] == device.name]
        print(f"{device.name}: {len(parts)} fingers of {parts[0].w} nm", flush=True)
        assert sum(part.w for part in parts) == device.w
        assert all(part.w % 5 == 0 and part.w <= 1750 for part in parts)
        assert all(part.l == device.l and part.nets == device.nets for part in parts)
    assert folded[0].order == ["a#0", "a#1", "a#2"]
    assert folded[1].order == ["b#0", "b#1", "b#2", "c"]


def test_every_schematic_device_is_placed():
    for path, top, rows in ((ROOT / "analog/pfd.spice", "pfd", pfdcp.PFD_ROWS),
                            (ROOT / "analog/cp.spice", "cp", pfdcp.CP_ROWS)):
        _, devices = draw.read_netlist(path, top)
        transistors = {device.name for device in devices if device.model.startswith("sg13_lv_")}
        placed = [name for row in rows for name in row.order]
        print(f"{top}: {len(transistors)} transistors, {len(placed)} placed", flush=True)
        assert sorted(placed) == sorted(transistors)


def test_every_ring_device_is_drawn_once():
    _, devices = draw.read_netlist(ROOT / "analog/vco.spice", "vco")
    stage = {f"X{name}{index}" for name in vco.SHARED for index in range(1, 6)}
    own = {"Xne1", "Xpe1", "Xpe2", "Xpe3", "Xpe4", "Xpe5", "Xpout", "Xnout"}
    rows = [name for row in vco.BIAS_ROWS for name in row.order]
    resistors = [name for _, items in vco.RESISTOR_ROWS for item in items for name in vco.bars(item)]
    drawn = sorted(stage | own) + rows + resistors + [vco.FILTER_CAP]
    print(f"vco: {len(devices)} devices, {len(drawn)} drawn", flush=True)
    assert len(drawn) == len(set(drawn))
    assert sorted(drawn) == sorted(device.name for device in devices)


def test_kit_device_scripts_draw_nothing_of_their_own_drawing_library():
    # The blocks drawn on the kit's PCells import only the shared layers, wires and vias
    for name in ("div", "outbuf"):
        tree = ast.parse((ROOT / f"layout/{name}.py").read_text())
        imported = {alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
        imported |= {f"{node.module}.{alias.name}" for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)
                     for alias in node.names}
        print(f"{name}: imports {', '.join(sorted(imported))}", flush=True)
        assert not any("draw" in module.split(".") for module in imported)
        assert imported <= {"pya", "typing.NamedTuple", "layout.kit"}
